# ===========================================================================
# test_bank_check.py   full-scale ratio of the proportional bank
# ===========================================================================
import math

import pytest

from benches import bank_check


def test_ratio_of_a_binary_bank_and_of_one_with_dead_upper_bits():
    working = {3: (0.23, 0.01), 15: (1.15, 0.02)}
    assert bank_check.full_scale_ratio(working) == pytest.approx(5.0)
    bank_check.verdict(5.0)
    dead = {3: (0.23, 0.01), 15: (0.23, 0.02)}
    assert bank_check.full_scale_ratio(dead) == pytest.approx(1.0)
    with pytest.raises(bank_check.CheckError):
        bank_check.verdict(1.0)


def test_verdict_in_both_directions():
    for ratio in (3.49, 6.51, 10.0, -5.0):
        with pytest.raises(bank_check.CheckError):
            bank_check.verdict(ratio)
    for ratio in (3.5, 4.9, 6.5):
        bank_check.verdict(ratio)


def test_missing_or_garbled_steps_fail():
    for steps in ({15: (1.15, 0.02)}, {3: (0.23, 0.01)}, {}, None,
                  {3: (math.nan, 0.01), 15: (1.15, 0.02)}, {3: ("x", 0.01), 15: (1.15, 0.02)},
                  {3: (0.0, 0.01), 15: (1.15, 0.02)}):
        with pytest.raises(bank_check.CheckError):
            bank_check.full_scale_ratio(steps)


def test_typical_corner_holds_the_kit_and_the_blocks(tmp_path):
    corner = bank_check.typical_corner(tmp_path)
    header = corner.header.read_text()
    assert "7nm_TT.pm" in header and ".temp 25" in header and ".param vdd=0.7" in header
    cells = corner.netlist.read_text()
    assert "bias.sp" in cells and "dco.sp" in cells
    assert corner.header.is_absolute() and (corner.vdd, corner.process) == (0.7, "tt")
