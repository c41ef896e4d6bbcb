# ==============================================================================
# test_sweep.py : gm/ID and delay table derivations
# ==============================================================================

import pathlib

import numpy as np
import pytest

from sweep import TABLES, TableError, mos, read_table, write_table
from sweep.delay import FLOP_RESET, edge_delays, flop_rows, inverter_figures, latch_figures
from sweep.gmid import derive
from tabby.measure import MeasureError
from tabby.spice import Setup

UT = 0.025693


# ------------------------------------------------------------------------------
# Known I-V curves
# ------------------------------------------------------------------------------

def exponential(n=1.4, current=1e-9):
    vgs = np.linspace(0.0, 0.4, 81)
    ids = current * np.exp(vgs / (n * UT))
    return vgs, ids, ids / (n * UT)


def square_law(vt=0.4, k=200e-6):
    vgs = np.linspace(0.45, 1.2, 151)
    ids = k / 2 * (vgs - vt) ** 2
    return vgs, ids, k * (vgs - vt)


def test_weak_inversion_gm_id():
    vgs, ids, gm = exponential()
    columns = derive(vgs, ids, gm, 0.02 * ids, np.full_like(vgs, 1e-15))
    assert columns["gm_id"] == pytest.approx(1 / (1.4 * UT), rel=1e-3)
    assert columns["gm_gds"] == pytest.approx(np.full_like(vgs, 1 / (1.4 * UT * 0.02)), rel=1e-3)


def test_strong_inversion_columns():
    vgs, ids, gm = square_law()
    cgg = np.full_like(vgs, 2e-15)
    columns = derive(vgs, ids, gm, 0.1 * ids, cgg, width=2.0)
    assert columns["gm_id"] == pytest.approx(2 / (vgs - 0.4), rel=1e-3)
    assert columns["id_ua_um"] == pytest.approx(1e6 * ids / 2, rel=1e-9)
    assert columns["ft_ghz"] == pytest.approx(1e-9 * gm / (2 * np.pi * 2e-15), rel=1e-9)
    assert columns["ft_ghz"][-1] == pytest.approx(1e-9 * 200e-6 * 0.8 / (2 * np.pi * 2e-15), rel=1e-3)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_gm_off_by_two_fails(scale):
    vgs, ids, gm = square_law()
    with pytest.raises(TableError, match="departs"):
        derive(vgs, ids, scale * gm, 0.1 * ids, np.full_like(vgs, 1e-15))


def test_lost_sign_fails():
    vgs, ids, gm = exponential()
    with pytest.raises(TableError, match="positive"):
        derive(vgs, -ids, gm, 0.02 * ids, np.full_like(vgs, 1e-15))


def test_falling_sweep_fails():
    vgs, ids, gm = exponential()
    with pytest.raises(TableError, match="rise"):
        derive(-vgs, ids, gm, 0.02 * ids, np.full_like(vgs, 1e-15))


def test_garbled_sweep_fails():
    vgs, ids, gm = square_law()
    ids[10] = np.nan
    with pytest.raises(TableError):
        derive(vgs, ids, gm, 0.1 * ids, np.full_like(vgs, 1e-15))
    with pytest.raises(TableError):
        derive(vgs, ids[:-1], gm, 0.1 * ids, np.full_like(vgs, 1e-15))


# ------------------------------------------------------------------------------
# Edge delays
# ------------------------------------------------------------------------------

def inverter_wave(tphl, tplh, fall, rise, vdd=1.2, period=2e-9, cycles=2):
    """Input square wave of 20 ps edges and its inverted copy, edges given 0 to 100 %."""
    t = np.arange(0, cycles * period, 0.1e-12)
    edge = 20e-12
    points_in, points_out = [(0, 0.0)], [(0, vdd)]
    for k in range(cycles):
        up, down = 0.2e-9 + k * period, 0.2e-9 + k * period + period / 2
        points_in += [(up - edge / 2, 0.0), (up + edge / 2, vdd),
                      (down - edge / 2, vdd), (down + edge / 2, 0.0)]
        points_out += [(up + tphl - fall / 2, vdd), (up + tphl + fall / 2, 0.0),
                       (down + tplh - rise / 2, 0.0), (down + tplh + rise / 2, vdd)]
    vin = np.interp(t, *zip(*points_in))
    vout = np.interp(t, *zip(*points_out))
    return t, vin, vout


@pytest.mark.parametrize("tphl, tplh", [(30e-12, 55e-12), (55e-12, 30e-12)])
def test_inverter_figures(tphl, tplh):
    t, vin, vout = inverter_wave(tphl, tplh, 40e-12, 70e-12)
    hl, lh, mean, fall, rise = inverter_figures(t, vin, vout, 1.2)
    assert hl == pytest.approx(1e12 * tphl, abs=0.05)
    assert lh == pytest.approx(1e12 * tplh, abs=0.05)
    assert mean == pytest.approx(1e12 * (tphl + tplh) / 2, abs=0.05)
    assert fall == pytest.approx(0.8 * 40, abs=0.05)
    assert rise == pytest.approx(0.8 * 70, abs=0.05)


