"""Print a bench's figures from the files its deck wrote into $SIGNOFF_DIR.

Usage: python3 -m measure.post BENCH
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .base import MeasureError, db
from .compression import input_p1db
from .envelope import envelope, gain_at, gain_db, wake_up
from .intermod import IP3_LEVEL_DBM, input_ip3, products
from .noise import noise_figure_db
from .sparams import from_port_voltages, rollett
from .sideband import sidebands
from .spice import read_params, read_wrdata
from .timing import below, creep, cycles, difference, edges, excursions, farthest, gain_steps, level, modulation, recovery
from .waveform import SAMPLES_PER_PERIOD, overshoot, running_mean, settle_time, tone
from .worst import EDGE_TOLERANCE, greatest, least, value_at

BAND = (26.5e9, 29.5e9)
STABILITY_BAND = (1e9, 60e9)
CARRIER = 28e9
SOURCE_RESISTANCE = 50.0

WAKEUP_TOLERANCE_DB = 1.0
WAKEUP_HOLD = 10e-9
GAIN_ERROR_DELAY = 30e-9
FINAL_SPAN = 3e-9
POWER_UP_TOLERANCE = 0.01
POWER_DOWN_ISOLATION_DB = 20.0

TONE_MILLIVOLTS = (50, 100)
TDD_EDGES = 10
TDD_END_SPAN = 2e-9
TDD_END_GAP = 1e-9
GLITCH_TOLERANCE_DB = 0.1
ENTRY_THRESHOLD = 10e-6
ENTRY_SPAN = 200e-9
# a gain step's span ends this long before the next supply edge, whose start the carrier window sees
STEP_GUARD = 0.2e-9
# the first 0.5 ns after a supply edge is its spike, which a receiver's channel filter does not pass
STEP_SKIP = 0.5e-9

# The en net's midpoint crossing may trail the source's edge by the 1 kohm feed's RC delay.
EDGE_SLACK = 0.5e-9


def _cover(frequency, low, high):
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasureError(
            f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz"
        )


def _real(table, name):
    values = table[name]
    if np.iscomplexobj(values):
        raise MeasureError(f"{table.path}: {name} is complex, a transient vector was expected")
    return values


def _positive(path, params, *names):
    for name in names:
        if params[name] <= 0:
            raise MeasureError(f"{path}: {name} must be positive, not {params[name]:g}")


def sparams(folder):
    names = ["v(p1)", "v(p2)"]
    run1 = read_wrdata(folder / "port1.txt", "frequency", names)
    run2 = read_wrdata(folder / "port2.txt", "frequency", names)
    frequency = run1.scale
    if run2.scale.shape != frequency.shape or not np.allclose(run2.scale, frequency, rtol=1e-9, atol=0):
        raise MeasureError("port1.txt and port2.txt have different frequency sweeps")
    _cover(frequency, *BAND)
    _cover(frequency, *STABILITY_BAND)

    s = from_port_voltages(run1["v(p1)"], run1["v(p2)"], run2["v(p1)"], run2["v(p2)"])
    k, delta = rollett(s)
    return [
        ("s21_min_db", least(db(s.s21), frequency, *BAND).value),
        ("s11_max_db", greatest(db(s.s11), frequency, *BAND).value),
        ("s22_max_db", greatest(db(s.s22), frequency, *BAND).value),
        ("s21_28g_db", value_at(frequency, db(s.s21), CARRIER)),
        ("k_min", least(k, frequency, *STABILITY_BAND).value),
        ("delta_max", greatest(delta, frequency, *STABILITY_BAND).value),
        # where S21 peaks over the whole sweep, to see how the loads are centred on the band
        ("s21_peak_ghz", greatest(db(s.s21), frequency, *STABILITY_BAND).frequency / 1e9),
    ]


def noise(folder):
    table = read_wrdata(folder / "noise.txt", "frequency", ["inoise_spectrum"])
    frequency = table.scale
    _cover(frequency, *BAND)
    figure = noise_figure_db(_real(table, "inoise_spectrum"), SOURCE_RESISTANCE)
    return [
        ("nf_28g_db", value_at(frequency, figure, CARRIER)),
        ("nf_min_band_db", least(figure, frequency, *BAND).value),
        ("nf_max_band_db", greatest(figure, frequency, *BAND).value),
    ]


def _check_edge(time, enable, edge):
    low, high = enable.min(), enable.max()
    if high - low < 1e-3:
        raise MeasureError("v(en) never switches")
    middle = (low + high) / 2
    rising = np.flatnonzero((enable[:-1] < middle) & (enable[1:] >= middle))
    if rising.size != 1 or np.any((enable[:-1] >= middle) & (enable[1:] < middle)):
        raise MeasureError("v(en) must rise exactly once and never fall")
    i = rising[0]
    crossing = time[i] + (middle - enable[i]) / (enable[i + 1] - enable[i]) * (time[i + 1] - time[i])
    if abs(crossing - edge) > EDGE_SLACK:
        raise MeasureError(f"v(en) rises at {crossing * 1e9:.3f} ns, but wakeup.par gives the edge at {edge * 1e9:.3f} ns")


def wakeup(folder):
    par = folder / "wakeup.par"
    params = read_params(par, ["amplitude", "frequency", "edge"])
    _positive(par, params, "amplitude", "frequency", "edge")
    record = read_wrdata(folder / "wakeup.txt", "time", ["v(rfout)", "v(en)"])
    final = read_wrdata(folder / "final.txt", "frequency", ["v(rfout)"])

    # final gain from AC, EMF 1 V behind 50 ohm
    final_db = value_at(final.scale, db(2 * final["v(rfout)"]), params["frequency"])

    _check_edge(record.scale, _real(record, "v(en)"), params["edge"])
    result = wake_up(
        record.scale,
        _real(record, "v(rfout)"),
        params["frequency"],
        params["amplitude"] / 2,
        params["edge"],
        final_db,
        WAKEUP_HOLD,
        WAKEUP_TOLERANCE_DB,
    )
    if result.gain_before_db > final_db - POWER_DOWN_ISOLATION_DB:
        raise MeasureError(
            f"gain before the edge {result.gain_before_db:.2f} dB is not {POWER_DOWN_ISOLATION_DB:g} dB"
            f" below the final {final_db:.2f} dB"
        )
    # gain 30 ns after the edge against the final gain, negative when short of it
    late = gain_at(record.scale, _real(record, "v(rfout)"), params["frequency"], params["amplitude"] / 2,
                   params["edge"] + GAIN_ERROR_DELAY)
    figures = [
        ("wakeup_ns", result.time * 1e9),
        ("gain_before_db", result.gain_before_db),
        ("gain_final_db", final_db),
        ("gain_end_db", result.gain_end_db),
        ("overshoot_db", result.overshoot_db),
        ("gain_error_30ns_db", late - final_db),
    ]

    # stage currents, where the deck wrote them, with the carrier averaged out
    for name in ("ic1", "ic2"):
        if name in record:
            peak = overshoot(record.scale, _real(record, name), params["frequency"], params["edge"], FINAL_SPAN)
            figures.append((f"{name}_overshoot_pct", 100 * peak))
    return figures


def function(folder):
    par = folder / "function.par"
    params = read_params(par, ["amplitude", "frequency", "start"])
    _positive(par, params, "amplitude", "frequency")
    record = read_wrdata(folder / "function.txt", "time", ["v(rfout)"])
    carrier = tone(record.scale, _real(record, "v(rfout)"), params["frequency"], start=params["start"])

    # transducer gain into 50 ohm
    figures = [("gain_db", float(db(2 * carrier.amplitude / params["amplitude"])))]

    # power-up: when both stage currents, where the deck wrote them, came within 1% of
    # their value at `settled` (just before the carrier) for good
    names = [name for name in ("ic1", "ic2") if name in record]
    if names:
        if "settled" not in params:
            raise MeasureError(f"{par}: stage currents are given but 'settled' is missing")
        times = [settle_time(record.scale, _real(record, name), params["settled"], POWER_UP_TOLERANCE)
                 for name in names]
        figures.append(("powerup_us", max(times) * 1e6))
    return figures


def _levels(par, params):
    """(power, EMF) of each emf_N line, N being the power below 0 dBm, from the lowest power up."""
    levels = sorted((-int(name[4:]), value) for name, value in params.items()
                    if name.startswith("emf_") and name[4:].isdigit())
    if not levels:
        raise MeasureError(f"{par}: no emf_N lines")
    for power, emf in levels:
        if emf <= 0:
            raise MeasureError(f"{par}: the EMF at {power} dBm must be positive, not {emf:g}")
    return levels


def p1db(folder):
    par = folder / "p1db.par"
    params = read_params(par, ["frequency"])
    _positive(par, params, "frequency")
    points = _levels(par, params)

    power, gain = [], []
    for pin, emf in points:
        record = read_wrdata(folder / f"p1db_{-pin}.txt", "time", ["v(rfout)"])
        carrier = tone(record.scale, _real(record, "v(rfout)"), params["frequency"])
        power.append(pin)
        gain.append(float(db(2 * carrier.amplitude / emf)))

    figures = [("ip1db_dbm", input_p1db(power, gain)), ("gain_small_db", gain[0])]
    if -20 in power:
        figures.append(("compression_20dbm_db", gain[0] - gain[power.index(-20)]))
    figures += [(f"gain_m{-pin}dbm_db", value) for pin, value in zip(power, gain)]
    return figures


def supply_envelope(folder):
    par = folder / "supply_envelope.par"
    params = read_params(par, ["amplitude", "frequency", "tone"])
    _positive(par, params, "amplitude", "frequency", "tone")
    figures = []
    for millivolts in TONE_MILLIVOLTS:
        record = read_wrdata(folder / f"envelope_{millivolts}.txt", "time", ["v(rfout)"])
        found = modulation(record.scale, _real(record, "v(rfout)"), params["frequency"], params["tone"])
        figures += [(f"upper_{millivolts}mv_dbc", found.upper_dbc), (f"lower_{millivolts}mv_dbc", found.lower_dbc),
                    (f"gain_change_{millivolts}mv_db", found.gain_change_db),
                    (f"phase_{millivolts}mv_deg", found.phase_deg)]
    return figures


def supply_square(folder):
    par = folder / "supply_square.par"
    params = read_params(par, ["amplitude", "frequency", "tone"])
    _positive(par, params, "amplitude", "frequency", "tone")
    record = read_wrdata(folder / "square.txt", "time", ["v(rfout)", "v(vcc)"])
    bare = read_wrdata(folder / "bare.txt", "time", ["v(rfout)"])

    # the carrier alone: what the supply edges put on rfout without it is taken off first
    step = 1 / (params["frequency"] * SAMPLES_PER_PERIOD)
    grid, signal = difference(record.scale, _real(record, "v(rfout)"), bare.scale, _real(bare, "v(rfout)"), step)
    lines = sidebands(grid, signal, params["frequency"], params["tone"])

    # the edges inside the sideband window, each with the gain's step after it
    start = grid[-1] - lines.window
    trace = envelope(grid, signal, params["frequency"], start=start)
    gain = gain_db(trace.amplitude, params["amplitude"] / 2)
    rising, falling = edges(record.scale, _real(record, "v(vcc)"), 2)
    if len(rising) != 1:
        raise MeasureError(f"{len(rising)} rising supply edges in the window, one expected")
    guard = STEP_GUARD + trace.window / 2
    steps = {step.edge: step for step in gain_steps(trace.time, gain, rising + falling, guard, STEP_SKIP)}
    rise, fall = steps[rising[0]], steps[falling[0]]
    return [("step_rise_db", rise.step_db), ("step_fall_db", fall.step_db),
            ("step_rise_ns", rise.duration * 1e9), ("step_fall_ns", fall.duration * 1e9),
            ("spike_rise_db", rise.spike_db), ("spike_fall_db", fall.spike_db),
            ("upper_dbc", lines.upper_dbc), ("lower_dbc", lines.lower_dbc)]


def tdd(folder):
    par = folder / "tdd.par"
    params = read_params(par, ["ic1_final", "ic2_final", "vsg_final"])
    _positive(par, params, "ic1_final", "ic2_final", "vsg_final")
    record = read_wrdata(folder / "tdd.txt", "time", ["v(en)", "ic1", "ic2", "vsg"])
    time = record.scale
    rising, falling = edges(time, _real(record, "v(en)"), TDD_EDGES)

    figures, ends = [], []
    for name in ("ic1", "ic2"):
        found = cycles(time, _real(record, name), rising, falling, params[f"{name}_final"], TDD_END_SPAN,
                       TDD_END_GAP)
        errors = [cycle.end_error for cycle in found]
        ends += errors
        figures += [(f"{name}_end_pct_{number}", 100 * value) for number, value in enumerate(errors, start=1)]
        figures.append((f"{name}_creep_pct", 100 * creep(errors)))
        figures += [(f"{name}_overshoot_pct_{number}", 100 * cycle.overshoot)
                    for number, cycle in enumerate(found, start=1)]
    vsg = _real(record, "vsg")
    figures += [(f"vsg_error_mv_{number}",
                 1000 * (level(time, vsg, fall - TDD_END_GAP, TDD_END_SPAN) - params["vsg_final"]))
                for number, fall in enumerate(falling, start=1)]
    figures.append(("end_worst_pct", 100 * farthest(ends)))
    return figures


def enable_glitch(folder):
    par = folder / "enable_glitch.par"
    params = read_params(par, ["amplitude", "frequency", "glitch"])
    _positive(par, params, "amplitude", "frequency", "glitch")
    final = read_wrdata(folder / "final.txt", "frequency", ["v(rfout)"])
    final_db = value_at(final.scale, db(2 * final["v(rfout)"]), params["frequency"])

    # 10 ns power-down: each stage's peak after en rises over its en-high operating point
    record = read_wrdata(folder / "powerdown.txt", "time", ["v(en)", "ic1", "ic2"])
    rising, falling = edges(record.scale, _real(record, "v(en)"), 2)
    figures = [("powerdown_ns", (rising[0] - falling[0]) * 1e9)]
    for name in ("ic1", "ic2"):
        current = _real(record, name)
        start = level(record.scale, current, falling[0] - 1e-9, 2e-9)
        after = record.scale >= rising[0]
        figures.append((f"powerdown_{name}_overshoot_pct", 100 * (current[after].max() / start - 1)))

    # 2 ns glitch: stage 2's peak with the carrier averaged out, and the gain against its final value
    record = read_wrdata(folder / "glitch.txt", "time", ["v(rfout)", "v(en)", "ic2"])
    rising, falling = edges(record.scale, _real(record, "v(en)"), 2)
    if abs(falling[0] - params["glitch"]) > EDGE_SLACK:
        raise MeasureError(f"v(en) falls at {falling[0] * 1e9:.3f} ns, enable_glitch.par gives {params['glitch'] * 1e9:.3f} ns")
    centres, ic2 = running_mean(record.scale, _real(record, "ic2"), params["frequency"])
    before = level(centres, ic2, falling[0], 1e-9)
    peak = float(ic2[centres >= rising[0]].max())
    trace = envelope(record.scale, _real(record, "v(rfout)"), params["frequency"])
    gain = gain_db(trace.amplitude, params["amplitude"] / 2)
    above, under = excursions(trace.time, gain, rising[0], final_db)
    figures += [("glitch_ns", (rising[0] - falling[0]) * 1e9), ("glitch_ic2_peak_ma", 1000 * peak),
                ("glitch_ic2_peak_ratio", peak / before), ("glitch_gain_above_db", above),
                ("glitch_gain_under_db", under),
                ("glitch_gain_recovery_ns",
                 1e9 * recovery(trace.time, gain, rising[0], final_db, GLITCH_TOLERANCE_DB))]
    return figures


def powerdown_entry(folder):
    record = read_wrdata(folder / "entry.txt", "time", ["v(en)", "idd"])
    _, falling = edges(record.scale, _real(record, "v(en)"), 1)
    idd = _real(record, "idd")
    return [("entry_ns", 1e9 * below(record.scale, idd, falling[0], ENTRY_THRESHOLD)),
            ("idd_mean_200ns_ua", 1e6 * level(record.scale, idd, falling[0] + ENTRY_SPAN, ENTRY_SPAN)),
            ("idd_end_ua", 1e6 * idd[-1])]


def two_tone(folder):
    par = folder / "two_tone.par"
    params = read_params(par, ["low", "high", "window"])
    _positive(par, params, "low", "high", "window")
    levels = _levels(par, params)
    if len(levels) < 2:
        raise MeasureError(f"{par}: two tone levels at least are needed to show the IM3 slope")

    figures, found = [], []
    for power, emf in levels:
        record = read_wrdata(folder / f"two_tone_{-power}.txt", "time", ["v(rfout)"])
        result = products(record.scale, _real(record, "v(rfout)"), params["low"], params["high"], params["window"])
        im3 = result.im3_dbc()
        gain = float(db(2 * math.sqrt(result.low * result.high) / emf))
        found.append((power, power + gain + im3, input_ip3(power, im3)))
        figures += [(f"gain_m{-power}dbm_db", gain), (f"im3_m{-power}dbm_dbc", im3),
                    (f"iip3_m{-power}dbm_dbm", found[-1][2])]

    if IP3_LEVEL_DBM not in [power for power, _, _ in found]:
        raise MeasureError(f"{par}: no level at {IP3_LEVEL_DBM} dBm a tone")
    # output IM3 against the tone power from the lowest level to the next, 3 dB/dB for a cubic term
    (low_power, low_im3, _), (next_power, next_im3, _) = found[:2]
    slope = (next_im3 - low_im3) / (next_power - low_power)
    return [("iip3_dbm", dict((power, ip3) for power, _, ip3 in found)[IP3_LEVEL_DBM]),
            ("im3_slope_db_per_db", slope)] + figures


BENCHES = {"sparams": sparams, "noise": noise, "wakeup": wakeup, "function": function, "p1db": p1db,
           "two_tone": two_tone, "supply_envelope": supply_envelope, "supply_square": supply_square, "tdd": tdd,
           "enable_glitch": enable_glitch, "powerdown_entry": powerdown_entry}


def run_folder():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(name)
    if not folder.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m measure.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]

    # every figure is checked before the first is printed
    try:
        figures = [(name, float(value)) for name, value in BENCHES[bench](run_folder())]
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"measure.post {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
