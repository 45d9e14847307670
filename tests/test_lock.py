import numpy as np
import pytest

import dtc
import lock
import measure
import rnm
import spice


def test_band_bits_are_msb_first():
    assert lock.band_bits(1) == [0, 0, 0, 0, 0, 0, 1]
    assert lock.band_bits(64) == [1, 0, 0, 0, 0, 0, 0]
    assert lock.band_bits(127) == [1] * 7


def test_settle_time_finds_the_last_excursion():
    times = np.arange(30) * 4e-9
    errors = np.concatenate([np.linspace(50e-12, 3e-12, 15), np.full(15, 0.2e-12)])
    settled = lock.settle_time(times, errors, 1e-12)
    assert settled == pytest.approx(times[15])
    # a late excursion moves it
    errors[20] = 5e-12
    assert lock.settle_time(times, errors, 1e-12) == pytest.approx(times[21])


def test_settle_time_refuses_an_unsettled_run():
    times = np.arange(30) * 4e-9
    errors = np.zeros(30)
    errors[-1] = 20e-12
    with pytest.raises(measure.MeasureError):
        lock.settle_time(times, errors, 1e-12)
    with pytest.raises(measure.MeasureError):
        lock.settle_time(times[:5], errors[:5], 1e-12)


# lock judgement

def settling(start, final, cycles=75, tau=4.0):
    return final + (start - final) * np.exp(-np.arange(cycles) / tau)


def test_a_flat_trajectory_fails():
    errors = np.full(75, 50e-12)
    assert lock.pull_in(errors) == pytest.approx(0.0)
    with pytest.raises(measure.MeasureError, match="did not act"):
        lock.judge_lock(errors)


def test_settling_to_ten_picoseconds_passes():
    errors = settling(50e-12, 10e-12)
    share, margin = lock.judge_lock(errors)
    assert share == pytest.approx(0.8, abs=1e-6)
    # 40 ps decays below 1 ps after ln(40) / 0.25 = 14.8 cycles
    assert lock.settle_index(errors) == 15
    assert margin == 75 - 10 - 15


