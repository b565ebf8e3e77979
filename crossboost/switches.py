# ==============================================================================
# switches.py  Transmission-gate resistance of the MDAC switches
# ==============================================================================
"""Sweep the on-resistance of the MDAC's transmission gates against signal level.

    python3 -m crossboost.switches [--plot doc/switch_ron.png] [--step 0.01]

Each gate is an nfet_01v8_lvt beside a pfet_01v8 at L = 0.15 um, or beside a pfet_01v8_lvt at
0.35 um for the summing node, swept from 0.3 to 1.2 V at ss_cold and ff_hot. Ron C uses the
capacitance that the gate charges.
"""

import argparse
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from crossboost import ngspice

ROOT = Path(__file__).resolve().parent.parent
PLOT = ROOT / "doc" / "switch_ron.png"


# ------------------------------------------------------------------------------
# Gates of the MDAC and the corners they are judged at
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Switch:
    name: str
    wn: float         # um
    wp: float         # um
    cap_pf: float     # capacitance charged through the gate
    low: float        # V, range of levels the gate passes
    high: float
    limit_ns: float   # largest Ron C allowed
    pmos: str = "sky130_fd_pr__pfet_01v8"
    lp: float = 0.15  # um


# Units are 283 fF at the high-capacitance corner; 20 fF more covers the bottom-plate
# parasitic and the junctions of the gates on it. The summing node carries four units
# and the amplifier's input, and passes VCMI, which the bias block holds between 0.90 V
# (ff_hot) and 1.07 V (ss_cold), 0.98 V at ss_cold with low resistors. The input gates
# are bootstrapped NMOS, whose delay against level the track bench measures, so they
# are not swept here.
UNIT_PF = 0.30
SWITCHES = (
    Switch("flip",     130, 260, UNIT_PF, 0.55, 1.05, 2.0),
    Switch("dac_vrefp",  4,  40, UNIT_PF, 1.05, 1.05, 2.0),
    Switch("dac_vcm",   16,   8, UNIT_PF, 0.80, 0.80, 2.0),
    Switch("dac_vrefn", 16,   4, UNIT_PF, 0.55, 0.55, 2.0),
    Switch("summing",   10,  20, 1.20,    0.90, 1.10, 5.0, "sky130_fd_pr__pfet_01v8_lvt", 0.35),
)


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float


CORNERS = {
    "ss_cold": Corner("ss", 1.62, -40.0),
    "ff_hot":  Corner("ff", 1.98, 125.0),
}

START, STOP = 0.3, 1.2
PROBE = 1e-3  # V across each gate


class SwitchTableError(ngspice.TableError):
    """A resistance table that is missing, garbled or empty."""


