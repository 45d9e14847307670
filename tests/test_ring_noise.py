"""Ring phase noise estimate."""

import math
import pathlib

import numpy as np
import pytest

import ring_noise
import spice
from measure import MeasureError
from noise import NoiseError
from spice import SimulationError

CASES = pathlib.Path(__file__).parent / "cases"
PERIOD = 200e-12
CHARGE = 1e-15


# ISF from edge times

def synthetic_edges(kicks, steps, drift, stop, offsets):
    """Edge series of a ring whose edges move by steps[k] from kick k on and whose period
    creeps by drift a cycle from the first kick."""
    first = kicks[0][1]
    series = []
    for offset in offsets:
        edges = offset + PERIOD * np.arange(int(stop / PERIOD) + 2)
        moved = edges.copy()
        for (_, time, _, _), step in zip(kicks, steps):
            moved[edges > time] += step
        moved[edges > first] += drift * (edges[edges > first] - first) / PERIOD
        series.append(moved[moved < stop])
    return series


def test_isf_samples_recover_known_phase_steps():
    print("ISF from synthetic edges with a period drift")
    offsets = 3e-12 + PERIOD * np.arange(12) / 12
    plan = [("a1", np.linspace(0.05, 0.95, 7)), ("outp", [0.3, 0.8]), ("vgnd", [0.5]),
            ("vdl", [0.5])]
    kicks = ring_noise.kick_schedule(6 * PERIOD, offsets[0], PERIOD, plan, 1.2e-9)
    stop = kicks[-1][1] + 1.2e-9 + 5 * PERIOD
    wanted = np.array([((time + 0.5 * ring_noise.KICK_WIDTH - offsets[0]) / PERIOD) % 1
                       for _, time, _, _ in kicks])
    h = 40e12 * np.sin(2 * np.pi * wanted) + 3e12
    steps = -h * np.array([kick[2] for kick in kicks]) * PERIOD / (2 * math.pi)
    series = synthetic_edges(kicks, steps, -4e-15, stop, offsets)

    period, drift, isf = ring_noise.isf_samples(series, kicks, 0.5 * PERIOD, 0, stop)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert drift == pytest.approx(-4e-15, rel=1e-6)
    found = np.concatenate([isf[group][1] for group, _ in plan])
    assert found == pytest.approx(h, rel=1e-4)
    # a kick's phase is taken against the edges as the earlier kicks left them, and to within
    # the creep of the period, a fraction of a ps
    phases = np.concatenate([isf[group][0] for group, _ in plan])
    wanted = wanted - np.concatenate([[0.0], np.cumsum(steps)[:-1]]) / PERIOD
    assert np.max(np.abs((phases - wanted + 0.5) % 1 - 0.5)) < 2e-3


def test_isf_samples_refuse_an_empty_window():
    offsets = PERIOD * np.arange(12) / 12
    kicks = [("a1", 5 * PERIOD, CHARGE, 0.5 * PERIOD), ("a1", 5.8 * PERIOD, CHARGE, 0.5 * PERIOD)]
    series = synthetic_edges(kicks, [0.0, 0.0], 0.0, 12 * PERIOD, offsets)
    with pytest.raises(MeasureError):
        ring_noise.isf_samples(series, kicks, 0.0, 0, 12 * PERIOD)


def test_kick_schedule_keeps_every_window_clear():
    print("kick schedule: settle and window before the next kick")
    plan = [("a1", ring_noise.kick_phases(np.sin(np.linspace(0, 2 * np.pi, 400,
                                                             endpoint=False)), 12)),
            ("vdl", [0.5])]
    kicks = ring_noise.kick_schedule(1e-9, 0.1e-9, PERIOD, plan, 1.2e-9)
    times = np.array([kick[1] for kick in kicks])
    settles = np.array([kick[3] for kick in kicks])
    gaps = np.diff(times) - settles[:-1] - ring_noise.KICK_WIDTH
    assert len(kicks) == 13
    assert np.all(gaps >= ring_noise.WINDOW_CYCLES * PERIOD - 1e-18)
    assert np.all(gaps < (ring_noise.WINDOW_CYCLES + 1) * PERIOD)
    phases = ((times[:-1] - 0.1e-9) / PERIOD) % 1
    assert np.sort(phases) == pytest.approx(np.sort(plan[0][1]), abs=1e-9)


def test_kick_phases_crowd_where_the_node_slews():
    phase = np.arange(400) / 400
    values = 0.35 + 0.35 * np.tanh(10 * np.sin(2 * np.pi * phase))
    phases = ring_noise.kick_phases(values, 16)
    assert phases.size == 16 and np.all((phases >= 0) & (phases < 1))
    # the edges at 0 and 0.5 hold more than the even share of kicks
    near = np.minimum.reduce([np.abs((phases - centre + 0.5) % 1 - 0.5) for centre in (0, 0.5)])
    assert np.sum(near < 0.1) > 16 * 0.4
    with pytest.raises(MeasureError):
        ring_noise.kick_phases(np.full(400, 0.3), 16)


# Phase noise from the ISF and the sources

def test_phase_noise_matches_a_hand_calculation():
    print("phase noise of a triangle ISF against the closed form")
    frequency = np.array([1e4, 1e6, 1e8])
    a = 30e12
    white_level = 4e-23
    flicker_level = 2e-17
    # h is a triangle from +a at 0.25 to -a at 0.75; device 1's flicker is even over the
    # cycle and device 2's falls linearly from 0.25 to nothing at 0.75
    isf_phases = [0.25, 0.75]
    h = [a, -a]
    flicker = np.zeros((2, 2, frequency.size))
    flicker[:, 0, :] = flicker_level / frequency
    flicker[0, 1, :] = flicker_level / frequency
    white, flick = ring_noise.phase_noise(isf_phases, h, [0.25, 0.75],
                                          [white_level, white_level], flicker, frequency)

    # mean of h^2 is a^2/3, mean of h times device 2's amplitude is a s/6
    omega = 2 * math.pi * frequency
    assert white == pytest.approx(a ** 2 * white_level / 3 / omega ** 2, rel=1e-4)
    assert flick == pytest.approx((a / 6) ** 2 * flicker_level / frequency / omega ** 2,
                                  rel=1e-4)


