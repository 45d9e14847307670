#!/usr/bin/env python3
"""Ten reference cycles on transistors from lock."""

import argparse
import sys

import numpy as np

import lock
import measure
import spice

from plan import FREF

TREF = 1 / FREF
RATIO = 20
CYCLES = 10

# The power run starts in lock, where every reference cycle draws the same charge, so four
# cycles give its mean.
POWER_CYCLES = 4

# Starting error, with the sign opposite to bench lock's at the same corner, so that every
# corner sees both signs. Large enough that five cycles or more stay above the judged error.
ERROR = 150e-12
JUDGED_ERROR = 15e-12
JUDGED_LEAST = 5

# the power row is judged at the typical corner
POWER_CORNER = "tt"

# filter charge is read as the mean over this span about each cycle boundary
SAMPLE_SPAN = 0.4e-9


def window_mean(time, value, centre, span):
    """Mean of value over span about centre, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    start, stop = centre - span / 2, centre + span / 2
    if start < time[0] or stop > time[-1]:
        raise measure.MeasureError(f"sample span about {centre:g} s lies outside the data")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / span)


def cycle_charges(time, vc1, vctrl, ref_edges, c1, c2, span=SAMPLE_SPAN):
    """Pump charge of each reference cycle from the filter's own capacitors.

    A cycle runs from half a period before its reference edge to half a period after it, and its
    charge is C1 times the change of vc1 plus C2 times the change of vctrl over it.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size == 0:
        raise measure.MeasureError("no reference edges")
    for name, trace in (("vc1", vc1), ("vctrl", vctrl)):
        if not np.all(np.isfinite(trace)):
            raise measure.MeasureError(f"{name} holds a non-finite sample")
    bounds = np.concatenate((ref_edges - TREF / 2, [ref_edges[-1] + TREF / 2]))
    stored = np.array([c1 * window_mean(time, vc1, bound, span)
                       + c2 * window_mean(time, vctrl, bound, span) for bound in bounds])
    return np.diff(stored)


def correction_sign(errors, charges, least_error=JUDGED_ERROR, least_cycles=JUDGED_LEAST):
    """1 when every judged cycle's charge has the sign that reduces its phase error, else 0.

    A positive error (fb lags) needs a positive charge, which raises vctrl and speeds the ring.
    Only cycles whose error is at least least_error are judged, and at least least_cycles must be.
    Returns the figure and the number of cycles judged.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.ndim != 1:
        raise measure.MeasureError("errors and charges do not pair up")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise measure.MeasureError("an error or a charge is not finite")
    judged = np.abs(errors) >= least_error
    count = int(np.count_nonzero(judged))
    if count < least_cycles:
        raise measure.MeasureError(f"{count} cycles with an error of {least_error * 1e12:g} ps "
                                   f"or more, {least_cycles} needed")
    right = np.sign(charges[judged]) == np.sign(errors[judged])
    return int(np.all(right)), count


def supply_power(time, current, vdd, start, stop):
    """Mean power drawn from the supply between start and stop."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not np.all(np.isfinite(current)):
        raise measure.MeasureError("supply current holds a non-finite sample")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise measure.MeasureError(f"power window {start:g} to {stop:g} s lies outside the data")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, current)
    # the source's current flows into its positive terminal, so a load draws a negative one
    return float(-vdd * np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
                 / (stop - start))


