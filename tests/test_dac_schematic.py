"""DAC schematic tests"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "xschem"))

import gen_dac  # noqa: E402

SIZING = json.loads((ROOT / "sizing" / "dac.json").read_text())
BITS = SIZING["bits"]
CELLS = ("dac", "dac_bank", "dac_sw", "lshift")
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined" / "continuous"
REFERENCES = {"VREFP": 2.5, "VREFN": 0.0, "VCM": 1.25}
TOLERANCE_V = 0.01


def expected_ports():
    high = BITS - 1
    return (["TOPP", "TOPN", "VREFP", "VREFN", "VCM", "VDDA", "VSSA", "VDDL", "SUBRST"]
            + [f"P[{bit}]" for bit in range(high, -1, -1)] + [f"N[{bit}]" for bit in range(high, -1, -1)])


def tokens(line):
    return re.findall(r"\S+='[^']*'|\S+", line)


def parse(text):
    """Subcircuits of a netlist: ports, and instances as (name, nodes, master, parameters)."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = tokens(line)
        if words[0].lower() == ".subckt":
            current = {"ports": [word for word in words[2:] if "=" not in word], "instances": [], "params": []}
            cells[words[1]] = current
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0].lower() == ".param":
            current["params"].append(line)
        elif current is not None and words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current["instances"].append((words[0], plain[:-1], plain[-1], parameters))
    return cells


def count(cells, cell, test):
    """Devices below cell that pass test(name, master, parameters), each counted m times."""
    total = 0
    for name, _, master, parameters in cells[cell]["instances"]:
        if master in cells:
            total += count(cells, master, test)
        elif test(name, master, parameters):
            total += int(parameters.get("m", 1))
    return total


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    assert shutil.which("xschem"), "xschem is not installed, so the DAC can't be netlisted"
    folder = tmp_path_factory.mktemp("dac")
    print("netlist the DAC with xschem as a subcircuit")
    (folder / "home" / ".xschem").mkdir(parents=True)
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
                           "--tcl", "set top_is_subckt 1", "-o", str(folder), str(ROOT / "xschem" / "dac.sch")],
                          cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          env=dict(os.environ, HOME=str(folder / "home")))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return folder / "dac.spice"


def test_committed_files_match_the_generator(tmp_path):
    print("regenerate the DAC schematics and symbols and compare them with the committed files")
    gen_dac.main(tmp_path)
    made = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for cell in CELLS for path in (ROOT / "xschem").glob(f"{cell}.s[cy][hm]"))
    assert made == committed
    for name in made:
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), f"{name} is out of date"


def test_symbol_ports_are_in_the_planned_order():
    print("the pins of dac.sym must follow the port table of the plan")
    text = (ROOT / "xschem" / "dac.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=", text, re.M)
    high = BITS - 1
    assert pins == ["TOPP", "TOPN", "VREFP", "VREFN", "VCM", "VDDA", "VSSA", "VDDL", "SUBRST",
                    f"P[{high}:0]", f"N[{high}:0]"]


def test_netlist_ports_are_in_the_planned_order(netlist):
    ports = parse(netlist.read_text())["dac"]["ports"]
    print(".subckt dac " + " ".join(ports))
    assert ports == expected_ports()


def test_netlist_reads_every_size(netlist):
    text = netlist.read_text()
    print("no size may be left unread, and the sizes must be those of sizing/dac.json")
    assert "tcleval" not in text and not re.search(r"=\?(\s|$)", text)
    cells = parse(text)

    # Check the shifter devices
    shifter = SIZING["switches"]["shifter"]
    for name, group in (("XMD1", "pull_down"), ("XMC1", "cascode"), ("XMP1", "pull_up")):
        parameters = next(found for found in cells["lshift"]["instances"] if found[0] == name)[3]
        assert float(parameters["W"]) == shifter[group]["w"], name
        assert float(parameters["L"]) == shifter[group]["l"], name
        assert int(parameters["nf"]) == shifter[group]["nf"], name

    # Check the capacitor multipliers
    caps = {name: int(parameters["m"]) for name, _, _, parameters in cells["dac_bank"]["instances"]}
    assert [caps[f"XC{bit}"] for bit in range(BITS)] == SIZING["units"]
    assert caps["XCB"] == SIZING["mim"]["bridge"]["parallel"]
    assert caps["XCS"] == SIZING["mim"]["fixed"]["parallel"]
    assert caps["XCT"] == SIZING["termination_units"]

    # Check the switch widths that the bit parameter selects
    widths = [switch["w"] for switch in SIZING["switches"]["switches"]["vrefp"]]
    line = next(line for line in cells["dac_sw"]["params"] if "sw_vrefp_w=" in line)
    value = re.search(r"sw_vrefp_w=('[^']*'|\S+)", line)[1]
    if value.startswith("'"):
        found = [float(width) for width in re.findall(r"\? ([\d.]+)", value)] + [float(value.strip("'").split(":")[-1])]
    else:
        found = [float(value)] * BITS
    assert found == widths
    bits = [int(parameters["bit"]) for _, _, master, parameters in cells["dac"]["instances"] if master == "dac_sw"]
    assert sorted(bits) == sorted(list(range(BITS)) * 2)


