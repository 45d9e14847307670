import numpy as np
import pytest

import lock
import lock_frac
import measure
import spice


def test_settled_compares_two_ten_cycle_means():
    errors = np.concatenate([np.linspace(50e-12, 0, 10), np.full(20, -1e-12)])
    assert lock_frac.settled(errors)
    errors[-10:] += 3e-12
    assert not lock_frac.settled(errors)
    assert not lock_frac.settled(errors[:15])


def test_tail_figures_take_the_ripple_about_its_mean_and_the_ring_frequency():
    ref_edges = np.arange(31) * lock_frac.TREF
    ripple = np.tile([2e-12, -2e-12], 16)[:31] - 3e-12
    target = 3.65e9
    ring_edges = np.arange(0, ref_edges[-1] + 1e-9, 1 / target)
    figures = lock_frac.tail_figures(ripple, ring_edges, ref_edges, target)
    assert figures["rms"] == pytest.approx(2e-12)
    assert figures["mean"] == pytest.approx(-3e-12)
    assert abs(figures["ppm"]) < 1e-3
    with pytest.raises(measure.MeasureError):
        lock_frac.tail_figures(ripple[:10], ring_edges, ref_edges[:10], target)


def test_levels_step_one_bit_with_edges():
    loop = object.__new__(lock_frac.FracLoop)
    loop.vdd = 0.7
    changes = [(0.0, 32), (10e-9, 33), (14e-9, 33), (18e-9, 1)]
    points = loop.levels(changes, 0).split()
    assert points[:2] == ["0", "0"]
    assert points[2:6] == ["1e-08", "0", "1.002e-08", "0.7"]
    assert len(points) == 6
    assert loop.levels(changes, 5).split()[-1] == "0"


def test_fractional_deck_holds_the_core_with_its_register():
    core, _, _ = lock.reduced_core(lock_frac.CORE_NAME, keep_register=True)
    lock.check_core_deck(core, lock_frac.CORE_DECK, name=lock_frac.CORE_NAME)
    assert any(line.startswith("xdtc ") and line.endswith(" dtc") for line in core.splitlines())
    lines = spice.Deck(lock_frac.CORE_DECK).lines
    for source in ["vcarry", "vdsel"] + [f"vdcode{bit}" for bit in range(10)]:
        assert sum(line.split()[:1] == [source] for line in lines) == 1
