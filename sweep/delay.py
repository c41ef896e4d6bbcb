# ==============================================================================
# delay.py : inverter, latch, kit cell and divider flop delay tables
# ==============================================================================

import argparse
import pathlib
import sys

import numpy as np

from sweep import TABLES, TableError, mos, write_table
from tabby.measure import MeasureError, crossings, edge_time
from tabby.spice import ROOT, Setup, read_wrdata, run

NMOS_WIDTHS = (0.5, 1.0, 2.0)
LENGTHS     = (0.13, 0.26)
LOADS       = (2, 5, 10, 20)

STARVE_CURRENTS = (1, 2, 5, 10, 20, 50, 100)
STARVE_LOAD     = 10
STARVE_LENGTH   = 0.26
STARVE_SWITCH   = 1.0
STARVE_SOURCE   = 2.0

LATCH_TG       = (0.42, 0.64)   # transmission gate NMOS and PMOS widths
LATCH_INVERTER = (0.42, 0.64)   # data driver and latch output inverter
LATCH_KEEPERS  = (("weak", 0.15, 0.5), ("weak", 0.15, 1.0), ("weak", 0.15, 2.0),
                  ("weak", 0.3, 0.5), ("weak", 0.3, 1.0), ("clocked", 0.42, 0.13))
LATCH_LOAD     = 5
LATCH_PERIOD   = 2e-9           # enable period, open for the second half

CELLS      = ("sg13g2_inv_1", "sg13g2_inv_2")
CELL_LOAD  = 5
EDGE       = 50e-12

# The divider's own flops, clocked as in the divider: ck from a kit inverter and
# ckb from the divider's ckb inverter
FLOPS      = ("divider_flop_r", "divider_flop_s", "divider_flop")
FLOP_LOADS = (2, 5, 10)
CKB_WIDTH  = 2.0
FLOP_RESET = 9e-9       # rst rises again here, after the third clock

INVERTER_COLUMNS = ("wn_um", "wp_um", "l_um", "cload_ff",
                    "tphl_ps", "tplh_ps", "tpd_ps", "fall_ps", "rise_ps")
INVERTER_FORMATS = ("{:.2f}", "{:.2f}", "{:.2f}", "{:g}",
                    "{:.2f}", "{:.2f}", "{:.2f}", "{:.2f}", "{:.2f}")
STARVED_COLUMNS  = ("istarve_ua", "cload_ff",
                    "tphl_ps", "tplh_ps", "tpd_ps", "fall_ps", "rise_ps")
STARVED_FORMATS  = ("{:g}", "{:g}", "{:.1f}", "{:.1f}", "{:.1f}", "{:.1f}", "{:.1f}")
LATCH_COLUMNS    = ("keeper", "keeper_w_um", "keeper_l_um", "cload_ff",
                    "open_to_fall_ps", "open_to_rise_ps", "fall_ps", "rise_ps")
LATCH_FORMATS    = ("{}", "{:.2f}", "{:.2f}", "{:g}", "{:.1f}", "{:.1f}", "{:.1f}", "{:.1f}")
CELL_COLUMNS     = ("cell", "pin_in", "edge_in", "pin_out", "edge_out", "cload_ff",
                    "delay_ps", "transition_ps")
CELL_FORMATS     = ("{}", "{}", "{}", "{}", "{}", "{:g}", "{:.2f}", "{:.2f}")


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def edge_delays(t, cause, effect, level, cause_edge, effect_edge):
    """Delay from every cause edge to the first effect edge after it.

    The effect edge must come before the cause crosses the level again, otherwise the
    pairing is lost (or the stage does not invert as expected) and the measurement fails."""
    starts = crossings(t, cause, level, cause_edge)
    if starts.size == 0:
        raise MeasureError(f"no {cause_edge} edge on the input")
    every = crossings(t, cause, level, "both")
    ends = crossings(t, effect, level, effect_edge)
    delays = []
    for start in starts:
        after = every[every > start]
        limit = after[0] if after.size else np.inf
        later = ends[(ends > start) & (ends < limit)]
        if later.size == 0:
            raise MeasureError(f"no {effect_edge} output edge follows the input edge at {start:.4g} s")
        delays.append(later[0] - start)
    return np.array(delays)


