"""PFD and charge pump bench measurements."""

import math

import numpy as np
import pytest

import pfd_cp
import spice
from measure import MeasureError


# Net charge

def test_net_charge_of_a_pulse():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where((time >= 1e-9) & (time < 1.05e-9), 36e-6, 0.0)
    charge = pfd_cp.net_charge(time, current, 0.5e-9, 3.5e-9)
    assert charge == pytest.approx(36e-6 * 50e-12, rel=0.03)


def test_net_charge_keeps_sign():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where((time >= 1e-9) & (time < 1.05e-9), -36e-6, 0.0)
    assert pfd_cp.net_charge(time, current, 0.5e-9, 3.5e-9) < 0


def test_net_charge_interpolates_window_ends():
    time = np.array([0.0, 1.0, 2.0])
    current = np.array([1.0, 1.0, 1.0])
    assert pfd_cp.net_charge(time, current, 0.25, 1.5) == pytest.approx(1.25)


def test_net_charge_refuses_window_outside_data():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        pfd_cp.net_charge(time, np.zeros(11), 0.0, 2e-9)


def test_net_charge_refuses_nan():
    time = np.linspace(0, 1e-9, 11)
    current = np.zeros(11)
    current[4] = np.nan
    with pytest.raises(MeasureError):
        pfd_cp.net_charge(time, current, 0.0, 1e-9)


# Overlap of up and dn

def pulse(time, rise, fall, vdd=0.7):
    return np.where((time >= rise) & (time < fall), vdd, 0.0)


def test_overlap_of_offset_pulses():
    time = np.linspace(0, 2e-9, 20001)
    up = pulse(time, 1.000e-9, 1.060e-9)
    down = pulse(time, 1.020e-9, 1.070e-9)
    assert pfd_cp.overlap(time, up, down, 0.35) == pytest.approx(40e-12, abs=0.3e-12)
    assert pfd_cp.overlap(time, down, up, 0.35) == pytest.approx(40e-12, abs=0.3e-12)


def test_overlap_refuses_missing_pulse():
    time = np.linspace(0, 2e-9, 2001)
    up = pulse(time, 1.0e-9, 1.05e-9)
    with pytest.raises(MeasureError):
        pfd_cp.overlap(time, up, np.zeros_like(time), 0.35)


def test_overlap_refuses_two_pulses():
    time = np.linspace(0, 2e-9, 2001)
    up = pulse(time, 0.5e-9, 0.6e-9) + pulse(time, 1.0e-9, 1.1e-9)
    down = pulse(time, 1.0e-9, 1.1e-9)
    with pytest.raises(MeasureError):
        pfd_cp.overlap(time, up, down, 0.35)


# Fourier amplitude

def test_fourier_amplitude_of_a_sine():
    frequency = 250e6
    time = np.linspace(0, 40e-9, 40001)
    value = 0.35 + 0.5e-3 * np.sin(2 * np.pi * frequency * time + 0.3)
    amplitude = pfd_cp.fourier_amplitude(time, value, frequency, 4e-9, 4)
    assert amplitude == pytest.approx(0.5e-3, rel=0.01)


def test_fourier_amplitude_ignores_drift_and_harmonics():
    frequency = 250e6
    time = np.linspace(0, 40e-9, 40001)
    value = (0.35 + 2e4 * time + 0.2e-3 * np.sin(2 * np.pi * frequency * time)
             + 1e-3 * np.sin(4 * np.pi * frequency * time))
    amplitude = pfd_cp.fourier_amplitude(time, value, frequency, 4e-9, 4)
    assert amplitude == pytest.approx(0.2e-3, rel=0.05)


def test_fourier_amplitude_refuses_short_data():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        pfd_cp.fourier_amplitude(time, np.zeros_like(time), 250e6, 4e-9, 4)


# Spur

def test_spur_from_ripple():
    # 0.5 mV at 4.6 GHz/V and 250 MHz is about -46.8 dBc
    spur = pfd_cp.spur_dbc(4.6e9, 0.5e-3, 250e6)
    assert spur == pytest.approx(20 * math.log10(4.6e9 * 0.5e-3 / 5e8), abs=1e-9)
    assert -47.5 < spur < -46


