# Wiring resistance of extracted cells

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from inucell import spice
from inucell.spice import net_of

# Conductances under this are opens at ngspice's own gmin, so the reduced mesh leaves them out
OPEN_SIEMENS = 1e-12

TERMINALS = ("d", "g", "s")


class WiringError(ValueError):
    """A netlist or resistor network whose wiring cannot be worked out."""


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict = field(default_factory=dict, hash=False, compare=False)

    def value(self, key):
        if key not in self.params:
            raise WiringError(f"device {self.name} has no {key}")
        return parse_value(self.params[key])


@dataclass
class Subckt:
    name: str
    ports: tuple
    devices: list
    resistors: list


@dataclass
class Unit:
    """Fingers of one schematic device that share their diffusion pieces."""

    device: Device
    index: int
    fingers: list
    drain: set
    gate: set
    source: set

    def node(self, terminal):
        return f"{self.device.name}_{self.index}_{terminal}"

    def pieces(self, terminal):
        return {"d": self.drain, "g": self.gate, "s": self.source}[terminal]


@dataclass
class Wiring:
    """Units, the reduced resistor mesh among their terminals and the ports, each terminal's
    resistance to its port with every other terminal open, and each terminal's node in the mesh."""

    cell: Subckt
    units: list
    mesh: list
    terminals: dict
    nodes: dict


def parse_value(text):
    """A SPICE number with an optional scale suffix; quotes around it are dropped."""
    try:
        return spice.parse_value(text)
    except spice.SpiceError as error:
        raise WiringError(str(error)) from None


def _cards(path):
    try:
        return spice.cards(path)
    except spice.SpiceError as error:
        raise WiringError(str(error)) from None


