"""Parameters of the Verilog-A model (model/urbix_lna.va) from the transistors' runs."""

import math
from dataclasses import dataclass, fields

import numpy as np

from .base import MeasureError, require_finite
from .compression import input_p1db
from .intermod import IP3_LEVEL_DBM, input_ip3
from .sparams import TwoPort

FIT_BAND = (24e9, 32e9)
CENTRE = 28e9
PORT = 50.0
SENSE = 50.0
COMPRESSION_DB = 1.0
FIT_TOLERANCE_DB = 0.5
ENABLE_WIDTH = 50e-3

# Levels whose compression stays under CUBIC_LIMIT_DB set the cubic term, and the limiter's
# shape follows the gain down to SHAPE_LIMIT_DB. SOFT_SCAN is the share of the gain that the
# cubic loss can take away, tried in turn. Its steps are fine because the transistors' loss at
# slow levels off close to 1 dB, where the share that can meet their IP3 is narrow. The IP3 may
# miss by IP3_TOLERANCE_DB where that buys a closer gain beyond the P1dB.
CUBIC_LIMIT_DB = 0.5
SHAPE_LIMIT_DB = 2.0
SOFT_SCAN = np.linspace(0.02, 0.3, 57)
VSOFT_SCAN = np.geomspace(10, 0.03, 40)
VSOFT_STEPS = 16
IP3_TOLERANCE_DB = 0.5
VSAT_SCAN = np.geomspace(0.1, 10, 61)
PHASE = np.linspace(0, 2 * np.pi, 64, endpoint=False)
TWO_TONE_SAMPLES = 512

# The drive detector's time constant passes 1.4% of the squared carrier's 56 GHz ripple.
DRIVE_TAU = 0.2e-9
DRIVE_SCAN = np.geomspace(1e-4, 10, 101)

# Trial values of the two capacitors found by scanning; the rest of each network is
# then linear in its parameters.
PAD_SCAN = np.linspace(0, 1e-12, 1001)
BLOCK_SCAN = np.geomspace(50e-15, 20e-12, 601)


@dataclass
class ModelParameters:
    cpin: float
    rin: float
    lin: float
    cin: float
    rt: float
    f0: float
    q: float
    gm: float
    vsat: float
    soft: float
    vsoft: float
    cb: float
    gout: float
    cout: float
    lout: float
    vn2: float
    vnr2: float
    fnoise: float
    in2: float
    tau: float
    ven: float
    icc_on: float
    icc_off: float
    idrive: float
    rdrive: float
    taudrive: float

    def card(self, name="urbix"):
        """The .model line for ngspice."""
        values = " ".join(f"{field.name}={getattr(self, field.name):.8g}" for field in fields(self))
        return f".model {name} urbix_lna {values}"


@dataclass
class Sweep:
    """A stepped power sweep at the carrier: available power, transducer gain and mean supply current."""
    power_dbm: np.ndarray
    gain_db: np.ndarray
    icc: np.ndarray


def compressed(v, soft, vsoft, vsat):
    """The model's limiter: a cubic loss that levels off at a share soft of the gain, then a hard clip.

    The loss is soft x / (1 + x^3)^(1/3) with x = (v/vsoft)^2, so it stays cubic, with no fifth or
    seventh order, until v nears vsoft. The clip u / (1 + (u/vsat)^6)^(1/6) has no cubic term. A
    tanh in either place brings a fifth-order term that cancels much of the two-tone IM3 while a
    single tone still compresses, which the transistors do not show."""
    return _clip(_soften(v, soft, vsoft), vsat)


def _soften(v, soft, vsoft):
    square = (v / vsoft) ** 2
    return v * (1 - soft * square / np.cbrt(1 + square * square * square))


def _clip(u, vsat):
    square = (u / vsat) ** 2
    return u / np.sqrt(np.cbrt(1 + square * square * square))


def _waves(amplitude, soft, vsoft, vsat):
    sine = np.sin(PHASE)
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    return sine, compressed(amplitude[:, None] * sine, soft, vsoft, vsat), amplitude


