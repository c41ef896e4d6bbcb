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
from scipy.interpolate import PchipInterpolator

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tabby import fit as fitting                                    # noqa: E402
from tabby.measure import MeasureError                              # noqa: E402
from tabby.spice import ROOT, SimulationError, Setup, cpu_minutes   # noqa: E402

BANDS        = range(16)
WINDOW       = (0.35, 0.85)            # tuning window at every corner
LOCK_HALF    = 0.15                    # lock window is vmid +/- this
TARGET       = 800e6                   # power and the 800 MHz control point
PLOT_POINTS  = 9

WORKERS      = 1                       # ngspice runs at once; signoff runs the corners side by side


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def control_points(vdd):
    vmid = vdd / 2
    points = {WINDOW[0], vmid - LOCK_HALF, vmid, vmid + LOCK_HALF, WINDOW[1]}
    return sorted(round(v, 4) for v in points)


def band_table(setup, bands, vctrl_points, workdir, workers=1, extra=None):
    """Frequency (Hz) and ring power (W) of each band at each control point, as arrays
    [band][point], from the fit's ring deck: one transient a band with vctrl stepped
    through the points, the ring fed by the bias block and loaded by the prescaler
    and clock_buffer. A band's extra points ({band: [V]}) are returned apart."""
    bands = list(bands)
    points = [round(float(v), 4) for v in vctrl_points]
    groups = [bands[k::workers] for k in range(max(1, workers)) if bands[k::workers]]
    with ThreadPoolExecutor(max(1, workers)) as pool:
        jobs = [pool.submit(fitting.ring_table, setup, pathlib.Path(workdir), group, points,
                            extra)
                for group in groups]
        rows = {}
        for job in jobs:
            rows.update(job.result())
    count = len(points)
    frequency = np.array([rows[band][0][:count] for band in bands])
    power = np.array([rows[band][1][:count] for band in bands])
    further = {band: rows[band][0][count:] for band in bands}
    return frequency, power, further


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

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


def unordered_pairs(frequency, vmid):
    """Adjacent bands (band, band + 1) whose frequency at vmid does not fall as the
    code rises."""
    values = []
    for band in BANDS:
        value = frequency.get((band, vmid))
        if value is None or not (math.isfinite(value) and value > 0):
            raise MeasureError(f"band {band} has no frequency at {vmid} V")
        values.append(value)
    return [(band, band + 1) for band in BANDS[:-1] if not values[band + 1] < values[band]]


def lock_overlap(frequency, points, taps):
    """Least overlap of adjacent bands between the calibration taps, in percent, and
    the faster band of the pair that sets it.

    A band's frequency at a tap is read off its curve through the table points, by the
    monotonic cubic in log f that the fit uses."""
    low, high = taps
    if not points[0] <= low < high <= points[-1]:
        raise MeasureError(f"taps {low} and {high} V must rise inside "
                           f"{points[0]} to {points[-1]} V")
    at_low, at_high = [], []
    for band in BANDS:
        values = np.array([frequency.get((band, v), math.nan) for v in points], dtype=float)
        if not (np.all(np.isfinite(values)) and np.all(values > 0)):
            raise MeasureError(f"band {band} has no frequency at every control point")
        curve = PchipInterpolator(points, np.log(values))
        at_low.append(float(np.exp(curve(low))))
        at_high.append(float(np.exp(curve(high))))
    overlaps = [(at_high[band + 1] - at_low[band]) / at_low[band] * 100 for band in BANDS[:-1]]
    band = int(np.argmin(overlaps))
    return overlaps[band], band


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


def control_for(frequency, band, points, target=TARGET):
    """vctrl at which a band runs at target, interpolated in log f."""
    values = np.array([frequency[band, v] for v in points], dtype=float)
    if not np.all(values > 0) or np.any(np.diff(values) <= 0):
        raise MeasureError(f"band {band} does not rise with vctrl")
    if not values[0] <= target <= values[-1]:
        raise MeasureError(f"band {band} does not reach {target / 1e6:.1f} MHz "
                           f"between {points[0]} and {points[-1]} V")
    return float(np.interp(math.log(target), np.log(values), points))


