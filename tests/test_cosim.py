# ==============================================================================
# test_cosim.py : pll_ctrl through d_cosim in ngspice
# ==============================================================================

import re
import subprocess

import numpy as np
import pytest

from tabby import cosim

VDD = 1.2


def code(row, columns, name, width):
    return sum(int(row[columns[f"{name}{k}"]] > VDD / 2) << k for k in range(width))


def run_deck(tmp_path, fb_period_ns, stop_us=6):
    nets = {bit: bit for bit in cosim.INPUTS if bit not in cosim.TIED}
    lines = cosim.pll_ctrl_lines(tmp_path / "rtl", nets, VDD)
    watched = ["ctrl_band0", "ctrl_band1", "ctrl_band2", "ctrl_band3", "ctrl_hold",
               "ctrl_p0", "ctrl_p1", "ctrl_p2", "ctrl_p3", "ctrl_s", "ctrl_preset_lo",
               "ctrl_preset_hi"]
    target = 8
    deck = ["* pll_ctrl reset and band search through d_cosim",
            f"vclk  clk_ref 0 pulse(0 {VDD} 10n 50p 50p 9.95n 20n)",
            f"vrst  rst_n   0 pwl(0 0 100n 0 101n {VDD})",
            f"vfb   fb      0 pulse(0 {VDD} 3n 50p 50p {fb_period_ns / 2}n {fb_period_ns}n)",
            *[f"vn{k} n_target{k} 0 {VDD if (target >> k) & 1 else 0}" for k in range(5)],
            "vreq  n_req       0 0",
            "vup   up_late     0 0",
            "vdn   dn_late     0 0",
            f"vgate gate_closed 0 {VDD}",
            *lines,
            ".control",
            f"tran 1n {stop_us}u",
            f"wrdata out.txt {' '.join(f'v({n})' for n in watched)}",
            ".endc",
            ".end", ""]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.spice").write_text("\n".join(deck))
    proc = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    data = np.loadtxt(tmp_path / "out.txt")
    columns = {name.removeprefix("ctrl_"): 1 + 2 * k for k, name in enumerate(watched)}
    return data, columns


def sample(data, time):
    return data[np.searchsorted(data[:, 0], time)]


# ------------------------------------------------------------------------------
# Reset, then a search at a fast and at a slow fb
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fb_period_ns, direction", [(19.0, 1), (21.5, -1)])
def test_reset_then_search_moves_band(tmp_path, fb_period_ns, direction):
    data, columns = run_deck(tmp_path, fb_period_ns)

    after_reset = sample(data, 200e-9)
    assert code(after_reset, columns, "band", 4) == 8
    assert after_reset[columns["hold"]] > VDD / 2

    # first trial of band 8 ends near 3.0 us, the second near 4.7 us
    ratio = sample(data, 2.0e-6)
    assert code(ratio, columns, "p", 4) == 4 and ratio[columns["s"]] < VDD / 2
    second = code(sample(data, 3.5e-6), columns, "band", 4)
    assert second == (12 if direction > 0 else 4)
    assert sample(data, 5.5e-6)[columns["hold"]] > VDD / 2
    for time in (200e-9, 3.5e-6, 5.5e-6):
        row = sample(data, time)
        assert row[columns["preset_lo"]] < VDD / 2 and row[columns["preset_hi"]] < VDD / 2


def test_hold_and_presets_follow_the_wrapper_order():
    assert cosim.OUTPUTS.index("preset_lo") == cosim.OUTPUTS.index("hold") + 1
    assert cosim.OUTPUTS.index("preset_hi") == cosim.OUTPUTS.index("hold") + 2
    text = cosim.wrapper_text()
    assert text.index("output logic preset_lo") < text.index("output logic preset_hi")
    assert ".hold, .preset_lo, .preset_hi," in text


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_missing_input_is_refused(tmp_path):
    nets = {bit: bit for bit in cosim.INPUTS if bit not in cosim.TIED and bit != "fb"}
    with pytest.raises(cosim.CosimError, match="fb"):
        cosim.pll_ctrl_lines(tmp_path, nets, VDD)


def test_unknown_port_is_refused(tmp_path):
    nets = {bit: bit for bit in cosim.INPUTS if bit not in cosim.TIED}
    nets["band4"] = "x"
    with pytest.raises(cosim.CosimError, match="band4"):
        cosim.pll_ctrl_lines(tmp_path, nets, VDD)


def test_missing_iverilog_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(cosim.shutil, "which",
                        lambda name: None if name == "iverilog" else "/usr/local/bin/" + name)
    with pytest.raises(cosim.CosimError, match="iverilog"):
        cosim.compile_rtl(tmp_path)


def test_missing_ivlng_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(cosim.shutil, "which", lambda name: str(tmp_path / "bin" / name))
    with pytest.raises(cosim.CosimError, match="ivlng"):
        cosim.ngspice_library()


def test_lines_name_every_output_once(tmp_path):
    nets = {bit: bit for bit in cosim.INPUTS if bit not in cosim.TIED}
    lines = cosim.pll_ctrl_lines(tmp_path, nets, VDD, prefix="u7")
    dac = next(line for line in lines if line.startswith("au7_out"))
    outputs = re.fullmatch(r"au7_out \[.*\] \[(.*)\] u7_dac", dac).group(1).split()
    assert outputs == [f"u7_{bit}" for bit in cosim.OUTPUTS]
    models = [line.split()[1] for line in lines if line.startswith(".model")]
    assert models == ["u7_adc", "u7_rtl", "u7_dac"]
    assert all("1p" in line for line in lines if "adc_bridge" in line)
