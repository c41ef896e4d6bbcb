# ==============================================================================
# test_divider.py : ratio counting, reload, latency and power of the divider bench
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


def ideal_run(ratios, toggles, periods, edges=bench.SURE_EDGES, garble=None):
    """Edges of a divider that takes a toggle's ratio on the given clock edge after it.

    Returns input, prescaler and fb edges and the stop time. garble maps a period
    index to a count that replaces the loaded ratio."""
    clock = [bench.RELEASE + 0.5 * PERIOD]
    prescaler = [clock[0]]
    fb = []

    def advance(cycles):
        for _ in range(cycles):
            clock.append(clock[-1] + PERIOD)
        prescaler.append(clock[-1])

    for index in range(periods):
        fb.append(prescaler[-1] + DELAY)
        advance(2)
        reload = prescaler[-1]
        passed = [np.count_nonzero((np.array(prescaler) > t) & (np.array(prescaler) <= reload))
                  for t in toggles]
        loaded = sum(1 for count in passed if count >= edges)
        ratio = (garble or {}).get(index, ratios[loaded])
        program, swallow = divmod(ratio, 2)
        for cycle in range(program - 1):
            advance(2 + (swallow if cycle == 0 else 0))
    fb.append(prescaler[-1] + DELAY)
    advance(2)
    return np.array(clock), np.array(prescaler), np.array(fb), clock[-1]


def toggles_before(cycles, ratios=(15, 16, 15), targets=(2, 4)):
    """Toggles a given number of prescaler cycles, less half a cycle, before the
    reloads of the target periods of a divider that follows the rule."""
    toggles = []
    for count, target in zip(cycles, targets):
        _, prescaler, fb, _ = ideal_run(ratios, toggles, target + 1)
        reload = prescaler[prescaler > fb[target]][0]
        toggles.append(reload - (count - 0.5) * 2 * PERIOD)
    return toggles


RATIOS = (15, 16, 15)
TOGGLES = toggles_before([4, 4])


def check(clock, prescaler, fb, stop, ratios=RATIOS, toggles=TOGGLES):
    return bench.load_errors(clock, prescaler, fb, toggles, ratios, PERIOD, bench.RELEASE, stop)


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


def test_bits_of_ratio():
    assert bench.bits(13) == ([0, 1, 1, 0], 1)
    assert bench.bits(16) == ([0, 0, 0, 1], 0)


# ------------------------------------------------------------------------------
# Load rule
# ------------------------------------------------------------------------------

def test_ideal_run_counts_the_ratios():
    clock, prescaler, fb, _ = ideal_run(RATIOS, TOGGLES, 6)
    assert list(bench.cycle_counts(clock, fb)) == [15, 15, 16, 16, 15, 15]


def test_rule_divider_has_no_errors():
    ratio_bad, reload_bad, checked = check(*ideal_run(RATIOS, TOGGLES, 6))
    assert (ratio_bad, reload_bad, checked) == (0, 0, 6)


@pytest.mark.parametrize("edges", [1, 2, 4, 5])
def test_early_or_late_load_is_a_reload_error(edges):
    for toggles in (toggles_before([1, 4]), toggles_before([2, 4]),
                    toggles_before([3, 4]), toggles_before([4, 4])):
        good = ideal_run(RATIOS, toggles, 6)
        bad = ideal_run(RATIOS, toggles, 6, edges=edges)
        if list(bench.cycle_counts(good[0], good[2])) == list(bench.cycle_counts(bad[0], bad[2])):
            continue
        ratio_bad, reload_bad, _ = check(*bad, toggles=toggles)
        assert ratio_bad == 0
        assert reload_bad >= 1
        return
    pytest.fail("no toggle phase separates the two dividers")


@pytest.mark.parametrize("ratios", [(15, 16, 15), (16, 15, 16), (8, 9, 8)])
def test_wrong_count_is_both_errors(ratios):
    run = ideal_run(ratios, TOGGLES, 6, garble={3: 2 * ratios[1]})
    ratio_bad, reload_bad, _ = check(*run, ratios=ratios)
    assert ratio_bad == 1 and reload_bad == 1


def test_swapped_ratios_are_reload_errors():
    clock, prescaler, fb, stop = ideal_run((16, 15, 16), TOGGLES, 6)
    ratio_bad, reload_bad, _ = check(clock, prescaler, fb, stop, ratios=(15, 16, 15))
    assert reload_bad >= 4
    assert ratio_bad <= reload_bad


def test_toggle_inside_guard_accepts_either():
    prescaler = np.arange(20) * 2 * PERIOD
    toggle = prescaler[5] - bench.GUARD / 2
    assert bench.allowed_ratios(prescaler[7], prescaler, [toggle], (8, 9)) == {8, 9}
    assert bench.allowed_ratios(prescaler[8], prescaler, [toggle], (8, 9)) == {9}
    assert bench.allowed_ratios(prescaler[6], prescaler, [toggle], (8, 9)) == {8}


