"""Divide-by-2 bench"""

import math
import os
import pathlib
import re
import sys

import numpy as np

import measure
import spice
from measure import MeasureError

# Ring run that gives the clock its shape, whose stop time is that of decks/div2_ring.sp
# band 24 runs near 4.4 GHz at tt, inside the sweep
RING_BAND = 24
RING_STOP_S = 3e-9
RING_CYCLES_CHECKED = 3
RING_PERIOD_SPREAD = 0.02
SHAPE_POINTS = 200
# Keep a PWL point only where leaving it out moves the wave by more than this,
# because every point is a breakpoint that costs the transient several steps.
SHAPE_TOLERANCE_V = 0.005

# Clock sweep and run lengths
SWEEP_GHZ = (2.0, 5.5)
SWEEP_CYCLES = 96
SWEEP_SETTLE_CYCLES = 8
SWEEP_HOLD_CYCLES = 4
STEPS_PER_CYCLE = 50
# the sweep stopped on a NaN with a 4 ps cap at tt
STEPS_TRIED_S = (2e-12, 1e-12, 0.5e-12)
SETTLE_CYCLES = 8
COUNT_CYCLES = 12
# Below the sweep each cycle costs many steps at the step cap, and the latches
# settle well inside one cycle, so those runs are shorter.
LOW_SETTLE_CYCLES = 4
LOW_COUNT_CYCLES = 8
LONG_SETTLE_CYCLES = 16
LONG_COUNT_CYCLES = 16

# Toggle detection
HYSTERESIS_V = 0.05
# Keep the kick small, because the converter's coupling capacitors charge to it and
# a difference of tens of mV leaves a duty error that outlasts the settling cycles.
KICK_V = 0.002

# Frequency search, GHz
POWER_GHZ = 5.0
DUTY_GHZ = (2.5, 5.0)
SCAN_FACTOR = 2.0
SEARCH_TOLERANCE = 0.02
HIGHEST_GHZ = 250.0
LOWEST_GHZ = 0.5


def rising_edges(time, value, threshold):
    """Zero crossings of value that go on to pass +threshold after passing -threshold."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite sample")
    if threshold <= 0:
        raise MeasureError("hysteresis threshold must be positive")
    crossings = measure.crossings(time, value, 0.0, "rise")
    edges = []
    armed = False
    for index in range(value.size):
        if value[index] < -threshold:
            armed = True
        elif value[index] > threshold and armed:
            before = crossings[crossings <= time[index]]
            if before.size:
                edges.append(before[-1])
            armed = False
    return np.array(edges)


def wrong_periods(clock_edges, output_edges, start, stop):
    """Times where an output period from start to stop fails to span exactly two input periods.

    Each output edge is first moved back by the mean output delay, as a phase of
    its input period, to the middle of the input period that launched it, so the
    count does not depend on the delay. A stretch of more than two input periods
    without an output edge at either end of the window counts as wrong, which
    catches a missing period or a stopped output there too.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if stop <= start:
        raise MeasureError("empty judging window")
    inside = clock_edges[(clock_edges > start) & (clock_edges <= stop)]
    if inside.size < 4:
        raise MeasureError(f"only {inside.size} input edges in the judging window")
    if clock_edges[-1] < stop - 2 * np.max(np.diff(inside)):
        raise MeasureError("input edges end before the judging window does")

    # place each output edge in the middle of its launching input period
    index = np.searchsorted(clock_edges, output_edges, side="right") - 1
    known = (index >= 0) & (index + 1 < clock_edges.size)
    edges, index = output_edges[known], index[known]
    period = clock_edges[index + 1] - clock_edges[index]
    phase = (edges - clock_edges[index]) / period
    delay = (np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)) % 1.0 \
        if edges.size else 0.0
    placed = edges - (delay - 0.5) * period
    outputs = placed[(placed > start) & (placed <= stop)]
    if outputs.size == 0:
        return [start]

    def between(first, second):
        return int(np.count_nonzero((clock_edges > first) & (clock_edges <= second)))

    wrong = []
    if between(start, outputs[0]) > 2:
        wrong.append(start)
    wrong += [first for first, second in zip(outputs[:-1], outputs[1:])
              if between(first, second) != 2]
    if between(outputs[-1], stop) > 2:
        wrong.append(outputs[-1])
    return wrong


