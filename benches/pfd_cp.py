"""PFD and charge pump bench."""

import math
import os
import pathlib
import re
import sys

import numpy as np

import measure
import spice
from measure import MeasureError
from spice import SimulationError

PERIOD = 4e-9
EDGE = 20e-12
FIRST_EDGE = 1e-9
WINDOW = (0.36, 0.50, 0.64)
MATCH_CODES = (4, 11, 31)
MATCH_FLOOR = 4
TRIM_CODES = (1, 4, 5, 8, 11, 16, 22, 31)
STATIC_CODES = (1, 11, 31)
FILTER_R = 8e3
SETTLE_TOLERANCE = 1e-3
SETTLE_CYCLES = 40
SPUR_CYCLES = 4
SLOPE_CHARGE = 20e-18
RELEASE_CODES = (1, 11, 31)
RELEASE_ENDS = (0.36, 0.64)
RELEASE_LEAD = 0.5e-9
RELEASE_CYCLES = 8

# Charge tolerance far below the default, because node charges here are near 1e-16 C
# and the default stalls the time step just after the first clock edge.
OPTIONS = ".options method=trap chgtol=1e-17"
OP_FAILED = "operating point could not be simulated"


# Measurements

def net_charge(time, current, start, stop):
    """Charge carried by current between start and stop."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasureError("current holds a non-finite sample")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the data")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def overlap(time, up, down, level):
    """Time that up and down spend both above level, for one pulse each."""
    up_rise = measure.crossings(time, up, level, "rise")
    up_fall = measure.crossings(time, up, level, "fall")
    down_rise = measure.crossings(time, down, level, "rise")
    down_fall = measure.crossings(time, down, level, "fall")
    for name, edges in (("up rise", up_rise), ("up fall", up_fall),
                        ("dn rise", down_rise), ("dn fall", down_fall)):
        if edges.size != 1:
            raise MeasureError(f"{edges.size} {name} edges, one expected")
    if up_fall[0] < up_rise[0] or down_fall[0] < down_rise[0]:
        raise MeasureError("a pulse falls before it rises")
    return float(min(up_fall[0], down_fall[0]) - max(up_rise[0], down_rise[0]))


def fourier_amplitude(time, value, frequency, start, cycles):
    """Amplitude of the component at frequency over whole cycles, trend removed."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds a non-finite sample")
    stop = start + cycles / frequency
    if cycles < 1 or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"{cycles} cycles from {start:g} s do not fit the data")
    points = 400 * cycles
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    samples = np.interp(grid, time, value)

    # take the drift from the cycle means, which a periodic ripple leaves alone
    if cycles > 1:
        means = samples.reshape(cycles, -1).mean(axis=1)
        slope = (means[-1] - means[0]) * frequency / (cycles - 1)
        samples = samples - slope * (grid - start)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    return float(2 * abs(np.mean(samples * phasor)))


def spur_dbc(kvco, ripple, reference):
    """Reference spur from the ripple amplitude on vctrl and the oscillator gain."""
    if kvco <= 0 or ripple <= 0 or reference <= 0:
        raise MeasureError("gain, ripple and reference must be positive")
    return 20 * math.log10(kvco * ripple / (2 * reference))


