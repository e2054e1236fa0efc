# ======================================================================
# pair.py   PD12T pair layout: two bitcells mirrored about the write foot
# ======================================================================
#
# The pair places bitcell 0 mirrored on the left, the write foot (MD and
# MXU on X) in the middle and bitcell 1 on the right. Each bitcell brings X
# to the edge that faces the foot on a met1 strap, which runs on through the
# foot. The foot is an inverter on WWL drawn in fingers: MD in the n region
# above the substrate tap, MXU in the n-well, each in as few fingers as its
# row holds, on common gate places; a poly bar across the gap between them
# joins the gates, and a bar under the WWL rail carries the pad. The drains
# are li1 columns that meet the X strap, MD's sources run to the substrate
# tap and MXU's to the n-well tap. Row lines and taps run on through the foot; column lines stay
# in their bitcells.

import math
from pathlib import Path
from types import SimpleNamespace

from atitune import sizing as sizing_file
from atitune.layout import pd12t, tech
from atitune.layout.tech import CONTACT, SD_END, SD_SHARED, on_grid

CELL = "pd12t_pair"
HALF = CONTACT // 2

# The foot's diffusion keeps this far from the foot's edges, so that it is
# a diffusion spacing from the bitcells' diffusion, which starts an n-well
# enclosure inside their edges
FOOT_EDGE = tech.DIFF_SPACE - tech.NWELL_ENCLOSE

# Ports of the pair, as in cells/pd12t_pair.spice
PORTS = ("RBL0", "RWLB0", "WLA0", "WLB0", "RBL1", "RWLB1", "WLA1", "WLB1",
         "RWL", "WWL", "X", "Q0", "QB0", "Q1", "QB1", "VDD", "VSS")

# Bitcell labels that become a pair port of each bitcell
PER_CELL = ("RBL", "RWLB", "WLA", "WLB", "Q", "QB")


# ----------------------------------------------------------------------
# Foot
# ----------------------------------------------------------------------

def fingers(width_nm, count):
    """Finger widths on the grid that add up to width_nm, wider ones first."""
    if width_nm % tech.GRID or count < 1:
        raise ValueError(f"cannot split {width_nm} nm into {count} fingers on the "
                         f"{tech.GRID} nm grid")
    steps = width_nm // tech.GRID
    base, extra = divmod(steps, count)
    return [(base + (1 if index < extra else 0)) * tech.GRID for index in range(count)]


def foot_plan(sizing, plan):
    """Rows, finger count and finger widths of the foot for one sizing."""
    down, up = sizing["foot_down"], sizing["foot_up"]
    for name, device in (("foot_down", down), ("foot_up", up)):
        if device.w_nm <= 0 or device.l_nm <= 0:
            raise ValueError(f"{name}: size must be positive, got w={device.w} l={device.l}")
    foot = {}
    # MD between the substrate tap and the n-well, MXU from the bitcell's
    # p row up to a poly contact spacing under the WWL pad
    foot["n_bottom"] = plan["tap_top"] + tech.DIFF_SPACE
    foot["n_top"] = plan["p_bottom"] - tech.NWELL_ENCLOSE - tech.NWELL_NDIFF_SPACE
    foot["p_bottom"] = plan["p_bottom"]
    foot["p_top"] = plan["wwl_y"] - tech.POLY_CONTACT_PDIFF
    room_n = foot["n_top"] - foot["n_bottom"]
    room_p = foot["p_top"] - foot["p_bottom"]
    # Each device in as few fingers as its row holds, from the first gate on.
    # A row is at least twice the narrowest width high, so no finger is
    # narrower than a device may be.
    foot["down"] = fingers(down.w_nm, math.ceil(down.w_nm / room_n))
    foot["up"] = fingers(up.w_nm, math.ceil(up.w_nm / room_p))
    count = max(len(foot["down"]), len(foot["up"]))
    foot["count"] = count
    if min(foot["down"] + foot["up"]) < sizing_file.W_MIN_NM:
        raise ValueError(f"foot fingers under {sizing_file.W_MIN_NM} nm: MD {foot['down']}, "
                         f"MXU {foot['up']}")
    foot["L"] = max(down.l_nm, up.l_nm)
    foot["pitch"] = foot["L"] + SD_SHARED
    foot["gates"] = [FOOT_EDGE + SD_END + index * foot["pitch"] for index in range(count)]
    foot["width"] = foot["gates"][-1] + foot["L"] + SD_END + FOOT_EDGE
    return foot


