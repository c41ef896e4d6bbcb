#!/usr/bin/env python3
# ==============================================================================
# charge_pump.py : gdstk layout of the charge pump and its drivers
# ==============================================================================

import argparse
import os
import pathlib

import gdstk

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
SALBLOCK  = (28, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
MIM       = (36, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
HEATRES   = (52, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
EXTBLOCK  = (111, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES   = (128, 0)
VMIM      = (129, 0)
TEXT3     = (30, 25)

# ------------------------------------------------------------------------------
# Drawing rules (um)
# ------------------------------------------------------------------------------

GRID        = 0.005
CONT_SIZE   = 0.16
CONT_PITCH  = 0.36       # 0.2 space, the wider spacing of large contact arrays
CONT_ENC    = 0.07
VIA_SIZE    = 0.19
VIA_END     = 0.05       # endcap of every metal round a via
STRAP       = 0.28       # source and drain Metal1, holds a Via1 with 0.045 each side
SD          = 0.42       # diffusion beside a gate: contact 0.13 clear of the poly
SD_SHORT    = 0.74       # gate stub 0.43 clear of the source and drain stubs
GATE_EXT    = 0.18
PAD         = 0.30       # poly head round the gate contact
DEVICE_GAP  = 0.30
WIRE        = 0.20       # Metal2 stubs, Metal3 tracks, Metal4 spines
PITCH       = 0.50
TRACK_GAP   = 0.60       # between two nets sharing a track
DRIVE_CLEAR = 1.50       # a drive column from any other net's but vss
SWITCH_JOG  = 0.30       # steering gate drain stubs, midway between their neighbours
TAP_GAP_N   = 0.60       # ptap below NMOS gates, clear of the poly ends
TAP_GAP_P   = 0.70       # ntap 0.4 clear of the PMOS pSD
TAP_HEIGHT  = 0.36
NWELL_ENC   = 0.31
PSD_ENC     = 0.30

# ------------------------------------------------------------------------------
# Device sizes: one finger of each kind (type, W, L)
# ------------------------------------------------------------------------------

# Every multi-finger transistor of the schematic is drawn as repeated fingers
# of these units, and the binary legs take 1, 2, 4 and 8 of them
UNIT = {
    "source":     ("pmos", 8.0, 4.0),
    "sink":       ("nmos", 4.0, 4.0),
    "cascode":    ("nmos", 4.0, 1.0),
    "follower_n": ("nmos", 4.0, 2.0),    # half of Mfn_inp or Mfn_inm, for an ABBA pair
    "follower_p": ("pmos", 8.0, 2.0),
    "output":     ("pmos", 8.0, 1.0),
}
SWITCH_W    = (0.3, 0.6, 1.2, 2.4)     # steering gates of legs 0 to 3
SWITCH_L    = 0.13
SWITCH_INSET = 20.1                    # steering row's first gate from the row's left end
DELAY_W     = {"nmos": 0.8, "pmos": 1.12}
DELAY_FINGERS = 2                      # PMOS fingers of each delay gate
BUFFER      = "sg13g2_inv_2"           # final stage of every gate drive
RCAS        = (0.5, 29.0)              # rppd W, L
RZ          = (0.5, 11.0)
CDUMMY      = (18.0, 18.0)             # cap_cmim W, L
CC          = (32.0, 32.0)

# Metal4 columns of every net at the x where the pump drawn with leg enables had
# them. Left to the placer once the enable nets were gone, and before the drive
# columns had vss guards, leg 3's drive columns moved 12 um and leg 3 left 1.8 fC
# a cycle (extracted, tt). A net not listed goes as near its stubs as it can.
COLUMN_AT = {
    "sw_upb3": 13, "sw_up3": 14, "fp_s": 14, "sw_upb2": 15, "up_d": 22.5, "up_n": 23.5,
    "snk_s0": 26, "sw_upb1": 27.5, "sw_up1": 28.5, "sw_upb0": 29.5, "vdd": 31,
    "src2": 33.5, "src1": 34, "snk_s1": 34.5, "fp_m": 35.5, "sw_up0": 36,
    "snk_s3": 37.5, "snk3": 38, "snk_s2": 38.5, "fn_m": 38.5, "vctrl": 39.5,
    "src0": 41, "fx": 41, "src3": 42, "snk0": 42.5, "sw_up2": 44, "ref_s": 45,
    "ibias": 45.5, "nbias": 46.5, "snk1": 47, "snk2": 48.5, "pref_s": 49.5,
    "pbias": 50.5, "sw_dn3": 52, "sw_dnb3": 53.5, "sw_dnb2": 54.5, "sw_dn2": 55.5,
    "dn_d": 57, "sw_dnb1": 58.5, "dn_n": 60.5, "sw_dn1": 63.5, "sw_dnb0": 64.5,
    "sw_dn0": 74.5
}

# Common-centroid order of the 15 leg units, leg 0 in the middle and leg k in
# every 2^(4-k)th place
CENTROID = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Block:
    def __init__(self):
        self.library = gdstk.Library("charge_pump", unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell("charge_pump")
        self.terminals = []            # (x, y, net) foot of a Metal2 stub

    def rect(self, layer, x0, y0, x1, y1, cell=None):
        (cell or self.top).add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                               layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contacts(self, x, y0, y1):
        """One column of contacts centred in [y0, y1]."""
        count = int((y1 - y0 - CONT_SIZE) / CONT_PITCH + 1e-6) + 1
        start = (y0 + y1) / 2 - (count - 1) * CONT_PITCH / 2
        for index in range(count):
            self.square(CONT, x, start + index * CONT_PITCH, CONT_SIZE)

    def via1(self, x, y, net, jog=0.0):
        """Via1 at (x, y), its stub rising jog to the right of it."""
        self.square(VIA1, x, y, VIA_SIZE)
        if jog:
            self.rect(METAL2, x - WIRE / 2 - VIA_END, y - WIRE / 2, x + jog + WIRE / 2, y + WIRE / 2)
        self.terminals.append((snap(x + jog), snap(y), net))

    # --------------------------------------------------------------------------
    # Transistor finger
    # --------------------------------------------------------------------------

    def mos(self, x, y, w, l, drain, gate, source):
        """One finger with its bottom-left corner of diffusion at (x, y); returns its right edge."""
        sd = SD_SHORT if l < 0.5 else SD
        x_gate = x + sd
        right = x + 2 * sd + l
        self.rect(ACTIV, x, y, right, y + w)
        self.rect(GATPOLY, x_gate, y - GATE_EXT, x_gate + l, y + w + 0.23)
        center = x_gate + l / 2
        head = max(l, PAD)
        self.rect(GATPOLY, center - head / 2, y + w + 0.23, center + head / 2, y + w + 0.53)
        self.square(CONT, center, y + w + 0.38, CONT_SIZE)
        self.rect(METAL1, center - 0.15, y + w + 0.22, center + 0.15, y + w + 0.58)
        self.via1(center, y + w + 0.40, gate)
        for x_strap, net in ((x + sd / 2, source), (right - sd / 2, drain)):
            self.contacts(x_strap, y + CONT_ENC, y + w - CONT_ENC)
            self.rect(METAL1, x_strap - STRAP / 2, y - 0.05, x_strap + STRAP / 2, y + w)
            # A switched node's stub steps away from the gate stub beside it, whose
            # edges it would otherwise pick up along their common rise.
            jog = SWITCH_JOG if net == drain and is_switched(net) else 0.0
            self.via1(x_strap, y + w - 0.145, net, jog)
        return right

    # --------------------------------------------------------------------------
    # Poly resistor, as the kit's rppd cell with no bend
    # --------------------------------------------------------------------------

    def rppd(self, x, y, w, l, left, right):
        """Body along x from (x, y), heads beyond each end; returns the right edge."""
        body = (x + 0.43, x + 0.43 + l)
        self.rect(POLYRES, body[0], y, body[1], y + w)
        self.rect(HEATRES, body[0], y, body[1], y + w)
        self.rect(SALBLOCK, body[0], y - 0.2, body[1], y + w + 0.2)
        self.rect(GATPOLY, x, y, body[1] + 0.43, y + w)
        self.rect(PSD, x - 0.18, y - 0.18, body[1] + 0.61, y + w + 0.18)
        self.rect(EXTBLOCK, body[0], y - 0.2, body[1], y + w + 0.2)
        self.rect(EXTBLOCK, x - 0.18, y - 0.18, body[0], y + w + 0.18)
        self.rect(EXTBLOCK, body[1], y - 0.18, body[1] + 0.61, y + w + 0.18)
        for x_head, net in ((x + 0.15, left), (body[1] + 0.28, right)):
            self.rect(CONT, x_head - 0.08, y + 0.07, x_head + 0.08, y + w - 0.07)
            self.rect(METAL1, x_head - 0.15, y + 0.02, x_head + 0.15, y + w - 0.02)
            self.via1(x_head, y + w / 2, net)
        return body[1] + 0.43

    # --------------------------------------------------------------------------
    # MIM capacitor, as the kit's cap_cmim
    # --------------------------------------------------------------------------

    def mim(self, x, y, w, l):
        """Plates from (x, y); the bottom plate runs on 1.2 um below for its Via4.
        Returns the top of the TopMetal1 plate."""
        self.rect(MIM, x, y, x + w, y + l)
        self.rect(METAL5, x - 0.6, y - 1.2, x + w + 0.6, y + l + 0.6)
        columns = int((w - 0.72 + 0.84) / 1.26 + 1e-6)
        rows = int((l - 0.72 + 0.84) / 1.26 + 1e-6)
        x_offset = snap((w - (columns * 1.26 - 0.84 + 0.72)) / 2)
        y_offset = snap((l - (rows * 1.26 - 0.84 + 0.72)) / 2)
        for i in range(columns):
            for j in range(rows):
                self.square(VMIM, x + x_offset + 0.57 + i * 1.26, y + y_offset + 0.57 + j * 1.26, 0.42)
        self.rect(TOPMETAL1, x + x_offset - 0.06, y + y_offset - 0.06, x + w - x_offset + 0.06, y + l - y_offset + 0.06)
        return y + l - y_offset + 0.06

    # --------------------------------------------------------------------------
    # Kit standard cell
    # --------------------------------------------------------------------------

    def stdcell(self, cell, x, y, pins):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))
        for pin, net in pins.items():
            px, py = PIN_VIA[cell.name][pin]
            self.via1(x + px, y + py, net, PIN_JOG.get(cell.name, {}).get(pin, 0.0))
        return x + cell.bounding_box()[1][0] - 0.24


# Via1 places on the standard cells' Metal1 pins, inside each pin shape with
# the endcaps that Via1 needs
PIN_VIA = {
    "sg13g2_inv_1":   {"A": (0.465, 1.685), "Y": (0.97, 1.30)},
    "sg13g2_inv_2":   {"A": (0.445, 1.685), "Y": (1.23, 1.685)},
    "sg13g2_nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 2.50)},
    "sg13g2_nand2_2": {"A": (1.92, 2.025), "B": (0.96, 1.665), "Y": (1.44, 1.90)},
    "sg13g2_nor2_1":  {"A": (0.515, 1.685), "B": (1.41, 1.685), "Y": (1.41, 2.70)},
    "sg13g2_nor2_2":  {"A": (0.94, 1.685), "B": (1.96, 1.685), "Y": (1.935, 2.47)},
}

# A NOR's B pin lies under its output in the same column, so B's stub rises
# from a Metal2 jog to the right, clear of Y's and of the next cell's stubs
PIN_JOG = {"sg13g2_nor2_1": {"B": 0.49}, "sg13g2_nor2_2": {"B": 0.54}}


# ------------------------------------------------------------------------------
# Rows, bottom to top
# ------------------------------------------------------------------------------

def finger(unit, name, drain, gate, source):
    kind, w, l = UNIT[unit]
    return (kind, w, l, name, drain, gate, source)


def dummy(unit):
    rail = "vdd" if UNIT[unit][0] == "pmos" else "vss"
    return finger(unit, "dummy", rail, rail, rail)


def legs(unit, name, nets):
    """The 15 leg units in common-centroid order."""
    return [finger(unit, f"{name}{k}", *nets(k)) for k in CENTROID]


def small(kind, w, name, drain, gate, source):
    return (kind, w, SWITCH_L, name, drain, gate, source)


def rows():
    sink = lambda *nets: finger("sink", *nets)
    cascode = lambda *nets: finger("cascode", *nets)
    source = lambda *nets: finger("source", *nets)

    # Leg sources, sinks and cascodes round their references, each side the
    # image of the other. Mref has five units, so its odd one sits on the right.
    ref, pref = sink("Mref", "ref_s", "nbias", "vss"), sink("Mpref", "pref_s", "nbias", "vss")
    sinks = ([dummy("sink"), pref, ref, ref] + legs("sink", "Msnk", lambda k: (f"snk_s{k}", "nbias", "vss"))
             + [ref, ref, ref, pref, dummy("sink")])
    ref_c, pref_c = cascode("Mref_c", "nbias", "ibias", "ref_s"), cascode("Mpref_c", "pbias", "ibias", "pref_s")
    cascodes = ([dummy("cascode"), pref_c, ref_c, ref_c]
                + legs("cascode", "Mcas", lambda k: (f"snk{k}", "ibias", f"snk_s{k}"))
                + [ref_c, ref_c, ref_c, pref_c, dummy("cascode")])
    diode, tail_p = source("Mpdiode", "pbias", "pbias", "vdd"), source("Mfp_tail", "fp_s", "pbias", "vdd")
    sources = ([dummy("source"), tail_p, diode] + legs("source", "Msrc", lambda k: (f"src{k}", "pbias", "vdd"))
               + [diode, tail_p, dummy("source")])

    # Follower: pairs as ABBA, the mirror and output sinks split about them
    inp, inm = finger("follower_n", "Mfn_inp", "fx", "vctrl", "fn_s"), finger("follower_n", "Mfn_inm", "fn_m", "dummy", "fn_s")
    tail, out_ld = sink("Mfn_tail", "fn_s", "nbias", "vss"), sink("Mf2_ld", "dummy", "nbias", "vss")
    follower_n = ([dummy("sink"), tail] + [out_ld] * 4
                  + [sink("Mfp_ld1", "fp_c1", "fp_m", "vss"), cascode("Mfp_cas1", "fp_m", "ibias", "fp_c1"),
                     dummy("follower_n"), inp, inm, inm, inp, dummy("follower_n"),
                     cascode("Mfp_cas2", "fx", "ibias", "fp_c2"), sink("Mfp_ld2", "fp_c2", "fp_m", "vss")]
                  + [out_ld] * 4 + [tail, dummy("sink")])
    inp, inm = finger("follower_p", "Mfp_inp", "fx", "vctrl", "fp_s"), finger("follower_p", "Mfp_inm", "fp_m", "dummy", "fp_s")
    stage = finger("output", "Mf2", "dummy", "fx", "vdd")
    follower_p = [dummy("follower_p"), stage, inp, inm, inm, inp, stage, dummy("follower_p")]
    loads = [dummy("source"), source("Mfn_ld1", "fn_m", "fn_m", "vdd"), source("Mfn_ld2", "fx", "fn_m", "vdd"),
             dummy("source")]

    # Steering gates: UP legs mirrored against DN legs, the vctrl side of every
    # pair facing the middle, and both polarities in the same columns
    switch = {"nmos": [], "pmos": []}
    for path, node, order in (("up", "src", (3, 2, 1, 0)), ("dn", "snk", (0, 1, 2, 3))):
        for k in order:
            w, on, off = SWITCH_W[k], f"sw_{path}{k}", f"sw_{path}b{k}"
            out = {"nmos": small("nmos", w, f"M{path}_o{k}n", f"{node}{k}", on, "vctrl"),
                   "pmos": small("pmos", w, f"M{path}_o{k}p", f"{node}{k}", off, "vctrl")}
            side = {"nmos": small("nmos", w, f"M{path}_d{k}n", f"{node}{k}", off, "dummy"),
                    "pmos": small("pmos", w, f"M{path}_d{k}p", f"{node}{k}", on, "dummy")}
            for kind in switch:
                pair = [side[kind], out[kind]]
                switch[kind] += pair if path == "up" else pair[::-1]

    delay = {"nmos": [small("nmos", DELAY_W["nmos"], f"Mdly_{p}n", f"{p}_n", "vdd", f"{p}_d") for p in ("up", "dn")],
             "pmos": [small("pmos", DELAY_W["pmos"], f"Mdly_{p}p", f"{p}_n", "vss", f"{p}_d")
                      for p in ("up", "dn") for _ in range(DELAY_FINGERS)]}

    # Each path's delay gate beside its own steering gates. The row keeps the inset
    # that the leg enables once filled, because the offset follows the gate-net
    # routing: drawn from the left end, the same gates left 482 ps at tt (extracted).
    def switch_row(kind):
        up, dn = delay[kind][:len(delay[kind]) // 2], delay[kind][len(delay[kind]) // 2:]
        return [["inset"], up + switch[kind] + dn]

    # Drivers, UP on the left and DN mirrored on the right of the leg inverters
    inverters = [("sg13g2_inv_1", {"A": f"leg{k}", "Y": f"leg{k}_b"}) for k in range(4)]
    drivers = []
    for path in ("up", "dn"):
        side = [("sg13g2_nand2_2", {"A": path, "B": "en", "Y": f"{path}_n"}),
                ("sg13g2_inv_2", {"A": f"{path}_n", "Y": f"{path}_p"})]
        for k in range(4):
            side += [("sg13g2_nand2_1", {"A": f"{path}_p", "B": f"leg{k}", "Y": f"pre_{path}b{k}"}),
                     (BUFFER, {"A": f"pre_{path}b{k}", "Y": f"sw_{path}{k}"}),
                     ("sg13g2_nor2_1", {"A": f"{path}_d", "B": f"leg{k}_b", "Y": f"pre_{path}{k}"}),
                     (BUFFER, {"A": f"pre_{path}{k}", "Y": f"sw_{path}b{k}"})]
        drivers += side + inverters if path == "up" else side[::-1]

    return [
        ("nmos",  [sinks]),
        ("nmos",  [cascodes, ["rcas"]]),
        ("cells", [drivers]),
        ("nmos",  switch_row("nmos")),
        ("pmos",  switch_row("pmos")),
        ("pmos",  [sources]),
        ("pmos",  [follower_p, loads]),
        ("nmos",  [follower_n, ["rz"]]),
    ]


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

PORTS = ["up", "dn", "leg0", "leg1", "leg2", "leg3", "en", "ibias", "vctrl", "vdd", "vss"]


# Gate-net pairs of every leg and path: the vctrl gate's NMOS net, then its complement
PAIR_ORDER = [(f"sw_{path}{k}", f"sw_{path}b{k}") for path in ("up", "dn") for k in range(4)]


def is_drive(net):
    return net.startswith("sw_")


def is_switched(net):
    return net[:3] in ("src", "snk") and net[3:].isdigit()


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

X0 = 2.0


def driver_width(drivers, cells):
    return sum(cells[name].bounding_box()[1][0] - 0.24 for name, _ in drivers)


def place_row(block, kind, groups, y, cells, x_cells=X0):
    """Draws one row with its well tie from height y; returns its right edge and top."""
    if kind == "cells":
        x = x_cells
        for name, pins in groups[0]:
            x = block.stdcell(cells[name], x, y + 0.22, pins)
        block.rect(METAL1, X0 - 2.0, y, x_cells, y + 0.44)
        block.rect(METAL1, X0 - 2.0, y + 3.78, x_cells, y + 4.22)
        block.via1(X0 - 1.0, y + 0.22, "vss")
        block.via1(X0 - 1.6, y + 4.0, "vdd")
        return x, y + 4.39

    tap_gap = TAP_GAP_P if kind == "pmos" else TAP_GAP_N
    y_tap = y + 0.5
    y_row = y_tap + TAP_HEIGHT + tap_gap
    x = X0
    tallest = 0.0
    for group in groups:
        for device in group:
            if device == "inset":
                x += SWITCH_INSET - 1.0
                continue
            if device in ("rcas", "rz"):
                w, l = RCAS if device == "rcas" else RZ
                ends = ("ibias", "nbias") if device == "rcas" else ("fz", "fx")
                # raised so its EXTBlock keeps 0.31 from the tap's pSD
                x = block.rppd(x + 0.5, y_row + 0.5, w, l, *ends) + 1.0
                tallest = max(tallest, w + 0.5)
                continue
            dtype, w, l, _, drain, gate, source = device
            assert dtype == kind, device
            x = block.mos(x, y_row, w, l, drain, gate, source) + DEVICE_GAP
            tallest = max(tallest, w)
        x += 1.0
    pad_top = y_row + tallest + 0.58

    # well tie along the row, fed from its left end
    block.rect(ACTIV, X0 - 1.2, y_tap, x, y_tap + TAP_HEIGHT)
    block.rect(METAL1, X0 - 1.2, y_tap + 0.04, x, y_tap + TAP_HEIGHT - 0.04)
    x_cont = X0 - 1.0
    while x_cont < x - 0.2:
        block.square(CONT, x_cont, y_tap + TAP_HEIGHT / 2, CONT_SIZE)
        x_cont += 2 * CONT_PITCH
    if kind == "pmos":
        block.rect(NWELL, X0 - 1.2 - NWELL_ENC, y_tap - NWELL_ENC, x + NWELL_ENC, pad_top + NWELL_ENC)
        block.rect(PSD, X0 - PSD_ENC, y_row - PSD_ENC, x - 1.0 - DEVICE_GAP + PSD_ENC, pad_top + 0.1)
        block.via1(X0 - 1.0, y_tap + TAP_HEIGHT / 2, "vdd")
        return x, pad_top + NWELL_ENC
    block.rect(PSD, X0 - 1.3, y_tap - 0.1, x + 0.1, y_tap + TAP_HEIGHT + 0.1)
    block.via1(X0 - 1.0, y_tap + TAP_HEIGHT / 2, "vss")
    return x, pad_top


def paired_tracks(spans, kind):
    """Two adjacent tracks for each gate-net pair from its span {(on, off): (left, right)},
    the net of the row's vctrl gate below: on in an NMOS row, off in a PMOS row."""
    tracks = []
    for track in pack([(pair, *span) for pair, span in spans.items()]):
        lower = [on if kind == "nmos" else off for on, off in track]
        upper = [off if kind == "nmos" else on for on, off in track]
        tracks += [lower, upper]
    return tracks


def check_stubs(terminals):
    """Stubs of one row must keep the Metal2 pitch."""
    xs = sorted(x for x, _, _ in terminals)
    for a, b in zip(xs, xs[1:]):
        if b - a < WIRE + 0.21 - 1e-6:
            raise SystemExit(f"stubs at x = {a} and {b} are closer than the Metal2 pitch")


def pack(intervals):
    """Left-edge packing of (net, left, right) onto the fewest tracks; returns [[net]]."""
    tracks, ends = [], []
    for net, left, right in sorted(intervals, key=lambda item: item[1]):
        for index, end in enumerate(ends):
            if end + TRACK_GAP < left:
                tracks[index].append(net)
                ends[index] = right
                break
        else:
            tracks.append([net])
            ends.append(right)
    return tracks


def build(out):
    block = Block()
    kit = gdstk.read_gds(str(STDCELLS))
    cells = {c.name: c for c in kit.cells}
    layout_rows = rows()
    drivers = next(groups[0] for kind, groups in layout_rows if kind == "cells")
    for name in sorted({name for name, _ in drivers}):
        block.library.add(cells[name])

    # --------------------------------------------------------------------------
    # Rows, each drawn at height 0 into a cell of its own and moved up later.
    # The stubs of row i land in channel i, just above it.
    # --------------------------------------------------------------------------

    final = block.top
    right_edge = 0.0
    drawn = [None] * len(layout_rows)  # (row cell, height, terminals) of each row
    # the cells row is drawn last, centred under the steering gates
    x_cells = None
    for index in sorted(range(len(layout_rows)), key=lambda i: layout_rows[i][0] == "cells"):
        kind, groups = layout_rows[index]
        block.top = gdstk.Cell("row")
        first = len(block.terminals)
        width, top = place_row(block, kind, groups, 0.0, cells, x_cells or X0)
        terminals = block.terminals[first:]
        if kind == "nmos" and "vctrl" in {t[2] for t in terminals} and x_cells is None:
            gates = [t[0] for t in terminals if t[2] == "vctrl"]
            x_cells = max(X0, (min(gates) + max(gates)) / 2 - driver_width(drivers, cells) / 2)
        right_edge = max(right_edge, width)
        check_stubs(terminals)
        drawn[index] = (block.top, top, terminals)
    channels = [terminals for _, _, terminals in drawn]
    drawn = [(cell, top) for cell, top, _ in drawn]
    block.top = final
    cap_level = len(channels)

    # --------------------------------------------------------------------------
    # Columns: one Metal4 column for each net that spans channels, as near its
    # stubs as the columns already placed allow. The columns of vss, fz and
    # dummy run on to the top, where the capacitor plates meet them.
    # --------------------------------------------------------------------------

    x_caps = (snap(right_edge - CC[0] - 3.0 - CDUMMY[0] - 3.0), snap(right_edge - CC[0] - 0.6))
    x_island = x_caps[0] - 2.5
    span, stubs = {}, {}
    for index, terminals in enumerate(channels):
        for x, _, net in terminals:
            low, high = span.get(net, (index, index))
            span[net] = (min(low, index), max(high, index))
            stubs.setdefault(net, []).append(x)
    columns = [("vss", x_caps[0] + 1.0, span["vss"][0], cap_level),
               ("fz", x_caps[1] + 1.0, span["fz"][0], cap_level),
               ("dummy", x_island, span["dummy"][0], cap_level)]

    # A drive column beside a switched node couples its edge into that node, and the
    # charge then leaves through whichever gate is on, so drives keep DRIVE_CLEAR from
    # every column but their own kind and vss.
    def clearance(net, other):
        if "vss" in (net, other) or not (is_drive(net) or is_drive(other)):
            return PITCH
        if is_drive(net) and is_drive(other):
            return 2 * PITCH
        return DRIVE_CLEAR

    def free(x, low, high, net="vss"):
        return all(abs(x - x2) > clearance(net, net2) - 1e-6 or high < low2 or high2 < low
                   for net2, x2, low2, high2 in columns)

    def place(net, low, high):
        want = COLUMN_AT.get(net, sorted(stubs[net])[len(stubs[net]) // 2])
        for step in range(2000):
            for x in (want + step * PITCH, want - step * PITCH):
                x = snap(X0 + round((x - X0) / PITCH) * PITCH)
                if x > X0 and free(x, low, high, net):
                    columns.append((net, x, low, high))
                    return x
        raise SystemExit(f"no room for the column of {net}")

    # A drive column gets a vss column on each side, drawn over its whole length.
    # Unguarded, leg 2's drive column ran 1.3 um from leg 0's sink column for 28 um
    # (1.2 fF), and code 5 left 0.73 fC more than legs 0 and 2 apart (extracted, tt).
    placed = {net for net, *_ in columns}
    guards = {}                        # x of a drive's vss column: the drive net
    for net in sorted((n for n in span if span[n][0] < span[n][1] and n not in placed),
                      key=lambda n: span[n][0] - span[n][1]):
        low, high = span[net]
        x = place(net, low, high)
        if net == "vctrl" or is_drive(net):
            for shield in (x - PITCH, x + PITCH):
                if free(shield, low, high):
                    columns.append(("vss", shield, low, high))
                    if is_drive(net):
                        guards[shield] = net

    # --------------------------------------------------------------------------
    # Tracks: drives nearest the row, vctrl last between two vss shields, the
    # rest packed in between
    # --------------------------------------------------------------------------

    all_intervals = []
    for index, terminals in enumerate(channels):
        reach = {}
        for x, _, net in terminals:
            reach.setdefault(net, []).append(x)
        for net, x, low, high in columns:
            if net in reach and low <= index <= high:
                reach[net].append(x)
        all_intervals.append({net: (min(xs) - 0.3, max(max(xs), min(xs) + 0.6) + 0.3)
                              for net, xs in reach.items()})

    # The two gate nets of a leg's path take adjacent tracks at the same place in
    # both steering channels, the vctrl gate's net below in each. Every switched
    # node then runs beside both nets of its pair for the same length, so their
    # opposite edges cancel. Tracks packed apart in the two channels left leg 0's
    # source node 0.26 fF nearer one net of its pair than the other.
    steering = [index for index, (kind, _) in enumerate(layout_rows)
                if kind in ("nmos", "pmos") and any(is_drive(n) and n in all_intervals[index] for n in PAIR_ORDER[0])]
    union = {}
    for on, off in PAIR_ORDER:
        ends = [all_intervals[i][n] for i in steering for n in (on, off) if n in all_intervals[i]]
        if ends:
            union[on, off] = (min(e[0] for e in ends), max(e[1] for e in ends))

    channel_tracks = []
    for index, intervals in enumerate(all_intervals):
        if index in steering:
            drives = paired_tracks(union, layout_rows[index][0])
        else:
            drives = pack([(n, *intervals[n]) for n in intervals if is_drive(n)])
        plain = pack([(n, *intervals[n]) for n in intervals if not is_drive(n) and n not in ("vss", "vctrl")])
        # one empty track keeps the drives off the switched nodes' tracks
        tracks = drives + [[]] + plain if drives and plain else drives + plain
        if "vctrl" in intervals:
            left, right = intervals["vctrl"]
            shield_x = [x for net, x, low, high in columns if net == "vss" and low <= index <= high]
            below = intervals.get("vss", (left, right))
            shield_x = [x - 0.3 for x in shield_x] + [x + 0.3 for x in shield_x]
            intervals["vss"] = (min(left, below[0], *shield_x), max(right, below[1], *shield_x))
            intervals["vss#"] = (min(left, *shield_x), max(right, *shield_x))
            tracks += [["vss"], ["vctrl"], ["vss#"]]
        elif "vss" in intervals:
            tracks.append(["vss"])
        channel_tracks.append((tracks, intervals))

    # --------------------------------------------------------------------------
    # Heights: rows and channels stacked from the bottom
    # --------------------------------------------------------------------------

    track_y = []                       # {net: y} of each channel
    y = 0.0
    for index, (tracks, _) in enumerate(channel_tracks):
        cell, height = drawn[index]
        for polygon in cell.polygons:
            block.top.add(polygon.copy().translate(0, snap(y)))
        for reference in cell.references:
            block.top.add(gdstk.Reference(reference.cell, (reference.origin[0], snap(reference.origin[1] + y))))
        channels[index] = [(x, snap(yv + y), n) for x, yv, n in channels[index]]
        y += height + 0.8
        ys = {}
        for track in tracks:
            for net in track:
                ys[net] = snap(y)
            y += PITCH
        track_y.append(ys)
        y += 0.5
    # The plates lie over the follower rows, their tops level with the last channel
    y_cap = snap(y - CC[1] - 0.6)
    y_island = snap(y_cap + CDUMMY[1] / 2)

    # --------------------------------------------------------------------------
    # Stubs, tracks and columns
    # --------------------------------------------------------------------------

    for index, terminals in enumerate(channels):
        ys = track_y[index]
        for x, y_v, net in terminals:
            low, high = sorted((y_v, ys[net]))
            block.rect(METAL2, x - WIRE / 2, low - VIA_SIZE / 2 - VIA_END, x + WIRE / 2, high + VIA_SIZE / 2 + VIA_END)
            block.square(VIA2, x, ys[net], VIA_SIZE)
        for net, (left, right) in channel_tracks[index][1].items():
            y_t = ys[net]
            block.rect(METAL3, left, y_t - WIRE / 2, right, y_t + WIRE / 2)
            for name, x, low, high in columns:
                if name == net.rstrip("#") and low <= index <= high:
                    block.square(VIA3, x, y_t, VIA_SIZE)
            if net in PORTS and net not in {label.text for label in block.top.labels}:
                block.top.add(gdstk.Label(net, (snap(left + 0.3), y_t), layer=TEXT3[0], texttype=TEXT3[1]))

    def ends(index, net):
        return [y_t for name, y_t in track_y[index].items() if name.rstrip("#") == net]

    anchor = {"vss": y_cap - 0.8, "fz": y_cap - 0.8, "dummy": y_island}
    extent = {}
    for net, x, low, high in columns:
        levels = [y_t for index in range(low, min(high, cap_level - 1) + 1) for y_t in ends(index, net)]
        if high == cap_level:
            levels.append(anchor[net])
        extent[net, x] = (min(levels), max(levels))
    drive_x = {net: x for net, x, *_ in columns if is_drive(net)}
    for net, x, low, high in columns:
        bottom, top = extent[net, x]
        if net == "vss" and x in guards:
            guarded = extent[guards[x], drive_x[guards[x]]]
            bottom, top = min(bottom, guarded[0]), max(top, guarded[1])
        block.rect(METAL4, x - WIRE / 2, bottom - 0.15, x + WIRE / 2, top + 0.15)

    # --------------------------------------------------------------------------
    # Capacitors: Cdummy on vss, Cc on fz, top plates joined on TopMetal1 and
    # taken down beside Cdummy to the dummy column
    # --------------------------------------------------------------------------

    for x_cap, size in zip(x_caps, (CDUMMY, CC)):
        block.mim(x_cap, y_cap, *size)
        block.square(VIA4, x_cap + 1.0, y_cap - 0.8, VIA_SIZE)
    block.rect(TOPMETAL1, x_island - 0.82, y_island - 0.82, x_caps[1] + 2.0, y_island + 0.82)
    block.square(TOPVIA1, x_island, y_island, 0.42)
    block.square(METAL5, x_island, y_island, 0.82)
    block.square(VIA4, x_island, y_island, VIA_SIZE)

    out.parent.mkdir(parents=True, exist_ok=True)
    block.library.write_gds(str(out))
    return block


def main():
    parser = argparse.ArgumentParser(description="Writes the charge pump's GDS.")
    parser.add_argument("--out", default="build/gds/charge_pump.gds", type=pathlib.Path)
    args = parser.parse_args()
    block = build(args.out)
    (x0, y0), (x1, y1) = block.top.bounding_box()
    print(f"wrote {args.out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
