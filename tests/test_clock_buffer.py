# ==============================================================================
# test_clock_buffer.py : glitch, latency and gate state measurements
# ==============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

from tabby.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("clock_buffer_bench", ROOT / "bench" / "clock_buffer.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD    = 1.2
PERIOD = 1.25e-9
STEP   = 1e-12
RAMP   = 20e-12
DELAY  = 0.3e-9


def square(t, intervals, high=VDD):
    v = np.zeros_like(t)
    for rise, fall in intervals:
        v = np.maximum(v, np.clip((t - rise) / RAMP, 0, 1) * np.clip((fall + RAMP - t) / RAMP, 0, 1))
    return high * v


def clock_edges(cycles):
    return np.array([1e-9 + k * PERIOD for k in range(cycles)])


def gated(t, edges, passed):
    return square(t, [(e + DELAY, e + DELAY + PERIOD / 2) for e in edges[passed]])


# ------------------------------------------------------------------------------
# Glitches
# ------------------------------------------------------------------------------

def test_clean_gated_clock_has_no_glitch():
    t = np.arange(0, 30e-9, STEP)
    edges = clock_edges(20)
    out = gated(t, edges, slice(3, 12))
    assert bench.count_glitches(t, out, VDD, PERIOD) == 0


@pytest.mark.parametrize("extra", [
    [(20e-9, 20.2e-9)],                  # short high pulse
    [(20e-9, 20.7e-9), (20.85e-9, 21.5e-9)],  # short low notch between two pulses
])
def test_short_pulses_counted(extra):
    t = np.arange(0, 30e-9, STEP)
    out = np.maximum(gated(t, clock_edges(20), slice(3, 8)), square(t, extra))
    assert bench.count_glitches(t, out, VDD, PERIOD) == 1


def test_runt_counted():
    t = np.arange(0, 30e-9, STEP)
    out = np.maximum(gated(t, clock_edges(20), slice(3, 8)), square(t, [(20e-9, 20.6e-9)], 0.4))
    assert bench.count_glitches(t, out, VDD, PERIOD) == 1


def test_pulse_just_long_enough_passes():
    t = np.arange(0, 10e-9, STEP)
    out = square(t, [(2e-9, 2e-9 + 0.95 * PERIOD / 2)])
    assert bench.count_glitches(t, out, VDD, PERIOD) == 0
    out = square(t, [(2e-9, 2e-9 + 0.85 * PERIOD / 2)])
    assert bench.count_glitches(t, out, VDD, PERIOD) == 1


# ------------------------------------------------------------------------------
# Latency
# ------------------------------------------------------------------------------

def run_case(enable_first, disable_first):
    """Two on and off stretches; latencies in clock cycles set per stretch."""
    edges = clock_edges(60)
    en_rises = np.array([edges[2] + 0.1e-9, edges[30] + 0.1e-9])
    en_falls = np.array([edges[15] + 0.1e-9, edges[45] + 0.1e-9])
    passed = np.zeros(edges.size, dtype=bool)
    for rise, fall, on, off in zip([2, 30], [15, 45], enable_first, disable_first):
        passed[rise + on: fall + 1 + off] = True
    return edges, edges[passed], en_rises, en_falls


@pytest.mark.parametrize("enable, disable", [((3, 4), (2, 3)), ((4, 3), (3, 2))])
def test_latency_takes_worst_in_either_order(enable, disable):
    edges, passed, en_rises, en_falls = run_case(enable, disable)
    assert bench.latency(edges, passed, en_rises, en_falls) == (4, 3)


def test_passed_edges_maps_output_to_clock():
    edges = clock_edges(10)
    out_rises = edges[[3, 4, 5]] + DELAY
    assert bench.passed_edges(edges, out_rises, PERIOD) == pytest.approx(edges[[3, 4, 5]])
    with pytest.raises(MeasureError):
        bench.passed_edges(edges, [edges[0] - 0.1e-9], PERIOD)
    with pytest.raises(MeasureError):
        bench.passed_edges(edges[:2], [edges[1] + 2 * PERIOD], PERIOD)


def test_latency_fails_when_output_never_starts_or_stops():
    edges = clock_edges(40)
    en_rises = np.array([edges[2] + 0.1e-9])
    en_falls = np.array([edges[15] + 0.1e-9])
    with pytest.raises(MeasureError):
        bench.latency(edges, np.array([]), en_rises, en_falls)
    en_rises = np.array([edges[2] + 0.1e-9, edges[30] + 0.1e-9])
    with pytest.raises(MeasureError):
        bench.latency(edges, edges[5:], en_rises, en_falls)
    with pytest.raises(MeasureError):
        bench.latency(edges, edges[5:10], [], en_falls)


# ------------------------------------------------------------------------------
# Gate state
# ------------------------------------------------------------------------------

def test_gate_closed_errors():
    t = np.arange(0, 40e-9, STEP)
    edges = clock_edges(30)
    en_rises = np.array([edges[2], edges[20]])
    en_falls = np.array([edges[10]])
    out_rises = np.concatenate([edges[5:13], edges[23:28]]) + DELAY
    good = square(t, [(0, edges[4]), (edges[13] + 0.2e-9, edges[22])])
    assert bench.gate_closed_errors(t, good, out_rises, en_falls, en_rises, VDD) == 0

    # rises one cycle early, while the last pulse still passes
    early = square(t, [(0, edges[4]), (edges[12], edges[22])])
    assert bench.gate_closed_errors(t, early, out_rises, en_falls, en_rises, VDD) == 1

    # never rises in the off stretch
    stuck = square(t, [(0, edges[4])])
    assert bench.gate_closed_errors(t, stuck, out_rises, en_falls, en_rises, VDD) == 1
