#!/usr/bin/env python3
# ==============================================================================
# vco.py : ring oscillator bands, range, gain and power
# ==============================================================================

import argparse
import math
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tabby.measure import MeasureError, crossings                   # noqa: E402
from tabby.spice import ROOT, SimulationError, Setup, read_wrdata, run  # noqa: E402

BANDS        = range(16)
WINDOW       = (0.35, 0.85)            # tuning window at every corner
LOCK_HALF    = 0.15                    # lock window is vmid +/- this
IBIAS        = 20e-6
TARGET       = 800e6                   # power is read on the band nearest this at vmid
PLOT_POINTS  = 9

# Period bound for each band, slow enough for band 0 at 0.35 V at ss, rising
# by the share of one bank unit, so every run holds at least CYCLES periods.
PERIOD_BAND0 = 1.6e-9
PERIOD_SLOPE = 0.12
SKIP         = 3                       # start-up periods left out
CYCLES       = 12                      # periods simulated at the period bound
STEPS        = 50                      # time steps a period at the fastest run
FASTEST      = 0.55                    # fastest period over the bound, for the step

WORKERS      = 2


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def control_points(vdd):
    vmid = vdd / 2
    points = {WINDOW[0], vmid - LOCK_HALF, vmid, vmid + LOCK_HALF, WINDOW[1]}
    return sorted(round(v, 4) for v in points)


def period_bound(band):
    return PERIOD_BAND0 * (1 + PERIOD_SLOPE * band)


