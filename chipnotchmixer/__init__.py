# chipnotchmixer measurements

from .intercept import Intercept, third_order_intercept
from .raw import MissingVectorError, Plot, RawFileError, load, read, spice_number
from .tones import ToneError, Window, phasor, power_dbm

__all__ = [
    "Intercept",
    "MissingVectorError",
    "Plot",
    "RawFileError",
    "ToneError",
    "Window",
    "load",
    "phasor",
    "power_dbm",
    "read",
    "spice_number",
    "third_order_intercept",
]
