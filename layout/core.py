# mixer_core layout: gm pair, current bleed, switching quad and RC load, drawn with klayout.db
import os
import sys

import klayout.db as db

# device sizes
GM_FINGER_W = 6.25
GM_FINGERS = 24      # a device, a multiple of 4 (ABBA units of two fingers)
GM_L = 0.35
RS_W = 5.73
RS_L = 6.63
RS_UNITS = 12        # a side, in parallel, an even count (two rows)
BLEED_FINGER_W = 6.0
BLEED_FINGERS = 4    # a device, a multiple of 2
BLEED_L = 0.15
RB_W = 1.41
RB_L = 42.3
RB_UNITS = 4         # a side, in parallel
QUAD_FINGER_W = 5.0
QUAD_FINGERS = 16    # a device, a multiple of 4
QUAD_L = 0.25
RL_W = 5.73
RL_L = 17.6
RL_UNITS = 2         # a side, in parallel
CL_SIZE = 10.0       # MIM unit, square
CL_UNITS = 2         # a side, stacked on one bottom plate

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
REACH_BLEED = {"outer": 0.5, "inner": 0.5}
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


def mos_row(sheet, x, y, width, length, units, reach, implant="nsdm"):
    """MOS fingers in units of two (outer, gate, inner, gate, outer), sharing outer strips
    where neighbours share the net. Returns the strips, gate pads and the x past the row."""
    strips, pads = [], []
    pitch = SD + length
    cursor = x
    previous_outer = None
    island_start = x
    for outer, gate, inner in units:
        if outer != previous_outer:
            if previous_outer is not None:
                close_island(sheet, island_start, cursor, y, width, implant)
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
    close_island(sheet, island_start, cursor, y, width, implant)

    for strip in strips:
        end = "low" if strip["role"] == "outer" else "high"
        strip["y1"], strip["y2"] = strip_contacts(sheet, strip["x"], y, width, end, reach[strip["role"]])
    return strips, pads, cursor


def row_span(units, length):
    """Width that mos_row takes for these units."""
    span, previous = 0.0, None
    for outer, _, _ in units:
        if outer != previous:
            span += (0.27 if previous is not None else 0.0) + SD
        span += 2 * (length + SD)
        previous = outer
    return span


def close_island(sheet, x1, x2, y, width, implant="nsdm"):
    sheet.box("diff", x1, y, x2, y + width)
    sheet.box(implant, x1 - 0.15, y - 0.15, x2 + 0.15, y + width + 0.15)


