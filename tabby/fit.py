# ==============================================================================
# fit.py : block measurements and fitted loop parameters
# ==============================================================================

import dataclasses
import importlib.util
import json
import math
import pathlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from types import SimpleNamespace

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from tabby import measure as waveform
from tabby.spice import ROOT, cpu_minutes, read_wrdata, run

REFERENCE    = 50e6
TREF         = 1 / REFERENCE
BANDS        = 16
CODES        = range(1, 16)
COUNT_CYCLES = 64                      # band search window, reference cycles
QUANTUM      = 1.0                     # count resolution of the search, in edges
WINDOW       = (0.35, 0.85)            # tuning window at every corner
LOCK_HALF    = 0.15                    # lock window is vmid +/- this
RATIOS       = range(8, 17)
NOMINAL_LEGS = 7

# Pump runs: steady pulsing at the loop's period with vctrl through the filter, fb
# stepped through one-sided offsets from the longest UP pulse to the longest DN pulse.
# The follower's dummy node reaches its pulse-to-pulse state only after several
# cycles, so the first cycles at each offset are left out. The longest offset stays
# under the least late threshold of any corner (490 ps), so the late samplers never
# switch during a run.
PUMP_WIDTHS  = (50, 200)               # ps of one-sided pulse
NEAR_LOCK    = 50                      # ps, Icp is the slope within this of zero
PUMP_HOLD    = 1                       # zero-offset cycle under hold before the offsets
PUMP_FIRST   = 6                       # cycles left out at the first offset, from idle
PUMP_SETTLE  = 3                       # cycles left out after each later step
PUMP_READ    = 1                       # cycles averaged at each offset
EDGE         = 50e-12
FIRST_EDGE   = 5e-9
PUMP_PERIOD  = TREF                    # the loop's period, for the recovery between pulses
# With a 1 ns bound on the time step, some cycles at 400 to 500 ps read their offset
# up to 20 ps long and their charge up to 0.3 fC off, so the bound is 0.2 ns.
PUMP_STEP    = 2e-12
PUMP_MAX_STEP = 0.2e-9
PUMP_RELTOL  = "1e-4"
OFFSET_TOLERANCE = 20e-12              # measured against programmed offset
EARLY        = 0.15                    # share of a period each charge window opens early, 3 ns

# Pump current against vctrl: DC sweeps with UP or DN held on, read at the model's
# table points, which reach 50 mV from either rail
PUMP_SWEEP   = 0.01
RAIL_GAP     = 0.05
PUMP_POINTS  = 11                      # table points of the model pump

# Ring runs: one transient a band, vctrl stepped through the points. The period
# bound is slower than every band at 0.35 V at ss and grows by the share of one
# bank unit, as in the oscillator bench.
PERIOD_BAND0 = 1.6e-9
PERIOD_SLOPE = 0.12
RING_START   = 2.0                     # start-up bounds before the first point
RING_SETTLE  = 1.0                     # bounds left out after each step of vctrl
RING_MEASURE = 3.0                     # bounds read at each point
RING_STEPS   = 91                      # time steps a bound, 50 a period at 0.55 bound
DIVIDER_NET  = 30e-15                  # divider clock pins and route on the prescaler

# Late threshold by the pfd bench's sweeps. The coarse grid spans the thresholds of
# every corner (490 to 961 ps in bench pfd). It runs at the default tolerance, which
# can put a threshold one coarse step off, so the fine sweep keeps the bench's own and
# is extended on a side whose bracket falls short.
LATE_SPAN    = 1200                    # ps, coarse sweep limit
LATE_FLOOR   = 400                     # ps, smallest coarse offset
LATE_COARSE_RELTOL = "1e-3"
LATE_FINE_RELTOL   = "1e-4"
LATE_WIDEN   = 100                     # ps, swept beyond a fine window that misses its bit
LATE_TRIES   = 3                       # fine sweeps before the search gives up

# Divider run: N = 16 on band 0 at vmid, read after the reset release
DIVIDER_N    = 16
RELEASE      = 3e-9
FB_PERIODS   = 2
SLOWEST_800  = 650e6                   # band 0 at vmid is above this at every corner
DIVIDER_LOAD = 0.9                     # bound on band 0's slowing by the divider's own loads
DIVIDER_STEP = 25e-12

# Stand-in for the ring's bias input, as bench loop_filter loads the bias block
VCO_DIODE    = "w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u"


class FitError(ValueError):
    pass


def check_curves(vctrl_points, vmid, band_freq, bands):
    """Raise FitError where the tuning curves of a fit are not usable: the points must
    span the tuning window with vmid among them, every band must hold a positive
    frequency at each point, rising on the measured bands and flat on the others."""
    points = np.asarray(vctrl_points, dtype=float)
    if points.ndim != 1 or points.size < 3 or not np.all(np.isfinite(points)):
        raise FitError("vctrl_points must hold three or more finite voltages")
    if np.any(np.diff(points) <= 0):
        raise FitError("vctrl_points must be ascending")
    if points[0] > WINDOW[0] + 1e-9 or points[-1] < WINDOW[1] - 1e-9:
        raise FitError(f"vctrl_points must span {WINDOW[0]} to {WINDOW[1]} V")
    if len(band_freq) != BANDS:
        raise FitError(f"band_freq must hold {BANDS} bands")
    bands = list(bands) if isinstance(bands, (list, tuple)) else None
    if (not bands or any(not isinstance(b, int) or not 0 <= b < BANDS for b in bands)
            or bands != sorted(set(bands))):
        raise FitError("bands must list measured bands from 0 to 15, ascending")
    if not any(abs(v - vmid) < 1e-9 for v in points):
        raise FitError("vctrl_points must hold vmid")
    for band, row in enumerate(band_freq):
        row = np.asarray(row, dtype=float)
        if row.shape != points.shape or not np.all(np.isfinite(row)):
            raise FitError(f"band_freq[{band}] must hold {points.size} finite numbers")
        if np.any(row <= 0):
            raise FitError(f"band {band} frequency must be positive")
        if band in bands and np.any(np.diff(row) <= 0):
            raise FitError(f"band {band} frequency must rise with vctrl")
        if band not in bands and np.any(row != row[0]):
            raise FitError(f"band {band} is not measured and must hold one frequency")


# ------------------------------------------------------------------------------
# Fitted parameters
# ------------------------------------------------------------------------------

