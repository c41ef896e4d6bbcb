# ==============================================================================
# test_behaviour.py : behavioural loop models, decks and traces
# ==============================================================================

import pathlib
from types import SimpleNamespace

import numpy as np
import pytest

from tabby import behaviour, measure, spice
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


def test_oscillator_holds_the_end_frequency_outside_the_window(fit, tmp_path):
    rates = {}
    for vctrl in (0.25, 0.35, 0.85, 0.95):
        edges = behaviour.oscillator_edges(fit, tmp_path / f"v{vctrl}", 4, 16, vctrl, 30)
        rates[vctrl] = (edges.size - 1) / (edges[-1] - edges[0])
    assert rates[0.25] == pytest.approx(fitting.frequency(fit, 4, 0.35) / 16, rel=1e-4)
    assert rates[0.95] == pytest.approx(fitting.frequency(fit, 4, 0.85) / 16, rel=1e-4)
    assert rates[0.25] == pytest.approx(rates[0.35], rel=1e-4)
    assert rates[0.95] == pytest.approx(rates[0.85], rel=1e-4)


# ------------------------------------------------------------------------------
# Pump model
# ------------------------------------------------------------------------------

def test_card_lock_point_is_where_the_model_runs_at_the_target(fit, tmp_path):
    # A strongly bent band, and a target in the card's first segment (0.35 to
    # 0.475 V), which holds the fit's point at 0.45 V, so the two curves part there.
    table = [list(row) for row in fit.band_freq]
    table[4] = [300e6, 500e6, 800e6, 900e6, 1000e6]
    bent = fitting.Fit(**{**fit.__dict__, "cpu_s": 0.0, "band_freq": table})
    target = 400e6
    card = behaviour.card_lock_point(bent, 4, target)
    assert abs(card - fitting.lock_point(bent, 4, target)) > 1e-3
    assert behaviour.card_curve(bent, 4, card) == pytest.approx(np.log(target), abs=1e-9)
    edges = behaviour.oscillator_edges(bent, tmp_path, 4, 16, card, 40)
    rate = (edges.size - 1) / (edges[-1] - edges[0])
    assert rate == pytest.approx(target / 16, rel=2e-5)


def test_card_curve_holds_the_window_ends(fit):
    assert behaviour.card_curve(fit, 4, 0.2) == pytest.approx(np.log(fitting.frequency(fit, 4, 0.35)))
    assert behaviour.card_curve(fit, 4, 1.0) == pytest.approx(np.log(fitting.frequency(fit, 4, 0.85)))


def model_pump_currents(fit, tmp_path, code, up, down):
    """DC sweep of the behavioural pump with UP or DN held on, current into vctrl."""
    vdd = fit.vdd
    bits = " ".join(f"vleg{k} leg{k} 0 {vdd * ((code >> k) & 1)}\n" for k in range(4))
    deck = f"""* model pump sweep
.include {behaviour.MODEL / 'charge_pump.spice'}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vup up 0 {vdd * up}
vdn dn 0 {vdd * down}
{bits}
vbias vdd ibias 0
vctrl vctrl 0 0.6
xpump up dn leg0 leg1 leg2 leg3 en ibias vctrl vdd 0 charge_pump_model
{behaviour.pump_parameters(fit)}
.control
dc vctrl 0 {vdd} 0.01
wrdata pump.dat i(vctrl)
.endc
.end
"""
    spice.run(deck, "pump", tmp_path)
    volts, amps = spice.read_wrdata(tmp_path / "pump.dat", 1)
    return volts, amps[:, 0]


@pytest.mark.parametrize("code", [1, 4, 12])
def test_model_pump_follows_its_current_table(fit, tmp_path, code):
    volts, up = model_pump_currents(fit, tmp_path / "up", code, 1, 0)
    _, down = model_pump_currents(fit, tmp_path / "dn", code, 0, 1)
    # the case's table: full current inside, falling linearly over 0.3 V to either rail
    for vctrl in (0.35, 0.6, 0.85, 1.05):
        expected = fit.icp_up[code] * min(1, (fit.vdd - vctrl) / 0.3)
        assert np.interp(vctrl, volts, up) == pytest.approx(expected, rel=1e-3)
    for vctrl in (0.15, 0.6, 0.85):
        expected = fit.icp_dn[code] * min(1, vctrl / 0.3)
        assert np.interp(vctrl, volts, -down) == pytest.approx(expected, rel=1e-3)
    # held at the table's end value beyond its last point
    assert np.interp(1.2, volts, up) == pytest.approx(np.interp(1.15, volts, up), rel=1e-6)


