#!/usr/bin/env python3
"""Short benches at the crossed corners, beside the locked corners, into doc/corners.md (make corners)."""

import json
import sys
import time
import tomllib

import kit
import simlog
import simrun

FOLDER = kit.ROOT / "build" / "corners"
CONFIG = FOLDER / "corners.toml"
RECORD = FOLDER / "runs.json"
DOC = kit.ROOT / "doc" / "corners.md"

CROSSINGS = [
    {"name": "ss_1v6_cold", "process": "ss", "vdd": 1.6, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "ff_1v4_hot", "process": "ff", "vdd": 1.4, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ss_1v4_hot", "process": "ss", "vdd": 1.4, "temp": 85, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "ff_1v6_cold", "process": "ff", "vdd": 1.6, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ss_bcs_passives", "process": "ss", "vdd": 1.4, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "wcs"},
    {"name": "ff_wcs_passives", "process": "ff", "vdd": 1.6, "temp": 85, "res": "wcs", "cap": "wcs", "hbt": "bcs"},
]
BENCHES = ["sparams", "noise", "powerdown", "startup", "bias_loop", "supply", "wakeup"]
WAKEUP_CROSSINGS = 2
# figures a bench prints that the record leaves out, each with the reason that the record gives
LEFT_OUT = {"wakeup.gain_before_db": "its last carrier window takes in the start of the en edge, so it is no "
                                     "powered-down gain"}


def write_config():
    lines = ['include = "signoff/urbix.toml"', ""]
    for corner in CROSSINGS:
        lines += ["[[corner]]", *(simrun.toml_line(key, value) for key, value in corner.items()), ""]
    simrun.write_config(CONFIG, "\n".join(lines))


def least_reference(logs):
    """The crossings with the least startup.iref_ua, and the crossings where startup printed none."""
    currents, missing = [], []
    for corner in CROSSINGS:
        figures = logs[corner["name"]].figures.get(("startup", corner["name"]), {})
        if "iref_ua" in figures:
            currents.append((float(figures["iref_ua"]), corner["name"]))
        else:
            missing.append(corner["name"])
    if len(currents) < WAKEUP_CROSSINGS:
        raise kit.KitError(f"startup printed iref_ua at {len(currents)} crossings, too few to choose the wake-up runs")
    return [name for _, name in sorted(currents)[:WAKEUP_CROSSINGS]], missing


def run():
    started = time.monotonic()
    FOLDER.mkdir(parents=True, exist_ok=True)
    write_config()
    locked = [corner["name"] for corner in kit.corners()]
    names = [corner["name"] for corner in CROSSINGS] + locked
    record = {"config": simrun.relative(CONFIG), "cores": simrun.CORES, "crossings": CROSSINGS,
              "locked": kit.corners(), "runs": []}

    # startup first, because its reference current picks the wake-up crossings
    startup_logs = {}
    for name in names:
        entry = simrun.sim(CONFIG, ["startup"], name, FOLDER, "startup")
        record["runs"].append(entry)
        startup_logs[name] = simlog.read(kit.ROOT / entry["log"])
    wakeup, unranked = least_reference(startup_logs)
    record["wakeup"] = wakeup
    record["unranked"] = unranked
    print(f"wake-up at {', '.join(wakeup)} (least startup.iref_ua) and at the locked corners")

    # the benches at every corner side by side, since the wake-up runs take a core each for long
    runs = [([bench for bench in BENCHES if bench != "startup"
              and (bench != "wakeup" or name in wakeup or name in locked)], name, 0) for name in names]
    record["runs"] += simrun.sims(CONFIG, runs, FOLDER, "benches")
    record["side_by_side"] = "bench"
    record["elapsed_s"] = time.monotonic() - started
    RECORD.write_text(json.dumps(record, indent=1))


def limit_rows():
    with open(kit.LIMITS, "rb") as handle:
        return tomllib.load(handle).get("spec", [])


def applies(row, corner):
    """Whether a limits row holds at this corner without mismatch, as the specification puts it."""
    return "samples" not in row and corner in row.get("corners", [corner])


