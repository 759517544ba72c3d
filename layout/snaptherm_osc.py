import sys

from primitives import Canvas, ring, well_ring, write_gds

OUTPUT = "build/layout/snaptherm_osc.gds"

# DEVICE SIZES
# Total width and length in um as in circuits/snaptherm_osc.spice, and the
# number of fingers drawn. LVS merges the fingers back into one device.
SIZES = {
    "XMPB": (10, 1, 2),
    "XM1": (20, 0.5, 4),  # input pair, each finger is one unit of the common centroid
    "XM2": (20, 0.5, 4),
    "XR1": (0.5, 23, 4),  # rppd w, l, pieces in series
    "XR2": (0.5, 23, 4),
    "XM3T": (20, 1, 4),
    "XM3": (5, 0.5, 2),
    "XM4": (5, 0.5, 2),
    "XM5": (2, 1, 1),
    "XM6": (2, 1, 1),
    "XM7": (4, 1, 2),
    "XM8": (20, 1, 4),
    "XINV.XMN": (1, 0.6, 1),
    "XINV.XMP": (2.5, 0.5, 1),
    "XRS": (2, 7, 1),
    "XCR": (40.1, 40.1, 1),  # cap_cmim w, l
    "XMDB": (5, 1, 1),
    "XMD1": (10, 1, 2),
    "XMD2": (10, 1, 2),
    "XMDF": (20, 1, 4),
    "XMDS": (20, 1, 4),
    "XMS1": (24, 1, 4),
    "XMS2": (24, 1, 4),
    "XSW1": (2, 0.6, 1),
    "XSW2": (2, 0.6, 1),
    "XSW3": (4, 0.6, 1),
    "XSW4": (4, 0.6, 1),
    "XNOR.XMN": (1, 0.6, 1),
    "XNOR.XMP": (5, 0.5, 1),
}

# Devices drawn in one PCell share its finger size, so their sizes must agree.
SHARED = [("XM1", "XM2"), ("XR1", "XR2"), ("XM3", "XM4"), ("XM5", "XM6"), ("XSW1", "XSW2"),
          ("XSW3", "XSW4"), ("XMS1", "XMS2")]
for first, second in SHARED:
    assert SIZES[first] == SIZES[second], f"{first} and {second} are drawn as one matched cell"
assert SIZES["XMDB"][0] == SIZES["XMPB"][0] / SIZES["XMPB"][2] and SIZES["XMDB"][1:] == (SIZES["XMPB"][1], 1), \
    "XMDB is drawn as one more finger of XMPB"

# The interdigitation patterns below are written for these finger counts.
for name, fingers in {"XM1": 4, "XR1": 4, "XM3": 2, "XM5": 1, "XMS1": 4, "XSW1": 1, "XSW3": 1}.items():
    assert SIZES[name][2] == fingers, f"the pattern of {name} is drawn for {fingers} fingers"

