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
TEXT      = {METAL3: (30, 25), METAL4: (50, 25)}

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
TAP_GAP_N   = 0.60       # ptap below NMOS gates, clear of the poly ends
TAP_GAP_P   = 0.70       # ntap 0.4 clear of the PMOS pSD
TAP_HEIGHT  = 0.36
NWELL_ENC   = 0.31
PSD_ENC     = 0.30

# ------------------------------------------------------------------------------
# Device sizes: one finger of each kind (type, W, L)
# ------------------------------------------------------------------------------

# Every multi-finger transistor of the schematic is drawn as repeated fingers
# of these units, and the binary legs take 1, 2, 4 and 8 of them.
UNIT = {
    "source":    ("pmos", 8.0, 4.0),
    "sink":      ("nmos", 4.0, 4.0),
    "cascode":   ("nmos", 4.0, 1.0),
    "follower_n": ("nmos", 4.0, 2.0),
    "follower_p": ("pmos", 8.0, 2.0),
}
LEG_UNITS   = (1, 2, 4, 8)
SWITCH_W    = (0.3, 0.6, 1.2, 2.4)     # steering gates of legs 0 to 3
SWITCH_L    = 0.13
ENABLE_W    = 0.3
DELAY_W     = {"nmos": 0.4, "pmos": 1.12}
RCAS        = (0.5, 29.0)              # rppd W, L
CDUMMY      = (18.0, 18.0)             # cap_cmim W, L

# Common-centroid order of the 15 leg units, leg 0 in the middle
CENTROID = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Block:
    def __init__(self):
        self.library = gdstk.Library("charge_pump", unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell("charge_pump")
        self.terminals = []            # (x, y, net) landing of a Metal2 stub
        self.spine_extra = {}          # net: y a spine must reach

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

    def via1(self, x, y, net):
        self.square(VIA1, x, y, VIA_SIZE)
        self.terminals.append((snap(x), snap(y), net))

    # --------------------------------------------------------------------------
    # Transistor finger
    # --------------------------------------------------------------------------

    def mos(self, x, y, kind, w, l, drain, gate, source):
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
            self.via1(x_strap, y + w - 0.145, net)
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
    # Kit standard cell
    # --------------------------------------------------------------------------

    def stdcell(self, cells, name, x, y, pins):
        cell = cells[name]
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))
        for pin, net in pins.items():
            px, py = PIN_VIA[name][pin]
            self.via1(x + px, y + py, net)
        return x + cell.bounding_box()[1][0] - 0.24


# Via1 places on the standard cells' Metal1 pins, inside each pin shape
PIN_VIA = {
    "sg13g2_inv_1":   {"A": (0.465, 1.685), "Y": (0.97, 1.30)},
    "sg13g2_inv_4":   {"A": (0.96, 1.71), "Y": (2.39, 1.695)},
    "sg13g2_nand2_2": {"A": (1.92, 2.025), "B": (0.96, 1.665), "Y": (1.44, 1.90)},
}


# ------------------------------------------------------------------------------
# Rows, bottom to top
# ------------------------------------------------------------------------------

def leg_row(unit, name, nets, ends):
    """Legs in common-centroid order between the given end groups."""
    left, right = ends
    fingers = [f"{name}{leg}" for leg in CENTROID]
    return left + [(unit, f, *nets(int(f[-1]))) for f in fingers] + right


