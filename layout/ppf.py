# ----------------------------------------------------------------------------
# ppf.py    Layout of the polyphase filter, cell ppf (circuit/ppf.sp)
# ----------------------------------------------------------------------------
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -r layout/ppf.py -rd out=build/gds/ppf.gds
#
# The signal runs left to right across four vertical buses, the nodes between
# the stages, and three columns, the stages. Each device of a column reaches
# both of its buses: its left node on Metal3, its right node on Metal5, across
# the whole bus, whose four Metal4 tracks each lie between ground shields.
# A column holds, from the top, two switches, four capacitor halves, ten
# resistor rows, four capacitor halves and two switches. Resistors and
# capacitors are split in halves placed ip qp in qn qn in qp ip about the
# centre line, at the right of the column, near the stage's output node; the
# rows have a shorted dummy at each end. I and Q each have one inner and one
# outer switch: ip inside in above, qn inside qp below. Grounded shields
# lie between the stubs of any two rows, and on Metal5 between any two
# capacitor halves or switches. A switch is a stack ca/2, cb, ca/2 with its
# transistor and both returns under it. The band decoder sits above stage 3.
# Origin: left edge, on the horizontal centre line.

import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from metal import box, cut_array, cuts, device, pin, place, snap, via  # noqa: E402

# ---- sizes, as in circuit/ppf.sp --------------------------------------------

# per stage: resistor halves (2u wide, r_l long); capacitor halves cm (w, l);
# switch capacitors of width wc (ca: two halves of l ca, cb: l cb); switch
# fingers of 10u, split into `parts` transistors with a ptap between them
STAGES = [
    dict(r_l=2.06, cm=(60.0, 3.41), wc=125.0, ca=9.19, cb=18.435, nf=52, parts=2),
    dict(r_l=3.62, cm=(21.0, 3.42), wc=45.0, ca=9.255, cb=18.565, nf=19, parts=1),
    dict(r_l=5.95, cm=(6.4, 3.315), wc=24.0, ca=6.035, cb=12.12, nf=7, parts=1),
]
R_RETURN = 194.3            # 100 kohm of rppd 0.5u, drawn as strips in series
R_TIE = (1.0, 3.62)         # w, l
DECODER = [(1.0, 1, 2.0, 1), (2.0, 1, 4.0, 1), (10.0, 2, 20.0, 4)]  # nmos w, ng, pmos w, ng

PHASES = ["ip", "qp", "in", "qn"]         # the ring: each node takes the one before it through C
PREV = {"ip": "qn", "qp": "ip", "in": "qp", "qn": "in"}
TRACKS = ["ip", "in", "qn", "qp"]         # bus tracks, left to right
INPUTS = {"ip": "in_p", "qp": "q_tie", "in": "in_n", "qn": "q_tie"}
OUTPUTS = {"ip": "i_p", "qp": "q_p", "in": "i_n", "qn": "q_n"}

# Band switches: side (1 above the centre line) and slot (0 inner, 1 outer).
# Of the placements with one inner and one outer switch for each of I and Q,
# this is one of the two that gave the least I/Q difference in the couplings
# between the nodes of stages 1 and 2.
SWITCHES = {"ip": (1, 0), "in": (1, 1), "qn": (-1, 0), "qp": (-1, 1)}

# ---- floorplan --------------------------------------------------------------

GAP_SW, GAP_C, GAP_U = 2.4, 3.0, 3.6  # between MIMs: in a switch, between halves and between switches
WS, FP = 10.0, 0.83         # switch finger width; nmosHV finger pitch at l = 0.45
RET_PITCH = 0.7             # return strips; their pSD, SalBlock and EXTBlock merge
ROW = 3.4                   # resistor rows, far enough apart for their shields
TW, SW, SG = 1.5, 0.6, 2.0  # bus track, shield, and the gap between them
BUS_W = 4 * (TW + SW + 2 * SG) + SW
LEFT, RIGHT = 2.6, 3.2      # column margins, bus to MIM
XIN, XOUT = 12.0, 4.0       # input and output margins
CAPS_Y = 4.5 * ROW + 1.0 + GAP_C      # the inner capacitor halves start here

