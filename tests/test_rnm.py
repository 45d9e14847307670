import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import rnm
from plan import TRIM_CONSTANT

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# a typical-like loop with no leakage and equal pump currents
LOOP = dict(vdd=0.7, ring_tzero=124.68e-12, ring_tunit=4.4548e-12, ring_span=0.12,
            cp_up_lsb=3.3e-6, cp_dn_lsb=3.3e-6, pfd_reset=40e-12, pfd_delay=20e-12,
            div2_delay=15e-12, divn_delay=60e-12, chain_fmax=16e9, r1=8e3, c1=15e-12,
            c2=0.5e-12, vset_r=1.1e3, vctrl_leak=0.0, bias_settle=100e-9)
BAND = 17
TRIM = 11


def lock_voltage(values, band, frequency):
    """vctrl at which the fitted band runs at frequency."""
    middle = 1 / (values["ring_tzero"] + band * values["ring_tunit"])
    gain = middle * values["ring_span"] / (0.28 * values["vdd"])
    return 0.5 * values["vdd"] + (frequency - middle) / gain, gain


@pytest.fixture
def params(tmp_path):
    return rnm.write_params(tmp_path / "params.txt", LOOP)


def test_write_params_refuses_a_missing_value(tmp_path):
    print("write_params: missing r1")
    values = dict(LOOP)
    del values["r1"]
    with pytest.raises(rnm.ModelError, match="r1"):
        rnm.write_params(tmp_path / "params.txt", values)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, "fast"])
def test_write_params_refuses_a_non_finite_value(tmp_path, bad):
    print(f"write_params: c2 = {bad!r}")
    with pytest.raises(rnm.ModelError, match="c2"):
        rnm.write_params(tmp_path / "params.txt", dict(LOOP, c2=bad))
    with pytest.raises(rnm.ModelError, match="band 18"):
        rnm.write_params(tmp_path / "params.txt", LOOP, bands={18: (4.7e9, bad)})
    with pytest.raises(rnm.ModelError, match="cp_code 11"):
        rnm.write_params(tmp_path / "params.txt", LOOP, codes={11: (bad, 36e-6)})


def test_write_params_refuses_unknown_keys_and_codes(tmp_path):
    with pytest.raises(rnm.ModelError, match="unknown"):
        rnm.write_params(tmp_path / "params.txt", dict(LOOP, r2=1e3))
    with pytest.raises(rnm.ModelError, match="band code"):
        rnm.write_params(tmp_path / "params.txt", LOOP, bands={128: (4.7e9, 5.3e9)})
    with pytest.raises(rnm.ModelError, match="trim code"):
        rnm.write_params(tmp_path / "params.txt", LOOP, codes={0: (1e-6, 1e-6)})


def test_write_params_writes_every_line(tmp_path):
    path = rnm.write_params(tmp_path / "params.txt", LOOP, bands={18: (4.7e9, 5.3e9)},
                            codes={11: (36.5e-6, 36.3e-6)})
    lines = path.read_text().splitlines()
    assert len(lines) == len(rnm.SCALAR_KEYS) + 2
    assert "band 18 4700000000 5300000000" in lines
    assert "cp_code 11 3.65e-05 3.63e-05" in lines
    assert "r1 8000" in lines


@pytest.mark.parametrize("error", [50e-12, -35e-12])
def test_phase_step_settles_with_the_right_sign(tmp_path, params, error):
    vctrl, _ = lock_voltage(LOOP, BAND, 20 * rnm.FREF)
    errors = rnm.phase_step(tmp_path, params, 20, BAND, TRIM, vctrl, vctrl, error, 60)
    print(f"phase_step from {error * 1e12:.0f} ps: " +
          " ".join(f"{value * 1e12:.2f}" for value in errors[::6]))
    assert errors.size == 60
    assert errors[0] == pytest.approx(error, rel=0, abs=0.01e-12)
    # each early cycle moves toward zero
    assert np.all(np.abs(errors[1:6]) < np.abs(errors[:5]))
    assert np.all(np.sign(errors[:6]) == np.sign(error))
    assert np.abs(errors[-10:]).max() < 0.15 * abs(error)


