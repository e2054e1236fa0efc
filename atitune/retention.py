# ======================================================================
# retention.py   retention rail from the bisection of the bench
# ======================================================================

from pathlib import Path

from atitune.readers import PostError, read_columns, read_keys
from atitune.snm import read_butterfly, rotated_axis, square_search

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
