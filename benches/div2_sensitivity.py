"""Divide-by-2 input sensitivity bench"""

import json
import math
import os
import pathlib
import sys

import numpy as np

import div2
import measure
import spice
from measure import MeasureError
from plan import WINDOW

# Input frequency grid, GHz
GRID_GHZ = (1.0, 60.0)
GRID_POINTS = 12
# the ring's tuning range, whose ends are always on the grid
RANGE_GHZ = (2.0, 5.5)
REFINE_ROUNDS = 3
# grid neighbours closer than this ratio are not split again
REFINE_LEAST_RATIO = 1.04

# Amplitude search, single-ended peak of the sine source in V, down from vdd/2
# The floor is 1 mV, because at tt the divider still divides a 5 mV sine from 4 to 9 GHz.
LEAST_AMPLITUDE_V = 0.001
LADDER_FACTOR = 1.5
BISECTION_STEPS = 5

# Divider runs, counted in input cycles
SETTLE_CYCLES = 16
COUNT_CYCLES = 32
# one cycle more than judged, so that the last slot ends inside the run
SPARE_CYCLES = 1
STEPS_PER_CYCLE = 64
# div2 stopped on a NaN with a 4 ps cap at tt
STEPS_TRIED_S = (2e-12, 1e-12, 0.5e-12)
# A crossing counts once the difference goes on past the opposite threshold, so clock
# feedthrough at the crossing cannot add edges. The value is that of the div2 bench.
HYSTERESIS_V = 0.05
# A quarter cycle of wander over the count fails an output about 2% or more off half rate
PHASE_TOLERANCE = 0.25

# Self-oscillation run with both clock inputs held at vdd/2
SELF_STEP_S = 0.3e-12
SELF_STEPS = 10000
SELF_SETTLE_STEPS = 3000
SELF_LEAST_CROSSINGS = 4

# Ring runs at the divider's load, as in pll_core
RING_LEVEL = 0.5
RING_BANDS = (0, 127)
# the latch supply vdl settles in four time constants, 1.2 ns at the window top
RING_SETTLE_S = 1.5e-9
RING_CYCLES = 4
# ring runs can stop on a NaN at 2 ps steps
RING_STEP_CAP_S = 1.5e-12
RING_TOLERANCE = 0.03
RING_TRIES = 4

CURVE_FILE = "div2_sensitivity.json"


# Waveform judgement

