import math
import pathlib

import numpy as np
import pytest

import loop
import noise

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# Integration

def test_flat_spectrum_integrates_to_its_height_times_the_band():
    frequency = noise.FREQUENCY
    total = noise.integrate(frequency, np.full(frequency.size, 3e-12))
    assert total == pytest.approx(3e-12 * (125e6 - 10e3), rel=0.01)


def test_one_pole_spectrum_integrates_to_its_arctangent():
    frequency = noise.FREQUENCY
    pole = 2e6
    spectrum = 1e-10 / (1 + (frequency / pole) ** 2)
    expected = 1e-10 * pole * (math.atan(125e6 / pole) - math.atan(10e3 / pole))
    assert noise.integrate(frequency, spectrum) == pytest.approx(expected, rel=0.01)


def test_flat_phase_noise_gives_the_known_jitter():
    frequency = noise.FREQUENCY
    carrier = 5e9
    jitter = 1e-12
    height = (2 * math.pi * carrier * jitter) ** 2 / (125e6 - 10e3)
    spectrum = np.full(frequency.size, height)
    assert noise.jitter(frequency, spectrum, carrier) == pytest.approx(jitter, rel=0.01)


def test_a_spectrum_short_of_the_band_fails():
    frequency = np.logspace(5, 8.1, 30)
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, np.ones(frequency.size))


def test_a_negative_density_fails():
    frequency = noise.FREQUENCY
    spectrum = np.ones(frequency.size)
    spectrum[3] = -1
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, spectrum)


# Tables

def test_a_noise_table_reads():
    frequency, columns = noise.read_noise(CASES / "noise_good.dat", ["onoise_spectrum"])
    assert frequency.size == 7
    assert columns["onoise_spectrum"][0] == pytest.approx(4e-24)


def test_a_missing_noise_table_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_noise(tmp_path / "absent.dat")


@pytest.mark.parametrize("case", ["noise_garbled.dat", "noise_cut.dat", "noise_unparsed.dat"])
def test_a_garbled_noise_table_fails(case):
    with pytest.raises(noise.NoiseError):
        noise.read_noise(CASES / case, ["onoise_spectrum"])


def test_a_missing_column_fails():
    with pytest.raises(noise.NoiseError):
        noise.read_noise(CASES / "noise_good.dat", ["inoise_spectrum"])


def test_resampling_keeps_a_power_law():
    frequency, columns = noise.read_noise(CASES / "noise_good.dat")
    grid = np.array([2e3, 2e4])
    values = noise.resample(frequency, columns["onoise_spectrum"], grid)
    assert values == pytest.approx(4e-24 * 1e3 / grid, rel=1e-9)


def test_resampling_outside_the_table_fails():
    frequency, columns = noise.read_noise(CASES / "noise_good.dat")
    with pytest.raises(noise.NoiseError):
        noise.resample(frequency, columns["onoise_spectrum"], np.array([10, 1e4]))


# Budget

def parts():
    return {"icp": 36e-6, "kvco": 2.5e9, "ratio": 20, "r": 8e3, "c1": 15e-12, "c2": 0.5e-12,
            "delay": 2e-9}


def test_resistor_current_reaches_4kt_over_r_above_the_zero():
    value = noise.resistor_current(np.array([1e9]), 8e3, 15e-12, 300.0)
    assert value[0] == pytest.approx(4 * noise.BOLTZMANN * 300 / 8e3, rel=1e-3)


def test_budget_adds_its_sources():
    frequency = noise.FREQUENCY
    flat = np.full(frequency.size, 1e-24)
    result = noise.budget(
        frequency, parts(),
        ring={"white": 1e-4 / frequency ** 2, "flicker": 1e3 / frequency ** 3},
        pump={"on": 2 * flat, "idle": flat, "duty": 0.02},
        divider={"sigma": 0.1e-12}, buffer={"sigma": 0.05e-12}, temperature=300.0)
    jitter = result["jitter"]
    parts_squared = sum(value ** 2 for name, value in jitter.items() if name != "total")
    assert jitter["total"] == pytest.approx(math.sqrt(parts_squared), rel=1e-6)
    assert set(result["sources"]) == {"ring", "filter resistor", "pump and bias",
                                      "dividers and PFD", "buffer"}


def test_the_loop_removes_ring_noise_inside_its_bandwidth():
    frequency = noise.FREQUENCY
    gain = loop.open_loop(frequency, **parts())
    shaped = noise.error_transfer(gain)
    assert shaped[0] < 1e-4
    assert shaped[-1] == pytest.approx(1, abs=0.05)


