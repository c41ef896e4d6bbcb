# ==============================================================================
# test_fit.py : tuning curves, band choice and block fits
# ==============================================================================

import dataclasses
import json
import math

import numpy as np
import pytest

from tabby import fit as fitting
from tabby.fit import FitError

POINTS = [0.35, 0.45, 0.6, 0.75, 0.85]
KAPPA = 0.4


def table(kappa=KAPPA):
    """Bands from 850 down to 380 MHz at vmid, each exactly exponential in vctrl."""
    rows = []
    for band in range(16):
        centre = 850e6 * (380 / 850) ** (band / 15)
        rows.append([centre * math.exp(kappa * (v - 0.6)) for v in POINTS])
    return rows


def make_fit(**changes):
    values = dict(corner="tt", vdd=1.2, vmid=0.6, vctrl_points=POINTS, band_freq=table(),
                  icp_up=[0.0] + [2e-6 * code for code in range(1, 16)],
                  icp_dn=[0.0] + [2e-6 * code for code in range(1, 16)],
                  offset_charge=[0.0] * 16, reset_pulse=0.45e-9, late_threshold=0.66e-9,
                  r1=24e3, c1=22e-12, c2=0.6e-12, divider_latency=0.5e-9)
    values.update(changes)
    return fitting.Fit(**values)


# ------------------------------------------------------------------------------
# Tuning curves and band choice
# ------------------------------------------------------------------------------

def test_kappa_and_lock_point_of_a_known_curve():
    fit = make_fit()
    for band in (0, 7, 15):
        assert fitting.kappa(fit, band, 0.52) == pytest.approx(KAPPA, rel=1e-6)
    centre = 850e6 * (380 / 850) ** (3 / 15)
    target = centre * math.exp(KAPPA * 0.1)
    assert fitting.lock_point(fit, 3, target) == pytest.approx(0.7, abs=1e-6)
    assert fitting.frequency(fit, 3, 0.7) == pytest.approx(target, rel=1e-9)


def test_lock_point_out_of_reach_raises():
    with pytest.raises(FitError):
        fitting.lock_point(make_fit(), 15, 800e6)
    with pytest.raises(FitError):
        fitting.kappa(make_fit(), 0, 0.9)


def test_choose_band_follows_the_count():
    fit = make_fit()
    for n in (8, 16):
        band = fitting.choose_band(fit, n)
        target = n * 50e6
        at_vmid = [fitting.frequency(fit, b, 0.6) for b in range(16)]
        assert band == min(range(16), key=lambda b: abs(at_vmid[b] - target))
    assert fitting.choose_band(fit, 16) < fitting.choose_band(fit, 8)


def test_band_beyond_the_end_raises():
    rows = [[f * 2 for f in row] for row in table()]
    with pytest.raises(FitError):
        fitting.choose_band(make_fit(band_freq=rows), 8)


@pytest.mark.parametrize("changes", [
    dict(band_freq=table()[:15]),
    dict(band_freq=[row[::-1] for row in table()]),
    dict(vctrl_points=[0.4, 0.45, 0.6, 0.75, 0.85]),
    dict(icp_up=[0.0] * 16),
    dict(offset_charge=[float("nan")] * 16),
    dict(r1=-24e3),
    dict(vmid=1.3),
])
def test_garbled_fit_raises(changes):
    with pytest.raises(FitError):
        make_fit(**changes)


def test_fit_file_round_trip_and_garbled_file(tmp_path):
    path = tmp_path / "fit.json"
    make_fit().save(path)
    assert fitting.Fit.load(path).band_freq == make_fit().band_freq
    path.write_text('{"corner": "tt"')
    with pytest.raises(FitError):
        fitting.Fit.load(path)
    with pytest.raises(FitError):
        fitting.Fit.load(tmp_path / "missing.json")


def partial(code=4, **changes):
    """A fit of one pump code and no late threshold, as bench loop makes."""
    values = dict(icp_up=[0.0] * 16, icp_dn=[0.0] * 16, offset_charge=[0.0] * 16,
                  late_threshold=None, codes=[code])
    values["icp_up"][code], values["icp_dn"][code] = 8e-6, 7e-6
    values["offset_charge"][code] = -0.4e-15
    values.update(changes)
    return make_fit(**values)


def test_partial_fit_round_trip_and_what_it_lacks(tmp_path):
    path = tmp_path / "fit.json"
    partial().save(path)
    loaded = fitting.Fit.load(path)
    assert loaded.codes == [4] and loaded.late_threshold is None
    assert fitting.Fit.load(path).divider_latency == partial().divider_latency
    assert partial(divider_latency=None).divider_latency is None
    loaded.require(code=4)
    with pytest.raises(FitError):
        loaded.require(code=5)
    with pytest.raises(FitError):
        loaded.require(late=True)
    make_fit().require(code=15, late=True)


@pytest.mark.parametrize("changes", [
    dict(offset_charge=[0.0] * 5 + [1e-16] + [0.0] * 10),   # a charge on a code not fitted
    dict(codes=[4, 4]),
    dict(codes=[0]),
    dict(codes=[]),
    dict(codes="4"),
])
def test_garbled_partial_fit_raises(changes):
    with pytest.raises(FitError):
        partial(**changes)


# ------------------------------------------------------------------------------
# Leg code
# ------------------------------------------------------------------------------

def test_tap_counts_of_a_known_curve():
    # band 3 runs 723.6 MHz at vmid, 681.45 and 768.35 MHz at 0.45 and 0.75 V; at N = 14
    # a window counts 62.30 and 70.25 edges
    assert fitting.tap_voltages(1.2) == pytest.approx((0.45, 0.75))
    assert fitting.tap_counts(make_fit(), 3, 14) == [62, 70]
    assert fitting.tap_voltages(1.14) == pytest.approx((0.4275, 0.7125))


def test_leg_code_follows_the_span():
    # span 8 counts at N = 14: reciprocal 237, code 6.98; kappa 0.3 /V gives 6 counts
    # and code 8.98
    assert fitting.leg_code(make_fit(), 3, 14) == 7
    assert fitting.leg_code(make_fit(band_freq=table(0.3)), 3, 14) == 9
    assert fitting.tap_leg_code([681.45e6, 768.35e6], 3, 14) == 7


