import numpy as np
import pytest

import measure
import ring


def test_band_and_ratio_sources_are_binary():
    lines = ring.band_sources(5, 0.7).splitlines()
    assert lines[0].startswith("vband6 band6 0 0")
    assert lines[-1] == "vband0 band0 0 0.7"
    assert lines[-3] == "vband2 band2 0 0.7"
    ratio = ring.ratio_sources(20, 0.7).splitlines()
    # M = 10 is 1010
    assert [line.split()[-1] for line in ratio] == ["0.7", "0", "0.7", "0"]


def test_level_frequencies_known_answer_per_level():
    first = np.arange(0, 20) * 0.2e-9
    second = 4e-9 + np.arange(0, 20) * 0.25e-9
    edges = np.concatenate([first, second])
    result = ring.level_frequencies(edges, [0, 4e-9, 9e-9], 2, 4)
    assert result == pytest.approx([5e9, 4e9], rel=1e-9)
    with pytest.raises(measure.MeasureError):
        ring.level_frequencies(edges[:5], [0, 4e-9, 9e-9], 2, 4)


def test_coverage_is_the_worst_ratio():
    # one band from 2.0 to 5.5 GHz: worst inset is at 2.5 GHz, 0.5/3.5
    low, high = np.array([2.0e9]), np.array([5.5e9])
    assert ring.coverage(low, high) == pytest.approx(0.5 / 3.5)
    # a second band that centres 2.5 GHz moves the worst to 5.0 GHz
    low, high = np.array([2.0e9, 2.3e9]), np.array([5.5e9, 2.7e9])
    assert ring.coverage(low, high) == pytest.approx(0.5 / 3.5)
    assert ring.coverage(low[::-1], high[::-1]) == pytest.approx(0.5 / 3.5)


def test_kvco_deviation_of_a_bent_curve():
    levels = (0.36, 0.43, 0.50, 0.57, 0.64)
    straight = [4.7e9, 4.85e9, 5.0e9, 5.15e9, 5.3e9]
    assert ring.kvco_deviation(levels, straight) == pytest.approx(0.0, abs=1e-12)
    bent = [4.7e9, 4.85e9, 5.05e9, 5.15e9, 5.3e9]
    # chord 0.6 GHz over 0.28; middle steps 0.20 and 0.10 GHz over 0.07 against 0.15
    assert ring.kvco_deviation(levels, bent) == pytest.approx(1 / 3)
    with pytest.raises(measure.MeasureError):
        ring.kvco_deviation(levels, straight[::-1])


def test_count_reading_is_msb_first_and_refuses_mid_levels():
    levels = [0.0] * 10 + [0.7, -1e-8]
    assert ring.count_reading(levels, 0.7) == 2
    assert ring.count_reading([0.7] + [0.0] * 11, 0.7) == 2048
    with pytest.raises(measure.MeasureError):
        ring.count_reading([0.35] + [0.0] * 11, 0.7)
    with pytest.raises(measure.MeasureError):
        ring.count_reading([-0.3] + [0.0] * 11, 0.7)


def test_chain_failures_counts_each_check():
    ring_edges = np.arange(0, 120) * 1.0
    fb_edges = np.arange(0, 6) * 20.0 + 0.5
    half_edges = np.arange(0, 60) * 2.0
    assert ring.chain_failures(ring_edges, fb_edges, half_edges, (10.5, 30.5), 10, 20) == 0
    # a reading two away from the ten edges in the gate fails
    assert ring.chain_failures(ring_edges, fb_edges, half_edges, (10.5, 30.5), 12, 20) == 1
    # the wrong ratio fails the divider check
    assert ring.chain_failures(ring_edges, fb_edges, half_edges, None, None, 10) == 1
    # too few fb edges fails too
    assert ring.chain_failures(ring_edges, fb_edges[:2], half_edges, None, None, 20) == 1


def test_cycle_mean_cancels_charging_current():
    time = np.linspace(0, 10e-9, 10001)
    # 1 nA of leakage under a 1 mA charging current at 1 GHz
    current = 1e-9 + 1e-3 * np.sin(2 * np.pi * 1e9 * time)
    assert ring.cycle_mean(time, current, 2e-9, 7e-9) == pytest.approx(1e-9, rel=1e-2)
    assert ring.cycle_mean(time, -current, 2e-9, 7e-9) == pytest.approx(-1e-9, rel=1e-2)
    with pytest.raises(measure.MeasureError):
        ring.cycle_mean(time, current, 20e-9, 30e-9)
