"""Digital-to-time converter bench."""

import math
import os
import pathlib
import re
import sys

import numpy as np

import spice
from measure import MeasureError, crossings, finite

CLOCK_HZ = 2.5e9
REFERENCE_CLOCKS = 10
BITS = 10
FULL_SCALE = 2 ** BITS - 1

# sources and time steps
EDGE_SHARE = 0.15
LOGIC_EDGE = 20e-12
# the divider's output rises this long after the clock edge that launched it
INPUT_LAG = 50e-12
# code and sel change this long before the start of the conversion whose output loads them
CODE_LEAD = 0.6e-9
FIRST_EDGE = 3
WARMUP = 2
# A and B must both be low before the next input pulse
LEAST_CLOCKS = 4
LONGEST_STEP = 5e-12
STEP_RETRIES = (1.0, 0.5)

# code sets
SWEEP_STEP = 128
MID_CODE = 512

# settling after load: the first gap tried, from load to the next start
SETTLE_FIRST_GAP = 0.8e-9
SETTLE_TOLERANCE_LSB = 0.25

# transfer(): conversions follow each other as closely as the converter settles
TRANSFER_SETTLE = 1.0e-9
SETTLE_FLOOR = 0.9e-9
TRANSFER_TAIL = 0.5e-9
# Delay bound used to space the conversions, above every corner and crossing measured
# (3.09 ns at code 1023, ss_hot at -40 C). A conversion that still starts sooner than
# SETTLE_FLOOR after the previous load stops the run.
BOUND_PEDESTAL = 0.30e-9
BOUND_LSB = 2.9e-12

# Register hold: every case holds this long without a load, and is checked at these shares
# of the hold. An output holds its level while it sits within a tenth of vdd of its rail.
HOLD = 10e-6
HOLD_CHECKS = (0.01, 0.1, 0.3, 1.0)
HOLD_GAP = 20e-9
HOLD_MARGIN = 0.1
# the code that preset gives, and a loaded pattern that sets every other bit
PRESET_CODE = 32
PATTERN = 0b1010101010
REGISTER_OUTPUTS = tuple(f"v(xdut.q{bit})" for bit in range(BITS - 1, -1, -1)) + ("v(xdut.sel_q)",)
# clock rises at the start of the hold run, the last one held, and the load pulse's width
HOLD_CLOCKS = 3
LOAD_WIDTH = 0.2e-9
# Breakpoints hold the step to GUARD_SPACING from GUARD_LEAD before each edge until the register
# and the bank have settled, and the step grows up to HOLD_STEP between them.
GUARD_SPACING = 4e-12
GUARD_LEAD = 20e-12
GUARD_SETTLE = 0.3e-9
GUARD_INPUT = 0.1e-9
HOLD_STEP = 50e-9
# PWL times of the hold run, which must resolve a picosecond at 50 us
TIME_DIGITS = 12
# the sweep deck's breakpoints at half its step over the first clock edge, from its source's rise
START_GUARD = 0.2e-9
# drift of the LSB that the logic's search measures, over the specification's range
SEARCH_CODES = (256, 768)
TEMP_RANGE = (-40.0, 125.0)
VDD_RANGE = (0.665, 0.735)
TEMP_SPAN = 20.0
VDD_SPAN = 0.010
# A quarter of the bench's step. Runs at half of it moved the drifts by at most 0.0002 %/C and
# 0.0002 %/mV at tt and ff_cold, where 2.5 ps moved them by up to 0.0005 %/C and 0.0011 %/mV.
SEARCH_STEP = 1.25e-12

# range at the fast and hot point, which no corner of the sign-off reaches
HOT_CORNER = "ff_cold"
HOT_TEMP = 125.0

# a bench pulse on the register's load before the first conversion
PRELOAD_START = 0.2e-9
PRELOAD_WIDTH = 0.2e-9

# noise estimate
NOISE_CODES = (0, MID_CODE, FULL_SCALE)
BIAS_SHARES = (0.1, 0.5, 0.9)
BAND_LOW = 10e3
BAND_HIGH = 100e9
HOLD_OHMS = 1e-3
FREE_OHMS = 1e12
# the ramp starts when it has fallen this share of its swing
RAMP_START_SHARE = 0.02
SLOPE_SPAN = 20e-12

# The ramp source's servo and its gate filter settle over milliseconds, and every transient
# starts from uic, so these nodes of dtc_ramp_source start at its own operating point.
SOURCE_INSTANCE = "xsource"
SOURCE_NODES = ("gate", "servo", "trip", "trip_b", "rtail", "rsteer", "rp1", "rp2", "rd1", "rd2",
                "am1", "am2")
# the sweep deck's dtc_core instance
SWEEP_CORE = "xdut.xcore"


def sweep_codes(step=SWEEP_STEP):
    """Dense sweep, every major transition and each bit alone, in rising order."""
    codes = set(range(0, FULL_SCALE + 1, step)) | {FULL_SCALE}
    for bit in range(1, BITS):
        codes |= {2 ** bit - 1, 2 ** bit}
    codes |= {1 << bit for bit in range(BITS)}
    return sorted(codes)


