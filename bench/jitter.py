#!/usr/bin/env python3
# ==============================================================================
# jitter.py : random jitter estimate at 800 MHz
# ==============================================================================

import argparse
import math
import pathlib
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tabby import equations                                          # noqa: E402
from tabby import fit as fitting                                     # noqa: E402
from tabby import measure                                            # noqa: E402
from tabby.measure import MeasureError                               # noqa: E402
from tabby.spice import ROOT, SimulationError, Setup, read_wrdata, run_timed  # noqa: E402

REFERENCE     = 50e6
TREF          = 1 / REFERENCE
RATIO         = 16
TARGET        = RATIO * REFERENCE
BAND_LOW      = 10e3                   # integration band of the specification
BAND_HIGH     = 25e6
GRID_POINTS   = 1200                   # log points of the integration grid

# Charge kicks into stage1, one transient
STEPS         = 200                    # time steps a cycle
WARM_CYCLES   = 10                     # start-up and reference cycles before the first kick
QUIET_CYCLES  = 5                      # unkicked cycles read for the period and the phases
SPACING       = 3                      # cycles from one kick to the next
SETTLE        = 1.0                    # cycles left out after each kick
KICK_PHASES   = 24                     # phases kicked with KICK_CHARGE
CHECK_PHASES  = 8                      # of those, kicked again with twice the charge
KICK_CHARGE   = 1e-15
KICK_EDGE     = 10e-12                 # triangle of 20 ps, charge = peak x 10 ps
HARMONICS     = 6                      # Fourier terms of the fitted ISF
LINEARITY     = 0.10                   # largest 2q against q difference, share of the peak

# .noise at the cycle's bias points
NOISE_PHASES  = 12
NOISE_START   = 1e3
NOISE_STOP    = 1e9                    # the top point is read as the white floor
NOISE_DECADE  = 10
STAGES        = 3
BIG_RESISTOR  = 1e10                   # noiseless DC path of the open filter node
KVCO_MATCH    = 0.25                   # Kvco predicted by the ISF against the ring's own,
                                       # so a factor of two in either fails

# Devices that inject into stage1 alone: stage 3's inverter and sources, and the
# bank and squarer on stage1. Every other ring device is shared by the three stages.
OWN_STAGE     = re.compile(r"^xvco\.(xp3|xn3|xps3|xns3|xc1_\d|xdp1_\d|xdn1_\d|xqn1|xqp1)(\.|$)")
PMOS_BRANCH   = re.compile(r"^xvco\.(xmnc|xmpd)(\.|$)")

SOURCES       = ("ring", "pump", "r1", "bias")
SIGNOFF_RUN   = ROOT / "build/signoff/pll.sim.jitter/spec/jitter/ss"


class JitterError(ValueError):
    pass


