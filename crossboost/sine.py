# ==============================================================================
# sine.py  Residue error of the stage on a sampled sine
# ==============================================================================
"""Residue error of the sine bench, with one offset and one sampling delay fitted.

Run as a post script of the sine bench: reads sine_samples.txt in $SIGNOFF_DIR and prints
residue_err_mv, delay_ns, offset_mv, wrong_bit_mv and max_residue_mv; with --table FOLDER, each
point too.
Vin is the source's sine at each conversion's sampling instant (P1E's fall) plus the fitted delay.
"""

import math
import sys

from crossboost import residue, samples

POINTS = 32
SETTLING = 10
COLUMNS = ("time", "instant", "vout", "vref", "t0", "t1", "t2", "t3", "t4", "t5", "amplitude", "frequency")

# delay search: a scan, then Gauss-Newton steps from the best point
DELAY_RANGE = 30e-9
DELAY_STEP = 0.1e-9
DELAY_TOLERANCE = 1e-16
NEWTON_STEPS = 20


class SineError(samples.SampleError):
    """A sine sample table that is missing, garbled or does not describe one steady sine."""


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------
def read(path):
    """Rows of the sample table, checked for one sine and one sampling instant a clock period."""
    try:
        rows = samples.read(path, COLUMNS)
    except samples.SampleError as error:
        raise SineError(str(error)) from None
    if len(rows) < SETTLING + POINTS:
        raise SineError(f"{path}: {len(rows)} conversions, the bench needs {SETTLING} to settle and {POINTS} to read")

    first = rows[0]
    if first["amplitude"] <= 0 or first["frequency"] <= 0:
        raise SineError(f"{path}: the sine's amplitude and frequency must be positive")
    if any(row["amplitude"] != first["amplitude"] or row["frequency"] != first["frequency"] for row in rows):
        raise SineError(f"{path}: the sine's amplitude or frequency changes between rows")

    # a meas that found no edge repeats the previous instant
    periods = [later["instant"] - earlier["instant"] for earlier, later in zip(rows, rows[1:])]
    period = sorted(periods)[len(periods) // 2]
    if period <= 0 or any(abs(value - period) > 0.05 * period for value in periods):
        raise SineError(f"{path}: sampling instants are not one clock period apart")
    if any(not row["instant"] < row["time"] < row["instant"] + period for row in rows):
        raise SineError(f"{path}: an output is not read within its own conversion")
    return rows


def source(row, delay):
    """The source's differential sine at the row's sampling instant plus delay, V."""
    return row["amplitude"] * math.sin(2 * math.pi * row["frequency"] * (row["instant"] + delay))


def taken(row, delay):
    """The row with Vin at its sampling instant plus delay, as the staircase's rows carry it."""
    return {**row, "vin": source(row, delay)}


def errors(rows, delay):
    """out - (4 Vin - D Vref) for each row, with Vin taken at the sampling instant plus delay, V."""
    return [row["vout"] - (4 * source(row, delay) - samples.code(row) * row["vref"]) for row in rows]


def spread(rows, delay):
    """Sum of squared errors about their mean, V^2."""
    values = errors(rows, delay)
    mean = sum(values) / len(values)
    return sum((value - mean) ** 2 for value in values)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
def slopes(rows, delay):
    """d(error)/d(delay) for each row, V/s."""
    return [-4 * row["amplitude"] * 2 * math.pi * row["frequency"]
            * math.cos(2 * math.pi * row["frequency"] * (row["instant"] + delay)) for row in rows]


def fit_delay(rows):
    """The constant sampling delay, s, that leaves the least squared error about the mean.

    The scan's step is far below a quarter period of the input, so the best step lies in the
    valley of the true minimum, where Gauss-Newton steps on the error's slope then settle.
    """
    steps = int(round(DELAY_RANGE / DELAY_STEP))
    scan = [index * DELAY_STEP for index in range(-steps, steps + 1)]
    delay = min(scan, key=lambda value: spread(rows, value))
    if abs(delay) >= DELAY_RANGE:
        raise SineError(f"the fitted delay reaches the search's edge of {DELAY_RANGE * 1e9:g} ns")

    for _ in range(NEWTON_STEPS):
        error, slope = errors(rows, delay), slopes(rows, delay)
        error_mean, slope_mean = sum(error) / len(error), sum(slope) / len(slope)
        weight = sum((value - slope_mean) ** 2 for value in slope)
        if weight == 0:
            raise SineError("the sine's slope is the same at every instant, so no delay can be fitted")
        step = -sum((e - error_mean) * (d - slope_mean) for e, d in zip(error, slope)) / weight
        # halve a step that does not lower the spread, so the fit never leaves the valley
        while abs(step) >= DELAY_TOLERANCE and spread(rows, delay + step) > spread(rows, delay):
            step /= 2
        if abs(step) < DELAY_TOLERANCE:
            return delay
        delay += step
    raise SineError(f"the delay fit did not settle within {NEWTON_STEPS} steps")


def record(rows):
    """The last POINTS conversions; earlier ones settle the stage."""
    if len(rows) < POINTS:
        raise SineError(f"{len(rows)} conversions, the record needs {POINTS}")
    return rows[-POINTS:]


def fitted(rows):
    """The record, its fitted delay, and each point's error less the mean of the errors."""
    points = record(rows)
    delay = fit_delay(points)
    values = errors(points, delay)
    offset = sum(values) / len(values)
    return points, delay, offset, [value - offset for value in values]


def measure(rows):
    """Figures of the sine record."""
    points, delay, offset, error = fitted(rows)
    return {
        "residue_err_mv": 1e3 * max(abs(value) for value in error),
        "delay_ns": 1e9 * delay,
        "offset_mv": 1e3 * offset,
        "wrong_bit_mv": 1e3 * max(max(residue.past_thresholds(taken(row, delay))) for row in points),
        "max_residue_mv": 1e3 * max(abs(row["vout"]) for row in points),
    }


def table(rows):
    """One line a conversion of the record: Vin at the fitted instant, code, output and error."""
    points, delay, _, error = fitted(rows)
    lines = [f"{'vin_mv':>8} {'code':>4} {'vout_mv':>9} {'error_mv':>9}"]
    for row, value in zip(points, error):
        lines.append(f"{1e3 * source(row, delay):8.1f} {samples.code(row):4d} {1e3 * row['vout']:9.2f} "
                     f"{1e3 * value:9.3f}")
    return "\n".join(lines)


def main(argv=None):
    return samples.post_main("sine", "sine_samples.txt", read, measure, table, argv)


if __name__ == "__main__":
    sys.exit(main())
