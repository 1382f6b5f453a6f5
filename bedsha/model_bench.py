"""Model bench: block simulations at the corner, the behavioural model built from them, and the whole-macro
SFDR transient that the model is compared with.

Run as a sign-off command bench: python3 -m bedsha.model_bench (reads SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR). With --blocks it runs the gain, tracking and noise decks alone and checks the model's SNDR.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model, spectrum
from .post import leaves_line
from .records import read_table
from .spectrum import MeasurementError
from .trim import unlisted_leaves

PERIOD = 50e-9
HOLD_EDGE = 25e-9
READ_DELAY = 22e-9
FULL_SCALE = 0.25
SFDR_CYCLES = 7
SFDR_SETTLE_PERIODS = 4

# staircase of differential levels, one a period, each period's hold stretched so that the output settles; the
# levels follow a de Bruijn sequence, so that every ordered pair of them meets once as previous and next level
STAIR_SYMBOLS = (-0.5, -0.3, -0.1, 0.1, 0.3, 0.5)
STAIR_PERIOD = 85e-9
# the phase edges sit 13 ps late: on the 50 ps grid, rounding put two breakpoints together at 2463.95 ns and
# ngspice stopped there with timestep too small
STAIR_SHIFT = 13e-12
STAIR_READS = (14e-9, 18e-9, 22e-9)
STAIR_FINAL = (70e-9, 83e-9)
STAIR_CHANGE = 50e-9
STAIR_SETTLED = 50e-6

# after the stretched periods, the same deck runs normal 20 MS/s periods with each level held for four of them;
# the read 22 ns into the last hold is the static transfer in the state that a sine sees
HELD_PERIODS = 4
HELD_CHANGE = 48.5e-9
HELD_SETTLED = 50e-6

# hold configuration at DC, differential output levels and the codes around mid-range
GAIN_LEVELS = (-0.5, -0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4, 0.5)
GAIN_CODES = (16, 17)


def de_bruijn(symbols):
    """Levels in which every ordered pair of symbols follows once, the first level repeated at the end."""
    count = len(symbols)
    word, found = [0, 0], []

    def extend(depth, last):
        if depth > 2:
            if 2 % last == 0:
                found.extend(word[1:last + 1])
            return
        word[depth] = word[depth - last]
        extend(depth + 1, last)
        for symbol in range(word[depth - last] + 1, count):
            word[depth] = symbol
            extend(depth + 1, depth)

    word = [0] * 3
    extend(1, 1)
    return tuple(symbols[index] for index in found + found[:1])


STAIR_LEVELS = (0.0, *de_bruijn(STAIR_SYMBOLS))
HELD_LEVELS = tuple(sorted(set(STAIR_LEVELS)))
HELD_START = len(STAIR_LEVELS) * STAIR_PERIOD


def gain_runs():
    """(level, code) of each operating point of the gain deck: the levels at mid-range, then code 17 at zero."""
    return [(level, GAIN_CODES[0]) for level in GAIN_LEVELS] + [(0.0, code) for code in GAIN_CODES[1:]]

# tracking of one bootstrapped switch: triangle over the input range at the sine's largest slope
TRACK_LOW, TRACK_HIGH = 0.35, 0.85
TRACK_START = 60e-9
TRACK_PERIODS = 12
TRACK_READS = (10e-9, 14e-9, 18e-9, 22e-9)
SOURCE_OHMS = 100.0
FAR_PLATE_OHMS = 100.0

# drawn hold capacitor (cap_cmim, 25.78 um square at 1.5 fF/um2) and the budget's feedback factor
DRAWN_CH = 25.78 ** 2 * 1.5e-15
DESIGN_BETA = 0.86

SNDR_COUNT, SNDR_CYCLES = 4096, 449
TERMS = ("tracking", "injection", "gain", "trim", "settling", "tail", "noise")

# the block check runs the gain, tracking and noise decks alone; the staircase's terms are left out, and these
# values only fill their places in the parameters
BLOCK_TERMS = ("tracking", "gain", "trim", "noise")
BLOCK_STEP = {"memory": 0.0, "SR": 1.0, "tau": 1.0, "delay": 0.0, "tail": (0.0,) * model.TAIL_TERMS, "injection": (0.0,)}
LIMITS = Path("signoff/bedsha.limits.toml")
GROUPS = {"static": ("injection", "gain", "trim"), "tracking": ("tracking",), "settling": ("settling", "tail")}
SEED = 1
FLOOR_MARGIN = 10.0
# the spur search covers these harmonic orders, and the other bins give the transient's floor
SPUR_ORDERS = range(2, 10)
FLOOR_BINS_LEAST = 8

WORKERS = 3

# a guard against a hung ngspice only: a whole-macro transient took up to 1,400 s of wall time with fifteen
# runs sharing the eight cores, against about 480 s alone
TIMEOUT = 3600


class BenchError(RuntimeError):
    """A block simulation failed or its result is missing or garbled."""


# ngspice output that means a run did not finish as written; a singular matrix or a failed gmin stepping that
# another method then rescues is not among them, since the bootstrap's boost plates float at DC
_FAILED = re.compile(r"(?im)^\s*(?:error\b.*|.*\bfailed!.*|.*simulation\(s\) aborted.*|.*timestep too small.*"
                     r"|.*source stepping failed.*|.*no convergence.*)$")


def check_log(name, text):
    if found := _FAILED.findall(text):
        raise BenchError(f"{name}: ngspice reported: {found[0].strip()[:160]}")


def _swap_include(text, name, replacement):
    pattern = re.compile(rf"(?m)^\.include {re.escape(name)}\s*$")
    if len(pattern.findall(text)) != 1:
        raise BenchError(f"the deck text has no single '.include {name}' line")
    return pattern.sub(lambda _: replacement, text)


def _replace_once(text, old, new):
    if text.count(old) != 1:
        raise BenchError(f"the deck text holds {text.count(old)} copies of {old!r}, not one")
    return text.replace(old, new)


class Decks:
    """Deck texts on the sign-off header and netlist, the benches' own fixtures included from their folder."""

    def __init__(self, header, netlist, benches, leaves=()):
        self.header, self.netlist, self.benches = Path(header), Path(netlist), Path(benches).resolve()
        self.leaves = "".join(f".include {path}\n" for path in leaves)

    def _head(self, title):
        return f"{title}\n.include {self.header}\n.include {self.netlist}\n{self.leaves}"

    def _inc(self, name):
        return f".include {self.benches / name}"

    def _macro(self):
        return (f".include {self.benches / '../spice/bedsha.spice'}\n{self._inc('macro_fixture.inc')}\n"
                "vsup vdd 0 {vdd}\nvsup_bench vdd_bench 0 {vdd}\n")

    def _hold_loop(self):
        # the leaves come from the sign-off netlist and the unlisted leaf files, not from leaves.inc
        return _swap_include((self.benches / "hold_loop.inc").read_text(), "leaves.inc", "")

    def transient(self, amplitude, record):
        """The sfdr deck itself at the given amplitude a side, every held sample written at full precision."""
        text = (self.benches / "sfdr.sp").read_text()
        title, body = text.split("\n", 1)
        body = _swap_include(body, "../spice/bedsha.spice", f".include {self.benches / '../spice/bedsha.spice'}")
        body = _swap_include(body, "leaves.inc", "")
        for name in ("macro_fixture.inc", "trim_code.inc", "clocks.inc"):
            body = _swap_include(body, name, self._inc(name))
        body = _replace_once(body, "sin(0.6 0.25 {fin})", f"sin(0.6 {amplitude:g} {{fin}})")
        body = _replace_once(body, "sin(0.6 -0.25 {fin})", f"sin(0.6 {-amplitude:g} {{fin}})")
        body = _swap_include(body, "held_samples.inc",
                             "let vout = v(voutp) - v(voutn)\nset numdgt=15\nset wr_vecnames\nset wr_singlescale\n"
                             f"wrdata {record} vout")
        return self._head(f"{title}, model bench at {amplitude:g} V a side") + body

    def staircase(self):
        """Whole macro: one level a period with the hold stretched to 59 ns (the step's part), then each level held
        for four normal periods (the static transfer)."""
        ramp = 0.1e-9
        periods = [(index * STAIR_PERIOD, STAIR_PERIOD) for index in range(len(STAIR_LEVELS))]
        periods += [(HELD_START + index * PERIOD, PERIOD) for index in range(len(HELD_LEVELS) * HELD_PERIODS)]
        stop = periods[-1][0] + PERIOD

        # the edges of clocks.inc, each 0.1 ns long: phi1 falls at 23.95 ns into the period and rises at its end,
        # phi2 rises at 24.95 ns and falls 1.05 ns before the end
        high, low = "{vdd}", "0"
        phi1, phi2 = [(0.0, high)], [(0.0, low)]
        for begin, length in periods:
            edge = begin + STAIR_SHIFT
            phi1 += [(edge + 23.95e-9, high), (edge + 24.05e-9, low), (edge + length - 0.05e-9, low),
                     (edge + length + 0.05e-9, high)]
            phi2 += [(edge + 24.95e-9, low), (edge + 25.05e-9, high), (edge + length - 1.05e-9, high),
                     (edge + length - 0.95e-9, low)]

        changes = [(index * STAIR_PERIOD + STAIR_CHANGE, level) for index, level in enumerate(STAIR_LEVELS[1:])]
        changes += [(HELD_START + (index * HELD_PERIODS - 1) * PERIOD + HELD_CHANGE, level)
                    for index, level in enumerate(HELD_LEVELS)]
        levels = [(0.0, STAIR_LEVELS[0])]
        for change, level in changes:
            levels += [(change, levels[-1][1]), (change + ramp, level)]
        side = lambda sign: [(instant, f"{0.6 + sign * level / 2:.6g}") for instant, level in levels]

        def pwl(points):
            pairs = [f"{instant * 1e9:.6f}n {value}" for instant, value in points]
            return "\n+ ".join(" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))

        sources = "\n".join(f"{name} {node} 0 pwl({pwl(points)})" for name, node, points in
                            [("vphi1", "phi1_ideal", phi1), ("vphi2", "phi2_ideal", phi2),
                             ("vinp_source", "inp_ideal", side(1)), ("vinn_source", "inn_ideal", side(-1))])

        return self._head("bedsha model bench: level staircase with stretched holds, then levels held") + f"""
.param code=16
{self._macro()}{self._inc('trim_code.inc')}
{sources}
rinp inp_ideal vinp 100
rinn inn_ideal vinn 100

* the tolerances and step of the sfdr deck
.option reltol=1e-5 abstol=1e-13 vntol=1e-7 itl1=2000 itl6=2000
.nodeset v(voutp)=0.6 v(voutn)=0.6 v(xdut.x)=0.8 v(xdut.y)=0.8 v(xdut.x40)=0.8 v(xdut.y40)=0.8
.save v(voutp) v(voutn) v(xdut.p2)
.tran 100p {stop * 1e9:.4f}n 0 100p

.control
run
let vout = v(voutp) - v(voutn)
let p2 = v(xdut.p2)
set numdgt=15
set wr_vecnames
set wr_singlescale
wrdata staircase.txt vout p2
.endc
.end
"""

    def gain(self, vdd):
        """Hold configuration at DC: the op-amp's differential input error at each output level and code."""
        lines = []
        for index, (level, code) in enumerate(gain_runs()):
            # at fast process and 125 C the operating point at code 17 stops at reltol 1e-6; at 1e-5 its input
            # error came within 3 pV of the 1e-6 result at the other three corners
            if code != GAIN_CODES[0]:
                lines += ["option reltol=1e-5 vntol=1e-7"]
            # the return sources set x - y = vout + level, so the loop holds vout near -level
            lines += [f"alter @vdc_x[dc] = {0.2 + level / 2:.6g}", f"alter @vdc_y[dc] = {0.2 - level / 2:.6g}"]
            lines += [f"alter @vt{bit}[dc] = {vdd if (code >> bit) & 1 else 0:g}" for bit in range(5)]
            lines += ["op", f"let out_{index} = v(voutp) - v(voutn)", f"let error_{index} = v(x) - v(y)",
                      f"print out_{index} error_{index}"]
        body = "\n".join(lines)
        return self._head("bedsha model bench: hold configuration at DC, input error against output level") + f"""
.param code=16
{self._hold_loop()}
{self._inc('trim_code.inc')}
* the input error is a few hundred uV beside 0.8 V, so the operating points are solved far below reltol
.options itl1=2000 itl6=2000 reltol=1e-6 abstol=1e-13 vntol=1e-9

.control
set numdgt=15
{body}
.endc
.end
"""

    def tracking(self, slope):
        """One bootstrapped switch clocked as in the sample phase, its source a triangle at the given slope."""
        span = TRACK_HIGH - TRACK_LOW
        leg = span / slope
        points = [(0.0, TRACK_LOW), (TRACK_START, TRACK_LOW), (TRACK_START + leg, TRACK_HIGH),
                  (TRACK_START + 2 * leg, TRACK_LOW)]
        stop = TRACK_START + 2 * leg + 10e-9
        pwl = " ".join(f"{t * 1e9:.6g}n {v:.6g}" for t, v in points)
        return self._head("bedsha model bench: bootstrapped switch tracking a triangle, 100 ohm source, CH") + f"""
vsup vdd 0 {{vdd}}
von_source on_ideal 0 pulse(0 {{vdd}} 0.1n 0.1n 0.1n 23.9n 50n)
vonb_source onb_ideal 0 pulse({{vdd}} 0 0.1n 0.1n 0.1n 23.9n 50n)
xbuf_on on on_ideal vdd 0 sg13g2_buf_4
xbuf_onb onb onb_ideal vdd 0 sg13g2_buf_4
vsrc_source src_ideal 0 pwl({pwl})
rsrc src_ideal src {SOURCE_OHMS:g}
xch drn x cap_cmim w=25.78u l=25.78u
vx_source x_ideal 0 0.8
rx x_ideal x {FAR_PLATE_OHMS:g}
xwire_src src 0 cparasitic c=20f
xwire_drn drn 0 cparasitic c=20f
rdrn drn src 1G
xdut vdd 0 on onb src drn gate bedsha_bootstrap

.option reltol=1e-5 abstol=1e-13 vntol=1e-7
.save v(src_ideal) v(drn) v(x)
.tran 10p {stop * 1e9:.6g}n 0 20p

.control
run
let lag = v(src_ideal) - v(drn) + v(x) - 0.8
set numdgt=15
set wr_vecnames
set wr_singlescale
wrdata tracking.txt lag
.endc
.end
"""

    def noise(self):
        """The noise deck, with the hold configuration written in place."""
        text = (self.benches / "noise.sp").read_text()
        title, body = text.split("\n", 1)
        body = _swap_include(body, "hold_loop.inc", self._hold_loop())
        for name in ("sample_phase.inc", "trim_code.inc"):
            body = _swap_include(body, name, self._inc(name))
        return self._head(f"{title}, model bench") + body


def run_deck(folder, name, text, timeout=TIMEOUT):
    """Writes and runs one deck in the run folder; its log, or BenchError if ngspice failed."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran longer than {timeout} s") from None
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}")
    check_log(name, log)
    return log


def printed(text, names):
    """{name: value} for each 'name = number' line that a deck printed; every name must appear exactly once."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(lines) != 1:
            raise BenchError(f"the run printed {len(lines)} lines of {name}, not one")
        try:
            value = float(lines[0])
        except ValueError:
            raise BenchError(f"{name} = {lines[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is {lines[0]}")
        found[name] = value
    return found


def waveform(path, columns):
    """time and the named columns of a wrdata file, the times strictly rising."""
    table = read_table(path, ["time", *columns])
    times = np.asarray(table["time"])
    if times.size < 100 or np.any(np.diff(times) <= 0):
        raise BenchError(f"{path} holds {times.size} points or times that do not rise")
    return times, *(np.asarray(table[name]) for name in columns)


def at(times, values, instants):
    instants = np.asarray(instants, float)
    if instants.min() < times[0] or instants.max() > times[-1]:
        raise BenchError(f"a read time lies outside the waveform's {times[0]:g} to {times[-1]:g} s")
    return np.interp(instants, times, values)


# block results


def fit_gain(values):
    """Op-amp input error polynomial, A and the trim step's input-referred share from the gain deck's prints."""
    runs = gain_runs()
    outputs = np.array([values[f"out_{index}"] for index in range(len(runs))])
    errors = np.array([values[f"error_{index}"] for index in range(len(runs))])
    at_mid = [index for index, (_, code) in enumerate(runs) if code == GAIN_CODES[0]]
    levels = np.array([runs[index][0] for index in at_mid])
    if np.max(np.abs(outputs[at_mid] + levels)) > 0.02 * FULL_SCALE * 2:
        raise BenchError("the hold loop at DC did not hold its outputs at the levels set, so the loop is not closed")
    error = np.polyfit(outputs[at_mid], errors[at_mid], 5)
    slope = np.polyval(np.polyder(error), 0.0)
    if not slope < 0:
        raise BenchError(f"the op-amp's input error rises with its output ({slope:.3g}), so the hold loop is not negative")
    other = len(runs) - 1
    shift = errors[other] - np.polyval(error, outputs[other])
    return {"A": -1 / slope, "error": tuple(error), "code_shift": shift}


def fit_tracking(times, lag, slope):
    """Series resistance of the switch path against the level, from the lag behind a triangle of known slope."""
    leg = (TRACK_HIGH - TRACK_LOW) / slope
    levels, taus = [], []
    for period in range(TRACK_PERIODS):
        for delay in TRACK_READS:
            instant = 0.1e-9 + period * PERIOD + delay
            into = instant - TRACK_START
            # skip reads within 8 ns of a corner of the triangle, where the capacitor is still catching up
            if into < 8e-9 or abs(into - leg) < 8e-9 or into > 2 * leg - 1e-9:
                continue
            rising = into < leg
            level = TRACK_LOW + slope * into if rising else TRACK_HIGH - slope * (into - leg)
            levels.append(level)
            taus.append(float(at(times, lag, instant)) / (slope if rising else -slope))
    levels, taus = np.array(levels), np.array(taus)
    if levels.size < 12 or levels.min() > 0.4 or levels.max() < 0.8:
        raise BenchError(f"the tracking run gave {levels.size} reads over {levels.min():.3g} to {levels.max():.3g} V")
    if np.any(taus <= 0):
        raise BenchError("the capacitor leads its source in the tracking run")
    return levels, taus


def hold_edges(times, phase, count):
    """Time at which S3's gate drive crosses mid-supply, rising, in each staircase period."""
    middle = 0.5 * (phase.max() + phase.min())
    edges = []
    for period in range(count):
        start = period * STAIR_PERIOD
        window = (times > start + 20e-9) & (times < start + 32e-9)
        t, v = times[window], phase[window]
        above = np.nonzero(v > middle)[0]
        if above.size == 0 or above[0] == 0:
            raise BenchError(f"S3's drive does not rise in staircase period {period}")
        i = above[0]
        edges.append(t[i - 1] + (middle - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
    return np.array(edges)


def fit_staircase(times, output, phase):
    """Memory, slew rate, settling time constant and delay, and the step's part of the slow tail, from the
    staircase's stretched holds."""
    count = len(STAIR_LEVELS)
    edges = hold_edges(times, phase, count)
    starts, finals, residues = [], [], []
    slews, taus, reached = [], [], []
    for period in range(count):
        begin = period * STAIR_PERIOD
        window = (times >= begin + STAIR_FINAL[0]) & (times <= begin + STAIR_FINAL[1])
        if window.sum() < 20:
            raise BenchError(f"staircase period {period} has {window.sum()} points in its final window")
        final = float(output[window].mean())
        # at fast and 125 C a slow ringing of about 45 ns period still moves the output 23 uV over the window; the
        # tail's step part compares reads at one level, so the final enters it only as that level
        if np.ptp(output[window]) > STAIR_SETTLED:
            raise BenchError(f"staircase period {period} moves {np.ptp(output[window]) * 1e6:.3g} uV over its final window")
        starts.append(float(at(times, output, edges[period] - 0.1e-9)))
        finals.append(final)
        # what is left to settle at each read, the sign of model.settling: positive below a level reached from below
        residues.append([final - float(at(times, output, begin + HOLD_EDGE + STAIR_SHIFT + read))
                         for read in STAIR_READS])

        # slew rate and linear decay from the waveform's first nanoseconds
        edge = begin + HOLD_EDGE + STAIR_SHIFT
        hold = (times >= edge) & (times <= edge + 20e-9)
        t, v = times[hold], output[hold]
        step = final - starts[-1]
        if period and abs(step) > 0.35:
            slews.append(np.max(np.abs(np.diff(v) / np.diff(t))))
            left = np.abs(v - final) / abs(step)
            first, second = (t[np.nonzero(left > limit)[0][-1]] for limit in (1e-2, 1e-3))
            taus.append((second - first) / math.log(10))
            reached.append((second - edge, abs(step)))
    starts, finals, residues = np.array(starts), np.array(finals), np.array(residues)
    if len(slews) < 4:
        raise BenchError(f"the staircase holds {len(slews)} steps above 0.35 V, too few for the slew rate")

    previous = finals[:-1]
    memory = float(np.dot(previous, starts[1:]) / np.dot(previous, previous))
    SR = float(np.median(slews))
    tau = float(np.median(taus))
    delays = []
    for time_left, size in reached:
        slewing = max(size - SR * tau, 0.0) / SR
        delays.append(time_left - slewing - tau * math.log(min(size, SR * tau) / (1e-3 * size)))
    delay = float(np.median(delays))

    read = STAIR_READS.index(READ_DELAY)
    loop = np.array([float(model.settling(finals[k], memory * finals[k - 1] if k else 0.0, SR, tau, delay, READ_DELAY))
                     for k in range(count)])
    tail = fit_tail(finals, residues[:, read] - loop)
    return {"memory": memory, "SR": SR, "tau": tau, "delay": delay, "tail": tail}


def fit_tail(finals, residues):
    """Step's part of the slow tail: what is left to settle at the read time beyond the loop's own residue, from
    the second level on, fitted as a cubic in the level and its change from the previous level. The terms in the
    level alone are the stretched hold's own static part, which the held levels give instead, and are dropped."""
    level_terms = np.stack([finals[1:] ** power for power in range(4)], axis=-1)
    terms = np.hstack([level_terms, model.tail_terms(finals[1:], np.diff(finals))])
    fitted, *_ = np.linalg.lstsq(terms, residues[1:], rcond=None)
    return tuple(fitted[level_terms.shape[1]:])


def held_reads(times, output):
    """Reads 22 ns into every hold of the levels held for four normal periods, a row a level."""
    first = HELD_START + STAIR_SHIFT + HOLD_EDGE + READ_DELAY
    instants = first + PERIOD * np.arange(len(HELD_LEVELS) * HELD_PERIODS)
    return at(times, output, instants).reshape(len(HELD_LEVELS), HELD_PERIODS)


def fit_static(reads, error, beta, memory, SR, tau, delay):
    """Residue of the static transfer (charge_injection) from the last read of each held level: what finite_gain
    and the loop's residue leave, a cubic in the input level."""
    moved = np.max(np.abs(reads[:, -1] - reads[:, -2]))
    if moved > HELD_SETTLED:
        raise BenchError(f"a held level's read moves {moved * 1e6:.3g} uV from its third to its fourth period")
    last = reads[:, -1]

    # the settled output whose read, after the loop's residue with the level held, is the last read
    final = last.copy()
    for _ in range(4):
        final = last + model.settling(final, memory * final, SR, tau, delay, READ_DELAY)
    charge = final - np.polyval(error, final) / beta
    levels = np.array(HELD_LEVELS)
    injection = np.polyfit(levels, charge - levels, 3)
    left = charge - levels - np.polyval(injection, levels)
    return {"injection": tuple(injection), "static_rms": float(np.sqrt(np.mean(left ** 2))), "held_moved": float(moved)}


# spectra


def bins(samples, cycles):
    """Complex amplitude of each bin, from DC to Nyquist, scaled so that a sine's bin holds its amplitude."""
    values, count, _ = spectrum._record(samples, cycles)
    return 2 * np.fft.rfft(values - values.mean()) / count


def harmonic_uv(samples, cycles, order):
    count = len(samples)
    return 1e6 * abs(bins(samples, cycles)[spectrum.harmonic_bin(order, cycles, count)])


def spur_order(samples, cycles):
    """Harmonic order of SPUR_ORDERS whose folded bin holds the largest spur."""
    amplitudes = np.abs(bins(samples, cycles))
    count = len(samples)
    return max(SPUR_ORDERS, key=lambda order: amplitudes[spectrum.harmonic_bin(order, cycles, count)])


def floor_bins(count, cycles):
    """Bins below Nyquist that hold neither the signal nor a harmonic that the spur search looks at."""
    taken = {0, cycles} | {spectrum.harmonic_bin(order, cycles, count) for order in SPUR_ORDERS}
    return [place for place in range((count + 1) // 2) if place not in taken]


def floor_uv(samples, cycles):
    """Largest amplitude among the floor bins: the record's own floor, which a spur must stand above."""
    amplitudes = np.abs(bins(samples, cycles))
    places = floor_bins(len(samples), cycles)
    if len(places) < FLOOR_BINS_LEAST:
        raise MeasurementError(f"{len(samples)} samples leave {len(places)} bins beside the signal and its "
                               f"harmonics, fewer than the {FLOOR_BINS_LEAST} that a floor needs")
    return 1e6 * float(amplitudes[places].max())


def transistor_samples(path):
    times, output = waveform(path, ["vout"])
    first = SFDR_SETTLE_PERIODS * PERIOD + HOLD_EDGE + READ_DELAY
    return at(times, output, first + PERIOD * np.arange(64))


# bench


def parameters_from(gain, track, stair, noise):
    """Model parameters from the block results; beta is the design's (architecture budget)."""
    tracking_levels, tracking_taus = track
    total = np.polyfit(tracking_levels, tracking_taus / DRAWN_CH, 2)
    ron = total.copy()
    ron[-1] -= SOURCE_OHMS + FAR_PLATE_OHMS
    # a switch that nearly stops conducting over part of the range (a weak gate boost at slow and -40 C) bends
    # the quadratic through zero at the range's other end: a resistance that is no switch's
    grid = np.linspace(TRACK_LOW, TRACK_HIGH, 51)
    if (lowest := float(np.min(np.polyval(ron, grid)))) <= 0:
        raise BenchError(f"the switch resistance fitted to the tracking run falls to {lowest:.4g} ohm within "
                         f"{TRACK_LOW:g} to {TRACK_HIGH:g} V, so the quadratic does not describe the switch")
    return model.Parameters(
        A=gain["A"], error=gain["error"], beta=DESIGN_BETA, SR=stair["SR"], tau=stair["tau"], delay=stair["delay"],
        memory=stair["memory"], tail=stair["tail"], ron=tuple(ron), Rs=SOURCE_OHMS, CH=DRAWN_CH,
        injection=stair["injection"], step=gain["code_shift"] / DESIGN_BETA,
        sampled_noise=noise["sampled_noise_diff_uv"] * 1e-6, hold_noise=noise["hold_noise_uv"] * 1e-6)


def simulate(decks, folder, vdd, blocks=False):
    """Every deck of the bench, or the block check's, at most WORKERS at once, the long transients first."""
    slope = 2 * math.pi * SFDR_CYCLES / 64 * 20e6 * FULL_SCALE
    jobs = [] if blocks else [("transient_full", decks.transient(FULL_SCALE, "transient_full.txt")),
                              ("staircase", decks.staircase())]
    jobs += [("gain", decks.gain(vdd)), ("tracking", decks.tracking(slope)), ("noise", decks.noise())]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run_deck, folder, name, text) for name, text in jobs}
        logs, failures = {}, []
        for name, future in futures.items():
            try:
                logs[name] = future.result()
            except BenchError as error:
                failures.append(str(error))
    if failures:
        raise BenchError("; ".join(failures))
    return logs, slope


def analyse(folder, logs, slope, blocks=False):
    """Model parameters from the block decks, and the transient's held samples (None for the block check)."""
    folder = Path(folder)
    gain = fit_gain(printed(logs["gain"], [f"{kind}_{index}" for index in range(len(gain_runs()))
                                           for kind in ("out", "error")]))
    track = fit_tracking(*waveform(folder / "tracking.txt", ["lag"]), slope)
    noise = printed(logs["noise"], ["sampled_noise_diff_uv", "hold_noise_uv"])
    if blocks:
        return parameters_from(gain, track, BLOCK_STEP, noise), None, {}
    times, output, phase = waveform(folder / "staircase.txt", ["vout", "p2"])
    stair = fit_staircase(times, output, phase)
    stair |= fit_static(held_reads(times, output), gain["error"], DESIGN_BETA, stair["memory"], stair["SR"],
                        stair["tau"], stair["delay"])
    parameters = parameters_from(gain, track, stair, noise)
    return parameters, transistor_samples(folder / "transient_full.txt"), stair


def model_figures(parameters, terms=TERMS):
    """The model's own figures: SNDR with noise, SFDR and harmonics without, and the third harmonic of each group
    of terms whose members are all kept."""
    rng = np.random.default_rng(SEED)
    long = model.held_samples(parameters, SNDR_CYCLES, SNDR_COUNT, rng=rng, terms=terms)
    quiet = set(terms) - {"noise"}
    low = model.held_samples(parameters, SFDR_CYCLES, 64, terms=quiet)
    high = model.held_samples(parameters, 29, 64, terms=quiet)
    result = {"sndr_db": spectrum.sndr_db(long, SNDR_CYCLES), "model_sfdr_db": spectrum.sfdr_db(low, SFDR_CYCLES)}
    for order in (2, 3, 5):
        result[f"model_hd{order}_uv"] = harmonic_uv(low, SFDR_CYCLES, order)
    result["model_sfdr_high_db"] = spectrum.sfdr_db(high, 29)
    result["model_hd3_high_uv"] = harmonic_uv(high, 29, 3)
    for group, members in GROUPS.items():
        if set(members) <= quiet:
            alone = model.held_samples(parameters, SFDR_CYCLES, 64, terms=members)
            result[f"model_hd3_{group}_uv"] = harmonic_uv(alone, SFDR_CYCLES, 3)
    return result


def sndr_limit(path=LIMITS):
    """The specification's least model SNDR (row sndr_model)."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    limits = [row.get("min") for row in rows if row.get("name") == "sndr_model"]
    if len(limits) != 1 or not isinstance(limits[0], (int, float)):
        raise BenchError(f"{path} holds no single row sndr_model with a least value")
    return float(limits[0])


def figures(parameters, full):
    """The bench's figures: model and transistor spectra, the transient's floor and the agreement."""
    result = model_figures(parameters)
    order = spur_order(full, SFDR_CYCLES)
    spur = harmonic_uv(full, SFDR_CYCLES, order)
    floor = floor_uv(full, SFDR_CYCLES)
    result["transistor_sfdr_db"] = spectrum.sfdr_db(full, SFDR_CYCLES)
    result["transistor_spur_order"] = order
    for order_shown in (2, 3, 5):
        result[f"transistor_hd{order_shown}_uv"] = harmonic_uv(full, SFDR_CYCLES, order_shown)
    result["transistor_floor_uv"] = floor
    margin = math.inf if floor == 0 else 20 * math.log10(spur / floor)
    result["transistor_floor_margin_db"] = margin
    if margin >= FLOOR_MARGIN:
        result["sfdr_error_db"] = abs(result["model_sfdr_db"] - result["transistor_sfdr_db"])
    return result


def parameter_lines(p, static=None):
    """One line a parameter: its value and the block simulation that gave it; without the static fit's figures,
    the lines of the block check."""
    ron = lambda level: np.polyval(p.ron, level)
    error = lambda level: 1e6 * np.polyval(p.error, level)
    injection = lambda level: 1e6 * np.polyval(p.injection, level)
    tail = lambda level, previous: 1e6 * float(model.settling_tail(level, level - previous, p.tail))
    lines = [
        f"A: {p.A:.6g} ({20 * math.log10(p.A):.2f} dB), gain deck (hold configuration at DC), slope of the input error at 0 V",
        f"op-amp input error: {error(-0.5):.3f}, {error(0):.3f} and {error(0.5):.3f} uV at -0.5, 0 and +0.5 V, "
        "gain deck, degree-5 fit over 11 levels",
        f"beta: {p.beta:g}, the architecture's budget, not simulated (it splits the static transfer between "
        "finite_gain and charge_injection)",
    ]
    if static is not None:
        lines += [
            f"SR: {p.SR * 1e-6:.6g} V/us, staircase deck, largest slope of the steps above 0.35 V",
            f"tau: {p.tau * 1e9:.6g} ns, staircase deck, residue falling from 1% to 0.1% of the step",
            f"delay: {p.delay * 1e9:.6g} ns, staircase deck, hold edge to the start of slewing",
            f"memory: {p.memory:.6g}, staircase deck, output at the hold edge against the previous settled level",
            f"tail: {tail(0.5, -0.5):.3f}, {tail(-0.5, 0.5):.3f} and {tail(0.0, -0.5):.3f} uV at +0.5 V after -0.5 V, "
            "-0.5 V after +0.5 V and 0 V after -0.5 V, staircase deck (stretched holds), left to settle 22 ns into "
            "hold beyond the loop's own residue, the terms of a cubic in level and change that hold the change",
            f"charge injection: {injection(-0.5):.3f}, {injection(0):.3f} and {injection(0.5):.3f} uV at -0.5, 0 and "
            f"+0.5 V, staircase deck (levels held four normal periods), read 22 ns into the last hold less "
            f"finite_gain, cubic fit over {len(HELD_LEVELS)} levels with {static['static_rms'] * 1e6:.3g} uV rms "
            f"left; the reads moved by at most {static['held_moved'] * 1e6:.3g} uV from the third period to the fourth",
        ]
    else:
        lines += ["staircase deck not run: charge injection, settling and tail are left out of the block check"]
    lines += [
        f"Ron: {ron(0.35):.3f}, {ron(0.6):.3f} and {ron(0.85):.3f} ohm at 0.35, 0.6 and 0.85 V with Rs {p.Rs:g} ohm "
        f"and CH {p.CH * 1e12:.4g} pF, tracking deck, lag behind a triangle at the sine's largest slope",
        f"trim step: {p.step * 1e3:.6g} mV, gain deck, code 17 against code 16 at 0 V",
        f"noise: {p.sampled_noise * 1e6:.6g} uV sampled and {p.hold_noise * 1e6:.6g} uV in hold, noise deck, "
        ".noise estimates",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bedsha.model_bench")
    parser.add_argument("--blocks", action="store_true",
                        help="run the gain, tracking and noise decks alone, and fail below the least SNDR of sndr_model")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the kit header and the cells")
        vdd = float(os.environ.get("SIGNOFF_VDD") or "nan")
        if not 1.0 < vdd < 1.4:
            raise BenchError(f"SIGNOFF_VDD is {os.environ.get('SIGNOFF_VDD')!r}, not a supply of this macro")
        limit = sndr_limit() if args.blocks else None
        line = leaves_line(netlist)
        leaves = [path.resolve() for path in unlisted_leaves(netlist, Path("build/leaves"))]
        decks = Decks(header, netlist, Path("benches"), leaves)
        logs, slope = simulate(decks, folder, vdd, blocks=args.blocks)
        parameters, full, static = analyse(folder, logs, slope, blocks=args.blocks)
        result = model_figures(parameters, BLOCK_TERMS) if args.blocks else figures(parameters, full)
    except (BenchError, MeasurementError, model.ModelError) as error:
        print(f"bedsha.model_bench: {error}", file=sys.stderr)
        return 1

    # the verdict of the block check goes first and names itself an error, since signoff quotes the first error
    # line of a failed command, and the parameter lines below mention the op-amp's input error
    failed = args.blocks and result["sndr_db"] < limit
    if failed:
        print(f"bedsha.model_bench: error: model SNDR {result['sndr_db']:.4g} dB from the block decks, under the "
              f"{limit:g} dB of sndr_model", file=sys.stderr, flush=True)
    print(line)
    for text in parameter_lines(parameters, None if args.blocks else static):
        print(f"parameter {text}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if "sfdr_error_db" not in result and not args.blocks:
        print(f"bedsha.model_bench: the transient's floor is {result['transistor_floor_margin_db']:.3g} dB under its "
              f"spur, less than {FLOOR_MARGIN:g}, so sfdr_error_db is not given", file=sys.stderr)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.6g}")
    print(f"wall_s = {time.monotonic() - started:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
