"""Devices of the hold configuration by schematic name and group, for the loop and noise benches."""

import re
from pathlib import Path

import numpy as np

from .spectrum import MeasurementError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rppd", "rsil", "rhigh")
CAPACITOR_MODELS = ("cap_cmim", "cap_rfcmim")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# op-amp devices by schematic name (without the leading x), in the groups that the noise bench prints; a new
# device needs its line here, since an unplaced device fails the benches
OPAMP_GROUPS = (
    ("input_pair", r"m1|m2|md\d+"),
    ("folding", r"m5a?|m6a?|mc1|mc2"),
    ("cascodes", r"m3|m4|m7|m8"),
    ("sinks", r"m9|m10"),
    ("second_stage", r"m1[1-4]|mcs\d+|c[12]s?"),
    ("cmfb1", r"m1[5-9]|m2[0-2]c?|mr\w*"),
    ("cmfb2", r"m2[3-8]|mt\w*|mc0|r[1-7]|c[346]"),
    ("bias", r"mb\w*|m0c?|ms1"),
)

# devices that run in triode or stay off at the DC point by design, left out of the smallest saturation margin:
# the CMFB1 sense pair and its replica, the triode feet of the cascode bias stacks, the reset and mode
# switches, the clamps and the start-up leaker
NOT_SATURATED = r"m15|m16|m19|mb7|mb10|mb16|mr\w*|mcs\d+|md\d+|mc1|mc2|ms1"

# every instance of the noise bench's hold configuration, by its top-level name; the op-amp splits further
BENCH_GROUPS = (
    ("opamp", r"xopamp"),
    ("dac", r"xtrim"),
    ("s3", r"xs3[pn]"),
    ("bias_leaf", r"xbias"),
    ("open_switches", r"xs1[pn]|xs[13][pn]40|xbottom|xbottom40|xmode_[xy]|xreset_[np]"),
    ("sample_configuration", r"\w+_s"),
    ("hold_capacitors", r"xch[pn]|xch[pn]40"),
    ("bench", r"xbuf_\w+|r\w+|xrppd_check|xload_[pn]|xwire_\w+"),
)


