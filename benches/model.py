#!/usr/bin/env python3
"""Model bench: the transistors' runs, the Verilog-A model's fit, and the model in the same bench."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure import model_fit
from measure.base import db
from measure.compression import input_p1db
from measure.envelope import wake_up
from measure.intermod import IP3_LEVEL_DBM, input_ip3, products
from measure.noise import noise_figure_db
from measure.sparams import from_port_voltages
from measure.spice import read_wrdata
from measure.waveform import tone
from measure.worst import greatest, least, value_at
from scripts.kit import KitError, printed, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "urbix_lna.va"

BAND = (26.5e9, 29.5e9)
CARRIER = 28e9
SWEEP = (20e9, 36e9, 161)
NOISE_SWEEP = (24e9, 32e9, 81)

# wake-up: en rises at EDGE under a -40 dBm carrier and the run ends 30 ns later
EDGE = 3e-9
WAKE_STOP = 33e-9
WAKE_HOLD = 10e-9
SMALL_EMF = 6.325e-3

# Power sweep: one run, the carrier's available power held for STEP at each level after the
# first, and read over the last WINDOW. On the extracted core at tt the gain came within
# 0.03 dB of its value 10 ns on within 2 ns of each step, as the bias loops took up the
# rectified current, so each level reads a little low. The levels are 1 dB apart up to the
# knee, where the transistors' gain falls fastest. The levels at -30 and -26 dBm lie in the
# cubic part of the compression and set the model's third-order term.
POWERS_DBM = (-40, -30, -26, -22, -20, -19, -18, -17, -16, -14, -12)
FIRST = 2e-9
STEP = 2e-9
WINDOW = 1e-9
RAMP = 0.1e-9

# Two tones on the model alone, as in the two_tone bench: each level runs TWO_TONE_STOP and is
# read over the last TWO_TONE_WINDOW, which holds whole periods of both tones and both products.
TWO_TONES = (27.75e9, 28.25e9)
TWO_TONE_DBM = (-35, -30, -25)
TWO_TONE_STOP = 8e-9
TWO_TONE_WINDOW = 4e-9
# supply currents printed at these levels of the power sweep
CURRENT_DBM = (-20, -12)

TRANSISTORS = """.include {header}
.include {netlist}
.include {root}/spice/passives.spice
.include {root}/spice/urbix_lna.spice

* With en low, stage 1's node between its input cells and cascode has no DC path.
.options rshunt=1e12
"""

DUT_TRANSISTORS = "Xlna p1 p2 vcc 0 en urbix_lna"
DUT_MODEL = "Nlna p1 p2 vcc 0 en urbix\n{card}"

PORTS = """
Vsup vcc 0 {vdd}
Ven enin 0 {enable}
Ren enin en 1k
Rp1 s1 p1 50 noisy=0
Vp2 s2 0 dc 0 ac 0
Rp2 s2 p2 50 noisy=0
{dut}
"""


class BenchError(RuntimeError):
    pass


def control(osdi, body):
    load = f"pre_osdi {osdi}\n" if osdi else ""
    return f".control\n{load}set wr_singlescale\nset wr_vecnames\n{body}\n.endc\n.end\n"


def small_signal(folder, name, circuit, osdi):
    """S-parameters from two AC runs, the noise at port 2, and the supply current, enabled."""
    start, stop, points = SWEEP
    noise_start, noise_stop, noise_points = NOISE_SWEEP
    body = f"""op