def rows():
    kind = lambda unit: UNIT[unit][0]
    dummy = lambda unit: (unit, "dummy", *(("vdd",) * 3 if kind(unit) == "pmos" else ("vss",) * 3))
    sinks = leg_row(
        "sink", "Msnk", lambda k: (f"snk_s{k}", f"sg{k}", "vss"),
        ([dummy("sink"), ("sink", "Mfn_tail", "fn_s", "nbias", "vss"),
          ("sink", "Mfp_ld1", "fp_m", "fp_m", "vss"),
          ("sink", "Mpref", "pref_s", "nbias", "vss")] + [("sink", "Mref", "ref_s", "nbias", "vss")] * 2,
         [("sink", "Mref", "ref_s", "nbias", "vss")] * 3 +
         [("sink", "Mpref", "pref_s", "nbias", "vss"), ("sink", "Mfp_ld2", "dummy", "fp_m", "vss"),
          ("sink", "Mfn_tail", "fn_s", "nbias", "vss"), dummy("sink")]))
    cascodes = leg_row(
        "cascode", "Mcas", lambda k: (f"snk{k}", f"cg{k}", f"snk_s{k}"),
        ([dummy("cascode"), ("cascode", "Mpref_c", "pbias", "ibias", "pref_s")]
         + [("cascode", "Mref_c", "nbias", "ibias", "ref_s")] * 2,
         [("cascode", "Mref_c", "nbias", "ibias", "ref_s")] * 3
         + [("cascode", "Mpref_c", "pbias", "ibias", "pref_s"), dummy("cascode")]))
    inp, inm = ("follower_n", "Mfn_inp", "fn_m", "vctrl", "fn_s"), ("follower_n", "Mfn_inm", "dummy", "dummy", "fn_s")
    follower_n = [dummy("follower_n"), inp, inm, inm, inp, dummy("follower_n")]
    sources = leg_row(
        "source", "Msrc", lambda k: (f"src{k}", f"pg{k}", "vdd"),
        ([dummy("source"), ("source", "Mfp_tail", "fp_s", "pbias", "vdd"),
          ("source", "Mfn_ld1", "fn_m", "fn_m", "vdd"), ("source", "Mpdiode", "pbias", "pbias", "vdd")],
         [("source", "Mpdiode", "pbias", "pbias", "vdd"), ("source", "Mfn_ld2", "dummy", "fn_m", "vdd"),
          ("source", "Mfp_tail", "fp_s", "pbias", "vdd"), dummy("source")]))
    inp, inm = ("follower_p", "Mfp_inp", "fp_m", "vctrl", "fp_s"), ("follower_p", "Mfp_inm", "dummy", "dummy", "fp_s")
    follower_p = [dummy("follower_p"), inp, inm, inm, inp, dummy("follower_p")]

    # Steering gates: UP legs mirrored against DN legs, the vctrl side of every
    # pair facing the middle, and both polarities in the same columns
    switch = {"nmos": [], "pmos": []}
    for path, drive, drive_b, node, legs in (("up", "sw_up", "sw_upb", "src", (3, 2, 1, 0)),
                                             ("dn", "sw_dn", "sw_dnb", "snk", (0, 1, 2, 3))):
        for k in legs:
            w = SWITCH_W[k]
            out = {"nmos": ("nmos", w, SWITCH_L, f"M{path}_o{k}n", f"{node}{k}", drive, "vctrl"),
                   "pmos": ("pmos", w, SWITCH_L, f"M{path}_o{k}p", f"{node}{k}", drive_b, "vctrl")}
            side = {"nmos": ("nmos", w, SWITCH_L, f"M{path}_d{k}n", f"{node}{k}", drive_b, "dummy"),
                    "pmos": ("pmos", w, SWITCH_L, f"M{path}_d{k}p", f"{node}{k}", drive, "dummy")}
            for polarity in switch:
                pair = [side[polarity], out[polarity]]
                switch[polarity] += pair if path == "up" else pair[::-1]

    enables = {"nmos": [], "pmos": []}
    for k in range(4):
        enables["nmos"] += [("nmos", ENABLE_W, SWITCH_L, f"Men_p{k}n", "pbias", f"leg{k}", f"pg{k}"),
                            ("nmos", ENABLE_W, SWITCH_L, f"Men_n{k}n", "ibias", f"leg{k}", f"cg{k}"),
                            ("nmos", ENABLE_W, SWITCH_L, f"Moff_n{k}", f"cg{k}", f"leg{k}_b", "vss"),
                            ("nmos", ENABLE_W, SWITCH_L, f"Men_s{k}n", "nbias", f"leg{k}", f"sg{k}"),
                            ("nmos", ENABLE_W, SWITCH_L, f"Moff_s{k}", f"sg{k}", f"leg{k}_b", "vss")]
        enables["pmos"] += [("pmos", ENABLE_W, SWITCH_L, f"Men_p{k}p", "pbias", f"leg{k}_b", f"pg{k}"),
                            ("pmos", ENABLE_W, SWITCH_L, f"Moff_p{k}", f"pg{k}", f"leg{k}", "vdd"),
                            ("pmos", ENABLE_W, SWITCH_L, f"Men_n{k}p", "ibias", f"leg{k}_b", f"cg{k}"),
                            ("pmos", ENABLE_W, SWITCH_L, f"Men_s{k}p", "nbias", f"leg{k}_b", f"sg{k}")]
    delay = {"nmos": [("nmos", DELAY_W["nmos"], SWITCH_L, f"Mdly_{p}n", f"{p}_n", "vdd", f"{p}_d") for p in ("up", "dn")],
             "pmos": [("pmos", DELAY_W["pmos"], SWITCH_L, f"Mdly_{p}p", f"{p}_n", "vss", f"{p}_d") for p in ("up", "dn")]}

    def units(entries):
        return [(UNIT[u][0], UNIT[u][1], UNIT[u][2], name, d, g, s) for u, name, d, g, s in entries]

    drivers = [("sg13g2_inv_1", {"A": f"leg{k}", "Y": f"leg{k}_b"}) for k in range(4)] + [
        ("sg13g2_nand2_2", {"A": "up", "B": "en", "Y": "up_n"}),
        ("sg13g2_inv_1",   {"A": "up_n", "Y": "up_p"}),
        ("sg13g2_inv_4",   {"A": "up_d", "Y": "sw_up"}),
        ("sg13g2_inv_4",   {"A": "up_p", "Y": "sw_upb"}),
        ("sg13g2_inv_4",   {"A": "dn_p", "Y": "sw_dnb"}),
        ("sg13g2_inv_4",   {"A": "dn_d", "Y": "sw_dn"}),
        ("sg13g2_inv_1",   {"A": "dn_n", "Y": "dn_p"}),
        ("sg13g2_nand2_2", {"A": "dn", "B": "en", "Y": "dn_n"})]

    return [
        ("cells",   drivers),
        ("nmos",    [units(sinks)]),
        ("nmos",    [units(cascodes), units(follower_n), ["rcas"]]),
        ("nmos",    [enables["nmos"], switch["nmos"], delay["nmos"]]),
        ("pmos",    [enables["pmos"], switch["pmos"], delay["pmos"]]),
        ("pmos",    [units(sources)]),
        ("pmos",    [units(follower_p)]),
    ]


