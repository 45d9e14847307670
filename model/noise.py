#!/usr/bin/env python3
"""Noise budget of the loop."""

import math
import pathlib

import numpy as np

FREF = 250e6
BOLTZMANN = 1.380649e-23
# integration band of the jitter row
BAND = (10e3, 125e6)
# ten points a decade, with the band's ends on the grid
FREQUENCY = np.unique(np.concatenate([
    np.logspace(4, 8, 41), [125e6]]))


class NoiseError(Exception):
    """A noise table is missing, garbled or does not cover the band."""


# Tables

def read_noise(path, names=None):
    """Frequency and spectra of a wrdata file of a .noise run, written with wr_singlescale and
    wr_vecnames; every column must be finite and not negative."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise NoiseError(f"{path}: {len(lines)} lines, a header and two rows needed")
    header = lines[0].split()
    if not header or header[0] != "frequency":
        raise NoiseError(f"{path}: the first column is not frequency")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise NoiseError(f"{path}, line {number}: unparsed ({line!r})") from error
        if len(values) != len(header):
            raise NoiseError(f"{path}, line {number}: {len(values)} fields, "
                             f"{len(header)} columns")
        rows.append(values)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: the frequencies do not rise")
    columns = {name: data[:, index] for index, name in enumerate(header) if index}
    for name in names or columns:
        if name not in columns:
            raise NoiseError(f"{path}: no column {name}")
        if np.any(columns[name] < 0):
            raise NoiseError(f"{path}: {name} is negative")
    return frequency, columns


def resample(frequency, spectrum, grid):
    """A spectrum on another grid, interpolated in log frequency and log density."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if grid.min() < frequency[0] * (1 - 1e-9) or grid.max() > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not {grid.min():g} to {grid.max():g} Hz")
    if np.any(spectrum <= 0):
        raise NoiseError("a spectrum to resample must be positive")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(spectrum)))


# Integration

