# ==============================================================================
# test_startup.py  Conversions to settle after power-up
# ==============================================================================
from pathlib import Path

import pytest

from crossboost import samples, startup

CASES = Path(__file__).parent / "cases"
VIN = 0.25
VREF = 0.4985


def bits(code):
    return {f"t{k}": int(k < code + 3) for k in range(6)}


def run(outputs, code=2, period=2e-7):
    """Rows at Vin = 0.25 V with one code and the given errors against 4 Vin - D Vref, from t = 0."""
    rows = []
    for index, error in enumerate(outputs):
        row = {"time": period * (index + 1), "vin": VIN, "vref": VREF}
        row.update(bits(code))
        row["vout"] = 4 * VIN - 2 * VREF + error
        rows.append(row)
    return rows


def test_tt_run_settles_at_the_second_conversion():
    rows = samples.read(CASES / "startup_tt" / "startup_samples.txt")
    count, settled, error = startup.cycles_to_settle(rows, vdd90=906.0)
    assert (count, settled) == (2, True)
    assert error == pytest.approx(-0.116e-3, abs=0.01e-3)


def test_tt_run_passes_the_post_script(capsys):
    assert startup.main([str(CASES / "startup_tt")]) == 0
    assert "cycles_to_settle = 2" in capsys.readouterr().out


def test_latched_run_fails_the_post_script(capsys):
    assert startup.main([str(CASES / "startup_latched")]) == 1
    captured = capsys.readouterr()
    assert "cycles_to_settle" not in captured.out
    assert "not +2" in captured.err


def test_latched_output_at_the_right_code_fails():
    with pytest.raises(startup.StartupFault, match="latched or stuck"):
        startup.cycles_to_settle(run([1.2] * 12), vdd90=0.0)


@pytest.mark.parametrize("offset", [0.030, -0.030])
def test_settled_30_mv_off_fails(offset):
    with pytest.raises(startup.StartupFault):
        startup.cycles_to_settle(run([offset] * 12), vdd90=0.0)


@pytest.mark.parametrize("code", [1, 3, -2])
def test_wrong_settled_code_fails(code):
    rows = run([0.0] * 12, code=code)
    for row in rows:
        row["vout"] = 4 * VIN - code * VREF
    with pytest.raises(startup.StartupFault, match="never settled"):
        startup.cycles_to_settle(rows, vdd90=0.0)


def test_offset_within_the_bound_is_settled():
    count, settled, error = startup.cycles_to_settle(run([0.015] * 12), vdd90=0.0)
    assert (count, settled) == (1, True)
    assert error == pytest.approx(0.015)


def test_counts_from_vdd90():
    outputs = [0.3] * 6 + [-0.2, 0.01, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    # conversions at 200 ns steps, VDD up at 1050 ns: the first counted one is at 1200 ns
    count, settled, _ = startup.cycles_to_settle(run(outputs), vdd90=1050.0)
    assert settled and count == 4


@pytest.mark.parametrize("spike", [0.004, -0.004])
def test_a_late_excursion_restarts_the_count(spike):
    outputs = [0.0] * 16
    outputs[3] += spike
    count, settled, _ = startup.cycles_to_settle(run(outputs), vdd90=0.0)
    assert settled and count == 5


def test_three_good_then_a_miss_is_not_settled():
    outputs = [0.0] * 3 + [0.01] + [0.0] * 8
    assert startup.cycles_to_settle(run(outputs), vdd90=0.0)[:2] == (5, True)


def test_early_code_change_is_not_settled():
    rows = run([0.0] * 12)
    for row in rows[:4]:
        row.update(bits(1))
    assert startup.cycles_to_settle(rows, vdd90=0.0)[:2] == (5, True)


def test_never_settled_reports_more_than_it_ran():
    outputs = [0.01 * (index % 2) for index in range(12)]
    assert startup.cycles_to_settle(run(outputs), vdd90=0.0)[:2] == (13, False)


def test_too_short_fails():
    with pytest.raises(samples.SampleError):
        startup.cycles_to_settle(run([0.0] * 5), vdd90=0.0)


def test_log_without_vdd90_fails():
    with pytest.raises(samples.SampleError):
        startup.vdd90_ns("cycles = 3\n")
    assert startup.vdd90_ns("x\nvdd90_ns = 950.5\n") == 950.5


def test_missing_files_fail(tmp_path):
    assert startup.main([str(tmp_path)]) == 1
