"""Divide-by-2 bench"""

import sys

import numpy as np

import measure
import spice
from measure import MeasureError

# Clock drive and run lengths
EDGE_SHARE = 0.15
SOURCE_OHMS = 1000
STEPS_PER_CYCLE = 100
STEPS_TRIED_S = (2e-12, 1e-12, 0.5e-12)
SETTLE_CYCLES = 8
COUNT_CYCLES = 16
LONG_SETTLE_CYCLES = 32

# Toggle detection
HYSTERESIS_V = 0.05
PERIOD_TOLERANCE = 0.1
# Keep the kick small, because the converter's coupling capacitors charge to it and
# a difference of tens of mV leaves a duty error that outlasts the settling cycles.
KICK_V = 0.002

# Frequency search, GHz
ANCHORS_GHZ = (5.0, 2.5)
# tried when neither anchor toggles
PROBE_GHZ = (1.0, 10.0, 20.0)
SWING_GHZ = (2.5, 5.0, 10.0)
POWER_GHZ = 5.0
SCAN_FACTOR = 2.0
SEARCH_TOLERANCE = 0.02
HIGHEST_GHZ = 250.0
LOWEST_GHZ = 0.6


def rising_edges(time, value, threshold):
    """Zero crossings of value that go on to pass +threshold after passing -threshold."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite sample")
    if threshold <= 0:
        raise MeasureError("hysteresis threshold must be positive")
    crossings = measure.crossings(time, value, 0.0, "rise")
    edges = []
    armed = False
    for index in range(value.size):
        if value[index] < -threshold:
            armed = True
        elif value[index] > threshold and armed:
            before = crossings[crossings <= time[index]]
            if before.size:
                edges.append(before[-1])
            armed = False
    return np.array(edges)


def toggles(time, difference, period, start, cycles, threshold=HYSTERESIS_V):
    """True where the output has one period every two input periods over the window."""
    if cycles < 4 or cycles % 2:
        raise MeasureError("the count window needs an even number of four or more cycles")
    stop = start + cycles * period
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"waveform ends at {time[-1]:g} s, before the window ends at {stop:g} s")
    edges = rising_edges(time, difference, threshold)
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size != cycles // 2:
        return False
    spacing = np.diff(edges) / period
    return bool(np.all(np.abs(spacing - 2.0) <= 2.0 * PERIOD_TOLERANCE))


def window_mean(time, value, start, stop):
    """Time average of value from start to stop, for uneven time steps."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if stop <= start:
        raise MeasureError("empty averaging window")
    if time[0] > start or time[-1] < stop * (1 - 1e-6):
        raise MeasureError("waveform does not cover the averaging window")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def peak_to_peak(time, value, start):
    """Peak-to-peak of value after start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = value[time >= start]
    if inside.size < 2:
        raise MeasureError("no samples after the window start")
    return float(inside.max() - inside.min())


def largest_magnitude(values):
    """The value farthest from zero, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to choose from")
    return float(values[np.argmax(np.abs(values))])


def scan(check, start, factor, limit):
    """Step from a toggling frequency by factor until check fails.

    Returns (last toggling, first failing) frequency.
    """
    if not check(start):
        raise MeasureError(f"no toggling at the scan start, {start:g} GHz")
    frequency = start
    while True:
        following = frequency * factor
        if (factor > 1 and following > limit) or (factor < 1 and following < limit):
            return frequency, None
        if not check(following):
            return frequency, following
        frequency = following


def edge_of_range(check, inside, outside, tolerance):
    """Frequency between a toggling and a failing one, found by bisection."""
    low, high = sorted((inside, outside))
    frequency, _, _ = measure.bisect(
        lambda f: 1.0 if check(f) else 0.0, low, high, 0.5, tolerance * low)
    return frequency


