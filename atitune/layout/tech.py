# ======================================================================
# tech.py   SKY130 technology for laygo2, logic rules
# ======================================================================

import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import CircularMapping, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Rect, Text, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

GDS_LAYERS = {
    "nwell":      (64, 20),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "licon":      (66, 44),
    "npc":        (95, 20),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "hvtp":       (78, 44),
    "li1":        (67, 20),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "via":        (68, 44),
    "met2":       (69, 20),
    "boundary":   (235, 4),
}

LABEL_LAYERS = {
    "li1":  (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
}

# ----------------------------------------------------------------------
# Rules in nm
# ----------------------------------------------------------------------

GRID = 5

POLY_WIDTH        = 150
POLY_SPACE        = 210
POLY_ENDCAP       = 130
POLY_DIFF_SPACE   = 75
DIFF_SPACE        = 270
SD_MIN            = 255
CONTACT           = 170
CONTACT_SPACE     = 170
CONTACT_GATE      = 55
DIFF_ENCLOSE      = 40
DIFF_ENCLOSE_END  = 60
POLY_ENCLOSE      = 50
POLY_ENCLOSE_END  = 80
NPC_ENCLOSE       = 100
NPC_SPACE         = 270
POLY_CONTACT_DIFF = 190
POLY_CONTACT_PDIFF = 240
LI_WIDTH          = 170
LI_SPACE          = 170
LI_ENCLOSE_END    = 80
MCON_SPACE        = 190
MET1_ENCLOSE      = 30
MET1_ENCLOSE_END  = 60
MET1_SPACE        = 140
VIA               = 150
VIA_SPACE         = 170
VIA_ENCLOSE       = 55
VIA_ENCLOSE_END   = 85
MET2_SPACE        = 140
NWELL_ENCLOSE     = 180
NWELL_NDIFF_SPACE = 340
IMPLANT_ENCLOSE   = 125
HVTP_ENCLOSE      = 180
TAP_ENCLOSE       = 120

# Taps and diffusion keep this far from a cell's edge, half the diffusion
# spacing rounded up to the grid, so that cells abut and mirror
TAP_EDGE          = 135

# li1 past the end contacts of a column or pad. 5 nm more than the rule, so
# that the smallest li1 piece clears the 0.0561 um2 area rule with margin.
LI_END = LI_ENCLOSE_END + 5

# Contacted source/drain lengths, gate edge to diffusion end or to the
# next gate
SD_END      = CONTACT_GATE + CONTACT + DIFF_ENCLOSE_END + 5
SD_SHARED   = 2 * CONTACT_GATE + CONTACT + 60
SD_SHARED_HVT = 2 * HVTP_ENCLOSE + 20


def on_grid(value):
    return int(round(value / GRID)) * GRID


def contacts_in(length):
    """Number of contacts that fit in a column of this length (nm)."""
    usable = length - 2 * DIFF_ENCLOSE - CONTACT
    if usable < 0:
        return 0
    return usable // (CONTACT + CONTACT_SPACE) + 1


# ----------------------------------------------------------------------
# Grids
# ----------------------------------------------------------------------

def placement_grid():
    fine = OneDimGrid(name="fine", scope=[0, GRID], elements=[0])
    return PlacementGrid(name="placement", vgrid=fine, hgrid=fine)


def routing_grid(layer, width):
    """Wires of one layer and width, on the 5 nm placement grid."""
    fine = OneDimGrid(name=layer + "_fine", scope=[0, GRID], elements=[0])
    widths = CircularMapping([width])
    zero = CircularMapping([0])
    layers = CircularMapping([[layer, "drawing"]], dtype=object)
    return RoutingGrid(
        name=layer, vgrid=fine, hgrid=fine, vwidth=widths, hwidth=widths,
        vextension=zero, hextension=zero, vlayer=layers, hlayer=layers,
        pin_vlayer=layers, pin_hlayer=layers, viamap=None,
        vextension0=zero, hextension0=zero,
    )


# Local li1 wiring, row rails and the X strap on met1, column lines on met2
WIRE_WIDTH = {
    "li1":  LI_WIDTH,
    "met1": 290,
    "met2": 260,
}


# ----------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------

def rect(xy, layer):
    return Rect(xy=np.array(xy, dtype=int), layer=[layer, "drawing"])


def _virtual(name, elements, params):
    boxes = np.array([element.xy for element in elements.values()])
    low = boxes[:, 0, :].min(axis=0)
    high = boxes[:, 1, :].max(axis=0)
    return VirtualInstance(
        name=name, libname="atitune", cellname=params.get("kind", "shape"),
        xy=np.array([0, 0]), native_elements=elements,
        shape=np.array([1, 1]), pitch=np.array([0, 0]),
        unit_size=high - low, pins=dict(), transform="R0", params=params,
    )


def _template(builder, name):
    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return _virtual(name, builder(params), params)

    def bbox(params):
        boxes = np.array([element.xy for element in builder(params).values()])
        return np.array([boxes[:, 0, :].min(axis=0), boxes[:, 1, :].max(axis=0)])

    return UserDefinedTemplate(bbox_func=bbox, pins_func=lambda params: dict(),
                               generate_func=generate, name=name)


def _mos(params):
    """Gate with its share of diffusion, origin at the gate's lower left."""
    length, width = params["l"], params["w"]
    left, right = params["sd_left"], params["sd_right"]
    elements = {
        "diff": rect([[-left, 0], [length + right, width]], "diff"),
        "poly": rect([[0, -POLY_ENDCAP], [length, width + POLY_ENDCAP]], "poly"),
    }
    return elements


def _contacts(params):
    """Column of contacts on diffusion, tap or poly, with li1 over them."""
    count = params["count"]
    pitch = CONTACT + params.get("space", CONTACT_SPACE)
    height = count * CONTACT + (count - 1) * (pitch - CONTACT)
    elements = {}
    for index in range(count):
        y = index * pitch
        elements[f"licon{index}"] = rect([[0, y], [CONTACT, y + CONTACT]], "licon")
    elements["li"] = rect([[0, -LI_END], [CONTACT, height + LI_END]], "li1")
    return elements


def _poly_pad(params):
    """Poly landing with one contact, origin at the contact's lower left.
    Its npc is left to the cell, which merges close pieces."""
    return {
        "poly": rect([[-POLY_ENCLOSE_END, -POLY_ENCLOSE],
                      [CONTACT + POLY_ENCLOSE_END, CONTACT + POLY_ENCLOSE]], "poly"),
        "licon": rect([[0, 0], [CONTACT, CONTACT]], "licon"),
        "li": rect([[-LI_END, 0], [CONTACT + LI_END, CONTACT]], "li1"),
    }


def _via_stack(params):
    """li1 to met1, and on to met2 when asked, origin at the mcon's lower left."""
    elements = {
        "mcon": rect([[0, 0], [CONTACT, CONTACT]], "mcon"),
        "met1": rect([[-MET1_ENCLOSE_END - 15, -MET1_ENCLOSE_END],
                      [CONTACT + MET1_ENCLOSE_END + 15, CONTACT + MET1_ENCLOSE_END]], "met1"),
    }
    if params.get("met2"):
        offset = (CONTACT - VIA) // 2
        elements["via"] = rect([[offset, offset], [offset + VIA, offset + VIA]], "via")
        elements["met2"] = rect([[offset - VIA_ENCLOSE, offset - VIA_ENCLOSE_END],
                                 [offset + VIA + VIA_ENCLOSE, offset + VIA + VIA_ENCLOSE_END]],
                                "met2")
    return elements


TEMPLATES = {
    "mos":       _template(_mos, "mos"),
    "contacts":  _template(_contacts, "contacts"),
    "poly_pad":  _template(_poly_pad, "poly_pad"),
    "via_stack": _template(_via_stack, "via_stack"),
}


# ----------------------------------------------------------------------
# Export
# ----------------------------------------------------------------------

def flatten(design):
    """Every drawn box of a laygo2 design as (layer, x0, y0, x1, y1) in nm."""
    boxes = []
    for element in design.elements.values():
        if isinstance(element, VirtualInstance):
            for native in element.native_elements.values():
                low, high = element.get_element_position(native)
                boxes.append((native.layer[0], int(low[0]), int(low[1]),
                              int(high[0]), int(high[1])))
        elif isinstance(element, Rect):
            (x0, y0), (x1, y1) = np.sort(np.asarray(element.xy), axis=0)
            grow_x, grow_y = element.hextension, element.vextension
            boxes.append((element.layer[0], int(x0 - grow_x), int(y0 - grow_y),
                          int(x1 + grow_x), int(y1 + grow_y)))
    return boxes


def labels(design):
    found = []
    for element in design.elements.values():
        if isinstance(element, Text):
            x, y = np.asarray(element.xy).reshape(-1, 2)[0]
            found.append((element.layer[0], element.text, int(x), int(y)))
    return found


def write_gds(design, path, cellname):
    """Write the design with klayout.db, since laygo2 0.6.9 cannot."""
    write_boxes(flatten(design), labels(design), path, cellname)


def write_boxes(boxes, texts, path, cellname):
    """Write boxes (layer, x0, y0, x1, y1) and labels (layer, text, x, y)
    in nm as one flat cell."""
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cellname)
    for layer, x0, y0, x1, y1 in boxes:
        index = layout.layer(*GDS_LAYERS[layer])
        cell.shapes(index).insert(kdb.Box(x0, y0, x1, y1))
    for layer, text, x, y in texts:
        index = layout.layer(*LABEL_LAYERS[layer])
        cell.shapes(index).insert(kdb.Text(text, kdb.Trans(x, y)))
    layout.write(str(path))


def new_design(name):
    return Design(name=name, libname="atitune")