def test_in_band_of_a_known_span():
    fit = make_fit()
    assert fitting.in_band(fit, 3, 14, 15)
    assert fitting.in_band(fit, 3, 14, 14)
    assert not fitting.in_band(fit, 3, 14, 13)


def test_leg_code_needs_the_band_curve():
    flat = table()
    flat[3] = [flat[3][2]] * len(POINTS)
    fit = make_fit(band_freq=flat, bands=[b for b in range(16) if b != 3])
    with pytest.raises(FitError):
        fitting.leg_code(fit, 3, 14)


def test_table_codes_hold_each_calibrated_code():
    fit = make_fit()
    codes = fitting.table_codes(fit)
    assert codes == sorted(set(codes)) and all(1 <= c <= 15 for c in codes)
    for n in fitting.RATIOS:
        assert fitting.leg_code(fit, fitting.choose_band(fit, n), n) in codes


# ------------------------------------------------------------------------------
# Pump charge lines
# ------------------------------------------------------------------------------

def test_charge_line_in_both_orders():
    for offsets, charges in (((0.5e-9, 2e-9), (8e-15, 29e-15)), ((2e-9, 0.5e-9), (29e-15, 8e-15))):
        slope, intercept = fitting.charge_line(offsets, charges)
        assert slope == pytest.approx(14e-6, rel=1e-9)
        assert intercept == pytest.approx(1e-15, rel=1e-9)


def test_charge_line_is_the_least_squares_line():
    offsets = (-0.4e-9, -0.2e-9, 0.2e-9, 0.4e-9)
    charges = (-4.9e-15, -2.1e-15, 2.9e-15, 5.1e-15)
    slope, intercept = fitting.charge_line(offsets, charges)
    assert slope == pytest.approx(12.5e-6, rel=1e-9)
    assert intercept == pytest.approx(0.25e-15, rel=1e-9)
    assert fitting.charge_line(offsets[::-1], charges[::-1]) == pytest.approx((slope, intercept))


@pytest.mark.parametrize("offsets, charges", [
    ((1e-9, 1e-9), (1e-15, 2e-15)),
    ((1e-9,), (1e-15,)),
    ((1e-9, 2e-9, 2e-9), (1e-15, 2e-15, 3e-15)),
    ((1e-9, 2e-9, 3e-9), (1e-15, 2e-15)),
    ((1e-9, float("nan")), (1e-15, 2e-15)),
])
def test_garbled_charge_line_raises(offsets, charges):
    with pytest.raises(FitError):
        fitting.charge_line(offsets, charges)


def steady_pair(icp, zero, width=50e-12):
    """Steady points of a pump whose charge is a line through zero offset, one either
    side of zero, and a point far out that lies off the line."""
    return [(width, zero + icp * width), (-width, zero - icp * width),
            (400e-12, zero + 0.5 * icp * 400e-12)]


def test_pump_fit_of_a_known_line_in_both_orders():
    for cycles in (steady_pair(11e-6, 0.3e-15), steady_pair(11e-6, 0.3e-15)[::-1]):
        icp_up, icp_dn, offset, zero = fitting.pump_fit(cycles, 0.45e-9)
        assert icp_up == pytest.approx(11e-6, rel=1e-9)
        assert icp_dn == pytest.approx(11e-6, rel=1e-9)
        assert zero == pytest.approx(0.3e-15, rel=1e-6)
        assert offset == pytest.approx(0.3e-15, rel=1e-6)


def test_pump_fit_splits_icp_by_the_table_balance():
    # 2 % more UP than DN: the intercept keeps the measured charge, and the offset
    # charge is what the model's unequal currents over the reset pulse don't make
    icp_up, icp_dn, offset, zero = fitting.pump_fit(steady_pair(10e-6, -0.5e-15), 0.5e-9, 0.02)
    assert icp_up == pytest.approx(10.2e-6, rel=1e-9)
    assert icp_dn == pytest.approx(9.8e-6, rel=1e-9)
    assert zero == pytest.approx(-0.5e-15, rel=1e-6)
    assert offset == pytest.approx(-0.5e-15 - 0.4e-6 * 0.5e-9, rel=1e-6)
    swapped = fitting.pump_fit(steady_pair(10e-6, -0.5e-15), 0.5e-9, -0.02)
    assert swapped[0] == pytest.approx(9.8e-6) and swapped[1] == pytest.approx(10.2e-6)


@pytest.mark.parametrize("cycles, balance", [
    (steady_pair(10e-6, 0.0)[::2], 0.0),                         # early point missing
    (steady_pair(10e-6, 0.0)[1:], 0.0),                          # late point missing
    (steady_pair(10e-6, 0.0) * 2, 0.0),                          # two at one offset
    ([(x, -q) for x, q in steady_pair(10e-6, 0.0)], 0.0),        # charge of the wrong sign
    (steady_pair(10e-6, 0.0), float("nan")),
    (steady_pair(10e-6, 0.0), 0.7),
])
def test_garbled_pump_fit_raises(cycles, balance):
    with pytest.raises(FitError):
        fitting.pump_fit(cycles, 0.45e-9, balance)


def charge_record(late_amps=12e-6, early_amps=10e-6, zero=1e-15, settle_error=2e-15):
    """A charge run whose steady charge is zero + Iup x t late and zero + Idn x t early,
    with an error that the left-out cycles of each run carry, and dummy peaks of
    -0.1 mV a ps."""
    offsets = fitting.charge_offsets()
    runs = fitting.charge_runs(offsets)
    kept = {k for _, indices in runs for k in indices}
    rows, peaks = [], []
    for index, wanted in enumerate(offsets):
        x = wanted * 1e-12
        q = zero + (late_amps if x > 0 else early_amps) * x
        rows.append((x, q if index in kept else q + settle_error))
        peaks.append(-1e-4 * wanted)
    return rows, offsets, peaks


