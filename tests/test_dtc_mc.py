"""Converter mismatch bench measurements"""

import math
import pathlib

import pytest

import dtc
import dtc_mc
import mismatch
import spice
from measure import MeasureError

PERIOD = dtc_mc.PERIOD


def test_skew_is_sel_1_less_sel_0_less_a_period():
    print("skew arithmetic")
    assert dtc_mc.skew([1.0e-9, 1.0e-9 + PERIOD + 0.3e-12]) == pytest.approx(0.3e-12, abs=1e-18)
    assert dtc_mc.skew([1.0e-9, 1.0e-9 + PERIOD - 0.8e-12]) == pytest.approx(-0.8e-12, abs=1e-18)


def test_skew_refuses_a_swapped_or_garbled_pair():
    print("skew from bad delays")
    with pytest.raises(MeasureError):
        dtc_mc.skew([1.0e-9 + PERIOD, 1.0e-9])
    with pytest.raises(MeasureError):
        dtc_mc.skew([1.0e-9, math.nan])
    with pytest.raises(MeasureError):
        dtc_mc.skew([1.0e-9])


def test_worst_keeps_the_sign_in_both_orders():
    print("worst seed")
    assert dtc_mc.worst([0.3e-12, -0.8e-12, 0.5e-12]) == (1, -0.8e-12)
    assert dtc_mc.worst([0.5e-12, 0.3e-12, -0.8e-12]) == (2, -0.8e-12)
    assert dtc_mc.worst([-0.4e-12, 0.9e-12]) == (1, 0.9e-12)
    assert dtc_mc.worst([0.9e-12, -0.4e-12]) == (0, 0.9e-12)
    with pytest.raises(MeasureError):
        dtc_mc.worst([])
    with pytest.raises(MeasureError):
        dtc_mc.worst([0.1e-12, math.nan])


def test_spread_is_the_sample_deviation():
    print("spread over seeds")
    assert dtc_mc.spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(MeasureError):
        dtc_mc.spread([1.0])
    with pytest.raises(MeasureError):
        dtc_mc.spread([1.0, math.inf])


def test_gain_error_is_the_skew_over_the_step():
    print("gain error")
    assert dtc_mc.gain_error_pct(0.8e-12) == pytest.approx(0.2)
    assert dtc_mc.gain_error_pct(-0.8e-12) == pytest.approx(0.2)
    assert dtc_mc.gain_error_pct(0.8e-12, 804e-12) == pytest.approx(100 * 0.8 / 804)
    with pytest.raises(MeasureError):
        dtc_mc.gain_error_pct(math.nan)


ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 0.7
START = ".ic v(xdut.xsource.gate)=0.44"


def bench_schedule():
    return dtc.packed_schedule([(dtc.MID_CODE, 0), (dtc.MID_CODE, 1)], warmup=1, preload=True)


def pwl_points(line):
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    return list(zip(values[::2], values[1::2]))


def subcircuit_of_each_device(text):
    """Subcircuit (None at the top) of each device line whose name starts with N."""
    found = {}
    inside = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1]
        elif words[0].lower() == ".ends":
            inside = None
        elif words[0][0].lower() == "n":
            found[(inside, words[0])] = line
    return found


def test_mismatch_reaches_the_core_and_ramp_source_alone():
    print("mismatch on the converter core and its ramp source")
    cells = (ROOT / "cells" / "dtc.sp").read_text() + (ROOT / "cells" / "bbpd.sp").read_text()
    devices = subcircuit_of_each_device(mismatch.with_mismatch(cells, dtc_mc.MISMATCH_CELLS,
                                                               0.015, 1))
    shifted = {cell for (cell, _), line in devices.items() if "delvtrand=" in line}
    plain = {cell for (cell, _), line in devices.items() if "delvtrand=" not in line}
    assert shifted == {"dtc_core", "dtc_ramp_source"}
    assert {"dtc", "bbpd"} <= plain and not plain & shifted
    # the register alone holds about 170 devices, all left unshifted
    assert sum(cell == "dtc" for cell, _ in devices) > 150