def test_pull_in_keeps_its_sign():
    assert lock.pull_in(settling(-50e-12, -10e-12)) == pytest.approx(0.8, abs=1e-6)
    assert lock.pull_in(settling(50e-12, -10e-12)) == pytest.approx(1.2, abs=1e-6)
    # moving away from zero is negative
    assert lock.pull_in(settling(50e-12, 60e-12)) == pytest.approx(-0.2, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        lock.judge_lock(settling(50e-12, 60e-12))


def test_settling_inside_the_last_ten_fails():
    errors = np.concatenate([np.linspace(50e-12, 5e-12, 63), np.full(12, 0.0)])
    assert lock.settle_index(errors) == 63
    assert lock.settle_margin(errors) == 75 - 10 - 63
    with pytest.raises(measure.MeasureError, match="run longer"):
        lock.judge_lock(errors)
    # five cycles of margin is just enough
    errors = np.concatenate([np.linspace(50e-12, 5e-12, 60), np.full(15, 0.0)])
    assert lock.settle_margin(errors) == 5
    lock.judge_lock(errors)


def test_lock_measurements_refuse_garbled_input():
    with pytest.raises(measure.MeasureError):
        lock.pull_in(np.full(8, 50e-12))
    errors = settling(50e-12, 0.0)
    errors[30] = np.nan
    with pytest.raises(measure.MeasureError):
        lock.judge_lock(errors)
    with pytest.raises(measure.MeasureError):
        lock.pull_in(np.zeros(20))


def test_model_error_is_a_share_of_the_largest_measured_error():
    measured = np.array([50e-12, 20e-12, -5e-12, 0.0])
    model = np.array([50e-12, 25e-12, -4e-12, 1e-12])
    assert lock.model_error(measured, model) == pytest.approx(0.1)
    assert lock.model_error(-measured, -model) == pytest.approx(0.1)
    with pytest.raises(measure.MeasureError):
        lock.model_error(measured, model[:3])
    with pytest.raises(measure.MeasureError):
        lock.model_error(measured, np.array([50e-12, np.nan, 0.0, 0.0]))


# preset and model

def test_model_band_passes_the_lock_point_with_the_local_gain():
    low, high = lock.model_band(5e9, 0.345, 3.3e9, 0.7)
    assert low == pytest.approx(5e9 + 3.3e9 * (0.252 - 0.345))
    assert high == pytest.approx(5e9 + 3.3e9 * (0.448 - 0.345))
    assert (high - low) / (0.448 - 0.252) == pytest.approx(3.3e9)
    for level, gain in ((0.345, 0.0), (0.345, -3e9), (float("nan"), 3e9)):
        with pytest.raises(measure.MeasureError):
            lock.model_band(5e9, level, gain, 0.7)


def test_scaled_pump_scales_the_currents_alone():
    values = {"cp_up_lsb": 3.3e-6, "cp_dn_lsb": 3.2e-6, "r1": 8e3}
    scaled, codes = lock.scaled_pump(values, {10: (33e-6, 32e-6), 31: (100e-6, 99e-6)}, 1.25)
    assert scaled == {"cp_up_lsb": pytest.approx(4.125e-6), "cp_dn_lsb": pytest.approx(4e-6),
                      "r1": 8e3}
    assert codes[10] == pytest.approx((41.25e-6, 40e-6))
    assert codes[31] == pytest.approx((125e-6, 123.75e-6))
    assert values["cp_up_lsb"] == 3.3e-6


# netlists

def test_gated_counter_keeps_the_clock_gate_alone():
    text = (spice.ROOT / "cells/cal_counter.sp").read_text()
    subckt, kept, dropped = lock.gated_counter(text)
    assert subckt.splitlines()[0] == ".subckt cal_counter_gate clk cnt_en clear vdd vss"
    assert kept == 10 and dropped == 204
    assert "master" not in subckt and "count0" not in subckt
    # the half-rate clock still sees both of its gates
    loads = [line for line in subckt.splitlines()[1:] if " clk " in f" {line} "]
    assert len(loads) == 2


def test_gated_counter_refuses_a_garbled_cell():
    with pytest.raises(measure.MeasureError):
        lock.gated_counter("* empty\n")
    with pytest.raises(measure.MeasureError):
        lock.gated_counter(".subckt cal_counter clk cnt_en clear vdd vss\nN1 a clk vss vss nmos_lvt\n.ends\n")


def test_core_without_stages_drops_the_count_pins():
    text = (spice.ROOT / "cells/pll_core.sp").read_text()
    core, ports = lock.core_without_stages(text)
    assert not any(port.startswith("count") for port in ports)
    assert ports[:3] == ["ref", "en", "pfd_en"]
    assert "xcounter half cnt_en clear vdd vss cal_counter_gate" in core
    assert core.splitlines()[0].startswith(".subckt pll_core_lock ")


def test_core_without_stages_holds_the_converter_code_at_the_inputs():
    text = (spice.ROOT / "cells/pll_core.sp").read_text()
    core, ports = lock.core_without_stages(text)
    converter = next(line for line in core.splitlines() if line.startswith("xdtc "))
    assert converter.split()[-1] == "dtc_core"
    assert converter.split()[1:15] == ["fbn", "half", "dsel"] + [f"dcode{bit}" for bit in
                                                                  range(9, -1, -1)] + ["fb"]
    assert {"dsel", "carry", "early"} <= set(ports)
    kept, _ = lock.core_without_stages(text, "pll_core_frac", keep_register=True)
    assert any(line.startswith("xdtc ") and line.endswith(" fb preset fb vdd vss dtc")
               for line in kept.splitlines())
    assert kept.splitlines()[-1] == ".ends pll_core_frac"


CODE_NODES = " ".join(f"c{bit}" for bit in range(9, -1, -1))


def test_converter_without_register_leaves_out_load_and_preset():
    line = f"xdtc fbn half dsel {CODE_NODES} fb preset fb vdd vss dtc"
    core = f"xdtc fbn half dsel {CODE_NODES} fb vdd vss dtc_core"
    assert lock.converter_without_register(line) == core


def test_converter_without_register_refuses_a_split_load():
    with pytest.raises(measure.MeasureError, match="own output"):
        lock.converter_without_register(
            f"xdtc fbn half dsel {CODE_NODES} load preset fb vdd vss dtc")


def test_converter_without_register_refuses_a_preset_on_the_output():
    with pytest.raises(measure.MeasureError, match="preset"):
        lock.converter_without_register(f"xdtc fbn half dsel {CODE_NODES} fb fb fb vdd vss dtc")


def test_converter_without_register_refuses_other_node_counts():
    for line in (f"xdtc fbn half dsel {CODE_NODES} fb fb vdd vss dtc",
                 f"xdtc fbn half dsel {CODE_NODES} fb preset fb vdd vss extra dtc"):
        with pytest.raises(measure.MeasureError, match="18 expected"):
            lock.converter_without_register(line)
    with pytest.raises(measure.MeasureError):
        lock.converter_without_register(
            f"xdtc fbn half dsel {CODE_NODES} fb preset fb vdd vss dtc_core")


# block timings

def test_reset_pulse_takes_the_overlap():
    time = np.arange(0, 40e-9, 1e-12)
    up = np.zeros_like(time)
    down = np.zeros_like(time)
    for edge in np.arange(1e-9, 40e-9, 4e-9):
        up[(time >= edge) & (time < edge + 50e-12)] = 0.7
        down[(time >= edge + 10e-12) & (time < edge + 50e-12)] = 0.7
    assert lock.reset_pulse(time, up, down, 0.35, 0.0) == pytest.approx(40e-12, abs=2e-12)
    assert lock.reset_pulse(time, down, up, 0.35, 0.0) == pytest.approx(40e-12, abs=2e-12)
    with pytest.raises(measure.MeasureError):
        lock.reset_pulse(time, up, np.zeros_like(time), 0.35, 0.0)


# loop spur

def ripple_case(amplitude, drift=0.0, harmonic=0.0, cycles=40):
    """Irregular time steps with a sine at the reference on a ramp, and the reference edges."""
    steps = np.random.default_rng(7).uniform(0.8e-12, 2.5e-12, int(cycles * 4e-9 / 0.8e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= cycles * 4e-9 + 1e-9]
    vctrl = (0.35 + drift * time + amplitude * np.sin(2 * np.pi * lock.FREF * time + 0.6)
             + harmonic * np.cos(4 * np.pi * lock.FREF * time))
    edges = 0.3e-9 + np.arange(cycles) / lock.FREF
    return time, vctrl, edges


def test_loop_spur_of_a_sine_on_a_drift():
    # 0.4 mV at the reference through 4.6 GHz/V is 20 log10(4.6e9 * 0.4e-3 / 5e8) = -48.68 dBc
    expected = 20 * np.log10(4.6e9 * 0.4e-3 / (2 * lock.FREF))
    time, vctrl, edges = ripple_case(0.4e-3, drift=2e3 * 1e-3, harmonic=0.2e-3)
    ripple, spur = lock.loop_spur(time, vctrl, edges, 4.6e9)
    assert ripple == pytest.approx(0.4e-3, rel=0.01)
    assert spur == pytest.approx(expected, abs=0.1)
    assert spur == pytest.approx(-48.68, abs=0.01)


def test_loop_spur_ignores_drift_alone():
    time, vctrl, edges = ripple_case(0.0, drift=-5e3 * 1e-3)
    _, spur = lock.loop_spur(time, vctrl, edges, 4.6e9)
    assert spur < -100


def test_loop_spur_refuses_short_or_broken_data():
    time, vctrl, edges = ripple_case(0.4e-3, cycles=8)
    with pytest.raises(measure.MeasureError):
        lock.loop_spur(time, vctrl, edges, 4.6e9)
    time, vctrl, edges = ripple_case(0.4e-3)
    vctrl[len(vctrl) // 2] = np.nan
    with pytest.raises(measure.MeasureError):
        lock.loop_spur(time, vctrl, edges, 4.6e9)
    with pytest.raises(measure.MeasureError):
        lock.loop_spur(time, vctrl, edges[:1], 4.6e9)


# preset offset

def test_preset_offset_must_be_a_number():
    lock.check_offset(3e-3)
    lock.check_offset(0.0)
    for value in (float("nan"), float("inf")):
        with pytest.raises(measure.MeasureError):
            lock.check_offset(value)


# decks

CI_STATE = {"nbias": 0.380371, "vset": 0.35, "xbias.ampdiode": 0.397423, "xcp.upx": 0.665499}


def deck_loop(tmp_path, ratio=20):
    """A Loop at tt without a signoff run folder."""
    loop = object.__new__(lock.Loop)
    loop.folder, loop.ratio, loop.target = tmp_path, ratio, ratio * lock.FREF
    loop.vdd, loop.cscale, loop.rscale = 0.7, 1.0, 1.0
    loop.corner, loop.step, loop.runs, loop.start_state = "tt", 2.5e-12, 0, ""
    (tmp_path / spice.CORNER_FILE).write_text("* corner\n")
    return loop


def test_core_deck_holds_the_reduced_core(tmp_path):
    core, kept, dropped = lock.reduced_core()
    assert (kept, dropped) == (10, 204)
    lock.check_core_deck(core)
    # a copy that no longer matches the cells stops the bench
    text = (spice.DECKS / f"{lock.CORE_DECK}.sp").read_text()
    (tmp_path / "stale.sp").write_text(text.replace("nfin=2", "nfin=3", 1))
    with pytest.raises(spice.SimulationError, match="--core-netlist"):
        lock.check_core_deck(core, "stale", tmp_path)


def test_every_deck_runs_by_hand():
    for name in (lock.CORE_DECK, lock.BIAS_DECK):
        lines = spice.Deck(name).lines
        assert lines[0].startswith("* ") and lines[1] == ".include corner.sp"
        assert "echo RUN_COMPLETE" in lines and lines[-1] == ".end"


def test_bias_state_reads_the_operating_point(tmp_path, monkeypatch):
    loop = deck_loop(tmp_path)
    log = "\n".join(f"{node} = {value}" for node, value in CI_STATE.items()) + "\nv(vdd) = 0.7\n"
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: log)
    state = loop.bias_state(10, 0.344814)
    assert state.splitlines() == [
        ".ic v(xcore.nbias)=0.380371", ".ic v(xcore.vset)=0.35",
        ".ic v(xcore.xbias.ampdiode)=0.397423", ".ic v(xcore.xcp.upx)=0.665499",
        ".ic v(xcore.up)=0", ".ic v(xcore.upb)=0.7", ".ic v(xcore.dn)=0", ".ic v(xcore.dnb)=0.7"]
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "v(vdd) = 0.7\n")
    with pytest.raises(measure.MeasureError):
        loop.bias_state(10, 0.344814)


def test_core_deck_writes_preset_and_timing(tmp_path, monkeypatch):
    loop = deck_loop(tmp_path, ratio=10)
    loop.start_state = ".ic v(xcore.nbias)=0.380371"
    prefixes = []

    def reference(folder, prefix):
        prefixes.append(prefix)
        return f".ic v({prefix}.xsource.gate)=0.44"
    monkeypatch.setattr(dtc, "reference_ic", reference)
    text = loop.core_deck("lock", 63, 9, 0.3483631, 3.22e-07, 1.97751e-08, 1.92751e-08,
                          "v(ref) v(fb)").text()
    for line in ("v_band6 band6 0 0.0", "v_band5 band5 0 0.7", "v_band0 band0 0 0.7",
                 "v_trim3 trim3 0 0.7", "v_trim1 trim1 0 0.0", "v_m3 m3 0 0.0", "v_m2 m2 0 0.7",
                 "vref_source ref_source 0 pulse(0 {vdd} 1.97651e-08 20p 20p 1.98e-09 4e-09)",
                 "vpfd_en pfd_en 0 pwl(0 0 1.92751e-08 0 1.92951e-08 {vdd})",
                 ".ic v(xcore.nbias)=0.380371",
                 ".ic v(xcore.vctrl)=0.348363 v(xcore.vc1)=0.348363 v(xcore.outp)=0 v(xcore.outn)=0.7",
                 ".ic v(xcore.xdtc.xsource.gate)=0.44",
                 ".tran 1p 3.22e-07 0 2.5e-12 uic", "save v(ref) v(fb)",
                 "wrdata lock.dat v(ref) v(fb)"):
        assert line + "\n" in text
    assert text.count("\n.ic ") == 4
    # the kick's offsets move vctrl's and vc1's initial values alone
    loop.kick = (-12.1e-3, 0.06e-3)
    text = loop.core_deck("lock", 63, 9, 0.3483631, 3.22e-07, 1.97751e-08, 1.92751e-08,
                          "v(ref) v(fb)").text()
    assert (".ic v(xcore.vctrl)=0.336263 v(xcore.vc1)=0.348423 v(xcore.outp)=0 "
            "v(xcore.outn)=0.7\n") in text
    # with the register kept, the converter's core sits one level deeper
    loop.keep_register = True
    loop.start_levels(63, 9, 0.3483631)
    assert prefixes[-1] == "xcore.xdtc.xcore"
    # the open-loop run holds the reference and the PFD off
    text = loop.core_deck("open", 63, 9, 0.348363, 2.48e-08).text()
    assert "vref_source ref_source 0 0\n" in text and "vpfd_en pfd_en 0 0\n" in text
    assert "wrdata open.dat v(fb) v(xcore.outp)\n" in text


def test_bias_deck_takes_trim_and_vctrl(tmp_path, monkeypatch):
    loop = deck_loop(tmp_path)
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        return "xbias.ampdiode = 0.4\n"
    monkeypatch.setattr(spice, "run", run)
    loop.bias_state(10, 0.3448141)
    assert "v_trim3 trim3 0 0.7\n" in decks[0] and "v_trim0 trim0 0 0\n" in decks[0]
    assert "v_vctrl vctrl 0 0.344814\n" in decks[0]


def test_segmented_core_deck_loads_without_running(tmp_path, monkeypatch):
    loop = deck_loop(tmp_path, ratio=10)
    monkeypatch.setattr(dtc, "reference_ic", lambda folder, prefix: ".ic v(x)=0")
    text = loop.core_deck("lock", 63, 9, 0.3483631, 6.2e-07, 1.97751e-08, 1.92751e-08,
                          "v(ref) v(fb)", segmented=True).text()
    lines = text.splitlines()
    assert "run" not in lines and "echo DECK_LOADED" in lines
    assert not any(line.startswith("wrdata") for line in lines)
    assert ".tran 1p 6.2e-07 0 2.5e-12 uic" in lines and "save v(ref) v(fb)" in lines


# start-up

def test_interval_mean_of_whole_periods_and_a_ramp():
    time = np.linspace(0, 4e-9, 4001)
    wave = 0.33 + 0.2 * np.sin(2 * np.pi * 2.5e9 * time)
    assert lock.interval_mean(time, wave, 0.4e-9, 2.0e-9) == pytest.approx(0.33, abs=1e-6)
    ramp = 0.1 + 1e8 * time
    assert lock.interval_mean(time, ramp, 1e-9, 3e-9) == pytest.approx(0.3)
    with pytest.raises(measure.MeasureError):
        lock.interval_mean(time, ramp, 3e-9, 5e-9)
    with pytest.raises(measure.MeasureError):
        lock.interval_mean(time, ramp[:-1], 1e-9, 3e-9)
    ramp[10] = np.nan
    with pytest.raises(measure.MeasureError):
        lock.interval_mean(time, ramp, 1e-9, 3e-9)


def chain_table(stop, settled_after):
    """A chain run: half at 2.5 GHz, gp at 0.5 V until settled_after and 0.33 V after, the
    other nodes on a ripple about their level."""
    time = np.arange(0, stop + 0.5e-12, 1e-12)
    half = np.where(np.sin(2 * np.pi * 2.5e9 * time - 0.3) > 0, 0.7, 0.0)
    ripple = 0.05 * np.sin(2 * np.pi * 5e9 * time)
    table = {"time": time, "v(half)": half}
    for node, level in zip(lock.CHAIN_NODES, (0.66, 0.024, 0.48, 0.481, 0.33, 0.331)):
        table[f"v({node})"] = level + ripple
    table["v(xlevel.gp)"] = np.where(time < settled_after, 0.5, 0.33) + ripple
    return table


class ChainBench:
    """blocks.Bench with a chain run that returns a table in place of ngspice."""

    table = None
    runs = []

    def __init__(self, folder):
        self.folder = folder

    def transient(self, name, deck, stop, step, vectors, start=""):
        ChainBench.runs.append((deck.text(), stop, step, vectors, start))
        return ChainBench.table


def test_chain_state_takes_each_mean_over_the_last_half_rate_periods(tmp_path, monkeypatch):
    loop = deck_loop(tmp_path)
    monkeypatch.setattr(lock.blocks, "Bench", ChainBench)
    ChainBench.runs = []
    ChainBench.table = chain_table(lock.CHAIN_RUN, 12e-9)
    line = loop.chain_state(18, 0.3115)
    assert line.startswith(".ic ")
    levels = dict(item.split("=") for item in line[4:].split())
    assert float(levels["v(xcore.xlevel.gp)"]) == pytest.approx(0.33, abs=2e-4)
    assert float(levels["v(xcore.xring.vdl)"]) == pytest.approx(0.66, abs=2e-4)
    assert float(levels["v(xcore.qn)"]) == pytest.approx(0.481, abs=2e-4)
    assert len(levels) == len(lock.CHAIN_NODES)
    # the ring runs at the preset band and vctrl from the core's own start
    text, stop, step, vectors, start = ChainBench.runs[0]
    assert "vctrl vctrl 0 0.311500\n" in text and "vband4 band4 0 0.7\n" in text
    assert ".ic v(outp)=0 v(outn)=0.7\n" in text
    assert start == " uic" and stop == lock.CHAIN_RUN and step == loop.step
    assert vectors.split()[0] == "v(half)"
    # a level that settles inside the averaged periods moves the mean
    ChainBench.table = chain_table(lock.CHAIN_RUN, lock.CHAIN_RUN - 0.8e-9)
    levels = dict(item.split("=") for item in loop.chain_state(18, 0.3115)[4:].split())
    assert float(levels["v(xcore.xlevel.gp)"]) > 0.36
    # a run too short for the periods fails
    ChainBench.table = chain_table(1.0e-9, 0.5e-9)
    with pytest.raises(measure.MeasureError, match="half-rate edges"):
        loop.chain_state(18, 0.3115)


def kick_run(kick, leak, decks):
    """spice.run in place of ngspice: vctrl jumps by kick and vc1 by a fortieth of it, then
    vctrl loses the share leak of its distance from vc1."""
    def run(deck, folder, name):
        decks.append(deck)
        line = next(line for line in deck.splitlines() if line.startswith(".ic v(xcore.vctrl)="))
        values = dict(item.split("=") for item in line[4:].split())
        vctrl = float(values["v(xcore.vctrl)"]) + kick
        vc1 = float(values["v(xcore.vc1)"]) - kick / 40
        vctrl -= leak * (vctrl - vc1)
        (folder / f"{name}.dat").write_text(
            f"time v(xcore.vctrl) v(xcore.vc1)\n0 {vctrl} {vc1}\n{lock.KICK_RUN} {vctrl} {vc1}\n")
        return "RUN_COMPLETE"
    return run


def test_find_kick_cancels_a_kick_on_vctrl_and_vc1(tmp_path, monkeypatch):
    loop = deck_loop(tmp_path)
    monkeypatch.setattr(dtc, "reference_ic", lambda folder, prefix: ".ic v(x)=0")
    decks = []
    monkeypatch.setattr(spice, "run", kick_run(12e-3, 0.07, decks))
    vctrl = 0.311475
    first, second = loop.find_kick(18, 10, vctrl)
    assert first == pytest.approx(-12e-3, abs=3e-5) and second == pytest.approx(0.3e-3, abs=3e-5)
    assert (first, second) == loop.kick
    assert 2 < len(decks) <= lock.KICK_PASSES
    # every run is the core held open from the start state for the kick run's length
    assert all(f".tran 1p {lock.KICK_RUN:.6g} 0 2.5e-12 uic" in deck for deck in decks)
    assert all("vpfd_en pfd_en 0 0\n" in deck for deck in decks)
    assert ".ic v(xcore.vctrl)=0.311475 v(xcore.vc1)=0.311475" in decks[0]


def test_find_kick_fails_when_the_offsets_do_not_converge(tmp_path, monkeypatch):
    loop = deck_loop(tmp_path)
    monkeypatch.setattr(dtc, "reference_ic", lambda folder, prefix: ".ic v(x)=0")
    # a leak above one makes each correction overshoot further
    monkeypatch.setattr(spice, "run", kick_run(12e-3, 2.2, []))
    with pytest.raises(measure.MeasureError, match="not cancelled"):
        loop.find_kick(18, 10, 0.311475)


# segments

def test_a_run_stops_once_settled_with_its_margin():
    # settles below 1 ps at cycle 15, so 30 cycles leave a margin of 5
    errors = settling(50e-12, 0.0, cycles=31)
    assert lock.next_segment(errors, 30, first=30) is None
    assert lock.next_segment(errors[:28], 27, first=20) == 32


def test_a_trajectory_that_settles_after_the_first_segment_runs_on():
    # a slow tail that settles to 1 ps only near cycle 48
    slow = settling(50e-12, 0.0, cycles=151, tau=12.0)
    assert lock.next_segment(slow[:41], 40) == 45
    assert lock.next_segment(slow[:46], 45) == 50
    stops = [cycles for cycles in range(40, 151, 5)
             if lock.next_segment(slow[:cycles + 1], cycles) is None]
    assert lock.settle_margin(slow[:stops[0] + 1]) >= lock.SETTLE_MARGIN
    assert lock.settle_margin(slow[:stops[0] - 4]) < lock.SETTLE_MARGIN
    assert stops[0] == 55


def test_a_run_that_never_settles_fails_at_the_cap():
    ringing = 20e-12 * np.cos(np.arange(151) * 0.7)
    assert lock.next_segment(ringing[:146], 145) == 150
    with pytest.raises(measure.MeasureError, match="cap"):
        lock.next_segment(ringing, 150)
    with pytest.raises(measure.MeasureError):
        lock.next_segment(ringing[:20], 40)


# model agreement

def linear_loop(gain, start=50e-12, cycles=76, proportional=0.12, integral=0.006):
    """Phase errors of a sampled type-II loop whose loop gain is scaled by gain."""
    errors, frequency = [start], 0.0
    for _ in range(cycles - 1):
        frequency += gain * integral * errors[-1]
        errors.append(errors[-1] - gain * proportional * errors[-1] - frequency)
    return np.array(errors)


def test_a_model_at_three_quarters_of_the_gain_fails_the_row():
    measured = linear_loop(1.0)
    model = linear_loop(0.75)
    gain, offset, residual = lock.fit_gain(measured, lambda g: linear_loop(0.75 * g))
    assert gain == pytest.approx(1 / 0.75, rel=1e-3)
    assert offset == pytest.approx(0.0, abs=1e-15) and residual < 1e-15
    total, trajectory = lock.agreement(measured, model, gain)
    # the trajectory figure alone would pass the 20% row
    assert trajectory < 20
    assert total == pytest.approx(100 / 3, rel=1e-2) and total > 20


def test_the_gain_fit_takes_a_static_offset_apart():
    # a loop that settles to +2 ps instead of 0 takes the step through its own response
    model = linear_loop(1.1)
    measured = 2e-12 + (1 - 2e-12 / 50e-12) * linear_loop(1.0)
    gain, offset, residual = lock.fit_gain(measured, lambda g: linear_loop(1.1 * g))
    assert gain == pytest.approx(1 / 1.1, rel=1e-3)
    assert offset == pytest.approx(2e-12, rel=1e-3)
    assert residual < 1e-15
    assert np.max(np.abs(measured - model)) > 2e-12
    # a high model is fitted below one and a low one above
    assert lock.fit_gain(linear_loop(1.0), lambda g: linear_loop(1.1 * g))[0] < 1
    assert lock.fit_gain(linear_loop(1.0), lambda g: linear_loop(0.9 * g))[0] > 1


def test_the_gain_fit_refuses_bad_trajectories():
    measured = linear_loop(1.0)
    with pytest.raises(measure.MeasureError):
        lock.fit_gain(measured, lambda g: linear_loop(g)[:-1])
    with pytest.raises(measure.MeasureError):
        lock.fit_gain(measured, lambda g: np.full(measured.size, np.nan))
    with pytest.raises(measure.MeasureError):
        lock.fit_gain(np.array([50e-12, np.nan, 1e-12]), linear_loop)
    with pytest.raises(measure.MeasureError):
        lock.fit_gain(np.array([]), linear_loop)
    with pytest.raises(measure.MeasureError):
        lock.fit_gain(np.zeros(20), linear_loop)
    # a model that no gain within the range fits
    with pytest.raises(measure.MeasureError, match="end"):
        lock.fit_gain(measured, lambda g: linear_loop(0.2 * g))
    with pytest.raises(measure.MeasureError):
        lock.agreement(measured, measured, float("nan"))


PARAMS = spice.ROOT / "tests/cases/params_typical.txt"


def typical_measurement(kvco):
    """Block figures as measure_blocks returns them, from the typical parameter set."""
    values, codes = {}, {}
    for line in PARAMS.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "cp_code":
            codes[int(words[1])] = (float(words[2]), float(words[3]))
        elif len(words) == 2:
            values[words[0]] = float(words[1])
    return {"values": values, "codes": codes, "lock_level": 0.3455, "kvco": kvco}


def test_a_wrong_kvco_in_the_blocks_moves_the_agreement(tmp_path):
    loop = deck_loop(tmp_path)
    preset = {"band": 18, "trim": 11, "release": 0.3455, "open_vctrl": 0.3455,
              "open_frequency": 5e9, "lock_point": 0.3455}
    true = typical_measurement(3.3e9)
    simulate, _ = lock.model_simulator(loop, preset, true, 50e-12, 60)
    errors = simulate(1.0)
    assert abs(errors[-1]) < 0.2 * abs(errors[0])
    right = lock.compare_model(loop, preset, true, errors)
    assert right["gain"] == pytest.approx(1.0, abs=2e-3) and right["error_pct"] < 1
    wrong = lock.compare_model(loop, preset, typical_measurement(1.5 * 3.3e9), errors)
    assert wrong["gain"] == pytest.approx(1 / 1.5, rel=0.05)
    assert wrong["error_pct"] > 20


def test_a_garbled_trajectory_fails_the_comparison(tmp_path):
    loop = deck_loop(tmp_path)
    preset = {"band": 18, "trim": 11, "release": 0.3455, "open_vctrl": 0.3455,
              "open_frequency": 5e9, "lock_point": 0.3455}
    errors = np.full(30, 50e-12)
    errors[10] = np.nan
    with pytest.raises(measure.MeasureError):
        lock.compare_model(loop, preset, typical_measurement(3.3e9), errors)
    with pytest.raises(measure.MeasureError):
        lock.compare_model(loop, preset, typical_measurement(3.3e9), np.array([]))


# ngspice in segments

RC_DECK = """* RC in segments
v1 in 0 pulse(0 {vdd} 0 10p 10p 0.5n 1n)
r1 in out 1k
c1 out 0 100f
.param vdd=0.7
.tran 1p 20n 0 5p
.control
set wr_singlescale
set wr_vecnames
echo DECK_LOADED
.endc
.end
"""


def test_a_session_runs_a_transient_in_segments(tmp_path):
    session = spice.Session(RC_DECK, tmp_path, "rc")
    try:
        session.run_to(5e-9)
        first = session.write("rc.dat", "v(out)", 5e-9)
        session.run_to(12e-9)
        second = session.write("rc.dat", "v(out)", 12e-9)
        with pytest.raises(spice.SimulationError, match="ended"):
            session.run_to(30e-9)
    finally:
        session.close()
    assert 5e-9 <= first["time"][-1] < 5.1e-9 and 12e-9 <= second["time"][-1] < 12.1e-9
    # the second segment goes on from the first
    assert np.array_equal(second["v(out)"][:first["time"].size], first["v(out)"])
    assert "ngspice" in (tmp_path / "rc.log").read_text()


def test_a_session_refuses_a_deck_that_does_not_load(tmp_path):
    with pytest.raises(spice.SimulationError, match="did not load"):
        spice.Session(RC_DECK.replace("echo DECK_LOADED", "echo NOTHING"), tmp_path, "rc")


def test_detector_inputs_keep_the_two_input_gates():
    subckt, kept, dropped = lock.detector_inputs((spice.ROOT / "cells/bbpd.sp").read_text())
    lines = subckt.splitlines()
    assert lines[0] == ".subckt bbpd_inputs ref fb_dtc vdd vss"
    assert kept == 4 and dropped > 30
    assert sorted(line.split()[2] for line in lines if line.startswith("N")) == [
        "fb_dtc", "fb_dtc", "ref", "ref"]
    core, _, _ = lock.reduced_core()
    assert "xbbpd ref fb vdd vss bbpd_inputs" in core