# COMPARATOR
def comparator(layout):
    c = Canvas(layout, "snaptherm_osc_comparator", SIZES)
    ports = {}

    # ROW A: LOAD RESISTORS
    # Four pieces each, interdigitated ABBAABBA. XR1 runs a1 -> 0 -> 3 -> 4 -> 7 -> vss,
    # XR2 runs b1 -> 1 -> 2 -> 5 -> 6 -> vss.
    r_pitch = 1.4
    bottom, top = [], []
    for i in range(8):
        low, high = c.rppd("XR1" if "ABBAABBA"[i] == "A" else "XR2", i * r_pitch, 0)
        bottom.append(low)
        top.append(high)

    def m1_bridge(pads, i, j):
        (xa, ya), (xb, _) = pads[i], pads[j]
        c.box("Metal1", xa - 0.23, ya - 0.15, xb + 0.23, ya + 0.15)

    def m2_bridge(pads, i, j):
        (xa, ya), (xb, _) = pads[i], pads[j]
        c.via("Metal1", "Metal2", xa, ya)
        c.via("Metal1", "Metal2", xb, ya)
        c.hwire("Metal2", ya, xa, xb)

    m2_bridge(bottom, 0, 3)
    m1_bridge(top, 3, 4)
    m2_bridge(bottom, 4, 7)
    m1_bridge(bottom, 1, 2)
    m2_bridge(top, 2, 5)
    m1_bridge(bottom, 5, 6)
    m1_bridge(top, 6, 7)
    vss_x = top[7][0] + 1.0
    c.box("Metal1", top[7][0], top[7][1] - 0.15, vss_x + 0.15, top[7][1] + 0.15)
    r_top = top[0][1]

    # ROW A: NMOS
    y_a = 0.0
    x = vss_x + 1.0
    m56 = c.mos("nmosHV", "XM5", x, y_a, fingers=2)  # drawn as one two-finger cell: XM5 left, XM6 right
    x = m56.right + 1.2
    m7 = c.mos("nmosHV", "XM7", x, y_a)
    x = m7.right + 1.2
    inv_n = c.mos("nmosHV", "XINV.XMN", x, y_a)

    # ROW B: INPUT PAIR
    # Ten fingers: dummy, A A B B B B A A, dummy. A is XM1 (inn, a1), B is XM2 (inp, b1).
    # Every other stripe is the tail, so the units share their sources.
    y_b = r_top + 3.0
    pair = c.mos("pmosHV", "XM1", 0.5, y_b, fingers=2 * c.size("XM1")[2] + 2)

    # ROW C: PMOS ON AVDD
    # The pair's well (tail) and this one (avdd) are on different nets, so the nBuLay of
    # their tap rings must be 3.2 um apart (NBL.c).
    y_c = pair.top + 8.85
    m3t = c.mos("pmosHV", "XM3T", 0.0, y_c)
    m34 = c.mos("pmosHV", "XM3", m3t.right + 1.2, y_c, fingers=4)  # XM3 and XM4 as one cell, ABBA
    m8 = c.mos("pmosHV", "XM8", m34.right + 2.4, y_c)
    inv_p = c.mos("pmosHV", "XINV.XMP", m8.right + 1.2, y_c)
    row_c = [m3t, m34, m8, inv_p]

    # RINGS AND TAPS
    # Each n-well ring keeps 0.28 um from the thick oxide inside it (TGO.b), and the
    # substrate ring keeps 0.51 um from the rings' nBuLay (NBL.f).
    tap_b = pair.y - 2.0
    tap_c = max(m.top for m in row_c) + 0.9
    well_ring(c, pair.x - 0.9, tap_b + 1.0, pair.right + 0.9, pair.top + 1.6)
    well_ring(c, m3t.x - 0.9, y_c - 1.55, inv_p.right + 0.9, tap_c)
    x_min = m3t.x - 2.65
    x_max = max(inv_n.right + 1.5, inv_p.right + 2.65)
    y_min = -2.0
    y_max = tap_c + 1.75
    ring(c, "ptap1", x_min, y_min, x_max, y_max)
    c.box("ThickGateOx", m56.x - 0.3, y_a - 0.55, inv_n.right + 0.3, y_a + 3.2)
    c.box("ThickGateOx", pair.x - 0.62, pair.y - 0.62, pair.right + 0.62, pair.top + 1.2)
    c.box("ThickGateOx", m3t.x - 0.62, y_c - 1.2, inv_p.right + 0.62, y_c + 5.62)

    # VSS: NMOS SOURCES DOWN TO THE RING
    ring_y = y_min - 0.39
    for m, stripes in ((m56, [1]), (m7, [0, 2]), (inv_n, [0])):
        for index in stripes:
            c.stripe(m, index, ring_y)
    c.vwire("Metal1", vss_x, ring_y, top[7][1])

    # AVDD: ROW C SOURCES UP TO THE N-TAP
    for m, stripes in ((m3t, [0, 2, 4]), (m8, [0, 2, 4]), (inv_p, [0])):
        for index in stripes:
            c.stripe(m, index, tap_c + 0.5)

    # TAIL: PAIR SOURCES DOWN TO ITS OWN N-TAP
    for index in (0, 1, 3, 5, 7, 9, 10):
        c.stripe(pair, index, tap_b + 0.5)

    # PAIR GATES
    dummy_left = c.gate_bar(pair, [0], "top")
    c.tie_gate(pair, dummy_left, 0)
    dummy_right = c.gate_bar(pair, [9], "top")
    c.tie_gate(pair, dummy_right, 10)
    a_left = c.gate_bar(pair, [1, 2], "top")
    b_bar = c.gate_bar(pair, [3, 4, 5, 6], "top")
    a_right = c.gate_bar(pair, [7, 8], "top")
    y_inn = a_left.y
    y_inp = a_left.y + 0.6
    c.via("Metal1", "Metal2", a_left.x, y_inn)
    c.via("Metal1", "Metal2", a_right.x, y_inn)
    c.vwire("Metal1", b_bar.x, b_bar.y, y_inp)
    c.via("Metal1", "Metal2", b_bar.x, y_inp)
    c.hwire("Metal2", y_inn, a_left.x, x_max + 0.78)
    c.hwire("Metal2", y_inp, b_bar.x, x_max + 0.78)
    ports["inn"] = ("Metal2", x_max + 0.6, y_inn)
    ports["inp"] = ("Metal2", x_max + 0.6, y_inp)

    # PAIR DRAINS
    y_a1 = pair.y + 0.3 * pair.finger_width + 0.5
    y_b1 = pair.y + 0.7 * pair.finger_width
    for index in (2, 8):
        c.via("Metal1", "Metal2", pair.stripes[index], y_a1)
    for index in (4, 6):
        c.via("Metal1", "Metal2", pair.stripes[index], y_b1)

    # ROW C GATES
    bar_3t = c.gate_bar(m3t, [0, 1, 2, 3], "bottom")
    bar_8 = c.gate_bar(m8, [0, 1, 2, 3], "bottom")
    bar_3a = c.gate_bar(m34, [0], "bottom")
    bar_4 = c.gate_bar(m34, [1, 2], "bottom")
    bar_3b = c.gate_bar(m34, [3], "bottom")
    bar_ip = c.gate_bar(inv_p, [0], "bottom")
    y_pbias = bar_3t.y - 1.25
    for bar in (bar_3t, bar_8):
        c.via("Metal1", "Metal2", bar.x, bar.y)
        c.vwire("Metal2", bar.x, bar.y, y_pbias)
    c.hwire("Metal2", y_pbias, bar_3t.x, x_max + 0.78)
    ports["pbias"] = ("Metal2", x_max + 0.6, y_pbias)
    y_join = bar_3a.y - 0.5
    c.vwire("Metal1", bar_3a.x, bar_3a.y, y_join)
    c.vwire("Metal1", bar_3b.x, bar_3b.y, y_join)
    c.hwire("Metal1", y_join, bar_3a.x, bar_3b.x)

    # A1 AND B1: PAIR TO LOADS AND SECOND PAIR
    for x_col, y_end in ((top[0][0], r_top), (bar_3a.x, y_join)):
        c.via("Metal1", "Metal3", x_col, y_end)
        c.via("Metal2", "Metal3", x_col, y_a1)
        c.vwire("Metal3", x_col, y_end, y_a1)
    c.hwire("Metal2", y_a1, top[0][0], max(bar_3a.x, pair.stripes[8]))
    for x_col, y_end in ((top[1][0], r_top), (bar_4.x, bar_4.y)):
        c.via("Metal1", "Metal3", x_col, y_end)
        c.via("Metal2", "Metal3", x_col, y_b1)
        c.vwire("Metal3", x_col, y_end, y_b1)
    c.hwire("Metal2", y_b1, top[1][0], max(bar_4.x, pair.stripes[6]))

    # T2
    y_t2 = y_c + 0.5
    for m in (m3t, m34):
        for index in (1, 3):
            c.via("Metal1", "Metal2", m.stripes[index], y_t2)
    c.hwire("Metal2", y_t2, m3t.stripes[1], m34.stripes[3])

    # D2: XM3 DRAINS TO THE XM5 DIODE
    bar_56 = c.gate_bar(m56, [0, 1], "top")
    c.tie_gate(m56, bar_56, 0)
    y_d2 = y_c + 0.5 * m34.finger_width + 0.25
    for index in (0, 4):
        c.via("Metal1", "Metal2", m34.stripes[index], y_d2)
    x_d2 = m56.stripes[0]
    c.hwire("Metal2", y_d2, m34.stripes[0], x_d2)
    c.via("Metal1", "Metal3", x_d2, y_a + 0.5)
    c.via("Metal2", "Metal3", x_d2, y_d2)
    c.vwire("Metal3", x_d2, y_a + 0.5, y_d2)

    # O2: XM4 DRAIN TO XM6 AND THE XM7 GATE
    y_o2 = y_c + m34.finger_width - 0.4
    c.via("Metal1", "Metal2", m34.stripes[2], y_o2)
    x_o2 = m56.stripes[2]
    c.hwire("Metal2", y_o2, m34.stripes[2], x_o2)
    c.via("Metal1", "Metal3", x_o2, y_a + 0.5)
    c.via("Metal2", "Metal3", x_o2, y_o2)
    c.vwire("Metal3", x_o2, y_a + 0.5, y_o2)
    bar_7 = c.gate_bar(m7, [0, 1], "top")
    c.via("Metal2", "Metal3", x_o2, bar_7.y)
    c.via("Metal1", "Metal2", bar_7.x, bar_7.y)
    c.hwire("Metal2", bar_7.y, x_o2, bar_7.x)

    # O3: XM8 DRAINS TO XM7 AND THE OUTPUT INVERTER GATES
    y_o3 = y_c + 0.5
    x_o3 = m7.stripes[1]
    for index in (1, 3):
        c.via("Metal1", "Metal2", m8.stripes[index], y_o3)
    c.hwire("Metal2", y_o3, m8.stripes[1], max(x_o3, m8.stripes[3]))
    c.via("Metal1", "Metal3", x_o3, y_a + 1.0)
    c.via("Metal2", "Metal3", x_o3, y_o3)
    c.vwire("Metal3", x_o3, y_a + 1.0, y_o3)
    bar_in = c.gate_bar(inv_n, [0], "top")
    for bar in (bar_in, bar_ip):
        c.via("Metal1", "Metal2", bar.x, bar.y)
        c.via("Metal2", "Metal3", x_o3, bar.y)
        c.hwire("Metal2", bar.y, x_o3, bar.x)

    # OUT
    x_out = inv_n.stripes[1]
    c.via("Metal1", "Metal3", x_out, y_a + 0.5)
    c.via("Metal1", "Metal2", inv_p.stripes[1], y_c + 1.25)
    c.via("Metal2", "Metal3", x_out, y_c + 1.25)
    c.hwire("Metal2", y_c + 1.25, x_out, inv_p.stripes[1])
    c.vwire("Metal3", x_out, y_a + 0.5, y_c + 1.25)
    ports["out"] = ("Metal3", x_out, y_c - 2.5)

    # SUPPLY AND TAIL PORTS
    ports["avdd"] = ("Metal1", (m3t.x + inv_p.right) / 2, tap_c + 0.5)
    ports["vss"] = ("Metal1", (x_min + x_max) / 2, y_min - 0.39)
    ports["tail"] = ("Metal1", (pair.x + pair.right) / 2, tap_b + 0.5)
    c.bbox = (x_min - 0.78, y_min - 0.78, x_max + 0.78, y_max + 0.78)
    return c, ports



