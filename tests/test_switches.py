# ==============================================================================
# test_switches.py  Worst Ron C of a transmission-gate table
# ==============================================================================
from pathlib import Path

import pytest

from crossboost import switches

CASES = Path(__file__).parent / "cases"


def test_known_table_gives_its_worst_ron_c():
    levels, columns = switches.read_table(CASES / "switch_ron_small.txt")
    assert levels == [0.5, 0.6, 0.7, 0.8, 0.9]
    # 2 kohm at 0.7 V into 1 pF is 2 ns
    assert switches.worst_ron_c(levels, columns["input"], 1.0) == pytest.approx((0.7, 2.0))
    # 5 kohm at 0.8 V into 0.5 pF is 2.5 ns
    assert switches.worst_ron_c(levels, columns["summing"], 0.5) == pytest.approx((0.8, 2.5))


def test_worst_is_found_in_either_order():
    levels = [0.5, 0.6, 0.7]
    assert switches.worst_ron_c(levels, [3000.0, 1000.0, 2000.0], 1.0) == pytest.approx((0.5, 3.0))
    assert switches.worst_ron_c(levels, [2000.0, 1000.0, 3000.0], 1.0) == pytest.approx((0.7, 3.0))


def test_range_leaves_out_other_levels():
    levels, columns = switches.read_table(CASES / "switch_ron_small.txt")
    assert switches.worst_ron_c(levels, columns["input"], 1.0, 0.8, 0.9) == pytest.approx((0.8, 1.5))
    assert switches.spread_ron_c(levels, columns["input"], 1.0, 0.5, 0.7) == pytest.approx(1.9)


def test_garbled_table_fails():
    with pytest.raises(switches.SwitchTableError):
        switches.read_table(CASES / "switch_ron_garbled.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(switches.SwitchTableError):
        switches.read_table(tmp_path / "ron.txt")


def test_negative_resistance_fails(tmp_path):
    path = tmp_path / "ron.txt"
    path.write_text("v-sweep ron_input\n0.5 100\n0.6 -250\n")
    with pytest.raises(switches.SwitchTableError):
        switches.read_table(path)
