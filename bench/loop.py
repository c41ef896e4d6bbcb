#!/usr/bin/env python3
# ==============================================================================
# loop.py : loop model, settling run and transistor cycles
# ==============================================================================

import argparse
import dataclasses
import pathlib
import re
import sys
import tomllib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from sweep import leg_table  # noqa: E402
from tabby import measure, spice  # noqa: E402

REFERENCE      = 50e6
PERIOD         = 1 / REFERENCE
RATIO          = 16
TARGET         = RATIO * REFERENCE
LEGS           = 7
WORKERS        = 1                     # ngspice runs at once, as signoff runs the corners
                                       # and benches side by side
TSTEP          = 25e-12                # largest time step of the transistor loop runs

# settling runs
PHASE_STEP     = 2e-9
STEP_RANGE     = (1.5e-9, 2.5e-9)      # initial error the step start must give
LOCK_WINDOW    = 250e-12
HOLD_CYCLES    = 20
STEP_CYCLES    = 120                   # longest step run, for the lock time alone
HELD_MARGIN    = 50e-12                # stop window inside LOCK_WINDOW, for the PFD's skew
HELD_EXTRA     = 2                     # cycles held beyond HOLD_CYCLES before the stop
STEP_RELTOL    = 3e-3                  # solver tolerance of the step run alone
STATIC_CYCLES  = 24                    # each run started in lock
STATIC_TRIES   = 3                     # runs of a point, each from the last one's end
START_TOLERANCE = 5e-12                # first error to settled mean of an accepted run
SETTLED_CYCLES = 20
SETTLED_SLOPE  = 0.1e-12               # s a cycle over the settled window
CHANGE_GAIN    = 6                     # largest change of the static error within a leg
                                       # code over the pump table's, 5.0 seen (ff, 9bf65c0)

# ten cycles started in lock
OFFSET         = 0.5e-9
LOCK_CYCLES    = 10
RESET_RELEASE  = 10e-9
PILOT_START    = RESET_RELEASE         # the first compared fb edge is the first after this
VCTRL_SAMPLE   = 1e-9                  # vctrl is read this long before a reference edge
REF_SOURCE     = 5e-9                  # reference delay of the pilot run

# ring alone
RING_TOLERANCE = 2e-4                  # relative frequency error accepted
RING_STEPS     = 3                     # steps after the first run
RING_READ      = 60e-9                 # read from PILOT_START
SEARCH_STOP    = 60e-9
KAPPA_GUESS    = 0.35                  # 1/V, first step where no fit exists

STAND_IN       = spice.ROOT / "model" / "stand_in"
FILTER_NODES   = ["c1", "r1a", "r1b", "r1c"]
RING_KICK      = {"xpll.xvco.stage1": 0.0}
PROBES         = "v(clk_ref) v(fb) v(vctrl) i(vip) v(div_rst) v(xpll.ring) v(ref_src)"

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", re.M | re.S | re.I)


def build_cells(setup, stand_ins):
    """Signoff's cells with the named blocks replaced by their behavioural stand-ins."""
    text = setup.netlist.read_text()
    kept = SUBCKT.sub(lambda m: "" if m.group(1).lower() in stand_ins else m.group(0), text)
    for block in stand_ins:
        kept += (STAND_IN / f"{block}.spice").read_text()
    kept += (spice.ROOT / "spice" / "tabby_pll.spice").read_text()
    path = setup.workdir / "loop_cells.spice"
    path.write_text(kept)
    return path


def code_lines(name, value, bits):
    """Static code inputs, each through a kit inverter from the bench supply."""
    lines = []
    for bit in range(bits):
        level = "vbench" if (value >> bit) & 1 == 0 else "0"
        net = f"{name}{bit}" if bits > 1 else name
        lines.append(f"xtie_{net} {net} {level} vbench 0 sg13g2_inv_1")
    return lines


def supplies(setup, cells, title):
    vdd = setup.vdd
    return [
        title,
        setup.preamble(netlist=False),
        f".include {cells}",
        "",
        "* supplies",
        f"vip    vdd    0 {vdd}",
        f"vbench vbench 0 {vdd}",
        "* bleed load: with no steady current the bench supply branch stalled the\n"
        "* time step at reference edges",
        "rbleed vbench 0 10k",
    ]


def opening(setup, cells, title, ref_delay=REF_SOURCE):
    """Title, models, cells, supplies and the reference through kit inverters."""
    vdd = setup.vdd
    return supplies(setup, cells, title) + [
        "",
        "* reference through kit inverters",
        f"vref  ref_src 0 pulse(0 {vdd} {ref_delay:.6g} 50p 50p "
        f"{PERIOD / 2 - 50e-12:.4g} {PERIOD:.4g})",
        "xref1 ref_b ref_src vbench 0 sg13g2_inv_1",
        "xref2 clk_ref ref_b vbench 0 sg13g2_inv_2",
    ]


