# ==============================================================================
# equations.py : linear loop gain, bandwidth and phase margin
# ==============================================================================

import math

import numpy as np
from scipy.optimize import brentq

from tabby import fit as fitting

HALF_POWER = 1 / math.sqrt(2)
GRID_START = 1e3                       # Hz, well under every loop zero
GRID_STOP  = 1e9                       # Hz, well past every crossover
GRID_STEPS = 4000                      # log-spaced points of the search grid


class LoopError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Transfer functions
# ------------------------------------------------------------------------------

def _check(icp, r1, c1, c2, kvco_hz_per_v, n, tref):
    values = dict(icp=icp, r1=r1, c1=c1, c2=c2, kvco_hz_per_v=kvco_hz_per_v, n=n, tref=tref)
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise LoopError(f"{name} must be a number, not {value!r}")
        if not math.isfinite(value) or value < 0:
            raise LoopError(f"{name} must be finite and not negative, not {value!r}")
    for name in ("icp", "r1", "c1", "kvco_hz_per_v", "n"):
        if values[name] == 0:
            raise LoopError(f"{name} must be positive")


def impedance(s, r1, c1, c2):
    """Filter impedance at vctrl: R1 and C1 in series, C2 across them."""
    s = np.asarray(s, dtype=complex)
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def open_loop(s, icp, r1, c1, c2, kvco_hz_per_v, n, tref):
    """G(s) = Icp/(2 pi) Z(s) 2 pi Kvco/(N s) e^(-s Tref/2)."""
    _check(icp, r1, c1, c2, kvco_hz_per_v, n, tref)
    s = np.asarray(s, dtype=complex)
    detector = icp / (2 * math.pi)
    oscillator = 2 * math.pi * kvco_hz_per_v / s
    return detector * impedance(s, r1, c1, c2) * oscillator / n * np.exp(-s * tref / 2)


def closed_loop(s, *loop):
    gain = open_loop(s, *loop)
    return gain / (1 + gain)


# ------------------------------------------------------------------------------
# Bandwidth and margin
# ------------------------------------------------------------------------------

def _grid():
    return np.logspace(math.log10(GRID_START), math.log10(GRID_STOP), GRID_STEPS)


def _root(function, grid, what):
    """Frequency of the last sign change of function on the grid, refined by brentq."""
    values = function(grid)
    change = np.nonzero(np.sign(values[1:]) != np.sign(values[:-1]))[0]
    if change.size == 0:
        raise LoopError(f"no {what} between {GRID_START:g} and {GRID_STOP:g} Hz")
    k = change[-1]
    return float(brentq(lambda f: float(function(np.array([f]))[0]), grid[k], grid[k + 1],
                        xtol=1e-6, rtol=1e-12))


def closed_loop_bandwidth(icp, r1, c1, c2, kvco_hz_per_v, n, tref):
    """-3 dB frequency in Hz of the closed-loop phase transfer.

    The last downward crossing is taken, so that peaking above the zero does not end the
    search early. A type-2 loop has |H| = 1 at low frequency, which the grid start
    confirms."""
    loop = (icp, r1, c1, c2, kvco_hz_per_v, n, tref)
    grid = _grid()
    low = abs(closed_loop(2j * math.pi * grid[0], *loop))
    if not abs(low - 1) < 1e-3:
        raise LoopError(f"|H| is {low:.4f} at {GRID_START:g} Hz, not 1")
    if abs(closed_loop(2j * math.pi * grid[-1], *loop)) >= HALF_POWER:
        raise LoopError(f"|H| is still above -3 dB at {GRID_STOP:g} Hz")
    return _root(lambda f: np.abs(closed_loop(2j * np.pi * f, *loop)) - HALF_POWER,
                 grid, "-3 dB point")


def crossover(icp, r1, c1, c2, kvco_hz_per_v, n, tref):
    """Frequency in Hz at which |G| = 1."""
    loop = (icp, r1, c1, c2, kvco_hz_per_v, n, tref)
    return _root(lambda f: np.log(np.abs(open_loop(2j * np.pi * f, *loop))),
                 _grid(), "unity-gain crossover")


