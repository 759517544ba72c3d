import os
import sys

from primitives import Canvas, db, ring, well_ring, write_gds

OUTPUT = "build/layout/snaptherm_refs.gds"
KIT_CELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

# RESISTORS
# rppd, and rhigh for XRC, all of one width. Total length in um and the number of
# series segments drawn. Each segment's length must fall on the 5 nm grid.
RES_WIDTH = 1.0
XRS_LENGTH, XRS_SEGMENTS = 222.0, 4  # Rs, tl to nl
XRB_LENGTH, XRB_SEGMENTS = 665.0, 14  # Rb, tl to vdiv
XRA_LENGTH, XRA_SEGMENTS = 1108.8, 22  # Ra, vdiv to vss
XRH_LENGTH, XRH_SEGMENTS = 122.0, 2  # R_H, vh to nh
XRC_LENGTH, XRC_SEGMENTS = 95.0, 2  # R_C, vdiv to vl
MATERIAL = {"XRC": "rhigh"}  # rppd otherwise

# Nets at the two ends of each chain, and the side of the block where each is collected.
CHAINS = {
    "XRS": (("tl", "right"), ("nl", "right")),
    "XRB": (("tl", "right"), ("vdiv", "left")),
    "XRA": (("vdiv", "left"), ("vss", "right")),
    "XRH": (("vh", "right"), ("nh", "right")),
    "XRC": (("vdiv", "left"), ("vl", "left")),
}

# DEVICE SIZES
# Total width and length in um as in circuits/snaptherm_refs.spice, and the number of units.
SIZES = {
    "XMPH": (32, 4, 2),
    "XMPL": (32, 4, 2),
    "XMPCH": (16, 1, 2),
    "XMPCL": (16, 1, 2),
    "XMSO": (8, 2, 2),
    "XMSC": (16, 2, 4),
    "XMCO": (1, 2, 1),
    "XMCC": (2, 2, 2),
    "XMSL": (2, 10, 1),
    "XRS": (RES_WIDTH, XRS_LENGTH, XRS_SEGMENTS),
    "XRB": (RES_WIDTH, XRB_LENGTH, XRB_SEGMENTS),
    "XRA": (RES_WIDTH, XRA_LENGTH, XRA_SEGMENTS),
    "XRH": (RES_WIDTH, XRH_LENGTH, XRH_SEGMENTS),
    "XRC": (RES_WIDTH, XRC_LENGTH, XRC_SEGMENTS),
    "XCH": (36, 36, 1),  # cap_cmim w, l
    "XCL": (73, 73, 1),
}

for name in CHAINS:
    width, length, pieces = SIZES[name]
    steps = length / pieces / 0.005
    assert abs(steps - round(steps)) < 1e-6, f"{name}: {length} um in {pieces} segments is off the 5 nm grid"

# Matched pairs share one unit size, and the rows below are drawn for these unit counts.
for first, second in (("XMPH", "XMPL"), ("XMPCH", "XMPCL")):
    assert SIZES[first] == SIZES[second], f"{first} and {second} are drawn as one matched row"
assert SIZES["XMSO"][0] / SIZES["XMSO"][2] == SIZES["XMSC"][0] / SIZES["XMSC"][2] \
    and SIZES["XMSO"][1] == SIZES["XMSC"][1], "XMSO and XMSC are drawn as one row of equal units"
for name, units in {"XMPH": 2, "XMPCH": 2, "XMSO": 2, "XMSC": 4, "XMCO": 1, "XMCC": 2}.items():
    assert SIZES[name][2] == units, f"the pattern of {name} is drawn for {units} units"

R_PITCH = 1.9
TRACK_PITCH = 0.8
COLUMN_PITCH = 0.9


def interleave():
    """Slot order of the segments, each resistor spread evenly over the block."""
    names = ("XRA", "XRB", "XRS", "XRH", "XRC")
    total = sum(SIZES[name][2] for name in names)
    targets = []
    for rank, name in enumerate(names):
        pieces = SIZES[name][2]
        targets += [((k + 0.5) * total / pieces, rank, name) for k in range(pieces)]
    return [name for _, _, name in sorted(targets)]