def deck(setup, cells, band, stop, rst_fall, enable_at, vctrl_force=None, preset=None,
         probes=PROBES, ref_delay=REF_SOURCE, out="{out}", legs=LEGS):
    vdd = setup.vdd
    lines = opening(setup, cells, "* Tabby-Clock loop bench", ref_delay) + [
        "",
        "* control inputs",
        f"vrst  rst_src 0 pwl(0 0 {rst_fall:.6g} 0 {rst_fall + 50e-12:.6g} {vdd})",
        "xrst  div_rst rst_src vbench 0 sg13g2_inv_1",
        f"ven   en_src 0 pwl(0 {vdd} {enable_at:.6g} {vdd} {enable_at + 50e-12:.6g} 0)",
        "xen   cp_en en_src vbench 0 sg13g2_inv_1",
    ]
    lines += code_lines("band", band, 4)
    lines += code_lines("leg", legs, 4)
    lines += code_lines("p", RATIO // 2, 4)
    lines += code_lines("s", 0, 1)
    lines += code_lines("ratio_load", 0, 1)
    lines += code_lines("hold", 0, 1)
    lines += code_lines("preset_lo", 0, 1)
    lines += code_lines("preset_hi", 0, 1)
    lines += code_lines("clk_en", 1, 1)
    lines += code_lines("bias_en", 1, 1)
    lines += [
        "",
        "* the IP and its output load",
        "xpll clk_ref clk_out band0 band1 band2 band3 leg0 leg1 leg2 leg3 p0 p1 p2 p3 s ratio_load div_rst",
        "+ hold preset_lo preset_hi cp_en clk_en bias_en fb up_late dn_late gate_closed vctrl vdd 0 tabby_pll",
        "cload clk_out 0 200f",
    ]
    if vctrl_force is not None:
        lines.append(f"vforce vctrl 0 {vctrl_force}")
    # the ring starts from a node held low through the operating point
    preset = {**RING_KICK, **(preset or {})}
    lines.append(".ic " + " ".join(f"v({node})={value}" for node, value in preset.items()))
    lines += [
        "",
        ".options method=trap reltol=1e-3 klu",
        ".control",
        f"tran {TSTEP:.3g} {stop:.6g} 0 {TSTEP:.3g}",
        f"wrdata {out} {probes}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def preset_nodes(vctrl):
    """Filter nodes preset to the calibrated control voltage."""
    nodes = {"xpll.vctrl": vctrl}
    for node in FILTER_NODES:
        nodes[f"xpll.xfilter.{node}"] = vctrl
    return nodes


# ------------------------------------------------------------------------------
# Ring alone
# ------------------------------------------------------------------------------

def ring_deck(setup, cells, band, vctrl, stop, out):
    """Ring at a forced vctrl, fed by the bias block and loaded by its next stages."""
    lines = supplies(setup, cells, "* Tabby-Clock ring alone at a forced control voltage")
    lines += ["", "* codes"]
    lines += code_lines("band", band, 4)
    lines += code_lines("mc", 0, 1)
    lines += code_lines("clk_en", 1, 1)
    lines += code_lines("bias_en", 1, 1)
    lines += code_lines("preset_lo", 0, 1)
    lines += code_lines("preset_hi", 0, 1)
    lines += [
        "",
        "* ring, bias and next stages as wired in tabby_pll",
        "xbias   bias_en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd 0 bias",
        "xvco    vctrl band0 band1 band2 band3 ibias_vco bias_en ring vdd 0 ring_vco",
        "xpre    ring mc clk_div vdd 0 prescaler",
        "xbuf    ring clk_en clk_out gate_closed vdd 0 clock_buffer",
        "cload   clk_out 0 200f",
        "xw_ring      ring      0 cparasitic c=6f",
        "xw_ibias_vco ibias_vco 0 cparasitic c=8f",
        "xw_clk_div   clk_div   0 cparasitic c=4f",
        "",
        "* A kit inverter stands for the divider's clock pins and a diode for the pump's",
        "* bias input, to keep the ring's own runs short.",
        "xdivclk clk_div_b clk_div vdd 0 sg13g2_inv_2",
        "xmcp    ibias_cp ibias_cp 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        f"vforce  vctrl 0 {vctrl:.6g}",
        ".ic " + " ".join(f"v({node.replace('xpll.', '')})={value}"
                          for node, value in RING_KICK.items()),
        "",
        ".options method=trap reltol=1e-3 klu",
        ".control",
        f"tran {TSTEP:.3g} {stop:.6g} 0 {TSTEP:.3g}",
        f"wrdata {out} v(ring)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_frequency(setup, cells, band, vctrl, start, stop, tag):
    """Ring frequency between two times of a run from its operating point."""
    out = f"ring_{tag}.dat"
    spice.run(ring_deck(setup, cells, band, vctrl, stop, out), f"ring_{tag}", setup.workdir)
    t, v = spice.read_wrdata(setup.workdir / out, 1)
    edges = measure.crossings(t, v[:, 0], setup.vdd / 2, "rise")
    edges = edges[edges >= start]
    if edges.size < 10:
        raise measure.MeasureError(f"ring gave {edges.size} edges at band {band}, {vctrl:.4f} V")
    return (edges.size - 1) / (edges[-1] - edges[0])


def search_band(setup, cells, log):
    """Band by the count rule at vmid, from short runs of the ring alone."""
    vmid = setup.vdd / 2
    tried = {}

    def trial(band):
        if band not in tried:
            tried[band] = ring_frequency(setup, cells, band, vmid, SEARCH_STOP / 3,
                                         SEARCH_STOP, f"search{band}")
            log(f"ring alone, band {band} at vmid: {tried[band] / 1e6:.2f} MHz")
        return tried[band]

    low, high = 0, 15
    while low < high:
        band = (low + high) // 2
        if trial(band) > TARGET:
            low = band + 1
        else:
            high = band
    candidates = [b for b in (low - 1, low) if b >= 0]
    band = min(candidates, key=lambda b: abs(trial(b) - TARGET))
    return band, vmid + np.log(TARGET / tried[band]) / KAPPA_GUESS


def ring_vctrl(setup, cells, band, guess, stop, log, kappa=KAPPA_GUESS):
    """vctrl that runs the ring alone at 800 MHz from PILOT_START to stop, the start of
    the cycle runs' span.

    The first run is at guess; the next step uses kappa (1/V), the fitted slope of
    ln f where a fit exists, and later steps the secant through the two nearest runs."""
    window = (PILOT_START, stop)
    points, freqs = [], []
    wanted = guess
    for step in range(RING_STEPS + 1):
        if not 0 < wanted < setup.vdd:
            raise measure.MeasureError(f"band {band} needs {wanted:.3f} V for 800 MHz")
        points.append(float(wanted))
        freqs.append(ring_frequency(setup, cells, band, wanted, *window, f"v{step}"))
        log(f"ring alone, band {band} at {wanted:.5f} V: {freqs[-1] / 1e6:.3f} MHz")
        if abs(freqs[-1] / TARGET - 1) <= RING_TOLERANCE:
            return points[-1], freqs[-1]
        if len(points) == 1:
            wanted = points[0] + np.log(TARGET / freqs[0]) / kappa
            continue
        (v0, f0), (v1, f1) = sorted(zip(points, freqs), key=lambda p: abs(p[1] - TARGET))[:2]
        if f1 == f0:
            raise measure.MeasureError(f"band {band} does not tune near {v0:.4f} V")
        wanted = v0 + np.log(TARGET / f0) * (v1 - v0) / np.log(f1 / f0)
    raise measure.MeasureError(f"ring alone ended at {freqs[-1] / 1e6:.3f} MHz on band {band}")


# ------------------------------------------------------------------------------
# Ten cycles started in lock
# ------------------------------------------------------------------------------

def cycle_stop(first_ref):
    return first_ref + (LOCK_CYCLES - 0.5) * PERIOD


def cycle_run(setup, cells, band, legs, vctrl, ref_delay, first_ref, stop, tag):
    """The whole IP on transistors, PFD and pump enabled half a period before first_ref."""
    out = f"{tag}.dat"
    text = deck(setup, cells, band, stop, RESET_RELEASE, first_ref - PERIOD / 2,
                preset=preset_nodes(vctrl), ref_delay=ref_delay, out=out, legs=legs)
    spice.run(text, tag, setup.workdir)
    t, v = spice.read_wrdata(setup.workdir / out, 7)
    level = setup.vdd / 2
    return {"t": t, "vctrl": v[:, 2], "supply": -v[:, 3],
            "ref": measure.crossings(t, v[:, 0], level, "rise"),
            "fb": measure.crossings(t, v[:, 1], level, "rise"),
            "release": measure.crossings(t, v[:, 4], level, "fall"),
            "ring": measure.crossings(t, v[:, 5], level, "rise"),
            "source": measure.crossings(t, v[:, 6], level, "rise")}


def placement(setup, cells, band, legs, vctrl, log):
    """fb edge to compare against, the reference chain's delay and the divider's
    latency from its reset release to the first fb edge, from a pilot run.

    The pilot run is the cycle runs' own deck with the pump never enabled, so the
    divider's edges come at the same times up to the enable in every run."""
    stop = PILOT_START + PERIOD / 2
    pilot = cycle_run(setup, cells, band, legs, vctrl, REF_SOURCE, stop + PERIOD, stop, "pilot")
    fb = pilot["fb"][pilot["fb"] > PILOT_START]
    if fb.size == 0 or pilot["ref"].size == 0 or pilot["source"].size == 0:
        raise measure.MeasureError("pilot run gave no fb or reference edge")
    if pilot["release"].size != 1:
        raise measure.MeasureError(f"div_rst fell {pilot['release'].size} times in the pilot run")
    after = pilot["fb"][pilot["fb"] > pilot["release"][0]]
    if after.size == 0:
        raise measure.MeasureError("no fb edge after the divider's reset release")
    latency = after[0] - pilot["release"][0]
    chain = pilot["ref"][0] - pilot["source"][0]
    log(f"pilot run: fb edge at {fb[0] * 1e9:.4f} ns, reference chain {chain * 1e12:.1f} ps, "
        f"divider latency {latency * 1e12:.0f} ps")
    return fb[0], chain, latency


def reference_delay(edge, chain):
    """Delay of the reference source that puts a reference edge at the PFD at edge."""
    # the source's mid-level crossing lies 25 ps into its 50 ps edge
    return (edge - chain - 25e-12) % PERIOD


def ten_cycles(setup, cells, band, legs, vctrl, fb_edge, chain):
    """fb 0.5 ns late and 0.5 ns early, from the pilot run's fb edge and reference chain."""
    cases = {}
    for name, sign in (("late", 1), ("early", -1)):
        first_ref = fb_edge - sign * OFFSET
        cases[name] = (first_ref, reference_delay(first_ref, chain))

    runs = {}
    for name, (first_ref, delay) in cases.items():
        runs[name] = cycle_run(setup, cells, band, legs, vctrl, delay, first_ref,
                               cycle_stop(first_ref), f"cycles_{name}")

    results = {}
    for name, run in runs.items():
        first_ref = cases[name][0]
        ref = run["ref"][run["ref"] > first_ref - PERIOD / 4][:LOCK_CYCLES]
        if ref.size < LOCK_CYCLES:
            raise measure.MeasureError(f"{name} run gave {ref.size} reference edges")
        times, errors = measure.phase_errors(ref, run["fb"], PERIOD)
        if errors.size < LOCK_CYCLES:
            raise measure.MeasureError(f"{name} run paired {errors.size} of its reference edges")
        start = float(np.interp(ref[0] - VCTRL_SAMPLE, run["t"], run["vctrl"]))
        end = float(run["vctrl"][-1])
        fb = run["fb"][(run["fb"] > ref[0] - PERIOD / 2) & (run["fb"] < run["t"][-1])]
        results[name] = {
            "times": times, "errors": errors, "vctrl_start": start, "vctrl_end": end,
            "count_errors": measure.count_errors(fb, run["ring"], RATIO),
            "periods": fb.size - 1,
            "wrong": measure.wrong_correction(errors, start, end),
            "power": measure.average_power(run["t"], run["supply"], setup.vdd,
                                           ref[0], ref[-1]),
        }
        np.savetxt(setup.workdir / f"cycles_{name}.csv", np.column_stack([times, errors]),
                   header="reference edge (s), phase error fb - ref (s)", delimiter=",")
    return results


def report_cycles(results, setup):
    for name, result in results.items():
        errors = " ".join(f"{e * 1e12:.1f}" for e in result["errors"])
        print(f"{name} run, phase error a cycle (ps): {errors}")
        print(f"{name} run, vctrl {result['vctrl_start']:.5f} V to {result['vctrl_end']:.5f} V, "
              f"{result['periods']} fb periods counted")
    print(f"count_errors = {sum(r['count_errors'] for r in results.values())}")
    print(f"sign_errors = {sum(r['wrong'] for r in results.values())}")
    note = "" if setup.corner == "tt" else " (the power row is judged at tt)"
    print(f"power read over the ten cycles of each run, the larger printed{note}")
    print(f"power_mw = {max(r['power'] for r in results.values()) * 1e3:.4f}")


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

FAILURES = (ImportError, AttributeError, ValueError, RuntimeError)


def model_figures(setup, log, failed, behavioural=True):
    """Fit and, for bench model, the behavioural runs; returns the fit, or None.
    Bench loop fits only what its own runs use: the ring, the pump at the code of its
    band, the filter and the divider."""
    try:
        from tabby import fit as fitting
        if behavioural:
            fitted = fitting.measure(setup, log, workers=WORKERS)
            fitted.save(setup.workdir / "fit.json")
        else:
            fitted = fitting.measure(setup, log, workers=WORKERS, ratio=RATIO, late=False,
                                     divider=False)
    except FAILURES as error:
        failed.append(f"fit: {error}")
        return None
    print(f"node_c2_pf = {fitted.c2 * 1e12:.4f}")
    print(f"filter_c2_pf = {fitted.filter_c2 * 1e12:.4f}")
    if not behavioural:
        return fitted

    workdir = setup.workdir / "model"
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        from tabby import behaviour
        print(f"relock_us = {behaviour.relock_us(setup, fitted, workdir, log):.4f}")
    except FAILURES as error:
        failed.append(f"relock_us: {error}")
    try:
        drift_figures(setup, fitted, workdir, log)
    except FAILURES as error:
        failed.append(f"cold start and drift case: {error}")
    try:
        walk_figures(setup, fitted, workdir, log, failed)
    except FAILURES as error:
        failed.append(f"ratio walk: {error}")
    return fitted


def drift_target(setup):
    """The supply and temperature extreme of the corner table farther in temperature
    from setup's: a tile calibrated at one extreme that drifts to the other."""
    corners = tomllib.loads((spice.ROOT / "signoff/pll.limits.toml").read_text())["corner"]
    hot = (min(c["vdd"] for c in corners), max(c["temp"] for c in corners))
    cold = (max(c["vdd"] for c in corners), min(c["temp"] for c in corners))
    return max((hot, cold), key=lambda extreme: abs(extreme[1] - setup.temp))


def drift_figures(setup, fitted, workdir, log):
    """Cold start at N = 16 and the drift case in one run: lock, then move the ring by
    its own change at the other supply and temperature extreme, measured on its band
    at the lock point."""
    from tabby import behaviour
    from tabby import fit as fitting
    vdd, temp = drift_target(setup)
    moved = setup.moved(vdd, temp, workdir / "moved")
    band = fitting.choose_band(fitted, RATIO)
    vctrl = fitting.lock_point(fitted, band, TARGET)
    shift, (calibrated, drifted) = fitting.ring_shift(setup, moved, band, vctrl,
                                                      workdir / "drift_ring")
    log(f"drift case: band {band} at {vctrl:.4f} V runs {calibrated / 1e6:.2f} MHz at "
        f"{setup.vdd:g} V, {setup.temp:g} C and {drifted / 1e6:.2f} MHz at {vdd:g} V, {temp:g} C")
    result = behaviour.drift_case(setup, fitted, shift, workdir, log, n=RATIO)
    print(f"cold_start_us = {result['cold_start_us']:.4f}")
    print(f"drift_shift_pct = {result['shift_pct']:.3f}")
    print(f"drift_lock_lost = {int(result['lost'])}")
    print(f"drift_band_search_rerun = {int(result['searched'])}")
    print(f"drift_locked_at_end = {int(result['locked_at_end'])}")


def walk_figures(setup, fitted, workdir, log, failed):
    """Ratio walk from N = 8 to 16 and back on the same fit, with its trace for the plot."""
    from tabby import dvfs
    arrays = dvfs.run(setup, fitted, workdir, log)
    dvfs.write_trace(setup.workdir / dvfs.TRACE, arrays)
    result = dvfs.figures(arrays, fitted, log)
    print(f"dvfs_failures = {result.failures}")
    print(f"steps_in_band = {result.in_band}")
    print(f"steps_across = {result.across}")
    if result.overshoot_pct is not None:
        print(f"dvfs_overshoot_pct = {result.overshoot_pct:.3f}")
    if result.failures:
        failed.append(f"ratio walk: {result.failures} failed steps")
    if result.across == 0:
        failed.append("ratio walk: no step went across bands")


def model_agreement(setup, fitted, band, legs, vctrl, results, log, failed):
    """The behavioural loop from the same band, preset and offset, cycle by cycle
    against the transistors."""
    try:
        from tabby import behaviour
    except ImportError as error:
        failed.append(f"model_error_pct: {error}")
        return
    # The model starts at its own lock point, because a start at the transistor
    # ring's vctrl adds the fitted curve's small frequency error to every cycle.
    from tabby import fit as fitting
    own = fitting.lock_point(fitted, band, TARGET)
    log(f"model preset {own:.5f} V against the transistor ring's {vctrl:.5f} V")
    worst = 0.0
    for name, sign in (("late", 1), ("early", -1)):
        trace = behaviour.run_loop(setup, fitted, setup.workdir / "model", f"lock_{name}",
                                   start="lock", controller=False, n=RATIO, band=band,
                                   legs=legs, vctrl0=own, phase_error=sign * OFFSET,
                                   cycles=LOCK_CYCLES + 1)
        model = np.asarray(trace.errors, dtype=float)[:LOCK_CYCLES]
        if model.size < LOCK_CYCLES:
            raise measure.MeasureError(f"model {name} run gave {model.size} cycles")
        np.savetxt(setup.workdir / f"cycles_{name}_model.csv",
                   np.column_stack([trace.times[:LOCK_CYCLES], model]),
                   header="reference edge (s), phase error fb - ref (s), model", delimiter=",")
        print(f"{name} run, model phase error a cycle (ps): "
              + " ".join(f"{e * 1e12:.1f}" for e in model))
        worst = max(worst, measure.model_error_pct(results[name]["errors"][:LOCK_CYCLES],
                                                   model, OFFSET))
    print(f"model_error_pct = {worst:.2f}")


# ------------------------------------------------------------------------------
# Lock points
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class LockPoint:
    """Ratio, band, leg code and vctrl at which the loop settles after a calibration."""
    calibrated: int
    n: int
    band: int
    legs: int
    vctrl: float

    def label(self):
        step = "centre" if self.n == self.calibrated else f"step {self.calibrated} -> {self.n}"
        return (f"{step}, band {self.band}, leg code {self.legs}, vctrl {self.vctrl:.4f} V")


def tap_frequencies(setup, fit, log):
    """The bands that calibration can choose at each ratio, and the ring frequency of
    each at the two preset taps: from the fit's curve where it has one, otherwise from
    the fit's ring deck at the taps alone."""
    from tabby import fit as fitting
    candidates = {}
    for calibrated in fitting.RATIOS:
        try:
            candidates[calibrated] = fitting.candidate_bands(fit, calibrated)
        except FAILURES as error:
            log(f"N = {calibrated}: no band ({error})")
    bands = {band for found in candidates.values() for band in found}
    taps = list(fitting.tap_voltages(fit.vdd))
    table = {band: [fitting.frequency(fit, band, v) for v in taps]
             for band in bands if band in fit.bands}
    missing = sorted(bands - set(table))
    if missing:
        rows = fitting.ring_table(setup, setup.workdir / "taps", missing, taps)
        table.update({band: [float(f) for f in rows[band][0]] for band in missing})
        log(f"bands {missing} measured at the taps")
    return candidates, table


def landings(candidates, taps):
    """(calibration ratio, new ratio, band, leg code) of every one-step change that the
    logic takes in band, from the counts at the taps. The logic keeps the band and the
    span it counted, and its leg code follows the new ratio."""
    from tabby import fit as fitting
    steps = []
    for calibrated, bands in sorted(candidates.items()):
        for band in bands:
            low, high = (leg_table.window_count(f, calibrated) for f in taps[band])
            for n in (calibrated - 1, calibrated + 1):
                if n in fitting.RATIOS and leg_table.in_band(low, high, calibrated, n):
                    steps.append((calibrated, n, band,
                                  int(leg_table.leg_code(band, low, high, calibrated, n))))
    return steps


def with_curves(setup, fit, bands, log):
    """The fit with the whole tuning curve of each listed band, from the fit's ring deck."""
    from tabby import fit as fitting
    missing = sorted(set(bands) - set(fit.bands))
    if not missing:
        return fit
    rows = fitting.ring_table(setup, setup.workdir / "landings", missing, fit.vctrl_points)
    table = [list(row) for row in fit.band_freq]
    for band in missing:
        table[band] = [float(f) for f in rows[band][0]]
    extended = dataclasses.replace(fit, band_freq=table, bands=sorted(set(fit.bands) | set(missing)))
    log(f"tuning curves of bands {missing} measured for their lock points")
    chosen = fitting.choose_band(fit, RATIO)
    if fitting.choose_band(extended, RATIO) != chosen:
        raise measure.MeasureError(f"the new curves move the count rule off band {chosen}")
    return extended


def lock_points(fit, steps, taps):
    """The centre (N = 16 on its calibrated band, at the fit's lock point) and the
    landing of each step, its vctrl interpolated in ln f between the taps and vmid."""
    from tabby import fit as fitting
    band = fitting.choose_band(fit, RATIO)
    points = [LockPoint(RATIO, RATIO, band, fitting.leg_code(fit, band, RATIO),
                        fitting.lock_point(fit, band, TARGET))]
    low, high = fitting.tap_voltages(fit.vdd)
    for calibrated, n, band, legs in steps:
        frequencies = [taps[band][0], fitting.vmid_frequency(fit, band), taps[band][1]]
        vctrl = np.interp(np.log(n * REFERENCE), np.log(frequencies), [low, fit.vmid, high])
        points.append(LockPoint(calibrated, n, band, legs, float(vctrl)))
    return points


def extremes(points):
    """The centre and, for each leg code, its lowest and highest landing."""
    kept = [points[0]]
    for legs in sorted({point.legs for point in points[1:]}):
        same = [point for point in points[1:] if point.legs == legs]
        for point in (min(same, key=lambda p: p.vctrl), max(same, key=lambda p: p.vctrl)):
            if point not in kept:
                kept.append(point)
    return kept


# ------------------------------------------------------------------------------
# Settling runs
# ------------------------------------------------------------------------------

def step_run(setup, fit, log):
    """From hold at vmid, as the product starts, with a 2 ns step: lock time only.
    The run ends once lock is declared and the phase has been held inside the window.
    Returns the first error's excess over the step at the PFD.

    The solver's relative tolerance is loosened to 3e-3 here alone. At tt the errors
    moved by at most 2.8 ps up to the lock edge and 6.4 ps after it, and both lock
    times stayed the same, while 5e-3 moved the fifth cycle by 12 ps. The runs from
    lock keep 1e-3, because their static error is read to a picosecond."""
    from tabby import behaviour
    trace = behaviour.run_loop(setup, fit, setup.workdir / "settle", "step",
                               transistors=behaviour.BLOCKS, controller=True, start="step",
                               n=RATIO, phase_error=PHASE_STEP, cycles=STEP_CYCLES,
                               stop_held=(LOCK_WINDOW - HELD_MARGIN, HOLD_CYCLES + HELD_EXTRA),
                               reltol=STEP_RELTOL)
    times = np.asarray(trace.times, dtype=float)
    errors = np.asarray(trace.errors, dtype=float)
    ended = "stopped on held lock" if trace.stopped else "not stopped before its end"
    log(f"step run of {errors.size} cycles, {ended}: {trace.cpu_s / 60:.2f} CPU-minutes")
    if errors.size == 0:
        raise measure.MeasureError("step run gave no phase error")
    if not STEP_RANGE[0] <= errors[0] <= STEP_RANGE[1]:
        raise measure.MeasureError(f"step run starts {errors[0] * 1e9:.3f} ns off, "
                                   f"outside 1.5 to 2.5 ns")
    np.savetxt(setup.workdir / "settling.csv", np.column_stack([times, errors]),
               header="reference edge (s), phase error fb - ref (s), step run", delimiter=",")
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    locked = measure.lock_time(times, errors, LOCK_WINDOW, HOLD_CYCLES)
    if locked is not None:
        print(f"lock_us = {(locked - times[0]) * 1e6:.4f}")
    else:
        log(f"no lock: the phase error did not stay inside 250 ps for {HOLD_CYCLES} cycles "
            f"within the {errors.size} cycles run")
    declared = trace.rises("locked", after=trace.start)
    if declared.size:
        print(f"lock_declared_us = {(declared[0] - times[0]) * 1e6:.4f}")
    else:
        log("the lock detector never declared lock")
    return float(errors[0] - PHASE_STEP)


def static_run(setup, fit, point, start, tag, cycles, log):
    """From lock at the point, fb start late at the PFD: the settled mean or None, and
    the last error."""
    from tabby import behaviour
    trace = behaviour.run_loop(setup, fit, setup.workdir / "settle", tag,
                               transistors=behaviour.BLOCKS, controller=False, start="lock",
                               n=point.n, band=point.band, legs=point.legs, vctrl0=point.vctrl,
                               phase_error=start, cycles=cycles)
    errors = np.asarray(trace.errors, dtype=float)
    np.savetxt(setup.workdir / f"{tag}.csv", np.column_stack([trace.times, errors]),
               header=f"reference edge (s), phase error fb - ref (s), {point.label()}",
               delimiter=",")
    log(f"{tag} run of {cycles} cycles from lock, {point.label()}: first error "
        f"{errors[0] * 1e12:+.1f} ps, last {errors[-1] * 1e12:+.1f} ps, "
        f"{trace.cpu_s / 60:.2f} CPU-minutes")
    try:
        value = measure.settled_phase_error(errors, SETTLED_CYCLES, SETTLED_SLOPE)
    except measure.MeasureError as error:
        log(f"{tag} run not settled within {cycles} cycles: {error}")
        return None, errors[0], errors[-1]
    return value, errors[0], errors[-1]


def settle_point(setup, fit, point, start, skew, tag, log):
    """Runs from lock at the point until one settles from a start near its settled
    mean, each started at the last error of the one before: the settled mean, or None
    after STATIC_TRIES runs."""
    for attempt in range(STATIC_TRIES):
        name = tag if attempt == 0 else f"{tag}_{attempt + 1}"
        value, first, last = static_run(setup, fit, point, start - skew, name,
                                        STATIC_CYCLES, log)
        # A start far off leaves the fast transient in a short run's window, where
        # its dip and return can pass the slope test.
        if value is not None and abs(first - value) <= START_TOLERANCE:
            return value
        if value is not None:
            log(f"{name} started {abs(first - value) * 1e12:.1f} ps from its settled mean, "
                f"so it is run again from its last error")
        start = last
    return None


def predicted_offset(fit, code):
    """Static error that the fitted pump alone predicts at a fitted code."""
    icp = (fit.icp_up[code] + fit.icp_dn[code]) / 2
    zero = fit.offset_charge[code] + (fit.icp_up[code] - fit.icp_dn[code]) * fit.reset_pulse
    return -zero / icp


def table_offset(fit, code, vctrl):
    """Static error that the fitted pump's current table predicts for a fitted code
    at vctrl."""
    from tabby import behaviour
    if code not in fit.codes:
        raise measure.MeasureError(f"the fit holds no pump table of leg code {code}")
    up, down = (float(np.interp(vctrl, fit.pump_points, rows[code]))
                for rows in behaviour.pump_tables(fit))
    return -(fit.offset_charge[code] + (up - down) * fit.reset_pulse) / ((up + down) / 2)


def landing_bound(measured, ratio):
    """Largest magnitude of a landing's static error, from the settled error of a
    point of the same leg code and the table's ratio of the landing's prediction to
    that point's, for a change up to CHANGE_GAIN times the table's."""
    return max(abs(measured), abs(measured * (1 + CHANGE_GAIN * (ratio - 1))))


def landing_reference(points, tables, settled, index):
    """The settled point a landing starts from, the nearest in vctrl of its leg code
    or else the centre, and the bound on its error's magnitude from every settled
    point of its code (None where there is none)."""
    point = points[index]
    same = [k for k in sorted(settled) if points[k].legs == point.legs]
    if not same:
        return 0, None
    bound = min(landing_bound(settled[k], tables[index] / tables[k]) for k in same)
    return min(same, key=lambda k: abs(points[k].vctrl - point.vctrl)), bound


def search_order(points, tables):
    """Indices of the landings: first the largest predicted magnitude of each leg
    code, then the rest from the largest down."""
    landings = sorted(range(1, len(points)), key=lambda k: -abs(tables[k]))
    first = []
    for index in landings:
        if all(points[k].legs != points[index].legs for k in first):
            first.append(index)
    return first + [k for k in landings if k not in first]


def settling_runs(setup, cells, fitted, latency, log, failed):
    """Lock points, then with the pilot's divider latency the step run and a run from
    lock at the centre and at each code's lowest and highest landing that could hold
    the worst error. PFD, pump, filter and bias are transistors, the oscillator and
    dividers the fitted model."""
    errors = FAILURES + (spice.SimulationError, measure.MeasureError)
    try:
        from tabby import behaviour
        candidates, taps = tap_frequencies(setup, fitted, log)
        steps = landings(candidates, taps)
        points = extremes(lock_points(fitted, steps, taps))
        log(f"{len(steps)} one-step changes taken in band, {len(points) - 1} landings kept")
        fit = with_curves(setup, fitted, [point.band for point in points[1:]], log)
        # each run starts where the oscillator card runs at the target
        for point in points:
            point.vctrl = behaviour.card_lock_point(fit, point.band, point.n * REFERENCE)
            log(f"lock point: {point.label()} ({point.vctrl - fit.vmid:+.4f} V from vmid)")
        if len(points) == 1:
            log("no one-step change is taken in band at this corner")
        fit = dataclasses.replace(fit, divider_latency=latency)
        # A code the fit has no table for takes the centre code's, for its shape in vctrl.
        centre = points[0]
        tables = [table_offset(fitted, point.legs if point.legs in fitted.codes
                               else centre.legs, point.vctrl) for point in points]
    except errors as error:
        failed.append(f"lock points: {error}")
        return

    try:
        skew = step_run(setup, fit, log)
    except errors as error:
        failed.append(f"step run: {error}")
        return
    log(f"fb at the PFD lies {skew * 1e12:+.1f} ps from the model's edge")

    # the centre starts at the fitted pump's own prediction, the only code it measured
    predicted = predicted_offset(fitted, centre.legs)
    print(f"model_offset_ps = {predicted * 1e12:.2f}")
    try:
        settled = {0: settle_point(setup, fit, centre, predicted, skew, "centre", log)}
    except errors as error:
        failed.append(f"centre run: {error}")
        return
    if settled[0] is None:
        log("no static_phase_error_ps and no landing run, because the centre did not settle")
        return
    print(f"static_error_centre_ps = {settled[0] * 1e12:.2f}")

    # Landings start at the settled error of a point of their code, or else the
    # centre's, scaled by the table. One whose bound lies under the worst error
    # already settled cannot be the worst and is not run.
    for index in search_order(points, tables):
        point = points[index]
        tag = f"landing{index}"
        reference, bound = landing_reference(points, tables, settled, index)
        worst = max(abs(value) for value in settled.values())
        if bound is not None and bound < worst:
            log(f"{tag} not run, {point.label()}: its error is at most {bound * 1e12:.1f} ps "
                f"from the settled runs of leg code {point.legs}, under the worst "
                f"{worst * 1e12:.1f} ps")
            continue
        start = settled[reference] * tables[index] / tables[reference]
        try:
            value = settle_point(setup, fit, point, start, skew, tag, log)
        except errors as error:
            failed.append(f"{tag} run: {error}")
            value = None
        settled[index] = value
        if value is None:
            log(f"no static_phase_error_ps, because {tag} did not settle")
            return
    indices = sorted(settled)
    worst = indices[measure.largest_magnitude([settled[k] for k in indices])]
    log(f"static_phase_error_ps from {points[worst].label()}")
    print(f"static_phase_error_ps = {settled[worst] * 1e12:.2f}")


# ------------------------------------------------------------------------------
# Whole transistor loop
# ------------------------------------------------------------------------------

def ring_trial(setup, cells, band, vctrl, tag):
    """Open-loop run at a forced vctrl: ring frequency, reference edges and divider latency."""
    stop = 45e-9
    out = f"trial_{tag}.dat"
    text = deck(setup, cells, band, stop, rst_fall=15e-9, enable_at=stop * 2,
                vctrl_force=vctrl, out=out)
    spice.run(text, f"trial_{tag}", setup.workdir)
    t, v = spice.read_wrdata(setup.workdir / out, 7)
    ring = measure.crossings(t[t > 8e-9], v[t > 8e-9, 5], setup.vdd / 2, "rise")
    if ring.size < 10:
        raise measure.MeasureError(f"ring gave {ring.size} edges at band {band}, {vctrl} V")
    freq = (ring.size - 1) / (ring[-1] - ring[0])
    rst = measure.crossings(t, v[:, 4], setup.vdd / 2, "fall")
    fb = measure.crossings(t, v[:, 1], setup.vdd / 2, "rise")
    fb = fb[fb > rst[0]] if rst.size else fb
    latency = fb[0] - rst[0] if fb.size and rst.size else None
    return freq, latency


def calibrate(setup, cells, log):
    """Band search at vmid, then the vctrl that gives 800 MHz, on the whole IP."""
    vmid = setup.vdd / 2
    low, high = 0, 15
    tried = {}
    while low < high:
        band = (low + high) // 2
        tried[band] = ring_trial(setup, cells, band, vmid, f"b{band}")[0]
        log(f"band {band} at vmid: {tried[band] / 1e6:.1f} MHz")
        if tried[band] > TARGET:
            low = band + 1
        else:
            high = band
    band = low
    for neighbour in (band - 1, band):
        if 0 <= neighbour <= 15 and neighbour not in tried:
            tried[neighbour] = ring_trial(setup, cells, neighbour, vmid, f"b{neighbour}")[0]
    candidates = [b for b in (band - 1, band) if b in tried]
    band = min(candidates, key=lambda b: abs(tried[b] - TARGET))
    log(f"band {band} chosen, {tried[band] / 1e6:.1f} MHz at vmid")

    points = [(vmid, tried[band])]
    vctrl = vmid + 0.1 * (1 if tried[band] < TARGET else -1)
    latency = None
    for step in range(4):
        freq, latency = ring_trial(setup, cells, band, vctrl, f"v{step}")
        log(f"vctrl {vctrl:.4f} V: {freq / 1e6:.2f} MHz")
        points.append((vctrl, freq))
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if abs(freq - TARGET) < 0.001 * TARGET:
            break
        if f1 == f0:
            raise measure.MeasureError(f"band {band} does not tune near {vctrl:.3f} V")
        wanted = v1 + (TARGET - f1) * (v1 - v0) / (f1 - f0)
        vctrl = min(max(wanted, 0.3), setup.vdd - 0.3)
        if vctrl != wanted and vctrl == v1:
            raise measure.MeasureError(
                f"band {band} reaches only {f1 / 1e6:.1f} MHz at {v1:.3f} V, short of the target")
    if abs(freq - TARGET) > 0.005 * TARGET or latency is None:
        raise measure.MeasureError(f"calibration ended at {freq / 1e6:.1f} MHz")
    return band, vctrl, latency


def full_loop(setup, cells, cycles, log):
    """The closed loop on transistors from a 2 ns step, for runs outside CI."""
    band, vctrl, latency = calibrate(setup, cells, log)
    from tabby import fit as fitting
    taps = [ring_trial(setup, cells, band, v, f"tap{k}")[0]
            for k, v in enumerate(fitting.tap_voltages(setup.vdd))]
    legs = fitting.tap_leg_code(taps, band, RATIO)
    log(f"divider latency {latency * 1e9:.3f} ns, leg code {legs} from the span")
    first_ref = REF_SOURCE + 2 * PERIOD
    enable_at = first_ref - PERIOD / 2
    stop = first_ref + cycles * PERIOD
    text = deck(setup, cells, band, stop, first_ref + PHASE_STEP - latency, enable_at,
                preset=preset_nodes(vctrl), out="loop.dat", legs=legs)
    spice.run(text, "loop", setup.workdir)
    t, v = spice.read_wrdata(setup.workdir / "loop.dat", 7)
    ref = measure.crossings(t, v[:, 0], setup.vdd / 2, "rise")
    fb = measure.crossings(t, v[:, 1], setup.vdd / 2, "rise")
    times, errors = measure.phase_errors(ref[ref > enable_at], fb, PERIOD)

    np.savetxt(setup.workdir / "phase_error.csv", np.column_stack([times, errors]),
               header="reference edge (s), phase error fb - ref (s)", delimiter=",")
    keep = slice(None, None, max(1, t.size // 4000))
    np.savetxt(setup.workdir / "vctrl.csv", np.column_stack([t[keep], v[keep, 2]]),
               header="time (s), vctrl (V)", delimiter=",")

    print(f"band = {band}")
    print(f"legs = {legs}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    locked = measure.lock_time(times, errors, LOCK_WINDOW, HOLD_CYCLES)
    if locked is None:
        log("no lock: the phase error did not stay inside the window")
        return
    print(f"lock_us = {(locked - times[0]) * 1e6:.4f}")
    try:
        static = measure.settled_phase_error(errors, SETTLED_CYCLES, SETTLED_SLOPE)
        print(f"static_phase_error_ps = {static * 1e12:.2f}")
    except measure.MeasureError as error:
        log(f"no static phase error: {error}")
    power = measure.average_power(t, -v[:, 3], setup.vdd, times[-1] - SETTLED_CYCLES * PERIOD,
                                  times[-1])
    print(f"power_mw = {power * 1e3:.4f}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", action="store_true", help="model figures only")
    parser.add_argument("--full", action="store_true",
                        help="the whole loop on transistors from a 2 ns step, outside CI")
    parser.add_argument("--stand-in", default="", help="blocks replaced by stand-ins, with --full")
    parser.add_argument("--cycles", type=int, default=150, help="run length with --full")
    parser.add_argument("--corner", default="tt", help="corner of a run outside signoff")
    parser.add_argument("--workdir", help="run folder outside signoff")
    args = parser.parse_args()
    stand_ins = [b for b in args.stand_in.split(",") if b]
    for block in stand_ins:
        if block not in spice.LEAVES:
            parser.error(f"unknown block {block}")
    if stand_ins and not args.full:
        parser.error("--stand-in needs --full")

    setup = spice.Setup.from_env(args.corner, args.workdir)
    setup.workdir.mkdir(parents=True, exist_ok=True)
    journal = open(setup.workdir / "loop_journal.txt", "w")

    def log(text):
        journal.write(text + "\n")
        journal.flush()
        print("# " + text)

    failed = []
    try:
        run_bench(setup, args, stand_ins, log, failed)
    finally:
        print(f"cpu_min = {spice.cpu_minutes():.2f}")
    if failed:
        print("failed or not run: " + "; ".join(failed), file=sys.stderr)
        sys.exit(1)


def run_bench(setup, args, stand_ins, log, failed):
    cells = build_cells(setup, stand_ins)
    if args.full:
        full_loop(setup, cells, args.cycles, log)
        return

    fitted = model_figures(setup, log, failed, behavioural=args.model)
    if args.model:
        return

    # ring alone and pilot run
    if fitted is not None:
        from tabby import fit as fitting
        band = fitting.choose_band(fitted, RATIO)
        guess = fitting.lock_point(fitted, band, TARGET)
        legs = fitting.leg_code(fitted, band, RATIO)
        slope = fitting.kappa(fitted, band, guess)
    else:
        band, guess = search_band(setup, cells, log)
        legs = LEGS
        slope = KAPPA_GUESS
    vctrl, _ = ring_vctrl(setup, cells, band, guess, PILOT_START + RING_READ, log, slope)
    print(f"band = {band}")
    print(f"legs = {legs}")
    print(f"preset_vctrl_v = {vctrl:.5f}")
    fb_edge, chain, divider = placement(setup, cells, band, legs, vctrl, log)

    # settling runs, which need the pilot's divider latency
    if fitted is not None:
        try:
            settling_runs(setup, cells, fitted, divider, log, failed)
        except FAILURES as error:
            failed.append(f"settling runs: {error}")

    # ten cycles and model comparison
    results = ten_cycles(setup, cells, band, legs, vctrl, fb_edge, chain)
    report_cycles(results, setup)

    if fitted is None:
        failed.append("model_error_pct and the settling runs, for want of a fit")
        return
    fitted = dataclasses.replace(fitted, divider_latency=divider)
    try:
        model_agreement(setup, fitted, band, legs, vctrl, results, log, failed)
    except FAILURES as error:
        failed.append(str(error))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, OSError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
