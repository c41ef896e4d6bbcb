# ==============================================================================
# test_bandwidth.py : driven cases, loop sweep and bench bandwidth
# ==============================================================================

import importlib.util
import json
import math
import pathlib

import pytest

from sweep import leg_table
from tabby import equations
from tabby import fit as fitting
from tabby.fit import FitError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("bandwidth_bench", ROOT / "bench" / "bandwidth.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

POINTS = [0.35, 0.45, 0.6, 0.75, 0.85]
KAPPA  = 0.4

# With kappa 0.4 /V on every band, Kvco / N is 0.4 x 50 MHz at every ratio, so at
# 10 uA, R1 = 20 kOhm and C1 = 20 pF every case is the loop K (1 + s tau) / s^2 with
# K = 1e13 /s^2 and tau = 400 ns. C2 of 1 aF and no sampling delay leave that loop.
#   -3 dB:  w = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)), 988.70 kHz
#   margin: atan(wc tau) at |G| = 1, 61.274 degrees
# Four times the current gives K = 4e13, wn = 6.3246e6 rad/s, zeta = 1.2649:
#   -3 dB 2937.68 kHz, crossover 2576.66 kHz, margin 81.222 degrees
# A 20 ns reference takes wc x 10 ns off the margin, 2.613 degrees at 725.97 kHz.
UNIT_BW_HZ   = 988.70e3
UNIT_PM_DEG  = 61.274
STRONG_BW_HZ = 2937.68e3
STRONG_PM_DEG = 81.222


def table(kappa=KAPPA):
    """Bands from 850 down to 380 MHz at vmid, each exactly exponential in vctrl."""
    rows = []
    for band in range(16):
        centre = 850e6 * (380 / 850) ** (band / 15)
        rows.append([centre * math.exp(kappa * (v - 0.6)) for v in POINTS])
    return rows


def currents(amps=10e-6, strong=None, factor=4.0):
    """A flat current table at every code, one code made factor times stronger."""
    points = fitting.pump_points(1.2, 0.6)
    rows = [[0.0] * len(points)]
    for code in fitting.CODES:
        value = amps * (factor if code == strong else 1.0)
        rows.append([value] * len(points))
    return points, rows


def loop_fit(**changes):
    points, rows = currents()
    values = dict(corner="tt", vdd=1.2, vmid=0.6, vctrl_points=POINTS, band_freq=table(),
                  bands=list(range(16)), pump_points=points, pump_up_table=rows,
                  pump_dn_table=[list(row) for row in rows], r1=20e3, c1=20e-12, c2=1e-18)
    values.update(changes)
    return fitting.LoopFit(**values)


@pytest.fixture
def no_delay(monkeypatch):
    monkeypatch.setattr(fitting, "TREF", 0.0)


# ------------------------------------------------------------------------------
# Count pairs and driven cases
# ------------------------------------------------------------------------------

def test_count_pairs_of_a_wide_and_a_narrow_span():
    wide = equations.count_pairs(5, 7)
    assert len(wide) == 8
    assert (6, 6, (1, -1)) not in wide
    assert (4, 8, (-1, 1)) in wide and (6, 7, (1, 0)) in wide
    narrow = equations.count_pairs(5, 6)
    assert len(narrow) == 6
    assert all(high > low for low, high, _ in narrow)
    assert (4, 5, (-1, -1)) in narrow and (6, 5, (1, -1)) not in narrow


def test_driven_cases_hold_each_shift_and_each_in_band_ratio():
    fit = loop_fit()
    cases = equations.driven_cases(fit)
    band = 3
    assert band in fitting.candidate_bands(fit, 14)
    low, high = fitting.tap_counts(fit, band, 14)
    mine = [c for c in cases if c["calibrated"] == 14 and c["band"] == band]
    assert {c["shift"] for c in mine} == {s for _, _, s in equations.count_pairs(low, high)}
    for case in mine:
        count_low, count_high = case["counts"]
        assert (count_low - low, count_high - high) == case["shift"]
        assert case["n"] == 14 or leg_table.in_band(count_low, count_high, 14, case["n"])
        assert case["code"] == leg_table.leg_code(band, count_low, count_high, 14, case["n"])
    # the nominal counts take 15 in band from 14 (fit tests), and a span read one
    # edge narrower on each side no longer does
    assert any(c["n"] == 15 and c["shift"] == (0, 0) for c in mine)
    assert not any(c["n"] == 15 and c["shift"] == (1, -1) for c in mine)
    assert {c["calibrated"] for c in cases} == set(fitting.RATIOS)


def test_driven_codes_cover_the_misread_codes():
    fit = loop_fit()
    codes = {c["code"] for c in equations.driven_cases(fit)}
    assert set(fitting.misread_codes(fit)) <= codes


# ------------------------------------------------------------------------------
# Operating points and the sweep
# ------------------------------------------------------------------------------

def test_driven_point_reads_the_table_at_the_lock_point():
    points, up = currents()
    down = [list(row) for row in up]
    # UP falls and DN rises across the table, 7 and 11 uA at vmid for code 9
    up[9] = [12e-6 - 5e-6 * v / 0.6 for v in points]
    down[9] = [8e-6 + 3e-6 * v / 0.6 for v in points]
    fit = loop_fit(pump_up_table=up, pump_dn_table=down)
    band, n = 3, 14
    vctrl = fitting.lock_point(fit, band, n * 50e6)
    loop, case = equations.driven_point(fit, dict(n=n, calibrated=n, band=band, code=9,
                                                  shift=(0, 0), counts=(62, 70)))
    expected = (12e-6 - 5e-6 * vctrl / 0.6 + 8e-6 + 3e-6 * vctrl / 0.6) / 2
    assert case["vctrl"] == pytest.approx(vctrl)
    assert case["icp"] == pytest.approx(expected, rel=1e-9)
    assert case["kvco_hz_per_v"] == pytest.approx(KAPPA * n * 50e6, rel=1e-6)
    assert loop == (case["icp"], 20e3, 20e-12, 1e-18, case["kvco_hz_per_v"], n, fitting.TREF)


def test_every_case_of_a_flat_loop_has_the_hand_bandwidth(no_delay):
    result = equations.sweep_driven(loop_fit())
    assert result["bw_min_mhz"] * 1e6 == pytest.approx(UNIT_BW_HZ, rel=1e-4)
    assert result["bw_max_mhz"] * 1e6 == pytest.approx(UNIT_BW_HZ, rel=1e-4)
    assert result["pm_min_deg"] == pytest.approx(UNIT_PM_DEG, abs=0.01)
    assert len(result["cases"]) >= result["points"] > 9


def test_sampling_delay_takes_the_hand_phase_off_the_margin():
    result = equations.sweep_driven(loop_fit())
    assert result["pm_min_deg"] == pytest.approx(UNIT_PM_DEG - 2.613, abs=0.01)


@pytest.mark.parametrize("which", ["lowest", "highest"])
def test_strong_code_is_the_widest_whichever_comes_first(no_delay, which):
    codes = sorted({c["code"] for c in equations.driven_cases(loop_fit())})
    strong = codes[0] if which == "lowest" else codes[-1]
    points, rows = currents(strong=strong)
    result = equations.sweep_driven(loop_fit(pump_up_table=rows, pump_dn_table=rows))
    assert result["bw_max_case"]["code"] == strong
    assert result["bw_max_mhz"] * 1e6 == pytest.approx(STRONG_BW_HZ, rel=1e-4)
    assert result["bw_min_case"]["code"] != strong
    assert result["bw_min_mhz"] * 1e6 == pytest.approx(UNIT_BW_HZ, rel=1e-4)
    # the stronger loop has the larger margin, so the least stays at the unit loop
    assert result["pm_min_case"]["code"] != strong
    assert result["pm_min_deg"] == pytest.approx(UNIT_PM_DEG, abs=0.01)


@pytest.mark.parametrize("which", ["lowest", "highest"])
def test_weak_code_is_the_narrowest_and_least_margin(no_delay, which):
    codes = sorted({c["code"] for c in equations.driven_cases(loop_fit())})
    weak = codes[0] if which == "lowest" else codes[-1]
    points, rows = currents(amps=40e-6, strong=weak, factor=0.25)
    result = equations.sweep_driven(loop_fit(pump_up_table=rows, pump_dn_table=rows))
    assert result["bw_min_case"]["code"] == weak
    assert result["bw_min_mhz"] * 1e6 == pytest.approx(UNIT_BW_HZ, rel=1e-4)
    assert result["pm_min_case"]["code"] == weak
    assert result["pm_min_deg"] == pytest.approx(UNIT_PM_DEG, abs=0.01)
    assert result["bw_max_mhz"] * 1e6 == pytest.approx(STRONG_BW_HZ, rel=1e-4)


def test_describe_names_the_case():
    result = equations.sweep_driven(loop_fit())
    line = equations.describe(result["bw_min_case"])
    case = result["bw_min_case"]
    assert f"N = {case['n']}, calibrated at {case['calibrated']}, band {case['band']}" in line
    assert f"code {case['code']}" in line and f"vctrl {case['vctrl']:.4f} V" in line


# ------------------------------------------------------------------------------
# Cases the loop cannot take
# ------------------------------------------------------------------------------

def test_code_outside_the_pump_fails_and_is_logged(monkeypatch):
    monkeypatch.setattr(leg_table, "leg_code", lambda *args, **kwargs: 0)
    said = []
    with pytest.raises(equations.LoopError, match="outside 1 to 15"):
        equations.sweep_driven(loop_fit(), log=said.append)
    assert said and all("code 0" in line for line in said)


def test_lock_point_outside_the_window_fails(monkeypatch):
    far = dict(n=16, calibrated=16, band=15, code=7, shift=(0, 0), counts=(40, 45))
    monkeypatch.setattr(equations, "driven_cases", lambda fit, ratios: [far])
    said = []
    with pytest.raises(equations.LoopError, match="1 of 1"):
        equations.sweep_driven(loop_fit(), log=said.append)
    assert "band 15 does not reach 800.0 MHz" in said[0]


def test_code_with_no_current_fails():
    points, rows = currents()
    cases = equations.driven_cases(loop_fit())
    rows[cases[0]["code"]] = [0.0] * len(points)
    with pytest.raises(equations.LoopError, match="no pump current"):
        equations.sweep_driven(loop_fit(pump_dn_table=rows))


def test_no_driven_case_fails(monkeypatch):
    monkeypatch.setattr(equations, "driven_cases", lambda fit, ratios: [])
    with pytest.raises(equations.LoopError):
        equations.sweep_driven(loop_fit())


# ------------------------------------------------------------------------------
# Loop fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [
    dict(band_freq=table()[:15]),
    dict(band_freq=[row[::-1] for row in table()]),
    dict(pump_up_table=currents()[1][:15]),
    dict(pump_dn_table=[[1e-6] * 11] + currents()[1][1:]),
    dict(pump_points=[0.4, 0.5, 0.6]),
    dict(pump_up_table=[[float("nan")] * 11] * 16),
    dict(r1=0.0),
    dict(c2=True),
    dict(bands=[]),
    dict(vmid=1.3),
])
def test_garbled_loop_fit_raises(changes):
    with pytest.raises(FitError):
        loop_fit(**changes)


