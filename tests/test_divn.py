"""Divider and counter bench measurements."""

import numpy as np
import pytest

import divn
import spice
from measure import MeasureError

PERIOD = 400e-12
DELAY = 30e-12


def ideal_divider(schedule, length, extra=None, retimed=True, sample=0.0, carry_late=False):
    """Clock and fb edges of a correct divider; extra adds cycles after a given fb edge.

    With retimed, preset's fall reaches the load one clock edge late. The carry is
    read sample seconds after each source edge (its changes count at mid-swing),
    and with carry_late it is applied one period late.
    """
    clock = np.arange(1, int(length) + 1) * PERIOD + DELAY
    fb_rise, fb_fall = [], []
    state, extend, pending, high, held = 15, 0, 0, False, True
    for edge in clock:
        source = edge - DELAY
        last = state == 0 or (state == 1 and not extend)
        preset = schedule.level("preset", source)
        if last or preset or (held and retimed):
            state = schedule.level("m", source)
            carry = schedule.level("carry", source + sample - divn.LOGIC_EDGE / 2) \
                if "carry" in schedule.changes else 0
            extend, pending = (pending, carry) if carry_late else (carry, 0)
        else:
            state -= 1
        held = preset
        if last and not high:
            fb_rise.append(edge + 5e-12)
        if high and not last:
            fb_fall.append(edge + 9e-12)
        high = last
        if extra is not None and len(fb_rise) == extra[0] and last:
            state += extra[1]
    return clock, np.array(fb_rise), np.array(fb_fall)


def waveform(rise, fall, stop, vdd=0.7):
    """Piecewise-linear fb with 2 ps edges."""
    points = [(0.0, 0.0)]
    for time, level in sorted([(t, vdd) for t in rise] + [(t, 0.0) for t in fall]):
        points += [(time - 1e-12, vdd - level), (time + 1e-12, level)]
    points.append((stop, points[-1][1]))
    time, value = zip(*points)
    return np.array(time), np.array(value)


@pytest.fixture(name="nominal")
def fixture_nominal():
    schedule, length = divn.plan_divider(PERIOD, 2, full=True)
    return schedule, length, ideal_divider(schedule, length)


def test_schedule_levels_and_pwl():
    print("schedule levels")
    schedule = divn.Schedule(1e-9, {"m": 5})
    schedule.set("m", 3, 10)
    assert schedule.level("m", 2.9e-9) == 5
    assert schedule.level("m", 3.1e-9) == 10
    assert schedule.times("m") == [pytest.approx(3e-9)]
    assert schedule.pwl("m", 0.7, bit=0) == f"0 0.7 3e-09 0.7 {3e-9 + divn.LOGIC_EDGE:.6g} 0"
    assert schedule.pwl("m", 0.7, bit=1).startswith("0 0 3e-09 0 ")


def test_plan_changes_m_away_from_loads(nominal):
    print("m changes fall between loads")
    schedule, _, (clock, fb_rise, _) = nominal
    for change in schedule.times("m"):
        nearest = np.min(np.abs(fb_rise - change))
        assert nearest > 0.4 * PERIOD


def test_ideal_divider_passes(nominal):
    print("ideal divider has no errors")
    schedule, _, (clock, fb_rise, fb_fall) = nominal
    presets = schedule.times("preset")
    checks = divn.period_checks(clock, fb_rise, fb_fall, schedule, presets[0])
    changes = schedule.times("m")[len(divn.RATIOS) - 1:]
    sweep = [check for check in checks if check[0] < changes[0]]
    assert divn.ratio_errors(sweep, divn.RATIOS, 2) == 0
    assert {check[2] for check in sweep} == set(divn.RATIOS)
    assert divn.change_errors([c for c in checks if c[1] < presets[1]], changes) == 0


def test_extra_cycle_is_one_ratio_error():
    print("one long period fails its ratio only")
    schedule, length = divn.plan_divider(PERIOD, 2)
    clock, fb_rise, fb_fall = ideal_divider(schedule, length, extra=(5, 1))
    checks = divn.period_checks(clock, fb_rise, fb_fall, schedule, schedule.times("preset")[0])
    failed = [check for check in checks if divn.wrong(check)]
    assert len(failed) == 1
    assert failed[0][2] == 6 and failed[0][3] == 7
    assert divn.ratio_errors(checks, divn.RATIOS, 2) == 1


def test_short_period_and_missing_ratio():
    print("short periods and missing ratios count")
    checks = [(0, 1, 5, 5, 1.1), (1, 2, 5, 4, 1.1), (2, 3, 6, 6, 1.1)]
    assert divn.ratio_errors(checks, (5, 6), 1) == 1
    assert divn.ratio_errors(checks, (5, 6, 7), 1) == 2
    assert divn.ratio_errors(checks[2:], (5, 6), 1) == 1


