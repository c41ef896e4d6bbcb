# ==============================================================================
# test_equations.py : loop bandwidth, phase margin and the sweep
# ==============================================================================

import math

import numpy as np
import pytest

from tabby import equations

# ------------------------------------------------------------------------------
# Hand-worked loop
# ------------------------------------------------------------------------------

# With C2 = 0 and no delay, G = K (1 + s tau) / s^2 with K = Icp Kvco / (N C1) and
# tau = R1 C1. Icp = 10 uA, Kvco = 200 MHz/V, N = 10, C1 = 20 pF, R1 = 20 kOhm give
# K = 1e13 /s^2 and tau = 400 ns, so wn = sqrt(K) = 3.1623e6 rad/s and
# zeta = wn tau / 2 = 0.63246.
#   -3 dB:  w = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1))
#             = 3.1623e6 x sqrt(1.8 + sqrt(4.24)) = 6.2122e6 rad/s, 988.7 kHz
#   |G| = 1: w^2 = (K^2 tau^2 + sqrt(K^4 tau^4 + 4 K^2)) / 2 = 2.0806e13, 725.97 kHz
#   margin: atan(wc tau) = atan(1.8246) = 61.27 degrees
# A 20 ns reference adds 10 ns of delay, which leaves |G| alone and takes
# wc x 10 ns = 2.61 degrees off the margin.
HAND = dict(icp=10e-6, r1=20e3, c1=20e-12, c2=0.0, kvco_hz_per_v=200e6, n=10, tref=0.0)
HAND_BW_HZ = 988.70e3
HAND_CROSSOVER_HZ = 725.97e3
HAND_PM_DEG = 61.274


def test_hand_loop_bandwidth():
    assert equations.closed_loop_bandwidth(**HAND) == pytest.approx(HAND_BW_HZ, rel=1e-4)


def test_hand_loop_crossover_and_margin():
    assert equations.crossover(**HAND) == pytest.approx(HAND_CROSSOVER_HZ, rel=1e-4)
    assert equations.phase_margin(**HAND) == pytest.approx(HAND_PM_DEG, abs=0.01)


def test_sampling_delay_costs_margin_only():
    delayed = dict(HAND, tref=20e-9)
    assert equations.crossover(**delayed) == pytest.approx(HAND_CROSSOVER_HZ, rel=1e-4)
    assert equations.phase_margin(**delayed) == pytest.approx(HAND_PM_DEG - 2.613, abs=0.01)


def test_delayed_bandwidth_is_the_half_power_point():
    delayed = dict(HAND, c2=0.6e-12, tref=20e-9)
    bandwidth = equations.closed_loop_bandwidth(**delayed)
    s = 2j * math.pi * bandwidth
    gain = (delayed["icp"] * delayed["kvco_hz_per_v"] / (delayed["n"] * s)
            * equations.impedance(s, delayed["r1"], delayed["c1"], delayed["c2"])
            * np.exp(-s * 10e-9))
    assert abs(gain / (1 + gain)) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    # the delay adds peaking, so the -3 dB point moves up from the hand value
    assert HAND_BW_HZ < bandwidth < 1.5 * HAND_BW_HZ


def test_margin_matches_the_phase_of_g():
    loop = dict(HAND, c2=0.6e-12, tref=20e-9)
    frequency = equations.crossover(**loop)
    gain = equations.open_loop(2j * math.pi * frequency, **loop)
    assert abs(gain) == pytest.approx(1, rel=1e-6)
    assert equations.phase_margin(**loop) == pytest.approx(
        180 + math.degrees(np.angle(gain)), abs=1e-6)


def test_c2_pole_lowers_the_margin():
    assert equations.phase_margin(**dict(HAND, c2=2e-12)) < HAND_PM_DEG - 2


@pytest.mark.parametrize("name, value", [
    ("icp", 0.0), ("r1", -1.0), ("c1", float("nan")), ("c2", float("inf")),
    ("kvco_hz_per_v", "200e6"), ("n", None), ("tref", -20e-9), ("icp", True),
])
def test_garbled_loop_raises(name, value):
    loop = dict(HAND, **{name: value})
    with pytest.raises(equations.LoopError):
        equations.closed_loop_bandwidth(**loop)
    with pytest.raises(equations.LoopError):
        equations.phase_margin(**loop)


def test_loop_beyond_the_grid_raises():
    with pytest.raises(equations.LoopError):
        equations.closed_loop_bandwidth(**dict(HAND, icp=1e3))


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

def test_worst_in_both_orders():
    narrow = dict(n=16, band=0, bw_hz=0.9e6)
    wide = dict(n=8, band=15, bw_hz=3.1e6)
    for cases in ([narrow, wide], [wide, narrow]):
        assert equations.worst(cases, "bw_hz") is narrow
        assert equations.worst(cases, "bw_hz", largest=True) is wide


@pytest.mark.parametrize("cases", [[], [dict(bw_hz=float("nan"))], [dict(bw_hz="1")]])
def test_worst_of_garbled_cases_raises(cases):
    with pytest.raises(equations.LoopError):
        equations.worst(cases, "bw_hz")


def test_worst_of_missing_key_raises():
    with pytest.raises(KeyError):
        equations.worst([dict(pm_deg=60.0)], "bw_hz")
