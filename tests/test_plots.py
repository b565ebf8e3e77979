# ==============================================================================
# test_plots.py  Readers and figures of the datasheet
# ==============================================================================
import shutil
from pathlib import Path

import pytest

from crossboost import plots, residue, samples

CASES = Path(__file__).parent / "cases"
VREF = 0.499
EXTRACTED = "* The cells of bench stage\n* core, extracted by Magic\n.subckt core A B\n.ends core\n"


def staircase(gain=4.0):
    """Sample rows of a stage with the given gain: 3 settling conversions, then 32 points."""
    rows = []
    for index, vin in enumerate([0.0] * 3 + [-0.49 + 0.98 * i / 31 for i in range(32)]):
        row = {"time": 2e-7 * (index + 1), "vin": vin, "vref": VREF}
        row.update({f"t{k}": int(vin > threshold) for k, threshold in enumerate(residue.thresholds(VREF))})
        row["vout"] = gain * vin - samples.code(row) * VREF
        rows.append(row)
    return rows


def write_samples(path, rows):
    lines = [" ".join(samples.COLUMNS)] + [" ".join(f"{row[name]:.9g}" for name in samples.COLUMNS) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def make_run(root, curve=True, model=()):
    """A sign-off run folder with nominal stage runs, two amp_dc runs and the model at the given corners."""
    for corner in plots.CORNERS:
        folder = root / "spec" / "stage" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(EXTRACTED)
        write_samples(folder / "stage_samples.txt", staircase())
    for name in ("tt_temp_27", "ss_cold_temp_-40"):
        folder = root / "spec" / "amp_dc" / name
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(EXTRACTED)
        if curve:
            shutil.copy(CASES / "amp_dc_curve_small.txt", folder / "amp_dc_curve.txt")
    for corner in model:
        folder = root / "spec" / "model" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "model_spectrum_small.txt", folder / "spectrum_1mhz.txt")
        shutil.copy(CASES / "model_spectrum_small.txt", folder / "spectrum_2mhz4.txt")
        shutil.copy(CASES / "model_linearity_small.txt", folder / "linearity.txt")
    return root


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def test_gain_curve_with_known_gains():
    curve = plots.read_curve(CASES / "amp_dc_curve_small.txt")
    levels, gains, latched = plots.incremental_gain(curve["vo"], curve["vi"])
    assert levels == pytest.approx([-0.375, -0.125, 0.125, 0.375, 0.375, 0.125, -0.125, -0.375])
    assert gains == pytest.approx([60.0] * 8)
    assert latched == 0
    assert plots.incremental_gain(curve["vo2"], curve["vi2"])[1] == pytest.approx([40.0] * 8)


def test_gain_curve_with_a_time_column(tmp_path):
    text = (CASES / "amp_dc_curve_small.txt").read_text().splitlines()
    lines = ["time " + text[0]] + [f"{index * 6.25e-6:g} {line}" for index, line in enumerate(text[1:])]
    (tmp_path / "curve.txt").write_text("\n".join(lines) + "\n")
    curve = plots.read_curve(tmp_path / "curve.txt")
    assert plots.incremental_gain(curve["vo"], curve["vi"])[1] == pytest.approx([60.0] * 8)


def test_halved_gain_reads_six_db_less():
    curve = plots.read_curve(CASES / "amp_dc_curve_small.txt")
    doubled = [2 * value for value in curve["vi"]]
    assert plots.incremental_gain(curve["vo"], doubled)[1] == pytest.approx([60.0 - 20 * 0.30103] * 8, abs=1e-3)


def test_swapped_sign_counts_every_step_as_latched():
    curve = plots.read_curve(CASES / "amp_dc_curve_small.txt")
    levels, gains, latched = plots.incremental_gain(curve["vo"], [-value for value in curve["vi"]])
    assert (levels, gains, latched) == ([], [], 8)


def test_steps_beyond_half_a_volt_are_left_out():
    levels, _, _ = plots.incremental_gain([-0.6, -0.5, 0.0, 0.6], [-6e-4, -5e-4, 0.0, 6e-4])
    assert levels == pytest.approx([-0.25])


def test_input_that_does_not_move_fails():
    with pytest.raises(plots.PlotError, match="does not move"):
        plots.incremental_gain([0.0, 0.1], [1e-4, 1e-4])


@pytest.mark.parametrize("read, name", [
    (plots.read_curve, "amp_dc_curve_garbled.txt"),
    (plots.read_spectrum, "model_spectrum_garbled.txt"),
    (plots.read_linearity, "model_linearity_garbled.txt"),
    (plots.read_curve, "absent.txt"),
    (plots.read_spectrum, "model_linearity_small.txt"),
])
def test_garbled_or_missing_input_fails(read, name):
    with pytest.raises(plots.PlotError):
        read(CASES / name)


