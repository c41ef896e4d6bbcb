#!/usr/bin/env python3
# ==============================================================================
# loop_filter.py : filter impedance, hold preset, tap settling and leakage
# ==============================================================================

import pathlib
import sys

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tabby.measure import MeasureError, crossings, settle_time  # noqa: E402
from tabby.spice import SimulationError, Setup, read_wrdata, run_timed  # noqa: E402

F_START    = 1e3       # impedance sweep
F_STOP     = 30e6
HOLD_RISE  = 100e-9
PRESET_END = 3e-6
START      = 0.3       # vctrl and C1 before hold rises
RAMP       = 1e-6      # supply ramp for the power-up preset
TOLERANCE  = 5e-3      # preset band around vmid
WINDOW     = 200e-9
SWING      = 0.15      # lock window either side of vmid
HOT        = 125       # leakage temperature, C
ICP        = 14e-6     # nominal pump current, 7 legs
TREF       = 20e-9

# Calibration's preset sequence, hold high throughout: low tap, high tap, then vmid
TAP_PHASES    = (("low", 0.5e-6, 3.5e-6), ("high", 3.5e-6, 6.5e-6), ("mid", 6.5e-6, 9.5e-6))
TAP_TOLERANCE = 1e-3

# vctrl as wired. The pump's follower adds more capacitance from about 3 MHz on,
# with a dip in conductance near its own crossover, so the node is fitted only up to
# twice the greatest loop bandwidth allowed, with the looser residual this leaves.
NODE_STOP     = 10e6
NODE_RESIDUAL = 0.03
ADDED_LOW     = 1e6    # added capacitance read here
ADDED_HIGH    = 10e6   # and averaged from here to the sweep's end
VCTRL_ROUTE   = 8e-15  # top-level route on vctrl

# Bias outputs go into the consumers' diodes
CP_DIODE  = "w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u"
VCO_DIODE = "w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def common(setup, hold, supply=None, low="dc 0", high="dc 0"):
    """Supply, the real bias block with its loads, and the hold and preset buffers."""
    return f"""{setup.preamble()}
vsupply  vdd 0 {supply or setup.vdd}

* bias enabled through kit inverters
xen1     en_n vdd  vdd 0  sg13g2_inv_1
xen2     en   en_n vdd 0  sg13g2_inv_2
xbias    en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd 0  bias
xcp_diode  ibias_cp  ibias_cp  0 0  sg13_lv_nmos {CP_DIODE}
xvco_diode ibias_vco ibias_vco 0 0  sg13_lv_nmos {VCO_DIODE}

* hold through kit inverters
vhold    hold_in 0 {hold}
xhold1   hold_n hold_in vdd 0  sg13g2_inv_1
xhold2   hold   hold_n  vdd 0  sg13g2_inv_2

* preset selects through kit inverters
vselect_lo  lo_in 0 {low}
xselect_lo1 lo_n      lo_in vdd 0  sg13g2_inv_1
xselect_lo2 preset_lo lo_n  vdd 0  sg13g2_inv_1
vselect_hi  hi_in 0 {high}
xselect_hi1 hi_n      hi_in vdd 0  sg13g2_inv_1
xselect_hi2 preset_hi hi_n  vdd 0  sg13g2_inv_1

xw_vpreset vpreset 0 cparasitic c=6f
"""


# ring V-to-I input and the idle pump switches
LOADS = """xring_in   ring_in vctrl 0   0    sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xring_load ring_in ring_in vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpump_n    vctrl 0   vctrl 0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpump_p    vctrl vdd vctrl vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xw_vctrl   vctrl 0 cparasitic c=8f
"""


def ac_deck(setup, wrfile):
    return f"""* loop filter impedance with hold low
{common(setup, "dc 0")}
vtest    vctrl 0 dc {setup.vdd / 2} ac 1
xfilter  vctrl vpreset hold vdd 0  loop_filter

.control
ac dec 20 {F_START:g} {F_STOP:g}
let y_real = real(-i(vtest))
let y_imag = imag(-i(vtest))
wrdata {wrfile} y_real y_imag
.endc
.end
"""