def test_first_effect_edge_is_taken():
    t = np.linspace(0, 1e-9, 10001)
    cause = np.where(t > 0.1e-9, 1.0, 0.0)
    effect = np.where((t > 0.3e-9) & (t < 0.5e-9) | (t > 0.7e-9), 1.0, 0.0)
    assert edge_delays(t, cause, effect, 0.5, "rise", "rise") == pytest.approx([0.2e-9], abs=0.2e-12)


def test_stuck_output_fails():
    t, vin, _ = inverter_wave(30e-12, 50e-12, 40e-12, 40e-12)
    with pytest.raises(MeasureError):
        inverter_figures(t, vin, np.full_like(t, 1.2), 1.2)


def test_non_inverting_output_fails():
    t, vin, _ = inverter_wave(30e-12, 50e-12, 40e-12, 40e-12)
    with pytest.raises(MeasureError):
        inverter_figures(t, vin, np.roll(vin, 300), 1.2)


# ------------------------------------------------------------------------------
# Latch writes
# ------------------------------------------------------------------------------

def latch_wave(to_fall, to_rise, fall, rise, vdd=1.2, period=2e-9, openings=4, extra=()):
    """Enable opening at period/2 + k period for half a period, and an output that
    falls and rises in turn after each opening, edges given 0 to 100 %. extra adds
    (time, level) steps to the output."""
    t = np.arange(0, (openings + 0.5) * period, 0.1e-12)
    edge = 20e-12
    points_en, steps = [(0, 0.0)], []
    level = vdd
    for k in range(openings):
        start = period / 2 + k * period
        points_en += [(start - edge / 2, 0.0), (start + edge / 2, vdd),
                      (start + period / 2 - edge / 2, vdd), (start + period / 2 + edge / 2, 0.0)]
        if level > vdd / 2:
            steps.append((start + to_fall, fall, vdd, 0.0))
        else:
            steps.append((start + to_rise, rise, 0.0, vdd))
        level = vdd - level
    enable = np.interp(t, *zip(*points_en))
    q = np.full_like(t, vdd)
    for middle, width, old, new in steps + [(time, edge, vdd - new, new) for time, new in extra]:
        share = np.clip((t - middle) / width + 0.5, 0, 1)
        q = np.where(t >= middle - width / 2, old + (new - old) * share, q)
    return t, enable, q


@pytest.mark.parametrize("to_fall, to_rise", [(120e-12, 90e-12), (90e-12, 120e-12)])
def test_latch_figures(to_fall, to_rise):
    t, enable, q = latch_wave(to_fall, to_rise, 100e-12, 60e-12)
    opened_fall, opened_rise, fall, rise = latch_figures(t, enable, q, 1.2)
    assert opened_fall == pytest.approx(1e12 * to_fall, abs=0.2)
    assert opened_rise == pytest.approx(1e12 * to_rise, abs=0.2)
    assert fall == pytest.approx(0.8 * 100, abs=0.2)
    assert rise == pytest.approx(0.8 * 60, abs=0.2)


def test_latch_held_by_keeper_fails():
    t, enable, _ = latch_wave(100e-12, 100e-12, 50e-12, 50e-12)
    with pytest.raises(MeasureError):
        latch_figures(t, enable, np.full_like(t, 1.2), 1.2)


def test_latch_written_after_closing_fails():
    t, enable, q = latch_wave(1.1e-9, 100e-12, 50e-12, 50e-12)
    with pytest.raises(MeasureError):
        latch_figures(t, enable, q, 1.2)


def test_latch_runt_in_opening_fails():
    t, enable, q = latch_wave(100e-12, 100e-12, 50e-12, 50e-12,
                              extra=((7.3e-9, 0.0), (7.4e-9, 1.2)))
    with pytest.raises(MeasureError):
        latch_figures(t, enable, q, 1.2)


def test_latch_same_data_twice_fails():
    t, enable, _ = latch_wave(100e-12, 100e-12, 50e-12, 50e-12, openings=3)
    # falls after the openings at 3 and 5 ns, with a rise between them while closed
    q = np.interp(t, [0, 3.09e-9, 3.11e-9, 4.19e-9, 4.21e-9, 5.09e-9, 5.11e-9],
                  [1.2, 1.2, 0.0, 0.0, 1.2, 1.2, 0.0])
    with pytest.raises(MeasureError):
        latch_figures(t, enable, q, 1.2)


