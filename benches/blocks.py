"""Block measurements for the loop model."""

import math
import os
import re

import numpy as np

import measure
import rnm
import spice
from measure import MeasureError
from plan import FREF, RATIOS, TRIM_CONSTANT, WINDOW, WINDOW_COUNT_CYCLES
from spice import SimulationError

# ring levels, shares of vdd: the window's ends and three points between
LEVELS = (0.36, 0.43, 0.50, 0.57, 0.64)
MIDDLE = (WINDOW[0] + 0.25 * (WINDOW[1] - WINDOW[0]), WINDOW[1] - 0.25 * (WINDOW[1] - WINDOW[0]))
# four time constants of the latch supply vdl at the window top
LATCH_SETTLE = 1.2e-9
MEASURE_CYCLES = 2
# The lock point and the local gain are measured again on two levels 2.8 mV either side of the
# sweep's estimate, settled six time constants and over eight cycles, because the sweep's 49 mV
# step bends the gain by about 2% and its short settling shifts the lock point by up to 0.5 mV.
REFINE_STEP = 0.004
REFINE_SETTLE = 1.5 * LATCH_SETTLE
REFINE_CYCLES = 8
STEPS_PER_CYCLE = 50
# Supply pushing is read 10 mV either side of vdd. The ring moves 18 to 39 MHz there at tt,
# over a hundred times the spread of repeated 8-cycle readings, and the pushing bends by only
# about 10% across the 20 mV.
PUSH_STEP = 0.010
# ASAP7 decks can stop on a NaN at steps of 5 ps and more, and these ring runs did at 2 ps
MAX_STEP = 1.5e-12
LEVEL_EDGE = 10e-12
FIT_CODES = (0, 127)
# band 0 reaches 13.2 GHz at ff_cold, which sets the step of the fit runs
FIT_FASTEST = 13.3e9
BAND_MOVES = 2
TRIM_BITS = 5
CODE_LIMITS = (1, 31)
# the divider chain counts right up to 1.1 times the ring's top (ring bench, row chain_follows_ring)
CHAIN_MARGIN = 1.1
RATIO_DELAYS = 20
BIAS_SETTLE_SHARE = 0.005
# At the default vntol, one pump operating point at ff_cold read DN 6% low with the same node
# voltages as its neighbours, so the operating points converge to 10 nV.
OP_OPTIONS = "method=trap vntol=1e-8"
OP_FAILED = "operating point could not be simulated"


# Ring measurements

