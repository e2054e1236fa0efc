# ======================================================================
# test_fits.py   device fit table, its bounds and its generator
# ======================================================================

import math

import numpy as np
import pytest

from atitune import fits
from atitune.corners import thermal_voltage
from atitune.fits import FitError

TABLE = fits.load()


# ----------------------------------------------------------------------
# Fit range
# ----------------------------------------------------------------------

@pytest.mark.parametrize("w, l", [(0.42, 0.15), (7.0, 0.5), (1.1, 0.2)])
def test_sizes_inside_the_range(w, l):
    assert TABLE.current("nfet_01v8", "tt_25", w, l, 0.9, 0.9) > 0


@pytest.mark.parametrize("model, w, l, word", [
    ("nfet_01v8", 0.415, 0.15, "W = 0.415"),
    ("nfet_01v8", 7.005, 0.15, "W = 7.005"),
    ("pfet_01v8", 1.0, 0.145, "L = 0.145"),
    ("pfet_01v8", 1.0, 0.505, "L = 0.505"),
    ("pfet_01v8_hvt", 1.0, 0.255, "L = 0.255"),
])
def test_size_just_past_the_range_fails(model, w, l, word):
    with pytest.raises(FitError, match=word):
        TABLE.current(model, "tt_25", w, l, 0.9, 0.9)


@pytest.mark.parametrize("vgs, vds, vsb, name", [
    (0.905, 0.9, 0.0, "Vgs"), (-0.005, 0.9, 0.0, "Vgs"), (0.9, 0.905, 0.0, "Vds"),
    (0.9, 0.9, 0.455, "Vsb"),
])
def test_bias_just_past_the_range_fails(vgs, vds, vsb, name):
    with pytest.raises(FitError, match=name):
        TABLE.current("nfet_01v8", "tt_25", 1.0, 0.15, vgs, vds, vsb)


def test_unknown_corner_fails():
    with pytest.raises(FitError, match="no fit of nfet_01v8 at nokit_25"):
        TABLE.current("nfet_01v8", "nokit_25", 1.0, 0.15, 0.9, 0.9)


def test_fitted_size_is_the_fit_itself():
    fit = TABLE.fits[("pfet_01v8", "sf_m40", 1.0, 0.18)]
    direct = fits.drain_current(fit.params, thermal_voltage("sf_m40"), 0.9, 0.9)
    assert TABLE.current("pfet_01v8", "sf_m40", 1.0, 0.18, 0.9, 0.9) == pytest.approx(direct)


def test_between_sizes_lies_between_the_neighbours():
    low = TABLE.current("nfet_01v8", "tt_25", 1.0, 0.15, 0.9, 0.9) / 1.0
    high = TABLE.current("nfet_01v8", "tt_25", 1.26, 0.15, 0.9, 0.9) / 1.26
    middle = TABLE.current("nfet_01v8", "tt_25", 1.1, 0.15, 0.9, 0.9) / 1.1
    assert min(low, high) <= middle <= max(low, high)


def test_model_senses():
    vt = thermal_voltage("tt_25")
    params = dict(TABLE.fits[("nfet_01v8", "tt_25", 1.0, 0.15)].params)
    on = fits.drain_current(params, vt, 0.9, 0.9)
    assert fits.drain_current(params, vt, 0.8, 0.9) < on
    assert fits.drain_current(params, vt, 0.9, 0.1) < on
    assert fits.drain_current(params, vt, 0.9, 0.9, 0.3) < on
    assert fits.drain_current(params, vt, 0.9, 0.0) == 0
    params["vth"] += 0.05
    assert fits.drain_current(params, vt, 0.9, 0.9) < on


# ----------------------------------------------------------------------
# Residual bounds
# ----------------------------------------------------------------------

def row(rms, worst):
    return {"model": "nfet_01v8", "corner": "tt_25", "w": 1.0, "l": 0.15,
            "rms": rms, "worst": worst}


def test_fits_inside_their_bounds_pass():
    assert fits.check([row(fits.RMS_BOUND, fits.WORST_BOUND)]) == []


