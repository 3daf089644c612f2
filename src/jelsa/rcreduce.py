# Reduced rc netlist

import argparse
import itertools
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from jelsa.rcnetlist import MergeError, read

PIECE = re.compile(r"^(.+?)__([nt]\d+)$")
TERMINALS = ("d", "g", "s", "b")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd", "sa": "sb", "sb": "sa"}
AVERAGED = ("ad", "as", "pd", "ps")
MULTIPLIERS = ("m", "mult")
DEFAULT_MAX_OHMS = 2000.0


class ReduceError(Exception):
    pass


@dataclass
class Finger:
    name: str
    nodes: list
    model: str
    parameters: dict
    where: str
    device: object = None


@dataclass
class Group:
    key: tuple
    fingers: list = field(default_factory=list)
    joined_ohms: dict = field(default_factory=dict)


def progress(message):
    print(f"rcreduce: {message}", flush=True)


def net_of(node):
    found = PIECE.match(node)
    return found.group(1) if found else node


def check_input(netlist):
    for resistor in netlist.resistors:
        if resistor.value <= 0:
            raise ReduceError(f"{resistor.where}: resistor {resistor.name} has the value {resistor.value:g}")
        first, second = (net_of(node) for node in resistor.nodes)
        if first != second:
            raise ReduceError(f"{resistor.where}: resistor {resistor.name} joins nets {first} and {second}")
    for device in netlist.devices:
        if len(device.nodes) != 4:
            raise ReduceError(f"{device.where}: device {device.name} has {len(device.nodes)} terminals, not 4")
        for key in ("w", "l"):
            if key not in device.parameters:
                raise ReduceError(f"{device.where}: device {device.name} has no {key}")
    for capacitor in netlist.capacitors:
        if capacitor.nodes[0] == capacitor.nodes[1]:
            raise ReduceError(f"{capacitor.where}: capacitor {capacitor.name} has both ends on {capacitor.nodes[0]}")


class Pieces:
    """Effective resistance between the pieces of each net, from its resistors."""

    def __init__(self, netlist):
        members = defaultdict(set)
        for node in self.nodes_of(netlist):
            members[net_of(node)].add(node)
        self.index, self.impedance = {}, {}
        for net, nodes in members.items():
            nodes = sorted(nodes)
            self.index.update({node: (net, position) for position, node in enumerate(nodes)})
            self.impedance[net] = numpy.zeros((len(nodes), len(nodes)))
        for resistor in netlist.resistors:
            (net, first), (_, second) = (self.index[node] for node in resistor.nodes)
            laplacian = self.impedance[net]
            conductance = 1.0 / resistor.value
            laplacian[first, first] += conductance
            laplacian[second, second] += conductance
            laplacian[first, second] -= conductance
            laplacian[second, first] -= conductance

        # Invert each net's conductance matrix with its first piece as the reference
        for net, laplacian in self.impedance.items():
            size = len(laplacian)
            impedance = numpy.zeros((size, size))
            if size > 1:
                reduced = laplacian[1:, 1:]
                if numpy.linalg.matrix_rank(reduced) < size - 1:
                    raise ReduceError(f"{netlist.path}: the resistors of net {net} leave it in more than one part")
                impedance[1:, 1:] = numpy.linalg.inv(reduced)
            self.impedance[net] = impedance

    @staticmethod
    def nodes_of(netlist):
        yield from netlist.ports
        for element in netlist.devices + netlist.resistors + netlist.capacitors:
            yield from element.nodes

    def ohms(self, first, second):
        (net, one), (other_net, two) = self.index[first], self.index[second]
        if net != other_net:
            raise ReduceError(f"pieces {first} and {second} lie on different nets")
        impedance = self.impedance[net]
        return float(impedance[one, one] + impedance[two, two] - 2 * impedance[one, two])

    def spread(self, nodes):
        return max((self.ohms(first, second) for first, second in itertools.combinations(sorted(nodes), 2)),
                   default=0.0)


def orient(device):
    """The device as a finger whose drain lies on the first of its two channel nets in name order."""
    drain, gate, source, bulk = device.nodes
    parameters = dict(device.parameters)
    if net_of(drain) > net_of(source):
        drain, source = source, drain
        parameters = {SWAPPED.get(key, key): value for key, value in parameters.items()}
    return Finger(device.name, [drain, gate, source, bulk], device.model, parameters, device.where, device)