# RESISTOR BLOCK
# One row of segments centred on y_mid, a dummy at each end. Every head has a Metal1
# stub to its resistor's track above or below the row (Metal2). Each chain visits
# its segments left to right or right to left, so that the jumps on one track never
# overlap. A chain end leaves on its own track, or on a return track of its own when
# it must reach the far side, and each net is collected on a Metal3 column outside.
def resistor_block(c, x0, y0):
    order = interleave()
    slots = ["dummy"] + order + ["dummy"]
    lengths = {name: SIZES[name][1] / SIZES[name][2] for name in CHAINS}
    segments = [lengths[order[0]]] + [lengths[name] for name in order] + [lengths[order[-1]]]
    longest = max(segments)
    y_mid = y0 + longest / 2 + 0.43

    heads = []
    for i, length in enumerate(segments):
        y = y_mid - length / 2
        x = x0 + i * R_PITCH
        kind = MATERIAL.get(slots[i], "rppd")
        c.pcell(kind, {"w": f"{RES_WIDTH:.3f}u", "l": f"{length:.3f}u", "b": "0"}, x, y)
        centre = x + RES_WIDTH / 2
        heads.append(((centre, y - 0.28), (centre, y + length + 0.28)))
    right_edge = x0 + (len(slots) - 1) * R_PITCH + RES_WIDTH

    # chains
    names = list(CHAINS)
    returns = {"bottom": [], "top": []}
    ends = []  # (name, net, edge, side, slot, on a return track)
    jumps = []  # (name, side, slot, slot)
    for name in names:
        members = [i for i, slot in enumerate(slots) if slot == name]
        (first_net, first_edge), (last_net, last_edge) = CHAINS[name]
        if first_edge == "right":
            members.reverse()
        side = "top"  # the chain enters at the top of its first segment
        for a, b in zip(members, members[1:]):
            side = "bottom" if side == "top" else "top"
            jumps.append((name, side, a, b))
        last_side = "bottom" if side == "top" else "top"
        for net, edge, end_side, slot in ((first_net, first_edge, "top", members[0]),
                                          (last_net, last_edge, last_side, members[-1])):
            outward = slot == (max(members) if edge == "right" else min(members))
            if not outward:
                returns[end_side].append(slot)
            ends.append((name, net, edge, end_side, slot, not outward))

    # track heights
    bottom_head = min(h[0][1] for h in heads)
    top_head = max(h[1][1] for h in heads)
    track = {}
    for k, name in enumerate(names):
        track[name, "bottom"] = bottom_head - 1.0 - k * TRACK_PITCH
        track[name, "top"] = top_head + 1.0 + k * TRACK_PITCH
    return_track = {}
    for side in ("bottom", "top"):
        for k, slot in enumerate(returns[side]):
            step = (len(names) + k) * TRACK_PITCH + 1.0
            return_track[slot, side] = bottom_head - step if side == "bottom" else top_head + step
    y_low = min(list(track.values()) + list(return_track.values()))
    y_high = max(list(track.values()) + list(return_track.values()))

    # stubs and vias
    def head_to(slot, side, y):
        x, y_head = heads[slot][0 if side == "bottom" else 1]
        c.vwire("Metal1", x, y_head, y)
        c.via("Metal1", "Metal2", x, y)

    for name, side, a, b in jumps:
        for slot in (a, b):
            head_to(slot, side, track[name, side])
        c.hwire("Metal2", track[name, side], heads[a][0][0], heads[b][0][0])

    # chain ends out to the net columns
    columns = {}
    for edge in ("left", "right"):
        nets = []
        for _, net, end_edge, *_ in ends:
            if end_edge == edge and net not in nets:
                nets.append(net)
        for k, net in enumerate(nets):
            if edge == "left":
                columns[net] = x0 - 1.2 - k * COLUMN_PITCH
            else:
                columns[net] = right_edge + 1.0 + k * COLUMN_PITCH
    spans = {}
    for name, net, edge, side, slot, on_return in ends:
        y = return_track[slot, side] if on_return else track[name, side]
        head_to(slot, side, y)
        x_col = columns[net]
        c.hwire("Metal2", y, heads[slot][0][0], x_col)
        c.via("Metal2", "Metal3", x_col, y)
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))
    for net, (low, high) in spans.items():
        c.vwire("Metal3", columns[net], low, high)

    # dummies, both heads on a Metal1 strip outside them
    dummies = []
    for slot, outside in ((0, -1), (len(slots) - 1, 1)):
        (x, y_bottom), (_, y_top) = heads[slot]
        x_strip = x + outside * (RES_WIDTH / 2 + 0.45)
        c.vwire("Metal1", x_strip, y_bottom, y_top)
        for y in (y_bottom, y_top):
            c.hwire("Metal1", y, x, x_strip)
        dummies.append((x_strip, y_bottom))

    return {"columns": columns, "spans": spans, "dummies": dummies, "x1": x0, "x2": right_edge,
            "y1": y_low, "y2": y_high}


