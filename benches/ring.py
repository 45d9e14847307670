#!/usr/bin/env python3
"""Ring oscillator bench: band table, coverage and the divider chain at the extremes."""

import sys

import numpy as np

import measure
import spice

FREF = 250e6
RATIOS = range(10, 21, 2)
LEVELS = (0.36, 0.50, 0.64)
KVCO_LEVELS = (0.36, 0.43, 0.50, 0.57, 0.64)
KVCO_BANDS = (0, 32, 64, 96, 127)
SETTLE_CYCLES = 1
MEASURE_CYCLES = 3
# the ring and the divider start during the first level
START_CYCLES = 4
# ASAP7 decks can stop on a NaN at long steps
MAX_STEP = 4e-12
# each NaN stop shortens the step for this run and every later one
STEP_CUT = 0.75
LEAST_STEP = 1e-12
GATE_PERIODS = 2
FB_PERIODS = 4


def band_sources(code, vdd):
    """Sources for band6..band0."""
    return "\n".join(f"vband{bit} band{bit} 0 {vdd if (code >> bit) & 1 else 0}"
                     for bit in range(6, -1, -1))


def ratio_sources(ratio, vdd):
    """Sources for m3..m0 at N = ratio."""
    divide = ratio // 2
    return "\n".join(f"vm{bit} m{bit} 0 {vdd if (divide >> bit) & 1 else 0}"
                     for bit in range(3, -1, -1))


def measured_cycles(edges, boundaries, settle, cycles):
    """First and last rising edge of the measured cycles in each vctrl level.

    boundaries are the start times of the levels and the run's end.
    """
    result = []
    for start, stop in zip(boundaries[:-1], boundaries[1:]):
        inside = edges[(edges >= start) & (edges < stop)]
        if inside.size < settle + cycles + 1:
            raise measure.MeasureError(
                f"{inside.size} edges in a level, {settle + cycles + 1} needed")
        result.append((inside[settle], inside[settle + cycles]))
    return result


def level_frequencies(edges, boundaries, settle, cycles):
    """Frequency in each vctrl level from the ring's rising edges."""
    return np.array([cycles / (last - first)
                     for first, last in measured_cycles(edges, boundaries, settle, cycles)])


def cycle_mean(time, value, first, last):
    """Time average of a current over whole cycles, so that charging currents cancel."""
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("no samples inside the measured cycles")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def coverage(f_low, f_high):
    """Least over N of the best inset of N fref in any band, as a share of its span."""
    worst = None
    for ratio in RATIOS:
        inset, _ = measure.best_inset(f_low, f_high, ratio * FREF)
        worst = inset if worst is None else min(worst, inset)
    return worst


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


def chain_failures(ring_edges, fb_edges, half_edges, gate, reading, ratio):
    """Checks of the divider chain that fail, from one run at a ring extreme.

    Every whole fb period must hold exactly ratio ring cycles. With a gate given, the
    counter's reading must lie within one of the half-rate edges inside the gate.
    """
    failures = 0
    fb = fb_edges[fb_edges > ring_edges[0]]
    if fb.size < 4:
        failures += 1
    else:
        failures += measure.count_error(ring_edges, fb, ratio, last=fb.size - 1) > 0
    if gate is not None:
        expected = np.count_nonzero((half_edges > gate[0]) & (half_edges < gate[1]))
        if expected == 0 or abs(reading - expected) > 1:
            failures += 1
    return int(failures)


