# ======================================================================
# post.py   figures from the curves the benches write
# ======================================================================

import math
import os
import sys
from collections import defaultdict
from pathlib import Path

# Levels closer than this are the same sweep point
LEVEL_TOLERANCE = 1e-6


class PostError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

def read_columns(path, count):
    """Rows of count numbers from an ngspice wrdata file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise PostError(f"{path.name}: no such file") from None
    except OSError as error:
        raise PostError(f"{path.name}: cannot be read ({error.strerror})") from None

    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != count:
            raise PostError(f"{path.name}:{number}: {len(words)} columns, "
                            f"expected {count}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise PostError(f"{path.name}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise PostError(f"{path.name}:{number}: value is not finite")
        rows.append(row)
    if not rows:
        raise PostError(f"{path.name}: no data")
    return rows


def read_keys(path, keys):
    """Values of 'key value' lines; every key must be there once."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise PostError(f"{path.name}: no such file") from None

    values = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in keys or words[0] in values:
            raise PostError(f"{path.name}:{number}: unexpected line {line.strip()!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise PostError(f"{path.name}:{number}: not a number in {line.strip()!r}") from None
    missing = [key for key in keys if key not in values]
    if missing:
        raise PostError(f"{path.name}: {', '.join(missing)} missing")
    return values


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


# ----------------------------------------------------------------------
# Hold current
# ----------------------------------------------------------------------

# atitune.leak imports this module, so it is imported only when called
def leak_figures(folder):
    from atitune.leak import leak_figures as figures
    return figures(folder)


# ----------------------------------------------------------------------
# Butterflies
# ----------------------------------------------------------------------

# Agreement of the two SNM methods is judged by signoff from the gap
def snm_figures(folder):
    from atitune.snm import read_butterfly, rotated_axis, square_search

    figures, gaps = {}, []
    for bias in ("hold", "read"):
        butterfly = read_butterfly(Path(folder) / f"{bias}.txt")
        diagonal = rotated_axis(butterfly)
        square = square_search(butterfly)
        figures[f"{bias}_snm"] = diagonal.snm
        figures[f"{bias}_snm_square"] = square.snm
        figures[f"{bias}_snm_q1"] = diagonal.q1
        figures[f"{bias}_snm_q0"] = diagonal.q0
        figures[f"{bias}_monostable"] = int(not diagonal.bistable)
        gaps.append(abs(diagonal.snm - square.snm))
    figures["snm_method_gap"] = round(max(gaps), 6)
    return figures


# ----------------------------------------------------------------------
# Retention rail
# ----------------------------------------------------------------------

# Rails tried by the bench: the full rail, the check level and a bisection
RAILS_TRIED = 10

# Largest difference between the bench's SNM of a rail and the one
# computed again from its curves
SNM_AGREEMENT = 2e-6


def retention_rail(tried, floor):
    """Lowest rail tried whose SNM holds, with every rail tried above it
    holding too. tried is a list of (rail, snm)."""
    rail = None
    for level, snm in sorted(tried, reverse=True):
        if snm < floor:
            break
        rail = level
    if rail is None:
        top = max(level for level, _ in tried)
        raise PostError(f"the hold SNM is below {floor:g} V at the highest rail "
                        f"tried, {top:g} V, so there is no retention rail")
    return rail


def bisection(folder, log, prefix, floor):
    """Rail found by one pass of the bench, and the index of its curves."""
    from atitune.snm import read_butterfly, rotated_axis

    path = Path(folder) / log
    tried = []
    for index, (count, rail, snm, _) in enumerate(read_columns(path, 4)):
        if count != index:
            raise PostError(f"{path.name}: rail {index} is listed as {count:g}")
        again = rotated_axis(read_butterfly(Path(folder) / f"{prefix}{index}")).snm
        if abs(again - snm) > SNM_AGREEMENT:
            raise PostError(f"{prefix}{index}: SNM {again:g} V from the curves, "
                            f"{snm:g} V in {path.name}")
        tried.append((rail, snm))

    rail = retention_rail(tried, floor)
    if len(tried) != RAILS_TRIED:
        raise PostError(f"{path.name}: {len(tried)} rails, expected {RAILS_TRIED}")
    return rail, [level for level, _ in tried].index(rail)


def retention_figures(folder):
    from atitune.snm import read_butterfly, rotated_axis, square_search

    folder = Path(folder)
    floor = read_keys(folder / "retention_floor.txt", ("snm_ret",))["snm_ret"]
    rail, index = bisection(folder, "retention.txt", "rail_", floor)
    low_gmin, _ = bisection(folder, "retention_low_gmin.txt", "low_gmin_rail_", floor)

    butterfly = read_butterfly(folder / f"rail_{index}")
    return {"vdd_ret": rail,
            "ret_snm": rotated_axis(butterfly).snm,
            "ret_snm_square": square_search(butterfly).snm,
            "vdd_ret_low_gmin": low_gmin,
            "gmin_move_mv": round(1000 * abs(rail - low_gmin), 3)}


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

BENCHES = {"wm": wm_figures, "leak": leak_figures, "snm": snm_figures,
           "retention": retention_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m atitune.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](folder)
    except PostError as error:
        print(f"post {argv[0]}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
