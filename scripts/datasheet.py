#!/usr/bin/env python3
"""The datasheet, its plots and the Touchstone files from one signoff run (make datasheet)."""

import argparse
import ast
import io
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib
import numpy as np

import results

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(results.ROOT))
from measure import MeasureError, db  # noqa: E402
from measure.envelope import envelope, gain_db  # noqa: E402
from measure.noise import noise_figure_db  # noqa: E402
from measure.post import BAND, SOURCE_RESISTANCE as PORT  # noqa: E402
from measure.sparams import from_port_voltages  # noqa: E402
from measure.spice import read_params, read_wrdata  # noqa: E402
from measure.waveform import running_mean  # noqa: E402
from measure.worst import value_at  # noqa: E402

ROOT = results.ROOT
RESULTS = ROOT / "build" / "signoff" / "urbix"
DOC = ROOT / "doc"
README = ROOT / "README.md"
CONFIG = ROOT / "signoff" / "urbix.toml"
LIMITS = ROOT / "signoff" / "urbix.limits.toml"
PENDING = ROOT / "signoff" / "pending"
LAYOUT = ROOT / "layout" / "urbix_core.py"
PICTURE = DOC / "urbix_core.png"
MISMATCH = DOC / "mismatch.md"
CORNER_RECORD = DOC / "corners.md"
TIME_RECORD = DOC / "time-domain.md"
ENTRY_FIGURES = ["Time after en falls until the supply current stays under 10 uA (ns)",
                 "Mean supply current over the first 200 ns (uA)"]
CORNERS = results.CORNERS

# plots: 640 x 400 px
SIZE = (6.4, 4.0)
DPI = 100
PLOT_LIMIT = 80_000
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
SWEEP_GHZ = (1, 60)

# the results table split by section; a bench that results.py gains later goes to the last one
SECTIONS = [
    ("Results", ["function", "sparams", "noise"]),
    ("Power-down and wake-up", ["wakeup", "powerdown"]),
    ("Supply-tone rejection", ["supply"]),
    ("Reference and bias loops", ["startup", "bias_loop"]),
]

MISMATCH_FIGURES = ["function.gain_db", "function.power_mw", "noise.nf_28g_db", "sparams.s21_min_db",
                    "powerdown.idd_ua", "wakeup.wakeup_ns"]
CROSSED_FIGURES = ["sparams.s21_min_db", "sparams.s11_max_db", "sparams.k_min", "noise.nf_28g_db",
                   "wakeup.wakeup_ns", "wakeup.gain_error_30ns_db", "supply.ic1_ripple_pct",
                   "supply.sideband_dbc", "powerdown.idd_ua"]

PINS = [
    ("rfin", "input", "RF input from a 50 ohm source, through the pad and Cin"),
    ("rfout", "output", "RF output into 50 ohm, through Cout and the pad"),
    ("vcc", "supply", "the 1.5 V rail shared with the beam-steering registers, through 50 pH"),
    ("gnd", "ground", "ground, through eight bumps in parallel, with stage 1's emitter inductor on a bump of its own"),
    ("en", "input", "enable: high amplifies, low powers down"),
]


class DatasheetError(RuntimeError):
    pass


def show(path):
    path = Path(os.path.abspath(path))
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def need(path):
    if not Path(path).is_file():
        raise DatasheetError(f"{show(path)}: file missing")
    return Path(path)


def read_text(path):
    return need(path).read_text(errors="replace")


# Touchstone

def touchstone(frequency, twoport, comments, reference=PORT):
    """Touchstone 1.1 text of a two-port in GHz, as real and imaginary parts, S11 S21 S12 S22 on each line."""
    lines = [f"! {line}" for line in comments]
    lines.append(f"# GHZ S RI R {reference:g}")
    columns = [twoport.s11, twoport.s21, twoport.s12, twoport.s22]
    for k, hertz in enumerate(frequency):
        values = " ".join(f"{column[k].real: .9e} {column[k].imag: .9e}" for column in columns)
        lines.append(f"{hertz / 1e9:.6f} {values}")
    return "\n".join(lines) + "\n"


# run folders

