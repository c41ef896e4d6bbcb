#!/usr/bin/env python3
# ==============================================================================
# bias.py : bias start-up, enable, currents, presets, power and ring restart
# ==============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tabby.measure import MeasureError, average_power, crossings, settle_time  # noqa: E402
from tabby.spice import SimulationError, Setup, read_wrdata, run_timed  # noqa: E402

RAMP       = 50e-9     # fast supply ramp, 0 to VDD, the hardest case for timing
SLOW_RAMP  = 20e-6     # slow ramp that the start-up must also survive
SETTLE     = 5e-6      # run after each ramp
OFF_START  = 1e-6      # en falls
OFF_END    = 2e-6      # en rises
TOGGLE_END = 5e-6
WINDOW     = 200e-9    # averaging window for final values
TOLERANCE  = 0.05      # start and restart band, fraction of the final current

# Preset levels, read in the order calibration selects them: vmid, low, high
LEVEL_PHASES = (("mid", 0.0, 1.5e-6), ("low", 1.5e-6, 2.5e-6), ("high", 2.5e-6, 3.5e-6))

# Diode-connected consumers, sized to sit near the pump input (0.45 V at tt)
CP_DIODE  = "w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u"
VCO_DIODE = "w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u"

VECTORS = ("i(vsense_cp)", "i(vsense_vco)", "i(vsense_vdd)", "v(vpreset)", "v(xbias.kick)")

# Restart after a failed calibration. A reset 0.5 us after cal_fail raises bias_en at
# once, and the first band trial counts band 8 at vmid in a window that opens 73
# reference cycles after the first clk_ref edge past the reset and counts for 64.
TREF           = 20e-9
RESTART_BAND   = 8
RESTART_OFF    = 0.5e-6     # bias off, cal_fail to reset
SETTLED        = (50e-9, 240e-9)
OFF_AT         = 250e-9     # en falls, after the settled read
FIRST_WINDOW   = (73 * TREF, 137 * TREF)
RESTART_MARGIN = 10e-9      # run past the window's end
RESTART_STEPS  = 45         # time steps a period bound of band 8
RESTART_TRTOL  = 50         # loose truncation test, see restart_deck
PERIOD_BOUND   = 3.2e-9     # longer than band 8's period at every corner
COUNT_TARGET   = 64
RESTART_BOUND  = 0.5 / COUNT_TARGET   # half a count of the search
BYPASS_OFF     = 0.1        # share of VDD under which fast leaves the bypass off

RESTART_VECTORS = ("v(ring)", "v(xvco.timer)", "v(xvco.fast)", "v(xvco.fast_n)",
                   "v(xvco.fixed)", "v(vctrl)")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(setup, title, supply, enable, stop, step, wrfile, low="dc 0", high="dc 0"):
    """Bias with its real loads; enable, low and high are the logic levels driven into
    the buffers of en, preset_lo and preset_hi."""
    return f"""* {title}
{setup.preamble()}
vsupply  vdd 0 {supply}
vsense_vdd vdd vdd_bias 0

* en and the preset selects through kit inverters
venable  en_in 0 {enable}
xdrive1  en_n en_in vdd 0  sg13g2_inv_1
xdrive2  en   en_n  vdd 0  sg13g2_inv_2
vselect_lo  lo_in 0 {low}
xselect_lo1 lo_n      lo_in vdd 0  sg13g2_inv_1
xselect_lo2 preset_lo lo_n  vdd 0  sg13g2_inv_1
vselect_hi  hi_in 0 {high}
xselect_hi1 hi_n      hi_in vdd 0  sg13g2_inv_1
xselect_hi2 preset_hi hi_n  vdd 0  sg13g2_inv_1

xbias en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd_bias 0  bias

* consumers
vsense_cp  ibias_cp  cp_diode  0
vsense_vco ibias_vco vco_diode 0
xcp_diode  cp_diode  cp_diode  0 0  sg13_lv_nmos {CP_DIODE}
xvco_diode vco_diode vco_diode 0 0  sg13_lv_nmos {VCO_DIODE}

* routes as in the top
xw_ibias_cp  ibias_cp  0 cparasitic c=8f
xw_ibias_vco ibias_vco 0 cparasitic c=8f
xw_vpreset   vpreset   0 cparasitic c=6f

* Gear integration, because trap rings on the nearly floating nodes while en is low
.options method=gear

.control
tran {step} {stop}
wrdata {wrfile} {" ".join(VECTORS)}
.endc
.end
"""


