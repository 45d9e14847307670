"""Real-number loop runs in Icarus."""

import math
import pathlib
import re
import subprocess

import numpy as np

import measure
from plan import FREF
from spice import ROOT, progress

TREF = 1 / FREF

# first reference edge of the phase-step testbench, s
FIRST_REFERENCE = 4e-9

SCALAR_KEYS = ("vdd", "ring_tzero", "ring_tunit", "ring_span", "cp_up_lsb", "cp_dn_lsb",
               "pfd_reset", "pfd_delay", "div2_delay", "divn_delay", "chain_fmax", "r1", "c1",
               "c2", "vset_r", "vctrl_leak", "bias_settle")

MODEL_SOURCES = ("model/rnm_pkg.sv", "model/ring_model.sv", "model/div2_model.sv",
                 "model/divn_model.sv", "model/cal_counter_model.sv", "model/pfd_model.sv",
                 "model/cp_model.sv", "model/loop_filter_model.sv", "model/bias_model.sv",
                 "model/dtc_model.sv", "model/bbpd_model.sv", "model/pll_core_model.sv")

# the converter's codes and the detector's trim codes
DTC_CODES = 1024
BBPD_TRIMS = 16
CONVERTER_KEYS = ("sel_step", "width", "settle")
DETECTOR_KEYS = ("window", "settle", "jitter")

LOGIC_SOURCES = ("rtl/pll_regs.sv", "rtl/pll_seq.sv", "rtl/pll_band.sv", "rtl/pll_trim.sv",
                 "rtl/pll_lock.sv", "rtl/pll_frac_divide.sv", "rtl/pll_frac_cal.sv",
                 "rtl/pll_frac.sv", "rtl/pll_ctrl.sv")

# MODE register: fractional with dither
FRACTIONAL_MODE = 0x03
FRACTION_BITS = 20

