# ==============================================================================
# test_behaviour.py : behavioural loop models, decks and traces
# ==============================================================================

import pathlib

import numpy as np
import pytest

from tabby import behaviour, measure
from tabby import fit as fitting

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TREF = behaviour.TREF


@pytest.fixture(scope="module")
def fit():
    return fitting.Fit.load(CASES / "fit_tt.json")


def square(t, edges, vdd, width=2e-9, rise=40e-12):
    """A clock of given rising edges, high for width, with linear edges."""
    v = np.zeros_like(t)
    for edge in edges:
        up = np.clip((t - edge) / rise + 0.5, 0, 1)
        down = np.clip((t - edge - width) / rise + 0.5, 0, 1)
        v += vdd * (up - down)
    return v


# ------------------------------------------------------------------------------
# Oscillator and divider
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratios", [(8, 16), (16, 8)])
def test_oscillator_frequency_and_ratio(fit, tmp_path, ratios):
    rates = []
    for n in ratios:
        edges = behaviour.oscillator_edges(fit, tmp_path / f"n{n}", 4, n, 0.52, 40)
        rates.append((edges.size - 1) / (edges[-1] - edges[0]))
        # between the model's own tuning points, so the curve is interpolated
        assert rates[-1] == pytest.approx(fitting.frequency(fit, 4, 0.52) / n, rel=1e-4)
    assert rates[0] / rates[1] == pytest.approx(ratios[1] / ratios[0], rel=1e-4)


def test_oscillator_odd_ratio_uses_swallow(fit, tmp_path):
    edges = behaviour.oscillator_edges(fit, tmp_path, 9, 9, 0.6, 30)
    rate = (edges.size - 1) / (edges[-1] - edges[0])
    assert rate == pytest.approx(fitting.frequency(fit, 9, 0.6) / 9, rel=1e-4)


# ------------------------------------------------------------------------------
# Trace measurements on known signals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [300e-12, -300e-12])
def test_trace_phase_error_sign_and_size(offset):
    vdd = 1.2
    t = np.arange(0, 30 * TREF, 5e-12)
    ref_edges = 10e-9 + TREF * np.arange(29)
    fb_edges = ref_edges + offset
    columns = np.column_stack([square(t, ref_edges, vdd), square(t, fb_edges, vdd),
                               np.full_like(t, 0.6), np.zeros_like(t)])
    trace = behaviour.trace_from(t, columns, ["clk_ref", "fb", "vctrl", "hold"], vdd, 5e-9)
    assert trace.errors == pytest.approx(np.full(trace.errors.size, offset), abs=1e-13)
    assert trace.ref.size == trace.fb.size == 29
    assert trace.vctrl == pytest.approx(0.6)
    assert not trace.signals["hold"][1].any()


def test_trace_lock_time_from_start():
    vdd = 1.2
    t = np.arange(0, 60 * TREF, 5e-12)
    ref_edges = 10e-9 + TREF * np.arange(59)
    # 1 ns late for the first ten cycles, then 100 ps late
    fb_edges = ref_edges + np.where(np.arange(59) < 10, 1e-9, 100e-12)
    columns = np.column_stack([square(t, ref_edges, vdd), square(t, fb_edges, vdd),
                               np.full_like(t, 0.6)])
    trace = behaviour.trace_from(t, columns, ["clk_ref", "fb", "vctrl"], vdd, 5e-9)
    assert trace.lock_time() == pytest.approx(ref_edges[10] - 5e-9, abs=1e-12)


def test_trace_rejects_missing_columns():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(measure.MeasureError):
        behaviour.trace_from(t, np.zeros((100, 2)), ["clk_ref", "fb"], 1.2, 0)


def test_trace_rejects_flat_feedback():
    vdd = 1.2
    t = np.arange(0, 10 * TREF, 5e-12)
    ref = square(t, 10e-9 + TREF * np.arange(9), vdd)
    columns = np.column_stack([ref, np.zeros_like(t), np.zeros_like(t)])
    with pytest.raises(measure.MeasureError):
        behaviour.trace_from(t, columns, ["clk_ref", "fb", "vctrl"], vdd, 0)


def test_trace_rises_of_unrecorded_signal():
    trace = behaviour.Trace(np.zeros(2), np.zeros(2), np.zeros(2), np.zeros(2), np.zeros(2), 0)
    with pytest.raises(measure.MeasureError):
        trace.rises("locked")


# ------------------------------------------------------------------------------
# Loop runs
# ------------------------------------------------------------------------------

def enable_trace(rise):
    """A trace whose clk_en rises once at the given time."""
    t = np.linspace(0, 40e-6, 4001)
    trace = behaviour.Trace(np.zeros(2), np.zeros(2), np.zeros(2), np.zeros(2), np.zeros(2), 0)
    trace.signals["clk_en"] = (t, t >= rise)
    return trace


