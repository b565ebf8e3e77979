# ==============================================================================
# noise.py  Split of the stage's input-referred noise
# ==============================================================================
"""Amplifier, switch and pin parts of the noise bench's output noise, input-referred.

Run as a post script of the noise bench: reads run.log in $SIGNOFF_DIR, where .noise listed every
device's part of the output noise, and prints amplifier_uv, switches_uv, pins_uv, ktc_uv and
input_noise_uv.
"""

import math
import os
import re
import sys
from pathlib import Path

from crossboost import ngspice

# top-level instances of the bench by group
GROUPS = {
    "amplifier": ("xcore", "xbias"),
    "switches": ("xmdac", "xload"),
}
OTHER = "pins"

# the parts must add up to the total within this fraction
CLOSURE = 1e-3

PART = re.compile(r"^\s*onoise_total[._]([mr]\.[A-Za-z0-9_.]+)\s*=\s*(\S+)\s*$")
FIGURES = ("hold_gain", "output_noise_uv", "ktc_uv", "input_noise_uv")


class NoiseError(ValueError):
    """A noise log that lacks a figure or whose parts do not add up."""


def parts(log):
    """Each noise generator's rms output noise, V, by its name (leaves only, not device sums)."""
    found = {}
    for line in log.splitlines():
        match = PART.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise NoiseError(f"noise part {match.group(1)} = {match.group(2)} is not a number") from None
    if not found:
        raise NoiseError("the log lists no device's part of the output noise")

    # A device's sum carries its own name, and its generators extend it by '.' or '_'.
    names = sorted(found)
    leaves = {}
    for index, name in enumerate(names):
        following = names[index + 1] if index + 1 < len(names) else ""
        if not (following.startswith(name + ".") or following.startswith(name + "_")):
            leaves[name] = found[name]
    return leaves


def group_of(name):
    """The group of a generator such as m.xcore.x50.msky130_fd_pr__nfet_01v8_lvt.id."""
    instance = name.split(".")[1].lower()
    for group, instances in GROUPS.items():
        if instance in instances:
            return group
    return OTHER


def split(log):
    """Input-referred rms noise of each group and of kT/C, and the total, uV."""
    figures = ngspice.printed(log)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise NoiseError(f"the log prints no {', '.join(missing)}")
    if "onoise_total" not in figures:
        raise NoiseError("the log prints no onoise_total")
    gain = figures["hold_gain"]
    if not gain > 0:
        raise NoiseError(f"hold_gain = {gain} is no gain")

    squares = {group: 0.0 for group in (*GROUPS, OTHER)}
    for name, value in parts(log).items():
        squares[group_of(name)] += value ** 2
    total = math.sqrt(sum(squares.values()))
    if abs(total - figures["onoise_total"]) > CLOSURE * figures["onoise_total"]:
        raise NoiseError(f"the parts add up to {total:.6g} V, the total is {figures['onoise_total']:.6g} V")

    result = {f"{group}_uv": 1e6 * math.sqrt(value) / gain for group, value in squares.items()}
    result["ktc_uv"] = figures["ktc_uv"]
    result["input_noise_uv"] = math.sqrt(sum(value ** 2 for value in result.values()))
    if abs(result["input_noise_uv"] - figures["input_noise_uv"]) > CLOSURE * figures["input_noise_uv"]:
        raise NoiseError(f"the split gives {result['input_noise_uv']:.6g} uV, the bench "
                         f"{figures['input_noise_uv']:.6g} uV")
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    try:
        if not log.is_file():
            raise NoiseError(f"{log}: no such log")
        figures = split(log.read_text())
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