@dataclass
class Bench:
    """One bench at one corner: its folder, the run that made it, its netlists and its figures."""

    name: str
    corner: str
    folder: Path
    run: str
    netlists: str
    extracted: list
    figures: dict = field(default_factory=dict)

    def source(self):
        return ", ".join(f"{cell} extracted" for cell in self.extracted) or "schematic"


def library_cells():
    with open(need(CONFIG), "rb") as handle:
        cells = tomllib.load(handle).get("library", {}).get("cells")
    if not cells:
        raise DatasheetError(f"{show(CONFIG)}: no [library] cells")
    return cells


def netlists(folder, cells):
    """What the bench simulated of each cell, from the cells.spice that signoff wrote, and the extracted cells."""
    path = folder / "cells.spice"
    text = read_text(path)
    parts, extracted = [], []
    for cell in cells:
        tool = re.search(rf"^\* {re.escape(cell)}, extracted by (\w+)", text, re.M)
        if tool:
            parts.append(f"{cell} extracted by {tool.group(1)}")
            extracted.append(cell)
        elif re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I):
            parts.append(f"{cell} from its schematic")
    if not parts:
        raise DatasheetError(f"{show(path)}: holds none of {', '.join(cells)}")
    return ", ".join(parts), extracted


def run_of(folder):
    """The run folder that signoff filled, after any link is followed."""
    real = folder.resolve()
    return show(real.parents[2] if real.parents[1].name == "spec" else real)


def benches(spec, names, cells):
    found = {}
    for name in names:
        for corner in CORNERS:
            folder = spec / name / corner
            if folder.is_dir():
                found[name, corner] = Bench(name, corner, folder, run_of(folder), *netlists(folder, cells),
                                            results.figures(spec, name, corner))
    return found


def runs_text(items):
    return ", ".join(dict.fromkeys(item.run for item in items))


# bench files

def port_voltages(folder):
    names = ["v(p1)", "v(p2)"]
    run1 = read_wrdata(folder / "port1.txt", "frequency", names)
    run2 = read_wrdata(folder / "port2.txt", "frequency", names)
    if run1.scale.shape != run2.scale.shape or not np.allclose(run1.scale, run2.scale, rtol=1e-9, atol=0):
        raise DatasheetError(f"{show(folder)}: port1.txt and port2.txt have different frequency sweeps")
    return run1.scale, from_port_voltages(run1["v(p1)"], run1["v(p2)"], run2["v(p1)"], run2["v(p2)"])


def wake_record(folder):
    par = folder / "wakeup.par"
    params = read_params(par, ["amplitude", "frequency", "edge"])
    for name in ("amplitude", "frequency"):
        if params[name] <= 0:
            raise DatasheetError(f"{show(par)}: {name} must be positive")
    record = read_wrdata(folder / "wakeup.txt", "time", ["v(rfout)", "ic1", "ic2"])
    final = read_wrdata(folder / "final.txt", "frequency", ["v(rfout)"])
    time = np.real(record.scale)
    frequency = params["frequency"]
    trace = envelope(time, np.real(record["v(rfout)"]), frequency)
    currents = {name: running_mean(time, np.real(record[name]), frequency) for name in ("ic1", "ic2")}
    return {
        "time": trace.time,
        "gain": gain_db(trace.amplitude, params["amplitude"] / 2),
        "final": float(value_at(np.real(final.scale), db(2 * final["v(rfout)"]), frequency)),
        "edge": params["edge"],
        "frequency": frequency,
        "power_dbm": 10 * math.log10(params["amplitude"] ** 2 / (8 * PORT) / 1e-3),
        "currents": currents,
    }


def model_files(bench):
    folder = bench.folder
    sparams = read_wrdata(folder / "sparams.txt", "frequency",
                          [f"{s}_{source}_db" for source in ("transistors", "model") for s in ("s11", "s21", "s22")])
    noise = read_wrdata(folder / "noise.txt", "frequency", ["nf_transistors_db", "nf_model_db"])
    compression = read_wrdata(folder / "compression.txt", "input_dbm", ["gain_transistors_db", "gain_model_db"])
    card = read_text(folder / "urbix_lna.model").strip()
    if not card.startswith(".model"):
        raise DatasheetError(f"{show(folder / 'urbix_lna.model')}: no .model card")
    return {"sparams": sparams, "noise": noise, "compression": compression, "card": card}


# records in doc/

