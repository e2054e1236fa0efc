# ======================================================================
# corners.py   corners, bench parameters and limits of the specification
# ======================================================================

import os
import tomllib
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
