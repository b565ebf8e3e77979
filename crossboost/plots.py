# ==============================================================================
# plots.py  Figures of the datasheet from a sign-off run
# ==============================================================================
"""Draws the datasheet's figures from a sign-off run folder into doc/.

    python3 -m crossboost.plots [--run build/signoff/stage1] [--out doc] [--label TEXT] [--figures ...]
"""

import argparse
import math
import re
import sys
from pathlib import Path

from crossboost import ngspice, residue, samples

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "stage1"
OUT = ROOT / "doc"

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURES = ("residue", "gain", "model")

GAIN_RANGE = 0.5  # V, differential output
GAIN_LIMIT = 66   # dB, the dc_gain row
CURVE_COLUMNS = ("vo", "vi", "vo2", "vi2")
SPECTRUM_COLUMNS = ("frequency_hz", "power_dbfs")
LINEARITY_COLUMNS = ("code", "dnl_lsb", "inl_lsb")
SPECTRA = (("spectrum_1mhz.txt", "about 1 MHz"), ("spectrum_2mhz4.txt", "about 2.4 MHz"))
LINEARITY = "linearity.txt"

SPECTRUM_FLOOR_DBFS = -140  # lowest power drawn; the Nyquist bin of a coherent record can hold almost nothing
SIZE = (7.5, 5.0)  # inches at 80 dpi, 600 x 400 px
DPI = 80
SCRIPT = "crossboost/plots.py"


class PlotError(ValueError):
    """An input of a figure that is missing, garbled or incomplete."""


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def _columns(path, names, least_rows=1):
    try:
        return ngspice.columns(path, names, least_rows=least_rows)
    except ngspice.TableError as error:
        raise PlotError(str(error)) from None


def read_curve(path):
    """The amp_dc bench's sweep: differential output and input with the pair (vo, vi) and without (vo2, vi2)."""
    return _columns(path, CURVE_COLUMNS, least_rows=3)


def read_spectrum(path):
    """Frequencies (Hz, rising) and power (dBFS) of one of the model's spectra."""
    table = _columns(path, SPECTRUM_COLUMNS, least_rows=2)
    frequencies, power = table["frequency_hz"], table["power_dbfs"]
    if frequencies[0] < 0 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise PlotError(f"{path}: frequencies are not positive and rising")
    return frequencies, power


def read_linearity(path):
    """Codes (whole, rising), DNL and INL in LSB from the model's code-density run."""
    table = _columns(path, LINEARITY_COLUMNS, least_rows=2)
    codes = table["code"]
    if any(code != round(code) for code in codes):
        raise PlotError(f"{path}: a code is not a whole number")
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise PlotError(f"{path}: codes do not rise")
    return [int(code) for code in codes], table["dnl_lsb"], table["inl_lsb"]


def core_source(folder):
    """'extracted core' where the bench run simulated the core from its layout, else 'schematic'."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{cells}: no such netlist, so the core's source is unknown")
    extracted = re.search(r"(?m)^\*\s*core, extracted", cells.read_text())
    return "extracted core" if extracted else "schematic"


# ------------------------------------------------------------------------------
# Figures' data
# ------------------------------------------------------------------------------
def incremental_gain(vo, vi, limit=GAIN_RANGE):
    """Incremental gain d vo / d vi between neighbouring rows with both outputs within +-limit.

    Returns (levels, gains_db, latched): the mid-step outputs, their gains in dB, and the number
    of steps whose gain is zero or negative, which a latching stage gives and dB cannot show.
    """
    levels, gains, latched = [], [], 0
    for k in range(1, len(vo)):
        if abs(vo[k]) > limit or abs(vo[k - 1]) > limit:
            continue
        step = vi[k] - vi[k - 1]
        if step == 0:
            raise PlotError(f"input does not move between rows {k} and {k + 1}")
        gain = (vo[k] - vo[k - 1]) / step
        if gain <= 0:
            latched += 1
            continue
        levels.append(0.5 * (vo[k] + vo[k - 1]))
        gains.append(20 * math.log10(gain))
    if not levels and not latched:
        raise PlotError(f"no step of the sweep lies within +-{limit:g} V")
    return levels, gains, latched


def ideal_code(vin, vref):
    """D from the ideal thresholds (2k - 5) Vref / 8."""
    return sum(vin > threshold for threshold in residue.thresholds(vref)) - 3


def residue_points(rows):
    """The staircase's inputs, outputs and errors after the fitted offset (mV), and its mean Vref."""
    ramp, error, offset = residue.staircase(rows)
    return {
        "vin": [row["vin"] for row in ramp],
        "vout": [row["vout"] for row in ramp],
        "error_mv": [1e3 * value for value in error],
        "offset_mv": 1e3 * offset,
        "vref": sum(row["vref"] for row in ramp) / len(ramp),
    }


