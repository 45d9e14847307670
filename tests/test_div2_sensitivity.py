"""Divide-by-2 sensitivity measurements"""

import json
import math

import numpy as np
import pytest

import div2_sensitivity as sensitivity
from measure import MeasureError

PERIOD = 100e-12
SETTLE = 4
CYCLES = 16


def square(time, period, delay, high=0.3):
    """Square wave of +-high that rises at delay, with 5% edges."""
    position = np.mod((time - delay) / period, 1.0)
    rise = np.clip(position / 0.05, 0.0, 1.0)
    fall = np.clip((position - 0.5) / 0.05, 0.0, 1.0)
    return -high + 2 * high * (rise - fall)


def samples(cycles=SETTLE + CYCLES + 1, points=200):
    return np.linspace(0.0, cycles * PERIOD, cycles * points + 1)


def judge(time, value):
    times, signs = sensitivity.output_crossings(time, value, 0.05)
    return sensitivity.divide_problem(times, signs, PERIOD, SETTLE * PERIOD, CYCLES)


def curve(**changes):
    data = {
        "corner": "tt",
        "vdd": 0.7,
        "points": [{"ghz": 2.0, "divides": True, "amplitude_mv": 30.0, "below_floor": False},
                   {"ghz": 60.0, "divides": False, "amplitude_mv": None,
                    "below_floor": False}],
        "ring": [{"ghz": 2.0, "swing_mv": 330.0}, {"ghz": 5.5, "swing_mv": 320.0}],
        "self_oscillation_ghz": None,
    }
    data.update(changes)
    return data


# crossings with hysteresis

def test_crossings_of_a_square_wave():
    time = samples()
    times, signs = sensitivity.output_crossings(time, square(time, 2 * PERIOD, 30e-12), 0.05)
    assert times[:3] == pytest.approx([35e-12, 135e-12, 235e-12], abs=0.1e-12)
    assert list(signs[:4]) == [1, -1, 1, -1]


def test_crossings_ignore_ripple_inside_the_hysteresis():
    time = samples(points=2000)
    value = square(time, 2 * PERIOD, 30e-12) + 0.04 * np.sin(2 * np.pi * time / (0.01 * PERIOD))
    times, _ = sensitivity.output_crossings(time, value, 0.05)
    assert times.size == SETTLE + CYCLES + 1
    assert np.diff(times) == pytest.approx(np.full(times.size - 1, PERIOD), abs=1e-12)


def test_crossings_refuse_a_zero_threshold():
    time = samples()
    with pytest.raises(MeasureError):
        sensitivity.output_crossings(time, square(time, 2 * PERIOD, 0.0), 0.0)


def test_crossings_refuse_a_garbled_waveform():
    time = samples()
    value = square(time, 2 * PERIOD, 0.0)
    value[50] = np.nan
    with pytest.raises(MeasureError):
        sensitivity.output_crossings(time, value, 0.05)


# dividing by two

@pytest.mark.parametrize("delay", [0.0, 0.3 * PERIOD, 0.97 * PERIOD, 1.5 * PERIOD])
def test_a_divide_by_two_passes_at_any_delay(delay):
    time = samples()
    assert judge(time, square(time, 2 * PERIOD, delay)) is None


def test_a_divide_by_one_fails():
    time = samples()
    assert "2 crossings" in judge(time, square(time, PERIOD, 0.3 * PERIOD))


def test_a_divide_by_four_fails():
    time = samples()
    assert "0 crossings" in judge(time, square(time, 4 * PERIOD, 0.3 * PERIOD))


@pytest.mark.parametrize("ratio", [1.9, 2.1, 2.5])
def test_a_free_running_output_at_a_wrong_rate_fails(ratio):
    time = samples()
    assert judge(time, square(time, ratio * PERIOD, 0.3 * PERIOD)) is not None


def test_a_missed_edge_fails():
    time = samples()
    value = square(time, 2 * PERIOD, 0.3 * PERIOD)
    # stay low through the rise at 10.3 periods, then carry on one period late
    late = time >= 11.3 * PERIOD
    value[(time >= 10.2 * PERIOD) & ~late] = -0.3
    value[late] = -value[late]
    assert "0 crossings in input cycle 6" in judge(time, value)


def test_a_steady_duty_error_passes():
    time = samples()
    assert judge(time, square(time, 2 * PERIOD, 0.3 * PERIOD) + 0.1) is None


def test_an_extra_edge_fails():
    time = samples()
    value = square(time, 2 * PERIOD, 0.3 * PERIOD)
    glitch = (time > 9.0 * PERIOD) & (time < 9.1 * PERIOD)
    value[glitch] = -value[glitch]
    assert "crossings" in judge(time, value)


def test_a_stopped_output_fails():
    time = samples()
    assert judge(time, np.full(time.size, 0.3)) == "no output crossing"


