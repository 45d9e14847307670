#!/usr/bin/env python3
"""Whole-loop lock run in fractional mode."""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

import blocks
import dtc
import frac_stage
import lock
import measure
import rnm
import spice

from plan import FREF, TRIM_CONSTANT

TREF = 1 / FREF

# N = 14.6: M = 7 and a = 0.3, the nearest FRAC
M = 7
FRAC = round(0.3 * 2 ** 20)
ALPHA = FRAC / 2 ** 20


# Judgement over the last cycles, and the run's length. The phase error settles into the
# modulator's ripple within about 12 cycles and then drifts by a few picoseconds on the loop's
# slow tail, which a 1 ps rule would follow for some 60 cycles at 26 CPU s each (2.5 ps steps,
# 690 devices), so the run stops once two successive ten-cycle means agree within 2 ps.
LAST_CYCLES = 20
FIRST_CYCLES = 30
SEGMENT = 4
CYCLE_CAP = 60
SETTLE_SHIFT = 2e-12

# The code that the logic computes at a falling clk_ref edge belongs to the fb edge two
# reference cycles later, so the logic's cycle 2, whose residue is zero, is placed on the first
# reference edge of the run.
STAGE_LEAD = 2

# the logic's outputs change this long after the clk_ref edge that launches them
LAUNCH_DELAY = 50e-12
LEVEL_EDGE = 20e-12

CORE_DECK = "lock_frac_core"
CORE_NAME = "pll_core_frac"


