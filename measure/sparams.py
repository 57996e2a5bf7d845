"""Two-port S-parameters from two AC runs with 50 ohm ports, and Rollett stability."""

from dataclasses import dataclass

import numpy as np

from .base import MeasureError, require_finite


@dataclass
class TwoPort:
    s11: np.ndarray
    s21: np.ndarray
    s12: np.ndarray
    s22: np.ndarray


def _complex(name, values):
    return require_finite(name, np.asarray(values, dtype=complex))


def from_port_voltages(run1_v1, run1_v2, run2_v1, run2_v2, emf=1.0):
    """S-parameters from the port voltages of the two runs.

    In run 1 port 1 is driven by an EMF behind the reference resistance and port 2 is
    terminated in it. Run 2 is the same with the ports exchanged. The reference
    resistance is that of the ports, so only the EMF is needed here.
    """
    voltages = [_complex(name, values) for name, values in
                (("run 1 v1", run1_v1), ("run 1 v2", run1_v2), ("run 2 v1", run2_v1), ("run 2 v2", run2_v2))]
    if len({values.shape for values in voltages}) != 1:
        raise MeasureError("the two runs' port voltages differ in length")
    if emf == 0:
        raise MeasureError("EMF of zero")
    run1_v1, run1_v2, run2_v1, run2_v2 = (values / emf for values in voltages)
    return TwoPort(
        s11=2 * run1_v1 - 1,
        s21=2 * run1_v2,
        s12=2 * run2_v1,
        s22=2 * run2_v2 - 1,
    )


def rollett(s):
    """Rollett K and |delta| at each point."""
    delta = s.s11 * s.s22 - s.s12 * s.s21
    loop = np.abs(s.s12 * s.s21)
    if np.any(loop == 0):
        raise MeasureError("S12 S21 is zero, so K is undefined")
    k = (1 - np.abs(s.s11) ** 2 - np.abs(s.s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return k, np.abs(delta)
