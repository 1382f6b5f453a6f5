"""Total extracted capacitance of each differential net pair of the op-amp, and how far the two halves differ.

Each net's total is the sum of every parasitic capacitor (a C line) with the net on either terminal, as Magic
extracted it: to the substrate, to the supplies and to every other net. Drawn capacitors (cap_cmim instances) are
devices, not wiring, and are not counted. The relative difference of a pair is |a - b| divided by the mean of the
two.

    python3 -m bedsha.pair_caps build/merged/bedsha_opamp.spice
"""

import argparse
import sys
from pathlib import Path

from bedsha.merge_fingers import NetlistError, value

PAIRS = [("fold_p", "fold_n"), ("o1p", "o1n"), ("sp", "sn"), ("outp", "outn"), ("inp", "inn")]
LIMIT = 0.02


def net_totals(lines):
    """Farads on each net from the C lines of one flat netlist."""
    totals = {}
    found = False
    for raw in lines:
        line = raw.strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].startswith("+"):
            raise NetlistError(f"continuation lines are not read: {line}")
        if words[0][0] in "Cc":
            if len(words) != 4:
                raise NetlistError(f"not a two-terminal capacitor: {line}")
            farads = value(words[3], line)
            found = True
            for net in set(words[1:3]):
                totals[net] = totals.get(net, 0.0) + farads
    if not found:
        raise NetlistError("no parasitic capacitor in the netlist")
    return totals


def compare(totals, pairs=PAIRS):
    """(first, second, first F, second F, relative difference) for each pair; a missing net raises."""
    rows = []
    for first, second in pairs:
        for net in (first, second):
            if net not in totals:
                raise NetlistError(f"net {net} has no extracted capacitance")
        a, b = totals[first], totals[second]
        mean = (a + b) / 2
        if mean <= 0:
            raise NetlistError(f"pair {first}/{second} has no capacitance")
        rows.append((first, second, a, b, abs(a - b) / mean))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bedsha.pair_caps", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--limit", type=float, default=LIMIT, help="largest relative difference (default 0.02)")
    args = parser.parse_args(argv)
    try:
        rows = compare(net_totals(args.netlist.read_text().splitlines()))
    except (OSError, NetlistError) as error:
        print(f"pair_caps: {error}", file=sys.stderr)
        return 1

    passed = True
    for first, second, a, b, difference in rows:
        verdict = "ok" if difference <= args.limit else "over"
        passed &= difference <= args.limit
        print(f"{first}/{second}: {a * 1e15:.2f} fF / {b * 1e15:.2f} fF, difference {difference * 100:.2f}% {verdict}")
    if not passed:
        print(f"pair_caps: a pair differs by more than {args.limit * 100:g}%", file=sys.stderr)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
