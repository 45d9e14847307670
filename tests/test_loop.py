import math

import pytest

import loop


def second_order(icp=36e-6, r=8e3, c1=15e-12, span=0.12, ratio=20):
    kvco = span * ratio * loop.FREF / loop.WINDOW_VOLTS
    natural = math.sqrt(icp * kvco / (ratio * c1))
    damping = r * c1 / 2 * natural
    return natural, damping


def test_bandwidth_matches_the_second_order_formula():
    natural, damping = second_order()
    a = 1 + 2 * damping ** 2
    expected = natural * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    assert loop.bandwidth(c2=1e-20, delay=0.0) == pytest.approx(expected, rel=5e-3)


def test_phase_margin_matches_the_second_order_formula():
    natural, _ = second_order()
    tau = 8e3 * 15e-12
    crossing = math.sqrt((natural ** 4 * tau ** 2 + math.sqrt(natural ** 8 * tau ** 4
                                                              + 4 * natural ** 4)) / 2)
    expected = math.degrees(math.atan(crossing * tau))
    assert loop.phase_margin(c2=1e-20, delay=0.0) == pytest.approx(expected, abs=0.2)


def test_delay_and_c2_cost_phase_margin():
    assert loop.phase_margin() < loop.phase_margin(c2=1e-20, delay=0.0) - 5


def test_bandwidth_rises_with_gain_and_does_not_depend_on_ratio():
    assert loop.bandwidth(gain=0.7) < loop.bandwidth() < loop.bandwidth(gain=1.27)
    assert loop.bandwidth(ratio=10) == pytest.approx(loop.bandwidth(ratio=20), rel=1e-3)


def test_gain_window_brackets_the_limits():
    low, high = loop.gain_window()
    assert loop.bandwidth(gain=low) == pytest.approx(8e6, rel=1e-3)
    assert loop.bandwidth(gain=high) == pytest.approx(15e6, rel=1e-3)
    assert low < 1 < high


def test_measured_gain_stands_in_for_the_span():
    kvco = 0.12 * 20 * loop.FREF / loop.WINDOW_VOLTS
    assert loop.bandwidth(kvco=kvco, span=0.5) == pytest.approx(loop.bandwidth(), rel=1e-9)
    assert loop.bandwidth(kvco=1.27 * kvco) == pytest.approx(loop.bandwidth(gain=1.27), rel=1e-9)
    # the same gain at half the ratio is twice the loop gain
    assert loop.bandwidth(kvco=kvco, ratio=10) == pytest.approx(loop.bandwidth(gain=2), rel=1e-9)


def test_non_positive_loop_parts_fail():
    for parts in ({"kvco": 0.0}, {"icp": -36e-6}, {"c1": 0.0}, {"ratio": 0}):
        with pytest.raises(loop.LoopError):
            loop.bandwidth(**parts)
