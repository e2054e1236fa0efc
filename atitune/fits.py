# ======================================================================
# fits.py   alpha-power fits of the kit transistors per corner
# ======================================================================

import csv
import io
import itertools
import math
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from atitune import ROOT
from atitune.corners import CORNERS, LIBRARY, SPINIT, VDD, thermal_voltage

MODELS = ("nfet_01v8", "pfet_01v8", "pfet_01v8_hvt")

# The kit's model bins, so that every fitted size is a bin corner and
# sizes between two of them stay inside one bin
WIDTHS  = (0.42, 0.55, 0.64, 0.84, 1.0, 1.26, 1.68, 2.0, 3.0, 5.0, 7.0)
LENGTHS = {"nfet_01v8":     (0.15, 0.18, 0.25, 0.5),
           "pfet_01v8":     (0.15, 0.18, 0.25, 0.5),
           "pfet_01v8_hvt": (0.15, 0.18, 0.25)}

# Bias range of the sweeps, in magnitudes
V_MAX   = VDD
VSB_MAX = 0.45
STEP    = 0.02

# Residual bounds on ln(I) over the points above the current floor: rms
# over every point, worst over the points with the gate off or fully on,
# which are weighted up in the fit
RMS_BOUND   = 0.40
WORST_BOUND = 0.40
END_WEIGHT  = 10.0
I_FLOOR     = 1e-12

# Capacitances are taken from a 1 MHz AC run
AC_FREQUENCY = 1e6

PARAMETERS = ("vth", "alpha", "k", "n", "eta", "gb", "kv")
CAPACITANCES = ("cg_on", "cg_off", "cd", "cgd")
LEAKAGES     = ("ioff", "junction")
COLUMNS = (("model", "corner", "w", "l") + PARAMETERS + CAPACITANCES + LEAKAGES
           + ("rms", "worst"))

DEFAULT_TABLE = ROOT / "sizing/device_fits.csv"


class FitError(ValueError):
    pass


# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------

def drain_current(params, vt, vgs, vds, vsb=0.0):
    """Drain current magnitude in A of one fitted device.

    vth is the threshold at |Vds| = VDD and Vsb = 0. It rises by eta per
    volt of Vds below VDD (DIBL) and by gb per volt of Vsb. The overdrive
    is smoothed so that below threshold the current falls by one decade
    per n vt ln 10. Saturation follows the alpha-power law k Veff^alpha,
    and the linear region tanh(Vds / Vdsat) with Vdsat = kv Veff^(alpha/2)
    plus 2 vt.
    """
    vth, alpha, k, n, eta, gb, kv = (params[name] for name in PARAMETERS)
    vgs, vds, vsb = np.asarray(vgs, float), np.asarray(vds, float), np.asarray(vsb, float)
    threshold = vth + eta * (VDD - vds) + gb * vsb
    scale = alpha * n * vt
    veff = scale * np.logaddexp(0.0, (vgs - threshold) / scale)
    saturation = k * veff ** alpha
    vdsat = kv * veff ** (alpha / 2) + 2 * vt
    return saturation * np.tanh(vds / vdsat)


# ----------------------------------------------------------------------
# Measurement deck
# ----------------------------------------------------------------------

SWEEPS = (
    # name, swept source, fixed gate, drain and bulk levels (magnitudes)
    ("vgs_sat",  "vg", None, V_MAX, 0.0),
    ("vgs_lin",  "vg", None, 0.05,  0.0),
    ("vgs_body", "vg", None, V_MAX, VSB_MAX),
    ("vds_high", "vd", V_MAX, None, 0.0),
    ("vds_mid",  "vd", 0.6,   None, 0.0),
    ("vds_low",  "vd", 0.4,   None, 0.0),
)


def sizes():
    return [(model, width, length) for model in MODELS
            for width in WIDTHS for length in LENGTHS[model]]


