# ======================================================================
# xcap.py   capacitance of the pair's X node, drawn and extracted
# ======================================================================

import argparse
import math
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np
from scipy import ndimage

from atitune import ROOT
from atitune import sizing as sizing_file
from atitune.corners import CORNERS, LIBRARY, SPINIT, VDD
from atitune.layout import pair, tech


class XcapError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Kit values
# ----------------------------------------------------------------------

# Junction capacitance of the 1.8 V devices at tt, in fF/um2 (cjs) and
# fF/um (cjsws, cjswgs), from the kit's BSIM4 models in
# libs.tech/combined/continuous/models_fet.spice: nshort_model and
# pshort_model, equal in every bin. cjs is sw_nsd_pw_cj (1.35e-3 F/m2) and
# sw_psd_nw_cj (7.408e-4 F/m2) of continuous/parameters_fet_tt.spice, and
# the sidewall values are scaled by sw_func_psd_nw_cj, which is
# 7.408e-4 / 7.3802e-4 for the p device and 1 for the n. Both models have
# permod = 1, so pd and ps include the gate edge, which takes cjswgs, and
# the rest of the perimeter takes cjsws. The values hold at tnom (30 C);
# at 25 C tcj, tcjsw and tpb move them by under 1 %, which is left out.
PSD_NW_CJ = 7.408e-4 / 7.3802e-4

JUNCTION = {
    "n": {"cjs":    1.35,                        "mjs":    0.44,    "pbs":    0.729,
          "cjsws":  3.67354204e-2,               "mjsws":  9e-4,    "pbsws":  0.2,
          "cjswgs": 2.38232788e-1,               "mjswgs": 0.8,     "pbswgs": 0.95578},
    "p": {"cjs":    0.7408,                      "mjs":    0.34629, "pbs":    0.6587,
          "cjsws":  9.888892e-2 * PSD_NW_CJ,     "mjsws":  0.29781, "pbsws":  0.7418,
          "cjswgs": 2.39155046e-1 * PSD_NW_CJ,   "mjswgs": 0.9274,  "pbswgs": 1.4338},
}

# Wiring capacitance of a layer in aF/um2 (area) and aF/um (edge). The
# values to the substrate and over diffusion are those of the kit's Magic
# technology file sky130A.tech, section extract, style ngspice
# (defaultareacap, defaultperimeter, defaultoverlap). The values between
# poly, li1 and met1 are also in the SKY130 PDK documentation, Parasitic
# Layout Extraction, section Capacitance Values (Basic Capacitance -
# Parallel). Contacts add none, as the same document's Capacitance Rules
# (.X.1) say of the extraction.
LAYER = {
    "li1":  {"area": 36.99, "edge": 40.70,
             "over": {"poly": 94.16, "diff": 55.3}},
    "met1": {"area": 25.78, "edge": 40.57,
             "over": {"li1": 114.20, "poly": 44.81, "diff": 33.6}},
    "met2": {"area": 17.5,  "edge": 37.76,
             "over": {"met1": 133.86, "li1": 37.56, "poly": 24.50, "diff": 20.8}},
}

# Conductors from the top down, and the contacts between them
STACK = ("met2", "met1", "li1", "poly", "diff", "tap")
CONTACTS = {"via": [("met1", "met2")], "mcon": [("li1", "met1")],
            "licon": [("li1", "diff"), ("li1", "poly"), ("li1", "tap")]}

# Hold: X at the rail through MXU, WWL at 0. The n diffusion of X is
# reversed by the rail against the substrate, the p diffusion sits in the
# n-well at the rail with no bias.
HOLD_REVERSE = {"n": VDD, "p": 0.0}

# Allowed distance of the hand estimate from the extraction, of the
# extraction's total
BOUND = 0.30

COMPARED = ("diffusion_n", "diffusion_p", "wiring")