def integrate(frequency, spectrum, band=BAND):
    """Integral of a one-sided density over the band.

    Between grid points the density is taken as a power law, which is exact for the
    1/f^n slopes of phase noise; a segment that touches zero is a trapezoid.
    """
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency.shape != spectrum.shape or frequency.size < 2:
        raise NoiseError("frequency and spectrum must be arrays of the same length")
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
        raise NoiseError("the spectrum holds a negative or non-finite value")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError("the frequencies do not rise")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the spectrum does not cover {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    f = frequency[inside]
    density = spectrum[inside]
    total = 0.0
    for index in range(f.size - 1):
        f1, f2 = f[index], f[index + 1]
        s1, s2 = density[index], density[index + 1]
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter(frequency, phase_noise, carrier, band=BAND):
    """rms jitter, s, of a carrier with one-sided phase noise S_theta (rad^2/Hz)."""
    return math.sqrt(integrate(frequency, phase_noise, band)) / (2 * math.pi * carrier)


# Transfers

def error_transfer(open_gain):
    """|1/(1 + L)|^2: noise entering at the oscillator."""
    return np.abs(1 / (1 + open_gain)) ** 2


def input_transfer(open_gain):
    """|L/(1 + L)|^2: timing noise at the phase detector, output over input."""
    return np.abs(open_gain / (1 + open_gain)) ** 2


def vctrl_phase(frequency, voltage_noise, kvco, open_gain):
    """Output phase noise from a voltage noise on vctrl with the loop open at the pump,
    S_theta = S_v (Kvco/f)^2 |1/(1 + L)|^2, with Kvco in Hz/V."""
    frequency = np.asarray(frequency, dtype=float)
    return voltage_noise * (kvco / frequency) ** 2 * error_transfer(open_gain)


def supply_phase(frequency, supply_noise, pushing, open_gain):
    """Output phase noise from a voltage noise on the ring's supply, which enters at the
    oscillator as vctrl's does, S_theta = S_vdd (Kvdd/f)^2 |1/(1 + L)|^2, with the pushing
    Kvdd in Hz/V."""
    frequency = np.asarray(frequency, dtype=float)
    return supply_noise * (pushing / frequency) ** 2 * error_transfer(open_gain)


def white_density(rms, bandwidth):
    """One-sided density, V^2/Hz, of a white noise of rms volts spread from 0 to bandwidth."""
    if not (rms >= 0 and bandwidth > 0):
        raise NoiseError(f"white noise of {rms!r} V rms over {bandwidth!r} Hz")
    return rms ** 2 / bandwidth


def timing_phase(sigma, rate, carrier, transfer):
    """Output phase noise from white timing noise of sigma (s rms) on edges at rate (Hz),
    a one-sided density 2 sigma^2/rate in s^2/Hz, scaled to radians of the carrier and
    shaped by the power transfer given."""
    return (2 * math.pi * carrier) ** 2 * 2 * sigma ** 2 / rate * transfer


def resistor_current(frequency, resistance, capacitance, temperature):
    """Short-circuit noise current into vctrl from the filter resistor's thermal noise,
    4kT/R |s R C1/(1 + s R C1)|^2."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return 4 * BOLTZMANN * temperature / resistance * np.abs(
        s * resistance * capacitance / (1 + s * resistance * capacitance)) ** 2


def gate_sigma(capacitance, rise, vdd, temperature, excess=2.0):
    """Timing noise of one gate, sqrt(excess kT/C) over the slew of its 10-90% edge."""
    slew = 0.8 * vdd / rise
    return math.sqrt(excess * BOLTZMANN * temperature / capacitance) / slew


# Budget

def budget(frequency, loop_parts, ring, pump, divider, buffer, temperature, reference=FREF):
    """Output phase noise by source, rad^2/Hz, and the rms jitter of each and of the sum.

    loop_parts holds open_loop()'s keyword arguments (icp, kvco, ratio, r, c1, c2, delay);
    ring holds the ring's free-running phase noise (white, flicker); pump the short-circuit
    currents into vctrl with UP and DN on and idle, and the share of a cycle both are on
    (duty); divider and buffer the timing noise per edge (sigma) of the fb path and of the
    output buffer.
    """
    import loop  # noqa: PLC0415

    frequency = np.asarray(frequency, dtype=float)
    carrier = loop_parts["ratio"] * reference
    open_gain = loop.open_loop(frequency, **loop_parts)
    impedance = np.abs(loop.filter_impedance(frequency, loop_parts["r"], loop_parts["c1"],
                                             loop_parts["c2"])) ** 2
    kvco = loop_parts["kvco"]

    # split the current into vctrl between the resistor and the pump with its bias
    duty = pump["duty"]
    current = duty * pump["on"] + (1 - duty) * pump["idle"]
    resistor = resistor_current(frequency, loop_parts["r"], loop_parts["c1"], temperature)
    pump_current = np.clip(current - resistor, 0, None)

    sources = {
        "ring": (ring["white"] + ring["flicker"]) * error_transfer(open_gain),
        "filter resistor": vctrl_phase(frequency, resistor * impedance, kvco, open_gain),
        "pump and bias": vctrl_phase(frequency, pump_current * impedance, kvco, open_gain),
        "dividers and PFD": timing_phase(divider["sigma"], reference, carrier,
                                         input_transfer(open_gain)),
        "buffer": timing_phase(buffer["sigma"], carrier, carrier, np.ones_like(frequency)),
    }
    total = sum(sources.values())
    result = {"frequency": frequency, "carrier": carrier, "sources": sources, "total": total,
              "jitter": {name: jitter(frequency, spectrum, carrier)
                         for name, spectrum in sources.items()}}
    result["jitter"]["total"] = jitter(frequency, total, carrier)
    return result


# Timing-error sequences at the phase detector

def sequence_density(errors, rate):
    """One-sided density (s^2/Hz) of a timing-error sequence sampled at rate, from a
    Hann-windowed periodogram of the sequence less its mean, without the zero bin."""
    values = np.asarray(errors, dtype=float)
    if values.ndim != 1 or values.size < 16 or not np.all(np.isfinite(values)):
        raise NoiseError("a timing sequence needs 16 or more finite values")
    window = np.hanning(values.size)
    spectrum = np.fft.rfft((values - values.mean()) * window)
    density = 2 * np.abs(spectrum) ** 2 / (rate * np.sum(window ** 2))
    if values.size % 2 == 0:
        density[-1] /= 2
    frequency = np.fft.rfftfreq(values.size, 1 / rate)
    return frequency[1:], density[1:]


def sequence_jitter(errors, rate, transfer, band=BAND):
    """rms output jitter, s, of a timing-error sequence at the phase detector, shaped by the
    power transfer (a function of frequency) and summed over the band's bins."""
    frequency, density = sequence_density(errors, rate)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if not inside.any():
        raise NoiseError("no bin of the sequence lies in the band")
    return math.sqrt(float(np.sum(density[inside] * transfer(frequency[inside])))
                     * rate / len(errors))


def line_spurs(errors, rate, carrier, transfer):
    """Offsets and levels (dBc) of the lines of a periodic timing-error sequence whose period
    divides its length, shaped by the power transfer and taken as phase of the carrier."""
    values = np.asarray(errors, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise NoiseError("a periodic timing sequence needs finite values")
    spectrum = np.abs(np.fft.rfft(values - values.mean())) / values.size
    amplitude = 2 * spectrum
    if values.size % 2 == 0:
        amplitude[-1] = spectrum[-1]
    frequency = np.fft.rfftfreq(values.size, 1 / rate)[1:]
    phase = 2 * math.pi * carrier * amplitude[1:] * np.sqrt(transfer(frequency))
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(phase / 2)
    return frequency, level
