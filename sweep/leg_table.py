# ==============================================================================
# leg_table.py : pump leg table reset values and the leg rule
# ==============================================================================

import argparse
import math
import pathlib
import re
import sys
import textwrap

ROOT   = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build/signoff/pll.sim.vco/spec/vco/tt/command.log"
OUTPUT = ROOT / "rtl/leg_table_reset.svh"

BANDS         = 16
FREF_MHZ      = 50.0
TARGET_COUNT  = 64
LOCK_HALF_V   = 0.15                   # lock window is vmid +/- this
LEGS_NOMINAL  = 7
# Seven legs at 0.55 /V set the loop gain Icp x kappa that every band keeps. The plan
# took 0.38 /V from its ring; the ring of this release runs 0.70 to 0.91 /V over the
# lock window at tt and about half that at ss, and at 0.38 /V the least bandwidth at
# ss would fall to about 0.6 MHz, under its 0.7 MHz row.
KAPPA_NOMINAL = 0.55                   # 1/V at which LEGS_NOMINAL sets the crossover
RECIP_SHIFT   = 10                     # fixed point of the band's inverse ratio


class LegTableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Oscillator bench output
# ------------------------------------------------------------------------------

FIGURE     = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$", re.M)
LOCK_KAPPA = re.compile(r"^kappa over the lock window \(1/V\):(.*)$", re.M)


def read_vco(text):
    """Band frequencies at vmid (MHz), kappa per band (1/V) and how kappa was read."""
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise LegTableError(f"figure {name} is not a number: {value}") from None

    try:
        frequency = [figures[f"band_{b}_vmid_mhz"] for b in range(BANDS)]
    except KeyError as error:
        raise LegTableError(f"vco output has no {error.args[0]}") from None
    if not all(math.isfinite(f) and f > 0 for f in frequency):
        raise LegTableError("a band frequency is not positive")
    if any(low <= high for low, high in zip(frequency, frequency[1:])):
        raise LegTableError("band frequencies must fall from band 0 to band 15")

    match = LOCK_KAPPA.search(text)
    if match:
        try:
            kappa = [float(x) for x in match.group(1).split()]
        except ValueError:
            raise LegTableError("kappa over the lock window is garbled") from None
        if len(kappa) != BANDS:
            raise LegTableError(f"{len(kappa)} lock-window kappa values for {BANDS} bands")
        how = "kappa of each band over the lock window"
    elif "kappa_min_per_v" in figures and "kappa_max_per_v" in figures:
        mean = 0.5 * (figures["kappa_min_per_v"] + figures["kappa_max_per_v"])
        kappa = [mean] * BANDS
        how = (f"one kappa of {mean:.4f} /V for every band, the mean of kappa_min_per_v "
               f"and kappa_max_per_v, because this output has no kappa per band")
    else:
        raise LegTableError("vco output has no kappa")
    if not all(math.isfinite(k) and k > 0 for k in kappa):
        raise LegTableError("a kappa value is not positive")
    return frequency, kappa, how


# ------------------------------------------------------------------------------
# Table values
# ------------------------------------------------------------------------------

def table_values(frequency, kappa):
    """Base leg code, inverse ratio and count half-width of every band."""
    base, recip, half = [], [], []
    for f, k in zip(frequency, kappa):
        base.append(min(15, max(1, round(LEGS_NOMINAL * KAPPA_NOMINAL / k))))
        value = round((1 << RECIP_SHIFT) * FREF_MHZ / f)
        if not 1 <= value <= 255:
            raise LegTableError(f"{f:.1f} MHz gives an inverse ratio of {value}, "
                                "outside 8 bits")
        recip.append(value)
        half.append(min(15, max(1, round(TARGET_COUNT * (1 - math.exp(-LOCK_HALF_V * k))))))
    return base, recip, half


def scaled_code(base, recip, n):
    """The RTL's arithmetic: base x N x recip, rounded, clamped to 1..15."""
    code = (base * n * recip + (1 << (RECIP_SHIFT - 1))) >> RECIP_SHIFT
    return min(15, max(1, code))


# ------------------------------------------------------------------------------
# SystemVerilog include
# ------------------------------------------------------------------------------

