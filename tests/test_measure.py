# ==============================================================================
# test_measure.py : edge, period, phase, lock and power measurements
# ==============================================================================

import numpy as np
import pytest

from tabby import measure


def square(freq, stop, delay=0.0, vdd=1.2, points_per_cycle=200):
    t = np.linspace(0, stop, int(stop * freq * points_per_cycle) + 1)
    phase = (t - delay) * freq
    v = np.where((phase % 1.0 < 0.5) & (t >= delay), vdd, 0.0)
    return t, v


def ramp_edges(times, rise, vdd=1.2, stop=None):
    """Trapezoid pulses of known 0 to 100 % rise time starting at given times."""
    stop = stop or times[-1] + 10 * rise
    t = np.linspace(0, stop, 200001)
    v = np.zeros_like(t)
    for start in times:
        v = np.maximum(v, np.clip((t - start) / rise, 0, 1) * vdd * (t < start + 5 * rise)
                       + vdd * ((t >= start + rise) & (t < start + 5 * rise)))
    return t, v


# ------------------------------------------------------------------------------
# Edges and periods
# ------------------------------------------------------------------------------

def test_crossings_rise_and_fall_are_told_apart():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([0.5, 2.5])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([1.5, 3.5])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])


def test_frequency_of_known_square():
    t, v = square(800e6, 40e-9)
    assert measure.frequency(t, v, 0.6) == pytest.approx(800e6, rel=1e-3)
    t, v = square(400e6, 40e-9)
    assert measure.frequency(t, v, 0.6) == pytest.approx(400e6, rel=1e-3)


def test_periods_need_two_edges():
    assert measure.periods([1.0, 3.0, 6.0]) == pytest.approx([2.0, 3.0])
    with pytest.raises(measure.MeasureError):
        measure.periods([1.0])


def test_edge_time_of_a_known_ramp():
    t, v = ramp_edges([1e-9, 3e-9], rise=100e-12)
    times = measure.edge_time(t, v, 0.12, 1.08, "rise")
    assert times == pytest.approx([80e-12, 80e-12], rel=1e-2)


def test_garbled_waveforms_fail():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "sideways")
    with pytest.raises(measure.MeasureError):
        measure.frequency([0.0, 1.0], [0.0, 0.0], 0.5)


# ------------------------------------------------------------------------------
# Phase error
# ------------------------------------------------------------------------------

def test_phase_error_sign_follows_the_lagging_edge():
    ref = np.arange(10) * 20e-9
    _, lag = measure.phase_errors(ref, ref + 2e-9, 20e-9)
    _, ahead = measure.phase_errors(ref, ref - 3e-9, 20e-9)
    assert lag == pytest.approx(np.full(10, 2e-9))
    assert ahead == pytest.approx(np.full(10, -3e-9))


def test_phase_error_pairs_nearest_edge_only():
    ref = np.arange(5) * 20e-9
    fb = np.array([1e-9, 41e-9, 59e-9])
    times, errors = measure.phase_errors(ref, fb, 20e-9)
    assert times == pytest.approx([0.0, 40e-9, 60e-9])
    assert errors == pytest.approx([1e-9, 1e-9, -1e-9])


