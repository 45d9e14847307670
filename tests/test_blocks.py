import math

import numpy as np
import pytest

import blocks
import spice
from measure import MeasureError
from spice import SimulationError

NETLIST = """* filter
.subckt loop_filter vctrl vc1 vss
R1 vctrl vc1 {8k*rscale}
C1 vc1 vss {15p*cscale}
C2 vctrl vss {0.5p*cscale}
.ends loop_filter
"""


# ring

def test_period_fit_recovers_a_line_in_any_order():
    codes = [0, 40, 127]
    periods = [100e-12 + 5e-12 * code for code in codes]
    assert blocks.period_fit(codes, periods) == pytest.approx((100e-12, 5e-12))
    assert blocks.period_fit(codes[::-1], periods[::-1]) == pytest.approx((100e-12, 5e-12))


def test_period_fit_refuses_one_code_and_a_falling_period():
    with pytest.raises(MeasureError):
        blocks.period_fit([3, 3], [1e-10, 1.1e-10])
    with pytest.raises(MeasureError):
        blocks.period_fit([0, 10], [2e-10, 1e-10])
    with pytest.raises(MeasureError):
        blocks.period_fit([0, 10], [1e-10, float("nan")])


def test_predict_band_takes_the_slowest_band_faster_than_target():
    codes = [127, 0, 60]
    periods = [100e-12 + 5e-12 * code for code in codes]
    # 202 ps lies between code 20 (200 ps) and 21 (205 ps)
    assert blocks.predict_band(codes, periods, 1 / 202e-12) == 20
    assert blocks.predict_band(codes[::-1], periods[::-1], 1 / 202e-12) == 20
    # beyond the fastest band the search stops at code 0
    assert blocks.predict_band(codes, periods, 1 / 50e-12) == 0


def test_search_move_follows_the_binary_search():
    # 5.0 GHz target: code at 5.1 GHz with a 4 ps step reaches 5.0 GHz only just below
    assert blocks.search_move(17, 5.2e9, 4e-12, 5.0e9) == 1
    assert blocks.search_move(17, 5.05e9, 4e-12, 5.0e9) == 0
    assert blocks.search_move(17, 4.95e9, 4e-12, 5.0e9) == -1
    assert blocks.search_move(0, 4.95e9, 4e-12, 5.0e9) == 0
    with pytest.raises(MeasureError):
        blocks.search_move(17, 5.2e9, -4e-12, 5.0e9)


def test_window_move_accepts_only_the_middle_half():
    assert blocks.window_move(4.7e9, 5.3e9, 5.0e9) == 0
    assert blocks.window_move(4.7e9, 5.3e9, 4.84e9) == 1
    assert blocks.window_move(4.7e9, 5.3e9, 5.16e9) == -1
    with pytest.raises(MeasureError):
        blocks.window_move(5.3e9, 4.7e9, 5.0e9)


def test_lock_point_of_a_straight_curve():
    levels = blocks.LEVELS
    # 3 GHz a share of vdd around 5 GHz at mid window
    frequencies = [5e9 + 3e9 * (level - 0.5) for level in levels]
    level, slope = blocks.lock_point(levels, frequencies, 4.94e9)
    assert level == pytest.approx(0.48)
    assert slope == pytest.approx(3e9)


def test_lock_point_takes_the_step_that_holds_it():
    levels = blocks.LEVELS
    # steeper in the lower half, 4 GHz against 2 GHz a share of vdd
    frequencies = [4.72e9, 4.86e9, 5.0e9, 5.07e9, 5.14e9]
    frequencies[0] = 4.86e9 - 0.07 * 4e9
    frequencies[1] = 5.0e9 - 0.07 * 4e9
    frequencies[3] = 5.0e9 + 0.07 * 2e9
    frequencies[4] = frequencies[3] + 0.07 * 2e9
    assert blocks.lock_point(levels, frequencies, 4.9e9)[1] == pytest.approx(4e9)
    assert blocks.lock_point(levels, frequencies, 5.05e9)[1] == pytest.approx(2e9)


