import numpy as np
import pytest

import cycles
import measure

TREF = 4e-9


def test_correction_sign_judges_only_large_errors():
    # crosses zero: the small cycles near zero carry the pump's own offset and are not judged
    errors = np.array([150, 90, 50, 25, 16, 8, 2, -3, -6, -15.5]) * 1e-12
    charges = np.array([5.0, 3.0, 1.6, 0.8, 0.5, -0.1, -0.2, 0.1, 0.05, -0.4]) * 1e-15
    assert cycles.correction_sign(errors, charges) == (1, 6)
    # one judged cycle of the wrong sign fails, in either sign of error
    wrong = charges.copy()
    wrong[4] = -0.5e-15
    assert cycles.correction_sign(errors, wrong) == (0, 6)
    assert cycles.correction_sign(-errors, -wrong) == (0, 6)
    assert cycles.correction_sign(-errors, -charges) == (1, 6)
    # a whole trajectory of the wrong sign fails
    assert cycles.correction_sign(errors, -charges)[0] == 0


def test_correction_sign_needs_five_judged_cycles():
    errors = np.array([40, 20, 16, 10, 5, 1, 0, 0, 0, 0]) * 1e-12
    charges = np.ones(10) * 1e-15
    with pytest.raises(measure.MeasureError, match="3 cycles"):
        cycles.correction_sign(errors, charges)
    with pytest.raises(measure.MeasureError):
        cycles.correction_sign(errors, charges[:9])
    charges[0] = np.nan
    with pytest.raises(measure.MeasureError):
        cycles.correction_sign(errors * 10, charges)


def test_cycle_charges_from_the_filter():
    # charge steps at each reference edge: 2 fC into C1 in cycle 0, then 1 fC out in cycle 1
    time = np.arange(0, 12e-9, 1e-12)
    ref_edges = np.array([4e-9, 8e-9])
    c1, c2 = 15e-12, 0.5e-12
    vc1 = 0.35 + np.where(time > 4e-9, 2e-15 / c1, 0) - np.where(time > 8e-9, 1e-15 / c1, 0)
    vctrl = np.full_like(time, 0.35)
    charges = cycles.cycle_charges(time, vc1, vctrl, ref_edges, c1, c2)
    assert charges == pytest.approx([2e-15, -1e-15], rel=1e-3)
    # C2's share counts too
    vctrl = 0.35 + np.where(time > 4e-9, 1e-15 / c2, 0)
    charges = cycles.cycle_charges(time, np.full_like(time, 0.35), vctrl, ref_edges, c1, c2)
    assert charges == pytest.approx([1e-15, 0.0], abs=1e-20)
    with pytest.raises(measure.MeasureError):
        cycles.cycle_charges(time, vc1, vctrl, np.array([11e-9]), c1, c2)


def test_supply_power_over_a_window():
    time = np.linspace(0, 8e-9, 8001)
    # 10 mA drawn from a 0.7 V source shows as -10 mA through it
    current = np.where(time < 4e-9, -10e-3, -20e-3)
    assert cycles.supply_power(time, current, 0.7, 0, 4e-9) == pytest.approx(7e-3, rel=1e-3)
    assert cycles.supply_power(time, current, 0.7, 0, 8e-9) == pytest.approx(10.5e-3, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        cycles.supply_power(time, current, 0.7, 0, 9e-9)
