# ==============================================================================
# sweep : device and gate tables for sizing
# ==============================================================================

import pathlib

import numpy as np

TABLES = pathlib.Path(__file__).resolve().parent.parent / "doc" / "tables"


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def mos(name, drain, gate, source, bulk, model, width, length):
    """One lv MOSFET instance line with its junction areas given, sizes in um."""
    area = 0.34 * width
    perimeter = 2 * (width + 0.34)
    return (f"X{name} {drain} {gate} {source} {bulk} {model} w={width:g}u l={length:g}u ng=1 "
            f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u")


# ------------------------------------------------------------------------------
# CSV tables
# ------------------------------------------------------------------------------

def write_table(path, note, columns, rows, formats):
    """Write rows under a one-line '#' note and a header of column names."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if len(columns) != len(formats):
        raise TableError("one format is needed for every column")
    lines = [f"# {note}", ",".join(columns)]
    for row in rows:
        if len(row) != len(columns):
            raise TableError(f"row of {len(row)} values for {len(columns)} columns")
        lines.append(",".join(fmt.format(value) for fmt, value in zip(formats, row)))
    path.write_text("\n".join(lines) + "\n")


def read_table(path, text=()):
    """Column names and a dict of arrays from a table written above.

    Columns named in text are kept as strings, and every other value must be a number."""
    path = pathlib.Path(path)
    if not path.exists():
        raise TableError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# "):
        raise TableError(f"{path} has no note line or no rows")
    columns = lines[1].split(",")
    cells = [line.split(",") for line in lines[2:]]
    if any(len(row) != len(columns) for row in cells):
        raise TableError(f"{path}: rows do not match the {len(columns)} columns")

    table = {}
    for i, name in enumerate(columns):
        values = [row[i] for row in cells]
        if name in text:
            table[name] = np.array(values)
            continue
        try:
            table[name] = np.array([float(x) for x in values])
        except ValueError as error:
            raise TableError(f"{path}: column {name}: {error}") from None
        if not np.all(np.isfinite(table[name])):
            raise TableError(f"{path}: column {name} holds a non-finite value")
    return columns, table
