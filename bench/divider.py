#!/usr/bin/env python3
# ==============================================================================
# divider.py : prescaler and divider ratio, speed and power
# ==============================================================================

import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tabby.measure import MeasureError, crossings  # noqa: E402
from tabby.spice import SimulationError, Setup, read_wrdata, run  # noqa: E402

RATIOS       = tuple(range(8, 17))
F_NOMINAL    = 800e6
F_SWEEP      = (1.3e9, 1.6e9, 2.0e9)
SWEEP_RATIOS = (8, 16)
EDGE         = 50e-12
RELEASE      = 3e-9     # rst falls here in every run
PERIODS      = 2        # fb periods checked at each ratio
STEPS        = 50       # time steps per input cycle
RELEASES     = 4        # reset releases spread over one prescaler cycle
RESET_HOLD   = 3e-9     # rst high between releases
RESET_LOW    = 10e-9    # rst low after each release, for the first fb edge
WORKERS      = 2

# Loads on fb: the PFD flip-flop and the logic's band counter
FB_LOADS = 2


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def bits(ratio):
    program, swallow = divmod(ratio, 2)
    return [(program >> i) & 1 for i in range(4)], swallow


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def schedule(ratios, frequency, periods=PERIODS):
    """Ratio changes placed halfway between two reloads, so none is near a sampling edge.

    Returns (change time, ratio) pairs and the stop time. The first fb edge is taken
    one prescaler cycle after the release, which is within a cycle of the real one, and
    each reload one prescaler cycle after its fb edge."""
    period = 1 / frequency
    fb = RELEASE + 2 * period
    changes = [(0.0, ratios[0])]
    for index, ratio in enumerate(ratios):
        if index:
            changes.append((fb + (2 - ratios[index - 1] / 2) * period, ratio))
        fb += periods * ratio * period
    return changes, fb + ratios[-1] * period / 2


def inputs(changes, vdd):
    """p[3:0] and s from kit inverters, as from the logic's registers."""
    lines = []
    for name in ("p0", "p1", "p2", "p3", "s"):
        points = []
        for time, ratio in changes:
            program, swallow = bits(ratio)
            level = swallow if name == "s" else program[int(name[1])]
            if points:
                points.append((time, points[-1][1]))
            points.append((time + EDGE if points else 0.0, vdd * (1 - level)))
        lines.append(f"v{name}_n  {name}_n 0 {pwl(points)}\n"
                     f"x{name}_drv  {name} {name}_n vdd 0 sg13g2_inv_1\n")
    return "".join(lines)


def deck(setup, title, changes, frequency, reset, tstop, wrfile):
    vdd = setup.vdd
    period = 1 / frequency
    loads = "".join(f"xfb_load{i}  fb_q{i} fb_qn{i} fb 0 vdd vdd 0 sg13g2_dfrbp_1\n"
                    for i in range(FB_LOADS))
    return f"""* {title}
{setup.preamble()}
vsupply  vdd     0 {vdd}
vpre     vdd_pre 0 {vdd}
vdiv     vdd_div 0 {vdd}

* input clock through kit inverters
vclock   clock0 0 pulse(0 {vdd} 0.2n {EDGE:g} {EDGE:g} {period / 2 - EDGE:g} {period:g})
xclock1  clock1 clock0 vdd 0 sg13g2_inv_1
xclock2  in     clock1 vdd 0 sg13g2_inv_1

* reset from a register
vreset   rst_n 0 {pwl(reset)}
xreset   rst rst_n vdd 0 sg13g2_inv_1

{inputs(changes, vdd)}
xpre     in mc clk vdd_pre 0 prescaler
xload    load load_n vdd 0 sg13g2_inv_1
vload    load_n 0 {vdd}
xdiv     clk p0 p1 p2 p3 s load rst mc fb vdd_div 0 divider
{loads}
.control
tran {period / STEPS:g} {tstop:g} 0 {period / STEPS:g}
wrdata {wrfile} v(in) v(clk) v(fb) v(rst) i(vpre) i(vdiv)
.endc
.end
"""


# The reset points are for rst_n, since rst comes from an inverter.
def reset_once(vdd):
    return [(0.0, 0.0), (RELEASE, 0.0), (RELEASE + EDGE, vdd)]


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


def ratio_in_force(time, changes, guard):
    """Ratios that the inputs may present at a reload, two when a change is too close."""
    ratios = [ratio for change, ratio in changes if change <= time + guard]
    if not ratios:
        raise MeasureError(f"no ratio is set at {time:g} s")
    latest = [ratio for change, ratio in changes if change <= time - guard]
    return {ratios[-1], latest[-1] if latest else ratios[-1]}


