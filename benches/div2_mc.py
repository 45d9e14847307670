"""Divide-by-2 mismatch bench"""

import os
import pathlib
import sys

import div2
import measure
import spice
from measure import MeasureError
from mismatch import extremes, seed_folder, with_mismatch

SEEDS = tuple(range(1, 21))
FREQUENCIES_GHZ = (2.5, 5.0)
MISMATCH_CELLS = ("div2_cml", "cml2cmos")
SETTLE_CYCLES = 12
COUNT_CYCLES = 8


def main():
    folder = spice.workdir()
    vdd = spice.corner_value("vdd")
    sigma = spice.corner_value("vt_sigma_1fin")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    spice.write_corner(folder, *div2.ring_cells(netlist_path))
    netlist = pathlib.Path(netlist_path).read_text()
    spice.progress(f"div2_mc: {len(SEEDS)} seeds, sigma {sigma * 1e3:g} mV for one fin")

    # find the start level on the matched divider
    log = div2.balance_deck(True).run(folder, "balance")
    start_level = spice.read_figures(log, ["v_out"])["v_out"]

    # take the clock's shape from the matched ring at this corner
    ring = div2.measure_ring(folder, vdd)

    # run every seed at both frequencies
    divider_duties = []
    level_duties = []
    for seed in SEEDS:
        copy = (folder / f"cells_seed{seed:02d}.spice").resolve()
        copy.write_text(with_mismatch(netlist, MISMATCH_CELLS, sigma, seed))
        bench = div2.Bench(seed_folder(folder, header, copy, seed), ring, vdd, start_level,
                           long_settle=SETTLE_CYCLES, long_count=COUNT_CYCLES)
        for frequency in FREQUENCIES_GHZ:
            result = bench.run(frequency, long=True)
            if not result["toggles"]:
                raise MeasureError(f"seed {seed}: no toggling at {frequency:g} GHz")
            divider_duty, level_duty, _, _ = div2.duty_figures(result, vdd)
            divider_duties.append(divider_duty)
            level_duties.append(level_duty)
            spice.progress(f"  seed {seed} at {frequency:g} GHz: duty {divider_duty:.2f}%, "
                           f"after the converter {level_duty:.2f}%")

    duty_min, duty_max = extremes(divider_duties)
    level_min, level_max = extremes(level_duties)
    figures = {"duty_min_pct": duty_min, "duty_max_pct": duty_max,
               "level_duty_min_pct": level_min, "level_duty_max_pct": level_max}
    measure.finite(**figures)
    for name, value in figures.items():
        spice.report(name, value)
    spice.report("cpu_s", spice.cpu_seconds(), 3)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, OSError) as error:
        print(f"div2_mc: {error}", file=sys.stderr)
        sys.exit(1)
