"""Parameters of the Verilog-A model (model/urbix_lna.va) from the transistors' runs."""

import math
from dataclasses import dataclass, fields

import numpy as np

from .base import MeasureError, require_finite
from .sparams import TwoPort

FIT_BAND = (24e9, 32e9)
CENTRE = 28e9
PORT = 50.0
SENSE = 50.0
COMPRESSION_DB = 1.0
FIT_TOLERANCE_DB = 0.5
ENABLE_WIDTH = 50e-3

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

    def card(self, name="urbix"):
        """The .model line for ngspice."""
        values = " ".join(f"{field.name}={getattr(self, field.name):.8g}" for field in fields(self))
        return f".model {name} urbix_lna {values}"


def _fundamental_ratio(amplitude):
    """Fundamental of tanh(a sin) over a: the gain of a tanh stage at input amplitude a."""
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    return 2 * np.mean(np.tanh(amplitude * np.sin(phase)) * np.sin(phase)) / amplitude


def _tanh_p1db():
    """Amplitude, in units of vsat, at which a tanh stage's gain falls by 1 dB."""
    target = 10 ** (-COMPRESSION_DB / 20)
    low, high = 1e-3, 3.0
    for _ in range(60):
        middle = (low + high) / 2
        if _fundamental_ratio(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


TANH_P1DB = _tanh_p1db()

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


def fit(frequency, twoport, noise_frequency, inoise, ip1db_dbm, wakeup_s, icc_on, icc_off):
    """Every model parameter from the transistors' results at one corner."""
    frequency = np.asarray(frequency, dtype=float)
    zin = PORT * (1 + twoport.s11) / (1 - twoport.s11)
    zout = PORT * (1 + twoport.s22) / (1 - twoport.s22)
    cpin, rin, lin, cin = fit_input(frequency, zin)
    cb, gout, cout, lout = fit_output(frequency, zout)
    p = ModelParameters(cpin=cpin, rin=rin, lin=lin, cin=cin, rt=SENSE, f0=CENTRE, q=1.0, gm=1.0, vsat=1.0,
                        cb=cb, gout=gout, cout=cout, lout=lout, vn2=0.0, vnr2=0.0, fnoise=CENTRE, in2=0.0, tau=1e-9,
                        ven=ENABLE_WIDTH, icc_on=icc_on, icc_off=icc_off)

    # band-pass from what the networks leave of S21
    needed = twoport.s21 / (2 * input_transfer(p, frequency) * output_transfer(p, frequency))
    peak, p.f0, p.q = fit_band_pass(frequency, needed)
    p.gm = peak / p.rt

    p.vn2, p.vnr2, p.in2 = fit_noise(p, noise_frequency, inoise)

    # tanh: the resonator's swing at the transistors' input P1dB is TANH_P1DB times vsat
    swing = source_amplitude(ip1db_dbm) * abs(input_transfer(p, CENTRE) * band_pass(p, CENTRE)) * p.rt
    p.vsat = float(swing / TANH_P1DB)

    if wakeup_s <= 0:
        raise MeasureError(f"wake-up time {wakeup_s:g} s")
    p.tau = wakeup_s / WAKE_TIME_CONSTANTS
    if icc_on <= 0 or icc_off < 0:
        raise MeasureError(f"supply currents {icc_on:g} A on and {icc_off:g} A off")
    return p
