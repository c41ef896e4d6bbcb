# ==============================================================================
# test_cp.py : charge pump bench measurements
# ==============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

from tabby.measure import MeasureError
from tabby.spice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("cp_bench", ROOT / "bench" / "cp.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VOLTS = np.round(np.arange(0.3, 0.9 + 1e-9, 0.025), 3)


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def test_mismatch_of_known_currents():
    up = np.full_like(VOLTS, 10.5)
    down = np.full_like(VOLTS, 9.5)
    assert bench.mismatch_pct(VOLTS, up, down, 0.3, 0.9) == pytest.approx(10.0, rel=1e-9)


def test_mismatch_is_symmetric_in_up_and_down():
    up = np.full_like(VOLTS, 12.0)
    down = np.full_like(VOLTS, 8.0)
    assert bench.mismatch_pct(VOLTS, up, down, 0.3, 0.9) == pytest.approx(40.0)
    assert bench.mismatch_pct(VOLTS, down, up, 0.3, 0.9) == pytest.approx(40.0)


def test_mismatch_takes_the_worst_point_at_either_end():
    down = np.full_like(VOLTS, 10.0)
    low_end = np.where(VOLTS < 0.31, 11.0, 10.1)
    high_end = np.where(VOLTS > 0.89, 11.0, 10.1)
    expected = 1.0 / 10.5 * 100
    assert bench.mismatch_pct(VOLTS, low_end, down, 0.3, 0.9) == pytest.approx(expected)
    assert bench.mismatch_pct(VOLTS, high_end, down, 0.3, 0.9) == pytest.approx(expected)


def test_mismatch_window_leaves_out_points_outside_it():
    down = np.full_like(VOLTS, 10.0)
    up = np.where((VOLTS < 0.45) | (VOLTS > 0.75), 20.0, 10.2)
    assert bench.mismatch_pct(VOLTS, up, down, 0.45, 0.75) == pytest.approx(0.2 / 10.1 * 100)
    assert bench.mismatch_pct(VOLTS, up, down, 0.3, 0.9) == pytest.approx(10 / 15 * 100)


@pytest.mark.parametrize("volts, up, down", [
    (VOLTS, np.ones(3), np.ones(3)),
    (np.array([]), np.array([]), np.array([])),
    (VOLTS, np.full_like(VOLTS, np.nan), np.ones_like(VOLTS)),
    (VOLTS, np.zeros_like(VOLTS), np.zeros_like(VOLTS)),
])
def test_mismatch_rejects_bad_sweeps(volts, up, down):
    with pytest.raises(MeasureError):
        bench.mismatch_pct(volts, up, down, 0.3, 0.9)


def test_mismatch_rejects_a_window_with_no_points():
    with pytest.raises(MeasureError):
        bench.mismatch_pct(VOLTS, np.ones_like(VOLTS), np.ones_like(VOLTS), 1.0, 1.1)


# ------------------------------------------------------------------------------
# Sweep points and printed values
# ------------------------------------------------------------------------------

def test_values_at_levels_follow_the_sweep():
    values = VOLTS * 10
    assert bench.at_levels(VOLTS, values, [0.3, 0.6, 0.9]) == pytest.approx([3.0, 6.0, 9.0])
    assert bench.at_levels(VOLTS, values, [0.9, 0.3]) == pytest.approx([9.0, 3.0])


def test_values_at_levels_off_the_grid_fail():
    with pytest.raises(MeasureError):
        bench.at_levels(VOLTS, VOLTS, [0.61])


def test_operating_point_value_is_read_from_the_log():
    log = "Reference value : 0.0\ni(vsense) = 4.125e-05\nv(x) = 1\n"
    assert bench.op_value(log, "i(vsense)") == pytest.approx(4.125e-05)


def test_missing_operating_point_value_fails():
    with pytest.raises(SimulationError):
        bench.op_value("i(vother) = 1\n", "i(vsense)")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

class FakeSetup:
    vdd = 1.2

    def preamble(self):
        return ".include header.spice\n"


def test_code_bits_put_leg0_first():
    assert bench.bits(1) == [1, 0, 0, 0]
    assert bench.bits(8) == [0, 0, 0, 1]
    assert bench.bits(7) == [1, 1, 1, 0]


def test_current_deck_sweeps_every_code_both_ways():
    deck = bench.current_deck(FakeSetup())
    for code in bench.CODES:
        assert f"wrdata up_{code}.txt" in deck
        assert f"wrdata dn_{code}.txt" in deck
    assert deck.count("dc vctrl 0.3") == 2 * len(bench.CODES)


def test_step_pulse_is_one_nanosecond_between_half_points():
    fields = bench.pulse_values(1.2, 5e-9, 1e-9, 1).split()
    rise, width = float(fields[3]), float(fields[5])
    assert rise + width == pytest.approx(1e-9)


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def step_figures(up_mv=0.5, down_mv=-0.5):
    figures = {}
    for code in bench.CODES:
        for index, level in enumerate(bench.STEP_LEVELS):
            for polarity, step in (("up", up_mv), ("dn", down_mv)):
                figures[f"before_{polarity}_{code}_{index}"] = level
                figures[f"after_{polarity}_{code}_{index}"] = level + step * code * 1e-3
    return figures


def test_steps_keep_sign_and_scale_with_code():
    steps = bench.step_table(step_figures())
    assert steps["up", 1, 0.3] == pytest.approx(0.5)
    assert steps["up", 8, 0.9] == pytest.approx(4.0)
    assert steps["dn", 2, 0.6] == pytest.approx(-1.0)


def test_missing_step_fails():
    figures = step_figures()
    del figures["after_dn_15_4"]
    with pytest.raises(MeasureError):
        bench.step_table(figures)


def test_step_from_a_wrong_preset_fails():
    figures = step_figures()
    figures["before_up_3_1"] = 0.6
    with pytest.raises(MeasureError):
        bench.step_table(figures)
