# ==============================================================================
# startup.py  Conversions to settle after power-up
# ==============================================================================
"""Counts the conversions after VDD reaches 90% until the residue stays within 3 mV.

Run as a post script of the startup bench: reads startup_samples.txt and the line
'vdd90_ns = ...' of run.log in $SIGNOFF_DIR, and prints cycles_to_settle.
"""

import os
import re
import sys
from pathlib import Path

from crossboost import samples

WINDOW = 0.003  # V
IN_A_ROW = 3
REFERENCE = 3  # last conversions whose mean is the settled residue


def vdd90_ns(log_text):
    found = re.findall(r"(?m)^\s*vdd90_ns\s*=\s*(\S+)", log_text)
    if not found:
        raise samples.SampleError("run.log has no vdd90_ns line")
    try:
        return float(found[-1])
    except ValueError:
        raise samples.SampleError(f"vdd90_ns = {found[-1]} is not a number") from None


def cycles_to_settle(rows, vdd90):
    """Number of the conversion after vdd90 (counting from 1) from which every one is settled.

    Settled means within WINDOW of the mean of the last REFERENCE conversions, with their code, and the
    settled run must hold at least IN_A_ROW conversions before those last ones.
    Returns (count, settled); where none settles, count is one more than the conversions run.
    """
    after = [row for row in rows if row["time"] * 1e9 > vdd90]
    if len(after) < IN_A_ROW + REFERENCE:
        raise samples.SampleError(f"{len(after)} conversions after VDD reached 90%, too few to judge")
    final = sum(row["vout"] for row in after[-REFERENCE:]) / REFERENCE
    final_code = samples.code(after[-1])
    good = [abs(row["vout"] - final) <= WINDOW and samples.code(row) == final_code for row in after]
    start = len(good)
    while start > 0 and good[start - 1]:
        start -= 1
    if len(good) - start < IN_A_ROW + REFERENCE:
        return len(after) + 1, False
    return start + 1, True


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = folder / "run.log"
        if not log.is_file():
            raise samples.SampleError(f"{log}: no such log")
        count, settled = cycles_to_settle(samples.read(folder / "startup_samples.txt"), vdd90_ns(log.read_text()))
    except samples.SampleError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    if not settled:
        print(f"startup: no {IN_A_ROW} conversions in a row settled before the run ended", file=sys.stderr)
    print(f"cycles_to_settle = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