def test_spur_grows_with_ripple():
    assert pfd_cp.spur_dbc(4e9, 1e-3, 250e6) - pfd_cp.spur_dbc(4e9, 0.5e-3, 250e6) == \
        pytest.approx(6.02, abs=0.01)


def test_spur_refuses_zero_gain():
    with pytest.raises(MeasureError):
        pfd_cp.spur_dbc(0.0, 1e-3, 250e6)


# Mismatch

def test_mismatch_picks_worst_in_either_order():
    up = [36e-6, 40e-6]
    down = [36e-6, 38e-6]
    assert pfd_cp.mismatch_pct(up, down) == pytest.approx(200 * 2 / 78, rel=1e-6)
    assert pfd_cp.mismatch_pct(up[::-1], down[::-1]) == pytest.approx(200 * 2 / 78, rel=1e-6)
    assert pfd_cp.mismatch_pct(down, up) == pytest.approx(200 * 2 / 78, rel=1e-6)


def test_mismatch_refuses_wrong_sign():
    with pytest.raises(MeasureError):
        pfd_cp.mismatch_pct([36e-6], [-36e-6])


def test_mismatch_refuses_unpaired():
    with pytest.raises(MeasureError):
        pfd_cp.mismatch_pct([36e-6, 37e-6], [36e-6])


# Settling

def test_settle_cycles_counts_whole_periods():
    period = 4e-9
    time = np.linspace(0, 200e-9, 20001)
    tau = 20e-9
    step = 4e-9
    trace = np.where(time < step, 0.252, 0.448 - 0.196 * np.exp(-(time - step) / tau))
    expected = math.ceil(tau * math.log(0.196 / 1e-3) / period)
    cycles = pfd_cp.settle_cycles(time, [trace], [0.448], 1e-3, step, period)
    assert cycles == expected


def test_settle_cycles_takes_slowest_trace():
    period = 4e-9
    time = np.linspace(0, 200e-9, 20001)
    fast = np.where(time < 4e-9, 0.0, 0.1 - 0.1 * np.exp(-(time - 4e-9) / 5e-9))
    slow = np.where(time < 4e-9, 0.0, 0.1 - 0.1 * np.exp(-(time - 4e-9) / 20e-9))
    one = pfd_cp.settle_cycles(time, [fast, slow], [0.1, 0.1], 1e-3, 4e-9, period)
    two = pfd_cp.settle_cycles(time, [slow, fast], [0.1, 0.1], 1e-3, 4e-9, period)
    assert one == two == math.ceil(20e-9 * math.log(100) / period)


def test_settle_cycles_refuses_unsettled_trace():
    time = np.linspace(0, 50e-9, 501)
    trace = 1e-3 * time / 1e-9
    with pytest.raises(MeasureError):
        pfd_cp.settle_cycles(time, [trace], [0.0], 1e-3, 0.0, 4e-9)


# Ring cell check

def test_cell_with_devices():
    netlist = ".subckt ring_vco a b\nN1 a b 0 0 nmos_lvt nfin=2\n.ends ring_vco\n"
    assert pfd_cp.cell_has_devices(netlist, "ring_vco")


def test_placeholder_cell():
    netlist = ".subckt ring_vco a b\n.ends ring_vco\n.subckt cp a\nN1 a a 0 0 nmos_lvt\n.ends cp\n"
    assert not pfd_cp.cell_has_devices(netlist, "ring_vco")


def test_missing_cell():
    with pytest.raises(MeasureError):
        pfd_cp.cell_has_devices(".subckt cp a\n.ends cp\n", "ring_vco")


# Release from preset

def release_trace(events, period=4e-9, release=4.5e-9, cycles=10):
    """vctrl at 0.45 V with a list of (time, change) steps, each decaying over 1 ns."""
    time = np.linspace(0, release + cycles * period, 20001)
    value = np.full_like(time, 0.45)
    for start, change in events:
        after = time >= start
        value[after] += change * np.exp(-(time[after] - start) / 1e-9)
    return time, value


def test_release_kick_of_a_known_spike():
    time, value = release_trace([(6e-9, -0.7e-3)])
    kick = pfd_cp.release_kick(time, value, 4.5e-9, 4e-9, 8)
    assert kick == pytest.approx(0.7e-3, rel=0.01)


