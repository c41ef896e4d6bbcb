# ==============================================================================
# gmid.py : gm/ID tables of the lv MOSFETs
# ==============================================================================

import argparse
import pathlib
import sys

import numpy as np

from sweep import TABLES, TableError, mos, write_table
from tabby.spice import ROOT, Setup, read_wrdata, run

DEVICES = {"nmos": ("sg13_lv_nmos", +1), "pmos": ("sg13_lv_pmos", -1)}
LENGTHS = (0.13, 0.26, 0.5, 1.0, 2.0)
DRAIN   = (0.3, 0.6)
WIDTH   = 1.0
STEP    = 0.005
VMAX    = 1.2
OPVARS  = ("gm", "gds", "cgg", "cgsol", "cgdol", "vgt", "vdss")

COLUMNS = ("l_um", "vds_v", "vgs_v", "id_ua_um", "gm_id", "gm_gds", "ft_ghz", "vov_v", "vdsat_v")
FORMATS = ("{:.2f}", "{:.2f}", "{:.3f}", "{:.5g}", "{:.4g}", "{:.4g}", "{:.4g}", "{:.4f}", "{:.4f}")

# gm is compared with the slope of ID only above this current per um
FLOOR = 1e-9


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(setup, device, wrfile):
    model, sign = DEVICES[device]
    lines = [f"* gm/ID sweep of {model}", setup.preamble(stdcells=False)]
    vectors = []
    for i, length in enumerate(LENGTHS):
        for j, vds in enumerate(DRAIN):
            name = f"m{i}{j}"
            lines.append(mos(name, f"d{name}", "g", "0", "0", model, WIDTH, length))
            lines.append(f"Vd{name} d{name} 0 {sign * vds}")
            instance = f"@n.x{name}.n{model}"
            vectors.append(f"i(vd{name})")
            vectors += [f"{instance}[{var}]" for var in OPVARS]
    lines += [
        "Vg g 0 0",
        ".control",
        "save " + " ".join(vectors),
        f"dc vg 0 {sign * VMAX} {sign * STEP}",
        f"wrdata {wrfile} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", len(vectors)


# ------------------------------------------------------------------------------
# Derived columns
# ------------------------------------------------------------------------------

def derive(vgs, current, gm, gds, cgg, width=WIDTH, tolerance=0.05):
    """Per-width current, gm/ID, intrinsic gain and fT from magnitudes at one VDS.

    cgg must already hold the overlap capacitances. gm is checked against the slope of
    ID so that a wrong vector or a lost sign stops the sweep."""
    arrays = [np.asarray(x, dtype=float) for x in (vgs, current, gm, gds, cgg)]
    vgs, current, gm, gds, cgg = arrays
    if any(a.ndim != 1 or a.shape != vgs.shape for a in arrays) or vgs.size < 5:
        raise TableError("sweep vectors must be equal 1-D arrays of five or more points")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise TableError("sweep holds a non-finite value")
    if np.any(np.diff(vgs) <= 0):
        raise TableError("VGS must rise through the sweep")
    if np.any(current <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
        raise TableError("ID, gds and Cgg must be positive magnitudes")

    slope = np.gradient(current, vgs, edge_order=2)
    inside = current / width > FLOOR
    inside[[0, -1]] = False
    if not inside.any():
        raise TableError("no point of the sweep lies above the current floor")
    error = np.abs(gm[inside] / slope[inside] - 1)
    if error.max() > tolerance:
        raise TableError(f"gm departs from dID/dVGS by {100 * error.max():.1f} %")

    return {
        "id_ua_um": 1e6 * current / width,
        "gm_id":    gm / current,
        "gm_gds":   gm / gds,
        "ft_ghz":   1e-9 * gm / (2 * np.pi * cgg),
    }


def sweep(corner, device, workdir):
    setup = Setup.standalone(corner, workdir, cells=[])
    wrfile = f"gmid_{device}.txt"
    text, count = deck(setup, device, wrfile)
    run(text, f"gmid_{device}", workdir)
    vgs, data = read_wrdata(pathlib.Path(workdir) / wrfile, count)
    vgs = np.abs(vgs)

    rows = []
    stride = 1 + len(OPVARS)
    for i, length in enumerate(LENGTHS):
        for j, vds in enumerate(DRAIN):
            block = data[:, (i * len(DRAIN) + j) * stride:][:, :stride]
            current = np.abs(block[:, 0])
            gm, gds, cgg, cgsol, cgdol, vgt, vdss = block[:, 1:].T
            columns = derive(vgs, current, gm, gds, cgg + cgsol + cgdol)
            for k in range(vgs.size):
                rows.append((length, vds, vgs[k], columns["id_ua_um"][k], columns["gm_id"][k],
                             columns["gm_gds"][k], columns["ft_ghz"][k], vgt[k], vdss[k]))
    return setup, rows


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of sg13_lv_nmos and sg13_lv_pmos")
    parser.add_argument("--corner", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--device", nargs="+", default=list(DEVICES))
    parser.add_argument("--out", type=pathlib.Path, default=TABLES)
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "tables")
    args = parser.parse_args(argv)

    for corner in args.corner:
        for device in args.device:
            setup, rows = sweep(corner, device, args.work / corner)
            name = f"gmid_{device}_{corner}.csv"
            model, sign = DEVICES[device]
            note = (f"{name} generated by make tables (python3 -m sweep.gmid) at corner {corner} "
                    f"(mos_{setup.process}, {setup.temp:g} C), {model} W = {WIDTH:g} um ng = 1 VSB = 0")
            if sign < 0:
                note += ", VDS VGS and ID given as magnitudes"
            write_table(args.out / name, note, COLUMNS, rows, FORMATS)
            print(f"{args.out / name}: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
