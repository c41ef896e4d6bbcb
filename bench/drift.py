#!/usr/bin/env python3
# ==============================================================================
# drift.py : ring frequency drift at vmid over 2 us
# ==============================================================================

import argparse
import math
import pathlib
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tabby import fit as fitting                                    # noqa: E402
from tabby.measure import MeasureError, crossings                   # noqa: E402
from tabby.spice import ROOT, SimulationError, Setup, cpu_minutes, read_wrdata, run  # noqa: E402

WINDOW       = (0.35, 0.85)            # tuning window at every corner
LOCK_HALF    = 0.15                    # lock window is vmid +/- this

# Drift runs at vmid, from the operating point
DRIFT_BANDS  = (0, 15)
DRIFT_START  = 20e-9                   # start-up left out
DRIFT_SPAN   = 2e-6                    # the ring_drift row reads 2 us of running
DRIFT_READS  = 10                      # windows the span is read in
DRIFT_STEPS  = 12                      # least whole time steps a period at vmid
DRIFT_BOUND  = 100e-12                 # longest drift step, see drift_run
DRIFT_WALK   = 0.25                    # part of a step added to the period, see drift_run
DRIFT_TRTOL  = 50                      # truncation test of the drift decks, see drift_run
HARMONICS    = 4                       # harmonics of the step phase fitted out of the edges
BEATS        = 10                      # least beats over the span for a harmonic to be fitted
REGULAR      = 0.95                    # least share of time steps at the bound

WORKERS      = 1                       # ngspice runs at once; signoff runs the corners side by side

# Stand-in for the pump's bias input, and the divider's clock net on the prescaler
CP_DIODE     = "w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u"
DIVIDER_NET  = 30e-15

Run = namedtuple("Run", "band vctrl data stop step")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def approach_points(vdd):
    """Control points of the band table up to vmid, in the order the ring deck steps
    through them."""
    vmid = vdd / 2
    return sorted(round(v, 4) for v in {WINDOW[0], vmid - LOCK_HALF, vmid})


def vmid_frequencies(setup, bands, workdir):
    """Frequency (Hz) of each band at vmid from the fit's ring deck, {band: f}.

    The deck steps vctrl through the band table's points below vmid first, because
    the ring reads differently after a step than from its operating point, and the
    drift step is set from the same reading as in the band table."""
    points = approach_points(setup.vdd)
    rows = fitting.ring_table(setup, pathlib.Path(workdir), list(bands), points)
    return {band: float(rows[band][0][-1]) for band in bands}


def drift_run(band, vctrl, data, frequency):
    """A drift run of the band at its table frequency, every time step at its bound.

    Where the truncation error cuts steps on the ring's edges, the step pattern changes
    over the run and the period read in each window moves with it. Over 0.5 us at ff,
    band 15 had 7.4 % of its steps cut with a 50 ps bound and read +15.0 ppm/us. The
    drift decks therefore run a loose truncation test, so that the steps stay on a
    fixed grid, and grid_corrected takes out the error that the grid leaves on each
    edge. The period is made a whole number of steps and a quarter, because a ring
    whose period was close to a whole number of steps locked to the grid (band 0 at
    ff on 48 ps steps), and then its drift cannot be read. Band 15 at ff stopped on
    a time step too small with 150 ps steps. The run keeps the 2 us that the
    ring_drift row names."""
    if not frequency > 0:
        raise MeasureError(f"band {band} has no frequency at {vctrl} V for its drift run")
    period = 1 / frequency
    steps = max(DRIFT_STEPS, math.ceil(period / DRIFT_BOUND)) + DRIFT_WALK
    return Run(band, vctrl, data, DRIFT_START + DRIFT_SPAN, period / steps)


