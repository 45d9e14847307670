#!/usr/bin/env python3
"""Linear loop model: bandwidth and phase margin against loop-gain error."""

import argparse
import math

import numpy as np

FREF = 250e6
VDD = 0.7
WINDOW_VOLTS = 0.28 * VDD


class LoopError(Exception):
    """The loop's response has no crossing where one is needed."""


def nominal_loop():
    """Plan values: pump code 11, the filter, s = 12% over the window."""
    return {"icp": 36e-6, "r": 8e3, "c1": 15e-12, "c2": 0.5e-12, "span": 0.12,
            "ratio": 20, "delay": 0.5 / FREF}


def open_loop(frequency, gain=1.0, icp=36e-6, r=8e3, c1=15e-12, c2=0.5e-12, span=0.12,
              ratio=20, delay=0.5 / FREF, kvco=None):
    """Open-loop phase gain L(j 2 pi f).

    L = gain Icp/(2 pi) Z(s) 2 pi Kvco/(s N) exp(-s delay), with
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2/(C1 + C2))).
    Without a measured Kvco (Hz/V) it is s_span N fref / (0.28 vdd), so Kvco/N does not
    depend on N.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    if kvco is None:
        kvco = span * ratio * FREF / WINDOW_VOLTS
    if not (kvco > 0 and icp > 0 and ratio > 0):
        raise LoopError("loop gain and filter parts must be positive")
    impedance = filter_impedance(frequency, r, c1, c2)
    return gain * icp / (2 * np.pi) * impedance * 2 * np.pi * kvco / (s * ratio) * np.exp(-s * delay)


def filter_impedance(frequency, r=8e3, c1=15e-12, c2=0.5e-12):
    """Z(j 2 pi f) of the filter seen from vctrl."""
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise LoopError("filter parts must be positive")
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    series = r * c1 * c2 / (c1 + c2)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * series))


def closed_loop(frequency, **loop):
    """Reference-to-output phase transfer, normalised to N."""
    gain = open_loop(frequency, **loop)
    return gain / (1 + gain)


def bandwidth(**loop):
    """-3 dB frequency of the closed loop."""
    frequency = np.logspace(4, 9, 40001)
    magnitude = np.abs(closed_loop(frequency, **loop))
    above = np.nonzero(magnitude >= 1 / math.sqrt(2))[0]
    if above.size == 0 or above[-1] == frequency.size - 1:
        raise LoopError("no -3 dB crossing between 10 kHz and 1 GHz")
    index = above[-1]
    # interpolate in log frequency
    low, high = magnitude[index], magnitude[index + 1]
    share = (low - 1 / math.sqrt(2)) / (low - high)
    return float(frequency[index] * (frequency[index + 1] / frequency[index]) ** share)


def phase_margin(**loop):
    """Phase margin at the open-loop unity-gain crossing, in degrees."""
    frequency = np.logspace(4, 9, 40001)
    gain = open_loop(frequency, **loop)
    crossing = np.nonzero(np.abs(gain) < 1)[0]
    if crossing.size == 0 or crossing[0] == 0:
        raise LoopError("no unity-gain crossing between 10 kHz and 1 GHz")
    phase = np.unwrap(np.angle(gain))
    return float(180 + np.degrees(phase[crossing[0]]))


def gain_window(low_limit=8e6, high_limit=15e6, **loop):
    """Loop-gain errors at which the bandwidth meets its two limits."""
    def solve(limit):
        low, high = 0.2, 5.0
        for _ in range(60):
            middle = math.sqrt(low * high)
            if bandwidth(gain=middle, **loop) < limit:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)
    return solve(low_limit), solve(high_limit)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stack", type=float, default=1.27, help="worst gain error each way")
    args = parser.parse_args()
    loop = nominal_loop()

    print("| gain | bandwidth MHz | phase margin deg |")
    print("|---|---|---|")
    for gain in (1 / args.stack, 0.70, 1.0, 1.20, args.stack):
        print(f"| {gain:.3f} | {bandwidth(gain=gain, **loop) / 1e6:.2f} | "
              f"{phase_margin(gain=gain, **loop):.1f} |")
    low, high = gain_window(**loop)
    print(f"bandwidth 8 to 15 MHz holds for gain {low:.3f} to {high:.3f} of nominal")


if __name__ == "__main__":
    main()
