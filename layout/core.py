# mixer_core layout: gm pair, switching quad and RC load, drawn with klayout.db
import os
import sys

import klayout.db as db

# device sizes
GM_FINGER_W = 6.25
GM_FINGERS = 12      # a device, a multiple of 4 (ABBA units of two fingers)
GM_L = 0.35
RS_W = 5.73
RS_L = 6.63
RS_UNITS = 6         # a side, in parallel
QUAD_FINGER_W = 5.0
QUAD_FINGERS = 12    # a device, a multiple of 4
QUAD_L = 0.25
RL_W = 5.73
RL_L = 17.6
RL_UNITS = 1         # a side, in parallel
CL_SIZE = 10.0       # MIM unit, square, one a side

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "met1_pin": (68, 16), "met1_label": (68, 5), "via": (68, 44),
    "met2": (69, 20), "met2_pin": (69, 16), "met2_label": (69, 5), "via2": (69, 44),
    "met3": (70, 20), "met3_label": (70, 5), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
}

SD = 0.29            # source and drain strip
# Outer strips leave downwards and inner ones upwards. A strip gets met1 over a share of its
# height from the end it leaves, so that neighbours' met1 overlaps little and li carries the rest.
# The gm sources keep the whole height, because li there would add to R_S, and extraction
# (capacitance only) would not show it.
REACH_GM = {"outer": 1.0, "inner": 0.5}
REACH_QUAD = {"outer": 0.5, "inner": 0.5}
BUS = 0.4            # met2 bus height
PITCH_BUS = 0.8


def nm(value):
    return int(round(value * 200)) * 5