@dataclass
class Fit:
    corner: str
    vdd: float
    vmid: float
    vctrl_points: list[float]
    band_freq: list[list[float]]
    icp_up: list[float]
    icp_dn: list[float]
    offset_charge: list[float]
    reset_pulse: float
    late_threshold: float | None       # None where the run measured no late bits
    r1: float
    c1: float
    c2: float
    divider_latency: float | None      # None where the run reads it elsewhere
    cpu_s: float = 0.0
    codes: list[int] = dataclasses.field(default_factory=lambda: list(CODES))
    # bands with a measured tuning curve; the others hold their vmid frequency only,
    # written flat across the points
    bands: list[int] = dataclasses.field(default_factory=lambda: list(range(BANDS)))
    # pump current against vctrl at the fitted codes, and the lock point each code's
    # Icp and offset charge were fitted at; empty where no table was measured
    pump_points: list[float] = dataclasses.field(default_factory=list)
    pump_up_table: list[list[float]] = dataclasses.field(default_factory=list)
    pump_dn_table: list[list[float]] = dataclasses.field(default_factory=list)
    pump_vctrl: list[float] = dataclasses.field(default_factory=list)
    # c2 is the whole vctrl node's, with the pump and ring wired to it, and this the
    # filter's own C2 (None in a fit of the filter alone)
    filter_c2: float | None = None

    def __post_init__(self):
        self.check()

    def check(self):
        """Raise FitError on any field a loop model could not use."""
        def numbers(name, values, length):
            values = np.asarray(values, dtype=float)
            if values.shape != (length,) or not np.all(np.isfinite(values)):
                raise FitError(f"{name} must hold {length} finite numbers")
            return values

        if not isinstance(self.corner, str) or not self.corner:
            raise FitError("corner must be a name")
        for name in ("vdd", "vmid", "reset_pulse", "late_threshold", "r1", "c1", "c2",
                     "filter_c2"):
            value = getattr(self, name)
            if name in ("late_threshold", "filter_c2") and value is None:
                continue
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise FitError(f"{name} must be a positive number, not {value!r}")
        for name in ("divider_latency", "cpu_s"):
            value = getattr(self, name)
            if name == "divider_latency" and value is None:
                continue
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise FitError(f"{name} must be zero or positive, not {value!r}")
        if not 0 < self.vmid < self.vdd:
            raise FitError("vmid must lie between 0 and vdd")

        check_curves(self.vctrl_points, self.vmid, self.band_freq, self.bands)

        codes = list(self.codes) if isinstance(self.codes, (list, tuple)) else None
        if (not codes or any(not isinstance(c, int) or c not in CODES for c in codes)
                or codes != sorted(set(codes))):
            raise FitError("codes must list fitted leg codes from 1 to 15, ascending")
        fitted = np.isin(np.arange(BANDS), codes)
        for name in ("icp_up", "icp_dn"):
            values = numbers(name, getattr(self, name), BANDS)
            if np.any(values[fitted] <= 0) or np.any(values[~fitted] != 0):
                raise FitError(f"{name} must be positive at the fitted codes and 0 elsewhere")
        charge = numbers("offset_charge", self.offset_charge, BANDS)
        if np.any(charge[~fitted] != 0):
            raise FitError("offset_charge must be 0 at codes not fitted")
        self._check_pump_table(fitted)

    def _check_pump_table(self, fitted):
        parts = (self.pump_points, self.pump_up_table, self.pump_dn_table, self.pump_vctrl)
        if not any(len(part) for part in parts):
            return
        points = np.asarray(self.pump_points, dtype=float)
        if points.shape != (PUMP_POINTS,) or not np.all(np.isfinite(points)):
            raise FitError(f"pump_points must hold {PUMP_POINTS} finite voltages")
        if np.any(np.diff(points) <= 0) or points[0] <= 0 or points[-1] >= self.vdd:
            raise FitError("pump_points must ascend inside the supply")
        if points[0] > WINDOW[0] or points[-1] < WINDOW[1]:
            raise FitError(f"pump_points must span {WINDOW[0]} to {WINDOW[1]} V")
        lock = np.asarray(self.pump_vctrl, dtype=float)
        if lock.shape != (BANDS,) or not np.all(np.isfinite(lock)):
            raise FitError(f"pump_vctrl must hold {BANDS} finite voltages")
        if np.any(lock[~fitted] != 0) or np.any(lock[fitted] < WINDOW[0] - 1e-9) \
                or np.any(lock[fitted] > WINDOW[1] + 1e-9):
            raise FitError("pump_vctrl must lie in the tuning window at fitted codes, 0 elsewhere")
        for name in ("pump_up_table", "pump_dn_table"):
            table = np.asarray(getattr(self, name), dtype=float)
            if table.shape != (BANDS, PUMP_POINTS) or not np.all(np.isfinite(table)):
                raise FitError(f"{name} must hold {BANDS} rows of {PUMP_POINTS} currents")
            if np.any(table[~fitted] != 0):
                raise FitError(f"{name} must be 0 at codes not fitted")
            for code in np.nonzero(fitted)[0]:
                if np.interp(lock[code], points, table[code]) <= 0:
                    raise FitError(f"{name} has no current at code {code}'s lock point")

    def require(self, code=None, late=False, bands=()):
        """Raise FitError where a run needs a pump code, the late threshold or a band's
        tuning curve that this fit did not measure."""
        missing = sorted(set(bands) - set(self.bands))
        if missing:
            raise FitError(f"bands {missing} have no tuning curve at {self.corner}")
        if code is not None and code not in self.codes:
            raise FitError(f"leg code {code} was not fitted at {self.corner} "
                           f"(fitted: {self.codes})")
        if late and self.late_threshold is None:
            raise FitError(f"the late threshold was not measured at {self.corner}")

    def save(self, path):
        pathlib.Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(pathlib.Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise FitError(f"{path}: {error}") from error
        if not isinstance(data, dict):
            raise FitError(f"{path} does not hold an object")
        fields = {f.name: f for f in dataclasses.fields(cls)}
        unknown = sorted(set(data) - set(fields))
        missing = [name for name, f in fields.items()
                   if name not in data and f.default is dataclasses.MISSING
                   and f.default_factory is dataclasses.MISSING]
        if unknown or missing:
            raise FitError(f"{path}: unknown {unknown}, missing {missing}")
        try:
            return cls(**data)
        except (TypeError, ValueError) as error:
            raise FitError(f"{path}: {error}") from error


# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------

def _curve(fit, band):
    if not 0 <= band < BANDS:
        raise FitError(f"no band {band}")
    return PchipInterpolator(fit.vctrl_points, np.log(fit.band_freq[band]))


def _inside(fit, vctrl):
    if not fit.vctrl_points[0] - 1e-9 <= vctrl <= fit.vctrl_points[-1] + 1e-9:
        raise FitError(f"vctrl {vctrl:.4f} V lies outside the measured "
                       f"{fit.vctrl_points[0]} to {fit.vctrl_points[-1]} V")


def vmid_frequency(fit, band):
    """Ring frequency at vmid, which every band holds."""
    if not 0 <= band < BANDS:
        raise FitError(f"no band {band}")
    index = [k for k, v in enumerate(fit.vctrl_points) if abs(v - fit.vmid) < 1e-9][0]
    return float(fit.band_freq[band][index])


def frequency(fit, band, vctrl):
    """Ring frequency, interpolated in log f by a monotonic cubic."""
    _inside(fit, vctrl)
    fit.require(bands=[band])
    return float(np.exp(_curve(fit, band)(vctrl)))


def kappa(fit, band, vctrl):
    """(df/dV)/f, the slope of log f."""
    _inside(fit, vctrl)
    fit.require(bands=[band])
    return float(_curve(fit, band).derivative()(vctrl))


def lock_point(fit, band, target):
    """Control voltage at which the band runs at target."""
    low, high = fit.vctrl_points[0], fit.vctrl_points[-1]
    fit.require(bands=[band])
    curve = _curve(fit, band)
    if not curve(low) <= math.log(target) <= curve(high):
        raise FitError(f"band {band} does not reach {target / 1e6:.1f} MHz between "
                       f"{low} and {high} V")
    return float(brentq(lambda v: curve(v) - math.log(target), low, high, xtol=1e-7))


# ------------------------------------------------------------------------------
# Band choice
# ------------------------------------------------------------------------------

def counts(fit, n):
    """fb edges in the search window for every band at vmid, before rounding."""
    if n not in RATIOS:
        raise FitError(f"ratio {n} lies outside {RATIOS.start} to {RATIOS.stop - 1}")
    return [COUNT_CYCLES * vmid_frequency(fit, band) / (n * REFERENCE)
            for band in range(BANDS)]


def _search(count):
    """Binary search on the crossing, then the nearer of the two bands around it."""
    low, high = 0, BANDS - 1
    while low < high:
        band = (low + high) // 2
        if count[band] > COUNT_CYCLES:
            low = band + 1
        else:
            high = band
    candidates = [b for b in (low - 1, low) if b >= 0]
    return min(candidates, key=lambda b: abs(count[b] - COUNT_CYCLES))


def _half_width(count, band):
    neighbour = band + 1 if band < BANDS - 1 else band - 1
    return abs(count[band] - count[neighbour]) / 2


def choose_band(fit, n):
    """The band the count rule keeps for ratio n, or FitError where the search fails.

    An end band is kept while its count lies within its half-width (half the count step
    to its neighbour) of the target, as the logic's end-band rule does."""
    count = counts(fit, n)
    band = _search(count)
    if band in (0, BANDS - 1) and abs(count[band] - COUNT_CYCLES) > _half_width(count, band):
        raise FitError(f"N = {n}: end band {band} counts {count[band]:.1f} against "
                       f"{COUNT_CYCLES}, beyond its half-width")
    return band


def candidate_bands(fit, n):
    """choose_band and its neighbour where the two lie within a count of each other."""
    count = counts(fit, n)
    band = choose_band(fit, n)
    bands = [band]
    for other in (band - 1, band + 1):
        if 0 <= other < BANDS:
            margin = abs(count[other] - COUNT_CYCLES) - abs(count[band] - COUNT_CYCLES)
            if margin < QUANTUM:
                bands.append(other)
    return sorted(bands)


# ------------------------------------------------------------------------------
# Span and leg code, as the logic reads them
# ------------------------------------------------------------------------------

def _leg_table():
    return importlib.import_module("sweep.leg_table")


def tap_voltages(vdd):
    """The low and high preset taps, 3/8 and 5/8 of the supply."""
    return 3 * vdd / 8, 5 * vdd / 8


def tap_counts(fit, band, n):
    """fb edges the logic counts in one window at the two taps on band, ratio n."""
    if band not in getattr(fit, "bands", range(BANDS)):
        raise FitError(f"band {band} has no tuning curve at {getattr(fit, 'corner', '?')}")
    counts = []
    for vctrl in tap_voltages(fit.vdd):
        _inside(fit, vctrl)
        counts.append(_leg_table().window_count(float(np.exp(_curve(fit, band)(vctrl))), n))
    return counts


def leg_code(fit, band, n, calibrated=None):
    """Pump code the logic drives on band at ratio n at the fit's corner, from the span
    counted at the calibration ratio (n unless given)."""
    calibrated = n if calibrated is None else calibrated
    low, high = tap_counts(fit, band, calibrated)
    return int(_leg_table().leg_code(band, low, high, calibrated, n))


def tap_leg_code(frequencies, band, n):
    """Pump code from the two tap frequencies of a band measured by a bench, in Hz."""
    low, high = (_leg_table().window_count(f, n) for f in frequencies)
    return int(_leg_table().leg_code(band, low, high, n, n))


def in_band(fit, band, calibrated, n):
    """The logic takes ratio n without a search on band calibrated at another ratio."""
    return bool(_leg_table().in_band(*tap_counts(fit, band, calibrated), calibrated, n))


# ------------------------------------------------------------------------------
# Fits of measured records
# ------------------------------------------------------------------------------

def charge_line(offsets, charges):
    """Least-squares slope and intercept of charge against phase offset, from two or
    more points at distinct offsets."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise FitError("a charge line needs two or more offsets, each with a charge")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise FitError("offset or charge is not finite")
    if np.ptp(offsets) < 1e-12 or np.min(np.diff(np.sort(offsets))) < 1e-12:
        raise FitError("the offsets must differ")
    slope, intercept = np.polyfit(offsets, charges, 1)
    return float(slope), float(intercept)


def pump_fit(cycles, reset_pulse, balance=0.0, near=NEAR_LOCK):
    """Icp up, Icp dn, offset charge and net charge at zero offset of one code, from
    its steady (offset, charge) points.

    The least-squares line through the points within near ps of zero gives Icp as its
    slope and the net charge at zero phase error as its intercept. The points farther
    out are left out, because beyond about 100 ps each further picosecond carries
    about the DC current, while within 50 ps of zero, where the loop locks, it carries
    1.25 to 1.47 times as much. Icp is split into up and dn by balance, (Iup - Idn) /
    (Iup + Idn) from the current table at the lock point. The offset charge is what
    remains of the intercept once the two currents over the reset pulse are taken out,
    because a model that pulses its pump for the measured widths makes that part
    itself."""
    cycles = sorted(cycles)
    reach = near * 1e-12 + OFFSET_TOLERANCE
    inside = [(x, q) for x, q in cycles if abs(x) <= reach]
    late = [x for x, _ in inside if x > 0]
    early = [x for x, _ in inside if x < 0]
    if not late or not early:
        raise FitError(f"need points within {near} ps on both sides of zero, got "
                       f"{len(late)} late and {len(early)} early")
    if not (math.isfinite(balance) and abs(balance) < 0.5):
        raise FitError(f"balance {balance!r} is not a plausible current mismatch")
    icp, zero = charge_line(*zip(*inside))
    if not icp > 0:
        raise FitError(f"pump slope is not positive ({icp:.3g} A)")
    icp_up, icp_dn = icp * (1 + balance), icp * (1 - balance)
    return icp_up, icp_dn, zero - (icp_up - icp_dn) * reset_pulse, zero


def balance_at(points, up, down, vctrl):
    """(Iup - Idn) / (Iup + Idn) of a current table at vctrl."""
    i_up = float(np.interp(vctrl, points, up))
    i_dn = float(np.interp(vctrl, points, down))
    if not (i_up > 0 and i_dn > 0):
        raise FitError(f"no pump current at {vctrl:.4f} V (up {i_up:.3g} A, dn {i_dn:.3g} A)")
    return (i_up - i_dn) / (i_up + i_dn)


def cycle_charges(t, current, ref_edges, fb_edges, period, early=EARLY):
    """Phase offset and net charge of every reference cycle in the record.

    Each cycle's charge is integrated from early x period before its reference edge for
    one whole period, so a pulse and its recovery fall inside one window."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    ref_edges = ref_edges[ref_edges + (1 - early) * period <= t[-1]]
    times, offsets = waveform.phase_errors(ref_edges, fb_edges, period)
    if times.size != ref_edges.size:
        raise FitError("a reference edge has no feedback edge within half a period")
    rows = []
    for edge, offset in zip(times, offsets):
        start = edge - early * period
        if start < t[0]:
            continue
        rows.append((float(offset), waveform.charge(t, current, start, start + period)))
    return rows


def charge_offsets(widths=PUMP_WIDTHS, first=PUMP_FIRST, settle=PUMP_SETTLE,
                   read=PUMP_READ, hold=PUMP_HOLD):
    """Programmed offset of every cycle of a charge run in ps: the hold cycles at zero,
    then each width late, zero and each width early, from the longest UP pulse to the
    longest DN pulse."""
    widths = sorted(widths, reverse=True)
    if not widths or len(set(widths)) != len(widths) or widths[-1] <= 0:
        raise FitError("charge widths must be distinct and positive")
    if first < 0 or settle < 0 or read < 1 or hold < 1:
        raise FitError("a charge run needs a hold cycle and a read cycle a width")
    steps = widths + [0] + [-width for width in reversed(widths)]
    offsets = [0] * hold
    for k, step in enumerate(steps):
        offsets += [step] * ((first if k == 0 else settle) + read)
    return offsets


def charge_runs(offsets_ps, hold=PUMP_HOLD, first=PUMP_FIRST, settle=PUMP_SETTLE):
    """(programmed offset, kept cycle indices) of each run of equal offsets after the
    hold cycles. The first run leaves out first cycles and each later run settle."""
    runs = []
    for index, wanted in enumerate(offsets_ps):
        if index < hold:
            continue
        if not runs or runs[-1][0] != wanted:
            runs.append((wanted, []))
        runs[-1][1].append(index)
    kept = []
    for number, (wanted, indices) in enumerate(runs):
        left_out = first if number == 0 else settle
        if len(indices) <= left_out:
            raise FitError(f"{len(indices)} cycles at {wanted:.0f} ps leave none after "
                           f"{left_out} left out")
        kept.append((wanted, indices[left_out:]))
    if len({wanted for wanted, _ in kept}) != len(kept):
        raise FitError("a programmed offset recurs in the charge run")
    return kept


def width_charges(rows, offsets_ps, peaks=None, tolerance=OFFSET_TOLERANCE, **leave_out):
    """(programmed ps, mean offset, mean charge, mean dummy peak) of each run of a
    charge record, from its (offset, charge) cycles and each cycle's dummy peak."""
    if len(rows) != len(offsets_ps) or (peaks is not None and len(peaks) != len(rows)):
        raise FitError(f"{len(rows)} cycles in the record, {len(offsets_ps)} programmed")
    peaks = [0.0] * len(rows) if peaks is None else list(peaks)
    for (offset, charge), peak, wanted in zip(rows, peaks, offsets_ps):
        if not (math.isfinite(offset) and math.isfinite(charge) and math.isfinite(peak)):
            raise FitError("a cycle's offset, charge or dummy peak is not finite")
        if abs(offset - wanted * 1e-12) > tolerance:
            raise FitError(f"cycle offset {offset * 1e12:.1f} ps, {wanted:.1f} ps programmed")
    table = []
    for wanted, indices in charge_runs(offsets_ps, **leave_out):
        table.append((wanted, float(np.mean([rows[k][0] for k in indices])),
                      float(np.mean([rows[k][1] for k in indices])),
                      float(np.mean([peaks[k] for k in indices]))))
    return table


def charge_slopes(table, near=NEAR_LOCK):
    """Slopes of charge against offset of a width_charges table, in A: near, the
    least-squares line within near ps of zero, and far, the mean of the slopes
    between the two longest offsets on either side. Also zero, the charge at zero
    offset."""
    by_width = {row[0]: row[1:3] for row in table}
    if 0 not in by_width:
        raise FitError("the charge run has no cycles at zero offset")
    far = []
    for sign in (1, -1):
        side = sorted((w for w in by_width if sign * w > 0), key=abs)
        if len(side) < 2:
            raise FitError("the charge run holds under two offsets on one side")
        (x_inner, q_inner), (x_outer, q_outer) = by_width[side[-2]], by_width[side[-1]]
        far.append((q_outer - q_inner) / (x_outer - x_inner))
    slope = pump_fit(list(by_width.values()), 0.0, near=near)[0]
    return dict(near=slope, far=float(np.mean(far)), zero=by_width[0][1])


def delivered_shares(table, up, down):
    """Charge of each one-sided width from zero offset's, over Icp x t with the DC
    current of its side: {programmed ps: share}."""
    by_width = {row[0]: row[1:3] for row in table}
    if 0 not in by_width:
        raise FitError("the charge run has no cycles at zero offset")
    if not (up > 0 and down > 0):
        raise FitError(f"DC currents {up:.3g} and {down:.3g} A are not both positive")
    x_zero, q_zero = by_width[0]
    shares = {}
    for wanted, (x, q) in by_width.items():
        if wanted == 0:
            continue
        current = up if wanted > 0 else down
        shares[wanted] = float((q - q_zero) / (current * (x - x_zero)))
    return shares


def cycle_peaks(t, wave, ref_edges, period, early=EARLY):
    """Signed largest excursion of wave in each charge window of cycle_charges."""
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if t.shape != wave.shape or t.size < 2 or not np.all(np.isfinite(wave)):
        raise FitError("the dummy record is garbled")
    ref_edges = np.asarray(ref_edges, dtype=float)
    ref_edges = ref_edges[ref_edges + (1 - early) * period <= t[-1]]
    peaks = []
    for edge in ref_edges:
        start = edge - early * period
        if start < t[0]:
            continue
        inside = wave[(t >= start) & (t <= start + period)]
        if inside.size == 0:
            raise FitError(f"no sample of the dummy record in the cycle at {edge:.4g} s")
        peaks.append(float(inside[np.argmax(np.abs(inside))]))
    return peaks


def divider_latency(t, reset, ring, fb, level, n):
    """Time from the divider's reset release (rst falling) to the first fb rising edge.

    Every fb period after the first must hold exactly n ring edges. The first is left
    out, because reset leaves the program counter part-way through its count."""
    releases = waveform.crossings(t, reset, level, "fall")
    if releases.size != 1:
        raise FitError(f"rst must fall once, it falls {releases.size} times")
    ring_edges = waveform.crossings(t, ring, level, "rise")
    fb_edges = waveform.crossings(t, fb, level, "rise")
    fb_edges = fb_edges[fb_edges > releases[0]]
    if fb_edges.size < 3:
        raise FitError(f"only {fb_edges.size} fb edges after the reset release")
    counts = np.diff(np.searchsorted(ring_edges, fb_edges[1:]))
    if np.any(counts != n):
        raise FitError(f"fb periods hold {counts.tolist()} ring edges, not {n}")
    return float(fb_edges[0] - releases[0])


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def _bench(name):
    """A block bench module, loaded from its file because bench/ is no package."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _bits(code, width=4):
    return [(code >> k) & 1 for k in range(width)]


def pump_deck(setup, codes, wrfile, lock=None, offsets=None, dummy=False):
    """Transistor PFD into the pump and the loop filter, fb stepped through the offsets.

    Hold presets vctrl and C1 to each code's lock point (lock, {code: V}, vmid where
    absent) for the first cycles and is then released. The source at the vctrl pin
    is the ammeter of the bench, not part of the IP. With dummy, the record also
    holds dummy - vctrl."""
    pfd = _bench("pfd")
    if pfd.START != FIRST_EDGE:
        raise FitError("the pfd bench's first edge has moved")
    vdd = setup.vdd
    lock = lock or {}
    offsets = charge_offsets() if offsets is None else offsets
    fb = pfd.fb_pwl(vdd, PUMP_PERIOD, offsets)
    stop = FIRST_EDGE + (len(offsets) - EARLY + 0.02) * PUMP_PERIOD
    waves = "v(ref) v(fb) v(up) v(dn) i(vammeter)" + (" v(xpump.dummy)-v(vctrl)" if dummy else "")
    release = FIRST_EDGE + (PUMP_HOLD - 0.5) * PUMP_PERIOD
    legs = "\n".join(f"vleg{k}    leg{k}_in 0 0\n"
                     f"xleg{k}    leg{k} leg{k}_in vdd 0  sg13g2_buf_1" for k in range(4))
    # each code starts from its own operating point, because a leg switched on in a
    # running transient leaves a tail of a microamp for tens of nanoseconds
    runs = []
    for code in codes:
        runs += [f"alter vleg{k} dc={vdd * bit:g}" for k, bit in enumerate(_bits(code))]
        runs += [f"alter vpreset dc={lock.get(code, vdd / 2):.6g}",
                 f"tran {PUMP_STEP:g} {stop:g} 0 {PUMP_MAX_STEP:g}",
                 f"wrdata {wrfile.format(code=code)} {waves}",
                 "destroy all"]
    body = "\n".join(runs)
    return f"""* pump charge in steady pulsing, codes {codes[0]} to {codes[-1]}
{setup.preamble()}
vsupply   vdd 0 {vdd:g}

