#!/usr/bin/env python3
"""Input P1dB against frequency and a two-tone test on the Verilog-A model, into doc/model-sweeps.md (make model-sweeps)."""

import json
import re
import sys
import time

import numpy as np

import kit
import simrun

sys.path.insert(0, str(kit.ROOT))
from benches import model as bench  # noqa: E402
from measure import MeasureError, model_fit  # noqa: E402
from measure.base import db  # noqa: E402
from measure.compression import input_p1db  # noqa: E402
from measure.spice import read_wrdata  # noqa: E402
from measure.waveform import tone  # noqa: E402

FOLDER = kit.ROOT / "build" / "model-sweeps"
RECORD = FOLDER / "record.json"
DOC = kit.ROOT / "doc" / "model-sweeps.md"
CONFIG = kit.ROOT / "signoff" / "urbix.toml"
RESULTS = kit.ROOT / "build" / "signoff" / "urbix" / "spec" / "model"
CORNERS = ["tt", "slow", "fast"]

FREQUENCIES = [26.5e9, 27e9, 27.5e9, 28e9, 28.5e9, 29e9, 29.5e9]
POWERS_DBM = (-40, -30, -25) + tuple(range(-22, -7))
TONES = (28.0e9, 28.1e9)
TWO_TONE_DBM = (-40, -35, -30)
TWO_TONE_STOP = 20e-9
TWO_TONE_START = 10e-9


def cards(folder):
    """The model bench's .model card at each corner, from the last signoff run or from new runs."""
    found = {corner: RESULTS / corner / "urbix_lna.model" for corner in CORNERS}
    if all(path.is_file() for path in found.values()):
        return {corner: path.read_text().strip() for corner, path in found.items()}, {
            "source": simrun.relative(RESULTS), "runs": []}

    runs = simrun.sims(CONFIG, [(["model"], corner, 0) for corner in CORNERS], folder, "model")
    texts = {}
    for entry in runs:
        corner = entry["corner"]
        path = folder / "runs" / f"model_{corner}" / "spec" / "model" / corner / "urbix_lna.model"
        if not path.is_file():
            raise kit.KitError(f"{' '.join(entry['argv'])} left no {simrun.relative(path)}: see {entry['log']}")
        texts[corner] = path.read_text().strip()
    return texts, {"source": "new runs of the model bench", "runs": runs}


def circuit(card, vdd):
    return bench.PORTS.format(vdd=vdd, enable=vdd, dut=bench.DUT_MODEL.format(card=card))


def p1db_against_frequency(folder, card, vdd, osdi, corner):
    results = []
    for frequency in FREQUENCIES:
        name = f"{corner}_{frequency / 1e9:g}g".replace(".", "p")
        try:
            swept = bench.power_sweep(folder, name, circuit(card, vdd), osdi, frequency, POWERS_DBM)
            results.append({"frequency": frequency, "ip1db_dbm": input_p1db(swept.power_dbm, swept.gain_db),
                            "gain_db": float(swept.gain_db[0])})
        except (MeasureError, kit.KitError) as error:
            results.append({"frequency": frequency, "failure": str(error)})
    return results


def two_tone(folder, card, vdd, osdi, corner):
    """Fundamental and third-order products of two equal tones, each at the power given."""
    low, high = TONES
    products = {"fundamental": low, "im3_low": 2 * low - high, "im3_high": 2 * high - low}
    results = []
    for power in TWO_TONE_DBM:
        name = f"{corner}_two_tone_m{-power}"
        amplitude = model_fit.source_amplitude(power)
        deck = (f"Urbix model: two tones of {power} dBm each\n{circuit(card, vdd)}\n"
                f"Btones s1 0 v = {amplitude:.8g}*(sin(6.283185307179586*{low:.12g}*time)"
                f" + sin(6.283185307179586*{high:.12g}*time))\n"
                + bench.control(osdi, f"save v(p2)\ntran 1p {TWO_TONE_STOP:g} 0 1p\nwrdata {name}.txt v(p2)"))
        try:
            kit.run_ngspice(deck, folder, name)
            record = read_wrdata(folder / f"{name}.txt", "time", ["v(p2)"])
            time_axis, signal = np.real(record.scale), np.real(record["v(p2)"])
            found = {key: tone(time_axis, signal, frequency, start=TWO_TONE_START).amplitude
                     for key, frequency in products.items()}
            im3 = max(found["im3_low"], found["im3_high"])
            below = float(db(found["fundamental"] / im3))
            results.append({"power_dbm": power, "gain_db": float(db(2 * found["fundamental"] / amplitude)),
                            "im3_dbc": -below, "iip3_dbm": power + below / 2})
        except (MeasureError, kit.KitError) as error:
            results.append({"power_dbm": power, "failure": str(error)})
    return results


def parameters(card):
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", card)}


def run():
    FOLDER.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    texts, source = cards(FOLDER)
    osdi = bench.compile_model(FOLDER)
    corners = {corner["name"]: corner for corner in kit.corners()}
    record = {"source": source["source"], "runs": source["runs"], "corners": {}}
    for corner in CORNERS:
        vdd = corners[corner]["vdd"]
        folder = FOLDER / corner
        record["corners"][corner] = {
            "card": texts[corner],
            "p1db": p1db_against_frequency(folder, texts[corner], vdd, osdi, corner),
            "two_tone": two_tone(folder, texts[corner], vdd, osdi, corner),
        }
    record["elapsed_s"] = time.monotonic() - start
    RECORD.write_text(json.dumps(record, indent=1))