def test_phase_error_rejects_missing_edges():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([], [1e-9], 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([0.0], [], 20e-9)


# ------------------------------------------------------------------------------
# Lock and static error
# ------------------------------------------------------------------------------

def test_lock_time_is_the_last_entry_into_the_window():
    times = np.arange(60) * 20e-9
    errors = 2e-9 * np.exp(-np.arange(60) / 5.0)
    errors[12] = 300e-12
    first = np.nonzero(np.abs(errors) >= 250e-12)[0][-1] + 1
    assert measure.lock_time(times, errors, 250e-12, 20) == pytest.approx(times[first])
    assert first == 13


def test_lock_time_needs_the_full_hold():
    times = np.arange(30) * 20e-9
    errors = np.where(np.arange(30) < 15, 1e-9, 10e-12)
    assert measure.lock_time(times, errors, 250e-12, 20) is None
    assert measure.lock_time(times, errors, 250e-12, 10) == pytest.approx(times[15])


def test_lock_time_of_a_late_excursion_moves_later():
    times = np.arange(80) * 20e-9
    early = np.where(np.arange(80) < 10, 1e-9, 0.0)
    late = early.copy()
    late[40] = -400e-12
    assert measure.lock_time(times, early, 250e-12, 20) < measure.lock_time(times, late, 250e-12, 20)


def test_static_phase_error_is_the_settled_mean_magnitude():
    errors = np.concatenate([np.full(10, 1e-9), np.full(20, -60e-12)])
    assert measure.static_phase_error(errors, 20, 5e-12) == pytest.approx(60e-12)
    errors = np.concatenate([np.full(10, -1e-9), np.full(20, 30e-12)])
    assert measure.static_phase_error(errors, 20, 5e-12) == pytest.approx(30e-12)
    with pytest.raises(measure.MeasureError):
        measure.static_phase_error(errors, 40, 5e-12)


def test_static_phase_error_refuses_a_drifting_tail():
    rising = np.linspace(50e-12, 80e-12, 20)
    with pytest.raises(measure.MeasureError):
        measure.static_phase_error(rising, 20, 5e-12)
    with pytest.raises(measure.MeasureError):
        measure.static_phase_error(rising[::-1], 20, 5e-12)
    assert measure.static_phase_error(rising, 20, 20e-12) == pytest.approx(65e-12)


def test_lock_time_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.lock_time([], [], 250e-12, 20)
    with pytest.raises(measure.MeasureError):
        measure.lock_time([0.0, 1.0], [0.0], 250e-12, 20)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_average_power_of_a_known_current():
    t = np.linspace(0, 100e-9, 10001)
    current = np.where((t % 20e-9) < 5e-9, 4e-3, 0.0)
    assert measure.average_power(t, current, 1.2, 0, 100e-9) == pytest.approx(1.2e-3, rel=1e-2)
    assert measure.average_power(t, 2 * current, 1.2, 0, 100e-9) == pytest.approx(2.4e-3, rel=1e-2)


def test_average_power_window_must_lie_inside():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, np.ones(11), 1.2, 5e-9, 20e-9)


# ------------------------------------------------------------------------------
# Charge balance
# ------------------------------------------------------------------------------