def phase_margin(icp, r1, c1, c2, kvco_hz_per_v, n, tref):
    """180 degrees plus the phase of G at crossover, the sampling delay included."""
    loop = (icp, r1, c1, c2, kvco_hz_per_v, n, tref)
    frequency = crossover(*loop)
    w = 2 * math.pi * frequency
    tz = r1 * c1
    tp = r1 * c1 * c2 / (c1 + c2)
    # phase written out rather than read from np.angle, which wraps past -180 degrees
    phase = -math.pi + math.atan(w * tz) - math.atan(w * tp) - w * tref / 2
    return math.degrees(phase + math.pi)


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

def worst(cases, key, largest=False):
    """The case with the least (or largest) value of key, first one on a tie."""
    if not cases:
        raise LoopError("no case to pick from")
    values = [case[key] for case in cases]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise LoopError(f"{key} holds a value that is not a finite number")
    pick = max if largest else min
    return cases[values.index(pick(values))]


# ------------------------------------------------------------------------------
# Sweep over every case the logic drives
# ------------------------------------------------------------------------------

count_pairs  = fitting.count_pairs
driven_cases = fitting.driven_cases


def driven_point(fit, case):
    """Loop arguments of one driven case at its own lock point, and the case with its
    lock point, gain and current filled in."""
    n, band, code = case["n"], case["band"], case["code"]
    if code not in fitting.CODES:
        raise LoopError(f"leg code {code} lies outside 1 to 15")
    target = n * fitting.REFERENCE
    vctrl = fitting.lock_point(fit, band, target)
    kvco = fitting.kappa(fit, band, vctrl) * target
    icp = fit.pump_current(code, vctrl)
    loop = (icp, fit.r1, fit.c1, fit.c2, kvco, n, fitting.TREF)
    return loop, dict(case, vctrl=vctrl, kvco_hz_per_v=kvco, icp=icp)


def sweep_driven(fit, ratios=fitting.RATIOS, log=None):
    """Least and greatest bandwidth and least margin over every driven case.

    A case whose code or lock point the loop cannot take is logged and then fails the
    sweep as a whole, because the logic drives it."""
    cases, problems, solved = [], [], {}
    for case in driven_cases(fit, ratios):
        key = (case["n"], case["band"], case["code"])
        try:
            if key not in solved:
                loop, point = driven_point(fit, case)
                solved[key] = dict(vctrl=point["vctrl"], kvco_hz_per_v=point["kvco_hz_per_v"],
                                   icp=point["icp"], bw_hz=closed_loop_bandwidth(*loop),
                                   pm_deg=phase_margin(*loop), crossover_hz=crossover(*loop))
        except (LoopError, fitting.FitError) as error:
            problems.append(f"N = {case['n']}, calibrated at {case['calibrated']}, band "
                            f"{case['band']}, code {case['code']}, shift {case['shift']}: "
                            f"{error}")
            continue
        cases.append(dict(case, **solved[key]))
    if problems:
        for line in problems:
            if log:
                log(f"driven case not solved: {line}")
        raise LoopError(f"{len(problems)} of {len(problems) + len(cases)} driven cases "
                        f"could not be solved, the first: {problems[0]}")
    narrow = worst(cases, "bw_hz")
    wide = worst(cases, "bw_hz", largest=True)
    margin = worst(cases, "pm_deg")
    return dict(bw_min_mhz=narrow["bw_hz"] / 1e6, bw_max_mhz=wide["bw_hz"] / 1e6,
                pm_min_deg=margin["pm_deg"], bw_min_case=narrow, bw_max_case=wide,
                pm_min_case=margin, cases=cases, points=len(solved))


def describe(case):
    """One line naming a driven case."""
    low, high = case["shift"]
    return (f"N = {case['n']}, calibrated at {case['calibrated']}, band {case['band']}, "
            f"code {case['code']}, counts {case['counts'][0]} and {case['counts'][1]} "
            f"(shift {low:+d} and {high:+d}), vctrl {case['vctrl']:.4f} V, "
            f"Icp {case['icp'] * 1e6:.3f} uA, Kvco {case['kvco_hz_per_v'] / 1e6:.1f} MHz/V: "
            f"bandwidth {case['bw_hz'] / 1e6:.3f} MHz, margin {case['pm_deg']:.2f} deg")