def output_crossings(time, value, threshold):
    """Zero crossings of value that go on past the opposite threshold, with their signs.

    A sign is +1 for a rising crossing and -1 for a falling one. The time is that of the
    last zero crossing before the threshold was passed.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if threshold <= 0:
        raise MeasureError("hysteresis threshold must be positive")
    zeros = measure.crossings(time, value, 0.0, "both")
    level = np.where(value > threshold, 1, np.where(value < -threshold, -1, 0))
    marked = np.nonzero(level)[0]
    states = level[marked]
    flips = np.nonzero(states[1:] != states[:-1])[0] + 1
    times = []
    for index in flips:
        before = zeros[zeros <= time[marked[index]]]
        times.append(before[-1])
    return np.array(times, dtype=float), states[flips].astype(int)


def divide_problem(times, signs, period, start, cycles):
    """Why the output fails to divide by two over cycles input periods from start, or None.

    A divided output crosses zero exactly once in every input period, rising and falling in
    turn, so each sign comes once every two input periods. Every period gets a slot one period
    wide, centred on the mean phase of the crossings, so that any fixed delay is accepted.
    The crossings of each sign must also keep their phase to within PHASE_TOLERANCE of a
    cycle, because an output running a few percent off half rate still fills every slot over
    a short window. The crossings must be known to half a period past the window.
    """
    times = np.asarray(times, dtype=float)
    signs = np.asarray(signs)
    if times.ndim != 1 or times.shape != signs.shape:
        raise MeasureError("crossing times and signs must be equal 1-D arrays")
    if not np.all(np.isin(signs, (-1, 1))):
        raise MeasureError("a crossing sign is neither +1 nor -1")
    if not (period > 0 and math.isfinite(period)) or cycles < 2:
        raise MeasureError("judging needs a positive period and two or more cycles")
    stop = start + cycles * period
    inside = times[(times >= start) & (times < stop)]
    if inside.size == 0:
        return "no output crossing"

    # slot each input period around the mean output phase
    phase = np.mod((inside - start) / period, 1.0)
    centre = (np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)) % 1.0
    bounds = start + (np.arange(cycles + 1) + centre - 0.5) * period
    counts = np.histogram(times, bins=bounds)[0]
    wrong = np.nonzero(counts != 1)[0]
    if wrong.size:
        return f"{counts[wrong[0]]} crossings in input cycle {wrong[0]} of {cycles}"

    slotted = (times >= bounds[0]) & (times < bounds[-1])
    if np.any(signs[slotted][1:] == signs[slotted][:-1]):
        return "two crossings of one sign in a row"

    # hold each sign's phase, which an output running at a slightly wrong rate cannot
    for sign in (-1, 1):
        phase = np.mod((times[slotted & (signs == sign)] - start) / period, 1.0)
        mean = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)
        wander = np.abs(np.mod(phase - mean + 0.5, 1.0) - 0.5)
        if wander.max() > PHASE_TOLERANCE:
            return f"phase wanders {wander.max():.2f} of a cycle"
    return None


def least_amplitude(check, low, high, factor, steps):
    """Least amplitude above which every amplitude tried divides.

    check(amplitude) is True where the divider divides. It does not rise monotonically with
    amplitude (at tt from 2 to 3 GHz a sine of 2.5 to 5 mV divides, below a window that
    fails), so the search walks down from high by factor to the first failure and bisects,
    geometrically and in steps, only the bracket above it. Returns (passing, failing):
    passing is None when high fails, and failing is None when every step down to low passed.
    """
    if not 0 < low < high or factor <= 1 or steps < 1:
        raise MeasureError("the search needs 0 < low < high, a factor above 1 and one step")
    if not check(high):
        return None, high
    passing = high
    while passing > low:
        lower = max(passing / factor, low)
        if not check(lower):
            break
        passing = lower
    else:
        return passing, None

    # bisect the first failing bracket
    failing = lower
    for _ in range(steps):
        middle = math.sqrt(passing * failing)
        if check(middle):
            passing = middle
        else:
            failing = middle
    return passing, failing


# Grid and curve

def base_grid():
    """Log grid over GRID_GHZ with both ends of RANGE_GHZ added."""
    grid = np.geomspace(*GRID_GHZ, GRID_POINTS)
    return sorted({round(float(value), 4) for value in grid} | set(RANGE_GHZ))


def refinement(points):
    """Frequencies to add: the geometric middles between the least point and its neighbours."""
    best = curve_minimum(points)["ghz"]
    grid = sorted(point["ghz"] for point in points)
    index = grid.index(best)
    added = []
    for neighbour in (index - 1, index + 1):
        if 0 <= neighbour < len(grid):
            low, high = sorted((grid[neighbour], best))
            if high / low > REFINE_LEAST_RATIO:
                added.append(round(math.sqrt(low * high), 4))
    return added


def curve_minimum(points):
    """The dividing point of least amplitude; the lower frequency wins a tie."""
    passed = [point for point in points if point["divides"]]
    if not passed:
        raise MeasureError("the divider divides at no frequency of the grid")
    return min(passed, key=lambda point: (point["amplitude_mv"], point["ghz"]))


def highest_divided(points):
    """Highest grid frequency that divides, and the lowest failing one above it or None."""
    passed = [point["ghz"] for point in points if point["divides"]]
    if not passed:
        raise MeasureError("the divider divides at no frequency of the grid")
    highest = max(passed)
    above = [point["ghz"] for point in points if not point["divides"] and point["ghz"] > highest]
    return highest, (min(above) if above else None)


def ring_swing_at(ring, ghz):
    """Ring swing in mV at ghz, linear in log frequency between the measured points."""
    ordered = sorted(ring, key=lambda point: point["ghz"])
    if len(ordered) < 2:
        raise MeasureError("the ring swing needs two measured points")
    return float(np.interp(math.log(ghz), [math.log(point["ghz"]) for point in ordered],
                           [point["swing_mv"] for point in ordered]))


def least_margin(points, ring, low, high):
    """Least ratio of the ring swing to the curve over low to high GHz, and where it falls."""
    inside = [point for point in points if low <= point["ghz"] <= high]
    if not inside:
        raise MeasureError(f"no grid point from {low:g} to {high:g} GHz")
    failed = [point["ghz"] for point in inside if not point["divides"]]
    if failed:
        raise MeasureError(f"the divider fails at {failed[0]:g} GHz, inside the ring's range")
    ratios = [(ring_swing_at(ring, point["ghz"]) / point["amplitude_mv"], point["ghz"])
              for point in inside]
    return min(ratios)


def self_oscillation(times, start, least=SELF_LEAST_CROSSINGS):
    """Output frequency in Hz from the crossings after start, or None with too few of them."""
    times = np.asarray(times, dtype=float)
    after = times[times >= start]
    if after.size < least:
        return None
    return 0.5 * (after.size - 1) / (after[-1] - after[0])


def next_band(frequencies, target):
    """Band code whose period, interpolated between measured bands, is nearest 1 / target.

    frequencies maps band code to frequency. The answer is clamped to the measured codes.
    """
    if len(frequencies) < 2:
        raise MeasureError("the band search needs two measured bands")
    codes = np.array(sorted(frequencies), dtype=float)
    periods = np.array([1.0 / frequencies[int(code)] for code in codes])
    if np.any(np.diff(periods) <= 0):
        raise MeasureError("the ring period does not rise with band code")
    wanted = 1.0 / target
    return int(round(float(np.interp(wanted, periods, codes))))


def swing_and_frequency(time, value, level, start, cycles):
    """Single-ended peak amplitude and frequency over whole cycles after start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = measure.crossings(time, value, level, "rise")
    edges = edges[edges >= start]
    if edges.size < cycles + 1:
        raise MeasureError(f"only {edges.size} rising edges after {start:g} s, "
                           f"{cycles + 1} needed")
    inside = value[(time >= edges[0]) & (time <= edges[cycles])]
    return 0.5 * float(np.ptp(inside)), cycles / (edges[cycles] - edges[0])


