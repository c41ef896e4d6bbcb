#!/usr/bin/env python3
# ==============================================================================
# plot_loop.py : phase error plots from a loop bench run
# ==============================================================================

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

PERIOD = 20e-9


def load(path):
    data = np.loadtxt(path, delimiter=",", ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise SystemExit(f"{path}: too few points to plot")
    return data


# ------------------------------------------------------------------------------
# Ten cycles started in lock
# ------------------------------------------------------------------------------

def plot_cycles(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, colour in (("late", "tab:red"), ("early", "tab:blue")):
        data = load(run / f"cycles_{name}.csv")
        cycles = np.arange(data.shape[0])
        axes.plot(cycles, data[:, 1] * 1e12, "o-", color=colour, markersize=3,
                  label=f"fb {name}, transistors")
        model = run / f"cycles_{name}_model.csv"
        if model.exists():
            data = load(model)
            axes.plot(np.arange(data.shape[0]), data[:, 1] * 1e12, "x--", color=colour,
                      markersize=4, label=f"fb {name}, model")
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.set_xlabel("reference cycle after the PFD is enabled")
    axes.set_ylabel("fb - ref (ps)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.suptitle("Ten cycles started in lock at 800 MHz, N = 16", fontsize=9)
    figure.text(0.99, 0.005, f"bench/plot_loop.py from the loop run in {run.parent.name}/{run.name}",
                ha="right", va="bottom", fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(out)


# ------------------------------------------------------------------------------
# Whole transistor loop
# ------------------------------------------------------------------------------

def plot_full(run, out):
    phase = load(run / "phase_error.csv")
    vctrl = load(run / "vctrl.csv")
    start = phase[0, 0]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot((phase[:, 0] - start) * 1e6, phase[:, 1] * 1e9, ".-", markersize=3)
    top.axhspan(-0.25, 0.25, color="tab:green", alpha=0.15, label="lock window")
    top.set_ylabel("fb - ref (ns)")
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)
    # mean over each reference period, so the pump ripple does not alias
    edges = np.arange(start, vctrl[-1, 0], PERIOD)
    bins = np.digitize(vctrl[:, 0], edges)
    means = [(edges[k - 1] + PERIOD / 2, vctrl[bins == k, 1].mean())
             for k in range(1, edges.size) if np.any(bins == k)]
    means = np.array(means)
    bottom.plot((means[:, 0] - start) * 1e6, means[:, 1], lw=1)
    bottom.set_ylabel("vctrl, period mean (V)")
    bottom.set_xlabel("time after the first compared reference edge (us)")
    bottom.grid(alpha=0.3)
    figure.suptitle("Transistor loop at 800 MHz, N = 16, transistors", fontsize=9)
    figure.text(0.99, 0.005, f"bench/plot_loop.py from the loop run in {run.parent.name}/{run.name}",
                ha="right", va="bottom", fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(out)


def main(run, out):
    run = pathlib.Path(run)
    if (run / "phase_error.csv").exists():
        plot_full(run, out)
    else:
        plot_cycles(run, out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_loop.py RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
