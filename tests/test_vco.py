# ==============================================================================
# test_vco.py : ring oscillator bench measurements
# ==============================================================================

import importlib.util
import math
import pathlib

import numpy as np
import pytest

from tabby import fit as fitting
from tabby.measure import MeasureError
from tabby.spice import Setup

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("vco_bench", ROOT / "bench" / "vco.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

POINTS = [0.35, 0.45, 0.6, 0.75, 0.85]


def table(rule):
    return {(band, v): rule(band, v) for band in bench.BANDS for v in POINTS}


# ------------------------------------------------------------------------------
# Bands
# ------------------------------------------------------------------------------

def test_overlap_of_known_bands():
    # every band spans 10 % over the window, and each is 4 % slower than the last
    frequency = table(lambda band, v: 1e9 * 0.96 ** band * (1 + 0.2 * (v - 0.35)))
    expected = (0.96 * 1.1 - 1) * 100
    assert bench.overlap_pct(frequency, POINTS) == pytest.approx(expected)


def test_overlap_takes_the_worst_pair_wherever_it_is():
    for gap_band in (0, 14):
        def rule(band, v):
            step = 0.90 if band > gap_band else 1.0
            return 1e9 * 0.98 ** band * step * (1 + 0.2 * (v - 0.35))
        worst = (0.98 * 0.90 * 1.1 - 1) * 100
        assert bench.overlap_pct(table(rule), POINTS) == pytest.approx(worst)


def test_a_gap_between_bands_is_negative():
    frequency = table(lambda band, v: 1e9 * 0.8 ** band * (1 + 0.2 * (v - 0.35)))
    assert bench.overlap_pct(frequency, POINTS) == pytest.approx((0.8 * 1.1 - 1) * 100)
    assert bench.overlap_pct(frequency, POINTS) < 0


def test_kappa_of_an_exponential_curve():
    frequency = table(lambda band, v: 5e8 * math.exp(0.4 * v))
    values = bench.kappas(frequency, POINTS)
    assert values.size == 16 * 4
    assert values == pytest.approx(np.full(values.size, 0.4))


def test_kappa_range_in_both_orders():
    for high_band in (0, 15):
        frequency = table(lambda band, v: 5e8 * math.exp((0.5 if band == high_band else 0.3) * v))
        values = bench.kappas(frequency, POINTS)
        assert values.min() == pytest.approx(0.3)
        assert values.max() == pytest.approx(0.5)


def test_falling_tuning_curve_gives_negative_kappa():
    frequency = table(lambda band, v: 5e8 * math.exp(-0.4 * v))
    assert bench.kappas(frequency, POINTS).max() == pytest.approx(-0.4)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_a_missing_frequency_fails(value):
    frequency = table(lambda band, v: 5e8)
    frequency[7, 0.6] = value
    with pytest.raises(MeasureError):
        bench.kappas(frequency, POINTS)
    frequency[7, 0.35] = value
    with pytest.raises(MeasureError):
        bench.overlap_pct(frequency, POINTS)


def test_an_absent_point_fails():
    frequency = table(lambda band, v: 5e8)
    del frequency[3, 0.85]
    with pytest.raises(KeyError):
        bench.overlap_pct(frequency, POINTS)


def test_nearest_band_to_the_target_in_both_orders():
    rising = {(band, 0.6): 600e6 + 20e6 * band for band in bench.BANDS}
    falling = {(band, 0.6): 900e6 - 20e6 * band for band in bench.BANDS}
    assert bench.nearest_band(rising, 0.6) == 10
    assert bench.nearest_band(falling, 0.6) == 5


# ------------------------------------------------------------------------------
# Band order
# ------------------------------------------------------------------------------

def vmid_table(values, vmid=0.6):
    return {(band, vmid): value for band, value in zip(bench.BANDS, values)}


def test_falling_bands_are_in_order():
    values = [1e9 * 0.9 ** band for band in bench.BANDS]
    assert bench.unordered_pairs(vmid_table(values), 0.6) == []


def test_a_band_faster_than_the_one_before_is_counted_wherever_it_is():
    for band in (0, 7, 14):
        values = [1e9 * 0.9 ** k for k in bench.BANDS]
        values[band], values[band + 1] = values[band + 1], values[band]
        pairs = bench.unordered_pairs(vmid_table(values), 0.6)
        assert (band, band + 1) in pairs
        assert len(pairs) == 1


def test_a_top_bit_sized_as_the_bit_below_breaks_one_pair():
    # unit capacitance of each code with the bank's top bit at 4 units instead of 8
    units = [(code & 7) + 4 * (code >> 3) for code in bench.BANDS]
    values = [1e9 / (1 + 0.1 * unit) for unit in units]
    assert bench.unordered_pairs(vmid_table(values), 0.6) == [(7, 8)]


def test_equal_and_rising_bands_count_as_errors():
    assert len(bench.unordered_pairs(vmid_table([5e8] * 16), 0.6)) == 15
    rising = [3e8 * 1.05 ** band for band in bench.BANDS]
    assert len(bench.unordered_pairs(vmid_table(rising), 0.6)) == 15


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, None])
def test_band_order_without_a_frequency_fails(value):
    frequency = vmid_table([1e9 * 0.9 ** band for band in bench.BANDS])
    if value is None:
        del frequency[9, 0.6]
    else:
        frequency[9, 0.6] = value
    with pytest.raises(MeasureError):
        bench.unordered_pairs(frequency, 0.6)


