"""Parsing and judging of the logic bench."""

import pytest

import logic

GOOD_RUN = """\
scenario = cold
ratio = 20
lock_cycles = 1210
lock_time_ns = 4840.000
band = 19
trim = 11
trimk = 169
div = 10
m = 10
dcount = 154
status_lock = 1
status_lost = 0
status_failed = 0
state = 7
cal_failed = 0
lock_lost = 0
cycles_run = 1300
CASE_END
tb/logic_tb.sv:279: $finish called at 3376000000 (1fs)
"""

TYPICAL = {"ring_tzero": 117.6e-12, "ring_tunit": 4.32e-12, "ring_span": 0.12,
           "chain_fmax": 11e9}


def typical_table():
    return logic.band_table(TYPICAL, {})


def test_good_run_parses():
    figures = logic.parse_run(GOOD_RUN)
    assert logic.integer(figures, "band") == 19
    assert logic.number(figures, "lock_time_ns") == pytest.approx(4840.0)
    assert figures["scenario"] == "cold"


def test_run_without_end_fails():
    with pytest.raises(logic.BenchError, match="CASE_END"):
        logic.parse_run(GOOD_RUN.replace("CASE_END\n", ""))


def test_garbled_line_fails():
    with pytest.raises(logic.BenchError, match="unparsed"):
        logic.parse_run(GOOD_RUN.replace("band = 19", "band = 1 9"))


def test_model_failure_fails():
    with pytest.raises(logic.BenchError, match="failure"):
        logic.parse_run("RNM_FAIL ring: band out of range\n" + GOOD_RUN)


def test_missing_figure_fails():
    figures = logic.parse_run(GOOD_RUN.replace("trim = 11\n", ""))
    with pytest.raises(logic.BenchError, match="trim"):
        logic.judge_cold(figures, typical_table(), 20)


def test_band_table_and_trim():
    table = typical_table()
    low, high = table[0]
    assert (low + high) / 2 == pytest.approx(1 / 117.6e-12)
    assert (high - low) / ((low + high) / 2) == pytest.approx(0.12)
    # 128 M s = 153.6 counts at M = 10, so round(1690 / 153.6) = 11
    assert logic.expected_trim(table, 19, 20, 169) == 11
    assert logic.expected_trim(table, 19, 20, 338) == 22


def test_right_bands_hold_target_in_middle_half():
    table = typical_table()
    codes = logic.right_bands(table, 20)
    assert 19 in codes and 20 in codes
    for code in codes:
        low, high = table[code]
        assert low + (high - low) / 4 <= 5e9 <= high - (high - low) / 4
    assert 0 not in codes and 127 not in codes
    assert logic.right_bands(table, 20, chain_fmax=5.1e9) < codes


def test_band_line_overrides_fit():
    table = logic.band_table(TYPICAL, {19: (5.004e9, 5.6e9)})
    assert 19 not in logic.right_bands(table, 20)
    assert table[19] == (5.004e9, 5.6e9)


def test_cold_judge_counts_each_miss():
    table = typical_table()
    figures = logic.parse_run(GOOD_RUN)
    assert logic.judge_cold(figures, table, 20) == []
    slow = dict(figures, lock_time_ns="10400.0")
    assert len(logic.judge_cold(slow, table, 20)) == 1
    wrong_band = dict(figures, band="40")
    assert "band 40" in logic.judge_cold(wrong_band, table, 20)[0]
    wrong_trim = dict(figures, trim="13")
    assert "trim 13" in logic.judge_cold(wrong_trim, table, 20)[0]
    near_trim = dict(figures, trim="12")
    assert logic.judge_cold(near_trim, table, 20) == []
    no_lock = dict(figures, lock_cycles="-1")
    assert logic.judge_cold(no_lock, table, 20) == ["no lock within the cycle limit"]


def test_ramp_judge():
    base = {"lock_cycles": "900", "largest_slip": "3", "lost_cycles": "120",
            "slips_at_flag": "1"}
    assert logic.judge_ramp(base, None, 20) == []
    assert logic.judge_ramp(dict(base, slips_at_flag="3"), None, 20)
    assert logic.judge_ramp(dict(base, largest_slip="0"), None, 20)
    assert logic.judge_ramp(dict(base, lost_cycles="-1"), None, 20)


