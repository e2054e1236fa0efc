# ======================================================================
# seed.py   seed sizes and search bounds from the hand equations
# ======================================================================

import math
from dataclasses import replace
from pathlib import Path

from atitune import fits, hand, sizing
from atitune.corners import CORNERS, PARAMS, VDD, limit

# Rows of the specification that the hand equations predict, in V, A and s
WRITE_MARGIN_MIN = limit("write_margin")[1]
LEAKAGE_MAX      = limit("hold_leakage")[1] * 1e-9
DROOP_MAX        = limit("rbl_droop")[1] * 1e-9
DIP_MAX          = limit("half_select_disturb")[1]

# Area stated for the bounds, and the bitline of the droop row
AREA_MAX_UM2   = 60.0
BITLINE_CELLS  = 16
WIRE_F_PER_UM  = 0.1e-15

# The seed keeps the agreement of the hand equations with simulation as
# margins: 30 % on the X recharge, and 30 mV on the WWL level of the write,
# which covers the largest gap seen against the bench margins
MODEL_MARGIN    = 1.3
WRITE_ALLOWANCE = 0.030

# Widths tried for the write devices
SWITCH_WIDTH_MIN = 0.84
ACCESS_WIDTHS    = (0.42, 0.64, 0.84, 1.0, 1.26, 1.68, 2.0)
FOOT_WIDTHS      = (1.0, 1.68, 2.0, 3.0, 5.0)

DIP_CORNERS = ("sf_m40", "fs_85")

NOT_PREDICTED = ("hold_snm", "hold_snm_skew", "retention", "retention_skew", "pattern",
                 "half_select_flips")


class SeedError(ValueError):
    pass


def with_size(sizes, group, **change):
    updated = dict(sizes)
    updated[group] = replace(sizes[group], **change)
    return updated


def bbox_um(sizes):
    """Width and height of the bitcell in um, from the layout generator's placement."""
    from atitune.layout.pd12t import bbox_um as placement

    return placement(sizes)


def area_um2(sizes):
    width, height = bbox_um(sizes)
    return width * height


def bitline_capacitance(cell, height_um):
    """RBL of the column in F: the MR1 drains of the 15 other cells and the wire.

    droop_time adds the drain of the reading cell itself.
    """
    return (BITLINE_CELLS - 1) * cell.capacitance("read1", "cd") + \
        BITLINE_CELLS * height_um * WIRE_F_PER_UM


def widths_up_to(limit):
    return [width for width in fits.WIDTHS if width <= limit + 1e-9]


# ----------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------

def bounds(start, table, log):
    """Lower and upper W and L of every group, in um."""
    result = {}
    for group, device in start.items():
        lengths = fits.LENGTHS[device.model]
        if group in ("foot_down", "foot_up"):
            w_high = fits.WIDTHS[-1]
        else:
            w_high = max(width for width in fits.WIDTHS
                         if area_um2(with_size(start, group, w=width)) <= AREA_MAX_UM2)
        result[group] = {"w": [fits.WIDTHS[0], w_high], "l": [lengths[0], lengths[-1]]}

    # the off pull-up carries the hold current, so short lengths leak at any width
    allowed = []
    for length in fits.LENGTHS[start["pullup"].model]:
        least = min(hand.hold_leakage(hand.Cell(with_size(start, "pullup", w=width, l=length),
                                                "ff_85", table))[0]
                    for width in widths_up_to(result["pullup"]["w"][1]))
        log(f"  pull-up L {length} um: least hold current {1e9 * least:.3f} nA at ff_85")
        if least <= LEAKAGE_MAX:
            allowed.append(length)
    if not allowed:
        raise SeedError("no fitted pull-up length meets the hold current at ff_85")

    # a long pull-up cannot regenerate even with the widest devices
    widest = with_size(start, "cutoff", w=result["cutoff"]["w"][1])
    level = VDD - WRITE_MARGIN_MIN
    writable = {}
    for length in allowed:
        writable[length] = [corner for corner in ("tt_25", "sf_m40") if any(
            hand.regeneration(hand.Cell(with_size(widest, "pullup", w=width, l=length),
                                        corner, table), level)["resolved"]
            for width in widths_up_to(result["pullup"]["w"][1]))]
        log(f"  pull-up L {length} um with the widest cut-off, WWL at {level:.2f} V: "
            f"writes at {', '.join(writable[length]) or 'neither tt_25 nor sf_m40'}")
    typical = [length for length in allowed if "tt_25" in writable[length]]
    if not typical:
        raise SeedError("no pull-up length within the hold current writes at tt_25")
    result["pullup"]["l"] = [min(typical), max(typical)]
    return result


# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------

def predict(sizes, table, corners=CORNERS):
    """Hand figures of every predicted row, worst corner first."""
    figures = {}
    margins = {corner: hand.write_margin(hand.Cell(sizes, corner, table)) for corner in corners}
    worst = min(margins, key=margins.get)
    figures["write_margin"] = (margins[worst], worst)
    figures["hold_leakage"] = (hand.hold_leakage(hand.Cell(sizes, "ff_85", table))[0], "ff_85")
    cell = hand.Cell(sizes, "ss_m40", table)
    figures["rbl_droop"] = (hand.droop_time(cell, bitline_capacitance(cell, bbox_um(sizes)[1])),
                            "ss_m40")
    recharges = {corner: hand.recharge(hand.Cell(sizes, corner, table)) for corner in corners}
    slow = max(recharges, key=recharges.get)
    figures["x_recharge"] = (recharges[slow], slow)
    dips = {corner: hand.half_select_dip(hand.Cell(sizes, corner, table))["dip"]
            for corner in DIP_CORNERS}
    deep = max(dips, key=dips.get)
    figures["half_select_disturb"] = (dips[deep], deep)
    return figures


LIMITS = {
    "write_margin":        ("min", WRITE_MARGIN_MIN, "V", 1.0),
    "hold_leakage":        ("max", LEAKAGE_MAX, "nA", 1e9),
    "rbl_droop":           ("max", DROOP_MAX, "ns", 1e9),
    "x_recharge":          ("max", PARAMS["t_cyc"] - PARAMS["t_wp"], "ns", 1e9),
    "half_select_disturb": ("max", DIP_MAX, "V", 1.0),
}


def meets(row, value):
    sense, limit, _, _ = LIMITS[row]
    return value >= limit if sense == "min" else value <= limit


# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

def write_score(sizes, table):
    """Corners at which the cell is predicted to write with WWL at VDD less the limit."""
    level = VDD - WRITE_MARGIN_MIN - WRITE_ALLOWANCE
    return sum(hand.regeneration(hand.Cell(sizes, corner, table), level)["resolved"]
               for corner in CORNERS)


def seed(start, table, limits, log):
    """Smallest sizes on the fitted grid that the hand equations predict meet every row.

    Where no size within the bounds writes at every corner, the sizes that
    write at the most corners are kept, the smallest of them first.
    """
    sizes = dict(start)
    for group, device in sizes.items():
        low, high = limits[group]["l"]
        sizes[group] = replace(device, l=min(max(device.l, low), high))

    # read devices for the droop row
    for width in widths_up_to(limits["read1"]["w"][1]):
        trial = with_size(with_size(sizes, "read1", w=width, l=0.15), "read2", w=width, l=0.15)
        cell = hand.Cell(trial, "ss_m40", table)
        if hand.droop_time(cell, bitline_capacitance(cell, bbox_um(trial)[1])) <= DROOP_MAX:
            sizes = trial
            break
    log(f"  read1 and read2: {sizes['read1'].w}/{sizes['read1'].l} um")

    # pull-up and cut-off for the write and the hold current
    candidates = []
    for pullup in widths_up_to(limits["pullup"]["w"][1]):
        for cutoff in widths_up_to(limits["cutoff"]["w"][1]):
            if min(pullup, cutoff) < SWITCH_WIDTH_MIN:
                continue
            trial = with_size(with_size(sizes, "pullup", w=pullup), "cutoff", w=cutoff)
            if hand.hold_leakage(hand.Cell(trial, "ff_85", table))[0] <= LEAKAGE_MAX:
                candidates.append((-write_score(trial, table), area_um2(trial), trial))
    if not candidates:
        raise SeedError("no pull-up and cut-off width within the bounds meets the hold current")
    candidates.sort(key=lambda entry: entry[:2])
    score, _, sizes = candidates[0]
    log(f"  pull-up {sizes['pullup'].w}/{sizes['pullup'].l} um, "
        f"cut-off {sizes['cutoff'].w}/{sizes['cutoff'].l} um: "
        f"writes at {-score} of {len(CORNERS)} corners")

    # access device, MD and MXU together: the slow-NMOS corners need a strong
    # pull-down, whose drain then loads the recharge of X
    options = []
    for access in ACCESS_WIDTHS:
        for foot in FOOT_WIDTHS:
            if access > limits["access"]["w"][1] or foot > limits["foot_down"]["w"][1]:
                continue
            trial = with_size(with_size(sizes, "access", w=access), "foot_down", w=foot)
            trial = narrowest_recharge(trial, table, limits)
            if trial is None:
                continue
            options.append((-write_score(trial, table), area_um2(trial), foot, trial))
    if not options:
        raise SeedError("no MXU within the bounds recharges X in t_cyc - t_wp")
    options.sort(key=lambda entry: entry[:3])
    score, _, _, sizes = options[0]
    log(f"  access {sizes['access'].w}/{sizes['access'].l} um, "
        f"MD {sizes['foot_down'].w}/{sizes['foot_down'].l} um, "
        f"MXU {sizes['foot_up'].w}/{sizes['foot_up'].l} um: writes at {-score} corners")
    return sizes


