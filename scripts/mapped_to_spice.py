#!/usr/bin/env python3
"""Convert the mapped wake_sequencer netlist into a SPICE subcircuit of sg13g2_stdcell cells."""

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLY_PORTS = ("vdd", "vss")
CONSTANT_NETS = {"1'h0": "vss", "1'b0": "vss", "1'h1": "vdd", "1'b1": "vdd"}


def kit_spice_path():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def read_cell_pins(spice_path):
    """Return each kit cell's SPICE port list, taken from its .subckt line."""
    pins = {}
    lines = spice_path.read_text().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            words = line.split()
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                words += lines[index][1:].split()
            pins[words[1]] = words[2:]
        index += 1
    if not pins:
        raise ValueError(f"no .subckt found in {spice_path}")
    return pins


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


def net_name(token):
    token = token.strip()
    if token in CONSTANT_NETS:
        return CONSTANT_NETS[token]
    if re.fullmatch(r"\d+'[bhd]\w+", token):
        raise ValueError(f"multi-bit constant {token} is not supported")
    if token.startswith("\\"):
        token = token[1:]
    name = re.sub(r"\[(\d+)\]$", r"_\1", token)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not name:
        raise ValueError(f"empty net name from {token!r}")
    return name


def parse_module(text, top):
    """Return the module's ports, its instances and its assigns."""
    text = strip_comments(text)
    match = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise ValueError(f"module {top} not found")
    ports = [net_name(p) for p in match.group(1).split(",") if p.strip()]
    body = match.group(2)

    instances = []
    assigns = []
    for statement in re.split(r";", body):
        statement = statement.strip()
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout", "wire"):
            if re.search(r"\[\s*\d+\s*:\s*\d+\s*\]", statement):
                raise ValueError(f"bus declaration left in the netlist: {statement}")
            continue
        if keyword == "assign":
            left, right = statement[len("assign"):].split("=")
            assigns.append((net_name(left), net_name(right)))
            continue
        cell = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement, re.S)
        if not cell:
            raise ValueError(f"unrecognised statement: {statement[:80]}")
        connections = {}
        for pin, net in re.findall(rf"\.({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)", cell.group(3)):
            if not net:
                raise ValueError(f"pin {pin} of {cell.group(2)} is unconnected")
            connections[pin] = net_name(net)
        instances.append((cell.group(1), net_name(cell.group(2)), connections))
    return ports, instances, assigns


def to_spice(top, ports, instances, assigns, cell_pins):
    aliases = {}
    for left, right in assigns:
        if left in ports and right in ports:
            raise ValueError(f"port {left} is assigned from port {right}: insert a buffer in synthesis")
        if left in ports:
            aliases[right] = left
        else:
            aliases[left] = right

    def resolve(net):
        seen = set()
        while net in aliases and net not in seen:
            seen.add(net)
            net = aliases[net]
        return net

    lines = [f".subckt {top} {' '.join(ports + list(SUPPLY_PORTS))}"]
    for cell, name, connections in instances:
        if cell not in cell_pins:
            raise ValueError(f"cell {cell} is not in the kit's SPICE")
        nets = []
        for pin in cell_pins[cell]:
            if pin in ("VDD", "VSS"):
                nets.append(pin.lower())
            elif pin in connections:
                nets.append(resolve(connections.pop(pin)))
            elif pin == "Q_N":
                nets.append(f"{name}_q_n")
            else:
                raise ValueError(f"input {pin} of {name} ({cell}) is unconnected")
        if connections:
            raise ValueError(f"{name} ({cell}) has pins the kit cell lacks: {sorted(connections)}")
        lines.append(f"X{name} {' '.join(nets)} {cell}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mapped", type=Path, help="mapped Verilog netlist from Yosys")
    parser.add_argument("output", type=Path, help="SPICE subcircuit to write")
    parser.add_argument("--top", default="wake_sequencer")
    parser.add_argument("--kit-spice", type=Path, default=None)
    args = parser.parse_args()

    try:
        cell_pins = read_cell_pins(args.kit_spice or kit_spice_path())
        ports, instances, assigns = parse_module(args.mapped.read_text(), args.top)
        spice = to_spice(args.top, ports, instances, assigns, cell_pins)
    except (OSError, ValueError) as error:
        print(f"mapped_to_spice: {error}", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
