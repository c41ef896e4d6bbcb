#!/usr/bin/env python3
# ==============================================================================
# cp.py : charge pump currents, steps, static offset and follower
# ==============================================================================

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tabby.measure import MeasureError, crossings                            # noqa: E402
from tabby.spice import SimulationError, Setup, read_wrdata, run_timed      # noqa: E402

CODES          = range(1, 16)
NOMINAL        = 7
RANGE          = (0.3, 0.9)              # control range for currents and steps
SWEEP_STEP     = 0.05
REPORT_STEP    = 0.1                     # printed current points
FOLLOWER_CODES = (1, 7)                  # idle sweeps, with these codes plus 8
LOCK_HALF      = 0.15                    # lock window is vmid +/- this
EDGE           = 50e-12
PRESET_LIMIT   = 0.02                    # largest start of a step or cycle away from its level, V

# Transient schedule, one run through every code
HOLD           = 200e-9                  # hold high, vctrl and C1 preset through the vmid pin
RELEASE        = 200e-9                  # hold release to first pulse, 14 filter time constants
CODE_SETTLE    = 20e-9                   # leg switch to the first aligned cycle
STEP_SETTLE    = 1e-6                    # leg switch to a step, with the pump idle
GRAY           = (1, 3, 2, 6, 7, 5, 4, 12, 13, 15, 14, 10, 11, 9, 8)
STEP_READ      = 100e-9                  # pulse to reading of the C1 node, 7 time constants
PHASE_STEP     = 1e-9                    # ref ahead of fb for an UP step, behind for DN
LOCK_CYCLES    = 7                       # aligned cycles a code; net charge is read in the last
LOCK_READ      = 100e-9                  # last aligned edge to the end of its charge window
REF_PERIOD     = 20e-9
CLOCK_HIGH     = 10e-9
LEAD           = 2e-9                    # charge window opens this long before the edges
READ_EARLY     = 1e-9                    # levels are read this long before the next edge
MAX_STEP       = 100e-9                  # quiet stretches; the edges set their own steps
STEP_CODES     = (1, 7, 15)              # codes stepped at vmid
DN_ONLY        = 2e-9                    # fb ahead of ref in the DN-only interval

# Highest leg code the logic drives at each corner, from the driven cases that bench
# bandwidth logs. The follower's output stage sinks 16 uA, which a DN-only interval
# at a code of 8 or more exceeds while the selected sources run into dummy.
TOP_CODES      = {"tt": 4, "ss": 10, "ff": 3}

# Each pulse moves the follower's dummy node by about 60 mV, and the node needs
# several cycles to reach its pulse-to-pulse state, which is the state of the loop in
# lock. Each code therefore pulses for six aligned cycles before the one that is
# read, with its legs switched 20 ns before the first. At ss the high codes at the
# low edge still gain about 0.03 fC a cycle in the sixth, and five read offset_ps 2.8 ps low.

# Stand-in for the ring's bias input, as in the fit's pump deck
VCO_DIODE      = "w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u"

WAVES          = "v(xfilter.c1) v(charge) v(up) v(dn) v(vctrl) v(xpump.dummy)-v(vctrl)"
COLUMNS        = 6


# ------------------------------------------------------------------------------
# Shared deck parts
# ------------------------------------------------------------------------------

def bits(code):
    return [(code >> k) & 1 for k in range(4)]


def lock_edges(vdd):
    vmid = vdd / 2
    return {"low": round(vmid - LOCK_HALF, 4), "high": round(vmid + LOCK_HALF, 4)}


