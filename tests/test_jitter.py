# ==============================================================================
# test_jitter.py : jitter integration, ISF, noise shaping and raw files
# ==============================================================================

import importlib.util
import math
import pathlib

import numpy as np
import pytest

from tabby import equations
from tabby.spice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("jitter_bench", ROOT / "bench" / "jitter.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

LOOP = (14e-6, 24e3, 22e-12, 0.6e-12, 300e6, 16, 20e-9)


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def test_flat_spectrum_gives_known_jitter():
    # -100 dBc/Hz from 10 kHz to 25 MHz at 800 MHz:
    # sqrt(2 x 1e-10 x 24.99e6) / (2 pi 800e6) = 14.065 ps
    freq = np.logspace(4, math.log10(25e6), 7)
    ssb = np.full(freq.size, 10 ** (-100 / 10))
    jitter = bench.rms_jitter(freq, ssb)
    assert jitter == pytest.approx(math.sqrt(2 * 1e-10 * (25e6 - 1e4)) / (2 * math.pi * 800e6),
                                   rel=1e-9)
    assert jitter * 1e12 == pytest.approx(14.065, abs=0.001)


def test_power_law_is_integrated_exactly():
    # L = 1e-8 (10 kHz / f)2 integrates to 1e-8 x 1e8 x (1/1e4 - 1/25e6)
    freq = np.logspace(3, 8, 6)
    ssb = 1e-8 * (1e4 / freq) ** 2
    assert bench.integrate(freq, ssb) == pytest.approx(1e-4 - 4e-8, rel=1e-9)
    # a 1/f part, where the power law's exponent is -1
    assert bench.integrate(freq, 1e-6 / freq) == pytest.approx(1e-6 * math.log(2500), rel=1e-9)


def test_band_edges_inside_a_point_pair():
    freq = np.array([1e3, 1e9])
    assert bench.integrate(freq, np.array([2e-12, 2e-12])) == pytest.approx(2e-12 * (25e6 - 1e4))


@pytest.mark.parametrize("freq, ssb", [
    (np.logspace(5, 8, 4), np.full(4, 1e-10)),          # does not reach 10 kHz
    (np.logspace(3, 7, 4), np.full(4, 1e-10)),          # stops short of 25 MHz
    (np.logspace(3, 8, 4), np.array([1e-10, np.nan, 1e-10, 1e-10])),
    (np.logspace(3, 8, 4), np.array([1e-10, -1e-10, 1e-10, 1e-10])),
    (np.logspace(3, 8, 4), np.array([1e-10, 0, 1e-10, 1e-10])),
    (np.logspace(8, 3, 4), np.full(4, 1e-10)),          # falling frequency
    (np.logspace(3, 8, 4), np.full(3, 1e-10)),          # unequal lengths
])
def test_bad_spectrum_raises(freq, ssb):
    with pytest.raises(bench.JitterError):
        bench.rms_jitter(freq, ssb)


def test_bad_carrier_raises():
    with pytest.raises(bench.JitterError):
        bench.rms_jitter(np.logspace(3, 8, 4), np.full(4, 1e-10), f_out=0)


# ------------------------------------------------------------------------------
# ISF from kicks
# ------------------------------------------------------------------------------

def ideal_oscillator(sensitivity, period=1.25e-9, kicks=24, spacing=3, warm=6, charge=1e-15):
    """Edges of an ideal six-event oscillator whose phase jumps by sensitivity(x) x q
    at each kick, x being the kick's phase after stage1's rising edge."""
    offsets = np.array([0.0, 0.5, 1 / 3, 5 / 6, 2 / 3, 1 / 6]) * period + 0.2e-9
    phases = (np.arange(kicks) * 7 % kicks) / kicks
    times, shifts = [], []
    moved = 0.0
    for k, x in enumerate(phases):
        time = offsets[0] + moved + (warm + k * spacing + x) * period
        shift = -sensitivity(x) * charge * period / (2 * math.pi)
        times.append(time)
        shifts.append(shift)
        moved += shift
    times = np.array(times)
    cumulative = np.concatenate(([0.0], np.cumsum(shifts)))
    cycles = np.arange(warm + kicks * spacing + 2)
    events = []
    for offset in offsets:
        edges = []
        for unmoved in offset + cycles * period:
            count = 0
            while count < kicks and times[count] < unmoved + cumulative[count]:
                count += 1
            edges.append(unmoved + cumulative[count])
        events.append(np.array(edges))
    return events, times, np.full(kicks, charge), phases, period


def known_isf(x):
    return 2e13 * np.cos(2 * np.pi * x) + 5e12 * np.sin(4 * np.pi * x) + 3e12


def test_isf_of_an_ideal_oscillator():
    events, kicks, charges, phases, period = ideal_oscillator(known_isf)
    fitted_period, offsets, shifts = bench.kick_shifts(events, kicks, 0.5 * period)
    assert fitted_period == pytest.approx(period, rel=1e-9)
    phase, h = bench.isf_points(kicks, shifts, charges, fitted_period, offsets[0])
    assert np.max(np.abs((phase - phases + 0.5) % 1 - 0.5)) < 1e-9
    assert h == pytest.approx(known_isf(phases), rel=1e-6)

    coefficients = bench.fourier_fit(phase, h, harmonics=4)
    dc, rms = bench.isf_summary(coefficients)
    assert dc == pytest.approx(3e12, rel=1e-6)
    assert rms == pytest.approx(math.sqrt(3e12 ** 2 + (2e13 ** 2 + 5e12 ** 2) / 2), rel=1e-6)
    assert bench.linearity(coefficients, phase, h) < 1e-6


def test_isf_sign_follows_the_edges():
    # a positive sensitivity must move the edges earlier
    events, kicks, charges, _, period = ideal_oscillator(lambda x: 1e13 + 0 * x)
    _, _, shifts = bench.kick_shifts(events, kicks, 0.5 * period)
    assert np.all(shifts < 0)
    _, h = bench.isf_points(kicks, shifts, charges, period, events[0][0])
    assert h == pytest.approx(np.full(h.size, 1e13), rel=1e-6)


def test_linearity_catches_a_departure():
    phase = np.arange(24) / 24
    coefficients = bench.fourier_fit(phase, known_isf(phase), harmonics=4)
    check = phase[::3]
    assert bench.linearity(coefficients, check, 1.3 * known_isf(check)) > 0.1


def test_kick_shifts_reject_bad_records():
    events, kicks, _, _, period = ideal_oscillator(known_isf)
    with pytest.raises(bench.JitterError):
        bench.kick_shifts(events, kicks[::-1], 0.5 * period)
    with pytest.raises(bench.JitterError):
        bench.kick_shifts([e[e > kicks[0] - period] for e in events], kicks, 0.5 * period)
    # a settling time that leaves no edge between two kicks
    with pytest.raises(bench.JitterError):
        bench.kick_shifts(events, kicks, 3 * period)
    with pytest.raises(bench.JitterError):
        bench.kick_shifts([], kicks, 0.5 * period)


def test_fourier_fit_needs_enough_points():
    with pytest.raises(bench.JitterError):
        bench.fourier_fit(np.arange(8) / 8, np.ones(8), harmonics=4)


# ------------------------------------------------------------------------------
# Oscillator noise
# ------------------------------------------------------------------------------

def test_white_noise_through_a_known_isf():
    phase = np.arange(12) / 12
    h = 2e13 * np.cos(2 * np.pi * phase)
    spectra = np.full((12, 5), 4e-24)
    # mean of h2 S, and no DC part for flicker
    assert bench.cyclostationary(h, spectra) == pytest.approx(np.full(5, 0.5 * 4e26 * 4e-24))


def test_flicker_enters_through_the_dc_value():
    phase = np.arange(12) / 12
    h = 1e13 * (1 + np.cos(2 * np.pi * phase))
    white = 1e-24
    spectra = np.tile([white + 1e-20, white + 1e-22, white], (12, 1))
    result = bench.cyclostationary(h, spectra)
    mean_square = np.mean(h ** 2) * white
    assert result == pytest.approx([mean_square + 1e26 * 1e-20, mean_square + 1e26 * 1e-22,
                                    mean_square], rel=1e-9)


def test_flicker_of_a_device_on_half_the_cycle():
    # on only where h is positive, so the DC value is not cancelled
    phase = np.arange(12) / 12
    h = np.cos(2 * np.pi * phase)
    on = (h > 0).astype(float)
    spectra = np.column_stack([on * 1e-20, np.zeros(12)])
    expected = np.mean(h * np.sqrt(on * 1e-20)) ** 2
    assert bench.cyclostationary(h, spectra)[0] == pytest.approx(expected)
    assert expected > 0


def test_cyclostationary_rejects_bad_input():
    with pytest.raises(bench.JitterError):
        bench.cyclostationary(np.ones(12), np.ones((11, 3)))
    with pytest.raises(bench.JitterError):
        bench.cyclostationary(np.ones(3), -np.ones((3, 3)))


def test_fm_noise_and_gating():
    freq = np.array([1e5, 1e6])
    assert bench.fm_phase_noise(freq, np.full(2, 1e-16), 1e9) == pytest.approx(
        [1e18 * 1e-16 / 1e10, 1e18 * 1e-16 / 1e12])
    spectrum = np.array([1e-22 + 1e-24, 1e-24])
    assert bench.gated(spectrum, 0.1) == pytest.approx([0.1e-24 + 0.01e-22, 0.1e-24])
    with pytest.raises(bench.JitterError):
        bench.gated(spectrum, 0)
    with pytest.raises(bench.JitterError):
        bench.fm_phase_noise(freq, np.full(2, 1e-16), -1)


def test_isf_predicts_a_known_gain():
    phase = np.arange(12) / 12
    h = 1e13 * np.cos(2 * np.pi * phase)
    gain = 2e-4 * np.cos(2 * np.pi * phase)
    # three stages x mean(h g) / (2 pi), with mean(h g) = 1e13 x 2e-4 / 2
    assert bench.isf_gain(h, gain) == pytest.approx(3e9 / (2 * math.pi))
    assert bench.isf_gain(h, -gain) == pytest.approx(-3e9 / (2 * math.pi))
    assert bench.isf_gain(h, np.roll(gain, 3)) == pytest.approx(0, abs=1e-3)
    with pytest.raises(bench.JitterError):
        bench.isf_gain(h, gain[:-1])


def test_printed_value_is_read_once():
    text = "No. of Data Rows : 1\ncontrol_gain1 = -1.792290e-04\ncontrol_gain10 = 2.5e-05\n"
    assert bench.printed(text, "control_gain1") == pytest.approx(-1.79229e-4)
    assert bench.printed("i(vammeter) = 2.6e-08\n", "i(vammeter)") == pytest.approx(2.6e-8)
    for bad in ("", "control_gain1 = nan\n", text + "control_gain1 = 1e-4\n"):
        with pytest.raises(SimulationError):
            bench.printed(bad, "control_gain1")


# ------------------------------------------------------------------------------
# Loop shaping
# ------------------------------------------------------------------------------

def test_transfers_of_a_known_loop():
    freq = np.logspace(3, 9, 61)
    icp, r1, c1, c2, kvco, n, _ = LOOP
    shaping = bench.transfers(freq, icp, r1, c1, c2, kvco, n, 0.0)
    closed = equations.closed_loop(2j * np.pi * freq, icp, r1, c1, c2, kvco, n, 0.0)
    # ring noise sees 1 - H, pump current 2 pi N / Icp x H
    assert shaping["phase"] == pytest.approx(np.abs(1 - closed) ** 2, rel=1e-9)
    assert shaping["current"] == pytest.approx(np.abs(2 * np.pi * n / icp * closed) ** 2,
                                               rel=1e-9)
    impedance = equations.impedance(2j * np.pi * freq, r1, c1, c2)
    assert shaping["voltage"] * np.abs(impedance) ** 2 == pytest.approx(shaping["current"],
                                                                       rel=1e-9)
    assert shaping["phase"][0] < 1e-3 and shaping["phase"][-1] == pytest.approx(1, abs=1e-3)


def test_budget_and_shares():
    freq = np.logspace(3, 9, 61)
    sources = {"ring": ("phase", np.full(61, 2e-12)), "bias": ("phase", np.full(61, 1e-12))}
    grid, output = bench.budget(freq, sources, LOOP)
    share = bench.shares(grid, output)
    assert share["ring"] == pytest.approx(200 / 3) and share["bias"] == pytest.approx(100 / 3)
    shaping = bench.transfers(grid, *LOOP)["phase"]
    assert output["ring"] == pytest.approx(1e-12 * shaping)


def test_transfers_reject_bad_loops():
    with pytest.raises(bench.JitterError):
        bench.transfers(np.array([-1.0, 1e6]), *LOOP)
    with pytest.raises(bench.JitterError):
        bench.transfers(np.array([1e6]), 0.0, *LOOP[1:])


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def raw_text(names, rows):
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


NAMES = ["frequency", "onoise_spectrum", "onoise_n.xvco.xp3.nsg13_lv_pmos",
         "onoise_n.xvco.xp3.nsg13_lv_pmos_flicker", "onoise_n.xvco.xrv.nr1",
         "onoise_n.xvco.xrv.nr1_body"]


def rows(p3, rv):
    return [[f, math.hypot(a, b), a, a / 2, b, b] for f, a, b in zip([1e3, 1e6], p3, rv)]


def test_raw_file_and_device_noise(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(NAMES, rows([3e-12, 1e-12], [4e-12, 1e-12])))
    vectors = bench.read_raw(path)
    assert vectors["frequency"] == pytest.approx([1e3, 1e6])
    devices = bench.device_noise(vectors)
    assert sorted(devices) == ["xvco.xp3", "xvco.xrv"]
    assert devices["xvco.xp3"] == pytest.approx([9e-24, 1e-24])
    assert devices["xvco.xrv"] == pytest.approx([16e-24, 1e-24])


def test_garbled_raw_files_raise(tmp_path):
    good = raw_text(NAMES, rows([3e-12, 1e-12], [4e-12, 1e-12]))
    with pytest.raises(SimulationError):
        bench.read_raw(tmp_path / "missing.raw")
    cases = {"truncated": good[: good.rindex("\t")],
             "no_values": good.replace("Values:", "Numbers:"),
             "bad_number": good.replace("1.000000000000000e+06", "1.0O0e+06"),
             "complex": good.replace("Flags: real", "Flags: complex")}
    for name, text in cases.items():
        path = tmp_path / f"{name}.raw"
        path.write_text(text)
        with pytest.raises(SimulationError):
            bench.read_raw(path)


def test_devices_must_add_up(tmp_path):
    table = rows([3e-12, 1e-12], [4e-12, 1e-12])
    table[0][1] *= 1.1
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(NAMES, table))
    with pytest.raises(SimulationError):
        bench.device_noise(bench.read_raw(path))
    with pytest.raises(SimulationError):
        bench.device_noise({"frequency": np.ones(2)})
