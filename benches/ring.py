#!/usr/bin/env python3
"""Ring oscillator bench."""

import argparse
import math
import os
import sys

import numpy as np

import blocks
import measure
import spice

FREF = 250e6
RATIOS = range(10, 21, 2)
WINDOW = (0.36, 0.64)
KVCO_LEVELS = (0.36, 0.43, 0.50, 0.57, 0.64)
PROBE_BANDS = (0, 64, 127)
KVCO_BANDS = (0, 64)
KVCO_CYCLES = 5
# the other probe bands read only their window ends, for the sweep's guesses
END_CYCLES = 1
# a time constant needs four periods after its step
STEP_PERIODS = 4.2
# band 0 showed the largest short-switch error at every corner
SHORT_BANDS = (0,)
SETTLE_TAUS = 4
# probe holds are set before any time constant is known, then checked against it
PROBE_SETTLE = 0.35e-9
PROBE_SETTLE_PERIODS = 0.5
# the bank's floating plates start a sweep run with a slow tail of their own
START_SETTLE = 1.2e-9
# a switch that turns on no band bit above bit 1 and turns off no bit above bit 0
SHORT_ON = 0b11
SHORT_OFF = 0b01
SHORT_SETTLE = 100e-12
CHUNK = 64
START_CYCLES = 4
RELEASE_CYCLES = 3
# fastest band 0 that a corner is guessed at, so that a first probe is long enough
BAND0_GUESS = {"tt": 7e9, "ss": 4.5e9, "ff": 10e9}
# band 64's period against band 0's, a little above every corner's (2.8 to 3.6)
PERIOD_RATIO = 3.8
GUESS_MARGIN = 1.1
# one whole period of the first ring node to cross, with room for the guess
SWEEP_PERIODS = 1.3
EDGE = 20e-12
STEPS_PER_CYCLE = 50
# ASAP7 decks stop on a NaN above these steps (4 ps at tt stopped in band 127)
STEP_CAP = {"tt": 3e-12, "ss": 4e-12, "ff": 1.5e-12}
STEP_CUT = 0.75
LEAST_STEP = 0.5e-12
GATE_CYCLES = 8
RING_NODES = ("outp", "outn", "xring.a1", "xring.a2", "xring.b1", "xring.b2")
# the chain at the ring's fastest and slowest: (band, level, N, counter, whole fb periods)
CHAIN_RUNS = ((0, WINDOW[1], 10, True, 2), (0, WINDOW[1], 20, False, 2),
              (127, WINDOW[0], 10, True, 1))


def source_line(node, points):
    """A control source's line, whose series resistor stays in the deck."""
    return f"v{node} {node}_src 0 pwl({points})"


def control_points(values, starts, stop):
    """PWL points of a control that takes values[i] from starts[i] on, with real edges."""
    if len(values) != len(starts) or not starts or starts[0] != 0:
        raise measure.MeasureError("a control needs one value a segment, the first at time 0")
    if any(later - earlier <= EDGE for earlier, later in zip(starts, starts[1:])) \
            or stop - starts[-1] <= EDGE:
        raise measure.MeasureError("segments must be longer than an edge")
    points = [f"0 {values[0]:.6g}"]
    for previous, value, start in zip(values[:-1], values[1:], starts[1:]):
        if value != previous:
            points.append(f"{start:.6g} {previous:.6g}")
            points.append(f"{start + EDGE:.6g} {value:.6g}")
    points.append(f"{stop:.6g} {values[-1]:.6g}")
    return " ".join(points)


def band_bits(code):
    if not 0 <= code <= 127:
        raise measure.MeasureError(f"band code {code} is outside 0 to 127")
    return [(code >> bit) & 1 for bit in range(6, -1, -1)]


def band_sources(codes, starts, stop, vdd):
    """Source lines of band6..band0 over a schedule of band codes."""
    bits = np.array([band_bits(code) for code in codes])
    return [source_line(f"band{6 - column}",
                        control_points(list(vdd * bits[:, column]), starts, stop))
            for column in range(7)]


def switch_is_short(previous, code):
    """True where a band switch only turns on bits 0 and 1 and turns off bit 0 at most."""
    turned_on = code & ~previous
    turned_off = previous & ~code
    return not (turned_on & ~SHORT_ON) and not (turned_off & ~SHORT_OFF)