def test_pump_tables_scale_each_code_to_its_fitted_current(fit):
    # code 4 fitted at 0.75 V, where its own table gives half the current of 0.6 V
    up_table = [list(row) for row in fit.pump_up_table]
    up_table[4] = [fit.icp_up[4] * (1 if v < 0.7 else 0.5) for v in fit.pump_points]
    vctrl = [0.75 if code == 4 else v for code, v in enumerate(fit.pump_vctrl)]
    moved = fitting.Fit(**{**fit.__dict__, "cpu_s": 0.0, "pump_up_table": up_table,
                           "pump_vctrl": vctrl})
    up, down = behaviour.pump_tables(moved)
    points = moved.pump_points
    assert np.interp(0.75, points, up[4]) == pytest.approx(fit.icp_up[4], rel=1e-9)
    assert np.interp(0.6, points, up[4]) == pytest.approx(2 * fit.icp_up[4], rel=1e-9)
    assert np.interp(0.75, points, down[4]) == pytest.approx(fit.icp_dn[4], rel=1e-9)
    assert np.interp(0.6, points, up[5]) == pytest.approx(fit.icp_up[5], rel=1e-9)
    assert not up[0].any()


def test_pump_parameters_without_a_current_table_fail(fit):
    bare = fitting.Fit(**{**fit.__dict__, "cpu_s": 0.0, "pump_points": [],
                          "pump_up_table": [], "pump_dn_table": [], "pump_vctrl": []})
    with pytest.raises(fitting.FitError):
        behaviour.pump_parameters(bare)


def model_pump_charge(fit, tmp_path, code, width, sign):
    """Charge into vctrl at 0.6 V of one UP (sign 1) or DN (sign -1) pulse of width
    alone, in C."""
    vdd = fit.vdd
    bits = " ".join(f"vleg{k} leg{k} 0 {vdd * ((code >> k) & 1)}\n" for k in range(4))
    pulse = f"pulse(0 {vdd} 1n 5p 5p {width - 5e-12:.6g} 100n)"
    up, down = (pulse, "0") if sign > 0 else ("0", pulse)
    deck = f"""* model pump pulse
.include {behaviour.MODEL / 'charge_pump.spice'}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vup up 0 {up}
vdn dn 0 {down}
{bits}
vbias vdd ibias 0
vctrl vctrl 0 0.6
xpump up dn leg0 leg1 leg2 leg3 en ibias vctrl vdd 0 charge_pump_model
{behaviour.pump_parameters(fit)}
.control
tran 1p 3n 0 1p
wrdata pulse.dat i(vctrl)
.endc
.end
"""
    spice.run(deck, "pulse", tmp_path)
    t, amps = spice.read_wrdata(tmp_path / "pulse.dat", 1)
    return float(np.trapezoid(amps[:, 0], t))


@pytest.mark.parametrize("sign", [1, -1])
def test_model_pump_slope_is_icp_near_zero_and_the_far_slope_beyond(fit, tmp_path, sign):
    code = 4
    far = [0.75 if c in fit.codes else 0.0 for c in range(16)]
    bent = fitting.Fit(**{**fit.__dict__, "cpu_s": 0.0, "pump_far": far})
    icp = fit.icp_up[code] if sign > 0 else fit.icp_dn[code]
    charge = {w: model_pump_charge(bent, tmp_path / f"w{w}", code, w * 1e-12, sign)
              for w in (30, 150, 350)}
    near_slope = charge[30] / 30e-12
    far_slope = (charge[350] - charge[150]) / 200e-12
    assert sign * near_slope == pytest.approx(icp, rel=0.05)
    assert sign * far_slope == pytest.approx(0.75 * icp, rel=0.03)
    # the same pump without a far slope carries Icp throughout
    plain = model_pump_charge(fit, tmp_path / "plain", code, 350e-12, sign)
    assert sign * plain == pytest.approx(icp * 350e-12, rel=0.03)


