# ==============================================================================
# test_crossings.py  Crossing-corner tables
# ==============================================================================
from pathlib import Path

import pytest

from crossboost import crossings

CASES = Path(__file__).parent / "cases"
LIMITS = CASES / "crossings_limits.toml"
CONFIG = CASES / "crossings_corners.toml"


def make_run(root, bench, corner, values=(), exit=0, cpu="61.50 0.50", deck=None):
    """A run folder as make crossings leaves it; values are (row, where, value) triples."""
    folder = root / bench / corner
    spec = folder / "signoff" / "spec"
    spec.mkdir(parents=True)
    command = f"signoff sim benches/crossings.toml {bench} --corner {corner} --samples 0"
    (folder / "run.txt").write_text(
        f"bench   = {bench}\ncorner  = {corner}\ncommand = {command}\ncommit  = 1234abc\nexit    = {exit}\n")
    (folder / "cpu.txt").write_text(cpu + "\n")
    if values is not None:
        lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},x,schematic" for row, where, value in values]
        (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for where, text in (deck or {}).items():
        log = spec / bench / where / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(text)
    return folder


def gains(corner, first, second, third=99.0):
    return [("gain", f"{corner} temp=-40", first), ("gain_stretch", f"{corner} temp=-40", first),
            ("gain", f"{corner} temp=27", second), ("gain_stretch", f"{corner} temp=27", second),
            ("gain", f"{corner} temp=125", third), ("gain_stretch", f"{corner} temp=125", third)]


def write(tmp_path):
    output = tmp_path / "crossings.rst"
    status = crossings.main([str(tmp_path / "runs"), "--config", str(CONFIG), "--limits", str(LIMITS),
                             "--output", str(output)])
    return status, (output.read_text() if output.is_file() else "")


def result_of(text, corner, which=-1):
    """Cells of a table row that starts with this corner: the last such row unless told."""
    lines = text.splitlines()
    start = [index for index, line in enumerate(lines) if line == f"   * - {corner}"][which]
    cells = []
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


def test_met_row_and_its_record(tmp_path):
    make_run(tmp_path / "runs", "amp_dc", "sf_cold", gains("sf_cold", 102.8, 98.4, 89.4))
    status, text = write(tmp_path)
    assert status == 0
    cells = result_of(text, "sf_cold")
    assert cells[0] == "89.4 at 125 C"
    assert cells[-3] == "met"
    assert cells[-2] == "1.03"
    assert "--corner sf_cold" in cells[-1] and "1234abc" in cells[-1]
    assert "gain_min_db, dB (at least 66, stretch 75)" in text


def test_first_lines_name_the_script(tmp_path):
    make_run(tmp_path / "runs", "amp_dc", "sf_cold", gains("sf_cold", 102.8, 98.4))
    _, text = write(tmp_path)
    assert "crossboost/crossings.py" in "\n".join(text.splitlines()[:5])


@pytest.mark.parametrize("first, second", [(60.0, 90.0), (90.0, 60.0)])
def test_least_gain_is_taken_in_either_order(tmp_path, first, second):
    make_run(tmp_path / "runs", "amp_dc", "sf_cold", gains("sf_cold", first, second, 95.0))
    status, text = write(tmp_path)
    cells = result_of(text, "sf_cold")
    assert cells[0].startswith("60 at ")
    assert cells[-3] == "missed: gain_min_db"
    assert status == 0


@pytest.mark.parametrize("first, second", [(1.2, 3.4), (3.4, 1.2)])
def test_greatest_error_is_taken_in_either_order(tmp_path, first, second):
    runs = tmp_path / "runs"
    make_run(runs, "stage", "sf_cold", [("residue", "sf_cold", first)])
    make_run(runs, "stage", "ff_hot_rchigh", [("residue", "ff_hot_rchigh", second)])
    _, text = write(tmp_path)
    missed = "sf_cold" if first > second else "ff_hot_rchigh"
    assert result_of(text, missed)[-3] == "missed: residue_err_mv"
    assert result_of(text, missed)[0] == "3.4"


def test_gain_between_stretch_and_limit(tmp_path):
    make_run(tmp_path / "runs", "amp_dc", "sf_cold", gains("sf_cold", 70.0, 80.0))
    _, text = write(tmp_path)
    assert result_of(text, "sf_cold")[-3] == "met; stretch missed: gain_min_db"


def test_latching_stage_reads_zero_and_misses(tmp_path):
    make_run(tmp_path / "runs", "amp_dc", "sf_cold", gains("sf_cold", 0.0, 98.0))
    _, text = write(tmp_path)
    assert result_of(text, "sf_cold")[-3] == "missed: gain_min_db"


def test_typical_only_row_is_not_held_at_a_crossing(tmp_path):
    make_run(tmp_path / "runs", "stage", "sf_cold", [("residue", "sf_cold", 1.0), ("power", "sf_cold", 7.0)])
    _, text = write(tmp_path)
    assert result_of(text, "sf_cold")[-3] == "met"
    assert "power_mw, mW (limit at tt only)" in text


def test_figure_of_a_left_out_row_comes_from_the_deck(tmp_path):
    deck = {"sf_cold": "comparator 0: error 3 mV\nvref_mv = 499.1\nthreshold_err_mv = 47.5\n"}
    make_run(tmp_path / "runs", "comparators", "sf_cold", [], deck=deck)
    _, text = write(tmp_path)
    cells = result_of(text, "sf_cold")
    assert cells[0] == "47.5"
    assert cells[-3] == "missed: threshold_err_mv"


def test_figure_never_printed_misses(tmp_path):
    deck = {"sf_cold": "a threshold lies outside the window: no threshold_err_mv\n"}
    make_run(tmp_path / "runs", "comparators", "sf_cold", [], deck=deck)
    _, text = write(tmp_path)
    cells = result_of(text, "sf_cold")
    assert cells[0] == "not printed"
    assert cells[-3] == "missed: threshold_err_mv"


def test_failed_run_is_written_and_fails(tmp_path, capsys):
    make_run(tmp_path / "runs", "amp_dc", "sf_cold", None, exit=1, cpu="Command exited with non-zero status 1\n3.0 0.1")
    status, text = write(tmp_path)
    assert status == 1
    assert result_of(text, "sf_cold")[-3] == "run failed (exit 1)"
    assert "amp_dc at sf_cold" in capsys.readouterr().err


def test_missing_values_file_fails(tmp_path, capsys):
    make_run(tmp_path / "runs", "amp_dc", "sf_cold", None)
    status, text = write(tmp_path)
    assert status == 1 and text == ""
    assert "no such values file" in capsys.readouterr().err


def test_garbled_values_file_fails(tmp_path, capsys):
    folder = make_run(tmp_path / "runs", "amp_dc", "sf_cold", [])
    (folder / "signoff" / "spec" / "values.csv").write_text((CASES / "crossings_values_garbled.csv").read_text())
    status, text = write(tmp_path)
    assert status == 1 and text == ""
    assert "not a number" in capsys.readouterr().err


def test_values_file_with_wrong_header_fails(tmp_path):
    folder = make_run(tmp_path / "runs", "amp_dc", "sf_cold", [])
    (folder / "signoff" / "spec" / "values.csv").write_text("where,row,value\nsf_cold,gain,90\n")
    assert write(tmp_path)[0] == 1


def test_row_unknown_to_the_limits_fails(tmp_path):
    make_run(tmp_path / "runs", "amp_dc", "sf_cold", [("gain_typo", "sf_cold temp=27", 90.0)])
    assert write(tmp_path)[0] == 1


def test_garbled_cpu_time_fails(tmp_path):
    make_run(tmp_path / "runs", "amp_dc", "sf_cold", gains("sf_cold", 99.0, 99.0), cpu="1:02.5 elapsed")
    assert write(tmp_path)[0] == 1


def test_record_without_commit_fails(tmp_path):
    folder = make_run(tmp_path / "runs", "amp_dc", "sf_cold", gains("sf_cold", 99.0, 99.0))
    record = folder / "run.txt"
    record.write_text("\n".join(line for line in record.read_text().splitlines() if not line.startswith("commit")))
    assert write(tmp_path)[0] == 1


def test_no_runs_fails(tmp_path):
    (tmp_path / "runs").mkdir()
    assert write(tmp_path)[0] == 1


def test_corner_table_from_the_configuration(tmp_path):
    make_run(tmp_path / "runs", "amp_dc", "sf_cold", gains("sf_cold", 99.0, 99.0))
    _, text = write(tmp_path)
    assert result_of(text, "ff_hot_rchigh", 0) == ["ff", "1.98", "125", "high, high"]
    assert result_of(text, "sf_cold", 0) == ["sf", "1.8", "-40", "typical, typical"]


def test_code_errors_come_from_the_post_script(tmp_path):
    deck = {"sf_cold": "power_mw = 1.09\n"}
    folder = make_run(tmp_path / "runs", "stage", "sf_cold", [("residue", "sf_cold", 0.3)], deck=deck)
    (folder / "signoff" / "spec" / "stage" / "sf_cold" / "post.log").write_text("code_errors = 2\nvref_mv = 498.6\n")
    _, text = write(tmp_path)
    assert result_of(text, "sf_cold")[:5] == ["0.3", "1.09", "2", "not printed", "498.6"]
    assert "code_errors, points (no limit)" in text


def plain_gains(corner, first, second, third=90.0):
    return [("gain_plain", f"{corner} temp=-40", first), ("gain_plain", f"{corner} temp=27", second),
            ("gain_plain", f"{corner} temp=125", third)]


def test_cancellation_from_the_two_gains(tmp_path):
    # 100 dB with the pair against 90 dB without: 1 - 10^(-0.5)
    values = gains("sf_cold", 100.0, 100.0, 100.0) + plain_gains("sf_cold", 90.0, 94.0, 96.0)
    make_run(tmp_path / "runs", "amp_dc", "sf_cold", values)
    _, text = write(tmp_path)
    assert result_of(text, "sf_cold")[2] == "0.6838 at -40 C"


@pytest.mark.parametrize("first, second", [(80.0, 94.0), (94.0, 80.0)])
def test_largest_cancellation_in_either_order(tmp_path, first, second):
    values = gains("sf_cold", 100.0, 100.0, 100.0) + plain_gains("sf_cold", first, second, 96.0)
    make_run(tmp_path / "runs", "amp_dc", "sf_cold", values)
    _, text = write(tmp_path)
    # 100 dB against 80 dB: 1 - 10^(-1)
    assert result_of(text, "sf_cold")[2] == ("0.9 at -40 C" if first == 80.0 else "0.9 at 27 C")


def test_latched_stage_counts_as_full_cancellation(tmp_path):
    values = gains("sf_cold", 0.0, 100.0, 100.0) + plain_gains("sf_cold", 90.0, 90.0, 90.0)
    make_run(tmp_path / "runs", "amp_dc", "sf_cold", values)
    _, text = write(tmp_path)
    assert result_of(text, "sf_cold")[2] == "1 at -40 C"


@pytest.mark.parametrize("first, second", [(0.6, 0.9), (0.9, 0.6)])
def test_sine_error_is_the_worst_of_its_cycle_counts(tmp_path, first, second):
    values = [("sine", "ss_cold_rclow cycles=7.0", first), ("sine", "ss_cold_rclow cycles=15.0", second)]
    deck = {"ss_cold_rclow_cycles_7.0": "delay_ns = -0.7\n", "ss_cold_rclow_cycles_15.0": "delay_ns = -1.1\n"}
    make_run(tmp_path / "runs", "sine", "ss_cold_rclow", values, deck=deck)
    _, text = write(tmp_path)
    cells = result_of(text, "ss_cold_rclow")
    assert cells[0] == ("0.9 at cycles 15" if second > first else "0.9 at cycles 7")
    assert cells[-3] == "met"


def test_deck_figure_keeps_its_setting(tmp_path):
    assert crossings.run_setting("ss_cold_rclow_cycles_15.0", "ss_cold_rclow") == "ss_cold_rclow cycles=15.0"
    assert crossings.run_setting("tt_temp_-40", "tt") == "tt temp=-40"
    assert crossings.run_setting("sf_cold", "sf_cold") == "sf_cold"
