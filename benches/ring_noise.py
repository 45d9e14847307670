#!/usr/bin/env python3
"""Ring phase noise estimate."""

import argparse
import json
import math
import os
import sys

import numpy as np

import measure
import spice
from blocks import LATCH_SETTLE, MAX_STEP, Bench, band_sources, set_lines
from measure import MeasureError
from spice import SimulationError

sys.path.insert(0, str(spice.ROOT / "model"))
import noise  # noqa: E402
from noise import NoiseError  # noqa: E402

# kicked node groups, in kick order, and their place in the deck
GROUPS = ("a1", "outp", "vgnd", "vdl")
NODE_NAMES = {"a1": "xring.a1", "a2": "xring.a2", "outp": "outp", "b1": "xring.b1",
              "b2": "xring.b2", "outn": "outn", "vgnd": "xring.vgnd", "vdl": "xring.vdl"}
EDGE_NODES = ("outp", "outn", "a1", "a2", "b1", "b2")
# a1 stands for a1, a2, b1 and b2, outp for outp and outn
WEIGHTS = {"a1": 4, "outp": 2, "vgnd": 1, "vdl": 1}
KICKS = {"a1": 10, "outp": 8, "vgnd": 1, "vdl": 1}
# about 40 mV on a ring node and 10 mV on the 200 fF nodes
CHARGE = {"a1": 1e-15, "outp": 1e-15, "vgnd": 2e-15, "vdl": 2e-15}
KICK_WIDTH = 2e-12
# Half the kicks are spread evenly over the cycle and half follow the node's slew, where
# its ISF changes fastest.
EVEN_SHARE = 0.5
# A ring node's kick settles within half a cycle. The plateau is read over the next whole
# cycle, so that every edge series counts once and the offsets that kicks leave between the
# series (a few tenths of a ps, fading over tens of cycles) largely cancel in the mean.
SETTLE_CYCLES = {"a1": 0.5, "outp": 0.5, "vgnd": 1.0}
WINDOW_CYCLES = 1.0
# The kicked run starts from the settled run's last state, so it needs only a cycle to
# recover from the restart before the edges that are fitted ahead of the first kick.
RESTART_CYCLES = 1
FIT_CYCLES = 3
# the last kick's window, long enough to fit the period after the kicks
TAIL_CYCLES = 3
# node voltages the restart does not take from the settled run
DRIVEN = {"time", "vdd", "vctrl"} | {f"band{bit}" for bit in range(7)}
# slowest ring that a call without a frequency guess is ready for
SLOWEST = 1.2e9
BIAS_POINTS = 16
# white level: the mean of the spectrum less flicker over this span
WHITE_SPAN = (100e6, 1e9)
PHASE_GRID = 1024


# Ring devices

def ring_devices(netlist):
    """Drain and source nodes of every device in the ring_vco subcircuit: {name: (d, s)}."""
    inside = False
    devices = {}
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "ring_vco"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Nn":
            if len(words) < 6:
                raise MeasureError(f"unparsed ring device line: {line!r}")
            devices[words[0].lower()] = (words[1], words[3])
    if not devices:
        raise MeasureError("no ring_vco devices in the netlist")
    return devices


def group_devices(devices, group):
    """Devices whose drain or source lies on the group's node; only their channel noise reaches
    the held node."""
    node = NODE_NAMES[group].split(".")[-1]
    names = sorted(name for name, ends in devices.items() if node in ends)
    if not names:
        raise MeasureError(f"no ring device has a drain or source on {node}")
    return names


# Kick schedule and edges

def kick_phases(values, count):
    """Kick phases for one node from its voltage over one cycle (even phase samples): half
    spread evenly and half by the node's slew."""
    values = np.asarray(values, dtype=float)
    slew = np.abs(np.diff(np.concatenate([values, values[:1]])))
    if not np.all(np.isfinite(slew)) or slew.sum() <= 0:
        raise MeasureError("the node does not move over the cycle")
    density = EVEN_SHARE + (1 - EVEN_SHARE) * slew / slew.mean()
    cumulative = np.concatenate([[0.0], np.cumsum(density)]) / density.sum()
    phases = np.arange(values.size + 1) / values.size
    targets = (np.arange(count) + 0.5) / count
    return np.interp(targets, cumulative, phases) % 1.0


