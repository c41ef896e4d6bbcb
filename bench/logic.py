#!/usr/bin/env python3
# ==============================================================================
# logic.py : pll_ctrl testbench and reset test in Icarus
# ==============================================================================

import json
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT    = pathlib.Path(__file__).resolve().parent.parent
RTL     = ["sync2.sv", "fb_counter.sv", "lock_detect.sv", "span.sv", "leg_table.sv",
           "pll_ctrl.sv"]
BENCH   = ["loop_model.sv"]
CASES   = ROOT / "tests/cases/logic_cases.json"


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------

CHECK  = re.compile(r"^check (\S+) (pass|FAIL)(?: (.*))?$")
FIGURE = re.compile(r"^figure (\w+) = ([-+0-9.eE]+)$")
RESULT = re.compile(r"^result (\S+) (pass|FAIL) failures (\d+)$")
RESET  = re.compile(r"^reset_unknowns = (\d+)$")
VALUES = re.compile(r"^reset_value_errors = (\d+)$")


def parse_case(text):
    """Checks, figures and verdict of one testbench run."""
    checks, figures, results = [], {}, []
    for line in text.splitlines():
        line = line.rstrip()
        if match := CHECK.match(line):
            checks.append((match.group(1), match.group(2) == "pass", match.group(3) or ""))
        elif match := FIGURE.match(line):
            figures[match.group(1)] = float(match.group(2))
        elif match := RESULT.match(line):
            results.append(match)
        elif line.startswith(("check ", "figure ", "result ")):
            raise BenchError(f"garbled line: {line}")
    if len(results) != 1:
        raise BenchError(f"{len(results)} result lines, one expected")
    result = results[0]
    failed = [name for name, ok, _ in checks if not ok]
    if not checks:
        raise BenchError("the run made no check")
    if int(result.group(3)) != len(failed) or (result.group(2) == "pass") != (not failed):
        raise BenchError(f"result line disagrees with {len(failed)} failed checks")
    return {"name": result.group(1), "passed": not failed, "failed": failed,
            "checks": checks, "figures": figures}


def parse_reset(text):
    """Unknown output bits and wrong reset values counted by the reset test."""
    counts = []
    for pattern in (RESET, VALUES):
        found = [int(m.group(1)) for m in map(pattern.match, text.splitlines()) if m]
        if len(found) != 1:
            raise BenchError(f"{len(found)} lines of {pattern.pattern}, one expected")
        counts.append(found[0])
    return tuple(counts)


def summary(runs):
    """Failed cases and cases run, from (case name, [parsed run]) pairs."""
    if not runs:
        raise BenchError("no case ran")
    failures = sum(1 for _, parts in runs if not parts or not all(p["passed"] for p in parts))
    return failures, len(runs)


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def compile_bench(workdir, top, sources):
    image = workdir / f"{top}.vvp"
    command = (["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", top,
                "-o", str(image)]
               + [str(ROOT / "rtl" / f) for f in RTL]
               + [str(ROOT / "bench/logic" / f) for f in sources])
    try:
        proc = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not on PATH") from None
    if proc.returncode != 0:
        raise BenchError(f"iverilog failed:\n{proc.stderr}")
    return image


def simulate(image, arguments, workdir):
    try:
        proc = subprocess.run(["vvp", "-n", str(image)] + arguments, cwd=workdir,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("vvp is not on PATH") from None
    if proc.returncode != 0 or not proc.stdout.strip():
        raise BenchError(f"vvp exited {proc.returncode}:\n{proc.stdout[-2000:]}{proc.stderr}")
    if "$finish called" not in proc.stdout + proc.stderr:
        raise BenchError(f"vvp stopped before $finish:\n{proc.stdout[-2000:]}")
    return proc.stdout


def case_arguments(table, case, phase=None):
    arguments = [f"+case={case['name']}", f"+scenario={case['scenario']}",
                 f"+kappa={case.get('kappa', table['kappa'])}", f"+late_ns={table['late_ns']}"]
    if len(table["band_mhz"]) != 16:
        raise BenchError("band_mhz must hold 16 bands")
    arguments += [f"+f{b}={f}" for b, f in enumerate(table["band_mhz"])]
    for key in ("n1", "n2", "n3", "scale", "scale2", "expect_band",
                "stop_from_us", "stop_to_us"):
        if key in case:
            arguments.append(f"+{key}={case[key]}")
    walk = case.get("walk", [])
    if not all(isinstance(n, int) and 8 <= n <= 16 for n in walk):
        raise BenchError(f"{case['name']}: walk must list ratios from 8 to 16")
    if walk:
        arguments += [f"+walk_count={len(walk)}"] + [f"+w{k}={n}" for k, n in enumerate(walk)]
    if phase is not None:
        arguments.append(f"+phase={phase}")
    return arguments


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    start = child_cpu()
    table = json.loads(CASES.read_text())

    reset_image = compile_bench(workdir, "tb_reset", BENCH + ["tb_reset.sv"])
    reset_text = simulate(reset_image, [], workdir)
    (workdir / "reset.log").write_text(reset_text)
    unknowns, wrong = parse_reset(reset_text)

    image = compile_bench(workdir, "tb_pll_ctrl", BENCH + ["tb_pll_ctrl.sv"])
    runs, figures = [], {}
    for case in table["cases"]:
        parts = []
        for phase in case.get("phases", [None]):
            text = simulate(image, case_arguments(table, case, phase), workdir)
            label = case["name"] if phase is None else f"{case['name']}_phase{phase}"
            (workdir / f"{label}.log").write_text(text)
            parsed = parse_case(text)
            parts.append(parsed)
            for key, value in parsed["figures"].items():
                figures[f"{label}_{key}"] = value
            state = "pass" if parsed["passed"] else "MISS " + ", ".join(parsed["failed"])
            print(f"case {label}: {state}")
        runs.append((case["name"], parts))

    reset_case = {"name": "reset_values", "passed": wrong == 0, "failed": [], "checks": [],
                  "figures": {}}
    print(f"case reset_values: {'pass' if wrong == 0 else 'MISS reset values'}")
    runs.append(("reset_values", [reset_case]))
    failures, cases = summary(runs)
    for key, value in figures.items():
        print(f"note {key} {value:g}")
    peaks = [v for k, v in figures.items() if k.endswith("peak_mhz")]
    if peaks:
        print(f"peak_inband_mhz = {max(peaks):.1f}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {child_cpu() - start:.1f}")


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic/bench"))
    run(workdir.resolve())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
