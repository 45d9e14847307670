"""Converter bench measurements."""

import math
import pathlib

import numpy as np
import pytest

import dtc
import spice
from measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 0.7
PERIOD = 1 / dtc.CLOCK_HZ


def square_clock(stop, step=1e-12):
    """Clock with 2 ps edges, rising at each source edge time of the schedule."""
    time = np.arange(0, stop, step)
    schedule = dtc.Schedule()
    phase = (time - schedule.edge_time(0)) % PERIOD
    return time, np.where(phase < PERIOD / 2, VDD, 0.0)


def pulses(time, rises, width=120e-12):
    value = np.zeros_like(time)
    for rise in rises:
        value[(time >= rise) & (time < rise + width)] = VDD
    return value


# Codes and schedules

def test_sweep_codes_hold_transitions_and_bits():
    print("sweep codes")
    codes = dtc.sweep_codes()
    assert codes == sorted(set(codes))
    assert codes[0] == 0 and codes[-1] == dtc.FULL_SCALE
    for bit in range(1, dtc.BITS):
        assert 2 ** bit - 1 in codes and 2 ** bit in codes
    for bit in range(dtc.BITS):
        assert 1 << bit in codes


def test_schedule_refuses_close_conversions_and_bad_codes():
    print("schedule limits")
    schedule = dtc.Schedule()
    schedule.add(10, 5)
    with pytest.raises(MeasureError):
        schedule.add(dtc.LEAST_CLOCKS - 1, 5)
    with pytest.raises(MeasureError):
        schedule.add(10, dtc.FULL_SCALE + 1)


def test_input_pulse_rises_one_clock_before_the_start():
    print("input pulse timing")
    schedule = dtc.sweep_schedule([0, 512])
    points = [float(word) for word in schedule.input_pwl(VDD).split()]
    times, levels = points[0::2], points[1::2]
    first_high = times[levels.index(VDD)]
    start = schedule.edge_time(schedule.entries[0][0])
    assert first_high == pytest.approx(start - PERIOD + dtc.INPUT_LAG + dtc.LOGIC_EDGE)


def test_code_changes_before_the_previous_start():
    print("code set-up")
    schedule = dtc.sweep_schedule([0, 1])
    points = [float(word) for word in schedule.level_pwl(VDD, lambda entry: entry[1] & 1).split()]
    times, levels = points[0::2], points[1::2]
    change = times[levels.index(VDD) - 1]
    starts = schedule.starts()
    # the register loads on the output of the conversion before the one at code 1
    assert starts[-2] - change == pytest.approx(dtc.CODE_LEAD)


def test_settle_chain_keeps_conversions_apart():
    print("settle chain spacing")
    delays = {0: 0.2e-9, dtc.MID_CODE - 1: 1.0e-9, dtc.MID_CODE: 1.0e-9, dtc.FULL_SCALE: 2.6e-9}
    chain = dtc.settle_chain(delays)
    assert chain[:dtc.WARMUP] == [(dtc.FULL_SCALE, dtc.REFERENCE_CLOCKS)] * dtc.WARMUP
    previous = None
    for code, clocks in chain:
        assert clocks >= dtc.LEAST_CLOCKS
        if previous is not None:
            assert clocks * PERIOD - delays[previous] >= dtc.SETTLE_FIRST_GAP - 1e-15
        previous = code


# Waveform measurements

def test_packed_schedule_waits_for_the_bound_and_settling():
    print("packed schedule spacing")
    conversions = [(0, 0), (512, 0), (512, 1), (1023, 0)]
    schedule = dtc.packed_schedule(conversions)
    entries = schedule.entries
    assert [entry[1:] for entry in entries] == [conversions[0]] * dtc.WARMUP + conversions
    # the first conversion runs at the register's power-up code
    first = (entries[1][0] - entries[0][0]) * PERIOD
    assert first >= dtc.delay_bound(dtc.FULL_SCALE) + dtc.TRANSFER_SETTLE
    for previous, entry in zip(entries[1:-1], entries[2:]):
        gap = (entry[0] - previous[0]) * PERIOD
        assert entry[0] - previous[0] >= dtc.LEAST_CLOCKS
        assert gap >= dtc.delay_bound(previous[1], previous[2]) + dtc.TRANSFER_SETTLE
        assert gap - PERIOD < max(dtc.LEAST_CLOCKS * PERIOD,
                                  dtc.delay_bound(previous[1], previous[2]) + dtc.TRANSFER_SETTLE)
    last = schedule.stop() - schedule.edge_time(entries[-1][0])
    assert last >= dtc.delay_bound(dtc.FULL_SCALE) + dtc.TRANSFER_TAIL


