#!/usr/bin/env python3
# ==============================================================================
# run.py                        Stock ORFS flow and slack of dsm_ctrl
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PLATFORM    = "ihp-sg13g2"
DESIGN      = "dsm_ctrl"
NUM_CORES   = 2
MAKE_LIMIT  = 15 * 60
TOOL_LIMIT  = 5 * 60

# The flow's lvs target fails as installed, so the run ends at finish (routed
# layout, final report and GDS) and no LVS is made here
MAKE_TARGET = "finish"

# Liberty and wire capacitance of each corner. The extraction rules are
# nominal, so capacitance is scaled as the sign-off timing does.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}

# A worst slack this large means that no path was timed
UNTIMED_NS = 1e6


class FlowError(Exception):
    """A step, report or figure that the flow can't give."""


# ------------------------------------------------------------------------------
# Report reading
# ------------------------------------------------------------------------------

def read_file(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def one_number(text, prefix, suffix, what, kind=float):
    """The number on the one line that starts with prefix. Such a line must
    hold nothing else but the suffix."""
    found = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(prefix):
            continue
        word = line[len(prefix):]
        if not word.endswith(suffix):
            raise FlowError(f"{what}: unreadable line '{line}'")
        found.append(word[:len(word) - len(suffix)].strip())
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} lines found, one expected")
    try:
        value = kind(found[0])
    except ValueError:
        raise FlowError(f"{what}: '{found[0]}' is no number") from None
    if kind is float and not math.isfinite(value):
        raise FlowError(f"{what}: '{found[0]}' is no number")
    return value


def read_slack(text):
    """Worst setup and hold slack in ns from a corner's timing log. A warning
    of the timer or of check_setup fails, as does a net without parasitics."""
    for line in text.splitlines():
        if re.match(r"Warning: There (is|are) \d+ |\[WARNING STA-", line.strip()):
            raise FlowError(f"timing: {line.strip()}")
    slack = {}
    for check, side in (("setup", "max"), ("hold", "min")):
        value = one_number(text, f"worst slack {side} ", "", f"{check} slack")
        if abs(value) >= UNTIMED_NS:
            raise FlowError(f"{check} slack: no path was timed")
        slack[check] = value
    for kind in ("unannotated", "partially unannotated"):
        drivers = re.findall(rf"^Found (\d+) {kind} drivers\.$", text, re.M)
        if len(drivers) != 1:
            raise FlowError(f"parasitics: no count of {kind} drivers")
        if int(drivers[0]):
            raise FlowError(f"parasitics: {drivers[0]} {kind} drivers")
    return slack


def read_route_violations(text):
    """Violations left by the detailed router, from the last count in its log."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError("detailed routing did not complete")
    counts = [line for line in text.splitlines() if line.startswith("[INFO DRT-0199]")]
    if not counts:
        raise FlowError("detailed routing: no violation count")
    last = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", counts[-1].strip())
    if not last:
        raise FlowError(f"detailed routing: unreadable line '{counts[-1].strip()}'")
    return int(last.group(1))


def read_antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas."""
    return one_number(text, "[INFO ANT-0002] Found ", " net violations.", "antenna check", int)


def figure_lines(slack, route, antenna):
    """The printed figures: each corner's slack, the worst of them, and the
    violations after routing."""
    lines = []
    for corner, values in slack.items():
        lines.append(f"setup_slack_{corner}_ns = {values['setup']:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {values['hold']:.4f}")
    lines.append(f"setup_slack_ns = {min(values['setup'] for values in slack.values()):.4f}")
    lines.append(f"hold_slack_ns = {min(values['hold'] for values in slack.values()):.4f}")
    lines.append(f"route_violations = {route}")
    lines.append(f"antenna_violations = {antenna}")
    lines.append(f"violations = {route + antenna}")
    return lines


# ------------------------------------------------------------------------------
# Tool runs
# ------------------------------------------------------------------------------

def run(command, log, limit, **options):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=limit, **options)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {limit} s, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def openroad(script, log):
    """Run a Tcl script in openroad and return its log."""
    tcl = log.with_suffix(".tcl")
    tcl.write_text(script)
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(tcl)], log, TOOL_LIMIT)
    return read_file(log)


CORNER_TCL = """\
read_liberty {lib}
read_db {odb}
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -fields {{slew cap}} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {{slew cap}} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

ANTENNA_TCL = """\
read_db {odb}
check_antennas -verbose
"""


def time_corner(work, results, corner, sdc):
    lib_name, scale = CORNERS[corner]
    lib = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / lib_name
    if not lib.is_file():
        raise FlowError(f"missing Liberty {lib}")

    spef = read_file(results / "6_final.spef")
    if "*C_UNIT 1 PF" not in spef:
        raise FlowError("6_final.spef: no '*C_UNIT 1 PF' line to scale")
    scaled = work / f"{corner}.spef"
    scaled.write_text(spef.replace("*C_UNIT 1 PF", f"*C_UNIT {scale} PF", 1))

    log = openroad(CORNER_TCL.format(lib=lib, odb=results / "6_final.odb", spef=scaled, sdc=sdc),
                   work / f"timing_{corner}.log")
    try:
        return read_slack(log)
    except FlowError as error:
        raise FlowError(f"{corner} corner: {error}") from None


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    root = Path.cwd()
    flow = root / "flow"
    if not (root / "rtl" / f"{DESIGN}.sv").is_file():
        raise FlowError("run from the project root")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")
    if not os.environ.get("FLOW_HOME") or not (Path(os.environ["FLOW_HOME"]) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold ORFS")
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()

    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else root / "build"
    work = (base / "flow").resolve()
    if work == flow_home or flow_home in work.parents:
        raise FlowError(f"work folder {work} lies inside FLOW_HOME")

    # A fresh folder, so that no report of an earlier run is read
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Parallel jobs of a calling make stay out of the flow
    quiet = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={flow / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", MAKE_TARGET],
        work / "make.log", MAKE_LIMIT, env=quiet)

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")

    slack = {corner: time_corner(work, results, corner, flow / "constraint.sdc") for corner in CORNERS}
    route = read_route_violations(read_file(logs / "5_2_route.log"))
    antenna = read_antenna_violations(openroad(ANTENNA_TCL.format(odb=results / "6_final.odb"),
                                               work / "antenna.log"))

    print("\n".join(figure_lines(slack, route, antenna)))


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
