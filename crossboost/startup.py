# ==============================================================================
# startup.py  Conversions to settle after power-up
# ==============================================================================
"""Counts the conversions after VDD reaches 90% until the residue stays within 3 mV of its right value.

Run as a post script of the startup bench: reads startup_samples.txt and the line
'vdd90_ns = ...' of run.log in $SIGNOFF_DIR, and prints cycles_to_settle and settled_error_mv.
A run that settles on a wrong code, or away from 4 Vin - D Vref, exits non-zero with no figure.
"""

import os
import re
import sys
from pathlib import Path

from crossboost import samples

WINDOW = 0.003  # V
IN_A_ROW = 3
REFERENCE = 3  # last conversions whose mean is the settled residue

# The bench holds Vin at 0.25 V, the middle of code D = 2.
CODE = 2

# The stage's own offset moves the settled residue off 4 Vin - D Vref (the stage
# bench's offset_mv is -0.09 mV at tt). 20 mV leaves room for a few mV of offset
# under mismatch, while a latched stage or a wrong code lies hundreds of mV off.
BOUND = 0.020  # V


class StartupFault(ValueError):
    """A start-up run that settles on a wrong code or away from the ideal residue."""


def vdd90_ns(log_text):
    found = re.findall(r"(?m)^\s*vdd90_ns\s*=\s*(\S+)", log_text)
    if not found:
        raise samples.SampleError("run.log has no vdd90_ns line")
    try:
        return float(found[-1])
    except ValueError:
        raise samples.SampleError(f"vdd90_ns = {found[-1]} is not a number") from None


def ideal(row):
    """4 Vin - D Vref at the pins for the bench's code D = 2."""
    return 4 * row["vin"] - CODE * row["vref"]


def settled_residue(rows):
    """Mean residue of the last REFERENCE conversions and its error against 4 Vin - D Vref, V."""
    last = rows[-REFERENCE:]
    codes = sorted({samples.code(row) for row in last})
    if codes != [CODE]:
        listed = ", ".join(f"{code:+d}" for code in codes)
        raise StartupFault(f"the last {REFERENCE} conversions decide D = {listed}, not {CODE:+d}: "
                           f"the stage never settled on its input")
    value = sum(row["vout"] for row in last) / REFERENCE
    error = value - sum(ideal(row) for row in last) / REFERENCE
    if abs(error) > BOUND:
        raise StartupFault(f"the residue settled at {1e3 * value:.1f} mV, {1e3 * error:+.1f} mV from "
                           f"4 Vin - D Vref, more than {1e3 * BOUND:.0f} mV: the stage is latched or stuck")
    return value, error


def cycles_to_settle(rows, vdd90):
    """Number of the conversion after vdd90 (counting from 1) from which every one is settled.

    Settled means code D = 2 and within WINDOW of the mean of the last REFERENCE conversions, which must
    lie within BOUND of 4 Vin - D Vref, and the settled run must hold at least IN_A_ROW conversions before
    those last ones. Returns (count, settled, error); where none settles, count is one more than the
    conversions run. Raises StartupFault where the end of the run is wrong.
    """
    after = [row for row in rows if row["time"] * 1e9 > vdd90]
    if len(after) < IN_A_ROW + REFERENCE:
        raise samples.SampleError(f"{len(after)} conversions after VDD reached 90%, too few to judge")
    final, error = settled_residue(after)
    good = [abs(row["vout"] - final) <= WINDOW and samples.code(row) == CODE for row in after]
    start = len(good)
    while start > 0 and good[start - 1]:
        start -= 1
    if len(good) - start < IN_A_ROW + REFERENCE:
        return len(after) + 1, False, error
    return start + 1, True, error


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = folder / "run.log"
        if not log.is_file():
            raise samples.SampleError(f"{log}: no such log")
        rows = samples.read(folder / "startup_samples.txt")
        count, settled, error = cycles_to_settle(rows, vdd90_ns(log.read_text()))
    except (samples.SampleError, StartupFault) as fault:
        print(f"startup: {fault}", file=sys.stderr)
        return 1
    if not settled:
        print(f"startup: no {IN_A_ROW} conversions in a row settled before the run ended", file=sys.stderr)
    print(f"cycles_to_settle = {count}")
    print(f"settled_error_mv = {1e3 * error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
