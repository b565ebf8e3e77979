# ==============================================================================
# residue.py  Residue error of the stage's 32-point staircase
# ==============================================================================
"""Residue error, code errors, Vref and largest residue from the stage bench's sample table.

Run as a post script of the stage bench: reads stage_samples.txt in $SIGNOFF_DIR and prints
residue_err_mv, code_errors, wrong_bit_mv, vref_mv and max_residue_mv; with --table FOLDER,
each point too.
"""

import sys

from crossboost import samples

POINTS = 32
THRESHOLD_ALLOWANCE = 0.045  # comparator threshold error the specification allows, V


def thresholds(vref):
    """Comparator thresholds t_k = (2k - 5) Vref / 8, k = 0..5."""
    return [(2 * k - 5) * vref / 8 for k in range(6)]


def past_thresholds(row):
    """How far Vin lies past each comparator's threshold on the side its decision denies, V (0 where right)."""
    distances = []
    for k, threshold in enumerate(thresholds(row["vref"])):
        past = threshold - row["vin"] if row[f"t{k}"] == 1 else row["vin"] - threshold
        distances.append(max(past, 0.0))
    return distances


def bad_bits(row):
    """Comparators whose decision no threshold within the allowance could give."""
    return sum(past > THRESHOLD_ALLOWANCE for past in past_thresholds(row))


def errors(rows):
    """out - (4 Vin - D Vref) for each point, V."""
    return [row["vout"] - (4 * row["vin"] - samples.code(row) * row["vref"]) for row in rows]


def staircase(rows):
    """The last POINTS conversions with their errors less the mean, and that mean; earlier ones settle the stage."""
    if len(rows) < POINTS:
        raise samples.SampleError(f"{len(rows)} conversions, the staircase needs {POINTS}")
    ramp = rows[-POINTS:]
    error = errors(ramp)
    offset = sum(error) / len(error)
    return ramp, [value - offset for value in error], offset


def measure(rows):
    """Figures of the staircase."""
    ramp, error, offset = staircase(rows)
    return {
        "residue_err_mv": 1e3 * max(abs(value) for value in error),
        "offset_mv": 1e3 * offset,
        "code_errors": sum(bad_bits(row) > 0 for row in ramp),
        "wrong_bit_mv": 1e3 * max(max(past_thresholds(row)) for row in ramp),
        "vref_mv": 1e3 * sum(row["vref"] for row in ramp) / len(ramp),
        "max_residue_mv": 1e3 * max(abs(row["vout"]) for row in ramp),
    }


def table(rows):
    """One line a point of the staircase: Vin, code, output and error after the offset."""
    ramp, error, _ = staircase(rows)
    lines = [f"{'vin_mv':>8} {'code':>4} {'vout_mv':>9} {'error_mv':>9}"]
    for row, value in zip(ramp, error):
        lines.append(f"{1e3 * row['vin']:8.1f} {samples.code(row):4d} {1e3 * row['vout']:9.2f} {1e3 * value:9.3f}")
    return "\n".join(lines)


def main(argv=None):
    return samples.post_main("residue", "stage_samples.txt", samples.read, measure, table, argv)


if __name__ == "__main__":
    sys.exit(main())
