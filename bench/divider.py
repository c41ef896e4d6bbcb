#!/usr/bin/env python3
# ==============================================================================
# divider.py : prescaler and divider ratio, reload, speed and power
# ==============================================================================

import pathlib
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tabby.measure import MeasureError, crossings  # noqa: E402
from tabby.spice import SimulationError, Setup, read_wrdata, run  # noqa: E402

RATIOS        = tuple(range(8, 17))
F_NOMINAL     = 800e6
SWEEP_TOP     = (1.3, 1.6)  # input frequencies swept, over the ring's top
SWEEP_RATIOS  = (8, 16)
EDGE          = 50e-12
RELEASE       = 3e-9     # rst falls here in every run
PERIODS       = 1        # fb periods of each ratio before the next toggle
SWEEP_PERIODS = 1
STEPS         = 20       # time steps per input cycle
RELEASES      = 4        # reset releases spread over one prescaler cycle
RESET_HOLD    = 3e-9     # rst high between releases
RESET_LOW     = 6e-9     # rst low after each release, for the first fb edge
RESET_SETTLE  = 0.2e-9   # rst rise to fb held low

# Ratio load: toggle phases before the reload it aims at, in prescaler cycles
PHASE_FIRST   = 0.4
PHASE_STEP    = 0.55
AHEAD         = 1.0      # p and s change this many prescaler cycles before the toggle
GUARD         = 0.15e-9  # toggle this close to a clock edge may be taken either side
SURE_EDGES    = 3        # the reload on this clock edge after the toggle takes the new ratio
LATE_BELOW    = SURE_EDGES - 0.5

# Top of the ring: band 0 with vctrl at VDD
TOP_RATIOS    = (9, 16)
TOP_PERIODS   = 2
F_TOP_GUESS   = 1.2e9    # schedules the toggle only, the ring sets the real rate
F_TOP_STEP    = 2.0e9    # time step set for a ring up to this fast
TOP_RELEASE   = 6e-9     # ring and bias settle first

# Loads on fb: the PFD flip-flop and the logic's band counter
FB_LOADS      = 2

# Stand-in for the pump's bias input
CP_DIODE = "w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u"


# ------------------------------------------------------------------------------
# Schedules
# ------------------------------------------------------------------------------

def bits(ratio):
    program, swallow = divmod(ratio, 2)
    return [(program >> i) & 1 for i in range(4)], swallow


def schedule(ratios, frequency, periods=PERIODS, release=RELEASE, phases=None):
    """Code changes and load toggles of a ratio sequence.

    The first ratio is taken at reset. Each later one is set AHEAD prescaler cycles
    before its toggle, and the toggle lands a given number of prescaler cycles ahead of
    the reload at which the previous ratio has run its periods. Times count from the
    clock edge that raises fb, taken half a cycle after the release, so a phase is
    known only to about half a cycle. A toggle less than LATE_BELOW cycles ahead may
    load one period later, and the next toggle then waits for that period, so that
    each ratio runs at least one whole period. Returns (change time, ratio) pairs,
    toggle times and the stop time."""
    period = 1 / frequency
    cycle = 2 * period
    if phases is None:
        phases = [PHASE_FIRST + k * PHASE_STEP for k in range(len(ratios) - 1)]
    if len(phases) != len(ratios) - 1:
        raise MeasureError("one toggle phase is needed for each ratio change")
    fb = release + cycle / 2
    changes, toggles = [(0.0, ratios[0])], []
    for index, ratio in enumerate(ratios):
        if index:
            toggle = fb + cycle - phases[index - 1] * cycle
            changes.append((toggle - AHEAD * cycle, ratio))
            toggles.append(toggle)
            if phases[index - 1] < LATE_BELOW:
                fb += ratios[index - 1] * period
        fb += periods * ratio * period
    return changes, toggles, fb + ratios[-1] * period / 2


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def steps(levels, vdd):
    """PWL points of a logic input from (time, level) pairs, inverted for a kit inverter."""
    points = [(0.0, vdd * (1 - levels[0][1]))]
    for when, level in levels[1:]:
        points += [(when, points[-1][1]), (when + EDGE, vdd * (1 - level))]
    return points


