# ==============================================================================
# test_bias.py : bias bench measurements and settling time
# ==============================================================================

import importlib.util
import math
import pathlib

import numpy as np
import pytest

from tabby.measure import MeasureError, settle_time

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("bias_bench", ROOT / "bench" / "bias.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def rise(t, final, tau, start=0.0):
    return np.where(t < start, 0.0, final * (1 - np.exp(-(t - start) / tau)))


# ------------------------------------------------------------------------------
# Settling time
# ------------------------------------------------------------------------------

def test_settle_time_of_exponential():
    t = np.linspace(0, 10e-6, 20001)
    v = rise(t, 1.0, 1e-6)
    assert settle_time(t, v, 1.0, 0.05) == pytest.approx(math.log(20) * 1e-6, rel=1e-4)


def test_settle_time_from_above():
    t = np.linspace(0, 10e-6, 20001)
    v = 1.0 + np.exp(-t / 1e-6)
    assert settle_time(t, v, 1.0, 0.01) == pytest.approx(math.log(100) * 1e-6, rel=1e-4)


def test_settle_time_counts_a_late_excursion():
    t = np.linspace(0, 10e-6, 10001)
    v = np.ones_like(t)
    v[(t > 6e-6) & (t < 7e-6)] = 1.2
    assert settle_time(t, v, 1.0, 0.05) == pytest.approx(7e-6, abs=2e-9)


def test_settle_time_inside_from_start():
    t = np.linspace(1e-6, 2e-6, 11)
    assert settle_time(t, np.full_like(t, 1.01), 1.0, 0.05) == pytest.approx(1e-6)


def test_settle_time_rejects_unsettled_and_garbled_input():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        settle_time(t, t * 1e6, 0.5, 0.01)
    with pytest.raises(MeasureError):
        settle_time(t, np.ones_like(t), 1.0, 0.0)
    v = np.ones_like(t)
    v[50] = np.nan
    with pytest.raises(MeasureError):
        settle_time(t, v, 1.0, 0.05)
    with pytest.raises(MeasureError):
        settle_time(t[::-1], np.ones_like(t), 1.0, 0.05)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def test_final_value_is_tail_mean():
    t = np.linspace(0, 1e-6, 1001)
    v = np.where(t > 0.9e-6, 2.0, 1.0)
    assert bench.final_value(t, v, window=50e-9) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        bench.final_value(t, v, window=2e-6)


@pytest.mark.parametrize("order", [(0.2e-6, 0.4e-6), (0.4e-6, 0.2e-6)])
def test_start_time_takes_slower_output(order):
    t = np.linspace(0, 6e-6, 60001)
    ramp = 1e-6
    currents = np.column_stack([rise(t, 10e-6, tau, ramp) for tau in order])
    expected = math.log(20) * max(order)
    assert bench.start_time(t, currents, ramp) == pytest.approx(expected, rel=1e-3)


def test_start_time_rejects_dead_output():
    t = np.linspace(0, 6e-6, 6001)
    currents = np.column_stack([rise(t, 10e-6, 0.2e-6), np.zeros_like(t)])
    with pytest.raises(MeasureError):
        bench.start_time(t, currents, 1e-6)
    with pytest.raises(MeasureError):
        bench.start_time(t, currents[:-1], 1e-6)


def test_ramp_figures_scale_and_sign():
    t = np.linspace(0, 6e-6, 6001)
    data = np.column_stack([rise(t, 10e-6, 0.1e-6, 0.5e-6), rise(t, 20e-6, 0.1e-6, 0.5e-6),
                            np.full_like(t, 80e-6), np.full_like(t, 0.6), np.full_like(t, 0.01)])
    figures = bench.ramp_figures(t, data, 1.2, 1e-6)
    assert figures["ibias_cp_ua"] == pytest.approx(10, rel=1e-3)
    assert figures["ibias_vco_ua"] == pytest.approx(20, rel=1e-3)
    assert figures["vmid_v"] == pytest.approx(0.6)
    assert figures["kick_mv"] == pytest.approx(10)
    assert figures["power_uw"] == pytest.approx(96, rel=1e-6)
    assert figures["start_us"] == pytest.approx(-0.5 + 0.1 * math.log(20), rel=1e-3)


def test_toggle_figures():
    t = np.linspace(0, 5e-6, 5001)
    running = (t < bench.OFF_START) | (t > bench.OFF_END)
    cp = np.where(running, 10e-6, 1e-9)
    cp = np.where(t > bench.OFF_END, rise(t, 10e-6, 0.1e-6, bench.OFF_END), cp)
    vco = np.where(running, 20e-6, -3e-9)
    supply = np.where(running, 80e-6, 5e-9)
    data = np.column_stack([cp, vco, supply, np.full_like(t, 0.6), np.zeros_like(t)])
    figures = bench.toggle_figures(t, data, 1.2)
    assert figures["off_current_na"] == pytest.approx(3.0)
    assert figures["off_power_nw"] == pytest.approx(6.0)
    assert figures["restart_us"] == pytest.approx(0.1 * math.log(20), rel=1e-2)
