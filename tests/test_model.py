import math

import numpy as np
import pytest

import loop
import model
import noise
from measure import MeasureError


# loop

def test_worst_picks_from_unequal_values_in_both_orders():
    cases = [{"name": "a", "bw": 9e6}, {"name": "b", "bw": 13e6}, {"name": "c", "bw": 11e6}]
    for order in (cases, cases[::-1]):
        assert model.worst(order, "bw", highest=False)["name"] == "a"
        assert model.worst(order, "bw", highest=True)["name"] == "b"
    with pytest.raises(MeasureError):
        model.worst([], "bw", highest=True)
    with pytest.raises(MeasureError):
        model.worst(cases + [{"name": "d", "bw": float("nan")}], "bw", highest=True)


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


# supply noise

def test_supply_jitter_of_an_open_loop_is_the_integral_of_kvdd_over_f():
    # a pump of 1 fA leaves the ring free, so S_theta = S_v (Kvdd/f)^2 over the whole band
    parts = {"icp": 1e-15, "kvco": 3e9, "ratio": 20, "r": 8e3, "c1": 15e-12, "c2": 0.5e-12,
             "delay": 2e-9}
    density = noise.white_density(1e-3, 125e6)
    expected = math.sqrt(density * 3.6e9 ** 2 * (1 / 10e3 - 1 / 125e6)) / (2 * math.pi * 5e9)
    value = model.supply_jitter(noise.FREQUENCY, 3.6e9, parts, density)
    assert value == pytest.approx(expected, rel=1e-3)
    assert model.supply_jitter(noise.FREQUENCY, -3.6e9, parts, density) == pytest.approx(value)
    assert model.supply_jitter(noise.FREQUENCY, 7.2e9, parts, density) == pytest.approx(2 * value)


def test_the_loop_takes_most_supply_noise_out_below_its_bandwidth():
    parts = {"icp": 36e-6, "kvco": 3e9, "ratio": 20, "r": 8e3, "c1": 15e-12, "c2": 0.5e-12,
             "delay": 2e-9}
    density = noise.white_density(1e-3, 125e6)
    closed = model.supply_jitter(noise.FREQUENCY, 3.6e9, parts, density)
    free = model.supply_jitter(noise.FREQUENCY, 3.6e9, dict(parts, icp=1e-15), density)
    assert closed < 0.1 * free
    assert np.isfinite(closed) and closed > 0


# phase error while locked

def locked_case(name, worst, edges=600, missed=0):
    return {"name": name, "locked_worst": worst, "locked_low": min(worst, 0.0),
            "locked_high": max(worst, 0.0), "locked_edges": edges, "locked_missed": missed,
            "locked_cycle": 1200}


def test_locked_phase_reports_the_largest_magnitude_over_every_case(capsys):
    print("locked_phase: integer and fractional cases, the worst one negative")
    model.locked_phase([locked_case("N 10", 3e-12)],
                       [locked_case("N 18.000002", -1007e-12), locked_case("N 14.6", 721e-12)],
                       "tt")
    captured = capsys.readouterr()
    assert "phase_locked_ps = 1007\n" in captured.out
    assert "N 18.000002" in captured.err


def test_locked_phase_says_which_case_never_locked_and_counts_missed_edges(capsys):
    print("locked_phase: one case never locked, one missed an fb edge while locked")
    model.locked_phase([locked_case("N 10", 3e-12), locked_case("N 12", 0.0, edges=0)],
                       [locked_case("N 10.004", 4e-12, missed=1)], "tt")
    captured = capsys.readouterr()
    assert "N 12: lock was never asserted" in captured.err
    assert "phase_locked_ps = 2000\n" in captured.out


def test_locked_phase_prints_nothing_when_a_run_failed(capsys):
    model.locked_phase(None, [locked_case("N 10.004", 4e-12)], "tt")
    assert "phase_locked_ps" not in capsys.readouterr().out
    with pytest.raises(MeasureError, match="never asserted"):
        model.locked_phase([locked_case("N 10", 0.0, edges=0)], [], "tt")
