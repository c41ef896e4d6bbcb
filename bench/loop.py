# ==============================================================================
# loop.py : closed transistor loop at 800 MHz from a 2 ns phase step
# ==============================================================================

import argparse
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tabby import measure, spice  # noqa: E402

REFERENCE = 50e6
PERIOD = 1 / REFERENCE
RATIO = 16
TARGET = RATIO * REFERENCE
PHASE_STEP = 2e-9
LOCK_WINDOW = 250e-12
HOLD_CYCLES = 20
SETTLED_CYCLES = 20
SETTLED_DRIFT = 5e-12
LEGS = 7
STAND_IN = spice.ROOT / "model" / "stand_in"
FILTER_NODES = ["c1", "r1a", "r1b", "r1c"]
RING_KICK = {"xpll.xvco.stage1": 0.0}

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


def opening(setup, cells, title):
    """Title, models, cells, supplies and the reference through kit inverters."""
    vdd = setup.vdd
    return [
        title,
        setup.preamble(netlist=False),
        f".include {cells}",
        "",
        "* supplies",
        f"vip   vdd    0 {vdd}",
        f"vbench vbench 0 {vdd}",
        "* bleed load: with no steady current the bench supply branch stalled the\n* time step at reference edges",
        "rbleed vbench 0 10k",
        "",
        "* reference through kit inverters",
        f"vref  ref_src 0 pulse(0 {vdd} 5n 50p 50p {PERIOD / 2 - 50e-12:.4g} {PERIOD:.4g})",
        "xref1 ref_b ref_src vbench 0 sg13g2_inv_1",
        "xref2 clk_ref ref_b vbench 0 sg13g2_inv_2",
    ]