def markdown_tables(path):
    """The title and every table of a Markdown file, each as (header, rows)."""
    lines = read_text(path).splitlines()
    title = next((line[2:].strip() for line in lines if line.startswith("# ")), None)
    if not title:
        raise DatasheetError(f"{show(path)}: no title")
    tables, k = [], 0
    while k < len(lines):
        if not lines[k].strip().startswith("|"):
            k += 1
            continue
        block = []
        while k < len(lines) and lines[k].strip().startswith("|"):
            block.append((k + 1, lines[k].strip()))
            k += 1
        header = cells_of(block[0][1])
        if len(block) < 2 or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", block[1][1]):
            raise DatasheetError(f"{show(path)}: line {block[0][0]}: a table without its separator line")
        rows = []
        for line_number, text in block[2:]:
            row = cells_of(text)
            if len(row) != len(header):
                raise DatasheetError(f"{show(path)}: line {line_number} has {len(row)} cells, its header {len(header)}")
            rows.append(row)
        tables.append((header, rows))
    return title, tables


def cells_of(line):
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]


def table_starting(path, tables, first):
    for header, rows in tables:
        if header[: len(first)] == first:
            return header, rows
    raise DatasheetError(f"{show(path)}: no table with the columns {', '.join(first)}")


def row_of(path, rows, name):
    for row in rows:
        if row[0] == name:
            return row
    raise DatasheetError(f"{show(path)}: no row {name}")


def value(path, cell):
    try:
        return float(cell)
    except ValueError:
        raise DatasheetError(f"{show(path)}: {cell!r} is not a number") from None


def mismatch_rows():
    title, tables = markdown_tables(MISMATCH)
    header, rows = table_starting(MISMATCH, tables, ["Figure", "Corner", "Samples", "Nominal", "Least",
                                                     "Greatest", "Sigma"])
    picked = []
    for name in MISMATCH_FIGURES:
        row = row_of(MISMATCH, rows, name)
        for cell in row[2:7]:
            value(MISMATCH, cell)
        picked.append(row[:7])
    return title, picked


def crossed_rows():
    title, tables = markdown_tables(CORNER_RECORD)
    header, rows = table_starting(CORNER_RECORD, tables, ["Corner", "Kind"])
    crossed = [row for row in rows if row[1] == "crossed"]
    if not crossed:
        raise DatasheetError(f"{show(CORNER_RECORD)}: no crossed corner")
    names = [row[0] for row in crossed]
    figures_header, figure_rows = table_starting(CORNER_RECORD, tables, ["Figure"])
    missing = [name for name in names if name not in figures_header]
    if missing:
        raise DatasheetError(f"{show(CORNER_RECORD)}: the figures table has no column {', '.join(missing)}")
    picked = []
    for name in CROSSED_FIGURES:
        row = row_of(CORNER_RECORD, figure_rows, name)
        found = [(value(CORNER_RECORD, row[figures_header.index(corner)]), corner) for corner in names
                 if not row[figures_header.index(corner)].startswith("not run")]
        if not found:
            raise DatasheetError(f"{show(CORNER_RECORD)}: {name} was run at no crossed corner")
        picked.append((name, min(found), max(found), len(found)))
    definitions = [[row[0], *row[2:]] for row in crossed]
    return title, [header[0], *header[2:]], definitions, picked, len(names)


def entry_rows():
    """The power-down entry at fast from the time-domain record."""
    title, tables = markdown_tables(TIME_RECORD)
    header, rows = table_starting(TIME_RECORD, tables, ["Figure", "fast"])
    picked = []
    for name in ENTRY_FIGURES:
        row = row_of(TIME_RECORD, rows, name)
        picked.append((name, value(TIME_RECORD, row[1])))
    return title, picked


def pending_rows():
    rows = []
    for line in read_text(PENDING).splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            name, _, reason = line.strip().partition(" ")
            rows.append((name, reason.strip()))
    return rows


def readme_intro():
    """What Urbix is and its block diagram, from the README's first section."""
    text = read_text(README)
    title = re.search(r"^# .*\n", text, re.M)
    section = re.search(r"^## ", text, re.M)
    diagram = re.search(r"^```\n.*?^```\n", text, re.M | re.S)
    if not title or not section or not diagram or not title.end() < diagram.start() < section.start():
        raise DatasheetError(f"{show(README)}: no block diagram in its first section")
    return text[title.end(): section.start()].strip()