def inverter_figures(t, vin, vout, vdd):
    """Last-cycle delays and 10 to 90 % output edges of one inverting stage, in ps."""
    half, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
    tphl = edge_delays(t, vin, vout, half, "rise", "fall")[-1]
    tplh = edge_delays(t, vin, vout, half, "fall", "rise")[-1]
    fall = edge_time(t, vout, low, high, "fall")[-1]
    rise = edge_time(t, vout, low, high, "rise")[-1]
    return tuple(1e12 * x for x in (tphl, tplh, (tphl + tplh) / 2, fall, rise))


def latch_figures(t, enable, q, vdd, period=LATCH_PERIOD):
    """Enable rise to output fall and to output rise, and the output edges, in ps, from
    the last two openings, which write opposite data into the latch.

    Each output edge must come while the latch is open, otherwise the keeper has won."""
    half, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
    opens = crossings(t, enable, half, "rise")
    if opens.size < 2:
        raise MeasureError("the latch opens fewer than two times")
    figures = {}
    for start in opens[-2:]:
        window = (t > start - period / 4) & (t < start + period / 2)
        falls = edge_delays(t[window], enable[window], q[window], half, "rise", "fall") \
            if crossings(t[window], q[window], half, "fall").size else None
        rises = edge_delays(t[window], enable[window], q[window], half, "rise", "rise") \
            if crossings(t[window], q[window], half, "rise").size else None
        if (falls is None) == (rises is None):
            raise MeasureError(f"the latch output makes no single edge after the opening "
                               f"at {start:.4g} s")
        if falls is not None:
            figures["open_to_fall"] = falls[-1]
            figures["fall"] = edge_time(t[window], q[window], low, high, "fall")[-1]
        else:
            figures["open_to_rise"] = rises[-1]
            figures["rise"] = edge_time(t[window], q[window], low, high, "rise")[-1]
    if len(figures) != 4:
        raise MeasureError("the last two openings do not write opposite data")
    return tuple(1e12 * figures[k] for k in ("open_to_fall", "open_to_rise", "fall", "rise"))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def inverter(name, source, drain, wn, length):
    return [mos(f"{name}n", drain, source, "vss", "vss", "sg13_lv_nmos", wn, length),
            mos(f"{name}p", drain, source, "vdd", "vdd", "sg13_lv_pmos", 2 * wn, length)]


def pulse(name, node, delay, high, period):
    return (f"V{name} {node} 0 PULSE(0 {{vdd}} {delay:g} {EDGE:g} {EDGE:g} "
            f"{high:g} {period:g})")


def supply():
    return ["Vdd vdd 0 {vdd}", "Vss vss 0 0"]


def control(stop, step, wrfile, vectors):
    return [".control", f"tran {step:g} {stop:g} 0 {step:g}",
            f"wrdata {wrfile} " + " ".join(vectors), ".endc", ".end"]


def inverter_deck(setup, wrfile):
    """Every size and load in one deck, each DUT driven by an identical stage with the same load."""
    period = 2e-9
    lines = ["* inverter delay table", setup.preamble(), *supply(),
             pulse("in", "in", 0.2e-9, period / 2 - EDGE, period)]
    cases, vectors = [], []
    for wn in NMOS_WIDTHS:
        for length in LENGTHS:
            for load in LOADS:
                k = len(cases)
                lines.append(f"Xshape{k} d{k} in vdd vss sg13g2_inv_1")
                lines += inverter(f"drive{k}", f"d{k}", f"a{k}", wn, length)
                lines += inverter(f"dut{k}", f"a{k}", f"y{k}", wn, length)
                lines += [f"Ca{k} a{k} 0 {load}f", f"Cy{k} y{k} 0 {load}f"]
                cases.append((wn, 2 * wn, length, load))
                vectors += [f"v(a{k})", f"v(y{k})"]
    lines += control(0.2e-9 + 2 * period, 0.5e-12, wrfile, vectors)
    return "\n".join(lines) + "\n", cases, vectors


