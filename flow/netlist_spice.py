#!/usr/bin/env python3
"""Write a routed gate-level Verilog netlist as a SPICE subcircuit of kit cells."""

import argparse
import os
import re
import sys

SUPPLY_PINS = {"VPWR": "vdda", "VPB": "vdda", "VGND": "vssa", "VNB": "vssa"}
CONSTANTS = {"1'b0": "vssa", "1'h0": "vssa", "1'b1": "vdda", "1'h1": "vdda"}
SUBCKT_PORTS = ["vdda", "vssa", "clk", "pd", "bias_ok", "gsel", "clamp", "ready", "gain"]

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
INSTANCE = re.compile(r"^(%s)\s+(%s)\s*\((.*)\)$" % (IDENTIFIER, IDENTIFIER), re.S)
CONNECTION = re.compile(r"\.(%s)\s*\(\s*([^()]*?)\s*\)" % IDENTIFIER)


class NetlistError(Exception):
    pass


def read_cell_library(path):
    """Return {name: (ports, body lines)} for every .subckt of a SPICE file."""
    cells = {}
    name = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1]
                ports = words[2:]
                body = []
            elif keyword == ".ends" and name is not None:
                cells[name] = (ports, body)
                name = None
            elif name is not None and not line.startswith("*"):
                body.append(line.rstrip("\n"))
    return cells


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def split_statements(text):
    """Split on semicolons outside escaped identifiers, which end at white space."""
    statements = []
    current = []
    escaped = False
    for char in text:
        if escaped:
            current.append(char)
            if char.isspace():
                escaped = False
            continue
        if char == "\\":
            escaped = True
            current.append(char)
        elif char == ";":
            statements.append("".join(current).strip())
            current = []
        else:
            current.append(char)
    tail = "".join(current).strip()
    if tail:
        statements.append(tail)
    return statements


def bare(name):
    name = name.strip()
    return name[1:] if name.startswith("\\") else name


def read_verilog(path, top):
    """Return (ports, instances, aliases) of module top from a flat netlist."""
    with open(path) as handle:
        text = strip_comments(handle.read())
    match = re.search(r"\bmodule\s+%s\b(.*?)\bendmodule\b" % re.escape(top), text, re.S)
    if not match:
        raise NetlistError("module %s not found in %s" % (top, path))
    body = match.group(1)

    ports = []
    instances = []
    aliases = []
    for statement in split_statements(body)[1:]:
        words = statement.split(None, 1)
        if not words:
            continue
        keyword = words[0]
        if keyword in ("input", "output", "inout"):
            if "[" in words[1].split("\\")[0]:
                raise NetlistError("bus port not supported: %s" % statement)
            ports.extend(bare(name) for name in words[1].split(","))
        elif keyword == "wire":
            if re.match(r"\s*\[", words[1]):
                raise NetlistError("bus wire not supported: %s" % statement)
        elif keyword == "assign":
            left, _, right = words[1].partition("=")
            aliases.append((bare(left), bare(right)))
        else:
            found = INSTANCE.match(statement)
            if not found:
                raise NetlistError("statement not understood: %s" % statement[:80])
            master, name, pins = found.groups()
            connections = {}
            for pin, net in CONNECTION.findall(pins):
                if "{" in net or "[" in net and not net.startswith("\\"):
                    raise NetlistError("%s.%s: bus connection not supported" % (bare(name), pin))
                connections[bare(pin)] = bare(net) if net else None
            instances.append((master, bare(name), connections))
    return ports, instances, aliases


class Nets:
    """Union of aliased nets, with SPICE-safe names."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)
        self.names = {}

    def find(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def join(self, left, right):
        left, right = self.find(left), self.find(right)
        if left == right:
            return
        # keep a port or a supply as the name of the joined net
        if right in self.ports or right in CONSTANTS.values():
            left, right = right, left
        self.parent[right] = left

    def spice(self, net):
        net = self.find(CONSTANTS.get(net, net))
        if net in self.ports or net in ("vdda", "vssa"):
            return net
        if net not in self.names:
            name = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)
            while name in self.names.values():
                name += "_"
            self.names[net] = name
        return self.names[net]


def spice_name(instance):
    return "x" + re.sub(r"[^A-Za-z0-9_]", "_", instance)


def convert(verilog, library, top, subckt):
    ports, instances, aliases = read_verilog(verilog, top)
    expected = set(SUBCKT_PORTS) - {"vdda", "vssa"}
    if set(ports) != expected:
        raise NetlistError("ports %s, expected %s" % (sorted(ports), sorted(expected)))

    nets = Nets(ports)
    for left, right in aliases:
        nets.join(CONSTANTS.get(left, left), CONSTANTS.get(right, right))

    lines = []
    used = []
    skipped = 0
    for master, name, connections in instances:
        if master not in library:
            raise NetlistError("%s: cell %s has no SPICE view" % (name, master))
        cell_ports, body = library[master]
        if not body:
            skipped += 1
            continue
        nodes = []
        for pin in cell_ports:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif connections.get(pin):
                nodes.append(nets.spice(connections[pin]))
            else:
                nodes.append(nets.spice("nc_%s_%s" % (name, pin)))
        unknown = set(connections) - set(cell_ports)
        if unknown:
            raise NetlistError("%s: pins %s not in %s" % (name, sorted(unknown), master))
        lines.append("%s %s %s" % (spice_name(name), " ".join(nodes), master))
        if master not in used:
            used.append(master)

    if not lines:
        raise NetlistError("no cell with devices in %s" % verilog)

    out = ["* %s from %s" % (subckt, os.path.basename(verilog)),
           "* %d cells with devices, %d without (fill, tap) left out" % (len(lines), skipped),
           "",
           ".subckt %s %s" % (subckt, " ".join(SUBCKT_PORTS))]
    out += lines
    out += [".ends %s" % subckt, ""]
    for master in sorted(used):
        cell_ports, body = library[master]
        out.append(".subckt %s %s" % (master, " ".join(cell_ports)))
        out += body
        out += [".ends", ""]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("output")
    parser.add_argument("--library", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    parser.add_argument("--top", default="wake_sequencer")
    parser.add_argument("--subckt", default="wake_sequencer_sc")
    args = parser.parse_args()

    try:
        text = convert(args.verilog, read_cell_library(args.library), args.top, args.subckt)
    except (NetlistError, OSError) as error:
        sys.exit("netlist_spice: %s" % error)

    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
