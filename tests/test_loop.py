# ==============================================================================
# test_loop.py : loop bench netlist surgery and code drive
# ==============================================================================

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import loop  # noqa: E402
import test_dvfs  # noqa: E402


class FakeSetup:
    def __init__(self, workdir, netlist):
        self.workdir = workdir
        self.netlist = netlist


def test_stand_in_replaces_only_the_named_block(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pfd a b\nxm1 a b transistor\n.ends pfd\n"
                       ".subckt bias c d\nxm2 c d transistor\n.ends bias\n")
    cells = loop.build_cells(FakeSetup(tmp_path, netlist), ["pfd"]).read_text()
    assert "xm1 a b transistor" not in cells
    assert "xm2 c d transistor" in cells
    assert "adc_pfd" in cells
    assert ".subckt tabby_pll" in cells


def test_code_drive_is_lsb_first_through_inverters():
    lines = loop.code_lines("band", 0b1000, 4)
    assert lines[0].split()[1:3] == ["band0", "vbench"]
    assert lines[3].split()[1:3] == ["band3", "0"]
    lines = loop.code_lines("leg", 7, 4)
    assert [line.split()[2] for line in lines] == ["0", "0", "0", "vbench"]


def test_preset_covers_vctrl_and_every_filter_node():
    nodes = loop.preset_nodes(0.65)
    assert nodes["xpll.vctrl"] == pytest.approx(0.65)
    assert all(nodes[f"xpll.xfilter.{node}"] == pytest.approx(0.65) for node in loop.FILTER_NODES)


def test_reference_edge_lands_where_asked():
    delay = loop.reference_delay(32.1e-9, 60e-12)
    assert 0 <= delay < loop.PERIOD
    assert delay + 25e-12 + 60e-12 + loop.PERIOD == pytest.approx(32.1e-9)
    assert loop.reference_delay(5.085e-9, 60e-12) == pytest.approx(5e-9)


def test_ring_alone_is_fed_by_the_bias_block_and_loaded_by_its_stages(tmp_path):
    class Corner:
        vdd = 1.2

        def preamble(self, netlist=True):
            return "* models"

    text = loop.ring_deck(Corner(), tmp_path / "cells.spice", 5, 0.65, 100e-9, "ring.dat")
    lines = [line.split() for line in text.splitlines() if line and line[0] in "xXvViI"]
    by_name = {line[0]: line for line in lines}
    assert by_name["xbias"][-1] == "bias" and by_name["xvco"][-1] == "ring_vco"
    assert by_name["xbias"][1:4] == ["bias_en", "preset_lo", "preset_hi"]
    assert by_name["xvco"][6] == by_name["xbias"][5] == "ibias_vco"
    assert by_name["xtie_preset_lo"][2] == by_name["xtie_preset_hi"][2] == "vbench"
    assert by_name["xpre"][1] == by_name["xbuf"][1] == "ring"
    assert not any(line[0].lower().startswith("i") for line in lines)
    assert by_name["vforce"][1:4] == ["vctrl", "0", "0.65"]
    bands = [by_name[f"xtie_band{k}"][2] for k in range(4)]
    assert bands == ["0", "vbench", "0", "vbench"]


# ------------------------------------------------------------------------------
# Lock points
# ------------------------------------------------------------------------------

def test_landings_follow_the_counts_at_the_taps():
    from sweep import leg_table
    # counts 59 and 68 at N = 16 take 16 -> 15 only; 57 and 71 at N = 15 take both steps
    taps = {2: [59 * 800e6 / 64, 68 * 800e6 / 64], 3: [57 * 750e6 / 64, 71 * 750e6 / 64]}
    steps = loop.landings({16: [2], 15: [3]}, taps)
    assert [step[:3] for step in steps] == [(15, 14, 3), (15, 16, 3), (16, 15, 2)]
    code = dict(((m, n), legs) for m, n, _, legs in steps)
    assert code[(16, 15)] == leg_table.leg_code(2, 59, 68, 16, 15)
    assert code[(15, 16)] == leg_table.leg_code(3, 57, 71, 15, 16)
    # the same band counted at another ratio is another case
    assert loop.landings({9: [2]}, taps) == []


def test_landings_refuse_taps_that_do_not_rise():
    with pytest.raises(ValueError):
        loop.landings({16: [2]}, {2: [68 * 800e6 / 64, 60 * 800e6 / 64]})


class Curves:
    vdd = 1.2
    vmid = 0.6


