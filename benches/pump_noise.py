#!/usr/bin/env python3
"""Pump noise bench."""

import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

import spice
from blocks import OP_OPTIONS, Bench, filter_values, point_tag, set_lines, trim_sources
from measure import MeasureError
from spice import SimulationError

sys.path.insert(0, str(spice.ROOT / "model"))
import noise  # noqa: E402
from noise import NoiseError  # noqa: E402

# UP and DN gate states, in the order the deck runs them
STATES = {"on": (1, 1), "idle": (0, 0)}
PROBE = 1e6
OP_FAILED = ("operating point could not be simulated", "NOISE operating point failed")
# flicker fit from the band's low end up to where the filter and device poles start to show
CORNER_FIT = (10e3, 10e6)


# Deck

def gate_levels(vdd, up, down):
    """UP and DN gate voltages, true and complement, for one pump state."""
    return {"vup": up * vdd, "vupb": (1 - up) * vdd, "vdn": down * vdd, "vdnb": (1 - down) * vdd}


def noise_deck(vdd, code, level):
    """Pump, bias and filter at code with vctrl held at level, the gates set for the first state."""
    first = gate_levels(vdd, *STATES[next(iter(STATES))])
    gates = "\n".join(f"{name} {name[1:]} 0 {value:.6g}" for name, value in first.items())
    deck = set_lines(spice.Deck("pump_noise_held"), "\n".join(
        [trim_sources(code, vdd), gates, f"vhold vctrl 0 dc {level * vdd:.6g} ac 1"]))
    return deck.replace("compose", f"compose supply values {vdd:.6g}")


def check_solver(deck):
    """Refuse a deck that asks for KLU, which gives wrong .noise results."""
    for line in deck.splitlines():
        fields = line.strip().lower().split()
        if fields and fields[0] in (".option", ".options", "option", "options") and \
                any(re.fullmatch(r"klu(=\S*)?", field) for field in fields[1:]):
            raise SimulationError(f"the noise deck asks for KLU: {line.strip()!r}")


def check_log_solver(log, name):
    """Every analysis of a noise run must have used the sparse solver."""
    solvers = re.findall(r"Using (.+?) as Direct Linear Solver", log)
    if not solvers:
        raise SimulationError(f"{name}: the log names no linear solver")
    if any("SPARSE" not in solver.upper() for solver in solvers):
        raise SimulationError(f"{name}: a noise analysis ran on {', '.join(sorted(set(solvers)))}")


def run_noise(deck, folder, name, options):
    """Run a noise deck, once more with noopiter where its operating point fails.

    Returns the log and the name of the run that served.
    """
    check_solver(deck.text())
    try:
        return deck.run(folder, name), name
    except SimulationError:
        log = pathlib.Path(folder) / f"{name}.log"
        if not log.is_file() or not any(marker in log.read_text() for marker in OP_FAILED):
            raise

    # Some of the pump's operating points at ss and -40 C fail from the plain Newton start and
    # every method after it, yet converge when noopiter skips that start.
    line = f".options {options}"
    if line not in deck.lines:
        raise SimulationError(f"{name}: the deck has no options line to rerun it with")
    spice.progress(f"pump_noise: {name} found no operating point, rerunning it with noopiter")
    rerun = f"{name}_noopiter"
    deck.replace(".options", f"{line} noopiter")
    return deck.run(folder, rerun), rerun


def read_density(path):
    """Frequency and one-sided density, squared from the spectrum ngspice writes per root hertz."""
    frequency, columns = noise.read_noise(path, ["onoise_spectrum"])
    return frequency, columns["onoise_spectrum"] ** 2


# Noise at lock

def pump_noise(bench, code, level, frequency):
    """Short-circuit noise current into vctrl held at level vdd, with the pump at code.

    Returns one-sided A^2/Hz on the frequency grid with UP and DN both on ("on") and with the
    pump idle ("idle"), and the CPU seconds the call took ("cpu_s").
    """
    return measure_noise(bench, code, level, frequency)[0]


def measure_noise(bench, code, level, frequency):
    """pump_noise's result and the log of the run that served."""
    start = spice.cpu_seconds()
    if not 0 < level < 1:
        raise MeasureError(f"level {level} is not a share of vdd")
    name = f"noise_{point_tag(code, level)}"
    deck = noise_deck(bench.vdd, code, level)

    # clear earlier tables, so a run that writes none fails here
    for state in STATES:
        (bench.folder / f"pump_noise_{state}.dat").unlink(missing_ok=True)
        (bench.folder / f"{name}_{state}.dat").unlink(missing_ok=True)
    log, run = run_noise(deck, bench.folder, name, OP_OPTIONS)
    check_log_solver(log, run)

    # keep each table under the point's name
    for state in STATES:
        written = bench.folder / f"pump_noise_{state}.dat"
        if written.is_file():
            written.rename(bench.folder / f"{name}_{state}.dat")

    result = {}
    for state in STATES:
        measured, density = read_density(bench.folder / f"{name}_{state}.dat")
        result[state] = noise.resample(measured, density, frequency)
    result["cpu_s"] = spice.cpu_seconds() - start
    return result, log