def clock_sources(period, start_high):
    """Complementary ring-like clocks through a source resistance."""
    edge = EDGE_SHARE * period
    width = period / 2 - edge
    first, second = ("{vdd}", "0") if start_high else ("0", "{vdd}")
    return (
        f"vclkp sp 0 pulse({first} {second} {period / 4:.10g} {edge:.10g} {edge:.10g} "
        f"{width:.10g} {period:.10g})\n"
        f"vclkn sn 0 pulse({second} {first} {period / 4:.10g} {edge:.10g} {edge:.10g} "
        f"{width:.10g} {period:.10g})\n"
        f"rclkp sp clkp {SOURCE_OHMS}\n"
        f"rclkn sn clkn {SOURCE_OHMS}\n")


def bench_circuit(netlist_includes, clocks):
    """Divider, converter and their loads, with one supply each."""
    return f"""{netlist_includes}

* clock drive
{clocks}
* ring output buffer and its dummy on the clock
vbuffer vbuffer 0 {{vdd}}
xbufferp clkp adcp vbuffer 0 out_buffer
xbuffern clkn adcn vbuffer 0 out_buffer

* device under test
vdiv vdiv 0 {{vdd}}
xdiv clkp clkn qp qn vdiv 0 div2_cml
vlevel vlevel 0 {{vdd}}
xlevel qp qn out vlevel 0 cml2cmos

* divn and cal_counter clock pins
vload vload 0 {{vdd}}
Nloadp1 load1 out vload vload pmos_lvt nfin=4
Nloadn1 load1 out 0 0 nmos_lvt nfin=4
Nloadp2 load2 out vload vload pmos_lvt nfin=4
Nloadn2 load2 out 0 0 nmos_lvt nfin=4
cpins out 0 3f
cload1 load1 0 1f
cload2 load2 0 1f

* wire load
cw_clkp clkp 0 {{cwire}}
cw_clkn clkn 0 {{cwire}}
cw_qp qp 0 {{cwire}}
cw_qn qn 0 {{cwire}}
cw_out out 0 {{cwire}}
"""


def balance_deck(netlist_includes, clkp_high):
    """Operating point with the clock held, one latch holding at its balance point.

    The converter is left out because it is capacitor coupled and draws nothing at DC.
    """
    levels = ("{vdd}", "0") if clkp_high else ("0", "{vdd}")
    # hold and sample devices on the drain node of the holding latch
    if clkp_high:
        hold, sample, plus, minus = "nsh1", "nss1", "qp", "qn"
    else:
        hold, sample, plus, minus = "nmh1", "nms1", "xdiv.mp", "xdiv.mn"
    return f"""* Divide-by-2 latch at balance
{netlist_includes}

* clock held
vclkp clkp 0 {levels[0]}
vclkn clkn 0 {levels[1]}

* device under test
vdiv vdiv 0 {{vdd}}
xdiv clkp clkn qp qn vdiv 0 div2_cml
cw_qp qp 0 {{cwire}}
cw_qn qn 0 {{cwire}}

.control
op
let gm_hold = @n.xdiv.{hold}[gm]
let gds_hold = @n.xdiv.{hold}[gds]
let gds_sample = @n.xdiv.{sample}[gds]
let ids_node = @n.xdiv.{hold}[ids] + @n.xdiv.{sample}[ids]
let v_plus = v({plus})
let v_minus = v({minus})
let v_supply = v(vdiv)
let v_out = v(qp)
print gm_hold gds_hold gds_sample ids_node v_plus v_minus v_supply v_out
echo RUN_COMPLETE
.endc
.end
"""


def latch_gain(values):
    """gm of a hold device over the conductance at its drain, from an operating point."""
    imbalance = abs(values["v_plus"] - values["v_minus"])
    if imbalance > 1e-3:
        raise MeasureError(f"latch not at its balance point ({imbalance * 1e3:.2f} mV apart)")
    drop = values["v_supply"] - values["v_minus"]
    if drop <= 0 or values["ids_node"] <= 0:
        raise MeasureError("no load current at the balance point")
    conductance = values["ids_node"] / drop + values["gds_hold"] + values["gds_sample"]
    return values["gm_hold"] / conductance