def test_lock_point_refuses_a_target_outside_and_a_falling_curve():
    levels = blocks.LEVELS
    frequencies = [4.7e9, 4.85e9, 5.0e9, 5.15e9, 5.3e9]
    with pytest.raises(MeasureError):
        blocks.lock_point(levels, frequencies, 5.4e9)
    with pytest.raises(MeasureError):
        blocks.lock_point(levels, frequencies[::-1], 5.0e9)
    with pytest.raises(MeasureError):
        blocks.lock_point(levels[:2], frequencies[:2], 4.8e9)


# trim arithmetic

def test_window_count_is_128_m_s():
    # N = 20 and s = 12%: 128 x 10 x 0.12
    assert blocks.window_count(4.7e9, 5.3e9) == pytest.approx(153.6)
    with pytest.raises(MeasureError):
        blocks.window_count(5.3e9, 4.7e9)


def test_trim_code_known_answers_and_rounding():
    # 169 x 10 / 154 = 10.97
    assert blocks.trim_code(169, 20, 154) == (11, False)
    # 21 x 5 / 10 = 10.5 rounds up, as the logic's integer divide does
    assert blocks.trim_code(21, 10, 10) == (11, False)
    assert blocks.trim_code(21, 10, 11) == (10, False)


def test_trim_code_clamps_and_says_so():
    assert blocks.trim_code(169, 20, 20) == (31, True)
    assert blocks.trim_code(169, 10, 2000) == (1, True)


def test_trim_code_refuses_garbled_input():
    for ratio, dcount in ((21, 100), (8, 100), (20, 0), (20, 153.5), (20, -3)):
        with pytest.raises(MeasureError):
            blocks.trim_code(169, ratio, dcount)


def test_one_count_error_in_both_directions():
    # 1690 / 161 = 10.497, / 160 = 10.56, / 162 = 10.43
    assert blocks.trim_cases(169, 20, 161.2) == {160: (11, False), 161: (10, False),
                                                162: (10, False)}
    # 1690 / 159 = 10.63
    assert blocks.trim_cases(169, 20, 160.4) == {159: (11, False), 160: (11, False),
                                                161: (10, False)}


def test_trim_bits_msb_first():
    assert blocks.trim_bits(11) == [0, 1, 0, 1, 1]
    assert blocks.trim_bits(16) == [1, 0, 0, 0, 0]
    for code in (0, 32):
        with pytest.raises(MeasureError):
            blocks.trim_bits(code)



# pump, PFD, dividers and filter

def test_pump_currents_signs_and_missing_values():
    values = {"up_11_5000": 36.5e-6, "dn_11_5000": -36.3e-6, "idle_11_5000": 1e-10}
    assert blocks.pump_currents(values, [(11, 0.5)]) == {(11, 0.5): (36.5e-6, 36.3e-6, 1e-10)}
    swapped = dict(values, dn_11_5000=36.3e-6)
    with pytest.raises(MeasureError):
        blocks.pump_currents(swapped, [(11, 0.5)])
    with pytest.raises(MeasureError):
        blocks.pump_currents(values, [(12, 0.5)])


def test_edge_delay_from_the_latest_cause():
    causes = np.array([0.0, 1e-9, 2e-9])
    assert blocks.edge_delay(causes, [0.3e-9, 1.3e-9]) == pytest.approx(0.3e-9)
    assert blocks.edge_delay(causes[::-1], [1.3e-9, 2.3e-9]) == pytest.approx(0.3e-9)
    with pytest.raises(MeasureError):
        blocks.edge_delay(causes, [-1e-9])
    with pytest.raises(MeasureError):
        blocks.edge_delay([], [1e-9])


def pulse(time, rise, fall, vdd=0.7, edge=2e-12):
    return vdd * np.clip(np.minimum((time - rise) / edge + 0.5, (fall - time) / edge + 0.5), 0, 1)


