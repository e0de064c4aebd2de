import importlib.util
import os

import pytest

SPEC = importlib.util.spec_from_file_location(
    "results_table", os.path.join(os.path.dirname(__file__), "..", "doc", "results_table.py"))
results_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results_table)


def test_margin_known_answers_in_both_orders():
    assert results_table.margin([19.0, 25.0], 8, 24) == pytest.approx(-1.0)
    assert results_table.margin([25.0, 19.0], 8, 24) == pytest.approx(-1.0)
    assert results_table.margin([60.0, 70.0], 45, None) == pytest.approx(15.0)
    assert results_table.margin([0.3, -0.45], -0.5, 0.5) == pytest.approx(0.05)
    assert results_table.margin([], 0, 1) is None


def test_values_garbled_or_missing_fail(tmp_path):
    good = tmp_path / "values.csv"
    good.write_text("row,where,value,unit,netlist\nwake,tt,0.37,us,schematic\nwake,slow,0.35,us,schematic\n")
    assert results_table.values_of(str(good)) == {"wake": {"tt": 0.37, "slow": 0.35}}
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\nwake,tt,fast,us,schematic\n")
    with pytest.raises(results_table.TableError, match="not a number"):
        results_table.values_of(str(bad))
    with pytest.raises(results_table.TableError):
        results_table.values_of(str(tmp_path / "missing.csv"))
    (tmp_path / "cols.csv").write_text("name,value\nwake,1\n")
    with pytest.raises(results_table.TableError, match="columns"):
        results_table.values_of(str(tmp_path / "cols.csv"))


def test_table_puts_each_corner_in_its_column():
    rows = [("wake", None, 2, "us", False), ("offset_sigma", None, 0.5, "LSB", False), ("flow_drc", None, 0, "count", False)]
    values = {"wake": {"slow": 0.35, "tt": 0.37, "fast": 1.05}, "offset_sigma": {"tt, sigma of 30 samples": 0.06}}
    lines = results_table.table(rows, values).splitlines()
    assert lines[2] == "| wake | 0.37 us | 0.35 us | 1.05 us | at most 2 us | +0.95 us |"
    assert lines[3] == "| offset_sigma | 0.06 LSB (sigma of 30 samples) | - | - | at most 0.5 LSB | +0.44 LSB |"
    assert lines[4].endswith("| not measured |")
