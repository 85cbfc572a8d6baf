import math

import numpy as np
import pytest

from shaflash import measure
from shaflash.measure import MeasureError

LSB = 0.008
LOW = 0.100


def quantise(inputs, transitions):
    return np.searchsorted(np.asarray(transitions), np.asarray(inputs), side="right")


def ideal_transitions():
    return LOW + LSB * np.arange(1, 64)


# missing codes

def test_full_ramp_has_no_missing_code():
    assert measure.missing_codes(np.repeat(np.arange(64), 2)) == 0


def test_missing_codes_are_counted():
    codes = [code for code in range(64) if code not in (0, 5, 63)]
    assert measure.missing_codes(codes) == 3


@pytest.mark.parametrize("codes", [[], [1, 2, 64], [1, -1], [1.5, 2], [np.nan, 3], ["a", "b"], [[1, 2], [3, 4]]])
def test_garbled_code_stream_fails(codes):
    with pytest.raises(MeasureError):
        measure.missing_codes(codes)


# DNL and INL

def ramp(transitions, step=LSB / 16):
    inputs = np.arange(LOW - 4 * LSB, LOW + 68 * LSB, step)
    return inputs, quantise(inputs, transitions)


def test_ideal_quantiser_has_flat_dnl_and_inl():
    inputs, codes = ramp(ideal_transitions())
    dnl, inl = measure.dnl_inl(measure.transitions_from_ramp(codes, inputs), LSB, LOW + LSB)
    assert np.max(np.abs(dnl)) < 0.07
    assert np.max(np.abs(inl)) < 0.04


def test_one_late_transition_gives_signed_inl_and_dnl():
    transitions = ideal_transitions()
    transitions[19] += 0.3 * LSB
    inputs, codes = ramp(transitions)
    dnl, inl = measure.dnl_inl(measure.transitions_from_ramp(codes, inputs), LSB, LOW + LSB)
    assert inl[19] == pytest.approx(0.3, abs=0.04)
    assert dnl[18] == pytest.approx(0.3, abs=0.07)
    assert dnl[19] == pytest.approx(-0.3, abs=0.07)
    assert measure.peak_inl(inl) == pytest.approx(0.3, abs=0.04)


def test_early_transition_is_negative_inl():
    transitions = ideal_transitions()
    transitions[40] -= 0.4 * LSB
    inputs, codes = ramp(transitions)
    _, inl = measure.dnl_inl(measure.transitions_from_ramp(codes, inputs), LSB, LOW + LSB)
    assert inl[40] == pytest.approx(-0.4, abs=0.04)


def test_transition_level_is_between_the_samples_that_straddle_it():
    inputs = np.array([0.0, 1.0, 2.0, 3.0])
    codes = np.array([0, 0, 1, 1])
    assert measure.transitions_from_ramp(codes, inputs)[0] == 1.5
    assert all(np.isnan(measure.transitions_from_ramp(codes, inputs)[1:]))


def test_missing_transition_fails_dnl():
    inputs, codes = ramp(ideal_transitions())
    levels = measure.transitions_from_ramp(np.minimum(codes, 62), inputs)
    with pytest.raises(MeasureError):
        measure.dnl_inl(levels, LSB, LOW + LSB)


def test_ramp_needs_rising_inputs_of_equal_length():
    with pytest.raises(MeasureError):
        measure.transitions_from_ramp([0, 1, 2], [0.0, 2.0, 1.0])
    with pytest.raises(MeasureError):
        measure.transitions_from_ramp([0, 1, 2], [0.0, 1.0])


@pytest.mark.parametrize("values, peak", [([0.1, -0.4, 0.2], 0.4), ([0.2, -0.4, 0.1], 0.4), ([0.45, -0.1], 0.45), ([-0.1, 0.45], 0.45)])
def test_peak_inl_takes_the_largest_magnitude_in_either_order(values, peak):
    assert measure.peak_inl(values) == pytest.approx(peak)


def test_peak_inl_refuses_nan():
    with pytest.raises(MeasureError):
        measure.peak_inl([0.1, np.nan])


