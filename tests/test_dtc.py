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


# Register hold

def held_table(schedule, vdd=VDD):
    """Register outputs exactly at the levels that each check asks for, one row a check."""
    checks = sorted(schedule["checks"])
    table = {"time": np.array([check[0] for check in checks])}
    levels = np.array([dtc.register_levels(code, sel) for _, code, sel, _ in checks])
    for index, name in enumerate(dtc.REGISTER_OUTPUTS):
        table[name] = vdd * levels[:, index].astype(float)
    return table


def test_hold_schedule_covers_every_case_and_bit():
    print("hold schedule")
    schedule = dtc.hold_schedule()
    cases = [case for _, _, _, case in schedule["checks"]]
    for case in ("reset", "load", "preset", "release"):
        assert case in cases
    assert schedule["preset"][0] == 0.0 and len(schedule["preset"]) == 4
    assert len(schedule["loads"]) == 3
    assert schedule["clock"][-1] < schedule["checks"][0][0]

    # every output held at 1 and at 0 after a load, and turned over by preset
    loaded = [dtc.register_levels(code, sel) for _, code, sel, case in schedule["checks"]
              if case == "load"]
    assert all({row[index] for row in loaded} == {0, 1} for index in range(dtc.BITS + 1))
    before = dtc.register_levels(schedule["checks"][-9][1], schedule["checks"][-9][2])
    assert before == [1 - level for level in dtc.register_levels(dtc.PRESET_CODE, 0)]

    # each hold's last check comes a full hold after its start and before the next event
    events = sorted(schedule["loads"] + schedule["preset"][1:]) + [schedule["stop"]]
    for instant, _, _, _ in schedule["checks"]:
        assert min(event for event in events if event > instant) - instant > 0.49 * dtc.HOLD_GAP
    held = [instant for instant, _, _, case in schedule["checks"] if case == "release"]
    assert held[-1] - held[0] == pytest.approx(0.99 * dtc.HOLD)


def test_register_errors_of_held_levels():
    print("register held at every check")
    schedule = dtc.hold_schedule()
    table = held_table(schedule)
    total, cases = dtc.register_errors(table, schedule["checks"], VDD)
    assert total == 0 and set(cases) == {"reset", "load", "preset", "release"}


def test_register_errors_count_a_lost_one_and_a_gained_one():
    print("register bits flipped both ways")
    schedule = dtc.hold_schedule()
    table = held_table(schedule)
    times = table["time"]

    # bit 5 under preset reads 0, and sel after the pattern's load reads 1 at its last check
    preset = [instant for instant, _, _, case in schedule["checks"] if case == "preset"][-1]
    table["v(xdut.q5)"][times == preset] = 0.0
    loaded = schedule["loads"][1] + dtc.HOLD
    table["v(xdut.sel_q)"][times == loaded] = VDD
    total, cases = dtc.register_errors(table, schedule["checks"], VDD)
    assert total == 2 and cases["preset"] == 1 and cases["load"] == 1


def test_register_errors_take_a_drifted_output_as_lost():
    print("register output drifting from its rail")
    schedule = dtc.hold_schedule()
    table = held_table(schedule)
    instant = [check for check in schedule["checks"] if check[3] == "reset"][-1][0]
    row = table["time"] == instant
    table["v(xdut.q9)"][row] = 0.05 * VDD
    assert dtc.register_errors(table, schedule["checks"], VDD)[0] == 0
    table["v(xdut.q9)"][row] = 0.15 * VDD
    assert dtc.register_errors(table, schedule["checks"], VDD)[0] == 1
    table["v(xdut.q5)"][row] = 0.8 * VDD
    assert dtc.register_errors(table, schedule["checks"], VDD)[0] == 2


def test_register_errors_refuse_a_missing_or_garbled_run():
    print("hold run missing an output, cut short or garbled")
    schedule = dtc.hold_schedule()
    table = held_table(schedule)
    del table["v(xdut.sel_q)"]
    with pytest.raises(MeasureError, match="sel_q"):
        dtc.register_errors(table, schedule["checks"], VDD)
    table = held_table(schedule)
    short = {name: values[:-4] for name, values in table.items()}
    with pytest.raises(MeasureError, match="outside"):
        dtc.register_errors(short, schedule["checks"], VDD)
    table["v(xdut.q0)"][3] = math.nan
    with pytest.raises(MeasureError, match="finite"):
        dtc.register_errors(table, schedule["checks"], VDD)
    with pytest.raises(MeasureError):
        dtc.register_errors(held_table(schedule), [], VDD)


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