def case_function(name, width, values, comment):
    lines = [f"  // {comment}",
             f"  function automatic logic [{width - 1}:0] {name}(input logic [3:0] index);",
             "    case (index)"]
    for b, value in enumerate(values):
        lines.append(f"      4'd{b:<2d} : return {width}'d{value};")
    lines += ["      default: return '0;", "    endcase", "  endfunction", ""]
    return lines


def svh_text(frequency, kappa, how, source):
    base, recip, half = table_values(frequency, kappa)
    lines = ["// =============================================================================",
             "// leg_table_reset.svh : leg table reset values, generated",
             "// =============================================================================",
             "",
             ]
    note = (f"Generated by python3 -m sweep.leg_table from the typical oscillator bench "
            f"output {source}. Do not edit, rerun the generator after the bench. "
            f"It uses {how}.")
    lines += ["// " + line for line in textwrap.wrap(note, 76)]
    lines += ["//",
             "//  band   MHz at vmid   kappa 1/V   base   recip   half-width",
             ]
    for b in range(BANDS):
        lines.append(f"//  {b:4d}   {frequency[b]:11.2f}   {kappa[b]:9.4f}   {base[b]:4d}"
                     f"   {recip[b]:5d}   {half[b]:10d}")
    lines.append("")
    lines += case_function("leg_base_reset", 4, base,
                           "Legs for the nominal loop gain at the band's own vmid frequency")
    lines += case_function("band_recip", 8, recip,
                           f"Reference over band frequency at vmid, times {1 << RECIP_SHIFT}")
    lines += case_function("band_half_width", 4, half,
                           "Count half-width of the lock window around the target of 64")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Leg rule, read back from the committed include
# ------------------------------------------------------------------------------

def read_svh(path=OUTPUT):
    """The three tables of a generated include, as lists indexed by band."""
    path = pathlib.Path(path)
    if not path.exists():
        raise LegTableError(f"{path} is missing")
    text = path.read_text()
    tables = {}
    for name in ("leg_base_reset", "band_recip", "band_half_width"):
        body = re.search(rf"function automatic logic \[\d+:0\] {name}\(.*?endfunction",
                         text, re.S)
        if not body:
            raise LegTableError(f"{path} has no function {name}")
        items = dict((int(b), int(v)) for b, v in
                     re.findall(r"4'd(\d+)\s*:\s*return \d+'d(\d+);", body.group(0)))
        if sorted(items) != list(range(BANDS)):
            raise LegTableError(f"{path}: {name} does not list every band")
        tables[name] = [items[b] for b in range(BANDS)]
    return tables


def leg_code(band, n, path=OUTPUT):
    """Pump legs (1..15) that pll_ctrl drives after reset for this band and N."""
    if not (isinstance(band, int) and 0 <= band < BANDS):
        raise LegTableError(f"band {band} is not 0..15")
    if not (isinstance(n, int) and 8 <= n <= 16):
        raise LegTableError(f"N = {n} is not 8..16")
    tables = read_svh(path)
    return scaled_code(tables["leg_base_reset"][band], tables["band_recip"][band], n)


def half_width(band, path=OUTPUT):
    """Count half-width of a band's lock window, as the RTL uses it."""
    if not (isinstance(band, int) and 0 <= band < BANDS):
        raise LegTableError(f"band {band} is not 0..15")
    return read_svh(path)["band_half_width"][band]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--source", type=pathlib.Path, default=SOURCE,
                        help="printed output of the oscillator bench at tt")
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT)
    args = parser.parse_args()
    if not args.source.exists():
        raise LegTableError(f"{args.source} is missing, run "
                            "signoff sim signoff/pll.toml vco --corner tt first")
    frequency, kappa, how = read_vco(args.source.read_text())
    try:
        shown = args.source.resolve().relative_to(ROOT)
    except ValueError:
        shown = args.source
    args.output.write_text(svh_text(frequency, kappa, how, shown) + "\n")
    print(f"wrote {args.output} from {shown}")


if __name__ == "__main__":
    try:
        main()
    except (LegTableError, OSError) as error:
        print(f"leg_table: {error}", file=sys.stderr)
        sys.exit(1)
