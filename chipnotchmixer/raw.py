# ngspice raw files

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SUFFIXES = {
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "mil": 25.4e-6,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.IGNORECASE)
REQUIRED = ("Plotname", "Flags", "No. Variables", "No. Points")


class RawFileError(ValueError):
    """A raw file that is not whole, or not in the form ngspice writes."""


class MissingVectorError(LookupError):
    """A vector that a raw file does not hold."""


def spice_number(text):
    """Value of a SPICE number such as 12n, 1.5meg or 40ns."""
    match = NUMBER.fullmatch(str(text).strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match[1])
    if match[2]:
        value *= SUFFIXES[match[2].lower()]
    return value


def _key(name):
    return re.sub(r"\s+", "", name).lower()


@dataclass
class Plot:
    """One plot of a raw file, with its vectors looked up by name in any case."""

    path: Path
    title: str
    name: str
    complex: bool
    names: list
    vectors: dict

    @property
    def scale(self):
        return self.vectors[_key(self.names[0])]

    def __len__(self):
        return len(self.scale)

    def _find(self, name):
        key = _key(name)
        if key in self.vectors:
            return key

        # Accept a bare node name, since ngspice writes node voltages as v(node)
        if "(" not in key and f"v({key})" in self.vectors:
            return f"v({key})"
        return None

    def __contains__(self, name):
        return self._find(name) is not None

    def __getitem__(self, name):
        key = self._find(name)
        if key is None:
            raise MissingVectorError(
                f"{self.path}: no vector {name} in the {self.name} plot (it holds {', '.join(self.names)})"
            )
        return self.vectors[key]


