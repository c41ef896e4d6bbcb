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
                     + " ".join(["0.850"] * 15 + ["0.425"]))
    return "\n".join(lines)


def test_band_kappa_is_taken_when_printed():
    frequency, kappa, how = leg_table.read_vco(vco_text())
    assert frequency[0] == 800.0 and frequency[15] == 350.0
    assert kappa[0] == 0.85 and kappa[15] == 0.425
    assert "each band" in how


def test_typical_table_values():
    frequency, kappa, _ = leg_table.read_vco(vco_text())
    base, recip_reset, rows = leg_table.table_values(frequency, kappa)
    assert base == [8] * 16
    # band 0 at N = 16: 800 MHz x exp(-/+0.1275) counts 56.4 and 72.7, reciprocal
    # 26624 / 272 = 98, code 3.06; band 15 at N = 8 at half the kappa counts 52.5 and
    # 59.7, reciprocal 475, code 7.4
    assert rows[0] == (16, 56, 73, 98, 3)
    assert rows[15] == (8, 53, 60, 475, 7)
    assert recip_reset == 98


def test_mean_kappa_when_no_band_kappa():
    _, kappa, how = leg_table.read_vco(vco_text(kappa_line=False))
    assert kappa == [pytest.approx(0.3)] * 16 and "mean" in how


@pytest.mark.parametrize("text", [
    vco_text().replace("band_7_vmid_mhz", "band_7_vmax_mhz"),
    vco_text().replace("band_3_vmid_mhz = 710.00", "band_3_vmid_mhz = 900.00"),
    vco_text().replace("0.425", "0.4x5"),
    vco_text(kappa_line=False).replace("kappa_max_per_v", "kappa_top"),
    vco_text().replace("band_2_vmid_mhz = 740.00", "band_2_vmid_mhz = fast"),
])
def test_bad_vco_output_fails(text):
    with pytest.raises(leg_table.LegTableError):
        leg_table.read_vco(text)


def test_committed_include_puts_band_3_at_n16_on_code_3():
    # typical band 3 at N = 16 counts 58 and 74 at the taps
    assert leg_table.leg_code(3, 58, 74, 16, 16) == 3


# ------------------------------------------------------------------------------
# Span rule
# ------------------------------------------------------------------------------

def test_window_count_rounds_to_the_nearest_edge():
    assert leg_table.window_count(800e6, 16) == 64
    assert leg_table.window_count(807e6, 16) == 65      # 64.56
    assert leg_table.window_count(805e6, 16) == 64      # 64.40
    assert leg_table.window_count(800e6, 8) == 128


def test_code_rounds_and_clamps():
    assert leg_table.code_of(8, 16, 156) == 5            # 4.875
    assert leg_table.code_of(8, 8, 294) == 5             # 4.59
    assert leg_table.code_of(8, 8, 4095) == 15
    assert leg_table.code_of(1, 8, 40) == 1


def test_leg_code_halves_with_twice_the_span():
    # spans of 16 and 8 counts at N = 16: reciprocals 104 and 208, codes 3.25 and 6.5
    assert leg_table.leg_code(3, 58, 74, 16, 16) == 3
    assert leg_table.leg_code(3, 62, 70, 16, 16) == 7
    # the same span taken at N = 15 and used at 16 scales by 16/15
    assert leg_table.span_recip(58, 74, 15) == 111
    assert leg_table.leg_code(3, 58, 74, 15, 16) == 3


def test_in_band_needs_one_count_either_side():
    # products 928 and 1184 at N = 16, so 64 x N' must lie in 944 to 1168
    assert leg_table.in_band(58, 74, 16, 15)              # 960
    assert leg_table.in_band(58, 74, 16, 16)              # 1024
    assert not leg_table.in_band(58, 74, 16, 14)          # 896
    assert leg_table.in_band(60, 76, 16, 15) is False     # 976 > 960
    # the high side, both orders of the request
    assert leg_table.in_band(47, 64, 16, 15)              # 960 + 16 <= 1024
    assert not leg_table.in_band(47, 64, 16, 16)          # 1040 > 1024
    assert leg_table.in_band(47, 61, 16, 15)              # 976 <= 976
    assert not leg_table.in_band(47, 60, 16, 15)          # 976 > 960
    assert leg_table.reachable(58, 74) and not leg_table.reachable(65, 80)


