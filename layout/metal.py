# ----------------------------------------------------------------------------
# metal.py    SG13G2 layers, wires, vias and pins
# ----------------------------------------------------------------------------

import pya

# ---- layers -----------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1":      (8, 0),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "TopVia2":     (133, 0),
    "TopMetal2":   (134, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut between a metal and the one above: name, size, space, enclosure below, above
CUTS = {
    "Metal1":    ("Via1",    0.19, 0.29, 0.05, 0.05),
    "Metal2":    ("Via2",    0.19, 0.29, 0.05, 0.05),
    "Metal3":    ("Via3",    0.19, 0.29, 0.05, 0.05),
    "Metal4":    ("Via4",    0.19, 0.29, 0.05, 0.05),
    "Metal5":    ("TopVia1", 0.42, 0.42, 0.10, 0.42),
    "TopMetal1": ("TopVia2", 0.90, 1.06, 0.50, 0.50),
}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def layer(layout, name, purpose=None):
    number, datatype = LAYERS[name]
    if purpose is not None:
        datatype = purpose
    return layout.layer(number, datatype)


# ---- shapes -----------------------------------------------------------------

def box(cell, name, x1, y1, x2, y2, purpose=None):
    """Rectangle in um, corners in any order."""
    layout = cell.layout()
    left, right = sorted((snap(x1), snap(x2)))
    bottom, top = sorted((snap(y1), snap(y2)))
    shape = pya.DBox(left, bottom, right, top)
    cell.shapes(layer(layout, name, purpose)).insert(shape)
    return shape


def hwire(cell, name, x1, x2, y, width):
    """Horizontal wire centred on y."""
    return box(cell, name, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, name, x, y1, y2, width):
    """Vertical wire centred on x."""
    return box(cell, name, x - width / 2, y1, x + width / 2, y2)


# ---- vias -------------------------------------------------------------------

def cut_array(cell, lower, x1, y1, x2, y2):
    """Fill the overlap box of two metals with as many cuts as fit."""
    margin = max(CUTS[lower][3:])
    left, right = sorted((x1, x2))
    bottom, top = sorted((y1, y2))
    cuts(cell, lower, left + margin, bottom + margin, right - margin, top - margin)


def cuts(cell, lower, x1, y1, x2, y2):
    """As many cuts above the metal lower as fit inside the box, centred."""
    name, size, space, below, above = CUTS[lower]
    left, right = sorted((x1, x2))
    bottom, top = sorted((y1, y2))
    room_x = right - left
    room_y = top - bottom
    if room_x < size - 1e-9 or room_y < size - 1e-9:
        raise ValueError(f"no room for {name} in {left:.3f},{bottom:.3f} {right:.3f},{top:.3f}")

    def fit(room, gap):
        return int((room - size + 1e-9) // (size + gap)) + 1

    # Arrays of more than three by three need the wider space.
    if name.startswith("Via"):
        count_x, count_y = fit(room_x, 0.22), fit(room_y, 0.22)
        if count_x > 3 and count_y > 3:
            count_x, count_y = fit(room_x, space), fit(room_y, space)
        else:
            space = 0.22
    else:
        count_x, count_y = fit(room_x, space), fit(room_y, space)

    span_x = count_x * size + (count_x - 1) * space
    span_y = count_y * size + (count_y - 1) * space
    start_x = snap((left + right - span_x) / 2)
    start_y = snap((bottom + top - span_y) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * snap(size + space)
            y = start_y + j * snap(size + space)
            box(cell, name, x, y, x + size, y + size)


def via(cell, lower, upper, x1, y1, x2, y2):
    """Stack of cuts and landing metal between two metals over one box."""
    first, last = sorted((METALS.index(lower), METALS.index(upper)))
    for index in range(first, last + 1):
        box(cell, METALS[index], x1, y1, x2, y2)
        if index < last:
            cut_array(cell, METALS[index], x1, y1, x2, y2)


# ---- kit devices --------------------------------------------------------------

def device(cell, name, x, y, rotation=0, **params):
    """A PCell of SG13_dev with its origin at (x, y); parameters as strings such as '2u'."""
    child = cell.layout().create_cell(name, "SG13_dev", {key: str(text) for key, text in params.items()})
    if child is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}; is KLAYOUT_PATH set to the kit?")
    place(cell, child, x, y, rotation)
    return child


def place(cell, child, x, y, rotation=0, mirror=False):
    """An instance of child, mirrored about its x axis first if asked."""
    trans = pya.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
    cell.insert(pya.DCellInstArray(child.cell_index(), trans))


# ---- pins and labels --------------------------------------------------------

def pin(cell, name, metal, x1, y1, x2, y2):
    """Port: metal, its pin shape and a label at its centre."""
    box(cell, metal, x1, y1, x2, y2)
    box(cell, metal, x1, y1, x2, y2, purpose=2)
    label(cell, name, metal, (x1 + x2) / 2, (y1 + y2) / 2, purpose=2)


def label(cell, name, metal, x, y, purpose=25):
    """Net name on a metal; purpose 25 names a net without making a port."""
    layout = cell.layout()
    text = pya.DText(name, snap(x), snap(y))
    text.size = 0.2
    cell.shapes(layer(layout, metal, purpose)).insert(text)


def pins_of(cell):
    """Pin labels of a cell's own shapes: name -> (metal, DBox of the metal under it)."""
    layout = cell.layout()
    found = {}
    for metal in METALS:
        number, _ = LAYERS[metal]
        for purpose in (2, 25, 0):
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in cell.shapes(index).each(pya.Shapes.STexts):
                text = shape.dtext
                if text.string in found:
                    continue
                found[text.string] = (metal, metal_under(cell, metal, text.x, text.y))
    return found


def metal_under(cell, metal, x, y):
    layout = cell.layout()
    point = pya.DPoint(x, y)
    for purpose in (2, 0):
        index = layout.find_layer(*(LAYERS[metal][0], purpose))
        if index is None:
            continue
        for shape in cell.shapes(index).each(pya.Shapes.SBoxes | pya.Shapes.SPolygons):
            if shape.dbbox().contains(point):
                return shape.dbbox()
    return pya.DBox(x, y, x, y)