def ramp_deck(setup, ramp, wrfile):
    vdd = setup.vdd
    supply = f"pwl(0 0 {ramp:g} {vdd} {ramp + SETTLE:g} {vdd})"
    step = min(ramp / 500, 2e-9)

    # en is requested high from the start, so its buffer input follows the supply
    return deck(setup, f"bias start-up from a {ramp * 1e6:g} us supply ramp", supply, supply,
                ramp + SETTLE, f"{step:g}", wrfile)


def level_deck(setup, wrfile):
    vdd = setup.vdd
    (_, _, low_at), (_, _, high_at), (_, _, stop) = LEVEL_PHASES
    low = f"pwl(0 0 {low_at:g} 0 {low_at + 50e-12:g} {vdd} {high_at:g} {vdd} {high_at + 50e-12:g} 0)"
    high = f"pwl(0 0 {high_at:g} 0 {high_at + 50e-12:g} {vdd})"
    return deck(setup, "bias preset levels at vmid, the low tap and the high tap", f"dc {vdd}",
                f"dc {vdd}", stop, "2n", wrfile, low, high)


def toggle_deck(setup, wrfile):
    vdd = setup.vdd
    width = OFF_END - OFF_START - 50e-12
    enable = f"pulse({vdd} 0 {OFF_START:g} 50p 50p {width:g} 1)"
    return deck(setup, "bias enable toggled off and on", f"dc {vdd}", enable,
                TOGGLE_END, "2n", wrfile)


def restart_deck(setup, wrfile):
    """Bias, ring and its next stages, the bias turned off once the ring has settled and
    then restarted. vctrl is held at the bias block's vmid through the loop filter's
    hold switches, as in the first band trial.

    Gear is used because trap rings on the stopped ring's nodes while en is low. The
    loose truncation test keeps the time steps at their bound, which took the run at
    ff from 82,507 to 49,249 steps and moved its restart figure by 0.008 %."""
    vdd = setup.vdd
    on_at = OFF_AT + RESTART_OFF
    stop = on_at + FIRST_WINDOW[1] + RESTART_MARGIN
    width = RESTART_OFF - 50e-12
    enable = f"pulse({vdd:g} 0 {OFF_AT:g} 50p 50p {width:g} 1)"
    bands = "\n".join(f"vband{k}    band{k}_n 0 {0 if (RESTART_BAND >> k) & 1 else vdd:g}\n"
                      f"xband{k}    band{k} band{k}_n vdd 0  sg13g2_inv_1" for k in range(4))
    step = PERIOD_BOUND / RESTART_STEPS
    return f"""* ring restart on band {RESTART_BAND} after {RESTART_OFF * 1e6:g} us with the bias off
{setup.preamble()}
vsupply   vdd 0 {vdd:g}

* enable, codes and selects through kit inverters, as from the logic
venable   en_in 0 {enable}
xdrive1   en_n  en_in vdd 0  sg13g2_inv_1
xdrive2   en    en_n  vdd 0  sg13g2_inv_2
{bands}
vhold     hold_n 0 0
xhold     hold   hold_n vdd 0  sg13g2_inv_1
xtie_lo   preset_lo vdd vdd 0  sg13g2_inv_1
xtie_hi   preset_hi vdd vdd 0  sg13g2_inv_1
xmc       mc     vdd  vdd 0  sg13g2_inv_1
xclk_en   clk_en vdd  vdd 0  sg13g2_inv_1

* bias, filter under hold, ring and its next stages as wired in the top
xbias     en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd 0  bias
xcp_in    ibias_cp ibias_cp 0 0  sg13_lv_nmos {CP_DIODE}
xfilter   vctrl vpreset hold vdd 0  loop_filter
xvco      vctrl band0 band1 band2 band3 ibias_vco en ring vdd 0  ring_vco
xpre      ring mc clk_div vdd 0  prescaler
xbuf      ring clk_en clk_out gate_closed vdd 0  clock_buffer

* routes as in the top
xw_vpreset   vpreset   0 cparasitic c=6f
xw_ibias_cp  ibias_cp  0 cparasitic c=8f
xw_ibias_vco ibias_vco 0 cparasitic c=8f
xw_ring      ring      0 cparasitic c=6f
xw_clk_div   clk_div   0 cparasitic c=30f

.ic v(xvco.stage1)=0
.options method=gear klu trtol={RESTART_TRTOL:g}
.control
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata {wrfile} {" ".join(RESTART_VECTORS)}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def final_value(t, v, window=WINDOW):
    """Mean of v over the last window of the record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t[-1] - t[0] < window:
        raise MeasureError("record is shorter than the averaging window")
    tail = t >= t[-1] - window
    if np.count_nonzero(tail) < 2:
        raise MeasureError("too few points in the averaging window")
    return float(np.trapezoid(v[tail], t[tail]) / (t[tail][-1] - t[tail][0]))


