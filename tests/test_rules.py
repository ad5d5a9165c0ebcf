# ==============================================================================
# test_rules.py  LU.b and wide-metal spacing on drawn cases
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from twiline import rules

ROOT = Path(__file__).resolve().parent.parent


def run(path):
    return subprocess.run([sys.executable, "-m", "twiline.rules", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def draw(path, shapes):
    """Write a GDS of (layer, x1, y1, x2, y2) rectangles in um, in the order given."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    numbers = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0), "Metal1": (8, 0),
               "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0)}
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*numbers[layer])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x=0.0, y=0.0):
    """A contacted substrate tie at (x, y) with its Metal1."""
    return [("Activ", x, y, x + 0.5, y + 0.5), ("pSD", x - 0.1, y - 0.1, x + 0.6, y + 0.6),
            ("Cont", x + 0.17, y + 0.17, x + 0.33, y + 0.33), ("Metal1", x + 0.1, y + 0.1, x + 0.4, y + 0.4)]


def nplus(x, y=0.0):
    return [("Activ", x, y, x + 0.5, y + 0.5)]


def worst_printed(output):
    line = [line for line in output.splitlines() if line.startswith("lu_b_worst_um")][0]
    return float(line.split("=")[1])


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def test_latchup_within_reach(tmp_path):
    result = run(draw(tmp_path / "near.gds", tie() + nplus(15.0)))
    assert result.returncode == 0, result.stdout
    assert worst_printed(result.stdout) == pytest.approx(15.0, abs=0.01)


def test_latchup_beyond_reach(tmp_path):
    result = run(draw(tmp_path / "far.gds", tie() + nplus(25.0)))
    assert result.returncode == 1, result.stdout
    assert "LU.b: N+ beyond 20 um" in result.stdout
    assert worst_printed(result.stdout) == pytest.approx(25.0, abs=0.01)


def test_latchup_diagonal(tmp_path):
    # the far corner is at (14.5, 14.5) from the tie's corner, 20.5 um away
    result = run(draw(tmp_path / "diagonal.gds", tie() + nplus(14.5, 14.5)))
    assert result.returncode == 1, result.stdout
    assert worst_printed(result.stdout) == pytest.approx(20.506, abs=0.01)


@pytest.mark.parametrize("first, second", [(12.0, 24.0), (24.0, 12.0)])
def test_latchup_farthest_in_either_order(tmp_path, first, second):
    result = run(draw(tmp_path / "two.gds", tie() + nplus(first) + nplus(-second)))
    assert result.returncode == 1, result.stdout
    assert worst_printed(result.stdout) == pytest.approx(24.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(8.0, 16.0), (16.0, 8.0)])
def test_latchup_passing_pair_in_either_order(tmp_path, first, second):
    result = run(draw(tmp_path / "two.gds", tie() + nplus(first) + nplus(-second)))
    assert result.returncode == 0, result.stdout
    assert worst_printed(result.stdout) == pytest.approx(16.0, abs=0.01)


def test_latchup_ignores_nwell_and_uncontacted_tie(tmp_path):
    in_well = nplus(40.0) + [("NWell", 39.0, -1.0, 42.0, 2.0)]
    bare_tie = [("Activ", 30.0, 0.0, 30.5, 0.5), ("pSD", 29.9, -0.1, 30.6, 0.6)]
    result = run(draw(tmp_path / "well.gds", tie() + nplus(10.0) + in_well + bare_tie + nplus(28.0)))
    assert result.returncode == 1, result.stdout
    assert worst_printed(result.stdout) == pytest.approx(28.0, abs=0.01)


def test_latchup_without_substrate_tie(tmp_path):
    well_tie = tie(10.0) + [("NWell", 9.0, -1.0, 11.5, 1.5)]
    result = run(draw(tmp_path / "no_tie.gds", nplus(0.0) + well_tie))
    assert result.returncode == 1, result.stdout
    assert "no contacted substrate tie" in result.stdout


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def pair(layer, width, run, space, neighbour=0.2):
    """A line of the given width and run, and a narrow neighbour above it."""
    return [(layer, 0.0, 1.0, run, 1.0 + width), (layer, 0.0, 1.0 + width + space, run, 1.0 + width + space + neighbour)]


def metal_case(tmp_path, name, shapes):
    return run(draw(tmp_path / f"{name}.gds", tie(-5.0, -5.0) + shapes))


@pytest.mark.parametrize("layer, width, run, space, passes", [
    ("Metal1", 0.40, 5.0, 0.22, True),
    ("Metal1", 0.40, 5.0, 0.20, False),
    ("Metal1", 0.30, 5.0, 0.20, True),
    ("Metal1", 0.40, 0.9, 0.20, True),
    ("Metal2", 0.40, 5.0, 0.24, True),
    ("Metal2", 0.40, 5.0, 0.23, False),
    ("Metal2", 0.39, 5.0, 0.23, True),
    ("Metal3", 12.0, 12.0, 0.60, True),
    ("Metal3", 12.0, 12.0, 0.50, False),
    ("Metal3", 12.0, 9.0, 0.50, True),
    ("TopMetal2", 6.0, 60.0, 5.0, True),
    ("TopMetal2", 6.0, 60.0, 4.5, False),
    ("TopMetal2", 6.0, 45.0, 4.5, True),
])
def test_wide_spacing(tmp_path, layer, width, run, space, passes):
    neighbour = 2.0 if layer == "TopMetal2" else 0.2
    result = metal_case(tmp_path, "wide", pair(layer, width, run, space, neighbour))
    assert result.returncode == (0 if passes else 1), result.stdout


def test_wide_notch_in_one_shape(tmp_path):
    arm = [("Metal1", 0.0, 1.0, 0.2, 1.8), ("Metal1", 0.0, 1.6, 3.0, 1.8)]
    result = metal_case(tmp_path, "notch", [("Metal1", 0.0, 1.0, 3.0, 1.4)] + arm)
    assert result.returncode == 1, result.stdout
    assert "M1.e: 0.200 um" in result.stdout


def test_wide_stub_is_no_neighbour(tmp_path):
    stub = [("Metal1", 1.0, 1.4, 1.16, 3.0)]
    result = metal_case(tmp_path, "stub", [("Metal1", 0.0, 1.0, 3.0, 1.4)] + stub)
    assert result.returncode == 0, result.stdout


def test_two_wide_lines(tmp_path):
    lines = [("Metal2", 0.0, 1.0, 5.0, 1.5), ("Metal2", 0.0, 1.73, 5.0, 2.23)]
    result = metal_case(tmp_path, "wide_pair", lines)
    assert result.returncode == 1, result.stdout
    assert "M2.e: 0.230 um" in result.stdout


@pytest.mark.parametrize("order", [0, 1])
def test_worst_space_in_either_order(tmp_path, order):
    close = pair("Metal1", 0.4, 5.0, 0.19)
    closer = [(layer, x1 + 10.0, y1, x2 + 10.0, y2) for layer, x1, y1, x2, y2 in pair("Metal1", 0.4, 5.0, 0.21)]
    shapes = close + closer if order else closer + close
    result = metal_case(tmp_path, "order", shapes)
    assert result.returncode == 1, result.stdout
    row = [line for line in result.stdout.splitlines() if line.startswith("M1.e ")][0]
    assert row.split()[2:] == ["2", "0.190"]


# ------------------------------------------------------------------------------
# Inputs that can't be measured
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "missing" in result.stdout


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result = run(path)
    assert result.returncode == 2
    assert "unreadable" in result.stdout


def test_truncated_file(tmp_path):
    whole = draw(tmp_path / "whole.gds", tie() + nplus(5.0)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    result = run(path)
    assert result.returncode == 2, result.stdout


def test_missing_layer(tmp_path):
    result = run(draw(tmp_path / "metal_only.gds", [("Metal1", 0.0, 0.0, 1.0, 1.0)]))
    assert result.returncode == 2
    assert "no shapes on Activ, pSD, Cont" in result.stdout


def test_layer_table():
    assert rules.ACTIV[1:] == (1, 0)
    assert rules.PSD[1:] == (14, 0)
    assert dict((name, (number, datatype)) for name, number, datatype in rules.METALS)["TopMetal2"] == (134, 0)
