# ======================================================================
# pd12t.py   PD12T bitcell layout generator
# ======================================================================

from pathlib import Path

from laygo2.object.physical import Text

from atitune import sizing as sizing_file
from atitune.layout import tech
from atitune.layout.tech import (CONTACT, LI_END, MET1_ENCLOSE_END, NPC_ENCLOSE,
                                 POLY_ENCLOSE, POLY_ENCLOSE_END, POLY_ENDCAP, SD_END,
                                 on_grid, rect)

CELL = "pd12t"
HALF = CONTACT // 2


# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

class Drawing:
    """Collects laygo2 instances and rectangles of one cell."""

    def __init__(self, name):
        self.design = tech.new_design(name)
        self.grid = tech.placement_grid()
        self.routing = {layer: tech.routing_grid(layer, width)
                        for layer, width in tech.WIRE_WIDTH.items()}
        self.npc = []
        self.count = 0

    def _name(self, prefix):
        self.count += 1
        return f"{prefix}{self.count}"

    def place(self, kind, x, y, **params):
        params["kind"] = kind
        instance = tech.TEMPLATES[kind].generate(name=self._name(kind), params=params)
        self.design.place(instance, self.grid, [x // tech.GRID, y // tech.GRID])
        return instance

    def box(self, layer, x0, y0, x1, y1):
        self.design.append(rect([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]],
                                layer))

    def wire(self, layer, start, stop):
        """Straight wire between two centre points on the routing grid."""
        points = [[x // tech.GRID, y // tech.GRID] for x, y in (start, stop)]
        if any(value % tech.GRID for point in (start, stop) for value in point):
            raise ValueError(f"{layer} wire {start} to {stop} is off the {tech.GRID} nm grid")
        self.design.append(self.routing[layer].route(mn=points))

    def label(self, layer, text, x, y):
        self.design.append(Text(xy=[[x, y], [x, y]], layer=[layer, "label"], text=text))

    def mos(self, gate_x, bottom, l, w, sd_left, sd_right):
        self.place("mos", gate_x, bottom, l=l, w=w, sd_left=sd_left, sd_right=sd_right)

    def column(self, center_x, y0, y1, top_aligned):
        """Diffusion contacts between y0 and y1, packed from one edge."""
        count = tech.contacts_in(y1 - y0)
        pitch = 2 * CONTACT
        height = count * CONTACT + (count - 1) * CONTACT
        if top_aligned:
            bottom = y1 - tech.DIFF_ENCLOSE - height
        else:
            bottom = y0 + tech.DIFF_ENCLOSE
        self.place("contacts", center_x - HALF, bottom, count=count)
        return {"bottom": bottom, "top": bottom + height, "pitch": pitch,
                "li_bottom": bottom - LI_END, "li_top": bottom + height + LI_END}

    def pad(self, licon_x, licon_y):
        """Poly landing with one contact; npc is merged at the end."""
        self.place("poly_pad", licon_x, licon_y)
        self.npc.append([licon_x - NPC_ENCLOSE, licon_y - NPC_ENCLOSE,
                         licon_x + CONTACT + NPC_ENCLOSE, licon_y + CONTACT + NPC_ENCLOSE])

    def stack(self, x, y, met2=False):
        """mcon (and via) with its metal landings, lower left of the mcon at x, y."""
        self.place("via_stack", x, y, met2=met2)

    def finish_npc(self):
        """Merge npc pieces closer than the npc spacing into one box."""
        boxes = [list(box) for box in self.npc]
        merged = True
        while merged:
            merged = False
            for i in range(len(boxes)):
                for j in range(i + 1, len(boxes)):
                    a, b = boxes[i], boxes[j]
                    dx = max(a[0] - b[2], b[0] - a[2], 0)
                    dy = max(a[1] - b[3], b[1] - a[3], 0)
                    if dx < tech.NPC_SPACE and dy < tech.NPC_SPACE:
                        boxes[i] = [min(a[0], b[0]), min(a[1], b[1]),
                                    max(a[2], b[2]), max(a[3], b[3])]
                        del boxes[j]
                        merged = True
                        break
                if merged:
                    break
        for box in boxes:
            self.box("npc", *box)


# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

def floorplan(devices):
    """Column edges and row heights in nm for one sizing."""
    cut, up, down = devices["cutoff"], devices["pullup"], devices["pulldown"]
    access, read1, read2 = devices["access"], devices["read1"], devices["read2"]
    hvt = cut.model.endswith("_hvt")

    plan = {"hvt": hvt}
    shared = tech.SD_SHARED_HVT if hvt else tech.SD_SHARED
    plan["shared"] = shared
    plan["L1"] = max(cut.l_nm, access.l_nm)
    plan["L2"] = max(up.l_nm, down.l_nm)
    plan["L3"] = plan["L2"]
    plan["L4"] = plan["L1"]

    # Columns, left edges
    plan["X1"] = SD_END + tech.NWELL_ENCLOSE
    plan["X2"] = plan["X1"] + plan["L1"] + shared
    right2 = plan["X2"] + plan["L2"]

    # Between the cross-coupled gates: the Q contact, the QB pad, the Q pad
    plan["q_x"] = right2 + tech.CONTACT_GATE + HALF
    plan["qb_pad_x"] = plan["q_x"] + HALF + tech.LI_SPACE + LI_END
    plan["q_pad_x"] = (plan["qb_pad_x"] + CONTACT + 2 * POLY_ENCLOSE_END
                       + tech.POLY_SPACE)
    plan["X3"] = plan["q_pad_x"] + CONTACT + POLY_ENCLOSE_END
    plan["X3"] = max(plan["X3"], right2 + 2 * SD_END + tech.DIFF_SPACE)
    plan["X4"] = plan["X3"] + plan["L3"] + shared
    right4 = plan["X4"] + plan["L4"]

    # Read stack, to the right of the storage devices
    plan["X5"] = right4 + SD_END + tech.DIFF_SPACE + SD_END
    plan["X6"] = plan["X5"] + read2.l_nm + tech.SD_SHARED
    plan["read_right"] = plan["X6"] + read1.l_nm + SD_END

    # Rows, from the substrate tap up. The tap and the read diffusion keep
    # half the diffusion spacing from the cell's edges, so that cells abut
    # and mirror into an array.
    plan["tap_bottom"] = tech.TAP_EDGE
    plan["tap_top"] = plan["tap_bottom"] + 290
    plan["pad_y"] = plan["tap_top"] + tech.POLY_CONTACT_PDIFF
    widest_n = max(access.w_nm, down.w_nm, read1.w_nm, read2.w_nm)
    plan["n_top"] = plan["pad_y"] + CONTACT + 215 + widest_n
    plan["q_y"] = plan["n_top"] + 300
    plan["qb_y"] = plan["q_y"] + 340
    plan["p_bottom"] = plan["qb_y"] + 330
    plan["p2_bottom"] = plan["p_bottom"] + max(cut.w_nm + 2 * POLY_ENDCAP + tech.POLY_SPACE,
                                               up.w_nm + tech.DIFF_SPACE,
                                               cut.w_nm + tech.DIFF_SPACE)
    plan["p2_top"] = plan["p2_bottom"] + cut.w_nm
    plan["wwl_y"] = plan["p2_top"] + POLY_ENDCAP + POLY_ENCLOSE
    plan["ntap_bottom"] = plan["p2_top"] + 550
    plan["ntap_top"] = plan["ntap_bottom"] + 290
    plan["top"] = plan["ntap_top"] + tech.NWELL_ENCLOSE
    plan["left"] = 0
    plan["right"] = max(right4 + SD_END + tech.NWELL_ENCLOSE,
                        plan["read_right"] + tech.TAP_EDGE)
    return plan


def row(cell, gates, bottom_of, right_end=None):
    """Gates sharing one diffusion, with the notch of unequal widths placed
    at least SD_MIN from the wider gate. Magic measures the overhang of the
    wider device from its gate to the notch."""
    edges = []
    for (left_x, left), (right_x, right) in zip(gates, gates[1:]):
        low, high = left_x + left.l_nm, right_x
        if left.w_nm > right.w_nm:
            edges.append(low + max(tech.SD_MIN, on_grid((high - low) / 2)))
        elif right.w_nm > left.w_nm:
            edges.append(high - max(tech.SD_MIN, on_grid((high - low) / 2)))
        else:
            edges.append(low + on_grid((high - low) / 2))
    for index, (x, device) in enumerate(gates):
        start = edges[index - 1] if index else x - SD_END
        if index < len(edges):
            stop = edges[index]
        else:
            stop = right_end if right_end is not None else x + device.l_nm + SD_END
        cell.mos(x, bottom_of(device), device.l_nm, device.w_nm, x - start,
                 stop - x - device.l_nm)


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

def draw(sizing):
    devices = sizing
    cut, up, down = devices["cutoff"], devices["pullup"], devices["pulldown"]
    access, read1, read2 = devices["access"], devices["read1"], devices["read2"]
    plan = floorplan(devices)
    cell = Drawing(CELL)
    shared = plan["shared"]
    half_shared = shared // 2
    X1, X2, X3, X4 = plan["X1"], plan["X2"], plan["X3"], plan["X4"]
    X5, X6 = plan["X5"], plan["X6"]
    L1, L2, L3, L4 = plan["L1"], plan["L2"], plan["L3"], plan["L4"]
    right2, right4 = X2 + L2, X4 + L4
    n_top, p_bottom = plan["n_top"], plan["p_bottom"]
    p2_bottom, p2_top = plan["p2_bottom"], plan["p2_top"]
    q_y, qb_y = plan["q_y"], plan["qb_y"]
    left, right, top = plan["left"], plan["right"], plan["top"]
    middle23 = on_grid((right2 + X3) / 2)

    # Storage and access devices, n row top-aligned
    n_row = [(X1, access), (X2, down), (X3, down), (X4, access)]
    row(cell, n_row, lambda device: n_top - device.w_nm, right4 + SD_END)

    # Read stack
    row(cell, [(X5, read2), (X6, read1)], lambda device: n_top - device.w_nm)

    # Pull-ups and cut-off switches, p rows bottom-aligned
    row(cell, [(X1, cut), (X2, up)], lambda device: p_bottom, right2 + SD_END)
    row(cell, [(X3, up), (X4, cut)], lambda device: p_bottom, right4 + SD_END)
    p2_end = half_shared + HALF + tech.DIFF_ENCLOSE_END
    cell.mos(X1, p2_bottom, cut.l_nm, cut.w_nm, SD_END, L1 - cut.l_nm + p2_end)
    cell.mos(X4, p2_bottom, cut.l_nm, cut.w_nm, p2_end, L4 - cut.l_nm + SD_END)

    # Gate columns through the gap between the rows. A column as wide as the
    # longer gate, because a narrower one leaves a 30 nm lip of the longer
    # gate's end cap facing the cross-coupling bar inside poly spacing.
    gap_low, gap_high = n_top + POLY_ENDCAP, p_bottom - POLY_ENDCAP
    for x, length in ((X1, L1), (X2, L2), (X3, L3), (X4, L4)):
        cell.box("poly", x, gap_low, x + length, gap_high)

    # Word-line pads under the access devices
    pad_y = plan["pad_y"]
    wla_x = on_grid(X1 + access.l_nm / 2 - HALF)
    wlb_x = on_grid(X4 + access.l_nm / 2 - HALF)
    for pad_x, gate_x in ((wla_x, X1), (wlb_x, X4)):
        cell.pad(pad_x, pad_y)
        cell.box("poly", gate_x, pad_y, gate_x + access.l_nm, n_top - access.w_nm)
        cell.stack(pad_x, pad_y, met2=True)

    # Cross-coupling pads in the gap
    cell.pad(plan["qb_pad_x"], qb_y - HALF)
    cell.box("poly", X2, qb_y - 75, plan["qb_pad_x"], qb_y + 75)
    cell.pad(plan["q_pad_x"], q_y - HALF)
    cell.box("poly", plan["q_pad_x"], q_y - 75, X3 + min(down.l_nm, up.l_nm), q_y + 75)

    # Read gates: MR2 on QB, MR1 on RWL
    mr2_pad_x = on_grid(X5 + read2.l_nm / 2 - HALF)
    mr1_pad_x = X6 + POLY_ENCLOSE_END
    cell.pad(mr2_pad_x, qb_y - HALF)
    cell.box("poly", X5, n_top, X5 + read2.l_nm, qb_y)
    cell.pad(mr1_pad_x, qb_y - HALF)
    cell.box("poly", X6, n_top, X6 + read1.l_nm, qb_y)
    cell.stack(mr1_pad_x, qb_y - HALF)

    # Write word line: bridge over the second p row
    bridge_low = p2_top + POLY_ENDCAP
    cell.box("poly", X1, bridge_low, right4 - L4 + cut.l_nm, bridge_low + 150)
    cell.box("poly", X1, p2_top, X1 + cut.l_nm, bridge_low + 150)
    cell.box("poly", X4, p2_top, X4 + cut.l_nm, bridge_low + 150)
    wwl_x = on_grid((right2 + X3) / 2 - HALF)
    cell.pad(wwl_x, plan["wwl_y"])
    cell.stack(wwl_x, plan["wwl_y"])

    # Diffusion contacts
    q_n = X1 + L1 + half_shared
    qb_n = X3 + L3 + half_shared
    pl = X1 + L1 + half_shared
    pr = X3 + L3 + half_shared
    vdd_left, vdd_right = X1 - tech.CONTACT_GATE - HALF, right4 + tech.CONTACT_GATE + HALF
    qb_p = X3 - tech.CONTACT_GATE - HALF
    narrow_n = min(access.w_nm, down.w_nm)
    narrow_p = min(cut.w_nm, up.w_nm)

    x_left = cell.column(vdd_left, n_top - access.w_nm, n_top, True)
    q_col = cell.column(q_n, n_top - narrow_n, n_top, True)
    vss_col = cell.column(middle23, n_top - down.w_nm, n_top, True)
    qb_col = cell.column(qb_n, n_top - narrow_n, n_top, True)
    x_right = cell.column(vdd_right, n_top - access.w_nm, n_top, True)
    rwlb_col = cell.column(X5 - tech.CONTACT_GATE - HALF, n_top - read2.w_nm, n_top, True)
    rbl_col = cell.column(X6 + read1.l_nm + tech.CONTACT_GATE + HALF,
                          n_top - read1.w_nm, n_top, True)

    vdd_p_left = cell.column(vdd_left, p_bottom, p_bottom + cut.w_nm, False)
    pl_p = cell.column(pl, p_bottom, p_bottom + narrow_p, False)
    q_p = cell.column(plan["q_x"], p_bottom, p_bottom + up.w_nm, False)
    qb_p_col = cell.column(qb_p, p_bottom, p_bottom + up.w_nm, False)
    pr_p = cell.column(pr, p_bottom, p_bottom + narrow_p, False)
    vdd_p_right = cell.column(vdd_right, p_bottom, p_bottom + cut.w_nm, False)
    cell.column(vdd_left, p2_bottom, p2_top, False)
    pl_p2 = cell.column(pl, p2_bottom, p2_top, False)
    pr_p2 = cell.column(pr, p2_bottom, p2_top, False)
    cell.column(vdd_right, p2_bottom, p2_top, False)

    # Local li1 wiring
    ntap_bottom, ntap_top = plan["ntap_bottom"], plan["ntap_top"]
    tap_li_high = ntap_bottom + 60 + CONTACT
    grid = tech.GRID
    for x, column in ((vdd_left, vdd_p_left), (vdd_right, vdd_p_right)):
        cell.wire("li1", (x, column["li_top"] - grid), (x, tap_li_high))
    cell.wire("li1", (pl, pl_p["li_top"] - grid), (pl, pl_p2["li_bottom"] + grid))
    cell.wire("li1", (pr, pr_p["li_top"] - grid), (pr, pr_p2["li_bottom"] + grid))

    cell.wire("li1", (q_n, q_col["li_top"]), (q_n, q_y + HALF))
    cell.wire("li1", (q_n - HALF, q_y), (plan["q_pad_x"], q_y))
    cell.wire("li1", (plan["q_x"], q_y - HALF), (plan["q_x"], q_p["li_bottom"]))

    cell.wire("li1", (qb_n, qb_col["li_top"]), (qb_n, qb_y + HALF))
    cell.wire("li1", (plan["qb_pad_x"], qb_y), (mr2_pad_x + CONTACT, qb_y))
    cell.wire("li1", (qb_p, qb_y - HALF), (qb_p, qb_p_col["li_bottom"]))

    tap_high = plan["tap_top"] - 60
    cell.wire("li1", (middle23, tap_high), (middle23, vss_col["li_bottom"]))

    # Taps
    tap_left, tap_right = left + tech.TAP_EDGE, right - tech.TAP_EDGE
    cell.box("tap", tap_left, plan["tap_bottom"], tap_right, plan["tap_top"])
    ntap_left, ntap_right = X1 - SD_END, right4 + SD_END
    cell.box("tap", ntap_left, ntap_bottom, ntap_right, ntap_top)
    for low, high, y0 in ((tap_left, tap_right, plan["tap_bottom"]),
                          (ntap_left, ntap_right, ntap_bottom)):
        for x in range(low + tech.TAP_ENCLOSE, high - tech.TAP_ENCLOSE - CONTACT + 1, 360):
            cell.box("licon", x, y0 + 60, x + CONTACT, y0 + 60 + CONTACT)
            cell.box("mcon", x, y0 + 60, x + CONTACT, y0 + 60 + CONTACT)
        cell.box("li1", low + tech.TAP_ENCLOSE - LI_END, y0 + 60,
                 high - tech.TAP_ENCLOSE + LI_END, y0 + 60 + CONTACT)

    # Implants and wells
    implant = tech.IMPLANT_ENCLOSE
    # The tap implants reach the cell's edges, where they merge with the
    # next cell's
    cell.box("psdm", left, 0, right, plan["tap_top"] + implant)
    widest_n = max(access.w_nm, down.w_nm, read1.w_nm, read2.w_nm)
    cell.box("nsdm", X1 - SD_END - implant, n_top - widest_n - implant,
             right, n_top + implant)
    cell.box("psdm", X1 - SD_END - implant, p_bottom - implant,
             right4 + SD_END + implant, p2_top + implant)
    cell.box("nsdm", ntap_left - implant, ntap_bottom - implant,
             ntap_right + implant, top)
    cell.box("nwell", X1 - SD_END - tech.NWELL_ENCLOSE, p_bottom - tech.NWELL_ENCLOSE,
             right4 + SD_END + tech.NWELL_ENCLOSE, top)
    if plan["hvt"]:
        for x in (X1, X4):
            cell.box("hvtp", x - tech.HVTP_ENCLOSE, p_bottom - tech.HVTP_ENCLOSE,
                     x + cut.l_nm + tech.HVTP_ENCLOSE, p2_top + tech.HVTP_ENCLOSE)

    # Row rails on met1
    rails = {
        "VSS": (plan["tap_bottom"], plan["tap_top"]),
        "RWL": (qb_y - HALF - MET1_ENCLOSE_END, qb_y + HALF + MET1_ENCLOSE_END),
        "WWL": (plan["wwl_y"] - MET1_ENCLOSE_END, plan["wwl_y"] + CONTACT + MET1_ENCLOSE_END),
        "VDD": (ntap_bottom, ntap_top),
    }
    plan["rails"] = rails
    for name, (low, high) in rails.items():
        cell.wire("met1", (left, (low + high) // 2), (right, (low + high) // 2))
        cell.label("met1", name, left + 150, (low + high) // 2)
    # The supply rails run to the bottom and top edges, so that rows
    # mirrored about a rail share it
    cell.box("met1", left, 0, right, plan["tap_bottom"])
    cell.box("met1", left, ntap_top, right, top)

    # X to the left edge on met1
    x_low = n_top - tech.DIFF_ENCLOSE - CONTACT - MET1_ENCLOSE_END
    x_high = n_top - tech.DIFF_ENCLOSE + MET1_ENCLOSE_END
    plan["x_low"], plan["x_high"] = x_low, x_high
    for x, column in ((vdd_left, x_left), (vdd_right, x_right)):
        cell.stack(x - HALF, column["top"] - CONTACT)
    cell.wire("met1", (left, (x_low + x_high) // 2),
              (vdd_right + HALF + MET1_ENCLOSE_END + 15, (x_low + x_high) // 2))
    cell.label("met1", "X", left + 100, (x_low + x_high) // 2)

    # Storage nodes labelled on met1
    cell.stack(plan["q_x"] - HALF, q_p["bottom"])
    cell.label("met1", "Q", plan["q_x"], q_p["bottom"] + HALF)
    cell.stack(qb_p - HALF, qb_p_col["bottom"])
    cell.label("met1", "QB", qb_p, qb_p_col["bottom"] + HALF)

    # Column lines on met2
    rwlb_x = X5 - tech.CONTACT_GATE - HALF
    rbl_x = X6 + read1.l_nm + tech.CONTACT_GATE + HALF
    cell.stack(rwlb_x - HALF, rwlb_col["top"] - CONTACT, met2=True)
    cell.stack(rbl_x - HALF, rbl_col["top"] - CONTACT, met2=True)
    columns = {"WLA": wla_x + HALF, "WLB": wlb_x + HALF, "RWLB": rwlb_x, "RBL": rbl_x}
    for name, x in columns.items():
        cell.wire("met2", (x, 0), (x, top))
        cell.label("met2", name, x, top // 2)

    cell.finish_npc()
    cell.box("boundary", left, 0, right, top)
    return cell.design, plan


# ----------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------

def bbox_um(sizing):
    """Cell width and height in um."""
    _, plan = draw(sizing)
    return (plan["right"] - plan["left"]) / 1000, plan["top"] / 1000


def write_gds(sizing_path, out_path):
    devices = sizing_file.load(sizing_path)
    design, _ = draw(devices)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    tech.write_gds(design, out_path, CELL)
    return out_path
