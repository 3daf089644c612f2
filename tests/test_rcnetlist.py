# rc netlist merge tests

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from jelsa import rcnetlist

TESTS = Path(__file__).resolve().parent
CASE = TESTS / "cases" / "rcnetlist"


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
    femtofarads = sum(element.value for element in netlist.capacitors) * 1e15
    print(f"merged capacitance {femtofarads:.3f} fF")
    assert femtofarads == pytest.approx(sum(element.value for element in wanted.capacitors) * 1e15, rel=1e-9)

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


def refused_by_command(tmp_path, capsys, c):
    output = tmp_path / "out.spice"
    status = rcnetlist.main([str(CASE / "rc.spice"), str(CASE / c), "-o", str(output)])
    error = capsys.readouterr().err
    print(error.strip())
    assert status == 1 and not output.exists()
    return error


def test_resistor_in_the_c_netlist_fails(tmp_path, capsys):
    error = refused_by_command(tmp_path, capsys, "c_resistor.spice")
    assert "c_resistor.spice:9: the c netlist holds resistor R0" in error


def test_rc_net_that_is_two_c_nets_fails(tmp_path, capsys):
    error = refused_by_command(tmp_path, capsys, "c_split_net.spice")
    assert "rc.spice:7 (" in error and "c_split_net.spice:6): rc net a_10_20 is mid_b here and mid at" in error


# Loop guards

def mutant_run(tmp_path, module, old, new, arguments):
    """Run one module's command from a copy of the package with one line changed, and return its result."""
    copy = tmp_path / "src"
    shutil.copytree(TESTS.parent / "src" / "jelsa", copy / "jelsa", ignore=shutil.ignore_patterns("__pycache__"))
    source = copy / "jelsa" / f"{module}.py"
    text = source.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {module}.py"
    source.write_text(text.replace(old, new))
    print(f"running {module} with {old.strip()!r} changed to {new.strip()!r}")
    return subprocess.run([sys.executable, "-m", f"jelsa.{module}", *arguments], capture_output=True, text=True,
                          timeout=30, env=os.environ | {"PYTHONPATH": str(copy)})


def test_merge_stops_a_root_search_that_never_ends(tmp_path):
    result = mutant_run(tmp_path, "rcnetlist", "            node = group[node]\n", "            pass\n",
                        [str(CASE / "rc.spice"), str(CASE / "c.spice"), "-o", str(tmp_path / "out.spice")])
    print(result.stderr.strip())
    assert result.returncode == 1
    assert "rc.spice: node IN.n0 found no root within 14 steps, the number of nodes" in result.stderr


def test_reduce_stops_an_elimination_that_never_ends(tmp_path):
    network = TESTS / "cases" / "rcreduce" / "network.spice"
    result = mutant_run(tmp_path, "rcreduce", "        free.discard(node)\n", "        pass\n",
                        [str(network), "-o", str(tmp_path / "reduced.spice")])
    print(result.stderr.strip())
    assert result.returncode == 1
    assert "node elimination stopped after 8 steps, the number of free nodes, with 8 left" in result.stderr


LOOPING = """
def test_loops_forever():
    while True:
        pass


def test_runs_after_the_loop():
    assert True
"""


def test_conftest_fails_a_test_that_runs_too_long(tmp_path):
    shutil.copy(TESTS / "conftest.py", tmp_path / "conftest.py")
    (tmp_path / "test_looping.py").write_text(LOOPING)
    print("running a looping test under a 1 s limit")
    started = time.monotonic()
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--test-seconds", "1",
                             str(tmp_path)], cwd=tmp_path, capture_output=True, text=True, timeout=30)
    seconds = time.monotonic() - started
    print(result.stdout[-2000:])
    print(f"finished in {seconds:.1f} s")
    assert result.returncode == 1
    assert "test_looping.py::test_loops_forever ran past its limit of 1 s" in result.stdout
    assert "1 failed, 1 passed" in result.stdout