def test_charge_offsets_step_from_the_longest_up_to_the_longest_dn_pulse():
    offsets = fitting.charge_offsets((50, 500, 200), first=4, settle=2, read=1, hold=1)
    assert offsets == [0] + [500] * 5 + [200] * 3 + [50] * 3 + [0] * 3 + [-50] * 3 \
        + [-200] * 3 + [-500] * 3
    for widths in ((), (50, 50), (0, 50), (-50, 100)):
        with pytest.raises(FitError):
            fitting.charge_offsets(widths)
    with pytest.raises(FitError):
        fitting.charge_offsets(read=0)


def test_width_charges_leave_out_the_settling_cycles():
    rows, offsets, peaks = charge_record()
    table = fitting.width_charges(rows, offsets, peaks)
    widths = sorted(fitting.PUMP_WIDTHS)
    assert [row[0] for row in table] == widths[::-1] + [0] + [-w for w in widths]
    for wanted, x, q, peak in table:
        amps = 12e-6 if wanted > 0 else 10e-6
        assert x == pytest.approx(wanted * 1e-12, abs=1e-18)
        assert q == pytest.approx(1e-15 + amps * x, abs=1e-21)
        assert peak == pytest.approx(-1e-4 * wanted)
    # with none left out, the settling error reaches the means
    loose = fitting.width_charges(rows, offsets, peaks, first=0, settle=0)
    assert loose[0][2] > table[0][2] + 0.5e-15


def test_garbled_charge_record_raises():
    rows, offsets, peaks = charge_record()
    with pytest.raises(FitError):
        fitting.width_charges(rows[:-1], offsets, peaks)
    with pytest.raises(FitError):
        fitting.width_charges(rows, offsets, peaks[:-1])
    with pytest.raises(FitError):
        fitting.width_charges([(x + 50e-12, q) for x, q in rows], offsets, peaks)
    with pytest.raises(FitError):
        fitting.width_charges(rows[:9] + [(rows[9][0], float("nan"))] + rows[10:], offsets)
    with pytest.raises(FitError):
        fitting.width_charges(rows, offsets, peaks, settle=fitting.PUMP_SETTLE
                              + fitting.PUMP_READ)
    with pytest.raises(FitError):
        fitting.charge_runs([0, 100, 100, 0, 0, 100, 100], first=1, settle=1)


def test_charge_slopes_of_a_known_pump_on_either_side():
    rows, offsets, peaks = charge_record(late_amps=12e-6, early_amps=10e-6)
    slopes = fitting.charge_slopes(fitting.width_charges(rows, offsets, peaks))
    # the line through -50, 0 and +50 ps, and the mean of 12 and 10 uA far out
    assert slopes["near"] == pytest.approx(11e-6, rel=1e-6)
    assert slopes["far"] == pytest.approx(11e-6, rel=1e-6)
    assert slopes["zero"] == pytest.approx(1e-15, rel=1e-6)
    twice = fitting.charge_slopes(fitting.width_charges(
        *charge_record(late_amps=24e-6, early_amps=20e-6, zero=-3e-15)))
    assert twice["near"] == pytest.approx(22e-6, rel=1e-6)
    assert twice["zero"] == pytest.approx(-3e-15, rel=1e-6)


def test_near_and_far_slopes_keep_apart():
    rows, offsets, peaks = charge_record()
    table = fitting.width_charges(rows, offsets, peaks)
    # a step of 2 fC across zero steepens the line near zero alone
    stepped = [(w, x, q + (1e-15 if w > 0 else -1e-15 if w < 0 else 0.0), p)
               for w, x, q, p in table]
    slopes = fitting.charge_slopes(stepped)
    assert slopes["near"] == pytest.approx(11e-6 + 2e-15 / 100e-12, rel=1e-6)
    assert slopes["far"] == pytest.approx(11e-6, rel=1e-6)
    # a bend far out moves the far slope alone
    bent = [(w, x, q + (1e-15 if abs(w) == max(fitting.PUMP_WIDTHS) else 0.0) * np.sign(w), p)
            for w, x, q, p in table]
    slopes = fitting.charge_slopes(bent)
    assert slopes["near"] == pytest.approx(11e-6, rel=1e-6)
    inner, outer = sorted(fitting.PUMP_WIDTHS)[-2:]
    assert slopes["far"] == pytest.approx(11e-6 + 1e-15 / ((outer - inner) * 1e-12), rel=1e-6)


def test_garbled_charge_slopes_raise():
    rows, offsets, peaks = charge_record()
    table = fitting.width_charges(rows, offsets, peaks)
    with pytest.raises(FitError):
        fitting.charge_slopes([row for row in table if row[0] != 0])
    with pytest.raises(FitError):
        fitting.charge_slopes([row for row in table if row[0] != -fitting.NEAR_LOCK])
    with pytest.raises(FitError):
        fitting.charge_slopes([row for row in table if row[0] != -max(fitting.PUMP_WIDTHS)])
    # a pump whose charge falls with the offset
    with pytest.raises(FitError):
        fitting.charge_slopes([(w, x, -q, p) for w, x, q, p in table])


def test_delivered_shares_of_each_side():
    rows, offsets, peaks = charge_record(late_amps=12e-6, early_amps=10e-6)
    table = fitting.width_charges(rows, offsets, peaks)
    shares = fitting.delivered_shares(table, 10e-6, 10e-6)
    for width in fitting.PUMP_WIDTHS:
        assert shares[width] == pytest.approx(1.2, rel=1e-6)
        assert shares[-width] == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(FitError):
        fitting.delivered_shares(table, 0.0, 10e-6)
    with pytest.raises(FitError):
        fitting.delivered_shares([row for row in table if row[0] != 0], 10e-6, 10e-6)


