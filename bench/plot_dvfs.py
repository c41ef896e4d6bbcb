#!/usr/bin/env python3
# ==============================================================================
# plot_dvfs.py : ratio walk plot from a bench model run
# ==============================================================================

import argparse
import pathlib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def load(path):
    data = np.loadtxt(path, delimiter=",", ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 6:
        raise SystemExit(f"{path}: not a ratio walk trace of six columns")
    return data


def plot(run, out, label):
    data = load(run / "dvfs_trace.csv")
    t = data[:, 0] * 1e6
    ring = data[:, 1] / 1e6
    closed = data[:, 2] > 0.5
    output = np.where(closed, np.nan, ring)

    figure, axes = plt.subplots(4, 1, figsize=(7.5, 6.4), dpi=100, sharex=True,
                                gridspec_kw={"height_ratios": [3, 1.2, 1.2, 0.8]})
    axes[0].plot(t, np.where(closed, ring, np.nan), color="0.7", linewidth=0.8,
                 label="ring, output gated")
    axes[0].plot(t, output, color="tab:blue", linewidth=1.6, label="output")
    axes[0].step(t, data[:, 4] * 50, where="post", color="tab:red", linewidth=0.7,
                 linestyle="--", label="N x 50 MHz")
    axes[0].set_ylabel("MHz")
    axes[0].set_ylim(300, 1000)
    axes[0].legend(fontsize=7, loc="upper left", ncol=3)

    axes[1].step(t, data[:, 3], where="post", color="tab:green", linewidth=0.9)
    axes[1].set_ylabel("band")
    axes[1].invert_yaxis()
    axes[2].step(t, data[:, 4], where="post", color="tab:red", linewidth=0.9)
    axes[2].set_ylabel("N")
    axes[3].step(t, data[:, 5], where="post", color="k", linewidth=0.9)
    axes[3].set_ylabel("locked")
    axes[3].set_yticks([0, 1])
    axes[3].set_xlabel("time (us)")
    axes[3].set_xlim(t[0], t[-1])
    for axis in axes:
        axis.grid(alpha=0.3)

    figure.suptitle("Ratio walk N = 8 to 16 and back, loop model fitted to the blocks\n"
                    + label, fontsize=9)
    figure.text(0.99, 0.005, "bench/plot_dvfs.py", ha="right", va="bottom", fontsize=6,
                color="gray")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="run folder of bench model")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--label", help="run named in the title")
    args = parser.parse_args()
    run = pathlib.Path(args.run)
    plot(run, pathlib.Path(args.out), args.label or f"bench model, run folder {run}")


if __name__ == "__main__":
    main()