def kick_schedule(start, intercept, period, plan, settle_slow):
    """Kick times from the line of outp rising edges (intercept, period). Each kick takes,
    of its group's phases left, the one that comes first once the previous kick has settled
    and been read.

    plan is [(group, phases)] in kick order. Returns [(group, time, charge, settle)]."""
    kicks = []
    earliest = start
    for group, phases in plan:
        settle = settle_slow if group == "vdl" else SETTLE_CYCLES[group] * period
        left = list(np.asarray(phases, dtype=float) % 1.0)
        while left:
            times = [intercept + (math.ceil((earliest - intercept) / period - phase) + phase)
                     * period for phase in left]
            index = int(np.argmin(times))
            left.pop(index)
            kicks.append((group, times[index], CHARGE[group], settle))
            earliest = times[index] + KICK_WIDTH + settle + WINDOW_CYCLES * period
    return kicks


def kick_sources(kicks):
    """One PWL current source a kicked node, each kick a triangle of the given charge."""
    lines = []
    for group in GROUPS:
        points = ["0 0"]
        for name, time, charge, _ in kicks:
            if name != group:
                continue
            peak = 2 * charge / KICK_WIDTH
            points += [f"{time:.12g} 0", f"{time + 0.5 * KICK_WIDTH:.12g} {peak:.6g}",
                       f"{time + KICK_WIDTH:.12g} 0"]
        if len(points) > 1:
            lines.append(f"ikick_{group} 0 {NODE_NAMES[group]} pwl({' '.join(points)})")
    return "\n".join(lines)


def fit_line(edges, start, stop):
    """Intercept and period of the edges in [start, stop), by least squares on the cycle count."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size < 3:
        raise MeasureError(f"{inside.size} edges between {start:g} and {stop:g} s, three needed")
    guess = np.median(np.diff(inside))
    count = np.round((inside - inside[0]) / guess)
    period, intercept = np.polyfit(count, inside, 1)
    return float(intercept), float(period)


def residuals(edges, intercept, period):
    edges = np.asarray(edges, dtype=float)
    return edges - (intercept + period * np.round((edges - intercept) / period))


def plateaus(series, lines, windows, drift, origin):
    """Mean edge offset against the fitted lines inside each window, less the drift (s a
    cycle) from origin on; first within each series, then over the series, so that every
    series weighs the same."""
    values = []
    for start, stop in windows:
        means = []
        for edges, (intercept, period) in zip(series, lines):
            edges = np.asarray(edges, dtype=float)
            inside = edges[(edges >= start) & (edges < stop)]
            if inside.size == 0:
                raise MeasureError(f"an edge series has no edge between {start:g} and {stop:g} s")
            offsets = residuals(inside, intercept, period) - drift * (inside - origin) / period
            means.append(np.mean(offsets))
        values.append(float(np.mean(means)))
    return np.array(values)


def isf_samples(series, kicks, fit_start, reference, stop):
    """Kick phase and h (rad/C) of every kick from the edge series.

    series holds edge time arrays, one edge a cycle each; reference is the index of the series
    whose edge is phase 0 (outp rising). A kick's phase step is the step in the mean edge
    offset between the plateaus before and after it, and an earlier edge is a phase advance.
    The ring's period still creeps after settling (the band bank's floating plates), so the
    period fitted after the last kick, against the one fitted before the first, gives a
    drift that is taken off every plateau. Returns (period, drift, {group: (phases, h)}).
    """
    first = kicks[0][1]
    lines = [fit_line(edges, fit_start, first) for edges in series]
    period = float(np.mean([line[1] for line in lines]))
    windows = []
    for index, (_, time, _, settle) in enumerate(kicks):
        end = kicks[index + 1][1] if index + 1 < len(kicks) else stop
        windows.append((time + KICK_WIDTH + settle, end))
    drift = float(np.mean([fit_line(edges, *windows[-1])[1] - line[1]
                           for edges, line in zip(series, lines)]))
    levels = np.concatenate([[0.0], plateaus(series, lines, windows, drift, first)])
    intercept = lines[reference][0]
    samples = {}
    for index, (group, time, charge, _) in enumerate(kicks):
        centre = time + 0.5 * KICK_WIDTH
        phase = ((centre - intercept - levels[index]) / period) % 1.0
        step = levels[index + 1] - levels[index]
        samples.setdefault(group, ([], []))
        samples[group][0].append(phase)
        samples[group][1].append(-2 * math.pi * step / (period * charge))
    return period, drift, {group: (np.array(phases), np.array(values))
                           for group, (phases, values) in samples.items()}


# Phase noise

def periodic(phases, values, grid):
    """Values at grid phases, linear between samples around the cycle; values may carry
    extra trailing axes."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if phases.size == 1:
        return np.repeat(values[:1], len(grid), axis=0)
    wrapped = np.concatenate([phases[-1:] - 1, phases, phases[:1] + 1])
    values = np.concatenate([values[-1:], values, values[:1]])
    flat = values.reshape(values.shape[0], -1)
    result = np.stack([np.interp(grid, wrapped, flat[:, column])
                       for column in range(flat.shape[1])], axis=1)
    return result.reshape((len(grid),) + values.shape[1:])


