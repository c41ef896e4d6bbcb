# ==============================================================================
# test_pfd.py : phase detector pulse and threshold measurements
# ==============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

from tabby.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("pfd_bench", ROOT / "bench" / "pfd.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD    = 1.2
LEVEL  = VDD / 2
PERIOD = 10e-9
STEP   = 1e-12
RAMP   = 20e-12
TCQ    = 0.2e-9
PULSE  = 0.4e-9
TD     = 1.5e-9


def square(t, intervals):
    """Logic waveform high over each (rise, fall) interval, with linear edges."""
    v = np.zeros_like(t)
    for rise, fall in intervals:
        v = np.maximum(v, np.clip((t - rise) / RAMP, 0, 1) * np.clip((fall + RAMP - t) / RAMP, 0, 1))
    return VDD * v


def detector(offsets, threshold=0.6e-9):
    """Ideal PFD records: UP and DN with a fixed reset pulse and late bits set past threshold.

    Crossings of the linear edges sit RAMP/2 after each nominal time."""
    t = np.arange(0, (len(offsets) + 1) * PERIOD, STEP)
    refs = [2e-9 + k * PERIOD for k in range(len(offsets))]
    fbs = [r + o for r, o in zip(refs, offsets)]
    ref = square(t, [(r, r + PERIOD / 2) for r in refs])
    fb = square(t, [(f, f + PERIOD / 2) for f in fbs])
    ends = [max(r, f) + TCQ + PULSE for r, f in zip(refs, fbs)]
    up = square(t, [(r + TCQ, e) for r, e in zip(refs, ends)])
    dn = square(t, [(f + TCQ, e) for f, e in zip(fbs, ends)])
    up_late = square(t, [(r + TD, r + PERIOD + TD) for r, o in zip(refs, offsets) if o > threshold])
    dn_late = square(t, [(f + TD, f + PERIOD + TD) for f, o in zip(fbs, offsets) if -o > threshold])
    return t, ref, fb, up, dn, up_late, dn_late


# ------------------------------------------------------------------------------
# Pulses and cycles
# ------------------------------------------------------------------------------

def test_high_pulses_widths():
    t = np.arange(0, 10e-9, STEP)
    v = square(t, [(1e-9, 1.3e-9), (4e-9, 6e-9)])
    pulses = bench.high_pulses(t, v, LEVEL)
    assert pulses[:, 1] - pulses[:, 0] == pytest.approx([0.3e-9, 2e-9], abs=1e-13)


def test_cycles_recover_offsets_and_widths():
    offsets = [-1.0e-9, -0.1e-9, 0.0, 0.1e-9, 1.0e-9]
    table = bench.cycles(*detector(offsets), LEVEL, PERIOD)
    assert table[:, 0] == pytest.approx(offsets, abs=1e-13)
    net = table[:, 1] - table[:, 2]
    assert net == pytest.approx(offsets, abs=1e-13)
    # ref leading makes UP the long pulse, never DN
    assert table[4, 1] == pytest.approx(1.0e-9 + PULSE, abs=1e-13)
    assert table[0, 2] == pytest.approx(1.0e-9 + PULSE, abs=1e-13)
    assert list(table[:, 3]) == [0, 0, 0, 0, 1]
    assert list(table[:, 4]) == [1, 0, 0, 0, 0]


def test_missing_pulse_reads_zero():
    t, ref, fb, up, dn, up_late, dn_late = detector([0.5e-9, 0.5e-9])
    flat = np.zeros_like(t)
    table = bench.cycles(t, ref, fb, up, flat, up_late, dn_late, LEVEL, PERIOD)
    assert table[:, 2] == pytest.approx([0, 0])


def test_cycles_reject_missing_feedback():
    t, ref, fb, up, dn, up_late, dn_late = detector([0.0, 0.0, 0.0])
    with pytest.raises(MeasureError):
        bench.cycles(t, ref, np.zeros_like(t), up, dn, up_late, dn_late, LEVEL, PERIOD)
    first_only = np.where(t < PERIOD, fb, 0.0)
    with pytest.raises(MeasureError):
        bench.cycles(t, ref, first_only, up, dn, up_late, dn_late, LEVEL, PERIOD)


def test_overlap_and_delay():
    t = np.arange(0, 20e-9, STEP)
    up = square(t, [(2e-9, 2.5e-9), (12e-9, 12.5e-9)])
    dn = square(t, [(2.2e-9, 2.5e-9), (12.2e-9, 12.5e-9)])
    assert bench.overlap(t, up, dn, LEVEL, 0) == pytest.approx(0.3e-9, abs=1e-13)
    assert bench.overlap(t, dn, up, LEVEL, 0) == pytest.approx(0.3e-9, abs=1e-13)
    late = square(t, [(3.4e-9, 7e-9), (13.4e-9, 17e-9)])
    assert bench.delay(t, up, late, LEVEL, 0) == pytest.approx(1.4e-9, abs=1e-13)
    with pytest.raises(MeasureError):
        bench.overlap(t, up, np.zeros_like(t), LEVEL, 0)
    with pytest.raises(MeasureError):
        bench.delay(t, up, np.zeros_like(t), LEVEL, 0)


# ------------------------------------------------------------------------------
# Gain, dead zone and thresholds
# ------------------------------------------------------------------------------

def table_from(offsets_ps, net_ps, up_bits=None, dn_bits=None):
    offsets = np.array(offsets_ps, dtype=float) * 1e-12
    net = np.array(net_ps, dtype=float) * 1e-12
    up = PULSE + np.clip(net, 0, None)
    dn = PULSE + np.clip(-net, 0, None)
    up_bits = np.zeros(offsets.size) if up_bits is None else np.array(up_bits, dtype=float)
    dn_bits = np.zeros(offsets.size) if dn_bits is None else np.array(dn_bits, dtype=float)
    return np.column_stack([offsets, up, dn, up_bits, dn_bits])


OFFSETS = [-1000, -100, -50, -20, -10, -5, 0, 5, 10, 20, 50, 100, 1000]


def test_gain_of_ideal_detector():
    gain, dead = bench.gain_figures(table_from(OFFSETS, OFFSETS))
    assert gain == pytest.approx(1.0)
    assert dead == 0.0


def test_gain_catches_factor_and_sign():
    gain, _ = bench.gain_figures(table_from(OFFSETS, [2 * o for o in OFFSETS]))
    assert gain == pytest.approx(2.0)
    gain, dead = bench.gain_figures(table_from(OFFSETS, [-o for o in OFFSETS]))
    assert gain == pytest.approx(-1.0)
    assert dead == 50.0


def test_dead_zone_found():
    net = [0 if abs(o) <= 20 else o for o in OFFSETS]
    _, dead = bench.gain_figures(table_from(OFFSETS, net))
    assert dead == 20.0


def test_width_at_interpolates():
    table = table_from([0, 100, 1000], [0, 100, 1000])
    assert bench.width_at(table, 550, 1) == pytest.approx((PULSE * 1e12) + 550)
    with pytest.raises(MeasureError):
        bench.width_at(table, -100, 2)


def test_threshold_both_sides():
    offsets = [-800, -700, -600, -500, 500, 600, 700, 800]
    up_bits = [0, 0, 0, 0, 0, 1, 1, 1]
    dn_bits = [1, 1, 0, 0, 0, 0, 0, 0]
    table = table_from(offsets, offsets, up_bits, dn_bits)
    assert bench.threshold(table, 3, +1) == pytest.approx((600.0, 500.0))
    assert bench.threshold(table, 4, -1) == pytest.approx((700.0, 600.0))


def test_threshold_takes_top_run_in_either_order():
    offsets = [500, 510, 520, 530, 540]
    bits = [0, 1, 0, 1, 1]
    table = table_from(offsets, offsets, bits)
    assert bench.threshold(table, 3, +1) == pytest.approx((530.0, 520.0))
    assert bench.threshold(table[::-1], 3, +1) == pytest.approx((530.0, 520.0))


def test_threshold_fails_when_never_set():
    table = table_from([500, 600, 700], [500, 600, 700], [1, 1, 0])
    with pytest.raises(MeasureError):
        bench.threshold(table, 3, +1)
    with pytest.raises(MeasureError):
        bench.threshold(table, 4, -1)


def test_fine_offsets_cover_both_brackets():
    points = bench.fine_offsets((600, 700), (400, 500))
    assert points[0] == -(500 + bench.BEYOND)
    assert points[-1] == 700 + bench.BEYOND
    assert 650 in points and -450 in points
    assert all(b > a for a, b in zip(points, points[1:]))


def test_feedback_source_rejects_overlap():
    assert bench.fb_pwl(VDD, PERIOD, [0, 100, 200]).startswith("pwl(")
    with pytest.raises(MeasureError):
        bench.fb_pwl(VDD, PERIOD, [0, -6000])


def test_sweep_deck_keeps_the_tight_tolerance_unless_given_another(tmp_path):
    class Corner:
        vdd = 1.2

        def preamble(self):
            return "* models\n"

    tight = bench.sweep_deck(Corner(), "sweep", [-100, 100], "x.txt")
    loose = bench.sweep_deck(Corner(), "sweep", [-100, 100], "x.txt", reltol="1e-3")
    assert ".options reltol=1e-4\n" in tight and "reltol=1e-3" not in tight
    assert ".options reltol=1e-3\n" in loose and "reltol=1e-4" not in loose
    assert tight.replace("reltol=1e-4", "reltol=1e-3") == loose
