# ==============================================================================
# test_dvfs.py : ratio walk sequencer, deck and step measurements
# ==============================================================================

import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from tabby import behaviour, dvfs
from tabby import fit as fitting
from tabby.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

VDD    = 1.2
TREF   = 20e-9
SAMPLE = 5e-9
FB     = 50e6


# ------------------------------------------------------------------------------
# Synthetic walk records
# ------------------------------------------------------------------------------

def walk_record(steps, first=8, cold=18e-6, tail=3e-6, bump=None, leak=None):
    """A sampled record as the deck writes it. steps holds (ratio, in band, relock,
    landing vctrl, band after); the first request comes 1 us after the cold start's
    lock, and each later one 1 us after the step before has locked. bump maps a step
    index to a fraction added to the ring's frequency over the first 0.5 us after its
    request, and leak opens the gate for (step index, seconds) once hold is high."""
    requests, ends, time = [], [], cold + 1e-6
    for _, _, relock, _, _ in steps:
        requests.append(time)
        time += relock + 1e-6
        ends.append(time)
    t = np.arange(0, time + tail, SAMPLE)
    n = t.size

    def after(x):
        return t >= x

    req = np.zeros(n)
    target = np.full(n, first)
    ratio = np.full(n, first)
    locked = after(cold).astype(float)
    clk_en = after(cold + TREF).astype(float)
    hold = ((t > 0.1e-6) & (t < cold - 2e-6)).astype(float)
    band = np.full(n, 8)
    band[after(1e-6)] = 12
    vctrl = np.full(n, 0.6)
    rate = np.full(n, FB)
    for k, ((new, in_band, relock, landing, band_after), request) in enumerate(zip(steps, requests)):
        req[(t >= request) & (t < request + TREF)] = 1
        target[after(request)] = new
        ratio[after(request + 2 * TREF)] = new
        locked[(t >= request + 2 * TREF) & (t < request + relock)] = 0
        vctrl[after(request + relock)] = landing
        if not in_band:
            clk_en[(t >= request + TREF) & (t < request + relock + TREF)] = 0
            hold[(t >= request + 5 * TREF) & (t < request + relock - 2e-6)] = 1
            band[after(request + 5 * TREF)] = band_after
        if bump and k in bump:
            rate[(t >= request + 3 * TREF) & (t < request + 0.5e-6)] *= 1 + bump[k]
    gate_closed = np.concatenate([[1.0], 1 - clk_en[:-1]])
    if leak:
        request = requests[leak[0]]
        begin = request + 10 * TREF - SAMPLE / 2
        gate_closed[(t >= begin) & (t < begin + leak[1])] = 0
    opened = np.concatenate([[0], np.cumsum((1 - gate_closed[:-1]) * SAMPLE * 1e9)])
    phase = np.concatenate([[0], np.cumsum(rate[:-1] * SAMPLE)])
    done = after(ends[-1])
    cp_en = 1 - hold
    return {"time": t, "vctrl": vctrl, "phase": phase, "opened": opened,
            "clk_en": clk_en * VDD, "gate_closed": gate_closed * VDD, "locked": locked * VDD,
            "hold": hold * VDD, "cp_en": cp_en * VDD, "dvfs_req": req * VDD,
            "dvfs_done": done * VDD, "band_code": band, "ratio_code": ratio,
            "target_code": target, "legs_code": np.where(hold > 0.5, 8, 3)}


def expected_of(steps, first=8):
    return [first] + [new for new, *_ in steps]


STEPS = [(9, False, 18e-6, 0.61, 10), (10, True, 2.1e-6, 0.66, 10),
         (9, True, 2.2e-6, 0.60, 10), (8, False, 18.5e-6, 0.62, 12)]


def judged(record, expected):
    arrays = dvfs.check_record(record)
    return dvfs.walk(arrays, VDD, expected)


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def test_clean_walk_has_no_failure_and_reads_each_step():
    expected = expected_of(STEPS)
    start, steps = judged(walk_record(STEPS), expected)
    assert dvfs.failures(start, steps, expected) == 0
    assert start.relock_us == pytest.approx(18 - 0.1, abs=0.01)
    assert [step.in_band for step in steps] == [False, True, True, False]
    for step, (new, _, relock, landing, band_after) in zip(steps, STEPS):
        assert step.new == new and step.ratio_at_end == new and step.locked_at_end
        assert step.relock_us == pytest.approx(relock * 1e6, abs=0.01)
        assert step.landing == pytest.approx(landing)
        assert step.band_after == band_after
        assert step.passed == pytest.approx(0, abs=1e-9)
    assert steps[0].band_before == 12


