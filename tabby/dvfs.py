# ==============================================================================
# dvfs.py : ratio walk run and its step measurements
# ==============================================================================

import dataclasses

import numpy as np

from tabby import behaviour, measure
from tabby.measure import MeasureError

REFERENCE      = behaviour.REFERENCE
TREF           = behaviour.TREF
RESET_RELEASE  = behaviour.RESET_RELEASE
SETTLE_CYCLES  = 3                     # reference cycles before the new ratio is read
LANDING_CYCLES = 10
PASSED_FLOOR   = 0.01                  # output cycles through the gate counted as a leak
TRACE          = "dvfs_trace.csv"


# ------------------------------------------------------------------------------
# Step measurements
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Step:
    old: int
    new: int
    request: float
    end: float
    in_band: bool
    band_before: int
    band_after: int
    relock_us: float | None
    locked_at_end: bool
    ratio_at_end: int
    passed: float
    landing: float
    peak_pct: float | None = None

    @property
    def failed(self):
        return (self.relock_us is None or not self.locked_at_end
                or self.ratio_at_end != self.new or self.passed > PASSED_FLOOR)


def check_record(record):
    """The sampled record as arrays of one length over a rising time, or MeasureError."""
    names = ("time", "vctrl", "phase", "opened", "clk_en", "gate_closed", "locked", "hold",
             "cp_en", "dvfs_req", "dvfs_done", "band_code", "ratio_code", "target_code",
             "legs_code")
    missing = [name for name in names if name not in record]
    if missing:
        raise MeasureError(f"the record holds no {', '.join(missing)}")
    t = np.asarray(record["time"], dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("the record needs two or more samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("the record's time does not rise")
    arrays = {}
    for name in names:
        values = np.asarray(record[name], dtype=float)
        if values.shape != t.shape:
            raise MeasureError(f"{name} holds {values.size} samples against {t.size}")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} holds a non-finite sample")
        arrays[name] = values
    return arrays


def driven_codes(arrays, vdd):
    """Leg codes driven while the pump is on. The model pump carries no current at a
    code that the fit did not measure."""
    return sorted(set(arrays["legs_code"][arrays["cp_en"] > vdd / 2].astype(int).tolist()))


def requests(t, strobe, target):
    """Time and requested ratio of each strobe; the ratio is read a sample after it
    rises, where the target has settled."""
    rises = measure.crossings(t, strobe.astype(float), 0.5, "rise")
    index = np.minimum(np.searchsorted(t, rises) + 1, t.size - 1)
    return [(float(time), int(target[k])) for time, k in zip(rises, index)]


def output_frequency(t, phase, ratio, start, stop):
    """Output frequency over each reference period from start to stop, in Hz, from the
    oscillator's phase in fb cycles at the given ratio."""
    if stop - start < TREF:
        raise MeasureError(f"{(stop - start) * 1e9:.1f} ns holds no reference period")
    begins = np.arange(start, stop - TREF, TREF / 4)
    if begins.size == 0:
        begins = np.array([start])
    advance = np.interp(begins + TREF, t, phase) - np.interp(begins, t, phase)
    return ratio * advance / TREF


def peak_overshoot_pct(t, phase, ratio, start, stop):
    """Peak output frequency above ratio times the reference, in percent; 0 where it
    never passes the target."""
    peak = float(np.max(output_frequency(t, phase, ratio, start, stop)))
    return max(0.0, 100 * (peak / (ratio * REFERENCE) - 1))


def gated_start(t, hold, band, start, stop):
    """First time in [start, stop) at which hold is high or the band has moved from its
    value at start, or None: from there the output must stay gated until lock."""
    inside = (t >= start) & (t < stop)
    if not np.any(inside):
        raise MeasureError(f"no sample between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    first = np.nonzero(inside)[0][0]
    moved = inside & ((hold > 0.5) | (band != band[first]))
    return float(t[np.nonzero(moved)[0][0]]) if np.any(moved) else None


def passed_between(t, opened, phase, ratio, start, stop):
    """Output cycles through the open gate between two times: the time the gate was
    open in each sample interval (opened, in ns, cumulative) times the ring's
    frequency there (ratio times the phase's rise in fb cycles)."""
    if stop < start:
        raise MeasureError("a gated interval must not end before it starts")
    inside = (t > start) & (t < stop)
    grid = np.concatenate([[start], t[inside], [stop]])
    if grid[-1] <= grid[0]:
        return 0.0
    open_s = np.diff(np.interp(grid, t, opened)) * 1e-9
    rate = np.diff(np.interp(grid, t, phase)) / np.maximum(np.diff(grid), 1e-15)
    index = np.clip(np.searchsorted(t, grid[:-1], "right") - 1, 0, t.size - 1)
    return float(np.sum(open_s * ratio[index] * rate))


def judge(arrays, vdd, old, new, request, end):
    """One step from its request to the next request, or the end of the record."""
    t = arrays["time"]
    high = {name: arrays[name] > vdd / 2 for name in ("locked", "clk_en", "hold")}
    band, ratio = arrays["band_code"].astype(int), arrays["ratio_code"].astype(int)
    inside = (t >= request) & (t < end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"step {old} -> {new} holds fewer than two samples")
    last = np.nonzero(inside)[0][-1]
    first = np.nonzero(inside)[0][0]

    rises = measure.crossings(t, high["locked"].astype(float), 0.5, "rise")
    rises = rises[(rises > request) & (rises < end)]
    relock = float(rises[0]) if rises.size else None
    in_band = bool(np.all(high["clk_en"][inside]))

    moved = gated_start(t, high["hold"], band, request, end)
    passed = 0.0 if moved is None else passed_between(
        t, arrays["opened"], arrays["phase"], ratio, moved, end if relock is None else relock)

    landed = inside & (t >= end - LANDING_CYCLES * TREF)
    step = Step(old, new, request, end, in_band, int(band[first]), int(band[last]),
                None if relock is None else (relock - request) * 1e6,
                bool(high["locked"][last]), int(ratio[last]), passed,
                float(np.mean(arrays["vctrl"][landed])))
    if in_band and new > old:
        step.peak_pct = peak_overshoot_pct(t, arrays["phase"], new,
                                           request + SETTLE_CYCLES * TREF, end)
    return step


def cold_start(arrays, vdd, first, end):
    """The start at the first ratio, judged as a step from reset release."""
    step = judge(arrays, vdd, first, first, RESET_RELEASE, end)
    t = arrays["time"]
    relock = None if step.relock_us is None else RESET_RELEASE + step.relock_us * 1e-6
    # the output is gated from reset until the first lock
    step.passed = passed_between(t, arrays["opened"], arrays["phase"],
                                 arrays["ratio_code"].astype(int), RESET_RELEASE,
                                 end if relock is None else relock)
    return step


def walk(arrays, vdd, expected):
    """The cold start and every step of the record, against the expected ratios."""
    t = arrays["time"]
    strobes = requests(t, arrays["dvfs_req"] > vdd / 2, arrays["target_code"].astype(int))
    done = measure.crossings(t, (arrays["dvfs_done"] > vdd / 2).astype(float), 0.5, "rise")
    finish = float(done[0]) if done.size else float(t[-1])
    got = [n for _, n in strobes]
    if got != expected[1:len(got) + 1]:
        raise MeasureError(f"requests {got} do not follow {expected[1:]}")
    ends = [time for time, _ in strobes] + [finish]
    start = cold_start(arrays, vdd, expected[0], ends[0])
    steps = [judge(arrays, vdd, expected[k], n, time, ends[k + 1])
             for k, (time, n) in enumerate(strobes)]
    return start, steps


def failures(start, steps, expected):
    """Steps that failed or were never requested, and the cold start if it failed."""
    missing = len(expected) - 1 - len(steps)
    return sum(step.failed for step in steps) + missing + int(start.failed)


def peak_of(steps):
    peaks = [step.peak_pct for step in steps if step.peak_pct is not None]
    if not peaks:
        raise MeasureError("no step up was taken in band")
    return max(peaks)



# ------------------------------------------------------------------------------
# Walk
# ------------------------------------------------------------------------------

def describe(step, vmid, label=None):
    kind = "in band" if step.in_band else "across bands"
    relock = "never" if step.relock_us is None else f"{step.relock_us:.3f} us"
    text = (f"{label or f'step {step.old} -> {step.new}'}: {kind}, band {step.band_before}"
            f" to {step.band_after}, lock declared {relock} after the request, landing vctrl "
            f"{step.landing:.4f} V ({step.landing - vmid:+.4f} V from vmid), "
            f"{step.passed:.3f} output cycles while gated")
    if step.peak_pct is not None:
        text += f", peak {step.peak_pct:.2f} % above the target"
    if step.failed:
        text += (f", FAILED (locked at end {int(step.locked_at_end)}, "
                 f"N at end {step.ratio_at_end})")
    return text


def write_trace(path, arrays):
    """Output frequency, band, ratio and lock each reference period, for the plot."""
    t = arrays["time"]
    begins = np.arange(t[0], t[-1] - TREF, TREF)
    index = np.searchsorted(t, begins + TREF / 2)
    ratio = arrays["ratio_code"][index]
    advance = np.interp(begins + TREF, t, arrays["phase"]) - np.interp(begins, t, arrays["phase"])
    closed = arrays["gate_closed"][index] > np.max(arrays["gate_closed"]) / 2
    rows = np.column_stack([begins, ratio * advance / TREF, closed, arrays["band_code"][index],
                            ratio, arrays["locked"][index] > np.max(arrays["locked"]) / 2])
    np.savetxt(path, rows, delimiter=",", fmt=["%.6e", "%.6e", "%d", "%d", "%d", "%d"],
               header="time (s), ring frequency (Hz), gate closed, band, N, locked")


@dataclasses.dataclass
class Figures:
    failures: int
    in_band: int
    across: int
    overshoot_pct: float | None


def run(setup, fit, workdir, log, tag="walk"):
    """The walk on fit, with the sequencer in the controller's image, as checked arrays."""
    plan = behaviour.sequence_plan(fit)
    log("walk expected: " + ", ".join(f"{old} -> {new} {'in band' if kept else 'across'}"
                                      for old, new, kept in plan))
    record, cpu_s, finished = behaviour.run_sequence(setup, fit, workdir, tag, plan=plan)
    log(f"walk: {record['time'][-1] * 1e6:.2f} us simulated, {cpu_s:.1f} CPU-s, "
        f"sequencer {'done' if finished else 'not done at the end of the run'}")
    return check_record(record)


def figures(arrays, fit, log):
    """Failures, steps in band and across, and the worst overshoot of an in-band step
    up (None where the span rule takes none) of a checked walk record."""
    driven = driven_codes(arrays, fit.vdd)
    log(f"walk: leg codes driven with the pump on: {driven}")
    unfitted = sorted(set(driven) - set(fit.codes))
    if unfitted:
        raise MeasureError(f"the logic drove leg codes {unfitted} with the pump on, which the "
                           f"fit did not measure (fitted: {fit.codes})")

    expected = [behaviour.SEQUENCE_RATIOS[0]] + behaviour.sequence_ratios()
    start, steps = walk(arrays, fit.vdd, expected)
    log(describe(start, fit.vmid, f"walk cold start N = {expected[0]}"))
    for step in steps:
        log(describe(step, fit.vmid))
    try:
        overshoot = peak_of(steps)
    except MeasureError as error:
        log(f"dvfs_overshoot_pct not printed: {error}")
        overshoot = None
    return Figures(failures(start, steps, expected), sum(step.in_band for step in steps),
                   sum(not step.in_band for step in steps), overshoot)
