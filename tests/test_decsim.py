# ==============================================================================
# test_decsim.py  Error-correction testbench and its figures
# ==============================================================================
from pathlib import Path

import pytest

from crossboost import decsim

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "dec_vectors_small.txt"


def run(tmp_path, vectors, capsys):
    status = decsim.main(["--vectors", str(vectors), "--folder", str(tmp_path / "run")])
    return status, capsys.readouterr().out


def test_figure_of_a_known_log():
    assert decsim.figure("16 vectors checked\nfailures = 3\n", "failures") == 3


@pytest.mark.parametrize("text", ["", "failures = x\n", "failures = -1\n", "failures = 0\nfailures = 0\n",
                                  "unknown_outputs = 0\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(decsim.DecSimError):
        decsim.figure(text, "failures")


def test_small_vectors_pass(tmp_path, capsys):
    status, out = run(tmp_path, SMALL, capsys)
    assert status == 0
    assert "failures = 0" in out.splitlines()
    assert "unknown_outputs = 0" in out.splitlines()


def test_wrong_expected_code_is_counted(tmp_path, capsys):
    lines = SMALL.read_text().splitlines()
    index = lines.index("010101 101010 110011 1010101 260")
    lines[index] = "010101 101010 110011 1010101 261"
    vectors = tmp_path / "wrong.txt"
    vectors.write_text("\n".join(lines) + "\n")
    status, out = run(tmp_path, vectors, capsys)
    assert status == 0
    assert "failures = 1" in out.splitlines()


@pytest.mark.parametrize("content", [None, "", "# comment only\n", "000000 000000 000000 000000 0\n",
                                     "000000 000000 000000 0000000\n", "000000 000000 000002 0000000 0\n",
                                     "000000 000000 000000 0000000 512\n"])
def test_missing_empty_or_garbled_vectors_fail(tmp_path, capsys, content):
    vectors = tmp_path / "vectors.txt"
    if content is not None:
        vectors.write_text(content)
    status, out = run(tmp_path, vectors, capsys)
    assert status != 0
    assert "failures =" not in out
