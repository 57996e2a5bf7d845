"""Noise figure from the input-referred noise of an ngspice .noise run."""

import numpy as np

from .base import MeasureError, require_finite

BOLTZMANN = 1.380649e-23
T0 = 290.0

# Without 'set sqrnoise' ngspice writes noise in V/sqrt(Hz). Such values are about 1e9 times
# those in V^2/Hz, so anything implying more than 60 dB of noise figure is taken as that mistake.
IMPLAUSIBLE_RATIO = 1e6


def source_noise(source_resistance=50.0):
    """Thermal noise density of the source resistance at T0, V^2/Hz."""
    return 4 * BOLTZMANN * T0 * source_resistance


def _ratio(inoise, source_resistance):
    inoise = require_finite("inoise", np.asarray(inoise, dtype=float))
    if inoise.size == 0:
        raise MeasureError("no noise points")
    if np.any(inoise < 0):
        raise MeasureError("negative noise density (a device with negative thermal noise?)")
    ratio = inoise / source_noise(source_resistance)
    if np.any(ratio > IMPLAUSIBLE_RATIO):
        raise MeasureError(
            f"inoise up to {inoise.max():.3g} is far above 4kT0Rs ({source_noise(source_resistance):.3g} V^2/Hz);"
            " it looks like V/sqrt(Hz), and the deck needs 'set sqrnoise'"
        )
    return ratio


def noise_figure_db(inoise, source_resistance=50.0):
    """NF for a noiseless source resistance (noisy=0), inoise in V^2/Hz referred to its EMF."""
    return 10 * np.log10(1 + _ratio(inoise, source_resistance))


def noise_figure_db_noisy_source(inoise, source_resistance=50.0):
    """NF when the source resistance itself is noisy and at T0, so inoise includes its noise."""
    ratio = _ratio(inoise, source_resistance)

    # Below the source's own noise the source was not at T0 or not noisy at all.
    if np.any(ratio < 1 - 1e-6):
        raise MeasureError("inoise is below the source resistance's own noise at 290 K")
    return 10 * np.log10(ratio)