def local_frequency(clock_edges, time):
    """Input frequency over the first input period that ends after time."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    if clock_edges.size < 2:
        raise MeasureError("fewer than two input edges")
    index = int(np.searchsorted(clock_edges, time, side="right"))
    index = min(max(index, 1), clock_edges.size - 1)
    return 1.0 / (clock_edges[index] - clock_edges[index - 1])


def period_swings(time, difference, output_edges, start, stop):
    """Peak-to-peak of the difference over each whole output period from start to stop."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    edges = np.asarray(output_edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    swings = []
    for first, second in zip(edges[:-1], edges[1:]):
        inside = difference[(time >= first) & (time <= second)]
        if inside.size < 2:
            raise MeasureError("an output period holds fewer than two samples")
        swings.append(float(inside.max() - inside.min()))
    if not swings:
        raise MeasureError("no whole output period to take the swing of")
    return np.array(swings)


def window_mean(time, value, start, stop):
    """Time average of value from start to stop, for uneven time steps."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if stop <= start:
        raise MeasureError("empty averaging window")
    if time[0] > start or time[-1] < stop * (1 - 1e-6):
        raise MeasureError("waveform does not cover the averaging window")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def peak_to_peak(time, value, start):
    """Peak-to-peak of value after start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = value[time >= start]
    if inside.size < 2:
        raise MeasureError("no samples after the window start")
    return float(inside.max() - inside.min())


