#!/usr/bin/env python3
"""Write the lna_wake gate netlist as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import json
import os
import re
import sys

TOP = "lna_wake"
PORTS = ["clk", "rst_n", "en", "bias_en", "pre", "rdy"]
SUPPLY_NETS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


def read_kit_pins(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read the kit SPICE {path}: {error.strerror}")

    # Join continuation lines
    lines = re.sub(r"\n\+", " ", text).splitlines()

    pins = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt":
            continue
        pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt found in the kit SPICE {path}")
    return pins


def read_module(path, top):
    try:
        with open(path, encoding="utf-8") as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path} is not valid JSON ({error}), truncated or garbled")

    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} has no Yosys 'modules' table")
    module = design["modules"].get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"{path} has no module {top}")
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} in {path} has no '{key}' table")
    return module


def single_bit(bits, where):
    if not isinstance(bits, list) or len(bits) != 1:
        raise NetlistError(f"{where} must be exactly one bit, found {bits!r}")
    bit = bits[0]
    if isinstance(bit, str):
        raise NetlistError(f"{where} is tied to the literal '{bit}'; map constants to conb_1 before this step")
    if not isinstance(bit, int) or isinstance(bit, bool):
        raise NetlistError(f"{where} has a malformed bit {bit!r}")
    return bit


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "net"


def name_nets(module):
    names = {}
    taken = set()

    ports = module["ports"]
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"ports are {sorted(ports)}, expected {sorted(PORTS)}")
    for port in PORTS:
        bit = single_bit(ports[port].get("bits"), f"port {port}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port} share one net; buffer one of them")
        names[bit] = port
        taken.add(port)
    taken.update(["vdd", "vss"])

    # Public Yosys names where there is one, numbered nets elsewhere
    for netname, net in sorted(module["netnames"].items()):
        if net.get("hide_name", 1):
            continue
        bits = net.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            base = spice_name(netname if len(bits) == 1 else f"{netname}_{index}")
            candidate = base
            suffix = 1
            while candidate in taken:
                candidate = f"{base}_{suffix}"
                suffix += 1
            names[bit] = candidate
            taken.add(candidate)
    return names


def build_instances(module, kit_pins, names):
    instances = []
    drivers = {}
    loads = []
    input_ports = {module["ports"][port]["bits"][0] for port in PORTS
                   if module["ports"][port].get("direction") == "input"}

    for count, (cell_name, cell) in enumerate(module["cells"].items(), start=1):
        cell_type = cell.get("type")
        where = f"cell {cell_name} ({cell_type})"
        if cell_type not in kit_pins:
            raise NetlistError(f"{where}: no such subcircuit in the kit SPICE")
        connections = cell.get("connections")
        directions = cell.get("port_directions")
        if not isinstance(connections, dict) or not isinstance(directions, dict):
            raise NetlistError(f"{where}: missing connections or port directions")

        kit_order = kit_pins[cell_type]
        extra = sorted(set(connections) - set(kit_order))
        if extra:
            raise NetlistError(f"{where}: pins {extra} are not in the kit subcircuit")

        nodes = []
        for pin in kit_order:
            if pin in SUPPLY_NETS:
                if pin in connections:
                    raise NetlistError(f"{where}: supply pin {pin} is connected in the netlist")
                nodes.append(SUPPLY_NETS[pin])
                continue
            if pin not in connections:
                raise NetlistError(f"{where}: pin {pin} is unconnected")
            bit = single_bit(connections[pin], f"{where} pin {pin}")
            if bit not in names:
                names[bit] = f"n{bit}"
            nodes.append(names[bit])
            if directions.get(pin) == "output":
                if bit in drivers:
                    raise NetlistError(f"{where}: pin {pin} and {drivers[bit]} both drive net {names[bit]}")
                drivers[bit] = f"{cell_name} pin {pin}"
            else:
                loads.append((bit, f"{where} pin {pin}"))

        instances.append(f"X{count} {' '.join(nodes)} {cell_type}")

    # Nets that nothing drives
    for bit, where in loads:
        if bit not in drivers and bit not in input_ports:
            raise NetlistError(f"{where}: net {names[bit]} has no driver")
    for port in PORTS:
        port_info = module["ports"][port]
        bit = port_info["bits"][0]
        if port_info.get("direction") == "output" and bit not in drivers:
            raise NetlistError(f"output port {port} has no driver")

    return instances


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit-spice", help="kit cell SPICE, by default from $PDK_ROOT")
    arguments = parser.parse_args()

    kit_spice = arguments.kit_spice
    if kit_spice is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise NetlistError("PDK_ROOT is not set and --kit-spice was not given")
        kit_spice = os.path.join(pdk_root, KIT_SPICE)

    kit_pins = read_kit_pins(kit_spice)
    module = read_module(arguments.netlist, TOP)
    names = name_nets(module)
    instances = build_instances(module, kit_pins, names)
    if not instances:
        raise NetlistError(f"module {TOP} has no cells")

    lines = [
        f"* {TOP} gate netlist, generated by synth/wake_netlist.py from rtl/lna_wake.sv "
        f"through Yosys ({os.path.basename(arguments.netlist)})",
        f".subckt {TOP} {' '.join(PORTS)} vdd vss",
        *instances,
        f".ends {TOP}",
    ]

    # Write through a temporary file so that a failed run leaves no partial netlist
    temporary = arguments.output + ".tmp"
    with open(temporary, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    os.replace(temporary, arguments.output)
    print(f"wrote {arguments.output}: {len(instances)} cells")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        sys.exit(f"wake_netlist.py: error: {error}")
    except (KeyError, IndexError, TypeError, AttributeError) as error:
        sys.exit(f"wake_netlist.py: error: malformed netlist ({error!r})")
