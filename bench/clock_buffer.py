#!/usr/bin/env python3
# ==============================================================================
# clock_buffer.py : gated output clock edges, glitches, latency and power
# ==============================================================================

import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tabby.measure import MeasureError, average_power, crossings, edge_time  # noqa: E402
from tabby.spice import SimulationError, Setup, read_wrdata, run  # noqa: E402

FREQ          = 800e6
PERIOD        = 1 / FREQ
EDGE          = 50e-12     # source edges
CLOAD         = "200f"     # tile clock load
START         = 1e-9       # first clock edge
STEADY_CYCLES = 14
POWER_CYCLES  = 8          # last cycles of the steady run
EN_START      = 6e-9       # first clk_en rise
EN_CYCLES     = 8          # clk_en stays in each state for this many periods ...
PHASES        = 11         # ... plus 1/PHASES of a period, so its edges walk through the cycle
TOGGLES       = 2 * PHASES
SHORT         = 0.9        # shortest legal pulse as a share of a half period

PROBES  = "v(in) v(clk_en) v(out) v(gate_closed) i(vdut)"
COLUMNS = 5


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(setup, title, enable, stop, wrfile):
    vdd = setup.vdd
    return f"""* clock_buffer {title}
{setup.preamble()}
.options reltol=1e-4

vsupply   vdd 0 {vdd}
vdut      vdd vdd_buffer 0

* ring clock and enable through kit inverters
vin       in_src 0 pulse(0 {vdd} {START:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})
ven       en_src 0 {enable}
xin1      in_n   in_src vdd 0  sg13g2_inv_1
xin2      in     in_n   vdd 0  sg13g2_inv_2
xen1      en_n   en_src vdd 0  sg13g2_inv_1
xen2      clk_en en_n   vdd 0  sg13g2_inv_2

xdut      in clk_en out gate_closed vdd_buffer 0  clock_buffer

* tile clock load and the logic input of gate_closed
cload     out 0 {CLOAD}
xgc_load  gc_load gate_closed vdd 0  sg13g2_inv_1
xw_gc     gate_closed 0  cparasitic c=10f
xw_en     clk_en      0  cparasitic c=10f

.control
tran 0.05n {stop:g}
wrdata {wrfile} {PROBES}
.endc
.end
"""


def steady_deck(setup, wrfile):
    return deck(setup, "enabled at 800 MHz", f"dc {setup.vdd}",
                START + STEADY_CYCLES * PERIOD, wrfile)


def gating_deck(setup, wrfile):
    """clk_en toggles with its edges stepping by PERIOD/PHASES against the clock."""
    hold = (EN_CYCLES + 1 / PHASES) * PERIOD
    enable = (f"pulse(0 {setup.vdd} {EN_START:g} {EDGE:g} {EDGE:g} "
              f"{hold - EDGE:g} {2 * hold:g})")
    return deck(setup, "with clk_en toggled", enable,
                EN_START + (TOGGLES + 1) * hold, wrfile)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def count_glitches(t, v, vdd, period, short=SHORT):
    """Output pulses, high or low, shorter than short x half a period, plus runts.

    A runt leaves one rail by 10 % of the supply and returns without reaching 90 %."""
    rises = crossings(t, v, vdd / 2, "rise")
    falls = crossings(t, v, vdd / 2, "fall")
    limit = short * period / 2
    glitches = 0
    for edges_a, edges_b in ((rises, falls), (falls, rises)):
        for a in edges_a:
            later = edges_b[edges_b > a]
            if later.size and later[0] - a < limit:
                glitches += 1

    low, high = 0.1 * vdd, 0.9 * vdd
    events = sorted([(x, "low_up") for x in crossings(t, v, low, "rise")]
                    + [(x, "low_down") for x in crossings(t, v, low, "fall")]
                    + [(x, "high_up") for x in crossings(t, v, high, "rise")]
                    + [(x, "high_down") for x in crossings(t, v, high, "fall")])
    kinds = [kind for _, kind in events]
    for first, second in zip(kinds, kinds[1:]):
        if (first, second) in (("low_up", "low_down"), ("high_down", "high_up")):
            glitches += 1
    return glitches


