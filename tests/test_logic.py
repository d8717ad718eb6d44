"""Parser of the sequencer logic bench."""

from pathlib import Path

import pytest

from aquaslope import logic

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_clean_summary():
    assert logic.parse(read("logic_clean.txt")) == (504935, 0, 0)


def test_failures_and_unknowns_counted():
    assert logic.parse(read("logic_failures.txt")) == (504935, 2, 3)


def test_missing_summary_raises():
    with pytest.raises(logic.BenchError):
        logic.parse(read("logic_missing.txt"))


def test_garbled_summary_raises():
    with pytest.raises(logic.BenchError):
        logic.parse(read("logic_garbled.txt"))


def test_empty_output_raises():
    with pytest.raises(logic.BenchError):
        logic.parse("")


def test_two_summaries_raise():
    text = read("logic_clean.txt")
    with pytest.raises(logic.BenchError):
        logic.parse(text + "summary: checks = 10, failures = 0, unknowns = 0\n")


def test_no_checks_raises():
    with pytest.raises(logic.BenchError):
        logic.parse("summary: checks = 0, failures = 0, unknowns = 0\n")


def test_sources_in_compile_order():
    names = logic.sources()
    assert names[0] == "tb/sequencer_tb.sv" and names[-1] == "rtl/sequencer_cosim.sv"
    assert "rtl/channel_logic.sv" in names
    assert all((logic.ROOT / name).is_file() for name in names)


def test_empty_file_list_raises(tmp_path, monkeypatch):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "files.f").write_text("\n")
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    with pytest.raises(logic.BenchError):
        logic.rtl_sources()