def inputs(changes, toggles, vdd):
    """p[3:0], s and load from kit inverters, as from the logic's registers."""
    lines = []
    for name in ("p0", "p1", "p2", "p3", "s"):
        levels = []
        for when, ratio in changes:
            program, swallow = bits(ratio)
            levels.append((when, swallow if name == "s" else program[int(name[1])]))
        lines.append(f"v{name}_n  {name}_n 0 {pwl(steps(levels, vdd))}\n"
                     f"x{name}_drv  {name} {name}_n vdd 0 sg13g2_inv_1\n")
    levels = [(0.0, 0)] + [(when, (k + 1) % 2) for k, when in enumerate(toggles)]
    lines.append(f"vload_n  load_n 0 {pwl(steps(levels, vdd))}\n"
                 f"xload_drv  load load_n vdd 0 sg13g2_inv_1\n")
    return "".join(lines)


# The reset points are for rst_n, since rst comes from an inverter.
def reset_once(vdd, release=RELEASE):
    return [(0.0, 0.0), (release, 0.0), (release + EDGE, vdd)]


def reset_pulses(vdd, frequency):
    """rst released once in each of RELEASES phases of a prescaler cycle."""
    cycle = 2 / frequency
    spacing = np.ceil((RESET_LOW + RESET_HOLD) / cycle) * cycle + cycle / RELEASES
    points = [(0.0, 0.0)]
    for k in range(RELEASES):
        release = RELEASE + k * spacing
        again = release + RESET_LOW
        points += [(release, 0.0), (release + EDGE, vdd), (again, vdd), (again + EDGE, 0.0)]
    return points


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def divider_lines(changes, toggles, reset, vdd):
    loads = "".join(f"xfb_load{i}  fb_q{i} fb_qn{i} fb 0 vdd vdd 0 sg13g2_dfrbp_1\n"
                    for i in range(FB_LOADS))
    return f"""* reset from a register
vreset   rst_n 0 {pwl(reset)}
xreset   rst rst_n vdd 0 sg13g2_inv_1

{inputs(changes, toggles, vdd)}
xpre     in mc clk vdd_pre 0 prescaler
xdiv     clk p0 p1 p2 p3 s load rst mc fb vdd_div 0 divider
{loads}"""


def deck(setup, title, changes, toggles, frequency, reset, tstop, wrfile):
    vdd = setup.vdd
    period = 1 / frequency
    return f"""* {title}
{setup.preamble()}
vsupply  vdd     0 {vdd}
vpre     vdd_pre 0 {vdd}
vdiv     vdd_div 0 {vdd}

* input clock through kit inverters
vclock   clock0 0 pulse(0 {vdd} 0.2n {EDGE:g} {EDGE:g} {period / 2 - EDGE:g} {period:g})
xclock1  clock1 clock0 vdd 0 sg13g2_inv_1
xclock2  in     clock1 vdd 0 sg13g2_inv_1

{divider_lines(changes, toggles, reset, vdd)}
.options klu
.control
tran {period / STEPS:g} {tstop:g} 0 {period / STEPS:g}
wrdata {wrfile} v(in) v(clk) v(fb) v(rst) i(vpre) i(vdiv) v(load)
.endc
.end
"""