def mismatch_pct(up, down):
    """Largest UP and DN difference as a share of their mean."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.shape != down.shape or up.size == 0:
        raise MeasureError("UP and DN currents must pair up")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError("a pump current is not positive")
    return float(np.max(200 * np.abs(up - down) / (up + down)))


def line_root(function, first, first_value, second, tolerance, limit=8):
    """Root of a nearly linear, slightly noisy function, from a straight-line fit.

    Each new argument is the root of a least-squares line through every call so far, and the
    search stops once that root lies within tolerance of the last argument. first_value is
    function(first), already known. Returns (root, calls, slope of the line).
    """
    arguments = [first]
    values = [first_value]
    argument = second
    calls = 0
    while True:
        if calls >= limit:
            raise MeasureError(f"no root within {tolerance:g} after {limit} calls")
        value = function(argument)
        calls += 1
        arguments.append(argument)
        values.append(value)
        if not np.all(np.isfinite(values)):
            raise MeasureError("the function gave a non-finite value")
        if len(set(arguments)) < 2:
            raise MeasureError("the fit needs two different arguments")
        slope, intercept = np.polyfit(arguments, values, 1)
        if slope == 0:
            raise MeasureError("the fitted line is flat")
        root = -intercept / slope
        if abs(root - argument) <= tolerance:
            return float(root), calls, float(slope)
        argument = root


def settle_cycles(time, traces, finals, tolerance, step_time, period):
    """Whole periods after step_time until every trace stays within tolerance of its final."""
    time = np.asarray(time, dtype=float)
    last = step_time
    for trace, final in zip(traces, finals):
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time.shape:
            raise MeasureError("trace and time differ in length")
        outside = np.nonzero(np.abs(trace - final) > tolerance)[0]
        if outside.size and outside[-1] == time.size - 1:
            raise MeasureError("a trace has not settled by the end of the run")
        if outside.size:
            last = max(last, time[outside[-1] + 1])
    return int(math.ceil((last - step_time) / period - 1e-9))


def release_kick(time, value, release, period, cycles):
    """Largest movement of value from its level at release over the next whole cycles."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    stop = release + cycles * period
    if cycles < 1 or period <= 0 or release <= time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"{cycles} cycles after {release:g} s do not fit the data")
    level = np.interp(release, time, value)
    inside = (time > release) & (time <= stop)
    if not np.any(inside):
        raise MeasureError("no samples after release")
    return float(np.max(np.abs(value[inside] - level)))