@pytest.mark.parametrize("rms, worst, word", [
    (fits.RMS_BOUND + 1e-3, 0.0, "rms residual"),
    (0.0, fits.WORST_BOUND + 1e-3, "worst residual"),
    (math.nan, 0.0, "rms residual"),
])
def test_fit_just_past_a_bound_fails(rms, worst, word):
    failures = fits.check([row(rms, worst)])
    assert len(failures) == 1 and word in failures[0]


def test_generator_fails_on_a_poor_fit(tmp_path, monkeypatch):
    values = {name: 1.0 for name in fits.PARAMETERS + fits.CAPACITANCES + fits.LEAKAGES}
    rows = [{**row(0.1, 0.1), **values}, {**row(fits.RMS_BOUND + 0.01, 0.1), **values}]
    monkeypatch.setattr(fits, "fit_corner", lambda corner, folder: rows)
    monkeypatch.setattr(fits, "ProcessPoolExecutor", SerialPool)
    with pytest.raises(FitError, match="1 fits past their residual bound"):
        fits.generate(tmp_path / "fits.csv", tmp_path, corners=["tt_25"])


class SerialPool:
    def __init__(self, max_workers):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def map(self, function, *iterables):
        return map(function, *iterables)


# ----------------------------------------------------------------------
# Table file
# ----------------------------------------------------------------------

def committed_lines():
    return fits.DEFAULT_TABLE.read_text().splitlines()


def write(tmp_path, lines):
    path = tmp_path / "fits.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_table_fails(tmp_path):
    with pytest.raises(FitError, match="no fit table"):
        fits.load(tmp_path / "fits.csv")


def test_garbled_field_fails(tmp_path):
    lines = committed_lines()
    fields = lines[5].split(",")
    fields[4] = "0.6x"
    lines[5] = ",".join(fields)
    with pytest.raises(FitError, match="line 6 holds a field that is not a number"):
        fits.load(write(tmp_path, lines))


def test_short_line_fails(tmp_path):
    lines = committed_lines()
    lines[7] = ",".join(lines[7].split(",")[:-1])
    with pytest.raises(FitError, match="line 8 has"):
        fits.load(write(tmp_path, lines))


def test_truncated_table_fails(tmp_path):
    with pytest.raises(FitError, match="no fit of"):
        fits.load(write(tmp_path, committed_lines()[:-1]))


def test_table_without_generator_line_fails(tmp_path):
    with pytest.raises(FitError, match="generator"):
        fits.load(write(tmp_path, committed_lines()[1:]))


def test_wrong_header_fails(tmp_path):
    lines = committed_lines()
    lines[1] = lines[1].replace("vth", "vt0")
    with pytest.raises(FitError, match="header"):
        fits.load(write(tmp_path, lines))


def test_fit_past_its_bound_in_the_table_fails(tmp_path):
    lines = committed_lines()
    fields = lines[2].split(",")
    fields[-2] = str(fits.RMS_BOUND + 0.01)
    lines[2] = ",".join(fields)
    with pytest.raises(FitError, match="line 3 is a fit past its residual bound"):
        fits.load(write(tmp_path, lines))


def test_repeated_fit_fails(tmp_path):
    lines = committed_lines()
    lines.insert(3, lines[2])
    with pytest.raises(FitError, match="repeats"):
        fits.load(write(tmp_path, lines))


# ----------------------------------------------------------------------
# Generator against the committed table
# ----------------------------------------------------------------------

def test_generator_gives_the_committed_table_at_tt_25(tmp_path):
    rows = fits.fit_corner("tt_25", tmp_path)
    assert not fits.check(rows)
    vt = thermal_voltage("tt_25")
    for entry in rows:
        committed = TABLE.fits[(entry["model"], "tt_25", entry["w"], entry["l"])]
        params = {name: entry[name] for name in fits.PARAMETERS}
        for vgs in (0.0, 0.45, 0.9):
            fresh = fits.drain_current(params, vt, vgs, 0.9)
            stored = fits.drain_current(committed.params, vt, vgs, 0.9)
            assert stored == pytest.approx(fresh, rel=1e-3)
        assert committed.cd == pytest.approx(entry["cd"], rel=1e-3)