def largest_magnitude(values):
    """The value farthest from zero, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to choose from")
    return float(values[np.argmax(np.abs(values))])


def scan(check, start, factor, limit):
    """Step from a toggling frequency by factor until check fails.

    Returns (last toggling, first failing) frequency.
    """
    if not check(start):
        raise MeasureError(f"no toggling at the scan start, {start:g} GHz")
    frequency = start
    while True:
        following = frequency * factor
        if (factor > 1 and following > limit) or (factor < 1 and following < limit):
            return frequency, None
        if not check(following):
            return frequency, following
        frequency = following


def edge_of_range(check, inside, outside, tolerance):
    """Frequency between a toggling and a failing one, found by bisection."""
    low, high = sorted((inside, outside))
    frequency, _, _ = measure.bisect(
        lambda f: 1.0 if check(f) else 0.0, low, high, 0.5, tolerance * low)
    return frequency


def ring_cells(netlist_path):
    """The ring cell's file, for corner.sp, when the bench's own netlist lacks it."""
    if not netlist_path or not pathlib.Path(netlist_path).is_file():
        raise spice.SimulationError("SIGNOFF_NETLIST does not name a file")
    text = pathlib.Path(netlist_path).read_text()
    if re.search(r"(?im)^\s*\.subckt\s+ring_vco\b", text):
        return ()
    return ("cells/ring_vco.sp",)


def ring_shape(time, plus, minus, vdd, points=SHAPE_POINTS):
    """One cycle of both ring outputs, from the last whole cycle, on a uniform phase grid.

    Phase 0 is the rising zero crossing of plus less minus. Returns the two shapes
    and the ring frequency.
    """
    time = np.asarray(time, dtype=float)
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    rises = measure.crossings(time, plus - minus, 0.0, "rise")
    if rises.size < RING_CYCLES_CHECKED + 1:
        raise MeasureError(f"the ring made only {rises.size} rising edges")
    periods = np.diff(rises[-RING_CYCLES_CHECKED - 1:])
    if np.ptp(periods) > RING_PERIOD_SPREAD * np.mean(periods):
        raise MeasureError("the ring period had not settled by the end of its run")
    inside = (time >= rises[-2]) & (time <= rises[-1])
    if np.ptp(plus[inside]) < 0.5 * vdd or np.ptp(minus[inside]) < 0.5 * vdd:
        raise MeasureError("the ring swings less than half the supply")
    phase = np.arange(points) / points
    when = rises[-2] + phase * periods[-1]
    return np.interp(when, time, plus), np.interp(when, time, minus), 1.0 / periods[-1]


def sweep_periods(low, high, settle=SWEEP_SETTLE_CYCLES, sweep=SWEEP_CYCLES,
                  hold=SWEEP_HOLD_CYCLES):
    """Input periods in seconds: settle at low GHz, step geometrically to high GHz, hold there."""
    if not 0 < low < high:
        raise MeasureError("the sweep needs 0 < low < high")
    steps = np.geomspace(1.0 / low, 1.0 / high, sweep)
    return np.concatenate((np.full(settle, 1.0 / low), steps, np.full(hold, 1.0 / high))) * 1e-9


def simplified(shape, tolerance=SHAPE_TOLERANCE_V):
    """Phases and values of the points of a uniformly sampled cycle that a PWL needs.

    Points are kept, by recursive division, where dropping them would move the
    wave by more than tolerance. Phase 0 is always kept.
    """
    shape = np.asarray(shape, dtype=float)
    if shape.ndim != 1 or shape.size < 8 or not np.all(np.isfinite(shape)):
        raise MeasureError("a cycle shape needs eight or more finite samples")
    phase = np.arange(shape.size + 1) / shape.size
    closed = np.append(shape, shape[0])
    keep = {0, shape.size}
    spans = [(0, shape.size)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = np.interp(phase[inner], phase[[first, last]], closed[[first, last]])
        worst = int(np.argmax(np.abs(closed[inner] - line)))
        if abs(closed[inner][worst] - line[worst]) > tolerance:
            middle = int(inner[worst])
            keep.add(middle)
            spans += [(first, middle), (middle, last)]
    kept = np.array(sorted(keep))[:-1]
    return phase[kept], shape[kept]


def shaped_pwl(periods, phases, values):
    """PWL points that repeat one cycle in each period, phase 0 at each period's start."""
    periods = np.asarray(periods, dtype=float)
    phases = np.asarray(phases, dtype=float)
    shape = np.asarray(values, dtype=float)
    if periods.size == 0 or np.any(periods <= 0):
        raise MeasureError("a shaped clock needs positive periods")
    if (phases.shape != shape.shape or phases.size < 2 or phases[0] != 0.0
            or np.any(np.diff(phases) <= 0) or phases[-1] >= 1.0):
        raise MeasureError("a shaped clock needs rising phases from 0 to below 1")
    starts = np.concatenate(([0.0], np.cumsum(periods)[:-1]))
    times = (starts[:, None] + phases[None, :] * periods[:, None]).ravel()
    values = np.tile(shape, periods.size)
    times = np.append(times, starts[-1] + periods[-1])
    values = np.append(values, shape[0])
    pairs = [f"{t:.6e} {v:.5f}" for t, v in zip(times, values)]
    lines = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "\n+ ".join(lines)


def clock_sources(deck, periods, shapes):
    """Both ring outputs replayed over the given periods in place of the deck's pulses."""
    plus, minus = shapes
    deck.replace("vclkp", f"vclkp sp 0 pwl(\n+ {shaped_pwl(periods, *plus)})")
    deck.replace("vclkn", f"vclkn sn 0 pwl(\n+ {shaped_pwl(periods, *minus)})")
    return deck


def source_resistance(values):
    """Mean of the pull-down and pull-up resistances, both of which must be positive."""
    down, up = values["r_pull_down"], values["r_pull_up"]
    if not (down > 0 and up > 0 and math.isfinite(down) and math.isfinite(up)):
        raise MeasureError(f"output stage resistances {down:g} and {up:g} ohm are not positive")
    return 0.5 * (down + up)