def _spur():
    return fitting._bench("spur")


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def _spectrum(freq, values, name="spectrum"):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.ndim != 1 or freq.shape != values.shape or freq.size < 2:
        raise JitterError(f"{name}: frequency and values must be equal 1-D arrays of two "
                          "or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise JitterError(f"{name} holds a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise JitterError(f"{name}: frequency must be positive and rising")
    if np.any(values < 0):
        raise JitterError(f"{name} holds a negative density")
    return freq, values


def integrate(freq, density, low=BAND_LOW, high=BAND_HIGH):
    """Integral of a density from low to high, exact for a power law between points.

    Each interval is taken as a straight line in log-log, which a phase noise
    spectrum of flat, 1/f2 and 1/f3 parts follows closely."""
    freq, density = _spectrum(freq, density)
    if not (0 < low < high):
        raise JitterError("the band must run from a positive low edge to a higher one")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise JitterError(f"spectrum covers {freq[0]:.4g} to {freq[-1]:.4g} Hz, not "
                          f"{low:.4g} to {high:.4g} Hz")
    if np.any(density == 0):
        raise JitterError("a density of zero has no power law")
    edges = np.unique(np.concatenate(([low, high], freq[(freq > low) & (freq < high)])))
    values = np.exp(np.interp(np.log(edges), np.log(freq), np.log(density)))
    f0, f1, s0, s1 = edges[:-1], edges[1:], values[:-1], values[1:]
    slope = np.log(s1 / s0) / np.log(f1 / f0)
    ratio = f1 / f0
    near = np.abs(slope + 1) < 1e-9
    power = np.where(near, 0.0, slope + 1)
    parts = np.where(near, s0 * f0 * np.log(ratio),
                     s0 * f0 * (ratio ** power - 1) / np.where(near, 1.0, power))
    return float(np.sum(parts))


def rms_jitter(freq, ssb, f_out=TARGET, low=BAND_LOW, high=BAND_HIGH):
    """rms jitter in s from the single-sideband phase noise L(f), in linear units
    (1/Hz, not dBc/Hz): sqrt(2 x integral of L(f) df) / (2 pi f_out)."""
    if not (isinstance(f_out, (int, float)) and math.isfinite(f_out) and f_out > 0):
        raise JitterError(f"carrier {f_out!r} must be a positive frequency")
    return math.sqrt(2 * integrate(freq, ssb, low, high)) / (2 * math.pi * f_out)


def dbc(ssb):
    return 10 * np.log10(np.asarray(ssb, dtype=float))


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def kick_shifts(events, kicks, settle):
    """Period, each event kind's offset and the time shift that each kick leaves.

    events holds one array of crossing times a kind (rising and falling edges of
    each stage), kicks the kick times. Every window between kicks, from settle after
    a kick, gets its own offset D in t = a_kind + m T + D, with D = 0 before the first
    kick, fitted by least squares over all kinds at once. The shift of kick j is
    D_j - D_(j-1), positive when the edges come later."""
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise JitterError("kick times must be a rising list")
    if not settle > 0 or not events:
        raise JitterError("kick shifts need events and a settling time")
    first = []
    for kind, times in enumerate(events):
        times = np.asarray(times, dtype=float)
        if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise JitterError(f"event kind {kind} must be finite and rising")
        before = times[times < kicks[0]]
        if before.size < 3:
            raise JitterError(f"event kind {kind} has {before.size} edges before the first "
                              "kick, three needed")
        first.append(before)
    period = float(np.median(np.concatenate([np.diff(b) for b in first])))

    rows, times_all = [], []
    windows = len(kicks) + 1
    starts = np.concatenate(([-np.inf], kicks + settle))
    stops = np.concatenate((kicks, [np.inf]))
    counts = np.zeros(windows, dtype=int)
    for kind, times in enumerate(events):
        times = np.asarray(times, dtype=float)
        for time in times:
            window = int(np.searchsorted(kicks, time))
            if not starts[window] <= time < stops[window]:
                continue
            counts[window] += 1
            row = np.zeros(len(events) + windows)
            row[0] = round((time - first[kind][0]) / period)
            row[1 + kind] = 1.0
            if window > 0:
                row[1 + len(events) + window - 1] = 1.0
            rows.append(row)
            times_all.append(time)
    if np.any(counts[1:] < 2):
        raise JitterError(f"window after kick {int(np.argmax(counts[1:] < 2))} holds fewer "
                          "than two edges")
    matrix = np.array(rows)
    solution, *_ = np.linalg.lstsq(matrix, np.array(times_all), rcond=None)
    fitted_period = float(solution[0])
    offsets = solution[1:1 + len(events)]
    level = np.concatenate(([0.0], solution[1 + len(events):]))
    return fitted_period, offsets, np.diff(level)


def isf_points(kicks, shifts, charges, period, rise_offset):
    """Kick phase in cycles (0 at stage1's rising mid-level crossing) and the
    sensitivity h = Gamma / q_max = -2 pi shift / (period x charge) in rad/C.

    rise_offset is the fitted time of a stage1 rising edge before any kick. The
    phase of each kick is read against the edges as moved by the kicks before it."""
    kicks = np.asarray(kicks, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if not (kicks.shape == shifts.shape == charges.shape) or kicks.ndim != 1:
        raise JitterError("kicks, shifts and charges must be equal 1-D arrays")
    if np.any(charges == 0) or not period > 0:
        raise JitterError("every kick needs a charge and the period must be positive")
    moved = np.concatenate(([0.0], np.cumsum(shifts)[:-1]))
    phase = np.mod((kicks - rise_offset - moved) / period, 1.0)
    return phase, -2 * math.pi * shifts / (period * charges)


def fourier_fit(phase, values, harmonics=HARMONICS):
    """Coefficients [c0, a1, b1, ...] of c0 + sum a_n cos(2 pi n x) + b_n sin(2 pi n x)."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    if phase.shape != values.shape or phase.ndim != 1:
        raise JitterError("phases and values must be equal 1-D arrays")
    if phase.size < 2 * harmonics + 2:
        raise JitterError(f"{phase.size} points cannot fit {harmonics} harmonics")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(values))):
        raise JitterError("a phase or a value is not finite")
    return np.linalg.lstsq(_basis(phase, harmonics), values, rcond=None)[0]


def _basis(phase, harmonics):
    columns = [np.ones_like(phase)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * n * phase), np.sin(2 * np.pi * n * phase)]
    return np.column_stack(columns)


def fourier_value(coefficients, phase):
    harmonics = (len(coefficients) - 1) // 2
    return _basis(np.asarray(phase, dtype=float), harmonics) @ coefficients


def isf_summary(coefficients):
    """DC and rms values of the fitted function."""
    dc = float(coefficients[0])
    rms = math.sqrt(dc ** 2 + float(np.sum(np.asarray(coefficients[1:]) ** 2)) / 2)
    return dc, rms


def linearity(coefficients, phase, values):
    """Largest difference of values from the fitted function, over the fit's peak."""
    grid = np.linspace(0, 1, 400, endpoint=False)
    peak = np.max(np.abs(fourier_value(coefficients, grid)))
    if not peak > 0:
        raise JitterError("the fitted ISF is zero")
    return float(np.max(np.abs(np.asarray(values) - fourier_value(coefficients, phase))) / peak)


# ------------------------------------------------------------------------------
# Oscillator phase noise
# ------------------------------------------------------------------------------

def cyclostationary(h, spectra, white_index=-1):
    """Phase noise numerator of one device from its current noise at each phase.

    h holds the sensitivity (rad/C) at evenly spread phases, spectra the device's
    current noise (A2/Hz) at those phases, one row a phase. The white floor is the
    spectrum at white_index, and everything above it is flicker. White noise is
    incoherent from one instant to the next, so it enters as the mean of h2 S. Flicker
    is slow against the cycle, so it enters through the mean of h sqrt(S), the ISF's
    DC value weighted by the device's own noise. A device's noise current keeps one
    sign into the node, so the root is taken positive. The phase noise S_phi(f) in
    rad2/Hz is the result over (2 pi f)2."""
    h = np.asarray(h, dtype=float)
    spectra = np.asarray(spectra, dtype=float)
    if spectra.ndim != 2 or spectra.shape[0] != h.size or h.ndim != 1:
        raise JitterError("spectra must hold one row for each phase of h")
    if not (np.all(np.isfinite(h)) and np.all(np.isfinite(spectra))) or np.any(spectra < 0):
        raise JitterError("sensitivity or spectra hold a value that is not finite or "
                          "a negative density")
    white = spectra[:, [white_index]]
    flicker = np.clip(spectra - white, 0, None)
    return np.mean(h[:, None] ** 2 * white, axis=0) + np.mean(h[:, None] * np.sqrt(flicker),
                                                              axis=0) ** 2


def fm_phase_noise(freq, vctrl_noise, kvco):
    """Phase noise (rad2/Hz) from a noise voltage at the oscillator's control,
    S_phi = Kvco2 S_v / f2 with Kvco in Hz/V."""
    freq, vctrl_noise = _spectrum(freq, vctrl_noise, "vctrl noise")
    if not kvco > 0:
        raise JitterError("Kvco must be positive")
    return kvco ** 2 * vctrl_noise / freq ** 2


def gated(spectrum, duty, white_index=-1):
    """Current noise of a source on for duty of each reference cycle, averaged over
    the cycle: the white floor scales with duty and the flicker with duty2."""
    spectrum = np.asarray(spectrum, dtype=float)
    if not 0 < duty <= 1:
        raise JitterError(f"duty {duty!r} must lie in (0, 1]")
    white = spectrum[white_index]
    return duty * white + duty ** 2 * np.clip(spectrum - white, 0, None)


# ------------------------------------------------------------------------------
# Loop shaping
# ------------------------------------------------------------------------------

def transfers(freq, icp, r1, c1, c2, kvco, n=RATIO, tref=TREF):
    """Power transfers |T|2 to the output phase from the ring's own phase noise
    ("phase", a high-pass), from a voltage at vctrl with the filter open ("voltage",
    in rad2/V2) and from a current into vctrl ("current", in rad2/A2)."""
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or np.any(freq <= 0) or not np.all(np.isfinite(freq)):
        raise JitterError("frequencies must be positive and finite")
    s = 2j * np.pi * freq
    try:
        gain = equations.open_loop(s, icp, r1, c1, c2, kvco, n, tref)
    except equations.LoopError as error:
        raise JitterError(str(error)) from error
    error = 1 / (1 + gain)
    oscillator = 2 * np.pi * kvco / s
    return {"phase": np.abs(error) ** 2,
            "voltage": np.abs(oscillator * error) ** 2,
            "current": np.abs(equations.impedance(s, r1, c1, c2) * oscillator * error) ** 2}


# ------------------------------------------------------------------------------
# ngspice raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ngspice ASCII raw file of real values, {name: array}."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(x for x in lines if x.startswith("No. Variables:")).split(":")[1])
        points = int(next(x for x in lines if x.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"{path}: not an ASCII raw file ({error})") from error
    if any(x.startswith("Flags:") and "complex" in x for x in lines[:values_at]):
        raise SimulationError(f"{path}: complex values are not read here")
    names = [x.split()[1] for x in lines[start:values_at] if x.strip()]
    if len(names) != count or count < 1 or points < 1:
        raise SimulationError(f"{path}: {len(names)} names for {count} variables")
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise SimulationError(f"{path}: {len(tokens)} values, {points * (count + 1)} expected")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from error
    if np.any(table[:, 0] != np.arange(points)):
        raise SimulationError(f"{path}: point indices are out of order")
    return {name: table[:, k + 1] for k, name in enumerate(names)}


def device_noise(vectors):
    """Each device's output noise density squared, {device path: array}, from a
    .noise raw file written with a summary at every point.

    A device's own vector is onoise_n.<path>.<model>, and its parts carry a further
    _suffix. The parts are dropped, and the devices must add up to the total."""
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise SimulationError("noise record has no frequency or onoise_spectrum")
    names = {k[len("onoise_"):] for k in vectors if k.startswith("onoise_")} - {"spectrum"}

    def part(name):
        cut = name.rfind("_")
        while cut > 0:
            if name[:cut] in names:
                return True
            cut = name.rfind("_", 0, cut)
        return False

    devices = {}
    for name in sorted(names):
        if part(name):
            continue
        match = re.match(r"^n\.(.+)\.[^.]+$", name)
        path = match.group(1) if match else name
        devices[path] = devices.get(path, 0) + vectors["onoise_" + name] ** 2
    total = vectors["onoise_spectrum"] ** 2
    summed = sum(devices.values())
    if not devices or np.max(np.abs(summed / total - 1)) > 0.01:
        raise SimulationError("device noise does not add up to the total output noise")
    return devices


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def _ring_wiring(setup, band):
    """Ring fed by the bias block and loaded by its next stages, as in the fit's
    ring deck."""
    vdd = setup.vdd
    bands = "\n".join(f"vband{k}    band{k}_n 0 {0 if (band >> k) & 1 else vdd:g}\n"
                      f"xband{k}    band{k} band{k}_n vdd 0  sg13g2_inv_1" for k in range(4))
    return f"""{setup.preamble()}
vsupply   vdd   0 {vdd:g}

* codes and enables from kit inverters, as from the logic
{bands}
xen1      en_n   vdd  vdd 0  sg13g2_inv_1
xen2      en     en_n vdd 0  sg13g2_inv_2
xmc       mc     vdd  vdd 0  sg13g2_inv_1
xtie_lo   preset_lo vdd vdd 0  sg13g2_inv_1
xtie_hi   preset_hi vdd vdd 0  sg13g2_inv_1

* bias, ring and its next stages as wired in the top
xbias     en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd 0  bias
xcp_in    ibias_cp ibias_cp 0 0  sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xvco      vctrl band0 band1 band2 band3 ibias_vco en ring vdd 0  ring_vco
xpre      ring mc clk_div vdd 0  prescaler
xbuf      ring en clk_out gate_closed vdd 0  clock_buffer

* routes as in the top
xw_vctrl  vctrl     0  cparasitic c=8f
xw_vpreset vpreset  0  cparasitic c=6f
xw_cp     ibias_cp  0  cparasitic c=8f
xw_vco    ibias_vco 0  cparasitic c=8f
xw_ring   ring      0  cparasitic c=6f
xw_clk    clk_div   0  cparasitic c={fitting.DIVIDER_NET:g}
"""


def kick_schedule(period):
    """Kick times and charges: every phase at KICK_CHARGE, then every third phase
    again at twice that charge."""
    phases = [k / KICK_PHASES for k in range(KICK_PHASES)]
    charges = [KICK_CHARGE] * KICK_PHASES
    step = KICK_PHASES // CHECK_PHASES
    phases += [k * step / KICK_PHASES for k in range(CHECK_PHASES)]
    charges += [2 * KICK_CHARGE] * CHECK_PHASES
    times = [(WARM_CYCLES + k * SPACING + x) * period for k, x in enumerate(phases)]
    return np.array(times), np.array(charges)


def kick_deck(setup, band, vctrl, period, wrfile):
    times, charges = kick_schedule(period)
    points = ["0 0"]
    for time, charge in zip(times, charges):
        peak = charge / KICK_EDGE
        points += [f"{time - KICK_EDGE:.6e} 0", f"{time:.6e} {peak:.6e}",
                   f"{time + KICK_EDGE:.6e} 0"]
    stop = times[-1] + SPACING * period
    step = period / STEPS
    pwl = "\n+ ".join(" ".join(points[k:k + 4]) for k in range(0, len(points), 4))
    return f"""* ring ISF by charge kicks into stage1, band {band} at {vctrl:.5f} V
{_ring_wiring(setup, band)}
vcontrol  vctrl 0 {vctrl:.6g}

* kicks of known charge, a bench stimulus into the ring node
ikick     0 xvco.stage1 pwl(
+ {pwl} )

.ic v(xvco.stage1)=0
.options method=trap klu
.control
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata {wrfile} v(xvco.stage1) v(xvco.stage2) v(xvco.stage3)
.endc
.end
"""


def _noise_sweep(output, source):
    # the last argument writes every device's own spectrum at each point
    return f"noise {output} {source} dec {NOISE_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1"


def ring_noise_deck(setup, band, vctrl, states, rawfile):
    """The three stage nodes held at each phase's voltages, the current into stage1
    read by a noiseless current-controlled source, as noise and as its low-frequency
    gains from vctrl and from a current into pbias. The last two runs read the bias
    lines against vctrl at the first phase."""
    runs = []
    for k, state in enumerate(states):
        runs += [f"alter vstage{n + 1} dc={v:.6g}" for n, v in enumerate(state)]
        runs += [_noise_sweep("v(sense)", "vcontrol"), "setplot noise1",
                 f"write {rawfile.format(name=f'phase{k}')} all", "destroy all",
                 f"ac lin 1 {NOISE_START:g} {NOISE_START:g}",
                 f"let control_gain{k} = real(v(sense))", f"print control_gain{k}",
                 "destroy all", "alter vcontrol acmag=0", "alter ipbias acmag=1",
                 f"ac lin 1 {NOISE_START:g} {NOISE_START:g}",
                 f"let pbias_gain{k} = real(v(sense))", f"let pbias_load{k} = real(v(xvco.pbias))",
                 f"print pbias_gain{k} pbias_load{k}",
                 "destroy all", "alter vcontrol acmag=1", "alter ipbias acmag=0"]
    runs += [f"alter vstage{n + 1} dc={v:.6g}" for n, v in enumerate(states[0])]
    for line in ("nbias", "pbias"):
        runs += [_noise_sweep(f"v(xvco.{line})", "vcontrol"), "setplot noise1",
                 f"write {rawfile.format(name=line)} all", "destroy all"]
    body = "\n".join(runs)
    return f"""* ring noise at the cycle's bias points, band {band} at {vctrl:.5f} V
{_ring_wiring(setup, band)}
vcontrol  vctrl 0 dc {vctrl:.6g} ac 1

* stage nodes held, the current into stage1 read as a voltage
vstage1   held1 0 0
vsense    held1 xvco.stage1 0
vstage2   xvco.stage2 0 0
vstage3   xvco.stage3 0 0
hsense    sense 0 vsense 1

* probe of the pull-up side alone, with no DC current
ipbias    0 xvco.pbias dc 0 ac 0

.control
set filetype=ascii
{body}
.endc
.end
"""


def loop_noise_deck(setup, legs, vctrl, rawfile):
    """Pump with UP and DN both on at the lock point, its output current read, and
    the filter with hold low and its vctrl node open but for a noiseless resistor."""
    vdd = setup.vdd
    legs_lines = "\n".join(f"xleg{k}    leg{k} {'0' if (legs >> k) & 1 else 'vdd'} vdd 0  "
                           "sg13g2_inv_1" for k in range(4))
    return f"""* pump and filter noise at the lock point, legs {legs}, vctrl {vctrl:.5f} V
{setup.preamble()}
vsupply   vdd 0 {vdd:g}

* codes and enables from kit inverters, as from the logic
xen1      en_n  vdd  vdd 0  sg13g2_inv_1
xen2      en    en_n vdd 0  sg13g2_inv_2
xup       up    0    vdd 0  sg13g2_inv_1
xdn       dn    0    vdd 0  sg13g2_inv_1
xhold     hold  vdd  vdd 0  sg13g2_inv_1
xtie_lo   preset_lo vdd vdd 0  sg13g2_inv_1
xtie_hi   preset_hi vdd vdd 0  sg13g2_inv_1
{legs_lines}

* bias, pump and filter as wired in the top
xbias     en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd 0  bias
xvco_in   ibias_vco ibias_vco 0 0  sg13_lv_nmos {fitting.VCO_DIODE}
xpump     up dn leg0 leg1 leg2 leg3 en ibias_cp pump_out vdd 0  charge_pump
vammeter  pump_out 0 dc {vctrl:.6g} ac 1
hsense    sense 0 vammeter 1
xfilter   filter vpreset hold vdd 0  loop_filter
rpath     filter filter_dc {BIG_RESISTOR:g} noisy=0
vpath     filter_dc 0 dc {vctrl:.6g} ac 1

* routes as in the top
xw_up     up        0  cparasitic c=5f
xw_dn     dn        0  cparasitic c=5f
xw_vpreset vpreset  0  cparasitic c=6f
xw_ibias  ibias_cp  0  cparasitic c=8f

.control
set filetype=ascii
op
print i(vammeter)
{_noise_sweep("v(sense)", "vammeter")}
setplot noise1
write {rawfile.format(name="pump")} all
destroy all
{_noise_sweep("v(filter)", "vpath")}
setplot noise1
write {rawfile.format(name="filter")} all
.endc
.end
"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def kicked_ring(setup, band, vctrl, log, cpu):
    """ISF of stage1 from the kicks, the stage voltages at the noise phases and the
    ring's frequency."""
    _, _, cpu["kicks"] = run_timed(kick_deck(setup, band, vctrl, 1 / TARGET, "kicks.dat"),
                                   "kicks", setup.workdir)
    t, data = read_wrdata(setup.workdir / "kicks.dat", 3)
    return kick_analysis(t, data, setup.vdd / 2, log)


def kick_analysis(t, data, level, log):
    period = 1 / TARGET
    start = (WARM_CYCLES - QUIET_CYCLES) * period
    events = [edges[edges > start] for edges in
              (measure.crossings(t, data[:, k], level, edge)
               for k in range(STAGES) for edge in ("rise", "fall"))]
    kicks, charges = kick_schedule(period)
    # windows close where each kick's current starts
    ring_period, offsets, shifts = kick_shifts(events, kicks - KICK_EDGE,
                                               SETTLE * period + KICK_EDGE)
    phase, h = isf_points(kicks, shifts, charges, ring_period, offsets[0])

    single = charges == KICK_CHARGE
    coefficients = fourier_fit(phase[single], h[single])
    residual = linearity(coefficients, phase[single], h[single])
    double = linearity(coefficients, phase[~single], h[~single])
    dc, rms = isf_summary(coefficients)
    log(f"ISF at {1 / ring_period / 1e6:.2f} MHz: dc {dc * 1e-15:+.5f} rad/fC, rms "
        f"{rms * 1e-15:.5f} rad/fC, fit residual {residual * 100:.1f} %, twice the charge "
        f"{double * 100:.1f} % of the peak")
    log("ISF points (phase, rad/fC): " + ", ".join(
        f"{x:.3f} {y * 1e-15:+.4f}" for x, y in sorted(zip(phase, h))))
    if double > LINEARITY:
        raise JitterError(f"kicks of {2 * KICK_CHARGE * 1e15:g} fC depart from those of "
                          f"{KICK_CHARGE * 1e15:g} fC by {double * 100:.1f} % of the peak")

    # stage voltages at the noise phases, in the last unkicked cycle
    grid = np.arange(NOISE_PHASES) / NOISE_PHASES
    cycle = np.floor((kicks[0] - offsets[0]) / ring_period) - 1
    times = offsets[0] + (cycle + grid) * ring_period
    states = np.column_stack([np.interp(times, t, data[:, k]) for k in range(STAGES)])
    return dict(frequency=1 / ring_period, coefficients=coefficients, dc=dc, rms=rms,
                linearity=double, residual=residual, grid=grid, states=states,
                h=fourier_value(coefficients, grid))


def ring_noise(setup, band, vctrl, isf, kvco, log, cpu):
    """Free-running phase noise (rad2/Hz) of the ring's own devices and of the bias
    block, and the frequencies of the sweep."""
    text, _, cpu["ring noise"] = run_timed(
        ring_noise_deck(setup, band, vctrl, isf["states"], "ring_{name}.raw"),
        "ring_noise", setup.workdir)
    gains = {name: np.array([printed(text, f"{name}{k}") for k in range(NOISE_PHASES)])
             for name in ("control_gain", "pbias_gain", "pbias_load")}
    return noise_analysis(setup.workdir, isf, kvco, gains, log)


def printed(text, name):
    """The value that a deck's print of one vector left in its log."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if len(found) != 1:
        raise SimulationError(f"the log holds {len(found)} values of {name}, not one")
    return float(found[0])


def isf_gain(h, current_gain, stages=STAGES):
    """Oscillator gain (Hz/V) that the ISF predicts from the current that vctrl drives
    into a node at each phase (A/V, into the node): stages x mean(h g) / (2 pi)."""
    h = np.asarray(h, dtype=float)
    current_gain = np.asarray(current_gain, dtype=float)
    if h.shape != current_gain.shape or h.ndim != 1 or h.size == 0:
        raise JitterError("sensitivity and gain must be equal 1-D arrays")
    if not (np.all(np.isfinite(h)) and np.all(np.isfinite(current_gain))):
        raise JitterError("sensitivity or gain holds a value that is not finite")
    return float(stages * np.mean(h * current_gain) / (2 * np.pi))


def noise_analysis(workdir, isf, kvco, gains, log):
    per_phase = [device_noise(read_raw(workdir / f"ring_phase{k}.raw"))
                 for k in range(NOISE_PHASES)]
    freq = read_raw(workdir / "ring_phase0.raw")["frequency"]

    own = sorted(d for d in per_phase[0] if OWN_STAGE.match(d))
    if len(own) < 4:
        raise JitterError(f"only {len(own)} devices of stage1's own path were found")
    h = isf["h"]
    core = sum(STAGES * cyclostationary(h, np.array([p[d] for p in per_phase]))
               for d in own)
    core = core / (2 * np.pi * freq) ** 2

    # The held source reads the node's current with the opposite sign, so a device
    # that drives more current into stage1 lowers it.
    predicted = isf_gain(h, -gains["control_gain"])
    pull_up = isf_gain(h, -gains["pbias_gain"] / gains["pbias_load"])

    # Bias lines referred to vctrl, then through Kvco. The PMOS reference moves pbias
    # alone, so its devices are referred through the ISF's gain from pbias instead.
    if not predicted > 0:
        raise JitterError(f"the ISF predicts a Kvco of {predicted / 1e6:.1f} MHz/V")
    parts = {"ring": np.zeros_like(freq), "bias": np.zeros_like(freq)}
    for line in ("nbias", "pbias"):
        vectors = read_raw(workdir / f"ring_{line}.raw")
        gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
        if line == "pbias":
            log(f"pbias alone moves the ring {pull_up / 1e6:.1f} MHz/V by the ISF, against "
                f"{kvco / gain[0] / 1e6:.1f} MHz/V as part of vctrl")
            if not pull_up < 0:
                raise JitterError("a higher pbias must slow the ring")
            # scaled by the ISF's own Kvco, so that both routes rest on the measured gain
            gain = np.full_like(gain, predicted / abs(pull_up))
        for device, density in device_noise(vectors).items():
            if OWN_STAGE.match(device) or bool(PMOS_BRANCH.match(device)) != (line == "pbias"):
                continue
            source = "ring" if device.startswith("xvco.") else "bias"
            parts[source] = parts[source] + density / gain ** 2
    log(f"ring core devices of stage1: {', '.join(own)}")

    log(f"Kvco from the ISF and the held-node gains {predicted / 1e6:.1f} MHz/V against "
        f"{kvco / 1e6:.1f} MHz/V measured")
    if abs(predicted / kvco - 1) > KVCO_MATCH:
        raise JitterError(f"the ISF predicts Kvco {predicted / 1e6:.1f} MHz/V against "
                          f"{kvco / 1e6:.1f} MHz/V measured")
    ring = core + fm_phase_noise(freq, parts["ring"], kvco)
    bias = fm_phase_noise(freq, parts["bias"], kvco)
    return freq, ring, bias, core, predicted


def loop_noise(setup, legs, vctrl, duty, log, cpu):
    """Pump current noise (A2/Hz) averaged over its on-time, and the open filter's
    voltage noise at vctrl (V2/Hz)."""
    log_text, _, cpu["loop noise"] = run_timed(
        loop_noise_deck(setup, legs, vctrl, "loop_{name}.raw"), "loop_noise", setup.workdir)
    pump = read_raw(setup.workdir / "loop_pump.raw")
    filt = read_raw(setup.workdir / "loop_filter.raw")
    if not np.array_equal(pump["frequency"], filt["frequency"]):
        raise SimulationError("pump and filter sweeps differ")
    current = printed(log_text, "i(vammeter)")
    log(f"pump with UP and DN on at {vctrl:.5f} V: net {current * 1e6:+.3f} uA "
        f"into the ammeter, on {duty * 100:.2f} % of each cycle")
    return (pump["frequency"], gated(pump["onoise_spectrum"] ** 2, duty),
            filt["onoise_spectrum"] ** 2)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def budget(freq, sources, loop):
    """Output SSB phase noise of each source on the integration grid, and the grid.

    sources maps a name to (kind, density) on freq, kind being a key of transfers."""
    grid = np.logspace(math.log10(BAND_LOW), math.log10(BAND_HIGH), GRID_POINTS)
    shaping = transfers(grid, *loop)
    output = {}
    for name, (kind, density) in sources.items():
        freq_checked, density = _spectrum(freq, density, name)
        if np.any(density <= 0):
            raise JitterError(f"{name} density is not positive")
        on_grid = np.exp(np.interp(np.log(grid), np.log(freq_checked), np.log(density)))
        output[name] = on_grid * shaping[kind] / 2
    return grid, output


def shares(grid, output):
    """Each source's share of the integrated phase noise, in percent."""
    powers = {name: integrate(grid, ssb) for name, ssb in output.items()}
    total = sum(powers.values())
    return {name: 100 * power / total for name, power in powers.items()}


def bench(setup, log):
    log("estimate: random jitter from simulated sensitivities and device noise, never "
        "from a noiseless transient")
    spur = _spur()
    runs = spur.Runs(setup, log)
    band, vctrl, kvco = spur.oscillator(runs)
    legs = fitting.tap_leg_code(runs.ring("taps", band, fitting.tap_voltages(setup.vdd)),
                                band, RATIO)
    log(f"band {band}: 800 MHz at {vctrl:.5f} V, Kvco {kvco / 1e6:.1f} MHz/V, leg code {legs}")

    cpu = {"ring search": sum(runs.cpu.values())}
    workdir = setup.workdir / "fit"
    with ThreadPoolExecutor(2) as pool:
        pump = pool.submit(fitting._pump, setup, workdir, [legs])
        kicked = kicked_ring(setup, band, vctrl, log, cpu)
        node = fitting._node(setup, workdir, [(round(vctrl, 4), legs, band)], log)
        cycles, pulse = pump.result()
    icp_up, icp_dn, _, _ = fitting.pump_fit(cycles[legs], pulse)
    icp = (icp_up + icp_dn) / 2
    r1, c1, c2 = node["r1"], node["c1"], node["c2"]
    log(f"pump code {legs}: up {icp_up * 1e6:.3f} uA, dn {icp_dn * 1e6:.3f} uA, reset pulse "
        f"{pulse * 1e12:.0f} ps; R1 {r1 / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, "
        f"node C2 {c2 * 1e12:.3f} pF (filter's own {node['filter_c2'] * 1e12:.3f} pF)")

    freq, ring, bias, core, predicted = ring_noise(setup, band, vctrl, kicked, kvco, log, cpu)
    pump_freq, pump_noise, filter_noise = loop_noise(setup, legs, vctrl, pulse / TREF, log,
                                                     cpu)
    cpu["pump and filter fit"] = children_cpu() - sum(cpu.values())
    log("ngspice CPU: " + ", ".join(f"{part} {seconds:.1f} s" for part, seconds in cpu.items()))
    if not np.allclose(freq, pump_freq):
        raise SimulationError("ring and loop noise sweeps differ")

    loop = (icp, r1, c1, c2, kvco, RATIO, TREF)
    sources = {"ring": ("phase", ring), "pump": ("current", pump_noise),
               "r1": ("voltage", filter_noise), "bias": ("phase", bias)}
    grid, output = budget(freq, sources, loop)
    total = sum(output.values())
    jitter = rms_jitter(grid, total)
    share = shares(grid, output)
    bandwidth = equations.closed_loop_bandwidth(*loop)

    free = {name: np.interp(1e6, freq, density) / 2 for name, density in
            (("ring", ring), ("bias", bias), ("core", core))}
    log("free-running L(1 MHz): " + ", ".join(f"{name} {10 * math.log10(value):.1f} dBc/Hz"
                                               for name, value in free.items()))
    log(f"loop: Icp {icp * 1e6:.2f} uA, closed-loop bandwidth {bandwidth / 1e6:.3f} MHz")

    np.savetxt(setup.workdir / "phase_noise.csv",
               np.column_stack([grid, total] + [output[name] for name in SOURCES]
                               + [np.interp(grid, freq, ring) / 2]),
               delimiter=",", header="frequency (Hz), L(f) total, ring, pump, r1, bias, "
               f"free-running ring (1/Hz); {setup.corner}, band {band}, {vctrl:.4f} V")

    print(f"rms_jitter_ps = {jitter * 1e12:.4f}")
    for name in SOURCES:
        print(f"{name}_share_pct = {share[name]:.2f}")
    print(f"isf_dc_rad_per_fc = {kicked['dc'] * 1e-15:.5f}")
    print(f"isf_rms_rad_per_fc = {kicked['rms'] * 1e-15:.5f}")
    print(f"isf_linearity_pct = {kicked['linearity'] * 100:.2f}")
    print(f"ring_l1mhz_dbc = {10 * math.log10(free['ring']):.2f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"isf_kvco_mhz_per_v = {predicted / 1e6:.2f}")
    print(f"band = {band}")
    print(f"lock_vctrl_v = {vctrl:.5f}")


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

def _columns(csv):
    data = np.loadtxt(csv, delimiter=",")
    if data.ndim != 2 or data.shape[1] != 7:
        raise JitterError(f"{csv} does not hold the bench's seven columns")
    return data


def plot(csv, path, title, before=None, labels=("before", "after")):
    """Spectra of one run, and the total of an earlier run when before is given."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    data = _columns(csv)
    earlier = _columns(before) if before else None
    figure, axes = plt.subplots(figsize=(6, 4.2))
    if earlier is not None:
        axes.semilogx(earlier[:, 0], dbc(earlier[:, 1]), color="0.3", linestyle=":",
                      linewidth=2, label=f"total, {labels[0]}")
        axes.semilogx(earlier[:, 0], dbc(earlier[:, 5]), color="tab:red", linestyle=":",
                      label=f"bias, {labels[0]}")
    axes.semilogx(data[:, 0], dbc(data[:, 6]), color="0.6", linestyle="--",
                  label="ring free-running")
    for column, name in enumerate(SOURCES, start=2):
        axes.semilogx(data[:, 0], dbc(data[:, column]), label=name)
    total = "total" if earlier is None else f"total, {labels[1]}"
    axes.semilogx(data[:, 0], dbc(data[:, 1]), color="black", linewidth=2, label=total)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss", help="corner of a run outside signoff")
    parser.add_argument("--workdir", help="run folder outside signoff")
    parser.add_argument("--plot", type=pathlib.Path, help="figure from a run's phase_noise.csv")
    parser.add_argument("--csv", type=pathlib.Path, default=SIGNOFF_RUN / "phase_noise.csv",
                        help="the run's spectra, by default signoff's run at ss")
    parser.add_argument("--title", default="bench jitter at ss, 800 MHz")
    parser.add_argument("--before", type=pathlib.Path,
                        help="an earlier run's spectra, whose total is drawn beside")
    parser.add_argument("--labels", nargs=2, default=("before", "after"),
                        help="names of the earlier and the plotted run")
    args = parser.parse_args()
    if args.plot:
        plot(args.csv, args.plot, args.title, args.before, args.labels)
        return

    setup = Setup.from_env(args.corner, args.workdir or ROOT / "build" / "jitter" / args.corner)
    setup.workdir.mkdir(parents=True, exist_ok=True)
    journal = open(setup.workdir / "jitter_journal.txt", "w")

    def log(text):
        journal.write(text + "\n")
        journal.flush()
        print("# " + text, flush=True)

    try:
        bench(setup, log)
    finally:
        print(f"cpu_min = {children_cpu() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, fitting.FitError, JitterError, OSError,
            ValueError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
