"""Readers for ngspice wrdata tables and the benches' parameter files."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .base import MeasureError

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?|[+-]?(nan|inf|infinity)", re.IGNORECASE)
ODD_CHARACTER = re.compile(r"[^0-9eE.+\-nNaAiIfFtTyY \t\n]")
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)")
SCALE_FACTORS = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


@dataclass
class Table:
    """One wrdata file: the scale and every vector, complex where ngspice wrote a pair."""

    path: Path
    scale_name: str
    scale: np.ndarray
    vectors: dict

    def __contains__(self, name):
        return name.lower() in self.vectors

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            present = ", ".join(self.vectors) or "none"
            raise MeasureError(f"{self.path}: no vector {name!r} (vectors: {present})")
        return self.vectors[key]


def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    try:
        return path.read_bytes().decode("ascii")
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: not a text file (byte {error.start})") from None


def _group_names(path, names):
    """Return (name, first column, width) for each vector in the header."""
    groups = []
    column = 0
    while column < len(names):
        width = 1
        while column + width < len(names) and names[column + width] == names[column]:
            width += 1
        if width > 2:
            raise MeasureError(f"{path}: {width} columns named {names[column]!r}")
        groups.append((names[column], column, width))
        column += width

    seen = set()
    for name, _, _ in groups:
        if name in seen:
            raise MeasureError(
                f"{path}: {name!r} appears twice in the header (the deck needs 'set wr_singlescale')"
            )
        seen.add(name)
    return groups


def _parse_rows(path, rows, width):
    # fast path, then a scan that names the bad line
    body = "\n".join(rows)
    if not ODD_CHARACTER.search(body):
        try:
            return np.array(body.split(), dtype=float).reshape(-1, width)
        except ValueError:
            pass
    for number, line in enumerate(rows, start=2):
        for field in line.split():
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{path}: line {number}: {field!r} is not a number")
    raise MeasureError(f"{path}: unreadable numbers")


def read_wrdata(path, scale=None, names=()):
    """Read a table written by wrdata under wr_singlescale and wr_vecnames.

    Scale and vector names are compared without regard to case. When scale is given,
    the first column must carry that name, and every name in names must be present.
    """
    path = Path(path)
    text = _read_text(path)
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # ngspice ends every row with a newline, so a file cut short while being written does not
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: truncated, the last line has no newline")

    # header
    header = [name.lower() for name in lines[0].split()]
    if all(NUMBER.fullmatch(name) for name in header):
        raise MeasureError(f"{path}: first line holds numbers, not names (the deck needs 'set wr_vecnames')")
    if len(header) < 2:
        raise MeasureError(f"{path}: header names a scale and no vector")
    groups = _group_names(path, header)
    if groups[0][2] != 1:
        raise MeasureError(f"{path}: the scale {header[0]!r} has two columns")
    if scale is not None and header[0] != scale.lower():
        raise MeasureError(f"{path}: scale is {header[0]!r}, expected {scale!r}")

    # rows
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: empty sweep, no data rows under the header")
    for number, line in enumerate(rows, start=2):
        count = len(line.split())
        if count != len(header):
            if number == len(lines) and count < len(header):
                raise MeasureError(f"{path}: truncated, last row (line {number}) has {count} of {len(header)} columns")
            raise MeasureError(f"{path}: line {number} has {count} columns, header has {len(header)}")
    data = _parse_rows(path, rows, len(header))

    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path}: line {row + 2}, column {header[column]!r} holds {data[row, column]}")

    # ngspice repeats a time point at some breakpoints (the end of a transient among them),
    # so in a transient a repeated time keeps its last row. Anywhere else it is garbled.
    steps = np.diff(data[:, 0])
    if header[0].lower() == "time":
        if np.any(steps < 0):
            row = int(np.argmax(steps < 0)) + 1
            raise MeasureError(f"{path}: scale {header[0]!r} runs backwards at line {row + 2}")
        data = data[np.append(steps > 0, True)]
    elif np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}: scale {header[0]!r} is not strictly increasing at line {row + 2}")

    vectors = {}
    for name, column, width in groups[1:]:
        if width == 2:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            vectors[name] = data[:, column]
    table = Table(path, header[0], data[:, 0], vectors)
    for name in names:
        table[name]
    return table


def spice_number(text):
    """Parse a number as SPICE does, with scale factors (28g, 50p, 1meg) and unit letters ignored."""
    match = SPICE_NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix.startswith("meg"):
        value *= 1e6
    elif suffix.startswith("mil"):
        value *= 25.4e-6
    elif suffix[:1] in SCALE_FACTORS:
        value *= SCALE_FACTORS[suffix[0]]
    if not math.isfinite(value):
        raise MeasureError(f"{text!r} is not a finite number")
    return value


def read_params(path, names=()):
    """Read 'name = value' lines; blank lines and lines starting with # or * are skipped."""
    path = Path(path)
    params = {}
    for number, line in enumerate(_read_text(path).splitlines(), start=1):
        line = line.strip()
        if not line or line[0] in "#*":
            continue
        match = re.fullmatch(r"([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if not match:
            raise MeasureError(f"{path}: line {number} is not 'name = value': {line!r}")
        name = match.group(1).lower()
        if name in params:
            raise MeasureError(f"{path}: {name!r} given twice")
        try:
            params[name] = spice_number(match.group(2))
        except MeasureError as error:
            raise MeasureError(f"{path}: line {number}: {error}") from None

    missing = [name for name in names if name.lower() not in params]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return params