def top_deck(setup, title, changes, toggles, tstop, wrfile):
    """The prescaler on the ring's fastest band, the ring fed by the bias block."""
    vdd = setup.vdd
    step = 1 / (F_TOP_STEP * STEPS)
    return f"""* {title}
{setup.preamble()}
vsupply  vdd     0 {vdd}
vpre     vdd_pre 0 {vdd}
vdiv     vdd_div 0 {vdd}

* bias on, band 0 and vctrl at VDD, codes through kit inverters
vbias_en bias_en_n 0 0
xbias_en bias_en   bias_en_n vdd 0 sg13g2_inv_1
vband_n  band_n    0 {vdd}
xband0   band0     band_n vdd 0 sg13g2_inv_1
xband1   band1     band_n vdd 0 sg13g2_inv_1
xband2   band2     band_n vdd 0 sg13g2_inv_1
xband3   band3     band_n vdd 0 sg13g2_inv_1
xtie_lo  preset_lo vdd    vdd 0 sg13g2_inv_1
xtie_hi  preset_hi vdd    vdd 0 sg13g2_inv_1

* bias and ring
xbias    bias_en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd 0 bias
xcp      ibias_cp ibias_cp 0 0 sg13_lv_nmos {CP_DIODE}
xvco     vdd band0 band1 band2 band3 ibias_vco bias_en in vdd 0 ring_vco

* routes as in the top
xw_vpreset   vpreset   0 cparasitic c=6f
xw_ibias_cp  ibias_cp  0 cparasitic c=8f
xw_ibias_vco ibias_vco 0 cparasitic c=8f
xw_ring      in        0 cparasitic c=6f

{divider_lines(changes, toggles, reset_once(vdd, TOP_RELEASE), vdd)}
.ic v(xvco.stage1)=0
.options method=trap klu
.control
tran {step:.4g} {tstop:.4g} 0 {step:.4g}
wrdata {wrfile} v(in) v(clk) v(fb) v(rst) i(vpre) i(vdiv) v(load)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def cycle_counts(clock_edges, marker_edges):
    """Clock edges in each interval (m[k], m[k+1]] between consecutive marker edges."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    marker_edges = np.asarray(marker_edges, dtype=float)
    if marker_edges.size < 2:
        raise MeasureError("fewer than two marker edges")
    if np.any(np.diff(marker_edges) <= 0) or np.any(np.diff(clock_edges) <= 0):
        raise MeasureError("edges are not increasing")
    index = np.searchsorted(clock_edges, marker_edges, side="right")
    return np.diff(index)


def allowed_ratios(reload, clk_edges, toggles, ratios, guard=GUARD):
    """Ratios that the reload at a given clock edge may load.

    A toggle opens the held P and S after the second clock edge that follows it, so a
    reload on either of the first two edges keeps the old ratio and one from the third
    on takes the new. An edge within the guard of the toggle may or may not count."""
    if len(toggles) != len(ratios) - 1:
        raise MeasureError(f"{len(toggles)} load toggles for {len(ratios)} ratios")
    clk_edges = np.asarray(clk_edges, dtype=float)
    sure = possible = 0
    for index, toggle in enumerate(toggles, start=1):
        early = np.count_nonzero((clk_edges > toggle - guard) & (clk_edges <= reload))
        late = np.count_nonzero((clk_edges > toggle + guard) & (clk_edges <= reload))
        if late >= SURE_EDGES:
            sure = index
        if early >= SURE_EDGES:
            possible = index
    return {ratios[index] for index in range(sure, max(sure, possible) + 1)}


def load_errors(in_edges, clk_edges, fb_edges, toggles, ratios, period, start, stop,
                guard=GUARD):
    """Checks every fb period of a ratio sequence with load toggles.

    Returns (ratio errors, reload errors, periods checked). A ratio error is a period
    that is neither the ratio before nor the ratio after the last toggle ahead of its
    reload. A reload error is a period other than the ratio that the load rule allows.
    A stall at either end counts as the periods that should have fitted into it."""
    if period <= 0 or stop <= start:
        raise MeasureError("bad ratio check window")
    fb_edges = np.asarray(fb_edges, dtype=float)
    fb_edges = fb_edges[(fb_edges > start) & (fb_edges <= stop)]
    clk_edges = np.asarray(clk_edges, dtype=float)
    toggles = np.asarray(toggles, dtype=float)
    if fb_edges.size == 0:
        raise MeasureError("no fb edge in the ratio check window")
    missing = int((fb_edges[0] - start) / (ratios[0] * period))
    missing += int((stop - fb_edges[-1]) / (ratios[-1] * period))
    if fb_edges.size < 2:
        return missing, missing, 0
    counts = cycle_counts(in_edges, fb_edges)
    ratio_bad = reload_bad = 0
    for edge, count in zip(fb_edges[:-1], counts):
        later = clk_edges[clk_edges > edge]
        if later.size == 0:
            raise MeasureError("no prescaler edge after an fb edge")
        reload = later[0]
        last = int(np.count_nonzero(toggles < reload))
        if count not in {ratios[last], ratios[max(last - 1, 0)]}:
            ratio_bad += 1
        if count not in allowed_ratios(reload, clk_edges, toggles, ratios, guard):
            reload_bad += 1
    return ratio_bad + missing, reload_bad + missing, counts.size