def core_size():
    """CORE_W and CORE_H of the layout script, read without running it (it needs klayout and the kit)."""
    found = {}
    for node in ast.parse(read_text(LAYOUT)).body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name):
            if node.targets[0].id in ("CORE_W", "CORE_H"):
                found[node.targets[0].id] = ast.literal_eval(node.value)
    if len(found) != 2:
        raise DatasheetError(f"{show(LAYOUT)}: no CORE_W and CORE_H")
    return found["CORE_W"], found["CORE_H"]


def limits():
    """Each figure's rows in the locked limits, as text, and the locked corners."""
    with open(need(LIMITS), "rb") as handle:
        table = tomllib.load(handle)
    bounds = {}
    for row in table.get("spec", []):
        if row.get("samples"):
            continue
        if "min" in row and "max" in row:
            words = f"{row['min']:g} to {row['max']:g}"
        elif "min" in row:
            words = f"at least {row['min']:g}"
        else:
            words = f"at most {row['max']:g}"
        bounds.setdefault(row["figure"], []).append((words, row.get("corners"), bool(row.get("stretch"))))

    # a row at some corners adds nothing when the same bound holds at all of them
    text = {}
    for figure, rows in bounds.items():
        kept = []
        for words, corners, stretch in rows:
            if corners and (words, None, stretch) in rows:
                continue
            kept.append(words + (" at " + ", ".join(corners) if corners else "") + (" (stretch)" if stretch else ""))
        text[figure] = ", ".join(kept)
    return text, table.get("corner", [])


# plots

def axes(xlabel, ylabel):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, alpha=0.3)
    return figure, axis


def shade_band(axis):
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.85", zorder=0)


def png(figure, name):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    data = buffer.getvalue()
    if len(data) > PLOT_LIMIT:
        raise DatasheetError(f"{name}: {len(data)} bytes, more than {PLOT_LIMIT}")
    return data


def sparams_plot(twoports, which, label, source):
    figure, axis = axes("Frequency (GHz)", f"{label} (dB)")
    shade_band(axis)
    for corner, (frequency, twoport) in twoports.items():
        axis.plot(frequency / 1e9, db(getattr(twoport, which)), color=COLOURS[corner], label=corner)
    axis.set_xlim(*SWEEP_GHZ)
    axis.legend(loc="best")
    axis.set_title(f"{label}, {source}")
    return png(figure, f"{which}.png")


def noise_plot(noise, models, source):
    figure, axis = axes("Frequency (GHz)", "Noise figure (dB)")
    shade_band(axis)
    for corner, (frequency, values) in noise.items():
        axis.plot(frequency / 1e9, values, color=COLOURS[corner], label=f"{corner}, transistors")
    for corner, files in models.items():
        table = files["noise"]
        axis.plot(np.real(table.scale) / 1e9, table["nf_model_db"], color=COLOURS[corner], linestyle="--",
                  label=f"{corner}, model")
    axis.legend(loc="best", fontsize="small")
    axis.set_title(f"Noise figure, {source}")
    return png(figure, "noise.png")


def wakeup_plot(wake, source):
    figure, axis = axes("Time after en rises (ns)", f"Gain at {wake['frequency'] / 1e9:g} GHz (dB)")
    start = wake["edge"]
    axis.plot((wake["time"] - start) * 1e9, wake["gain"], color="tab:blue", label="gain")
    for offset in (-1, 0, 1):
        axis.axhline(wake["final"] + offset, color="tab:blue", linestyle=":" if offset else "--", linewidth=0.8)
    axis.axvline(0, color="0.5", linewidth=0.8)
    currents = axis.twinx()
    currents.set_ylabel("Stage current (mA)")
    for name, colour in (("ic1", "tab:red"), ("ic2", "tab:green")):
        time, mean = wake["currents"][name]
        currents.plot((time - start) * 1e9, mean * 1e3, color=colour, label=name)
    lines = axis.get_lines()[:1] + currents.get_lines()
    axis.legend(lines, [line.get_label() for line in lines], loc="center right")
    axis.set_title(f"Wake-up at tt, {source}")
    return png(figure, "wakeup.png")


