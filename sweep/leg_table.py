# ==============================================================================
# leg_table.py : leg table reset values and the span rule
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

BANDS        = 16
RATIOS       = range(8, 17)
FREF_MHZ     = 50.0
TARGET_COUNT = 64                      # reference cycles a window, and the count at lock
TAP_HALF_V   = 0.15                    # taps at 3/8 and 5/8 of 1.2 V, vmid -/+ this
COUNT_MAX    = 255
# legs x (count_high - count_low) at the calibration ratio. Icp x Kvco / N is then
# 2 uA x 52 x 50 MHz / (64 x 0.3 V), about 271 uA MHz/V, at every corner. At 78 the
# steady-pulsing pump fit put the model's bandwidth at 3.8 to 4.4 MHz at ss, against
# the 4.5 MHz row, and the ten ss transistor cycles overshot, so 52 aims at the middle.
LOOP_GAIN    = 52
BASE_NOMINAL = 8                       # reset base of every band, 1/8 steps of trim
RECIP_SHIFT  = 12
RECIP_MAX    = (1 << RECIP_SHIFT) - 1
RESET_RATIO  = 16                      # its typical band sets the reciprocal out of reset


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
# Span rule, as pll_ctrl computes it
# ------------------------------------------------------------------------------

def _count(value, name):
    if not (isinstance(value, int) and 0 <= value <= COUNT_MAX):
        raise LegTableError(f"{name} {value!r} is not a count from 0 to {COUNT_MAX}")
    return value


def _ratio(value, name="N"):
    if not (isinstance(value, int) and value in RATIOS):
        raise LegTableError(f"{name} = {value!r} is not 8..16")
    return value


def _span(count_low, count_high, calibrated):
    _count(count_low, "count_low")
    _count(count_high, "count_high")
    _ratio(calibrated, "calibration ratio")
    if count_high <= count_low:
        raise LegTableError(f"span {count_low} to {count_high} does not rise, a misread")
    return count_low * calibrated, count_high * calibrated


def window_count(frequency_hz, n):
    """fb edges in one window at ring frequency f and ratio n, to the nearest edge."""
    _ratio(n)
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise LegTableError(f"frequency {frequency_hz!r} is not positive")
    return min(COUNT_MAX, int(math.floor(TARGET_COUNT * frequency_hz
                                         / (n * FREF_MHZ * 1e6) + 0.5)))


def reachable(count_low, count_high):
    """The calibration ratio's target clears both tap counts by one, as in in_band."""
    _span(count_low, count_high, RATIOS.start)
    return count_low < TARGET_COUNT < count_high


def in_band(count_low, count_high, calibrated, n):
    """A request for ratio n is taken without a search: 64 x n clears both products
    by one count at the calibration ratio."""
    low, high = _span(count_low, count_high, calibrated)
    target = TARGET_COUNT * _ratio(n)
    return low + calibrated <= target and target + calibrated <= high