# The cold start's phase condition: every fb edge within PHASE_LIMIT of its reference edge
# for HOLD_CYCLES edges running.
PHASE_LIMIT = 5e-12
HOLD_CYCLES = 256

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ModelError(Exception):
    """A model run failed to compile, stopped on an assertion or wrote unusable output."""


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ModelError(f"parameter {name} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise ModelError(f"parameter {name} is not finite: {value!r}")
    return number


def write_params(path, values, bands=None, codes=None, converter_delay=None):
    """Write a model parameter file.

    values holds every scalar key, bands maps a band code to its (f_low, f_high) at 0.36 and
    0.64 vdd, and codes maps a trim code to its measured (up, dn) currents. converter_delay,
    when given, is the converter's delay at the integer code (dtc_fixed), which puts its
    retiming flip-flop and that delay in the model's fb path.
    """
    missing = [key for key in SCALAR_KEYS if key not in values]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    unknown = sorted(set(values) - set(SCALAR_KEYS))
    if unknown:
        raise ModelError(f"unknown parameters: {', '.join(unknown)}")
    lines = [f"{key} {_finite(key, values[key]):.12g}" for key in SCALAR_KEYS]

    for code, pair in sorted((bands or {}).items()):
        if int(code) != code or not 0 <= code <= 127:
            raise ModelError(f"band code {code!r} is not 0 to 127")
        low, high = (_finite(f"band {code}", value) for value in pair)
        lines.append(f"band {int(code)} {low:.12g} {high:.12g}")
    for code, pair in sorted((codes or {}).items()):
        if int(code) != code or not 1 <= code <= 31:
            raise ModelError(f"trim code {code!r} is not 1 to 31")
        up, dn = (_finite(f"cp_code {code}", value) for value in pair)
        lines.append(f"cp_code {int(code)} {up:.12g} {dn:.12g}")
    if converter_delay is not None:
        delay = _finite("dtc_fixed", converter_delay)
        if delay <= 0:
            raise ModelError(f"dtc_fixed {delay!r} is not a positive delay")
        lines.append(f"dtc_fixed {delay:.12g}")

    path = pathlib.Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def write_fractional(path, converter, detector):
    """Add the converter's and the detector's lines to a parameter file.

    converter holds delays (1024 delays from the retiming clock's edge to out at sel 0, s,
    one a code) with noises (their rms noise), sel_step (delay through sel 1 less delay
    through sel 0 less one clk period), width (out's high time) and settle (load to a settled
    delay). detector holds offsets (16 fb-less-ref times at which early changes, one a trim
    code), window (the span of fb timing with an unsettled decision), settle (ref edge to
    early valid) and jitter (fb's rms timing noise against ref in lock, drawn at each
    decision).
    """
    delays = list(converter.get("delays", ()))
    noises = list(converter.get("noises", ()))
    offsets = list(detector.get("offsets", ()))
    if len(delays) != DTC_CODES or len(noises) != DTC_CODES:
        raise ModelError(f"{len(delays)} converter delays and {len(noises)} noises, "
                         f"{DTC_CODES} of each needed")
    if len(offsets) != BBPD_TRIMS:
        raise ModelError(f"{len(offsets)} detector offsets, {BBPD_TRIMS} needed")
    missing = ([f"converter {key}" for key in CONVERTER_KEYS if key not in converter]
               + [f"detector {key}" for key in DETECTOR_KEYS if key not in detector])
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    lines = []
    for code, (delay, noise) in enumerate(zip(delays, noises)):
        value = _finite(f"dtc_delay {code}", delay)
        spread = _finite(f"dtc_delay {code} noise", noise)
        if value <= 0 or spread < 0:
            raise ModelError(f"dtc_delay {code}: delay {value!r} or noise {spread!r} out of range")
        lines.append(f"dtc_delay {code} {value:.12g} {spread:.6g}")
    for key in CONVERTER_KEYS:
        lines.append(f"dtc_{key} {_finite(f'dtc_{key}', converter[key]):.12g}")
    for trim, offset in enumerate(offsets):
        lines.append(f"bbpd_offset {trim} {_finite(f'bbpd_offset {trim}', offset):.12g}")
    for key in DETECTOR_KEYS:
        lines.append(f"bbpd_{key} {_finite(f'bbpd_{key}', detector[key]):.12g}")
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"parameter file {path} does not exist")
    with path.open("a") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def compile_bench(folder, top, sources):
    """Compile a testbench and the sources named from the project root into folder."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = [ROOT / source for source in sources]
    absent = [str(path) for path in paths if not path.is_file()]
    if absent:
        raise ModelError(f"sources missing: {', '.join(absent)}")
    output = folder / f"{top}.vvp"
    try:
        result = subprocess.run(
            ["iverilog", "-g2012", "-o", str(output), "-s", top] + [str(path) for path in paths],
            capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ModelError("iverilog is not on PATH") from error
    (folder / f"{top}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.is_file():
        raise ModelError(f"{top}: compile failed:\n{(result.stdout + result.stderr)[-2000:]}")
    return output


def run_bench(program, folder, name, plusargs):
    """Run a compiled testbench and return its output lines; raise on any failure.

    Every testbench ends itself after a set number of reference cycles.
    """
    folder = pathlib.Path(folder)
    command = ["vvp", "-n", str(program)] + [f"+{key}={value}" for key, value in plusargs.items()]
    # Stop at the first failure line, because Icarus can keep printing after a $fatal
    # raised inside a package task.
    output = []
    failure = None
    try:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        raise ModelError("vvp is not on PATH") from error
    with process:
        for line in process.stdout:
            output.append(line)
            if line.startswith("RNM_FAIL"):
                failure = line.strip()
                process.kill()
                break
        process.wait()
    (folder / f"{name}.log").write_text("".join(output))
    if failure:
        raise ModelError(f"{name}: {failure[len('RNM_FAIL '):]}")
    if process.returncode != 0:
        raise ModelError(f"{name}: vvp exit code {process.returncode}, see {folder / (name + '.log')}")
    lines = "".join(output).splitlines()
    if "DONE" not in lines:
        raise ModelError(f"{name}: the testbench did not reach its end")
    return lines


def _parse(lines, patterns, name):
    """Split testbench lines by tag; a line that fits no pattern is garbled."""
    records = {tag: [] for tag in patterns}
    for line in lines:
        if line == "DONE":
            continue
        tag = line.split(" ", 1)[0]
        if tag not in patterns or not re.fullmatch(patterns[tag], line):
            raise ModelError(f"{name}: garbled output line {line!r}")
        records[tag].append([float(field) for field in line.split()[1:]])
    return records


def phase_step_trace(folder, params_path, ratio, band, trim, vctrl, vc1, error, cycles):
    """Phase step of the model's analog loop: edges and filter state at each reference edge."""
    folder = pathlib.Path(folder)
    if ratio not in range(10, 21, 2):
        raise ModelError(f"ratio {ratio} is not 10 to 20 in steps of 2")
    if band not in range(128) or trim not in range(1, 32) or cycles < 1:
        raise ModelError(f"band {band}, trim {trim} or cycles {cycles} out of range")
    for name, value in (("vctrl", vctrl), ("vc1", vc1), ("error", error)):
        _finite(name, value)
    if not pathlib.Path(params_path).is_file():
        raise ModelError(f"parameter file {params_path} does not exist")
    progress(f"rnm: phase step N = {ratio}, band {band}, trim {trim}, {error * 1e12:.2f} ps, "
             f"{cycles} cycles")
    program = compile_bench(folder, "phase_step_tb", MODEL_SOURCES + ("tb/phase_step_tb.sv",))
    lines = run_bench(program, folder, "phase_step", {
        "params": pathlib.Path(params_path).resolve(), "ratio": int(ratio), "band": int(band),
        "trim": int(trim), "vctrl": f"{vctrl:.12g}", "vc1": f"{vc1:.12g}",
        "error": f"{error:.12g}", "cycles": int(cycles)})
    records = _parse(lines, {"REF": rf"REF {NUMBER} {NUMBER} {NUMBER}", "FB": rf"FB {NUMBER}"},
                     "phase_step")
    reference = np.array(records["REF"]).reshape(-1, 3)
    fb_edges = np.array(records["FB"]).reshape(-1) * 1e-12
    if reference.shape[0] != cycles:
        raise ModelError(f"phase_step: {reference.shape[0]} reference edges, {cycles} expected")
    ref_edges = reference[:, 0] * 1e-12
    if fb_edges.size == 0:
        raise ModelError("phase_step: no fb edge")
    errors = measure.phase_errors(ref_edges, fb_edges)
    if np.any(np.abs(errors) >= TREF / 2):
        raise ModelError("phase_step: an fb edge lies half a reference period or more from its "
                         "reference edge")
    return {"ref": ref_edges, "fb": fb_edges, "errors": errors,
            "vctrl": reference[:, 1], "vc1": reference[:, 2]}