def limiter_gain(amplitude, soft, vsoft, vsat):
    """Fundamental of the limiter's output over a sine's amplitude, at each amplitude."""
    sine, wave, amplitude = _waves(amplitude, soft, vsoft, vsat)
    return 2 * np.mean(wave * sine, axis=1) / amplitude


def limiter_power(amplitude, soft, vsoft, vsat):
    """Mean square of the limiter's output for a sine of each amplitude."""
    _, wave, _ = _waves(amplitude, soft, vsoft, vsat)
    return np.mean(wave ** 2, axis=1)


def limiter_ip3(power_dbm, swing, soft, vsoft, vsat):
    """Input IP3 of the limiter from two equal tones of power_dbm, swing being the resonator's swing a tone.

    The tones sit at bins 15 and 17 of one period, so that the third-order products fall at 13
    and 19, clear of every product near the third harmonic, as they are at 28 GHz."""
    phase = 2 * np.pi * np.arange(TWO_TONE_SAMPLES) / TWO_TONE_SAMPLES
    wave = compressed(swing * (np.cos(15 * phase) + np.cos(17 * phase)), soft, vsoft, vsat)
    spectrum = np.abs(np.fft.rfft(wave))
    worse = max(spectrum[13] / spectrum[15], spectrum[19] / spectrum[17])
    return input_ip3(power_dbm, 20 * math.log10(worse))


def drive_current(power, idrive, rdrive):
    """Supply current above the idle one, for a mean square swing at the limiter's output."""
    return idrive * (np.sqrt(1 + np.asarray(power) / rdrive) - 1)

# A first-order state reaches 1 dB below its final gain after this many time constants.
WAKE_TIME_CONSTANTS = math.log(1 / (1 - 10 ** (-COMPRESSION_DB / 20)))


# Network responses

def series_impedance(p, frequency):
    omega = 2 * np.pi * np.asarray(frequency)
    return p.rin + 1j * omega * p.lin + 1 / (1j * omega * p.cin)


def input_impedance(p, frequency):
    omega = 2 * np.pi * np.asarray(frequency)
    return 1 / (1j * omega * p.cpin + 1 / series_impedance(p, frequency))


def tank_impedance(p, frequency):
    omega = 2 * np.pi * np.asarray(frequency)
    return 1 / (p.gout + 1j * omega * p.cout + 1 / (1j * omega * p.lout))


def output_impedance(p, frequency):
    omega = 2 * np.pi * np.asarray(frequency)
    return tank_impedance(p, frequency) + 1 / (1j * omega * p.cb)


def band_pass(p, frequency):
    ratio = np.asarray(frequency) / p.f0
    return 1 / (1 + 1j * p.q * (ratio - 1 / ratio))


def input_transfer(p, frequency):
    """Current in the series branch per volt of source EMF behind PORT."""
    zin = input_impedance(p, frequency)
    return zin / ((PORT + zin) * series_impedance(p, frequency))


def output_transfer(p, frequency):
    """Voltage at rfout, loaded by PORT, per ampere into the tank."""
    omega = 2 * np.pi * np.asarray(frequency)
    tank = tank_impedance(p, frequency)
    return tank * PORT / (tank + 1 / (1j * omega * p.cb) + PORT)


def response(p, frequency):
    """Small-signal S-parameters of the model, enabled. It is unilateral, so S12 is zero."""
    zin = input_impedance(p, frequency)
    zout = output_impedance(p, frequency)
    gain = p.gm * p.rt * band_pass(p, frequency)
    s21 = 2 * gain * input_transfer(p, frequency) * output_transfer(p, frequency)
    return TwoPort(s11=(zin - PORT) / (zin + PORT), s21=s21, s12=np.zeros_like(s21),
                   s22=(zout - PORT) / (zout + PORT))


def noise_gains(p, frequency):
    """Source-referred V^2/Hz for each unit density of vn2, vnr2 and in2, as columns."""
    s21 = response(p, frequency).s21
    return np.array([np.ones(np.shape(frequency)),
                     (np.asarray(frequency) / p.fnoise) ** 2,
                     np.abs(2 * output_transfer(p, frequency) / s21) ** 2]).T


def input_noise(p, frequency):
    """Noise of the model referred to the source EMF, V^2/Hz."""
    return noise_gains(p, frequency) @ np.array([p.vn2, p.vnr2, p.in2])