def test_garbled_far_slopes_of_a_fit_raise(fit):
    for far in ([0.75] * 16, [0.0] * 15, [0.0] + [2.0] * 15):
        with pytest.raises(fitting.FitError):
            fitting.Fit(**{**fit.__dict__, "cpu_s": 0.0, "pump_far": far})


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
    code = fitting.leg_code(fit, fitting.choose_band(fit, 16), 16)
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


def test_step_run_stops_once_lock_is_declared_and_held(fit, tmp_path):
    whole = behaviour.run_loop(None, fit, tmp_path, "whole", controller=True, start="step",
                               phase_error=2e-9, cycles=150)
    held = behaviour.run_loop(None, fit, tmp_path, "held", controller=True, start="step",
                              phase_error=2e-9, cycles=150, stop_held=(200e-12, 22))
    assert not whole.stopped and held.stopped
    declared = held.rises("locked")
    assert declared.size == 1 and declared[0] < held.times[-1] < whole.times[-1] - 50 * TREF
    # the lock and its 20 held cycles lie inside the shorter run
    assert held.lock_time() == pytest.approx(whole.lock_time())
    inside = np.abs(held.errors) < 200e-12
    assert inside[-22:].all()


STOP_TAIL = ("Reference value :  1.93872e-061 : condition met: stop  when v(ready) > 0.5\n"
             "doAnalyses: {}\n\ntran simulation interrupted\nngspice-45 done\n")


@pytest.mark.parametrize("message", ["pause requested",
                                     "Too many iterations without convergence"])
def test_held_stop_takes_the_interruption_after_its_breakpoint(message):
    log = STOP_TAIL.format(message)
    assert behaviour.HELD_STOP.search(log)
    assert not spice.ERRORS.search(behaviour.HELD_STOP.sub("", log))


@pytest.mark.parametrize("log", [
    "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n",
    STOP_TAIL.format("Timestep too small"),
    STOP_TAIL.format("pause requested").replace("v(ready)", "v(held)")])
def test_held_stop_leaves_other_failures_in_the_log(log):
    assert spice.ERRORS.search(behaviour.HELD_STOP.sub("", log))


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
                                  dict(start="lock", controller=True), dict(n=17),
                                  dict(stop_held=(200e-12, 22)),
                                  dict(start="step", controller=True, stop_held=(0, 22)),
                                  dict(start="step", controller=True, stop_held=(200e-12, 0)),
                                  dict(reltol=3e-3)])
def test_deck_rejects_bad_arguments(fit, tmp_path, args):
    options = dict(controller=False, start="lock")
    options.update(args)
    with pytest.raises(behaviour.BehaviourError):
        behaviour.loop_deck(None, fit, tmp_path, **options)


def only_code(fit, code):
    """fit with its pump fitted at one code alone."""
    def keep(values, empty=0.0):
        return [v if k == code else empty for k, v in enumerate(values)]
    blank = [0.0] * len(fit.pump_points)
    return fitting.Fit(**{**fit.__dict__, "codes": [code], "cpu_s": 0.0,
                          "icp_up": keep(fit.icp_up), "icp_dn": keep(fit.icp_dn),
                          "offset_charge": keep(fit.offset_charge),
                          "pump_up_table": keep(fit.pump_up_table, blank),
                          "pump_dn_table": keep(fit.pump_dn_table, blank),
                          "pump_vctrl": keep(fit.pump_vctrl)})


def test_controller_run_needs_every_code_the_leg_table_can_give(fit, tmp_path):
    one = only_code(fit, 4)
    behaviour.loop_deck(None, one, tmp_path, controller=False, start="lock", n=16, legs=4)
    with pytest.raises(fitting.FitError):
        behaviour.loop_deck(None, one, tmp_path, controller=True, start="cold", n=16, legs=4)