def render(record, folder=kit.ROOT):
    crossings = [corner["name"] for corner in record["crossings"]]
    locked = [corner["name"] for corner in record["locked"]]
    columns = crossings + locked
    rows = limit_rows()
    logs = {}
    for entry in record["runs"]:
        log = simlog.read(folder / entry["log"])
        simrun.check_stderr(folder, entry)
        for bench in entry["benches"]:
            key = (bench, entry["corner"])
            if key not in log.figures and key not in log.failures:
                raise kit.KitError(f"{entry['log']}: nothing printed for {bench} at {entry['corner']}")
        logs[(entry["tag"], entry["corner"])] = (entry, log)

    # which run made each bench's figures at each corner
    made = {}
    for entry, log in logs.values():
        for bench in entry["benches"]:
            made[(bench, entry["corner"])] = (entry, log)

    notes = []

    def note(text):
        if text not in notes:
            notes.append(text)
        return notes.index(text) + 1

    lines = [
        "# Crossed corners",
        "",
        "Generated by scripts/corners.py (`make corners`) from the runs listed below. Do not edit it by hand.",
        "",
        "Each bench ran once at every corner through `signoff sim` with the configuration that the script "
        f"writes ({record['config']}), which adds the crossed corners to signoff/urbix.toml. Mismatch rows are "
        "left out (`--samples 0`). The wake-up bench runs at the two crossings with the least reference "
        "current (startup.iref_ua) and at the locked corners. Figures are as the benches printed them, except "
        + "; ".join(f"{name}, left out because {why}" for name, why in LEFT_OUT.items()) + ". A cell "
        "that names a row of signoff/urbix.limits.toml is a figure that misses that row at that corner.",
        "",
        simrun.EXTRACTED_NOTE,
        "",
        "## Corners",
        "",
        "| Corner | Kind | MOS | HBT | Resistors | Capacitors | Supply (V) | Temperature (C) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in record["crossings"] + record["locked"]:
        kind = "crossed" if corner["name"] in crossings else "locked"
        lines.append(f"| {corner['name']} | {kind} | {corner['process']} | {corner.get('hbt', 'typ')} | "
                     f"{corner.get('res', 'typ')} | {corner.get('cap', 'typ')} | {corner['vdd']} | {corner['temp']} |")

    lines += ["", "## Figures", "", "| Figure | " + " | ".join(columns) + " |", "|---|" + "---|" * len(columns)]
    for bench in BENCHES:
        names = []
        for corner in columns:
            if (bench, corner) in made:
                for name in made[(bench, corner)][1].figures.get((bench, corner), {}):
                    if name not in names and f"{bench}.{name}" not in LEFT_OUT:
                        names.append(name)
        for name in names or ["(no figure)"]:
            cells = []
            for corner in columns:
                if (bench, corner) not in made:
                    reason = (f"{bench} runs at the {WAKEUP_CROSSINGS} crossings with the least startup.iref_ua and at "
                              "the locked corners" if bench == "wakeup" else f"{bench} was not run at {corner}")
                    cells.append(f"not run ({note(reason)})")
                    continue
                entry, log = made[(bench, corner)]
                if (bench, corner) in log.failures:
                    cells.append(f"**fails** ({note(f'{bench} at {corner}: ' + log.failures[(bench, corner)])})")
                    continue
                value = log.figures[(bench, corner)].get(name)
                if value is None:
                    cells.append(f"**not printed** ({note(f'{bench} at {corner} printed no {name}')})")
                    continue
                misses = []
                for row in rows:
                    if row["figure"] != f"{bench}.{name}" or not applies(row, corner):
                        continue
                    if row["name"] not in log.rows:
                        raise kit.KitError(f"{entry['log']}: no verdict on row {row['name']}")
                    status = log.rows[row["name"]][0]
                    if not status.startswith("met"):
                        misses.append(row["name"] + (" (stretch)" if row.get("stretch") else ""))
                cells.append(f"**{value}** misses {', '.join(misses)}" if misses else value)
            lines.append(f"| {bench}.{name} | " + " | ".join(cells) + " |")

    if notes:
        lines += ["", "Notes:", ""]
        lines += [f"{number}. {text}" for number, text in enumerate(notes, start=1)]

    lines += ["", "## Runs", "", "| Corner | Command | Netlists | Wall (s) | CPU (s) |", "|---|---|---|---|---|"]
    for entry in record["runs"]:
        netlists = logs[(entry["tag"], entry["corner"])][1].netlists
        lines.append(f"| {entry['corner']} | `{' '.join(entry['argv'])}` | {netlists} | {entry['wall_s']:.0f} | "
                     f"{entry['cpu_s']:.0f} |")
    lines += ["", simrun.summary(record)]
    if record.get("unranked"):
        lines += ["", "Startup printed no reference current at " + ", ".join(record["unranked"])
                  + ", so those crossings were not ranked for the wake-up runs."]
    return "\n".join(lines) + "\n"


def main():
    return simrun.record_steps(__doc__, run, render, RECORD, DOC, "corners", "the benches")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.KitError, simlog.LogError) as error:
        print(f"corners: {error}", file=sys.stderr)
        sys.exit(2)
