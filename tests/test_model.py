import math

import numpy as np
import pytest

import loop
import model
import spice
from measure import MeasureError
from spice import SimulationError

NETLIST = """* filter
.subckt loop_filter vctrl vc1 vss
R1 vctrl vc1 {8k*rscale}
C1 vc1 vss {15p*cscale}
C2 vctrl vss {0.5p*cscale}
.ends loop_filter
"""


# ring

def test_period_fit_recovers_a_line_in_any_order():
    codes = [0, 40, 127]
    periods = [100e-12 + 5e-12 * code for code in codes]
    assert model.period_fit(codes, periods) == pytest.approx((100e-12, 5e-12))
    assert model.period_fit(codes[::-1], periods[::-1]) == pytest.approx((100e-12, 5e-12))


def test_period_fit_refuses_one_code_and_a_falling_period():
    with pytest.raises(MeasureError):
        model.period_fit([3, 3], [1e-10, 1.1e-10])
    with pytest.raises(MeasureError):
        model.period_fit([0, 10], [2e-10, 1e-10])
    with pytest.raises(MeasureError):
        model.period_fit([0, 10], [1e-10, float("nan")])


def test_predict_band_takes_the_slowest_band_faster_than_target():
    codes = [127, 0, 60]
    periods = [100e-12 + 5e-12 * code for code in codes]
    # 202 ps lies between code 20 (200 ps) and 21 (205 ps)
    assert model.predict_band(codes, periods, 1 / 202e-12) == 20
    assert model.predict_band(codes[::-1], periods[::-1], 1 / 202e-12) == 20
    # beyond the fastest band the search stops at code 0
    assert model.predict_band(codes, periods, 1 / 50e-12) == 0


def test_search_move_follows_the_binary_search():
    # 5.0 GHz target: code at 5.1 GHz with a 4 ps step reaches 5.0 GHz only just below
    assert model.search_move(17, 5.2e9, 4e-12, 5.0e9) == 1
    assert model.search_move(17, 5.05e9, 4e-12, 5.0e9) == 0
    assert model.search_move(17, 4.95e9, 4e-12, 5.0e9) == -1
    assert model.search_move(0, 4.95e9, 4e-12, 5.0e9) == 0
    with pytest.raises(MeasureError):
        model.search_move(17, 5.2e9, -4e-12, 5.0e9)


def test_window_move_accepts_only_the_middle_half():
    assert model.window_move(4.7e9, 5.3e9, 5.0e9) == 0
    assert model.window_move(4.7e9, 5.3e9, 4.84e9) == 1
    assert model.window_move(4.7e9, 5.3e9, 5.16e9) == -1
    with pytest.raises(MeasureError):
        model.window_move(5.3e9, 4.7e9, 5.0e9)


def test_lock_point_of_a_straight_curve():
    levels = model.LEVELS
    # 3 GHz a share of vdd around 5 GHz at mid window
    frequencies = [5e9 + 3e9 * (level - 0.5) for level in levels]
    level, slope = model.lock_point(levels, frequencies, 4.94e9)
    assert level == pytest.approx(0.48)
    assert slope == pytest.approx(3e9)


def test_lock_point_takes_the_step_that_holds_it():
    levels = model.LEVELS
    # steeper in the lower half, 4 GHz against 2 GHz a share of vdd
    frequencies = [4.72e9, 4.86e9, 5.0e9, 5.07e9, 5.14e9]
    frequencies[0] = 4.86e9 - 0.07 * 4e9
    frequencies[1] = 5.0e9 - 0.07 * 4e9
    frequencies[3] = 5.0e9 + 0.07 * 2e9
    frequencies[4] = frequencies[3] + 0.07 * 2e9
    assert model.lock_point(levels, frequencies, 4.9e9)[1] == pytest.approx(4e9)
    assert model.lock_point(levels, frequencies, 5.05e9)[1] == pytest.approx(2e9)


def test_lock_point_refuses_a_target_outside_and_a_falling_curve():
    levels = model.LEVELS
    frequencies = [4.7e9, 4.85e9, 5.0e9, 5.15e9, 5.3e9]
    with pytest.raises(MeasureError):
        model.lock_point(levels, frequencies, 5.4e9)
    with pytest.raises(MeasureError):
        model.lock_point(levels, frequencies[::-1], 5.0e9)
    with pytest.raises(MeasureError):
        model.lock_point(levels[:2], frequencies[:2], 4.8e9)


# trim arithmetic

def test_window_count_is_128_m_s():
    # N = 20 and s = 12%: 128 x 10 x 0.12
    assert model.window_count(4.7e9, 5.3e9) == pytest.approx(153.6)
    with pytest.raises(MeasureError):
        model.window_count(5.3e9, 4.7e9)


