"""Bang-bang phase detector bench."""

import pathlib
import sys

import numpy as np

import spice
from measure import MeasureError, crossings, finite

CODES = 16
MIDDLE_CODE = 8
REFERENCE_PERIOD = 4e-9
FIRST_EDGE = 1e-9
SETTLE_LIMIT = 2e-9

# time steps: the BSIM-CMG model can meet a NaN with steps above 5 ps
FIRST_STEP = 1e-12
LONGEST_STEP = 5e-12
GRID_STEP = 2e-12
GRID_SPAN = (-50e-12, 200e-12)

# fb_dtc timing search on the source's timing relative to ref's, first guess at the middle code
FIRST_GUESS = 0.0
NOMINAL_STEP = 2e-12
SEARCH_STEP = 0.3e-12
SEARCH_LIMIT = 100e-12
RESOLUTION = 0.1e-12
WINDOW_RESOLUTION = 0.001e-12
HYSTERESIS_SPAN = 0.4e-12
HYSTERESIS_RESOLUTION = 0.05e-12
FAR = 40e-12
RAMP_TIME = 300e-12
FB_EDGE = 30e-12
REF_EDGE = 20e-12

# early is valid within 10% of a rail
VALID_SHARE = 0.1


def grid_points():
    """PWL corners every grid step around the ref edge, one reference period long."""
    times = FIRST_EDGE + np.arange(GRID_SPAN[0], GRID_SPAN[1], GRID_STEP)
    points = [(0.0, 0)] + [(time, index % 2) for index, time in enumerate(times, 1)]
    points.append((REFERENCE_PERIOD, points[-1][1]))
    return " ".join(f"{time:.9g} {level}" for time, level in points)


class Sampler:
    """One transient in which every reference cycle is one sample of the detector.

    The fb_dtc edge and the trim code of each cycle are set while the run is paused
    just past the check time of the cycle before, where the logic would change trim.
    """

    def __init__(self, folder, name="bbpd_sweep"):
        self.folder = folder
        self.vdd = spice.corner_value("vdd")
        self.cycle = 0
        self.code = 0
        self.phase = "search"
        self.samples = []
        deck = spice.Deck(name)
        deck.param(ref_period=REFERENCE_PERIOD, ref_delay=FIRST_EDGE, ref_edge=REF_EDGE,
                   ramp_time=RAMP_TIME, fb_edge=FB_EDGE, tstep=FIRST_STEP, tmax=LONGEST_STEP,
                   tstop=1e-6)
        deck.replace("Vgrid", f"Vgrid grid 0 pwl({grid_points()}) r=0")
        self.session = spice.Session(deck.text(), folder, name)

        # warm up from the all-zero start
        self.session.run_to(self.check_time(0))
        self.cycle = 1

    @staticmethod
    def check_time(cycle):
        return FIRST_EDGE + cycle * REFERENCE_PERIOD + SETTLE_LIMIT + 20e-12

    def set_code(self, code):
        for bit in range(4):
            level = self.vdd if (code >> bit) & 1 else 0.0
            self.session.command(f"alter vtrim{bit} dc = {level:.6g}")
        self.code = code

    def sample(self, offset):
        """early after one ref edge with fb_dtc's source edge offset seconds after ref's."""
        if abs(offset) > 0.4 * RAMP_TIME:
            raise MeasureError(f"fb_dtc offset {offset:g} s is off the ramp")
        self.session.command(f"alter vfb_time dc = {0.5 + offset / RAMP_TIME:.12f}")
        self.session.run_to(self.check_time(self.cycle))
        output = self.session.command("print v(early)[length(time)-1]")
        try:
            level = float(output.split("=")[-1].split()[0])
        except (ValueError, IndexError) as error:
            raise MeasureError(f"unparsed early level: {output!r}") from error
        self.samples.append((self.cycle, self.code, self.phase, offset))
        self.cycle += 1
        return level > self.vdd / 2

    def after(self, previous, offset):
        """A sample that follows a sample at previous, or none when previous is None."""
        if previous is not None:
            self.sample(previous)
        return self.sample(offset)

    def bisect(self, low, high, resolution, previous=None):
        """Narrow an early-late bracket of source offsets to resolution."""
        while high - low > resolution:
            middle = 0.5 * (low + high)
            if self.after(previous if previous is None else middle + previous, middle):
                low = middle
            else:
                high = middle
        return low, high

    def threshold(self, guess, resolution=RESOLUTION):
        """Bracket of source offsets (early at low, late at high) no wider than resolution."""
        if self.sample(guess):
            low, step = guess, SEARCH_STEP
            while True:
                high = low + step
                if high - guess > SEARCH_LIMIT:
                    raise MeasureError(
                        f"no late decision within {SEARCH_LIMIT:g} s at code {self.code}")
                if not self.sample(high):
                    break
                low, step = high, 2 * step
        else:
            high, step = guess, SEARCH_STEP
            while True:
                low = high - step
                if guess - low > SEARCH_LIMIT:
                    raise MeasureError(
                        f"no early decision within {SEARCH_LIMIT:g} s at code {self.code}")
                if self.sample(low):
                    break
                high, step = low, 2 * step
        return self.bisect(low, high, resolution)

    def finish(self):
        """Run to the next edge after the last sample and read the whole run."""
        stop = FIRST_EDGE + self.cycle * REFERENCE_PERIOD
        self.session.run_to(stop)
        table = self.session.write("bbpd_sweep.dat", "v(ref) v(fb_dtc) v(early)", stop)
        self.session.close()
        return table


