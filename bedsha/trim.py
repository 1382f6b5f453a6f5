"""Production offset trim: shorted inputs, offset at two codes, code from the measured step, verified at 27 C,
then the same code read at -40 and 125 C (skipped with --room-only), and with --mode40 read again at -40, 27 and
125 C in the 40 MS/s mode.

Run as a sign-off command bench: python3 -m bedsha.trim (reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR).
"""

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .post import leaves_line
from .spectrum import MeasurementError

LOWEST, HIGHEST = 0, 31
START, PROBE = 16, 24
ROOM, COLD, HOT = 27.0, -40.0, 125.0
SMALLEST_STEP = 20e-6
SAME_SAMPLE = 10e-6


class TrimError(RuntimeError):
    """The trim can't go on: a measurement is missing, garbled or makes no sense."""


@dataclasses.dataclass
class Result:
    code: int
    pretrim: float
    room: float
    step_room: float
    transients: int
    cold: float | None = None
    hot: float | None = None
    step_cold: float | None = None
    step_hot: float | None = None
    room_40: float | None = None
    cold_40: float | None = None
    hot_40: float | None = None
    step_room_40: float | None = None

    def figures(self):
        """The figures printed for sign-off, offsets as magnitudes in mV; cold and hot only where they were read."""
        figures = {"pretrim_offset_mv": 1e3 * abs(self.pretrim), "offset_room_mv": 1e3 * abs(self.room),
                   "trim_code": self.code, "step_room_mv": 1e3 * self.step_room}
        if self.cold is not None:
            figures |= {"offset_cold_mv": 1e3 * abs(self.cold), "offset_hot_mv": 1e3 * abs(self.hot),
                        "step_cold_mv": 1e3 * self.step_cold, "step_hot_mv": 1e3 * self.step_hot}
        if self.room_40 is not None:
            offsets = {"room": self.room_40, "cold": self.cold_40, "hot": self.hot_40}
            figures |= {f"offset_{name}_40_mv": 1e3 * abs(value) for name, value in offsets.items()}
            figures |= {"offset_40_mv": 1e3 * max(abs(value) for value in offsets.values()),
                        "step_room_40_mv": 1e3 * self.step_room_40}
        return figures | {"transients": self.transients}


def step_between(first, second):
    """Offset change per code from two (code, offset) readings."""
    (code_a, offset_a), (code_b, offset_b) = first, second
    if code_a == code_b:
        raise TrimError(f"both readings are at code {code_a}, so they give no step")
    step = (offset_b - offset_a) / (code_b - code_a)
    if not math.isfinite(step) or abs(step) < SMALLEST_STEP:
        raise TrimError(f"the offset moves {step * 1e3:.4g} mV a code between codes {code_a} and {code_b}, so the DAC does not act")
    return step


def best_code(code, offset, step):
    """The code nearest to zero offset by the line through (code, offset) with this step, held within the DAC's range."""
    return int(min(HIGHEST, max(LOWEST, round(code - offset / step))))


def other_code(code):
    """A second code eight steps away, on whichever side stays in range."""
    return code + 8 if code + 8 <= HIGHEST else code - 8


def trim(measure, room_only=False, mode40=False):
    """measure(temperature, first_code, second_code) -> (offset at first, offset at second), in volts.

    The code is always found in the 20 MS/s mode. With mode40 it is then read in the 40 MS/s mode, for which
    measure is called with mode40=True.
    """
    transients = 0

    def read(temperature, first, second, **mode):
        nonlocal transients
        transients += 1
        offsets = measure(temperature, first, second, **mode)
        if len(offsets) != 2 or not all(isinstance(value, float) and math.isfinite(value) for value in offsets):
            raise TrimError(f"the run at {temperature:g} C with codes {first} and {second} gave {offsets!r}, not two offsets")
        return offsets

    pretrim, probed = read(ROOM, START, PROBE)
    step_room = step_between((START, pretrim), (PROBE, probed))
    code = best_code(START, pretrim, step_room)

    repeat, room = read(ROOM, START, code)
    if abs(repeat - pretrim) > SAME_SAMPLE:
        raise TrimError(f"code {START} read {pretrim * 1e3:.4f} mV and then {repeat * 1e3:.4f} mV, so the two runs are not one part")
    if abs(room) > 0.75 * abs(step_room):
        neighbour = code + (1 if room * step_room < 0 else -1)
        if LOWEST <= neighbour <= HIGHEST:
            _, other = read(ROOM, code, neighbour)
            if abs(other) < abs(room):
                code, room = neighbour, other

    result = Result(code, pretrim, room, step_room, transients)
    second = other_code(code)
    if not room_only:
        cold, cold_other = read(COLD, code, second)
        hot, hot_other = read(HOT, code, second)
        result = dataclasses.replace(result, cold=cold, hot=hot, step_cold=step_between((code, cold), (second, cold_other)),
                                     step_hot=step_between((code, hot), (second, hot_other)))

    if mode40:
        room_40, room_40_other = read(ROOM, code, second, mode40=True)
        cold_40, _ = read(COLD, code, second, mode40=True)
        hot_40, _ = read(HOT, code, second, mode40=True)
        result = dataclasses.replace(result, room_40=room_40, cold_40=cold_40, hot_40=hot_40,
                                     step_room_40=step_between((code, room_40), (second, room_40_other)))
    return dataclasses.replace(result, transients=transients)