def node_deck(setup, points, wrfile):
    """vctrl as the top wires it, with the filter alone beside it, an AC sweep at each
    (vctrl, code, band) point. The source at vctrl holds the lock point, and UP and DN
    stay low so that the follower sits in its locked state."""
    vdd = setup.vdd
    if not points:
        raise MeasureError("the node deck needs at least one point")
    runs = []
    for index, (vctrl, code, band) in enumerate(points):
        if not (0 < vctrl < vdd and 1 <= code <= 15 and 0 <= band <= 15):
            raise MeasureError(f"point {vctrl!r}, code {code!r}, band {band!r} is not usable")
        runs += [f"alter vnode dc={vctrl:.6g}", f"alter valone dc={vctrl:.6g}"]
        runs += [f"alter vleg{k} dc={vdd * ((code >> k) & 1):g}" for k in range(4)]
        runs += [f"alter vband{k} dc={0 if (band >> k) & 1 else vdd:g}" for k in range(4)]
        runs += [f"ac dec 20 {F_START:g} {F_STOP:g}",
                 f"wrdata {wrfile.format(point=index)} real(-i(vnode)) imag(-i(vnode)) "
                 "real(-i(valone)) imag(-i(valone))",
                 "destroy all"]
    legs = "\n".join(f"vleg{k}     leg{k}_in 0 0\n"
                     f"xleg{k}     leg{k} leg{k}_in vdd 0  sg13g2_buf_1" for k in range(4))
    bands = "\n".join(f"vband{k}    band{k}_n 0 {vdd:g}\n"
                      f"xband{k}    band{k} band{k}_n vdd 0  sg13g2_inv_1" for k in range(4))
    body = "\n".join(runs)
    return f"""* vctrl admittance with the filter, the idle pump and the ring input
{setup.preamble()}
vsupply   vdd 0 {vdd:g}

* enables, preset selects, hold, UP and DN from kit cells, all idle
xen1      en_n  vdd  vdd 0  sg13g2_inv_1
xen2      en    en_n vdd 0  sg13g2_inv_2
xtie_lo   preset_lo vdd vdd 0  sg13g2_inv_1
xtie_hi   preset_hi vdd vdd 0  sg13g2_inv_1
xhold     hold  vdd  vdd 0  sg13g2_inv_1
xup       up    vdd  vdd 0  sg13g2_inv_2
xdn       dn    vdd  vdd 0  sg13g2_inv_2

* legs and bands, as from the logic
{legs}
{bands}

* bias, pump, filter and ring as wired in the top
xbias     en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd 0  bias
xpump     up dn leg0 leg1 leg2 leg3 en ibias_cp vctrl vdd 0  charge_pump
xfilter   vctrl vpreset hold vdd 0  loop_filter
xvco      vctrl band0 band1 band2 band3 ibias_vco en ring vdd 0  ring_vco
vnode     vctrl 0 dc {vdd / 2:g} ac 1

* routes as in the top
xw_vctrl  vctrl     0  cparasitic c={VCTRL_ROUTE * 1e15:g}f
xw_vpreset vpreset  0  cparasitic c=6f
xw_cp     ibias_cp  0  cparasitic c=8f
xw_vco    ibias_vco 0  cparasitic c=8f
xw_up     up        0  cparasitic c=5f
xw_dn     dn        0  cparasitic c=5f

* the filter alone, on its own hold and vmid
xhold_alone hold_alone vdd vdd 0  sg13g2_inv_1
vmid_alone  mid_alone  0 {vdd / 2:g}
xalone      alone mid_alone hold_alone vdd 0  loop_filter
valone      alone 0 dc {vdd / 2:g} ac 1

.control
{body}
.endc
.end
"""


