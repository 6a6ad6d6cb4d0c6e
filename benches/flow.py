# ------------------------------------------------------------------------------
# flow.py   Stock OpenROAD flow and routed timing of the conversion logic
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {
    "slow": LIB_DIR / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": LIB_DIR / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
CLOCKS = {"CLK", "CK4"}
NUMBER = r"(-?\d+(?:\.\d+)?)"

FLOW_TIMEOUT = 1500
TIMING_TIMEOUT = 300


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsers
# ------------------------------------------------------------------------------
def last_number(text, pattern, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} in the report")
    return found[-1]


def route_log_counts(text):
    """Detailed-route DRC violations and antenna nets, as last reported."""
    drc = last_number(text, r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", "detailed-route violation count")
    antenna = last_number(text, r"^\[INFO ANT-0002\] Found (\S+) net violations\.$", "antenna check")
    for value, what in ((drc, "violation count"), (antenna, "antenna count")):
        if not re.fullmatch(r"\d+", value):
            raise FlowError(f"garbled {what}: {value!r}")
    return int(drc), int(antenna)


def drc_report_count(text):
    """Entries of the detailed router's DRC report; an empty report has none."""
    return len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))


def violation_count(route_log, drc_report, unrouted):
    """Detailed-route, antenna and unrouted-net violations; log and report must agree."""
    drc, antenna = route_log_counts(route_log)
    listed = drc_report_count(drc_report)
    if listed != drc:
        raise FlowError(f"the DRC report lists {listed} violations, the route log {drc}")
    return drc, antenna, drc + antenna + unrouted


def sections(text):
    """Blocks of the timing report, keyed by their '== name' line."""
    found = {}
    name = None
    for line in text.splitlines():
        marker = re.fullmatch(r"== (\w+)", line.strip())
        if marker:
            name = marker[1]
            found[name] = []
        elif name:
            found[name].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(blocks, name):
    if name not in blocks:
        raise FlowError(f"the timing report has no '{name}' section")
    return blocks[name]


def number_after(text, label, what):
    value = last_number(text, rf"^{label}[ \t]+(\S+)", what)
    if not re.fullmatch(NUMBER, value):
        raise FlowError(f"garbled {what}: {value!r}")
    return float(value)


def path_groups(text):
    return set(re.findall(r"^Path Group: (\S+)", text, flags=re.MULTILINE))


def corner_figures(text):
    """Setup and hold slack, and the layout's figures, from one corner's report."""
    blocks = sections(text)
    for side in ("setup", "hold"):
        missing = CLOCKS - path_groups(section(blocks, side))
        if missing:
            raise FlowError(f"no {side} path of clock {', '.join(sorted(missing))}")
    worst = section(blocks, "worst")
    layout = section(blocks, "layout")
    return {
        "setup": number_after(worst, "worst slack max", "setup slack"),
        "hold": number_after(worst, "worst slack min", "hold slack"),
        "area_um2": number_after(layout, "Design area", "design area"),
        "cells": number_after(layout, "logic cells", "cell count"),
        "die_area_um2": number_after(layout, "die area", "die area"),
        "unrouted": number_after(layout, "unrouted nets", "unrouted-net count"),
    }


def worst_slack(figures):
    return min(figures["setup"], figures["hold"])


# ------------------------------------------------------------------------------
# Flow and timing runs
# ------------------------------------------------------------------------------
def run_logged(command, log, timeout, env=None):
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                  timeout=timeout, env=env)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} {command[1]} timed out after {timeout} s; see {log}")
    if done.returncode != 0:
        raise FlowError(f"{command[0]} {command[1]} exited with {done.returncode}; see {log}")
    return Path(log).read_text()


def one_file(folder, pattern):
    found = sorted(Path(folder).glob(pattern))
    if len(found) != 1:
        raise FlowError(f"expected one {pattern} under {folder}, found {len(found)}")
    return found[0]


def measure(folder):
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    run_logged(["bash", str(FLOW / "run.sh"), str(work)], folder / "flow.log", FLOW_TIMEOUT)

    results = one_file(work, "results/sky130hd/ilivet_ctrl/*/6_final.odb").parent
    spef = results / "6_final.spef"
    route_log = one_file(work, "logs/sky130hd/ilivet_ctrl/*/5_2_route.log").read_text()
    drc_report = one_file(work, "reports/sky130hd/ilivet_ctrl/*/5_route_drc.rpt").read_text()
    if not spef.is_file():
        raise FlowError(f"the flow wrote no {spef}")

    corners = {}
    for corner, lib in CORNERS.items():
        env = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(spef),
                   FLOW_LIB=str(lib), FLOW_SDC=str(FLOW / "constraint.sdc"))
        report = run_logged(["openroad", "-exit", "-no_init", str(FLOW / "timing.tcl")],
                            folder / f"timing_{corner}.rpt", TIMING_TIMEOUT, env)
        corners[corner] = corner_figures(report)

    unrouted = int(corners["slow"]["unrouted"])
    drc, antenna, violations = violation_count(route_log, drc_report, unrouted)
    return {
        "violations": violations,
        "slack_slow_ns": worst_slack(corners["slow"]),
        "slack_fast_ns": worst_slack(corners["fast"]),
        "drc_violations": drc,
        "antenna_violations": antenna,
        "unrouted_nets": unrouted,
        "setup_slow_ns": corners["slow"]["setup"],
        "hold_slow_ns": corners["slow"]["hold"],
        "setup_fast_ns": corners["fast"]["setup"],
        "hold_fast_ns": corners["fast"]["hold"],
        "cells": int(corners["slow"]["cells"]),
        "cell_area_um2": corners["slow"]["area_um2"],
        "die_area_um2": corners["slow"]["die_area_um2"],
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = measure(folder)
    except (FlowError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