def test_inl_percentile_of_known_spread():
    # The peak of 63 independent normal INL values with sigma s has the distribution erf(a / (s sqrt 2))^63.
    sigma, draws = 0.15, np.random.default_rng(7).normal(0.0, 0.15, size=(4000, 63))
    expected = sigma * math.sqrt(2) * erfinv(0.99 ** (1 / 63))
    assert measure.inl_percentile(draws) == pytest.approx(expected, rel=0.05)
    assert measure.inl_percentile(draws[::-1]) == pytest.approx(measure.inl_percentile(draws))


def test_inl_percentile_is_high_end():
    draws = [[peak] for peak in np.linspace(0.01, 1.0, 100)]
    assert measure.inl_percentile(draws, 99) == pytest.approx(0.9901)
    assert measure.inl_percentile(draws[::-1], 99) == pytest.approx(0.9901)
    with pytest.raises(MeasureError):
        measure.inl_percentile([])


def erfinv(y):
    low, high = 0.0, 10.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if math.erf(middle) < y else (low, middle)
    return low


# SNDR

def coherent_tone(amplitude_codes, cycles=61, length=128, phase=0.3):
    n = np.arange(length)
    return 32 + amplitude_codes * np.sin(2 * np.pi * cycles * n / length + phase)


def fitted_sndr(codes, cycles):
    n = np.arange(codes.size)
    basis = np.column_stack([np.sin(2 * np.pi * cycles * n / codes.size), np.cos(2 * np.pi * cycles * n / codes.size), np.ones(codes.size)])
    fit, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residual = codes - basis @ fit
    return 10 * np.log10(0.5 * (fit[0] ** 2 + fit[1] ** 2) / np.mean(residual ** 2))


def test_sndr_of_a_quantised_tone_is_near_theory():
    # A 6-bit quantiser at -1 dBFS gives about 6.02 * 6 + 1.76 - 1 = 36.9 dB.
    codes = np.clip(np.floor(coherent_tone(32 * 10 ** (-1 / 20)) + 0.5), 0, 63)
    figure = measure.sndr_db(codes, 61)
    assert figure == pytest.approx(36.9, abs=1.0)
    assert figure == pytest.approx(fitted_sndr(codes, 61), abs=0.01)


def test_sndr_falls_by_six_db_when_the_signal_halves():
    full = np.floor(coherent_tone(28.0) + 0.5)
    half = np.floor(coherent_tone(14.0) + 0.5)
    assert measure.sndr_db(full, 61) - measure.sndr_db(half, 61) == pytest.approx(6.0, abs=1.2)


def test_sndr_with_known_harmonic():
    n = np.arange(128)
    tone = 32 + 24 * np.sin(2 * np.pi * 61 * n / 128)
    distorted = np.floor(tone + 2.4 * np.sin(2 * np.pi * 3 * 61 * n / 128) + 0.5)
    assert measure.sndr_db(distorted, 61) == pytest.approx(fitted_sndr(distorted, 61), abs=0.01)
    assert measure.sndr_db(distorted, 61) < 20 * np.log10(24 / 2.4)


def test_sndr_of_the_wrong_bin_is_poor():
    codes = np.floor(coherent_tone(28.0) + 0.5)
    assert measure.sndr_db(codes, 59) < 0


@pytest.mark.parametrize("cycles", [0, 64, 65, 2, 60.5])
def test_sndr_refuses_a_record_that_is_not_coherent(cycles):
    with pytest.raises(MeasureError):
        measure.sndr_db(np.floor(coherent_tone(20.0) + 0.5), cycles)


def test_sndr_refuses_a_flat_record():
    with pytest.raises(MeasureError):
        measure.sndr_db(np.full(128, 30), 61)


# code streams

def test_sample_takes_the_value_at_or_before_each_instant():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [[0.0, 1.8, 1.8, 0.0]]
    assert list(measure.sample(times, values, [0.99, 1.0, 2.5, 3.0])[0]) == [0.0, 1.8, 1.8, 0.0]


def test_sample_refuses_instants_outside_the_record():
    with pytest.raises(MeasureError):
        measure.sample([0.0, 1.0], [[0.0, 1.0]], [1.5])
    with pytest.raises(MeasureError):
        measure.sample([1.0, 0.0], [[0.0, 1.0]], [0.5])


