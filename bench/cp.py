#!/usr/bin/env python3
# ==============================================================================
# cp.py : charge pump currents, steps, matching and net charge
# ==============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tabby.measure import MeasureError                              # noqa: E402
from tabby.spice import SimulationError, Setup, read_wrdata, run    # noqa: E402

CODES        = range(1, 16)
NOMINAL      = 7
IBIAS        = 10e-6
RANGE        = (0.3, 0.9)              # control range for currents and steps
SWEEP_STEP   = 0.025
REPORT_STEP  = 0.1                     # printed current points
STEP_LEVELS  = (0.3, 0.45, 0.6, 0.75, 0.9)
LOCK_HALF    = 0.15                    # lock window is vmid +/- this
EDGE         = 50e-12

STEP_DELAY   = 5e-9
STEP_WIDTH   = 1e-9
STEP_STOP    = 110e-9                  # about 7 time constants of R1 with C1 and C2
PRESET_END   = 2e-9

REF_PERIOD   = 20e-9
RESET_PULSE  = 0.35e-9                 # PFD reset pulse at tt
CYCLES       = 4                       # net charge is read in the last one

# Filter: R1 24 kOhm rppd, C1 22 pF as three cmim plates, C2 0.6 pF
FILTER = """xr1    vctrl   fc1    0  rppd      w=1u  l=92u
xc1a   fc1     0         cap_cmim  w=70u l=70u
xc1b   fc1     0         cap_cmim  w=70u l=70u
xc1c   fc1     0         cap_cmim  w=70u l=70u
xc2    vctrl   0         cap_cmim  w=20u l=20u"""


# ------------------------------------------------------------------------------
# Shared deck parts
# ------------------------------------------------------------------------------

def bits(code):
    return [(code >> k) & 1 for k in range(4)]


def top(setup, title, code, up_source, dn_source):
    """Pump with its bias, drivers and route loads; vctrl is left to the caller."""
    vdd = setup.vdd
    legs = "\n".join(f"vleg{k}   leg{k}_in 0 {vdd * b:g}" for k, b in enumerate(bits(code)))
    return f"""* {title}
{setup.preamble()}
vsupply  vdd 0 {vdd:g}
vsense   vdd vdd_cp 0
ibias    vdd ibias {IBIAS:g}

* up and dn through kit inverters, as from the PFD
vup      up_in 0 {up_source}
vdn      dn_in 0 {dn_source}
xup1     up_n  up_in  vdd 0  sg13g2_inv_1
xup2     up    up_n   vdd 0  sg13g2_inv_2
xdn1     dn_n  dn_in  vdd 0  sg13g2_inv_1
xdn2     dn    dn_n   vdd 0  sg13g2_inv_2

* legs and enable held by kit buffers, as from the logic
{legs}
ven      en_in 0 {vdd:g}
xleg0    leg0 leg0_in vdd 0  sg13g2_buf_1
xleg1    leg1 leg1_in vdd 0  sg13g2_buf_1
xleg2    leg2 leg2_in vdd 0  sg13g2_buf_1
xleg3    leg3 leg3_in vdd 0  sg13g2_buf_1
xen      en   en_in   vdd 0  sg13g2_buf_1

xpump    up dn leg0 leg1 leg2 leg3 en ibias vctrl vdd_cp 0  charge_pump

* routes as in the top
xw_up    up     0 cparasitic c=5f
xw_dn    dn     0 cparasitic c=5f
xw_vctrl vctrl  0 cparasitic c=8f
xw_ibias ibias  0 cparasitic c=8f
"""


def pulse_values(vdd, delay, width, period):
    """PULSE arguments for a pulse whose 50 % points are width apart."""
    return f"0 {vdd:g} {delay:g} {EDGE:g} {EDGE:g} {width - EDGE:g} {period:g}"


def pulse(vdd, delay, width, period):
    return f"pulse({pulse_values(vdd, delay, width, period)})"


# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------

def current_deck(setup):
    """DC sweeps of vctrl with up or dn held high, every code, in one run."""
    vdd = setup.vdd
    lines = []
    for code in CODES:
        for k, b in enumerate(bits(code)):
            lines.append(f"alter vleg{k} dc={vdd * b:g}")
        for name, up, dn in (("up", vdd, 0), ("dn", 0, vdd)):
            lines += [f"alter vup dc={up:g}", f"alter vdn dc={dn:g}",
                      f"dc vctrl {RANGE[0]} {RANGE[1] + 1e-6} {SWEEP_STEP}",
                      f"wrdata {name}_{code}.txt i(vctrl)"]
    body = "\n".join(lines)
    return top(setup, "charge pump currents", NOMINAL, "dc 0", "dc 0") + f"""
vctrl    vctrl 0 {vdd / 2:g}

.control
op
print i(vsense)
{body}
.endc
.end
"""


def measure_currents(setup, workdir):
    log, _ = run(current_deck(setup), "cp_current", workdir)
    supply = op_value(log, "i(vsense)")
    currents = {}
    for code in CODES:
        sweeps = {}
        for name in ("up", "dn"):
            volts, amps = read_wrdata(workdir / f"{name}_{code}.txt", 1)
            sweeps[name] = amps[:, 0]
        # vctrl sinks what the pump sources, so the up current reads positive
        currents[code] = (volts, sweeps["up"] * 1e6, -sweeps["dn"] * 1e6)
    return currents, supply * setup.vdd * 1e6


def op_value(log, name):
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            return float(parts[1])
    raise SimulationError(f"{name} was not printed")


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
# Steps into the filter
# ------------------------------------------------------------------------------