class Schedule:
    """Conversions, each (clock edge that starts it, code, sel).

    The divider's pulse rises just after the edge before the start edge, because
    flip-flop A takes it one clock later. The register loads on the converter's own
    output, so each entry's code and sel are set up before the previous start. With
    preload, a bench pulse loads the first entry's code and sel before the first
    conversion, which then needs no power-up conversion ahead of it.
    """

    def __init__(self, period=1 / CLOCK_HZ, tail=REFERENCE_CLOCKS, preload=False):
        self.period = period
        self.tail = tail
        self.preload = preload
        self.entries = []

    def add(self, clocks, code, sel=0):
        """Add a conversion a number of clocks after the previous one."""
        if not 0 <= code <= FULL_SCALE:
            raise MeasureError(f"code {code} outside 0 to {FULL_SCALE}")
        edge = self.entries[-1][0] + clocks if self.entries else FIRST_EDGE
        if self.entries and clocks < LEAST_CLOCKS:
            raise MeasureError(f"conversions {clocks} clocks apart, {LEAST_CLOCKS} needed")
        self.entries.append((edge, code, sel))

    def edge_time(self, edge):
        """Time of a clock source edge at half swing."""
        return edge * self.period + EDGE_SHARE * self.period / 2

    def starts(self):
        return [self.edge_time(edge) for edge, _, _ in self.entries]

    def stop(self):
        return self.edge_time(self.entries[-1][0]) + self.tail * self.period

    def input_pwl(self, vdd):
        points = [(0.0, 0.0)]
        for edge, _, _ in self.entries:
            rise = self.edge_time(edge - 1) + INPUT_LAG
            fall = rise + self.period
            points += [(rise, 0.0), (rise + LOGIC_EDGE, vdd), (fall, vdd),
                       (fall + LOGIC_EDGE, 0.0)]
        return pwl(points + [(self.stop(), 0.0)])

    def level_pwl(self, vdd, level):
        """PWL of one register input; level maps an entry to 0 or 1."""
        points = [(0.0, vdd * level(self.entries[0]))]
        for previous, entry in zip(self.entries[:-1], self.entries[1:]):
            change = self.edge_time(previous[0]) - CODE_LEAD
            old, new = vdd * level(previous), vdd * level(entry)
            if new != old:
                points += [(change, old), (change + LOGIC_EDGE, new)]
        return pwl(points + [(self.stop(), points[-1][1])])


def pwl(points, digits=6):
    return " ".join(f"{time:.{digits}g} {volts:.6g}" for time, volts in points)


def sweep_schedule(codes, sels=None):
    """One conversion a reference period, after warm-up conversions at the first code, to the
    end of the last output pulse."""
    sels = list(sels) if sels is not None else [0] * len(codes)
    schedule = Schedule(tail=tail_clocks(codes[-1], sels[-1]))
    for code, sel in [(codes[0], sels[0])] * WARMUP + list(zip(codes, sels)):
        schedule.add(REFERENCE_CLOCKS, code, sel)
    return schedule


def settle_chain(delays, period=1 / CLOCK_HZ):
    """Conversions (code, clocks after the previous start) that load a new code and
    convert it soon after, at gaps that grow from SETTLE_FIRST_GAP.

    delays maps a code to its settled delay.
    """
    def least(code):
        return max(LEAST_CLOCKS, math.ceil((delays[code] + SETTLE_FIRST_GAP) / period))

    top, low, high = FULL_SCALE, MID_CODE - 1, MID_CODE
    chain = [(top, REFERENCE_CLOCKS)] * WARMUP
    chain += [(top, least(top) + extra) for extra in range(3)]
    for extra in (0, 2):
        chain += [(0, least(top) + extra), (top, least(0) + extra)]
    chain += [(low, REFERENCE_CLOCKS), (high, least(low)), (low, least(high))]
    return chain


def hold_schedule(hold=HOLD, gap=HOLD_GAP, period=1 / CLOCK_HZ):
    """Clock, preset, load and input changes of the hold run, and the checks made in it.

    Preset is high from the start, while the clock runs a few cycles and stops high, and is
    held. Two loads then set the pattern and its complement, each held with the inputs turned
    over after the load. A last load of the preset code's complement is followed by preset,
    held, and by its release, held again, with the inputs left at that complement.

    Returns a dict: clock (rise times, the last one held), preset (times at which it turns,
    high from 0), loads (rise times), inputs [(time, code, sel)] from 0, checks
    [(time, code, sel, case)] and stop.
    """
    inverse = FULL_SCALE ^ PRESET_CODE
    inputs = [(0.0, inverse, 1)]
    checks = []

    def hold_checks(start, code, sel, case):
        checks.extend((start + share * hold, code, sel, case) for share in HOLD_CHECKS)

    # reset
    clock = [period * (cycle + 1) for cycle in range(HOLD_CLOCKS)]
    hold_checks(0.0, PRESET_CODE, 0, "reset")
    preset = [0.0, hold + gap]
    time = hold + gap

    # pattern and complement, each loaded once
    loads = []
    for code, sel in ((PATTERN, 1), (FULL_SCALE ^ PATTERN, 0)):
        load = time + 2 * gap
        inputs += [(time + gap, code, sel),
                   (load + LOAD_WIDTH + gap / 2, FULL_SCALE ^ code, 1 - sel)]
        loads.append(load)
        hold_checks(load, code, sel, "load")
        time = load + hold

    # preset over a loaded code, then its release
    load = time + 2 * gap
    inputs.append((time + gap, inverse, 1))
    loads.append(load)
    checks.append((load + gap / 2, inverse, 1, "load"))
    rise = load + gap
    fall = rise + hold + gap
    preset += [rise, fall]
    hold_checks(rise, PRESET_CODE, 0, "preset")
    hold_checks(fall, PRESET_CODE, 0, "release")
    return {"clock": clock, "preset": preset, "loads": loads, "inputs": inputs,
            "checks": checks, "stop": fall + hold + gap}


def guard_pwl(windows, stop, spacing=GUARD_SPACING):
    """PWL points of a source that toggles at every spacing inside each window (start, end),
    which puts a breakpoint there."""
    times = []
    for start, end in windows:
        count = math.ceil((end - start) / spacing)
        times += [start + index * spacing for index in range(count + 1)]
    kept = []
    for time in sorted(time for time in times if 0 < time < stop):
        if not kept or time - kept[-1] > spacing / 2:
            kept.append(time)
    if not kept:
        raise MeasureError("no guard window before the end of the run")
    return pwl([(0.0, 0.0)] + [(time, index % 2) for index, time in enumerate(kept, 1)],
               TIME_DIGITS)


def register_levels(code, sel):
    """The levels, 0 or 1, that the register's outputs hold, in the order of REGISTER_OUTPUTS."""
    return [(code >> bit) & 1 for bit in range(BITS - 1, -1, -1)] + [sel]


# Measurements