def junction_ff(polarity, area_um2, perimeter_um, gate_um, reverse_v):
    """Junction capacitance of diffusion at a reverse bias, BSIM4 with
    permod = 1."""
    table = JUNCTION[polarity]
    side_um = perimeter_um - gate_um
    if area_um2 < 0 or gate_um < 0 or side_um < -1e-9:
        raise XcapError(f"{polarity} diffusion: area {area_um2:g} um2, perimeter "
                        f"{perimeter_um:g} um, gate edge {gate_um:g} um do not fit")
    side_um = max(side_um, 0.0)

    def part(cap, grading, potential, size):
        return table[cap] * size * (1 + reverse_v / table[potential]) ** -table[grading]

    return (part("cjs", "mjs", "pbs", area_um2)
            + part("cjsws", "mjsws", "pbsws", side_um)
            + part("cjswgs", "mjswgs", "pbswgs", gate_um))


# ----------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkga])?$", re.I)


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2).lower()]
    return value


def is_piece(node, net):
    """A node of the net, or one of its pieces in Magic's resistance
    extraction (X, X__label8xn0)."""
    return node == net or node.startswith(net + "__")


def net_of(node):
    return node.split("__")[0]


def read_extracted(path, net="X", substrate="VSS"):
    """Diffusion and wiring of a net in signoff's extracted netlist.

    The diffusion holds the sums of area (um2), perimeter (um) and gate
    edge (um) over every device terminal on the net, by polarity. The
    wiring is in fF, to ground (node 0, or the substrate, which Magic
    names after the net that taps it) and to each other net."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise XcapError(f"{path.name}: cannot be read ({error.strerror})") from None

    # join continuation lines
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    diffusion = {polarity: {"area_um2": 0.0, "perimeter_um": 0.0, "gate_um": 0.0,
                            "terminals": 0} for polarity in ("n", "p")}
    ground = 0.0
    coupling = {}
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends",
                                                                           ".end"):
            continue
        kind = words[0][0].upper()
        try:
            if kind == "X":
                _device(words, net, diffusion)
            elif kind == "C":
                if len(words) < 4:
                    raise ValueError("a capacitor needs two nodes and a value")
                first, second = words[1], words[2]
                value = spice_number(words[3]) * 1e15
                if not math.isfinite(value) or value < 0:
                    raise ValueError(f"capacitance {words[3]}")
                if is_piece(first, net) and is_piece(second, net):
                    continue
                if is_piece(second, net):
                    first, second = second, first
                if not is_piece(first, net):
                    continue
                other = net_of(second)
                if second in ("0", "gnd", "GND") or other == substrate:
                    ground += value
                else:
                    coupling[other] = coupling.get(other, 0.0) + value
            elif kind == "R":
                if len(words) < 4:
                    raise ValueError("a resistor needs two nodes and a value")
            else:
                raise ValueError(f"unknown element {words[0]}")
        except (ValueError, KeyError) as error:
            raise XcapError(f"{path.name}:{number}: {error}") from None

    if not any(entry["terminals"] for entry in diffusion.values()):
        raise XcapError(f"{path.name}: no device terminal on {net}")
    if ground == 0 and not coupling:
        raise XcapError(f"{path.name}: no capacitor on {net}")
    return {"diffusion": diffusion, "ground_ff": ground, "coupling_ff": coupling}


def _device(words, net, diffusion):
    """Add a transistor's terminals on the net to the diffusion sums."""
    nodes = [word for word in words[1:] if "=" not in word]
    if not any(is_piece(node, net) for node in nodes[:-1]):
        return
    if len(nodes) != 5:
        raise ValueError(f"{words[0]}: expected four nodes and a model")
    drain, gate, source, body, model = nodes
    params = {}
    for word in words[1:]:
        if "=" in word:
            name, _, value = word.partition("=")
            params[name.lower()] = spice_number(value)
    if "nfet" in model:
        polarity = "n"
    elif "pfet" in model:
        polarity = "p"
    else:
        raise ValueError(f"{words[0]}: {model} on {net} is no transistor")
    if is_piece(gate, net) or is_piece(body, net):
        raise ValueError(f"{words[0]}: {net} on a gate or body")
    if params.get("m", 1) != 1 or params.get("nf", 1) != 1:
        raise ValueError(f"{words[0]}: a multiplier or finger count on {net}")
    for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
        if not is_piece(node, net):
            continue
        for name in (area, perimeter, "w"):
            if name not in params:
                raise ValueError(f"{words[0]}: no {name}")
        entry = diffusion[polarity]
        entry["area_um2"] += params[area]
        entry["perimeter_um"] += params[perimeter]
        entry["gate_um"] += params["w"]
        entry["terminals"] += 1


