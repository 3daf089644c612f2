# MIM split-array extraction tests

import itertools
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "mim_split"
CONFIG = "tests/cases/mim_split/mim_split.toml"
SIZING = CASE / "mim_split.json"
GDS = ROOT / "build" / "gds" / "mim_split.gds"
LOG = ROOT / "build" / "layout" / "mim_split.log"
PARASITICS = ("c", "rc")
NETS = ("TOPP", "SUBP", "BP0", "BP1", "BP2", "BP3", "VCM", "VSSA")
MIM_LINE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b", re.M)
PIECE = re.compile(r"^[A-Za-z]\w*__\w+$")

# cap_mim_m3_1 at the nominal corner: 2 fF/um2 over the drawn size grown by 0.15 um
UNIT_FARADS = 2e-15 * (2 + 0.15) * (2 + 0.15)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def netlist_path(kind):
    return ROOT / "build" / "extracted" / f"mim_split_{kind}" / "mim_split.spice"


def sizing_units():
    sizing = json.loads(SIZING.read_text())
    units = {("p", bit): count for bit, count in enumerate(sizing["units"])}
    return units | {("p", "termination"): sizing["termination_units"], ("p", "bridge"): 1, ("p", "fixed"): 1}


@pytest.fixture(scope="module")
def drawn():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    rcfile = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert rcfile.is_file(), f"no Magic startup file {rcfile}"

    print(f"draw mim_split with Magic into {GDS.relative_to(ROOT)}")
    LOG.parent.mkdir(parents=True, exist_ok=True)
    with open(LOG, "w") as log:
        done = subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rcfile), str(CASE / "mim_split.tcl")],
                              cwd=ROOT, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, timeout=120)
    text = LOG.read_text(errors="replace")
    print("\n".join(line for line in text.splitlines() if line.startswith("layout:")))
    assert done.returncode == 0 and GDS.is_file(), f"Magic failed (see {LOG}):\n" + "\n".join(text.splitlines()[-15:])
    return text


@pytest.fixture(scope="module")
def extracted(drawn):
    signoff = tool("signoff")

    # Start both extractions at once
    runs = {}
    for kind in PARASITICS:
        folder = netlist_path(kind).parent.relative_to(ROOT)
        command = [signoff, "extract", CONFIG, "mim_split", "-D", f"parasitics={kind}", "--to", str(folder)]
        print(" ".join(["signoff", *command[1:]]))
        runs[kind] = subprocess.Popen(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                      stderr=subprocess.STDOUT, text=True)

    # Collect their verdicts
    results = {}
    for kind, run in runs.items():
        output, _ = run.communicate(timeout=600)
        print(f"{kind}: {output.strip()}")
        results[kind] = (run.returncode, output)
    return results


def netlist_text(extracted, kind):
    code, output = extracted[kind]
    assert code == 0, f"signoff extract with {kind} parasitics failed:\n{output}"
    return netlist_path(kind).read_text()


# Layout and extraction

def test_layout_is_drc_clean(drawn):
    assert "layout: magic drc: 0 errors" in drawn


@pytest.mark.parametrize("kind", PARASITICS)
def test_extraction_matches_the_schematic(extracted, kind):
    code, output = extracted[kind]
    assert code == 0, output
    assert f"wrote build/extracted/mim_split_{kind}/mim_split.spice" in output
    text = netlist_path(kind).read_text()
    assert text.startswith("* mim_split, extracted by Magic\n")
    assert ".subckt mim_split " + " ".join(NETS) + "\n" in text


@pytest.mark.parametrize("kind", PARASITICS)
def test_every_mim_device_is_written(extracted, kind):
    text = netlist_text(extracted, kind)
    assert len(MIM_LINE.findall(text)) == sum(sizing_units().values())
    assert re.search(r"^Cw\d+ ", text, re.M), "no wiring capacitance"
    resistors = len(re.findall(r"^Rw\d+ ", text, re.M))
    print(f"{kind}: {resistors} wiring resistors")
    assert (resistors > 0) == (kind == "rc")


def test_rc_netlist_splits_the_device_nets(extracted):
    text = netlist_text(extracted, "rc")
    nodes = {node for pair in MIM_LINE.findall(text) for node in pair}
    pieces = sorted(node for node in nodes if PIECE.match(node))
    print(f"rc: {len(pieces)} of {len(nodes)} MIM device nodes are pieces, such as {', '.join(pieces[:3])}")
    assert pieces, "no MIM device sits on a NET__* piece"


# Weight reader on both netlists

@pytest.fixture(scope="module")
def networks(extracted):
    from jelsa.model import load_sizing, read_netlist

    sizing = load_sizing(SIZING)
    found = {}
    for kind in PARASITICS:
        netlist_text(extracted, kind)
        print(f"read the {kind} netlist with the weight reader")
        found[kind] = read_netlist(netlist_path(kind), sizing, cell="mim_split", sides=("p",))
    return found


@pytest.mark.parametrize("kind", PARASITICS)
def test_reader_finds_the_sizing_units(networks, kind):
    network = networks[kind]
    assert dict(network.units) == sizing_units()
    assert network.dummies == 0


def test_capacitance_agrees_between_c_and_rc(networks):
    for first, second in itertools.combinations(NETS, 2):
        capacitive = networks["c"].capacitance(first, second)
        resistive = networks["rc"].capacitance(first, second)
        print(f"{first}-{second}: c {capacitive * 1e15:.4f} fF, rc {resistive * 1e15:.4f} fF")
        assert math.isclose(capacitive, resistive, rel_tol=0.01, abs_tol=1e-18), f"{first}-{second}"


def test_main_bit_weighs_two_units(networks, extracted):
    # Take out the wiring between the plates, which Magic writes besides the MIM devices.
    wiring = sum(float(value) for first, second, value in
                 re.findall(r"^Cw\d+ (\S+) (\S+) (\S+)$", netlist_text(extracted, "c"), re.M)
                 if {first, second} == {"TOPP", "BP3"})
    wanted = 2 * UNIT_FARADS
    for kind in PARASITICS:
        total = networks[kind].capacitance("TOPP", "BP3")
        print(f"{kind}: TOPP-BP3 {total * 1e15:.3f} fF, of which wiring {wiring * 1e15:.3f} fF; "
              f"two units {wanted * 1e15:.3f} fF")
        assert abs((total - wiring) / wanted - 1) < 0.02


def test_reader_refuses_damaged_extractions(extracted, tmp_path):
    from jelsa.model import ModelError, load_sizing, read_netlist

    sizing = load_sizing(SIZING)
    text = netlist_text(extracted, "rc")
    device = next(line for line in text.splitlines() if MIM_LINE.match(line) and " BP3" in line)

    # Drop one unit of bit 3
    missing = tmp_path / "missing_unit.spice"
    missing.write_text(text.replace(device + "\n", ""))
    with pytest.raises(ModelError):
        read_netlist(missing, sizing, cell="mim_split", sides=("p",))

    # Move one unit of bit 3 onto a net that belongs to no bit
    stray = tmp_path / "stray_unit.spice"
    first, second = MIM_LINE.match(device).groups()
    stray.write_text(text.replace(device, device.replace(f" {second} ", " STRAY ", 1)))
    with pytest.raises(ModelError):
        read_netlist(stray, sizing, cell="mim_split", sides=("p",))