class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Fill a region with as many centred cuts as fit."""
        count_x = max(1, int((x2 - x1 + space + 1e-6) // (size + space)))
        count_y = max(1, int((y2 - y1 + space + 1e-6) // (size + space)))
        start_x = nm((x1 + x2) / 2 - (count_x * size + (count_x - 1) * space) / 2) / 1000
        start_y = nm((y1 + y2) / 2 - (count_y * size + (count_y - 1) * space) / 2) / 1000
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * (size + space)
                y = start_y + j * (size + space)
                self.box(layer, x, y, x + size, y + size)
        return (start_x, start_y,
                start_x + count_x * size + (count_x - 1) * space,
                start_y + count_y * size + (count_y - 1) * space)

    def via1(self, x1, y1, x2, y2):
        """Via array in a met1 and met2 overlap, both enclosing it."""
        self.cuts("via", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085, 0.15, 0.17)
        self.box("met1", x1, y1, x2, y2)
        self.box("met2", x1, y1, x2, y2)

    def via2(self, x1, y1, x2, y2):
        self.cuts("via2", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.2, 0.2)
        self.box("met2", x1, y1, x2, y2)
        self.box("met3", x1, y1, x2, y2)

    def via3(self, x1, y1, x2, y2):
        self.cuts("via3", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.2, 0.2)
        self.box("met3", x1, y1, x2, y2)
        self.box("met4", x1, y1, x2, y2)

    def place(self, child, x, y):
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), db.Trans(nm(x), nm(y))))

    def pin(self, layer, name, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.box(layer + "_pin", x1, y1, x2, y2)
        self.label(layer, name, (x1 + x2) / 2, (y1 + y2) / 2)

    def label(self, layer, name, x, y):
        index = self.layout.layer(*LAYERS[layer + "_label"])
        self.cell.shapes(index).insert(db.Text(name, db.Trans(nm(x), nm(y))))


# Devices

def strip_contacts(sheet, xc, y, width, end, share):
    """licon and li down a diffusion strip, mcon and met1 over a share of it at the end it
    leaves from ("low" or "high"); returns the met1 y range."""
    _, y1, _, y2 = sheet.cuts("licon", xc - 0.085, y + 0.06, xc + 0.085, y + width - 0.06, 0.17, 0.17)
    sheet.box("li", xc - 0.085, y1 - 0.08, xc + 0.085, y2 + 0.08)
    reach = share * (y2 - y1)
    if end == "low":
        y2 = y1 + reach
    else:
        y1 = y2 - reach
    _, m1, _, m2 = sheet.cuts("mcon", xc - 0.085, y1, xc + 0.085, y2, 0.17, 0.19)
    sheet.box("met1", xc - 0.115, m1 - 0.06, xc + 0.115, m2 + 0.06)
    return m1 - 0.06, m2 + 0.06


def gate_contact(sheet, xc, y, x_poly1, x_poly2, metal=True):
    """Poly contact below a row at y, centred at xc, poly spanning x_poly1 to x_poly2."""
    sheet.box("poly", min(x_poly1, xc - 0.165), y - 0.63, max(x_poly2, xc + 0.165), y - 0.30)
    sheet.box("licon", xc - 0.085, y - 0.55, xc + 0.085, y - 0.38)
    sheet.box("li", xc - 0.165, y - 0.63, xc + 0.165, y - 0.30)
    sheet.box("npc", xc - 0.185, y - 0.65, xc + 0.185, y - 0.28)
    if metal:
        sheet.box("mcon", xc - 0.085, y - 0.55, xc + 0.085, y - 0.38)
        sheet.box("met1", xc - 0.115, y - 0.61, xc + 0.115, y - 0.32)


def mos_row(sheet, x, y, width, length, units, reach):
    """NMOS fingers in units of two (outer, gate, inner, gate, outer), sharing outer strips
    where neighbours share the net. Returns the strips, gate pads and the x past the row."""
    strips, pads = [], []
    pitch = SD + length
    cursor = x
    previous_outer = None
    island_start = x
    for outer, gate, inner in units:
        if outer != previous_outer:
            if previous_outer is not None:
                close_island(sheet, island_start, cursor, y, width)
                cursor += 0.27
            island_start = cursor
            strips.append({"x": cursor + SD / 2, "net": outer, "role": "outer"})
            cursor += SD
        left_gate = cursor
        inner_x = cursor + length + SD / 2
        right_gate = cursor + pitch
        for gate_x in (left_gate, right_gate):
            sheet.box("poly", gate_x, y - 0.30, gate_x + length, y + width + 0.13)
        gate_contact(sheet, inner_x, y, left_gate, right_gate + length)
        strips.append({"x": inner_x, "net": inner, "role": "inner"})
        pads.append({"x": inner_x, "net": gate, "y1": y - 0.61, "y2": y - 0.32})
        strips.append({"x": right_gate + length + SD / 2, "net": outer, "role": "outer"})
        cursor = right_gate + length + SD
        previous_outer = outer
    close_island(sheet, island_start, cursor, y, width)

    for strip in strips:
        end = "low" if strip["role"] == "outer" else "high"
        strip["y1"], strip["y2"] = strip_contacts(sheet, strip["x"], y, width, end, reach[strip["role"]])
    return strips, pads, cursor


def close_island(sheet, x1, x2, y, width):
    sheet.box("diff", x1, y, x2, y + width)
    sheet.box("nsdm", x1 - 0.15, y - 0.15, x2 + 0.15, y + width + 0.15)


def dummy(sheet, x, y, width, length, tap_side):
    """One shorted finger beside its own p-tap, every terminal on the substrate.
    Returns the x past its far edge."""
    tap_width = 0.41
    span = tap_width + 0.30 + 2 * SD + length
    if tap_side == "left":
        tap_x, diff_x = x, x + tap_width + 0.30
    else:
        diff_x, tap_x = x, x + 2 * SD + length + 0.30
    close_island(sheet, diff_x, diff_x + 2 * SD + length, y, width)
    gate_x = diff_x + SD
    sheet.box("poly", gate_x, y - 0.30, gate_x + length, y + width + 0.13)
    gate_contact(sheet, gate_x + length / 2, y, gate_x, gate_x + length, metal=False)

    sheet.box("tap", tap_x, y, tap_x + tap_width, y + width)
    sheet.box("psdm", tap_x - 0.15, y - 0.15, tap_x + tap_width + 0.15, y + width + 0.15)
    _, _, _, tap_top = sheet.cuts("licon", tap_x + 0.12, y + 0.12, tap_x + 0.29, y + width - 0.12, 0.17, 0.17)
    tap_center = tap_x + tap_width / 2
    sheet.box("li", tap_center - 0.085, y - 0.63, tap_center + 0.085, tap_top + 0.08)

    centers = [diff_x + SD / 2, diff_x + SD + length + SD / 2]
    for center in centers:
        _, _, _, strip_top = sheet.cuts("licon", center - 0.085, y + 0.06, center + 0.085, y + width - 0.06,
                                        0.17, 0.17)
        sheet.box("li", center - 0.085, y - 0.63, center + 0.085, strip_top + 0.08)
    # li tie under the finger, joining drain, source, gate and tap
    sheet.box("li", min(centers + [tap_center]) - 0.085, y - 0.63,
              max(centers + [tap_center]) + 0.085, y - 0.30)
    return x + span


def resistor(sheet, xc, y, width, length):
    """res_high_po, body along y from y to y + length; returns the two heads' met1 boxes."""
    x1, x2 = xc - width / 2, xc + width / 2
    sheet.box("poly", x1, y - 2.08, x2, y + length + 2.08)
    sheet.box("polyres", x1, y, x2, y + length)
    sheet.box("rpm", x1 - 0.2, y - 2.28, x2 + 0.2, y + length + 2.28)
    sheet.box("psdm", x1 - 0.11, y - 2.19, x2 + 0.11, y + length + 2.19)
    sheet.box("npc", x1 - 0.095, y - 2.175, x2 + 0.095, y + length + 2.175)
    slots = int((width - 0.16 + 0.52) // 0.71)
    span = slots * 0.19 + (slots - 1) * 0.52
    start = nm(xc - span / 2) / 1000
    heads = []
    for head_y1, head_y2 in ((y - 2.0, y), (y + length, y + length + 2.0)):
        for k in range(slots):
            slot_x = start + k * 0.71
            sheet.box("licon", slot_x, head_y1, slot_x + 0.19, head_y2)
        sheet.box("li", start - 0.08, head_y1 - 0.08, start + span + 0.08, head_y2 + 0.08)
        m1x, m1y, m2x, m2y = sheet.cuts("mcon", start, head_y1, start + span, head_y2, 0.17, 0.19)
        head = (m1x - 0.06, m1y - 0.06, m2x + 0.06, m2y + 0.06)
        sheet.box("met1", *head)
        heads.append(head)
    return heads


def mim(sheet, x, y, size):
    """cap_mim_m3_1 with its capm corner at (x, y); met4 top plate over the capm."""
    sheet.box("capm", x, y, x + size, y + size)
    sheet.box("met3", x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14)
    sheet.cuts("via3", x + 0.14, y + 0.14, x + size - 0.14, y + size - 0.14, 0.2, 0.2)
    sheet.box("met4", x, y, x + size, y + size)


def interleave(count):
    """A and B units for two nets of count units each: ABAB mirrored about the middle
    (common centroid) for an even count, plain ABAB for an odd one."""
    if count % 2 == 0:
        half = ["AB"[k % 2] for k in range(count)]
        return half + half[::-1]
    return ["AB"[k % 2] for k in range(2 * count)]


def abba(count):
    return ["ABBA"[k % 4] for k in range(2 * count)]


def vertical(sheet, x, y_from, y_to, bus_y):
    """met1 stub from a strip or pad to a met2 bus centred at bus_y, with its via."""
    sheet.box("met1", x - 0.115, min(y_from, bus_y), x + 0.115, max(y_to, bus_y))
    sheet.via1(x - 0.16, bus_y - BUS / 2, x + 0.16, bus_y + BUS / 2)


def bus(sheet, x1, x2, bus_y):
    sheet.box("met2", x1, bus_y - BUS / 2, x2, bus_y + BUS / 2)


# Cells

def gm_pair(layout):
    sheet = Sheet(layout, "gm_pair")
    nets = {"A": ("source_p", "gate_p", "drain_p"), "B": ("source_n", "gate_n", "drain_n")}

    resistor_pitch = RS_W + 0.4 + 0.84
    pattern = interleave(RS_UNITS)
    half = len(pattern) // 2

    # fingers between the two R_S groups
    source_bus = {"source_p": 0.8, "source_n": 1.6}
    gate_bus = {"gate_p": 2.8, "gate_n": 3.6}
    row_y = 3.6 + BUS / 2 + 0.3 + 0.63
    row_x = half * resistor_pitch + 1.2
    x = dummy(sheet, row_x, row_y, GM_FINGER_W, GM_L, "left") + 0.27
    units = [nets[side] for side in abba(GM_FINGERS // 2)]
    strips, pads, x = mos_row(sheet, x, row_y, GM_FINGER_W, GM_L, units, REACH_GM)
    row_end = dummy(sheet, x + 0.27, row_y, GM_FINGER_W, GM_L, "right")

    # R_S units interleaved, source heads at the bottom
    heads_by_net = {"source_p": [], "source_n": []}
    edges = []
    for k, side in enumerate(pattern):
        offset = 0 if k < half else row_end + 1.2 - half * resistor_pitch
        xc = offset + k * resistor_pitch + 0.2 + RS_W / 2
        source_head, vss_head = resistor(sheet, xc, 2.28, RS_W, RS_L)
        heads_by_net[nets[side][0]].append(source_head)
        edges.append(vss_head)
    width = edges[-1][2] + 0.26

    # source buses under the heads, gate buses under the fingers
    for net, bus_y in source_bus.items():
        bus(sheet, 0, width, bus_y)
        for head in heads_by_net[net]:
            sheet.via1(head[0], bus_y - BUS / 2, head[2], bus_y + BUS / 2)
    for net, bus_y in gate_bus.items():
        bus(sheet, row_x, row_end, bus_y)
    for pad in pads:
        vertical(sheet, pad["x"], pad["y1"], pad["y2"], gate_bus[pad["net"]])
    for strip in strips:
        if strip["role"] == "outer":
            vertical(sheet, strip["x"], strip["y1"], strip["y2"], source_bus[strip["net"]])

    # vss bars over the far heads of each group
    for group in (edges[:half], edges[half:]):
        sheet.box("met1", group[0][0], group[0][1], group[-1][2], group[0][3])

    # drains up to equal buses on the edge facing the quad
    top = row_y + GM_FINGER_W
    drain_bus = {"drain_p": top + 0.6, "drain_n": top + 0.6 + PITCH_BUS}
    for net, bus_y in drain_bus.items():
        bus(sheet, row_x, row_end, bus_y)
    for strip in strips:
        if strip["role"] == "inner":
            vertical(sheet, strip["x"], strip["y1"], strip["y2"], drain_bus[strip["net"]])

    sheet.info = {
        "width": width, "height": drain_bus["drain_n"] + BUS / 2,
        "row": (row_x, row_end), "drain_bus": drain_bus, "gate_bus": gate_bus,
        "vss": [(group[0][0], group[0][1], group[-1][2], group[0][3]) for group in (edges[:half], edges[half:])],
    }
    return sheet


def switch_quad(layout):
    sheet = Sheet(layout, "switch_quad")
    q1 = ("drain_p", "lo_p", "if_p")
    q2 = ("drain_p", "lo_n", "if_n")
    q3 = ("drain_n", "lo_n", "if_p")
    q4 = ("drain_n", "lo_p", "if_n")
    drain_y = 0.4
    low, high = drain_y + PITCH_BUS, drain_y + 2 * PITCH_BUS
    row_y = high + BUS / 2 + 0.3 + 0.63

    blocks = []
    x = dummy(sheet, 0, row_y, QUAD_FINGER_W, QUAD_L, "left") + 0.27
    for a_unit, b_unit in ((q1, q2), (q4, q3)):
        units = [a_unit if side == "A" else b_unit for side in abba(QUAD_FINGERS // 2)]
        start = x
        strips, pads, x = mos_row(sheet, x, row_y, QUAD_FINGER_W, QUAD_L, units, REACH_QUAD)
        blocks.append((start, x, strips, pads))
        x = dummy(sheet, x + 0.27, row_y, QUAD_FINGER_W, QUAD_L, "right")
        if len(blocks) == 1:
            x = dummy(sheet, x, row_y, QUAD_FINGER_W, QUAD_L, "left") + 0.27
    width = x

    # LO buses change places between the blocks, so that lo_p and lo_n see the same neighbours
    middle = (blocks[0][1] + blocks[1][0]) / 2
    first_strip = blocks[0][2][0]["x"] - 0.16
    last_strip = blocks[1][2][-1]["x"] + 0.16
    lo_buses = ({"lo_p": low, "lo_n": high}, {"lo_p": high, "lo_n": low})
    for net in ("lo_p", "lo_n"):
        bus(sheet, first_strip, middle - 0.6, lo_buses[0][net])
        bus(sheet, middle + 0.6, last_strip, lo_buses[1][net])
    sheet.via1(middle - 0.92, low - BUS / 2, middle - 0.6, low + BUS / 2)
    sheet.box("met1", middle - 0.92, low - BUS / 2, middle + 0.16, low + BUS / 2)
    sheet.box("met1", middle - 0.16, low - BUS / 2, middle + 0.16, high + BUS / 2)
    sheet.box("met1", middle - 0.16, high - BUS / 2, middle + 0.92, high + BUS / 2)
    sheet.via1(middle + 0.6, high - BUS / 2, middle + 0.92, high + BUS / 2)
    sheet.via2(middle - 1.0, high - BUS / 2, middle - 0.6, high + BUS / 2)
    sheet.box("met3", middle - 1.0, high - BUS / 2, middle + 0.2, high + BUS / 2)
    sheet.box("met3", middle - 0.2, low - BUS / 2, middle + 0.2, high + BUS / 2)
    sheet.box("met3", middle - 0.2, low - BUS / 2, middle + 1.0, low + BUS / 2)
    sheet.via2(middle + 0.6, low - BUS / 2, middle + 1.0, low + BUS / 2)

    top = row_y + QUAD_FINGER_W
    if_bus = {"if_p": top + 0.6, "if_n": top + 0.6 + PITCH_BUS}
    for net, bus_y in if_bus.items():
        bus(sheet, first_strip, last_strip, bus_y)
    drain_ranges = {}
    for (start, end, strips, pads), lo_bus in zip(blocks, lo_buses):
        outer = [strip for strip in strips if strip["role"] == "outer"]
        net = outer[0]["net"]
        drain_ranges[net] = (outer[0]["x"] - 0.16, outer[-1]["x"] + 0.16)
        bus(sheet, *drain_ranges[net], drain_y)
        for strip in strips:
            if strip["role"] == "outer":
                vertical(sheet, strip["x"], strip["y1"], strip["y2"], drain_y)
            else:
                vertical(sheet, strip["x"], strip["y1"], strip["y2"], if_bus[strip["net"]])
        for pad in pads:
            vertical(sheet, pad["x"], pad["y1"], pad["y2"], lo_bus[pad["net"]])

    sheet.info = {
        "width": width, "height": if_bus["if_n"] + BUS / 2, "drain_y": drain_y,
        "drain_ranges": drain_ranges, "lo_bus": {"lo_p": low, "lo_n": low}, "if_bus": if_bus,
        "bus_x": (first_strip, last_strip),
    }
    return sheet


def rc_load(layout):
    sheet = Sheet(layout, "rc_load")
    if_bar = {"if_p": 0.75, "if_n": 1.75}
    head_y = 2.28
    resistor_pitch = RL_W + 0.4 + 0.84

    # R_L units ABAB between the two C_L units
    cap_a = 0.14
    resistors_x = cap_a + CL_SIZE + 0.14 + 2.0
    pattern = ["AB"[k % 2] for k in range(2 * RL_UNITS)]
    top_heads = []
    for k, side in enumerate(pattern):
        xc = resistors_x + k * resistor_pitch + 0.2 + RL_W / 2
        bottom, top = resistor(sheet, xc, head_y, RL_W, RL_L)
        net = "if_p" if side == "A" else "if_n"
        bar_y = if_bar[net]
        sheet.via1(bottom[0], bar_y - BUS / 2, bottom[2], bar_y + BUS / 2)
        top_heads.append(top)
    resistors_end = resistors_x + len(pattern) * resistor_pitch - 0.84
    cap_b = resistors_end + 2.0 + 0.14

    # n-well under R_L, tied to vdd through an n-tap above the heads
    poly_top = head_y + RL_L + 2.08
    tap_y = poly_top + 0.6
    sheet.box("tap", resistors_x, tap_y, resistors_end, tap_y + 0.41)
    sheet.box("nsdm", resistors_x - 0.15, tap_y - 0.15, resistors_end + 0.15, tap_y + 0.56)
    sheet.cuts("licon", resistors_x + 0.12, tap_y + 0.12, resistors_end - 0.12, tap_y + 0.29, 0.17, 0.17)
    sheet.box("li", resistors_x + 0.04, tap_y + 0.04, resistors_end - 0.04, tap_y + 0.37)
    sheet.cuts("mcon", resistors_x + 0.2, tap_y + 0.12, resistors_end - 0.2, tap_y + 0.29, 0.17, 0.19)
    sheet.box("nwell", resistors_x - 1.0, -0.8, resistors_end + 1.0, tap_y + 1.0)

    # C_L units, bottom plate to vdd at the top, top plate down to the IF bar
    cap_y = if_bar["if_n"] + BUS / 2 + 1.5
    vdd_bar = (0, top_heads[0][1], cap_b + CL_SIZE + 0.14, tap_y + 0.41)
    sheet.box("met1", *vdd_bar)
    for cap_x, net in ((cap_a, "if_p"), (cap_b, "if_n")):
        mim(sheet, cap_x, cap_y, CL_SIZE)
        sheet.box("met3", cap_x - 0.14, cap_y + CL_SIZE, cap_x + CL_SIZE + 0.14, vdd_bar[3])
        sheet.via2(cap_x - 0.14, vdd_bar[1], cap_x + CL_SIZE + 0.14, vdd_bar[3])
        sheet.via1(cap_x - 0.14, vdd_bar[1], cap_x + CL_SIZE + 0.14, vdd_bar[3])
        bar_y = if_bar[net]
        middle = cap_x + CL_SIZE / 2
        sheet.box("met4", middle - 1.0, bar_y - 0.3, middle + 1.0, cap_y)
        sheet.via3(middle - 1.0, bar_y - 0.3, middle + 1.0, bar_y + 0.3)
        sheet.via2(middle - 1.0, bar_y - BUS / 2, middle + 1.0, bar_y + BUS / 2)

    width = cap_b + CL_SIZE + 0.14
    for net, bar_y in if_bar.items():
        bus(sheet, cap_a + CL_SIZE / 2 - 1.0, cap_b + CL_SIZE / 2 + 1.0, bar_y)
    sheet.info = {"width": width, "height": tap_y + 1.0, "if_bar": if_bar, "vdd_bar": vdd_bar,
                  "bottom": -0.8}
    return sheet


def tap_ring(sheet, x1, y1, x2, y2):
    """p-tap ring on vss; li and met1 run through the corners as closed rings."""
    width = 0.5
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        sheet.box("tap", sx1, sy1, sx2, sy2)
        sheet.box("psdm", sx1 - 0.15, sy1 - 0.15, sx2 + 0.15, sy2 + 0.15)
        sheet.box("li", sx1 + 0.04, sy1 + 0.04, sx2 - 0.04, sy2 - 0.04)
        sheet.box("met1", sx1, sy1, sx2, sy2)
    inset = width + 0.2
    for sx1, sy1, sx2, sy2, horizontal in (
            (x1 + inset, y1, x2 - inset, y1 + width, True), (x1 + inset, y2 - width, x2 - inset, y2, True),
            (x1, y1 + inset, x1 + width, y2 - inset, False), (x2 - width, y1 + inset, x2, y2 - inset, False)):
        if horizontal:
            sheet.cuts("licon", sx1, sy1 + 0.165, sx2, sy2 - 0.165, 0.17, 0.17)
            sheet.cuts("mcon", sx1, sy1 + 0.165, sx2, sy2 - 0.165, 0.17, 0.19)
        else:
            sheet.cuts("licon", sx1 + 0.165, sy1, sx2 - 0.165, sy2, 0.17, 0.17)
            sheet.cuts("mcon", sx1 + 0.165, sy1, sx2 - 0.165, sy2, 0.17, 0.19)


def mixer_core(layout):
    top = Sheet(layout, "mixer_core")
    gm = gm_pair(layout)
    quad = switch_quad(layout)
    load = rc_load(layout)

    # pair at the bottom, quad straight above its fingers, load above the quad
    margin = 2.0
    gm_x, gm_y = margin, margin
    row_center = gm_x + sum(gm.info["row"]) / 2
    quad_x = row_center - quad.info["width"] / 2
    quad_y = gm_y + gm.info["height"] + 0.6
    load_x = row_center - load.info["width"] / 2
    load_y = quad_y + quad.info["height"] + 1.4 - load.info["bottom"]
    top.place(gm, gm_x, gm_y)
    top.place(quad, quad_x, quad_y)
    top.place(load, load_x, load_y)

    # drain_p and drain_n, one met3 strap each, mirrored about the row centre
    for net, (x1, x2) in quad.info["drain_ranges"].items():
        strap = quad_x + (x1 + x2) / 2
        low = gm_y + gm.info["drain_bus"][net]
        high = quad_y + quad.info["drain_y"]
        top.box("met3", strap - 0.4, low - BUS / 2, strap + 0.4, high + BUS / 2)
        top.via2(strap - 0.4, low - BUS / 2, strap + 0.4, low + BUS / 2)
        top.via2(strap - 0.4, high - BUS / 2, strap + 0.4, high + BUS / 2)
        # named in the top cell so that benches still find them when LVS fails
        top.label("met3", net, strap, (low + high) / 2)

    # IF straps from the quad to the load
    quad_bus_x = quad.info["bus_x"]
    for net, offset in (("if_p", -1.0), ("if_n", 1.0)):
        strap = row_center + offset * (quad_bus_x[1] - quad_bus_x[0]) / 4
        low = quad_y + quad.info["if_bus"][net]
        high = load_y + load.info["if_bar"][net]
        top.box("met3", strap - 0.4, low - BUS / 2, strap + 0.4, high + BUS / 2)
        top.via2(strap - 0.4, low - BUS / 2, strap + 0.4, low + BUS / 2)
        top.via2(strap - 0.4, high - BUS / 2, strap + 0.4, high + BUS / 2)

    # ring on vss, joined to the far heads of R_S
    x2 = gm_x + gm.info["width"] + margin
    y2 = load_y + load.info["height"] + margin
    tap_ring(top, 0, 0, x2, y2)
    for bx1, by1, bx2, by2 in gm.info["vss"]:
        if bx1 < gm.info["width"] / 2:
            top.box("met1", 0, gm_y + by1, gm_x + bx1 + 0.5, gm_y + by2)
        else:
            top.box("met1", gm_x + bx2 - 0.5, gm_y + by1, x2, gm_y + by2)

    # ports
    row_x1, row_x2 = (gm_x + value for value in gm.info["row"])
    for name, x, bus_y in (("gate_p", row_x1, gm.info["gate_bus"]["gate_p"]),
                           ("gate_n", row_x2 - 0.8, gm.info["gate_bus"]["gate_n"])):
        top.pin("met2", name, x, gm_y + bus_y - BUS / 2, x + 0.8, gm_y + bus_y + BUS / 2)
    qx1, qx2 = (quad_x + value for value in quad_bus_x)
    for name, x, bus_y in (("lo_p", qx1, quad.info["lo_bus"]["lo_p"]),
                           ("lo_n", qx2 - 0.8, quad.info["lo_bus"]["lo_n"]),
                           ("if_p", qx1, quad.info["if_bus"]["if_p"]),
                           ("if_n", qx2 - 0.8, quad.info["if_bus"]["if_n"])):
        top.pin("met2", name, x, quad_y + bus_y - BUS / 2, x + 0.8, quad_y + bus_y + BUS / 2)
    vdd_bar = load.info["vdd_bar"]
    top.pin("met1", "vdd", load_x + vdd_bar[0], load_y + vdd_bar[1], load_x + vdd_bar[0] + 1.0,
            load_y + vdd_bar[3])
    top.pin("met1", "vss", 0, 0, 2.0, 0.5)
    return top, (gm, quad, load)


CELLS = {"mixer_core": mixer_core}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    names = arguments or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        print(f"usage: layout/core.py [{' '.join(CELLS)}]; no cell {', '.join(unknown)}", file=sys.stderr)
        return 2
    os.makedirs(OUT, exist_ok=True)
    for name in names:
        layout = db.Layout()
        layout.dbu = 0.001
        top, _ = CELLS[name](layout)
        layout.write(os.path.join(OUT, f"{top.cell.name}.gds"))
        box = top.cell.dbbox()
        print(f"{top.cell.name} {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
