# ==============================================================================
# test_model_bench.py  model bench figures, errors and SA fit
# ==============================================================================

import math
from pathlib import Path

import pytest

from twiline import model_bench
from twiline.model_bench import BenchError

CASES = Path(__file__).resolve().parent / "cases" / "model"


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_figures_known_answer():
    text = (CASES / "block_run.log").read_text()
    values = model_bench.figures(text, ["bitline_cap_ff", "cell_read_current_ua"])
    assert values == {"bitline_cap_ff": 64.005, "cell_read_current_ua": 62.3392}


def test_figures_missing_name_fails():
    text = (CASES / "block_run.log").read_text()
    with pytest.raises(BenchError, match="printed 0 times"):
        model_bench.figures(text, ["sa_read0_small_ns"])


def test_figures_measure_line_is_not_a_figure():
    text = (CASES / "block_run.log").read_text()
    with pytest.raises(BenchError):
        model_bench.figures(text, ["wordline_delay"])


@pytest.mark.parametrize("name, message", [
    ("bitline_cap_ff", "not a number"),
    ("cell_read_current_ua", "not a number"),
    ("cell_bitline_leak_na", "printed 2 times"),
])
def test_figures_garbled_fail(name, message):
    text = (CASES / "block_run_garbled.log").read_text()
    with pytest.raises(BenchError, match=message):
        model_bench.figures(text, [name])


# ------------------------------------------------------------------------------
# Access error
# ------------------------------------------------------------------------------

def test_error_known_answer():
    assert model_bench.error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model_bench.error_pct(1.8, 2.0) == pytest.approx(10.0)


def test_error_catches_factor_two():
    assert model_bench.error_pct(4.0, 2.0) == pytest.approx(100.0)
    assert model_bench.error_pct(1.0, 2.0) == pytest.approx(50.0)


def test_access_error_takes_the_worse_in_both_orders():
    # clocked 1 %, bitline 20 %
    assert model_bench.access_error(2.626, 2.6, 0.48, 0.4) == pytest.approx(20.0)
    # clocked 20 %, bitline 1 %
    assert model_bench.access_error(3.12, 2.6, 0.404, 0.4) == pytest.approx(20.0)


@pytest.mark.parametrize("model, transistor", [(0.0, 2.0), (2.0, 0.0), (-1.0, 2.0), (math.nan, 2.0),
                                               (2.0, math.inf)])
def test_error_bad_input_fails(model, transistor):
    with pytest.raises(BenchError):
        model_bench.error_pct(model, transistor)


# ------------------------------------------------------------------------------
# Stage errors
# ------------------------------------------------------------------------------

def stage_figures(wordline, discharge, sense, prefix):
    names = ("model_wordline_ns", "model_discharge_ns", "model_sense_ns") if prefix else \
            ("wordline_delay_ns", "bitline_discharge_ns", "sense_path_ns")
    return dict(zip(names, (wordline, discharge, sense)))


def test_stage_error_known_answer():
    assert model_bench.stage_error_pct(0.55, 0.5) == pytest.approx(10.0)
    assert model_bench.stage_error_pct(0.45, 0.5) == pytest.approx(10.0)


def test_stage_error_floor():
    # 21 ps on a 0.129 ns wordline is 7% of the 0.3 ns floor
    assert model_bench.stage_error_pct(0.150, 0.129) == pytest.approx(7.0)
    assert model_bench.stage_error_pct(0.108, 0.129) == pytest.approx(7.0)


def test_stage_error_catches_factor_two():
    assert model_bench.stage_error_pct(1.0, 0.5) == pytest.approx(100.0)
    assert model_bench.stage_error_pct(0.25, 0.5) == pytest.approx(50.0)
    assert model_bench.stage_error_pct(0.2, 0.1) == pytest.approx(33.333, rel=1e-4)


@pytest.mark.parametrize("model, transistor", [(-0.5, 0.5), (0.5, -0.5), (0.0, 0.5), (math.nan, 0.5),
                                               (0.5, math.inf)])
def test_stage_error_bad_input_fails(model, transistor):
    with pytest.raises(BenchError):
        model_bench.stage_error_pct(model, transistor)


