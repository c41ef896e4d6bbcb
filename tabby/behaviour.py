# ==============================================================================
# behaviour.py : behavioural loop decks, runs and their figures
# ==============================================================================

import dataclasses
import math
import pathlib
import re
import shutil
import subprocess

import numpy as np
from scipy.optimize import brentq

from tabby import cosim
from tabby import fit as fitting
from tabby import measure, spice
from tabby.spice import ROOT, SimulationError

REFERENCE    = fitting.REFERENCE
TREF         = fitting.TREF
MODEL        = ROOT / "model"
BUILT        = ROOT / "build" / "model"
VERILOG_A    = ("oscillator", "loop_filter")
BLOCKS       = ("pfd", "charge_pump", "loop_filter", "bias")
STARTS       = ("step", "cold", "lock")
GRID         = 5                       # tuning points a band in the oscillator model
FIRST_EDGE   = 10e-9                   # first reference mid-edge
EDGE         = 50e-12                  # reference source edge
HOLD_CYCLES  = 2                       # cycles under hold before the step start
PULSE_TAIL   = 40e-12                  # fine steps after each edge and each pump pulse end
LOCK_WINDOW  = 250e-12
LOCK_HELD    = 20
FILTER_NODES = ("c1", "r1a", "r1b", "r1c")
SIGNALS      = ("locked", "hold", "cal_done", "cal_fail", "clk_en", "cp_en")
RESET_RELEASE = 100e-9                 # rst_n rises after a few reference edges
REQUEST_DELAY = TREF / 4               # n_req is raised this long after a reference edge
TO_TRANSISTORS = ("leg0", "leg1", "leg2", "leg3", "hold", "preset_lo", "preset_hi", "cp_en",
                  "bias_en")


class BehaviourError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Verilog-A models
# ------------------------------------------------------------------------------

def compile_models(workdir):
    """Paths of the compiled oscillator and filter, from build/model/ when current,
    otherwise compiled by openvaf into workdir."""
    workdir = pathlib.Path(workdir).resolve()
    paths = {}
    for name in VERILOG_A:
        source = MODEL / f"{name}.va"
        if not source.exists():
            raise BehaviourError(f"{source} is missing")
        built = BUILT / f"{name}.osdi"
        if built.exists() and built.stat().st_mtime >= source.stat().st_mtime:
            paths[name] = built
            continue
        compiler = shutil.which("openvaf")
        if compiler is None:
            raise BehaviourError(f"openvaf is not installed and {built} is missing or stale; "
                                 "run make models")
        workdir.mkdir(parents=True, exist_ok=True)
        target = workdir / f"{name}.osdi"
        # generic code, because native tuning miscompiles on some hosts
        proc = subprocess.run([compiler, "--target_cpu", "generic", str(source), "-o", str(target)],
                              capture_output=True, text=True)
        if proc.returncode != 0 or not target.exists():
            raise BehaviourError(f"openvaf failed on {source}: {(proc.stdout + proc.stderr)[-400:]}")
        paths[name] = target
    return paths


def oscillator_card(fit, latency=None, phase0=0.0, first_edge=FIRST_EDGE, finest=2e-12,
                    overlap=0.0, tail=PULSE_TAIL, falling=True, name="osc_model"):
    """Model card of the oscillator: ln f and kappa of every band at five points
    across the tuning window, beyond which the model holds the end frequency."""
    if latency is None and fit.divider_latency is None:
        raise fitting.FitError(f"the fit at {fit.corner} holds no divider latency")
    low, high = fit.vctrl_points[0], fit.vctrl_points[-1]
    step = (high - low) / (GRID - 1)
    grid = [low + k * step for k in range(GRID)]
    lines = [f".model {name} oscillator",
             f"+ vlow={low:.6g} vstep={step:.6g}",
             f"+ latency={fit.divider_latency if latency is None else latency:.6g} "
             f"phase0={phase0:.9g} tref={TREF:.6g} tfirst={first_edge:.6g}",
             f"+ finest={finest:.3g} falling={int(falling)} overlap={overlap:.6g} "
             f"tail={tail:.3g}"]
    for band in range(fitting.BANDS):
        if band in fit.bands:
            values = " ".join(f"lf{band}_{k}={math.log(fitting.frequency(fit, band, v)):.9g}"
                              for k, v in enumerate(grid))
            slopes = " ".join(f"kp{band}_{k}={fitting.kappa(fit, band, v):.6g}"
                              for k, v in enumerate(grid))
        else:
            # no measured curve: flat at the band's vmid frequency, and no run selects it
            flat = math.log(fitting.vmid_frequency(fit, band))
            values = " ".join(f"lf{band}_{k}={flat:.9g}" for k in range(GRID))
            slopes = " ".join(f"kp{band}_{k}=0" for k in range(GRID))
        lines += [f"+ {values}", f"+ {slopes}"]
    return "\n".join(lines)


