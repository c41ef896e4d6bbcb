# ==============================================================================
# test_loop_filter.py : filter fit, preset and tap times, leakage figures
# ==============================================================================

import importlib.util
import math
import pathlib

import numpy as np
import pytest

from tabby.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("loop_filter_bench", ROOT / "bench" / "loop_filter.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

FREQ = np.logspace(3, math.log10(30e6), 91)


# ------------------------------------------------------------------------------
# Impedance fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("r1, c1, c2", [(24e3, 22e-12, 0.6e-12), (12e3, 44e-12, 1.2e-12),
                                        (24e3, 11e-12, 2.0e-12)])
def test_fit_recovers_known_filter(r1, c1, c2):
    y = bench.filter_admittance(FREQ, r1, c1, c2)
    fitted = bench.fit_filter(FREQ, y)
    assert fitted == pytest.approx((r1, c1, c2), rel=1e-4)


def test_admittance_at_the_ends():
    y = bench.filter_admittance(np.array([10.0, 1e9]), 24e3, 22e-12, 0.6e-12)
    assert y[0].imag / (2 * np.pi * 10) == pytest.approx(22.6e-12, rel=1e-6)
    assert y[1].real == pytest.approx(1 / 24e3, rel=1e-3)


def test_fit_rejects_garbled_input():
    y = bench.filter_admittance(FREQ, 24e3, 22e-12, 0.6e-12)
    with pytest.raises(MeasureError):
        bench.fit_filter(FREQ[:4], y[:4])
    with pytest.raises(MeasureError):
        bench.fit_filter(FREQ[::-1], y)
    bad = y.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        bench.fit_filter(FREQ, bad)
    with pytest.raises(MeasureError):
        bench.fit_filter(FREQ, np.full(FREQ.shape, 1 / 24e3, dtype=complex))


def test_fit_rejects_other_network():
    # two capacitors with no resistor
    y = 2j * np.pi * FREQ * 22e-12
    y[FREQ > 1e6] *= 0.5
    with pytest.raises(MeasureError):
        bench.fit_filter(FREQ, y)


def test_fit_needs_sweep_across_zero():
    low = np.logspace(3, 4, 21)
    with pytest.raises(MeasureError):
        bench.fit_filter(low, bench.filter_admittance(low, 24e3, 22e-12, 0.6e-12))


# ------------------------------------------------------------------------------
# Preset
# ------------------------------------------------------------------------------

def preset_waves(tau_vctrl, tau_c1, edge=100e-9, vmid=0.6, start=0.3):
    t = np.linspace(0, 3e-6, 30001)
    hold = np.where(t < edge, 0.0, 1.2)
    after = np.clip(t - edge, 0, None)
    vctrl = vmid - (vmid - start) * np.exp(-after / tau_vctrl)
    c1 = vmid - (vmid - start) * np.exp(-after / tau_c1)
    return t, hold, vctrl, c1


@pytest.mark.parametrize("taus", [(50e-9, 170e-9), (170e-9, 50e-9)])
def test_preset_takes_slower_node(taus):
    t, hold, vctrl, c1 = preset_waves(*taus)
    expected = 170e-9 * math.log(0.3 / 5e-3)
    assert bench.preset_time(t, hold, vctrl, c1, 0.6, 1.2) == pytest.approx(expected, rel=1e-3)


def test_preset_from_above():
    t, hold, vctrl, c1 = preset_waves(100e-9, 100e-9, start=0.9)
    expected = 100e-9 * math.log(0.3 / 5e-3)
    assert bench.preset_time(t, hold, vctrl, c1, 0.6, 1.2) == pytest.approx(expected, rel=1e-3)


def test_preset_without_hold_edge_fails():
    t, hold, vctrl, c1 = preset_waves(100e-9, 100e-9)
    with pytest.raises(MeasureError):
        bench.preset_time(t, np.zeros_like(t), vctrl, c1, 0.6, 1.2)
    with pytest.raises(MeasureError):
        bench.preset_time(t, hold, vctrl, c1 - 0.1, 0.6, 1.2)