def sweep_settles(codes, taus, periods, short_ok):
    """Settling time after the start of each segment of a sweep chunk.

    The first segment holds the ring's start, every band switch four time constants of the
    latch supply, except short switches where the probe showed that they settle sooner.
    """
    settles = [max(START_CYCLES * periods[0] + SETTLE_TAUS * taus[0], START_SETTLE)]
    for previous, code, tau in zip(codes[:-1], codes[1:], taus[1:]):
        if short_ok and switch_is_short(previous, code):
            settles.append(SHORT_SETTLE)
        else:
            settles.append(SETTLE_TAUS * tau)
    return settles


def first_period(streams, start, stop):
    """Earliest whole period, within start to stop, of any one crossing stream.

    Each stream holds one node's crossings in one direction. Returns (first, last) or None.
    """
    best = None
    for stream in streams:
        inside = stream[(stream >= start) & (stream < stop)]
        if inside.size >= 2 and (best is None or inside[1] < best[1]):
            best = (float(inside[0]), float(inside[1]))
    return best


def whole_cycles(edges, start, stop, cycles):
    """First and last of cycles + 1 rising edges from start, all before stop, or None."""
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size < cycles + 1:
        return None
    return float(inside[0]), float(inside[cycles])


def window_mean(time, value, first, last):
    """Time average of a waveform from first to last."""
    if not time[0] <= first < last <= time[-1]:
        raise measure.MeasureError("averaging window lies outside the waveform")
    grid = time[(time > first) & (time < last)]
    points = np.concatenate(([first], grid, [last]))
    return float(np.trapezoid(np.interp(points, time, value), points) / (last - first))


def moving_mean(time, value, width, grid):
    """Mean of value over the width before each grid time."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (value[1:] + value[:-1]))))
    if grid[0] - width < time[0] or grid[-1] > time[-1]:
        raise measure.MeasureError("moving mean runs outside the waveform")
    return (np.interp(grid, time, integral) - np.interp(grid - width, time, integral)) / width


def time_constant(time, value, period, step, stop):
    """Settling time constant of a node after a step at time step, settled by stop.

    The node is averaged over one ring period, which removes its ripple and leaves an
    exponential with the same time constant from one period after the step. The last two
    periods give the settled value and the noise floor. Where the average has settled within
    one period, its size there bounds the time constant instead.
    """
    if stop - step < 4 * period or step - period < time[0]:
        raise measure.MeasureError("too little waveform around the step for a time constant")
    grid = np.arange(step + period, stop, period / 40)
    before = moving_mean(time, value, period, np.array([step]))[0]
    average = moving_mean(time, value, period, grid)
    tail = average[grid >= stop - 2 * period]
    final = float(np.mean(tail))
    size = abs(before - final)
    floor = max(float(np.max(np.abs(tail - final))), 1e-4 * size)
    if size < 20 * floor:
        raise measure.MeasureError("no step seen in the settling waveform")
    deviation = np.abs(average - final)
    above = deviation > 10 * floor
    # keep the run of points above the floor that starts one period after the step
    length = int(np.argmin(above)) if not above.all() else above.size
    if length >= 3 and deviation[0] / deviation[length - 1] > math.e:
        slope = np.polyfit(grid[:length], np.log(deviation[:length]), 1)[0]
        if slope >= 0:
            raise measure.MeasureError("the settling waveform does not decay")
        return float(-1 / slope)
    # average settled within a period: d/size >= (1 - 1/e) tau/period for tau below a period
    return float(period * max(deviation[0], 10 * floor) / size / (1 - math.exp(-1)))


def bracketing(probes, values, codes):
    """Larger of the two probe values around each band code."""
    probes = list(probes)
    result = []
    for code in codes:
        upper = next(index for index, probe in enumerate(probes) if probe >= code)
        lower = upper if probes[upper] == code else upper - 1
        result.append(max(values[lower], values[upper]))
    return np.array(result)


def window_value(probe, key, level):
    """A probe's reading at a window end, the last one taken there."""
    levels = probe["levels"]
    if level not in levels:
        raise measure.MeasureError(f"the probe has no reading at {level} vdd")
    return float(probe[key][len(levels) - 1 - levels[::-1].index(level)])


