# ==============================================================================
# test_gmid.py  Tests of the gm/ID table reader and lookup
# ==============================================================================
from pathlib import Path

import pytest

from crossboost import gmid

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def table():
    return gmid.read_table(CASES / "gmid_small.csv")


def test_point_between_rows(table):
    point = table.lookup(0.5, 15)
    assert point.id_per_um == pytest.approx(2.5e-6, rel=1e-12)
    assert point.gm_gds == pytest.approx(60, rel=1e-12)
    assert point.ft_hz == pytest.approx(4e9, rel=1e-12)
    assert point.vgs == pytest.approx(0.55, rel=1e-12)
    assert point.line() == "nfet_01v8 L=0.5 gm/ID=15: 2.5 uA/um, gm/gds=60, fT=4 GHz, Vgs=0.55 V"


def test_point_between_lengths(table):
    point = table.lookup(0.75, 15)
    assert point.id_per_um == pytest.approx(1.875e-6, rel=1e-12)
    assert point.vgs == pytest.approx(0.55, rel=1e-12)


def test_row_point_is_exact(table):
    point = table.lookup(1.0, 6)
    assert point.id_per_um == pytest.approx(4e-6, rel=1e-12)
    assert point.ft_hz == pytest.approx(3e9, rel=1e-12)


def test_out_of_range(table):
    with pytest.raises(ValueError):
        table.lookup(0.5, 24.5)
    with pytest.raises(ValueError):
        table.lookup(0.5, 5)
    with pytest.raises(ValueError):
        table.lookup(2.0, 10)


@pytest.mark.parametrize("name", ["gmid_garbled.csv", "gmid_truncated.csv", "missing.csv"])
def test_bad_table_raises(name):
    with pytest.raises(gmid.TableError):
        gmid.read_table(CASES / name)


def test_wrong_columns_raise(tmp_path):
    text = (CASES / "gmid_small.csv").read_text().replace("gm_gds,ft_hz", "ft_hz,gm_gds")
    path = tmp_path / "swapped.csv"
    path.write_text(text)
    with pytest.raises(gmid.TableError):
        gmid.read_table(path)
