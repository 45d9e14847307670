"""Divider and calibration counter bench."""

import math
import sys

import numpy as np

import spice
from measure import MeasureError, crossings, finite

RATIOS = (4, 5, 6, 7, 8, 9, 10)
NOMINAL_HZ = 2.5e9
REFERENCE_PERIOD = 4e-9

# sources and time steps
EDGE_SHARE = 0.15
LOGIC_EDGE = 20e-12
STEPS_PER_PERIOD = 50
LONGEST_STEP = 5e-12
STEP_RETRIES = (1.0, 0.5, 0.25)

# speed searches
DIVIDER_SEARCH_HZ = (1.0e9, 12.0e9)
DIVIDER_TOLERANCE_HZ = 0.5e9
COUNTER_SEARCH_HZ = (1.0e9, 8.0e9)
COUNTER_TOLERANCE_HZ = 0.5e9
COUNTER_SEARCH_CYCLES = 24

# preset release sweep
RELEASE_RATIO = 8
RELEASE_PHASES = 8
RELEASE_HOLD = 3
RELEASE_PERIODS = 1
# The retiming flip-flop samples behind the clock buffer, so a clock edge this
# close to preset's fall, in clock periods, may count either way.
RELEASE_WINDOW = 0.1

# carry sweep
CARRY_RATIOS = (4, 9)
CARRY_PHASES = 10
CARRY_HOLD = 4
# Transitions that must be taken as steady come this many clock periods after a load.
CARRY_SETTLE = 2.5
# A load with no carry change within this many clock periods either side of its
# edge must divide by m plus that carry.
CARRY_WINDOW = 0.5
# The carry flip-flop samples 1.1 to 2.5 times the clock node's own delay after the
# source's mid-swing, depending on the corner. A wrong guess costs the sweep only its
# last pairs.
SAMPLING_DELAYS = 2

# counter reads
COUNT_BITS = 12
NOMINAL_GATE_PERIODS = 4
TOP_GATE_PERIODS = 2
COUNT_HOLD = 20e-9
GATE_PHASE = 0.35


class Schedule:
    """Piecewise-constant logic levels, set at times counted in clock periods."""

    def __init__(self, period, initial):
        self.period = period
        self.changes = {name: [(0.0, level)] for name, level in initial.items()}

    def set(self, name, cycles, level):
        self.changes[name].append((cycles * self.period, level))

    def level(self, name, time):
        value = self.changes[name][0][1]
        for start, level in self.changes[name]:
            if start <= time:
                value = level
        return value

    def times(self, name):
        """Times at which a signal changes."""
        return [start for start, _ in self.changes[name][1:]]

    def pwl(self, name, vdd, bit=None):
        """PWL points of a signal, or of one bit of a numeric signal."""
        points = []
        previous = None
        for start, level in self.changes[name]:
            volts = vdd if ((level >> bit) & 1 if bit is not None else level) else 0.0
            if previous is None:
                points.append((0.0, volts))
            elif volts != previous:
                points += [(start, previous), (start + LOGIC_EDGE, volts)]
            previous = volts
        if len(points) == 1:
            points.append((self.period, points[0][1]))
        return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def plan_divider(period, periods_each, full=False):
    """Ratio sweep, and with full a set of ratio changes and a preset in mid-count.

    Source edge n comes at n periods. A load edge starts each fb period, and
    every m change falls between loads. Returns the schedule and its length
    in periods.
    """
    schedule = Schedule(period, {"m": RATIOS[0], "carry": 0, "preset": 1})
    release = 4
    schedule.set("preset", release + 0.5, 0)
    load = release + RATIOS[0]
    ratio = RATIOS[0]

    # sweep the ratios, changing m in mid-period
    for following in RATIOS[1:] + (None,):
        load += ratio * (periods_each - 1)
        if following is None:
            break
        schedule.set("m", load + ratio / 2, following)
        load += ratio
        ratio = following
    load += ratio
    if not full:
        return schedule, load + 2

    # change between 10 and 5 at several phases within a count
    for new, phase in ((5, 1.5), (10, 4.5), (5, 9.5), (10, 0.5), (5, 5.5), (10, 2.5)):
        schedule.set("m", load + phase, new)
        load += ratio + new
        ratio = new

    # hold a preset in mid-count and release it in mid-cycle
    schedule.set("preset", load + 3.3, 1)
    release = load + 9
    schedule.set("preset", release + 0.5, 0)
    # the retiming flip-flop holds the load one edge past the release
    load = release + 1 + 2 * ratio
    return schedule, load + 2


