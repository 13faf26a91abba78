"""Merge the parallel fingers of Magic's flat extraction back into one device each, as the schematic writes them."""

import argparse
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")
METAL_RESISTOR = re.compile(r"^sky130_fd_pr__res_generic_m\d$")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class MergeError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MergeError("continuation line before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def schematic_ports(path, cell):
    for line in joined_lines(open(path).read()):
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise MergeError(f"{path}: no .subckt {cell}")


def parse_mos(fields, number):
    if len(fields) != 12:
        raise MergeError(f"line {number}: a MOS device needs 4 nodes and ad pd as ps w l, got {' '.join(fields)}")
    name, drain, gate, source, body, model = fields[:6]
    values = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        values[key.lower()] = spice_number(value)
    if set(values) != {"ad", "pd", "as", "ps", "w", "l"}:
        raise MergeError(f"line {number}: {name} has parameters {' '.join(sorted(values))}")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "body": body, "model": model, **values}


def metal_bodies(ext_text):
    """Body node of each metal resistor in the top cell's .ext file, as (model, length in ext units, node)."""
    bodies = []
    for number, line in enumerate(ext_text.splitlines(), start=1):
        fields = line.split()
        if len(fields) < 3 or fields[:2] != ["device", "devres"] or not METAL_RESISTOR.match(fields[2]):
            continue
        names = re.findall(r'"([^"]*)"', line)
        if len(fields) < 9 or len(names) != 3:
            raise MergeError(f"ext line {number}: a metal resistor needs its length, width, body and two terminals")
        bodies.append((fields[2], spice_number(fields[7]), names[0]))
    return bodies


def split_metal_resistors(resistors, bodies):
    """Split each metal resistor in two at its body node, so the body has the DC path it has in silicon.

    Magic extracts a metal resistor's body as a node of its own, joined to the rest by
    capacitance only. Fed to ngspice as it stands, that node leaves the matrix singular.
    """
    lines = []
    for model in sorted({resistor[1] for resistor in resistors} | {body[0] for body in bodies}):
        found = sorted((r for r in resistors if r[1] == model), key=lambda r: r[2]["l"])
        named = sorted((b for b in bodies if b[0] == model), key=lambda b: b[1])
        if len(found) != len(named):
            raise MergeError(f"{len(found)} {model} in the netlist but {len(named)} in the .ext")
        ratios = {round(body[1] / resistor[2]["l"], 6) for resistor, body in zip(found, named)}
        if len(ratios) > 1:
            raise MergeError(f"the lengths of the {model} resistors do not pair with the .ext")
        for (name, _, values, first, second), (_, _, body) in zip(found, named):
            half = f"w={values['w']:.6g} l={values['l'] / 2:.6g}"
            lines.append(f"{name}a {first} {body} {model} {half}")
            lines.append(f"{name}b {body} {second} {model} {half}")
    return lines


def parse_metal_resistor(fields, number):
    values = {}
    for field in fields[4:]:
        key, _, value = field.partition("=")
        values[key.lower()] = spice_number(value)
    if len(fields) != 6 or set(values) != {"w", "l"}:
        raise MergeError(f"line {number}: a metal resistor needs 2 nodes, its model and w l, got {' '.join(fields)}")
    return fields[0], fields[3], values, fields[1], fields[2]


def dc_links(line, number):
    """An element's nodes, and the pairs of them that it joins at DC (MOS channel and junctions, resistors)."""
    fields = line.split("$")[0].split()
    if fields[0][0] in "CcRr":
        nodes = fields[1:3]
        return nodes, [tuple(nodes)] if fields[0][0] in "Rr" else []
    nodes = [field for field in fields[1:] if "=" not in field]
    model = nodes.pop()
    if model in MOS_MODELS:
        drain, _, source, body = nodes
        return nodes, [(drain, source), (drain, body), (source, body)]
    if "__res_" in model:
        return nodes, [(nodes[0], nodes[1])]
    if "__cap_" in model:
        return nodes, []
    raise MergeError(f"line {number}: no DC rule for model {model}")