def test_cold_start_from_reset_release():
    value = behaviour.cold_start_of(enable_trace(10.7e-6), 16, 16e-6)
    assert value == pytest.approx((10.7e-6 - behaviour.RESET_RELEASE) * 1e6, abs=0.011)


def test_cold_start_after_the_limit_or_never_raises():
    with pytest.raises(measure.MeasureError):
        behaviour.cold_start_of(enable_trace(17e-6), 16, 16e-6)
    with pytest.raises(measure.MeasureError):
        behaviour.cold_start_of(enable_trace(50e-6), 16, 16e-6)


def test_static_error_from_offset_charge_and_mismatch(fit, tmp_path):
    # In lock the pump's net charge is zero: Iup rp - Idn (rp + |e|) + q = 0
    trace = behaviour.run_loop(None, fit, tmp_path, "lock", controller=False, start="lock",
                               phase_error=0.2e-9, cycles=300)
    code = fitting.leg_code(fitting.choose_band(fit, 16), 16)
    up, down = fit.icp_up[code], fit.icp_dn[code]
    expected = -(fit.offset_charge[code] + (up - down) * fit.reset_pulse) / down
    assert np.mean(trace.errors[-20:]) == pytest.approx(expected, abs=2e-12)
    assert trace.lock_time() is not None


@pytest.mark.parametrize("offset, late", [(1.0e-9, "up_late"), (-1.0e-9, "dn_late")])
def test_late_bit_set_beyond_threshold(fit, tmp_path, offset, late):
    trace = behaviour.run_loop(None, fit, tmp_path, "late", controller=False, start="lock",
                               phase_error=offset, cycles=3)
    other = "dn_late" if late == "up_late" else "up_late"
    first = trace.ref[0]
    assert trace.rises(late).size and trace.rises(late)[0] < first + TREF
    assert not trace.signals[other][1].any()


def test_late_bit_clear_inside_threshold(fit, tmp_path):
    trace = behaviour.run_loop(None, fit, tmp_path, "early", controller=False, start="lock",
                               phase_error=0.8 * fit.late_threshold, cycles=3)
    assert not trace.signals["up_late"][1].any()
    assert not trace.signals["dn_late"][1].any()


def test_step_start_applies_the_phase_error(fit, tmp_path):
    trace = behaviour.run_loop(None, fit, tmp_path, "step", controller=False, start="step",
                               phase_error=2e-9, cycles=5)
    assert 1.9e-9 < trace.errors[0] < 2.1e-9


# ------------------------------------------------------------------------------
# Missing or wrong inputs
# ------------------------------------------------------------------------------

def test_missing_compiler_and_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(behaviour, "BUILT", tmp_path / "none")
    monkeypatch.setattr(behaviour.shutil, "which", lambda name: None)
    with pytest.raises(behaviour.BehaviourError):
        behaviour.compile_models(tmp_path)


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(behaviour, "MODEL", tmp_path)
    with pytest.raises(behaviour.BehaviourError):
        behaviour.compile_models(tmp_path)


def test_garbled_fit_fails(tmp_path):
    path = tmp_path / "fit.json"
    text = (CASES / "fit_tt.json").read_text().replace('"reset_pulse"', '"reset_pulses"')
    path.write_text(text)
    with pytest.raises(fitting.FitError):
        fitting.Fit.load(path)


@pytest.mark.parametrize("args", [dict(start="warm"), dict(transistors={"ring_vco"}),
                                  dict(start="cold", controller=False),
                                  dict(start="lock", controller=True), dict(n=17)])
def test_deck_rejects_bad_arguments(fit, tmp_path, args):
    options = dict(controller=False, start="lock")
    options.update(args)
    with pytest.raises(behaviour.BehaviourError):
        behaviour.loop_deck(None, fit, tmp_path, **options)


def test_controller_run_needs_every_code_the_leg_table_can_give(fit, tmp_path):
    one = fitting.Fit(**{**fit.__dict__, "codes": [4], "cpu_s": 0.0,
                         "icp_up": [v if k == 4 else 0.0 for k, v in enumerate(fit.icp_up)],
                         "icp_dn": [v if k == 4 else 0.0 for k, v in enumerate(fit.icp_dn)],
                         "offset_charge": [v if k == 4 else 0.0
                                           for k, v in enumerate(fit.offset_charge)]})
    with pytest.raises(fitting.FitError):
        behaviour.loop_deck(None, one, tmp_path, controller=True, start="cold", n=16, legs=4)


def test_run_without_a_divider_latency_fails(fit, tmp_path):
    bare = fitting.Fit(**{**fit.__dict__, "divider_latency": None})
    with pytest.raises(fitting.FitError):
        behaviour.loop_deck(None, bare, tmp_path, controller=False, start="lock", n=16, legs=4)
