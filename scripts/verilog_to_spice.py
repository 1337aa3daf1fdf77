#!/usr/bin/env python3
"""Gate-level Verilog to SPICE subcircuit."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_DIR = Path("sky130A/libs.ref/sky130_fd_sc_hd")
POWER_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SUPPLIES = ("VDD", "VSS")

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
    | (?P<escaped>\\\S+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<punct>[().,;=])
    """,
    re.VERBOSE,
)


class NetlistError(Exception):
    pass


def strip_comments(text):
    # Blank out comments but keep newlines, so line numbers stay right
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))

    return re.sub(r"/\*.*?\*/|//[^\n]*", blank, text, flags=re.DOTALL)


def tokenize(text, source):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            bad_line = text.splitlines()[line - 1].strip()
            raise NetlistError(f"{source}:{line}: unparsed text: {bad_line}")
        kind = match.lastgroup
        value = match.group(0)
        if kind == "escaped":
            tokens.append(("name", value[1:], line))
        elif kind != "space":
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "", self.tokens[-1][2] if self.tokens else 1)

    def fail(self, message):
        raise NetlistError(f"{self.source}:{self.peek()[2]}: {message}")

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end":
            self.fail("unexpected end of file")
        if (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind
            self.fail(f"expected '{wanted}', found '{token[1]}'")
        self.index += 1
        return token

    def name_list(self, closing):
        names = [self.take("name")[1]]
        while self.peek()[1] == ",":
            self.take(value=",")
            names.append(self.take("name")[1])
        self.take(value=closing)
        return names

    def parse(self):
        modules = []
        while self.peek()[0] != "end":
            modules.append(self.module())
        if len(modules) != 1:
            raise NetlistError(f"{self.source}: expected one module, found {len(modules)}")
        return modules[0]

    def module(self):
        self.take("name", "module")
        module = {
            "name": self.take("name")[1],
            "ports": [],
            "inputs": [],
            "outputs": [],
            "wires": set(),
            "assigns": [],
            "instances": [],
        }
        self.take(value="(")
        module["ports"] = self.name_list(")")
        self.take(value=";")
        while True:
            kind, word, line = self.peek()
            if word == "endmodule":
                self.take()
                return module
            if kind != "name":
                self.fail(f"unexpected '{word}'")
            if word in ("input", "output", "wire"):
                self.take()
                names = self.name_list(";")
                if word == "wire":
                    module["wires"].update(names)
                else:
                    module[word + "s"].extend(names)
            elif word == "assign":
                self.take()
                target = self.take("name")[1]
                self.take(value="=")
                source = self.take("name")[1]
                self.take(value=";")
                module["assigns"].append((target, source, line))
            else:
                module["instances"].append(self.instance())

    def instance(self):
        cell, line = self.take("name")[1:]
        name = self.take("name")[1]
        self.take(value="(")
        pins = {}
        while True:
            self.take(value=".")
            pin = self.take("name")[1]
            self.take(value="(")
            if self.peek()[1] == ")":
                self.fail(f"pin {pin} of {name} is unconnected")
            net = self.take("name")[1]
            self.take(value=")")
            if pin in pins:
                self.fail(f"pin {pin} of {name} is connected twice")
            pins[pin] = net
            if self.peek()[1] != ",":
                break
            self.take(value=",")
        self.take(value=")")
        self.take(value=";")
        return {"cell": cell, "name": name, "pins": pins, "line": line}


def read_kit_ports(path):
    ports = {}
    with open(path) as kit:
        for line in kit:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError(f"{path}: no .subckt found")
    return ports


def read_kit_outputs(path):
    outputs = {}
    text = strip_comments(Path(path).read_text())
    for match in re.finditer(r"^\s*module\s+(\w+)\s*\((.*?)^\s*endmodule", text, re.M | re.S):
        names = re.findall(r"^\s*output\s+(?:wire\s+)?(\w+)\s*;", match.group(2), re.M)
        outputs[match.group(1)] = set(names)
    if not outputs:
        raise NetlistError(f"{path}: no module found")
    return outputs


def node_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def convert(netlist_path, kit_spice, kit_verilog):
    source = str(netlist_path)
    module = Parser(tokenize(strip_comments(Path(netlist_path).read_text()), source), source).parse()
    kit_ports = read_kit_ports(kit_spice)
    kit_outputs = read_kit_outputs(kit_verilog)

    # Check the declarations
    declared = set(module["ports"])
    for direction in ("inputs", "outputs"):
        for port in module[direction]:
            if port not in declared:
                raise NetlistError(f"{source}: {port} is declared {direction[:-1]} but is no port")
    undirected = declared - set(module["inputs"]) - set(module["outputs"])
    if undirected:
        raise NetlistError(f"{source}: ports without direction: {', '.join(sorted(undirected))}")
    known_nets = declared | module["wires"]

    # Merge nets joined by assign
    alias = {}

    def root(net):
        while net in alias:
            net = alias[net]
        return net

    for target, origin, line in module["assigns"]:
        for net in (target, origin):
            if net not in known_nets:
                raise NetlistError(f"{source}:{line}: undeclared net {net}")
        if root(target) != root(origin):
            if root(target) in module["ports"]:
                alias[root(origin)] = root(target)
            else:
                alias[root(target)] = root(origin)

    # Map every net to one node name
    nodes = {}
    used = {supply.lower(): supply for supply in SUPPLIES}
    used["0"] = "0"
    for net in module["ports"] + sorted(known_nets - declared):
        merged = root(net)
        if merged in nodes:
            nodes[net] = nodes[merged]
            continue
        node = node_name(merged)
        if node.lower() in used:
            raise NetlistError(f"{source}: net {merged} clashes with node {used[node.lower()]}")
        used[node.lower()] = node
        nodes[merged] = node
        nodes[net] = node

    # Write the instances in kit port order
    drivers = {nodes[port]: [f"input {port}"] for port in module["inputs"]}
    loads = {}
    lines = []
    names = set()
    for instance in module["instances"]:
        where = f"{source}:{instance['line']}"
        cell, name = instance["cell"], instance["name"]
        if cell not in kit_ports:
            raise NetlistError(f"{where}: unknown cell {cell} (instance {name})")
        if cell not in kit_outputs:
            raise NetlistError(f"{where}: cell {cell} is missing from {kit_verilog}")
        instance_name = "X" + node_name(name)
        if instance_name.lower() in names:
            raise NetlistError(f"{where}: instance name {instance_name} is used twice")
        names.add(instance_name.lower())
        connections = []
        for pin in instance["pins"]:
            if pin not in kit_ports[cell] or pin in POWER_PINS:
                raise NetlistError(f"{where}: {cell} has no signal pin {pin}")
        for pin in kit_ports[cell]:
            if pin in POWER_PINS:
                connections.append(POWER_PINS[pin])
                continue
            net = instance["pins"].get(pin)
            if net is None:
                if pin not in kit_outputs[cell]:
                    raise NetlistError(f"{where}: input {pin} of {name} is unconnected")
                node = node_name(f"{name}_{pin}_open")
                if node.lower() in used:
                    raise NetlistError(f"{where}: open pin node {node} clashes with a net")
                used[node.lower()] = node
                connections.append(node)
                continue
            if net not in known_nets:
                raise NetlistError(f"{where}: undeclared net {net} on pin {pin} of {name}")
            node = nodes[net]
            if pin in kit_outputs[cell]:
                drivers.setdefault(node, []).append(f"{name}.{pin}")
            else:
                loads.setdefault(node, []).append(f"{name}.{pin}")
            connections.append(node)
        lines.append(" ".join([instance_name] + connections + [cell]))

    # Check that every load and output has exactly one driver
    for port in module["outputs"]:
        loads.setdefault(nodes[port], []).append(f"output {port}")
    for node, pins in sorted(loads.items()):
        if node not in drivers:
            raise NetlistError(f"{source}: node {node} ({', '.join(pins)}) has no driver")
    for node, pins in sorted(drivers.items()):
        if len(pins) > 1:
            raise NetlistError(f"{source}: node {node} has several drivers: {', '.join(pins)}")
    if not lines:
        raise NetlistError(f"{source}: module {module['name']} has no cell")

    port_nodes = [nodes[port] for port in module["ports"]]
    if len(set(port_nodes)) != len(port_nodes):
        raise NetlistError(f"{source}: two ports of {module['name']} are joined by assign")
    ports = " ".join(list(SUPPLIES) + port_nodes)
    header = [
        f"* Generated by scripts/verilog_to_spice.py from {netlist_path}",
        f".subckt {module['name']} {ports}",
    ]
    return "\n".join(header + lines + [f".ends {module['name']}", ""])


def main():
    parser = argparse.ArgumentParser(description="Convert a gate-level Verilog netlist to a SPICE subcircuit.")
    parser.add_argument("netlist", help="gate-level Verilog netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit-spice", help="kit SPICE library, for port order")
    parser.add_argument("--kit-verilog", help="kit blackbox Verilog, for pin directions")
    arguments = parser.parse_args()

    # Find the kit files
    kit_spice, kit_verilog = arguments.kit_spice, arguments.kit_verilog
    if not (kit_spice and kit_verilog):
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            parser.error("PDK_ROOT is not set and a kit file is not given")
        kit = Path(pdk_root) / KIT_DIR
        kit_spice = kit_spice or str(kit / "spice/sky130_fd_sc_hd.spice")
        kit_verilog = kit_verilog or str(kit / "verilog/sky130_fd_sc_hd__blackbox.v")

    # Convert and write
    print(f"verilog_to_spice: reading {arguments.netlist}")
    try:
        text = convert(arguments.netlist, kit_spice, kit_verilog)
    except (NetlistError, OSError, UnicodeDecodeError) as error:
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    count = sum(1 for line in text.splitlines() if line.startswith("X"))
    print(f"verilog_to_spice: wrote {count} instances to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
