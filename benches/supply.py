#!/usr/bin/env python3
"""Supply-tone bench: stage-current ripple from a transient, then S21 from AC at those currents."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.sideband import periodic_gain
from measure.spice import read_wrdata
from measure.waveform import tone
from scripts.kit import KitError, printed, run_ngspice

TONE_HZ = 50e6
TONE_V = 0.05
SETTLE = 1.0e-6
STOP = 1.2e-6
PHASES = 8
PROBE_A = 10e-6
TOLERANCE = 0.02
RIPPLE_VECTORS = ("ic1", "ic2", "vbe3", "vcb1", "vcb2")

# Test currents at the Qref collectors set the stage currents in the AC runs and stay
# at zero in the transient. The supply's sine only acts in the transient.
CIRCUIT = """
.include {header}
.include {netlist}
.include {root}/spice/passives.spice
.include {root}/spice/urbix_lna.spice

.param vsup={vdd} inj1=0 inj2=0
Vsup vcc 0 dc {{vsup}} ac 0 sin({{vsup}} {tone_v} {tone_hz})
{enable}
Vp1 s1 0 dc 0 ac 1
Rp1 s1 p1 50
Rp2 p2 0 50
Xshell p1 p2 vcc 0 in1 b1 e1 o1 b2 vb2 e2 o2 vccc gndc urbix_shell
Xcore p1 p2 in1 b1 e1 o1 b2 vb2 e2 o2 vccc gndc en iref urbix_core
Xref vccc iref gndc urbix_ref
Iq1 0 {qc1} dc {{inj1}}
Iq2 0 {qc2} dc {{inj2}}
"""

STAGE_CURRENTS = "let ic1 = -l.xshell.xld1.l1#branch\nlet ic2 = -l.xshell.xld2.l1#branch"


class BenchError(RuntimeError):
    pass


def inner_nets(netlist):
    """Both Qref collectors and both cascode bases by hierarchical name. signoff renames
    xcore.xm1.qc only in plain decks, and the drawn core's extracted netlist is flat, with the
    labelled nets xm1_qc and xs1_cb1."""
    text = Path(netlist).read_text().lower()
    core = re.search(r"^\.subckt urbix_core\b(.*?)^\.ends", text, re.S | re.M)
    if core is None:
        raise BenchError(f"{netlist}: no urbix_core")
    flat = re.search(r"\bxm1_qc\b", core.group(1)) is not None
    joint = "_" if flat else "."
    return {"qc1": f"xcore.xm1{joint}qc", "qc2": f"xcore.xm2{joint}qc",
            "cb1": f"xcore.xs1{joint}cb1", "cb2": f"xcore.xs2{joint}cb2"}


def ripples(path):
    """Tone of each stage current, of Q3's base-emitter voltage and of both cascode bases in the
    transient's table."""
    table = read_wrdata(path, scale="time", names=RIPPLE_VECTORS)
    return {name: tone(table.scale, table[name], TONE_HZ, start=SETTLE) for name in RIPPLE_VECTORS}


def transient(folder, circuit, nets):
    deck = f"""Urbix supply tone: stage-current ripple
{circuit}
.control
set wr_singlescale
set wr_vecnames
save l.xshell.xld1.l1#branch l.xshell.xld2.l1#branch b2 e2 {nets['cb1']} {nets['cb2']}
tran 0.2n {STOP} 0 0.2n
{STAGE_CURRENTS}
let vbe3 = v(b2) - v(e2)
let vcb1 = v({nets['cb1']})
let vcb2 = v({nets['cb2']})
wrdata ripple.txt ic1 ic2 vbe3 vcb1 vcb2
.endc
.end
"""
    run_ngspice(deck, folder, "ripple")
    return ripples(folder / "ripple.txt")


def nodesets(log):
    """A .nodeset line for every node voltage that a `print all` after an operating point wrote."""
    lines = []
    for name, value in re.findall(r"^(\S+) = (\S+)$", log, re.M):
        if "#" in name:
            continue
        try:
            volts = float(value)
        except ValueError:
            raise BenchError(f"operating point: {name} = {value} is not a number") from None
        if not np.isfinite(volts):
            raise BenchError(f"operating point: {name} = {value}")
        lines.append(f".nodeset v({name})={value}")
    if not lines:
        raise BenchError("operating point: no node voltage printed")
    return "\n".join(lines)


