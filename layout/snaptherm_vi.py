import sys

from primitives import Canvas, write_gds

OUTPUT = "build/layout/snaptherm_vi.gds"

# DEVICE SIZES
# Total width and length in um as in circuits/snaptherm_vi.spice, and the
# number of fingers. LVS merges fingers drawn in one cell back into the device.
SIZES = {
    "XMSL1": (2, 0.6, 1),  # drawn with XMSR1 as one two-finger cell
    "XMSR1": (2, 0.6, 1),
    "XMSL2": (4, 0.5, 1),  # drawn with XMSR2 as one two-finger cell
    "XMSR2": (4, 0.5, 1),
    "XMSV1": (2, 0.6, 1),  # drawn with XMSF1 as one two-finger cell
    "XMSF1": (2, 0.6, 1),
    "XMSV2": (4, 0.5, 1),  # drawn with XMSF2 as one two-finger cell
    "XMSF2": (4, 0.5, 1),
    "XMB0": (16, 2, 2),
    "XMB1": (32, 2, 4),
    "XMB2": (48, 2, 6),
    "XMB3": (8, 2, 1),
    "XMB4": (2, 2, 1),  # drawn with XMB5 as one two-finger cell
    "XMB5": (2, 2, 1),
    "XMB6": (1.5, 2, 1),
    "XM1": (20, 1, 2),
    "XM2": (20, 1, 2),
    "XM3": (4, 2, 1),
    "XM4": (4, 2, 1),
    "XM5": (12, 2, 2),
    "XCC": (26, 26, 1),  # cap_cmim w, l
    "XRZ": (1, 20, 1),  # rppd w, l, pieces in series
    "XMF": (45, 0.6, 4),
    "XR1": (2, 154.5, 6),
    "XMD": (40, 1, 4),
    "XMO1": (40, 1, 4),
    "XMO2": (40, 1, 4),
    "XMO3": (80, 1, 8),
    "XMO4": (80, 1, 8),
    "XMC1": (40, 1, 4),
    "XMC2": (40, 1, 4),
    "XMC3": (80, 1, 8),
    "XMC4": (80, 1, 8),
}

# Devices drawn in one cell share its finger size.
SHARED = [("XMSL1", "XMSR1"), ("XMSL2", "XMSR2"), ("XMSV1", "XMSF1"), ("XMSV2", "XMSF2"),
          ("XMB0", "XMB1", "XMB2", "XMB3"), ("XMB4", "XMB5"), ("XM1", "XM2"), ("XM3", "XM4"),
          ("XMD", "XMO1", "XMO2", "XMO3", "XMO4")]
for group in SHARED:
    units = {(SIZES[name][0] / SIZES[name][2], SIZES[name][1]) for name in group}
    assert len(units) == 1, f"{', '.join(group)} are drawn in one cell"

# The patterns below are written for these finger counts.
for name, fingers in {"XMB0": 2, "XMB1": 4, "XMB2": 6, "XMB3": 1, "XM1": 2, "XM3": 1, "XM5": 2, "XMF": 4,
                      "XMD": 4, "XMO1": 4, "XMO2": 4, "XMO3": 8, "XMO4": 8, "XR1": 6}.items():
    assert SIZES[name][2] == fingers, f"the pattern of {name} is drawn for {fingers} fingers"

# Mirror drains, left to right, one two-finger unit each. Common centroid about XMD.
MIRROR_UNITS = ["XMO4", "XMO3", "XMO2", "XMO1", "XMO4", "XMO3", "XMD",
                "XMD", "XMO3", "XMO4", "XMO1", "XMO2", "XMO3", "XMO4"]
MIRROR_NETS = {"XMD": "fdrain", "XMO1": "cs1", "XMO2": "cs2", "XMO3": "cs3", "XMO4": "cs4"}
for name in MIRROR_NETS:
    assert 2 * MIRROR_UNITS.count(name) == SIZES[name][2], f"{name} has the wrong number of mirror units"

# Bias drains, left to right: XMB1, XMB2, XMB0, XMB2, XMB1, XMB2, and XMB3 on the last finger.
BIAS_UNITS = ["tail", "opout", "ibias_op", "opout", "tail", "opout"]

