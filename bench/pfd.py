#!/usr/bin/env python3
# ==============================================================================
# pfd.py : phase detector pulse widths, lock samplers and power
# ==============================================================================

import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tabby.measure import MeasureError, average_power, crossings  # noqa: E402
from tabby.spice import SimulationError, Setup, read_wrdata, run  # noqa: E402

EDGE        = 50e-12          # source edges
TREF        = 20e-9           # reference period for power and reset pulse
TSWEEP      = 10e-9           # period of the offset sweeps
START       = 5e-9            # first source edge
HELD        = [1000, -1000]   # offsets of the sweep cycles held by en low, ps
ZERO_CYCLES = 4
SPAN        = 2000            # coarse sweep limit, ps
COARSE_STEP = 100             # ps
FINE_STEP   = 10              # ps
BEYOND      = 30              # fine sweep past the coarse set point, ps
SMALL       = [5, 10, 20, 50] # extra coarse offsets either side of zero, ps
READ_AT     = 0.7             # share of a sweep period at which the late bits are read

# Pump input inverters, logic inputs and their routes
LOADS = """xup_load1  up_load1  up      vdd 0  sg13g2_inv_2
xup_load2  up_load2  up      vdd 0  sg13g2_inv_2
xdn_load1  dn_load1  dn      vdd 0  sg13g2_inv_2
xdn_load2  dn_load2  dn      vdd 0  sg13g2_inv_2
xupl_load  upl_load  up_late vdd 0  sg13g2_inv_1
xdnl_load  dnl_load  dn_late vdd 0  sg13g2_inv_1
xw_up      up        0  cparasitic c=5f
xw_dn      dn        0  cparasitic c=5f
xw_up_late up_late   0  cparasitic c=10f
xw_dn_late dn_late   0  cparasitic c=10f
"""

PROBES = ("v(ref) v(fb) v(en) v(up) v(dn) v(up_late) v(dn_late) "
          "v(xdut.ref_late) v(xdut.fb_late) i(vdut)")
COLUMNS = 10


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def fb_pwl(vdd, period, offsets_ps):
    """Feedback source with one offset from the reference edge in each cycle.

    It is a PWL with the reference PULSE's 50 ps edges, because a PULSE holds one offset."""
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(offsets_ps):
        rise = START + cycle * period + offset * 1e-12
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise MeasureError("feedback edges overlap; offsets must rise and stay under a period")
    return "pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")"


def deck(setup, title, period, fb_source, en_time, stop, wrfile, reltol="1e-4"):
    vdd = setup.vdd
    return f"""* pfd {title}
{setup.preamble()}
* KLU finds the operating point singular at ss and -40 C (a kit flop's clock node),
* where the default solver converges, and this deck is too small to gain from it
.options reltol={reltol}

vsupply   vdd 0 {vdd}
vdut      vdd vdd_pfd 0

* clocks and enable through kit inverters
vref      ref_src 0 pulse(0 {vdd} {START:g} {EDGE:g} {EDGE:g} {period / 2 - EDGE:g} {period:g})
vfb       fb_src  0 {fb_source}
ven       en_src  0 pwl(0 0 {en_time:g} 0 {en_time + EDGE:g} {vdd})
xref1     ref_n ref_src vdd 0  sg13g2_inv_1
xref2     ref   ref_n   vdd 0  sg13g2_inv_2
xfb1      fb_n  fb_src  vdd 0  sg13g2_inv_1
xfb2      fb    fb_n    vdd 0  sg13g2_inv_2
xen1      en_n  en_src  vdd 0  sg13g2_inv_1
xen2      en    en_n    vdd 0  sg13g2_inv_2

xdut      ref fb en up dn up_late dn_late vdd_pfd 0  pfd

{LOADS}
.control
tran 0.1n {stop:g}
wrdata {wrfile} {PROBES}
.endc
.end
"""


def zero_deck(setup, wrfile):
    """Coincident edges at the reference rate, en high from the first cycle."""
    source = f"pulse(0 {setup.vdd} {START:g} {EDGE:g} {EDGE:g} {TREF / 2 - EDGE:g} {TREF:g})"
    return deck(setup, "at zero phase error", TREF, source, 1e-9,
                START + ZERO_CYCLES * TREF, wrfile)


def sweep_deck(setup, title, offsets_ps, wrfile, reltol="1e-4"):
    """Cycles at the given offsets, after the HELD cycles with en low.

    The pulse widths need the tight relative tolerance. A sweep that only brackets
    the late thresholds on the coarse grid can take ngspice's default (reltol="1e-3"),
    which needs about a third of the time points."""
    offsets = HELD + list(offsets_ps)
    source = fb_pwl(setup.vdd, TSWEEP, offsets)
    en_time = START + (len(HELD) - 0.5) * TSWEEP
    return deck(setup, title, TSWEEP, source, en_time,
                START + (len(offsets) + 0.5) * TSWEEP, wrfile, reltol)


