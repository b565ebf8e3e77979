# ==============================================================================
# ngspice.py  Deck runner and table reader
# ==============================================================================
"""Runs ngspice decks in batch mode and reads the whitespace or CSV tables they write."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = (
    "set num_threads=1\n"
    "set ng_nomodcheck\n"
    "set norefvalue\n"
    "set numdgt=10\n"
    "set ngbehavior=hsa\n"
)

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*"
                    r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)\s*$", re.IGNORECASE)

# ngspice goes on after these with rc 0: a line it could not read is dropped,
# and a control command or vector it does not know prints nothing. A figure
# line such as 'error_mv = 0.4' must not count as an error.
FAILURE = re.compile(r"^\s*(?:pp)?error\b(?!\s*=)"
                     r"|is not a valid .* line"
                     r"|no such command available"
                     r"|is not available or has zero length", re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that failed or left out what it should have written."""


class TableError(ValueError):
    """A table that is missing, garbled or short."""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def subcircuits(text):
    """Names of the subcircuits that a netlist defines, lower case."""
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def _without(text, names):
    """The text less every subcircuit named in names."""
    names = {name.lower() for name in names}
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept)


def expand(path, supplied=frozenset(), root=ROOT, _seen=None):
    """A deck or netlist with its .include files inlined and the supplied subcircuits left out.

    Include paths are taken from the including file's folder, and $ROOT is the project's root,
    as in the sign-off's decks. A subcircuit that the supplied netlist already defines (a cell,
    or the extracted core) is dropped from the inlined copies.
    """
    path = Path(path).resolve()
    seen = set() if _seen is None else _seen
    if path in seen:
        return ""
    seen.add(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such deck or include file")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            target = " ".join(words[1:]).strip("'\"").replace("$ROOT", str(root))
            target = Path(target) if os.path.isabs(target) else path.parent / target
            lines.append(f"* {line.strip()}")
            lines.append(expand(target, supplied, root, seen))
        else:
            lines.append(line)
    return _without("\n".join(lines), supplied)


def kit_library():
    """The kit's SPICE netlist of the sky130_fd_sc_hd standard cells."""
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / os.environ.get("PDK", "sky130A")
    return kit / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def kit_cells(names, library=None):
    """The kit's definitions of the named standard cells."""
    library = Path(library) if library else kit_library()
    if not library.is_file():
        raise SimulationError(f"{library}: no standard-cell netlist")
    wanted, found, lines, keeping = {name.lower() for name in names}, set(), [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() in wanted:
            keeping = True
            found.add(words[1].lower())
        if keeping:
            lines.append(line)
        if keeping and words and words[0].lower() == ".ends":
            keeping = False
    missing = wanted - found
    if missing:
        raise SimulationError(f"{library} has no {', '.join(sorted(missing))}")
    return "\n".join(lines)


def bench_deck(path, header, netlist, root=ROOT):
    """A bench deck made whole for a plain ngspice run: the corner's header, the cells' netlist, then the deck.

    The deck's first line stays its title. Standard cells that the deck instantiates and the
    netlist lacks (the loads' clock buffers) come from the kit.
    """
    header, netlist = Path(header), Path(netlist)
    for given in (header, netlist):
        if not given.is_file():
            raise SimulationError(f"{given}: no such file")
    supplied = subcircuits(netlist.read_text())
    body = expand(path, supplied, root).splitlines()
    if not body:
        raise SimulationError(f"{path}: empty deck")
    used = {word.lower() for line in body if line[:1] in "xX" for word in line.split()
            if word.lower().startswith("sky130_fd_sc_hd__")}
    missing = used - supplied - subcircuits("\n".join(body))
    extra = [kit_cells(missing)] if missing else []
    return "\n".join([body[0], f".include {header}", f".include {netlist}"] + extra + body[1:]) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def printed(log):
    """Figures that a run printed as 'name = number', the last of each name."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run(deck, folder, name, outputs=()):
    """Run one deck in folder (written as NAME.spice, logged to NAME.log) and return its log.

    Fails when ngspice exits non-zero, reports an error, drops a line it cannot read, or leaves
    out one of the output files.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.spice").write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {folder / name}.spice")
    errors = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if errors:
        raise SimulationError(f"{folder / name}.spice: {errors[0]}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise SimulationError(f"{folder / name}.spice wrote no {', '.join(missing)}")
    return log


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_table(path, columns=(), delimiter=None, comment="#", least_rows=1):
    """Header names (lower case) and rows of floats from a table with one header line.

    Lines starting with comment are skipped. Every row must have the header's number of finite
    numbers, and the header must name every wanted column.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith(comment)]
    if not lines:
        raise TableError(f"{path}: empty")

    def split(line):
        return [word.strip() for word in line.split(delimiter)]

    header = [name.lower() for name in split(lines[0][1])]
    if all(map(_is_number, header)):
        raise TableError(f"{path}:{lines[0][0]}: no header line")
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise TableError(f"{path}: header lacks {', '.join(missing)}")
    rows = []
    for number, line in lines[1:]:
        words = split(line)
        if len(words) != len(header):
            raise TableError(f"{path}:{number}: {len(words)} fields where the header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise TableError(f"{path}:{number}: not a number in {line.strip()}") from None
        if not all(map(math.isfinite, values)):
            raise TableError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < least_rows:
        raise TableError(f"{path}: {len(rows)} rows, at least {least_rows} needed")
    return header, rows


def columns(path, names, **options):
    """The named columns of a table, each a list of floats."""
    header, rows = read_table(path, names, **options)
    return {name: [row[header.index(name.lower())] for row in rows] for name in names}
