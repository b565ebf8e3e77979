# ==============================================================================
# test_sine.py  Residue error of the stage on a sampled sine
# ==============================================================================
import math

import pytest

from crossboost import residue, samples, sine

VREF = 0.499
AMPLITUDE = 0.5 * 10 ** (-1 / 20)
FREQUENCY = 15 * 5e6 / 32
PERIOD = 200e-9


def record(delay=0.0, conversions=42, frequency=FREQUENCY):
    """Rows of an ideal stage that samples the sine delay after each instant."""
    rows = []
    for index in range(conversions):
        instant = 10e-9 + index * PERIOD + 103e-9
        vin = AMPLITUDE * math.sin(2 * math.pi * frequency * (instant + delay))
        row = {"time": instant + 96e-9, "instant": instant, "vref": VREF,
               "amplitude": AMPLITUDE, "frequency": frequency}
        row.update({f"t{k}": int(vin > threshold) for k, threshold in enumerate(residue.thresholds(VREF))})
        row["vout"] = 4 * vin - samples.code(row) * VREF
        rows.append(row)
    return rows


def write(path, rows, columns=sine.COLUMNS):
    lines = [" ".join(columns)]
    lines += [" ".join(f"{row[name]:.12g}" for name in columns) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("delay", [-7.7e-9, 0.0, 2.35e-9])
def test_delay_is_found_and_leaves_no_error(delay):
    figures = sine.measure(record(delay))
    assert figures["delay_ns"] == pytest.approx(delay * 1e9, abs=1e-3)
    assert figures["residue_err_mv"] == pytest.approx(0, abs=1e-4)


def test_wrong_decision_is_measured_from_the_fitted_input():
    rows = record(-2e-9)
    point = next(row for row in rows[-32:] if 0.1 < sine.source(row, -2e-9) < 0.2)
    point["t3"] = 0
    point["vout"] += VREF
    figures = sine.measure(rows)
    assert figures["wrong_bit_mv"] == pytest.approx(1e3 * (sine.source(point, -2e-9) - VREF / 8), abs=0.5)
    assert sine.measure(record(-2e-9))["wrong_bit_mv"] == 0


def test_offset_is_removed_and_a_point_error_stays():
    rows = record(-1.9e-9)
    for row in rows:
        row["vout"] += 0.004
    rows[-5]["vout"] += 0.002
    figures = sine.measure(rows)
    assert figures["offset_mv"] == pytest.approx(4 + 2 / 32, abs=0.01)
    # the delay takes a little of a lone point's error
    assert figures["residue_err_mv"] == pytest.approx(2 - 2 / 32, rel=0.1)


def test_delay_that_moves_with_slope_is_not_fitted_away():
    # half a nanosecond more delay on rising inputs than on falling ones
    rows = record()
    for row in rows:
        slope = math.cos(2 * math.pi * row["frequency"] * row["instant"])
        extra = 0.5e-9 if slope > 0 else 0.0
        vin = AMPLITUDE * math.sin(2 * math.pi * row["frequency"] * (row["instant"] + extra))
        row["vout"] = 4 * vin - samples.code(row) * VREF
    assert sine.measure(rows)["residue_err_mv"] > 2


def test_gain_of_two_is_caught():
    rows = record()
    for row in rows:
        row["vout"] = (row["vout"] + samples.code(row) * VREF) / 2 - samples.code(row) * VREF
    assert sine.measure(rows)["residue_err_mv"] > 100


def test_swapped_reference_sign_is_caught():
    rows = record()
    for row in rows:
        row["vout"] += 2 * samples.code(row) * VREF
    assert sine.measure(rows)["residue_err_mv"] > 400


def test_swapped_output_sign_is_caught():
    rows = record()
    for row in rows:
        row["vout"] = -row["vout"]
    assert sine.measure(rows)["residue_err_mv"] > 400


@pytest.mark.parametrize("first, second", [(0.003, -0.001), (-0.001, 0.003)])
def test_worst_point_in_either_order(first, second):
    rows = record()
    rows[-20]["vout"] += first
    rows[-20 + 16]["vout"] += second
    assert sine.measure(rows)["residue_err_mv"] == pytest.approx(3 - 2 / 32, rel=0.1)


def test_only_the_last_32_conversions_count():
    rows = record()
    rows[3]["vout"] += 0.1
    assert sine.measure(rows)["residue_err_mv"] == pytest.approx(0, abs=1e-4)


def test_table_round_trip(tmp_path):
    rows = sine.read(write(tmp_path / "sine_samples.txt", record(-3e-9)))
    assert len(rows) == 42
    assert sine.measure(rows)["delay_ns"] == pytest.approx(-3, abs=1e-3)
    assert sine.main([str(tmp_path)]) == 0


def test_short_record_fails(tmp_path):
    with pytest.raises(sine.SineError, match="conversions"):
        sine.read(write(tmp_path / "sine_samples.txt", record(conversions=41)))


def test_repeated_instant_fails(tmp_path):
    rows = record()
    rows[20]["instant"] = rows[19]["instant"]
    with pytest.raises(sine.SineError, match="clock period"):
        sine.read(write(tmp_path / "sine_samples.txt", rows))


def test_changing_sine_fails(tmp_path):
    rows = record()
    rows[30]["frequency"] *= 2
    with pytest.raises(sine.SineError, match="changes"):
        sine.read(write(tmp_path / "sine_samples.txt", rows))


def test_missing_column_fails(tmp_path):
    columns = tuple(name for name in sine.COLUMNS if name != "instant")
    with pytest.raises(sine.SineError):
        sine.read(write(tmp_path / "sine_samples.txt", record(), columns))


def test_garbled_table_fails(tmp_path):
    path = write(tmp_path / "sine_samples.txt", record())
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace(lines[7].split()[2], "0.1.2", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sine.SineError):
        sine.read(path)
    assert sine.main([str(tmp_path)]) == 1


def test_missing_table_fails(tmp_path):
    assert sine.main([str(tmp_path)]) == 1
