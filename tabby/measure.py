# ==============================================================================
# measure.py : edge, period, phase and power measurements
# ==============================================================================

import numpy as np


class MeasureError(ValueError):
    pass


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _check(t, v)
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("a period needs two edges")
    return np.diff(edges)


def frequency(t, v, level, skip=2):
    """Mean frequency from rising edges, skipping the first few."""
    edges = crossings(t, v, level, "rise")[skip:]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges after the first {skip}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def edge_time(t, v, low, high, edge="rise"):
    """Transition times between two levels (10 to 90 % when given those), one per edge."""
    if high <= low:
        raise MeasureError("high level must exceed low level")
    if edge == "rise":
        start, end = crossings(t, v, low, "rise"), crossings(t, v, high, "rise")
    elif edge == "fall":
        start, end = crossings(t, v, high, "fall"), crossings(t, v, low, "fall")
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    times = []
    for s in start:
        later = end[end >= s]
        if later.size:
            times.append(later[0] - s)
    if not times:
        raise MeasureError("no complete edge between the levels")
    return np.array(times)


# ------------------------------------------------------------------------------
# Phase and lock
# ------------------------------------------------------------------------------

def phase_errors(ref_edges, fb_edges, period):
    """Feedback edge minus its reference edge, one value per reference edge.

    Each reference edge is paired with the feedback edge nearest to it within half a
    period. A positive error means the feedback lags the reference."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if period <= 0:
        raise MeasureError("period must be positive")
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no reference or feedback edges")
    index = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    if fb_edges.size == 1:
        nearest = np.zeros_like(ref_edges, dtype=int)
    else:
        left = fb_edges[index - 1]
        right = fb_edges[index]
        nearest = np.where(np.abs(ref_edges - left) <= np.abs(right - ref_edges), index - 1, index)
    error = fb_edges[nearest] - ref_edges
    keep = np.abs(error) < period / 2
    return ref_edges[keep], error[keep]


def lock_time(times, errors, window, hold_cycles):
    """First time from which every later error stays inside the window, held for
    at least hold_cycles more edges; None when the run never gets there."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.size == 0:
        raise MeasureError("times and errors must be equal non-empty arrays")
    if window <= 0 or hold_cycles < 1:
        raise MeasureError("window and hold must be positive")
    outside = np.nonzero(np.abs(errors) >= window)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if errors.size - 1 - first < hold_cycles:
        return None
    return times[first]


def static_phase_error(errors, cycles, drift):
    """Magnitude of the mean phase error over the last cycles.

    The two halves of the window must agree within drift, otherwise the loop has not
    settled and the mean would understate the static error."""
    errors = np.asarray(errors, dtype=float)
    if cycles < 2 or errors.size < cycles:
        raise MeasureError(f"need {cycles} settled cycles, have {errors.size}")
    window = errors[-cycles:]
    half = cycles // 2
    moved = abs(float(np.mean(window[half:]) - np.mean(window[:half])))
    if moved > drift:
        raise MeasureError(f"phase error still moving by {moved:.3g} s across the window")
    return abs(float(np.mean(window)))


def settled_phase_error(errors, cycles, max_slope):
    """Signed mean phase error over the last cycles, once the loop has settled.

    Settled means that a straight line fitted to those cycles moves by at most
    max_slope a cycle. A loop still moving raises, so no value is given."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise MeasureError("phase errors must be a 1-D array of finite values")
    if cycles < 3 or errors.size < cycles:
        raise MeasureError(f"need {cycles} cycles, have {errors.size}")
    if not max_slope > 0:
        raise MeasureError("slope limit must be positive")
    window = errors[-cycles:]
    slope = np.polyfit(np.arange(cycles), window, 1)[0]
    if abs(slope) > max_slope:
        raise MeasureError(f"phase error still moving by {slope:.3g} s a cycle")
    return float(np.mean(window))


def largest_magnitude(values):
    """Index of the value of largest magnitude, the first of equals."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"values {values!r} are not numbers") from None
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("values must be a non-empty 1-D array of finite numbers")
    return int(np.argmax(np.abs(values)))