# ------------------------------------------------------------------------------
# Tap settling
# ------------------------------------------------------------------------------

def tap_waves(tau_vctrl, tau_c1, levels=(0.45, 0.75, 0.6), vdd=1.2):
    """Hold high, selects and filter nodes through the three phases, each node an
    exponential from the previous level with its own time constant."""
    t = np.linspace(0, 9.5e-6, 95001)
    low = np.zeros_like(t)
    high = np.zeros_like(t)
    vctrl = np.full_like(t, 0.6)
    c1 = np.full_like(t, 0.6)
    vpreset = np.full_like(t, 0.6)
    previous = 0.6
    for (name, start, stop), level in zip(bench.TAP_PHASES, levels):
        inside = (t >= start) & (t <= stop)
        if name == "low":
            low[inside] = vdd
        elif name == "high":
            high[inside] = vdd
        after = t[inside] - start
        vctrl[inside] = level + (previous - level) * np.exp(-after / tau_vctrl)
        c1[inside] = level + (previous - level) * np.exp(-after / tau_c1)
        vpreset[inside] = level
        previous = level
    return t, low, high, vctrl, c1, vpreset


@pytest.mark.parametrize("taus", [(50e-9, 170e-9), (170e-9, 50e-9)])
def test_tap_settle_takes_slower_node_in_each_phase(taus):
    t, low, high, vctrl, c1, vpreset = tap_waves(*taus)
    steps = {"low": (low, "rise", 0.15), "high": (high, "rise", 0.3), "mid": (high, "fall", 0.15)}
    for phase in bench.TAP_PHASES:
        select, edge, step = steps[phase[0]]
        level, settle = bench.tap_settle(t, select, vctrl, c1, vpreset, 1.2, phase, edge)
        assert level == pytest.approx({"low": 0.45, "high": 0.75, "mid": 0.6}[phase[0]])
        assert settle == pytest.approx(170e-9 * math.log(step / 1e-3), rel=2e-3)


def test_tap_settle_fails_without_edge_or_settling():
    t, low, high, vctrl, c1, vpreset = tap_waves(100e-9, 100e-9)
    phase = bench.TAP_PHASES[0]
    with pytest.raises(MeasureError):
        bench.tap_settle(t, np.zeros_like(t), vctrl, c1, vpreset, 1.2, phase, "rise")
    with pytest.raises(MeasureError):
        bench.tap_settle(t, low, vctrl, c1 + 0.01, vpreset, 1.2, phase, "rise")
    with pytest.raises(MeasureError):
        bench.tap_settle(t[t < 2e-6], low[t < 2e-6], vctrl[t < 2e-6], c1[t < 2e-6],
                         vpreset[t < 2e-6], 1.2, phase, "rise")


def test_tap_settle_in_slow_phase_fails():
    t, low, high, vctrl, c1, vpreset = tap_waves(100e-9, 1e-6)
    with pytest.raises(MeasureError):
        bench.tap_settle(t, low, vctrl, c1, vpreset, 1.2, bench.TAP_PHASES[0], "rise")


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(-1400.0, 300.0), (300.0, -1400.0)])
def test_leak_takes_worst_edge(low, high):
    values = {"leak_low_pa": 1.0, "leak_high_pa": -2.0,
              "leak_hot_low_pa": low, "leak_hot_high_pa": high}
    figures = bench.leak_figures(values)
    assert figures["leak_pa"] == pytest.approx(2.0)
    assert figures["leak_hot_pa"] == pytest.approx(1400.0)
    # 1.4 nA against 14 uA over a 20 ns reference period
    assert figures["leak_hot_ps"] == pytest.approx(2.0)


def test_leak_missing_value_fails():
    with pytest.raises(MeasureError):
        bench.leak_figures({"leak_low_pa": 1.0, "leak_high_pa": 1.0, "leak_hot_low_pa": 1.0})