def test_run_without_a_divider_latency_fails(fit, tmp_path):
    bare = fitting.Fit(**{**fit.__dict__, "divider_latency": None})
    with pytest.raises(fitting.FitError):
        behaviour.loop_deck(None, bare, tmp_path, controller=False, start="lock", n=16, legs=4)


def test_bias_selects_are_held_low_without_the_controller(fit, tmp_path):
    setup = SimpleNamespace(vdd=1.2, preamble=lambda *args, **kwargs: "* models and cells\n")
    kit = behaviour.loop_deck(setup, fit, tmp_path, transistors={"bias", "loop_filter"},
                              controller=False, start="lock", n=16, legs=4, cycles=3)
    model = behaviour.loop_deck(None, fit, tmp_path, controller=False, start="lock", n=16,
                                legs=4, cycles=3)
    for text, block, low in ((kit, "bias", "1.2"), (model, "bias_model", "0")):
        lines = {line.split()[0]: line.split() for line in text.splitlines()
                 if line.startswith(("x", "v"))}
        assert lines["xbias"][1:] == ["bias_en", "preset_lo", "preset_hi", "ibias_cp",
                                      "ibias_vco", "vpreset", "vdd", "0", block]
        for net in ("preset_lo", "preset_hi"):
            if block == "bias":
                # the source sits before a kit inverter, so VDD holds the select low
                assert lines[f"xdrv_{net}"][1:3] == [net, f"{net}_src"]
                assert lines[f"v{net}"][1:] == [f"{net}_src", "0", low]
            else:
                assert lines[f"v{net}"][1:] == [net, "0", low]
    assert "xfilter vctrl vpreset hold vdd 0 loop_filter" in kit
    assert "nfilter vctrl vpreset hold vdd 0 filter_model" in model


# ------------------------------------------------------------------------------
# Step control, probes and relock runs
# ------------------------------------------------------------------------------

def card_values(deck):
    """Parameters of the oscillator's model card in a deck."""
    text = deck[deck.index(".model osc_model"):]
    text = text[:text.index("\n.control")] if "\n.control" in text else text
    return dict(item.split("=") for item in text.replace("+", " ").split() if "=" in item)


def test_pulse_steps_follow_the_behavioural_pump(fit, tmp_path):
    model = card_values(behaviour.loop_deck(None, fit, tmp_path, controller=False,
                                            start="lock", n=16, legs=4, cycles=3))
    assert float(model["overlap"]) == pytest.approx(fit.reset_pulse, rel=1e-5)
    assert model["falling"] == "0"
    setup = SimpleNamespace(vdd=1.2, preamble=lambda *args, **kwargs: "* models and cells\n")
    kit = card_values(behaviour.loop_deck(setup, fit, tmp_path, transistors={"charge_pump"},
                                          controller=False, start="lock", n=16, legs=4,
                                          cycles=3))
    assert float(kit["overlap"]) == 0 and kit["falling"] == "1"


def test_reltol_reaches_only_a_deck_with_transistor_blocks(fit, tmp_path):
    setup = SimpleNamespace(vdd=1.2, preamble=lambda *args, **kwargs: "* models and cells\n")
    kit = dict(transistors=behaviour.BLOCKS, controller=False, start="lock", n=16, legs=4,
               cycles=3)
    model = behaviour.loop_deck(None, fit, tmp_path, controller=False, start="lock", n=16,
                                legs=4, cycles=3)
    assert ".options method=trap reltol=1e-3 klu\n" in model
    assert ".options method=trap reltol=1e-3 klu\n" in behaviour.loop_deck(setup, fit, tmp_path,
                                                                          **kit)
    loose = behaviour.loop_deck(setup, fit, tmp_path, reltol=3e-3, **kit)
    assert ".options method=trap reltol=0.003 klu\n" in loose
    for wrong in (0, 0.5):
        with pytest.raises(behaviour.BehaviourError):
            behaviour.loop_deck(setup, fit, tmp_path, reltol=wrong, **kit)


