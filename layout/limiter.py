# ----------------------------------------------------------------------------
# limiter.py    Layout of the two-stage LO limiter
# ----------------------------------------------------------------------------

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from metal import box, label, layer, pin, via, vwire  # noqa: E402

# ---- device sizes -------------------------------------------------------------

# the schematic's values, in um
CIN_SIDE     = 25.77
CC_SIDE      = 25.77
CBIAS_SIDE   = 36.46
RBIAS_HI     = (0.5, 10.31)
RBIAS_MD     = (0.5, 2.62)
RBIAS_LO     = (0.5, 39.61)
RBASE        = (1.0, 24.4)
RBASE_2      = (0.5, 38.64)
RREF         = (1.0, 3.62)
RTAIL_1      = (10.0, 2.92)
RTAIL_2      = (15.0, 2.92)
RCM_1        = (4.0, 2.56)
RLOAD_1      = (3.0, 2.62)
RCM_2        = (8.0, 1.28)
RLOAD_2      = (4.0, 1.28)
CFC_SIDE     = 25.77
RFC          = (4.0, 3.58)
RSINK        = (1.0, 4.57)

# ---- floorplan ----------------------------------------------------------------

PITCH        = 7.10        # npn13G2 cells, 0.4 um between their pSD rings
STUB_WIDTH   = 0.70
RISER_WIDTH  = 0.60

RAIL_BOTTOM  = 0.20
RAIL_TOP     = 2.20
TAIL_ROW     = 12.20
PAIR_ROW     = 23.40
LOAD_BASE    = 30.53
TOP_RAIL     = (37.60, 39.60)

CAP_X        = 1.60
CIN_N_Y      = 3.20
CIN_P_Y      = 30.87
BASE_P_RISER = 29.00
RES_X        = 31.00
CBIAS_X      = 33.40
CBIAS_Y      = 20.30
CBIAS2_X     = 71.70       # top plates 1.76 um apart (TM1.b)
GND_RISER    = 71.90
STAGE_1_X    = 75.00
FOLLOW_GAP   = 0.40        # the follower row continues the pitch of stage 1
STAGE_GAP    = 5.50        # the coupling capacitors' axis lies over this gap
RIGHT_MARGIN = 4.00
SINK_Y       = 9.60        # follower sinks, clear of the ib bus below them

# interstage band above the top rail
BAND_Y       = 40.60       # lowest edge of its bottom plates
CC_GAP       = 2.00        # between the coupling capacitors' bottom plates
CFC_X        = 125.00      # follower collector decoupling, beside the bias2 capacitor
FEED_Y       = 68.60
FEED_STEP    = 2.50
BIAS2_Y      = 73.00       # TopMetal1 bias2 bus
BIAS2_RISER  = 34.42

# rows in common centroid between dummies: two devices a side in stage 1,
# four followers a side, eight devices a side in stage 2
PAIR_ORDER_1 = "  DABBAD"
FOLLOW_ORDER = "DABBAABBAD"
PAIR_ORDER_2 = "DABBAABBAABBAABBAD"
TAIL_ORDER_1 = " DRTTTTD"
TAIL_ORDER_2 = "     DTTTTTTD"

PDK_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")


# ---- kit devices --------------------------------------------------------------

def npn_cell(layout):
    """The kit's fixed npn13G2 cell, copied in once."""
    cell = layout.cell("npn13G2")
    if cell is not None:
        return cell
    kit = pya.Layout()
    kit.read(PDK_GDS)
    source = kit.cell("npn13G2")
    if source is None:
        raise RuntimeError(f"no npn13G2 cell in {PDK_GDS}")
    cell = layout.create_cell("npn13G2")
    cell.copy_tree(source)
    return cell


def require_kit():
    if pya.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the kit's PCell library SG13_dev is not loaded; "
                           "run KLayout with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")


def pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}; is KLAYOUT_PATH set to the kit?")
    return cell


def um(value):
    return f"{value:.3f}u".replace(".000u", "u")


def place(cell, child, x, y, rotation=0, mirror=False):
    trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
    cell.insert(pya.DCellInstArray(child.cell_index(), trans))


def resistor(cell, size, x, y, horizontal=False):
    """rppd with its body's lower left corner at (x, y).

    Returns the M1 boxes of its two heads, low end first (bottom, or left when
    horizontal).
    """
    width, length = size
    device = pcell(cell.layout(), "rppd", {"w": um(width), "l": um(length)})
    if horizontal:
        place(cell, device, x + length, y, rotation=90)
        low = pya.DBox(x - 0.43, y + 0.02, x - 0.13, y + width - 0.02)
        high = pya.DBox(x + length + 0.13, y + 0.02, x + length + 0.43, y + width - 0.02)
        return low, high
    place(cell, device, x, y)
    low = pya.DBox(x + 0.02, y - 0.43, x + width - 0.02, y - 0.13)
    high = pya.DBox(x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.43)
    return low, high