def test_trim_code_known_answers_and_rounding():
    # 169 x 10 / 154 = 10.97
    assert model.trim_code(169, 20, 154) == (11, False)
    # 21 x 5 / 10 = 10.5 rounds up, as the logic's integer divide does
    assert model.trim_code(21, 10, 10) == (11, False)
    assert model.trim_code(21, 10, 11) == (10, False)


def test_trim_code_clamps_and_says_so():
    assert model.trim_code(169, 20, 20) == (31, True)
    assert model.trim_code(169, 10, 2000) == (1, True)


def test_trim_code_refuses_garbled_input():
    for ratio, dcount in ((21, 100), (8, 100), (20, 0), (20, 153.5), (20, -3)):
        with pytest.raises(MeasureError):
            model.trim_code(169, ratio, dcount)


def test_one_count_error_in_both_directions():
    # 1690 / 161 = 10.497, / 160 = 10.56, / 162 = 10.43
    assert model.trim_cases(169, 20, 161.2) == {160: (11, False), 161: (10, False),
                                                162: (10, False)}
    # 1690 / 159 = 10.63
    assert model.trim_cases(169, 20, 160.4) == {159: (11, False), 160: (11, False),
                                                161: (10, False)}


def test_trim_bits_msb_first():
    assert model.trim_bits(11) == [0, 1, 0, 1, 1]
    assert model.trim_bits(16) == [1, 0, 0, 0, 0]
    for code in (0, 32):
        with pytest.raises(MeasureError):
            model.trim_bits(code)


def test_worst_picks_from_unequal_values_in_both_orders():
    cases = [{"name": "a", "bw": 9e6}, {"name": "b", "bw": 13e6}, {"name": "c", "bw": 11e6}]
    for order in (cases, cases[::-1]):
        assert model.worst(order, "bw", highest=False)["name"] == "a"
        assert model.worst(order, "bw", highest=True)["name"] == "b"
    with pytest.raises(MeasureError):
        model.worst([], "bw", highest=True)
    with pytest.raises(MeasureError):
        model.worst(cases + [{"name": "d", "bw": float("nan")}], "bw", highest=True)


# pump, PFD, dividers and filter

def test_pump_currents_signs_and_missing_values():
    values = {"up_11_5000": 36.5e-6, "dn_11_5000": -36.3e-6, "idle_11_5000": 1e-10}
    assert model.pump_currents(values, [(11, 0.5)]) == {(11, 0.5): (36.5e-6, 36.3e-6, 1e-10)}
    swapped = dict(values, dn_11_5000=36.3e-6)
    with pytest.raises(MeasureError):
        model.pump_currents(swapped, [(11, 0.5)])
    with pytest.raises(MeasureError):
        model.pump_currents(values, [(12, 0.5)])


def test_edge_delay_from_the_latest_cause():
    causes = np.array([0.0, 1e-9, 2e-9])
    assert model.edge_delay(causes, [0.3e-9, 1.3e-9]) == pytest.approx(0.3e-9)
    assert model.edge_delay(causes[::-1], [1.3e-9, 2.3e-9]) == pytest.approx(0.3e-9)
    with pytest.raises(MeasureError):
        model.edge_delay(causes, [-1e-9])
    with pytest.raises(MeasureError):
        model.edge_delay([], [1e-9])


def pulse(time, rise, fall, vdd=0.7, edge=2e-12):
    return vdd * np.clip(np.minimum((time - rise) / edge + 0.5, (fall - time) / edge + 0.5), 0, 1)


def test_both_high_known_overlap():
    time = np.linspace(0, 200e-12, 2001)
    up = pulse(time, 20e-12, 90e-12)
    down = pulse(time, 50e-12, 110e-12)
    assert model.both_high(time, up, down, 0.35) == pytest.approx(40e-12, abs=0.2e-12)
    assert model.both_high(time, down, up, 0.35) == pytest.approx(40e-12, abs=0.2e-12)
    apart = pulse(time, 120e-12, 150e-12)
    with pytest.raises(MeasureError):
        model.both_high(time, up, apart, 0.35)
    with pytest.raises(MeasureError):
        model.both_high(time, up + pulse(time, 150e-12, 180e-12), down, 0.35)


def test_rise_time_of_a_ramp():
    time = np.linspace(0, 100e-12, 1001)
    ramp = np.clip((time - 20e-12) / 50e-12, 0, 1) * 0.7
    assert model.rise_time(time, ramp, 0.07, 0.63) == pytest.approx(40e-12, abs=0.2e-12)
    with pytest.raises(MeasureError):
        model.rise_time(time, 0.7 - ramp, 0.07, 0.63)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 200e-9, 20001)
    tau = 10e-9
    value = 0.4 * (1 - np.exp(-np.maximum(time - 1e-9, 0) / tau))
    expected = tau * math.log(1 / 0.005)
    assert model.settle_time(time, value, 1e-9, 0.005) == pytest.approx(expected, rel=0.01)
    with pytest.raises(MeasureError):
        model.settle_time(time[:3000], value[:3000], 1e-9, 0.005)


