import os
import sys

from primitives import Canvas, Mos, ring, well_ring, write_gds

OUTPUT = "build/layout/snaptherm_ptat.gds"
KIT_CELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

# DEVICE SIZES
# Width and length in um as in circuits/snaptherm_ptat.spice. Mirror and
# cascode units are drawn as two fingers each.
MIRROR_UNIT = (16, 4)
CASCODE_UNIT = (8, 1)
NMOS = [  # name, w, l, drain, gate, source
    ("XMN3", 1, 2, "pb", "vcas", "c3"),
    ("XMN1", 1, 2, "vb", "vcas", "c1"),
    ("XMS2", 4, 2, "b1", "vgn", "vss"),
    ("XMS4", 4, 2, "b3", "vgn", "vss"),
    ("XMNR", 4, 2, "vgn", "vgn", "vss"),
    ("XMSN", 0.5, 5, "st", "vgn", "vss"),
    ("XMSI", 0.5, 12, "pb", "st", "vss"),
    ("XMNH", 1, 3, "vcas", "vcas", "nc"),
    ("XMN2", 2.5, 1, "avdd", "vcas", "c2"),
    ("XMN4", 2.5, 1, "avdd", "vcas", "c4"),
]
XMSP = (0.5, 80)
R_P = 21.05
R_1 = 21.05
R_SB = [155 / 8] * 8  # XRSB in series segments
R_C = [20.32] * 4 + [20.34] * 8  # XRC, 244 um in all
CB = 26
CS = 15
CV = (46, 50)  # XCV, w and l
assert abs(sum(R_SB) - 155) < 1e-6 and abs(sum(R_C) - 244) < 1e-6

# Mirror units from left to right, with the cascode row below in the same order.
UNITS = ["XMP3", "XMP1", "XMPP", "XMPN", "XMPB", "XMPP", "XMP1", "XMP3"]
MIRROR_DRAIN = {"XMP3": "s3", "XMP1": "s1", "XMPP": "sp", "XMPN": "sn", "XMPB": "sb"}
CASCODE_DRAIN = {"XMP3": "pa", "XMP1": "vb", "XMPP": "vptat", "XMPN": "vgn", "XMPB": "vcas"}