def conversion_edges(time, clock, out, schedule, vdd, strict=True):
    """Start clock edge, output rise and output fall of each conversion.

    Each conversion must give exactly one output pulse before the next start. Without
    strict, a conversion that does not is given a nan rise and fall.
    """
    edges = crossings(time, clock, vdd / 2, "rise")
    rises = crossings(time, out, vdd / 2, "rise")
    falls = crossings(time, out, vdd / 2, "fall")
    starts = schedule.starts()
    found = []
    for index, start in enumerate(starts):
        nearest = edges[np.argmin(np.abs(edges - start))]
        if abs(nearest - start) > 0.3 * schedule.period:
            raise MeasureError(f"no clock edge near {start:g} s")
        following = starts[index + 1] if index + 1 < len(starts) else time[-1]
        inside = rises[(rises > nearest) & (rises < following)]
        after = falls[(falls > inside[0]) & (falls < following)] if inside.size else []
        if inside.size == 1 and len(after):
            found.append((nearest, inside[0], after[0]))
        elif strict:
            raise MeasureError(f"conversion {index}: {inside.size} output edges, "
                               f"{len(after)} falls before the next start")
        else:
            found.append((nearest, math.nan, math.nan))
    return np.array(found)


def ramp_shape(time, ramp, sharp, start, vdd):
    """Ramp duration, the ramp's level where the detector switches, its start level and slope.

    The detector switches where sharp crosses half swing. The ramp starts where it has
    fallen a small share of its swing below its level at the start edge.
    """
    level = float(np.interp(start, time, ramp))
    switched = crossings(time, sharp, vdd / 2, "rise")
    switched = switched[switched > start]
    if switched.size == 0:
        raise MeasureError("the detector did not switch")
    trip_time = switched[0]
    trip = float(np.interp(trip_time, time, ramp))
    swing = level - trip
    if not swing > 0:
        raise MeasureError("the ramp did not fall before the detector switched")
    began = crossings(time, ramp, level - RAMP_START_SHARE * swing, "fall")
    began = began[(began > start) & (began < trip_time)]
    if began.size == 0:
        raise MeasureError("no ramp start found")
    # the ramp stops soon after the detector switches, so the slope is taken just before
    span = min(0.1 * (trip_time - began[0]), SLOPE_SPAN)
    slope = (trip - np.interp(trip_time - span, time, ramp)) / span
    if not slope < 0:
        raise MeasureError("the ramp is not falling at the detector's threshold")
    return trip_time - began[0], trip, level, -float(slope)


def linearity(codes, delays):
    """End-point LSB, range, DNL and INL in LSB, and non-monotonic steps.

    The DNL of a step between measured codes is its delay step per code, less one LSB.
    A step is non-monotonic when the delay does not rise.
    """
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    order = np.argsort(codes)
    codes, delays = codes[order], delays[order]
    if codes[0] != 0 or codes[-1] != FULL_SCALE or np.any(np.diff(codes) <= 0):
        raise MeasureError("the sweep must hold distinct codes from 0 to full scale")
    span = delays[-1] - delays[0]
    lsb = span / FULL_SCALE
    if not lsb > 0:
        raise MeasureError("delay does not rise over the code range")
    inl = (delays - delays[0] - lsb * codes) / lsb
    dnl = np.diff(delays) / np.diff(codes) / lsb - 1
    return {"lsb": lsb, "range": span, "inl": inl, "dnl": dnl,
            "monotonic_errors": int(np.sum(np.diff(delays) <= 0))}


def settle_gap(gaps, errors, tolerance=SETTLE_TOLERANCE_LSB):
    """Least gap from which every trial at that gap or longer is within tolerance.

    errors are in LSB. The longest trial must pass, or the converter has not settled
    within the gaps tried.
    """
    gaps = np.asarray(gaps, dtype=float)
    errors = np.abs(np.asarray(errors, dtype=float))
    order = np.argsort(gaps)
    gaps, errors = gaps[order], errors[order]
    failing = np.nonzero(errors > tolerance)[0]
    if failing.size == 0:
        return float(gaps[0])
    if failing[-1] == gaps.size - 1:
        raise MeasureError(f"not settled within {tolerance} LSB at the longest gap, "
                           f"{gaps[-1] * 1e9:.2f} ns")
    return float(gaps[failing[-1] + 1])


def register_errors(table, checks, vdd, margin=HOLD_MARGIN):
    """Register outputs away from the level that they must hold, counted over the checks.

    An output holds its level while it is within margin times vdd of that level's rail.
    Returns the total and a count for each case.
    """
    missing = [name for name in ("time",) + REGISTER_OUTPUTS if name not in table]
    if missing:
        raise MeasureError(f"the hold run wrote no {', '.join(missing)}")
    time = np.asarray(table["time"], dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("the hold run's time is not rising")
    if not checks:
        raise MeasureError("no hold checks")
    outputs = {name: np.asarray(table[name], dtype=float) for name in REGISTER_OUTPUTS}
    for name, values in outputs.items():
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} is not finite over the hold run")
    counts = {}
    for instant, code, sel, case in checks:
        if not time[0] <= instant <= time[-1]:
            raise MeasureError(f"check at {instant:g} s lies outside the hold run")
        wrong = 0
        for name, level in zip(REGISTER_OUTPUTS, register_levels(code, sel)):
            value = float(np.interp(instant, time, outputs[name]))
            if abs(value - level * vdd) > margin * vdd:
                wrong += 1
        counts[case] = counts.get(case, 0) + wrong
    return sum(counts.values()), counts


def window_charge(frequency, density, duration, low=BAND_LOW, high=BAND_HIGH):
    """rms charge that a current noise density (A/rtHz) delivers over duration.

    The window's weight is sin^2(pi f T) / (pi f)^2; the density is interpolated
    on a grid fine enough to follow the weight's ripple.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > low or frequency[-1] < high or np.any(density <= 0):
        raise MeasureError("the noise run does not cover the band")
    corner = min(1 / duration, high)
    grid = np.concatenate((np.geomspace(low, corner, 2000),
                           np.arange(corner, high, 0.02 / duration)[1:]))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    weight = np.sin(np.pi * grid * duration) ** 2 / (np.pi * grid) ** 2
    return math.sqrt(np.trapezoid(power * weight, grid))


def sampled_rms(frequency, density, low=BAND_LOW, high=BAND_HIGH):
    """rms of a precharged node's voltage noise density (V/rtHz) over the band, less the
    floor that stays flat to the band's top.

    The floor is the on switches' noise passed through the bank, which the ramp term
    already counts.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 10:
        raise MeasureError("the noise run does not cover the band")
    power = np.clip(density[inside] ** 2 - density[inside][-1] ** 2, 0, None)
    return math.sqrt(np.trapezoid(power, frequency[inside]))


# Decks