def ideal_segments(vref, low=-0.5, high=0.5):
    """The ideal transfer as one (vin, vout) pair of ends per code, between low and high."""
    edges = [low] + [threshold for threshold in residue.thresholds(vref) if low < threshold < high] + [high]
    segments = []
    for start, stop in zip(edges, edges[1:]):
        code = ideal_code(0.5 * (start + stop), vref)
        segments.append(([start, stop], [4 * start - code * vref, 4 * stop - code * vref]))
    return segments


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------
def bench_runs(run, bench):
    """Folders of one bench's runs, by name (tt, ss_cold_temp_125, ...)."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: no runs of the {bench} bench")
    found = {path.name: path for path in sorted(folder.iterdir()) if path.is_dir()}
    if not found:
        raise PlotError(f"{folder}: no runs of the {bench} bench")
    return found


def stage_corners(run):
    """Residue points of the nominal stage runs at every corner, and the core's source."""
    runs = bench_runs(run, "stage")
    points, sources = {}, set()
    for corner in CORNERS:
        if corner not in runs:
            raise PlotError(f"{Path(run) / 'spec' / 'stage'}: no nominal run at {corner}")
        points[corner] = residue_points(samples.read(runs[corner] / "stage_samples.txt"))
        sources.add(core_source(runs[corner]))
    return points, " and ".join(sorted(sources))


def gain_curves(run):
    """Incremental gain with and without the pair, by corner and temperature, and the core's source."""
    curves, sources = {}, set()
    for name, folder in bench_runs(run, "amp_dc").items():
        match = re.fullmatch(r"(.+)_temp_(-?\d+(?:\.\d+)?)", name)
        if not match:
            raise PlotError(f"{folder}: not a corner and temperature")
        table = read_curve(folder / "amp_dc_curve.txt")
        try:
            with_pair = incremental_gain(table["vo"], table["vi"])
            plain = incremental_gain(table["vo2"], table["vi2"])
        except PlotError as error:
            raise PlotError(f"{folder / 'amp_dc_curve.txt'}: {error}") from None
        curves.setdefault(match.group(1), {})[float(match.group(2))] = (with_pair, plain)
        sources.add(core_source(folder))
    return curves, " and ".join(sorted(sources))


def model_corners(run):
    """The model's curves by corner; corners whose folder holds none of the files are left out."""
    folder = Path(run) / "spec" / "model"
    wanted = [name for name, _ in SPECTRA] + [LINEARITY]
    found = {}
    if not folder.is_dir():
        return found
    for path in sorted(folder.iterdir()):
        present = [name for name in wanted if (path / name).is_file()]
        if not path.is_dir() or not present:
            continue
        if len(present) < len(wanted):
            missing = ", ".join(name for name in wanted if name not in present)
            raise PlotError(f"{path}: lacks {missing}")
        found[path.name] = {
            "spectra": [(title, read_spectrum(path / name)) for name, title in SPECTRA],
            "linearity": read_linearity(path / LINEARITY),
        }
    return found


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(plt, figure, path, note):
    figure.text(0.01, 0.005, note, fontsize=6, color="dimgrey", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": f"{SCRIPT}, generated, do not edit"})
    plt.close(figure)
    return path


def draw_residue(points, path, note):
    plt = _pyplot()
    figure, (transfer, error) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(3, 2))
    vref = points["tt"]["vref"] if "tt" in points else next(iter(points.values()))["vref"]
    for index, (vins, vouts) in enumerate(ideal_segments(vref)):
        transfer.plot(vins, vouts, color="grey", linewidth=1.0, label="4 Vin - D Vref" if index == 0 else None)
    for (corner, data), marker in zip(points.items(), "os^"):
        transfer.plot(data["vin"], data["vout"], marker, markersize=3, fillstyle="none", label=corner)
        error.plot(data["vin"], data["error_mv"], marker + "-", markersize=3, linewidth=0.8,
                   label=f"{corner} (offset {data['offset_mv']:+.2f} mV)")
    transfer.set_ylabel("residue (V)", fontsize=8)
    transfer.legend(fontsize=7, loc="upper left")
    error.set_ylabel("error after offset (mV)", fontsize=8)
    error.set_xlabel("differential input Vin (V)", fontsize=8)
    error.legend(fontsize=6, loc="lower left", ncol=3)
    for axis in (transfer, error):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    return _save(plt, figure, path, note)