def test_spectrum_with_known_rows():
    frequencies, power = plots.read_spectrum(CASES / "model_spectrum_small.txt")
    assert frequencies[3] == 1000976.5625 and power[3] == -1.0
    assert len(power) == 5


def test_linearity_with_known_rows():
    codes, dnl, inl = plots.read_linearity(CASES / "model_linearity_small.txt")
    assert codes == [1, 2, 3, 4]
    assert dnl == [0.10, -0.05, 0.20, -0.25]
    assert inl == [0.10, 0.05, 0.25, 0.0]


def test_ideal_stage_has_no_residue_error():
    points = plots.residue_points(staircase())
    assert len(points["vin"]) == residue.POINTS
    assert max(map(abs, points["error_mv"])) == pytest.approx(0, abs=1e-9)
    for vin, vout in zip(points["vin"], points["vout"]):
        assert vout == pytest.approx(4 * vin - plots.ideal_code(vin, VREF) * VREF)


def test_gain_error_shows_in_the_residue():
    points = plots.residue_points(staircase(gain=4.02))
    # 0.5% of 0.49 V at the ends of the ramp, less the mean
    assert max(points["error_mv"]) == pytest.approx(9.8, abs=0.01)
    assert min(points["error_mv"]) == pytest.approx(-9.8, abs=0.01)


def test_ideal_segments_meet_the_thresholds():
    segments = plots.ideal_segments(VREF)
    assert len(segments) == 7
    assert segments[0] == ([-0.5, -5 * VREF / 8], pytest.approx([-2.0 + 3 * VREF, -2.5 * VREF + 3 * VREF]))
    assert segments[3][1] == pytest.approx([-0.5 * VREF, 0.5 * VREF])


def test_core_source_from_the_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert plots.core_source(tmp_path) == "extracted core"
    (tmp_path / "cells.spice").write_text(".subckt core A B\n.ends core\n")
    assert plots.core_source(tmp_path) == "schematic"
    with pytest.raises(plots.PlotError):
        plots.core_source(tmp_path / "absent")


# ------------------------------------------------------------------------------
# Whole runs
# ------------------------------------------------------------------------------
def png_size(path):
    from PIL import Image
    with Image.open(path) as image:
        return image.size


def test_run_without_model_draws_the_rest(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    assert plots.main(["--run", str(run), "--out", str(tmp_path / "doc")]) == 0
    assert "no model curves" in capsys.readouterr().out
    assert png_size(tmp_path / "doc" / "residue_transfer.png") == (600, 400)
    assert png_size(tmp_path / "doc" / "amp_gain.png") == (600, 400)
    assert not list((tmp_path / "doc").glob("model_*.png"))


def test_run_with_model_draws_its_corners(tmp_path):
    run = make_run(tmp_path / "run", model=("tt", "ff_hot"))
    assert plots.main(["--run", str(run), "--out", str(tmp_path / "doc"), "--figures", "model"]) == 0
    assert sorted(path.name for path in (tmp_path / "doc").glob("model_*.png")) == ["model_ff_hot.png",
                                                                                  "model_tt.png"]


def test_missing_gain_curve_fails_and_names_it(tmp_path, capsys):
    run = make_run(tmp_path / "run", curve=False)
    assert plots.main(["--run", str(run), "--out", str(tmp_path / "doc")]) == 1
    assert "amp_dc_curve.txt: no such table" in capsys.readouterr().err
    assert (tmp_path / "doc" / "residue_transfer.png").is_file()


def test_missing_corner_of_the_stage_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    shutil.rmtree(run / "spec" / "stage" / "ss_cold")
    assert plots.main(["--run", str(run), "--out", str(tmp_path / "doc"), "--figures", "residue"]) == 1
    assert "no nominal run at ss_cold" in capsys.readouterr().err


def test_garbled_stage_table_fails(tmp_path):
    run = make_run(tmp_path / "run")
    shutil.copy(CASES / "stage_samples_garbled.txt", run / "spec" / "stage" / "tt" / "stage_samples.txt")
    assert plots.main(["--run", str(run), "--out", str(tmp_path / "doc"), "--figures", "residue"]) == 1


def test_model_folder_with_part_of_its_files_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run", model=("tt",))
    (run / "spec" / "model" / "tt" / "linearity.txt").unlink()
    assert plots.main(["--run", str(run), "--out", str(tmp_path / "doc"), "--figures", "model"]) == 1
    assert "lacks linearity.txt" in capsys.readouterr().err


def test_empty_run_folder_fails(tmp_path, capsys):
    (tmp_path / "run").mkdir()
    assert plots.main(["--run", str(tmp_path / "run"), "--out", str(tmp_path / "doc")]) == 1
    assert "not a sign-off run folder" in capsys.readouterr().err


def test_run_folder_without_stage_runs_fails(tmp_path, capsys):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    assert plots.main(["--run", str(tmp_path / "run"), "--out", str(tmp_path / "doc"), "--figures", "residue"]) == 1
    assert "no runs of the stage bench" in capsys.readouterr().err