* clocks through kit inverters
vref      ref_src 0 pulse(0 {vdd:g} {FIRST_EDGE:g} {EDGE:g} {EDGE:g} {PUMP_PERIOD / 2 - EDGE:g} {PUMP_PERIOD:g})
vfb       fb_src  0 {fb}
xref1     ref_n ref_src vdd 0  sg13g2_inv_1
xref2     ref   ref_n   vdd 0  sg13g2_inv_2
xfb1      fb_n  fb_src  vdd 0  sg13g2_inv_1
xfb2      fb    fb_n    vdd 0  sg13g2_inv_2

* enables, legs and hold from kit cells, as from the logic
xen1      en_n  vdd  vdd 0  sg13g2_inv_1
xen2      en    en_n vdd 0  sg13g2_inv_2
xtie_lo   preset_lo vdd vdd 0  sg13g2_inv_1
xtie_hi   preset_hi vdd vdd 0  sg13g2_inv_1
{legs}
vhold     hold_in 0 pwl(0 {vdd:g} {release:.6g} {vdd:g} {release + EDGE:.6g} 0)
xhold     hold hold_in vdd 0  sg13g2_buf_1

* The level source stands in for the bias block's vpreset at the filter's vmid pin,
* so that hold presets vctrl and C1 to the lock point as it presets them to vmid.
vpreset   preset 0 {vdd / 2:g}