def draw_gain(curves, path, note):
    plt = _pyplot()
    figure, axes = plt.subplots(1, len(curves), figsize=SIZE, sharey=True, squeeze=False)
    temps = sorted({temp for runs in curves.values() for temp in runs})
    colors = {temp: f"C{index}" for index, temp in enumerate(temps)}
    legend = {}
    for axis, corner in zip(axes[0], sorted(curves, key=_corner_order)):
        latched = []
        for temp in sorted(curves[corner]):
            (levels, gains, bad), (plain_levels, plain_gains, plain_bad) = curves[corner][temp]
            legend[f"{temp:g} C, pair"], = axis.plot(levels, gains, "-", linewidth=0.9, color=colors[temp])
            legend[f"{temp:g} C, plain"], = axis.plot(plain_levels, plain_gains, "--", linewidth=0.9, color=colors[temp])
            if bad:
                latched.append(f"{temp:g} C pair: {bad}")
            if plain_bad:
                latched.append(f"{temp:g} C plain: {plain_bad}")
        axis.axhline(GAIN_LIMIT, color="grey", linestyle=":", linewidth=0.8)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("differential output (V)", fontsize=8)
        axis.set_xlim(-GAIN_RANGE, GAIN_RANGE)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
        if latched:
            axis.text(0.02, 0.02, "steps with gain <= 0: " + ", ".join(latched), transform=axis.transAxes,
                      fontsize=6, color="red")
    axes[0][0].set_ylabel("incremental gain (dB)", fontsize=8)
    order = sorted(legend, key=lambda label: (float(label.split()[0]), label))
    axes[0][-1].legend([legend[label] for label in order], order, fontsize=6, loc="lower right")
    return _save(plt, figure, path, note)


def draw_model(corner, data, path, note):
    plt = _pyplot()
    figure, axes = plt.subplots(2, 2, figsize=SIZE)
    for axis, (title, (frequencies, power)) in zip(axes[0], data["spectra"]):
        # the model removes the mean, so the DC bin holds nothing
        shown = [(frequency / 1e6, value) for frequency, value in zip(frequencies, power) if frequency > 0]
        axis.plot([point[0] for point in shown], [point[1] for point in shown], linewidth=0.6)
        axis.set_ylim(SPECTRUM_FLOOR_DBFS, 5)
        axis.set_title(f"{corner}, input {title}", fontsize=9)
        axis.set_xlabel("frequency (MHz)", fontsize=8)
        axis.set_ylabel("power (dBFS)", fontsize=8)
    codes, dnl, inl = data["linearity"]
    for axis, values, name in ((axes[1][0], dnl, "DNL"), (axes[1][1], inl, "INL")):
        axis.plot(codes, values, linewidth=0.6)
        axis.set_title(f"{corner}, {name}", fontsize=9)
        axis.set_xlabel("code", fontsize=8)
        axis.set_ylabel(f"{name} (LSB)", fontsize=8)
    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    return _save(plt, figure, path, note)


def _corner_order(corner):
    return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def draw(figure, run, out, label):
    """Draw one figure; returns the PNGs written."""
    if figure == "residue":
        points, source = stage_corners(run)
        return [draw_residue(points, Path(out) / "residue_transfer.png",
                             f"stage bench, nominal, {source}; {label}; drawn by {SCRIPT}")]
    if figure == "gain":
        curves, source = gain_curves(run)
        return [draw_gain(curves, Path(out) / "amp_gain.png",
                          f"amp_dc bench, pair: {source}, plain: schematic; {label}; drawn by {SCRIPT}")]
    written = []
    for corner, data in model_corners(run).items():
        written.append(draw_model(corner, data, Path(out) / f"model_{corner}.png",
                                  f"model bench, pipeline model; {label}; drawn by {SCRIPT}"))
    if not written:
        print(f"plots: model: no model curves under {Path(run) / 'spec' / 'model'}, drawn without them")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crossboost.plots", description=__doc__.splitlines()[0])
    parser.add_argument("--run", default=str(RUN), help="sign-off run folder")
    parser.add_argument("--out", default=str(OUT), help="folder of the PNGs")
    parser.add_argument("--label", help="run named under each figure (default: the folder)")
    parser.add_argument("--figures", nargs="+", default=list(FIGURES), choices=FIGURES)
    arguments = parser.parse_args(argv)
    label = arguments.label or f"run {arguments.run}"
    if not (Path(arguments.run) / "spec").is_dir():
        print(f"plots: {arguments.run}: not a sign-off run folder (no spec/)", file=sys.stderr)
        return 1

    status = 0
    for figure in arguments.figures:
        try:
            for path in draw(figure, arguments.run, arguments.out, label):
                print(f"wrote {path}")
        except (PlotError, ngspice.TableError) as error:
            print(f"plots: {figure}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
