#!/usr/bin/env python3
"""Loop model bench."""

import argparse
import json
import math
import os
import pathlib
import re
import sys

import numpy as np

import bbpd
import dtc
import measure
import rnm
import spice
from blocks import (PUSH_STEP, Bench, filter_values, measure_blocks, measure_pushing,
                    trim_cases, window_count)
from measure import MeasureError
from plan import FREF, RATIOS, TRIM_CONSTANT
from rnm import ModelError
from spice import SimulationError

sys.path.insert(0, str(spice.ROOT / "model"))
import loop  # noqa: E402
import noise  # noqa: E402
import pump_noise  # noqa: E402
import ring_noise  # noqa: E402

JITTER_FIGURES = {"ring": "jitter_ring_ps", "filter resistor": "jitter_filter_ps",
                  "pump and bias": "jitter_pump_ps", "dividers and PFD": "jitter_dividers_ps",
                  "buffer": "jitter_buffer_ps"}
# Timing-noise bound of the gates on the edges' way to the pump: div2_cml's two latches,
# cml2cmos's two stages, divn's retiming flip-flop and output (six), and the PFD's flip-flops
# on ref and fb with the switch drivers (six). Each is taken at a 0.5 fF node and a 20 ps
# edge (the benches' logic edge, several times the half-rate clock's 3 ps rise), twice kT/C
# for the driver's excess noise. The nodes and edges of those cells were not measured.
GATE_LOAD = 0.5e-15
GATE_EDGE = 20e-12
PATH_GATES = 16
BUFFER_GATES = 3
STACK = 1.27
BANDWIDTH_LIMITS = (8e6, 15e6)
# supply noise of the supply jitter estimate, white up to its band's top
SUPPLY_NOISE = 1e-3
SUPPLY_BAND = 125e6

# Fractional runs, N = 2 (M + a) near 10, 15 and 20. Each run starts cold with its first
# fraction and writes each further one in lock; a = 0.01 at M = 5 is also N = 10.02.
FRACTIONS = (("1/2", 1 << 19), ("1/3 + 2^-14", round((1 / 3 + 2 ** -14) * 2 ** 20)),
             ("0.3", round(0.3 * 2 ** 20)), ("0.01", round(0.01 * 2 ** 20)),
             ("0.001", round(0.001 * 2 ** 20)), ("2^-20", 1))
# The cold starts within 0.5% of an integer (N = 10.004 and 18.000002) take the place of those
# fractions' writes in lock.
FRACTION_RUNS = ((5, FRACTIONS), (5, (("0.002", round(0.002 * 2 ** 20)),)), (7, FRACTIONS),
                 (9, FRACTIONS[:-1]), (9, FRACTIONS[-1:]))
FRACTION_SCALE = 2 ** 20
SETTLE_CYCLES = 256
# the frequency row is a mean over 4096 reference cycles
MEASURE_CYCLES = 4096
FRACTION_CYCLES_LIMIT = 60000
FRACTION_SEED = 1
LSB_TOLERANCE = 0.0015
SEARCH_CENTRE = 512
# the converter's settling row: within 2 ns of its load
CONVERTER_SETTLE = 2e-9
# Converter codes measured: the ends, bits 8 and 9 alone, and codes about the transitions
# that fractional mode uses (512 - K/2 to 512 + K/2, 116 to 908 at ff_cold and M = 5). The
# bits below 8 take binary shares of bit 8, so the codes between these are filled in by
# interpolation. The transfer is smooth, with a bow of 4 to 5 LSB and a DNL within 0.3 LSB
# over the dtc bench's dense sweep; code 128 keeps the bow's sag below 256 to about 0.3 ps.
CONVERTER_CODES = (0, 128, 256, 384, 511, 512, 640, 768, 1023)
LOWEST_BIT = 8
# The delay noise estimate grows in variance about linearly with the code (tt: 0.037, 0.205 and
# 0.292 ps at codes 0, 512 and 1023, so the ends give 0.209 ps at 512), so the ends suffice.
NOISE_CODES = (0, 1023)
# detector trim codes measured; the others are interpolated between them
DETECTOR_CODES = (0, 15)


# Loop

def worst(cases, key, highest):
    """The case with the highest (or lowest) value of key."""
    if not cases:
        raise MeasureError("no cases to pick a worst from")
    for case in cases:
        measure.finite(**{key: case[key]})
    pick = max if highest else min
    return pick(cases, key=lambda case: case[key])


def loop_case(ratio, code, dcount, icp, kvco, filter_parts):
    """Bandwidth and phase margin of the linear loop with the half-period delay."""
    parts = dict(icp=icp, kvco=kvco, ratio=ratio, r=filter_parts["r1"], c1=filter_parts["c1"],
                 c2=filter_parts["c2"])
    return {"ratio": ratio, "code": code, "dcount": dcount, "icp": icp, "kvco": kvco,
            "bw": loop.bandwidth(**parts), "pm": loop.phase_margin(**parts)}


