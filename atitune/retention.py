# ======================================================================
# retention.py   retention rail from the bisection of the bench
# ======================================================================

import sys
from dataclasses import dataclass
from pathlib import Path

from atitune.readers import PostError, read_columns, read_keys
from atitune.snm import SnmError, read_butterfly, rotated_axis, square_search

# Rails tried by the bench: the full rail, the check level and a bisection
RAILS_TRIED = 10

# Largest difference between the bench's SNM of a rail and the one
# computed again from its curves
SNM_AGREEMENT = 2e-6

# SNM and flag that the bench logs in its second pass for a rail whose
# curves the SNM script could not read
UNREAD = -1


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


def failing_below(tried, floor, rail):
    """Highest rail tried below rail that failed, or None. A pass in which
    none did ended at the bottom of its bisection: the cell may hold lower
    still, and rail bounds the retention rail only from above."""
    failed = [level for level, snm in tried if level < rail and snm < floor]
    return max(failed) if failed else None


def falling(tried, tolerance=SNM_AGREEMENT):
    """Pairs of rails tried, lower first, whose SNM falls as the rail rises.
    The hold SNM of a cell whose curves cross three times or once rises
    with the rail, so such a pair marks curves that ngspice did not
    converge."""
    ordered = sorted(tried)
    return [(low, high) for low, high in zip(ordered, ordered[1:])
            if high[1] < low[1] - tolerance]


@dataclass
class Pass:
    """One search of the bench: the rail found, the index of its curves,
    the highest failing rail below it, the rails whose curves could not be
    read (second pass only) and the pairs whose SNM falls with the rail."""
    rail: float
    index: int
    below: float | None
    unread: list
    falls: list

    @property
    def measures(self):
        return self.below is not None and not self.unread and not self.falls


def bisection(folder, log, prefix, floor, may_be_unread=False):
    """One pass of the bench from its log and curves."""
    path = Path(folder) / log
    tried, unread, multiple = [], [], []
    for index, (count, rail, snm, flag) in enumerate(read_columns(path, 4)):
        if count != index:
            raise PostError(f"{path.name}: rail {index} is listed as {count:g}")
        try:
            margin = rotated_axis(read_butterfly(Path(folder) / f"{prefix}{index}"))
        except SnmError:
            if not (may_be_unread and snm == UNREAD and flag == UNREAD):
                raise
            unread.append(rail)
            tried.append((rail, snm))
            continue
        if abs(margin.snm - snm) > SNM_AGREEMENT:
            raise PostError(f"{prefix}{index}: SNM {margin.snm:g} V from the curves, "
                            f"{snm:g} V in {path.name}")
        if margin.crossings > 3:
            multiple.append(rail)
        tried.append((rail, snm))

    rail = retention_rail(tried, floor)
    if len(tried) != RAILS_TRIED:
        raise PostError(f"{path.name}: {len(tried)} rails, expected {RAILS_TRIED}")
    # Near the rails at which the curves gain or lose a pair of
    # crossings, the smallest lobe shrinks to nothing, so the SNM of
    # curves that cross five times or more can fall as the rail rises.
    # Such rails are left out of the search for unconverged curves.
    read = [(level, snm) for level, snm in tried if level not in unread + multiple]
    return Pass(rail, [level for level, _ in tried].index(rail),
                failing_below(tried, floor, rail), unread, falling(read))


def why_not_measured(name, search):
    if search.unread:
        rails = ", ".join(f"{level:g}" for level in search.unread)
        return f"at {name} no SNM could be read at {rails} V"
    if search.falls:
        (low, snm_low), (high, snm_high) = search.falls[0]
        return (f"at {name} the SNM falls from {1000 * snm_low:.1f} mV at {low:g} V "
                f"to {1000 * snm_high:.1f} mV at {high:g} V")
    return f"at {name} the cell holds at the lowest rail tried, {search.rail:g} V"


def retention_passes(folder):
    """Both passes of the bench, at gmin 1e-15 and 1e-16."""
    folder = Path(folder)
    floor = read_keys(folder / "retention_floor.txt", ("snm_ret",))["snm_ret"]
    return (bisection(folder, "retention.txt", "rail_", floor),
            bisection(folder, "retention_low_gmin.txt", "low_gmin_rail_", floor,
                      may_be_unread=True))


def retention_figures(folder):
    folder = Path(folder)
    first, second = retention_passes(folder)

    butterfly = read_butterfly(folder / f"rail_{first.index}")
    figures = {"vdd_ret": first.rail,
               "ret_snm": rotated_axis(butterfly).snm,
               "ret_snm_square": square_search(butterfly).snm}
    if not second.unread:
        figures["vdd_ret_low_gmin"] = second.rail

    # A pass that ended at its bottom gives an upper bound, which still
    # holds a maximum on the rail, but the difference of a bound and a
    # rail (or of two bounds) measures no move, and nor does a pass with
    # unconverged curves. The move is then left unprinted, so that the
    # rows on it fail for want of a value.
    if first.measures and second.measures:
        figures["gmin_move_mv"] = round(1000 * abs(first.rail - second.rail), 3)
    else:
        reasons = [why_not_measured(name, search) for name, search in
                   (("gmin 1e-15", first), ("gmin 1e-16", second)) if not search.measures]
        print(f"retention: {'; '.join(reasons)}, so gmin_move_mv is not printed",
              file=sys.stderr)
    return figures


# ----------------------------------------------------------------------
# Short form
# ----------------------------------------------------------------------

# Rails of benches/retention_short.ngs, from the row's limit to the rail
SHORT_RAILS = (0.5, 0.6, 0.7, 0.8, 0.9)


def retention_short_figures(folder):
    """Hold SNM at each rail of the short form, and the least of them less
    snm_ret, whose sign is the retention row's decision at its limit."""
    folder = Path(folder)
    floor = read_keys(folder / "retention_floor.txt", ("snm_ret",))["snm_ret"]
    rows = read_columns(folder / "retention_short.txt", 2)
    rails = [rail for _, rail in rows]
    if [count for count, _ in rows] != list(range(len(rows))) or len(rails) != len(SHORT_RAILS) \
            or any(abs(rail - want) > 1e-9 for rail, want in zip(rails, SHORT_RAILS)):
        raise PostError(f"retention_short.txt: rails {rails}, expected {list(SHORT_RAILS)}")

    figures = {}
    for index, rail in enumerate(rails):
        margin = rotated_axis(read_butterfly(folder / f"short_rail_{index}"))
        figures[f"hold_snm_{round(1000 * rail)}mv"] = margin.snm
    figures["retention_decision"] = min(figures.values()) - floor
    return figures