def operating_points(folder, circuit, points, name):
    """Stage currents and S21 at 28 GHz at each (vsup, inj1, inj2)."""
    steps = []
    for vsup, inj1, inj2 in points:
        steps.append(f"alterparam vsup={vsup:.12g}\nalterparam inj1={inj1:.12g}\nalterparam inj2={inj2:.12g}\n"
                     f"reset\nop\n{STAGE_CURRENTS}\nprint ic1 ic2\nac lin 1 28e9 28e9\n"
                     "let s21_re = real(2*v(p2))\nlet s21_im = imag(2*v(p2))\nprint s21_re s21_im")
    deck = f"Urbix supply tone: S21 at the ripple's currents\n{circuit}\n.control\n" + "\n\n".join(steps) + \
        "\n.endc\n.end\n"
    log = run_ngspice(deck, folder, name)
    currents = np.array([printed(log, "ic1"), printed(log, "ic2")]).T
    s21 = np.array(printed(log, "s21_re")) + 1j * np.array(printed(log, "s21_im"))
    if currents.shape != (len(points), 2) or len(s21) != len(points):
        raise BenchError(f"{name}: ngspice gave {len(s21)} results for {len(points)} points")
    return currents, s21


def matched_gain(folder, circuit, vdd, targets, tolerance):
    """Stage currents and S21 at the operating point, and S21 with the stage currents moved to each
    row of targets (A) by the test currents, found by Newton steps from zero."""
    # every operating point starts from the one without test currents: from a cold start the
    # operating point failed at some test currents at ss, 1.4 V and 85 C
    log = run_ngspice(f"Urbix supply tone: operating point\n{circuit}\n.control\nop\nprint all\n.endc\n.end\n",
                      folder, "start")
    circuit = f"{circuit}\n{nodesets(log)}\n"

    probe = [(vdd, 0, 0), (vdd, PROBE_A, 0), (vdd, 0, PROBE_A)]
    currents, s21 = operating_points(folder, circuit, probe, "probe")
    nominal, s21_nominal = currents[0], s21[0]
    response = np.array([currents[1] - nominal, currents[2] - nominal]).T / PROBE_A

    injection = np.zeros((len(targets), 2))
    for step in range(3):
        points = [(vdd, injection[k, 0], injection[k, 1]) for k in range(len(targets))]
        currents, s21 = operating_points(folder, circuit, points, f"phases{step}")
        error = targets - currents
        if np.all(np.abs(error) <= tolerance):
            return nominal, s21_nominal, s21
        injection += np.linalg.solve(response, error.T).T
    raise BenchError(f"stage currents missed the transient's by up to {np.abs(error).max():.3g} A")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    nets = inner_nets(os.environ["SIGNOFF_NETLIST"])
    circuit = CIRCUIT.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                             root=Path.cwd(), vdd=vdd, enable=f"Ven en 0 {vdd}", tone_v=TONE_V, tone_hz=TONE_HZ,
                             qc1=nets['qc1'], qc2=nets['qc2'])

    # Ripple of both stage currents, as cosines against the supply's sine. The AC runs
    # hold the supply at vdd, so that only the currents move the gain.
    found = transient(folder, circuit, nets)
    tones = [found["ic1"], found["ic2"]]
    phases = 2 * np.pi * np.arange(PHASES) / PHASES
    target = np.array([[current.mean + current.amplitude * np.cos(phase + current.phase) for current in tones]
                       for phase in phases])

    tolerance = TOLERANCE * np.array([current.amplitude for current in tones]) + 1e-8
    nominal, s21_nominal, s21 = matched_gain(folder, circuit, vdd, target, tolerance)

    sideband_dbc, ripple_db = periodic_gain(s21, s21_nominal)
    print(f"ic1_ma = {1000 * nominal[0]:.6g}")
    print(f"ic2_ma = {1000 * nominal[1]:.6g}")
    print(f"ic1_ripple_pct = {100 * tones[0].amplitude / tones[0].mean:.6g}")
    print(f"ic2_ripple_pct = {100 * tones[1].amplitude / tones[1].mean:.6g}")
    print(f"q3_vbe_ripple_mv = {1000 * found['vbe3'].amplitude:.6g}")
    print(f"cb1_ripple_mv = {1000 * found['vcb1'].amplitude:.6g}")
    print(f"cb2_ripple_mv = {1000 * found['vcb2'].amplitude:.6g}")
    print(f"s21_28g_db = {20 * np.log10(abs(s21_nominal)):.6g}")
    print(f"s21_ripple_db = {ripple_db:.6g}")
    print(f"sideband_dbc = {sideband_dbc:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KitError, MeasureError, KeyError, np.linalg.LinAlgError, subprocess.TimeoutExpired) as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