# PMOS BLOCK
# Mirror row on top: six 16/4 um fingers, dummy H L L H dummy, drains sh and sl,
# sources on avdd. The end dummies sit on sh with their gates tied to it.
# Cascode row below: three two-finger cells [dummy H] [L L] [H dummy], since the
# two cascodes share no net. Each cell's sh or sl stripe lies right under the
# mirror stripe that feeds it.
def pmos_block(c, x0, y0):
    y_c = y0
    y_m = y_c + 9.5
    mirror = c.mos("pmosHV", "XMPH", x0, y_m, fingers=6)
    left = c.mos("pmosHV", "XMPCH", mirror.stripes[1] - 1.38 - 0.15, y_c)  # its stripe 1 under mirror stripe 1
    middle = c.mos("pmosHV", "XMPCL", mirror.stripes[3] - 1.38 - 0.15, y_c)
    right = c.mos("pmosHV", "XMPCH", mirror.stripes[5] - 1.38 - 0.15, y_c)

    # ring and oxide
    tap_y = mirror.top + 0.9
    ring_box = (x0 - 0.9, y_c - 1.55, mirror.right + 0.9, tap_y)
    well_ring(c, *ring_box)
    c.box("ThickGateOx", x0 - 0.62, y_c - 1.2, mirror.right + 0.62, mirror.top + 0.62)
    y_tap = tap_y + 0.5

    # mirror gates and sources
    pa = c.gate_bar(mirror, [1, 2, 3, 4], "bottom")
    for index, stripe in ((0, 0), (5, 6)):
        bar = c.gate_bar(mirror, [index], "bottom")
        c.tie_gate(mirror, bar, stripe)
    for index in (2, 4):
        c.stripe(mirror, index, y_tap)
    x_pa = (mirror.gates[1][0] + mirror.gates[1][1]) / 2
    c.via("Metal1", "Metal2", x_pa, pa.y)

    # sh and sl down to the cascodes
    y_sh = y_m + 8.0
    y_sl = y_m + 4.0
    for index in (0, 1, 5, 6):
        c.via("Metal1", "Metal2", mirror.stripes[index], y_sh)
    c.hwire("Metal2", y_sh, mirror.stripes[0], mirror.stripes[6])
    c.via("Metal1", "Metal2", mirror.stripes[3], y_sl)
    y_cs = y_c + 6.0
    for cell, stripes in ((left, (0, 1)), (right, (1, 2))):
        for index in stripes:
            c.via("Metal1", "Metal2", cell.stripes[index], y_cs)
        c.hwire("Metal2", y_cs, cell.stripes[stripes[0]], cell.stripes[stripes[1]])
    c.via("Metal1", "Metal2", middle.stripes[1], y_cs)
    for x in (mirror.stripes[1], mirror.stripes[5]):
        c.vwire("Metal2", x, y_cs, y_sh)
    c.vwire("Metal2", mirror.stripes[3], y_cs, y_sl)

    # cascode gates
    bars = []
    for cell, real, dummy in ((left, 1, (0, 0)), (middle, None, None), (right, 0, (1, 2))):
        if dummy:
            bar = c.gate_bar(cell, [dummy[0]], "bottom")
            c.tie_gate(cell, bar, dummy[1])
            bars.append(c.gate_bar(cell, [real], "bottom"))
        else:
            bars.append(c.gate_bar(cell, [0, 1], "bottom"))
    c.box("Metal1", bars[0].x1, bars[0].y1, bars[2].x2, bars[0].y2)
    x_pb = middle.stripes[1]
    c.via("Metal1", "Metal2", x_pb, bars[1].y)

    # drains: vh and tl
    y_vh = y_c + 3.0
    y_tl = y_c + 1.0
    for x in (left.stripes[2], right.stripes[0]):
        c.via("Metal1", "Metal2", x, y_vh)
    c.hwire("Metal2", y_vh, left.stripes[2], right.stripes[0])
    for index in (0, 2):
        c.via("Metal1", "Metal2", middle.stripes[index], y_tl)
    c.hwire("Metal2", y_tl, middle.stripes[0], middle.stripes[2])

    return {"ring": ring_box, "pa": (x_pa, pa.y), "pb": (x_pb, bars[1].y), "y_tap": y_tap,
            "vh": (left.stripes[2], y_vh), "tl": (middle.stripes[0], y_tl),
            "x2": mirror.right + 1.9, "y2": tap_y + 1.0, "y1": y_c - 2.55}


