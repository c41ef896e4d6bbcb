#!/usr/bin/env python3
# ==============================================================================
# flow.py : pll_ctrl placed, routed and timed at two corners
# ==============================================================================

import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT     = pathlib.Path(__file__).resolve().parent.parent
SCRIPT   = ROOT / "flow/run_flow.sh"
SDC      = ROOT / "flow/pll_ctrl.sdc"
DESIGN   = "pll_ctrl"
PLATFORM = "ihp-sg13g2"

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE_EARLY    = 0.95
DERATE_LATE     = 1.05
PATHS_PER_GROUP = 5


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

VIOLATION    = re.compile(r"^violation type: (\S.*)$")
ROUTER_COUNT = re.compile(r"Number of violations = (\d+)\.")
START        = re.compile(r"^Startpoint: (\S+)")
END          = re.compile(r"^Endpoint: (\S+)")
PATH_TYPE    = re.compile(r"^Path Type: (max|min)$")
SLACK        = re.compile(r"^(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
AREA         = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.$")


def route_violations(report, log):
    """Violations left by the detailed router.

    report is the router's DRC report and log its console output. Both must
    agree, because an empty report alone cannot tell a clean route from a
    router that never wrote it."""
    entries = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if VIOLATION.match(line.strip()):
            entries += 1
        elif not (line[0].isspace() and entries):
            raise BenchError(f"route report: unexpected line: {line.strip()}")
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise BenchError("router log holds no violation count")
    if int(counts[-1]) != entries:
        raise BenchError(f"router log ends on {counts[-1]} violations, report lists {entries}")
    return entries


def worst_slack(report, path_type):
    """Worst slack (ns) and its endpoint over every path of a report_checks text."""
    if path_type not in ("max", "min"):
        raise BenchError(f"path type {path_type!r}, max or min expected")
    if "No paths found." in report:
        raise BenchError("timing report found no path")
    paths, current = [], None
    for line in report.splitlines():
        text = line.strip()
        if match := START.match(text):
            if current is not None:
                raise BenchError(f"path from {current['start']} has no slack line")
            current = {"start": match.group(1), "end": None, "type": None}
        elif current is None:
            if "slack" in text:
                raise BenchError(f"slack outside a path: {text}")
        elif match := END.match(text):
            current["end"] = match.group(1)
        elif match := PATH_TYPE.match(text):
            current["type"] = match.group(1)
        elif text.endswith(("(MET)", "(VIOLATED)")):
            match = SLACK.match(text)
            if not match:
                raise BenchError(f"garbled slack line: {text}")
            value = float(match.group(1))
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise BenchError(f"slack sign disagrees with its verdict: {text}")
            if current["end"] is None or current["type"] != path_type:
                raise BenchError(f"path from {current['start']} lacks an endpoint or "
                                 f"is not of type {path_type}")
            paths.append((value, current["end"]))
            current = None
    if current is not None:
        raise BenchError(f"path from {current['start']} has no slack line")
    if not paths:
        raise BenchError("timing report holds no path")
    return min(paths)


def placed_area(log):
    """Standard cell area (um2) from the last design area line of a flow log."""
    found = [m for m in map(AREA.match, (l.strip() for l in log.splitlines())) if m]
    if not found:
        raise BenchError("no design area line in the final report")
    return float(found[-1].group(1))


def check_clean(text, what):
    """Fails on any line that a clean OpenSTA run would not print."""
    lines = [line for line in text.splitlines() if line.strip()]
    if lines:
        raise BenchError(f"{what}: " + "; ".join(lines[:5]))


# ------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late  {late}
check_setup -verbose > {prefix}_check.rpt
report_checks -path_delay max -group_path_count {count} -digits 4 > {prefix}_setup.rpt
report_checks -path_delay min -group_path_count {count} -digits 4 > {prefix}_hold.rpt
"""


def platform_dir():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BenchError("FLOW_HOME is not set")
    folder = pathlib.Path(home) / "platforms" / PLATFORM
    if not folder.is_dir():
        raise BenchError(f"no platform folder {folder}")
    return folder


def time_corner(corner, results, workdir):
    liberty = platform_dir() / "lib" / CORNERS[corner]
    for path in (liberty, results / "6_final.v", results / "6_final.spef", SDC):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    prefix = workdir / corner
    script = workdir / f"{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        liberty=liberty, netlist=results / "6_final.v", design=DESIGN, sdc=SDC,
        spef=results / "6_final.spef", early=DERATE_EARLY, late=DERATE_LATE,
        prefix=prefix, count=PATHS_PER_GROUP))
    try:
        proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                              cwd=workdir, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("sta is not on PATH") from None
    (workdir / f"{corner}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise BenchError(f"sta exited {proc.returncode} at {corner}:\n{proc.stdout[-2000:]}{proc.stderr}")
    check_clean(proc.stdout + proc.stderr, f"sta at {corner}")
    check_clean(read(prefix.with_name(f"{corner}_check.rpt")), f"check_setup at {corner}")
    setup = worst_slack(read(prefix.with_name(f"{corner}_setup.rpt")), "max")
    hold = worst_slack(read(prefix.with_name(f"{corner}_hold.rpt")), "min")
    return setup, hold


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def read(path):
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path.read_text(errors="replace")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    start_cpu, start_wall = child_cpu(), time.monotonic()

    # place and route
    flow_dir = workdir / "orfs"
    proc = subprocess.run(["sh", str(SCRIPT), str(flow_dir)], cwd=ROOT,
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise BenchError(f"flow script exited {proc.returncode}:\n{proc.stderr[-3000:]}")
    stage = f"{PLATFORM}/{DESIGN}/base"
    results = flow_dir / "results" / stage
    reports = flow_dir / "reports" / stage
    logs = flow_dir / "logs" / stage

    violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    area = placed_area(read(logs / "6_report.log"))

    # one Liberty corner at a time
    timing_dir = workdir / "sta"
    timing_dir.mkdir(exist_ok=True)
    slacks = {corner: time_corner(corner, results, timing_dir) for corner in CORNERS}

    for corner, ((setup, setup_end), (hold, hold_end)) in slacks.items():
        print(f"note {corner} setup endpoint {setup_end}")
        print(f"note {corner} hold endpoint {hold_end}")
    print(f"route_violations = {violations}")
    for corner, ((setup, _), (hold, _)) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"placed_area_um2 = {area:.0f}")
    print(f"wall_min = {(time.monotonic() - start_wall) / 60:.2f}")
    print(f"cpu_min = {(child_cpu() - start_cpu) / 60:.2f}")


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow/bench"))
    run(workdir.resolve())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
