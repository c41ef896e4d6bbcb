#!/usr/bin/env python3
# ==============================================================================
# area.py : device area of each schematic block, an estimate
# ==============================================================================
"""Writes doc/area.rst: the summed device area of each block not yet drawn.

    python3 doc/area.py [--drawn charge_pump=AREA] [--placed AREA]
"""

import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ("pfd", "charge_pump", "loop_filter", "ring_vco", "prescaler", "divider", "bias",
          "clock_buffer")
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
OUTPUT = ROOT / "doc" / "area.rst"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
PLATES = ("cap_cmim", "rppd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class AreaError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def value(text):
    """SPICE number in SI units."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise AreaError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def cell_areas(liberty):
    """Area in um2 of each standard cell in a Liberty file."""
    areas, name = {}, None
    for line in pathlib.Path(liberty).read_text().splitlines():
        match = re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line)
        if match:
            name = match.group(1)
            continue
        match = re.match(r"\s*area\s*:\s*([0-9.]+)", line)
        if match and name and name not in areas:
            areas[name] = float(match.group(1))
    if not areas:
        raise AreaError(f"{liberty} holds no cell area")
    return areas


def subcircuits(text):
    """Lines of each .subckt in a netlist, and the lines outside every one."""
    bodies, outside, name = {}, [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if name is not None:
                raise AreaError(f"subcircuit {words[1]} opens inside {name}")
            name = words[1]
            bodies[name] = []
        elif words and words[0].lower() == ".ends":
            name = None
        elif name is not None:
            bodies[name].append(line)
        else:
            outside.append(line)
    if name is not None:
        raise AreaError(f"subcircuit {name} has no .ends")
    return bodies, outside


def device_area(text, cells):
    """Summed device area in um2 of one block's netlist.

    A transistor counts its gate (w x l) and both diffusions (as + ad), a plate
    device its w x l, and a kit cell its Liberty area. Wire loads count nothing. A
    subcircuit defined in the same text counts once for each instance of it, and
    only the subcircuits that no other one instantiates are summed."""
    bodies, outside = subcircuits(text)
    done, open_now = {}, set()

    def block(name):
        if name in open_now:
            raise AreaError(f"subcircuit {name} instantiates itself")
        if name not in done:
            open_now.add(name)
            done[name] = lines_area(bodies[name])
            open_now.discard(name)
        return done[name]

    def lines_area(lines):
        total = 0.0
        for line in lines:
            words = line.split()
            if words and words[0].startswith("+"):
                raise AreaError("a continued line is not read; put each device on one line")
            if not words or not words[0].lower().startswith("x"):
                continue
            params = dict(word.split("=", 1) for word in words if "=" in word)
            model = next((word for word in words[1:] if "=" not in word
                          and (word in MOS or word in PLATES or word in cells
                               or word in bodies or word == "cparasitic")), None)
            if model is None:
                continue
            if model in MOS:
                for key in ("w", "l", "as", "ad"):
                    if key not in params:
                        raise AreaError(f"{words[0]} has no {key}")
                total += (value(params["w"]) * value(params["l"]) + value(params["as"])
                          + value(params["ad"])) * 1e12
            elif model in PLATES:
                total += value(params["w"]) * value(params["l"]) * 1e12
            elif model in cells:
                total += cells[model]
            elif model in bodies:
                total += block(model)
        return total

    used = {word for lines in bodies.values() for line in lines
            if line.split() and line.split()[0].lower().startswith("x")
            for word in line.split()[1:] if word in bodies}
    areas = {name: block(name) for name in bodies}
    roots = [name for name in bodies if name not in used]
    if bodies and not roots:
        raise AreaError("every subcircuit is instantiated by another one")
    return lines_area(outside) + sum(areas[name] for name in roots)


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def render(areas, drawn, placed):
    lines = [".. Generated by doc/area.py from the schematics and the kit's Liberty areas; "
             "do not edit.",
             "",
             "The table below gives each block's area. A drawn or placed area is the layout's",
             "own. Every other figure is the sum of its devices' areas in the schematic, an",
             "estimate that leaves out wiring, spacing and wells.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 30 20 50",
             "",
             "   * - Block",
             "     - Area (um2)",
             "     - Source"]
    total = 0.0
    for block, area in areas.items():
        if block in drawn:
            area, text = drawn[block], "drawn layout"
        else:
            text = "device area of the schematic, estimate"
        total += area
        lines += [f"   * - {block}", f"     - {area:,.0f}", f"     - {text}"]
    if placed is not None:
        total += placed
        lines += ["   * - pll_ctrl", f"     - {placed:,.0f}", "     - placed standard cells"]
    lines += ["   * - total", f"     - {total:,.0f}", "     - sum of the rows above"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--drawn", action="append", default=[], help="BLOCK=AREA_UM2")
    parser.add_argument("--placed", type=float, help="placed area of pll_ctrl, um2")
    parser.add_argument("--out", default=str(OUTPUT))
    args = parser.parse_args(argv)
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise AreaError("PDK_ROOT is not set")
    cells = cell_areas(pathlib.Path(kit) / LIBERTY)
    drawn = {}
    for item in args.drawn:
        block, _, area = item.partition("=")
        if block not in BLOCKS:
            raise AreaError(f"no block {block!r}")
        drawn[block] = float(area)
    areas = {block: device_area((ROOT / "spice" / f"{block}.spice").read_text(), cells)
             for block in BLOCKS}
    pathlib.Path(args.out).write_text(render(areas, drawn, args.placed))


if __name__ == "__main__":
    try:
        main()
    except (AreaError, OSError, ValueError) as error:
        print(f"area: {error}", file=sys.stderr)
        sys.exit(1)