def test_check_settled_stops_a_conversion_too_soon_after_a_load():
    print("settling check")
    starts = np.array([0.0, 2.0e-9, 4.0e-9])
    good = {"start": starts, "rise": starts + 1.0e-9}
    dtc.check_settled(good)
    late = {"start": starts, "rise": starts + np.array([1.0e-9, 1.2e-9, 1.0e-9])}
    with pytest.raises(MeasureError, match="conversion 2"):
        dtc.check_settled(late)


def test_conversion_edges_give_delays():
    print("conversion delays")
    schedule = dtc.sweep_schedule([0, 100, 200])
    time, clock = square_clock(schedule.stop())
    delays = [0.3e-9, 0.25e-9, 0.5e-9, 0.9e-9, 1.2e-9]
    out = pulses(time, [start + delay for start, delay in zip(schedule.starts(), delays)])
    found = dtc.conversion_edges(time, clock, out, schedule, VDD)
    assert found[:, 1] - found[:, 0] == pytest.approx(delays, abs=2e-12)
    assert found[:, 2] - found[:, 1] == pytest.approx([120e-12] * 5, abs=2e-12)


def test_conversion_edges_catch_a_lost_or_extra_pulse():
    print("lost and extra output pulses")
    schedule = dtc.sweep_schedule([0, 100])
    time, clock = square_clock(schedule.stop())
    starts = schedule.starts()
    lost = pulses(time, [start + 0.3e-9 for start in starts[:-1]])
    with pytest.raises(MeasureError):
        dtc.conversion_edges(time, clock, lost, schedule, VDD)
    found = dtc.conversion_edges(time, clock, lost, schedule, VDD, strict=False)
    assert math.isnan(found[-1, 1]) and not math.isnan(found[0, 1])
    extra = pulses(time, [start + 0.3e-9 for start in starts] + [starts[1] + 1.5e-9])
    with pytest.raises(MeasureError):
        dtc.conversion_edges(time, clock, extra, schedule, VDD)


def test_ramp_shape_of_a_linear_ramp():
    print("ramp shape")
    time = np.arange(0, 3e-9, 1e-12)
    start, begin, slope = 0.5e-9, 0.6e-9, 0.25e9
    ramp = np.where(time < begin, VDD, VDD - slope * (time - begin))
    trip_time = begin + 1.0e-9
    sharp = np.where(time < trip_time, 0.0, VDD)
    duration, trip, level, measured = dtc.ramp_shape(time, ramp, sharp, start, VDD)
    swing = VDD - trip
    assert level == pytest.approx(VDD)
    assert trip == pytest.approx(VDD - slope * 1.0e-9, abs=1e-3)
    assert measured == pytest.approx(slope, rel=1e-3)
    assert duration == pytest.approx(1.0e-9 - dtc.RAMP_START_SHARE * swing / slope, abs=2e-12)


def test_ramp_shape_refuses_a_ramp_that_never_switches():
    print("ramp without a detector edge")
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(MeasureError):
        dtc.ramp_shape(time, np.full_like(time, VDD), np.zeros_like(time), 0.5e-9, VDD)


# Linearity and settling

def test_linearity_of_an_ideal_converter():
    print("ideal transfer")
    codes = dtc.sweep_codes()
    delays = 0.2e-9 + 1.5e-12 * np.array(codes)
    shape = dtc.linearity(codes, delays)
    assert shape["lsb"] == pytest.approx(1.5e-12)
    assert shape["range"] == pytest.approx(1023 * 1.5e-12)
    assert np.max(np.abs(shape["dnl"])) < 1e-9
    assert np.max(np.abs(shape["inl"])) < 1e-9
    assert shape["monotonic_errors"] == 0