# ------------------------------------------------------------------------------
# Track order in a channel and spine order at the right
# ------------------------------------------------------------------------------

# vctrl runs between vss shields, and the switch drives keep to the far side
DRIVES  = ["sw_up", "sw_upb", "sw_dn", "sw_dnb"]
SHIELDS = ["vss", "vctrl", "vss"]
PORTS   = ["up", "dn", "leg0", "leg1", "leg2", "leg3", "en", "ibias", "vctrl", "vdd", "vss"]


def track_order(nets):
    plain = sorted(n for n in nets if n not in DRIVES + SHIELDS)
    order = [n for n in DRIVES if n in nets] + plain
    if "vctrl" in nets:
        return order + SHIELDS
    return order + (["vss"] if "vss" in nets else [])


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

X0 = 2.0


def build(out):
    block = Block()
    kit = gdstk.read_gds(str(STDCELLS))
    cells = {c.name: c for c in kit.cells}
    used = {"sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_nand2_2"}
    for name in used:
        block.library.add(cells[name])

    channels = []                      # (row terminals, track y by net)
    y = 0.0
    right_edge = 0.0
    for kind, groups in rows():
        first = len(block.terminals)
        if kind == "cells":
            y_row = y + 0.22
            x = X0
            for name, pins in groups:
                x = block.stdcell(cells, name, x, y_row, pins)
            # rails run on to the left for their stubs
            block.rect(METAL1, X0 - 2.0, y_row - 0.22, X0, y_row + 0.22)
            block.rect(METAL1, X0 - 2.0, y_row + 3.56, X0, y_row + 4.0)
            block.via1(X0 - 1.0, y_row, "vss")
            block.via1(X0 - 1.6, y_row + 3.78, "vdd")
            top = y_row + 4.17
        else:
            tap_gap = TAP_GAP_P if kind == "pmos" else TAP_GAP_N
            y_tap = y + 0.5
            y_row = y_tap + TAP_HEIGHT + tap_gap
            x = X0
            tallest = 0.0
            for group in groups:
                for device in group:
                    if device == "rcas":
                        # raised so its EXTBlock keeps 0.31 from the tap's pSD
                        x = block.rppd(x + 0.5, y_row + 0.5, RCAS[0], RCAS[1], "ibias", "nbias") + DEVICE_GAP
                        tallest = max(tallest, RCAS[0])
                        continue
                    dtype, w, l, _, drain, gate, source = device
                    assert dtype == kind, device
                    x = block.mos(x, y_row, dtype, w, l, drain, gate, source) + DEVICE_GAP
                    tallest = max(tallest, w)
                x += 1.0
            x_end = x
            pad_top = y_row + tallest + 0.58
            # well tie along the row, fed from its left end
            block.rect(ACTIV, X0 - 1.2, y_tap, x_end, y_tap + TAP_HEIGHT)
            block.rect(METAL1, X0 - 1.2, y_tap + 0.04, x_end, y_tap + TAP_HEIGHT - 0.04)
            x_cont = X0 - 1.0
            while x_cont < x_end - 0.2:
                block.square(CONT, x_cont, y_tap + TAP_HEIGHT / 2, CONT_SIZE)
                x_cont += CONT_PITCH * 2
            if kind == "pmos":
                block.rect(NWELL, X0 - 1.2 - NWELL_ENC, y_tap - NWELL_ENC, x_end + NWELL_ENC, pad_top + NWELL_ENC)
                block.rect(PSD, X0 - PSD_ENC, y_row - PSD_ENC, x_end - 1.0 - DEVICE_GAP + PSD_ENC, pad_top + 0.1)
                block.via1(X0 - 1.0, y_tap + TAP_HEIGHT / 2, "vdd")
                top = pad_top + NWELL_ENC
            else:
                block.rect(PSD, X0 - 1.2 - 0.1, y_tap - 0.1, x_end + 0.1, y_tap + TAP_HEIGHT + 0.1)
                block.via1(X0 - 1.0, y_tap + TAP_HEIGHT / 2, "vss")
                top = pad_top
            x = x_end
        right_edge = max(right_edge, x)
        row_terminals = block.terminals[first:]
        nets = {net for _, _, net in row_terminals}
        order = track_order(nets)
        y_track = top + 0.8
        tracks = []
        for net in order:
            tracks.append((net, snap(y_track)))
            y_track += PITCH
        channels.append((row_terminals, tracks))
        y = y_track + 0.6

    # --------------------------------------------------------------------------
    # Stubs, tracks and spines
    # --------------------------------------------------------------------------

    seen = {}
    for index, (terminals, tracks) in enumerate(channels):
        for net, _ in tracks:
            seen.setdefault(net, set()).add(index)
    spined = [n for n in seen if len(seen[n]) > 1 or n in ("vss", "dummy")]
    spine_order = ["vss", "vctrl", "vss#", "dummy"] + sorted(n for n in spined if n not in ("vss", "vctrl", "dummy") + tuple(DRIVES)) + [n for n in DRIVES if n in spined]
    x_spine0 = snap(right_edge + 1.0)
    spine_x = {net: x_spine0 + i * PITCH for i, net in enumerate(spine_order)}
    spine_y = {}

    for terminals, tracks in channels:
        first_track = {}
        for net, y_t in tracks:
            first_track.setdefault(net, y_t)
        for x, y_v, net in terminals:
            y_t = first_track[net]
            block.rect(METAL2, x - WIRE / 2, y_v - VIA_SIZE / 2 - VIA_END, x + WIRE / 2, y_t + VIA_SIZE / 2 + VIA_END)
            block.square(VIA2, x, y_t, VIA_SIZE)
        for net, y_t in tracks:
            xs = [x for x, _, n in terminals if n == net]
            left = min(xs) if xs else x_spine0
            ends = [spine_x[n] for n in spine_x if n.rstrip("#") == net]
            right = max(ends) if ends else max(xs)
            right = max(right, left + 0.6)    # Metal3 area
            block.rect(METAL3, left - 0.2, y_t - WIRE / 2, right + 0.2, y_t + WIRE / 2)
            for n in spine_x:
                if n.rstrip("#") == net:
                    block.square(VIA3, spine_x[n], y_t, VIA_SIZE)
                    low, high = spine_y.get(n, (y_t, y_t))
                    spine_y[n] = (min(low, y_t), max(high, y_t))
            if net in PORTS:
                block.top.add(gdstk.Label(net, (snap(left), y_t), layer=TEXT[METAL3][0], texttype=TEXT[METAL3][1]))

    # --------------------------------------------------------------------------
    # Dummy-node capacitor above the rows, bottom plate on the vss spine
    # --------------------------------------------------------------------------

    cap_w, cap_l = CDUMMY
    cap_x = snap(spine_x["vss"] - 2.0)
    cap_y = snap(y + 2.0)
    block.rect(MIM, cap_x, cap_y, cap_x + cap_w, cap_y + cap_l)
    block.rect(METAL5, cap_x - 0.6, cap_y - 1.2, cap_x + cap_w + 0.6, cap_y + cap_l + 0.6)
    count = int((cap_w - 0.72 + 0.84) / 1.26 + 1e-6)
    offset = snap((cap_w - (count * 1.26 - 0.84 + 0.72)) / 2)
    for i in range(count):
        for j in range(count):
            block.square(VMIM, cap_x + offset + 0.57 + i * 1.26, cap_y + offset + 0.57 + j * 1.26, 0.42)
    block.rect(TOPMETAL1, cap_x + offset - 0.06, cap_y + offset - 0.06,
               cap_x + cap_w - offset + 0.06, cap_y + cap_l - offset + 0.06)
    for net in ("vss", "vss#"):
        xs = spine_x[net]
        block.square(VIA4, xs, cap_y - 0.8, VIA_SIZE)
        spine_y[net] = (spine_y[net][0], cap_y - 0.8)
    # top plate strap up to a Metal5 island over the dummy spine
    x_d = spine_x["dummy"]
    y_island = snap(cap_y + cap_l + 2.5)
    block.rect(TOPMETAL1, x_d - 0.82, cap_y + cap_l - offset - 1.0, x_d + 0.82, y_island + 0.82)
    block.square(TOPVIA1, x_d, y_island, 0.42)
    block.square(METAL5, x_d, y_island, 0.82)
    block.square(VIA4, x_d, y_island, VIA_SIZE)
    spine_y["dummy"] = (spine_y["dummy"][0], y_island)

    for net, x in spine_x.items():
        low, high = spine_y[net]
        block.rect(METAL4, x - WIRE / 2, low - 0.15, x + WIRE / 2, high + 0.15)

    out.parent.mkdir(parents=True, exist_ok=True)
    block.library.write_gds(str(out))
    return block


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/charge_pump.gds", type=pathlib.Path)
    args = parser.parse_args()
    block = build(args.out)
    (x0, y0), (x1, y1) = block.top.bounding_box()
    print(f"wrote {args.out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
