"""Converter mismatch bench"""

import math
import os
import pathlib
import sys

import numpy as np

import dtc
import measure
import spice
from measure import MeasureError
from mismatch import with_mismatch

SEEDS = tuple(range(1, 17))
# The seeds draw in netlist order, the ramp source's devices ahead of dtc_core's. Seeded skews
# therefore differ seed by seed from runs that seeded the converter with its register, and only
# their spread compares.
MISMATCH_CELLS = ("dtc_core", "dtc_ramp_source")
# dtc_core's instance in the skew deck
CORE = "xdut"
PERIOD = 1 / dtc.CLOCK_HZ
# At the converter bench's 5 ps step the matched converter's skew reads 0.1 ps high at tt. At
# 2.5 ps it is within 0.01 ps of a run at 1.25 ps at every corner.
STEP = 2.5e-12


def skew(delays, period=PERIOD):
    """Delay at sel 1 less delay at sel 0 less one clock period, from the two delays in that
    order."""
    if len(delays) != 2:
        raise MeasureError(f"{len(delays)} delays, one at sel 0 and one at sel 1 expected")
    sel0, sel1 = (float(delay) for delay in delays)
    if not (math.isfinite(sel0) and math.isfinite(sel1) and sel0 > 0):
        raise MeasureError(f"delays {sel0:g} and {sel1:g} s are not both positive")
    found = sel1 - sel0 - period
    if abs(found) >= period / 2:
        raise MeasureError(f"delays {sel0:g} and {sel1:g} s are not one clock period apart")
    return found


def worst(values):
    """Index and value of the figure farthest from zero, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to choose from")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def spread(values):
    """Sample standard deviation over the seeds."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("a spread needs two or more finite values")
    return float(np.std(values, ddof=1))


def gain_error_pct(largest, step=PERIOD):
    """Share of the modulus step by which the learned LSB is off.

    The foreground search finds one half-rate period plus the skew, so at M = 10, where the
    step is one half-rate period, the LSB is off by the skew over that period.
    """
    if not (math.isfinite(largest) and step > 0):
        raise MeasureError("the skew and step must be finite, the step positive")
    return 100 * abs(largest) / step


def select_pwl(schedule, vdd):
    """PWL of the select source, which turns halfway from the previous conversion's delay bound
    to the next input pulse's rise, where neither flip-flop is high."""
    entries = schedule.entries
    points = [(0.0, vdd * entries[0][2])]
    for previous, entry in zip(entries[:-1], entries[1:]):
        if entry[2] == previous[2]:
            continue
        done = schedule.edge_time(previous[0]) + dtc.delay_bound(previous[1], previous[2],
                                                                 schedule.period)
        rise = schedule.edge_time(entry[0] - 1) + dtc.INPUT_LAG
        if rise - done < 2 * dtc.LOGIC_EDGE:
            raise MeasureError(f"no room to turn sel between the conversions at clocks "
                               f"{previous[0]} and {entry[0]}")
        change = (done + rise) / 2
        points += [(change, vdd * previous[2]), (change + dtc.LOGIC_EDGE, vdd * entry[2])]
    return dtc.pwl(points + [(schedule.stop(), points[-1][1])])


def skew_deck(schedule, vdd, step, output, start):
    """The skew deck for a schedule at one code, which the bits hold from the start."""
    codes = {code for _, code, _ in schedule.entries}
    if len(codes) != 1:
        raise MeasureError(f"{len(codes)} codes in the schedule, the skew deck holds one")
    code = codes.pop()
    deck = dtc.conversion_deck("dtc_skew", schedule, vdd, step, output, start, CORE)
    deck.replace("Vsel", f"Vsel sel_src 0 pwl({select_pwl(schedule, vdd)})")
    for bit in range(dtc.BITS):
        deck.replace(f"Vq{bit}", f"Vq{bit} q{bit} 0 {vdd * ((code >> bit) & 1):.6g}")
    return deck


def seed_skew(folder, netlist, sigma, seed):
    """Skew of one seed: a warm-up conversion at the mid code, then the mid code at sel 0 and
    at sel 1, in a run of its own."""
    cells = (folder / f"cells_seed{seed:02d}.spice").resolve()
    cells.write_text(with_mismatch(netlist, MISMATCH_CELLS, sigma, seed))
    converter = dtc.Converter(folder / f"seed{seed:02d}", netlist=cells, deck=skew_deck,
                              core=CORE)
    # The code is held from the start, as a preload gives it, so the warm-up conversion needs
    # no allowance for a power-up code.
    schedule = dtc.packed_schedule([(dtc.MID_CODE, 0), (dtc.MID_CODE, 1)], warmup=1,
                                   preload=True)
    result = converter.convert(schedule, "skew", step=STEP, warmup=1)
    dtc.check_settled(result)
    return skew(result["delay"][1:])


def main():
    folder = spice.workdir()
    sigma = spice.corner_value("vt_sigma_1fin")
    netlist = pathlib.Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not netlist.is_file():
        raise spice.SimulationError("SIGNOFF_NETLIST does not name a file")
    text = netlist.read_text()
    spice.progress(f"dtc_mc: {len(SEEDS)} seeds, sigma {sigma * 1e3:g} mV for one fin, "
                   f"code {dtc.MID_CODE}")

    # convert at sel 0 and sel 1 for every seed
    skews = []
    for seed in SEEDS:
        value = seed_skew(folder, text, sigma, seed)
        skews.append(value)
        spice.progress(f"  seed {seed}: skew {value * 1e12:+.3f} ps")

    # worst seed, its sign kept, and the spread
    index, largest = worst(skews)
    figures = {"sel_skew_max_ps": largest * 1e12, "sel_skew_sigma_ps": spread(skews) * 1e12,
               "gain_error_pct": gain_error_pct(largest)}
    spice.progress(f"dtc_mc: largest skew at seed {SEEDS[index]}, mean "
                   f"{np.mean(skews) * 1e12:+.3f} ps")
    measure.finite(**figures)
    for name, value in figures.items():
        spice.report(name, value)
    spice.report("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, OSError) as error:
        print(f"dtc_mc: {error}", file=sys.stderr)
        sys.exit(1)
