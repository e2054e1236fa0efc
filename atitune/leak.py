# ======================================================================
# leak.py   hold current of the pair from the leak bench
# ======================================================================

from pathlib import Path

from atitune.readers import PostError, read_columns, settled_level

PATTERNS = ("00", "01", "10", "11")

# Allowed gap between delivered and returned current: 1 % of the delivered,
# or 5 fA, whichever is larger. The extracted pair's supply nets are split
# by resistors down to 0.1 ohm, and their 10 S times the double-precision
# resolution of a node voltage leaves femtoamperes of residue at the
# sources (1.7 fA of 20 fA at tt_m40 with ngspice's default solver, 0.6 fA
# with KLU), which the cold corners' hold currents are close to.
BALANCE       = 0.01
BALANCE_FLOOR = 5e-15


def check_pattern(pattern, row):
    vdd, q0, qb0, q1, qb1, delivered, returned = row
    if vdd <= 0:
        raise PostError(f"pattern {pattern}: rail at {vdd:g} V")

    settled = settled_level(vdd)
    for bit, q, qb in ((0, q0, qb0), (1, q1, qb1)):
        stored = int(pattern[bit])
        sense = (q - qb) if stored else (qb - q)
        if sense < settled:
            raise PostError(f"pattern {pattern}: Q{bit} has not settled to {stored} "
                            f"(Q = {q:g} V, QB = {qb:g} V)")

    if delivered <= 0:
        raise PostError(f"pattern {pattern}: the rail sources deliver "
                        f"{delivered:g} A, not a positive current")
    if abs(delivered - returned) > max(BALANCE * delivered, BALANCE_FLOOR):
        raise PostError(f"pattern {pattern}: delivered {delivered:g} A and returned "
                        f"{returned:g} A differ by more than {100 * BALANCE:g} % "
                        f"and {BALANCE_FLOOR * 1e15:g} fA")


def leak_figures(folder):
    path = Path(folder) / "leak.txt"
    rows = read_columns(path, 8)

    # The pattern column is read again as text, because as a number 01
    # and 1 would be the same pattern.
    labels = [line.split()[0] for line in path.read_text().splitlines() if line.strip()]

    # one line per pattern
    currents = {}
    for pattern, row in zip(labels, rows, strict=True):
        if pattern not in PATTERNS:
            raise PostError(f"{path.name}: unknown pattern {pattern!r}")
        if pattern in currents:
            raise PostError(f"{path.name}: pattern {pattern} appears twice")
        check_pattern(pattern, row[1:])
        currents[pattern] = (row[6], row[7])
    missing = [pattern for pattern in PATTERNS if pattern not in currents]
    if missing:
        raise PostError(f"{path.name}: pattern {', '.join(missing)} missing")

    # per cell, in nA
    worst = max(PATTERNS, key=lambda pattern: currents[pattern][0])
    delivered, returned = currents[worst]
    figures = {"i_hold_na": 0.5e9 * delivered, "i_return_na": 0.5e9 * returned}
    for pattern in PATTERNS:
        figures[f"i_hold_na_{pattern}"] = 0.5e9 * currents[pattern][0]
    return figures
