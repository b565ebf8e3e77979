# ==============================================================================
# crossings.py  Crossing-corner results of the shortest benches
# ==============================================================================
"""Tables of the crossing-corner runs that `make crossings` leaves in build/crossings, for doc/crossings.rst.

Figures come from signoff's values.csv of each run. A figure whose row the run leaves out (a
mismatch row under --samples 0) is read from the deck's own 'name = value' lines.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

SCRIPT = "crossboost/crossings.py"
RECORD_KEYS = ("bench", "corner", "command", "commit", "exit")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# figures with no row, shown beside the rows
EXTRA_FIGURES = {
    "stage":       {"code_errors": "points", "max_residue_mv": "mV", "vref_mv": "mV"},
    "comparators": {"vref_mv": "mV"},
    "sine":        {"delay_ns": "ns", "wrong_bit_mv": "mV", "max_residue_mv": "mV"},
}


class CrossingError(ValueError):
    """A run record, CPU time, values file or configuration that is missing or garbled."""


# ------------------------------------------------------------------------------
# Specification rows
# ------------------------------------------------------------------------------
@dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    local: bool  # held only at the corners it names, for a stated reason


@dataclass
class Figure:
    bench: str
    name: str
    unit: str = ""
    low: float | None = None
    high: float | None = None
    stretch_low: float | None = None
    stretch_high: float | None = None
    local_only: bool = False
    largest: bool = False  # show the greatest value and where, not the range
    note: str = ""

    def worst(self, values):
        """The (where, value) that comes closest to failing: least for a floor, greatest for a ceiling."""
        if self.low is not None or self.stretch_low is not None:
            return min(values, key=lambda item: item[1])
        return max(values, key=lambda item: item[1])

    def met(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def stretch_met(self, value):
        return (self.stretch_low is None or value >= self.stretch_low) and (
            self.stretch_high is None or value <= self.stretch_high)

    def binding(self):
        return self.low is not None or self.high is not None


def load_toml(path, what):
    """The parsed TOML file, or a CrossingError naming what was expected there."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no such {what}")
    try:
        return path, tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}") from None


def read_limits(path):
    """Specification rows of a limits file, as Row objects in file order."""
    path, data = load_toml(path, "limits file")
    rows = []
    for spec in data.get("spec", []):
        try:
            bench, figure = spec["figure"].split(".", 1)
            rows.append(Row(
                name=spec["name"], bench=bench, figure=figure, unit=spec.get("unit", ""),
                low=spec.get("min"), high=spec.get("max"), stretch=bool(spec.get("stretch", False)),
                local="corners" in spec and "reason" in spec))
        except (KeyError, ValueError, AttributeError):
            raise CrossingError(f"{path}: spec row {spec.get('name', '?')} lacks a name or a BENCH.FIGURE") from None
    if not rows:
        raise CrossingError(f"{path}: no spec rows")
    return rows


def figures_of(rows, bench):
    """Each figure of a bench with the bounds that hold at a crossing.

    A row that names its corners with a reason (a figure the specification states at tt alone) does
    not hold at a crossing; its figure is still shown.
    """
    figures = {}
    for row in (row for row in rows if row.bench == bench):
        figure = figures.setdefault(row.figure, Figure(bench, row.figure, row.unit))
        if row.local:
            continue
        if row.stretch:
            figure.stretch_low = _tighter(figure.stretch_low, row.low, max)
            figure.stretch_high = _tighter(figure.stretch_high, row.high, min)
        else:
            figure.low = _tighter(figure.low, row.low, max)
            figure.high = _tighter(figure.high, row.high, min)
    for name, unit in EXTRA_FIGURES.get(bench, {}).items():
        figures.setdefault(name, Figure(bench, name, unit))
    for name, (_, note) in DERIVED_FIGURES.get(bench, {}).items():
        figures.setdefault(name, Figure(bench, name, largest=True, note=note))
    for figure in figures.values():
        bounded = [row for row in rows if row.bench == bench and row.figure == figure.name
                   and (row.low is not None or row.high is not None)]
        figure.local_only = bool(bounded) and all(row.local for row in bounded)
    return list(figures.values())


def _tighter(current, new, pick):
    if new is None:
        return current
    return new if current is None else pick(current, new)