* bias, detector, pump and filter as wired in the top
xbias     en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd 0  bias
xvco_in   ibias_vco ibias_vco 0 0  sg13_lv_nmos {VCO_DIODE}
xpfd      ref fb en up dn up_late dn_late vdd 0  pfd
xpump     up dn leg0 leg1 leg2 leg3 en ibias_cp vctrl vdd 0  charge_pump
vammeter  vctrl vfilter 0
xfilter   vfilter preset hold vdd 0  loop_filter

* lock samplers into the logic, and routes as in the top
xupl_load upl_load up_late vdd 0  sg13g2_inv_1
xdnl_load dnl_load dn_late vdd 0  sg13g2_inv_1
xw_up     up        0  cparasitic c=5f
xw_dn     dn        0  cparasitic c=5f
xw_up_late up_late  0  cparasitic c=10f
xw_dn_late dn_late  0  cparasitic c=10f
xw_vctrl  vctrl     0  cparasitic c=8f
xw_vpreset vpreset  0  cparasitic c=6f
xw_ibias  ibias_cp  0  cparasitic c=8f

* At the default reltol of 1e-3 a cycle's charge moved by up to 1 fC between offsets
* 10 ps apart, either way, and the charge at zero offset changed sign at tt code 4.
.options method=trap klu reltol={PUMP_RELTOL}
.control
{body}
.endc
.end
"""


def pump_points(vdd, vmid):
    """vctrl points of the model pump's current table."""
    inner = [RAIL_GAP, 0.15, 0.25, WINDOW[0], vmid - LOCK_HALF, vmid, vmid + LOCK_HALF,
             WINDOW[1]]
    top = vdd - RAIL_GAP
    outer = [WINDOW[1] + (top - WINDOW[1]) * k / 3 for k in (1, 2, 3)]
    points = [round(v, 4) for v in inner + outer]
    if len(points) != PUMP_POINTS or np.any(np.diff(points) <= 0):
        raise FitError(f"no ascending table of {PUMP_POINTS} points at {vdd} V")
    return points


def pump_current_deck(setup, codes, wrfile):
    """DC sweeps of vctrl with UP or DN held on, fed by the bias block, a pair a code.

    Static levels come through kit cells, because a DC sweep holds no PFD state."""
    vdd = setup.vdd
    runs = []
    for code in codes:
        runs += [f"alter vleg{k} dc={vdd * bit:g}" for k, bit in enumerate(_bits(code))]
        for name, up, dn in (("up", vdd, 0), ("dn", 0, vdd)):
            runs += [f"alter vup dc={up:g}", f"alter vdn dc={dn:g}",
                     f"dc vctrl 0 {vdd + 1e-6:g} {PUMP_SWEEP:g}",
                     f"wrdata {wrfile.format(name=name, code=code)} i(vctrl)"]
    body = "\n".join(runs)
    legs = "\n".join(f"vleg{k}    leg{k}_in 0 0\n"
                     f"xleg{k}    leg{k} leg{k}_in vdd 0  sg13g2_buf_1" for k in range(4))
    return f"""* pump current against vctrl, codes {codes[0]} to {codes[-1]}
{setup.preamble()}
vsupply   vdd 0 {vdd:g}

* up and dn held through kit inverters
vup       up_in 0 0
vdn       dn_in 0 0
xup1      up_n  up_in  vdd 0  sg13g2_inv_1
xup2      up    up_n   vdd 0  sg13g2_inv_2
xdn1      dn_n  dn_in  vdd 0  sg13g2_inv_1
xdn2      dn    dn_n   vdd 0  sg13g2_inv_2

* enable and legs from kit cells, as from the logic
xen1      en_n  vdd  vdd 0  sg13g2_inv_1
xen2      en    en_n vdd 0  sg13g2_inv_2
xtie_lo   preset_lo vdd vdd 0  sg13g2_inv_1
xtie_hi   preset_hi vdd vdd 0  sg13g2_inv_1
{legs}

* bias and pump as wired in the top
xbias     en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd 0  bias
xvco_in   ibias_vco ibias_vco 0 0  sg13_lv_nmos {VCO_DIODE}
xpump     up dn leg0 leg1 leg2 leg3 en ibias_cp vctrl vdd 0  charge_pump
vctrl     vctrl 0 {vdd / 2:g}

xw_up     up        0  cparasitic c=5f
xw_dn     dn        0  cparasitic c=5f
xw_vctrl  vctrl     0  cparasitic c=8f
xw_vpreset vpreset  0  cparasitic c=6f
xw_ibias  ibias_cp  0  cparasitic c=8f

.control
{body}
.endc
.end
"""


def current_table(volts, amps, points):
    """A sweep's current at the table points, linearly interpolated."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if volts.ndim != 1 or volts.shape != amps.shape or volts.size < 2:
        raise FitError("current sweep arrays differ in length or hold under two points")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
        raise FitError("current sweep holds a non-finite value")
    if np.any(np.diff(volts) <= 0):
        raise FitError("current sweep must ascend in vctrl")
    if points[0] < volts[0] - 1e-9 or points[-1] > volts[-1] + 1e-9:
        raise FitError(f"sweep {volts[0]:.3f} to {volts[-1]:.3f} V misses the table points")
    return [float(v) for v in np.interp(points, volts, amps)]


def period_bound(band):
    return PERIOD_BAND0 * (1 + PERIOD_SLOPE * band)


def ring_windows(band, points):
    """Start of each vctrl point and the window its frequency is read in."""
    bound = period_bound(band)
    starts, windows = [], []
    time = 0.0
    for k, _ in enumerate(points):
        starts.append(time)
        time += ((RING_START if k == 0 else 0) + RING_SETTLE + RING_MEASURE) * bound
        windows.append((time - RING_MEASURE * bound, time))
    return starts, windows


def ring_deck(setup, bands, points, wrfile, extra=None):
    """Ring fed by the bias block and loaded by its next stages, a transient a band.

    This deck serves both the fit and the oscillator bench. The ring has its own
    supply source, so that its power is read apart from its loads. extra gives a
    band further vctrl points after the common ones ({band: [V]})."""
    vdd = setup.vdd
    runs = []
    for band in bands:
        levels = list(points) + list((extra or {}).get(band, []))
        starts, windows = ring_windows(band, levels)
        control = [(0.0, levels[0])]
        for start, (previous, level) in zip(starts[1:], zip(levels, levels[1:])):
            control += [(start, previous), (start + EDGE, level)]
        step = period_bound(band) / RING_STEPS
        runs += [f"alter @vcontrol[pwl] = [ {' '.join(f'{t:.6g} {v:g}' for t, v in control)} ]"]
        runs += [f"alter vband{k} dc={0 if bit else vdd:g}" for k, bit in enumerate(_bits(band))]
        runs += [f"tran {step:.4g} {windows[-1][1]:.6g} 0 {step:.4g}",
                 f"wrdata {wrfile.format(band=band)} v(ring) i(vdut)",
                 "destroy all"]
    bands_drive = "\n".join(f"vband{k}    band{k}_n 0 {vdd:g}\n"
                            f"xband{k}    band{k} band{k}_n vdd 0  sg13g2_inv_1" for k in range(4))
    body = "\n".join(runs)
    return f"""* ring bands against vctrl, bands {bands[0]} to {bands[-1]}
{setup.preamble()}
vsupply   vdd   0 {vdd:g}
vdut      vdd_dut 0 {vdd:g}
vcontrol  vctrl 0 pwl(0 {points[0]:g} 1 {points[0]:g})