def test_release_kick_takes_the_larger_of_two_signs_in_either_order():
    first, value = release_trace([(6e-9, 0.3e-3), (20e-9, -0.6e-3)])
    second, other = release_trace([(6e-9, -0.6e-3), (20e-9, 0.3e-3)])
    assert pfd_cp.release_kick(first, value, 4.5e-9, 4e-9, 8) == pytest.approx(0.6e-3, rel=0.01)
    assert pfd_cp.release_kick(second, other, 4.5e-9, 4e-9, 8) == pytest.approx(0.6e-3, rel=0.01)


def test_release_kick_counts_from_the_level_at_release():
    # a 5 mV step held since 1 ns moves the level at release, not the kick
    time, value = release_trace([(10e-9, 0.2e-3)])
    value[time >= 1e-9] += 5e-3
    assert pfd_cp.release_kick(time, value, 4.5e-9, 4e-9, 8) == pytest.approx(0.2e-3, rel=0.01)


def test_release_kick_ignores_movement_after_eight_cycles():
    time, value = release_trace([(6e-9, 0.2e-3), (38e-9, 2e-3)])
    assert pfd_cp.release_kick(time, value, 4.5e-9, 4e-9, 8) == pytest.approx(0.2e-3, rel=0.01)
    assert pfd_cp.release_kick(time, value, 4.5e-9, 4e-9, 9) == pytest.approx(2e-3, rel=0.01)


def test_release_kick_refuses_short_data():
    time, value = release_trace([], cycles=6)
    with pytest.raises(MeasureError):
        pfd_cp.release_kick(time, value, 4.5e-9, 4e-9, 8)


def test_release_kick_refuses_nan():
    time, value = release_trace([(6e-9, 0.2e-3)])
    value[5000] = np.nan
    with pytest.raises(MeasureError):
        pfd_cp.release_kick(time, value, 4.5e-9, 4e-9, 8)


def test_release_kick_refuses_unordered_time():
    time, value = release_trace([(6e-9, 0.2e-3)])
    time[100], time[101] = time[101], time[100]
    with pytest.raises(MeasureError):
        pfd_cp.release_kick(time, value, 4.5e-9, 4e-9, 8)


# Root of the charge against offset

def test_line_root_of_a_line_in_one_call():
    def charge(offset):
        return 36e-6 * (offset - 1.4e-12)
    root, calls, slope = pfd_cp.line_root(charge, 0.0, charge(0.0), 1.3e-12, 0.25e-12)
    assert root == pytest.approx(1.4e-12, abs=1e-15)
    assert calls == 1
    assert slope == pytest.approx(36e-6, rel=1e-9)
    root, calls, _ = pfd_cp.line_root(charge, 0.0, charge(0.0), 1.0e-12, 0.25e-12)
    assert root == pytest.approx(1.4e-12, abs=1e-15)
    assert calls == 2


def test_line_root_of_a_negative_root_with_a_poor_first_step():
    def charge(offset):
        return 3.6e-6 * (offset + 6.3e-12)
    root, calls, slope = pfd_cp.line_root(charge, 0.0, charge(0.0), -9.0e-12, 0.25e-12)
    assert root == pytest.approx(-6.3e-12, abs=1e-15)
    assert slope == pytest.approx(3.6e-6, rel=1e-9)


def test_line_root_through_noise():
    noise = iter([0.8e-18, -0.9e-18, 0.5e-18, -0.4e-18, 0.2e-18, 0.0, 0.0, 0.0])

    def charge(offset):
        return 3.6e-6 * (offset + 6.0e-12) + next(noise)
    root, calls, _ = pfd_cp.line_root(charge, 0.0, 3.6e-6 * 6.0e-12, -8.0e-12, 0.25e-12)
    assert root == pytest.approx(-6.0e-12, abs=0.4e-12)
    assert calls <= 8


def test_line_root_refuses_a_flat_function():
    with pytest.raises(MeasureError):
        pfd_cp.line_root(lambda offset: 1e-17, 0.0, 1e-17, 1e-12, 0.25e-12)


