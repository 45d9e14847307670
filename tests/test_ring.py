"""Ring oscillator bench measurements."""

import math

import numpy as np
import pytest

import measure
import ring
import spice


def test_control_points_step_with_real_edges():
    points = ring.control_points([0.0, 0.7, 0.7, 0.0], [0.0, 1e-9, 2e-9, 3e-9], 4e-9)
    assert points == "0 0 1e-09 0 1.02e-09 0.7 3e-09 0.7 3.02e-09 0 4e-09 0"
    with pytest.raises(measure.MeasureError):
        ring.control_points([0.0, 0.7], [0.0], 1e-9)
    with pytest.raises(measure.MeasureError):
        ring.control_points([0.0, 0.7], [1e-9, 2e-9], 3e-9)
    with pytest.raises(measure.MeasureError):
        ring.control_points([0.0, 0.7], [0.0, 1e-11], 1e-9)


def test_band_sources_are_binary():
    lines = ring.band_sources([5], [0.0], 1e-9, 0.7)
    # band6 first, each a source line whose resistor stays in the deck
    assert len(lines) == 7
    assert lines[0] == "vband6 band6_src 0 pwl(0 0 1e-09 0)"
    assert lines[-1] == "vband0 band0_src 0 pwl(0 0.7 1e-09 0.7)"
    assert lines[-3] == "vband2 band2_src 0 pwl(0 0.7 1e-09 0.7)"
    with pytest.raises(measure.MeasureError):
        ring.band_sources([128], [0.0], 1e-9, 0.7)


def deck_params(name, **values):
    """The .param values of a ring deck, with the given ones set first."""
    deck = spice.Deck(name).param(**values)
    result = {}
    for line in deck.lines:
        if line.lower().startswith(".param"):
            key, expression = line.split(None, 1)[1].split("=", 1)
            # evaluate the derived values, plain arithmetic in braces, and keep unit values as text
            if expression.startswith("{"):
                result[key] = eval(expression.strip("{}"), {"floor": math.floor}, dict(result))
            else:
                try:
                    result[key] = float(expression)
                except ValueError:
                    result[key] = expression
    return result


@pytest.mark.parametrize("name", ["ring_probe", "ring_leak", "ring_chain", "ring_count"])
def test_deck_band_bits_follow_the_code(name):
    for code in range(128):
        values = deck_params(name, band=code)
        assert [values[f"code_bit{bit}"] for bit in range(6, -1, -1)] == ring.band_bits(code)


@pytest.mark.parametrize("name", ["ring_chain", "ring_count"])
def test_deck_ratio_bits_are_half_the_ratio(name):
    for ratio in ring.RATIOS:
        values = deck_params(name, ratio=ratio)
        bits = [values[f"m_bit{bit}"] for bit in range(3, -1, -1)]
        assert int("".join(str(bit) for bit in bits), 2) == ratio // 2


def test_decks_take_what_the_bench_sets():
    probe = spice.Deck("ring_probe").param(level=0.5, band=0, tstop=1e-9, tstep=3e-12)
    for line in ring.band_sources([0, 3], [0.0, 0.5e-9], 1e-9, 0.7):
        probe.replace(line.split()[0], line)
    probe.replace("vctrl", "vctrl vctrl 0 pwl(0 0.35 1e-09 0.35)")
    probe.replace("wrdata", "wrdata probe.dat v(outp)").replace(".ic", ".ic v(outn)=0.7")
    probe.replace(".tran", ".tran 1p 1e-09 0 3e-12 uic")
    text = probe.text()
    assert "rband1 band1_src band1 1000" in text and ".tran 1p 1e-09 0 3e-12 uic" in text
    spice.Deck("ring_leak").param(level=0.36, band=127)
    chain = spice.Deck("ring_chain").param(level=0.64, band=0, ratio=20, release=3e-10, tstop=8e-9)
    chain.replace("wrdata", "wrdata chain.dat v(fb)").replace(".ic", ".ic v(outn)=0.7")
    chain.replace(".tran", ".tran 1p 8e-09 0 2e-12 uic")
    spice.Deck("ring_count").param(gate_start=6e-10, gate_stop=2.5e-9)
    for name in ("ring_probe", "ring_leak", "ring_chain", "ring_count"):
        lines = spice.Deck(name).lines
        assert lines[0].startswith("* ") and lines[1] == ".include corner.sp"
        assert "echo RUN_COMPLETE" in lines


