import math

import numpy as np
import pytest

from bedsha import post

CELLS = """* The cells of bench loop
* bedsha_opamp, extracted by the project
* bedsha_opamp
.subckt bedsha_opamp vdd vss
.ends
* bedsha_bias
.subckt bedsha_bias vdd vss
.ends
"""


@pytest.fixture(autouse=True)
def cell_file(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    (tmp_path / "cells.spice").write_text(CELLS)


def write_samples(folder, rows, header="index vin vout"):
    lines = [header] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    (folder / "samples.txt").write_text("\n".join(lines) + "\n")


def test_held_figures_from_the_deck_table(tmp_path, capsys):
    write_samples(tmp_path, [(0, -0.5, -0.4991), (1, 0.5, 0.5004)])
    assert post.main(["--dir", str(tmp_path), "held"]) == 0
    assert "held_error_mv = 0.9" in capsys.readouterr().out


def test_spectrum_figures_from_the_deck_table(tmp_path, capsys):
    phase = 2 * math.pi * 7 * np.arange(64) / 64
    outputs = 0.5 * np.sin(phase) + 0.0005 * np.sin(3 * phase)
    write_samples(tmp_path, [(index, value) for index, value in enumerate(outputs)], "index vout")
    assert post.main(["--dir", str(tmp_path), "spectrum", "--cycles", "7"]) == 0
    printed = capsys.readouterr().out
    assert "sfdr_db = 60" in printed and "thd_db = -60" in printed


def test_a_sample_whose_measure_failed_fails(tmp_path, capsys):
    phase = 2 * math.pi * 7 * np.arange(64) / 64
    outputs = 0.5 * np.sin(phase)
    outputs[5] = 1000.0
    write_samples(tmp_path, [(index, value) for index, value in enumerate(outputs)], "index vout")
    assert post.main(["--dir", str(tmp_path), "spectrum", "--cycles", "7"]) == 1
    assert "[5]" in capsys.readouterr().err


def test_short_record_fails(tmp_path, capsys):
    write_samples(tmp_path, [(index, math.sin(index)) for index in range(32)], "index vout")
    assert post.main(["--dir", str(tmp_path), "spectrum", "--cycles", "7"]) == 1
    assert "not 64" in capsys.readouterr().err


@pytest.mark.parametrize("text", [None, "", "index vin vout\n", "index vin vout\n0 0.1\n", "index vin vout\n0 0.1 x\n", "index vin\n0 0.1\n"])
def test_missing_or_garbled_table_fails(tmp_path, capsys, text):
    if text is not None:
        (tmp_path / "samples.txt").write_text(text)
    assert post.main(["--dir", str(tmp_path), "held"]) == 1
    assert "bedsha.post:" in capsys.readouterr().err


def test_settle_figures(tmp_path, capsys):
    times = np.linspace(0, 325e-9, 3251)
    values = 1 - 1e-3 * np.exp(-np.maximum(times - 126e-9, 0) / 4e-9)
    (tmp_path / "hold.txt").write_text("time vout\n" + "".join(f"{t:.6e} {v:.9e}\n" for t, v in zip(times, values)))
    assert post.main(["--dir", str(tmp_path), "settle", "--read-at", "148e-9", "--final", "305e-9", "325e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["error_mv"]) == pytest.approx(math.exp(-5.5), rel=1e-3)


def test_loop_figures(tmp_path, capsys):
    frequencies = np.logspace(3, 10, 351)
    s = 2j * math.pi * frequencies
    gain = 1e4 / ((1 + s / (2 * math.pi * 1e4)) * (1 + s / (2 * math.pi * 3e8)) ** 2)
    for name, values in (("hold_tv", gain), ("hold_ti", np.full_like(gain, 1e12))):
        (tmp_path / f"{name}.txt").write_text("".join(f"{f:.9e} {v.real:.12e} {v.imag:.12e}\n" for f, v in zip(frequencies, values)))
    assert post.main(["--dir", str(tmp_path), "loop", "--prefix", "hold"]) == 0
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert float(figures["gain_margin_db"]) == pytest.approx(20 * math.log10(2 * 3e8 / 1e8), abs=0.1)
    assert float(figures["phase_crossover_mhz"]) == pytest.approx(300, rel=0.01)
    assert 50 < float(figures["pm_deg"]) < 60 and float(figures["ugb_mhz"]) == pytest.approx(89, rel=0.05)


def test_loop_without_current_run_fails(tmp_path, capsys):
    (tmp_path / "hold_tv.txt").write_text("1e3 10 0\n1e4 5 -1\n1e5 0.5 -2\n")
    assert post.main(["--dir", str(tmp_path), "loop", "--prefix", "hold"]) == 1


def test_leaves_split_extracted_from_schematic(tmp_path, capsys):
    assert post.main(["--dir", str(tmp_path), "leaves"]) == 0
    assert capsys.readouterr().out == "leaves extracted: bedsha_opamp; as schematics: bedsha_bias\n"


def test_leaves_of_an_all_schematic_run(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(CELLS.replace(", extracted by the project", ""))
    assert post.main(["--dir", str(tmp_path), "leaves"]) == 0
    assert "leaves extracted: none; as schematics: bedsha_bias bedsha_opamp" in capsys.readouterr().out


@pytest.mark.parametrize("text", [None, "* no cells here\n"])
def test_missing_or_empty_cell_file_fails(tmp_path, capsys, text):
    (tmp_path / "cells.spice").unlink()
    if text is not None:
        (tmp_path / "cells.spice").write_text(text)
    write_samples(tmp_path, [(0, -0.5, -0.4991), (1, 0.5, 0.5004)])
    assert post.main(["--dir", str(tmp_path), "held"]) == 1
    assert "cell" in capsys.readouterr().err