def test_parameter_file(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# ring\nring_tzero 117.6e-12\nring_tunit 4.32e-12  # per code\n"
                    "ring_span 0.12\nchain_fmax 11e9\nband 3 7.0e9 7.9e9\n"
                    "cp_code 11 36e-6 36e-6\n")
    scalars, bands = logic.read_parameters(path)
    assert scalars["ring_span"] == 0.12
    assert bands == {3: (7.0e9, 7.9e9)}
    path.write_text("ring_tzero 117.6e-12\nring_span 0.12\n")
    with pytest.raises(logic.BenchError, match="ring_tunit"):
        logic.read_parameters(path)
    path.write_text("ring_tzero 1x\n")
    with pytest.raises(logic.BenchError):
        logic.read_parameters(path)
    with pytest.raises(logic.BenchError, match="missing"):
        logic.read_parameters(tmp_path / "absent.txt")


RESET_RUN = """\
fb = still
outputs_checked = 17
reset_unknowns = 0
CASE_END
"""


def test_reset_counts():
    assert logic.reset_unknowns(logic.parse_run(RESET_RUN)) == 0
    two = RESET_RUN.replace("reset_unknowns = 0", "unknown output band\nreset_unknowns = 2")
    assert logic.reset_unknowns(logic.parse_run(two)) == 2


def test_reset_garbled_or_short_fails():
    with pytest.raises(logic.BenchError, match="reset_unknowns"):
        logic.reset_unknowns(logic.parse_run(RESET_RUN.replace("reset_unknowns = 0\n", "")))
    with pytest.raises(logic.BenchError, match="16 outputs"):
        logic.reset_unknowns(logic.parse_run(RESET_RUN.replace("= 17", "= 16")))
    with pytest.raises(logic.BenchError, match="out of range"):
        logic.reset_unknowns(logic.parse_run(RESET_RUN.replace("unknowns = 0", "unknowns = -1")))
    with pytest.raises(logic.BenchError, match="unparsed"):
        logic.parse_run(RESET_RUN.replace("reset_unknowns = 0", "reset_unknowns = x0"))


