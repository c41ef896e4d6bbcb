# ==============================================================================
# test_bias.py : bias bench measurements, settling time and wiring
# ==============================================================================

import importlib.util
import math
import pathlib

from types import SimpleNamespace

import numpy as np
import pytest

from tabby import fit as fitting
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


# ------------------------------------------------------------------------------
# Preset levels
# ------------------------------------------------------------------------------

def level_wave(levels):
    t = np.linspace(0, 3.5e-6, 3501)
    v = np.empty_like(t)
    for (_, start, stop), level in zip(bench.LEVEL_PHASES, levels):
        v[(t >= start) & (t <= stop)] = level
    return t, v


def test_preset_levels_read_each_phase_end():
    t, v = level_wave((0.6, 0.45, 0.75))
    # the start-up transient of the first phase is left out of the reading
    v[t < 0.5e-6] = 0.0
    figures = bench.preset_levels(t, v)
    assert figures == pytest.approx({"preset_mid_v": 0.6, "preset_low_v": 0.45,
                                     "preset_high_v": 0.75})


@pytest.mark.parametrize("levels", [(0.6, 0.75, 0.45), (0.45, 0.6, 0.75), (0.6, 0.6, 0.75)])
def test_preset_levels_out_of_order_fail(levels):
    t, v = level_wave(levels)
    with pytest.raises(MeasureError):
        bench.preset_levels(t, v)


def test_preset_levels_reject_short_or_garbled_record():
    t, v = level_wave((0.6, 0.45, 0.75))
    with pytest.raises(MeasureError):
        bench.preset_levels(t[t < 3e-6], v[t < 3e-6])
    with pytest.raises(MeasureError):
        bench.preset_levels(t, v[:-1])
    v[-10] = np.nan
    with pytest.raises(MeasureError):
        bench.preset_levels(t, v)


# ------------------------------------------------------------------------------
# Ring restart
# ------------------------------------------------------------------------------

VDD = 1.2
ON_AT = bench.OFF_AT + bench.RESTART_OFF
BYPASS_FALL = 0.4e-6
ARMING = 20e-9


def ring_wave(t, before, after):
    """Sine ring at before until the bias goes off, stopped while off, at after since."""
    frequency = np.where(t < bench.OFF_AT, before, np.where(t < ON_AT, 0.0, after))
    phase = np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(t))])
    return VDD / 2 + VDD / 2 * np.sin(2 * np.pi * phase)


def restart_record(before=500e6, after=500e6, fast_level=0.0):
    t = np.arange(0, ON_AT + bench.FIRST_WINDOW[1] + bench.RESTART_MARGIN, 10e-12)
    off = (t >= bench.OFF_AT) & (t < ON_AT)
    armed = (t >= bench.OFF_AT + ARMING) & (t < ON_AT + BYPASS_FALL)
    timer = np.where(off, 1.18, 0.02)
    fast = np.where(armed, VDD, fast_level)
    data = np.column_stack([ring_wave(t, before, after), timer, fast, VDD - fast,
                            np.full_like(t, 0.45), np.full_like(t, 0.6)])
    return t, data


def test_window_frequency_reads_each_side_of_a_step():
    t = np.arange(0, 2e-6, 10e-12)
    v = ring_wave(t, 500e6, 400e6)
    assert bench.window_frequency(t, v, 0.6, 50e-9, 450e-9) == pytest.approx(500e6, rel=1e-4)
    assert bench.window_frequency(t, v, 0.6, 1.0e-6, 1.9e-6) == pytest.approx(400e6, rel=1e-4)