* codes and enables from kit inverters, as from the logic
{bands_drive}
xen1      en_n   vdd  vdd 0  sg13g2_inv_1
xen2      en     en_n vdd 0  sg13g2_inv_2
xmc       mc     vdd  vdd 0  sg13g2_inv_1
xtie_lo   preset_lo vdd vdd 0  sg13g2_inv_1
xtie_hi   preset_hi vdd vdd 0  sg13g2_inv_1

* bias, ring and its next stages as wired in the top
xbias     en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd 0  bias
xcp_in    ibias_cp ibias_cp 0 0  sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xvco      vctrl band0 band1 band2 band3 ibias_vco en ring vdd_dut 0  ring_vco
xpre      ring mc clk_div vdd 0  prescaler
xbuf      ring en clk_out gate_closed vdd 0  clock_buffer

* routes as in the top
xw_vctrl  vctrl     0  cparasitic c=8f
xw_vpreset vpreset  0  cparasitic c=6f
xw_cp     ibias_cp  0  cparasitic c=8f
xw_vco    ibias_vco 0  cparasitic c=8f
xw_ring   ring      0  cparasitic c=6f
xw_clk    clk_div   0  cparasitic c={DIVIDER_NET:g}

.ic v(xvco.stage1)=0
.options method=trap klu
.control
{body}
.endc
.end
"""


def ring_power(t, current, ring, level, vdd, windows, least=3):
    """Mean supply power over the whole periods inside each window, from the supply
    source's current (negative when it delivers)."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or not np.all(np.isfinite(current)):
        raise FitError("supply current is missing or not finite")
    edges = waveform.crossings(t, ring, level, "rise")
    values = []
    for low, high in windows:
        inside = edges[(edges >= low) & (edges <= high)]
        if inside.size < least:
            raise FitError(f"only {inside.size} ring edges between {low:.4g} and {high:.4g} s")
        span = inside[-1] - inside[0]
        values.append(-vdd * waveform.charge(t, current, inside[0], inside[-1]) / span)
    return values


def ring_frequencies(t, ring, level, windows, least=3):
    """Frequency in each window from the rising edges inside it."""
    edges = waveform.crossings(t, ring, level, "rise")
    values = []
    for low, high in windows:
        inside = edges[(edges >= low) & (edges <= high)]
        if inside.size < least:
            raise FitError(f"only {inside.size} ring edges between {low:.4g} and {high:.4g} s")
        values.append((inside.size - 1) / (inside[-1] - inside[0]))
    return values


def divider_deck(setup, wrfile, frequency=None):
    """Ring on band 0 at vmid through the prescaler and divider, fb into the PFD. The
    run lasts long enough for band 0 at the given frequency, where the ring deck
    measured it, or at the slowest of every corner."""
    vdd = setup.vdd
    program, swallow = divmod(DIVIDER_N, 2)
    codes = [("band", 0, 4), ("p", program, 4)]
    drive = []
    for name, value, width in codes:
        for k, bit in enumerate(_bits(value, width)):
            drive.append(f"x{name}{k}    {name}{k} {'0' if bit else 'vdd'} vdd 0  sg13g2_inv_1")
    drive.append(f"xs        s    {'0' if swallow else 'vdd'} vdd 0  sg13g2_inv_1")
    drive = "\n".join(drive)
    slowest = SLOWEST_800 if frequency is None else DIVIDER_LOAD * frequency
    stop = RELEASE + (FB_PERIODS + 0.3) * DIVIDER_N / slowest
    return f"""* divider latency on band 0 at vmid, N = {DIVIDER_N}
{setup.preamble()}
vsupply   vdd   0 {vdd:g}
vcontrol  vctrl 0 {vdd / 2:g}

* codes, enables and reset from kit inverters, as from the logic
{drive}
xen1      en_n   vdd  vdd 0  sg13g2_inv_1
xen2      en     en_n vdd 0  sg13g2_inv_2
xload     load   vdd  vdd 0  sg13g2_inv_1
xtie_lo   preset_lo vdd vdd 0  sg13g2_inv_1
xtie_hi   preset_hi vdd vdd 0  sg13g2_inv_1
vreset    rst_n  0 pwl(0 0 {RELEASE:g} 0 {RELEASE + EDGE:g} {vdd:g})
xreset    rst    rst_n vdd 0  sg13g2_inv_1
xpfd_en   pfd_en vdd  vdd 0  sg13g2_inv_1
xref      ref    vdd  vdd 0  sg13g2_inv_1

* bias, ring, dividers and output as wired in the top
xbias     en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd 0  bias
xcp_in    ibias_cp ibias_cp 0 0  sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xvco      vctrl band0 band1 band2 band3 ibias_vco en ring vdd 0  ring_vco
xpre      ring mc clk_div vdd 0  prescaler
xdiv      clk_div p0 p1 p2 p3 s load rst mc fb vdd 0  divider
xbuf      ring en clk_out gate_closed vdd 0  clock_buffer
xpfd      ref fb pfd_en up dn up_late dn_late vdd 0  pfd

* routes as in the top
xw_vctrl  vctrl   0  cparasitic c=8f
xw_ring   ring    0  cparasitic c=6f
xw_mc     mc      0  cparasitic c=3f
xw_clk    clk_div 0  cparasitic c=4f
xw_fb     fb      0  cparasitic c=5f
xw_vpreset vpreset 0  cparasitic c=6f
xw_ibias  ibias_vco 0 cparasitic c=8f

.ic v(xvco.stage1)=0
.options method=trap klu
.control
tran {DIVIDER_STEP:g} {stop:g} 0 {DIVIDER_STEP:g}
wrdata {wrfile} v(rst) v(ring) v(fb)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Block measurements
# ------------------------------------------------------------------------------

def _charges(setup, workdir, codes, lock=None):
    """Charge run of each code at its lock point ({code: V}, vmid where absent):
    {code: width_charges table with dummy - vctrl as the peak}, and the mean reset
    pulse."""
    offsets = charge_offsets()
    name = f"pump_{codes[0]}_{codes[-1]}"
    run(pump_deck(setup, codes, "pump_{code}.dat", lock, offsets, dummy=True), name, workdir)
    level = setup.vdd / 2
    tables, pulses = {}, []
    for code in codes:
        t, data = read_wrdata(pathlib.Path(workdir) / f"pump_{code}.dat", 6)
        ref, fb, up, dn, current, follow = data.T
        ref_edges = waveform.crossings(t, ref, level, "rise")
        fb_edges = waveform.crossings(t, fb, level, "rise")
        rows = cycle_charges(t, current, ref_edges, fb_edges, PUMP_PERIOD)
        peaks = cycle_peaks(t, follow, ref_edges, PUMP_PERIOD)
        if len(rows) != len(offsets) or len(peaks) != len(offsets):
            raise FitError(f"code {code}: {len(rows)} whole cycles in the record, "
                           f"{len(offsets)} expected")
        released = ref_edges[PUMP_HOLD] - PUMP_PERIOD / 2
        pulses.append(pfd_overlap(t, up, dn, level, released))
        tables[code] = width_charges(rows, offsets, peaks)
    return tables, float(np.mean(pulses))


def describe_charges(code, vctrl, table, up, down):
    """Log lines of one code's charge run beside its DC currents at the lock point."""
    slopes = charge_slopes(table)
    shares = delivered_shares(table, up, down)
    mean = (up + down) / 2
    lines = [f"code {code:2d} at {vctrl:.4f} V: charge slope {slopes['near'] * 1e6:7.3f} uA "
             f"within {NEAR_LOCK} ps of zero beside DC {mean * 1e6:7.3f} uA "
             f"({slopes['near'] / mean:.3f}), {slopes['far'] * 1e6:.3f} uA "
             f"({slopes['far'] / mean:.3f}) between the longest offsets, "
             f"{slopes['zero'] * 1e15:+.3f} fC at zero"]
    lines.append(f"code {code:2d} charge (fC), Q over Icp x t and dummy - vctrl (mV) by offset: "
                 + ", ".join(f"{wanted:+d} ps {q * 1e15:+.3f} "
                             f"{shares[wanted] if wanted else float('nan'):.3f} {peak * 1e3:+.1f}"
                             for wanted, _, q, peak in table))
    return lines


def _pump(setup, workdir, codes, lock=None, log=None):
    """Steady (offset, charge) points of each code and the mean reset pulse."""
    tables, pulse = _charges(setup, workdir, codes, lock)
    if log:
        for code in codes:
            log(f"code {code}: charge run from "
                f"{lock.get(code, setup.vdd / 2) if lock else setup.vdd / 2:.4f} V, "
                + ", ".join(f"{wanted:+d} ps {q * 1e15:+.3f} fC" for wanted, _, q, _ in tables[code]))
    return {code: [(x, q) for _, x, q, _ in tables[code]] for code in codes}, pulse