class Judged:
    """Samples of a run with the timing and settling read from its waveforms."""

    def __init__(self, table, samples, vdd):
        self.vdd = vdd
        time = table["time"]
        ref_edges = crossings(time, table["v(ref)"], vdd / 2, "rise")
        fb_edges = crossings(time, table["v(fb_dtc)"], vdd / 2, "rise")
        early = table["v(early)"]
        self.rows = []
        for cycle, code, phase, offset in samples:
            edge = FIRST_EDGE + cycle * REFERENCE_PERIOD
            ref = ref_edges[np.abs(ref_edges - edge) < REFERENCE_PERIOD / 4]
            fb = fb_edges[np.abs(fb_edges - edge - offset) < REFERENCE_PERIOD / 4]
            if ref.size != 1 or fb.size != 1:
                raise MeasureError(f"cycle {cycle}: {ref.size} ref and {fb.size} fb_dtc edges")
            following = ref[0] + REFERENCE_PERIOD
            check = ref[0] + SETTLE_LIMIT
            level = float(np.interp(check, time, early))
            self.rows.append({
                "cycle": cycle, "code": code, "phase": phase, "offset": offset,
                "pins": fb[0] - ref[0],
                "level": level, "valid": self.valid(level),
                "settle": self.settle(time, early, ref[0], following),
                "held": self.held(time, early, check, following, level)})

    def valid(self, level):
        return level > (1 - VALID_SHARE) * self.vdd or level < VALID_SHARE * self.vdd

    def settle(self, time, early, start, stop):
        """Time from start until early stays within 10% of the rail it ends the cycle at."""
        inside = (time >= start) & (time < stop)
        values = early[inside]
        final = values[-1] > self.vdd / 2
        if final:
            outside = values < (1 - VALID_SHARE) * self.vdd
        else:
            outside = values > VALID_SHARE * self.vdd
        if not outside.any():
            return 0.0
        last = np.flatnonzero(outside)[-1]
        times = time[inside]
        return times[min(last + 1, times.size - 1)] - start

    def held(self, time, early, start, stop, level):
        """True when early keeps its checked rail from start to stop."""
        inside = (time >= start) & (time < stop)
        values = np.concatenate(([level], early[inside]))
        if level > self.vdd / 2:
            return bool(np.all(values > (1 - VALID_SHARE) * self.vdd))
        return bool(np.all(values < VALID_SHARE * self.vdd))

    def of_code(self, code):
        return [row for row in self.rows if row["code"] == code and row["phase"] == "search"]

    def offset(self, code):
        """fb_dtc-to-ref time at the pins at which early turns, at one code.

        The search runs on the source's timing, and the pins' timing of the two samples
        that bracket the turn is averaged, because fb_dtc's edge moves a little with the
        detector's kickback.
        """
        rows = self.of_code(code)
        early = [row for row in rows if row["level"] > self.vdd / 2]
        late = [row for row in rows if row["level"] <= self.vdd / 2]
        if not early or not late:
            raise MeasureError(f"code {code}: no decision on one side")
        last = max(early, key=lambda row: row["offset"])
        first = min(late, key=lambda row: row["offset"])
        return 0.5 * (last["pins"] + first["pins"])

    def write(self, path):
        """One line a sample, for reading the search afterwards."""
        with open(path, "w") as handle:
            handle.write("cycle code phase offset_ps pins_ps early_v settle_ns held\n")
            for row in self.rows:
                handle.write(f"{row['cycle']} {row['code']} {row['phase']} "
                             f"{row['offset'] * 1e12:.6f} "
                             f"{row['pins'] * 1e12:.6f} {row['level']:.4f} "
                             f"{row['settle'] * 1e9:.4f} {int(row['held'])}\n")

    def window(self, code):
        """Span of fb_dtc timing around the threshold with no valid, ordered decision.

        The span runs from the latest valid early decision to the earliest valid late
        one, so it holds every unsettled sample and is at least the search's resolution.
        """
        rows = self.of_code(code)
        early = [row["offset"] for row in rows if row["valid"] and row["level"] > self.vdd / 2]
        late = [row["offset"] for row in rows if row["valid"] and row["level"] <= self.vdd / 2]
        if not early or not late:
            raise MeasureError(f"code {code}: no valid decision on one side")
        return abs(min(late) - max(early))