def test_window_frequency_rejects_short_or_garbled_record():
    t = np.arange(0, 1e-6, 10e-12)
    v = ring_wave(t, 500e6, 500e6)
    with pytest.raises(MeasureError):
        bench.window_frequency(t, v, 0.6, 0.5e-6, 1.5e-6)
    with pytest.raises(MeasureError):
        bench.window_frequency(t, v, 0.6, 0.5e-6, 0.51e-6)
    with pytest.raises(MeasureError):
        bench.window_frequency(t, v, 0.6, 0.6e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        bench.window_frequency(t, np.full_like(t, 0.2), 0.6, 0.1e-6, 0.9e-6)
    v[len(v) // 2] = np.nan
    with pytest.raises(MeasureError):
        bench.window_frequency(t, v, 0.6, 0.1e-6, 0.9e-6)


@pytest.mark.parametrize("before, after", [(500e6, 495e6), (495e6, 500e6)])
def test_restart_figures_in_both_orders(before, after):
    t, data = restart_record(before, after)
    figures = bench.restart_figures(t, data, VDD, ON_AT)
    assert figures["ring_settled_mhz"] == pytest.approx(before * 1e-6, rel=1e-4)
    assert figures["ring_window_mhz"] == pytest.approx(after * 1e-6, rel=1e-4)
    assert figures["ring_restart_pct"] == pytest.approx((after / before - 1) * 100, abs=2e-3)
    assert figures["timer_off_v"] == pytest.approx(1.18)
    assert figures["timer_on_mv"] == pytest.approx(20)
    assert figures["bypass_armed_ns"] == pytest.approx(ARMING * 1e9, abs=0.1)
    assert figures["bypass_open_us"] == pytest.approx(BYPASS_FALL * 1e6, abs=1e-4)
    assert figures["bypass_on_mv"] == pytest.approx(0.0)
    assert figures["fixed_error_mv"] == pytest.approx(0.0)
    # a 1 % step is beyond the bound of half a count in 64
    assert bench.restart_failures(figures, VDD)


@pytest.mark.parametrize("after", [500.5e6, 499.5e6])
def test_restart_within_half_a_count_passes(after):
    t, data = restart_record(500e6, after)
    figures = bench.restart_figures(t, data, VDD, ON_AT)
    assert bench.restart_failures(figures, VDD) == []


def test_restart_fails_on_a_bypass_left_on():
    t, data = restart_record(fast_level=0.3)
    figures = bench.restart_figures(t, data, VDD, ON_AT)
    assert figures["bypass_on_mv"] == pytest.approx(300)
    assert bench.restart_failures(figures, VDD)


def test_crossing_after_finds_each_edge_of_the_bypass():
    t = np.linspace(0, 2e-6, 2001)
    fast = np.where((t > 0.5e-6) & (t < 0.8e-6), VDD, 0.0)
    assert bench.crossing_after(t, fast, 0.6e-6, 0.6, "fall", "fast") == pytest.approx(
        0.2e-6, abs=1e-9)
    assert bench.crossing_after(t, fast, 0.2e-6, 0.6, "rise", "fast") == pytest.approx(
        0.3e-6, abs=1e-9)


def test_crossing_after_rejects_a_bypass_not_re_armed_or_garbled():
    t = np.linspace(0, 2e-6, 2001)
    fast = np.where((t > 0.5e-6) & (t < 0.8e-6), VDD, 0.0)
    with pytest.raises(MeasureError):
        bench.crossing_after(t, fast, 1.0e-6, 0.6, "fall", "fast")
    with pytest.raises(MeasureError):
        bench.crossing_after(t, fast, 0.6e-6, 0.6, "rise", "fast")
    with pytest.raises(MeasureError):
        bench.crossing_after(t, np.full_like(t, VDD), 0.6e-6, 0.6, "fall", "fast")
    with pytest.raises(MeasureError):
        bench.crossing_after(t, fast[:-1], 0.6e-6, 0.6, "fall", "fast")
    with pytest.raises(MeasureError):
        bench.crossing_after(t, fast, 3e-6, 0.6, "fall", "fast")
    fast[1500] = np.nan
    with pytest.raises(MeasureError):
        bench.crossing_after(t, fast, 0.6e-6, 0.6, "fall", "fast")


def test_restart_figures_reject_a_stopped_ring_or_garbled_record():
    t, data = restart_record()
    with pytest.raises(MeasureError):
        bench.restart_figures(t, data[:, :5], VDD, ON_AT)
    with pytest.raises(MeasureError):
        bench.restart_figures(t[:-1], data, VDD, ON_AT)
    garbled = data.copy()
    garbled[t > ON_AT + 0.1e-6, 4] = np.nan
    with pytest.raises(MeasureError):
        bench.restart_figures(t, garbled, VDD, ON_AT)
    data[t > ON_AT, 0] = 0.0
    with pytest.raises(MeasureError):
        bench.restart_figures(t, data, VDD, ON_AT)


# ------------------------------------------------------------------------------
# Wiring in every deck
# ------------------------------------------------------------------------------

def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_wiring", ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fake_setup(tmp_path):
    return SimpleNamespace(vdd=1.2, workdir=tmp_path,
                           preamble=lambda *args, **kwargs: "* models and cells\n")


def subckt_ports(name):
    text = (ROOT / "spice" / f"{name}.spice").read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith(f".subckt {name} "))
    return line.split()[2:]


def decks(tmp_path):
    setup = fake_setup(tmp_path)
    cp, spur, divider, jitter, loop, filters = (load(name) for name in
                                                ("cp", "spur", "divider", "jitter", "loop",
                                                 "loop_filter"))
    changes, toggles, stop = divider.schedule((8, 16), 800e6)
    return {
        "bias ramp": bench.ramp_deck(setup, bench.RAMP, "x.txt"),
        "bias levels": bench.level_deck(setup, "x.txt"),
        "bias restart": bench.restart_deck(setup, "x.txt"),
        "filter ac": filters.ac_deck(setup, "x.txt"),
        "filter taps": filters.tap_deck(setup, "x.txt"),
        "filter leak": filters.leak_deck(setup),
        "cp transient": cp.transient_deck(setup, cp.schedule(1.2), "x.txt"),
        "cp currents": cp.current_deck(setup),
        "spur ripple": spur.ripple_deck(setup, 5, 0.56, 25e-12, 3, "x.txt"),
        "divider top": divider.top_deck(setup, "top", changes, toggles, stop, "x.txt"),
        "jitter ring": jitter._ring_wiring(setup, 5),
        "jitter loop noise": jitter.loop_noise_deck(setup, 5, 0.56, "x.raw"),
        "fit pump": fitting.pump_deck(setup, [4], "x{code}.txt"),
        "fit ring": fitting.ring_deck(setup, [5], [0.45, 0.6], "x{band}.txt"),
        "fit divider": fitting.divider_deck(setup, "x.txt"),
        "loop": loop.deck(setup, tmp_path / "cells.spice", 5, 1e-6, 10e-9, 20e-9),
        "loop ring": loop.ring_deck(setup, tmp_path / "cells.spice", 5, 0.6, 1e-6, "x.dat"),
    }


def instances(text):
    text = text.replace("\n+", " ")
    return [line.split() for line in text.splitlines() if line[:1] in ("x", "X")]


def test_every_bias_instance_takes_the_block_ports(tmp_path):
    ports = subckt_ports("bias")
    assert ports == ["en", "preset_lo", "preset_hi", "ibias_cp", "ibias_vco", "vpreset",
                     "vdd", "vss"]
    for name, text in decks(tmp_path).items():
        if name == "loop":
            # the whole top, checked below
            continue
        found = [line for line in instances(text) if line[-1] == "bias"]
        assert len(found) == 1, name
        assert len(found[0]) == len(ports) + 2, name
        assert found[0][2:4] == ["preset_lo", "preset_hi"], name
        assert found[0][6] == "vpreset", name


STATIC = ("filter ac", "filter leak", "bias ramp", "bias restart", "cp transient", "cp currents", "spur ripple",
          "divider top", "jitter ring", "jitter loop noise", "fit pump", "fit ring",
          "fit divider", "loop", "loop ring")


def test_static_decks_tie_both_selects_low_through_kit_inverters(tmp_path):
    texts = decks(tmp_path)
    for name in STATIC:
        lines = instances(texts[name])
        for net in ("preset_lo", "preset_hi"):
            drivers = [line for line in lines if line[1] == net]
            assert len(drivers) == 1 and drivers[0][-1] == "sg13g2_inv_1", (name, net)
            source = drivers[0][2]
            if source in ("vdd", "vbench"):
                continue
            # a buffer of two kit inverters from a source held at 0 V
            first = [line for line in lines if line[1] == source]
            assert len(first) == 1 and first[0][-1] == "sg13g2_inv_1", (name, net)
            level = [words for words in (line.split() for line in texts[name].splitlines())
                     if len(words) > 1 and words[0][0] in "vV" and words[1] == first[0][2]]
            assert len(level) == 1 and level[0][3:] == ["dc", "0"], (name, net)


def test_restart_deck_enables_ring_and_bias_from_one_node(tmp_path):
    lines = instances(decks(tmp_path)["bias restart"])
    ring = [line for line in lines if line[-1] == "ring_vco"]
    bias = [line for line in lines if line[-1] == "bias"]
    assert len(ring) == 1 and len(bias) == 1
    ports = subckt_ports("ring_vco")
    assert len(ring[0]) == len(ports) + 2
    assert ring[0][1 + ports.index("en")] == bias[0][1] == "en"
    assert ring[0][1 + ports.index("ibias")] == "ibias_vco"


def test_loop_deck_wires_every_port_of_the_top(tmp_path):
    ports = subckt_ports("tabby_pll")
    assert ports[ports.index("hold"):ports.index("hold") + 4] == ["hold", "preset_lo",
                                                                  "preset_hi", "cp_en"]
    top = [line for line in instances(decks(tmp_path)["loop"]) if line[-1] == "tabby_pll"]
    assert len(top) == 1
    assert top[0][1:-1] == ports[:-1] + ["0"]
