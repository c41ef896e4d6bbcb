# ==============================================================================
# cosim.py : pll_ctrl in ngspice through XSPICE d_cosim
# ==============================================================================

import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL  = ["sync2.sv", "fb_counter.sv", "lock_detect.sv", "span.sv", "leg_table.sv",
        "pll_ctrl.sv"]

# Port bits in the order of the wrapper below, vectors with bit 0 first
INPUTS  = (["clk_ref", "rst_n"] + [f"n_target{k}" for k in range(5)]
           + ["n_req", "fb", "up_late", "dn_late", "gate_closed", "cfg_we"]
           + [f"cfg_addr{k}" for k in range(4)] + [f"cfg_data{k}" for k in range(4)])
OUTPUTS = ([f"band{k}" for k in range(4)] + [f"legs{k}" for k in range(4)]
           + [f"p{k}" for k in range(4)]
           + ["s", "ratio_load", "div_rst", "hold", "preset_lo", "preset_hi", "cp_en",
              "clk_en", "bias_en", "locked", "cal_done", "cal_fail"])
TIED    = ["cfg_we"] + [f"cfg_addr{k}" for k in range(4)] + [f"cfg_data{k}" for k in range(4)]

BRIDGE_DELAY = "1p"
DAC_EDGE     = "20p"


class CosimError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Wrapper with one scalar port a bit
# ------------------------------------------------------------------------------

def _bus(name, width, kind):
    return [f"  {kind} logic {name}{k}," for k in range(width)]


def wrapper_text():
    """A flat wrapper, because d_cosim maps its bit vectors to ports in order."""
    ports = []
    for name in INPUTS:
        ports.append(f"  input  logic {name},")
    for name in OUTPUTS:
        ports.append(f"  output logic {name},")
    ports[-1] = ports[-1].rstrip(",")

    def join(prefix, width):
        return "{" + ", ".join(f"{prefix}{k}" for k in reversed(range(width))) + "}"

    return "\n".join([
        "`timescale 1ns / 1ps",
        "",
        "module pll_ctrl_cosim (",
        *ports,
        ");",
        "",
        "  pll_ctrl control (",
        "    .clk_ref, .rst_n,",
        f"    .n_target({join('n_target', 5)}), .n_req,",
        "    .fb, .up_late, .dn_late, .gate_closed,",
        f"    .cfg_we, .cfg_addr({join('cfg_addr', 4)}), .cfg_data({join('cfg_data', 4)}),",
        f"    .band({join('band', 4)}), .legs({join('legs', 4)}), .p({join('p', 4)}),",
        "    .s, .ratio_load, .div_rst, .hold, .preset_lo, .preset_hi,",
        "    .cp_en, .clk_en, .bias_en,",
        "    .locked, .cal_done, .cal_fail);",
        "",
        "endmodule",
        ""])


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

def ngspice_library():
    """ngspice's own library folder, which must hold ivlng.so and libvvp.so."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise CosimError("ngspice is not on PATH")
    folder = pathlib.Path(binary).resolve().parent.parent / "lib" / "ngspice"
    for name in ("ivlng.so", "libvvp.so"):
        if not (folder / name).exists():
            raise CosimError(f"{folder / name} is missing, so ngspice cannot run Icarus")
    return folder


def compile_rtl(workdir, name="pll_ctrl_cosim"):
    """Compile the wrapper and the RTL with iverilog; return the vvp image path."""
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog is not on PATH")
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    wrapper = workdir / f"{name}.sv"
    wrapper.write_text(wrapper_text())
    image = workdir / name
    command = (["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", name, "-o", str(image)]
               + [str(ROOT / "rtl" / f) for f in RTL] + [str(wrapper)])
    proc = subprocess.run(command, capture_output=True, text=True)
    if proc.returncode != 0 or not image.exists():
        raise CosimError(f"iverilog failed: {proc.stderr.strip()}")
    return image


# ------------------------------------------------------------------------------
# Deck lines
# ------------------------------------------------------------------------------

def pll_ctrl_lines(workdir, nets, vdd, prefix="ctrl"):
    """Bridges, d_cosim instance and models that put pll_ctrl into a deck.

    nets maps port bits (clk_ref, n_target0, band3, ...) to deck nets. Every
    input but the leg-table writes must be named; the writes are tied low here
    unless named. Outputs left out get the net PREFIX_BIT."""
    if not vdd > 0:
        raise CosimError(f"vdd must be positive, not {vdd}")
    unknown = set(nets) - set(INPUTS) - set(OUTPUTS)
    if unknown:
        raise CosimError(f"no pll_ctrl port bit named {', '.join(sorted(unknown))}")
    missing = [bit for bit in INPUTS if bit not in nets and bit not in TIED]
    if missing:
        raise CosimError(f"inputs without a net: {', '.join(missing)}")
    ngspice_library()
    image = compile_rtl(workdir)

    analog_in = [nets.get(bit, "0") for bit in INPUTS]
    digital_in = [f"{prefix}_d_{bit}" for bit in INPUTS]
    digital_out = [f"{prefix}_d_{bit}" for bit in OUTPUTS]
    analog_out = [nets.get(bit, f"{prefix}_{bit}") for bit in OUTPUTS]
    threshold = vdd / 2

    return [
        f"* pll_ctrl through d_cosim, image {image}",
        f"a{prefix}_in [{' '.join(analog_in)}] [{' '.join(digital_in)}] {prefix}_adc",
        f"a{prefix} [{' '.join(digital_in)}] [{' '.join(digital_out)}] {prefix}_rtl",
        f"a{prefix}_out [{' '.join(digital_out)}] [{' '.join(analog_out)}] {prefix}_dac",
        f".model {prefix}_adc adc_bridge(in_low={threshold:g} in_high={threshold:g} "
        f"rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})",
        f'.model {prefix}_rtl d_cosim(simulation="ivlng" sim_args=["{image}"] delay=1e-12)',
        f".model {prefix}_dac dac_bridge(out_low=0 out_high={vdd:g} out_undef={threshold:g} "
        f"t_rise={DAC_EDGE} t_fall={DAC_EDGE})",
    ]
