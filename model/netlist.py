# ============================================================================
# netlist.py : devices of the bitcell read from the cell netlist
# ============================================================================

from dataclasses import dataclass, field

MOSFET_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
SCALED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    sizes: dict = field(default_factory=dict)

    def line(self, name, nodes, scale=1):
        sizes = " ".join(f"{key}={value * scale if key in SCALED else value:.6g}"
                         for key, value in self.sizes.items())
        return f"X{name} {' '.join(nodes)} {self.model} {sizes}"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """Ports and device lines of one .subckt in a netlist."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if ports is not None:
                raise NetlistError(f"subcircuit {name} appears twice")
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise NetlistError(f"no subcircuit {name}")
    if inside:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return ports, body


def mosfets(lines):
    devices = []
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        if len(words) < 6 or words[5] not in MOSFET_MODELS:
            raise NetlistError(f"unexpected device line {line!r}")
        sizes = {}
        for word in words[6:]:
            key, equal, value = word.partition("=")
            if not equal:
                raise NetlistError(f"garbled size {word!r} in {line!r}")
            try:
                sizes[key.lower()] = float(value)
            except ValueError:
                raise NetlistError(f"garbled size {word!r} in {line!r}") from None
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in sizes:
                raise NetlistError(f"{words[0]} has no {key}")
        devices.append(Device(words[0][1:], *words[1:5], words[5], sizes))
    return devices


# ----------------------------------------------------------------------------
# Bitcell
# ----------------------------------------------------------------------------

class Bitcell:
    """The six devices of the cell, sorted into its two halves by role."""

    def __init__(self, text):
        ports, body = subcircuit(text, "bitcell")
        if len(ports) != 5:
            raise NetlistError(f"bitcell has ports {ports}, five are expected")
        self.bl, self.blb, self.wl, self.rail, self.ground = ports
        self.devices = mosfets(body)
        if len(self.devices) != 6:
            raise NetlistError(f"bitcell has {len(self.devices)} devices, six are expected")
        inner = {device.drain for device in self.devices} | {device.source for device in self.devices}
        inner -= set(ports)
        if len(inner) != 2:
            raise NetlistError(f"bitcell has storage nodes {sorted(inner)}, two are expected")
        self.left = self.storage_node(self.bl, inner)
        self.right = self.storage_node(self.blb, inner)
        self.halves = {self.left: self.half(self.left, self.bl),
                       self.right: self.half(self.right, self.blb)}

    def storage_node(self, bitline, inner):
        for device in self.devices:
            ends = {device.drain, device.source}
            if bitline in ends and device.gate == self.wl:
                (node,) = ends - {bitline}
                if node in inner:
                    return node
        raise NetlistError(f"no pass gate joins {bitline} to a storage node")

    def half(self, node, bitline):
        """Pull-down, pull-up and pass gate that drive one storage node."""
        roles = {}
        for device in self.devices:
            ends = {device.drain, device.source}
            if node not in ends:
                continue
            other = (ends - {node}) or {node}
            (other,) = other
            if other == self.ground and device.model.endswith("nfet_01v8"):
                roles["pull_down"] = device
            elif other == self.rail and device.model.endswith("pfet_01v8"):
                roles["pull_up"] = device
            elif other == bitline and device.gate == self.wl:
                roles["pass_gate"] = device
        if sorted(roles) != ["pass_gate", "pull_down", "pull_up"]:
            raise NetlistError(f"storage node {node} has devices {sorted(roles)}")
        return roles

    def half_cell(self, side, suffix, output, gate, pull_up_gate, bitline, wordline, rail, ground):
        """Device lines of one open-loop half with its own names and nodes.

        The pull-up gate can be moved off the input node, so that a series
        source can shift its threshold.
        """
        node = self.left if side == "left" else self.right
        roles = self.halves[node]
        names = {node: output, self.rail: rail, self.ground: ground, self.wl: wordline,
                 self.bl: bitline, self.blb: bitline}
        other = self.right if side == "left" else self.left
        lines = []
        for role, device in roles.items():
            mapping = dict(names)
            mapping[other] = pull_up_gate if role == "pull_up" else gate
            nodes = [mapping[n] for n in (device.drain, device.gate, device.source, device.body)]
            lines.append(device.line(f"{role}_{side}_{suffix}", nodes))
        return lines

    def lumped(self, name, count):
        """One cell whose devices are count times as wide, as a .subckt."""
        ports = [self.bl, self.blb, self.wl, self.rail, self.ground]
        lines = [f".subckt {name} {' '.join(ports)}"]
        for device in self.devices:
            nodes = [device.drain, device.gate, device.source, device.body]
            lines.append(device.line(device.name, nodes, scale=count))
        lines.append(f".ends {name}")
        return lines


def read_bitcell(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    return Bitcell(text)