def step_deck(setup):
    """One 1 ns UP or DN pulse into the real filter from each preset level and code."""
    vdd = setup.vdd
    on = pulse_values(vdd, STEP_DELAY, STEP_WIDTH, 1)
    off = pulse_values(0, STEP_DELAY, STEP_WIDTH, 1)
    lines = []
    for code in CODES:
        for k, b in enumerate(bits(code)):
            lines.append(f"alter vleg{k} dc={vdd * b:g}")
        for polarity in ("up", "dn"):
            active, idle = ("vup", "vdn") if polarity == "up" else ("vdn", "vup")
            lines += [f"alter @{active}[pulse] = [ {on} ]", f"alter @{idle}[pulse] = [ {off} ]"]
            for index, level in enumerate(STEP_LEVELS):
                key = f"{polarity}_{code}_{index}"
                lines += [f"alter vpreset dc={level}",
                          f"tran 20p {STEP_STOP:g} 0 1n",
                          f"meas tran before_{key} find v(fc1) at={STEP_DELAY - 1e-9:g}",
                          f"meas tran after_{key} find v(fc1) at={STEP_STOP:g}"]
    body = "\n".join(lines)
    return top(setup, "charge pump steps", NOMINAL, f"pulse({off})", f"pulse({off})") + f"""
{FILTER}

* Ideal preset switches, open before the pulse, so that one parse serves every level
vpreset  preset 0 {vdd / 2:g}
vopen    open   0 pwl(0 1 {PRESET_END:g} 1 {PRESET_END + 10e-12:g} 0)
spre1    vctrl  preset open 0  preset
spre2    fc1    preset open 0  preset
.model preset sw vt=0.5 vh=0.1 ron=1 roff=1e15

.control
{body}
.endc
.end
"""


def measure_steps(setup, workdir):
    _, figures = run(step_deck(setup), "cp_step", workdir)
    return step_table(figures)


def step_table(figures):
    """Settled C1 node step in mV for each polarity, code and preset level."""
    steps = {}
    for polarity in ("up", "dn"):
        for code in CODES:
            for index, level in enumerate(STEP_LEVELS):
                key = f"{polarity}_{code}_{index}"
                if f"before_{key}" not in figures or f"after_{key}" not in figures:
                    raise MeasureError(f"step {key} was not measured")
                before, after = figures[f"before_{key}"], figures[f"after_{key}"]
                if abs(before - level) > 0.02:
                    raise MeasureError(f"step {key} started at {before:.3f} V, not {level} V")
                steps[polarity, code, level] = (after - before) * 1e3
    return steps


# ------------------------------------------------------------------------------
# Net charge in lock
# ------------------------------------------------------------------------------

def charge_deck(setup):
    """UP and DN both pulse for the reset time each cycle, vctrl held at vmid."""
    vdd = setup.vdd
    source = pulse(vdd, 2e-9, RESET_PULSE, REF_PERIOD)
    start = 2e-9 - 1e-9 + (CYCLES - 1) * REF_PERIOD
    return top(setup, "charge pump net charge", NOMINAL, source, source) + f"""
vctrl    vctrl 0 {vdd / 2:g}

.control
tran 5p {start + REF_PERIOD:g} 0 20p
meas tran net_charge integ i(vctrl) from={start:g} to={start + REF_PERIOD:g}
meas tran up_width trig v(up) val={vdd / 2:g} rise=1 targ v(up) val={vdd / 2:g} fall=1
print net_charge up_width
.endc
.end
"""


def measure_charge(setup, workdir):
    _, figures = run(charge_deck(setup), "cp_charge", workdir)
    for name in ("net_charge", "up_width"):
        if name not in figures:
            raise MeasureError(f"{name} was not measured")
    return figures["net_charge"] * 1e15, figures["up_width"] * 1e9


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def main():
    setup = Setup.from_env()
    workdir = setup.workdir
    vmid = setup.vdd / 2
    report = [round(RANGE[0] + k * REPORT_STEP, 3)
              for k in range(int(round((RANGE[1] - RANGE[0]) / REPORT_STEP)) + 1)]

    currents, power_uw = measure_currents(setup, workdir)
    for code in CODES:
        volts, up, down = currents[code]
        for level, value in zip(report, at_levels(volts, up, report)):
            print(f"up_current_ua = {value:.4f}")
        for level, value in zip(report, at_levels(volts, down, report)):
            print(f"down_current_ua = {value:.4f}")

    volts, up, down = currents[NOMINAL]
    print(f"mismatch_pct = {mismatch_pct(volts, up, down, *RANGE):.3f}")
    for code in CODES:
        volts, up, down = currents[code]
        print(f"mismatch_window_pct = "
              f"{mismatch_pct(volts, up, down, vmid - LOCK_HALF, vmid + LOCK_HALF):.3f}")

    steps = measure_steps(setup, workdir)
    for code in CODES:
        for level in STEP_LEVELS:
            print(f"step_mv = {steps['up', code, level]:.4f}")
    for code in CODES:
        for level in STEP_LEVELS:
            print(f"step_down_mv = {steps['dn', code, level]:.4f}")

    charge, width = measure_charge(setup, workdir)
    print(f"net_charge_fc = {abs(charge):.4f}")
    print(f"net_charge_signed_fc = {charge:.4f}")
    print(f"reset_pulse_ns = {width:.4f}")
    print(f"power_uw = {power_uw:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"cp: {error}", file=sys.stderr)
        sys.exit(1)
