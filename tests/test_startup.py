# ==============================================================================
# test_startup.py  Conversions to settle after power-up
# ==============================================================================
import pytest

from crossboost import samples, startup


def run(outputs, period=2e-7, vdd90=1000.0):
    """Rows with a fixed code D = +1 and the given outputs, one conversion a period from t = 0."""
    rows = []
    for index, vout in enumerate(outputs):
        row = {"time": period * (index + 1), "vin": 0.3, "vout": vout, "vref": 0.499}
        row.update({f"t{k}": int(k < 4) for k in range(6)})
        rows.append(row)
    return rows


def test_settled_from_the_first_conversion():
    rows = run([0.7] * 15)
    assert startup.cycles_to_settle(rows, vdd90=1000.0) == (1, True)


def test_counts_from_vdd90():
    outputs = [0.0] * 6 + [0.5, 0.69, 0.7, 0.7, 0.7, 0.7, 0.7, 0.7, 0.7, 0.7]
    # conversions at 200 ns steps, VDD up at 1050 ns: the first counted one is at 1200 ns
    count, settled = startup.cycles_to_settle(run(outputs), vdd90=1050.0)
    assert settled and count == 4


@pytest.mark.parametrize("spike", [0.004, -0.004])
def test_a_late_excursion_restarts_the_count(spike):
    outputs = [0.7] * 16
    outputs[3] += spike
    count, settled = startup.cycles_to_settle(run(outputs), vdd90=0.0)
    assert settled and count == 5


def test_three_good_then_a_miss_is_not_settled():
    outputs = [0.7] * 3 + [0.71] + [0.7] * 8
    assert startup.cycles_to_settle(run(outputs), vdd90=0.0) == (5, True)


def test_code_change_is_not_settled():
    rows = run([0.7] * 12)
    for row in rows[:4]:
        row["t3"] = 0
    assert startup.cycles_to_settle(rows, vdd90=0.0) == (5, True)


def test_never_settled_reports_more_than_it_ran():
    outputs = [0.7 + 0.01 * (index % 2) for index in range(12)]
    assert startup.cycles_to_settle(run(outputs), vdd90=0.0) == (13, False)


def test_too_short_fails():
    with pytest.raises(samples.SampleError):
        startup.cycles_to_settle(run([0.7] * 5), vdd90=0.0)


def test_log_without_vdd90_fails():
    with pytest.raises(samples.SampleError):
        startup.vdd90_ns("cycles = 3\n")
    assert startup.vdd90_ns("x\nvdd90_ns = 950.5\n") == 950.5


def test_missing_files_fail(tmp_path):
    assert startup.main([str(tmp_path)]) == 1
