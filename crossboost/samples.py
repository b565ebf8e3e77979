# ==============================================================================
# samples.py  Reader of per-conversion sample tables
# ==============================================================================
"""Tables that the stage and start-up benches write with wrdata, one row per conversion."""

import math
from pathlib import Path

COLUMNS = ("time", "vin", "vout", "vref", "t0", "t1", "t2", "t3", "t4", "t5")


class SampleError(ValueError):
    """A sample table that is missing, garbled or too short to measure."""


def read(path, columns=COLUMNS):
    """Rows of a whitespace table whose header names every wanted column, as dicts of floats."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path}: no such sample table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SampleError(f"{path}: empty")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise SampleError(f"{path}: header lacks {', '.join(missing)}")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise SampleError(f"{path}:{number}: {len(words)} fields where the header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SampleError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        if not all(map(math.isfinite, values)):
            raise SampleError(f"{path}:{number}: a value is not finite")
        row = dict(zip(header, values))
        for bit in (name for name in columns if name[0] == "t" and name[1:].isdigit()):
            if row[bit] not in (0.0, 1.0):
                raise SampleError(f"{path}:{number}: {bit} is {row[bit]}, not 0 or 1")
        rows.append({name: row[name] for name in columns})

    times = [row["time"] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SampleError(f"{path}: sample times do not rise")
    return rows


def code(row):
    """The stage's decision D = (ones in the thermometer code) - 3."""
    return int(sum(row[f"t{k}"] for k in range(6))) - 3