def floating_nodes(lines, ports):
    """Nodes with no DC path to a port."""
    links = {}
    for number, line in enumerate(lines, start=1):
        if not line.split() or line.lstrip().startswith(("*", ".")):
            continue
        nodes, pairs = dc_links(line, number)
        for node in nodes:
            links.setdefault(node, set())
        for first, second in pairs:
            links[first].add(second)
            links[second].add(first)
    reached = {port for port in ports if port in links}
    frontier = list(reached)
    while frontier:
        for neighbour in links[frontier.pop()] - reached:
            reached.add(neighbour)
            frontier.append(neighbour)
    return sorted(set(links) - reached)


def merge(text, ports, bodies=()):
    """Return the merged netlist text and the number of devices before and after."""
    lines = joined_lines(text)
    header = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(header) != 1 or not any(line.lower().startswith(".ends") for line in lines):
        raise MergeError("expected exactly one .subckt with its .ends")
    extracted_ports = lines[header[0]].split()[2:]
    if sorted(extracted_ports) != sorted(ports):
        raise MergeError(f"extracted ports {' '.join(extracted_ports)} differ from the schematic's {' '.join(ports)}")
    cell = lines[header[0]].split()[1]

    groups = OrderedDict()
    others = []
    resistors = []
    fingers = 0
    for number, line in enumerate(lines[header[0] + 1:], start=header[0] + 2):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower() == ".ends":
            continue
        if fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in MOS_MODELS:
            device = parse_mos(fields, number)
            fingers += 1
            key = (device["model"], device["gate"], device["body"],
                   frozenset((device["drain"], device["source"])), device["w"], device["l"])
            groups.setdefault(key, []).append(device)
        elif fields[0][0] in "Rr" and len(fields) > 3 and METAL_RESISTOR.match(fields[3]):
            resistors.append(parse_metal_resistor(fields, number))
        elif fields[0][0] in "XxCcRr":
            others.append(line)
        else:
            raise MergeError(f"line {number}: unexpected statement {line.strip()!r}")

    out = [f"* {cell}, Magic's flat extraction with parallel fingers merged by layout/merge_fingers.py",
           f".subckt {cell} {' '.join(ports)}"]
    for index, devices in enumerate(groups.values()):
        first = devices[0]
        drain, source = first["drain"], first["source"]
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for device in devices:
            for node, a, p in ((device["drain"], "ad", "pd"), (device["source"], "as", "ps")):
                area[node] += device[a]
                perimeter[node] += device[p]
        count = len(devices)
        if drain == source:
            ad = as_ = area[drain] / 2
            pd = ps = perimeter[drain] / 2
        else:
            ad, as_, pd, ps = area[drain], area[source], perimeter[drain], perimeter[source]
        out.append(f"XM{index} {drain} {first['gate']} {source} {first['body']} {first['model']} "
                   f"w={first['w'] * count:.6g} l={first['l']:.6g} nf={count} "
                   f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}")
    out.extend(split_metal_resistors(resistors, bodies))
    out.extend(others)
    floating = floating_nodes(out[2:], ports)
    if floating:
        raise MergeError(f"no DC path to a port from {' '.join(floating)}")
    out.append(".ends")
    return "\n".join(out) + "\n", fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("flat", help="Magic's flat extraction (ext2spice hierarchy off, merge none)")
    parser.add_argument("schematic", help="the cell's schematic, for the port order")
    parser.add_argument("output")
    parser.add_argument("--ext", help="the top cell's .ext file, which names each metal resistor's body node")
    arguments = parser.parse_args(argv)
    try:
        text = open(arguments.flat).read()
        cell = next((line.split()[1] for line in joined_lines(text) if line.lower().startswith(".subckt")), None)
        if cell is None:
            raise MergeError(f"{arguments.flat}: no .subckt")
        bodies = metal_bodies(open(arguments.ext).read()) if arguments.ext else []
        merged, fingers, devices = merge(text, schematic_ports(arguments.schematic, cell), bodies)
    except (MergeError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(merged)
    print(f"merge_fingers: {fingers} MOS fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
