#!/usr/bin/env python3
# ==============================================================================
# results.py : datasheet results table from a sign-off run
# ==============================================================================
"""Writes doc/results.rst from the spec/values.csv files of one sign-off run.

    python3 doc/results.py --run "CI run of commit abc1234" --readme README.md \
        build/signoff/pll/spec/values.csv build/signoff/charge_pump/spec/values.csv
"""

import argparse
import csv
import json
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = [ROOT / "signoff" / "pll.limits.toml", ROOT / "signoff" / "charge_pump.limits.toml"]
CONFIGS = [ROOT / "signoff" / "pll.toml", ROOT / "signoff" / "charge_pump.toml"]
OUTPUT = ROOT / "doc" / "results.rst"
CORNERS = ("tt", "ss", "ff")
COLUMNS = ("row", "where", "value", "unit", "netlist")
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"


class ResultsError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_values(paths):
    """{row: [(where, value, netlist)]} from one or more values.csv files."""
    values = {}
    for path in paths:
        path = pathlib.Path(path)
        if not path.is_file():
            raise ResultsError(f"{path} is missing")
        with path.open(newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header is None or tuple(header) != COLUMNS:
                raise ResultsError(f"{path}: header is not {','.join(COLUMNS)}")
            for number, fields in enumerate(reader, start=2):
                if len(fields) != len(COLUMNS):
                    raise ResultsError(f"{path}:{number}: {len(fields)} fields")
                row, where, value, _, netlist = fields
                try:
                    number_value = float(value)
                except ValueError:
                    raise ResultsError(f"{path}:{number}: value {value!r} is not a number")
                values.setdefault(row, []).append((where, number_value, netlist))
    return values


def read_verdicts(paths):
    """{row: (status, pending reason)} from the report.json beside each values.csv."""
    verdicts = {}
    for path in paths:
        report = pathlib.Path(path).resolve().parent.parent / "report.json"
        if not report.is_file():
            raise ResultsError(f"{report} is missing")
        try:
            checks = json.loads(report.read_text())["checks"]["spec"]["items"]
            for item in checks:
                verdicts[item["name"]] = (item["status"], item.get("pending", ""))
        except (ValueError, KeyError, TypeError) as error:
            raise ResultsError(f"{report}: no spec items ({error})")
    return verdicts


def read_limits(paths=LIMITS):
    """Every row once; a row that two configurations share keeps its first entry."""
    rows, names = [], set()
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                if spec["name"] not in names:
                    names.add(spec["name"])
                    rows.append(spec)
    return rows


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def worst(spec, entries):
    """The entry that lies nearest to failing the row, or None without a limit."""
    if not entries:
        return None
    if "max" in spec:
        # a signed figure under a positive bound is judged by its size
        return max(entries, key=lambda entry: magnitude(spec, entry[1]))
    if "min" in spec:
        return min(entries, key=lambda entry: entry[1])
    return None


def magnitude(spec, value):
    return abs(value) if spec["max"] > 0 else value


def margin(spec, value):
    """Distance from the limit, positive when met."""
    if "max" in spec:
        return spec["max"] - magnitude(spec, value)
    if "min" in spec:
        return value - spec["min"]
    raise ResultsError(f"row {spec['name']} has no limit")


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.4g}"


def cell(spec, entries):
    """Text of one corner's column."""
    if not entries:
        return ""
    values = [value for _, value, _ in entries]
    samples = [where for where, _, _ in entries if "sample" in where]
    if len(values) == 1:
        return number(values[0])
    text = f"{number(min(values))} to {number(max(values))}"
    if samples:
        text += f" ({len(samples)} samples)"
    return text


def read_drawn(paths=CONFIGS):
    """{bench: [drawn cells it simulates]} from the configurations' cell and bench lists."""
    drawn = {}
    for path in paths:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        laid = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
        for bench in config.get("bench", []):
            cells = bench.get("cell", [])
            cells = [cells] if isinstance(cells, str) else cells
            drawn.setdefault(bench["name"], set()).update(laid & set(cells))
    return {name: sorted(cells) for name, cells in drawn.items()}


