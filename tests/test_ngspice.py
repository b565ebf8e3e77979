# ==============================================================================
# test_ngspice.py  Deck runner and table reader
# ==============================================================================
from pathlib import Path

import pytest

from crossboost import ngspice

CASES = Path(__file__).parent / "cases"

DIVIDER = """RC divider
V1 in 0 1.8
R1 in out 2k
R2 out 0 1k
C1 out 0 1p
.control
op
let vout = v(out)
print vout
.endc
.end
"""


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def test_table_with_known_answer():
    header, rows = ngspice.read_table(CASES / "table_small.txt", ("vout",))
    assert header == ["time", "vout", "iout"]
    assert rows == [[0.0, 0.0, 1e-3], [1e-9, 0.5, 5e-4], [2e-9, 0.75, 2.5e-4]]


def test_columns_by_name():
    named = ngspice.columns(CASES / "table_small.txt", ["IOUT", "time"])
    assert named == {"IOUT": [1e-3, 5e-4, 2.5e-4], "time": [0.0, 1e-9, 2e-9]}


def test_csv_table(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\n1, 2.5\n2,-3e-3\n")
    assert ngspice.columns(path, ["value"], delimiter=",") == {"value": [2.5, -3e-3]}


def test_garbled_row_fails():
    with pytest.raises(ngspice.TableError, match=r"table_garbled.txt:3: not a number"):
        ngspice.read_table(CASES / "table_garbled.txt")


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time vout\n0 0\n1e-9\n")
    with pytest.raises(ngspice.TableError, match="1 fields where the header has 2"):
        ngspice.read_table(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ngspice.TableError, match="no such table"):
        ngspice.read_table(tmp_path / "absent.txt")


def test_missing_column_fails():
    with pytest.raises(ngspice.TableError, match="header lacks vin"):
        ngspice.columns(CASES / "table_small.txt", ["vout", "vin"])


def test_table_without_header_fails(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text("0 0\n1e-9 0.5\n")
    with pytest.raises(ngspice.TableError, match="no header line"):
        ngspice.read_table(path)


def test_too_few_rows_fail():
    with pytest.raises(ngspice.TableError, match="3 rows, at least 4 needed"):
        ngspice.read_table(CASES / "table_small.txt", least_rows=4)


def test_infinite_value_fails(tmp_path):
    path = tmp_path / "inf.txt"
    path.write_text("time vout\n0 inf\n")
    with pytest.raises(ngspice.TableError, match="not finite"):
        ngspice.read_table(path)


# ------------------------------------------------------------------------------
# Logs and decks
# ------------------------------------------------------------------------------
def test_printed_figures_of_a_log():
    figures = ngspice.printed((CASES / "ngspice_figures.log").read_text())
    assert figures == {"gain_db": 96.25, "error_mv": 0.4, "pm_deg": 76.5, "skew_ns": -0.25}


def test_expand_inlines_the_include_and_drops_the_supplied_cell():
    text = ngspice.expand(CASES / "expand_top.spice", {"core"})
    lines = text.splitlines()
    assert lines[0] == "Deck for the include expansion tests"
    assert "* .include expand_cells.spice" in lines
    assert ".subckt inner A B" in lines and "R1 A B 1k" in lines
    assert "CORE" not in text and "+ C" not in text and "R1 A B 2k" not in text
    assert lines[-3:] == ["X1 in out inner", "X2 out 0 0 core", ".end"]


def test_expand_keeps_every_cell_when_none_is_supplied():
    text = ngspice.expand(CASES / "expand_top.spice")
    assert ".subckt CORE A B" in text and ".ends CORE" in text


def test_expand_of_a_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("title\n.include nowhere.spice\n.end\n")
    with pytest.raises(ngspice.SimulationError, match="nowhere.spice"):
        ngspice.expand(deck)


def test_bench_deck_puts_header_and_netlist_under_the_title(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text(".subckt core A B C\nR1 A B 3k\n.ends core\n")
    lines = ngspice.bench_deck(CASES / "expand_top.spice", header, netlist).splitlines()
    assert lines[:3] == ["Deck for the include expansion tests", f".include {header}", f".include {netlist}"]
    assert "R1 A B 2k" not in lines and "R1 A B 1k" in lines


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def test_run_returns_the_divider_voltage(tmp_path):
    log = ngspice.run(DIVIDER, tmp_path, "divider")
    assert ngspice.printed(log)["vout"] == pytest.approx(0.6, rel=1e-9)
    assert (tmp_path / "divider.log").read_text() == log


@pytest.mark.parametrize("broken, wrong", [
    ("R1 in out 2k", "R1 in out"),             # dropped with a warning, rc 0
    ("R2 out 0 1k", "X2 out 0 nosuchcell"),    # rc 1
    ("print vout", "prnt vout"),               # unknown command, rc 0
    ("print vout", "print vnothere"),          # unknown vector, rc 0
])
def test_deck_with_an_error_raises(tmp_path, broken, wrong):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(DIVIDER.replace(broken, wrong), tmp_path, "divider")


def test_output_the_deck_never_wrote_raises(tmp_path):
    (tmp_path / "vout.txt").write_text("stale\n")
    with pytest.raises(ngspice.SimulationError, match="wrote no vout.txt"):
        ngspice.run(DIVIDER, tmp_path, "divider", outputs=("vout.txt",))


def test_figure_named_error_is_not_a_failure(tmp_path):
    deck = DIVIDER.replace("print vout", "print vout\nlet error_mv = 1e3 * (v(out) - 0.6)\nprint error_mv")
    figures = ngspice.printed(ngspice.run(deck, tmp_path, "divider"))
    assert figures["error_mv"] == pytest.approx(0, abs=1e-6)
