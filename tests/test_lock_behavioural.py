import math

import numpy as np
import pytest

import lock
import measure
import spice

FIT = {"kvco": 1.56e9, "lock_level": 0.333835, "latency": 302e-12, "rise": 20e-12,
       "capacitance": 57.7e-15, "leak": -0.12e-9}


def model_loop(tmp_path, ratio=10):
    """A BehaviouralLoop at tt with a fit, without a signoff run folder."""
    loop = object.__new__(lock.BehaviouralLoop)
    loop.folder, loop.ratio, loop.target = tmp_path, ratio, ratio * lock.FREF
    loop.vdd, loop.cscale, loop.rscale = 0.7, 1.0, 1.0
    loop.corner, loop.step, loop.start_state = "tt", 100e-12, ""
    loop.fit = dict(FIT)
    loop.filter_parts = {"r1": 8e3, "c1": 15e-12, "c2": 0.5e-12}
    (tmp_path / spice.CORNER_FILE).write_text("* corner\n")
    return loop


def model_fb(line, time, delayed=0.0, vdd=0.7):
    """fb of a Bfb line at the given times and delayed phase."""
    expression = line.split("v=", 1)[1]
    expression = expression.replace("v(vdd,vss)", repr(vdd)).replace("v(delayed)", repr(delayed))
    return eval(expression, {"tanh": np.tanh, "sin": np.sin, "time": time})


# netlist

def test_the_model_takes_the_place_of_the_ring_and_dividers():
    core = lock.behavioural_core()
    lines = core.splitlines()
    header = next(line for line in lines if line.startswith(f".subckt {lock.BEHAVIOURAL_CORE} "))
    assert header.split()[2:] == ["ref", "en", "pfd_en", "trim4", "trim3", "trim2", "trim1",
                                  "trim0", "preset", "vsel1", "vsel0", "fb", "vdd", "vss"]
    names = [line.split()[0] for line in lines if line.startswith("x")]
    assert names == ["xbias", "xpfd", "xcp", "xfilter", "xosc", "xbbpd"]
    assert "xosc vctrl fb vdd vss ring_divider" in lines
    assert "xbbpd ref fb vdd vss bbpd_inputs" in lines
    # wire loads stay on the nets left, and on none of the ring's or dividers'
    loads = {line.split()[1] for line in lines if line.startswith("cw")}
    assert loads == {"nbias", "vset", "up", "upb", "dn", "dnb", "vc1", "vctrl", "fb"}


def test_the_behavioural_deck_holds_the_core_built_from_the_cells(tmp_path):
    core = lock.behavioural_core()
    lock.check_core_deck(core, lock.BEHAVIOURAL_DECK, name=lock.BEHAVIOURAL_CORE,
                         first="bbpd_inputs")
    text = (spice.DECKS / f"{lock.BEHAVIOURAL_DECK}.sp").read_text()
    (tmp_path / "stale.sp").write_text(text.replace("cw8 vctrl vss {cwire}\n", "", 1))
    with pytest.raises(spice.SimulationError, match="--core-netlist"):
        lock.check_core_deck(core, "stale", tmp_path, name=lock.BEHAVIOURAL_CORE,
                             first="bbpd_inputs")


def test_a_core_that_the_model_cannot_replace_is_refused():
    text = (spice.ROOT / "cells/pll_core.sp").read_text()
    with pytest.raises(measure.MeasureError, match="xdivn"):
        lock.core_with_model(text.replace("xdivn ", "xdivider ", 1))
    # a kept block that reads the half-rate clock would be left without it
    with pytest.raises(measure.MeasureError, match="half"):
        lock.core_with_model(text.replace("xfilter vctrl vc1 vss", "xfilter vctrl half vss", 1))
    with pytest.raises(measure.MeasureError):
        lock.core_with_model("* empty\n")


# model parameters

def test_the_model_lines_carry_the_fit():
    lines = lock.model_lines(FIT, 10)
    assert lines["Bphase"] == "Bphase vss theta i=1560000000*(v(vctrl)-0.333835)"
    assert lines["Tlatency"] == "Tlatency sent vss delayed vss z0=1k td=3.02e-10"
    assert lines["Cring"] == "Cring vctrl vss 5.77e-14"
    assert lines["Iring"] == "Iring vctrl vss -1.2e-10"
    assert "v(delayed)/10)" in lines["Bfb"]
    assert lock.model_sharpness(20e-12) == pytest.approx(69.94, abs=0.01)