def plan_release(period, ratio=RELEASE_RATIO, phases=RELEASE_PHASES, later=RELEASE_PERIODS):
    """Preset pulses at one ratio, each released at the next phase of the clock period.

    Returns the schedule, the (rise, fall) times of each pulse and the length in periods.
    """
    schedule = Schedule(period, {"m": ratio, "carry": 0, "preset": 1})
    pulses = []
    rise = 0.0
    for index in range(phases):
        fall = math.floor(rise) + RELEASE_HOLD + index / phases
        schedule.set("preset", fall, 0)
        pulses.append((rise * period, fall * period))
        # rise again once the first fb edge and the later periods are through
        rise = math.ceil(fall) + (later + 1) * ratio + 2.5
        if index + 1 < phases:
            schedule.set("preset", rise, 1)
    return schedule, pulses, math.ceil(rise)


def plan_carry(period, ratio, sampling, phases=CARRY_PHASES):
    """Carry changes at every phase of the load, at one ratio.

    After preset's release, two loads take a steady carry of 1 and then 0. Then
    each phase, in clock periods from the source's mid-swing, holds a rise at one
    load and a fall at the next. A change before sampling (the carry flip-flop's
    sampling instant on the same scale) is predicted to be taken at its own load.
    A wrong guess on the first change of a pair still ends the pair after 2 m + 1
    periods, but one on the second shifts every later load, so the phases nearest
    sampling come last.

    Returns the schedule, the predicted load edges and the length, in periods.
    """
    schedule = Schedule(period, {"m": ratio, "carry": 0, "preset": 1})
    schedule.set("preset", CARRY_HOLD + 0.5, 0)
    load = CARRY_HOLD + 1 + ratio
    loads = [load]

    # one steady load with the carry, one without
    schedule.set("carry", CARRY_HOLD + 1 + CARRY_SETTLE, 1)
    load += ratio + 1
    loads.append(load)
    schedule.set("carry", loads[0] + CARRY_SETTLE, 0)
    load += ratio
    loads.append(load)

    # a rise and a fall at each phase, nearest the sampling instant last
    offsets = [-0.5 + (index + 0.5) / phases for index in range(phases)]
    offsets.sort(key=lambda offset: -abs(offset - sampling))
    shift = EDGE_SHARE / 2 - LOGIC_EDGE / period / 2
    for offset in offsets:
        early = offset < sampling
        for level in (1, 0):
            schedule.set("carry", load + offset + shift, level)
            load += ratio + (level if early else 1 - level)
            loads.append(load)
    return schedule, loads, load + ratio + 2


# Waveform checks

def clock_period(edges):
    """Median spacing of clock edges."""
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} clock edges")
    return float(np.median(np.diff(edges)))


def edges_between(edges, start, stop):
    """Number of edges in (start, stop]."""
    edges = np.asarray(edges)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def period_checks(clock_edges, fb_rise, fb_fall, schedule, start):
    """Each fb period that begins after start.

    Gives (begin, end, ratio, cycles, high) a period: its two fb edges, the m
    that the clock edge before the first one loaded, the clock edges counted
    and the time fb stays high, in clock periods.
    """
    period = clock_period(clock_edges)
    checks = []
    for begin, end in zip(fb_rise[:-1], fb_rise[1:]):
        if begin < start:
            continue
        launch = clock_edges[clock_edges < begin]
        if launch.size == 0:
            raise MeasureError("an fb edge before the first clock edge")
        falls = fb_fall[(fb_fall > begin) & (fb_fall < end)]
        high = (falls[0] - begin) / period if falls.size == 1 else 0.0
        ratio = schedule.level("m", launch[-1])
        checks.append((begin, end, ratio, edges_between(clock_edges, begin, end), high))
    return checks


