#!/usr/bin/env python3
# ==============================================================================
# spur.py : reference spur at 800 MHz from the vctrl ripple
# ==============================================================================

import argparse
import math
import pathlib
import resource
import sys
from types import SimpleNamespace

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tabby import fit as fitting                                    # noqa: E402
from tabby import measure                                           # noqa: E402
from tabby.measure import MeasureError                              # noqa: E402
from tabby.spice import ROOT, SimulationError, Setup, read_wrdata, run_timed  # noqa: E402

REFERENCE     = 50e6
PERIOD        = 1 / REFERENCE
RATIO         = 16
TARGET        = RATIO * REFERENCE

# Oscillator gain
KAPPA_GUESS   = 0.55                   # 1/V, the leg table's nominal slope of ln f
GAIN_SPAN     = 0.03                   # V either side of the 800 MHz estimate
GAIN_DECKS    = 2

# Free runs of the pump into the filter, fb at a fixed offset: the net charge of the
# last cycle steers the search, and the last run's ripple gives the spur
UNIT_CURRENT  = 2e-6                   # A a leg unit, the first guess of the charge slope
LEAST_STEP    = 2e-12                  # first step of the search at least
SEARCH_RUNS   = 6
TOLERANCE     = 2e-12                  # settled offset found within this; at 1 ps the
                                       # step in the charge at ff took a fifth run
CYCLES        = 5                      # three left the ss ripple 9 % from periodic
READ_PERIODS  = 2                      # last periods the ripple is read over
PERIODIC      = 0.03                   # spread of the one-period fundamentals allowed
MAX_STEP      = 25e-12                 # at 100 ps two offsets 3 ps apart differed by
                                       # 0.4 fC instead of about 0.04 fC

FIRST_EDGE    = 5e-9
EDGE          = 50e-12
ENABLE        = 2e-9                   # PFD and pump enabled before the first edges
STEP          = 10e-12
FILTER_NODES  = ["c1", "r1a", "r1b", "r1c"]


class SpurError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Spur relation
# ------------------------------------------------------------------------------

def spur_dbc(kvco, amplitude, reference, harmonic=1):
    """Sideband at harmonic x reference from a vctrl ripple component, in dBc.

    A ripple of amplitude V_k at k f_ref moves the oscillator's frequency by
    Kvco V_k, a modulation index beta = Kvco V_k / (k f_ref). For small beta each
    first sideband is J1(beta), about beta / 2 of the carrier, so the sideband at
    k f_ref from the carrier is Kvco V_k / (2 k f_ref). The reference spur is the
    k = 1 term, 20 log10(Kvco V_1 / (2 f_ref))."""
    values = (kvco, amplitude, reference)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in values):
        raise SpurError(f"gain, amplitude and reference must be finite numbers: {values}")
    if kvco <= 0 or amplitude <= 0 or reference <= 0:
        raise SpurError("gain, amplitude and reference must be positive")
    if not isinstance(harmonic, int) or harmonic < 1:
        raise SpurError(f"harmonic must be a positive whole number, not {harmonic!r}")
    return 20 * math.log10(kvco * amplitude / (2 * harmonic * reference))