def test_the_model_fb_rises_in_the_fitted_time_at_the_origin():
    line = lock.model_lines(FIT, 10)["Bfb"]
    time = lock.FB_ORIGIN + np.arange(-100e-12, 100e-12, 0.01e-12)
    fb = model_fb(line, time)
    rise = measure.crossings(time, fb, 0.63, "rise")[0] - measure.crossings(time, fb, 0.07, "rise")[0]
    assert rise == pytest.approx(20e-12, rel=0.01)
    assert measure.crossings(time, fb, 0.35, "rise")[0] == pytest.approx(lock.FB_ORIGIN, abs=1e-15)
    # a tenth of a ring cycle of delayed phase moves the edge a tenth of a ring period earlier
    later = model_fb(line, time, delayed=0.1)
    shift = measure.crossings(time, later, 0.35, "rise")[0] - lock.FB_ORIGIN
    assert shift == pytest.approx(-0.1 / (10 * lock.FREF), rel=1e-6)


def test_a_garbled_fit_is_refused():
    for key, value in (("kvco", -1.5e9), ("latency", 0.0), ("rise", float("nan")),
                       ("capacitance", -1e-15), ("rise", 1e-9)):
        with pytest.raises(measure.MeasureError):
            lock.model_lines(dict(FIT, **{key: value}), 10)
    with pytest.raises(measure.MeasureError, match="latency"):
        lock.model_lines({key: value for key, value in FIT.items() if key != "latency"}, 10)


def test_the_converter_rise_comes_from_its_run(tmp_path):
    time = np.arange(0, 4e-9, 0.5e-12)
    out = np.zeros_like(time)
    for start in (1e-9, 3e-9):
        out += 0.7 * np.clip((time - start) / 25e-12, 0, 1) * (time < start + 1e-9)
    table = "time v(clk) v(out)\n" + "\n".join(f"{t:.6e} 0 {v:.6e}" for t, v in zip(time, out))
    (tmp_path / "transfer_01.dat").write_text(table + "\n")
    assert lock.converter_rise(tmp_path, 0.7) == pytest.approx(0.8 * 25e-12, rel=0.02)
    with pytest.raises(measure.MeasureError):
        lock.converter_rise(tmp_path / "none", 0.7)


def test_cycle_charge_sees_a_step_through_the_kicks():
    # irregular steps, a kick of zero mean in every 200 ps cycle and a 1 fC step at 3 ns
    steps = np.random.default_rng(3).uniform(0.3e-12, 1.5e-12, 8000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < 6e-9]
    kicks = 2e-3 * np.sin(2 * np.pi * time / 200e-12)
    step = 1e-15 / (30e-12 * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((time - 3e-9) / 30e-12) ** 2)
    edges = np.arange(0.5e-9, 5.9e-9, 200e-12)
    means = lock.cycle_charge(time, kicks + step, edges)
    assert means.size == edges.size - 1
    before, after = means[edges[1:] < 2.8e-9], means[edges[:-1] > 3.2e-9]
    assert np.ptp(before) < 0.01e-15 and np.ptp(after) < 0.01e-15
    assert after.mean() - before.mean() == pytest.approx(1e-15, rel=0.01)
    with pytest.raises(measure.MeasureError):
        lock.cycle_charge(time, kicks, np.array([1e-9, 7e-9]))
    with pytest.raises(measure.MeasureError):
        lock.cycle_charge(time, kicks, np.array([2e-9, 1e-9]))
    kicks[100] = np.nan
    with pytest.raises(measure.MeasureError):
        lock.cycle_charge(time, kicks, edges)


class SyntheticRing:
    """A bench whose ring runs at 2.5 GHz, loads vctrl with 60 fF and kicks it every cycle."""

    def __init__(self, folder, capacitance=60e-15, leak=-0.1e-9):
        self.folder, self.vdd = folder, 0.7
        self.capacitance, self.leak = capacitance, leak

    def transient(self, name, deck, stop, step, vectors):
        line = next(line for line in deck.lines if line.startswith("vctrl "))
        points = np.array([float(value) for value in line.split("pwl(")[1].rstrip(")").split()])
        time = np.arange(0, stop, 0.7e-12)
        vctrl = np.interp(time, points[0::2], points[1::2])
        phase = time * 2.5e9
        outp = 0.35 - 0.35 * np.cos(2 * np.pi * phase)
        # kicks of 1.3 fC, four times the charge of the step
        kicks = 20e-6 * np.sin(2 * np.pi * phase) + 10e-6 * np.cos(6 * np.pi * phase)
        drawn = self.capacitance * np.gradient(vctrl, time) + self.leak
        return {"time": time, "v(outp)": outp, "i(vctrl)": -(drawn + kicks)}


