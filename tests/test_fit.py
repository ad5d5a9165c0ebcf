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
    pick = fit.choose(constant(150.0), bowl(0.60, 0.30), constant(500.0), constant(500.0), RANGE_N, RANGE_P, 100.0, 100.0)
    assert pick["wdrv_um"] == pytest.approx(0.60, abs=STEP)
    assert pick["wload_um"] == pytest.approx(0.30, abs=STEP)
    assert pick["power_nw"] == pytest.approx(10.0, abs=0.01)
    assert pick["snm_mv"] == pytest.approx(150.0)


@pytest.mark.parametrize("slope, wdrv", [(50.0, 1.00), (-50.0, 0.30)])
def test_larger_snm_end_is_picked(slope, wdrv):
    snm = constant(150.0)
    snm[1, 0] = slope
    pick = fit.choose(snm, constant(10.0), constant(500.0), constant(500.0), RANGE_N, RANGE_P, 100.0, 100.0)
    assert pick["wdrv_um"] == pytest.approx(wdrv, abs=1e-9)


@pytest.mark.parametrize("slope, wload", [(4.0, 0.15), (-4.0, 0.60)])
def test_smaller_power_end_is_picked(slope, wload):
    power = constant(10.0)
    power[0, 1] = slope
    pick = fit.choose(constant(150.0), power, constant(500.0), constant(500.0), RANGE_N, RANGE_P, 100.0, 100.0)
    assert pick["wload_um"] == pytest.approx(wload, abs=1e-9)


def test_write_margin_moves_the_pick():
    write = constant(200.0)
    write[1, 0] = -300.0
    pick = fit.choose(constant(150.0), bowl(0.60, 0.30), write, constant(500.0), RANGE_N, RANGE_P, 100.0, 100.0)
    assert pick["wdrv_um"] == pytest.approx(1 / 3, abs=STEP)
    assert pick["wdrv_um"] <= 1 / 3
    assert pick["write_mv"] >= 100.0


def test_no_allowed_pair_fails():
    with pytest.raises(fit.FitError, match="write-1 margin"):
        fit.choose(constant(150.0), bowl(0.60, 0.30), constant(50.0), constant(500.0), RANGE_N, RANGE_P, 100.0, 100.0)
    with pytest.raises(fit.FitError, match="write-0 margin"):
        fit.choose(constant(150.0), bowl(0.60, 0.30), constant(500.0), constant(50.0), RANGE_N, RANGE_P, 100.0, 100.0)


@pytest.mark.parametrize("start, slope, power_slope, wload", [(300.0, -600.0, -4.0, 1 / 3),
                                                              (-60.0, 600.0, 4.0, 160 / 600)])
def test_write0_margin_moves_the_pick(start, slope, power_slope, wload):
    write0 = constant(start)
    write0[0, 1] = slope
    power = constant(10.0)
    power[0, 1] = power_slope
    pick = fit.choose(constant(150.0), power, constant(500.0), write0, RANGE_N, RANGE_P, 100.0, 100.0)
    assert pick["wload_um"] == pytest.approx(wload, abs=STEP)
    assert pick["write0_mv"] >= 100.0


# ------------------------------------------------------------------------------
# Grid table and logs
# ------------------------------------------------------------------------------

def test_failed_point_is_kept():
    rows = fit.read_table(CASES / "grid_failed_point.csv")
    assert len(rows) == 3
    assert rows[1]["snm_mv"] == pytest.approx(151.0)
    assert rows[2]["snm_mv"] is None and "timestep" in rows[2]["failure"]


@pytest.mark.parametrize("name", ["grid_garbled.csv", "grid_short_row.csv", "grid_no_header.csv",
                                  "grid_empty_value.csv", "grid_missing.csv", "grid_no_write0.csv"])
def test_bad_table_fails(name):
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / name)