def test_band_order_at_another_control_point_fails():
    frequency = vmid_table([1e9 * 0.9 ** band for band in bench.BANDS], vmid=0.57)
    with pytest.raises(MeasureError):
        bench.unordered_pairs(frequency, 0.6)


# ------------------------------------------------------------------------------
# Overlap in the lock window
# ------------------------------------------------------------------------------

SS_POINTS = [0.35, 0.42, 0.57, 0.72, 0.85]
SS_TAPS   = (3 * 1.14 / 8, 5 * 1.14 / 8)


def exponential_table(points, kappa, ratio, gap_band=None, gap=1.0):
    """Bands exp(kappa v) apart by ratio, with an extra step of gap below gap_band."""
    def rule(band, v):
        step = gap if gap_band is not None and band > gap_band else 1.0
        return 1e9 * ratio ** band * step * math.exp(kappa * v)
    return {(band, v): rule(band, v) for band in bench.BANDS for v in points}


def test_lock_overlap_of_known_bands_between_the_points():
    # log f is straight, so the cubic reads it exactly at taps off the points
    frequency = exponential_table(SS_POINTS, 0.8, 0.9)
    expected = (0.9 * math.exp(0.8 * (SS_TAPS[1] - SS_TAPS[0])) - 1) * 100
    worst, _ = bench.lock_overlap(frequency, SS_POINTS, SS_TAPS)
    assert worst == pytest.approx(expected, rel=1e-9)


def test_lock_overlap_on_the_points_matches_the_table():
    frequency = exponential_table(POINTS, 0.8, 0.9)
    worst, _ = bench.lock_overlap(frequency, POINTS, (0.45, 0.75))
    expected = (frequency[1, 0.75] - frequency[0, 0.45]) / frequency[0, 0.45] * 100
    assert worst == pytest.approx(expected, rel=1e-12)
    assert worst < bench.overlap_pct(frequency, POINTS)


def test_lock_overlap_takes_the_worst_pair_wherever_it_is():
    for gap_band in (0, 14):
        frequency = exponential_table(SS_POINTS, 0.8, 0.95, gap_band, 0.85)
        expected = (0.95 * 0.85 * math.exp(0.8 * (SS_TAPS[1] - SS_TAPS[0])) - 1) * 100
        worst, band = bench.lock_overlap(frequency, SS_POINTS, SS_TAPS)
        assert worst == pytest.approx(expected, rel=1e-9)
        assert band == gap_band