def preset_deck(setup, wrfile, cold=False):
    vdd = setup.vdd
    if cold:
        supply = f"pwl(0 0 {RAMP:g} {vdd})"
        hold, title, initial = supply, "from power-up with hold high", ""
    else:
        hold = f"pulse(0 {vdd} {HOLD_RISE:g} 50p 50p 10u 20u)"
        supply, title = None, f"from {START} V"
        initial = f".ic v(vctrl)={START} v(xfilter.c1)={START}"
    return f"""* loop filter preset {title}
{common(setup, hold, supply)}
xfilter  vctrl vpreset hold vdd 0  loop_filter
{LOADS}
{initial}

.control
tran 1n {PRESET_END:g}
wrdata {wrfile} v(hold) v(vctrl) v(xfilter.c1) v(vpreset)
.endc
.end
"""


def tap_deck(setup, wrfile):
    """Hold high from the start, and the bias block's selector stepped through the
    taps in calibration's order."""
    vdd = setup.vdd
    (_, low_at, high_at), (_, _, mid_at), (_, _, stop) = TAP_PHASES
    low = f"pwl(0 0 {low_at:g} 0 {low_at + 50e-12:g} {vdd} {high_at:g} {vdd} {high_at + 50e-12:g} 0)"
    high = f"pwl(0 0 {high_at:g} 0 {high_at + 50e-12:g} {vdd} {mid_at:g} {vdd} {mid_at + 50e-12:g} 0)"
    return f"""* loop filter preset through the low tap, the high tap and vmid
{common(setup, f"dc {vdd}", None, low, high)}
xfilter  vctrl vpreset hold vdd 0  loop_filter
{LOADS}
.control
tran 1n {stop:g}
wrdata {wrfile} v(preset_lo) v(preset_hi) v(vctrl) v(xfilter.c1) v(vpreset)
.endc
.end
"""


def leak_deck(setup):
    """Hold low, vctrl held at both edges of the lock window, at the corner and hot."""
    vdd = setup.vdd
    return f"""* loop filter leakage with hold low
{common(setup, "dc 0")}
vlow     vlow  0 {vdd / 2 - SWING}
vhigh    vhigh 0 {vdd / 2 + SWING}
xlow     vlow  vpreset hold vdd 0  loop_filter
xhigh    vhigh vpreset hold vdd 0  loop_filter

.control
op
let leak_low_pa = i(vlow) * 1e12
let leak_high_pa = i(vhigh) * 1e12
print leak_low_pa leak_high_pa
option temp={HOT}
op
let leak_hot_low_pa = i(vlow) * 1e12
let leak_hot_high_pa = i(vhigh) * 1e12
print leak_hot_low_pa leak_hot_high_pa
.endc
.end
"""


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def filter_admittance(freq, r1, c1, c2):
    """C2 in parallel with R1 in series with C1."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return s * c2 + s * c1 / (1 + s * r1 * c1)


def fit_filter(freq, admittance, residual_limit=0.01):
    """R1, C1 and C2 from the admittance at vctrl, by a least-squares fit."""
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or freq.shape != y.shape or freq.size < 6:
        raise MeasureError("frequency and admittance must be equal 1-D arrays of six or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(y))):
        raise MeasureError("admittance holds a non-finite value")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and rising")

    # start from the two ends of the sweep
    w = 2 * np.pi * freq
    total = y[0].imag / w[0]
    c2 = y[-1].imag / w[-1]
    g = y[-1].real
    if not (total > c2 > 0 and g > 0):
        raise MeasureError("admittance does not look like a series RC beside a capacitor")
    guess = np.log([1 / g, total - c2, c2])

    def residual(p):
        error = (filter_admittance(freq, *np.exp(p)) - y) / np.abs(y)
        return np.concatenate((error.real, error.imag))

    fit = least_squares(residual, guess, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    r1, c1, c2 = np.exp(fit.x)
    rms = np.sqrt(np.mean(fit.fun ** 2))
    if not fit.success or rms > residual_limit:
        raise MeasureError(f"filter fit failed, relative residual {rms:.3g}")
    corner = w * r1 * c1
    if corner[0] > 0.3 or corner[-1] < 3:
        raise MeasureError("sweep does not span the filter zero")
    return float(r1), float(c1), float(c2)


def fit_residual(freq, admittance, r1, c1, c2):
    """RMS of the fit's error relative to the admittance, real and imaginary parts."""
    y = np.asarray(admittance, dtype=complex)
    error = (filter_admittance(freq, r1, c1, c2) - y) / np.abs(y)
    return float(np.sqrt(np.mean(np.concatenate((error.real, error.imag)) ** 2)))