def clock_deck(netlist_includes, frequency, settle, output, start_level, longest_step):
    """Transient at one input frequency from a DC start with a kick on qp and qn."""
    period = 1e-9 / frequency
    stop = (settle + COUNT_CYCLES) * period
    step = min(period / STEPS_PER_CYCLE, longest_step)
    return f"""* Divide-by-2 at {frequency:.4g} GHz
{bench_circuit(netlist_includes, clock_sources(period, True))}
* start the slave holding a small imbalance
.ic v(qp)={start_level + KICK_V:.10g} v(qn)={start_level - KICK_V:.10g}
.options method=trap
.tran {step:.10g} {stop:.10g} 0 {step:.10g}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {output} v(qp) v(qn) v(out) i(vdiv) i(vlevel)
echo RUN_COMPLETE
.endc
.end
"""


class Bench:
    """Runs of one corner, memoised by input frequency."""

    def __init__(self, folder, netlist_includes, vdd, start_level, prefix="",
                 long_settle=LONG_SETTLE_CYCLES):
        self.folder = folder
        self.prefix = prefix
        self.long_settle = long_settle
        self.includes = netlist_includes
        self.vdd = vdd
        self.start_level = start_level
        self.results = {}

    def run(self, frequency, long=False):
        key = (round(frequency, 6), long)
        if key in self.results:
            return self.results[key]
        settle = self.long_settle if long else SETTLE_CYCLES
        name = f"{self.prefix}clock_{frequency:.4f}ghz" + ("_long" if long else "")
        output = f"{name}.txt"
        period = 1e-9 / frequency
        for attempt, longest_step in enumerate(STEPS_TRIED_S):
            deck = clock_deck(self.includes, frequency, settle, output, self.start_level,
                              longest_step)
            try:
                spice.run(deck, self.folder, name)
                break
            except spice.SimulationError:
                # A Newton step of the BSIM-CMG model can go to NaN on a long time step,
                # and ngspice then stops with too small a step. A shorter step avoids it.
                log = (self.folder / f"{name}.log").read_text()
                if "Timestep too small" not in log or attempt + 1 == len(STEPS_TRIED_S):
                    raise
                spice.progress(f"  {frequency:.4g} GHz: time step too small, run again "
                               f"with {STEPS_TRIED_S[attempt + 1] * 1e12:g} ps steps")
        stop = (settle + COUNT_CYCLES) * period
        table = spice.read_table(self.folder / output, stop)
        time = table["time"]
        difference = table["v(qp)"] - table["v(qn)"]
        start = settle * period
        result = {
            "toggles": toggles(time, difference, period, start, COUNT_CYCLES),
            "swing": peak_to_peak(time, difference, start),
            "time": time, "difference": difference, "out": table["v(out)"],
            "divider_current": table["i(vdiv)"], "level_current": table["i(vlevel)"],
            "start": start, "stop": stop,
        }
        verdict = "toggles" if result["toggles"] else "fails"
        spice.progress(f"  {frequency:.4g} GHz: {verdict}, swing {result['swing'] * 1e3:.0f} mV")
        self.results[key] = result
        return result

    def check(self, frequency):
        return self.run(frequency)["toggles"]


def duty_figures(result, vdd):
    """Differential duty, converter output duty and both supply powers of one run."""
    time, start, stop = result["time"], result["start"], result["stop"]
    divider_duty = measure.duty_cycle(time, result["difference"], 0.0, start)
    level_duty = measure.duty_cycle(time, result["out"], vdd / 2, start)
    divider_power = -vdd * window_mean(time, result["divider_current"], start, stop)
    level_power = -vdd * window_mean(time, result["level_current"], start, stop)
    return 100 * divider_duty, 100 * level_duty, 1e3 * divider_power, 1e3 * level_power