def starved_deck(setup, current, wrfile):
    """One starving current, with a 1:1 NMOS mirror and a 1:1 PMOS mirror setting both rails."""
    # Slow the input with the current so that every edge settles inside a half period.
    period = max(4e-9, 120e-9 / current)
    wn, wp, ws, length = STARVE_SWITCH, 2 * STARVE_SWITCH, STARVE_SOURCE, STARVE_LENGTH
    lines = ["* current-starved inverter delay", setup.preamble(), *supply(),
             f"Iref vdd vbn {current}u",
             mos("biasn", "vbn", "vbn", "vss", "vss", "sg13_lv_nmos", ws, length),
             mos("copyn", "vbp", "vbn", "vss", "vss", "sg13_lv_nmos", ws, length),
             mos("biasp", "vbp", "vbp", "vdd", "vdd", "sg13_lv_pmos", 2 * ws, length),
             pulse("in", "in", 0.2e-9, period / 2 - EDGE, period),
             "Xshape d in vdd vss sg13g2_inv_1"]
    for name, source, drain in (("drive", "d", "a"), ("dut", "a", "y")):
        lines += [
            mos(f"{name}sn", f"{name}_n", "vbn", "vss", "vss", "sg13_lv_nmos", ws, length),
            mos(f"{name}n", drain, source, f"{name}_n", "vss", "sg13_lv_nmos", wn, length),
            mos(f"{name}p", drain, source, f"{name}_p", "vdd", "sg13_lv_pmos", wp, length),
            mos(f"{name}sp", f"{name}_p", "vbp", "vdd", "vdd", "sg13_lv_pmos", 2 * ws, length),
            f"C{name} {drain} 0 {STARVE_LOAD}f",
        ]
    lines += control(0.2e-9 + 2 * period, period / 4000, wrfile, ["v(a)", "v(y)"])
    return "\n".join(lines) + "\n"


def latch_deck(setup, wrfile):
    """One transmission-gate latch a keeper, each written through its gate by a driver
    inverter whose data changes while the latch is closed."""
    wn_gate, wp_gate = LATCH_TG
    wn, wp = LATCH_INVERTER
    period = LATCH_PERIOD
    lines = ["* latch write table", setup.preamble(), *supply(),
             pulse("data", "data_src", period / 4, period - EDGE, 2 * period),
             pulse("open", "open_src", period / 2, period / 2 - EDGE, period),
             "Xopen1 open_n open_src vdd vss sg13g2_inv_2",
             "Xopen2 open open_n vdd vss sg13g2_inv_2",
             "Xdata d_n data_src vdd vss sg13g2_inv_1"]
    vectors = ["v(open)"]
    for k, (kind, width, length) in enumerate(LATCH_KEEPERS):
        lines += [mos(f"dn{k}", f"d{k}", "d_n", "vss", "vss", "sg13_lv_nmos", wn, 0.13),
                  mos(f"dp{k}", f"d{k}", "d_n", "vdd", "vdd", "sg13_lv_pmos", wp, 0.13),
                  mos(f"tn{k}", f"d{k}", "open", f"x{k}", "vss", "sg13_lv_nmos", wn_gate, 0.13),
                  mos(f"tp{k}", f"d{k}", "open_n", f"x{k}", "vdd", "sg13_lv_pmos", wp_gate, 0.13),
                  mos(f"qn{k}", f"q{k}", f"x{k}", "vss", "vss", "sg13_lv_nmos", wn, 0.13),
                  mos(f"qp{k}", f"q{k}", f"x{k}", "vdd", "vdd", "sg13_lv_pmos", wp, 0.13),
                  f"Cq{k} q{k} 0 {LATCH_LOAD}f"]
        if kind == "weak":
            lines += [mos(f"kn{k}", f"x{k}", f"q{k}", "vss", "vss", "sg13_lv_nmos", width, length),
                      mos(f"kp{k}", f"x{k}", f"q{k}", "vdd", "vdd", "sg13_lv_pmos", width, length)]
        else:
            lines += [mos(f"kn{k}", f"x{k}", "open_n", f"kns{k}", "vss", "sg13_lv_nmos", width, length),
                      mos(f"knd{k}", f"kns{k}", f"q{k}", "vss", "vss", "sg13_lv_nmos", width, length),
                      mos(f"kp{k}", f"x{k}", "open", f"kps{k}", "vdd", "sg13_lv_pmos", width, length),
                      mos(f"kpd{k}", f"kps{k}", f"q{k}", "vdd", "vdd", "sg13_lv_pmos", width, length)]
        vectors.append(f"v(q{k})")
    lines += control(period / 2 + 4 * period, 0.5e-12, wrfile, vectors)
    return "\n".join(lines) + "\n", vectors


