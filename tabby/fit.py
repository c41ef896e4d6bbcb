# ==============================================================================
# fit.py : block measurements and fitted loop parameters
# ==============================================================================

import dataclasses
import importlib.util
import json
import math
import pathlib
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from tabby.measure import MeasureError
from tabby.spice import ROOT, SimulationError, read_wrdata, run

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


class FitError(ValueError):
    pass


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
    late_threshold: float
    r1: float
    c1: float
    c2: float
    divider_latency: float
    cpu_s: float = 0.0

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
        for name in ("vdd", "vmid", "reset_pulse", "late_threshold", "r1", "c1", "c2"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise FitError(f"{name} must be a positive number, not {value!r}")
        for name in ("divider_latency", "cpu_s"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise FitError(f"{name} must be zero or positive, not {value!r}")
        if not 0 < self.vmid < self.vdd:
            raise FitError("vmid must lie between 0 and vdd")

        points = np.asarray(self.vctrl_points, dtype=float)
        if points.ndim != 1 or points.size < 3 or not np.all(np.isfinite(points)):
            raise FitError("vctrl_points must hold three or more finite voltages")
        if np.any(np.diff(points) <= 0):
            raise FitError("vctrl_points must be ascending")
        if points[0] > WINDOW[0] + 1e-9 or points[-1] < WINDOW[1] - 1e-9:
            raise FitError(f"vctrl_points must span {WINDOW[0]} to {WINDOW[1]} V")
        if len(self.band_freq) != BANDS:
            raise FitError(f"band_freq must hold {BANDS} bands")
        for band, row in enumerate(self.band_freq):
            row = numbers(f"band_freq[{band}]", row, points.size)
            if np.any(row <= 0) or np.any(np.diff(row) <= 0):
                raise FitError(f"band {band} frequency must be positive and rise with vctrl")

        for name in ("icp_up", "icp_dn"):
            values = numbers(name, getattr(self, name), BANDS)
            if values[0] != 0 or np.any(values[1:] <= 0):
                raise FitError(f"{name} must be 0 at code 0 and positive at codes 1 to 15")
        numbers("offset_charge", self.offset_charge, BANDS)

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
                   if name not in data and f.default is dataclasses.MISSING]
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


def frequency(fit, band, vctrl):
    """Ring frequency, interpolated in log f by a monotonic cubic."""
    _inside(fit, vctrl)
    return float(np.exp(_curve(fit, band)(vctrl)))


def kappa(fit, band, vctrl):
    """(df/dV)/f, the slope of log f."""
    _inside(fit, vctrl)
    return float(_curve(fit, band).derivative()(vctrl))


def lock_point(fit, band, target):
    """Control voltage at which the band runs at target."""
    low, high = fit.vctrl_points[0], fit.vctrl_points[-1]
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
    return [COUNT_CYCLES * frequency(fit, band, fit.vmid) / (n * REFERENCE)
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
            lead = abs(count[other] - COUNT_CYCLES) - abs(count[band] - COUNT_CYCLES)
            if lead < QUANTUM:
                bands.append(other)
    return sorted(bands)


def leg_code(band, n):
    """Pump code from the logic's leg table, or NOMINAL_LEGS while that table is absent."""
    if importlib.util.find_spec("sweep.leg_table") is None:
        return NOMINAL_LEGS
    from sweep import leg_table
    return int(leg_table.leg_code(band, n))
