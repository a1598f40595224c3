# ----------------------------------------------------------------------------
# lo_core.py    Polyphase filter and both limiters, top cell lo_core
# ----------------------------------------------------------------------------

import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import limiter  # noqa: E402
import ppf  # noqa: E402
from metal import box, hwire, label, pin, pins_of, via, vwire  # noqa: E402

OUTPUT = os.path.join(os.path.dirname(HERE), "build", "gds", "lo_core.gds")

# ---- floorplan ----------------------------------------------------------------

INPUT_WIRE    = 2.00       # TopMetal1, filter outputs to limiter inputs
INPUT_PITCH   = 4.50
HALF_GAP      = 3.00       # half height of the channel between the limiters
SHIELD_WIDTH  = 2.00
BIAS_WIRE     = 0.60

# Output wires, from each limiter's edge to the pins of lo_core. A difference
# between the I and Q wires loads one limiter more than the other and shows
# up directly as LO phase error.
OUTPUT_LENGTH = 20.0

MIRROR = pya.DTrans(pya.DTrans.M0)


# ---- filter to limiter --------------------------------------------------------

def input_stack(cell, start, lower_metal, start_box):
    """One filter output up to TopMetal1 at the filter's edge; returns its x."""
    x0, y0 = start
    half = INPUT_WIRE / 2
    stack = (x0 + 0.5, y0 - half, x0 + 0.5 + INPUT_WIRE, y0 + half)
    box(cell, lower_metal, start_box.left, start_box.bottom, stack[2], start_box.top)
    box(cell, lower_metal, *stack)
    if lower_metal != "TopMetal1":
        via(cell, lower_metal, "TopMetal1", *stack)
    return stack[0]


def input_pair(cell, starts, targets, end, first):
    """Both filter outputs of one limiter to its inputs, in equal lengths.

    The limiter's inputs lie further apart than the filter's outputs. The pair
    first jogs together to the middle of the targets, keeping its spacing,
    and then fans out by the same amount each way, so that p and n run the
    same length of TopMetal1 with the same number of bends and no crossing.
    starts and targets are ((x, y) of p, (x, y) of n) and (y of p, y of n).
    """
    (x_p, y_p), (x_n, y_n) = starts
    target_p, target_n = targets
    if abs(target_p - target_n) < abs(y_p - y_n) or (target_p - target_n) * (y_p - y_n) < 0:
        raise ValueError("the limiter inputs must lie further apart than the filter outputs, in order")
    shift = (target_p + target_n - y_p - y_n) / 2
    half = INPUT_WIRE / 2

    # The wire ahead in the direction of the jog turns first.
    ahead_p = (y_p > y_n) == (shift > 0)
    columns = [first + index * INPUT_PITCH for index in range(4)]
    turn = {"p": columns[0 if ahead_p else 1], "n": columns[1 if ahead_p else 0]}
    fan = {"p": columns[3], "n": columns[2]}
    for net, x, y, target in (("p", x_p, y_p, target_p), ("n", x_n, y_n, target_n)):
        middle = y + shift
        hwire(cell, "TopMetal1", x, turn[net] + half, y, INPUT_WIRE)
        vwire(cell, "TopMetal1", turn[net], min(y, middle) - half, max(y, middle) + half, INPUT_WIRE)
        hwire(cell, "TopMetal1", turn[net] - half, fan[net] + half, middle, INPUT_WIRE)
        vwire(cell, "TopMetal1", fan[net], min(middle, target) - half, max(middle, target) + half,
              INPUT_WIRE)
        hwire(cell, "TopMetal1", fan[net] - half, end, target, INPUT_WIRE)


# ---- lo_core ------------------------------------------------------------------

