# rc netlist reduction tests

import itertools
import random
from pathlib import Path

import numpy
import pytest

from jelsa import rcnetlist, rcreduce

CASE = Path(__file__).resolve().parent / "cases" / "rcreduce"


def reduced(tmp_path, name="network.spice", text=None, max_ohms=rcreduce.DEFAULT_MAX_OHMS):
    source = CASE / name
    if text is not None:
        source = tmp_path / name
        source.write_text(text)
    output = tmp_path / "reduced.spice"
    rcreduce.reduce(source, output, max_ohms)
    return rcnetlist.read(output)


def resistors_of(netlist):
    return {frozenset(element.nodes): element.value for element in netlist.resistors}


def effective_ohms(resistors, first, second):
    """Effective resistance between two nodes of a resistor list, by solving the network."""
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)})
    index = {node: position for position, node in enumerate(nodes)}
    laplacian = numpy.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        i, j = index[a], index[b]
        laplacian[i, i] += 1 / ohms
        laplacian[j, j] += 1 / ohms
        laplacian[i, j] -= 1 / ohms
        laplacian[j, i] -= 1 / ohms
    current = numpy.zeros(len(nodes))
    current[index[first]], current[index[second]] = 1.0, -1.0
    keep = [position for position in range(len(nodes)) if position != index[second]]
    volts = numpy.linalg.solve(laplacian[numpy.ix_(keep, keep)], current[keep])
    return volts[keep.index(index[first])]


def test_chain_becomes_one_resistor(tmp_path):
    print("IN, 10, 20 and a star of 30 and 40 ohms: the chain folds into 30 ohms before the star")
    found = resistors_of(reduced(tmp_path))
    assert found[frozenset({"IN", "IN__t1"})] == pytest.approx(82.5, abs=1e-9)
    assert found[frozenset({"IN", "IN__t2"})] == pytest.approx(110.0, abs=1e-9)
    assert found[frozenset({"IN__t1", "IN__t2"})] == pytest.approx(110.0, abs=1e-9)


def test_star_becomes_its_mesh(tmp_path):
    print("a star of 100, 200 and 400 ohms: each mesh resistor is Ra Rb (1/Ra + 1/Rb + 1/Rc)")
    found = resistors_of(reduced(tmp_path))
    assert found[frozenset({"mid__t0", "mid__t1"})] == pytest.approx(350.0, abs=1e-9)
    assert found[frozenset({"mid__t0", "mid"})] == pytest.approx(700.0, abs=1e-9)
    assert found[frozenset({"mid__t1", "mid"})] == pytest.approx(1400.0, abs=1e-9)


def test_dangling_ends_go_and_protected_nodes_stay(tmp_path):
    netlist = reduced(tmp_path)
    found = resistors_of(netlist)

    # Check the port and the capacitor node inside the chains of OUT
    assert found[frozenset({"OUT__t0", "OUT"})] == pytest.approx(7.0, abs=1e-9)
    assert found[frozenset({"OUT", "OUT__n2"})] == pytest.approx(14.0, abs=1e-9)
    assert found[frozenset({"mid__t2", "mid"})] == pytest.approx(12.0, abs=1e-9)
    assert len(found) == 9
    nodes = {node for element in netlist.resistors for node in element.nodes}
    assert not nodes & {"IN__n0", "IN__n1", "mid__n0", "mid__n1", "mid__n2", "OUT__n0", "OUT__n1", "OUT__n3"}

    # Check the devices and capacitors
    assert [device.nodes for device in netlist.devices] == [["mid__t0", "IN__t1", "VSS", "VSS"],
                                                            ["mid__t1", "IN__t2", "VDD", "VDD"],
                                                            ["OUT__t0", "mid__t2", "VSS", "VSS"]]
    assert [capacitor.nodes for capacitor in netlist.capacitors] == [["IN", "VSS"], ["mid", "VSS"],
                                                                     ["OUT__n2", "VSS"], ["OUT", "mid"]]
    assert sum(capacitor.value for capacitor in netlist.capacitors) * 1e15 == pytest.approx(6.5, abs=1e-9)


