#!/usr/bin/env python3
# ============================================================================
# verilog_to_spice.py          gate-level Verilog to kit-cell SPICE netlist
# ============================================================================
"""Convert a flat Yosys gate-level netlist into a SPICE subcircuit.

Each cell instance becomes an X line with the pin order of the kit's own
.subckt, and the bulk and supply pins go to the two supply ports that follow
the module's ports.
"""

import argparse
import os
import re
import sys

GROUND_PINS = ("VGND", "VNB")
POWER_PINS = ("VPWR", "VPB")


class NetlistError(Exception):
    """Raised for any input that cannot be converted."""


# ----------------------------------------------------------------------------
# Kit subcircuits
# ----------------------------------------------------------------------------

def read_subckt_pins(spice_path):
    """Return {cell name: [pin, ...]} from the .subckt lines of a SPICE file."""
    if not os.path.isfile(spice_path):
        raise NetlistError(f"kit SPICE file not found: {spice_path}")
    with open(spice_path, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()

    # join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    cells = {}
    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins = [word for word in words[2:] if "=" not in word]
            cells[words[1]] = pins
    if not cells:
        raise NetlistError(f"no .subckt found in {spice_path}")
    return cells


# ----------------------------------------------------------------------------
# Verilog reader
# ----------------------------------------------------------------------------

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = rf"{IDENTIFIER}(?:\s*\[\s*\d+\s*\])?"
CONNECTION = re.compile(rf"\.\s*({IDENTIFIER})\s*\(\s*({NET})?\s*\)")


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return text


def clean_net(net):
    """Verilog net reference as one plain name (escapes and spaces removed)."""
    net = net.strip()
    if net.startswith("\\"):
        net = net[1:]
    return re.sub(r"\s+", "", net)


def parse_netlist(text, top=None):
    """Return (module name, port list, instances, aliases) of one module.

    instances: list of (cell, instance name, {pin: net})
    aliases:   list of (left net, right net) from assign statements
    """
    text = strip_comments(text)
    modules = list(re.finditer(r"\bmodule\s+(" + IDENTIFIER + r")\s*(\(.*?\))?\s*;(.*?)\bendmodule\b",
                               text, flags=re.S))
    if not modules:
        raise NetlistError("no complete module found")
    if top is not None:
        modules = [match for match in modules if clean_net(match.group(1)) == top]
        if not modules:
            raise NetlistError(f"module {top} not found")
    if len(modules) > 1:
        raise NetlistError("more than one module; give the top module")
    match = modules[0]
    name = clean_net(match.group(1))
    header = match.group(2) or "()"
    body = match.group(3)

    ports = [clean_net(port) for port in header.strip()[1:-1].split(",") if port.strip()]
    for port in ports:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$\[\]]*", port):
            raise NetlistError(f"port declaration not understood: {port}")

    declared = {}
    instances = []
    aliases = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        keyword = statement.split()[0]

        if keyword in ("input", "output", "inout"):
            if re.search(r"\[\s*\d+\s*:\s*\d+\s*\]", statement):
                raise NetlistError(f"bus port left unsplit: {statement}")
            for net in statement.split(None, 1)[1].split(","):
                declared[clean_net(net)] = keyword
            continue

        if keyword in ("wire", "reg"):
            continue

        if keyword == "assign":
            assignment = re.fullmatch(rf"assign\s+({NET})\s*=\s*({NET})", statement)
            if not assignment:
                raise NetlistError(f"assign not understood: {statement}")
            aliases.append((clean_net(assignment.group(1)), clean_net(assignment.group(2))))
            continue

        instance = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement, flags=re.S)
        if not instance:
            raise NetlistError(f"statement not understood: {statement[:80]}")
        cell = clean_net(instance.group(1))
        instance_name = clean_net(instance.group(2))
        connection_text = instance.group(3)
        pins = {}
        for connection in CONNECTION.finditer(connection_text):
            pin = clean_net(connection.group(1))
            if pin in pins:
                raise NetlistError(f"{instance_name}: pin {pin} connected twice")
            pins[pin] = clean_net(connection.group(2)) if connection.group(2) else None
        leftover = CONNECTION.sub("", connection_text).replace(",", "").strip()
        if leftover:
            raise NetlistError(f"{instance_name}: connection not understood: {leftover[:60]}")
        instances.append((cell, instance_name, pins))

    for port in ports:
        if port not in declared:
            raise NetlistError(f"port {port} has no direction")
    return name, ports, instances, aliases