def test_to_code_reads_the_first_column_as_msb():
    bits = np.array([[1.8, 0.0], [0.0, 0.0], [0.0, 0.0], [0.0, 0.0], [0.0, 0.0], [0.0, 1.8]])
    assert list(measure.to_code(bits, 0.9)) == [32, 1]
    with pytest.raises(MeasureError):
        measure.to_code(bits[:5], 0.9)


def test_crossing_tells_rising_from_falling():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    assert measure.crossing(times, values, 0.9) == pytest.approx(1.5)
    assert measure.crossing(times, values, 0.9, rising=False) == pytest.approx(3.5)
    assert measure.crossing(times, values, 0.45, after=1.0) == pytest.approx(1.25)
    with pytest.raises(MeasureError):
        measure.crossing(times, values, 0.9, after=2.0)


def test_wake_time_is_valid_less_en():
    assert measure.wake_time(10e-9, 100e-9) == pytest.approx(90e-9)
    with pytest.raises(MeasureError):
        measure.wake_time(100e-9, 10e-9)
    with pytest.raises(MeasureError):
        measure.wake_time(math.nan, 10e-9)


def test_ideal_codes_count_taps_below():
    inputs = [0.05, 0.1039, 0.1081, 0.356 + 0.0001, 0.62, 0.7]
    assert list(measure.ideal_codes(inputs, LOW, LSB)) == [0, 0, 1, 32, 63, 63]


def test_code_errors_count_beyond_one_lsb_either_way():
    ideal = [10, 20, 30, 40, 50]
    codes = [11, 18, 30, 43, 49]
    assert measure.code_errors(codes, ideal) == 2
    assert measure.code_errors(ideal, codes) == 2
    with pytest.raises(MeasureError):
        measure.code_errors(codes[:4], ideal)


# code errors on a moving input, with the aperture delay found

def tone_record(delay=0.2e-9, points=20001):
    times = np.linspace(0, 100e-9, points)
    inputs = 0.356 + 0.228 * np.sin(2 * np.pi * 95.3125e6 * times)
    edges = 10e-9 + 5e-9 * np.arange(16)
    codes = measure.ideal_codes(np.interp(edges - delay, times, inputs), LOW, LSB)
    return times, inputs, edges, codes


DELAYS = np.arange(0, 501e-12, 10e-12)


def test_aperture_delay_is_found_and_is_no_error():
    times, inputs, edges, codes = tone_record(0.2e-9)
    errors, delay = measure.aligned_code_errors(times, inputs, edges, codes, LOW, LSB, DELAYS)
    assert errors == 0
    assert abs(delay - 0.2e-9) < 15e-12


def test_a_fixed_read_at_the_edge_would_miss_the_aperture():
    times, inputs, edges, codes = tone_record(0.2e-9)
    errors, _ = measure.aligned_code_errors(times, inputs, edges, codes, LOW, LSB, [0.0])
    assert errors > 4


@pytest.mark.parametrize("where", [0, 15])
def test_one_wrong_code_among_aligned_ones(where):
    times, inputs, edges, codes = tone_record(0.3e-9)
    codes = codes.copy()
    codes[where] = codes[where] + 3 if codes[where] < 60 else codes[where] - 3
    errors, delay = measure.aligned_code_errors(times, inputs, edges, codes, LOW, LSB, DELAYS)
    assert errors == 1
    assert abs(delay - 0.3e-9) < 50e-12


def test_code_errors_need_an_edge_a_code_and_a_finite_input():
    times, inputs, edges, codes = tone_record()
    with pytest.raises(MeasureError):
        measure.aligned_code_errors(times, inputs, edges[:-1], codes, LOW, LSB, DELAYS)
    with pytest.raises(MeasureError):
        measure.aligned_code_errors(times, inputs, edges, codes, LOW, LSB, [])
    broken = inputs.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        measure.aligned_code_errors(times, broken, edges, codes, LOW, LSB, DELAYS)
    with pytest.raises(MeasureError):
        measure.aligned_code_errors(times, inputs, edges + 1e-6, codes, LOW, LSB, DELAYS)
