"""Staged carry and codes of the fractional logic against the accumulator's arithmetic."""

import math

import frac_stage


def test_staged_codes_follow_the_accumulator(tmp_path):
    print("frac_stage: M = 7, a = 0.3, LSB 1 ps, 40 cycles")
    fraction = 314573
    a = fraction / 2 ** 20
    gain = 4000.0 / (7 + a)
    stages = frac_stage.staged_codes(tmp_path, 7, fraction, 64000, 40)
    assert len(stages) == 40
    print("frac_stage: m is M - 1 from the release edge to the first falling edge")
    assert stages[0]["rise_m"] == 6 and stages[0]["m"] == 7
    for stage in stages[1:]:
        cycle = stage["cycle"]
        assert stage["ref_ps"] == 4000.0 * cycle
        assert stage["code_ps"] == 4000.0 * cycle + 2000.0
        assert stage["sel"] == 0 and stage["m"] == 7 and stage["rise_m"] == 7
        residue = (cycle * a) % 1.0
        assert abs(stage["code"] - (512 - gain / 2 + residue * gain)) <= 1.0
        carry = math.floor(cycle * a + 1e-9) - math.floor((cycle - 1) * a + 1e-9)
        assert stage["carry"] == carry