class Ring:
    """Decks of the ring with its loads as in pll_core."""

    def __init__(self, folder):
        self.folder = folder
        self.vdd = spice.corner_value("vdd")
        self.header = spice.corner_includes()
        self.runs = 0
        self.step = MAX_STEP

    def loads(self):
        return """xbuffer outp clk_adc vdd_load 0 out_buffer
xdummy outn clk_dummy vdd_load 0 out_buffer
cload clk_adc 0 {20f*cscale}
xdiv2 outp outn qp qn vdd_load 0 div2_cml
xlevel qp qn half vdd_load 0 cml2cmos
cw1 outp 0 {cwire}
cw2 outn 0 {cwire}
cw3 clk_dummy 0 {cwire}
cw4 qp 0 {cwire}
cw5 qn 0 {cwire}
cw6 half 0 {cwire}
cw7 clk_adc 0 {cwire}"""

    def run(self, name, body, stop, step, vectors):
        """Run a deck and return its table.

        A run whose operating point fails starts again from zero with uic, and one that stops
        on a NaN runs again at a shorter step.
        """
        start = ""
        while True:
            trial = min(step, self.step)
            deck = f"""* ring bench
{self.header}
vdd_ring vdd_ring 0 {{vdd}}
vdd_load vdd_load 0 {{vdd}}
{body}
.ic v(outp)=0 v(outn)={self.vdd}
.options method=trap
.tran 1p {stop:.6g} 0 {trial:.4g}{start}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat {vectors}
echo RUN_COMPLETE
.endc
.end
"""
            try:
                spice.run(deck, self.folder, name)
                return spice.read_table(self.folder / f"{name}.dat", stop)
            except spice.SimulationError:
                log = self.folder / f"{name}.log"
                text = log.read_text() if log.is_file() else ""
                if "operating point could not be simulated" in text and not start:
                    spice.progress(f"ring: {name} has no operating point, starting from zero")
                    start = " uic"
                elif "Timestep too small" in text and trial * STEP_CUT >= LEAST_STEP:
                    spice.progress(f"ring: {name} stopped on a NaN at {trial * 1e12:.3g} ps, "
                                   "shortening the step")
                    self.step = trial * STEP_CUT
                else:
                    raise

    def band(self, code, levels, guess):
        """Frequencies of one band at the given vctrl levels (shares of vdd)."""
        self.runs += 1
        name = f"band{code:03d}_{self.runs}"
        hold = (SETTLE_CYCLES + MEASURE_CYCLES + 1) / guess * 1.2
        first = START_CYCLES / guess * 1.2
        boundaries = [0.0] + [first + index * hold for index in range(1, len(levels) + 1)]
        points = []
        for index, level in enumerate(levels):
            start, end = boundaries[index], boundaries[index + 1]
            points.append(f"{start + (1e-12 if index else 0):.6g} {level * self.vdd:.6g}")
            points.append(f"{end:.6g} {level * self.vdd:.6g}")
        stop = float(f"{boundaries[-1]:.6g}")
        body = f"""vctrl vctrl 0 pwl({' '.join(points)})
{band_sources(code, self.vdd)}
xring vctrl band6 band5 band4 band3 band2 band1 band0 outp outn vdd_ring 0 ring_vco
{self.loads()}"""
        table = self.run(name, body, stop, min(1 / guess / 50, MAX_STEP),
                         "v(outp) i(vdd_ring) i(vctrl)")
        time = table[next(iter(table))]
        edges = measure.crossings(time, table["v(outp)"], self.vdd / 2, "rise")
        starts = [boundaries[0] + first] + boundaries[1:-1]
        spans = measured_cycles(edges, starts + [boundaries[-1]], SETTLE_CYCLES, MEASURE_CYCLES)
        frequencies = np.array([MEASURE_CYCLES / (last - start) for start, last in spans])
        power = [-self.vdd * cycle_mean(time, table["i(vdd_ring)"], *span) for span in spans]
        leakage = [abs(cycle_mean(time, table["i(vctrl)"], *span)) for span in spans]
        return frequencies, np.array(power), np.array(leakage)

    def chain(self, code, level, ratio, frequency, counter):
        """The ring at one setting driving divn, and the counter where asked."""
        self.runs += 1
        name = f"chain{code:03d}_{ratio}_{self.runs}"
        period = 1 / frequency
        gate_start = 8 * period + 0.5e-9
        gate_stop = gate_start + GATE_PERIODS / FREF
        fb_period = ratio * period
        # divn finds its count within 16 half-rate cycles of start
        stop = float(f"{max(gate_stop + 1e-9, (FB_PERIODS + 1) * fb_period + 40 * period):.6g}")
        counts = " ".join(f"count{bit}" for bit in range(11, -1, -1))
        body = f"""vctrl vctrl 0 {level * self.vdd:.6g}
{band_sources(code, self.vdd)}
{ratio_sources(ratio, self.vdd)}
vpreset preset 0 0
vclear clear 0 pwl(0 {{vdd}} {gate_start - 0.4e-9:.6g} {{vdd}} {gate_start - 0.38e-9:.6g} 0)
vgate cnt_en 0 pwl(0 0 {gate_start:.6g} 0 {gate_start + 20e-12:.6g} {{vdd}} {gate_stop:.6g} {{vdd}} {gate_stop + 20e-12:.6g} 0)
xring vctrl band6 band5 band4 band3 band2 band1 band0 outp outn vdd_ring 0 ring_vco
{self.loads()}
xdivn half m3 m2 m1 m0 preset fb vdd_load 0 divn
cw8 fb 0 {{cwire}}"""
        vectors = "v(outp) v(half) v(fb)"
        if counter:
            body += f"\nxcounter half cnt_en clear {counts} vdd_load 0 cal_counter"
            vectors += " " + " ".join(f"v(count{bit})" for bit in range(11, -1, -1))
        table = self.run(name, body, stop, min(period / 50, MAX_STEP), vectors)
        time = table[next(iter(table))]
        half_level = self.vdd / 2
        ring_edges = measure.crossings(time, table["v(outp)"], half_level, "rise")
        ring_edges = ring_edges[ring_edges > 4 * period]
        fb_edges = measure.crossings(time, table["v(fb)"], half_level, "rise")
        half_edges = measure.crossings(time, table["v(half)"], half_level, "rise")
        if counter:
            levels = [table[f"v(count{bit})"][-1] for bit in range(11, -1, -1)]
            reading = count_reading(levels, self.vdd)
            gate = (gate_start, gate_stop)
        else:
            reading, gate = None, None
        failures = chain_failures(ring_edges, fb_edges, half_edges, gate, reading, ratio)
        spice.progress(f"  chain band {code} at {level:.2f} vdd, N = {ratio}: count {reading}, "
                       f"{failures} failed")
        return failures