# The extractor adds fringe capacitance out to 8 um from an edge, so the first
# track of the outputs' bus is kept that far from the gate trunk and ptap
# strip of stage 3. At 3.2 um ppf_ip had 1 fF more than the other outputs.
RIGHT_LAST = 8.6

# The outputs leave bus 3 between the rows and the capacitor halves of
# stage 3, I above and Q below, where no stub of that stage lies over the bus.
OUT_W, OUT_CLEAR, OUT_GAP = 2.0, 1.0, 2.0
OUT_Y = {"in": 4 * ROW + 0.2 + OUT_CLEAR + OUT_W / 2}
OUT_Y["ip"] = OUT_Y["in"] + OUT_W + OUT_GAP
OUT_Y.update(qn=-OUT_Y["in"], qp=-OUT_Y["ip"])
CAPS_Y_LAST = OUT_Y["ip"] + OUT_W / 2 + OUT_CLEAR + 0.3 + GAP_C / 2

# ---- pins -------------------------------------------------------------------

PIN_METAL = "Metal3"        # every port
IN_Y = 8.0                  # left edge: in_p at +8, in_n at -8; vcc, band, gnd on the top edge
PINS = {}                   # name -> (metal, x1, y1, x2, y2) in um, filled by draw()


def port(cell, name, x1, y1, x2, y2):
    pin(cell, name, PIN_METAL, x1, y1, x2, y2)
    PINS[name] = (PIN_METAL, snap(x1), snap(y1), snap(x2), snap(y2))


# ---- devices ----------------------------------------------------------------

def cap(cell, x, y, w, h, side):
    """cmim with its MIM from (x, y) to (x + w, y + h); the top plate taken out to the left down to Metal3,
    or to the right onto Metal5. Returns that pad."""
    device(cell, "cmim", x, y, w=f"{w:.3f}u", l=f"{h:.3f}u")
    hs = min(h - 0.14, 2.4)
    y1, y2 = y + h / 2 - hs / 2, y + h / 2 + hs / 2
    if side == "left":
        box(cell, "TopMetal1", x - 2.0, y1, x + 1.0, y2)
        via(cell, "Metal3", "Metal5", x - 1.68, y1, x - 1.06, y2)
        cuts(cell, "Metal5", x - 1.58, y1 + 0.42, x - 1.16, y2 - 0.42)
        return (x - 1.68, y1, x - 1.06, y2)
    box(cell, "TopMetal1", x + w - 1.0, y1, x + w + 2.0, y2)
    box(cell, "Metal5", x + w + 1.06, y1, x + w + 1.68, y2)
    cuts(cell, "Metal5", x + w + 1.16, y1 + 0.42, x + w + 1.58, y2 - 0.42)
    return (x + w + 1.06, y1, x + w + 1.68, y2)


def resistor(cell, x, y, w, l, vertical=False):
    """rppd with its body from (x, y), along x (w high) or along y (w wide). Returns its two M1 heads."""
    if vertical:
        device(cell, "rppd", x, y, w=f"{w:g}u", l=f"{l:.3f}u")
        return (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13), (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)
    device(cell, "rppd", x + l, y, rotation=90, w=f"{w:g}u", l=f"{l:.3f}u")
    return (x - 0.43, y + 0.02, x - 0.13, y + w - 0.02), (x + l + 0.13, y + 0.02, x + l + 0.43, y + w - 0.02)


