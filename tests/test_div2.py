"""Divide-by-2 bench measurements"""

import math

import numpy as np
import pytest

import div2
import spice
from measure import MeasureError

PERIOD = 200e-12


def square(time, period, high=0.3, low=-0.3, phase=0.0, duty=0.5, edge=0.1):
    """Trapezoid between low and high, rising at phase, with edges a share of the period."""
    position = np.mod((time - phase) / period, 1.0)
    rise = np.clip(position / edge, 0.0, 1.0)
    fall = np.clip((position - duty) / edge, 0.0, 1.0)
    return low + (high - low) * (rise - fall)


def output_wave(period_share, cycles=24, samples=200):
    time = np.linspace(0.0, cycles * PERIOD, cycles * samples + 1)
    return time, square(time, period_share * PERIOD, phase=0.3 * PERIOD)


# edges with hysteresis

def test_rising_edges_of_a_square_wave():
    time = np.linspace(0.0, 1e-9, 10001)
    value = square(time, 250e-12, phase=50e-12, edge=0.1)
    edges = div2.rising_edges(time, value, 0.05)
    expected = 50e-12 + 12.5e-12 + 250e-12 * np.arange(4)
    assert edges == pytest.approx(expected, abs=0.2e-12)


def test_rising_edges_ignore_ripple_inside_the_hysteresis():
    time = np.linspace(0.0, 1e-9, 10001)
    ripple = 0.02 * np.sin(2 * np.pi * time / 20e-12)
    assert div2.rising_edges(time, ripple, 0.05).size == 0


def test_rising_edges_count_a_falling_wave_only_once_it_rises():
    time = np.linspace(0.0, 1e-9, 10001)
    value = -square(time, 500e-12, phase=0.0)
    edges = div2.rising_edges(time, value, 0.05)
    assert edges.size == 2
    assert edges[0] == pytest.approx(275e-12, abs=0.2e-12)


def test_rising_edges_refuse_garbled_input():
    with pytest.raises(MeasureError):
        div2.rising_edges(np.arange(5.0), np.arange(4.0), 0.05)
    with pytest.raises(MeasureError):
        div2.rising_edges(np.arange(3.0), np.array([0.0, np.nan, 1.0]), 0.05)
    with pytest.raises(MeasureError):
        div2.rising_edges(np.arange(3.0), np.zeros(3), 0.0)


# period-by-period judge