def balance_deck(clkp_high):
    """Operating point with the clock held, one latch holding at its balance point.

    The converter is left out because it is capacitor coupled and draws nothing at DC.
    """
    return spice.Deck("div2_balance_slave" if clkp_high else "div2_balance_master")


def latch_gain(values):
    """gm of a hold device over the conductance at its drain, from an operating point."""
    imbalance = abs(values["v_plus"] - values["v_minus"])
    if imbalance > 1e-3:
        raise MeasureError(f"latch not at its balance point ({imbalance * 1e3:.2f} mV apart)")
    drop = values["v_supply"] - values["v_minus"]
    if drop <= 0 or values["ids_node"] <= 0:
        raise MeasureError("no load current at the balance point")
    conductance = values["ids_node"] / drop + values["gds_hold"] + values["gds_sample"]
    return values["gm_hold"] / conductance


def clock_deck(periods, shapes, source_ohms, output, start_level, longest_step):
    """Transient over the given input periods from a DC start with a kick on qp and qn."""
    stop = float(np.sum(periods))
    step = min(float(np.min(periods)) / STEPS_PER_CYCLE, longest_step)
    deck = clock_sources(spice.Deck("div2_clock"), periods, shapes)
    deck.param(source_ohms=f"{source_ohms:.6g}", qp_start=f"{start_level + KICK_V:.10g}",
               qn_start=f"{start_level - KICK_V:.10g}", tstep=step, tstop=stop)
    return deck.replace("wrdata", f"wrdata {output} v(clkp) v(clkn) v(qp) v(qn) v(out) "
                                  "i(vdiv) i(vlevel)")


def measure_ring(folder, vdd):
    """Ring shapes, frequency and output resistance at this corner."""
    log = spice.Deck("div2_output_stage").run(folder, "output_stage")
    source_ohms = source_resistance(spice.read_figures(log, ["r_pull_down", "r_pull_up"]))
    spice.Deck("div2_ring").run(folder, "ring")
    table = spice.read_table(folder / "ring.txt", RING_STOP_S)
    plus, minus, frequency = ring_shape(table["time"], table["v(outp)"], table["v(outn)"], vdd)
    spice.progress(f"  ring band {RING_BAND}: {frequency / 1e9:.3f} GHz, outputs "
                   f"{plus.min():.3f} to {plus.max():.3f} V and {minus.min():.3f} to "
                   f"{minus.max():.3f} V, source {source_ohms:.0f} ohm")
    shapes = (simplified(plus), simplified(minus))
    spice.progress(f"  clock shape: {shapes[0][0].size} and {shapes[1][0].size} points a cycle")
    return {"shapes": shapes, "frequency": frequency, "source_ohms": source_ohms}


