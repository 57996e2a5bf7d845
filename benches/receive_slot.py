#!/usr/bin/env python3
"""Receive-slot bench: stage currents over 10 us after en rises, then S21 from AC at those currents."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.supply import CIRCUIT, STAGE_CURRENTS, BenchError, inner_nets, matched_gain
from measure import MeasureError, db
from measure.spice import read_wrdata
from scripts.kit import KitError, run_ngspice

EDGE = 10e-9
STOP = 10.02e-6
# times after the edge; 30 ns is the wake-up row's
TIMES_NS = (30, 100, 200, 1000, 3000, 10000)
TOLERANCE_A = 0.5e-6


def transient(folder, circuit):
    deck = f"""Urbix receive slot: stage currents after en rises
{circuit}
.options rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save l.xshell.xld1.l1#branch l.xshell.xld2.l1#branch
tran 1n {STOP} 0 20n
{STAGE_CURRENTS}
wrdata slot.txt ic1 ic2
.endc
.end
"""
    run_ngspice(deck, folder, "slot")
    table = read_wrdata(folder / "slot.txt", scale="time", names=("ic1", "ic2"))
    if table.scale[-1] < EDGE + TIMES_NS[-1] * 1e-9:
        raise BenchError(f"the transient ends at {table.scale[-1]:.6g} s")
    times = EDGE + 1e-9 * np.array(TIMES_NS)
    return np.array([np.interp(times, table.scale, table[name]) for name in ("ic1", "ic2")]).T


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    nets = inner_nets(os.environ["SIGNOFF_NETLIST"])

    def circuit(enable):
        return CIRCUIT.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                              root=Path.cwd(), vdd=vdd, enable=enable, tone_v=0, tone_hz=50e6,
                              qc1=nets['qc1'], qc2=nets['qc2'])

    # en low at the operating point, then a 50 ps edge through 1 kohm
    waking = f"Ven enin 0 pwl(0 0 {EDGE:.6g} 0 {EDGE + 50e-12:.6g} {vdd})\nRen enin en 1k"
    currents = transient(folder, circuit(waking))

    # the AC runs hold en high, so the operating point is the final state
    nominal, s21_nominal, s21 = matched_gain(folder, circuit(f"Ven en 0 {vdd}"), vdd, currents, TOLERANCE_A)
    error_db = db(s21) - db(s21_nominal)

    for index, time in enumerate(TIMES_NS):
        print(f"ic1_{time}ns_pct = {100 * (currents[index, 0] / nominal[0] - 1):.6g}")
        print(f"ic2_{time}ns_pct = {100 * (currents[index, 1] / nominal[1] - 1):.6g}")
        print(f"gain_{time}ns_db = {error_db[index]:.6g}")
    print(f"gain_drift_db = {np.ptp(error_db):.6g}")
    print(f"s21_28g_db = {float(db(s21_nominal)):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KitError, MeasureError, KeyError, np.linalg.LinAlgError, subprocess.TimeoutExpired) as error:
        print(f"receive_slot: {error}", file=sys.stderr)
        sys.exit(1)