def first_after(edges, times):
    """Delay from each time to the first edge after it."""
    edges = np.asarray(edges, dtype=float)
    delays = []
    for t in times:
        later = edges[edges > t]
        if later.size == 0:
            raise MeasureError(f"no edge after {t:g} s")
        delays.append(later[0] - t)
    return np.array(delays)


def edges_inside(edges, windows):
    """Edges that fall inside any of the (start, stop) windows."""
    edges = np.asarray(edges, dtype=float)
    total = 0
    for start, stop in windows:
        if stop <= start:
            raise MeasureError("empty window")
        total += int(np.count_nonzero((edges > start) & (edges < stop)))
    return total


def mean_power(t, current, vdd, start, stop):
    """Mean power drawn from a supply source between two times."""
    if stop <= start:
        raise MeasureError("power window is empty")
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 10:
        raise MeasureError("too few samples in the power window")
    charge = np.trapezoid(current[keep], t[keep])
    return -vdd * charge / (t[keep][-1] - t[keep][0])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def waves(work, wrfile, vdd):
    t, data = read_wrdata(work / wrfile, 7)
    level = vdd / 2
    return {
        "t": t,
        "in": crossings(t, data[:, 0], level, "rise"),
        "clk": crossings(t, data[:, 1], level, "rise"),
        "fb": crossings(t, data[:, 2], level, "rise"),
        "rst": crossings(t, data[:, 3], level, "fall"),
        "rst_rise": crossings(t, data[:, 3], level, "rise"),
        "ipre": data[:, 4],
        "idiv": data[:, 5],
        "load": crossings(t, data[:, 6], level, "both"),
    }


def simulate(setup, name, changes, toggles, frequency, reset, tstop):
    work = setup.workdir / name
    wrfile = f"{name}.txt"
    run(deck(setup, name, changes, toggles, frequency, reset, tstop, wrfile), name, work)
    return waves(work, wrfile, setup.vdd)


def check_ratios(setup, name, ratios, frequency, periods=PERIODS):
    changes, toggles, tstop = schedule(ratios, frequency, periods)
    wave = simulate(setup, name, changes, toggles, frequency, reset_once(setup.vdd), tstop)
    if wave["load"].size != len(toggles):
        raise MeasureError(f"{name}: {wave['load'].size} load toggles seen, "
                           f"expected {len(toggles)}")
    result = load_errors(wave["in"], wave["clk"], wave["fb"], wave["load"], ratios,
                         1 / frequency, RELEASE, tstop)
    fb = wave["fb"][wave["fb"] > RELEASE]
    seen = set(cycle_counts(wave["in"], fb).tolist()) if fb.size > 1 else set()
    return result, len(seen & set(ratios)), wave