# Figures

def filter_thermal(frequency, r1, c1, temperature):
    """Thermal current of R1 through C1 into a held vctrl, A^2/Hz."""
    if not (r1 > 0 and c1 > 0 and temperature > 0):
        raise MeasureError("R1, C1 and the temperature must be positive")
    product = 2j * math.pi * np.asarray(frequency, dtype=float) * r1 * c1
    return 4 * noise.BOLTZMANN * temperature / r1 * np.abs(product / (1 + product)) ** 2


def flicker_corner(frequency, spectrum, band=CORNER_FIT):
    """Corner of a fit a/f + b to a spectrum over band, weighted by relative error."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than three points to fit the flicker corner")
    if not np.all(np.isfinite(spectrum[inside])) or np.any(spectrum[inside] <= 0):
        raise MeasureError("the spectrum to fit is not positive")
    weights = 1 / spectrum[inside]
    terms = np.column_stack([weights / frequency[inside], weights])
    (flicker, white), *_ = np.linalg.lstsq(terms, np.ones(np.count_nonzero(inside)), rcond=None)
    if not (flicker > 0 and white > 0):
        raise MeasureError(f"the fit a/f + b gives a = {flicker:g}, b = {white:g}")
    return float(flicker / white)


def at_frequency(frequency, spectrum, point):
    """A spectrum at one frequency inside its grid, interpolated in log frequency and density."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] * (1 - 1e-9) <= point <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"{point:g} Hz lies outside the spectrum's grid")
    return float(np.exp(np.interp(math.log(point), np.log(frequency), np.log(spectrum))))


def run_temperature(log):
    """Device temperature, K, that ngspice reports for its analyses."""
    found = set(re.findall(r"Doing analysis at TEMP = ([-0-9.eE+]+)", log))
    if len(found) != 1:
        raise MeasureError(f"the log gives {len(found)} analysis temperatures, one expected")
    return float(found.pop()) + 273.15


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=11, help="pump trim code, 1 to 31")
    parser.add_argument("--level", type=float, default=0.5, help="vctrl as a share of vdd")
    args = parser.parse_args()

    folder = spice.workdir()
    bench = Bench(folder)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    parts = filter_values(netlist, bench.rscale, bench.cscale)
    spice.progress(f"pump_noise {corner}: code {args.code}, vctrl {args.level:.3f} vdd, "
                   f"R1 {parts['r1'] / 1e3:.3f}k, C1 {parts['c1'] * 1e12:.3f}p")

    # run both states and read the figures at the probe frequency
    frequency = noise.FREQUENCY
    result, log = measure_noise(bench, args.code, args.level, frequency)
    on = at_frequency(frequency, result["on"], PROBE)
    idle = at_frequency(frequency, result["idle"], PROBE)
    pump = result["on"] - result["idle"]
    corner_frequency = flicker_corner(frequency, pump)
    spice.progress("pump_noise: current noise into vctrl, an estimate from device noise in a "
                   f".noise run of the schematic ({result['cpu_s']:.2f} CPU s)")
    for point in (10e3, 100e3, 1e6, 10e6, 100e6):
        on_point, idle_point = (math.sqrt(at_frequency(frequency, result[state], point)) * 1e12
                                for state in ("on", "idle"))
        spice.progress(f"  {point / 1e6:7.2f} MHz: on {on_point:8.3f}, idle {idle_point:7.3f} "
                       "pA/sqrt(Hz)")

    # compare the idle spectrum with R1's thermal current through C1
    temperature = run_temperature(log)
    thermal = float(filter_thermal(PROBE, parts["r1"], parts["c1"], temperature))
    spice.progress(f"  R1 through C1 at {PROBE / 1e6:g} MHz, {temperature - 273.15:g} C: "
                   f"{math.sqrt(thermal) * 1e12:.3f} pA/sqrt(Hz)")

    spice.report("on_pa_1mhz", math.sqrt(on) * 1e12)
    spice.report("idle_pa_1mhz", math.sqrt(idle) * 1e12)
    spice.report("idle_over_r1", idle / thermal, 5)
    spice.report("flicker_corner_khz", corner_frequency / 1e3)
    spice.report("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, NoiseError) as error:
        print(f"pump_noise: {error}", file=sys.stderr)
        sys.exit(1)