def main():
    folder = spice.workdir()
    netlist_includes = spice.corner_includes()
    vdd = spice.corner_value("vdd")
    spice.progress(f"div2: corner {spice.corner_value('rscale')} rscale, "
                   f"{spice.corner_value('temp')} C, vdd {vdd} V")

    # measure latch gain with the clock held each way
    gains = []
    levels = {}
    for clkp_high in (True, False):
        name = "balance_slave" if clkp_high else "balance_master"
        log = spice.run(balance_deck(netlist_includes, clkp_high), folder, name)
        values = spice.read_figures(log, ["gm_hold", "gds_hold", "gds_sample", "ids_node",
                                          "v_plus", "v_minus", "v_supply", "v_out"])
        gains.append(latch_gain(values))
        levels[clkp_high] = values["v_out"]
        spice.progress(f"  {name}: gm R {gains[-1]:.2f}")

    bench = Bench(folder, netlist_includes, vdd, levels[True])

    # search the toggle range
    anchor = next((f for f in ANCHORS_GHZ + PROBE_GHZ if bench.check(f)), None)
    if anchor is None:
        # A divider that toggles nowhere has no range. Report an fmax of zero, which fails its
        # row, and no fmin, so that its row gets no value.
        spice.progress("div2: no toggling at any probe frequency; fmax reported as 0")
        spice.report("fmax_ghz", 0.0)
        spice.report("latch_gain", min(gains))
        spice.report("cpu_s", spice.cpu_seconds(), 3)
        return
    spice.progress("div2: upper end")
    good, bad = scan(bench.check, anchor, SCAN_FACTOR, HIGHEST_GHZ)
    if bad is None:
        raise MeasureError(f"still toggling at {good:g} GHz; the search has no upper bracket")
    fmax = edge_of_range(bench.check, good, bad, SEARCH_TOLERANCE)
    spice.progress("div2: lower end")
    good, bad = scan(bench.check, anchor, 1 / SCAN_FACTOR, LOWEST_GHZ)
    if bad is None:
        spice.progress(f"  toggles down to {good:g} GHz, the lowest searched; reported as fmin")
        fmin = good
    else:
        fmin = edge_of_range(bench.check, good, bad, SEARCH_TOLERANCE)

    # check swing inside the range
    swings = []
    for frequency in SWING_GHZ:
        if fmin <= frequency <= fmax:
            result = bench.run(frequency)
            if not result["toggles"]:
                raise MeasureError(f"no toggling at {frequency:g} GHz inside the range found")
            swings.append(result["swing"])
    if not swings:
        raise MeasureError("no swing check lies inside the toggle range")

    # measure duty and power after settling
    shifts = []
    power = level_power = None
    for frequency in (2.5, POWER_GHZ):
        result = bench.run(frequency, long=True)
        if not result["toggles"]:
            raise MeasureError(f"no toggling at {frequency:g} GHz in the long run")
        divider_duty, level_duty, divider_power, converter_power = duty_figures(result, vdd)
        spice.progress(f"  {frequency:g} GHz: duty {divider_duty:.2f}% -> {level_duty:.2f}%, "
                       f"{divider_power:.3f} mW + {converter_power:.3f} mW")
        shifts.append(level_duty - divider_duty)
        if frequency == POWER_GHZ:
            power, level_power = divider_power, converter_power

    figures = {
        "fmax_ghz": fmax, "fmin_ghz": fmin, "swing_mv": 1e3 * min(swings),
        "latch_gain": min(gains), "power_mw": power, "level_power_mw": level_power,
        "duty_shift_pct": largest_magnitude(shifts),
    }
    measure.finite(**figures)
    for name, value in figures.items():
        spice.report(name, value)
    spice.report("cpu_s", spice.cpu_seconds(), 3)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError) as error:
        print(f"div2: {error}", file=sys.stderr)
        sys.exit(1)