def test_stalled_divider_counts_missing_periods():
    clock, prescaler, fb, stop = ideal_run(RATIOS, TOGGLES, 6)
    ratio_bad, reload_bad, checked = check(clock, prescaler, fb[:3], stop)
    assert checked == 2
    assert ratio_bad == reload_bad and 3 <= reload_bad <= 4
    ratio_bad, reload_bad, checked = check(clock, prescaler, fb[:1], stop)
    assert checked == 0 and reload_bad >= 5


def test_no_fb_edge_or_wrong_toggles_fail():
    clock, prescaler, fb, stop = ideal_run(RATIOS, TOGGLES, 6)
    with pytest.raises(MeasureError):
        check(clock, prescaler, fb[:0], stop)
    with pytest.raises(MeasureError):
        check(clock, prescaler, fb, stop, toggles=TOGGLES[:1])
    with pytest.raises(MeasureError):
        check(clock, prescaler, fb, bench.RELEASE)


# ------------------------------------------------------------------------------
# Schedule and inputs
# ------------------------------------------------------------------------------

def test_schedule_sets_codes_before_each_toggle():
    frequency = 1 / PERIOD
    changes, toggles, stop = bench.schedule(bench.RATIOS, frequency)
    assert len(toggles) == len(bench.RATIOS) - 1
    assert [ratio for _, ratio in changes] == list(bench.RATIOS)
    for (when, _), toggle in zip(changes[1:], toggles):
        assert toggle - when == pytest.approx(bench.AHEAD * 2 * PERIOD)
    assert np.all(np.diff(toggles) > 0) and stop > toggles[-1]


def test_schedule_leaves_a_whole_period_after_either_load():
    frequency = 1 / PERIOD
    ratios = (8, 9, 10)
    _, toggles, _ = bench.schedule(ratios, frequency, periods=1, phases=[0.5, 4.5])
    assert toggles[1] - toggles[0] == pytest.approx((8 + 9 - 8) * PERIOD)
    _, toggles, _ = bench.schedule(ratios, frequency, periods=1, phases=[3.0, 3.0])
    assert toggles[1] - toggles[0] == pytest.approx(9 * PERIOD)
    for toggle_set in ([0.5, 4.5], [4.5, 4.5], [2.0, 0.5], [2.6, 2.6], [3.0, 0.4]):
        _, toggles, _ = bench.schedule(ratios, frequency, periods=1, phases=toggle_set)
        clock, prescaler, fb, _ = ideal_run(ratios, toggles, 8)
        assert set(bench.cycle_counts(clock, fb).tolist()) == set(ratios)
    with pytest.raises(MeasureError):
        bench.schedule(ratios, frequency, phases=[1.0])


def test_load_input_toggles_once_per_change():
    changes, toggles, _ = bench.schedule((8, 9, 10), 1 / PERIOD)
    text = bench.inputs(changes, toggles, 1.2)
    line = next(line for line in text.splitlines() if line.startswith("vload_n"))
    values = [float(v) for v in line.split("pwl(")[1].rstrip(")").split()[1::2]]
    assert values[0] == pytest.approx(1.2)
    assert sum(1 for a, b in zip(values, values[1:]) if a != b) == 2


# ------------------------------------------------------------------------------
# Latency, reset and power
# ------------------------------------------------------------------------------

def test_first_after_known_delays():
    edges = np.array([1.0, 3.0, 7.0])
    assert bench.first_after(edges, [0.5, 2.0, 6.9]) == pytest.approx([0.5, 1.0, 0.1])
    with pytest.raises(MeasureError):
        bench.first_after(edges, [8.0])


def test_edges_inside_windows():
    edges = [1.0, 2.5, 4.0, 6.0]
    assert bench.edges_inside(edges, [(2.0, 3.0), (5.0, 7.0)]) == 2
    assert bench.edges_inside(edges, [(4.5, 5.5)]) == 0
    with pytest.raises(MeasureError):
        bench.edges_inside(edges, [(3.0, 2.0)])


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


def test_decks_run_one_transient():
    changes, toggles, stop = bench.schedule((8, 16), 800e6)
    texts = [bench.deck(FakeSetup(), "check", changes, toggles, 800e6,
                        bench.reset_once(1.2), stop, "x.txt"),
             bench.top_deck(FakeSetup(), "top", changes, toggles, stop, "x.txt")]
    for text in texts:
        lines = [line.strip().lower() for line in text.splitlines()]
        assert sum(line.startswith("tran ") for line in lines) == 1
        assert not any(line.startswith(".tran") or line == "run" for line in lines)
        assert sum(line.startswith("xdiv ") for line in lines) == 1


def test_top_deck_runs_band_0_at_vdd():
    changes, toggles, stop = bench.schedule(bench.TOP_RATIOS, bench.F_TOP_GUESS)
    text = bench.top_deck(FakeSetup(), "top", changes, toggles, stop, "x.txt")
    ring = next(line.split() for line in text.splitlines() if line.startswith("xvco"))
    assert ring[1] == "vdd" and ring[-1] == "ring_vco"
    band = next(line.split() for line in text.splitlines() if line.startswith("vband_n"))
    assert float(band[-1]) == pytest.approx(1.2)
