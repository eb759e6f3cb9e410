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
    assert "| function_typical | at least 8 | typical | 8.0 |  | schematic |" in text
    assert "| sndr | at least 56 | fast | 60.6 | dB | model, parameters from schematic block runs |" in text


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
