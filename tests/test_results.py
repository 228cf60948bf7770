"""doc/results.py: the results table from a run's values.csv."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def test_table_from_values(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "function_output,tt,584.6,mV,schematic\nfunction_output,fast,500.7,mV,schematic\n"
                                         "fine_step_max_mismatch,tt sample 1,0.49,MHz,schematic\n"
                                         "fine_step_max_mismatch,tt sample 2,0.51,MHz,schematic\n")
    values = results.read_values(tmp_path / "values.csv")
    rows = {"function_output": (">= 400", "mV", False, "extracted"),
            "fine_step_max_mismatch": ("<= 2", "MHz", False, "model")}
    text = results.table(values, rows, {"function_output"})
    assert "| function_output | >= 400 | mV | 584.6 | - | 500.7 | extracted | open (signoff/pending) |" in text
    assert "0.49 to 0.51 (2 samples)" in text


def test_garbled_values_fail(tmp_path):
    (tmp_path / "v.csv").write_text("row,where,value\nfunction_output,tt,abc\n")
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "v.csv")
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "absent.csv")
    (tmp_path / "w.csv").write_text("row,where,value\nnot_a_row,tt,1\n")
    with pytest.raises(results.ResultsError):
        results.table(results.read_values(tmp_path / "w.csv"), {}, set())