def pwl(points):
    """PWL source text, several points a line."""
    if any(b[0] < a[0] for a, b in zip(points, points[1:])):
        raise MeasureError("PWL times must not fall")
    text = [f"{t:.9g} {v:.6g}" for t, v in points]
    lines = [" ".join(text[k:k + 6]) for k in range(0, len(text), 6)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def steps_of(levels, vdd, start=0.0):
    """PWL points of a level that switches at the given times, with EDGE ramps."""
    points = []
    for time, value in levels:
        if points:
            points.append((max(time, points[-1][0]), points[-1][1]))
        points.append((time + (EDGE if points else 0.0), value * vdd if vdd else value))
    return points


def clock_points(vdd, pulses):
    """Clock source with a pulse for each (rise, fall) pair."""
    points = [(0.0, 0.0)]
    for rise, fall in sorted(pulses):
        if fall <= rise + EDGE or rise <= points[-1][0]:
            raise MeasureError("clock pulses overlap or are shorter than an edge")
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return points


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def schedule(vdd, codes=CODES, cycles=True, steps=True, lock_cycles=LOCK_CYCLES, top=None):
    """Times of every preset, leg switch, clock edge and reading of the transient run.

    With cycles, vctrl and C1 are preset at each lock-window edge, and every code then
    gets lock_cycles aligned cycles, in Gray order so that each switch moves one leg. With
    steps, they are preset to vmid for the UP and DN steps of STEP_CODES, and with top
    as well, code top then gets one cycle with fb DN_ONLY ahead of ref. A code
    switches CODE_SETTLE before its first aligned cycle and STEP_SETTLE before its
    steps, and a preset is released RELEASE before the first pulse."""
    if not (cycles or steps):
        raise MeasureError("the transient needs its cycles, its steps or both")
    plan = {"codes": [], "hold": [], "preset": [], "ref": [], "fb": [], "steps": [],
            "cycles": [], "dn_only": None}
    time = ready = 0.0

    def preset(level):
        nonlocal ready
        plan["preset"].append((time, level))
        plan["hold"] += [(time, 1), (time + HOLD, 0)]
        ready = max(ready, time + HOLD + RELEASE)

    def code_switch(code, settle):
        nonlocal ready
        if not plan["codes"] or plan["codes"][-1][1] != code:
            plan["codes"].append((time, code))
            ready = max(ready, time + settle)

    def step_pair(code, level):
        nonlocal time
        up = time = max(time, ready)
        down = up + STEP_READ
        for clock, start in (("ref", up), ("fb", up + PHASE_STEP),
                             ("fb", down), ("ref", down + PHASE_STEP)):
            plan[clock].append((start, start + CLOCK_HIGH))
        plan["steps"].append(("up", code, level, up - READ_EARLY, down - READ_EARLY))
        plan["steps"].append(("dn", code, level, down - READ_EARLY,
                              down + STEP_READ - READ_EARLY))
        time = down + STEP_READ

    order = [code for code in GRAY if code in codes]
    for name, level in (lock_edges(vdd).items() if cycles else ()):
        preset(level)
        for code in order:
            code_switch(code, CODE_SETTLE)
            time = max(time, ready)
            edges = [time + k * REF_PERIOD for k in range(lock_cycles)]
            stop = edges[-1] + LOCK_READ
            # the last clocks fall with the next leg switch or preset, after the
            # window, which saves the simulator one burst of edges a code
            falls = [edge + CLOCK_HIGH for edge in edges[:-1]] + [stop + READ_EARLY]
            plan["ref"] += list(zip(edges, falls))
            plan["fb"] += list(zip(edges, falls))
            plan["cycles"].append((code, name, level, edges[-1] - LEAD, stop))
            time = stop + READ_EARLY
        order.reverse()

    if steps:
        preset(round(vdd / 2, 4))
        for code in STEP_CODES:
            code_switch(code, STEP_SETTLE)
            step_pair(code, round(vdd / 2, 4))
        if top is not None:
            code_switch(top, STEP_SETTLE)
            time = max(time, ready)
            plan["fb"].append((time, time + CLOCK_HIGH))
            plan["ref"].append((time + DN_ONLY, time + DN_ONLY + CLOCK_HIGH))
            plan["dn_only"] = (top, time, time + REF_PERIOD)
            time += REF_PERIOD
    elif top is not None:
        raise MeasureError("the DN-only interval runs with the steps")
    plan["stop"] = time
    return plan


# ------------------------------------------------------------------------------
# Transient deck: PFD, pump and loop filter with the bias block
# ------------------------------------------------------------------------------

def transient_deck(setup, plan, wrfile):
    vdd = setup.vdd
    legs = []
    for k in range(4):
        levels = [(time, bits(code)[k]) for time, code in plan["codes"]]
        legs.append(f"vleg{k}    leg{k}_in 0 {pwl(steps_of(levels, vdd))}")
        legs.append(f"xleg{k}    leg{k} leg{k}_in vdd 0  sg13g2_buf_1")
    legs = "\n".join(legs)
    hold = pwl(steps_of(plan["hold"], vdd))
    preset = pwl(steps_of(plan["preset"], None))
    ref = pwl(clock_points(vdd, plan["ref"]))
    fb = pwl(clock_points(vdd, plan["fb"]))
    return f"""* charge pump steps and static offset, every code
{setup.preamble()}
vsupply   vdd 0 {vdd:g}

* clocks through kit inverters
vref      ref_src 0 {ref}
vfb       fb_src  0 {fb}
xref1     ref_n ref_src vdd 0  sg13g2_inv_1
xref2     ref   ref_n   vdd 0  sg13g2_inv_2
xfb1      fb_n  fb_src  vdd 0  sg13g2_inv_1
xfb2      fb    fb_n    vdd 0  sg13g2_inv_2

* enable, legs and hold from kit cells, as from the logic
xen1      en_n  vdd  vdd 0  sg13g2_inv_1
xen2      en    en_n vdd 0  sg13g2_inv_2
xtie_lo   preset_lo vdd vdd 0  sg13g2_inv_1
xtie_hi   preset_hi vdd vdd 0  sg13g2_inv_1
{legs}
vhold     hold_in 0 {hold}
xhold     hold hold_in vdd 0  sg13g2_buf_1

* The level source stands in for the bias block's vmid at the filter's vmid pin, so
* that hold presets vctrl and C1 to each level as it presets them to vmid in the top.
vpreset   preset 0 {preset}

* bias, detector, pump and filter as wired in the top
xbias     en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd 0  bias
xvco_in   ibias_vco ibias_vco 0 0  sg13_lv_nmos {VCO_DIODE}
xpfd      ref fb en up dn up_late dn_late vdd 0  pfd
xpump     up dn leg0 leg1 leg2 leg3 en ibias_cp vctrl vdd 0  charge_pump
xfilter   vfilter preset hold vdd 0  loop_filter

* The ammeter and its integrator are the bench's, not part of the IP. The integrator
* uses the simulator's own integration, so its charge agrees with the filter's
* (1 mV for 1 fC).
vammeter  vctrl vfilter 0
fcharge   0 charge vammeter 1
ccharge   charge 0 1p
rcharge   charge 0 1g

* lock samplers into the logic, and routes as in the top
xupl_load upl_load up_late vdd 0  sg13g2_inv_1
xdnl_load dnl_load dn_late vdd 0  sg13g2_inv_1
xw_up     up        0  cparasitic c=5f
xw_dn     dn        0  cparasitic c=5f
xw_up_late up_late  0  cparasitic c=10f
xw_dn_late dn_late  0  cparasitic c=10f
xw_vctrl  vctrl     0  cparasitic c=8f
xw_vpreset vpreset  0  cparasitic c=6f
xw_ibias  ibias_cp  0  cparasitic c=8f

.options method=trap klu
.control
tran 10p {plan['stop']:.9g} 0 {MAX_STEP:g}
wrdata {wrfile} {WAVES}
.endc
.end
"""


def read_transient(path):
    t, data = read_wrdata(path, COLUMNS)
    names = ("c1", "charge", "up", "dn", "vctrl", "follower")
    return t, {name: data[:, k] for k, name in enumerate(names)}


def value_at(t, v, time):
    """Value of a waveform at a time inside it, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"{time:.4g} s lies outside the waveform")
    value = float(np.interp(time, t, v))
    if not np.isfinite(value):
        raise MeasureError("waveform holds a non-finite value")
    return value


def step_table(t, c1, steps):
    """Settled C1 node step in mV for each polarity, code and level."""
    table = {}
    for polarity, code, level, before_time, after_time in steps:
        before = value_at(t, c1, before_time)
        after = value_at(t, c1, after_time)
        if abs(before - level) > PRESET_LIMIT:
            raise MeasureError(f"{polarity} step at code {code} started at {before:.3f} V, "
                               f"not {level} V")
        table[polarity, code, level] = (after - before) * 1e3
    return table


def cycle_charges(t, integral, vctrl, cycles):
    """Net charge in fC of each aligned cycle, keyed by code and edge name, from the
    integrator's voltage (1 mV for 1 fC)."""
    charges = {}
    for code, name, level, start, stop in cycles:
        held = value_at(t, vctrl, start)
        if abs(held - level) > PRESET_LIMIT:
            raise MeasureError(f"code {code} {name} edge cycle at {held:.3f} V, not {level} V")
        charges[code, name] = (value_at(t, integral, stop) - value_at(t, integral, start)) * 1e3
    return charges


def largest_excursion(t, v, start, stop):
    """Signed value of v farthest from zero between start and stop, and its time."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"{start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise MeasureError(f"no point between {start:.4g} and {stop:.4g} s")
    if not np.all(np.isfinite(v[inside])):
        raise MeasureError("waveform holds a non-finite value")
    k = np.argmax(np.abs(v[inside]))
    return float(v[inside][k]), float(t[inside][k])


def pulse_width(t, v, level, start, stop):
    """Width of the one pulse of v above level between start and stop."""
    rises = [x for x in crossings(t, v, level, "rise") if start <= x <= stop]
    falls = [x for x in crossings(t, v, level, "fall") if start <= x <= stop]
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise MeasureError(f"{len(rises)} rises and {len(falls)} falls between "
                           f"{start:.4g} and {stop:.4g} s, not one pulse")
    return falls[0] - rises[0]


def offset_ps(charges_fc, currents_ua):
    """Worst |net charge / Icp| in ps over every (code, edge) key, with the signed
    worst of each edge. Both dicts must hold the same keys."""
    if not charges_fc or set(charges_fc) != set(currents_ua):
        raise MeasureError("charges and currents must cover the same codes and edges")
    signed = {}
    for key, q in charges_fc.items():
        icp = currents_ua[key]
        if not (np.isfinite(q) and np.isfinite(icp)) or icp <= 0:
            raise MeasureError(f"code {key[0]} {key[1]} edge: charge {q} fC, Icp {icp} uA")
        signed[key] = q / icp * 1e3
    worst = max(signed, key=lambda key: abs(signed[key]))
    per_edge = {}
    for (code, edge), value in signed.items():
        if edge not in per_edge or abs(value) > abs(per_edge[edge]):
            per_edge[edge] = value
    return abs(signed[worst]), worst, per_edge


# ------------------------------------------------------------------------------
# DC deck: currents and follower
# ------------------------------------------------------------------------------

def current_deck(setup, lows=range(8), follower=True, span=RANGE, step=SWEEP_STEP, upper=True,
                 power=True):
    """DC sweeps of vctrl with up or dn held high, and idle over the lock window, in
    one run. With upper, each sweep steps leg3 as its outer source, so it covers a
    code and that code plus 8. Static levels come through kit cells, because a DC
    sweep holds no PFD state. With power, an operating point at the nominal code
    gives the supply current first."""
    vdd = setup.vdd
    edges = lock_edges(vdd)
    outer = f" vleg3 0 {vdd:g} {vdd:g}" if upper else ""
    lines = []
    for low in lows:
        for k, b in enumerate(bits(low)[:3]):
            lines.append(f"alter vleg{k} dc={vdd * b:g}")
        for name, up, dn in (("up", vdd, 0), ("dn", 0, vdd)):
            lines += [f"alter vup dc={up:g}", f"alter vdn dc={dn:g}",
                      f"dc vctrl {span[0]:g} {span[1] + 1e-6:.7g} {step:g}{outer}",
                      f"wrdata {name}_{low}.txt i(vctrl)"]
        if follower and low in FOLLOWER_CODES:
            lines += ["alter vup dc=0", "alter vdn dc=0",
                      f"dc vctrl {edges['low']} {edges['high'] + 1e-6} {SWEEP_STEP} "
                      f"vleg3 0 {vdd:g} {vdd:g}",
                      f"wrdata idle_{low}.txt v(xpump.dummy)-v(vctrl)"]
    if power:
        lines = ["op", "print i(vsense) v(ibias_cp)"] + lines
    body = "\n".join(lines)
    legs = "\n".join(f"vleg{k}    leg{k}_in 0 {vdd * b:g}\n"
                     f"xleg{k}    leg{k} leg{k}_in vdd 0  sg13g2_buf_1"
                     for k, b in enumerate(bits(NOMINAL)))
    return f"""* charge pump currents and follower offset
{setup.preamble()}
vsupply   vdd 0 {vdd:g}
vsense    vdd vdd_cp 0

* up and dn held through kit inverters
vup       up_in 0 0
vdn       dn_in 0 0
xup1      up_n  up_in  vdd 0  sg13g2_inv_1
xup2      up    up_n   vdd 0  sg13g2_inv_2
xdn1      dn_n  dn_in  vdd 0  sg13g2_inv_1
xdn2      dn    dn_n   vdd 0  sg13g2_inv_2

* enable and legs from kit cells, as from the logic
xen1      en_n  vdd  vdd 0  sg13g2_inv_1
xen2      en    en_n vdd 0  sg13g2_inv_2
xtie_lo   preset_lo vdd vdd 0  sg13g2_inv_1
xtie_hi   preset_hi vdd vdd 0  sg13g2_inv_1
{legs}

* bias and pump as wired in the top
xbias     en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd 0  bias
xvco_in   ibias_vco ibias_vco 0 0  sg13_lv_nmos {VCO_DIODE}
xpump     up dn leg0 leg1 leg2 leg3 en ibias_cp vctrl vdd_cp 0  charge_pump
vctrl     vctrl 0 {vdd / 2:g}

xw_up     up        0  cparasitic c=5f
xw_dn     dn        0  cparasitic c=5f
xw_vctrl  vctrl     0  cparasitic c=8f
xw_vpreset vpreset  0  cparasitic c=6f
xw_ibias  ibias_cp  0  cparasitic c=8f

* Every sweep and outer step of this deck starts in gmin stepping, so the direct
* Newton attempt that fails first is left out.
.options noopiter
.control
{body}
.endc
.end
"""


def op_value(log, name):
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            return float(parts[1])
    raise SimulationError(f"{name} was not printed")


def split_sweep(volts, values):
    """The two halves of a sweep stepped by an outer source of two values."""
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    half = volts.size // 2
    if volts.size < 4 or volts.size % 2 or not np.allclose(volts[:half], volts[half:]):
        raise MeasureError("sweep does not hold two equal passes")
    return (volts[:half], values[:half]), (volts[half:], values[half:])


def measure_currents(setup, workdir, lows=range(8), follower=True, span=RANGE, step=SWEEP_STEP,
                     upper=True, power=True):
    deck = current_deck(setup, lows, follower, span, step, upper, power)
    log, _, cpu = run_timed(deck, "cp_current", workdir)
    supply = op_value(log, "i(vsense)") if power else float("nan")
    sweeps, idle = {}, {}
    for low in lows:
        for name in ("up", "dn"):
            volts, amps = read_wrdata(workdir / f"{name}_{low}.txt", 1)
            parts = split_sweep(volts, amps[:, 0]) if upper else [(volts, amps[:, 0])]
            for code, part in zip((low, low + 8), parts):
                sweeps[name, code] = part
        if follower and low in FOLLOWER_CODES:
            volts, offset = read_wrdata(workdir / f"idle_{low}.txt", 1)
            for code, (window, values) in zip((low, low + 8), split_sweep(volts, offset[:, 0])):
                idle[code] = (window, values * 1e3)
    currents = {}
    for code in sorted({code for _, code in sweeps}):
        volts, up = sweeps["up", code]
        _, down = sweeps["dn", code]
        # vctrl sinks what the pump sources, so the up current reads positive
        currents[code] = (volts, up * 1e6, -down * 1e6)
    return currents, idle, supply * setup.vdd * 1e6, cpu


def mismatch_pct(volts, up, down, low, high):
    """Worst |Iup - Idn| over their mean, for low <= vctrl <= high."""
    volts, up, down = (np.asarray(x, dtype=float) for x in (volts, up, down))
    if not (volts.shape == up.shape == down.shape) or volts.size == 0:
        raise MeasureError("sweep arrays differ in length or are empty")
    if not np.all(np.isfinite(up)) or not np.all(np.isfinite(down)):
        raise MeasureError("current holds a non-finite value")
    inside = (volts >= low - 1e-9) & (volts <= high + 1e-9)
    if not inside.any():
        raise MeasureError(f"no sweep point between {low} and {high} V")
    mean = (up[inside] + down[inside]) / 2
    if np.any(mean <= 0):
        raise MeasureError("pump current is not positive in the window")
    return float(np.max(np.abs(up[inside] - down[inside]) / mean) * 100)


def follower_offset_mv(volts, offset_mv, low, high):
    """Worst |dummy - vctrl| in mV for low <= vctrl <= high, which both sweep ends
    must reach."""
    volts, offset_mv = (np.asarray(x, dtype=float) for x in (volts, offset_mv))
    if volts.ndim != 1 or volts.shape != offset_mv.shape or volts.size < 2:
        raise MeasureError("sweep arrays differ in length or hold under two points")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(offset_mv))):
        raise MeasureError("follower sweep holds a non-finite value")
    if volts.min() > low + 1e-6 or volts.max() < high - 1e-6:
        raise MeasureError(f"sweep {volts.min():.3f} to {volts.max():.3f} V does not "
                           f"cover {low} to {high} V")
    inside = (volts >= low - 1e-6) & (volts <= high + 1e-6)
    return float(np.max(np.abs(offset_mv[inside])))


def current_at(volts, values, level):
    """Sweep value at a vctrl inside the sweep, linearly interpolated."""
    volts = np.asarray(volts, dtype=float)
    if volts.size < 2 or not volts[0] - 1e-9 <= level <= volts[-1] + 1e-9:
        raise MeasureError(f"sweep does not reach {level} V")
    return float(np.interp(level, volts, np.asarray(values, dtype=float)))


def at_levels(volts, values, levels):
    """Values of a sweep at the given vctrl points, which must be on the grid."""
    volts = np.asarray(volts, dtype=float)
    out = []
    for level in levels:
        index = np.nonzero(np.abs(volts - level) < 1e-6)[0]
        if index.size != 1:
            raise MeasureError(f"sweep has no point at {level} V")
        out.append(float(np.asarray(values)[index[0]]))
    return out


# ------------------------------------------------------------------------------
# Leg change under a running pump
# ------------------------------------------------------------------------------

CHANGE_CODES   = (3, 4)                  # old and new code, as at an in-band ratio step
CHANGE_BEFORE  = 6                       # cycles at the old code before the switch
CHANGE_AFTER   = 12                      # cycles after it, the settled charge read at the end
CHANGE_SETTLED = 4                       # last cycles that give the settled charge
CHANGE_BAND    = 0.05                    # a cycle within 5 % of the settled charge has settled
FB_LATE        = 1e-9                    # fb behind ref in every cycle, an UP pulse each

CHANGE_WAVES   = "v(charge) v(xpump.pbias) v(xpump.nbias) v(vctrl)"
CHANGE_COLUMNS = 4


def change_schedule():
    """Edges, leg switch and charge windows of the leg-change run.

    The code switches halfway between two pulses, so every cycle after it should
    carry the new code's charge and any difference is the disturbance."""
    first = HOLD + RELEASE
    edges = [first + k * REF_PERIOD for k in range(CHANGE_BEFORE + CHANGE_AFTER)]
    switch = edges[CHANGE_BEFORE - 1] + REF_PERIOD / 2
    windows = [(edge - LEAD, edge + REF_PERIOD - LEAD) for edge in edges]
    return {"codes": [(0.0, CHANGE_CODES[0]), (switch, CHANGE_CODES[1])],
            "hold": [(0.0, 1), (HOLD, 0)],
            "ref": [(edge, edge + CLOCK_HIGH) for edge in edges],
            "fb": [(edge + FB_LATE, edge + FB_LATE + CLOCK_HIGH) for edge in edges],
            "switch": switch,
            "before": windows[:CHANGE_BEFORE], "after": windows[CHANGE_BEFORE:],
            "stop": windows[-1][1]}


def change_deck(setup, plan, wrfile):
    vdd = setup.vdd
    legs = []
    for k in range(4):
        levels = [(time, bits(code)[k]) for time, code in plan["codes"]]
        legs.append(f"vleg{k}    leg{k}_in 0 {pwl(steps_of(levels, vdd))}")
        legs.append(f"xleg{k}    leg{k} leg{k}_in vdd 0  sg13g2_buf_1")
    legs = "\n".join(legs)
    return f"""* charge pump leg change while pulsing
{setup.preamble()}
vsupply   vdd 0 {vdd:g}

* clocks through kit inverters, fb late
vref      ref_src 0 {pwl(clock_points(vdd, plan['ref']))}
vfb       fb_src  0 {pwl(clock_points(vdd, plan['fb']))}
xref1     ref_n ref_src vdd 0  sg13g2_inv_1
xref2     ref   ref_n   vdd 0  sg13g2_inv_2
xfb1      fb_n  fb_src  vdd 0  sg13g2_inv_1
xfb2      fb    fb_n    vdd 0  sg13g2_inv_2

* enable, legs and hold from kit cells, as from the logic
xen1      en_n  vdd  vdd 0  sg13g2_inv_1
xen2      en    en_n vdd 0  sg13g2_inv_2
xtie_lo   preset_lo vdd vdd 0  sg13g2_inv_1
xtie_hi   preset_hi vdd vdd 0  sg13g2_inv_1
{legs}
vhold     hold_in 0 {pwl(steps_of(plan['hold'], vdd))}
xhold     hold hold_in vdd 0  sg13g2_buf_1

* bias, detector, pump and filter as wired in the top, hold presetting to vmid
xbias     en preset_lo preset_hi ibias_cp ibias_vco vmid vdd 0  bias
xvco_in   ibias_vco ibias_vco 0 0  sg13_lv_nmos {VCO_DIODE}
xpfd      ref fb en up dn up_late dn_late vdd 0  pfd
xpump     up dn leg0 leg1 leg2 leg3 en ibias_cp vctrl vdd 0  charge_pump
xfilter   vfilter vmid hold vdd 0  loop_filter

* bench ammeter and integrator, 1 mV for 1 fC
vammeter  vctrl vfilter 0
fcharge   0 charge vammeter 1
ccharge   charge 0 1p
rcharge   charge 0 1g

xupl_load upl_load up_late vdd 0  sg13g2_inv_1
xdnl_load dnl_load dn_late vdd 0  sg13g2_inv_1
xw_up     up        0  cparasitic c=5f
xw_dn     dn        0  cparasitic c=5f
xw_up_late up_late  0  cparasitic c=10f
xw_dn_late dn_late  0  cparasitic c=10f
xw_vctrl  vctrl     0  cparasitic c=8f
xw_vmid   vmid      0  cparasitic c=6f
xw_ibias  ibias_cp  0  cparasitic c=8f

.options method=trap klu
.control
tran 10p {plan['stop']:.9g} 0 {MAX_STEP:g}
wrdata {wrfile} {CHANGE_WAVES}
.endc
.end
"""


def window_charges(t, integral, windows):
    """Charge in fC of each (start, stop) window, from the integrator's voltage."""
    if not windows:
        raise MeasureError("no charge windows")
    return [(value_at(t, integral, stop) - value_at(t, integral, start)) * 1e3
            for start, stop in windows]


def settle_figures(charges, settled_count=CHANGE_SETTLED, band=CHANGE_BAND):
    """Settled charge, signed worst error and cycles until settled of the cycles
    after a leg change. The settled charge is the mean of the last settled_count
    cycles, which must agree within half the band. A cycle has settled when it and
    every later one lie within the band of the settled charge."""
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or charges.size <= settled_count or settled_count < 2:
        raise MeasureError(f"{charges.size} cycles are too few to read a settled charge")
    if not np.all(np.isfinite(charges)):
        raise MeasureError("cycle charge holds a non-finite value")
    tail = charges[-settled_count:]
    settled = float(tail.mean())
    if settled == 0 or np.ptp(tail) > band / 2 * abs(settled):
        raise MeasureError(f"last {settled_count} cycles ({', '.join(f'{q:.3f}' for q in tail)} fC) "
                           f"have not settled")
    errors = charges - settled
    worst = float(errors[np.argmax(np.abs(errors))])
    outside = np.nonzero(np.abs(errors) > band * abs(settled))[0]
    cycles = int(outside[-1]) + 1 if outside.size else 0
    return settled, worst, cycles


def leg_change(setup, workdir):
    plan = change_schedule()
    _, _, cpu = run_timed(change_deck(setup, plan, "cp_change.txt"), "cp_change", workdir)
    t, data = read_wrdata(workdir / "cp_change.txt", CHANGE_COLUMNS)
    integral, pbias, nbias = data[:, 0], data[:, 1], data[:, 2]
    before = window_charges(t, integral, plan["before"])
    after = window_charges(t, integral, plan["after"])
    settled, worst, cycles = settle_figures(after)
    print(f"leg_change_before_fc = {np.mean(before[-CHANGE_SETTLED:]):.4f}")
    for charge in after:
        print(f"leg_change_charge_fc = {charge:.4f}")
    print(f"leg_change_settled_fc = {settled:.4f}")
    print(f"leg_change_error_fc = {worst:.4f}")
    print(f"leg_change_cycles = {cycles}")

    late = (t >= plan["switch"]) & (t <= plan["stop"])
    for name, wave in (("pbias", pbias), ("nbias", nbias)):
        start = value_at(t, wave, plan["switch"])
        print(f"leg_change_{name}_mv = {np.max(np.abs(wave[late] - start)) * 1e3:.2f}")
    return cpu


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parts = parser.add_mutually_exclusive_group()
    parts.add_argument("--steps", action="store_true",
                       help="currents and steps only, for the loop's configuration")
    parts.add_argument("--offset", action="store_true",
                       help="Icp at the window edges and the offset only, for the pump's own")
    parser.add_argument("--lock-cycles", type=int, default=LOCK_CYCLES,
                        help="aligned cycles a code before its offset is read")
    parser.add_argument("--codes", default="",
                        help="codes of the offset run, comma-separated, for runs outside signoff")
    args = parser.parse_args()
    cycles, steps_wanted = not args.steps, not args.offset
    if args.lock_cycles < 1:
        parser.error("--lock-cycles must be positive")
    offset_codes = [int(c) for c in args.codes.split(",") if c] or list(CODES)
    if any(c not in CODES for c in offset_codes):
        parser.error("codes must lie in 1 to 15")

    setup = Setup.from_env()
    workdir = setup.workdir
    vdd = setup.vdd
    edges = lock_edges(vdd)

    # A mismatch sample feeds only the matching row, so it sweeps the nominal code alone
    if os.environ.get("SIGNOFF_SEED"):
        currents, _, _, cpu_dc = measure_currents(setup, workdir, [NOMINAL % 8], False,
                                                  upper=NOMINAL >= 8, power=False)
        volts, up, down = currents[NOMINAL]
        print(f"mismatch_pct = {mismatch_pct(volts, up, down, *RANGE):.3f}")
        print(f"ngspice_dc_cpu_s = {cpu_dc:.1f}")
        return

    # The offset divides by Icp at the two window edges alone, and the loop's
    # configuration prints the sweeps, so the pump's own measures those two points.
    if args.offset:
        currents, _, _, cpu_dc = measure_currents(setup, workdir, follower=False,
                                                  span=(edges["low"], edges["high"]),
                                                  step=2 * LOCK_HALF, power=False)
    else:
        currents, idle, power_uw, cpu_dc = measure_currents(setup, workdir)
        sweep_figures(currents, idle, edges)

    top = None
    if steps_wanted:
        if setup.corner not in TOP_CODES:
            raise MeasureError(f"no highest driven code is known at corner {setup.corner}")
        top = TOP_CODES[setup.corner]
    plan = schedule(vdd, offset_codes, cycles=cycles, steps=steps_wanted,
                    lock_cycles=args.lock_cycles, top=top)
    _, _, cpu_tran = run_timed(transient_deck(setup, plan, "cp_tran.txt"), "cp_tran", workdir)
    t, waves = read_transient(workdir / "cp_tran.txt")

    steps = step_table(t, waves["c1"], plan["steps"])
    for polarity, name in (("up", "step_mv"), ("dn", "step_down_mv")):
        for (kind, code, level), value in steps.items():
            if kind == polarity:
                print(f"{name} = {value:.4f}")

    if cycles:
        offsets(t, waves, plan, currents, edges, vdd)
    if steps_wanted:
        code, start, stop = plan["dn_only"]
        peak, when = largest_excursion(t, waves["follower"], start, stop)
        print(f"# code {code}: dummy - vctrl reaches {peak * 1e3:+.2f} mV "
              f"{(when - start) * 1e9:.2f} ns after fb, {DN_ONLY * 1e9:g} ns ahead of ref")
        print(f"follower_dn_only_mv = {peak * 1e3:.3f}")
        cpu_change = leg_change(setup, workdir)
        print(f"power_uw = {power_uw:.2f}")
    print(f"ngspice_dc_cpu_s = {cpu_dc:.1f}")
    print(f"ngspice_tran_cpu_s = {cpu_tran:.1f}")
    if steps_wanted:
        print(f"ngspice_change_cpu_s = {cpu_change:.1f}")


def sweep_figures(currents, idle, edges):
    report = [round(RANGE[0] + k * REPORT_STEP, 3)
              for k in range(int(round((RANGE[1] - RANGE[0]) / REPORT_STEP)) + 1)]
    for code in CODES:
        volts, up, down = currents[code]
        for value in at_levels(volts, up, report):
            print(f"up_current_ua = {value:.4f}")
        for value in at_levels(volts, down, report):
            print(f"down_current_ua = {value:.4f}")

    volts, up, down = currents[NOMINAL]
    print(f"mismatch_pct = {mismatch_pct(volts, up, down, *RANGE):.3f}")
    for code in CODES:
        volts, up, down = currents[code]
        print(f"mismatch_window_pct = "
              f"{mismatch_pct(volts, up, down, edges['low'], edges['high']):.3f}")

    follower = max(follower_offset_mv(*idle[code], edges["low"], edges["high"])
                   for code in idle)
    print(f"follower_offset_mv = {follower:.3f}")


def offsets(t, waves, plan, currents, edges, vdd):
    charges = cycle_charges(t, waves["charge"], waves["vctrl"], plan["cycles"])
    icp = {}
    for code, name in charges:
        volts, up, down = currents[code]
        icp[code, name] = (current_at(volts, up, edges[name])
                           + current_at(volts, down, edges[name])) / 2
    worst, (code, name), per_edge = offset_ps(charges, icp)
    for key in sorted(charges):
        print(f"# code {key[0]:2d} at the {key[1]} edge: net charge {charges[key]:+.4f} fC, "
              f"{charges[key] / icp[key] * 1e3:+.2f} ps")
    print(f"offset_ps = {worst:.2f}")
    print(f"offset_code = {code}")
    for edge in ("low", "high"):
        print(f"offset_{edge}_signed_ps = {per_edge[edge]:.2f}")
    # a run of other codes outside signoff reports its lowest code in their place
    shown = NOMINAL if (NOMINAL, "low") in charges else min(code for code, _ in charges)
    if shown != NOMINAL:
        print(f"shown_code = {shown}")
    for edge in ("low", "high"):
        print(f"net_charge_{edge}_fc = {charges[shown, edge]:.4f}")

    start, stop = next((c[3], c[4]) for c in plan["cycles"] if c[:2] == (shown, "low"))
    for name in ("up", "dn"):
        width = pulse_width(t, waves[name], vdd / 2, start, stop)
        print(f"reset_pulse_{name}_ns = {width * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"cp: {error}", file=sys.stderr)
        sys.exit(1)