# Fits

def _in_band(frequency, *arrays):
    frequency = require_finite("frequency", np.asarray(frequency, dtype=float))
    inside = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    if inside.sum() < 5:
        raise MeasureError(f"fewer than 5 points from {FIT_BAND[0]:g} to {FIT_BAND[1]:g} Hz")
    if frequency[inside].min() > CENTRE or frequency[inside].max() < CENTRE:
        raise MeasureError(f"the points do not straddle {CENTRE:g} Hz")
    return (frequency[inside],) + tuple(require_finite("response", np.asarray(a))[inside] for a in arrays)


def _reactance_fit(frequency, reactance):
    """x L - y/x fitted to a reactance (or susceptance) at x = f/CENTRE: (L, 1/C) or (C, 1/L)."""
    omega0 = 2 * np.pi * CENTRE
    x = frequency / CENTRE
    columns = np.array([x, -1 / x]).T
    (inductive, capacitive), *_ = np.linalg.lstsq(columns, reactance, rcond=None)
    return inductive / omega0, capacitive * omega0


def _refine(scan, error):
    """Least of error over a scan, then two finer scans around it."""
    values = np.asarray(scan, dtype=float)
    best = None
    for _ in range(3):
        errors = [error(value) for value in values]
        k = int(np.nanargmin(errors))
        if not np.isfinite(errors[k]):
            return None
        best = values[k]
        low = values[max(k - 1, 0)]
        high = values[min(k + 1, len(values) - 1)]
        values = np.linspace(low, high, 21)
    return best


def _scan_fit(scan, trial, measured, what):
    """The scanned capacitor whose trial network, linear in the rest, comes closest to measured.

    trial(value) returns the network's other parameters and its impedance; every parameter
    must be positive."""
    def error(value):
        parts, model = trial(value)
        if min(parts) <= 0:
            return np.inf
        return float(np.sum(np.abs(model - measured) ** 2))

    best = _refine(scan, error)
    if best is None:
        raise MeasureError(f"no {what} fits")
    return best, trial(best)[0]


def fit_input(frequency, zin):
    """Pad capacitance in shunt, then series R, L and C: (cpin, rin, lin, cin)."""
    frequency, zin = _in_band(frequency, zin)
    omega = 2 * np.pi * frequency

    def trial(cpin):
        z = 1 / (1 / zin - 1j * omega * cpin)
        inductance, elastance = _reactance_fit(frequency, z.imag)
        rin = z.real.mean()
        series = rin + 1j * omega * inductance + elastance / (1j * omega)
        return (rin, inductance, elastance), 1 / (1j * omega * cpin + 1 / series)

    cpin, (rin, inductance, elastance) = _scan_fit(PAD_SCAN, trial, zin,
                                                   "shunt C with a series R, L and C to the input impedance")
    return cpin, rin, inductance, 1 / elastance


def fit_output(frequency, zout):
    """Series blocking C, then a parallel G, C and L tank: (cb, gout, cout, lout)."""
    frequency, zout = _in_band(frequency, zout)
    omega = 2 * np.pi * frequency

    def trial(cb):
        y = 1 / (zout - 1 / (1j * omega * cb))
        capacitance, inverse = _reactance_fit(frequency, y.imag)
        gout = y.real.mean()
        tank = 1 / (gout + 1j * omega * capacitance + inverse / (1j * omega))
        return (gout, capacitance, inverse), tank + 1 / (1j * omega * cb)

    cb, (gout, capacitance, inverse) = _scan_fit(BLOCK_SCAN, trial, zout,
                                                 "series C with a parallel tank to the output impedance")
    return cb, gout, capacitance, 1 / inverse


