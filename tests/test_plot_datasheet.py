import importlib.util
from pathlib import Path

import numpy as np
import pytest

from bedsha.spectrum import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "doc" / "plot_datasheet.py")
plot_datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_datasheet)

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(f"{row},typ_1p20V_27C sample {sample},{value},mV,schematic\n"
                                     for row, sample, value in rows))
    return path


def test_offsets_by_sample_and_temperature(tmp_path):
    path = values(tmp_path, [("offset_trimmed_cold", 2, 0.7), ("offset_trimmed_room", 2, 0.1),
                             ("offset_trimmed_hot", 2, 0.9), ("offset_trimmed_hot", 1, 0.3),
                             ("offset_trimmed_cold", 1, 0.2), ("offset_trimmed_room", 1, 0.05),
                             ("function", 1, 5.0)])
    found = plot_datasheet.trimmed_offsets(path)
    assert found == {1: {-40: 0.2, 27: 0.05, 125: 0.3}, 2: {-40: 0.7, 27: 0.1, 125: 0.9}}


def test_a_sample_without_its_hot_offset_fails(tmp_path):
    path = values(tmp_path, [("offset_trimmed_cold", 1, 0.2), ("offset_trimmed_room", 1, 0.05)])
    with pytest.raises(MeasurementError, match="125"):
        plot_datasheet.trimmed_offsets(path)


def test_a_garbled_offset_fails(tmp_path):
    path = values(tmp_path, [("offset_trimmed_cold", 1, "n/a"), ("offset_trimmed_room", 1, 0.05),
                             ("offset_trimmed_hot", 1, 0.3)])
    with pytest.raises(MeasurementError, match="no number"):
        plot_datasheet.trimmed_offsets(path)


def test_no_offsets_or_no_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        plot_datasheet.trimmed_offsets(values(tmp_path, [("function", 1, 0.3)]))
    with pytest.raises(MeasurementError, match="missing"):
        plot_datasheet.trimmed_offsets(tmp_path / "absent.csv")


def test_settling_plot_needs_every_corner(tmp_path):
    folder = tmp_path / "spec" / "settle" / "typ_1p20V_27C"
    folder.mkdir(parents=True)
    time = np.arange(0, 330e-9, 1e-9)
    (folder / "hold.txt").write_text("time vout\n" + "".join(f"{t:.6e} {0.5:.6e}\n" for t in time))
    with pytest.raises(MeasurementError, match="slow_1p08V_m40C"):
        plot_datasheet.settling(tmp_path / "spec", tmp_path, "test run")


def test_whole_run_missing_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        plot_datasheet.main([str(tmp_path / "nothing"), str(tmp_path / "out"), "--run", "test run"])