def test_lock_points_put_the_centre_first_and_place_each_landing_in_ln_f(monkeypatch):
    from tabby import fit as fitting
    monkeypatch.setattr(fitting, "choose_band", lambda fit, n: 2)
    monkeypatch.setattr(fitting, "leg_code", lambda fit, band, n, calibrated=None: 5)
    monkeypatch.setattr(fitting, "lock_point", lambda fit, band, target: 0.61)
    monkeypatch.setattr(fitting, "vmid_frequency", lambda fit, band: 900e6 - 100e6 * band)
    # ln f through 700, 800 and 900 MHz at 0.45, 0.6 and 0.75 V on band 1
    taps = {1: [700e6, 900e6], 2: [600e6, 800e6]}
    points = loop.lock_points(Curves(), [(16, 15, 1, 6), (13, 14, 1, 3), (14, 13, 2, 4)], taps)
    assert [(p.calibrated, p.n, p.band, p.legs) for p in points] == [
        (16, 16, 2, 5), (16, 15, 1, 6), (13, 14, 1, 3), (14, 13, 2, 4)]
    below = 0.45 + 0.15 * math.log(750 / 700) / math.log(800 / 700)
    other = 0.45 + 0.15 * math.log(650 / 600) / math.log(700 / 600)
    assert [p.vctrl for p in points] == pytest.approx([0.61, below, 0.45, other])


def point(legs, vctrl, n=15):
    return loop.LockPoint(16, n, 2, legs, vctrl)


def test_extremes_keep_the_centre_and_each_code_at_both_ends():
    centre = point(5, 0.60, n=16)
    others = [point(5, 0.52), point(5, 0.70), point(5, 0.61), point(3, 0.66)]
    for order in (others, others[::-1]):
        kept = loop.extremes([centre] + order)
        assert kept[0] is centre
        assert sorted((p.legs, p.vctrl) for p in kept[1:]) == [(3, 0.66), (5, 0.52), (5, 0.70)]


def test_predicted_offset_is_early_for_a_pump_that_sources_more():
    from types import SimpleNamespace
    # 10 uA up and dn with +0.2 fC left at zero offset: fb settles 20 ps early
    fit = SimpleNamespace(icp_up=[0, 10e-6], icp_dn=[0, 10e-6], offset_charge=[0, 0.2e-15],
                          reset_pulse=500e-12)
    assert loop.predicted_offset(fit, 1) == pytest.approx(-20e-12)
    # 0.4 uA more down over the 500 ps reset pulse takes 0.2 fC away
    fit.icp_up[1], fit.icp_dn[1] = 9.8e-6, 10.2e-6
    assert loop.predicted_offset(fit, 1) == pytest.approx(0.0, abs=1e-15)


def case_fit():
    from tabby import fit as fitting
    return fitting.Fit.load(pathlib.Path(__file__).resolve().parent / "cases" / "fit_tt.json")


def test_table_offset_follows_the_current_table_in_vctrl():
    fit = case_fit()
    # inside the table's flat part the table gives the fitted currents
    assert loop.table_offset(fit, 4, 0.6) == pytest.approx(loop.predicted_offset(fit, 4))
    # at 1.05 V up falls to half: 1.6e-16 C less 4.016 uA over 457 ps, over 6.048 uA
    late = -(1.6e-16 - 4.016e-6 * 457e-12) / 6.048e-6
    assert loop.table_offset(fit, 4, 1.05) == pytest.approx(late, rel=1e-4)
    assert late > 250e-12


def test_table_offset_of_an_unfitted_code_fails():
    fit = case_fit()
    with pytest.raises(loop.measure.MeasureError):
        loop.table_offset(fit, 0, 0.6)


def test_landing_bound_takes_the_larger_end_of_the_change():
    # the table predicts 10 % less: the change may be up to six times that
    assert loop.landing_bound(-20e-12, 0.9) == pytest.approx(20e-12)
    assert loop.landing_bound(20e-12, 0.9) == pytest.approx(20e-12)
    # 10 % more: six times that
    assert loop.landing_bound(-20e-12, 1.1) == pytest.approx(32e-12)
    # a change past zero can end larger on the other side
    assert loop.landing_bound(-20e-12, 0.5) == pytest.approx(40e-12)


