import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("results_table", ROOT / "doc" / "results_table.py")
results_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results_table)


def test_worst_is_the_largest_against_a_maximum_and_the_smallest_against_a_minimum():
    assert results_table.worst({"max": 1.5}, [0.2, 0.9]) == 0.9
    assert results_table.worst({"max": 1.5}, [0.9, 0.2]) == 0.9
    assert results_table.worst({"min": 60}, [99.0, 110.8]) == 99.0
    assert results_table.worst({"min": 60}, [110.8, 99.0]) == 99.0


def test_a_missed_value_is_marked():
    assert results_table.cell({"min": 10}, [7.49, 8.87]) == "**7.49 (worst of 2) missed**"
    assert results_table.cell({"max": 2}, [0.37]) == "0.37"
    assert results_table.cell({"max": 2}, []) == "**not measured**"


def test_limits_read_as_written():
    assert results_table.limit_text({"max": 0.5, "unit": "mV"}) == "at most 0.5 mV"
    assert results_table.limit_text({"min": 58, "unit": "dB"}) == "at least 58 dB"


def test_values_gather_samples_and_parameters_under_their_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "offset,typ_1p20V_27C sample 1,0.3,mV,schematic\n"
                    "offset,typ_1p20V_27C sample 2,0.7,mV,schematic\n"
                    "settle,slow_1p08V_m40C previous=0,0.02,mV,schematic\n")
    assert results_table.read_values(path) == {"offset": {"typ_1p20V_27C": [0.3, 0.7]},
                                               "settle": {"slow_1p08V_m40C": [0.02]}}


def test_a_garbled_or_missing_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\noffset,typ_1p20V_27C,abc,mV,schematic\n")
    with pytest.raises(results_table.TableError, match="no number"):
        results_table.read_values(path)
    with pytest.raises(results_table.TableError, match="missing"):
        results_table.read_values(tmp_path / "absent.csv")