def period_fit(codes, periods):
    """Least-squares line of the mid-window period against band code: (tzero, tunit)."""
    codes = np.asarray(codes, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if codes.shape != periods.shape or np.unique(codes).size < 2:
        raise MeasureError("the period fit needs two or more distinct band codes")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise MeasureError("a measured period is not a positive number")
    tunit, tzero = np.polyfit(codes, periods, 1)
    if tunit <= 0:
        raise MeasureError(f"the period does not rise with band code ({tunit:g} s a code)")
    return float(tzero), float(tunit)


def predict_band(codes, periods, target):
    """Band that the search at mid window finds: the slowest code still faster than target.

    The period is interpolated between the measured codes and extrapolated by their fit.
    """
    order = np.argsort(codes)
    codes = np.asarray(codes, dtype=float)[order]
    periods = np.asarray(periods, dtype=float)[order]
    tzero, tunit = period_fit(codes, periods)
    wanted = 1 / target
    if periods[0] <= wanted <= periods[-1] and np.all(np.diff(periods) > 0):
        exact = float(np.interp(wanted, periods, codes))
    else:
        exact = (wanted - tzero) / tunit
    return int(min(127, max(0, math.floor(exact))))


def search_move(code, f_mid, tunit, target):
    """Step from code to the band that the binary search at mid window ends on, judged from
    code's measured mid-window frequency and the fitted period step: 0, -1 or +1.

    The search ends on the slowest band still faster than target.
    """
    if not (f_mid > 0 and tunit > 0 and target > 0):
        raise MeasureError("frequencies and the period step must be positive")
    if f_mid <= target:
        return -1 if code > 0 else 0
    if code < 127 and 1 / (1 / f_mid + tunit) > target:
        return 1
    return 0


def window_move(f_low, f_high, target):
    """0 when target lies in the middle half of the band's window, else the code step to take.

    A higher code is a slower band, so a target below the middle half moves the code up.
    """
    span = f_high - f_low
    if not span > 0:
        raise MeasureError(f"band window {f_low:g} to {f_high:g} Hz has no positive span")
    if target < f_low + 0.25 * span:
        return 1
    if target > f_high - 0.25 * span:
        return -1
    return 0


def lock_point(levels, frequencies, target):
    """Control level where the ring meets target, and the local gain there.

    The gain is the slope, in Hz a share of vdd, of the measured step in the middle half of
    the window that holds the lock point, or the nearest such step.
    """
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if levels.shape != frequencies.shape or levels.size < 3:
        raise MeasureError("levels and frequencies must pair up, three or more")
    if np.any(np.diff(levels) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the ring's frequency does not rise with vctrl")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasureError(f"{target / 1e9:.4f} GHz lies outside the measured window")
    level = float(np.interp(target, frequencies, levels))
    steps = [index for index in range(levels.size - 1)
             if levels[index] >= MIDDLE[0] - 1e-9 and levels[index + 1] <= MIDDLE[1] + 1e-9]
    if not steps:
        raise MeasureError("no measured step lies in the middle half of the window")
    centres = [0.5 * (levels[index] + levels[index + 1]) for index in steps]
    index = steps[int(np.argmin([abs(centre - level) for centre in centres]))]
    slope = (frequencies[index + 1] - frequencies[index]) / (levels[index + 1] - levels[index])
    return level, float(slope)


# Trim arithmetic

def window_count(f_low, f_high):
    """dcount, the half-rate cycles gained over the window count: 128 M s."""
    if not f_high > f_low > 0:
        raise MeasureError(f"window frequencies {f_low:g} and {f_high:g} Hz do not rise")
    return WINDOW_COUNT_CYCLES * (f_high - f_low) / (2 * FREF)


def trim_code(constant, ratio, dcount):
    """round(K M / dcount), half away from zero as the logic's integer divide does it, and
    whether it had to be clamped to the codes that exist."""
    if ratio % 2 or not 10 <= ratio <= 20:
        raise MeasureError(f"ratio {ratio} is not an even N from 10 to 20")
    if int(dcount) != dcount or dcount < 1:
        raise MeasureError(f"dcount {dcount!r} is not a positive count")
    numerator = constant * (ratio // 2)
    code = (2 * numerator + dcount) // (2 * dcount)
    clamped = min(CODE_LIMITS[1], max(CODE_LIMITS[0], code))
    return int(clamped), clamped != code


def trim_cases(constant, ratio, count):
    """Trim codes at the nearest whole dcount and one count either side: {dcount: (code, clamped)}."""
    nominal = int(math.floor(count + 0.5))
    return {dcount: trim_code(constant, ratio, dcount)
            for dcount in (nominal - 1, nominal, nominal + 1)}


def trim_bits(code):
    """trim4..trim0 for a pump code."""
    if not CODE_LIMITS[0] <= code <= CODE_LIMITS[1]:
        raise MeasureError(f"trim code {code} does not exist")
    return [(code >> bit) & 1 for bit in range(TRIM_BITS - 1, -1, -1)]



# Pump, PFD and divider measurements

def pump_currents(values, points):
    """UP and DN currents (A, positive) and idle current into vctrl at each (code, level)."""
    currents = {}
    for code, level in points:
        tag = point_tag(code, level)
        missing = [f"{state}_{tag}" for state in ("up", "dn", "idle") if f"{state}_{tag}" not in values]
        if missing:
            raise MeasureError(f"pump currents not measured: {', '.join(missing)}")
        up, down = values[f"up_{tag}"], -values[f"dn_{tag}"]
        if not (up > 0 and down > 0):
            raise MeasureError(f"pump current at code {code}, {level:.3f} vdd is not positive "
                               f"(UP {up:g} A, DN {down:g} A)")
        currents[(code, level)] = (up, down, values[f"idle_{tag}"])
    return currents


def point_tag(code, level):
    return f"{code}_{int(round(level * 1e4))}"


def edge_delay(causes, effects):
    """Mean delay from each effect edge back to the latest cause edge before it."""
    causes = np.sort(np.asarray(causes, dtype=float))
    effects = np.asarray(effects, dtype=float)
    if causes.size == 0 or effects.size == 0:
        raise MeasureError("no cause or no effect edges")
    index = np.searchsorted(causes, effects) - 1
    used = index >= 0
    if not np.any(used):
        raise MeasureError("no effect edge follows a cause edge")
    return float(np.mean(effects[used] - causes[index[used]]))


def rise_time(time, value, low, high):
    """Median time of the rising edges from low to high."""
    starts = measure.crossings(time, value, low, "rise")
    ends = measure.crossings(time, value, high, "rise")
    times = [ends[ends > start][0] - start for start in starts if np.any(ends > start)]
    if not times:
        raise MeasureError("no whole rising edge")
    return float(np.median(times))


def both_high(time, first, second, level):
    """Time that two single pulses spend above level together."""
    edges = []
    for trace in (first, second):
        rise = measure.crossings(time, trace, level, "rise")
        fall = measure.crossings(time, trace, level, "fall")
        if rise.size != 1 or fall.size != 1 or fall[0] <= rise[0]:
            raise MeasureError(f"{rise.size} rising and {fall.size} falling edges, one pulse expected")
        edges.append((rise[0], fall[0]))
    overlap = min(edges[0][1], edges[1][1]) - max(edges[0][0], edges[1][0])
    if overlap <= 0:
        raise MeasureError("the two pulses are never high together")
    return float(overlap)


def settle_time(time, value, start, share):
    """Time after start until value stays within share of its final value, the mean of the
    run's last tenth, which must itself stay within that share."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 10 or time[-1] <= start:
        raise MeasureError("the trace is too short to judge settling")
    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    final = float(np.mean(value[tail]))
    if not final > 0:
        raise MeasureError(f"final value {final:g} is not positive")
    outside = np.nonzero(np.abs(value - final) > share * final)[0]
    if outside.size and np.any(tail[outside]):
        raise MeasureError("the value has not settled by the end of the run")
    last = time[outside[-1] + 1] if outside.size else time[0]
    return float(max(0.0, last - start))


def filter_values(netlist, rscale, cscale):
    """R1, C1 and C2 of the loop filter in the netlist, with their scale factors applied."""
    match = re.search(r"^\.subckt\s+loop_filter\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise MeasureError("subcircuit loop_filter is not in the netlist")
    values = {}
    for line in match.group(0).splitlines()[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        name = fields[0].lower()
        found = re.fullmatch(r"\{([0-9.]+)([a-z]*)\*(rscale|cscale)\}", fields[-1].lower())
        if name not in ("r1", "c1", "c2") or not found:
            raise MeasureError(f"unparsed loop filter line: {line!r}")
        number, suffix, scale = found.groups()
        factor = {"": 1, "k": 1e3, "meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                  "f": 1e-15}.get(suffix)
        if factor is None:
            raise MeasureError(f"unknown suffix {suffix!r} in {line!r}")
        values[name] = float(number) * factor * (rscale if scale == "rscale" else cscale)
    if sorted(values) != ["c1", "c2", "r1"]:
        raise MeasureError(f"loop filter holds {sorted(values)}, R1, C1 and C2 expected")
    return values


# Decks

def band_sources(code, vdd, supply=None):
    """Band bit sources, the set bits at vdd or, with a supply node given, tied to it."""
    if supply is not None:
        return "\n".join(f"vband{bit} band{bit} {supply if (code >> bit) & 1 else 0} 0"
                         for bit in range(6, -1, -1))
    return "\n".join(f"vband{bit} band{bit} 0 {vdd if (code >> bit) & 1 else 0}"
                     for bit in range(6, -1, -1))


def ring_on_supply(line, node):
    """The ring instance line of model_ring with its supply pin on node."""
    words = line.split()
    if len(words) != 14 or words[0].lower() != "xring" or words[11].lower() != "vdd":
        raise SimulationError(f"unexpected ring instance line: {line!r}")
    words[11] = node
    return " ".join(words)


def trim_sources(code, vdd):
    return "\n".join(f"vtrim{4 - index} trim{4 - index} 0 {vdd * bit}"
                     for index, bit in enumerate(trim_bits(code)))


def ratio_sources(ratio, vdd):
    return "\n".join(f"vm{bit} m{bit} 0 {vdd if ((ratio // 2) >> bit) & 1 else 0}"
                     for bit in range(3, -1, -1))


def set_lines(deck, text):
    """Write each line of text over the deck's line of the same first word.

    Sweep values go in as plain numbers, because ngspice rounds a brace value one step off
    the number written, and the measured figures follow such steps.
    """
    for line in text.splitlines():
        deck.replace(line.split()[0], line)
    return deck


def held_points(values, starts, hold, stop):
    """PWL points that hold each value from its start, stepping over LEVEL_EDGE, with the last
    one held past stop."""
    points = []
    for index, value in enumerate(values):
        begin = starts[index] + (LEVEL_EDGE if index else 0.0)
        end = starts[index] + hold if index < len(values) - 1 else 2 * stop
        points.append(f"{begin:.6g} {value:.6g}")
        points.append(f"{end:.6g} {value:.6g}")
    return " ".join(points)


class Bench:
    """Decks of one corner."""

    def __init__(self, folder):
        self.folder = folder
        self.vdd = spice.corner_value("vdd")
        self.rscale = spice.corner_value("rscale")
        self.cscale = spice.corner_value("cscale")
        spice.write_corner(folder)
        self.runs = 0

    def transient(self, name, deck, stop, step, vectors, start=""):
        """A transient run; one that stops on a NaN runs once more at half the step, and one
        whose operating point fails runs once more with noopiter."""
        deck.replace("wrdata", f"wrdata {name}.dat {vectors}")
        trials = [(step, False), (0.5 * step, False)]
        while trials:
            trial, skip_newton = trials.pop(0)
            deck.replace("tran", f"tran 1p {stop:.6g} 0 {trial:.4g}{start}")
            if skip_newton:
                options = next(line for line in deck.lines if line.lower().startswith(".options"))
                deck.replace(".options", f"{options} noopiter")
            try:
                deck.run(self.folder, name)
                return spice.read_table(self.folder / f"{name}.dat", stop)
            except SimulationError:
                log = self.folder / f"{name}.log"
                text = log.read_text() if log.is_file() else ""
                if trial == step and not skip_newton and "Timestep too small" in text:
                    # A failed operating point also ends on this line, and fails again at any
                    # step, so the half-step rerun goes straight to noopiter.
                    if OP_FAILED in text and not start:
                        spice.progress(f"model: {name} found no operating point, rerunning it "
                                       "at half the step with noopiter")
                        trials = [(0.5 * step, True)]
                        continue
                    spice.progress(f"model: {name} stopped on a NaN at {trial * 1e12:.3g} ps, "
                                   "halving the step")
                    continue
                # At ss and -40 C the PFD deck with the pump converges only when noopiter skips
                # the plain Newton start, as the pump's own decks do.
                if not skip_newton and OP_FAILED in text and not start:
                    spice.progress(f"model: {name} found no operating point, rerunning it with "
                                   "noopiter")
                    trials = [(trial, True)]
                    continue
                raise
        raise SimulationError(f"{name}: no step served")

    def operating(self, deck, name):
        """Operating-point runs, once more with noopiter where no operating point is found."""
        try:
            return deck.run(self.folder, name)
        except SimulationError:
            log = self.folder / f"{name}.log"
            if not log.is_file() or OP_FAILED not in log.read_text():
                raise
        # At ss and -40 C the pump's decks converge only when noopiter skips the plain Newton
        # start, which fails at other corners.
        spice.progress(f"model: {name} found no operating point, rerunning it with noopiter")
        deck.replace(".options", f".options {OP_OPTIONS} noopiter")
        return deck.run(self.folder, f"{name}_noopiter")

    # Ring with its direct loads

    def ring(self, code, levels, guess, fastest=None, cycles=MEASURE_CYCLES, settle=LATCH_SETTLE,
             supplies=None):
        """Ring frequency at each control level, settled after every step, with the delay from
        a ring edge to the half-rate edge and that edge's rise time.

        With supplies given (V, one for each level), the ring alone runs from them, stepped
        with vctrl, while vctrl stays at its level's share of the corner's vdd.
        """
        if supplies is not None and len(supplies) != len(levels):
            raise MeasureError(f"{len(supplies)} ring supplies for {len(levels)} levels")
        for stretch in (1.0, 2.0):
            self.runs += 1
            name = f"ring{self.runs:02d}_band{code:03d}"
            # Hold each level a whole number of picoseconds and run the last one past the stop
            # time, because a breakpoint a rounding error from the stop time ends the run on a
            # step that is too small.
            hold = 1e-12 * math.ceil(1e12 * (settle + stretch * (cycles + 1) / (0.9 * guess)))
            starts = [index * hold for index in range(len(levels))]
            stop = len(levels) * hold
            points = held_points([level * self.vdd for level in levels], starts, hold, stop)
            # Tie the set band bits to the ring's own supply where it moves, because the
            # calibration logic that drives them runs from the chip's supply and moves with it.
            bits = band_sources(code, self.vdd, None if supplies is None else "vring")
            deck = set_lines(spice.Deck("model_ring"), f"vctrl vctrl 0 pwl({points})\n" + bits)
            if supplies is not None:
                line = next(line for line in deck.lines if line.split()[:1] == ["xring"])
                supply = held_points(supplies, starts, hold, stop)
                deck.replace("xring", ring_on_supply(line, "vring")
                             + f"\nvring vring 0 pwl({supply})")
            deck.replace(".ic", f".ic v(outp)=0 v(outn)={self.vdd:.6g}")
            step = min(MAX_STEP, 1 / (STEPS_PER_CYCLE * (fastest or 1.15 * guess)))
            table = self.transient(name, deck, stop, step, "v(outp) v(half)")
            time = table[next(iter(table))]
            edges = measure.crossings(time, table["v(outp)"], self.vdd / 2, "rise")
            # div2 toggles on either ring edge (the fall of outp, as drawn)
            both = measure.crossings(time, table["v(outp)"], self.vdd / 2, "both")
            half = measure.crossings(time, table["v(half)"], self.vdd / 2, "rise")
            result = {"frequencies": [], "div2_delay": [], "half_edge": []}
            for start in starts:
                settled = start + settle
                inside = edges[(edges >= settled) & (edges < start + hold)]
                if inside.size < cycles + 1:
                    break
                result["frequencies"].append(cycles / (inside[cycles] - inside[0]))
                result["div2_delay"].append(
                    edge_delay(both, half[(half > inside[0]) & (half < start + hold)]))
                window = (time >= settled) & (time < start + hold)
                result["half_edge"].append(rise_time(time[window], table["v(half)"][window],
                                                     0.1 * self.vdd, 0.9 * self.vdd))
            if len(result["frequencies"]) == len(levels):
                return {key: np.array(value) for key, value in result.items()}
            spice.progress(f"model: band {code} slower than guessed, running it longer")
            guess *= 0.5
        raise MeasureError(f"band {code}: too few ring edges after settling")

    # Programmable divider delay

    def divider(self, ratio, edge):
        """Half-rate clock edge to fb edge, divn clocked at N fref / 2 with the converter's
        edge time and loaded by the PFD."""
        period = 2 / (ratio * FREF)
        release = 1e-9
        # Stop a period after the first fb edge that follows preset's release, M + 1 half-rate
        # periods on, because the next edge gives the same delay to within a femtosecond.
        stop = float(f"{release + (ratio // 2 + 2) * period:.6g}")
        high = period / 2 - edge
        clock = (f"vhalfsrc halfsrc 0 pulse(0 {{vdd}} {0.5 * period:.6g} {edge:.4g} {edge:.4g} "
                 f"{high:.6g} {period:.6g})")
        deck = set_lines(spice.Deck("model_divider"), clock + "\n" + ratio_sources(ratio, self.vdd))
        # start from zero, because divn's dynamic flip-flops have no DC point
        table = self.transient("divider", deck, stop, MAX_STEP, "v(half) v(fb)", " uic")
        time = table["time"]
        middle = self.vdd / 2
        half_edges = measure.crossings(time, table["v(half)"], middle, "rise")
        fb_edges = measure.crossings(time, table["v(fb)"], middle, "rise")
        fb_edges = fb_edges[fb_edges > release + period]
        if fb_edges.size != 1:
            raise MeasureError(f"{fb_edges.size} fb edges after preset's release, one expected")
        return edge_delay(half_edges, fb_edges)

    # Pump, bias and PFD

    def held_gates(self):
        """Switch gates held off, as plain levels."""
        return f"vupb upb 0 {self.vdd}\nvdnb dnb 0 {self.vdd}"

    def pump(self, points):
        """UP, DN and idle current into vctrl held at each (code, level), from operating points."""
        vdd = self.vdd
        deck = set_lines(spice.Deck("model_pump"), "\n".join(
            [trim_sources(points[0][0], vdd), self.held_gates(), f"vctrl vctrl 0 {0.5 * vdd}"]))
        settings = [f"{vdd}"] + [f"{code} {level * vdd:.6g} {int(round(level * 1e4))}"
                                 for code, level in points]
        deck.replace("compose", "compose settings values " + " ".join(settings))
        log = self.operating(deck, "pump")
        names = [f"{state}_{point_tag(code, level)}" for code, level in points
                 for state in ("up", "dn", "idle")]
        return pump_currents(spice.read_figures(log, names), points)

    def preset_resistance(self):
        """Source resistance of the preset path onto vc1, from two operating points."""
        deck = set_lines(spice.Deck("model_vset"), "\n".join(
            [trim_sources(11, self.vdd), self.held_gates(), f"vforce vc1 0 {0.5 * self.vdd}"]))
        delta = 0.005 * self.vdd
        forces = [f"{0.5 * self.vdd + offset:.6g}" for offset in (-delta, delta)]
        deck.replace("compose", "compose forces values " + " ".join(forces))
        log = self.operating(deck, "vset")
        values = spice.read_figures(log, ["i_low", "i_high"])
        conductance = (values["i_low"] - values["i_high"]) / (2 * delta)
        if not conductance > 0:
            raise MeasureError(f"preset path conductance {conductance:g} S is not positive")
        return 1 / conductance

    def bias_settle(self):
        """Time from en rising until nbias stays within half a percent of its final value."""
        rise = 1e-9
        stop = 200e-9
        deck = set_lines(spice.Deck("model_bias"), "\n".join(
            [trim_sources(11, self.vdd), self.held_gates(), f"vctrl vctrl 0 {0.5 * self.vdd}"]))
        table = self.transient("bias", deck, stop, 0.1e-9, "v(nbias)")
        return settle_time(table["time"], table["v(nbias)"], rise, BIAS_SETTLE_SHARE)

    def pfd(self, code, level):
        """PFD delay from the ref and fb edges to up and dn, and the reset pulse, with the
        pump at code and vctrl held at level."""
        edge = 1e-9
        stop = edge + 1e-9
        deck = set_lines(spice.Deck("model_pfd"), trim_sources(code, self.vdd) + "\n"
                         + f"vctrl vctrl 0 {level * self.vdd:.6g}")
        table = self.transient("pfd", deck, stop, 2e-12, "v(ref) v(fb) v(up) v(dn)")
        time = table["time"]
        middle = self.vdd / 2
        delays = []
        for source, output in (("v(ref)", "v(up)"), ("v(fb)", "v(dn)")):
            delays.append(edge_delay(measure.crossings(time, table[source], middle, "rise"),
                                     measure.crossings(time, table[output], middle, "rise")))
        return float(np.mean(delays)), both_high(time, table["v(up)"], table["v(dn)"], middle)


# Block measurements

def measure_bands(bench, ratios=RATIOS):
    """The band calibration accepts for each ratio, with its window, lock point and local gain."""
    vdd = bench.vdd
    middle = LEVELS.index(0.50)
    periods = {}

    # fit period against code at mid window
    for code, guess in zip(FIT_CODES, (5e9, 0.8e9)):
        levels = (0.50, 0.64) if code == 0 else (0.50,)
        frequencies = bench.ring(code, levels, guess, FIT_FASTEST)["frequencies"]
        periods[code] = 1 / frequencies[0]
        if code == 0:
            top = frequencies[-1]
        spice.progress(f"  band {code:3d}: {frequencies[0] / 1e9:.4f} GHz at mid window")

    records = []
    for ratio in sorted(ratios, reverse=True):
        target = ratio * FREF
        code = predict_band(list(periods), list(periods.values()), target)

        # follow the search to its band, then check the window as calibration does
        runs = {}
        while True:
            if code not in runs:
                runs[code] = bench.ring(code, LEVELS, target)
                periods[code] = 1 / runs[code]["frequencies"][middle]
            _, tunit = period_fit(list(periods), list(periods.values()))
            step = search_move(code, runs[code]["frequencies"][middle], tunit, target)
            if not step:
                break
            if code + step in runs:
                # a measured faster neighbour is where the search ends
                code += min(step, 0)
                break
            spice.progress(f"  N {ratio}: band {code}, the search goes on to band {code + step}")
            code += step
        for _ in range(BAND_MOVES + 1):
            if code not in runs:
                runs[code] = bench.ring(code, LEVELS, target)
                periods[code] = 1 / runs[code]["frequencies"][middle]
            run = runs[code]
            frequencies = run["frequencies"]
            move = window_move(frequencies[0], frequencies[-1], target)
            spice.progress(f"  N {ratio}: band {code}, " + " ".join(
                f"{f / 1e9:.4f}" for f in frequencies) + " GHz" + (" accepted" if not move else ""))
            if not move:
                break
            code += move
            if not 0 <= code <= 127:
                raise MeasureError(f"N {ratio}: the band search left the bank")
        else:
            raise MeasureError(f"N {ratio}: no band holds {target / 1e9:.3f} GHz in its middle half")
        level, slope = lock_point(LEVELS, frequencies, target)
        nearest = int(np.argmin(np.abs(frequencies - target)))
        records.append({"ratio": ratio, "band": code, "frequencies": frequencies.tolist(),
                        "f_low": float(frequencies[0]), "f_high": float(frequencies[-1]),
                        "f_mid": float(frequencies[middle]), "level": level,
                        "kvco": slope / vdd, "div2_delay": float(run["div2_delay"][nearest]),
                        "half_edge": float(run["half_edge"][nearest])})
    tzero, tunit = period_fit(list(periods), list(periods.values()))
    span = float(np.mean([(r["f_high"] - r["f_low"]) / r["f_mid"] for r in records]))
    return records, {"ring_tzero": tzero, "ring_tunit": tunit, "ring_span": span,
                     "chain_fmax": CHAIN_MARGIN * top}


def refine_lock_point(bench, record, target):
    """Lock point (share of vdd) and local gain (Hz/V) from two nearby levels about the sweep's
    lock point."""
    levels = (record["level"] - REFINE_STEP, record["level"] + REFINE_STEP)
    run = bench.ring(record["band"], levels, target, cycles=REFINE_CYCLES, settle=REFINE_SETTLE)
    f_low, f_high = (float(value) for value in run["frequencies"])
    slope = (f_high - f_low) / (levels[1] - levels[0])
    if not slope > 0:
        raise MeasureError(f"band {record['band']}: the ring's frequency does not rise with vctrl "
                           "about the lock point")
    return levels[0] + (target - f_low) / slope, slope / bench.vdd


def supply_pushing(frequencies, step):
    """Pushing from the ring's frequencies at vdd + step, vdd and vdd - step, in that order.

    Returns the pushing (Hz/V, and MHz/V) from the two outer runs, and the frequency change
    for each step on its own.
    """
    values = np.asarray(frequencies, dtype=float)
    if values.shape != (3,):
        raise MeasureError(f"{values.size} ring frequencies, three needed for the pushing")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("a ring frequency of the pushing runs is not a positive number")
    if not step > 0:
        raise MeasureError(f"supply step {step!r} V is not positive")
    high, middle, low = (float(value) for value in values)
    pushing = (high - low) / (2 * step)
    return {"pushing": pushing, "pushing_mhz": pushing / 1e6, "f0": middle,
            "up": high - middle, "down": low - middle}


def measure_pushing(bench, band, level, guess, step=PUSH_STEP):
    """Supply pushing of the ring at one band and vctrl level (a share of the corner's vdd).

    vctrl stays at the same voltage while the ring's supply steps from vdd + step to vdd and
    then vdd - step, with the settling, cycles and step of the refined lock-point runs.
    """
    supplies = (bench.vdd + step, bench.vdd, bench.vdd - step)
    run = bench.ring(band, (level,) * 3, guess, cycles=REFINE_CYCLES, settle=REFINE_SETTLE,
                     supplies=supplies)
    return supply_pushing(run["frequencies"], step)


def nominal_code(record):
    """Trim code at the whole dcount nearest the record's window count."""
    count = record["count"]
    measure.finite(count=count)
    nominal = int(math.floor(count + 0.5))
    if nominal not in record["cases"]:
        raise MeasureError(f"N {record['ratio']}: no trim case at the nominal dcount {nominal}")
    return record["cases"][nominal][0]


def vctrl_leak(currents, records, codes):
    """Idle current into vctrl of the greatest magnitude over the records' nominal codes, each
    at its own lock level."""
    leaks = []
    for record in records:
        point = (codes[record["ratio"]], round(record["level"], 4))
        if point not in currents:
            raise MeasureError(f"N {record['ratio']}: no pump current at code {point[0]}, "
                               f"{point[1]:.4f} vdd")
        leaks.append(currents[point][2])
    if not leaks:
        raise MeasureError("no records to take the vctrl leak from")
    return max(leaks, key=abs)


def measure_blocks(bench, filter_parts, ratios, delay_ratio=None, timing=True):
    """Blocks measured for each ratio, written to params.txt in the bench's folder.

    Without timing, the measurement ends at each N's band, lock point, gain and nominal trim
    code, and no parameter file is written.
    """
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    delay_ratio = RATIO_DELAYS if delay_ratio is None else delay_ratio
    if not ratios:
        raise MeasureError("no ratios to measure the blocks for")
    if delay_ratio not in ratios:
        raise MeasureError(f"delay ratio {delay_ratio} is not among ratios {sorted(ratios)}")

    # find each N's band, window and local gain
    spice.progress(f"model {corner}: ring bands")
    clock = spice.Stopwatch()
    records, ring_fit = measure_bands(bench, ratios)
    spice.progress(f"  ring bands in {clock.lap():.0f} CPU s")

    # measure each lock point and its local gain again, close by
    for record in records:
        record["level_sweep"], record["kvco_sweep"] = record["level"], record["kvco"]
        record["level"], record["kvco"] = refine_lock_point(bench, record,
                                                            record["ratio"] * FREF)
        spice.progress(f"  N {record['ratio']}: lock point {record['level'] * bench.vdd * 1e3:.3f} mV,"
                       f" {record['kvco'] / 1e9:.4f} GHz/V (sweep "
                       f"{record['level_sweep'] * bench.vdd * 1e3:.3f} mV, "
                       f"{record['kvco_sweep'] / 1e9:.4f} GHz/V)")
    spice.progress(f"  lock points in {clock.lap():.0f} CPU s")

    # list the trim codes that calibration and its one-count errors give
    points = set()
    for record in records:
        record["count"] = window_count(record["f_low"], record["f_high"])
        record["cases"] = trim_cases(TRIM_CONSTANT, record["ratio"], record["count"])
        for dcount, (code, clamped) in record["cases"].items():
            if clamped:
                spice.progress(f"model: N {record['ratio']}, dcount {dcount} clamps the code "
                               f"to {code}, so calibration fails there")
            points.add((code, round(record["level"], 4)))
    for code in CODE_LIMITS:
        points.add((code, 0.5))

    # measure the pump at those codes and lock voltages
    spice.progress(f"model {corner}: pump currents at {len(points)} codes and levels")
    currents = bench.pump(sorted(points))
    lsb_up = (currents[(31, 0.5)][0] - currents[(1, 0.5)][0]) / 30
    lsb_down = (currents[(31, 0.5)][1] - currents[(1, 0.5)][1]) / 30
    spice.progress(f"  pump currents in {clock.lap():.0f} CPU s")

    # give each record its pump currents, filter and nominal code
    nominal_codes = {}
    for record in records:
        level = round(record["level"], 4)
        record["currents"] = {code: currents[(code, lvl)][:2] for code, lvl in currents
                              if lvl == level}
        record["lsb"] = 0.5 * (lsb_up + lsb_down)
        record.update(filter_parts)
        nominal_codes[record["ratio"]] = nominal_code(record)
    if not timing:
        return {"records": records, "currents": currents, "nominal_codes": nominal_codes}

    # measure divn, the PFD, the preset path and the bias
    spice.progress(f"model {corner}: divn delay")
    fastest = next(record for record in records if record["ratio"] == delay_ratio)
    div2_delay = fastest["div2_delay"]
    divn_delay = bench.divider(delay_ratio, fastest["half_edge"] / 0.8)
    spice.progress(f"  divn delay in {clock.lap():.0f} CPU s")
    spice.progress(f"model {corner}: PFD delay and reset pulse")
    pfd_delay, pfd_reset = bench.pfd(nominal_codes[delay_ratio], fastest["level"])
    spice.progress(f"model {corner}: preset path and bias start")
    vset_r = bench.preset_resistance()
    bias_settle = bench.bias_settle()
    spice.progress(f"  PFD, preset path and bias in {clock.lap():.0f} CPU s")
    leak = vctrl_leak(currents, records, nominal_codes)

    # write the parameter file
    values = {"vdd": bench.vdd, **ring_fit, "cp_up_lsb": lsb_up, "cp_dn_lsb": lsb_down,
              "pfd_reset": pfd_reset, "pfd_delay": pfd_delay, "div2_delay": div2_delay,
              "divn_delay": divn_delay, **filter_parts, "vset_r": vset_r, "vctrl_leak": leak,
              "bias_settle": bias_settle}
    bands = {record["band"]: (record["f_low"], record["f_high"]) for record in records}
    codes = {}
    for (code, level), (up, down, _) in currents.items():
        codes.setdefault(code, []).append((up, down))
    codes = {code: tuple(np.mean(pairs, axis=0)) for code, pairs in codes.items()}
    params = bench.folder / "params.txt"
    rnm.write_params(params, values, bands=bands, codes=codes)
    for key in rnm.SCALAR_KEYS:
        spice.progress(f"  {key} {values[key]:.5g}")
    return {"records": records, "currents": currents, "nominal_codes": nominal_codes,
            "values": values, "bands": bands, "codes": codes, "params": params}