def test_output_edges_while_gated_fail_the_step():
    expected = expected_of(STEPS)
    start, steps = judged(walk_record(STEPS, leak=(3, 10e-9)), expected)
    # 10 ns open at N = 8 and a 50 MHz fb is 4 output cycles
    assert steps[3].passed == pytest.approx(4.0, rel=0.02)
    assert steps[3].failed and not any(step.failed for step in steps[:3])
    assert dvfs.failures(start, steps, expected) == 1


def test_step_ending_at_another_ratio_or_unlocked_fails():
    record = walk_record(STEPS)
    t = record["time"]
    end = t[-1] - 4e-6
    record["ratio_code"] = np.where(t > end, 10, record["ratio_code"])
    expected = expected_of(STEPS)
    start, steps = judged(record, expected)
    assert steps[-1].ratio_at_end == 10 and steps[-1].failed
    assert dvfs.failures(start, steps, expected) == 1

    record = walk_record(STEPS)
    record["locked"] = np.where(record["time"] > end, 0.0, record["locked"])
    start, steps = judged(record, expected)
    assert not steps[-1].locked_at_end and steps[-1].failed


def test_steps_never_requested_count_as_failures():
    expected = expected_of(STEPS) + [9, 10]
    start, steps = judged(walk_record(STEPS), expected)
    assert len(steps) == 4
    assert dvfs.failures(start, steps, expected) == 2


def test_requests_out_of_order_fail():
    with pytest.raises(MeasureError):
        judged(walk_record(STEPS), [8, 9, 10, 11, 12])


@pytest.mark.parametrize("bumps", [(0.04, 0.02), (0.02, 0.04)])
def test_peak_overshoot_is_the_worst_in_band_step_up(bumps):
    steps = [(9, True, 2e-6, 0.6, 12), (10, True, 2e-6, 0.6, 12), (9, True, 2e-6, 0.6, 12)]
    expected = expected_of(steps)
    record = walk_record(steps, bump={0: bumps[0], 1: bumps[1]})
    _, judged_steps = judged(record, expected)
    assert judged_steps[0].peak_pct == pytest.approx(100 * bumps[0], abs=0.1)
    assert judged_steps[1].peak_pct == pytest.approx(100 * bumps[1], abs=0.1)
    assert judged_steps[2].peak_pct is None
    assert dvfs.peak_of(judged_steps) == pytest.approx(100 * max(bumps), abs=0.1)


def test_peak_overshoot_below_target_is_zero_and_no_step_up_fails():
    t = np.arange(0, 2e-6, SAMPLE)
    phase = 0.97 * FB * t
    assert dvfs.peak_overshoot_pct(t, phase, 12, 0.1e-6, 1.9e-6) == 0
    assert dvfs.peak_overshoot_pct(t, 1.03 * FB * t, 12, 0.1e-6, 1.9e-6) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        dvfs.peak_of([])


def test_passed_cycles_known_answer_and_order():
    t = np.arange(0, 1e-6, SAMPLE)
    closed = (t < 0.4e-6) | (t >= 0.42e-6)
    opened = np.concatenate([[0], np.cumsum(~closed[:-1] * SAMPLE * 1e9)])
    phase = FB * t
    ratio = np.full(t.size, 16)
    # 20 ns open at 800 MHz
    assert dvfs.passed_between(t, opened, phase, ratio, 0.3e-6, 0.6e-6) == pytest.approx(16)
    assert dvfs.passed_between(t, opened, phase, ratio, 0.5e-6, 0.6e-6) == pytest.approx(0)
    with pytest.raises(MeasureError):
        dvfs.passed_between(t, opened, phase, ratio, 0.6e-6, 0.3e-6)


def test_leg_codes_are_read_only_with_the_pump_on():
    arrays = dvfs.check_record(walk_record(STEPS))
    # code 8 stands while hold is high and the pump is off
    assert dvfs.driven_codes(arrays, VDD) == [3]
    arrays["legs_code"][arrays["time"] > 19.5e-6] = 5
    assert dvfs.driven_codes(arrays, VDD) == [3, 5]


# ------------------------------------------------------------------------------
# Figures of a whole walk
# ------------------------------------------------------------------------------

def whole_walk():
    """The 16 steps of the sequencer, the first and last across bands."""
    ratios = behaviour.sequence_ratios()
    return [(new, 0 < k < len(ratios) - 1, 2.1e-6 if 0 < k < len(ratios) - 1 else 18e-6,
             0.6, 12 if 0 < k < len(ratios) - 1 else 8) for k, new in enumerate(ratios)]


class WalkFit:
    vdd, vmid, codes = VDD, VDD / 2, [3, 8]


def test_figures_of_a_whole_walk():
    arrays = dvfs.check_record(walk_record(whole_walk(), bump={3: 0.03}))
    result = dvfs.figures(arrays, WalkFit, lambda text: None)
    assert (result.failures, result.in_band, result.across) == (0, 14, 2)
    # step 3 is 11 -> 12, an in-band step up
    assert result.overshoot_pct == pytest.approx(3.0, abs=0.1)


