# ==============================================================================
# test_layout.py : track packing, gate-net pairs, stub pitch and the plot
# ==============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import charge_pump  # noqa: E402


# ------------------------------------------------------------------------------
# Track packing
# ------------------------------------------------------------------------------

def test_pack_shares_a_track_between_distant_spans():
    assert charge_pump.pack([("a", 0.0, 1.0), ("b", 5.0, 6.0)]) == [["a", "b"]]
    assert charge_pump.pack([("b", 5.0, 6.0), ("a", 0.0, 1.0)]) == [["a", "b"]]


def test_pack_separates_overlapping_and_close_spans():
    assert charge_pump.pack([("a", 0.0, 2.0), ("b", 1.0, 3.0)]) == [["a"], ["b"]]
    close = 1.0 + charge_pump.TRACK_GAP / 2
    assert charge_pump.pack([("a", 0.0, 1.0), ("b", close, 4.0)]) == [["a"], ["b"]]
    assert charge_pump.pack([("b", close, 4.0), ("a", 0.0, 1.0)]) == [["a"], ["b"]]


def test_pack_refills_the_first_free_track():
    tracks = charge_pump.pack([("a", 0.0, 3.0), ("b", 1.0, 2.0), ("c", 4.0, 5.0), ("d", 4.0, 6.0)])
    assert tracks == [["a", "c"], ["b", "d"]]


# ------------------------------------------------------------------------------
# Gate-net pairs
# ------------------------------------------------------------------------------

def test_pairs_hold_every_gate_net_once():
    nets = [net for pair in charge_pump.PAIR_ORDER for net in pair]
    assert len(nets) == len(set(nets)) == 16
    assert all(charge_pump.is_drive(net) for net in nets)
    assert ("sw_up0", "sw_upb0") in charge_pump.PAIR_ORDER
    assert ("sw_dn3", "sw_dnb3") in charge_pump.PAIR_ORDER


def test_vctrl_gate_net_is_below_in_both_rows():
    spans = {("sw_up0", "sw_upb0"): (0.0, 2.0)}
    assert charge_pump.paired_tracks(spans, "nmos") == [["sw_up0"], ["sw_upb0"]]
    assert charge_pump.paired_tracks(spans, "pmos") == [["sw_upb0"], ["sw_up0"]]


def test_pairs_share_tracks_only_when_apart():
    apart = {("sw_up0", "sw_upb0"): (0.0, 2.0), ("sw_dn0", "sw_dnb0"): (5.0, 7.0)}
    assert charge_pump.paired_tracks(apart, "nmos") == [["sw_up0", "sw_dn0"], ["sw_upb0", "sw_dnb0"]]
    overlapping = {("sw_dn0", "sw_dnb0"): (1.0, 3.0), ("sw_up0", "sw_upb0"): (0.0, 2.0)}
    assert charge_pump.paired_tracks(overlapping, "pmos") == [["sw_upb0"], ["sw_up0"], ["sw_dnb0"], ["sw_dn0"]]


# ------------------------------------------------------------------------------
# Net kinds
# ------------------------------------------------------------------------------

def test_switched_nodes_are_the_leg_drains_at_the_steering_gates():
    assert charge_pump.is_switched("src0") and charge_pump.is_switched("snk3")
    for net in ("snk_s0", "sw_up0", "pre_up0", "nbias", "dummy"):
        assert not charge_pump.is_switched(net)


def test_drives_are_the_gate_nets_alone():
    assert charge_pump.is_drive("sw_dnb2")
    for net in ("pre_dn2", "dn_d", "src2"):
        assert not charge_pump.is_drive(net)


# ------------------------------------------------------------------------------
# Stub pitch
# ------------------------------------------------------------------------------

def test_stubs_closer_than_the_metal2_pitch_stop_the_build():
    with pytest.raises(SystemExit):
        charge_pump.check_stubs([(1.0, 0.0, "a"), (1.3, 0.0, "b")])
    with pytest.raises(SystemExit):
        charge_pump.check_stubs([(1.3, 0.0, "b"), (1.0, 0.0, "a")])


def test_stubs_at_the_pitch_pass():
    charge_pump.check_stubs([(1.0, 0.0, "a"), (1.45, 0.0, "b")])
    charge_pump.check_stubs([(1.45, 0.0, "b"), (1.0, 0.0, "a")])


# ------------------------------------------------------------------------------
# Layout plot
# ------------------------------------------------------------------------------

def plot(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout/plot_layout.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_plot_refuses_a_missing_cell(tmp_path):
    import gdstk
    library = gdstk.Library()
    library.new_cell("other").add(gdstk.rectangle((0, 0), (1, 1)))
    library.write_gds(str(tmp_path / "other.gds"))
    result = plot(tmp_path / "other.gds", tmp_path / "out.png")
    assert result.returncode != 0 and "no cell charge_pump" in result.stderr
    assert not (tmp_path / "out.png").exists()


def test_plot_refuses_a_garbled_file(tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"not a stream file")
    result = plot(tmp_path / "bad.gds", tmp_path / "out.png")
    assert result.returncode != 0
    assert not (tmp_path / "out.png").exists()