def span_recip(count_low, count_high, calibrated, path=OUTPUT):
    """The reciprocal that pll_ctrl divides out of its span, rounded and saturated."""
    low, high = _span(count_low, count_high, calibrated)
    width = high - low
    numerator = read_svh(path)["SPAN_NUMERATOR"]
    return min(RECIP_MAX, (numerator + width // 2) // width)


def code_of(base, n, recip):
    """The leg table's arithmetic: base x N x recip, rounded, clamped to 1..15."""
    code = (base * n * recip + (1 << (RECIP_SHIFT - 1))) >> RECIP_SHIFT
    return min(15, max(1, code))


def leg_code(band, count_low, count_high, calibrated, n, path=OUTPUT):
    """Pump legs (1..15) that pll_ctrl drives after reset on this band at ratio n, with
    the span counted at the calibration ratio."""
    if not (isinstance(band, int) and 0 <= band < BANDS):
        raise LegTableError(f"band {band!r} is not 0..15")
    _ratio(n)
    recip = span_recip(count_low, count_high, calibrated, path)
    return code_of(read_svh(path)["leg_base_reset"][band], n, recip)


# ------------------------------------------------------------------------------
# Table values
# ------------------------------------------------------------------------------

def numerator():
    return LOOP_GAIN * (1 << RECIP_SHIFT) // BASE_NOMINAL


def typical_counts(frequency, kappa, n):
    """Tap counts at ratio n from a band's vmid frequency (MHz) and lock-window kappa,
    taking ln f as straight across the window."""
    return [window_count(frequency * 1e6 * math.exp(sign * kappa * TAP_HALF_V), n)
            for sign in (-1, 1)]


def own_ratio(frequency):
    return min(RATIOS.stop - 1, max(RATIOS.start, round(frequency / FREF_MHZ)))


def recip_at(frequency, kappa, n):
    """Typical reciprocal of a band at ratio n."""
    low, high = typical_counts(frequency, kappa, n)
    if high <= low:
        raise LegTableError(f"{frequency:.1f} MHz has no span at {kappa} /V")
    width = (high - low) * n
    return min(RECIP_MAX, (numerator() + width // 2) // width)


def table_values(frequency, kappa):
    """Base of every band, the reset reciprocal, and each band's typical tap counts,
    reciprocal and code at the ratio nearest its vmid frequency."""
    base = [BASE_NOMINAL] * BANDS
    rows = []
    for b, (f, k) in enumerate(zip(frequency, kappa)):
        n = own_ratio(f)
        recip = recip_at(f, k, n)
        code = (base[b] * n * recip + (1 << (RECIP_SHIFT - 1))) >> RECIP_SHIFT
        if not 2 <= code <= 14:
            raise LegTableError(f"band {b} at N = {n} takes code {code}, too near a clamp")
        rows.append((n, *typical_counts(f, k, n), recip, code))
    reset = min(range(BANDS), key=lambda b: abs(frequency[b] - RESET_RATIO * FREF_MHZ))
    return base, recip_at(frequency[reset], kappa[reset], RESET_RATIO), rows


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
    base, recip_reset, rows = table_values(frequency, kappa)
    lines = ["// =============================================================================",
             "// leg_table_reset.svh : leg table reset values, generated",
             "// =============================================================================",
             "",
             ]
    note = (f"Generated by python3 -m sweep.leg_table from the typical oscillator bench "
            f"output {source}. Do not edit, rerun the generator after the bench. "
            f"The measured span carries each band's gain, so every band resets to the "
            f"same base. The table gives the typical tap counts and code of each band "
            f"at its nearest ratio, from {how} with ln f taken as straight across it.")
    lines += ["// " + line for line in textwrap.wrap(note, 76)]
    lines += ["//",
              "//  band   MHz at vmid   kappa 1/V    N   low   high   recip   legs",
              ]
    for b in range(BANDS):
        n, low, high, recip, code = rows[b]
        lines.append(f"//  {b:4d}   {frequency[b]:11.2f}   {kappa[b]:9.4f}   {n:2d}   {low:3d}"
                     f"   {high:4d}   {recip:5d}   {code:4d}")
    lines += ["",
              "  // Each module that includes this file reads only some of the constants.",
              "  /* verilator lint_off UNUSEDPARAM */",
              f"  localparam int          RECIP_SHIFT    = {RECIP_SHIFT};",
              f"  localparam logic [15:0] SPAN_NUMERATOR = 16'd{numerator()};",
              f"  localparam logic [11:0] RECIP_RESET    = 12'd{recip_reset};",
              "  /* verilator lint_on UNUSEDPARAM */",
              ""]
    lines += case_function("leg_base_reset", 4, base,
                           "Base of each band, in eighths of the nominal loop gain")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Committed include
# ------------------------------------------------------------------------------

def read_svh(path=OUTPUT):
    """Base table and constants of a generated include."""
    path = pathlib.Path(path)
    if not path.exists():
        raise LegTableError(f"{path} is missing")
    text = path.read_text()
    body = re.search(r"function automatic logic \[3:0\] leg_base_reset\(.*?endfunction",
                     text, re.S)
    if not body:
        raise LegTableError(f"{path} has no function leg_base_reset")
    items = dict((int(b), int(v)) for b, v in
                 re.findall(r"4'd(\d+)\s*:\s*return \d+'d(\d+);", body.group(0)))
    if sorted(items) != list(range(BANDS)):
        raise LegTableError(f"{path}: leg_base_reset does not list every band")
    tables = {"leg_base_reset": [items[b] for b in range(BANDS)]}
    for name in ("RECIP_SHIFT", "SPAN_NUMERATOR", "RECIP_RESET"):
        match = re.search(rf"localparam [^=]*\b{name}\s*=\s*(?:\d+'d)?(\d+);", text)
        if not match:
            raise LegTableError(f"{path} has no {name}")
        tables[name] = int(match.group(1))
    if tables["RECIP_SHIFT"] != RECIP_SHIFT:
        raise LegTableError(f"{path} shifts by {tables['RECIP_SHIFT']}, not {RECIP_SHIFT}")
    return tables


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
    # shown from the clone's own build folder, wherever the run was made
    parts = args.source.resolve().parts
    shown = (pathlib.Path(*parts[parts.index("build"):]) if "build" in parts
             else args.source)
    args.output.write_text(svh_text(frequency, kappa, how, shown) + "\n")
    print(f"wrote {args.output} from {shown}")


if __name__ == "__main__":
    try:
        main()
    except (LegTableError, OSError) as error:
        print(f"leg_table: {error}", file=sys.stderr)
        sys.exit(1)