def test_case_checks_counted(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("".join(f"{key} {value}\n" for key, value in TYPICAL.items()))
    case = logic.Case("cold", path, "cold", 20,
                      [("cold_a", logic.judge_cold), ("r1_a", logic.judge_r1)])
    figures = logic.parse_run(GOOD_RUN)
    assert logic.failed_checks(case, figures) == []
    assert logic.failed_checks(case, dict(figures, band="127")) == ["cold_a", "r1_a"]
    missing = logic.BenchError("no CASE_END")
    assert logic.failed_checks(case, missing) == ["cold_a", "r1_a"]
    case.params = tmp_path / "absent.txt"
    assert logic.failed_checks(case, figures) == ["cold_a", "r1_a"]


def test_trim_arithmetic_judge():
    assert logic.judge_trim_arithmetic({"trim_tried": "10836", "trim_mismatches": "0"}) == []
    assert logic.judge_trim_arithmetic({"trim_tried": "10836", "trim_mismatches": "3"})
    assert logic.judge_trim_arithmetic({"trim_tried": "0", "trim_mismatches": "0"})
    with pytest.raises(logic.BenchError):
        logic.judge_trim_arithmetic({"trim_tried": "10836"})


OFF_RUN = """\
scenario = off_frequency
ratio = 20
release_cycles = 630
watched_cycles = 2048
release_held = 1
lock_after_release = -1
lock_at_end = 0
fb_error_ppm = 5000.0
fb_edges_measured = 2042
band = 16
trim = 10
lock_lost = 1
cycles_run = 2699
CASE_END
"""

ON_RUN = (OFF_RUN.replace("lock_after_release = -1", "lock_after_release = 513")
          .replace("lock_at_end = 0", "lock_at_end = 1")
          .replace("fb_error_ppm = 5000.0", "fb_error_ppm = 0.0")
          .replace("lock_lost = 1", "lock_lost = 0"))


def test_off_frequency_judge():
    print("off_frequency: ring pinned 0.5% fast, never locked")
    judge = logic.judge_off_frequency(0.005)
    figures = logic.parse_run(OFF_RUN)
    assert judge(figures, None, 20) == []
    locked = dict(figures, lock_after_release="129")
    assert "lock claimed 129 cycles" in judge(locked, None, 20)[0]
    assert judge(dict(figures, lock_lost="0"), None, 20) == ["loss of lock never flagged"]
    assert judge(dict(figures, watched_cycles="1024"), None, 20)
    assert judge(dict(figures, release_held="0"), None, 20)
    assert judge(dict(figures, release_cycles="-1"), None, 20)
    assert judge(dict(figures, fb_edges_measured="3"), None, 20)


def test_off_frequency_judge_checks_the_error_and_its_sign():
    print("off_frequency: measured fb error against the case's own")
    figures = logic.parse_run(OFF_RUN)
    assert logic.judge_off_frequency(-0.005)(figures, None, 20)
    assert logic.judge_off_frequency(0.01)(figures, None, 20)
    assert logic.judge_off_frequency(0.0025)(figures, None, 20)
    slow = dict(figures, fb_error_ppm="-10000.0")
    assert logic.judge_off_frequency(-0.01)(slow, None, 20) == []
    assert logic.judge_off_frequency(0.01)(slow, None, 20)


def test_on_frequency_judge():
    print("off_frequency at 0: lock after one whole window")
    figures = logic.parse_run(ON_RUN)
    assert logic.judge_on_frequency(figures, None, 20) == []
    assert logic.judge_on_frequency(dict(figures, lock_after_release="-1"), None, 20)
    early = dict(figures, lock_after_release="129")
    assert "inside the 512-cycle window" in logic.judge_on_frequency(early, None, 20)[0]
    assert logic.judge_on_frequency(dict(figures, lock_lost="1"), None, 20)
    assert logic.judge_on_frequency(dict(figures, fb_error_ppm="5000.0"), None, 20)


@pytest.mark.parametrize("run", [OFF_RUN, ON_RUN])
@pytest.mark.parametrize("name", ["lock_after_release", "fb_error_ppm", "watched_cycles",
                                  "lock_lost"])
def test_pinned_judges_fail_on_a_missing_or_garbled_figure(run, name):
    print(f"off_frequency without {name}")
    judge = logic.judge_off_frequency(0.005) if run is OFF_RUN else logic.judge_on_frequency
    lines = [line for line in run.splitlines() if not line.startswith(name + " ")]
    with pytest.raises(logic.BenchError, match=name):
        judge(logic.parse_run("\n".join(lines)), None, 20)
    garbled = {key: value for key, value in logic.parse_run(run).items()}
    garbled[name] = "locked"
    with pytest.raises(logic.BenchError, match=name):
        judge(garbled, None, 20)


def test_pinned_cases_cover_both_errors_and_signs():
    cases = {case.name: case for case in logic.case_list() if case.scenario == "off_frequency"}
    print("off_frequency cases: " + ", ".join(sorted(cases)))
    errors = sorted(float(arg.split("=")[1]) for case in cases.values()
                    for arg in case.plusargs if arg.startswith("+off_by="))
    assert errors == [-0.01, -0.005, 0.0, 0.005, 0.01]
    for case in cases.values():
        assert f"+watch={logic.OFF_FREQUENCY_CYCLES}" in case.plusargs
    assert logic.OFF_FREQUENCY_CYCLES >= 2048


FRAC_RUN = """\
scenario = writes
m = 5
frac = 349589
lock_claimed = 1
lock_cycles = 4390
lsb_cycles = 3243
lsb_ratio = 3879.9375
lsb_ratio_exact = 3883.4951
lsb_error_pct = -0.0916
bbpd_trim = 6
span_codes = 775.9844
band = 56
status_lock = 1
status_failed = 0
state = 7
cal_failed = 0
window_checks = 2
searches = 1
edges_checked = 299
residue_spread_codes = 2.246
carries = 100
carries_expected = 99
odd_periods = 0
phase_spread_ps = 9.004
small_edges_checked = 299
small_residue_spread_codes = 2.192
small_carries = 106
small_carries_expected = 106
small_odd_periods = 0
small_phase_spread_ps = 10.889
small_lock_dropped = 0
small_band_moved = 0
small_windows = 2
large_drop_cycles = 2
large_lock_cycles = 1148
large_band = 48
large_window_checks = 3
large_searches = 1
large_edges_checked = 299
large_residue_spread_codes = 2.313
large_carries = 265
large_carries_expected = 265
large_odd_periods = 0
integer_drop_cycles = 2
integer_lock_cycles = 1148
integer_integer_code_errors = 0
back_drop_cycles = 2
back_lock_cycles = 1148
back_searches = 1
back_edges_checked = 299
back_residue_spread_codes = 2.334
back_carries = 265
back_carries_expected = 265
back_odd_periods = 0
cycles_run = 9604
CASE_END
"""


def test_frac_run_passes_every_judge():
    print("fractional: a good writes run passes every check")
    figures = logic.parse_run(FRAC_RUN)
    for judge in (logic.judge_search, logic.judge_residue(), logic.judge_small_write,
                  logic.judge_large_write, logic.judge_mode_switch):
        assert judge(figures, None, 10) == []


def test_frac_search_judge():
    print("fractional: LSB tolerance, failure and repeated search")
    figures = logic.parse_run(FRAC_RUN)
    assert logic.judge_search(dict(figures, lsb_error_pct="0.16"), None, 10)
    assert logic.judge_search(dict(figures, lsb_error_pct="-0.149"), None, 10) == []
    assert logic.judge_search(dict(figures, cal_failed="1"), None, 10)
    assert logic.judge_search(dict(figures, searches="2"), None, 10)
    with pytest.raises(logic.BenchError, match="lsb_error_pct"):
        logic.judge_search({k: v for k, v in figures.items() if k != "lsb_error_pct"}, None, 10)


def test_frac_residue_judge():
    print("fractional: residue spread, odd periods and carry count")
    figures = logic.parse_run(FRAC_RUN)
    judge = logic.judge_residue()
    assert "spread over 540.0 codes" in judge(dict(figures, residue_spread_codes="540.0"),
                                               None, 10)[0]
    assert judge(dict(figures, odd_periods="1"), None, 10)
    assert judge(dict(figures, carries="90"), None, 10)
    assert judge(dict(figures, edges_checked="12"), None, 10)
    with pytest.raises(logic.BenchError, match="small_carries"):
        logic.judge_small_write({k: v for k, v in figures.items() if k != "small_carries"},
                                None, 10)


def test_frac_write_judges():
    print("fractional: small write keeps lock and band, large write recalibrates")
    figures = logic.parse_run(FRAC_RUN)
    assert logic.judge_small_write(dict(figures, small_lock_dropped="1"), None, 10)
    assert logic.judge_small_write(dict(figures, small_windows="3"), None, 10)
    assert logic.judge_large_write(dict(figures, large_drop_cycles="-1"), None, 10)
    assert logic.judge_large_write(dict(figures, large_window_checks="2"), None, 10)
    assert logic.judge_mode_switch(dict(figures, integer_integer_code_errors="3"), None, 10)
    assert logic.judge_mode_switch(dict(figures, back_searches="2"), None, 10)


def test_cannot_search_judge():
    print("fractional: a short converter flags and claims no lock")
    good = {"lock_claimed": "0", "cal_failed": "1", "status_failed": "1", "searches": "1"}
    assert logic.judge_cannot_search(good, None, 18) == []
    assert logic.judge_cannot_search(dict(good, lock_claimed="1"), None, 18)
    assert logic.judge_cannot_search(dict(good, cal_failed="0"), None, 18)


def test_frac_cases_cover_the_findings():
    print("fractional cases: " + ", ".join(case.name for case in logic.frac_case_list()))
    checks = [name for case in logic.frac_case_list() for name, _ in case.checks]
    for name in ("finding33_small_write", "finding33_large_write", "finding33_mode_switch",
                 "frac_residue_third", "frac_residue_2e-20", "frac_range_short_m9"):
        assert name in checks
    fractions = {arg for case in logic.frac_case_list() for arg in case.plusargs
                 if arg.startswith("+frac=")}
    assert f"+frac={logic.THIRD}" in fractions and "+frac=1" in fractions
    assert logic.THIRD == 349525 + 64


STAGE_RUN = """\
release_ps = 460000.0
STAGE rise 0 460000.0 0 6
STAGE fall 0 462000.0 32 0 7
STAGE rise 1 464000.0 0 7
STAGE fall 1 466000.0 196 0 7
CASE_END
"""


def test_stage_lines_parse():
    print("frac_stage: two cycles from the release")
    import frac_stage
    stages = frac_stage.parse_stages(STAGE_RUN, 2)
    assert stages[1] == {"cycle": 1, "ref_ps": 4000.0, "carry": 0, "rise_m": 7, "m": 7,
                         "code_ps": 6000.0, "code": 196, "sel": 0}
    assert stages[0]["rise_m"] == 6 and stages[0]["m"] == 7
    with pytest.raises(frac_stage.StageError, match="cycle 2"):
        frac_stage.parse_stages(STAGE_RUN, 3)
    with pytest.raises(frac_stage.StageError, match="CASE_END"):
        frac_stage.parse_stages(STAGE_RUN.replace("CASE_END\n", ""), 2)
    with pytest.raises(frac_stage.StageError, match="unparsed"):
        frac_stage.parse_stages(STAGE_RUN.replace("196 0", "196 x"), 2)
    with pytest.raises(frac_stage.StageError, match="unparsed"):
        frac_stage.parse_stages(STAGE_RUN.replace("196 0 7", "196 0"), 2)
    with pytest.raises(frac_stage.StageError, match="out of range"):
        frac_stage.parse_stages(STAGE_RUN.replace("196 0", "1096 0"), 2)
