#!/usr/bin/env python3
"""Whole-loop lock run."""

import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

import blocks
import dtc
import measure
import pfd_cp
import rnm
import spice

from plan import FREF, WINDOW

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

# The closed loop runs in segments until the settling rule and its margin are met. A healthy
# loop settles near cycle 50, so a run that reaches the cap has failed.
FIRST_SEGMENT = 40
SEGMENT = 5
CYCLE_CAP = 150

# pfd_en rises this long before the first reference or fb edge
ENABLE_LEAD = 0.5e-9

# loop-gain fit of the model: a coarse grid, then golden sections to this resolution
GAIN_RANGE = (0.5, 2.0)
GAIN_GRID = 9
GAIN_RESOLUTION = 1e-3
# the converter's code in integer mode, and how far the model's first fb edge may land from the
# transistors' before the model's start is moved by the difference
INTEGER_CODE = 32
FIRST_EDGE_TOLERANCE = 0.05e-12

# The core starts from uic, which kicks vctrl by about 12 mV at tt: the ring's 340-fin latch
# supply device turns on as vdl and the devices' internal nodes, which no .ic can reach, come up.
# The level converter's coupling capacitors also charge for about 16 ns, which moves the ring-to-fb
# delay by 6 ps. So every core run starts vdl, vgnd and the chain's qp, qn, gp and gn at their
# running means from a run of the ring and its loads alone, and offsets vctrl's and vc1's initial
# values by the kick that short core runs show. The start-up is then over within 0.3 ns, and
# the loop is closed on the first fb edge after OPEN_SETTLE.
OPEN_SETTLE = 1e-9

# start state from the ring and its loads, averaged over the last half-rate periods
CHAIN_RUN = 16e-9
CHAIN_PERIODS = 4
CHAIN_NODES = ("xring.vdl", "xring.vgnd", "qp", "qn", "xlevel.gp", "xlevel.gn")

# kick cancellation by short core runs
KICK_RUN = 0.3e-9
KICK_TOLERANCE = 20e-6
KICK_PASSES = 6

# the counter's bit stages, named as in cells/cal_counter.sp
STAGE_NET = re.compile(r"^(master|slave|count)\d+(_b|_fb)?$", re.IGNORECASE)

# Decks in benches/decks. The values a run sets are written into them as numbers, not as
# {param}s, because numparam's substitution can move a value by one ulp and the long
# transients then drift from the numbers that the figures were signed off with.
CORE_DECK = "lock_core"
BIAS_DECK = "lock_bias"

# Behavioural settling run: the blocks that the ring and divider model replaces, and its deck.
MODEL_BLOCKS = ("xring", "xbuffer", "xdummy", "xdiv2", "xlevel", "xdivn", "xdtc", "xcounter")
MODEL_INSTANCE = "xosc"
MODEL_CELL = "ring_divider"
BEHAVIOURAL_DECK = "lock_behavioural"
BEHAVIOURAL_CORE = "pll_core_behavioural"

# Largest step of the behavioural deck, which it takes between the PFD's events.
BEHAVIOURAL_STEP_CAP = {"tt": 100e-12, "ss_hot": 100e-12, "ff_cold": 100e-12}

# ASAP7 stops on a NaN where a long step meets a switching edge, and the step control does
# not see the fF charges of the PFD in time to shorten it. A source in the deck puts
# breakpoints over windows about each reference edge and each fb edge at zero phase, each
# window a list of (start, end, spacing) after the edge, which holds the step near 2.5 ps
# there. In a run of this deck at ss_hot with 2.5 ps steps, nodes of the PFD and pump moved
# faster than 0.2 V in 100 ps until 196 ps after a rising reference edge and 88 ps after a
# falling one, where the slower edges take a 12 ps spacing. fb's edges at zero phase are
# guarded until GUARD_PULL_IN cycles after the loop closes, by when the starting error is
# pulled in.
GUARD_RISE = ((-60e-12, 120e-12, 6e-12), (120e-12, 216e-12, 12e-12))
GUARD_FALL = ((-40e-12, 40e-12, 6e-12), (40e-12, 112e-12, 12e-12))
GUARD_MERGE = 3e-12
GUARD_PULL_IN = 20

# The model's bias and pump start at their own operating point and its vctrl carries no ring
# gates to charge, so the start-up settles in two reference cycles. Its fb edges fall at
# FB_ORIGIN plus whole reference periods while the phase theta is zero.
BEHAVIOURAL_SETTLE = 8e-9
FB_ORIGIN = 1e-9

# The ring's load on vctrl is read from a step of this share of vdd either side of the lock
# point. The ring starts from uic on the lower level and settles for twice the latch supply's
# settling, and each level is held this many ring periods past its settling.
LOAD_STEP = 0.004
LOAD_START = 2 * blocks.LATCH_SETTLE
LOAD_PERIODS = 3


def band_bits(code):
    """Logic levels of band6..band0 for a band code."""
    return [(code >> bit) & 1 for bit in range(6, -1, -1)]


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


def next_segment(errors, cycles, first=FIRST_SEGMENT, segment=SEGMENT, cap=CYCLE_CAP):
    """Cycles to run to next, or None once the settling rule and its margin are met.

    Raises when the run has reached the cap without settling.
    """
    if cycles < first or len(errors) < cycles:
        raise measure.MeasureError(f"{len(errors)} phase errors after {cycles} cycles")
    if settle_margin(errors) >= SETTLE_MARGIN:
        return None
    if cycles >= cap:
        raise measure.MeasureError(
            f"the phase error has not settled to {SETTLE_BAND * 1e12:g} ps with "
            f"{SETTLE_MARGIN} cycles to spare after {cap} cycles, the cap")
    return min(cap, cycles + segment)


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