# TOP CELL
# Ramp capacitor at the bottom, the two comparators above it mirrored about the
# ramp trunk, the switches, Rs and the latch between them, the dummy node on
# the left of the capacitor and the discharge mirror on its right.
def top_cell(layout):
    c = Canvas(layout, "snaptherm_osc", SIZES)
    comparator_cell, ports = comparator(layout)
    left, bottom, right, top = comparator_cell.bbox

    # The latch row's n-well ring keeps 0.51 um from the comparators' substrate rings (NBL.f).
    x_mid = right - left + 11.42
    y_cmp = 50.1
    x_h = -left
    x_l = 2 * x_mid - x_h
    c.place(comparator_cell.cell, x_h, y_cmp)
    c.place(comparator_cell.cell, x_l, y_cmp, mirror=True)

    def at_h(x, y):
        return x_h + x, y_cmp + y

    def at_l(x, y):
        return x_l - x, y_cmp + y

    edge_h = x_h + right
    edge_l = x_l - right
    y_vh = y_cmp + ports["inn"][2]
    y_ramp = y_cmp + ports["inp"][2]
    y_pbias = y_cmp + ports["pbias"][2]

    # RAMP CAPACITOR
    cap_w, cap_l, _ = SIZES["XCR"]
    x_cap, y_cap = x_mid - cap_w / 2, 0.6
    c.pcell("cmim", {"w": f"{cap_w:.3f}u", "l": f"{cap_l:.3f}u"}, x_cap, y_cap)
    cap_top = y_cap + cap_l + 0.6
    y_rail = y_cmp + bottom + 0.39 + 0.1
    c.box("Metal1", 0.0, y_rail - 0.25, 2 * x_mid, y_rail + 0.25)

    # COMPARATOR INPUTS AND BIAS
    c.hwire("Metal2", y_ramp, edge_h, x_mid)
    c.hwire("Metal2", y_vh, x_mid, edge_l)
    c.hwire("Metal2", y_vh, edge_h, edge_h + 0.6)
    c.hwire("Metal2", y_ramp, edge_l - 0.6, edge_l)
    c.hwire("Metal2", y_pbias, edge_h, edge_l)
    c.label("Metal2", "vh", edge_h + 0.4, y_vh)
    c.label("Metal2", "vl", edge_l - 0.4, y_ramp)

    # SWITCHES
    x_sw = x_mid - 0.15
    sw34 = c.mos("nmosHV", "XSW3", x_sw, y_rail + 1.5, fingers=2)  # ramp | sink | dummy, gates dis, chg
    sw12 = c.mos("nmosHV", "XSW1", x_sw, sw34.top + 3.0, fingers=2)  # ramp | ich | dummy, gates chg, dis
    c.box("ThickGateOx", x_sw - 0.6, sw34.y - 0.6, sw34.right + 0.6, sw12.top + 1.2)
    bars_34 = [c.gate_bar(sw34, [i], "top") for i in (0, 1)]
    bars_12 = [c.gate_bar(sw12, [i], "top") for i in (0, 1)]
    for m in (sw34, sw12):
        c.via("Metal1", "Metal3", m.stripes[0], m.y + m.finger_width / 2)
        c.via("Metal1", "Metal3", m.stripes[2], m.y + m.finger_width / 2)
    c.vwire("Metal3", x_mid, sw34.y + sw34.finger_width / 2, y_ramp)
    c.via("Metal2", "Metal3", x_mid, y_ramp)
    c.via("Metal2", "Metal3", x_mid, y_vh)
    x_dummy = sw34.stripes[2]
    y_channel = (cap_top + y_cmp + bottom) / 2 + 0.5
    c.vwire("Metal3", x_dummy, y_channel, sw12.y + sw12.finger_width / 2)
    c.via("Metal1", "Metal2", sw12.stripes[1], sw12.y + sw12.finger_width / 2)
    c.label("Metal2", "ich", sw12.stripes[1], sw12.y + sw12.finger_width / 2)

    # LATCH AND DRIVERS
    # The pbias track crosses the NMOS row between the drains' vias and the gate bars.
    # The gate columns climb on Metal1 to the set and reset track and cross the PMOS ring on Metal2.
    y_n = y_pbias - 1.3
    y_q = y_n + 1.0 + 0.82 + 0.45
    y_qb = y_q + 0.7
    y_in = y_qb + 0.7
    ring_low = y_in + 0.5
    y_p = ring_low + 1.0 + 1.34
    x_nor_q, x_nor_qb = x_mid - 3.43, x_mid - 0.27
    x_drivers = [x_mid + 2.89, x_mid + 4.99, x_mid + 7.09]
    nor_q_n = c.mos("nmosHV", "XNOR.XMN", x_nor_q, y_n, fingers=2)
    nor_qb_n = c.mos("nmosHV", "XNOR.XMN", x_nor_qb, y_n, fingers=2)
    drv_n = [c.mos("nmosHV", "XINV.XMN", x, y_n) for x in x_drivers]
    nor_q_p = c.mos("pmosHV", "XNOR.XMP", x_nor_q, y_p, fingers=2)
    nor_qb_p = c.mos("pmosHV", "XNOR.XMP", x_nor_qb, y_p, fingers=2)
    drv_p = [c.mos("pmosHV", "XINV.XMP", x, y_p) for x in x_drivers]
    bias = c.mos("pmosHV", "XMPB", x_mid - 8.77, y_p, fingers=3)  # XMDB | XMPB | XMPB, sources shared
    tap_y = y_p + max(m.finger_width for m in [nor_q_p, bias]) + 1.1
    well_ring(c, bias.x - 0.9, ring_low + 1.0, drv_p[-1].right + 0.9, tap_y)
    c.box("ThickGateOx", nor_q_n.x - 0.4, y_n - 0.55, drv_n[-1].right + 0.4, y_in + 0.2)
    c.box("ThickGateOx", bias.x - 0.62, y_p - 1.07, drv_p[-1].right + 0.62, tap_y - 0.3)
    c.label("Metal1", "avdd", drv_p[0].x, tap_y + 0.5)

    y_rail_latch = y_n - 0.6
    for m, stripes in ((nor_q_n, [0, 2]), (nor_qb_n, [0, 2])):
        for index in stripes:
            c.stripe(m, index, y_rail_latch)
    for m in drv_n:
        c.stripe(m, 0, y_rail_latch)
    c.box("Metal1", edge_h - 0.6, y_rail_latch - 0.15, edge_l + 0.6, y_rail_latch + 0.15)
    for m in [nor_q_p, nor_qb_p] + drv_p:
        c.stripe(m, 0, tap_y + 0.5)
    for index in (1, 3):
        c.stripe(bias, index, tap_y + 0.5)
    c.label("Metal1", "vss", x_mid, y_rail_latch)

    # gate columns, NMOS bar to PMOS bar
    inputs = {}
    for name, n, p, fingers in (("nor_q", nor_q_n, nor_q_p, 2), ("nor_qb", nor_qb_n, nor_qb_p, 2),
                                ("drv_c", drv_n[0], drv_p[0], 1), ("drv_d", drv_n[1], drv_p[1], 1),
                                ("drv_o", drv_n[2], drv_p[2], 1)):
        for i in range(fingers):
            low = c.gate_bar(n, [i], "top")
            high = c.gate_bar(p, [i], "bottom")
            x = (max(low.x1, high.x1) + min(low.x2, high.x2)) / 2
            c.vwire("Metal1", x, low.y, y_in)
            c.via("Metal1", "Metal2", x, y_in)
            c.vwire("Metal2", x, y_in, high.y)
            c.via("Metal1", "Metal2", x, high.y)
            inputs[name, i] = x

    # outputs, NMOS drain to PMOS drain on Metal3
    def output(n, p, n_index, p_index):
        x = n.stripes[n_index]
        y_low = n.y + n.finger_width / 2
        y_high = p.y + p.finger_width / 2
        c.via("Metal1", "Metal3", x, y_low)
        c.via("Metal1", "Metal2", p.stripes[p_index], y_high)
        c.via("Metal2", "Metal3", x, y_high)
        c.hwire("Metal2", y_high, min(x, p.stripes[p_index]) - 0.2, max(x, p.stripes[p_index]) + 0.2)
        c.vwire("Metal3", x, y_low, y_high)
        return x

    x_q = output(nor_q_n, nor_q_p, 1, 2)
    x_qb = output(nor_qb_n, nor_qb_p, 1, 2)
    x_chg = output(drv_n[0], drv_p[0], 1, 1)
    x_dis = output(drv_n[1], drv_p[1], 1, 1)
    x_osc = output(drv_n[2], drv_p[2], 1, 1)
    c.label("Metal3", "osc_hv", x_osc, y_n + 0.5)

    # q and qb across the gap
    c.via("Metal2", "Metal3", x_q, y_q)
    c.hwire("Metal2", y_q, x_q, inputs["drv_d", 0])
    for x in (inputs["nor_qb", 1], inputs["drv_d", 0]):
        c.via("Metal1", "Metal2", x, y_q)
    c.via("Metal2", "Metal3", x_qb, y_qb)
    c.hwire("Metal2", y_qb, inputs["nor_q", 1], inputs["drv_o", 0])
    for x in (inputs["nor_q", 1], inputs["drv_c", 0], inputs["drv_o", 0]):
        c.via("Metal1", "Metal2", x, y_qb)

    # reset and set from the comparators on Metal4
    for (x_out, y_out), x_in in ((at_h(*ports["out"][1:]), inputs["nor_q", 0]),
                                 (at_l(*ports["out"][1:]), inputs["nor_qb", 0])):
        c.vwire("Metal3", x_out, y_out, y_in)
        c.via("Metal3", "Metal4", x_out, y_in)
        c.hwire("Metal4", y_in, x_out, x_in)
        c.via("Metal1", "Metal4", x_in, y_in)

    # chg and dis down to the switch gates
    for x, y_top in ((x_chg, y_n + 0.5), (x_dis, y_n + 0.5)):
        c.vwire("Metal3", x, bars_34[0].y + 0.9, y_top)
    for bar, x, rise in ((bars_34[0], x_dis, 0.8), (bars_34[1], x_chg, 1.5),
                         (bars_12[0], x_chg, 0.8), (bars_12[1], x_dis, 1.5)):
        c.vwire("Metal1", bar.x, bar.y, bar.y + rise)
        c.via("Metal1", "Metal2", bar.x, bar.y + rise)
        c.via("Metal2", "Metal3", x, bar.y + rise)
        c.hwire("Metal2", bar.y + rise, bar.x, x)

    # comparator bias diode and the dummy-node reference
    bias_bar = c.gate_bar(bias, [0, 1, 2], "bottom")
    c.stripe(bias, 2, bias_bar.y2)
    c.via("Metal1", "Metal3", bias_bar.x, bias_bar.y)
    c.via("Metal2", "Metal3", bias_bar.x, y_pbias)
    c.vwire("Metal3", bias_bar.x, y_pbias, bias_bar.y)
    c.label("Metal2", "ibias_cmp", x_mid - 3.0, y_pbias)

    # RS AND THE CAPACITOR TOP PLATE
    rs_w, rs_l, _ = SIZES["XRS"]
    x_rs = x_mid + 6.99 - rs_w / 2
    y_rs = y_ramp - 3.8 - rs_l
    rs_low, rs_high = c.rppd("XRS", x_rs, y_rs)
    c.via("Metal1", "Metal2", rs_high[0], rs_high[1])
    c.via("Metal2", "Metal3", x_mid, rs_high[1])
    c.hwire("Metal2", rs_high[1], x_mid, rs_high[0])
    y_island = cap_top + 2.3
    c.via("Metal1", "Metal2", rs_low[0], rs_low[1])
    c.vwire("Metal2", rs_low[0], y_island, rs_low[1])
    c.via("Metal2", "Metal5", rs_low[0], y_island)
    c.box("Metal5", rs_low[0] - 1.0, y_island - 1.0, rs_low[0] + 1.0, y_island + 1.0)
    c.box("TopVia1", rs_low[0] - 0.21, y_island - 0.21, rs_low[0] + 0.21, y_island + 0.21)
    c.box("TopMetal1", rs_low[0] - 1.0, y_cap + cap_l - 2.0, rs_low[0] + 1.0, y_island + 1.0)

    # capacitor bottom plate to vss
    x_tab = x_cap + 4.0
    c.box("Metal5", x_tab - 1.0, cap_top - 0.5, x_tab + 1.0, y_rail + 0.3)
    c.via("Metal1", "Metal5", x_tab, y_rail)

    # TAILS
    for (x, y), name in ((at_h(*ports["tail"][1:]), "icmp_h"), (at_l(*ports["tail"][1:]), "icmp_l")):
        c.via("Metal1", "Metal2", x, y)
        c.label("Metal2", name, x, y)

    # AVDD
    y_avdd = tap_y + 0.5
    x_avdd_h, y_cmp_avdd = at_h(2.72, ports["avdd"][2])
    x_avdd_l, _ = at_l(2.72, ports["avdd"][2])
    c.hwire("Metal4", y_avdd, x_avdd_h, x_avdd_l)
    for x in (x_avdd_h, x_avdd_l):
        c.vwire("Metal4", x, y_cmp_avdd, y_avdd)
        c.via("Metal1", "Metal4", x, y_cmp_avdd)
    c.via("Metal1", "Metal4", drv_p[1].x, y_avdd)

    # DUMMY NODE, LEFT OF THE CAPACITOR
    y_dev = cap_top - 10.0
    mds = c.mos("nmosHV", "XMDS", 1.6, y_dev)  # vss | dummy | vss | dummy | vss
    mdf = c.mos("nmosHV", "XMDF", mds.right + 1.4, y_dev)  # avdd | dummy | avdd | dummy | avdd
    md1 = c.mos("nmosHV", "XMD1", mdf.x, y_dev - 9.0)  # nb1 | nb2 | nb1
    md2 = c.mos("nmosHV", "XMD2", mds.x, y_dev - 9.0)  # vss | nb1 | vss
    c.box("ThickGateOx", mds.x - 0.4, md1.y - 0.6, mdf.right + 0.4, mds.top + 1.2)
    ptap_y = md1.y - 3.0
    c.tap("ptap1", 0.78, ptap_y, mdf.right, ptap_y + 0.78)
    c.tap("ptap1", 0.0, ptap_y, 0.78, y_rail - 1.5)
    c.box("Metal1", 0.14, ptap_y + 0.14, 0.64, y_rail + 0.25)

    bar_ds = c.gate_bar(mds, [0, 1, 2, 3], "top")
    c.stripe(mds, 1, bar_ds.y2)
    bar_df = c.gate_bar(mdf, [0, 1, 2, 3], "top")
    bar_d1 = c.gate_bar(md1, [0, 1], "top")
    c.stripe(md1, 1, bar_d1.y2)
    bar_d2 = c.gate_bar(md2, [0, 1], "top")
    c.stripe(md2, 1, bar_d2.y2)

    # vss, sources down to a rail on the tap
    y_vss_low = mds.y - 0.8
    for index in (0, 2, 4):
        c.stripe(mds, index, y_vss_low)
    c.hwire("Metal1", y_vss_low, 0.39, mds.stripes[4], width=0.3)
    for index in (0, 2):
        c.stripe(md2, index, ptap_y + 0.39)

    # dummy
    y_dm = mds.y + 1.0
    for m in (mds, mdf):
        for index in (1, 3):
            c.via("Metal1", "Metal2", m.stripes[index], y_dm)
    x_dm_col = mdf.stripes[4] + 1.0
    c.hwire("Metal2", y_dm, mds.stripes[1], x_dm_col)
    c.via("Metal2", "Metal3", x_dm_col, y_dm)
    c.vwire("Metal3", x_dm_col, y_dm, y_channel)
    c.via("Metal2", "Metal3", x_dm_col, y_channel)
    c.via("Metal2", "Metal3", x_dummy, y_channel)
    c.hwire("Metal2", y_channel, x_dm_col, x_dummy)

    # avdd down the left side on Metal4
    y_av = mdf.y + 3.5
    for index in (0, 2, 4):
        c.via("Metal1", "Metal2", mdf.stripes[index], y_av)
    c.hwire("Metal2", y_av, mdf.stripes[0], mdf.stripes[4])
    c.via("Metal2", "Metal4", mdf.stripes[0], y_av)
    c.hwire("Metal4", y_av, mdf.stripes[0], x_avdd_h)
    c.vwire("Metal4", x_avdd_h, y_av, y_cmp_avdd)

    # nb2 from the PMOS reference, and nb1
    x_nb2 = bar_df.x
    c.via("Metal1", "Metal4", bias.stripes[0], bias.y + 2.0)
    y_nb2 = bias.y + 2.0
    c.hwire("Metal4", y_nb2, x_nb2, bias.stripes[0])
    c.vwire("Metal4", x_nb2, bar_df.y, y_nb2)
    c.via("Metal1", "Metal4", x_nb2, bar_df.y)
    c.via("Metal1", "Metal3", bar_d1.x, bar_d1.y)
    c.vwire("Metal3", bar_d1.x, bar_d1.y, bar_df.y)
    c.hwire("Metal3", bar_df.y, bar_d1.x, x_nb2)
    y_nb1 = md1.y + 1.0
    for index in (0, 2):
        c.via("Metal1", "Metal2", md1.stripes[index], y_nb1)
    c.via("Metal1", "Metal2", md2.stripes[1], y_nb1)
    c.hwire("Metal2", y_nb1, md2.stripes[1], md1.stripes[2])

    # DISCHARGE MIRROR, RIGHT OF THE CAPACITOR
    # XMS1 and XMS2 interdigitated AABBBBAA: vss | idis | vss | sink | vss | sink | vss | idis | vss
    ms = c.mos("nmosHV", "XMS1", 2 * x_mid - 1.6 - 11.34, y_dev, fingers=8)
    c.box("ThickGateOx", ms.x - 0.4, ms.y - 0.6, ms.right + 0.4, ms.top + 1.2)
    bar_ms = c.gate_bar(ms, list(range(8)), "top")
    for index in (1, 7):
        c.stripe(ms, index, bar_ms.y2)
    y_ms_low = ms.y - 0.8
    for index in (0, 2, 4, 6, 8):
        c.stripe(ms, index, y_ms_low)
    x_edge = 2 * x_mid - 0.39
    c.hwire("Metal1", y_ms_low, ms.stripes[0], x_edge)
    ptap_r = 2 * x_mid - 0.78
    c.tap("ptap1", ptap_r, ms.y - 3.0, ptap_r + 0.78, y_rail - 1.5)
    c.box("Metal1", ptap_r + 0.14, ms.y - 3.0 + 0.18, ptap_r + 0.64, y_rail + 0.25)
    c.via("Metal1", "Metal2", bar_ms.x, bar_ms.y)
    c.label("Metal2", "idis", bar_ms.x, bar_ms.y)

    # sink up to the switches on Metal4
    y_sk = ms.y + 3.0
    for index in (3, 5):
        c.via("Metal1", "Metal2", ms.stripes[index], y_sk)
    c.hwire("Metal2", y_sk, ms.stripes[3], ms.stripes[5])
    c.via("Metal2", "Metal4", ms.stripes[3], y_sk)
    c.vwire("Metal4", ms.stripes[3], y_sk, y_channel + 0.8)
    c.hwire("Metal4", y_channel + 0.8, sw34.stripes[1], ms.stripes[3])
    c.vwire("Metal4", sw34.stripes[1], y_channel + 0.8, sw34.y + sw34.finger_width / 2)
    c.via("Metal1", "Metal4", sw34.stripes[1], sw34.y + sw34.finger_width / 2)
    return c


def main(path=OUTPUT):
    write_gds(top_cell, path)


if __name__ == "__main__":
    main(*sys.argv[1:])