def flop_wave(to_rise, to_fall, reset_delay, start_high=False, vdd=1.2, edge=40e-12):
    """A flop toggling on three clock rises at 2, 5 and 8 ns, then reset 9 ns in."""
    t = np.arange(0, 11e-9, 0.5e-12)
    rises = [2e-9, 5e-9, 8e-9]
    ck_points = [(0, 0.0)]
    for rise in rises:
        ck_points += [(rise - 10e-12, 0.0), (rise + 10e-12, vdd),
                      (rise + 1.5e-9 - 10e-12, vdd), (rise + 1.5e-9 + 10e-12, 0.0)]
    ck = np.interp(t, *zip(*ck_points))
    rst = np.where(t > FLOP_RESET, vdd, 0.0)
    level = vdd if start_high else 0.0
    q_points = [(0, level)]
    for rise in rises:
        delay = to_fall if level else to_rise
        centre = rise + delay
        q_points += [(centre - edge / 2, level), (centre + edge / 2, vdd - level)]
        level = vdd - level
    final = 0.0 if not start_high else vdd
    centre = FLOP_RESET + reset_delay
    q_points += [(centre - edge / 2, level), (centre + edge / 2, final)]
    return t, ck, rst, np.interp(t, *zip(*q_points))


@pytest.mark.parametrize("to_rise, to_fall", [(150e-12, 220e-12), (220e-12, 150e-12)])
def test_flop_rows_reset_low(to_rise, to_fall):
    t, ck, rst, q = flop_wave(to_rise, to_fall, 70e-12)
    rows = flop_rows("divider_flop_r", 5, t, ck, rst, q, 1.2)
    delays = {(row[1], row[4]): row[6] for row in rows}
    assert delays[("CK", "rise")] == pytest.approx(1e12 * to_rise, abs=0.5)
    assert delays[("CK", "fall")] == pytest.approx(1e12 * to_fall, abs=0.5)
    assert delays[("RST", "fall")] == pytest.approx(70, abs=0.5)
    assert all(row[7] == pytest.approx(32, abs=0.5) for row in rows)


def test_flop_rows_reset_high():
    t, ck, rst, q = flop_wave(150e-12, 220e-12, 110e-12, start_high=True)
    rows = flop_rows("divider_flop_s", 5, t, ck, rst, q, 1.2)
    delays = {(row[1], row[4]): row[6] for row in rows}
    assert delays == pytest.approx({("CK", "rise"): 150, ("CK", "fall"): 220,
                                    ("RST", "rise"): 110}, abs=0.5)


def test_flop_rows_stuck_output_fails():
    t, ck, rst, _ = flop_wave(150e-12, 220e-12, 70e-12)
    with pytest.raises(MeasureError):
        flop_rows("divider_flop_r", 5, t, ck, rst, np.zeros_like(t), 1.2)


def test_flop_rows_reset_on_wrong_edge_fails():
    t, ck, rst, q = flop_wave(150e-12, 220e-12, 70e-12)
    with pytest.raises(MeasureError):
        flop_rows("divider_flop_s", 5, t, ck, rst, q, 1.2)


def test_junction_areas():
    line = mos("m1", "d", "g", "s", "b", "sg13_lv_nmos", 2.0, 0.26)
    assert line.startswith("Xm1 d g s b sg13_lv_nmos w=2u l=0.26u ng=1 ")
    assert "as=0.68p ad=0.68p ps=4.68u pd=4.68u" in line


# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    path = tmp_path / "t.csv"
    write_table(path, "made here", ("name", "x"), [("a", 1.5), ("b", 2.25)], ("{}", "{:g}"))
    columns, table = read_table(path, text=("name",))
    assert columns == ["name", "x"]
    assert list(table["name"]) == ["a", "b"]
    assert table["x"] == pytest.approx([1.5, 2.25])


@pytest.mark.parametrize("body", [
    "# note\nx,y\n1,2\n3\n",
    "# note\nx,y\n1,2\n3,abc\n",
    "# note\nx,y\n1,nan\n",
    "x,y\n1,2\n3,4\n",
    "# note\nx,y\n",
])
def test_garbled_table_fails(tmp_path, body):
    path = tmp_path / "bad.csv"
    path.write_text(body)
    with pytest.raises(TableError):
        read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError):
        read_table(tmp_path / "absent.csv")


# ------------------------------------------------------------------------------
# Generated tables
# ------------------------------------------------------------------------------

CORNERS = ("tt", "ss", "ff")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("stem", ["gmid_nmos", "gmid_pmos", "delay_inv", "delay_starved", "delay_cells",
                                  "delay_latch", "delay_flops"])
def test_table_note(stem, corner):
    path = TABLES / f"{stem}_{corner}.csv"
    note = path.read_text().splitlines()[0]
    assert "generated by make tables" in note
    assert f"at corner {corner} " in note


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_gm_id_below_thermal_limit(device, corner, tmp_path):
    temp = Setup.standalone(corner, tmp_path, cells=[]).temp
    limit = 1 / (UT * (temp + 273.15) / 298.15)
    _, table = read_table(TABLES / f"gmid_{device}_{corner}.csv")
    assert 0.6 * limit < table["gm_id"].max() < limit


def test_inverter_delay_orders_corners():
    delays = {corner: read_table(TABLES / f"delay_inv_{corner}.csv")[1]["tpd_ps"] for corner in CORNERS}
    assert np.all(delays["ff"] < delays["tt"])
    assert np.all(delays["tt"] < delays["ss"])