def test_short_fb_pulse_is_wrong():
    print("fb high under one period fails")
    assert divn.wrong((0, 1, 5, 5, 0.97))
    assert not divn.wrong((0, 1, 5, 5, 1.01))


def test_change_with_other_length_fails():
    print("a period of a third length fails the change")
    good = [(0, 10, 10, 10, 1.1), (10, 20, 10, 10, 1.1), (20, 25, 5, 5, 1.1), (25, 30, 5, 5, 1.1)]
    assert divn.change_errors(good, [12]) == 0
    bad = good[:2] + [(20, 27, 5, 7, 1.1)] + good[3:]
    assert divn.change_errors(bad, [12]) == 1
    assert divn.change_errors(good[:2], [12]) == 1


def test_preset_checks(nominal):
    print("preset holds fb low and releases after M + 1 cycles")
    schedule, length, (clock, fb_rise, fb_fall) = nominal
    presets = schedule.times("preset")
    held = [(0.0, presets[0], divn.RATIOS[0]), (presets[1], presets[2], 10)]
    time, fb = waveform(fb_rise, fb_fall, length * PERIOD)
    assert divn.preset_errors(clock, time, fb, held, 0.7, settle=3) == 0

    # fb high while held
    spike = [presets[1] + 5 * PERIOD]
    time, fb = waveform(sorted(list(fb_rise) + spike), sorted(list(fb_fall) + [spike[0] + PERIOD]),
                        length * PERIOD)
    assert divn.preset_errors(clock, time, fb, held, 0.7, settle=3) == 1

    # release one cycle early
    early = [(0.0, presets[0], divn.RATIOS[0]), (presets[1], presets[2] + PERIOD, 10)]
    time, fb = waveform(fb_rise, fb_fall, length * PERIOD)
    assert divn.preset_errors(clock, time, fb, early, 0.7, settle=3) == 1


def test_unretimed_release_is_wrong(nominal):
    print("a release without its retiming edge fails")
    schedule, length, _ = nominal
    clock, fb_rise, fb_fall = ideal_divider(schedule, length, retimed=False)
    presets = schedule.times("preset")
    held = [(0.0, presets[0], divn.RATIOS[0]), (presets[1], presets[2], 10)]
    time, fb = waveform(fb_rise, fb_fall, length * PERIOD)
    assert divn.preset_errors(clock, time, fb, held, 0.7, settle=3) == 2


def release_sweep(extra=None):
    schedule, pulses, length = divn.plan_release(PERIOD)
    clock, fb_rise, fb_fall = ideal_divider(schedule, length, extra)
    time, fb = waveform(fb_rise, fb_fall, length * PERIOD)
    presets = [(rise, fall, divn.RELEASE_RATIO) for rise, fall in pulses]
    return clock, time, fb, presets


def test_release_plan_sweeps_one_period():
    print("release phases cover one clock period")
    schedule, pulses, length = divn.plan_release(PERIOD)
    phases = sorted(np.mod([fall / PERIOD for _, fall in pulses], 1.0))
    assert len(pulses) == divn.RELEASE_PHASES
    assert np.diff(phases) == pytest.approx(1 / divn.RELEASE_PHASES)
    assert all(schedule.level("m", 0.0) == divn.RELEASE_RATIO for _ in pulses)
    assert length * PERIOD > pulses[-1][1] + (divn.RELEASE_PERIODS + 1) * divn.RELEASE_RATIO * PERIOD


def test_clean_release_sweep_passes():
    print("a clean release sweep has no errors")
    clock, time, fb, presets = release_sweep()
    assert divn.preset_errors(clock, time, fb, presets, 0.7, settle=2,
                              later=divn.RELEASE_PERIODS) == 0


def test_slipped_release_is_one_error():
    print("a count that slips after one release fails that release only")
    # fb edges 3 and 4 follow the second release, so the period after edge 3 is judged
    clock, time, fb, presets = release_sweep(extra=(3, 8))
    assert divn.preset_errors(clock, time, fb, presets, 0.7, settle=2,
                              later=divn.RELEASE_PERIODS) == 1

    # a first fb edge that never comes, so the next one is M cycles late
    schedule, pulses, length = divn.plan_release(PERIOD)
    clock, fb_rise, fb_fall = ideal_divider(schedule, length)
    first = np.argmax(fb_rise > pulses[2][1])
    time, fb = waveform(np.delete(fb_rise, first), np.delete(fb_fall, first), length * PERIOD)
    assert divn.preset_errors(clock, time, fb, presets, 0.7, settle=2,
                              later=divn.RELEASE_PERIODS) == 1


def test_release_with_no_fb_fails():
    print("a release with no fb edge after it fails")
    clock, time, fb, presets = release_sweep()
    flat = np.zeros(fb.size)
    assert divn.preset_errors(clock, time, flat, presets, 0.7, settle=2,
                              later=divn.RELEASE_PERIODS) == len(presets)