def fit_band_pass(frequency, gain):
    """Peak, centre and Q of |gain| from 1/|gain|^2 = a + b x^2 + c/x^2, which is linear."""
    frequency, gain = _in_band(frequency, gain)
    x = frequency / CENTRE
    columns = np.array([np.ones_like(x), x ** 2, 1 / x ** 2]).T
    (a, b, c), *_ = np.linalg.lstsq(columns, 1 / np.abs(gain) ** 2, rcond=None)
    if b <= 0 or c <= 0 or a + 2 * math.sqrt(b * c) <= 0:
        raise MeasureError(f"the gain over {FIT_BAND[0]:g} to {FIT_BAND[1]:g} Hz is not band-pass "
                           f"(fit {a:.3g} + {b:.3g} x^2 + {c:.3g} / x^2)")
    peak = 1 / math.sqrt(a + 2 * math.sqrt(b * c))
    centre = CENTRE * (c / b) ** 0.25
    q = math.sqrt(math.sqrt(b * c)) * peak
    if not FIT_BAND[0] <= centre <= FIT_BAND[1]:
        raise MeasureError(f"the gain's fitted band-pass is centred at {centre:g} Hz, outside the fit band")
    ratio = frequency / centre
    miss = np.abs(20 * np.log10(np.abs(gain) * np.abs(1 + 1j * q * (ratio - 1 / ratio)) / peak))
    if miss.max() > FIT_TOLERANCE_DB:
        raise MeasureError(f"the fitted band-pass misses the gain by up to {miss.max():.2f} dB")
    return peak, centre, q


def fit_noise(p, frequency, inoise):
    """vn2, vnr2 and in2, none negative, by least squares on the source-referred noise."""
    frequency, inoise = _in_band(frequency, inoise)
    if np.any(inoise <= 0):
        raise MeasureError("noise density is not positive")
    columns = noise_gains(p, frequency)
    scale = np.abs(columns).max(axis=0) / inoise.max()

    # Every subset of the sources, keeping the best fit with no negative density. Three
    # columns make seven trials, which is simpler than an active-set solver.
    best = None
    for mask in range(1, 8):
        chosen = [k for k in range(3) if mask >> k & 1]
        weights = columns[:, chosen] / scale[chosen]
        solution, *_ = np.linalg.lstsq(weights, inoise, rcond=None)
        if np.any(solution < 0):
            continue
        residual = float(np.sum((weights @ solution - inoise) ** 2))
        if best is None or residual < best[0]:
            densities = np.zeros(3)
            densities[chosen] = solution / scale[chosen]
            best = (residual, densities)
    if best is None:
        raise MeasureError("no set of noise sources fits the noise density")
    return tuple(float(value) for value in best[1])


def source_amplitude(power_dbm):
    """EMF amplitude behind PORT that gives the available power."""
    return math.sqrt(8 * PORT * 1e-3 * 10 ** (power_dbm / 10))


def _sweep(sweep):
    power = require_finite("input power", np.asarray(sweep.power_dbm, dtype=float))
    gain = require_finite("gain", np.asarray(sweep.gain_db, dtype=float))
    icc = require_finite("supply current", np.asarray(sweep.icc, dtype=float))
    if power.ndim != 1 or gain.shape != power.shape or icc.shape != power.shape:
        raise MeasureError("the power sweep's power, gain and supply current differ in shape")
    return power, gain, icc


def swing_per_emf(p):
    """Resonator swing at the carrier per volt of source EMF."""
    return float(abs(input_transfer(p, CENTRE) * band_pass(p, CENTRE)) * p.rt)


def cubic_levels(gain_db):
    """Indices of the levels after the first whose compression stays under CUBIC_LIMIT_DB."""
    loss = gain_db[0] - np.asarray(gain_db)
    chosen = np.flatnonzero((loss < CUBIC_LIMIT_DB) & (np.arange(loss.size) > 0))
    if chosen.size == 0:
        raise MeasureError(f"no level after the first compresses by less than {CUBIC_LIMIT_DB} dB")
    return chosen


def cubic_term(power_dbm, gain_db, chosen=None):
    """Relative gain loss per squared source EMF amplitude, from the levels chosen.

    Each level's gain against the first's is (1 - c A^2) / (1 - c A0^2), fitted for c by
    least squares through the origin."""
    gain_db = np.asarray(gain_db, dtype=float)
    chosen = cubic_levels(gain_db) if chosen is None else chosen
    amplitude = np.array([source_amplitude(power) for power in power_dbm])
    loss = gain_db[0] - gain_db[chosen]
    if np.any(loss <= 0):
        raise MeasureError("the gain does not fall at low drive, so no cubic term can be fitted")
    shortfall = 1 - 10 ** (-loss / 20)
    spread = amplitude[chosen] ** 2 - amplitude[0] ** 2
    return float(np.sum(shortfall * spread) / np.sum(spread ** 2))