def start_time(t, currents, reference, tolerance=TOLERANCE):
    """Time after reference from which every current stays within tolerance of its
    own final value. currents holds one column for each output."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 2 or currents.shape[0] != np.size(t) or currents.shape[1] == 0:
        raise MeasureError("currents must hold one column per output")
    times = []
    for column in currents.T:
        final = final_value(t, column)
        if not final > 0:
            raise MeasureError(f"output current settles at {final:g} A, not a positive value")
        times.append(settle_time(t, column, final, tolerance * final))
    return max(times) - reference


def ramp_figures(t, data, vdd, ramp):
    currents = data[:, 0:2]
    start = start_time(t, currents, ramp)
    supply = data[:, 2]
    stop = t[-1]
    return {
        "start_us": start * 1e6,
        "ibias_cp_ua": final_value(t, data[:, 0]) * 1e6,
        "ibias_vco_ua": final_value(t, data[:, 1]) * 1e6,
        "vmid_v": final_value(t, data[:, 3]),
        "kick_mv": final_value(t, data[:, 4]) * 1e3,
        "power_uw": average_power(t, supply, vdd, stop - WINDOW, stop) * 1e6,
    }


def preset_levels(t, v, phases=LEVEL_PHASES, window=WINDOW):
    """Mean of v over the last window of each phase, named as the phase. The levels
    must rise from the low tap through vmid to the high tap."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("preset record must be two equal 1-D arrays")
    if not np.all(np.isfinite(v)):
        raise MeasureError("preset record holds a non-finite value")
    levels = {}
    for name, start, stop in phases:
        inside = (t >= stop - window) & (t < stop)
        if stop - window < start or t[-1] < stop or np.count_nonzero(inside) < 2:
            raise MeasureError(f"record does not cover the end of the {name} phase")
        levels[name] = float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    if not levels["low"] < levels["mid"] < levels["high"]:
        raise MeasureError("preset levels do not rise from the low tap through vmid to the "
                           f"high tap: {levels['low']:.4f}, {levels['mid']:.4f}, "
                           f"{levels['high']:.4f} V")
    return {f"preset_{name}_v": value for name, value in levels.items()}


def toggle_figures(t, data, vdd):
    off = (t > OFF_END - 300e-9) & (t < OFF_END - 50e-9)
    if np.count_nonzero(off) < 2:
        raise MeasureError("no samples in the disabled window")
    later = t >= OFF_END - 100e-9
    return {
        "off_current_na": np.max(np.abs(data[off, 0:2])) * 1e9,
        "off_power_nw": average_power(t, data[:, 2], vdd, OFF_END - 300e-9, OFF_END - 50e-9) * 1e9,
        "restart_us": start_time(t[later], data[later, 0:2], OFF_END) * 1e6,
    }