def coverage(f_low, f_high):
    """Least over N of the best inset of N fref in any band, as a share of its span."""
    worst = None
    for ratio in RATIOS:
        inset, _ = measure.best_inset(f_low, f_high, ratio * FREF)
        worst = inset if worst is None else min(worst, inset)
    return worst


def relative_spans(f_low, f_high):
    """Span of each band over the window, as a share of its mean frequency."""
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if np.any(f_low <= 0) or np.any(f_high <= 0):
        raise measure.MeasureError("a band frequency is not positive")
    return 2 * (f_high - f_low) / (f_high + f_low)


def kvco_deviation(levels, frequencies):
    """Largest deviation of the local gain in the middle half of the window from the chord."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    chord = (frequencies[-1] - frequencies[0]) / (levels[-1] - levels[0])
    if chord <= 0:
        raise measure.MeasureError("the ring's gain is not positive over the window")
    local = np.diff(frequencies) / np.diff(levels)
    middle = [index for index in range(local.size)
              if levels[index] >= 0.42 and levels[index + 1] <= 0.58]
    if not middle:
        raise measure.MeasureError("no gain step lies inside the middle half of the window")
    return float(np.max(np.abs(local[middle] / chord - 1)))


def count_reading(levels, vdd):
    """Counter value from the levels of count11..count0."""
    value = 0
    for level in levels:
        if not -0.1 * vdd <= level <= vdd * 1.1:
            raise measure.MeasureError(f"counter output at {level:g} V is outside the rails")
        if abs(level - vdd / 2) < 0.2 * vdd:
            raise measure.MeasureError(f"counter output at {level:g} V is not a logic level")
        value = 2 * value + (1 if level > vdd / 2 else 0)
    return value


def aligned_boundaries(ring_edges, fb_edges):
    """fb edges moved by one common shift to half a ring period from the nearest ring edge.

    fb trails a ring edge by the chain's delay, which can sit within a few ps of a whole
    ring period and drift as the chain settles, so counts between raw fb edges can move an
    edge across a boundary. A common shift leaves every real miscount in place.
    """
    if ring_edges.size < 2 or fb_edges.size == 0:
        raise measure.MeasureError("too few edges to align fb with the ring")
    period = float(np.median(np.diff(ring_edges)))
    before = np.searchsorted(ring_edges, fb_edges) - 1
    if np.any(before < 0):
        raise measure.MeasureError("an fb edge comes before the first ring edge")
    angle = 2 * np.pi * (fb_edges - ring_edges[before]) / period
    phase = (np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)) % 1
    return fb_edges - (phase - 0.5) * period


def chain_failures(ring_edges, fb_edges, half_edges, gate, reading, ratio, periods):
    """Checks of the divider chain that fail, from one run at a ring extreme.

    At least periods whole fb periods must be seen, each holding exactly ratio ring cycles.
    With a gate given, the counter's reading must lie within one of the half-rate edges
    inside the gate.
    """
    failures = 0
    fb = fb_edges[fb_edges > ring_edges[0]]
    if fb.size < periods + 1:
        failures += 1
    else:
        boundaries = aligned_boundaries(ring_edges, fb)
        if boundaries[0] <= ring_edges[0] or boundaries[-1] >= ring_edges[-1]:
            boundaries = boundaries[1:] if boundaries[0] <= ring_edges[0] else boundaries
            boundaries = boundaries[:-1] if boundaries[-1] >= ring_edges[-1] else boundaries
        if boundaries.size < periods + 1:
            failures += 1
        else:
            failures += measure.count_error(ring_edges, boundaries, ratio,
                                            last=boundaries.size - 1) > 0
    if gate is not None:
        expected = np.count_nonzero((half_edges > gate[0]) & (half_edges < gate[1]))
        if expected == 0 or abs(reading - expected) > 1:
            failures += 1
    return int(failures)


def pushing_extremes(results):
    """The results of the largest and the least pushing magnitude."""
    if not results:
        raise measure.MeasureError("no pushing results to pick from")
    for result in results:
        measure.finite(pushing=result["pushing"])
    strongest = max(results, key=lambda result: abs(result["pushing"]))
    weakest = min(results, key=lambda result: abs(result["pushing"]))
    return strongest, weakest


def operating_current(log):
    """vctrl's current from an operating-point log."""
    return spice.read_figures(log, ["i(vctrl)"])["i(vctrl)"]


