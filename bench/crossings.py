#!/usr/bin/env python3
# ==============================================================================
# crossings.py : block benches at the corner crossings
# ==============================================================================

import argparse
import csv
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT  = ROOT / "build" / "crossings"

# each block's shortest bench, the ring's drift and the loop model, with their configurations
BENCHES = [
    ("pfd",          "sweep/crossings.toml",      "crossings"),
    ("loop_filter",  "sweep/crossings.toml",      "crossings"),
    ("bias",         "sweep/crossings.toml",      "crossings"),
    ("clock_buffer", "sweep/crossings.toml",      "crossings"),
    ("divider",      "sweep/crossings.toml",      "crossings"),
    ("vco",          "sweep/crossings.toml",      "crossings"),
    ("drift",        "sweep/crossings.toml",      "crossings"),
    ("cp",           "sweep/crossings_pump.toml", "crossings_pump"),
    ("model",        "sweep/crossings.toml",      "crossings"),
]
BLOCKS = {"pfd": "pfd", "loop_filter": "loop_filter", "bias": "bias",
          "clock_buffer": "clock_buffer", "divider": "prescaler and divider",
          "vco": "ring_vco", "drift": "ring_vco", "cp": "charge_pump (extracted)",
          "model": "loop model"}


class CrossingError(RuntimeError):
    pass


def crossing_corners(config=ROOT / "sweep/crossings.toml"):
    """The corners that the crossing configuration adds to the locked three."""
    text = tomllib.loads(pathlib.Path(config).read_text())
    corners = text.get("corner", [])
    if not corners:
        raise CrossingError(f"{config} adds no corner")
    return corners


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def commit_here():
    """Short hash of the checkout, marked where tracked files differ from it."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD")
    return head + ("+" if git("status", "--porcelain", "--untracked-files=no") else "")


def commit_of(folder):
    """The commit that a kept run was made on, from its commit file."""
    path = pathlib.Path(folder) / "commit"
    if not path.exists():
        raise CrossingError(f"{path} is missing")
    commit = path.read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}\+?", commit):
        raise CrossingError(f"{path}: unreadable commit {commit!r}")
    return commit


def run_one(bench, config, name, corner):
    """One signoff sim run, its folder kept under build/crossings before the next run
    of the same bench empties it."""
    keep = OUT / bench / corner
    shutil.rmtree(keep, ignore_errors=True)
    keep.mkdir(parents=True)
    (keep / "commit").write_text(commit_here() + "\n")
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True)
    (keep / "sim.log").write_text(result.stdout + result.stderr)
    (keep / "exit").write_text(f"{result.returncode}\n")
    spec = ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec"
    if spec.is_dir():
        shutil.copytree(spec, keep / "spec", dirs_exist_ok=True)
    return result.returncode


def run_all(benches, corners, workers):
    def one_bench(item):
        bench, config, name = item
        return {corner: run_one(bench, config, name, corner) for corner in corners}
    with ThreadPoolExecutor(workers) as pool:
        return dict(zip([b for b, _, _ in benches], pool.map(one_bench, benches)))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def printed_line(log, bench, corner):
    """The figures line that signoff sim prints for a bench at a corner, or None."""
    head = f"{bench} {corner}: "
    for line in log.splitlines():
        # a failed command is reported on the same head
        if line.startswith(head) and not line[len(head):].startswith("the command of bench"):
            return line[len(head):].strip()
    return None


def rows_of(values_csv):
    """Rows judged at the run, with their status words from table.md beside them."""
    path = pathlib.Path(values_csv)
    if not path.exists():
        return []
    with open(path, newline="") as handle:
        return [row for row in csv.DictReader(handle)]


def statuses(table_md):
    """Row description to status, read from a signoff table.md."""
    path = pathlib.Path(table_md)
    if not path.exists():
        return {}
    found = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise CrossingError(f"{path}: unreadable row {line!r}")
        found[cells[0]] = (cells[1], cells[2], cells[3], cells[7])
    return found


def report(corners, benches, out=OUT):
    lines = [
        "..",
        "   Generated by bench/crossings.py (make crossings) from its runs under",
        "   build/crossings; edit the generator, not this file.",
        "",
        "Corner crossings",
        "================",
        "",
        "Each block's shortest bench, bench drift for the ring's drift and bench model",
        "for the loop model's rows were run once by ``signoff sim`` at the crossings",
        "below, outside CI, on the netlists that ``signoff sim`` names in each run's log",
        "(build/crossings). Each run is headed by the commit it was made on, marked",
        "with + where tracked files differed from that commit. The rows that a bench",
        "serves are judged at the crossing with the specification's limits.",
        "",
        "1 Crossings",
        "-----------",
        "",
        "The crossings are listed in the following table.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process",
        "     - Supply (V)",
        "     - Temperature (C)",
        "     - Passives",
    ]
    for corner in corners:
        lines += [f"   * - {corner['name']}", f"     - {corner['process']}",
                  f"     - {corner['vdd']}", f"     - {corner['temp']}",
                  f"     - {corner.get('res', 'typ')}"]
    lines.append("")
    failures = []
    for number, bench in enumerate(benches, 2):
        title = f"{number} {bench} ({BLOCKS[bench]})"
        lines += [title, "-" * len(title), ""]
        for corner in corners:
            name = corner["name"]
            folder = out / bench / name
            if not (folder / "exit").exists():
                lines += [f"{name}: not run.", ""]
                failures.append(f"{bench} at {name}: not run")
                continue
            code = int((folder / "exit").read_text())
            log = (folder / "sim.log").read_text()
            commit = commit_of(folder)
            figures = printed_line(log, bench, name)
            # signoff sim also exits non-zero for a missed row, so a run counts as
            # failed only where it printed no figures
            if figures is None:
                last = [line for line in log.splitlines() if line.strip()][-3:]
                lines += [f"{name}, commit {commit}: the bench failed (exit {code}).",
                          "", "::", ""]
                lines += [f"   {line}" for line in last] + [""]
                failures.append(f"{bench} at {name}: bench failed (exit {code})")
                continue
            lines += [f"{name}, commit {commit}:", "", "::", "", f"   {figures}", ""]
            table = statuses(folder / "spec" / "table.md")
            for about, (limit, worst, unit, status) in table.items():
                figure = f"{worst} {unit}".strip() if worst else "no figure"
                lines.append(f"- {about}: {figure} against {limit}, {status}.")
                if any(word in status for word in ("missed", "fail", "not measured")):
                    failures.append(f"{bench} at {name}: {about} {figure} ({status})")
            if table:
                lines.append("")
    title = f"{len(benches) + 2} Misses"
    lines += [title, "-" * len(title), ""]
    lines += [f"- {item}" for item in failures] or ["No bench failed and no row was missed."]
    return "\n".join(lines) + "\n", failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--benches", default=",".join(b for b, _, _ in BENCHES))
    parser.add_argument("--corners", default="", help="some crossings only, comma separated")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--report-only", action="store_true")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "crossings.rst")
    args = parser.parse_args()
    chosen = [item for item in BENCHES if item[0] in args.benches.split(",")]
    corners = crossing_corners()
    if not args.report_only:
        names = [c["name"] for c in corners]
        if args.corners:
            names = [name for name in names if name in args.corners.split(",")]
        run_all(chosen, names, args.workers)
    text, failures = report(corners, [b for b, _, _ in BENCHES])
    args.out.write_text(text)
    print(f"{len(failures)} misses, written to {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (CrossingError, OSError, ValueError) as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(1)