def test_both_high_known_overlap():
    time = np.linspace(0, 200e-12, 2001)
    up = pulse(time, 20e-12, 90e-12)
    down = pulse(time, 50e-12, 110e-12)
    assert blocks.both_high(time, up, down, 0.35) == pytest.approx(40e-12, abs=0.2e-12)
    assert blocks.both_high(time, down, up, 0.35) == pytest.approx(40e-12, abs=0.2e-12)
    apart = pulse(time, 120e-12, 150e-12)
    with pytest.raises(MeasureError):
        blocks.both_high(time, up, apart, 0.35)
    with pytest.raises(MeasureError):
        blocks.both_high(time, up + pulse(time, 150e-12, 180e-12), down, 0.35)


def test_rise_time_of_a_ramp():
    time = np.linspace(0, 100e-12, 1001)
    ramp = np.clip((time - 20e-12) / 50e-12, 0, 1) * 0.7
    assert blocks.rise_time(time, ramp, 0.07, 0.63) == pytest.approx(40e-12, abs=0.2e-12)
    with pytest.raises(MeasureError):
        blocks.rise_time(time, 0.7 - ramp, 0.07, 0.63)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 200e-9, 20001)
    tau = 10e-9
    value = 0.4 * (1 - np.exp(-np.maximum(time - 1e-9, 0) / tau))
    expected = tau * math.log(1 / 0.005)
    assert blocks.settle_time(time, value, 1e-9, 0.005) == pytest.approx(expected, rel=0.01)
    with pytest.raises(MeasureError):
        blocks.settle_time(time[:3000], value[:3000], 1e-9, 0.005)


def test_filter_values_apply_the_scales():
    values = blocks.filter_values(NETLIST, 1.2, 0.8)
    assert values == pytest.approx({"r1": 9.6e3, "c1": 12e-12, "c2": 0.4e-12})


def test_filter_values_refuse_garbled_netlists():
    with pytest.raises(MeasureError):
        blocks.filter_values(NETLIST.replace("loop_filter", "filter"), 1, 1)
    with pytest.raises(MeasureError):
        blocks.filter_values(NETLIST.replace("{8k*rscale}", "8k"), 1, 1)
    with pytest.raises(MeasureError):
        blocks.filter_values(NETLIST.replace("C2 vctrl vss {0.5p*cscale}\n", ""), 1, 1)


# Decks

def test_set_lines_write_plain_levels_over_the_deck():
    deck = blocks.set_lines(spice.Deck("model_pfd"), blocks.trim_sources(30, 0.7) + "\nvctrl vctrl 0 0.336")
    text = deck.text()
    assert "vtrim4 trim4 0 0.7\n" in text and "vtrim0 trim0 0 0.0\n" in text
    assert "vctrl vctrl 0 0.336\n" in text
    with pytest.raises(SimulationError):
        blocks.set_lines(spice.Deck("model_pfd"), "vband0 band0 0 0.7")


def test_ring_on_supply_moves_only_the_supply_pin():
    line = next(line for line in spice.Deck("model_ring").lines if line.startswith("xring"))
    moved = blocks.ring_on_supply(line, "vring")
    assert moved.split()[11] == "vring" and moved.split()[12] == "0"
    assert moved.replace(" vring ", " vdd ") == " ".join(line.split())
    with pytest.raises(SimulationError):
        blocks.ring_on_supply(line.replace(" vdd ", " vdd2 "), "vring")
    with pytest.raises(SimulationError):
        blocks.ring_on_supply("xring vctrl outp outn vdd 0 ring_vco", "vring")


def test_band_sources_tie_the_set_bits_to_a_supply_node():
    lines = blocks.band_sources(5, 0.7, "vring").splitlines()
    assert lines[0] == "vband6 band6 0 0"
    assert lines[-1] == "vband0 band0 vring 0" and lines[-3] == "vband2 band2 vring 0"
    assert lines[-2] == "vband1 band1 0 0"
    assert blocks.band_sources(5, 0.7).splitlines()[-1] == "vband0 band0 0 0.7"