def check_top(setup):
    name = "top"
    changes, toggles, tstop = schedule(TOP_RATIOS, F_TOP_GUESS, TOP_PERIODS, TOP_RELEASE,
                                       phases=[SURE_EDGES + 1])
    work = setup.workdir / name
    wrfile = f"{name}.txt"
    run(top_deck(setup, "prescaler on the ring's band 0 at vctrl = VDD", changes, toggles,
                 tstop, wrfile), name, work)
    wave = waves(work, wrfile, setup.vdd)
    ring = wave["in"][wave["in"] > TOP_RELEASE]
    if ring.size < 10:
        raise MeasureError(f"the ring gave {ring.size} edges after the release")
    period = (ring[-1] - ring[0]) / (ring.size - 1)
    if wave["load"].size != len(toggles):
        raise MeasureError(f"top: {wave['load'].size} load toggles seen, expected 1")
    _, errors, checked = load_errors(wave["in"], wave["clk"], wave["fb"], wave["load"],
                                     TOP_RATIOS, period, TOP_RELEASE, tstop)
    return 1 / period, errors, checked


def main():
    start = time.process_time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    setup = Setup.from_env()
    vdd = setup.vdd
    figures = {}

    # every ratio at 800 MHz, each load toggled at its own phase
    (ratio_bad, reload_bad, checked), seen, wave = check_ratios(setup, "ratios", RATIOS,
                                                                 F_NOMINAL)
    figures["ratio_errors"] = ratio_bad
    figures["reload_errors"] = reload_bad
    figures["n_checked"] = seen
    figures["periods_checked"] = checked

    # power over the N = 16 periods at the end of the nominal run
    fb = wave["fb"][wave["fb"] > wave["load"][-1]]
    if fb.size < 2:
        raise MeasureError("no whole period after the last load toggle")
    full = np.nonzero(cycle_counts(wave["in"], fb) == RATIOS[-1])[0]
    if full.size == 0:
        raise MeasureError(f"no N = {RATIOS[-1]} period for the power window")
    fb = fb[full[0]:]
    prescaler = mean_power(wave["t"], wave["ipre"], vdd, fb[0], fb[-1])
    divider = mean_power(wave["t"], wave["idiv"], vdd, fb[0], fb[-1])

    # the ring's own top band
    top, errors, checked = check_top(setup)
    figures["ring_top_mhz"] = top / 1e6
    figures["count_errors_top"] = errors
    figures["periods_checked_top"] = checked

    # highest swept frequency with every lower one passing
    fmax = None
    for factor in SWEEP_TOP:
        frequency = round(factor * top / 1e7) * 1e7
        (_, errors, _), _, _ = check_ratios(setup, f"speed_{frequency / 1e6:.0f}",
                                            SWEEP_RATIOS, frequency, SWEEP_PERIODS)
        if errors:
            break
        fmax = frequency
    figures["fmax_mhz"] = fmax / 1e6 if fmax else 0.0
    figures["fmax_over_top"] = fmax / top if fmax else 0.0

    # reset release to first fb edge, and fb held low under rst
    reset = reset_pulses(vdd, F_NOMINAL)
    latency = simulate(setup, "latency", [(0.0, 16)], [], F_NOMINAL, reset,
                       reset[-1][0] + RESET_HOLD)
    releases = latency["rst"]
    if releases.size != RELEASES:
        raise MeasureError(f"{releases.size} reset releases seen, expected {RELEASES}")
    delays = first_after(latency["fb"], releases)
    figures["latency_ns"] = delays.mean() * 1e9
    figures["latency_min_ns"] = delays.min() * 1e9
    figures["latency_max_ns"] = delays.max() * 1e9
    asserts = latency["rst_rise"] + RESET_SETTLE
    if asserts.size != RELEASES:
        raise MeasureError(f"{asserts.size} reset pulses seen, expected {RELEASES}")
    holds = list(zip(asserts, list(releases[1:]) + [latency["t"][-1]]))
    figures["fb_edges_in_reset"] = edges_inside(latency["fb"], holds)

    figures["power_prescaler_uw"] = prescaler * 1e6
    figures["power_divider_uw"] = divider * 1e6
    figures["power_uw"] = (prescaler + divider) * 1e6

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (time.process_time() - start[0] + children.ru_utime
                        - start[1].ru_utime + children.ru_stime - start[1].ru_stime)

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
