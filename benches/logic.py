#!/usr/bin/env python3
"""Logic bench around the real-number core."""

import concurrent.futures
import math
import pathlib
import re
import subprocess
import sys

import spice

from plan import FREF, RATIOS, WINDOW_COUNT_CYCLES

ROOT = spice.ROOT
RTL = [ROOT / "rtl" / f"{name}.sv"
       for name in ("pll_ctrl", "pll_regs", "pll_seq", "pll_band", "pll_trim", "pll_lock",
                    "pll_frac", "pll_frac_cal", "pll_frac_divide")]
CASES = ROOT / "tests" / "cases"
PARAMETER_SETS = ("typical", "slow", "fast")
LOCK_TIME_LIMIT_NS = 10000.0
SIMULATIONS = 2
OUTPUT_LINES = 2000
RESET_OUTPUTS = 17
LOCK_WINDOW_CYCLES = 512
OFF_FREQUENCY_CYCLES = 2048
OFF_FREQUENCY_ERRORS = (0.005, -0.005, 0.01, -0.01)
FB_ERROR_FLOOR_PPM = 20.0

# fractional cases
FRAC_TB = [ROOT / "tb" / "frac_logic_tb.sv", ROOT / "tb" / "frac_logic_core.sv"]
FRACTION_BITS = 20
LSB_TOLERANCE_PCT = 0.15
RESIDUE_TOLERANCE_CODES = 4.0
RESIDUE_CYCLES = 300
THIRD = (1 << FRACTION_BITS) // 3 + (1 << (FRACTION_BITS - 14))

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9]+(?:\.[0-9]+)?|[a-z_]+)$")
FAILURE_MARKERS = ("RNM_FAIL", "FATAL", "ERROR", "Error", "error:", "Assertion")


class BenchError(Exception):
    """A step of the bench could not run or gave no usable output."""


# output of one simulation
def parse_run(text):
    """Figures printed as 'name = value' by a testbench run that reached CASE_END."""
    figures = {}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        for marker in FAILURE_MARKERS:
            if marker in line:
                raise BenchError(f"simulation reported a failure: {line}")
        if line == "CASE_END":
            ended = True
            continue
        if " = " in line:
            match = FIGURE.match(line)
            if not match:
                raise BenchError(f"unparsed line: {line!r}")
            figures[match.group(1)] = match.group(2)
    if not ended:
        raise BenchError("the run did not reach its end (no CASE_END)")
    return figures


def integer(figures, name):
    """An integer figure of a run, which must have been printed."""
    if name not in figures:
        raise BenchError(f"figure {name} was not printed")
    try:
        return int(figures[name])
    except ValueError as error:
        raise BenchError(f"figure {name} is not an integer: {figures[name]!r}") from error


def number(figures, name):
    """A real figure of a run, which must have been printed."""
    if name not in figures:
        raise BenchError(f"figure {name} was not printed")
    try:
        return float(figures[name])
    except ValueError as error:
        raise BenchError(f"figure {name} is not a number: {figures[name]!r}") from error


# model parameters and band table
def read_parameters(path):
    """Scalar keys and band lines of a parameter file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"parameter file {path} is missing")
    scalars = {}
    bands = {}
    for line_number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        try:
            if line[0] == "band":
                if len(line) != 4:
                    raise ValueError("band needs CODE F_LOW F_HIGH")
                bands[int(line[1])] = (float(line[2]), float(line[3]))
            elif line[0] == "cp_code":
                continue
            else:
                if len(line) != 2:
                    raise ValueError("one value expected")
                scalars[line[0]] = float(line[1])
        except ValueError as error:
            raise BenchError(f"{path}:{line_number}: {error}") from error
    for key in ("ring_tzero", "ring_tunit", "ring_span", "chain_fmax"):
        if key not in scalars:
            raise BenchError(f"{path}: key {key} is missing")
    return scalars, bands


def band_table(scalars, bands):
    """Ring frequency at the window's ends for every band code."""
    table = {}
    for code in range(128):
        if code in bands:
            table[code] = bands[code]
        else:
            middle = 1.0 / (scalars["ring_tzero"] + scalars["ring_tunit"] * code)
            half_span = scalars["ring_span"] / 2.0
            table[code] = (middle * (1.0 - half_span), middle * (1.0 + half_span))
    return table