def cell_deck(setup, wrfile):
    """Kit inverters driven by an identical cell, and a toggling flop with a late reset."""
    lines = ["* kit cell delays", setup.preamble(), *supply(),
             pulse("in", "in", 0.2e-9, 1e-9 - EDGE, 2e-9)]
    vectors = []
    for cell in CELLS:
        lines += [f"Xshape_{cell} d_{cell} in vdd vss sg13g2_inv_1",
                  f"Xdrive_{cell} a_{cell} d_{cell} vdd vss {cell}",
                  f"Xdut_{cell} y_{cell} a_{cell} vdd vss {cell}",
                  f"Ca_{cell} a_{cell} 0 {CELL_LOAD}f",
                  f"Cy_{cell} y_{cell} 0 {CELL_LOAD}f"]
        vectors += [f"v(a_{cell})", f"v(y_{cell})"]

    # Q toggles on every CLK rise because D is tied to Q_N. RESET_B is released before the
    # first clock and falls again 1 ns after the third rise, while Q is high.
    edge = f"{EDGE:g}"
    lines += [f"Vclk clk_src 0 PULSE(0 {{vdd}} 2n {edge} {edge} {1.5e-9 - EDGE:g} 3e-9)",
              "Xclk1 clk_b clk_src vdd vss sg13g2_inv_1",
              "Xclk2 clk clk_b vdd vss sg13g2_inv_1",
              "Vrst rst_src 0 PWL(0 0 1n 0 1.05n {vdd} 9n {vdd} 9.05n 0)",
              "Xrst1 rst_b rst_src vdd vss sg13g2_inv_1",
              "Xrst2 rstn rst_b vdd vss sg13g2_inv_1",
              "Xflop q qn clk qn rstn vdd vss sg13g2_dfrbp_1",
              f"Cq q 0 {CELL_LOAD}f"]
    vectors += ["v(clk)", "v(rstn)", "v(q)"]
    lines += control(11e-9, 0.5e-12, wrfile, vectors)
    return "\n".join(lines) + "\n", vectors