def deck(setup, title, runs):
    """One deck with a transient for each run, the ring fed by the bias block."""
    vdd = setup.vdd
    lines = [f"* {title}", setup.preamble(), f"""
vsupply  vdd     0 {vdd:g}
vdut     vdd_dut 0 {vdd:g}
vcontrol vctrl   0 {WINDOW[0]:g}

* logic levels through kit inverters
vbias_en bias_en_n 0 0
xbias_en bias_en   bias_en_n vdd 0 sg13g2_inv_1
vband0   band0_n   0 0
vband1   band1_n   0 0
vband2   band2_n   0 0
vband3   band3_n   0 0
xband0   band0     band0_n vdd 0 sg13g2_inv_1
xband1   band1     band1_n vdd 0 sg13g2_inv_1
xband2   band2     band2_n vdd 0 sg13g2_inv_1
xband3   band3     band3_n vdd 0 sg13g2_inv_1
vmc      mc_n      0 {vdd:g}
xmc      mc        mc_n    vdd 0 sg13g2_inv_1
vclk_en  clk_en_n  0 {vdd:g}
xclk_en  clk_en    clk_en_n vdd 0 sg13g2_inv_1
xtie_lo  preset_lo vdd      vdd 0 sg13g2_inv_1
xtie_hi  preset_hi vdd      vdd 0 sg13g2_inv_1

* bias
xbias    bias_en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd 0 bias
xcp      ibias_cp ibias_cp 0 0 sg13_lv_nmos {CP_DIODE}

* ring and its next stages
xdut     vctrl band0 band1 band2 band3 ibias_vco bias_en ring vdd_dut 0 ring_vco
xpre     ring mc clk_div vdd 0 prescaler
xbuf     ring clk_en clk_out gate_closed vdd 0 clock_buffer

* routes as in the top
xw_vctrl     vctrl     0 cparasitic c=8f
xw_vpreset   vpreset   0 cparasitic c=6f
xw_ibias_cp  ibias_cp  0 cparasitic c=8f
xw_ibias_vco ibias_vco 0 cparasitic c=8f
xw_ring      ring      0 cparasitic c=6f
xw_clk_div   clk_div   0 cparasitic c={DIVIDER_NET:g}

.ic v(xdut.stage1)=0
.options method=trap klu trtol={DRIFT_TRTOL:g}
.control"""]
    for item in runs:
        lines.append(f"alter vcontrol dc={item.vctrl:g}")
        for k in range(4):
            lines.append(f"alter vband{k} dc={0 if (item.band >> k) & 1 else vdd:g}")
        lines.append(f"tran {item.step:.4g} {item.stop:.4g} 0 {item.step:.4g}")
        lines.append(f"wrdata {item.data} v(ring) i(vdut)")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(setup, decks, workdir, workers):
    """Run (name, runs) decks; every run's time, ring voltage and DUT supply current."""
    def one(job):
        name, runs = job
        title = f"drift {name}, band {runs[0].band} to {runs[-1].band}"
        run(deck(setup, title, runs), name, workdir)
        return runs

    results = {}
    with ThreadPoolExecutor(max(1, workers)) as pool:
        for runs in pool.map(one, decks):
            for item in runs:
                time, values = read_wrdata(pathlib.Path(workdir) / item.data, 2)
                results[item.data] = time, values[:, 0], -values[:, 1]
    return results


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def regular_share(time, step):
    """Share of the time steps of a record that reach the step bound."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3 or not np.all(np.isfinite(time)):
        raise MeasureError("time must hold three or more finite points")
    if not step > 0:
        raise MeasureError(f"step bound {step!r} is not positive")
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise MeasureError("time must rise")
    if np.any(steps > step * 1.001):
        raise MeasureError(f"a time step exceeds the {step:.4g} s bound")
    # the last step ends on the stop time and is left out
    return float(np.mean(steps[:-1] >= step * 0.999))


def step_phases(time, edges):
    """Where each edge falls inside its time step, from 0 at the step's start to 1."""
    time = np.asarray(time, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must hold two or more rising points")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edges must be finite")
    if np.any(edges < time[0]) or np.any(edges > time[-1]):
        raise MeasureError("an edge lies outside the record")
    index = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, time.size - 2)
    return (edges - time[index]) / (time[index + 1] - time[index])


def grid_corrected(edges, phases, start, stop, harmonics=HARMONICS, beats=BEATS, degree=6):
    """Edges from start to stop with the error that follows their step phase fitted out,
    and the harmonics fitted.

    With every time step at one bound, the error of a simulated edge is a function of
    where the edge falls in its step. That place walks through the step from cycle to
    cycle, so the error beats against the period and a slow beat reads as drift. The
    edge times are fitted by a polynomial in edge count and by harmonics of the phase,
    and the harmonic part is taken out. A harmonic that beats fewer than beats times
    over the span cannot be told from drift and is left in."""
    edges = np.asarray(edges, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if edges.ndim != 1 or edges.shape != phases.shape:
        raise MeasureError("edges and phases must be equal 1-D arrays")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(phases))):
        raise MeasureError("edges and phases must be finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges must rise")
    if np.any(phases < 0) or np.any(phases > 1):
        raise MeasureError("a step phase lies outside 0 to 1")
    if not stop > start:
        raise MeasureError("the grid fit needs a span")
    inside = (edges >= start) & (edges < stop)
    edges, phases = edges[inside], phases[inside]
    if edges.size < 4 * (degree + 2 * harmonics + 1):
        raise MeasureError(f"only {edges.size} edges between {start:.4g} and {stop:.4g} s")

    # beats of each harmonic over the span
    advance = np.diff(phases)
    fitted = []
    for order in range(1, harmonics + 1):
        turn = np.angle(np.mean(np.exp(2j * np.pi * order * advance))) / (2 * np.pi)
        if abs(turn) * edges.size >= beats:
            fitted.append(order)

    count = np.linspace(-1, 1, edges.size)
    columns = [np.polynomial.legendre.legvander(count, degree)]
    for order in fitted:
        columns.append(np.cos(2 * np.pi * order * phases)[:, None])
        columns.append(np.sin(2 * np.pi * order * phases)[:, None])
    matrix = np.hstack(columns)
    scale = edges[-1] - edges[0]
    coefficients = np.linalg.lstsq(matrix, (edges - edges[0]) / scale, rcond=None)[0]
    grid = matrix[:, degree + 1:] @ coefficients[degree + 1:] * scale
    return edges - grid, fitted


