# ==============================================================================
# test_power_split.py  power split by block supply
# ==============================================================================

from pathlib import Path

import pytest

from twiline import power_split
from twiline.power_split import SplitError

CASES = Path(__file__).resolve().parent / "cases" / "power_split"


def split_case():
    deck = (CASES / "run.sp").read_text()
    cells = (CASES / "cells.spice").read_text()
    return power_split.split_deck(deck, cells, Path("/tmp/power_seq.vvp"))


def device(text, name, subckt):
    lines = power_split.join_lines(text)
    start, end = power_split.subckt_span(lines, subckt)
    return next(line for line in lines[start:end] if line.split()[0] == name)


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("nets, group", [
    (("BL_A", "PRE_N", "VDD"), "pre"),
    (("LC_A", "LO", "VDD"), "loop"),
    (("VDD", "xwd_a_lo_n", "LC_N_A"), "loop"),
    (("VDD", "DIN14", "LC14"), "loop"),
    (("LC_N_A", "LC_A", "VDD"), "loop"),
    (("BL_A", "xwd_a_pu_n", "VDD"), "wdrv"),
    (("VDD", "DIN15", "xpair_14_xwd_b_pu_n"), "wdrv"),
    (("xpair_14_xsa_a_l", "SAE", "VDD"), "sa"),
    (("OUT_A", "xsa_a_l", "VDD"), "sa"),
    (("qb_0_13", "q_0_13", "VDD"), "cell"),
])
def test_classify_known_answer(nets, group):
    assert power_split.classify(nets) == group


def test_classify_unknown_device_fails():
    with pytest.raises(SplitError, match="fits no group"):
        power_split.classify(("VDD", "WE", "net_3"))


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_drawn_devices_move_to_their_supplies():
    _, cells, counts = split_case()
    assert counts == {"cell": 2, "loop": 2, "pre": 2, "sa": 2, "wdrv": 2}
    assert device(cells, "X3", "twiline_tile").split()[1:5] == ["BL15", "PRE_N", "VDD_PRE", "VDD"]
    assert device(cells, "X1", "twiline_column_pair").split()[1:5] == [
        "VDD_LOOP", "xwd_a_lo_n", "LC_N_A", "VDD"]
    assert device(cells, "X6", "twiline_tile").split()[1:5] == ["q_0_15", "WL0", "BL15", "VSS"]
    assert "Cw0 BL15 VDD 2.0e-15" in cells


def test_line_drivers_get_one_supply_a_line():
    _, cells, _ = split_case()
    assert device(cells, "XA1", "twiline_linedrv").split()[3] == "VDD_LINE_ADDRESS"
    assert device(cells, "XSAE", "twiline_linedrv").split()[3] == "VDD_LINE_SAE"
    assert device(cells, "XWE", "twiline_linedrv").split()[3] == "VDD_LINE_WE"


def test_deck_has_a_source_and_a_figure_for_every_group():
    deck, _, _ = split_case()
    for group in power_split.GROUPS:
        assert f"Vvdd_{group} vdd_{group} 0 {{vdd}}" in deck
        assert f'echo "split_{group}_uw = $&split_{group}_uw"' in deck
    assert "from=87.725n to=247.725n" in deck
    assert 'sim_args=["/tmp/power_seq.vvp"]' in deck
    top = next(line for line in deck.splitlines() if line.startswith("Xmacro"))
    assert top.split()[-2:] == ["0", "twiline_macro_power"]
    assert top.split()[-len(power_split.GROUPS) - 3] == "vdd"


def test_block_outside_the_groups_fails():
    deck = (CASES / "run.sp").read_text().replace("twiline_rowdec", "twiline_other")
    cells = (CASES / "cells.spice").read_text()
    with pytest.raises(SplitError, match="fits no group"):
        power_split.split_deck(deck, cells, Path("/tmp/power_seq.vvp"))


def test_missing_line_driver_fails():
    deck = (CASES / "run.sp").read_text()
    cells = (CASES / "cells.spice").read_text().replace("XWLEN ", "* XWLEN ")
    with pytest.raises(SplitError, match="line_wlen"):
        power_split.split_deck(deck, cells, Path("/tmp/power_seq.vvp"))


def test_deck_without_window_fails():
    deck = (CASES / "run.sp").read_text().replace("meas tran supply", "meas tran other")
    cells = (CASES / "cells.spice").read_text()
    with pytest.raises(SplitError, match="window"):
        power_split.split_deck(deck, cells, Path("/tmp/power_seq.vvp"))


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def test_parts_known_answer():
    values = power_split.parts((CASES / "split_run.log").read_text())
    assert values["sa"] == 111.0
    assert values["line_address"] == 6.0
    assert power_split.check(values, 352.05) == pytest.approx(352.05)


def test_parts_missing_figure_fails():
    text = (CASES / "split_run.log").read_text().replace("split_row_uw", "other")
    with pytest.raises(SplitError, match="split_row_uw printed 0 times"):
        power_split.parts(text)


def test_parts_garbled_figure_fails():
    text = (CASES / "split_run.log").read_text().replace("split_sa_uw = 111.0", "split_sa_uw = 1x1")
    with pytest.raises(SplitError, match="not a number"):
        power_split.parts(text)


def test_parts_unfinished_program_fails():
    text = (CASES / "split_run.log").read_text().replace("split_done = 1", "split_done = 0")
    with pytest.raises(SplitError, match="did not finish"):
        power_split.parts(text)


@pytest.mark.parametrize("bench_uw", [176.0, 704.1, -352.05, 352.05 * 1.02, 352.05 * 0.98])
def test_check_refuses_a_sum_off_the_bench(bench_uw):
    values = power_split.parts((CASES / "split_run.log").read_text())
    with pytest.raises(SplitError, match="add up"):
        power_split.check(values, bench_uw)