def conversion_deck(name, schedule, vdd, step, output, start, core=SWEEP_CORE):
    """Deck name with the clock, input, start guard, ramp source start and written vectors of a
    schedule, its dtc_core instance at the path core. The caller sets the code and sel."""
    deck = spice.Deck(name)
    deck.replace(".ic", start)
    deck.param(clk_period=f"{schedule.period:.6g}",
               clk_edge=f"{EDGE_SHARE * schedule.period:.6g}",
               clk_width=f"{(0.5 - EDGE_SHARE) * schedule.period:.6g}",
               tstep=f"{step:.6g}", tstop=f"{schedule.stop():.6g}")
    deck.replace("Vin", f"Vin in_src 0 pwl({schedule.input_pwl(vdd)})")
    first = schedule.period
    guard = guard_pwl([(first, first + START_GUARD)], schedule.stop(), step / 2)
    deck.replace("Vguard", f"Vguard guard 0 pwl({guard})")
    return deck.replace("wrdata", f"wrdata {output} v(clk) v(out) i(Vdut) "
                                  f"v({core}.ramp) v({core}.sharp)")


def sweep_deck(schedule, vdd, step, output, start):
    deck = conversion_deck("dtc_sweep", schedule, vdd, step, output, start)
    deck.replace("Vsel", f"Vsel sel 0 pwl({schedule.level_pwl(vdd, lambda entry: entry[2])})")
    for bit in range(BITS):
        levels = schedule.level_pwl(vdd, lambda entry, bit=bit: (entry[1] >> bit) & 1)
        deck.replace(f"Vcode{bit}", f"Vcode{bit} code{bit} 0 pwl({levels})")
    deck.replace("Vpreset", "Vpreset preset 0 0")
    if schedule.preload:
        with_preload(deck, vdd)
    return deck


def hold_deck(schedule, vdd, share, output, start):
    """The hold deck with its breakpoints and longest step scaled by share, and start as the
    ramp source's .ic."""
    deck = spice.Deck("dtc_hold")
    deck.replace(".ic", start)
    stop = schedule["stop"]
    spacing = share * GUARD_SPACING
    deck.param(tstep=f"{spacing:.6g}", tmax=f"{share * HOLD_STEP:.6g}", tstop=f"{stop:.6g}")
    period = 1 / CLOCK_HZ
    edge = EDGE_SHARE * period

    # clock cycles, then the clock held high from its last rise
    clock = [(0.0, 0.0)]
    for rise in schedule["clock"][:-1]:
        fall = rise + period / 2
        clock += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    last = schedule["clock"][-1]
    clock += [(last, 0.0), (last + edge, vdd), (stop, vdd)]
    deck.replace("Vclk", f"Vclk clk_src 0 pwl({pwl(clock, TIME_DIGITS)})")

    # load pulses and preset
    load = [(0.0, 0.0)]
    for rise in schedule["loads"]:
        load += [(rise, 0.0), (rise + LOGIC_EDGE, vdd), (rise + LOAD_WIDTH, vdd),
                 (rise + LOAD_WIDTH + LOGIC_EDGE, 0.0)]
    deck.replace("Vload", f"Vload load_src 0 pwl({pwl(load + [(stop, 0.0)], TIME_DIGITS)})")
    level = vdd
    preset = [(0.0, vdd)]
    for turn in schedule["preset"][1:]:
        preset += [(turn, level), (turn + LOGIC_EDGE, vdd - level)]
        level = vdd - level
    preset.append((stop, level))
    deck.replace("Vpreset", f"Vpreset preset_src 0 pwl({pwl(preset, TIME_DIGITS)})")

    # code and sel inputs
    def levels(value):
        points = [(0.0, vdd * value(schedule["inputs"][0]))]
        for entry in schedule["inputs"][1:]:
            new = vdd * value(entry)
            if new != points[-1][1]:
                points += [(entry[0], points[-1][1]), (entry[0] + LOGIC_EDGE, new)]
        return pwl(points + [(stop, points[-1][1])], TIME_DIGITS)

    deck.replace("Vsel", f"Vsel sel 0 pwl({levels(lambda entry: entry[2])})")
    for bit in range(BITS):
        deck.replace(f"Vcode{bit}", f"Vcode{bit} code{bit} 0 "
                     f"pwl({levels(lambda entry, bit=bit: (entry[1] >> bit) & 1)})")

    # short steps about every edge
    windows = [(0.0, schedule["clock"][-1] + GUARD_SETTLE)]
    windows += [(time - GUARD_LEAD, time + GUARD_SETTLE)
                for time in schedule["loads"] + schedule["preset"][1:]]
    windows += [(entry[0] - GUARD_LEAD, entry[0] + GUARD_INPUT)
                for entry in schedule["inputs"][1:]]
    deck.replace("Vguard", f"Vguard guard 0 pwl({guard_pwl(windows, stop, spacing)})")

    vectors = "v(load) v(preset) v(out) " + " ".join(REGISTER_OUTPUTS)
    deck.replace("save", f"save {vectors}")
    return deck.replace("wrdata", f"wrdata {output} {vectors}")
def with_preload(deck, vdd):
    """Drive the register's load from out or a bench pulse, through a 1-fin NOR and inverter.

    The converter's instance must have its load on out. The pulse loads the code and sel that
    the sources hold from the start of the run.
    """
    lines = [line for line in deck.lines if line.split() and line.split()[0].lower() == "xdut"]
    if len(lines) != 1:
        raise spice.SimulationError(f"deck {deck.name}: {len(lines)} converter instances, "
                                    "one expected")
    tokens = lines[0].split()
    # in clk sel code9 .. code0 load, then the ports that follow it
    if len(tokens) < 16 or tokens[14] != "out":
        raise spice.SimulationError(f"deck {deck.name}: the converter's load is not on out")
    tokens[14] = "load"
    rise = PRELOAD_START + PRELOAD_WIDTH
    gate = [" ".join(tokens),
            f"Vpreload preload 0 pwl(0 0 {PRELOAD_START:.6g} 0 "
            f"{PRELOAD_START + LOGIC_EDGE:.6g} {vdd:.6g} {rise:.6g} {vdd:.6g} "
            f"{rise + LOGIC_EDGE:.6g} 0)",
            "Npre1_p pre_or1 preload vdd vdd pmos_lvt nfin=1",
            "Npre2_p load_b out pre_or1 vdd pmos_lvt nfin=1",
            "Npre1_n load_b preload 0 0 nmos_lvt nfin=1",
            "Npre2_n load_b out 0 0 nmos_lvt nfin=1",
            "Nload_p load load_b vdd vdd pmos_lvt nfin=1",
            "Nload_n load load_b 0 0 nmos_lvt nfin=1",
            "Cw_pre_or1 pre_or1 0 {cwire}",
            "Cw_load_b load_b 0 {cwire}",
            "Cw_load load 0 {cwire}"]
    return deck.replace("Xdut", "\n".join(gate))


