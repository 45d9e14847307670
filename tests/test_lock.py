import numpy as np
import pytest

import lock
import measure


def test_band_bits_are_msb_first():
    assert lock.band_bits(1) == [0, 0, 0, 0, 0, 0, 1]
    assert lock.band_bits(64) == [1, 0, 0, 0, 0, 0, 0]
    assert lock.band_bits(127) == [1] * 7


def test_trim_code_is_nominal_at_twelve_percent():
    # s = 12% of 5 GHz over the window gives code 11
    assert lock.trim_code(4.70e9, 5.30e9, 20) == 11
    # half the gain needs twice the current
    assert lock.trim_code(4.85e9, 5.15e9, 20) == 22
    assert lock.trim_code(2.35e9, 2.65e9, 10) == 11


def test_trim_code_clamps_and_refuses_negative_gain():
    assert lock.trim_code(4.99e9, 5.01e9, 20) == 31
    assert lock.trim_code(1e9, 9e9, 20) == 1
    with pytest.raises(measure.MeasureError):
        lock.trim_code(5.3e9, 4.7e9, 20)


def test_settle_time_finds_the_last_excursion():
    times = np.arange(30) * 4e-9
    errors = np.concatenate([np.linspace(50e-12, 3e-12, 15), np.full(15, 0.2e-12)])
    settled = lock.settle_time(times, errors, 1e-12)
    assert settled == pytest.approx(times[15])
    # a late excursion moves it
    errors[20] = 5e-12
    assert lock.settle_time(times, errors, 1e-12) == pytest.approx(times[21])


def test_settle_time_refuses_an_unsettled_run():
    times = np.arange(30) * 4e-9
    errors = np.zeros(30)
    errors[-1] = 20e-12
    with pytest.raises(measure.MeasureError):
        lock.settle_time(times, errors, 1e-12)
    with pytest.raises(measure.MeasureError):
        lock.settle_time(times[:5], errors[:5], 1e-12)