def window_frequency(t, v, level, start, stop, least=20):
    """Mean frequency over the rising edges of v between start and stop."""
    if not stop > start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is empty")
    t = np.asarray(t, dtype=float)
    if t.size < 2 or t[0] > start or t[-1] < stop:
        raise MeasureError(f"record does not cover {start:.4g} to {stop:.4g} s")
    edges = crossings(t, v, level, "rise")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < least:
        raise MeasureError(f"only {inside.size} rising edges between {start:.4g} and "
                           f"{stop:.4g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def crossing_after(t, v, start, level, edge, name):
    """Time after start at which v first crosses level in the direction of edge ("rise"
    or "fall"). v must lie on the other side of level at start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape or not t[0] <= start < t[-1]:
        raise MeasureError(f"{name} record does not cover {start:.4g} s")
    if (np.interp(start, t, v) > level) != (edge == "fall"):
        raise MeasureError(f"{name} is already past {level:g} V at {start:.4g} s")
    later = crossings(t, v, level, edge)
    later = later[later > start]
    if later.size == 0:
        raise MeasureError(f"{name} never crosses {level:g} V after {start:.4g} s")
    return float(later[0] - start)


def node_range(t, v, start, stop):
    """Lowest and highest value of v between start and stop."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if t.shape != v.shape or np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    if not np.all(np.isfinite(v[inside])):
        raise MeasureError("node record holds a non-finite value")
    return float(np.min(v[inside])), float(np.max(v[inside]))


def restart_figures(t, data, vdd, on_at):
    """Ring frequency in the first band trial's window against the settled ring before
    the bias went off, with the timer and bypass nodes."""
    t = np.asarray(t, dtype=float)
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape != (t.size, len(RESTART_VECTORS)):
        raise MeasureError(f"restart record must hold {len(RESTART_VECTORS)} columns")
    ring, timer, fast, fast_n, fixed, vctrl = data.T
    level = vdd / 2
    first = (on_at + FIRST_WINDOW[0], on_at + FIRST_WINDOW[1])
    settled = window_frequency(t, ring, level, *SETTLED)
    window = window_frequency(t, ring, level, *first)
    off_end = (on_at - 100e-9, on_at)

    figures = {
        "ring_settled_mhz": settled * 1e-6,
        "ring_window_mhz": window * 1e-6,
        "ring_restart_pct": (window / settled - 1) * 100,
        "timer_off_v": node_range(t, timer, *off_end)[0],
        "timer_on_mv": node_range(t, timer, *SETTLED)[1] * 1e3,
        "bypass_armed_ns": crossing_after(t, fast, OFF_AT, level, "rise", "fast") * 1e9,
        "bypass_open_us": crossing_after(t, fast, on_at, level, "fall", "fast") * 1e6,
    }

    # filter node and vctrl at the window's opening, against the settled read
    for name, node in (("fixed", fixed), ("vctrl", vctrl)):
        inside = (t >= SETTLED[0]) & (t <= SETTLED[1])
        before = np.trapezoid(node[inside], t[inside]) / (t[inside][-1] - t[inside][0])
        figures[f"{name}_error_mv"] = (np.interp(first[0], t, node) - before) * 1e3

    # bypass gates off in both reads
    worst = max(max(node_range(t, fast, *span)[1], vdd - node_range(t, fast_n, *span)[0])
                for span in (SETTLED, first))
    figures["bypass_on_mv"] = worst * 1e3
    if not all(np.isfinite(value) for value in figures.values()):
        raise MeasureError("a restart figure is not finite")
    return figures


def restart_failures(figures, vdd):
    """Reasons the restart case fails, none when it passes."""
    failures = []
    if abs(figures["ring_restart_pct"]) > RESTART_BOUND * 100:
        failures.append(f"ring in the first window is {figures['ring_restart_pct']:+.3f} % off "
                        f"its settled frequency, beyond {RESTART_BOUND * 100:.3f} %")
    if figures["bypass_on_mv"] > BYPASS_OFF * vdd * 1e3:
        failures.append(f"the start-up bypass gates reach {figures['bypass_on_mv']:.1f} mV from "
                        "their off level while the bias runs")
    return failures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    setup = Setup.from_env()
    work = setup.workdir
    figures = {}
    cpu = 0.0

    def simulate(deck, name, vectors=VECTORS):
        nonlocal cpu
        wrfile = f"{name}.txt"
        _, _, seconds = run_timed(deck(wrfile), name, work)
        cpu += seconds
        return read_wrdata(work / wrfile, len(vectors))

    t, data = simulate(lambda wrfile: ramp_deck(setup, RAMP, wrfile), "bias_ramp")
    figures.update(ramp_figures(t, data, setup.vdd, RAMP))

    t, data = simulate(lambda wrfile: ramp_deck(setup, SLOW_RAMP, wrfile), "bias_slow")
    figures["start_slow_us"] = start_time(t, data[:, 0:2], SLOW_RAMP) * 1e6

    t, data = simulate(lambda wrfile: toggle_deck(setup, wrfile), "bias_toggle")
    figures.update(toggle_figures(t, data, setup.vdd))

    t, data = simulate(lambda wrfile: level_deck(setup, wrfile), "bias_levels")
    figures.update(preset_levels(t, data[:, 3]))

    t, data = simulate(lambda wrfile: restart_deck(setup, wrfile), "bias_restart",
                       RESTART_VECTORS)
    figures.update(restart_figures(t, data, setup.vdd, OFF_AT + RESTART_OFF))

    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    failures = restart_failures(figures, setup.vdd)
    for reason in failures:
        print(f"bias: {reason}", file=sys.stderr)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"bias: {error}", file=sys.stderr)
        sys.exit(1)