# ------------------------------------------------------------------------------
# Deck and sweep
# ------------------------------------------------------------------------------
def deck(corner, switches=SWITCHES, step=0.01):
    """ngspice deck that sweeps every gate at one corner and writes ron.txt."""
    settings = CORNERS[corner]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    lines = [
        f"Transmission-gate Ron at {corner}",
        f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {settings.process}",
        f".temp {settings.temp:g}",
        f"VDD vdd 0 {settings.vdd:g}",
        "VLEVEL a 0 0.8",
    ]
    for index, switch in enumerate(switches):
        lines += [
            f"VP{index} b{index} a {PROBE:g}",
            f"XN{index} a vdd b{index} 0 sky130_fd_pr__nfet_01v8_lvt w={switch.wn:g} l=0.15 "
            f"ad={0.29 * switch.wn:.4g} as={0.29 * switch.wn:.4g} "
            f"pd={2 * (switch.wn + 0.29):.4g} ps={2 * (switch.wn + 0.29):.4g}",
            f"XP{index} a 0 b{index} vdd {switch.pmos} w={switch.wp:g} l={switch.lp:g} "
            f"ad={0.29 * switch.wp:.4g} as={0.29 * switch.wp:.4g} "
            f"pd={2 * (switch.wp + 0.29):.4g} ps={2 * (switch.wp + 0.29):.4g}",
        ]
    names = [f"ron_{switch.name}" for switch in switches]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc VLEVEL {START:g} {STOP:g} {step:g}",
        *[f"let {name} = -{PROBE:g}/i(VP{index})" for index, name in enumerate(names)],
        "wrdata ron.txt " + " ".join(names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_table(path):
    """Levels and Ron per gate from a whitespace table with a header line.

    Returns (levels, {name: [ohm, ...]}), with the level column first.
    """
    try:
        header, rows = ngspice.read_table(path)
    except ngspice.TableError as error:
        raise SwitchTableError(str(error)) from None
    names = [name[4:] if name.startswith("ron_") else name for name in header[1:]]
    if not names:
        raise SwitchTableError(f"{path}: header names no gate")
    levels, columns = [], {name: [] for name in names}
    for number, values in enumerate(rows, start=2):
        if any(value <= 0 for value in values[1:]):
            raise SwitchTableError(f"{path}:{number}: a resistance is not a positive number")
        levels.append(values[0])
        for name, value in zip(names, values[1:]):
            columns[name].append(value)
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise SwitchTableError(f"{path}: levels do not rise")
    return levels, columns


def sweep(corner, switches=SWITCHES, step=0.01):
    """Run the sweep at one corner; returns what read_table returns."""
    with tempfile.TemporaryDirectory(prefix=f"switches_{corner}_") as work:
        try:
            ngspice.run(deck(corner, switches, step), work, "ron", outputs=("ron.txt",))
        except ngspice.SimulationError as error:
            log = Path(work) / "ron.log"
            if log.is_file():
                sys.stderr.write(log.read_text()[-4000:])
            raise ngspice.SimulationError(f"ngspice failed for the switch sweep at {corner}: {error}") from None
        return read_table(Path(work) / "ron.txt")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def worst_ron_c(levels, ron, cap_pf, low=None, high=None):
    """Largest Ron C in ns within [low, high], as (level, ns).

    A range that falls between two table levels takes the nearest level below and above.
    """
    low = levels[0] if low is None else low
    high = levels[-1] if high is None else high
    tolerance = 1e-6
    picked = [(level, value) for level, value in zip(levels, ron) if low - tolerance <= level <= high + tolerance]
    if not picked:
        below = [pair for pair in zip(levels, ron) if pair[0] <= low]
        above = [pair for pair in zip(levels, ron) if pair[0] >= high]
        picked = below[-1:] + above[:1]
    if not picked:
        raise SwitchTableError(f"no level of the table lies near {low:g} to {high:g} V")
    level, value = max(picked, key=lambda pair: pair[1])
    return level, value * cap_pf * 1e-3


def spread_ron_c(levels, ron, cap_pf, low, high):
    """Largest minus smallest Ron C in ns within [low, high]."""
    values = [value * cap_pf * 1e-3 for level, value in zip(levels, ron) if low - 1e-6 <= level <= high + 1e-6]
    if not values:
        raise SwitchTableError(f"no level of the table lies within {low:g} to {high:g} V")
    return max(values) - min(values)


def report(corner, levels, columns, switches=SWITCHES, every=0.05):
    """Text table of Ron (kohm) and Ron C (ns) against level, then each gate's worst case."""
    lines = [f"{corner}: Ron in kohm / Ron C in ns",
             f"{'level':>6} " + " ".join(f"{switch.name:>15}" for switch in switches)]
    next_level = levels[0]
    for index, level in enumerate(levels):
        if level + 1e-6 < next_level:
            continue
        next_level = level + every
        cells = []
        for switch in switches:
            ohm = columns[switch.name][index]
            cells.append(f"{ohm / 1e3:7.3g} /{ohm * switch.cap_pf * 1e-3:6.3g}")
        lines.append(f"{level:6.2f} " + " ".join(cells))
    lines.append("")
    for switch in switches:
        level, ns = worst_ron_c(levels, columns[switch.name], switch.cap_pf, switch.low, switch.high)
        spread = spread_ron_c(levels, columns[switch.name], switch.cap_pf, switch.low, switch.high)
        verdict = "ok" if ns <= switch.limit_ns else "over"
        lines.append(f"{switch.name:>10} {switch.wn:g}/{switch.wp:g} um, {switch.low:g} to {switch.high:g} V: "
                     f"worst Ron C {ns:.3g} ns at {level:.2f} V (limit {switch.limit_ns:g} ns, {verdict}), "
                     f"spread {spread:.3g} ns")
    return "\n".join(lines)


def plot(results, path=PLOT, switches=SWITCHES):
    """Ron C against level, one panel a corner, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(results), figsize=(8, 3.2), sharey=True)
    axes = axes if len(results) > 1 else [axes]
    for axis, (corner, (levels, columns)) in zip(axes, results.items()):
        for switch in switches:
            ron_c = [value * switch.cap_pf * 1e-3 for value in columns[switch.name]]
            flavour = " lvt" if "lvt" in switch.pmos else ""
            line, = axis.semilogy(levels, ron_c, linewidth=0.8, label=f"{switch.name} {switch.wn:g}/{switch.wp:g}{flavour}")
            used = [(level, value) for level, value in zip(levels, ron_c)
                    if switch.low - 0.005 <= level <= switch.high + 0.005]
            axis.semilogy([level for level, _ in used], [value for _, value in used], "o-" if len(used) < 3 else "-",
                          color=line.get_color(), linewidth=2.5, markersize=3)
        for limit in sorted({switch.limit_ns for switch in switches}):
            axis.axhline(limit, color="grey", linestyle=":", linewidth=0.8)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("level (V)", fontsize=8)
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("Ron C (ns)", fontsize=8)
    axes[-1].legend(fontsize=6, loc="upper left")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crossboost.switches", description=__doc__.splitlines()[0])
    parser.add_argument("--plot", default=str(PLOT), help="PNG to write, or '' for none")
    parser.add_argument("--step", type=float, default=0.01, help="level step, V")
    arguments = parser.parse_args(argv)

    results = {}
    for corner in CORNERS:
        levels, columns = sweep(corner, step=arguments.step)
        results[corner] = (levels, columns)
        print(report(corner, levels, columns))
        print()
    if arguments.plot:
        print(f"wrote {plot(results, arguments.plot)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
