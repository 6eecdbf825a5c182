# Trim codes

import math
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CODES = range(16)
EDGES = (CODES[0], CODES[-1])
DIGITS = re.compile(r"[01]{4}")
LINE = re.compile(r"\.param\s+code_(\w+)\s*=\s*(.*?)\s*")


class CodeError(ValueError):
    """A trim code that is not four binary digits, or a codes file that cannot be read."""


def label(path):
    """A file's name as the project gives it, relative to the project's root."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def code_text(code):
    """The one written form of a code: four binary digits, trim3 first (5 is 0101)."""
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise CodeError(f"{code!r} is not a 4-bit trim code 0 to 15")
    return f"{code:04b}"


def parse_code(text, where):
    """The value of four binary digits, trim3 first."""
    if not DIGITS.fullmatch(text):
        raise CodeError(f"{where} reads '{text}', which is not a 4-bit trim code of four binary digits (0000 to 1111)")
    return int(text, 2)


def read_codes(path, names):
    """Every code of a codes file by name. Each line must be a comment or one code, and every name must be there once."""
    where = label(path)
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CodeError(f"{where} is missing") from None

    # Read every line
    codes = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = LINE.fullmatch(stripped)
        if not match:
            raise CodeError(f"{where}, line {number} reads '{stripped}', which is not '.param code_NAME = 0101'")
        name, value = match.groups()
        if name in codes:
            raise CodeError(f"{where} gives code_{name} twice")
        codes[name] = parse_code(value, f"{where}, line {number}, code_{name},")

    # Check the names
    missing = [name for name in names if name not in codes]
    if missing:
        raise CodeError(f"{where} gives no code for {', '.join(missing)}")
    unknown = [name for name in codes if name not in names]
    if unknown:
        raise CodeError(f"{where} gives codes for {', '.join(unknown)}, which it should not hold")
    return codes


def write_codes(path, title, generator, codes, order):
    """Write a codes file in the written form, one code a line in the order given."""
    lines = [f"* {title}", f"* Written by {generator}; run it again rather than editing this file.",
             "* Each code is four binary digits, trim3 first."]
    lines += [f".param code_{name} = {code_text(codes[name])}" for name in order]
    Path(path).write_text("\n".join(lines) + "\n")


def least_code(residual):
    """The code with the least image at the IF over all 16 codes, the lowest of equals."""
    if sorted(residual) != list(CODES):
        raise CodeError(f"a search needs all 16 codes, not {sorted(residual)}")
    bad = [code for code, value in residual.items() if not math.isfinite(value)]
    if bad:
        raise CodeError(f"code {code_text(bad[0])} gave a residual that is not a finite number")
    return min(CODES, key=lambda code: residual[code])
