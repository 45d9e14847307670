#!/usr/bin/env python3
# Routed logic bench

import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "pll_ctrl.sdc"
TIMING_TCL = ROOT / "flow" / "timing.tcl"

# Stages after synthesis run through the flow's do- targets, which skip make's
# dependency check. A source edited during a run would otherwise send a later
# stage back to synthesis, and the run would be timed on a netlist it did not place.
STAGES = [
    ("synth", ["synth"], ["1_synth.odb", "1_synth.sdc"]),
    ("floorplan", ["do-floorplan"], ["2_floorplan.odb", "2_floorplan.sdc"]),
    ("place", ["do-place"], ["3_place.odb", "3_place.sdc"]),
    ("cts", ["do-cts"], ["4_cts.odb", "4_cts.sdc"]),
    ("route", ["do-route"], ["5_route.odb", "5_route.sdc"]),
    ("finish", ["do-6_1_fill", "do-6_1_fill.sdc", "do-6_final.sdc", "do-6_report", "do-gds"],
     ["6_final.odb", "6_final.spef", "6_final.gds"]),
]
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
REPORT_LINES = {
    "setup_slack_ps": re.compile(rf"worst slack max ({NUMBER})$"),
    "hold_slack_ps": re.compile(rf"worst slack min ({NUMBER})$"),
    "unconstrained": re.compile(r"unconstrained register endpoints (\d+)$"),
    "registers": re.compile(r"register endpoints (\d+)$"),
    "cells": re.compile(r"cells (\d+)$"),
    "area_um2": re.compile(rf"Design area ({NUMBER}) um\^2 {NUMBER}% utilization\.$"),
    "utilisation_pct": re.compile(rf"Design area {NUMBER} um\^2 ({NUMBER})% utilization\.$"),
}
UNCONSTRAINED_LINE = re.compile(r"unconstrained pin (\S+)$")
POWER_HEADER = re.compile(r"Group\s+Internal\s+Switching\s+Leakage\s+Total$")
POWER_UNIT = re.compile(r"Power\s+Power\s+Power\s+Power \((\S+)\)$")
POWER_ROW = re.compile(rf"(Sequential|Combinational|Clock|Macro|Pad|Total)\s+({NUMBER})\s+({NUMBER})"
                       rf"\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%$")
POWER_SHARES = re.compile(rf"{NUMBER}%\s+{NUMBER}%\s+{NUMBER}%$")
POWER_RULE = re.compile(r"-+$")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$")
ROUTE_DONE = "Complete detail routing."


class FlowError(Exception):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def section_lines(text, section):
    """Lines of one section of the timing session's report, between its begin and end lines."""
    begin = f"pll_flow begin {section}"
    end = f"pll_flow end {section}"
    lines = [line.strip() for line in text.splitlines()]
    if begin not in lines:
        raise FlowError(f"report section {section} is missing")
    start = lines.index(begin) + 1
    if end not in lines[start:]:
        raise FlowError(f"report section {section} has no end")
    return lines[start:lines.index(end, start)]


