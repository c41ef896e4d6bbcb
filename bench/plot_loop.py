# ==============================================================================
# plot_loop.py : lock transient plot from a loop bench run
# ==============================================================================

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

PERIOD = 20e-9


def main(run, out):
    run = pathlib.Path(run)
    phase = np.loadtxt(run / "phase_error.csv", delimiter=",", ndmin=2)
    vctrl = np.loadtxt(run / "vctrl.csv", delimiter=",", ndmin=2)
    if phase.shape[0] < 2 or vctrl.shape[0] < 2:
        raise SystemExit(f"{run}: too few points to plot")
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
    figure.suptitle("Transistor loop at 800 MHz, N = 16, schematic with wire loads", fontsize=9)
    figure.text(0.99, 0.005, f"bench/plot_loop.py from the loop run in {run.parent.name}/{run.name}",
                ha="right", va="bottom", fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_loop.py RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