def test_crossings_of_one_sign_in_a_row_fail():
    times = (SETTLE + np.arange(-1, CYCLES + 1) + 0.4) * PERIOD
    signs = np.array([1, -1] * ((times.size + 1) // 2))[:times.size]
    assert sensitivity.divide_problem(times, signs, PERIOD, SETTLE * PERIOD, CYCLES) is None
    signs[8] = signs[7]
    assert "one sign" in sensitivity.divide_problem(times, signs, PERIOD, SETTLE * PERIOD,
                                                    CYCLES)


def test_divide_refuses_garbled_crossings():
    with pytest.raises(MeasureError):
        sensitivity.divide_problem(np.array([1e-12, 2e-12]), np.array([1, 0]), PERIOD, 0.0,
                                   CYCLES)
    with pytest.raises(MeasureError):
        sensitivity.divide_problem(np.array([1e-12]), np.array([1, -1]), PERIOD, 0.0, CYCLES)
    with pytest.raises(MeasureError):
        sensitivity.divide_problem(np.array([1e-12]), np.array([1]), 0.0, 0.0, CYCLES)


# amplitude search

def recorded(test):
    calls = []

    def check(amplitude):
        calls.append(amplitude)
        return test(amplitude)
    return check, calls


def test_search_ends_on_a_pass_just_above_the_threshold():
    check, calls = recorded(lambda amplitude: amplitude >= 0.0731)
    passing, failing = sensitivity.least_amplitude(check, 0.001, 0.35, 1.5, 5)
    step = 1.5 ** (1 / 2 ** 5)
    assert 0.0731 <= passing <= 0.0731 * step
    assert failing < 0.0731 <= failing * step
    assert calls[:3] == pytest.approx([0.35, 0.35 / 1.5, 0.35 / 1.5 ** 2])
    # four steps down to the first failure at 0.35 / 1.5^4, then five in its bracket
    assert len(calls) == 5 + 5


def test_search_ignores_a_passing_island_below_a_failing_window():
    check, _ = recorded(lambda amplitude: amplitude >= 0.012 or 0.0025 <= amplitude <= 0.005)
    passing, failing = sensitivity.least_amplitude(check, 0.001, 0.35, 1.5, 5)
    assert 0.012 <= passing <= 0.0125 and failing < 0.012


def test_search_finds_a_failing_window_above_a_passing_one():
    check, _ = recorded(lambda amplitude: amplitude >= 0.1 or 0.01 <= amplitude <= 0.05)
    passing, _ = sensitivity.least_amplitude(check, 0.001, 0.35, 1.5, 5)
    assert 0.1 <= passing <= 0.102


def test_search_reports_a_failure_at_the_largest_amplitude():
    check, calls = recorded(lambda amplitude: False)
    assert sensitivity.least_amplitude(check, 0.001, 0.35, 1.5, 5) == (None, 0.35)
    assert calls == [0.35]


def test_search_flags_a_threshold_below_its_floor():
    check, calls = recorded(lambda amplitude: True)
    assert sensitivity.least_amplitude(check, 0.001, 0.35, 1.5, 5) == (0.001, None)
    assert calls[-1] == 0.001 and calls[-2] > 0.001


def test_search_refuses_a_bad_range_or_factor():
    with pytest.raises(MeasureError):
        sensitivity.least_amplitude(lambda amplitude: True, 0.35, 0.001, 1.5, 5)
    with pytest.raises(MeasureError):
        sensitivity.least_amplitude(lambda amplitude: True, 0.001, 0.35, 1.0, 5)


# minimum, highest and margin

def points(*pairs):
    return [{"ghz": ghz, "divides": mv is not None, "amplitude_mv": mv} for ghz, mv in pairs]


def test_minimum_in_both_orders():
    first = points((2.0, 20.0), (5.0, 12.0), (60.0, None))
    assert sensitivity.curve_minimum(first)["ghz"] == 5.0
    assert sensitivity.curve_minimum(first[::-1])["ghz"] == 5.0
    second = points((2.0, 12.0), (5.0, 20.0))
    assert sensitivity.curve_minimum(second)["ghz"] == 2.0
    assert sensitivity.curve_minimum(second[::-1])["ghz"] == 2.0


def test_minimum_fails_without_a_dividing_point():
    with pytest.raises(MeasureError):
        sensitivity.curve_minimum(points((2.0, None), (5.0, None)))


def test_highest_divided_and_first_failure_above_it():
    curve_points = points((1.0, None), (2.0, 10.0), (30.0, 90.0), (45.0, None), (60.0, None))
    assert sensitivity.highest_divided(curve_points) == (30.0, 45.0)
    assert sensitivity.highest_divided(curve_points[::-1]) == (30.0, 45.0)
    assert sensitivity.highest_divided(points((2.0, 10.0), (5.0, 9.0))) == (5.0, None)


def test_refinement_splits_both_sides_of_the_minimum():
    added = sensitivity.refinement(points((1.0, 30.0), (4.0, 10.0), (16.0, 20.0)))
    assert added == pytest.approx([2.0, 8.0])
    assert sensitivity.refinement(points((1.0, 10.0), (4.0, 30.0))) == pytest.approx([2.0])


def test_margin_picks_the_worst_point_in_both_orders():
    ring = [{"ghz": 2.0, "swing_mv": 300.0}, {"ghz": 5.5, "swing_mv": 300.0}]
    curve_points = points((1.0, 200.0), (2.0, 30.0), (4.0, 60.0), (5.5, 20.0), (8.0, 250.0))
    assert sensitivity.least_margin(curve_points, ring, 2.0, 5.5) == (5.0, 4.0)
    assert sensitivity.least_margin(curve_points[::-1], ring[::-1], 2.0, 5.5) == (5.0, 4.0)


def test_margin_follows_the_ring_swing_between_its_points():
    ring = [{"ghz": 2.0, "swing_mv": 200.0}, {"ghz": 8.0, "swing_mv": 400.0}]
    assert sensitivity.ring_swing_at(ring, 4.0) == pytest.approx(300.0)
    assert sensitivity.ring_swing_at(ring[::-1], 1.0) == pytest.approx(200.0)


def test_margin_fails_on_a_failed_point_in_range():
    ring = [{"ghz": 2.0, "swing_mv": 300.0}, {"ghz": 5.5, "swing_mv": 300.0}]
    with pytest.raises(MeasureError):
        sensitivity.least_margin(points((2.0, 30.0), (4.0, None), (5.5, 20.0)), ring, 2.0, 5.5)
    with pytest.raises(MeasureError):
        sensitivity.least_margin(points((1.0, 30.0)), ring, 2.0, 5.5)


# self-oscillation and band search

def test_self_oscillation_from_crossings():
    times = 1e-9 + np.arange(12) * 25e-12
    assert sensitivity.self_oscillation(times, 0.5e-9) == pytest.approx(20e9)
    assert sensitivity.self_oscillation(times[:3], 0.5e-9) is None
    assert sensitivity.self_oscillation(times, 2e-9) is None


def test_next_band_interpolates_the_period():
    frequencies = {0: 1 / 100e-12, 100: 1 / 600e-12}
    assert sensitivity.next_band(frequencies, 1 / 350e-12) == 50
    assert sensitivity.next_band(frequencies, 1 / 50e-12) == 0
    assert sensitivity.next_band(frequencies, 1 / 900e-12) == 100


def test_next_band_refuses_a_period_that_falls_with_code():
    with pytest.raises(MeasureError):
        sensitivity.next_band({0: 1 / 600e-12, 100: 1 / 100e-12}, 1 / 350e-12)


def test_ring_swing_and_frequency_of_a_sine():
    time = np.linspace(0.0, 3e-9, 30001)
    value = 0.35 + 0.3 * np.sin(2 * np.pi * 2e9 * time)
    swing, frequency = sensitivity.swing_and_frequency(time, value, 0.35, 1e-9, 3)
    assert swing == pytest.approx(0.3, rel=1e-3)
    assert frequency == pytest.approx(2e9, rel=1e-4)
    with pytest.raises(MeasureError):
        sensitivity.swing_and_frequency(time, value, 0.35, 2.5e-9, 3)


# data file

def test_curve_file_round_trip(tmp_path):
    path = tmp_path / "curve.json"
    sensitivity.write_curve(path, curve())
    assert sensitivity.read_curve(path)["points"][0]["amplitude_mv"] == 30.0


def test_missing_curve_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        sensitivity.read_curve(tmp_path / "absent.json")


def test_unparsed_curve_file_fails(tmp_path):
    path = tmp_path / "curve.json"
    path.write_text('{"corner": "tt", "points": [')
    with pytest.raises(MeasureError):
        sensitivity.read_curve(path)


@pytest.mark.parametrize("changes", [
    {"points": []},
    {"points": [{"ghz": 2.0, "divides": True, "amplitude_mv": None, "below_floor": False}]},
    {"points": [{"ghz": 2.0, "divides": False, "amplitude_mv": 30.0, "below_floor": False}]},
    {"points": [{"ghz": -2.0, "divides": True, "amplitude_mv": 30.0, "below_floor": False}]},
    {"points": [{"ghz": 2.0, "divides": "yes", "amplitude_mv": 30.0, "below_floor": False}]},
    {"ring": [{"ghz": 2.0, "swing_mv": 330.0}]},
    {"ring": [{"ghz": 2.0, "swing_mv": math.nan}, {"ghz": 5.5, "swing_mv": 320.0}]},
    {"self_oscillation_ghz": "none"},
    {"corner": None},
    {"vdd": 0},
    {"points": [{"ghz": 2.0, "divides": True, "amplitude_mv": 30.0}]},
])
def test_garbled_curve_file_fails(tmp_path, changes):
    path = tmp_path / "curve.json"
    path.write_text(json.dumps(curve(**changes)))
    with pytest.raises(MeasureError):
        sensitivity.read_curve(path)


def test_curve_file_without_a_field_fails(tmp_path):
    data = curve()
    del data["ring"]
    path = tmp_path / "curve.json"
    path.write_text(json.dumps(data))
    with pytest.raises(MeasureError):
        sensitivity.read_curve(path)