def test_cycle_peaks_keep_the_sign_of_the_largest_excursion():
    period = 20e-9
    t = np.linspace(0, 100e-9, 10001)
    edges = np.array([10e-9, 30e-9, 50e-9, 70e-9])
    wave = np.zeros_like(t)
    wave[(t > 31e-9) & (t < 32e-9)] = -0.06
    wave[(t > 33e-9) & (t < 34e-9)] = 0.02
    wave[(t > 51e-9) & (t < 52e-9)] = 0.05
    wave[(t > 53e-9) & (t < 54e-9)] = -0.01
    peaks = fitting.cycle_peaks(t, wave, edges, period)
    assert peaks == pytest.approx([0.0, -0.06, 0.05, 0.0])
    with pytest.raises(FitError):
        fitting.cycle_peaks(t, wave[:-1], edges, period)
    with pytest.raises(FitError):
        fitting.cycle_peaks(t, np.where(t > 40e-9, np.nan, wave), edges, period)


# ------------------------------------------------------------------------------
# Pump current table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vdd", [1.14, 1.2, 1.26])
def test_pump_points_span_the_window_towards_the_rails(vdd):
    points = fitting.pump_points(vdd, vdd / 2)
    assert len(points) == fitting.PUMP_POINTS
    assert np.all(np.diff(points) > 0)
    assert points[0] == pytest.approx(0.05) and points[-1] == pytest.approx(vdd - 0.05)
    for level in (0.35, vdd / 2 - 0.15, vdd / 2, vdd / 2 + 0.15, 0.85):
        assert min(abs(p - level) for p in points) < 1e-4


def test_current_table_of_a_known_sweep():
    volts = np.arange(0, 1.2001, 0.01)
    amps = 10e-6 * np.minimum(1, (1.2 - volts) / 0.3)
    table = fitting.current_table(volts, amps, [0.05, 0.6, 1.05, 1.15])
    assert table == pytest.approx([10e-6, 10e-6, 5e-6, 10e-6 / 6], rel=1e-6)


@pytest.mark.parametrize("volts, amps", [
    (np.arange(0.2, 1.0, 0.01), np.ones(80)),                 # misses the rails
    (np.arange(0, 1.2, 0.01), np.ones(119)),                  # unequal lengths
    (np.arange(0, 1.2, 0.01)[::-1], np.ones(120)),            # falling
    (np.arange(0, 1.2, 0.01), np.full(120, np.nan)),
])
def test_current_table_of_a_garbled_sweep_raises(volts, amps):
    with pytest.raises(FitError):
        fitting.current_table(volts, amps, [0.05, 0.6, 1.15])


def test_balance_of_a_known_table():
    points = [0.05, 0.6, 1.15]
    assert fitting.balance_at(points, [10e-6] * 3, [9.6e-6] * 3, 0.6) == pytest.approx(0.4 / 19.6)
    assert fitting.balance_at(points, [9.6e-6] * 3, [10e-6] * 3, 0.6) == pytest.approx(-0.4 / 19.6)
    with pytest.raises(FitError):
        fitting.balance_at(points, [10e-6, 10e-6, 0], [0, 10e-6, 10e-6], 0.05)


def tables(**changes):
    points = fitting.pump_points(1.2, 0.6)
    up = [[0.0] * 11] + [[2e-6 * c * min(1, (1.2 - v) / 0.3) for v in points] for c in range(1, 16)]
    dn = [[0.0] * 11] + [[2e-6 * c * min(1, v / 0.3) for v in points] for c in range(1, 16)]
    values = dict(pump_points=points, pump_up_table=up, pump_dn_table=dn,
                  pump_vctrl=[0.0] + [0.6] * 15)
    values.update(changes)
    return values


def test_fit_with_a_current_table_round_trip(tmp_path):
    path = tmp_path / "fit.json"
    make_fit(**tables()).save(path)
    assert fitting.Fit.load(path).pump_up_table == tables()["pump_up_table"]


@pytest.mark.parametrize("changes", [
    dict(pump_points=[0.05, 0.6, 1.15]),
    dict(pump_points=fitting.pump_points(1.2, 0.6)[::-1]),
    dict(pump_up_table=[[1e-6] * 11] * 16),                   # a current at code 0
    dict(pump_dn_table=[[0.0] * 11] * 16),                    # no current at any lock point
    dict(pump_vctrl=[0.0] + [0.9] * 15),                      # fitted outside the window
    dict(pump_vctrl=[0.6] * 16),
])
def test_garbled_current_table_raises(changes):
    with pytest.raises(FitError):
        make_fit(**tables(**changes))


def test_code_lock_points_average_the_ratios_that_take_each_code(monkeypatch):
    fit = make_fit()
    monkeypatch.setattr(fitting, "leg_code", lambda fit, band, n: 4 if n in (12, 16) else 7)
    lock = fitting.code_lock_points(fit, [4, 7, 9])
    expected = np.mean([fitting.lock_point(fit, fitting.choose_band(fit, n), n * 50e6)
                        for n in (12, 16)])
    assert lock[4] == pytest.approx(expected, abs=1e-9)
    assert lock[9] == 0.6


# ------------------------------------------------------------------------------
# Cycle charges and divider latency
# ------------------------------------------------------------------------------

def test_cycle_charges_of_known_pulses():
    period = fitting.PUMP_PERIOD
    t = np.arange(0, 6 * period, 5e-12)
    ref = 5e-9 + period * np.arange(5)
    offsets = np.array([0.0, 0.5e-9, 2e-9, -0.5e-9, -2e-9])
    fb = ref + offsets
    current = np.zeros_like(t)
    for edge, offset in zip(ref, offsets):
        start, stop = min(edge, edge + offset), max(edge, edge + offset)
        current[(t >= start) & (t < stop)] = 14e-6 * np.sign(offset)
    rows = fitting.cycle_charges(t, current, ref, fb, period)
    assert [x for x, _ in rows] == pytest.approx(offsets.tolist(), abs=1e-15)
    assert [q for _, q in rows] == pytest.approx((14e-6 * offsets).tolist(), abs=0.1e-15)


def test_cycle_charges_without_feedback_raises():
    t = np.arange(0, 30e-9, 10e-12)
    with pytest.raises(FitError):
        fitting.cycle_charges(t, np.zeros_like(t), [5e-9, 15e-9], [5e-9], 10e-9)