def test_landing_reference_is_the_nearest_settled_point_of_the_code():
    points = [point(5, 0.60, n=16), point(5, 0.50), point(5, 0.66), point(3, 0.70)]
    tables = [-20e-12, -22e-12, -19e-12, -19e-12]
    settled = {0: -24e-12}
    assert loop.landing_reference(points, tables, settled, 3) == (0, None)
    reference, bound = loop.landing_reference(points, tables, settled, 2)
    assert reference == 0
    assert bound == pytest.approx(24e-12)
    settled[1] = -27e-12
    reference, bound = loop.landing_reference(points, tables, settled, 2)
    assert reference == 0
    # the bound from either settled point, the smaller kept
    from_centre = loop.landing_bound(-24e-12, 19 / 20)
    from_low = loop.landing_bound(-27e-12, 19 / 22)
    assert bound == pytest.approx(min(from_centre, from_low))
    points.append(point(5, 0.64))
    tables.append(-19.5e-12)
    assert loop.landing_reference(points, tables, {0: -24e-12, 4: -21e-12}, 2)[0] == 4


def test_settle_point_starts_each_run_from_the_last_error(monkeypatch):
    calls = []

    def run(setup, fit, point, start, tag, cycles, log):
        calls.append((tag, start, cycles))
        return (-25e-12, -26e-12, -24e-12) if len(calls) == 2 else \
            (None, -30e-12, -20e-12 - len(calls) * 1e-12)

    monkeypatch.setattr(loop, "static_run", run)
    value = loop.settle_point(None, None, point(5, 0.6), -30e-12, 5e-12, "landing1", print)
    assert value == -25e-12
    assert [c[0] for c in calls] == ["landing1", "landing1_2"]
    # each start is the model's phase, the error at the PFD less the skew
    assert [c[1] for c in calls] == pytest.approx([-35e-12, -26e-12])
    assert {c[2] for c in calls} == {loop.STATIC_CYCLES}


def test_settle_point_gives_up_after_its_tries(monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "static_run",
                        lambda *args: calls.append(args[4]) or (None, -30e-12, -20e-12))
    assert loop.settle_point(None, None, point(5, 0.6), -30e-12, 0.0, "centre", print) is None
    assert calls == ["centre", "centre_2", "centre_3"]


@pytest.mark.parametrize("first, runs", [(-19e-12, 2), (-37e-12, 1), (-45e-12, 2)])
def test_settle_point_runs_again_after_a_start_far_from_the_mean(monkeypatch, first, runs):
    # a settled mean of -39 ps is kept only from a start within 5 ps of it
    calls = []

    def run(setup, fit, point, start, tag, cycles, log):
        calls.append(start)
        return (-39e-12, first if len(calls) == 1 else -38.9e-12, -38.9e-12)

    monkeypatch.setattr(loop, "static_run", run)
    assert loop.settle_point(None, None, point(7, 0.67), first, 0.0, "centre", print) == -39e-12
    assert len(calls) == runs
    assert calls[1:] == [-38.9e-12] * (runs - 1)


def test_search_order_runs_each_code_at_its_largest_prediction_first():
    points = [point(5, 0.60, n=16), point(5, 0.50), point(5, 0.66), point(3, 0.70),
              point(3, 0.72)]
    for tables, expected in (([-20, -22, -19, -14, -15], [1, 4, 2, 3]),
                             ([-20, -19, -22, -15, -14], [2, 3, 1, 4])):
        assert loop.search_order(points, [t * 1e-12 for t in tables]) == expected


# ------------------------------------------------------------------------------
# Drift case
# ------------------------------------------------------------------------------

class Temperature:
    def __init__(self, temp):
        self.temp = temp


def test_drift_goes_to_the_extreme_farther_in_temperature():
    # corner table: 1.14 V at 125 C and 1.26 V at -40 C are the two extremes
    assert loop.drift_target(Temperature(25)) == (1.14, 125)
    assert loop.drift_target(Temperature(125)) == (1.26, -40)
    assert loop.drift_target(Temperature(-40)) == (1.14, 125)


def test_moved_setup_rewrites_supply_and_temperature_only(tmp_path):
    from tabby import spice
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models.lib mos_tt\n.temp 25\n.param vdd=1.2\n")
    setup = spice.Setup("tt", "tt", 1.2, 25, "typ", "typ", header, tmp_path / "cells.spice",
                        tmp_path)
    moved = setup.moved(1.14, 125, tmp_path / "moved")
    text = moved.header.read_text().splitlines()
    assert text == ["* tt", ".lib models.lib mos_tt", ".temp 125", ".param vdd=1.14"]
    assert (moved.vdd, moved.temp, moved.process) == (1.14, 125, "tt")
    assert header.read_text().count(".temp 25") == 1


def test_moved_setup_of_a_header_without_temperature_fails(tmp_path):
    from tabby import spice
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    setup = spice.Setup("tt", "tt", 1.2, 25, "typ", "typ", header, tmp_path / "cells.spice",
                        tmp_path)
    with pytest.raises(spice.SimulationError):
        setup.moved(1.14, 125, tmp_path / "moved")