def body_tap(sheet, tap_x, y, width, strip_x):
    """n-tap strip in a PMOS well, tied by li to the source strip at strip_x beside it."""
    tap_width = 0.41
    sheet.box("tap", tap_x, y, tap_x + tap_width, y + width)
    sheet.box("nsdm", tap_x - 0.15, y - 0.15, tap_x + tap_width + 0.15, y + width + 0.15)
    sheet.cuts("licon", tap_x + 0.12, y + 0.12, tap_x + 0.29, y + width - 0.12, 0.17, 0.17)
    tap_center = tap_x + tap_width / 2
    sheet.box("li", min(tap_center, strip_x) - 0.085, y + 0.04, max(tap_center, strip_x) + 0.085, y + width - 0.04)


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

    # R_S in two rows under the fingers, A and B as a checkerboard
    resistor_pitch = RS_W + 0.4 + 0.84
    pattern = interleave(RS_UNITS)
    columns = len(pattern) // 2
    rows = (pattern[:columns], pattern[columns:])
    width = columns * resistor_pitch - 0.84
    lower_y = 2.28
    upper_y = lower_y + RS_L + 2 * 2.08 + 1.24
    head_bus = 0.7
    lower_bus = {"source_p": lower_y - 1.5, "source_n": lower_y - 0.5}
    upper_bus = {"source_p": upper_y + RS_L + 0.5, "source_n": upper_y + RS_L + 1.5}
    vss_heads = []
    for k in range(columns):
        xc = k * resistor_pitch + 0.2 + RS_W / 2
        lower_source, lower_vss = resistor(sheet, xc, lower_y, RS_W, RS_L)
        upper_vss, upper_source = resistor(sheet, xc, upper_y, RS_W, RS_L)
        for head, side, buses in ((lower_source, rows[0][k], lower_bus), (upper_source, rows[1][k], upper_bus)):
            bus_y = buses[nets[side][0]]
            sheet.via1(head[0], bus_y - head_bus / 2, head[2], bus_y + head_bus / 2)
        vss_heads.append((lower_vss, upper_vss))
    for buses in (lower_bus, upper_bus):
        for bus_y in buses.values():
            sheet.box("met2", 0, bus_y - head_bus / 2, width, bus_y + head_bus / 2)

    # one vss bar over the facing heads of both rows
    vss_bar = (vss_heads[0][0][0], vss_heads[0][0][1], vss_heads[-1][1][2], vss_heads[-1][1][3])
    sheet.box("met1", *vss_bar)

    # A p-tap on vss runs between R_S and the fingers, because the middle of the row lies more
    # than 15 um from the ring, which fails Magic's latch-up rule (LU.2).
    rpm_top = upper_y + RS_L + 2.28
    tap_y = rpm_top + 0.5
    sheet.box("tap", 0, tap_y, width, tap_y + 0.41)
    sheet.box("psdm", -0.15, tap_y - 0.15, width + 0.15, tap_y + 0.56)
    sheet.cuts("licon", 0.12, tap_y + 0.12, width - 0.12, tap_y + 0.29, 0.17, 0.17)
    sheet.box("li", 0.04, tap_y + 0.04, width - 0.04, tap_y + 0.37)
    sheet.cuts("mcon", 0.2, tap_y + 0.12, width - 0.2, tap_y + 0.29, 0.17, 0.19)
    tap_bar = (0, tap_y + 0.06, width, tap_y + 0.35)
    sheet.box("met1", *tap_bar)

    # fingers centred over the array, on source and gate buses above it
    first_bus = tap_y + 0.85
    source_bus = {"source_p": first_bus, "source_n": first_bus + PITCH_BUS}
    gate_bus = {"gate_p": first_bus + 2 * PITCH_BUS, "gate_n": first_bus + 3 * PITCH_BUS}
    row_y = gate_bus["gate_n"] + BUS / 2 + 0.3 + 0.63
    units = [nets[side] for side in abba(GM_FINGERS // 2)]
    dummy_span = 0.41 + 0.30 + 2 * SD + GM_L
    row_x = (width - row_span(units, GM_L)) / 2 - dummy_span - 0.27
    x = dummy(sheet, row_x, row_y, GM_FINGER_W, GM_L, "left") + 0.27
    strips, pads, x = mos_row(sheet, x, row_y, GM_FINGER_W, GM_L, units, REACH_GM)
    row_end = dummy(sheet, x + 0.27, row_y, GM_FINGER_W, GM_L, "right")

    for net, bus_y in source_bus.items():
        bus(sheet, 0, width, bus_y)
    for net, bus_y in gate_bus.items():
        bus(sheet, row_x, row_end, bus_y)
    for pad in pads:
        vertical(sheet, pad["x"], pad["y1"], pad["y2"], gate_bus[pad["net"]])
    for strip in strips:
        if strip["role"] == "outer":
            vertical(sheet, strip["x"], strip["y1"], strip["y2"], source_bus[strip["net"]])

    # The gm sources reach R_S through one met3 strap a column, on the net of its lower unit,
    # because the finger stubs on met1 cannot cross the heads.
    for k in range(columns):
        net = nets[rows[0][k]][0]
        xc = k * resistor_pitch + 0.2 + RS_W / 2
        sheet.box("met3", xc - 0.5, lower_bus[net] - head_bus / 2, xc + 0.5, source_bus[net] + BUS / 2)
        for bus_y, height in ((lower_bus[net], head_bus), (upper_bus[net], head_bus), (source_bus[net], BUS)):
            sheet.via2(xc - 0.5, bus_y - height / 2, xc + 0.5, bus_y + height / 2)

    # Drains rise to two buses that change places at the row's middle, drain_p through a met2
    # jog and drain_n through a met3 one, so that each net has the same neighbours above it.
    # The middle strip is a shared source, so no drain stub meets the jogs.
    top = row_y + GM_FINGER_W
    low, high = top + 0.6, top + 0.6 + PITCH_BUS
    middle = min(strips, key=lambda strip: abs(strip["x"] - (row_x + row_end) / 2))
    assert middle["role"] == "outer"
    middle = middle["x"]
    halves = ({"drain_p": low, "drain_n": high}, {"drain_p": high, "drain_n": low})
    bus(sheet, row_x, middle + 0.2, low)
    sheet.box("met2", middle - 0.2, low - BUS / 2, middle + 0.2, high + BUS / 2)
    bus(sheet, middle - 0.2, row_end, high)
    bus(sheet, row_x, middle - 0.5, high)
    bus(sheet, middle + 0.5, row_end, low)
    sheet.via2(middle - 0.9, high - BUS / 2, middle - 0.5, high + BUS / 2)
    sheet.box("met3", middle - 0.9, high - BUS / 2, middle + 0.2, high + BUS / 2)
    sheet.box("met3", middle - 0.2, low - BUS / 2, middle + 0.2, high + BUS / 2)
    sheet.box("met3", middle - 0.2, low - BUS / 2, middle + 0.9, low + BUS / 2)
    sheet.via2(middle + 0.5, low - BUS / 2, middle + 0.9, low + BUS / 2)
    for strip in strips:
        if strip["role"] == "inner":
            half = halves[0] if strip["x"] < middle else halves[1]
            vertical(sheet, strip["x"], strip["y1"], strip["y2"], half[strip["net"]])

    # the quad's drain_p block sits on the left and its drain_n block on the right
    drain_bus = {"drain_p": halves[0]["drain_p"], "drain_n": halves[1]["drain_n"]}
    sheet.info = {
        "width": width, "height": high + BUS / 2,
        "row": (row_x, row_end), "drain_bus": drain_bus, "gate_bus": gate_bus, "vss": [vss_bar, tap_bar],
    }
    return sheet


def bleed(layout, spacing, column_x):
    """The bleed PMOS pair at x = -spacing/2 and +spacing/2, R_B in two columns from
    x = -column_x and +column_x outwards, mirrored about x = 0."""
    sheet = Sheet(layout, "bleed")
    gate_y, source_y = 0.4, 1.2
    row_y = source_y + BUS / 2 + 0.3 + 0.63
    drain_y = row_y + BLEED_FINGER_W + 0.6
    resistor_pitch = RB_W + 0.4 + 0.84
    column_span = RB_UNITS * resistor_pitch - 0.84
    tap_width, tap_gap = 0.41, 0.30
    body_y = source_y + 1.7
    poly_top = body_y + RB_L + 2.08
    tap_y = poly_top + 0.6

    vdd_bars = {}
    for sign, drain, source in ((-1, "drain_p", "src_p"), (1, "drain_n", "src_n")):
        # PMOS in its own n-well, tapped at both ends to its source
        units = [(source, "bleed_gate", drain)] * (BLEED_FINGERS // 2)
        center = sign * spacing / 2
        x = center - row_span(units, BLEED_L) / 2
        strips, pads, end = mos_row(sheet, x, row_y, BLEED_FINGER_W, BLEED_L, units, REACH_BLEED, "psdm")
        left_tap, right_tap = x - tap_gap - tap_width, end + tap_gap
        body_tap(sheet, left_tap, row_y, BLEED_FINGER_W, strips[0]["x"])
        body_tap(sheet, right_tap, row_y, BLEED_FINGER_W, strips[-1]["x"])
        sheet.box("nwell", left_tap - 0.4, row_y - 1.0, right_tap + tap_width + 0.4, row_y + BLEED_FINGER_W + 0.4)

        inner = [strip["x"] for strip in strips if strip["role"] == "inner"]
        bus(sheet, min(inner) - 0.16, max(inner) + 0.16, drain_y)
        for strip in strips:
            target = source_y if strip["role"] == "outer" else drain_y
            vertical(sheet, strip["x"], strip["y1"], strip["y2"], target)
        for pad in pads:
            vertical(sheet, pad["x"], pad["y1"], pad["y2"], gate_y)

        # R_B column, source heads on the source bus, vdd heads and n-tap at the top
        near, far = sign * column_x, sign * (column_x + column_span)
        heads = []
        for k in range(RB_UNITS):
            xc = near + sign * (k * resistor_pitch + 0.2 + RB_W / 2)
            bottom, top = resistor(sheet, xc, body_y, RB_W, RB_L)
            sheet.via1(bottom[0], source_y - BUS / 2, bottom[2], source_y + BUS / 2)
            heads.append(top)
        x1, x2 = min(near, far), max(near, far)
        sheet.box("tap", x1, tap_y, x2, tap_y + 0.41)
        sheet.box("nsdm", x1 - 0.15, tap_y - 0.15, x2 + 0.15, tap_y + 0.56)
        sheet.cuts("licon", x1 + 0.12, tap_y + 0.12, x2 - 0.12, tap_y + 0.29, 0.17, 0.17)
        sheet.box("li", x1 + 0.04, tap_y + 0.04, x2 - 0.04, tap_y + 0.37)
        sheet.cuts("mcon", x1 + 0.2, tap_y + 0.12, x2 - 0.2, tap_y + 0.29, 0.17, 0.19)
        sheet.box("nwell", x1 - 1.0, body_y - 3.08, x2 + 1.0, tap_y + 1.0)
        vdd_bars[sign] = (x1, heads[0][1], x2, tap_y + 0.41)
        sheet.box("met1", *vdd_bars[sign])
        xs = [strip["x"] for strip in strips]
        bus(sheet, min(far, min(xs) - 0.16), max(far, max(xs) + 0.16), source_y)

    # gate bus under both columns, so that it runs alike over drain_p and drain_n; the pin
    # takes its drain_p end
    gate_span = (-(column_x + column_span), column_x + column_span)
    bus(sheet, *gate_span, gate_y)

    sheet.info = {
        "height": drain_y + BUS / 2, "drain_y": drain_y, "gate_y": gate_y, "gate_span": gate_span,
        "vdd_bars": vdd_bars, "half_width": column_x + column_span + 1.0, "top": tap_y + 1.0,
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

    # R_L units in common centroid between the two C_L columns
    cap_a = 0.14
    resistors_x = cap_a + CL_SIZE + 0.14 + 2.0
    pattern = interleave(RL_UNITS)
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

    # C_L units stacked on one bottom plate, plate up to vdd above them, top plates down to the IF bar
    cap_y = if_bar["if_n"] + BUS / 2 + 1.5
    cap_pitch = CL_SIZE + 1.0
    last_cap = cap_y + (CL_UNITS - 1) * cap_pitch
    via_y = last_cap + CL_SIZE + 0.8
    vdd_bar = (0, top_heads[0][1], cap_b + CL_SIZE + 0.14, max(tap_y + 0.41, via_y + 1.0))
    sheet.box("met1", *vdd_bar)
    for cap_x, net in ((cap_a, "if_p"), (cap_b, "if_n")):
        for k in range(CL_UNITS):
            mim(sheet, cap_x, cap_y + k * cap_pitch, CL_SIZE)
        # Join the top plates across their whole width: Magic's wide-metal rule (met4.5a)
        # flags a 2 um link between them.
        sheet.box("met4", cap_x, cap_y, cap_x + CL_SIZE, last_cap + CL_SIZE)
        sheet.box("met3", cap_x - 0.14, cap_y - 0.14, cap_x + CL_SIZE + 0.14, vdd_bar[3])
        sheet.via2(cap_x - 0.14, via_y, cap_x + CL_SIZE + 0.14, vdd_bar[3])
        sheet.via1(cap_x - 0.14, via_y, cap_x + CL_SIZE + 0.14, vdd_bar[3])
        bar_y = if_bar[net]
        middle = cap_x + CL_SIZE / 2
        sheet.box("met4", middle - 1.0, bar_y - 0.3, middle + 1.0, cap_y)
        sheet.via3(middle - 1.0, bar_y - 0.3, middle + 1.0, bar_y + 0.3)
        sheet.via2(middle - 1.0, bar_y - BUS / 2, middle + 1.0, bar_y + BUS / 2)

    width = cap_b + CL_SIZE + 0.14
    for net, bar_y in if_bar.items():
        bus(sheet, cap_a + CL_SIZE / 2 - 1.0, cap_b + CL_SIZE / 2 + 1.0, bar_y)
    sheet.info = {"width": width, "height": max(tap_y + 1.0, vdd_bar[3]), "if_bar": if_bar,
                  "vdd_bar": vdd_bar, "bottom": -0.8}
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

    # pair and R_S at the bottom, bleed pair under the drain straps, quad above, load on top,
    # R_B in columns beside the quad and the load
    margin = 2.0
    gm_x, gm_y = margin, margin
    row_center = gm_x + sum(gm.info["row"]) / 2
    quad_x = row_center - quad.info["width"] / 2
    straps = {net: quad_x + (x1 + x2) / 2 for net, (x1, x2) in quad.info["drain_ranges"].items()}
    column_x = max(quad.info["width"], load.info["width"]) / 2 + 2.0
    sources = bleed(layout, straps["drain_n"] - straps["drain_p"], column_x)
    bleed_x = (straps["drain_p"] + straps["drain_n"]) / 2
    bleed_y = gm_y + gm.info["height"] + 0.6
    quad_y = bleed_y + sources.info["height"] + 0.6
    load_x = row_center - load.info["width"] / 2
    load_y = quad_y + quad.info["height"] + 1.4 - load.info["bottom"]
    top.place(gm, gm_x, gm_y)
    top.place(sources, bleed_x, bleed_y)
    top.place(quad, quad_x, quad_y)
    top.place(load, load_x, load_y)

    # drain_p and drain_n, one met3 strap each, mirrored about the row centre, over its bleed device
    for net, strap in straps.items():
        low = gm_y + gm.info["drain_bus"][net]
        middle = bleed_y + sources.info["drain_y"]
        high = quad_y + quad.info["drain_y"]
        top.box("met3", strap - 0.4, low - BUS / 2, strap + 0.4, high + BUS / 2)
        for bus_y in (low, middle, high):
            top.via2(strap - 0.4, bus_y - BUS / 2, strap + 0.4, bus_y + BUS / 2)
        # named in the top cell so that benches still find them when LVS fails
        top.label("met3", net, strap, (low + middle) / 2)

    # IF straps from the quad to the load
    quad_bus_x = quad.info["bus_x"]
    for net, offset in (("if_p", -1.0), ("if_n", 1.0)):
        strap = row_center + offset * (quad_bus_x[1] - quad_bus_x[0]) / 4
        low = quad_y + quad.info["if_bus"][net]
        high = load_y + load.info["if_bar"][net]
        top.box("met3", strap - 0.4, low - BUS / 2, strap + 0.4, high + BUS / 2)
        top.via2(strap - 0.4, low - BUS / 2, strap + 0.4, low + BUS / 2)
        top.via2(strap - 0.4, high - BUS / 2, strap + 0.4, high + BUS / 2)

    # vdd from the load's bar out to the R_B columns
    load_bar = load.info["vdd_bar"]
    bar_y1 = load_y + load_bar[1]
    bar_y2 = load_y + load_bar[3]
    column_bars = {}
    for sign, (cx1, cy1, cx2, cy2) in sources.info["vdd_bars"].items():
        column_bars[sign] = (bleed_x + cx1, bleed_y + cy1, bleed_x + cx2, bleed_y + cy2)
        y1, y2 = max(bar_y1, bleed_y + cy1), min(bar_y2, bleed_y + cy2)
        assert y2 - y1 > 1.0, "the R_B columns' vdd bars miss the load's"
        inner = column_bars[sign][2] if sign < 0 else column_bars[sign][0]
        edge = load_x + (load_bar[0] if sign < 0 else load_bar[2])
        top.box("met1", min(inner, edge) - 0.5, y1, max(inner, edge) + 0.5, y2)

    # ring on vss, joined to both ends of the R_S vss bar and of the p-tap above R_S
    x2 = max(gm_x + gm.info["width"], bleed_x + sources.info["half_width"]) + margin
    y2 = max(load_y + load.info["height"], bleed_y + sources.info["top"]) + margin
    tap_ring(top, 0, 0, x2, y2)
    for bx1, by1, bx2, by2 in gm.info["vss"]:
        top.box("met1", 0, gm_y + by1, gm_x + bx1 + 0.5, gm_y + by2)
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
    gate_x1 = bleed_x + sources.info["gate_span"][0]
    gate_y = bleed_y + sources.info["gate_y"]
    top.pin("met2", "bleed_gate", gate_x1, gate_y - BUS / 2, gate_x1 + 0.8, gate_y + BUS / 2)
    vx1, vy1, _, vy2 = column_bars[-1]
    top.pin("met1", "vdd", vx1, vy1, vx1 + 1.0, vy2)
    top.pin("met1", "vss", 0, 0, 2.0, 0.5)
    return top, (gm, sources, quad, load)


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