let icc_ma = -1000*i(vsup)
print icc_ma
ac lin {points} {start} {stop}
wrdata {name}_port1.txt v(p1) v(p2)
alter vp1 ac=0
alter vp2 ac=1
ac lin {points} {start} {stop}
wrdata {name}_port2.txt v(p1) v(p2)
alter vp1 ac=1
alter vp2 ac=0
set sqrnoise
noise v(p2) vp1 lin {noise_points} {noise_start} {noise_stop}
setplot previous
wrdata {name}_noise.txt inoise_spectrum"""
    deck = f"Urbix model bench: {name}, small signal\n{circuit}\nVp1 s1 0 dc 0 ac 1\n" + control(osdi, body)
    log = run_ngspice(deck, folder, f"{name}_small")
    names = ["v(p1)", "v(p2)"]
    run1 = read_wrdata(folder / f"{name}_port1.txt", "frequency", names)
    run2 = read_wrdata(folder / f"{name}_port2.txt", "frequency", names)
    if run1.scale.shape != run2.scale.shape or np.any(run1.scale != run2.scale):
        raise BenchError(f"{name}: the two AC runs differ in frequency")
    twoport = from_port_voltages(run1["v(p1)"], run1["v(p2)"], run2["v(p1)"], run2["v(p2)"])
    noise = read_wrdata(folder / f"{name}_noise.txt", "frequency", ["inoise_spectrum"])
    icc = printed(log, "icc_ma")
    if len(icc) != 1:
        raise BenchError(f"{name}: ngspice printed {len(icc)} supply currents")
    return np.real(run1.scale), twoport, np.real(noise.scale), np.real(noise["inoise_spectrum"]), icc[0] / 1000


def power_steps(powers=POWERS_DBM):
    """Carrier EMF against time, as PWL pairs, and each level's reading window."""
    pairs, windows = [], []
    time = 0.0
    for k, power in enumerate(powers):
        emf = model_fit.source_amplitude(power)
        if k:
            pairs.append((time + RAMP, emf))
        else:
            pairs.append((0.0, emf))
        time += FIRST if k == 0 else STEP
        pairs.append((time, emf))
        windows.append((time - WINDOW, time))
    return pairs, windows


def power_sweep(folder, name, circuit, osdi, carrier=CARRIER, powers=POWERS_DBM):
    """Gain at the carrier and mean supply current at each available input power, from one stepped run."""
    pairs, windows = power_steps(powers)
    envelope = " ".join(f"{t:.6g} {v:.6g}" for t, v in pairs)
    body = (f"save v(p2) i(vsup)\ntran 1p {pairs[-1][0]:.6g} 0 1p\nlet icc = -i(vsup)\n"
            f"wrdata {name}_power.txt v(p2) icc")
    deck = (f"Urbix model bench: {name}, power sweep at {carrier / 1e9:g} GHz\n{circuit}\n"
            f"Venv env 0 pwl({envelope})\nBcarrier s1 0 v = v(env)*sin(6.283185307179586*{carrier:.12g}*time)\n"
            + control(osdi, body))
    run_ngspice(deck, folder, f"{name}_power")
    record = read_wrdata(folder / f"{name}_power.txt", "time", ["v(p2)", "icc"])
    return sweep_levels(record, powers, windows, carrier)


def sweep_levels(record, powers, windows, carrier=CARRIER):
    time, signal, current = np.real(record.scale), np.real(record["v(p2)"]), np.real(record["icc"])
    gains, currents = [], []
    for power, (begin, end) in zip(powers, windows):
        inside = time <= end + 1e-15
        found = tone(time[inside], signal[inside], carrier, start=begin)
        gains.append(float(db(2 * found.amplitude / model_fit.source_amplitude(power))))
        # the mean over whole carrier periods takes out the supply current's ripple
        currents.append(tone(time[inside], current[inside], carrier, start=begin).mean)
    return model_fit.Sweep(np.array(powers, dtype=float), np.array(gains), np.array(currents))