def draw_foot(sizing, plan):
    """The foot in its own coordinates, x from 0 to its width, y as the
    bitcell's. Taps, implants and the X strap reach into the bitcells on
    both sides, where they merge with the bitcells' own."""
    down, up = sizing["foot_down"], sizing["foot_up"]
    foot = foot_plan(sizing, plan)
    cell = pd12t.Drawing("pd12t_foot")
    width, gates, L = foot["width"], foot["gates"], foot["L"]
    n_bottom, n_top = foot["n_bottom"], foot["n_top"]
    p_bottom, p_top = foot["p_bottom"], foot["p_top"]
    grid = tech.GRID

    # Fingers: MD bottom-aligned above the tap, MXU bottom-aligned on the p row
    def finger(device, w_nm):
        return SimpleNamespace(l_nm=device.l_nm, w_nm=w_nm)

    # Source and drain places, common to both devices: sources at even
    # places, drains (X) at odd. A device with fewer fingers ends at its
    # last place with the end enclosure of its contacts.
    places = [gates[0] - tech.CONTACT_GATE - HALF]
    places += [x + L + SD_SHARED // 2 for x in gates[:-1]]
    places.append(gates[-1] + L + tech.CONTACT_GATE + HALF)
    places = [on_grid(x) for x in places]
    end = HALF + tech.DIFF_ENCLOSE_END + 5

    count_n, count_p = len(foot["down"]), len(foot["up"])
    pd12t.row(cell, [(x, finger(down, w)) for x, w in zip(gates, foot["down"])],
              lambda device: n_bottom, places[count_n] + end)
    pd12t.row(cell, [(x, finger(up, w)) for x, w in zip(gates, foot["up"])],
              lambda device: p_bottom, places[count_p] + end)

    # Gates: a poly bar across the gap between MD and MXU joins every
    # finger of both, and a bar under the WWL rail, over MXU's fingers,
    # carries the pad. Each finger's poly runs from its diffusion to a bar.
    # The bar runs on under the pad, since the pad lies right of MXU's only
    # finger when MD has more fingers or a longer gate.
    wwl_y = plan["wwl_y"]
    bar_low, bar_high = wwl_y - tech.POLY_ENCLOSE, wwl_y + CONTACT + tech.POLY_ENCLOSE
    gap_low = n_bottom + max(foot["down"]) + tech.POLY_ENDCAP
    gap_high = p_bottom - tech.POLY_ENDCAP
    cell.box("poly", gates[0], gap_low, gates[-1] + L, gap_high)
    for x, w in zip(gates, foot["down"]):
        cell.box("poly", x, n_bottom + w, x + down.l_nm, gap_low)
    for x, w in zip(gates, foot["up"]):
        cell.box("poly", x, p_bottom + w, x + up.l_nm, bar_high)
    drains = [x for index, x in enumerate(places) if index % 2 and index <= count_p]
    pad_x = drains[len(drains) // 2] - HALF
    bar_right = max(gates[count_p - 1] + up.l_nm, pad_x + CONTACT + tech.POLY_ENCLOSE_END)
    cell.box("poly", gates[0], bar_low, bar_right, bar_high)

    # Source and drain columns
    narrow_n, narrow_p = min(foot["down"]), min(foot["up"])
    tap_li_low = plan["tap_bottom"] + 60 + CONTACT
    ntap_li_high = plan["ntap_bottom"] + 60 + CONTACT
    x_y = (plan["x_low"] + plan["x_high"]) // 2
    x_li_low = x_y - HALF - tech.LI_END
    for index, x in enumerate(places):
        n_col = p_col = None
        if index <= count_n:
            n_col = cell.column(x, n_bottom, n_bottom + narrow_n, False)
        if index <= count_p:
            p_col = cell.column(x, p_bottom, p_bottom + narrow_p, False)
        if index % 2 == 0:
            if n_col:
                cell.wire("li1", (x, tap_li_low - grid), (x, n_col["li_bottom"] + grid))
            if p_col:
                cell.wire("li1", (x, p_col["li_top"] - grid), (x, ntap_li_high))
        else:
            low = n_col["li_bottom"] + grid if n_col else x_li_low
            high = p_col["li_top"] - grid if p_col else x_li_low + CONTACT + 2 * tech.LI_END
            cell.wire("li1", (x, low), (x, high))
            cell.stack(x - HALF, x_y - HALF)

    # WWL pad on the bar above the middle drain of MXU, up to the WWL rail
    cell.pad(pad_x, wwl_y)
    cell.stack(pad_x, wwl_y)

    # Taps, joined to the bitcells' taps on both sides
    ptap = (-tech.TAP_EDGE, plan["tap_bottom"], width + tech.TAP_EDGE, plan["tap_top"])
    edge_n = tech.NWELL_ENCLOSE
    ntap = (-edge_n, plan["ntap_bottom"], width + edge_n, plan["ntap_top"])
    for x0, y0, x1, y1 in (ptap, ntap):
        cell.box("tap", x0, y0, x1, y1)
        inset = tech.TAP_ENCLOSE - tech.LI_END
        cell.box("li1", x0 - inset, y0 + 60, x1 + inset, y0 + 60 + CONTACT)
        count = (width - 2 * FOOT_EDGE - CONTACT) // 360 + 1
        start = (width - (count - 1) * 360 - CONTACT) // 2
        for index in range(count):
            x = on_grid(start + index * 360)
            cell.box("licon", x, y0 + 60, x + CONTACT, y0 + 60 + CONTACT)
            cell.box("mcon", x, y0 + 60, x + CONTACT, y0 + 60 + CONTACT)

    # Implants and well, reaching the bitcells' own
    implant = tech.IMPLANT_ENCLOSE
    reach = tech.NWELL_ENCLOSE - implant
    top = plan["top"]
    cell.box("psdm", 0, 0, width, plan["tap_top"] + implant)
    # MD's implant covers the bitcells' n row too, so that where MD is narrow
    # the two implants do not meet in a neck narrower than the implant width
    n_implant_top = max(n_bottom + max(foot["down"]), plan["n_top"]) + implant
    cell.box("nsdm", -reach, n_bottom - implant, width + reach, n_implant_top)
    cell.box("psdm", -reach, p_bottom - implant, width + reach,
             p_bottom + max(foot["up"]) + implant)
    cell.box("nsdm", -reach, plan["ntap_bottom"] - implant, width + reach, top)
    cell.box("nwell", 0, p_bottom - tech.NWELL_ENCLOSE, width, top)

    # Row rails and the X strap on met1
    for low, high in plan["rails"].values():
        cell.wire("met1", (0, (low + high) // 2), (width, (low + high) // 2))
    cell.box("met1", 0, 0, width, plan["tap_bottom"])
    cell.box("met1", 0, plan["ntap_top"], width, top)
    cell.wire("met1", (0, x_y), (width, x_y))
    cell.label("met1", "X", width // 2, x_y)

    cell.finish_npc()
    return cell.design, foot


# ----------------------------------------------------------------------
# Pair
# ----------------------------------------------------------------------

def mirror_x(box, axis):
    layer, x0, y0, x1, y1 = box
    return layer, 2 * axis - x1, y0, 2 * axis - x0, y1


def shift(box, dx, dy=0):
    layer, x0, y0, x1, y1 = box
    return layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy


def draw(sizing):
    """Boxes, labels and plan of the pair, in nm, flat.

    Bitcell 0 is the bitcell mirrored about its left edge and moved right
    by its width, so that its left edge (the X side) faces the foot.
    """
    cell_design, plan = pd12t.draw(sizing)
    foot_design, foot = draw_foot(sizing, plan)
    cell_width = plan["right"] - plan["left"]
    foot_width = foot["width"]
    cell_boxes = [box for box in tech.flatten(cell_design) if box[0] != "boundary"]
    cell_labels = tech.labels(cell_design)

    boxes = []
    labels = []
    # Bitcell 0, mirrored: x -> cell_width - x
    for box in cell_boxes:
        boxes.append(shift(mirror_x(box, 0), cell_width))
    # Foot
    for box in tech.flatten(foot_design):
        boxes.append(shift(box, cell_width))
    # Bitcell 1
    offset = cell_width + foot_width
    for box in cell_boxes:
        boxes.append(shift(box, offset))

    for layer, text, x, y in cell_labels:
        if text in PER_CELL:
            labels.append((layer, text + "0", cell_width - x, y))
            labels.append((layer, text + "1", offset + x, y))
        elif text in ("RWL", "WWL", "VDD", "VSS"):
            labels.append((layer, text, offset + x, y))
    for layer, text, x, y in tech.labels(foot_design):
        labels.append((layer, text, cell_width + x, y))

    pair = {"width": 2 * cell_width + foot_width, "height": plan["top"],
            "cell_width": cell_width, "foot": foot, "cell": plan}
    boxes.append(("boundary", 0, 0, pair["width"], pair["height"]))
    return boxes, labels, pair


def bbox_um(sizing):
    """Pair width and height in um."""
    _, _, pair = draw(sizing)
    return pair["width"] / 1000, pair["height"] / 1000


def write_flat_gds(draw_cell, cellname, sizing_path, out_path):
    """Draw a flat cell from a sizing file and write its GDS."""
    devices = sizing_file.load(sizing_path)
    boxes, labels, _ = draw_cell(devices)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    tech.write_boxes(boxes, labels, out_path, cellname)
    return out_path


def write_gds(sizing_path, out_path):
    return write_flat_gds(draw, CELL, sizing_path, out_path)
