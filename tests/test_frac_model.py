import math
import pathlib

import numpy as np
import pytest

import model
import rnm
from measure import MeasureError
from test_rnm import LOOP

FREF = 250e6
CODES = np.arange(1024)


def binary_table(weights, base=120e-12):
    """Delay of every code as the sum of its bits' weights."""
    bits = (CODES[:, None] >> np.arange(10)) & 1
    return base + bits @ np.asarray(weights)


def accumulator_case(ratio_m, fraction, slope, count=4096, late=0):
    """fb edges of an ideal first-order accumulator: divn's periods and the codes
    512 - K/2 + K r, rounded, the codes taken late by a number of cycles."""
    state = 0
    periods, residues = [ratio_m], []
    for _ in range(count + late):
        residues.append(state / model.FRACTION_SCALE)
        state += fraction
        carry = state >= model.FRACTION_SCALE
        state -= carry * model.FRACTION_SCALE
        periods.append(ratio_m + int(carry))
    periods.pop()
    residues = np.array(residues)
    codes = np.rint(model.code_base(slope) + slope * residues).astype(int)
    codes = np.roll(codes, late)[late:] if late else codes
    return {"fraction": fraction, "periods": np.array(periods[late:]), "codes": codes}


# converter table

def test_converter_table_is_the_bits_sum_where_only_the_bits_were_measured():
    print("converter_table: binary weights with a 3% error on bit 9")
    weights = [1e-12 * 2 ** bit for bit in range(10)]
    weights[9] *= 1.03
    table = binary_table(weights)
    measured = [0] + [1 << bit for bit in range(10)]
    built = model.converter_table(measured, table[measured])
    assert np.allclose(built, table, rtol=0, atol=1e-18)


def test_converter_table_passes_through_every_measured_code():
    print("converter_table: a bowed transfer measured every 32 codes and at the major "
          "transitions")
    table = 100e-12 + CODES * 1e-12 + 2e-12 * np.sin(np.pi * CODES / 1023)
    measured = sorted(set(range(0, 1024, 32)) | {1 << bit for bit in range(10)}
                      | {(1 << bit) - 1 for bit in range(1, 11)})
    built = model.converter_table(measured, table[measured])
    assert np.allclose(built[measured], table[measured], rtol=0, atol=1e-18)
    assert np.max(np.abs(built - table)) < 0.2e-12


def test_converter_table_fills_the_low_bits_from_bit_8():
    print("converter_table: the bench's codes on a binary converter with a bow")
    weights = [1.2e-12 * 2 ** bit for bit in range(10)]
    table = binary_table(weights) + 3e-12 * np.sin(np.pi * CODES / 1023)
    measured = list(model.CONVERTER_CODES)
    built = model.converter_table(measured, table[measured])
    assert np.allclose(built[measured], table[measured], rtol=0, atol=1e-18)
    # the bow's curvature between measured codes is all that is lost
    assert np.max(np.abs(built - table)) < 0.3e-12
    assert np.all(np.diff(built) > 0)


def test_converter_table_needs_each_bit_alone():
    with pytest.raises(MeasureError, match="256"):
        model.converter_table([0, 1, 2, 4, 8, 16, 32, 64, 128, 512], np.ones(10) * 1e-10)


# foreground search's aim

def test_search_span_of_a_linear_converter_is_the_period_over_the_lsb():
    print("search_span: 1.1 ps LSB, M = 7, 0.4 ps skew")
    table = 90e-12 + 1.1e-12 * CODES
    span = model.search_span(table, 0.4e-12, 7)
    assert span == pytest.approx((1 / (7 * FREF) + 0.4e-12) / 1.1e-12, rel=1e-9)


def test_search_span_fails_on_a_converter_short_of_a_step():
    table = 90e-12 + 0.7e-12 * CODES
    with pytest.raises(MeasureError, match="short"):
        model.search_span(table, 0.0, 5)


# timing errors at the PFD