START = ".ic v(xdut.xcore.xsource.gate)=0.44"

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


def test_sweep_deck_holds_preset_low_and_guards_the_first_edge():
    print("sweep deck preset and start guard")
    schedule = dtc.sweep_schedule([0, 1023])
    text = dtc.sweep_deck(schedule, VDD, 5e-12, "run.dat", START).text()
    assert "Vpreset preset 0 0\n" in text
    assert " out preset out vdd_dut 0 dtc" in text
    guard = next(line for line in text.splitlines() if line.startswith("Vguard "))
    times = [float(value) for value in guard.split("pwl(")[1].rstrip(")").split()[::2]][1:]
    assert times[0] == pytest.approx(schedule.period)
    assert times[-1] == pytest.approx(schedule.period + dtc.START_GUARD)
    assert np.allclose(np.diff(times), 2.5e-12)


def test_hold_deck_sets_sources_and_breakpoints():
    print("hold deck")
    schedule = dtc.hold_schedule()
    text = dtc.hold_deck(schedule, VDD, 1.0, "hold.dat", START).text()
    assert f".param tstop={schedule['stop']:.6g}" in text
    assert f".param tmax={dtc.HOLD_STEP:.6g}" in text
    lines = {line.split()[0]: line for line in text.splitlines() if line.strip()}
    for source in ["Vclk", "Vload", "Vpreset", "Vsel", "Vguard"] + [f"Vcode{bit}"
                                                                    for bit in range(dtc.BITS)]:
        assert " pwl(" in lines[source]

    # the clock ends high, preset starts high, and the guard toggles through each load
    clock = lines["Vclk"].split("pwl(")[1].rstrip(")").split()
    assert float(clock[-1]) == pytest.approx(VDD) and float(clock[-2]) == pytest.approx(
        schedule["stop"])
    assert lines["Vpreset"].split("pwl(")[1].split()[:2] == ["0", "0.7"]
    guard = [float(value) for value in lines["Vguard"].split("pwl(")[1].rstrip(")").split()[::2]]
    for load in schedule["loads"]:
        inside = [time for time in guard
                  if load - dtc.GUARD_LEAD <= time <= load + dtc.GUARD_SETTLE]
        assert len(inside) > dtc.GUARD_SETTLE / dtc.GUARD_SPACING
    assert "wrdata hold.dat v(load) v(preset) v(out) v(xdut.q9)" in text
    assert text.count("v(xdut.sel_q)") == 2

    # a retry halves the breakpoints' spacing and the longest step
    text = dtc.hold_deck(schedule, VDD, 0.5, "hold.dat", START).text()
    assert f".param tmax={dtc.HOLD_STEP / 2:.6g}" in text
    assert f".param tstep={dtc.GUARD_SPACING / 2:.6g}" in text


def test_guard_pwl_merges_windows_and_needs_one():
    print("guard breakpoints")
    times = [float(value) for value in dtc.guard_pwl([(1e-9, 1.02e-9), (1.01e-9, 1.03e-9)],
                                                     1e-6, 4e-12).split()[::2]]
    assert times[0] == 0.0 and np.all(np.diff(times) > 2e-12)
    assert times[1] == pytest.approx(1e-9) and times[-1] == pytest.approx(1.03e-9)
    with pytest.raises(MeasureError):
        dtc.guard_pwl([(2e-6, 3e-6)], 1e-6, 4e-12)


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


# Drift of the search LSB

