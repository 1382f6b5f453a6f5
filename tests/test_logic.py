import shutil

import pytest

from bedsha import logic
from bedsha.spectrum import MeasurementError

BENCH_LOG = """mismatch at 2310000 ns (cycle): trim 10000, model 01001
checks = 20752
failures = 3
trimreg_tb.sv:178: $finish called at 412955000 (1ps)
"""


def test_known_log_gives_its_failures():
    assert logic.read_run(BENCH_LOG, "checks", "failures") == 3


def test_reset_test_log_gives_unknown_outputs():
    assert logic.read_run("samples = 62\nunknown_outputs = 0\n", "samples", "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "checks = 20752\n",
    "checks = 20752\nfailures =\n",
    "checks = 20752\nfailures = 3x\n",
    "checks = 20752\nfailures = -1\n",
    "checks = 20752\nfailures = nan\n",
    "checks = 20752\nfailures = 0.5\n",
    "checks = 20752\nfailures = 0\nfailures = 0\n",
    "failures = 0\n",
    "checks = 0\nfailures = 0\n",
    "",
])
def test_missing_or_garbled_output_raises(text):
    with pytest.raises(MeasurementError):
        logic.read_run(text, "checks", "failures")


def test_a_name_that_only_begins_the_same_is_not_read():
    with pytest.raises(MeasurementError):
        logic.read_count("failures_total = 0\n", "failures")


def test_missing_simulator_fails_and_prints_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(shutil, "which", lambda tool: None)
    assert logic.main() == 1
    assert capsys.readouterr().out == ""


def run_with_benches(monkeypatch, tmp_path, source):
    """logic.main() with every testbench replaced by source(bench)."""
    benches = tmp_path / "benches"
    benches.mkdir()
    for bench, _, _ in logic.RUNS:
        (benches / f"{bench}.sv").write_text(source(bench))
    monkeypatch.setattr(logic, "BENCHES", benches)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return logic.main()


def test_testbench_that_does_not_compile_fails_and_prints_no_figure(monkeypatch, tmp_path, capsys):
    assert run_with_benches(monkeypatch, tmp_path, lambda bench: "module broken(;\nendmodule\n") == 1
    assert capsys.readouterr().out == ""


def test_testbench_that_stops_early_fails_and_prints_no_figure(monkeypatch, tmp_path, capsys):
    assert run_with_benches(monkeypatch, tmp_path, lambda bench: f"module {bench};\ninitial $finish;\nendmodule\n") == 1
    assert capsys.readouterr().out == ""