def stack_ends(cases, filter_parts):
    """Bandwidth at the geometric centre of the nominal loop gains, divided and multiplied by
    the gain stack."""
    gains = [case["icp"] * case["kvco"] / case["ratio"] for case in cases]
    centre = math.sqrt(min(gains) * max(gains))
    parts = dict(icp=centre, kvco=1.0, ratio=1, r=filter_parts["r1"], c1=filter_parts["c1"],
                 c2=filter_parts["c2"])
    return loop.bandwidth(gain=1 / STACK, **parts), loop.bandwidth(gain=STACK, **parts)


def code_current(currents, code, lsb):
    """Mean pump current at code, from the nearest code measured at the same level and the LSB."""
    if not currents:
        raise MeasureError("no pump current measured at this level")
    nearest = min(currents, key=lambda measured: (abs(measured - code), measured))
    return float(0.5 * sum(currents[nearest]) + (code - nearest) * lsb)


def centre_constant(records, low=1, high=255):
    """Trim constant whose bandwidths over N, corners and the one-count trim errors centre on
    the limits' geometric middle, with the spread of that choice's bandwidths."""
    target = math.sqrt(BANDWIDTH_LIMITS[0] * BANDWIDTH_LIMITS[1])
    best = None
    for constant in range(low, high + 1):
        bandwidths = []
        for record in records:
            count = window_count(record["f_low"], record["f_high"])
            currents = {int(c): tuple(v) for c, v in record["currents"].items()}
            for code, _ in trim_cases(constant, record["ratio"], count).values():
                parts = dict(icp=code_current(currents, code, record["lsb"]),
                             kvco=record["kvco"], ratio=record["ratio"], r=record["r1"],
                             c1=record["c1"], c2=record["c2"])
                bandwidths.append(loop.bandwidth(**parts))
        centre = math.sqrt(min(bandwidths) * max(bandwidths))
        miss = abs(math.log(centre / target))
        if best is None or miss < best[0] - 1e-12:
            best = (miss, constant, centre, min(bandwidths), max(bandwidths))
    return best[1:]