def test_spans_are_centred_and_moved_inward_at_the_range_ends():
    print("condition spans")
    assert dtc.span_inside(25.0, 20.0, -40.0, 125.0) == (15.0, 35.0)
    assert dtc.span_inside(125.0, 20.0, -40.0, 125.0) == (105.0, 125.0)
    assert dtc.span_inside(-40.0, 20.0, -40.0, 125.0) == (-40.0, -20.0)
    assert dtc.span_inside(0.7, 0.01, 0.665, 0.735) == (0.695, 0.705)
    assert dtc.span_inside(0.665, 0.01, 0.665, 0.735) == (0.665, 0.675)
    assert dtc.span_inside(0.735, 0.01, 0.665, 0.735) == (0.725, 0.735)
    with pytest.raises(MeasureError):
        dtc.span_inside(130.0, 20.0, -40.0, 125.0)
    with pytest.raises(MeasureError):
        dtc.span_inside(25.0, 200.0, -40.0, 125.0)


def test_search_lsb_is_the_slope_between_the_search_codes():
    print("search LSB")
    low, high = dtc.SEARCH_CODES
    delays = {low: 0.2e-9 + low * 1.6e-12, high: 0.2e-9 + high * 1.6e-12}
    assert dtc.search_lsb(delays) == pytest.approx(1.6e-12, rel=1e-9)
    # the end codes alone would give another slope, so the pick must be the search codes
    delays.update({0: 0.0, dtc.FULL_SCALE: 3.2e-9})
    assert dtc.search_lsb(delays) == pytest.approx(1.6e-12, rel=1e-9)


def test_search_lsb_refuses_a_falling_or_missing_slope():
    print("search LSB from bad delays")
    low, high = dtc.SEARCH_CODES
    with pytest.raises(MeasureError):
        dtc.search_lsb({low: 1.2e-9, high: 0.8e-9})
    with pytest.raises(MeasureError):
        dtc.search_lsb({low: 0.8e-9})
    with pytest.raises(MeasureError):
        dtc.search_lsb({low: 0.8e-9, high: math.nan})


def test_drift_is_the_change_over_the_mean_per_unit():
    print("drift arithmetic")
    # 1.01 to 0.99 ps over 20 C is -2% of the 1.00 ps mean, -0.1 %/C
    assert dtc.drift_pct([1.01e-12, 0.99e-12], 20.0) == pytest.approx(-0.1, rel=1e-9)
    assert dtc.drift_pct([0.99e-12, 1.01e-12], 20.0) == pytest.approx(0.1, rel=1e-9)
    # 1.6 to 1.6016 ps over 10 mV is 0.1% of 1.6008 ps, 0.009995 %/mV
    assert dtc.drift_pct([1.6e-12, 1.6016e-12], 10.0) == pytest.approx(
        100 * 0.0016 / 1.6008 / 10, rel=1e-9)


def test_drift_refuses_garbled_lsbs():
    print("drift from bad LSBs")
    for lsbs in ([1e-12, math.nan], [1e-12, -1e-12], [1e-12], [1e-12, 1e-12, 1e-12]):
        with pytest.raises(MeasureError):
            dtc.drift_pct(lsbs, 20.0)
    with pytest.raises(MeasureError):
        dtc.drift_pct([1e-12, 1.1e-12], 0.0)


def test_hot_range_is_full_scale_less_code_zero():
    print("hot range")
    shape = dtc.linearity([0, dtc.FULL_SCALE], [0.25e-9, 1.15e-9])
    assert shape["range"] == pytest.approx(0.9e-9)
    assert shape["lsb"] == pytest.approx(0.9e-9 / dtc.FULL_SCALE)
    with pytest.raises(MeasureError):
        dtc.linearity([0, dtc.FULL_SCALE], [1.15e-9, 0.25e-9])


def fake_netlist(path):
    path.write_text(".subckt dtc in out vdd vss\n.ends dtc\n"
                    ".subckt bbpd ref fb_dtc vdd vss\n.ends bbpd\n")
    return path


def test_conditions_follow_the_corner_header(tmp_path, monkeypatch):
    print("temperature and supply in place of the corner's")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    netlist = fake_netlist(tmp_path / "cells.spice")
    converter = dtc.Converter(tmp_path / "run", temp=105.0, vdd=0.675, netlist=netlist)
    assert (converter.temp, converter.vdd) == (105.0, 0.675)
    lines = (tmp_path / "run" / spice.CORNER_FILE).read_text().splitlines()
    assert lines.index(f".include {header}") < lines.index(".temp 105")
    assert lines.index(f".include {header}") < lines.index(".param vdd=0.675")
    plain = dtc.Converter(tmp_path / "plain", netlist=netlist)
    assert (plain.temp, plain.vdd) == (25.0, 0.7)
    assert ".temp" not in (tmp_path / "plain" / spice.CORNER_FILE).read_text()