def two_tone(folder, name, circuit, osdi, powers=TWO_TONE_DBM):
    """Input IP3 at each tone power, from two tones of equal available power behind port 1."""
    low, high = TWO_TONES
    results = {}
    for power in powers:
        run = f"{name}_two_tone_m{-power}"
        amplitude = model_fit.source_amplitude(power)
        deck = (f"Urbix model bench: {name}, two tones of {power} dBm each\n{circuit}\n"
                f"Vt1 s1 st dc 0 sin(0 {amplitude:.8g} {low:.12g})\nVt2 st 0 dc 0 sin(0 {amplitude:.8g} {high:.12g})\n"
                + control(osdi, f"save v(p2)\ntran 1p {TWO_TONE_STOP:.6g} 0 1p\nwrdata {run}.txt v(p2)"))
        run_ngspice(deck, folder, run)
        record = read_wrdata(folder / f"{run}.txt", "time", ["v(p2)"])
        found = products(np.real(record.scale), np.real(record["v(p2)"]), low, high, TWO_TONE_WINDOW)
        results[power] = input_ip3(power, found.im3_dbc())
    return results


def wakeup(folder, name, circuit, osdi):
    """Carrier at port 2 and supply current while en rises."""
    body = (f"save v(p2) v(en) i(vsup)\ntran 1p {WAKE_STOP:.6g} 0 1p\nlet icc = -i(vsup)\n"
            f"wrdata {name}_wakeup.txt v(p2) v(en) icc")
    deck = (f"Urbix model bench: {name}, wake-up\n{circuit}\nVp1 s1 0 dc 0 sin(0 {SMALL_EMF} {CARRIER:g})\n"
            + control(osdi, body))
    run_ngspice(deck, folder, f"{name}_wakeup")
    return read_wrdata(folder / f"{name}_wakeup.txt", "time", ["v(p2)", "v(en)", "icc"])


def wake_time(record, final_db):
    time = np.real(record.scale)
    result = wake_up(time, np.real(record["v(p2)"]), CARRIER, SMALL_EMF / 2, EDGE, final_db, WAKE_HOLD)
    return result.time


def off_current(record):
    """Supply current before the edge, from the transient and not from .op."""
    time = np.real(record.scale)
    before = (time > EDGE / 3) & (time < EDGE - 0.1e-9)
    if before.sum() < 10:
        raise BenchError("too few points before the edge for the power-down current")
    return float(np.mean(np.real(record["icc"])[before]))


def compile_model(folder):
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise BenchError("openvaf is not installed")
    target = folder / "urbix_lna.osdi"
    result = subprocess.run([openvaf, str(SOURCE), "-o", str(target)], capture_output=True, text=True, timeout=300)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on {SOURCE}: see {folder / 'openvaf.log'}")
    return target


def band_values(frequency, values):
    inside = (frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9))
    return values[inside]