# ------------------------------------------------------------------------------
# Ratio walk
# ------------------------------------------------------------------------------

def walk_run(monkeypatch, tmp_path, record):
    from types import SimpleNamespace
    from tabby import dvfs
    monkeypatch.setattr(dvfs, "run", lambda setup, fit, workdir, log: dvfs.check_record(record))
    failed = []
    loop.walk_figures(SimpleNamespace(workdir=tmp_path), test_dvfs.WalkFit, tmp_path,
                      lambda text: None, failed)
    return failed


def test_clean_walk_prints_its_figures_and_trace(monkeypatch, tmp_path, capsys):
    failed = walk_run(monkeypatch, tmp_path,
                      test_dvfs.walk_record(test_dvfs.whole_walk(), bump={3: 0.03}))
    out = capsys.readouterr().out
    assert failed == []
    assert "dvfs_failures = 0" in out and "steps_in_band = 14" in out
    assert "steps_across = 2" in out
    assert "dvfs_overshoot_pct = 3.0" in out
    assert (tmp_path / "dvfs_trace.csv").exists()


def test_failed_walk_fails_the_bench(monkeypatch, tmp_path, capsys):
    failed = walk_run(monkeypatch, tmp_path,
                      test_dvfs.walk_record(test_dvfs.whole_walk(), leak=(0, 10e-9)))
    assert "dvfs_failures = 1" in capsys.readouterr().out
    assert failed == ["ratio walk: 1 failed steps"]


def test_walk_without_a_step_across_fails_the_bench(monkeypatch, tmp_path, capsys):
    steps = [(new, True, 2.1e-6, 0.6, 12) for new in test_dvfs.behaviour.sequence_ratios()]
    failed = walk_run(monkeypatch, tmp_path, test_dvfs.walk_record(steps))
    assert "steps_across = 0" in capsys.readouterr().out
    assert failed == ["ratio walk: no step went across bands"]


# ------------------------------------------------------------------------------
# Run order of bench loop
# ------------------------------------------------------------------------------

class Arguments:
    full = False
    model = False


def bench_calls(monkeypatch, placement=None):
    """run_bench with every run replaced by a recorder of its name, its thread count
    and the divider latency it was given."""
    import threading
    from tabby import fit as fitting
    calls = []

    def record(name, result=None):
        def run(*args, **kwargs):
            calls.append((name, threading.active_count(), args))
            return result
        return run

    monkeypatch.setattr(loop, "build_cells", record("cells", "cells.spice"))
    monkeypatch.setattr(loop, "model_figures", record("fit", "fitted"))
    for name in ("choose_band", "lock_point", "leg_code", "kappa"):
        monkeypatch.setattr(fitting, name, record(name, 3))
    monkeypatch.setattr(loop, "ring_vctrl", record("ring", (0.56, 800e6)))
    monkeypatch.setattr(loop, "placement", placement or record("pilot", (12.2e-9, 61e-12, 2.17e-9)))
    monkeypatch.setattr(loop, "settling_runs", record("settling"))
    monkeypatch.setattr(loop, "ten_cycles", record("cycles", {}))
    monkeypatch.setattr(loop, "report_cycles", record("report"))
    monkeypatch.setattr(loop.dataclasses, "replace", lambda fit, **changes: fit)
    monkeypatch.setattr(loop, "model_agreement", record("agreement"))
    return calls


def test_bench_runs_one_simulation_at_a_time_in_data_order(monkeypatch):
    calls = bench_calls(monkeypatch)
    failed = []
    loop.run_bench(None, Arguments(), [], print, failed)
    order = ["ring", "pilot", "settling", "cycles", "agreement"]
    assert [name for name, _, _ in calls if name in order] == order
    assert {threads for _, threads, _ in calls} == {1}
    # the settling runs get the pilot's divider latency
    settling = next(args for name, _, args in calls if name == "settling")
    assert settling[3] == pytest.approx(2.17e-9)
    assert failed == []


def test_failed_pilot_runs_no_settling_run(monkeypatch):
    def placement(*args):
        raise loop.measure.MeasureError("pilot run gave no fb or reference edge")

    calls = bench_calls(monkeypatch, placement)
    with pytest.raises(loop.measure.MeasureError):
        loop.run_bench(None, Arguments(), [], print, [])
    assert "settling" not in [name for name, _, _ in calls]
    assert "cycles" not in [name for name, _, _ in calls]