def in_lock_power(loop, preset):
    """Supply power over POWER_CYCLES reference cycles started in lock, with no phase error."""
    table, ref_start = lock.run_closed_loop(loop, preset, 0.0, POWER_CYCLES,
                                            "v(ref) v(fb) i(vdd)", "power")
    ref_edges, errors = lock.phase_trajectory(table, ref_start, loop.vdd)
    if ref_edges.size < POWER_CYCLES + 1:
        raise measure.MeasureError(f"{ref_edges.size} reference edges in the power run, "
                                   f"{POWER_CYCLES + 1} expected")
    worst = float(np.max(np.abs(errors[:POWER_CYCLES + 1])))
    spice.progress(f"cycles: power run in lock, largest phase error {worst * 1e12:.2f} ps")
    time = table[next(iter(table))]
    power = supply_power(time, table["i(vdd)"], loop.vdd, ref_edges[0], ref_edges[POWER_CYCLES])
    return power, worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    lock.add_offset_option(parser)
    args = parser.parse_args()
    lock.check_offset(args.preset_offset)

    folder = spice.workdir()
    loop = lock.Loop(folder, RATIO)
    error = -lock.ERROR_SIGN.get(loop.corner, 1) * ERROR
    spice.progress(f"cycles: corner {loop.corner or '?'}, N = {RATIO}, step {loop.step * 1e12:g} ps, "
                   f"starting error {error * 1e12:+.0f} ps")
    spice.progress(f"cycles: cal_counter's {loop.stage_devices} bit-stage transistors are left out "
                   f"of the decks; its clock gate ({loop.gate_devices} transistors) stays on the "
                   "half-rate net")

    # blocks up to the trim code, then the preset band, trim and vctrl
    measured = loop.measure_blocks(timing=False)
    preset = loop.find_preset(measured, args.preset_offset)

    # ten cycles from lock with a phase error
    vectors = "v(ref) v(fb) v(xcore.outp) v(xcore.vctrl) v(xcore.vc1) i(vdd)"
    table, ref_start = lock.run_closed_loop(loop, preset, error, CYCLES, vectors, "cycles")
    time = table[next(iter(table))]
    half = loop.vdd / 2
    ref_edges = measure.crossings(time, table["v(ref)"], half, "rise")
    ref_edges = ref_edges[ref_edges > ref_start - 0.1 * TREF]
    if ref_edges.size < CYCLES + 1:
        raise measure.MeasureError(f"{ref_edges.size} reference edges, {CYCLES + 1} expected")

    # Take the supply power over the same ten cycles at every corner, for the jitter-power figure
    # of merit; the power row's figure comes from the run in lock below.
    check_power = supply_power(time, table["i(vdd)"], loop.vdd, ref_edges[0], ref_edges[CYCLES])
    ref_edges = ref_edges[:CYCLES]
    fb_edges = measure.crossings(time, table["v(fb)"], half, "rise")
    fb_edges = fb_edges[fb_edges > ref_start - TREF / 2]
    ring_edges = measure.crossings(time, table["v(xcore.outp)"], half, "rise")
    errors = measure.phase_errors(ref_edges, fb_edges)
    miscount = measure.count_error(ring_edges, fb_edges[:CYCLES + 1], RATIO, last=CYCLES)

    # pump charge of each cycle from the filter
    parts = loop.filter_parts
    charges = cycle_charges(time, table["v(xcore.vc1)"], table["v(xcore.vctrl)"], ref_edges,
                            parts["c1"], parts["c2"])
    for index, (cycle_error, charge) in enumerate(zip(errors, charges)):
        spice.progress(f"  cycle {index:2d}  {cycle_error * 1e12:8.3f} ps  {charge * 1e15:+8.3f} fC")
    sign, judged = correction_sign(errors, charges)

    print(f"count_error = {miscount}")
    print(f"correction_sign = {sign}")
    print(f"judged_cycles = {judged}")

    # Take the power at the typical corner alone, where its row is judged, from a second run
    # started in lock, because the run above starts 150 ps out of lock.
    if loop.corner == POWER_CORNER:
        power, worst = in_lock_power(loop, preset)
        spice.report("power_mw", power * 1e3)
        spice.report("power_run_error_ps", worst * 1e12)
    spice.report("check_power_mw", check_power * 1e3)
    spice.report("initial_error_ps", errors[0] * 1e12)
    print(f"band = {preset['band']}")
    print(f"trim = {preset['trim']}")
    spice.report("vctrl_preset_mv", preset["vctrl"] * 1e3, 6)
    spice.report("added_offset_mv", preset["offset"] * 1e3)
    print("counter_stages = 0")
    spice.report("step_ps", loop.step * 1e12)
    spice.report("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"cycles: {error}", file=sys.stderr)
        sys.exit(1)