def parse_report(text, section, full=True):
    """Read the endpoint count and, once routed, the slack, cells and area of one section."""
    figures = {}
    unconstrained_pins = []
    for line in section_lines(text, section):
        if not line:
            continue
        pin = UNCONSTRAINED_LINE.match(line)
        if pin:
            unconstrained_pins.append(pin.group(1))
            continue
        matched = False
        for name, pattern in REPORT_LINES.items():
            found = pattern.match(line)
            if found:
                if name in figures:
                    raise FlowError(f"report section {section} repeats {name}: {line}")
                figures[name] = float(found.group(1))
                matched = True
        if not matched:
            raise FlowError(f"unparsed line in report section {section}: {line}")

    wanted = ["unconstrained", "registers"]
    if full:
        wanted += ["setup_slack_ps", "hold_slack_ps", "cells", "area_um2", "utilisation_pct"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise FlowError(f"report section {section} lacks {', '.join(missing)}")
    if figures["registers"] == 0:
        raise FlowError(f"report section {section} finds no register endpoints")
    if figures["unconstrained"] != len(unconstrained_pins):
        raise FlowError(f"report section {section} counts {figures['unconstrained']:.0f} "
                        f"unconstrained endpoints but lists {len(unconstrained_pins)}")
    figures["unconstrained_pins"] = unconstrained_pins
    return figures


def parse_power(text, section):
    """Total and leakage power in uW from the report_power table of one section."""
    groups = {}
    unit = None
    header = False
    for line in section_lines(text, section):
        if not line or POWER_RULE.match(line) or POWER_SHARES.match(line):
            continue
        if POWER_HEADER.match(line):
            header = True
            continue
        found = POWER_UNIT.match(line)
        if found:
            unit = found.group(1)
            continue
        found = POWER_ROW.match(line)
        if not found:
            raise FlowError(f"unparsed line in report section {section}: {line}")
        if found.group(1) in groups:
            raise FlowError(f"report section {section} repeats the {found.group(1)} row")
        groups[found.group(1)] = [float(value) for value in found.group(2, 3, 4, 5)]

    if not header or unit is None:
        raise FlowError(f"report section {section} has no power table header")
    # OpenSTA prints this table in W whatever set_cmd_units says
    if unit != "Watts":
        raise FlowError(f"report section {section} gives power in {unit}, not Watts")
    if "Total" not in groups:
        raise FlowError(f"report section {section} has no Total row")
    internal, switching, leakage, total = groups["Total"]
    if not total > 0 or leakage < 0:
        raise FlowError(f"report section {section} gives a total of {total} W "
                        f"and a leakage of {leakage} W")
    # 1% allows for the rounding of a table printed at three digits
    if abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError(f"report section {section}: the Total row's parts do not add up to {total} W")
    return {"power_uw": total * 1e6, "leakage_uw": leakage * 1e6}


def parse_route_log(text):
    """Violations left by the detailed router: the count of its last iteration."""
    if ROUTE_DONE not in text:
        raise FlowError("detailed routing did not complete")
    counts = []
    for line in text.splitlines():
        found = ROUTE_VIOLATIONS.match(line.strip())
        if found:
            counts.append(int(found.group(1)))
    if not counts:
        raise FlowError("the detailed route log has no violation count")
    return counts[-1]


def check_constrained(figures, stage):
    if figures["unconstrained"]:
        listed = ", ".join(figures["unconstrained_pins"][:10])
        raise FlowError(f"{figures['unconstrained']:.0f} of {figures['registers']:.0f} register "
                        f"endpoints are unconstrained after {stage}: {listed}")


class Flow:
    def __init__(self, folder):
        self.folder = folder
        self.work = folder / "orfs"
        self.results = self.work / "results" / "asap7" / "pll_ctrl" / "base"
        self.logs = self.work / "logs" / "asap7" / "pll_ctrl" / "base"
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
        self.flow_home = pathlib.Path(flow_home)

    def make(self, *targets, log):
        # Run from the run folder with --file, so that nothing is written under FLOW_HOME
        command = ["make", f"--file={self.flow_home / 'Makefile'}",
                   f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={self.work}", "NUM_CORES=1", *targets]
        with open(self.folder / log, "w") as output:
            result = subprocess.run(command, cwd=self.folder, stdout=output,
                                    stderr=subprocess.STDOUT, text=True)
        if result.returncode != 0:
            raise FlowError(f"make {' '.join(targets)} failed, see {self.folder / log}")

    def stage(self, name, targets, outputs):
        progress(f"flow: {name}")
        self.make(*targets, log=f"make_{name}.log")
        for output in outputs:
            path = self.results / output
            if not path.is_file() or path.stat().st_size == 0:
                raise FlowError(f"stage {name} left no {output}")

    def libraries(self):
        names = [f"print-{variable}" for variable in CORNERS.values()]
        self.make(*names, log="make_libraries.log")
        text = (self.folder / "make_libraries.log").read_text()
        found = {}
        for corner, variable in CORNERS.items():
            match = re.search(rf"^{variable}: (.+)$", text, re.MULTILINE)
            files = match.group(1).split() if match else []
            if not files or not all(pathlib.Path(file).is_file() for file in files):
                raise FlowError(f"no Liberty files for the {corner} corner")
            found[corner] = files
        return found

    def session(self, section, odb, libraries, spef=None, built=True):
        """One OpenROAD session: one corner's Liberty, the SDC and, once routed, the SPEF."""
        environment = dict(os.environ,
                           PLL_FLOW_SECTION=section,
                           PLL_FLOW_ODB=str(odb),
                           PLL_FLOW_LIBERTY=" ".join(libraries),
                           PLL_FLOW_SDC=str(SDC),
                           PLL_FLOW_SPEF=str(spef) if spef else "",
                           PLL_FLOW_TREE="1" if built else "0")
        log = self.folder / f"timing_{section}.log"
        with open(log, "w") as output:
            result = subprocess.run(["openroad", "-no_splash", "-no_init", "-threads", "1",
                                     "-exit", str(TIMING_TCL)],
                                    cwd=self.folder, env=environment, stdout=output,
                                    stderr=subprocess.STDOUT, text=True)
        if result.returncode != 0:
            raise FlowError(f"timing session {section} failed, see {log}")
        text = log.read_text()
        figures = parse_report(text, section, full=spef is not None)
        if spef is not None:
            figures.update(parse_power(text, f"{section} power"))
        return figures


def run(folder):
    flow = Flow(folder)
    if flow.work.exists():
        shutil.rmtree(flow.work)
    flow.work.mkdir(parents=True)
    libraries = flow.libraries()

    for name, targets, outputs in STAGES[:2]:
        flow.stage(name, targets, outputs)

    # Refuse to place a design whose registers the SDC leaves untimed
    progress("flow: constraint check after floorplan")
    early = flow.session("floorplan", flow.results / "2_floorplan.odb", libraries["slow"],
                         built=False)
    check_constrained(early, "floorplan")

    for name, targets, outputs in STAGES[2:]:
        flow.stage(name, targets, outputs)

    violations = parse_route_log((flow.logs / "5_2_route.log").read_text())
    progress(f"flow: {violations} detailed route violations")

    corners = {}
    for corner, files in libraries.items():
        progress(f"flow: timing at the {corner} corner")
        figures = flow.session(corner, flow.results / "6_final.odb", files,
                               spef=flow.results / "6_final.spef")
        check_constrained(figures, "routing")
        corners[corner] = figures
        progress(f"flow: {corner}: setup {figures['setup_slack_ps']:.1f} ps, "
                 f"hold {figures['hold_slack_ps']:.1f} ps, power {figures['power_uw']:.1f} uW")
    return corners, violations


def worst_power(corners):
    """Largest total and largest leakage over the corners, in uW, with the corner of each."""
    total = max(corners, key=lambda corner: corners[corner]["power_uw"])
    leakage = max(corners, key=lambda corner: corners[corner]["leakage_uw"])
    return (corners[total]["power_uw"], total), (corners[leakage]["leakage_uw"], leakage)


def main():
    parser = argparse.ArgumentParser(description="pll_ctrl through the OpenROAD flow, routed and timed")
    parser.add_argument("--folder", type=pathlib.Path,
                        default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    if arguments.folder is None:
        print("flow: no run folder, set SIGNOFF_DIR or --folder", file=sys.stderr)
        return 1
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        corners, violations = run(folder)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    slow = corners["slow"]
    (power, power_corner), (leakage, leakage_corner) = worst_power(corners)
    progress(f"flow: largest power {power:.1f} uW at the {power_corner} corner, "
             f"largest leakage {leakage:.3f} uW at the {leakage_corner} corner")
    print(f"setup_slack_ns = {min(c['setup_slack_ps'] for c in corners.values()) / 1000:.4f}")
    print(f"hold_slack_ns = {min(c['hold_slack_ps'] for c in corners.values()) / 1000:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_uw = {power:.2f}")
    print(f"leakage_uw = {leakage:.4f}")
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ps'] / 1000:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ps'] / 1000:.4f}")
        print(f"power_{corner}_uw = {figures['power_uw']:.2f}")
        print(f"leakage_{corner}_uw = {figures['leakage_uw']:.4f}")
    print(f"cells = {slow['cells']:.0f}")
    print(f"cell_area_um2 = {slow['area_um2']:.1f}")
    print(f"utilisation_pct = {slow['utilisation_pct']:.0f}")
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