def test_late_release_window():
    print("an edge near the fall may count either way")
    clock = np.arange(1, 40) * PERIOD
    # fall well inside a period: exactly M + 1 edges
    assert not divn.late_release(clock, 10.5 * PERIOD, 19 * PERIOD + 5e-12, 8)
    assert divn.late_release(clock, 10.5 * PERIOD, 20 * PERIOD + 5e-12, 8)
    assert divn.late_release(clock, 10.5 * PERIOD, 18 * PERIOD + 5e-12, 8)
    # fall just before an edge: M + 1 or M + 2
    assert not divn.late_release(clock, 10.95 * PERIOD, 19 * PERIOD + 5e-12, 8)
    assert not divn.late_release(clock, 10.95 * PERIOD, 20 * PERIOD + 5e-12, 8)
    assert divn.late_release(clock, 10.95 * PERIOD, 21 * PERIOD + 5e-12, 8)


def test_average_of_known_signals():
    print("time average")
    time = np.linspace(0, 1e-9, 1001)
    assert divn.average(time, 2 * time / 1e-9, 0, 1e-9) == pytest.approx(1.0)
    assert divn.average(time, np.sin(2 * np.pi * time / 0.5e-9), 0, 1e-9) == pytest.approx(0, abs=1e-6)
    assert divn.average(time, time / 1e-9, 0.5e-9, 1e-9) == pytest.approx(0.75)
    with pytest.raises(MeasureError):
        divn.average(time, time, 0.5e-9, 2e-9)


def test_read_count_order_and_levels():
    print("count bits are LSB first and must be clean")
    vdd = 0.7
    bits = [vdd, 0, vdd] + [0] * 9
    assert divn.read_count(bits, vdd) == 5
    assert divn.read_count(bits[::-1], vdd) == 5 << 9
    assert divn.read_count([vdd, 0.35] + [0] * 10, vdd) is None


def test_count_errors_allow_one():
    print("counts within one pass")
    assert divn.count_errors([40, 41, 39], 40) == 0
    assert divn.count_errors([42, 40], 40) == 1
    assert divn.count_errors([38, None], 40) == 2


def test_bisect_pass_finds_edge():
    print("pass/fail bisection")
    assert divn.bisect_pass(lambda f: f < 7.3, 2.5, 12.0, 0.25) == pytest.approx(7.3, abs=0.25)
    assert divn.bisect_pass(lambda f: f < 7.3, 2.5, 12.0, 0.25) <= 7.3
    assert divn.bisect_pass(lambda f: f < 20, 2.5, 12.0, 0.25) == 12.0
    with pytest.raises(MeasureError):
        divn.bisect_pass(lambda f: f < 2, 2.5, 12.0, 0.25)


def test_edges_between_and_period():
    print("edge counts")
    edges = np.array([1.0, 2.0, 3.0, 4.0])
    assert divn.edges_between(edges, 1.0, 3.0) == 2
    assert divn.edges_between(edges, 0.5, 4.0) == 4
    assert divn.clock_period(edges) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        divn.clock_period(edges[:2])


def test_garbled_fb_raises():
    print("fb before any clock edge is refused")
    schedule, _ = divn.plan_divider(PERIOD, 1)
    clock = np.arange(10, 40) * PERIOD
    with pytest.raises(MeasureError):
        divn.period_checks(clock, np.array([PERIOD, 12 * PERIOD]), np.array([2 * PERIOD]),
                           schedule, 0.0)


# The carry sampling instant, in periods from the source's mid-swing, as the plan guesses it
GUESS = 0.1


def carry_sweep(ratio, true=GUESS, **faults):
    """Checks of an ideal divider over the carry sweep, sampling at true periods."""
    schedule, loads, length = divn.plan_carry(PERIOD, ratio, GUESS)
    sample = (true + divn.EDGE_SHARE / 2) * PERIOD
    clock, fb_rise, fb_fall = ideal_divider(schedule, length, sample=sample, **faults)
    checks = divn.carry_checks(clock, fb_rise, fb_fall, schedule, schedule.times("preset")[0])
    return loads, fb_rise, checks


@pytest.mark.parametrize("ratio", divn.CARRY_RATIOS)
def test_carry_plan_predicts_the_loads(ratio):
    print(f"carry plan at M = {ratio}")
    loads, fb_rise, checks = carry_sweep(ratio)
    assert fb_rise[:len(loads)] - DELAY - 5e-12 == pytest.approx(np.array(loads) * PERIOD)
    assert divn.carry_errors(checks) == 0
    phases = sorted(check[6] for check in checks if check[5] is None)
    assert len(phases) == 2 * divn.CARRY_PHASES
    assert -0.5 < phases[0] and phases[-1] < 0.5
    assert max(np.diff(phases)) < 1.01 / divn.CARRY_PHASES
    assert {check[5] for check in checks if check[5] is not None} == {0, 1}


