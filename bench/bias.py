#!/usr/bin/env python3
# ==============================================================================
# bias.py : bias start-up, enable, currents, presets and power
# ==============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tabby.measure import MeasureError, average_power, settle_time  # noqa: E402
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


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    setup = Setup.from_env()
    work = setup.workdir
    figures = {}
    cpu = 0.0

    def simulate(deck, name):
        nonlocal cpu
        wrfile = f"{name}.txt"
        _, _, seconds = run_timed(deck(wrfile), name, work)
        cpu += seconds
        return read_wrdata(work / wrfile, len(VECTORS))

    t, data = simulate(lambda wrfile: ramp_deck(setup, RAMP, wrfile), "bias_ramp")
    figures.update(ramp_figures(t, data, setup.vdd, RAMP))

    t, data = simulate(lambda wrfile: ramp_deck(setup, SLOW_RAMP, wrfile), "bias_slow")
    figures["start_slow_us"] = start_time(t, data[:, 0:2], SLOW_RAMP) * 1e6

    t, data = simulate(lambda wrfile: toggle_deck(setup, wrfile), "bias_toggle")
    figures.update(toggle_figures(t, data, setup.vdd))

    t, data = simulate(lambda wrfile: level_deck(setup, wrfile), "bias_levels")
    figures.update(preset_levels(t, data[:, 3]))

    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"bias: {error}", file=sys.stderr)
        sys.exit(1)