def extracted_parts(extracted):
    """Parts of the extracted X in fF at the hold bias."""
    diffusion = extracted["diffusion"]
    parts = {f"diffusion_{polarity}": junction_ff(polarity, entry["area_um2"],
                                                  entry["perimeter_um"], entry["gate_um"],
                                                  HOLD_REVERSE[polarity])
             for polarity, entry in diffusion.items()}
    parts["wiring"] = extracted["ground_ff"] + sum(extracted["coupling_ff"].values())
    return parts


# ----------------------------------------------------------------------
# Drawn geometry
# ----------------------------------------------------------------------

def _edges(mask, flag):
    """Unit edges on the boundary of mask, and how many of them have a
    flag cell outside."""
    padded = np.pad(mask, 1)
    flagged = np.pad(flag, 1)
    total = marked = 0
    for axis in (0, 1):
        for step in (1, -1):
            outside = np.roll(padded, step, axis)
            edge = padded & ~outside
            total += int(edge.sum())
            marked += int((edge & np.roll(flagged, step, axis)).sum())
    return total, marked


class Geometry:
    """Rasters of the drawn boxes on the placement grid, with the
    conductors traced from one label."""

    def __init__(self, boxes):
        boxes = [box for box in boxes if box[0] != "boundary"]
        for box in boxes:
            if any(value % tech.GRID for value in box[1:]):
                raise XcapError(f"{box[0]} box {box[1:]} is off the {tech.GRID} nm grid")
        self.x0 = min(box[1] for box in boxes)
        self.y0 = min(box[2] for box in boxes)
        width = (max(box[3] for box in boxes) - self.x0) // tech.GRID
        height = (max(box[4] for box in boxes) - self.y0) // tech.GRID
        self.masks = {}
        for layer, x0, y0, x1, y1 in boxes:
            mask = self.masks.setdefault(layer, np.zeros((width, height), bool))
            mask[(x0 - self.x0) // tech.GRID:(x1 - self.x0) // tech.GRID,
                 (y0 - self.y0) // tech.GRID:(y1 - self.y0) // tech.GRID] = True
        empty = np.zeros((width, height), bool)
        for layer in set(STACK) | set(CONTACTS) | {"nsdm", "psdm"}:
            self.masks.setdefault(layer, empty)

        # Diffusion under poly is a channel, which cuts the diffusion
        self.gate = self.masks["diff"] & self.masks["poly"]
        conductors = dict(self.masks)
        conductors["diff"] = self.masks["diff"] & ~self.masks["poly"]
        self.conductors = {layer: conductors[layer] for layer in STACK}
        self.labels = {layer: ndimage.label(mask)[0] for layer, mask in self.conductors.items()}

        # Union of the pieces that a contact joins
        parent = {}

        def find(node):
            while parent.setdefault(node, node) != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for contact, pairs in CONTACTS.items():
            cut = self.masks[contact]
            for lower, upper in pairs:
                both = cut & (self.labels[lower] > 0) & (self.labels[upper] > 0)
                for a, b in set(zip(self.labels[lower][both], self.labels[upper][both])):
                    parent[find((lower, int(a)))] = find((upper, int(b)))
        self.find = find

    def cell(self, x, y):
        return (x - self.x0) // tech.GRID, (y - self.y0) // tech.GRID

    def at(self, mask, x, y):
        column, row = self.cell(x, y)
        inside = 0 <= column < mask.shape[0] and 0 <= row < mask.shape[1]
        return bool(inside and mask[column, row])

    def net(self, layer, x, y):
        """Every conductor joined to the one under a label, as a mask per layer."""
        if not self.at(self.conductors[layer], x, y):
            raise XcapError(f"no {layer} under the label at ({x}, {y})")
        piece = self.labels[layer][self.cell(x, y)]
        root = self.find((layer, int(piece)))
        masks = {}
        for name, labels in self.labels.items():
            members = [number for number in range(1, labels.max() + 1)
                       if self.find((name, number)) == root]
            masks[name] = np.isin(labels, members)
        return masks

    def diffusion(self, net):
        """Area, perimeter and gate edge of the net's diffusion, by polarity
        and piece by piece."""
        unit = tech.GRID / 1000
        mask = net["diff"]
        n, p = mask & self.masks["nsdm"], mask & self.masks["psdm"]
        if (n & p).any() or (mask & ~(n | p)).any():
            raise XcapError("the net's diffusion is not wholly in one implant")
        pieces = []
        labels, count = ndimage.label(mask)
        for number in range(1, count + 1):
            piece = labels == number
            perimeter, gate = _edges(piece, self.gate)
            xs, ys = np.nonzero(piece)
            pieces.append({
                "polarity": "p" if p[piece].any() else "n",
                "box": (int(self.x0 + xs.min() * tech.GRID), int(self.y0 + ys.min() * tech.GRID),
                        int(self.x0 + (xs.max() + 1) * tech.GRID),
                        int(self.y0 + (ys.max() + 1) * tech.GRID)),
                "area_um2": float(piece.sum()) * unit * unit,
                "perimeter_um": perimeter * unit,
                "gate_um": gate * unit,
            })
        return pieces

    def wiring_ff(self, net, layer):
        """Area and edge capacitance of the net's wire on one layer. Each
        area cell takes the value over the nearest conductor below it, or
        the substrate; none over the net's own. An edge takes the layer's
        edge value to the substrate, unless the net's own conductor lies
        below the cell outside it."""
        values = LAYER[layer]
        mask = net[layer]
        unit = tech.GRID / 1000
        below = [name for name in STACK[STACK.index(layer) + 1:] if name != "tap"]

        covered = np.zeros_like(mask)
        own = np.zeros_like(mask)
        area_af = 0.0
        for name in below:
            present = self.conductors[name]
            hit = present & ~covered
            own |= hit & net[name]
            other = mask & hit & ~net[name]
            area_af += other.sum() * unit * unit * values["over"][name]
            covered |= present
        field = mask & ~covered
        area_af += field.sum() * unit * unit * values["area"]

        edges, shielded = _edges(mask, own)
        edge_af = (edges - shielded) * unit * values["edge"]
        return float(area_af + edge_af) / 1000


def trace(boxes, labels, net="X"):
    """Diffusion pieces and wiring (fF per layer) of the net under a label."""
    geometry = Geometry(boxes)
    found = [label for label in labels if label[1] == net]
    if not found:
        raise XcapError(f"no label {net}")
    layer, _, x, y = found[0]
    masks = geometry.net(layer, x, y)

    # a label of another net on the same conductors is a short
    for other, text, x, y in labels:
        if text != net and geometry.at(masks[other], x, y):
            raise XcapError(f"{net} is drawn joined to {text}")
    for name in ("tap", "poly"):
        if masks[name].any():
            raise XcapError(f"{net} is drawn joined to {name}")

    wiring = {name: geometry.wiring_ff(masks, name) for name in LAYER if masks[name].any()}
    return {"pieces": geometry.diffusion(masks), "wiring": wiring}


def drawn(sizing, net="X"):
    """Diffusion pieces and wiring of a net of the pair as the generator draws it."""
    boxes, labels, _ = pair.draw(sizing)
    return trace(boxes, labels, net)


def estimate(sizing):
    """Hand estimate of the capacitance of X in fF at the hold bias, in parts."""
    geometry = drawn(sizing)
    parts = {}
    for polarity in ("n", "p"):
        pieces = [piece for piece in geometry["pieces"] if piece["polarity"] == polarity]
        parts[f"diffusion_{polarity}"] = junction_ff(
            polarity, sum(piece["area_um2"] for piece in pieces),
            sum(piece["perimeter_um"] for piece in pieces),
            sum(piece["gate_um"] for piece in pieces), HOLD_REVERSE[polarity])
    for layer, value in geometry["wiring"].items():
        parts[layer] = value
    return parts


def compared(parts):
    """Parts of either side in the compared names: the diffusion of each
    polarity and the wiring."""
    result = {name: parts[name] for name in ("diffusion_n", "diffusion_p")}
    result["wiring"] = sum(value for name, value in parts.items() if name not in result)
    return result


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def largest_gap(estimated, extracted):
    """Compared part where the estimate is farthest from the extraction."""
    return max(COMPARED, key=lambda name: abs(estimated[name] - extracted[name]))


def compare(estimated, extracted, bound=BOUND):
    """Ratio of the estimate's total to the extraction's; XcapError when it
    is more than bound away from 1."""
    for side, parts in (("estimate", estimated), ("extraction", extracted)):
        missing = [name for name in COMPARED if name not in parts]
        if missing:
            raise XcapError(f"the {side} has no {', '.join(missing)}")
        bad = [name for name in COMPARED
               if not math.isfinite(parts[name]) or parts[name] < 0]
        if bad:
            raise XcapError(f"the {side} has no valid {', '.join(bad)}")
    total_estimated = sum(estimated[name] for name in COMPARED)
    total_extracted = sum(extracted[name] for name in COMPARED)
    if total_extracted <= 0:
        raise XcapError("the extraction's total is not positive")
    ratio = total_estimated / total_extracted
    if abs(ratio - 1) > bound:
        part = largest_gap(estimated, extracted)
        raise XcapError(f"X: hand estimate {total_estimated:.3f} fF is {ratio:.3f} of the "
                        f"extracted {total_extracted:.3f} fF, past 1 +- {bound:g}; the "
                        f"largest gap is {part}, {estimated[part]:.3f} against "
                        f"{extracted[part]:.3f} fF")
    return ratio


# ----------------------------------------------------------------------
# Capacitance of X in a simulation of the extracted pair
# ----------------------------------------------------------------------

# Ports of the pair held at the hold bias: row and word lines at 0, read
# lines at the rail, and the storage nodes at (Q0, Q1) = (0, 1)
HOLD = {"RBL0": "vdd", "RWLB0": "vdd", "WLA0": "0", "WLB0": "0",
        "RBL1": "vdd", "RWLB1": "vdd", "WLA1": "0", "WLB1": "0",
        "RWL": "0", "WWL": "0", "Q0": "0", "QB0": "vdd", "Q1": "vdd", "QB1": "0",
        "VDD": "vdd", "VSS": "0"}

FREQUENCIES = (1e6, 1e7, 1e8)
FREQUENCY = 1e7

# The figure at each frequency must agree with the one at FREQUENCY to
# this share, or the admittance is not that of a capacitance
FLAT = 0.01


def ac_deck(netlist, corner="tt_25"):
    process, temp = CORNERS[corner]
    lines = ["PD12T pair, capacitance of X at the hold bias",
             f".lib {LIBRARY} {process}",
             f".temp {temp}",
             ".option gmin=1e-15",
             f".param vdd={VDD}",
             f".include {netlist}",
             "XP " + " ".join(port.lower() for port in pair.PORTS) + " pd12t_pair"]
    for port, level in HOLD.items():
        value = "{vdd}" if level == "vdd" else "0"
        lines.append(f"V{port} {port.lower()} 0 {value}")
    lines += ["* X at the rail, as MXU holds it, with a unit AC drive",
              "VX x 0 dc {vdd} ac 1",
              ".control",
              "set num_threads=1",
              f"ac dec 1 {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}",
              "let cx = -imag(i(vx)) / (2 * pi * real(frequency))",
              "let fx = real(frequency)"]
    for index in range(len(FREQUENCIES)):
        lines += [f"let f{index} = fx[{index}]",
                  f"let c{index} = cx[{index}]",
                  f"echo \"xcap $&f{index} $&c{index}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_capacitance(netlist, folder, corner="tt_25"):
    """Capacitance of X in fF from an AC run of the extracted pair at the
    hold bias, with the sweep behind it.

    WWL at 0 keeps MXU on, so X cannot float. It is driven at the rail by
    a source with a unit AC part instead, and the imaginary part of its
    admittance over omega is taken. That holds the junctions and the
    wiring, and also the overlap of every device on X and the channel
    charge of MXU seen from its drain."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "xcap.sp"
    deck.write_text(ac_deck(Path(netlist).resolve(), corner))
    (folder / ".spiceinit").write_text(SPINIT.read_text())
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    output = result.stdout + result.stderr
    (folder / "xcap.out").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        raise XcapError(f"ngspice failed on {deck}:\n{output[-2000:]}")

    values = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["xcap"] and len(words) == 3:
            values[round(float(words[1]))] = float(words[2]) * 1e15
    missing = [frequency for frequency in FREQUENCIES if round(frequency) not in values]
    if missing:
        raise XcapError(f"{deck.name}: no capacitance at {missing} Hz")
    figure = values[round(FREQUENCY)]
    for frequency in FREQUENCIES:
        if abs(values[round(frequency)] - figure) > FLAT * figure:
            raise XcapError(f"{deck.name}: {values[round(frequency)]:.4g} fF at "
                            f"{frequency:g} Hz against {figure:.4g} fF at {FREQUENCY:g} Hz")
    return figure, {frequency: values[round(frequency)] for frequency in FREQUENCIES}


# ----------------------------------------------------------------------
# Fixture
# ----------------------------------------------------------------------

FIXTURE = ROOT / "tests/fixtures/pair_x_capacitance.toml"
EXTRACTED = ROOT / "build/extracted/pd12t_pair.spice"
EXTRACT_COMMAND = "signoff extract signoff/pd12t.toml pd12t_pair"
COMMAND = "python -m atitune.xcap --out tests/fixtures/pair_x_capacitance.toml"

# The total may differ from the sum of its rounded parts by this much (fF)
ROUNDING = 1e-3


def read_fixture(path=FIXTURE):
    """Extracted parts (fF) and the figures of the fixture."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise XcapError(f"{path.name}: no such file") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise XcapError(f"{path.name}: cannot be read ({error})") from None

    def number(*keys):
        value = table
        for key in keys:
            if not isinstance(value, dict) or key not in value:
                raise XcapError(f"{path.name}: no {'.'.join(keys)}")
            value = value[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise XcapError(f"{path.name}: {'.'.join(keys)} is not a capacitance ({value!r})")
        return float(value)

    for key in ("commit", "commands"):
        if not table.get(key):
            raise XcapError(f"{path.name}: no {key}")
    parts = {"diffusion_n": number("diffusion", "n", "ff"),
             "diffusion_p": number("diffusion", "p", "ff"),
             "wiring": number("wiring", "ff")}
    wiring = number("wiring", "ground_ff") + number("wiring", "coupling_ff")
    total = number("total_ff")
    if abs(wiring - parts["wiring"]) > ROUNDING or abs(sum(parts.values()) - total) > ROUNDING:
        raise XcapError(f"{path.name}: the parts do not add up to the total")
    diffusion = {polarity: {key: number("diffusion", polarity, key)
                            for key in ("area_um2", "perimeter_um", "gate_um")}
                 for polarity in ("n", "p")}
    return {"parts": parts, "total_ff": total, "diffusion": diffusion,
            "ac_ff": number("ac", "ff")}


def fixture_text(extracted, parts, ac_ff, ac_values, commit, command=COMMAND):
    diffusion = extracted["diffusion"]
    coupling = extracted["coupling_ff"]
    total = sum(parts.values())
    lines = [f"# generated by {command} from signoff's extraction on {commit}, do not edit",
             "",
             f'commit   = "{commit}"',
             f'commands = ["{EXTRACT_COMMAND}", "{command}"]',
             f"hold_v   = {VDD}",
             "",
             "# extracted capacitance of X at the hold bias, diffusion and wiring",
             f"total_ff = {total:.4f}",
             ""]
    for polarity in ("n", "p"):
        entry = diffusion[polarity]
        lines += [f"[diffusion.{polarity}]",
                  f"terminals    = {entry['terminals']}",
                  f"area_um2     = {entry['area_um2']:.5f}",
                  f"perimeter_um = {entry['perimeter_um']:.4f}",
                  f"gate_um      = {entry['gate_um']:.4f}",
                  f"reverse_v    = {HOLD_REVERSE[polarity]}",
                  f"ff           = {parts['diffusion_' + polarity]:.4f}",
                  ""]
    lines += ["# ground is node 0 and VSS, which Magic gives the substrate",
              "[wiring]",
              f"ff          = {parts['wiring']:.4f}",
              f"ground_ff   = {extracted['ground_ff']:.4f}",
              f"coupling_ff = {sum(coupling.values()):.4f}",
              "",
              "[wiring.coupling]"]
    width = max(len(name) for name in coupling)
    lines += [f"{name:<{width}} = {coupling[name]:.4f}" for name in sorted(coupling)]
    lines += ["",
              "# imaginary part of the admittance of X over omega, extracted pair at tt_25",
              "[ac]",
              'corner       = "tt_25"',
              f"frequency_hz = {FREQUENCY:g}",
              f"ff           = {ac_ff:.4f}",
              "sweep_hz     = [" + ", ".join(f"{value:g}" for value in ac_values) + "]",
              "sweep_ff     = [" + ", ".join(f"{value:.4f}" for value in ac_values.values())
              + "]"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atitune.xcap")
    parser.add_argument("--netlist", default=str(EXTRACTED))
    parser.add_argument("--out", default=str(FIXTURE))
    parser.add_argument("--folder", help="folder of the AC run (default: a temporary one)")
    args = parser.parse_args(argv)
    argv = sys.argv[1:] if argv is None else argv
    command = " ".join(["python -m atitune.xcap"] + list(argv))

    try:
        extracted = read_extracted(args.netlist)
        parts = extracted_parts(extracted)
        if args.folder:
            ac_ff, ac_values = ac_capacitance(args.netlist, args.folder)
        else:
            with tempfile.TemporaryDirectory() as folder:
                ac_ff, ac_values = ac_capacitance(args.netlist, folder)
    except XcapError as error:
        print(f"xcap: error: {error}", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    if not commit:
        print("xcap: error: no git commit", file=sys.stderr)
        return 1
    Path(args.out).write_text(fixture_text(extracted, parts, ac_ff, ac_values, commit, command))
    estimated = compared(estimate(sizing_file.load(ROOT / "sizing/pd12t.toml")))
    total = sum(parts.values())
    print(f"xcap: extracted {total:.3f} fF, estimated {sum(estimated.values()):.3f} fF "
          f"({sum(estimated.values()) / total:.3f}), AC {ac_ff:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