def deck(corner):
    """ngspice deck of every model and size at one corner."""
    process, temp = CORNERS[corner]
    lines = [f"PD12T device fit sweeps at {corner}",
             f".lib {LIBRARY} {process}",
             f".temp {temp}",
             ".option gmin=1e-15 klu",
             "",
             "* common levels, mirrored for the pfets",
             "VG g 0 0",
             "VD d 0 0",
             "VB b 0 0",
             "EGP gp 0 g 0 -1",
             "EDP dp 0 d 0 -1",
             "EBP bp 0 b 0 -1",
             ""]
    for index, (model, width, length) in enumerate(sizes()):
        gate, drain, bulk = ("gp", "dp", "bp") if model.startswith("p") else ("g", "d", "b")
        lines += [f"VG{index} {gate} g{index} 0",
                  f"VD{index} {drain} d{index} 0",
                  f"VB{index} {bulk} b{index} 0",
                  f"X{index} d{index} g{index} 0 b{index} sky130_fd_pr__{model} "
                  f"w={width} l={length}"]

    count = len(sizes())
    drains = " ".join(f"i(vd{index})" for index in range(count))
    gates = " ".join(f"i(vg{index})" for index in range(count))
    bulks = " ".join(f"i(vb{index})" for index in range(count))
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "", "* off current and drain junction leakage under the full rail",
              f"alter vd dc={V_MAX}", "op", f"wrdata ioff.txt {drains}",
              f"wrdata junction.txt {bulks}", ""]
    for name, swept, gate, drain, bulk in SWEEPS:
        lines.append(f"alter vb dc={-bulk}")
        if swept == "vg":
            lines += [f"alter vd dc={drain}", f"dc vg 0 {V_MAX} {STEP}"]
        else:
            lines += [f"alter vg dc={gate}", f"dc vd 0 {V_MAX} {STEP}"]
        lines.append(f"wrdata {name}.txt {drains}")

    # gate on and off, gate to drain and drain with the gate off at half the rail
    lines += ["alter vb dc=0",
              "alter vd dc=0", f"alter vg dc={V_MAX}", "alter vg acmag=1",
              f"ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}",
              f"wrdata cg_on.txt {gates}",
              "alter vg dc=0",
              f"ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}",
              f"wrdata cg_off.txt {gates}",
              f"alter vd dc={V_MAX / 2}",
              f"ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}",
              f"wrdata cgd.txt {drains}",
              "alter vg acmag=0", "alter vd acmag=1",
              f"ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}",
              f"wrdata cd.txt {drains}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(corner, folder):
    """Run the deck at one corner and return its sweeps as arrays."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fit.sp").write_text(deck(corner))

    # the kit's start-up file selects the HSPICE compatibility mode
    (folder / ".spiceinit").write_text(SPINIT.read_text())
    result = subprocess.run(["ngspice", "-b", "fit.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=900)
    output = result.stdout + result.stderr
    (folder / "fit.out").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        raise FitError(f"ngspice failed on {folder / 'fit.sp'}:\n{output[-2000:]}")

    count = len(sizes())
    data = {}
    for name in [sweep[0] for sweep in SWEEPS] + list(CAPACITANCES) + list(LEAKAGES):
        path = folder / f"{name}.txt"
        if not path.exists():
            raise FitError(f"{path}: not written by ngspice")
        table = np.loadtxt(path, skiprows=1, ndmin=2)
        complex_values = name in CAPACITANCES
        expected = 1 + (2 if complex_values else 1) * count
        if table.shape[1] != expected:
            raise FitError(f"{path}: {table.shape[1]} columns, expected {expected}")
        if complex_values:
            data[name] = np.abs(table[0, 2::2]) / (2 * math.pi * AC_FREQUENCY)
        elif name in LEAKAGES:
            data[name] = np.abs(table[0, 1:])
        else:
            data[name] = (table[:, 0], np.abs(table[:, 1:]))
    return data


# ----------------------------------------------------------------------
# Fitting
# ----------------------------------------------------------------------

def points(data, index):
    """Bias points (vgs, vds, vsb) and currents of one device."""
    vgs, vds, vsb, current = [], [], [], []
    for name, swept, gate, drain, bulk in SWEEPS:
        scale, values = data[name]
        column = values[:, index]
        if swept == "vg":
            vgs.append(scale), vds.append(np.full_like(scale, drain))
        else:
            vgs.append(np.full_like(scale, gate)), vds.append(scale)
        vsb.append(np.full_like(scale, bulk))
        current.append(column)
    return tuple(np.concatenate(part) for part in (vgs, vds, vsb, current))


def residuals(params, vt, vgs, vds, vsb, current):
    keep = current > I_FLOOR
    model = drain_current(params, vt, vgs[keep], vds[keep], vsb[keep])
    return np.log(np.maximum(model, 1e-30)) - np.log(current[keep])


def end_points(vgs, current):
    """Points with the gate fully off or fully on, where the cell's devices sit."""
    keep = current > I_FLOOR
    return (np.abs(vgs[keep]) < 1e-9) | (np.abs(vgs[keep] - V_MAX) < 1e-9)


def fit_device(vt, vgs, vds, vsb, current):
    """Least-squares fit of one device; returns parameters, rms and worst."""
    from scipy.optimize import least_squares

    keep = current > I_FLOOR
    if keep.sum() < 20:
        raise FitError(f"only {keep.sum()} points above {I_FLOOR:g} A")

    def unpack(x):
        return dict(zip(PARAMETERS, (x[0], x[1], math.exp(x[2]), x[3], x[4], x[5], x[6])))

    weight = np.where(end_points(vgs, current), END_WEIGHT, 1.0)

    def cost(x):
        return weight * residuals(unpack(x), vt, vgs, vds, vsb, current)

    # start from the current at full gate drive
    on = current[(np.abs(vgs - V_MAX) < 1e-9) & (np.abs(vds - V_MAX) < 1e-9) & (vsb == 0)]
    k0 = math.log(max(float(on.max()) if len(on) else 1e-6, 1e-12) / 0.3 ** 1.3)
    best = None
    for vth0 in (0.3, 0.5, 0.7, 0.9, 1.1):
        x0 = np.array([vth0, 1.3, k0, 1.4, 0.05, 0.1, 0.8])
        lower = [-0.2, 0.8, -60, 1.0, -0.3, -0.5, 0.05]
        upper = [1.6, 3.0, 10, 3.0, 0.5, 1.0, 5.0]
        try:
            result = least_squares(cost, x0, bounds=(lower, upper), method="trf",
                                   x_scale="jac", max_nfev=4000)
        except ValueError:
            continue
        if best is None or result.cost < best.cost:
            best = result
    if best is None:
        raise FitError("the least-squares fit did not converge from any start")
    params = unpack(best.x)
    error = residuals(params, vt, vgs, vds, vsb, current)
    ends = error[end_points(vgs, current)]
    return params, float(np.sqrt(np.mean(error ** 2))), float(np.max(np.abs(ends)))


def fit_corner(corner, folder):
    """Rows of the fit table at one corner."""
    data = measure(corner, Path(folder) / corner)
    vt = thermal_voltage(corner)
    rows = []
    for index, (model, width, length) in enumerate(sizes()):
        try:
            params, rms, worst = fit_device(vt, *points(data, index))
        except FitError as error:
            raise FitError(f"{model} {width}/{length} at {corner}: {error}") from None
        rows.append({"model": model, "corner": corner, "w": width, "l": length, **params,
                     **{name: data[name][index] for name in CAPACITANCES + LEAKAGES},
                     "rms": rms, "worst": worst})
    return rows


def check(rows):
    """Every fit whose residual is past a bound, as messages."""
    failures = []
    for row in rows:
        if not row["rms"] <= RMS_BOUND:
            failures.append(f"{row['model']} {row['w']}/{row['l']} at {row['corner']}: "
                            f"rms residual {row['rms']:.3f} above {RMS_BOUND}")
        if not row["worst"] <= WORST_BOUND:
            failures.append(f"{row['model']} {row['w']}/{row['l']} at {row['corner']}: "
                            f"worst residual {row['worst']:.3f} above {WORST_BOUND}")
    return failures


def generate(out, folder, corners=None, jobs=2):
    """Measure, fit and write the table; raise FitError if any fit is poor."""
    corners = list(corners or CORNERS)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(fit_corner, corners, [folder] * len(corners)))
    rows = [row for result in results for row in result]
    write(rows, out, corners)
    failures = check(rows)
    if failures:
        raise FitError(f"{len(failures)} fits past their residual bound:\n  "
                       + "\n  ".join(failures))
    return rows