def _pump_currents(setup, workdir, codes, points):
    """UP and DN current of each code at the table points, {code: (up, dn)} in A."""
    name = f"pump_dc_{codes[0]}_{codes[-1]}"
    run(pump_current_deck(setup, codes, "pump_dc_{name}_{code}.dat"), name, workdir)
    table = {}
    for code in codes:
        rows = []
        for direction, sign in (("up", 1), ("dn", -1)):
            volts, amps = read_wrdata(pathlib.Path(workdir) / f"pump_dc_{direction}_{code}.dat", 1)
            rows.append(current_table(volts, sign * amps[:, 0], points))
        table[code] = tuple(rows)
    return table


def pfd_overlap(t, up, dn, level, start):
    """Reset pulse: the time UP and DN are both high, mean over the cycles after start."""
    return _bench("pfd").overlap(t, up, dn, level, start)


def coarse_late_offsets(grid):
    """The coarse offsets of the late sweep, in ps: those of the pfd bench's grid whose
    magnitude lies between LATE_FLOOR and LATE_SPAN, so either side of the threshold."""
    offsets = sorted(x for x in grid if LATE_FLOOR <= abs(x) <= LATE_SPAN)
    if not any(x > 0 for x in offsets) or not any(x < 0 for x in offsets):
        raise FitError("the coarse late sweep needs offsets of both signs")
    return offsets


def late_table(setup, workdir, name, offsets, reltol="1e-4"):
    """Offset, widths and late bits of each cycle of one sweep of the pfd bench's deck."""
    pfd = _bench("pfd")
    wrfile = f"late_{name}.dat"
    run(pfd.sweep_deck(setup, f"late threshold, {name} sweep", offsets, wrfile, reltol),
        f"late_{name}", workdir)
    t, data = read_wrdata(pathlib.Path(workdir) / wrfile, pfd.COLUMNS)
    ref, fb, en, up, dn, up_late, dn_late = data.T[:7]
    level = setup.vdd / 2
    enabled = waveform.crossings(t, en, level, "rise")
    if enabled.size != 1:
        raise FitError("en must rise once in the threshold sweep")
    return pfd.cycles(t, ref, fb, up, dn, up_late, dn_late, level, pfd.TSWEEP, enabled[0])


def late_misses(table, column, sign):
    """Where a fine window falls short of one late bit: 'low' when the bit is set at
    its smallest offset, 'high' when clear at its largest, or None."""
    offset = sign * table[:, 0]
    side = offset > 0
    if not np.any(side):
        raise FitError("the fine sweep holds no offset on one side")
    bits = table[side, column] > 0.5
    order = np.argsort(offset[side])
    if not bits[order[-1]]:
        return "high"
    if bits[order[0]]:
        return "low"
    return None


def _threshold(setup, workdir):
    """Late-bit threshold, the smaller of the up_late and dn_late thresholds on the
    pfd bench's fine grid."""
    pfd = _bench("pfd")
    coarse = late_table(setup, workdir, "coarse", coarse_late_offsets(pfd.coarse_offsets()),
                        LATE_COARSE_RELTOL)

    # Each bracket is taken at its programmed offsets, so that the fine grid holds the
    # whole 10 ps steps and not the coarse cycles' measured offsets, which read a
    # picosecond or so off and moved a threshold by a whole step.
    brackets = []
    for column, sign in ((3, +1), (4, -1)):
        found, clear = pfd.threshold(coarse, column, sign)
        brackets.append((round(clear, -1), round(found, -1)))
    swept = pfd.fine_offsets(*brackets)
    fine = late_table(setup, workdir, "fine", swept, LATE_FINE_RELTOL)

    # a side that the window misses is swept further on its own
    for attempt in range(2, LATE_TRIES + 1):
        extra = []
        for column, sign in ((3, +1), (4, -1)):
            miss = late_misses(fine, column, sign)
            magnitudes = [sign * x for x in swept if sign * x > 0]
            if miss == "low":
                low = min(magnitudes)
                extra += [sign * m for m in range(max(low - LATE_WIDEN, pfd.FINE_STEP), low,
                                                  pfd.FINE_STEP)]
            elif miss == "high":
                high = max(magnitudes)
                extra += [sign * m for m in range(high + pfd.FINE_STEP,
                                                  high + LATE_WIDEN + 1, pfd.FINE_STEP)]
        if not extra:
            break
        swept = sorted(set(swept) | set(extra))
        fine = np.vstack([fine, late_table(setup, workdir, f"fine_{attempt}", sorted(extra),
                                           LATE_FINE_RELTOL)])
    misses = [late_misses(fine, 3, +1), late_misses(fine, 4, -1)]
    if any(misses):
        raise FitError(f"the fine late sweeps missed a threshold in {LATE_TRIES} sweeps "
                       f"(up {misses[0] or 'found'}, dn {misses[1] or 'found'}, offsets "
                       f"{min(swept)} to {max(swept)} ps)")
    up_fine, _ = pfd.threshold(fine, 3, +1)
    dn_fine, _ = pfd.threshold(fine, 4, -1)
    return min(up_fine, dn_fine) * 1e-12


def _filter(setup, workdir):
    bench = _bench("loop_filter")
    run(bench.ac_deck(setup, "filter_ac.dat"), "filter_ac", workdir)
    freq, data = read_wrdata(workdir / "filter_ac.dat", 2)
    return bench.fit_filter(freq, data[:, 0] + 1j * data[:, 1])


def _node(setup, workdir, points, log=None):
    """R1, C1 and C2 of vctrl as wired, with the filter's own C2, from an AC sweep at
    each (vctrl, code, band) point. The point with the largest node C2 gives all three,
    because more capacitance lowers the phase margin and widens the bandwidth."""
    bench = _bench("loop_filter")
    points = sorted(set(points))
    run(bench.node_deck(setup, points, "node_{point}.dat"), "node_ac", workdir)
    fits = []
    for index, (vctrl, code, band) in enumerate(points):
        freq, data = read_wrdata(pathlib.Path(workdir) / f"node_{index}.dat", 4)
        fits.append(bench.node_figures(freq, data[:, 0] + 1j * data[:, 1],
                                       data[:, 2] + 1j * data[:, 3]))
        if log:
            item = fits[-1]
            log(f"vctrl node at {vctrl:.4f} V, code {code}, band {band}: "
                f"R1 {item['r1'] / 1e3:.3f} kOhm, C1 {item['c1'] * 1e12:.3f} pF, "
                f"C2 {item['c2'] * 1e12:.4f} pF (filter's own {item['filter_c2'] * 1e12:.4f}), "
                f"added {item['added_low'] * 1e15:.1f} fF at "
                f"{bench.ADDED_LOW / 1e6:g} MHz and {item['added_high'] * 1e15:.1f} fF from "
                f"{bench.ADDED_HIGH / 1e6:g} MHz, fit residual {item['residual'] * 100:.2f} %")
    return max(fits, key=lambda item: item["c2"])


def node_points(cases, lock):
    """(vctrl, code, band) points of the node, each driven code at the lowest and the
    highest lock point among its cases with that case's band. lock gives a case's
    lock point."""
    found = {}
    for case in cases:
        vctrl = round(lock(case), 4)
        found.setdefault(case["code"], []).append((vctrl, case["band"]))
    if not found:
        raise FitError("no driven case to measure the vctrl node at")
    points = set()
    for code, items in found.items():
        for vctrl, band in (min(items), max(items)):
            points.add((vctrl, code, band))
    return sorted(points)


def code_bands(curves, codes, ratios=RATIOS):
    """Band that calibration picks for the first ratio whose leg code is the code, or
    for the last ratio where none is."""
    bands = {}
    for n in ratios:
        try:
            band = choose_band(curves, n)
            bands.setdefault(leg_code(curves, band, n), band)
        except FitError:
            continue
    fallback = choose_band(curves, list(ratios)[-1])
    return {code: bands.get(code, fallback) for code in codes}


def _divider(setup, workdir, frequency=None):
    run(divider_deck(setup, "divider.dat", frequency), "divider", workdir)
    t, data = read_wrdata(workdir / "divider.dat", 3)
    return divider_latency(t, data[:, 0], data[:, 1], data[:, 2], setup.vdd / 2, DIVIDER_N)


def ring_table(setup, workdir, bands, points, extra=None):
    """Frequency and ring power of each band at each vctrl point, {band: (f, p)}, a
    band's extra points after the common ones."""
    name = f"ring_{bands[0]}_{bands[-1]}"
    run(ring_deck(setup, bands, points, "ring_{band}.dat", extra), name, workdir)
    rows = {}
    for band in bands:
        t, data = read_wrdata(pathlib.Path(workdir) / f"ring_{band}.dat", 2)
        windows = ring_windows(band, list(points) + list((extra or {}).get(band, [])))[1]
        level = setup.vdd / 2
        rows[band] = (ring_frequencies(t, data[:, 0], level, windows),
                      ring_power(t, data[:, 1], data[:, 0], level, setup.vdd, windows))
    return rows


def _ring(setup, workdir, bands, points):
    return {band: row[0] for band, row in ring_table(setup, workdir, bands, points).items()}


def ring_shift(setup, moved, band, vctrl, workdir):
    """ln of the ring's frequency ratio at one band and vctrl, moved over setup, both
    from the same ring deck, and the two frequencies."""
    values = []
    for name, item in (("calibrated", setup), ("moved", moved)):
        values.append(_ring(item, pathlib.Path(workdir) / name, [band], [vctrl])[band][0])
    return math.log(values[1] / values[0]), values


def _cpu():
    return cpu_minutes() * 60