def draw(layout):
    limiter.require_kit()
    top = layout.create_cell("lo_core")
    filter_cell = ppf.draw(layout)
    limiter_cell = limiter.draw(layout)

    # ---- filter, centred on y = 0
    outline = filter_cell.dbbox()
    place_filter = pya.DTrans(-outline.left, -outline.center().y)
    top.insert(pya.DCellInstArray(filter_cell.cell_index(), place_filter))
    filter_pins = {name: (metal, area.transformed(place_filter))
                   for name, (metal, area) in pins_of(filter_cell).items()}
    filter_right = outline.width()

    # ---- limiters: I above the axis, Q its mirror image below
    limiter_pins = pins_of(limiter_cell)
    in_p = limiter_pins["in_p"][1].center().y
    in_n = limiter_pins["in_n"][1].center().y

    half_gap = HALF_GAP
    limiter_x = filter_right + 5 * INPUT_PITCH + 2.0
    place_i = pya.DTrans(limiter_x, half_gap)
    place_q = pya.DTrans(limiter_x, -half_gap) * MIRROR
    for trans in (place_i, place_q):
        top.insert(pya.DCellInstArray(limiter_cell.cell_index(), trans))
    limiter_right = limiter_x + limiter_cell.dbbox().right

    # ---- filter outputs to limiter inputs, mirrored for Q
    target_p = half_gap + in_p
    target_n = half_gap + in_n
    first = filter_right + INPUT_PITCH
    for names, sign in ((("i_p", "i_n"), 1), (("q_p", "q_n"), -1)):
        starts = []
        for name in names:
            metal, area = filter_pins[name]
            y = area.center().y
            starts.append((input_stack(top, (filter_right, y), metal, area), y))
        input_pair(top, starts, (sign * target_p, sign * target_n), limiter_x + 1.0, first)

    # ground shield on the axis between the I and Q input wires
    hwire(top, "Metal2", filter_right + 0.5, limiter_x + 1.0, 0.0, SHIELD_WIDTH)

    # ---- channel between the limiters: ground, VR and both bias currents
    edge = limiter_right + OUTPUT_LENGTH
    rail = half_gap + limiter.RAIL_TOP
    box(top, "Metal2", limiter_x, -rail, edge, rail)
    box(top, "Metal4", limiter_x, -rail, edge, rail)
    ib_x = limiter_x + limiter_pins["ib"][1].center().x
    for name, sign in (("ib_i", 1), ("ib_q", -1)):
        y = sign * half_gap / 2
        vwire(top, "Metal3", ib_x, min(y, sign * half_gap), max(y, sign * half_gap), BIAS_WIRE)
        hwire(top, "Metal3", ib_x - BIAS_WIRE / 2, edge, y, BIAS_WIRE)
        pin(top, name, "Metal3", edge - 1.0, y - BIAS_WIRE / 2, edge, y + BIAS_WIRE / 2)
    pin(top, "gnd", "Metal2", edge - 2.0, half_gap / 2 + 0.6, edge, rail)
    pin(top, "vr", "Metal4", edge - 2.0, -rail, edge, rail)

    # ---- limiter outputs to the edge
    draw_outputs(top, limiter_pins, place_i, ("lo_ip", "lo_in"), OUTPUT_LENGTH)
    draw_outputs(top, limiter_pins, place_q, ("lo_qp", "lo_qn"), OUTPUT_LENGTH)

    # ---- filter ports
    for name in ("in_p", "in_n", "vcc", "band"):
        metal, area = filter_pins[name]
        pin(top, name, metal, area.left, area.bottom, area.right, area.top)
    draw_filter_ground(top, filter_pins["gnd"], outline, filter_right, limiter_x, half_gap)

    # ---- nets that benches probe, named as the flattened schematic names them
    for name in ("i_p", "i_n", "q_p", "q_n"):
        metal, area = filter_pins[name]
        label(top, "ppf_" + name.replace("_", ""), metal, area.center().x, area.center().y)
    for prefix, trans in (("xlim_i_", place_i), ("xlim_q_", place_q)):
        for net in ("base_p", "base_n"):
            metal, area = limiter_pins[net]
            centre = trans * area.center()
            label(top, prefix + net, metal, centre.x, centre.y)
    return top


def draw_outputs(cell, limiter_pins, trans, names, length):
    """Both outputs of one limiter, straight out to the edge of lo_core."""
    for port, name in zip(("out_p", "out_n"), names):
        metal, area = limiter_pins[port]
        area = area.transformed(trans)
        edge = area.right + length
        box(cell, metal, area.left, area.bottom, edge, area.top)
        pin(cell, name, metal, edge - 1.0, area.bottom, edge, area.top)


def draw_filter_ground(cell, ground_pin, outline, filter_right, limiter_x, half_gap):
    """Ground from the channel round the filter's right half to its ground pin."""
    metal, area = ground_pin
    strap = limiter_x - 1.5
    top_y = outline.height() / 2 + 2.0
    vwire(cell, "Metal2", strap, -top_y - 1.0, top_y + 1.0, SHIELD_WIDTH)
    for sign in (1, -1):
        y = sign * top_y
        hwire(cell, "Metal2", area.center().x - 1.0, strap + 1.0, y, SHIELD_WIDTH)
    run = top_y if area.center().y > 0 else -top_y
    box(cell, metal, area.left, min(area.bottom, run), area.right, max(area.top, run))
    if metal != "Metal2":
        via(cell, metal, "Metal2", area.left, run - SHIELD_WIDTH / 2, area.right, run + SHIELD_WIDTH / 2)


# ---- stand-alone run ------------------------------------------------------------

if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    draw(layout)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
