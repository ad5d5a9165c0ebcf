# ==============================================================================
# test_fit.py  quadratic surface fit and width choice
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from twiline import fit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "fit"
WN = numpy.repeat([0.30, 0.45, 0.60, 0.80, 1.00], 5)
WP = numpy.tile([0.15, 0.20, 0.30, 0.45, 0.60], 5)
RANGE_N, RANGE_P = (0.30, 1.00), (0.15, 0.60)
STEP = 0.01


def bowl(wn0, wp0, depth=10.0, curvature=5.0):
    """a_ij of depth + curvature * ((Wn - wn0)^2 + (Wp - wp0)^2)."""
    a = numpy.zeros((3, 3))
    a[0, 0] = depth + curvature * (wn0 ** 2 + wp0 ** 2)
    a[1, 0], a[2, 0] = -2 * curvature * wn0, curvature
    a[0, 1], a[0, 2] = -2 * curvature * wp0, curvature
    return a


def constant(value):
    a = numpy.zeros((3, 3))
    a[0, 0] = value
    return a


# ------------------------------------------------------------------------------
# Surface fit
# ------------------------------------------------------------------------------

def test_recovers_known_coefficients():
    known = numpy.array([[12.0, -3.0, 4.0], [7.0, 2.5, -1.0], [-6.0, 0.5, 3.0]])
    values = fit.evaluate(known, WN, WP)
    assert fit.fit_surface(WN, WP, values) == pytest.approx(known, abs=1e-8)


def test_coefficient_order_is_wn_by_wp():
    only_wn = numpy.zeros((3, 3))
    only_wn[2, 0] = 1.0
    recovered = fit.fit_surface(WN, WP, WN ** 2)
    assert recovered == pytest.approx(only_wn, abs=1e-8)


def test_too_few_widths_fail():
    with pytest.raises(fit.FitError):
        fit.fit_surface([0.3, 0.6, 0.3, 0.6], [0.15, 0.15, 0.3, 0.3], [1, 2, 3, 4])


def test_non_finite_value_fails():
    values = fit.evaluate(constant(1.0), WN, WP)
    values[3] = numpy.nan
    with pytest.raises(fit.FitError):
        fit.fit_surface(WN, WP, values)


# ------------------------------------------------------------------------------
# Choice of the pair
# ------------------------------------------------------------------------------

def test_power_minimum_is_found():
    pick = fit.choose(constant(150.0), bowl(0.60, 0.30), constant(500.0), RANGE_N, RANGE_P, 100.0)
    assert pick["wdrv_um"] == pytest.approx(0.60, abs=STEP)
    assert pick["wload_um"] == pytest.approx(0.30, abs=STEP)
    assert pick["power_nw"] == pytest.approx(10.0, abs=0.01)
    assert pick["snm_mv"] == pytest.approx(150.0)


@pytest.mark.parametrize("slope, wdrv", [(50.0, 1.00), (-50.0, 0.30)])
def test_larger_snm_end_is_picked(slope, wdrv):
    snm = constant(150.0)
    snm[1, 0] = slope
    pick = fit.choose(snm, constant(10.0), constant(500.0), RANGE_N, RANGE_P, 100.0)
    assert pick["wdrv_um"] == pytest.approx(wdrv, abs=1e-9)


@pytest.mark.parametrize("slope, wload", [(4.0, 0.15), (-4.0, 0.60)])
def test_smaller_power_end_is_picked(slope, wload):
    power = constant(10.0)
    power[0, 1] = slope
    pick = fit.choose(constant(150.0), power, constant(500.0), RANGE_N, RANGE_P, 100.0)
    assert pick["wload_um"] == pytest.approx(wload, abs=1e-9)


def test_write_margin_moves_the_pick():
    write = constant(200.0)
    write[1, 0] = -300.0
    pick = fit.choose(constant(150.0), bowl(0.60, 0.30), write, RANGE_N, RANGE_P, 100.0)
    assert pick["wdrv_um"] == pytest.approx(1 / 3, abs=STEP)
    assert pick["wdrv_um"] <= 1 / 3
    assert pick["write_mv"] >= 100.0


def test_no_allowed_pair_fails():
    with pytest.raises(fit.FitError, match="write-1 margin"):
        fit.choose(constant(150.0), bowl(0.60, 0.30), constant(50.0), RANGE_N, RANGE_P, 100.0)


# ------------------------------------------------------------------------------
# Grid table and logs
# ------------------------------------------------------------------------------

def test_failed_point_is_kept():
    rows = fit.read_table(CASES / "grid_failed_point.csv")
    assert len(rows) == 3
    assert rows[1]["snm_mv"] == pytest.approx(151.0)
    assert rows[2]["snm_mv"] is None and "timestep" in rows[2]["failure"]


@pytest.mark.parametrize("name", ["grid_garbled.csv", "grid_short_row.csv", "grid_no_header.csv",
                                  "grid_empty_value.csv", "grid_missing.csv"])
def test_bad_table_fails(name):
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / name)


def test_table_round_trip(tmp_path):
    rows = [{"wdrv_um": 0.3, "wload_um": 0.15, "snm_mv": 150.25, "power_nw": 9.125, "write_mv": -12.5, "failure": None}]
    fit.write_table(tmp_path / "grid.csv", rows)
    assert fit.read_table(tmp_path / "grid.csv") == rows


@pytest.mark.parametrize("text", ["power_nw = ", "other = 3", "power_nw = nan", "power_nw = 3O",
                                  "power_nw = 1\npower_nw = 2"])
def test_bad_log_figure_fails(text):
    with pytest.raises(fit.FitError):
        fit.figure(text, "power_nw")


def test_log_figure():
    assert fit.figure("x\n  power_nw = 12.5 \n", "power_nw") == 12.5


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [[], ["--temp"], ["--temp", "hot"], ["--temp", "200"],
                                       ["--temp", "125", "--jobs", "8"]])
def test_bad_arguments_fail(arguments):
    result = subprocess.run([sys.executable, "-m", "twiline.fit", *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "--temp" in result.stderr or "--jobs" in result.stderr
