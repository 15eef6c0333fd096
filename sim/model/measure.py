# ----------------------------------------------------------------------
# measure.py    Histogram linearity and sine-fit SNDR
# ----------------------------------------------------------------------

from collections import namedtuple
from math import gcd

import numpy as np
from scipy.optimize import least_squares

BITS               = 8
CODES              = 2 ** BITS
FIRST_CODE         = 1
LAST_CODE          = CODES - 2
FULL_SCALE         = CODES / 2
SAMPLE_RATE        = 1e6
PERCENTILE         = 95
PERCENTILE_METHOD  = "linear"
MIN_SINE_SAMPLES   = 16
FLOOR_DBFS         = -240.0

Linearity  = namedtuple("Linearity", "hits dnl inl dnl_peak inl_peak")
SineFit    = namedtuple("SineFit", "sndr_db amplitude phase offset cycles residual_rms")
Spectrum   = namedtuple("Spectrum", "frequency dbfs")


class MeasureError(ValueError):
    pass


class CaptureError(MeasureError):
    pass


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------

def _record_length(length):
    if isinstance(length, (bool, np.bool_)) or not isinstance(length, (int, np.integer)) or length <= 0:
        raise MeasureError(f"record length must be a positive integer, got {length!r}")
    return int(length)


def _samples(values, what):
    try:
        array = np.asarray(values)
    except (ValueError, TypeError) as error:
        raise CaptureError(f"garbled {what}: not an array of numbers ({error})") from None
    if array.dtype.kind not in "iuf":
        raise CaptureError(f"garbled {what}: values of type {array.dtype} are not numeric")
    if array.ndim != 1:
        raise CaptureError(f"garbled {what}: shape {array.shape}, a single row of samples expected")
    if array.dtype.kind == "f":
        bad = np.flatnonzero(~np.isfinite(array))
        if bad.size:
            raise CaptureError(f"garbled {what}: {bad.size} samples are not finite, "
                               f"the first at index {bad[0]}")
    return array


def check_codes(codes, length):
    """Integer codes of a capture of exactly length samples."""
    length = _record_length(length)
    array = _samples(codes, "capture")

    if array.size < length:
        raise CaptureError(f"truncated capture: {array.size} of {length} samples")
    if array.size > length:
        raise CaptureError(f"capture holds {array.size} samples, record length is {length}")

    if array.dtype.kind == "f":
        bad = np.flatnonzero(array != np.floor(array))
        if bad.size:
            raise CaptureError(f"garbled capture: {bad.size} codes are not integers, "
                               f"the first {float(array[bad[0]])} at index {bad[0]}")

    bad = np.flatnonzero((array < 0) | (array > CODES - 1))
    if bad.size:
        raise CaptureError(f"codes out of range 0..{CODES - 1}: {bad.size} samples, "
                           f"the first {array[bad[0]].item()} at index {bad[0]}")
    return array.astype(np.int64)


# ----------------------------------------------------------------------
# Worst values
# ----------------------------------------------------------------------

def peak(values):
    """Largest magnitude, whatever its sign."""
    array = _samples(values, "value list")
    if array.size == 0:
        raise MeasureError("no values to take the peak of")
    return float(np.max(np.abs(array)))


def p95(peaks):
    """95th percentile of the magnitudes of per-draw peaks."""
    array = _samples(peaks, "peak list")
    if array.size == 0:
        raise MeasureError("no peaks to take the percentile of")
    return float(np.percentile(np.abs(array), PERCENTILE, method=PERCENTILE_METHOD))


def p5(values):
    """Value that 95 % of draws reach or beat, for a figure where more is better."""
    array = _samples(values, "value list")
    if array.size == 0:
        raise MeasureError("no values to take the percentile of")
    return float(np.percentile(array, 100 - PERCENTILE, method=PERCENTILE_METHOD))


def mismatch_p95(results):
    """inl_p95_lsb and dnl_p95_lsb over a list of Linearity draws."""
    results = list(results)
    if not results:
        raise MeasureError("no mismatch draws")
    return {"inl_p95_lsb": p95([result.inl_peak for result in results]),
            "dnl_p95_lsb": p95([result.dnl_peak for result in results])}


# ----------------------------------------------------------------------
# Histogram linearity
# ----------------------------------------------------------------------

def histogram(codes, length):
    return np.bincount(check_codes(codes, length), minlength=CODES)