def finger_groups(netlist):
    """Devices that can share one instance: same model and size, and the same nets at every terminal."""
    groups = {}
    for device in netlist.devices:
        finger = orient(device)
        drain, gate, source, bulk = (net_of(node) for node in finger.nodes)
        multipliers = {key: finger.parameters.get(key, 1.0) for key in MULTIPLIERS}

        # Keep apart a device with drain and source on one net, or one whose multipliers disagree
        if drain == source or multipliers["m"] != multipliers["mult"]:
            key = ("alone", device.name)
        else:
            fixed = tuple(sorted((key, value) for key, value in finger.parameters.items()
                                 if key not in AVERAGED and key not in MULTIPLIERS))
            key = (finger.model.lower(), fixed, drain, gate, source, bulk)
        groups.setdefault(key, Group(key)).fingers.append(finger)
    return list(groups.values())


class Classes:
    """Union-find over the pieces, with a way to take back the last unions."""

    def __init__(self):
        self.parent = {}

    def root(self, node):
        start, steps = node, 0
        while self.parent.get(node, node) != node:
            steps += 1
            if steps > len(self.parent):
                raise ReduceError(f"piece {start} found no root within {len(self.parent)} steps, "
                                  f"the number of joined pieces")
            node = self.parent[node]
        return node

    def join(self, first, second, undo):
        first, second = self.root(first), self.root(second)
        if first != second:
            self.parent[second] = first
            undo.append(second)
        return first

    def members(self, nodes):
        found = defaultdict(set)
        for node in nodes:
            found[self.root(node)].add(node)
        return found


def choose_merges(groups, pieces, all_nodes, max_ohms):
    """Join the terminal pieces of each group's fingers where no two pieces of a class lie over max_ohms apart."""
    classes = Classes()
    merged, kept = [], []
    candidates = [group for group in groups if len(group.fingers) > 1]
    for group in candidates:
        group.joined_ohms = {terminal: pieces.spread({finger.nodes[index] for finger in group.fingers})
                             for index, terminal in enumerate(TERMINALS)}
    for group in sorted(candidates, key=lambda group: (max(group.joined_ohms.values()), group.fingers[0].name)):
        undo = []
        for index in range(4):
            first = group.fingers[0].nodes[index]
            for finger in group.fingers[1:]:
                classes.join(first, finger.nodes[index], undo)

        # Check every class that grew, since a piece can carry the terminals of two groups
        touched = {classes.root(finger.nodes[index]) for finger in group.fingers for index in range(4)}
        spread = max(pieces.spread(nodes) for root, nodes in classes.members(all_nodes).items() if root in touched)
        if spread > max_ohms:
            for node in undo:
                classes.parent.pop(node)
            kept.append((group, spread))
        else:
            merged.append(group)
    return classes, merged, kept


def representative(nodes, ports):
    """A class's name: a port, else the net's own name, else the first piece."""
    for node in sorted(nodes):
        if node in ports:
            return node
    for node in sorted(nodes):
        if node == net_of(node):
            return node
    return sorted(nodes)[0]


def merged_devices(groups, merged, rename):
    """One line per instance: the fingers of a merged group become one instance with m and mult."""
    lines = []
    taken = {id(group) for group in merged}
    for group in groups:
        fingers = group.fingers if id(group) in taken else []
        if not fingers:
            for finger in group.fingers:
                device = finger.device
                lines.append((device.name, [rename[node] for node in device.nodes], device.model, device.parameters))
            continue
        nodes = [rename[node] for node in fingers[0].nodes]
        for finger in fingers[1:]:
            if [rename[node] for node in finger.nodes] != nodes:
                raise ReduceError(f"{finger.where}: finger {finger.name} did not join {fingers[0].name}")
        count = sum(finger.parameters.get("m", 1.0) for finger in fingers)
        parameters = dict(fingers[0].parameters)
        for key in AVERAGED:
            if key in parameters:
                parameters[key] = sum(finger.parameters[key] * finger.parameters.get("m", 1.0)
                                      for finger in fingers) / count
        parameters["m"] = parameters["mult"] = count
        lines.append((fingers[0].name, nodes, fingers[0].model, parameters))
    return lines


def eliminate(resistors, protected):
    """Remove every unprotected node of a resistor network, exactly: chains, stars and dangling ends."""
    adjacent = defaultdict(dict)
    for first, second, ohms in resistors:
        if first == second:
            continue
        conductance = 1.0 / ohms
        adjacent[first][second] = adjacent[first].get(second, 0.0) + conductance
        adjacent[second][first] = adjacent[second].get(first, 0.0) + conductance
    free = {node for node in adjacent if node not in protected}

    # Bound the loop by the free node count, since each step removes one node
    limit, steps = len(free), 0
    while free:
        steps += 1
        if steps > limit:
            raise ReduceError(f"node elimination stopped after {limit} steps, the number of free nodes, "
                              f"with {len(free)} left")
        node = min(free, key=lambda name: (len(adjacent[name]), name))
        free.discard(node)
        neighbours = adjacent.pop(node)
        total = sum(neighbours.values())
        for other in neighbours:
            del adjacent[other][node]
        for (first, one), (second, two) in itertools.combinations(sorted(neighbours.items()), 2):
            conductance = one * two / total
            adjacent[first][second] = adjacent[first].get(second, 0.0) + conductance
            adjacent[second][first] = adjacent[second].get(first, 0.0) + conductance
    found = []
    for first in sorted(adjacent):
        for second, conductance in sorted(adjacent[first].items()):
            if first < second:
                found.append((first, second, 1.0 / conductance))
    return found


