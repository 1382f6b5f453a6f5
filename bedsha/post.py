"""Figures from what a bench deck wrote into its run folder ($SIGNOFF_DIR), printed as 'name = number'."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import devices, held, loop, spectrum
from .records import read_complex, read_table
from .spectrum import MeasurementError


# the hold loop's feedback factor in the settling budget; gm7 / (beta gm1) is held against 3.6
BUDGET_BETA = 0.86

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


def op_figures(folder, cells, schematic, beta=BUDGET_BETA):
    """Saturation margins and transconductances of the op-amp's devices at the loop bench's DC point."""
    opamp = devices.Opamp(cells, schematic)
    values = devices.instance_values(devices.read_show(folder / "loop_op.txt"), "xopamp", opamp.mos)
    margins, gm = {}, {}
    for instance in sorted(opamp.mos):
        name = opamp.name(instance)
        devices.opamp_group(name)
        if name == "dummy":
            continue
        found = values.get(instance, {})
        if absent := [key for key in ("vds", "vdss", "gm") if found.get(key) is None]:
            raise MeasurementError(f"the DC point of {name} ({instance}) has no {', '.join(absent)}")
        margins[name] = 1e3 * (abs(found["vds"]) - found["vdss"])
        gm[name] = found["gm"]
    if absent := [name for name in ("m1", "m5", "m7", "m9") if name not in gm]:
        raise MeasurementError(f"the op-amp has no {', '.join(absent)}")
    figures = {f"sat_margin_mv_{name}": margins[name] for name in sorted(margins)}
    smallest = min((name for name in margins if devices.saturated(name)), key=lambda name: margins[name])
    figures["sat_margin_min_mv"] = margins[smallest]
    for name in ("m1", "m5", "m5a", "m7", "m9"):
        if name in gm:
            figures[f"gm_{name}_ms"] = 1e3 * gm[name]

    # the folding sources' gm counts both shares once the fixed share is there
    figures["gm5_gm1"] = (gm["m5"] + gm.get("m5a", 0.0)) / gm["m1"]
    figures["gm7_gm1"] = gm["m7"] / gm["m1"]
    figures["gm9_gm1"] = gm["m9"] / gm["m1"]

    figures["gm7_beta_gm1"] = figures["gm7_gm1"] / beta
    return figures, smallest


# hold-noise groups printed one by one, in this order; the others go into hold_noise_other_uv
NOISE_GROUPS = ("input_pair", "folding", "cascodes", "sinks", "second_stage", "cmfb1", "cmfb2", "bias", "dac", "s3",
                "bias_leaf")
OPAMP_NOISE_GROUPS = NOISE_GROUPS[:8]


def noise_figures(folder, cells, schematic, tolerance=0.01):
    """Hold noise by device group, integrated from the spectrum's per-device densities; they must add up to the
    total that ngspice integrated, within the tolerance in power."""
    total_uv = read_table(folder / "hold_total.txt", ["hold_noise_uv"])["hold_noise_uv"]
    if len(total_uv) != 1 or total_uv[0] <= 0:
        raise MeasurementError(f"hold_total.txt holds {total_uv}, not one positive total")
    powers = devices.noise_groups(devices.read_raw(folder / "hold_spectrum.raw"), devices.Opamp(cells, schematic))
    total = (1e-6 * total_uv[0]) ** 2
    if abs(sum(powers.values()) / total - 1) > tolerance:
        raise MeasurementError(f"the groups add up to {1e6 * sum(powers.values()) ** 0.5:.4g} uV, "
                               f"not the total of {total_uv[0]:.4g} uV")
    figures = {f"hold_noise_{group}_uv": 1e6 * powers.get(group, 0.0) ** 0.5 for group in NOISE_GROUPS}
    figures["hold_noise_opamp_uv"] = 1e6 * sum(powers.get(group, 0.0) for group in OPAMP_NOISE_GROUPS) ** 0.5
    figures["hold_noise_other_uv"] = 1e6 * sum(power for group, power in powers.items()
                                               if group not in NOISE_GROUPS) ** 0.5
    figures["hold_noise_groups_ratio"] = sum(powers.values()) / total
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
    one = sub.add_parser("noise")
    one.add_argument("--schematic", default="build/xschem/bedsha_opamp.spice")
    one = sub.add_parser("spectrum")
    one.add_argument("--cycles", type=int, required=True)
    one = sub.add_parser("settle")
    one.add_argument("--read-at", type=float, required=True)
    one.add_argument("--final", type=float, nargs=2, required=True)
    one = sub.add_parser("loop")
    one.add_argument("--prefix", action="append", required=True)
    one.add_argument("--op", action="store_true", help="also the op-amp's DC point (loop_op.txt)")
    one.add_argument("--schematic", default="build/xschem/bedsha_opamp.spice")
    args = parser.parse_args(argv)
    try:
        folder = _folder(args.dir)
        cells = os.environ.get("SIGNOFF_NETLIST") or folder / "cells.spice"
        line = leaves_line(cells)
        notes = []
        if args.kind == "leaves":
            figures = {}
        elif args.kind == "held":
            figures = held_figures(folder)
        elif args.kind == "spectrum":
            figures = spectrum_figures(folder, args.cycles)
        elif args.kind == "noise":
            figures = noise_figures(folder, cells, args.schematic)
        elif args.kind == "settle":
            figures = settle_figures(folder, args.read_at, *args.final)
        else:
            figures = {}
            for prefix in args.prefix:
                figures |= loop_figures(folder, prefix)
            if args.op:
                found, smallest = op_figures(folder, cells, args.schematic)
                figures |= found
                notes.append(f"smallest saturation margin: {smallest}")
    except MeasurementError as error:
        print(f"bedsha.post: {error}", file=sys.stderr)
        return 1
    print(line)
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