def test_supply_phase_against_a_hand_value():
    # 8e-15 V^2/Hz through 3 GHz/V is 7.2e-8 rad^2/Hz at 1 MHz, and |1/(2 + j)|^2 leaves a fifth
    open_gain = np.array([1 + 1j])
    value = noise.supply_phase(np.array([1e6]), 8e-15, 3e9, open_gain)
    assert value[0] == pytest.approx(1.44e-8, rel=1e-9)
    assert noise.supply_phase(np.array([1e6]), 8e-15, -3e9, open_gain)[0] == pytest.approx(
        value[0], rel=1e-9)
    assert noise.supply_phase(np.array([2e6]), 8e-15, 3e9, open_gain)[0] == pytest.approx(
        value[0] / 4, rel=1e-9)


def test_white_density_spreads_the_rms_over_the_band():
    assert noise.white_density(1e-3, 125e6) == pytest.approx(8e-15, rel=1e-12)
    assert noise.white_density(2e-3, 125e6) == pytest.approx(32e-15, rel=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.white_density(1e-3, 0.0)
    with pytest.raises(noise.NoiseError):
        noise.white_density(float("nan"), 125e6)


def test_buffer_noise_in_the_band_is_its_share_of_the_carrier():
    carrier = 5e9
    sigma = 0.2e-12
    frequency = noise.FREQUENCY
    spectrum = noise.timing_phase(sigma, carrier, carrier, np.ones(frequency.size))
    expected = sigma * math.sqrt(2 * (125e6 - 10e3) / carrier)
    assert noise.jitter(frequency, spectrum, carrier) == pytest.approx(expected, rel=0.01)


def test_gate_sigma_is_kt_over_c_over_the_slew():
    sigma = noise.gate_sigma(1e-15, 10e-12, 0.7, 300.0, excess=1.0)
    expected = math.sqrt(noise.BOLTZMANN * 300 / 1e-15) / (0.56 / 10e-12)
    assert sigma == pytest.approx(expected, rel=1e-9)


# Timing-error sequences

def test_white_timing_sequence_gives_its_rms_over_the_whole_band():
    print("sequence_jitter: 1 ps rms white, flat transfer")
    values = np.random.default_rng(5).normal(0, 1e-12, 1 << 14)
    flat = lambda frequency: np.ones_like(frequency)  # noqa: E731
    assert noise.sequence_jitter(values, 250e6, flat) == pytest.approx(1e-12, rel=0.03)


def test_a_tone_gives_its_rms_and_the_loop_takes_out_a_fast_one():
    print("sequence_jitter: 1 ps tones at 1 MHz and 100 MHz through the nominal loop")
    count = 1 << 14
    times = np.arange(count) / 250e6
    parts = loop.nominal_loop()
    closed = lambda frequency: noise.input_transfer(loop.open_loop(frequency, **parts))  # noqa: E731
    slow = 1e-12 * np.sin(2 * math.pi * 1e6 * times)
    fast = 1e-12 * np.sin(2 * math.pi * 100e6 * times)
    gain = float(np.sqrt(closed(np.array([1e6]))[0]))
    assert noise.sequence_jitter(slow, 250e6, closed) == pytest.approx(
        gain * 1e-12 / math.sqrt(2), rel=0.03)
    assert noise.sequence_jitter(fast, 250e6, closed) < 0.05e-12


def test_a_line_of_a_periodic_sequence_gives_its_level():
    print("line_spurs: a 0.2 ps line at fref/64 on a 5 GHz carrier")
    count = 1 << 12
    values = 0.2e-12 * np.cos(2 * math.pi * np.arange(count) / 64)
    flat = lambda frequency: np.ones_like(frequency)  # noqa: E731
    frequency, level = noise.line_spurs(values, 250e6, 5e9, flat)
    index = int(np.argmax(level))
    assert frequency[index] == pytest.approx(250e6 / 64)
    assert level[index] == pytest.approx(20 * math.log10(math.pi * 5e9 * 0.2e-12), abs=0.01)


def test_a_short_or_broken_sequence_fails():
    with pytest.raises(noise.NoiseError):
        noise.sequence_jitter(np.zeros(8), 250e6, lambda frequency: frequency)
    with pytest.raises(noise.NoiseError):
        noise.sequence_density(np.array([0.0] * 20 + [float("nan")]), 250e6)