# ----------------------------------------------------------------------------
# SPICE writer
# ----------------------------------------------------------------------------

def spice_node(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def resolve_aliases(ports, aliases):
    """Map each aliased internal net onto the net it is tied to."""
    port_set = set(ports)
    parent = {}

    def find(net):
        while net in parent:
            net = parent[net]
        return net

    for left, right in aliases:
        for net in (left, right):
            if re.fullmatch(r"\d+'[bhd][0-9a-fA-FxXzZ]+", net):
                raise NetlistError(f"constant {net} in assign; map constants to tie cells")
        left_root, right_root = find(left), find(right)
        if left_root == right_root:
            continue
        if left_root in port_set and right_root in port_set:
            raise NetlistError(f"ports {left_root} and {right_root} are tied together; "
                               "insert a buffer")
        if left_root in port_set:
            parent[right_root] = left_root
        else:
            parent[left_root] = right_root
    return find


def convert(verilog_text, cells, kit_path, top=None, power="VDD", ground="VSS",
            source="netlist", tool="scripts/verilog_to_spice.py"):
    name, ports, instances, aliases = parse_netlist(verilog_text, top)
    if not instances:
        raise NetlistError(f"module {name} has no cell instances")
    find = resolve_aliases(ports, aliases)

    # node names must stay distinct after cleaning
    used = {}
    for net in ports + [power, ground]:
        node = spice_node(net)
        if node in used and used[node] != net:
            raise NetlistError(f"nets {used[node]} and {net} collide as node {node}")
        used[node] = net

    def node_of(net):
        net = find(net)
        node = spice_node(net)
        owner = used.setdefault(node, net)
        if owner != net:
            suffix = 1
            while f"{node}_{suffix}" in used and used[f"{node}_{suffix}"] != net:
                suffix += 1
            node = f"{node}_{suffix}"
            used[node] = net
        return node

    lines = [
        f"* {name}.spice",
        f"* Generated by {tool} from {source}. Do not edit.",
        f".include {os.path.abspath(kit_path)}",
        "",
        ".subckt " + " ".join([name] + [spice_node(port) for port in ports + [power, ground]]),
    ]

    for cell, instance_name, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{instance_name}: cell {cell} not in the kit SPICE file")
        kit_pins = cells[cell]
        extra = set(pins) - set(kit_pins)
        if extra:
            raise NetlistError(f"{instance_name}: {cell} has no pin {', '.join(sorted(extra))}")
        nodes = []
        for pin in kit_pins:
            if pin in GROUND_PINS:
                nodes.append(spice_node(ground))
            elif pin in POWER_PINS:
                nodes.append(spice_node(power))
            elif pins.get(pin) is None:
                nodes.append(node_of(f"nc_{instance_name}_{pin}"))
            else:
                net = pins[pin]
                if re.fullmatch(r"\d+'[bhd][0-9a-fA-FxXzZ]+", net):
                    raise NetlistError(f"{instance_name}: constant {net} on pin {pin}")
                nodes.append(node_of(net))
        lines.append(f"X{spice_node(instance_name)} " + " ".join(nodes) + f" {cell}")

    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", len(instances)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog", help="flat gate-level netlist from Yosys")
    parser.add_argument("kit_spice", help="kit standard-cell SPICE file")
    parser.add_argument("output", nargs="?", help="SPICE netlist to write")
    parser.add_argument("-o", "--output", dest="output_option", metavar="OUTPUT",
                        help="SPICE netlist to write, in place of the third argument")
    parser.add_argument("--top", help="module to convert")
    parser.add_argument("--power", default="VDD")
    parser.add_argument("--ground", default="VSS")
    arguments = parser.parse_args(argv)
    if (arguments.output is None) == (arguments.output_option is None):
        parser.error("give the output once, as the third argument or with -o")
    arguments.output = arguments.output or arguments.output_option

    try:
        if not os.path.isfile(arguments.verilog):
            raise NetlistError(f"netlist not found: {arguments.verilog}")
        with open(arguments.verilog, encoding="utf-8") as handle:
            verilog_text = handle.read()
        cells = read_subckt_pins(arguments.kit_spice)
        text, count = convert(verilog_text, cells, arguments.kit_spice, arguments.top,
                              arguments.power, arguments.ground, source=arguments.verilog)
    except NetlistError as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1

    os.makedirs(os.path.dirname(os.path.abspath(arguments.output)), exist_ok=True)
    with open(arguments.output, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"verilog_to_spice: {count} cells written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