def cancellation(values):
    """Share of the first stage's output conductance that the pair cancels, 1 - A_plain/A_pair.

    Taken at each temperature from amp_dc's least gains with and without the pair. A stage that
    latches prints gain_min_db as 0 and counts as 1.
    """
    pair = dict(values.get("gain_min_db", []))
    plain = dict(values.get("gain_plain_min_db", []))
    found = []
    for where, gain in pair.items():
        if where not in plain:
            continue
        found.append((where, 1.0 if gain <= 0 else 1 - 10 ** ((plain[where] - gain) / 20)))
    return found


DERIVED_FIGURES = {
    "amp_dc": {"cancellation": (cancellation, "1 - A_plain/A_pair, latches at 1")},
}


# ------------------------------------------------------------------------------
# Crossing corners
# ------------------------------------------------------------------------------
def drawn_cells(path):
    """Cells that a configuration or the configurations it includes simulate from a layout."""
    path, data = load_toml(path, "configuration")
    cells = [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    if "include" in data:
        cells += drawn_cells(data["include"])
    return cells


def read_corners(path):
    """The corners that a crossings configuration adds, in file order (its includes are not read)."""
    path, data = load_toml(path, "configuration")
    corners = data.get("corner", [])
    for corner in corners:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise CrossingError(f"{path}: corner {corner.get('name', '?')} lacks {', '.join(missing)}")
    if not corners:
        raise CrossingError(f"{path}: no corners")
    return corners


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
@dataclass
class Run:
    bench: str
    corner: str
    command: str
    commit: str
    exit: int
    cpu_s: float
    values: dict  # figure name -> list of (where, value)
    netlists: set


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no such run record")
    record = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        key, equals, value = line.partition("=")
        if not equals or not key.strip():
            raise CrossingError(f"{path}:{number}: not a 'key = value' line")
        record[key.strip()] = value.strip()
    missing = [key for key in RECORD_KEYS if not record.get(key)]
    if missing:
        raise CrossingError(f"{path}: lacks {', '.join(missing)}")
    try:
        record["exit"] = int(record["exit"])
    except ValueError:
        raise CrossingError(f"{path}: exit {record['exit']} is not a number") from None
    return record


def read_cpu(path):
    """User plus system CPU seconds; /usr/bin/time puts a note above them when the command fails."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no such CPU time file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    try:
        user, system = (float(word) for word in lines[-1].split())
    except (IndexError, ValueError):
        raise CrossingError(f"{path}: last line is not 'user system' seconds") from None
    if not (math.isfinite(user) and math.isfinite(system)) or user < 0 or system < 0:
        raise CrossingError(f"{path}: CPU times {user} {system} are not usable")
    return user + system


def read_values(path, rows):
    """Figures of signoff's values.csv as {figure: [(where, value)]}, and the netlist kinds."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no such values file")
    figure_of = {row.name: row.figure for row in rows}
    with path.open(newline="") as handle:
        table = list(csv.reader(handle))
    if not table or table[0] != VALUES_HEADER:
        raise CrossingError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values, netlists, seen = {}, set(), set()
    for number, line in enumerate(table[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise CrossingError(f"{path}:{number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        name, where, text, _, netlist = line
        if name not in figure_of:
            raise CrossingError(f"{path}:{number}: row {name} is not in the limits")
        try:
            value = float(text)
        except ValueError:
            raise CrossingError(f"{path}:{number}: value {text} is not a number") from None
        if not math.isfinite(value):
            raise CrossingError(f"{path}:{number}: value {text} is not finite")
        netlists.add(netlist)
        # rows that share a figure repeat its values
        if (figure_of[name], where) in seen:
            continue
        seen.add((figure_of[name], where))
        values.setdefault(figure_of[name], []).append((where, value))
    return values, netlists


def read_deck_figures(folder, corner, wanted):
    """Figures that the deck or its post script printed as 'name = value', for those named in wanted."""
    values = {}
    logs = sorted(Path(folder).glob("*/run.log")) + sorted(Path(folder).glob("*/post.log"))
    for log in logs:
        where = run_setting(log.parent.name, corner)
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if not match or match.group(1) not in wanted:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise CrossingError(f"{log}: {match.group(1)} = {match.group(2)} is not a number") from None
            if not math.isfinite(value):
                raise CrossingError(f"{log}: {match.group(1)} = {match.group(2)} is not finite")
            values.setdefault(match.group(1), []).append((where, value))
    return values


def read_run(folder, rows):
    folder = Path(folder)
    record = read_record(folder / "run.txt")
    cpu = read_cpu(folder / "cpu.txt")
    spec = folder / "signoff" / "spec"
    values, netlists = {}, set()
    if record["exit"] == 0 or (spec / "values.csv").is_file():
        values, netlists = read_values(spec / "values.csv", rows)
    if record["exit"] == 0:
        wanted = {row.figure for row in rows if row.bench == record["bench"]}
        wanted = (wanted | set(EXTRA_FIGURES.get(record["bench"], {}))) - set(values)
        for name, found in read_deck_figures(spec / record["bench"], record["corner"], wanted).items():
            values[name] = found
    for name, (derive, _) in DERIVED_FIGURES.get(record["bench"], {}).items():
        found = derive(values)
        if found:
            values[name] = found
    return Run(record["bench"], record["corner"], record["command"], record["commit"], record["exit"], cpu,
               values, netlists)


def read_runs(root, rows):
    root = Path(root)
    if not root.is_dir():
        raise CrossingError(f"{root}: no such run folder")
    runs = [read_run(record.parent, rows) for record in sorted(root.glob("*/*/run.txt"))]
    if not runs:
        raise CrossingError(f"{root}: no runs")
    return runs


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def condition(where):
    """The temperature or other setting of a run that a worst figure fell at: '125 C', 'cycles 15'."""
    found = re.search(r"(\w+)=(-?[\d.]+)", where)
    if not found:
        return ""
    key, value = found.group(1), number(float(found.group(2)))
    return f"{value} C" if key == "temp" else f"{key} {value}"


def run_setting(folder, corner):
    """Where a run of one setting was made, from its folder's name: 'tt_temp_27' is 'tt temp=27'."""
    setting = folder[len(corner) + 1:] if folder.startswith(corner + "_") else ""
    key, _, value = setting.partition("_")
    return f"{corner} {key}={value}" if key and value else folder


def bound_text(figure):
    parts = []
    if figure.low is not None:
        parts.append(f"at least {number(figure.low)}")
    if figure.high is not None:
        parts.append(f"at most {number(figure.high)}")
    if figure.stretch_low is not None:
        parts.append(f"stretch {number(figure.stretch_low)}")
    if figure.stretch_high is not None:
        parts.append(f"stretch at most {number(figure.stretch_high)}")
    if not parts:
        parts.append("limit at tt only" if figure.local_only else "no limit")
    if figure.note:
        parts.append(figure.note)
    return ", ".join(parts)


def cell(figure, found):
    """Text of one figure at one crossing, and whether it misses its bound or its stretch bound."""
    if not found:
        return "not printed", figure.binding(), False
    if figure.largest or figure.binding() or figure.stretch_low is not None or figure.stretch_high is not None:
        where, value = figure.worst(found)
        text = number(value)
        if len(found) > 1:
            text += f" at {condition(where)}"
        return text, not figure.met(value), not figure.stretch_met(value)
    least, greatest = min(value for _, value in found), max(value for _, value in found)
    if len(found) > 1:
        return f"{number(least)} to {number(greatest)}", False, False
    return number(least), False, False


def bench_table(bench, figures, runs, order):
    lines = [
        f".. list-table:: {bench}",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
    ]
    for figure in figures:
        unit = f", {figure.unit}" if figure.unit else ""
        lines.append(f"     - {figure.name}{unit} ({bound_text(figure)})")
    lines += ["     - Result", "     - CPU time, min", "     - Run"]

    for run in sorted(runs, key=lambda run: (order.get(run.corner, len(order)), run.corner)):
        lines.append(f"   * - {run.corner}")
        missed, stretch_missed = [], []
        for figure in figures:
            if run.exit != 0 and figure.name not in run.values:
                lines.append("     - ")
                continue
            text, miss, stretch_miss = cell(figure, run.values.get(figure.name, []))
            lines.append(f"     - {text}")
            if miss:
                missed.append(figure.name)
            elif stretch_miss:
                stretch_missed.append(figure.name)
        if run.exit != 0:
            result = f"run failed (exit {run.exit})"
        elif missed:
            result = "missed: " + ", ".join(missed)
        else:
            result = "met"
        if stretch_missed and run.exit == 0:
            result += "; stretch missed: " + ", ".join(stretch_missed)
        lines.append(f"     - {result}")
        lines.append(f"     - {run.cpu_s / 60:.2f}")
        lines.append(f"     - ``{run.command}`` at commit {run.commit}")
    return lines


def corner_table(corners):
    lines = [
        ".. list-table:: Crossing corners",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Process",
        "     - VDD, V",
        "     - Temperature, C",
        "     - Resistors, capacitors",
    ]
    for corner in corners:
        passives = f"{corner.get('res', 'typical')}, {corner.get('cap', 'typical')}"
        lines += [f"   * - {corner['name']}", f"     - {corner['process']}", f"     - {corner['vdd']}",
                  f"     - {corner['temp']}", f"     - {passives}"]
    return lines


def document(corners, rows, runs, drawn=()):
    order = {corner["name"]: index for index, corner in enumerate(corners)}
    bench_order = list(dict.fromkeys(row.bench for row in rows))
    benches = sorted({run.bench for run in runs}, key=lambda name: (
        bench_order.index(name) if name in bench_order else len(bench_order), name))
    netlists = sorted(set().union(*(run.netlists for run in runs))) or ["unknown"]
    commits = sorted({run.commit for run in runs})

    title = "Stage-one MDAC: benches at the crossing corners"
    lines = [
        ".. " + "=" * 78,
        ".. crossings.rst  Shortest benches at the crossing corners",
        ".. " + "=" * 78,
        f".. Written by {SCRIPT} (make crossings) from the runs in build/crossings.",
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        "1 Corners",
        "=========",
        "",
        "The sign-off corners tt, ss_cold and ff_hot move process, supply, temperature and the passives together. "
        "The corners below take the combinations that those three leave out, and each block's shortest bench, with the "
        "whole stage on a sine, is run once at each, outside CI, by `make crossings`.",
        "",
    ]
    lines += corner_table(corners)
    lines += [
        "",
        "2 Results",
        "=========",
        "",
        "Every bench runs as the specification's rows run it. amp_dc and amp_loop sweep -40, 27 and 125 C at every "
        "corner and noise runs at 125 C, so for these the worst figure over the temperatures is given with the "
        "temperature where it fell. The comparators and the stage run at the corner's own temperature. Runs are "
        "nominal (no mismatch samples), so a row that the sign-off holds with mismatch is shown against the same "
        "limit on its nominal figure. The sine bench runs the whole stage on a sine 1 dB below full scale of 7 and of "
        "15 cycles in 32 conversions (1.09 and 2.34 MHz), and its worst figure is given with its cycle count.",
        "",
        (f"Every figure comes from runs at commit {commits[0]}, which signoff labels " if len(commits) == 1 else
         f"The figures come from runs at commits {' and '.join(commits)}, each named in its row, which signoff labels ")
        + f"{' and '.join(netlists)}. "
        + (f"The cells with a layout ({', '.join(drawn)}) are simulated from their extracted netlists and every "
           "other block from its schematic." if drawn else "Every block is simulated from its schematic."),
        "A limit comes from the specification's rows. A stretch bound gates nothing.",
        "",
    ]
    if "amp_dc" in benches:
        lines += [
            "The cancellation is the share of the first stage's output conductance that the cross-coupled pair "
            "cancels, taken as 1 - A_plain/A_pair from amp_dc's least gains with and without the pair at one "
            "temperature. The first stage latches where it reaches 1.",
            "",
        ]
    for index, bench in enumerate(benches, start=1):
        heading = f"2.{index} {bench}"
        figures = figures_of(rows, bench)
        if not figures:
            raise CrossingError(f"bench {bench} has no rows in the limits")
        lines += [heading, "-" * len(heading), "",
                  f"The table below gives the figures of {bench} at each crossing against their limits.", ""]
        lines += bench_table(bench, figures, [run for run in runs if run.bench == bench], order)
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossing-corner tables.")
    parser.add_argument("runs", help="folder of BENCH/CORNER run folders")
    parser.add_argument("--config", required=True, help="crossings configuration")
    parser.add_argument("--limits", required=True, action="append",
                        help="specification rows; again for the configuration's own rows")
    parser.add_argument("--output", required=True, help="document to write")
    args = parser.parse_args(argv)

    try:
        rows = [row for path in args.limits for row in read_limits(path)]
        corners = read_corners(args.config)
        runs = read_runs(args.runs, rows)
        text = document(corners, rows, runs, drawn_cells(args.config))
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)

    failed = [f"{run.bench} at {run.corner}" for run in runs if run.exit != 0]
    if failed:
        print(f"crossings: runs failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
