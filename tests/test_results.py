# ==============================================================================
# test_results.py : datasheet results table
# ==============================================================================

import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)

HEADER = "row,where,value,unit,netlist\n"
LOW = {"name": "range_low", "figure": "vco.f_low_mhz", "max": 400, "unit": "MHz"}
HIGH = {"name": "range_high", "figure": "vco.f_high_mhz", "min": 800, "unit": "MHz"}


def write_run(folder, text, items=()):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(HEADER + text)
    report = {"checks": {"spec": {"items": list(items)}}}
    (folder / "report.json").write_text(json.dumps(report))
    return spec / "values.csv"


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_margin_of_a_max_and_a_min_row(tmp_path):
    path = write_run(tmp_path, "range_low,tt,280,MHz,schematic\nrange_low,ff,320,MHz,schematic\n"
                               "range_high,tt,1196,MHz,schematic\nrange_high,ss,888,MHz,schematic\n")
    values = results.read_values([path])
    rows = results.table_rows([LOW, HIGH], values, results.read_verdicts([path]))
    assert rows[0][2:5] == ["280", "", "320"]
    assert rows[0][5] == "80 at ff"
    assert rows[1][5] == "88 at ss"


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_in_both_orders(order):
    entries = [("tt", float(order[0]) * 100, "schematic"), ("ss", float(order[1]) * 100, "schematic")]
    assert results.worst(LOW, entries)[1] == 200
    assert results.worst(HIGH, entries)[1] == 100


def test_missed_row_reads_as_missed(tmp_path):
    path = write_run(tmp_path, "range_low,ss,450,MHz,schematic\n")
    rows = results.table_rows([LOW], results.read_values([path]), {})
    assert rows[0][5] == "missed by 50 at ss"


def test_samples_are_counted(tmp_path):
    row = {"name": "pump_mismatch", "figure": "cp.mismatch_pct", "max": 2, "unit": "%"}
    path = write_run(tmp_path, "pump_mismatch,tt sample 1,1.5,%,schematic\n"
                               "pump_mismatch,tt sample 2,3.5,%,schematic\n")
    rows = results.table_rows([row], results.read_values([path]), {})
    assert rows[0][2] == "1.5 to 3.5 (2 samples)"
    assert rows[0][5] == "missed by 1.5 at tt sample 2"


def test_pending_row_without_values(tmp_path):
    items = [{"name": "range_low", "status": "fail", "pending": "not built"}]
    path = write_run(tmp_path, "", items)
    rows = results.table_rows([LOW], results.read_values([path]), results.read_verdicts([path]))
    assert rows[0][5] == "pending, see the pending list"


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_missing_values_file_raises(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values([tmp_path / "values.csv"])


@pytest.mark.parametrize("text", ["range_low,tt,fast,MHz,schematic\n", "range_low,tt,280\n"])
def test_garbled_values_raise(tmp_path, text):
    path = write_run(tmp_path, text)
    with pytest.raises(results.ResultsError):
        results.read_values([path])


def test_wrong_header_raises(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nrange_low,280\n")
    with pytest.raises(results.ResultsError):
        results.read_values([path])


def test_missing_report_raises(tmp_path):
    path = write_run(tmp_path, "")
    (tmp_path / "report.json").unlink()
    with pytest.raises(results.ResultsError):
        results.read_verdicts([path])


def test_readme_block_is_replaced():
    text = "head\n<!-- results: begin -->\nold\n<!-- results: end -->\ntail\n"
    out = results.replace_block(text, "new\n")
    assert out == "head\n<!-- results: begin -->\nnew\n<!-- results: end -->\ntail\n"


@pytest.mark.parametrize("text", ["no markers\n",
                                  "<!-- results: end -->\n<!-- results: begin -->\n"])
def test_readme_without_markers_raises(text):
    with pytest.raises(results.ResultsError):
        results.replace_block(text, "new\n")


def test_drawn_block_is_named_in_the_source(tmp_path):
    path = write_run(tmp_path, "range_low,tt,280,MHz,schematic\n")
    rows = results.table_rows([LOW], results.read_values([path]), {}, {"vco": ["charge_pump"]})
    assert rows[0][6] == "bench vco (schematic, charge_pump extracted)"


def test_drawn_cells_of_each_bench(tmp_path):
    config = tmp_path / "a.toml"
    config.write_text('[[cell]]\nname = "pump"\nlayout = "x.gds"\n'
                      '[[bench]]\nname = "cp"\ncell = ["pump", "pfd"]\n'
                      '[[bench]]\nname = "vco"\ncell = "ring"\n')
    assert results.read_drawn([config]) == {"cp": ["pump"], "vco": []}


@pytest.mark.parametrize("order", [(-70.0, 50.0), (50.0, -70.0)])
def test_signed_figure_is_judged_by_its_size(order):
    row = {"name": "static_phase_error", "figure": "loop.x", "max": 120, "unit": "ps"}
    entries = [("tt", order[0], "schematic"), ("ss", order[1], "schematic")]
    assert results.worst(row, entries)[1] == -70.0
    assert results.margin(row, -70.0) == 50.0


@pytest.mark.parametrize("figure, text", [
    ("bandwidth.bw_min_mhz", "bench bandwidth, linear loop fitted to the blocks (schematic)"),
    ("model.dvfs_failures", "bench model, model fitted to the blocks (schematic)"),
    ("drift.drift_ppm_per_us", "bench drift (schematic)"),
])
def test_source_names_each_bench(figure, text):
    row = {"name": "x", "figure": figure, "max": 1}
    assert results.source(row, [("tt", 0.5, "schematic")]) == text


@pytest.mark.parametrize("name, text", [
    ("lock_corners", "bench loop, step run from a 2 ns phase step, ring and dividers as the model"),
    ("static_phase_error",
     "bench loop, runs from lock at the lock points, ring and dividers as the model"),
])
def test_settling_rows_name_the_start_and_the_model(name, text):
    row = {"name": name, "figure": "loop.x", "max": 1}
    assert results.source(row, [("tt", 0.5, "schematic")]) == text + " (schematic)"