class Ring:
    """Runs of the ring decks, ring_probe, ring_leak, ring_chain and ring_count."""

    def __init__(self, folder):
        self.folder = folder
        self.vdd = spice.corner_value("vdd")
        spice.write_corner(folder)
        process = os.environ.get("SIGNOFF_PROCESS")
        if process not in STEP_CAP:
            raise spice.SimulationError(f"no step cap for process {process!r}")
        self.step = STEP_CAP[process]
        self.band0_guess = BAND0_GUESS[process]
        self.runs = 0

    def name(self, stem):
        self.runs += 1
        return f"{stem}_{self.runs}"

    def transient(self, deck, name, stop, period, vectors, from_zero=False):
        """Run a transient deck and return its table.

        A run whose operating point fails starts again from zero with uic, and one that stops
        on a NaN runs again at a shorter step, kept for the later runs.
        """
        deck.param(tstop=stop).replace("wrdata", f"wrdata {name}.dat {vectors}")

        # write the .ic and .tran numbers out, because ngspice reads a number such as 0.7 one
        # ulp away from the same value taken from a .param, which moves the time steps
        deck.replace(".ic", f".ic v(outp)=0 v(outn)={self.vdd}")
        start = " uic" if from_zero else ""
        while True:
            step = min(period / STEPS_PER_CYCLE, self.step)
            deck.replace(".tran", f".tran 1p {stop:.6g} 0 {step:.4g}{start}")
            try:
                deck.run(self.folder, name)
                return spice.read_table(self.folder / f"{name}.dat", stop)
            except spice.SimulationError:
                log = self.folder / f"{name}.log"
                text = log.read_text() if log.is_file() else ""
                if "operating point could not be simulated" in text and not start:
                    spice.progress(f"ring: {name} has no operating point, starting from zero")
                    start = " uic"
                elif "Timestep too small" in text and step * STEP_CUT >= LEAST_STEP:
                    spice.progress(f"ring: {name} stopped on a NaN at {step * 1e12:.3g} ps, "
                                   "shortening the step")
                    self.step = step * STEP_CUT
                else:
                    raise

    def schedule(self, stem, levels, codes, holds, period, extra=""):
        """Run the ring through segments of vctrl level and band code."""
        starts = [0.0]
        for hold in holds[:-1]:
            starts.append(float(f"{starts[-1] + hold:.6g}"))
        stop = float(f"{starts[-1] + holds[-1]:.6g}")
        deck = spice.Deck("ring_probe")
        points = control_points([level * self.vdd for level in levels], starts, stop)
        deck.replace("vctrl", f"vctrl vctrl 0 pwl({points})")
        for line in band_sources(codes, starts, stop, self.vdd):
            deck.replace(line.split()[0], line)
        vectors = " ".join(f"v({node})" for node in RING_NODES) + " i(vdd_ring)" + extra
        table = self.transient(deck, self.name(stem), stop, period, vectors)
        time = table[next(iter(table))]
        level = self.vdd / 2
        streams = [measure.crossings(time, table[f"v({node})"], level, edge)
                   for node in RING_NODES for edge in ("rise", "fall")]
        return time, table, streams, starts, stop

    def probe(self, code, period, settle):
        """A probe band stepped through its levels, with a time constant after every step.

        Gain bands step through the gain levels, the others across the window and back.
        A short-switch band ends with the sweep's largest short switch, from code + 1 to
        code + 2, read as the sweep reads it and again when settled.
        """
        if code in KVCO_BANDS:
            steps, cycles = list(KVCO_LEVELS), KVCO_CYCLES
        else:
            steps, cycles = list(WINDOW), END_CYCLES
        hold = settle + max(cycles + 1.2, STEP_PERIODS) * period
        levels = [WINDOW[1]] + steps
        codes = [code] * len(levels)
        holds = [START_CYCLES * period + hold] + [hold] * len(steps)
        short = code in SHORT_BANDS
        if short:
            levels += [WINDOW[1], WINDOW[1]]
            codes += [code + 1, code + 2]
            holds += [settle + 3 * period, hold]
        time, table, streams, starts, stop = self.schedule(
            f"probe{code:03d}", levels, codes, holds, period, " v(xring.vdl)")
        rises = streams[0]
        ends = starts[1:] + [stop]
        frequencies, taus = [], []
        for index in range(1, len(steps) + 1):
            span = whole_cycles(rises, starts[index] + settle, ends[index], cycles)
            if span is None:
                return None
            frequencies.append(cycles / (span[1] - span[0]))
            settled = (span[1] - span[0]) / cycles
            taus.append(time_constant(time, table["v(xring.vdl)"], settled,
                                      starts[index] + EDGE / 2, ends[index]))
        result = {"levels": steps, "frequencies": np.array(frequencies), "taus": np.array(taus)}
        if short:
            quick = first_period(streams, starts[-1] + SHORT_SETTLE, ends[-1])
            span = whole_cycles(rises, starts[-1] + settle, ends[-1], cycles)
            if quick is None or span is None:
                return None
            settled = cycles / (span[1] - span[0])
            result["short_error"] = abs(1 / (quick[1] - quick[0]) - settled)
        return result

    def chunk(self, level, codes, periods, taus, short_ok):
        """One transient through several bands at one vctrl level."""
        settles = sweep_settles(codes, taus, periods, short_ok)
        holds = [settle + SWEEP_PERIODS * period for settle, period in zip(settles, periods)]
        time, table, streams, starts, stop = self.schedule(
            f"sweep{int(round(level * 100))}_{codes[0]:03d}", [level] * len(codes), codes,
            holds, min(periods))
        ends = starts[1:] + [stop]
        results = []
        for start, settle, end in zip(starts, settles, ends):
            span = first_period(streams, start + settle, end)
            if span is None:
                results.append(None)
                continue
            power = -self.vdd * window_mean(time, table["i(vdd_ring)"], *span)
            results.append((1 / (span[1] - span[0]), power))
        return results

    def leakage(self, code, level):
        """vctrl current at the ring's operating point."""
        name = self.name(f"leak{code:03d}_{int(round(level * 100))}")
        deck = spice.Deck("ring_leak").param(level=level, band=code)
        return abs(operating_current(deck.run(self.folder, name)))

    def chain(self, code, level, ratio, frequency, counter, periods):
        """The ring at one setting driving divn, and the counter where asked."""
        period = 1 / frequency
        release = RELEASE_CYCLES * period
        gate_start = release + 2 * period
        gate_stop = gate_start + 2 * GATE_CYCLES * period
        # divn's first fb edge comes M + 1 half-rate cycles after the release, give or take one
        stop = release + (2 * (ratio // 2 + 2) + periods * ratio + 1) * period
        stop = float(f"{max(stop, gate_stop + 4 * period):.6g}")
        deck = spice.Deck("ring_count" if counter else "ring_chain")
        deck.param(level=level, band=code, ratio=ratio, release=float(f"{release:.6g}"))
        vectors = "v(outp) v(half) v(fb)"
        if counter:
            deck.param(gate_start=float(f"{gate_start:.6g}"), gate_stop=float(f"{gate_stop:.6g}"))
            vectors += " " + " ".join(f"v(count{bit})" for bit in range(11, -1, -1))
        name = self.name(f"chain{code:03d}_{ratio}")
        table = self.transient(deck, name, stop, period, vectors, from_zero=True)
        time = table[next(iter(table))]
        half_level = self.vdd / 2
        ring_edges = measure.crossings(time, table["v(outp)"], half_level, "rise")
        ring_edges = ring_edges[ring_edges > release]
        fb_edges = measure.crossings(time, table["v(fb)"], half_level, "rise")
        half_edges = measure.crossings(time, table["v(half)"], half_level, "rise")
        if counter:
            levels = [table[f"v(count{bit})"][-1] for bit in range(11, -1, -1)]
            reading = count_reading(levels, self.vdd)
            gate = (gate_start, gate_stop)
        else:
            reading, gate = None, None
        failures = chain_failures(ring_edges, fb_edges, half_edges, gate, reading, ratio,
                                  periods)
        spice.progress(f"  chain band {code} at {level:.2f} vdd, N = {ratio}: count {reading}, "
                       f"{failures} failed")
        return failures


def run_probes(ring):
    """Probe bands at the gain levels, each settled at least four time constants."""
    probes = {}
    measured = {}
    for code in PROBE_BANDS:
        # guess band 64 from band 0, and band 127 on the line through both
        if code == 0:
            period = 1 / ring.band0_guess
        elif code == 64:
            period = measured[0] * PERIOD_RATIO
        else:
            period = (measured[0] + (measured[64] - measured[0]) * code / 64) * GUESS_MARGIN
        least = 0.0
        for _ in range(3):
            settle = max(least, PROBE_SETTLE + PROBE_SETTLE_PERIODS * period)
            result = ring.probe(code, period, settle)
            if result is None:
                spice.progress(f"ring: probe band {code} slower than guessed, running it longer")
                period *= 1.6
                continue
            needed = SETTLE_TAUS * result["taus"].max()
            if needed > settle:
                spice.progress(f"ring: probe band {code} needs {needed * 1e12:.0f} ps to settle, "
                               "running it again")
                least = 1.25 * needed
                continue
            break
        else:
            raise measure.MeasureError(f"probe band {code} did not give settled levels")
        probes[code] = result
        measured[code] = 1 / result["frequencies"][result["levels"].index(WINDOW[0])]
        taus = " ".join(f"{tau * 1e12:.0f}" for tau in result["taus"])
        spice.progress(f"  probe band {code:3d}: " + " ".join(
            f"{f / 1e9:.4f}" for f in result["frequencies"]) + f" GHz, tau {taus} ps")
    return probes


def run_sweep(ring, probes, short_ok):
    """Every band at both window ends, in chunks of bands at one vctrl level."""
    codes = np.arange(128)
    table = np.zeros((128, 2))
    power = np.zeros((128, 2))
    for column, level in enumerate(WINDOW):
        probe_periods = [1 / window_value(probes[code], "frequencies", level)
                         for code in PROBE_BANDS]
        periods = np.interp(codes, PROBE_BANDS, probe_periods)
        taus = bracketing(PROBE_BANDS, [window_value(probes[code], "taus", level)
                                        for code in PROBE_BANDS], codes)
        pending = [list(range(first, min(first + CHUNK, 128))) for first in range(0, 128, CHUNK)]
        stretch = 1.0
        while pending:
            retry = []
            for group in pending:
                results = ring.chunk(level, group, periods[group] * stretch, taus[group],
                                     short_ok)
                missed = [code for code, result in zip(group, results) if result is None]
                for code, result in zip(group, results):
                    if result is not None:
                        table[code, column], power[code, column] = result
                if missed:
                    spice.progress(f"ring: bands {missed} slower than guessed at {level} vdd")
                    retry.append(missed)
            if retry and stretch > 2:
                raise measure.MeasureError("bands stayed slower than their guesses")
            pending, stretch = retry, stretch * 1.6
        spice.progress(f"  {level:.2f} vdd: band 0 {table[0, column] / 1e9:.4f} GHz, band 127 "
                       f"{table[127, column] / 1e9:.4f} GHz")
    return table, power


def run_pushing(folder):
    """Supply pushing at the band and lock point that the model bench finds for each N."""
    bench = blocks.Bench(spice.prepare(folder / "pushing"))
    records, _ = blocks.measure_bands(bench)
    results = []
    for record in sorted(records, key=lambda record: record["ratio"]):
        pushing = blocks.measure_pushing(bench, record["band"], record["level"],
                                         record["ratio"] * FREF)
        result = {"ratio": record["ratio"], "band": record["band"], "kvco": record["kvco"],
                  **pushing}
        results.append(result)
        step = blocks.PUSH_STEP * 1e3
        spice.progress(f"  N {record['ratio']:2d}: band {record['band']:3d}, vctrl "
                       f"{record['level'] * bench.vdd * 1e3:.1f} mV, pushing "
                       f"{pushing['pushing_mhz']:+.1f} MHz/V (+{step:g} mV "
                       f"{pushing['up'] / 1e6:+.2f} MHz, -{step:g} mV "
                       f"{pushing['down'] / 1e6:+.2f} MHz), Kvco {record['kvco'] / 1e6:.1f} "
                       f"MHz/V, pushing/Kvco {pushing['pushing'] / record['kvco']:+.3f}")
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pushing", action="store_true",
                        help="add the supply pushing at each N's band and lock point")
    args = parser.parse_args()
    folder = spice.workdir()
    ring = Ring(folder)
    spice.progress(f"ring: corner {spice.corner_value('temp')} C, vdd {ring.vdd} V")

    # probe bands: gain levels and the latch supply's time constant
    probes = run_probes(ring)
    deviation = max(kvco_deviation(KVCO_LEVELS, probes[code]["frequencies"])
                    for code in KVCO_BANDS)
    tau_top = max(window_value(probes[code], "taus", WINDOW[1]) for code in PROBE_BANDS)
    tau_bottom = max(window_value(probes[code], "taus", WINDOW[0]) for code in PROBE_BANDS)

    # short band switches must leave no more error than four time constants after a step
    short_ok = True
    for code in SHORT_BANDS:
        span = window_value(probes[code], "frequencies", WINDOW[1]) \
            - window_value(probes[code], "frequencies", WINDOW[0])
        allowed = math.exp(-SETTLE_TAUS) * span
        share = probes[code]["short_error"] / span
        spice.progress(f"  short switch in band {code}: {100 * share:.3f}% of the span")
        short_ok = short_ok and probes[code]["short_error"] <= allowed
    if not short_ok:
        spice.progress("ring: short band switches settle slowly, settling every switch in full")

    # every band at both window ends
    table, power = run_sweep(ring, probes, short_ok)
    with open(folder / "bands.csv", "w") as handle:
        handle.write("band,f_low,f_mid,f_high\n")
        for code in range(128):
            mid = probes[code]["frequencies"][KVCO_LEVELS.index(0.50)] \
                if code in KVCO_BANDS else math.nan
            handle.write(f"{code},{table[code, 0]:.6e},{mid:.6e},{table[code, 1]:.6e}\n")
    f_low, f_high = table[:, 0], table[:, 1]
    spans = relative_spans(f_low, f_high)
    overlap = measure.band_overlap(f_low, f_high)
    inset = coverage(f_low, f_high)
    nearest = np.unravel_index(np.argmin(np.abs(table - 5e9)), table.shape)

    # vctrl leakage at operating points
    leakage = max(ring.leakage(code, level) for code in (0, 127) for level in WINDOW)

    # divider chain at the ring's extremes
    miscount = 0
    for code, level, ratio, counter, periods in CHAIN_RUNS:
        frequency = table[code, WINDOW.index(level)]
        miscount += ring.chain(code, level, ratio, frequency, counter, periods)

    figures = {
        "overlap_min_pct": 100 * overlap, "n_inset_min_pct": 100 * inset,
        "span_min_pct": 100 * spans.min(), "span_max_pct": 100 * spans.max(),
        "kvco_local_dev_pct": 100 * deviation,
        "f_band0_top_ghz": table[0, 1] / 1e9, "f_band127_bottom_ghz": table[127, 0] / 1e9,
        "power_mw": 1e3 * power[nearest], "leakage_na": 1e9 * leakage,
        "tau_top_ps": 1e12 * tau_top, "tau_bottom_ps": 1e12 * tau_bottom,
    }

    # supply pushing at each N's lock point
    # It has no row and costs a band search, so CI leaves it to make supply.
    if args.pushing:
        spice.progress("ring: supply pushing at each N's band and lock point, vctrl held")
        strongest, weakest = pushing_extremes(run_pushing(folder))
        spice.progress(f"ring: most pushing at N {strongest['ratio']}, "
                       f"{strongest['pushing_mhz']:+.1f} MHz/V")
        figures.update({"pushing_max_mhz_per_v": abs(strongest["pushing_mhz"]),
                        "pushing_min_mhz_per_v": abs(weakest["pushing_mhz"]),
                        "pushing_ratio": abs(strongest["pushing"] / strongest["kvco"])})
    else:
        spice.progress("ring: supply pushing not run (make supply runs it)")
    measure.finite(**figures)
    for name, value in figures.items():
        spice.report(name, value)
    print(f"chain_miscount = {miscount}")
    spice.report("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
