#!/usr/bin/env python3
"""CI schedule from a sign-off run's logs."""

import argparse
import pathlib
import re

CPU = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.MULTILINE)
CORNERS = ("tt", "ss_hot", "ff_cold")


def cpu_of(log, strict=True):
    """The CPU seconds that one bench run printed; None for a run that stopped without them."""
    found = CPU.findall(log.read_text(errors="replace"))
    if len(found) == 1:
        return float(found[0])
    if strict or found:
        raise SystemExit(f"schedule: {log} printed cpu_s {len(found)} times, once expected")
    return None


def bench_runs(folder, strict=True):
    """CPU seconds of every bench run under a spec folder, by bench and place."""
    runs = {}
    for log in sorted(folder.glob("*/*/command.log")):
        runs.setdefault(log.parent.parent.name, {})[log.parent.name] = cpu_of(log, strict)
    return runs


def place_text(places, corner):
    """One corner's cell: its run, or its runs at that corner's settings and their sum."""
    runs = [value for name, value in places.items()
            if name == corner or name.startswith(corner + "_")]
    if not runs:
        return ""
    if len(runs) == 1:
        return f"{runs[0]:.0f} s"
    return f"{len(runs)} runs, {sum(runs):.0f} s"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="sign-off folder, such as build/signoff/pll")
    args = parser.parse_args()
    spec = args.run / "spec"
    if not spec.is_dir():
        raise SystemExit(f"schedule: {spec} is missing")

    # tabulate the benches
    benches = bench_runs(spec)
    if not benches:
        raise SystemExit(f"schedule: no bench logs under {spec}")
    print("| Bench | tt | ss_hot | ff_cold | Other settings | All runs |")
    print("|---|---|---|---|---|---|")
    total = 0.0
    for bench, places in benches.items():
        known = [place for place in places
                 if place in CORNERS or any(place.startswith(c + "_") for c in CORNERS)]
        other = sum(value for place, value in places.items() if place not in known)
        cells = [place_text(places, corner) for corner in CORNERS]
        runs = sum(places.values())
        total += runs
        print(f"| {bench} | " + " | ".join(cells) + f" | {f'{other:.0f} s' if other else ''} "
              f"| {runs:.0f} s |")

    # tabulate the faults
    # A planted bug may stop its bench before it prints its CPU time.
    faults = {}
    stopped = {}
    for fault in sorted((args.run / "faults").glob("*")):
        if fault.is_dir():
            runs = bench_runs(fault / "run" / "spec", strict=False)
            values = [value for places in runs.values() for value in places.values()]
            faults[fault.name] = sum(value for value in values if value is not None)
            stopped[fault.name] = values.count(None)
    print()
    print("| Fault | CPU of its bench runs |")
    print("|---|---|")
    for name, seconds in faults.items():
        note = f", {stopped[name]} run stopped without printing it" if stopped[name] else ""
        print(f"| {name} | {seconds:.0f} s{note} |")
    fault_total = sum(faults.values())
    whole = total + fault_total
    print()
    print(f"Benches {total:.0f} s, faults {fault_total:.0f} s, in all {whole:.0f} s "
          f"({whole / 60:.0f} minutes); on 2 cores at least {whole / 120:.0f} minutes of wall time.")


if __name__ == "__main__":
    main()
