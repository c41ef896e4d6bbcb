# ==============================================================================
# test_cp.py : charge pump bench measurements
# ==============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

from tabby.measure import MeasureError
from tabby.spice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("cp_bench", ROOT / "bench" / "cp.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VOLTS = np.round(np.arange(0.3, 0.9 + 1e-9, 0.05), 3)


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def test_mismatch_of_known_currents():
    up = np.full_like(VOLTS, 10.5)
    down = np.full_like(VOLTS, 9.5)
    assert bench.mismatch_pct(VOLTS, up, down, 0.3, 0.9) == pytest.approx(10.0, rel=1e-9)


def test_mismatch_is_symmetric_in_up_and_down():
    up = np.full_like(VOLTS, 12.0)
    down = np.full_like(VOLTS, 8.0)
    assert bench.mismatch_pct(VOLTS, up, down, 0.3, 0.9) == pytest.approx(40.0)
    assert bench.mismatch_pct(VOLTS, down, up, 0.3, 0.9) == pytest.approx(40.0)


def test_mismatch_takes_the_worst_point_at_either_end():
    down = np.full_like(VOLTS, 10.0)
    low_end = np.where(VOLTS < 0.31, 11.0, 10.1)
    high_end = np.where(VOLTS > 0.89, 11.0, 10.1)
    expected = 1.0 / 10.5 * 100
    assert bench.mismatch_pct(VOLTS, low_end, down, 0.3, 0.9) == pytest.approx(expected)
    assert bench.mismatch_pct(VOLTS, high_end, down, 0.3, 0.9) == pytest.approx(expected)


def test_mismatch_window_leaves_out_points_outside_it():
    down = np.full_like(VOLTS, 10.0)
    up = np.where((VOLTS < 0.45) | (VOLTS > 0.75), 20.0, 10.2)
    assert bench.mismatch_pct(VOLTS, up, down, 0.45, 0.75) == pytest.approx(0.2 / 10.1 * 100)
    assert bench.mismatch_pct(VOLTS, up, down, 0.3, 0.9) == pytest.approx(10 / 15 * 100)


@pytest.mark.parametrize("volts, up, down", [
    (VOLTS, np.ones(3), np.ones(3)),
    (np.array([]), np.array([]), np.array([])),
    (VOLTS, np.full_like(VOLTS, np.nan), np.ones_like(VOLTS)),
    (VOLTS, np.zeros_like(VOLTS), np.zeros_like(VOLTS)),
])
def test_mismatch_rejects_bad_sweeps(volts, up, down):
    with pytest.raises(MeasureError):
        bench.mismatch_pct(volts, up, down, 0.3, 0.9)


def test_mismatch_rejects_a_window_with_no_points():
    with pytest.raises(MeasureError):
        bench.mismatch_pct(VOLTS, np.ones_like(VOLTS), np.ones_like(VOLTS), 1.0, 1.1)


# ------------------------------------------------------------------------------
# Follower offset
# ------------------------------------------------------------------------------

WINDOW = np.round(np.arange(0.45, 0.75 + 1e-9, 0.05), 3)


def test_follower_offset_of_a_known_line():
    offset = (WINDOW - 0.6) * 10                # -1.5 mV to +1.5 mV
    assert bench.follower_offset_mv(WINDOW, offset, 0.45, 0.75) == pytest.approx(1.5)


def test_follower_offset_takes_the_larger_magnitude_of_either_sign():
    low_worst = np.where(WINDOW < 0.46, -2.5, 0.5)
    high_worst = np.where(WINDOW > 0.74, 2.5, -0.5)
    assert bench.follower_offset_mv(WINDOW, low_worst, 0.45, 0.75) == pytest.approx(2.5)
    assert bench.follower_offset_mv(WINDOW, high_worst, 0.45, 0.75) == pytest.approx(2.5)
    assert bench.follower_offset_mv(WINDOW[::-1], low_worst[::-1], 0.45, 0.75) == pytest.approx(2.5)


def test_follower_offset_leaves_out_points_outside_the_window():
    volts = np.round(np.arange(0.3, 0.9 + 1e-9, 0.05), 3)
    offset = np.where((volts < 0.44) | (volts > 0.76), 40.0, 1.0)
    assert bench.follower_offset_mv(volts, offset, 0.45, 0.75) == pytest.approx(1.0)


@pytest.mark.parametrize("volts, offset", [
    (WINDOW[1:], np.ones(WINDOW.size - 1)),     # sweep starts inside the window
    (WINDOW[:-1], np.ones(WINDOW.size - 1)),    # sweep ends inside the window
    (WINDOW, np.ones(3)),
    (WINDOW, np.full_like(WINDOW, np.nan)),
    (np.array([0.6]), np.array([1.0])),
])
def test_follower_offset_rejects_bad_sweeps(volts, offset):
    with pytest.raises(MeasureError):
        bench.follower_offset_mv(volts, offset, 0.45, 0.75)


# ------------------------------------------------------------------------------
# Sweeps and printed values
# ------------------------------------------------------------------------------

def test_values_at_levels_follow_the_sweep():
    values = VOLTS * 10
    assert bench.at_levels(VOLTS, values, [0.3, 0.6, 0.9]) == pytest.approx([3.0, 6.0, 9.0])
    assert bench.at_levels(VOLTS, values, [0.9, 0.3]) == pytest.approx([9.0, 3.0])


def test_values_at_levels_off_the_grid_fail():
    with pytest.raises(MeasureError):
        bench.at_levels(VOLTS, VOLTS, [0.61])


def test_current_at_interpolates_between_points():
    assert bench.current_at(VOLTS, VOLTS * 10, 0.42) == pytest.approx(4.2)
    with pytest.raises(MeasureError):
        bench.current_at(VOLTS, VOLTS, 0.95)


def test_split_sweep_returns_both_passes_in_order():
    volts = np.concatenate([VOLTS, VOLTS])
    values = np.concatenate([np.ones_like(VOLTS), 2 * np.ones_like(VOLTS)])
    (v1, a1), (v2, a2) = bench.split_sweep(volts, values)
    assert np.allclose(v1, VOLTS) and np.allclose(v2, VOLTS)
    assert np.all(a1 == 1) and np.all(a2 == 2)


@pytest.mark.parametrize("volts", [VOLTS, np.concatenate([VOLTS, VOLTS[:-1]]),
                                   np.concatenate([VOLTS, VOLTS + 0.01])])
def test_split_sweep_rejects_a_single_or_unequal_pass(volts):
    with pytest.raises(MeasureError):
        bench.split_sweep(volts, np.ones_like(volts))


def test_operating_point_value_is_read_from_the_log():
    log = "Reference value : 0.0\ni(vsense) = 4.125e-05\nv(x) = 1\n"
    assert bench.op_value(log, "i(vsense)") == pytest.approx(4.125e-05)


def test_missing_operating_point_value_fails():
    with pytest.raises(SimulationError):
        bench.op_value("i(vother) = 1\n", "i(vsense)")


# ------------------------------------------------------------------------------
# Waveform readings
# ------------------------------------------------------------------------------

TIME = np.linspace(0, 100e-9, 1001)


def test_value_at_interpolates_and_refuses_times_outside():
    ramp = TIME * 1e7                           # 1 V at 100 ns
    assert bench.value_at(TIME, ramp, 25.05e-9) == pytest.approx(0.2505)
    with pytest.raises(MeasureError):
        bench.value_at(TIME, ramp, 101e-9)
    with pytest.raises(MeasureError):
        bench.value_at(TIME, np.full_like(TIME, np.nan), 50e-9)


def test_pulse_width_of_a_known_pulse():
    v = np.where((TIME > 10e-9) & (TIME < 10.5e-9 + 1e-13), 1.2, 0.0)
    width = bench.pulse_width(TIME, v, 0.6, 5e-9, 50e-9)
    assert width == pytest.approx(0.5e-9, abs=0.11e-9)


@pytest.mark.parametrize("v", [
    np.zeros_like(TIME),
    np.where(((TIME > 10e-9) & (TIME < 11e-9)) | ((TIME > 20e-9) & (TIME < 21e-9)), 1.2, 0.0),
])
def test_pulse_width_needs_exactly_one_pulse(v):
    with pytest.raises(MeasureError):
        bench.pulse_width(TIME, v, 0.6, 5e-9, 50e-9)


def test_steps_keep_sign_and_size():
    c1 = 0.6 + np.where(TIME > 20e-9, 0.5e-3, 0.0) - np.where(TIME > 60e-9, 0.3e-3, 0.0)
    steps = [("up", 7, 0.6, 19e-9, 59e-9), ("dn", 7, 0.6, 59e-9, 99e-9)]
    table = bench.step_table(TIME, c1, steps)
    assert table["up", 7, 0.6] == pytest.approx(0.5)
    assert table["dn", 7, 0.6] == pytest.approx(-0.3)


def test_step_from_a_wrong_preset_fails():
    c1 = np.full_like(TIME, 0.65)
    with pytest.raises(MeasureError):
        bench.step_table(TIME, c1, [("up", 7, 0.6, 19e-9, 59e-9)])


def test_cycle_charge_reads_the_integrator_in_millivolts_a_femtocoulomb():
    integral = np.where(TIME > 30e-9, 0.25e-3, 0.0) + 1e-3
    vctrl = np.full_like(TIME, 0.45)
    charges = bench.cycle_charges(TIME, integral, vctrl, [(1, "low", 0.45, 28e-9, 80e-9)])
    assert charges[1, "low"] == pytest.approx(0.25)


def test_cycle_charge_at_a_wrong_level_fails():
    with pytest.raises(MeasureError):
        bench.cycle_charges(TIME, np.zeros_like(TIME), np.full_like(TIME, 0.5),
                            [(1, "low", 0.45, 28e-9, 80e-9)])


# ------------------------------------------------------------------------------
# Static offset
# ------------------------------------------------------------------------------

def test_offset_of_known_charges():
    charges = {(1, "low"): 0.1, (1, "high"): -0.02}       # fC
    currents = {(1, "low"): 2.0, (1, "high"): 2.0}        # uA
    worst, key, per_edge = bench.offset_ps(charges, currents)
    assert worst == pytest.approx(50.0)
    assert key == (1, "low")
    assert per_edge == pytest.approx({"low": 50.0, "high": -10.0})


def test_offset_divides_by_each_code_own_current():
    charges = {(1, "low"): 0.1, (15, "low"): 0.9}
    currents = {(1, "low"): 2.0, (15, "low"): 30.0}
    worst, key, _ = bench.offset_ps(charges, currents)
    assert worst == pytest.approx(50.0)
    assert key == (1, "low")


def test_offset_takes_the_worst_magnitude_in_either_order():
    first = {(1, "low"): -0.12, (2, "low"): 0.1}
    second = {(2, "low"): 0.1, (1, "low"): -0.12}
    currents = {(1, "low"): 2.0, (2, "low"): 4.0}
    for charges in (first, second):
        worst, key, per_edge = bench.offset_ps(charges, currents)
        assert worst == pytest.approx(60.0)
        assert key == (1, "low")
        assert per_edge["low"] == pytest.approx(-60.0)


@pytest.mark.parametrize("charges, currents", [
    ({}, {}),
    ({(1, "low"): 0.1}, {(2, "low"): 2.0}),
    ({(1, "low"): 0.1}, {(1, "low"): 0.0}),
    ({(1, "low"): float("nan")}, {(1, "low"): 2.0}),
])
def test_offset_rejects_missing_or_garbled_input(charges, currents):
    with pytest.raises(MeasureError):
        bench.offset_ps(charges, currents)


# ------------------------------------------------------------------------------
# Schedule and decks
# ------------------------------------------------------------------------------

class FakeSetup:
    vdd = 1.2

    def preamble(self):
        return ".include header.spice\n"


def test_code_bits_put_leg0_first():
    assert bench.bits(1) == [1, 0, 0, 0]
    assert bench.bits(8) == [0, 0, 0, 1]
    assert bench.bits(7) == [1, 1, 1, 0]


def test_gray_order_holds_every_code_once_and_moves_one_leg_a_step():
    assert sorted(bench.GRAY) == list(bench.CODES)
    for a, b in zip(bench.GRAY, bench.GRAY[1:]):
        assert bin(a ^ b).count("1") == 1


def test_schedule_gives_every_code_both_edges_after_it_settles():
    plan = bench.schedule(1.2)
    keys = [(code, name) for code, name, *_ in plan["cycles"]]
    assert sorted(keys) == sorted((c, e) for c in bench.CODES for e in ("low", "high"))
    switches = [time for time, _ in plan["codes"]]
    for code, name, level, start, stop in plan["cycles"]:
        active = [c for time, c in plan["codes"] if time <= start][-1]
        assert active == code
        last_switch = max(time for time in switches if time <= start)
        assert start + bench.LEAD - last_switch >= bench.CODE_SETTLE - 1e-12
        assert not any(start < time < stop for time in switches)
        assert not any(start < time < stop for time, _ in plan["hold"])
    assert plan["stop"] >= max(c[4] for c in plan["cycles"])


@pytest.mark.parametrize("lock_cycles", [1, 8])
def test_schedule_reads_the_last_of_the_aligned_cycles(lock_cycles):
    plan = bench.schedule(1.2, codes=[1, 5], steps=False, lock_cycles=lock_cycles)
    assert len(plan["cycles"]) == 4
    for code, name, level, start, stop in plan["cycles"]:
        switch = max(time for time, _ in plan["codes"] + plan["hold"] if time <= start)
        ref = sorted(rise for rise, _ in plan["ref"] if switch < rise <= stop)
        fb = sorted(rise for rise, _ in plan["fb"] if switch < rise <= stop)
        assert ref == fb
        # every aligned edge of this code, and only its last inside the read window
        assert len(ref) == lock_cycles
        inside = [rise for rise in ref if start <= rise <= stop]
        assert inside == [ref[-1]]
        assert ref[-1] - ref[0] == pytest.approx((lock_cycles - 1) * bench.REF_PERIOD)


def test_bench_pulses_before_it_reads():
    assert bench.LOCK_CYCLES >= 7


def test_schedule_edges_sit_at_vmid_plus_and_minus_the_half_window():
    plan = bench.schedule(1.14)
    levels = {name: level for _, name, level, *_ in plan["cycles"]}
    assert levels == {"low": pytest.approx(0.42), "high": pytest.approx(0.72)}


def test_clock_pulses_must_not_overlap():
    with pytest.raises(MeasureError):
        bench.clock_points(1.2, [(10e-9, 20e-9), (15e-9, 25e-9)])


def test_pwl_refuses_falling_time():
    with pytest.raises(MeasureError):
        bench.pwl([(0, 0), (2e-9, 1), (1e-9, 0)])


def test_transient_deck_drives_the_pump_from_the_pfd_into_the_filter():
    deck = bench.transient_deck(FakeSetup(), bench.schedule(1.2), "waves.txt")
    assert "xpfd      ref fb en up dn" in deck
    assert "xpump     up dn leg0 leg1 leg2 leg3 en ibias_cp vctrl vdd 0  charge_pump" in deck
    assert "loop_filter" in deck and " bias\n" in deck
    assert not any(line.split()[:1] == ["ibias"] for line in deck.splitlines())


def test_current_deck_sweeps_every_code_both_ways():
    deck = bench.current_deck(FakeSetup())
    for low in range(8):
        assert f"wrdata up_{low}.txt" in deck
        assert f"wrdata dn_{low}.txt" in deck
    assert deck.count("dc vctrl 0.3") == 16
    assert deck.count("vleg3 0 1.2 1.2") == 16 + len(bench.FOLLOWER_CODES)
    assert "xbias     en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd 0  bias" in deck
    assert not any(line.split()[:1] == ["ibias"] for line in deck.splitlines())


def test_current_deck_at_the_window_edges_has_two_points_a_pass_and_no_power():
    edges = bench.lock_edges(1.2)
    deck = bench.current_deck(FakeSetup(), follower=False, span=(edges["low"], edges["high"]),
                              step=2 * bench.LOCK_HALF, power=False)
    sweeps = [line for line in deck.splitlines() if line.startswith("dc ")]
    assert sweeps == ["dc vctrl 0.45 0.750001 0.3 vleg3 0 1.2 1.2"] * 16
    assert "op" not in deck.split() and "idle_" not in deck


def test_current_deck_of_one_code_has_no_outer_source():
    deck = bench.current_deck(FakeSetup(), [7], False, upper=False, power=False)
    sweeps = [line for line in deck.splitlines() if line.startswith("dc ")]
    assert sweeps == ["dc vctrl 0.3 0.900001 0.05"] * 2


def write_sweep(path, volts, amps):
    path.write_text("".join(f"{v:.6e} {a:.6e}\n" for v, a in zip(volts, amps)))


def fake_sweeps(tmp_path, monkeypatch, upper, drop=None):
    """Stand-in for ngspice: up sources 2 uA a leg unit, dn sinks 1 % less."""
    volts = [0.45, 0.75]

    def run_timed(deck, name, workdir):
        for low in range(8) if upper else [7]:
            codes = (low, low + 8) if upper else (low,)
            for name, sign, scale in (("up", 1, 1.0), ("dn", -1, 0.99)):
                if (name, low) == drop:
                    continue
                amps = [sign * scale * 2e-6 * code for code in codes for _ in volts]
                write_sweep(tmp_path / f"{name}_{low}.txt", volts * len(codes), amps)
        return "", {}, 1.5

    monkeypatch.setattr(bench, "run_timed", run_timed)
    return bench.measure_currents(FakeSetup(), tmp_path, range(8) if upper else [7], False,
                                  (0.45, 0.75), 0.3, upper, power=False)


def test_measured_currents_split_each_pass_into_its_two_codes(tmp_path, monkeypatch):
    currents, idle, power, cpu = fake_sweeps(tmp_path, monkeypatch, upper=True)
    assert sorted(currents) == list(range(16))
    volts, up, down = currents[13]
    assert list(volts) == [0.45, 0.75]
    assert up == pytest.approx([26.0, 26.0]) and down == pytest.approx([25.74, 25.74])
    assert currents[5][1] == pytest.approx([10.0, 10.0])
    assert idle == {} and np.isnan(power) and cpu == 1.5


def test_measured_currents_of_one_code_keep_the_whole_pass(tmp_path, monkeypatch):
    currents, _, _, _ = fake_sweeps(tmp_path, monkeypatch, upper=False)
    assert sorted(currents) == [7]
    assert currents[7][1] == pytest.approx([14.0, 14.0])
    assert currents[7][2] == pytest.approx([13.86, 13.86])


def test_measured_currents_with_a_missing_sweep_fail(tmp_path, monkeypatch):
    with pytest.raises(SimulationError):
        fake_sweeps(tmp_path, monkeypatch, upper=True, drop=("dn", 3))


def test_one_pass_read_as_two_codes_fails(tmp_path, monkeypatch):
    fake_sweeps(tmp_path, monkeypatch, upper=False)
    with pytest.raises(MeasureError):
        bench.measure_currents(FakeSetup(), tmp_path, [7], False, (0.45, 0.75), 0.3, True,
                               power=False)


# ------------------------------------------------------------------------------
# Leg change under a running pump
# ------------------------------------------------------------------------------

def test_leg_change_switches_midway_between_two_pulses():
    plan = bench.change_schedule()
    assert [code for _, code in plan["codes"]] == list(bench.CHANGE_CODES)
    assert len(plan["before"]) == bench.CHANGE_BEFORE
    assert len(plan["after"]) == bench.CHANGE_AFTER
    last_edge = plan["before"][-1][0] + bench.LEAD
    assert plan["switch"] - last_edge == pytest.approx(bench.REF_PERIOD / 2)
    assert plan["before"][-1][0] < plan["switch"] < plan["after"][0][0]
    windows = plan["before"] + plan["after"]
    assert all(a[1] == pytest.approx(b[0]) for a, b in zip(windows, windows[1:]))
    assert plan["stop"] == pytest.approx(windows[-1][1])


def test_leg_change_has_fb_late_in_every_cycle():
    plan = bench.change_schedule()
    for (ref, _), (fb, _) in zip(plan["ref"], plan["fb"]):
        assert fb - ref == pytest.approx(bench.FB_LATE)
    assert plan["hold"][-1][0] < plan["ref"][0][0]


def test_leg_change_deck_presets_vctrl_from_the_bias_block():
    deck = bench.change_deck(FakeSetup(), bench.change_schedule(), "waves.txt")
    assert "xbias     en preset_lo preset_hi ibias_cp ibias_vco vmid vdd 0  bias" in deck
    assert "xfilter   vfilter vmid hold vdd 0  loop_filter" in deck
    assert "vpreset" not in deck
    assert not any(line.split()[:1] == ["ibias"] for line in deck.splitlines())


def ports_of_cells():
    ports = {}
    for path in (ROOT / "spice").glob("*.spice"):
        for line in path.read_text().splitlines():
            words = line.split()
            if words[:1] == [".subckt"]:
                ports[words[1]] = len(words) - 2
    return ports


@pytest.mark.parametrize("deck", ["transient", "current", "change"])
def test_every_cell_of_the_project_gets_all_its_pins(deck):
    text = {"transient": lambda: bench.transient_deck(FakeSetup(), bench.schedule(1.2), "w.txt"),
            "current": lambda: bench.current_deck(FakeSetup()),
            "change": lambda: bench.change_deck(FakeSetup(), bench.change_schedule(), "w.txt")}
    ports = ports_of_cells()
    used = set()
    for line in text[deck]().splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[-1] in ports:
            assert len(words) - 2 == ports[words[-1]], line
            used.add(words[-1])
    assert {"bias", "charge_pump"} <= used


def test_window_charges_read_a_millivolt_a_femtocoulomb():
    integral = np.where(TIME > 30e-9, 2.0e-3, 0.0) + np.where(TIME > 70e-9, -0.5e-3, 0.0)
    charges = bench.window_charges(TIME, integral, [(10e-9, 50e-9), (50e-9, 90e-9)])
    assert charges == pytest.approx([2.0, -0.5])


def test_window_charges_need_windows_inside_the_run():
    with pytest.raises(MeasureError):
        bench.window_charges(TIME, np.zeros_like(TIME), [])
    with pytest.raises(MeasureError):
        bench.window_charges(TIME, np.zeros_like(TIME), [(50e-9, 120e-9)])


def test_settle_figures_of_a_known_recovery():
    charges = [-8.0, -1.5, 3.0, 7.0, 7.5, 7.7, 7.7, 7.7, 7.7]
    settled, worst, cycles = bench.settle_figures(charges)
    assert settled == pytest.approx(7.7)
    assert worst == pytest.approx(-15.7)
    assert cycles == 4                          # 7.0 is 9 % low, 7.5 is within 5 %


def test_settle_figures_of_a_clean_change():
    settled, worst, cycles = bench.settle_figures([7.6, 7.7, 7.7, 7.7, 7.7])
    assert settled == pytest.approx(7.7)
    assert worst == pytest.approx(-0.1)
    assert cycles == 0


def test_settle_figures_count_a_late_excursion():
    charges = [7.7, 7.7, 9.0, 7.7, 7.7, 7.7, 7.7]
    assert bench.settle_figures(charges)[2] == 3


def test_settle_figures_take_the_larger_error_of_either_sign():
    high_first = [10.0, 5.0, 8.0, 8.0, 8.0, 8.0]
    low_first = [5.0, 10.0, 8.0, 8.0, 8.0, 8.0]
    low_larger = [9.0, 5.0, 8.0, 8.0, 8.0, 8.0]
    assert bench.settle_figures(high_first)[1] == pytest.approx(-3.0)
    assert bench.settle_figures(low_first)[1] == pytest.approx(-3.0)
    assert bench.settle_figures(low_larger)[1] == pytest.approx(-3.0)
    assert bench.settle_figures([11.0, 6.0, 8.0, 8.0, 8.0, 8.0])[1] == pytest.approx(3.0)


def test_settle_figures_of_a_negative_charge():
    settled, worst, cycles = bench.settle_figures([6.0, -7.0, -8.0, -8.0, -8.0, -8.0])
    assert settled == pytest.approx(-8.0)
    assert worst == pytest.approx(14.0)
    assert cycles == 2


@pytest.mark.parametrize("charges", [
    [],
    [7.7, 7.7, 7.7, 7.7],                       # no cycle beyond the settled ones
    [7.7, 7.7, float("nan"), 7.7, 7.7],
    [1.0, 2.0, 4.0, 6.0, 7.0],                  # still rising at the end
    [1.0, 0.0, 0.0, 0.0, 0.0],                  # no settled charge to compare with
    [[7.7, 7.7], [7.7, 7.7], [7.7, 7.7]],
])
def test_settle_figures_reject_missing_or_unsettled_input(charges):
    with pytest.raises(MeasureError):
        bench.settle_figures(charges)


# ------------------------------------------------------------------------------
# DN-only interval
# ------------------------------------------------------------------------------

def test_schedule_ends_the_steps_with_a_dn_only_interval_at_the_top_code():
    plan = bench.schedule(1.2, steps=True, cycles=False, top=10)
    code, start, stop = plan["dn_only"]
    assert code == 10 and stop - start == pytest.approx(bench.REF_PERIOD)
    assert plan["codes"][-1][1] == 10
    assert start - plan["codes"][-1][0] >= bench.STEP_SETTLE - 1e-12
    fb = [rise for rise, _ in plan["fb"] if start <= rise < stop]
    ref = [rise for rise, _ in plan["ref"] if start <= rise < stop]
    # fb leads, so the interval is DN alone
    assert fb == [pytest.approx(start)] and ref == [pytest.approx(start + bench.DN_ONLY)]
    assert plan["stop"] >= stop
    assert bench.schedule(1.2, steps=True, cycles=False)["dn_only"] is None
    with pytest.raises(MeasureError):
        bench.schedule(1.2, steps=False, top=10)


def test_top_codes_cover_every_corner_of_the_loop():
    assert set(bench.TOP_CODES) == {"tt", "ss", "ff"}
    assert all(code in bench.CODES for code in bench.TOP_CODES.values())


def test_largest_excursion_keeps_its_sign_and_window():
    t = np.linspace(0, 40e-9, 4001)
    v = np.where((t > 5e-9) & (t < 6e-9), 0.012, 0.0) + np.where((t > 25e-9) & (t < 26e-9), -0.03, 0.0)
    peak, when = bench.largest_excursion(t, v, 0.0, 20e-9)
    assert peak == pytest.approx(0.012) and 5e-9 < when < 6e-9
    peak, _ = bench.largest_excursion(t, v, 0.0, 40e-9)
    assert peak == pytest.approx(-0.03)
    peak, _ = bench.largest_excursion(t, -v, 0.0, 40e-9)
    assert peak == pytest.approx(0.03)
    with pytest.raises(MeasureError):
        bench.largest_excursion(t, v, 30e-9, 50e-9)
    with pytest.raises(MeasureError):
        bench.largest_excursion(t, v[:-1], 0.0, 20e-9)
    with pytest.raises(MeasureError):
        bench.largest_excursion(t, np.where(t > 10e-9, np.nan, v), 0.0, 20e-9)
