"""Shared paths and writers for the measurement tests."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.sparams import TwoPort

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# the RC two-port of the sparams case
Z0 = 50.0
R = 50.0
C = 0.1e-12


def closed_form(frequency):
    """S of a series R then a shunt C, from its ABCD matrix."""
    y = 2j * np.pi * frequency * C
    a, b, c, d = 1 + R * y, R, y, 1
    denominator = a + b / Z0 + c * Z0 + d
    return TwoPort(
        s11=(a + b / Z0 - c * Z0 - d) / denominator,
        s21=2 / denominator,
        s12=2 * (a * d - b * c) / denominator,
        s22=(-a + b / Z0 - c * Z0 + d) / denominator,
    )


def write_wrdata(path, scale_name, scale, vectors):
    """Write a table as ngspice's wrdata does under wr_singlescale and wr_vecnames."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    header = " " + "".join(f"{name:<16}" for name in names).rstrip()
    np.savetxt(path, np.column_stack(columns), fmt="% .8e", delimiter=" ", header=header, comments="")


def write_params(path, **params):
    Path(path).write_text("".join(f"{name} = {value!r}\n" for name, value in params.items()))


def run_post(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "-m", "measure.post", bench],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# hand-written broken tables in tests/cases/bad, with a word of the error each must raise
BAD_TABLES = [
    ("empty.txt", "empty"),
    ("header_only.txt", "empty sweep"),
    ("garbled.txt", "not a number"),
    ("truncated.txt", "truncated"),
    ("short_row.txt", "truncated"),
    ("nan.txt", "nan"),
    ("inf.txt", "inf"),
    ("no_names.txt", "wr_vecnames"),
    ("two_scales.txt", "wr_singlescale"),
    ("not_increasing.txt", "not strictly increasing"),
]