def test_a_calibrated_linear_converter_leaves_the_quantization_alone():
    print("timing_parts: M = 7, a = 0.3, linear converter, K matched to it")
    fraction = round(0.3 * 2 ** 20)
    step = 1 / ((7 + fraction / 2 ** 20) * FREF)
    lsb = 1.05e-12
    table = 80e-12 + lsb * CODES
    slope = step / lsb
    parts = model.timing_parts(accumulator_case(7, fraction, slope), table, 7, slope)
    assert abs(parts["gain_error"]) < 1e-9
    assert np.std(parts["nonlinearity"]) < 1e-18
    assert np.std(parts["quantization"]) == pytest.approx(lsb / math.sqrt(12), rel=0.1)
    assert np.std(parts["sum"]) == pytest.approx(lsb / math.sqrt(12), rel=0.1)


def test_a_gain_error_shows_as_a_sawtooth_of_its_share_of_the_step():
    print("timing_parts: a = 0.01 with K 1% high")
    fraction = round(0.01 * 2 ** 20)
    step = 1 / ((5 + fraction / 2 ** 20) * FREF)
    lsb = 1e-12
    table = 80e-12 + lsb * CODES
    slope = 1.01 * step / lsb
    parts = model.timing_parts(accumulator_case(5, fraction, slope), table, 5, slope)
    assert parts["gain_error"] == pytest.approx(0.01, rel=1e-6)
    assert np.ptp(parts["gain"]) == pytest.approx(0.01 * step, rel=0.02)


def test_a_code_one_cycle_late_leaves_errors_of_the_step():
    print("timing_parts: the code applied one cycle late at a = 1/3 + 2^-14")
    fraction = round((1 / 3 + 2 ** -14) * 2 ** 20)
    step = 1 / ((7 + fraction / 2 ** 20) * FREF)
    table = 80e-12 + 1e-12 * CODES
    slope = step / 1e-12
    right = model.timing_parts(accumulator_case(7, fraction, slope), table, 7, slope)
    late = model.timing_parts(accumulator_case(7, fraction, slope, late=1), table, 7, slope)
    assert np.std(right["sum"]) < 0.5e-12
    assert np.std(late["sum"]) > 0.3 * step


# fractional spur

def test_a_gain_error_gives_the_sawtooth_spur_near_an_integer():
    print("static_spur: gain 0.15% high at a = 0.001, loop taken as flat")
    fraction = round(0.001 * 2 ** 20)
    step = 1 / ((5 + fraction / 2 ** 20) * FREF)
    table = 80e-12 + 1e-12 * CODES
    flat = lambda frequency: np.ones_like(frequency)  # noqa: E731
    offset, level = model.static_spur(table, 1.0015 * step / 1e-12, 5, fraction, flat)
    assert offset == pytest.approx(fraction / 2 ** 20 * FREF, rel=1e-6)
    # a sawtooth of 0.15% of the step has a fundamental of 4 d rad at the output
    assert level == pytest.approx(20 * math.log10(2 * 0.0015), abs=0.1)
    _, matched = model.static_spur(table, step / 1e-12, 5, fraction, flat)
    assert matched < level - 40


# parameter file

def converter_keys(table=None):
    return {"delays": 100e-12 + 1e-12 * CODES if table is None else table,
            "noises": np.full(1024, 0.15e-12), "sel_step": 0.2e-12, "width": 150e-12,
            "settle": 1.2e-9}


def detector_keys():
    return {"offsets": [-5e-12 + 2e-12 * trim for trim in range(16)], "window": 1e-12,
            "settle": 300e-12, "jitter": 0.0}


def test_write_fractional_adds_every_line(tmp_path):
    path = rnm.write_params(tmp_path / "params.txt", LOOP)
    rnm.write_fractional(path, converter_keys(), detector_keys())
    lines = path.read_text().splitlines()
    assert len(lines) == len(rnm.SCALAR_KEYS) + 1024 + 3 + 16 + 3
    assert sum(line.startswith("dtc_delay ") for line in lines) == 1024
    assert "bbpd_offset 15 2.5e-11" in lines


def test_write_fractional_refuses_short_or_broken_sets(tmp_path):
    path = rnm.write_params(tmp_path / "params.txt", LOOP)
    with pytest.raises(rnm.ModelError, match="1023 converter delays"):
        rnm.write_fractional(path, converter_keys(np.ones(1023) * 1e-10), detector_keys())
    with pytest.raises(rnm.ModelError, match="detector window"):
        rnm.write_fractional(path, converter_keys(), {"offsets": [0.0] * 16, "settle": 1e-10,
                                                      "jitter": 0.0})
    with pytest.raises(rnm.ModelError, match="dtc_delay 3"):
        table = 100e-12 + 1e-12 * CODES
        table[3] = float("nan")
        rnm.write_fractional(path, converter_keys(table), detector_keys())