# Data file

def write_curve(path, curve):
    pathlib.Path(path).write_text(json.dumps(curve, indent=1) + "\n")


def read_curve(path):
    """A corner's curve, checked for every field that the plot reads."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no curve file {path}")
    try:
        curve = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: unparsed ({error})") from error

    def positive(value):
        return (isinstance(value, (int, float)) and not isinstance(value, bool)
                and math.isfinite(value) and value > 0)

    try:
        if not isinstance(curve["corner"], str) or not positive(curve["vdd"]) \
                or not curve["points"]:
            raise MeasureError(f"{path}: no corner name, supply or points")
        for point in curve["points"]:
            if not positive(point["ghz"]) or not isinstance(point["divides"], bool):
                raise MeasureError(f"{path}: garbled point {point!r}")
            if point["divides"] != positive(point["amplitude_mv"]):
                raise MeasureError(f"{path}: point {point!r} has no amplitude to match its verdict")
            if not isinstance(point["below_floor"], bool):
                raise MeasureError(f"{path}: garbled floor flag in {point!r}")
        if len(curve["ring"]) != len(RANGE_GHZ):
            raise MeasureError(f"{path}: {len(curve['ring'])} ring points, "
                               f"{len(RANGE_GHZ)} expected")
        for point in curve["ring"]:
            if not (positive(point["ghz"]) and positive(point["swing_mv"])):
                raise MeasureError(f"{path}: garbled ring point {point!r}")
        oscillation = curve["self_oscillation_ghz"]
        if oscillation is not None and not positive(oscillation):
            raise MeasureError(f"{path}: garbled self-oscillation frequency {oscillation!r}")
    except (KeyError, TypeError) as error:
        raise MeasureError(f"{path}: missing or garbled field ({error!r})") from error
    return curve


# Runs

class Bench:
    """Divider and ring runs of one corner."""

    def __init__(self, folder, vdd):
        self.folder = folder
        self.vdd = vdd
        self.runs = 0

    def divider_run(self, name, amplitude, frequency, stop, longest_step, vectors):
        """One divider transient, run again on shorter steps where ngspice stops on a NaN."""
        steps = [longest_step] + [step for step in STEPS_TRIED_S if step < longest_step]
        for attempt, step in enumerate(steps):
            deck = spice.Deck("div2_sensitivity")
            deck.param(amplitude=amplitude, frequency=frequency, tstep=step, tstop=stop)
            deck.replace("wrdata", f"wrdata {name}.txt {vectors}")
            try:
                deck.run(self.folder, name)
                break
            except spice.SimulationError:
                log = self.folder / f"{name}.log"
                text = log.read_text() if log.is_file() else ""
                if "Timestep too small" not in text or attempt + 1 == len(steps):
                    raise
                spice.progress(f"  {name}: time step too small, run again with "
                               f"{steps[attempt + 1] * 1e12:g} ps steps")
        return spice.read_table(self.folder / f"{name}.txt", stop)

    def divides(self, frequency, amplitude):
        """Whether the divider divides a sine of this peak amplitude, and the pin's amplitude."""
        self.runs += 1
        period = 1.0 / frequency
        start = SETTLE_CYCLES * period
        stop = (SETTLE_CYCLES + COUNT_CYCLES + SPARE_CYCLES) * period
        step = min(period / STEPS_PER_CYCLE, STEPS_TRIED_S[0])
        name = f"divider{self.runs:03d}_{frequency / 1e9:.3f}ghz"
        table = self.divider_run(name, amplitude, frequency, stop, step,
                                 "v(clkp) v(clkn) v(qp) v(qn)")
        time = table["time"]
        times, signs = output_crossings(time, table["v(qp)"] - table["v(qn)"], HYSTERESIS_V)
        problem = divide_problem(times, signs, period, start, COUNT_CYCLES)
        window = (time >= start) & (time <= start + COUNT_CYCLES * period)
        pin = 0.5 * float(np.ptp(table["v(clkp)"][window]))
        verdict = "divides" if problem is None else f"fails, {problem}"
        spice.progress(f"  {frequency / 1e9:.4g} GHz at {amplitude * 1e3:.1f} mV "
                       f"({pin * 1e3:.1f} mV at clkp): {verdict}")
        return problem is None, pin

    def point(self, frequency):
        """The curve's point at one frequency."""
        pins = {}

        def check(amplitude):
            passed, pins[amplitude] = self.divides(frequency, amplitude)
            return passed

        passing, failing = least_amplitude(check, LEAST_AMPLITUDE_V, self.vdd / 2,
                                           LADDER_FACTOR, BISECTION_STEPS)
        ghz = round(frequency / 1e9, 4)
        if passing is None:
            spice.progress(f"div2_sensitivity: {ghz:g} GHz fails even at {self.vdd / 2 * 1e3:.0f} mV")
            return {"ghz": ghz, "divides": False, "amplitude_mv": None, "source_mv": None,
                    "below_floor": False}
        spice.progress(f"div2_sensitivity: {ghz:g} GHz divides from {pins[passing] * 1e3:.1f} mV")
        return {"ghz": ghz, "divides": True, "amplitude_mv": pins[passing] * 1e3,
                "source_mv": passing * 1e3, "below_floor": failing is None}

    def self_oscillation(self):
        """Output frequency in Hz with both clock inputs at the common mode, or None."""
        stop = SELF_STEPS * SELF_STEP_S
        table = self.divider_run("self_oscillation", 0.0, 1e9, stop, SELF_STEP_S, "v(qp) v(qn)")
        difference = table["v(qp)"] - table["v(qn)"]
        times, _ = output_crossings(table["time"], difference, HYSTERESIS_V)
        frequency = self_oscillation(times, SELF_SETTLE_STEPS * SELF_STEP_S)
        if frequency is None:
            spice.progress(f"div2_sensitivity: no self-oscillation; the output rests at "
                           f"{difference[-1] * 1e3:.0f} mV after {len(times)} crossings")
        else:
            spice.progress(f"div2_sensitivity: self-oscillation at {frequency / 1e9:.3f} GHz")
        return frequency

    def ring(self, band, level, guess):
        """Swing at outp and frequency of one band and control level, both settled."""
        for stretch in (1.0, 2.0):
            self.runs += 1
            name = f"ring{self.runs:03d}_band{band:03d}"
            stop = RING_SETTLE_S + stretch * (RING_CYCLES + 2) / guess
            step = min(RING_STEP_CAP_S, 1.0 / (STEPS_PER_CYCLE * 1.5 * guess))
            deck = spice.Deck("ring_probe").param(level=level, band=band, tstop=f"{stop:.6g}",
                                                  tstep=f"{step:.4g}")
            deck.replace("wrdata", f"wrdata {name}.dat v(outp) v(outn)")
            deck.run(self.folder, name)
            table = spice.read_table(self.folder / f"{name}.dat", stop)
            try:
                swing, frequency = swing_and_frequency(table["time"], table["v(outp)"],
                                                       self.vdd / 2, RING_SETTLE_S, RING_CYCLES)
            except MeasureError:
                if stretch > 1:
                    raise
                guess *= 0.5
                continue
            spice.progress(f"  ring band {band} at {level:.2f} vdd: {frequency / 1e9:.3f} GHz, "
                           f"swing {swing * 1e3:.1f} mV at outp")
            return swing, frequency
        raise MeasureError(f"ring band {band}: too few cycles")

    def ring_points(self, targets):
        """The ring's swing at the bands and control levels nearest each target, in Hz."""
        middle = {}
        records = {}
        for band, guess in zip(RING_BANDS, (max(targets), 0.5 * min(targets))):
            records[(band, RING_LEVEL)] = self.ring(band, RING_LEVEL, guess)
            middle[band] = records[(band, RING_LEVEL)][1]
        points = []
        for target in targets:
            # search the band at mid window
            for _ in range(RING_TRIES):
                band = next_band(middle, target)
                if band in middle:
                    break
                records[(band, RING_LEVEL)] = self.ring(band, RING_LEVEL, target)
                middle[band] = records[(band, RING_LEVEL)][1]

            # go to the window end where the mid window misses the target
            def miss(key):
                return abs(math.log(records[key][1] / target))
            best = min(records, key=miss)
            if miss(best) > math.log(1 + RING_TOLERANCE) and best[0] in RING_BANDS:
                level = WINDOW[1] if records[best][1] < target else WINDOW[0]
                records[(best[0], level)] = self.ring(best[0], level, target)
                best = min(records, key=miss)
            swing, frequency = records[best]
            points.append({"target_ghz": target / 1e9, "ghz": frequency / 1e9, "band": best[0],
                           "level": best[1], "swing_mv": swing * 1e3})
        return points


