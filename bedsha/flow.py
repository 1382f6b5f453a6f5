"""The trim register through the stock OpenROAD flow to detailed route, then its slacks and route violations.

Run as a sign-off command bench: python3 -m bedsha.flow (works in $SIGNOFF_DIR/flow, or build/flow by hand).
"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .spectrum import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
REPORT = ROOT / "flow" / "report.tcl"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TIMEOUT_S = 1800

SLACK = re.compile(r"^slack (\S+) (\S+) (\S+)\s*$", re.MULTILINE)
VIOLATIONS = re.compile(r"Number of violations = (\S+?)\.?\s*$", re.MULTILINE)


def read_slacks(text):
    """{(check, corner): slack in ns} from the report's 'slack CHECK CORNER VALUE' lines; each one exactly once."""
    slacks = {}
    for check, corner, word in SLACK.findall(text):
        if (check, corner) in slacks:
            raise MeasurementError(f"the report gives the {check} slack at {corner} twice")
        try:
            value = float(word)
        except ValueError:
            raise MeasurementError(f"the {check} slack at {corner} is {word!r}, not a number") from None
        # an unconstrained design reports a slack near 1e30
        if not math.isfinite(value) or abs(value) > 1e3:
            raise MeasurementError(f"the {check} slack at {corner} is {word}, so no path was timed")
        slacks[check, corner] = value
    if absent := [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slacks]:
        raise MeasurementError(f"the report has no slack for {', '.join(absent)}")
    if extra := sorted(set(slacks) - {(check, corner) for check in CHECKS for corner in CORNERS}):
        raise MeasurementError(f"the report gives slacks that were not asked for: {extra}")
    return slacks


def read_violations(text):
    """The detailed router's violation count after its last iteration."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise MeasurementError("the detailed-route log has no violation count")
    word = counts[-1]
    if not word.isdigit():
        raise MeasurementError(f"the last violation count is {word!r}, not a whole number")
    return int(word)


def figures(slacks, violations):
    lines = {f"{check}_slack_{corner}_ns": slacks[check, corner] for check in CHECKS for corner in CORNERS}
    return lines | {"route_violations": violations}


def run(command, log, work):
    # a parent make (make test) passes its -k, -j and jobserver down through MAKEFLAGS, and the flow's make
    # then ran its stages out of order; the flow gets a make of its own
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT, timeout=TIMEOUT_S,
                                env=environment)
    if result.returncode:
        raise MeasurementError(f"{' '.join(map(str, command[:4]))} ... exited {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise MeasurementError("FLOW_HOME does not name the OpenROAD flow")
    if not shutil.which("make"):
        raise MeasurementError("make is not installed")

    # a fresh folder each run, so that nothing of an earlier run is reused
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    make = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            "NUM_CORES=1"]

    start, cpu_start = time.monotonic(), os.times()
    run(make + ["route"], work / "route.log", work)
    routed = work / "logs" / "ihp-sg13g2" / "bedsha_trimreg" / "base" / "5_2_route.log"
    if not routed.is_file():
        raise MeasurementError(f"the flow wrote no {routed.name}")
    violations = read_violations(routed.read_text(errors="replace"))

    report = run(make + ["run", f"RUN_SCRIPT={REPORT}", "RUN_LOG_NAME_STEM=trimreg_timing"], work / "timing.log", work)
    slacks = read_slacks(report)

    cpu_end = os.times()
    cpu = (cpu_end.children_user + cpu_end.children_system) - (cpu_start.children_user + cpu_start.children_system)
    print(f"bedsha.flow: {time.monotonic() - start:.0f} s wall, {cpu:.0f} s CPU", file=sys.stderr)
    return figures(slacks, violations)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = (Path(folder) if folder else ROOT / "build").resolve() / "flow"
    try:
        lines = flow(work)
    except (MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        print(f"bedsha.flow: {error}", file=sys.stderr)
        return 1
    for name, value in lines.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