def added_capacitance(freq, node, alone, low=ADDED_LOW, high=ADDED_HIGH):
    """Capacitance the node holds beyond the filter alone: at low, interpolated on a
    log frequency scale, and the mean from high to the sweep's end."""
    freq = np.asarray(freq, dtype=float)
    node = np.asarray(node, dtype=complex)
    alone = np.asarray(alone, dtype=complex)
    if freq.ndim != 1 or node.shape != freq.shape or alone.shape != freq.shape:
        raise MeasureError("frequency and both admittances must be equal 1-D arrays")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(node))
            and np.all(np.isfinite(alone))):
        raise MeasureError("admittance holds a non-finite value")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and rising")
    if not freq[0] <= low <= freq[-1]:
        raise MeasureError(f"sweep does not reach {low:g} Hz")
    above = freq >= high
    if np.count_nonzero(above) < 2:
        raise MeasureError(f"sweep holds under two points from {high:g} Hz")
    added = (node - alone).imag / (2 * np.pi * freq)
    at_low = float(np.interp(np.log(low), np.log(freq), added))
    return at_low, float(np.mean(added[above]))


def node_figures(freq, node, alone, stop=NODE_STOP, residual_limit=NODE_RESIDUAL):
    """R1, C1 and C2 of the node fitted up to stop, the filter's own C2, the
    capacitance the other blocks add at ADDED_LOW and above ADDED_HIGH, and the node
    fit's residual."""
    freq = np.asarray(freq, dtype=float)
    low, high = added_capacitance(freq, node, alone)
    _, _, own = fit_filter(freq, alone)
    band = freq <= stop * (1 + 1e-9)
    node = np.asarray(node, dtype=complex)
    r1, c1, c2 = fit_filter(freq[band], node[band], residual_limit)
    if not (low > 0 and c2 > own):
        raise MeasureError("the node holds no more capacitance than the filter alone")
    return dict(r1=r1, c1=c1, c2=c2, filter_c2=own, added_low=low, added_high=high,
                residual=fit_residual(freq[band], node[band], r1, c1, c2))


def settled(t, vctrl, c1, vmid, tolerance=TOLERANCE):
    """Time from which vctrl and C1 both stay within tolerance of vmid."""
    return max(settle_time(t, vctrl, vmid, tolerance), settle_time(t, c1, vmid, tolerance))


def preset_time(t, hold, vctrl, c1, vmid, vdd, tolerance=TOLERANCE):
    """Time from hold rising through vdd/2 until vctrl and C1 settle at vmid."""
    edges = crossings(t, hold, vdd / 2, "rise")
    if edges.size == 0:
        raise MeasureError("hold never rises")
    return settled(t, vctrl, c1, vmid, tolerance) - edges[0]


def tap_settle(t, select, vctrl, c1, vpreset, vdd, phase, edge, tolerance=TAP_TOLERANCE,
               window=WINDOW):
    """Tap level and the time from the select edge inside the phase until vctrl and C1
    stay within tolerance of it. The level is vpreset's mean over the phase's last
    window, and the select's first crossing of vdd/2 in the given edge direction
    starts the clock."""
    t = np.asarray(t, dtype=float)
    _, start, stop = phase
    if t.ndim != 1 or t.size < 2 or t[0] > start or t[-1] < stop:
        raise MeasureError(f"record does not cover the {phase[0]} phase")
    # from the last sample before the phase, so that an edge on its first sample counts
    first = max(int(np.searchsorted(t, start, "left")) - 1, 0)
    last = int(np.searchsorted(t, stop, "left"))
    waves = [np.asarray(v, dtype=float)[first:last] for v in (select, vctrl, c1, vpreset)]
    t = t[first:last]
    edges = crossings(t, waves[0], vdd / 2, edge)
    if edges.size == 0:
        raise MeasureError(f"no select edge in the {phase[0]} phase")
    level = tail_mean(t, waves[3], window)
    after = t >= edges[0]
    settled_at = max(settle_time(t[after], wave[after], level, tolerance) for wave in waves[1:3])
    return level, settled_at - edges[0]


