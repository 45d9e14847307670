"""Pump noise bench functions."""

import math

import numpy as np
import pytest

import blocks
import noise
import pump_noise
import spice
from measure import MeasureError
from noise import NoiseError
from spice import SimulationError

OPTIONS = "method=trap vntol=1e-8"
SPARSE = "Using SPARSE 1.3 as Direct Linear Solver\nDoing analysis at TEMP = 25.000000\n"


def fake_bench(folder):
    bench = blocks.Bench.__new__(blocks.Bench)
    bench.folder = folder
    bench.vdd = 0.7
    bench.rscale = 1.0
    bench.cscale = 1.0
    bench.runs = 0
    (folder / spice.CORNER_FILE).write_text("* corner\n")
    return bench


def write_table(path, frequency, spectrum):
    lines = [" frequency onoise_spectrum"]
    lines += [f" {f:.10e} {s:.10e}" for f, s in zip(frequency, spectrum)]
    path.write_text("\n".join(lines) + "\n")


SWEEP = np.logspace(3, 9, 61)


class FakeRunner:
    """Stands in for spice.run: writes both tables, or fails the first call on an operating point."""

    def __init__(self, fail_first=None, log=SPARSE, on=9e-12, idle=1.4e-12):
        self.fail_first = fail_first
        self.log = log
        self.levels = {"on": on, "idle": idle}
        self.calls = []

    def __call__(self, deck, folder, name):
        self.calls.append((deck, name))
        if self.fail_first and len(self.calls) == 1:
            (folder / f"{name}.log").write_text(self.fail_first)
            raise SimulationError(f"{name}: failed")
        for state, level in self.levels.items():
            write_table(folder / f"pump_noise_{state}.dat", SWEEP, np.full(SWEEP.size, level))
        return self.log


def small_deck(folder, options=OPTIONS):
    (folder / "small.sp").write_text(f"* noise\n.include corner.sp\n.options {options}\n"
                                     ".control\necho RUN_COMPLETE\n.endc\n.end\n")
    (folder / spice.CORNER_FILE).write_text("* corner\n")
    return spice.Deck("small", folder)


# Deck

def test_gate_levels_on_and_idle():
    assert pump_noise.gate_levels(0.7, 1, 1) == {"vup": 0.7, "vupb": 0.0, "vdn": 0.7, "vdnb": 0.0}
    assert pump_noise.gate_levels(0.7, 0, 0) == {"vup": 0.0, "vupb": 0.7, "vdn": 0.0, "vdnb": 0.7}


def test_deck_holds_and_senses_vctrl():
    text = pump_noise.noise_deck(0.7, 11, 0.5).text()
    assert "vhold vctrl 0 dc 0.35 ac 1\n" in text
    assert "hsense sense 0 vhold 1\n" in text
    assert "rdumphold xcp.dump vctrl 1e+09 noisy=0\n" in text
    assert "vup up 0 0.7\n" in text and "vupb upb 0 0\n" in text
    assert "vdn dn 0 0.7\n" in text and "vdnb dnb 0 0\n" in text
    assert "compose supply values 0.7\n" in text


def test_deck_writes_each_density_plot():
    lines = spice.Deck("pump_noise_held").lines
    assert lines.count("noise v(sense) vhold dec 10 1k 1g") == len(pump_noise.STATES)
    first = lines.index("setplot noise1")
    second = lines.index("setplot noise3")
    assert lines[first + 1] == "wrdata pump_noise_on.dat onoise_spectrum"
    assert lines[second + 1] == "wrdata pump_noise_idle.dat onoise_spectrum"
    assert "alter vupb dc = supply" in lines[first:second]
    assert "alter rdumphold resistance = 1e+12" in lines[first:second]


def test_sweep_covers_the_band():
    line = next(line for line in spice.Deck("pump_noise_held").lines if line.startswith("noise "))
    low, high = (float(field[:-1]) * {"k": 1e3, "g": 1e9}[field[-1]]
                 for field in line.split()[5:7])
    assert low <= noise.BAND[0] and high >= noise.BAND[1]