def test_netlist_has_the_expected_devices(netlist):
    cells = parse(netlist.read_text())
    mim = SIZING["mim"]
    units = (sum(SIZING["units"]) + mim["bridge"]["parallel"] + mim["bridge"]["series"]
             + SIZING["termination_units"] + mim["fixed"]["parallel"])
    found_units = count(cells, "dac_bank", lambda name, master, parameters: master.endswith("cap_mim_m3_1"))
    banks = [instance for instance in cells["dac"]["instances"] if instance[2] == "dac_bank"]
    print(f"MIM units per side: {found_units}, expected {units} "
          f"({sum(SIZING['units'][SIZING['sub_bits']:])} main + {sum(SIZING['units'][:SIZING['sub_bits']])} sub "
          f"+ {mim['bridge']['parallel']} + {mim['bridge']['series']} bridge + {SIZING['termination_units']} "
          f"termination + {mim['fixed']['parallel']} C_S)")
    assert len(banks) == 2 and found_units == units == 201

    switch_names = {"XMSP", "XMSN", "XMSC"}
    per_cell = count(cells, "dac_sw", lambda name, master, parameters: name in switch_names)
    for side in "PN":
        switches = per_cell * sum(1 for name, _, master, _ in cells["dac"]["instances"]
                                  if master == "dac_sw" and name.startswith(f"XSW{side}"))
        print(f"bottom-plate switches on side {side}: {switches}")
        assert switches == 3 * BITS == 36

    shifters = sum(1 for _, _, master, _ in cells["dac"]["instances"] if master == "lshift")
    print(f"level shifters: {shifters}")
    assert shifters == 2 * BITS + 1 == 25


def test_operating_point_puts_every_plate_where_its_controls_say(netlist, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed, so the operating point can't be run"
    assert MODELS.is_dir(), f"no kit models in {MODELS}"
    print("one ngspice run: P and N low must hold every bottom plate at VCM, and P high must move the positive "
          f"plates to VREFP and the negative ones to VREFN, each within {TOLERANCE_V * 1e3:g} mV")
    plates = [f"xdac.b{side}{bit}" for side in "pn" for bit in range(BITS)]
    controls = " ".join(["PALL"] * BITS + ["NALL"] * BITS)
    lines = ["* dac operating point",
             ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             *(f".include {MODELS}/{name}.spice" for name in ("parameters_fet_tt", "parameters_res_nom",
                                                            "parameters_cap_nom", "models_global", "models_fet",
                                                            "models_capacitors")),
             f".include {netlist}",
             "VA VDDA 0 3.3", "VL VDDL 0 1.8", *(f"V{net} {net} 0 {value}" for net, value in REFERENCES.items()),
             f"VTP TOPP 0 {REFERENCES['VCM']}", f"VTN TOPN 0 {REFERENCES['VCM']}", "VS SUBRST 0 1.8",
             "VP PALL 0 0", "VN NALL 0 0",
             ".option rshunt=1e12",
             f"xdac TOPP TOPN VREFP VREFN VCM VDDA 0 VDDL SUBRST {controls} dac",
             ".control", "op",
             *(f"print v({node})" for node in plates + ["xdac.subp", "xdac.subn"]),
             "alter VP dc=1.8", "op",
             *(f"print v({node})" for node in plates),
             ".endc", ".end"]
    # The nodes inside the bridge's series string have no DC path, so the deck shunts every node with 1 Tohm
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / "dac_op.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "dac_op.sp"], cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=300)
    values = re.findall(r"^v\((\S+)\)\s*=\s*(\S+)", done.stdout, re.M)
    assert done.returncode == 0 and len(values) == 2 * len(plates) + 2, done.stdout[-2000:] + done.stderr[-2000:]
    for trouble in ("singular matrix", "gmin stepping failed", "Transient op"):
        assert trouble not in done.stdout + done.stderr, f"the operating point needed help: {trouble}"
    low = {node: float(value) for node, value in values[:len(plates) + 2]}
    high = {node: float(value) for node, value in values[len(plates) + 2:]}

    worst = max(abs(value - REFERENCES["VCM"]) for value in low.values())
    print(f"controls low: worst plate or S node {worst * 1e3:.3f} mV from VCM")
    assert worst <= TOLERANCE_V

    expected = {node: REFERENCES["VREFP"] if ".bp" in node else REFERENCES["VREFN"] for node in high}
    worst = max(abs(high[node] - expected[node]) for node in high)
    print(f"P high: worst plate {worst * 1e3:.3f} mV from its reference")
    assert worst <= TOLERANCE_V