def narrowest_recharge(sizes, table, limits):
    """The sizes with the narrowest MXU that recharges X at every corner, or None."""
    gap = PARAMS["t_cyc"] - PARAMS["t_wp"]
    for width in widths_up_to(limits["foot_up"]["w"][1]):
        trial = with_size(sizes, "foot_up", w=width)
        if all(MODEL_MARGIN * hand.recharge(hand.Cell(trial, corner, table)) <= gap
               for corner in CORNERS):
            return trial
    return None


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

def write_bounds(limits, path):
    lines = ["# generated by atitune seed, do not edit", "",
             "# Lower and upper W and L of every group in um, from the hand equations",
             f"# and the fitted sizes, with the bitcell within {AREA_MAX_UM2:g} um2.", ""]
    for group, entry in limits.items():
        lines += [f"[{group}]",
                  f"w = [{entry['w'][0]}, {entry['w'][1]}]",
                  f"l = [{entry['l'][0]}, {entry['l'][1]}]", ""]
    Path(path).write_text("\n".join(lines))


def write_sizing(sizes, path):
    comments = {group: " ".join(names) for group, names in sizing.GROUPS.items()}
    comments["foot_down"] = "MD, shared by the pair"
    comments["foot_up"] = "MXU, shared by the pair"
    lines = ["# generated by atitune seed, do not edit", "",
             "# Seed sizes from the hand equations, to be replaced by the search.",
             "# Widths and lengths in um on a 5 nm grid.", ""]
    for group, device in sizes.items():
        lines += [f"[{group}]".ljust(22) + f"# {comments[group]}",
                  f'model = "{device.model}"',
                  f"w     = {device.w}",
                  f"l     = {device.l}", ""]
    Path(path).write_text("\n".join(lines))


def report(sizes, table, log):
    figures = predict(sizes, table)
    failing = []
    log("Predicted rows of the seed (hand equations)")
    for row, (value, corner) in figures.items():
        sense, limit, unit, scale = LIMITS[row]
        state = "meets" if meets(row, value) else "misses"
        if state == "misses":
            failing.append(row)
        shown = "inf" if math.isinf(value) else f"{scale * value:.3f}"
        log(f"  {row:20s} {shown:>8} {unit:2s} at {corner:6s} {sense} {scale * limit:g} {unit}  {state}")
    log("Rows without a hand equation: " + ", ".join(NOT_PREDICTED))
    return figures, failing


def run(start_path, bounds_path, sizing_path, fit_path, log=print):
    table = fits.load(fit_path)
    start = sizing.load(start_path)
    log("Bounds")
    limits = bounds(start, table, log)
    write_bounds(limits, bounds_path)
    log("Seed")
    sizes = seed(start, table, limits, log)
    write_sizing(sizes, sizing_path)
    sizing.load(sizing_path)
    _, failing = report(sizes, table, log)
    return failing