def compression_plot(models, source):
    figure, axis = axes("Available input power (dBm)", "Gain at 28 GHz (dB)")
    for corner, files in models.items():
        table = files["compression"]
        power = np.real(table.scale)
        axis.plot(power, table["gain_transistors_db"], "o", color=COLOURS[corner], label=f"{corner}, transistors")
        axis.plot(power, table["gain_model_db"], "-", color=COLOURS[corner], label=f"{corner}, model")
    axis.legend(loc="best", fontsize="small")
    axis.set_title(f"Gain at 28 GHz, transistors ({source}) and model")
    return png(figure, "compression.png")


def model_sparams_plot(corner, files, source):
    table = files["sparams"]
    figure, axis = axes("Frequency (GHz)", "dB")
    shade_band(axis)
    frequency = np.real(table.scale) / 1e9
    for name, colour in (("s21", "tab:blue"), ("s11", "tab:orange"), ("s22", "tab:green")):
        axis.plot(frequency, table[f"{name}_transistors_db"], color=colour, label=f"{name.upper()}, transistors")
        axis.plot(frequency, table[f"{name}_model_db"], color=colour, linestyle="--", label=f"{name.upper()}, model")
    axis.legend(loc="best", fontsize="small")
    axis.set_title(f"Model and transistors ({source}) at {corner}")
    return png(figure, "model_sparams.png")


# the document

def cell(values, name, digits):
    return f"{values[name]:.{digits}f}" if name in values else "not run"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(item).replace("|", r"\|") for item in row) + " |" for row in rows]
    return "\n".join(lines)


def results_table(found, bench_names, limit_text):
    rows = []
    for bench, name, label, unit, digits in results.ROWS:
        if bench in bench_names:
            values = [cell(found[bench, corner].figures if (bench, corner) in found else {}, name, digits)
                      for corner in CORNERS]
            rows.append([f"{label} ({bench}.{name})", unit, *values, limit_text.get(f"{bench}.{name}", "")])
    return table(["Figure", "Unit", *CORNERS, "Limit"], rows)


def missing_figures(found, spec):
    missing = []
    for bench, name, *_ in results.ROWS:
        for corner in CORNERS:
            if (bench, corner) not in found or name not in found[bench, corner].figures:
                missing.append(f"{bench}.{name} at {corner} ({show(spec / bench / corner)})")
    return missing


@dataclass
class Inputs:
    results: Path
    report: dict
    found: dict
    missing: list
    twoports: dict
    noise: dict
    wake: dict
    models: dict
    silent: list
    mismatch: tuple
    crossed: tuple
    entry: tuple
    limit_text: dict
    corners: list
    size: tuple
    intro: str
    pending: list