class Bench:
    """Runs of one corner with the ring-shaped clock, memoised by input frequency."""

    def __init__(self, folder, ring, vdd, start_level, long_settle=LONG_SETTLE_CYCLES,
                 long_count=LONG_COUNT_CYCLES):
        self.folder = folder
        self.long_settle = long_settle
        self.long_count = long_count
        self.shapes = ring["shapes"]
        self.source_ohms = ring["source_ohms"]
        self.vdd = vdd
        self.start_level = start_level
        self.results = {}

    def simulate(self, periods, name, title):
        """Run one deck over the given input periods and read its waveforms."""
        output = f"{name}.txt"
        for attempt, longest_step in enumerate(STEPS_TRIED_S):
            deck = clock_deck(periods, self.shapes, self.source_ohms, output, self.start_level,
                              longest_step)
            try:
                deck.run(self.folder, name)
                break
            except spice.SimulationError:
                # A Newton step of the BSIM-CMG model can go to NaN on a long time step,
                # and ngspice then stops with too small a step. A shorter step avoids it.
                log = (self.folder / f"{name}.log").read_text()
                if "Timestep too small" not in log or attempt + 1 == len(STEPS_TRIED_S):
                    raise
                spice.progress(f"  {title}: time step too small, run again "
                               f"with {STEPS_TRIED_S[attempt + 1] * 1e12:g} ps steps")
        stop = float(np.sum(periods))
        table = spice.read_table(self.folder / output, stop)
        time = table["time"]
        difference = table["v(qp)"] - table["v(qn)"]
        return {
            "time": time, "difference": difference, "out": table["v(out)"],
            "clock_edges": measure.crossings(time, table["v(clkp)"] - table["v(clkn)"], 0.0,
                                             "rise"),
            "output_edges": rising_edges(time, difference, HYSTERESIS_V),
            "divider_current": table["i(vdiv)"], "level_current": table["i(vlevel)"],
            "stop": stop,
        }

    def run(self, frequency, long=False):
        key = (round(frequency, 6), long)
        if key in self.results:
            return self.results[key]
        if long:
            settle, count = self.long_settle, self.long_count
        elif frequency < SWEEP_GHZ[0]:
            settle, count = LOW_SETTLE_CYCLES, LOW_COUNT_CYCLES
        else:
            settle, count = SETTLE_CYCLES, COUNT_CYCLES
        name = f"clock_{frequency:.4f}ghz" + ("_long" if long else "")
        periods = np.full(settle + count, 1e-9 / frequency)
        result = self.simulate(periods, name, f"{frequency:.4g} GHz")
        result["start"] = settle * periods[0]
        wrong = wrong_periods(result["clock_edges"], result["output_edges"], result["start"],
                              result["stop"])
        result["toggles"] = not wrong
        result["swing"] = peak_to_peak(result["time"], result["difference"], result["start"])
        verdict = "toggles" if result["toggles"] else "fails"
        spice.progress(f"  {frequency:.4g} GHz: {verdict}, swing {result['swing'] * 1e3:.0f} mV")
        self.results[key] = result
        return result

    def check(self, frequency):
        return self.run(frequency)["toggles"]

    def sweep(self, low, high):
        """One run from low to high GHz; returns the wrong periods' input frequencies in GHz
        and the least swing of an output period."""
        periods = sweep_periods(low, high)
        result = self.simulate(periods, "sweep", f"sweep {low:g} to {high:g} GHz")
        start = SWEEP_SETTLE_CYCLES * periods[0]
        wrong = wrong_periods(result["clock_edges"], result["output_edges"], start,
                              result["stop"])
        frequencies = [local_frequency(result["clock_edges"], when) / 1e9 for when in wrong]
        swings = period_swings(result["time"], result["difference"], result["output_edges"],
                               start, result["stop"]) if not wrong else np.array([0.0])
        judged = int(np.count_nonzero(result["clock_edges"] > start)) // 2
        spice.progress(f"  sweep {low:g} to {high:g} GHz: {len(wrong)} wrong of about {judged} "
                       f"output periods, least swing {swings.min() * 1e3:.0f} mV")
        return frequencies, float(swings.min())


def duty_figures(result, vdd):
    """Differential duty, converter output duty and both supply powers of one run."""
    time, start, stop = result["time"], result["start"], result["stop"]
    divider_duty = measure.duty_cycle(time, result["difference"], 0.0, start)
    level_duty = measure.duty_cycle(time, result["out"], vdd / 2, start)
    divider_power = -vdd * window_mean(time, result["divider_current"], start, stop)
    level_power = -vdd * window_mean(time, result["level_current"], start, stop)
    return 100 * divider_duty, 100 * level_duty, 1e3 * divider_power, 1e3 * level_power


