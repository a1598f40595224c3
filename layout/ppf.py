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
# A column holds, from the top, the switches of ip and qp, four capacitor
# halves, ten resistor rows, four capacitor halves, the switches of qn and in.
# Resistors and capacitors are split in halves placed ip qp in qn qn in qp ip
# about the centre line, at the right of the column, near the stage's output
# node; the rows have a shorted dummy at each end. Grounded shields lie between
# the stubs of any two rows, and on Metal5 between any two capacitor halves or
# switches, so that every phase sees the same neighbours. A switch is a stack
# ca/2, cb, ca/2 with its transistor and both returns under it. The band
# decoder sits above stage 3. Origin: left edge, on the horizontal centre line,
# about which the outputs are placed symmetrically.

import math
import pya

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

# ---- pin plan ---------------------------------------------------------------

PIN_METAL = "Metal3"        # every port
OUT_PITCH = 10.0            # right edge, from the top: i_p, i_n, q_n, q_p at 15, 5, -5, -15
IN_Y = 8.0                  # left edge: in_p at +8, in_n at -8; vcc, band, gnd on the top edge
PINS = {}                   # name -> (metal, x1, y1, x2, y2) in um, filled by draw()

# ---- layers and rules -------------------------------------------------------

GRID = 0.005
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "TGO": (44, 0),
          "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
          "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUTS = {"M1": ("V1", 0.19, 0.29, 0.05), "M2": ("V2", 0.19, 0.29, 0.05), "M3": ("V3", 0.19, 0.29, 0.05),
        "M4": ("V4", 0.19, 0.29, 0.05), "M5": ("TV1", 0.42, 0.42, 0.42)}  # cut above: size, space, enclosure
GAP_SW, GAP_C, GAP_U = 2.4, 3.0, 3.6  # between MIMs: in a switch, between halves and between switches
WS, FP = 10.0, 0.83         # switch finger width; nmosHV finger pitch at l = 0.45
RET_PITCH = 0.7             # return strips; their pSD, SalBlock and EXTBlock merge
ROW = 3.4                   # resistor rows, far enough apart for their shields
TW, SW, SG = 1.5, 0.6, 2.0  # bus track, shield, and the gap between them
BUS_W = 4 * (TW + SW + 2 * SG) + SW
LEFT, RIGHT = 2.6, 3.2      # column margins, bus to MIM
XIN, XOUT = 12.0, 4.0       # input and output margins


def snap(v):
    return round(v / GRID) * GRID