def nearest_band(frequency, vmid, target=TARGET):
    return min(BANDS, key=lambda band: abs(frequency[band, vmid] - target))


# ------------------------------------------------------------------------------
# Figures and plot
# ------------------------------------------------------------------------------

def figures(setup, workdir, workers=WORKERS):
    vdd = setup.vdd
    points = control_points(vdd)
    vmid = round(vdd / 2, 4)

    # band table with band 0 stepped on to VDD for the top
    table_f, table_p, further = band_table(setup, BANDS, points, pathlib.Path(workdir) / "table",
                                           workers, {0: [round(vdd, 4)]})
    frequency, power = {}, {}
    for band in BANDS:
        for k, v in enumerate(points):
            frequency[band, v], power[band, v] = table_f[band, k], table_p[band, k]
    f_top = further[0][0]

    # range and overlap
    low, high = round(vmid - LOCK_HALF, 4), round(vmid + LOCK_HALF, 4)
    taps = fitting.tap_voltages(vdd)
    unordered = unordered_pairs(frequency, vmid)
    lock_worst, lock_band = lock_overlap(frequency, points, taps)
    lines = [f"f_high_mhz = {frequency[0, high] / 1e6:.2f}",
             f"f_low_mhz = {frequency[15, low] / 1e6:.2f}",
             f"overlap_min_pct = {overlap_pct(frequency, points):.2f}",
             f"overlap_lock_min_pct = {lock_worst:.2f}",
             f"band_order_errors = {len(unordered)}"]

    # bands, gain and power
    for band in BANDS:
        lines.append(f"band_{band}_vmid_mhz = {frequency[band, vmid] / 1e6:.2f}")
    gains = kappas(frequency, points)
    lines.append(f"kappa_min_per_v = {gains.min():.3f}")
    lines.append(f"kappa_max_per_v = {gains.max():.3f}")
    lock_gains = [math.log(frequency[band, high] / frequency[band, low]) / (high - low)
                  for band in BANDS]
    lines.append(f"kappa_lock_min_per_v = {min(lock_gains):.3f}")
    lines.append(f"f_top_mhz = {f_top / 1e6:.2f}")
    band = nearest_band(frequency, vmid)
    lines.append(f"vctrl_800_v = {control_for(frequency, band, points):.4f}")
    lines.append(f"power_uw = {power[band, vmid] * 1e6:.1f}")
    lines.append(f"cpu_min = {cpu_minutes():.2f}")

    notes = [f"vctrl points simulated (V): {' '.join(f'{v:.3f}' for v in points)}",
             f"power and vctrl_800_v read on band {band}, the nearest to 800 MHz at vmid, "
             f"ring current {power[band, vmid] / vdd * 1e6:.1f} uA",
             "bands out of order at vmid: "
             + (", ".join(f"{a} and {b}" for a, b in unordered) if unordered else "none"),
             f"lock-window overlap read between the taps at {taps[0]:.4f} and {taps[1]:.4f} V, "
             f"least on bands {lock_band} and {lock_band + 1}",
             "kappa over the lock window (1/V): "
             + " ".join(f"{value:.3f}" for value in lock_gains),
             "f_top_mhz is band 0 at vctrl = VDD, stepped on from the table's last point"]
    return lines, notes


def plot(path, workdir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    setup = Setup.standalone("tt", workdir)
    points = [round(v, 4) for v in np.linspace(*WINDOW, PLOT_POINTS)]
    table, _, _ = band_table(setup, BANDS, points, setup.workdir, WORKERS)
    figure, axes = plt.subplots(figsize=(6, 4.5))
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(BANDS)))
    for band in BANDS:
        axes.plot(points, table[band] / 1e6, color=colours[band], label=str(band))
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
    parser.add_argument("--corner", help="run at this corner outside signoff")
    parser.add_argument("--workdir", type=pathlib.Path,
                        help="run folder outside signoff or of the plot")
    args = parser.parse_args()
    if args.plot:
        plot(args.plot, args.workdir or ROOT / "build" / "vco_plot")
        return
    if args.corner:
        setup = Setup.standalone(args.corner, args.workdir or ROOT / "build" / "run" / args.corner)
    else:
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
