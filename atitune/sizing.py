# ======================================================================
# sizing.py   device sizes of the PD12T bitcell
# ======================================================================

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from atitune import ROOT

# ----------------------------------------------------------------------
# Device groups and limits
# ----------------------------------------------------------------------

GROUPS = {
    "pulldown": ("MNL", "MNR"),
    "pullup":   ("MUL", "MUR"),
    "cutoff":   ("MPL1", "MPL2", "MPR1", "MPR2"),
    "access":   ("MAL", "MAR"),
    "read1":    ("MR1",),
    "read2":    ("MR2",),
    "foot_down": ("MD",),
    "foot_up":   ("MXU",),
}

POLARITY = {
    "pulldown": "n",
    "pullup":   "p",
    "cutoff":   "p",
    "access":   "n",
    "read1":    "n",
    "read2":    "n",
    "foot_down": "n",
    "foot_up":   "p",
}

DEVICE_ORDER = ("MPL1", "MPL2", "MPR1", "MPR2", "MUL", "MUR",
                "MNL", "MNR", "MAL", "MAR", "MR1", "MR2")

# The write foot is shared by the two bitcells of a pair
FOOT_ORDER = ("MD", "MXU")

MODELS   = ("nfet_01v8", "pfet_01v8", "pfet_01v8_hvt")
HVT_ONLY = ("cutoff",)
KEYS     = ("model", "w", "l")

W_MIN_NM     = 420
L_MIN_NM     = 150
GRID_NM      = 5
TOLERANCE_UM = 1e-6


class SizingError(ValueError):
    pass


def nm(um):
    return round(um * 1000)


def polarity_of(model):
    return "p" if model.startswith("pfet") else "n"


@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float

    @property
    def w_nm(self):
        return nm(self.w)

    @property
    def l_nm(self):
        return nm(self.l)

    @property
    def polarity(self):
        return polarity_of(self.model)


def display_path(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


# ----------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------

def load(path):
    name = display_path(path)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"{name}: no such sizing file") from None
    except OSError as error:
        raise SizingError(f"{name}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{name}: not valid TOML ({error})") from None

    return check(table, name)


def check(table, name):
    """Sizing of every group from a table of group tables, as in a
    sizing file. name is given in the errors."""
    for group in table:
        if group not in GROUPS:
            raise SizingError(f"{name}: unknown group {group}, "
                              f"expected one of {', '.join(GROUPS)}")

    sizing = {}
    for group in GROUPS:
        if group not in table:
            raise SizingError(f"{name}: group {group} is missing")
        sizing[group] = _device(name, group, table[group])
    return sizing


def _device(name, group, entry):
    if not isinstance(entry, dict):
        raise SizingError(f"{name}: {group} must be a table with "
                          f"keys {', '.join(KEYS)}")

    for key in entry:
        if key not in KEYS:
            raise SizingError(f"{name}: {group}.{key} is not a known key, "
                              f"expected one of {', '.join(KEYS)}")
    for key in KEYS:
        if key not in entry:
            raise SizingError(f"{name}: {group}.{key} is missing")

    # model
    model = entry["model"]
    if not isinstance(model, str) or model not in MODELS:
        raise SizingError(f"{name}: {group}.model = {model!r} is not one of "
                          f"{', '.join(MODELS)}")
    device_polarity = polarity_of(model)
    if device_polarity != POLARITY[group]:
        raise SizingError(f"{name}: {group}.model = {model} is "
                          f"{device_polarity}-type, the {group} devices "
                          f"are {POLARITY[group]}-type")
    if model.endswith("_hvt") and group not in HVT_ONLY:
        raise SizingError(f"{name}: {group}.model = {model} is allowed "
                          f"on the cutoff group only")

    # width and length
    values = {}
    for key, minimum, what in (("w", W_MIN_NM, "width"),
                               ("l", L_MIN_NM, "length")):
        value = entry[key]
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value)):
            raise SizingError(f"{name}: {group}.{key} = {value!r} is not "
                              f"a number in um")
        if nm(value) < minimum:
            raise SizingError(f"{name}: {group}.{key} = {value:g} um is below "
                              f"the {minimum / 1000:g} um minimum {what}")
        if abs(value - nm(value) / 1000) > TOLERANCE_UM or nm(value) % GRID_NM:
            raise SizingError(f"{name}: {group}.{key} = {value:g} um is off "
                              f"the {GRID_NM} nm grid")
        values[key] = nm(value) / 1000

    return Device(model, values["w"], values["l"])


# ----------------------------------------------------------------------
# Per-device view
# ----------------------------------------------------------------------

def group_of(device):
    for group, names in GROUPS.items():
        if device in names:
            return group
    raise KeyError(device)


def devices(sizing, order=DEVICE_ORDER):
    return {device: sizing[group_of(device)] for device in order}


def cell_groups(order=DEVICE_ORDER):
    return [group for group in GROUPS if any(name in order for name in GROUPS[group])]
