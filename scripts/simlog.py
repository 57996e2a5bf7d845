"""What `signoff sim` printed: each bench's figures or failure, the mismatch spreads and the rows."""

import re
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES = re.compile(rf"^\w+={NUMBER}(?:, \w+={NUMBER})*$")
SPREADS = re.compile(rf"^\w+={NUMBER}\.\.{NUMBER}\(sigma {NUMBER}\)(?:, \w+={NUMBER}\.\.{NUMBER}\(sigma {NUMBER}\))*$")
# a bench's line names its corner, and any condition a row adds to it ("temp=85")
BENCH_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+(?: \w+=[-+\w.]+)*)(?P<mismatch> mismatch)?: (?P<rest>.+)$")
ROW_LINE = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+): (?P<rest>.*)$")
TRAILER = re.compile(r"^Not a sign-off\. (?P<netlists>.+); runs in (?P<folder>\S+)$")


class LogError(RuntimeError):
    pass


@dataclass
class Spread:
    least: str
    greatest: str
    sigma: str


@dataclass
class SimLog:
    path: Path
    figures: dict = field(default_factory=dict)
    failures: dict = field(default_factory=dict)
    spreads: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    netlists: str = ""


def read(path):
    """Parse one saved stdout of `signoff sim`. A line of any other form is an error."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: file missing")
    log = SimLog(path)
    lines = [line.rstrip() for line in path.read_text(errors="replace").splitlines()]
    for number, line in enumerate(lines, start=1):
        if not line:
            continue
        where = f"{path}: line {number}"
        bench = BENCH_LINE.match(line)
        row = ROW_LINE.match(line)
        trailer = TRAILER.match(line)
        if trailer:
            if log.netlists:
                raise LogError(f"{where}: a second closing line")
            log.netlists = trailer.group("netlists")
        elif row:
            if row.group("name") in log.rows:
                raise LogError(f"{where}: row {row.group('name')} printed twice")
            log.rows[row.group("name")] = (row.group("status"), row.group("rest"))
        elif bench and bench.group("mismatch"):
            if not SPREADS.match(bench.group("rest")):
                raise LogError(f"{where}: cannot read the mismatch line {line!r}")
            key = (bench.group("bench"), bench.group("corner"))
            log.spreads[key] = {}
            for item in bench.group("rest").split(", "):
                name, value = item.split("=", 1)
                low_high, sigma = value[:-1].split("(sigma ")
                least, greatest = re.fullmatch(rf"({NUMBER})\.\.({NUMBER})", low_high).groups()
                log.spreads[key][name] = Spread(least, greatest, sigma)
        elif bench:
            key = (bench.group("bench"), bench.group("corner"))
            if key in log.figures or key in log.failures:
                raise LogError(f"{where}: {key[0]} at {key[1]} printed twice")
            if FIGURES.match(bench.group("rest")):
                log.figures[key] = dict(item.split("=", 1) for item in bench.group("rest").split(", "))
            else:
                log.failures[key] = bench.group("rest")
        else:
            raise LogError(f"{where}: cannot read {line!r}")
    if not log.netlists:
        raise LogError(f"{path}: no closing 'Not a sign-off' line, so the run did not finish")
    return log