def tail_mean(t, v, window=WINDOW):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    tail = t >= t[-1] - window
    if t[-1] - t[0] < window or np.count_nonzero(tail) < 2:
        raise MeasureError("record is shorter than the averaging window")
    return float(np.trapezoid(v[tail], t[tail]) / (t[tail][-1] - t[tail][0]))


def leak_figures(values):
    names = ("leak_low_pa", "leak_high_pa", "leak_hot_low_pa", "leak_hot_high_pa")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"leakage not printed: {', '.join(missing)}")
    leak = max(abs(values["leak_low_pa"]), abs(values["leak_high_pa"]))
    hot = max(abs(values["leak_hot_low_pa"]), abs(values["leak_hot_high_pa"]))
    return {
        "leak_pa": leak,
        "leak_hot_pa": hot,
        "leak_hot_ps": hot * 1e-12 / ICP * TREF * 1e12,
    }


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    setup = Setup.from_env()
    work = setup.workdir
    figures = {}
    cpu = 0.0

    def run(deck, name, workdir):
        nonlocal cpu
        log, values, seconds = run_timed(deck, name, workdir)
        cpu += seconds
        return log, values

    wrfile = "filter_ac.txt"
    run(ac_deck(setup, wrfile), "filter_ac", work)
    freq, data = read_wrdata(work / wrfile, 2)
    r1, c1, c2 = fit_filter(freq, data[:, 0] + 1j * data[:, 1])
    figures["r1_kohm"] = r1 / 1e3
    figures["c1_pf"] = c1 * 1e12
    figures["c2_pf"] = c2 * 1e12
    figures["zero_khz"] = 1 / (2 * np.pi * r1 * c1) / 1e3

    wrfile = "filter_preset.txt"
    run(preset_deck(setup, wrfile), "filter_preset", work)
    t, data = read_wrdata(work / wrfile, 4)
    vmid = tail_mean(t, data[:, 3])
    figures["preset_ns"] = preset_time(t, data[:, 0], data[:, 1], data[:, 2], vmid,
                                       setup.vdd) * 1e9
    figures["vmid_v"] = vmid

    wrfile = "filter_cold.txt"
    run(preset_deck(setup, wrfile, cold=True), "filter_cold", work)
    t, data = read_wrdata(work / wrfile, 4)
    vmid = tail_mean(t, data[:, 3])
    figures["preset_cold_ns"] = (settled(t, data[:, 1], data[:, 2], vmid) - RAMP) * 1e9

    wrfile = "filter_taps.txt"
    run(tap_deck(setup, wrfile), "filter_taps", work)
    t, data = read_wrdata(work / wrfile, 5)
    selects = {"low": (data[:, 0], "rise"), "high": (data[:, 1], "rise"), "mid": (data[:, 1], "fall")}
    for phase in TAP_PHASES:
        select, edge = selects[phase[0]]
        level, settle = tap_settle(t, select, data[:, 2], data[:, 3], data[:, 4], setup.vdd,
                                   phase, edge)
        figures[f"tap_{phase[0]}_v"] = level
        figures[f"tap_{phase[0]}_settle_ns"] = settle * 1e9

    _, values = run(leak_deck(setup), "filter_leak", work)
    figures.update(leak_figures(values))

    figures["cpu_s"] = cpu

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"loop_filter: {error}", file=sys.stderr)
        sys.exit(1)
