"""Converter figures from code streams: missing codes, DNL, INL, SNDR, wake time and code errors."""

import math

import numpy as np

BITS = 6
CODES = 1 << BITS


class MeasureError(ValueError):
    """The record can't give the figure asked for."""


def _codes(codes):
    array = np.asarray(codes)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError("a code stream is a non-empty list of codes")
    if not np.issubdtype(array.dtype, np.number) or not np.all(np.isfinite(array)):
        raise MeasureError("a code stream holds finite numbers only")
    if np.any(array != np.round(array)) or array.min() < 0 or array.max() >= CODES:
        raise MeasureError(f"codes are whole numbers from 0 to {CODES - 1}")
    return array.astype(int)


# static linearity

def missing_codes(codes):
    """Codes from 0 to 63 that never appear."""
    seen = np.bincount(_codes(codes), minlength=CODES)
    return int(np.count_nonzero(seen == 0))


def transitions_from_ramp(codes, inputs):
    """Input level of each transition k = 1..63, where the code first reaches k on a rising ramp.

    The level is the midpoint between the last sample below and the first sample at or above k.
    A transition that the ramp never crosses is nan.
    """
    codes = _codes(codes)
    inputs = np.asarray(inputs, dtype=float)
    if inputs.shape != codes.shape:
        raise MeasureError("a ramp needs one input level for each code")
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("the ramp's input levels must rise")
    levels = np.full(CODES - 1, np.nan)
    for k in range(1, CODES):
        above = np.flatnonzero(codes >= k)
        if above.size and above[0] > 0:
            levels[k - 1] = 0.5 * (inputs[above[0] - 1] + inputs[above[0]])
    return levels


def dnl_inl(transitions, lsb, first):
    """DNL of codes 1..62 and INL of transitions 1..63 in LSB, against ideal transitions first + (k-1) lsb."""
    levels = np.asarray(transitions, dtype=float)
    if levels.shape != (CODES - 1,):
        raise MeasureError(f"there are {CODES - 1} transitions")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("a transition is missing, so DNL and INL are undefined")
    if lsb <= 0:
        raise MeasureError("the LSB must be positive")
    ideal = first + lsb * np.arange(CODES - 1)
    return np.diff(levels) / lsb - 1, (levels - ideal) / lsb


def peak_inl(inl):
    """Largest INL magnitude, in LSB."""
    inl = np.asarray(inl, dtype=float)
    if inl.size == 0 or not np.all(np.isfinite(inl)):
        raise MeasureError("INL needs finite values")
    return float(np.max(np.abs(inl)))


def inl_percentile(draws, percent=99.0):
    """The given percentile of the peak INL magnitude over mismatch draws (one INL curve a draw)."""
    peaks = [peak_inl(inl) for inl in draws]
    if not peaks:
        raise MeasureError("no draws")
    return float(np.percentile(peaks, percent))


# dynamic

def sndr_db(codes, cycles):
    """SNDR of a coherent record with a tone of the given whole number of cycles, no window.

    Every bin but DC and the tone counts as noise and distortion.
    """
    codes = _codes(codes).astype(float)
    length = codes.size
    if not 0 < cycles < length / 2 or int(cycles) != cycles:
        raise MeasureError("the tone needs a whole number of cycles below Nyquist")
    if math.gcd(int(cycles), length) != 1:
        raise MeasureError("the cycles and the record length must be coprime for a coherent record")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[int(cycles)]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise MeasureError("the record holds no tone")
    if rest <= 0:
        return math.inf
    return float(10 * np.log10(signal / rest))


# code streams from transient runs

def sample(times, values, instants):
    """Each column's value at each instant (the last point at or before it)."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2 or np.any(np.diff(times) < 0):
        raise MeasureError("the time column must rise")
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < times[0] or instants.max() > times[-1]):
        raise MeasureError("an instant lies outside the record")
    index = np.searchsorted(times, instants, side="right") - 1
    return np.asarray(values, dtype=float)[..., index]


def to_code(bits, threshold):
    """Whole codes from bit columns, most significant first (rows are bits, columns instants)."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[0] != BITS:
        raise MeasureError(f"a code needs {BITS} bit columns")
    weights = 1 << np.arange(BITS - 1, -1, -1)
    return (bits > threshold).astype(int).T @ weights


def crossing(times, values, threshold, rising=True, after=-math.inf):
    """First time after 'after' at which the column crosses the threshold the given way, interpolated."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 2:
        raise MeasureError("a crossing needs equal time and value columns")
    sign = 1 if rising else -1
    above = sign * (values - threshold) > 0
    for index in np.flatnonzero(~above[:-1] & above[1:]):
        if times[index + 1] > after:
            fraction = (threshold - values[index]) / (values[index + 1] - values[index])
            return float(times[index] + fraction * (times[index + 1] - times[index]))
    raise MeasureError("the column never crosses its threshold that way")


def wake_time(en_rise, valid_rise):
    """Power-down release to first calibrated code."""
    if not (math.isfinite(en_rise) and math.isfinite(valid_rise)):
        raise MeasureError("wake time needs both edges")
    if valid_rise <= en_rise:
        raise MeasureError("valid rose before en: the record is not a wake-up")
    return valid_rise - en_rise


def ideal_codes(inputs, low, lsb):
    """The code that counts the taps below each input: taps at low + k lsb, k = 1..63."""
    if lsb <= 0:
        raise MeasureError("the LSB must be positive")
    return np.clip(np.floor((np.asarray(inputs, dtype=float) - low) / lsb), 0, CODES - 1).astype(int)


def interpolate(times, values, instants):
    """A signal's value at each instant, interpolated between its points."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.ndim != 1 or times.size < 2 or np.any(np.diff(times) < 0) or values.shape != times.shape:
        raise MeasureError("a signal needs a rising time column and one value a point")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the signal holds a value that is not finite")
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < times[0] or instants.max() > times[-1]):
        raise MeasureError("an instant lies outside the record")
    return np.interp(instants, times, values)


def aligned_code_errors(times, inputs, edges, codes, low, lsb, delays, tolerance=1):
    """(errors, delay): codes more than the tolerance from the ideal code of the input read a common
    delay before each sampling edge, for the delay among delays that fits the codes best (least squares).

    A flash with no track-and-hold samples a fixed time before its clock edge; that delay is the
    converter's aperture delay, not an error, while a delay that changes from code to code is."""
    codes = _codes(codes)
    edges = np.asarray(edges, dtype=float)
    if edges.shape != codes.shape:
        raise MeasureError("each code needs its sampling edge")
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size == 0:
        raise MeasureError("give at least one delay to try")
    fits = [(int(np.sum((codes - ideal_codes(interpolate(times, inputs, edges - delay), low, lsb)) ** 2)), float(delay))
            for delay in delays]
    delay = min(fits)[1]
    ideal = ideal_codes(interpolate(times, inputs, edges - delay), low, lsb)
    return code_errors(codes, ideal, tolerance), delay


def code_errors(codes, ideal, tolerance=1):
    """Codes more than the tolerance away from the ideal code."""
    codes, ideal = _codes(codes), _codes(ideal)
    if codes.shape != ideal.shape:
        raise MeasureError("each code needs its ideal code")
    return int(np.count_nonzero(np.abs(codes - ideal) > tolerance))