def number_text(value):
    return f"{value:.6g}"


def reduce(input_path, output, max_ohms=DEFAULT_MAX_OHMS):
    try:
        netlist = read(input_path)
    except MergeError as error:
        raise ReduceError(str(error)) from None
    check_input(netlist)
    farads = sum(capacitor.value for capacitor in netlist.capacitors)
    all_nodes = set(Pieces.nodes_of(netlist))
    progress(f"read {input_path}: {len(netlist.devices)} devices, {len(netlist.resistors)} resistors, "
             f"{len(all_nodes)} nodes, {farads * 1e15:.1f} fF")

    # Join the pieces of the fingers of each device
    pieces = Pieces(netlist)
    groups = finger_groups(netlist)
    classes, merged, kept = choose_merges(groups, pieces, all_nodes, max_ohms)
    rename = {}
    for nodes in classes.members(all_nodes).values():
        name = representative(nodes, set(netlist.ports))
        rename.update({node: name for node in nodes})
    for group in merged:
        joined = ", ".join(f"{terminal} {group.joined_ohms[terminal]:.4g}" for terminal in TERMINALS)
        progress(f"merged {len(group.fingers)} fingers into {group.fingers[0].name} "
                 f"({group.fingers[0].model}, w {group.fingers[0].parameters['w']:g}, "
                 f"l {group.fingers[0].parameters['l']:g}), pieces joined across up to ohms: {joined}")
    for group, spread in kept:
        progress(f"kept {len(group.fingers)} fingers of {group.fingers[0].name} apart: their pieces lie up to "
                 f"{spread:.4g} ohms apart, over {max_ohms:g}")

    # Place the devices, then reduce the resistors around their terminals and the capacitors
    devices = merged_devices(groups, merged, rename)
    capacitors = [(capacitor.name, rename[capacitor.nodes[0]], rename[capacitor.nodes[1]], capacitor.value)
                  for capacitor in netlist.capacitors]
    for name, first, second, _ in capacitors:
        if first == second:
            raise ReduceError(f"capacitor {name} has both ends on {first} after the fingers were merged")
    protected = set(netlist.ports)
    protected.update(node for _, nodes, _, _ in devices for node in nodes)
    protected.update(node for _, first, second, _ in capacitors for node in (first, second))
    resistors = eliminate([(rename[resistor.nodes[0]], rename[resistor.nodes[1]], resistor.value)
                           for resistor in netlist.resistors], protected)

    # Write the netlist
    lines = [f"* {netlist.cell} reduced by python -m jelsa.rcreduce from {input_path}",
             f".subckt {netlist.cell} {' '.join(netlist.ports)}"]
    for name, nodes, model, parameters in devices:
        settings = " ".join(f"{key}={number_text(value)}" for key, value in parameters.items())
        lines.append(f"{name} {' '.join(nodes)} {model} {settings}")
    for index, (first, second, ohms) in enumerate(resistors):
        lines.append(f"R{index} {first} {second} {number_text(ohms)}")
    for name, first, second, value in capacitors:
        lines.append(f"{name} {first} {second} {number_text(value)}")
    lines.append(f".ends {netlist.cell}")
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")
    nodes = set(netlist.ports) | protected | {node for first, second, _ in resistors for node in (first, second)}
    progress(f"wrote {output}: {len(devices)} devices, {len(resistors)} resistors, {len(nodes)} nodes, "
             f"{sum(value for *_, value in capacitors) * 1e15:.1f} fF")
    return devices, resistors, capacitors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jelsa.rcreduce",
                                     description="Reduce an rc netlist: merge device fingers and remove "
                                                 "resistor nodes that carry no terminal, capacitor or port.")
    parser.add_argument("netlist", help="the rc netlist that python -m jelsa.rcnetlist writes")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--max-ohms", type=float, default=DEFAULT_MAX_OHMS,
                        help="largest resistance between two pieces that merged fingers may join "
                             f"(default {DEFAULT_MAX_OHMS:g})")
    arguments = parser.parse_args(argv)
    try:
        reduce(arguments.netlist, arguments.output, arguments.max_ohms)
    except (ReduceError, OSError) as error:
        print(f"rcreduce: ERROR {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