def source(spec, entries, drawn=()):
    bench = spec["figure"].split(".")[0]
    netlist = " and ".join(sorted({netlist for _, _, netlist in entries}) or ["schematic"])
    if drawn and netlist == "schematic":
        netlist = "schematic, " + " and ".join(drawn) + " extracted"
    if bench in ("model", "jitter"):
        return f"bench {bench}, model fitted to the blocks ({netlist})"
    if bench == "bandwidth":
        return f"bench bandwidth, linear loop fitted to the blocks ({netlist})"
    if bench == "logic":
        return "bench logic, RTL in Icarus"
    if bench == "flow":
        return "bench flow, routed logic in OpenSTA"
    if spec["figure"].endswith("area_um2"):
        return "drawn layout"
    if bench == "loop" and spec["name"] in ("lock_typical", "lock_corners"):
        return ("bench loop, step run from a 2 ns phase step, ring and dividers as the model"
                f" ({netlist})")
    if bench == "loop" and spec["name"] == "static_phase_error":
        return ("bench loop, runs from lock at the lock points, ring and dividers as the model"
                f" ({netlist})")
    if bench == "loop" and spec["name"] == "model_agreement":
        return f"bench loop, model against the ten cycles ({netlist})"
    if bench == "loop":
        return f"bench loop, ten cycles ({netlist})"
    return f"bench {bench} ({netlist})"


def limit_text(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f"at least {number(spec['min'])}")
    if "max" in spec:
        parts.append(f"at most {number(spec['max'])}")
    text = ", ".join(parts) or "reported"
    if unit:
        text += f" {unit}"
    if spec.get("stretch"):
        text += ", stretch"
    return text


def table_rows(limits, values, verdicts, drawn=None):
    rows = []
    for spec in limits:
        entries = values.get(spec["name"], [])
        verdict, pending = verdicts.get(spec["name"], ("not run", ""))
        by_corner = {corner: [e for e in entries if e[0].split()[0] == corner]
                     for corner in CORNERS}
        chosen = worst(spec, entries)
        if not entries:
            status = "pending, see the pending list" if pending else f"no value ({verdict})"
        elif chosen is None:
            outside = [e for e in entries if e[0].split()[0] not in CORNERS]
            status = f"{number(outside[0][1])} {spec.get('unit', '')}".strip() if outside else ""
        else:
            left = margin(spec, chosen[1])
            status = (f"{number(left)} at {chosen[0]}" if left >= 0
                      else f"missed by {number(-left)} at {chosen[0]}")
        rows.append([spec["name"], limit_text(spec)]
                    + [cell(spec, by_corner[corner]) for corner in CORNERS]
                    + [status, source(spec, entries,
                                       (drawn or {}).get(spec["figure"].split(".")[0], ()))])
    return rows


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def render(rows, run):
    lines = [".. Generated by doc/results.py from the values of one sign-off run; do not edit.",
             "",
             f"The figures below come from the {run}. A margin is the distance from the",
             "limit at the worst corner, and the last column names the bench and whether the",
             "figure comes from the schematic, an extracted layout or the model.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 14 14 10 10 10 14 28",
             "",
             "   * - Row",
             "     - Limit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - Margin", "     - Source"]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {text}" for text in row[1:]]
    return "\n".join(lines) + "\n"


def render_markdown(rows, run):
    lines = [f"Figures of the {run}, written by doc/results.py.", "",
             "| Row | Limit | " + " | ".join(CORNERS) + " | Margin | Source |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows:
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines) + "\n"


def replace_block(text, block):
    """text with the part between the results markers replaced by block."""
    begin, end = text.find(BEGIN), text.find(END)
    if begin < 0 or end < begin:
        raise ResultsError(f"the markers {BEGIN} and {END} are missing or out of order")
    return text[:begin + len(BEGIN)] + "\n" + block + text[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", nargs="+", help="spec/values.csv of each configuration")
    parser.add_argument("--run", required=True, help="the run that made the values")
    parser.add_argument("--out", default=str(OUTPUT))
    parser.add_argument("--readme", help="Markdown file whose marked block takes the table")
    args = parser.parse_args(argv)
    rows = table_rows(read_limits(), read_values(args.values), read_verdicts(args.values),
                      read_drawn())
    pathlib.Path(args.out).write_text(render(rows, args.run))
    if args.readme:
        readme = pathlib.Path(args.readme)
        readme.write_text(replace_block(readme.read_text(), render_markdown(rows, args.run)))


if __name__ == "__main__":
    try:
        main()
    except (ResultsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        sys.exit(1)