def phase_step(folder, params_path, ratio, band, trim, vctrl, vc1, error, cycles):
    """Phase errors (fb edge less ref edge, s, positive when fb lags), one a reference cycle."""
    return phase_step_trace(folder, params_path, ratio, band, trim, vctrl, vc1, error,
                            cycles)["errors"]


def cold_start_times(lines, cycles_limit, phase_limit=PHASE_LIMIT, hold_cycles=HOLD_CYCLES):
    """Lock flag, phase settling and codes from the output of cold_start_tb."""
    records = _parse(lines, {
        "LOCK": rf"LOCK {NUMBER} \d+ \d+ [01] [01]",
        "SETTLED": rf"SETTLED {NUMBER} \d+ {NUMBER}",
        "UNLOCK": rf"UNLOCK {NUMBER}",
        "TIMEOUT": r"TIMEOUT \d+ \d+ \d+ [01]",
        "CAL_FAILED": rf"CAL_FAILED {NUMBER}",
        "LOCK_LOST": rf"LOCK_LOST {NUMBER}",
        "LOCKED": rf"LOCKED \d+ \d+ {NUMBER} {NUMBER} -?\d+"}, "cold_start")
    if len(records["LOCK"]) > 1 or len(records["SETTLED"]) > 1:
        raise ModelError("cold_start: more than one LOCK or SETTLED line")
    if len(records["LOCKED"]) != 1:
        raise ModelError(f"cold_start: {len(records['LOCKED'])} LOCKED lines, one needed")
    if records["TIMEOUT"]:
        _, band, trim, failed = records["TIMEOUT"][0]
        if records["LOCK"]:
            raise ModelError(f"cold_start: the lock flag rose at "
                             f"{records['LOCK'][0][0] * 1e-6:.3f} us, but the phase error did not "
                             f"stay within {phase_limit * 1e12:g} ps for {hold_cycles} cycles "
                             f"within {cycles_limit} reference cycles")
        raise ModelError(f"cold_start: no lock within {cycles_limit} reference cycles "
                         f"(band {int(band)}, trim {int(trim)}, calibration failed {int(failed)})")
    if not records["LOCK"]:
        raise ModelError("cold_start: no lock line")
    if records["UNLOCK"]:
        raise ModelError(f"cold_start: the lock flag fell at "
                         f"{records['UNLOCK'][0][0] * 1e-6:.3f} us after it rose")
    if not records["SETTLED"]:
        raise ModelError("cold_start: no phase settling line")
    flag_time, band, trim, failed, lost = records["LOCK"][0]
    phase_time, stretch, worst = records["SETTLED"][0]
    if stretch < hold_cycles or worst > phase_limit * 1e12 or phase_time < 0:
        raise ModelError(f"cold_start: settling line {phase_time} {stretch:.0f} {worst} does not "
                         f"show {hold_cycles} cycles within {phase_limit * 1e12:g} ps")
    return {"lock_time": max(flag_time, phase_time) * 1e-12, "flag_time": flag_time * 1e-12,
            "phase_time": phase_time * 1e-12, "band": int(band), "trim": int(trim),
            "cal_failed": bool(failed), "lock_lost": bool(lost),
            "failures": len(records["CAL_FAILED"]), "losses": len(records["LOCK_LOST"]),
            **locked_phase(records["LOCKED"][0])}


