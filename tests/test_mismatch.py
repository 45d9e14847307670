"""Fixed-seed mismatch helpers"""

import math

import numpy as np
import pytest

import mismatch
import spice
from measure import MeasureError

NETLIST = """* cells
.subckt div2_cml clkp clkn qp qn vdd vss
R1 vdd mp {6k*rscale}
Nms1 mn qn ms vss nmos_lvt nfin=4
Nmh1 mn mp mh vss nmos_lvt nfin=16
.ends div2_cml
.subckt other a b
Nx a b b b nmos_lvt nfin=1
.ends other
.subckt cml2cmos inp inn out vdd vss
Np1 ap gp vdd vdd pmos_lvt nfin=1
.ends cml2cmos
"""


def shifts(text):
    return {line.split()[0]: float(line.split("delvtrand=")[1])
            for line in text.splitlines() if "delvtrand=" in line}


def test_mismatch_reaches_every_transistor_of_the_named_cells_only():
    text = mismatch.with_mismatch(NETLIST, ("div2_cml", "cml2cmos"), 0.015, 1)
    assert set(shifts(text)) == {"Nms1", "Nmh1", "Np1"}
    assert "R1 vdd mp {6k*rscale}\n" in text


def test_mismatch_sigma_falls_with_the_root_of_fin_count():
    wide, narrow = [], []
    for seed in range(400):
        values = shifts(mismatch.with_mismatch(NETLIST, ("div2_cml", "cml2cmos"), 0.015, seed))
        wide.append(values["Nmh1"])
        narrow.append(values["Np1"])
    assert np.std(narrow) == pytest.approx(0.015, rel=0.1)
    assert np.std(wide) == pytest.approx(0.015 / 4, rel=0.1)


def test_mismatch_is_fixed_by_the_seed():
    first = mismatch.with_mismatch(NETLIST, ("div2_cml",), 0.015, 7)
    assert first == mismatch.with_mismatch(NETLIST, ("div2_cml",), 0.015, 7)
    assert first != mismatch.with_mismatch(NETLIST, ("div2_cml",), 0.015, 8)


def test_mismatch_refuses_a_missing_cell_or_fin_count():
    with pytest.raises(MeasureError):
        mismatch.with_mismatch(NETLIST, ("div2_cml", "ring_vco"), 0.015, 1)
    garbled = NETLIST.replace("nfin=4", "")
    with pytest.raises(MeasureError):
        mismatch.with_mismatch(garbled, ("div2_cml",), 0.015, 1)


def test_extremes_in_either_order():
    assert mismatch.extremes([49.2, 50.9, 50.1]) == (49.2, 50.9)
    assert mismatch.extremes([50.9, 49.2]) == (49.2, 50.9)
    with pytest.raises(MeasureError):
        mismatch.extremes([])
    with pytest.raises(MeasureError):
        mismatch.extremes([50.0, math.inf])


def test_seed_folder_holds_its_own_corner_and_settings(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    folder = mismatch.seed_folder(tmp_path, "/kit/header.spice", tmp_path / "cells_seed03.spice", 3)
    assert folder.name == "seed03"
    assert (folder / ".spiceinit").read_text() == "set num_threads=1\n"
    corner = (folder / spice.CORNER_FILE).read_text()
    assert ".include /kit/header.spice\n" in corner
    assert f".include {tmp_path / 'cells_seed03.spice'}\n" in corner