def table_codes(fit, ratios=RATIOS):
    """Every leg code the logic gives at the fit's corner: each band calibration can
    choose at each ratio, and each ratio a step from there keeps in band."""
    codes = set()
    for calibrated in ratios:
        for band in candidate_bands(fit, calibrated):
            for n in ratios:
                if n == calibrated or in_band(fit, band, calibrated, n):
                    codes.add(leg_code(fit, band, n, calibrated))
    return sorted(codes)


SHIFTS = (-1, 0, 1)                    # tap count read one edge low or high


def count_pairs(low, high, shifts=SHIFTS):
    """Every (low, high, shift) with each count moved by a shift and the span still
    rising, as a window's phase can read them."""
    pairs = []
    for shift_low in shifts:
        for shift_high in shifts:
            if high + shift_high > low + shift_low:
                pairs.append((low + shift_low, high + shift_high, (shift_low, shift_high)))
    return pairs


def driven_cases(fit, ratios=RATIOS):
    """Every (N, calibration ratio, band, code, shift) the logic can drive at the
    fit's corner: each band the count rule can choose for the calibration ratio, each
    tap count pair one edge off, and each ratio the logic then takes in band."""
    table = _leg_table()
    cases = []
    for calibrated in ratios:
        for band in candidate_bands(fit, calibrated):
            low, high = tap_counts(fit, band, calibrated)
            for count_low, count_high, shift in count_pairs(low, high):
                for n in ratios:
                    if n != calibrated and not table.in_band(count_low, count_high,
                                                             calibrated, n):
                        continue
                    code = int(table.leg_code(band, count_low, count_high, calibrated, n))
                    cases.append(dict(n=n, calibrated=calibrated, band=band, code=code,
                                      shift=shift, counts=(count_low, count_high)))
    return cases


def misread_codes(fit, ratios=RATIOS):
    """table_codes, and every code the logic gives where a tap count reads one edge
    off the fit's own, as a window of the model loop can."""
    return sorted(set(table_codes(fit, ratios)) | {case["code"]
                                                   for case in driven_cases(fit, ratios)})


def _curves(points, vmid, vdd, table, bands):
    """Tuning curves of a fit still being measured, enough for the band choice and
    lock points."""
    def require(code=None, late=False, bands=()):
        missing = sorted(set(bands) - set(curves.bands))
        if missing:
            raise FitError(f"bands {missing} have no tuning curve yet")
    curves = SimpleNamespace(vctrl_points=points, vmid=vmid, vdd=vdd, bands=list(bands),
                             band_freq=[table[band] for band in range(BANDS)], require=require)
    return curves


def code_lock_points(curves, codes, log=None):
    """Each code's lock point, the mean over the ratios whose chosen band takes it, or
    vmid where none does."""
    lock = {}
    for code in codes:
        found = []
        for n in RATIOS:
            try:
                band = choose_band(curves, n)
                if leg_code(curves, band, n) == code:
                    found.append(lock_point(curves, band, n * REFERENCE))
            except FitError as error:
                if log:
                    log(f"code {code}, N = {n}: no lock point ({error})")
        lock[code] = float(np.mean(found)) if found else curves.vmid
    return lock


def measure(setup, log, workers=1, ratio=None, late=True, codes=None, divider=True,
            ratios=None):
    """Fit of the blocks at setup's corner, from transistor decks on its netlist.

    The pump is fitted at the given leg codes. With ratio given, the ring is read at
    vmid on every band and over every point only on the band that the count rule keeps
    for that ratio, and the pump only at that band's leg code. With ratios given, the
    whole curve is read on every band the count rule can keep for one of them, and the
    pump at every code the logic gives among them with a tap count up to one edge off.
    Without either, every band is read at every point, and the pump at every code the
    logic gives for N = 8 to 16, a tap count one edge off included.
    Without late, the late threshold is not measured, and without divider, the
    divider's latency."""
    if ratio and ratios:
        raise FitError("give ratio or ratios, not both")
    start = _cpu()
    workdir = pathlib.Path(setup.workdir) / "fit"
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = setup.vdd
    vmid = vdd / 2
    points = sorted({WINDOW[0], round(vmid - LOCK_HALF, 4), round(vmid, 4),
                     round(vmid + LOCK_HALF, 4), WINDOW[1]})
    workers = max(1, workers)

    def deal(items):
        return [sorted(items[k::workers]) for k in range(workers) if items[k::workers]]

    bands = deal(list(range(BANDS)))
    # with a ratio, every band at vmid first, then the chosen bands' whole curves
    ring_points = [round(vmid, 4)] if ratio or ratios else points
    table_points = pump_points(vdd, vmid)
    with ThreadPoolExecutor(workers) as pool:
        rings = [pool.submit(_ring, setup, workdir, b, ring_points) for b in bands]
        threshold = pool.submit(_threshold, setup, workdir) if late else None
        table = {}
        for job in rings:
            table.update(job.result())
        # the divider run's length follows band 0 at vmid, from the ring decks
        band0 = table[0][ring_points.index(round(vmid, 4))]
        latency = pool.submit(_divider, setup, workdir, band0) if divider else None
        measured = list(range(BANDS))
        if ratio:
            table = {band: row * len(points) for band, row in table.items()}
            chosen = choose_band(_curves(points, vmid, vdd, table, []), ratio)
            measured = [chosen]
            table[chosen] = pool.submit(_ring, setup, workdir / "chosen", [chosen],
                                        points).result()[chosen]
            curves = _curves(points, vmid, vdd, table, measured)
            codes = [leg_code(curves, chosen, ratio)]
            lock = {codes[0]: lock_point(curves, chosen, ratio * REFERENCE)}
        elif ratios:
            table = {band: row * len(points) for band, row in table.items()}
            flat = _curves(points, vmid, vdd, table, [])
            measured = sorted({band for n in ratios for band in candidate_bands(flat, n)})
            chosen = [job.result() for job in
                      [pool.submit(_ring, setup, workdir / "chosen", group, points)
                       for group in deal(measured)]]
            for rows in chosen:
                table.update(rows)
            curves = _curves(points, vmid, vdd, table, measured)
            codes = misread_codes(curves, ratios) if codes is None else list(codes)
            lock = code_lock_points(curves, codes, log)
        else:
            curves = _curves(points, vmid, vdd, table, measured)
            # the codes the logic can drive follow from this corner's own span, and a
            # tap count one edge off gives the code next to it
            codes = misread_codes(curves) if codes is None else list(codes)
            lock = code_lock_points(curves, codes, log)
        if ratio or ratios:
            log(f"ring: bands {measured} read at every point, the others at vmid only")
        # the pump runs at each code's lock point, which the rings give
        pumps = [pool.submit(_pump, setup, workdir, g, lock, log) for g in deal(list(codes))]
        currents = pool.submit(_pump_currents, setup, workdir, list(codes), table_points)
        bands_of = code_bands(curves, codes)
        passives = pool.submit(_node, setup, workdir,
                               [(round(lock[code], 4), code, bands_of[code]) for code in codes],
                               log)
        pump, pulses = {}, []
        for job in pumps:
            cycles, pulse = job.result()
            pump.update(cycles)
            pulses.append(pulse)
        currents = currents.result()
        late_threshold = threshold.result() if late else None
        node = passives.result()
        r1, c1, c2 = node["r1"], node["c1"], node["c2"]
        divider = latency.result() if divider else None

    reset_pulse = float(np.mean(pulses))
    icp_up, icp_dn, offset = [0.0] * BANDS, [0.0] * BANDS, [0.0] * BANDS
    up_table = [[0.0] * PUMP_POINTS for _ in range(BANDS)]
    dn_table = [[0.0] * PUMP_POINTS for _ in range(BANDS)]
    pump_vctrl = [0.0] * BANDS
    for code in sorted(pump):
        up_table[code], dn_table[code] = currents[code]
        pump_vctrl[code] = lock[code]
        balance = balance_at(table_points, *currents[code], lock[code])
        icp_up[code], icp_dn[code], offset[code], zero = pump_fit(pump[code], reset_pulse,
                                                                  balance)
        dc = (np.interp(lock[code], table_points, currents[code][0])
              + np.interp(lock[code], table_points, currents[code][1])) / 2
        log(f"code {code:2d} at {lock[code]:.4f} V: up {icp_up[code] * 1e6:6.3f} uA, "
            f"dn {icp_dn[code] * 1e6:6.3f} uA beside DC {dc * 1e6:6.3f} uA, "
            f"net charge at zero offset {zero * 1e15:+.3f} fC, "
            f"offset charge {offset[code] * 1e15:+.3f} fC, "
            f"{zero / ((icp_up[code] + icp_dn[code]) / 2) * 1e12:+.1f} ps")
        log(f"code {code:2d} current table, up (uA): "
            + " ".join(f"{v * 1e6:.3f}" for v in up_table[code]))
        log(f"code {code:2d} current table, dn (uA): "
            + " ".join(f"{v * 1e6:.3f}" for v in dn_table[code]))

    result = Fit(corner=setup.corner, vdd=vdd, vmid=vmid, vctrl_points=points,
                 band_freq=[table[band] for band in range(BANDS)], icp_up=icp_up,
                 icp_dn=icp_dn, offset_charge=offset, reset_pulse=reset_pulse,
                 late_threshold=late_threshold, r1=r1, c1=c1, c2=c2,
                 divider_latency=divider, codes=sorted(pump), bands=measured,
                 pump_points=table_points, pump_up_table=up_table, pump_dn_table=dn_table,
                 pump_vctrl=pump_vctrl, filter_c2=node["filter_c2"])
    result.cpu_s = _cpu() - start
    if ratio and choose_band(result, ratio) != measured[0]:
        raise FitError(f"N = {ratio}: band {measured[0]}'s own curve moves the count rule "
                       f"to band {choose_band(result, ratio)}")
    if ratios:
        moved = sorted({band for n in ratios for band in candidate_bands(result, n)}
                       - set(measured))
        if moved:
            raise FitError(f"the measured curves move the count rule to bands {moved}, "
                           "which were read at vmid only")
    threshold = ("not measured" if late_threshold is None
                 else f"{late_threshold * 1e12:.0f} ps")
    log(f"fit at {setup.corner}: reset pulse {reset_pulse * 1e12:.0f} ps, late threshold "
        f"{threshold}, R1 {r1 / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, "
        f"node C2 {c2 * 1e12:.3f} pF (filter's own {node['filter_c2'] * 1e12:.3f} pF), "
        f"divider latency "
        f"{'not measured' if divider is None else f'{divider * 1e12:.0f} ps'}, "
        f"cpu {result.cpu_s / 60:.2f} min")
    return result