def test_linearity_counts_a_falling_step_and_a_wide_one():
    print("non-monotonic step")
    codes = [0, 255, 256, 1023]
    delays = np.array([0.0, 255.0, 254.5, 1023.0]) * 1e-12
    shape = dtc.linearity(codes, delays)
    assert shape["monotonic_errors"] == 1
    assert shape["dnl"][1] == pytest.approx(-1.5)


def test_linearity_needs_both_ends():
    print("sweep without full scale")
    with pytest.raises(MeasureError):
        dtc.linearity([0, 1, 512], [0.0, 1e-12, 512e-12])


def test_settle_gap_after_the_last_failure():
    print("settle gap")
    gaps = [0.9e-9, 1.3e-9, 1.7e-9, 2.1e-9]
    assert dtc.settle_gap(gaps, [-0.6, 0.3, -0.1, 0.0]) == pytest.approx(1.7e-9)
    assert dtc.settle_gap(gaps, [0.1, 0.1, 0.1, 0.1]) == pytest.approx(0.9e-9)
    assert dtc.settle_gap(gaps, [0.1, math.inf, 0.1, 0.1]) == pytest.approx(1.7e-9)
    with pytest.raises(MeasureError):
        dtc.settle_gap(gaps, [0.0, 0.0, 0.0, 0.3])


# Noise

def test_window_charge_of_white_noise():
    print("white current noise over a window")
    frequency = np.geomspace(1e3, 100e9, 161)
    density = np.full_like(frequency, 5e-12)
    duration = 1e-9
    expected = math.sqrt(5e-12 ** 2 * duration / 2)
    assert dtc.window_charge(frequency, density, duration) == pytest.approx(expected, rel=0.02)


def test_window_charge_needs_the_whole_band():
    print("noise run short of the band")
    frequency = np.geomspace(1e5, 100e9, 100)
    with pytest.raises(MeasureError):
        dtc.window_charge(frequency, np.ones_like(frequency), 1e-9)


def test_sampled_rms_of_a_single_pole_over_a_floor():
    print("precharged node noise")
    frequency = np.geomspace(1e3, 100e9, 2001)
    pole = 2e9
    low = 4e-10
    density = np.sqrt(low ** 2 / (1 + (frequency / pole) ** 2) + (1.5e-10) ** 2)
    expected = math.sqrt(low ** 2 * pole * (math.atan(100e9 / pole) - math.atan(1e4 / pole))
                         - low ** 2 / (1 + (100e9 / pole) ** 2) * (100e9 - 1e4))
    assert dtc.sampled_rms(frequency, density) == pytest.approx(expected, rel=0.02)


# Decks

def test_sweep_deck_sets_sources_and_length():
    print("sweep deck")
    schedule = dtc.sweep_schedule([0, 1023])
    start = ".ic v(xdut.xcore.xsource.gate)=0.44"
    text = dtc.sweep_deck(schedule, VDD, 5e-12, "run.dat", start).text()
    assert f".param tstop={schedule.stop():.6g}" in text
    for bit in range(dtc.BITS):
        assert f"Vcode{bit} code{bit} 0 pwl(" in text
    assert "wrdata run.dat v(clk) v(out) i(Vdut) v(xdut.xcore.ramp) v(xdut.xcore.sharp)" in text
    assert text.count("\n.ic ") == 1 and start + "\n" in text


def test_noise_deck_sets_code_and_hold():
    print("noise deck")
    guess = ".nodeset v(xcore.xsource.gate)=0.44"
    text = dtc.noise_deck(VDD, 512, 1, 0.55, dtc.HOLD_OHMS, "v(sense)", "n.dat", guess).text()
    assert "Vq9 q9 0 0.7" in text and "Vq0 q0 0 0\n" in text
    assert "Vhold xcore.ramp hold dc 0.55 ac 1" in text
    assert "Vgo xcore.go 0 0.7" in text
    assert "noise v(sense) vhold dec 20 1k 100g" in text
    assert text.count("\n.nodeset ") == 1 and guess + "\n" in text


