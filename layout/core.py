import sys

import gdstk

# DEVICE TABLE
# W and L in um, as in spice/cmult_output.spice and spice/cmult_input.spice.
MP = (40, 0.5)
MCP = (8, 0.5)
MCN = (4, 0.5)
MN = (10, 0.8)
UNITS = 20          # output array
STAGES = 1          # input Mp and Mn: STAGES in series, each of STAGES array devices in parallel
MIRRORS = [("IRQ", 4, 4), ("gate_bpq", 4, 4), ("gate_cpq", 4, 8), ("gate_cnq", 4, 8)]
REPLICA = (27, 4)
RESISTOR = (0.42, 4)
MIM = 22.21

# LAYERS
NWELL, DNWELL, DIFF, TAP = (64, 20), (64, 18), (65, 20), (65, 44)
NSDM, PSDM, POLY, LICON, NPC = (93, 44), (94, 20), (66, 20), (66, 44), (95, 20)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET4: (71, 5)}

# DRAWING RULES
SD = 0.36           # source and drain strip
CUT = 0.17          # licon and mcon
CUT_PITCH = 0.36
STRAP = 0.26        # met1 over a strip, wide enough for via1
HEAD = 0.4          # diffusion edge to the gate contact
TRACK = 0.6         # met2 track pitch
PITCH = 2.6         # column pitch of the mirror rows
GRID = 0.005
PX, PY = 24.5, 23.8  # MIM unit pitch
STUB = 2.5          # reach of the met4 stub over a top plate
BAR = (-0.6, 0.2)   # met4 bar below the plates that joins the IN fingers
RISER = -1.6        # met4 riser left of the plates from the IN tracks to that bar