# NPN ARRAY
# Units on a 6.3 x 6.71 um pitch, where the kit cell's substrate rings abut.
PITCH_X, PITCH_Y = 6.3, 6.71
COLUMNS, ROWS = 14, 8
CUT = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
       ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def via(c, x, y, bottom, top):
    """Stack of single cuts with square landing pads."""
    low, high = METALS.index(bottom), METALS.index(top)
    for layer in METALS[low:high + 1]:
        c.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for index in range(low, high):
        c.box(CUT[METALS[index], METALS[index + 1]], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def top_via(c, x, y):
    c.box("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    c.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    c.box("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def npn_nets(column, row):
    """Collector, base and emitter of an array unit, or None for a dummy."""
    if column in (0, COLUMNS - 1) or row in (0, ROWS - 1):
        return None
    first = column <= 6
    local = column - 1 if first else column - 7
    small = local in (2, 3) and row - 1 in (2, 3)
    if first:
        return ("c1", "b1", "vss") if small else ("c3", "b3", "e3")
    return ("c2", "vb", "b1") if small else ("c4", "vb", "b3")


def npn_array(c, npn):
    def at(column, row):
        return column * PITCH_X, row * PITCH_Y

    # channel tracks above each row, in um over the row's centre
    c_track = {"c3": 2.0, "c4": 2.0, "c1": 2.6, "c2": 2.6}
    b_track = {"b3": 4.7 - PITCH_Y, "vb": 4.7 - PITCH_Y, "b1": 4.1 - PITCH_Y}
    tracks = {}

    # The ring's active abuts the kit cell's own ring, so the two pSD regions merge.
    inner = (-3.15, -3.13, (COLUMNS - 1) * PITCH_X + 3.15, (ROWS - 1) * PITCH_Y + 3.58)
    ring(c, "ptap1", *inner)
    x1, y1, x2, y2 = inner
    edge = 0.98  # the ring and 0.2 um of pSD beyond it (npnG2.c)
    c.box("pSD", x1 - edge, y1 - edge, x2 + edge, y1)
    c.box("pSD", x1 - edge, y2, x2 + edge, y2 + edge)
    c.box("pSD", x1 - edge, y1, x1, y2)
    c.box("pSD", x2, y1, x2 + edge, y2)
    rail = {"left": inner[0] - 0.39, "bottom": inner[1] - 0.39,
            "right": inner[2] + 0.39, "top": inner[3] + 0.39}

    for column in range(COLUMNS):
        for row in range(ROWS):
            x, y = at(column, row)
            c.place(npn, x, y)
            nets = npn_nets(column, row)
            if nets is None:
                # dummy, every terminal to the substrate ring
                c.box("Metal1", x - 0.35, y - 1.26, x + 0.35, y + 1.25)
                if row == 0:
                    c.vwire("Metal1", x, y - 1.1, rail["bottom"])
                elif row == ROWS - 1:
                    c.vwire("Metal1", x, y + 1.1, rail["top"])
                elif column == 0:
                    c.hwire("Metal1", y, x, rail["left"])
                else:
                    c.hwire("Metal1", y, x, rail["right"])
                continue
            collector, base, emitter = nets
            y_c = y + c_track[collector]
            c.vwire("Metal1", x - 0.6, y + 1.13, y_c)
            via(c, x - 0.6, y_c, "Metal1", "Metal2")
            tracks.setdefault((collector, y_c), []).append(x - 0.6)
            y_b = y + b_track[base]
            c.vwire("Metal1", x + 0.6, y - 1.14, y_b)
            via(c, x + 0.6, y_b, "Metal1", "Metal2")
            tracks.setdefault((base, y_b), []).append(x + 0.6)
            small = emitter in ("vss", "b1")
            via(c, x + (0.55 if small else -0.55), y, "Metal2", "Metal3")
    return tracks, rail, inner


# TOP CELL
def top_cell(layout):
    c = Canvas(layout, "snaptherm_ptat", {})
    layout.read(KIT_CELLS)
    npn = layout.cell("npn13G2")
    for cell in list(layout.top_cells()):
        if cell.name not in ("snaptherm_ptat", "npn13G2"):
            layout.delete_cell_rec(cell.cell_index())

    def column_x(column):
        return column * PITCH_X

    def row_y(row):
        return row * PITCH_Y

    # NPN ARRAY
    # Q1 : Q3 in columns 1 to 6 and Q2 : Q4 in columns 7 to 12, each small device
    # on the centre 2 x 2 of its 6 x 6, one ring of dummies around both.
    tracks, rail, inner = npn_array(c, npn)
    array_right = inner[2] + 0.78
    left_bus = {"b1": -5.0, "b3": -5.6, "c1": -6.2, "c3": -6.8}
    right_bus = {"vb": array_right + 0.9, "c2": array_right + 1.5, "c4": array_right + 2.1}
    x_pa, x_pb, x_vptat = -8.6, -8.0, -9.2
    x_nc = array_right + 3.4
    bus_span = {}
    for (net, y), xs in tracks.items():
        x_bus = left_bus.get(net, right_bus.get(net))
        c.hwire("Metal2", y, x_bus, max(xs) if x_bus < 0 else min(xs))
        via(c, x_bus, y, "Metal2", "Metal3")
        bus_span.setdefault(net, []).append(y)

    # emitter columns
    channel = [row_y(row) + 3.35 for row in range(ROWS)]
    y_e3, y_b3, y_b1 = channel[0], channel[1], channel[3]
    for column in range(1, 13):
        x = column_x(column)
        if column <= 6:
            c.vwire("Metal3", x - 0.55, y_e3, row_y(6))
            via(c, x - 0.55, y_e3, "Metal3", "Metal4")
            if column in (3, 4):
                c.vwire("Metal3", x + 0.55, rail["bottom"], row_y(4))
                via(c, x + 0.55, rail["bottom"], "Metal1", "Metal3")
        else:
            c.vwire("Metal3", x - 0.55, row_y(1), row_y(6))
            via(c, x - 0.55, y_b3, "Metal3", "Metal4")
            if column in (9, 10):
                c.vwire("Metal3", x + 0.55, row_y(3), row_y(4))
                via(c, x + 0.55, y_b1, "Metal3", "Metal4")
    c.hwire("Metal4", y_b3, left_bus["b3"], column_x(12) - 0.55)
    via(c, left_bus["b3"], y_b3, "Metal3", "Metal4")
    c.hwire("Metal4", y_b1, left_bus["b1"], column_x(10) + 0.55)
    via(c, left_bus["b1"], y_b1, "Metal3", "Metal4")

    # NMOS ROW
    # Tracks under the row come from the array buses, tracks over it carry the gates.
    y_below = {"c3": 52.4, "c1": 53.0, "b1": 53.6, "b3": 54.2, "vb": 54.8, "c2": 55.4, "c4": 56.0}
    y_n = 57.0
    y_above = {"vcas": y_n + 5.6, "vgn": y_n + 6.2, "st": y_n + 6.8, "pb": y_n + 7.4}
    above = {net: [] for net in y_above}
    x = 2.0
    nmos = {}
    for name, width, length, drain, gate, source in NMOS:
        m = Mos(x, y_n, width, length, 1)
        c.pcell("nmosHV", {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": "1"}, x, y_n)
        nmos[name] = m
        x = m.right + (3.0 if name == "XMSN" else 2.0)  # keeps the XMSI drain off the vcas drop
    for name, width, length, drain, gate, source in NMOS:
        m = nmos[name]
        bar = c.gate_bar(m, [0], "top")
        c.vwire("Metal1", bar.x, bar.y, y_above[gate])
        via(c, bar.x, y_above[gate], "Metal1", "Metal2")
        above[gate].append(bar.x)
        for index, net in ((0, source), (1, drain)):
            x_s = m.stripes[index]
            if net == "vss":
                c.stripe(m, index, rail["top"])
            elif net in y_below:
                c.stripe(m, index, y_below[net])
                via(c, x_s, y_below[net], "Metal1", "Metal2")
                bus_span.setdefault(net, []).append(y_below[net])
                x_bus = left_bus.get(net, right_bus.get(net))
                c.hwire("Metal2", y_below[net], x_bus, x_s)
                via(c, x_bus, y_below[net], "Metal2", "Metal3")
            elif net in y_above:
                y_mid = y_n + m.finger_width / 2
                via(c, x_s, y_mid, "Metal1", "Metal3")
                c.vwire("Metal3", x_s, y_mid, y_above[net])
                via(c, x_s, y_above[net], "Metal2", "Metal3")
                above[net].append(x_s)
    tgo_right = nmos["XMN4"].right
    c.box("ThickGateOx", 1.7, y_n - 0.55, tgo_right + 0.3, y_n + 5.2)

    # PMOS WELL
    y_well = y_n + 10.0  # inner edge of the n-well ring
    y_s = y_well + 1.5
    y_c = y_s + 2.5
    y_m = y_c + 9.6
    x_m = 3.0
    mirror_w, mirror_l = MIRROR_UNIT
    fingers = 2 * len(UNITS) + 2
    mirror = Mos(x_m, y_m, mirror_w / 2, mirror_l, fingers)
    c.pcell("pmosHV", {"w": f"{mirror_w / 2 * fingers:.3f}u", "l": f"{mirror_l:.3f}u", "ng": str(fingers)},
            x_m, y_m)
    x_s = 2.0
    sp_w, sp_l = XMSP
    startup = Mos(x_s, y_s, sp_w, sp_l, 1)
    c.pcell("pmosHV", {"w": f"{sp_w:.3f}u", "l": f"{sp_l:.3f}u", "ng": "1"}, x_s, y_s)
    y_top = mirror.top + 1.0
    x_well = (min(x_m, x_s) - 0.9, max(mirror.right, startup.right) + 0.9)
    well_ring(c, x_well[0], y_well, x_well[1], y_top)
    c.box("ThickGateOx", x_well[0] + 0.3, y_well + 0.3, x_well[1] - 0.3, y_top - 0.3)
    avdd_top = y_top + 0.5
    avdd_bottom = y_well - 0.5

    # mirror sources, gates and dummies
    for index in [0] + list(range(1, fingers + 1, 2)) + [fingers]:
        c.stripe(mirror, index, avdd_top)
    dummy = c.gate_bar(mirror, [0], "bottom")
    c.tie_gate(mirror, dummy, 0)
    dummy = c.gate_bar(mirror, [fingers - 1], "bottom")
    c.tie_gate(mirror, dummy, fingers)
    pa_bar = c.gate_bar(mirror, list(range(1, fingers - 1)), "bottom")

    # cascodes under the mirror drains
    cas_w, cas_l = CASCODE_UNIT
    y_strap = y_c + 4.45
    y_channel = {"vb": y_c + 5.3, "vptat": y_c + 5.9, "s3": y_c + 6.5, "s1": y_c + 7.1, "sp": y_c + 7.7,
                 "pa": y_c + 8.3}
    channel_x = {net: [] for net in y_channel}
    cascodes = []
    for unit, name in enumerate(UNITS):
        x_drain = mirror.stripes[2 + 2 * unit]
        m = Mos(x_drain - 1.53, y_c, cas_w / 2, cas_l, 2)
        c.pcell("pmosHV", {"w": f"{cas_w:.3f}u", "l": f"{cas_l:.3f}u", "ng": "2"}, m.x, y_c)
        cascodes.append(m)
        via(c, x_drain, y_m + 0.5, "Metal1", "Metal2")
        c.vwire("Metal2", x_drain, y_m + 0.5, y_c + 2.0)
        via(c, x_drain, y_c + 2.0, "Metal1", "Metal2")
        node = MIRROR_DRAIN[name]
        if node in y_channel:  # middle node shared by the two units of a device
            via(c, x_drain, y_channel[node], "Metal2", "Metal3")
            channel_x[node].append(x_drain)
        c.stripe(m, 0, y_strap + 0.15)
        c.stripe(m, 2, y_strap + 0.15)
        c.box("Metal1", m.stripes[0] - 0.08, y_strap - 0.15, m.stripes[2] + 0.08, y_strap + 0.15)
        x_out = m.stripes[0]
        via(c, x_out, y_strap, "Metal1", "Metal4")
        net = CASCODE_DRAIN[name]
        if net in y_channel:
            c.vwire("Metal4", x_out, y_strap, y_channel[net])
            via(c, x_out, y_channel[net], "Metal3", "Metal4")
            channel_x[net].append(x_out)
        else:
            c.vwire("Metal4", x_out, y_strap, y_above[net])
            via(c, x_out, y_above[net], "Metal2", "Metal4")
            above[net].append(x_out)
        c.gate_bar(m, [0, 1], "bottom")
    y_pb = y_c - 0.67
    c.hwire("Metal1", y_pb, cascodes[0].gates[0][0] + 0.15, cascodes[-1].gates[1][1] - 0.15)
    x_pb_drop = mirror.stripes[9]
    via(c, x_pb_drop, y_pb, "Metal1", "Metal4")
    c.vwire("Metal4", x_pb_drop, y_pb, y_above["pb"])
    via(c, x_pb_drop, y_above["pb"], "Metal2", "Metal4")
    above["pb"].append(x_pb_drop)

    # pa from the mirror gates
    x_pa_tap = mirror.stripes[7]
    via(c, x_pa_tap, pa_bar.y, "Metal1", "Metal3")
    c.vwire("Metal3", x_pa_tap, pa_bar.y, y_channel["pa"])
    channel_x["pa"].append(x_pa_tap)

    # start-up pull-up, gate tab under the XMPCB cascode
    x_tab = cascodes[UNITS.index("XMPB")].stripes[0]
    c.box("GatPoly", x_tab - 0.4, y_s - 0.82, x_tab + 0.4, y_s)
    c.box("Cont", x_tab - 0.08, y_s - 0.75, x_tab + 0.08, y_s - 0.59)
    c.box("Metal1", x_tab - 0.4, y_s - 0.82, x_tab + 0.4, y_s - 0.52)
    via(c, x_tab, y_s - 0.67, "Metal1", "Metal4")
    c.stripe(startup, 0, avdd_bottom)
    x_st_drop = startup.stripes[1]
    via(c, x_st_drop, y_s + 0.25, "Metal1", "Metal4")
    c.vwire("Metal4", x_st_drop, y_s + 0.25, y_above["st"])
    via(c, x_st_drop, y_above["st"], "Metal2", "Metal4")
    above["st"].append(x_st_drop)

    # channel tracks, vb to the right bus, pa and vptat out to the left
    c.hwire("Metal3", y_channel["vb"], min(channel_x["vb"]), right_bus["vb"])
    c.hwire("Metal3", y_channel["vptat"], x_vptat, max(channel_x["vptat"]))
    via(c, x_vptat, y_channel["vptat"], "Metal3", "Metal4")
    for node in ("s3", "s1", "sp"):
        c.hwire("Metal3", y_channel[node], min(channel_x[node]), max(channel_x[node]))
    c.hwire("Metal3", y_channel["pa"], x_pa, max(channel_x["pa"]))
    via(c, x_pa, y_channel["pa"], "Metal3", "Metal4")
    bus_span["vb"].append(y_channel["vb"])

    # tracks over the NMOS row
    for net, xs in above.items():
        left = x_pb if net == "pb" else min(xs)
        c.hwire("Metal2", y_above[net], left, max(xs))
    via(c, x_pb, y_above["pb"], "Metal2", "Metal4")

    # AVDD DRAINS AND NC
    for name in ("XMN2", "XMN4"):
        m = nmos[name]
        via(c, m.stripes[1], y_n + m.finger_width / 2, "Metal1", "Metal3")
        c.vwire("Metal3", m.stripes[1], y_n + m.finger_width / 2, avdd_bottom)
        via(c, m.stripes[1], avdd_bottom, "Metal1", "Metal3")
    m = nmos["XMNH"]
    via(c, m.stripes[0], y_n + 0.5, "Metal1", "Metal4")
    c.hwire("Metal4", y_n + 0.5, m.stripes[0], x_nc)

    # BUSES BESIDE THE ARRAY
    for net, x_bus in list(left_bus.items()) + list(right_bus.items()):
        c.vwire("Metal3", x_bus, min(bus_span[net]), max(bus_span[net]))

    # RESISTOR FIELD
    # XRSB, then the matched row (dummy, R_P with R1 at its centre, dummy), then XRC.
    y_f = -28.0
    pitch = 1.9
    pads = {}

    def segment(key, x, length):
        c.pcell("rppd", {"w": "1.000u", "l": f"{length:.3f}u", "b": "0"}, x, y_f)
        pads[key] = ((x + 0.5, y_f - 0.28), (x + 0.5, y_f + length + 0.28))

    def bridge(first, second, end):
        (xa, ya), (xb, _) = pads[first][end], pads[second][end]
        c.box("Metal1", xa - 0.48, ya - 0.15, xb + 0.48, ya + 0.15)

    x0 = -6.5
    for index, length in enumerate(R_SB):
        segment(("sb", index), x0 + pitch * index, length)
    x0 = x0 + pitch * len(R_SB) + 1.0
    row = ["dummy"] + [f"p{index}" for index in range(1, 10)] + ["r1a", "r1b"] + \
          [f"p{index}" for index in range(10, 19)] + ["dummy"]
    for index, name in enumerate(row):
        length = R_1 if name.startswith("r1") or name == "dummy" else R_P
        segment(("row", index), x0 + pitch * index, length)
    x0 = x0 + pitch * len(row) + 1.0
    for index, length in enumerate(R_C):
        segment(("rc", index), x0 + pitch * index, length)

    # serpentines
    for index in range(len(R_SB) - 1):
        bridge(("sb", index), ("sb", index + 1), 0 if index % 2 == 0 else 1)
    for index in range(len(R_C) - 1):
        bridge(("rc", index), ("rc", index + 1), 0 if index % 2 == 0 else 1)
    for index in range(1, 9):
        bridge(("row", index), ("row", index + 1), 0 if index % 2 == 1 else 1)
    for index in range(12, 20):
        bridge(("row", index), ("row", index + 1), 1 if index % 2 == 0 else 0)
    bridge(("row", 10), ("row", 11), 0)
    (xa, ya), (xb, _) = pads["row", 9][0], pads["row", 12][0]
    via(c, xa, ya, "Metal1", "Metal2")
    via(c, xb, ya, "Metal1", "Metal2")
    c.hwire("Metal2", ya, xa, xb)

    # outer ring
    x_min = x_vptat - 1.3
    x_max = x_nc + 1.0
    y_min = y_f - 1.5
    y_max = y_top + 1.0 + 2.5
    ring(c, "ptap1", x_min, y_min, x_max, y_max)
    vss_bottom = y_min - 0.39
    for x_side, rail_x in ((x_min - 0.39, rail["left"]), (x_max + 0.39, rail["right"])):
        c.hwire("Metal1", row_y(3), x_side, rail_x)

    # dummies and R1 to vss
    for index, side in ((0, -0.95), (len(row) - 1, 0.95)):
        (xb, yb), (xt, yt) = pads["row", index]
        x_side = xb + side
        c.box("Metal1", min(xb, x_side) - 0.15, yt - 0.15, max(xb, x_side) + 0.15, yt + 0.15)
        c.vwire("Metal1", x_side, yt, vss_bottom)
        c.vwire("Metal1", xb, yb, vss_bottom)
    (x11, y11), (x21, y21) = pads["row", 11][1], pads["row", len(row) - 1][1]
    y_vss_line = y11 + 0.9
    c.vwire("Metal1", x11, y11, y_vss_line)
    c.vwire("Metal1", x21, y21, y_vss_line)
    via(c, x11, y_vss_line, "Metal1", "Metal2")
    via(c, x21, y_vss_line, "Metal1", "Metal2")
    c.hwire("Metal2", y_vss_line, x11, x21)

    # e3 from its M4 bus down to R1
    x_e3, y_e3_pad = pads["row", 10][1]
    c.hwire("Metal4", y_e3, column_x(1) - 0.55, max(column_x(6) - 0.55, x_e3))
    via(c, x_e3, y_e3, "Metal3", "Metal4")
    c.vwire("Metal3", x_e3, y_e3_pad, y_e3)
    via(c, x_e3, y_e3_pad, "Metal1", "Metal3")

    # pa, pb and vptat down the left side
    x_sb0, y_sb0 = pads["sb", 0][1]
    x_sb7, y_sb7 = pads["sb", len(R_SB) - 1][1]
    c.vwire("Metal4", x_pa, y_sb0, y_channel["pa"])
    via(c, x_pa, y_sb0, "Metal3", "Metal4")
    c.hwire("Metal3", y_sb0, x_pa, x_sb0)
    via(c, x_sb0, y_sb0, "Metal1", "Metal3")
    y_pb_low = y_sb0 + 1.0
    c.vwire("Metal4", x_pb, y_pb_low, y_above["pb"])
    via(c, x_pb, y_pb_low, "Metal3", "Metal4")
    c.hwire("Metal3", y_pb_low, x_pb, x_sb7)
    c.vwire("Metal3", x_sb7, y_sb7, y_pb_low)
    via(c, x_sb7, y_sb7, "Metal1", "Metal3")
    x_p1, y_p1 = pads["row", 1][1]
    y_vptat_low = y_p1 + 0.9
    c.vwire("Metal4", x_vptat, y_vptat_low, y_channel["vptat"])
    via(c, x_vptat, y_vptat_low, "Metal3", "Metal4")
    c.hwire("Metal3", y_vptat_low, x_vptat, x_p1)
    c.vwire("Metal3", x_p1, y_p1, y_vptat_low)
    via(c, x_p1, y_p1, "Metal1", "Metal3")

    # nc down the right side to XRC
    x_rc0, y_rc0 = pads["rc", 0][1]
    c.vwire("Metal4", x_nc, y_rc0, y_n + 0.5)
    c.hwire("Metal4", y_rc0, x_rc0, x_nc)
    via(c, x_rc0, y_rc0, "Metal1", "Metal4")

    # XQC, collector and base on nq
    x_q, y_q = x0 + pitch * len(R_C) + 3.9, y_f + 10.0
    c.place(npn, x_q, y_q)
    c.vwire("Metal1", x_q - 0.75, y_q - 1.14, y_q + 1.13)
    x_rc11, y_rc11 = pads["rc", len(R_C) - 1][1]
    c.vwire("Metal1", x_q - 0.75, y_q + 1.13, y_rc11)
    c.hwire("Metal1", y_rc11, x_rc11, x_q - 0.75)
    via(c, x_q + 0.55, y_q, "Metal2", "Metal3")
    c.vwire("Metal3", x_q + 0.55, y_q, vss_bottom)
    via(c, x_q + 0.55, vss_bottom, "Metal1", "Metal3")

    # CAPACITORS OVER THE ARRAY
    # XCV covers the left half of the array, XCB the lower and XCS the upper part
    # of the right half. The plates of XCV and XCB are on vss, that of XCS on st.
    x_cv, y_cv = -1.5, -1.5
    cv_w, cv_l = CV
    c.pcell("cmim", {"w": f"{cv_w:.3f}u", "l": f"{cv_l:.3f}u"}, x_cv, y_cv)
    y_cv_plate = row_y(4)
    c.box("Metal5", rail["left"] - 0.3, y_cv_plate - 0.5, x_cv, y_cv_plate + 0.5)
    via(c, rail["left"], y_cv_plate, "Metal1", "Metal5")
    x_vcas5 = 10.0
    c.box("TopMetal1", x_vcas5 - 0.82, y_cv + cv_l - 1.0, x_vcas5 + 0.82, y_above["vcas"] + 0.82)
    top_via(c, x_vcas5, y_above["vcas"])
    via(c, x_vcas5, y_above["vcas"], "Metal2", "Metal5")

    x_cb, y_cb = 48.0, 8.0
    c.pcell("cmim", {"w": f"{CB:.3f}u", "l": f"{CB:.3f}u"}, x_cb, y_cb)
    y_tab = row_y(2)
    c.box("TopMetal1", x_cb + CB - 1.0, y_tab - 0.82, right_bus["vb"] + 0.82, y_tab + 0.82)
    top_via(c, right_bus["vb"], y_tab)
    via(c, right_bus["vb"], y_tab, "Metal3", "Metal5")
    y_plate = row_y(4)
    c.box("Metal5", x_cb + CB, y_plate - 0.5, rail["right"] + 0.3, y_plate + 0.5)
    via(c, rail["right"], y_plate, "Metal1", "Metal5")

    x_cs, y_cs = 48.0, 36.0
    c.pcell("cmim", {"w": f"{CS:.3f}u", "l": f"{CS:.3f}u"}, x_cs, y_cs)
    x_st5 = x_cs + 3.0
    c.box("Metal5", x_st5 - 0.5, y_cs + CS, x_st5 + 0.5, y_above["st"] + 0.3)
    via(c, x_st5, y_above["st"], "Metal2", "Metal5")
    above["st"].append(x_st5)
    c.hwire("Metal2", y_above["st"], min(above["st"]), max(above["st"]))
    x_av5 = x_cs + 11.0
    c.box("TopMetal1", x_av5 - 0.82, y_cs + CS - 1.0, x_av5 + 0.82, avdd_bottom + 0.82)
    top_via(c, x_av5, avdd_bottom)
    via(c, x_av5, avdd_bottom, "Metal1", "Metal5")

    # PORTS
    c.label("Metal1", "avdd", (x_well[0] + x_well[1]) / 2, avdd_top)
    c.label("Metal1", "vss", (x_min + x_max) / 2, vss_bottom)
    c.label("Metal1", "rp_return", *pads["row", 20][1])
    c.label("Metal4", "pa", x_pa, y_n)
    c.label("Metal4", "vptat", x_vptat, y_n - 2.0)
    c.label("Metal4", "pb", x_pb, y_n - 4.0)
    c.label("Metal2", "vgn", min(above["vgn"]) + 1.5, y_above["vgn"])
    c.label("Metal2", "vcas", min(above["vcas"]) + 1.5, y_above["vcas"])
    return c


def main(path=OUTPUT):
    write_gds(top_cell, path)


if __name__ == "__main__":
    main(*sys.argv[1:])
