#!/usr/bin/env python3
"""Reduce a Magic extraction without changing what it simulates.

Magic writes every finger of a MOS device as its own transistor. Fingers that share
model, gate, bulk, length and the same pair of source and drain nets are one device:
they are written once with their widths, junction areas and perimeters summed and
ng set to their count. A net that only capacitors reach (Magic ties it to ground
through 1e15 ohm) is removed by the star-mesh transform, which is exact for
capacitors. A net that any other element reaches, a transistor included, keeps its
capacitors. Capacitors between the same two nets are then summed into one, and
those under 1 aF, which the transform leaves between the neighbours of a floating
net, are dropped. Resistors and every other net are kept as extracted.

Each merged device takes the instance path and the drain and source of the schematic
device on the same nets (xtia.xmip, say), so that a bench probes it by the schematic's name.

Every merged device carries pre_layout=1, the kit's allowance for the coupling of the gate
to its contacts and first metal. Magic writes pre_layout=0 but extracts no contact
coupling, so its value would drop about a third of a device's gate capacitance.
"""

import re
import sys
from collections import namedtuple
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SMALLEST = 1e-18
LAYOUT_ALLOWANCE = {"pre_layout": "1"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


Reduced = namedtuple("Reduced", "text fingers devices extracted kept floating")


class ReduceError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ReduceError(f"can't read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ReduceError("a continuation line comes first")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def schematic_devices(path, top):
    """The MOS devices of a hierarchical schematic, flat: (model, gate, bulk, length, {drain, source}) to path, drain and source."""
    subcircuits = {}

    def read(file):
        if not file.is_file():
            raise ReduceError(f"{file} is missing")
        current = None
        for line in logical_lines(file.read_text()):
            words = line.split("$")[0].split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".include":
                read(file.parent / words[1].strip("'\""))
            elif keyword == ".subckt":
                current = subcircuits.setdefault(words[1], {"ports": [w for w in words[2:] if "=" not in w], "lines": []})
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword[0] == "x":
                current["lines"].append(words)

    read(Path(path))
    if top not in subcircuits:
        raise ReduceError(f"{path} has no subcircuit {top}")
    found = {}

    def walk(name, nets, prefix):
        for words in subcircuits[name]["lines"]:
            terminals = [word for word in words[1:] if "=" not in word]
            model, terminals = terminals[-1], terminals[:-1]
            mapped = [nets.get(net, f"{prefix.replace('.', '_')}_{net}" if prefix else net) for net in terminals]
            path_name = f"{prefix}.{words[0]}" if prefix else words[0]
            if model in MOS_MODELS:
                drain, gate, source, bulk = mapped
                length = round(number(dict(word.split("=", 1) for word in words if "=" in word)["l"]), 12)
                found.setdefault((model, gate, bulk, length, frozenset((drain, source))), (path_name, drain, source))
            elif model in subcircuits:
                walk(model, dict(zip(subcircuits[model]["ports"], mapped)), path_name)

    walk(top, {port: port for port in subcircuits[top]["ports"]}, "")
    return found


def reduce(text, names=None):
    lines = logical_lines(text)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise ReduceError("the netlist must hold exactly one subcircuit")
    body = lines[heads[0] + 1:ends[0]]

    devices = {}
    capacitors = {}
    kept = []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "cC":
            if len(words) != 4:
                raise ReduceError(f"can't read the capacitor {line!r}")
            pair = tuple(sorted(words[1:3]))
            name, value = capacitors.get(pair, (words[0], 0.0))
            capacitors[pair] = (name, value + number(words[3]))
        elif len(words) >= 6 and words[5] in MOS_MODELS:
            drain, gate, source, bulk, model = words[1:6]
            parameters = dict(word.split("=", 1) for word in words[6:])
            if "l" not in parameters or "w" not in parameters:
                raise ReduceError(f"{words[0]} has no w or l")
            key = (model, gate, bulk, parameters["l"], frozenset((drain, source)))
            device = devices.setdefault(key, {"name": words[0], "drain": drain, "source": source, "fingers": 0,
                                              "w": 0.0, "area": {}, "perimeter": {}, "rest": {}})
            device["fingers"] += 1
            device["w"] += number(parameters["w"])
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                device["area"][net] = device["area"].get(net, 0.0) + number(parameters.get(area, "0"))
                device["perimeter"][net] = device["perimeter"].get(net, 0.0) + number(parameters.get(perimeter, "0"))
            for name, value in parameters.items():
                if name not in SUMMED + ("l", "ng"):
                    device["rest"][name] = value
        else:
            kept.append(line)
    if not devices:
        raise ReduceError("the netlist holds no MOS device")

    merged = []
    for (model, gate, bulk, length, pair), device in devices.items():
        # the schematic's name and orientation, where it has the device
        name, drain, source = (names or {}).get((model, gate, bulk, round(number(length), 12), pair),
                                                (device["name"], device["drain"], device["source"]))
        fields = [name, drain, gate, source, bulk, model,
                  f"ad={device['area'][drain]:.6g}", f"pd={device['perimeter'][drain]:.6g}",
                  f"as={device['area'][source]:.6g}", f"ps={device['perimeter'][source]:.6g}",
                  f"w={device['w']:.6g}", f"l={length}", f"ng={device['fingers']}"]
        fields += [f"{name}={value}" for name, value in {**device["rest"], **LAYOUT_ALLOWANCE}.items()]
        merged.append(" ".join(fields))

    extracted = sum(value for _, value in capacitors.values())
    reached = {net for line in merged + kept if not float_resistor(line) for net in terminals(line)}
    kept, capacitors, floating = eliminate_floating(kept, capacitors, reached, lines[heads[0]].split()[2:])
    summed = [f"{name} {pair[0]} {pair[1]} {value:.6g}" for pair, (name, value) in capacitors.items()]
    header = lines[:heads[0] + 1]
    return Reduced("\n".join(header + merged + kept + summed + [lines[ends[0]]]) + "\n",
                   sum(d["fingers"] for d in devices.values()), len(merged),
                   extracted, sum(value for _, value in capacitors.values()), sorted(floating))


def float_resistor(line):
    words = line.split()
    return words[0].lower().startswith("rfloat") and len(words) == 4 and words[2] == "0" and number(words[3]) >= 1e15


def terminals(line):
    """The nets of one element line of the extracted netlist."""
    words = line.split()
    letter = words[0][0].lower()
    if letter == "x":
        # a subcircuit call: every bare word after the name but the last, which is the subcircuit
        bare = [word for word in words[1:] if "=" not in word]
        if len(bare) < 2:
            raise ReduceError(f"can't read the call {line!r}")
        return bare[:-1]
    count = {"m": 4, "q": 3, "j": 3, "e": 4, "g": 4}.get(letter, 2 if letter in "rcldvifhb" else 0)
    if not count or len(words) <= count:
        raise ReduceError(f"can't read the element {line!r}")
    return words[1:count + 1]


def eliminate_floating(kept, capacitors, reached, ports):
    """Remove each net that only capacitors reach, keeping the capacitance between the rest."""
    floating = set()
    for pair in capacitors:
        floating.update(net for net in pair if net not in reached and net not in ports and net != "0")
    network = {}
    for (a, b), (name, value) in capacitors.items():
        network.setdefault(a, {})[b] = network.get(a, {}).get(b, 0.0) + value
        network.setdefault(b, {})[a] = network.get(b, {}).get(a, 0.0) + value
    for net in sorted(floating):
        neighbours = network.pop(net, {})
        total = sum(neighbours.values())
        for other in neighbours:
            del network[other][net]
        names = sorted(neighbours)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                added = neighbours[a] * neighbours[b] / total
                network[a][b] = network[a].get(b, 0.0) + added
                network[b][a] = network[b].get(a, 0.0) + added
    result = {}
    for a, others in network.items():
        for b, value in others.items():
            if a < b and value >= SMALLEST:
                result[(a, b)] = (f"C{len(result)}", value)
    rest = [line for line in kept if not (float_resistor(line) and line.split()[1] in floating)]
    return rest, result, floating


def main(argv):
    if len(argv) != 4:
        print("usage: reduce.py EXTRACTED SCHEMATIC OUTPUT", file=sys.stderr)
        return 2
    source = Path(argv[1])
    if not source.is_file():
        print(f"reduce: {source} is missing", file=sys.stderr)
        return 1
    try:
        extracted = source.read_text()
        top = next(line.split()[1] for line in logical_lines(extracted) if line.lower().startswith(".subckt"))
        result = reduce(extracted, schematic_devices(argv[2], top))
    except (ReduceError, StopIteration) as error:
        print(f"reduce: {source}: {error or 'no subcircuit'}", file=sys.stderr)
        return 1
    Path(argv[3]).write_text(f"* {source.name} with parallel parts merged by layout/reduce.py\n" + result.text)
    print(f"reduce: {result.fingers} fingers into {result.devices} devices, "
          f"{result.kept * 1e15:.1f} of {result.extracted * 1e15:.1f} fF kept")
    print(f"reduce: {len(result.floating)} floating nets removed: {' '.join(result.floating) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