class Written(Exception):
    """Stops a ring run once its deck is written."""


def written_ring_deck(tmp_path, supplies):
    """The deck that Bench.ring writes for band 5 at 0.49 vdd, three segments."""
    bench = object.__new__(blocks.Bench)
    bench.folder, bench.vdd, bench.runs = tmp_path, 0.7, 0
    decks = []

    def transient(name, deck, stop, step, vectors, start=""):
        decks.append(deck.text())
        raise Written

    bench.transient = transient
    with pytest.raises(Written):
        bench.ring(5, (0.49,) * 3, 5e9, cycles=blocks.REFINE_CYCLES,
                   settle=blocks.REFINE_SETTLE, supplies=supplies)
    return decks[0].splitlines()


def test_ring_on_its_own_supply_holds_vctrl_in_volts(tmp_path):
    lines = written_ring_deck(tmp_path, (0.71, 0.70, 0.69))
    vctrl = next(line for line in lines if line.startswith("vctrl "))
    assert set(vctrl.split("(")[1].rstrip(")").split()[1::2]) == {"0.343"}
    supply = next(line for line in lines if line.startswith("vring "))
    assert supply.split("(")[1].rstrip(")").split()[1::2] == ["0.71", "0.71", "0.7", "0.7",
                                                             "0.69", "0.69"]
    assert "vdd vdd 0 {vdd}" in lines
    assert "vband0 band0 vring 0" in lines and "vband2 band2 vring 0" in lines
    assert next(line for line in lines if line.startswith("xring")).split()[11] == "vring"
    with pytest.raises(MeasureError):
        written_ring_deck(tmp_path, (0.71, 0.69))


def test_ring_without_supplies_keeps_the_deck_supply(tmp_path):
    lines = written_ring_deck(tmp_path, None)
    assert not any(line.startswith("vring") for line in lines)
    assert next(line for line in lines if line.startswith("xring")).split()[11] == "vdd"
    assert "vband0 band0 0 0.7" in lines


def divider_run(tmp_path, fb_rises, delay_ratio=20):
    """Bench.divider on a written table: half rising every period from half a period, fb
    rising at the given times."""
    bench = object.__new__(blocks.Bench)
    bench.folder, bench.vdd = tmp_path, 0.7
    runs = []

    def transient(name, deck, stop, step, vectors, start=""):
        runs.append(stop)
        period = 2 / (delay_ratio * blocks.FREF)
        time = np.arange(0.0, stop, 0.5e-12)
        half = np.where((time % period) >= 0.5 * period, 0.7, 0.0)
        fb = np.zeros_like(time)
        for rise in fb_rises:
            fb[(time >= rise) & (time < rise + 0.5 * period)] = 0.7
        return {"time": time, "v(half)": half, "v(fb)": fb}

    bench.transient = transient
    return bench.divider(delay_ratio, 4e-12), runs


def test_divider_times_the_first_fb_edge_after_release(tmp_path):
    # half rises at 0.2 ns and every 0.4 ns on; the first count after release ends at 5.4 ns
    delay, runs = divider_run(tmp_path, [0.3e-9, 5.4e-9 + 25e-12])
    assert delay == pytest.approx(25e-12, abs=1e-12)
    assert runs == [pytest.approx(5.8e-9)]
    with pytest.raises(MeasureError):
        divider_run(tmp_path, [0.3e-9])
    # an fb edge every five half-rate cycles is a wrong count
    with pytest.raises(MeasureError):
        divider_run(tmp_path, [3.4e-9 + 25e-12, 5.4e-9 + 25e-12])


