#!/usr/bin/env python3
"""Writes a yosys gate netlist of sky130_fd_sc_hd cells as one SPICE subcircuit."""

import argparse
import os
import re
import sys
from pathlib import Path

PREFIX = "sky130_fd_sc_hd__"
CELL_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELL_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox.v"
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SUPPLIES = ["VDD", "VSS"]
LINE_LENGTH = 100

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.=:\#])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


# Pin order from the kit's cell SPICE, pin directions from its blackbox Verilog

def read_cell_pins(path):
    pins = {}
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def read_cell_directions(path):
    directions = {}
    text = Path(path).read_text()
    for match in re.finditer(r"^module\s+(\w+)\s*\((.*?)^endmodule", text, re.MULTILINE | re.DOTALL):
        body = match.group(2)
        cell = {}
        for direction, names in re.findall(r"^\s*(input|output|inout)\s+([^;]*);", body, re.MULTILINE):
            for name in names.replace(",", " ").split():
                cell[name] = direction
        directions[match.group(1)] = cell
    return directions


# Verilog

def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        elif kind == "constant":
            value = re.sub(r"\s+", "", value)
        tokens.append((kind, value))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return (None, None)

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] is None or (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind or "more input"
            raise NetlistError(f"expected {wanted}, found {token[1]!r} (token {self.position})")
        self.position += 1
        return token[1]

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "symbol":
            self.position += 1
            return True
        return False


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.order = []
        self.assigns = []
        self.instances = []


def parse_range(parser):
    if not parser.accept("["):
        return None
    first = int(parser.take("number"))
    parser.take("symbol", ":")
    last = int(parser.take("number"))
    parser.take("symbol", "]")
    return (first, last)


def declare(module, name, span):
    if name in module.ranges and module.ranges[name] != span:
        raise NetlistError(f"{module.name}: {name} declared with two ranges")
    if name not in module.ranges:
        module.order.append(name)
    module.ranges[name] = span


def parse_expression(parser):
    if parser.accept("{"):
        bits = []
        while True:
            bits.extend(parse_expression(parser))
            if parser.accept("}"):
                return bits
            parser.take("symbol", ",")
    kind, value = parser.peek()
    if kind == "constant":
        parser.take()
        return [("constant", value)]
    name = parser.take("name")
    if parser.accept("["):
        first = int(parser.take("number"))
        last = first
        if parser.accept(":"):
            last = int(parser.take("number"))
        parser.take("symbol", "]")
        return [("select", name, first, last)]
    return [("whole", name)]


def parse_module(parser):
    module = Module(parser.take("name"))
    if parser.accept("("):
        if not parser.accept(")"):
            while True:
                if parser.peek()[1] in ("input", "output", "inout"):
                    raise NetlistError(f"{module.name}: ANSI port declarations are not read")
                module.ports.append(parser.take("name"))
                if parser.accept(")"):
                    break
                parser.take("symbol", ",")
    parser.take("symbol", ";")

    while True:
        kind, word = parser.peek()
        if kind is None:
            raise NetlistError(f"{module.name}: no endmodule")
        if word == "endmodule" and kind == "name":
            parser.take()
            return module

        if kind == "name" and word in ("input", "output", "inout", "wire"):
            parser.take()
            if word != "wire" and parser.peek()[1] == "wire":
                parser.take()
            span = parse_range(parser)
            while True:
                name = parser.take("name")
                declare(module, name, span)
                if word != "wire":
                    module.directions[name] = word
                if parser.accept(";"):
                    break
                parser.take("symbol", ",")
            continue

        if kind == "name" and word == "assign":
            parser.take()
            left = parse_expression(parser)
            parser.take("symbol", "=")
            right = parse_expression(parser)
            parser.take("symbol", ";")
            module.assigns.append((left, right))
            continue

        if kind == "name":
            cell = parser.take()
            if parser.peek()[1] == "#":
                raise NetlistError(f"{module.name}: parameters on an instance of {cell} are not read")
            instance = parser.take("name")
            parser.take("symbol", "(")
            connections = []
            if not parser.accept(")"):
                while True:
                    if not parser.accept("."):
                        raise NetlistError(f"{module.name}.{instance}: connections by position are not read")
                    pin = parser.take("name")
                    parser.take("symbol", "(")
                    expression = [] if parser.accept(")") else None
                    if expression is None:
                        expression = parse_expression(parser)
                        parser.take("symbol", ")")
                    connections.append((pin, expression))
                    if parser.accept(")"):
                        break
                    parser.take("symbol", ",")
            parser.take("symbol", ";")
            module.instances.append((cell, instance, connections))
            continue

        raise NetlistError(f"{module.name}: unexpected {word!r}")


def parse_netlist(text):
    parser = Parser(tokenize(text))
    modules = {}
    while parser.peek()[0] is not None:
        parser.take("name", "module")
        module = parse_module(parser)
        modules[module.name] = module
    return modules


# nets

def bit_indices(span):
    if span is None:
        return [None]
    first, last = span
    step = -1 if first > last else 1
    return list(range(first, last + step, step))


def expand(module, expression):
    bits = []
    for part in expression:
        if part[0] == "constant":
            bits.append((None, part[1]))
            continue
        name = part[1]
        if name not in module.ranges:
            raise NetlistError(f"{module.name}: {name} is not declared")
        indices = bit_indices(module.ranges[name])
        if part[0] == "whole":
            bits.extend((name, index) for index in indices)
            continue
        if indices == [None]:
            raise NetlistError(f"{module.name}: bit select on scalar {name}")
        for index in bit_indices((part[2], part[3])):
            if index not in indices:
                raise NetlistError(f"{module.name}: {name}[{index}] is out of range")
            bits.append((name, index))
    return bits


def bit_text(bit):
    name, index = bit
    return name if index is None else f"{name}[{index}]"


def spice_name(text):
    text = re.sub(r"\[(\d+)\]", r"\1", text)
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def merge(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def convert(module, cell_pins, cell_directions, port_order=None):
    # assign statements merge nets, so no ideal element is needed
    nets = Nets()
    for name in module.order:
        for index in bit_indices(module.ranges[name]):
            nets.find((name, index))

    for left, right in module.assigns:
        left_bits = expand(module, left)
        right_bits = expand(module, right)
        if len(left_bits) != len(right_bits):
            raise NetlistError(f"{module.name}: assign of {len(right_bits)} bits to {len(left_bits)}")
        for left_bit, right_bit in zip(left_bits, right_bits):
            for bit in (left_bit, right_bit):
                if bit[0] is None:
                    raise NetlistError(f"{module.name}: constant {bit[1]} in an assign; the netlist needs a tie cell")
            nets.merge(left_bit, right_bit)

    # ports, each bus bit by rising index
    port_bits = {}
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"{module.name}: port {port} has no direction")
        for index in sorted(bit_indices(module.ranges[port]), key=lambda value: -1 if value is None else value):
            name = spice_name(bit_text((port, index)))
            if name in port_bits:
                raise NetlistError(f"{module.name}: two port bits both become {name}")
            port_bits[name] = (port, index)
    if port_order is None:
        port_order = list(port_bits)
    if len(set(port_order)) != len(port_order):
        raise NetlistError(f"{module.name}: a port is listed twice")
    missing = [name for name in port_order if name not in port_bits]
    extra = [name for name in port_bits if name not in port_order]
    if missing:
        raise NetlistError(f"{module.name}: missing port {' '.join(missing)}")
    if extra:
        raise NetlistError(f"{module.name}: port {' '.join(extra)} is not in the port list")
    for name in port_order:
        if name.upper() in SUPPLIES:
            raise NetlistError(f"{module.name}: port {name} clashes with the supply names")

    # net names: a port's own, else the first declared name in the net
    names = {}
    for name in port_order:
        root = nets.find(port_bits[name])
        if root in names:
            raise NetlistError(f"{module.name}: ports {names[root]} and {name} are one net")
        names[root] = name
    for name in module.order:
        for index in bit_indices(module.ranges[name]):
            names.setdefault(nets.find((name, index)), spice_name(bit_text((name, index))))

    drivers = {}
    loads = {}
    for name in port_order:
        port, _ = port_bits[name]
        root = nets.find(port_bits[name])
        if module.directions[port] == "input":
            drivers.setdefault(root, []).append(f"input {name}")
        else:
            loads.setdefault(root, []).append(f"{module.directions[port]} {name}")

    lines = []
    instance_names = {}
    for cell, instance, connections in module.instances:
        if not cell.startswith(PREFIX) or cell not in cell_pins:
            raise NetlistError(f"{module.name}.{instance}: unknown cell {cell}")
        element = "X" + spice_name(instance)
        if element.lower() in instance_names:
            raise NetlistError(f"{module.name}: instances {instance_names[element.lower()]} and {instance} "
                               f"both become {element}")
        instance_names[element.lower()] = instance

        pins = cell_pins[cell]
        directions = cell_directions.get(cell, {})
        wired = {}
        for pin, expression in connections:
            if pin not in pins:
                raise NetlistError(f"{module.name}.{instance}: {cell} has no pin {pin}")
            if pin in wired:
                raise NetlistError(f"{module.name}.{instance}: pin {pin} connected twice")
            if pin in SUPPLY_PINS:
                raise NetlistError(f"{module.name}.{instance}: supply pin {pin} is connected in the netlist")
            bits = expand(module, expression)
            if len(bits) > 1:
                raise NetlistError(f"{module.name}.{instance}: {len(bits)} bits on pin {pin}")
            if bits and bits[0][0] is None:
                raise NetlistError(f"{module.name}.{instance}: constant {bits[0][1]} on pin {pin}; "
                                   "the netlist needs a tie cell")
            wired[pin] = bits[0] if bits else None

        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            direction = directions.get(pin, "input")
            bit = wired.get(pin)
            if bit is None:
                if direction != "output":
                    raise NetlistError(f"{module.name}.{instance}: {cell} pin {pin} is not connected")
                # an unused output gets a net of its own
                bit = (f"{instance}_{pin}_open", None)
                names.setdefault(nets.find(bit), spice_name(f"{instance}_{pin}_open"))
            root = nets.find(bit)
            if direction == "output":
                drivers.setdefault(root, []).append(f"{instance}.{pin}")
            else:
                loads.setdefault(root, []).append(f"{instance}.{pin}")
            nodes.append(names[root])
        lines.append(" ".join([element] + nodes + [cell]))

    for root, sources in drivers.items():
        if len(sources) > 1:
            raise NetlistError(f"{module.name}: net {names[root]} has {len(sources)} drivers: {', '.join(sources)}")
    for root, users in loads.items():
        if not drivers.get(root):
            raise NetlistError(f"{module.name}: net {names[root]} ({', '.join(users)}) has no driver")

    # SPICE folds case, so two names that differ only in case are one node
    seen = {}
    for root, name in names.items():
        key = name.lower()
        if key in (supply.lower() for supply in SUPPLIES):
            raise NetlistError(f"{module.name}: net {name} clashes with the supply names")
        if key in seen and seen[key] != root:
            raise NetlistError(f"{module.name}: two nets both become {name}")
        seen[key] = root

    return port_order, lines


def wrap(words):
    lines = []
    line = ""
    for word in words:
        if line and len(line) + 1 + len(word) > LINE_LENGTH:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="yosys gate-level Verilog")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="akb_trim", help="module to write (default akb_trim)")
    parser.add_argument("--ports", help="port bits in the order of the .subckt line, VDD and VSS left out")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"), help="default $PDK_ROOT")
    arguments = parser.parse_args()

    try:
        if not arguments.pdk_root:
            raise NetlistError("PDK_ROOT is not set")
        cell_pins = read_cell_pins(os.path.join(arguments.pdk_root, CELL_SPICE))
        cell_directions = read_cell_directions(os.path.join(arguments.pdk_root, CELL_VERILOG))
        if not cell_pins or not cell_directions:
            raise NetlistError(f"no cells read under {arguments.pdk_root}")
        modules = parse_netlist(Path(arguments.netlist).read_text())
        if arguments.top not in modules:
            raise NetlistError(f"{arguments.netlist} has no module {arguments.top}")
        port_order = arguments.ports.split() if arguments.ports else None
        ports, lines = convert(modules[arguments.top], cell_pins, cell_directions, port_order)
    except (NetlistError, OSError) as error:
        print(f"gate2spice: {error}", file=sys.stderr)
        return 1

    text = [f"* Generated by logic/gate2spice.py from {arguments.netlist}; edits are lost on the next run"]
    text += wrap([".subckt", arguments.top] + ports + SUPPLIES)
    for line in lines:
        text += wrap(line.split())
    text.append(f".ends {arguments.top}")

    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text("\n".join(text) + "\n")
    partial.replace(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
