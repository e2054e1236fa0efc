# ======================================================================
# corners.py   corners, bench parameters and limits of the specification
# ======================================================================

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from atitune import ROOT

LIMITS_FILE = ROOT / "signoff/pd12t.limits.toml"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY  = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
SPINIT   = PDK_ROOT / "sky130A/libs.tech/ngspice/spinit"


class LimitsError(ValueError):
    pass


def _read(path=LIMITS_FILE):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LimitsError(f"{path}: cannot be read ({error})") from None


def _corners(table):
    corners, params, vdd = {}, None, None
    for entry in table.get("corner", []):
        corners[entry["name"]] = (entry["process"], entry["temp"])
        if params not in (None, entry["params"]) or vdd not in (None, entry["vdd"]):
            raise LimitsError(f"{LIMITS_FILE.name}: the corners differ in vdd or params")
        params, vdd = entry["params"], entry["vdd"]
    if not corners:
        raise LimitsError(f"{LIMITS_FILE.name}: no [[corner]]")
    return corners, dict(params), float(vdd)


_TABLE = _read()

# name: (process, temperature in C), and the rail and bench parameters,
# equal at every corner
CORNERS, PARAMS, VDD = _corners(_TABLE)


def limit(row, table=_TABLE):
    """(sense, value) of a [[spec]] row: ("min" or "max", value in its unit)."""
    for entry in table.get("spec", []):
        if entry.get("name") == row:
            senses = [sense for sense in ("min", "max") if sense in entry]
            if len(senses) != 1:
                raise LimitsError(f"{LIMITS_FILE.name}: row {row} has no single min or max")
            return senses[0], float(entry[senses[0]])
    raise LimitsError(f"{LIMITS_FILE.name}: no row {row}")


def kelvin(corner):
    return CORNERS[corner][1] + 273.15


def thermal_voltage(corner):
    """kT/q in V at the corner's temperature."""
    return 8.617333e-5 * kelvin(corner)


# ----------------------------------------------------------------------
# Corner reduction
# ----------------------------------------------------------------------

class CornerError(ValueError):
    pass


# Corners of the screen before any full evaluation
START = {
    "leak":      ("ff_85",),
    "snm":       ("fs_85",),
    "retention": ("fs_85",),
    "halfsel":   ("sf_m40",),
    "rbl":       ("ss_m40",),
    "wm":        ("ss_m40", "sf_m40", "fs_m40"),
}

# A corner stays in the screen while a row's margin there is below this
# share of the row's limit
GUARD = 0.2

# Figure name that marks a bench whose run failed at a corner
FAILED = "*"


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    sense: str
    limit: float

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def margin(self, value):
        """Distance from failing, positive where the row holds."""
        return value - self.limit if self.sense == "min" else self.limit - value


def corner_rows(table=_TABLE, benches=tuple(START)):
    """Rows of the benches that are judged at every corner without
    mismatch. The pattern bench is not built yet, so its row is left out
    by default."""
    rows = []
    for entry in table.get("spec", []):
        if entry.get("stretch") or "samples" in entry or "corners" in entry:
            continue
        if entry["figure"].split(".")[0] not in benches:
            continue
        sense, value = limit(entry["name"], table)
        rows.append(Row(entry["name"], entry["figure"], sense, value))
    return rows


def worst_corners(values, row):
    """Corners of the row's worst value: the lowest for a min row, the
    highest for a max row. Every corner of a tie is returned."""
    if not values:
        raise CornerError(f"{row.name}: no values")
    pick = min if row.sense == "min" else max
    worst = pick(values.values())
    return {corner for corner, value in values.items() if value == worst}


def reduce(evaluations, rows, corners=tuple(CORNERS), guard=GUARD):
    """Corners of each row for the screen. evaluations holds one full
    evaluation per candidate, {corner: {"bench.figure": value}}, where
    "bench.*" marks a failed run. A row keeps every corner that failed or
    came within guard (a share of its limit) of failing in any of them,
    and the worst corner of each."""
    kept = {row.name: set() for row in rows}
    for number, evaluation in enumerate(evaluations, start=1):
        missing = [corner for corner in corners if corner not in evaluation]
        if missing:
            raise CornerError(f"evaluation {number} has no {', '.join(missing)}")
        for row in rows:
            values = {}
            for corner in corners:
                figures = evaluation[corner]
                if f"{row.bench}.{FAILED}" in figures:
                    kept[row.name].add(corner)
                    continue
                if row.figure not in figures:
                    raise CornerError(f"evaluation {number} has no {row.figure} at {corner}")
                value = figures[row.figure]
                if not isinstance(value, (int, float)) or value != value:
                    raise CornerError(f"evaluation {number}: {row.figure} at {corner} "
                                      f"is not a number ({value!r})")
                values[corner] = value
                if row.margin(value) < guard * abs(row.limit):
                    kept[row.name].add(corner)
            if values:
                kept[row.name] |= worst_corners(values, row)
    return {name: [corner for corner in corners if corner in chosen]
            for name, chosen in kept.items()}


def full_evaluations(table, names, corners=tuple(CORNERS)):
    """Full evaluations of the named candidates from the rows of an
    evaluator table (atitune.evaluate.read_table), nominal runs only."""
    evaluations = {name: {} for name in names}
    for row in table:
        if row["candidate"] not in evaluations or row["seed"] != 0:
            continue
        figures = evaluations[row["candidate"]].setdefault(row["corner"], {})
        if row["status"] == "failed":
            figures[f"{row['bench']}.{FAILED}"] = None
        else:
            figures[f"{row['bench']}.{row['figure']}"] = row["value"]
    for name, evaluation in evaluations.items():
        missing = [corner for corner in corners if corner not in evaluation]
        if missing:
            raise CornerError(f"candidate {name} has no run at {', '.join(missing)}")
    return [evaluations[name] for name in names]


def screen(kept, rows, start=START):
    """Corners of each bench for the screen: the kept corners of its rows,
    or its start corners while none is kept."""
    benches = {}
    for row in rows:
        benches.setdefault(row.bench, set()).update(kept.get(row.name, ()))
    for bench, chosen in start.items():
        if not benches.get(bench):
            benches[bench] = set(chosen)
    return {bench: [corner for corner in CORNERS if corner in chosen]
            for bench, chosen in benches.items()}