def wrong(check):
    """A period of the wrong length, or with fb high for less than a clock period."""
    _, _, ratio, cycles, high = check
    return cycles != ratio or high < 1.0


def ratio_errors(checks, ratios, least):
    """Ratios that divide wrongly, or with fewer than least periods seen."""
    failed = set()
    seen = dict.fromkeys(ratios, 0)
    for check in checks:
        ratio = check[2]
        if ratio in seen:
            seen[ratio] += 1
            if wrong(check):
                failed.add(ratio)
    failed.update(ratio for ratio, count in seen.items() if count < least)
    return len(failed)


def change_errors(checks, change_times):
    """Ratio changes with a period of another length than the old or new M.

    A change is judged on the period that holds it and on those that follow,
    up to the next change.
    """
    errors = 0
    bounds = list(change_times) + [math.inf]
    for change, following in zip(bounds[:-1], bounds[1:]):
        before = [check for check in checks if check[0] < change]
        after = [check for check in checks if change <= check[0] < following]
        if not before or not after or any(wrong(check) for check in before[-1:] + after):
            errors += 1
    return errors


def carry_checks(clock_edges, fb_rise, fb_fall, schedule, start, window=CARRY_WINDOW):
    """Each fb period that begins after start, with the carry its load took.

    Gives (begin, end, ratio, cycles, high, carry, phase) a period, as
    period_checks does, where carry is the level of a carry held steady
    within window clock periods of the load edge, or None with a change
    there, and phase is that change's time from the load edge in periods.
    """
    period = clock_period(clock_edges)
    changes = np.array(schedule.times("carry")) + LOGIC_EDGE / 2
    checks = []
    for begin, end, ratio, cycles, high in period_checks(clock_edges, fb_rise, fb_fall,
                                                          schedule, start):
        launch = clock_edges[clock_edges < begin][-1]
        near = changes[np.abs(changes - launch) < window * period]
        if near.size > 1:
            raise MeasureError("two carry changes at one load")
        carry = schedule.level("carry", launch) if near.size == 0 else None
        phase = (near[0] - launch) / period if near.size else math.nan
        checks.append((begin, end, ratio, cycles, high, carry, phase))
    return checks


def carry_errors(checks):
    """Periods of neither m nor m + 1, of other than m plus a steady carry, or with a short fb."""
    errors = 0
    for _, _, ratio, cycles, high, carry, _ in checks:
        allowed = (ratio, ratio + 1) if carry is None else (ratio + carry,)
        if cycles not in allowed or high < 1.0:
            errors += 1
    return errors


def late_release(clock_edges, fall, first_rise, ratio, window=RELEASE_WINDOW):
    """True unless fb first rises ratio + 1 clock edges after preset's fall.

    The retiming flip-flop adds one edge. An edge within window periods of the
    fall may count either way.
    """
    period = clock_period(clock_edges)
    most = edges_between(clock_edges, fall - window * period, first_rise)
    least = edges_between(clock_edges, fall + window * period, first_rise)
    return not least <= ratio + 1 <= most


