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
# Node as wired
# ------------------------------------------------------------------------------

NODE_FREQ = np.logspace(3, math.log10(30e6), 91)


def added_step(freq, low, high, corner=3e6):
    """Admittance of a capacitance that steps from low to high at corner."""
    return 2j * np.pi * freq * np.where(freq < corner, low, high)


def test_node_with_a_plain_capacitor_added():
    alone = bench.filter_admittance(NODE_FREQ, 24e3, 22e-12, 0.3e-12)
    node = alone + 2j * np.pi * NODE_FREQ * 0.3e-12
    figures = bench.node_figures(NODE_FREQ, node, alone)
    assert figures["c2"] == pytest.approx(0.6e-12, rel=1e-4)
    assert figures["filter_c2"] == pytest.approx(0.3e-12, rel=1e-4)
    assert figures["r1"] == pytest.approx(24e3, rel=1e-4)
    assert figures["c1"] == pytest.approx(22e-12, rel=1e-4)
    assert figures["added_low"] == pytest.approx(0.3e-12, rel=1e-6)
    assert figures["added_high"] == pytest.approx(0.3e-12, rel=1e-6)
    assert figures["residual"] < 1e-6


def test_added_capacitance_reads_each_end_of_the_sweep():
    alone = bench.filter_admittance(NODE_FREQ, 24e3, 22e-12, 0.3e-12)
    node = alone + added_step(NODE_FREQ, 0.2e-12, 0.4e-12)
    low, high = bench.added_capacitance(NODE_FREQ, node, alone)
    assert low == pytest.approx(0.2e-12, rel=1e-6)
    assert high == pytest.approx(0.4e-12, rel=1e-6)


def test_node_fit_stops_below_the_follower():
    # a capacitance that only appears above the fit's stop leaves the node's C2 alone
    alone = bench.filter_admittance(NODE_FREQ, 24e3, 22e-12, 0.3e-12)
    node = alone + added_step(NODE_FREQ, 0.3e-12, 1.3e-12, corner=12e6)
    figures = bench.node_figures(NODE_FREQ, node, alone)
    assert figures["c2"] == pytest.approx(0.6e-12, rel=1e-4)
    assert figures["added_high"] > 1e-12


def test_node_rejects_swapped_admittances():
    alone = bench.filter_admittance(NODE_FREQ, 24e3, 22e-12, 0.3e-12)
    node = alone + 2j * np.pi * NODE_FREQ * 0.3e-12
    with pytest.raises(MeasureError):
        bench.node_figures(NODE_FREQ, alone, node)


def test_node_rejects_garbled_input():
    alone = bench.filter_admittance(NODE_FREQ, 24e3, 22e-12, 0.3e-12)
    node = alone + 2j * np.pi * NODE_FREQ * 0.3e-12
    with pytest.raises(MeasureError):
        bench.node_figures(NODE_FREQ, node[:-1], alone)
    bad = node.copy()
    bad[40] = np.nan
    with pytest.raises(MeasureError):
        bench.node_figures(NODE_FREQ, bad, alone)
    short = NODE_FREQ <= 5e6
    with pytest.raises(MeasureError):
        bench.node_figures(NODE_FREQ[short], node[short], alone[short])
    with pytest.raises(MeasureError):
        bench.node_figures(NODE_FREQ, np.zeros(NODE_FREQ.shape, dtype=complex), alone)


class DeckSetup:
    vdd = 1.2

    def preamble(self):
        return "* models"


def test_node_deck_sets_each_points_legs_and_bands():
    deck = bench.node_deck(DeckSetup(), [(0.5734, 5, 3), (0.7, 12, 8)], "node_{point}.dat")
    lines = deck.splitlines()
    first = lines.index("alter vnode dc=0.5734")
    second = lines.index("alter vnode dc=0.7")
    run = lines[first:second]
    for name, value in (("vleg0", 1.2), ("vleg1", 0), ("vleg2", 1.2), ("vleg3", 0),
                        ("vband0", 0), ("vband1", 0), ("vband2", 1.2), ("vband3", 1.2)):
        assert f"alter {name} dc={value:g}" in run
    assert "alter valone dc=0.5734" in run
    assert any(line.startswith("wrdata node_0.dat") for line in run)
    assert "alter vleg2 dc=1.2" in lines[second:] and "alter vband3 dc=0" in lines[second:]


@pytest.mark.parametrize("points", [[], [(0.6, 0, 3)], [(0.6, 7, 16)], [(1.3, 7, 3)]])
def test_node_deck_rejects_unusable_points(points):
    with pytest.raises(MeasureError):
        bench.node_deck(DeckSetup(), points, "node_{point}.dat")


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