def test_the_model_refuses_a_file_with_part_of_the_converter(tmp_path):
    print("rnm_pkg: a parameter file missing one converter delay")
    path = rnm.write_params(tmp_path / "params.txt", LOOP)
    rnm.write_fractional(path, converter_keys(), detector_keys())
    lines = [line for line in path.read_text().splitlines()
             if not line.startswith("dtc_delay 5 ")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rnm.ModelError, match="dtc_delay 5 is missing"):
        rnm.phase_step(tmp_path, path, 20, 17, 11, 0.35, 0.35, 50e-12, 3)


def test_a_fixed_converter_delay_moves_fb_by_a_half_rate_period_and_the_delay(tmp_path):
    print("rnm_pkg: dtc_fixed puts flip-flop A and 300 ps in the phase step's fb path")
    vctrl = 0.35
    plain = rnm.phase_step_trace(tmp_path / "plain", rnm.write_params(
        tmp_path / "plain.txt", LOOP), 20, 17, 11, vctrl, vctrl, 50e-12, 3)
    fixed = rnm.phase_step_trace(tmp_path / "fixed", rnm.write_params(
        tmp_path / "fixed.txt", LOOP, converter_delay=300e-12), 20, 17, 11, vctrl, vctrl,
        50e-12, 3)
    half_period = 2 / (20 * FREF)
    lag = fixed["fb"][0] - plain["fb"][0]
    assert lag == pytest.approx(half_period - LOOP["divn_delay"] + 300e-12, abs=3e-12)


def test_a_fixed_converter_delay_excludes_the_table(tmp_path):
    path = rnm.write_params(tmp_path / "params.txt", LOOP, converter_delay=300e-12)
    rnm.write_fractional(path, converter_keys(), detector_keys())
    with pytest.raises(rnm.ModelError, match="exclude"):
        rnm.phase_step(tmp_path, path, 20, 17, 11, 0.35, 0.35, 50e-12, 3)
    with pytest.raises(rnm.ModelError, match="dtc_fixed"):
        rnm.write_params(tmp_path / "bad.txt", LOOP, converter_delay=-1e-12)


# testbench output

def frac_output(count=4, fraction=524288):
    lines = ["LSB 3313 64057", "LOCK 4459", f"CASE 0 {fraction} 4715 32 10"]
    lines += [f"EDGE {7 + (index % 2)} {32 + 267 * (index % 2)} 0 {0.1 * index:.4f}"
              for index in range(count)]
    lines += [f"FREQ 0 {count * 15.0:.9f} {count * 4000.0:.6f} 0", "LOCKED 0 900 0 -1.0000 3.2500 4711",
              "UNSETTLED 2", "DONE"]
    return lines


def test_frac_lines_reads_a_case():
    run = rnm.frac_lines(frac_output(), [524288])
    assert run["lsb_code"] == 64057 and run["lsb_cycle"] == 3313 and run["unsettled"] == 2
    case = run["cases"][0]
    assert list(case["periods"]) == [7, 8, 7, 8]
    assert list(case["codes"]) == [32, 299, 32, 299]
    assert case["ring_cycles"] / case["seconds"] == pytest.approx(3.75e9)
    assert case["locked_worst"] == pytest.approx(3.25e-12)
    assert (case["locked_edges"], case["locked_missed"], case["locked_cycle"]) == (900, 0, 4711)


def test_frac_lines_refuses_a_short_or_failed_run():
    lines = frac_output()
    with pytest.raises(rnm.ModelError, match="fb edges"):
        rnm.frac_lines(lines[:3] + lines[4:], [524288])
    with pytest.raises(rnm.ModelError, match="calibration failed"):
        rnm.frac_lines(lines[:-1] + ["CAL_FAILED 3400", "DONE"], [524288])
    with pytest.raises(rnm.ModelError, match="garbled"):
        rnm.frac_lines(lines[:-1] + ["EDGE 7 x 0 1.0", "DONE"], [524288])
    with pytest.raises(rnm.ModelError, match="UNSETTLED"):
        rnm.frac_lines(lines[:-2] + ["DONE"], [524288])
    with pytest.raises(rnm.ModelError, match="cases"):
        rnm.frac_lines(lines, [524288, 1])
    with pytest.raises(rnm.ModelError, match="0 LOCKED lines"):
        rnm.frac_lines([line for line in lines if not line.startswith("LOCKED")], [524288])