def flop_deck(setup, wrfile):
    """Each divider flop toggling through a kit inverter at every load. The reset of
    the flops that have one is released before the first clock and asserted again
    1 ns after the third rise."""
    lines = ["* divider flop delays", setup.preamble(),
             f".include {ROOT / 'spice' / 'divider.spice'}", *supply(),
             f"Vclk clk_src 0 PULSE(0 {{vdd}} 2n {EDGE:g} {EDGE:g} {1.5e-9 - EDGE:g} 3e-9)",
             "Xclk1 clk_b clk_src vdd vss sg13g2_inv_1",
             "Xclk2 ck clk_b vdd vss sg13g2_inv_1",
             mos("ckbn", "ckb", "ck", "vss", "vss", "sg13_lv_nmos", CKB_WIDTH, 0.13),
             mos("ckbp", "ckb", "ck", "vdd", "vdd", "sg13_lv_pmos", 2 * CKB_WIDTH, 0.13),
             f"Vrst rst 0 PWL(0 {{vdd}} 1n {{vdd}} 1.05n 0 {FLOP_RESET:g} 0 "
             f"{FLOP_RESET + EDGE:g} {{vdd}})",
             "Xrstb rstb rst vdd vss sg13g2_inv_1"]
    cases, vectors = [], ["v(ck)", "v(rst)"]
    for flop in FLOPS:
        for load in FLOP_LOADS:
            k = len(cases)
            pins = "ck ckb" if flop == "divider_flop" else "ck ckb rst rstb"
            lines += [f"Xflop{k} d{k} q{k} qb{k} {pins} vdd vss {flop}",
                      f"Xback{k} d{k} q{k} vdd vss sg13g2_inv_1",
                      f"Cq{k} q{k} 0 {load}f"]
            cases.append((flop, load))
            vectors.append(f"v(q{k})")
    lines += control(11e-9, 0.5e-12, wrfile, vectors)
    return "\n".join(lines) + "\n", cases, vectors


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def inverter_table(setup, workdir):
    text, cases, vectors = inverter_deck(setup, "delay_inv.txt")
    run(text, "delay_inv", workdir)
    t, data = read_wrdata(workdir / "delay_inv.txt", len(vectors))
    rows = []
    for k, case in enumerate(cases):
        rows.append(case + inverter_figures(t, data[:, 2 * k], data[:, 2 * k + 1], setup.vdd))
    return rows


def starved_table(setup, workdir):
    rows = []
    for current in STARVE_CURRENTS:
        name = f"delay_starved_{current}ua"
        run(starved_deck(setup, current, f"{name}.txt"), name, workdir)
        t, data = read_wrdata(workdir / f"{name}.txt", 2)
        rows.append((current, STARVE_LOAD) + inverter_figures(t, data[:, 0], data[:, 1], setup.vdd))
    return rows


def latch_table(setup, workdir):
    text, vectors = latch_deck(setup, "delay_latch.txt")
    run(text, "delay_latch", workdir)
    t, data = read_wrdata(workdir / "delay_latch.txt", len(vectors))
    return [(kind, width, length, LATCH_LOAD)
            + latch_figures(t, data[:, 0], data[:, k + 1], setup.vdd)
            for k, (kind, width, length) in enumerate(LATCH_KEEPERS)]


def cell_table(setup, workdir):
    text, vectors = cell_deck(setup, "delay_cells.txt")
    run(text, "delay_cells", workdir)
    t, data = read_wrdata(workdir / "delay_cells.txt", len(vectors))
    vdd = setup.vdd
    low, half, high = 0.1 * vdd, vdd / 2, 0.9 * vdd

    rows = []
    for k, cell in enumerate(CELLS):
        tphl, tplh, _, fall, rise = inverter_figures(t, data[:, 2 * k], data[:, 2 * k + 1], vdd)
        rows += [(cell, "A", "rise", "Y", "fall", CELL_LOAD, tphl, fall),
                 (cell, "A", "fall", "Y", "rise", CELL_LOAD, tplh, rise)]

    clk, rstn, q = (data[:, 2 * len(CELLS) + i] for i in range(3))
    clock = t < 9e-9
    to_q = edge_delays(t[clock], clk[clock], q[clock], half, "rise", "both")
    if to_q.size != 3:
        raise MeasureError(f"the flop gave {to_q.size} output edges for 3 clocks")
    reset = edge_delays(t, rstn, q, half, "fall", "fall")[-1]
    rise = edge_time(t, q, low, high, "rise")
    fall = edge_time(t, q, low, high, "fall")
    if rise.size != 2 or fall.size != 2:
        raise MeasureError("the flop output does not show two rises and two falls")
    rows += [("sg13g2_dfrbp_1", "CLK", "rise", "Q", "rise", CELL_LOAD, 1e12 * to_q[2], 1e12 * rise[1]),
             ("sg13g2_dfrbp_1", "CLK", "rise", "Q", "fall", CELL_LOAD, 1e12 * to_q[1], 1e12 * fall[0]),
             ("sg13g2_dfrbp_1", "RESET_B", "fall", "Q", "fall", CELL_LOAD, 1e12 * reset, 1e12 * fall[1])]
    return rows