@pytest.mark.parametrize("true", [-0.05, 0.0, 0.05, 0.15, 0.2, 0.25])
def test_carry_sweep_survives_a_wrong_guess_of_sampling(true):
    print(f"carry sampled at {true:+.2f} periods")
    for ratio in divn.CARRY_RATIOS:
        loads, _, checks = carry_sweep(ratio, true)
        assert divn.carry_errors(checks) == 0
        assert len(checks) >= len(loads)
        assert sum(1 for check in checks if check[5] is None) >= 2 * divn.CARRY_PHASES - 4


def test_third_length_is_a_carry_error():
    print("a period of m + 2 or m + 3 fails")
    schedule, loads, length = divn.plan_carry(PERIOD, 4, GUESS)
    sample = (GUESS + divn.EDGE_SHARE / 2) * PERIOD
    clock, fb_rise, fb_fall = ideal_divider(schedule, length, extra=(8, 2), sample=sample)
    checks = divn.carry_checks(clock, fb_rise, fb_fall, schedule, schedule.times("preset")[0])
    assert divn.carry_errors(checks) >= 1


def test_ignored_or_late_carry_fails():
    print("a carry ignored or taken one period late fails")
    schedule, _, length = divn.plan_carry(PERIOD, 9, GUESS)
    ignored = divn.Schedule(PERIOD, {"m": 9, "carry": 0, "preset": 1})
    ignored.changes["preset"] = schedule.changes["preset"]
    clock, fb_rise, fb_fall = ideal_divider(ignored, length)
    checks = divn.carry_checks(clock, fb_rise, fb_fall, schedule, schedule.times("preset")[0])
    assert divn.carry_errors(checks) >= 1
    _, _, checks = carry_sweep(9, carry_late=True)
    assert divn.carry_errors(checks) >= 1


def test_carry_errors_by_level():
    print("steady carry sets the length, a changing one allows two")
    assert divn.carry_errors([(0, 1, 4, 5, 1.1, 1, 0.0), (1, 2, 4, 4, 1.1, 0, 0.0)]) == 0
    assert divn.carry_errors([(0, 1, 4, 4, 1.1, 1, 0.0)]) == 1
    assert divn.carry_errors([(0, 1, 4, 4, 1.1, None, 0.1), (1, 2, 4, 5, 1.1, None, 0.1)]) == 0
    assert divn.carry_errors([(0, 1, 4, 6, 1.1, None, 0.1), (1, 2, 4, 3, 1.1, None, 0.1)]) == 2
    assert divn.carry_errors([(0, 1, 4, 5, 0.9, None, 0.1)]) == 1


def test_divn_decks_open_with_their_corner_and_run_to_the_marker():
    print("deck files")
    for name in ("divn_divider", "divn_counter"):
        lines = spice.Deck(name).text().splitlines()
        assert lines[0].startswith("* ") and lines[1] == ".include corner.sp"
        assert "echo RUN_COMPLETE" in lines


def test_divider_deck_sets_clock_schedule_and_run():
    print("divider deck")
    schedule, length = divn.plan_divider(PERIOD, 1)
    text = divn.divider_deck(2.5e9, schedule, length * PERIOD, 0.7, 5e-12, "run.dat").text()
    for line in (".param clk_period=4e-10", ".param clk_edge=6e-11", ".param clk_width=1.4e-10",
                 ".param tstep=5e-12", f".param tstop={length * PERIOD:.6g}",
                 f"Vm0 m0_src 0 pwl({schedule.pwl('m', 0.7, 0)})",
                 f"Vpreset preset_src 0 pwl({schedule.pwl('preset', 0.7)})",
                 f"Vcarry carry_src 0 pwl({schedule.pwl('carry', 0.7)})",
                 "Rm0 m0_src m0 1000", "wrdata run.dat v(clk) v(fb) i(Vdut)"):
        assert line + "\n" in text


def test_counter_deck_sets_enable_and_clear():
    print("counter deck")
    text = divn.counter_deck(2.5e9, (3.34e-9, 1.934e-8), 1.8e-9, 4.134e-8, 0.7, 5e-12,
                             "run.dat").text()
    assert "Vcnt_en cnt_en_src 0 pwl(0 0 3.34e-09 0 3.36e-09 0.7 1.934e-08 0.7 1.936e-08 0)\n" \
        in text
    assert "Vclear clear_src 0 pwl(0 0.7 1.8e-09 0.7 1.82e-09 0)\n" in text
    assert "wrdata run.dat v(clk) v(cnt_en) i(Vdut) v(count11)" in text