def main():
    folder = spice.workdir()
    spice.write_corner(folder, *ring_cells(os.environ.get("SIGNOFF_NETLIST")))
    vdd = spice.corner_value("vdd")
    spice.progress(f"div2: corner {spice.corner_value('rscale')} rscale, "
                   f"{spice.corner_value('temp')} C, vdd {vdd} V")

    # measure latch gain with the clock held each way
    gains = []
    levels = {}
    for clkp_high in (True, False):
        name = "balance_slave" if clkp_high else "balance_master"
        log = balance_deck(clkp_high).run(folder, name)
        values = spice.read_figures(log, ["gm_hold", "gds_hold", "gds_sample", "ids_node",
                                          "v_plus", "v_minus", "v_supply", "v_out"])
        gains.append(latch_gain(values))
        levels[clkp_high] = values["v_out"]
        spice.progress(f"  {name}: gm R {gains[-1]:.2f}")

    # take the clock's shape from the ring at this corner
    ring = measure_ring(folder, vdd)
    bench = Bench(folder, ring, vdd, levels[True])

    # sweep the required range in one run
    low, high = SWEEP_GHZ
    spice.progress(f"div2: sweep {low:g} to {high:g} GHz")
    failures, swing = bench.sweep(low, high)
    figures = {"sweep_errors": len(failures), "latch_gain": min(gains),
               "ring_ghz": ring["frequency"] / 1e9, "source_ohms": ring["source_ohms"]}
    if failures and failures[0] <= low * (1 + SEARCH_TOLERANCE):
        # A divider that fails from the sweep's start has no range to search from.
        # Report an fmax of zero, which fails its row, and no fmin, so that its row
        # gets no value.
        spice.progress("div2: fails from the start of the sweep; fmax reported as 0")
        figures["fmax_ghz"] = 0.0
    elif failures:
        spice.progress(f"div2: first wrong period at {failures[0]:.3g} GHz; reported as fmax")
        figures["fmax_ghz"] = failures[0]
    else:
        bench.results[(round(high, 6), False)] = {"toggles": True}
        spice.progress("div2: upper end")
        good, bad = scan(bench.check, high, SCAN_FACTOR, HIGHEST_GHZ)
        if bad is None:
            raise MeasureError(f"still toggling at {good:g} GHz; the search has no upper bracket")
        figures["fmax_ghz"] = edge_of_range(bench.check, good, bad, SEARCH_TOLERANCE)
        figures["swing_mv"] = 1e3 * swing
    if figures["fmax_ghz"] > 0:
        bench.results[(round(low, 6), False)] = {"toggles": True}
        spice.progress("div2: lower end")
        good, bad = scan(bench.check, low, 1 / SCAN_FACTOR, LOWEST_GHZ)
        if bad is None:
            spice.progress(f"  toggles down to {good:g} GHz, the floor of the search")
            figures["fmin_ghz"], figures["fmin_at_floor"] = good, 1
        else:
            figures["fmin_ghz"] = edge_of_range(bench.check, good, bad, SEARCH_TOLERANCE)
            figures["fmin_at_floor"] = 0

    # measure duty and power after settling
    if not failures:
        shifts = []
        for frequency in DUTY_GHZ:
            result = bench.run(frequency, long=True)
            if not result["toggles"]:
                raise MeasureError(f"no toggling at {frequency:g} GHz in the long run")
            divider_duty, level_duty, divider_power, converter_power = duty_figures(result, vdd)
            spice.progress(f"  {frequency:g} GHz: duty {divider_duty:.2f}% -> {level_duty:.2f}%, "
                           f"{divider_power:.3f} mW + {converter_power:.3f} mW")
            shifts.append(level_duty - divider_duty)
            if frequency == POWER_GHZ:
                figures["power_mw"], figures["level_power_mw"] = divider_power, converter_power
        figures["duty_shift_pct"] = largest_magnitude(shifts)

    measure.finite(**figures)
    for name, value in figures.items():
        spice.report(name, value)
    spice.report("cpu_s", spice.cpu_seconds(), 3)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError) as error:
        print(f"div2: {error}", file=sys.stderr)
        sys.exit(1)
