# ======================================================================
# wm.py   static and N-curve flip levels of the write margin bench
# ======================================================================

from collections import defaultdict
from pathlib import Path

from atitune.readers import PostError, read_columns, read_keys

# Levels closer than this are the same sweep point
LEVEL_TOLERANCE = 1e-6


# ----------------------------------------------------------------------
# Write flip levels
# ----------------------------------------------------------------------

def static_flip(levels, newdiff):
    """First WWL level of a rising DC sweep at which the new data holds.

    None when the cell never flips. A sweep that starts flipped or
    falls back later is refused."""
    if len(levels) < 2 or any(b <= a for a, b in zip(levels, levels[1:])):
        raise PostError("static sweep: WWL levels are not rising")
    if newdiff[0] > 0:
        raise PostError(f"static sweep: the cell already holds the new data "
                        f"at WWL = {levels[0]:g} V")
    for index, value in enumerate(newdiff):
        if value > 0:
            if any(later <= 0 for later in newdiff[index:]):
                raise PostError(f"static sweep: the cell flips at WWL = "
                                f"{levels[index]:g} V and falls back")
            return levels[index]
    return None


def keeps_stored_one(volts, injected):
    """True while the N-curve still crosses up after its trip point.

    injected is the current the probe drives into the node. A stable
    point is an upward crossing and the trip point a downward one, so
    the stored 1 exists while a downward crossing is followed by an
    upward one."""
    if len(volts) < 2 or any(b <= a for a, b in zip(volts, volts[1:])):
        raise PostError("N-curve: forced levels are not rising")
    signs = [1 if current > 0 else -1 for current in injected]
    seen_down = False
    for before, after in zip(signs, signs[1:]):
        if before > 0 > after:
            seen_down = True
        elif before < 0 < after and seen_down:
            return True
    return False


def ncurve_flip(rows):
    """Lowest WWL level whose N-curve has lost the stored-1 crossing.

    rows are (WWL, forced level, injected current). The levels must
    bracket the flip: the lowest keeps the crossing. None when every
    level keeps it."""
    curves = defaultdict(list)
    for level, volts, current in rows:
        key = round(level / LEVEL_TOLERANCE)
        curves[key].append((volts, current))
    if len(curves) < 2:
        raise PostError("N-curve: fewer than two WWL levels")

    kept = []
    for key in sorted(curves):
        points = curves[key]
        kept.append((key * LEVEL_TOLERANCE,
                     keeps_stored_one([v for v, _ in points], [i for _, i in points])))

    if not kept[0][1]:
        raise PostError(f"N-curve: the stored 1 is already lost at the lowest "
                        f"level, WWL = {kept[0][0]:g} V")
    for index, (level, keeps) in enumerate(kept):
        if not keeps:
            if any(later for _, later in kept[index:]):
                raise PostError(f"N-curve: the stored 1 is lost at WWL = "
                                f"{level:g} V and found again above it")
            return level
    return None


def worst_flip(flips):
    """The highest flip level of the two polarities; None beats any level."""
    if any(flip is None for flip in flips):
        return None
    return max(flips)


def wm_figures(folder):
    folder = Path(folder)
    timed = read_keys(folder / "wm_timed.txt", ("vdd", "write_margin", "fails_at_vdd"))
    vdd = timed["vdd"]

    statics, ncurves = [], []
    for polarity in (0, 1):
        rows = read_columns(folder / f"static_{polarity}", 6)
        newdiff = [(1 - 2 * polarity) * (qb - q) for _, _, _, q, _, qb in rows]
        statics.append(static_flip([row[1] for row in rows], newdiff))

        # the probe's current flows into the source, the opposite of the injected one
        rows = read_columns(folder / f"ncurve_{polarity}", 6)
        ncurves.append(ncurve_flip([(row[1], row[3], -row[5]) for row in rows]))

    figures = {}
    for polarity in (0, 1):
        for name, flips in (("static_flip", statics), ("ncurve_flip", ncurves)):
            if flips[polarity] is not None:
                figures[f"{name}_{polarity}"] = flips[polarity]

    for name, flips in (("static_margin", statics), ("ncurve_margin", ncurves)):
        worst = worst_flip(flips)
        figures[name] = 0.0 if worst is None else vdd - worst

    gaps = []
    for static, ncurve in zip(statics, ncurves):
        if (static is None) != (ncurve is None):
            raise PostError("the static sweep and the N-curve disagree on whether "
                            "the cell can be written at all")
        gaps.append(0.0 if static is None else abs(static - ncurve))
    # rounded, so that a float residue does not print as 5.55e-17 V
    figures["ncurve_gap"] = round(max(gaps), 6)
    figures["static_headroom"] = round(figures["static_margin"] - timed["write_margin"], 6)
    return figures