_OFFSET = re.compile(r"^\s*(offset_first|offset_second)\s*=\s*(\S+)", re.M)


def read_offsets(text):
    """The two offsets that the trim deck prints, in volts."""
    if failed := re.findall(r"(?im)^\s*(?:error\b.*|.*\bfailed!.*|.*simulation\(s\) aborted.*|.*timestep too small.*)$", text):
        raise TrimError(f"ngspice reported: {failed[0].strip()[:160]}")
    found = {}
    for name, word in _OFFSET.findall(text):
        try:
            found[name] = float(word)
        except ValueError:
            raise TrimError(f"{name} = {word!r} is not a number") from None
    if absent := [name for name in ("offset_first", "offset_second") if name not in found]:
        raise TrimError(f"the run printed no {' or '.join(absent)}")
    return found["offset_first"], found["offset_second"]


def bits(code):
    return [(code >> place) & 1 for place in range(5)]


def unlisted_leaves(netlist, leaves):
    """The leaf netlists in the folder leaves whose subcircuit the sign-off netlist does not define."""
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text())}
    found = sorted(Path(leaves).glob("*.spice"))
    if not found:
        raise TrimError(f"{leaves} holds no leaf netlists; make leaves writes them")
    return [path for path in found if path.stem.lower() not in defined]


def deck(header, netlist, benches, temperature, first, second, leaves=(), mode40=False):
    """150 ns with both inputs on one 0.6 V source: first code read at 97 ns, second at 147 ns.

    That is the second and third hold phase at 20 MS/s, and the fourth and sixth at 40 MS/s, 9.5 ns into each.
    """
    includes = "".join(f".include {path}\n" for path in leaves)
    mode = ".param mode40=1\n" if mode40 else ""
    clocks = "clocks40.inc" if mode40 else "clocks.inc"
    trims = "\n".join(f"vt{place} t{place}_ideal 0 pwl(0 {{vdd * {a}}} 99.5n {{vdd * {a}}} 99.6n {{vdd * {b}}})"
                      for place, (a, b) in enumerate(zip(bits(first), bits(second))))
    return f"""bedsha production trim, codes {first} and {second} at {temperature:g} C{", 40 MS/s" if mode40 else ""}
.include {header}
.include {netlist}
{includes}.include {benches}/../spice/bedsha.spice
.include {benches}/macro_fixture.inc
{mode}.include {benches}/{clocks}
.temp {temperature:g}
vsup vdd 0 {{vdd}}
vsup_bench vdd_bench 0 {{vdd}}
{trims}
vin_source in_ideal 0 0.6
rinp in_ideal vinp 100
rinn in_ideal vinn 100
.save v(voutp) v(voutn)
* some mismatch samples at slow and -40 C need more operating-point iterations than ngspice's default
.option itl1=2000 itl6=2000
.tran 100p 150n
.meas tran outp_first find v(voutp) at=97n
.meas tran outn_first find v(voutn) at=97n
.meas tran outp_second find v(voutp) at=147n
.meas tran outn_second find v(voutn) at=147n
.meas tran offset_first param='outp_first - outn_first'
.meas tran offset_second param='outp_second - outn_second'
.end
"""


class Ngspice:
    """Runs each trim transient as its own ngspice process on the sign-off header and netlist."""

    def __init__(self, header, netlist, benches, folder, leaves):
        self.header, self.netlist, self.benches, self.folder = Path(header), Path(netlist), Path(benches).resolve(), Path(folder)
        for path in (self.header, self.netlist, self.benches / "macro_fixture.inc", self.benches / "../spice/bedsha.spice"):
            if not path.is_file():
                raise TrimError(f"{path} does not exist")
        self.leaves = [path.resolve() for path in unlisted_leaves(self.netlist, leaves)]
        self.count = 0

    def __call__(self, temperature, first, second, mode40=False):
        self.count += 1
        name = f"trim{self.count}_{temperature:g}C_{first}_{second}{'_40' if mode40 else ''}".replace("-", "m")
        path = self.folder / f"{name}.sp"
        path.write_text(deck(self.header, self.netlist, self.benches, temperature, first, second, self.leaves, mode40))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True, timeout=1800)
        (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise TrimError(f"ngspice exited with {done.returncode} on {path.name}")
        return read_offsets(done.stdout + done.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bedsha.trim")
    parser.add_argument("--room-only", action="store_true", help="trim and verify at 27 C, skip the -40 and 125 C reads")
    parser.add_argument("--mode40", action="store_true", help="read the code found at 20 MS/s in the 40 MS/s mode at -40, 27 and 125 C")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise TrimError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the kit header and the cells")
        line = leaves_line(netlist)
        result = trim(Ngspice(header, netlist, Path("benches"), folder, Path("build/leaves")), args.room_only, args.mode40)
    except (TrimError, MeasurementError, subprocess.TimeoutExpired) as error:
        print(f"bedsha.trim: {error}", file=sys.stderr)
        return 1
    print(line)
    for name, value in result.figures().items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