def read_subckt(path, name):
    """Ports, transistors and resistors of subcircuit `name`; capacitors are skipped."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no netlist at {path}")

    # find the subcircuit
    cards = _cards(path)
    start = next((index for index, (_, fields) in enumerate(cards)
                  if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name), None)
    if start is None:
        raise WiringError(f"{path.name} holds no .subckt {name}")
    ports = tuple(cards[start][1][2:])
    if not ports:
        raise WiringError(f"{path.name}: .subckt {name} has no ports")

    # read its cards up to .ends
    devices, resistors = [], []
    for number, fields in cards[start + 1:]:
        card = fields[0][0].upper()
        text = " ".join(fields)
        if fields[0].lower() == ".ends":
            break
        if card == "X":
            if len(fields) < 6 or any("=" not in field for field in fields[6:]) or "=" in fields[5]:
                raise WiringError(f"{path.name} line {number} is not NAME D G S B MODEL PARAMS: {text!r}")
            params = dict(field.split("=", 1) for field in fields[6:])
            devices.append(Device(fields[0], *fields[1:5], fields[5], params))
        elif card == "R":
            if len(fields) != 4:
                raise WiringError(f"{path.name} line {number} is not NAME A B VALUE: {text!r}")
            ohms = parse_value(fields[3])
            if not (math.isfinite(ohms) and ohms > 0):
                raise WiringError(f"{path.name} line {number} has no positive resistance: {text!r}")
            resistors.append((fields[1], fields[2], ohms))
        elif card != "C":
            raise WiringError(f"{path.name} line {number} is not a transistor, resistor or capacitor: {text!r}")
    else:
        raise WiringError(f"{path.name}: .subckt {name} has no .ends")
    if not devices:
        raise WiringError(f"{path.name}: .subckt {name} holds no transistors")
    return Subckt(name, ports, devices, resistors)


def reduce(resistors, keep):
    """Conductance matrix of a resistor network seen from the `keep` nodes.

    Every other node is eliminated exactly (Schur complement of the nodal matrix), so shared
    pieces stay shared. Parts of the network that reach no kept node are dropped.
    """
    keep = list(keep)
    if len(set(keep)) != len(keep):
        raise WiringError(f"kept nodes repeat: {keep}")

    # number the nodes, kept ones first
    index = {node: number for number, node in enumerate(keep)}
    for first, second, ohms in resistors:
        if not (math.isfinite(ohms) and ohms > 0):
            raise WiringError(f"resistor {first}-{second} of {ohms} ohm is not a positive resistance")
        for node in (first, second):
            index.setdefault(node, len(index))

    # build the nodal conductance matrix
    size = len(index)
    matrix = np.zeros((size, size))
    for first, second, ohms in resistors:
        if first == second:
            continue
        a, b = index[first], index[second]
        conductance = 1.0 / ohms
        matrix[a, a] += conductance
        matrix[b, b] += conductance
        matrix[a, b] -= conductance
        matrix[b, a] -= conductance

    # drop the nodes whose part of the network holds no kept node, which would leave it singular
    reached = _reached(matrix, range(len(keep)))
    inner = [node for node in range(len(keep), size) if node in reached]
    kept = list(range(len(keep)))

    # eliminate the inner nodes
    block = matrix[np.ix_(kept, kept)]
    if inner:
        coupling = matrix[np.ix_(kept, inner)]
        block = block - coupling @ np.linalg.solve(matrix[np.ix_(inner, inner)], coupling.T)
    if not np.all(np.isfinite(block)):
        raise WiringError("the reduced network holds NaN or infinite conductances")

    # check that no current leaks away in the elimination, as a badly conditioned solve would let it
    scale = max(float(np.max(np.diag(matrix), initial=0.0)), OPEN_SIEMENS)
    if np.any(np.abs(block.sum(axis=1)) > 1e-9 * scale):
        raise WiringError("the reduced network loses current; its conductances span too wide a range")
    return block


def _reached(matrix, starts):
    reached = set(starts)
    frontier = list(starts)
    while frontier:
        node = frontier.pop()
        for other in np.flatnonzero(matrix[node]):
            if other not in reached:
                reached.add(int(other))
                frontier.append(int(other))
    return reached


def resistance(resistors, first, second):
    """Resistance between two nodes, with every other node open."""
    if first == second:
        raise WiringError(f"a resistance needs two nodes, got {first} twice")
    conductance = -reduce(resistors, [first, second])[0, 1]
    if conductance <= 0:
        raise WiringError(f"no resistor path from {first} to {second}")
    return 1.0 / conductance


def mesh(resistors, keep, floating=()):
    """Resistors among the kept nodes equal to the network at DC, as (first, second, ohms).

    A kept node that ends up with no resistor raises, unless it is listed in `floating`.
    """
    keep = list(keep)
    block = reduce(resistors, keep)
    out = []
    for a in range(len(keep)):
        for b in range(a + 1, len(keep)):
            conductance = -block[a, b]
            if conductance > OPEN_SIEMENS:
                out.append((keep[a], keep[b], 1.0 / conductance))
    touched = {node for first, second, _ in out for node in (first, second)}
    loose = [node for node in keep if node not in touched and node not in floating]
    if loose:
        raise WiringError(f"no resistor path from {', '.join(loose)} to any other terminal or port")
    return out


def units(schematic, extracted, fingers):
    """The extracted fingers of every schematic device, grouped into units of `fingers` fingers.

    A finger belongs to the schematic device with its gate net and its two diffusion nets, and is
    oriented by them; fingers that share a diffusion piece form one unit.
    """
    if fingers < 1:
        raise WiringError(f"a unit needs one finger or more, got {fingers}")
    out, claimed = [], {}
    for device in schematic.devices:
        if device.drain.lower() == device.source.lower():
            raise WiringError(f"{device.name} has its drain and source on {device.drain}, so its fingers cannot be oriented")
        nets = {device.drain.lower(), device.source.lower()}

        # find and orient its fingers
        matched = []
        for finger in extracted.devices:
            sides = {net_of(finger.drain).lower(), net_of(finger.source).lower()}
            if net_of(finger.gate).lower() != device.gate.lower() or sides != nets:
                continue
            if finger.name in claimed:
                raise WiringError(f"extracted {finger.name} fits both {claimed[finger.name]} and {device.name}")
            claimed[finger.name] = device.name
            if net_of(finger.source).lower() != device.source.lower():
                finger = Device(finger.name, finger.source, finger.gate, finger.drain, finger.bulk,
                                finger.model, finger.params)
            matched.append(finger)
        if not matched:
            raise WiringError(f"no extracted finger has the nets of {device.name}")

        # group fingers that share a diffusion piece
        owner = {}
        groups = []
        for finger in matched:
            joined = {owner[piece] for piece in (finger.drain, finger.source) if piece in owner}
            group = [finger] + [member for number in sorted(joined) for member in groups[number]]
            for number in joined:
                groups[number] = []
            groups.append(group)
            for member in group:
                owner[member.drain] = owner[member.source] = len(groups) - 1
        groups = [group for group in groups if group]

        # check the groups against the schematic device
        count = int(round(device.value("ng")))
        sizes = sorted(len(group) for group in groups)
        if any(size != fingers for size in sizes) or len(matched) != count:
            raise WiringError(f"{device.name} has {len(matched)} extracted fingers in units of {sizes}, "
                              f"expected {count // fingers} units of {fingers}")
        width = sum(finger.value("w") for finger in matched)
        if not math.isclose(width, device.value("w"), rel_tol=1e-6):
            raise WiringError(f"{device.name}: extracted fingers add up to {width * 1e6:.4g} um, "
                              f"expected {device.value('w') * 1e6:.4g} um")
        lengths = {finger.value("l") for finger in matched}
        if any(not math.isclose(length, device.value("l"), rel_tol=1e-6) for length in lengths):
            raise WiringError(f"{device.name}: extracted lengths {sorted(lengths)} differ from the schematic's")

        # number the units in the order of their first finger in the extracted netlist
        order = {finger.name: number for number, finger in enumerate(extracted.devices)}
        groups.sort(key=lambda group: min(order[finger.name] for finger in group))
        for number, group in enumerate(groups, start=1):
            out.append(Unit(device, number, group, {finger.drain for finger in group},
                            {finger.gate for finger in group}, {finger.source for finger in group}))

    # every other extracted device must be a dummy with all terminals on one net
    for finger in extracted.devices:
        nets = {net_of(node).lower() for node in (finger.drain, finger.gate, finger.source)}
        if finger.name not in claimed and len(nets) > 1:
            raise WiringError(f"extracted {finger.name} on nets {sorted(nets)} fits no schematic device")
    return out


def unit_wiring(schematic, extracted, fingers):
    """The units of a cell and its extracted network reduced onto their terminals and the ports.

    Each unit terminal's pieces are tied into one node first, since the schematic unit has one
    drain, gate and source. That tie is the only approximation: the rest of the network, shared
    pieces included, is reduced exactly. Bulk pieces are eliminated, so the units' bulks go to the
    schematic's bulk port.
    """
    if tuple(port.lower() for port in schematic.ports) != tuple(port.lower() for port in extracted.ports):
        raise WiringError(f"schematic ports {schematic.ports} differ from extracted ports {extracted.ports}")
    found = units(schematic, extracted, fingers)
    ports = {port.lower(): port for port in extracted.ports}

    # tie each unit terminal's pieces into one node, or onto its port where a piece is the port;
    # terminals that share a piece (a gate strap over two units) share the node
    parent, rename, nodes = {}, {}, {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for unit in found:
        for terminal in TERMINALS:
            pieces = unit.pieces(terminal)
            nets = {net_of(piece).lower() for piece in pieces}
            if len(nets) != 1 or next(iter(nets)) not in ports:
                raise WiringError(f"{unit.node(terminal)} is on {sorted(nets)}, not on one port's net")
            port = ports[next(iter(nets))]
            node = port if port in pieces else unit.node(terminal)
            for piece in pieces:
                joined = [root(rename.get(piece, node)), root(node)]
                if joined[0] != joined[1]:
                    # a port stays the root of its set
                    low, high = sorted(joined, key=lambda name: name in extracted.ports)
                    parent[low] = high
                rename.setdefault(piece, node)
            nodes[unit.node(terminal)] = (node, port)
    rename = {piece: root(node) for piece, node in rename.items()}
    nodes = {name: (root(node), port) for name, (node, port) in nodes.items()}
    resistors = [(rename.get(first, first), rename.get(second, second), ohms)
                 for first, second, ohms in extracted.resistors]
    resistors = [resistor for resistor in resistors if resistor[0] != resistor[1]]

    # reduce onto the unit terminals and the ports
    inner = list(dict.fromkeys(node for node, port in nodes.values() if node != port))
    reduced = mesh(resistors, list(extracted.ports) + inner, floating=extracted.ports)

    # resistance of each terminal to its port, 0 for one that lies on the port
    terminals = {name: resistance(resistors, node, port) if node != port else 0.0
                 for name, (node, port) in nodes.items()}
    return Wiring(schematic, found, reduced, terminals, {name: node for name, (node, _) in nodes.items()})


def unit_subckt(wiring):
    """The schematic cell split into its units, with the reduced wiring as resistors."""
    cell = wiring.cell
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for unit in wiring.units:
        device = unit.device
        if device.bulk not in cell.ports:
            raise WiringError(f"{device.name} has its bulk on {device.bulk}, not on a port")
        count = round(device.value("ng")) // len(unit.fingers)
        params = dict(device.params)
        params["w"] = f"{device.value('w') / count * 1e6:.6g}u"
        params["ng"] = str(len(unit.fingers))
        text = " ".join(f"{key}={value}" for key, value in params.items())
        drain, gate, source = (wiring.nodes[unit.node(terminal)] for terminal in TERMINALS)
        lines.append(f"{device.name}_{unit.index} {drain} {gate} {source} {device.bulk} {device.model} {text}")
    for number, (first, second, ohms) in enumerate(wiring.mesh):
        lines.append(f"Rm{number} {first} {second} {ohms:.9g}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"
