# ==============================================================================
# blocks.py  Stage-one parameters from short block runs
# ==============================================================================
"""Runs the amp_dc, noise, comparators and track benches at one corner and reads the model's
stage-one parameters from what they print and write."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from crossboost import model, ngspice

BENCHES = ("amp_dc", "noise", "comparators", "track")
COMPARATORS = 6
GAIN_ERROR_LIMIT = 0.01      # relative output error a working stage can show
LEVEL_ERROR_LIMIT = 0.02     # V, DAC level offset a working stage can show


class BlockError(ValueError):
    """A block run's output that is missing, garbled or from no working stage."""


def _columns(path, names, least_rows):
    """The named columns of a block run's table; a missing or garbled table is a BlockError."""
    try:
        return ngspice.columns(path, names, least_rows=least_rows)
    except ngspice.TableError as error:
        raise BlockError(str(error)) from None


# ------------------------------------------------------------------------------
# Amplifier curve
# ------------------------------------------------------------------------------
def amplifier_curve(path, span=0.6):
    """Differential output and input of the paired amplifier, both sweep directions averaged.

    The input is taken relative to its value at zero output, where the bench has cancelled the
    offset; the output spans at least +-span.
    """
    table = _columns(path, ("vo", "vi"), 20)
    output, inputs = np.array(table["vo"]), np.array(table["vi"])
    turn = int(np.argmax(output))
    grid = np.linspace(-span, span, 241)
    branches = []
    for part in (slice(0, turn + 1), slice(turn, None)):
        vo, vi = output[part], inputs[part]
        order = np.argsort(vo)
        vo, vi = vo[order], vi[order]
        if vo[0] > -span or vo[-1] < span or np.any(np.diff(vo) <= 0):
            raise BlockError(f"{path}: a sweep does not cover +-{span} V with a rising output")
        branches.append(np.interp(grid, vo, vi))
    curve = (branches[0] + branches[1]) / 2
    curve -= np.interp(0.0, grid, curve)
    if np.any(np.diff(curve) <= 0):
        raise BlockError(f"{path}: the amplifier's input does not rise with its output")
    return grid, curve


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------
COMPARATOR_LINE = re.compile(r"comparator (\d+): threshold between (\S+) and (\S+) mV, error (\S+) mV")
LEVEL_LINE = re.compile(r"level (\S+) V: MDAC samples (\S+) ns before P1E falls, comparator (\S+) ns after t0")
EDGE_LINE = re.compile(r"P1E falls (\S+) ns and P1 (\S+) ns after t0")


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BlockError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"{where}: {text} is not finite")
    return value


def comparator_offsets(log):
    """Threshold error of each of the six comparators, V, in comparator order."""
    found = {}
    for line in log.splitlines():
        match = COMPARATOR_LINE.search(line)
        if match:
            found[int(match.group(1))] = _number(match.group(4), "comparators") * 1e-3
    if sorted(found) != list(range(COMPARATORS)):
        raise BlockError(f"comparators: errors of comparators {sorted(found)} printed, six expected")
    if "threshold_err_mv" not in ngspice.printed(log):
        raise BlockError("comparators: the search did not finish (no threshold_err_mv)")
    return np.array([found[k] for k in range(COMPARATORS)])


def input_noise(log):
    """Input-referred noise, V rms, .noise plus kT/C."""
    figures = ngspice.printed(log)
    if "input_noise_uv" not in figures:
        raise BlockError("noise: no input_noise_uv printed")
    value = figures["input_noise_uv"]
    if not 0 < value < 1e4:
        raise BlockError(f"noise: input_noise_uv = {value} is no noise figure")
    return value * 1e-6


def track_delays(log):
    """MDAC and comparator sampling instants after t0 against differential input, s.

    The bench holds VINN at 1.6 V less VINP's level L, so Vin = 2 L - 1.6 V.
    """
    edges = [EDGE_LINE.search(line) for line in log.splitlines()]
    edges = [match for match in edges if match]
    if len(edges) != 1:
        raise BlockError("track: the P1E edge line is missing or repeated")
    p1e_ns = _number(edges[0].group(1), "track")
    levels, mdac, comparator = [], [], []
    for line in log.splitlines():
        match = LEVEL_LINE.search(line)
        if match:
            level = _number(match.group(1), "track")
            levels.append(2 * level - 1.6)
            mdac.append((p1e_ns - _number(match.group(2), "track")) * 1e-9)
            comparator.append(_number(match.group(3), "track") * 1e-9)
    if len(levels) != 5 or np.any(np.diff(levels) <= 0):
        raise BlockError(f"track: {len(levels)} levels printed in order, five expected")
    return np.array(levels), np.array(mdac), np.array(comparator)


def held_points(path):
    """Held conversions of the track bench: Vin, output, Vref and code, each an array."""
    table = _columns(path, ("vin", "vout", "vref", "code"), 5)
    points = {name: np.array(values) for name, values in table.items()}
    if np.any(points["code"] != np.round(points["code"])) or np.any(np.abs(points["code"]) > 3):
        raise BlockError(f"{path}: a code is not an integer from -3 to 3")
    if np.any(np.abs(points["vref"] - 0.5) > 0.1):
        raise BlockError(f"{path}: Vref is not near 0.5 V")
    if np.any(np.abs(points["vin"]) > 1.5) or np.any(np.abs(points["vout"]) > 2.5):
        raise BlockError(f"{path}: an input or output lies beyond the supplies")
    if len(set(points["code"])) < 3:
        raise BlockError(f"{path}: fewer than three codes held")
    return points


