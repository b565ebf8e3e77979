# ==============================================================================
# samples.py  Reader of per-conversion sample tables
# ==============================================================================
"""Tables that the stage and start-up benches write with wrdata, one row per conversion."""

import os
import sys
from pathlib import Path

from crossboost import ngspice

COLUMNS = ("time", "vin", "vout", "vref", "t0", "t1", "t2", "t3", "t4", "t5")


class SampleError(ngspice.TableError):
    """A sample table that is missing, garbled or too short to measure."""


def read(path, columns=COLUMNS):
    """Rows of a whitespace table whose header names every wanted column, as dicts of floats."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path}: no such sample table")
    try:
        header, table = ngspice.read_table(path, columns)
    except ngspice.TableError as error:
        raise SampleError(str(error)) from None

    rows = []
    bits = [name for name in columns if name[0] == "t" and name[1:].isdigit()]
    for number, values in enumerate(table, start=2):
        row = dict(zip(header, values))
        for bit in bits:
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


def post_main(name, file_name, read_rows, measure, table, argv=None):
    """A bench's post script: reads file_name in FOLDER or $SIGNOFF_DIR, prints its figures as
    'name = value', and with --table each point first; returns 1 on a missing or garbled table."""
    argv = sys.argv[1:] if argv is None else argv
    show = "--table" in argv
    argv = [word for word in argv if word != "--table"]
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        rows = read_rows(folder / file_name)
        figures = measure(rows)
    except SampleError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    if show:
        print(table(rows))
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
