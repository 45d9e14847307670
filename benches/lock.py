#!/usr/bin/env python3
"""Whole-loop lock run."""

import argparse
import os
import re
import sys

import numpy as np

import measure
import pfd_cp
import rnm
import spice

from plan import FREF, TRIM_CONSTANT, WINDOW, WINDOW_COUNT_CYCLES

TREF = 1 / FREF

# Largest time step by corner. ASAP7 decks stop on a NaN above these, so the step is capped
# rather than retried. The loaded ring and the whole core stop at 2 ps at ff_cold.
STEP_CAP = {"tt": 2.5e-12, "ss_hot": 2.5e-12, "ff_cold": 1.5e-12}
DEFAULT_STEP = 1.5e-12

# starting error sign by corner
ERROR_SIGN = {"tt": 1, "ss_hot": -1, "ff_cold": 1}

# lock judgement
LAST_CYCLES = 10
SETTLE_BAND = 1e-12
SETTLE_MARGIN = 5
PULL_IN_SHARE = 0.5

# pfd_en rises this long before the first reference or fb edge
ENABLE_LEAD = 0.5e-9

# ring runs
RING_SETTLE = 1.5e-9
RING_START = 1e-9
# the two control voltages about the first estimate
GAIN_STEP = 6e-3
# prior line of the mid-window period against band code, only to place the first two bands
PRIOR_TZERO = 117.6e-12
PRIOR_TUNIT = 4.32e-12

# The core's start-up from uic (vctrl into C1 and the divide-by-2 chain's delay) settles
# within this, so the loop is closed on the first fb edge after it.
OPEN_SETTLE = 16e-9

# the counter's bit stages, named as in cells/cal_counter.sp
STAGE_NET = re.compile(r"^(master|slave|count)\d+(_b|_fb)?$", re.IGNORECASE)

# Decks in benches/decks. The values a run sets are written into them as numbers, not as
# {param}s, because numparam's substitution can move a value by one ulp and the long
# transients then drift from the numbers that the figures were signed off with.
RING_DECK = "lock_ring"
CORE_DECK = "lock_core"
BIAS_DECK = "lock_bias"
PUMP_DECK = "lock_pump"


def band_bits(code):
    """Logic levels of band6..band0 for a band code."""
    return [(code >> bit) & 1 for bit in range(6, -1, -1)]


def window_count(frequency):
    """Half-rate ring cycles that cal_counter holds after a window count."""
    return int(np.floor(frequency / 2 * WINDOW_COUNT_CYCLES / FREF))