class Pen:
    """Rectangles, cut arrays and kit devices in one cell, in um."""

    def __init__(self, cell):
        self.cell, self.ly = cell, cell.layout()

    def box(self, layer, x1, y1, x2, y2, purpose=None):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        number, datatype = LAYERS[layer]
        self.cell.shapes(self.ly.layer(number, datatype if purpose is None else purpose)).insert(pya.DBox(x1, y1, x2, y2))

    def cuts(self, layer, x1, y1, x2, y2, size=0.19, space=0.29):
        """A centred array of square cuts inside the box."""
        nx = max(1, int((x2 - x1 + space + 1e-6) // (size + space)))
        ny = max(1, int((y2 - y1 + space + 1e-6) // (size + space)))
        x0 = snap((x1 + x2 - nx * size - (nx - 1) * space) / 2)
        y0 = snap((y1 + y2 - ny * size - (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * (size + space), y0 + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def via(self, lo, hi, x1, y1, x2, y2):
        """Metals lo to hi over the box, joined by cut arrays."""
        for metal in METALS[METALS.index(lo):METALS.index(hi) + 1]:
            self.box(metal, x1, y1, x2, y2)
        for metal in METALS[METALS.index(lo):METALS.index(hi)]:
            cut, size, space, e = CUTS[metal]
            self.cuts(cut, x1 + e, y1 + e, x2 - e, y2 - e, size, space)

    def device(self, name, x, y, rot=0, **params):
        """A PCell of SG13_dev with its origin at (x, y), turned by rot degrees."""
        cell = self.ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        self.place(cell, x, y, rot=rot)

    def place(self, cell, x, y, rot=0, mirror=False):
        """A cell, mirrored about its x axis if asked."""
        trans = pya.DCplxTrans(1, rot, mirror, pya.DVector(snap(x), snap(y)))
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def pin(self, name, x1, y1, x2, y2):
        """A port on PIN_METAL: metal, pin shape and label; recorded in PINS."""
        layer = "M" + PIN_METAL[-1]
        self.box(layer, x1, y1, x2, y2)
        self.box(layer, x1, y1, x2, y2, purpose=2)
        text = pya.DText(name, snap((x1 + x2) / 2), snap((y1 + y2) / 2))
        self.cell.shapes(self.ly.layer(LAYERS[layer][0], 25)).insert(text)
        PINS[name] = (PIN_METAL, snap(x1), snap(y1), snap(x2), snap(y2))


# ---- devices ----------------------------------------------------------------

def cap(p, x, y, w, h, side):
    """cmim with its MIM from (x, y) to (x + w, y + h); the top plate taken out to the left down to Metal3,
    or to the right onto Metal5. Returns that pad."""
    p.device("cmim", x, y, w=f"{w:.3f}u", l=f"{h:.3f}u")
    hs = min(h - 0.14, 2.4)
    y1, y2 = y + h / 2 - hs / 2, y + h / 2 + hs / 2
    if side == "left":
        p.box("TM1", x - 2.0, y1, x + 1.0, y2)
        p.via("M3", "M5", x - 1.68, y1, x - 1.06, y2)
        p.cuts("TV1", x - 1.58, y1 + 0.42, x - 1.16, y2 - 0.42, 0.42, 0.42)
        return (x - 1.68, y1, x - 1.06, y2)
    p.box("TM1", x + w - 1.0, y1, x + w + 2.0, y2)
    p.box("M5", x + w + 1.06, y1, x + w + 1.68, y2)
    p.cuts("TV1", x + w + 1.16, y1 + 0.42, x + w + 1.58, y2 - 0.42, 0.42, 0.42)
    return (x + w + 1.06, y1, x + w + 1.68, y2)


def resistor(p, x, y, w, l, vertical=False):
    """rppd with its body from (x, y), along x (w high) or along y (w wide). Returns its two M1 heads."""
    if vertical:
        p.device("rppd", x, y, w=f"{w:g}u", l=f"{l:.3f}u")
        return (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13), (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)
    p.device("rppd", x + l, y, rot=90, w=f"{w:g}u", l=f"{l:.3f}u")
    return (x - 0.43, y + 0.02, x - 0.13, y + w - 0.02), (x + l + 0.13, y + 0.02, x + l + 0.43, y + w - 0.02)


def serpentine(p, x, y, l, n, step):
    """n vertical strips of rppd 0.5u, l long, from (x, y) and step apart, in series (n odd).
    Returns the free heads: the bottom one of the first strip and the top one of the last."""
    heads = [resistor(p, x + j * step, y, 0.5, l, vertical=True) for j in range(n)]
    for j in range(n - 1):
        a, b = heads[j][j % 2 == 0], heads[j + 1][j % 2 == 0]
        p.box("M1", min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
    return heads[0][0], heads[-1][1]


def mos(p, kind, x, y, ws, ng, up=False):
    """nmosHV or pmosHV, ng fingers of ws from (x, y), its gates joined and contacted below the fingers
    (above if up). Returns the gate's M1 strip and the M1 strips of the sources and of the drains."""
    wa = 0.3 + ng * FP
    p.device(kind, x, y, w=f"{ng * ws:g}u", ws=f"{ws:g}u", l="0.45u", ng=str(ng))
    s, edge = (-1, y + ws) if up else (1, y)
    p.box("GatPoly", x + 0.34, edge - s * 0.62, x + wa - 0.34, edge - s * 0.18)
    for i in range(ng):
        p.box("Cont", x + 0.485 + i * FP, edge - s * 0.55, x + 0.645 + i * FP, edge - s * 0.39)
    gate = (x + 0.34, min(edge - s * 0.95, edge - s * 0.34), x + wa - 0.34, max(edge - s * 0.95, edge - s * 0.34))
    p.box("M1", *gate)
    strips = [(x + 0.07 + i * FP, y, x + 0.23 + i * FP, y + ws) for i in range(ng + 1)]
    return gate, strips[0::2], strips[1::2]


def pad1(p, strip, y1, y2):
    """A Via1 onto a 0.16 um source or drain strip, between y1 and y2."""
    cx = (strip[0] + strip[2]) / 2
    p.box("M1", cx - 0.145, y1, cx + 0.145, y2)
    p.cuts("V1", cx - 0.145, y1 + 0.05, cx + 0.145, y2 - 0.05)


# ---- band switch ------------------------------------------------------------

def switch(layout, k, s):
    """Cell ppf_sw<k>, one band switch: MIMs from x = 0, centre at y = 0. The halves of ca above and below
    cb; under cb the transistor; the returns of plate_a and plate_b at the left and right, the ground rail
    of the ptaps reaching the column's ptap strips at x = -0.68 and wc + 0.68. Ports: a1, a2 (the top
    plates of ca on Metal3), b (that of cb on Metal5), gate (Metal2), top (half the height of the MIMs)."""
    cell = layout.create_cell(f"ppf_sw{k}")
    p = Pen(cell)
    wc, ha, hb = s["wc"], s["ca"], s["cb"]
    yb, top = hb / 2, hb / 2 + GAP_SW + s["ca"]
    ports = {"a1": cap(p, 0, yb + GAP_SW, wc, ha, "left"), "b": cap(p, 0, -yb, wc, hb, "right"),
             "a2": cap(p, 0, -top, wc, ha, "left"), "top": top}
    # returns: an odd count of strips, ground at the foot of the first, the plate at the head of the last
    n = math.ceil(R_RETURN / (2 * top - 2.4))
    n += 1 - n % 2
    l = snap(R_RETURN / n)
    xa, xb = 0.4, wc - 0.9
    gnd, plate = serpentine(p, xa, -l / 2, l, n, RET_PITCH)                # plate_a, from the left
    assert plate[3] > yb + GAP_SW - 0.3, "the return of plate_a ends under cb"
    p.box("M1", -0.68, gnd[1], gnd[2], gnd[3])
    p.box("M1", plate[0], plate[1], plate[2], plate[3] + 0.6)
    p.via("M1", "M5", plate[0] - 0.02, plate[3] + 0.1, plate[2] + 0.02, plate[3] + 0.6)
    gnd, plate = serpentine(p, xb, -l / 2, l, n, -RET_PITCH)               # plate_b, from the right
    p.box("M1", gnd[0], gnd[1], wc + 0.68, gnd[3])
    p.box("M1", plate[0], plate[1], plate[2], plate[3] + 0.6)
    p.via("M1", "M4", plate[0] - 0.02, plate[3] + 0.1, plate[2] + 0.02, plate[3] + 0.6)
    p.box("M4", plate[0] - 0.02, yb - 0.6, plate[2] + 0.02, plate[3] + 0.6)  # down to cb
    p.via("M4", "M5", plate[0] - 0.02, yb - 0.6, plate[2] + 0.02, yb - 0.1)
    # the transistor in parts, with a ptap before, between and after them
    counts = [s["nf"] // s["parts"] + (i < s["nf"] % s["parts"]) for i in range(s["parts"])]
    width = sum(0.3 + c * FP for c in counts) + 2.0 * s["parts"] + 1.4
    x, y = snap(wc / 2 - width / 2), snap(0.8 - WS / 2)
    assert xa + n * RET_PITCH + 0.5 < x and x + width < xb - (n - 1) * RET_PITCH - 0.5, "returns and switch overlap"
    p.box("M1", -0.68, y - 1.6, wc + 0.68, y - 1.2)                         # ground rail
    p.box("M2", x + 1.74, y - 0.95, wc + 3.0, y - 0.34)                     # gate, out to the right
    ports["gate"] = (wc + 2.2, y - 0.95, wc + 3.0, y - 0.34)
    for c in counts + [0]:
        p.device("ptap1", x, y, w="0.8u", l=f"{WS:g}u")
        p.box("M1", x + 0.08, y - 1.6, x + 0.72, y + WS - 0.03)
        x += 1.4
        if not c:
            break
        wa = 0.3 + c * FP
        gate, sources, drains = mos(p, "nmosHV", x, y, WS, c)
        p.cuts("V1", gate[0] + 0.05, gate[1] + 0.05, gate[2] - 0.05, gate[3] - 0.05)
        for strip in sources:
            pad1(p, strip, y + WS - 1.0, y + WS - 0.4)
        for strip in drains:
            pad1(p, strip, y + 0.4, y + 1.0)
        p.box("M2", x, y + WS - 1.0, x + wa, y + WS - 0.4)                 # sources: plate_a
        p.box("M2", x, y + 0.4, x + wa, y + 1.0)                           # drains: plate_b
        m = max(2, int(wa // 4) + 1)
        for i in range(m):
            cx = x + 0.3 + (wa - 0.6) * i / (m - 1)
            p.via("M2", "M5", cx - 0.3, y + 0.4, cx + 0.3, y + 1.0)         # up into cb
            if i < m - 1:
                cx = x + 0.3 + (wa - 0.6) * (i + 0.5) / (m - 1)
                p.via("M2", "M4", cx - 0.3, y + WS - 1.0, cx + 0.3, y + WS - 0.4)
                p.box("M4", cx - 0.3, -yb - GAP_SW - 0.6, cx + 0.3, yb + GAP_SW + 0.6)
                for ye in (yb + GAP_SW, -yb - GAP_SW):                      # into both halves of ca
                    p.via("M4", "M5", cx - 0.3, ye - 0.6, cx + 0.3, ye + 0.6)
        x += wa + 0.6
    return cell, ports


# ---- one stage --------------------------------------------------------------

def column(p, layout, k, s, x0):
    """Stage k with its MIMs from x0; the column runs from x0 - LEFT to x0 + wc + RIGHT. Returns its stubs
    (phase, or None for a shield; side, y1, y2, x): to the left bus on Metal3 from x, to the right bus on
    Metal5 from x; the y of its switches' gates; and the half height of its ptap strips."""
    wc, (wm, hm), rl = s["wc"], s["cm"], s["r_l"]
    stubs = []
    # resistor rows at the right, near the stage's output node: a dummy at each end, shorted and grounded,
    # the halves ip qp in qn qn in qp ip between, a shield between the stubs of any two rows
    xr = x0 + wc - rl - 1.4
    for j, phase in enumerate(["dummy"] + PHASES + PHASES[::-1] + ["dummy"]):
        y = (4.5 - j) * ROW - 1.0
        left, right = resistor(p, xr, y, 2.0, rl)
        if j:
            y1, y2 = y + 1.0 + ROW / 2 - 0.2, y + 1.0 + ROW / 2 + 0.2
            stubs += [(None, "left", y1, y2, xr - 0.13), (None, "right", y1, y2, xr + rl + 0.13)]
        if phase == "dummy":
            p.box("M1", x0 - 0.68, y + 0.02, right[2], y + 1.98)
            continue
        p.via("M1", "M3", xr - 1.3, y + 0.3, xr - 0.13, y + 1.7)
        p.via("M1", "M5", xr + rl + 0.13, y + 0.3, xr + rl + 1.3, y + 1.7)
        stubs += [(phase, "left", y + 0.3, y + 1.7, xr - 1.3), (phase, "right", y + 0.3, y + 1.7, xr + rl + 1.3)]
    # capacitor halves at the right, outermost first: ip qp in qn | rows | qn in qp ip; a shield on
    # Metal5 between any two, across the column and the bus
    y_in, xc = 4.5 * ROW + 1.0 + GAP_C, x0 + wc - wm
    for i, phase in enumerate(PHASES[::-1]):
        for m in (1, -1):
            y = m * (y_in + i * (hm + GAP_C)) - (hm if m < 0 else 0)
            pad = cap(p, xc, y, wm, hm, "left")
            stubs += [(PREV[phase], "left", pad[1], pad[3], pad[0]), (phase, "right", y, y + hm, x0 + wc + 0.6)]
    for i in range(5):
        for m in (1, -1):
            y = y_in + i * (hm + GAP_C) - GAP_C / 2
            y1, y2 = sorted((m * (y - 0.3), m * (y + 0.3)))
            stubs += [(None, "left", y1, y2, xc - 1.06), (None, "right", y1, y2, x0 - 0.6)]
    # switches beyond the outer shields, qp and ip above, qn and in below (mirrored), with a shield on
    # Metal5 between and beyond them
    cell, ports = switch(layout, k, s)
    t = ports["top"]
    y0 = y_in + 4 * (hm + GAP_C) + 0.3                     # the MIMs of the inner switches start here
    pitch = 2 * t + GAP_U
    gates = []
    for phase, yc in (("qp", y0 + t), ("ip", y0 + t + pitch), ("qn", -y0 - t), ("in", -y0 - t - pitch)):
        m = 1 if yc > 0 else -1
        p.place(cell, x0, yc, mirror=m < 0)
        for name in ("a1", "a2", "b"):
            x1, y1, x2, y2 = ports[name]
            y1, y2 = sorted((yc + m * y1, yc + m * y2))
            stubs.append((phase, "right", y1, y2, x0 + x2) if name == "b" else (PREV[phase], "left", y1, y2, x0 + x1))
        gates.append(yc + m * (ports["gate"][1] + ports["gate"][3]) / 2)
    for y in (y0 + 2 * t + GAP_U / 2, y0 + 2 * t + pitch + GAP_U / 2):
        stubs += [(None, "right", y - 0.3, y + 0.3, x0 - 0.6), (None, "right", -y - 0.3, -y + 0.3, x0 - 0.6)]
    top = y0 + 2 * t + pitch + GAP_U / 2 + 0.3
    for x in (x0 - 1.6, x0 + wc + 0.6):
        p.device("ptap1", x, -top, w="1u", l=f"{2 * top:.3f}u")
    return stubs, gates, top


# ---- band decoder -----------------------------------------------------------

def decoder(layout):
    """Cell ppf_dec: the pull-down of band and three inverters, band to low_band; ground rail (ptap) along
    the bottom, vcc rail (ntap) along the top. Ports: band (Metal1 to Metal3 over the pull-down),
    low_band (Metal2 at the right edge), vcc and gnd (the rails' Metal1), width, height."""
    cell = layout.create_cell("ppf_dec")
    p = Pen(cell)
    n = 13
    gnd, band = serpentine(p, 0.5, 2.0, snap(R_RETURN / n), n, RET_PITCH)
    p.box("M1", gnd[0], 0.5, gnd[2], gnd[3])
    yn, yp, y_mid = 2.2, 10.5, 8.85            # nmos row, pmos row, the wires between the rows
    x = 0.5 + n * RET_PITCH + 1.5
    xs = []
    for wn, gn, wp, gp in DECODER:
        xs.append(x)
        gate_n, sn, dn = mos(p, "nmosHV", x, yn, wn / gn, gn, up=True)
        gate_p, sp, dp = mos(p, "pmosHV", x, yp, wp / gp, gp)
        p.box("M1", x + 0.34, gate_n[1], x + 0.79, gate_p[3])              # input, joining the gates
        p.box("M1", x - 0.6, y_mid - 0.2, x + 0.79, y_mid + 0.2)
        p.via("M1", "M2", x - 0.6, y_mid - 0.2, x, y_mid + 0.2)            # entered from the left
        for strip in sn:
            p.box("M1", strip[0], 0.5, strip[2], yn)
        for strip in sp:
            p.box("M1", strip[0], strip[3], strip[2], 16.6)
        for strip in dn:
            pad1(p, strip, yn + wn / gn - 0.7, yn + wn / gn - 0.1)
        for strip in dp:                                                  # drains joined on Metal2
            pad1(p, strip, yp + 0.1, yp + 0.7)
            cx = (strip[0] + strip[2]) / 2
            p.box("M2", cx - 0.145, min(y_mid - 0.2, yn + wn / gn - 0.7), cx + 0.145, yp + 0.7)
        x += 0.3 + max(gn, gp) * FP + 2.5
    width = x
    for a, b in zip(xs, xs[1:] + [width]):                                 # each output to the next input
        p.box("M2", a + 0.9, y_mid - 0.2, b, y_mid + 0.2)
    band = (band[0] - 0.02, band[3], band[2] + 0.02, band[3] + 0.6)
    p.box("M1", band[0], band[1] - 0.3, band[2], band[3])
    p.via("M1", "M3", *band)
    p.box("M2", band[0], y_mid - 0.2, band[2], band[3])
    p.box("M2", band[0], y_mid - 0.2, xs[0], y_mid + 0.2)
    p.device("ptap1", 0, 0, w=f"{width:.3f}u", l="0.8u")
    x1 = 0.5 + n * RET_PITCH + 0.5
    p.device("ntap1", x1, 16.5, w=f"{width - x1 - 0.5:.3f}u", l="1u")
    p.box("NWell", x1 - 0.24, yp - 1.2, width - 0.26, 17.74)
    p.box("TGO", x1 - 0.3, 1.1, width - 0.3, 16.15)
    return cell, {"band": band, "low_band": (width - 0.5, y_mid - 0.2, width, y_mid + 0.2),
                  "vcc": (x1, 16.53, width - 0.5, 17.47), "gnd": (0, 0.03, width, 0.77), "width": width, "height": 18.0}


# ---- the filter -------------------------------------------------------------

def track(bus, phase):
    """x range of the track of phase in the bus that starts at x = bus."""
    x = bus + TRACKS.index(phase) * (TW + SW + 2 * SG) + SW + SG
    return x, x + TW


def stub(p, bus, phase, side, y1, y2, x):
    """A device at x to its track (a shield to the bus's shields, phase None), across the whole bus:
    on Metal3 from a device right of the bus, on Metal5 from one left of it."""
    metal, cut = ("M3", "V3") if side == "left" else ("M5", "V4")
    p.box(metal, bus if side == "left" else x, y1, x if side == "left" else bus + BUS_W, y2)
    if phase:
        t1, t2 = track(bus, phase)
        p.cuts(cut, t1 + 0.05, y1 + 0.05, t2 - 0.05, y2 - 0.05)
    else:
        for i in range(5):
            xs = bus + i * (TW + SW + 2 * SG)
            p.cuts(cut, xs + 0.05, y1 + 0.05, xs + SW - 0.05, y2 - 0.05)


def draw(layout):
    """Draws cell ppf and its sub-cells into layout (technology sg13g2) and returns ppf. PINS then holds
    its ports; x runs from 0 to the width, y from -h/2 to h/2."""
    PINS.clear()
    ppf = layout.create_cell("ppf")
    p = Pen(ppf)
    buses, cols, x = [], [], XIN
    for s in STAGES:
        buses.append(x)
        cols.append(x + BUS_W + LEFT)
        x += BUS_W + LEFT + s["wc"] + RIGHT
    buses.append(x)
    width = x + BUS_W + XOUT
    done = [column(p, layout, k + 1, s, cols[k]) for k, s in enumerate(STAGES)]
    tops = [top for _, _, top in done]
    y_line = tops[1] + 1.0                    # low_band on Metal2, from stage 1 over stage 2 to the decoder
    y_rail = max(tops[0], y_line + 0.4) + 1.0  # ground rails on Metal1 and Metal3 along top and bottom
    y_edge = y_rail + 2.0
    dec, dp = decoder(layout)
    xd, yd = cols[2] - LEFT + 2.0, tops[2] + 3.0
    assert yd + dp["height"] + 0.3 < y_line - 0.4, "no room for the decoder"
    p.place(dec, xd, yd)
    # buses: tracks as far as the devices they serve, shields from rail to rail (bus 3: to the decoder)
    reach = [tops[0], max(tops[:2]), max(tops[1:]), tops[2]]
    for j, bus in enumerate(buses):
        for t in TRACKS:
            t1, t2 = track(bus, t)
            p.box("M4", t1, -reach[j], t2, reach[j])
        hi = y_rail + 1.5 if j < 3 else yd + 0.75
        for i in range(5):
            xs = bus + i * (TW + SW + 2 * SG)
            p.box("M4", xs, -y_rail - 1.5, xs + SW, hi)
            p.cuts("V3", xs + 0.05, -y_rail - 1.45, xs + SW - 0.05, -y_rail - 0.95)
            if j < 3:
                p.cuts("V3", xs + 0.05, hi - 0.55, xs + SW - 0.05, hi - 0.05)
            else:
                p.via("M1", "M4", xs, hi - 0.6, xs + SW, hi)
    for y1, x2 in ((-y_edge, width), (y_rail, xd - 1.6)):
        p.box("M1", 0, y1, x2, y1 + 2.0)
        p.box("M3", 0, y1, x2, y1 + 2.0)
        for x in range(1, int(x2) - 1, 6):
            p.via("M1", "M3", x, y1 + 0.3, x + 1.2, y1 + 1.7)
    # columns: stubs into the buses, gate trunks, ptap strips on to the rails
    x_lb = xd + dp["width"] + 0.2
    for k, (stubs, gates, top) in enumerate(done):
        for phase, side, y1, y2, x in stubs:
            stub(p, buses[k] if side == "left" else buses[k + 1], phase, side, y1, y2, x)
        xt = cols[k] + STAGES[k]["wc"] + 2.2
        p.box("M2", xt, min(gates) - 0.4, xt + 0.8, y_line + 0.4 if k < 2 else yd - 1.1)
        for xs in (cols[k] - 1.52, cols[k] + STAGES[k]["wc"] + 0.68):
            p.box("M1", xs, -y_edge, xs + 0.84, y_edge if k < 2 else yd + 0.5)
    p.box("M2", cols[0] + STAGES[0]["wc"] + 2.2, y_line - 0.4, x_lb + 0.6, y_line + 0.4)
    p.box("M2", x_lb, yd - 1.9, x_lb + 0.6, y_line + 0.4)
    p.box("M2", cols[2] + STAGES[2]["wc"] + 2.2, yd - 1.9, x_lb + 0.6, yd - 1.1)
    p.box("M2", xd + dp["low_band"][0], yd + dp["low_band"][1], x_lb + 0.6, yd + dp["low_band"][3])
    p.box("M1", xd - 1.6, yd, xd - 0.2, y_edge)                             # decoder ground: the top rail,
    p.box("M1", xd - 0.2, yd + dp["gnd"][1], width, yd + dp["gnd"][3])     # stage 3 and bus 3
    # inputs: bus 0 holds in_p, in_n, q_tie, q_tie; the two q_tie tracks joined at both ends
    for y in (-reach[0] + 0.1, reach[0] - 2.1):
        p.box("M5", track(buses[0], "qn")[0], y, track(buses[0], "qp")[1], y + 2.0)
        for t in ("qn", "qp"):
            p.cuts("V4", track(buses[0], t)[0] + 0.05, y + 0.05, track(buses[0], t)[1] - 0.05, y + 1.95)
    for phase, tie, m in (("ip", "qp", 1), ("in", "qn", -1)):
        y = m * IN_Y
        p.pin(INPUTS[phase], 0, y - 1.0, 2.0, y + 1.0)
        p.box("M3", 0, y - 1.0, XIN - 1.0, y + 1.0)
        p.via("M3", "M5", XIN - 1.8, y - 1.0, XIN - 1.0, y + 1.0)
        stub(p, buses[0], phase, "right", y - 1.0, y + 1.0, XIN - 1.8)
        yr = y - m * 3.0 - (1.0 if m > 0 else 0.0)                          # the tie resistor, to q_tie
        left, right = resistor(p, 4.0, yr, *R_TIE)
        p.via("M1", "M3", 2.4, yr + 0.02, 3.87, yr + 0.98)
        p.box("M3", 2.4, min(yr, y), 3.6, max(yr + 1.0, y))
        p.via("M1", "M5", right[0], yr + 0.02, right[0] + 1.2, yr + 0.98)
        stub(p, buses[0], tie, "right", yr + 0.02, yr + 0.98, right[0] + 1.2)
    # outputs from the tracks of bus 3 to the right edge, across the whole bus
    for phase, i in (("ip", 1.5), ("in", 0.5), ("qn", -0.5), ("qp", -1.5)):
        y = i * OUT_PITCH
        stub(p, buses[3], phase, "left", y - 1.0, y + 1.0, width)
        p.pin(OUTPUTS[phase], width - 2.0, y - 1.0, width, y + 1.0)
    # band, vcc and gnd on the top edge
    band, vcc = dp["band"], dp["vcc"]
    xb = xd + (band[0] + band[2]) / 2
    p.box("M3", xd + band[0], yd + band[1], xd + band[2], y_edge)
    p.pin("band", xb - 1.0, y_edge - 2.0, xb + 1.0, y_edge)
    xv = xd + (vcc[0] + vcc[2]) / 2
    p.via("M1", "M3", xv - 1.0, yd + vcc[1], xv + 1.0, yd + vcc[3])
    p.box("M3", xv - 1.0, yd + vcc[1], xv + 1.0, y_edge)
    p.pin("vcc", xv - 1.0, y_edge - 2.0, xv + 1.0, y_edge)
    p.pin("gnd", 2.0, y_rail, 6.0, y_edge)
    return ppf


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = draw(layout)
    layout.write(globals().get("out", "build/gds/ppf.gds"))
    box = cell.dbbox()
    print(f"ppf: {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2, "
          f"x {box.left:g} to {box.right:g}, y {box.bottom:g} to {box.top:g}")
    for name, (metal, x1, y1, x2, y2) in PINS.items():
        print(f"  {name:6s} {metal}  ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f})")