def fit_gain(measured, simulate, low=GAIN_RANGE[0], high=GAIN_RANGE[1], grid=GAIN_GRID,
             resolution=GAIN_RESOLUTION):
    """Loop-gain factor g and static phase offset c that fit the model to the measured
    trajectory by least squares.

    The transistor loop settles to its own static phase error c, which acts as a shift of the
    detector's zero, so it enters through the loop's response: measured = c + (1 - c / e0) m_g,
    where m_g is simulate(g) from the same starting error e0. Returns g, c and the rms residual.
    """
    measured = np.asarray(measured, dtype=float)
    if measured.ndim != 1 or measured.size < 3 or not np.all(np.isfinite(measured)):
        raise measure.MeasureError("the measured trajectory is missing or not finite")
    start = measured[0]
    if abs(start) < 1e-15:
        raise measure.MeasureError("the measured trajectory starts with no phase error")
    costs = {}

    def cost(log_gain):
        if log_gain not in costs:
            model = np.asarray(simulate(math.exp(log_gain)), dtype=float)
            if model.shape != measured.shape or not np.all(np.isfinite(model)):
                raise measure.MeasureError("the model trajectory does not pair up with the "
                                           "measured one")
            residual, shape = measured - model, 1 - model / start
            offset = float(np.sum(residual * shape) / np.sum(shape * shape))
            costs[log_gain] = (float(np.mean((residual - offset * shape) ** 2)), offset)
        return costs[log_gain][0]

    # bracket the least cost on a grid, then narrow it by golden sections
    points = np.linspace(math.log(low), math.log(high), grid)
    values = [cost(point) for point in points]
    best = int(np.argmin(values))
    if best in (0, grid - 1):
        raise measure.MeasureError(f"the gain fit reached the end of {low:g} to {high:g}")
    left, right = points[best - 1], points[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    inner_left, inner_right = right - ratio * (right - left), left + ratio * (right - left)
    while right - left > math.log(1 + resolution):
        if cost(inner_left) <= cost(inner_right):
            right, inner_right = inner_right, inner_left
            inner_left = right - ratio * (right - left)
        else:
            left, inner_left = inner_left, inner_right
            inner_right = left + ratio * (right - left)
    log_gain = min(costs, key=lambda key: costs[key][0])
    return math.exp(log_gain), costs[log_gain][1], math.sqrt(costs[log_gain][0])


def agreement(measured, model, gain):
    """model_error_pct: the larger of the trajectory difference and the gain fit's distance from 1."""
    trajectory = model_error(measured, model)
    if not (np.isfinite(gain) and gain > 0):
        raise measure.MeasureError(f"fitted gain {gain!r} is not a positive number")
    return 100 * max(trajectory, abs(gain - 1)), 100 * trajectory


def loop_spur(time, vctrl, ref_edges, gain, last=LAST_CYCLES):
    """Ripple amplitude of vctrl at the reference over the last whole reference cycles, and the
    spur that it gives through the ring's gain."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 2:
        raise measure.MeasureError(f"{ref_edges.size} reference edges, two or more needed")
    start = ref_edges[-1] - last * TREF
    ripple = pfd_cp.fourier_amplitude(time, vctrl, FREF, start, last)
    return ripple, pfd_cp.spur_dbc(gain, ripple, FREF)


def interval_mean(time, value, start, stop):
    """Mean of value from start to stop by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or not np.all(np.isfinite(value)):
        raise measure.MeasureError("the samples do not pair up with time or are not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"span {start:g} to {stop:g} s lies outside the data")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))


def model_band(frequency, level, kvco, vdd):
    """Band ends of the model's ring: the line through frequency at level with the local gain."""
    if not (kvco > 0 and np.isfinite(level) and frequency > 0):
        raise measure.MeasureError(f"point {frequency!r} Hz at {level!r} V or gain {kvco!r} Hz/V "
                                   "is unusable")
    return tuple(frequency + kvco * (end * vdd - level) for end in WINDOW)


def scaled_pump(values, codes, gain):
    """Parameter values and trim-code currents with the pump scaled by gain."""
    values = dict(values, cp_up_lsb=gain * values["cp_up_lsb"],
                  cp_dn_lsb=gain * values["cp_dn_lsb"])
    return values, {code: (gain * up, gain * down) for code, (up, down) in codes.items()}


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


def detector_inputs(text):
    """bbpd's input gates alone, as subcircuit bbpd_inputs (ref fb_dtc vdd vss): the
    transistors whose gate is ref or fb_dtc, with the wire loads of the nets they drive.

    In integer mode nothing reads early, so the detector acts on the loop only through the load
    that its two input gates put on ref and fb. Returns the text and the transistors kept and
    left out.
    """
    lines = _logical_lines(text)
    header = [line for line in lines if line.lower().startswith(".subckt bbpd ")]
    if len(header) != 1:
        raise measure.MeasureError("no single .subckt bbpd in the detector's cell")
    ports = header[0].split()[2:]
    if ports[:2] != ["ref", "fb_dtc"] or ports[-2:] != ["vdd", "vss"]:
        raise measure.MeasureError(f"unexpected bbpd ports: {' '.join(ports)}")
    body = lines[lines.index(header[0]) + 1:]
    end = next((index for index, line in enumerate(body) if line.lower().startswith(".ends")),
               None)
    if end is None:
        raise measure.MeasureError("bbpd has no .ends")
    transistors = [line for line in body[:end] if line[0].lower() == "n"]
    inputs = [line for line in transistors if line.split()[2] in ("ref", "fb_dtc")]
    driven = {line.split()[1] for line in inputs}
    loads = [line for line in body[:end] if line[0].lower() == "c"
             and line.split()[1] in driven and line.split()[2] == "vss"]
    if len(inputs) != 4 or len(driven) != 2:
        raise measure.MeasureError("the detector's input gates were not found")
    subckt = "\n".join([".subckt bbpd_inputs ref fb_dtc vdd vss"] + inputs + loads
                       + [".ends bbpd_inputs"])
    return subckt, len(inputs), len(transistors) - len(inputs)


def converter_without_register(line):
    """A dtc instance line as a dtc_core instance: the code register and its preset are left out,
    and the core's code and sel inputs drive the converter's switches directly."""
    tokens = line.split()
    nodes = tokens[1:-1]
    if tokens[-1].lower() != "dtc" or len(nodes) != 18:
        raise measure.MeasureError(f"dtc instance with {len(nodes)} nodes, 18 expected")
    load, preset, out = nodes[13], nodes[14], nodes[15]
    if load != out:
        raise measure.MeasureError("the converter's register is not loaded by its own output")
    if preset == out:
        raise measure.MeasureError("the converter's preset is tied to its output")
    return f"{tokens[0]} {' '.join(nodes[:13] + nodes[15:])} dtc_core"


def core_without_stages(core_text, name="pll_core_lock", keep_register=False):
    """pll_core as subcircuit name, its counter reduced to the clock gate and, unless
    keep_register, its converter to dtc_core with the code held at the core's inputs and its
    detector to its input gates.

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
    converters = [line for line in lines if line.split()[-1].lower() == "dtc"]
    if len(converters) != 1:
        raise measure.MeasureError("pll_core holds no single dtc instance")
    detectors = [line for line in lines if line.split()[-1].lower() == "bbpd"]
    if len(detectors) != 1 or len(detectors[0].split()) != 11:
        raise measure.MeasureError("pll_core holds no single bbpd instance of nine nodes")
    detector = detectors[0].split()
    text = []
    for line in lines:
        if line is header[0]:
            text.append(f".subckt {name} " + " ".join(new_ports))
        elif line is counters[0]:
            text.append(f"{tokens[0]} {' '.join(reduced)} cal_counter_gate")
        elif line is converters[0] and not keep_register:
            text.append(converter_without_register(line))
        elif line is detectors[0] and not keep_register:
            text.append(f"{detector[0]} {detector[1]} {detector[2]} {detector[8]} {detector[9]} "
                        "bbpd_inputs")
        elif line.lower().startswith(".ends"):
            text.append(f".ends {name}")
        else:
            text.append(line)
    return "\n".join(text), new_ports


def reduced_core(name="pll_core_lock", keep_register=False):
    """cal_counter_gate and the reduced pll_core from the cells, with the numbers of counter
    transistors kept and left out."""
    counter, kept, dropped = gated_counter((spice.ROOT / "cells/cal_counter.sp").read_text())
    core, _ = core_without_stages((spice.ROOT / "cells/pll_core.sp").read_text(), name,
                                  keep_register)
    if keep_register:
        return f"{counter}\n\n{core}\n", kept, dropped
    detector, _, _ = detector_inputs((spice.ROOT / "cells/bbpd.sp").read_text())
    return f"{counter}\n\n{detector}\n\n{core}\n", kept, dropped


def core_with_model(core_text, name=BEHAVIOURAL_CORE):
    """pll_core as subcircuit name with the ring, its buffers, the dividers, the converter and
    the counter replaced by one ring_divider instance (vctrl fb vdd vss), and the detector cut
    down to its input gates. The wire loads of the nets left stay.

    Returns the text and the core's ports.
    """
    lines = _logical_lines(core_text)
    header = [line for line in lines if line.lower().startswith(".subckt pll_core ")]
    if len(header) != 1:
        raise measure.MeasureError("no single .subckt pll_core")
    start = lines.index(header[0]) + 1
    end = next((index for index in range(start, len(lines))
                if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise measure.MeasureError("pll_core has no .ends")
    body = lines[start:end]
    instances = [line for line in body if line[0].lower() == "x"]
    names = [line.split()[0].lower() for line in instances]
    missing = [block for block in MODEL_BLOCKS if names.count(block) != 1]
    if missing:
        raise measure.MeasureError(f"pll_core holds no single {', '.join(missing)}")
    replaced = [line for line in instances if line.split()[0].lower() in MODEL_BLOCKS]
    kept = [line for line in instances if line not in replaced]

    # the ring's control and supplies, and the converter's output
    ring = next(line for line in replaced if line.split()[0].lower() == "xring").split()[1:-1]
    converter = next(line for line in replaced if line.split()[0].lower() == "xdtc").split()[1:-1]
    if len(ring) != 12 or len(converter) != 18:
        raise measure.MeasureError("unexpected ring or converter instance in pll_core")
    vctrl, vdd, vss, fb = ring[0], ring[10], ring[11], converter[15]
    model = f"{MODEL_INSTANCE} {vctrl} {fb} {vdd} {vss} {MODEL_CELL}"

    # the detector on its input gates
    text = []
    for line in kept:
        tokens = line.split()
        if tokens[-1].lower() == "bbpd":
            if len(tokens) != 11:
                raise measure.MeasureError("pll_core's bbpd instance has not nine nodes")
            line = f"{tokens[0]} {tokens[1]} {tokens[2]} {tokens[8]} {tokens[9]} bbpd_inputs"
        text.append(line)
    nets = {node for line in text for node in line.split()[1:-1]}
    ports = header[0].split()[2:]

    # a net that only the model's blocks drove must be one that the model drives
    for node in {node for line in replaced for node in line.split()[1:-1]} & nets:
        if node not in (vctrl, fb, vdd, vss) and node not in ports:
            raise measure.MeasureError(f"net {node} of pll_core is left undriven by the model")

    # wire loads of the nets left
    loads = []
    for line in body:
        if line[0].lower() == "c":
            tokens = line.split()
            if tokens[2] != vss:
                raise measure.MeasureError(f"unexpected capacitor in pll_core: {line}")
            if tokens[1] in nets | {vctrl, fb}:
                loads.append(line)
        elif line[0].lower() != "x":
            raise measure.MeasureError(f"unexpected element in pll_core: {line}")
    position = instances.index(next(line for line in replaced))
    text.insert(position, model)
    used = [port for port in ports if port in nets | {vctrl, fb}]
    return "\n".join([f".subckt {name} " + " ".join(used)] + text + loads
                     + [f".ends {name}"]), used


def behavioural_core(name=BEHAVIOURAL_CORE):
    """bbpd_inputs and the core with the ring and divider model from the cells."""
    detector, _, _ = detector_inputs((spice.ROOT / "cells/bbpd.sp").read_text())
    core, _ = core_with_model((spice.ROOT / "cells/pll_core.sp").read_text(), name)
    return f"{detector}\n\n{core}\n"


def check_core_deck(core, deck=CORE_DECK, directory=spice.DECKS, name="pll_core_lock",
                    first="cal_counter_gate"):
    """Stop unless the core deck holds exactly this reduced core, from subcircuit first to the
    end of subcircuit name."""
    lines = _logical_lines((directory / f"{deck}.sp").read_text())
    lowered = [line.lower() for line in lines]
    starts = [index for index, line in enumerate(lowered)
              if line.startswith(f".subckt {first} ")]
    ends = [index for index, line in enumerate(lowered) if line == f".ends {name}"]
    if (len(starts) != 1 or len(ends) != 1
            or lines[starts[0]:ends[0] + 1] != _logical_lines(core)):
        raise spice.SimulationError(
            f"{deck}.sp does not hold the {name} built from the cells; copy in what its "
            "bench prints with --core-netlist")


class Loop:
    """Decks of one corner: the blocks as the model bench measures them, the whole core, and
    the bias for its start state."""

    deck = CORE_DECK
    core_name = "pll_core_lock"
    keep_register = False
    ring = "v(xcore.outp)"
    settle = OPEN_SETTLE
    kick = (0.0, 0.0)

    def __init__(self, folder, ratio):
        self.folder = folder
        self.ratio = ratio
        self.target = ratio * FREF
        self.vdd = spice.corner_value("vdd")
        self.cscale = spice.corner_value("cscale")
        self.rscale = spice.corner_value("rscale")
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.step = STEP_CAP.get(self.corner, DEFAULT_STEP)
        self.start_state = ""
        spice.write_corner(folder)
        self.check_core()

    def check_core(self):
        """Stop unless the deck holds the core with the counter's clock gate only."""
        core, self.gate_devices, self.stage_devices = reduced_core(self.core_name,
                                                                   self.keep_register)
        check_core_deck(core, self.deck, name=self.core_name)

    def m_bits(self):
        return [(self.ratio // 2 >> bit) & 1 for bit in range(3, -1, -1)]

    # Blocks

    def measure_blocks(self, timing=True):
        """The blocks at this ratio, measured by the model bench's code in a folder of their
        own.

        Without timing, only what the preset needs is measured: the band, lock point, gain and
        trim code, with no delays and no converter.
        """
        folder = spice.prepare(self.folder / "blocks")
        bench = blocks.Bench(folder)
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        self.filter_parts = blocks.filter_values(netlist, bench.rscale, bench.cscale)
        spice.progress(f"lock: blocks at N = {self.ratio}, measured as the model bench does"
                       + ("" if timing else " up to the trim code"))
        measured = blocks.measure_blocks(bench, self.filter_parts, [self.ratio],
                                         delay_ratio=self.ratio, timing=timing)
        record = measured["records"][0]
        converter = None
        if timing:
            converter = dtc.transfer(folder, [INTEGER_CODE], noise_codes=())["delay_s"][0]
            spice.progress(f"lock: converter delay at code {INTEGER_CODE} "
                           f"{converter * 1e12:.1f} ps")
        return dict(measured, record=record, band=record["band"], converter_delay=converter,
                    trim=measured["nominal_codes"][self.ratio],
                    lock_level=record["level"] * self.vdd,
                    sweep_level=record["level_sweep"] * self.vdd, kvco=record["kvco"])

    # Whole core

    def core_deck(self, name, band, trim, vctrl, stop, ref_start=None, enable_time=None,
                  vectors="v(fb) v(xcore.outp)", segmented=False):
        """The whole loop, preset to band, trim and vctrl; the PFD held off without ref_start.

        A segmented deck loads without running, for a spice.Session.
        """
        deck = spice.Deck(self.deck)
        self.set_controls(deck, band, trim)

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
        deck.replace(".ic", f"{self.start_state}\n{self.start_levels(band, trim, vctrl)}")

        deck.replace(".tran", f".tran 1p {stop:.6g} 0 {self.step:.3g} uic")
        deck.replace("save", f"save {vectors}")
        if segmented:
            deck.replace("run", "* the bench runs the transient in segments")
            deck.replace("wrdata", "* and writes the vectors after each")
            deck.replace("echo", "echo DECK_LOADED")
        else:
            deck.replace("wrdata", f"wrdata {name}.dat {vectors}")
        return deck

    def set_controls(self, deck, band, trim):
        """Band, trim and ratio sources."""
        for index, bit in enumerate(band_bits(band)):
            deck.replace(f"v_band{6 - index}", f"v_band{6 - index} band{6 - index} 0 {bit * self.vdd}")
        for bit in range(4, -1, -1):
            deck.replace(f"v_trim{bit}", f"v_trim{bit} trim{bit} 0 {(trim >> bit & 1) * self.vdd}")
        for index, bit in enumerate(self.m_bits()):
            deck.replace(f"v_m{3 - index}", f"v_m{3 - index} m{3 - index} 0 {bit * self.vdd}")

    def start_levels(self, band, trim, vctrl):
        """.ic lines of the supply, the static controls, the preset vctrl, the ring's start and the
        converter's ramp source."""
        levels = [f"v(vdd)={self.vdd}", f"v(bias_en)={self.vdd}"]
        levels += [f"v(band{6 - i})={bit * self.vdd}" for i, bit in enumerate(band_bits(band))]
        levels += [f"v(trim{bit})={(trim >> bit & 1) * self.vdd}" for bit in range(5)]
        levels += [f"v(m{3 - i})={bit * self.vdd}" for i, bit in enumerate(self.m_bits())]
        return (f".ic {' '.join(levels)}\n"
                f".ic v(xcore.vctrl)={vctrl + self.kick[0]:.6f} "
                f"v(xcore.vc1)={vctrl + self.kick[1]:.6f} "
                f"v(xcore.outp)=0 v(xcore.outn)={self.vdd}\n"
                + dtc.reference_ic(self.folder, "xcore.xdtc.xcore" if self.keep_register
                                   else "xcore.xdtc"))

    def open_loop(self, name, band, trim, vctrl):
        """The core with the PFD held off, from the preset: the first fb edge after the start-up
        has settled, the fb frequency over the next fb period, the mean vctrl over that period,
        how far vctrl settles from its initial value, and the ring's mean frequency from the
        start to that edge with the time from which the ring's phase reaches fb."""
        stop = float(f"{self.settle + 2.2 * TREF:.6g}")
        vectors = " ".join(filter(None, ["v(fb)", self.ring, "v(xcore.vctrl)", "v(xcore.vc1)"]))
        self.core_deck(name, band, trim, vctrl, stop, vectors=vectors).run(self.folder, name)
        table = spice.read_table(self.folder / f"{name}.dat", stop)
        time = table[next(iter(table))]
        fb = measure.crossings(time, table["v(fb)"], self.vdd / 2, "rise")
        fb = fb[fb > self.settle]
        if fb.size < 2:
            raise measure.MeasureError(f"{name}: {fb.size} settled fb edges, two needed")
        frequency = 1 / (fb[1] - fb[0])
        if self.ring:
            ring = measure.crossings(time, table[self.ring], self.vdd / 2, "rise")
            counted = np.count_nonzero((ring >= fb[0]) & (ring < fb[1]))
            if counted != self.ratio:
                raise measure.MeasureError(f"{name}: {counted} ring cycles in an fb period, "
                                           f"{self.ratio} expected")
            early = ring[(ring > 1e-9) & (ring < fb[0])]
            average = (early.size - 1) / (early[-1] - early[0])
        else:
            # the model's divider counts by construction, its ring at N times fb
            average = self.ratio * frequency
        inside = (time >= fb[0]) & (time <= fb[1])
        during = float(np.mean(table["v(xcore.vctrl)"][inside]))
        parts = self.filter_parts
        settled = ((parts["c1"] * table["v(xcore.vc1)"][-1] + parts["c2"] * table["v(xcore.vctrl)"][-1])
                   / (parts["c1"] + parts["c2"]))
        spice.progress(f"  open loop at {vctrl * 1e3:.3f} mV: fb {frequency / 1e6:.5f} MHz at "
                       f"{during * 1e3:.3f} mV, settling {1e3 * (settled - vctrl):+.3f} mV, "
                       f"first settled fb edge {fb[0] * 1e9:.4f} ns")
        return {"first_fb": fb[0], "frequency": frequency, "during": during,
                "shift": settled - vctrl, "average": average, "origin": self.phase_origin()}

    def phase_origin(self):
        """Time from which the ring's phase reaches fb: the ring starts at zero."""
        return 0.0

    def find_preset(self, measured, offset=0.0):
        """Preset vctrl from the measured lock point and one Newton step on the core's own fb
        frequency, and where the preset puts the first fb edge.

        offset is added to the preset vctrl after the Newton step, to see how the loop and the
        model comparison take a preset that missed lock.
        """
        band, trim, gain = measured["band"], measured["trim"], measured["kvco"]
        estimate = measured["lock_level"]

        # Take one Newton step on the core's own fb frequency. The start-up moves vctrl a little
        # (uic), so the step aims at the settled value.
        self.start_state = self.bias_state(trim, estimate)
        self.start_up(band, trim, estimate)
        run = self.open_loop("open", band, trim, estimate)
        lock_point = run["during"] + (self.target - self.ratio * run["frequency"]) / gain
        vctrl = lock_point - run["shift"]
        spice.progress(f"lock: band {band}, trim {trim}, Newton step "
                       f"{1e3 * (vctrl - estimate):+.3f} mV to {vctrl * 1e3:.3f} mV")
        if offset:
            vctrl += offset
            spice.progress(f"lock: preset moved by {offset * 1e3:+.3f} mV to {vctrl * 1e3:.3f} mV")

        # The first fb edge moves with the ring's frequency, counted from the time that the
        # ring's phase starts to reach fb.
        step = gain * (vctrl - estimate)
        origin = run["origin"]
        first_fb = origin + (run["first_fb"] - origin) * run["average"] / (run["average"] + step)
        return {"band": band, "trim": trim, "gain": gain, "estimate": estimate,
                "offset": offset, "vctrl": vctrl, "release": vctrl + run["shift"],
                "first_fb": first_fb, "lock_point": lock_point,
                "open_vctrl": run["during"], "open_frequency": self.ratio * run["frequency"]}

    # Bias

    def bias_state(self, trim, vctrl):
        """Initial conditions of the core's bias, pump and PFD outputs.

        The whole core's operating point fails at ss_hot and ff_cold (a NaN in the bias amplifier
        or the PFD's input buffer), so the core runs start from these with uic. The bias and pump
        take them from their own operating point, and the PFD's outputs start idle so that no
        pump switch is on at the start.
        """
        deck = spice.Deck(BIAS_DECK)
        for bit in range(5):
            deck.replace(f"v_trim{bit}", f"v_trim{bit} trim{bit} 0 {self.vdd if trim >> bit & 1 else 0}")
        deck.replace("v_vctrl", f"v_vctrl vctrl 0 {vctrl:.6f}")
        log = deck.run(self.folder, "bias_op")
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

    # Start-up

    def start_up(self, band, trim, vctrl):
        """Add the ring's and the chain's running levels to the start state, then find the
        offsets of vctrl and vc1 that cancel the kick."""
        self.start_state += "\n" + self.chain_state(band, vctrl)
        self.kick = self.find_kick(band, trim, vctrl)

    def chain_state(self, band, vctrl):
        """.ic line of the ring's vdl and vgnd and the divide-by-2 chain's outputs and level
        converter inputs, each at its mean over the last half-rate periods of a run of the ring
        and its loads alone, from the core's own start and with vctrl held."""
        bench = blocks.Bench(spice.prepare(self.folder / "start"))
        deck = blocks.set_lines(spice.Deck("model_ring"), f"vctrl vctrl 0 {vctrl:.6f}\n"
                                + blocks.band_sources(band, self.vdd))
        deck.replace(".ic", f".ic v(outp)=0 v(outn)={self.vdd}")
        vectors = " ".join(["v(half)"] + [f"v({node})" for node in CHAIN_NODES])
        table = bench.transient("chain", deck, CHAIN_RUN, self.step, vectors, " uic")
        time = table["time"]
        edges = measure.crossings(time, table["v(half)"], self.vdd / 2, "rise")
        if edges.size < CHAIN_PERIODS + 1:
            raise measure.MeasureError(f"chain run: {edges.size} half-rate edges, "
                                       f"{CHAIN_PERIODS + 1} needed")
        levels = {node: interval_mean(time, table[f"v({node})"], edges[-CHAIN_PERIODS - 1],
                                      edges[-1]) for node in CHAIN_NODES}
        spice.progress("lock: start state from the ring and its loads, "
                       + ", ".join(f"{node} {value * 1e3:.2f} mV" for node, value in levels.items()))
        return ".ic " + " ".join(f"v(xcore.{node})={value:.6g}" for node, value in levels.items())

    def find_kick(self, band, trim, vctrl):
        """Offsets of vctrl's and vc1's initial values that bring both back to vctrl after
        KICK_RUN of the core from the start state, each run correcting the last one's offsets
        by what it missed."""
        self.kick = (0.0, 0.0)
        for index in range(KICK_PASSES):
            name = f"kick{index}"
            self.core_deck(name, band, trim, vctrl, KICK_RUN,
                           vectors="v(xcore.vctrl) v(xcore.vc1)").run(self.folder, name)
            table = spice.read_table(self.folder / f"{name}.dat", KICK_RUN)
            time = table[next(iter(table))]
            missed = [float(np.interp(KICK_RUN, time, table[node])) - vctrl
                      for node in ("v(xcore.vctrl)", "v(xcore.vc1)")]
            measure.finite(vctrl=missed[0], vc1=missed[1])
            spice.progress(f"  kick run {index}: offsets {self.kick[0] * 1e3:+.4f} and "
                           f"{self.kick[1] * 1e3:+.4f} mV leave vctrl {missed[0] * 1e3:+.4f} and "
                           f"vc1 {missed[1] * 1e3:+.4f} mV off after {KICK_RUN * 1e9:g} ns")
            if max(abs(value) for value in missed) < KICK_TOLERANCE:
                return self.kick
            self.kick = (self.kick[0] - missed[0], self.kick[1] - missed[1])
        raise measure.MeasureError(f"the kick on vctrl is not cancelled within "
                                   f"{KICK_TOLERANCE * 1e6:g} uV after {KICK_PASSES} runs")


# Ring and divider model

def model_sharpness(rise):
    """Gain A of fb = vdd/2 (1 + tanh(A sin(2 pi phase))) that gives a 10 to 90% rise time."""
    if not (np.isfinite(rise) and 0 < rise < TREF / 10):
        raise measure.MeasureError(f"fb rise time {rise!r} s is unusable")
    return 2 * math.atanh(0.8) / (2 * math.pi * FREF * rise)


def model_lines(fit, ratio, origin=FB_ORIGIN):
    """Lines of the ring_divider subcircuit, by first word, for a fit of the model."""
    missing = [key for key in ("kvco", "lock_level", "latency", "rise", "capacitance", "leak")
               if key not in fit]
    if missing:
        raise measure.MeasureError(f"the ring and divider model has no {', '.join(missing)}")
    measure.finite(**fit)
    if not (fit["kvco"] > 0 and fit["latency"] > 0 and fit["capacitance"] >= 0):
        raise measure.MeasureError(f"gain {fit['kvco']:g} Hz/V, latency {fit['latency']:g} s or "
                                   f"load {fit['capacitance']:g} F is out of range")
    phase = (f"{2 * math.pi:.12g}*({FREF:.12g}*(time-{origin:.12g})"
             f"+v(delayed)/{int(ratio)})")
    return {
        "Bphase": f"Bphase vss theta i={fit['kvco']:.12g}*(v(vctrl)-{fit['lock_level']:.12g})",
        "Tlatency": f"Tlatency sent vss delayed vss z0=1k td={fit['latency']:.12g}",
        "Cring": f"Cring vctrl vss {fit['capacitance']:.6g}",
        "Iring": f"Iring vctrl vss {fit['leak']:.6g}",
        "Bfb": f"Bfb fb vss v=0.5*v(vdd,vss)*(1+tanh({model_sharpness(fit['rise']):.6g}"
               f"*sin({phase})))",
    }


def converter_rise(folder, vdd):
    """Median 10 to 90% rise time of the converter's output in the block measurement's run of
    the integer code, which loads it as the loop does."""
    runs = sorted(pathlib.Path(folder).glob("transfer_*.dat"))
    if not runs:
        raise measure.MeasureError(f"no converter run in {folder}")
    table = spice.read_table(runs[-1])
    return blocks.rise_time(table["time"], table["v(out)"], 0.1 * vdd, 0.9 * vdd)


def cycle_charge(time, current, edges):
    """Mean over each span between successive edges of the charge that current has carried
    since the first time point."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.shape != current.shape or not np.all(np.isfinite(current)):
        raise measure.MeasureError("the current does not pair up with time or is not finite")
    if edges.size < 2 or edges[0] < time[0] or edges[-1] > time[-1] or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("the edges do not lie in rising order inside the data")
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        samples = np.interp(grid, time, charge)
        means.append(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))
    return np.array(means)


def ring_load(bench, band, level, target, step=LOAD_STEP):
    """The ring's capacitance (F) on vctrl about level (a share of vdd) and the current (A) that
    it draws from vctrl there.

    vctrl starts the ring at level - step and then steps to level + step. The capacitance is
    the change of the charge given to the ring, averaged over the last whole cycle on each
    settled level, over the step, so the ring's kicks on vctrl drop out. The current is the ring
    bench's operating point at the same band and level.
    """
    vdd = bench.vdd
    span = LOAD_PERIODS / (0.9 * target)
    first = 1e-12 * math.ceil(1e12 * (LOAD_START + span))
    stop = 1e-12 * math.ceil(1e12 * (first + blocks.REFINE_SETTLE + span))
    low, high = (level - step) * vdd, (level + step) * vdd
    points = (f"0 {low:.6g} {first:.6g} {low:.6g} {first + blocks.LEVEL_EDGE:.6g} {high:.6g} "
              f"{2 * stop:.6g} {high:.6g}")
    deck = blocks.set_lines(spice.Deck("model_ring"), f"vctrl vctrl 0 pwl({points})\n"
                            + blocks.band_sources(band, vdd))
    deck.replace(".ic", f".ic v(outp)=0 v(outn)={vdd:.6g}")
    time_step = min(blocks.MAX_STEP, 1 / (blocks.STEPS_PER_CYCLE * 1.15 * target))
    table = bench.transient("ring_load", deck, stop, time_step, "v(outp) i(vctrl)")
    time = table["time"]
    edges = measure.crossings(time, table["v(outp)"], vdd / 2, "rise")
    means = []
    for begin, end, vctrl in ((LOAD_START, first, low), (first + blocks.REFINE_SETTLE, stop, high)):
        inside = edges[(edges > begin) & (edges < end)]
        if inside.size < 2:
            raise measure.MeasureError(f"ring load: {inside.size} settled ring edges at "
                                       f"{vctrl * 1e3:.1f} mV, two needed")
        means.append(cycle_charge(time, -table["i(vctrl)"], inside[-2:])[0])
    log = spice.Deck("ring_leak").param(level=level, band=band).run(bench.folder, "ring_leak")
    leak = -spice.read_figures(log, ["i(vctrl)"])["i(vctrl)"]
    capacitance = (means[1] - means[0] - leak * (stop - first)) / (high - low)
    measure.finite(capacitance=capacitance, leak=leak)
    if not capacitance > 0:
        raise measure.MeasureError(f"the ring's vctrl capacitance {capacitance:g} F is not positive")
    return capacitance, leak


def guard_points(rises, falls, stop, rise=GUARD_RISE, fall=GUARD_FALL):
    """PWL points that put breakpoints over the guard windows about each rising and each
    falling edge, up to stop."""
    times = []
    for edges, window in ((rises, rise), (falls, fall)):
        for early, late, spacing in window:
            count = math.ceil((late - early) / spacing - 1e-6)
            times += [edge + early + index * spacing for edge in edges
                      for index in range(count + 1)]
    kept = []
    for time in sorted(time for time in times if 0 < time < stop):
        if not kept or time - kept[-1] > GUARD_MERGE:
            kept.append(time)
    if not kept:
        raise measure.MeasureError(f"no guarded edge before {stop:g} s")
    return "0 0 " + " ".join(f"{time:.9g} {index % 2}" for index, time in enumerate(kept, 1))


class BehaviouralLoop(Loop):
    """The loop with the ring, its buffers, the dividers and the converter replaced by a ring and
    divider model fitted to the block measurements of this corner. The bias, PFD, pump, filter
    and the detector's input gates stay on transistors."""

    deck = BEHAVIOURAL_DECK
    core_name = BEHAVIOURAL_CORE
    ring = None
    settle = BEHAVIOURAL_SETTLE

    def __init__(self, folder, ratio):
        super().__init__(folder, ratio)
        self.step = BEHAVIOURAL_STEP_CAP.get(self.corner, DEFAULT_STEP)
        self.fit = None

    def check_core(self):
        """Stop unless the deck holds the core with the model in the ring's and dividers' place."""
        check_core_deck(behavioural_core(self.core_name), self.deck, name=self.core_name,
                        first="bbpd_inputs")

    def measure_blocks(self):
        """The blocks as Loop measures them, and the model's fit: the ring's gain through the
        lock point, the latency from the ring to fb, fb's rise time and the ring's load on
        vctrl.

        The converter's retiming flip-flop takes divn's edge on the next half-rate edge, so
        divn's delay drops out and the latency is div2's delay and the converter's.
        """
        measured = super().measure_blocks()
        folder = self.folder / "blocks"
        capacitance, leak = ring_load(blocks.Bench(folder), measured["band"],
                                      measured["record"]["level"], self.target)
        latency = measured["values"]["div2_delay"] + measured["converter_delay"]
        self.fit = {"kvco": measured["kvco"], "lock_level": measured["lock_level"],
                    "latency": latency, "rise": converter_rise(folder / "dtc_transfer", self.vdd),
                    "capacitance": capacitance, "leak": leak}
        spice.progress(f"lock: ring and divider model at band {measured['band']}: "
                       f"{self.fit['kvco'] / 1e9:.4f} GHz/V through "
                       f"{self.fit['lock_level'] * 1e3:.3f} mV, latency {latency * 1e12:.1f} ps, "
                       f"fb rise {self.fit['rise'] * 1e12:.1f} ps, vctrl load "
                       f"{capacitance * 1e15:.1f} fF ({capacitance / self.filter_parts['c2']:.1%} "
                       f"of C2) and {leak * 1e9:+.3f} nA")
        return dict(measured, fit=self.fit)

    def core_deck(self, name, band, trim, vctrl, stop, ref_start=None, enable_time=None,
                  vectors="v(fb)", segmented=False):
        """The loop with the model, as Loop.core_deck, and the guard windows about the
        reference edges and fb's edges at zero phase, between which fb moves as the loop
        settles."""
        deck = super().core_deck(name, band, trim, vctrl, stop, ref_start, enable_time, vectors,
                                 segmented)
        cycles = int(stop / TREF) + 1
        rises = [FB_ORIGIN + index * TREF for index in range(cycles)]
        if ref_start is not None:
            rises = [edge for edge in rises if edge < ref_start + GUARD_PULL_IN * TREF]
            rises += [ref_start + index * TREF for index in range(cycles)]
        falls = [edge + TREF / 2 for edge in rises]
        deck.replace("vguard", f"vguard guard 0 pwl({guard_points(rises, falls, stop)})")
        return deck

    def set_controls(self, deck, band, trim):
        """Trim sources and the model's fit."""
        if self.fit is None:
            raise measure.MeasureError("the ring and divider model has not been fitted")
        for bit in range(4, -1, -1):
            deck.replace(f"v_trim{bit}", f"v_trim{bit} trim{bit} 0 {(trim >> bit & 1) * self.vdd}")
        for key, line in model_lines(self.fit, self.ratio).items():
            deck.replace(key, line)

    def start_levels(self, band, trim, vctrl):
        levels = [f"v(vdd)={self.vdd}", f"v(bias_en)={self.vdd}"]
        levels += [f"v(trim{bit})={(trim >> bit & 1) * self.vdd}" for bit in range(5)]
        return (f".ic {' '.join(levels)}\n"
                f".ic v(xcore.vctrl)={vctrl:.6f} v(xcore.vc1)={vctrl:.6f} "
                f"v(xcore.{MODEL_INSTANCE}.theta)=0")

    def phase_origin(self):
        """The model's phase reaches fb after the latency."""
        return self.fit["latency"]

    def start_up(self, band, trim, vctrl):
        """The model has no ring or chain nodes, and its start-up settles within
        BEHAVIOURAL_SETTLE, so the start state stays the bias's alone."""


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


def closed_loop_timing(preset, error):
    """First reference edge and the rise of pfd_en for a run with this starting error."""
    first_fb = preset["first_fb"]
    ref_start = first_fb - error
    return ref_start, min(ref_start, first_fb) - ENABLE_LEAD


def run_closed_loop(loop, preset, error, cycles, vectors, name="lock"):
    """The loop closed by pfd_en from the preset with a starting phase error, for a set number
    of cycles; returns its table and the first reference edge."""
    ref_start, enable_time = closed_loop_timing(preset, error)
    stop = float(f"{ref_start + cycles * TREF + 0.6 * TREF:.6g}")
    spice.progress(f"lock: first fb edge near {preset['first_fb'] * 1e9:.4f} ns, "
                   f"run to {stop * 1e9:.1f} ns")
    loop.core_deck(name, preset["band"], preset["trim"], preset["vctrl"], stop, ref_start,
                   enable_time, vectors).run(loop.folder, name)
    return spice.read_table(loop.folder / f"{name}.dat", stop), ref_start


def phase_trajectory(table, ref_start, vdd):
    """Reference edges and the phase error of each, from the first reference edge on."""
    time = table[next(iter(table))]
    ref_edges = measure.crossings(time, table["v(ref)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > ref_start - 0.1 * TREF]
    fb_edges = measure.crossings(time, table["v(fb)"], vdd / 2, "rise")
    return ref_edges, measure.phase_errors(ref_edges, fb_edges)


def run_until_settled(loop, preset, error, vectors, name="lock", first=FIRST_SEGMENT,
                      segment=SEGMENT, cap=CYCLE_CAP):
    """The loop closed from the preset, run in segments of reference cycles until the phase
    error has settled with its margin; returns the table, the first reference edge and the
    cycles run."""
    ref_start, enable_time = closed_loop_timing(preset, error)
    end = float(f"{ref_start + cap * TREF + 0.6 * TREF:.6g}")
    deck = loop.core_deck(name, preset["band"], preset["trim"], preset["vctrl"], end, ref_start,
                          enable_time, vectors, segmented=True)
    spice.progress(f"lock: first fb edge near {preset['first_fb'] * 1e9:.4f} ns, "
                   f"segments of {segment} cycles from {first} up to {cap}")
    session = spice.Session(deck.text(), loop.folder, name)
    try:
        cycles = first
        while cycles is not None:
            stop = float(f"{ref_start + cycles * TREF + 0.6 * TREF:.6g}")
            session.run_to(stop)
            edges = session.write(f"{name}_edges.dat", "v(ref) v(fb)", stop)
            _, errors = phase_trajectory(edges, ref_start, loop.vdd)
            errors = errors[:cycles + 1]
            spice.progress(f"  after {cycles} cycles: {errors[-1] * 1e12:+.3f} ps, settling "
                           f"margin {settle_margin(errors)} cycles")
            run, cycles = cycles, next_segment(errors, cycles, first, segment, cap)
        table = session.write(f"{name}.dat", vectors, stop)
    finally:
        session.close()
    return table, ref_start, run


def lock_results(loop, preset, table, ref_start, cycles):
    """Phase errors, lock figures and the block timings from the closed-loop run."""
    time = table[next(iter(table))]
    half = loop.vdd / 2
    ref_edges, errors = phase_trajectory(table, ref_start, loop.vdd)
    if ref_edges.size < cycles + 1:
        raise measure.MeasureError(f"{ref_edges.size} reference edges, {cycles + 1} expected")
    ref_edges, errors = ref_edges[:cycles + 1], errors[:cycles + 1]
    fb_edges = measure.crossings(time, table["v(fb)"], half, "rise")
    # The behavioural divider counts by construction, so a loop without the ring's output has
    # no count. Bench cycles counts the ring's cycles on transistors.
    miscount = None
    if loop.ring:
        ring_edges = measure.crossings(time, table[loop.ring], half, "rise")
        miscount = measure.count_error(ring_edges, fb_edges[fb_edges <= ref_edges[-1] + TREF / 2],
                                       loop.ratio)
    ripple, spur = loop_spur(time, table["v(xcore.vctrl)"], ref_edges, preset["gain"])
    tail = (time >= ref_edges[-LAST_CYCLES]) & (time <= ref_edges[-1])
    start = ref_edges[-LAST_CYCLES] - TREF / 4
    results = {
        "errors": errors,
        "reset": reset_pulse(time, table["v(xcore.up)"], table["v(xcore.dn)"], half, start),
        "drift": measure.drift(errors),
        "miscount": miscount,
        "vctrl_final": float(np.mean(table["v(xcore.vctrl)"][tail])),
        "pull_in": pull_in(errors), "margin": settle_margin(errors),
        "stop": ref_edges[-1] - ref_edges[0],
        "ripple": ripple, "spur": spur,
    }
    measure.finite(drift=results["drift"], initial=errors[0], vctrl=results["vctrl_final"],
                   reset=results["reset"])
    for index in range(0, errors.size, 5):
        spice.progress(f"  cycle {index:3d}  {errors[index] * 1e12:8.3f} ps")
    return results


def model_simulator(loop, preset, measured, start, count):
    """simulate(gain): the model's phase errors from the run's initial state, its pump scaled by
    gain, with the blocks as measured.

    The model's ring runs at the open-loop run's frequency at that run's vctrl, with the local
    gain of the block measurement, so that both loops start with the same frequency error.
    With the converter's delay at the integer code among the blocks, the converter sits in the
    model's fb path as in the transistors': flip-flop A and that delay. The phase-step
    testbench places divn's edge, so the model's start is moved by the converter's lag and then
    by what its first fb edge still misses.
    """
    folder = spice.prepare(loop.folder / "model")
    line = model_band(preset["open_frequency"], preset["open_vctrl"], measured["kvco"], loop.vdd)
    converter = measured.get("converter_delay")
    lag = 0.0
    if converter is not None:
        lag = 2 / loop.target - measured["values"]["divn_delay"] + converter
        spice.progress(f"lock: model with the converter, fb {lag * 1e12:.1f} ps after divn's edge")
    runs = []
    aim = {"error": start - lag}

    def run(gain):
        values, codes = scaled_pump(measured["values"], measured["codes"], gain)
        path = rnm.write_params(folder / f"params_{len(runs):02d}.txt", values,
                                {preset["band"]: line}, codes, converter)
        runs.append(gain)
        return rnm.phase_step(folder, path, loop.ratio, preset["band"], preset["trim"],
                              preset["release"], preset["release"], aim["error"], count)

    def simulate(gain):
        errors = run(gain)
        if len(runs) == 1 and abs(errors[0] - start) > FIRST_EDGE_TOLERANCE:
            aim["error"] += start - errors[0]
            errors = run(gain)
            spice.progress(f"lock: model start moved by {(aim['error'] - start + lag) * 1e12:+.3f} "
                           f"ps, first fb edge {(errors[0] - start) * 1e12:+.3f} ps off the "
                           "transistors'")
        return errors

    return simulate, runs


def compare_model(loop, preset, measured, errors):
    """The model from the block measurements, run from the transistor run's initial state, and
    the loop-gain factor that fits it to the transistors."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < LAST_CYCLES + 1 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("the measured trajectory is missing or not finite")
    simulate, runs = model_simulator(loop, preset, measured, errors[0], errors.size)
    model = simulate(1.0)
    gain, offset, residual = fit_gain(errors, simulate)
    total, trajectory = agreement(errors, model, gain)
    spice.progress(f"lock: model at the measured gain differs by {trajectory:.2f}% of the largest "
                   f"error; least squares gives gain {gain:.4f}, offset {offset * 1e12:+.3f} ps, "
                   f"rms residual {residual * 1e12:.3f} ps over {len(runs)} model runs")
    return {"model": model, "gain": gain, "offset": offset, "residual": residual,
            "trajectory_pct": trajectory, "error_pct": total,
            "lock_offset": measured["lock_level"] - preset["lock_point"]}


def add_offset_option(parser):
    parser.add_argument("--preset-offset", type=float, default=0.0,
                        help="volts added to the preset vctrl that the bench finds (default 0)")


def check_offset(offset):
    if not np.isfinite(offset):
        raise measure.MeasureError(f"preset offset {offset} is not a number of volts")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ratio", type=int, default=20, help="division ratio N")
    parser.add_argument("--cap", type=int, default=CYCLE_CAP,
                        help=f"reference cycles after the step at most (default {CYCLE_CAP})")
    parser.add_argument("--error", type=float, default=50e-12,
                        help="starting phase error, s; its sign follows the corner")
    add_offset_option(parser)
    parser.add_argument("--behavioural", action="store_true",
                        help="run the settling run with the ring and dividers replaced by a "
                             "model fitted at this corner")
    parser.add_argument("--core-netlist", action="store_true",
                        help=f"print the reduced core that {CORE_DECK}.sp holds, or with "
                             f"--behavioural the one that {BEHAVIOURAL_DECK}.sp holds, and stop")
    args = parser.parse_args()
    if args.core_netlist:
        print(behavioural_core() if args.behavioural else reduced_core()[0], end="")
        return
    check_offset(args.preset_offset)
    if args.cap < FIRST_SEGMENT:
        raise measure.MeasureError(f"a cap of {args.cap} cycles is under the first segment")

    folder = spice.workdir()
    loop = (BehaviouralLoop if args.behavioural else Loop)(folder, args.ratio)
    error = ERROR_SIGN.get(loop.corner, 1) * abs(args.error)
    spice.progress(f"lock: corner {loop.corner or '?'}, N = {args.ratio}, "
                   f"{loop.target / 1e9:.3f} GHz, step {loop.step * 1e12:g} ps, "
                   f"starting error {error * 1e12:+.0f} ps")
    if args.behavioural:
        spice.progress("lock: the settling run uses a behavioural ring and dividers fitted to the "
                       "block measurements at this corner, with the PFD, pump, bias, filter and "
                       "the detector's input gates on transistors; bench cycles shows the ring "
                       "cycle count and the correction's sign on transistors")
    else:
        spice.progress(f"lock: cal_counter's {loop.stage_devices} bit-stage transistors are left "
                       f"out of the decks; its clock gate ({loop.gate_devices} transistors) stays "
                       "on the half-rate net")
        spice.progress("lock: the converter's code register is left out of the decks, its "
                       "switches held at code 32 (the integer mode's fixed code) by the core's "
                       "code inputs, and the detector, whose output the integer mode does not "
                       "read, is cut down to its input gates on ref and fb")

    # blocks, then the preset band, trim and vctrl
    measured = loop.measure_blocks()
    blocks_cpu = spice.cpu_seconds()
    preset = loop.find_preset(measured, args.preset_offset)
    preset_cpu = spice.cpu_seconds() - blocks_cpu

    # closed loop until settled
    vectors = " ".join(filter(None, ["v(ref) v(fb)", loop.ring,
                                     "v(xcore.vctrl) v(xcore.up) v(xcore.dn)"]))
    table, ref_start, cycles = run_until_settled(loop, preset, error, vectors, cap=args.cap)
    results = lock_results(loop, preset, table, ref_start, cycles)
    errors = results["errors"]

    # model from the same initial state
    comparison = compare_model(loop, preset, measured, errors)

    spice.report("drift_ps", results["drift"] * 1e12)
    if results["miscount"] is not None:
        print(f"count_error = {results['miscount']}")
    spice.report("pull_in_pct", 100 * results["pull_in"])
    print(f"settle_margin_cycles = {results['margin']}")
    print(f"cycles_run = {cycles}")
    # The preset is judged where it stands as the loop closes, the initial value plus what the
    # open-loop run saw vctrl settle by after the start-up, so the initial value is printed apart.
    spice.report("preset_offset_mv", abs(results["vctrl_final"] - preset["release"]) * 1e3)
    spice.report("initial_vctrl_offset_mv", abs(results["vctrl_final"] - preset["vctrl"]) * 1e3)
    spice.report("model_error_pct", comparison["error_pct"])
    spice.report("trajectory_error_pct", comparison["trajectory_pct"])
    spice.report("model_gain", comparison["gain"])
    spice.report("static_offset_ps", comparison["offset"] * 1e12)
    spice.report("fit_residual_ps", comparison["residual"] * 1e12)
    spice.report("model_lock_offset_mv", comparison["lock_offset"] * 1e3)
    spice.report("sweep_level_offset_mv", (measured["sweep_level"] - measured["lock_level"]) * 1e3)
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
    spice.report("icp_up_ua", measured["codes"][preset["trim"]][0] * 1e6)
    spice.report("icp_dn_ua", measured["codes"][preset["trim"]][1] * 1e6)
    spice.report("reset_pulse_ps", results["reset"] * 1e12)
    spice.report("loop_ripple_mv", results["ripple"] * 1e3)
    spice.report("loop_spur_dbc", results["spur"])
    print("counter_stages = 0")
    if args.behavioural:
        fit = measured["fit"]
        spice.report("model_latency_ps", fit["latency"] * 1e12)
        spice.report("model_fb_rise_ps", fit["rise"] * 1e12)
        spice.report("ring_vctrl_load_ff", fit["capacitance"] * 1e15)
        spice.report("ring_vctrl_leak_na", fit["leak"] * 1e9)
    spice.report("step_ps", loop.step * 1e12)
    spice.report("blocks_cpu_s", blocks_cpu)
    spice.report("preset_cpu_s", preset_cpu)
    spice.report("cpu_s", spice.cpu_seconds())
    judge_lock(errors)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, rnm.ModelError) as error:
        print(f"lock: {error}", file=sys.stderr)
        sys.exit(1)