def passed_edges(clock_rises, out_rises, period):
    """Clock edges that produced an output edge, each the latest clock edge before it."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    passed = []
    for edge in out_rises:
        earlier = clock_rises[clock_rises < edge]
        if earlier.size == 0 or edge - earlier[-1] >= period:
            raise MeasureError(f"output edge at {edge:.4g} s has no clock edge within a period")
        passed.append(earlier[-1])
    return np.array(passed)


def latency(clock_rises, passed, en_rises, en_falls):
    """Worst enable and disable latency in clock cycles.

    Enable counts the clock edges from clk_en rising up to and including the first one
    passed. Disable counts the edges passed after clk_en falls."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    passed = np.asarray(passed, dtype=float)
    en_rises = np.asarray(en_rises, dtype=float)
    if en_rises.size == 0 or len(en_falls) == 0:
        raise MeasureError("clk_en must both rise and fall")
    enable, disable = [], []
    for rise in en_rises:
        after = passed[passed > rise]
        if after.size == 0:
            raise MeasureError(f"output never starts after clk_en rises at {rise:.4g} s")
        enable.append(np.count_nonzero((clock_rises > rise) & (clock_rises <= after[0])))
    for fall in en_falls:
        later = en_rises[en_rises > fall]
        end = later[0] if later.size else np.inf
        still = np.count_nonzero((passed > fall) & (passed < end))
        offered = np.count_nonzero((clock_rises > fall) & (clock_rises < end))
        if still == offered:
            raise MeasureError(f"output never stops after clk_en falls at {fall:.4g} s")
        disable.append(still)
    return max(enable), max(disable)


def gate_closed_errors(t, gate_closed, out_rises, en_falls, en_rises, vdd):
    """Output edges seen while gate_closed is high, plus off stretches in which it never rises."""
    level = vdd / 2
    en_rises = np.asarray(en_rises, dtype=float)
    errors = int(np.count_nonzero(np.interp(out_rises, t, gate_closed) > level))
    closed = crossings(t, gate_closed, level, "rise")
    for fall in en_falls:
        later = en_rises[en_rises > fall]
        end = later[0] if later.size else t[-1]
        if not np.any((closed > fall) & (closed < end)):
            errors += 1
    return errors


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def simulate(setup, name, text, wrfile):
    run(text, name, setup.workdir)
    return read_wrdata(setup.workdir / wrfile, COLUMNS)


def main():
    setup = Setup.from_env()
    vdd = setup.vdd
    level = vdd / 2
    figures = {}

    with ThreadPoolExecutor(max_workers=2) as pool:
        steady_job = pool.submit(simulate, setup, "buffer_steady",
                                 steady_deck(setup, "buffer_steady.txt"), "buffer_steady.txt")
        gating_job = pool.submit(simulate, setup, "buffer_gating",
                                 gating_deck(setup, "buffer_gating.txt"), "buffer_gating.txt")
        t, steady = steady_job.result()
        tg, gating = gating_job.result()

    # edges and power with the gate open
    clock, _, out, _, current = steady.T
    settled = START + 3 * PERIOD
    keep = t > settled
    figures["rise_ps"] = float(np.max(edge_time(t[keep], out[keep], 0.1 * vdd, 0.9 * vdd, "rise"))) * 1e12
    figures["fall_ps"] = float(np.max(edge_time(t[keep], out[keep], 0.1 * vdd, 0.9 * vdd, "fall"))) * 1e12
    clock_rises = crossings(t, clock, level, "rise")
    if clock_rises.size < POWER_CYCLES + 1:
        raise MeasureError("steady run is shorter than the power window")
    window = clock_rises[-(POWER_CYCLES + 1):] - PERIOD / 4
    figures["power_uw"] = average_power(t, current, vdd, window[0], window[-1]) * 1e6

    # gating
    clock, enable, out, gate_closed, _ = gating.T
    clock_rises = crossings(tg, clock, level, "rise")
    en_rises = crossings(tg, enable, level, "rise")
    en_falls = crossings(tg, enable, level, "fall")
    out_rises = crossings(tg, out, level, "rise")
    begin = en_rises[0] - PERIOD
    figures["glitches"] = count_glitches(tg[tg > begin], out[tg > begin], vdd, PERIOD)
    passed = passed_edges(clock_rises, out_rises[out_rises > begin], PERIOD)
    figures["enable_cycles"], figures["disable_cycles"] = latency(clock_rises, passed,
                                                                  en_rises, en_falls)
    figures["gate_closed_errors"] = gate_closed_errors(tg, gate_closed, out_rises[out_rises > begin],
                                                       en_falls, en_rises, vdd)
    figures["toggles"] = en_rises.size + en_falls.size

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"clock_buffer: {error}", file=sys.stderr)
        sys.exit(1)
