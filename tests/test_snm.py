# ==============================================================================
# test_snm.py  read SNM measurement on curves of known margin
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from twiline import snm

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "snm"


def run(folder):
    return subprocess.run([sys.executable, "-m", "twiline.snm", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def lobes(name):
    folder = CASES / name
    return snm.lobe_squares(*snm.read_curve(folder / snm.FORWARD_FILE), *snm.read_curve(folder / snm.BACKWARD_FILE))


# ------------------------------------------------------------------------------
# Known margins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, above, below", [
    ("upper_smaller", 0.400, 0.500),
    ("lower_smaller", 0.600, 0.300),
    ("linear_symmetric", 0.400, 0.400),
])
def test_lobe_squares(name, above, below):
    measured = lobes(name)
    assert measured == pytest.approx((above, below), abs=1e-3)


@pytest.mark.parametrize("name, expected", [
    ("upper_smaller", 400.0),
    ("lower_smaller", 300.0),
    ("linear_symmetric", 400.0),
])
def test_smaller_lobe_printed(name, expected):
    result = run(CASES / name)
    assert result.returncode == 0, result.stderr
    label, value = result.stdout.strip().split("=")
    assert label.strip() == "read_snm_mv"
    assert float(value) == pytest.approx(expected, abs=1.0)


def test_monostable_is_zero():
    result = run(CASES / "monostable")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "read_snm_mv = 0.00"


# The tanh inverter reads 426.81 mV on a 0.1 mV grid of the same curve, so the
# sweep steps of the bench and the coarsest step accepted must read the same.
@pytest.mark.parametrize("name", ["smooth_2mv", "smooth_10mv"])
def test_sweep_step_resolution(name):
    assert lobes(name) == pytest.approx((0.42681, 0.42681), abs=0.3e-3)


def test_curves_swapped_between_files():
    folder = CASES / "lower_smaller"
    forward = snm.read_curve(folder / snm.FORWARD_FILE)
    backward = snm.read_curve(folder / snm.BACKWARD_FILE)
    assert snm.lobe_squares(*backward, *forward) == pytest.approx((0.300, 0.600), abs=1e-3)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("missing_file", "missing"),
    ("garbled", "not a number"),
    ("short", "points"),
    ("unsorted", "strictly increasing"),
    ("rising", "falling transfer curve"),
    ("truncated", "does not span the rails"),
    ("coarse", "coarser than 20 mV"),
    ("no_header", "not a header"),
])
def test_bad_input_fails(name, message):
    result = run(CASES / name)
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout
    assert message in result.stderr


def test_missing_folder_fails():
    result = run(CASES / "no_such_case")
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout


def test_cases_match_generator():
    before = {path: path.read_bytes() for path in CASES.rglob("*.txt")}
    subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "make_snm_cases.py")], check=True, timeout=60)
    after = {path: path.read_bytes() for path in CASES.rglob("*.txt")}
    assert before == after
