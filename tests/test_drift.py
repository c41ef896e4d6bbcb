# ==============================================================================
# test_drift.py : ring drift bench measurements
# ==============================================================================

import importlib.util
import math
import pathlib

import numpy as np
import pytest

from tabby.measure import MeasureError
from tabby.spice import Setup

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("drift")

VDD = 1.2


# ------------------------------------------------------------------------------
# Time steps of a run
# ------------------------------------------------------------------------------

def test_share_of_steps_at_the_bound():
    steps = np.full(101, 50e-12)
    steps[::10] = 20e-12                                # 11 of the 101 steps cut
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time[-1] = time[-2] + 5e-12                         # last step ends on the stop time
    assert bench.regular_share(time, 50e-12) == pytest.approx(90 / 100)


def test_a_uniform_record_is_wholly_regular():
    time = np.arange(200) * 26.67e-12
    assert bench.regular_share(time, 26.67e-12) == 1.0
    assert bench.regular_share(time, 2 * 26.67e-12) == 0.0


@pytest.mark.parametrize("case", ["nan", "falling", "over_bound", "no_bound", "short"])
def test_a_garbled_time_record_fails(case):
    time, step = np.arange(100) * 50e-12, 50e-12
    if case == "nan":
        time[40] = np.nan
    elif case == "falling":
        time = time[::-1]
    elif case == "over_bound":
        step = 25e-12
    elif case == "no_bound":
        step = 0.0
    else:
        time = time[:2]
    with pytest.raises(MeasureError):
        bench.regular_share(time, step)


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------

def chirp_edges(frequency, ppm_per_us, stop):
    """Rising edges of a clock whose frequency moves linearly with time."""
    rate = ppm_per_us * 1e-6 / 1e-6
    cycles = np.arange(int(frequency * stop * 1.01))
    # phase f0 (t + rate t^2 / 2) reaches each whole cycle
    edges = (-1 + np.sqrt(1 + 2 * rate * cycles / frequency)) / rate if rate else cycles / frequency
    return edges[edges <= stop]


@pytest.mark.parametrize("ppm", [1500.0, -1500.0, 40.0, -40.0])
def test_drift_of_a_known_chirp(ppm):
    edges = chirp_edges(800e6, ppm, 2.1e-6)
    assert bench.drift_ppm_per_us(edges, 20e-9, 2.02e-6) == pytest.approx(ppm, rel=0.02)


def test_steady_clock_has_no_drift():
    edges = chirp_edges(343e6, 0.0, 2.1e-6)
    assert abs(bench.drift_ppm_per_us(edges, 20e-9, 2.02e-6)) < 0.1


def test_drift_ignores_edge_noise_at_window_ends():
    # 20 ps of alternating error on every edge is 100 ppm over a 200 ns window read end to end
    edges = chirp_edges(800e6, 0.0, 2.1e-6)
    edges = edges + np.where(np.arange(edges.size) % 2, 20e-12, -20e-12)
    assert abs(bench.drift_ppm_per_us(edges, 20e-9, 2.02e-6)) < 5


def test_drift_from_a_sampled_waveform():
    time = np.arange(0, 2.1e-6, 20e-12)
    phase = 400e6 * (time + 1500e-6 / 1e-6 * time ** 2 / 2)
    out = np.where(phase % 1.0 < 0.5, VDD, 0.0)
    edges = bench.crossings(time, out, VDD / 2, "rise")
    assert bench.drift_ppm_per_us(edges, 20e-9, 2.02e-6) == pytest.approx(1500, rel=0.03)


@pytest.mark.parametrize("case", ["stopped", "short_span", "nan", "backwards", "few_windows"])
def test_drift_without_a_clock_fails(case):
    edges = chirp_edges(800e6, 0.0, 2.1e-6)
    start, stop, reads = 20e-9, 2.02e-6, 10
    if case == "stopped":
        edges = edges[edges < 1e-6]
    elif case == "short_span":
        stop = start
    elif case == "nan":
        edges[100] = np.nan
    elif case == "backwards":
        edges = edges[::-1]
    else:
        reads = 2
    with pytest.raises(MeasureError):
        bench.drift_ppm_per_us(edges, start, stop, reads)


def test_worst_drift_in_both_orders():
    assert bench.worst_drift([(0, -1500.0), (15, 1.0)]) == (0, 1500.0)
    assert bench.worst_drift([(0, 1.0), (15, -1500.0)]) == (15, 1500.0)
    assert bench.worst_drift([(0, 30.0), (15, -20.0)]) == (0, 30.0)


@pytest.mark.parametrize("drifts", [[], [(0, float("nan")), (15, 1.0)]])
def test_worst_drift_of_nothing_fails(drifts):
    with pytest.raises(MeasureError):
        bench.worst_drift(drifts)


def grid_edges(frequency, ppm_per_us, step, stop, error):
    """Chirp edges of a run on a fixed step grid, each moved by error(phase) of its step."""
    edges = chirp_edges(frequency, ppm_per_us, stop)
    phases = (edges / step) % 1.0
    return edges + error(phases), phases


def beating(phases):
    return 3e-12 * np.sin(2 * np.pi * phases) + 1e-12 * np.cos(4 * np.pi * phases + 0.4)


def test_step_phases_of_known_edges():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    phases = bench.step_phases(time, [0.25, 1.5, 3.5, 4.0])
    assert phases == pytest.approx([0.25, 0.5, 0.75, 1.0])