def square(t, edges, high):
    v = np.zeros_like(t)
    for edge in edges:
        v[(t >= edge) & (t < edge + high)] = 1.2
    return v


def divider_record(ratio, release=3e-9, latency=1.85e-9):
    """Ring at 800 MHz, rst falling at release, fb rising latency later and every ratio
    ring edges after that."""
    ring_period = 1.25e-9
    t = np.arange(0, 100e-9, 2e-12)
    ring_edges = 0.2e-9 + ring_period * np.arange(80)
    fb_first = release + latency
    later = ring_edges[ring_edges > fb_first - 0.3e-9][::ratio][1:] + 0.3e-9
    fb_edges = np.concatenate(([fb_first], later))
    reset = np.where(t < release, 1.2, 0.0)
    return (t, reset, square(t, ring_edges, ring_period / 2),
            square(t, fb_edges, ratio * ring_period / 2))


def test_divider_latency_of_a_known_delay():
    t, reset, ring, fb = divider_record(16)
    assert fitting.divider_latency(t, reset, ring, fb, 0.6, 16) == pytest.approx(1.85e-9, abs=5e-12)


def test_divider_latency_with_a_wrong_count_or_no_release_raises():
    t, reset, ring, fb = divider_record(15)
    with pytest.raises(FitError):
        fitting.divider_latency(t, reset, ring, fb, 0.6, 16)
    t, reset, ring, fb = divider_record(16)
    with pytest.raises(FitError):
        fitting.divider_latency(t, np.zeros_like(t), ring, fb, 0.6, 16)
    with pytest.raises(FitError):
        fitting.divider_latency(t, reset, ring, np.zeros_like(t), 0.6, 16)


# ------------------------------------------------------------------------------
# Ring table
# ------------------------------------------------------------------------------

def ring_wave(freq, stop, step=2e-12):
    t = np.arange(0, stop, step)
    return t, np.where((t * freq) % 1 < 0.5, 1.2, 0.0)


def test_ring_frequency_and_power_of_known_windows():
    t, ring = ring_wave(800e6, 40e-9)
    # the ring draws 2 mA in the first window and 1 mA in the second
    current = np.where(t < 20e-9, -2e-3, -1e-3)
    windows = [(2e-9, 18e-9), (22e-9, 38e-9)]
    assert fitting.ring_frequencies(t, ring, 0.6, windows) == pytest.approx([800e6] * 2, rel=1e-3)
    power = fitting.ring_power(t, current, ring, 0.6, 1.2, windows)
    assert power == pytest.approx([2.4e-3, 1.2e-3], rel=1e-6)
    assert fitting.ring_power(t, current, ring, 0.6, 1.2, windows[::-1]) == power[::-1]


def test_ring_power_of_garbled_current_or_too_few_edges_raises():
    t, ring = ring_wave(800e6, 40e-9)
    with pytest.raises(FitError):
        fitting.ring_power(t, np.full_like(t, np.nan), ring, 0.6, 1.2, [(2e-9, 18e-9)])
    with pytest.raises(FitError):
        fitting.ring_power(t, -np.ones_like(t), ring, 0.6, 1.2, [(2e-9, 3e-9)])
    with pytest.raises(FitError):
        fitting.ring_power(t[:-5], -np.ones_like(t), ring, 0.6, 1.2, [(2e-9, 18e-9)])


def one_band(band=3, bands=None, **changes):
    """A fit with one measured curve and every other band at vmid, as bench loop makes."""
    rows = table()
    vmid = POINTS.index(0.6)
    rows = [row if b == band else [row[vmid]] * len(POINTS) for b, row in enumerate(rows)]
    return make_fit(band_freq=rows, bands=[band] if bands is None else bands, **changes)


def test_one_band_fit_counts_every_band_but_curves_only_its_own():
    fit = one_band()
    assert fitting.counts(fit, 16) == pytest.approx(fitting.counts(make_fit(), 16), rel=1e-12)
    assert fitting.frequency(fit, 3, 0.7) == pytest.approx(fitting.frequency(make_fit(), 3, 0.7))
    for call in (lambda: fitting.frequency(fit, 5, 0.6), lambda: fitting.kappa(fit, 5, 0.6),
                 lambda: fitting.lock_point(fit, 5, 600e6)):
        with pytest.raises(FitError):
            call()


@pytest.mark.parametrize("changes", [
    dict(bands=[3, 3]),
    dict(bands=[16]),
    dict(bands=[]),
])
def test_garbled_one_band_fit_raises(changes):
    with pytest.raises(FitError):
        one_band(**changes)


def test_unmeasured_band_must_be_flat():
    rows = table()
    with pytest.raises(FitError):
        make_fit(band_freq=rows, bands=[3])


# ------------------------------------------------------------------------------
# Whole fit on stand-in measurements
# ------------------------------------------------------------------------------

def stand_in_blocks(monkeypatch):
    """Block measurements replaced by the known curves and a known pump, with the lock
    point each pump run was given."""
    given = {}
    rows = dict(enumerate(table()))

    def ring(setup, workdir, bands, points):
        return {b: [rows[b][POINTS.index(round(v, 4))] for v in points] for b in bands}

    def pump(setup, workdir, codes, lock=None, log=None):
        given.update(lock)
        return {c: steady_pair(2e-6 * c, 0.1e-15 * c) for c in codes}, 0.45e-9

    def currents(setup, workdir, codes, points):
        up = [2e-6 * min(1, (1.2 - v) / 0.3) for v in points]
        return {c: ([c * i for i in up], [c * 2e-6 * min(1, v / 0.3) for v in points])
                for c in codes}

    monkeypatch.setattr(fitting, "_ring", ring)
    monkeypatch.setattr(fitting, "_pump", pump)
    monkeypatch.setattr(fitting, "_pump_currents", currents)
    monkeypatch.setattr(fitting, "_threshold", lambda setup, workdir: 0.66e-9)
    monkeypatch.setattr(fitting, "_node", lambda setup, workdir, points, log=None: dict(
        r1=24e3, c1=22e-12, c2=0.6e-12, filter_c2=0.3e-12))
    monkeypatch.setattr(fitting, "_divider", lambda setup, workdir, frequency=None: 2.2e-9)
    return given