def gather(results_folder):
    """Every input of the datasheet, read and checked before anything is written."""
    spec = results_folder / "spec"
    if not spec.is_dir():
        raise DatasheetError(f"{show(spec)}: folder missing, so there is no run to describe")

    # a whole signoff run leaves report.json, and then every figure must be there
    report_path = results_folder / "report.json"
    report = None
    if report_path.is_file():
        try:
            report = json.loads(report_path.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{show(report_path)}: {error}") from None
        for key in ("name", "verdict"):
            if key not in report:
                raise DatasheetError(f"{show(report_path)}: no {key}")

    names = list(dict.fromkeys(bench for bench, *_ in results.ROWS)) + ["model"]
    found = benches(spec, names, library_cells())
    missing = missing_figures(found, spec)
    if report and missing:
        raise DatasheetError("a whole signoff run printed no " + "; ".join(missing))
    for bench, corners in (("sparams", CORNERS), ("noise", CORNERS), ("wakeup", ["tt"])):
        for corner in corners:
            if (bench, corner) not in found:
                raise DatasheetError(f"{show(spec / bench / corner)}: folder missing")

    # bench files
    twoports = {corner: port_voltages(found["sparams", corner].folder) for corner in CORNERS}
    noise = {}
    for corner in CORNERS:
        record = read_wrdata(found["noise", corner].folder / "noise.txt", "frequency", ["inoise_spectrum"])
        noise[corner] = (np.real(record.scale), noise_figure_db(np.real(record["inoise_spectrum"])))
    models, silent = {}, []
    for corner in CORNERS:
        bench = found.get(("model", corner))
        if bench and bench.figures:
            models[corner] = model_files(bench)
        elif bench:
            silent.append(corner)

    limit_text, corners = limits()
    need(PICTURE)
    return Inputs(results=results_folder, report=report, found=found, missing=missing, twoports=twoports,
                  noise=noise, wake=wake_record(found["wakeup", "tt"].folder), models=models, silent=silent,
                  mismatch=mismatch_rows(), crossed=crossed_rows(), entry=entry_rows(), limit_text=limit_text,
                  corners=corners,
                  size=core_size(), intro=readme_intro(), pending=pending_rows())


def sources(inputs, bench, corners):
    return ", ".join(dict.fromkeys(inputs.found[bench, corner].source() for corner in corners))


def plots(inputs):
    sparams = sources(inputs, "sparams", CORNERS)
    made = {
        "s21.png": sparams_plot(inputs.twoports, "s21", "S21", sparams),
        "s11.png": sparams_plot(inputs.twoports, "s11", "S11", sparams),
        "s22.png": sparams_plot(inputs.twoports, "s22", "S22", sparams),
        "noise.png": noise_plot(inputs.noise, inputs.models, sources(inputs, "noise", CORNERS)),
        "wakeup.png": wakeup_plot(inputs.wake, sources(inputs, "wakeup", ["tt"])),
    }
    if inputs.models:
        model = sources(inputs, "model", inputs.models)
        first = next(iter(inputs.models))
        made["compression.png"] = compression_plot(inputs.models, model)
        made["model_sparams.png"] = model_sparams_plot(first, inputs.models[first], model)
    return made


def touchstones(inputs):
    made = {}
    for corner, (frequency, twoport) in inputs.twoports.items():
        bench = inputs.found["sparams", corner]
        made[f"urbix_{corner}.s2p"] = touchstone(frequency, twoport, [
            f"Urbix S-parameters at {corner}, generated by scripts/datasheet.py (make datasheet)",
            f"from the sparams bench of the run in {bench.run}, corner {corner}",
            bench.netlists,
            "Do not edit by hand.",
        ])
    return made


def document(inputs, out):
    found, report, models = inputs.found, inputs.report, inputs.models
    where = show(inputs.results)

    def link(path):
        return os.path.relpath(path, out)

    def image(name, text):
        return f"![{text}]({link(out / 'datasheet' / name)})"

    def section_table(number):
        return results_table(found, sections[number][1], inputs.limit_text)

    # a bench that results.py gains later goes to the last section
    known = {bench for _, names in SECTIONS for bench in names} | {"model"}
    extra = list(dict.fromkeys(bench for bench, *_ in results.ROWS if bench not in known))
    sections = SECTIONS[:-1] + [(SECTIONS[-1][0], SECTIONS[-1][1] + extra)]

    # heading
    if report:
        origin = (f"the run in {where} (`signoff run` of {report['name']}, which ended SIGNOFF "
                  f"{report['verdict']})")
    else:
        origin = f"the runs gathered in {where}"
    lines = ["# Urbix datasheet", "",
             f"Generated by scripts/datasheet.py (`make datasheet`) from {origin}. Do not edit it by hand.", ""]
    if not report:
        lines += [f"{where} holds no report.json, so it is not a whole `signoff run`, and a figure of a bench "
                  "that was not run there is printed as 'not run'.", ""]
    lines += [inputs.intro, ""]

    # pins
    lines += ["## Pins", "", table(["Pin", "Direction", "Meaning"], PINS), "",
              "Urbix holds no digital logic. en comes from the testbench, and the inverter that makes its "
              "complement is built of transistors inside urbix_core.", ""]

    # operating conditions
    corners = inputs.corners
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    lines += ["## Operating conditions", "",
              f"Urbix works from {min(supplies):g} to {max(supplies):g} V and from {min(temperatures):g} to "
              f"{max(temperatures):g} C, over {BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz. Every bench runs at "
              "the three locked corners below.", "",
              table(["Corner", "MOS", "HBT", "Resistors", "Capacitors", "Supply (V)", "Temperature (C)"],
                    [[corner["name"], corner["process"], corner.get("hbt", "typ"), corner.get("res", "typ"),
                      corner.get("cap", "typ"), f"{corner['vdd']:g}", f"{corner['temp']:g}"]
                     for corner in corners]), ""]

    # amplifier
    sparams = runs_text(found["sparams", corner] for corner in CORNERS)
    stones = ", ".join(f"[urbix_{corner}.s2p]({link(out / 'touchstone' / f'urbix_{corner}.s2p')})"
                       for corner in CORNERS)
    runs = list(dict.fromkeys(bench.run for bench in found.values()))
    simulated = list(dict.fromkeys(bench.netlists for bench in found.values()))
    text = "Each figure is printed by its bench at each corner. "
    text += (f"Every figure comes from the run in {runs[0]}" if len(runs) == 1 else
             f"The figures come from {len(runs)} runs, listed with each bench under Runs")
    text += (f", and every bench simulated {simulated[0]}." if len(simulated) == 1 else
             ", and the benches differ in what they simulated, as listed under Runs.")
    lines += [f"## {sections[0][0]}", "", text + " The Limit column gives the rows of "
              "signoff/urbix.limits.toml on each figure, apart from the mismatch rows.", "",
              section_table(0), "",
              f"The S-parameters below are those of the sparams bench ({sparams}), with 50 ohm ports and the "
              f"band shaded. The same data is in {stones} (Touchstone 1.1, 50 ohm).", "",
              image("s21.png", "S21 at tt, slow and fast"), "",
              image("s11.png", "S11 at tt, slow and fast"), "",
              image("s22.png", "S22 at tt, slow and fast"), ""]
    model_runs = runs_text(found["model", corner] for corner in models)
    text = (f"The noise figure comes from the noise bench ({runs_text(found['noise', c] for c in CORNERS)}), "
            "with a noiseless 50 ohm source, referred to 290 K.")
    if models:
        text += f" The dashed curves are the model's at {', '.join(models)}, from the model bench ({model_runs})."
    lines += [text, "", image("noise.png", "Noise figure"), ""]
    if models:
        lines += [f"The model bench steps the available power of a 28 GHz carrier within one transient and reads "
                  f"the gain at each step, on the transistors (points) and on the model (lines), at "
                  f"{', '.join(models)} ({model_runs}).", "", image("compression.png", "Gain against input power"),
                  ""]

    # power-down and wake-up
    wake = inputs.wake
    woken = found["wakeup", "tt"]
    lines += [f"## {sections[1][0]}", "",
              "With en low, each mirror's series switches cut its stage current and clamps hold the Qref "
              "collector and the bias node at ground, while the reference, the gate line and the filter "
              "capacitors stay charged. The wakeup bench raises en under a carrier of "
              f"{wake['power_dbm']:.0f} dBm at {wake['frequency'] / 1e9:g} GHz. The wake-up time runs from the "
              "edge until the gain stays within 1 dB of its final value, which an AC run at the en-high "
              "operating point gives. The powerdown bench ramps the supply with en low and reads the supply "
              "current, the reference's included.", "",
              section_table(1), "",
              f"Power-down entry is taken from the record {inputs.entry[0]} (`make time-domain`, extracted core), "
              "which lets en fall from the en-high operating point at fast, where the power-down current is "
              "largest.", "", table(["Figure", "fast"], [[name, f"{number:g}"] for name, number in inputs.entry[1]]),
              "",
              f"The plot shows the wake-up at tt ({woken.run}, {woken.netlists}). The gain is the carrier "
              "envelope of v(rfout), the final gain is dashed with 1 dB either side dotted, and the stage "
              "currents ic1 and ic2 (in Ld1 and Ld2) are averaged over each carrier period.", "",
              image("wakeup.png", "Wake-up at tt"), ""]

    # supply, reference
    lines += [f"## {sections[2][0]}", "",
              "Urbix shares its rail with the beam-steering registers. The supply bench puts a 50 mV tone at "
              "50 MHz on vcc and reads the change of S21 at 28 GHz, the sidebands that the tone makes and the "
              "ripple of the stage currents, of Q3's Vbe and of both cascode bases.", "",
              section_table(2), ""]
    lines += [f"## {sections[3][0]}", "",
              "The startup bench powers the whole amplifier up from a supply ramp and compares the reference "
              "with the same sample started by `.ic`. The bias_loop bench drives each Qref collector with an AC "
              "current and reads the peaking of the stage current over its DC value.", "",
              section_table(3), ""]

    # model
    text = ("The Verilog-A model (model/urbix_lna.va) covers gain, input match, noise, compression with its "
            "third-order intermodulation, and the supply current under drive, with a first-order wake-up. The "
            "model bench fits it to the transistors at each corner and then runs the model in the same testbench, "
            "so both columns of each figure come from one bench.")
    if models:
        described = dict.fromkeys(f"the run in {found['model', corner].run}, with {found['model', corner].netlists}"
                                  for corner in models)
        text += f" At {', '.join(models)} it is " + " and ".join(described) + "."
    else:
        text += " The model bench was run at no corner."
    if inputs.silent:
        text += (f" The model bench has a folder at {', '.join(inputs.silent)} but printed no figure there "
                 "(see its command.log).")
    lines += ["## Model", "", text, "", results_table(found, ["model"], inputs.limit_text), ""]
    if models:
        first = next(iter(models))
        lines += [image("model_sparams.png", f"Model against transistors at {first}"), ""]
        for corner, files in models.items():
            lines += [f"The fitted card at {corner}:", "", "```", files["card"], "```", ""]

    # mismatch and crossed corners
    title_mismatch, mismatch = inputs.mismatch
    title_crossed, header, definitions, crossed, count = inputs.crossed
    lines += ["## Mismatch and crossed corners", "",
              f"These rows are taken from the records {title_mismatch} (`make mismatch`) and {title_crossed} "
              "(`make corners`), which name their runs and netlists. From " + title_mismatch + ":", "",
              table(["Figure", "Corner", "Samples", "Nominal", "Least", "Greatest", "Sigma"], mismatch), "",
              f"From {title_crossed}, the least and greatest of each figure over the crossed corners that ran it "
              f"({count} in all):", "",
              table(["Figure", "Least", "At", "Greatest", "At", "Crossings"],
                    [[name, f"{low[0]:g}", low[1], f"{high[0]:g}", high[1], runs]
                     for name, low, high, runs in crossed]), "",
              "The crossed corners are these.", "", table(header, definitions), ""]

    # layout
    width, height = inputs.size
    lines += ["## Layout", "",
              f"The core is {width:g} by {height:g} um ({width * height / 1e6:.4f} mm2) and is drawn by "
              "layout/urbix_core.py. The RF path runs along the lower edge, from rfin on the left to rfout on "
              "the right.", "", f"![urbix_core as drawn]({link(PICTURE)})", ""]

    # open items, runs
    lines += ["## Open items", "", "These are the rows of signoff/pending when the datasheet was made.", "",
              table(["Item", "State"], inputs.pending), ""]
    rows = [[bench.name, bench.corner, bench.run, bench.netlists] for bench in found.values()]
    lines += ["## Runs", "",
              "Every bench folder that the datasheet read, with the run that made it and what the bench "
              "simulated of each cell.", "", table(["Bench", "Corner", "Run", "Netlists"], rows)]
    return "\n".join(lines) + "\n"


def write(out, images, stones, sheet):
    folder = out / "datasheet"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.png"):
        if old.name not in images:
            old.unlink()
    for name, data in images.items():
        (folder / name).write_bytes(data)
    (out / "touchstone").mkdir(parents=True, exist_ok=True)
    for name, text in stones.items():
        (out / "touchstone" / name).write_text(text)
    (out / "datasheet.md").write_text(sheet)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md, its plots and the Touchstone files.")
    parser.add_argument("results", nargs="?", default=RESULTS, type=Path,
                        help="the folder that signoff filled (build/signoff/urbix unless given)")
    parser.add_argument("--doc", default=DOC, type=Path, help="where to write (doc unless given)")
    args = parser.parse_args(argv)
    try:
        inputs = gather(args.results)
        made = plots(inputs)
    except (DatasheetError, MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    write(args.doc, made, touchstones(inputs), document(inputs, args.doc))
    if inputs.missing:
        print(f"datasheet: {len(inputs.missing)} figures not run in {show(args.results)}, which holds no "
              "report.json", file=sys.stderr)
    print(f"datasheet: wrote {show(args.doc / 'datasheet.md')} and {len(made)} plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