def linearity(codes, length):
    """DNL and INL in LSB from a ramp or other uniform-density capture.

    Arrays are indexed by code. Codes 0 and 255 hold NaN: the ramp
    overdrives them, so their width is not measured.
    """
    hits = histogram(codes, length)
    for end in (0, CODES - 1):
        if hits[end] == 0:
            raise CaptureError(f"capture never reaches code {end}; the ramp must overdrive both end codes")

    inner = hits[FIRST_CODE:LAST_CODE + 1]
    mean = inner.mean()
    if mean == 0:
        raise CaptureError(f"no hits in codes {FIRST_CODE}..{LAST_CODE}")

    dnl = np.full(CODES, np.nan)
    dnl[FIRST_CODE:LAST_CODE + 1] = inner / mean - 1

    # INL at each code's upper edge, end-point line
    inl = np.full(CODES, np.nan)
    inl[FIRST_CODE:LAST_CODE + 1] = np.cumsum(dnl[FIRST_CODE:LAST_CODE + 1])

    return Linearity(hits, dnl, inl,
                     peak(dnl[FIRST_CODE:LAST_CODE + 1]),
                     peak(inl[FIRST_CODE:LAST_CODE + 1]))


# ----------------------------------------------------------------------
# Sine fit
# ----------------------------------------------------------------------

def fit_sine(samples, cycles, refine=True):
    """Least-squares sine at cycles per record, SNDR from the residual.

    Takes real samples, so it also serves unquantized waveforms.
    """
    array = _samples(samples, "sine record").astype(float)
    count = array.size
    if count < MIN_SINE_SAMPLES:
        raise CaptureError(f"sine record of {count} samples, at least {MIN_SINE_SAMPLES} needed")
    if isinstance(cycles, (bool, np.bool_)) or not isinstance(cycles, (int, np.integer)):
        raise MeasureError(f"cycles must be an integer, got {cycles!r}")
    if not 0 < cycles < count / 2:
        raise MeasureError(f"{cycles} cycles in {count} samples is not between 0 and Nyquist")
    if gcd(int(cycles), count) != 1:
        raise MeasureError(f"{cycles} cycles and {count} samples are not coprime; sampling is not coherent")
    if np.ptp(array) == 0:
        raise CaptureError("sine record is constant")

    # Three-parameter fit
    n = np.arange(count)
    omega = 2 * np.pi * cycles / count
    basis = np.column_stack([np.cos(omega * n), np.sin(omega * n), np.ones(count)])
    (a, b, c), *_ = np.linalg.lstsq(basis, array, rcond=None)

    # Four-parameter refinement
    if refine:
        def residual(p):
            return p[0] * np.cos(p[3] * n) + p[1] * np.sin(p[3] * n) + p[2] - array

        def jacobian(p):
            cos, sin = np.cos(p[3] * n), np.sin(p[3] * n)
            return np.column_stack([cos, sin, np.ones(count), n * (p[1] * cos - p[0] * sin)])

        result = least_squares(residual, [a, b, c, omega], jac=jacobian, method="lm", x_scale="jac")
        if not result.success:
            raise MeasureError(f"four-parameter sine fit failed: {result.message}")
        a, b, c, fitted = result.x
        if abs(fitted - omega) > np.pi / count:
            raise MeasureError(f"fitted frequency lies {abs(fitted - omega) * count / (2 * np.pi):.2f} bins "
                               f"from {cycles} cycles; the record is not the sine described")
        omega = fitted

    # SNDR
    error = array - (a * np.cos(omega * n) + b * np.sin(omega * n) + c)
    amplitude = float(np.hypot(a, b))
    noise = float(np.mean(error ** 2))
    sndr_db = np.inf if noise == 0 else 10 * np.log10(amplitude ** 2 / 2 / noise)
    return SineFit(float(sndr_db), amplitude, float(np.arctan2(-b, a)), float(c),
                   float(omega * count / (2 * np.pi)), float(np.sqrt(noise)))


def sndr(codes, length, cycles, refine=True):
    """Sine fit of a coherent capture of integer codes."""
    return fit_sine(check_codes(codes, length), cycles, refine)


def spectrum(codes, length, rate=SAMPLE_RATE):
    """One-sided amplitude spectrum in dBFS, rectangular window.

    A sine of amplitude 128 codes reads 0 dBFS. Coherent sampling puts it
    in one bin, so no window is applied.
    """
    array = check_codes(codes, length).astype(float)
    count = array.size
    amplitude = np.abs(np.fft.rfft(array)) / count
    amplitude[1:(count + 1) // 2] *= 2
    frequency = np.arange(amplitude.size) * rate / count

    # Exact zeros would plot at minus infinity; hold them at the floor instead.
    dbfs = 20 * np.log10(np.maximum(amplitude / FULL_SCALE, 10 ** (FLOOR_DBFS / 20)))
    return Spectrum(frequency, dbfs)
