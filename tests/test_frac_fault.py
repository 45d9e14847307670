"""The carry-late fault of the fractional logic and the check that catches it."""

import pathlib
import shutil
import subprocess

import pytest

import logic

ROOT = pathlib.Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "frac_carry_late.patch"


def patched_tree(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", tree / "rtl")
    result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tree,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return tree


def residue_run(folder, rtl):
    """The preset case at a = 1/3 + 2^-14, M = 8, with the given RTL files."""
    folder.mkdir(parents=True, exist_ok=True)
    logic.compile_bench(folder, "frac_logic_tb", [*logic.FRAC_TB, *rtl], "frac.vvp")
    figures = logic.simulate(folder, "frac.vvp", "preset",
                             ["+scenario=preset", "+m=8", f"+frac={logic.THIRD}", "+lsb=1.0",
                              f"+cycles={logic.RESIDUE_CYCLES}"])
    assert not isinstance(figures, logic.BenchError), figures
    return figures


def test_patch_says_it_is_a_deliberate_bug():
    print("fault: first line of the patch")
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_patch_applies_to_the_logic(tmp_path):
    print("fault: patch -p1 --dry-run on a copy of rtl/")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(PATCH)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "rtl/pll_frac.sv" in result.stdout


def test_residue_check_passes_clean_logic(tmp_path):
    print("fault: residue check on the clean logic")
    figures = residue_run(tmp_path / "clean", logic.RTL)
    assert logic.judge_residue()(figures, None, 16) == []


def test_residue_check_catches_a_late_carry(tmp_path):
    print("fault: residue check on the logic with the carry one cycle late")
    tree = patched_tree(tmp_path)
    rtl = [tree / "rtl" / path.name for path in logic.RTL]
    figures = residue_run(tmp_path / "late", rtl)
    reasons = logic.judge_residue()(figures, None, 16)
    assert any("codes against the ratio" in reason for reason in reasons)
    assert logic.number(figures, "residue_spread_codes") > 100