def flop_rows(flop, load, t, ck, rst, q, vdd):
    """Clock-to-Q rows of one toggling flop, each output edge on its own row, and the
    reset-to-Q row of a flop with a reset (Q falls for divider_flop_r, rises for
    divider_flop_s). The last two clocks before FLOP_RESET give one edge each."""
    low, half, high = 0.1 * vdd, vdd / 2, 0.9 * vdd
    clock = t < FLOP_RESET
    to_q = edge_delays(t[clock], ck[clock], q[clock], half, "rise", "both")
    if to_q.size != 3:
        raise MeasureError(f"{flop} gave {to_q.size} output edges for 3 clocks")
    rise = edge_time(t[clock], q[clock], low, high, "rise")
    fall = edge_time(t[clock], q[clock], low, high, "fall")
    if rise.size == 0 or fall.size == 0:
        raise MeasureError(f"{flop} output does not both rise and fall")
    last, before = ("rise", "fall") if q[clock][-1] > half else ("fall", "rise")
    edges = {"rise": rise[-1], "fall": fall[-1]}
    rows = [(flop, "CK", "rise", "Q", last, load, 1e12 * to_q[2], 1e12 * edges[last]),
            (flop, "CK", "rise", "Q", before, load, 1e12 * to_q[1], 1e12 * edges[before])]
    if flop != "divider_flop":
        edge = "fall" if flop == "divider_flop_r" else "rise"
        reset = edge_delays(t[~clock], rst[~clock], q[~clock], half, "rise", edge)
        done = edge_time(t[~clock], q[~clock], low, high, edge)
        if reset.size != 1 or done.size != 1:
            raise MeasureError(f"{flop} output moved {done.size} times under reset")
        rows.append((flop, "RST", "rise", "Q", edge, load, 1e12 * reset[0], 1e12 * done[0]))
    return rows


def flop_table(setup, workdir):
    text, cases, vectors = flop_deck(setup, "delay_flops.txt")
    run(text, "delay_flops", workdir)
    t, data = read_wrdata(workdir / "delay_flops.txt", len(vectors))
    rows = []
    for k, (flop, load) in enumerate(cases):
        rows += flop_rows(flop, load, t, data[:, 0], data[:, 1], data[:, 2 + k], setup.vdd)
    return rows


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

TABLES_MADE = {
    "inv":     (inverter_table, INVERTER_COLUMNS, INVERTER_FORMATS),
    "starved": (starved_table, STARVED_COLUMNS, STARVED_FORMATS),
    "cells":   (cell_table, CELL_COLUMNS, CELL_FORMATS),
    "latch":   (latch_table, LATCH_COLUMNS, LATCH_FORMATS),
    "flops":   (flop_table, CELL_COLUMNS, CELL_FORMATS),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="inverter, starved inverter, latch, kit cell and "
                                                 "divider flop delays")
    parser.add_argument("--corner", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--table", nargs="+", default=list(TABLES_MADE))
    parser.add_argument("--out", type=pathlib.Path, default=TABLES)
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "tables")
    args = parser.parse_args(argv)

    for corner in args.corner:
        workdir = args.work / corner
        setup = Setup.standalone(corner, workdir, cells=[])
        for table in args.table:
            if table not in TABLES_MADE:
                raise TableError(f"no table {table}")
            make, columns, formats = TABLES_MADE[table]
            rows = make(setup, workdir)
            name = f"delay_{table}_{corner}.csv"
            note = (f"{name} generated by make tables (python3 -m sweep.delay) at corner {corner} "
                    f"(mos_{setup.process}, {setup.vdd:.2f} V, {setup.temp:g} C)")
            write_table(args.out / name, note, columns, rows, formats)
            print(f"{args.out / name}: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