def cold_start(folder, params_path, ratio, cycles_limit=5000):
    """Cold start of pll_ctrl around the model core: reset, DIV = M, CTRL = enable and
    auto_relock, then lock. Times run from the CTRL write. flag_time is the rise of lock,
    phase_time the reference edge after which every fb edge lies within PHASE_LIMIT of its
    reference edge, and lock_time the later of the two. The largest phase error while lock was
    asserted (locked_phase()) covers the run to its end."""
    folder = pathlib.Path(folder)
    if ratio not in range(10, 21, 2):
        raise ModelError(f"ratio {ratio} is not 10 to 20 in steps of 2")
    if not pathlib.Path(params_path).is_file():
        raise ModelError(f"parameter file {params_path} does not exist")
    progress(f"rnm: cold start N = {ratio}, at most {cycles_limit} reference cycles")
    program = compile_bench(folder, "cold_start_tb",
                            MODEL_SOURCES + LOGIC_SOURCES + ("tb/cold_start_tb.sv",))
    lines = run_bench(program, folder, "cold_start", {
        "params": pathlib.Path(params_path).resolve(), "ratio": int(ratio),
        "cycles_limit": int(cycles_limit), "phase_limit": f"{PHASE_LIMIT:.6g}",
        "hold_cycles": HOLD_CYCLES})
    return cold_start_times(lines, cycles_limit)


def locked_phase(fields):
    """Phase errors while lock was asserted, from a LOCKED line's last five fields: fb edges
    with lock asserted, reference cycles with lock asserted and no fb edge, the most negative
    and the most positive error (ps, 0 when there is none) and the reference cycle of the
    larger. locked_worst is the larger of the two, with its sign."""
    edges, missed, low, high, cycle = fields
    worst = low if -low > high else high
    return {"locked_edges": int(edges), "locked_missed": int(missed), "locked_low": low * 1e-12,
            "locked_high": high * 1e-12, "locked_worst": worst * 1e-12, "locked_cycle": int(cycle)}