def test_pair_failing_only_on_write0_is_excluded():
    """grid_write0_bound.csv holds SNM 150 mV, power 10 + 4 Wn - 4 Wp nW,
    write-1 250 mV and write-0 350 - 500 Wp mV. The least power lies at
    (0.30, 0.60) um, where the write-0 margin is 50 mV, so the pick moves to
    the widest load with 100 mV, 0.50 um."""
    rows = fit.read_table(CASES / "grid_write0_bound.csv")
    corner = next(row for row in rows if (row["wdrv_um"], row["wload_um"]) == (0.3, 0.6))
    assert corner["write_mv"] >= 100.0 and corner["write0_mv"] < 100.0

    _, free, _ = fit.fit_all(rows, 100.0, -numpy.inf)
    assert (free["wdrv_um"], free["wload_um"]) == pytest.approx((0.30, 0.60), abs=1e-9)

    _, pick, _ = fit.fit_all(rows, 100.0, 100.0)
    assert pick["wdrv_um"] == pytest.approx(0.30, abs=1e-9)
    assert pick["wload_um"] == pytest.approx(0.50, abs=STEP)
    assert pick["write0_mv"] == pytest.approx(100.0, abs=5.0)


def test_table_round_trip(tmp_path):
    rows = [{"wdrv_um": 0.3, "wload_um": 0.15, "snm_mv": 150.25, "power_nw": 9.125, "write_mv": -12.5,
             "write0_mv": 480.5, "failure": None}]
    fit.write_table(tmp_path / "grid.csv", rows)
    assert fit.read_table(tmp_path / "grid.csv") == rows


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

GRID = [(0.30, 0.15), (0.30, 0.20), (0.60, 0.15), (0.60, 0.20)]


def test_command_gives_widths_in_metres():
    words = fit.command("cell_write1", "ss", 1.08, -40.0, GRID, 2, Path("out"), {"boost": 1.2})
    assert words[:4] == ["signoff", "sim", "twiline/fit.toml", "cell_write1"]
    assert "--schematic" in words
    assert words[words.index("--samples") + 1] == "0"
    at = [words[index + 1] for index, word in enumerate(words) if word == "--at"]
    assert at == ["vdd=1.08", "temp=-40", "wdrv=3e-07,6e-07", "wload=1.5e-07,2e-07", "boost=1.2"]


def test_command_refuses_pairs_off_a_grid():
    with pytest.raises(fit.FitError, match="grid"):
        fit.command("snm", "ss", 1.08, 125.0, [(0.30, 0.15), (0.60, 0.20)], 2, Path("out"))


def test_output_values_go_to_their_pairs():
    text = (CASES / "sim_grid.txt").read_text()
    expected = {(0.3, 0.15): 184.11, (0.3, 0.2): 183.66, (0.6, 0.15): 211.02, (0.6, 0.2): 210.68}
    for lines in (text, "\n".join(reversed(text.splitlines()))):
        values, failures = fit.parse_output(lines, "snm", "read_snm_mv", GRID)
        assert values == expected and failures == {}


def test_output_picks_the_named_figure():
    text = (CASES / "sim_hold.txt").read_text()
    values, _ = fit.parse_output(text, "cell_hold", "cell_hold_nw", [(0.30, 0.15), (0.60, 0.20)])
    assert values == {(0.3, 0.15): 9.8843, (0.6, 0.2): 13.518}


def test_failed_run_is_kept():
    values, failures = fit.parse_output((CASES / "sim_failed_run.txt").read_text(), "snm", "read_snm_mv", GRID)
    assert sorted(values) == [(0.3, 0.15), (0.6, 0.15), (0.6, 0.2)]
    assert "timestep too small" in failures[(0.3, 0.2)]


def test_other_bench_is_not_read():
    with pytest.raises(fit.FitError, match="no result"):
        fit.parse_output((CASES / "sim_grid.txt").read_text(), "cell_hold", "cell_hold_nw", GRID)


@pytest.mark.parametrize("name", ["sim_missing_pair.txt", "sim_garbled_value.txt", "sim_empty_value.txt",
                                  "sim_nan_value.txt", "sim_other_figure.txt", "sim_mixed.txt",
                                  "sim_twice.txt", "sim_unknown_pair.txt", "sim_no_widths.txt",
                                  "sim_mismatch_line.txt"])
def test_bad_output_fails(name):
    with pytest.raises(fit.FitError):
        fit.parse_output((CASES / name).read_text(), "snm", "read_snm_mv", GRID)


def test_empty_output_fails():
    with pytest.raises(fit.FitError):
        fit.parse_output("", "snm", "read_snm_mv", GRID)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [[], ["--temp"], ["--temp", "hot"], ["--temp", "200"],
                                       ["--temp", "125", "--jobs", "8"], ["--temp", "125", "--jobs", "0"]])
def test_bad_arguments_fail(arguments):
    result = subprocess.run([sys.executable, "-m", "twiline.fit", *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "--temp" in result.stderr or "--jobs" in result.stderr
