#!/usr/bin/env python3
"""Figures of the last `signoff run signoff/urbix.toml` (or of the spec folder given), corner by corner, as a Markdown table."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "urbix" / "spec"
CORNERS = ["tt", "slow", "fast"]
# a figure line; nan and inf are read too, so that they show as faults and not as 'not run'
LINE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+|[-+]?(?:nan|inf))\s*$", re.I)

# bench, figure, label, unit, digits
ROWS = [
    ("function", "gain_db", "Gain at 28 GHz after a supply ramp", "dB", 2),
    ("function", "power_mw", "Power, amplifying", "mW", 2),
    ("function", "powerup_us", "Bias settled to 1% after a 1 us supply ramp", "us", 1),
    ("sparams", "s21_min_db", "S21, least in 26.5 to 29.5 GHz", "dB", 2),
    ("sparams", "s21_28g_db", "S21 at 28 GHz", "dB", 2),
    ("sparams", "s21_peak_ghz", "Frequency of the S21 peak, 1 to 60 GHz", "GHz", 1),
    ("sparams", "s11_max_db", "S11, greatest in band", "dB", 1),
    ("sparams", "s22_max_db", "S22, greatest in band", "dB", 1),
    ("sparams", "k_min", "Rollett K, least in 1 to 60 GHz", "", 2),
    ("sparams", "delta_max", "Rollett delta, greatest in 1 to 60 GHz", "", 3),
    ("sparams", "ic1_ma", "Stage 1 current (Ld1)", "mA", 2),
    ("sparams", "ic2_ma", "Stage 2 current (Ld2)", "mA", 2),
    ("noise", "nf_28g_db", "Noise figure at 28 GHz", "dB", 2),
    ("wakeup", "wakeup_ns", "Wake-up to within 1 dB", "ns", 1),
    ("wakeup", "gain_error_30ns_db", "Gain 30 ns after en rises, less its final value", "dB", 2),
    ("wakeup", "ic1_overshoot_pct", "Stage 1 current overshoot at wake-up", "%", 1),
    ("wakeup", "ic2_overshoot_pct", "Stage 2 current overshoot at wake-up", "%", 1),
    ("powerdown", "idd_ua", "Supply current in power-down", "uA", 2),
    ("supply", "s21_ripple_db", "S21 change under the supply tone", "dB", 3),
    ("supply", "sideband_dbc", "Sidebands under the supply tone", "dBc", 1),
    ("supply", "ic1_ripple_pct", "Stage 1 current ripple under the tone", "%", 2),
    ("supply", "ic2_ripple_pct", "Stage 2 current ripple under the tone", "%", 2),
    ("supply", "q3_vbe_ripple_mv", "Q3's Vbe ripple under the tone", "mV", 3),
    ("supply", "cb1_ripple_mv", "Stage 1 cascode-base ripple under the tone", "mV", 1),
    ("supply", "cb2_ripple_mv", "Stage 2 cascode-base ripple under the tone", "mV", 1),
    ("startup", "iref_ratio", "Reference after a ramp over .ic start", "", 4),
    ("startup", "iref_ua", "Reference current", "uA", 3),
    ("bias_loop", "peaking_db", "Bias-loop peaking", "dB", 2),
    ("model", "s21_28g_transistors_db", "S21 at 28 GHz of the transistors, model bench", "dB", 2),
    ("model", "s21_28g_model_db", "S21 at 28 GHz of the model", "dB", 2),
    ("model", "s21_error_db", "Model less transistors, S21 at 28 GHz", "dB", 3),
    ("model", "nf_28g_transistors_db", "Noise figure at 28 GHz of the transistors, model bench", "dB", 2),
    ("model", "nf_28g_model_db", "Noise figure at 28 GHz of the model", "dB", 2),
    ("model", "ip1db_transistors_dbm", "Input P1dB of the transistors, model bench's sweep", "dBm", 1),
    ("model", "ip1db_dbm", "Input P1dB of the model", "dBm", 1),
    ("model", "iip3_compression_dbm", "Input IP3 of the transistors from their compression at low drive, model bench",
     "dBm", 1),
    ("model", "iip3_model_dbm", "Input IP3 of the model, two tones of -30 dBm", "dBm", 1),
    ("model", "icc_m12dbm_transistors_ma", "Supply current of the transistors under a -12 dBm carrier, model bench",
     "mA", 2),
    ("model", "icc_m12dbm_model_ma", "Supply current of the model under a -12 dBm carrier", "mA", 2),
    ("model", "wakeup_transistors_ns", "Wake-up of the transistors, model bench", "ns", 1),
    ("model", "wakeup_model_ns", "Wake-up of the model", "ns", 1),
]


def figures(runs, bench, corner):
    found = {}
    folder = runs / bench / corner
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = LINE.match(line)
                if match:
                    found[match.group(1)] = float(match.group(2))
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: results.py [SPEC_FOLDER]", file=sys.stderr)
        return 2
    runs = Path(argv[0]) if argv else RUNS
    if not runs.is_dir():
        print(f"results: {runs} is missing; run signoff first", file=sys.stderr)
        return 1
    cache = {}
    print("| Figure | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    missing = 0
    for bench, name, label, unit, digits in ROWS:
        cells = []
        for corner in CORNERS:
            values = cache.setdefault((bench, corner), figures(runs, bench, corner))
            if name in values and not math.isfinite(values[name]):
                cells.append(f"{values[name]} (fault)")
                missing += 1
            elif name in values:
                cells.append(f"{values[name]:.{digits}f}")
            else:
                cells.append("not run")
                missing += 1
        print(f"| {label} ({bench}.{name}) | {unit} | " + " | ".join(cells) + " |")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
