"""The trim register's self-checking testbench and reset test in Icarus Verilog.

Run as a sign-off command bench: python3 -m bedsha.logic (works in $SIGNOFF_DIR/logic, or build/logic by hand).
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .spectrum import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "bedsha_trimreg.sv"
BENCHES = ROOT / "benches" / "logic"
TIMEOUT_S = 300

# testbench, the count that shows it ran, the figure it gives
RUNS = (
    ("trimreg_tb", "checks", "failures"),
    ("trimreg_reset_tb", "samples", "unknown_outputs"),
)


def read_count(text, name):
    """The whole number printed once as 'name = N'."""
    lines = re.findall(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
    if not lines:
        raise MeasurementError(f"the simulation printed no {name}")
    if len(lines) > 1:
        raise MeasurementError(f"the simulation printed {name} {len(lines)} times")
    if not lines[0].isdigit():
        raise MeasurementError(f"{name} is {lines[0]!r}, not a whole number")
    return int(lines[0])


def read_run(text, count, figure):
    """The figure of one testbench's output, which must show that it checked something."""
    if read_count(text, count) == 0:
        raise MeasurementError(f"the testbench made no {count}")
    return read_count(text, figure)


def simulate(bench, work):
    """Output of one testbench, compiled with the RTL; a failed compile or run is an error."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise MeasurementError(f"{tool} is not installed")
    image = work / f"{bench}.vvp"
    # the testbench goes first, so that the RTL takes its timescale
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(BENCHES / f"{bench}.sv"), str(RTL)]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    (work / f"{bench}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode or not image.is_file():
        raise MeasurementError(f"iverilog could not compile {bench}:\n{compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT_S, cwd=work)
    (work / f"{bench}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise MeasurementError(f"vvp exited {ran.returncode} on {bench}:\n{ran.stderr.strip()}")
    return ran.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = (Path(folder) if folder else ROOT / "build").resolve() / "logic"
    figures = {}
    try:
        work.mkdir(parents=True, exist_ok=True)
        for bench, count, figure in RUNS:
            figures[figure] = read_run(simulate(bench, work), count, figure)
    except (MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        print(f"bedsha.logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