# ------------------------------------------------------------------------------
# Linear loop fit
# ------------------------------------------------------------------------------

@dataclass
class LoopFit:
    corner: str
    vdd: float
    vmid: float
    vctrl_points: list[float]
    band_freq: list[list[float]]
    bands: list[int]
    pump_points: list[float]
    pump_up_table: list[list[float]]
    pump_dn_table: list[list[float]]
    r1: float
    c1: float
    c2: float
    cpu_s: float = 0.0
    # c2 is the whole vctrl node's, with the pump and ring wired to it, and this the
    # filter's own C2 (None in a fit of the filter alone)
    filter_c2: float | None = None
    # charge slope of each driven code in steady pulsing, and the lock point it was
    # read at; 0 at codes not run, and empty in a fit without charge runs
    pump_slope: list[float] = dataclasses.field(default_factory=list)
    pump_vctrl: list[float] = dataclasses.field(default_factory=list)

    def __post_init__(self):
        self.check()

    def check(self):
        """Raise FitError on any field the loop equations could not use."""
        if not isinstance(self.corner, str) or not self.corner:
            raise FitError("corner must be a name")
        for name in ("vdd", "vmid", "r1", "c1", "c2", "filter_c2"):
            value = getattr(self, name)
            if name == "filter_c2" and value is None:
                continue
            if (isinstance(value, bool) or not isinstance(value, (int, float))
                    or not math.isfinite(value) or value <= 0):
                raise FitError(f"{name} must be a positive number, not {value!r}")
        if not 0 < self.vmid < self.vdd:
            raise FitError("vmid must lie between 0 and vdd")

        check_curves(self.vctrl_points, self.vmid, self.band_freq, self.bands)

        # pump current table, row 0 unused
        table = np.asarray(self.pump_points, dtype=float)
        if (table.ndim != 1 or table.size < 2 or not np.all(np.isfinite(table))
                or np.any(np.diff(table) <= 0)):
            raise FitError("pump_points must hold two or more ascending voltages")
        if table[0] > WINDOW[0] or table[-1] < WINDOW[1]:
            raise FitError(f"pump_points must span {WINDOW[0]} to {WINDOW[1]} V")
        for name in ("pump_up_table", "pump_dn_table"):
            rows = np.asarray(getattr(self, name), dtype=float)
            if rows.shape != (BANDS, table.size) or not np.all(np.isfinite(rows)):
                raise FitError(f"{name} must hold {BANDS} rows of {table.size} currents")
            if np.any(rows[0] != 0):
                raise FitError(f"{name} must be 0 at code 0")

        if not (self.pump_slope or self.pump_vctrl):
            return
        slope = np.asarray(self.pump_slope, dtype=float)
        lock = np.asarray(self.pump_vctrl, dtype=float)
        if (slope.shape != (BANDS,) or lock.shape != (BANDS,) or not np.all(np.isfinite(slope))
                or not np.all(np.isfinite(lock))):
            raise FitError(f"pump_slope and pump_vctrl must hold {BANDS} finite numbers each")
        done = slope != 0
        if slope[0] != 0 or np.any(slope < 0) or np.any(lock[~done] != 0):
            raise FitError("pump_slope must be positive at the codes run and 0 elsewhere, "
                           "with pump_vctrl 0 where it is")
        if np.any(lock[done] < table[0]) or np.any(lock[done] > table[-1]):
            raise FitError("pump_vctrl lies outside the pump table")

    def require(self, code=None, late=False, bands=()):
        missing = sorted(set(bands) - set(self.bands))
        if missing:
            raise FitError(f"bands {missing} have no tuning curve at {self.corner}")

    def _dc_current(self, code, vctrl):
        up = float(np.interp(vctrl, self.pump_points, self.pump_up_table[code]))
        down = float(np.interp(vctrl, self.pump_points, self.pump_dn_table[code]))
        if not (up > 0 and down > 0):
            raise FitError(f"code {code} has no pump current at {vctrl:.4f} V "
                           f"(up {up:.3g} A, dn {down:.3g} A)")
        return (up + down) / 2

    def pump_current(self, code, vctrl):
        """Icp of a code at vctrl: the mean of its UP and DN DC currents, scaled by its
        charge slope over the DC current at the lock point the slope was read at. A
        fit without charge runs gives the DC current alone."""
        if isinstance(code, bool) or code not in CODES:
            raise FitError(f"leg code {code!r} lies outside 1 to 15")
        if not self.pump_points[0] <= vctrl <= self.pump_points[-1]:
            raise FitError(f"vctrl {vctrl!r} lies outside the pump table")
        current = self._dc_current(code, vctrl)
        if not self.pump_slope:
            return current
        if not self.pump_slope[code] > 0:
            raise FitError(f"code {code} has no charge slope at {self.corner}")
        return current * self.pump_slope[code] / self._dc_current(code, self.pump_vctrl[code])

    def save(self, path):
        pathlib.Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(pathlib.Path(path).read_text())
            return cls(**data)
        except (OSError, json.JSONDecodeError, TypeError, ValueError) as error:
            raise FitError(f"{path}: {error}") from error


def measure_loop(setup, log, ratios=RATIOS):
    """Ring curves, the pump's DC current table at every code, its charge slope at
    every code the logic drives, and the filter, all that the linear loop needs at
    setup's corner.

    Every band is read at vmid for the count rule, and the whole curve on each band it
    can choose for one of the ratios. The current table comes from the deck that wires
    the bias block into the pump as the top does, and the charge slopes from steady
    pulsing at each driven code's lock point."""
    start = _cpu()
    workdir = pathlib.Path(setup.workdir) / "fit"
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = setup.vdd
    vmid = vdd / 2
    points = sorted({WINDOW[0], round(vmid - LOCK_HALF, 4), round(vmid, 4),
                     round(vmid + LOCK_HALF, 4), WINDOW[1]})

    # count rule at vmid, then the curves it can need
    at_vmid = _ring(setup, workdir, list(range(BANDS)), [round(vmid, 4)])
    table = {band: row * len(points) for band, row in at_vmid.items()}
    flat = _curves(points, vmid, vdd, table, [])
    measured = sorted({band for n in ratios for band in candidate_bands(flat, n)})
    table.update(_ring(setup, workdir / "chosen", measured, points))
    log(f"ring: bands {measured} read at every point, the others at vmid only")

    table_points = pump_points(vdd, vmid)
    currents = _pump_currents(setup, workdir, list(CODES), table_points)
    up_table = [[0.0] * PUMP_POINTS] + [currents[code][0] for code in CODES]
    dn_table = [[0.0] * PUMP_POINTS] + [currents[code][1] for code in CODES]
    for code in CODES:
        log(f"code {code:2d} current table, up (uA): "
            + " ".join(f"{v * 1e6:.3f}" for v in up_table[code]))
        log(f"code {code:2d} current table, dn (uA): "
            + " ".join(f"{v * 1e6:.3f}" for v in dn_table[code]))

    curves = _curves(points, vmid, vdd, table, measured)

    # charge slope at each driven code's lock point
    codes = misread_codes(curves, ratios)
    lock = code_lock_points(curves, codes, log)
    tables, _ = _charges(setup, workdir, codes, lock)
    slope, slope_vctrl = [0.0] * BANDS, [0.0] * BANDS
    for code in codes:
        up = float(np.interp(lock[code], table_points, up_table[code]))
        down = float(np.interp(lock[code], table_points, dn_table[code]))
        for line in describe_charges(code, lock[code], tables[code], up, down):
            log(line)
        slope[code] = charge_slopes(tables[code])["near"]
        slope_vctrl[code] = lock[code]

    # the node at every driven code's extreme lock points
    node = _node(setup, workdir,
                 node_points(driven_cases(curves, ratios),
                             lambda case: lock_point(curves, case["band"],
                                                     case["n"] * REFERENCE)), log)
    r1, c1, c2 = node["r1"], node["c1"], node["c2"]
    result = LoopFit(corner=setup.corner, vdd=vdd, vmid=vmid, vctrl_points=points,
                     band_freq=[table[band] for band in range(BANDS)], bands=measured,
                     pump_points=table_points, pump_up_table=up_table,
                     pump_dn_table=dn_table, r1=r1, c1=c1, c2=c2,
                     filter_c2=node["filter_c2"], pump_slope=slope,
                     pump_vctrl=slope_vctrl)
    moved = sorted({band for n in ratios for band in candidate_bands(result, n)}
                   - set(measured))
    if moved:
        raise FitError(f"the measured curves move the count rule to bands {moved}, "
                       "which were read at vmid only")
    result.cpu_s = _cpu() - start
    log(f"loop fit at {setup.corner}: R1 {r1 / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, "
        f"node C2 {c2 * 1e12:.3f} pF (filter's own {node['filter_c2'] * 1e12:.3f} pF), "
        f"cpu {result.cpu_s / 60:.2f} min")
    return result