def deck(setup, title, runs):
    """One deck with a run for each (band, vctrl, data file) in runs."""
    vdd = setup.vdd
    lines = [f"* {title}", setup.preamble(), f"""
vsupply  vdd     0 {vdd:g}
vdut     vdd_dut 0 {vdd:g}
vcontrol vctrl   0 {WINDOW[0]:g}
ibias    vdd     ibias {IBIAS:g}

* band code held by kit inverters, as from the logic
vband0   band0_n 0 0
vband1   band1_n 0 0
vband2   band2_n 0 0
vband3   band3_n 0 0
xband0   band0   band0_n vdd 0 sg13g2_inv_1
xband1   band1   band1_n vdd 0 sg13g2_inv_1
xband2   band2   band2_n vdd 0 sg13g2_inv_1
xband3   band3   band3_n vdd 0 sg13g2_inv_1

xdut     vctrl band0 band1 band2 band3 ibias out vdd_dut 0 ring_vco

* prescaler and clock_buffer inputs, and the route to them
xload1   prescale out vdd 0 sg13g2_inv_2
xload2   buffer   out vdd 0 sg13g2_inv_1
xw_route out 0 cparasitic c=6f

.ic v(xdut.stage1)=0
.options method=trap
.control"""]
    for band, vctrl, data in runs:
        bound = period_bound(band)
        lines.append(f"alter vcontrol dc={vctrl:g}")
        for k in range(4):
            lines.append(f"alter vband{k} dc={0 if (band >> k) & 1 else vdd:g}")
        lines.append(f"tran {bound * FASTEST / STEPS:.4g} {bound * CYCLES:.4g} 0 "
                     f"{bound * FASTEST / STEPS:.4g}")
        lines.append(f"wrdata {data} v(out) i(vdut)")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(setup, points, workdir):
    """Frequency and DUT supply current of every band at every control point."""
    jobs = []
    for part, bands in enumerate((BANDS[:8], BANDS[8:])):
        runs = [(band, v, f"band{band}_v{index}.dat")
                for band in bands for index, v in enumerate(points)]
        jobs.append((f"vco_{part}", runs))

    def one(job):
        name, runs = job
        run(deck(setup, f"vco bands {runs[0][0]} to {runs[-1][0]}", runs), name, workdir)
        return runs

    results = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for runs in pool.map(one, jobs):
            for band, v, data in runs:
                time, values = read_wrdata(pathlib.Path(workdir) / data, 2)
                results[band, v] = measure_run(time, values[:, 0], -values[:, 1], setup.vdd)
    return results


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def measure_run(time, out, current, vdd, skip=SKIP, least=6):
    """Frequency and mean supply power over whole periods after the start-up."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or not np.all(np.isfinite(current)):
        raise MeasureError("supply current is missing or not finite")
    edges = crossings(time, out, vdd / 2, "rise")[skip:]
    if edges.size < least + 1:
        raise MeasureError(f"only {edges.size} rising edges after the first {skip}, "
                           f"{least + 1} needed")
    span = edges[-1] - edges[0]
    frequency = (edges.size - 1) / span
    inside = (time >= edges[0]) & (time <= edges[-1])
    t = np.concatenate(([edges[0]], time[inside], [edges[-1]]))
    i = np.interp(t, time, current)
    charge = np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))
    return frequency, vdd * charge / span


def overlap_pct(frequency, points):
    """Least overlap of adjacent bands over the tuning window, in percent."""
    low, high = min(points), max(points)
    worst = math.inf
    for band in BANDS[:-1]:
        bottom = frequency[band, low]
        top = frequency[band + 1, high]
        if not (bottom > 0 and top > 0):
            raise MeasureError(f"band {band} or {band + 1} has no frequency")
        worst = min(worst, (top - bottom) / bottom * 100)
    return worst


def kappas(frequency, points):
    """Relative gain (df/dV)/f of every band between adjacent control points."""
    values = []
    for band in BANDS:
        for low, high in zip(points[:-1], points[1:]):
            f_low, f_high = frequency[band, low], frequency[band, high]
            if not (f_low > 0 and f_high > 0) or high <= low:
                raise MeasureError(f"band {band} has no frequency at {low} or {high} V")
            values.append(math.log(f_high / f_low) / (high - low))
    return np.array(values)


def nearest_band(frequency, vmid, target=TARGET):
    return min(BANDS, key=lambda band: abs(frequency[band, vmid] - target))


# ------------------------------------------------------------------------------
# Figures and plot
# ------------------------------------------------------------------------------

def figures(setup, workdir):
    points = control_points(setup.vdd)
    vmid = round(setup.vdd / 2, 4)
    results = simulate(setup, points, workdir)
    frequency = {key: value[0] for key, value in results.items()}

    lines = [f"f_high_mhz = {frequency[0, round(vmid + LOCK_HALF, 4)] / 1e6:.2f}",
             f"f_low_mhz = {frequency[15, round(vmid - LOCK_HALF, 4)] / 1e6:.2f}",
             f"overlap_min_pct = {overlap_pct(frequency, points):.2f}"]
    for band in BANDS:
        lines.append(f"band_{band}_vmid_mhz = {frequency[band, vmid] / 1e6:.2f}")
    gains = kappas(frequency, points)
    lines.append(f"kappa_min_per_v = {gains.min():.3f}")
    lines.append(f"kappa_max_per_v = {gains.max():.3f}")
    band = nearest_band(frequency, vmid)
    lines.append(f"power_uw = {results[band, vmid][1] * 1e6:.1f}")
    notes = [f"vctrl points simulated (V): {' '.join(f'{v:.3f}' for v in points)}",
             f"power read on band {band} at vmid"]
    return lines, notes


def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    setup = Setup.standalone("tt", ROOT / "build" / "vco_plot")
    points = [round(v, 4) for v in np.linspace(*WINDOW, PLOT_POINTS)]
    results = simulate(setup, points, setup.workdir)
    figure, axes = plt.subplots(figsize=(6, 4.5))
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(BANDS)))
    for band in BANDS:
        axes.plot(points, [results[band, v][0] / 1e6 for v in points],
                  color=colours[band], label=str(band))
    vmid = setup.vdd / 2
    axes.axvspan(vmid - LOCK_HALF, vmid + LOCK_HALF, color="0.92")
    for limit in (400, 800):
        axes.axhline(limit, color="0.5", linewidth=0.8, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("ring_vco tuning curves, tt schematic with wire loads", fontsize=10)
    axes.legend(title="band", fontsize=6, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", type=pathlib.Path,
                        help="write the tt tuning curves of every band to this PNG")
    args = parser.parse_args()
    if args.plot:
        plot(args.plot)
        return
    setup = Setup.from_env()
    lines, notes = figures(setup, setup.workdir)
    for note in notes:
        print(note)
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError, ValueError, KeyError) as error:
        print(f"vco: {error}", file=sys.stderr)
        sys.exit(1)