def fourier_amplitude(t, v, start, period, periods, harmonic=1, points=4000):
    """Amplitude of the given harmonic of 1/period in v, over whole periods from start.

    The straight line through the window's two ends is taken out first, because a
    slow drift of vctrl would otherwise pass into every harmonic. The record is
    resampled onto a uniform grid of points a period."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise")
    if not (period > 0 and isinstance(periods, int) and periods >= 1):
        raise MeasureError("period must be positive and periods a positive whole number")
    if not isinstance(harmonic, int) or harmonic < 1:
        raise MeasureError(f"harmonic must be a positive whole number, not {harmonic!r}")
    stop = start + periods * period
    if start < t[0] or stop > t[-1] + 1e-9 * period:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    count = points * periods
    grid = start + np.arange(count + 1) * (period / points)
    values = np.interp(grid, t, v)
    values = values - (values[0] + (values[-1] - values[0]) * np.arange(count + 1) / count)
    phase = np.exp(-2j * np.pi * harmonic * np.arange(count) / points)
    return float(2 * abs(np.sum(values[:-1] * phase)) / count)


# ------------------------------------------------------------------------------
# Band, gain and settled offset
# ------------------------------------------------------------------------------

def search_band(frequency_of, n):
    """Band that the count rule keeps for ratio n, and the vmid frequencies read.

    This is the rule of tabby.fit.choose_band (binary search on the crossing of the
    target count, the nearer of the two bands around it, an end band kept within its
    half-width), but frequency_of(band) is called only for the bands it reaches."""
    if n not in fitting.RATIOS:
        raise SpurError(f"ratio {n} lies outside 8 to 16")
    read = {}

    def count(band):
        if band not in read:
            frequency = frequency_of(band)
            if not (isinstance(frequency, float) and math.isfinite(frequency) and frequency > 0):
                raise SpurError(f"band {band} frequency {frequency!r} is not a positive number")
            read[band] = frequency
        return fitting.COUNT_CYCLES * read[band] / (n * REFERENCE)

    low, high = 0, fitting.BANDS - 1
    while low < high:
        band = (low + high) // 2
        if count(band) > fitting.COUNT_CYCLES:
            low = band + 1
        else:
            high = band
    candidates = [b for b in (low - 1, low) if b >= 0]
    band = min(candidates, key=lambda b: abs(count(b) - fitting.COUNT_CYCLES))
    if band in (0, fitting.BANDS - 1):
        neighbour = 1 if band == 0 else band - 1
        if abs(count(band) - fitting.COUNT_CYCLES) > abs(count(band) - count(neighbour)) / 2:
            raise SpurError(f"N = {n}: end band {band} counts {count(band):.1f}, "
                            f"beyond its half-width")
    return band, read


def gain_at(points, frequencies, target):
    """vctrl at which the ring runs at target and Kvco (Hz/V) there, from a quadratic
    in ln f through three or more points that bracket target."""
    points = np.asarray(points, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if points.ndim != 1 or points.shape != frequencies.shape or points.size < 3:
        raise SpurError("the gain needs three or more points and as many frequencies")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(frequencies))):
        raise SpurError("a point or a frequency is not finite")
    if np.any(frequencies <= 0) or np.any(np.diff(points) <= 0):
        raise SpurError("points must rise and frequencies be positive")
    if np.any(np.diff(frequencies) <= 0):
        raise SpurError("frequency does not rise with vctrl")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise SpurError(f"{target / 1e6:.1f} MHz lies outside {frequencies[0] / 1e6:.1f} to "
                        f"{frequencies[-1] / 1e6:.1f} MHz")
    centre = float(points.mean())
    curve = np.polynomial.Polynomial.fit(points - centre, np.log(frequencies), 2,
                                         domain=[-1, 1], window=[-1, 1])
    slope = curve.deriv()
    low, high = points[0] - centre, points[-1] - centre
    if not (slope(low) > 0 and slope(high) > 0):
        raise SpurError("the fitted ln f does not rise over the whole span")
    offset = brentq(lambda v: curve(v) - math.log(target), low, high, xtol=1e-9)
    return float(offset + centre), float(target * slope(offset))


def zero_charge_offset(charge_of, first, slope, tolerance, runs, least=LEAST_STEP):
    """fb offset at which the net charge a cycle, charge_of(offset), crosses zero.

    The second offset is a step from the first along the guessed slope (C/s), at least
    least long. Secant steps follow until two offsets bracket the zero, and then false
    position inside the tightest bracket, kept a tenth of its width from either end,
    because at ff the charge holds nearly flat for some picoseconds beside the zero.
    The search ends once the estimate lies within tolerance of the bracket end with
    the smaller charge, or before a bracket of the last offset run, and returns that
    offset, its charge and the slope. It raises after runs calls."""
    if not (slope != 0 and math.isfinite(slope) and tolerance > 0 and least > 0 and runs >= 3):
        raise SpurError("the search needs a slope, a tolerance, a least step and three runs")
    points = []

    def run(offset):
        charge = charge_of(offset)
        if not (isinstance(charge, float) and math.isfinite(charge)):
            raise SpurError(f"net charge {charge!r} at {offset:.4g} s is not a finite number")
        points.append((offset, charge))
        return charge

    step = -run(first) / slope
    run(first + (step if abs(step) >= least else math.copysign(least, step)))
    while True:
        zero = [point for point in points if point[1] == 0]
        if zero:
            return zero[0][0], 0.0, slope
        pairs = [(a, b) for a in points for b in points if a[1] < 0 < b[1]]
        if pairs:
            low, high = min(pairs, key=lambda pair: abs(pair[0][0] - pair[1][0]))
            slope = (high[1] - low[1]) / (high[0] - low[0])
            wanted = measure.zero_crossing(*low, *high)
            best = min((low, high), key=lambda point: abs(point[1]))
            if abs(wanted - best[0]) < tolerance:
                return best[0], best[1], slope
            width = high[0] - low[0]
            edges = sorted((low[0] + 0.1 * width, high[0] - 0.1 * width))
            wanted = min(max(wanted, edges[0]), edges[1])
        else:
            (x0, q0), (x1, q1) = points[-2], points[-1]
            if q1 == q0:
                raise SpurError(f"net charge does not change between {x0:.4g} and {x1:.4g} s")
            slope = (q1 - q0) / (x1 - x0)
            wanted = measure.zero_crossing(x0, q0, x1, q1)
            if abs(wanted - x1) < tolerance:
                return x1, q1, slope
        if len(points) == runs:
            raise SpurError(f"no settled offset within {runs} runs, next step to "
                            f"{wanted:.4g} s")
        run(wanted)


def ripple(t, vctrl, ref_edges, periods=READ_PERIODS, spread=PERIODIC, period=PERIOD):
    """Fundamental of the vctrl ripple over the last periods before the last
    reference edge, and the fundamental of each of those periods alone.

    Each window opens early in its cycle, as the charge windows do. The ripple counts
    as periodic when every one-period fundamental lies within spread of the whole."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    starts = ref_edges[ref_edges - fitting.EARLY * period + period <= t[-1]][-periods:]
    starts = starts - fitting.EARLY * period
    if starts.size != periods:
        raise SpurError(f"{starts.size} whole reference cycles, {periods} needed")
    whole = fourier_amplitude(t, vctrl, starts[0], period, periods)
    each = np.array([fourier_amplitude(t, vctrl, start, period, 1) for start in starts])
    if not whole > 0 or np.max(np.abs(each / whole - 1)) > spread:
        raise SpurError("vctrl ripple is not periodic over the last periods: "
                        + " ".join(f"{x * 1e3:.4f}" for x in each) + " mV a period")
    return whole, each


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def tie(net, level):
    """A static logic input through a kit inverter."""
    return f"x{net:<9} {net} {'0' if level else 'vdd'} vdd 0  sg13g2_inv_1"


