#!/usr/bin/env python3
"""Write a Yosys gate netlist of sky130_fd_sc_hd cells as a SPICE subcircuit."""

import argparse
import re
import sys
from pathlib import Path

POWER_PINS = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSS", "VNB": "VSS"}
OPEN_PINS = {"HI", "LO", "Q_N"}  # outputs that may be left unconnected

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
MODULE_RE = re.compile(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", re.S)
DECLARATION_RE = re.compile(r"^\s*(input|output|inout|wire)\s+(\[[^\]]*\]\s*)?([^;]+);", re.M)
ASSIGN_RE = re.compile(rf"^\s*assign\s+({IDENTIFIER})\s*=\s*({IDENTIFIER}|\S+)\s*;", re.M)
INSTANCE_RE = re.compile(rf"^\s*(\w+)\s+({IDENTIFIER})\s*\((.*?)\)\s*;", re.M | re.S)
CONNECTION_RE = re.compile(rf"\.(\w+)\s*\(\s*({IDENTIFIER})?\s*\)")


class NetlistError(Exception):
    pass


def read_cell_pins(spice_path):
    """Pin order of every .subckt in the kit's SPICE library."""
    pins = {}
    lines = Path(spice_path).read_text().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            fields = line.split()[1:]
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                fields += lines[index][1:].split()
            pins[fields[0]] = [field for field in fields[1:] if "=" not in field]
        index += 1
    if not pins:
        raise NetlistError(f"no .subckt found in {spice_path}")
    return pins


def spice_name(identifier):
    name = identifier.strip().lstrip("\\")
    name = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
    if not name:
        raise NetlistError(f"net {identifier!r} has no usable name")
    return "n" + name if name[0].isdigit() else name


class Aliases:
    """Nets joined by assign statements, each represented by one name."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, keep, drop):
        self.parent[self.find(drop)] = self.find(keep)


def convert(verilog_text, cell_pins, top, expected_ports):
    modules = {match.group(1): match for match in MODULE_RE.finditer(verilog_text)}
    if top not in modules:
        raise NetlistError(f"module {top} not found")
    if len(modules) != 1:
        raise NetlistError(f"expected one flat module, found {sorted(modules)}")
    header, body = modules[top].group(2), modules[top].group(3)

    ports = [port.strip() for port in header.split(",") if port.strip()]
    if ports != expected_ports:
        raise NetlistError(f"ports {ports} differ from {expected_ports}")
    for declaration in DECLARATION_RE.finditer(body):
        if declaration.group(2) and declaration.group(1) != "wire":
            raise NetlistError(f"bus port left after splitnets: {declaration.group(0).strip()}")

    aliases = Aliases()
    for port in ports:
        aliases.find(port)
    for assign in ASSIGN_RE.finditer(body):
        left, right = assign.group(1).strip(), assign.group(2).strip()
        if re.match(r"\d+'", right):
            raise NetlistError(f"constant {right} on {left}, map constants to tie cells")
        # A port keeps its own name
        if aliases.find(left) in ports:
            aliases.join(left, right)
        else:
            aliases.join(right, left)

    leftover = ASSIGN_RE.sub("", DECLARATION_RE.sub("", body))
    instances = list(INSTANCE_RE.finditer(leftover))
    if re.sub(r"\s+", "", INSTANCE_RE.sub("", leftover)):
        raise NetlistError("unparsed text in the netlist:\n" + INSTANCE_RE.sub("", leftover).strip())

    lines = []
    used_names = set()
    for instance in instances:
        cell, name, connection_text = instance.group(1), instance.group(2), instance.group(3)
        if cell not in cell_pins:
            raise NetlistError(f"cell {cell} of {name} is not in the kit's SPICE library")
        connections = {}
        for connection in CONNECTION_RE.finditer(connection_text):
            if connection.group(2) is None:
                continue
            net = connection.group(2).strip()
            if re.match(r"\d+'", net):
                raise NetlistError(f"constant on {name}.{connection.group(1)}")
            connections[connection.group(1)] = net
        if re.sub(r"\s+", "", CONNECTION_RE.sub("", connection_text).replace(",", "")):
            raise NetlistError(f"unparsed connections on {name}")

        instance_name = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")
        if instance_name in used_names:
            raise NetlistError(f"instance name {instance_name} is not unique")
        used_names.add(instance_name)

        nodes = []
        for pin in cell_pins[cell]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pin in connections:
                nodes.append(aliases.find(connections.pop(pin)))
            elif pin in OPEN_PINS:
                nodes.append(None)
            else:
                raise NetlistError(f"pin {pin} of {name} ({cell}) is not connected")
        if connections:
            raise NetlistError(f"pins {sorted(connections)} of {name} are not pins of {cell}")
        lines.append((instance_name, nodes, cell))

    # NET NAMES
    spice_nets = {node: node for node in ports}
    taken = set(ports) | set(POWER_PINS.values())
    for instance_name, nodes, _ in lines:
        for position, node in enumerate(nodes):
            if node is None:
                nodes[position] = f"{instance_name}_open{position}"
            elif node not in spice_nets and node not in POWER_PINS.values():
                name = spice_name(node)
                if name in taken:
                    raise NetlistError(f"net {node} maps to {name}, which is already used")
                taken.add(name)
                spice_nets[node] = name
    connected = {node for _, nodes, _ in lines for node in nodes}
    for port in ports:
        if port not in connected:
            raise NetlistError(f"port {port} is not connected to any cell")

    output = [f".subckt {top} {' '.join(ports)} VDDD VSS"]
    for instance_name, nodes, cell in lines:
        output.append(f"{instance_name} {' '.join(spice_nets.get(node, node) for node in nodes)} {cell}")
    output.append(f".ends {top}")
    return "\n".join(output) + "\n", [cell for _, _, cell in lines]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="expected port order, space separated")
    arguments = parser.parse_args()

    try:
        cell_pins = read_cell_pins(arguments.kit_spice)
        text, cells = convert(Path(arguments.verilog).read_text(), cell_pins,
                              arguments.top, arguments.ports.split())
    except (NetlistError, OSError) as error:
        sys.exit(f"verilog_to_spice: {error}")

    banner = (f"* {arguments.top} as sky130_fd_sc_hd cells, written by rtl/verilog_to_spice.py "
              f"from the Yosys netlist. Do not edit.\n")
    Path(arguments.output).write_text(banner + text)
    print(f"verilog_to_spice: {len(cells)} cells written to {arguments.output}")


if __name__ == "__main__":
    main()