def trim_code(f_low, f_high, ratio):
    """Pump trim code from the window-end frequencies, as calibration computes it.

    The counts are whole half-rate cycles over the window count, dcount = count_high - count_low
    is about 128 M s, and code = round(K M / dcount), held to 1 to 31.
    """
    dcount = window_count(f_high) - window_count(f_low)
    if dcount <= 0:
        raise measure.MeasureError(f"ring gain is not positive (dcount = {dcount})")
    return int(min(31, max(1, round(TRIM_CONSTANT * (ratio // 2) / dcount))))


# Lock measurements

def _trajectory(errors, last):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < last + 1:
        raise measure.MeasureError(f"{errors.size} phase errors, more than {last} needed")
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError("a phase error is not finite")
    return errors


def settle_index(errors, band=SETTLE_BAND, last=LAST_CYCLES):
    """First cycle after which every phase error stays within band of the mean of the last ones.

    Equals the number of errors when the last one is still outside.
    """
    errors = _trajectory(errors, last)
    final = errors[-last:].mean()
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    return 0 if outside.size == 0 else int(outside[-1] + 1)


def settle_time(times, errors, band):
    """Time of the first reference cycle after which every phase error stays
    within band of the mean of the last ten."""
    index = settle_index(errors, band)
    if index >= len(errors):
        raise measure.MeasureError("the phase error never settled")
    return times[index]


def settle_margin(errors, band=SETTLE_BAND, last=LAST_CYCLES):
    """Whole cycles between settling and the start of the last-cycles window."""
    errors = _trajectory(errors, last)
    return int(errors.size - last - settle_index(errors, band, last))


def pull_in(errors, last=LAST_CYCLES):
    """How far the mean error of the last cycles has moved from the first error toward zero,
    as a share of the first error."""
    errors = _trajectory(errors, last)
    start = errors[0]
    if abs(start) < 1e-15:
        raise measure.MeasureError("the run starts with no phase error")
    return float((start - errors[-last:].mean()) / start)


def judge_lock(errors):
    """Pull-in share and settling margin; raises unless the loop acted and settled in time."""
    share = pull_in(errors)
    margin = settle_margin(errors)
    if share < PULL_IN_SHARE:
        raise measure.MeasureError(
            f"the mean error of the last {LAST_CYCLES} cycles moved by {100 * share:.1f}% of the "
            f"starting error, {100 * PULL_IN_SHARE:.0f}% needed: the loop did not act")
    if margin < SETTLE_MARGIN:
        raise measure.MeasureError(
            f"settling ends {margin} cycles before the last {LAST_CYCLES}, "
            f"{SETTLE_MARGIN} needed: run longer")
    return share, margin


def model_error(measured, model):
    """Largest difference of two phase-error trajectories, as a share of the largest measured error."""
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if measured.ndim != 1 or measured.shape != model.shape or measured.size == 0:
        raise measure.MeasureError("the trajectories do not pair up")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model))):
        raise measure.MeasureError("a trajectory holds a non-finite error")
    peak = np.max(np.abs(measured))
    if peak <= 0:
        raise measure.MeasureError("the measured trajectory has no error")
    return float(np.max(np.abs(measured - model)) / peak)


def loop_spur(time, vctrl, ref_edges, gain, last=LAST_CYCLES):
    """Ripple amplitude of vctrl at the reference over the last whole reference cycles, and the
    spur that it gives through the ring's gain."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 2:
        raise measure.MeasureError(f"{ref_edges.size} reference edges, two or more needed")
    start = ref_edges[-1] - last * TREF
    ripple = pfd_cp.fourier_amplitude(time, vctrl, FREF, start, last)
    return ripple, pfd_cp.spur_dbc(gain, ripple, FREF)


# Preset search

def band_for(codes, frequencies, target):
    """Band code whose mid-window frequency meets target, from a line of period against code."""
    codes = np.asarray(codes, dtype=float)
    periods = 1 / np.asarray(frequencies, dtype=float)
    if codes.size < 2 or np.unique(codes).size < 2:
        raise measure.MeasureError("two bands or more are needed for the band line")
    slope, intercept = np.polyfit(codes, periods, 1)
    if slope <= 0:
        raise measure.MeasureError("the ring's period does not rise with band code")
    return int(min(127, max(0, round((1 / target - intercept) / slope)))), slope


def in_middle_half(f_low, f_high, target):
    span = f_high - f_low
    return f_low + 0.25 * span <= target <= f_high - 0.25 * span


def secant(v_low, f_low, v_high, f_high, target):
    """Control voltage where the line through two points meets target, and the line's slope."""
    gain = (f_high - f_low) / (v_high - v_low)
    if not gain > 0:
        raise measure.MeasureError(f"ring gain is not positive ({gain:g} Hz/V)")
    return v_low + (target - f_low) / gain, gain


# Netlists

def _logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def _element_nodes(line):
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind == "n":
        return tokens[1:5]
    if kind in "crl":
        return tokens[1:3]
    raise measure.MeasureError(f"unexpected element in cal_counter: {line}")


def gated_counter(text):
    """cal_counter's clock gate alone, as subcircuit cal_counter_gate (clk cnt_en clear vdd vss).

    Returns the subcircuit text and the numbers of transistors kept and left out.
    """
    lines = _logical_lines(text)
    header = [line for line in lines if line.lower().startswith(".subckt cal_counter ")]
    if len(header) != 1:
        raise measure.MeasureError("no single .subckt cal_counter in the counter's cell")
    ports = header[0].split()[2:]
    kept_ports = [port for port in ports if not STAGE_NET.match(port)]
    if kept_ports != ["clk", "cnt_en", "clear", "vdd", "vss"]:
        raise measure.MeasureError(f"unexpected cal_counter ports: {' '.join(ports)}")
    body = lines[lines.index(header[0]) + 1:]
    end = next((index for index, line in enumerate(body) if line.lower().startswith(".ends")), None)
    if end is None:
        raise measure.MeasureError("cal_counter has no .ends")
    kept, dropped = [], 0
    for line in body[:end]:
        nodes = _element_nodes(line)
        if any(STAGE_NET.match(node) for node in nodes):
            dropped += line[0].lower() == "n"
        else:
            kept.append(line)
    transistors = sum(line[0].lower() == "n" for line in kept)
    clock_loads = [line for line in kept if "clk" in _element_nodes(line)]
    if transistors == 0 or dropped == 0 or not clock_loads:
        raise measure.MeasureError("the counter's clock gate was not found")
    subckt = "\n".join([".subckt cal_counter_gate " + " ".join(kept_ports)] + kept
                       + [".ends cal_counter_gate"])
    return subckt, transistors, dropped


def core_without_stages(core_text):
    """pll_core as subcircuit pll_core_lock, its counter reduced to the clock gate.

    Returns the text and the core's ports.
    """
    lines = _logical_lines(core_text)
    header = [line for line in lines if line.lower().startswith(".subckt pll_core ")]
    if len(header) != 1:
        raise measure.MeasureError("no single .subckt pll_core")
    ports = header[0].split()[2:]
    counters = [line for line in lines if line.split()[-1].lower() == "cal_counter"]
    if len(counters) != 1:
        raise measure.MeasureError("pll_core holds no single cal_counter instance")
    tokens = counters[0].split()
    nodes = tokens[1:-1]
    if len(nodes) != 17:
        raise measure.MeasureError(f"cal_counter instance with {len(nodes)} nodes, 17 expected")
    outputs = nodes[3:15]
    others = [line for line in lines if line is not counters[0]]
    for output in outputs:
        if any(output in line.split()[1:] for line in others if not line.startswith(".")):
            raise measure.MeasureError(f"counter output {output} drives something in pll_core")
    reduced = [node for node in nodes if node not in outputs]
    new_ports = [port for port in ports if port not in outputs]
    text = []
    for line in lines:
        if line is header[0]:
            text.append(".subckt pll_core_lock " + " ".join(new_ports))
        elif line is counters[0]:
            text.append(f"{tokens[0]} {' '.join(reduced)} cal_counter_gate")
        elif line.lower().startswith(".ends"):
            text.append(".ends pll_core_lock")
        else:
            text.append(line)
    return "\n".join(text), new_ports


def reduced_core():
    """cal_counter_gate and pll_core_lock from the cells, with the numbers of counter transistors
    kept and left out."""
    counter, kept, dropped = gated_counter((spice.ROOT / "cells/cal_counter.sp").read_text())
    core, _ = core_without_stages((spice.ROOT / "cells/pll_core.sp").read_text())
    return f"{counter}\n\n{core}\n", kept, dropped


def check_core_deck(core, deck=CORE_DECK, directory=spice.DECKS):
    """Stop unless the core deck holds exactly this reduced core."""
    lines = _logical_lines((directory / f"{deck}.sp").read_text())
    lowered = [line.lower() for line in lines]
    starts = [index for index, line in enumerate(lowered)
              if line.startswith(".subckt cal_counter_gate ")]
    ends = [index for index, line in enumerate(lowered) if line == ".ends pll_core_lock"]
    if (len(starts) != 1 or len(ends) != 1
            or lines[starts[0]:ends[0] + 1] != _logical_lines(core)):
        raise spice.SimulationError(
            f"{deck}.sp does not hold the pll_core_lock of cells/pll_core.sp and "
            "cells/cal_counter.sp; copy in the output of python3 benches/lock.py --core-netlist")


class Loop:
    """Decks of one corner: the loaded ring alone, the whole core, and the pump."""

    def __init__(self, folder, ratio):
        self.folder = folder
        self.ratio = ratio
        self.target = ratio * FREF
        self.vdd = spice.corner_value("vdd")
        self.cscale = spice.corner_value("cscale")
        self.rscale = spice.corner_value("rscale")
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.step = STEP_CAP.get(self.corner, DEFAULT_STEP)
        self.runs = 0
        self.start_state = ""
        spice.write_corner(folder)

        # core with the counter's clock gate only, as the core deck holds it
        core, self.gate_devices, self.stage_devices = reduced_core()
        check_core_deck(core)

    def m_bits(self):
        return [(self.ratio // 2 >> bit) & 1 for bit in range(3, -1, -1)]

    # Loaded ring

    def ring_run(self, settings, cycles, guesses):
        """Ring frequencies at a sequence of (band, vctrl) settings held in one run.

        guesses are the expected frequencies, which size each setting's hold time.
        """
        guesses = list(guesses)
        for _ in range(3):
            holds = [RING_SETTLE + (cycles + 2) / guess * 1.15 for guess in guesses]
            holds[0] += RING_START
            starts = np.concatenate(([0.0], np.cumsum(holds)))
            stop = float(f"{starts[-1]:.6g}")
            edges = self._ring_edges(settings, starts, stop)
            frequencies, short = [], False
            for index, (start, end) in enumerate(zip(starts[:-1], starts[1:])):
                begin = start + RING_SETTLE + (RING_START if index == 0 else 0)
                inside = edges[(edges >= begin) & (edges < end)]
                if inside.size < cycles + 1:
                    short = True
                    rough = (inside.size - 1) / (inside[-1] - inside[0]) if inside.size > 2 else 0
                    guesses[index] = 0.8 * rough if rough else 0.5 * guesses[index]
                    frequencies.append(None)
                else:
                    frequencies.append(cycles / (inside[cycles] - inside[0]))
            if not short:
                for (band, vctrl), frequency in zip(settings, frequencies):
                    spice.progress(f"  band {band:3d}  vctrl {vctrl * 1e3:7.2f} mV  "
                                   f"{frequency / 1e9:.5f} GHz")
                return np.array(frequencies)
            spice.progress("lock: a ring setting ran slower than guessed, running again")
        raise measure.MeasureError("the ring runs found too few edges")

    def _ring_edges(self, settings, starts, stop):
        self.runs += 1
        name = f"ring{self.runs:02d}"
        edge = 20e-12

        def pwl(values):
            points = [f"0 {values[0]:.6g}"]
            for start, before, after in zip(starts[1:-1], values[:-1], values[1:]):
                points.append(f"{start:.6g} {before:.6g} {start + edge:.6g} {after:.6g}")
            return f"pwl({' '.join(points)})"

        # step vctrl and the band bits through the settings
        deck = spice.Deck(RING_DECK)
        deck.replace("vctrl", f"vctrl vctrl 0 {pwl([vctrl for _, vctrl in settings])}")
        bits = [band_bits(band) for band, _ in settings]
        for index in range(7):
            levels = [code[index] * self.vdd for code in bits]
            deck.replace(f"v_band{6 - index}", f"v_band{6 - index} band{6 - index} 0 {pwl(levels)}")
        deck.replace(".ic", f".ic v(outp)=0 v(outn)={self.vdd}")
        deck.replace(".tran", f".tran 1p {stop:.6g} 0 {self.step:.4g} uic")
        deck.replace("wrdata", f"wrdata {name}.dat v(outp)")
        deck.run(self.folder, name)
        table = spice.read_table(self.folder / f"{name}.dat", stop)
        time = table[next(iter(table))]
        return measure.crossings(time, table["v(outp)"], self.vdd / 2, "rise")

    def find_band(self):
        """Band by a line of period against code, then the window check; returns band, f_low, f_high."""
        middle = 0.5 * self.vdd
        prior = (1 / self.target - PRIOR_TZERO) / PRIOR_TUNIT
        low = int(min(87, max(0, round(prior) - 20)))
        codes = [low, low + 40]
        guesses = [0.7 / (PRIOR_TZERO + PRIOR_TUNIT * code) for code in codes]
        frequencies = self.ring_run([(code, middle) for code in codes], 6, guesses)
        band, slope = band_for(codes, frequencies, self.target)
        self.band_line = (float(np.polyfit(codes, 1 / frequencies, 1)[1]), slope)

        ends = (WINDOW[0] * self.vdd, WINDOW[1] * self.vdd)
        tried = []
        for _ in range(3):
            tried.append(band)
            f_low, f_high = self.ring_run([(band, ends[0]), (band, ends[1])], 10,
                                          [0.85 * self.target] * 2)
            if in_middle_half(f_low, f_high, self.target):
                return band, f_low, f_high
            # move by the band line, at least one code toward the target
            f_middle = 0.5 * (f_low + f_high)
            move = int(round((1 / self.target - 1 / f_middle) / slope))
            if move == 0:
                move = 1 if self.target < f_middle else -1
            band = int(min(127, max(0, band + move)))
            if band in tried:
                break
        raise measure.MeasureError(
            f"no band holds {self.target / 1e9:.3f} GHz in its middle half (tried {tried})")

    def find_vctrl(self, band, f_low, f_high):
        """Control voltage from the window ends, then from two points about that estimate."""
        ends = (WINDOW[0] * self.vdd, WINDOW[1] * self.vdd)
        estimate, _ = secant(ends[0], f_low, ends[1], f_high, self.target)
        points = (estimate - GAIN_STEP, estimate + GAIN_STEP)
        f_a, f_b = self.ring_run([(band, points[0]), (band, points[1])], 16, [self.target] * 2)
        return secant(points[0], f_a, points[1], f_b, self.target)

    # Whole core

    def core_deck(self, name, band, trim, vctrl, stop, ref_start=None, enable_time=None,
                  vectors="v(fb) v(xcore.outp)"):
        """The whole loop, preset to band, trim and vctrl; the PFD held off without ref_start."""
        deck = spice.Deck(CORE_DECK)

        # band, trim and ratio
        for index, bit in enumerate(band_bits(band)):
            deck.replace(f"v_band{6 - index}", f"v_band{6 - index} band{6 - index} 0 {bit * self.vdd}")
        for bit in range(4, -1, -1):
            deck.replace(f"v_trim{bit}", f"v_trim{bit} trim{bit} 0 {(trim >> bit & 1) * self.vdd}")
        for index, bit in enumerate(self.m_bits()):
            deck.replace(f"v_m{3 - index}", f"v_m{3 - index} m{3 - index} 0 {bit * self.vdd}")

        # reference and PFD enable, or both held off
        if ref_start is None:
            deck.replace("vref_source", "vref_source ref_source 0 0")
            deck.replace("vpfd_en", "vpfd_en pfd_en 0 0")
        else:
            high = TREF / 2 - 20e-12
            deck.replace("vref_source", f"vref_source ref_source 0 pulse(0 {{vdd}} "
                         f"{ref_start - 10e-12:.6g} 20p 20p {high:.6g} {TREF:.6g})")
            deck.replace("vpfd_en", f"vpfd_en pfd_en 0 pwl(0 0 {enable_time:.6g} 0 "
                         f"{enable_time + 20e-12:.6g} {{vdd}})")

        # start state, supply and static controls at their levels, and the preset
        levels = [f"v(vdd)={self.vdd}", f"v(bias_en)={self.vdd}"]
        levels += [f"v(band{6 - i})={bit * self.vdd}" for i, bit in enumerate(band_bits(band))]
        levels += [f"v(trim{bit})={(trim >> bit & 1) * self.vdd}" for bit in range(5)]
        levels += [f"v(m{3 - i})={bit * self.vdd}" for i, bit in enumerate(self.m_bits())]
        deck.replace(".ic", f"{self.start_state}\n.ic {' '.join(levels)}\n"
                     f".ic v(xcore.vctrl)={vctrl:.6f} v(xcore.vc1)={vctrl:.6f} "
                     f"v(xcore.outp)=0 v(xcore.outn)={self.vdd}")

        deck.replace(".tran", f".tran 1p {stop:.6g} 0 {self.step:.3g} uic")
        deck.replace("save", f"save {vectors}")
        deck.replace("wrdata", f"wrdata {name}.dat {vectors}")
        return deck

    def open_loop(self, name, band, trim, vctrl):
        """The core with the PFD held off, from the preset: the first fb edge after the start-up
        has settled, the fb frequency over the next fb period, the mean vctrl over that period,
        and how far vctrl settles from its initial value."""
        stop = float(f"{OPEN_SETTLE + 2.2 * TREF:.6g}")
        self.core_deck(name, band, trim, vctrl, stop,
                       vectors="v(fb) v(xcore.outp) v(xcore.vctrl) v(xcore.vc1)").run(self.folder, name)
        table = spice.read_table(self.folder / f"{name}.dat", stop)
        time = table[next(iter(table))]
        fb = measure.crossings(time, table["v(fb)"], self.vdd / 2, "rise")
        fb = fb[fb > OPEN_SETTLE]
        if fb.size < 2:
            raise measure.MeasureError(f"{name}: {fb.size} settled fb edges, two needed")
        ring = measure.crossings(time, table["v(xcore.outp)"], self.vdd / 2, "rise")
        counted = np.count_nonzero((ring >= fb[0]) & (ring < fb[1]))
        if counted != self.ratio:
            raise measure.MeasureError(f"{name}: {counted} ring cycles in an fb period, "
                                       f"{self.ratio} expected")
        frequency = 1 / (fb[1] - fb[0])
        inside = (time >= fb[0]) & (time <= fb[1])
        during = float(np.mean(table["v(xcore.vctrl)"][inside]))
        parts = filter_values(self.rscale, self.cscale)
        settled = ((parts["c1"] * table["v(xcore.vc1)"][-1] + parts["c2"] * table["v(xcore.vctrl)"][-1])
                   / (parts["c1"] + parts["c2"]))
        early = ring[(ring > 1e-9) & (ring < fb[0])]
        average = (early.size - 1) / (early[-1] - early[0])
        spice.progress(f"  open loop at {vctrl * 1e3:.3f} mV: fb {frequency / 1e6:.5f} MHz at "
                       f"{during * 1e3:.3f} mV, settling {1e3 * (settled - vctrl):+.3f} mV, "
                       f"first settled fb edge {fb[0] * 1e9:.4f} ns")
        return {"first_fb": fb[0], "frequency": frequency, "during": during,
                "shift": settled - vctrl, "average": average}

    def find_preset(self, offset=0.0):
        """Band, trim, preset vctrl and ring gain, and where the preset puts the first fb edge.

        offset is added to the preset vctrl after the Newton step, to see how the loop and the
        model comparison take a preset that missed lock.
        """
        band, f_low, f_high = self.find_band()
        trim = trim_code(f_low, f_high, self.ratio)
        spice.progress(f"lock: band {band}, window {f_low / 1e9:.4f} to {f_high / 1e9:.4f} GHz, "
                       f"trim {trim}")
        estimate, gain = self.find_vctrl(band, f_low, f_high)
        spice.progress(f"lock: loaded ring gives {estimate * 1e3:.3f} mV, "
                       f"gain {gain / 1e9:.3f} GHz/V")

        # Take one Newton step on the core's own fb frequency. The start-up moves vctrl a little
        # (uic), so the step aims at the settled value.
        self.start_state = self.bias_state(trim, estimate)
        run = self.open_loop("open", band, trim, estimate)
        lock_point = run["during"] + (self.target - self.ratio * run["frequency"]) / gain
        vctrl = lock_point - run["shift"]
        spice.progress(f"lock: Newton step {1e3 * (vctrl - estimate):+.3f} mV to "
                       f"{vctrl * 1e3:.3f} mV")
        if offset:
            vctrl += offset
            spice.progress(f"lock: preset moved by {offset * 1e3:+.3f} mV to {vctrl * 1e3:.3f} mV")

        # the first fb edge moves with the ring's frequency
        step = gain * (vctrl - estimate)
        first_fb = run["first_fb"] * run["average"] / (run["average"] + step)
        return {"band": band, "trim": trim, "f_low": f_low, "f_high": f_high, "gain": gain,
                "tzero": self.band_line[0], "tunit": self.band_line[1],
                "estimate": estimate, "offset": offset, "vctrl": vctrl,
                "release": vctrl + run["shift"],
                "first_fb": first_fb}

    # Pump

    def pump_deck(self, name, trim, vctrl):
        """Bias, pump and filter with vctrl held and the pump switches off."""
        deck = spice.Deck(name)
        for bit in range(5):
            deck.replace(f"v_trim{bit}", f"v_trim{bit} trim{bit} 0 {self.vdd if trim >> bit & 1 else 0}")
        return deck.replace("v_vctrl", f"v_vctrl vctrl 0 {vctrl:.6f}")

    def bias_state(self, trim, vctrl):
        """Initial conditions of the core's bias, pump and PFD outputs.

        The whole core's operating point fails at ss_hot and ff_cold (a NaN in the bias amplifier
        or the PFD's input buffer), so the core runs start from these with uic. The bias and pump
        take them from their own operating point, and the PFD's outputs start idle so that no
        pump switch is on at the start.
        """
        log = self.pump_deck(BIAS_DECK, trim, vctrl).run(self.folder, "bias_op")
        pattern = re.compile(r"^((?:xbias|xcp)\.[a-z0-9_]+|nbias|vset) = ([-+0-9.e]+)$",
                             re.IGNORECASE)
        values = {}
        for line in log.splitlines():
            match = pattern.match(line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
        if not any(name.startswith("xbias.") for name in values):
            raise measure.MeasureError("the bias operating point printed no bias nodes")
        values.update({"up": 0.0, "upb": self.vdd, "dn": 0.0, "dnb": self.vdd})
        return "\n".join(f".ic v(xcore.{name})={value:.6g}" for name, value in values.items())

    def pump_currents(self, trim, vctrl):
        """UP, DN and idle currents into vctrl at one trim code, from the bias and pump alone."""
        log = self.pump_deck(PUMP_DECK, trim, vctrl).run(self.folder, "pump")
        values = spice.read_figures(log, ["i_up", "i_dn", "i_idle"])
        # current into vctrl is positive for UP
        up, down = values["i_up"], -values["i_dn"]
        if not (up > 0 and down > 0):
            raise measure.MeasureError(f"pump currents UP {up:g} A and DN {down:g} A")
        return up, down, values["i_idle"]


def filter_values(rscale, cscale):
    """R1, C1 and C2 of cells/loop_filter.sp with the corner's scales."""
    text = (spice.ROOT / "cells/loop_filter.sp").read_text()
    values = {}
    units = {"k": 1e3, "p": 1e-12, "f": 1e-15, "n": 1e-9}
    for name in ("R1", "C1", "C2"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)([kpfn])\*(rscale|cscale)\}}",
                          text, re.MULTILINE)
        if not match:
            raise measure.MeasureError(f"{name} not found in cells/loop_filter.sp")
        scale = rscale if match.group(3) == "rscale" else cscale
        values[name.lower()] = float(match.group(1)) * units[match.group(2)] * scale
    return values


def reset_pulse(time, up, down, level, start):
    """Mean time that UP and DN are both above level, over the pulse pairs after start."""
    time = np.asarray(time, dtype=float)
    up_rise = measure.crossings(time, up, level, "rise")
    up_fall = measure.crossings(time, up, level, "fall")
    dn_rise = measure.crossings(time, down, level, "rise")
    dn_fall = measure.crossings(time, down, level, "fall")
    widths = []
    for rise in up_rise[up_rise > start]:
        up_end = up_fall[up_fall > rise]
        dn_start = dn_rise[np.abs(dn_rise - rise) < TREF / 4]
        if up_end.size == 0 or dn_start.size != 1:
            continue
        dn_end = dn_fall[dn_fall > dn_start[0]]
        if dn_end.size == 0:
            continue
        widths.append(min(up_end[0], dn_end[0]) - max(rise, dn_start[0]))
    if len(widths) < 3:
        raise measure.MeasureError(f"{len(widths)} UP and DN pulse pairs, three needed")
    return float(np.mean(widths))


def edge_delay(causes, effects, start):
    """Mean time from each effect edge after start back to the latest cause edge before it."""
    causes = np.sort(np.asarray(causes, dtype=float))
    effects = np.asarray(effects, dtype=float)
    effects = effects[effects > start]
    index = np.searchsorted(causes, effects) - 1
    effects, index = effects[index >= 0], index[index >= 0]
    if effects.size == 0:
        raise measure.MeasureError("no edge pairs for a delay")
    return float(np.mean(effects - causes[index]))


def model_parameters(loop, preset, vctrl_final, pump, delays):
    """Model parameters of this corner from the blocks as measured in this run."""
    window = (WINDOW[0] * loop.vdd, WINDOW[1] * loop.vdd)
    up, down, leakage = pump
    # band line through the lock point that the run settled to, with the measured local gain
    line = tuple(loop.target + preset["gain"] * (end - vctrl_final) for end in window)
    span = (preset["f_high"] - preset["f_low"]) / (0.5 * (preset["f_high"] + preset["f_low"]))
    values = {
        "vdd": loop.vdd, "ring_tzero": preset["tzero"], "ring_tunit": preset["tunit"],
        "ring_span": span, "cp_up_lsb": up / preset["trim"], "cp_dn_lsb": down / preset["trim"],
        "pfd_reset": delays["reset"], "pfd_delay": delays["pfd"], "div2_delay": delays["div2"],
        "divn_delay": delays["divn"],
        # Not reached in a phase step. The ring bench holds the chain to 1.1 times the top band.
        "chain_fmax": 1.1 * (1 + span) / preset["tzero"],
        # preset path and bias start are not part of a phase step
        "vset_r": 1.3e3, "bias_settle": 100e-9,
        **filter_values(loop.rscale, loop.cscale), "vctrl_leak": leakage,
    }
    return values, {preset["band"]: line}, {preset["trim"]: (up, down)}


def run_closed_loop(loop, preset, error, cycles, vectors, name="lock"):
    """The loop closed by pfd_en from the preset with a starting phase error; returns its table
    and the first reference edge."""
    first_fb = preset["first_fb"]
    ref_start = first_fb - error
    enable_time = min(ref_start, first_fb) - ENABLE_LEAD
    stop = float(f"{ref_start + cycles * TREF + 0.6 * TREF:.6g}")
    spice.progress(f"lock: first fb edge near {first_fb * 1e9:.4f} ns, run to {stop * 1e9:.1f} ns")
    loop.core_deck(name, preset["band"], preset["trim"], preset["vctrl"], stop, ref_start,
                   enable_time, vectors).run(loop.folder, name)
    return spice.read_table(loop.folder / f"{name}.dat", stop), ref_start


def lock_results(loop, preset, table, ref_start, cycles):
    """Phase errors, lock figures and the block timings from the closed-loop run."""
    time = table[next(iter(table))]
    half = loop.vdd / 2
    ref_edges = measure.crossings(time, table["v(ref)"], half, "rise")
    ref_edges = ref_edges[ref_edges > ref_start - 0.1 * TREF]
    fb_edges = measure.crossings(time, table["v(fb)"], half, "rise")
    ring_edges = measure.crossings(time, table["v(xcore.outp)"], half, "rise")
    if ref_edges.size < cycles:
        raise measure.MeasureError(f"{ref_edges.size} reference edges, {cycles} expected")
    errors = measure.phase_errors(ref_edges, fb_edges)
    ripple, spur = loop_spur(time, table["v(xcore.vctrl)"], ref_edges, preset["gain"])
    tail = time >= ref_edges[-LAST_CYCLES]
    start = ref_edges[-LAST_CYCLES] - TREF / 4
    half_edges = measure.crossings(time, table["v(xcore.half)"], half, "rise")
    delays = {"reset": reset_pulse(time, table["v(xcore.up)"], table["v(xcore.dn)"], half, start),
              "pfd": edge_delay(ref_edges, measure.crossings(time, table["v(xcore.up)"], half,
                                                             "rise"), start),
              # the divide-by-2 answers either clock edge, so both count as causes
              "div2": edge_delay(measure.crossings(time, table["v(xcore.outp)"], half, "both"),
                                 half_edges, start),
              "divn": edge_delay(half_edges, fb_edges, start)}
    results = {
        "errors": errors, "delays": delays,
        "drift": measure.drift(errors),
        "miscount": measure.count_error(ring_edges, fb_edges[fb_edges <= ref_edges[-1] + TREF / 2],
                                        loop.ratio),
        "vctrl_final": float(np.mean(table["v(xcore.vctrl)"][tail])),
        "pull_in": pull_in(errors), "margin": settle_margin(errors),
        "stop": ref_edges[-1] - ref_edges[0],
        "ripple": ripple, "spur": spur,
    }
    measure.finite(drift=results["drift"], initial=errors[0], vctrl=results["vctrl_final"],
                   **delays)
    for index in range(0, errors.size, 5):
        spice.progress(f"  cycle {index:3d}  {errors[index] * 1e12:8.3f} ps")
    return results


def model_run(loop, preset, results):
    """Pump currents at the trim code, the parameter file, and the model's phase errors from the
    run's own initial state."""
    pump = loop.pump_currents(preset["trim"], results["vctrl_final"])
    spice.progress(f"lock: pump UP {pump[0] * 1e6:.3f} uA, DN {pump[1] * 1e6:.3f} uA, "
                   f"idle {pump[2] * 1e9:.3f} nA, "
                   f"reset pulse {results['delays']['reset'] * 1e12:.1f} ps")
    values, bands, codes = model_parameters(loop, preset, results["vctrl_final"], pump,
                                            results["delays"])
    path = rnm.write_params(loop.folder / "params.txt", values, bands, codes)
    errors = results["errors"]
    model = rnm.phase_step(loop.folder, path, loop.ratio, preset["band"], preset["trim"],
                           preset["release"], preset["release"], errors[0], errors.size)
    return pump, model


def add_offset_option(parser):
    parser.add_argument("--preset-offset", type=float, default=0.0,
                        help="volts added to the preset vctrl that the bench finds (default 0)")


def check_offset(offset):
    if not np.isfinite(offset):
        raise measure.MeasureError(f"preset offset {offset} is not a number of volts")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ratio", type=int, default=20, help="division ratio N")
    parser.add_argument("--cycles", type=int, default=75, help="reference cycles after the step")
    parser.add_argument("--error", type=float, default=50e-12,
                        help="starting phase error, s; its sign follows the corner")
    add_offset_option(parser)
    parser.add_argument("--core-netlist", action="store_true",
                        help=f"print the reduced core that {CORE_DECK}.sp holds, and stop")
    args = parser.parse_args()
    if args.core_netlist:
        print(reduced_core()[0], end="")
        return
    check_offset(args.preset_offset)

    folder = spice.workdir()
    loop = Loop(folder, args.ratio)
    error = ERROR_SIGN.get(loop.corner, 1) * abs(args.error)
    spice.progress(f"lock: corner {loop.corner or '?'}, N = {args.ratio}, "
                   f"{loop.target / 1e9:.3f} GHz, step {loop.step * 1e12:g} ps, "
                   f"starting error {error * 1e12:+.0f} ps")
    spice.progress(f"lock: cal_counter's {loop.stage_devices} bit-stage transistors are left out "
                   f"of the decks; its clock gate ({loop.gate_devices} transistors) stays on the "
                   "half-rate net")

    # preset band, trim and vctrl
    preset = loop.find_preset(args.preset_offset)
    preset_cpu = spice.cpu_seconds()

    # closed loop
    vectors = "v(ref) v(fb) v(xcore.outp) v(xcore.half) v(xcore.vctrl) v(xcore.up) v(xcore.dn)"
    table, ref_start = run_closed_loop(loop, preset, error, args.cycles, vectors)
    results = lock_results(loop, preset, table, ref_start, args.cycles)
    errors = results["errors"]

    # model from the same initial state
    pump, model = model_run(loop, preset, results)

    spice.report("drift_ps", results["drift"] * 1e12)
    print(f"count_error = {results['miscount']}")
    spice.report("pull_in_pct", 100 * results["pull_in"])
    print(f"settle_margin_cycles = {results['margin']}")
    spice.report("preset_offset_mv", abs(results["vctrl_final"] - preset["vctrl"]) * 1e3)
    spice.report("model_error_pct", 100 * model_error(errors, model))
    spice.report("initial_error_ps", errors[0] * 1e12)
    spice.report("final_error_ps", errors[-LAST_CYCLES:].mean() * 1e12)
    spice.report("settle_ns", TREF * 1e9 * settle_index(errors))
    spice.report("stop_ns", results["stop"] * 1e9)
    print(f"band = {preset['band']}")
    print(f"trim = {preset['trim']}")
    spice.report("vctrl_preset_mv", preset["vctrl"] * 1e3, 6)
    spice.report("added_offset_mv", preset["offset"] * 1e3)
    spice.report("newton_step_mv", (preset["vctrl"] - preset["offset"] - preset["estimate"]) * 1e3)
    spice.report("kvco_ghz_v", preset["gain"] / 1e9)
    spice.report("icp_up_ua", pump[0] * 1e6)
    spice.report("icp_dn_ua", pump[1] * 1e6)
    spice.report("reset_pulse_ps", results["delays"]["reset"] * 1e12)
    spice.report("loop_ripple_mv", results["ripple"] * 1e3)
    spice.report("loop_spur_dbc", results["spur"])
    print("counter_stages = 0")
    print(f"ring_runs = {loop.runs}")
    spice.report("step_ps", loop.step * 1e12)
    spice.report("preset_cpu_s", preset_cpu)
    spice.report("cpu_s", spice.cpu_seconds())
    judge_lock(errors)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, rnm.ModelError) as error:
        print(f"lock: {error}", file=sys.stderr)
        sys.exit(1)