def test_deck_writes_only_the_signals_asked_for(fit, tmp_path):
    deck = behaviour.loop_deck(None, fit, tmp_path, controller=False, start="lock", n=16,
                               legs=4, cycles=3, signals=("clk_en",))
    line = [line for line in deck.splitlines() if line.startswith("wrdata")][0]
    assert line.split()[2:] == ["v(clk_ref)", "v(fb)", "v(vctrl)", "v(clk_en)"]
    every = behaviour.loop_deck(None, fit, tmp_path, controller=False, start="lock", n=16,
                                legs=4, cycles=3)
    assert "v(up_late)" in every and "v(hold)" in every
    with pytest.raises(behaviour.BehaviourError):
        behaviour.loop_deck(None, fit, tmp_path, controller=False, start="lock", n=16,
                            legs=4, cycles=3, signals=("cal_done",))


def locked_trace(t, locked):
    trace = behaviour.Trace(np.zeros(2), np.zeros(2), np.zeros(2), np.zeros(2), np.zeros(2), 0)
    trace.signals["locked"] = (t, locked)
    return trace


def test_lock_margin_counts_from_the_last_declaration():
    t = np.arange(0, 30e-6, 10e-9)
    locked = ((t >= 15e-6) & (t < 17e-6)) | (t >= 18.5e-6)
    trace = locked_trace(t, locked)
    assert behaviour.lock_margin(trace, 20.5e-6) == pytest.approx(2.0e-6, abs=11e-9)
    assert behaviour.lock_margin(trace, 16.5e-6) == pytest.approx(1.5e-6, abs=11e-9)
    assert behaviour.lock_margin(trace, 17.5e-6) == 0.0
    assert behaviour.lock_margin(trace, 40e-6) == 0.0


def fake_runs(monkeypatch, leave=()):
    """run_loop replaced by a trace that relocks 2 us after each request and, for the
    ratios in leave, drops clk_en after the request. Returns the events of each run."""
    runs = []

    def run_loop(setup, fit, workdir, tag, **args):
        runs.append(args["events"])
        stop = behaviour.FIRST_EDGE + args["cycles"] * TREF
        t = np.arange(0, stop, 10e-9)
        locked = t >= 18e-6
        enabled = t >= 18e-6
        for time, _, value in args["events"]:
            locked &= ~((t >= time) & (t < time + 2e-6))
            if value in leave:
                enabled &= t < time
        times = np.arange(behaviour.FIRST_EDGE, stop, TREF)
        trace = behaviour.Trace(times, times, times, np.zeros_like(times),
                                np.full_like(times, 0.6), 0,
                                {"locked": (t, locked), "clk_en": (t, enabled),
                                 "band": (t, np.full(t.size, 5))})
        return trace

    monkeypatch.setattr(behaviour, "run_loop", run_loop)
    return runs


def test_relock_chain_steps_back_before_each_later_step(fit, tmp_path, monkeypatch):
    runs = fake_runs(monkeypatch)
    results = behaviour.relock_chain(None, fit, tmp_path, lambda text: None, 12, [13, 11])
    assert len(runs) == 1
    assert [value for _, _, value in runs[0]] == [13, 12, 11]
    times = [time for time, _, _ in runs[0]]
    assert np.diff(times) == pytest.approx([behaviour.RELOCK_RUN] * 2, abs=1e-12)
    assert times[0] == pytest.approx(behaviour._request_time(behaviour.REQUEST_AT))
    for new in (13, 11):
        value, in_band = results[new]
        assert in_band and value == pytest.approx(2.0, abs=0.011)


def test_relock_chain_reruns_the_steps_after_one_that_left_its_band(fit, tmp_path,
                                                                    monkeypatch):
    runs = fake_runs(monkeypatch, leave=(13,))
    results = behaviour.relock_chain(None, fit, tmp_path, lambda text: None, 12, [13, 11])
    assert len(runs) == 2 and [value for _, _, value in runs[1]] == [11]
    assert not results[13][1]
    assert results[11][1] and results[11][0] == pytest.approx(2.0, abs=0.011)


def test_relock_chain_needs_lock_held_before_each_request(fit, tmp_path, monkeypatch):
    fake_runs(monkeypatch)
    monkeypatch.setattr(behaviour, "REQUEST_MARGIN", 3e-6)
    with pytest.raises(measure.MeasureError):
        behaviour.relock_chain(None, fit, tmp_path, lambda text: None, 12, [13, 11])