def test_every_model_deck_runs_by_hand():
    for name in ("ring", "divider", "pump", "vset", "bias", "pfd"):
        lines = (spice.DECKS / f"model_{name}.sp").read_text().splitlines()
        assert lines[0].startswith("* ") and lines[1] == ".include corner.sp"
        assert "echo RUN_COMPLETE" in lines and lines[-1] == ".end"


# block measurement

def test_nominal_code_takes_the_nearest_whole_dcount():
    cases = {160: (11, False), 161: (10, False), 162: (9, False)}
    assert blocks.nominal_code({"ratio": 20, "count": 160.6, "cases": cases}) == 10
    assert blocks.nominal_code({"ratio": 20, "count": 160.4, "cases": cases}) == 11
    reordered = dict(reversed(list(cases.items())))
    assert blocks.nominal_code({"ratio": 20, "count": 160.6, "cases": reordered}) == 10
    assert blocks.nominal_code({"ratio": 20, "count": 161.5, "cases": reordered}) == 9


def test_nominal_code_refuses_garbled_records():
    cases = {160: (11, False), 161: (10, False), 162: (9, False)}
    with pytest.raises(MeasureError):
        blocks.nominal_code({"ratio": 20, "count": 170.0, "cases": cases})
    with pytest.raises(MeasureError):
        blocks.nominal_code({"ratio": 20, "count": float("nan"), "cases": cases})


def test_vctrl_leak_keeps_the_largest_magnitude_in_both_orders():
    currents = {(10, 0.49): (33e-6, 33e-6, 2e-11), (11, 0.5): (36e-6, 36e-6, -9e-11),
                (10, 0.5): (33e-6, 33e-6, 5e-10)}
    records = [{"ratio": 20, "level": 0.49}, {"ratio": 10, "level": 0.50001}]
    codes = {20: 10, 10: 11}
    assert blocks.vctrl_leak(currents, records, codes) == pytest.approx(-9e-11)
    assert blocks.vctrl_leak(currents, records[::-1], codes) == pytest.approx(-9e-11)
    currents[(10, 0.49)] = (33e-6, 33e-6, 1e-10)
    assert blocks.vctrl_leak(currents, records, codes) == pytest.approx(1e-10)
    with pytest.raises(MeasureError):
        blocks.vctrl_leak(currents, records, {20: 12, 10: 11})
    with pytest.raises(MeasureError):
        blocks.vctrl_leak(currents, [], codes)


class FakeBench:
    """A ring, pump and delays with known figures in place of ngspice."""

    def __init__(self, folder):
        self.folder = folder
        self.vdd = 0.7
        self.calls = []

    def ring(self, code, levels, guess, fastest=None, cycles=blocks.MEASURE_CYCLES,
             settle=blocks.LATCH_SETTLE):
        self.calls.append(("ring", code, cycles))
        f_mid = 1 / (120e-12 + 4.4e-12 * code)
        frequencies = np.array([f_mid * (1 + 0.45 * (level - 0.5) - 0.3 * (level - 0.5) ** 2)
                                for level in levels])
        return {"frequencies": frequencies, "div2_delay": np.full(len(levels), 31e-12),
                "half_edge": np.full(len(levels), 20e-12)}

    def pump(self, points):
        return {(code, level): (3e-6 * code + 0.3e-6, 3e-6 * code + 0.2e-6, -1e-10 * code * level)
                for code, level in points}

    def divider(self, ratio, edge):
        self.calls.append(("divider", ratio, edge))
        return 26e-12

    def pfd(self, code, level):
        self.calls.append(("pfd", code, level))
        return 49e-12, 39e-12

    def preset_resistance(self):
        return 806.0

    def bias_settle(self):
        return 3.1e-9


PARTS = {"r1": 8e3, "c1": 15e-12, "c2": 0.5e-12}