def capacitor(cell, side, x, y):
    """cap_cmim with its MIM at (x, y); returns the bottom and top plates.

    The PCell's TopMetal1 follows its Vmim grid, so it is read back rather
    than assumed: 0.285 um inside a 25.77 um MIM, 0.04 um outside a 36.46 um one.
    """
    layout = cell.layout()
    device = pcell(layout, "cmim", {"w": um(side), "l": um(side)})
    place(cell, device, x, y)
    bottom = device.dbbox_per_layer(layer(layout, "Metal5")).moved(x, y)
    top = device.dbbox_per_layer(layer(layout, "TopMetal1")).moved(x, y)
    return bottom, top


def substrate_tap(cell, x1, y1, x2, y2):
    """p+ tap strip with its contacts and Metal1."""
    box(cell, "Activ", x1, y1, x2, y2)
    box(cell, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    box(cell, "Metal1", x1, y1, x2, y2)
    size, space, inset = 0.16, 0.25, 0.14
    count_x = int((x2 - x1 - 2 * inset + space) // (size + space))
    count_y = int((y2 - y1 - 2 * inset + space) // (size + space))
    start_x = x1 + (x2 - x1 - count_x * size - (count_x - 1) * space) / 2
    start_y = y1 + (y2 - y1 - count_y * size - (count_y - 1) * space) / 2
    for i in range(count_x):
        for j in range(count_y):
            cx = start_x + i * (size + space)
            cy = start_y + j * (size + space)
            box(cell, "Cont", cx, cy, cx + size, cy + size)


# ---- npn13G2 rows -------------------------------------------------------------

# pins of the kit cell about its origin
EMITTER_M2 = (-0.925, -0.785, 0.925, 0.770)
BASE_M1    = (-0.975, -1.260, 0.975, -1.020)
COLL_M1    = (-0.925, 1.010, 0.925, 1.280)
CELL_LEFT  = -3.35


class Row:
    """A row of npn13G2 cells on a common pitch, emitters on a Metal2 strap."""

    def __init__(self, cell, x0, y, slots):
        self.cell = cell
        self.x0 = x0
        self.y = y
        self.slots = slots
        npn = npn_cell(cell.layout())
        for slot, kind in enumerate(slots):
            if kind != " ":
                place(cell, npn, self.centre(slot), y)

    def centre(self, slot):
        return self.x0 - CELL_LEFT + slot * PITCH

    def span(self):
        """x of the ends of the buses that serve the row's devices."""
        devices = [slot for slot, kind in enumerate(self.slots) if kind in "AB"]
        return self.centre(devices[0]) - STUB_WIDTH, self.centre(devices[-1]) + STUB_WIDTH

    def gap(self, slot):
        """x of the gap to the right of a slot."""
        return self.centre(slot) + PITCH / 2

    def bus(self, level):
        """y span of a bus: 1 to 4 above the row, -1 and -2 below, 0 over its collectors."""
        offsets = {0: (2.00, 2.80), 1: (4.10, 4.90), 2: (5.40, 6.20), 3: (6.70, 7.50),
                   4: (8.00, 8.80), -1: (-4.30, -3.50), -2: (-6.30, -5.50)}
        low, high = offsets[level]
        return self.y + low, self.y + high

    def draw_bus(self, level, x1, x2):
        low, high = self.bus(level)
        box(self.cell, "Metal2", x1, low, x2, high)

    def stub(self, slot, terminal, level):
        """Metal1 from a collector or base to a Metal2 bus, with its via."""
        x = self.centre(slot)
        low, high = self.bus(level)
        half = STUB_WIDTH / 2
        if terminal == "c":
            box(self.cell, "Metal1", x - half, self.y + COLL_M1[1], x + half, high)
        else:
            box(self.cell, "Metal1", x - half, low, x + half, self.y + BASE_M1[3])
        via(self.cell, "Metal1", "Metal2", x - half, low, x + half, high)

    def strap(self, first, last):
        """Emitters of slots first to last joined on Metal2."""
        box(self.cell, "Metal2", self.centre(first) + EMITTER_M2[0], self.y + EMITTER_M2[1],
            self.centre(last) + EMITTER_M2[2], self.y + EMITTER_M2[3])

    def short(self, slot, side):
        """Tie collector to base on Metal1 at one side; returns the bar."""
        x = self.centre(slot)
        sign = 1 if side > 0 else -1
        inner, outer = x + sign * 0.9, x + sign * 2.1
        bar_inner = x + sign * 1.5
        box(self.cell, "Metal1", inner, self.y + BASE_M1[1], outer, self.y + BASE_M1[3])
        box(self.cell, "Metal1", inner, self.y + COLL_M1[1], outer, self.y + COLL_M1[3])
        box(self.cell, "Metal1", bar_inner, self.y + BASE_M1[1], outer, self.y + COLL_M1[3])
        return min(bar_inner, outer), max(bar_inner, outer)

    def dummy(self, slot, side, ground_y):
        """Collector, base and emitter shorted, taken to ground on Metal3."""
        left, right = self.short(slot, side)
        x = self.centre(slot)
        if side > 0:
            box(self.cell, "Metal2", x + EMITTER_M2[2] - 0.1, self.y + EMITTER_M2[1], right, self.y + EMITTER_M2[3])
        else:
            box(self.cell, "Metal2", left, self.y + EMITTER_M2[1], x + EMITTER_M2[0] + 0.1, self.y + EMITTER_M2[3])
        via(self.cell, "Metal1", "Metal3", left, self.y + EMITTER_M2[1], right, self.y + EMITTER_M2[3])
        box(self.cell, "Metal3", left, ground_y[0], right, self.y + EMITTER_M2[3])
        via(self.cell, "Metal2", "Metal3", left, ground_y[0], right, ground_y[1])


# ---- one gain stage -----------------------------------------------------------

def stage(cell, x0, pair_order, tail_slots, tail_size, load_size, cm_size, nets):
    """Pair row over its tail row, loads above; returns the pair row and tail row."""
    pair = Row(cell, x0, PAIR_ROW, pair_order)
    tails = Row(cell, x0, TAIL_ROW, tail_slots)
    rail = (RAIL_BOTTOM, RAIL_TOP)

    # pair: collectors up, bases down, emitters on the strap
    devices = [slot for slot, kind in enumerate(pair_order) if kind in "AB"]
    first, last = devices[0], devices[-1]
    left_edge, right_edge = pair.span()
    for level in (1, 2):
        pair.draw_bus(level, left_edge, right_edge)
    for level in (-1, -2):
        pair.draw_bus(level, left_edge, right_edge)
    for slot, kind in enumerate(pair_order):
        if kind == "A":
            pair.stub(slot, "c", 1)
            pair.stub(slot, "b", -1)
        elif kind == "B":
            pair.stub(slot, "c", 2)
            pair.stub(slot, "b", -2)
    pair.strap(first, last)
    for slot, kind in enumerate(pair_order):
        if kind == "D":
            pair.dummy(slot, -1 if slot < first else 1, rail)

    # Tails: collectors to the pair's emitters, bases on ib. The collector bus
    # lies over the cells, 2.1 um clear of the pair's lower base bus, so that
    # the emitter node loads both base nets alike.
    units = [slot for slot, kind in enumerate(tail_slots) if kind == "T"]
    tails.draw_bus(0, tails.centre(units[0]) - STUB_WIDTH, tails.centre(units[-1]) + STUB_WIDTH)
    for slot in units:
        tails.stub(slot, "c", 0)
        tails.stub(slot, "b", -1)
    tails.strap(units[0], units[-1])
    for slot, kind in enumerate(tail_slots):
        if kind == "D":
            tails.dummy(slot, -1 if slot < units[0] else 1, rail)

    # tail collectors up to the pair's emitter strap
    bus_low, bus_high = tails.bus(0)
    for slot in units[:-1]:
        x = tails.gap(slot)
        vwire(cell, "Metal3", x, bus_low, PAIR_ROW + 0.7, RISER_WIDTH)
        via(cell, "Metal2", "Metal3", x - 0.3, bus_low, x + 0.3, bus_high)
        via(cell, "Metal2", "Metal3", x - 0.3, PAIR_ROW - 0.7, x + 0.3, PAIR_ROW + 0.7)

    # degeneration under the tails, to the ground rail
    middle = (tails.centre(units[0]) + tails.centre(units[-1])) / 2
    width, _ = tail_size
    low, high = resistor(cell, tail_size, middle - width / 2, 3.40)
    box(cell, "Metal1", low.left, 1.5, low.right, low.top)
    for slot in units[:-1]:
        x = tails.gap(slot)
        via(cell, "Metal1", "Metal3", x - 0.3, high.bottom, x + 0.3, high.top)
        vwire(cell, "Metal3", x, high.bottom, TAIL_ROW + 0.7, RISER_WIDTH)
        via(cell, "Metal2", "Metal3", x - 0.3, TAIL_ROW - 0.7, x + 0.3, TAIL_ROW + 0.7)

    # loads with a dummy each side, their common node, and the level resistor
    load_w, load_l = load_size
    step = load_w + 1.6
    centre = (pair.centre(first) + pair.centre(last)) / 2
    lefts = [centre - 2 * step + 0.8 + k * step for k in range(4)]
    heads = [resistor(cell, load_size, x, LOAD_BASE) for x in lefts]
    common_low = heads[0][1].bottom
    cm_w, cm_l = cm_size
    cm_y = LOAD_BASE + load_l + 0.43 + 1.00 + 0.43
    cm_low, cm_high = resistor(cell, cm_size, centre - cm_w / 2, cm_y)
    box(cell, "Metal1", lefts[0] - 0.8, common_low, lefts[3] + load_w + 0.8, cm_low.top)
    for k in (0, 3):
        outer = lefts[k] - 0.8 if k == 0 else lefts[k] + load_w + 0.4
        box(cell, "Metal1", outer, heads[k][0].bottom, outer + 0.4, cm_low.top)
        if k == 0:
            box(cell, "Metal1", outer, heads[k][0].bottom, lefts[k] + 0.3, heads[k][0].top)
        else:
            box(cell, "Metal1", lefts[k] + load_w - 0.3, heads[k][0].bottom, outer + 0.4, heads[k][0].top)
    box(cell, "Metal1", cm_high.left, cm_high.bottom, cm_high.right, TOP_RAIL[0] + 0.5)

    # load p to bus 2, load n to bus 1
    for k, level in ((1, 2), (2, 1)):
        head = heads[k][0]
        x = (head.left + head.right) / 2
        via(cell, "Metal1", "Metal3", x - 0.3, head.bottom, x + 0.3, head.top)
        bus_low, bus_high = pair.bus(level)
        vwire(cell, "Metal3", x, bus_low, head.top, RISER_WIDTH)
        via(cell, "Metal2", "Metal3", x - 0.3, bus_low, x + 0.3, bus_high)

    label(cell, nets["cm"], "Metal1", centre, (common_low + cm_low.top) / 2)
    return pair, tails


# ---- followers ----------------------------------------------------------------

def followers(cell, x0, pair_1):
    """Follower row after stage 1: collectors on bus 1, p emitters on bus 2, n on 3.

    Bus 4 carries the collector node too, so that each emitter bus lies
    between the other and a collector bus.

    The stage 1 collectors drop to the follower bases in the gap between the
    rows: s1_p leaves the upper collector bus for the upper base bus and s1_n
    the lower for the lower, so their Metal2 runs add up to the same length.
    """
    row = Row(cell, x0, PAIR_ROW, FOLLOW_ORDER)
    left_edge, right_edge = row.span()
    for level in (1, 2, 3, 4, -1, -2):
        row.draw_bus(level, left_edge, right_edge)
    for slot, kind in enumerate(FOLLOW_ORDER):
        if kind in "AB":
            level = 2 if kind == "A" else 3
            x = row.centre(slot)
            row.stub(slot, "c", 1)
            row.stub(slot, "b", -1 if kind == "A" else -2)
            low, high = row.bus(level)
            via(cell, "Metal2", "Metal3", x - 0.3, PAIR_ROW + EMITTER_M2[1], x + 0.3, PAIR_ROW + EMITTER_M2[3])
            vwire(cell, "Metal3", x, PAIR_ROW + EMITTER_M2[1], high, RISER_WIDTH)
            via(cell, "Metal2", "Metal3", x - 0.3, low, x + 0.3, high)
        elif kind == "D":
            row.dummy(slot, -1 if slot == 0 else 1, (RAIL_BOTTOM, RAIL_TOP))

    edge = x0 - FOLLOW_GAP / 2
    for riser, collector, base, name in ((edge - 0.6, 2, -1, "s1_p"), (edge + 0.6, 1, -2, "s1_n")):
        top_low, top_high = pair_1.bus(collector)
        low, high = row.bus(base)
        box(cell, "Metal2", pair_1.span()[1], top_low, riser + 0.3, top_high)
        via(cell, "Metal2", "Metal3", riser - 0.3, top_low, riser + 0.3, top_high)
        vwire(cell, "Metal3", riser, low, top_high, RISER_WIDTH)
        via(cell, "Metal2", "Metal3", riser - 0.3, low, riser + 0.3, high)
        box(cell, "Metal2", riser - 0.3, low, left_edge, high)
        label(cell, name, "Metal3", riser, (low + top_high) / 2)

    # sinks to ground below the row, mirrored about its centre
    for slot, level in ((3, 2), (5, 3)):
        x = row.gap(slot)
        low, high = resistor(cell, RSINK, x - RSINK[0] / 2, SINK_Y)
        box(cell, "Metal1", low.left, 1.5, low.right, low.top)
        via(cell, "Metal1", "Metal3", x - 0.3, high.bottom, x + 0.3, high.top)
        bus_low, bus_high = row.bus(level)
        vwire(cell, "Metal3", x, high.bottom, bus_high, RISER_WIDTH)
        via(cell, "Metal2", "Metal3", x - 0.3, bus_low, x + 0.3, bus_high)

    # collector resistor from VR above the row, its lower head clear of bus 4
    x = row.gap(4)
    low, high = resistor(cell, RFC, x - RFC[0] / 2, row.bus(4)[1] + 0.64)
    box(cell, "Metal1", high.left, high.bottom, high.right, TOP_RAIL[0] + 0.5)
    via(cell, "Metal1", "Metal3", x - 0.3, low.bottom, x + 0.3, low.top)
    vwire(cell, "Metal3", x, row.bus(1)[0], low.top, RISER_WIDTH)
    for level in (1, 4):
        bus_low, bus_high = row.bus(level)
        via(cell, "Metal2", "Metal3", x - 0.3, bus_low, x + 0.3, bus_high)
    for level, name in ((1, "fc"), (2, "fo_p"), (3, "fo_n")):
        label(cell, name, "Metal2", row.centre(0) + 2.0, sum(row.bus(level)) / 2)
    return row


# ---- interstage coupling ------------------------------------------------------

def interstage(cell, follow, pair_2, axis):
    """Coupling capacitors and stage 2 base feeds over the gap before stage 2.

    Returns the bottom plate of the bias2 decoupling capacitor and the x of
    the feeds' bias2 spine.
    """
    plate = CC_SIDE + 1.2
    cc_n_bottom, cc_n_top = capacitor(cell, CC_SIDE, axis - CC_GAP / 2 - plate + 0.6, BAND_Y + 0.6)
    cc_p_bottom, cc_p_top = capacitor(cell, CC_SIDE, axis + CC_GAP / 2 + 0.6, BAND_Y + 0.6)
    cbias2_bottom, _ = capacitor(cell, CBIAS_SIDE, CBIAS2_X, BAND_Y + 0.6)

    # follower emitters: up beside the axis, then out to the top plates.
    # fo_n leaves the upper bus 1.3 um nearer the followers, which evens the lengths.
    stack_low, stack_high = BAND_Y - 1.94, BAND_Y - 0.30
    jog = (stack_low + stack_high) / 2
    for sign, level, top in ((-1, 3, cc_n_top), (1, 2, cc_p_top)):
        low, high = follow.bus(level)
        riser = axis + sign * 0.65
        stack = axis + sign * 3.0
        box(cell, "Metal2", follow.span()[1], low, riser + 0.3, high)
        via(cell, "Metal2", "Metal3", riser - 0.3, low, riser + 0.3, high)
        vwire(cell, "Metal3", riser, low, jog + 0.3, RISER_WIDTH)
        box(cell, "Metal3", riser, jog - 0.3, stack, jog + 0.3)
        via(cell, "Metal3", "TopMetal1", stack - 0.82, stack_low, stack + 0.82, stack_high)
        box(cell, "TopMetal1", stack - 0.82, stack_low, stack + 0.82, top.bottom + 1.0)

    # bottom plates down to the stage 2 base buses
    for sign, level, bottom, name in ((-1, -2, cc_n_bottom, "base2_n"), (1, -1, cc_p_bottom, "base2_p")):
        x = axis + sign * 1.3
        low, high = pair_2.bus(level)
        box(cell, "Metal5", x - 0.3, BAND_Y - 0.8, x + 0.3, bottom.bottom + 0.3)
        via(cell, "Metal4", "Metal5", x - 0.3, BAND_Y - 0.8, x + 0.3, BAND_Y - 0.2)
        vwire(cell, "Metal4", x, low, BAND_Y - 0.2, RISER_WIDTH)
        via(cell, "Metal2", "Metal4", x - 0.3, low, x + 0.3, high)
        box(cell, "Metal2", x - 0.3, low, pair_2.span()[0], high)
        label(cell, name, "Metal2", x + 5.0, (low + high) / 2)

    # base feeds side by side, both base ends over the p plate; the n end
    # crosses to its own plate on Metal1
    feed_x = axis + 2.0
    for row, bottom in ((0, cc_p_bottom), (1, cc_n_bottom)):
        y = FEED_Y + row * FEED_STEP
        low, high = resistor(cell, RBASE_2, feed_x, y, horizontal=True)
        drop = low.left - 0.3 if row == 0 else axis - 2.3
        box(cell, "Metal1", drop, low.bottom, low.right, low.top)
        via(cell, "Metal1", "Metal5", drop, low.bottom - 0.07, drop + 0.6, low.top + 0.07)
        box(cell, "Metal5", drop, bottom.top - 0.5, drop + 0.6, low.top + 0.07)

    # bias2 spine at the far ends
    spine_right = high.right + 0.27
    box(cell, "Metal1", high.left, FEED_Y, spine_right, BIAS2_Y + 1.64)
    via(cell, "Metal1", "TopMetal1", spine_right - 1.64, BIAS2_Y, spine_right, BIAS2_Y + 1.64)
    return cbias2_bottom, spine_right


# ---- limiter ------------------------------------------------------------------

def draw(layout):
    require_kit()
    cell = layout.create_cell("limiter")

    # ---- stages and followers
    follow_x = STAGE_1_X + (len(PAIR_ORDER_1) - 1) * PITCH + 6.7 + FOLLOW_GAP
    stage_2_x = follow_x + (len(FOLLOW_ORDER) - 1) * PITCH + 6.7 + STAGE_GAP
    pair_1, tails_1 = stage(cell, STAGE_1_X, PAIR_ORDER_1, TAIL_ORDER_1, RTAIL_1, RLOAD_1, RCM_1,
                            {"cm": "s1_cm"})
    follow = followers(cell, follow_x, pair_1)
    pair_2, tails_2 = stage(cell, stage_2_x, PAIR_ORDER_2, TAIL_ORDER_2, RTAIL_2, RLOAD_2, RCM_2,
                            {"cm": "s2_cm"})
    right = pair_2.centre(len(PAIR_ORDER_2) - 1) + 3.35 + RIGHT_MARGIN

    # ---- tail reference
    ref_slot = 2
    ref_x = tails_1.gap(ref_slot - 1)
    tails_1.short(ref_slot, 1)
    tails_1.stub(ref_slot, "b", -1)
    centre = tails_1.centre(ref_slot)
    box(cell, "Metal2", ref_x - 0.3, TAIL_ROW + EMITTER_M2[1], centre + EMITTER_M2[0] + 0.1,
        TAIL_ROW + EMITTER_M2[3])
    ref_w, _ = RREF
    low, high = resistor(cell, RREF, ref_x - ref_w / 2, 3.40)
    box(cell, "Metal1", low.left, 1.5, low.right, low.top)
    via(cell, "Metal1", "Metal3", high.left, high.bottom, high.right, high.top)
    vwire(cell, "Metal3", ref_x, high.bottom, TAIL_ROW + 0.7, RISER_WIDTH)
    via(cell, "Metal2", "Metal3", ref_x - 0.3, TAIL_ROW - 0.7, ref_x + 0.3, TAIL_ROW + 0.7)

    # ---- bias current bus across the tail rows
    ib_low, ib_high = tails_1.bus(-1)
    box(cell, "Metal2", tails_1.centre(ref_slot) - STUB_WIDTH, ib_low,
        tails_2.centre(TAIL_ORDER_2.rindex("T")) + STUB_WIDTH, ib_high)
    ib_x = tails_1.gap(ref_slot)
    via(cell, "Metal2", "Metal3", ib_x - 0.3, ib_low, ib_x + 0.3, ib_high)
    vwire(cell, "Metal3", ib_x, 0.0, ib_high, RISER_WIDTH)
    pin(cell, "ib", "Metal3", ib_x - 0.3, 0.0, ib_x + 0.3, 0.6)

    # ---- interstage coupling and stage 2 base feeds
    axis = stage_2_x - STAGE_GAP / 2
    cbias2_bottom, bias2_right = interstage(cell, follow, pair_2, axis)

    # ---- follower collector decoupling, its top plate down to their bus
    cfc_bottom, cfc_top = capacitor(cell, CFC_SIDE, CFC_X, BAND_Y + 0.6)
    x = follow.gap(1)
    stack_low, stack_high = BAND_Y - 1.94, BAND_Y - 0.30
    via(cell, "Metal3", "TopMetal1", x - 0.82, stack_low, x + 0.82, stack_high)
    box(cell, "TopMetal1", x - 0.82, stack_low, x + 0.82, cfc_top.bottom + 1.0)
    vwire(cell, "Metal3", x, follow.bus(1)[0], stack_high, RISER_WIDTH)
    for level in (1, 4):
        low, high = follow.bus(level)
        via(cell, "Metal2", "Metal3", x - 0.3, low, x + 0.3, high)

    # ---- outputs: stage 2 collectors to the right edge
    for level, name in ((1, "out_n"), (2, "out_p")):
        low, high = pair_2.bus(level)
        box(cell, "Metal2", pair_2.span()[1], low, right, high)
        pin(cell, name, "Metal2", right - 0.8, low, right, high)

    # ---- input coupling
    cin_n_bottom, cin_n_top = capacitor(cell, CIN_SIDE, CAP_X, CIN_N_Y)
    cin_p_bottom, cin_p_top = capacitor(cell, CIN_SIDE, CAP_X, CIN_P_Y)
    for name, plate in (("in_n", cin_n_top), ("in_p", cin_p_top)):
        middle = (plate.bottom + plate.top) / 2
        box(cell, "TopMetal1", 0.0, middle - 1.0, plate.left + 1.0, middle + 1.0)
        pin(cell, name, "TopMetal1", 0.0, middle - 1.0, 1.0, middle + 1.0)

    # base n: pair 1 bus 2 into the lower plate
    low, high = pair_1.bus(-2)
    box(cell, "Metal2", cin_n_bottom.right - 3.0, low, pair_1.span()[0], high)
    via(cell, "Metal2", "Metal5", cin_n_bottom.right - 3.0, low, cin_n_bottom.right - 1.0, high)

    # base p: pair 1 bus 1 up the riser into the upper plate
    low, high = pair_1.bus(-1)
    box(cell, "Metal2", BASE_P_RISER - 0.3, low, pair_1.span()[0], high)
    tab = cin_p_bottom.bottom + 0.8
    vwire(cell, "Metal3", BASE_P_RISER, low, tab + 1.0, RISER_WIDTH)
    via(cell, "Metal2", "Metal3", BASE_P_RISER - 0.3, low, BASE_P_RISER + 0.3, high)
    box(cell, "Metal5", cin_p_bottom.right - 0.5, tab, BASE_P_RISER + 0.3, tab + 1.0)
    via(cell, "Metal3", "Metal5", BASE_P_RISER - 0.3, tab, BASE_P_RISER + 0.3, tab + 1.0)

    # ---- bias divider and base feeds, laid along x
    rows = {"rbias_lo": 4.0, "rbase_n": 6.5, "rbase_p": 9.0, "rbias_md": 11.5}
    sizes = {"rbias_lo": RBIAS_LO, "rbase_n": RBASE, "rbase_p": RBASE, "rbias_md": RBIAS_MD}
    ends = {name: resistor(cell, sizes[name], RES_X, y, horizontal=True) for name, y in rows.items()}
    spine_left = RES_X - 0.70
    box(cell, "Metal1", spine_left, rows["rbias_lo"], RES_X - 0.13, rows["rbias_md"] + 0.5)

    # the upper divider resistor follows the middle one in its row
    hi_x = RES_X + RBIAS_MD[1] + 1.6
    hi_low, hi_high = resistor(cell, RBIAS_HI, hi_x, rows["rbias_md"], horizontal=True)
    md_high = ends["rbias_md"][1]
    box(cell, "Metal1", md_high.left, md_high.bottom, hi_low.right, md_high.top)

    # right ends: ground, bases, and VR
    end = ends["rbias_lo"][1]
    box(cell, "Metal1", end.left, 1.5, end.right, end.top)
    end = ends["rbase_p"][1]
    via(cell, "Metal1", "Metal3", end.left, end.bottom - 0.07, end.right, end.top + 0.07)
    low, high = pair_1.bus(-1)
    box(cell, "Metal3", end.left, end.bottom, end.right, high)
    via(cell, "Metal2", "Metal3", end.left, low, end.right, high)
    end = ends["rbase_n"][1]
    riser = end.right + 0.6
    box(cell, "Metal1", end.left, end.bottom, riser + 0.6, end.top)
    via(cell, "Metal1", "Metal3", riser, end.bottom, riser + 0.6, end.top)
    low, high = pair_1.bus(-2)
    box(cell, "Metal3", riser, end.bottom, riser + 0.6, high)
    via(cell, "Metal2", "Metal3", riser, low, riser + 0.6, high)
    end = hi_high
    via(cell, "Metal1", "Metal4", end.left, end.bottom - 0.07, end.right, end.top + 0.07)
    box(cell, "Metal4", end.left, RAIL_BOTTOM, end.right, end.top)

    # bias2 up under the bias capacitor to its bus, which runs over the
    # bias2 capacitor to the stage 2 feeds
    y = rows["rbias_md"]
    via(cell, "Metal1", "Metal4", BIAS2_RISER - 0.3, y - 0.05, BIAS2_RISER + 0.3, y + 0.55)
    vwire(cell, "Metal4", BIAS2_RISER, y - 0.05, BIAS2_Y + 1.64, RISER_WIDTH)
    via(cell, "Metal4", "TopMetal1", BIAS2_RISER - 0.82, BIAS2_Y, BIAS2_RISER + 0.82, BIAS2_Y + 1.64)
    box(cell, "TopMetal1", BIAS2_RISER - 0.82, BIAS2_Y, bias2_right, BIAS2_Y + 1.64)
    label(cell, "bias2", "Metal1", BIAS2_RISER, y + 0.25)

    # bias node up to the decoupling capacitor's top plate
    cbias_bottom, cbias_top = capacitor(cell, CBIAS_SIDE, CBIAS_X, CBIAS_Y)
    stack_y = CBIAS_Y + 0.2
    via(cell, "Metal1", "Metal3", spine_left, rows["rbias_md"], RES_X - 0.13, rows["rbias_md"] + 0.5)
    box(cell, "Metal3", spine_left, rows["rbias_md"], spine_left + 0.6, stack_y + 1.64)
    via(cell, "Metal3", "TopMetal1", spine_left, stack_y, spine_left + 1.64, stack_y + 1.64)
    box(cell, "TopMetal1", spine_left, stack_y, cbias_top.left + 1.0, stack_y + 1.64)
    label(cell, "bias", "Metal1", spine_left + 0.3, rows["rbase_n"] + 0.25)

    # bottom plate to ground
    tab = CBIAS_Y + 0.2
    box(cell, "Metal5", cbias_bottom.right - 0.5, tab, GND_RISER + 0.3, tab + 1.0)
    via(cell, "Metal3", "Metal5", GND_RISER - 0.3, tab, GND_RISER + 0.3, tab + 1.0)
    box(cell, "Metal3", GND_RISER - 0.3, RAIL_BOTTOM, GND_RISER + 0.3, tab + 1.0)
    via(cell, "Metal2", "Metal3", GND_RISER - 0.3, RAIL_BOTTOM, GND_RISER + 0.3, RAIL_TOP)

    # bias2 and follower capacitors' bottom plates joined to this one
    box(cell, "Metal5", cbias_bottom.right - 0.5, BAND_Y + 0.5, cfc_bottom.left + 0.5, BAND_Y + 2.5)

    # ---- rails
    # ground along the bottom edge over a substrate tap, VR on Metal4 above it
    substrate_tap(cell, 0.6, 0.6, right - 0.6, 1.8)
    box(cell, "Metal1", 0.0, RAIL_BOTTOM, right, RAIL_TOP)
    via(cell, "Metal1", "Metal2", 0.0, RAIL_BOTTOM, right, RAIL_TOP)
    box(cell, "Metal4", 0.0, RAIL_BOTTOM, right, RAIL_TOP)
    pin(cell, "gnd", "Metal2", right - 2.0, RAIL_BOTTOM, right, RAIL_TOP)
    pin(cell, "vr", "Metal4", right - 2.0, RAIL_BOTTOM, right, RAIL_TOP)

    # VR along the top of the rows, down to the bottom rail at each side
    rail_left = STAGE_1_X - 2.4
    box(cell, "Metal1", rail_left, TOP_RAIL[0], right, TOP_RAIL[1])
    for x in (rail_left, right - 2.0):
        via(cell, "Metal1", "Metal4", x, TOP_RAIL[0], x + 2.0, TOP_RAIL[1])
        box(cell, "Metal4", x, RAIL_BOTTOM, x + 2.0, TOP_RAIL[1])

    label(cell, "base_p", "Metal3", BASE_P_RISER, 22.0)
    label(cell, "base_n", "Metal2", pair_1.centre(0), sum(pair_1.bus(-2)) / 2)
    return cell


# ---- stand-alone run ------------------------------------------------------------

if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = draw(layout)
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/limiter.gds")