def test_filter_values_apply_the_scales():
    values = model.filter_values(NETLIST, 1.2, 0.8)
    assert values == pytest.approx({"r1": 9.6e3, "c1": 12e-12, "c2": 0.4e-12})


def test_filter_values_refuse_garbled_netlists():
    with pytest.raises(MeasureError):
        model.filter_values(NETLIST.replace("loop_filter", "filter"), 1, 1)
    with pytest.raises(MeasureError):
        model.filter_values(NETLIST.replace("{8k*rscale}", "8k"), 1, 1)
    with pytest.raises(MeasureError):
        model.filter_values(NETLIST.replace("C2 vctrl vss {0.5p*cscale}\n", ""), 1, 1)


# loop

PARTS = {"r1": 8e3, "c1": 15e-12, "c2": 0.5e-12}


def test_loop_case_with_the_plan_gain_matches_the_nominal_loop():
    kvco = 0.12 * 20 * loop.FREF / loop.WINDOW_VOLTS
    case = model.loop_case(20, 11, 154, 36e-6, kvco, PARTS)
    assert case["bw"] == pytest.approx(loop.bandwidth(), rel=1e-6)
    assert case["pm"] == pytest.approx(loop.phase_margin(), rel=1e-6)
    # the measured gain counts, not N alone
    assert model.loop_case(20, 11, 154, 36e-6, 2 * kvco, PARTS)["bw"] > 1.5 * case["bw"]


def test_stack_ends_bracket_the_centre_gain():
    kvco = 0.12 * 20 * loop.FREF / loop.WINDOW_VOLTS
    cases = [{"icp": 36e-6 / 2, "kvco": kvco, "ratio": 20},
             {"icp": 36e-6 * 2, "kvco": kvco, "ratio": 20}]
    low, high = model.stack_ends(cases, PARTS)
    assert low == pytest.approx(loop.bandwidth(gain=1 / 1.27), rel=1e-6)
    assert high == pytest.approx(loop.bandwidth(gain=1.27), rel=1e-6)
    assert model.stack_ends(cases[::-1], PARTS) == pytest.approx((low, high))


def test_code_current_from_the_nearest_measured_code():
    currents = {10: (33.4e-6, 33.6e-6), 11: (36.4e-6, 36.6e-6)}
    assert model.code_current(currents, 10, 3e-6) == pytest.approx(33.5e-6)
    assert model.code_current(currents, 13, 3e-6) == pytest.approx(42.5e-6)
    assert model.code_current(currents, 8, 3e-6) == pytest.approx(27.5e-6)
    with pytest.raises(MeasureError):
        model.code_current({}, 8, 3e-6)


def test_centre_constant_centres_the_bandwidth():
    kvco = 0.12 * 20 * loop.FREF / loop.WINDOW_VOLTS
    record = {"ratio": 20, "f_low": 4.7e9, "f_high": 5.3e9, "kvco": kvco, "lsb": 3.3e-6,
              "currents": {"11": [36.3e-6, 36.3e-6]}, **PARTS}
    constant, centre, low, high = model.centre_constant([record], 120, 220)
    assert low <= centre <= high
    assert abs(math.log(centre / math.sqrt(8e6 * 15e6))) < 0.06
    # a ring twice as steep is trimmed by the counts alone
    steeper = dict(record, kvco=2 * kvco, f_high=5.9e9)
    assert model.centre_constant([steeper], 120, 220)[0] == pytest.approx(constant, rel=0.05)
    # a pump twice as strong a code halves the constant
    stronger = dict(record, lsb=6.6e-6, currents={"11": [72.6e-6, 72.6e-6]})
    assert model.centre_constant([stronger], 60, 120)[0] == pytest.approx(constant / 2, rel=0.1)


# Decks

def test_set_lines_write_plain_levels_over_the_deck():
    deck = model.set_lines(spice.Deck("model_pfd"), model.trim_sources(30, 0.7) + "\nvctrl vctrl 0 0.336")
    text = deck.text()
    assert "vtrim4 trim4 0 0.7\n" in text and "vtrim0 trim0 0 0.0\n" in text
    assert "vctrl vctrl 0 0.336\n" in text
    with pytest.raises(SimulationError):
        model.set_lines(spice.Deck("model_pfd"), "vband0 band0 0 0.7")


def test_every_model_deck_runs_by_hand():
    for name in ("ring", "divider", "pump", "vset", "bias", "pfd"):
        lines = (spice.DECKS / f"model_{name}.sp").read_text().splitlines()
        assert lines[0].startswith("* ") and lines[1] == ".include corner.sp"
        assert "echo RUN_COMPLETE" in lines and lines[-1] == ".end"