def test_measure_blocks_writes_the_parameters_of_every_ratio(tmp_path):
    bench = FakeBench(tmp_path)
    result = blocks.measure_blocks(bench, PARTS, (10, 14, 20))
    assert sorted(result) == ["bands", "codes", "currents", "nominal_codes", "params", "records",
                              "values"]
    assert [record["ratio"] for record in result["records"]] == [20, 14, 10]
    assert result["params"] == tmp_path / "params.txt" and result["params"].is_file()
    for record in result["records"]:
        nominal = int(math.floor(record["count"] + 0.5))
        assert result["nominal_codes"][record["ratio"]] == record["cases"][nominal][0]
        assert record["lsb"] == pytest.approx(2.9e-6 + 0.1e-6)
        assert record["r1"] == 8e3 and set(record["currents"]) >= {record["cases"][nominal][0]}
        assert result["bands"][record["band"]] == (record["f_low"], record["f_high"])

    # delays from the ratio-20 record, the PFD at its nominal code and lock level
    fastest = result["records"][0]
    calls = [call for call in bench.calls if call[0] != "ring"]
    assert calls == [("divider", 20, pytest.approx(25e-12)),
                     ("pfd", result["nominal_codes"][20], fastest["level"])]
    # every lock point measured again over more cycles
    refined = [call for call in bench.calls if call[0] == "ring" and call[2] == blocks.REFINE_CYCLES]
    assert [call[1] for call in refined] == [record["band"] for record in result["records"]]
    values = result["values"]
    assert values["div2_delay"] == 31e-12 and values["divn_delay"] == 26e-12
    assert values["pfd_delay"] == 49e-12 and values["pfd_reset"] == 39e-12
    assert values["cp_up_lsb"] == pytest.approx(3e-6) and values["cp_dn_lsb"] == pytest.approx(3e-6)
    leaks = [-1e-10 * result["nominal_codes"][record["ratio"]] * round(record["level"], 4)
             for record in result["records"]]
    assert values["vctrl_leak"] == pytest.approx(min(leaks))
    assert "vctrl_leak" in result["params"].read_text()


def test_measure_blocks_for_one_ratio_takes_its_own_delays(tmp_path):
    bench = FakeBench(tmp_path)
    result = blocks.measure_blocks(bench, PARTS, [14], delay_ratio=14)
    assert list(result["nominal_codes"]) == [14]
    calls = [call for call in bench.calls if call[0] != "ring"]
    assert calls[0][:2] == ("divider", 14)
    assert calls[1][1] == result["nominal_codes"][14]


def test_measure_blocks_without_timing_stops_at_the_trim_code(tmp_path):
    (tmp_path / "full").mkdir()
    full = blocks.measure_blocks(FakeBench(tmp_path / "full"), PARTS, [20], delay_ratio=20)
    bench = FakeBench(tmp_path)
    result = blocks.measure_blocks(bench, PARTS, [20], delay_ratio=20, timing=False)
    assert sorted(result) == ["currents", "nominal_codes", "records"]
    assert result["nominal_codes"] == full["nominal_codes"]
    assert result["records"][0]["level"] == full["records"][0]["level"]
    assert all(call[0] == "ring" for call in bench.calls)
    assert not (tmp_path / "params.txt").exists()


def test_measure_blocks_refuses_a_delay_ratio_it_does_not_measure(tmp_path):
    bench = FakeBench(tmp_path)
    with pytest.raises(MeasureError):
        blocks.measure_blocks(bench, PARTS, [14])
    with pytest.raises(MeasureError):
        blocks.measure_blocks(bench, PARTS, [], delay_ratio=14)
    assert bench.calls == [] and not (tmp_path / "params.txt").exists()


def test_refined_lock_point_takes_the_local_gain(tmp_path):
    bench = FakeBench(tmp_path)
    f_mid = 1 / (120e-12 + 4.4e-12 * 18)
    target = f_mid * (1 + 0.45 * 0.02 - 0.3 * 0.02 ** 2)
    # the sweep's estimate sits 5 mV off the true point 0.52 vdd
    record = {"band": 18, "level": 0.52 + 0.005 / 0.7}
    level, gain = blocks.refine_lock_point(bench, record, target)
    slope = f_mid * (0.45 - 0.6 * (record["level"] - 0.5))
    assert gain == pytest.approx(slope / 0.7, rel=1e-9)
    assert level == pytest.approx(0.52, abs=5e-5)
    assert bench.calls == [("ring", 18, blocks.REFINE_CYCLES)]