def test_skew_deck_drives_the_core_at_the_held_code():
    print("skew deck: core, held code and vectors")
    text = dtc_mc.skew_deck(bench_schedule(), VDD, dtc_mc.STEP, "run.dat", START).text()
    lines = {line.split()[0]: line for line in text.splitlines() if line.strip()}
    assert lines["Xdut"].split()[-1] == "dtc_core"
    assert lines["Xdut"].split()[3:15] == (["sel_q"] + [f"q{bit}" for bit in range(9, -1, -1)]
                                           + ["out"])
    assert lines["Vq9"] == "Vq9 q9 0 0.7"
    assert all(lines[f"Vq{bit}"] == f"Vq{bit} q{bit} 0 0" for bit in range(9))
    assert "wrdata run.dat v(clk) v(out) i(Vdut) v(xdut.ramp) v(xdut.sharp)" in text
    assert text.count("\n.ic ") == 1 and START + "\n" in text
    assert "xcore" not in text and "preload" not in text
    assert f".param tstep={dtc_mc.STEP:.6g}" in text


def test_select_turns_between_the_two_conversions():
    print("skew deck: sel between the sel 0 and sel 1 conversions")
    schedule = bench_schedule()
    text = dtc_mc.skew_deck(schedule, VDD, dtc_mc.STEP, "run.dat", START).text()
    line = next(line for line in text.splitlines() if line.startswith("Vsel "))
    assert line.split()[1] == "sel_src"
    points = pwl_points(line)
    levels = [volts for _, volts in points]
    assert levels[0] == 0 and levels[-1] == pytest.approx(VDD)
    turns = [(first, second) for first, second in zip(points[:-1], points[1:])
             if first[1] != second[1]]
    assert len(turns) == 1
    (low, _), (high, _) = turns[0]
    assert high - low == pytest.approx(dtc.LOGIC_EDGE)

    # after the sel 0 conversion's bound, well before the sel 1 conversion's input rises
    sel0, sel1 = schedule.entries[1], schedule.entries[2]
    done = schedule.edge_time(sel0[0]) + dtc.delay_bound(dtc.MID_CODE, 0)
    rise = schedule.edge_time(sel1[0] - 1) + dtc.INPUT_LAG
    assert done + 0.2e-9 < low and high < rise - 0.2e-9
    inputs = [time for time, volts in pwl_points(
        next(line for line in text.splitlines() if line.startswith("Vin ")))[1:] if volts == 0]
    assert any(time == pytest.approx(rise) for time in inputs)


def test_select_in_the_other_order_falls():
    print("skew deck: sel 1 then sel 0")
    schedule = dtc.packed_schedule([(dtc.MID_CODE, 1), (dtc.MID_CODE, 0)], warmup=1,
                                   preload=True)
    points = pwl_points(f"pwl({dtc_mc.select_pwl(schedule, VDD)})")
    assert points[0][1] == pytest.approx(VDD) and points[-1][1] == 0


def test_skew_deck_refuses_two_codes_or_a_crowded_schedule():
    print("skew deck: bad schedules")
    with pytest.raises(MeasureError):
        dtc_mc.skew_deck(dtc.packed_schedule([(256, 0), (512, 1)], warmup=1, preload=True),
                         VDD, dtc_mc.STEP, "run.dat", START)
    crowded = dtc.Schedule(preload=True)
    for sel in (0, 0, 1):
        crowded.add(dtc.LEAST_CLOCKS, dtc.MID_CODE, sel)
    with pytest.raises(MeasureError):
        dtc_mc.select_pwl(crowded, VDD)


def test_core_path_reaches_the_start_levels(tmp_path, monkeypatch):
    print("ramp source start under the skew deck's core")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dtc in out vdd vss\n.ends dtc\n"
                       ".subckt bbpd ref fb_dtc vdd vss\n.ends bbpd\n")
    log = "".join(f"v({dtc.SOURCE_INSTANCE}.{node}) = 0.3\n" for node in dtc.SOURCE_NODES)
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: log)
    converter = dtc.Converter(tmp_path / "run", netlist=netlist, deck=dtc_mc.skew_deck,
                              core=dtc_mc.CORE)
    start = converter.source_levels()[0]
    assert start.startswith(".ic v(xdut.xsource.gate)=0.3 ") and "xcore" not in start
    assert converter.deck is dtc_mc.skew_deck


def test_bench_without_a_netlist_fails(tmp_path, monkeypatch):
    print("bench without its netlist")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VT_SIGMA_1FIN", "0.015")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(spice.SimulationError):
        dtc_mc.main()