CASCODES = [("XMC1", "cs1", "ich"), ("XMC2", "cs2", "idis"), ("XMC3", "cs3", "icmp_h"), ("XMC4", "cs4", "icmp_l")]


def jogged_column(canvas, x_low, y_low, x_high, y_high):
    """Metal3 column from (x_low, y_low) up to (x_high, y_high), jogging sideways 0.5 um above its foot."""
    y_jog = y_low + 0.5
    canvas.vwire("Metal3", x_low, y_low, y_jog)
    canvas.hwire("Metal3", y_jog, x_low, x_high)
    canvas.vwire("Metal3", x_high, y_jog, y_high)


def select_gates(canvas, cell_n, cell_p, x_inner, x_outer, layer):
    """Gates of a select cell pair on two columns of layer. The first NMOS and second PMOS
    fingers go to x_inner, the others to x_outer. Returns the height for the labels."""
    bars_n = [canvas.gate_bar(cell_n, [i], "top") for i in (0, 1)]
    bars_p = [canvas.gate_bar(cell_p, [i], "bottom") for i in (0, 1)]
    y_low, y_high = bars_n[0].y + 0.6, bars_p[1].y - 0.6
    canvas.vwire("Metal1", bars_n[0].x, bars_n[0].y, y_low)
    canvas.vwire("Metal1", bars_p[1].x, bars_p[1].y, y_high)
    for x, y, x_column in ((bars_n[1].x, bars_n[1].y, x_outer), (bars_p[0].x, bars_p[0].y, x_outer),
                           (bars_n[0].x, y_low, x_inner), (bars_p[1].x, y_high, x_inner)):
        canvas.via("Metal1", "Metal2", x, y)
        canvas.hwire("Metal2", y, x, x_column)
        if layer != "Metal2":
            canvas.via("Metal2", layer, x_column, y)
    canvas.vwire(layer, x_outer, bars_n[1].y, bars_p[0].y)
    canvas.vwire(layer, x_inner, y_low, y_high)
    return (y_low + y_high) / 2


