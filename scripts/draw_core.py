"""Clovane core layout"""

import sys
from pathlib import Path

import gdstk

OUT = Path("build/gds/core.gds")

# GDS layers (sky130A.map)
DIFF, TAP, POLY, LICON, NPC = (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
LI, MCON, MET1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM = (93, 44), (94, 20)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Dimensions in nm, on the 5 nm grid
W = 4000  # finger width, as in the schematic
SD = 290  # source/drain length: contact plus 60 nm to the gate each side
CUT = 170  # licon and mcon size
LICON_PITCH = 340
MCON_PITCH = 360
STRIP = 260  # met1 strip over a source/drain column
ENDCAP = 150
BAR_GAP = 300  # diffusion edge to gate bar
BAR = 330
TAP_GAP = 300  # diffusion edge to a dummy's tap strip
TAP_H = 410
V1 = 150
V2 = 200
TRUNK = 500  # met3 trunk width
LINE = 300  # met2 gate line height
CHANNEL = 2800
TO_RING = 1000
REACH = 600  # contacts of a column without a strap: this far from its track's centre
# Fingers of each main-pair device in one row. Keep it at 4k + 1, so that the middle column is
# a source and each half gets k of the other source columns a side.
MAIN_HALF = 17
AUX_FINGERS = 7  # fingers of each auxiliary device
QUAD_FINGERS = 13  # fingers of each quad device


class Core:
    """Shapes of the one top cell, and the nets' met2 pieces for via landings."""

    def __init__(self):
        self.cell = gdstk.Cell("core")
        self.met2 = []  # (net, x0, y0, x1, y1)

    def rect(self, layer, x0, y0, x1, y1):
        xa, xb = sorted((x0, x1))
        ya, yb = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((xa / 1e3, ya / 1e3), (xb / 1e3, yb / 1e3),
                                      layer=layer[0], datatype=layer[1]))

    def cut(self, layer, x, y, size):
        h = size // 2
        self.rect(layer, x - h, y - h, x + size - h, y + size - h)

    def wire2(self, net, x0, y0, x1, y1):
        self.rect(MET2, x0, y0, x1, y1)
        self.met2.append((net, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, net, x, y):
        lay = LABEL[layer]
        self.cell.add(gdstk.Label(net, (x / 1e3, y / 1e3), layer=lay[0], texttype=lay[1]))


def spread(lo, hi, size, pitch):
    """Centres of as many cuts of size as fit in [lo, hi] at pitch, centred."""
    n = (hi - lo - size) // pitch + 1
    start = lo + (hi - lo - size - (n - 1) * pitch) // 2
    start -= start % 5
    return [start + size // 2 + k * pitch for k in range(n)]


class Island:
    """One diffusion of fingers: gate net of each finger, net of each source/drain."""

    def __init__(self, x0, length, gates, nets, dummy=False):
        assert len(nets) == len(gates) + 1
        self.x0, self.length, self.gates, self.nets, self.dummy = x0, length, gates, nets, dummy

    @property
    def width(self):
        return len(self.gates) * self.length + len(self.nets) * SD

    def finger(self, k):
        return self.x0 + SD + k * (self.length + SD)

    def term(self, k):
        return self.x0 + SD // 2 + k * (self.length + SD)


def centred(length, gates, nets, centre=0, dummy=False):
    island = Island(0, length, gates, nets, dummy)
    island.x0 = centre - island.width // 2
    island.x0 -= island.x0 % 5
    return island


def draw_row(core, y0, gate_top, islands, tracks, extend=None, strapped=(), lined=(),
             reach=REACH):
    """Draw a row of NMOS islands; return its gate groups and met2 tracks.

    Local v runs from the diffusion edge away from the gates (v = 0) to the gate edge (v = W);
    gate_top puts the gates above the diffusion. tracks: net -> (v centre, height, per-island
    span or whole row). extend: net -> v to which that net's met1 strips run past v = 0.
    Nets in strapped get contacts, li and met1 along the whole finger; nets in lined get
    contacts and li along it, and a met1 pad under each via. The others, the X nodes and the
    quad's drains, are contacted within reach of their track alone: full strips beside their
    neighbours' doubled the X nodes' wiring capacitance, and the spreading resistance of
    these columns sits in series with a pair's drain, the quad's source or a load.
    """
    def y(v):
        return y0 + v if gate_top else y0 + W - v

    def box(layer, x0, v0, x1, v1):
        core.rect(layer, x0, y(v0), x1, y(v1))

    extend = extend or {}
    licon_v = spread(0, W, CUT, LICON_PITCH)
    mcon_v = spread(licon_v[0] - CUT // 2 - 80, licon_v[-1] + CUT // 2 + 80, CUT, MCON_PITCH)
    li_v = (licon_v[0] - CUT // 2 - 80, licon_v[-1] + CUT // 2 + 80)
    m1_v = (mcon_v[0] - CUT // 2 - 60, mcon_v[-1] + CUT // 2 + 60)
    bar_v = (W + BAR_GAP, W + BAR_GAP + BAR)
    bar_cut_v = (bar_v[0] + bar_v[1]) // 2
    tap_v = (-TAP_GAP - TAP_H, -TAP_GAP)
    tap_cut_v = (tap_v[0] + tap_v[1]) // 2

    # implant: n+ over the row, p+ over dummies' taps, meeting halfway
    left = min(i.x0 for i in islands) - 125
    right = max(i.x0 + i.width for i in islands) + 125
    box(NSDM, left, -TAP_GAP // 2, right, W + 125)

    groups = []
    strips = {}
    npc_x = []
    taps = []
    for island in islands:
        x1 = island.x0 + island.width
        box(DIFF, island.x0, 0, x1, W)

        # poly fingers and one gate bar a run of equal gates
        for k in range(len(island.gates)):
            fx = island.finger(k)
            box(POLY, fx, -ENDCAP, fx + island.length, bar_v[0])
        k = 0
        while k < len(island.gates):
            j = k
            while j + 1 < len(island.gates) and island.gates[j + 1] == island.gates[k]:
                j += 1
            bx0, bx1 = island.finger(k), island.finger(j) + island.length
            box(POLY, bx0, bar_v[0], bx1, bar_v[1])
            cuts = spread(bx0 + 50, bx1 - 50, CUT, MCON_PITCH)
            for cx in cuts:
                core.cut(LICON, cx, y(bar_cut_v), CUT)
            npc_x += [cuts[0], cuts[-1]]
            if island.dummy:
                li_x = (island.term(0) - CUT // 2, island.term(len(island.gates)) + CUT // 2)
            else:
                li_x = (cuts[0] - CUT // 2 - 80, cuts[-1] + CUT // 2 + 80)
                for cx in cuts:
                    core.cut(MCON, cx, y(bar_cut_v), CUT)
                m1 = (cuts[0] - CUT // 2 - 60, cuts[-1] + CUT // 2 + 60)
                box(MET1, m1[0], bar_cut_v - 145, m1[1], bar_cut_v + 145)
                groups.append({"net": island.gates[k], "x": (bx0 + bx1) // 2 // 5 * 5,
                               "edge": y(bar_cut_v + 145), "toward": 1 if gate_top else -1})
            box(LI, li_x[0], bar_cut_v - CUT // 2, li_x[1], bar_cut_v + CUT // 2)
            k = j + 1

        # source/drain columns: licons and li; met1 strips but on dummies
        for k, net in enumerate(island.nets):
            tx = island.term(k)
            cuts = licon_v
            bare = net not in strapped and not island.dummy
            if bare and net not in lined:
                cuts = [cv for cv in licon_v if abs(cv - tracks[net][0]) <= reach]
            for cv in cuts:
                core.cut(LICON, tx, y(cv), CUT)
            if island.dummy:
                box(LI, tx - CUT // 2, tap_cut_v, tx + CUT // 2, bar_cut_v)
                continue
            box(LI, tx - CUT // 2, cuts[0] - CUT // 2 - 80, tx + CUT // 2, cuts[-1] + CUT // 2 + 80)
            strips.setdefault(net, []).append((island, tx))
            if bare:
                continue
            for cv in mcon_v:
                core.cut(MCON, tx, y(cv), CUT)
            bottom = extend.get(net, m1_v[0])
            box(MET1, tx - STRIP // 2, bottom, tx + STRIP // 2, m1_v[1])

        # a dummy's tap strip, on the side away from its gates
        if island.dummy:
            box(TAP, island.x0, tap_v[0], x1, tap_v[1])
            taps.append([island.x0 - 125, x1 + 125])
            cuts = spread(island.x0 + 120, x1 - 120, CUT, LICON_PITCH)
            for cx in cuts:
                core.cut(LICON, cx, y(tap_cut_v), CUT)
            box(LI, min(cuts[0] - CUT // 2 - 80, island.term(0) - CUT // 2), tap_cut_v - CUT // 2,
                max(cuts[-1] + CUT // 2 + 80, island.term(len(island.gates)) + CUT // 2),
                tap_cut_v + CUT // 2)

    # p+ over the taps, merged where two would stand closer than its spacing
    taps.sort()
    merged = []
    for piece in taps:
        if merged and piece[0] - merged[-1][1] < 380:
            merged[-1][1] = max(merged[-1][1], piece[1])
        else:
            merged.append(piece)
    for a, b in merged:
        box(PSDM, a, tap_v[0] - 125, b, -TAP_GAP // 2)

    if npc_x:
        box(NPC, min(npc_x) - CUT // 2 - 100, bar_cut_v - CUT // 2 - 100,
            max(npc_x) + CUT // 2 + 100, bar_cut_v + CUT // 2 + 100)

    # met2 tracks over the row, a via on every strip of the track's net
    placed = {}
    for net, (v, height, span) in tracks.items():
        columns = strips.get(net, [])
        if not columns:
            continue
        if span == "row":
            pieces = [[tx for _, tx in columns]]
        else:
            by_island = {}
            for island, tx in columns:
                by_island.setdefault(id(island), []).append(tx)
            pieces = list(by_island.values())
        for xs in pieces:
            end = V1 // 2 + 85
            core.wire2(net, min(xs) - end, y(v - height // 2), max(xs) + end, y(v + height // 2))
            placed.setdefault(net, []).append((min(xs) - end, max(xs) + end, y(v)))
            vias = [v] if height < 700 else [v - 160, v + 160]
            for tx in xs:
                for vv in vias:
                    core.cut(VIA1, tx, y(vv), V1)
                    if net not in strapped:
                        core.cut(MCON, tx, y(vv), CUT)
                        box(MET1, tx - STRIP // 2, vv - 175, tx + STRIP // 2, vv + 175)
    return groups, placed


def draw_channel(core, groups, lines, equal=False):
    """Met2 gate lines in a channel, and a met1 stub with a via from each gate strap."""
    xs = {net: [] for net in lines}
    for group in groups:
        net = group["net"]
        yl = lines[net]
        # Stubs from the upper row sit outward of their gate's centre, those from the lower
        # row inward, so that stubs running past each other never meet; a stub that would
        # stand beside one of its own net joins it instead.
        x = group["x"] - group["toward"] * (1 if group["x"] > 0 else -1) * 400
        near = [other for other in xs[net] if abs(other - x) < 700]
        x = near[0] if near else x
        tip = yl + group["toward"] * (V1 // 2 + 85)
        core.rect(MET1, x - STRIP // 2, group["edge"], x + STRIP // 2, tip)
        if not near:
            core.cut(VIA1, x, yl, V1)
            xs[net].append(x)
    reach = max(abs(x) for net in xs for x in xs[net])
    for net, yl in lines.items():
        lo, hi = (-reach, reach) if equal else (min(xs[net]), max(xs[net]))
        core.wire2(net, lo - 200, yl - LINE // 2, hi + 200, yl + LINE // 2)


def draw_trunk(core, net, x, top=None, bottom=None, met4=()):
    """A met3 trunk at x, with a via2 on every met2 piece of its net that it crosses."""
    ys = []
    for name, x0, y0, x1, y1 in core.met2:
        if name == net and x0 + V2 // 2 + 40 <= x <= x1 - V2 // 2 - 40:
            ys.append((y0 + y1) // 2)
    ys = sorted(set(ys))
    if top is not None:
        ys = [v for v in ys if v <= top]
    if bottom is not None:
        ys = [v for v in ys if v >= bottom]
    for v in ys:
        core.cut(VIA2, x, v, V2)
    for v in met4:
        core.cut(VIA3, x, v, V2)
    ends = ys + list(met4)
    core.rect(MET3, x - TRUNK // 2, min(ends) - 250, x + TRUNK // 2, max(ends) + 250)
    return min(ends), max(ends)


def draw_ring(core, x0, y0, x1, y1):
    """P-tap ring on VSS: tap, licons, li, mcons and met1 around [x0, x1] x [y0, y1]."""
    t = TAP_H
    sides = [(x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t),
             (x0 - t, y0, x0, y1), (x1, y0, x1 + t, y1)]
    for a, b, c, d in sides:
        core.rect(TAP, a, b, c, d)
        core.rect(LI, a, b, c, d)
        core.rect(MET1, a, b, c, d)
    core.rect(PSDM, x0 - t - 125, y0 - t - 125, x1 + t + 125, y0 + 125)
    core.rect(PSDM, x0 - t - 125, y1 - 125, x1 + t + 125, y1 + t + 125)
    core.rect(PSDM, x0 - t - 125, y0, x0 + 125, y1)
    core.rect(PSDM, x1 - 125, y0, x1 + t + 125, y1)
    mid = t // 2
    for layer, pitch in ((LICON, LICON_PITCH), (MCON, MCON_PITCH)):
        for cx in spread(x0 - t + 120, x1 + t - 120, CUT, pitch):
            core.cut(layer, cx, y0 - mid, CUT)
            core.cut(layer, cx, y1 + mid, CUT)
        for cy in spread(y0 + 120, y1 - 120, CUT, pitch):
            core.cut(layer, x0 - mid, cy, CUT)
            core.cut(layer, x1 + mid, cy, CUT)
    core.label(MET1, "VSS", x0 - mid, (y0 + y1) // 2)


def unit(centre, order, source):
    """An auxiliary unit: its RFP and RFN devices on one source in the middle."""
    left, right = ("RFP", "RFN") if order == "PN" else ("RFN", "RFP")
    drain = {"RFP": "XN", "RFN": "XP"}
    nets = []
    for k in range(2 * AUX_FINGERS + 1):
        if k % 2:
            nets.append(source)
        else:
            nets.append(drain[left] if k < AUX_FINGERS else drain[right])
    return centred(250, [left] * AUX_FINGERS + [right] * AUX_FINGERS, nets, centre)


def dummy_unit(centre):
    return centred(250, ["VSS"] * 2 * AUX_FINGERS, ["VSS"] * (2 * AUX_FINGERS + 1), centre,
                   dummy=True)


def main_row(left_gate, right_gate, middle):
    """Main pair row: two devices of MAIN_HALF fingers, row-end dummies beside.

    Source columns alternate between the halves' sources SMA and SMB, with SMA at the row's
    ends; the middle column, which the two devices share, takes the source in middle.
    """
    drain = {"RFP": "XP", "RFN": "XN"}
    nets = []
    for k in range(2 * MAIN_HALF + 1):
        if k == MAIN_HALF:
            nets.append(middle)
        elif k % 2:
            nets.append("SMA" if (k - MAIN_HALF) % 4 == 0 else "SMB")
        else:
            nets.append(drain[left_gate] if k < MAIN_HALF else drain[right_gate])
    pair = centred(150, [left_gate] * MAIN_HALF + [right_gate] * MAIN_HALF, nets)
    dummy_left = Island(0, 150, ["VSS"] * 2, ["VSS"] * 3, dummy=True)
    dummy_left.x0 = pair.x0 - 300 - dummy_left.width
    dummy_right = Island(pair.x0 + pair.width + 300, 150, ["VSS"] * 2, ["VSS"] * 3, dummy=True)
    return [dummy_left, pair, dummy_right]


def quad_row(left_gate, right_gate, drain):
    """Quad row: two devices on one drain in the middle, X at the row ends."""
    nets = []
    for k in range(2 * QUAD_FINGERS + 1):
        if k % 2:
            nets.append(drain)
        else:
            nets.append("XP" if k < QUAD_FINGERS else "XN")
    return [centred(150, [left_gate] * QUAD_FINGERS + [right_gate] * QUAD_FINGERS, nets)]


def draw():
    core = Core()
    slot = dummy_unit(0).width + 600
    pitch_row = W + CHANNEL

    # rows, bottom to top (y of each diffusion's lower edge)
    y6 = 0
    y5 = y6 + pitch_row
    y4 = y5 + W + 1010
    y3 = y4 + pitch_row
    y2 = y3 + W + 1500
    y1 = y2 + pitch_row
    centre = y4 - 505

    # auxiliary rows: segment 2 in the four corners, segment 1 on a diagonal, segment 0
    # across the centre line; dummy units fill the other slots
    top_aux = [unit(-2 * slot, "PN", "SA2"), unit(-slot, "PN", "SA1"), unit(0, "PN", "SA0"),
               dummy_unit(slot), unit(2 * slot, "NP", "SA2")]
    bottom_aux = [unit(-2 * slot, "PN", "SA2"), dummy_unit(-slot), dummy_unit(0),
                  unit(slot, "NP", "SA1"), unit(2 * slot, "NP", "SA2")]
    aux_tracks_top = {"XP": (W - 1000, 400, "row"), "XN": (600, 400, "row"),
                      "SA0": (W - 2200, 500, "island"), "SA1": (W - 2200, 500, "island"),
                      "SA2": (W - 2200, 500, "island")}
    aux_tracks_bottom = dict(aux_tracks_top, XP=(600, 400, "row"), XN=(W - 1000, 400, "row"))
    sources = ("SA0", "SA1", "SA2")
    g3, t3 = draw_row(core, y3, False, top_aux, aux_tracks_top, lined=sources)
    g6, t6 = draw_row(core, y6, True, bottom_aux, aux_tracks_bottom, lined=sources)

    # main pair: M1 M2 over M2 M1, source columns alternating SMA and SMB
    # The rows match column for column but in the middle, where the upper row has SMA and the
    # lower SMB, so each half has 9 fingers a device in one row and 8 in the other, about one
    # centroid. Each row's met2 track takes one source, and the other's straps run across the
    # gap into the facing row's.
    x_track = {"XP": (2500, 600, "island"), "XN": (2500, 600, "island")}
    halves = ("SMA", "SMB")
    across = -(y4 - y5 - W) - 200
    g4, t4 = draw_row(core, y4, True, main_row("RFP", "RFN", "SMA"),
                      dict(x_track, SMA=(500, 700, "row")), extend={"SMB": across},
                      strapped=halves)
    g5, t5 = draw_row(core, y5, False, main_row("RFN", "RFP", "SMB"),
                      dict(x_track, SMB=(500, 700, "row")), extend={"SMA": across},
                      strapped=halves)
    core.label(MET2, "SMA", 0, t4["SMA"][0][2])
    core.label(MET2, "SMB", 0, t5["SMB"][0][2])

    # quad: columns M1 M2 (XP) and M4 M3 (XN), so that M1 and M3 (LP) and M2 and M4 (LN)
    # sit on diagonals; OP in the upper row, ON in the lower, LO lines between
    q_tracks = {"XP": (2000, 400, "island"), "XN": (2000, 400, "island")}
    g1, t1 = draw_row(core, y1, False, quad_row("LP", "LN", "OP"),
                      dict(q_tracks, OP=(3300, 500, "row")))
    g2, t2 = draw_row(core, y2, True, quad_row("LN", "LP", "ON"),
                      dict(q_tracks, ON=(3300, 500, "row")))

    # gate lines: RF in the two channels beside the main rows, LO between the quad rows
    low, high = 1100, 1700
    c34 = y4 + W
    draw_channel(core, g3 + g4, {"RFN": c34 + low, "RFP": c34 + high})
    c56 = y6 + W
    draw_channel(core, g5 + g6, {"RFP": c56 + low, "RFN": c56 + high})
    cq = y2 + W
    draw_channel(core, g1 + g2, {"LN": cq + low, "LP": cq + high}, equal=True)
    core.label(MET2, "LP", 0, cq + high)
    core.label(MET2, "LN", 0, cq + low)
    core.label(MET2, "OP", 0, t1["OP"][0][2])
    core.label(MET2, "ON", 0, t2["ON"][0][2])
    sa0 = t3["SA0"][0]
    core.label(MET2, "SA0", (sa0[0] + sa0[1]) // 2, sa0[2])

    # X trunks, mirrored about x = 0: a long one through the quad and both pairs' rows, a
    # short one to the far half of the lower main row
    for sign, (xa, xb) in ((-1, ("XP", "XN")), (1, ("XN", "XP"))):
        lo, hi = draw_trunk(core, xa, sign * 3600)
        core.label(MET3, xa, sign * 3600, (lo + hi) // 2)
        draw_trunk(core, xb, sign * 1200, top=y5 + W)
    # RF trunks joining the two channels
    for sign, net in ((-1, "RFP"), (1, "RFN")):
        lo, hi = draw_trunk(core, net, sign * 5000)
        core.label(MET3, net, sign * 5000, (lo + hi) // 2)
    # auxiliary sources: segment 1's diagonal and segment 2's corners, joined on met4
    sa1_y, sa2_y = centre, centre + 2000
    draw_trunk(core, "SA1", -slot, bottom=y4, met4=(sa1_y,))
    draw_trunk(core, "SA1", slot, top=y5 + W, met4=(sa1_y,))
    core.rect(MET4, -slot - 250, sa1_y - 200, slot + 250, sa1_y + 200)
    core.label(MET3, "SA1", -slot, y3 + 1000)
    for sign in (-1, 1):
        draw_trunk(core, "SA2", sign * 2 * slot, met4=(sa2_y,))
    core.rect(MET4, -2 * slot - 250, sa2_y - 200, 2 * slot + 250, sa2_y + 200)
    core.label(MET3, "SA2", -2 * slot, y3 + 1000)

    # VSS ring around all of it
    bb = core.cell.bounding_box()
    x0 = round(bb[0][0] * 1e3) - TO_RING
    x1 = round(bb[1][0] * 1e3) + TO_RING
    draw_ring(core, min(x0, -x1) // 5 * 5, round(bb[0][1] * 1e3) - TO_RING,
              max(-x0, x1) // 5 * 5, round(bb[1][1] * 1e3) + TO_RING)

    # main pair's centre at the origin
    core.cell = core.cell.copy("core", translation=(0, -centre / 1e3))
    return core.cell


def main():
    cell = draw()
    lib = gdstk.Library("clovane", unit=1e-6, precision=1e-9)
    lib.add(cell)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(OUT)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"draw_core: wrote {OUT}, {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    sys.exit(main())