def cycle_mean(phases, values):
    grid = (np.arange(PHASE_GRID) + 0.5) / PHASE_GRID
    return float(np.mean(periodic(phases, values, grid)))


def phase_noise(isf_phases, h, noise_phases, white, flicker, frequency):
    """One-sided phase noise S_phi(f), rad^2/Hz, that one node's noise current gives.

    With the phase rate dphi/dt = h(t) i(t), a white current of one-sided density S_w(t) gives
    a rate of density mean(h^2 S_w) over the cycle. A flicker current is a slow source n(t)
    modulated over the cycle, i = a(t) n(t), so only the cycle mean of h a is left at low
    offsets, and each device's flicker adds mean(h sqrt(S_fl(t, f)))^2. Integrating the rate
    divides by (2 pi f)^2.

    white holds S_w at each noise phase (A^2/Hz); flicker holds S_fl (A^2/Hz) with shape
    (phases, devices, frequencies). Returns (white part, flicker part) on frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    grid = (np.arange(PHASE_GRID) + 0.5) / PHASE_GRID
    h_grid = periodic(isf_phases, h, grid)
    white_grid = periodic(noise_phases, white, grid)
    amplitude = periodic(noise_phases, np.sqrt(np.asarray(flicker, dtype=float)), grid)
    rate_white = np.mean(h_grid ** 2 * white_grid)
    rate_flicker = np.sum(np.mean(h_grid[:, None, None] * amplitude, axis=0) ** 2, axis=0)
    scale = (2 * math.pi * frequency) ** 2
    return np.full(frequency.shape, rate_white) / scale, rate_flicker / scale


# Decks

def ring_deck(name, bench, band, level):
    """A ring deck at one band and control level."""
    return set_lines(spice.Deck(name), f"vctrl vctrl 0 {level * bench.vdd:.6g}\n"
                     + band_sources(band, bench.vdd))


def set_kicks(deck, kicks):
    """Write the kick sources, one a kicked node, over the deck's."""
    sources = kick_sources(kicks)
    kicked = {line.split()[0] for line in sources.splitlines()}
    missing = [group for group in GROUPS if f"ikick_{group}" not in kicked]
    if missing:
        raise MeasureError(f"no kick on {', '.join(missing)}")
    return set_lines(deck, sources)


def check_sensed_devices(deck, members):
    """The noise deck's flicker vectors of each sensed node must be its devices in the netlist."""
    for group in GROUPS:
        wanted = ["onoise_spectrum"] + [f"onoise_n.xring.{device}_1overf" for device in members[group]]
        lines = [line.split() for line in deck.lines
                 if line.startswith("wrdata ") and line.split()[1].endswith(f"_{group}.dat")]
        if len(lines) != 1 or lines[0][2:] != wanted:
            raise SimulationError(f"{deck.name}: the vectors written for {group} are not the "
                                  f"flicker sources of {', '.join(members[group])}")


def noise_points(runs):
    """The compose line of the noise deck: each run's sensed set, then its node voltages."""
    kinds = {("a1",): 0, ("outp",): 1, ("vgnd", "vdl"): 2}
    values = []
    for _, voltages, groups in runs:
        values.append(str(kinds[tuple(groups)]))
        values += [f"{voltages[node]:.9g}" for node in NODE_NAMES]
    return "compose points values " + " ".join(values)