def ip3_of_cubic(c):
    """Input IP3 in dBm of a relative gain loss c A^2, A the source EMF amplitude."""
    amplitude = 1 / math.sqrt(c)
    return 10 * math.log10(amplitude ** 2 / (8 * PORT) / 1e-3)


def _first_p1db(power_dbm, gain_db):
    """input_p1db along the last axis of a stack of sweeps, infinite where a sweep never compresses by 1 dB."""
    target = gain_db[..., :1] - COMPRESSION_DB
    below = gain_db <= target
    k = np.maximum(np.argmax(below, axis=-1), 1)[..., None]
    before = np.take_along_axis(gain_db, k - 1, axis=-1)
    after = np.take_along_axis(gain_db, k, axis=-1)
    fraction = (before - target) / (before - after)
    found = power_dbm[k - 1] + fraction * (power_dbm[k] - power_dbm[k - 1])
    return np.where(below.any(axis=-1), found[..., 0], np.inf)


def _hard_limit(power_dbm, swing, soft, vsoft, target):
    """vsat whose P1dB on the levels is target, by interpolation on VSAT_SCAN; None if none reaches it."""
    vsat = VSAT_SCAN * swing[-1]
    sine = np.sin(PHASE)
    wave = _clip(_soften(swing[:, None] * sine, soft, vsoft)[None], vsat[:, None, None])
    gain = 20 * np.log10(2 * np.mean(wave * sine, axis=-1) / swing)
    p1db = _first_p1db(power_dbm, gain)
    # the P1dB rises with vsat, so the first scan point past target brackets it
    past = np.flatnonzero(p1db >= target)
    if past.size == 0 or past[0] == 0 or not np.isfinite(p1db[past[0] - 1]):
        return None
    k = past[0]
    if not np.isfinite(p1db[k]):
        return None
    fraction = (target - p1db[k - 1]) / (p1db[k] - p1db[k - 1])
    return float(vsat[k - 1] * (vsat[k] / vsat[k - 1]) ** fraction)