def test_charge_of_known_pulses():
    t = np.linspace(0, 100e-9, 100001)
    current = np.where((t % 20e-9) < 1e-9, 14e-6, 0.0)
    assert measure.charge(t, current, 0, 100e-9) == pytest.approx(5 * 14e-15, rel=1e-3)
    assert measure.charge(t, -current, 0, 100e-9) == pytest.approx(-5 * 14e-15, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.charge(t, current, 50e-9, 200e-9)


def test_zero_crossing_both_orders_and_signs():
    assert measure.zero_crossing(0.0, -1.0, 100.0, 3.0) == pytest.approx(25.0)
    assert measure.zero_crossing(100.0, 3.0, 0.0, -1.0) == pytest.approx(25.0)
    assert measure.zero_crossing(0.0, 1.0, 100.0, -3.0) == pytest.approx(25.0)
    assert measure.zero_crossing(0.0, 2.0, 10.0, 1.0) == pytest.approx(20.0)
    with pytest.raises(measure.MeasureError):
        measure.zero_crossing(0.0, 1.0, 10.0, 1.0)


# ------------------------------------------------------------------------------
# Settled error by slope
# ------------------------------------------------------------------------------

def test_settled_phase_error_keeps_the_sign():
    errors = np.concatenate([np.full(10, 1e-9), np.full(20, -60e-12)])
    assert measure.settled_phase_error(errors, 20, 0.1e-12) == pytest.approx(-60e-12)
    errors = np.concatenate([np.full(10, -1e-9), np.full(20, 30e-12)])
    assert measure.settled_phase_error(errors, 20, 0.1e-12) == pytest.approx(30e-12)


def test_settled_phase_error_judges_the_fitted_slope():
    # 0.35 ps a cycle passed the old halves test at 5 ps, and must fail here
    creeping = 80e-12 - 0.35e-12 * np.arange(20)
    with pytest.raises(measure.MeasureError):
        measure.settled_phase_error(creeping, 20, 0.1e-12)
    with pytest.raises(measure.MeasureError):
        measure.settled_phase_error(creeping[::-1], 20, 0.1e-12)
    slow = 80e-12 + 0.05e-12 * np.arange(20)
    assert measure.settled_phase_error(slow, 20, 0.1e-12) == pytest.approx(80.475e-12)
    assert measure.settled_phase_error(slow[::-1], 20, 0.1e-12) == pytest.approx(80.475e-12)


def test_settled_phase_error_looks_at_the_last_cycles_only():
    errors = np.concatenate([np.linspace(2e-9, 0, 50), np.full(20, 10e-12)])
    assert measure.settled_phase_error(errors, 20, 0.1e-12) == pytest.approx(10e-12)
    with pytest.raises(measure.MeasureError):
        measure.settled_phase_error(errors, 40, 0.1e-12)


def test_settled_phase_error_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.settled_phase_error(np.full(10, 1e-12), 20, 0.1e-12)
    with pytest.raises(measure.MeasureError):
        measure.settled_phase_error([1e-12] * 19 + [np.nan], 20, 0.1e-12)
    with pytest.raises(measure.MeasureError):
        measure.settled_phase_error(np.zeros(20), 20, 0.0)


# ------------------------------------------------------------------------------
# Ring edges a feedback period
# ------------------------------------------------------------------------------

def test_count_errors_of_a_clean_divider_is_zero():
    ring = np.arange(400) * 1.25e-9 + 0.1e-9
    fb = ring[5::16][:20] + 0.6e-9
    assert measure.count_errors(fb, ring, 16) == 0
    assert measure.count_errors(fb, ring, 8) == fb.size - 1


def test_count_errors_finds_a_dropped_and_an_extra_edge():
    ring = np.arange(400) * 1.25e-9
    fb = ring[2::16][:20] + 0.6e-9
    fb[5] += 1.25e-9
    assert measure.count_errors(fb, ring, 16) == 2
    fb = ring[2::16][:20] + 0.6e-9
    fb[5] -= 1.25e-9
    assert measure.count_errors(fb, ring, 16) == 2
    fb = np.concatenate([ring[2:50:16], ring[50:200:15]]) + 0.6e-9
    assert measure.count_errors(fb, ring, 16) == 9
    assert measure.count_errors(fb, ring, 15) == 3


def test_count_errors_rejects_garbled_input():
    ring = np.arange(100) * 1.25e-9
    with pytest.raises(measure.MeasureError):
        measure.count_errors([10e-9], ring, 16)
    with pytest.raises(measure.MeasureError):
        measure.count_errors([10e-9, 30e-9], [], 16)
    with pytest.raises(measure.MeasureError):
        measure.count_errors([30e-9, 10e-9], ring, 16)
    with pytest.raises(measure.MeasureError):
        measure.count_errors([10e-9, 300e-9], ring, 16)


# ------------------------------------------------------------------------------
# Correction of a phase offset
# ------------------------------------------------------------------------------

def test_wrong_correction_of_a_late_and_an_early_start():
    shrinking = 0.5e-9 * np.exp(-np.arange(10) / 6.0)
    assert not measure.wrong_correction(shrinking, 0.650, 0.652)
    assert not measure.wrong_correction(-shrinking, 0.650, 0.648)
    assert measure.wrong_correction(shrinking, 0.650, 0.648)
    assert measure.wrong_correction(-shrinking, 0.650, 0.652)


def test_wrong_correction_when_the_error_grows():
    growing = 0.5e-9 * np.exp(np.arange(10) / 20.0)
    assert measure.wrong_correction(growing, 0.650, 0.652)
    assert measure.wrong_correction(-growing, 0.650, 0.648)
    assert measure.wrong_correction(growing[::-1], 0.650, 0.652) is False


def test_wrong_correction_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.wrong_correction(np.full(9, 1e-10), 0.65, 0.66)
    with pytest.raises(measure.MeasureError):
        measure.wrong_correction(np.zeros(10), 0.65, 0.66)
    with pytest.raises(measure.MeasureError):
        measure.wrong_correction(np.full(10, 1e-10), np.nan, 0.66)


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

def test_model_error_is_the_largest_cycle_difference():
    reference = 0.5e-9 * np.exp(-np.arange(10) / 6.0)
    model = reference.copy()
    model[3] += 50e-12
    model[7] -= 80e-12
    assert measure.model_error_pct(reference, model, 0.5e-9) == pytest.approx(16.0)
    assert measure.model_error_pct(model, reference, 0.5e-9) == pytest.approx(16.0)
    assert measure.model_error_pct(reference, model, -0.5e-9) == pytest.approx(16.0)
    assert measure.model_error_pct(reference, 2 * reference, 0.5e-9) == pytest.approx(100.0)


def test_model_error_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct(np.zeros(10), np.zeros(9), 0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct([], [], 0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct(np.zeros(10), np.full(10, np.nan), 0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct(np.zeros(10), np.zeros(10), 0.0)


# ------------------------------------------------------------------------------
# Lock points
# ------------------------------------------------------------------------------

def test_largest_magnitude_in_both_orders():
    assert measure.largest_magnitude([-30e-12, 120e-12, -80e-12]) == 1
    assert measure.largest_magnitude([-80e-12, 120e-12, -30e-12]) == 1
    assert measure.largest_magnitude([-130e-12, 120e-12]) == 0
    assert measure.largest_magnitude([120e-12, -130e-12]) == 1
    assert measure.largest_magnitude([5e-12]) == 0


def test_largest_magnitude_rejects_garbled_input():
    for values in ([], [1.0, float("nan")], [[1.0, 2.0]], ["a", 1.0], None):
        with pytest.raises(measure.MeasureError):
            measure.largest_magnitude(values)