def test_reachable_clears_each_tap_by_one_count():
    assert leg_table.reachable(63, 65)
    assert not leg_table.reachable(64, 80) and not leg_table.reachable(50, 64)
    assert not leg_table.reachable(70, 90) and not leg_table.reachable(40, 60)
    # the calibration ratio is in band exactly when its target is reachable
    for low, high in [(63, 65), (64, 80), (50, 64), (58, 74), (62, 63)]:
        for n in (8, 12, 16):
            assert leg_table.reachable(low, high) == leg_table.in_band(low, high, n, n)


@pytest.mark.parametrize("call", [
    lambda: leg_table.leg_code(3, 74, 58, 16, 16),        # a span that falls
    lambda: leg_table.leg_code(3, 60, 60, 16, 16),
    lambda: leg_table.leg_code(16, 58, 74, 16, 16),
    lambda: leg_table.leg_code(3, 58, 256, 16, 16),
    lambda: leg_table.leg_code(3, 58, 74, 7, 16),
    lambda: leg_table.leg_code(3, 58, 74, 16, 17),
    lambda: leg_table.in_band(58.0, 74, 16, 15),
    lambda: leg_table.window_count(float("nan"), 16),
])
def test_garbled_span_input_fails(call):
    with pytest.raises(leg_table.LegTableError):
        call()


def test_include_without_constants_fails(tmp_path):
    text = leg_table.OUTPUT.read_text()
    broken = tmp_path / "broken.svh"
    broken.write_text(text.replace("SPAN_NUMERATOR", "SPAN_TOP"))
    with pytest.raises(leg_table.LegTableError):
        leg_table.read_svh(broken)
    with pytest.raises(leg_table.LegTableError):
        leg_table.read_svh(tmp_path / "missing.svh")


# ------------------------------------------------------------------------------
# Span rule against the RTL in Icarus
# ------------------------------------------------------------------------------

SPANS = [(58, 74, 16), (62, 70, 16), (58, 74, 15), (55, 72, 8), (61, 69, 8), (46, 60, 9),
         (59, 66, 16), (40, 90, 12), (63, 64, 8)]
BANDS_USED = [3, 0, 15, 8]


def test_span_rule_matches_rtl(tmp_path):
    lines = ["`timescale 1ns / 1ps", "module tb_span;",
             "  logic clk = 1'b0, rst_n = 1'b0, load = 1'b0, ready, in_band;",
             "  logic [7:0] count_low, count_high;",
             "  logic [4:0] ratio, request_ratio;", "  logic [3:0] band, legs;",
             "  logic [11:0] recip;",
             "  always #5 clk = ~clk;",
             "  span measured (.clk, .rst_n, .load, .count_low, .count_high, .ratio,",
             "                 .request_ratio, .ready, .recip, .in_band);",
             "  leg_table table_legs (.clk, .rst_n, .cfg_we(1'b0), .cfg_addr(4'd0),",
             "                        .cfg_data(4'd0), .band, .ratio(request_ratio), .recip,",
             "                        .legs);",
             "  initial begin", "    #12 rst_n = 1'b1;"]
    for low, high, calibrated in SPANS:
        lines += [f"    @(negedge clk); count_low = 8'd{low}; count_high = 8'd{high};",
                  f"    ratio = 5'd{calibrated}; load = 1'b1;",
                  "    @(negedge clk); load = 1'b0;",
                  "    wait (ready);"]
        for n in range(8, 17):
            for band in BANDS_USED:
                lines += [f"    request_ratio = 5'd{n}; band = 4'd{band}; #1;",
                          f'    $display("span {low} {high} {calibrated} {n} {band} '
                          f'%0d %0d %0d", recip, in_band, legs);']
    lines += ["    $finish;", "  end", "endmodule", ""]
    (tmp_path / "tb_span.sv").write_text("\n".join(lines))
    image = tmp_path / "tb_span.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image),
                    str(ROOT / "rtl/span.sv"), str(ROOT / "rtl/leg_table.sv"),
                    str(tmp_path / "tb_span.sv")], check=True)
    out = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         check=True).stdout
    rows = [[int(x) for x in line.split()[1:]] for line in out.splitlines()
            if line.startswith("span ")]
    assert len(rows) == len(SPANS) * 9 * len(BANDS_USED)
    for low, high, calibrated, n, band, recip, inside, legs in rows:
        assert recip == leg_table.span_recip(low, high, calibrated)
        assert inside == leg_table.in_band(low, high, calibrated, n)
        assert legs == leg_table.leg_code(band, low, high, calibrated, n)
