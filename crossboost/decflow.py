# ==============================================================================
# decflow.py  Stock OpenROAD flow and corner slack of the error correction
# ==============================================================================
"""Command of the dec_flow bench: runs the stock OpenROAD flow (sky130hd) on rtl/dec.sv in a
folder under $SIGNOFF_DIR, reads the routing violations, and times the routed block with OpenSTA
at each slow and fast library, one at a time, with a 5% derate. Prints route_violations,
setup_slack_ns and hold_slack_ns, the worst over those libraries.
"""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "rtl" / "dec.sv", ROOT / "rtl" / "dec.sdc")
DESIGN = "dec"
PLATFORM = "sky130hd"

# The flow repairs at the slowest and the fastest library; timing then reads the
# hot slow and the cold fast ones too, because at 1.60 V the cold slow library
# is the slower of the two.
FLOW_CORNERS = {"slow": "ss_n40C_1v60", "fast": "ff_n40C_1v95"}
TIMED = (("slow", "ss_n40C_1v60"), ("slow", "ss_100C_1v60"),
         ("fast", "ff_n40C_1v95"), ("fast", "ff_100C_1v95"))
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
HOLD_MARGIN_NS = 0.1

CONFIG = """\
# config.mk  written by crossboost/decflow.py for one run of the stock flow
export DESIGN_NAME        = {design}
export DESIGN_NICKNAME    = {design}
export PLATFORM           = {platform}
export VERILOG_FILES      = {folder}/dec.sv
export SDC_FILE           = {folder}/dec.sdc
export SYNTH_HDL_FRONTEND = slang
export CORE_UTILIZATION   = 40
export CORNERS            = slow fast
export SLOW_LIB_FILES     = {slow}
export FAST_LIB_FILES     = {fast}
export HOLD_SLACK_MARGIN  = {hold_margin}
"""

STA_SCRIPT = """\
# sta_{name}.tcl  written by crossboost/decflow.py
set_cmd_units -time ns
read_liberty {library}
read_verilog {results}/6_final.v
link_design {design}
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1
set_timing_derate -early {early}
set_timing_derate -late {late}
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -digits 3
"""


class FlowError(RuntimeError):
    """A flow step that failed or a report that cannot be read."""


def library_path(name):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FlowError("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{name}.lib"
    if not path.is_file():
        raise FlowError(f"{path}: no such library")
    return path


def worst_slacks(report):
    """(setup, hold) in ns from one OpenSTA report with a 'worst slack max' and a 'worst slack min' line."""
    slacks = []
    for kind in ("max", "min"):
        found = re.findall(rf"(?m)^worst slack {kind}\s+(\S+)\s*$", report)
        if len(found) != 1:
            raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst slack {kind} {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise FlowError(f"worst slack {kind} is {found[0]}: no constrained path")
        slacks.append(value)
    return tuple(slacks)


CHECK_SETUP_PROBLEMS = ("unclocked", "unconstrained", "missing set_input_delay", "missing set_output_delay",
                        "combinational loop", "no clock", "multiple clocks")


def setup_problems(report):
    """Lines of OpenSTA's check_setup that leave a path untimed."""
    return [line.strip() for line in report.splitlines()
            if line.startswith("Warning") and any(problem in line.lower() for problem in CHECK_SETUP_PROBLEMS)]


def worst_over(corners):
    """Least setup and least hold slack over {name: (setup, hold)}."""
    if not corners:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def route_violations(metrics_text):
    """Detailed-routing DRC errors plus nets that break the antenna rule, from the route step's metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics lack a count under {key}")
        total += value
    return total


def run(command, log, cwd, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"{' '.join(map(str, command))} exited with {result.returncode} ({log}):\n{tail}")
    return Path(log).read_text()


def run_flow(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    for source in SOURCES:
        shutil.copy(source, folder)
    config = folder / "config.mk"
    config.write_text(CONFIG.format(design=DESIGN, platform=PLATFORM, folder=folder,
                                    slow=library_path(FLOW_CORNERS["slow"]),
                                    fast=library_path(FLOW_CORNERS["fast"]), hold_margin=HOLD_MARGIN_NS))

    # Yosys's abc writes its scratch under TMPDIR, which must be a plain local folder
    env = dict(os.environ, TMPDIR="/tmp")
    run(["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={config}",
         f"WORK_HOME={folder / 'work'}", "NUM_CORES=1"], folder / "flow.log", folder, env)
    return folder / "work"


def time_corners(work, folder):
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.v", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {results / name}")
    corners = {}
    for role, name in TIMED:
        script = folder / f"sta_{name}.tcl"
        script.write_text(STA_SCRIPT.format(name=name, library=library_path(name), results=results, design=DESIGN,
                                            early=DERATE_EARLY, late=DERATE_LATE))
        report = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder / f"sta_{name}.log", folder)
        problems = setup_problems(report)
        if problems:
            raise FlowError(f"{name}: " + "; ".join(problems))
        corners[f"{role} {name}"] = worst_slacks(report)
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/dec_flow")))
    args = parser.parse_args(argv)

    folder = (args.folder / "flow").resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        work = run_flow(folder)
        metrics = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
        if not metrics.is_file():
            raise FlowError(f"the flow wrote no {metrics}")
        violations = route_violations(metrics.read_text())
        corners = time_corners(work, folder)
        setup, hold = worst_over(corners)
    except FlowError as error:
        print(f"dec_flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner, (corner_setup, corner_hold) in corners.items():
        print(f"{corner}: setup slack {corner_setup:.3f} ns, hold slack {corner_hold:.3f} ns")
    print(f"flow and timing CPU time {usage.ru_utime + usage.ru_stime:.1f} s")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
