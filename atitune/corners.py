# ======================================================================
# corners.py   corners and bench parameters of the locked limits
# ======================================================================

import os
from pathlib import Path

VDD = 0.9

# Bench parameters, equal at every corner
PARAMS = {"t_wp": 5e-9, "t_cyc": 10e-9, "t_res": 20e-9, "snm_ret": 0.020}

# name: (process, temperature in C)
CORNERS = {
    "tt_25":  ("tt", 25),
    "tt_m40": ("tt", -40),
    "tt_85":  ("tt", 85),
    "ss_m40": ("ss", -40),
    "ss_85":  ("ss", 85),
    "ff_m40": ("ff", -40),
    "ff_85":  ("ff", 85),
    "sf_m40": ("sf", -40),
    "sf_85":  ("sf", 85),
    "fs_m40": ("fs", -40),
    "fs_85":  ("fs", 85),
}

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY  = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
SPINIT   = PDK_ROOT / "sky130A/libs.tech/ngspice/spinit"


def kelvin(corner):
    return CORNERS[corner][1] + 273.15


def thermal_voltage(corner):
    """kT/q in V at the corner's temperature."""
    return 8.617333e-5 * kelvin(corner)