def read(path):
    """Every plot of an ngspice raw file, binary or ASCII, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: no such raw file") from None
    if not data.strip():
        raise RawFileError(f"{path}: the file is empty")

    plots = []
    position = _skip_blank(data, 0)
    while position < len(data):
        plot, position = _read_plot(path, data, position)
        plots.append(plot)
        position = _skip_blank(data, position)
    return plots


def load(path, *names):
    """The one plot of a raw file that holds every vector named."""
    plots = read(path)
    holding = [plot for plot in plots if all(name in plot for name in names)]
    if len(holding) == 1:
        return holding[0]

    if len(holding) > 1:
        raise MissingVectorError(
            f"{path}: {len(holding)} plots hold {', '.join(names)}, so the one to measure is not known"
        )
    if len(plots) == 1:
        plot = plots[0]
        absent = [name for name in names if name not in plot]
        raise MissingVectorError(
            f"{path}: no vector {', '.join(absent)} in the {plot.name} plot (it holds {', '.join(plot.names)})"
        )
    missing = [name for name in names if not any(name in plot for plot in plots)] or list(names)
    raise MissingVectorError(f"{path}: no plot holds {', '.join(missing)}")


def _skip_blank(data, position):
    while position < len(data) and data[position] in b" \t\r\n":
        position += 1
    return position


def _line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _line_number(data, position):
    return data.count(b"\n", 0, position) + 1


def _read_plot(path, data, position):
    start = position
    line, position = _line(data, position)
    if not line.startswith("Title:"):
        raise RawFileError(
            f"{path}: line {_line_number(data, start)} should open a plot with 'Title:' but reads {line[:40]!r}"
        )
    title = line.partition(":")[2].strip()

    # Read the header up to the variable list
    fields = {}
    while True:
        if position >= len(data):
            raise RawFileError(f"{path}: the header of plot '{title}' ends before its variable list")
        number = _line_number(data, position)
        line, position = _line(data, position)
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: line {number} of a header reads {line[:40]!r}, which is not 'Key: value'")
        if key.strip() == "Variables":
            break
        fields[key.strip().lower()] = value.strip()

    # Check the header fields
    missing = [key for key in REQUIRED if key.lower() not in fields]
    if missing:
        raise RawFileError(f"{path}: the header of plot '{title}' has no {', '.join(missing)} line")
    name = fields["plotname"]
    flags = fields["flags"].lower().split()
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{path}: plot '{name}' has flags '{fields['flags']}', neither real nor complex")
    is_complex = "complex" in flags
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except ValueError:
        raise RawFileError(
            f"{path}: plot '{name}' gives counts '{fields['no. variables']}' and '{fields['no. points']}', "
            "which are not whole numbers"
        ) from None
    if count < 1 or points < 1:
        raise RawFileError(f"{path}: plot '{name}' claims {count} variables and {points} points")

    # Read the variable list
    names = []
    for index in range(count):
        number = _line_number(data, position)
        line, position = _line(data, position)
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawFileError(f"{path}: line {number} should list variable {index} of plot '{name}' but reads {line!r}")
        names.append(words[1])
    keys = [_key(word) for word in names]
    if len(set(keys)) != len(keys):
        raise RawFileError(f"{path}: plot '{name}' names a vector twice ({', '.join(names)})")

    # Read the values
    number = _line_number(data, position)
    line, position = _line(data, position)
    kind = line.strip()
    if kind == "Binary:":
        table, position = _binary(path, data, position, name, count, points, is_complex)
    elif kind == "Values:":
        table, position = _ascii(path, data, position, name, count, points, is_complex)
    else:
        raise RawFileError(
            f"{path}: line {number} should start the values of plot '{name}' but reads {line[:40]!r} "
            f"(is 'No. Variables: {count}' right?)"
        )

    # Check the values
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: plot '{name}' holds a value that is not a finite number")
    vectors = {key: table[:, column].copy() for column, key in enumerate(keys)}
    scale = vectors[keys[0]]
    if is_complex and not np.any(scale.imag):
        vectors[keys[0]] = scale.real.copy()
    if keys[0] == "time" and np.any(np.diff(vectors["time"]) < 0):
        raise RawFileError(f"{path}: the time of plot '{name}' runs backwards")

    return Plot(path, title, name, is_complex, names, vectors), position


def _binary(path, data, position, name, count, points, is_complex):
    width = 2 if is_complex else 1
    size = points * count * width * 8
    if position + size > len(data):
        raise RawFileError(
            f"{path}: plot '{name}' is cut short, with {len(data) - position} of its {size} data bytes"
        )
    values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
    position += size

    # Expect the next plot or the end of the file
    following = _skip_blank(data, position)
    if following < len(data) and not data.startswith(b"Title:", following):
        raise RawFileError(
            f"{path}: plot '{name}' is followed by {len(data) - position} stray bytes (is 'No. Points: {points}' right?)"
        )

    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count), position


def _ascii(path, data, position, name, count, points, is_complex):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    first = _line_number(data, position)
    lines = data[position:end].decode("latin-1").split("\n")
    rows = [(first + offset, line.split()) for offset, line in enumerate(lines) if line.strip()]
    if len(rows) != points * count:
        raise RawFileError(
            f"{path}: plot '{name}' has {len(rows)} value lines where {points} points of {count} vectors need "
            f"{points * count}"
        )

    table = np.empty((points, count), dtype=complex if is_complex else float)
    for index, (number, words) in enumerate(rows):
        point, column = divmod(index, count)
        if column == 0:
            if len(words) != 2 or words[0] != str(point):
                raise RawFileError(f"{path}: line {number} should start point {point} of plot '{name}'")
            word = words[1]
        elif len(words) != 1:
            raise RawFileError(f"{path}: line {number} should hold one value of plot '{name}'")
        else:
            word = words[0]
        try:
            table[point, column] = _value(word, is_complex)
        except ValueError:
            kind = "a complex value (re,im)" if is_complex else "a number"
            raise RawFileError(f"{path}: line {number} holds '{word}', which is not {kind}") from None
    return table, end


def _value(word, is_complex):
    if not is_complex:
        return float(word)
    parts = word.split(",")
    if len(parts) != 2:
        raise ValueError(word)
    return complex(float(parts[0]), float(parts[1]))