def serpentine(cell, x, y, l, n, step):
    """n vertical strips of rppd 0.5u, l long, from (x, y) and step apart, in series (n odd).
    Returns the free heads: the bottom one of the first strip and the top one of the last."""
    heads = [resistor(cell, x + j * step, y, 0.5, l, vertical=True) for j in range(n)]
    for j in range(n - 1):
        a, b = heads[j][j % 2 == 0], heads[j + 1][j % 2 == 0]
        box(cell, "Metal1", min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
    return heads[0][0], heads[-1][1]


def mos(cell, kind, x, y, ws, ng, up=False):
    """nmosHV or pmosHV, ng fingers of ws from (x, y), its gates joined and contacted below the fingers
    (above if up). Returns the gate's M1 strip and the M1 strips of the sources and of the drains."""
    wa = 0.3 + ng * FP
    device(cell, kind, x, y, w=f"{ng * ws:g}u", ws=f"{ws:g}u", l="0.45u", ng=str(ng))
    s, edge = (-1, y + ws) if up else (1, y)
    box(cell, "GatPoly", x + 0.34, edge - s * 0.62, x + wa - 0.34, edge - s * 0.18)
    for i in range(ng):
        box(cell, "Cont", x + 0.485 + i * FP, edge - s * 0.55, x + 0.645 + i * FP, edge - s * 0.39)
    gate = (x + 0.34, min(edge - s * 0.95, edge - s * 0.34), x + wa - 0.34, max(edge - s * 0.95, edge - s * 0.34))
    box(cell, "Metal1", *gate)
    strips = [(x + 0.07 + i * FP, y, x + 0.23 + i * FP, y + ws) for i in range(ng + 1)]
    return gate, strips[0::2], strips[1::2]


def pad1(cell, strip, y1, y2):
    """A Via1 onto a 0.16 um source or drain strip, between y1 and y2."""
    cx = (strip[0] + strip[2]) / 2
    box(cell, "Metal1", cx - 0.145, y1, cx + 0.145, y2)
    cut_array(cell, "Metal1", cx - 0.145, y1, cx + 0.145, y2)


# ---- band switch ------------------------------------------------------------

def switch(layout, k, s):
    """Cell ppf_sw<k>, one band switch: MIMs from x = 0, centre at y = 0. The halves of ca above and below
    cb; under cb the transistor; the returns of plate_a and plate_b at the left and right, the ground rail
    of the ptaps reaching the column's ptap strips at x = -0.68 and wc + 0.68. Ports: a1, a2 (the top
    plates of ca on Metal3), b (that of cb on Metal5), gate (Metal2), top (half the height of the MIMs)."""
    cell = layout.create_cell(f"ppf_sw{k}")
    wc, ha, hb = s["wc"], s["ca"], s["cb"]
    yb, top = hb / 2, hb / 2 + GAP_SW + s["ca"]
    ports = {"a1": cap(cell, 0, yb + GAP_SW, wc, ha, "left"), "b": cap(cell, 0, -yb, wc, hb, "right"),
             "a2": cap(cell, 0, -top, wc, ha, "left"), "top": top}
    # returns: an odd count of strips, ground at the foot of the first, the plate at the head of the last
    n = math.ceil(R_RETURN / (2 * top - 2.4))
    n += 1 - n % 2
    l = snap(R_RETURN / n)
    xa, xb = 0.4, wc - 0.9
    gnd, plate = serpentine(cell, xa, -l / 2, l, n, RET_PITCH)                          # plate_a, from the left
    assert plate[3] > yb + GAP_SW - 0.3, "the return of plate_a ends under cb"
    box(cell, "Metal1", -0.68, gnd[1], gnd[2], gnd[3])
    box(cell, "Metal1", plate[0], plate[1], plate[2], plate[3] + 0.6)
    via(cell, "Metal1", "Metal5", plate[0] - 0.02, plate[3] + 0.1, plate[2] + 0.02, plate[3] + 0.6)
    gnd, plate = serpentine(cell, xb, -l / 2, l, n, -RET_PITCH)                         # plate_b, from the right
    box(cell, "Metal1", gnd[0], gnd[1], wc + 0.68, gnd[3])
    box(cell, "Metal1", plate[0], plate[1], plate[2], plate[3] + 0.6)
    via(cell, "Metal1", "Metal4", plate[0] - 0.02, plate[3] + 0.1, plate[2] + 0.02, plate[3] + 0.6)
    box(cell, "Metal4", plate[0] - 0.02, yb - 0.6, plate[2] + 0.02, plate[3] + 0.6)     # down to cb
    via(cell, "Metal4", "Metal5", plate[0] - 0.02, yb - 0.6, plate[2] + 0.02, yb - 0.1)
    # the transistor in parts, with a ptap before, between and after them
    counts = [s["nf"] // s["parts"] + (i < s["nf"] % s["parts"]) for i in range(s["parts"])]
    width = sum(0.3 + c * FP for c in counts) + 2.0 * s["parts"] + 1.4
    x, y = snap(wc / 2 - width / 2), snap(0.8 - WS / 2)
    assert xa + n * RET_PITCH + 0.5 < x and x + width < xb - (n - 1) * RET_PITCH - 0.5, "returns and switch overlap"
    box(cell, "Metal1", -0.68, y - 1.6, wc + 0.68, y - 1.2)                             # ground rail
    box(cell, "Metal2", x + 1.74, y - 0.95, wc + 3.0, y - 0.34)                         # gate, out to the right
    ports["gate"] = (wc + 2.2, y - 0.95, wc + 3.0, y - 0.34)
    for c in counts + [0]:
        device(cell, "ptap1", x, y, w="0.8u", l=f"{WS:g}u")
        box(cell, "Metal1", x + 0.08, y - 1.6, x + 0.72, y + WS - 0.03)
        x += 1.4
        if not c:
            break
        wa = 0.3 + c * FP
        gate, sources, drains = mos(cell, "nmosHV", x, y, WS, c)
        cut_array(cell, "Metal1", *gate)
        for strip in sources:
            pad1(cell, strip, y + WS - 1.0, y + WS - 0.4)
        for strip in drains:
            pad1(cell, strip, y + 0.4, y + 1.0)
        box(cell, "Metal2", x, y + WS - 1.0, x + wa, y + WS - 0.4)                      # sources: plate_a
        box(cell, "Metal2", x, y + 0.4, x + wa, y + 1.0)                                # drains: plate_b
        m = max(2, int(wa // 4) + 1)
        for i in range(m):
            cx = x + 0.3 + (wa - 0.6) * i / (m - 1)
            via(cell, "Metal2", "Metal5", cx - 0.3, y + 0.4, cx + 0.3, y + 1.0)         # up into cb
            if i < m - 1:
                cx = x + 0.3 + (wa - 0.6) * (i + 0.5) / (m - 1)
                via(cell, "Metal2", "Metal4", cx - 0.3, y + WS - 1.0, cx + 0.3, y + WS - 0.4)
                box(cell, "Metal4", cx - 0.3, -yb - GAP_SW - 0.6, cx + 0.3, yb + GAP_SW + 0.6)
                for ye in (yb + GAP_SW, -yb - GAP_SW):                      # into both halves of ca
                    via(cell, "Metal4", "Metal5", cx - 0.3, ye - 0.6, cx + 0.3, ye + 0.6)
        x += wa + 0.6
    return cell, ports


# ---- one stage --------------------------------------------------------------

def column(cell, layout, k, s, x0, y_in):
    """Stage k with its MIMs from x0 and its inner capacitor halves from y_in up and -y_in down; the
    column runs from x0 - LEFT to the next bus. Returns its stubs
    (phase, or None for a shield; side, y1, y2, x): to the left bus on Metal3 from x, to the right bus on
    Metal5 from x; the y of its switches' gates; and the half height of its ptap strips."""
    wc, (wm, hm), rl = s["wc"], s["cm"], s["r_l"]
    stubs = []
    # resistor rows at the right, near the stage's output node: a dummy at each end, shorted and grounded,
    # the halves ip qp in qn qn in qp ip between, a shield between the stubs of any two rows
    xr = x0 + wc - rl - 1.4
    for j, phase in enumerate(["dummy"] + PHASES + PHASES[::-1] + ["dummy"]):
        y = (4.5 - j) * ROW - 1.0
        left, right = resistor(cell, xr, y, 2.0, rl)
        if j:
            y1, y2 = y + 1.0 + ROW / 2 - 0.2, y + 1.0 + ROW / 2 + 0.2
            stubs += [(None, "left", y1, y2, xr - 0.13), (None, "right", y1, y2, xr + rl + 0.13)]
        if phase == "dummy":
            box(cell, "Metal1", x0 - 0.68, y + 0.02, right[2], y + 1.98)
            continue
        via(cell, "Metal1", "Metal3", xr - 1.3, y + 0.3, xr - 0.13, y + 1.7)
        via(cell, "Metal1", "Metal5", xr + rl + 0.13, y + 0.3, xr + rl + 1.3, y + 1.7)
        stubs += [(phase, "left", y + 0.3, y + 1.7, xr - 1.3), (phase, "right", y + 0.3, y + 1.7, xr + rl + 1.3)]
    # capacitor halves at the right, outermost first: ip qp in qn | rows | qn in qp ip; a shield on
    # Metal5 between any two, across the column and the bus
    xc = x0 + wc - wm
    for i, phase in enumerate(PHASES[::-1]):
        for m in (1, -1):
            y = m * (y_in + i * (hm + GAP_C)) - (hm if m < 0 else 0)
            pad = cap(cell, xc, y, wm, hm, "left")
            stubs += [(PREV[phase], "left", pad[1], pad[3], pad[0]), (phase, "right", y, y + hm, x0 + wc + 0.6)]
    for i in range(5):
        for m in (1, -1):
            y = y_in + i * (hm + GAP_C) - GAP_C / 2
            y1, y2 = sorted((m * (y - 0.3), m * (y + 0.3)))
            stubs += [(None, "left", y1, y2, xc - 1.06), (None, "right", y1, y2, x0 - 0.6)]
    # switches beyond the outer shields, those below mirrored, with a shield on Metal5 between and
    # beyond them
    sw, ports = switch(layout, k, s)
    t = ports["top"]
    y0 = y_in + 4 * (hm + GAP_C) + 0.3                     # the MIMs of the inner switches start here
    pitch = 2 * t + GAP_U
    gates = []
    for phase, (m, slot) in SWITCHES.items():
        yc = m * (y0 + t + slot * pitch)
        place(cell, sw, x0, yc, mirror=m < 0)
        for name in ("a1", "a2", "b"):
            x1, y1, x2, y2 = ports[name]
            y1, y2 = sorted((yc + m * y1, yc + m * y2))
            stubs.append((phase, "right", y1, y2, x0 + x2) if name == "b" else (PREV[phase], "left", y1, y2, x0 + x1))
        gates.append(yc + m * (ports["gate"][1] + ports["gate"][3]) / 2)
    for y in (y0 + 2 * t + GAP_U / 2, y0 + 2 * t + pitch + GAP_U / 2):
        stubs += [(None, "right", y - 0.3, y + 0.3, x0 - 0.6), (None, "right", -y - 0.3, -y + 0.3, x0 - 0.6)]
    top = y0 + 2 * t + pitch + GAP_U / 2 + 0.3
    for x in (x0 - 1.6, x0 + wc + 0.6):
        device(cell, "ptap1", x, -top, w="1u", l=f"{2 * top:.3f}u")
    return stubs, gates, top


# ---- band decoder -----------------------------------------------------------

def decoder(layout):
    """Cell ppf_dec: the pull-down of band and three inverters, band to low_band; ground rail (ptap) along
    the bottom, vcc rail (ntap) along the top. Ports: band (Metal1 to Metal3 over the pull-down),
    low_band (Metal2 at the right edge), vcc and gnd (the rails' Metal1), width, height."""
    cell = layout.create_cell("ppf_dec")
    n = 13
    gnd, band = serpentine(cell, 0.5, 2.0, snap(R_RETURN / n), n, RET_PITCH)
    box(cell, "Metal1", gnd[0], 0.5, gnd[2], gnd[3])
    yn, yp, y_mid = 2.2, 10.5, 8.85            # nmos row, pmos row, the wires between the rows
    x = 0.5 + n * RET_PITCH + 1.5
    xs = []
    for wn, gn, wp, gp in DECODER:
        xs.append(x)
        gate_n, sn, dn = mos(cell, "nmosHV", x, yn, wn / gn, gn, up=True)
        gate_p, sp, dp = mos(cell, "pmosHV", x, yp, wp / gp, gp)
        box(cell, "Metal1", x + 0.34, gate_n[1], x + 0.79, gate_p[3])                   # input, joining the gates
        box(cell, "Metal1", x - 0.6, y_mid - 0.2, x + 0.79, y_mid + 0.2)
        via(cell, "Metal1", "Metal2", x - 0.6, y_mid - 0.2, x, y_mid + 0.2)             # entered from the left
        for strip in sn:
            box(cell, "Metal1", strip[0], 0.5, strip[2], yn)
        for strip in sp:
            box(cell, "Metal1", strip[0], strip[3], strip[2], 16.6)
        for strip in dn:
            pad1(cell, strip, yn + wn / gn - 0.7, yn + wn / gn - 0.1)
        for strip in dp:                                                  # drains joined on Metal2
            pad1(cell, strip, yp + 0.1, yp + 0.7)
            cx = (strip[0] + strip[2]) / 2
            box(cell, "Metal2", cx - 0.145, min(y_mid - 0.2, yn + wn / gn - 0.7), cx + 0.145, yp + 0.7)
        x += 0.3 + max(gn, gp) * FP + 2.5
    width = x
    for a, b in zip(xs, xs[1:] + [width]):                                 # each output to the next input
        box(cell, "Metal2", a + 0.9, y_mid - 0.2, b, y_mid + 0.2)
    band = (band[0] - 0.02, band[3], band[2] + 0.02, band[3] + 0.6)
    box(cell, "Metal1", band[0], band[1] - 0.3, band[2], band[3])
    via(cell, "Metal1", "Metal3", *band)
    box(cell, "Metal2", band[0], y_mid - 0.2, band[2], band[3])
    box(cell, "Metal2", band[0], y_mid - 0.2, xs[0], y_mid + 0.2)
    device(cell, "ptap1", 0, 0, w=f"{width:.3f}u", l="0.8u")
    x1 = 0.5 + n * RET_PITCH + 0.5
    device(cell, "ntap1", x1, 16.5, w=f"{width - x1 - 0.5:.3f}u", l="1u")
    box(cell, "NWell", x1 - 0.24, yp - 1.2, width - 0.26, 17.74)
    box(cell, "ThickGateOx", x1 - 0.3, 1.1, width - 0.3, 16.15)
    return cell, {"band": band, "low_band": (width - 0.5, y_mid - 0.2, width, y_mid + 0.2),
                  "vcc": (x1, 16.53, width - 0.5, 17.47), "gnd": (0, 0.03, width, 0.77), "width": width, "height": 18.0}


# ---- the filter -------------------------------------------------------------

def track(bus, phase):
    """x range of the track of phase in the bus that starts at x = bus."""
    x = bus + TRACKS.index(phase) * (TW + SW + 2 * SG) + SW + SG
    return x, x + TW


def stub(cell, bus, phase, side, y1, y2, x):
    """A device at x to its track (a shield to the bus's shields, phase None), across the whole bus:
    on Metal3 from a device right of the bus, on Metal5 from one left of it."""
    metal, lower = ("Metal3", "Metal3") if side == "left" else ("Metal5", "Metal4")
    box(cell, metal, bus if side == "left" else x, y1, x if side == "left" else bus + BUS_W, y2)
    if phase:
        t1, t2 = track(bus, phase)
        cut_array(cell, lower, t1, y1, t2, y2)
    else:
        for i in range(5):
            xs = bus + i * (TW + SW + 2 * SG)
            cut_array(cell, lower, xs, y1, xs + SW, y2)


def draw(layout):
    """Draws cell ppf and its sub-cells into layout (technology sg13g2) and returns ppf. PINS then holds
    its ports; x runs from 0 to the width, y from -h/2 to h/2."""
    PINS.clear()
    cell = layout.create_cell("ppf")
    buses, cols, x = [], [], XIN
    for s in STAGES:
        buses.append(x)
        cols.append(x + BUS_W + LEFT)
        x += BUS_W + LEFT + s["wc"] + (RIGHT_LAST if s is STAGES[-1] else RIGHT)
    buses.append(x)
    width = x + BUS_W + XOUT
    done = [column(cell, layout, k + 1, s, cols[k], CAPS_Y_LAST if k == len(STAGES) - 1 else CAPS_Y)
            for k, s in enumerate(STAGES)]
    tops = [top for _, _, top in done]
    y_line = tops[1] + 1.0                    # low_band on Metal2, from stage 1 over stage 2 to the decoder
    y_rail = max(tops[0], y_line + 0.4) + 1.0  # ground rails on Metal1 and Metal3 along top and bottom
    y_edge = y_rail + 2.0
    dec, dp = decoder(layout)
    xd, yd = cols[2] - LEFT + 2.0, tops[2] + 3.0
    assert yd + dp["height"] + 0.3 < y_line - 0.4, "no room for the decoder"
    place(cell, dec, xd, yd)
    # buses: tracks as far as the devices they serve, shields from rail to rail (bus 3: to the decoder)
    reach = [tops[0], max(tops[:2]), max(tops[1:]), tops[2]]
    for j, bus in enumerate(buses):
        for t in TRACKS:
            t1, t2 = track(bus, t)
            box(cell, "Metal4", t1, -reach[j], t2, reach[j])
        hi = y_rail + 1.5 if j < 3 else yd + 0.75
        for i in range(5):
            xs = bus + i * (TW + SW + 2 * SG)
            box(cell, "Metal4", xs, -y_rail - 1.5, xs + SW, hi)
            cut_array(cell, "Metal3", xs, -y_rail - 1.5, xs + SW, -y_rail - 0.9)
            if j < 3:
                cut_array(cell, "Metal3", xs, hi - 0.6, xs + SW, hi)
            else:
                via(cell, "Metal1", "Metal4", xs, hi - 0.6, xs + SW, hi)
    for y1, x2 in ((-y_edge, width), (y_rail, xd - 1.6)):
        box(cell, "Metal1", 0, y1, x2, y1 + 2.0)
        box(cell, "Metal3", 0, y1, x2, y1 + 2.0)
        for x in range(1, int(x2) - 1, 6):
            via(cell, "Metal1", "Metal3", x, y1 + 0.3, x + 1.2, y1 + 1.7)
    # columns: stubs into the buses, gate trunks, ptap strips on to the rails
    x_lb = xd + dp["width"] + 0.2
    for k, (stubs, gates, top) in enumerate(done):
        for phase, side, y1, y2, x in stubs:
            stub(cell, buses[k] if side == "left" else buses[k + 1], phase, side, y1, y2, x)
        # The trunk reaches as far below the lowest gate as above the highest, so that the stubs of
        # every switch cross it over their whole height.
        xt = cols[k] + STAGES[k]["wc"] + 2.2
        y_trunk = y_line + 0.4 if k < 2 else yd - 1.1
        box(cell, "Metal2", xt, -y_trunk, xt + 0.8, y_trunk)
        for xs in (cols[k] - 1.52, cols[k] + STAGES[k]["wc"] + 0.68):
            box(cell, "Metal1", xs, -y_edge, xs + 0.84, y_edge if k < 2 else yd + 0.5)
    box(cell, "Metal2", cols[0] + STAGES[0]["wc"] + 2.2, y_line - 0.4, x_lb + 0.6, y_line + 0.4)
    box(cell, "Metal2", x_lb, yd - 1.9, x_lb + 0.6, y_line + 0.4)
    box(cell, "Metal2", cols[2] + STAGES[2]["wc"] + 2.2, yd - 1.9, x_lb + 0.6, yd - 1.1)
    box(cell, "Metal2", xd + dp["low_band"][0], yd + dp["low_band"][1], x_lb + 0.6, yd + dp["low_band"][3])
    box(cell, "Metal1", xd - 1.6, yd, xd - 0.2, y_edge)                                 # decoder ground: the top rail,
    box(cell, "Metal1", xd - 0.2, yd + dp["gnd"][1], width, yd + dp["gnd"][3])          # stage 3 and bus 3
    # inputs: bus 0 holds in_p, in_n, q_tie, q_tie; the two q_tie tracks joined at both ends
    for y in (-reach[0] + 0.1, reach[0] - 2.1):
        box(cell, "Metal5", track(buses[0], "qn")[0], y, track(buses[0], "qp")[1], y + 2.0)
        for t in ("qn", "qp"):
            cut_array(cell, "Metal4", track(buses[0], t)[0], y, track(buses[0], t)[1], y + 2.0)
    for phase, tie, m in (("ip", "qp", 1), ("in", "qn", -1)):
        y = m * IN_Y
        port(cell, INPUTS[phase], 0, y - 1.0, 2.0, y + 1.0)
        box(cell, "Metal3", 0, y - 1.0, XIN - 1.0, y + 1.0)
        via(cell, "Metal3", "Metal5", XIN - 1.8, y - 1.0, XIN - 1.0, y + 1.0)
        stub(cell, buses[0], phase, "right", y - 1.0, y + 1.0, XIN - 1.8)
        yr = y - m * 3.0 - (1.0 if m > 0 else 0.0)                          # the tie resistor, to q_tie
        left, right = resistor(cell, 4.0, yr, *R_TIE)
        via(cell, "Metal1", "Metal3", 2.4, yr + 0.02, 3.87, yr + 0.98)
        box(cell, "Metal3", 2.4, min(yr, y), 3.6, max(yr + 1.0, y))
        via(cell, "Metal1", "Metal5", right[0], yr + 0.02, right[0] + 1.2, yr + 0.98)
        stub(cell, buses[0], tie, "right", yr + 0.02, yr + 0.98, right[0] + 1.2)
    # outputs from the tracks of bus 3 to the right edge, across the whole bus
    for phase, y in OUT_Y.items():
        stub(cell, buses[3], phase, "left", y - OUT_W / 2, y + OUT_W / 2, width)
        port(cell, OUTPUTS[phase], width - 2.0, y - OUT_W / 2, width, y + OUT_W / 2)
    # band, vcc and gnd on the top edge
    band, vcc = dp["band"], dp["vcc"]
    xb = xd + (band[0] + band[2]) / 2
    box(cell, "Metal3", xd + band[0], yd + band[1], xd + band[2], y_edge)
    port(cell, "band", xb - 1.0, y_edge - 2.0, xb + 1.0, y_edge)
    xv = xd + (vcc[0] + vcc[2]) / 2
    via(cell, "Metal1", "Metal3", xv - 1.0, yd + vcc[1], xv + 1.0, yd + vcc[3])
    box(cell, "Metal3", xv - 1.0, yd + vcc[1], xv + 1.0, y_edge)
    port(cell, "vcc", xv - 1.0, y_edge - 2.0, xv + 1.0, y_edge)
    port(cell, "gnd", 2.0, y_rail, 6.0, y_edge)
    return cell


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = draw(layout)
    layout.write(globals().get("out", "build/gds/ppf.gds"))
    outline = cell.dbbox()
    print(f"ppf: {outline.width():.2f} x {outline.height():.2f} um = {outline.width() * outline.height():.0f} um2, "
          f"x {outline.left:g} to {outline.right:g}, y {outline.bottom:g} to {outline.top:g}")
    for name, (metal, x1, y1, x2, y2) in PINS.items():
        print(f"  {name:6s} {metal}  ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f})")
