# ==============================================================================
# decsim.py  Error-correction testbench and reset test in Icarus
# ==============================================================================
"""Command of the dec_sim bench: writes the model's vectors into $SIGNOFF_DIR, runs the
self-checking testbench and the reset test of rtl/dec.sv in Icarus, and prints failures,
unknown_outputs and valid_errors. Any tool that fails, or a figure that is missing, makes it
exit non-zero.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "dec.sv"
BENCHES = ROOT / "benches" / "dec"


class DecSimError(RuntimeError):
    """A tool that failed or an output that cannot be read."""


def figure(text, name):
    """The integer printed once as 'name = N' in text."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise DecSimError(f"expected one '{name} = N' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise DecSimError(f"{name} = {found[0]} is not a count")
    return int(found[0])


def run(command, folder, log_name, cwd=None):
    """Runs command (in cwd, default folder), keeps its output in folder/log_name, and returns the output."""
    result = subprocess.run(command, cwd=cwd or folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / log_name).write_text(output)
    if result.returncode != 0:
        raise DecSimError(f"{' '.join(map(str, command))} exited with {result.returncode}:\n{output.strip()}")
    return output


def write_vectors(path):
    run([sys.executable, "-m", "crossboost.model", "vectors", str(path)], path.parent, "model.log", cwd=ROOT)
    if not path.is_file() or path.stat().st_size == 0:
        raise DecSimError(f"the model wrote no vectors to {path}")


def simulate(rtl, bench, top, folder, plusargs=()):
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), "-s", top, str(rtl), str(BENCHES / bench)],
        folder, f"{top}.compile.log")
    return run(["vvp", "-n", str(image), *plusargs], folder, f"{top}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--vectors", type=Path, help="vector file to use instead of the model's")
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/dec_sim")))
    parser.add_argument("--period-ns", type=float, default=200.0)
    parser.add_argument("--rtl", type=Path, default=RTL, help="error correction to simulate instead of rtl/dec.sv")
    args = parser.parse_args(argv)

    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        vectors = args.vectors.resolve() if args.vectors else folder / "vectors.txt"
        if not args.vectors:
            write_vectors(vectors)

        rtl = args.rtl.resolve()
        output = simulate(rtl, "dec_tb.sv", "dec_tb", folder, [f"+vectors={vectors}", f"+period_ns={args.period_ns}"])
        failures = figure(output, "failures")
        summary = re.search(r"(?m)^(\d+) vectors checked.*$", output)
        if not summary or int(summary.group(1)) == 0:
            raise DecSimError("the testbench checked no vectors")

        output = simulate(rtl, "dec_reset_tb.sv", "dec_reset_tb", folder)
        unknown = figure(output, "unknown_outputs")
        valid_errors = figure(output, "valid_errors")
        instants = re.search(r"(?m)^(\d+) instants checked\s*$", output)
        if not instants or int(instants.group(1)) == 0:
            raise DecSimError("the reset test checked no instants")
    except DecSimError as error:
        print(f"dec_sim: {error}", file=sys.stderr)
        return 1

    print(summary.group(0))
    print(f"failures = {failures}")
    print(instants.group(0).strip())
    print(f"unknown_outputs = {unknown}")
    print(f"valid_errors = {valid_errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