class FracLoop(lock.Loop):
    """The whole loop with the converter's register kept, driven by the logic's staged codes."""

    deck = CORE_DECK
    core_name = CORE_NAME
    keep_register = True

    def __init__(self, folder):
        super().__init__(folder, 2 * M)
        self.ratio = 2 * (M + ALPHA)
        self.target = self.ratio * FREF
        self.staged = None
        self.ref_start = None
        self.hold_code = None

    def m_bits(self):
        return [(M >> bit) & 1 for bit in range(3, -1, -1)]

    # Sources of the logic's outputs

    def code_sources(self, deck):
        """carry, dcode9..dcode0 and dsel: held at the code of a zero residue before the staged
        cycles, so that the open-loop run's fb edges are those of the closed loop's start, then
        stepped at the times the logic launches them."""
        if self.hold_code is None:
            raise measure.MeasureError("no held code for the converter")
        if self.staged is None or self.ref_start is None:
            for bit in range(10):
                level = self.vdd if self.hold_code >> bit & 1 else 0
                deck.replace(f"vdcode{bit}", f"vdcode{bit} dcode{bit} 0 {level}")
            deck.replace("vcarry", "vcarry carry 0 0")
            deck.replace("vdsel", "vdsel dsel 0 0")
            return
        carry = [(0.0, 0)]
        code = [(0.0, self.hold_code)]
        for cycle in self.staged:
            if cycle["sel"] or cycle["m"] != M:
                raise measure.MeasureError(f"cycle {cycle['cycle']}: the logic set sel "
                                           f"{cycle['sel']} and m {cycle['m']} in lock")
            start = self.ref_start - STAGE_LEAD * TREF + LAUNCH_DELAY
            if start <= LEVEL_EDGE:
                raise measure.MeasureError("the first reference edge comes too early for the "
                                           "logic's lead cycles")
            carry.append((start + 1e-12 * cycle["ref_ps"], cycle["carry"]))
            code.append((start + 1e-12 * cycle["code_ps"], cycle["code"]))
        deck.replace("vcarry", f"vcarry carry 0 pwl({self.levels(carry, 0)})")
        for bit in range(10):
            deck.replace(f"vdcode{bit}",
                         f"vdcode{bit} dcode{bit} 0 pwl({self.levels(code, bit)})")
        deck.replace("vdsel", "vdsel dsel 0 0")

    def levels(self, changes, bit):
        """PWL points of one bit of a stepped value."""
        points = []
        level = None
        for time, value in changes:
            new = self.vdd if value >> bit & 1 else 0.0
            if level is None:
                points.append((0.0, new))
            elif new != level:
                points += [(time, level), (time + LEVEL_EDGE, new)]
            level = new
        return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)

    def core_deck(self, name, band, trim, vctrl, stop, ref_start=None, enable_time=None,
                  vectors="v(fb) v(xcore.outp)", segmented=False):
        deck = super().core_deck(name, band, trim, vctrl, stop, ref_start, enable_time, vectors,
                                 segmented)
        self.code_sources(deck)
        return deck

    # Preset

    def measure_ring(self):
        """Band, lock point and local gain at the fractional target, as the model bench finds
        them, and the trim code that the logic's rule gives there."""
        folder = spice.prepare(self.folder / "blocks")
        bench = blocks.Bench(folder)
        spice.progress(f"lock_frac: ring bands for {self.target / 1e9:.4f} GHz")
        records, _ = blocks.measure_bands(bench, [self.ratio])
        record = records[0]
        record["level"], record["kvco"] = blocks.refine_lock_point(bench, record, self.target)
        count = blocks.window_count(record["f_low"], record["f_high"])
        dcount = int(math.floor(count + 0.5))
        # round(K (M + a) / dcount) with the logic's rounding
        code = int((2 * TRIM_CONSTANT * (M + ALPHA) + dcount) // (2 * dcount))
        trim = min(blocks.CODE_LIMITS[1], max(blocks.CODE_LIMITS[0], code))
        spice.progress(f"lock_frac: band {record['band']}, lock point "
                       f"{record['level'] * self.vdd * 1e3:.3f} mV, "
                       f"{record['kvco'] / 1e9:.4f} GHz/V, dcount {dcount}, trim {trim}")
        return {"band": record["band"], "trim": trim, "kvco": record["kvco"],
                "lock_level": record["level"] * self.vdd}

    def open_loop(self, name, band, trim, vctrl):
        """The core with the PFD held off and the converter at its held code: the ring's mean
        frequency after the start-up, the first settled fb edge and the mean vctrl."""
        stop = float(f"{self.settle + 2.2 * TREF:.6g}")
        self.core_deck(name, band, trim, vctrl, stop,
                       vectors="v(fb) v(xcore.outp) v(xcore.vctrl) v(xcore.vc1)").run(self.folder,
                                                                                     name)
        table = spice.read_table(self.folder / f"{name}.dat", stop)
        time = table[next(iter(table))]
        fb = measure.crossings(time, table["v(fb)"], self.vdd / 2, "rise")
        fb = fb[fb > self.settle]
        if fb.size < 2:
            raise measure.MeasureError(f"{name}: {fb.size} settled fb edges, two needed")
        ring = measure.crossings(time, table["v(xcore.outp)"], self.vdd / 2, "rise")
        counted = np.count_nonzero((ring >= fb[0]) & (ring < fb[1]))
        if counted != 2 * M:
            raise measure.MeasureError(f"{name}: {counted} ring cycles in an fb period, "
                                       f"{2 * M} expected")
        inside = ring[(ring >= fb[0]) & (ring <= fb[1])]
        frequency = (inside.size - 1) / (inside[-1] - inside[0])
        window = (time >= fb[0]) & (time <= fb[1])
        during = float(np.mean(table["v(xcore.vctrl)"][window]))
        parts = self.filter_parts
        settled = ((parts["c1"] * table["v(xcore.vc1)"][-1]
                    + parts["c2"] * table["v(xcore.vctrl)"][-1]) / (parts["c1"] + parts["c2"]))
        spice.progress(f"  open loop at {vctrl * 1e3:.3f} mV: ring {frequency / 1e9:.6f} GHz at "
                       f"{during * 1e3:.3f} mV, settling {1e3 * (settled - vctrl):+.3f} mV, "
                       f"first settled fb edge {fb[0] * 1e9:.4f} ns")
        return {"first_fb": fb[0], "frequency": frequency, "during": during,
                "shift": settled - vctrl}

    def find_preset(self, measured):
        """Preset vctrl by one Newton step on the core's own ring frequency, and where it puts
        the first fb edge."""
        band, trim, gain = measured["band"], measured["trim"], measured["kvco"]
        estimate = measured["lock_level"]
        self.start_state = self.bias_state(trim, estimate)
        self.start_up(band, trim, estimate)
        run = self.open_loop("open", band, trim, estimate)
        lock_point = run["during"] + (self.target - run["frequency"]) / gain
        vctrl = lock_point - run["shift"]
        spice.progress(f"lock_frac: Newton step {1e3 * (vctrl - estimate):+.3f} mV to "
                       f"{vctrl * 1e3:.3f} mV")

        # the first fb edge moves with the ring's frequency
        first_fb = run["first_fb"] * run["frequency"] / (run["frequency"]
                                                          + gain * (vctrl - estimate))
        return {"band": band, "trim": trim, "gain": gain, "vctrl": vctrl,
                "release": vctrl + run["shift"], "first_fb": first_fb}


# Figures

def settled(errors, last=10, shift=SETTLE_SHIFT):
    """Whether the mean error of the last cycles and of those before it agree within shift."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 * last:
        return False
    return abs(errors[-last:].mean() - errors[-2 * last:-last].mean()) < shift


def tail_figures(errors, ring_edges, ref_edges, target, last=LAST_CYCLES):
    """rms phase error about its mean and mean error over the last cycles, and the ring's mean
    frequency over them against the target, in ppm."""
    errors = np.asarray(errors, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if errors.size < last + 1 or ref_edges.size < last + 1:
        raise measure.MeasureError(f"{errors.size} phase errors, more than {last} needed")
    tail = errors[-last:]
    start, stop = ref_edges[-last - 1], ref_edges[-1]
    ring = np.asarray(ring_edges, dtype=float)
    inside = ring[(ring >= start) & (ring <= stop)]
    if inside.size < 2:
        raise measure.MeasureError("no ring edges over the last cycles")
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    return {"rms": float(np.sqrt(np.mean((tail - tail.mean()) ** 2))),
            "mean": float(tail.mean()), "frequency": frequency,
            "ppm": 1e6 * (frequency / target - 1)}


def converter_q(folder):
    """Codes of the converter a reference period, Q in 12.4 fixed point as DTCLSB holds it, from
    the dtc bench's sweep at this corner over the codes that fractional mode uses.

    Fractional mode centres its codes on 512, where the foreground search measures the span, so
    the LSB is read between 512 - K/2 and 512 + K/2, K from a first reading over the whole range.
    """
    whole = dtc.transfer(folder / "whole", [0, 1023])["lsb_s"]
    measure.finite(lsb=whole)
    if not whole > 0:
        raise measure.MeasureError(f"converter LSB {whole!r} is not positive")
    half_span = round(0.5 * TREF / (M + ALPHA) / whole)
    codes = [512 - half_span, 512 + half_span]
    delays = dtc.transfer(folder / "used", codes)["delay_s"]
    lsb = float(delays[1] - delays[0]) / (codes[1] - codes[0])
    measure.finite(lsb=lsb)
    if not lsb > 0:
        raise measure.MeasureError(f"converter LSB {lsb!r} over codes {codes} is not positive")
    q = round(16 * TREF / lsb)
    spice.progress(f"lock_frac: converter LSB {whole * 1e12:.4f} ps over codes 0 to 1023, "
                   f"{lsb * 1e12:.4f} ps over codes {codes[0]} to {codes[1]}; DTCLSB {q} "
                   f"({q / 16:.4f} codes a reference period)")
    return q, lsb


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--error", type=float, default=50e-12,
                        help="starting phase error, s (default 50 ps)")
    parser.add_argument("--core-netlist", action="store_true",
                        help=f"print the reduced core that {CORE_DECK}.sp holds, and stop")
    args = parser.parse_args()
    if args.core_netlist:
        print(lock.reduced_core(CORE_NAME, keep_register=True)[0], end="")
        return

    folder = spice.workdir()
    loop = FracLoop(folder)
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    loop.filter_parts = blocks.filter_values(netlist, loop.rscale, loop.cscale)
    error = abs(args.error)
    # Close the loop late enough that the logic's lead cycles are launched after the start.
    loop.settle = max(lock.OPEN_SETTLE, STAGE_LEAD * TREF + error)
    spice.progress(f"lock_frac: corner {loop.corner or '?'}, N = {loop.ratio:.6f} (M {M}, FRAC "
                   f"{FRAC}), {loop.target / 1e9:.6f} GHz, step {loop.step * 1e12:g} ps, "
                   f"starting error {error * 1e12:+.0f} ps")
    spice.progress(f"lock_frac: cal_counter's {loop.stage_devices} bit-stage transistors are "
                   "left out of the decks; the converter keeps its code register")

    # converter LSB, then the logic's staged carry and code
    q, lsb = converter_q(spice.prepare(folder / "converter"))
    staged = frac_stage.staged_codes(spice.prepare(folder / "logic"), M, FRAC, q,
                                     CYCLE_CAP + STAGE_LEAD + 1)

    # band, trim and the preset, with the converter at the code of a zero residue
    loop.hold_code = staged[0]["code"]
    spice.progress(f"lock_frac: the converter holds code {loop.hold_code} until the staged cycles")
    measured = loop.measure_ring()
    preset = loop.find_preset(measured)

    # closed loop from the preset, in segments until settled
    loop.staged = staged
    ref_start, enable_time = lock.closed_loop_timing(preset, error)
    loop.ref_start = ref_start
    vectors = "v(ref) v(fb) v(xcore.outp) v(xcore.vctrl)"
    end = float(f"{ref_start + CYCLE_CAP * TREF + 0.6 * TREF:.6g}")
    deck = loop.core_deck("lock_frac", preset["band"], preset["trim"], preset["vctrl"], end,
                          ref_start, enable_time, vectors, segmented=True)
    session = spice.Session(deck.text(), folder, "lock_frac")
    try:
        cycles = FIRST_CYCLES
        while True:
            stop = float(f"{ref_start + cycles * TREF + 0.6 * TREF:.6g}")
            session.run_to(stop)
            edges = session.write("lock_frac_edges.dat", "v(ref) v(fb)", stop)
            _, errors = lock.phase_trajectory(edges, ref_start, loop.vdd)
            errors = errors[:cycles + 1]
            spice.progress(f"  after {cycles} cycles: {errors[-1] * 1e12:+.3f} ps")
            if settled(errors):
                break
            if cycles >= CYCLE_CAP:
                raise measure.MeasureError(f"not settled after {CYCLE_CAP} cycles, the cap")
            cycles += SEGMENT
        table = session.write("lock_frac.dat", vectors, stop)
    finally:
        session.close()

    # figures over the last cycles
    time = table[next(iter(table))]
    ref_edges, errors = lock.phase_trajectory(table, ref_start, loop.vdd)
    ref_edges, errors = ref_edges[:cycles + 1], errors[:cycles + 1]
    ring_edges = measure.crossings(time, table["v(xcore.outp)"], loop.vdd / 2, "rise")
    figures = tail_figures(errors, ring_edges, ref_edges, loop.target)
    for index in range(0, errors.size, 4):
        spice.progress(f"  cycle {index:3d}  {errors[index] * 1e12:8.3f} ps")
    spice.report("phase_rms_ps", figures["rms"] * 1e12)
    spice.report("final_error_ps", figures["mean"] * 1e12)
    spice.report("frequency_ppm", figures["ppm"])
    spice.report("output_ghz", figures["frequency"] / 1e9, 8)
    spice.report("initial_error_ps", errors[0] * 1e12)
    spice.report("pull_in_pct", 100 * lock.pull_in(errors))
    spice.report("lsb_ps", lsb * 1e12)
    print(f"dtclsb = {q}")
    print(f"cycles_run = {cycles}")
    print(f"band = {preset['band']}")
    print(f"trim = {preset['trim']}")
    spice.report("vctrl_preset_mv", preset["vctrl"] * 1e3, 6)
    spice.report("step_ps", loop.step * 1e12)
    spice.report("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, rnm.ModelError) as error:
        print(f"lock_frac: {error}", file=sys.stderr)
        sys.exit(1)