def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--centre", nargs="+", metavar="RUN",
                        help="choose the trim constant from these runs' model.json and stop")
    parser.add_argument("--supply", action="store_true",
                        help="add the ring's supply pushing and the jitter of supply noise")
    args = parser.parse_args()
    if args.centre:
        records = []
        for folder in args.centre:
            records += json.loads((pathlib.Path(folder) / "model.json").read_text())["records"]
        constant, centre, low, high = centre_constant(records)
        print(f"trim constant {constant}: bandwidth {low / 1e6:.2f} to {high / 1e6:.2f} MHz, "
              f"geometric centre {centre / 1e6:.2f} MHz, over {len(records)} ratios and corners")
        return

    folder = spice.workdir()
    bench = Bench(folder)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    filter_parts = filter_values(netlist, bench.rscale, bench.cscale)
    spice.progress(f"model {corner}: vdd {bench.vdd} V, trim constant {TRIM_CONSTANT}")

    # measure the blocks and write the parameter file, every N
    clock = spice.Stopwatch()
    blocks = measure_blocks(bench, filter_parts, RATIOS)
    spice.progress(f"model {corner}: block measurements {clock.lap():.0f} CPU s")
    records = blocks["records"]
    currents = blocks["currents"]

    # evaluate the loop at every N and trim case
    cases = []
    nominal = []
    for record in records:
        level = round(record["level"], 4)
        nominal_count = int(math.floor(record["count"] + 0.5))
        for dcount, (code, _) in sorted(record["cases"].items()):
            up, down, _ = currents[(code, level)]
            case = loop_case(record["ratio"], code, dcount, 0.5 * (up + down), record["kvco"],
                             filter_parts)
            cases.append(case)
            if dcount == nominal_count:
                nominal.append(case)
            spice.progress(f"  N {case['ratio']:2d}  band {record['band']:3d}  "
                           f"vctrl {record['level'] * bench.vdd * 1e3:6.1f} mV  "
                           f"Kvco {case['kvco'] / 1e9:.3f} GHz/V  dcount {dcount:3d}  "
                           f"code {code:2d}  Icp {case['icp'] * 1e6:6.2f} uA  "
                           f"bw {case['bw'] / 1e6:6.2f} MHz  pm {case['pm']:5.1f} deg")

    # keep the measured figures for the trim constant's choice
    (folder / "model.json").write_text(json.dumps({
        "corner": corner, "trim_constant": TRIM_CONSTANT,
        "records": [{key: value for key, value in record.items() if key != "cases"}
                    for record in records]}, indent=1))

    # report the loop's worst cases
    low = worst(cases, "bw", highest=False)
    high = worst(cases, "bw", highest=True)
    margin = worst(cases, "pm", highest=False)
    for label, case in (("least bandwidth", low), ("greatest bandwidth", high),
                        ("least phase margin", margin)):
        spice.progress(f"model: {label} at N {case['ratio']}, code {case['code']} "
                       f"(dcount {case['dcount']})")
    stack_low, stack_high = stack_ends(nominal, filter_parts)
    spice.report("bw_min_mhz", low["bw"] / 1e6)
    spice.report("bw_max_mhz", high["bw"] / 1e6)
    spice.report("pm_min_deg", margin["pm"])
    spice.report("bw_stack_low_mhz", stack_low / 1e6)
    spice.report("bw_stack_high_mhz", stack_high / 1e6)

    # estimate the jitter from sensitivities and device noise, every N
    spice.progress(f"model {corner}: noise budget, an estimate from simulated sensitivities "
                   "and device noise")
    budgets = noise_budget(bench, records, nominal, filter_parts, blocks["values"]["pfd_reset"],
                           corner)
    spice.progress(f"model {corner}: noise budget {clock.lap():.0f} CPU s")

    # estimate the jitter of supply noise through the ring's pushing, every N
    # It has no row, so CI leaves it to make supply, which saves six ring runs a corner.
    if args.supply:
        spice.progress(f"model {corner}: supply pushing, and the jitter that "
                       f"{SUPPLY_NOISE * 1e3:g} mV rms of white supply noise to "
                       f"{SUPPLY_BAND / 1e6:g} MHz adds, an estimate kept apart from jitter_ps")
        supply_budget(bench, records, nominal, filter_parts)
    else:
        spice.progress(f"model {corner}: supply pushing not run (make supply runs it)")

    # measure the converter and the detector into the parameter file
    started = spice.cpu_seconds()
    converter = measure_fractional(folder, blocks["params"], min(budgets.values()), corner)
    fractional_cpu = spice.cpu_seconds() - started

    # run the cold start with the logic, every N
    clock.lap()
    integer_locked = cold_start(folder, blocks["params"], records)
    spice.progress(f"model {corner}: cold starts {clock.lap():.0f} CPU s")

    # run the fractional cases from a cold start, and their jitter and spur estimates
    spice.progress(f"model {corner}: fractional cases, {MEASURE_CYCLES} reference cycles each "
                   "in lock")
    started = spice.cpu_seconds()
    fractional_locked = fractional(folder, blocks["params"], converter, records, nominal,
                                   filter_parts, budgets, corner)
    fractional_cpu += spice.cpu_seconds() - started
    spice.progress(f"model {corner}: fractional section {fractional_cpu:.0f} CPU s")

    # judge the phase while locked over every case
    locked_phase(integer_locked, fractional_locked, corner)
    spice.progress(f"model {corner}: {spice.script_seconds():.0f} of {spice.cpu_seconds():.0f} "
                   "CPU s in the script itself, the rest in ngspice and Icarus")
    spice.report("cpu_s", spice.cpu_seconds())