def number(text):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise MeasurementError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_subckt(text, name):
    """[(instance, nets, model, parameters)] of one subcircuit, from a netlist that may comment its .subckt line.

    Subcircuit calls and resistor lines are read; an R line's model is "resistor".
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, found = False, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower().lstrip("*")
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif inside and head == ".ends":
            return found
        elif inside and words[0][0] in "xX":
            nets = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nets) < 2:
                raise MeasurementError(f"instance without nets: {line}")
            found.append((words[0].lower(), nets[:-1], nets[-1], parameters))
        elif inside and words[0][0] in "rR":
            if len(words) < 4:
                raise MeasurementError(f"resistor without value: {line}")
            found.append((words[0].lower(), words[1:3], "resistor", {}))
    raise MeasurementError(f"no complete subcircuit {name} in the netlist")


def _mos_key(nets, model, parameters):
    if len(nets) != 4 or "l" not in parameters or "w" not in parameters:
        raise MeasurementError(f"a {model} without four nets, l and w")
    drain, gate, source, bulk = nets
    return (model, gate, bulk, tuple(sorted((drain, source))), round(number(parameters["l"]), 12),
            round(number(parameters["w"]), 12))


def _capacitor_key(nets, model, parameters):
    if len(nets) != 2 or "l" not in parameters or "w" not in parameters:
        raise MeasurementError(f"a {model} without two nets, l and w")
    return (model, tuple(sorted(nets)), round(number(parameters["l"]), 12), round(number(parameters["w"]), 12))


def _ends(devices):
    """{resistor: (net, net)}: the two ends of the series run that holds each resistor of the kit's models.

    A run passes through a net that joins exactly two such resistors (by their first two terminals) and nothing else.
    """
    resistors = {name: nets[:2] for name, nets, model, _ in devices if model in RESISTOR_MODELS}
    touches = {}
    for name, nets, model, _ in devices:
        for net in (nets[:2] if name in resistors else nets):
            touches.setdefault(net, []).append(name)
    ends = {}
    for name, pair in resistors.items():
        found = []
        for start in pair:
            current, net, steps = name, start, 0
            while len(touches[net]) == 2 and all(other in resistors for other in touches[net]) and steps <= len(resistors):
                current = next(other for other in touches[net] if other != current)
                net = next(other for other in resistors[current] if other != net)
                steps += 1
            found.append(net)
        ends[name] = tuple(sorted(found))
    return ends


def schematic_names(extracted, schematic):
    """{extracted instance: schematic name} for the MOS and resistors of an extracted leaf.

    A capacitor is found by its nets, length and width. A MOS is found by model, gate, bulk, source and drain nets (either way round), length and width, since the
    layout may draw another finger count. A
    resistor piece is named after the schematic resistors of the series run between the same two nets, joined
    by '/'. A dummy with drain, gate and source on one net (its bulk anywhere) and a plain resistor that ties an otherwise unconnected
    net are named dummy. Anything else fails.
    """
    wanted = {}
    for name, nets, model, parameters in schematic:
        if model in MOS_MODELS:
            wanted.setdefault(_mos_key(nets, model, parameters), []).append(name[1:])
        elif model in CAPACITOR_MODELS:
            wanted.setdefault(_capacitor_key(nets, model, parameters), []).append(name[1:])
    runs = {}
    for name, ends in _ends(schematic).items():
        runs.setdefault(ends, []).append(name[1:])
    pieces = _ends(extracted)
    touches = {}
    for _, nets, _, _ in extracted:
        for net in nets:
            touches[net] = touches.get(net, 0) + 1
    named = {}
    for name, nets, model, parameters in extracted:
        if model in MOS_MODELS:
            if len(set(nets[:3])) == 1:
                named[name] = "dummy"
                continue
            match = wanted.get(_mos_key(nets, model, parameters), [])
            if len(match) != 1:
                raise MeasurementError(f"extracted device {name} ({' '.join(nets)} {model}) matches "
                                       f"{len(match)} schematic devices")
            named[name] = match[0]
        elif model in CAPACITOR_MODELS:
            match = wanted.get(_capacitor_key(nets, model, parameters), [])
            if len(match) != 1:
                raise MeasurementError(f"extracted capacitor {name} ({' '.join(nets)}) matches "
                                       f"{len(match)} schematic capacitors")
            named[name] = match[0]
        elif model in RESISTOR_MODELS:
            if pieces[name] not in runs:
                raise MeasurementError(f"extracted resistor {name} lies on a run from {pieces[name][0]} to "
                                       f"{pieces[name][1]}, which no schematic resistor has")
            named[name] = "/".join(sorted(runs[pieces[name]]))
        elif model == "resistor" and "0" in nets and min(touches[net] for net in nets) == 1:
            named[name] = "dummy"
    return named


def opamp_group(name):
    """Group of an op-amp device by its schematic name; a resistor run takes its resistors' group."""
    if name == "dummy":
        return "dummy"
    groups = {group for part in name.split("/") for group, pattern in OPAMP_GROUPS if re.fullmatch(pattern, part)}
    if len(groups) != 1:
        raise MeasurementError(f"op-amp device {name} is in {len(groups) or 'no'} groups, not one")
    return groups.pop()


def saturated(name):
    return name != "dummy" and not re.fullmatch(NOT_SATURATED, name)


def bench_group(instance):
    for group, pattern in BENCH_GROUPS:
        if re.fullmatch(pattern, instance):
            return group
    raise MeasurementError(f"instance {instance} is in no group")


class Opamp:
    """The op-amp of a run's cell file, its devices named as in the schematic whether it ran extracted or not."""

    def __init__(self, cells, schematic, cell="bedsha_opamp"):
        try:
            text = Path(cells).read_text()
        except OSError as error:
            raise MeasurementError(f"no cell file: {error}") from error
        devices = read_subckt(text, cell)
        if re.search(rf"(?m)^\* {cell}, extracted by", text):
            try:
                drawn = read_subckt(Path(schematic).read_text(), cell)
            except OSError as error:
                raise MeasurementError(f"no schematic netlist: {error}") from error
            self.names = schematic_names(devices, drawn)
        else:
            self.names = {name: name[1:] for name, _, model, _ in devices
                          if model in MOS_MODELS + RESISTOR_MODELS + CAPACITOR_MODELS}
        self.mos = {name for name, _, model, _ in devices if model in MOS_MODELS}

    def name(self, instance):
        if instance not in self.names:
            raise MeasurementError(f"op-amp instance {instance} is not in the cell file")
        return self.names[instance]