@pytest.mark.parametrize("line", [".options klu", ".option method=trap KLU", "option klu=1"])
def test_klu_is_refused(line):
    with pytest.raises(SimulationError):
        pump_noise.check_solver(f"* deck\n{line}\n.end\n")


def test_sparse_deck_passes():
    pump_noise.check_solver(f"* deck with a klu_note node\n.options {OPTIONS}\n.end\n")


def test_log_solver_must_be_sparse():
    pump_noise.check_log_solver(SPARSE * 2, "run")
    with pytest.raises(SimulationError):
        pump_noise.check_log_solver(SPARSE + "Using KLU as Direct Linear Solver\n", "run")
    with pytest.raises(SimulationError):
        pump_noise.check_log_solver("no solver line\n", "run")


# Operating point rerun

def test_run_serves_first_time(tmp_path, monkeypatch):
    runner = FakeRunner()
    monkeypatch.setattr(pump_noise.spice, "run", runner)
    log, name = pump_noise.run_noise(small_deck(tmp_path), tmp_path, "n", OPTIONS)
    assert name == "n" and log == SPARSE and len(runner.calls) == 1


def test_failed_operating_point_reruns_with_noopiter(tmp_path, capsys, monkeypatch):
    runner = FakeRunner(fail_first="NOISE operating point failed -\n")
    monkeypatch.setattr(pump_noise.spice, "run", runner)
    _, name = pump_noise.run_noise(small_deck(tmp_path), tmp_path, "n", OPTIONS)
    assert name == "n_noopiter"
    assert f".options {OPTIONS} noopiter" in runner.calls[1][0].splitlines()
    assert "noopiter" in capsys.readouterr().err


def test_other_failures_are_not_rerun(tmp_path, monkeypatch):
    runner = FakeRunner(fail_first="Error: no such vector\n")
    monkeypatch.setattr(pump_noise.spice, "run", runner)
    with pytest.raises(SimulationError):
        pump_noise.run_noise(small_deck(tmp_path), tmp_path, "n", OPTIONS)
    assert len(runner.calls) == 1


def test_rerun_needs_the_options_line(tmp_path, monkeypatch):
    runner = FakeRunner(fail_first="operating point could not be simulated\n")
    monkeypatch.setattr(pump_noise.spice, "run", runner)
    with pytest.raises(SimulationError):
        pump_noise.run_noise(small_deck(tmp_path, "method=gear"), tmp_path, "n", OPTIONS)


def test_klu_deck_never_runs(tmp_path, monkeypatch):
    runner = FakeRunner()
    monkeypatch.setattr(pump_noise.spice, "run", runner)
    with pytest.raises(SimulationError):
        pump_noise.run_noise(small_deck(tmp_path, "klu"), tmp_path, "n", "klu")
    assert not runner.calls


# Whole call with a fake simulator

def test_pump_noise_returns_squared_spectra_on_the_grid(tmp_path, monkeypatch):
    runner = FakeRunner()
    monkeypatch.setattr(pump_noise.spice, "run", runner)
    result = pump_noise.pump_noise(fake_bench(tmp_path), 11, 0.5, noise.FREQUENCY)
    assert result["on"] == pytest.approx(np.full(noise.FREQUENCY.size, 81e-24))
    assert result["idle"] == pytest.approx(np.full(noise.FREQUENCY.size, 1.96e-24))
    assert result["cpu_s"] >= 0
    deck = runner.calls[0][0]
    assert "klu" not in deck.lower()
    assert f".options {blocks.OP_OPTIONS}" in deck
    assert "vtrim3 trim3 0 0.7" in deck and "vtrim4 trim4 0 0" in deck
    assert (tmp_path / "noise_11_5000_on.dat").is_file()


def test_pump_noise_refuses_a_klu_log(tmp_path, monkeypatch):
    runner = FakeRunner(log="Using KLU as Direct Linear Solver\n")
    monkeypatch.setattr(pump_noise.spice, "run", runner)
    with pytest.raises(SimulationError):
        pump_noise.pump_noise(fake_bench(tmp_path), 11, 0.5, noise.FREQUENCY)


