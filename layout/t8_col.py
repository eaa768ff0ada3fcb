#!/opt/eda/bin/python3
# t8_colwr, t8_colrd and t8_colslice layout

import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "met1_label": (68, 5), "met2_label": (69, 5),
}

# column pitch, in nm
WIDTH = 5950

# vertical metal-2 lines of the tile
RBL_X = 720
VSS_LEFT_X = 1430
WBL_X = 2140
VDD_LEFT_X = 3080
VDD_RIGHT_X = 4520
WBLB_X = 5460
VSS_RIGHT_X = WIDTH
LINE = 260

# lines that start in the slice
# Q and WDATA take the write bitlines' tracks below t8_colwr. Each cell straps its own PCH_N,
# because the macro precharges the read and the write columns apart, and the sense amplifier's
# own nets use the other free tracks. SAEL takes SN's
# track below the first latch row, where SN does not reach.
Q_X = WBL_X
WDATA_X = WBLB_X
SN_X = 4100
SAEB_X = 3500
SAEL_X = SN_X
SL_X = 2610

CUT = 170
HALF = CUT // 2
VIA = 150
PAD = 320
TRACK = 290

# rows: rail centre to diffusion, nMOS and pMOS diffusion to the nearest gate contact level,
# between levels
RAIL_TO_DIFF = 415
N_TO_CONTACT = 290
P_TO_CONTACT = 320
LEVEL = 460

# A ground tap on the cell's top or bottom edge stops this far short of it: psdm, which ends on
# the edge, encloses the tap by 0.125 um (psd.5a), and the taps of two cells that abut there stay
# the 0.27 um tap spacing apart (difftap.3).
EDGE_TAP = 135