def read_spectra(path, devices, frequency):
    """Total and per-device flicker densities, A^2/Hz, on frequency."""
    names = ["onoise_spectrum"] + [f"onoise_n.xring.{name}_1overf" for name in devices]
    measured, columns = noise.read_noise(path, names)
    total = noise.resample(measured, columns["onoise_spectrum"] ** 2, frequency)
    flicker = np.zeros((len(devices), len(frequency)))
    for row, name in enumerate(names[1:]):
        if np.any(columns[name] > 0):
            flicker[row] = noise.resample(measured, columns[name] ** 2, frequency)
    span = (measured >= WHITE_SPAN[0]) & (measured <= WHITE_SPAN[1])
    if not np.any(span):
        raise NoiseError(f"{path}: no point between {WHITE_SPAN[0]:g} and {WHITE_SPAN[1]:g} Hz")
    rest = columns["onoise_spectrum"][span] ** 2 - sum(
        columns[name][span] ** 2 for name in names[1:])
    white = float(np.mean(rest))
    if not white > 0:
        raise NoiseError(f"{path}: no white noise left under the flicker")
    return total, white, flicker


# Estimate

def edge_series(table, vdd):
    """Rising and falling edges of every ring node."""
    time = table["time"]
    return [measure.crossings(time, table[f"v({NODE_NAMES[node]})"], vdd / 2, edge)
            for node in EDGE_NODES for edge in ("rise", "fall")]


def cycle_values(table, node, start, period, count):
    """A node's voltage at count even phases of the cycle from start."""
    instants = start + np.arange(count) / count * period
    return np.interp(instants, table["time"], table[f"v({NODE_NAMES[node]})"])