def preset_errors(clock_edges, time, fb, presets, vdd, settle, later=0):
    """Presets with fb high while held, a wrong first fb edge or a wrong later period.

    presets holds (rise, fall, ratio) a preset. fb is judged from settle clock
    periods after the rise, because preset is asynchronous to the clock. The
    first fb edge must come ratio + 1 edges after the fall, and the later fb
    periods that follow it must each be ratio edges long with fb high for a
    clock period or more.
    """
    period = clock_period(clock_edges)
    fb_rise = crossings(time, fb, vdd / 2, "rise")
    fb_fall = crossings(time, fb, vdd / 2, "fall")
    errors = 0
    for rise, fall, ratio in presets:
        start = rise + settle * period
        if start >= fall:
            raise MeasureError("preset held for less than its settling time")
        inside = (time > start) & (time < fall)
        held = np.concatenate((np.interp([start, fall], time, fb), fb[inside]))
        after = fb_rise[fb_rise > fall]
        if (np.max(held) >= vdd / 2 or after.size < later + 1
                or late_release(clock_edges, fall, after[0], ratio)):
            errors += 1
            continue
        for begin, end in zip(after[:later], after[1:later + 1]):
            falls = fb_fall[(fb_fall > begin) & (fb_fall < end)]
            high = (falls[0] - begin) / period if falls.size == 1 else 0.0
            if wrong((begin, end, ratio, edges_between(clock_edges, begin, end), high)):
                errors += 1
                break
    return errors


