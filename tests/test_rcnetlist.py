# rc netlist merge tests

from pathlib import Path

import pytest

from jelsa import rcnetlist

CASE = Path(__file__).resolve().parent / "cases" / "rcnetlist"


def merged(tmp_path, rc="rc.spice", c="c.spice"):
    output = tmp_path / "cell_rc.spice"
    rcnetlist.merge(CASE / rc, CASE / c, output)
    return output


def failure(tmp_path, rc="rc.spice", c="c.spice"):
    with pytest.raises(rcnetlist.MergeError) as caught:
        merged(tmp_path, rc, c)
    print(f"refused: {caught.value}")
    return str(caught.value)


def test_capacitors_placed_once(tmp_path):
    output = merged(tmp_path)
    netlist = rcnetlist.read(output)
    wanted = rcnetlist.read(CASE / "c.spice")

    # Check the capacitors and their ends
    assert output.read_text().startswith("* cell with wire resistance, written by python -m jelsa.rcnetlist")
    assert sorted(element.name for element in netlist.capacitors) == ["Cw0", "Cw1", "Cw2", "Cw3", "Cw4"]
    coupling = [element for element in netlist.capacitors if element.name == "Cw1"]
    assert len(coupling) == 1 and sorted(coupling[0].nodes) == ["IN", "mid"]
    total = sum(element.value for element in netlist.capacitors)
    assert total == pytest.approx(sum(element.value for element in wanted.capacitors), rel=1e-9)

    # Check the resistors and the pieces of the unlabelled net
    assert len(netlist.resistors) == 9 and len(netlist.devices) == 4
    assert {"mid", "mid__t0", "mid__t2"} <= {node for element in netlist.resistors for node in element.nodes}


def test_missing_net_fails(tmp_path):
    message = failure(tmp_path, c="c_missing_net.spice")
    assert "c_missing_net.spice:12" in message and "spare" in message


def test_garbled_line_fails(tmp_path, capsys):
    status = rcnetlist.main([str(CASE / "rc_garbled.spice"), str(CASE / "c.spice"), "-o", str(tmp_path / "out.spice")])
    assert status == 1 and "rc_garbled.spice:12" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_device_difference_fails(tmp_path):
    message = failure(tmp_path, c="c_device_differs.spice")
    assert "X2" in message and "c_device_differs.spice:5" in message


def test_port_order_fails(tmp_path):
    message = failure(tmp_path, c="c_port_order.spice")
    assert "ports" in message and "c_port_order.spice:2" in message
