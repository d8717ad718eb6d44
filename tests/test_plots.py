"""Readers and a small end-to-end run of the datasheet plot script."""

import importlib.util
import shutil
from pathlib import Path

import matplotlib.image
import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
MODEL = CASES / "plots_model"

specification = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


# values.csv

def test_values_known_answer():
    rows = plots.read_values(CASES / "plots_values.csv")
    assert len(rows) == 4
    assert plots.value_of(rows, "pm_reset", "tt") == 58.0597
    assert plots.value_of(rows, "pm_reset", "ff_hot") == 52.4849
    assert plots.value_of(rows, "dnl", "tt, 3sigma of 30 samples") == 0.0882
    assert plots.value_of(rows, "pm_reset", "ss_cold") is None


def test_values_repeated_row_raises():
    rows = plots.read_values(CASES / "plots_values.csv")
    with pytest.raises(plots.PlotError, match="2 pm_reset rows"):
        plots.value_of(rows + rows, "pm_reset", "tt")


@pytest.mark.parametrize("name, message", [
    ("plots_values_no_unit.csv", "no column unit"),
    ("plots_values_garbled.csv", "'fifty' is not a number"),
    ("plots_values_missing.csv", "cannot read"),
])
def test_values_bad_input_raises(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_values(CASES / name)


# model calibration

def test_calibration_known_answer_in_charge_order():
    table = plots.read_calibration(CASES / "plots_calibration.csv")
    assert sorted(table) == ["high", "low"]
    assert table["low"]["charge_fc"] == [4, 10, 40]
    assert table["low"]["timediff_ns"] == [6.84, 3.2, 0.82]
    assert table["low"]["error_pct"] == [-2.5, 3.0, 1.25]
    assert table["high"]["recovered_fc"] == [10.2, 99]


@pytest.mark.parametrize("name, message", [
    ("plots_calibration_no_error.csv", "no column error_pct"),
    ("plots_calibration_garbled.csv", "'n/a' is not a number"),
    ("plots_calibration_short.csv", "does not have 6 fields"),
    ("plots_calibration_missing.csv", "cannot read"),
])
def test_calibration_bad_input_raises(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_calibration(CASES / name)


def test_fit_known_answer():
    fits = plots.read_fit(MODEL / "spec" / "model" / "tt" / "calibration.json")
    assert fits["low"]["coefficients"] == {"a": 24.4879, "b": 0.92}
    assert fits["high"]["worst_error_pct"] == 2.261
    assert "charge_fc" in fits["low"]["form"]


@pytest.mark.parametrize("name, message", [
    ("plots_fit_no_high.json", "no high range"),
    ("plots_fit_text_coefficient.json", "coefficient a: '24.5' is not a number"),
    ("plots_calibration.csv", "is not JSON"),
])
def test_fit_bad_input_raises(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_fit(CASES / name)


# loop tables and margins

def test_loop_margin_known_answer():
    table = plots.read_columns(CASES / "plots_loop.txt", plots.LOOP_COLUMNS)
    crossover, margin = plots.phase_margin(table["frequency"], table["tdb"], table["tph"])
    assert crossover == pytest.approx(15e6)
    assert margin == pytest.approx(70)


def test_loop_without_crossing_raises():
    with pytest.raises(plots.PlotError, match="never falls through 0 dB"):
        plots.phase_margin([1e6, 1e7], [20, 3], [-90, -100])


@pytest.mark.parametrize("name, message", [
    ("plots_loop_no_phase.txt", "no column tph"),
    ("plots_loop_garbled.txt", "'nan' is not finite"),
    ("plots_loop_missing.txt", "cannot read"),
])
def test_loop_bad_input_raises(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_columns(CASES / name, plots.LOOP_COLUMNS)


# labels and worst values

def test_netlist_labels():
    assert plots.netlist_label(CASES / "plots_cells_extracted.spice") == "OTA extracted, other blocks schematic"
    assert plots.netlist_label(CASES / "plots_cells_schematic.spice") == "schematic"
    with pytest.raises(plots.PlotError, match="names no cell"):
        plots.netlist_label(CASES / "plots_values.csv")


def test_worst_per_code_in_both_orders():
    first, second = [0.2, -0.3, 0.01], [-0.1, 0.25, -0.02]
    assert plots.worst_per_code([first, second]) == [0.2, -0.3, -0.02]
    assert plots.worst_per_code([second, first]) == [0.2, -0.3, -0.02]
    with pytest.raises(plots.PlotError):
        plots.worst_per_code([first, [0.1]])


# whole script

def test_calibration_plot_from_synthetic_model(tmp_path):
    assert plots.main([str(MODEL), "--out", str(tmp_path), "--only", "calibration"]) == 0
    for name in ("calibration_low.png", "calibration_high.png"):
        height, width = matplotlib.image.imread(tmp_path / name).shape[:2]
        assert (width, height) == (640, 400)


def loop_run(tmp_path, values):
    folder = tmp_path / "run" / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "plots_cells_extracted.spice", folder / "cells.spice")
    for name in ("loop_amp_low.txt", "loop_reset.txt"):
        shutil.copy(CASES / "plots_loop.txt", folder / name)
    shutil.copy(CASES / values, tmp_path / "run" / "spec" / "values.csv")
    return tmp_path / "run"


def test_loop_plot_checks_the_recorded_margin(tmp_path, capsys):
    run = loop_run(tmp_path, "plots_values_margin_70.csv")
    assert plots.main([str(run), "--out", str(tmp_path / "out"), "--only", "loop"]) == 0
    assert (tmp_path / "out" / "loop.png").is_file()

    run = loop_run(tmp_path / "other", "plots_values.csv")
    assert plots.main([str(run), "--out", str(tmp_path / "out"), "--only", "loop"]) == 1
    assert "against 58.06 deg" in capsys.readouterr().err


def test_missing_inputs_fail(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    assert plots.main([str(tmp_path), "--out", str(tmp_path / "out"), "--only", "hit,dnl,timediff"]) == 1
    error = capsys.readouterr().err
    assert "hit not made" in error and "dnl not made" in error and "timediff not made" in error
    assert not list((tmp_path / "out").glob("*.png"))


def test_layout_without_klayout_fails(tmp_path, monkeypatch, capsys):
    python = tmp_path / "python"
    python.write_text("#!/bin/sh\necho 'No module named klayout' >&2\nexit 1\n")
    python.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(python))
    monkeypatch.setattr(plots, "GDS", CASES / "plots_values.csv")
    (tmp_path / "spec").mkdir()
    assert plots.main([str(tmp_path), "--out", str(tmp_path / "out"), "--only", "layout"]) == 1
    assert "No module named klayout" in capsys.readouterr().err

    monkeypatch.setattr(plots, "GDS", tmp_path / "ota.gds")
    assert plots.main([str(tmp_path), "--out", str(tmp_path / "out"), "--only", "layout"]) == 1
    assert "run make layout first" in capsys.readouterr().err
