# ==============================================================================
# test_logic.py : logic bench parsing and the leg rule against the RTL
# ==============================================================================

import importlib.util
import pathlib
import subprocess

import pytest

from sweep import leg_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench/logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

PASSED = """case cold_n8 scenario cold
figure lock_us = 10.34
check cold_locked pass locked 1
check cold_band pass band 12
result cold_n8 pass failures 0
"""

MISSED = """case cold_n8 scenario cold
check cold_locked FAIL locked 0
check cold_band pass band 12
check counts_read FAIL 2 of 5 reads off
result cold_n8 FAIL failures 2
"""


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def test_passed_case_is_read_with_its_figure():
    case = logic.parse_case(PASSED)
    assert case["passed"] and case["name"] == "cold_n8"
    assert case["figures"] == {"lock_us": pytest.approx(10.34)}
    assert [name for name, _, _ in case["checks"]] == ["cold_locked", "cold_band"]


def test_missed_checks_are_listed():
    case = logic.parse_case(MISSED)
    assert not case["passed"]
    assert case["failed"] == ["cold_locked", "counts_read"]


def test_summary_counts_a_missed_case_in_either_order():
    good, bad = logic.parse_case(PASSED), logic.parse_case(MISSED)
    assert logic.summary([("a", [good]), ("b", [bad])]) == (1, 2)
    assert logic.summary([("b", [bad]), ("a", [good])]) == (1, 2)
    assert logic.summary([("a", [good, bad]), ("c", [good])]) == (1, 2)
    assert logic.summary([("a", [good]), ("c", [good])]) == (0, 2)


@pytest.mark.parametrize("text", [
    "",
    PASSED.replace("result cold_n8 pass failures 0\n", ""),
    PASSED + "result cold_n8 pass failures 0\n",
    PASSED.replace("check cold_band pass", "check cold_band maybe"),
    MISSED.replace("failures 2", "failures 1"),
    MISSED.replace("result cold_n8 FAIL", "result cold_n8 pass"),
    "result cold_n8 pass failures 0\n",
])
def test_garbled_or_missing_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_case(text)


def test_reset_counts_are_read_and_must_be_there():
    assert logic.parse_reset("reset_value_errors = 1\nreset_unknowns = 3\n") == (3, 1)
    with pytest.raises(logic.BenchError):
        logic.parse_reset("reset_value_errors = 0\n")
    with pytest.raises(logic.BenchError):
        logic.parse_reset("reset_unknowns = 0\nreset_unknowns = 0\nreset_value_errors = 0\n")


def test_no_case_fails():
    with pytest.raises(logic.BenchError):
        logic.summary([])


# ------------------------------------------------------------------------------
# Oscillator output and table values
# ------------------------------------------------------------------------------

BANDS = [800.0 - 30.0 * b for b in range(16)]


def vco_text(kappa_line=True):
    lines = [f"band_{b}_vmid_mhz = {f:.2f}" for b, f in enumerate(BANDS)]
    lines += ["kappa_min_per_v = 0.200", "kappa_max_per_v = 0.400"]
    if kappa_line:
        lines.insert(0, "kappa over the lock window (1/V): "
                     + " ".join(["0.550"] * 15 + ["0.275"]))
    return "\n".join(lines)


def test_band_kappa_is_taken_when_printed():
    frequency, kappa, how = leg_table.read_vco(vco_text())
    assert frequency[0] == 800.0 and frequency[15] == 350.0
    assert kappa[0] == 0.55 and kappa[15] == 0.275
    assert "each band" in how
    # at the nominal kappa a band takes the nominal seven legs, at half of it twice that
    assert leg_table.KAPPA_NOMINAL == 0.55 and leg_table.LEGS_NOMINAL == 7
    base, recip, half = leg_table.table_values(frequency, kappa)
    assert base[0] == 7 and base[15] == 14
    assert recip[0] == 64 and recip[15] == 146
    # 64 x (1 - exp(-0.15 x kappa)) counts: 5.07 and 2.59
    assert half[0] == 5 and half[15] == 3


def test_mean_kappa_when_no_band_kappa():
    _, kappa, how = leg_table.read_vco(vco_text(kappa_line=False))
    assert kappa == [pytest.approx(0.3)] * 16 and "mean" in how


@pytest.mark.parametrize("text", [
    vco_text().replace("band_7_vmid_mhz", "band_7_vmax_mhz"),
    vco_text().replace("band_3_vmid_mhz = 710.00", "band_3_vmid_mhz = 900.00"),
    vco_text().replace("0.275", "0.2x5"),
    vco_text(kappa_line=False).replace("kappa_max_per_v", "kappa_top"),
    vco_text().replace("band_2_vmid_mhz = 740.00", "band_2_vmid_mhz = fast"),
])
def test_bad_vco_output_fails(text):
    with pytest.raises(leg_table.LegTableError):
        leg_table.read_vco(text)


def test_scaled_code_rounds_and_clamps():
    assert leg_table.scaled_code(9, 16, 110) == 15
    assert leg_table.scaled_code(7, 8, 128) == 7
    assert leg_table.scaled_code(9, 9, 110) == 9
    assert leg_table.scaled_code(15, 16, 255) == 15
    assert leg_table.scaled_code(1, 8, 60) == 1


@pytest.mark.parametrize("band, n", [(16, 8), (-1, 8), (3, 7), (3, 17)])
def test_leg_code_refuses_out_of_range(band, n):
    with pytest.raises(leg_table.LegTableError):
        leg_table.leg_code(band, n)


# ------------------------------------------------------------------------------
# Leg rule against the RTL in Icarus
# ------------------------------------------------------------------------------

PAIRS = [(0, 16), (0, 15), (3, 13), (7, 10), (8, 9), (8, 16), (12, 8), (15, 8), (15, 9)]


def test_leg_code_matches_rtl(tmp_path):
    lines = ["`timescale 1ns / 1ps", "module tb_legs;",
             "  logic clk = 1'b0, rst_n;", "  logic [3:0] band, legs, half_width;",
             "  logic [4:0] ratio;",
             "  leg_table table_legs (.clk, .rst_n, .cfg_we(1'b0), .cfg_addr(4'd0),",
             "                        .cfg_data(4'd0), .band, .ratio, .legs, .half_width);",
             "  initial begin", "    rst_n = 1'b0;", "    #1;"]
    for band, n in PAIRS:
        lines += [f"    band = 4'd{band}; ratio = 5'd{n}; #1;",
                  f'    $display("legs %0d %0d %0d %0d", band, ratio, legs, half_width);']
    lines += ["    $finish;", "  end", "endmodule", ""]
    (tmp_path / "tb_legs.sv").write_text("\n".join(lines))
    image = tmp_path / "tb_legs.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image),
                    str(ROOT / "rtl/leg_table.sv"), str(tmp_path / "tb_legs.sv")],
                   check=True)
    out = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         check=True).stdout
    rows = [line.split()[1:] for line in out.splitlines() if line.startswith("legs ")]
    assert len(rows) == len(PAIRS)
    for (band, n), row in zip(PAIRS, rows):
        assert [int(x) for x in row] == [band, n, leg_table.leg_code(band, n),
                                         leg_table.half_width(band)]