def test_pump_noise_refuses_a_missing_table(tmp_path, monkeypatch):
    monkeypatch.setattr(pump_noise.spice, "run", lambda deck, folder, name: SPARSE)
    with pytest.raises(NoiseError):
        pump_noise.pump_noise(fake_bench(tmp_path), 11, 0.5, noise.FREQUENCY)


def test_pump_noise_ignores_old_tables(tmp_path, monkeypatch):
    for state in ("on", "idle"):
        write_table(tmp_path / f"noise_11_5000_{state}.dat", SWEEP, np.full(SWEEP.size, 1e-12))
        write_table(tmp_path / f"pump_noise_{state}.dat", SWEEP, np.full(SWEEP.size, 1e-12))
    monkeypatch.setattr(pump_noise.spice, "run", lambda deck, folder, name: SPARSE)
    with pytest.raises(NoiseError):
        pump_noise.pump_noise(fake_bench(tmp_path), 11, 0.5, noise.FREQUENCY)


def test_pump_noise_refuses_a_nan(tmp_path, monkeypatch):
    def runner(deck, folder, name):
        for state in ("on", "idle"):
            spectrum = np.full(SWEEP.size, 1e-12)
            spectrum[10] = math.nan
            write_table(folder / f"pump_noise_{state}.dat", SWEEP, spectrum)
        return SPARSE
    monkeypatch.setattr(pump_noise.spice, "run", runner)
    with pytest.raises(NoiseError):
        pump_noise.pump_noise(fake_bench(tmp_path), 11, 0.5, noise.FREQUENCY)


def test_pump_noise_refuses_a_level_outside_vdd(tmp_path):
    with pytest.raises(MeasureError):
        pump_noise.pump_noise(fake_bench(tmp_path), 11, 1.5, noise.FREQUENCY)


# Figures

def test_filter_thermal_limits():
    r1, c1, temperature = 8e3, 15e-12, 300.0
    white = 4 * noise.BOLTZMANN * temperature / r1
    zero = 1 / (2 * math.pi * r1 * c1)
    assert pump_noise.filter_thermal(1e12, r1, c1, temperature) == pytest.approx(white, rel=1e-6)
    assert pump_noise.filter_thermal(zero, r1, c1, temperature) == pytest.approx(white / 2)
    assert pump_noise.filter_thermal(zero / 100, r1, c1, temperature) == pytest.approx(
        white * 1e-4, rel=1e-3)


def test_filter_thermal_refuses_zero_resistance():
    with pytest.raises(MeasureError):
        pump_noise.filter_thermal(1e6, 0.0, 15e-12, 300.0)


def test_flicker_corner_of_an_exact_spectrum():
    frequency = noise.FREQUENCY
    spectrum = 4e-18 / frequency + 8e-23
    assert pump_noise.flicker_corner(frequency, spectrum) == pytest.approx(50e3, rel=1e-6)


def test_flicker_corner_needs_flicker():
    frequency = noise.FREQUENCY
    with pytest.raises(MeasureError):
        pump_noise.flicker_corner(frequency, 1e-22 * frequency / 1e6)


def test_at_frequency_interpolates_in_logs():
    frequency = np.array([1e3, 1e5])
    assert pump_noise.at_frequency(frequency, [1e-20, 1e-24], 1e4) == pytest.approx(1e-22)
    with pytest.raises(MeasureError):
        pump_noise.at_frequency(frequency, [1e-20, 1e-24], 1e6)


def test_run_temperature():
    assert pump_noise.run_temperature(SPARSE * 2) == pytest.approx(298.15)
    with pytest.raises(MeasureError):
        pump_noise.run_temperature("Doing analysis at TEMP = 25.0\nDoing analysis at TEMP = 27.0\n")
    with pytest.raises(MeasureError):
        pump_noise.run_temperature("")
