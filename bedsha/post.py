"""Figures from what a bench deck wrote into its run folder ($SIGNOFF_DIR), printed as 'name = number'."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import held, loop, spectrum
from .records import read_complex, read_table
from .spectrum import MeasurementError


# differential output beyond the supply, which no held sample can reach
LARGEST_OUTPUT = 2.0


def _folder(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder: give --dir or set SIGNOFF_DIR")
    return Path(folder)


def held_figures(folder):
    """Largest error of a held output against its sampled input."""
    table = read_table(folder / "samples.txt", ["vin", "vout"])
    return {"held_error_mv": 1e3 * held.held_error(table["vin"], table["vout"]), "samples": len(table["vout"])}


def spectrum_figures(folder, cycles, count=64):
    """SFDR, THD and SNDR of the held output record."""
    outputs = read_table(folder / "samples.txt", ["vout"])["vout"]
    if len(outputs) != count:
        raise MeasurementError(f"the record holds {len(outputs)} samples, not {count}")
    if unread := [index for index, value in enumerate(outputs) if abs(value) > LARGEST_OUTPUT]:
        raise MeasurementError(f"samples {unread} lie beyond {LARGEST_OUTPUT} V, so their measure failed")
    return {"sfdr_db": spectrum.sfdr_db(outputs, cycles), "thd_db": spectrum.thd_db(outputs, cycles),
            "sndr_db": spectrum.sndr_db(outputs, cycles)}


def settle_figures(folder, read_at, final_from, final_to):
    table = read_table(folder / "hold.txt", ["time", "vout"])
    error = held.settling_error(table["time"], table["vout"], read_at, final_from, final_to, flat=2e-4)
    return {"error_mv": 1e3 * error}


def loop_figures(folder, prefix):
    frequencies, voltage_ratio = read_complex(folder / f"{prefix}_tv.txt")
    other, current_ratio = read_complex(folder / f"{prefix}_ti.txt")
    if len(other) != len(frequencies) or not np.allclose(other, frequencies):
        raise MeasurementError("the voltage and current injection sweeps have different frequencies")
    # the common-mode loops carry no gain-margin row, and their phase may stay above -180 degrees over the sweep
    found = loop.margins(frequencies, loop.combined(voltage_ratio, current_ratio), gain_margin_needed=prefix == "hold")
    part = "" if prefix == "hold" else f"_{prefix}"
    figures = {f"pm{part}_deg": found.phase_margin, f"ugb{part}_mhz": found.ugb / 1e6, f"gain{part}_db": found.low_gain_db}
    if np.isfinite(found.gain_margin_db):
        figures.update({f"gain_margin{part}_db": found.gain_margin_db, f"phase_crossover{part}_mhz": found.phase_crossover / 1e6})
    return figures


def leaves(cells):
    """The leaves of a run's cell file, split into those that run extracted and those that run as schematics."""
    try:
        lines = Path(cells).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"no cell file: {error}") from error
    extracted = {line[2:].split(",")[0] for line in lines if line.startswith("* ") and ", extracted by" in line}
    names = [line.split()[1] for line in lines if line.lower().startswith(".subckt ")]
    if not names:
        raise MeasurementError(f"no subcircuit in {cells}")
    return sorted({n for n in names if n in extracted}), sorted({n for n in names if n not in extracted})


def leaves_line(cells):
    """The line that names the leaves of a run's cell file as extracted or schematic."""
    extracted, schematic = leaves(cells)
    return f"leaves extracted: {' '.join(extracted) or 'none'}; as schematics: {' '.join(schematic) or 'none'}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bedsha.post")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    sub = parser.add_subparsers(dest="kind", required=True)
    sub.add_parser("held")
    sub.add_parser("leaves")
    one = sub.add_parser("spectrum")
    one.add_argument("--cycles", type=int, required=True)
    one = sub.add_parser("settle")
    one.add_argument("--read-at", type=float, required=True)
    one.add_argument("--final", type=float, nargs=2, required=True)
    one = sub.add_parser("loop")
    one.add_argument("--prefix", action="append", required=True)
    args = parser.parse_args(argv)
    try:
        folder = _folder(args.dir)
        line = leaves_line(os.environ.get("SIGNOFF_NETLIST") or folder / "cells.spice")
        if args.kind == "leaves":
            figures = {}
        elif args.kind == "held":
            figures = held_figures(folder)
        elif args.kind == "spectrum":
            figures = spectrum_figures(folder, args.cycles)
        elif args.kind == "settle":
            figures = settle_figures(folder, args.read_at, *args.final)
        else:
            figures = {}
            for prefix in args.prefix:
                figures |= loop_figures(folder, prefix)
    except MeasurementError as error:
        print(f"bedsha.post: {error}", file=sys.stderr)
        return 1
    print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
