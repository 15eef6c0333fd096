# ----------------------------------------------------------------------
# lairs_model.py    Behavioural model of the two-step converter
# ----------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

BITS        = 8
CODES       = 1 << BITS
ROWS        = 16
UNITS       = 16
COMPARATORS = 15
VREF        = 1.2
LSB         = VREF / CODES


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

@dataclass
class Ladder:
    """The 256 units, bottom first, in any unit, and their relative spread."""
    units:        np.ndarray
    unit_sigma:   float = 0.0


@dataclass
class Comparator:
    """Threshold shifts in volts, as the input sees them.

    A positive shift moves the comparator's threshold above its tap, so
    the converter's transition comes late."""
    injection:    float = 0.0
    after_above:  float = 0.0
    after_below:  float = 0.0
    offset_sigma: float = 0.0
    noise_rms:    float = 0.0


# ----------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------

def ideal_ladder():
    return Ladder(units=np.ones(ROWS * UNITS))


def ladder_units(ladder, rng=None):
    """256 unit resistances, bottom first, with one mismatch draw if rng."""
    units = np.asarray(ladder.units, dtype=float)
    if rng is not None and ladder.unit_sigma > 0:
        units = units * (1 + ladder.unit_sigma * rng.standard_normal(units.shape))
    return units


def ladder_taps(units, vrefp=VREF, vrefn=0.0):
    """The 257 tap voltages from vrefn (tap 0) to vrefp (tap 256)."""
    units = np.asarray(units, dtype=float)
    if units.shape != (ROWS * UNITS,) or (units <= 0).any():
        raise ValueError("a ladder needs 256 positive units")
    total = np.concatenate(([0.0], np.cumsum(units)))
    return vrefn + (vrefp - vrefn) * total / total[-1]


# ----------------------------------------------------------------------
# Bubble removal
# ----------------------------------------------------------------------

def thermometer_count(therm):
    """Ones left after each bit takes the majority of itself and its neighbours.

    therm[..., k] is the decision on tap k + 1 of the step, true where the
    input is above it. Below the first tap sits a one and above the last a
    zero, as in lairs_ctrl."""
    therm = np.asarray(therm, dtype=bool)
    if therm.shape[-1] != COMPARATORS:
        raise ValueError(f"a thermometer word has {COMPARATORS} bits")
    shape = therm.shape[:-1] + (1,)
    padded = np.concatenate((np.ones(shape, bool), therm, np.zeros(shape, bool)), axis=-1)
    below, bit, above = padded[..., :-2], padded[..., 1:-1], padded[..., 2:]
    majority = (below & bit) | (bit & above) | (below & above)
    return majority.sum(axis=-1)


# ----------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------

def offsets(comparator, rng=None):
    """Each comparator's residual offset after auto-zero, one draw if rng."""
    if rng is None or comparator.offset_sigma <= 0:
        return np.zeros(COMPARATORS)
    return comparator.offset_sigma * rng.standard_normal(COMPARATORS)


def convert(vin, taps, comparator, offset=None, rng=None, words=False):
    """Codes of the inputs vin for one ladder and one set of offsets.

    rng adds each decision's noise. With words, the coarse and fine
    thermometer words come back as well, comparator 1 first."""
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    offset = np.zeros(COMPARATORS) if offset is None else np.asarray(offset, dtype=float)
    position = np.arange(1, COMPARATORS + 1)

    def noise():
        if rng is None or comparator.noise_rms <= 0:
            return 0.0
        return comparator.noise_rms * rng.standard_normal((vin.size, COMPARATORS))

    # Coarse step on the taps between rows
    coarse_threshold = taps[UNITS * position] + offset + comparator.injection
    coarse = vin[:, None] > coarse_threshold + noise()
    row = thermometer_count(coarse)

    # Fine step inside the selected row. Odd rows are drawn mirrored, so
    # there comparator k reads tap 16 - k and the word is counted in tap
    # order, as lairs_ctrl does.
    odd = row[:, None] % 2 == 1
    tap = np.where(odd, UNITS - position[None, :], position[None, :])
    after = np.where(position[None, :] <= row[:, None], comparator.after_above, comparator.after_below)
    fine_threshold = taps[UNITS * row[:, None] + tap] + offset + after
    fine = vin[:, None] > fine_threshold + noise()
    code = UNITS * row + thermometer_count(np.where(odd, fine[:, ::-1], fine))

    if words:
        return code, coarse, fine
    return code
