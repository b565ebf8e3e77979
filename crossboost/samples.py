# ==============================================================================
# samples.py  Reader of per-conversion sample tables
# ==============================================================================
"""Tables that the stage and start-up benches write with wrdata, one row per conversion."""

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