def guess(found, code):
    """Source offset expected at code from the codes searched so far."""
    if not found:
        return FIRST_GUESS + NOMINAL_STEP * (code - MIDDLE_CODE)
    nearest = min(found, key=lambda known: abs(known - code))
    slope = NOMINAL_STEP
    if len(found) > 1:
        slope = (found[max(found)] - found[min(found)]) / (max(found) - min(found))
    return found[nearest] + slope * (code - nearest)


def detector(folder, codes=(MIDDLE_CODE, 0, CODES - 1), hysteresis=False):
    """Offsets and metastable window of the detector at the current corner.

    Runs one transient in folder, which must hold corner.sp with the bbpd cell.
    Returns a dict: "offsets" maps each trim code to the fb_dtc-to-ref time at the
    pins, in seconds, at which early turns (fb_dtc earlier than that gives early = 1),
    "window" is the span of fb_dtc's source timing in seconds at the first code over
    which early is not valid 2 ns after ref's edge (an upper bound, at most the search's
    "window_resolution" of 0.001 ps when every sample settled), "hysteresis" the shift
    of the first code's threshold, in seconds, after a late decision against after an
    early one (None unless asked for), and "judged" the samples. Three codes take about
    30 reference cycles, some 20 CPU s.
    """
    sampler = Sampler(folder)
    found = {}
    shift = None
    for code in codes:
        sampler.set_code(code)
        low, high = sampler.threshold(guess(found, code))
        if code == codes[0]:
            low, high = sampler.bisect(low, high, WINDOW_RESOLUTION)
            if hysteresis:
                sampler.phase = "hysteresis"
                middle = 0.5 * (low + high)
                span = (middle - HYSTERESIS_SPAN / 2, middle + HYSTERESIS_SPAN / 2)
                after_early = sampler.bisect(*span, HYSTERESIS_RESOLUTION, -FAR)
                after_late = sampler.bisect(*span, HYSTERESIS_RESOLUTION, FAR)
                shift = 0.5 * (sum(after_late) - sum(after_early))
                sampler.phase = "search"
        found[code] = 0.5 * (low + high)
    judged = Judged(sampler.finish(), sampler.samples, sampler.vdd)
    judged.write(pathlib.Path(folder) / "bbpd_samples.txt")
    return {"offsets": {code: judged.offset(code) for code in codes},
            "window": judged.window(codes[0]), "window_resolution": WINDOW_RESOLUTION,
            "hysteresis": shift, "judged": judged}


def main():
    folder = spice.workdir()
    spice.write_corner(folder)

    # search each code's threshold, the middle code first and finest
    order = [MIDDLE_CODE] + [code for code in range(CODES) if code != MIDDLE_CODE]
    spice.progress(f"bbpd: threshold search over {CODES} trim codes in one transient")
    result = detector(folder, order, hysteresis=True)
    judged = result["judged"]
    offsets = np.array([result["offsets"][code] for code in range(CODES)])
    for code, offset in enumerate(offsets):
        spice.progress(f"bbpd: code {code:2d} offset {offset * 1e12:8.3f} ps")

    # trim steps and order
    steps = np.diff(offsets)
    rows = judged.rows
    figures = {
        "offset_ps": offsets[0] * 1e12,
        "offset_mid_ps": offsets[MIDDLE_CODE] * 1e12,
        "trim_range_ps": (offsets[-1] - offsets[0]) * 1e12,
        "trim_step_ps": (offsets[-1] - offsets[0]) / (CODES - 1) * 1e12,
        "trim_step_min_ps": steps.min() * 1e12,
        "trim_step_max_ps": steps.max() * 1e12,
        "trim_order_errors": int(np.count_nonzero(steps <= 0)),
        "window_ps": result["window"] * 1e12,
        "hysteresis_ps": result["hysteresis"] * 1e12,
        "settle_ns": max(row["settle"] for row in rows) * 1e9,
        "unsettled": sum(1 for row in rows if not row["valid"]),
        "hold_errors": sum(1 for row in rows if not row["held"]),
        "samples": len(rows),
    }
    spice.progress(f"bbpd: {len(rows)} samples, window searched to "
                   f"{WINDOW_RESOLUTION * 1e12:g} ps at code {MIDDLE_CODE}")

    finite(**figures)
    for name in ("offset_ps", "offset_mid_ps", "trim_step_ps", "trim_step_min_ps",
                 "trim_step_max_ps", "trim_range_ps", "trim_order_errors", "window_ps",
                 "hysteresis_ps", "settle_ns", "unsettled", "hold_errors", "samples"):
        spice.report(name, figures[name])
    spice.report("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError) as error:
        print(f"bbpd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
