"""Magic's extraction with each drawn multi-finger transistor put back as one device.

Magic writes one transistor for every gate finger. The kit's model draws its length and width mismatch once for
each device (sg13g2_moslv_mod_mismatch.lib: dl and dw are not scaled by area), so a device drawn as one
generator call with ng fingers is simulated as one device with ng fingers, as its schematic is; its threshold
mismatch is area-scaled and comes out the same either way. Fingers merge when they share model, gate, bulk,
length, finger width and the pair of source and drain nets (in either order). Their widths and diffusion areas
and perimeters add up, and each finger's source or drain goes to the side its net takes in the merged device.
Parasitic capacitors between the same two nets add up; nothing is dropped. Every other line passes unchanged.

    python3 -m bedsha.merge_fingers build/extracted/bedsha_opamp.spice build/merged/bedsha_opamp.spice
"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")


class NetlistError(RuntimeError):
    """A line of the extracted netlist can't be read."""


def value(text, line):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r} in: {line}")
    return float(match.group(1)) * SCALE[match.group(2)]


def spice(number):
    return f"{number:.6g}"


def read_params(words, line):
    params = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"not a parameter: {word!r} in: {line}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    return params


def merge(lines):
    """Return the merged netlist lines of one flat extracted subcircuit."""
    out, groups, caps = [], {}, {}
    seen_subckt = seen_ends = False
    for raw in lines:
        line = raw.rstrip("\n")
        words = line.split()
        if not words or line.startswith("*"):
            out.append(line)
            continue
        if words[0].startswith("+"):
            raise NetlistError(f"continuation lines are not read: {line}")
        head = words[0].lower()
        if head == ".subckt":
            seen_subckt = True
            out.append(line)
        elif head == ".ends":
            seen_ends = True
            out.extend(emit(groups, caps))
            out.append(line)
        elif head.startswith("x") and len(words) >= 6 and words[5] in MOS_MODELS:
            name, d, g, s, b, model = words[:6]
            params = read_params(words[6:], line)
            for key in ("w", "l", "ad", "as", "pd", "ps"):
                if key not in params:
                    raise NetlistError(f"transistor without {key}: {line}")
            fingers = int(value(params.get("ng", "1"), line))
            if fingers < 1:
                raise NetlistError(f"finger count under 1: {line}")
            finger_w = value(params["w"], line) / fingers
            key = (model, g, b, tuple(sorted((d, s))), params["l"], spice(finger_w))
            group = groups.setdefault(key, {"name": name, "drain": d, "source": s, "ng": 0, "w": 0.0,
                                            "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "params": params})
            forward = d == group["drain"]
            group["ng"] += fingers
            group["w"] += value(params["w"], line)
            group["ad"] += value(params["ad" if forward else "as"], line)
            group["as"] += value(params["as" if forward else "ad"], line)
            group["pd"] += value(params["pd" if forward else "ps"], line)
            group["ps"] += value(params["ps" if forward else "pd"], line)
        elif head.startswith("c") and len(words) == 4:
            pair = tuple(sorted(words[1:3]))
            caps.setdefault(pair, [words[0], 0.0])[1] += value(words[3], line)
        else:
            out.append(line)
    if not seen_subckt or not seen_ends:
        raise NetlistError("no complete .subckt ... .ends in the extracted netlist")
    if not groups:
        raise NetlistError("no transistor in the extracted netlist")
    return out


def emit(groups, caps):
    lines = []
    for (model, g, b, _, length, _), group in groups.items():
        rest = {k: v for k, v in group["params"].items() if k not in ("w", "l", "ng", "ad", "as", "pd", "ps")}
        extra = "".join(f" {k}={v}" for k, v in rest.items())
        lines.append(f"{group['name']} {group['drain']} {g} {group['source']} {b} {model}"
                     f" w={spice(group['w'])} l={length} ng={group['ng']}"
                     f" ad={spice(group['ad'])} as={spice(group['as'])}"
                     f" pd={spice(group['pd'])} ps={spice(group['ps'])}{extra}")
    for (a, b), (name, farads) in caps.items():
        lines.append(f"{name} {a} {b} {spice(farads)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args(argv)
    try:
        extracted = args.extracted.read_text().splitlines()
        lines = merge(extracted)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text("* generated by python3 -m bedsha.merge_fingers from " + str(args.extracted) + "\n"
                           + "\n".join(lines) + "\n")
    before = sum(1 for l in extracted if l[:1] in "Xx")
    after = sum(1 for l in lines if l[:1] in "Xx")
    print(f"merge_fingers: {args.extracted}: {before} instances to {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
