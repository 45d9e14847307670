"""Carry, converter code and sel of the fractional logic, cycle by cycle, from Icarus."""

import pathlib
import re
import subprocess

from logic import RTL, ROOT

TESTBENCH = ROOT / "tb" / "frac_stage_tb.sv"
FRACTION_BITS = 20
MODE_FRACTIONAL_DITHER = 3

STAGE_LINE = re.compile(r"^STAGE (rise|fall) (\d+) (-?\d+(?:\.\d+)?)((?: \d+)+)$")
VALUES = {"rise": 2, "fall": 3}
RELEASE_LINE = re.compile(r"^release_ps = (\d+(?:\.\d+)?)$")


class StageError(Exception):
    """The staged run could not be made or read."""


def parse_stages(text, cycles):
    """Per-cycle records from the testbench's STAGE lines; see staged_codes."""
    release = None
    rises = {}
    falls = {}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("VCD") or "$finish" in line:
            continue
        if line == "CASE_END":
            ended = True
            continue
        found = RELEASE_LINE.match(line)
        if found:
            release = float(found.group(1))
            continue
        found = STAGE_LINE.match(line)
        if not found:
            raise StageError(f"unparsed line: {line!r}")
        edge, cycle, time, values = found.groups()
        values = [int(value) for value in values.split()]
        if len(values) != VALUES[edge]:
            raise StageError(f"unparsed line: {line!r}")
        (rises if edge == "rise" else falls)[int(cycle)] = (float(time), *values)
    if not ended:
        raise StageError("the run did not reach its end (no CASE_END)")
    if release is None:
        raise StageError("the run printed no release time")

    stages = []
    for cycle in range(cycles):
        if cycle not in rises or cycle not in falls:
            raise StageError(f"cycle {cycle} is missing")
        ref_ps, carry, rise_m = rises[cycle]
        code_ps, code, sel, ratio_m = falls[cycle]
        if carry not in (0, 1) or sel not in (0, 1) or not 0 <= code <= 1023:
            raise StageError(f"cycle {cycle} has values out of range")
        stages.append({"cycle": cycle, "ref_ps": ref_ps - release, "carry": carry,
                       "rise_m": rise_m, "m": ratio_m, "code_ps": code_ps - release,
                       "code": code, "sel": sel})
    return stages


def staged_codes(folder, m, frac, q, cycles, mode=MODE_FRACTIONAL_DITHER):
    """Run pll_ctrl in fractional mode from clk_ref and the registers alone.

    DIV = m, FRAC = frac (a = frac / 2^20), DTCLSB = q (the converter's codes per reference
    period in 12.4 fixed point, so 16 * 4000 ps / LSB), MODE = mode (3: fractional with
    dither). Band and trim come from the registers and the LSB search is skipped, so the
    outputs depend on nothing else. The run starts with the clk_ref rising edge at which
    preset falls (the release), and returns one dict for each of the first `cycles`
    reference cycles:

      cycle    index k, 0 at the release edge
      ref_ps   time of rising clk_ref edge k after the release, ps
      carry    carry after that edge (divn takes it at its next load)
      rise_m   m after that edge
      code_ps  time of the falling clk_ref edge after rising edge k, ps
      code     dtc_code after that falling edge (the converter loads it on its next
               output edge and applies it to the edge after)
      sel      dtc_sel after that falling edge
      m        m after that falling edge; from the release edge up to the first falling
               edge m is M - 1, so that divn's first count after the release is one
               half-rate period short

    The logic's registers change exactly at these edges in the RTL run; the caller adds
    its own clock-to-output delay and edge rate.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not 0 <= frac < 1 << FRACTION_BITS or not 0 < q < 1 << 16 or not 5 <= m <= 10:
        raise StageError(f"register values out of range: m {m}, frac {frac}, q {q}")
    image = folder / "frac_stage.vvp"
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "frac_stage_tb",
                                   str(TESTBENCH), *map(str, RTL)],
                                  capture_output=True, text=True)
    except FileNotFoundError as error:
        raise StageError("iverilog is not installed") from error
    if compiled.returncode != 0:
        raise StageError(f"iverilog exit code {compiled.returncode}: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image), f"+m={m}", f"+frac={frac}",
                          f"+lsb_ratio={q}", f"+mode={mode}", f"+cycles={cycles}"],
                         capture_output=True, text=True, cwd=folder)
    (folder / "frac_stage.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise StageError(f"vvp exit code {run.returncode}, see {folder / 'frac_stage.log'}")
    return parse_stages(run.stdout, cycles)