def coarse_offsets():
    grid = list(range(-SPAN, SPAN + 1, COARSE_STEP))
    small = [sign * s for s in SMALL for sign in (-1, 1)]
    return sorted(set(grid + small))


def fine_offsets(up_bracket, dn_bracket):
    """10 ps steps across the clear and set magnitudes of each coarse threshold and a few
    steps beyond, because a coarse point that lands on the threshold can fall either way.
    UP offsets are positive and DN offsets negative."""
    points = set()
    for (clear, set_), sign in ((up_bracket, 1), (dn_bracket, -1)):
        magnitudes = range(int(round(clear)), int(round(set_)) + BEYOND + 1, FINE_STEP)
        points.update(sign * m for m in magnitudes)
    return sorted(points)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def high_pulses(t, v, level):
    """Rise and fall time of each complete high pulse."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pulses.append((rise, later[0]))
    return np.array(pulses).reshape(-1, 2)


def pulse_after(pulses, start, window):
    """Width of the first pulse that rises within window after start; 0 when none does."""
    inside = pulses[(pulses[:, 0] > start) & (pulses[:, 0] < start + window)]
    return float(inside[0, 1] - inside[0, 0]) if inside.size else 0.0


def cycles(t, ref, fb, up, dn, up_late, dn_late, level, period, start=0.0):
    """Offset, UP and DN widths and late bits of every cycle whose reference edge follows start.

    The offset is fb minus ref, so a positive offset means ref comes first and UP is the long
    pulse. Each late bit is read READ_AT of a period after its reference edge."""
    ref_edges = crossings(t, ref, level, "rise")
    fb_edges = crossings(t, fb, level, "rise")
    ref_edges = ref_edges[ref_edges > start]
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise MeasureError("too few reference or feedback edges")
    up_pulses = high_pulses(t, up, level)
    dn_pulses = high_pulses(t, dn, level)

    rows = []
    for edge in ref_edges:
        read = edge + READ_AT * period
        if read > t[-1]:
            continue
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        offset = nearest - edge
        if abs(offset) >= period / 2:
            raise MeasureError(f"no feedback edge within half a period of {edge:.4g} s")
        up_width = pulse_after(up_pulses, edge, period / 2)
        dn_width = pulse_after(dn_pulses, nearest, period / 2)
        up_bit = float(np.interp(read, t, up_late)) > level
        dn_bit = float(np.interp(read, t, dn_late)) > level
        rows.append((offset, up_width, dn_width, up_bit, dn_bit))
    if not rows:
        raise MeasureError("no complete cycle in the record")
    return np.array(rows, dtype=float)


def overlap(t, up, dn, level, start):
    """Mean time for which UP and DN are both high, over the pulses that rise after start."""
    up_pulses = high_pulses(t, up, level)
    dn_pulses = high_pulses(t, dn, level)
    up_pulses = up_pulses[up_pulses[:, 0] > start]
    widths = []
    for rise, fall in up_pulses:
        match = dn_pulses[(dn_pulses[:, 1] > rise) & (dn_pulses[:, 0] < fall)]
        if match.size:
            widths.append(min(fall, match[0, 1]) - max(rise, match[0, 0]))
    if not widths:
        raise MeasureError("UP and DN never overlap")
    return float(np.mean(widths))


def delay(t, source, delayed, level, start):
    """Mean delay from each rising edge of source after start to the next of delayed."""
    first = crossings(t, source, level, "rise")
    second = crossings(t, delayed, level, "rise")
    first = first[first > start]
    delays = []
    for edge in first:
        later = second[second > edge]
        if later.size:
            delays.append(later[0] - edge)
    if not delays:
        raise MeasureError("delayed clock has no edge")
    return float(np.mean(delays))


def width_at(table, offset_ps, column):
    """A pulse width interpolated at an exact offset, from rows sorted by offset."""
    offsets = table[:, 0] * 1e12
    if not offsets.min() <= offset_ps <= offsets.max():
        raise MeasureError(f"offset {offset_ps} ps lies outside the sweep")
    order = np.argsort(offsets)
    return float(np.interp(offset_ps, offsets[order], table[order, column] * 1e12))


def gain_figures(table, small_limit=60.0):
    """Slope of UP minus DN width against offset, and the dead zone.

    The dead zone is the largest offset within small_limit ps at which the net width is
    under half the offset, or 0 when every small offset gets at least that."""
    offset = table[:, 0] * 1e12
    net = (table[:, 1] - table[:, 2]) * 1e12
    if np.count_nonzero(np.abs(offset) > 1) < 4:
        raise MeasureError("too few non-zero offsets for a gain")
    gain = float(np.sum(net * offset) / np.sum(offset * offset))
    small = (np.abs(offset) > 1) & (np.abs(offset) <= small_limit)
    if not np.any(small):
        raise MeasureError("no small offsets for the dead zone")
    dead = small & (net * np.sign(offset) < 0.5 * np.abs(offset))
    dead_zone = float(np.max(np.abs(offset[dead]))) if np.any(dead) else 0.0
    return gain, dead_zone


def threshold(table, column, sign):
    """Smallest offset magnitude above which a late bit is always set, and the largest
    offset below it at which the bit is clear (0 when there is none).

    column 3 is up_late (ref leading, sign +1), column 4 is dn_late (fb leading, sign -1)."""
    offset = sign * table[:, 0] * 1e12
    bits = table[:, column] > 0.5
    side = offset > 0
    offset, bits = offset[side], bits[side]
    order = np.argsort(offset)
    offset, bits = offset[order], bits[order]
    if offset.size == 0 or not bits[-1]:
        raise MeasureError("late bit is not set at the largest offset")
    clear = np.nonzero(~bits)[0]
    if clear.size == 0:
        return float(offset[0]), 0.0
    return float(offset[clear[-1] + 1]), float(offset[clear[-1]])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def simulate(setup, name, text, wrfile):
    run(text, name, setup.workdir)
    return read_wrdata(setup.workdir / wrfile, COLUMNS)


def main():
    setup = Setup.from_env()
    level = setup.vdd / 2
    figures = {}

    with ThreadPoolExecutor(max_workers=2) as pool:
        zero_job = pool.submit(simulate, setup, "pfd_zero", zero_deck(setup, "pfd_zero.txt"),
                               "pfd_zero.txt")
        offsets = coarse_offsets()
        coarse_job = pool.submit(simulate, setup, "pfd_coarse",
                                 sweep_deck(setup, "offset sweep", offsets, "pfd_coarse.txt"),
                                 "pfd_coarse.txt")
        t, data = zero_job.result()
        tc, coarse_data = coarse_job.result()

    # zero offset at the reference rate
    ref, fb, en, up, dn, _, _, ref_late, fb_late, current = data.T
    settled = START + TREF / 2
    figures["reset_pulse_ps"] = overlap(t, up, dn, level, settled) * 1e12
    up_pulses = high_pulses(t, up, level)
    up_pulses = up_pulses[up_pulses[:, 0] > settled]
    if up_pulses.size == 0:
        raise MeasureError("no UP pulse at zero offset")
    figures["up_pulse_ps_0"] = float(np.mean(up_pulses[:, 1] - up_pulses[:, 0])) * 1e12
    td = min(delay(t, ref, ref_late, level, settled), delay(t, fb, fb_late, level, settled))
    figures["td_ps"] = td * 1e12
    figures["td_pulses"] = figures["td_ps"] / figures["reset_pulse_ps"]
    edges = crossings(t, ref, level, "rise")
    figures["power_uw"] = average_power(t, current, setup.vdd, edges[1] - 1e-9,
                                        edges[-1] - 1e-9) * 1e6

    # en low holds both outputs
    ref, fb, en, up, dn, up_late, dn_late, _, _, _ = coarse_data.T
    enabled = crossings(tc, en, level, "rise")
    if enabled.size != 1:
        raise MeasureError("en must rise once in the sweep")
    held = [edge for v in (up, dn) for edge in crossings(tc, v, level, "rise") if edge < enabled[0]]
    figures["en_low_pulses"] = len(held)

    # widths and late bits against offset
    table = cycles(tc, ref, fb, up, dn, up_late, dn_late, level, TSWEEP, enabled[0])
    for offset in (100, 1000):
        figures[f"up_pulse_ps_{offset}"] = width_at(table, offset, 1)
        figures[f"dn_pulse_ps_{offset}"] = width_at(table, -offset, 2)
    gain, dead_zone = gain_figures(table)
    figures["gain"] = gain
    figures["gain_error_pct"] = abs(gain - 1) * 100
    figures["dead_zone_ps"] = dead_zone

    # thresholds refined to 10 ps
    up_set, up_clear = threshold(table, 3, +1)
    dn_set, dn_clear = threshold(table, 4, -1)
    fine = fine_offsets((up_clear, up_set), (dn_clear, dn_set))
    tf, fine_data = simulate(setup, "pfd_fine",
                             sweep_deck(setup, "threshold sweep", fine, "pfd_fine.txt"),
                             "pfd_fine.txt")
    ref, fb, en, up, dn, up_late, dn_late, _, _, _ = fine_data.T
    enabled = crossings(tf, en, level, "rise")
    fine_table = cycles(tf, ref, fb, up, dn, up_late, dn_late, level, TSWEEP, enabled[0])
    up_fine, _ = threshold(fine_table, 3, +1)
    dn_fine, _ = threshold(fine_table, 4, -1)
    figures["late_threshold_up_ps"] = up_fine
    figures["late_threshold_dn_ps"] = dn_fine
    figures["late_threshold_ps"] = min(up_fine, dn_fine)

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"pfd: {error}", file=sys.stderr)
        sys.exit(1)