def test_short_switches_are_the_low_bits_only():
    assert ring.switch_is_short(0, 1)
    assert ring.switch_is_short(1, 2)
    assert ring.switch_is_short(64, 65)
    # bit 2 turns on, or bit 1 turns off
    assert not ring.switch_is_short(3, 4)
    assert not ring.switch_is_short(2, 1)
    assert not ring.switch_is_short(63, 64)


def test_sweep_settles_follow_the_switches():
    codes = [2, 3, 4, 5]
    taus = [10e-12, 20e-12, 30e-12, 40e-12]
    periods = [100e-12] * 4
    settles = ring.sweep_settles(codes, taus, periods, True)
    assert settles == pytest.approx([ring.START_SETTLE, ring.SHORT_SETTLE, 120e-12,
                                     ring.SHORT_SETTLE])
    # a slow band starts on its own cycles
    slow = ring.sweep_settles(codes, taus, [1e-9] * 4, True)
    assert slow[0] == pytest.approx(ring.START_CYCLES * 1e-9 + 40e-12)
    settles = ring.sweep_settles(codes, taus, periods, False)
    assert settles[1:] == pytest.approx([80e-12, 120e-12, 160e-12])


def test_first_period_takes_the_earliest_stream():
    early = np.array([1.0, 5.0, 9.0])
    late = np.array([2.0, 5.5, 9.5])
    assert ring.first_period([late, early], 0.5, 10.0) == (1.0, 5.0)
    assert ring.first_period([early, late], 1.5, 10.0) == (2.0, 5.5)
    assert ring.first_period([early, late], 6.0, 10.0) is None


def test_whole_cycles_needs_every_edge():
    edges = np.arange(10) * 0.25
    assert ring.whole_cycles(edges, 0.3, 2.0, 4) == (0.5, 1.5)
    assert ring.whole_cycles(edges, 0.3, 1.4, 4) is None


def test_window_mean_cancels_charging_current():
    time = np.linspace(0, 10e-9, 10001)
    # 1 nA under a 1 mA charging current at 1 GHz
    current = 1e-9 + 1e-3 * np.sin(2 * np.pi * 1e9 * time)
    assert ring.window_mean(time, current, 2e-9, 7e-9) == pytest.approx(1e-9, rel=1e-2)
    assert ring.window_mean(time, -current, 2e-9, 7e-9) == pytest.approx(-1e-9, rel=1e-2)
    with pytest.raises(measure.MeasureError):
        ring.window_mean(time, current, 8e-9, 12e-9)


def settling(tau, period, rising):
    """A node with ripple at the ring's period that steps at 2 ns and settles with tau."""
    time = np.linspace(0, 8e-9, 32001)
    size = 0.03 if rising else -0.03
    value = 0.6 + 0.01 * np.sin(2 * np.pi * time / period)
    after = time >= 2e-9
    value[after] += size * (1 - np.exp(-(time[after] - 2e-9) / tau))
    return time, value


@pytest.mark.parametrize("rising", [True, False])
def test_time_constant_known_answer(rising):
    time, value = settling(300e-12, 200e-12, rising)
    assert ring.time_constant(time, value, 200e-12, 2e-9, 8e-9) == pytest.approx(300e-12,
                                                                                  rel=0.03)
    time, value = settling(100e-12, 200e-12, rising)
    assert ring.time_constant(time, value, 200e-12, 2e-9, 8e-9) == pytest.approx(100e-12,
                                                                                  rel=0.03)


def test_time_constant_bound_where_settled_within_a_period():
    time, value = settling(20e-12, 1e-9, True)
    bound = ring.time_constant(time, value, 1e-9, 2e-9, 8e-9)
    assert 20e-12 <= bound < 60e-12


def test_time_constant_refuses_a_flat_or_short_waveform():
    time = np.linspace(0, 8e-9, 8001)
    value = 0.6 + 0.01 * np.sin(2 * np.pi * time / 200e-12)
    with pytest.raises(measure.MeasureError):
        ring.time_constant(time, value, 200e-12, 2e-9, 8e-9)
    time, value = settling(300e-12, 200e-12, True)
    with pytest.raises(measure.MeasureError):
        ring.time_constant(time, value, 200e-12, 2e-9, 2.5e-9)