def ratio_errors(in_edges, clk_edges, fb_edges, changes, period, start, stop):
    """fb periods whose input cycle count differs from the ratio loaded at their reload.

    The reload of the period that starts at an fb edge is the next prescaler edge. A stall
    at either end of the run counts as the periods that should have fitted into it."""
    if period <= 0 or stop <= start:
        raise MeasureError("bad ratio check window")
    fb_edges = np.asarray(fb_edges, dtype=float)
    fb_edges = fb_edges[(fb_edges > start) & (fb_edges <= stop)]
    clk_edges = np.asarray(clk_edges, dtype=float)
    first, last = changes[0][1], changes[-1][1]
    if fb_edges.size < 2:
        return max(1, int((stop - start) / (last * period))), 0
    counts = cycle_counts(in_edges, fb_edges)
    errors = 0
    for edge, count in zip(fb_edges[:-1], counts):
        later = clk_edges[clk_edges > edge]
        if later.size == 0:
            raise MeasureError("no prescaler edge after an fb edge")
        if count not in ratio_in_force(later[0], changes, period):
            errors += 1
    errors += int((fb_edges[0] - start) / (first * period))
    errors += int((stop - fb_edges[-1]) / (last * period))
    return errors, counts.size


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

def simulate(setup, name, changes, frequency, reset, tstop):
    work = setup.workdir / name
    wrfile = f"{name}.txt"
    run(deck(setup, name, changes, frequency, reset, tstop, wrfile), name, work)
    t, data = read_wrdata(work / wrfile, 6)
    level = setup.vdd / 2
    return {
        "t": t,
        "in": crossings(t, data[:, 0], level, "rise"),
        "clk": crossings(t, data[:, 1], level, "rise"),
        "fb": crossings(t, data[:, 2], level, "rise"),
        "rst": crossings(t, data[:, 3], level, "fall"),
        "ipre": data[:, 4],
        "idiv": data[:, 5],
    }


def check_ratios(setup, name, ratios, frequency):
    changes, tstop = schedule(ratios, frequency)
    wave = simulate(setup, name, changes, frequency, reset_once(setup.vdd), tstop)
    errors, checked = ratio_errors(wave["in"], wave["clk"], wave["fb"], changes,
                                   1 / frequency, RELEASE, tstop)
    return errors, checked, changes, wave


def main():
    setup = Setup.from_env()
    vdd = setup.vdd
    figures = {}

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        nominal = pool.submit(check_ratios, setup, "ratios", RATIOS, F_NOMINAL)
        speed = {f: pool.submit(check_ratios, setup, f"speed_{f / 1e6:.0f}", SWEEP_RATIOS, f)
                 for f in F_SWEEP}
        reset = reset_pulses(vdd, F_NOMINAL)
        latency = pool.submit(simulate, setup, "latency", [(0.0, 16)], F_NOMINAL, reset,
                              reset[-1][0] + RESET_HOLD)
        nominal, latency = nominal.result(), latency.result()
        speed = {f: job.result() for f, job in speed.items()}

    # every ratio at 800 MHz
    errors, checked, changes, wave = nominal
    figures["ratio_errors"] = errors
    figures["n_checked"] = len(RATIOS)
    figures["periods_checked"] = checked

    # highest swept frequency with every lower one passing
    fmax = None
    for frequency in F_SWEEP:
        if speed[frequency][0]:
            break
        fmax = frequency
    if fmax is None:
        raise MeasureError(f"N = 8 or 16 fails at the lowest swept {F_SWEEP[0] / 1e6:g} MHz")
    figures["fmax_mhz"] = fmax / 1e6

    # reset release to first fb edge
    releases = latency["rst"]
    if releases.size != RELEASES:
        raise MeasureError(f"{releases.size} reset releases seen, expected {RELEASES}")
    delays = first_after(latency["fb"], releases)
    figures["latency_ns"] = delays.mean() * 1e9
    figures["latency_min_ns"] = delays.min() * 1e9
    figures["latency_max_ns"] = delays.max() * 1e9

    # power over the N = 16 periods at the end of the nominal run
    fb = wave["fb"][wave["fb"] > changes[-1][0]]
    if fb.size < 2:
        raise MeasureError("no whole N = 16 period for the power window")
    prescaler = mean_power(wave["t"], wave["ipre"], vdd, fb[0], fb[-1])
    divider = mean_power(wave["t"], wave["idiv"], vdd, fb[0], fb[-1])
    figures["power_prescaler_uw"] = prescaler * 1e6
    figures["power_divider_uw"] = divider * 1e6
    figures["power_uw"] = (prescaler + divider) * 1e6

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