def ring_noise(bench, band, level, frequency, guess=None):
    """Free-running phase noise of outp at one band and control level, an estimate from the
    kicked ISF and .noise at the cycle's bias points.

    guess is the ring frequency expected (Hz); it only sets the length of the first run,
    which without it is made long enough for SLOWEST.
    """
    begin = spice.cpu_seconds()
    frequency = np.asarray(frequency, dtype=float)
    folder = bench.folder
    tag = f"ringnoise_band{band:03d}_{int(round(level * 1e4)):04d}"
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not os.path.isfile(netlist):
        raise SimulationError("SIGNOFF_NETLIST does not name a file")
    with open(netlist) as handle:
        devices = ring_devices(handle.read())
    members = {group: group_devices(devices, group) for group in GROUPS}
    start = f".ic v(outp)=0 v(outn)={bench.vdd:.6g}"
    vectors = " ".join(f"v({NODE_NAMES[node]})" for node in NODE_NAMES)

    # run the ring settled for a few cycles, longer once if it is slower than guessed
    slowest = 0.9 * guess if guess else SLOWEST
    for stretch in (1, 2):
        first_stop = 1e-12 * math.ceil(1e12 * (LATCH_SETTLE + stretch * (FIT_CYCLES + 0.5)
                                               / slowest))
        spice.progress(f"ring_noise: band {band}, {level:.4f} vdd, settling run of "
                       f"{first_stop * 1e9:.2f} ns")
        deck = ring_deck("ring_noise_settle", bench, band, level).replace(".ic", start)
        written = bench.transient(f"{tag}_settle", deck, first_stop, MAX_STEP, "all")
        missing = [name for name in NODE_NAMES.values() if name not in written]
        if missing:
            raise SimulationError(f"the settling run wrote no {', '.join(missing)}")
        rising = measure.crossings(written["time"], written["outp"], bench.vdd / 2, "rise")
        if np.sum(rising >= LATCH_SETTLE) >= FIT_CYCLES:
            break
    else:
        raise MeasureError(f"band {band}: too few ring edges after settling")
    intercept, period = fit_line(rising, LATCH_SETTLE, first_stop)
    last = intercept + period * math.floor((first_stop - intercept) / period - 1)
    state = [f".ic v({name})={values[-1]:.9g}" for name, values in written.items()
             if "#" not in name and name not in DRIVEN]
    table = {"time": written["time"]}
    table.update({f"v({name})": written[name] for name in NODE_NAMES.values()})

    # place the kicks where each node's ISF changes
    plan = [(group, kick_phases(cycle_values(table, group, last, period, 400), KICKS[group]))
            for group in ("a1", "outp")]
    plan += [(group, (np.arange(KICKS[group]) + 0.5) / KICKS[group])
             for group in ("vgnd", "vdl")]
    first = (RESTART_CYCLES + FIT_CYCLES + 0.5) * period
    kicks = kick_schedule(first, intercept - first_stop, period, plan, LATCH_SETTLE)
    stop = 1e-12 * math.ceil(1e12 * (kicks[-1][1] + KICK_WIDTH + LATCH_SETTLE
                                     + (TAIL_CYCLES + 0.2) * period))

    # kick the ring from the settled state
    spice.progress(f"ring_noise: {len(kicks)} kicks from {kicks[0][1] * 1e9:.2f} to "
                   f"{stop * 1e9:.2f} ns")
    deck = set_kicks(ring_deck("ring_noise_kick", bench, band, level), kicks)
    deck.replace(".ic", "\n".join(state))
    table = bench.transient(tag, deck, stop, MAX_STEP, vectors)
    series = edge_series(table, bench.vdd)
    fit_start = RESTART_CYCLES * period
    period, drift, isf = isf_samples(series, kicks, fit_start, 0, stop)
    f0 = 1 / period
    intercept = fit_line(series[0], fit_start, kicks[0][1])[0]
    last = intercept + period * math.floor((kicks[0][1] - intercept) / period - 1)
    spice.progress(f"ring_noise: f0 {f0 / 1e9:.4f} GHz, period drift {drift * 1e15:+.2f} fs "
                   "a cycle taken off")

    # hold every ring node at the bias points: the kick phases and an even set
    bias_sets = {"a1": plan[0][1], "outp": plan[1][1],
                 "supply": np.arange(BIAS_POINTS) / BIAS_POINTS}
    sensed = {"a1": ("a1",), "outp": ("outp",), "supply": ("vgnd", "vdl")}
    runs = []
    for name, phases in bias_sets.items():
        for index, phase in enumerate(phases):
            voltages = {node: float(np.interp(last + phase * period, table["time"],
                                              table[f"v({NODE_NAMES[node]})"]))
                        for node in NODE_NAMES}
            runs.append((f"{tag}_{name}{index:02d}", voltages, sensed[name]))
    spice.progress(f"ring_noise: .noise at {len(runs)} bias points")
    deck = ring_deck("ring_noise_noise", bench, band, level)
    set_lines(deck, "\n".join(f"vhold_{node} {NODE_NAMES[node]} 0 {runs[0][1][node]:.9g}"
                               for node in NODE_NAMES))
    deck.replace("compose", noise_points(runs))
    check_sensed_devices(deck, members)

    # clear earlier tables, so a run that writes none fails here
    tables = [(f"ring_noise_{name[len(tag) + 1:]}_{group}.dat", f"{name}_{group}.dat")
              for name, _, groups in runs for group in groups]
    for written_name, kept in tables:
        (folder / written_name).unlink(missing_ok=True)
        (folder / kept).unlink(missing_ok=True)
    log = deck.run(folder, f"{tag}_noise")
    if "KLU" in log or "SPARSE" not in log:
        raise SimulationError(f"{tag}_noise: the noise runs did not use the sparse solver")
    for written_name, kept in tables:
        if not (folder / written_name).is_file():
            raise SimulationError(f"{tag}_noise: {written_name} was not written")
        (folder / written_name).rename(folder / kept)

    # combine the ISF with the sources
    sources = {}
    for group in GROUPS:
        name = next(key for key, groups in sensed.items() if group in groups)
        whites, flickers = [], []
        for index in range(len(bias_sets[name])):
            _, white, flicker = read_spectra(folder / f"{tag}_{name}{index:02d}_{group}.dat",
                                             members[group], frequency)
            whites.append(white)
            flickers.append(flicker)
        sources[group] = (bias_sets[name], np.array(whites), np.array(flickers))
    nodes = {}
    for group in GROUPS:
        phases, h = isf[group]
        white, flicker = phase_noise(phases, h, *sources[group], frequency)
        nodes[group] = {"white": WEIGHTS[group] * white, "flicker": WEIGHTS[group] * flicker}
    white = sum(part["white"] for part in nodes.values())
    flicker = sum(part["flicker"] for part in nodes.values())
    for part in (white, flicker):
        if not np.all(np.isfinite(part)) or np.any(part <= 0):
            raise MeasureError("the phase noise is not a finite positive spectrum")
    return {"f0": f0, "white": white, "flicker": flicker, "nodes": nodes,
            "isf": {group: {"phase": isf[group][0], "h": isf[group][1]} for group in GROUPS},
            "sources": {group: {"phase": sources[group][0], "white": sources[group][1]}
                        for group in GROUPS},
            "kicks": len(kicks), "drift": drift, "cpu_s": spice.cpu_seconds() - begin}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--level", type=float, required=True, help="vctrl as a share of vdd")
    parser.add_argument("--guess", type=float, help="ring frequency expected, Hz")
    parser.add_argument("--charge", type=float, default=1.0,
                        help="scale on every kick's charge, for the linearity check")
    parser.add_argument("--kicks", type=int, help="kicks on each ring node, for a finer ISF")
    args = parser.parse_args()

    # scale or thicken the kicks for the checks
    for group in CHARGE:
        CHARGE[group] *= args.charge
    if args.kicks:
        KICKS.update(a1=args.kicks, outp=args.kicks)
    folder = spice.workdir()
    bench = Bench(folder)
    result = ring_noise(bench, args.band, args.level, noise.FREQUENCY, args.guess)
    f0 = result["f0"]

    # report the estimate
    spice.progress("ring_noise: free running, an estimate from simulated sensitivities and "
                   "device noise")
    for group in GROUPS:
        phases, h = result["isf"][group]["phase"], result["isf"][group]["h"]
        part = result["nodes"][group]
        share = noise.jitter(noise.FREQUENCY, part["white"] + part["flicker"], f0)
        spice.progress(f"  {group:5s} x{WEIGHTS[group]}: h mean "
                       f"{cycle_mean(phases, h) * 1e-12:+.4f} rms "
                       f"{math.sqrt(cycle_mean(phases, h ** 2)) * 1e-12:.4f} rad/pC over "
                       f"{h.size} kicks, jitter {share * 1e12:.4f} ps")
        spice.report(f"ring_{group}_jitter_ps", share * 1e12)
    total = noise.jitter(noise.FREQUENCY, result["white"] + result["flicker"], f0)
    spice.report("ring_f0_ghz", f0 / 1e9)
    spice.report("ring_jitter_ps", total * 1e12)
    spice.report("ring_jitter_white_ps", noise.jitter(noise.FREQUENCY, result["white"], f0) * 1e12)
    spice.report("ring_jitter_flicker_ps",
                 noise.jitter(noise.FREQUENCY, result["flicker"], f0) * 1e12)
    at_1mhz = float(np.interp(6.0, np.log10(noise.FREQUENCY),
                              result["white"] + result["flicker"]))
    spice.report("ring_dbc_hz_1mhz", 10 * math.log10(at_1mhz / 2))
    spice.report("ring_call_cpu_s", result["cpu_s"])

    # keep the spectra and the ISF
    (folder / "ring_noise.json").write_text(json.dumps({
        "band": args.band, "level": args.level, "charge_scale": args.charge,
        "kicks": result["kicks"], "cpu_s": result["cpu_s"], "f0": f0,
        "frequency": noise.FREQUENCY.tolist(), "white": result["white"].tolist(),
        "flicker": result["flicker"].tolist(),
        "isf": {group: {key: value.tolist() for key, value in isf.items()}
                for group, isf in result["isf"].items()},
        "sources": {group: {key: value.tolist() for key, value in source.items()}
                    for group, source in result["sources"].items()},
        "nodes": {group: {key: value.tolist() for key, value in part.items()}
                  for group, part in result["nodes"].items()}}, indent=1))
    spice.report("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, NoiseError) as error:
        print(f"ring_noise: {error}", file=sys.stderr)
        sys.exit(1)