def card_curve(fit, band, vctrl):
    """ln f of the oscillator card at vctrl, the cubic Hermite that the model draws
    through its five points, held at the window's ends."""
    low, high = fit.vctrl_points[0], fit.vctrl_points[-1]
    step = (high - low) / (GRID - 1)
    x = min(max(vctrl, low), high)
    index = min(int((x - low) // step), GRID - 2)
    u = (x - low) / step - index
    ends = [low + index * step, low + (index + 1) * step]
    ya, yb = (math.log(fitting.frequency(fit, band, v)) for v in ends)
    ka, kb = (fitting.kappa(fit, band, v) for v in ends)
    return ((2 * u**3 - 3 * u**2 + 1) * ya + (u**3 - 2 * u**2 + u) * step * ka
            + (3 * u**2 - 2 * u**3) * yb + (u**3 - u**2) * step * kb)


def card_lock_point(fit, band, target):
    """vctrl at which the oscillator card runs at target. It lies within a few mV of
    the fit's own lock point, but off the card's points the difference is enough to
    move a run from lock by a picosecond a cycle."""
    guess = fitting.lock_point(fit, band, target)
    low, high = fit.vctrl_points[0], fit.vctrl_points[-1]
    span = (max(low, guess - 0.05), min(high, guess + 0.05))
    return float(brentq(lambda v: card_curve(fit, band, v) - math.log(target), *span,
                        xtol=1e-9))


def far_ratios(fit):
    """Far slope over Icp of every code, 1 where the fit holds none."""
    if not len(fit.pump_far):
        return [1.0] * fitting.BANDS
    return [float(value) if code in fit.codes else 1.0
            for code, value in enumerate(fit.pump_far)]


def pump_tables(fit):
    """UP and DN currents of every code at the table points, scaled so that each
    fitted code carries its far slope (its fitted Icp times far_ratios) at the lock
    point it was fitted at."""
    if not fit.pump_points:
        raise fitting.FitError(f"the fit at {fit.corner} holds no pump current table")
    points = np.asarray(fit.pump_points, dtype=float)
    ratios = far_ratios(fit)
    tables = []
    for icp, table in ((fit.icp_up, fit.pump_up_table), (fit.icp_dn, fit.pump_dn_table)):
        rows = np.zeros((fitting.BANDS, points.size))
        for code in fit.codes:
            row = np.asarray(table[code], dtype=float)
            # a leakage of the wrong sign near a rail is read as no current
            row = np.maximum(row, 0.0)
            rows[code] = ratios[code] * icp[code] * row / np.interp(fit.pump_vctrl[code],
                                                                   points, row)
        tables.append(rows)
    return tables


def extra_currents(fit):
    """Current added for the first NEAR_LOCK ps of a one-sided pulse at every code, so
    that the slope near zero offset is the fitted Icp."""
    ratios = far_ratios(fit)
    return [(1 - ratios[code]) * (fit.icp_up[code] + fit.icp_dn[code]) / 2
            if code in fit.codes else 0.0 for code in range(fitting.BANDS)]


def pump_parameters(fit):
    """Subcircuit parameters of the behavioural pump."""
    up, down = pump_tables(fit)
    parts = [f"overlap={fit.reset_pulse:.6g}",
             " ".join(f"vp{j}={v:.6g}" for j, v in enumerate(fit.pump_points))]
    for prefix, rows in (("iup", up), ("idn", down)):
        for code, row in enumerate(rows):
            parts.append(" ".join(f"{prefix}{code}_{j}={v:.6g}" for j, v in enumerate(row)))
    parts.append(" ".join(f"q{code}={value:.6g}" for code, value in enumerate(fit.offset_charge)))
    parts.append(f"xwidth={fitting.NEAR_LOCK * 1e-3:.6g} "
                 + " ".join(f"x{code}={value:.6g}" for code, value in enumerate(extra_currents(fit))))
    return "\n".join("+ " + part for part in parts)


# ------------------------------------------------------------------------------
# Lock detector alone
# ------------------------------------------------------------------------------

DETECTOR = """`timescale 1ns / 1ps

module lock_detect_cosim (
  input  logic clk_ref, rst_n, cp_en, up_late, dn_late,
  output logic locked
);

  logic up_sync, dn_sync, lost;

  sync2 up_sync2 (.clk(clk_ref), .rst_n, .d(up_late), .q(up_sync));
  sync2 dn_sync2 (.clk(clk_ref), .rst_n, .d(dn_late), .q(dn_sync));

  lock_detect detector (.clk(clk_ref), .rst_n, .enable(cp_en), .clear(1'b0),
                        .up_late(up_sync), .dn_late(dn_sync), .locked, .lost);

endmodule
"""


def detector_lines(workdir, vdd):
    """pll_ctrl's own synchronisers and lock detector through d_cosim, for runs whose
    codes are preset rather than searched."""
    cosim.ngspice_library()
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    wrapper = workdir / "lock_detect_cosim.sv"
    wrapper.write_text(DETECTOR)
    image = workdir / "lock_detect_cosim"
    rtl = ROOT / "rtl"
    proc = subprocess.run(["iverilog", "-g2012", "-s", "lock_detect_cosim", "-o", str(image),
                           str(rtl / "sync2.sv"), str(rtl / "lock_detect.sv"), str(wrapper)],
                          capture_output=True, text=True)
    if proc.returncode != 0 or not image.exists():
        raise BehaviourError(f"iverilog failed on the lock detector: {proc.stderr.strip()}")
    half = vdd / 2
    return [
        "adet_in [clk_ref rst_n cp_en up_late dn_late] [det_clk det_rst det_en det_up det_dn] det_adc",
        "adet [det_clk det_rst det_en det_up det_dn] [det_locked] det_rtl",
        "adet_out [det_locked] [locked] det_dac",
        f".model det_adc adc_bridge(in_low={half:g} in_high={half:g} rise_delay=1p fall_delay=1p)",
        f'.model det_rtl d_cosim(simulation="ivlng" sim_args=["{image}"] delay=1e-12)',
        f".model det_dac dac_bridge(out_low=0 out_high={vdd:g} t_rise=20p t_fall=20p)",
    ]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

class Drives:
    """Static and timed logic inputs, through kit inverters into transistor blocks."""

    def __init__(self, vdd, kit):
        self.vdd = vdd
        self.kit = kit
        self.lines = []

    def bit(self, net, points):
        """points: [(time, level)], level 0 or 1, starting at time 0."""
        if points[0][0] != 0:
            raise BehaviourError(f"{net} must be given from time 0")
        kit = self.kit and net in TO_TRANSISTORS
        invert = kit
        levels = [(t, self.vdd * ((1 - v) if invert else v)) for t, v in points]
        source = f"{net}_src" if kit else net
        if len(levels) == 1:
            self.lines.append(f"v{net} {source} 0 {levels[0][1]:.4g}")
        else:
            # 20 ps edges centred on each given time
            pwl = [f"0 {levels[0][1]:.4g}"]
            for (_, before), (t, after) in zip(levels, levels[1:]):
                pwl += [f"{t - 10e-12:.6g} {before:.4g}", f"{t + 10e-12:.6g} {after:.4g}"]
            self.lines.append(f"v{net} {source} 0 pwl({' '.join(pwl)})")
        if kit:
            self.lines.append(f"xdrv_{net} {net} {source} vbench 0 sg13g2_inv_1")

    def word(self, nets, points):
        for index, net in enumerate(nets):
            self.bit(net, [(t, (value >> index) & 1) for t, value in points])


def _phase_rate(fit, band, n, vctrl):
    return fitting.frequency(fit, band, vctrl) / n


def _ratio(n):
    if n not in fitting.RATIOS:
        raise BehaviourError(f"ratio {n} lies outside 8 to 16")
    return n // 2, n % 2


def loop_deck(setup, fit, workdir, *, transistors=(), controller=True, n=16, start="step",
              phase_error=2e-9, vctrl0=None, cycles=500, events=(), band=None, legs=None,
              finest=2e-12, title=None, signals=None, stop_held=None, reltol=None):
    """ngspice deck of the loop. Returns the deck text; its data file is loop.dat.

    transistors names the blocks taken from the corner's netlist; the rest are
    behavioural. events are (time, name, value) with name "n" for a ratio request
    or "shift" for a ln f offset of the oscillator, ramped linearly between points.
    signals names the nets written besides clk_ref, fb and vctrl, all of them where
    not given. stop_held (window in s, cycles) ends a step start once lock is
    declared and the oscillator's phase has stayed inside the window that many
    reference cycles; cycles then bounds the run. reltol replaces the solver's 1e-3 in
    a deck with transistor blocks."""
    transistors = set(transistors)
    unknown = transistors - set(BLOCKS)
    if unknown:
        raise BehaviourError(f"no transistor block {sorted(unknown)}")
    if start not in STARTS:
        raise BehaviourError(f"unknown start {start!r}")
    if start == "cold" and not controller:
        raise BehaviourError("a cold start needs the controller")
    if start == "lock" and controller:
        raise BehaviourError("a start in lock runs without the controller")
    if cycles < 1:
        raise BehaviourError("cycles must be positive")
    if stop_held is not None:
        if start != "step" or not controller:
            raise BehaviourError("a stop on held lock needs a step start with the controller")
        if not (stop_held[0] > 0 and stop_held[1] >= 1):
            raise BehaviourError(f"stop on held lock needs a window and cycles, not {stop_held}")
    if reltol is not None and not (transistors and 0 < reltol < 0.1):
        raise BehaviourError(f"reltol {reltol} needs transistor blocks and a value under 0.1")
    fit.check()
    if fit.divider_latency is None:
        raise fitting.FitError(f"the fit at {fit.corner} holds no divider latency")
    workdir = pathlib.Path(workdir).resolve()
    models = compile_models(workdir)
    kit = bool(transistors)
    vdd = setup.vdd if kit else fit.vdd
    p, s = _ratio(n)
    # Transistor pumps set their own steps at each pulse, so the model's fine
    # steps at the pulse ends are needed only by the behavioural pump.
    overlap = 0.0 if "charge_pump" in transistors else fit.reset_pulse
    falling = bool(transistors)
    if band is None:
        band = fitting.choose_band(fit, n)
    # A drift may move the search to any band, and a search without one keeps a band
    # the count rule can choose for a ratio of the run. A preset run stays on its own.
    ratios = sorted({n} | {value for _, name, value in events if name == "n"})
    if start == "cold" and any(name == "shift" for _, name, _ in events):
        fit.require(bands=range(fitting.BANDS))
    elif start == "cold":
        fit.require(bands={b for r in ratios for b in fitting.candidate_bands(fit, r)})
    else:
        fit.require(bands=[band])
    if legs is None:
        legs = fitting.leg_code(fit, band, n)
    if "charge_pump" not in transistors:
        fit.require(code=legs)
        if controller:
            # every code the logic may give for the ratios of this run, with a tap count
            # one edge off among them; an unfitted code would run with no pump current
            for code in fitting.misread_codes(fit, ratios):
                fit.require(code=code)
    if controller and "pfd" not in transistors:
        fit.require(late=True)

    # timing of the start
    release = 0.0
    first = FIRST_EDGE
    phase0 = 0.0
    rst_fall = 0.0
    if start == "lock":
        if vctrl0 is None:
            vctrl0 = fitting.lock_point(fit, band, n * REFERENCE)
        rate = _phase_rate(fit, band, n, vctrl0)
        phase0 = 1 - (first + phase_error) * rate
    elif start == "step":
        first = FIRST_EDGE + HOLD_CYCLES * TREF
        release = first - TREF / 2
        rst_fall = first + phase_error - fit.divider_latency
        if rst_fall <= 0:
            raise BehaviourError("phase error too early for the divider latency")
    stop = first + cycles * TREF + TREF / 4

    lines = [title or f"* Tabby-Clock behavioural loop, start {start}, N = {n}"]
    if kit:
        lines += [setup.preamble(), ""]
    for name in ("pfd", "charge_pump", "bias"):
        if name not in transistors:
            lines.append(f".include {MODEL / (name + '.spice')}")
    lines.append(f".include {MODEL / 'oscillator.spice'}")
    lines += ["", "* supplies", f"vip vdd 0 {vdd}"]
    if kit:
        lines += [f"vbench vbench 0 {vdd}",
                  "* bleed load, the bench supply stalls the time step with no steady current",
                  "rbleed vbench 0 10k"]

    # reference
    period = f"{TREF / 2 - EDGE:.6g} {TREF:.6g}"
    lines += ["", "* reference"]
    if kit:
        lines += [f"vref ref_src 0 pulse(0 {vdd} {FIRST_EDGE - EDGE / 2:.6g} {EDGE:.3g} {EDGE:.3g} {period})",
                  "xref1 ref_b ref_src vbench 0 sg13g2_inv_1",
                  "xref2 clk_ref ref_b vbench 0 sg13g2_inv_2"]
    else:
        lines.append(f"vref clk_ref 0 pulse(0 {vdd} {FIRST_EDGE - EDGE / 2:.6g} {EDGE:.3g} {EDGE:.3g} {period})")

    # logic inputs
    drives = Drives(vdd, kit)
    ratio_points = [(0.0, n)]
    shift_points = [(0.0, 0.0)]
    for time, name, value in sorted(events):
        if name == "n":
            _ratio(value)
            ratio_points.append((time, value))
        elif name == "shift":
            shift_points.append((time, value))
        else:
            raise BehaviourError(f"unknown event {name!r}")
    logic = []
    if controller and start == "cold":
        # ratio requests, each strobed for one reference cycle
        strobe = [(0.0, 0)]
        for time, value in ratio_points[1:]:
            strobe += [(time, 1), (time + TREF, 0)]
        drives.word([f"n_target{k}" for k in range(5)], ratio_points)
        drives.bit("n_req", strobe)
        drives.bit("rst_n", [(0.0, 0), (RESET_RELEASE, 1)])
        outputs = {bit: bit for bit in cosim.OUTPUTS}
        outputs.update({f"legs{k}": f"leg{k}" for k in range(4)})
        if kit:
            # codes into transistor blocks pass two kit inverters
            for bit, net in list(outputs.items()):
                if net in TO_TRANSISTORS:
                    outputs[bit] = f"{net}_rtl"
                    logic += [f"xbuf1_{net} {net}_b {net}_rtl vdd 0 sg13g2_inv_1",
                              f"xbuf2_{net} {net} {net}_b vdd 0 sg13g2_inv_1"]
        nets = {bit: bit for bit in cosim.INPUTS if bit not in cosim.TIED}
        nets.update(outputs)
        logic = cosim.pll_ctrl_lines(workdir / "rtl", nets, vdd) + logic
    if not (controller and start == "cold"):
        drives.word(["band0", "band1", "band2", "band3"], [(0.0, band)])
        drives.word(["leg0", "leg1", "leg2", "leg3"], [(0.0, legs)])
        drives.word(["p0", "p1", "p2", "p3"], [(t, v // 2) for t, v in ratio_points])
        drives.bit("s", [(t, v % 2) for t, v in ratio_points])
        if start == "lock":
            drives.bit("hold", [(0.0, 0)])
            drives.bit("cp_en", [(0.0, 1)])
            drives.bit("div_rst", [(0.0, 0)])
        else:
            drives.bit("hold", [(0.0, 1), (release, 0)])
            drives.bit("cp_en", [(0.0, 0), (release, 1)])
            drives.bit("div_rst", [(0.0, 1), (rst_fall, 0)])
        drives.bit("preset_lo", [(0.0, 0)])
        drives.bit("preset_hi", [(0.0, 0)])
        drives.bit("clk_en", [(0.0, 1)])
        drives.bit("bias_en", [(0.0, 1)])
        # each ratio change is followed a cycle later by a load toggle
        toggles = [(0.0, 0)] + [(time + TREF, index % 2)
                                for index, (time, _) in enumerate(ratio_points[1:], 1)]
        drives.bit("ratio_load", toggles)
        if controller:
            drives.bit("rst_n", [(0.0, 0), (RESET_RELEASE, 1)])
            logic = detector_lines(workdir / "rtl", vdd)
    lines += ["", "* logic inputs"] + drives.lines
    if logic:
        lines += ["", "* control logic"] + logic
    lines.append("vshift shift 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in shift_points) + ")")

    # blocks
    lines += ["", "* bias"]
    if "bias" in transistors:
        lines.append("xbias bias_en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd 0 bias")
    else:
        lines.append("xbias bias_en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd 0 bias_model")

    lines += ["", "* phase detector"]
    fb_pfd = "fb"
    if "pfd" in transistors:
        # the divider's output flop, as two kit inverters
        lines += ["xfb1 fb_b fb_div vdd 0 sg13g2_inv_1",
                  "xfb2 fb fb_b vdd 0 sg13g2_inv_1",
                  "xpfd clk_ref fb cp_en up dn up_late dn_late vdd 0 pfd"]
        fb_div = "fb_div"
    else:
        fb_div = "fb"
        # Without the controller nothing reads the late bits, and a fit may not have
        # measured their threshold; half a period then stands in for it.
        late = fit.late_threshold if fit.late_threshold is not None else TREF / 2
        lines.append(f"xpfd clk_ref fb cp_en up dn up_late dn_late vdd 0 pfd_model "
                     f"level={vdd} reset={fit.reset_pulse:.6g} late={late:.6g}")

    lines += ["", "* pump"]
    if "charge_pump" in transistors:
        lines.append("xpump up dn leg0 leg1 leg2 leg3 cp_en ibias_cp vctrl vdd 0 charge_pump")
    else:
        lines += ["xpump up dn leg0 leg1 leg2 leg3 cp_en ibias_cp vctrl vdd 0 charge_pump_model",
                  pump_parameters(fit)]

    lines += ["", "* filter"]
    preset = vctrl0 if start == "lock" else -1
    if "loop_filter" in transistors:
        lines.append("xfilter vctrl vpreset hold vdd 0 loop_filter")
        if start == "lock":
            nodes = [f"v(vctrl)={vctrl0:.6g}"] + [f"v(xfilter.{node})={vctrl0:.6g}"
                                                   for node in FILTER_NODES]
            lines.append(".ic " + " ".join(nodes))
    else:
        lines += ["nfilter vctrl vpreset hold vdd 0 filter_model",
                  f".model filter_model loop_filter r1={fit.r1:.6g} c1_f={fit.c1:.6g} "
                  f"c2_f={fit.c2:.6g} preset={preset:.6g}"]

    lines += ["", "* oscillator and dividers",
              f"xosc vctrl band0 band1 band2 band3 ibias_vco p0 p1 p2 p3 s ratio_load div_rst",
              f"+ clk_en cp_en {fb_div} gate_closed phase shift vdd 0 oscillator_divider",
              f"+ level={vdd} p_init={p} s_init={s} reload={2 * TREF / n:.6g}",
              oscillator_card(fit, phase0=phase0, finest=finest, overlap=overlap,
                              falling=falling)]

    if kit:
        lines += ["", "* wire loads, 1 fF a fanout plus 0.2 fF/um of route"]
        for net, load in (("up", 5), ("dn", 5), ("vctrl", 8), ("vpreset", 6), ("ibias_cp", 8),
                          ("ibias_vco", 8), ("fb", 5)):
            lines.append(f"xw_{net} {net} 0 cparasitic c={load}f")

    nets = ["phase", "up_late", "dn_late", "hold", "cp_en", "clk_en"]
    if controller:
        nets.append("locked")
    if controller and start == "cold":
        nets += ["cal_done", "cal_fail", "band0", "band1", "band2", "band3"]
    if signals is not None:
        unknown = set(signals) - set(nets)
        if unknown:
            raise BehaviourError(f"this run has no signal {sorted(unknown)}")
        nets = [net for net in nets if net in signals]
    probes = [f"v({net})" for net in ["clk_ref", "fb", "vctrl"] + nets]
    stops = []
    if stop_held is not None:
        # The phase node counts fb cycles from 1 at the first compared edge, so its lag
        # behind the reference count is the phase error in cycles. The held node
        # integrates time in ns while that error lies inside the window and drops to
        # zero outside it.
        window, held = stop_held
        lines += ["", "* lock held, for the stop",
                  f"blag lag 0 v = (time - {first:.6g}) / {TREF:.6g} + 1 - v(phase)",
                  f"bheld 0 held i = abs(v(lag)) < {window / TREF:.6g} ? 1e9 : -1e12 * v(held)",
                  "cheld held 0 1",
                  "rheld held 0 1e15",
                  f"bready ready 0 v = v(held) > {held * TREF * 1e9:.6g} && "
                  f"v(locked) > {vdd / 2:g} ? 1 : 0",
                  ".ic v(held)=0"]
        stops.append("stop when v(ready) > 0.5")
    tolerance = "1e-3" if reltol is None else f"{reltol:g}"
    lines += ["", f".options method=trap reltol={tolerance} klu",
              ".control"]
    lines += [f"pre_osdi {models[name]}" for name in VERILOG_A]
    lines += stops
    lines += [f"tran {TREF / 20:.4g} {stop:.6g} 0 {TREF / 20:.4g}",
              f"wrdata loop.dat {' '.join(probes)}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def oscillator_deck(fit, workdir, band, n, vctrl, cycles):
    """The oscillator-divider alone at a fixed vctrl, for checks of its frequency."""
    workdir = pathlib.Path(workdir).resolve()
    models = compile_models(workdir)
    p, s = _ratio(n)
    vdd = fit.vdd
    lines = [f"* Tabby-Clock oscillator model, band {band}, N = {n}",
             f".include {MODEL / 'oscillator.spice'}",
             f"vip vdd 0 {vdd}",
             f"vctrl vctrl 0 {vctrl:.6g}"]
    for net, value in ([(f"band{k}", (band >> k) & 1) for k in range(4)]
                       + [(f"p{k}", (p >> k) & 1) for k in range(4)]
                       + [("s", s), ("ratio_load", 0), ("div_rst", 0), ("clk_en", 1)]):
        lines.append(f"v{net} {net} 0 {vdd * value}")
    lines += ["vshift shift 0 0",
              "ibias vdd ibias_vco 20u",
              "xosc vctrl band0 band1 band2 band3 ibias_vco p0 p1 p2 p3 s ratio_load div_rst",
              "+ clk_en 0 fb gate_closed phase shift vdd 0 oscillator_divider",
              f"+ level={vdd} p_init={p} s_init={s} reload={2 * TREF / n:.6g}",
              oscillator_card(fit),
              ".control"]
    lines += [f"pre_osdi {models[name]}" for name in VERILOG_A]
    lines += [f"tran {TREF / 20:.4g} {FIRST_EDGE + cycles * TREF:.6g} 0 {TREF / 20:.4g}",
              "wrdata loop.dat v(fb) v(phase)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def oscillator_edges(fit, workdir, band, n, vctrl, cycles):
    """Rising fb edge times of the oscillator-divider alone."""
    workdir = pathlib.Path(workdir).resolve()
    spice.run(oscillator_deck(fit, workdir, band, n, vctrl, cycles), "oscillator", workdir)
    t, columns = spice.read_wrdata(workdir / "loop.dat", 2)
    return measure.crossings(t, columns[:, 0], fit.vdd / 2, "rise")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Trace:
    """Edges, per-cycle phase error and control voltage, and the logic's outputs."""
    ref: np.ndarray
    fb: np.ndarray
    times: np.ndarray
    errors: np.ndarray
    vctrl: np.ndarray
    start: float
    signals: dict = dataclasses.field(default_factory=dict)
    cpu_s: float = 0.0
    stopped: bool = False

    def lock_time(self, window=LOCK_WINDOW, held=LOCK_HELD):
        """Time from the start until the phase error stays inside window for held
        more cycles, or None."""
        locked = measure.lock_time(self.times, self.errors, window, held)
        return None if locked is None else locked - self.start

    def rises(self, name, after=None):
        """Times at which a logic output rises, after a given time."""
        if name not in self.signals:
            raise measure.MeasureError(f"the run recorded no {name}")
        t, value = self.signals[name]
        edges = measure.crossings(t, value.astype(float), 0.5, "rise")
        return edges if after is None else edges[edges > after]


def trace_from(t, columns, names, vdd, start):
    """Trace of a run's wrdata columns (clk_ref, fb and vctrl first)."""
    if set(("clk_ref", "fb", "vctrl")) - set(names):
        raise measure.MeasureError("a loop trace needs clk_ref, fb and vctrl")
    column = {name: columns[:, index] for index, name in enumerate(names)}
    ref = measure.crossings(t, column["clk_ref"], vdd / 2, "rise")
    fb = measure.crossings(t, column["fb"], vdd / 2, "rise")
    if ref.size < 2 or fb.size < 2:
        raise measure.MeasureError(f"{ref.size} reference and {fb.size} feedback edges")
    times, errors = measure.phase_errors(ref[ref > start], fb, TREF)
    if times.size == 0:
        raise measure.MeasureError("no feedback edge lies near a reference edge")
    vctrl = np.interp(times, t, column["vctrl"])
    signals = {name: (t, column[name] > vdd / 2) for name in names
               if name not in ("clk_ref", "fb", "vctrl", "phase")}
    if "band0" in column:
        code = sum((column[f"band{bit}"] > vdd / 2).astype(int) << bit for bit in range(4))
        signals["band"] = (t, code)
    return Trace(ref, fb, times, errors, vctrl, start, signals)


# With the transistor blocks ngspice reports the interruption after a met stop as the
# iteration limit, as it did for stops at three fixed times on the same deck. That
# message is taken as the stop only right after the breakpoint's own line.
HELD_STOP = re.compile(r"\d+\s*: condition met: stop\s+when v\(ready\) > 0\.5\s*\n"
                       r"\s*doAnalyses: (pause requested|Too many iterations without convergence)"
                       r"\s*\n\s*tran simulation interrupted\s*$", re.M)


def run_loop(setup, fit, workdir, tag, **deck_args):
    """Run one loop deck in workdir/tag and return its Trace. A run with stop_held
    sets the trace's stopped where its stop was met."""
    workdir = pathlib.Path(workdir).resolve() / tag
    deck = loop_deck(setup, fit, workdir, **deck_args)
    names = [line.split()[1:] for line in deck.splitlines() if line.startswith("wrdata ")][0]
    names = [name[2:-1] for name in names[1:]]
    expected = HELD_STOP if deck_args.get("stop_held") else None
    log, _, cpu_s = spice.run_timed(deck, "loop", workdir, expected=expected)
    t, columns = spice.read_wrdata(workdir / "loop.dat", len(names))
    start = _start_time(deck_args.get("start", "step"))
    vdd = setup.vdd if deck_args.get("transistors") else fit.vdd
    trace = trace_from(t, columns, names, vdd, start)
    trace.cpu_s = cpu_s
    trace.stopped = bool(HELD_STOP.search(log))
    return trace


def _start_time(start):
    """Time from which the loop runs closed: the pump's enable."""
    if start == "step":
        return FIRST_EDGE + HOLD_CYCLES * TREF - TREF / 2
    return 0.0


# ------------------------------------------------------------------------------
# Figures of the model bench
# ------------------------------------------------------------------------------

RELOCK_STEPS   = tuple((n, n + step) for n in fitting.RATIOS for step in (1, -1)
                       if n + step in fitting.RATIOS)
REQUEST_AT     = 23e-6                 # after the cold start, span included, has locked
REQUEST_MARGIN = 1e-6                  # lock held at least this long before the request
RELOCK_RUN     = 5e-6                  # the relock limit and REQUEST_MARGIN of held lock
RELOCK_SIGNALS = ("clk_en", "locked", "band0", "band1", "band2", "band3")
DRIFT_SIGNALS  = ("clk_en", "locked", "cal_done", "band0", "band1", "band2", "band3")
LANDING_CYCLES = 10                    # reference cycles the landing vctrl is averaged over
DRIFT_RAMP     = 5e-6
DRIFT_RUN      = REQUEST_AT + 26e-6    # room for a second search after the move


def _cycles(stop):
    return int(math.ceil((stop - FIRST_EDGE) / TREF))


def _request_time(at):
    """A request strobe raised a quarter period after a reference edge."""
    return FIRST_EDGE + round((at - FIRST_EDGE) / TREF) * TREF + REQUEST_DELAY


def cold_start_of(trace, n, before):
    """Reset release to output enabled (clk_en) in a run started cold, band search
    included; the output must open before the given time."""
    enabled = trace.rises("clk_en", RESET_RELEASE)
    if enabled.size == 0 or enabled[0] >= before:
        raise measure.MeasureError(f"N = {n}: the output was not enabled within "
                                   f"{(before - RESET_RELEASE) * 1e6:.1f} us of reset")
    return (enabled[0] - RESET_RELEASE) * 1e6


def lock_margin(trace, at):
    """How long lock had been declared without a break just before the given time, 0
    if it was not declared then."""
    t, locked = trace.signals["locked"]
    index = np.searchsorted(t, at) - 1
    if index < 0 or index >= t.size - 1 or not locked[index]:
        return 0.0
    cleared = np.nonzero(~locked[:index])[0]
    since = t[cleared[-1] + 1] if cleared.size else t[0]
    return float(at - since)


def relock_chain(setup, fit, workdir, log, old, steps, transistors=()):
    """Request to lock declared after each ratio step from old, and whether the output
    stayed on: {new: (us or None, in band)}.

    The steps share one cold start at old. Each step after the first follows a step
    back to old, so that it starts as from a fresh calibration at old. A step that
    leaves its band, or whose way back does, sends the steps after it to a run of
    their own, because the search that follows recalibrates."""
    requests = [_request_time(REQUEST_AT + 2 * k * RELOCK_RUN) for k in range(len(steps))]
    events, ends = [], []
    for k, (request, new) in enumerate(zip(requests, steps)):
        events.append((request, "n", new))
        if k + 1 < len(steps):
            events.append((request + RELOCK_RUN, "n", old))
            ends.append(request + RELOCK_RUN)
    ends.append(requests[-1] + RELOCK_RUN)
    tag = "_".join(str(value) for value in (old, *steps))
    trace = run_loop(setup, fit, workdir, f"relock_{tag}", transistors=transistors,
                     controller=True, start="cold", n=old, events=events,
                     cycles=_cycles(ends[-1]), signals=RELOCK_SIGNALS)
    t, enabled = trace.signals["clk_en"]
    band_t, band = trace.signals["band"]
    results = {}
    for k, (request, new, end) in enumerate(zip(requests, steps, ends)):
        margin = lock_margin(trace, request)
        if margin < REQUEST_MARGIN:
            raise measure.MeasureError(f"N = {old} had held lock {margin * 1e6:.3f} us when "
                                       f"{new} was requested, under "
                                       f"{REQUEST_MARGIN * 1e6:.1f} us")
        kept = int(band[np.searchsorted(band_t, request)])
        if kept not in fit.bands:
            raise measure.MeasureError(f"N = {old} locked on band {kept}, which has no tuning "
                                       f"curve at {fit.corner}")
        # the step and, before a later step, its way back
        window = (t >= request) & (t < (requests[k + 1] if k + 1 < len(steps) else end))
        in_band = bool(np.all(enabled[window]))
        relocked = trace.rises("locked", request)
        relocked = relocked[relocked < end]
        value = None if relocked.size == 0 else (relocked[0] - request) * 1e6
        cycles = (trace.times > request) & (trace.times <= end)
        landing = float(np.mean(trace.vctrl[cycles][-LANDING_CYCLES:]))
        step_in_band = bool(np.all(enabled[(t >= request) & (t < end)]))
        results[new] = (value, step_in_band)
        log(f"step {old} -> {new}: {'in band' if step_in_band else 'across bands'}, lock "
            f"declared {'never' if value is None else f'{value:.3f} us'} after the request, "
            f"landing vctrl {landing:.4f} V ({landing - fit.vmid:+.4f} V from vmid), lock "
            f"held {margin * 1e6:.3f} us before the request"
            + (f", {trace.cpu_s:.1f} CPU-s for {len(steps)} steps" if k == 0 else ""))
        if not in_band and k + 1 < len(steps):
            log(f"step {old} -> {new} or its way back left the band; "
                f"{', '.join(str(n) for n in steps[k + 1:])} run from a cold start of their own")
            results.update(relock_chain(setup, fit, workdir, log, old, steps[k + 1:],
                                        transistors))
            break
    return results


def relock_us(setup, fit, workdir, log, steps=RELOCK_STEPS, transistors=()):
    """Worst relock over every one-step change the logic takes in band at this corner,
    from n_req to lock declared."""
    chains = {}
    for old, new in steps:
        # A step that the span rule sends to the search on every band calibration can
        # choose at the old ratio is not run. Whether a run stays in band is the logic's.
        bands = fitting.candidate_bands(fit, old)
        if not any(fitting.in_band(fit, band, old, new) for band in bands):
            log(f"step {old} -> {new}: outside the span of bands {bands}, not run")
            continue
        chains.setdefault(old, []).append(new)
    worst = None
    for old, news in chains.items():
        results = relock_chain(setup, fit, workdir, log, old, news, transistors)
        for new in news:
            value, in_band = results[new]
            if not in_band:
                continue
            if value is None:
                raise measure.MeasureError(f"step {old} -> {new} did not relock within "
                                           f"{RELOCK_RUN * 1e6:.0f} us")
            worst = value if worst is None else max(worst, value)
    if worst is None:
        raise measure.MeasureError("no step of " + ", ".join(f"{a} -> {b}" for a, b in steps)
                                   + " stays inside its band at this corner")
    return worst


def drift_case(setup, fit, shift, workdir, log, n=16, label="moved"):
    """Calibrate and lock on fit, then move the oscillator's ln f by shift at its band.

    The move is ramped over DRIFT_RAMP once the cold start has locked, as a tile's
    supply and temperature drift after calibration. Returns the cold start before
    the move, whether lock was lost, whether the band search ran again, and whether
    and on which band the run ends locked."""
    begin = _request_time(REQUEST_AT)
    events = [(begin, "shift", 0.0), (begin + DRIFT_RAMP, "shift", shift)]
    trace = run_loop(setup, fit, workdir, f"drift_{label}", controller=True, start="cold",
                     n=n, events=events, cycles=_cycles(DRIFT_RUN), signals=DRIFT_SIGNALS)
    cold_start = cold_start_of(trace, n, begin)
    margin = lock_margin(trace, begin)
    log(f"cold start N = {n}: output enabled {cold_start:.3f} us after reset, lock held "
        f"{margin * 1e6:.3f} us before the drift")
    if margin < REQUEST_MARGIN:
        raise measure.MeasureError(f"N = {n} had held lock {margin * 1e6:.3f} us when the "
                                   f"drift began, under {REQUEST_MARGIN * 1e6:.1f} us")
    t, locked = trace.signals["locked"]
    after = t >= begin
    lost = bool(np.any(~locked[after]))
    t_done, done = trace.signals["cal_done"]
    searched = bool(np.any(~done[t_done >= begin]))
    band_t, band = trace.signals["band"]
    result = dict(shift_pct=100 * (math.exp(shift) - 1), lost=lost, searched=searched,
                  locked_at_end=bool(locked[-1]),
                  band_before=int(band[np.searchsorted(band_t, begin)]),
                  band_at_end=int(band[-1]), cold_start_us=cold_start, cpu_s=trace.cpu_s)
    for name in ("band_before", "band_at_end"):
        if result[name] not in fit.bands:
            raise measure.MeasureError(f"the drift run's {name.replace('_', ' ')}, band "
                                       f"{result[name]}, has no tuning curve at {fit.corner}")
    log(f"drift to {label} at N = {n}: ln f moved {result['shift_pct']:+.2f} %, lock "
        f"{'lost' if lost else 'held'}, band search {'rerun' if searched else 'not rerun'}, "
        f"band {result['band_before']} to {result['band_at_end']}, locked at the end: "
        f"{result['locked_at_end']}, {trace.cpu_s:.1f} CPU-s")
    return result


# ------------------------------------------------------------------------------
# Operating-point sequence
# ------------------------------------------------------------------------------

SEQUENCER        = ROOT / "bench" / "dvfs" / "dvfs_sequencer.sv"
SEQUENCE_RATIOS  = (8, 16)             # first and top ratio of the walk
GUARD_CYCLES     = 4
LOCKED_CYCLES    = 25                  # lock held before the next request
SEQUENCE_SAMPLE  = TREF / 4
SEQUENCE_FINEST  = 20e-12
COLD_ALLOWANCE   = 30e-6
IN_BAND_ALLOWANCE = 5e-6               # relock limit of 4 us and the lock held
SEARCH_ALLOWANCE = 25e-6               # gated search, span and lock
SEQUENCE_OUTPUTS = [f"dvfs_target{k}" for k in range(5)] + ["dvfs_req", "dvfs_done"]
SEQUENCE_PROBES  = ("vctrl", "phase", "opened", "clk_en", "gate_closed", "locked", "hold",
                    "cp_en", "cal_fail", "dvfs_req", "dvfs_done")
SEQUENCE_CODES   = {"band_code": [f"band{k}" for k in range(4)],
                    "ratio_code": ["s"] + [f"p{k}" for k in range(4)],
                    "target_code": [f"dvfs_target{k}" for k in range(5)],
                    "legs_code": [f"leg{k}" for k in range(4)]}


def sequence_ratios():
    """Requested ratios after the start: one up at a time to the top and back down."""
    first, top = SEQUENCE_RATIOS
    return list(range(first + 1, top + 1)) + list(range(top - 1, first - 1, -1))


def sequence_plan(fit):
    """Steps (old, new, in band) that the span rule is expected to take on this fit,
    for the run's length only. Which way a step goes is the logic's."""
    old = SEQUENCE_RATIOS[0]
    band, calibrated = fitting.choose_band(fit, old), old
    plan = []
    for new in sequence_ratios():
        in_band = fitting.in_band(fit, band, calibrated, new)
        if not in_band:
            band, calibrated = fitting.choose_band(fit, new), new
        plan.append((old, new, in_band))
        old = new
    return plan


def sequence_stop(plan):
    """Simulated time the run may take: every expected step at its longest, and one
    search more, because a step judged in band can still end in a search."""
    steps = sum(IN_BAND_ALLOWANCE if in_band else SEARCH_ALLOWANCE for _, _, in_band in plan)
    return FIRST_EDGE + COLD_ALLOWANCE + steps + SEARCH_ALLOWANCE


def sequence_wrapper():
    """pll_ctrl and the sequencer in one flat module, because ngspice runs a single
    Icarus image. The n_target and n_req ports stay, unused."""
    ports = ([f"  input  logic {name}," for name in cosim.INPUTS]
             + [f"  output logic {name}," for name in cosim.OUTPUTS + SEQUENCE_OUTPUTS])
    ports[-1] = ports[-1].rstrip(",")

    def join(prefix, width):
        return "{" + ", ".join(f"{prefix}{k}" for k in reversed(range(width))) + "}"

    first, top = SEQUENCE_RATIOS
    return "\n".join([
        "`timescale 1ns / 1ps",
        "",
        "module dvfs_cosim (",
        *ports,
        ");",
        "",
        "  logic [4:0] target, step;",
        "  logic       request;",
        "",
        f"  assign {join('dvfs_target', 5)} = target;",
        "  assign dvfs_req = request;",
        "",
        f"  dvfs_sequencer #(.FIRST({first}), .LAST({top}), .GUARD_CYCLES({GUARD_CYCLES}),",
        f"                   .LOCKED_CYCLES({LOCKED_CYCLES})) sequencer (",
        "    .clk_ref, .rst_n, .locked, .n_target(target), .n_req(request), .step,",
        "    .done(dvfs_done));",
        "",
        "  pll_ctrl control (",
        "    .clk_ref, .rst_n, .n_target(target), .n_req(request),",
        "    .fb, .up_late, .dn_late, .gate_closed,",
        f"    .cfg_we, .cfg_addr({join('cfg_addr', 4)}), .cfg_data({join('cfg_data', 4)}),",
        f"    .band({join('band', 4)}), .legs({join('legs', 4)}), .p({join('p', 4)}),",
        "    .s, .ratio_load, .div_rst, .hold, .preset_lo, .preset_hi,",
        "    .cp_en, .clk_en, .bias_en,",
        "    .locked, .cal_done, .cal_fail);",
        "",
        "endmodule",
        ""])


def sequence_image(workdir):
    """vvp image of pll_ctrl with the sequencer."""
    if shutil.which("iverilog") is None:
        raise BehaviourError("iverilog is not on PATH")
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    wrapper = workdir / "dvfs_cosim.sv"
    wrapper.write_text(sequence_wrapper())
    image = workdir / "dvfs_cosim"
    rtl = ROOT / "rtl"
    command = (["iverilog", "-g2012", "-I", str(rtl), "-s", "dvfs_cosim", "-o", str(image)]
               + [str(rtl / name) for name in cosim.RTL] + [str(SEQUENCER), str(wrapper)])
    proc = subprocess.run(command, capture_output=True, text=True)
    if proc.returncode != 0 or not image.exists():
        raise BehaviourError(f"iverilog failed on the sequencer: {proc.stderr.strip()}")
    return image


def _replace_line(lines, start, change):
    found = [k for k, line in enumerate(lines) if line.startswith(start)]
    if len(found) != 1:
        raise BehaviourError(f"the loop deck holds {len(found)} lines starting {start!r}")
    lines[found[0]] = change(lines[found[0]])


def sequence_deck(setup, fit, workdir, finest=SEQUENCE_FINEST, plan=None):
    """Loop deck of the whole walk from a cold start at the first ratio, the requests
    raised by the sequencer, stopped once it is done. Returns the deck text; its data
    file is dvfs.dat, sampled every SEQUENCE_SAMPLE."""
    workdir = pathlib.Path(workdir).resolve()
    plan = sequence_plan(fit) if plan is None else plan
    for code in fitting.misread_codes(fit, fitting.RATIOS):
        fit.require(code=code)
    fit.require(bands={b for n in fitting.RATIOS for b in fitting.candidate_bands(fit, n)})
    stop = sequence_stop(plan)
    deck = loop_deck(setup, fit, workdir, controller=True, start="cold",
                     n=SEQUENCE_RATIOS[0], cycles=int(math.ceil((stop - FIRST_EDGE) / TREF)),
                     finest=finest, title="* Tabby-Clock operating-point walk, behavioural loop")
    vdd = fit.vdd
    image = sequence_image(workdir / "rtl")
    lines = deck.splitlines()

    # sequencer outputs after pll_ctrl's own
    digital = " ".join(f"ctrl_d_{name}" for name in SEQUENCE_OUTPUTS)
    _replace_line(lines, "actrl [", lambda line: line.replace("] ctrl_rtl", f" {digital}] ctrl_rtl"))
    _replace_line(lines, "actrl_out [", lambda line: line.replace(
        "] [", f" {digital}] [", 1).replace("] ctrl_dac", f" {' '.join(SEQUENCE_OUTPUTS)}] ctrl_dac"))
    _replace_line(lines, ".model ctrl_rtl d_cosim", lambda line: re.sub(
        r'sim_args=\["[^"]*"\]', f'sim_args=["{image}"]', line))

    # Time the output gate stays open, in ns, integrated on a 1 F node, so that an
    # opening shorter than a sample is still counted. The node starts at 0 V, because
    # the operating point with the gate undefined put it near -1.9e8 V, where the
    # samples lost the fractions of a ns.
    passed = ["", "* time with the output gate open",
              f"bopened 0 opened i = 1e9 * (1 - v(gate_closed) / {vdd:g})",
              "copened opened 0 1",
              "ropened opened 0 1e15",
              ".ic v(opened)=0"]
    end = lines.index(".control")
    lines[end:end] = passed

    # stop, samples and codes
    tran = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    if len(tran) != 1:
        raise BehaviourError("the loop deck holds no single tran line")
    words = lines[tran[0]].split()
    words[1] = f"{SEQUENCE_SAMPLE:.4g}"
    control = [f"stop when v(dvfs_done) > {vdd / 2:g}", " ".join(words),
               "let stop_time = time[length(time) - 1]", "print stop_time",
               "linearize " + " ".join(f"v({net})" for net in SEQUENCE_PROBES)
               + " " + " ".join(f"v({bit})" for bits in SEQUENCE_CODES.values() for bit in bits)]
    for name, bits in SEQUENCE_CODES.items():
        control.append(f"let {name} = (" + " + ".join(f"{2 ** k}*v({bit})" for k, bit in
                                                      enumerate(bits)) + f") / {vdd:g}")
    # twelve digits, so that the open-gate time keeps its fractions of a ns
    control += ["set wr_singlescale", "set numdgt=12",
                "wrdata dvfs.dat " + " ".join(f"v({net})" for net in SEQUENCE_PROBES)
                + " " + " ".join(SEQUENCE_CODES)]
    wrdata = [k for k, line in enumerate(lines) if line.startswith("wrdata ")]
    lines[tran[0]:wrdata[0] + 1] = control
    return "\n".join(lines) + "\n"


STOPPED = re.compile(r"^\s*\d+\s*: condition met: stop\s+when v\(dvfs_done\)", re.M)
INTERRUPTED = re.compile(r"^\s*(doAnalyses: pause requested|tran simulation interrupted)\s*$",
                         re.M)


def run_sequence(setup, fit, workdir, tag="dvfs", finest=SEQUENCE_FINEST, plan=None):
    """Run the walk in workdir/tag; returns the sampled signals by name, the CPU
    seconds of ngspice and whether the sequencer finished before the run's end."""
    workdir = pathlib.Path(workdir).resolve() / tag
    deck = sequence_deck(setup, fit, workdir, finest=finest, plan=plan)
    # The stop on dvfs_done prints the interruption as an analysis message, so those
    # lines are left out when the log is judged
    log, figures, cpu_s = spice.run_timed(deck, "dvfs", workdir, expected=INTERRUPTED)
    finished = bool(STOPPED.search(log))
    if "stop_time" not in figures:
        raise SimulationError(f"{workdir / 'dvfs.log'} gives no stop_time")
    names = list(SEQUENCE_PROBES) + list(SEQUENCE_CODES)
    data = np.loadtxt(workdir / "dvfs.dat", ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise SimulationError(f"dvfs.dat: {data.shape[1]} columns, expected {len(names) + 1}")
    data = data[data[:, 0] <= figures["stop_time"]]
    signals = {"time": data[:, 0]}
    signals.update({name: data[:, k + 1] for k, name in enumerate(names)})
    for name in SEQUENCE_CODES:
        signals[name] = np.rint(signals[name]).astype(int)
    return signals, cpu_s, finished