def corner_temperature():
    """Temperature of the corner header, in kelvin."""
    header = pathlib.Path(os.environ.get("SIGNOFF_HEADER", ""))
    if not header.is_file():
        raise SimulationError("SIGNOFF_HEADER does not name a file")
    found = re.findall(r"^\.temp\s+(\S+)", header.read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasureError(f"{header}: {len(found)} .temp lines, one needed")
    return float(found[0]) + 273.15


def noise_loop(case, record, filter_parts):
    """open_loop()'s arguments for the noise of one N at its nominal trim case."""
    return dict(icp=case["icp"], kvco=record["kvco"], ratio=record["ratio"],
                r=filter_parts["r1"], c1=filter_parts["c1"], c2=filter_parts["c2"],
                delay=0.5 / FREF)


def supply_jitter(frequency, pushing, parts, density):
    """rms jitter at the output from a supply noise density through the ring's pushing."""
    open_gain = loop.open_loop(frequency, **parts)
    phase = noise.supply_phase(frequency, density, pushing, open_gain)
    return noise.jitter(frequency, phase, parts["ratio"] * FREF)


def supply_budget(bench, records, nominal, filter_parts):
    """Pushing at each N's band and lock point, and the worst jitter that the stated supply
    noise adds through it."""
    density = noise.white_density(SUPPLY_NOISE, SUPPLY_BAND)
    results = []
    for record in records:
        case = next(case for case in nominal if case["ratio"] == record["ratio"])
        pushing = measure_pushing(bench, record["band"], record["level"], record["ratio"] * FREF)
        value = supply_jitter(noise.FREQUENCY, pushing["pushing"],
                              noise_loop(case, record, filter_parts), density)
        results.append({"ratio": record["ratio"], "jitter": value, **pushing})
        spice.progress(f"  N {record['ratio']:2d}  pushing {pushing['pushing_mhz']:+.1f} MHz/V "
                       f"(+{PUSH_STEP * 1e3:g} mV {pushing['up'] / 1e6:+.2f} MHz, "
                       f"-{PUSH_STEP * 1e3:g} mV {pushing['down'] / 1e6:+.2f} MHz), "
                       f"Kvco {record['kvco'] / 1e6:.1f} MHz/V, "
                       f"supply jitter {value * 1e12:.3f} ps (estimate)")

    # report the worst N
    worst_case = worst(results, "jitter", highest=True)
    spice.progress(f"model: most supply jitter at N {worst_case['ratio']}")
    spice.report("supply_jitter_ps", worst_case["jitter"] * 1e12)


def noise_budget(bench, records, nominal, filter_parts, pfd_reset, corner):
    """Output phase noise by source at each N, and the worst integrated jitter."""
    temperature = corner_temperature()
    frequency = noise.FREQUENCY
    duty = pfd_reset * FREF
    results = []
    for record in records:
        case = next(case for case in nominal if case["ratio"] == record["ratio"])
        ring = ring_noise.ring_noise(bench, record["band"], record["level"], frequency,
                                     guess=record["ratio"] * FREF)
        spice.progress(f"  N {record['ratio']:2d}  ring noise in {ring['cpu_s']:.0f} CPU s")
        pump = pump_noise.pump_noise(bench, case["code"], record["level"], frequency)
        pump["duty"] = duty
        parts = noise_loop(case, record, filter_parts)
        gate = noise.gate_sigma(GATE_LOAD, GATE_EDGE, bench.vdd, temperature)
        result = noise.budget(frequency, parts, ring, pump,
                              divider={"sigma": gate * math.sqrt(PATH_GATES)},
                              buffer={"sigma": gate * math.sqrt(BUFFER_GATES)},
                              temperature=temperature)
        result["ratio"] = record["ratio"]
        result["ring_f0"] = ring["f0"]
        results.append(result)
        spice.progress(f"  N {record['ratio']:2d}  jitter {result['jitter']['total'] * 1e12:.3f} ps"
                       " (" + ", ".join(f"{name} {value * 1e12:.3f}" for name, value in
                                        result["jitter"].items() if name != "total") + ")")

    # keep the spectra for the datasheet's plot
    (bench.folder / "noise.json").write_text(json.dumps({
        "corner": corner, "estimate": "simulated sensitivities and device noise",
        "frequency": frequency.tolist(),
        "ratios": [{"ratio": result["ratio"], "carrier": result["carrier"],
                    "jitter_ps": {name: value * 1e12 for name, value in result["jitter"].items()},
                    "sources": {name: spectrum.tolist()
                                for name, spectrum in result["sources"].items()},
                    "total": result["total"].tolist()} for result in results]}, indent=1))

    # report the worst N with its sources
    worst_case = max(results, key=lambda result: result["jitter"]["total"])
    spice.progress(f"model: most jitter at N {worst_case['ratio']}")
    spice.report("jitter_ps", worst_case["jitter"]["total"] * 1e12)
    # the buffer's edge noise reaches the ADC whole, not only its 10 kHz to 125 MHz share
    spice.report("buffer_edge_ps", gate * math.sqrt(BUFFER_GATES) * 1e12)
    print(f"jitter_ratio = {worst_case['ratio']}")
    for name, figure in JITTER_FIGURES.items():
        spice.report(figure, worst_case["jitter"][name] * 1e12)
    return {result["ratio"]: result["jitter"]["total"] for result in results}


def cold_start(folder, params, records):
    """Worst cold-start lock time over N, from the logic around the real-number model: the later
    of the lock flag and the time after which the phase error stays within 5 ps. Returns each
    run's largest phase error while lock was asserted, or None when a run failed."""
    times = {"lock_time": [], "flag_time": [], "phase_time": []}
    failures = []
    locked = []
    for record in records:
        run_folder = folder / f"cold_{record['ratio']}"
        run_folder.mkdir(exist_ok=True)

        # A failed cold start leaves the lock figures unprinted, so their rows fail as not
        # measured while the loop's figures above keep theirs.
        try:
            result = rnm.cold_start(run_folder, params, record["ratio"])
        except ModelError as error:
            failures.append(f"N {record['ratio']}: {error}")
            spice.progress(f"  cold start N {record['ratio']} failed: {error}")
            continue
        if result["cal_failed"]:
            failures.append(f"N {record['ratio']}: calibration failed")
            spice.progress(f"  cold start N {record['ratio']}: calibration failed")
            continue
        measure.finite(lock_time=result["lock_time"], flag_time=result["flag_time"],
                       phase_time=result["phase_time"])
        spice.progress(f"  cold start N {record['ratio']}: band {result['band']}, "
                       f"trim {result['trim']}, lock flag {result['flag_time'] * 1e6:.3f} us, "
                       f"phase within 5 ps from {result['phase_time'] * 1e6:.3f} us")
        if result["band"] != record["band"]:
            spice.progress(f"  note: the cold start chose band {result['band']}, "
                           f"the bench measured band {record['band']}")
        codes = sorted({code for code, _ in record["cases"].values()})
        if result["trim"] not in codes:
            spice.progress(f"  note: the cold start chose trim {result['trim']}, the bench's "
                           f"constant {TRIM_CONSTANT} gives {', '.join(map(str, codes))}")
        for key in times:
            times[key].append(result[key])
        locked.append(dict(result, name=f"N {record['ratio']} (integer cold start)"))
    if failures:
        spice.progress(f"model: no lock-time figures, {len(failures)} of {len(records)} cold "
                       "starts failed: " + "; ".join(failures))
        return None
    spice.report("lock_time_us", max(times["lock_time"]) * 1e6)
    spice.report("lock_flag_us", max(times["flag_time"]) * 1e6)
    spice.report("phase_settle_us", max(times["phase_time"]) * 1e6)
    return locked


def locked_phase(integer, fractional, corner):
    """Largest phase error at the PFD while lock was asserted, over the integer and fractional
    cases; not printed when a run of either failed."""
    if integer is None or fractional is None:
        spice.progress(f"model {corner}: no phase_locked_ps figure, because a cold start or a "
                       "fractional run failed")
        return
    spice.progress(f"model {corner}: largest phase error at the PFD while lock was asserted")
    worst = None
    for case in integer + fractional:
        if case["locked_edges"] == 0:
            spice.progress(f"  {case['name']}: lock was never asserted, so the case adds no "
                           "error")
            continue
        error = abs(case["locked_worst"])
        spice.progress(f"  {case['name']}: {case['locked_low'] * 1e12:+.3f} to "
                       f"{case['locked_high'] * 1e12:+.3f} ps over {case['locked_edges']} fb "
                       f"edges, the larger at reference cycle {case['locked_cycle']}")
        # A missed fb edge lies beyond the error's wrap at half a reference period.
        if case["locked_missed"]:
            error = max(error, 0.5 / FREF)
            spice.progress(f"  {case['name']}: fb missed {case['locked_missed']} reference "
                           "cycles with lock asserted, taken as half a reference period")
        if worst is None or error > worst[0]:
            worst = (error, case["name"])
    if worst is None:
        raise MeasureError("lock was never asserted in any case")
    spice.progress(f"model: largest phase error while locked at {worst[1]}")
    spice.report("phase_locked_ps", worst[0] * 1e12)


# Fractional mode

def converter_table(codes, delays, lowest_bit=LOWEST_BIT):
    """Delay of every code: the sum of the bits' weights, each measured alone from lowest_bit
    up and below it a binary share of lowest_bit's weight, plus the measured codes' departure
    from that sum interpolated between them."""
    measured = dict(zip((int(code) for code in codes), (float(delay) for delay in delays)))
    needed = [0] + [1 << bit for bit in range(lowest_bit, 10)]
    missing = [code for code in needed if code not in measured]
    if missing:
        raise MeasureError(f"converter codes not measured: {', '.join(map(str, missing))}")
    lowest = measured[1 << lowest_bit] - measured[0]
    weights = np.array([measured[1 << bit] - measured[0] if bit >= lowest_bit
                        else lowest * 2.0 ** (bit - lowest_bit) for bit in range(10)])
    every = np.arange(rnm.DTC_CODES)
    bits = (every[:, None] >> np.arange(10)) & 1
    summed = measured[0] + bits @ weights
    known = np.array(sorted(measured))
    departure = np.array([measured[code] for code in known]) - summed[known]
    return summed + np.interp(every, known, departure)


def interpolated(table, code):
    """Delay at a code with a fraction, between the two codes about it."""
    return np.interp(code, np.arange(len(table)), table)


def search_span(table, sel_step, ratio_m):
    """S at which the foreground search's two edges meet: the delay at 512 + S/2 less the
    delay at 512 - S/2 equals one half-rate period at M plus the second flip-flop's skew."""
    target = 1 / (ratio_m * FREF) + sel_step
    low, high = 0.0, 2.0 * (SEARCH_CENTRE - 1)
    spread = lambda span: (interpolated(table, SEARCH_CENTRE + span / 2)  # noqa: E731
                           - interpolated(table, SEARCH_CENTRE - span / 2))
    if spread(high) < target:
        raise MeasureError(f"the converter's span about code {SEARCH_CENTRE} is short of "
                           f"{target * 1e12:.1f} ps")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if spread(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def measure_fractional(folder, params, jitter, corner):
    """Converter transfer and detector offsets at this corner, added to the parameter file.

    The detector's decisions take the least integer jitter estimate over N as fb's timing
    noise, because the model's ring and reference carry none and a quiet detector would
    decide each trial of the search all one way.
    """
    spice.progress(f"model {corner}: converter sweep")
    started = spice.cpu_seconds()
    measured = dtc.transfer(folder, CONVERTER_CODES, NOISE_CODES, select=True)
    table = converter_table(measured["codes"], measured["delay_s"])
    noise_points = measured["noise_points"]
    noises = np.sqrt(np.interp(np.arange(rnm.DTC_CODES), list(noise_points),
                               np.square(list(noise_points.values()))))
    sel_step = measured["sel_step_s"]
    width = measured["width_s"]
    swept = spice.cpu_seconds()
    fit = np.polyfit(np.arange(rnm.DTC_CODES), table, 1)
    spice.progress(f"  converter: {len(CONVERTER_CODES)} codes measured, delay "
                   f"{table[0] * 1e12:.1f} to {table[-1] * 1e12:.1f} ps, LSB {fit[0] * 1e12:.4f} ps (least squares), "
                   f"sel step {sel_step * 1e12:+.3f} ps, out high {width * 1e12:.1f} ps, noise "
                   + ", ".join(f"{value * 1e12:.3f}" for value in noise_points.values())
                   + f" ps at codes {', '.join(map(str, noise_points))} (estimate)")

    spice.progress(f"model {corner}: detector offsets at trim {', '.join(map(str, DETECTOR_CODES))}")
    detector_folder = spice.prepare(folder / "bbpd")
    spice.write_corner(detector_folder)
    found = bbpd.detector(detector_folder, DETECTOR_CODES)
    offsets = np.interp(np.arange(rnm.BBPD_TRIMS), DETECTOR_CODES,
                        [found["offsets"][code] for code in DETECTOR_CODES])
    settle = max(row["settle"] for row in found["judged"].rows if row["valid"])
    spice.progress("  detector offset " + ", ".join(
        f"trim {code} {found['offsets'][code] * 1e12:+.2f} ps" for code in DETECTOR_CODES)
        + f", window {found['window'] * 1e12:.3f} ps, early settled {settle * 1e9:.3f} ns; "
        f"fb's timing noise at its decisions {jitter * 1e12:.3f} ps rms (the least integer "
        "jitter estimate over N)")
    spice.progress(f"  converter {swept - started:.0f} CPU s, detector "
                   f"{spice.cpu_seconds() - swept:.0f} CPU s")

    # The model checks each edge against the converter's settling row, not a measured time.
    converter = {"delays": table, "noises": noises, "sel_step": sel_step, "width": width,
                 "settle": CONVERTER_SETTLE}
    rnm.write_fractional(params, converter,
                         {"offsets": offsets, "window": found["window"], "settle": settle,
                          "jitter": jitter})
    return converter


def code_base(slope):
    """Code at a residue of 0 in fractional mode, K codes a modulus step: 512 - K/2."""
    return SEARCH_CENTRE - slope / 2


def timing_parts(case, table, ratio_m, slope):
    """Timing errors at the PFD of each measured fb edge, split into the code's quantization,
    the gain error and the converter's nonlinearity, with their sum.

    Each fb edge leaves divn early by its residue r times the modulus step, r counted from the
    periods divn used, and the converter adds its delay at the code it used. The logic's code
    is 512 - K/2 + K r, so r's unknown origin is taken from the codes' mean departure from that
    line. The table's least-squares line over the codes from 512 - K/2 to 512 + K/2 gives the
    LSB that the quantization and the nonlinearity are measured in, and K times that LSB
    against the step the gain error.
    """
    ratio = ratio_m + case["fraction"] / FRACTION_SCALE
    step = 1 / (ratio * FREF)
    phase = np.cumsum(case["periods"]) - case["periods"][0]
    codes = case["codes"]
    base = code_base(slope)
    residue = ratio * np.arange(phase.size) - phase
    residue += np.mean((codes - base) / slope - residue)
    span = np.arange(max(0, math.floor(base)),
                     min(rnm.DTC_CODES, math.ceil(base + slope) + 1))
    lsb, offset = np.polyfit(span, table[span], 1)
    return {"quantization": (codes - base - slope * residue) * lsb,
            "gain": (slope * lsb - step) * residue,
            "nonlinearity": table[codes] - offset - lsb * codes,
            "sum": table[codes] - step * residue,
            "gain_error": slope * lsb / step - 1}


def static_spur(table, slope, ratio_m, fraction, transfer):
    """Largest line of the converter's static error over one period of the accumulator,
    from 0 with no dither and the code unrounded, through the loop: (offset Hz, dBc)."""
    ratio = ratio_m + fraction / FRACTION_SCALE
    residue = (np.arange(FRACTION_SCALE, dtype=np.int64) * fraction % FRACTION_SCALE) / FRACTION_SCALE
    errors = interpolated(table, code_base(slope) + slope * residue) - residue / (ratio * FREF)
    frequency, level = noise.line_spurs(errors, FREF, 2 * ratio * FREF, transfer)
    index = int(np.argmax(level))
    return float(frequency[index]), float(level[index])


def fractional(folder, params, converter, records, nominal, filter_parts, budgets, corner):
    """Fractional cold starts at M = 5, 7 and 9 and the rows' figures over their cases; the
    cases' largest phase errors while lock was asserted, or None when a run failed."""
    table = np.asarray(converter["delays"])
    started = spice.cpu_seconds()
    unsettled = 0
    rows = []
    cal_times = []
    lsb_errors = []
    failures = []
    locked = []
    for ratio_m, cases in FRACTION_RUNS:
        labels = dict((code, label) for label, code in cases)
        name = f"M {ratio_m} from a = {cases[0][0]}"
        # A failed run leaves the fractional figures unprinted, so their rows fail as not
        # measured while the integer rows above keep their figures.
        try:
            run = rnm.frac_cold(folder / f"frac_{ratio_m}_{cases[0][1]}", params, ratio_m,
                                [code for _, code in cases], SETTLE_CYCLES, MEASURE_CYCLES,
                                FRACTION_CYCLES_LIMIT, seed=FRACTION_SEED)
        except ModelError as error:
            failures.append(f"{name}: {error}")
            spice.progress(f"  {name}: fractional run failed: {error}")
            continue

        # Judge the learned LSB against the converter's codes in one half-rate period about the
        # search's centre; the second flip-flop's skew is part of the error.
        span = search_span(table, 0.0, ratio_m)
        aim = search_span(table, converter["sel_step"], ratio_m)
        lsb_error = (run["lsb_code"] / 16) / (ratio_m * span) - 1
        lsb_time = run["lsb_cycle"] / FREF
        lsb_errors.append(abs(lsb_error))
        if abs(lsb_error) <= LSB_TOLERANCE:
            cal_times.append(lsb_time)
        else:
            cal_times.append(FRACTION_CYCLES_LIMIT / FREF)
            spice.progress(f"  {name}: the LSB is {lsb_error * 100:+.3f}% off, outside "
                           f"{LSB_TOLERANCE * 100:g}%, so the calibration time given is the "
                           f"run's limit of {FRACTION_CYCLES_LIMIT / FREF * 1e6:g} us")
        unsettled += run["unsettled"]
        if run["unsettled"]:
            spice.progress(f"  {name}: {run['unsettled']} converter edges entered sooner "
                           f"than {CONVERTER_SETTLE * 1e9:g} ns after a load, "
                           f"{sum(case['unsettled'] for case in run['cases'])} of them in the "
                           "measured cycles")
        spice.progress(f"  {name}: cold start, DTCLSB "
                       f"{run['lsb_code'] / 16:.4f} codes a reference period at "
                       f"{lsb_time * 1e6:.3f} us against {ratio_m * span:.4f} (LSB error "
                       f"{lsb_error * 100:+.4f}%) and the search's own aim with the second "
                       f"flip-flop's skew {ratio_m * aim:.4f}")

        # the loop and integer budget of the nearest N
        record = next(record for record in records if record["ratio"] == 2 * ratio_m)
        case = next(case for case in nominal if case["ratio"] == 2 * ratio_m)
        parts = noise_loop(case, record, filter_parts)
        transfer = lambda frequency, parts=parts: noise.input_transfer(  # noqa: E731
            loop.open_loop(frequency, **parts))
        integer = max(budgets[2 * ratio_m], budgets[2 * ratio_m + 2])
        for result in run["cases"]:
            spread = math.sqrt(np.mean(np.square(converter["noises"][result["codes"]])))
            converter_noise = noise.jitter(
                noise.FREQUENCY, noise.timing_phase(spread, FREF, 2 * ratio_m * FREF,
                                                    transfer(noise.FREQUENCY)),
                2 * ratio_m * FREF)
            row = frac_case(result, table, ratio_m, labels[result["fraction"]], transfer,
                            integer, converter_noise, run["lsb_code"], lsb_time, lsb_error)
            rows.append(row)
            start = "cold start" if result["take"] == 0 else "written in lock"
            locked.append(dict(result, name=f"N {row['ratio']:.6f} (a = {row['label']}, {start})"))

    spice.progress(f"  fractional runs and estimates: {spice.cpu_seconds() - started:.0f} CPU s")
    if failures:
        spice.progress(f"model {corner}: no fractional figures, {len(failures)} of "
                       f"{len(FRACTION_RUNS)} runs failed: " + "; ".join(failures))
        return None

    # keep jitter and spur against the fraction for the datasheet's plot
    (folder / "frac.json").write_text(json.dumps({
        "corner": corner, "estimate": "simulated sensitivities, device noise and the "
        "converter's transfer measured on transistors, through the linear loop",
        "measure_cycles": MEASURE_CYCLES, "cases": rows}, indent=1))

    # report the worst case of each row
    for key, name in (("total", "jitter"), ):
        worst_case = max(rows, key=lambda row: row["jitter_ps"][key])
        spice.progress(f"model: most fractional {name} at N {worst_case['ratio']:.6f} "
                       f"(a = {worst_case['label']})")
    worst_spur = max(rows, key=lambda row: row["spur_dbc"])
    spice.progress(f"model: largest fractional spur at N {worst_spur['ratio']:.6f} "
                   f"(a = {worst_spur['label']}), {worst_spur['spur_offset_hz'] / 1e3:.3f} kHz "
                   "offset")
    spice.report("frac_jitter_ps", max(row["jitter_ps"]["total"] for row in rows))
    spice.report("frac_spur_dbc", worst_spur["spur_dbc"])
    spice.report("frac_frequency_ppm", max(abs(row["frequency_ppm"]) for row in rows))
    spice.report("frac_cal_us", max(cal_times) * 1e6)
    spice.report("frac_lsb_error_pct", max(lsb_errors) * 100)
    spice.report("frac_unsettled_edges", unsettled)
    return locked


def frac_case(result, table, ratio_m, label, transfer, integer, converter_noise, lsb_code,
              lsb_time, lsb_error):
    """Figures of one fractional case, printed as it goes."""
    fraction = result["fraction"]
    ratio = ratio_m + fraction / FRACTION_SCALE
    frequency = result["ring_cycles"] / result["seconds"]
    ppm = (frequency / (2 * ratio * FREF) - 1) * 1e6
    slope = lsb_code / 16 / ratio
    timing = timing_parts(result, table, ratio_m, slope)
    jitter = {name: noise.sequence_jitter(timing[name], FREF, transfer)
              for name in ("quantization", "gain", "nonlinearity", "sum")}
    total = math.sqrt(integer ** 2 + converter_noise ** 2 + jitter["sum"] ** 2)
    offset, spur = static_spur(table, slope, ratio_m, fraction, transfer)
    rest = result["errors"][result["sels"] == 0]
    start = "cold start" if result["take"] == 0 else f"written at {result['take'] / FREF * 1e6:.3f} us"
    spice.progress(f"  N {2 * ratio:.6f} (a = {label}): {start}, LSB from the cold start's search "
                   f"at {lsb_time * 1e6:.3f} us ({lsb_error * 100:+.4f}%), measured from "
                   f"{result['start'] / FREF * 1e6:.3f} us in band {result['band']}, trim "
                   f"{result['trim']}; {ppm:+.4f} ppm; gain in use "
                   f"{timing['gain_error'] * 100:+.4f}%; jitter {total * 1e12:.3f} ps (integer "
                   f"{integer * 1e12:.3f}, converter noise {converter_noise * 1e12:.3f}, "
                   f"quantization {jitter['quantization'] * 1e12:.3f}, gain "
                   f"{jitter['gain'] * 1e12:.3f}, nonlinearity {jitter['nonlinearity'] * 1e12:.3f}, "
                   f"the three together {jitter['sum'] * 1e12:.3f}); spur {spur:.1f} dBc at "
                   f"{offset / 1e3:.3f} kHz; phase error at the PFD {np.mean(rest) * 1e12:+.3f} ps "
                   f"mean, {np.std(rest) * 1e12:.3f} ps rms in the run")
    return {"m": ratio_m, "ratio": 2 * ratio, "fraction": fraction / FRACTION_SCALE,
            "label": label, "frequency_ppm": ppm, "gain_error_pct": timing["gain_error"] * 100,
            "jitter_ps": {"total": total * 1e12, "integer": integer * 1e12,
                          "converter noise": converter_noise * 1e12,
                          **{name: value * 1e12 for name, value in jitter.items()}},
            "spur_dbc": spur, "spur_offset_hz": offset, "lsb_error_pct": lsb_error * 100,
            "lsb_us": lsb_time * 1e6}


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, loop.LoopError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