def frac_lines(lines, fractions):
    """Cases of a fractional run from the output of frac_model_cold_tb."""
    records = _parse(lines, {
        "TAKE": r"TAKE \d+ \d+",
        "LSB": r"LSB -?\d+ \d+",
        "CASE": r"CASE \d+ \d+ \d+ \d+ \d+",
        "EDGE": rf"EDGE \d+ \d+ [01] {NUMBER}",
        "FREQ": rf"FREQ \d+ {NUMBER} {NUMBER} \d+",
        "UNSETTLED": r"UNSETTLED \d+",
        "LOCK": r"LOCK \d+",
        "UNLOCK": r"UNLOCK \d+",
        "LOCKED": rf"LOCKED \d+ \d+ \d+ {NUMBER} {NUMBER} -?\d+",
        "CAL_FAILED": r"CAL_FAILED \d+",
        "TIMEOUT": r"TIMEOUT \d+"}, "frac_cold")
    if records["CAL_FAILED"]:
        raise ModelError(f"frac_cold: calibration failed at reference cycle "
                         f"{int(records['CAL_FAILED'][0][0])}")
    if records["TIMEOUT"]:
        stopped = (f"; lock was never asserted in case {int(records['LOCKED'][-1][0])}"
                   if records["LOCKED"] and records["LOCKED"][-1][1] == 0 else "")
        raise ModelError(f"frac_cold: {len(records['FREQ'])} of {len(fractions)} cases measured "
                         f"within {int(records['TIMEOUT'][0][0])} reference cycles{stopped}")
    if len(records["LSB"]) != 1 or len(records["UNSETTLED"]) != 1:
        raise ModelError(f"frac_cold: {len(records['LSB'])} LSB and {len(records['UNSETTLED'])} "
                         "UNSETTLED lines, one of each needed")
    if len(records["CASE"]) != len(fractions) or len(records["FREQ"]) != len(fractions):
        raise ModelError(f"frac_cold: {len(records['CASE'])} cases begun and "
                         f"{len(records['FREQ'])} measured, {len(fractions)} expected")
    if [int(row[0]) for row in records["LOCKED"]] != list(range(len(fractions))):
        raise ModelError(f"frac_cold: {len(records['LOCKED'])} LOCKED lines, one for each of the "
                         f"{len(fractions)} cases in order needed")

    # split the edges between the cases in order
    edges = np.array(records["EDGE"]).reshape(-1, 4)
    lsb_cycle, lsb_value = records["LSB"][0]
    takes = {0: 0}
    takes.update({int(index): int(cycle) for index, cycle in records["TAKE"]})
    cases = []
    begun = 0
    for (index, fraction, start, band, trim), (_, phase, span, unsettled), locked in zip(
            records["CASE"], records["FREQ"], records["LOCKED"]):
        index = int(index)
        if index != len(cases) or int(fraction) != fractions[index]:
            raise ModelError(f"frac_cold: case line {index} does not follow the order asked")
        count = int(round(span * 1e-12 * FREF))
        part = edges[begun:begun + count]
        begun += count
        if part.shape[0] != count:
            raise ModelError(f"frac_cold: case {index} has {part.shape[0]} fb edges, "
                             f"{count} expected")
        cases.append({"fraction": int(fraction), "take": takes.get(index, 0),
                      "start": int(start), "band": int(band), "trim": int(trim),
                      "periods": part[:, 0].astype(int), "codes": part[:, 1].astype(int),
                      "sels": part[:, 2].astype(int), "errors": part[:, 3] * 1e-12,
                      "ring_cycles": phase, "seconds": span * 1e-12,
                      "unsettled": int(unsettled), **locked_phase(locked[1:])})
    if begun != edges.shape[0]:
        raise ModelError(f"frac_cold: {edges.shape[0] - begun} fb edges outside the cases")
    return {"lsb_cycle": int(lsb_cycle), "lsb_code": int(lsb_value),
            "unsettled": int(records["UNSETTLED"][0][0]),
            "locks": [int(row[0]) for row in records["LOCK"]],
            "unlocks": [int(row[0]) for row in records["UNLOCK"]], "cases": cases}


def frac_cold(folder, params_path, ratio_m, fractions, settle_cycles, measure_cycles,
              cycles_limit, seed=1, mode=FRACTIONAL_MODE):
    """Fractional cold start of pll_ctrl around the model core at M = ratio_m with the first
    fraction, then each further fraction written in turn, each measured in lock.

    Every case waits until lock has held for settle_cycles and then records measure_cycles
    fb edges. Returns the learned DTCLSB (lsb_code, 12.4 fixed point) with the reference
    cycle from the CTRL write at which it was read, the count of converter edges that entered
    sooner after a load than it settles (unsettled), and for each case its fb edges (divn's
    period in half-rate cycles, the converter's code and sel, the phase error), the ring's
    cycles over the measurement, interpolated between its edges, its own unsettled count and
    its largest phase error while lock was asserted (locked_phase()), from its cold start or its
    write to the end of its measurement.
    """
    folder = pathlib.Path(folder)
    if ratio_m not in range(5, 10):
        raise ModelError(f"M = {ratio_m} is not 5 to 9")
    if not fractions or any(not 0 <= value < 1 << FRACTION_BITS for value in fractions):
        raise ModelError(f"fractions {fractions!r} are not 20-bit codes")
    if not pathlib.Path(params_path).is_file():
        raise ModelError(f"parameter file {params_path} does not exist")
    progress(f"rnm: fractional cold start M = {ratio_m}, {len(fractions)} fractions, "
             f"{settle_cycles} settling and {measure_cycles} measured cycles each, at most "
             f"{cycles_limit} reference cycles")
    program = compile_bench(folder, "frac_model_cold_tb",
                            MODEL_SOURCES + LOGIC_SOURCES + ("tb/frac_model_cold_tb.sv",))
    plusargs = {"params": pathlib.Path(params_path).resolve(), "m": int(ratio_m),
                "mode": int(mode), "cases": len(fractions), "settle_cycles": int(settle_cycles),
                "measure_cycles": int(measure_cycles), "cycles_limit": int(cycles_limit),
                "seed": int(seed)}
    plusargs.update({f"frac{index}": int(value) for index, value in enumerate(fractions)})
    lines = run_bench(program, folder, "frac_cold", plusargs)
    return frac_lines(lines, list(fractions))
