# ==============================================================================
# test_decsim.py  Error-correction testbench and its figures
# ==============================================================================
import shutil
import subprocess
from pathlib import Path

import pytest

from crossboost import decsim

CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"
SMALL = CASES / "dec_vectors_small.txt"
MAIN_OUTPUT = "16 vectors checked at a 200.0 ns period\nfailures = 0\n"
RESET_OUTPUT = "54 instants checked\nunknown_outputs = 0\nvalid_errors = 0\n"


def run(tmp_path, vectors, capsys, *extra):
    status = decsim.main(["--vectors", str(vectors), "--folder", str(tmp_path / "run"), *extra])
    return status, capsys.readouterr().out


def figures(out):
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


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
    assert "valid_errors = 0" in out.splitlines()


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


@pytest.mark.parametrize("patch", [CASES / "dec_code_ungated.patch", FAULTS / "dec_valid_early.patch",
                                   CASES / "dec_valid_late.patch"])
def test_planted_valid_bugs_are_counted(tmp_path, capsys, patch):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(decsim.RTL, copy / "rtl" / "dec.sv")
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(patch)], check=True)
    status, out = run(tmp_path, SMALL, capsys, "--rtl", str(copy / "rtl" / "dec.sv"))
    assert status == 0
    values = figures(out)
    assert values["failures"] == "0"
    assert values["unknown_outputs"] == "0"
    assert int(values["valid_errors"]) > 0


@pytest.mark.parametrize("reset_output", [
    "",
    RESET_OUTPUT.replace("valid_errors = 0\n", ""),
    RESET_OUTPUT.replace("unknown_outputs = 0\n", ""),
    RESET_OUTPUT.replace("54 instants checked\n", ""),
    RESET_OUTPUT.replace("54 instants", "0 instants"),
    RESET_OUTPUT.replace("valid_errors = 0", "valid_errors = x"),
])
def test_missing_reset_lines_fail(tmp_path, capsys, monkeypatch, reset_output):
    outputs = {"dec_tb": MAIN_OUTPUT, "dec_reset_tb": reset_output}
    monkeypatch.setattr(decsim, "simulate", lambda rtl, bench, top, folder, plusargs=(): outputs[top])
    status, out = run(tmp_path, SMALL, capsys)
    assert status != 0
    assert "failures =" not in out


def test_complete_reset_output_is_read(tmp_path, capsys, monkeypatch):
    outputs = {"dec_tb": MAIN_OUTPUT, "dec_reset_tb": RESET_OUTPUT.replace("valid_errors = 0", "valid_errors = 3")}
    monkeypatch.setattr(decsim, "simulate", lambda rtl, bench, top, folder, plusargs=(): outputs[top])
    status, out = run(tmp_path, SMALL, capsys)
    assert status == 0
    assert figures(out) == {"failures": "0", "unknown_outputs": "0", "valid_errors": "3"}
