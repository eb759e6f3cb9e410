import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import results_table  # noqa: E402


def test_table_from_values(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "results.md"
    results_table.main(["--values", "tests/cases/values_small.csv", "--run", "a test", "--out", str(out)])
    text = out.read_text()
    assert "| function_typical | at least 8 | typical | 8.0 |  | schematic, extracted dac_array |" in text
    assert ("| sndr | at least 56 | fast | 60.6 | dB | model, parameters from schematic, extracted dac_array "
            "block runs |") in text
    assert "extracted layout of dac_array" in text


def test_sources_name_the_drawn_cells():
    assert results_table.source("tran.codes_valid", "schematic") == "schematic"
    assert results_table.source("tran.codes_valid", "schematic", ["dac_array"]) == "schematic, extracted dac_array"
    assert results_table.source("array.ratio_mismatch_pct", "layout") == "extracted layout"
    assert results_table.source("agree.code_diff_lsb", "schematic", ["dac_array"]) == \
        "model against schematic, extracted dac_array"
    assert results_table.source("flow.violations", "schematic", ["dac_array"]) == "OpenROAD flow"


def test_missing_values_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit):
        results_table.main(["--values", str(tmp_path / "none.csv"), "--run", "x", "--out", str(tmp_path / "o")])


def test_unknown_row_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nnosuch,typical,1,,schematic\n")
    with pytest.raises(SystemExit):
        results_table.main(["--values", str(values), "--run", "x", "--out", str(tmp_path / "o")])


def _run(folder, bench, run, minutes, log="run.log"):
    path = folder / bench / run
    path.mkdir(parents=True)
    (path / f"{log}.cmd").write_text("cmd\n")
    (path / log).write_text("log\n")
    start = 1_000_000.0
    import os
    os.utime(path / f"{log}.cmd", (start, start))
    os.utime(path / log, (start + 60 * minutes, start + 60 * minutes))


def test_run_minutes_and_samples_add_up(tmp_path):
    _run(tmp_path, "tran", "typical", 12.0)
    _run(tmp_path, "tran", "slow", 3.0)
    _run(tmp_path, "model", "fast", 7.5, log="command.log")
    _run(tmp_path, "offset", "typical_sample_1", 0.5)
    _run(tmp_path, "offset", "typical_sample_2", 1.0)
    times = results_table.run_minutes(tmp_path)
    assert times[("tran", "typical")] == pytest.approx(12.0)
    assert times[("model", "fast")] == pytest.approx(7.5)
    lines = results_table.time_lines(times)
    assert lines[0] == "| Bench | fast | slow | typical |"
    assert "| offset |  |  | 1.5 |" in lines
    assert "| tran |  | 3.0 | 12.0 |" in lines


def test_run_without_log_fails(tmp_path):
    (tmp_path / "tran" / "typical").mkdir(parents=True)
    with pytest.raises(SystemExit):
        results_table.run_minutes(tmp_path)
    with pytest.raises(SystemExit):
        results_table.run_minutes(tmp_path / "none")