def right_bands(table, ratio, chain_fmax=math.inf):
    """Codes whose middle half of the window holds the target and that the chain counts."""
    target = ratio * FREF
    codes = set()
    for code, (low, high) in table.items():
        quarter = (high - low) / 4.0
        if low + quarter <= target <= high - quarter and high <= chain_fmax:
            codes.add(code)
    return codes


def expected_trim(table, code, ratio, constant):
    """round(K M / dcount) from the band's own window ends."""
    low, high = table[code]
    dcount = WINDOW_COUNT_CYCLES * (high - low) / (2.0 * FREF)
    return round(constant * (ratio // 2) / dcount)


# judges: each returns a list of reasons for failing, empty when the case passes
def judge_lock(figures, table, ratio, prefix="", chain_fmax=math.inf):
    reasons = []
    if integer(figures, prefix + "cal_failed") != 0:
        reasons.append("calibration failed")
    band = integer(figures, prefix + "band")
    trim = integer(figures, prefix + "trim")
    constant = integer(figures, prefix + "trimk")
    if integer(figures, prefix + "m") != ratio // 2:
        reasons.append(f"m = {integer(figures, prefix + 'm')}, not {ratio // 2}")
    codes = right_bands(table, ratio, chain_fmax)
    if not codes:
        raise BenchError(f"the model's band table holds N = {ratio} in no band")
    if band not in codes:
        reasons.append(f"band {band} is not one of {min(codes)} to {max(codes)}")
    elif abs(trim - expected_trim(table, band, ratio, constant)) > 1:
        reasons.append(f"trim {trim} against {expected_trim(table, band, ratio, constant)}")
    return reasons


def judge_cold(figures, table, ratio):
    reasons = []
    if integer(figures, "lock_cycles") < 0:
        return ["no lock within the cycle limit"]
    lock_time = number(figures, "lock_time_ns")
    if lock_time > LOCK_TIME_LIMIT_NS:
        reasons.append(f"lock took {lock_time:.0f} ns")
    return reasons + judge_lock(figures, table, ratio)


def judge_r1(figures, table, ratio):
    reasons = judge_cold(figures, table, ratio)
    if integer(figures, "band") == 127:
        reasons.append("search ran to band 127")
    return reasons


def judge_no_band(figures, table, ratio):
    reasons = []
    if right_bands(table, ratio):
        raise BenchError(f"the parameter set holds N = {ratio} in some band")
    if integer(figures, "lock_cycles") >= 0:
        reasons.append("lock was claimed")
    if integer(figures, "cal_failed") != 1 or integer(figures, "status_failed") != 1:
        reasons.append("calibration failure not flagged")
    return reasons


def judge_refused_band(refused):
    """The search ends on a band that misses the target, and the window check moves on."""
    def judge(figures, table, ratio):
        reasons = judge_cold(figures, table, ratio)
        if refused in right_bands(table, ratio):
            raise BenchError(f"band {refused} holds N = {ratio}, so it is not a band edge case")
        if integer(figures, "band") == refused:
            reasons.append(f"band {refused} was accepted")
        if integer(figures, "window_checks") < 2:
            reasons.append("the window check never refused a band")
        return reasons
    return judge


def judge_chain(figures, table, ratio, chain_fmax):
    """No lock unless in a right band that the chain counts over its window."""
    if integer(figures, "lock_cycles") < 0:
        if integer(figures, "cal_failed") != 1:
            return ["no lock and no calibration failure flagged"]
        return []
    return judge_lock(figures, table, ratio, chain_fmax=chain_fmax)


def judge_fb_flat(figures, table, ratio):
    reasons = []
    if integer(figures, "lock_cycles") >= 0:
        reasons.append("lock was claimed with fb flat")
    if integer(figures, "lock_lost") != 1 and integer(figures, "cal_failed") != 1:
        reasons.append("neither loss of lock nor calibration failure flagged")
    if integer(figures, "div") != ratio // 2:
        reasons.append("register port did not answer")
    return reasons


def judge_fb_stops(figures, table, ratio):
    if integer(figures, "lock_cycles") < 0:
        return ["no lock before fb stopped"]
    reasons = []
    if integer(figures, "lost_cycles") < 0:
        reasons.append("loss of lock not flagged within 64 cycles")
    if integer(figures, "lock_after") != 0:
        reasons.append("lock still claimed")
    if integer(figures, "lost_cleared") != 1:
        reasons.append("writing 1 to STATUS bit 1 did not clear loss of lock")
    return reasons


def judge_manual(figures, table, ratio):
    if integer(figures, "manual_lock_cycles") < 0:
        return ["no lock on the register codes"]
    reasons = []
    if integer(figures, "manual_window_checks") != 0:
        reasons.append("calibration ran in manual mode")
    for name in ("band", "trim"):
        if integer(figures, "manual_" + name) != integer(figures, "manual_" + name + "_written"):
            reasons.append(f"{name} in use is not the register's")
    return reasons


def judge_restart(figures, table, ratio):
    reasons = []
    if integer(figures, "restart_drop_cycles") < 0:
        reasons.append("lock held through CTRL.restart")
    if integer(figures, "restart_lock_cycles") < 0:
        return reasons + ["no lock after the restart"]
    if integer(figures, "restart_window_checks") < 1:
        reasons.append("the restart did not calibrate")
    return reasons + judge_lock(figures, table, ratio, prefix="restart_")


def judge_div_between(figures, table, ratio):
    if integer(figures, "between_vsel_cycles") < 0:
        return ["the window check never started"]
    if integer(figures, "between_lock_cycles") < 0:
        return ["no lock after the DIV write"]
    return judge_lock(figures, table, ratio - 2, prefix="between_")


def judge_div_locked(figures, table, ratio):
    reasons = []
    if integer(figures, "locked_drop_cycles") < 0:
        reasons.append("lock held through the DIV write")
    if integer(figures, "locked_lock_cycles") < 0:
        return reasons + ["no relock at the new M"]
    return reasons + judge_lock(figures, table, ratio - 4, prefix="locked_")


def judge_div_refused(figures, table, ratio):
    reasons = []
    tried = integer(figures, "refused_tried")
    refused = integer(figures, "refused_writes")
    if tried == 0 or refused != tried:
        reasons.append(f"{tried - refused} of {tried} illegal DIV values taken")
    if integer(figures, "refused_lock_held") != 1:
        reasons.append("an illegal DIV value dropped lock")
    return reasons


def judge_tracked_ramp(figures, table, ratio):
    if integer(figures, "lock_cycles") < 0:
        return ["no lock before the ramp"]
    reasons = []
    if integer(figures, "largest_slip") != 0:
        reasons.append(f"the closed loop slipped {integer(figures, 'largest_slip')} cycles")
    if integer(figures, "lost_cycles") >= 0:
        reasons.append("loss of lock flagged while the loop tracked the offset")
    if integer(figures, "lock_at_end") != 1:
        reasons.append("lock dropped")
    return reasons


def judge_ramp(figures, table, ratio):
    if integer(figures, "lock_cycles") < 0:
        return ["no lock before the ramp"]
    if integer(figures, "largest_slip") < 1:
        return ["the ramp made no slip, so the case did not test the monitor"]
    if integer(figures, "lost_cycles") < 0:
        return ["loss of lock never flagged"]
    slips = integer(figures, "slips_at_flag")
    if slips > 2:
        return [f"loss of lock flagged after {slips} slips"]
    return []


def pinned_run(figures, error):
    """Reasons why a run with the ring pinned at an error did not test what it says."""
    reasons = []
    watched = integer(figures, "watched_cycles")
    if watched < OFF_FREQUENCY_CYCLES:
        reasons.append(f"only {watched} cycles watched after release")
    if integer(figures, "release_held") != 1:
        reasons.append("the release was not held through the run")
    if integer(figures, "fb_edges_measured") < watched // 2:
        reasons.append("too few fb edges to measure its frequency")
    measured = number(figures, "fb_error_ppm")
    tolerance = max(0.02 * abs(error) * 1e6, FB_ERROR_FLOOR_PPM)
    if abs(measured - error * 1e6) > tolerance:
        reasons.append(f"fb ran {measured:.0f} ppm off the target, not {error * 1e6:.0f}")
    return reasons


def judge_off_frequency(error):
    """A ring held off the target from release never shows lock, and the monitor flags it."""
    def judge(figures, table, ratio):
        if integer(figures, "release_cycles") < 0:
            return ["calibration never released the loop"]
        reasons = pinned_run(figures, error)
        lock_after = integer(figures, "lock_after_release")
        if lock_after >= 0:
            reasons.append(f"lock claimed {lock_after} cycles after release with fb "
                           f"{error * 100:+.1f}% off")
        if integer(figures, "lock_lost") != 1:
            reasons.append("loss of lock never flagged")
        return reasons
    return judge


def judge_on_frequency(figures, table, ratio):
    """The same run with the ring on the target shows lock after one whole window."""
    if integer(figures, "release_cycles") < 0:
        return ["calibration never released the loop"]
    reasons = pinned_run(figures, 0.0)
    lock_after = integer(figures, "lock_after_release")
    if lock_after < 0:
        reasons.append("no lock with fb on the target, so the run cannot show lock")
    elif lock_after < LOCK_WINDOW_CYCLES:
        reasons.append(f"lock claimed {lock_after} cycles after release, inside the "
                       f"{LOCK_WINDOW_CYCLES}-cycle window")
    if integer(figures, "lock_at_end") != 1 or integer(figures, "lock_lost") != 0:
        reasons.append("lock did not hold with fb on the target")
    return reasons


# fractional judges
def judge_residue(prefix=""):
    """Every fb edge on the line that the ratio divn used gives, and carries at the rate of a."""
    def judge(figures, table, ratio):
        reasons = []
        edges = integer(figures, prefix + "edges_checked")
        if edges < RESIDUE_CYCLES - 8:
            reasons.append(f"only {edges} fb edges checked")
        spread = number(figures, prefix + "residue_spread_codes")
        if spread > RESIDUE_TOLERANCE_CODES:
            reasons.append(f"fb edges spread over {spread:.1f} codes against the ratio divn used")
        if integer(figures, prefix + "odd_periods") != 0:
            reasons.append(f"{integer(figures, prefix + 'odd_periods')} periods neither M nor M + 1")
        carries = integer(figures, prefix + "carries")
        expected = integer(figures, prefix + "carries_expected")
        if abs(carries - expected) > 1:
            reasons.append(f"{carries} carries against {expected}")
        return reasons
    return judge


def judge_search(figures, table, ratio):
    """The foreground search ends within the tolerance of the LSB, and lock follows."""
    reasons = []
    if integer(figures, "cal_failed") != 0:
        reasons.append("calibration failed")
    if integer(figures, "lock_cycles") < 0:
        reasons.append("no lock")
    if integer(figures, "searches") != 1:
        reasons.append(f"{integer(figures, 'searches')} searches, not one")
    error = number(figures, "lsb_error_pct")
    if abs(error) > LSB_TOLERANCE_PCT:
        reasons.append(f"LSB found {error:+.3f}% off")
    return reasons


def judge_preset(figures, table, ratio):
    reasons = []
    if integer(figures, "lock_cycles") < 0:
        reasons.append("no lock")
    if integer(figures, "searches") != 0:
        reasons.append("the search ran although DTCLSB was written")
    if abs(number(figures, "lsb_error_pct")) > 0.01:
        reasons.append("DTCLSB does not read back as written")
    return reasons


def judge_cannot_search(figures, table, ratio):
    """A converter whose range is short of a modulus step flags and claims no lock."""
    reasons = []
    if integer(figures, "lock_claimed") != 0:
        reasons.append("lock was claimed")
    if integer(figures, "cal_failed") != 1 or integer(figures, "status_failed") != 1:
        reasons.append("calibration failure not flagged")
    if integer(figures, "searches") < 1:
        reasons.append("the search never ran")
    return reasons


def judge_small_write(figures, table, ratio):
    reasons = judge_residue("small_")(figures, table, ratio)
    if integer(figures, "small_lock_dropped") != 0:
        reasons.append("lock dropped")
    if integer(figures, "small_band_moved") != 0:
        reasons.append("band moved")
    if integer(figures, "small_windows") != integer(figures, "window_checks"):
        reasons.append("the band search ran again")
    return reasons


def judge_large_write(figures, table, ratio):
    reasons = []
    if integer(figures, "large_drop_cycles") < 0:
        reasons.append("lock held through the write")
    if integer(figures, "large_lock_cycles") < 0:
        return reasons + ["no relock"]
    if integer(figures, "large_window_checks") <= integer(figures, "small_windows"):
        reasons.append("the band search did not run again")
    if integer(figures, "large_searches") != 1:
        reasons.append("the LSB was searched for again")
    return reasons + judge_residue("large_")(figures, table, ratio)


def judge_mode_switch(figures, table, ratio):
    reasons = []
    for prefix in ("integer_", "back_"):
        if integer(figures, prefix + "drop_cycles") < 0:
            reasons.append(f"{prefix}: lock held through the MODE write")
        if integer(figures, prefix + "lock_cycles") < 0:
            reasons.append(f"{prefix}: no relock")
    if reasons:
        return reasons
    if integer(figures, "integer_integer_code_errors") != 0:
        reasons.append("integer mode with carry, code or sel off 0, 32, 0")
    if integer(figures, "back_searches") != 1:
        reasons.append("the LSB was searched for again")
    return reasons + judge_residue("back_")(figures, table, ratio)


class Case:
    """One testbench run and the named checks judged on its figures."""

    def __init__(self, name, params, scenario, ratio, checks, plusargs=()):
        self.name = name
        self.params = CASES / params
        self.scenario = scenario
        self.ratio = ratio
        self.checks = checks
        self.plusargs = list(plusargs)


def frac_case_list():
    """Fractional cases around the behavioural core; every check counts in frac_failures."""
    cases = []

    def add(name, scenario, ratio_m, fraction, lsb, checks, extra=()):
        plusargs = [f"+scenario={scenario}", f"+m={ratio_m}", f"+frac={fraction}",
                    f"+lsb={lsb}", f"+cycles={RESIDUE_CYCLES}", *extra]
        cases.append(Case(name, "", scenario, 2 * ratio_m, checks, plusargs))

    add("frac_writes", "writes", 5, THIRD, 1.03,
        [("frac_search_m5", judge_search), ("frac_residue_third", judge_residue()),
         ("finding33_small_write", judge_small_write), ("finding33_large_write", judge_large_write),
         ("finding33_mode_switch", judge_mode_switch)], ["+offset=-13"])
    add("frac_search_m9", "search", 9, 1, 0.985,
        [("frac_search_m9", judge_search), ("frac_residue_2e-20", judge_residue())],
        ["+offset=-25", "+seed=2"])
    add("frac_search_m6", "search", 6, 1 << (FRACTION_BITS - 1), 1.2,
        [("frac_search_m6", judge_search), ("frac_residue_half", judge_residue())],
        ["+offset=-2", "+seed=3"])
    add("frac_preset_third", "preset", 8, THIRD, 1.0,
        [("frac_preset_third", judge_preset), ("frac_residue_preset_third", judge_residue())])
    add("frac_preset_high", "preset", 9, (1 << FRACTION_BITS) - 1049, 0.99,
        [("frac_preset_high", judge_preset), ("frac_residue_high", judge_residue())])
    add("frac_preset_low", "preset", 5, 1049, 1.1,
        [("frac_preset_low", judge_preset), ("frac_residue_low", judge_residue())])
    add("frac_short_m9", "search", 9, 1 << (FRACTION_BITS - 1), 0.4,
        [("frac_range_short_m9", judge_cannot_search)])
    add("frac_short_m5", "search", 5, 1 << (FRACTION_BITS - 1), 0.78,
        [("frac_range_short_m5", judge_cannot_search)])
    return cases


def case_list():
    cases = []
    for parameter_set in PARAMETER_SETS:
        for ratio in RATIOS:
            checks = [(f"cold_{parameter_set}_n{ratio}", judge_cold)]
            if parameter_set == "slow" and ratio in (18, 20):
                checks.append((f"r1_slow_n{ratio}", judge_r1))
            cases.append(Case(f"cold_{parameter_set}_n{ratio}", f"params_{parameter_set}.txt",
                              "cold", ratio, checks))
    cases.append(Case("no_band", "logic_no_band.txt", "cold", 20,
                      [("calibration_cannot_succeed", judge_no_band)], ["+limit=3000"]))
    for delay in (100, 300):
        cases.append(Case(f"finding2_gate_{delay}ps", "params_typical.txt", "cold", 20,
                          [(f"finding2_gate_{delay}ps", judge_cold)], [f"+gate_delay={delay}"]))
    cases.append(Case("finding4_band_edge", "logic_band_edge.txt", "cold", 20,
                      [("finding4_band_edge", judge_refused_band(16))]))
    chain_file = CASES / "logic_chain_fmax.txt"
    chain = read_parameters(chain_file)[0]["chain_fmax"] if chain_file.is_file() else 0.0
    for ratio in (18, 20):
        cases.append(Case(f"finding6_chain_n{ratio}", chain_file.name, "cold", ratio,
                          [(f"finding6_chain_n{ratio}",
                            lambda f, t, r, c=chain: judge_chain(f, t, r, c))]))
    cases.append(Case("finding7_fb_flat", "params_typical.txt", "fb_flat", 20,
                      [("finding7_fb_flat", judge_fb_flat)], ["+limit=4000"]))
    cases.append(Case("finding7_fb_stops", "params_typical.txt", "fb_stops", 20,
                      [("finding7_fb_stops", judge_fb_stops)]))
    cases.append(Case("manual_restart", "params_typical.txt", "manual", 20,
                      [("manual_codes", judge_manual), ("ctrl_restart", judge_restart)],
                      ["+manual_band=17", "+manual_trim=12"]))
    cases.append(Case("finding8_div", "params_typical.txt", "div_change", 20,
                      [("finding8_between_counts", judge_div_between),
                       ("finding8_while_locked", judge_div_locked),
                       ("finding8_refused", judge_div_refused)]))
    cases.append(Case("finding9_open_ramp", "params_typical.txt", "ramp", 20,
                      [("finding9_slow_slip", judge_ramp)], ["+loop=open", "+ramp_to=0.04"]))
    cases.append(Case("finding9_open_ramp_down", "params_typical.txt", "ramp", 20,
                      [("finding9_slow_slip_down", judge_ramp)],
                      ["+loop=open", "+ramp_to=-0.04"]))
    cases.append(Case("finding9_tracked_ramp", "params_typical.txt", "ramp", 20,
                      [("finding9_tracked_offset", judge_tracked_ramp)],
                      ["+loop=closed", "+ramp_to=0.04"]))
    pinned = [f"+watch={OFF_FREQUENCY_CYCLES}", "+limit=3000"]
    cases.append(Case("finding28_on_target", "params_typical.txt", "off_frequency", 20,
                      [("finding28_on_target", judge_on_frequency)], ["+off_by=0", *pinned]))
    for error in OFF_FREQUENCY_ERRORS:
        name = f"finding28_{'fast' if error > 0 else 'slow'}_{abs(error) * 100:.1f}pct"
        name = name.replace(".", "p")
        cases.append(Case(name, "params_typical.txt", "off_frequency", 20,
                          [(name, judge_off_frequency(error))], [f"+off_by={error}", *pinned]))
    return cases


# tools
def run_tool(command, folder, log_name):
    """Run a tool, keep its log, and return its output."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not installed") from error
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exit code {result.returncode}, see {folder / log_name}")
    return log


def lint(folder):
    log = run_tool(["verilator", "--lint-only", "-Wall", "--top-module", "pll_ctrl",
                    *map(str, RTL)], folder, "verilator.log")
    problems = [line for line in log.splitlines() if line.startswith("%")]
    if problems:
        raise BenchError(f"verilator: {problems[0]}")


def yosys_read(folder):
    sources = " ".join(map(str, RTL))
    log = run_tool(["yosys", "-p", f"read_slang {sources} --top pll_ctrl; "
                    "hierarchy -check -top pll_ctrl; proc; check -assert"],
                   folder, "yosys_read.log")
    problems = [line for line in log.splitlines()
                if re.search(r"warning|error", line, re.IGNORECASE)
                and not re.search(r"\b0 errors, 0 warnings\b", line)]
    if problems:
        raise BenchError(f"yosys: {problems[0].strip()}")
    run_tool(["yosys", "-q", "-p", f"read_slang {sources} --top pll_ctrl; synth -top pll_ctrl"],
             folder, "yosys_synth.log")


def compile_bench(folder, top, sources, output):
    run_tool(["iverilog", "-g2012", "-o", output, "-s", top, *map(str, sources)],
             folder, f"{output}.log")


def simulate(folder, image, name, plusargs):
    """One vvp run; its figures, or the reason it gave none.

    The run is stopped at the first failure line or past OUTPUT_LINES lines, because
    Icarus can keep printing after a $fatal in a package task.
    """
    lines = []
    stopped = None
    try:
        process = subprocess.Popen(["vvp", "-n", image, *plusargs], cwd=folder,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        return BenchError("vvp is not installed")
    with process:
        for line in process.stdout:
            lines.append(line)
            if any(marker in line for marker in FAILURE_MARKERS):
                stopped = f"simulation reported a failure: {line.strip()}"
            elif len(lines) > OUTPUT_LINES:
                stopped = f"more than {OUTPUT_LINES} lines of output"
            if stopped:
                process.kill()
                break
        process.wait()
    (folder / f"{name}.log").write_text("".join(lines))
    if stopped:
        return BenchError(stopped)
    if process.returncode != 0:
        return BenchError(f"vvp exit code {process.returncode}, see {folder / name}.log")
    try:
        return parse_run("".join(lines))
    except BenchError as error:
        return error


def reset_unknowns(figures):
    """Outputs with an unknown bit after reset, from one reset test run."""
    if integer(figures, "outputs_checked") != RESET_OUTPUTS:
        raise BenchError(f"the reset test checked {figures.get('outputs_checked')} outputs, "
                         f"not {RESET_OUTPUTS}")
    unknowns = integer(figures, "reset_unknowns")
    if not 0 <= unknowns <= RESET_OUTPUTS:
        raise BenchError(f"reset_unknowns = {unknowns} is out of range")
    return unknowns


def reset_test(folder):
    compile_bench(folder, "reset_tb", [ROOT / "tb" / "reset_tb.sv", *RTL], "reset.vvp")
    total = 0
    for mode in ("still", "toggle"):
        figures = simulate(folder, "reset.vvp", f"reset_{mode}", [f"+fb={mode}"])
        if isinstance(figures, BenchError):
            raise BenchError(f"reset test with fb {mode}: {figures}")
        unknowns = reset_unknowns(figures)
        spice.progress(f"logic: reset test, fb {mode}: {unknowns} unknown outputs "
                       f"{'PASS' if unknowns == 0 else 'FAIL'}")
        total += unknowns
    return total


def judge_trim_arithmetic(figures):
    if integer(figures, "trim_tried") < 1000:
        return ["too few divisions were tried"]
    mismatches = integer(figures, "trim_mismatches")
    return [f"{mismatches} codes differ from round(K M / dcount)"] if mismatches else []


def trim_test(folder):
    """pll_trim against integer rounding; the failed check, if any."""
    compile_bench(folder, "logic_trim_tb", [ROOT / "tb" / "logic_trim_tb.sv",
                                            ROOT / "rtl" / "pll_trim.sv"], "trim.vvp")
    figures = simulate(folder, "trim.vvp", "trim", [])
    return judged("trim_arithmetic", figures, lambda f: judge_trim_arithmetic(f))


def judged(name, figures, judge):
    """Print a check's verdict; its name in a list when it failed."""
    if isinstance(figures, BenchError):
        reasons = [f"could not run: {figures}"]
    else:
        try:
            reasons = judge(figures)
        except BenchError as error:
            reasons = [f"could not judge: {error}"]
    if reasons:
        spice.progress(f"logic: {name} FAIL ({'; '.join(reasons)})")
        return [name]
    spice.progress(f"logic: {name} PASS")
    return []


def failed_checks(case, figures):
    """Judge every check of a case on its run's figures, or fail them all."""
    table = None
    if not isinstance(figures, BenchError):
        try:
            table = band_table(*read_parameters(case.params))
        except BenchError as error:
            figures = error
    failed = []
    for name, judge in case.checks:
        failed += judged(name, figures, lambda f, j=judge: j(f, table, case.ratio))
    return failed


def run_frac_cases(folder, cases):
    """Run the fractional cases, two at once; the list of failed checks."""
    compile_bench(folder, "frac_logic_tb", [*FRAC_TB, *RTL], "frac.vvp")
    failed = []
    with concurrent.futures.ThreadPoolExecutor(SIMULATIONS) as pool:
        runs = [(case, pool.submit(simulate, folder, "frac.vvp", case.name, case.plusargs))
                for case in cases]
        for case, future in runs:
            figures = future.result()
            for name, judge in case.checks:
                failed += judged(name, figures, lambda f, j=judge: j(f, None, case.ratio))
    return failed


def run_cases(folder, cases):
    """Run every case, two at once, and judge its checks; the list of failed checks."""
    # packages first
    models = sorted((ROOT / "model").glob("*.sv"),
                    key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    if not models:
        raise BenchError("model/ holds no SystemVerilog model")
    compile_bench(folder, "logic_tb", [*models, ROOT / "tb" / "logic_tb.sv", *RTL], "logic.vvp")

    def start(case):
        args = [f"+params={case.params}", f"+scenario={case.scenario}",
                f"+ratio={case.ratio}", *case.plusargs]
        return simulate(folder, "logic.vvp", case.name, args)

    failed = []
    with concurrent.futures.ThreadPoolExecutor(SIMULATIONS) as pool:
        runs = [(case, pool.submit(start, case)) for case in cases]
        for case, future in runs:
            failed += failed_checks(case, future.result())
    return failed


def main():
    folder = spice.workdir()
    try:
        spice.progress("logic: verilator lint")
        lint(folder)
        spice.progress("logic: yosys read and synth")
        yosys_read(folder)
        spice.progress("logic: reset test")
        unknowns = reset_test(folder)
        spice.progress("logic: trim arithmetic")
        failed = trim_test(folder)
        spice.progress("logic: cases around the model")
        failed += run_cases(folder, case_list())
        spice.progress("logic: fractional cases around the behavioural core")
        frac_failed = run_frac_cases(folder, frac_case_list())
    except BenchError as error:
        spice.progress(f"logic: {error}")
        return 1
    if failed or frac_failed:
        spice.progress(f"logic: failed checks: {', '.join(failed + frac_failed)}")
    print(f"failures = {len(failed)}", flush=True)
    print(f"frac_failures = {len(frac_failed)}", flush=True)
    print(f"reset_unknowns = {unknowns}", flush=True)
    print(f"cpu_s = {spice.cpu_seconds():.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