def noise_deck(vdd, code, go, hold, ohms, node, output, guess):
    deck = spice.Deck("dtc_noise")
    deck.replace(".nodeset", guess)
    for bit in range(BITS):
        deck.replace(f"Vq{bit}", f"Vq{bit} q{bit} 0 {vdd * ((code >> bit) & 1):.6g}")
    deck.replace("Vgo", f"Vgo xcore.go 0 {vdd * go:.6g}")
    deck.replace("Vhold", f"Vhold xcore.ramp hold dc {hold:.6g} ac 1")
    deck.replace("Rhold", f"Rhold hold 0 {ohms:.6g} noisy=0")
    deck.replace("noise", f"noise {node} vhold dec 20 1k 100g")
    return deck.replace("wrdata", f"wrdata {output} onoise_spectrum")


# Runs

def reference_ic(folder, prefix, card=".ic"):
    """.ic line that starts the ramp source of the dtc_core instance prefix (for example
    xcore.xdtc) at its operating point at the corner of folder, which must hold corner.sp.
    With card=".nodeset" the same levels only guide an operating point."""
    deck = spice.Deck("dtc_reference_op")
    vectors = [f"v({SOURCE_INSTANCE}.{node})" for node in SOURCE_NODES]
    deck.replace("print", "print " + " ".join(vectors))
    log = deck.run(folder, "dtc_reference_op")
    values = spice.read_figures(log, vectors)
    finite(**{node: values[vector] for node, vector in zip(SOURCE_NODES, vectors)})
    return f"{card} " + " ".join(f"v({prefix}.{SOURCE_INSTANCE}.{node})={values[vector]:.7g}"
                                 for node, vector in zip(SOURCE_NODES, vectors))



def write_conditions(folder, netlist, temp=None, vdd=None):
    """Write corner.sp into folder: the corner header, the cells of netlist and, where given, a
    temperature or supply in place of the corner's.

    The conditions follow the header, and ngspice keeps the last .temp and the last value of a
    .param.
    """
    header = pathlib.Path(os.environ.get("SIGNOFF_HEADER", ""))
    if not header.is_file():
        raise spice.SimulationError("SIGNOFF_HEADER does not name a file")
    lines = ["* corner and cells of this run", f".include {header}", f".include {netlist}"]
    if temp is not None:
        lines.append(f".temp {temp:.6g}")
    if vdd is not None:
        lines.append(f".param vdd={vdd:.6g}")
    path = pathlib.Path(folder) / spice.CORNER_FILE
    path.write_text("\n".join(lines) + "\n")
    return path