def main():
    folder = spice.workdir()
    spice.write_corner(folder, *div2.ring_cells(os.environ.get("SIGNOFF_NETLIST")))
    vdd = spice.corner_value("vdd")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not corner:
        raise spice.SimulationError("SIGNOFF_CORNER is not set")
    spice.progress(f"div2_sensitivity: corner {corner}, {spice.corner_value('temp')} C, "
                   f"vdd {vdd} V, rscale {spice.corner_value('rscale')}")
    bench = Bench(folder, vdd)

    # sweep the base grid, then split it around the minimum
    points = [bench.point(ghz * 1e9) for ghz in base_grid()]
    for _ in range(REFINE_ROUNDS):
        for ghz in refinement(points):
            points.append(bench.point(ghz * 1e9))
    points.sort(key=lambda point: point["ghz"])

    # run the divider with its clock held
    oscillation = bench.self_oscillation()

    # measure the ring's swing at the ends of its range
    spice.progress("div2_sensitivity: ring swing at outp")
    ring = bench.ring_points([ghz * 1e9 for ghz in RANGE_GHZ])

    least = curve_minimum(points)
    highest, first_failed = highest_divided(points)
    curve = {"corner": corner, "vdd": vdd, "temp": spice.corner_value("temp"),
             "rscale": spice.corner_value("rscale"), "cscale": spice.corner_value("cscale"),
             "settle_cycles": SETTLE_CYCLES, "count_cycles": COUNT_CYCLES,
             "ladder_factor": LADDER_FACTOR, "bisection_steps": BISECTION_STEPS,
             "points": points,
             "self_oscillation_ghz": None if oscillation is None else oscillation / 1e9,
             "ring": ring, "minimum": least, "highest_ghz": highest}
    write_curve(folder / CURVE_FILE, curve)
    spice.progress(f"div2_sensitivity: wrote {folder / CURVE_FILE}")

    # report the curve's figures
    ratio, where = least_margin(points, ring, *RANGE_GHZ)
    figures = {"sensitivity_min_mv": least["amplitude_mv"], "sensitivity_min_ghz": least["ghz"],
               "self_oscillates": 0 if oscillation is None else 1}
    if oscillation is not None:
        figures["self_oscillation_ghz"] = oscillation / 1e9
    figures.update({"highest_ghz": highest,
                    "failed_points": sum(not point["divides"] for point in points),
                    "ring_low_ghz": ring[0]["ghz"], "ring_low_swing_mv": ring[0]["swing_mv"],
                    "ring_high_ghz": ring[1]["ghz"], "ring_high_swing_mv": ring[1]["swing_mv"],
                    "margin_ratio": ratio, "margin_db": 20 * math.log10(ratio),
                    "margin_ghz": where})
    if first_failed is not None:
        figures["first_failed_ghz"] = first_failed
    measure.finite(**figures)
    for name, value in figures.items():
        spice.report(name, value)
    spice.report("cpu_s", spice.cpu_seconds(), 3)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError) as error:
        print(f"div2_sensitivity: {error}", file=sys.stderr)
        sys.exit(1)