def ripple_deck(setup, legs, vctrl, offset, cycles, wrfile):
    """PFD, pump, filter and bias as wired in the top, fb a fixed offset after ref,
    the filter preset to vctrl and free.

    The source between the pump and vctrl is the bench's ammeter. A diode stands for
    the ring's bias input, as in the fit's pump deck. The ring itself is left out,
    because it triples the CPU time, and a ring that no divider locks to the
    reference moves the net charge by its arbitrary phase. With the ring running, two
    runs at tt 0.7 ps apart read ripples 6 % under and 3 % over this deck's."""
    vdd = setup.vdd
    stop = FIRST_EDGE + (cycles - fitting.EARLY + 0.02) * PERIOD
    ties = [tie(f"leg{k}", (legs >> k) & 1) for k in range(4)]
    ties += [tie("hold", 0), tie("preset_lo", 0), tie("preset_hi", 0), tie("bias_en", 1)]
    ties = "\n".join(ties)
    nodes = ["vctrl"] + [f"xfilter.{node}" for node in FILTER_NODES]
    preset = " ".join(f"v({node})={vctrl:.6g}" for node in nodes)
    return f"""* vctrl ripple at a fb offset of {offset * 1e12:.3f} ps, legs {legs}
{setup.preamble()}
vsupply   vdd 0 {vdd:g}

* clocks through kit inverters
vref      ref_src 0 pulse(0 {vdd:g} {FIRST_EDGE:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})
vfb       fb_src  0 pulse(0 {vdd:g} {FIRST_EDGE + offset:.6g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})
xref1     ref_n ref_src vdd 0  sg13g2_inv_1
xref2     ref   ref_n   vdd 0  sg13g2_inv_2
xfb1      fb_n  fb_src  vdd 0  sg13g2_inv_1
xfb2      fb    fb_n    vdd 0  sg13g2_inv_2

* codes and enables through kit inverters, as from the logic
{ties}
ven       en_src 0 pwl(0 {vdd:g} {ENABLE:g} {vdd:g} {ENABLE + EDGE:g} 0)
xen       cp_en en_src vdd 0  sg13g2_inv_1

* bias, detector, pump and filter as wired in the top
xbias     bias_en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd 0  bias
xvco_in   ibias_vco ibias_vco 0 0  sg13_lv_nmos {fitting.VCO_DIODE}
xpfd      ref fb cp_en up dn up_late dn_late vdd 0  pfd
xpump     up dn leg0 leg1 leg2 leg3 cp_en ibias_cp pump_out vdd 0  charge_pump
vammeter  pump_out vctrl 0
xfilter   vctrl vpreset hold vdd 0  loop_filter

* lock samplers into the logic
xupl_load upl_load up_late vdd 0  sg13g2_inv_1
xdnl_load dnl_load dn_late vdd 0  sg13g2_inv_1

* routes as in the top
xw_up      up        0  cparasitic c=5f
xw_dn      dn        0  cparasitic c=5f
xw_vctrl   vctrl     0  cparasitic c=8f
xw_vpreset vpreset   0  cparasitic c=6f
xw_ibias   ibias_cp  0  cparasitic c=8f
xw_vco     ibias_vco 0  cparasitic c=8f
xw_up_late up_late   0  cparasitic c=10f
xw_dn_late dn_late   0  cparasitic c=10f

.ic {preset}
.options method=trap klu
.control
tran {STEP:g} {stop:.6g} 0 {MAX_STEP:g}
wrdata {wrfile} v(ref) v(fb) v(vctrl) i(vammeter)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Runs:
    """ngspice runs of one corner, one at a time, with their CPU time."""

    def __init__(self, setup, log):
        self.setup = setup
        self.log = log
        self.cpu = {}

    def timed(self, part, function, *args):
        before = children_cpu()
        result = function(*args)
        self.cpu[part] = self.cpu.get(part, 0.0) + children_cpu() - before
        return result

    def ring(self, tag, band, points):
        """Ring frequencies of one band at the points, from the fit's ring deck."""
        workdir = self.setup.workdir / tag
        rows = self.timed("ring", fitting.ring_table, self.setup, workdir, [band], points)
        return rows[band][0]

    def ripple(self, tag, legs, vctrl, offset, cycles=CYCLES):
        """One ripple_deck run: time, vctrl, pump current and the edges at the PFD."""
        wrfile = f"{tag}.dat"
        text = ripple_deck(self.setup, legs, vctrl, offset, cycles, wrfile)
        self.timed("pump", run_timed, text, tag, self.setup.workdir)
        t, data = read_wrdata(self.setup.workdir / wrfile, 4)
        level = self.setup.vdd / 2
        ref = measure.crossings(t, data[:, 0], level, "rise")
        fb = measure.crossings(t, data[:, 1], level, "rise")
        rows = fitting.cycle_charges(t, data[:, 3], ref, fb, PERIOD)
        if len(rows) != cycles:
            raise SpurError(f"{tag}: {len(rows)} whole cycles in the record, {cycles} expected")
        self.log(f"{tag}: fb offset {offset * 1e12:+.3f} ps at the source, at the PFD "
                 + " ".join(f"{x * 1e12:+.2f}" for x, _ in rows) + " ps, net charge "
                 + " ".join(f"{q * 1e15:+.4f}" for _, q in rows) + " fC")
        return SimpleNamespace(t=t, vctrl=data[:, 2], ref=ref, rows=rows)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def oscillator(runs):
    """Band by the count rule at vmid, then vctrl of 800 MHz and Kvco there."""
    setup, log = runs.setup, runs.log
    vmid = round(setup.vdd / 2, 4)
    band, read = search_band(lambda b: float(runs.ring(f"band{b}", b, [vmid])[0]), RATIO)
    log("bands at vmid: " + ", ".join(f"{b} {f / 1e6:.2f} MHz" for b, f in sorted(read.items())))

    centre = vmid + math.log(TARGET / read[band]) / KAPPA_GUESS
    for deck in range(GAIN_DECKS):
        points = [round(centre + k * GAIN_SPAN, 4) for k in (-1, 0, 1)]
        frequencies = runs.ring(f"gain{deck}", band, points)
        log(f"band {band}: " + ", ".join(f"{f / 1e6:.3f} MHz at {v:.4f} V"
                                          for v, f in zip(points, frequencies)))
        if frequencies[0] <= TARGET <= frequencies[-1]:
            return (band, *gain_at(points, frequencies, TARGET))
        # recentre on the local slope of ln f
        slope = math.log(frequencies[-1] / frequencies[0]) / (points[-1] - points[0])
        if not slope > 0:
            raise SpurError(f"band {band} does not tune near {centre:.4f} V")
        nearest = int(np.argmin([abs(math.log(f / TARGET)) for f in frequencies]))
        centre = points[nearest] + math.log(TARGET / frequencies[nearest]) / slope
    raise SpurError(f"band {band} reached no 800 MHz point in {GAIN_DECKS} decks")