def test_phase_noise_of_a_flat_isf_is_the_mean_source():
    frequency = np.array([1e5, 1e7])
    flicker = np.stack([np.full((1, 2), 1e-16), np.full((1, 2), 3e-16)])
    white, flick = ring_noise.phase_noise([0.1], [5e12], [0.0, 0.5], [1e-23, 3e-23], flicker,
                                          frequency)
    omega = 2 * math.pi * frequency
    assert white == pytest.approx(25e24 * 2e-23 / omega ** 2, rel=1e-9)
    amplitude = 0.5 * (math.sqrt(1e-16) + math.sqrt(3e-16))
    assert flick == pytest.approx((5e12 * amplitude) ** 2 / omega ** 2, rel=1e-6)


# Netlist and noise tables

NETLIST = """.subckt other a b
Nx a b 0 0 nmos_lvt nfin=1
.ends other
.subckt ring_vco vctrl outp outn vdd vss
Npa0 a1 outp vdd vdd pmos_lvt nfin=12
Nna0 a1 outp vgnd vss nmos_lvt nfin=12
Nxpb1 a1 b1 vdl vdd pmos_lvt nfin=18
Non vgnd vdd vss vss nmos_lvt nfin=48
Ca1 a1 vss 5f
.ends ring_vco
"""


def test_group_devices_take_drains_and_sources_only():
    devices = ring_noise.ring_devices(NETLIST)
    assert sorted(devices) == ["nna0", "non", "npa0", "nxpb1"]
    assert ring_noise.group_devices(devices, "a1") == ["nna0", "npa0", "nxpb1"]
    assert ring_noise.group_devices(devices, "vgnd") == ["nna0", "non"]
    assert ring_noise.group_devices(devices, "vdl") == ["nxpb1"]
    with pytest.raises(MeasureError):
        ring_noise.group_devices(devices, "outp")
    with pytest.raises(MeasureError):
        ring_noise.ring_devices(".subckt ring_vco a b\n.ends ring_vco\n")


def test_read_spectra_splits_white_from_flicker():
    print("white and flicker split of a .noise table")
    frequency = np.logspace(4, 8, 9)
    total, white, flicker = ring_noise.read_spectra(
        CASES / "ring_noise_spectrum.dat", ["nna0", "npa0"], frequency)
    # the table holds a white floor of 4e-23 A^2/Hz and flicker of 1e-15/f and 4e-15/f
    assert white == pytest.approx(4e-23, rel=1e-3)
    assert flicker[0] == pytest.approx(1e-15 / frequency, rel=1e-3)
    assert flicker[1] == pytest.approx(4e-15 / frequency, rel=1e-3)
    assert total == pytest.approx(4e-23 + 5e-15 / frequency, rel=1e-3)


def test_read_spectra_refuses_a_missing_column_and_a_missing_file():
    with pytest.raises(NoiseError):
        ring_noise.read_spectra(CASES / "ring_noise_spectrum.dat", ["nna0", "nxpb1"],
                                np.logspace(4, 8, 9))
    with pytest.raises(NoiseError):
        ring_noise.read_spectra(CASES / "ring_noise_absent.dat", ["nna0"], np.logspace(4, 8, 9))


# Decks

def test_noise_points_list_each_run_in_nines():
    voltages = {node: 0.01 * index for index, node in enumerate(ring_noise.NODE_NAMES)}
    runs = [("tag_a100", voltages, ("a1",)), ("tag_outp00", voltages, ("outp",)),
            ("tag_supply00", voltages, ("vgnd", "vdl"))]
    fields = ring_noise.noise_points(runs).split()
    assert fields[:3] == ["compose", "points", "values"]
    assert len(fields[3:]) == 27
    assert fields[3::9] == ["0", "1", "2"]
    assert fields[4:12] == ["0", "0.01", "0.02", "0.03", "0.04", "0.05", "0.06", "0.07"]


def test_noise_deck_writes_each_group_and_checks_its_devices():
    print("noise deck vectors against the sensed devices")
    deck = spice.Deck("ring_noise_noise")
    members = {}
    for group in ring_noise.GROUPS:
        line = next(line for line in deck.lines
                    if line.startswith("wrdata ") and line.split()[1].endswith(f"_{group}.dat"))
        members[group] = [name[len("onoise_n.xring."):-len("_1overf")] for name in line.split()[3:]]
    ring_noise.check_sensed_devices(deck, members)
    members["a1"] = members["a1"][:-1]
    with pytest.raises(SimulationError):
        ring_noise.check_sensed_devices(deck, members)


def test_kick_sources_go_over_the_deck():
    kicks = [(group, 1e-9 * (index + 1), ring_noise.CHARGE[group], 0.0)
             for index, group in enumerate(ring_noise.GROUPS)]
    text = ring_noise.set_kicks(spice.Deck("ring_noise_kick"), kicks).text()
    assert "ikick_vdl 0 xring.vdl pwl(0 0 4e-09 0 4.001e-09 0.002 4.002e-09 0)\n" in text
    with pytest.raises(MeasureError):
        ring_noise.set_kicks(spice.Deck("ring_noise_kick"), kicks[:3])
