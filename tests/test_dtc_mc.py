"""Converter mismatch bench measurements"""

import math

import pytest

import dtc_mc
import mismatch
import spice
from measure import MeasureError

PERIOD = dtc_mc.PERIOD


def test_skew_is_sel_1_less_sel_0_less_a_period():
    print("skew arithmetic")
    assert dtc_mc.skew([1.0e-9, 1.0e-9 + PERIOD + 0.3e-12]) == pytest.approx(0.3e-12, abs=1e-18)
    assert dtc_mc.skew([1.0e-9, 1.0e-9 + PERIOD - 0.8e-12]) == pytest.approx(-0.8e-12, abs=1e-18)


def test_skew_refuses_a_swapped_or_garbled_pair():
    print("skew from bad delays")
    with pytest.raises(MeasureError):
        dtc_mc.skew([1.0e-9 + PERIOD, 1.0e-9])
    with pytest.raises(MeasureError):
        dtc_mc.skew([1.0e-9, math.nan])
    with pytest.raises(MeasureError):
        dtc_mc.skew([1.0e-9])


def test_worst_keeps_the_sign_in_both_orders():
    print("worst seed")
    assert dtc_mc.worst([0.3e-12, -0.8e-12, 0.5e-12]) == (1, -0.8e-12)
    assert dtc_mc.worst([0.5e-12, 0.3e-12, -0.8e-12]) == (2, -0.8e-12)
    assert dtc_mc.worst([-0.4e-12, 0.9e-12]) == (1, 0.9e-12)
    assert dtc_mc.worst([0.9e-12, -0.4e-12]) == (0, 0.9e-12)
    with pytest.raises(MeasureError):
        dtc_mc.worst([])
    with pytest.raises(MeasureError):
        dtc_mc.worst([0.1e-12, math.nan])


def test_spread_is_the_sample_deviation():
    print("spread over seeds")
    assert dtc_mc.spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(MeasureError):
        dtc_mc.spread([1.0])
    with pytest.raises(MeasureError):
        dtc_mc.spread([1.0, math.inf])


def test_gain_error_is_the_skew_over_the_step():
    print("gain error")
    assert dtc_mc.gain_error_pct(0.8e-12) == pytest.approx(0.2)
    assert dtc_mc.gain_error_pct(-0.8e-12) == pytest.approx(0.2)
    assert dtc_mc.gain_error_pct(0.8e-12, 804e-12) == pytest.approx(100 * 0.8 / 804)
    with pytest.raises(MeasureError):
        dtc_mc.gain_error_pct(math.nan)


CELLS = """* cells
.subckt dtc_core in clk out vdd vss
Nck_p ck clk vdd vdd pmos_lvt nfin=2
.ends dtc_core
.subckt dtc in clk out vdd vss
Nlck_n lck load vss vss nmos_lvt nfin=4
Xcore in clk out vdd vss dtc_core
.ends dtc
.subckt bbpd ref fb_dtc vdd vss
Na a d vdd vdd pmos_lvt nfin=1
.ends bbpd
"""


def test_mismatch_reaches_both_converter_cells_and_not_the_detector():
    print("mismatch on the converter's cells")
    text = mismatch.with_mismatch(CELLS, dtc_mc.MISMATCH_CELLS, 0.015, 1)
    shifted = {line.split()[0] for line in text.splitlines() if "delvtrand=" in line}
    assert shifted == {"Nck_p", "Nlck_n"}


def test_bench_without_a_netlist_fails(tmp_path, monkeypatch):
    print("bench without its netlist")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VT_SIGMA_1FIN", "0.015")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(spice.SimulationError):
        dtc_mc.main()