def test_bracketing_takes_the_larger_neighbour():
    result = ring.bracketing((0, 64, 127), [1.0, 3.0, 2.0], [0, 10, 64, 100, 127])
    assert list(result) == [1.0, 3.0, 3.0, 3.0, 2.0]
    result = ring.bracketing((0, 64, 127), [3.0, 1.0, 2.0], [0, 10, 64, 100, 127])
    assert list(result) == [3.0, 3.0, 1.0, 2.0, 2.0]


def test_coverage_is_the_worst_ratio():
    # one band from 2.0 to 5.5 GHz: worst inset is at 2.5 GHz, 0.5/3.5
    low, high = np.array([2.0e9]), np.array([5.5e9])
    assert ring.coverage(low, high) == pytest.approx(0.5 / 3.5)
    low, high = np.array([2.0e9, 2.3e9]), np.array([5.5e9, 2.7e9])
    assert ring.coverage(low, high) == pytest.approx(0.5 / 3.5)
    assert ring.coverage(low[::-1], high[::-1]) == pytest.approx(0.5 / 3.5)


def test_relative_spans_against_the_mean():
    spans = ring.relative_spans([1.0e9, 2.0e9], [1.2e9, 2.1e9])
    assert spans == pytest.approx([0.2 / 1.1, 0.1 / 2.05])
    with pytest.raises(measure.MeasureError):
        ring.relative_spans([0.0], [1e9])


def test_kvco_deviation_of_a_bent_curve():
    levels = (0.36, 0.43, 0.50, 0.57, 0.64)
    straight = [4.7e9, 4.85e9, 5.0e9, 5.15e9, 5.3e9]
    assert ring.kvco_deviation(levels, straight) == pytest.approx(0.0, abs=1e-12)
    bent = [4.7e9, 4.85e9, 5.05e9, 5.15e9, 5.3e9]
    # chord 0.6 GHz over 0.28; middle steps 0.20 and 0.10 GHz over 0.07 against 0.15
    assert ring.kvco_deviation(levels, bent) == pytest.approx(1 / 3)
    bent = [4.7e9, 4.85e9, 4.95e9, 5.15e9, 5.3e9]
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
    assert ring.chain_failures(ring_edges, fb_edges, half_edges, (10.5, 30.5), 10, 20, 2) == 0
    # a reading two away from the ten edges in the gate fails
    assert ring.chain_failures(ring_edges, fb_edges, half_edges, (10.5, 30.5), 12, 20, 2) == 1
    # the wrong ratio fails the divider check
    assert ring.chain_failures(ring_edges, fb_edges, half_edges, None, None, 10, 2) == 1
    # too few fb edges fails too
    assert ring.chain_failures(ring_edges, fb_edges[:2], half_edges, None, None, 20, 2) == 1
    assert ring.chain_failures(ring_edges, fb_edges[:2], half_edges, None, None, 20, 1) == 0
    assert ring.chain_failures(ring_edges, fb_edges[:1], half_edges, None, None, 20, 1) == 1


def test_operating_current_reads_the_print_line():
    log = "Doing analysis at TEMP = 25\ni(vctrl) = -6.5e-11\nRUN_COMPLETE\n"
    assert ring.operating_current(log) == pytest.approx(-6.5e-11)
    with pytest.raises(measure.MeasureError):
        ring.operating_current("RUN_COMPLETE\n")
    with pytest.raises(measure.MeasureError):
        ring.operating_current("i(vctrl) = garbled\n")


