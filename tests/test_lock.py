import numpy as np
import pytest

import lock
import measure
import spice


def test_band_bits_are_msb_first():
    assert lock.band_bits(1) == [0, 0, 0, 0, 0, 0, 1]
    assert lock.band_bits(64) == [1, 0, 0, 0, 0, 0, 0]
    assert lock.band_bits(127) == [1] * 7


def test_trim_code_uses_whole_counts():
    constant = lock.TRIM_CONSTANT
    # 4.70 and 5.30 GHz give 1203 and 1356 half-rate cycles over 128 reference cycles
    nominal = lock.trim_code(4.70e9, 5.30e9, 20)
    assert nominal == round(constant * 10 / 153)
    assert 10 <= nominal <= 12
    # half the gain needs about twice the current
    assert lock.trim_code(4.85e9, 5.15e9, 20) == round(constant * 10 / 77)
    assert lock.trim_code(2.35e9, 2.65e9, 10) == round(constant * 5 / 77)


def test_trim_code_clamps_and_refuses_negative_gain():
    assert lock.trim_code(4.99e9, 5.01e9, 20) == 31
    assert lock.trim_code(1e9, 9e9, 20) == 1
    with pytest.raises(measure.MeasureError):
        lock.trim_code(5.3e9, 4.7e9, 20)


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


# preset search

def test_band_for_follows_the_period_line():
    # period 120 ps + 4 ps a code: 5 GHz is code 20
    codes = [0, 40]
    frequencies = [1 / (120e-12 + 4e-12 * code) for code in codes]
    band, slope = lock.band_for(codes, frequencies, 5e9)
    assert band == 20
    assert slope == pytest.approx(4e-12)
    assert lock.band_for(codes[::-1], frequencies[::-1], 5e9)[0] == 20
    # clamps to the bank
    assert lock.band_for(codes, frequencies, 20e9)[0] == 0
    with pytest.raises(measure.MeasureError):
        lock.band_for(codes, frequencies[::-1], 5e9)
    with pytest.raises(measure.MeasureError):
        lock.band_for([3, 3], frequencies, 5e9)


def test_window_check_and_secant():
    assert lock.in_middle_half(4.7e9, 5.3e9, 5.0e9)
    assert not lock.in_middle_half(4.7e9, 5.3e9, 4.8e9)
    assert not lock.in_middle_half(4.7e9, 5.3e9, 5.2e9)
    volts, gain = lock.secant(0.30, 4.9e9, 0.32, 4.96e9, 5.0e9)
    assert gain == pytest.approx(3e9)
    assert volts == pytest.approx(0.30 + 0.1 / 3)
    with pytest.raises(measure.MeasureError):
        lock.secant(0.30, 4.96e9, 0.32, 4.9e9, 5.0e9)


def test_window_count_takes_whole_half_rate_cycles():
    # 5 GHz over 128 reference cycles at 250 MHz is 1280 half-rate cycles
    assert lock.window_count(5e9) == 1280
    assert lock.window_count(5e9 - 1e6) == 1279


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


# block timings

def test_reset_pulse_and_edge_delay():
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
    causes = np.arange(10) * 1e-9
    assert lock.edge_delay(causes, causes + 30e-12, 0.5e-9) == pytest.approx(30e-12)
    with pytest.raises(measure.MeasureError):
        lock.edge_delay(causes, causes - 1e-9, 20e-9)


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
    for name in (lock.RING_DECK, lock.CORE_DECK, lock.BIAS_DECK, lock.PUMP_DECK):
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


def test_core_deck_writes_preset_and_timing(tmp_path):
    loop = deck_loop(tmp_path, ratio=10)
    loop.start_state = ".ic v(xcore.nbias)=0.380371"
    text = loop.core_deck("lock", 63, 9, 0.3483631, 3.22e-07, 1.97751e-08, 1.92751e-08,
                          "v(ref) v(fb)").text()
    for line in ("v_band6 band6 0 0.0", "v_band5 band5 0 0.7", "v_band0 band0 0 0.7",
                 "v_trim3 trim3 0 0.7", "v_trim1 trim1 0 0.0", "v_m3 m3 0 0.0", "v_m2 m2 0 0.7",
                 "vref_source ref_source 0 pulse(0 {vdd} 1.97651e-08 20p 20p 1.98e-09 4e-09)",
                 "vpfd_en pfd_en 0 pwl(0 0 1.92751e-08 0 1.92951e-08 {vdd})",
                 ".ic v(xcore.nbias)=0.380371",
                 ".ic v(xcore.vctrl)=0.348363 v(xcore.vc1)=0.348363 v(xcore.outp)=0 v(xcore.outn)=0.7",
                 ".tran 1p 3.22e-07 0 2.5e-12 uic", "save v(ref) v(fb)",
                 "wrdata lock.dat v(ref) v(fb)"):
        assert line + "\n" in text
    assert text.count("\n.ic ") == 3
    # the open-loop run holds the reference and the PFD off
    text = loop.core_deck("open", 63, 9, 0.348363, 2.48e-08).text()
    assert "vref_source ref_source 0 0\n" in text and "vpfd_en pfd_en 0 0\n" in text
    assert "wrdata open.dat v(fb) v(xcore.outp)\n" in text


def test_ring_deck_steps_through_the_settings(tmp_path, monkeypatch):
    loop = deck_loop(tmp_path)
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        raise spice.SimulationError("not run")
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        loop._ring_edges([(0, 0.35), (40, 0.35)], [0.0, 4.0456e-09, 9.36229e-09], 9.36229e-09)
    text = decks[0]
    assert "vctrl vctrl 0 pwl(0 0.35 4.0456e-09 0.35 4.0656e-09 0.35)\n" in text
    assert "v_band5 band5 0 pwl(0 0 4.0456e-09 0 4.0656e-09 0.7)\n" in text
    assert ".ic v(outp)=0 v(outn)=0.7\n" in text
    assert ".tran 1p 9.36229e-09 0 2.5e-12 uic\n" in text
    assert "wrdata ring01.dat v(outp)\n" in text


def test_pump_decks_take_trim_and_vctrl(tmp_path):
    loop = deck_loop(tmp_path)
    for name in (lock.BIAS_DECK, lock.PUMP_DECK):
        text = loop.pump_deck(name, 10, 0.3448141).text()
        assert "v_trim3 trim3 0 0.7\n" in text and "v_trim0 trim0 0 0\n" in text
        assert "v_vctrl vctrl 0 0.344814\n" in text
