# ==============================================================================
# test_spur.py : reference spur relation, ripple and settled offset
# ==============================================================================

import importlib.util
import math
import pathlib
from types import SimpleNamespace

import numpy as np
import pytest

from tabby import fit as fitting
from tabby.measure import MeasureError
from tabby.spice import SimulationError, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("spur_bench", ROOT / "bench" / "spur.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TREF = 20e-9


def record(amplitudes, periods=4, points=3000, drift=0.0, jitter=True):
    """vctrl of known harmonics of 50 MHz on an uneven time grid, with a drift in V/s."""
    count = periods * points
    t = np.linspace(0, periods * TREF, count + 1)
    if jitter:
        rng = np.random.default_rng(1)
        t[1:-1] += rng.uniform(-0.3, 0.3, count - 1) * TREF / points
    v = 0.56 + drift * t
    for harmonic, (amplitude, phase) in amplitudes.items():
        v = v + amplitude * np.cos(2 * np.pi * harmonic * t / TREF + phase)
    return t, v


# ------------------------------------------------------------------------------
# Spur relation
# ------------------------------------------------------------------------------

def test_spur_of_a_known_ripple():
    # 1 mV at 50 MHz with 1 GHz/V: beta = 0.02, sideband beta / 2 = 0.01
    assert bench.spur_dbc(1e9, 1e-3, 50e6) == pytest.approx(-40.0, abs=1e-9)


def test_spur_catches_a_factor_of_two_and_the_harmonic():
    assert bench.spur_dbc(1e9, 2e-3, 50e6) == pytest.approx(-40.0 + 20 * math.log10(2), abs=1e-9)
    assert bench.spur_dbc(2e9, 1e-3, 50e6) == pytest.approx(-33.979, abs=1e-3)
    assert bench.spur_dbc(1e9, 1e-3, 100e6) == pytest.approx(-46.021, abs=1e-3)
    assert bench.spur_dbc(1e9, 1e-3, 50e6, harmonic=2) == pytest.approx(-46.021, abs=1e-3)


@pytest.mark.parametrize("args", [
    (0.0, 1e-3, 50e6), (1e9, -1e-3, 50e6), (1e9, 1e-3, 0.0), (float("nan"), 1e-3, 50e6),
    (1e9, float("inf"), 50e6), ("1e9", 1e-3, 50e6), (1e9, None, 50e6),
])
def test_spur_of_garbled_input_raises(args):
    with pytest.raises(bench.SpurError):
        bench.spur_dbc(*args)


def test_spur_of_a_wrong_harmonic_raises():
    for harmonic in (0, -1, 1.5):
        with pytest.raises(bench.SpurError):
            bench.spur_dbc(1e9, 1e-3, 50e6, harmonic=harmonic)


# ------------------------------------------------------------------------------
# Fourier amplitude
# ------------------------------------------------------------------------------

def test_fourier_amplitude_of_known_harmonics():
    t, v = record({1: (1e-3, 0.4), 3: (0.5e-3, -1.0)})
    assert bench.fourier_amplitude(t, v, 0.0, TREF, 4) == pytest.approx(1e-3, rel=1e-3)
    assert bench.fourier_amplitude(t, v, 0.0, TREF, 4, harmonic=3) == pytest.approx(
        0.5e-3, rel=1e-3)
    assert bench.fourier_amplitude(t, v, 0.0, TREF, 4, harmonic=2) < 1e-7


def test_fourier_amplitude_over_part_of_the_record():
    t, v = record({1: (0.2e-3, 1.3)}, periods=6)
    assert bench.fourier_amplitude(t, v, 1.3 * TREF, TREF, 3) == pytest.approx(0.2e-3, rel=1e-3)
    assert bench.fourier_amplitude(t, v, 2.7 * TREF, TREF, 1) == pytest.approx(0.2e-3, rel=1e-3)


def test_fourier_amplitude_takes_out_a_drift():
    # a ramp of 10 uV a period alone would read as 3.2 uV at the fundamental
    t, v = record({1: (0.1e-3, 0.0)}, drift=10e-6 / TREF)
    assert bench.fourier_amplitude(t, v, 0.0, TREF, 4) == pytest.approx(0.1e-3, rel=1e-3)
    t, v = record({}, drift=10e-6 / TREF)
    assert bench.fourier_amplitude(t, v, 0.0, TREF, 4) < 1e-9


@pytest.mark.parametrize("start, periods", [(-1e-9, 2), (0.5 * TREF, 4), (0.0, 0), (0.0, 1.5)])
def test_fourier_window_outside_or_garbled_raises(start, periods):
    t, v = record({1: (1e-3, 0.0)})
    with pytest.raises(MeasureError):
        bench.fourier_amplitude(t, v, start, TREF, periods)


def test_fourier_of_a_garbled_record_raises():
    t, v = record({1: (1e-3, 0.0)})
    broken = v.copy()
    broken[100] = np.nan
    for args in ((t, broken), (t[::-1], v), (t[:-1], v), ([0.0], [0.5])):
        with pytest.raises(MeasureError):
            bench.fourier_amplitude(*args, 0.0, TREF, 1)
    with pytest.raises(MeasureError):
        bench.fourier_amplitude(t, v, 0.0, TREF, 1, harmonic=0)


# ------------------------------------------------------------------------------
# Ripple of a record
# ------------------------------------------------------------------------------

def test_ripple_reads_the_last_whole_periods():
    t, v = record({1: (50e-6, 0.2), 2: (30e-6, 0.0)}, periods=5)
    edges = np.arange(5) * TREF + 0.15 * TREF
    whole, each = bench.ripple(t, v, edges, periods=2)
    assert whole == pytest.approx(50e-6, rel=1e-3)
    assert each == pytest.approx([50e-6, 50e-6], rel=1e-3)


def test_ripple_that_grows_is_not_periodic():
    t, v = record({}, periods=5)
    v = v + 50e-6 * (1 + 0.1 * t / TREF) * np.cos(2 * np.pi * t / TREF)
    edges = np.arange(5) * TREF + 0.15 * TREF
    with pytest.raises(bench.SpurError):
        bench.ripple(t, v, edges, periods=2)


def test_ripple_needs_enough_cycles():
    t, v = record({1: (50e-6, 0.0)}, periods=2)
    with pytest.raises(bench.SpurError):
        bench.ripple(t, v, [0.5 * TREF, 1.5 * TREF], periods=2)


def test_ripple_runs_pulse_before_the_periods_they_read():
    assert bench.CYCLES >= 5 and bench.CYCLES - bench.READ_PERIODS >= 3


# ------------------------------------------------------------------------------
# Settled offset
# ------------------------------------------------------------------------------

def line(slope, zero):
    calls = []

    def charge(offset):
        calls.append(offset)
        return slope * (offset - zero)
    return charge, calls


@pytest.mark.parametrize("slope, zero", [(10e-6, 25e-12), (10e-6, -30e-12),
                                         (-8e-6, 12e-12), (-8e-6, -45e-12)])
def test_zero_charge_offset_on_a_known_line(slope, zero):
    charge, calls = line(slope, zero)
    offset, left, fitted = bench.zero_charge_offset(charge, 0.0, 10e-6, 1e-12, 5)
    assert offset == pytest.approx(zero, abs=1e-15)
    assert abs(left) < 1e-24
    assert fitted == pytest.approx(slope, rel=1e-9)
    assert calls[-1] == offset
    # a right guess lands on the zero at once, a wrong sign or size costs a step
    assert len(calls) == (2 if slope == 10e-6 else 3)


def test_zero_charge_offset_takes_its_first_step_along_the_guess():
    charge, calls = line(10e-6, 25e-12)
    bench.zero_charge_offset(charge, 0.0, 20e-6, 1e-12, 5)
    assert calls[1] == pytest.approx(12.5e-12, abs=1e-18)
    charge, calls = line(10e-6, 0.5e-12)
    bench.zero_charge_offset(charge, 0.0, 10e-6, 1e-12, 5, least=2e-12)
    assert calls[1] == pytest.approx(2e-12, abs=1e-18)


def test_zero_charge_offset_stops_short_of_a_bracket_when_the_step_is_small():
    charge, calls = line(8e-6, -5.2e-12)
    offset, _, _ = bench.zero_charge_offset(charge, 0.0, 8.2e-6, 1e-12, 5)
    assert len(calls) == 2
    assert offset == pytest.approx(-5.07e-12, abs=0.01e-12)


def test_zero_charge_offset_on_a_kinked_line_takes_more_steps():
    # UP and DN slopes differ by 20 % either side of zero offset
    def charge(offset):
        return (12e-6 if offset > 0 else 10e-6) * offset - 0.3e-15
    offset, left, _ = bench.zero_charge_offset(charge, -40e-12, 10e-6, 1e-12, 6)
    assert offset == pytest.approx(25e-12, abs=1e-12)
    assert abs(left) < 12e-6 * 1e-12


def test_zero_charge_offset_raises_on_a_flat_or_broken_charge():
    with pytest.raises(bench.SpurError):
        bench.zero_charge_offset(lambda x: 0.3e-15, 0.0, 10e-6, 1e-12, 5)
    with pytest.raises(bench.SpurError):
        bench.zero_charge_offset(lambda x: float("nan"), 0.0, 10e-6, 1e-12, 5)
    with pytest.raises(bench.SpurError):
        bench.zero_charge_offset(lambda x: None, 0.0, 10e-6, 1e-12, 5)
    with pytest.raises(bench.SpurError):
        bench.zero_charge_offset(lambda x: x, 0.0, 0.0, 1e-12, 5)


def test_zero_charge_offset_gives_up_after_its_runs():
    # a charge that saturates either side of a sharp step throws the secant about
    calls = []

    def charge(offset):
        calls.append(offset)
        return 0.3e-15 * math.tanh((offset - 25e-12) / 2e-12)
    with pytest.raises(bench.SpurError):
        bench.zero_charge_offset(charge, 0.0, 10e-6, 1e-12, 4)
    assert len(calls) == 4


# ------------------------------------------------------------------------------
# Oscillator gain and band
# ------------------------------------------------------------------------------

def test_gain_of_a_known_exponential_curve():
    kappa, f0, v0 = 0.8, 780e6, 0.55
    points = [0.53, 0.56, 0.59]
    frequencies = [f0 * math.exp(kappa * (v - v0)) for v in points]
    vctrl, kvco = bench.gain_at(points, frequencies, 800e6)
    assert vctrl == pytest.approx(v0 + math.log(800 / 780) / kappa, abs=1e-6)
    assert kvco == pytest.approx(kappa * 800e6, rel=1e-6)


def test_gain_follows_the_curvature():
    # ln f = ln 800 MHz + 0.9 (v - 0.6) - 2 (v - 0.6)^2
    points = [0.55, 0.6, 0.65]
    frequencies = [800e6 * math.exp(0.9 * (v - 0.6) - 2 * (v - 0.6) ** 2) for v in points]
    vctrl, kvco = bench.gain_at(points, frequencies, 800e6)
    assert vctrl == pytest.approx(0.6, abs=1e-9)
    assert kvco == pytest.approx(0.9 * 800e6, rel=1e-6)


@pytest.mark.parametrize("points, frequencies", [
    ([0.5, 0.55, 0.6], [700e6, 740e6, 780e6]),
    ([0.5, 0.55], [780e6, 820e6]),
    ([0.5, 0.55, 0.6], [820e6, 800e6, 780e6]),
    ([0.6, 0.55, 0.5], [780e6, 800e6, 820e6]),
    ([0.5, 0.55, 0.6], [780e6, float("nan"), 820e6]),
])
def test_gain_of_garbled_points_raises(points, frequencies):
    with pytest.raises(bench.SpurError):
        bench.gain_at(points, frequencies, 800e6)


def band_table(scale=1.0):
    return [scale * 1100e6 * (330 / 1100) ** (band / 15) for band in range(16)]


@pytest.mark.parametrize("n", range(8, 17))
def test_search_band_keeps_the_band_of_choose_band(n):
    frequencies = band_table()
    read = []

    def frequency_of(band):
        read.append(band)
        return frequencies[band]
    table = SimpleNamespace(vctrl_points=[0.6], vmid=0.6, band_freq=[[f] for f in frequencies])
    band, measured = bench.search_band(frequency_of, n)
    assert band == fitting.choose_band(table, n)
    assert len(read) <= 6 and len(set(read)) == len(read)
    assert set(measured) == set(read)


@pytest.mark.parametrize("lower, upper, expected", [(805e6, 780e6, 3), (830e6, 797e6, 4)])
def test_search_band_takes_the_nearer_band_in_either_order(lower, upper, expected):
    frequencies = band_table()
    frequencies[3], frequencies[4] = lower, upper
    band, _ = bench.search_band(lambda b: frequencies[b], 16)
    assert band == expected


@pytest.mark.parametrize("scale", [0.70, 0.72, 0.75, 1.2, 1.25, 1.35])
def test_search_band_keeps_or_refuses_an_end_band_as_choose_band_does(scale):
    frequencies = band_table(scale)
    table = SimpleNamespace(vctrl_points=[0.6], vmid=0.6, band_freq=[[f] for f in frequencies])
    n = 16 if scale < 1 else 8
    try:
        expected = fitting.choose_band(table, n)
    except fitting.FitError:
        with pytest.raises(bench.SpurError):
            bench.search_band(lambda b: frequencies[b], n)
    else:
        assert bench.search_band(lambda b: frequencies[b], n)[0] == expected


def test_search_band_beyond_an_end_band_raises():
    frequencies = band_table(scale=0.5)
    with pytest.raises(bench.SpurError):
        bench.search_band(lambda b: frequencies[b], 16)
    with pytest.raises(bench.SpurError):
        bench.search_band(lambda b: float("nan"), 16)
    with pytest.raises(bench.SpurError):
        bench.search_band(lambda b: frequencies[b], 17)


# ------------------------------------------------------------------------------
# Deck and missing output
# ------------------------------------------------------------------------------

def setup(tmp_path):
    return SimpleNamespace(vdd=1.2, preamble=lambda: "* models and cells\n",
                           workdir=tmp_path)


@pytest.mark.parametrize("offset", [25e-12, -25e-12])
def test_ripple_deck_puts_fb_after_ref_by_the_offset(tmp_path, offset):
    text = bench.ripple_deck(setup(tmp_path), 5, 0.5649, offset, 3, "run.dat")
    sources = {line.split()[0]: line.split() for line in text.splitlines()
               if line.startswith(("vref ", "vfb "))}
    delay = float(sources["vfb"][5].rstrip(")")) - float(sources["vref"][5].rstrip(")"))
    assert delay == pytest.approx(offset, abs=1e-15)
    assert "xpump     up dn leg0 leg1 leg2 leg3 cp_en ibias_cp pump_out" in text
    assert "vammeter  pump_out vctrl 0" in text
    assert "v(xfilter.c1)=0.5649" in text and "v(vctrl)=0.5649" in text
    # code 5: legs 0 and 2 high, the inverter inputs low
    assert "xleg0      leg0 0 vdd 0" in text and "xleg1      leg1 vdd vdd 0" in text



def test_missing_ripple_record_raises(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "search0.dat", 4)