def average(time, value, start, stop):
    """Time average of a sampled waveform over [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window [{start:g}, {stop:g}] outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def read_count(bits, vdd):
    """Count from bit voltages, LSB first, or None when a bit is not within 10% of a rail."""
    value = 0
    for index, volts in enumerate(bits):
        if volts > 0.9 * vdd:
            value |= 1 << index
        elif volts >= 0.1 * vdd:
            return None
    return value


def count_errors(reads, edges):
    """Reads that are unclean or more than one count from the gated edges."""
    return sum(1 for count in reads if count is None or abs(count - edges) > 1)


def bisect_pass(passes, low, high, tolerance):
    """Highest passing argument, to within tolerance, for a pass that holds below some point.

    passes(low) must hold. Returns high itself when that passes too.
    """
    if not passes(low):
        raise MeasureError(f"fails at the low end of the search, {low:g}")
    if passes(high):
        return high
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


# Decks

def clocked_deck(name, frequency, step, stop, output, vectors):
    """A deck of decks/ with its clock, run length and output file set."""
    period = 1 / frequency
    edge = EDGE_SHARE * period
    deck = spice.Deck(name)
    deck.param(clk_period=f"{period:.6g}", clk_edge=f"{edge:.6g}",
               clk_width=f"{period / 2 - edge:.6g}", tstep=f"{step:.6g}", tstop=f"{stop:.6g}")
    return deck.replace("wrdata", f"wrdata {output} {' '.join(vectors)}")


def logic_source(deck, node, points):
    """Set the PWL schedule of a logic source of the deck."""
    return deck.replace(f"V{node}", f"V{node} {node}_src 0 pwl({points})")


def divider_deck(frequency, schedule, stop, vdd, step, output):
    deck = clocked_deck("divn_divider", frequency, step, stop, output,
                        ["v(clk)", "v(fb)", "i(Vdut)"])
    for bit in range(3, -1, -1):
        logic_source(deck, f"m{bit}", schedule.pwl("m", vdd, bit))
    logic_source(deck, "carry", schedule.pwl("carry", vdd))
    return logic_source(deck, "preset", schedule.pwl("preset", vdd))


def counter_deck(frequency, enable, clear, stop, vdd, step, output):
    """Counter deck; enable is the (on, off) times of cnt_en, clear the end of clear."""
    bits = [f"count{bit}" for bit in range(COUNT_BITS - 1, -1, -1)]
    on, off = enable
    vectors = ["v(clk)", "v(cnt_en)", "i(Vdut)"] + [f"v({bit})" for bit in bits]
    deck = clocked_deck("divn_counter", frequency, step, stop, output, vectors)
    logic_source(deck, "cnt_en", f"0 0 {on:.6g} 0 {on + LOGIC_EDGE:.6g} {vdd} "
                 f"{off:.6g} {vdd} {off + LOGIC_EDGE:.6g} 0")
    return logic_source(deck, "clear", f"0 {vdd} {clear:.6g} {vdd} {clear + LOGIC_EDGE:.6g} 0")


# Runs

class Bench:
    def __init__(self):
        self.folder = spice.workdir()
        spice.write_corner(self.folder)
        self.vdd = spice.corner_value("vdd")
        self.runs = 0
        self.clock_delay = None

    def simulate(self, build, name, frequency, stop):
        """Run the deck that build(step, output) sets and read its waveforms.

        The step is held to 5 ps at most, because with longer steps ngspice can meet
        a NaN in the BSIM-CMG model and stop with 'Timestep too small'. A run that
        still stops so is repeated with a shorter step.
        """
        self.runs += 1
        for retry, share in enumerate(STEP_RETRIES):
            run_name = f"{name}_{self.runs:02d}" + (f"_retry{retry}" if retry else "")
            step = share * min(1 / frequency / STEPS_PER_PERIOD, LONGEST_STEP)
            try:
                build(step, f"{run_name}.dat").run(self.folder, run_name)
            except spice.SimulationError:
                log = self.folder / f"{run_name}.log"
                if retry + 1 < len(STEP_RETRIES) and log.is_file() \
                        and "Timestep too small" in log.read_text():
                    spice.progress(f"{run_name}: timestep too small, repeating with a shorter step")
                    continue
                raise
            return spice.read_table(self.folder / f"{run_name}.dat", stop)
        raise spice.SimulationError(f"{name}: no run completed")

    def divider(self, frequency, periods_each, full=False):
        """One divider run; returns its figures."""
        period = 1 / frequency
        schedule, length = plan_divider(period, periods_each, full)
        stop = length * period
        spice.progress(f"divn at {frequency / 1e9:.3f} GHz, {length:.0f} cycles")
        table = self.simulate(
            lambda step, output: divider_deck(frequency, schedule, stop, self.vdd, step, output),
            "divn", frequency, stop)
        time = table["time"]
        clock_edges = crossings(time, table["v(clk)"], self.vdd / 2, "rise")
        if clock_edges.size < length / 2:
            raise MeasureError(f"clock gave {clock_edges.size} edges in {length:.0f} cycles")
        fb_rise = crossings(time, table["v(fb)"], self.vdd / 2, "rise")
        fb_fall = crossings(time, table["v(fb)"], self.vdd / 2, "fall")
        presets = schedule.times("preset")
        checks = period_checks(clock_edges, fb_rise, fb_fall, schedule, presets[0])
        if not full:
            return {"ratio_errors": ratio_errors(checks, RATIOS, periods_each)}

        # keep the clock node's delay behind the source's mid-swing for the carry sweep
        middle = EDGE_SHARE * period / 2
        self.clock_delay = float(np.median(
            clock_edges - np.round((clock_edges - middle) / period) * period - middle))

        # judge the sweep, then the ratio changes up to the second preset
        changes = schedule.times("m")[len(RATIOS) - 1:]
        sweep = [check for check in checks if check[0] < changes[0]]
        figures = {"ratio_errors": ratio_errors(sweep, RATIOS, periods_each)}
        figures["ratio_change_errors"] = change_errors(
            [check for check in checks if check[1] < presets[1]], changes)
        held = [(0.0, presets[0]), (presets[1], presets[2])]
        figures["preset_errors"] = preset_errors(
            clock_edges, time, table["v(fb)"],
            [(rise, fall, schedule.level("m", fall)) for rise, fall in held], self.vdd, settle=3)

        # average the power over the periods at ratio 10
        tens = [check for check in sweep if check[2] == 10]
        if not tens:
            raise MeasureError("no period at ratio 10 for power")
        current = average(time, table["i(Vdut)"], tens[0][0], tens[-1][1])
        figures["power_mw"] = -current * self.vdd * 1e3
        return figures

    def release(self, frequency):
        """Preset released at each phase of the clock period; returns the wrong releases."""
        period = 1 / frequency
        schedule, pulses, length = plan_release(period)
        stop = length * period
        spice.progress(f"divn release sweep at {frequency / 1e9:.3f} GHz, M = {RELEASE_RATIO}, "
                       f"{len(pulses)} phases, {length} cycles")
        table = self.simulate(
            lambda step, output: divider_deck(frequency, schedule, stop, self.vdd, step, output),
            "release", frequency, stop)
        time = table["time"]
        clock_edges = crossings(time, table["v(clk)"], self.vdd / 2, "rise")
        if clock_edges.size < length / 2:
            raise MeasureError(f"clock gave {clock_edges.size} edges in {length} cycles")
        presets = [(rise, fall, RELEASE_RATIO) for rise, fall in pulses]
        errors = preset_errors(clock_edges, time, table["v(fb)"], presets, self.vdd, settle=2,
                               later=RELEASE_PERIODS)
        spice.progress(f"divn release sweep: {errors} wrong of {len(pulses)}")
        return errors

    def carry(self, frequency, ratio):
        """Carry changed at every phase of the load; returns the wrong periods."""
        if self.clock_delay is None:
            raise MeasureError("the carry sweep needs the clock delay of the divider run")
        period = 1 / frequency
        sampling = SAMPLING_DELAYS * self.clock_delay / period
        schedule, loads, length = plan_carry(period, ratio, sampling)
        stop = length * period
        spice.progress(f"divn carry sweep at {frequency / 1e9:.3f} GHz, M = {ratio}, "
                       f"{CARRY_PHASES} phases, {length:.0f} cycles")
        table = self.simulate(
            lambda step, output: divider_deck(frequency, schedule, stop, self.vdd, step, output),
            "carry", frequency, stop)
        time = table["time"]
        clock_edges = crossings(time, table["v(clk)"], self.vdd / 2, "rise")
        if clock_edges.size < length / 2:
            raise MeasureError(f"clock gave {clock_edges.size} edges in {length:.0f} cycles")
        fb_rise = crossings(time, table["v(fb)"], self.vdd / 2, "rise")
        fb_fall = crossings(time, table["v(fb)"], self.vdd / 2, "fall")
        checks = carry_checks(clock_edges, fb_rise, fb_fall, schedule,
                              schedule.times("preset")[0])

        # count the periods that never came as wrong ones
        errors = carry_errors(checks) + max(0, len(loads) - len(checks))
        phases = sorted(check[6] for check in checks if check[5] is None)
        steady = {check[5] for check in checks if check[5] is not None}
        spice.progress(f"divn carry sweep: {errors} wrong of {len(checks)} periods, "
                       f"{len(phases)} loads with the carry changing, from "
                       f"{min(phases, default=math.nan):+.2f} to {max(phases, default=math.nan):+.2f} "
                       "periods of the load edge")

        # Only the last pairs of the sweep may lose their phases to a wrong guess of the sampling instant.
        if errors == 0 and (len(phases) < 2 * CARRY_PHASES - 4 or steady != {0, 1}):
            raise MeasureError(f"the carry sweep at M = {ratio} changed the carry at "
                               f"{len(phases)} loads and held it steady at {sorted(steady)}")
        return errors

    def counter(self, frequency, gate, hold):
        """Clear, gate for gate seconds, read the count after the gate and hold later.

        Returns (reads, gated clock edges, counting power, idle power); idle power
        is nan without a hold.
        """
        period = 1 / frequency
        clear = 4.5 * period
        on = (8 + GATE_PHASE) * period
        off = on + gate
        reads = [off + 4 * period, off + 4 * period + hold]
        stop = reads[-1] + period
        spice.progress(f"cal_counter at {frequency / 1e9:.3f} GHz, gate {gate * 1e9:.2f} ns")
        table = self.simulate(
            lambda step, output: counter_deck(frequency, (on, off), clear, stop, self.vdd,
                                              step, output),
            "counter", frequency, stop)
        time = table["time"]
        clock_edges = crossings(time, table["v(clk)"], self.vdd / 2, "rise")
        enable_rise = crossings(time, table["v(cnt_en)"], self.vdd / 2, "rise")
        enable_fall = crossings(time, table["v(cnt_en)"], self.vdd / 2, "fall")
        if enable_rise.size != 1 or enable_fall.size != 1:
            raise MeasureError("cnt_en did not make exactly one pulse")
        edges = edges_between(clock_edges, enable_rise[0], enable_fall[0])
        counts = []
        for when in reads if hold > 0 else reads[:1]:
            bits = [np.interp(when, time, table[f"v(count{bit})"]) for bit in range(COUNT_BITS)]
            counts.append(read_count(bits, self.vdd))
        cycles = math.floor(gate / period) - 2
        if cycles < 4:
            raise MeasureError(f"gate of {gate:g} s holds too few clock periods")
        counting = -average(time, table["i(Vdut)"], enable_rise[0] + period,
                            enable_rise[0] + (1 + cycles) * period)
        idle = -average(time, table["i(Vdut)"], *reads) if hold > 0 else math.nan
        spice.progress(f"cal_counter read {counts} for {edges} gated edges")
        return counts, edges, counting * self.vdd, idle * self.vdd


def main():
    bench = Bench()

    # run the divider at the nominal rate, with ratio changes and presets
    figures = bench.divider(NOMINAL_HZ, periods_each=2, full=True)

    # search the divider's speed, with every ratio at each point
    def divider_passes(frequency):
        if frequency == NOMINAL_HZ:
            return figures["ratio_errors"] == 0
        return bench.divider(frequency, periods_each=1)["ratio_errors"] == 0

    low = NOMINAL_HZ if figures["ratio_errors"] == 0 else DIVIDER_SEARCH_HZ[0]
    figures["fmax_ghz"] = bisect_pass(
        divider_passes, low, DIVIDER_SEARCH_HZ[1], DIVIDER_TOLERANCE_HZ) / 1e9

    # sweep preset's release over a clock period
    figures["release_errors"] = bench.release(NOMINAL_HZ)

    # change the carry at every phase of the load
    figures["carry_errors"] = sum(bench.carry(NOMINAL_HZ, ratio) for ratio in CARRY_RATIOS)

    # count at the nominal rate, then hold
    reads, edges, counting, idle = bench.counter(
        NOMINAL_HZ, NOMINAL_GATE_PERIODS * REFERENCE_PERIOD, COUNT_HOLD)
    errors = count_errors(reads, edges)
    figures["counter_power_mw"] = counting * 1e3
    figures["counter_idle_power_uw"] = idle * 1e6

    # search the counter's speed
    def counter_passes(frequency):
        if frequency == NOMINAL_HZ:
            return errors == 0
        reads, edges, _, _ = bench.counter(frequency, COUNTER_SEARCH_CYCLES / frequency, 0)
        return count_errors(reads, edges) == 0

    low = NOMINAL_HZ if errors == 0 else COUNTER_SEARCH_HZ[0]
    counter_fmax = bisect_pass(counter_passes, low, COUNTER_SEARCH_HZ[1], COUNTER_TOLERANCE_HZ)
    figures["counter_fmax_ghz"] = counter_fmax / 1e9

    # count at the top speed, then hold
    reads, edges, _, _ = bench.counter(
        counter_fmax, TOP_GATE_PERIODS * REFERENCE_PERIOD, COUNT_HOLD)
    figures["counter_errors"] = errors + count_errors(reads, edges)

    finite(**figures)
    for name in ("ratio_errors", "fmax_ghz", "ratio_change_errors", "preset_errors",
                 "release_errors", "carry_errors",
                 "counter_errors", "counter_fmax_ghz", "power_mw", "counter_power_mw",
                 "counter_idle_power_uw"):
        spice.report(name, figures[name])
    spice.report("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError) as error:
        print(f"divn bench failed: {error}", file=sys.stderr)
        sys.exit(1)
