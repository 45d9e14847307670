import numpy as np
import pytest

import measure


def square(frequency, stop, duty=0.5, delay=0.0, points=20000, vdd=0.7):
    time = np.linspace(0, stop, points)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, vdd, 0.0)


def test_crossings_interpolate_and_split_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(measure.crossings(time, value, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(measure.crossings(time, value, 0.25, "fall"), [1.75])
    assert measure.crossings(time, value, 0.25, "both").size == 3


def test_crossings_refuse_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "sideways")


def test_frequency_known_answer():
    time, value = square(2.5e9, 10e-9)
    assert measure.frequency(time, value, 0.35) == pytest.approx(2.5e9, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value, 0.35, start=9.5e-9)


def test_duty_cycle_known_answer_and_sense():
    time, value = square(1e9, 10e-9, duty=0.3)
    assert measure.duty_cycle(time, value, 0.35) == pytest.approx(0.3, abs=2e-3)
    assert measure.duty_cycle(time, 0.7 - value, 0.35) == pytest.approx(0.7, abs=2e-3)


def test_phase_errors_sign_and_pairing():
    ref = np.array([0.0, 4e-9, 8e-9])
    late = ref + 30e-12
    early = ref - 30e-12
    assert np.allclose(measure.phase_errors(ref, late), 30e-12)
    assert np.allclose(measure.phase_errors(ref, early), -30e-12)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, [])


def test_drift_is_peak_to_peak_of_the_tail():
    errors = np.concatenate([np.full(20, 100.0), np.linspace(0, 2, 10)])
    assert measure.drift(errors) == pytest.approx(2.0)
    assert measure.drift(errors[::-1], last=10) == pytest.approx(0.0)
    with pytest.raises(measure.MeasureError):
        measure.drift(np.zeros(5))


def test_count_error_counts_missing_and_extra_cycles():
    ring = np.arange(0, 220) * 1.0
    fb = np.arange(0, 12) * 20.0 - 0.5
    assert measure.count_error(ring, fb, 20) == 0
    assert measure.count_error(ring, fb, 10) == 100
    short = np.delete(ring, 50)
    assert measure.count_error(short, fb, 20) == 1
    with pytest.raises(measure.MeasureError):
        measure.count_error(ring, fb[:5], 20)


def test_bisect_rising_and_falling():
    argument, _, _ = measure.bisect(lambda x: 2 * x + 1, 0.0, 10.0, 8.0, 1e-3)
    assert argument == pytest.approx(3.5, abs=1e-3)
    argument, _, _ = measure.bisect(lambda x: -2 * x + 1, 0.0, 10.0, -8.0, 1e-3)
    assert argument == pytest.approx(4.5, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.bisect(lambda x: x, 0.0, 1.0, 2.0, 1e-3)


def test_band_overlap_takes_the_worst_pair_in_either_order():
    low = np.array([1.00, 0.95, 0.80])
    high = np.array([1.10, 1.04, 0.96])
    # pairs by frequency: (0.80-0.96, 0.95-1.04) overlap 0.01/0.16; (0.95-1.04, 1.00-1.10) 0.04/0.09
    assert measure.band_overlap(low, high) == pytest.approx(0.01 / 0.16)
    assert measure.band_overlap(low[::-1], high[::-1]) == pytest.approx(0.01 / 0.16)
    gap = measure.band_overlap(np.array([1.0, 2.0]), np.array([1.5, 2.5]))
    assert gap == pytest.approx(-1.0)


def test_best_inset_picks_the_best_band():
    low = np.array([4.0, 4.6])
    high = np.array([5.2, 5.4])
    inset, band = measure.best_inset(low, high, 5.0)
    assert band == 1
    assert inset == pytest.approx(0.4 / 0.8)
    inset, band = measure.best_inset(low[::-1], high[::-1], 5.0)
    assert band == 0
    with pytest.raises(measure.MeasureError):
        measure.best_inset(np.array([1.0]), np.array([1.0]), 1.0)


def test_finite_refuses_nan_and_none():
    measure.finite(a=1.0)
    with pytest.raises(measure.MeasureError):
        measure.finite(a=float("nan"))
    with pytest.raises(measure.MeasureError):
        measure.finite(a=None)