def bench(setup, log):
    runs = Runs(setup, log)
    band, vctrl, kvco = oscillator(runs)
    legs = fitting.tap_leg_code(runs.ring("taps", band, fitting.tap_voltages(setup.vdd)),
                                band, RATIO)
    log(f"band {band}: 800 MHz at {vctrl:.5f} V, Kvco {kvco / 1e6:.1f} MHz/V, leg code {legs}")

    # settled offset
    searched = {}

    def charge_of(offset):
        record = runs.ripple(f"search{len(searched)}", legs, vctrl, offset)
        searched[offset] = record
        return record.rows[-1][1]

    offset, charge, slope = zero_charge_offset(charge_of, 0.0, UNIT_CURRENT * legs, TOLERANCE,
                                               SEARCH_RUNS)
    record = searched[offset]
    at_pfd = record.rows[-1][0]

    # ripple of the last run
    amplitude, each = ripple(record.t, record.vctrl, record.ref)
    log("ripple fundamental a period: " + " ".join(f"{x * 1e3:.5f}" for x in each)
        + f" mV, net charge {charge * 1e15:+.4f} fC, {charge / slope * 1e12:+.2f} ps of Icp")
    log("ngspice CPU: " + ", ".join(f"{part} {seconds:.1f} s"
                                    for part, seconds in runs.cpu.items()))

    print(f"ref_spur_dbc = {spur_dbc(kvco, amplitude, REFERENCE):.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"ripple_mv = {amplitude * 1e3:.5f}")
    print(f"offset_ps = {at_pfd * 1e12:.2f}")
    print(f"leg_code = {legs}")
    print(f"band = {band}")
    print(f"lock_vctrl_v = {vctrl:.5f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="corner of a run outside signoff")
    parser.add_argument("--workdir", help="run folder outside signoff")
    args = parser.parse_args()
    setup = Setup.from_env(args.corner, args.workdir or ROOT / "build" / "spur" / args.corner)
    setup.workdir.mkdir(parents=True, exist_ok=True)
    journal = open(setup.workdir / "spur_journal.txt", "w")

    def log(text):
        journal.write(text + "\n")
        journal.flush()
        print("# " + text, flush=True)

    try:
        bench(setup, log)
    finally:
        print(f"cpu_min = {children_cpu() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, fitting.FitError, OSError, ValueError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