def settling(path, vref, period=200e-9, first=10e-9):
    """Linear time constant, slew rate and time from the DAC enable to the read, from the track
    bench's output over its two held conversions of largest residue (codes -3 and +3)."""
    table = _columns(path, ("time", "vout_pins"), 100)
    time, vout = np.array(table["time"]), np.array(table["vout_pins"])
    results = []
    for conversion in (6, 14):
        start = first + conversion * period + period / 2
        read = first + (conversion + 1) * period - 1e-9
        window = (time >= start) & (time <= read)
        t, v = time[window], vout[window]
        if len(t) < 20:
            raise BlockError(f"{path}: too few points in the hold phase of conversion {conversion}")
        final = np.interp(read, t, v)
        if abs(final) < 0.3 * vref:
            raise BlockError(f"{path}: conversion {conversion} holds {final:.3f} V, no large residue")
        error = np.abs(v - final) / abs(final)
        leaving = np.nonzero(error < 0.98)[0]
        if len(leaving) == 0:
            raise BlockError(f"{path}: the output never leaves reset in conversion {conversion}")
        enable = t[leaving[0]]
        slopes = np.abs(np.diff(v) / np.diff(t))
        slew = float(np.max(slopes))
        linear = (error < 0.1) & (error > 2e-3) & (t > enable)
        if np.count_nonzero(linear) < 5:
            raise BlockError(f"{path}: too few points of linear settling in conversion {conversion}")
        fit = np.polyfit(t[linear], np.log(error[linear]), 1)
        if fit[0] >= 0:
            raise BlockError(f"{path}: the output does not settle in conversion {conversion}")
        results.append((-1 / fit[0], slew, read - enable))
    tau = max(result[0] for result in results)
    slew = min(result[1] for result in results)
    settle = min(result[2] for result in results)
    return tau, slew, settle


# ------------------------------------------------------------------------------
# Stage one
# ------------------------------------------------------------------------------
def injection_fit(points, amplifier):
    """Relative output error and the offset of each code's DAC level, by least squares, from what
    the held residues show beyond the amplifier's settled charge balance.

    The track bench reads its held conversions at the instant that the amplifier's settling is
    computed for, so the settled curve is taken off first and the terms hold only what remains.
    Every code from -3 to 3 must be held at least once; the output term comes from the codes held
    at more than one level. Terms that no working stage could have are a BlockError.
    """
    codes = points["code"].astype(int)
    missing = sorted(set(range(-3, 4)) - set(codes))
    if missing:
        raise BlockError(f"no held conversion of code {', '.join(map(str, missing))}")
    ideal = model.STAGE_GAIN * points["vin"] - codes * points["vref"]
    slope = np.polyfit(ideal, points["vout"], 1)[0]
    if not slope > 0:
        raise BlockError(f"the held output falls with 4 Vin - D Vref (slope {slope:.3f})")

    rest = points["vout"] - amplifier.settled(amplifier.static(ideal))
    terms = np.column_stack([ideal] + [(codes == code).astype(float) for code in range(-3, 4)])
    if np.linalg.matrix_rank(terms) < 8:
        raise BlockError("the held conversions do not separate the output term from the code offsets")
    solution = np.linalg.lstsq(terms, rest, rcond=None)[0]
    gain_error, level_error = solution[0], solution[1:]

    if abs(gain_error) > GAIN_ERROR_LIMIT:
        raise BlockError(f"the held conversions give an output error of {100 * gain_error:.2f}%, "
                         f"beyond {100 * GAIN_ERROR_LIMIT:.0f}%")
    worst = int(np.argmax(np.abs(level_error)))
    if abs(level_error[worst]) > LEVEL_ERROR_LIMIT:
        raise BlockError(f"the held conversions give a DAC level offset of {1e3 * level_error[worst]:.1f} mV "
                         f"at D = {worst - 3}, beyond {1e3 * LEVEL_ERROR_LIMIT:.0f} mV")
    return gain_error, level_error


@dataclass
class Runs:
    """Logs and folders of the block runs at one corner."""
    logs: dict
    folder: Path


def stage_one(runs, with_track=True):
    """Stage one's model parameters from the block runs."""
    folder = runs.folder
    points = held_points(folder / "track" / "track_held.txt")
    vref = float(np.mean(points["vref"]))
    output_v, input_v = amplifier_curve(folder / "amp_dc" / "amp_dc_curve.txt")
    tau, slew, settle = settling(folder / "track" / "track_output.txt", vref)
    amplifier = model.Amplifier(output_v, input_v, model.BETA, tau, slew, settle)
    gain_error, level_error = injection_fit(points, amplifier)
    stage = model.Stage(vref, amplifier=amplifier, gain_error=gain_error, level_error_v=level_error)
    if "comparators" in runs.logs:
        stage.offsets_v = comparator_offsets(runs.logs["comparators"])
    if "noise" in runs.logs:
        stage.noise_v = input_noise(runs.logs["noise"])
    if with_track:
        levels, mdac, comparator = track_delays(runs.logs["track"])
        stage.mdac_delay = (levels, mdac)
        stage.comparator_delay = (levels, comparator)
    return stage


def run(folder, header, netlist, benches=BENCHES, root=ngspice.ROOT):
    """Run each bench's deck at the corner of header, each in its own folder."""
    folder = Path(folder)
    outputs = {"amp_dc": ("amp_dc_curve.txt",), "track": ("track_held.txt", "track_output.txt")}
    logs = {}
    for bench in benches:
        deck = ngspice.bench_deck(Path(root) / "benches" / f"{bench}.spice", header, netlist, root)
        logs[bench] = ngspice.run(deck, folder / bench, bench, outputs.get(bench, ()))
    return Runs(logs, folder)
