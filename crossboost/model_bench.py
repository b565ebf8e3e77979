# ==============================================================================
# model_bench.py  The model and model_check command benches
# ==============================================================================
"""Command benches of the pipeline model.

`model` runs the block benches at the sign-off corner, builds the pipeline from them and prints
sndr_db, sndr_nyquist_db, dnl_lsb and inl_lsb, with the noiseless dnl_static_lsb and
inl_static_lsb. `check` runs a 14-point staircase of the whole stage on transistors and the
noiseless model on the same inputs and codes, and prints residue_diff_mv. `summary` reads both
benches' logs from a sign-off run folder and gives each figure at every corner with the worst.
"""

import argparse
import os
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from crossboost import blocks, model, ngspice, residue, samples

VREF_NOMINAL = 0.499     # V at the pins, with the ladder's current through the source resistance
EDGE_MARGIN = 0.025      # V inside each comparator threshold
SETTLING = 3             # conversions before the staircase
FIRST_CLOCK_NS = 10
PERIOD_NS = 200


class BenchError(RuntimeError):
    """A bench that cannot produce its figures."""


# ------------------------------------------------------------------------------
# Staircase on transistors
# ------------------------------------------------------------------------------
def segment_ends(vref=VREF_NOMINAL, margin=EDGE_MARGIN, full=0.49):
    """Both ends of every code's input segment, EDGE_MARGIN inside its thresholds: 14 points."""
    points = [-full]
    for edge in residue.thresholds(vref):
        points += [edge - margin, edge + margin]
    return np.array(points + [full])


def _table(values):
    """PWL lines holding each value through one conversion, stepped 39 ns before its CLK edge."""
    pairs = [(0, values[0])]
    for index, value in enumerate(values[1:], start=1):
        edge = PERIOD_NS * (SETTLING + index) - 39
        pairs += [(edge - 1, values[index - 1]), (edge, value)]
    words = [f"{time}n {value:.6f}" for time, value in pairs]
    return ["+ " + "  ".join(words[k:k + 4]) for k in range(0, len(words), 4)]


def staircase_deck(stage_deck, points):
    """The stage bench's deck with its input staircase replaced by the given points."""
    lines = stage_deck.splitlines()
    conversions = SETTLING + len(points)
    stop = FIRST_CLOCK_NS + PERIOD_NS * conversions
    replaced = {"title": 0, "VIP": 0, "VIN": 0, "conversions": 0, "tran": 0, "length": 0}
    out = []
    skipping = False
    for number, line in enumerate(lines):
        words = line.split()
        if skipping and line.startswith("+"):
            continue
        skipping = False
        if number == 0:
            out.append(f"model_check: whole stage on a {len(points)}-point staircase")
            replaced["title"] += 1
        elif words[:2] in (["VIP", "IPS"], ["VIN", "INS"]) and words[-1].lower() == "pwl":
            sign = 1 if words[0] == "VIP" else -1
            out.append(line)
            out += _table([0.8 + sign * value / 2 for value in points])
            replaced[words[0]] += 1
            skipping = True
        elif words[:3] == ["let", "conversions", "="]:
            out.append(f"let conversions = {conversions}")
            replaced["conversions"] += 1
        elif words[:1] == ["tran"] and len(words) >= 3:
            out.append(" ".join(words[:2] + [f"{stop}n"] + words[3:]))
            replaced["tran"] += 1
        elif words[:3] == ["if", "length(time)", "<"]:
            out.append(f"if length(time) < {stop + 1}")
            replaced["length"] += 1
        else:
            out.append(line)
    missing = [name for name, count in replaced.items() if count != 1]
    if missing:
        raise BenchError(f"the stage deck has no single line for {', '.join(missing)}")
    return "\n".join(out) + "\n"


