# Extracted rc netlist merge

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgta])?", re.I)
PIECE = re.compile(r"^(.+?)\.([nt]\d+)$")


class MergeError(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    where: str
    model: str = ""
    parameters: dict = field(default_factory=dict)
    text: str = ""
    value: float = 0.0


@dataclass
class Netlist:
    path: Path
    cell: str = ""
    ports: list = field(default_factory=list)
    where: str = ""
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def progress(message):
    print(f"rcnetlist: {message}", flush=True)


def number(word):
    found = NUMBER.fullmatch(word)
    if not found:
        return None
    return float(found.group(1)) * SCALES.get((found.group(2) or "").lower(), 1.0)


def cards(path):
    """Logical lines with their first line number; Magic's '$' remarks are dropped."""
    try:
        lines = Path(path).read_text(errors="replace").split("\n")
    except OSError as error:
        raise MergeError(f"{path}: {error.strerror}") from None
    joined = []
    for line_number, line in enumerate(lines, 1):
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+"):
            if not joined:
                raise MergeError(f"{path}:{line_number}: continuation with no card before it")
            joined[-1][1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append([line_number, line.strip()])
    return joined


def read(path):
    netlist = Netlist(Path(path))
    inside = False
    for line_number, text in cards(path):
        where = f"{path}:{line_number}"
        words = text.split()
        head = words[0].lower()

        # Read the subcircuit cards
        if head == ".subckt":
            if netlist.cell:
                raise MergeError(f"{where}: a second subcircuit, {words[1] if len(words) > 1 else ''}")
            if len(words) < 2:
                raise MergeError(f"{where}: .subckt with no name")
            netlist.cell, netlist.ports, netlist.where, inside = words[1], words[2:], where, True
            continue
        if head == ".ends":
            if not inside:
                raise MergeError(f"{where}: .ends outside a subcircuit")
            inside = False
            continue
        if not inside:
            raise MergeError(f"{where}: '{text[:60]}' is outside the subcircuit")

        # Read resistors and capacitors
        if head[0] in "rc":
            value = number(words[3]) if len(words) == 4 else None
            if value is None or value < 0:
                raise MergeError(f"{where}: can't read '{text[:60]}' as NAME NODE NODE VALUE")
            element = Element(words[0], words[1:3], where, value=value)
            (netlist.resistors if head[0] == "r" else netlist.capacitors).append(element)
            continue

        # Read kit devices
        if head[0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            settings = [word for word in words[1:] if "=" in word]
            if len(plain) < 3 or words[len(plain)] != plain[-1]:
                raise MergeError(f"{where}: can't read '{text[:60]}' as a device")
            parameters = {}
            for setting in settings:
                key, _, word = setting.partition("=")
                parameters[key.lower()] = number(word)
                if parameters[key.lower()] is None:
                    raise MergeError(f"{where}: can't read the value of {key} in '{text[:60]}'")
            netlist.devices.append(Element(words[0], plain[:-1], where, model=plain[-1], parameters=parameters,
                                           text=" ".join(settings)))
            continue
        raise MergeError(f"{where}: can't read '{text[:60]}'")
    if not netlist.cell:
        raise MergeError(f"{path}: no .subckt")
    if inside:
        raise MergeError(f"{path}: .subckt {netlist.cell} has no .ends")
    return netlist


def net_of(node):
    found = PIECE.match(node)
    return found.group(1) if found else node


def same_size(first, second):
    if first.keys() != second.keys():
        return False
    return all(abs(first[key] - second[key]) <= 1e-9 * max(1.0, abs(first[key])) for key in first)


def describe(device):
    return f"{device.name} ({device.where}) {device.model} {device.text}"


def check_circuit(rc, c):
    if [port.lower() for port in rc.ports] != [port.lower() for port in c.ports]:
        raise MergeError(f"{rc.where}: ports {' '.join(rc.ports)} differ from {' '.join(c.ports)} ({c.where})")
    if rc.cell.lower() != c.cell.lower():
        raise MergeError(f"{rc.where}: cell {rc.cell} differs from {c.cell} ({c.where})")
    if len(rc.devices) != len(c.devices):
        raise MergeError(f"{rc.path} has {len(rc.devices)} devices, {c.path} has {len(c.devices)}")
    for first, second in zip(rc.devices, c.devices):
        if (first.model.lower() != second.model.lower() or len(first.nodes) != len(second.nodes)
                or not same_size(first.parameters, second.parameters)):
            raise MergeError(f"device {describe(first)} differs from {describe(second)}")
    if not c.capacitors:
        raise MergeError(f"{c.path} holds no capacitor")
    if c.resistors:
        raise MergeError(f"{c.resistors[0].where}: the c netlist holds resistor {c.resistors[0].name}, which the merge can't place")


def map_nets(rc, c):
    """{rc net: c net}, from the ports and from the terminals of the devices, which Magic writes in the same order."""
    for resistor in rc.resistors:
        if net_of(resistor.nodes[0]) != net_of(resistor.nodes[1]):
            raise MergeError(f"{resistor.where}: resistor {resistor.name} joins nets {net_of(resistor.nodes[0])} "
                             f"and {net_of(resistor.nodes[1])}")
    forward, backward = {}, {}

    def join(c_net, rc_net, where):
        known = forward.setdefault(c_net.lower(), (rc_net, where))
        if known[0] != rc_net:
            raise MergeError(f"{where}: net {c_net} of the c netlist is {rc_net} here and {known[0]} at {known[1]}")
        known = backward.setdefault(rc_net, (c_net, where))
        if known[0].lower() != c_net.lower():
            raise MergeError(f"{where}: rc net {rc_net} is {c_net} here and {known[0]} at {known[1]}")

    for rc_port, c_port in zip(rc.ports, c.ports):
        join(c_port, rc_port, rc.where)
    for rc_device, c_device in zip(rc.devices, c.devices):
        for rc_node, c_node in zip(rc_device.nodes, c_device.nodes):
            join(c_node, net_of(rc_node), f"{rc_device.where} ({c_device.where})")

    # Match nets that touch only capacitors by name
    rc_nets = {net_of(node).lower(): net_of(node) for element in rc.devices + rc.resistors for node in element.nodes}
    for capacitor in c.capacitors:
        for node in capacitor.nodes:
            if node.lower() in forward:
                continue
            if node.lower() not in rc_nets:
                raise MergeError(f"{capacitor.where}: net {node} of the c netlist is missing from {rc.path}")
            join(node, rc_nets[node.lower()], capacitor.where)

    names = {}
    for c_net, (rc_net, _) in forward.items():
        names[rc_net] = backward[rc_net][0]
    lost = sorted(set(rc_nets.values()) - set(names))
    if lost:
        raise MergeError(f"{rc.path}: net {lost[0]} meets no device or port of the c netlist")
    return names


def piece_names(rc, names):
    """{rc node: merged name}. The bare node keeps the net's name, or else the piece with most of Magic's capacitance."""
    pieces = defaultdict(set, {port: {port} for port in rc.ports})
    for element in rc.devices + rc.resistors:
        for node in element.nodes:
            pieces[net_of(node)].add(node)
    # Check that the resistors hold each net together
    group = {node: node for nodes in pieces.values() for node in nodes}

    # Bound the search by the node count, which no path in the forest can exceed
    limit = len(group)

    def root(node):
        start, steps = node, 0
        while group[node] != node:
            steps += 1
            if steps > limit:
                raise MergeError(f"{rc.path}: node {start} found no root within {limit} steps, the number of nodes")
            group[node] = group[group[node]]
            node = group[node]
        return node

    for resistor in rc.resistors:
        group[root(resistor.nodes[0])] = root(resistor.nodes[1])
    for net, nodes in pieces.items():
        parts = {root(node) for node in nodes}
        if len(parts) > 1:
            raise MergeError(f"{rc.path}: the resistors of net {net} leave it in {len(parts)} parts")

    held = defaultdict(float)
    for capacitor in rc.capacitors:
        for node in capacitor.nodes:
            held[node] += capacitor.value

    renamed, main = {}, {}
    for net, nodes in pieces.items():
        name = names[net]
        first = net if net in nodes else max(sorted(nodes), key=lambda node: held[node])
        main[name.lower()] = name
        for node in nodes:
            renamed[node] = name if node == first else f"{name}__{PIECE.match(node).group(2)}"
    taken = defaultdict(list)
    for node, name in renamed.items():
        taken[name.lower()].append(node)
    for name, nodes in taken.items():
        if len(nodes) > 1:
            raise MergeError(f"{rc.path}: nodes {' and '.join(sorted(nodes))} would both be named {name}")
    return renamed, main


def merge(rc_path, c_path, output):
    rc, c = read(rc_path), read(c_path)
    progress(f"read {rc_path}: {len(rc.devices)} devices, {len(rc.resistors)} resistors, "
             f"{sum(element.value for element in rc.capacitors) * 1e15:.1f} fF")
    progress(f"read {c_path}: {len(c.devices)} devices, {sum(element.value for element in c.capacitors) * 1e15:.1f} fF")

    # Match the circuits and their nets
    check_circuit(rc, c)
    names = map_nets(rc, c)
    renamed, main = piece_names(rc, names)

    # Write the devices and resistors of the rc netlist
    lines = [f"* {rc.cell} with wire resistance, written by python -m jelsa.rcnetlist from {rc_path} and {c_path}",
             f".subckt {rc.cell} {' '.join(c.ports)}"]
    for device in rc.devices:
        lines.append(" ".join([device.name, *(renamed[node] for node in device.nodes), device.model, device.text]))
    for resistor in rc.resistors:
        first, second = (renamed[node] for node in resistor.nodes)
        lines.append(f"{resistor.name} {first} {second} {resistor.value:.6g}")

    # Place the c netlist's capacitors between the main pieces
    farads = 0.0
    for capacitor in c.capacitors:
        first, second = (main[node.lower()] for node in capacitor.nodes)
        if first.lower() == second.lower():
            raise MergeError(f"{capacitor.where}: capacitor {capacitor.name} has both ends on {first}")
        lines.append(f"{capacitor.name} {first} {second} {capacitor.value:.6g}")
        farads += capacitor.value
    lines.append(f".ends {rc.cell}")

    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")
    progress(f"wrote {output}: {len(rc.devices)} devices, {len(rc.resistors)} resistors, "
             f"{len(c.capacitors)} capacitors, {farads * 1e15:.1f} fF")
    return farads


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jelsa.rcnetlist",
                                     description="Merge Magic's rc netlist with the capacitors of the c netlist.")
    parser.add_argument("rc", help="Magic's flat rc netlist")
    parser.add_argument("c", help="the c netlist that signoff extracts")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        merge(arguments.rc, arguments.c, arguments.output)
    except MergeError as error:
        print(f"rcnetlist: ERROR {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