def test_conditions_reach_the_simulation(tmp_path, monkeypatch):
    print("ngspice runs at the replaced temperature and supply")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    dtc.Converter(tmp_path, temp=105.0, vdd=0.675, netlist=fake_netlist(tmp_path / "cells.spice"))
    # 1 kOhm at 27 C with 1% per C reads 1.78 kOhm at 105 C
    deck = ("* conditions\n.include corner.sp\nv1 a 0 {vdd}\nr1 a 0 1k tc1=0.01\n"
            ".control\nop\nlet supply = v(a)\nlet ohms = v(a) / (-i(v1))\nprint supply ohms\n"
            "echo RUN_COMPLETE\n.endc\n.end\n")
    log = spice.run(deck, tmp_path, "conditions")
    figures = spice.read_figures(log, ["supply", "ohms"])
    assert figures["supply"] == pytest.approx(0.675, rel=1e-6)
    assert figures["ohms"] == pytest.approx(1780, rel=1e-6)


def test_converter_needs_the_corner_header(tmp_path, monkeypatch):
    print("no corner header")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        dtc.Converter(tmp_path, netlist=fake_netlist(tmp_path / "cells.spice"))


def test_bench_without_its_corner_name_fails(tmp_path, monkeypatch):
    print("bench that cannot tell its corner")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_CORNER"):
        dtc.main()


# Preloaded short runs

def test_preloaded_schedule_skips_the_power_up_allowance():
    print("preloaded schedule")
    conversions = [(256, 0), (768, 0)]
    schedule = dtc.packed_schedule(conversions, warmup=1, preload=True)
    assert schedule.preload
    assert [entry[1:] for entry in schedule.entries] == [(256, 0), (256, 0), (768, 0)]
    gap = (schedule.entries[1][0] - schedule.entries[0][0]) * PERIOD
    assert gap >= dtc.delay_bound(256) + dtc.TRANSFER_SETTLE
    assert gap < dtc.delay_bound(dtc.FULL_SCALE) + dtc.TRANSFER_SETTLE
    plain = dtc.packed_schedule(conversions, warmup=1)
    assert not plain.preload
    first = (plain.entries[1][0] - plain.entries[0][0]) * PERIOD
    assert first >= dtc.delay_bound(dtc.FULL_SCALE) + dtc.TRANSFER_SETTLE
    with pytest.raises(MeasureError):
        dtc.packed_schedule(conversions, warmup=0)


def test_preload_moves_the_register_load_onto_the_gate():
    print("preload gate")
    schedule = dtc.packed_schedule([(512, 0), (512, 1)], warmup=1, preload=True)
    text = dtc.sweep_deck(schedule, VDD, 2.5e-12, "run.dat", START).text()
    instance = [line for line in text.splitlines() if line.lower().startswith("xdut ")]
    assert len(instance) == 1
    nodes = instance[0].split()[1:-1]
    assert nodes[13] == "load" and "out" in nodes[14:]
    assert "Vpreload preload 0 pwl(" in text
    assert "Npre2_n load_b out 0 0 nmos_lvt nfin=1" in text
    assert "Nload_p load load_b vdd vdd pmos_lvt nfin=1" in text
    plain = dtc.sweep_deck(dtc.sweep_schedule([0, 512]), VDD, 5e-12, "run.dat", START).text()
    assert "preload" not in plain


def test_preload_needs_the_load_on_out():
    print("preload on a converter loaded elsewhere")
    deck = spice.Deck("dtc_sweep")
    line = [line for line in deck.lines if line.startswith("Xdut ")][0]
    tokens = line.split()
    tokens[14] = "strobe"
    deck.replace("Xdut", " ".join(tokens))
    with pytest.raises(spice.SimulationError):
        dtc.with_preload(deck, VDD)