class Converter:
    """Runs of the converter at the corner of one run folder, or at another temperature or
    supply with the corner's process and passives.

    netlist names the cells to include, the run's own ($SIGNOFF_NETLIST) unless given. The
    transients run through deck, called as sweep_deck is, whose dtc_core instance is at core.
    """

    def __init__(self, folder, temp=None, vdd=None, netlist=None, deck=None, core=SWEEP_CORE):
        self.folder = pathlib.Path(folder)
        spice.prepare(self.folder)
        netlist = pathlib.Path(netlist or os.environ.get("SIGNOFF_NETLIST", ""))
        if not netlist.is_file():
            raise spice.SimulationError(f"no netlist file {netlist}")
        for cell in ("dtc", "bbpd"):
            if not re.search(rf"^\.subckt\s+{cell}\s", netlist.read_text(), re.MULTILINE):
                raise spice.SimulationError(f"the run's netlist has no cell {cell}")
        write_conditions(self.folder, netlist.resolve(), temp, vdd)
        self.vdd = spice.corner_value("vdd") if vdd is None else vdd
        self.temp = spice.corner_value("temp") if temp is None else temp
        self.deck = deck or sweep_deck
        self.core = core
        self._source = None
        self.runs = 0

    def source_levels(self):
        """.ic of the transient deck and .nodeset of the noise deck for the ramp source, from its
        operating point in this folder, found at the first run that needs them."""
        if self._source is None:
            self._source = (reference_ic(self.folder, self.core),
                            reference_ic(self.folder, "xcore", ".nodeset"))
        return self._source

    def simulate(self, schedule, name, step=LONGEST_STEP):
        """Run a schedule through the sweep deck with a longest time step; returns the waveforms.

        With steps over 5 ps the transistor model can meet a NaN and stop with
        'Timestep too small'; such a run is repeated with a shorter step.
        """
        self.runs += 1
        for retry, share in enumerate(STEP_RETRIES):
            run_name = f"{name}_{self.runs:02d}" + (f"_retry{retry}" if retry else "")
            try:
                self.deck(schedule, self.vdd, share * step, f"{run_name}.dat",
                          self.source_levels()[0]).run(self.folder, run_name)
            except spice.SimulationError:
                log = self.folder / f"{run_name}.log"
                if retry + 1 < len(STEP_RETRIES) and log.is_file() \
                        and "Timestep too small" in log.read_text():
                    spice.progress(f"{run_name}: timestep too small, repeating with a shorter step")
                    continue
                raise
            return spice.read_table(self.folder / f"{run_name}.dat", schedule.stop())
        raise spice.SimulationError(f"{name}: no run completed")

    def convert(self, schedule, name, strict=True, step=LONGEST_STEP, warmup=WARMUP):
        """Per conversion: start, output rise and fall, and with strict the ramp's shape after
        the warm-up conversions; plus the waveforms."""
        spice.progress(f"dtc {name}: {len(schedule.entries)} conversions")
        table = self.simulate(schedule, name, step)
        time = table["time"]
        edges = conversion_edges(time, table["v(clk)"], table["v(out)"], schedule, self.vdd,
                                 strict)
        shapes = np.full((len(edges), 4), math.nan)
        if strict:
            shapes = np.array([ramp_shape(time, table[f"v({self.core}.ramp)"],
                                          table[f"v({self.core}.sharp)"], start, self.vdd)
                               for start in edges[warmup:, 0]]).reshape(-1, 4)
            shapes = np.vstack((np.full((warmup, 4), math.nan), shapes))
        return {"start": edges[:, 0], "rise": edges[:, 1], "fall": edges[:, 2],
                "delay": edges[:, 1] - edges[:, 0], "width": edges[:, 2] - edges[:, 1],
                "duration": shapes[:, 0], "trip": shapes[:, 1], "level": shapes[:, 2],
                "slope": shapes[:, 3], "table": table}

    def hold(self):
        """The hold run: register outputs off their held level, in total and by case.

        A run that stops with 'Timestep too small' is repeated with closer breakpoints and a
        shorter longest step.
        """
        schedule = hold_schedule()
        self.runs += 1
        spice.progress(f"dtc hold: {len(schedule['checks'])} checks of {len(REGISTER_OUTPUTS)} "
                       f"outputs over {schedule['stop'] * 1e6:.2f} us")
        for retry, share in enumerate(STEP_RETRIES):
            name = f"hold_{self.runs:02d}" + (f"_retry{retry}" if retry else "")
            try:
                hold_deck(schedule, self.vdd, share, f"{name}.dat",
                          self.source_levels()[0]).run(self.folder, name)
            except spice.SimulationError:
                log = self.folder / f"{name}.log"
                if retry + 1 < len(STEP_RETRIES) and log.is_file() \
                        and "Timestep too small" in log.read_text():
                    spice.progress(f"{name}: timestep too small, repeating with shorter steps")
                    continue
                raise
            break
        table = spice.read_table(self.folder / f"{name}.dat", schedule["stop"])

        # confirm that the loads and preset's turns took place, past preset's rise from 0 V at
        # the start
        time = table["time"]
        loads = crossings(time, table["v(load)"], self.vdd / 2, "rise")
        turns = crossings(time, table["v(preset)"], self.vdd / 2, "both")
        turns = turns[turns > schedule["clock"][0]]
        if loads.size != len(schedule["loads"]) or turns.size != len(schedule["preset"]) - 1:
            raise MeasureError(f"{name}: {loads.size} loads and {turns.size} preset turns, "
                               f"{len(schedule['loads'])} and {len(schedule['preset']) - 1} set")
        starts = crossings(time, table["v(out)"], self.vdd / 2, "rise").size
        if starts:
            spice.progress(f"  the converter's output rose {starts} times with the clock held")
        return register_errors(table, schedule["checks"], self.vdd)

    def noise_run(self, code, go, hold, ohms, node):
        self.runs += 1
        name = f"noise_{self.runs:02d}"
        log = noise_deck(self.vdd, code, go, hold, ohms, node, f"{name}.dat",
                              self.source_levels()[1]).run(
            self.folder, name)
        found = re.findall(r"^i\(vhold\)\s*=\s*(\S+)", log, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{name}: no hold current printed")
        table = spice.read_table(self.folder / f"{name}.dat")
        return table["frequency"], table["onoise_spectrum"], abs(float(found[0]))

    def noise(self, code, duration, trip, level, slope):
        """Delay noise estimate (s rms) at one code, from .noise at the ramp's bias points.

        Ramp: the current noise into the node held at points between its start level and
        the detector's threshold, integrated as charge over the ramp's duration, over the
        mean ramp current. Precharge: the node's voltage noise while precharged, which the
        precharge device leaves on it when it turns off, over the ramp's slope at the
        threshold. Both are integrated from 10 kHz. The detector's own noise is left out.
        """
        charges, currents = [], []
        for share in BIAS_SHARES:
            frequency, density, current = self.noise_run(
                code, 1, level - share * (level - trip), HOLD_OHMS, "v(sense)")
            charges.append(window_charge(frequency, density, duration))
            currents.append(current)
        ramp = math.sqrt(np.mean(np.square(charges))) / np.mean(currents)
        frequency, density, _ = self.noise_run(code, 0, self.vdd, FREE_OHMS, "v(xcore.ramp)")
        precharge = sampled_rms(frequency, density) / slope
        return math.hypot(ramp, precharge), ramp, precharge


def delay_bound(code, sel=0, period=1 / CLOCK_HZ):
    """Delay that no corner's conversion at code passes, from the start clock edge."""
    return BOUND_PEDESTAL + BOUND_LSB * code + sel * period


def tail_clocks(code, sel=0, period=1 / CLOCK_HZ):
    """Clocks from the start of a run's last conversion to its end, past the output pulse."""
    return math.ceil((delay_bound(code, sel, period) + TRANSFER_TAIL) / period)


def packed_schedule(conversions, period=1 / CLOCK_HZ, warmup=WARMUP, preload=False):
    """Conversions (code, sel) after warm-up conversions at the first one, each started as soon
    as the previous one's load has settled by the delay bound.

    Without preload the first warm-up runs at the register's power-up code, so full scale is
    allowed for it.
    """
    def clocks_after(code, sel):
        return max(LEAST_CLOCKS, math.ceil((delay_bound(code, sel, period) + TRANSFER_SETTLE)
                                           / period))

    if warmup < 1:
        raise MeasureError("a packed schedule needs a warm-up conversion")
    schedule = Schedule(period, tail_clocks(*conversions[-1], period), preload)
    entries = [conversions[0]] * warmup + list(conversions)
    schedule.add(REFERENCE_CLOCKS, *entries[0])
    schedule.add(clocks_after(*entries[0]) if preload else clocks_after(FULL_SCALE, 0),
                 *entries[1])
    for previous, entry in zip(entries[1:-1], entries[2:]):
        schedule.add(clocks_after(*previous), *entry)
    return schedule


def check_settled(result, floor=SETTLE_FLOOR):
    """Stop when a conversion started sooner than floor after the previous load."""
    gaps = result["start"][1:] - result["rise"][:-1]
    if np.any(gaps < floor):
        index = int(np.argmin(gaps)) + 1
        raise MeasureError(f"conversion {index} started {gaps[index - 1] * 1e9:.3f} ns after the "
                           f"previous load, under {floor * 1e9:g} ns; the delay bound is short")


def transfer(bench_folder, codes, noise_codes=NOISE_CODES, select=False):
    """Measured delay of the converter for each code, at the corner of the calling bench.

    Runs the sweep deck in the folder dtc_transfer inside bench_folder, through the
    converter's register with its output loaded as in the loop. The codes are converted in
    rising order, each as soon as the previous load has settled (delay_bound() plus
    TRANSFER_SETTLE), not once a reference period. The calling bench's netlist
    ($SIGNOFF_NETLIST) must hold the cells dtc and bbpd.

    Returns a dict:
      codes     the codes asked for, in the order given
      delay_s   delay from the start clock edge to out's rise, seconds, one per code
      width_s   out's least high time over the conversions
      lsb_s     end-point LSB over codes 0 to 1023, seconds, when both ends were converted
    With noise_codes (converted too; none for no noise estimate):
      noise_s   delay noise estimate, seconds rms, one per code, interpolated in variance
                between the noise codes (an estimate from .noise at the ramp's bias points,
                not a transient noise run)
      noise_points  {code: seconds rms} at each noise code
    With select (code 512 is converted at sel 0 and then at sel 1):
      sel_step_s  delay at sel 1 less delay at sel 0 less one clock period, at code 512
    """
    codes = [int(code) for code in codes]
    noise_codes = sorted(int(code) for code in noise_codes)
    swept = set(codes) | set(noise_codes) | ({MID_CODE} if select else set())
    conversions = []
    for code in sorted(swept):
        conversions.append((code, 0))
        if select and code == MID_CODE:
            conversions.append((code, 1))
    converter = Converter(pathlib.Path(bench_folder) / "dtc_transfer")
    result = converter.convert(packed_schedule(conversions), "transfer")
    check_settled(result)
    delays = result["delay"][WARMUP:]
    measured = {code: delay for (code, sel), delay in zip(conversions, delays) if sel == 0}
    found = {"codes": codes, "delay_s": np.array([measured[code] for code in codes]),
             "width_s": float(np.min(result["width"][WARMUP:]))}
    if 0 in measured and FULL_SCALE in measured:
        found["lsb_s"] = (measured[FULL_SCALE] - measured[0]) / FULL_SCALE
    if select:
        index = conversions.index((MID_CODE, 1))
        found["sel_step_s"] = delays[index] - delays[index - 1] - 1 / CLOCK_HZ
    if noise_codes:
        points = {}
        for code in noise_codes:
            index = WARMUP + conversions.index((code, 0))
            points[code] = converter.noise(code, result["duration"][index],
                                           result["trip"][index], result["level"][index],
                                           result["slope"][index])[0]
        variance = np.interp(codes, noise_codes, [points[code] ** 2 for code in noise_codes])
        found["noise_s"] = np.sqrt(variance)
        found["noise_points"] = points
    return found


def span_inside(centre, span, low, high):
    """Ends of a span centred on centre, moved inward where it would leave low to high."""
    if not low <= centre <= high:
        raise MeasureError(f"{centre:g} lies outside {low:g} to {high:g}")
    if not 0 < span <= high - low:
        raise MeasureError(f"a span of {span:g} does not fit {low:g} to {high:g}")
    start = min(max(centre - span / 2, low), high - span)
    return round(start, 9), round(start + span, 9)


def search_lsb(delays):
    """The LSB that the logic's search measures: the delay step from the lower to the upper
    search code over their distance, from sel 0 conversions. delays maps a code to its delay."""
    low, high = SEARCH_CODES
    missing = [code for code in SEARCH_CODES if code not in delays]
    if missing:
        raise MeasureError(f"no delay at code {missing[0]}")
    lsb = (delays[high] - delays[low]) / (high - low)
    if not (math.isfinite(lsb) and lsb > 0):
        raise MeasureError(f"the delay does not rise from code {low} to {high}")
    return lsb


def drift_pct(lsbs, span):
    """Change of the LSB from the low end of a span to the high end, in percent of their mean
    per unit of the span."""
    if len(lsbs) != 2:
        raise MeasureError(f"{len(lsbs)} LSBs, one at each end of the span expected")
    first, second = (float(lsb) for lsb in lsbs)
    if not (math.isfinite(first) and math.isfinite(second) and first > 0 and second > 0):
        raise MeasureError(f"LSBs {first:g} and {second:g} are not both positive")
    if not span > 0:
        raise MeasureError("the span must be positive")
    return 100 * (second - first) / ((first + second) / 2) / span


def search_slope(folder, temp=None, vdd=None):
    """Search LSB at the run's corner, or at another temperature or supply, from a short run."""
    converter = Converter(folder, temp, vdd)
    schedule = packed_schedule([(code, 0) for code in SEARCH_CODES], warmup=1, preload=True)
    result = converter.convert(schedule, "search", step=SEARCH_STEP, warmup=1)
    check_settled(result)
    return search_lsb(dict(zip(SEARCH_CODES, result["delay"][1:])))


def hot_range(folder):
    """Range and end-point LSB at HOT_TEMP with the run's supply and passives."""
    converter = Converter(folder, temp=HOT_TEMP)
    codes = [0, FULL_SCALE]
    schedule = packed_schedule([(code, 0) for code in codes], warmup=1, preload=True)
    result = converter.convert(schedule, "hot", warmup=1)
    check_settled(result)
    shape = linearity(codes, result["delay"][1:])
    return shape["range"], shape["lsb"]


def main():
    folder = spice.workdir()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise spice.SimulationError("SIGNOFF_CORNER is not set, so the hot point cannot be placed")
    converter = Converter(folder)
    period = 1 / CLOCK_HZ

    # sweep the codes, then compare sel = 1 with sel = 0 and hold a mid code for power
    codes = sweep_codes()
    tail = [(MID_CODE, 0), (MID_CODE, 0), (MID_CODE, 1), (MID_CODE, 0)]
    schedule = sweep_schedule(codes + [code for code, _ in tail],
                              [0] * len(codes) + [sel for _, sel in tail])
    sweep = converter.convert(schedule, "sweep")
    count = len(codes)
    delays = sweep["delay"][WARMUP:WARMUP + count]
    widths = sweep["width"][WARMUP:WARMUP + count]
    figures = {}
    shape = linearity(codes, delays)
    figures["range_ns"] = shape["range"] * 1e9
    figures["lsb_ps"] = shape["lsb"] * 1e12
    figures["monotonic_errors"] = shape["monotonic_errors"]
    figures["dnl_lsb"] = float(np.max(np.abs(shape["dnl"])))
    figures["inl_lsb"] = float(np.max(np.abs(shape["inl"])))
    spice.progress(f"dtc sweep: LSB {shape['lsb'] * 1e12:.4f} ps, pedestal "
                   f"{delays[0] * 1e12:.1f} ps, out pulse {widths.min() * 1e12:.0f} to "
                   f"{widths.max() * 1e12:.0f} ps")
    for code, delay, dnl in zip(codes[1:], delays[1:], shape["dnl"]):
        spice.progress(f"  code {code:4d}: {delay * 1e12:9.3f} ps, DNL {dnl:+.3f}")

    # sel = 1 takes the same edge one clock later
    clock = crossings(sweep["table"]["time"], sweep["table"]["v(clk)"], converter.vdd / 2, "rise")
    clock_period = float(np.mean(np.diff(clock)))
    tail_delays = sweep["delay"][WARMUP + count:]
    error = tail_delays[2] - (tail_delays[1] + tail_delays[3]) / 2 - clock_period
    figures["sel_step_error_ps"] = error * 1e12
    spice.progress(f"dtc sel = 1 at code {MID_CODE}: {error * 1e12:+.3f} ps off one clock period")

    # power over the reference period of the second mid-code conversion
    held = WARMUP + count + 1
    start = sweep["start"][held] - CODE_LEAD
    stop = start + REFERENCE_CLOCKS * period
    time, current = sweep["table"]["time"], sweep["table"]["i(Vdut)"]
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    charge = np.trapezoid(np.interp(grid, time, current), grid)
    figures["power_mw"] = -charge / (stop - start) * converter.vdd * 1e3

    # load a new code and convert it after growing gaps
    settled = dict(zip(codes, delays))
    chain = settle_chain(settled, period)
    schedule = Schedule(period, tail_clocks(chain[-1][0]))
    for code, clocks in chain:
        schedule.add(clocks, code)
    trials = converter.convert(schedule, "settle", strict=False)
    if np.isnan(trials["rise"][WARMUP - 1]):
        raise MeasureError("the settling run lost a warm-up conversion")
    # a lost conversion counts as unsettled at its gap and leaves the next one's gap unknown
    gaps = trials["start"][WARMUP:] - trials["rise"][WARMUP - 1:-1]
    errors = [(delay - settled[code]) / shape["lsb"]
              for delay, (code, _) in zip(trials["delay"][WARMUP:], chain[WARMUP:])]
    errors = np.array([math.inf if math.isnan(error) else error for error in errors])
    known = ~np.isnan(gaps)
    gaps, errors = gaps[known], errors[known]
    chain = [entry for entry, keep in zip(chain[WARMUP:], known) if keep]
    for (code, _), gap, error in zip(chain, gaps, errors):
        spice.progress(f"  code {code:4d} {gap * 1e9:5.2f} ns after load: {error:+.3f} LSB")
    figures["settle_ns"] = settle_gap(gaps, errors) * 1e9

    # hold loaded and preset codes with the half-rate clock held still
    started = spice.cpu_seconds()
    errors, cases = converter.hold()
    for case, count in cases.items():
        spice.progress(f"  hold {case}: {count} outputs off their level")
    spice.progress(f"  hold run: {spice.cpu_seconds() - started:.1f} CPU s")
    figures["hold_errors"] = errors

    # delay noise estimate at the mid code
    index = WARMUP + codes.index(MID_CODE)
    total, ramp, precharge = converter.noise(
        MID_CODE, sweep["duration"][index], sweep["trip"][index], sweep["level"][index],
        sweep["slope"][index])
    spice.progress(f"dtc noise at code {MID_CODE} (estimate): ramp {ramp * 1e12:.3f} ps, "
                   f"precharge {precharge * 1e12:.3f} ps, "
                   f"ramp {sweep['duration'][index] * 1e12:.0f} ps long")
    figures["noise_ps"] = total * 1e12

    # drift of the search LSB, each span moved inward at the ends of the range
    temps = span_inside(converter.temp, TEMP_SPAN, *TEMP_RANGE)
    supplies = span_inside(converter.vdd, VDD_SPAN, *VDD_RANGE)
    conditions = {(temp, converter.vdd) for temp in temps}
    conditions |= {(converter.temp, vdd) for vdd in supplies}
    slopes = {}
    for temp, vdd in sorted(conditions):
        slope = search_slope(folder / f"search_{temp:g}C_{vdd * 1e3:g}mV", temp, vdd)
        slopes[(temp, vdd)] = slope
        spice.progress(f"dtc search LSB at {temp:g} C and {vdd * 1e3:g} mV: "
                       f"{slope * 1e12:.5f} ps")
    figures["lsb_temp_pct_per_c"] = drift_pct(
        [slopes[(temp, converter.vdd)] for temp in temps], TEMP_SPAN)
    figures["lsb_supply_pct_per_mv"] = drift_pct(
        [slopes[(converter.temp, vdd)] for vdd in supplies], VDD_SPAN * 1e3)
    names = ["range_ns", "lsb_ps", "monotonic_errors", "dnl_lsb", "inl_lsb", "settle_ns",
             "hold_errors", "sel_step_error_ps", "noise_ps", "power_mw", "lsb_temp_pct_per_c",
             "lsb_supply_pct_per_mv"]

    # range at the hot point, beside the fast corner
    if corner == HOT_CORNER:
        span, lsb = hot_range(folder / "hot")
        figures["range_hot_ns"] = span * 1e9
        figures["lsb_hot_ps"] = lsb * 1e12
        names += ["range_hot_ns", "lsb_hot_ps"]
        spice.progress(f"dtc at {HOT_TEMP:g} C and {converter.vdd * 1e3:g} mV: range "
                       f"{span * 1e9:.4f} ns, LSB {lsb * 1e12:.4f} ps")

    finite(**figures)
    for name in names:
        spice.report(name, figures[name])
    spice.report("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError) as error:
        print(f"dtc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