@pytest.mark.parametrize("error", [50e-12, -50e-12])
def test_first_correction_matches_the_hand_value(tmp_path, params, error):
    vctrl, gain = lock_voltage(LOOP, BAND, 20 * rnm.FREF)
    trace = rnm.phase_step_trace(tmp_path, params, 20, BAND, TRIM, vctrl, vctrl, error, 3)
    current = TRIM * LOOP["cp_up_lsb"]
    charge = current * error
    c1, c2, r1 = LOOP["c1"], LOOP["c2"], LOOP["r1"]

    # Q = Icp error moved onto C1 + C2, with the next DN pulse that has begun when fb leads
    early = trace["ref"][1] - (trace["ref"][1] + trace["errors"][1] + LOOP["pfd_delay"])
    pumped = charge - current * max(early, 0.0)
    moved = c1 * (trace["vc1"][1] - vctrl) + c2 * (trace["vctrl"][1] - vctrl)
    print(f"charge {moved * 1e15:.4f} fC against {pumped * 1e15:.4f} fC")
    assert moved == pytest.approx(pumped, rel=0.02, abs=0)

    # Phase gained up to the ring edge behind the next fb edge, with the charge taken as an
    # impulse at the centre of the net pump pulse.
    tau = r1 * c1 * c2 / (c1 + c2)
    delays = LOOP["div2_delay"] + LOOP["divn_delay"]
    centre = rnm.FIRST_REFERENCE + LOOP["pfd_delay"] + min(error, 0) + abs(error) / 2
    span = rnm.FIRST_REFERENCE + error + rnm.TREF - delays - centre
    area = charge / (c1 + c2) * span + charge * c1 / (c2 * (c1 + c2)) * tau * (1 - math.exp(-span / tau))
    hand = gain / (20 * rnm.FREF) * area
    correction = trace["errors"][0] - trace["errors"][1]
    print(f"first correction {correction * 1e12:.3f} ps against {hand * 1e12:.3f} ps")
    assert correction == pytest.approx(hand, rel=0.03, abs=0)


def test_a_failed_assertion_fails_the_run(tmp_path, params):
    print("phase_step: vctrl starts above the supply")
    with pytest.raises(rnm.ModelError, match="rails"):
        rnm.phase_step(tmp_path, params, 20, BAND, TRIM, 0.75, 0.75, 50e-12, 5)