# NMOS BLOCK
# Sinks: eight 4/2 um fingers, dummy C C O O C C dummy, sources and dummies on vss
# with a substrate tie under them, drains xc | xo | xc. Cascodes XMCC and XMCO to
# their right, bars on top.
def nmos_block(c, x0, y0):
    sinks = c.mos("nmosHV", "XMSC", x0, y0, fingers=8)
    cmp = c.mos("nmosHV", "XMCC", sinks.right + 1.2, y0 + 1.5)
    op = c.mos("nmosHV", "XMCO", cmp.right + 1.2, y0 + 1.5)
    c.box("ThickGateOx", x0 - 0.4, y0 - 0.6, op.right + 0.4, sinks.top + 1.2)

    vgn = c.gate_bar(sinks, [1, 2, 3, 4, 5, 6], "top")
    for index, stripe in ((0, 0), (7, 8)):
        bar = c.gate_bar(sinks, [index], "top")
        c.tie_gate(sinks, bar, stripe)
    y_rail = y0 - 1.5
    c.tap("ptap1", sinks.x, y_rail - 0.39, sinks.right, y_rail + 0.39)
    for index in (0, 1, 3, 5, 7, 8):
        c.stripe(sinks, index, y_rail)
    c.hwire("Metal1", y_rail, sinks.stripes[0], sinks.stripes[8])
    vcas_op = c.gate_bar(op, [0], "top")
    vcas_cmp = c.gate_bar(cmp, [0, 1], "top")
    c.box("Metal1", vcas_cmp.x1, vcas_cmp.y1, vcas_op.x2, vcas_cmp.y2)

    # xc and xo
    y_xc = y0 + 1.0
    y_xo = y0 + 3.0
    for index in (2, 6):
        c.via("Metal1", "Metal2", sinks.stripes[index], y_xc)
    c.stripe(cmp, 1, y_xc)
    c.via("Metal1", "Metal2", cmp.stripes[1], y_xc)
    c.hwire("Metal2", y_xc, sinks.stripes[2], cmp.stripes[1])
    c.via("Metal1", "Metal2", sinks.stripes[4], y_xo)
    c.via("Metal1", "Metal2", op.stripes[1], op.y + 0.5)
    c.vwire("Metal2", op.stripes[1], op.y + 0.5, y_xo)
    c.hwire("Metal2", y_xo, sinks.stripes[4], op.stripes[1])

    # ibias_op and ibias_cmp down below the row
    y_out = y0 - 2.0
    c.stripe(op, 0, op.y - 0.3)
    c.via("Metal1", "Metal2", op.stripes[0], op.y - 0.3)
    c.vwire("Metal2", op.stripes[0], op.y - 0.3, y_out)
    y_cmp = op.y + 0.5
    for index in (0, 2):
        c.via("Metal1", "Metal2", cmp.stripes[index], y_cmp)
    c.hwire("Metal2", y_cmp, cmp.stripes[0], cmp.stripes[2])
    c.vwire("Metal2", cmp.stripes[2], y_cmp, y_out)

    y_vcas = vcas_op.y + 1.0
    c.vwire("Metal1", vcas_op.x, vcas_op.y, y_vcas)
    return {"vgn": (vgn.x, vgn.y), "vgn_end": (vgn.x2, vgn.y), "vcas": (vcas_op.x, y_vcas), "rail": (sinks.stripes[0], y_rail),
            "ibias_op": (op.stripes[0], y_out), "ibias_cmp": (cmp.stripes[2], y_out),
            "x2": op.right, "y2": vgn.y2}


# NPN PAIR
# The kit's fixed cell: emitter in the middle on Metal1 and Metal2, base bar below,
# collector bar above. Each device's base and collector are joined by a Metal1
# strip on its left; the emitters leave on Metal2 to the right.
NPN_PITCH = 7.1


