#!/usr/bin/env python3
# ============================================================================
# sequencer_netlist.py : routed sequencer as a netlist of kit cells
# ============================================================================

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/flow/results/sky130hd/sequencer/base/6_final.v"
TARGET = ROOT / "cells/hier/sequencer_cells.sp"
KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

MODULE = "sequencer"
SUBCIRCUIT = "sequencer_cells"
INPUTS = ["CLK", "RST_N", "CEN", "WEN", "RANGE"]
OUTPUTS = ["READ", "WRITE", "LOW", "BOOST"]
SUPPLIES = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}
CELL_PREFIX = "sky130_fd_sc_hd__"

TOKEN = re.compile(r"\s+|//[^\n]*|/\*.*?\*/|(\\\S+)|([A-Za-z_][\w$]*)|([().,;=])|(.)", re.S)


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

def cell_ports(text):
    """Port order of every subcircuit in a SPICE library, by name."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError("the kit's netlist holds no subcircuit")
    return ports


def pin_roles(ports):
    """Each pin as input, supply or output: the kit lists inputs, then
    VGND VNB VPB VPWR, then outputs."""
    try:
        first = ports.index("VGND")
    except ValueError:
        raise NetlistError(f"no VGND among the ports {' '.join(ports)}") from None
    if ports[first:first + 4] != list(SUPPLIES):
        raise NetlistError(f"supplies out of the usual order in {' '.join(ports)}")
    roles = {pin: "input" for pin in ports[:first]}
    roles.update({pin: "supply" for pin in SUPPLIES})
    roles.update({pin: "output" for pin in ports[first + 4:]})
    return roles


# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------

def tokens(text):
    found = []
    line = 1
    for match in TOKEN.finditer(text):
        escaped, name, mark, other = match.groups()
        if other:
            raise NetlistError(f"line {line}: unexpected {other!r}")
        if escaped or name:
            found.append((escaped[1:] if escaped else name, "name", line))
        elif mark:
            found.append((mark, "mark", line))
        line += match.group(0).count("\n")
    return found


class Reader:
    def __init__(self, text):
        self.items = tokens(text)
        self.at = 0

    def peek(self):
        return self.items[self.at][0] if self.at < len(self.items) else None

    def take(self, expected=None, kind=None):
        if self.at >= len(self.items):
            raise NetlistError(f"the netlist ends early, expected {expected or kind}")
        value, found, line = self.items[self.at]
        if expected is not None and value != expected or kind is not None and found != kind:
            raise NetlistError(f"line {line}: expected {expected or kind}, found {value!r}")
        self.at += 1
        return value

    def names(self, end):
        """A comma-separated list of names up to the mark end."""
        names = [self.take(kind="name")]
        while self.peek() == ",":
            self.take(",")
            names.append(self.take(kind="name"))
        self.take(end)
        return names


def parse_verilog(text):
    """Ports, wires and cell instances of the one module in a flat netlist."""
    reader = Reader(text)
    reader.take("module")
    module = {"name": reader.take(kind="name"), "ports": [], "input": [], "output": [],
              "wire": [], "instances": []}
    reader.take("(")
    module["ports"] = reader.names(")")
    reader.take(";")

    while reader.peek() != "endmodule":
        word = reader.take(kind="name")
        if word in ("input", "output", "wire"):
            module[word] += reader.names(";")
            continue
        if word in ("inout", "assign", "reg", "supply0", "supply1", "module"):
            raise NetlistError(f"{word} is not expected in a routed netlist of cells")
        instance = reader.take(kind="name")
        pins = {}
        reader.take("(")
        while True:
            reader.take(".")
            pin = reader.take(kind="name")
            reader.take("(")
            net = None if reader.peek() == ")" else reader.take(kind="name")
            reader.take(")")
            if pin in pins:
                raise NetlistError(f"{instance} connects {pin} twice")
            pins[pin] = net
            if reader.peek() == ")":
                reader.take(")")
                break
            reader.take(",")
        reader.take(";")
        module["instances"].append((word, instance, pins))
    reader.take("endmodule")
    if reader.peek() is not None:
        raise NetlistError("the netlist holds more than one module")
    return module


# ----------------------------------------------------------------------------
# SPICE
# ----------------------------------------------------------------------------

def spice_name(name):
    return re.sub(r"\W", "_", name)


def unique(names, what):
    seen = {}
    for name in names:
        other = seen.setdefault(name.lower(), name)
        if other != name:
            raise NetlistError(f"two {what} become {name} in SPICE")
    if len(seen) != len(names):
        raise NetlistError(f"a {what} name repeats")


def check_ports(module):
    if module["name"] != MODULE:
        raise NetlistError(f"the module is {module['name']}, expected {MODULE}")
    for role, wanted in (("input", INPUTS), ("output", OUTPUTS)):
        if sorted(module[role]) != sorted(wanted):
            raise NetlistError(f"{role}s are {' '.join(module[role])}, expected {' '.join(wanted)}")
    if sorted(module["ports"]) != sorted(INPUTS + OUTPUTS):
        raise NetlistError(f"ports are {' '.join(module['ports'])}, expected {' '.join(INPUTS + OUTPUTS)}")


def cell_lines(module, library):
    """One instance line per cell, in the netlist's order."""
    declared = set(module["wire"]) | set(INPUTS) | set(OUTPUTS)
    drivers = {name: "port" for name in INPUTS}
    loads = set()
    lines = []
    for cell, instance, pins in module["instances"]:
        if not cell.startswith(CELL_PREFIX) or cell not in library:
            raise NetlistError(f"{instance} is {cell}, not a cell of the kit's library")
        roles = pin_roles(library[cell])
        if unknown := [pin for pin in pins if pin not in roles]:
            raise NetlistError(f"{instance} ({cell}) has no pin {' '.join(unknown)}")
        nodes = []
        for pin in library[cell]:
            net = pins.get(pin)
            if roles[pin] == "supply":
                if pin in pins:
                    raise NetlistError(f"{instance} connects the supply pin {pin}")
                nodes.append(SUPPLIES[pin])
                continue
            if net is None:
                if roles[pin] == "input":
                    raise NetlistError(f"{instance} leaves its input {pin} open")
                nodes.append(spice_name(f"{instance}_{pin}"))
                continue
            if net not in declared:
                raise NetlistError(f"{instance} uses the undeclared net {net}")
            if roles[pin] == "output":
                if net in drivers:
                    raise NetlistError(f"{net} is driven by {drivers[net]} and {instance}")
                drivers[net] = instance
            else:
                loads.add(net)
            nodes.append(spice_name(net))
        lines.append((spice_name(f"X{instance}"), nodes, cell))

    if undriven := sorted((loads | set(OUTPUTS)) - set(drivers)):
        raise NetlistError(f"nothing drives {' '.join(undriven)}")
    unique([line[0] for line in lines], "instance")
    nets = {node for _, nodes, _ in lines for node in nodes} | set(INPUTS) | set(OUTPUTS)
    unique(sorted(nets), "net")
    return lines