def test_ring_load_reads_the_capacitance_through_the_kicks(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.Deck, "run", lambda deck, folder, name: "i(vctrl) = 1e-10\n")
    bench = SyntheticRing(tmp_path)
    capacitance, leak = lock.ring_load(bench, 62, 0.477, 2.5e9)
    assert leak == pytest.approx(-1e-10)
    assert capacitance == pytest.approx(60e-15, rel=0.01)
    bench.capacitance = 20e-15
    assert lock.ring_load(bench, 62, 0.477, 2.5e9)[0] == pytest.approx(20e-15, rel=0.02)
    # a ring that stops gives no cycles to average over
    monkeypatch.setattr(SyntheticRing, "transient", lambda self, *args: {
        "time": np.linspace(0, 8e-9, 8001), "v(outp)": np.zeros(8001), "i(vctrl)": np.zeros(8001)})
    with pytest.raises(measure.MeasureError, match="ring edges"):
        lock.ring_load(bench, 62, 0.477, 2.5e9)


# decks

def test_the_behavioural_deck_writes_fit_preset_and_timing(tmp_path):
    loop = model_loop(tmp_path)
    loop.start_state = ".ic v(xcore.nbias)=0.380371"
    text = loop.core_deck("lock", 62, 10, 0.3339031, 1.9e-07, 8.9401e-09, 8.4501e-09,
                          "v(ref) v(fb)").text()
    for line in list(lock.model_lines(FIT, 10).values()) + [
            "v_trim3 trim3 0 0.7", "v_trim0 trim0 0 0.0",
            "vref_source ref_source 0 pulse(0 {vdd} 8.9301e-09 20p 20p 1.98e-09 4e-09)",
            "vpfd_en pfd_en 0 pwl(0 0 8.4501e-09 0 8.4701e-09 {vdd})",
            ".ic v(xcore.nbias)=0.380371",
            ".ic v(vdd)=0.7 v(bias_en)=0.7 v(trim0)=0.0 v(trim1)=0.7 v(trim2)=0.0 v(trim3)=0.7 "
            "v(trim4)=0.0",
            ".ic v(xcore.vctrl)=0.333903 v(xcore.vc1)=0.333903 v(xcore.xosc.theta)=0",
            ".tran 1p 1.9e-07 0 1e-10 uic", "wrdata lock.dat v(ref) v(fb)"]:
        assert line + "\n" in text
    assert text.count("\n.ic ") == 3 and "xcore.outp" not in text and "v_band" not in text
    # the open-loop run holds the reference and the PFD off
    text = loop.core_deck("open", 62, 10, 0.333903, 2.48e-08, vectors="v(fb)").text()
    assert "vref_source ref_source 0 0\n" in text and "vpfd_en pfd_en 0 0\n" in text
    # no deck is written before the model is fitted
    loop.fit = None
    with pytest.raises(measure.MeasureError, match="fitted"):
        loop.core_deck("open", 62, 10, 0.333903, 2.48e-08)


def guard_times(line):
    values = line.split("pwl(", 1)[1].rstrip(")").split()
    return np.array([float(value) for value in values[0::2]])


def test_guard_windows_hold_breakpoints_about_each_edge():
    times = guard_times("pwl(" + lock.guard_points([1e-9], [3e-9], 5e-9) + ")")
    assert times[0] == 0
    rise, fall = times[(times > 0) & (times < 2e-9)], times[times > 2e-9]
    assert rise[0] == pytest.approx(0.94e-9) and rise[-1] == pytest.approx(1.216e-9)
    assert fall[0] == pytest.approx(2.96e-9) and fall[-1] == pytest.approx(3.112e-9)
    # 6 ps apart to 120 ps after the edge, then 12 ps
    assert np.diff(rise[:31]) == pytest.approx(np.full(30, 6e-12))
    assert np.diff(rise[30:]) == pytest.approx(np.full(rise.size - 31, 12e-12))
    # overlapping windows merge, and the points alternate so each is a corner
    times = guard_times("pwl(" + lock.guard_points([1e-9, 1.05e-9], [], 2e-9) + ")")
    assert np.all(np.diff(times) > 3e-12) and times[-1] == pytest.approx(1.266e-9, abs=3e-12)
    levels = lock.guard_points([1e-9], [], 2e-9).split()[1::2]
    assert levels[:4] == ["0", "1", "0", "1"]
    with pytest.raises(measure.MeasureError):
        lock.guard_points([5e-9], [], 1e-9)