class Drawing:
    """Shapes in a row's own frame: y runs from its ground rail towards its supply rail, and
    the row is placed with that rail at y0, turned upside down when flipped."""

    def __init__(self, layout, cell, y0=0, flip=False):
        self.layout = layout
        self.cell = cell
        self.y0 = y0
        self.sign = -1 if flip else 1

    def y(self, value):
        return self.y0 + self.sign * value

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        y1, y2 = self.y(y1), self.y(y2)
        self.cell.shapes(index).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size_x, size_y=None):
        size_y = size_x if size_y is None else size_y
        self.box(layer, x - size_x // 2, y - size_y // 2, x + size_x // 2, y + size_y // 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[layer + "_label"])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(db.Point(x, self.y(y)))))

    def poly_contact(self, x, y):
        self.box("poly", x - 135, y - 165, x + 135, y + 165)
        self.square("licon", x, y, CUT)
        self.box("li", x - HALF, y - 165, x + HALF, y + 165)

    def mcon(self, x, y, pad=True):
        self.square("mcon", x, y, CUT)
        if pad:
            self.square("met1", x, y, TRACK)

    def via(self, x, y, line=LINE):
        self.square("via", x, y, VIA)
        self.square("met1", x, y, PAD)
        self.box("met2", x - line // 2, y - PAD // 2, x + line // 2, y + PAD // 2)

    def up_to_met2(self, x, y, line=LINE):
        self.mcon(x, y, pad=False)
        self.via(x, y, line)

    def line(self, x, y1, y2, width=LINE):
        self.box("met2", x - width // 2, y1, x + width // 2, y2)

    def li(self, x, y1, y2):
        self.box("li", x - HALF, y1, x + HALF, y2)

    def track(self, y, x1, x2):
        self.box("met1", x1 - TRACK // 2, y - TRACK // 2, x2 + TRACK // 2, y + TRACK // 2)


def place(x, items):
    """Pack a strip from its left edge x: "c" is a contacted column, (length, width) a gate.

    A column takes the height of its taller neighbour and keeps 0.115 um from a shorter gate,
    so that its diffusion can step 0.075 um clear of that gate's poly."""
    heights = []
    for index, item in enumerate(items):
        if item == "c":
            beside = [items[i][1] for i in (index - 1, index + 1)
                      if 0 <= i < len(items) and isinstance(items[i], tuple)]
            heights.append(max(beside))
    columns, gates = [], []
    position = x
    previous = None
    for item in items:
        if item == "c":
            height = heights[len(columns)]
            if previous is None:
                position += 60
            else:
                position += 55 if previous[1] >= height else 115
            columns.append((position + HALF, height))
            position += CUT
            previous = ("c", height)
        else:
            length, width = item
            if previous is not None and previous[0] == "c":
                position += 55 if width >= previous[1] else 115
            elif previous is None:
                position += 250
            gates.append((position + length // 2, length, width))
            position += length
            previous = ("g", width)
    return columns, gates


class Strip:
    """Column centres and heights, and gates as (centre, length, width)."""

    def __init__(self, columns, gates):
        self.columns = columns
        self.gates = gates

    def x(self, index):
        return self.columns[index][0]

    def gate(self, index):
        centre, length, _ = self.gates[index]
        return centre - length // 2, centre + length // 2


def strip(d, columns, gates, anchor, sign):
    """Draw alternating columns and gates, grown from the rail-side edge anchor by sign.

    Every device keeps its own width. Returns the Strip and each column's local interconnect
    extent."""
    extents = []
    for index, (x, height) in enumerate(columns):
        left = x - HALF - 60 if index == 0 else gates[index - 1][0] + gates[index - 1][1] // 2
        if index > 0 and gates[index - 1][2] < height:
            left += 75
        right = x + HALF + 60 if index == len(columns) - 1 else gates[index][0] - gates[index][1] // 2
        if index < len(gates) and gates[index][2] < height:
            right -= 75
        d.box("diff", left, anchor, right, anchor + sign * height)

        # contacts, one every 0.34 um, with their local interconnect inside the diffusion
        count = 1 + (height - CUT - 160) // 340
        middle = anchor + sign * height // 2
        centres = [middle + (index2 - (count - 1) / 2) * 340 for index2 in range(count)]
        centres = [int(round(value)) for value in centres]
        for y in centres:
            d.square("licon", x, y, CUT)
        low, high = min(centres) - HALF - 80, max(centres) + HALF + 80
        d.box("li", x - HALF, low, x + HALF, high)
        extents.append((low, high))

    for index, (centre, length, width) in enumerate(gates):
        left, right = centre - length // 2, centre + length // 2
        grow_left = 75 if columns[index][1] > width else 0
        grow_right = 75 if columns[index + 1][1] > width else 0
        d.box("diff", left - grow_left, anchor, right + grow_right, anchor + sign * width)
        d.box("poly", left, anchor - sign * 130, right, anchor + sign * (width + 130))

        # check the contact spacing
        for (x, height), side in ((columns[index], left), (columns[index + 1], right)):
            need = 55 if width >= height else 115
            if abs(x - side) < HALF + need:
                sys.exit(f"contact at {x} too near the gate at {centre}")
    return Strip(columns, gates), extents


class Row:
    """nMOS by the ground rail, gate contact levels, pMOS by the supply rail."""

    def __init__(self, layout, cell, vss_y, flip, n_width, p_width):
        self.d = Drawing(layout, cell, vss_y, flip)
        self.n_bottom = RAIL_TO_DIFF
        self.n_top = self.n_bottom + n_width
        self.levels = [self.n_top + N_TO_CONTACT + index * LEVEL for index in range(3)]
        self.p_bottom = self.levels[-1] + P_TO_CONTACT
        self.p_top = self.p_bottom + p_width
        self.vdd = self.p_top + RAIL_TO_DIFF

        # add implants, well and poly contact implant
        d = self.d
        d.box("nsdm", 0, 290, WIDTH, self.n_top + 125)
        d.box("psdm", 0, self.p_bottom - 125, WIDTH, self.vdd - 290)
        d.box("nwell", 0, self.levels[1], WIDTH, self.vdd + 325)
        d.box("npc", 0, self.levels[0] - 185, WIDTH, self.levels[-1] + 185)

    def nmos(self, columns, gates):
        return strip(self.d, columns, gates, self.n_bottom, 1)

    def pmos(self, columns, gates):
        return strip(self.d, columns, gates, self.p_top, -1)

    def to_vss(self, x, extent):
        self.d.li(x, 0, extent[1])

    def to_vdd(self, x, extent):
        self.d.li(x, extent[0], self.vdd)


def rail(d, y, implant, low, high, breaks=(), tap=(145, 145)):
    """Draw a tapped metal-1 rail across the cell.

    The tap stops 0.18 um short of the edges, where the well of a lone cell must enclose it.
    Breaks are x ranges left free of local interconnect for a net that crosses the rail."""
    d.box("tap", 180, y - tap[0], WIDTH - 180, y + tap[1])
    d.box(implant, 0, low, WIDTH, high)
    d.box("met1", 0, y - 240, WIDTH, y + 240)
    edges = [0] + [value for gap in breaks for value in gap] + [WIDTH]
    for left, right in zip(edges[::2], edges[1::2]):
        if right > left:
            d.box("li", left, y - HALF, right, y + HALF)
    for x in range(400, WIDTH - 300, 340):
        if all(x + HALF + 80 <= left or x - HALF - 80 >= right for left, right in breaks):
            d.square("licon", x, y, CUT)
            if (x - 400) % 680 == 0:
                d.square("mcon", x, y, CUT)


def supply_lines(d, height, vss_rails, vdd_rails):
    # tie the supply lines to each rail
    for x, rails in ((VSS_LEFT_X, vss_rails), (VSS_RIGHT_X, vss_rails),
                     (VDD_LEFT_X, vdd_rails), (VDD_RIGHT_X, vdd_rails)):
        d.line(x, 0, height)
        for y in rails:
            d.via(x, y)


def draw_colwr(layout):
    cell = layout.create_cell("t8_colwr")
    d = Drawing(layout, cell)

    # stack ground rail, nMOS, three contact levels, pMOS and supply rail
    vss_y = 240
    n_bottom = vss_y + RAIL_TO_DIFF
    n_top = n_bottom + 1000
    level_n = n_top + N_TO_CONTACT
    level_m = level_n + LEVEL
    level_p = level_m + LEVEL
    p_bottom = level_p + P_TO_CONTACT
    p_top = p_bottom + 840
    vdd_y = p_top + RAIL_TO_DIFF
    height = vdd_y + 145 + 125 + 80

    # draw rails, well and implants
    # The ground tap stops EDGE_TAP short of the bottom edge, where t8_colrd's top tap meets it.
    rail(d, vss_y, "psdm", 0, vss_y + 290, tap=(vss_y - EDGE_TAP, 145))
    rail(d, vdd_y, "nsdm", vdd_y - 290, vdd_y + 270)
    d.box("nsdm", 0, vss_y + 290, WIDTH, n_top + 125)
    d.box("psdm", 0, p_bottom - 125, WIDTH, vdd_y - 290)
    d.box("nwell", 0, level_m, WIDTH, height)
    d.box("npc", 0, level_n - 185, WIDTH, level_p + 185)

    # place the bitline pull-downs
    # Each side is its stack folded into two fingers round a shared ground column, with the
    # enables on the bitline's contacts, so an idle bitline sees only their drains. The two
    # stack nodes are contacted and joined on metal 1, so that the fingers stay one stack.
    def stack(x):
        items = ["c", (150, 1000), "c", (150, 1000), "c", (150, 1000), "c", (150, 1000), "c"]
        drawn, _ = strip(d, *place(x, items), n_bottom, 1)
        columns = [drawn.x(index) for index in range(5)]
        gates = [drawn.gate(index) for index in range(4)]
        return columns, gates

    (wbl_outer, low_left_1, vss_left, low_left_2, wbl_inner), left_gates = stack(180)
    (wblb_inner, low_right_1, vss_right, low_right_2, wblb_outer), right_gates = stack(3760)
    mle_1, mld_1, mld_2, mle_2 = left_gates
    mre_1, mrd_1, mrd_2, mre_2 = right_gates
    stack_y = n_bottom + 745
    for first, second in ((low_left_1, low_left_2), (low_right_1, low_right_2)):
        d.mcon(first, stack_y)
        d.mcon(second, stack_y)
        d.track(stack_y, first, second)

    # place the precharge devices
    # Their bitline columns sit under the bitlines' lines.
    mpl_strip, mpl_li = strip(d, *place(1565, ["c", (150, 840), "c"]), p_top, -1)
    mpr_strip, mpr_li = strip(d, *place(WBLB_X + 145 - 720, ["c", (150, 840), "c"]), p_top, -1)
    vdd_left, vdd_right = mpl_strip.x(0), mpr_strip.x(0)
    mpl, mpr = mpl_strip.gate(0), mpr_strip.gate(0)

    # place the data inverter between the two sides
    # WDATA then reaches the right side's data gates on one poly bar, and WDATAB the left
    # side's on local interconnect. The nMOS gate keeps the pMOS gate's contact spacing, so
    # that both share one straight poly line.
    inverter_x = 2975
    _, inverter_n_li = strip(d, [(inverter_x - 265, 420), (inverter_x + 265, 420)],
                             [(inverter_x, 150, 420)], n_bottom, 1)
    _, inverter_p_li = strip(d, [(inverter_x - 265, 840), (inverter_x + 265, 840)],
                             [(inverter_x, 250, 840)], p_top, -1)
    wdatab_x, vdd_inv = inverter_x - 265, inverter_x + 265
    d.box("poly", inverter_x - 75, n_bottom, inverter_x + 75, level_m)
    d.box("poly", inverter_x - 125, level_m - 75, inverter_x + 125, p_bottom)

    # tie the sources to the rails
    for x in (vss_left, vss_right):
        d.li(x, vss_y, n_bottom + 500)
    d.li(vdd_inv, vss_y, inverter_n_li[1][1])
    for x, extent in ((vdd_left, mpl_li[0]), (vdd_right, mpr_li[0]), (vdd_inv, inverter_p_li[1])):
        d.li(x, extent[0], vdd_y)

    # route WDATAB to the left data gates
    for gate in (mld_1, mld_2):
        d.box("poly", gate[0], n_top, gate[1], level_m)
    d.box("poly", mld_1[0], level_m - 75, mld_2[1], level_m + 75)
    wdatab_pad = (mld_1[0] + mld_1[1]) // 2
    d.poly_contact(wdatab_pad, level_m)
    d.box("li", wdatab_pad, level_m - HALF, wdatab_x + HALF, level_m + HALF)
    d.li(wdatab_x, inverter_n_li[0][0], inverter_p_li[0][1])

    # route WDATA from the bottom edge
    # WDATA enters on WBLB's track and steps aside below WBLB's own line.
    for gate in (mrd_1, mrd_2):
        d.box("poly", gate[0], n_top, gate[1], level_m)
    d.box("poly", inverter_x, level_m - 75, mrd_2[1], level_m + 75)
    d.poly_contact(3600, level_m)
    d.mcon(3600, level_m)
    d.box("met1", 3600, level_m - 160, 4950, level_m + 160)
    d.via(4950, level_m)
    d.line(4950, 200, level_m)
    d.box("met2", 4950, 200, WDATA_X, 460)
    d.line(WDATA_X, 0, 460)

    # strap WREN across the enables
    # Each contact moves away from the data gate beside it.
    for gate, x in ((mle_1, mle_1[1] - 135), (mle_2, mle_2[0] + 135), (mre_1, mre_1[1] - 135),
                    (mre_2, mre_2[0] + 135)):
        d.box("poly", gate[0], n_top, gate[1], level_n)
        d.poly_contact(x, level_n)
        d.mcon(x, level_n, pad=False)
    d.track(level_n, TRACK // 2, WIDTH - TRACK // 2)

    # strap PCH_N, the write columns' precharge, kept apart from t8_colrd's
    for gate in (mpl, mpr):
        d.box("poly", gate[0], level_p, gate[1], p_bottom)
        d.poly_contact((gate[0] + gate[1]) // 2, level_p)
        d.mcon((gate[0] + gate[1]) // 2, level_p, pad=False)
    d.track(level_p, TRACK // 2, WIDTH - TRACK // 2)

    # drop the bitlines to their devices
    bitline_y = n_bottom + 285
    for line_x, outer, inner in ((WBL_X, wbl_outer, wbl_inner), (WBLB_X, wblb_outer, wblb_inner)):
        for x in (outer, inner):
            d.mcon(x, bitline_y)
        d.track(bitline_y, min(outer, inner, line_x), max(outer, inner, line_x))
        d.via(line_x, bitline_y)
        d.up_to_met2(line_x, p_bottom + 420)
        d.line(line_x, bitline_y, height)

    # pass RBL and the supplies through
    d.line(RBL_X, 0, height)
    supply_lines(d, height, [vss_y], [vdd_y])

    # label the ports
    ports = {"WBL": ("met2", WBL_X, height - 200), "WBLB": ("met2", WBLB_X, height - 200),
             "WDATA": ("met2", WDATA_X, 100), "WREN": ("met1", WIDTH // 2, level_n),
             "PCH_N": ("met1", WIDTH // 2, level_p), "VDD": ("met1", WIDTH // 2, vdd_y),
             "VSS": ("met1", WIDTH // 2, vss_y)}
    for name, (layer, x, y) in ports.items():
        d.label(layer, name, x, y)
    return cell, height, ports


def draw_colrd(layout):
    cell = layout.create_cell("t8_colrd")

    # stack four rows, A under t8_colwr down to D on the bottom edge
    # Neighbouring rows share a rail: A and B the supply, B and C the ground, C and D the supply.
    # Each row is sized by its widest nMOS and pMOS.
    sizes = {"A": (420, 1200), "B": (420, 1200), "C": (840, 840), "D": (420, 630)}
    pitch = {}
    for name, (n_width, p_width) in sizes.items():
        gap = N_TO_CONTACT + P_TO_CONTACT + 2 * LEVEL
        pitch[name] = 2 * RAIL_TO_DIFF + n_width + p_width + gap
    vss_d = 240
    vdd_cd = vss_d + pitch["D"]
    vss_bc = vdd_cd + pitch["C"]
    vdd_ab = vss_bc + pitch["B"]
    vss_a = vdd_ab + pitch["A"]
    height = vss_a + 240

    row_a = Row(layout, cell, vss_a, True, *sizes["A"])
    row_b = Row(layout, cell, vss_bc, False, *sizes["B"])
    row_c = Row(layout, cell, vss_bc, True, *sizes["C"])
    row_d = Row(layout, cell, vss_d, False, *sizes["D"])
    d = Drawing(layout, cell)

    # draw the rails
    # The top and bottom ground taps stop EDGE_TAP short of the edges. MAB crosses the
    # lower supply rail in local interconnect, between the two latch rows.
    mab_x = 1345
    rail(d, vss_a, "psdm", vss_a - 290, height, tap=(145, height - vss_a - EDGE_TAP))
    rail(d, vdd_ab, "nsdm", vdd_ab - 290, vdd_ab + 290)
    rail(d, vss_bc, "psdm", vss_bc - 290, vss_bc + 290)
    rail(d, vdd_cd, "nsdm", vdd_cd - 290, vdd_cd + 290, breaks=[(mab_x - 255, mab_x + 255)])
    rail(d, vss_d, "psdm", 0, vss_d + 290, tap=(vss_d - EDGE_TAP, 145))

    draw_front(row_a)
    draw_keeper(row_b)
    draw_master(row_c, mab_x)
    strap_y = draw_slave(row_d, mab_x)

    # join MAB through the supply rail
    d.li(mab_x, row_d.d.y(row_d.p_top - 530), row_c.d.y(row_c.p_top - 530))

    # run the lines through the cell and between the rows
    # SH shares SL's track in row A, where SL does not reach.
    a, b, c = row_a, row_b, row_c
    d.line(RBL_X, b.d.y(b.levels[1]) - PAD // 2, height)
    d.line(SN_X, c.d.y(c.levels[1]) - PAD // 2, a.d.y(a.sn_y) + PAD // 2)
    d.line(SL_X, a.d.y(a.sh_y) - PAD // 2, a.d.y(625) + PAD // 2)
    d.line(SL_X, row_d.d.y(row_d.levels[1]) - PAD // 2, b.d.y(b.levels[2]) + PAD // 2)
    d.line(Q_X, 0, b.d.y(b.q_y) + PAD // 2)
    d.line(SAEB_X, row_d.d.y(row_d.levels[0]) - PAD // 2, c.d.y(c.levels[0]) + PAD // 2)
    d.line(SAEL_X, row_d.d.y(row_d.levels[2]) - PAD // 2, c.d.y(c.levels[2]) + PAD // 2)
    d.line(WDATA_X, 0, height)
    supply_lines(d, height, [vss_d, vss_bc, vss_a], [vdd_cd, vdd_ab])

    # label the ports
    ports = {"RBL": ("met2", RBL_X, height - 200),
             "PCH_N": ("met1", WIDTH // 2, a.d.y(a.levels[2])),
             "SAE": ("met1", WIDTH // 2, row_d.d.y(strap_y)),
             "SEN": ("met1", WIDTH // 2, a.d.y(a.levels[0])), "Q": ("met2", Q_X, 100),
             "VDD": ("met1", WIDTH // 2, vdd_ab), "VSS": ("met1", WIDTH // 2, vss_bc)}
    for name, (layer, x, y) in ports.items():
        d.label(layer, name, x, y)
    return cell, height, ports


def draw_front(row):
    """Row A: RBL precharge, sense inverter with its header, PCH inverter."""
    d = row.d
    level_n, level_m, level_p = row.levels

    # place the precharge next to the RBL line
    # The pMOS strips keep 0.18 um from the edges, where the well of a lone cell ends.
    mpc, mpc_li = row.pmos(*place(180, ["c", (150, 1000), "c"]))

    # place the sense pMOS strip
    # The two input fingers close the strip, with SN outside them, so that the header's four
    # fingers lie together under one PCH bar and RBL's bar runs below it.
    sense, sense_li = row.pmos(*place(1170, ["c", (150, 1200), "c", (250, 1000), "c", (250, 1000),
                                             "c", (250, 1000), "c", (250, 1000), "c", (150, 1200),
                                             "c"]))
    mpq, mpq_li = row.pmos(*place(4830, ["c", (150, 420), "c"]))

    # place the nMOS
    # MIN sits under the first input finger, on one poly line with it, and MSD's drain under
    # the free metal-2 track that takes SH up to the header's drains.
    mi, mi_li = row.nmos(*place(1170, ["c", (300, 420), "c"]))
    msd, msd_li = row.nmos(*place(2465, ["c", (150, 420), "c"]))
    mnq, mnq_li = row.nmos(*place(4655, ["c", (500, 420), "c"]))

    # join the RBL gates and tie them to the bitline
    left, right = sense.gate(0)
    d.box("poly", left, row.n_top, right, row.p_top - 1200)
    left, right = sense.gate(5)
    d.box("poly", left, level_m, right, row.p_top - 1200)
    d.box("poly", 930, level_m - 75, right, level_m + 75)
    d.poly_contact(930, level_m)
    d.mcon(930, level_m)
    d.box("met1", RBL_X - PAD // 2, level_m - PAD // 2, 930 + TRACK // 2, level_m + PAD // 2)
    d.via(RBL_X, level_m)
    row.sn_y = row.p_top - 265
    row.sh_y = row.p_top - 710
    d.mcon(mpc.x(0), row.sn_y)
    d.box("met1", mpc.x(0) - TRACK // 2, row.sn_y - PAD // 2, RBL_X, row.sn_y + PAD // 2)
    d.via(RBL_X, row.sn_y)

    # strap PCH_N
    left, right = mpc.gate(0)
    d.box("poly", left, level_p, right, row.p_top - 1000)
    d.poly_contact(475, level_p)
    d.mcon(475, level_p, pad=False)
    d.track(level_p, TRACK // 2, WIDTH - TRACK // 2)

    # strap SEN
    left, right = mnq.gate(0)
    d.box("poly", left, row.n_top, right, level_n)
    left, right = mpq.gate(0)
    d.box("poly", left, level_n, right, row.p_top - 420)
    d.poly_contact(5190, level_n)
    d.mcon(5190, level_n, pad=False)
    d.track(level_n, TRACK // 2, WIDTH - TRACK // 2)

    # join PCH on the middle level
    d.box("poly", sense.gate(1)[0], level_p - 75, sense.gate(4)[1], level_p + 75)
    for index in range(1, 5):
        left, right = sense.gate(index)
        d.box("poly", left, level_p, right, row.p_top - 1000)
    d.poly_contact(3660, level_p)
    d.box("li", 3575, level_m - HALF, 3745, level_p)
    left, right = msd.gate(0)
    d.box("poly", left, row.n_top, right, level_n)
    d.poly_contact(2825, level_n)
    d.box("li", 2740, level_n, 2910, level_m)
    d.box("li", 2740, level_m - HALF, mnq.x(1) + HALF, level_m + HALF)
    d.li(mpq.x(0), level_m - HALF, mpq_li[0][1])
    d.li(mnq.x(1), mnq_li[1][0], level_m + HALF)

    # route SN across the pMOS on metal 1
    d.li(mi.x(0), mi_li[0][0], sense_li[0][1])
    for x in (sense.x(0), sense.x(6)):
        d.mcon(x, row.sn_y)
    d.track(row.sn_y, sense.x(0), sense.x(6))
    d.via(SN_X, row.sn_y)

    # route SH
    for index in (1, 3, 5):
        d.mcon(sense.x(index), row.sh_y)
    d.track(row.sh_y, sense.x(1), sense.x(5))
    d.via(SL_X, row.sh_y)
    d.up_to_met2(msd.x(0), 625)

    # tie the sources to the rails
    for devices, extents, index in ((mpc, mpc_li, 1), (sense, sense_li, 2), (sense, sense_li, 4),
                                   (mpq, mpq_li, 1)):
        row.to_vdd(devices.x(index), extents[index])
    for devices, extents, index in ((mi, mi_li, 1), (msd, msd_li, 1), (mnq, mnq_li, 0)):
        row.to_vss(devices.x(index), extents[index])


def draw_keeper(row):
    """Row B: bitline keeper, output driver."""
    d = row.d
    level_n, level_m, level_p = row.levels

    # place the keeper and output driver
    # The keeper's 2 um gate takes the row's left part and shares its supply column with the
    # keeper inverter's pMOS, so KB runs only across that inverter to the long gate's contact.
    keeper, keeper_li = row.pmos(*place(180, ["c", (2000, 420), "c", (250, 420), "c"]))
    driver, driver_li = row.pmos(*place(3980, ["c", (200, 1200), "c", (200, 1200), "c",
                                               (200, 1200), "c"]))
    mkn, mkn_li = row.nmos(*place(2465, ["c", (150, 420), "c"]))
    mon, mon_li = row.nmos(*place(4560, ["c", (150, 420), "c", (150, 420), "c"]))

    # tie RBL to the keeper
    left, right = keeper.gate(1)
    d.box("poly", left, level_m, right, row.p_top - 420)
    left, right = mkn.gate(0)
    d.box("poly", left, row.n_bottom + 420, right, level_m)
    d.poly_contact(2960, level_m)
    d.mcon(2960, level_m)
    d.box("met1", RBL_X - PAD // 2, level_m - TRACK // 2, 2960 + TRACK // 2, level_m + TRACK // 2)
    d.via(RBL_X, level_m)
    row.q_y = row.p_top - 685
    d.mcon(keeper.x(0), row.p_top - 210)
    d.box("met1", keeper.x(0) - TRACK // 2, row.p_top - 210 - PAD // 2, RBL_X,
          row.p_top - 210 + PAD // 2)
    d.via(RBL_X, row.p_top - 210)

    # route KB
    d.box("poly", 2165, level_p - 165, 2435, row.p_top - 420 - 60)
    d.poly_contact(2300, level_p)
    d.li(mkn.x(0), mkn_li[0][0], level_p + HALF)
    d.li(keeper.x(2), level_p - HALF, keeper_li[2][1])
    d.box("li", 2215, level_p - HALF, keeper.x(2) + HALF, level_p + HALF)
    d.box("li", 2215, level_p - 165, mkn.x(0) + HALF, level_p + HALF)

    # join the output gates
    # MON's two fingers sit under the last two pMOS fingers, so one poly bar takes SL to all
    # five gates; the contact block spans both nMOS gates.
    d.box("poly", driver.gate(0)[0], level_p - 75, driver.gate(2)[1], level_p + 75)
    for index in (0, 1, 2):
        left, right = driver.gate(index)
        d.box("poly", left, level_p, right, row.p_top - 1200)
    for index in (0, 1):
        left, right = mon.gate(index)
        d.box("poly", left, row.n_top, right, level_p)
    sl_x = mon.x(1)
    d.box("poly", mon.gate(0)[0], level_p - 165, mon.gate(1)[1], level_p + 165)
    d.poly_contact(sl_x, level_p)
    d.mcon(sl_x, level_p)
    d.box("met1", SL_X - PAD // 2, level_p - TRACK // 2, sl_x + TRACK // 2, level_p + TRACK // 2)
    d.via(SL_X, level_p)

    # route Q to its line
    d.box("li", driver.x(1) - HALF, mon_li[0][0], mon.x(0) + HALF, driver_li[1][0] + 200)
    d.box("li", mon.x(2) - HALF, mon_li[2][0], driver.x(3) + HALF, driver_li[3][0] + 200)
    for index in (1, 3):
        d.mcon(driver.x(index), row.q_y)
    d.box("met1", Q_X - PAD // 2, row.q_y - TRACK // 2, driver.x(3) + TRACK // 2,
          row.q_y + TRACK // 2)
    d.via(Q_X, row.q_y)

    # tie the sources to the rails
    for devices, extents, index in ((keeper, keeper_li, 1), (driver, driver_li, 0),
                                   (driver, driver_li, 2)):
        row.to_vdd(devices.x(index), extents[index])
    for devices, extents, index in ((mkn, mkn_li, 1), (mon, mon_li, 1)):
        row.to_vss(devices.x(index), extents[index])


def paired(row, x_columns, gates, n_heights, p_heights):
    """Draw nMOS and pMOS strips on shared column centres.

    Gates are (centre, nMOS length, nMOS width, pMOS length, pMOS width)."""
    n = row.nmos([(x, h) for x, h in zip(x_columns, n_heights)],
                 [(g[0], g[1], g[2]) for g in gates])
    p = row.pmos([(x, h) for x, h in zip(x_columns, p_heights)],
                 [(g[0], g[3], g[4]) for g in gates])
    return n, p


def split_gate(row, centre, n_length, p_length, offset):
    """Contact a transmission gate's two gates on the outer levels.

    With an offset the contacts move apart, and local interconnect takes each gate to the
    line on the other side's level, so that SAE and SAEB cross."""
    d = row.d
    low, high = row.levels[0], row.levels[-1]
    d.box("poly", centre - n_length // 2, row.n_bottom, centre + n_length // 2, low)
    d.box("poly", centre - p_length // 2, high, centre + p_length // 2, row.p_top)
    d.poly_contact(centre - offset, low)
    d.poly_contact(centre + offset, high)
    if offset:
        d.box("li", centre - offset - HALF, low, centre - offset + HALF, high + HALF)
        d.box("li", centre + offset - HALF, low - HALF, centre + offset + HALF, high)
        d.mcon(centre - offset, high, pad=False)
        d.mcon(centre + offset, low, pad=False)
    else:
        d.mcon(centre, low, pad=False)
        d.mcon(centre, high, pad=False)


def shared_gate(row, centre, n_length, p_length, level, pad=None, contact=True):
    d = row.d
    d.box("poly", centre - n_length // 2, row.n_bottom, centre + n_length // 2, level)
    d.box("poly", centre - p_length // 2, level, centre + p_length // 2, row.p_top)
    if contact:
        d.poly_contact(centre if pad is None else pad, level)


def draw_master(row, mab_x):
    """Row C: MI inverter and the first latch, open while SAE is low."""
    d = row.d
    level_1, level_2, level_3 = row.levels

    # place the columns: supply, MAB, supply, MF, MA, MI, supply, SAEL
    # The drains cross the contact levels in local interconnect, so every gate contact keeps
    # 0.34 um from them, and MH's split gates 0.51 um for their crossed contacts. MB is folded
    # round MAB's column, which lines up with row D's, and the SN inverter ends the row next
    # to SN's line. The local SAE buffer shares the last supply column, and its drain stands
    # off from its gate so that the gate contact keeps clear of the drain crossing the levels.
    columns = [mab_x + offset for offset in (-605, 0, 615, 1280, 2300, 2980, 3490, 4120)]
    mb_1, mb_2, mc, mh, mg, mx, mls = (mab_x + offset
                                       for offset in (-340, 340, 940, 1790, 2640, 3275, 3765))
    gates = [(mb_1, 150, 420, 250, 630), (mb_2, 150, 420, 250, 630), (mc, 150, 840, 250, 420),
             (mh, 150, 840, 250, 840), (mg, 150, 840, 150, 840), (mx, 150, 840, 150, 840),
             (mls, 150, 420, 200, 840)]
    (_, n_li), (_, p_li) = paired(row, columns, gates, [420, 420, 840, 840, 840, 840, 840, 420],
                                  [630, 630, 630, 840, 840, 840, 840, 840])

    # connect SN
    shared_gate(row, mx, 150, 150, level_2, pad=mx + 45)
    d.mcon(mx + 45, level_2, pad=False)
    d.track(level_2, SN_X, mx + 45)
    d.via(SN_X, level_2)

    # connect SAEB on the lowest level and SAEL on the highest
    split_gate(row, mg, 150, 150, 0)
    split_gate(row, mh, 150, 250, 170)
    shared_gate(row, mls, 150, 200, level_1)
    d.mcon(mls, level_1, pad=False)
    d.track(level_1, mh + 170, mls)
    d.via(SAEB_X, level_1)
    d.mcon(columns[7], level_3, pad=False)
    d.track(level_3, mh - 170, columns[7])
    d.via(SAEL_X, level_3)

    # feed back MAB on local interconnect and MA on metal 1
    shared_gate(row, mc, 150, 250, level_1)
    d.box("li", mab_x - HALF, level_1 - HALF, mc + HALF, level_1 + HALF)
    shared_gate(row, mb_1, 150, 250, level_2, contact=False)
    shared_gate(row, mb_2, 150, 250, level_2)
    d.box("poly", mb_1, level_2 - 75, mb_2, level_2 + 75)
    d.mcon(mb_2, level_2, pad=False)
    d.mcon(columns[4], level_2, pad=False)
    d.track(level_2, mb_2, columns[4])

    # join the drains
    for index in (1, 3, 4, 5, 7):
        d.li(columns[index], n_li[index][0], p_li[index][1])

    # tie the sources to the rails
    for index in (0, 2, 6):
        row.to_vdd(columns[index], p_li[index])
        row.to_vss(columns[index], n_li[index])


def draw_slave(row, mab_x):
    """Row D: the second latch, open while SAE is high, and the SAE inverter.

    Returns the height of the SAE strap, which runs over the nMOS between the ground rail and
    the lowest contact level."""
    d = row.d
    level_1, level_2, level_3 = row.levels

    # place the columns: SL, MAB, SL, SF, supply, SLB
    # MS is folded into two fingers round MAB's column, so that every device of the row is
    # 0.63 um or narrower; its split gates are spaced as MH's.
    columns = [mab_x + offset for offset in (-1020, 0, 1020, 1700, 2305, 2910)]
    ms_1, ms_2, ml, mf, mt = (mab_x + offset for offset in (-510, 510, 1360, 2040, 2570))
    gates = [(ms_1, 150, 420, 250, 630), (ms_2, 150, 420, 250, 630), (ml, 150, 420, 150, 420),
             (mf, 150, 420, 250, 420), (mt, 150, 420, 250, 420)]
    (_, n_li), (_, p_li) = paired(row, columns, gates, [420] * 6,
                                  [630, 630, 630, 420, 420, 420])

    # route SL to MT and up to the output driver
    shared_gate(row, mt, 150, 250, level_2)
    for x in (mt, columns[0], columns[2]):
        d.mcon(x, level_2, pad=False)
    d.track(level_2, columns[0], mt)
    d.via(SL_X, level_2)

    # route SLB to MF under the SAEB line
    shared_gate(row, mf, 150, 250, level_1)
    d.box("li", mf - HALF, level_1 - HALF, columns[5] + HALF, level_1 + HALF)

    # place the SAE inverter at the end of the row
    # Its gate contact moves onto the source column, whose local interconnect runs only from the
    # diffusions out to the rails, so that it keeps clear of the drain crossing the levels.
    inverter_n, inverter_n_li = row.nmos(*place(4670, ["c", (150, 420), "c"]))
    inverter_p, inverter_p_li = row.pmos(*place(4670, ["c", (150, 420), "c"]))
    saeb_x = inverter_n.x(0)
    sae_contact = saeb_x + 420
    left, right = inverter_n.gate(0)
    d.box("poly", left, row.n_top, right, row.p_top - 420)
    d.poly_contact(sae_contact, level_1)
    d.mcon(sae_contact, level_1, pad=False)

    # connect SAEB on the lowest level and SAEL on the highest
    split_gate(row, ml, 150, 150, 0)
    split_gate(row, ms_1, 150, 250, 170)
    split_gate(row, ms_2, 150, 250, 170)
    d.mcon(saeb_x, level_1)
    d.track(level_1, ms_1 + 170, saeb_x)
    d.via(SAEB_X, level_1)
    d.track(level_3, ms_1 - 170, SAEL_X)
    d.via(SAEL_X, level_3)

    # run the SAE strap across the cell and up to the inverter's gate only
    # The drop to the gate contact is narrowed to keep clear of the SAEB track's end.
    strap_y = (240 + level_1 - TRACK // 2) // 2
    d.track(strap_y, TRACK // 2, WIDTH - TRACK // 2)
    d.box("met1", sae_contact - 115, strap_y, sae_contact + 115, level_1 + 145)

    # join the drains
    for index in (0, 1, 2, 3, 5):
        d.li(columns[index], n_li[index][0], p_li[index][1])
    d.li(saeb_x, inverter_n_li[0][0], inverter_p_li[0][1])

    # tie the sources to the rails
    row.to_vdd(columns[4], p_li[4])
    row.to_vss(columns[4], n_li[4])
    row.to_vdd(inverter_p.x(1), inverter_p_li[1])
    row.to_vss(inverter_n.x(1), inverter_n_li[1])
    return strap_y


def draw_colslice(layout, colwr, colwr_height, colwr_ports, colrd, colrd_height, colrd_ports):
    cell = layout.create_cell("t8_colslice")

    # place two columns, the second mirrored about its left edge as in the tile
    for column in range(2):
        flip = column % 2 == 1
        x = (column + 1) * WIDTH if flip else 0
        mirror = db.Trans.M90 if flip else db.Trans.R0
        cell.insert(db.CellInstArray(colrd.cell_index(), db.Trans(mirror, db.Vector(x, 0))))
        cell.insert(db.CellInstArray(colwr.cell_index(),
                                     db.Trans(mirror, db.Vector(x, colrd_height))))

    # label the ports
    d = Drawing(layout, cell)
    top = colrd_height + colwr_height
    for column in range(2):
        def place_x(value):
            return column * WIDTH + (WIDTH - value if column % 2 else value)

        d.label("met2", f"WBL{column}", place_x(WBL_X), top - 200)
        d.label("met2", f"WBLB{column}", place_x(WBLB_X), top - 200)
        d.label("met2", f"RBL{column}", place_x(RBL_X), top - 200)
        d.label("met2", f"WDATA{column}", place_x(WDATA_X), 100)
        d.label("met2", f"Q{column}", place_x(Q_X), 100)
    for name, label in (("WREN", "WREN"), ("PCH_N", "PCH_WN")):
        layer, x, y = colwr_ports[name]
        d.label(layer, label, x, colrd_height + y)
    for name in ("PCH_N", "SEN", "SAE", "VDD", "VSS"):
        layer, x, y = colrd_ports[name]
        d.label(layer, name, x, y)
    return cell


def main(path):
    # The cell is chosen by the file's name, so each GDS holds one top cell.
    name = os.path.splitext(os.path.basename(path))[0]
    layout = db.Layout()
    layout.dbu = 0.001
    colwr, colwr_height, colwr_ports = draw_colwr(layout)
    colrd, colrd_height, colrd_ports = draw_colrd(layout)
    colslice = draw_colslice(layout, colwr, colwr_height, colwr_ports,
                             colrd, colrd_height, colrd_ports)
    cells = {"t8_colwr": colwr, "t8_colrd": colrd, "t8_colslice": colslice}
    if name not in cells:
        sys.exit(f"{path}: no cell named {name} (cells: {', '.join(cells)})")
    sizes = {"t8_colwr": (WIDTH, colwr_height), "t8_colrd": (WIDTH, colrd_height),
             "t8_colslice": (2 * WIDTH, colwr_height + colrd_height)}
    width, height = sizes[name]
    print(f"{name}: {width / 1000:.3f} x {height / 1000:.3f} um")

    # keep only the named cell and what it holds
    top = cells[name]
    keep = {top.cell_index(), *top.each_child_cell()}
    for other in cells.values():
        if other.cell_index() not in keep:
            layout.delete_cell(other.cell_index())
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1])