def drift_ppm_per_us(edges, start, stop, reads=DRIFT_READS, least=20):
    """Fitted slope of frequency over time, in ppm/us of the mean frequency.

    The span from start to stop is cut into equal windows. Each window's period is the
    slope of a line fitted to its edge times, so one misplaced edge at a window's end
    does not pass into the drift."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edges must be finite and rising")
    if not stop > start or reads < 3:
        raise MeasureError("drift needs a span and three or more windows")
    bounds = np.linspace(start, stop, reads + 1)
    centres, frequencies = [], []
    for low, high in zip(bounds[:-1], bounds[1:]):
        inside = edges[(edges >= low) & (edges < high)]
        if inside.size < least + 1:
            raise MeasureError(f"only {inside.size} edges between {low:.4g} and {high:.4g} s")
        centres.append(np.mean(inside))
        frequencies.append(1 / np.polyfit(np.arange(inside.size), inside, 1)[0])
    slope = np.polyfit(centres, frequencies, 1)[0]
    return float(slope / np.mean(frequencies))


def worst_drift(drifts):
    """Largest drift magnitude of (band, ppm/us) pairs, with its band."""
    if not drifts:
        raise MeasureError("no drift was measured")
    band, value = max(drifts, key=lambda pair: abs(pair[1]))
    if not math.isfinite(value):
        raise MeasureError(f"band {band} drift is not finite")
    return band, abs(value)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(setup, workdir, workers=WORKERS):
    vdd = setup.vdd
    vmid = round(vdd / 2, 4)

    # step grid from each band's own period at vmid
    frequency = vmid_frequencies(setup, DRIFT_BANDS, pathlib.Path(workdir) / "table")
    drifts = [drift_run(band, vmid, f"drift_band{band}.dat", frequency[band])
              for band in DRIFT_BANDS]

    # drift runs
    results = simulate(setup, [(f"drift_{item.band}", [item]) for item in drifts], workdir,
                       workers)
    slopes, plain, shares, ratios = [], [], [], []
    for item in drifts:
        time, out, _ = results[item.data]
        shares.append(regular_share(time, item.step))
        if shares[-1] < REGULAR:
            raise MeasureError(f"band {item.band} drift run has {shares[-1]:.1%} of its time "
                               f"steps at the {item.step:.4g} s bound, {REGULAR:.0%} needed")
        edges = crossings(time, out, vdd / 2, "rise")
        corrected, fitted = grid_corrected(edges, step_phases(time, edges), DRIFT_START,
                                           item.stop)
        if len(fitted) < HARMONICS:
            raise MeasureError(f"band {item.band} drift run has a period of "
                               f"{np.mean(np.diff(edges)) / item.step:.3f} steps, so harmonics "
                               f"{sorted(set(range(1, HARMONICS + 1)) - set(fitted))} of its step "
                               f"phase beat too slowly to be told from drift")
        ratios.append(np.mean(np.diff(edges)) / item.step)
        slopes.append((item.band, drift_ppm_per_us(corrected, DRIFT_START, item.stop)))
        plain.append((item.band, drift_ppm_per_us(edges, DRIFT_START, item.stop)))
    drift_band, drift = worst_drift(slopes)

    lines = [f"drift_ppm_per_us = {drift:.2f}"]
    for band in DRIFT_BANDS:
        lines.append(f"band_{band}_vmid_mhz = {frequency[band] / 1e6:.2f}")
    lines.append(f"cpu_min = {cpu_minutes():.2f}")

    notes = ["drift at vmid (ppm/us): " + ", ".join(f"band {b} {value:+.2f}"
                                                   for b, value in slopes),
             f"worst drift on band {drift_band}",
             "drift without the grid fit (ppm/us): " + ", ".join(f"band {b} {value:+.2f}"
                                                              for b, value in plain),
             f"step phase harmonics 1 to {HARMONICS} fitted out, periods of "
             + ", ".join(f"band {item.band} {ratio:.3f}" for item, ratio in zip(drifts, ratios))
             + " steps",
             "drift time steps at their bound: "
             + ", ".join(f"band {item.band} {share:.1%} of {item.step * 1e12:.1f} ps"
                         for item, share in zip(drifts, shares))]
    return lines, notes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run at this corner outside signoff")
    parser.add_argument("--workdir", type=pathlib.Path, help="run folder outside signoff")
    args = parser.parse_args()
    if args.corner:
        workdir = args.workdir or ROOT / "build" / "drift" / args.corner
        setup = Setup.standalone(args.corner, workdir)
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
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