def test_the_deck_guards_the_reference_and_fb_edges(tmp_path):
    loop = model_loop(tmp_path)
    ref_start = 8.9401e-09
    stop = ref_start + 30 * lock.TREF
    text = loop.core_deck("lock", 62, 10, 0.333903, stop, ref_start, 8.4501e-09).text()
    line = next(line for line in text.splitlines() if line.startswith("vguard "))
    times = guard_times(line)
    for edge in (lock.FB_ORIGIN, lock.FB_ORIGIN + 2e-9, ref_start, ref_start + 20e-9,
                 ref_start + 29.5 * lock.TREF):
        near = times[np.abs(times - edge) < 40e-12]
        assert near.size >= 10 and np.max(np.diff(near)) < 6.5e-12
    # fb's edges at zero phase are guarded while the starting error is pulled in
    late = lock.FB_ORIGIN + 25 * lock.TREF
    assert np.any(np.abs(times - (lock.FB_ORIGIN + 10 * lock.TREF)) < 1e-12)
    assert not np.any((times > late + 170e-12) & (times < late + 215e-12))
    assert np.any((times > late + 100e-12) & (times < late + 140e-12))
    assert times[-1] < stop
    # the open-loop run guards fb alone
    text = loop.core_deck("open", 62, 10, 0.333903, 1.68e-08).text()
    line = next(line for line in text.splitlines() if line.startswith("vguard "))
    offsets = (guard_times(line)[1:] - lock.FB_ORIGIN + 200e-12) % 2e-9 - 200e-12
    assert np.all((offsets >= -60.1e-12) & (offsets <= 216.1e-12))


def test_the_behavioural_deck_runs_by_hand():
    lines = spice.Deck(lock.BEHAVIOURAL_DECK).lines
    assert lines[0].startswith("* ") and lines[1] == ".include corner.sp"
    assert "echo RUN_COMPLETE" in lines and lines[-1] == ".end"
    for key in list(lock.model_lines(FIT, 10)) + ["vref_source", "vpfd_en", "vguard", ".ic",
                                                  ".tran"]:
        assert sum(line.split()[:1] == [key] for line in lines) == 1


def test_the_preset_edge_moves_from_the_model_latency(tmp_path, monkeypatch):
    loop = model_loop(tmp_path)
    run = {"first_fb": 9.0e-9, "frequency": 249.99e6, "during": 0.3337, "shift": -0.1e-3,
           "average": 2.4999e9, "origin": FIT["latency"]}
    monkeypatch.setattr(loop, "bias_state", lambda trim, vctrl: "")
    monkeypatch.setattr(loop, "open_loop", lambda name, band, trim, vctrl: run)
    measured = {"band": 62, "trim": 10, "kvco": FIT["kvco"], "lock_level": FIT["lock_level"]}
    preset = loop.find_preset(measured)
    step = FIT["kvco"] * (preset["vctrl"] - FIT["lock_level"])
    assert preset["vctrl"] == pytest.approx(0.3337 + (2.5e9 - 2.4999e9) / FIT["kvco"] + 0.1e-3)
    assert preset["first_fb"] - FIT["latency"] == pytest.approx(
        (9.0e-9 - FIT["latency"]) * 2.4999e9 / (2.4999e9 + step), rel=1e-12)


def lock_table(ratio=10, cycles=30, start=50e-12):
    """ref, fb, vctrl, up and dn of a loop that settles, on a 1 ps grid."""
    time = np.arange(0, (cycles + 2) * 4e-9, 1e-12)
    ref_edges = 1e-9 + np.arange(cycles + 1) * 4e-9
    fb_edges = ref_edges + start * np.exp(-np.arange(cycles + 1) / 4.0)
    table = {"time": time}
    for name, edges in (("v(ref)", ref_edges), ("v(fb)", fb_edges)):
        phase = np.interp(time, np.concatenate(([0], edges)), np.arange(-1, cycles + 1),
                          right=np.nan)
        phase = np.where(np.isnan(phase), cycles + (time - edges[-1]) / 4e-9, phase)
        table[name] = np.where((phase % 1) < 0.5, 0.7, 0.0)
    up = np.zeros_like(time)
    down = np.zeros_like(time)
    for edge in ref_edges:
        up[(time >= edge) & (time < edge + 90e-12)] = 0.7
        down[(time >= edge + 50e-12) & (time < edge + 90e-12)] = 0.7
    table["v(xcore.vctrl)"] = 0.3339 + 0.1e-3 * np.sin(2 * np.pi * lock.FREF * time)
    table["v(xcore.up)"], table["v(xcore.dn)"] = up, down
    return table, ref_edges[0]


def test_lock_results_leave_the_count_to_the_transistor_bench(tmp_path):
    loop = model_loop(tmp_path)
    table, ref_start = lock_table()
    preset = {"gain": FIT["kvco"]}
    results = lock.lock_results(loop, preset, table, ref_start, 30)
    assert results["miscount"] is None
    assert results["errors"][0] == pytest.approx(50e-12, abs=1e-12)
    assert results["reset"] == pytest.approx(40e-12, abs=2e-12)
    assert results["ripple"] == pytest.approx(0.1e-3, rel=0.02)