def render(record):
    corners = [corner for corner in CORNERS if corner in record["corners"]]
    lines = [
        "# Model sweeps",
        "",
        "Generated by scripts/model_sweeps.py (`make model-sweeps`) from the record listed below. Do not edit it by hand.",
        "",
        "Every figure here comes from the Verilog-A model (model/urbix_lna.va, compiled by OpenVAF and run in "
        "ngspice), not from transistors. Its parameters at each corner are those that the model bench fitted to the "
        "transistors (extracted core, schematic reference) at that corner, read from "
        f"{record['source']}. These runs are too long for CI on transistors, which is why they use the model.",
        "",
        "## Input P1dB against frequency",
        "",
        "Each point is one transient of the model with a carrier from a 50 ohm source, stepped through "
        f"{', '.join(str(power) for power in POWERS_DBM)} dBm of available power, each level held "
        f"{bench.STEP * 1e9:g} ns and read over its last {bench.WINDOW * 1e9:g} ns. Input P1dB is where the gain "
        "first falls 1 dB below its value at -40 dBm, interpolated between levels. The model compresses through a "
        "limiter fitted to the transistors' power sweep at 28 GHz, so away from 28 GHz the figure follows only the "
        "band-pass and input network in front of the limiter.",
        "",
        "| Frequency (GHz) | " + " | ".join(f"{corner} (dBm)" for corner in corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    for k, frequency in enumerate(FREQUENCIES):
        cells = []
        for corner in corners:
            entry = record["corners"][corner]["p1db"][k]
            cells.append(f"{entry['ip1db_dbm']:.1f}" if "ip1db_dbm" in entry else "failed")
        lines.append(f"| {frequency / 1e9:g} | " + " | ".join(cells) + " |")
    failures = [(corner, entry) for corner in corners for entry in record["corners"][corner]["p1db"]
                if "failure" in entry]
    if failures:
        lines += ["", "Failed points:", ""]
        lines += [f"- {corner}, {entry['frequency'] / 1e9:g} GHz: {entry['failure']}" for corner, entry in failures]

    lines += [
        "",
        "## Two tones",
        "",
        f"Two tones of equal available power at {TONES[0] / 1e9:g} and {TONES[1] / 1e9:g} GHz drive the model for "
        f"{TWO_TONE_STOP * 1e9:g} ns, and the output is projected onto each tone and each third-order product over "
        f"the last {(TWO_TONE_STOP - TWO_TONE_START) * 1e9:g} ns, a whole number of periods of all four. IM3 is the "
        "larger product against the fundamental, and input IP3 is the tone power plus half the distance between "
        "them. A stage whose compression is purely cubic has its IP3 9.6 dB above its P1dB, and the last column "
        "gives the model's own distance from its P1dB at 28 GHz above. The table checks the model's compression "
        "and is no new fact about the transistors.",
        "",
        "| Corner | Tone power (dBm) | Gain (dB) | IM3 (dBc) | Input IP3 (dBm) | IP3 less P1dB (dB) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        at_carrier = [entry for entry in record["corners"][corner]["p1db"]
                      if entry["frequency"] == bench.CARRIER and "ip1db_dbm" in entry]
        for entry in record["corners"][corner]["two_tone"]:
            if "failure" in entry:
                lines.append(f"| {corner} | {entry['power_dbm']} | failed: {entry['failure']} | | | |")
                continue
            distance = f"{entry['iip3_dbm'] - at_carrier[0]['ip1db_dbm']:.1f}" if at_carrier else "no P1dB"
            lines.append(f"| {corner} | {entry['power_dbm']} | {entry['gain_db']:.2f} | {entry['im3_dbc']:.1f} "
                         f"| {entry['iip3_dbm']:.1f} | {distance} |")

    names = list(parameters(record["corners"][corners[0]]["card"]))
    lines += [
        "",
        "## Model parameters",
        "",
        "| Parameter | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    values = {corner: parameters(record["corners"][corner]["card"]) for corner in corners}
    for name in names:
        lines.append(f"| {name} | " + " | ".join(f"{values[corner].get(name, float('nan')):.4g}" for corner in corners)
                     + " |")

    lines += ["", "## Runs", ""]
    if record["runs"]:
        lines += ["| Corner | Command | Wall (s) | CPU (s) |", "|---|---|---|---|"]
        lines += [f"| {entry['corner']} | `{' '.join(entry['argv'])}` | {entry['wall_s']:.0f} | {entry['cpu_s']:.0f} |"
                  for entry in record["runs"]]
        lines += [""]
    lines.append(f"The model runs took {record['elapsed_s'] / 60:.1f} min of wall time in all, one ngspice at a time.")
    return "\n".join(lines) + "\n"


def main():
    return simrun.record_steps(__doc__, run, render, RECORD, DOC, "model-sweeps", "the model")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.KitError, MeasureError, bench.BenchError) as error:
        print(f"model-sweeps: {error}", file=sys.stderr)
        sys.exit(1)
