# ==============================================================================
# test_divider.py : ratio counting, latency and power of the divider bench
# ==============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

from tabby.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("divider_bench", ROOT / "bench" / "divider.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PERIOD = 1.25e-9
DELAY = 0.3e-9


def ideal_run(ratios, start=bench.RELEASE, lead=2):
    """Edges of a perfect divider: fb after `lead` input cycles, then one period a ratio."""
    total = lead + sum(ratios) + 4
    clock = start + PERIOD * (np.arange(total) + 0.5)
    marks = lead + np.concatenate(([0], np.cumsum(ratios)))
    fb = clock[marks] + DELAY
    prescaler = clock[::2] + DELAY / 2
    return clock, prescaler, fb, clock[-1]


# ------------------------------------------------------------------------------
# Cycle counts
# ------------------------------------------------------------------------------

def test_cycle_counts_known_ratio():
    clock = np.arange(100) * 1e-9
    assert list(bench.cycle_counts(clock, [0.5e-9, 8.5e-9, 24.5e-9])) == [8, 16]


def test_cycle_counts_rejects_bad_edges():
    clock = np.arange(100) * 1e-9
    with pytest.raises(MeasureError):
        bench.cycle_counts(clock, [8.5e-9, 0.5e-9])
    with pytest.raises(MeasureError):
        bench.cycle_counts(clock, [0.5e-9])
    with pytest.raises(MeasureError):
        bench.cycle_counts(clock[::-1], [0.5e-9, 8.5e-9])


# ------------------------------------------------------------------------------
# Ratio errors
# ------------------------------------------------------------------------------

def test_bits_of_ratio():
    assert bench.bits(13) == ([0, 1, 1, 0], 1)
    assert bench.bits(16) == ([0, 0, 0, 1], 0)


def test_perfect_run_has_no_errors():
    changes, _ = bench.schedule((8, 16), 1 / PERIOD, periods=3)
    clock, prescaler, fb, stop = ideal_run([8, 8, 8, 16, 16, 16])
    errors, checked = bench.ratio_errors(clock, prescaler, fb, changes, PERIOD,
                                         bench.RELEASE, stop)
    assert (errors, checked) == (0, 6)


@pytest.mark.parametrize("ratios", [[8, 8, 7, 16, 16, 16], [8, 8, 8, 16, 32, 16],
                                    [8, 8, 16, 8, 16, 16], [16, 16, 16, 8, 8, 8]])
def test_wrong_or_swapped_periods_count(ratios):
    changes, _ = bench.schedule((8, 16), 1 / PERIOD, periods=3)
    clock, prescaler, fb, stop = ideal_run(ratios)
    errors, _ = bench.ratio_errors(clock, prescaler, fb, changes, PERIOD, bench.RELEASE, stop)
    assert errors >= 1


def test_stalled_divider_counts_missing_periods():
    changes, _ = bench.schedule((16,), 1 / PERIOD, periods=6)
    clock, prescaler, fb, stop = ideal_run([16] * 6)
    errors, checked = bench.ratio_errors(clock, prescaler, fb[:3], changes, PERIOD,
                                         bench.RELEASE, stop)
    assert checked == 2
    assert 3 <= errors <= 4
    errors, checked = bench.ratio_errors(clock, prescaler, fb[:1], changes, PERIOD,
                                         bench.RELEASE, stop)
    assert checked == 0 and errors >= 6


def test_change_near_reload_accepts_either_ratio():
    changes = [(0.0, 8), (10e-9, 16)]
    assert bench.ratio_in_force(10.2e-9, changes, PERIOD) == {8, 16}
    assert bench.ratio_in_force(20e-9, changes, PERIOD) == {16}
    assert bench.ratio_in_force(5e-9, changes, PERIOD) == {8}


def test_schedule_keeps_changes_away_from_reloads():
    frequency = 1 / PERIOD
    changes, stop = bench.schedule(bench.RATIOS, frequency)
    clock, prescaler, fb, _ = ideal_run([r for r in bench.RATIOS for _ in range(bench.PERIODS)])
    for edge in fb:
        reload = prescaler[prescaler > edge][0]
        assert all(abs(reload - change) > 2 * PERIOD for change, _ in changes[1:])
    assert stop > fb[-1]


# ------------------------------------------------------------------------------
# Latency and power
# ------------------------------------------------------------------------------

def test_first_after_known_delays():
    edges = np.array([1.0, 3.0, 7.0])
    assert bench.first_after(edges, [0.5, 2.0, 6.9]) == pytest.approx([0.5, 1.0, 0.1])
    with pytest.raises(MeasureError):
        bench.first_after(edges, [8.0])


def test_mean_power_known_and_sign():
    t = np.linspace(0, 10e-9, 101)
    drawn = np.full(t.shape, -100e-6)
    assert bench.mean_power(t, drawn, 1.2, 0, 10e-9) == pytest.approx(120e-6)
    assert bench.mean_power(t, -drawn, 1.2, 0, 10e-9) == pytest.approx(-120e-6)
    ramp = -np.linspace(0, 200e-6, 101)
    assert bench.mean_power(t, ramp, 1.2, 0, 5e-9) == pytest.approx(60e-6)


def test_mean_power_rejects_empty_window():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        bench.mean_power(t, np.zeros_like(t), 1.2, 5e-9, 5e-9)
    with pytest.raises(MeasureError):
        bench.mean_power(t, np.zeros_like(t), 1.2, 20e-9, 30e-9)


def test_reset_releases_cover_one_prescaler_cycle():
    frequency = 800e6
    points = bench.reset_pulses(1.2, frequency)
    releases = np.array([t for (t, v), (_, w) in zip(points, points[1:]) if v == 0 and w > 0])
    assert releases.size == bench.RELEASES
    phases = np.sort(np.mod(releases - releases[0], 2 / frequency))
    assert np.diff(phases) == pytest.approx(np.full(bench.RELEASES - 1, 2 / frequency / 4))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

class FakeSetup:
    vdd = 1.2

    def preamble(self):
        return "* models and cells\n"


def test_deck_runs_one_transient():
    changes, stop = bench.schedule((8, 16), 800e6)
    text = bench.deck(FakeSetup(), "check", changes, 800e6, bench.reset_once(1.2), stop, "x.txt")
    lines = [line.strip().lower() for line in text.splitlines()]
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert not any(line.startswith(".tran") or line == "run" for line in lines)