def test_elimination_keeps_every_effective_resistance():
    print("random networks: the resistance between every two kept nodes is the same after the reduction")
    generator = random.Random(20261221)
    for trial in range(20):
        count = generator.randint(4, 14)
        nodes = [f"n{index}" for index in range(count)]
        resistors = [(nodes[index], generator.choice(nodes[:index]), generator.uniform(0.01, 500))
                     for index in range(1, count)]
        resistors += [tuple(generator.sample(nodes, 2)) + (generator.uniform(0.01, 500),) for _ in range(count // 2)]
        protected = set(generator.sample(nodes, generator.randint(2, count - 1)))
        kept = rcreduce.eliminate(resistors, protected)
        assert {node for a, b, _ in kept for node in (a, b)} <= protected
        for first, second in itertools.combinations(sorted(protected), 2):
            before = effective_ohms(resistors, first, second)
            after = effective_ohms(kept, first, second)
            assert after == pytest.approx(before, rel=1e-9, abs=0), (trial, first, second)


def fingers(tmp_path, gate_ohms, max_ohms=rcreduce.DEFAULT_MAX_OHMS):
    text = (CASE / "fingers.spice").read_text().replace("GATE", f"{gate_ohms:g}")
    return reduced(tmp_path, "fingers.spice", text, max_ohms)


def test_fingers_merge_into_one_instance(tmp_path):
    print("X1 lies the other way round, so its drain area is X0's source area")
    netlist = fingers(tmp_path, 100)
    devices = {device.name: device for device in netlist.devices}
    merged = devices["X0"]
    assert "X1" not in devices
    assert [rcreduce.net_of(node) for node in merged.nodes] == ["A", "G", "B", "VSS"]
    assert merged.parameters["m"] == 2 and merged.parameters["mult"] == 2
    assert merged.parameters["w"] == 1 and merged.parameters["l"] == 0.5
    assert merged.parameters["ad"] == pytest.approx(0.29, abs=1e-12)
    assert merged.parameters["as"] == pytest.approx(0.3625, abs=1e-12)
    assert merged.parameters["pd"] == pytest.approx(2.58, abs=1e-12)
    assert merged.parameters["ps"] == pytest.approx(2.935, abs=1e-12)


def test_fingers_that_differ_stay_apart(tmp_path):
    print("width, length, model, gate net, bulk net and channel nets each keep a device apart")
    netlist = fingers(tmp_path, 100)
    names = sorted(device.name for device in netlist.devices)
    assert names == ["X0", "X2", "X3", "X4", "X5", "X6", "X7", "X8", "X9"]
    for device in netlist.devices:
        if device.name != "X0":
            assert "m" not in device.parameters and "mult" not in device.parameters


def test_shorted_fingers_stay_apart(tmp_path):
    print("X8 and X9 have drain and source on B, so they are not merged although they are alike")
    devices = {device.name: device for device in fingers(tmp_path, 100).devices}
    assert [rcreduce.net_of(node) for node in devices["X8"].nodes] == ["B", "G", "B", "VSS"]
    assert devices["X8"].nodes[0] != devices["X9"].nodes[0]


@pytest.mark.parametrize("gate_ohms, merged", [(1949, True), (1951, False)])
def test_join_just_inside_and_past_the_limit(tmp_path, gate_ohms, merged):
    print(f"gate pieces {gate_ohms + 50} ohms apart against a 2000 ohm limit")
    devices = {device.name for device in fingers(tmp_path, gate_ohms).devices}
    assert ("X1" not in devices) == merged


def test_limit_is_an_option(tmp_path):
    devices = {device.name for device in fingers(tmp_path, 2950, max_ohms=3000).devices}
    assert "X1" not in devices


def test_class_over_the_limit_through_two_groups(tmp_path):
    print("two groups share a piece, so their joined class is checked as a whole")
    text = """* Two groups joined through a shared piece
.subckt cell A B C G VSS
X0 A__t0 G B__t0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 A__t1 G B__t1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 B__t1 G C__t0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X3 B__t2 G C__t1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
R0 A A__t0 1
R1 A A__t1 1
R2 B B__t0 1200
R3 B B__t1 1
R4 B B__t2 1200
R5 C C__t0 1
R6 C C__t1 1
C0 A VSS 1e-15
C1 B VSS 1e-15
C2 C VSS 1e-15
.ends cell
"""
    devices = {device.name for device in reduced(tmp_path, "shared.spice", text).devices}
    assert "X1" not in devices
    assert "X3" in devices


@pytest.mark.parametrize("name, message", [
    ("garbled.spice", "garbled.spice:4"),
    ("across.spice", "joins nets IN and OUT"),
    ("zero.spice", "has the value 0"),
    ("parted.spice", "more than one part"),
    ("missing.spice", "missing.spice"),
])
def test_bad_input_fails(tmp_path, capsys, name, message):
    output = tmp_path / "out.spice"
    status = rcreduce.main([str(CASE / name), "-o", str(output)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and message in error
    assert not output.exists()


def test_piece_resistance_matches_hand_values(tmp_path):
    print("A, 10 ohms to a node, then 20 and 30 ohms to two pieces joined by 50 ohms: 25 ohms between the pieces")
    text = """* Two pieces behind a shared wire and joined by a loop
.subckt cell A VSS
X0 A__t0 A__t1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 A A__n0 10
R1 A__n0 A__t0 20
R2 A__n0 A__t1 30
R3 A__t0 A__t1 50
C0 A VSS 1e-15
.ends cell
"""
    path = tmp_path / "loop.spice"
    path.write_text(text)
    pieces = rcreduce.Pieces(rcnetlist.read(path))
    assert pieces.ohms("A__t0", "A__t1") == pytest.approx(25.0, abs=1e-9)
    assert pieces.ohms("A", "A__t0") == pytest.approx(10 + 20 * 80 / 100, abs=1e-9)
    assert pieces.spread({"A", "A__t0", "A__t1"}) == pytest.approx(10 + 30 * 70 / 100, abs=1e-9)


@pytest.mark.parametrize("device, message", [
    ("X0 OUT IN 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15", "has 3 terminals, not 4"),
    ("X0 OUT IN 0 0 sky130_fd_pr__nfet_01v8 l=0.15", "has no w"),
    ("X0 OUT IN 0 0 sky130_fd_pr__nfet_01v8 w=1", "has no l"),
])
def test_device_that_cannot_be_merged_fails(tmp_path, capsys, device, message):
    source = tmp_path / "device.spice"
    source.write_text(f"* A device the reduction can't read\n.subckt cell IN OUT\n{device}\nC0 IN OUT 1e-15\n"
                      ".ends cell\n")
    assert rcreduce.main([str(source), "-o", str(tmp_path / "out.spice")]) == 1
    assert message in capsys.readouterr().err


def test_root_search_stops_on_a_cycle():
    print("looking up a root in a parent map that loops")
    classes = rcreduce.Classes()
    classes.parent = {"A__t0": "A__t1", "A__t1": "A__t2", "A__t2": "A__t0"}
    with pytest.raises(rcreduce.ReduceError, match="piece A__t0 found no root within 3 steps, the number of joined pieces"):
        classes.root("A__t0")