class StandInSetup:
    corner = "tt"
    vdd = 1.2

    def __init__(self, workdir):
        self.workdir = workdir


def test_fit_of_one_ratio_runs_the_pump_at_its_lock_point(monkeypatch, tmp_path):
    given = stand_in_blocks(monkeypatch)
    monkeypatch.setattr(fitting, "leg_code", lambda fit, band, n: 5)
    result = fitting.measure(StandInSetup(tmp_path), lambda text: None, ratio=16, late=False,
                             divider=False)
    band = fitting.choose_band(make_fit(), 16)
    assert result.bands == [band] and result.codes == [5]
    assert given[5] == pytest.approx(fitting.lock_point(make_fit(), band, 800e6), abs=1e-6)
    assert result.pump_vctrl[5] == given[5]
    assert result.icp_up[5] == pytest.approx(10e-6, rel=1e-6)
    assert result.offset_charge[5] == pytest.approx(0.5e-15, rel=1e-6)
    assert result.pump_up_table[5][-1] == pytest.approx(10e-6 / 6, rel=1e-6)


def test_fit_of_every_code_takes_each_code_to_its_own_lock_point(monkeypatch, tmp_path):
    given = stand_in_blocks(monkeypatch)
    monkeypatch.setattr(fitting, "leg_code", lambda fit, band, n: 4 if n == 16 else 9)
    result = fitting.measure(StandInSetup(tmp_path), lambda text: None, codes=[4, 9, 12])
    assert result.codes == [4, 9, 12]
    band = fitting.choose_band(make_fit(), 16)
    assert given[4] == pytest.approx(fitting.lock_point(make_fit(), band, 800e6), abs=1e-6)
    assert given[12] == 0.6
    assert result.late_threshold == 0.66e-9 and result.divider_latency == 2.2e-9


class RailSetup(StandInSetup):
    def preamble(self):
        return "* models"


@pytest.mark.parametrize("frequency", [1.0e9, 0.8e9])
def test_divider_run_lasts_two_periods_of_the_measured_band(frequency):
    deck = fitting.divider_deck(RailSetup(None), "divider.dat", frequency)
    stop = float([line for line in deck.splitlines() if line.startswith("tran")][0].split()[2])
    expected = fitting.RELEASE + (fitting.FB_PERIODS + 0.3) * 16 / (fitting.DIVIDER_LOAD
                                                                     * frequency)
    assert stop == pytest.approx(expected, rel=1e-3)
    slowest = fitting.divider_deck(RailSetup(None), "divider.dat")
    assert float([line for line in slowest.splitlines()
                  if line.startswith("tran")][0].split()[2]) > stop


def test_coarse_late_offsets_lie_either_side_of_the_threshold():
    grid = list(range(-2000, 2001, 100)) + [-50, -5, 5, 50]
    offsets = fitting.coarse_late_offsets(grid)
    assert min(offsets) == -1200 and max(offsets) == 1200
    assert all(400 <= abs(x) <= 1200 for x in offsets)
    assert 400 in offsets and -400 in offsets and len(offsets) == 18
    with pytest.raises(FitError):
        fitting.coarse_late_offsets([x for x in grid if x > 0])


# ------------------------------------------------------------------------------
# Late threshold search
# ------------------------------------------------------------------------------

def late_rows(offsets, up_threshold, dn_threshold, jitter=0.0):
    """Cycles of an ideal detector: a late bit set from its threshold (ps) on, and each
    measured offset read jitter ps off its programmed one, alternately high and low."""
    rows = []
    for k, offset in enumerate(offsets):
        measured = offset + (jitter if k % 2 else -jitter)
        rows.append((measured * 1e-12, 0.5e-9, 0.5e-9,
                     float(offset >= up_threshold), float(-offset >= dn_threshold)))
    return np.array(rows, dtype=float)


def stand_in_sweeps(monkeypatch, up, dn, coarse_shift=0.0, jitter=1.3):
    """late_table replaced by the ideal detector; the coarse sweep at the loose
    tolerance sees both thresholds coarse_shift ps lower. Returns the sweeps made."""
    sweeps = []

    def table(setup, workdir, name, offsets, reltol="1e-4"):
        sweeps.append((name, list(offsets), reltol))
        shift = coarse_shift if name == "coarse" else 0.0
        return late_rows(offsets, up - shift, dn - shift, jitter)

    monkeypatch.setattr(fitting, "late_table", table)
    return sweeps


@pytest.mark.parametrize("up, dn, expected", [(683, 655, 660), (655, 683, 660),
                                              (904, 961, 910), (961, 904, 910)])
def test_late_threshold_is_the_smaller_side_on_the_whole_fine_grid(monkeypatch, tmp_path,
                                                                  up, dn, expected):
    sweeps = stand_in_sweeps(monkeypatch, up, dn)
    value = fitting._threshold(StandInSetup(tmp_path), tmp_path)
    assert value == pytest.approx(expected * 1e-12, abs=2e-12)
    assert [(name, reltol) for name, _, reltol in sweeps] == [("coarse", "1e-3"),
                                                               ("fine", "1e-4")]
    fine = sweeps[1][1]
    assert all(x % 10 == 0 for x in fine)
    assert max(fine) >= max(up, dn) and min(fine) <= -min(up, dn)


def test_late_threshold_read_low_by_the_coarse_sweep_widens_the_fine_window(monkeypatch,
                                                                           tmp_path):
    sweeps = stand_in_sweeps(monkeypatch, 739, 700, coarse_shift=40)
    value = fitting._threshold(StandInSetup(tmp_path), tmp_path)
    assert value == pytest.approx(700e-12, abs=2e-12)
    assert [name for name, _, _ in sweeps] == ["coarse", "fine", "fine_2"]
    assert min(sweeps[2][1]) > max(sweeps[1][1]) and len(sweeps[2][1]) == 10


