"""Divide-by-2 bench measurements"""

import math

import numpy as np
import pytest

import div2
import div2_mc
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


# toggle test

def test_toggles_at_half_the_input_rate():
    time, value = output_wave(2.0)
    assert div2.toggles(time, value, PERIOD, 8 * PERIOD, 16)


def test_no_toggle_at_the_input_rate_or_a_quarter_of_it():
    for share in (1.0, 4.0):
        time, value = output_wave(share)
        assert not div2.toggles(time, value, PERIOD, 8 * PERIOD, 16)


def test_no_toggle_when_the_output_sits_still():
    time = np.linspace(0.0, 24 * PERIOD, 4801)
    assert not div2.toggles(time, np.full(time.size, 0.2), PERIOD, 8 * PERIOD, 16)


def test_no_toggle_when_one_period_slips():
    time, value = output_wave(2.0)
    late = time > 15 * PERIOD
    value[late] = square(time[late], 2 * PERIOD, phase=0.3 * PERIOD + 0.7 * PERIOD)
    assert not div2.toggles(time, value, PERIOD, 8 * PERIOD, 16)


def test_toggle_window_must_lie_inside_the_run():
    time, value = output_wave(2.0, cycles=20)
    with pytest.raises(MeasureError):
        div2.toggles(time, value, PERIOD, 8 * PERIOD, 16)
    with pytest.raises(MeasureError):
        div2.toggles(time, value, PERIOD, 0.0, 7)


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


# mismatch

NETLIST = """* cells
.subckt div2_cml clkp clkn qp qn vdd vss
R1 vdd mp {6k*rscale}
Nms1 mn qn ms vss nmos_lvt nfin=4
Nmh1 mn mp mh vss nmos_lvt nfin=16
.ends div2_cml
.subckt other a b
Nx a b b b nmos_lvt nfin=1
.ends other
.subckt cml2cmos inp inn out vdd vss
Np1 ap gp vdd vdd pmos_lvt nfin=1
.ends cml2cmos
"""


def shifts(text):
    return {line.split()[0]: float(line.split("delvtrand=")[1])
            for line in text.splitlines() if "delvtrand=" in line}


def test_mismatch_reaches_every_transistor_of_the_named_cells_only():
    text = div2_mc.with_mismatch(NETLIST, ("div2_cml", "cml2cmos"), 0.015, 1)
    assert set(shifts(text)) == {"Nms1", "Nmh1", "Np1"}
    assert "R1 vdd mp {6k*rscale}\n" in text


def test_mismatch_sigma_falls_with_the_root_of_fin_count():
    wide, narrow = [], []
    for seed in range(400):
        values = shifts(div2_mc.with_mismatch(NETLIST, ("div2_cml", "cml2cmos"), 0.015, seed))
        wide.append(values["Nmh1"])
        narrow.append(values["Np1"])
    assert np.std(narrow) == pytest.approx(0.015, rel=0.1)
    assert np.std(wide) == pytest.approx(0.015 / 4, rel=0.1)


def test_mismatch_is_fixed_by_the_seed():
    first = div2_mc.with_mismatch(NETLIST, ("div2_cml",), 0.015, 7)
    assert first == div2_mc.with_mismatch(NETLIST, ("div2_cml",), 0.015, 7)
    assert first != div2_mc.with_mismatch(NETLIST, ("div2_cml",), 0.015, 8)


def test_mismatch_refuses_a_missing_cell_or_fin_count():
    with pytest.raises(MeasureError):
        div2_mc.with_mismatch(NETLIST, ("div2_cml", "ring_vco"), 0.015, 1)
    garbled = NETLIST.replace("nfin=4", "")
    with pytest.raises(MeasureError):
        div2_mc.with_mismatch(garbled, ("div2_cml",), 0.015, 1)


def test_extremes_in_either_order():
    assert div2_mc.extremes([49.2, 50.9, 50.1]) == (49.2, 50.9)
    assert div2_mc.extremes([50.9, 49.2]) == (49.2, 50.9)
    with pytest.raises(MeasureError):
        div2_mc.extremes([])
    with pytest.raises(MeasureError):
        div2_mc.extremes([50.0, math.inf])
