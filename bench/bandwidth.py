#!/usr/bin/env python3
# ==============================================================================
# bandwidth.py : linear loop over every driven operating point
# ==============================================================================

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tabby import equations, spice  # noqa: E402
from tabby import fit as fitting  # noqa: E402

FAILURES = (spice.SimulationError, fitting.FitError, equations.LoopError, ValueError,
            OSError, RuntimeError)


def run_bench(setup, log):
    fitted = fitting.measure_loop(setup, log, ratios=fitting.RATIOS)
    fitted.save(setup.workdir / "loop_fit.json")
    if fitted.filter_c2 is None:
        raise fitting.FitError("the fit holds the node's C2 but not the filter's own")

    result = equations.sweep_driven(fitted, fitting.RATIOS, log)
    cases = result["cases"]
    codes = sorted({case["code"] for case in cases})
    log(f"{len(cases)} driven cases swept, {result['points']} distinct operating points, "
        f"leg codes {codes}")
    for name in ("bw_min_case", "bw_max_case", "pm_min_case"):
        log(f"{name.replace('_', ' ')}: {equations.describe(result[name])}")

    print(f"bw_min_mhz = {result['bw_min_mhz']:.4f}")
    print(f"bw_max_mhz = {result['bw_max_mhz']:.4f}")
    print(f"pm_min_deg = {result['pm_min_deg']:.4f}")
    print(f"bw_spread = {result['bw_max_mhz'] / result['bw_min_mhz']:.3f}")
    print(f"cases = {len(cases)}")
    print(f"node_c2_pf = {fitted.c2 * 1e12:.4f}")
    print(f"filter_c2_pf = {fitted.filter_c2 * 1e12:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="corner of a run outside signoff")
    parser.add_argument("--workdir", help="run folder outside signoff")
    args = parser.parse_args()

    setup = spice.Setup.from_env(args.corner, args.workdir)
    setup.workdir.mkdir(parents=True, exist_ok=True)
    journal = open(setup.workdir / "bandwidth_journal.txt", "w")

    def log(text):
        journal.write(text + "\n")
        journal.flush()
        print("# " + text)

    try:
        run_bench(setup, log)
    finally:
        print(f"cpu_min = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except FAILURES as error:
        print(f"bandwidth bench failed: {error}", file=sys.stderr)
        sys.exit(1)