@pytest.mark.parametrize("case", ["before", "after", "nan", "flat_time"])
def test_step_phases_of_a_garbled_record_fail(case):
    time, edges = np.array([0.0, 1.0, 2.0]), np.array([0.5, 1.5])
    if case == "before":
        edges = np.array([-0.5, 1.5])
    elif case == "after":
        edges = np.array([0.5, 2.5])
    elif case == "nan":
        edges = np.array([0.5, math.nan])
    else:
        time = np.array([0.0, 1.0, 1.0])
    with pytest.raises(MeasureError):
        bench.step_phases(time, edges)


# 800 MHz on a 50 ps grid that walks 0.013 of a step an edge, 21 beats over the span
BEATING_STEP = 1 / (800e6 * 25.013)


def test_a_beat_alone_reads_as_drift():
    edges, _ = grid_edges(800e6, 0.0, BEATING_STEP, 2.1e-6, beating)
    assert abs(bench.drift_ppm_per_us(edges, 20e-9, 2.02e-6)) > 5


@pytest.mark.parametrize("ppm", [40.0, -40.0, 0.0])
def test_grid_fit_recovers_a_chirp_under_the_beat(ppm):
    edges, phases = grid_edges(800e6, ppm, BEATING_STEP, 2.1e-6, beating)
    corrected, fitted = bench.grid_corrected(edges, phases, 20e-9, 2.02e-6)
    assert fitted == [1, 2, 3, 4]
    assert bench.drift_ppm_per_us(corrected, 20e-9, 2.02e-6) == pytest.approx(ppm, abs=0.05)


def test_grid_fit_keeps_a_clean_chirp():
    step = 1 / (343e6 * 24.3)
    edges, phases = grid_edges(343e6, 12.0, step, 2.1e-6, lambda phases: 0 * phases)
    corrected, _ = bench.grid_corrected(edges, phases, 20e-9, 2.02e-6)
    inside = (edges >= 20e-9) & (edges < 2.02e-6)
    assert corrected == pytest.approx(edges[inside], abs=1e-15)


def test_a_slow_beat_is_left_in():
    # 0.0004 of a step an edge beats 0.6 times over the span and reads as drift
    step = 1 / (800e6 * 25.0004)
    edges, phases = grid_edges(800e6, 0.0, step, 2.1e-6, beating)
    corrected, fitted = bench.grid_corrected(edges, phases, 20e-9, 2.02e-6)
    assert 1 not in fitted and 2 not in fitted
    inside = (edges >= 20e-9) & (edges < 2.02e-6)
    assert corrected == pytest.approx(edges[inside], abs=1e-15)


@pytest.mark.parametrize("case", ["shapes", "outside", "nan", "falling", "span", "few"])
def test_grid_fit_of_garbled_edges_fails(case):
    edges, phases = grid_edges(800e6, 0.0, 50e-12, 2.1e-6, beating)
    start, stop = 20e-9, 2.02e-6
    if case == "shapes":
        phases = phases[:-1]
    elif case == "outside":
        phases[100] = 1.2
    elif case == "nan":
        edges[100] = math.nan
    elif case == "falling":
        edges = edges[::-1].copy()
    elif case == "span":
        stop = start
    else:
        stop = start + 20e-9
    with pytest.raises(MeasureError):
        bench.grid_corrected(edges, phases, start, stop)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_drift_runs_span_their_reading_after_the_start_up():
    fast = bench.drift_run(0, 0.6, "drift.dat", 1.4e9)
    slow = bench.drift_run(15, 0.6, "drift.dat", 340e6)
    assert fast.stop - bench.DRIFT_START == pytest.approx(2e-6)
    assert slow.stop == fast.stop
    assert 1 / (1.4e9 * fast.step) == pytest.approx(bench.DRIFT_STEPS + bench.DRIFT_WALK)
    # 2.94 ns over the 100 ps bound needs 30 whole steps
    assert 1 / (340e6 * slow.step) == pytest.approx(30 + bench.DRIFT_WALK)
    assert slow.step < bench.DRIFT_BOUND


@pytest.mark.parametrize("frequency", [0.0, -1e9, math.nan])
def test_drift_run_without_a_frequency_fails(frequency):
    with pytest.raises(MeasureError):
        bench.drift_run(0, 0.6, "drift.dat", frequency)


def test_drift_deck_runs_its_own_truncation_test(tmp_path):
    setup = Setup.standalone("tt", tmp_path)
    item = bench.drift_run(0, 0.6, "drift.dat", 1.1e9)
    text = bench.deck(setup, "drift", [item])
    assert f"trtol={bench.DRIFT_TRTOL:g}" in text
    assert f"tran {item.step:.4g} {item.stop:.4g} 0 {item.step:.4g}" in text


@pytest.mark.parametrize("vdd, points", [
    (1.20, [0.35, 0.45, 0.6]),
    (1.14, [0.35, 0.42, 0.57]),
    (1.26, [0.35, 0.48, 0.63]),
])
def test_table_approach_ends_on_vmid(vdd, points):
    assert bench.approach_points(vdd) == pytest.approx(points)


@pytest.mark.parametrize("vdd", [1.14, 1.2, 1.26])
def test_table_approach_follows_the_band_table(vdd):
    table = load("vco").control_points(vdd)
    approach = bench.approach_points(vdd)
    assert table[:len(approach)] == approach
    assert approach[-1] == round(vdd / 2, 4)