def subcircuit(module, library):
    check_ports(module)
    lines = cell_lines(module, library)
    ports = INPUTS + OUTPUTS + ["VDD", "VSS"]
    width = max(len(name) for name, _, _ in lines)
    text = [
        "* " + "=" * 76,
        f"* {TARGET.name} : routed sequencer on the kit's standard cells",
        "* " + "=" * 76,
        "* Generated by flow/sequencer_netlist.py from the final netlist of the",
        "* sequencer's OpenROAD flow (python3 flow/run.py). Do not edit, run the",
        "* generator instead. The cells are the kit's own subcircuits, read from the",
        "* PDK where it is installed.",
        "",
        f".include $PDK_ROOT/{KIT_NETLIST}",
        "",
        f".subckt {SUBCIRCUIT} {' '.join(ports)}",
    ]
    text += [f"{name:<{width}} {' '.join(nodes)} {cell}" for name, nodes, cell in lines]
    text += [f".ends {SUBCIRCUIT}"]
    return "\n".join(text) + "\n"


def generate(netlist_path, kit_path):
    try:
        verilog = Path(netlist_path).read_text()
        kit = Path(kit_path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {error.filename}: {error.strerror}") from None
    return subcircuit(parse_verilog(verilog), cell_ports(kit))


def main(argv):
    if len(argv) > 2:
        print("usage: sequencer_netlist.py [NETLIST.v [OUTPUT.sp]]", file=sys.stderr)
        return 2
    netlist = Path(argv[0]) if argv else NETLIST
    target = Path(argv[1]) if len(argv) > 1 else TARGET
    try:
        if not os.environ.get("PDK_ROOT"):
            raise NetlistError("$PDK_ROOT is not set")
        text = generate(netlist, Path(os.environ["PDK_ROOT"]) / KIT_NETLIST)
    except NetlistError as error:
        print(f"sequencer_netlist.py: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