def write_table(path, header, columns):
    lines = [" ".join(header)] + [" ".join(f"{value:.8g}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    transistors = TRANSISTORS.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                     root=ROOT)
    enabled = PORTS.format(vdd=vdd, enable=vdd, dut=DUT_TRANSISTORS)
    waking = PORTS.format(vdd=vdd, enable=f"pwl(0 0 {EDGE - 25e-12:.6g} 0 {EDGE + 25e-12:.6g} {vdd})",
                          dut=DUT_TRANSISTORS)

    # transistors
    frequency, measured, noise_frequency, noise, icc_on = small_signal(folder, "transistors", transistors + enabled,
                                                                       None)
    s21_db = db(measured.s21)
    final_db = value_at(frequency, s21_db, CARRIER)
    woken = wakeup(folder, "transistors", transistors + waking, None)
    wake_transistors = wake_time(woken, final_db)
    swept = power_sweep(folder, "transistors", transistors + enabled, None)
    powers, gains = swept.power_dbm, swept.gain_db
    ip1db_transistors = input_p1db(powers, gains)

    # fit
    params = model_fit.fit(frequency, measured, noise_frequency, noise, swept, wake_transistors, icc_on,
                           off_current(woken))
    card = params.card()
    (folder / "urbix_lna.model").write_text(card + "\n")

    # the model in the same bench
    osdi = compile_model(folder)
    enabled_model = PORTS.format(vdd=vdd, enable=vdd, dut=DUT_MODEL.format(card=card))
    waking_model = PORTS.format(vdd=vdd, enable=f"pwl(0 0 {EDGE - 25e-12:.6g} 0 {EDGE + 25e-12:.6g} {vdd})",
                                dut=DUT_MODEL.format(card=card))
    model_frequency, modelled, model_noise_frequency, model_noise, icc_model = small_signal(
        folder, "model", enabled_model, osdi)
    if model_frequency.shape != frequency.shape or np.any(model_frequency != frequency):
        raise BenchError("the model's AC sweep differs from the transistors'")
    model_s21_db = db(modelled.s21)
    model_final_db = value_at(frequency, model_s21_db, CARRIER)
    wake_model = wake_time(wakeup(folder, "model", waking_model, osdi), model_final_db)
    model_swept = power_sweep(folder, "model", enabled_model, osdi)
    model_powers, model_gains = model_swept.power_dbm, model_swept.gain_db
    ip1db_model = input_p1db(model_powers, model_gains)
    iip3_model = two_tone(folder, "model", enabled_model, osdi)

    # tables for the datasheet
    write_table(folder / "sparams.txt",
                ["frequency", "s11_transistors_db", "s21_transistors_db", "s22_transistors_db", "s11_model_db",
                 "s21_model_db", "s22_model_db"],
                [frequency, db(measured.s11), s21_db, db(measured.s22), db(modelled.s11), model_s21_db,
                 db(modelled.s22)])
    write_table(folder / "noise.txt", ["frequency", "nf_transistors_db", "nf_model_db"],
                [noise_frequency, noise_figure_db(noise), noise_figure_db(model_noise)])
    write_table(folder / "compression.txt",
                ["input_dbm", "gain_transistors_db", "gain_model_db", "icc_transistors_ma", "icc_model_ma"],
                [powers, gains, model_gains, 1000 * swept.icc, 1000 * model_swept.icc])

    nf_transistors = value_at(noise_frequency, noise_figure_db(noise), CARRIER)
    nf_model = value_at(model_noise_frequency, noise_figure_db(model_noise), CARRIER)
    error = model_s21_db - s21_db
    band_error = band_values(frequency, error)
    figures = [
        ("s21_error_db", model_final_db - final_db),
        ("ip1db_dbm", ip1db_model),
        ("s21_28g_transistors_db", final_db),
        ("s21_28g_model_db", model_final_db),
        ("s21_band_error_max_db", float(band_error[np.argmax(np.abs(band_error))])),
        ("s11_max_transistors_db", greatest(db(measured.s11), frequency, *BAND).value),
        ("s11_max_model_db", greatest(db(modelled.s11), frequency, *BAND).value),
        ("s21_min_model_db", least(model_s21_db, frequency, *BAND).value),
        ("nf_28g_transistors_db", nf_transistors),
        ("nf_28g_model_db", nf_model),
        ("ip1db_transistors_dbm", ip1db_transistors),
        ("wakeup_transistors_ns", wake_transistors * 1e9),
        ("wakeup_model_ns", wake_model * 1e9),
        ("tau_model_ns", params.tau * 1e9),
        ("icc_transistors_ma", icc_on * 1000),
        ("icc_model_ma", icc_model * 1000),
        ("iip3_model_dbm", iip3_model[IP3_LEVEL_DBM]),
        ("iip3_compression_dbm", model_fit.ip3_of_cubic(model_fit.cubic_term(powers, gains))),
        ("iip3_less_p1db_model_db", iip3_model[IP3_LEVEL_DBM] - ip1db_model),
    ]
    for power in TWO_TONE_DBM:
        if power != IP3_LEVEL_DBM:
            figures.append((f"iip3_m{-power}dbm_model_dbm", iip3_model[power]))
    for power in CURRENT_DBM:
        k = POWERS_DBM.index(power)
        figures += [(f"icc_m{-power}dbm_transistors_ma", 1000 * swept.icc[k]),
                    (f"icc_m{-power}dbm_model_ma", 1000 * model_swept.icc[k])]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KitError, MeasureError, KeyError, np.linalg.LinAlgError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