def deck(setup, cells, band, stop, rst_fall, enable_at, vctrl_force=None, preset=None, probes=""):
    vdd = setup.vdd
    lines = opening(setup, cells, "* Tabby-Clock loop bench") + [
        "",
        "* control inputs",
        f"vrst  rst_src 0 pwl(0 0 {rst_fall:.4g} 0 {rst_fall + 50e-12:.4g} {vdd})",
        "xrst  div_rst rst_src vbench 0 sg13g2_inv_1",
        f"ven   en_src 0 pwl(0 {vdd} {enable_at:.4g} {vdd} {enable_at + 50e-12:.4g} 0)",
        "xen   cp_en en_src vbench 0 sg13g2_inv_1",
    ]
    lines += code_lines("band", band, 4)
    lines += code_lines("leg", LEGS, 4)
    lines += code_lines("p", RATIO // 2, 4)
    lines += code_lines("s", 0, 1)
    lines += code_lines("ratio_load", 0, 1)
    lines += code_lines("hold", 0, 1)
    lines += code_lines("clk_en", 1, 1)
    lines += code_lines("bias_en", 1, 1)
    lines += [
        "",
        "* the IP and its output load",
        "xpll clk_ref clk_out band0 band1 band2 band3 leg0 leg1 leg2 leg3 p0 p1 p2 p3 s ratio_load div_rst",
        "+ hold cp_en clk_en bias_en fb up_late dn_late gate_closed vctrl vdd 0 tabby_pll",
        "cload clk_out 0 200f",
    ]
    if vctrl_force is not None:
        lines.append(f"vforce vctrl 0 {vctrl_force}")
    # the ring starts from a node held low through the operating point
    preset = {**RING_KICK, **(preset or {})}
    lines.append(".ic " + " ".join(f"v({node})={value}" for node, value in preset.items()))
    lines += [
        "",
        ".options method=trap reltol=1e-3",
        ".control",
        f"tran 25p {stop:.4g} 0 25p",
        f"wrdata {{out}} v(clk_ref) v(fb) v(vctrl) i(vip) v(div_rst) {probes}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

def ring_trial(setup, cells, band, vctrl, tag):
    """Open-loop run at a forced vctrl: ring frequency, reference edges and divider latency."""
    stop = 45e-9
    text = deck(setup, cells, band, stop, rst_fall=15e-9, enable_at=stop * 2,
                vctrl_force=vctrl, probes="v(xpll.ring)")
    out = setup.workdir / f"trial_{tag}.dat"
    spice.run(text.replace("{out}", out.name), f"trial_{tag}", setup.workdir)
    t, v = spice.read_wrdata(out, 6)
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
    """Band search at vmid as the logic does it, then the vctrl that gives 800 MHz."""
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


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def preset_nodes(vctrl):
    """Filter nodes preset to the calibrated control voltage."""
    nodes = {"xpll.vctrl": vctrl}
    for node in FILTER_NODES:
        nodes[f"xpll.xfilter.{node}"] = vctrl
    return nodes


def closed_loop(setup, cells, band, vctrl, latency, cycles, log):
    first_ref = 5e-9 + 2 * PERIOD
    rst_fall = first_ref + PHASE_STEP - latency
    enable_at = first_ref - PERIOD / 2
    stop = first_ref + cycles * PERIOD
    text = deck(setup, cells, band, stop, rst_fall, enable_at, preset=preset_nodes(vctrl))
    out = setup.workdir / "loop.dat"
    spice.run(text.replace("{out}", out.name), "loop", setup.workdir)
    t, v = spice.read_wrdata(out, 5)
    ref = measure.crossings(t, v[:, 0], setup.vdd / 2, "rise")
    fb = measure.crossings(t, v[:, 1], setup.vdd / 2, "rise")
    times, errors = measure.phase_errors(ref[ref > enable_at], fb, PERIOD)
    return t, v, times, errors, enable_at


# ------------------------------------------------------------------------------
# Zero-charge offset, a diagnostic run
# ------------------------------------------------------------------------------

OFFSET_CYCLES = (2, 5)
OFFSET_LOW = -50e-12
OFFSET_HIGH = 150e-12
OFFSET_STEPS = 4
OFFSET_RESIDUAL = 1e-12


def offset_deck(setup, cells, vctrl, offset, out):
    """PFD, pump and filter of the loop at its operating point, with vctrl held by a
    source, fed by reference and feedback edges a given offset apart."""
    vdd = setup.vdd
    lines = opening(setup, cells, "* Tabby-Clock pump charge against phase offset") + [
        "",
        "* feedback through two kit inverters, about the drive of the divider's output flop",
        f"vfb   fb_src 0 pulse(0 {vdd} {5e-9 + offset:.6g} 50p 50p {PERIOD / 2 - 50e-12:.4g} {PERIOD:.4g})",
        "xfb1  fb_b fb_src vbench 0 sg13g2_inv_1",
        "xfb2  fb fb_b vbench 0 sg13g2_inv_1",
    ]
    lines += code_lines("leg", LEGS, 4)
    lines += code_lines("cp_en", 1, 1)
    lines += code_lines("hold", 0, 1)
    lines += code_lines("bias_en", 1, 1)
    lines += [
        "xbias   bias_en ibias_cp ibias_vco vmid vdd 0 bias",
        "* the ring's bias input, a diode like its own",
        "xmring  ibias_vco ibias_vco 0 0 sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "xpfd    clk_ref fb cp_en up dn up_late dn_late vdd 0 pfd",
        "xpump   up dn leg0 leg1 leg2 leg3 cp_en ibias_cp vctrl vdd 0 charge_pump",
        "xfilter vctrl vmid hold vdd 0 loop_filter",
        "xw_up    up    0 cparasitic c=5f",
        "xw_dn    dn    0 cparasitic c=5f",
        "xw_fb    fb    0 cparasitic c=5f",
        f"vforce vctrl 0 {vctrl:.6g}",
        ".ic " + " ".join(f"v(xfilter.{node})={vctrl:.6g}" for node in FILTER_NODES),
        ".options method=trap reltol=1e-4",
        ".control",
        f"tran 10p {5e-9 + (OFFSET_CYCLES[1] + 0.5) * PERIOD:.4g} 0 10p",
        f"wrdata {out} v(clk_ref) v(fb) i(vforce)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def offset_trial(setup, cells, vctrl, offset, tag):
    """Net charge a cycle into vctrl and the offset seen at the PFD inputs."""
    out = setup.workdir / f"offset_{tag}.dat"
    spice.run(offset_deck(setup, cells, vctrl, offset, out.name), f"offset_{tag}", setup.workdir)
    t, v = spice.read_wrdata(out, 3)
    ref = measure.crossings(t, v[:, 0], setup.vdd / 2, "rise")
    fb = measure.crossings(t, v[:, 1], setup.vdd / 2, "rise")
    _, errors = measure.phase_errors(ref, fb, PERIOD)
    first, last = OFFSET_CYCLES
    if errors.size < last + 1:
        raise measure.MeasureError(f"offset run {tag} gave {errors.size} edge pairs")
    start = ref[first] - PERIOD / 4
    stop = start + (last - first) * PERIOD
    # current into the source is charge the pump delivered to vctrl
    delivered = measure.charge(t, v[:, 2], start, stop) / (last - first)
    return float(np.mean(errors[first:last])), delivered


def static_offset(setup, cells, vctrl, log):
    """Phase offset at which the pump delivers no net charge into a held vctrl: two
    bracketing runs, then false-position steps until the charge left over is worth
    less than OFFSET_RESIDUAL of phase.

    The closed loop settles far from this offset at tt, so the run serves only to
    separate the PFD and pump from the rest of the loop."""
    drives = {}
    points = []
    for tag, drive in (("low", OFFSET_LOW), ("high", OFFSET_HIGH)):
        points.append(offset_trial(setup, cells, vctrl, drive, tag))
        drives[points[-1][0]] = drive
    (offset_low, charge_low), (offset_high, charge_high) = points
    if charge_low * charge_high > 0:
        raise measure.MeasureError("the offset runs do not bracket zero charge")
    slope = (charge_high - charge_low) / (offset_high - offset_low)
    for step in range(OFFSET_STEPS):
        guess = measure.zero_crossing(offset_low, charge_low, offset_high, charge_high)
        drive = drives[offset_low] + (guess - offset_low)
        offset, delivered = offset_trial(setup, cells, vctrl, drive, f"step{step}")
        drives[offset] = drive
        residual = delivered / slope
        log(f"offset {offset * 1e12:.2f} ps: {delivered * 1e15:.4f} fC a cycle, "
            f"residual {residual * 1e12:.2f} ps")
        if abs(residual) < OFFSET_RESIDUAL:
            return offset - residual
        if delivered * charge_low > 0:
            offset_low, charge_low = offset, delivered
        else:
            offset_high, charge_high = offset, delivered
    raise measure.MeasureError(f"no zero-charge offset within {OFFSET_STEPS} steps")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stand-in", default="", help="blocks replaced by behavioural stand-ins")
    parser.add_argument("--cycles", type=int, default=150)
    parser.add_argument("--workdir", help="run folder outside signoff")
    parser.add_argument("--offset-at", type=float,
                        help="diagnostic only: zero-charge offset of PFD and pump at this vctrl")
    args = parser.parse_args()
    stand_ins = [b for b in args.stand_in.split(",") if b]
    for block in stand_ins:
        if block not in spice.LEAVES:
            parser.error(f"unknown block {block}")

    setup = spice.Setup.from_env(args.corner, args.workdir)
    setup.workdir.mkdir(parents=True, exist_ok=True)
    journal = open(setup.workdir / "loop_journal.txt", "w")

    def log(text):
        journal.write(text + "\n")
        journal.flush()
        print("# " + text)

    cells = build_cells(setup, stand_ins)
    if args.offset_at is not None:
        static = static_offset(setup, cells, args.offset_at, log)
        print(f"zero_charge_offset_ps = {static * 1e12:.2f}")
        return

    band, vctrl, latency = calibrate(setup, cells, log)
    log(f"divider latency {latency * 1e9:.3f} ns")

    start = child_cpu()
    t, v, times, errors, enable_at = closed_loop(setup, cells, band, vctrl, latency, args.cycles, log)
    print(f"loop_cpu_s = {child_cpu() - start:.1f}")

    np.savetxt(setup.workdir / "phase_error.csv", np.column_stack([times, errors]),
               header="reference edge (s), phase error fb - ref (s)", delimiter=",")
    keep = slice(None, None, max(1, t.size // 4000))
    np.savetxt(setup.workdir / "vctrl.csv", np.column_stack([t[keep], v[keep, 2]]),
               header="time (s), vctrl (V)", delimiter=",")

    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    locked = measure.lock_time(times, errors, LOCK_WINDOW, HOLD_CYCLES)
    if locked is None:
        log("no lock: the phase error did not stay inside the window")
    else:
        print(f"lock_us = {(locked - times[0]) * 1e6:.4f}")
        try:
            static = measure.static_phase_error(errors, SETTLED_CYCLES, SETTLED_DRIFT)
            print(f"static_phase_error_ps = {static * 1e12:.2f}")
        except measure.MeasureError as error:
            log(f"no static phase error: {error}")
        stop = times[-1]
        supply = -v[:, 3]
        power = measure.average_power(t, supply, setup.vdd, stop - SETTLED_CYCLES * PERIOD, stop)
        print(f"power_mw = {power * 1e3:.4f}")
    print(f"band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
