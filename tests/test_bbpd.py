"""Bang-bang detector bench measurements."""

import numpy as np
import pytest

import bbpd
import spice
from measure import MeasureError

VDD = 0.7
STEP = 1e-12


class FakeSampler(bbpd.Sampler):
    """The search of the bench on an ideal detector, with an optional hysteresis."""

    def __init__(self, threshold, hysteresis=0.0):
        self.threshold_at = threshold
        self.hysteresis = hysteresis
        self.previous = True
        self.code = 0
        self.phase = "search"
        self.cycle = 1
        self.samples = []

    def sample(self, offset):
        # a detector that holds its last decision over the hysteresis
        shift = self.hysteresis / 2 if self.previous else -self.hysteresis / 2
        self.previous = offset < self.threshold_at + shift
        self.samples.append((self.cycle, self.code, self.phase, offset))
        self.cycle += 1
        return self.previous


def run_table(samples, turn, settle=100e-12, unsettled=()):
    """Waveforms of ref, fb_dtc and early for the samples of an ideal detector.

    The detector turns when fb_dtc's source leads by less than turn, early settles
    settle seconds after ref's edge, and the cycles in unsettled sit at mid-supply.
    """
    cycles = max(cycle for cycle, *_ in samples) + 2
    time = np.arange(0.0, cycles * bbpd.REFERENCE_PERIOD, STEP)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    early = np.zeros_like(time)
    for cycle, _, _, offset in samples:
        edge = bbpd.FIRST_EDGE + cycle * bbpd.REFERENCE_PERIOD
        ref[(time >= edge) & (time < edge + bbpd.REFERENCE_PERIOD / 2)] = VDD
        fb[(time >= edge + offset) & (time < edge + offset + 200e-12)] = VDD
        level = VDD / 2 if cycle in unsettled else (VDD if offset < turn else 0.0)
        early[time >= edge + settle] = level
    return {"time": time, "v(ref)": ref, "v(fb_dtc)": fb, "v(early)": early}


def test_grid_points_cover_the_edge():
    print("time grid corners around the ref edge")
    values = [float(word) for word in bbpd.grid_points().split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert times[0] == 0.0 and times[-1] == pytest.approx(bbpd.REFERENCE_PERIOD)
    inside = times[1:-1]
    assert inside[0] == pytest.approx(bbpd.FIRST_EDGE + bbpd.GRID_SPAN[0])
    assert np.allclose(np.diff(inside), bbpd.GRID_STEP)
    assert set(np.abs(np.diff(levels[1:-1]))) == {1.0}


def test_guess_follows_the_codes_found():
    print("first guesses of the threshold search")
    assert bbpd.guess({}, bbpd.MIDDLE_CODE) == bbpd.FIRST_GUESS
    assert bbpd.guess({8: 1e-12}, 10) == pytest.approx(1e-12 + 2 * bbpd.NOMINAL_STEP)
    found = {8: 0.0, 0: -24e-12}
    assert bbpd.guess(found, 2) == pytest.approx(-18e-12)


@pytest.mark.parametrize("guess", [-30e-12, -3.1e-12, 0.0, 40e-12])
def test_threshold_brackets_the_turn(guess):
    print(f"threshold search from {guess * 1e12:g} ps")
    sampler = FakeSampler(-3.05e-12)
    low, high = sampler.threshold(guess)
    assert low < -3.05e-12 <= high
    assert high - low <= bbpd.RESOLUTION
    assert len(sampler.samples) < 20


def test_threshold_gives_up_without_a_turn():
    print("threshold search with no late decision")
    sampler = FakeSampler(1.0)
    with pytest.raises(MeasureError):
        sampler.threshold(0.0)


def test_bisect_after_forced_decisions_shows_hysteresis():
    print("hysteresis from searches after early and late decisions")
    sampler = FakeSampler(0.0, hysteresis=0.2e-12)
    span = (-0.2e-12, 0.2e-12)
    after_early = sampler.bisect(*span, 0.01e-12, -bbpd.FAR)
    after_late = sampler.bisect(*span, 0.01e-12, bbpd.FAR)
    shift = 0.5 * (sum(after_late) - sum(after_early))
    assert shift == pytest.approx(-0.2e-12, abs=0.02e-12)


def test_judged_offset_window_and_settling():
    print("offset, window and settling read from waveforms")
    sampler = FakeSampler(2.3e-12)
    sampler.threshold(0.0)
    sampler.bisect(2.2e-12, 2.4e-12, bbpd.WINDOW_RESOLUTION)
    judged = bbpd.Judged(run_table(sampler.samples, 2.3e-12), sampler.samples, VDD)
    assert judged.offset(0) == pytest.approx(2.3e-12, abs=2 * STEP)
    assert judged.window(0) <= bbpd.WINDOW_RESOLUTION
    assert max(row["settle"] for row in judged.rows) == pytest.approx(100e-12, abs=2 * STEP)
    assert all(row["held"] and row["valid"] for row in judged.rows)


def test_judged_window_holds_unsettled_samples():
    print("window around an unsettled sample")
    samples = [(1, 0, "search", -2e-12), (2, 0, "search", 0.0), (3, 0, "search", 2e-12)]
    judged = bbpd.Judged(run_table(samples, 1e-12, unsettled=(2,)), samples, VDD)
    assert not judged.rows[1]["valid"]
    assert judged.window(0) == pytest.approx(4e-12)


def test_judged_needs_both_decisions():
    print("a code with early decisions only fails")
    samples = [(1, 0, "search", -2e-12), (2, 0, "search", -1e-12)]
    judged = bbpd.Judged(run_table(samples, 5e-12), samples, VDD)
    with pytest.raises(MeasureError):
        judged.offset(0)


def test_deck_takes_the_bench_settings():
    print("sweep deck parameters and sources")
    deck = spice.Deck("bbpd_sweep")
    deck.param(ref_period=bbpd.REFERENCE_PERIOD, ramp_time=bbpd.RAMP_TIME, tmax=5e-12)
    deck.replace("Vgrid", f"Vgrid grid 0 pwl({bbpd.grid_points()}) r=0")
    text = deck.text()
    for source in ("Vfb_time", "Vtrim0", "Vtrim3", "Xdut"):
        assert f"\n{source} " in text
    assert "echo DECK_LOADED" in text


def test_cell_ports():
    print("bbpd subcircuit ports")
    lines = (spice.ROOT / "cells" / "bbpd.sp").read_text().splitlines()
    assert ".subckt bbpd ref fb_dtc trim3 trim2 trim1 trim0 early vdd vss" in lines