def test_line_root_refuses_nan():
    with pytest.raises(MeasureError):
        pfd_cp.line_root(lambda offset: float("nan"), 0.0, 1e-17, 1e-12, 0.25e-12)


def test_line_root_stops_at_its_call_limit():
    # a step function never lets the fitted root settle
    def charge(offset):
        return 1e-17 if offset > 0.3e-12 else -1e-17
    with pytest.raises(MeasureError):
        pfd_cp.line_root(charge, 0.0, charge(0.0), 3e-12, 1e-15, limit=5)


# Static offset

def fake_events(monkeypatch, slope, root, noise=()):
    """pump_event stand-in giving a straight charge line, plus noise on the calls in turn."""
    offsets = []
    extra = list(noise)

    def event(folder, vdd, code, fraction, offset, name, nodes):
        step = extra[len(offsets)] if len(offsets) < len(extra) else 0.0
        offsets.append(offset)
        return slope * (offset - root) + step, 40e-12

    monkeypatch.setattr(pfd_cp, "pump_event", event)
    return offsets


def test_static_offset_of_a_large_error(monkeypatch):
    offsets = fake_events(monkeypatch, 3.4e-6, -12.0e-12)
    offset, both, gain = pfd_cp.static_offset(None, 0.7, 1, 0.5, 3.4e-6, "")
    assert offset == pytest.approx(-12.0e-12, abs=1e-15)
    assert both == pytest.approx(40e-12)
    assert gain == pytest.approx(1.0, rel=1e-6)
    assert offsets[0] == 0.0


def test_static_offset_of_a_small_noisy_error_at_code_1(monkeypatch):
    # 5 aC of noise at the call near -2 ps gives a slope of about 0.9 uA there
    offsets = fake_events(monkeypatch, 3.4e-6, -2.0e-12, [0.0, 0.0, 5e-18])
    offset, _, _ = pfd_cp.static_offset(None, 0.7, 1, 0.5, 3.4e-6, "")
    assert offset == pytest.approx(-2.0e-12, abs=1.5e-12)
    assert offsets[1] == pytest.approx(-20e-18 / 3.4e-6)
    assert abs(offsets[2]) * 3.4e-6 < pfd_cp.SLOPE_CHARGE


def test_static_offset_refuses_a_low_slope_at_a_large_error(monkeypatch):
    fake_events(monkeypatch, 1.0e-6, -20.0e-12)
    with pytest.raises(MeasureError, match="charge slope 1.00 uA"):
        pfd_cp.static_offset(None, 0.7, 1, 0.5, 3.4e-6, "")


def test_static_offset_refuses_a_high_slope_at_a_large_error(monkeypatch):
    fake_events(monkeypatch, 80e-6, 12.0e-12)
    with pytest.raises(MeasureError, match="charge slope 80.00 uA"):
        pfd_cp.static_offset(None, 0.7, 11, 0.5, 36e-6, "")


def test_static_offset_refuses_a_dead_pump_with_a_small_error(monkeypatch):
    # the first step is always sized to move SLOPE_CHARGE, so it is judged
    fake_events(monkeypatch, 0.0, 0.0, [2e-18, 2e-18])
    with pytest.raises(MeasureError, match=r"charge slope -?0.00 uA"):
        pfd_cp.static_offset(None, 0.7, 1, 0.5, 3.4e-6, "")


# Operating point seed

RAW = """Title: * pump event operating points
Date: Tue Dec 22 05:57:54  2026
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 2
Variables:
	0	v(v-sweep)	voltage
	1	v(xcp.ndn)	voltage
	2	i(vsupply)	current
Values:
 0	2.52e-01
	2.10e-01
	-2.5e-04
 1	4.48e-01
	2.30e-01
	-2.6e-04
"""


def test_raw_points_read_each_point():
    points = pfd_cp.raw_points(RAW)
    assert len(points) == 2
    assert points[0] == {"v(v-sweep)": 0.252, "v(xcp.ndn)": 0.21, "i(vsupply)": -2.5e-4}
    assert points[1]["v(xcp.ndn)"] == pytest.approx(0.23)