def test_largest_stage_error_in_both_orders():
    transistor = stage_figures(0.5, 0.4, 0.8, prefix=False)
    # wordline 20 %, sense 2.5 %
    model = stage_figures(0.6, 0.4, 0.82, prefix=True)
    assert model_bench.largest_stage_error(model, transistor) == pytest.approx(20.0)
    # wordline 2 %, sense 20 %
    model = stage_figures(0.51, 0.4, 0.96, prefix=True)
    assert model_bench.largest_stage_error(model, transistor) == pytest.approx(20.0)
    # discharge alone, 25 %
    model = stage_figures(0.5, 0.3, 0.8, prefix=True)
    assert model_bench.largest_stage_error(model, transistor) == pytest.approx(25.0)


def test_stage_errors_from_runs_known_answer():
    text = (CASES / "stage_run.log").read_text()
    model = model_bench.figures(text, ["model_wordline_ns", "model_discharge_ns", "model_sense_ns"])
    transistor = model_bench.figures(text, ["wordline_delay_ns", "bitline_discharge_ns",
                                            "sense_path_ns"])
    errors = model_bench.stage_errors(model, transistor)
    assert errors["wordline"] == pytest.approx(5.188, abs=1e-3)
    assert errors["discharge"] == pytest.approx(4.817, abs=1e-3)
    assert errors["sense"] == pytest.approx(3.744, abs=1e-3)
    assert model_bench.largest_stage_error(model, transistor) == pytest.approx(5.188, abs=1e-3)


def test_stage_error_missing_figure_fails():
    transistor = stage_figures(0.5, 0.4, 0.8, prefix=False)
    del transistor["sense_path_ns"]
    with pytest.raises(BenchError, match="sense"):
        model_bench.largest_stage_error(stage_figures(0.5, 0.4, 0.8, prefix=True), transistor)


def test_stage_figure_garbled_fails():
    text = (CASES / "stage_run_garbled.log").read_text()
    with pytest.raises(BenchError, match="not a number"):
        model_bench.figures(text, ["bitline_discharge_ns"])
    with pytest.raises(BenchError, match="not finite"):
        model_bench.figures(text, ["sense_path_ns"])
    with pytest.raises(BenchError, match="printed 0 times"):
        model_bench.figures(text, ["wordline_delay_ns"])


# ------------------------------------------------------------------------------
# SA fit
# ------------------------------------------------------------------------------

def test_sa_fit_known_answer():
    # t = 0.3 + 0.05 ln(100 / s)
    t_small = 0.3 + 0.05 * math.log(100 / 50)
    t_large = 0.3 + 0.05 * math.log(100 / 200)
    delay, tau = model_bench.sa_fit(t_small, t_large, 50.0, 200.0, 100.0)
    assert delay == pytest.approx(0.3)
    assert tau == pytest.approx(0.05)


def test_sa_fit_swapped_signals_fail():
    with pytest.raises(BenchError, match="rising order"):
        model_bench.sa_fit(0.26, 0.33, 200.0, 50.0, 100.0)


@pytest.mark.parametrize("t_small, t_large", [(0.0, 0.2), (0.3, -0.1)])
def test_sa_fit_bad_times_fail(t_small, t_large):
    with pytest.raises(BenchError):
        model_bench.sa_fit(t_small, t_large, 50.0, 200.0, 100.0)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_column_slice_needs_columns_14_and_15():
    with pytest.raises(BenchError, match="columns 14 and 15"):
        model_bench.column_slice((CASES / "array_no_columns.spice").read_text())


def test_fill_leaves_no_field():
    with pytest.raises(BenchError, match="unfilled"):
        model_bench.fill("R1 a b @MISSING@\n", {"OTHER": 1.0})
    assert model_bench.fill("* @NOTE@ in a comment\nC1 a 0 @CAP@f\n", {"CAP": 2.5}).endswith("C1 a 0 2.5f\n")


def test_expand_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include missing.spice\n")
    with pytest.raises(BenchError, match="missing"):
        model_bench.expand(deck, set())


def test_parameter_file_needs_every_parameter():
    with pytest.raises(BenchError, match="was not measured"):
        model_bench.parameter_file({"VDD_V": 1.2})
