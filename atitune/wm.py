# ======================================================================
# wm.py   static and N-curve flip levels of the write margin bench
# ======================================================================

from pathlib import Path

from atitune.readers import PostError, read_columns, read_keys

# Fraction of the rail by which the latch must hold a state, as in the
# timed write decision (benches/resolved.ngs)
DONE = 0.8

# Rows of an N-curve file belong to the same WWL level while they stay
# within this of the first row of the level
LEVEL_TOLERANCE = 1e-6

# WWL grid of the static sweep and the N-curve levels (benches/wm.ngs)
STEP = 0.005


def done_level(vdd):
    """0.8 VDD as wm.sp compares with it: the deck substitutes the vector
    into the variable done to 6 significant digits, which also makes a
    point at exactly 0.8 VDD count (0.8 * 0.9 is 0.7200000000000001 in
    binary)."""
    return float(f"{DONE * vdd:.6g}")


# ----------------------------------------------------------------------
# Write flip levels
# ----------------------------------------------------------------------

def static_flip(levels, newdiff, vdd):
    """Lowest WWL level of a DC sweep from which every higher point holds
    the new data. None when no point leaves the old data.

    newdiff is Q - QB in the new data's sense. The points may come in any
    order, the bench's being 0 V and then the levels from the top down.
    A point holds the old data at or below -0.8 VDD and the new data at or
    above +0.8 VDD, and is undecided in between, as on the middle point of
    the latch. The sweep must start on the old data. Undecided or new
    points below the flip level are allowed, since near the fold the sweep
    may land on the middle point or on either data. A sweep whose top
    point is undecided, or that leaves the old data and holds it again at
    the top, is refused."""
    if len(levels) < 2 or len(newdiff) != len(levels):
        raise PostError(f"static sweep: {len(levels)} WWL levels and {len(newdiff)} "
                        f"values, at least two of each expected")
    points = sorted(zip(levels, newdiff))
    for (level, _), (above, _) in zip(points, points[1:]):
        if above - level <= LEVEL_TOLERANCE:
            raise PostError(f"static sweep: WWL = {above:g} V comes twice")
    levels, newdiff = [level for level, _ in points], [value for _, value in points]
    done = done_level(vdd)

    def state(value):
        return "new" if value >= done else "old" if value <= -done else "undecided"

    states = [state(value) for value in newdiff]
    if states[0] != "old":
        raise PostError(f"static sweep: the cell does not start on the old data, "
                        f"newdiff = {newdiff[0]:g} V at WWL = {levels[0]:g} V "
                        f"(the old data is at or below {-done:g} V)")

    # the flip level starts the run of new points that reaches the top
    flip = len(states)
    while states[flip - 1] == "new":
        flip -= 1
    if flip < len(states):
        return levels[flip]

    if states[-1] == "undecided":
        raise PostError(f"static sweep: the cell is undecided at the top, "
                        f"newdiff = {newdiff[-1]:g} V at WWL = {levels[-1]:g} V, "
                        f"so its flip level cannot be decided")
    for level, kind, value in zip(levels, states, newdiff):
        if kind != "old":
            raise PostError(f"static sweep: the cell leaves the old data at WWL = "
                            f"{level:g} V ({kind}, newdiff = {value:g} V) and holds "
                            f"it again at the top")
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

    rows are (WWL, forced level, injected current) of the levels that
    the bench's search took, in its order. Consecutive rows within
    LEVEL_TOLERANCE of a level's first row belong to that level, no level
    may come twice, and each level must have as many points as the
    others. The lowest level must keep the crossing, no level may keep it
    above one that lost it, and the lowest level that lost it must have a
    kept level one STEP below it, so that the flip lies on the grid. None
    when every level keeps it."""
    curves = []
    for level, volts, current in rows:
        if curves and abs(level - curves[-1][0]) <= LEVEL_TOLERANCE:
            curves[-1][1].append((volts, current))
            continue
        for earlier, _ in curves:
            if abs(level - earlier) <= LEVEL_TOLERANCE:
                raise PostError(f"N-curve: WWL = {level:g} V comes twice")
        curves.append((level, [(volts, current)]))
    if not curves:
        raise PostError("N-curve: no WWL level")
    first, points = curves[0]
    for level, others in curves[1:]:
        if len(others) != len(points):
            raise PostError(f"N-curve: {len(others)} points at WWL = {level:g} V and "
                            f"{len(points)} at {first:g} V")

    kept = sorted((level, keeps_stored_one([v for v, _ in points], [i for _, i in points]))
                  for level, points in curves)
    if not kept[0][1]:
        raise PostError(f"N-curve: the stored 1 is already lost at the lowest "
                        f"level, WWL = {kept[0][0]:g} V")
    for index, (level, keeps) in enumerate(kept):
        if not keeps:
            if any(later for _, later in kept[index:]):
                raise PostError(f"N-curve: the stored 1 is lost at WWL = "
                                f"{level:g} V and found again above it")
            below = kept[index - 1][0]
            if abs(level - below - STEP) > LEVEL_TOLERANCE:
                raise PostError(f"N-curve: the stored 1 is kept at WWL = {below:g} V "
                                f"and lost at {level:g} V, more than one step apart")
            return level
    return None


def worst_flip(flips):
    """The highest flip level of the two polarities; None beats any level."""
    if any(flip is None for flip in flips):
        return None
    return max(flips)


def wm_figures(folder):
    folder = Path(folder)
    path = folder / "wm_timed.txt"
    timed = read_keys(path, ("vdd", "write_margin", "fails_at_vdd"))
    vdd = timed["vdd"]
    if timed["fails_at_vdd"] not in (0, 1):
        raise PostError(f"{path.name}: fails_at_vdd is {timed['fails_at_vdd']:g}, "
                        f"not 0 or 1")
    if timed["fails_at_vdd"] == 1 and timed["write_margin"] != 0:
        raise PostError(f"{path.name}: fails_at_vdd is 1 with a write margin of "
                        f"{timed['write_margin']:g} V, not 0")

    statics, ncurves = [], []
    for polarity in (0, 1):
        rows = read_columns(folder / f"static_{polarity}", 6)
        newdiff = [(1 - 2 * polarity) * (qb - q) for _, _, _, q, _, qb in rows]
        statics.append(static_flip([row[1] for row in rows], newdiff, vdd))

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