def test_pump_nodes_keep_the_pump_without_its_preset_switch():
    point = {"v(xcp.ndn)": 0.21, "v(n.xcp.ndn1#di)": 0.05, "v(xcp.presetb)": 0.7,
             "v(n.xcp.npresetn#t)": 0.4, "v(vctrl)": 0.45, "v(xbias.sense)": 0.3,
             "i(vsupply)": -2.5e-4}
    assert pfd_cp.pump_nodes(point) == {"v(xcp.ndn)": 0.21, "v(n.xcp.ndn1#di)": 0.05}


def test_pump_nodes_refuse_a_point_without_the_pump():
    with pytest.raises(MeasureError):
        pfd_cp.pump_nodes({"v(vctrl)": 0.45, "v(xbias.sense)": 0.3})


def test_raw_points_refuse_a_short_file():
    with pytest.raises(MeasureError):
        pfd_cp.raw_points(RAW.rsplit("\n", 3)[0])


def test_raw_points_refuse_garbled_values():
    with pytest.raises(MeasureError):
        pfd_cp.raw_points(RAW.replace("2.30e-01", "nonsense"))
    with pytest.raises(MeasureError):
        pfd_cp.raw_points(RAW.replace("No. Points: 2", ""))


def test_nodeset_lines_keep_node_voltages_only():
    lines = pfd_cp.nodeset_lines(pfd_cp.raw_points(RAW)[1]).splitlines()
    assert lines == [".nodeset v(xcp.ndn)=0.23"]


def test_nodeset_lines_refuse_a_point_without_nodes():
    with pytest.raises(MeasureError):
        pfd_cp.nodeset_lines({"v(v-sweep)": 0.25, "i(vsupply)": -2.5e-4})


# vset taps

def tap_levels(text):
    return {line.split()[0]: float(line.split()[3]) for line in text.splitlines()}


def test_vset_taps_pick_each_end():
    assert tap_levels(pfd_cp.vset_taps(0.36, 0.7)) == {"vsel1": 0.0, "vsel0": 0.7}
    assert tap_levels(pfd_cp.vset_taps(0.64, 0.7)) == {"vsel1": 0.7, "vsel0": 0.0}
    assert tap_levels(pfd_cp.vset_taps(0.50, 0.7)) == {"vsel1": 0.0, "vsel0": 0.0}


def test_vset_taps_refuse_a_missing_tap():
    with pytest.raises(pfd_cp.SimulationError):
        pfd_cp.vset_taps(0.40, 0.7)


# Decks

def test_window_sweep_ends_on_the_last_point():
    assert pfd_cp.window_sweep(0.7) == "dc vctrl 0.252 0.448098 0.098"


def test_every_deck_runs_by_hand():
    """Each deck includes corner.sp and ends its control block with the run marker."""
    for name in ("currents", "event", "event_op", "release", "preset_final", "preset",
                 "bias_dc", "bias_ramp", "ring"):
        text = (spice.DECKS / f"pfd_cp_{name}.sp").read_text().splitlines()
        assert text[0].startswith("* ") and text[1] == ".include corner.sp"
        assert "echo RUN_COMPLETE" in text and text[-1] == ".end"


def test_event_deck_takes_the_run_settings():
    deck = pfd_cp.event_deck("pfd_cp_event", 0.7, 30, 0.36, 2.5e-12)
    deck.replace(".nodeset", ".nodeset v(vctrl)=0.252\n.nodeset v(vc1)=0.252")
    text = deck.text()
    assert "vtrim0 trim0 0 0\n" in text and "vtrim4 trim4 0 0.7\n" in text
    assert "vfbsrc fbsrc 0 pulse(0 {vdd} 1.002500e-09 2e-11 2e-11 1.980000e-09 4e-09 1)\n" in text
    assert "vctrl vctrl 0 0.252\n" in text and ".nodeset v(vc1)=0.252\n" in text


def test_set_lines_refuses_a_line_the_deck_lacks():
    with pytest.raises(pfd_cp.SimulationError):
        pfd_cp.set_lines(spice.Deck("pfd_cp_ring"), "vtrim0 trim0 0 0.7")


def test_currents_deck_sweeps_the_window():
    deck = spice.Deck("pfd_cp_currents")
    assert pfd_cp.window_sweep(0.7) in deck.lines