# Ramp source start

def source_log(values):
    return "".join(f"v({dtc.SOURCE_INSTANCE}.{node}) = {value}\n" for node, value in values.items())


def test_reference_ic_names_each_node_under_the_prefix(tmp_path, monkeypatch):
    print("ramp source start levels")
    values = {node: 0.1 + 0.01 * index for index, node in enumerate(dtc.SOURCE_NODES)}
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        return source_log(values)
    monkeypatch.setattr(spice, "run", run)
    (tmp_path / spice.CORNER_FILE).write_text("* corner\n")
    line = dtc.reference_ic(tmp_path, "xcore.xdtc")
    words = line.split()
    assert words[0] == ".ic" and len(words) == len(dtc.SOURCE_NODES) + 1
    assert "v(xcore.xdtc.xsource.gate)=0.1" in words
    assert f"v(xcore.xdtc.xsource.{dtc.SOURCE_NODES[-1]})={values[dtc.SOURCE_NODES[-1]]:.7g}" in words
    assert "print " + " ".join(f"v(xsource.{node})" for node in dtc.SOURCE_NODES) in decks[0]
    assert dtc.reference_ic(tmp_path, "xcore", ".nodeset").startswith(".nodeset v(xcore.xsource.")


def test_reference_ic_refuses_a_missing_or_garbled_level(tmp_path, monkeypatch):
    print("ramp source start levels, missing and garbled")
    (tmp_path / spice.CORNER_FILE).write_text("* corner\n")
    values = {node: 0.3 for node in dtc.SOURCE_NODES}
    missing = dict(values)
    del missing["gate"]
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: source_log(missing))
    with pytest.raises(MeasureError):
        dtc.reference_ic(tmp_path, "xcore.xdtc")
    garbled = dict(values, servo="nan")
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: source_log(garbled))
    with pytest.raises(MeasureError):
        dtc.reference_ic(tmp_path, "xcore.xdtc")


def joined_lines(text):
    """Lines of a netlist with continuation lines joined and comments left out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuit_instances(text, name):
    """Instances (name, cell) inside subcircuit name."""
    lines = joined_lines(text)
    start = next(index for index, line in enumerate(lines)
                 if line.lower().startswith(f".subckt {name.lower()} "))
    found = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        if line[0].lower() == "x":
            found.append((line.split()[0].lower(), line.split()[-1].lower()))
    return found


def test_start_prefixes_name_the_ramp_source():
    print("ramp source paths in the converter and lock decks")
    cells = (ROOT / "cells" / "dtc.sp").read_text()
    assert (dtc.SOURCE_INSTANCE, "dtc_ramp_source") in subcircuit_instances(cells, "dtc_core")
    assert ("xcore", "dtc_core") in subcircuit_instances(cells, "dtc")
    source = cells[cells.lower().index(".subckt dtc_ramp_source"):]
    source = source[:source.lower().index(".ends")]
    for node in dtc.SOURCE_NODES:
        assert f" {node} " in source.replace("\n", " ")
    # the sweep deck's converter, and the lock decks' cores with and without the register
    sweep = joined_lines(spice.Deck("dtc_sweep").text())
    assert any(line.split()[0] == "Xdut" and line.split()[-1] == "dtc" for line in sweep)
    for deck, core, cell in (("lock_core", "pll_core_lock", "dtc_core"),
                             ("lock_frac_core", "pll_core_frac", "dtc")):
        text = spice.Deck(deck).text()
        assert any(line.split()[0] == "xcore" and line.split()[-1] == core
                   for line in joined_lines(text))
        assert ("xdtc", cell) in subcircuit_instances(text, core)


def test_transfer_refuses_a_netlist_without_the_converter(tmp_path, monkeypatch):
    print("transfer without the converter's cell")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bbpd ref fb_dtc trim3 trim2 trim1 trim0 early vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(spice.SimulationError):
        dtc.transfer(tmp_path, [0, 512])