def test_figures_without_an_in_band_step_up_give_no_overshoot():
    steps = [(new, False, 18e-6, 0.6, 12) for new in behaviour.sequence_ratios()]
    arrays = dvfs.check_record(walk_record(steps))
    result = dvfs.figures(arrays, WalkFit, lambda text: None)
    assert result.overshoot_pct is None
    assert (result.failures, result.in_band, result.across) == (0, 0, 16)


def test_figures_refuse_a_code_the_fit_lacks():
    arrays = dvfs.check_record(walk_record(whole_walk()))

    class Fewer(WalkFit):
        codes = [8]

    with pytest.raises(MeasureError, match="leg codes \\[3\\]"):
        dvfs.figures(arrays, Fewer, lambda text: None)


# ------------------------------------------------------------------------------
# Garbled records
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("garble", ["missing", "short", "nan", "backwards", "single"])
def test_garbled_record_fails(garble):
    record = walk_record(STEPS)
    if garble == "missing":
        del record["opened"]
    elif garble == "short":
        record["vctrl"] = record["vctrl"][:-1]
    elif garble == "nan":
        record["phase"][100] = np.nan
    elif garble == "backwards":
        record["time"][50], record["time"][51] = record["time"][51], record["time"][50]
    else:
        record = {name: values[:1] for name, values in record.items()}
    with pytest.raises(MeasureError):
        dvfs.check_record(record)


# ------------------------------------------------------------------------------
# Sequencer and deck
# ------------------------------------------------------------------------------

def test_sequence_goes_up_to_16_and_back():
    assert behaviour.sequence_ratios() == list(range(9, 17)) + list(range(15, 7, -1))


def test_plan_and_stop_of_the_case_fit():
    fit = fitting.Fit.load(CASES / "fit_tt.json")
    plan = behaviour.sequence_plan(fit)
    assert [(old, new) for old, new, _ in plan][:2] == [(8, 9), (9, 10)]
    assert len(plan) == 16 and not all(in_band for *_, in_band in plan)
    across = sum(not in_band for *_, in_band in plan)
    expected = (behaviour.FIRST_EDGE + behaviour.COLD_ALLOWANCE
                + across * behaviour.SEARCH_ALLOWANCE
                + (16 - across) * behaviour.IN_BAND_ALLOWANCE + behaviour.SEARCH_ALLOWANCE)
    assert behaviour.sequence_stop(plan) == pytest.approx(expected)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_sequencer_waits_for_held_lock(tmp_path):
    image = tmp_path / "tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    str(ROOT / "bench" / "dvfs" / "tb_dvfs_sequencer.sv"),
                    str(behaviour.SEQUENCER)], check=True)
    out = subprocess.run(["vvp", str(image)], capture_output=True, text=True, check=True).stdout
    found = [(float(time), int(n)) for time, n in
             re.findall(r"request \d+ at (\d+) ns: N = (\d+)", out)]
    assert [n for _, n in found] == behaviour.sequence_ratios()
    assert "done 1 after 16 requests" in out
    gaps = np.diff([time for time, _ in found])
    # the dropped lock after the fourth request restarts the 25 held cycles
    assert gaps[3] - gaps[2] == pytest.approx(15 * 20)
    assert np.all(np.delete(gaps, 3) == gaps[0])


def test_deck_runs_the_sequencer_in_the_controller_image(tmp_path):
    fit = fitting.Fit.load(CASES / "fit_tt.json")
    deck = behaviour.sequence_deck(None, fit, tmp_path)
    assert (tmp_path / "rtl" / "dvfs_cosim").exists()
    assert 'sim_args=["' + str(tmp_path / "rtl" / "dvfs_cosim") + '"]' in deck
    out = [line for line in deck.splitlines() if line.startswith("actrl_out ")][0]
    assert out.rstrip().endswith("dvfs_req dvfs_done] ctrl_dac")
    assert "stop when v(dvfs_done) > 0.6" in deck
    assert ".ic v(opened)=0" in deck
    assert re.search(r"^tran 5e-09 ", deck, re.M)
    assert "wrdata dvfs.dat" in deck and "wrdata loop.dat" not in deck


def test_deck_refuses_a_fit_without_a_chosen_band(tmp_path):
    fit = fitting.Fit.load(CASES / "fit_tt.json")
    chosen = fitting.choose_band(fit, 12)
    rows = [list(row) for row in fit.band_freq]
    rows[chosen] = [fitting.vmid_frequency(fit, chosen)] * len(rows[chosen])
    fewer = fitting.Fit(**{**fit.__dict__, "band_freq": rows,
                           "bands": [b for b in range(16) if b != chosen]})
    with pytest.raises(fitting.FitError):
        behaviour.sequence_deck(None, fewer, tmp_path)