# Bottom plate of each MIM unit, a list a column, bottom row first.
PLATES = [["PIN"] * 6, ["PIN"] * 6, ["PIN"] * 6,
          [None, None, "BPQ", "BPQ", "BPQ", "BPQ"],
          ["BPQ"] * 6,
          ["CNQ", "CNQ", "CPQ", "CPQ", "PIN", "PIN"]]


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    # The centre goes on the grid first, so that every cut keeps its exact size.
    x, y = snap(x), snap(y)
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def cuts(start, stop, size, pitch):
    count = max(1, int((stop - start - size) / pitch + 1e-9) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


# WIRES AND VIAS
def strap(cell, x, y0, y1):
    box(cell, MET1, x - STRAP / 2, y0, x + STRAP / 2, y1)


def bar(cell, x0, x1, y):
    box(cell, MET1, x0 - 0.13, y - 0.16, x1 + 0.13, y + 0.16)


def mcon(cell, x, y):
    square(cell, MCON, x, y, CUT)
    box(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.15)
    box(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, MET2, x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.2)
    box(cell, MET2, x - 0.185, y - 0.15, x + 0.185, y + 0.15)
    box(cell, MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via3(cell, x, y):
    square(cell, VIA3, x, y, 0.2)
    box(cell, MET3, x - 0.19, y - 0.16, x + 0.19, y + 0.16)
    box(cell, MET4, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def drop(cell, x, y_from, y_to):
    """A strap from y_from to the met2 track at y_to, with its via."""
    strap(cell, x, min(y_from, y_to - 0.16), max(y_from, y_to + 0.16))
    via1(cell, x, y_to)


class Tracks:
    def __init__(self):
        self.all = []

    def add(self, net, y, x0, x1):
        self.all.append({"net": net, "y": y, "x0": x0, "x1": x1})
        return self.all[-1]

    def draw(self, cell):
        for item in self.all:
            box(cell, MET2, item["x0"], item["y"] - 0.15, item["x1"], item["y"] + 0.15)


# DEVICES
class Mos:
    """Fingers side by side with W along y, a strip before each, gates joined and contacted above or below."""

    def __init__(self, cell, xc, y0, w, l, pmos, head_up, fingers=1):
        half = (fingers * (l + SD) + SD) / 2
        self.strips = [xc - half + SD / 2 + index * (l + SD) for index in range(fingers + 1)]
        self.xs, self.xd = self.strips[0], self.strips[1]
        self.xg = xc if fingers % 2 else self.xd
        self.bottom, self.top = y0, y0 + w
        self.yh = y0 + w + HEAD if head_up else y0 - HEAD
        sign = 1 if head_up else -1
        edge = self.top if head_up else self.bottom
        far = self.bottom - 0.13 if head_up else self.top + 0.13
        box(cell, DIFF, xc - half, y0, xc + half, y0 + w)
        box(cell, PSDM if pmos else NSDM, xc - half - 0.125, y0 - 0.125, xc + half + 0.125, y0 + w + 0.125)
        for x in self.strips[:-1]:
            box(cell, POLY, x + SD / 2, far, x + SD / 2 + l, edge + sign * 0.2)
        box(cell, POLY, self.strips[0] + SD / 2, edge + sign * 0.2, self.strips[-1] - SD / 2, self.yh + sign * 0.165)
        square(cell, LICON, self.xg, self.yh, CUT)
        square(cell, NPC, self.xg, self.yh, CUT + 0.2)
        box(cell, LI, self.xg - 0.085, self.yh - 0.165, self.xg + 0.085, self.yh + 0.165)
        mcon(cell, self.xg, self.yh)
        rows = cuts(y0 + 0.06, y0 + w - 0.06, CUT, CUT_PITCH)
        for x in self.strips:
            for y in rows:
                square(cell, LICON, x, y, CUT)
                square(cell, MCON, x, y, CUT)
            box(cell, LI, x - 0.085, rows[0] - 0.165, x + 0.085, rows[-1] + 0.165)
            strap(cell, x, rows[0] - 0.145, rows[-1] + 0.145)


def tap_row(cell, x0, x1, y, ntype, contacts=()):
    box(cell, TAP, x0, y - 0.205, x1, y + 0.205)
    box(cell, NSDM if ntype else PSDM, x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    for x in cuts(x0 + 0.12, x1 - 0.12, CUT, CUT_PITCH):
        square(cell, LICON, x, y, CUT)
    box(cell, LI, x0, y - 0.085, x1, y + 0.085)
    for x in contacts:
        mcon(cell, x, y)


def tap_column(cell, x, y0, y1, ntype, contacts=()):
    box(cell, TAP, x - 0.205, y0, x + 0.205, y1)
    box(cell, NSDM if ntype else PSDM, x - 0.33, y0 - 0.125, x + 0.33, y1 + 0.125)
    for y in cuts(y0 + 0.12, y1 - 0.12, CUT, CUT_PITCH):
        square(cell, LICON, x, y, CUT)
    box(cell, LI, x - 0.085, y0 - 0.205, x + 0.085, y1 + 0.205)
    for y in contacts:
        mcon(cell, x, y)


# MIRROR ROWS
def mirror_rows(cell, x0, y0):
    """Mp, Mcp, Mcn and Mn rows, one column an array unit, composite element or dummy, from the tap at y0.
    Each strip runs up or down to a met2 track in the channel beside its row."""
    n = STAGES
    pnode = lambda k: "VDD" if k == 0 else "mid_p" if k == n else f"p{k}"
    nnode = lambda k: "VSS" if k == 0 else "mid_n" if k == n else f"n{k}"
    # Stage nodes alternate sides, so that mid_p and mid_n face the cascodes.
    p_up = [(n - k) % 2 == 1 for k in range(n + 1)]
    n_up = [(n - k) % 2 == 0 for k in range(n + 1)]

    # Stage order 1..n, n..1, ... puts every stage's centroid at the centre for even n.
    order = [s for copy in range(n) for s in (range(1, n + 1) if copy % 2 == 0 else range(n, 0, -1))]
    left = UNITS // 2
    kinds = ["dummy"] + ["array"] * left + order + ["array"] * (UNITS - left) + ["dummy"]
    centre = 1 + left + len(order) // 2
    xcs = [x0 + index * PITCH for index in range(len(kinds))]
    xl, xr = xcs[0] - PITCH / 2, xcs[-1] + PITCH / 2
    y = {}

    def stack(names, start):
        for index, name in enumerate(names):
            y[name] = start + index * TRACK

    # CHANNELS AND ROWS, BOTTOM UP
    tap_b = y0
    stack(["b:VSS"] + [f"b:{nnode(k)}" for k in range(1, n) if not n_up[k]] + ["b:VSSO", "b:IN"], tap_b + TRACK)
    mn_bottom = y["b:IN"] + HEAD
    mn_top = mn_bottom + MN[0]
    stack([f"nc:{nnode(k)}" for k in range(n - 1, 0, -1) if n_up[k]] + (["nc:VSS"] if n_up[0] else [])
          + ["nc:mid_n", "nc:CNQ"], mn_top + 0.5)
    mcn_bottom = y["nc:CNQ"] + HEAD
    mcn_top = mcn_bottom + MCN[0]
    ptap_m = mcn_top + 0.505
    stack(["m:VSS", "m:IN", "m:DRAIN", "m:PIN", "m:VDD"], ptap_m + TRACK)
    ntap_m = y["m:VDD"] + TRACK
    mcp_bottom = ntap_m + 0.505
    mcp_top = mcp_bottom + MCP[0]
    stack(["pc:CPQ", "pc:mid_p"] + [f"pc:{pnode(k)}" for k in range(n - 1, 0, -1) if not p_up[k]] + ["pc:VDD"],
          mcp_top + HEAD)
    ntap_pc = y["pc:VDD"] + TRACK
    # Mp is two fingers of W/2 between the taps at ntap_pc and ntap_t, because Magic wants every p-diffusion
    # within 15 um of an n-tap (LU.3), which one 40 um finger misses.
    mp_bottom = ntap_pc + 0.505
    mp_top = mp_bottom + MP[0] / 2
    stack(["t:BPQ", "t:VDDO"] + [f"t:{pnode(k)}" for k in range(1, n) if p_up[k]] + ["t:VDD"], mp_top + HEAD)
    ntap_t = y["t:VDD"] + TRACK

    tracks = Tracks()
    named = {name: tracks.add(name.split(":")[1], value, xl, xr) for name, value in y.items()}

    def via_to(channel, net, x, y_from):
        drop(cell, x, y_from, y[f"{channel}:{net}"])

    def stage_nodes(stage, node, up):
        ends = (stage - 1, stage)
        return node(next(k for k in ends if up[k])), node(next(k for k in ends if not up[k]))

    for index, (kind, xc) in enumerate(zip(kinds, xcs)):
        cascode = "array" if kind == "array" else "input" if index == centre else "dummy"
        mp = Mos(cell, xc, mp_bottom, MP[0] / 2, MP[1], True, True, fingers=2)
        mcp = Mos(cell, xc - (MCP[1] + SD) / 2, mcp_bottom, MCP[0], MCP[1], True, True)
        mcn = Mos(cell, mcp.xs + (MCN[1] + SD) / 2, mcn_bottom, MCN[0], MCN[1], False, False)
        mn = Mos(cell, mcn.xd - (MN[1] + SD) / 2, mn_bottom, MN[0], MN[1], False, False)
        outer = (mp.strips[0], mp.strips[2])

        # Mp
        if kind == "dummy":
            bar(cell, outer[0], outer[1], mp.yh)
            strap(cell, mp.xd, mp.top - 0.5, mp.yh)
            for x in outer:
                via_to("t", "VDD", x, mp.top - 0.5)
        else:
            via1(cell, mp.xg, mp.yh)
            up, down = ("VDDO", None) if kind == "array" else stage_nodes(kind, pnode, p_up)
            for x in outer:
                via_to("t", up, x, mp.top - 0.5)
            if down:
                via_to("pc", down, mp.xd, mp.bottom + 0.5)
            else:
                strap(cell, mp.xd, mcp.top - 0.5, mp.bottom + 0.5)

        # Mcp and Mcn
        if cascode == "dummy":
            bar(cell, mcp.xs, mcp.xd, mcp.yh)
            for x in (mcp.xs, mcp.xd):
                strap(cell, x, mcp.top - 0.5, mcp.yh)
            via_to("m", "VDD", mcp.xs, mcp.bottom + 0.5)
            bar(cell, mcn.xs, mcn.xd, mcn.yh)
            for x in (mcn.xs, mcn.xd):
                strap(cell, x, mcn.yh, mcn.bottom + 0.5)
            via_to("m", "VSS", mcn.xs, mcn.top - 0.5)
        else:
            via1(cell, mcp.xg, mcp.yh)
            via1(cell, mcn.xg, mcn.yh)
            strap(cell, mcp.xs, mcn.top - 0.5, mcp.bottom + 0.5)
            via1(cell, mcp.xs, y["m:DRAIN" if cascode == "array" else "m:IN"])
            if cascode == "input":
                via_to("pc", "mid_p", mcp.xd, mcp.top - 0.5)
                via_to("nc", "mid_n", mcn.xd, mcn.bottom + 0.5)

        # Mn
        if kind == "dummy":
            bar(cell, mn.xs, mn.xd, mn.yh)
            strap(cell, mn.xd, mn.yh, mn.bottom + 0.5)
            via_to("b", "VSS", mn.xs, mn.bottom + 0.5)
        else:
            via1(cell, mn.xg, mn.yh)
            up, down = (None, "VSSO") if kind == "array" else stage_nodes(kind, nnode, n_up)
            via_to("b", down, mn.xs, mn.bottom + 0.5)
            if up:
                via_to("nc", up, mn.xd, mn.top - 0.5)
            else:
                strap(cell, mn.xd, mn.top - 0.5, mcn.bottom + 0.5)

    # One implant across each row, because the gaps between columns are below the implant spacing.
    for bottom, top, layer in ((mp_bottom, mp_top, PSDM), (mcp_bottom, mcp_top, PSDM),
                               (mcn_bottom, mcn_top, NSDM), (mn_bottom, mn_top, NSDM)):
        box(cell, layer, xl, bottom - 0.125, xr, top + 0.125)

    # TAPS
    # A contact halfway between the straps that cross each tap row, dropped onto the supply track beside it.
    crossing = {"t": 0.0, "pc": 0.0, "m": mcp.xs - xc, "b": mn.xs - xc}
    for ytap, ntype, channel, net in ((ntap_t, True, "t", "VDD"), (ntap_pc, True, "pc", "VDD"),
                                      (ntap_m, True, "m", "VDD"), (ptap_m, False, "m", "VSS"),
                                      (tap_b, False, "b", "VSS")):
        xs = [x + crossing[channel] + PITCH / 2 for x in [xcs[0] - PITCH] + xcs]
        xs = [x for x in xs if xl + 0.3 < x < xr - 0.3]
        tap_row(cell, xl, xr, ytap, ntype, xs)
        for x in xs:
            drop(cell, x, ytap, y[f"{channel}:{net}"])
    box(cell, NWELL, xl - 0.6, (ptap_m + ntap_m) / 2, xr + 0.6, ntap_t + 0.6)
    return tracks, named, xr, ntap_t + 0.6 - y0


# QFG NETWORK
def isolated_well(cell, x0, y0, line):
    """Replica and pseudo-resistor in a p-well on their line, inside a deep n-well ringed by n-well.
    The gate line leaves downwards at xg, the resistor's drain upwards at xq."""
    inner = 1.05
    px = x0 + inner + 0.55
    rep = Mos(cell, px + 0.555 + REPLICA[1] / 2 + SD, y0 + inner + 0.55, REPLICA[0], REPLICA[1], False, True)
    res = Mos(cell, rep.xg, rep.yh + 0.55, RESISTOR[0], RESISTOR[1], False, True)
    x1, y1 = rep.xd + SD / 2 + 0.34 + inner, res.yh + 0.5 + inner
    box(cell, DNWELL, x0, y0, x1, y1)
    for a, b, c, d in ((x0 - 0.4, y0 - 0.4, x1 + 0.4, y0 + inner), (x0 - 0.4, y1 - inner, x1 + 0.4, y1 + 0.4),
                       (x0 - 0.4, y0 - 0.4, x0 + inner, y1 + 0.4), (x1 - inner, y0 - 0.4, x1 + 0.4, y1 + 0.4)):
        box(cell, NWELL, a, b, c, d)

    # RING TAPS
    ring = 0.325
    contact = (x0 + ring + 0.5, y0 + ring)
    tap_row(cell, x0 + ring - 0.205, x1 - ring + 0.205, y0 + ring, True, [contact[0]])
    tap_row(cell, x0 + ring - 0.205, x1 - ring + 0.205, y1 - ring, True)
    tap_column(cell, x0 + ring, y0 + ring + 0.205, y1 - ring - 0.205, True)
    tap_column(cell, x1 - ring, y0 + ring + 0.205, y1 - ring - 0.205, True)

    # P-WELL TAP AND LINE
    joins = cuts(rep.bottom + 0.3, res.top - 0.3, CUT, 3.0)
    tap_column(cell, px, rep.bottom, res.top, False, joins)
    strap(cell, px, rep.bottom, res.top)
    strap(cell, rep.xs, rep.bottom + 0.5, res.top - 0.1)
    for y in joins:
        bar(cell, px, rep.xs, y)
    label(cell, MET1, line, rep.xs, rep.bottom + 1)

    # GATE LINE
    strap(cell, rep.xd, rep.top - 0.5, rep.yh)
    bar(cell, rep.xg, rep.xd, rep.yh)
    strap(cell, rep.xg, y0 - 2.0, res.yh)
    return {"xg": rep.xg, "xq": res.xd, "yq": res.top - 0.2, "ring": contact, "right": x1}


def mirrors(cell, x0, y0):
    """The gate-bias mirror row with its gates on the IRQ track below. Returns the devices by drain net."""
    devices = {}
    for net, width, length in MIRRORS:
        devices[net] = Mos(cell, x0 + length / 2 + SD, y0, width, length, True, False)
        via1(cell, devices[net].xg, devices[net].yh)
        x0 += length + 2 * SD + 1.2
    drop(cell, devices["IRQ"].xd, devices["IRQ"].bottom + 0.5, devices["IRQ"].yh)
    return devices


# CAPACITORS
def strip_x(column):
    """x of the via2 column in the met3 strip left of a column's top plates."""
    return column * PX + 1.525


def mim_unit(cell, x, y):
    # Metal 4 reaches the top plate only as a short stub from the finger on its left, because Magic
    # counts metal 4 over metal 3 straight through a MIM.
    box(cell, CAPM, x, y, x + MIM, y + MIM)
    yc = y + MIM / 2
    box(cell, MET4, x - 1.75, yc - 1.0, x + STUB, yc + 1.0)
    for cx in cuts(x + 0.3, x + STUB - 0.3, 0.2, 0.4):
        for cy in cuts(yc - 0.8, yc + 0.8, 0.2, 0.4):
            square(cell, VIA3, cx, cy, 0.2)


def capacitors(cell, tracks, y_top):
    """Each run of like plates in a column is one met3 island, dropped by via2 onto every track of its net
    that it covers. The met4 fingers between the columns carry the top plates: PLATE over the PIN units of
    the base capacitor, joined by the bar above, and IN over the couplers, joined by the bar below."""
    for column, plates in enumerate(PLATES):
        x = column * PX + 1.8
        finger = column * PX + 0.45 if column else -0.2
        tops = [None if net is None else "PLATE" if net == "PIN" else "IN" for net in plates]
        plate_rows = [row for row, top in enumerate(tops) if top == "PLATE"]
        in_rows = [row for row, top in enumerate(tops) if top == "IN"]
        if plate_rows and in_rows and max(in_rows) > min(plate_rows):
            raise SystemExit(f"column {column} has an IN unit above a PLATE unit")
        if plate_rows:
            box(cell, MET4, finger - 0.4, min(plate_rows) * PY + 0.795, finger + 0.4, y_top)
        if in_rows:
            box(cell, MET4, finger - 0.4, BAR[0], finger + 0.4, max(in_rows) * PY + 0.795 + MIM)
        row = 0
        while row < len(plates):
            net, first = plates[row], row
            while row < len(plates) and plates[row] == net:
                row += 1
            if net is None:
                continue
            y0, y1 = first * PY + 0.655, (row - 1) * PY + 0.935 + MIM
            box(cell, MET3, x - 0.55, y0, x + MIM + 0.14, y1)
            for unit in range(first, row):
                mim_unit(cell, x, unit * PY + 0.795)
            xv = strip_x(column)
            landed = [item for item in tracks.all if item["net"] == net and y0 + 0.2 < item["y"] < y1 - 0.2
                      and item["x0"] < xv - 0.2 and item["x1"] > xv + 0.2]
            if not landed:
                raise SystemExit(f"no {net} track under the plates of column {column}, rows {first} to {row - 1}")
            for item in landed:
                via2(cell, xv, item["y"])
    right = (len(PLATES) - 1) * PX + 0.85
    box(cell, MET4, -0.6, y_top - 1.0, right, y_top)
    box(cell, MET4, RISER - 0.4, BAR[0], right, BAR[1])


# ASSEMBLY
def core(cell):
    top = PY * len(PLATES[0])
    x0 = 2.5
    height = mirror_rows(gdstk.Cell("scratch"), x0, 0)[3]
    tracks, named, xr, _ = mirror_rows(cell, x0, top - 1.3 - height)

    # RISERS
    # Met1 risers right of the rows join each net's tracks and reach the QFG network below.
    risers = {"VSS": xr + 0.6, "VDD": xr + 1.2, "CNQ": xr + 1.8, "CPQ": xr + 2.4, "BPQ": xr + 3.0}
    for item in tracks.all:
        if item["net"] in risers:
            item["x1"] = risers[item["net"]] + 0.16
    named["m:PIN"]["x1"] = strip_x(len(PLATES) - 1) + 0.3

    # IN DROPS
    # The IN riser lies outside the plates, where met3 may come within the MIM spacing.
    for name in ("m:IN", "b:IN"):
        named[name]["x0"] = RISER - 0.2
        via2(cell, RISER, named[name]["y"])
        via3(cell, RISER, named[name]["y"])
        box(cell, MET3, RISER - 0.3, named[name]["y"] - 0.25, RISER + 0.3, named[name]["y"] + 0.25)
    box(cell, MET4, RISER - 0.4, BAR[0], RISER + 0.4, max(named[name]["y"] for name in ("m:IN", "b:IN")) + 0.3)

    # MIRRORS
    y_tap, y_irq = 1.0, 4.0
    y_gates = {"gate_cnq": 2.2, "gate_cpq": 2.8, "gate_bpq": 3.4}
    width = sum(length + 2 * SD + 1.2 for _, _, length in MIRRORS) - 1.2
    devices = mirrors(cell, risers["VSS"] - 2.5 - width, y_irq + HEAD)
    first, last = devices[MIRRORS[0][0]], devices[MIRRORS[-1][0]]
    x_begin, x_end = first.xs - SD / 2 - 0.5, last.xd + SD / 2
    y_vdd = first.top + 0.5
    tracks.add("IRQ", y_irq, x_begin, x_end)
    label(cell, MET2, "IRQ", x_begin + 0.5, y_irq)
    vdd_line = tracks.add("VDD", y_vdd, x_begin, risers["VDD"] + 0.16)
    tap_row(cell, x_begin, x_end + 0.5, y_vdd + TRACK, True, [device.xs + 1.3 for device in devices.values()])
    for device in devices.values():
        drop(cell, device.xs, device.top - 0.5, y_vdd)
        drop(cell, device.xs + 1.3, y_vdd + TRACK, y_vdd)
    box(cell, NWELL, x_begin - 0.6, y_irq, x_end + 1.1, y_vdd + TRACK + 0.6)

    # ISOLATED WELLS
    # The node lines lie where the CNQ, CPQ and BPQ plates of the last two columns can drop onto them.
    lines = {"CNQ": 2 * PY - 1.1, "CPQ": 2 * PY + 1.7, "BPQ": 2 * PY + 3.4}
    ends = {node: strip_x(len(PLATES) - 1) + 0.3 for node in lines}
    x_well, y_well = risers["BPQ"] + 3.0, 11.4
    for line, node, gate in (("VBP", "BPQ", "gate_bpq"), ("VCP", "CPQ", "gate_cpq"), ("VCN", "CNQ", "gate_cnq")):
        well = isolated_well(cell, x_well, y_well, line)
        drop(cell, well["xq"], well["yq"], lines[node])
        drop(cell, well["xg"], y_well - 2.0, y_gates[gate])
        drop(cell, *well["ring"], y_vdd)
        drop(cell, devices[gate].xd, devices[gate].bottom + 0.5, y_gates[gate])
        tracks.add(gate, y_gates[gate], devices[gate].xd - 0.16, well["xg"] + 0.16)
        ends[node] = max(ends[node], well["xq"] + 0.16)
        vdd_line["x1"] = max(vdd_line["x1"], well["ring"][0] + 0.16)
        x_well = well["right"] + 6.3
    for node, y in lines.items():
        tracks.add(node, y, risers[node] - 0.16, ends[node])
    tap_row(cell, x_begin, risers["VSS"] + 0.5, y_tap, False, [risers["VSS"]])

    for net, x in risers.items():
        ys = [item["y"] for item in tracks.all if item["net"] == net and item["x0"] < x < item["x1"]]
        for y in ys:
            via1(cell, x, y)
        ys += [y_tap] if net == "VSS" else []
        strap(cell, x, min(ys) - 0.16, max(ys) + 0.16)

    tracks.draw(cell)
    capacitors(cell, tracks, top + 1.4)

    # PORTS
    for name in ("VDD", "VSS", "VDDO", "VSSO", "PIN", "IN", "BPQ", "CPQ", "CNQ", "DRAIN"):
        item = next(item for item in tracks.all if item["net"] == name)
        label(cell, MET2, name, item["x0"] + 0.4, item["y"])
    label(cell, MET4, "PLATE", -0.2, PY)


def main():
    library = gdstk.Library("cmult_core")
    core(library.new_cell("cmult_core"))
    library.write_gds(sys.argv[1])


if __name__ == "__main__":
    main()