def npn_pair(c, x0, y0):
    kit = db.Layout()
    kit.read(KIT_CELLS)
    npn = c.layout.create_cell("npn13G2")
    npn.copy_tree(kit.cell("npn13G2"))
    pins = {}
    for k, name in enumerate(("XQH", "XQL")):
        x = x0 + k * NPN_PITCH
        c.place(npn, x, y0)
        c.box("Metal1", x - 1.95, y0 - 1.26, x - 1.45, y0 + 1.25)
        c.box("Metal1", x - 1.95, y0 - 1.26, x - 0.9, y0 - 1.02)
        c.box("Metal1", x - 1.95, y0 + 1.01, x - 0.9, y0 + 1.25)
        c.box("Metal2", x + 0.5, y0 - 0.3, x + 2.5, y0 + 0.3)
        pins[name] = {"bc": (x - 1.7, y0), "emitter": (x + 2.2, y0)}
    return pins


# TOP CELL
# The resistor block lies under XCL on the left, with the vl sink XMSL below it
# beside the vl column. The PMOS block sits on the right above XCH, and the NPN
# pair and the NMOS block lie under XCH. The capacitors' bottom plates are vss,
# so they shield what lies under them.
def top_cell(layout):
    c = Canvas(layout, "snaptherm_refs", SIZES)
    block = resistor_block(c, 0.0, 0.0)
    columns = block["columns"]
    spans = block["spans"]
    x_right = block["x2"] + 6.0

    pmos = pmos_block(c, x_right + 3.0, 40.0)
    y_npn = 5.0
    npn = npn_pair(c, x_right + 10.0, y_npn)
    nmos = nmos_block(c, x_right + 6.0, 14.0)

    # VL SINK
    # Drain stripe right under the vl column, source down to the ring. Its gate
    # reaches vgn on Metal4 below the resistor block and up past the NPN pair.
    x_vl = columns["vl"]
    y_sink = block["y1"] - 3.7
    sink = c.mos("nmosHV", "XMSL", x_vl - 0.15, y_sink)
    c.box("ThickGateOx", sink.x - 0.4, sink.y - 0.6, sink.right + 0.4, sink.top + 1.2)
    y_drain = sink.y - 0.6
    c.stripe(sink, 0, y_drain)
    c.via("Metal1", "Metal3", x_vl, y_drain)
    gate = c.gate_bar(sink, [0], "top")
    c.via("Metal1", "Metal4", gate.x, gate.y)
    x_vgn, y_vgn = nmos["vgn_end"]
    x_vgn -= 2.0  # clear of the Metal4 from the nl column to XQL
    c.hwire("Metal4", gate.y, gate.x, x_vgn)
    c.vwire("Metal4", x_vgn, gate.y, y_vgn)
    c.via("Metal1", "Metal4", x_vgn, y_vgn)

    # SUBSTRATE RING
    x_min = block["x1"] - 7.0
    y_min = sink.y - 2.0
    c.stripe(sink, 1, y_min - 0.3)  # XMSL source
    x_max = x_right + 40.5
    y_max = max(block["y2"], pmos["y2"]) + 1.5
    ring(c, "ptap1", x_min, y_min, x_max, y_max)
    y_ring = y_min - 0.39
    c.label("Metal1", "vss", (x_min + x_max) / 2, y_ring)

    # CAPACITORS
    cap_w, cap_l, _ = SIZES["XCL"]
    x_cl, y_cl = block["x1"] - 1.6, block["y1"] - 0.3
    c.pcell("cmim", {"w": f"{cap_w:.3f}u", "l": f"{cap_l:.3f}u"}, x_cl, y_cl)
    cap_w, cap_l, _ = SIZES["XCH"]
    x_ch, y_ch = x_right + 3.0, 0.0
    c.pcell("cmim", {"w": f"{cap_w:.3f}u", "l": f"{cap_l:.3f}u"}, x_ch, y_ch)

    def island(x, y, to_x, to_y):
        """Metal5 island with TopVia1 and a TopMetal1 strap to a top plate."""
        c.box("Metal5", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
        c.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        c.box("TopMetal1", min(x - 1.0, to_x), min(y - 1.0, to_y), max(x + 1.0, to_x), max(y + 1.0, to_y))

    # VL: COLUMN TO THE SINK AND THE XCL TOP PLATE
    y_vl = spans["vl"][1]
    x_island = x_cl - 3.0
    c.vwire("Metal3", x_vl, y_drain, spans["vl"][0])
    c.via("Metal3", "Metal4", x_vl, y_vl)
    c.hwire("Metal4", y_vl, x_island, x_vl)
    c.via("Metal4", "Metal5", x_island, y_vl)
    island(x_island, y_vl, x_cl + 2.0, y_vl - 1.0)
    c.label("Metal3", "vl", x_vl, (spans["vl"][0] + y_vl) / 2)

    # VSS: DUMMIES, RA AND THE XCL BOTTOM PLATE
    y_dummy = 30.0
    (x_left, _), (x_right_dummy, _) = block["dummies"]
    c.hwire("Metal1", y_dummy, x_min - 0.39, x_left)
    c.via("Metal1", "Metal5", x_left, y_dummy)
    x_vss = columns["vss"]
    c.via("Metal1", "Metal2", x_right_dummy, y_dummy)
    c.hwire("Metal2", y_dummy, x_right_dummy, x_vss)
    c.via("Metal2", "Metal3", x_vss, y_dummy)
    c.vwire("Metal3", x_vss, y_ring, max(y_dummy, spans["vss"][1]))
    c.via("Metal1", "Metal3", x_vss, y_ring)

    # VH: CASCODE DRAINS TO R_H AND THE XCH TOP PLATE
    x_vh = columns["vh"]
    x_pv, y_pv = pmos["vh"]
    c.via("Metal2", "Metal4", x_pv, y_pv)
    c.hwire("Metal4", y_pv, x_vh, x_pv)
    y_vh_island = y_ch + cap_l + 2.0
    x_vh_island = x_ch - 2.0
    c.vwire("Metal3", x_vh, min(y_vh_island, spans["vh"][0]), max(y_pv, spans["vh"][1]))
    c.via("Metal3", "Metal4", x_vh, y_pv)
    c.via("Metal3", "Metal4", x_vh, y_vh_island)
    c.hwire("Metal4", y_vh_island, x_vh, x_vh_island)
    c.via("Metal4", "Metal5", x_vh_island, y_vh_island)
    island(x_vh_island, y_vh_island, x_ch + 2.0, y_ch + cap_l - 2.0)
    c.label("Metal3", "vh", x_vh, (y_pv + y_vh_island) / 2)

    # TL: CASCODE DRAINS TO RS AND RB
    x_tl = columns["tl"]
    x_pt, y_pt = pmos["tl"]
    c.via("Metal2", "Metal4", x_pt, y_pt)
    c.hwire("Metal4", y_pt, x_tl, x_pt)
    c.vwire("Metal3", x_tl, min(y_pt, spans["tl"][0]), max(y_pt, spans["tl"][1]))
    c.via("Metal3", "Metal4", x_tl, y_pt)

    # NH AND NL TO THE NPN PAIR
    for net, name, dy in (("nh", "XQH", 0.8), ("nl", "XQL", -0.8)):
        x_col = columns[net]
        x_bc, y_bc = npn[name]["bc"]
        y = y_bc + dy
        low, high = spans[net]
        c.vwire("Metal3", x_col, min(low, y), max(high, y))
        c.via("Metal3", "Metal4", x_col, y)
        c.hwire("Metal4", y, x_col, x_bc)
        c.via("Metal1", "Metal4", x_bc, y)

    # NPN EMITTERS AND NMOS SOURCES TO THE RING, XCH BOTTOM PLATE
    for name in ("XQH", "XQL"):
        x_e, y_e = npn[name]["emitter"]
        c.via("Metal1", "Metal2", x_e, y_e)
        c.vwire("Metal1", x_e, y_ring, y_e)
    x_rail, y_rail = nmos["rail"]
    x_drop = x_right + 4.5
    c.hwire("Metal1", y_rail, x_drop, x_rail)
    c.vwire("Metal1", x_drop, y_ring, y_rail)
    c.via("Metal1", "Metal5", x_drop, 10.0)

    # PORTS
    c.label("Metal1", "avdd", (pmos["ring"][0] + pmos["ring"][2]) / 2, pmos["y_tap"])
    for net in ("pa", "pb"):
        c.label("Metal2", net, *pmos[net])
    for net in ("vgn", "vcas", "ibias_op", "ibias_cmp"):
        if net in ("vgn", "vcas"):
            c.via("Metal1", "Metal2", *nmos[net])
        c.label("Metal2", net, *nmos[net])
    return c


def main(path=OUTPUT):
    write_gds(top_cell, path)


if __name__ == "__main__":
    main(*sys.argv[1:])