def test_late_threshold_read_high_by_the_coarse_sweep_widens_downwards(monkeypatch, tmp_path):
    sweeps = stand_in_sweeps(monkeypatch, 690, 850, coarse_shift=-40)
    value = fitting._threshold(StandInSetup(tmp_path), tmp_path)
    assert value == pytest.approx(690e-12, abs=2e-12)
    assert [name for name, _, _ in sweeps] == ["coarse", "fine", "fine_2"]
    assert sweeps[2][1] == list(range(600, 700, 10))


def test_late_threshold_that_no_fine_sweep_brackets_fails(monkeypatch, tmp_path):
    stand_in_sweeps(monkeypatch, 700, 700, coarse_shift=500)
    with pytest.raises(FitError):
        fitting._threshold(StandInSetup(tmp_path), tmp_path)


def test_late_threshold_beyond_the_coarse_grid_fails(monkeypatch, tmp_path):
    stand_in_sweeps(monkeypatch, 1250, 700)
    with pytest.raises(ValueError):
        fitting._threshold(StandInSetup(tmp_path), tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_late_misses_name_the_side_a_window_falls_short(order):
    offsets = [-720, -700, -680, 680, 700, 720][::order]
    assert fitting.late_misses(late_rows(offsets, 700, 700), 3, +1) is None
    assert fitting.late_misses(late_rows(offsets, 700, 700), 4, -1) is None
    assert fitting.late_misses(late_rows(offsets, 730, 650), 3, +1) == "high"
    assert fitting.late_misses(late_rows(offsets, 730, 650), 4, -1) == "low"
    assert fitting.late_misses(late_rows(offsets, 650, 730), 3, +1) == "low"
    assert fitting.late_misses(late_rows(offsets, 650, 730), 4, -1) == "high"
    with pytest.raises(FitError):
        fitting.late_misses(late_rows([680, 700], 700, 700), 4, -1)


def test_divider_run_takes_band_0_at_vmid_from_the_ring(monkeypatch, tmp_path):
    stand_in_blocks(monkeypatch)
    given = []
    monkeypatch.setattr(fitting, "_divider",
                        lambda setup, workdir, frequency=None: given.append(frequency) or 2.2e-9)
    fitting.measure(StandInSetup(tmp_path), lambda text: None, codes=[4])
    assert given == [pytest.approx(table()[0][2], rel=1e-12)]


def test_fit_of_the_walk_ratios_reads_only_the_bands_they_can_choose(monkeypatch, tmp_path):
    stand_in_blocks(monkeypatch)
    read = []
    ring = fitting._ring

    def counted(setup, workdir, bands, points):
        read.append((tuple(bands), len(points)))
        return ring(setup, workdir, bands, points)

    monkeypatch.setattr(fitting, "_ring", counted)
    ratios = range(12, 17)
    result = fitting.measure(StandInSetup(tmp_path), lambda text: None, ratios=ratios)
    chosen = sorted({b for n in ratios for b in fitting.candidate_bands(make_fit(), n)})
    assert result.bands == chosen and len(chosen) < 16
    assert read == [(tuple(range(16)), 1), (tuple(chosen), len(POINTS))]
    assert result.codes == fitting.misread_codes(make_fit(), ratios)
    assert set(fitting.table_codes(make_fit(), ratios)) < set(result.codes)
    for band in set(range(16)) - set(chosen):
        assert result.band_freq[band] == [make_fit().band_freq[band][POINTS.index(0.6)]] * 5
    with pytest.raises(fitting.FitError):
        fitting.measure(StandInSetup(tmp_path), lambda text: None, ratio=16, ratios=ratios)


def test_fit_of_the_ratios_names_the_bands_it_read_whole(monkeypatch, tmp_path):
    stand_in_blocks(monkeypatch)
    said = []
    result = fitting.measure(StandInSetup(tmp_path), said.append, ratios=range(12, 17))
    assert len(result.bands) < 16
    assert f"ring: bands {result.bands} read at every point, the others at vmid only" in said
    said.clear()
    fitting.measure(StandInSetup(tmp_path), said.append, codes=[4])
    assert not any(line.startswith("ring: bands") for line in said)


def test_misread_codes_hold_the_codes_of_a_tap_one_edge_off():
    fit = make_fit()
    codes = fitting.misread_codes(fit, [16])
    band = fitting.choose_band(fit, 16)
    low, high = fitting.tap_counts(fit, band, 16)
    table = fitting._leg_table()
    for pair in ((low - 1, high), (low, high + 1), (low + 1, high - 1)):
        assert table.leg_code(band, *pair, 16, 16) in codes
    assert fitting.table_codes(fit, [16])[0] in codes
    assert codes == sorted(set(codes))


# ------------------------------------------------------------------------------
# vctrl node
# ------------------------------------------------------------------------------

def test_node_points_take_each_codes_extreme_lock_points():
    cases = [dict(code=7, band=3, at=0.62), dict(code=7, band=2, at=0.48),
             dict(code=7, band=3, at=0.55), dict(code=4, band=5, at=0.70)]
    points = fitting.node_points(cases, lambda case: case["at"])
    assert points == [(0.48, 7, 2), (0.62, 7, 3), (0.7, 4, 5)]
    with pytest.raises(FitError):
        fitting.node_points([], lambda case: 0.6)


def test_code_bands_follow_the_band_choice(monkeypatch):
    monkeypatch.setattr(fitting, "choose_band", lambda fit, n: 20 - n)
    monkeypatch.setattr(fitting, "leg_code", lambda fit, band, n: 4 if n < 12 else 9)
    assert fitting.code_bands(None, [4, 6, 9]) == {4: 12, 6: 4, 9: 8}


def node_files(workdir, extras):
    """Node and filter admittance files of a known filter with a capacitor added at
    each point."""
    bench = fitting._bench("loop_filter")
    freq = np.logspace(3, math.log10(30e6), 91)
    alone = bench.filter_admittance(freq, 24e3, 22e-12, 0.3e-12)
    for index, extra in enumerate(extras):
        node = alone + 2j * np.pi * freq * extra
        data = np.column_stack([freq, node.real, freq, node.imag, freq, alone.real,
                                freq, alone.imag])
        np.savetxt(workdir / f"node_{index}.dat", data)


@pytest.mark.parametrize("extras", [(0.2e-12, 0.35e-12), (0.35e-12, 0.2e-12)])
def test_node_takes_the_point_with_the_most_capacitance(monkeypatch, tmp_path, extras):
    monkeypatch.setattr(fitting, "run", lambda deck, name, workdir: node_files(tmp_path, extras))
    said = []
    node = fitting._node(DeckSetup(), tmp_path, [(0.5, 7, 3), (0.7, 7, 3)], said.append)
    assert node["c2"] == pytest.approx(0.65e-12, rel=1e-4)
    assert node["filter_c2"] == pytest.approx(0.3e-12, rel=1e-4)
    assert len(said) == 2


def test_node_fails_when_a_sweep_is_missing(monkeypatch, tmp_path):
    monkeypatch.setattr(fitting, "run", lambda deck, name, workdir: node_files(tmp_path, [0.2e-12]))
    with pytest.raises(Exception, match="not written"):
        fitting._node(DeckSetup(), tmp_path, [(0.5, 7, 3), (0.7, 7, 3)])


class DeckSetup:
    vdd = 1.2

    def preamble(self):
        return "* models"


# ------------------------------------------------------------------------------
# Linear loop fit with charge slopes
# ------------------------------------------------------------------------------

def stand_in_loop(monkeypatch, ratio=1.1):
    """measure_loop's runs replaced: a DC table of 2 uA a unit that falls by 10 % from
    0.35 to 0.85 V, and charge runs whose line is ratio times the DC current at the
    lock point. Returns the codes and lock points the charge runs were given."""
    rows = dict(enumerate(table()))
    given = {}

    def amps(code, v):
        return 2e-6 * code * (1 - 0.2 * (v - 0.35))

    def ring(setup, workdir, bands, points):
        return {b: [rows[b][POINTS.index(round(v, 4))] for v in points] for b in bands}

    def currents(setup, workdir, codes, points):
        return {c: ([amps(c, v) for v in points], [amps(c, v) for v in points]) for c in codes}

    def charges(setup, workdir, codes, lock=None):
        given.update(lock)
        widths = list(dict.fromkeys(fitting.charge_offsets()[fitting.PUMP_HOLD:]))
        tables = {}
        for code in codes:
            slope = ratio * amps(code, lock[code])
            tables[code] = [(w, w * 1e-12, 0.2e-15 + slope * w * 1e-12, 0.0) for w in widths]
        return tables, 0.45e-9

    monkeypatch.setattr(fitting, "_ring", ring)
    monkeypatch.setattr(fitting, "_pump_currents", currents)
    monkeypatch.setattr(fitting, "_charges", charges)
    monkeypatch.setattr(fitting, "_node", lambda setup, workdir, points, log=None: dict(
        r1=24e3, c1=22e-12, c2=0.6e-12, filter_c2=0.3e-12))
    return given, amps


def test_loop_fit_carries_the_charge_slope_of_every_driven_code(monkeypatch, tmp_path):
    given, amps = stand_in_loop(monkeypatch, ratio=1.1)
    said = []
    result = fitting.measure_loop(StandInSetup(tmp_path), said.append)
    driven = {case["code"] for case in fitting.driven_cases(result)}
    assert driven <= set(given)
    for code in range(16):
        if code in given:
            assert result.pump_slope[code] == pytest.approx(1.1 * amps(code, given[code]),
                                                            rel=1e-6)
            assert result.pump_vctrl[code] == given[code]
            # the slope scales the DC table at every vctrl
            assert result.pump_current(code, 0.45) == pytest.approx(1.1 * amps(code, 0.45),
                                                                    rel=1e-6)
        else:
            assert result.pump_slope[code] == 0
    assert any("charge slope" in line and "(1.100)" in line for line in said)
    missing = next(code for code in fitting.CODES if code not in given)
    with pytest.raises(FitError):
        result.pump_current(missing, 0.6)


def test_loop_fit_without_charge_slopes_keeps_the_dc_current(monkeypatch, tmp_path):
    stand_in_loop(monkeypatch)
    result = fitting.measure_loop(StandInSetup(tmp_path), lambda text: None)
    path = tmp_path / "old.json"
    result.save(path)
    data = json.loads(path.read_text())
    del data["pump_slope"], data["pump_vctrl"]
    path.write_text(json.dumps(data))
    old = fitting.LoopFit.load(path)
    assert old.pump_current(7, 0.6) == pytest.approx(2e-6 * 7 * (1 - 0.2 * 0.25), rel=1e-6)


@pytest.mark.parametrize("changes", [
    dict(pump_slope=[0.0] * 15, pump_vctrl=[0.0] * 15),
    dict(pump_slope=[0.0] * 16, pump_vctrl=[0.0] * 15),
    dict(pump_slope=[1e-6] + [0.0] * 15, pump_vctrl=[0.6] + [0.0] * 15),
    dict(pump_slope=[0.0, -1e-6] + [0.0] * 14, pump_vctrl=[0.0, 0.6] + [0.0] * 14),
    dict(pump_slope=[0.0, 1e-6] + [0.0] * 14, pump_vctrl=[0.0, 1.3] + [0.0] * 14),
    dict(pump_slope=[0.0, 1e-6] + [0.0] * 14, pump_vctrl=[0.0, 0.6, 0.6] + [0.0] * 13),
    dict(pump_slope=[0.0, float("nan")] + [0.0] * 14, pump_vctrl=[0.0, 0.6] + [0.0] * 14),
])
def test_garbled_charge_slopes_of_a_loop_fit_raise(monkeypatch, tmp_path, changes):
    stand_in_loop(monkeypatch)
    result = fitting.measure_loop(StandInSetup(tmp_path), lambda text: None)
    values = dataclasses.asdict(result)
    values.update(changes)
    with pytest.raises(FitError):
        fitting.LoopFit(**values)
