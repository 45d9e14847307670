#!/usr/bin/env python3
"""Loop model bench."""

import argparse
import json
import math
import os
import pathlib
import re
import sys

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
    blocks = measure_blocks(bench, filter_parts, RATIOS)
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

    # run the cold start with the logic, every N
    cold_start(folder, blocks["params"], records)

    # estimate the jitter from sensitivities and device noise, every N
    spice.progress(f"model {corner}: noise budget, an estimate from simulated sensitivities "
                   "and device noise")
    noise_budget(bench, records, nominal, filter_parts, blocks["values"]["pfd_reset"], corner)

    # estimate the jitter of supply noise through the ring's pushing, every N
    spice.progress(f"model {corner}: supply pushing, and the jitter that {SUPPLY_NOISE * 1e3:g} mV "
                   f"rms of white supply noise to {SUPPLY_BAND / 1e6:g} MHz adds, an estimate "
                   "kept apart from jitter_ps")
    supply_budget(bench, records, nominal, filter_parts)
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


def cold_start(folder, params, records):
    """Worst cold-start lock time over N, from the logic around the real-number model: the later
    of the lock flag and the time after which the phase error stays within 5 ps."""
    times = {"lock_time": [], "flag_time": [], "phase_time": []}
    for record in records:
        run_folder = folder / f"cold_{record['ratio']}"
        run_folder.mkdir(exist_ok=True)
        result = rnm.cold_start(run_folder, params, record["ratio"])
        if result["cal_failed"]:
            raise MeasureError(f"N {record['ratio']}: calibration failed in the cold start")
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
    spice.report("lock_time_us", max(times["lock_time"]) * 1e6)
    spice.report("lock_flag_us", max(times["flag_time"]) * 1e6)
    spice.report("phase_settle_us", max(times["phase_time"]) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, loop.LoopError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