def raw_points(text):
    """Every point of an ngspice ASCII raw file, as dictionaries from vector name to value."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError("raw file header is incomplete") from error
    names = []
    for line in lines[first:first + count]:
        fields = line.split()
        if len(fields) < 2 or not fields[0].isdigit() or int(fields[0]) != len(names):
            raise MeasureError(f"unparsed variable line: {line!r}")
        names.append(fields[1])
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise MeasureError(f"raw file holds {len(numbers)} numbers, {points * (count + 1)} expected")
    table = []
    for point in range(points):
        chunk = numbers[point * (count + 1):(point + 1) * (count + 1)]
        if int(chunk[0]) != point:
            raise MeasureError(f"raw point {chunk[0]} out of order")
        try:
            values = [float(number) for number in chunk[1:]]
        except ValueError as error:
            raise MeasureError(f"unparsed value in raw point {point}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"raw point {point} holds a non-finite value")
        table.append(dict(zip(names, values)))
    return table


def nodeset_lines(point):
    """.nodeset lines from the node voltages of one raw point."""
    lines = [f".nodeset {name}={value:.10g}" for name, value in point.items()
             if name.startswith("v(") and name != "v(v-sweep)"]
    if not lines:
        raise MeasureError("no node voltages")
    return "\n".join(lines) + "\n"


def pump_nodes(point):
    """The pump's own node voltages of one raw point, without the preset switch and its driver.

    Those seed a release deck from the event deck's sweep, which holds preset low.
    """
    nodes = {name: value for name, value in point.items()
             if re.match(r"v\((n\.)?xcp\.", name) and "preset" not in name}
    if not nodes:
        raise MeasureError("no pump node voltages")
    return nodes


def cell_has_devices(netlist, cell):
    """True when the named subcircuit in a netlist holds a transistor or another instance."""
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"subcircuit {cell} is not in the netlist")
    body = match.group(0).splitlines()[1:-1]
    return any(line.strip()[:1].lower() in ("n", "x", "m") for line in body)


# Decks

def set_lines(deck, text):
    """Write each line of text over the deck's line of the same first word.

    Sweep values go in as plain numbers, because ngspice rounds a brace value one step off
    the number written, and the static phase search follows such steps.
    """
    for line in text.splitlines():
        deck.replace(line.split()[0], line)
    return deck


def trim_sources(code, vdd):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {vdd if code >> bit & 1 else 0}"
                     for bit in range(5))


def vset_taps(fraction, vdd):
    """Static vsel sources that put vset at a fraction of vdd."""
    codes = {0.50: (0, 0), 0.36: (0, 1), 0.64: (1, 0)}
    if fraction not in codes:
        raise SimulationError(f"vset has no tap at {fraction} vdd")
    high, low = codes[fraction]
    return f"vsel1 vsel1 0 {high * vdd}\nvsel0 vsel0 0 {low * vdd}"


def window_sweep(vdd):
    """The dc line that sweeps vctrl over the window, ending on its last point."""
    low = WINDOW[0] * vdd
    step = (WINDOW[1] - WINDOW[0]) * vdd
    if any(abs(fraction * vdd - low - index * step) > 1e-9 for index, fraction in enumerate(WINDOW)):
        raise SimulationError("the window points are not evenly spaced for one sweep")
    return f"dc vctrl {low:.6g} {low + (len(WINDOW) - 1 + 1e-3) * step:.6g} {step:.6g}"


def op_failed(folder, name):
    log = pathlib.Path(folder) / f"{name}.log"
    return log.is_file() and OP_FAILED in log.read_text()


def simulate(deck, folder, name, seeds=None):
    """Run a deck, again with noopiter and then with seeds where its operating point fails.

    seeds is .nodeset text from a converged operating point of a neighbouring deck.
    """
    try:
        return deck.run(folder, name)
    except SimulationError:
        if not op_failed(folder, name):
            raise

    # At ss and -40 C some decks find no operating point by any method and end at NaN, yet
    # converge when noopiter skips the plain Newton start. That start fails at other points.
    if OPTIONS not in deck.lines:
        raise SimulationError(f"{name}: the deck has no options line to rerun it with")
    spice.progress(f"pfd_cp: {name} found no operating point, rerunning it with noopiter")
    try:
        return deck.replace(".options", OPTIONS + " noopiter").run(folder, f"{name}_noopiter")
    except SimulationError:
        if not seeds or not op_failed(folder, f"{name}_noopiter"):
            raise

    # At ss and -40 C the release deck at code 1 and the window top fails both ways, yet
    # converges from the plain Newton start once the pump's nodes are seeded.
    spice.progress(f"pfd_cp: {name} found no operating point with noopiter, rerunning it seeded")
    return deck.replace(".options", OPTIONS + "\n" + seeds.rstrip("\n")).run(folder, f"{name}_seeded")


# Pump currents and leakage

def dc_currents(folder, vdd, rscale):
    """UP and DN currents and idle leakage with vctrl held by a source."""
    codes = sorted(set(TRIM_CODES + MATCH_CODES + STATIC_CODES))

    # Sweep vctrl over the window for each code and switch state. Each start falls back to
    # gmin stepping, so one start serves the three window points.
    deck = spice.Deck("pfd_cp_currents")
    deck.replace("compose", f"compose settings values {vdd} " + " ".join(map(str, codes)))
    deck.replace("dc", window_sweep(vdd))
    log = simulate(deck, folder, "currents")
    names = []
    for code in codes:
        for state in ("up", "dn", "idle"):
            for index in range(len(WINDOW)):
                names += [f"i_{state}_{code}_{index}", f"v_i_{state}_{code}_{index}"]
    values = spice.read_figures(log, names)
    for name in names:
        if name.startswith("v_"):
            index = int(name.rsplit("_", 1)[1])
            if abs(values[name] - WINDOW[index] * vdd) > 1e-6:
                raise MeasureError(f"{name} swept to {values[name]:g} V, not {WINDOW[index] * vdd:g} V")

    # current into vctrl is positive for UP
    def current(state, code, index):
        sign = 1 if state == "up" else -1
        return sign * values[f"i_{state}_{code}_{index}"]

    pairs = [(code, index) for code in codes for index in range(len(WINDOW))]
    up = {pair: current("up", *pair) for pair in pairs}
    down = {pair: current("dn", *pair) for pair in pairs}
    ends = (0, len(WINDOW) - 1)
    leakage = max(abs(values[f"i_idle_{c}_{i}"]) for c in codes for i in ends)
    middle = WINDOW.index(0.50)
    lsb = (up[(31, middle)] - up[(1, middle)]) / 30
    code11 = 0.5 * (up[(11, middle)] + down[(11, middle)])
    matched = [pair for pair in pairs if pair[0] >= MATCH_FLOOR]
    mismatch = mismatch_pct([up[pair] for pair in matched], [down[pair] for pair in matched])
    measure.finite(lsb=lsb, code11=code11, mismatch=mismatch, leakage=leakage)
    return {"lsb": lsb, "code11": code11, "icp_r_vdd": code11 * FILTER_R * rscale / vdd,
            "mismatch": mismatch, "leakage": leakage, "up": up, "down": down}


# Static phase and reset pulse

def event_deck(name, vdd, code, fraction, offset):
    """A pump event deck at one code, vctrl level and fb offset."""
    width = PERIOD / 2 - EDGE
    fb = (f"vfbsrc fbsrc 0 pulse(0 {{vdd}} {FIRST_EDGE + offset:.6e} {EDGE:g} {EDGE:g} "
          f"{width:.6e} {PERIOD:g} 1)")
    return set_lines(spice.Deck(name), "\n".join(
        [trim_sources(code, vdd), fb, f"vctrl vctrl 0 {fraction * vdd:.6g}"]))


def pump_event(folder, vdd, code, fraction, offset, name, nodes):
    """Net charge into vctrl over one reference period, and the up and dn overlap."""
    stop = FIRST_EDGE + PERIOD
    deck = event_deck("pfd_cp_event", vdd, code, fraction, offset)
    deck.replace(".nodeset", nodes.rstrip("\n"))
    deck.replace("wrdata", f"wrdata {name}.dat i(vctrl) v(up) v(dn)")
    simulate(deck, folder, name)
    table = spice.read_table(folder / f"{name}.dat", stop + 0.5e-9)
    time = table["time"]
    charge = net_charge(time, table["i(vctrl)"], FIRST_EDGE - 0.5e-9, stop - 0.5e-9)
    both = overlap(time, table["v(up)"], table["v(dn)"], vdd / 2)
    return charge, both


def window_points(folder, vdd, code):
    """Operating points of the pump event deck at each window point of one code, for seeds.

    A lone operating point of this deck falls back to gmin stepping, which costs as much as
    the transient after it. A vctrl sweep over the window pays for that once, and the seeded
    runs then start in a few iterations.
    """
    name = f"static_{code}_op"
    deck = event_deck("pfd_cp_event_op", vdd, code, 0.5, 0.0)
    deck.replace("dc", window_sweep(vdd)).replace("write", f"write {name}.raw")
    simulate(deck, folder, name)
    path = folder / f"{name}.raw"
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    points = raw_points(path.read_text())
    if len(points) != len(WINDOW):
        raise MeasureError(f"{name}: {len(points)} sweep points, {len(WINDOW)} expected")
    for point, fraction in zip(points, WINDOW):
        if abs(point.get("v(vctrl)", math.nan) - fraction * vdd) > 1e-6:
            raise MeasureError(f"{name}: a sweep point is not at vctrl {fraction} vdd")
    return points


def static_offset(folder, vdd, code, fraction, current, nodes, gain=1.0):
    """ref to fb offset that gives zero net charge, and the up and dn overlap at zero offset.

    gain is the expected ratio of the charge slope to the DC pump current, from an earlier
    point at the same code. Returns the offset, the overlap and the measured ratio.
    """
    tag = f"static_{code}_{int(fraction * 100)}"
    calls = {"count": 0}

    def run(offset):
        calls["count"] += 1
        return pump_event(folder, vdd, code, fraction, offset, f"{tag}_{calls['count']}", nodes)

    def charge(offset):
        return run(offset)[0]

    # step from the zero-offset charge, far enough that the slope stands above the charge noise
    start, both = run(0.0)
    guess = -start / (current * gain)
    guess = math.copysign(max(abs(guess), SLOPE_CHARGE / current), guess)

    # Judge the slope only where the offset should also move at least SLOPE_CHARGE, because
    # near a small root at code 1 the charge noise of a few aC decides it. The first step
    # always moves that much, so a pump with the wrong slope still fails there.
    def checked(offset):
        value = charge(offset)
        slope = (value - start) / offset
        judged = abs(offset) > 0.5e-12 and abs(offset) * current >= SLOPE_CHARGE * (1 - 1e-6)
        if judged and not 0.5 * current < slope < 2 * current:
            raise MeasureError(f"charge slope {slope * 1e6:.2f} uA at code {code} is not the "
                               f"pump current {current * 1e6:.2f} uA")
        return value

    offset, _, slope = line_root(checked, 0.0, start, guess, 0.25e-12)
    return offset, both, slope / current


# Spur

def ring_gain(folder, vdd, cscale):
    """Oscillator gain of band 0 over the middle half of the control window."""
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if not cell_has_devices(netlist, "ring_vco"):
        raise SimulationError("ring_vco holds no devices yet, so the spur has no oscillator gain")
    low = WINDOW[0] + 0.25 * (WINDOW[-1] - WINDOW[0])
    high = WINDOW[-1] - 0.25 * (WINDOW[-1] - WINDOW[0])
    frequencies = []
    for index, fraction in enumerate((low, high)):
        name = f"ring_{index}"
        stop = 3e-9
        deck = set_lines(spice.Deck("pfd_cp_ring"), f"vctrl vctrl 0 {fraction * vdd:.6g}")
        deck.replace(".ic", f".ic v(outp)=0 v(outn)={vdd:.6g}")
        deck.replace("wrdata", f"wrdata {name}.dat v(outp)")
        deck.run(folder, name)
        table = spice.read_table(folder / f"{name}.dat", stop)
        frequencies.append(measure.frequency(table["time"], table["v(outp)"], vdd / 2, start=1e-9))
    return (frequencies[1] - frequencies[0]) / ((high - low) * vdd)


# Release from preset

def release_run(folder, vdd, code, fraction, point):
    """vctrl after preset falls and pfd_en rises on one edge, with ref and fb aligned.

    point is the event deck's operating point at the same code and vctrl, which seeds the
    pump's nodes where the deck finds no operating point of its own.

    Returns the largest movement of vctrl over the next reference cycles, its net movement,
    and the ripple and supply power over the last of those cycles.
    """
    release = FIRST_EDGE + PERIOD - RELEASE_LEAD
    stop = release + RELEASE_CYCLES * PERIOD
    name = f"release_{code}_{int(fraction * 100)}"
    deck = set_lines(spice.Deck("pfd_cp_release"),
                     vset_taps(fraction, vdd) + "\n" + trim_sources(code, vdd))
    deck.replace("wrdata", f"wrdata {name}.dat v(vctrl) v(vc1) i(vsupply)")
    simulate(deck, folder, name, nodeset_lines(pump_nodes(point)))
    table = spice.read_table(folder / f"{name}.dat", stop)
    time = table["time"]
    kick = release_kick(time, table["v(vctrl)"], release, PERIOD, RELEASE_CYCLES)
    drift = np.interp(stop, time, table["v(vctrl)"]) - np.interp(release, time, table["v(vctrl)"])

    # ripple and power over the last cycles
    start = stop - SPUR_CYCLES * PERIOD
    amplitude = fourier_amplitude(time, table["v(vctrl)"], 1 / PERIOD, start, SPUR_CYCLES)
    power = -vdd * net_charge(time, table["i(vsupply)"], start, stop) / (stop - start)
    return {"kick": kick, "drift": drift, "ripple": amplitude, "power": power}


# Preset settling

def preset_settle(folder, vdd):
    """Reference cycles for vc1 and vctrl to settle after vset steps from 0.36 to 0.64 vdd."""
    step = PERIOD
    stop = step + SETTLE_CYCLES * PERIOD
    held = f"vpreset preset 0 {1 * vdd}\n" + trim_sources(11, vdd)
    final = set_lines(spice.Deck("pfd_cp_preset_final"), vset_taps(0.64, vdd) + "\n" + held)
    log = simulate(final, folder, "preset_final")
    finals = spice.read_figures(log, ["vc1_final", "vctrl_final"])

    # start settled on the low tap, then step vsel
    deck = set_lines(spice.Deck("pfd_cp_preset"), held)
    deck.replace("wrdata", "wrdata preset.dat v(vc1) v(vctrl)")
    simulate(deck, folder, "preset")
    table = spice.read_table(folder / "preset.dat", stop)
    return settle_cycles(table["time"], [table["v(vc1)"], table["v(vctrl)"]],
                         [finals["vc1_final"], finals["vctrl_final"]],
                         SETTLE_TOLERANCE, step + EDGE, PERIOD)


# Bias start-up

def bias_start(folder, vdd):
    """1 when the bias reaches its operating point from a DC start and from a supply ramp."""
    trims = trim_sources(11, vdd)
    deck = set_lines(spice.Deck("pfd_cp_bias_dc"), f"vpreset preset 0 {0 * vdd}\n" + trims)
    log = simulate(deck, folder, "bias_dc")
    dc = spice.read_figures(log, ["nbias_dc", "sense_dc", "tap_dc"])
    dc_ok = abs(dc["sense_dc"] - dc["tap_dc"]) < 0.01 * vdd and dc["nbias_dc"] > 0.2 * vdd

    # every node starts at 0 V and the supplies and en ramp up together
    ramp = 20e-9
    stop = 100e-9
    ramped = re.sub(r"^(vtrim\d trim\d 0) ([0-9.]+)$",
                    lambda m: f"{m.group(1)} pwl(0 0 {ramp:g} {m.group(2)})" if float(m.group(2)) else m.group(0),
                    trims, flags=re.M)
    deck = set_lines(spice.Deck("pfd_cp_bias_ramp"), f"vpreset preset 0 {0 * vdd}\n" + ramped)
    deck.replace("wrdata", "wrdata bias_ramp.dat v(nbias)")
    deck.run(folder, "bias_ramp")
    table = spice.read_table(folder / "bias_ramp.dat", stop)
    ramp_ok = abs(table["v(nbias)"][-1] - dc["nbias_dc"]) < 2e-3
    spice.progress(f"bias: nbias {dc['nbias_dc']:.4f} V from DC, "
                   f"{table['v(nbias)'][-1]:.4f} V after the ramp")
    return int(dc_ok and ramp_ok)


def main():
    folder = spice.workdir()
    spice.write_corner(folder)
    vdd = spice.corner_value("vdd")
    rscale = spice.corner_value("rscale")
    cscale = spice.corner_value("cscale")
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    spice.progress(f"pfd_cp {corner}: pump currents")
    currents = dc_currents(folder, vdd, rscale)
    middle = WINDOW.index(0.50)
    for code in TRIM_CODES:
        spice.progress(f"pump current, code {code:2d}, vctrl 0.50 vdd: "
                       f"UP {currents['up'][(code, middle)] * 1e6:7.3f} uA, "
                       f"DN {currents['down'][(code, middle)] * 1e6:7.3f} uA")
    spice.report("icp_lsb_ua", currents["lsb"] * 1e6)
    spice.report("icp_code11_ua", currents["code11"] * 1e6)
    spice.report("mismatch_max_pct", currents["mismatch"])
    spice.report("icp_r_vdd", currents["icp_r_vdd"])
    spice.report("leakage_na", currents["leakage"] * 1e9)

    spice.progress(f"pfd_cp {corner}: static phase and reset pulse")
    offsets = {}
    pulses = {}
    points = {}
    for code in STATIC_CODES:
        gain = 1.0
        points[code] = window_points(folder, vdd, code)
        for index, fraction in enumerate(WINDOW):
            current = 0.5 * (currents["up"][(code, index)] + currents["down"][(code, index)])
            offsets[(code, index)], pulses[(code, index)], gain = static_offset(
                folder, vdd, code, fraction, current, nodeset_lines(points[code][index]), gain)
            spice.progress(f"static phase: code {code}, vctrl {fraction:.2f} vdd: "
                           f"{offsets[(code, index)] * 1e12:+.2f} ps")
    spice.report("reset_pulse_ps", pulses[(11, middle)] * 1e12)
    static = max(abs(value) for value in offsets.values())
    spice.report("static_phase_max_ps", static * 1e12)

    spice.progress(f"pfd_cp {corner}: release from preset")
    releases = {}
    for code in RELEASE_CODES:
        for fraction in RELEASE_ENDS:
            result = release_run(folder, vdd, code, fraction,
                                 points[code][WINDOW.index(fraction)])
            releases[(code, fraction)] = result
            spice.progress(f"release: code {code}, vset {fraction:.2f} vdd: largest movement "
                           f"{result['kick'] * 1e3:.3f} mV, net {result['drift'] * 1e3:+.3f} mV, "
                           f"ripple {result['ripple'] * 1e3:.4f} mV")
    spice.report("release_kick_mv", max(result["kick"] for result in releases.values()) * 1e3)
    power = max(releases[(11, fraction)]["power"] for fraction in RELEASE_ENDS)
    spice.report("power_mw", power * 1e3)

    spice.progress(f"pfd_cp {corner}: preset settling")
    spice.report("preset_settle_cycles", preset_settle(folder, vdd))

    spice.progress(f"pfd_cp {corner}: bias start-up")
    spice.report("bias_start", bias_start(folder, vdd))

    # Take the spur from the release runs. Their edges are aligned, not at the static offset,
    # so each cycle also carries the offset's net charge and the ripple reads high.
    spice.progress(f"pfd_cp {corner}: ring gain")
    kvco = ring_gain(folder, vdd, cscale)
    spice.progress(f"Kvco {kvco / 1e9:.3f} GHz/V")
    spur = max(spur_dbc(kvco, result["ripple"], 1 / PERIOD) for result in releases.values())
    spice.report("spur_max_dbc", spur)
    spice.report("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError) as error:
        print(f"pfd_cp: {error}", file=sys.stderr)
        sys.exit(1)