def divided(clock_edges, ratio=2, skip=None, delay=10e-12, stop=None):
    """Differential output that flips every ratio / 2 input edges, 3 ps edges.

    skip names one output period, counted from the first, whose two flips are left out.
    """
    flips = list(clock_edges[::ratio // 2] + delay) if ratio > 1 else []
    if skip is not None:
        del flips[2 * skip:2 * skip + 2]
    stop = stop if stop is not None else clock_edges[-1] + 1e-9
    time = [0.0]
    value = [-0.3]
    level = -0.3
    for flip in flips:
        time += [flip - 1.5e-12, flip + 1.5e-12]
        value += [level, -level]
        level = -level
    time.append(stop)
    value.append(level)
    return np.array(time), np.array(value)


def sweep_edges():
    periods = div2.sweep_periods(2.0, 5.5)
    return np.cumsum(periods), periods


def judge(time, value, edges, periods):
    start = div2.SWEEP_SETTLE_CYCLES * periods[0]
    outputs = div2.rising_edges(time, value, div2.HYSTERESIS_V)
    return div2.wrong_periods(edges, outputs, start, float(np.sum(periods)))


def test_sweep_periods_run_from_low_to_high():
    print("sweep periods")
    periods = div2.sweep_periods(2.0, 5.5)
    assert periods[0] == pytest.approx(0.5e-9)
    assert periods[-1] == pytest.approx(1e-9 / 5.5)
    assert np.all(np.diff(periods) <= 1e-18)
    assert periods.size == div2.SWEEP_SETTLE_CYCLES + div2.SWEEP_CYCLES + div2.SWEEP_HOLD_CYCLES
    with pytest.raises(MeasureError):
        div2.sweep_periods(5.5, 2.0)


def test_clean_divide_by_two_over_the_sweep_passes():
    print("a clean divide-by-2 over the sweep passes")
    edges, periods = sweep_edges()
    time, value = divided(edges)
    assert judge(time, value, edges, periods) == []


def test_one_missing_period_mid_sweep_fails():
    print("one missing output period mid-sweep fails")
    edges, periods = sweep_edges()
    time, value = divided(edges, skip=30)
    wrong = judge(time, value, edges, periods)
    assert len(wrong) == 1
    frequency = div2.local_frequency(edges, wrong[0]) / 1e9
    assert 2.5 < frequency < 5.0


def test_other_ratios_fail():
    print("divide-by-1, divide-by-4 and a still output fail")
    edges, periods = sweep_edges()
    for ratio in (1, 4):
        time = np.linspace(0.0, edges[-1] + 1e-9, 200001)
        phase = np.interp(time, edges, np.arange(edges.size))
        value = 0.3 * np.sign(np.sin(np.pi * phase * 2 / ratio + 0.3))
        assert judge(time, value, edges, periods) != []
    time = np.linspace(0.0, edges[-1] + 1e-9, 1001)
    assert judge(time, np.full(time.size, 0.2), edges, periods) == [
        div2.SWEEP_SETTLE_CYCLES * periods[0]]


def test_first_or_last_period_missing_fails():
    print("a missing first or last output period fails, a late output passes")
    edges, periods = sweep_edges()
    start = div2.SWEEP_SETTLE_CYCLES * periods[0]
    # output periods begin on even input edges, so this is the first one inside the window
    first = int(np.searchsorted(edges, start)) // 2 + 1
    time, value = divided(edges, skip=first)
    assert judge(time, value, edges, periods) != []
    # the last whole output period ends on the final input edge, which the run never shows
    time, value = divided(edges, skip=edges.size // 2 - 2)
    assert judge(time, value, edges, periods) != []
    time, value = divided(edges, delay=0.9 / 5.5e9)
    assert judge(time, value, edges, periods) == []
    time, value = divided(edges, skip=first, delay=0.9 / 5.5e9)
    assert judge(time, value, edges, periods) != []

    # near the top of the range the delay can pass a whole input period
    period = 20e-12
    edges = np.arange(1, 21) * period
    for skip, verdict in ((None, []), (4, [8.5 * period])):
        time, value = divided(edges, skip=skip, delay=1.3 * period)
        outputs = div2.rising_edges(time, value, div2.HYSTERESIS_V)
        wrong = div2.wrong_periods(edges, outputs, 8 * period, 20 * period)
        assert wrong == pytest.approx(verdict, abs=0.01 * period)


def test_output_that_stops_before_the_end_fails():
    print("an output that stops late in the sweep fails")
    edges, periods = sweep_edges()
    time, value = divided(edges[:-6], stop=edges[-1] + 1e-9)
    assert judge(time, value, edges, periods) != []


def test_garbled_input_fails():
    print("garbled or short input is refused")
    edges, periods = sweep_edges()
    time, value = divided(edges)
    value[len(value) // 2] = math.nan
    with pytest.raises(MeasureError):
        judge(time, value, edges, periods)
    with pytest.raises(MeasureError):
        div2.wrong_periods(edges[:3], edges[::2], 0.0, edges[-1])
    with pytest.raises(MeasureError):
        div2.wrong_periods(edges[:40], edges[::2], 0.0, edges[-1])
    with pytest.raises(MeasureError):
        div2.wrong_periods(edges, edges[::2], 1e-9, 1e-9)


def test_local_frequency_and_swings():
    print("local input frequency and output swing")
    edges = np.array([0.0, 0.5e-9, 1.0e-9, 1.25e-9, 1.5e-9])
    assert div2.local_frequency(edges, 0.7e-9) == pytest.approx(2e9)
    assert div2.local_frequency(edges, 1.1e-9) == pytest.approx(4e9)
    time = np.linspace(0.0, 4e-9, 4001)
    value = np.where(time < 2e-9, 0.3, 0.1) * np.sin(2 * np.pi * time / 1e-9)
    swings = div2.period_swings(time, value, np.arange(5) * 1e-9, 0.0, 4e-9)
    assert swings == pytest.approx([0.6, 0.6, 0.2, 0.2], abs=1e-3)
    with pytest.raises(MeasureError):
        div2.period_swings(time, value, np.array([1e-9]), 0.0, 4e-9)


# ring-shaped clock

def ring_wave(frequency=4e9, cycles=12, vdd=0.7, chirp=0.0):
    time = np.linspace(0.0, cycles / frequency, cycles * 400 + 1)
    phase = frequency * time * (1 + chirp * time * frequency)
    plus = vdd / 2 * (1 + np.tanh(3 * np.sin(2 * np.pi * phase)))
    minus = vdd / 2 * (1 - np.tanh(3 * np.sin(2 * np.pi * phase)))
    return time, plus, minus


def test_ring_shape_takes_one_cycle_from_its_rising_crossing():
    print("ring shape and frequency")
    time, plus, minus = ring_wave()
    shape_plus, shape_minus, frequency = div2.ring_shape(time, plus, minus, 0.7)
    assert frequency == pytest.approx(4e9, rel=1e-4)
    assert shape_plus.size == div2.SHAPE_POINTS
    assert shape_plus[0] == pytest.approx(0.35, abs=0.01)
    assert shape_plus[div2.SHAPE_POINTS // 4] == pytest.approx(0.7 * (1 + np.tanh(3)) / 2, abs=0.01)
    assert shape_minus[div2.SHAPE_POINTS // 4] < 0.05


def test_ring_shape_refuses_a_drifting_or_small_ring():
    print("an unsettled or weak ring is refused")
    time, plus, minus = ring_wave(chirp=0.05)
    with pytest.raises(MeasureError):
        div2.ring_shape(time, plus, minus, 0.7)
    time, plus, minus = ring_wave()
    with pytest.raises(MeasureError):
        div2.ring_shape(time, 0.35 + 0.2 * (plus - 0.35), 0.35 + 0.2 * (minus - 0.35), 0.7)
    with pytest.raises(MeasureError):
        div2.ring_shape(time[:300], plus[:300], minus[:300], 0.7)


def test_simplified_shape_keeps_the_edges_within_tolerance():
    print("shape simplification")
    time, plus, _ = ring_wave()
    shape, _, _ = div2.ring_shape(time, plus, plus[::-1], 0.7)
    phases, values = div2.simplified(shape, 0.002)
    assert phases[0] == 0.0 and values[0] == shape[0]
    assert 8 < phases.size < shape.size / 2
    grid = np.arange(shape.size) / shape.size
    rebuilt = np.interp(grid, np.append(phases, 1.0), np.append(values, values[0]))
    assert np.max(np.abs(rebuilt - shape)) <= 0.002 + 1e-12
    square = np.where(np.arange(40) < 20, 0.7, 0.0)
    phases, values = div2.simplified(square, 0.002)
    assert phases.size <= 6
    with pytest.raises(MeasureError):
        div2.simplified(np.array([0.0, math.nan] * 8))


def test_shaped_pwl_repeats_the_shape_each_period():
    print("shaped clock points")
    phases = np.array([0.0, 0.1, 0.5, 0.6])
    values = np.array([0.35, 0.7, 0.35, 0.0])
    text = div2.shaped_pwl([1e-9, 0.5e-9], phases, values)
    numbers = np.array(text.replace("\n+ ", " ").split(), dtype=float)
    times, levels = numbers[0::2], numbers[1::2]
    assert times.size == 9
    assert np.all(np.diff(times) > 0)
    assert times[4] == pytest.approx(1e-9)
    assert times[6] == pytest.approx(1.25e-9)
    assert times[8] == pytest.approx(1.5e-9)
    assert levels[:4] == pytest.approx(values, abs=1e-5)
    assert levels[4:8] == pytest.approx(values, abs=1e-5)
    with pytest.raises(MeasureError):
        div2.shaped_pwl([1e-9, 0.0], phases, values)
    with pytest.raises(MeasureError):
        div2.shaped_pwl([1e-9], phases[::-1], values)


# averages and spans

def test_window_mean_over_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    value = 2.0 * time
    assert div2.window_mean(time, value, 1.0, 4.0) == pytest.approx(5.0)


def test_window_mean_of_a_supply_current():
    time = np.linspace(0.0, 1e-9, 1001)
    current = -100e-6 * (1 + np.sin(2 * np.pi * time / 100e-12))
    assert div2.window_mean(time, current, 0.0, 1e-9) == pytest.approx(-100e-6, rel=1e-3)


def test_window_mean_refuses_a_window_outside_the_data():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError):
        div2.window_mean(time, time, 0.5, 2.0)
    with pytest.raises(MeasureError):
        div2.window_mean(time, time, 0.5, 0.5)


def test_peak_to_peak_after_start():
    time = np.linspace(0.0, 1.0, 101)
    value = np.where(time < 0.5, 5.0, np.sin(2 * np.pi * 4 * time))
    assert div2.peak_to_peak(time, value, 0.5) == pytest.approx(2.0, abs=0.01)
    with pytest.raises(MeasureError):
        div2.peak_to_peak(time, value, 2.0)


def test_largest_magnitude_keeps_the_sign_in_either_order():
    assert div2.largest_magnitude([0.3, -0.5]) == -0.5
    assert div2.largest_magnitude([-0.5, 0.3]) == -0.5
    assert div2.largest_magnitude([0.7, -0.2]) == 0.7
    assert div2.largest_magnitude([-0.2, 0.7]) == 0.7
    with pytest.raises(MeasureError):
        div2.largest_magnitude([])
    with pytest.raises(MeasureError):
        div2.largest_magnitude([0.1, math.nan])


# frequency search

def window(low, high):
    calls = []

    def check(frequency):
        calls.append(frequency)
        return low <= frequency <= high

    return check, calls


def test_scan_up_and_down_brackets_the_range():
    check, _ = window(0.8, 30.0)
    assert div2.scan(check, 5.0, 2.0, 250.0) == (20.0, 40.0)
    assert div2.scan(check, 2.5, 0.5, 0.3) == (1.25, 0.625)


def test_scan_stops_at_its_limit():
    check, _ = window(0.1, 1000.0)
    assert div2.scan(check, 5.0, 2.0, 30.0) == (20.0, None)
    assert div2.scan(check, 2.5, 0.5, 0.6) == (0.625, None)


def test_scan_refuses_a_start_that_fails():
    check, _ = window(10.0, 30.0)
    with pytest.raises(MeasureError):
        div2.scan(check, 5.0, 2.0, 250.0)


def test_edge_of_range_from_either_side():
    check, _ = window(0.8, 30.0)
    assert div2.edge_of_range(check, 20.0, 40.0, 0.02) == pytest.approx(30.0, rel=0.02)
    assert div2.edge_of_range(check, 1.25, 0.625, 0.02) == pytest.approx(0.8, rel=0.02)


# latch gain

BALANCE = {"gm_hold": 400e-6, "gds_hold": 10e-6, "gds_sample": 5e-6, "ids_node": 50e-6,
           "v_plus": 0.45, "v_minus": 0.45, "v_supply": 0.70, "v_out": 0.45}


def test_latch_gain_is_gm_over_the_drain_conductance():
    # load 0.25 V / 50 uA = 5k, so 200 uS plus 15 uS of output conductance
    assert div2.latch_gain(BALANCE) == pytest.approx(400e-6 / 215e-6)


def test_latch_gain_refuses_a_latch_that_is_not_balanced():
    with pytest.raises(MeasureError):
        div2.latch_gain(dict(BALANCE, v_plus=0.6))


def test_latch_gain_refuses_a_dead_load():
    with pytest.raises(MeasureError):
        div2.latch_gain(dict(BALANCE, ids_node=0.0))


# duty cycle and power of a run

def run_result(divider_duty, level_duty, frequency=5.0, cycles=48, settle=32):
    period = 1e-9 / frequency
    time = np.linspace(0.0, cycles * period, cycles * 400 + 1)
    output_period = 2 * period
    difference = square(time, output_period, duty=divider_duty, edge=0.05,
                        phase=0.1 * period)
    out = square(time, output_period, high=0.7, low=0.0, duty=level_duty, edge=0.05,
                 phase=0.15 * period)
    return {"time": time, "difference": difference, "out": out,
            "divider_current": np.full(time.size, -150e-6),
            "level_current": np.full(time.size, -20e-6),
            "start": settle * period, "stop": cycles * period}


def test_duty_figures_of_known_waves():
    divider, level, power, level_power = div2.duty_figures(run_result(0.5, 0.48), 0.7)
    assert divider == pytest.approx(50.0, abs=0.05)
    assert level == pytest.approx(48.0, abs=0.05)
    assert power == pytest.approx(0.105)
    assert level_power == pytest.approx(0.014)


def test_duty_figures_refuse_a_flat_output():
    result = run_result(0.5, 0.5)
    result["out"] = np.zeros(result["time"].size)
    with pytest.raises(MeasureError):
        div2.duty_figures(result, 0.7)


# decks

def test_every_div2_deck_opens_with_its_corner_and_runs_to_the_marker():
    for name in ("div2_balance_slave", "div2_balance_master", "div2_output_stage", "div2_ring",
                 "div2_clock"):
        lines = spice.Deck(name).text().splitlines()
        assert lines[0].startswith("* ") and lines[1] == ".include corner.sp"
        assert "echo RUN_COMPLETE" in lines


def test_balance_decks_probe_the_holding_latch():
    assert "let gm_hold = @n.xdiv.nsh1[gm]" in div2.balance_deck(True).text()
    assert "let v_plus = v(xdiv.mp)" in div2.balance_deck(False).text()


def test_clock_deck_replays_the_shape_with_the_bench_values():
    phases = np.arange(4) / 4
    shapes = ((phases, np.array([0.3, 0.6, 0.3, 0.0])), (phases, np.array([0.3, 0.0, 0.3, 0.6])))
    periods = np.full(3, PERIOD)
    text = div2.clock_deck(periods, shapes, 808.1234, "run.txt", 0.44, 2e-12).text()
    assert "pulse(" not in text
    assert "vclkp sp 0 pwl(\n+ 0.000000e+00 0.30000 5.000000e-11 0.60000" in text
    assert "vclkn sn 0 pwl(\n+ 0.000000e+00 0.30000 5.000000e-11 0.00000" in text
    for line in (".param source_ohms=808.123", ".param qp_start=0.442", ".param qn_start=0.438",
                 ".param tstep=2e-12", ".param tstop=6e-10", "rclkp sp clkp {source_ohms}",
                 "wrdata run.txt v(clkp) v(clkn) v(qp) v(qn) v(out) i(vdiv) i(vlevel)"):
        assert line + "\n" in text


def test_ring_cells_adds_the_ring_only_when_missing(tmp_path):
    with_ring = tmp_path / "with.spice"
    with_ring.write_text(".subckt ring_vco a b\n.ends\n")
    without = tmp_path / "without.spice"
    without.write_text(".subckt div2_cml a b\n.ends\n")
    assert div2.ring_cells(with_ring) == ()
    assert div2.ring_cells(without) == ("cells/ring_vco.sp",)
    with pytest.raises(spice.SimulationError):
        div2.ring_cells(tmp_path / "missing.spice")