def top_cell(layout):
    c = Canvas(layout, "snaptherm_vi", SIZES)

    # BAND 1: FEEDBACK RESISTOR, NULLING RESISTOR, MILLER CAPACITOR
    # XR1 runs vfb -> 0 -> 1 -> 2 -> 3 -> 4 -> 5 -> vss, bends alternating top and bottom.
    y_r = 1.0
    bottom, top = [], []
    for i in range(SIZES["XR1"][2]):
        low, high = c.rppd("XR1", 2.0 + i * 2.9, y_r)
        bottom.append(low)
        top.append(high)
    for pads, pairs in ((bottom, [(0, 1), (2, 3), (4, 5)]), (top, [(1, 2), (3, 4)])):
        for i, j in pairs:
            c.hwire("Metal1", pads[i][1], pads[i][0], pads[j][0])

    rz_low, rz_high = c.rppd("XRZ", 19.6, y_r)
    cap_w, cap_l, _ = SIZES["XCC"]
    x_cap, y_cap = 22.6, 1.0
    c.pcell("cmim", {"w": f"{cap_w:.3f}u", "l": f"{cap_l:.3f}u"}, x_cap, y_cap)

    # opout_c: the nulling resistor to the top plate through a Metal5 island
    x_i, y_i = rz_low
    c.via("Metal1", "Metal5", x_i, y_i)
    c.box("Metal5", x_i - 1.0, y_i - 1.0, x_i + 1.0, y_i + 1.0)
    c.box("TopVia1", x_i - 0.21, y_i - 0.21, x_i + 0.21, y_i + 0.21)
    c.box("TopMetal1", x_i - 1.0, y_i - 1.0, x_cap + 3.0, y_cap + 3.0)

    # SUBSTRATE RAIL
    y_rail = 28.39
    x_end = 53.6
    c.tap("ptap1", 0.0, y_rail - 0.39, x_end, y_rail + 0.39)
    c.box("Metal1", 0.0, y_rail - 0.25, x_end, y_rail + 0.25)
    c.vwire("Metal1", top[5][0], top[5][1], y_rail)
    c.label("Metal1", "vss", 10.0, y_rail)

    # BAND 2: NMOS AND THE INPUT PAIR
    y_n = 30.0
    mf = c.mos("nmosHV", "XMF", 2.0, y_n)  # vfb | fdrain | vfb | fdrain | vfb
    # Dummy, XM3, XM4, dummy: n1 | n1 | vss | out1 | out1. The left dummy shares the
    # load gate, so every dummy has its gate, drain and source on one net.
    load = c.mos("nmosHV", "XM3", 7.6, y_n, fingers=4)
    m5 = c.mos("nmosHV", "XM5", 29.9, y_n)  # vss | opout | vss
    m45 = c.mos("nmosHV", "XMB4", 36.4, y_n, fingers=2)  # nbias | vss | vcasc
    x_site = 44.4
    site_n = c.mos("nmosHV", "XMSL1", x_site, y_n, fingers=2)  # vptat | vsel | vptat_site
    x_select = 49.0
    sel_n = c.mos("nmosHV", "XMSV1", x_select, y_n, fingers=2)  # vsel | vin | force

    # Dummy, XM1, XM2, XM2, XM1, dummy: n1 | n1 | tail | out1 | tail | n1 | n1.
    # The dummy gates are tied to n1 as well. The pair's own well sits on a tap row at its foot.
    y_pair = 31.7
    pair = c.mos("pmosHV", "XM1", 19.4, y_pair, fingers=6)
    c.tap("ntap1", pair.x, y_pair - 2.0, pair.right, y_pair - 1.0)
    c.box("NWell", pair.x - 0.62, y_pair - 2.62, pair.right + 0.62, pair.top + 0.62)

    for m, index in ((load, 2), (m5, 0), (m5, 2), (m45, 1)):
        c.stripe(m, index, y_rail)

    # vfb: XMF sources, XR1 and the XM1 gates
    x_vfb = 0.4
    y_vfb_low = y_n + 0.6
    for index in (0, 2, 4):
        c.via("Metal1", "Metal2", mf.stripes[index], y_vfb_low)
    c.hwire("Metal2", y_vfb_low, x_vfb, mf.stripes[4])
    c.via("Metal1", "Metal2", top[0][0], top[0][1])
    c.hwire("Metal2", top[0][1], x_vfb, top[0][0])
    for y in (top[0][1], y_vfb_low):
        c.via("Metal2", "Metal3", x_vfb, y)

    pair_dummy_left = c.gate_bar(pair, [0], "top")
    c.tie_gate(pair, pair_dummy_left, 0)
    pair_dummy_right = c.gate_bar(pair, [5], "top")
    c.tie_gate(pair, pair_dummy_right, 6)
    a_left = c.gate_bar(pair, [1], "top")
    b_bar = c.gate_bar(pair, [2, 3], "top")
    a_right = c.gate_bar(pair, [4], "top")
    y_vfb = a_left.y
    y_vin = a_left.y + 0.6
    for bar in (a_left, a_right):
        c.via("Metal1", "Metal2", bar.x, y_vfb)
    c.hwire("Metal2", y_vfb, x_vfb, a_right.x)
    c.via("Metal2", "Metal3", x_vfb, y_vfb)
    c.vwire("Metal3", x_vfb, top[0][1], y_vfb)

    # fgate and fdrain
    bar_f = c.gate_bar(mf, [0, 1, 2, 3], "top")
    c.label("Metal1", "fgate", bar_f.x, bar_f.y)
    x_fdrain = 1.2
    y_fdrain_low = y_n + 10.0
    for index in (1, 3):
        c.via("Metal1", "Metal2", mf.stripes[index], y_fdrain_low)
    c.hwire("Metal2", y_fdrain_low, x_fdrain, mf.stripes[3])
    c.via("Metal2", "Metal3", x_fdrain, y_fdrain_low)

    # n1 and out1 across the load and the pair
    y_n1 = y_pair + 0.7
    y_out1 = y_pair + 1.7
    for x in (load.stripes[0], load.stripes[1], pair.stripes[0], pair.stripes[1], pair.stripes[5],
              pair.stripes[6]):
        c.via("Metal1", "Metal2", x, y_n1)
    c.hwire("Metal2", y_n1, load.stripes[0], pair.stripes[6])
    for x in (load.stripes[3], load.stripes[4], pair.stripes[3]):
        c.via("Metal1", "Metal2", x, y_out1)
    x_out1 = 29.2
    c.hwire("Metal2", y_out1, load.stripes[3], x_out1)
    load_bar = c.gate_bar(load, [0, 1, 2], "top")
    c.tie_gate(load, load_bar, 0)
    load_dummy = c.gate_bar(load, [3], "top")
    c.tie_gate(load, load_dummy, 4)

    # out1 to the XM5 gate and the bottom plate
    bar_5 = c.gate_bar(m5, [0, 1], "top")
    c.via("Metal2", "Metal5", x_out1, y_out1)
    c.box("Metal5", x_out1 - 1.0, y_cap + cap_l, x_out1 + 1.0, y_out1 + 0.3)
    x_plate = min(max(x_out1, x_cap + 1.0), x_cap + cap_w - 1.0)
    c.box("Metal5", min(x_plate, x_out1) - 1.0, y_cap + cap_l - 1.0, max(x_plate, x_out1) + 1.0, y_cap + cap_l + 0.3)
    c.vwire("Metal3", x_out1, y_out1, bar_5.y)
    c.via("Metal2", "Metal3", x_out1, bar_5.y)
    c.hwire("Metal2", bar_5.y, x_out1, bar_5.x)
    c.via("Metal1", "Metal2", bar_5.x, bar_5.y)

    # tail from the pair's tap
    x_tail = pair.stripes[4]
    y_tap_pair = y_pair - 1.5
    for index in (2, 4):
        c.stripe(pair, index, y_tap_pair)
    c.via("Metal1", "Metal3", x_tail, y_tap_pair)

    # opout: XM5 drain and the nulling resistor
    x_opout = m5.stripes[1]
    y_opout_low = y_n + 0.9
    c.via("Metal1", "Metal3", x_opout, y_opout_low)
    c.via("Metal1", "Metal3", rz_high[0], rz_high[1])
    c.vwire("Metal3", rz_high[0], rz_high[1], y_opout_low)
    c.via("Metal2", "Metal3", rz_high[0], y_opout_low)
    c.hwire("Metal2", y_opout_low, rz_high[0], x_opout)

    # nbias and vcasc sinks
    bar_45 = c.gate_bar(m45, [0, 1], "top")
    c.tie_gate(m45, bar_45, 0)
    y_sink = y_n + 1.0
    c.via("Metal1", "Metal3", m45.stripes[0], y_sink)

    # BAND 3: BIAS PMOS AND THE SELECT PMOS, SOURCES UP TO THE AVDD TAP ROW
    y_p = 46.0
    bias = c.mos("pmosHV", "XMB0", 8.4, y_p, fingers=13)
    m6 = c.mos("pmosHV", "XMB6", 40.9, y_p)
    site_p = c.mos("pmosHV", "XMSL2", x_site, y_p, fingers=2)  # vptat | vsel | vptat_site
    sel_p = c.mos("pmosHV", "XMSV2", x_select, y_p, fingers=2)  # vsel | vin | force
    y_avdd = y_p + 9.5

    for index in range(0, 13, 2):
        c.stripe(bias, index, y_avdd)
    c.stripe(m6, 0, y_avdd)
    bias_bar = c.gate_bar(bias, list(range(13)), "bottom")
    c.stripe(bias, 5, bias_bar.y1)
    c.label("Metal1", "ibias_op", bias_bar.x1 + 1.0, bias_bar.y)
    bar_6 = c.gate_bar(m6, [0], "bottom")
    c.tie_gate(m6, bar_6, 1)

    tracks = {"tail": y_p + 2.0, "opout": y_p + 4.0, "nbias": y_p + 6.0}
    columns = {"tail": x_tail, "opout": x_opout, "nbias": m45.stripes[0]}
    drains = {"tail": [], "opout": [], "nbias": [bias.stripes[13]]}
    for i, net in enumerate(BIAS_UNITS):
        if net in drains:
            drains[net].append(bias.stripes[2 * i + 1])
    for net, y in tracks.items():
        for x in drains[net]:
            c.via("Metal1", "Metal2", x, y)
        xs = drains[net] + [columns[net]]
        c.hwire("Metal2", y, min(xs), max(xs))
        c.via("Metal2", "Metal3", columns[net], y)
    c.vwire("Metal3", x_tail, y_tap_pair, tracks["tail"])
    c.vwire("Metal3", x_opout, y_opout_low, tracks["opout"])
    c.vwire("Metal3", m45.stripes[0], y_sink, tracks["nbias"])
    c.label("Metal3", "opout", x_opout, y_p - 5.0)

    # vcasc column from XMB5 past the diode to the cascode gates
    x_vcasc = m6.stripes[1]
    c.via("Metal1", "Metal2", m45.stripes[2], y_sink)
    c.hwire("Metal2", y_sink, m45.stripes[2], x_vcasc)
    c.via("Metal2", "Metal3", x_vcasc, y_sink)
    c.via("Metal1", "Metal3", x_vcasc, y_p + 0.75)

    # INPUT SELECT
    # stripes of both pairs on Metal3 columns
    y_mid_n = y_n + 1.0
    y_mid_p = y_p + 2.0
    for cell_n, cell_p in ((site_n, site_p), (sel_n, sel_p)):
        for index in range(3):
            c.via("Metal1", "Metal3", cell_n.stripes[index], y_mid_n)
            c.via("Metal1", "Metal3", cell_p.stripes[index], y_mid_p)
            jogged_column(c, cell_n.stripes[index], y_mid_n, cell_p.stripes[index], y_mid_p)
    c.label("Metal3", "vptat", site_n.stripes[0], y_mid_n + 5.0)
    c.label("Metal3", "vptat_site", site_p.stripes[2], y_mid_n + 5.0)
    c.label("Metal3", "force", sel_n.stripes[2], y_mid_n + 5.0)
    c.via("Metal2", "Metal3", sel_p.stripes[1], y_vin)

    # vsel, from the site select to the force select
    y_vsel = y_mid_n + 7.0
    for x in (site_p.stripes[1], sel_p.stripes[0]):
        c.via("Metal2", "Metal3", x, y_vsel)
    c.hwire("Metal2", y_vsel, site_p.stripes[1], sel_p.stripes[0])

    # vin, from the select cells to the XM2 gates
    c.vwire("Metal1", b_bar.x, b_bar.y, y_vin)
    c.via("Metal1", "Metal2", b_bar.x, y_vin)
    c.hwire("Metal2", y_vin, b_bar.x, sel_p.stripes[1])

    # select gates: force_hv and site_hv outer, force_hv_n and site_hv_n inner
    # The site columns are on Metal4 to cross vin, which runs on Metal2 past them.
    x_hv_n, x_hv = 52.2, 53.0
    y_label = select_gates(c, sel_n, sel_p, x_hv_n, x_hv, "Metal2")
    c.label("Metal2", "force_hv", x_hv, y_label)
    c.label("Metal2", "force_hv_n", x_hv_n, y_label)
    x_site_hv_n, x_site_hv = 47.3, 48.1
    y_label = select_gates(c, site_n, site_p, x_site_hv_n, x_site_hv, "Metal4")
    c.label("Metal4", "site_hv", x_site_hv, y_label)
    c.label("Metal4", "site_hv_n", x_site_hv_n, y_label)

    # BAND 4: MIRROR ROW
    # Dummy, 28 fingers in two-finger units, dummy. Odd stripes and both ends are avdd.
    x_left = 3.0
    y_m = y_avdd + 1.5
    mirror = c.mos("pmosHV", "XMD", x_left, y_m, fingers=2 * len(MIRROR_UNITS) + 2)
    c.tap("ntap1", x_left, y_avdd - 0.5, mirror.right, y_avdd + 0.5)
    c.box("Metal1", x_left, y_avdd - 0.3, mirror.right, y_avdd + 0.3)
    c.label("Metal1", "avdd", 20.0, y_avdd)
    for index in [0, len(mirror.stripes) - 1] + list(range(1, len(mirror.stripes), 2)):
        c.stripe(mirror, index, y_avdd)
    mirror_left = c.gate_bar(mirror, [0], "top")
    c.tie_gate(mirror, mirror_left, 0)
    mirror_right = c.gate_bar(mirror, [len(mirror.gates) - 1], "top")
    c.tie_gate(mirror, mirror_right, len(mirror.stripes) - 1)
    mirror_bar = c.gate_bar(mirror, list(range(1, len(mirror.gates) - 1)), "top")
    c.box("NWell", min(x_left, bias.x) - 0.62, y_p - 0.62, max(mirror.right, sel_p.right) + 0.62,
          mirror.top + 0.62)

    mirror_drains = {net: [] for net in MIRROR_NETS.values()}
    for i, name in enumerate(MIRROR_UNITS):
        mirror_drains[MIRROR_NETS[name]].append(2 * i + 2)
    for index in mirror_drains["fdrain"]:
        c.stripe(mirror, index, mirror_bar.y2)
    c.vwire("Metal3", x_fdrain, y_fdrain_low, mirror_bar.y)
    c.via("Metal2", "Metal3", x_fdrain, mirror_bar.y)
    c.hwire("Metal2", mirror_bar.y, x_fdrain, mirror_bar.x1 + 0.3)
    c.via("Metal1", "Metal2", mirror_bar.x1 + 0.3, mirror_bar.y)

    # BAND 5: CASCODES, EACH IN A WELL OF ITS OWN SOURCE
    # Wells 3.7 um apart in active keep the taps' nBuLay 3.2 um apart (NBL.c).
    y_c = mirror.top + 3.3
    x = x_left
    cascodes = []
    for name, source, drain in CASCODES:
        m = c.mos("pmosHV", name, x, y_c)
        cascodes.append((m, source, drain))
        x = m.right + 3.7
    y_vcasc = y_c - 0.67
    y_out = y_c + 5.0
    y_tap_c = m.top + 1.5
    columns = {"cs1": 6.0, "cs2": 15.5, "cs3": 27.7, "cs4": 42.0}
    cs_tracks = {"cs1": y_m + 1.5, "cs2": y_m + 3.5, "cs3": y_m + 5.5, "cs4": y_m + 7.5}
    for m, source, drain in cascodes:
        c.tap("ntap1", m.x, y_tap_c - 0.5, m.right, y_tap_c + 0.5)
        c.box("NWell", m.x - 0.62, m.y - 0.62, m.right + 0.62, y_tap_c + 0.5 + 0.62)
        bar = c.gate_bar(m, list(range(len(m.gates))), "bottom")
        c.via("Metal1", "Metal2", bar.x, bar.y)
        for index in range(0, len(m.stripes), 2):
            c.stripe(m, index, y_tap_c)
        for index in range(1, len(m.stripes), 2):
            c.via("Metal1", "Metal2", m.stripes[index], y_out)
        c.hwire("Metal2", y_out, m.stripes[1], m.stripes[-2])
        c.label("Metal2", drain, m.stripes[1], y_out)

        # source: mirror drains up to the well tap
        x_cs, y_cs = columns[source], cs_tracks[source]
        xs = [mirror.stripes[index] for index in mirror_drains[source]]
        for x_drain in xs:
            c.via("Metal1", "Metal2", x_drain, y_cs)
        c.hwire("Metal2", y_cs, min(xs + [x_cs]), max(xs + [x_cs]))
        c.via("Metal2", "Metal3", x_cs, y_cs)
        c.vwire("Metal3", x_cs, y_cs, y_tap_c)
        c.via("Metal1", "Metal3", x_cs, y_tap_c)
    c.hwire("Metal2", y_vcasc, x_left, cascodes[-1][0].right)
    c.vwire("Metal3", x_vcasc, y_sink, y_vcasc)
    c.via("Metal2", "Metal3", x_vcasc, y_vcasc)

    # THICK OXIDE OVER EVERY TRANSISTOR
    c.box("ThickGateOx", 0.0, y_rail + 0.9, x_end, y_tap_c + 1.5)
    return c


def main(path=OUTPUT):
    write_gds(top_cell, path)


if __name__ == "__main__":
    main(*sys.argv[1:])