def fit_compression(p, power_dbm, gain_db):
    """soft, vsoft and vsat: the limiter whose P1dB on the sweep's levels is the transistors', whose
    two-tone IP3 at IP3_LEVEL_DBM lies within IP3_TOLERANCE_DB of the one that their compression at
    low drive implies, and whose gain follows theirs most closely.

    For each soft share and trial vsoft, vsat is set by the P1dB. The IP3 then falls as vsoft
    falls, and the first vsoft on a falling scan where it reaches the transistors' is refined by
    bisection. A share whose IP3 never gets there offers its closest vsoft instead."""
    power_dbm = np.asarray(power_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    target = input_p1db(power_dbm, gain_db)
    wanted = ip3_of_cubic(cubic_term(power_dbm, gain_db))
    per_emf = swing_per_emf(p)
    swing = per_emf * np.array([source_amplitude(power) for power in power_dbm])
    tone = per_emf * source_amplitude(IP3_LEVEL_DBM)
    loss = gain_db - gain_db[0]
    judged = gain_db[0] - gain_db <= SHAPE_LIMIT_DB

    def trial(soft, vsoft):
        vsat = _hard_limit(power_dbm, swing, soft, vsoft, target)
        if vsat is None:
            return None, None
        return limiter_ip3(IP3_LEVEL_DBM, tone, soft, vsoft, vsat) - wanted, vsat

    best = None
    for soft in SOFT_SCAN:
        # a vsoft with no trial compresses by 1 dB before the P1dB on the cubic loss alone, so it
        # counts as one with too low an IP3
        previous, closest = None, None
        for vsoft in VSOFT_SCAN * swing[-1]:
            excess, vsat = trial(soft, vsoft)
            if excess is not None and (closest is None or abs(excess) < abs(closest[0])):
                closest = (excess, vsoft, vsat)
            if excess is not None and excess > 0:
                previous = vsoft
                continue
            if previous is None:
                break
            low, high = vsoft, previous
            for _ in range(VSOFT_STEPS):
                middle = math.sqrt(low * high)
                excess, _ = trial(soft, middle)
                if excess is None or excess <= 0:
                    low = middle
                else:
                    high = middle
            excess, vsat = trial(soft, high)
            if abs(excess) <= abs(closest[0]):
                closest = (excess, high, vsat)
            break
        if closest is None or abs(closest[0]) > IP3_TOLERANCE_DB:
            continue
        _, vsoft, vsat = closest
        gain = 20 * np.log10(limiter_gain(swing, soft, vsoft, vsat))
        error = float(np.sqrt(np.mean((gain - gain[0] - loss)[judged] ** 2)))
        if best is None or error < best[0]:
            best = (error, (soft, vsoft, vsat))
    if best is None:
        raise MeasureError(f"no limiter comes within {IP3_TOLERANCE_DB} dB of the IP3 of {wanted:.1f} dBm that the "
                           f"transistors' compression implies together with their P1dB of {target:.1f} dBm")
    return tuple(float(value) for value in best[1])


def fit_drive(p, power_dbm, icc):
    """idrive and rdrive: the supply current's rise with the limiter's output power over the sweep."""
    swing = swing_per_emf(p) * np.array([source_amplitude(power) for power in power_dbm])
    power = limiter_power(swing, p.soft, p.vsoft, p.vsat)
    rise = icc - icc[0]
    if rise[-1] <= 0:
        raise MeasureError(f"the supply current does not rise with drive ({icc[0] * 1e3:.3f} to "
                           f"{icc[-1] * 1e3:.3f} mA)")

    def amount(scale):
        shape = drive_current(power, 1.0, scale) - drive_current(power[0], 1.0, scale)
        return float(np.sum(shape * rise) / np.sum(shape ** 2)), shape

    def residual(scale):
        value, shape = amount(scale)
        return float(np.sum((value * shape - rise) ** 2)) if value > 0 else np.inf

    scale = _refine(DRIVE_SCAN * power[-1], residual)
    if scale is None:
        raise MeasureError("no rise of the supply current with drive fits")
    return amount(scale)[0], float(scale)


def fit(frequency, twoport, noise_frequency, inoise, sweep, wakeup_s, icc_on, icc_off):
    """Every model parameter from the transistors' results at one corner."""
    frequency = np.asarray(frequency, dtype=float)
    zin = PORT * (1 + twoport.s11) / (1 - twoport.s11)
    zout = PORT * (1 + twoport.s22) / (1 - twoport.s22)
    cpin, rin, lin, cin = fit_input(frequency, zin)
    cb, gout, cout, lout = fit_output(frequency, zout)
    p = ModelParameters(cpin=cpin, rin=rin, lin=lin, cin=cin, rt=SENSE, f0=CENTRE, q=1.0, gm=1.0, vsat=1.0,
                        soft=0.0, vsoft=1.0, cb=cb, gout=gout, cout=cout, lout=lout, vn2=0.0, vnr2=0.0,
                        fnoise=CENTRE, in2=0.0, tau=1e-9, ven=ENABLE_WIDTH, icc_on=icc_on, icc_off=icc_off,
                        idrive=0.0, rdrive=1.0, taudrive=DRIVE_TAU)

    # band-pass from what the networks leave of S21
    needed = twoport.s21 / (2 * input_transfer(p, frequency) * output_transfer(p, frequency))
    peak, p.f0, p.q = fit_band_pass(frequency, needed)
    p.gm = peak / p.rt

    p.vn2, p.vnr2, p.in2 = fit_noise(p, noise_frequency, inoise)

    power_dbm, gain_db, icc = _sweep(sweep)
    p.soft, p.vsoft, p.vsat = fit_compression(p, power_dbm, gain_db)
    p.idrive, p.rdrive = fit_drive(p, power_dbm, icc)

    if wakeup_s <= 0:
        raise MeasureError(f"wake-up time {wakeup_s:g} s")
    p.tau = wakeup_s / WAKE_TIME_CONSTANTS
    if icc_on <= 0 or icc_off < 0:
        raise MeasureError(f"supply currents {icc_on:g} A on and {icc_off:g} A off")
    return p