def test_refined_lock_point_refuses_a_falling_ring(tmp_path):
    bench = FakeBench(tmp_path)
    bench.ring = lambda code, levels, guess, **keys: {"frequencies": np.array([5.1e9, 5.0e9])}
    with pytest.raises(MeasureError):
        blocks.refine_lock_point(bench, {"band": 18, "level": 0.5}, 5e9)


# supply pushing

def test_supply_pushing_known_answer_and_sign():
    result = blocks.supply_pushing([5.04e9, 5.0e9, 4.97e9], 0.01)
    assert result["pushing"] == pytest.approx(3.5e9)
    assert result["pushing_mhz"] == pytest.approx(3500)
    assert result["up"] == pytest.approx(40e6) and result["down"] == pytest.approx(-30e6)
    assert result["f0"] == pytest.approx(5.0e9)
    # a ring that slows with its supply pushes the other way
    falling = blocks.supply_pushing([4.97e9, 5.0e9, 5.04e9], 0.01)
    assert falling["pushing"] == pytest.approx(-3.5e9)
    assert falling["up"] == pytest.approx(-30e6) and falling["down"] == pytest.approx(40e6)
    # the same change over twice the step is half the pushing
    assert blocks.supply_pushing([5.04e9, 5.0e9, 4.97e9], 0.02)["pushing"] == pytest.approx(1.75e9)


@pytest.mark.parametrize("frequencies, step", [
    ([5.04e9, 4.97e9], 0.01), ([5.04e9, float("nan"), 4.97e9], 0.01),
    ([5.04e9, 0.0, 4.97e9], 0.01), ([5.04e9, 5.0e9, 4.97e9], 0.0),
    ([5.04e9, 5.0e9, 4.97e9], -0.01)])
def test_supply_pushing_refuses_garbled_runs(frequencies, step):
    with pytest.raises(MeasureError):
        blocks.supply_pushing(frequencies, step)


class SupplyBench:
    """A ring whose frequency rises 3 GHz/V with its supply and bends, in place of ngspice."""

    def __init__(self):
        self.vdd = 0.7
        self.calls = []

    def ring(self, code, levels, guess, fastest=None, cycles=blocks.MEASURE_CYCLES,
             settle=blocks.LATCH_SETTLE, supplies=None):
        self.calls.append({"code": code, "levels": levels, "cycles": cycles, "settle": settle,
                           "supplies": supplies})
        moves = np.array(supplies) - self.vdd
        return {"frequencies": 5e9 + 3e9 * moves - 2e10 * moves ** 2}


def test_measure_pushing_holds_vctrl_and_steps_the_ring_supply():
    bench = SupplyBench()
    result = blocks.measure_pushing(bench, 18, 0.49, 5e9)
    assert result["pushing"] == pytest.approx(3e9)
    assert result["up"] == pytest.approx(28e6) and result["down"] == pytest.approx(-32e6)
    call = bench.calls[0]
    assert call["code"] == 18 and call["levels"] == (0.49, 0.49, 0.49)
    assert call["supplies"] == pytest.approx((0.71, 0.70, 0.69))
    assert call["cycles"] == blocks.REFINE_CYCLES and call["settle"] == blocks.REFINE_SETTLE


def test_measure_pushing_fails_on_a_failed_ring_run():
    bench = SupplyBench()

    def failed(*args, **keys):
        raise MeasureError("band 18: too few ring edges after settling")

    bench.ring = failed
    with pytest.raises(MeasureError):
        blocks.measure_pushing(bench, 18, 0.49, 5e9)
    bench.ring = lambda *args, **keys: {"frequencies": np.array([5.03e9, 4.97e9])}
    with pytest.raises(MeasureError):
        blocks.measure_pushing(bench, 18, 0.49, 5e9)