def main():
    folder = spice.workdir()
    ring = Ring(folder)
    spice.progress(f"ring: corner {spice.corner_value('temp')} C, vdd {ring.vdd} V")

    # sweep every band at the window's ends and middle
    table = np.zeros((128, len(LEVELS)))
    power = np.zeros((128, len(LEVELS)))
    leakage = np.zeros(128)
    guess = 5e9
    for code in range(128):
        try:
            frequencies, supply, current = ring.band(code, LEVELS, guess)
        except measure.MeasureError:
            spice.progress(f"ring: band {code} slower than guessed, running it longer")
            frequencies, supply, current = ring.band(code, LEVELS, 0.6 * guess)
        table[code], power[code] = frequencies, supply
        leakage[code] = current[[0, -1]].max()
        guess = frequencies.min()
        if code % 16 == 0 or code == 127:
            spice.progress(f"  band {code:3d}: " + " ".join(f"{f / 1e9:.3f}" for f in frequencies)
                           + " GHz")
    with open(folder / "bands.csv", "w") as handle:
        handle.write("band,f_low,f_mid,f_high\n")
        for code in range(128):
            handle.write(f"{code},{table[code, 0]:.6e},{table[code, 1]:.6e},{table[code, 2]:.6e}\n")

    f_low, f_high = table[:, 0], table[:, -1]
    spans = (f_high - f_low) / table[:, 1]
    overlap = measure.band_overlap(f_low, f_high)
    inset = coverage(f_low, f_high)

    # local gain in a few bands
    deviation = 0.0
    for code in KVCO_BANDS:
        frequencies, _, _ = ring.band(code, KVCO_LEVELS, table[code].min())
        deviation = max(deviation, kvco_deviation(KVCO_LEVELS, frequencies))

    # power nearest 5.0 GHz
    nearest = np.unravel_index(np.argmin(np.abs(table - 5e9)), table.shape)

    # divider chain at the ring's extremes
    miscount = 0
    for code, level_index in ((0, -1), (127, 0)):
        for ratio, counter in ((10, True), (20, False)):
            miscount += ring.chain(code, LEVELS[level_index], ratio, table[code, level_index],
                                   counter)

    figures = {
        "overlap_min_pct": 100 * overlap, "n_inset_min_pct": 100 * inset,
        "span_min_pct": 100 * spans.min(), "span_max_pct": 100 * spans.max(),
        "kvco_local_dev_pct": 100 * deviation,
        "f_band0_top_ghz": table[0, -1] / 1e9, "f_band127_bottom_ghz": table[127, 0] / 1e9,
        "power_mw": 1e3 * power[nearest], "leakage_na": 1e9 * leakage.max(),
    }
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