def test_pump_current_outside_the_codes_or_table_raises():
    fit = loop_fit()
    assert fit.pump_current(7, 0.6) == pytest.approx(10e-6)
    for code in (0, 16, True):
        with pytest.raises(FitError):
            fit.pump_current(code, 0.6)
    with pytest.raises(FitError):
        fit.pump_current(7, 1.2)


def test_loop_fit_round_trip_and_garbled_file(tmp_path):
    path = tmp_path / "loop_fit.json"
    loop_fit().save(path)
    assert fitting.LoopFit.load(path).pump_up_table == loop_fit().pump_up_table
    data = json.loads(path.read_text())
    del data["r1"]
    path.write_text(json.dumps(data))
    with pytest.raises(FitError):
        fitting.LoopFit.load(path)
    path.write_text('{"corner": "tt"')
    with pytest.raises(FitError):
        fitting.LoopFit.load(path)
    with pytest.raises(FitError):
        fitting.LoopFit.load(tmp_path / "missing.json")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

class StandInSetup:
    def __init__(self, workdir):
        self.workdir = workdir


def test_bench_prints_the_figures_of_the_fit(monkeypatch, tmp_path, capsys, no_delay):
    monkeypatch.setattr(fitting, "measure_loop",
                        lambda setup, log, ratios: loop_fit(filter_c2=0.3e-12))
    said = []
    bench.run_bench(StandInSetup(tmp_path), said.append)
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["bw_min_mhz"]) == pytest.approx(UNIT_BW_HZ / 1e6, rel=1e-3)
    assert float(figures["bw_max_mhz"]) == pytest.approx(UNIT_BW_HZ / 1e6, rel=1e-3)
    assert float(figures["pm_min_deg"]) == pytest.approx(UNIT_PM_DEG, abs=0.01)
    assert int(figures["cases"]) > 9
    assert any(line.startswith("bw max case: N = ") for line in said)
    assert (tmp_path / "loop_fit.json").exists()
    assert float(figures["node_c2_pf"]) == pytest.approx(0, abs=1e-4)
    assert float(figures["filter_c2_pf"]) == pytest.approx(0.3, rel=1e-3)


def test_bench_fails_without_the_filters_own_c2(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(fitting, "measure_loop", lambda setup, log, ratios: loop_fit())
    with pytest.raises(FitError):
        bench.run_bench(StandInSetup(tmp_path), lambda text: None)
    assert "bw_min_mhz" not in capsys.readouterr().out


def test_bench_prints_no_figure_when_a_case_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(fitting, "measure_loop",
                        lambda setup, log, ratios: loop_fit(filter_c2=0.3e-12))
    monkeypatch.setattr(leg_table, "leg_code", lambda *args, **kwargs: 16)
    with pytest.raises(equations.LoopError):
        bench.run_bench(StandInSetup(tmp_path), lambda text: None)
    assert "bw_min_mhz" not in capsys.readouterr().out


def test_bench_fails_when_the_fit_fails(monkeypatch, tmp_path, capsys):
    def broken(setup, log, ratios):
        raise FitError("pump_dc.dat was not written")
    monkeypatch.setattr(fitting, "measure_loop", broken)
    with pytest.raises(FitError):
        bench.run_bench(StandInSetup(tmp_path), lambda text: None)
    assert "=" not in capsys.readouterr().out