class OperatingPointDeck:
    """Deck stand-in whose first runs find no operating point."""

    def __init__(self, folder, failures, log=f"Error: {blocks.OP_FAILED}\n"):
        self.folder = folder
        self.failures = failures
        self.log = log
        self.lines = [".options method=trap vntol=1e-8", "tran 1p 1n 0 1p", "wrdata x.dat v(a)"]
        self.texts = []

    def replace(self, key, text):
        index = next(i for i, line in enumerate(self.lines) if line.split()[0].lower() == key.lower())
        self.lines[index] = text

    def run(self, folder, name):
        self.texts.append("\n".join(self.lines))
        if len(self.texts) <= self.failures:
            (folder / f"{name}.log").write_text(self.log)
            raise blocks.SimulationError("no operating point")
        return ""


def test_transient_reruns_a_failed_operating_point_with_noopiter(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks.spice, "read_table", lambda path, stop: {"time": [0.0]})
    bench = object.__new__(blocks.Bench)
    bench.folder = tmp_path
    deck = OperatingPointDeck(tmp_path, failures=1)
    assert bench.transient("pfd", deck, 1e-9, 1e-12, "v(a)") == {"time": [0.0]}
    assert "noopiter" not in deck.texts[0]
    assert ".options method=trap vntol=1e-8 noopiter" in deck.texts[1]


def test_transient_fails_when_noopiter_fails_too(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks.spice, "read_table", lambda path, stop: {"time": [0.0]})
    bench = object.__new__(blocks.Bench)
    bench.folder = tmp_path
    deck = OperatingPointDeck(tmp_path, failures=2)
    with pytest.raises(blocks.SimulationError):
        bench.transient("pfd", deck, 1e-9, 1e-12, "v(a)")
    assert len(deck.texts) == 2


def test_transient_takes_a_failed_operating_point_to_noopiter_at_half_the_step(tmp_path,
                                                                              monkeypatch):
    # ngspice ends a failed operating point with the same line as a NaN in the transient
    monkeypatch.setattr(blocks.spice, "read_table", lambda path, stop: {"time": [0.0]})
    bench = object.__new__(blocks.Bench)
    bench.folder = tmp_path
    log = (f"Error: {blocks.OP_FAILED}\n"
           "doAnalyses: TRAN:  Timestep too small; initial timepoint\n")
    deck = OperatingPointDeck(tmp_path, failures=1, log=log)
    assert bench.transient("pfd", deck, 1e-9, 2e-12, "v(a)") == {"time": [0.0]}
    assert len(deck.texts) == 2
    assert "tran 1p 1e-09 0 2e-12" in deck.texts[0] and "noopiter" not in deck.texts[0]
    assert "tran 1p 1e-09 0 1e-12" in deck.texts[1] and "noopiter" in deck.texts[1]


def test_transient_halves_the_step_after_a_nan(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks.spice, "read_table", lambda path, stop: {"time": [0.0]})
    bench = object.__new__(blocks.Bench)
    bench.folder = tmp_path
    log = "doAnalyses: TRAN:  Timestep too small; trouble with node \"xring.a1\"\n"
    deck = OperatingPointDeck(tmp_path, failures=1, log=log)
    assert bench.transient("ring", deck, 1e-9, 2e-12, "v(a)") == {"time": [0.0]}
    assert "tran 1p 1e-09 0 1e-12" in deck.texts[1] and "noopiter" not in deck.texts[1]
    deck = OperatingPointDeck(tmp_path, failures=2, log=log)
    with pytest.raises(blocks.SimulationError):
        bench.transient("ring", deck, 1e-9, 2e-12, "v(a)")
    assert len(deck.texts) == 2