def write(rows, out, corners):
    buffer = io.StringIO()
    command = "atitune fit" + ("" if list(corners) == list(CORNERS)
                               else " --corner " + " --corner ".join(corners))
    buffer.write(f"# generated by {command}, do not edit\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in rows:
        writer.writerow([row[name] if name in ("model", "corner", "w", "l")
                         else f"{row[name]:.6g}" for name in COLUMNS])
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(buffer.getvalue())


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Fit:
    params: dict
    cg_on: float
    cg_off: float
    cd: float
    cgd: float
    ioff: float
    junction: float


class Table:
    """Fitted devices, with currents and capacitances between fitted sizes.

    Between fitted sizes, ln(I/W) and C/W are interpolated linearly in
    ln W and ln L from the four fitted sizes around the query.
    """

    def __init__(self, fits, name):
        self.fits = fits
        self.name = name

    def _corners_of(self, model, corner, w, l):
        lengths = LENGTHS.get(model)
        if lengths is None or (model, corner, WIDTHS[0], lengths[0]) not in self.fits:
            raise FitError(f"{self.name}: no fit of {model} at {corner}")
        if not WIDTHS[0] - 1e-9 <= w <= WIDTHS[-1] + 1e-9:
            raise FitError(f"W = {w:g} um is outside the fitted widths "
                           f"{WIDTHS[0]} to {WIDTHS[-1]} um")
        if not lengths[0] - 1e-9 <= l <= lengths[-1] + 1e-9:
            raise FitError(f"L = {l:g} um of {model} is outside the fitted lengths "
                           f"{lengths[0]} to {lengths[-1]} um")
        result = []
        for grid, value in ((WIDTHS, w), (lengths, l)):
            upper = min(max(int(np.searchsorted(grid, value - 1e-9)), 1), len(grid) - 1)
            low, high = grid[upper - 1], grid[upper]
            share = (math.log(value) - math.log(low)) / (math.log(high) - math.log(low))
            share = min(max(share, 0.0), 1.0)
            result.append(((low, 1 - share), (high, share)))
        return [((wi, li), ws * ls) for (wi, ws), (li, ls) in itertools.product(*result)]

    def current(self, model, corner, w, l, vgs, vds, vsb=0.0):
        """|Id| in A of a W/L (um) device at bias magnitudes in V."""
        for name, value, top in (("Vgs", vgs, V_MAX), ("Vds", vds, V_MAX), ("Vsb", vsb, VSB_MAX)):
            array = np.asarray(value, float)
            if np.any(array < -1e-9) or np.any(array > top + 1e-9):
                raise FitError(f"{name} outside the fitted range 0 to {top} V")
        neighbours = self._corners_of(model, corner, w, l)
        vt = thermal_voltage(corner)
        log_current = 0.0
        for (wi, li), weight in neighbours:
            fit = self.fits[(model, corner, wi, li)]
            per_width = drain_current(fit.params, vt, vgs, vds, vsb) / wi
            log_current = log_current + weight * np.log(np.maximum(per_width, 1e-30))
        return w * np.exp(log_current)

    def capacitance(self, model, corner, w, l, kind):
        """Capacitance in F of a W/L device: gate on or off, drain, or gate to drain."""
        if kind not in CAPACITANCES:
            raise FitError(f"unknown capacitance {kind}")
        total = 0.0
        for (wi, li), weight in self._corners_of(model, corner, w, l):
            total += weight * getattr(self.fits[(model, corner, wi, li)], kind) / wi
        return w * total


    def leakage(self, model, corner, w, l, kind):
        """Measured leakage in A of a W/L device under the full rail, gate off.

        ioff is the drain current, junction the drain junction's share of
        it. Both are interpolated in the log, like the currents.
        """
        if kind not in LEAKAGES:
            raise FitError(f"unknown leakage {kind}")
        log_current = 0.0
        for (wi, li), weight in self._corners_of(model, corner, w, l):
            per_width = getattr(self.fits[(model, corner, wi, li)], kind) / wi
            log_current += weight * math.log(max(per_width, 1e-30))
        return w * math.exp(log_current)


def load(path=DEFAULT_TABLE):
    """Read a fit table written by generate; anything garbled raises FitError."""
    path = Path(path)
    name = path.name
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FitError(f"{path}: no fit table, run atitune fit") from None
    except OSError as error:
        raise FitError(f"{path}: cannot be read ({error.strerror})") from None

    lines = text.splitlines()
    if not lines or not lines[0].startswith("# generated by atitune fit"):
        raise FitError(f"{name}: first line does not name the generator")
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header is None or tuple(header) != COLUMNS:
        raise FitError(f"{name}: header is not {','.join(COLUMNS)}")

    fits = {}
    for number, row in enumerate(reader, start=3):
        if len(row) != len(COLUMNS):
            raise FitError(f"{name}: line {number} has {len(row)} fields, "
                           f"expected {len(COLUMNS)}")
        entry = dict(zip(COLUMNS, row))
        try:
            values = {key: float(entry[key]) for key in COLUMNS[2:]}
        except ValueError:
            raise FitError(f"{name}: line {number} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise FitError(f"{name}: line {number} holds a value that is not finite")
        if entry["model"] not in MODELS or entry["corner"] not in CORNERS:
            raise FitError(f"{name}: line {number} names an unknown model or corner")
        if values["rms"] > RMS_BOUND or values["worst"] > WORST_BOUND:
            raise FitError(f"{name}: line {number} is a fit past its residual bound")
        key = (entry["model"], entry["corner"], values["w"], values["l"])
        if key in fits:
            raise FitError(f"{name}: line {number} repeats {key[0]} {key[2]}/{key[3]} at {key[1]}")
        fits[key] = Fit({p: values[p] for p in PARAMETERS},
                        *(values[name] for name in CAPACITANCES + LEAKAGES))

    corners = {key[1] for key in fits}
    for corner, (model, width, length) in itertools.product(corners, sizes()):
        if (model, corner, width, length) not in fits:
            raise FitError(f"{name}: no fit of {model} {width}/{length} at {corner}")
    if not fits:
        raise FitError(f"{name}: no fits")
    return Table(fits, name)