def test_lock_overlap_reads_a_gap_as_negative():
    frequency = exponential_table(POINTS, 0.8, 0.7)
    worst, _ = bench.lock_overlap(frequency, POINTS, (0.45, 0.75))
    assert worst == pytest.approx((0.7 * math.exp(0.8 * 0.3) - 1) * 100)
    assert worst < 0


@pytest.mark.parametrize("taps", [(0.75, 0.45), (0.3, 0.75), (0.45, 0.9), (0.6, 0.6)])
def test_lock_overlap_with_taps_off_the_window_fails(taps):
    frequency = exponential_table(POINTS, 0.8, 0.9)
    with pytest.raises(MeasureError):
        bench.lock_overlap(frequency, POINTS, taps)


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, None])
def test_lock_overlap_without_a_frequency_fails(value):
    frequency = exponential_table(POINTS, 0.8, 0.9)
    if value is None:
        del frequency[12, 0.85]
    else:
        frequency[12, 0.85] = value
    with pytest.raises(MeasureError):
        bench.lock_overlap(frequency, POINTS, (0.45, 0.75))


# ------------------------------------------------------------------------------
# Control points
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vdd, points", [
    (1.20, [0.35, 0.45, 0.6, 0.75, 0.85]),
    (1.14, [0.35, 0.42, 0.57, 0.72, 0.85]),
    (1.26, [0.35, 0.48, 0.63, 0.78, 0.85]),
])
def test_control_points_hold_the_window_and_the_lock_edges(vdd, points):
    assert bench.control_points(vdd) == pytest.approx(points)


# ------------------------------------------------------------------------------
# Control voltage for a frequency
# ------------------------------------------------------------------------------

def test_control_for_a_known_exponential_curve():
    frequency = table(lambda band, v: 600e6 * math.exp(0.8 * (v - 0.35)) * 0.95 ** band)
    expected = 0.35 + math.log(800 / 600) / 0.8
    assert bench.control_for(frequency, 0, POINTS) == pytest.approx(expected, abs=1e-9)
    expected = 0.35 + math.log(800 / (600 * 0.95)) / 0.8
    assert bench.control_for(frequency, 1, POINTS) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("rule", [
    lambda band, v: 500e6 * math.exp(0.4 * v),          # never reaches 800 MHz
    lambda band, v: 1e9 * math.exp(-0.4 * v),           # falls with vctrl
    lambda band, v: 0.0,                                # no clock
])
def test_control_for_an_unusable_band_fails(rule):
    with pytest.raises(MeasureError):
        bench.control_for(table(rule), 0, POINTS)


# ------------------------------------------------------------------------------
# Fit ring deck
# ------------------------------------------------------------------------------

def test_fit_ring_deck_is_unchanged_without_extra_points(tmp_path):
    setup = Setup.standalone("tt", tmp_path)
    plain = fitting.ring_deck(setup, [3], [0.45, 0.6], "ring_{band}.dat")
    assert plain == fitting.ring_deck(setup, [3], [0.45, 0.6], "ring_{band}.dat", {})
    assert plain == fitting.ring_deck(setup, [3], [0.45, 0.6], "ring_{band}.dat", {0: [1.2]})
    bound = fitting.period_bound(3)
    assert f"tran {bound / 91:.4g} {10 * bound:.6g} 0" in plain


def test_extra_points_run_after_the_common_ones(tmp_path):
    setup = Setup.standalone("tt", tmp_path)
    text = fitting.ring_deck(setup, [0, 1], [0.45, 0.6], "ring_{band}.dat", {0: [1.2]})
    runs = [line for line in text.splitlines() if line.startswith(("alter @vcontrol", "tran"))]
    bound = fitting.period_bound(0)
    assert runs[0].endswith(f"{10 * bound:.6g} 0.6 {10 * bound + 50e-12:.6g} 1.2 ]")
    assert f" {14 * bound:.6g} 0 " in runs[1]
    assert "1.2" not in runs[2].split("[")[1]
    starts, windows = fitting.ring_windows(0, [0.45, 0.6, 1.2])
    assert np.array(windows) == pytest.approx(np.array([(3, 6), (7, 10), (11, 14)]) * bound)