def test_an_unreadable_parameter_file_fails_the_run(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(rnm.write_params(tmp_path / "good.txt", LOOP).read_text() + "r2 1000\n")
    with pytest.raises(rnm.ModelError, match="unknown key 'r2'"):
        rnm.phase_step(tmp_path, path, 20, BAND, TRIM, 0.35, 0.35, 50e-12, 5)
    text = (tmp_path / "good.txt").read_text().replace("c2 5e-13\n", "")
    path.write_text(text)
    with pytest.raises(rnm.ModelError, match="c2 is missing"):
        rnm.phase_step(tmp_path, path, 20, BAND, TRIM, 0.35, 0.35, 50e-12, 5)
    with pytest.raises(rnm.ModelError, match="does not exist"):
        rnm.phase_step(tmp_path, tmp_path / "absent.txt", 20, BAND, TRIM, 0.35, 0.35, 50e-12, 5)
    good = (tmp_path / "good.txt").read_text()
    for line, message in (("c2 nan", "'nan' is not a number"), ("c2 0.5p", "'0.5p' is not a number"),
                          ("c2 5e-13 6e-13", "c2 takes one value"), ("c2 5e-13\nc2 5e-13", "given twice"),
                          ("c2 -5e-13", "must not be negative")):
        path.write_text(good.replace("c2 5e-13", line))
        print(f"parameter line {line!r}")
        with pytest.raises(rnm.ModelError, match=message):
            rnm.phase_step(tmp_path, path, 20, BAND, TRIM, 0.35, 0.35, 50e-12, 5)


def fake_vvp(monkeypatch, stdout, returncode=0):
    real_popen = subprocess.Popen

    def popen(command, **options):
        if command[0] == "vvp":
            script = 'import sys; sys.stdout.write(sys.argv[1]); sys.exit(int(sys.argv[2]))'
            command = [sys.executable, "-c", script, stdout, str(returncode)]
        return real_popen(command, **options)
    monkeypatch.setattr(rnm.subprocess, "Popen", popen)


@pytest.mark.parametrize("stdout, message", [
    ("", "did not reach its end"),
    ("REF 4000.0 0.35 0.35\nFB 4050.0\n", "did not reach its end"),
    ("REF 4000.0 0.35\nFB 4050.0\nDONE\n", "garbled"),
    ("REF 4000.0 0.35 0.35\nFB 40x0.0\nDONE\n", "garbled"),
    ("REF 4000.0 0.35 0.35\nNOISE\nDONE\n", "garbled"),
    ("REF 4000.0 0.35 0.35\nREF 8000.0 0.35 0.35\nDONE\n", "no fb edge"),
    ("REF 4000.0 0.35 0.35\nFB 4050.0\nDONE\n", "1 reference edges, 2 expected"),
])
def test_missing_or_garbled_output_fails(tmp_path, params, monkeypatch, stdout, message):
    print(f"phase_step with output {stdout!r}")
    fake_vvp(monkeypatch, stdout)
    with pytest.raises(rnm.ModelError, match=message):
        rnm.phase_step(tmp_path, params, 20, BAND, TRIM, 0.35, 0.35, 50e-12, 2)


def test_a_failed_simulator_fails_the_run(tmp_path, params, monkeypatch):
    fake_vvp(monkeypatch, "REF 4000.0 0.35 0.35\nFB 4050.0\nDONE\n", returncode=1)
    with pytest.raises(rnm.ModelError, match="exit code 1"):
        rnm.phase_step(tmp_path, params, 20, BAND, TRIM, 0.35, 0.35, 50e-12, 1)


@pytest.mark.parametrize("name", ["typical", "slow", "fast"])
def test_logic_parameter_sets_meet_their_band_ends(name):
    path = CASES / f"params_{name}.txt"
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields and fields[0] in rnm.SCALAR_KEYS:
            values[fields[0]] = float(fields[1])
    assert set(values) == set(rnm.SCALAR_KEYS)
    top = {"typical": 8.51e9, "slow": 5.61e9, "fast": 12.57e9}[name]
    bottom = {"typical": 1.36e9, "slow": 0.82e9, "fast": 2.34e9}[name]
    span = values["ring_span"]
    band_0_top = (1 + span / 2) / values["ring_tzero"]
    band_127_bottom = (1 - span / 2) / (values["ring_tzero"] + 127 * values["ring_tunit"])
    print(f"{name}: band 0 top {band_0_top / 1e9:.3f} GHz, band 127 bottom "
          f"{band_127_bottom / 1e9:.3f} GHz")
    assert band_0_top == pytest.approx(top, rel=1e-4)
    assert band_127_bottom == pytest.approx(bottom, rel=1e-4)


def fitted_window(values, band):
    """Fitted ring frequencies of a band at the window's ends."""
    middle = 1 / (values["ring_tzero"] + band * values["ring_tunit"])
    return middle * (1 - values["ring_span"] / 2), middle * (1 + values["ring_span"] / 2)


@pytest.mark.parametrize("ratio", [10, 20])
def test_cold_start_locks_in_a_band_that_holds_the_target(tmp_path, params, ratio):
    result = rnm.cold_start(tmp_path, params, ratio)
    print(f"cold_start N = {ratio}: {result}")
    target = ratio * rnm.FREF
    low, high = fitted_window(LOOP, result["band"])
    assert low + 0.25 * (high - low) <= target <= high - 0.25 * (high - low)
    # code = round(K M / dcount) with dcount = 128 M s, s = (high - low) / target
    dcount = 128 * (ratio // 2) * (high - low) / target
    expected = TRIM_CONSTANT * (ratio // 2) / dcount
    assert abs(result["trim"] - expected) <= 1
    assert 0.5e-6 < result["phase_time"] < result["flag_time"] < 10e-6
    assert result["lock_time"] == max(result["flag_time"], result["phase_time"])
    assert not result["cal_failed"]


def test_cold_start_with_a_static_phase_error_fails(tmp_path):
    print("cold_start with the down current a third above the up current")
    params = rnm.write_params(tmp_path / "params.txt", dict(LOOP, cp_dn_lsb=4.4e-6))
    with pytest.raises(rnm.ModelError, match="did not stay within 5 ps"):
        rnm.cold_start(tmp_path, params, 20, cycles_limit=2000)


COLD_LINES = ["LOCK 4568000.000 16 10 0 0", "SETTLED 3000000.000 394 4.813",
              "LOCKED 400 0 -6.2500 2.1000 1143", "DONE"]


def test_cold_start_times_known_answer():
    print("cold_start lines: flag at 4.568 us, phase settled at 3.000 us")
    result = rnm.cold_start_times(COLD_LINES, 5000)
    assert result["flag_time"] == pytest.approx(4.568e-6)
    assert result["phase_time"] == pytest.approx(3.0e-6)
    assert result["lock_time"] == pytest.approx(4.568e-6)
    assert (result["band"], result["trim"], result["cal_failed"]) == (16, 10, False)
    assert result["locked_worst"] == pytest.approx(-6.25e-12)
    assert result["locked_high"] == pytest.approx(2.1e-12)
    assert (result["locked_edges"], result["locked_missed"], result["locked_cycle"]) == (400, 0, 1143)

    # the later of the two, whichever it is
    late = ["LOCK 4568000.000 16 10 0 0", "SETTLED 6200000.000 300 1.5", "LOCKED 260 0 -1.5 1.2 1550",
            "DONE"]
    result = rnm.cold_start_times(late, 5000)
    assert result["lock_time"] == pytest.approx(6.2e-6)
    assert result["flag_time"] == pytest.approx(4.568e-6)


@pytest.mark.parametrize("lines, message", [
    (COLD_LINES[1:], "no lock line"),
    (COLD_LINES[:1] + COLD_LINES[2:], "no phase settling line"),
    (COLD_LINES[:1] + ["TIMEOUT 5000 16 10 0"] + COLD_LINES[2:], "did not stay within 5 ps"),
    (["TIMEOUT 5000 16 10 1", "LOCKED 0 0 0.0000 0.0000 -1", "DONE"], "no lock within 5000"),
    (COLD_LINES[:2] + ["DONE"], "0 LOCKED lines"),
    (COLD_LINES[:3] + COLD_LINES[2:], "2 LOCKED lines"),
    (COLD_LINES[:2] + ["LOCKED 400 0 6.25 1143", "DONE"], "garbled"),
    (COLD_LINES[:1] + ["UNLOCK 4800000.000"] + COLD_LINES[1:], "fell at 4.800 us"),
    (COLD_LINES[:1] + COLD_LINES, "more than one"),
    (["LOCK 4568000.000 16 x 0 0"] + COLD_LINES[1:], "garbled"),
    (COLD_LINES[:1] + ["SETTLED 3000000.000 394"], "garbled"),
    (COLD_LINES[:1] + ["SETTLED 3000000.000 394 4.813 1"] + COLD_LINES[2:], "garbled"),
    (COLD_LINES[:1] + ["SETTLED 3000000.000 100 4.813"] + COLD_LINES[2:], "does not show 256"),
    (COLD_LINES[:1] + ["SETTLED 3000000.000 394 5.2"] + COLD_LINES[2:], "does not show 256"),
])
def test_cold_start_times_missing_or_garbled(lines, message):
    print(f"cold_start lines {lines!r}")
    with pytest.raises(rnm.ModelError, match=message):
        rnm.cold_start_times(lines, 5000)


def test_cold_start_run_without_a_settling_line_fails(tmp_path, params, monkeypatch):
    print("cold_start with the SETTLED line left out of the run's output")
    fake_vvp(monkeypatch, "LOCK 4568000.000 16 10 0 0\nLOCKED 400 0 -6.25 2.1 1143\nDONE\n")
    with pytest.raises(rnm.ModelError, match="no phase settling line"):
        rnm.cold_start(tmp_path, params, 20)


def test_cold_start_with_a_stopped_chain_fails(tmp_path):
    print("cold_start with the divider chain stopped above 1 GHz")
    params = rnm.write_params(tmp_path / "params.txt", dict(LOOP, chain_fmax=1e9))
    with pytest.raises(rnm.ModelError, match="calibration failed 1"):
        rnm.cold_start(tmp_path, params, 20, cycles_limit=400)


def test_a_measured_band_replaces_the_fit(tmp_path, params):
    vctrl, _ = lock_voltage(LOOP, BAND, 20 * rnm.FREF)
    fitted = rnm.phase_step(tmp_path / "fit", params, 20, BAND, TRIM, vctrl, vctrl, 50e-12, 12)
    low, high = fitted_window(LOOP, BAND)
    table = rnm.write_params(tmp_path / "table.txt", LOOP, bands={BAND: (low, high)})
    same = rnm.phase_step(tmp_path / "same", table, 20, BAND, TRIM, vctrl, vctrl, 50e-12, 12)
    print("fit against table: " + " ".join(f"{(a - b) * 1e15:.1f}" for a, b in zip(fitted, same)))
    assert np.abs(fitted - same).max() < 2e-15

    # a band 1% faster than the fit leaves fb leading after the step
    fast = rnm.write_params(tmp_path / "fast.txt", LOOP, bands={BAND: (1.01 * low, 1.01 * high)})
    moved = rnm.phase_step(tmp_path / "fast", fast, 20, BAND, TRIM, vctrl, vctrl, 50e-12, 12)
    print("1% fast band: " + " ".join(f"{value * 1e12:.2f}" for value in moved))
    assert moved[1] < fitted[1] - 30e-12


def test_a_missing_tool_or_source_fails(tmp_path, params, monkeypatch):
    with pytest.raises(rnm.ModelError, match="sources missing"):
        rnm.compile_bench(tmp_path, "phase_step_tb", ("model/absent_model.sv",))
    print("phase_step with no iverilog on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(rnm.ModelError, match="iverilog is not on PATH"):
        rnm.phase_step(tmp_path, params, 20, BAND, TRIM, 0.35, 0.35, 50e-12, 5)


def test_a_ring_outside_its_measured_band_fails_the_run(tmp_path):
    vctrl, _ = lock_voltage(LOOP, BAND, 20 * rnm.FREF)
    low, high = fitted_window(LOOP, BAND)
    table = rnm.write_params(tmp_path / "table.txt", LOOP, bands={BAND: (low, high)})
    print("phase_step with vctrl starting 0.2 vdd below the window")
    with pytest.raises(rnm.ModelError, match="outside its measured range"):
        rnm.phase_step(tmp_path, table, 20, BAND, TRIM, 0.22, 0.22, 50e-12, 5)


def reference_errors(values, band, ratio, trim, vctrl, error, cycles, step=0.5e-12):
    """Phase errors of the same loop by fixed steps in Python, for errors under 95 ps.

    Each step moves the filter by its exact propagator (A has eigenvalues 0 and trace A, so
    A^2 = A trace A) and the ring phase by the trapezoid rule. The pump pulses of a cycle all
    fall between the ring edges behind its fb edge and the next.
    """
    c1, c2, r1 = values["c1"], values["c2"], values["r1"]
    matrix = np.array([[-1 / (r1 * c2), 1 / (r1 * c2)], [1 / (r1 * c1), -1 / (r1 * c1)]])
    rate = np.trace(matrix)

    def propagator(length):
        grow = math.expm1(rate * length)
        return (np.eye(2) + matrix / rate * grow,
                length * np.eye(2) + matrix / rate * (grow / rate - length))

    middle = 1 / (values["ring_tzero"] + band * values["ring_tunit"])
    gain = middle * values["ring_span"] / (0.28 * values["vdd"])
    up, dn = trim * values["cp_up_lsb"], trim * values["cp_dn_lsb"]
    lag = values["div2_delay"] + values["divn_delay"]
    state = np.array([vctrl, vctrl])
    fb = [rnm.FIRST_REFERENCE + error]
    now = fb[0] - lag
    full = propagator(step)
    for cycle in range(cycles - 1):
        reference = rnm.FIRST_REFERENCE + cycle * rnm.TREF
        up_on, dn_on = reference + values["pfd_delay"], fb[cycle] + values["pfd_delay"]
        off = max(reference, fb[cycle]) + values["pfd_delay"] + values["pfd_reset"]
        phase = 0.0
        while True:
            upcoming = [moment for moment in (up_on, dn_on, off) if moment > now + 1e-18]
            length = min([step] + [moment - now for moment in upcoming])
            centre = now + length / 2
            current = (up if up_on <= centre < off else 0.0) - (dn if dn_on <= centre < off else 0.0)
            drive = np.array([(current + values["vctrl_leak"]) / c2, 0.0])
            move, area = full if length == step else propagator(length)
            following = move @ state + area @ drive
            gained = 0.5 * length * (2 * middle + gain * (state[0] + following[0] - values["vdd"]))
            if phase + gained >= ratio:
                crossing = now + (ratio - phase) / gained * length
                move, area = propagator(crossing - now)
                state, now = move @ state + area @ drive, crossing
                fb.append(crossing + lag)
                break
            phase, state, now = phase + gained, following, now + length
    return np.array(fb) - (rnm.FIRST_REFERENCE + np.arange(cycles) * rnm.TREF)


@pytest.mark.parametrize("error", [50e-12, -30e-12])
def test_phase_step_matches_a_fixed_step_reference(tmp_path, params, error):
    vctrl, _ = lock_voltage(LOOP, BAND, 20 * rnm.FREF)
    model = rnm.phase_step(tmp_path, params, 20, BAND, TRIM, vctrl, vctrl, error, 6)
    reference = reference_errors(LOOP, BAND, 20, TRIM, vctrl, error, 6)
    print("model/reference, ps: " + " ".join(f"{a * 1e12:.4f}/{b * 1e12:.4f}"
                                             for a, b in zip(model, reference)))
    assert np.abs(model - reference).max() < 5e-15


def test_a_pump_without_a_legal_code_fails_the_run(tmp_path, params):
    print("phase-step testbench at trim code 0")
    program = rnm.compile_bench(tmp_path, "phase_step_tb",
                                rnm.MODEL_SOURCES + ("tb/phase_step_tb.sv",))
    with pytest.raises(rnm.ModelError, match="cp: trim code 0 while pumping"):
        rnm.run_bench(program, tmp_path, "trim_zero", {
            "params": params, "ratio": 20, "band": BAND, "trim": 0, "vctrl": 0.3534,
            "vc1": 0.3534, "error": 50e-12, "cycles": 3})


def test_a_failure_line_stops_the_run(tmp_path, params, monkeypatch):
    fake_vvp(monkeypatch, "REF 4000.0 0.35 0.35\nRNM_FAIL vctrl outside the rails\n"
             + "ERROR: repeated\n" * 5000)
    with pytest.raises(rnm.ModelError, match="vctrl outside the rails"):
        rnm.phase_step(tmp_path, params, 20, BAND, TRIM, 0.35, 0.35, 50e-12, 1)
    assert len((tmp_path / "phase_step.log").read_text().splitlines()) < 100