def transistor_staircase(folder, header, netlist, points, root=ngspice.ROOT):
    """Run the staircase on the whole stage and return its rows, the settling conversions left out."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "staircase_source.spice"
    source.write_text(staircase_deck((Path(root) / "benches" / "stage.spice").read_text(), points))
    deck = ngspice.bench_deck(source, header, netlist, root)
    ngspice.run(deck, folder, "staircase", ("stage_samples.txt",))
    rows = samples.read(folder / "stage_samples.txt")
    if len(rows) != SETTLING + len(points):
        raise BenchError(f"{len(rows)} conversions written, {SETTLING + len(points)} expected")
    return rows[SETTLING:]


def agreement(rows, stage):
    """Transistor output, model output and their difference at each point, V."""
    vin = np.array([row["vin"] for row in rows])
    code = np.array([samples.code(row) for row in rows])
    vref = np.array([row["vref"] for row in rows])
    measured = np.array([row["vout"] for row in rows])
    predicted = stage.residue(vin, code, vref)
    return vin, code, measured, predicted, measured - predicted


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------
def _environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run this through signoff")
    return [Path(os.environ[name]) for name in names]


def _write_curve(path, header, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.6g}" for value in row) + "\n")


def describe(stage):
    amplifier = stage.amplifier
    offsets = ", ".join(f"{1e3 * value:.1f}" for value in stage.offsets_v)
    mdac_ps = 1e12 * (stage.mdac_delay[1] - stage.mdac_delay[1].mean())
    skew_ns = 1e9 * (stage.comparator_delay[1] - stage.mdac_delay[1])
    return [
        f"stage one: Vref {1e3 * stage.vref:.1f} mV, noise {1e6 * stage.noise_v:.1f} uV rms",
        f"stage one: tau {1e9 * amplifier.tau_s:.2f} ns, slew {1e-6 * amplifier.slew_v_per_s:.0f} V/us, "
        f"{1e9 * amplifier.settle_s:.1f} ns from the DAC enable to the read",
        f"stage one: comparator errors {offsets} mV",
        f"stage one: output error {100 * stage.gain_error:.3f}% of the output, DAC level offsets "
        + " ".join(f"{1e3 * value:.2f}" for value in stage.level_error_v) + " mV for D = -3 to 3",
        "stage one: input delay about its mean " + " ".join(f"{value:.0f}" for value in mdac_ps) + " ps, "
        "comparator skew " + " ".join(f"{value:.2f}" for value in skew_ns) + " ns, at Vin "
        + " ".join(f"{value:.2f}" for value in stage.mdac_delay[0]) + " V",
    ]


def run_model():
    folder, header, netlist = _environment()
    runs = blocks.run(folder / "blocks", header, netlist)
    first = blocks.stage_one(runs)
    for line in describe(first):
        print(line)

    started = time.process_time()
    pipeline = model.scaled(first)
    result, curves = model.figures(pipeline)
    for name, file in (("sndr_db", "spectrum_1mhz.txt"), ("sndr_nyquist_db", "spectrum_2mhz4.txt")):
        frequency, (bins, power) = curves[name]
        print(f"{name}: {1e-6 * frequency:.4f} MHz tone, spectrum in {file}")
        _write_curve(folder / file, ("frequency_hz", "power_dbfs"), (bins, power))
    dnl, inl = curves["linearity"]
    _write_curve(folder / "linearity.txt", ("code", "dnl_lsb", "inl_lsb"), (np.arange(1, len(dnl) + 1), dnl, inl))

    ideal_flash = replace(pipeline, stages=pipeline.stages[:3] + [model.Stage(first.vref, flash=True)])
    flash_result, _ = model.figures(ideal_flash)
    print(f"with an ideal stage-four flash: SNDR {flash_result['sndr_db']:.2f} dB")
    print(f"figures of both pipelines in {time.process_time() - started:.1f} CPU-s, "
          f"ramp of {model.PER_CODE} samples an LSB")
    for name in ("sndr_db", "sndr_nyquist_db", "dnl_lsb", "inl_lsb", "dnl_static_lsb", "inl_static_lsb"):
        print(f"{name} = {result[name]:.4f}")
    return 0


def run_check():
    folder, header, netlist = _environment()
    runs = blocks.run(folder / "blocks", header, netlist, benches=("amp_dc", "track"))
    first = blocks.stage_one(runs, with_track=False)
    rows = transistor_staircase(folder / "staircase", header, netlist, segment_ends())
    vin, code, measured, predicted, difference = agreement(rows, first)
    print(f"{'vin_mv':>8} {'code':>4} {'transistors_mv':>14} {'model_mv':>9} {'diff_mv':>8}")
    for values in zip(vin, code, measured, predicted, difference):
        print(f"{1e3 * values[0]:8.1f} {values[1]:4d} {1e3 * values[2]:14.2f} {1e3 * values[3]:9.2f} "
              f"{1e3 * values[4]:8.3f}")
    print(f"residue_diff_mv = {1e3 * np.max(np.abs(difference)):.4f}")
    return 0


# ------------------------------------------------------------------------------
# Summary over corners
# ------------------------------------------------------------------------------
SUMMARY = (("sndr_db", "model", True), ("sndr_nyquist_db", "model", True), ("dnl_lsb", "model", False),
           ("inl_lsb", "model", False), ("dnl_static_lsb", "model", False), ("inl_static_lsb", "model", False),
           ("residue_diff_mv", "model_check", False))


def worst_corner(values, higher_is_better):
    """The corner whose figure is worst, and that figure."""
    if not values:
        raise BenchError("no corner to compare")
    pick = min if higher_is_better else max
    corner = pick(sorted(values), key=lambda name: values[name])
    return corner, values[corner]


def summary(run):
    """Each model figure at every corner of a sign-off run folder, and the worst."""
    lines = []
    for name, bench, higher_is_better in SUMMARY:
        values = {}
        for log in sorted(Path(run).glob(f"spec/{bench}/*/command.log")):
            figures = ngspice.printed(log.read_text())
            if name not in figures:
                raise BenchError(f"{log}: no {name}")
            values[log.parent.name] = figures[name]
        corner, value = worst_corner(values, higher_is_better)
        each = ", ".join(f"{where} {values[where]:.4g}" for where in sorted(values))
        lines.append(f"{name}: worst {value:.4g} at {corner} ({each})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Command benches of the pipeline model")
    parser.add_argument("bench", choices=("model", "check", "summary"))
    parser.add_argument("--run", default="build/signoff/stage1", help="sign-off run folder, for summary")
    args = parser.parse_args(argv)
    try:
        if args.bench == "summary":
            print("\n".join(summary(args.run)))
            return 0
        return run_model() if args.bench == "model" else run_check()
    except (BenchError, blocks.BlockError, model.ModelError, ngspice.SimulationError,
            ngspice.TableError, samples.SampleError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
