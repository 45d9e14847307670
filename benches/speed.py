#!/usr/bin/env python3
"""Simulator speed on inverter rings."""

import argparse
import os
import pathlib
import resource
import subprocess
import sys

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"


def ring_deck(stages, stop, step):
    lines = ["* inverter ring", f".include {PDK}/models/ngspice/7nm_TT.pm", ".param vdd=0.7",
             "vdd vdd 0 {vdd}"]
    for stage in range(stages):
        node, out = f"n{stage}", f"n{(stage + 1) % stages}"
        lines += [f"Nn{stage} {out} {node} 0 0 nmos_lvt nfin=2",
                  f"Np{stage} {out} {node} vdd vdd pmos_lvt nfin=2",
                  f"c{stage} {out} 0 0.5f"]
    lines += [".ic v(n0)=0", ".options method=trap", f".tran 1p {stop} 0 {step}",
              ".control", "run", "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cpu_of_run(folder, deck):
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nosdi {PDK}/models/osdi/bsimcmg.osdi\n")
    (folder / "speed.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "speed.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0 or "RUN_COMPLETE" not in result.stdout:
        raise SystemExit(f"ngspice failed in {folder}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/speed")
    parser.add_argument("--stop", type=float, default=2e-9)
    args = parser.parse_args()
    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)

    print("| stages | devices | max step | CPU s | simulated ns per CPU minute | us per device step |")
    print("|---|---|---|---|---|---|")
    for step in (1e-12, 2e-12):
        for stages in (3, 15, 51, 151):
            cpu = cpu_of_run(folder, ring_deck(stages, args.stop, step))
            devices = 2 * stages
            per_step = cpu / (devices * args.stop / step) * 1e6
            print(f"| {stages} | {devices} | {step * 1e12:g} ps | {cpu:.2f} | "
                  f"{args.stop * 1e9 / cpu * 60:.1f} | {per_step:.1f} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