def count_errors(fb_edges, ring_edges, n):
    """Feedback periods whose count of ring edges differs from n.

    A ring edge at or after one feedback edge and before the next belongs to that
    period. Every period must lie inside the ring record."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    ring_edges = np.asarray(ring_edges, dtype=float)
    if fb_edges.ndim != 1 or fb_edges.size < 2:
        raise MeasureError("a feedback period needs two edges")
    if ring_edges.ndim != 1 or ring_edges.size < 2:
        raise MeasureError("no ring edges")
    if n < 1 or np.any(np.diff(fb_edges) <= 0) or np.any(np.diff(ring_edges) <= 0):
        raise MeasureError("edges must rise in time and n must be positive")
    if fb_edges[0] < ring_edges[0] or fb_edges[-1] > ring_edges[-1]:
        raise MeasureError("feedback edges lie outside the ring record")
    counts = np.diff(np.searchsorted(ring_edges, fb_edges, side="left"))
    return int(np.count_nonzero(counts != n))


def wrong_correction(errors, vctrl_start, vctrl_end, cycle=9):
    """True when a run started with a phase offset corrects it the wrong way.

    The error must be smaller in size by the given cycle, and vctrl must rise when
    fb starts late (the ring speeds up with vctrl) and fall when it starts early."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size <= cycle or not np.all(np.isfinite(errors)):
        raise MeasureError(f"need {cycle + 1} finite phase errors, have {errors.size}")
    values = (vctrl_start, vctrl_end)
    if not all(np.isfinite(values)):
        raise MeasureError("vctrl is not finite")
    if errors[0] == 0:
        raise MeasureError("the run starts with no phase offset")
    shrinks = abs(errors[cycle]) < abs(errors[0])
    right_way = np.sign(vctrl_end - vctrl_start) == np.sign(errors[0])
    return bool(not (shrinks and right_way))


def model_error_pct(reference, model, step):
    """Largest cycle-by-cycle difference of two phase error records over the step, in %."""
    reference = np.asarray(reference, dtype=float)
    model = np.asarray(model, dtype=float)
    if reference.ndim != 1 or reference.shape != model.shape or reference.size == 0:
        raise MeasureError("the two records must hold the same number of cycles")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(model))):
        raise MeasureError("a phase error record holds a non-finite value")
    if step == 0 or not np.isfinite(step):
        raise MeasureError("the step must be a finite non-zero time")
    return float(np.max(np.abs(model - reference)) / abs(step) * 100)


def average_power(t, current, voltage, start, stop):
    """Mean of voltage x current drawn from a supply between two times.

    current is the current delivered by the supply (positive when it feeds the load)."""
    t, current = _check(t, current)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("power window lies outside the waveform")
    inside = (t >= start) & (t <= stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    iw = np.interp(tw, t, current)
    return float(voltage * np.trapezoid(iw, tw) / (stop - start))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settle_time(t, v, final, tolerance):
    """Time from which v stays within tolerance of final, interpolated on the band edge.

    The record must end inside the band. A record that never leaves it settles at t[0]."""
    t, v = _check(t, v)
    if not tolerance > 0:
        raise MeasureError("tolerance must be positive")
    error = v - final
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if outside.size == 0:
        return float(t[0])
    last = outside[-1]
    if last == t.size - 1:
        raise MeasureError("waveform ends outside the settling band")
    edge = final + np.sign(error[last]) * tolerance
    v0, v1 = v[last], v[last + 1]
    return float(t[last] + (edge - v0) * (t[last + 1] - t[last]) / (v1 - v0))


def charge(t, current, start, stop):
    """Charge delivered by a current between two times."""
    t, current = _check(t, current)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("charge window lies outside the waveform")
    inside = (t >= start) & (t <= stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    return float(np.trapezoid(np.interp(tw, t, current), tw))


def zero_crossing(x0, y0, x1, y1):
    """x at which the line through two points crosses zero."""
    if y1 == y0:
        raise MeasureError("the two points do not define a slope")
    return x0 - y0 * (x1 - x0) / (y1 - y0)