def test_frac_lines_names_a_case_that_never_locked():
    print("frac_lines: a run that timed out in its second case with lock never asserted")
    lines = frac_output()[:-2] + ["TAKE 1 5400", "LOCKED 1 0 0 0.0000 0.0000 -1", "TIMEOUT 60000",
                                   "DONE"]
    with pytest.raises(rnm.ModelError, match="lock was never asserted in case 1"):
        rnm.frac_lines(lines, [524288, 1])


# converter and detector models in Icarus

def test_the_converter_and_detector_models_follow_their_tables(tmp_path):
    print("frac_model_blocks_tb: converter codes and sel, detector trims")
    table = 100e-12 + 1e-12 * CODES + 0.5e-12 * (CODES >= 512)
    path = rnm.write_params(tmp_path / "params.txt", LOOP)
    rnm.write_fractional(path, dict(converter_keys(table), noises=np.zeros(1024)),
                         detector_keys())
    program = rnm.compile_bench(tmp_path, "frac_model_blocks_tb",
                                ("model/rnm_pkg.sv", "model/dtc_model.sv", "model/bbpd_model.sv",
                                 "tb/frac_model_blocks_tb.sv"))
    lines = rnm.run_bench(program, tmp_path, "blocks", {"params": path.resolve()})
    launches = [float(line.split()[1]) for line in lines if line.startswith("LAUNCH")]
    outs = [line.split()[1:] for line in lines if line.startswith("OUT")]
    assert len(outs) == len(launches) == 9

    # each conversion runs from the clock edge that takes the pulse, one more with sel
    codes, sels = [], []
    for launch, (time, code, sel) in zip(launches, outs):
        code, sel = int(code), int(sel)
        start = launch + 400.0 * (1 + sel)
        expected = table[code] + sel * 0.2e-12
        assert (float(time) - start) * 1e-12 == pytest.approx(expected, abs=1e-16)
        codes.append(code)
        sels.append(sel)
    # A code given after one output edge is loaded on the next and used on the one after.
    # Preset gives code 32 and sel 0 (conversion 6), and a load under preset takes nothing
    # (conversion 8).
    assert codes == [32, 32, 32, 1023, 0, 511, 32, 700, 32]
    assert sels == [0, 0, 0, 0, 0, 1, 0, 1, 0]

    # early when fb leads ref by more than minus the trim's offset
    early = [line.split()[1:] for line in lines if line.startswith("EARLY")]
    decisions = [int(flag) for _, _, flag in early]
    assert decisions == [0, 1, 0, 1, 0, 1, 0, 1]


# fractional cold start of the logic around the model

def test_a_fractional_cold_start_learns_the_lsb_and_cancels_the_residue(tmp_path):
    print("frac_model_cold_tb: M = 7, a = 1/2, a linear 1 ps converter, 512 cycles measured")
    table = 100e-12 + 1e-12 * CODES
    path = rnm.write_params(tmp_path / "params.txt", LOOP)
    rnm.write_fractional(path, converter_keys(table), detector_keys())
    run = rnm.frac_cold(tmp_path, path, 7, [1 << 19], 64, 512, 12000)
    aim = model.search_span(table, 0.2e-12, 7) * 7
    assert run["lsb_code"] / 16 == pytest.approx(aim, rel=model.LSB_TOLERANCE)
    assert model.search_span(table, 0.0, 7) * 7 < aim
    assert run["lsb_cycle"] * 4e-9 < 20e-6
    case = run["cases"][0]
    assert run["unsettled"] == 0
    assert set(case["periods"]) == {7, 8}
    assert case["ring_cycles"] / case["seconds"] == pytest.approx(3.75e9, rel=1e-6)
    parts = model.timing_parts(case, table, 7, run["lsb_code"] / 16 / 7.5)
    assert np.std(parts["sum"]) < 1e-12
    assert case["locked_edges"] > 512 and case["locked_missed"] == 0
    assert case["locked_low"] <= np.min(case["errors"]) and case["locked_high"] >= np.max(case["errors"])
