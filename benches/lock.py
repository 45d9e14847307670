#!/usr/bin/env python3
"""Whole-loop lock run."""

import argparse
import pathlib
import re
import sys

import numpy as np

import measure
import spice

from plan import FREF, TRIM_CONSTANT, WINDOW

TREF = 1 / FREF
# ASAP7 decks can stop on a NaN at steps of 5 ps and more
MAX_STEP = 2e-12
BLOCKS = ("ring_vco", "div2_cml", "cml2cmos", "divn", "cal_counter", "pfd", "cp",
          "loop_filter", "bias", "out_buffer")


def band_bits(code):
    """Logic levels of band6..band0 for a band code."""
    return [(code >> bit) & 1 for bit in range(6, -1, -1)]


def trim_code(f_low, f_high, ratio):
    """Pump trim code from the window-end frequencies, as calibration computes it.

    dcount = 128 M s with s = (f_high - f_low) / (N fref), and code = round(K M / dcount).
    """
    span = (f_high - f_low) / (ratio * FREF)
    if span <= 0:
        raise measure.MeasureError(f"ring gain is not positive (s = {span:g})")
    return int(min(31, max(1, round(TRIM_CONSTANT / (128 * span)))))


def settle_time(times, errors, band):
    """Time of the first reference cycle after which every phase error stays
    within band of the mean of the last ten."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 11:
        raise measure.MeasureError("too few reference cycles to judge settling")
    final = errors[-10:].mean()
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    index = 0 if outside.size == 0 else outside[-1] + 1
    if index >= errors.size:
        raise measure.MeasureError("the phase error never settled")
    return times[index]


def run_stepped(build, folder, name, step, shares=(1.0, 0.8, 0.5)):
    """Run the deck that build(step) gives, at a shorter step after each NaN stop."""
    for attempt, share in enumerate(shares):
        try:
            return spice.run(build(step * share), folder, name), step * share
        except spice.SimulationError:
            log = (folder / f"{name}.log")
            if attempt == len(shares) - 1 or not log.is_file() \
                    or "Timestep too small" not in log.read_text():
                raise
            spice.progress(f"lock: {name} stopped on a NaN at a {step * share * 1e12:g} ps step, "
                           "retrying")
    raise spice.SimulationError(f"{name}: no step served")


def core_netlist(folder, model_blocks):
    """pll_core with the named blocks taken from the behavioural models."""
    text = (spice.ROOT / "cells/pll_core.sp").read_text()
    for block in model_blocks:
        if block not in BLOCKS:
            raise SystemExit(f"unknown block {block}")
        text = re.sub(rf"(\s){block}$", rf"\1{block}_model", text, flags=re.MULTILINE)
    path = folder / "pll_core.sp"
    path.write_text(text)
    includes = [f".include {path}"]
    if model_blocks:
        includes.append(f".include {spice.ROOT / 'model/blocks.sp'}")
    return "\n".join(includes)


class Loop:
    """Decks of one corner: the loaded ring alone, and the whole core."""

    def __init__(self, folder, ratio, model_blocks):
        self.folder = folder
        self.ratio = ratio
        self.vdd = spice.corner_value("vdd")
        self.header = spice.corner_includes()
        self.core = core_netlist(folder, model_blocks)
        self.ring_name = "ring_vco_model" if "ring_vco" in model_blocks else "ring_vco"
        self.load_names = {block: (f"{block}_model" if block in model_blocks else block)
                           for block in ("out_buffer", "div2_cml", "cml2cmos", "divn")}
        self.runs = 0
        self.measured = {}

    def m_bits(self):
        return [(self.ratio // 2 >> bit) & 1 for bit in range(3, -1, -1)]

    def ring_frequency(self, band, vctrl):
        """Frequency of the ring with its loads from pll_core, vctrl held."""
        key = (band, round(vctrl, 7))
        if key not in self.measured:
            self.measured[key] = self._measure_ring(band, vctrl)
        return self.measured[key]

    def _measure_ring(self, band, vctrl):
        self.runs += 1
        name = f"ring{self.runs:03d}"
        settle, cycles = 6, 12
        period = getattr(self, "last_period", 1 / (self.ratio * FREF))
        for _ in range(4):
            stop = float(f"{(settle + cycles + 2) * period * 1.2:.6g}")
            edges = self._ring_edges(name, band, vctrl, stop, period)
            if edges.size >= settle + cycles + 1:
                break
            period *= 2
        else:
            raise measure.MeasureError(
                f"band {band} vctrl {vctrl:.4f}: {edges.size} ring edges, "
                f"{settle + cycles + 1} needed")
        used = edges[settle:settle + cycles + 1]
        frequency = cycles / (used[-1] - used[0])
        self.last_period = 1 / frequency
        spice.progress(f"  band {band:3d}  vctrl {vctrl * 1e3:7.2f} mV  {frequency / 1e9:.4f} GHz")
        return frequency

    def _ring_edges(self, name, band, vctrl, stop, period):
        """Rising edges of outp in one run of the loaded ring."""
        run_stepped(lambda step: self._ring_deck(name, band, vctrl, stop, step), self.folder, name,
                    min(period / 60, MAX_STEP))
        table = spice.read_table(self.folder / f"{name}.dat", stop)
        time = table[next(iter(table))]
        return measure.crossings(time, table["v(outp)"], self.vdd / 2, "rise")

    def _ring_deck(self, name, band, vctrl, stop, step):
        """The ring with its loads from pll_core, vctrl held."""
        bits = "\n".join(f"v_band{6 - i} band{6 - i} 0 {bit * self.vdd}"
                         for i, bit in enumerate(band_bits(band)))
        mbits = "\n".join(f"v_m{3 - i} m{3 - i} 0 {bit * self.vdd}"
                          for i, bit in enumerate(self.m_bits()))
        names = self.load_names
        deck = f"""* loaded ring
{self.header}
{self.core}
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {vctrl}
{bits}
{mbits}
vpreset preset 0 0
xring vctrl band6 band5 band4 band3 band2 band1 band0 outp outn vdd 0 {self.ring_name}
xbuffer outp clk_adc vdd 0 {names['out_buffer']}
xdummy outn clk_dummy vdd 0 {names['out_buffer']}
cload clk_adc 0 {{20f*cscale}}
xdiv2 outp outn qp qn vdd 0 {names['div2_cml']}
xlevel qp qn half vdd 0 {names['cml2cmos']}
xdivn half m3 m2 m1 m0 preset fb vdd 0 {names['divn']}
cw1 outp 0 {{cwire}}
cw2 outn 0 {{cwire}}
cw3 clk_dummy 0 {{cwire}}
cw4 qp 0 {{cwire}}
cw5 qn 0 {{cwire}}
cw6 half 0 {{cwire}}
cw7 fb 0 {{cwire}}
cw8 clk_adc 0 {{cwire}}
.ic v(outp)=0 v(outn)={self.vdd}
.options method=trap
.tran 1p {stop:.6g} 0 {step:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(outp)
echo RUN_COMPLETE
.endc
.end
"""
        return deck

    def search_band(self, target):
        """Binary search at mid window, then the window check with up to two moves."""
        code = 0
        for bit in range(6, -1, -1):
            trial = code | (1 << bit)
            if self.ring_frequency(trial, 0.5 * self.vdd) > target:
                code = trial
        for _ in range(3):
            f_low = self.ring_frequency(code, WINDOW[0] * self.vdd)
            f_high = self.ring_frequency(code, WINDOW[1] * self.vdd)
            span = f_high - f_low
            if f_low + 0.25 * span <= target <= f_high - 0.25 * span:
                return code, f_low, f_high
            code += 1 if target < f_low + 0.25 * span else -1
            if not 0 <= code <= 127:
                break
        raise measure.MeasureError(f"no band holds {target / 1e9:.3f} GHz in its middle half")

    def core_deck(self, name, band, trim, vctrl, stop, ref_start, enable_time, step):
        """The whole loop, preset to band, trim and vctrl."""
        band_sources = "\n".join(f"v_band{6 - i} band{6 - i} 0 {bit * self.vdd}"
                                 for i, bit in enumerate(band_bits(band)))
        trim_sources = "\n".join(f"v_trim{4 - i} trim{4 - i} 0 {((trim >> (4 - i)) & 1) * self.vdd}"
                                 for i in range(5))
        m_sources = "\n".join(f"v_m{3 - i} m{3 - i} 0 {bit * self.vdd}"
                              for i, bit in enumerate(self.m_bits()))
        if ref_start is None:
            reference = "vref_source ref_source 0 0"
            enable = "ven en 0 0"
        else:
            high = TREF / 2 - 20e-12
            reference = (f"vref_source ref_source 0 pulse(0 {{vdd}} {ref_start - 10e-12:.6g} "
                         f"20p 20p {high:.6g} {TREF:.6g})")
            enable = f"ven en 0 pwl(0 0 {enable_time:.6g} 0 {enable_time + 20e-12:.6g} {{vdd}})"
        counts = " ".join(f"count{k}" for k in range(11, -1, -1))
        return f"""* whole loop
{self.header}
{self.core}
vdd vdd 0 {{vdd}}
{reference}
* reference through a 100 ohm source
rref ref_source ref 100
{enable}
{band_sources}
{trim_sources}
{m_sources}
vpreset preset 0 0
vvsel1 vsel1 0 0
vvsel0 vsel0 0 0
vcnt cnt_en 0 0
vclear clear 0 0
* bias on from the start, the loop closed by pfd_en
vbias_en bias_en 0 {{vdd}}
xcore ref bias_en en band6 band5 band4 band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0
+ m3 m2 m1 m0 preset vsel1 vsel0 cnt_en clear {counts} fb clk_adc vdd 0 pll_core
cload clk_adc 0 {{20f*cscale}}
cw1 ref 0 {{cwire}}
cw2 clk_adc 0 {{cwire}}
.ic v(xcore.vctrl)={vctrl:.6f} v(xcore.vc1)={vctrl:.6f} v(xcore.outp)=0 v(xcore.outn)={self.vdd}
.options method=trap
.tran 1p {stop:.6g} 0 {step:.3g}
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(xcore.outp) v(xcore.vctrl) v(xcore.vc1)
run
wrdata {name}.dat v(ref) v(fb) v(xcore.outp) v(xcore.vctrl)
echo RUN_COMPLETE
.endc
.end
"""

    def fb_edges(self, band, trim, vctrl, stop, step):
        """fb edges of the loop held open (PFD disabled, reference still)."""
        run_stepped(lambda trial: self.core_deck("open", band, trim, vctrl, stop, None, None, trial),
                    self.folder, "open", step)
        table = spice.read_table(self.folder / "open.dat", stop)
        time = table[next(iter(table))]
        return measure.crossings(time, table["v(fb)"], self.vdd / 2, "rise")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ratio", type=int, default=20, help="division ratio N")
    parser.add_argument("--cycles", type=int, default=60, help="reference cycles after the step")
    parser.add_argument("--error", type=float, default=50e-12, help="initial phase error, s")
    parser.add_argument("--step", type=float, default=2.5e-12, help="largest time step, s")
    parser.add_argument("--model", default="", help="blocks taken from model/blocks.sp, comma separated")
    args = parser.parse_args()

    folder = spice.workdir()
    model_blocks = [block for block in args.model.split(",") if block]
    loop = Loop(folder, args.ratio, model_blocks)
    target = args.ratio * FREF
    spice.progress(f"lock: N = {args.ratio}, {target / 1e9:.3f} GHz, "
                   f"model blocks: {', '.join(model_blocks) or 'none'}")

    # choose band and trim
    band, f_low, f_high = loop.search_band(target)
    trim = trim_code(f_low, f_high, args.ratio)
    spice.progress(f"lock: band {band}, window {f_low / 1e9:.4f} to {f_high / 1e9:.4f} GHz, trim {trim}")

    # find the lock voltage
    vctrl, _, _ = measure.bisect(lambda volts: loop.ring_frequency(band, volts),
                                 WINDOW[0] * loop.vdd, WINDOW[1] * loop.vdd, target, 1e-3)
    spice.progress(f"lock: preset vctrl {vctrl * 1e3:.2f} mV")

    # place the reference edge against the open loop's fb
    open_stop = 3.2 * TREF
    edges = loop.fb_edges(band, trim, vctrl, open_stop, args.step)
    edges = edges[edges > 1.5 * TREF]
    if edges.size == 0:
        raise measure.MeasureError("no fb edge in the open-loop run")
    first_fb = edges[0]
    ref_start = first_fb - args.error
    enable_time = first_fb - TREF / 2
    stop = float(f"{ref_start + args.cycles * TREF + 0.6 * TREF:.6g}")
    spice.progress(f"lock: first fb edge {first_fb * 1e9:.4f} ns, run to {stop * 1e9:.1f} ns")

    # closed loop
    _, step = run_stepped(
        lambda trial: loop.core_deck("lock", band, trim, vctrl, stop, ref_start, enable_time, trial),
        folder, "lock", args.step)
    table = spice.read_table(folder / "lock.dat", stop)
    time = table[next(iter(table))]
    half = loop.vdd / 2
    ref_edges = measure.crossings(time, table["v(ref)"], half, "rise")
    ref_edges = ref_edges[ref_edges > ref_start - 0.1 * TREF]
    fb_edges = measure.crossings(time, table["v(fb)"], half, "rise")
    ring_edges = measure.crossings(time, table["v(xcore.outp)"], half, "rise")
    if ref_edges.size < args.cycles:
        raise measure.MeasureError(f"{ref_edges.size} reference edges, {args.cycles} expected")
    errors = measure.phase_errors(ref_edges, fb_edges)
    settled = settle_time(ref_edges, errors, 1e-12)
    drift = measure.drift(errors)
    miscount = measure.count_error(ring_edges, fb_edges[fb_edges <= ref_edges[-1] + TREF / 2],
                                   args.ratio)
    tail = time >= ref_edges[-10]
    vctrl_final = float(np.mean(table["v(xcore.vctrl)"][tail]))
    measure.finite(drift=drift, initial=errors[0], vctrl=vctrl_final)
    for index in range(0, errors.size, 5):
        spice.progress(f"  cycle {index:3d}  {errors[index] * 1e12:8.3f} ps")

    spice.report("drift_ps", drift * 1e12)
    print(f"count_error = {miscount}")
    spice.report("initial_error_ps", errors[0] * 1e12)
    spice.report("final_error_ps", errors[-10:].mean() * 1e12)
    spice.report("settle_ns", (settled - ref_edges[0]) * 1e9)
    spice.report("stop_ns", (ref_edges[-1] - ref_edges[0]) * 1e9)
    print(f"band = {band}")
    print(f"trim = {trim}")
    spice.report("vctrl_preset_mv", vctrl * 1e3, 6)
    spice.report("preset_offset_mv", abs(vctrl_final - vctrl) * 1e3)
    spice.report("step_ps", step * 1e12)
    spice.report("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"lock: {error}", file=sys.stderr)
        sys.exit(1)