def test_moving_mean_removes_a_whole_period_of_ripple():
    time = np.linspace(0, 4e-9, 4001)
    value = 0.5 + 0.1 * np.sin(2 * np.pi * time / 0.5e-9)
    grid = np.array([1e-9, 2.3e-9, 4e-9])
    assert ring.moving_mean(time, value, 0.5e-9, grid) == pytest.approx([0.5] * 3, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        ring.moving_mean(time, value, 0.5e-9, np.array([0.2e-9]))
    assert math.isfinite(ring.moving_mean(time, value, 0.5e-9, grid)[0])


def test_aligned_boundaries_sit_between_ring_edges():
    ring_edges = np.arange(0, 100) * 1.0
    # fb trails ring edges by 0.02 to 0.98 of a period, wobbling across an edge
    fb_edges = np.array([20.02, 39.99, 60.01, 79.98])
    boundaries = ring.aligned_boundaries(ring_edges, fb_edges)
    assert boundaries - np.floor(boundaries) == pytest.approx([0.52, 0.49, 0.51, 0.48], abs=0.02)
    assert np.diff(boundaries) == pytest.approx(np.diff(fb_edges))
    with pytest.raises(measure.MeasureError):
        ring.aligned_boundaries(ring_edges, np.array([-1.0]))
    with pytest.raises(measure.MeasureError):
        ring.aligned_boundaries(ring_edges[:1], fb_edges)


def test_chain_failures_ignore_fb_wobble_across_a_ring_edge():
    ring_edges = np.arange(0, 100) * 1.0
    fb_edges = np.array([20.02, 39.99, 60.01, 79.98])
    assert ring.chain_failures(ring_edges, fb_edges, None, None, None, 20, 2) == 0
    # a period one ring cycle short still fails
    assert ring.chain_failures(ring_edges, np.array([20.02, 39.01, 59.01, 79.0]),
                               None, None, None, 20, 2) == 1


def test_window_value_takes_the_last_reading_at_a_level():
    probe = {"levels": [0.36, 0.64, 0.36], "taus": np.array([1.0, 2.0, 3.0])}
    assert ring.window_value(probe, "taus", 0.36) == 3.0
    assert ring.window_value(probe, "taus", 0.64) == 2.0
    with pytest.raises(measure.MeasureError):
        ring.window_value(probe, "taus", 0.50)


def test_pushing_extremes_keep_the_sign_in_both_orders():
    results = [{"ratio": 10, "pushing": 1.9e9}, {"ratio": 20, "pushing": -3.6e9},
               {"ratio": 14, "pushing": 2.4e9}, {"ratio": 12, "pushing": -1.2e9}]
    for order in (results, results[::-1]):
        strongest, weakest = ring.pushing_extremes(order)
        assert strongest["ratio"] == 20 and strongest["pushing"] == -3.6e9
        assert weakest["ratio"] == 12 and weakest["pushing"] == -1.2e9
    with pytest.raises(measure.MeasureError):
        ring.pushing_extremes([])
    with pytest.raises(measure.MeasureError):
        ring.pushing_extremes(results + [{"ratio": 16, "pushing": float("nan")}])


class PushingBench:
    """Band records with known gains, and a ring run that fails at N = 14."""

    def __init__(self, folder):
        self.vdd = 0.7

    def ring(self, code, levels, guess, supplies=None, **keys):
        if code == 37:
            raise measure.MeasureError(f"band {code}: too few ring edges after settling")
        moves = np.array(supplies) - self.vdd
        return {"frequencies": guess * (1 + 0.8 * moves)}


def pushing_records(bench):
    return [{"ratio": ratio, "band": band, "level": 0.48, "kvco": 0.6 * ratio * ring.FREF}
            for ratio, band in ((20, 18), (14, 37), (10, 62))], {}


def test_run_pushing_gives_each_ratio_and_fails_on_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(ring.blocks, "Bench", PushingBench)
    monkeypatch.setattr(ring.blocks, "measure_bands", pushing_records)
    with pytest.raises(measure.MeasureError):
        ring.run_pushing(tmp_path)

    # 0.8 of the carrier a volt against a gain of 0.6 of it
    monkeypatch.setattr(PushingBench, "ring", lambda self, code, levels, guess, supplies=None,
                        **keys: {"frequencies": guess * (1 + 0.8 * (np.array(supplies) - 0.7))})
    results = ring.run_pushing(tmp_path)
    assert [result["ratio"] for result in results] == [10, 14, 20]
    for result in results:
        assert result["pushing"] == pytest.approx(0.8 * result["ratio"] * ring.FREF)
        assert result["pushing"] / result["kvco"] == pytest.approx(0.8 / 0.6)