def read_show(path):
    """{device: {parameter: value}} from ngspice's 'show' table; a value that the device lacks (?????????) is None.

    ngspice cuts each device name to its column, so a name may end early.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    table, names = {}, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].endswith(":"):
            names = []
            continue
        if words[0] == "device":
            names = words[1:]
            for name in names:
                table.setdefault(name, {})
        elif words[0] == "model":
            continue
        elif names:
            if len(words) != len(names) + 1:
                raise MeasurementError(f"{path}:{number} has {len(words) - 1} values for {len(names)} devices")
            for name, word in zip(names, words[1:]):
                if set(word) == {"?"}:
                    table[name][words[0]] = None
                    continue
                try:
                    table[name][words[0]] = float(word)
                except ValueError:
                    raise MeasurementError(f"{path}:{number}: {word!r} is not a number") from None
        else:
            raise MeasurementError(f"{path}:{number}: values before any device line")
    if not table:
        raise MeasurementError(f"{path} lists no device")
    return table


def instance_values(table, instance, known):
    """The show table's values for the device inside one instance path (for example xopamp), by the instance's own name.

    A name that ngspice cut inside the instance's name is matched to the one known name that it begins, or fails.
    """
    found = {}
    for device, values in table.items():
        parts = device.split(".")
        if len(parts) < 3 or parts[1] != instance:
            continue
        inner = parts[2]
        if len(parts) == 3:
            candidates = [name for name in known if name.startswith(inner)]
            if len(candidates) != 1:
                raise MeasurementError(f"show cut the name {device}, which fits {len(candidates)} devices")
            inner = candidates[0]
        if inner in found:
            raise MeasurementError(f"the show table holds {instance}.{inner} twice")
        found[inner] = values
    return found


def read_raw(path):
    """{vector: values} of a real plot that ngspice wrote as an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    lines = path.read_text().splitlines()
    header = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, text = line.partition(":")
        header[key.strip()] = text.strip()
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        names = [lines[lines.index("Variables:") + 1 + index].split()[1] for index in range(count)]
        start = lines.index("Values:") + 1
    except (KeyError, ValueError, IndexError):
        raise MeasurementError(f"{path} is not an ASCII raw file") from None
    if header.get("Flags") != "real":
        raise MeasurementError(f"{path} holds a {header.get('Flags')} plot, not a real one")
    words = [line.split() for line in lines[start:] if line.strip()]
    values = []
    for row in words:
        try:
            values.append(float(row[-1]))
        except ValueError:
            raise MeasurementError(f"{path}: {row[-1]!r} is not a number") from None
    if len(values) != count * points:
        raise MeasurementError(f"{path} holds {len(values)} values, not {count} vectors of {points} points")
    table = np.array(values).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def integrate(frequencies, power):
    """Integral of a power density over frequency, a power law between points (as ngspice integrates noise)."""
    frequencies, power = np.asarray(frequencies, float), np.asarray(power, float)
    if len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise MeasurementError("the noise sweep needs rising positive frequencies")
    if np.any(power < 0) or not np.all(np.isfinite(power)):
        raise MeasurementError("a noise density is negative or not finite")
    total = 0.0
    for f1, f2, p1, p2 in zip(frequencies[:-1], frequencies[1:], power[:-1], power[1:]):
        if p1 <= 0 or p2 <= 0:
            total += (p1 + p2) / 2 * (f2 - f1)
            continue
        exponent = np.log(p2 / p1) / np.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * np.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def device_densities(spectrum):
    """{device: output noise density} from a noise spectrum's vectors: each device's own total, not its sources."""
    names = {name[len("onoise_"):] for name in spectrum if name.startswith("onoise_")} - {"spectrum", "total"}
    return {name: spectrum["onoise_" + name] for name in names
            if not any(name.startswith(other + "_") for other in names if other != name)}


def noise_groups(spectrum, opamp):
    """{group: noise power} over the swept band; the op-amp's devices by their own groups, the rest by instance."""
    frequencies = spectrum.get("frequency")
    if frequencies is None:
        raise MeasurementError("the noise spectrum has no frequency")
    densities = device_densities(spectrum)
    if not densities:
        raise MeasurementError("the noise spectrum holds no device")
    powers = {}
    for device, density in sorted(densities.items()):
        if np.any(density < 0) or not np.all(np.isfinite(density)):
            raise MeasurementError(f"the noise density of {device} is negative or not finite")
        parts = device.split(".")
        top = parts[1] if len(parts) > 1 else parts[0]
        group = bench_group(top)
        if group == "opamp":
            if len(parts) < 3:
                raise MeasurementError(f"noise device {device} lies in the op-amp with no instance")
            group = opamp_group(opamp.name(parts[2]))
        powers[group] = powers.get(group, 0.0) + integrate(frequencies, np.asarray(density) ** 2)
    return powers