# Operating point fallback

def fake_runs(monkeypatch, tmp_path, logs):
    """spice.run stand-in that writes each given log in turn and fails on an error in it."""
    decks = []

    def run(text, folder, name):
        log = logs[len(decks)]
        decks.append(text)
        (tmp_path / f"{name}.log").write_text(log)
        if "Error" in log:
            raise pfd_cp.SimulationError(f"{name}: failed")
        return log

    monkeypatch.setattr(pfd_cp.spice, "run", run)
    return decks


def small_deck(folder):
    (folder / "small.sp").write_text(
        f"* divider\n.include corner.sp\n{pfd_cp.OPTIONS}\nr1 a 0 1k\n.control\nop\n"
        "echo RUN_COMPLETE\n.endc\n.end\n")
    (folder / spice.CORNER_FILE).write_text("* corner\n")
    return spice.Deck("small", folder)


def test_simulate_reruns_a_failed_operating_point_with_noopiter(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path,
                      ["Error: The operating point could not be simulated successfully.", "done"])
    assert pfd_cp.simulate(small_deck(tmp_path), tmp_path, "case") == "done"
    assert len(decks) == 2
    assert "noopiter" not in decks[0]
    assert f"{pfd_cp.OPTIONS} noopiter" in decks[1]


def test_simulate_passes_other_failures_on(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, ["Error: Timestep too small", "done"])
    with pytest.raises(pfd_cp.SimulationError):
        pfd_cp.simulate(small_deck(tmp_path), tmp_path, "case")
    assert len(decks) == 1


def test_simulate_fails_when_the_rerun_fails(monkeypatch, tmp_path):
    failed = "Error: The operating point could not be simulated successfully."
    fake_runs(monkeypatch, tmp_path, [failed, failed])
    with pytest.raises(pfd_cp.SimulationError):
        pfd_cp.simulate(small_deck(tmp_path), tmp_path, "case")


def test_simulate_reruns_seeded_when_noopiter_fails_too(monkeypatch, tmp_path):
    failed = "Error: The operating point could not be simulated successfully."
    decks = fake_runs(monkeypatch, tmp_path, [failed, failed, "done"])
    seeds = ".nodeset v(xcp.ndn)=0.21\n"
    assert pfd_cp.simulate(small_deck(tmp_path), tmp_path, "case", seeds) == "done"
    assert len(decks) == 3
    assert seeds not in decks[1]
    assert f"{pfd_cp.OPTIONS}\n{seeds}" in decks[2] and "noopiter" not in decks[2]


def test_simulate_leaves_the_seeds_out_of_the_first_two_runs(monkeypatch, tmp_path):
    failed = "Error: The operating point could not be simulated successfully."
    decks = fake_runs(monkeypatch, tmp_path, ["done"])
    assert pfd_cp.simulate(small_deck(tmp_path), tmp_path, "case", ".nodeset v(a)=0\n") == "done"
    assert ".nodeset" not in decks[0]
    decks = fake_runs(monkeypatch, tmp_path, [failed, "done"])
    assert pfd_cp.simulate(small_deck(tmp_path), tmp_path, "case", ".nodeset v(a)=0\n") == "done"
    assert ".nodeset" not in decks[1]


def test_simulate_fails_when_the_seeded_rerun_fails(monkeypatch, tmp_path):
    failed = "Error: The operating point could not be simulated successfully."
    decks = fake_runs(monkeypatch, tmp_path, [failed, failed, failed])
    with pytest.raises(pfd_cp.SimulationError):
        pfd_cp.simulate(small_deck(tmp_path), tmp_path, "case", ".nodeset v(a)=0\n")
    assert len(decks) == 3


def test_simulate_seeds_no_rerun_after_another_failure(monkeypatch, tmp_path):
    failed = "Error: The operating point could not be simulated successfully."
    decks = fake_runs(monkeypatch, tmp_path, [failed, "Error: Timestep too small", "done"])
    with pytest.raises(pfd_cp.SimulationError):
        pfd_cp.simulate(small_deck(tmp_path), tmp_path, "case", ".nodeset v(a)=0\n")
    assert len(decks) == 2
