"""Schematic generator tests"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "xschem"))

import gen_benches  # noqa: E402
import gen_comparator  # noqa: E402


def test_committed_schematics_match_their_generators(tmp_path):
    print("regenerate the comparator schematic, symbol and testbenches and compare")
    gen_comparator.main(tmp_path / "comparator.sch")
    gen_benches.main(tmp_path)
    for made in sorted(tmp_path.iterdir()):
        assert made.read_text() == (ROOT / "xschem" / made.name).read_text(), f"{made.name} is out of date"


def test_every_device_has_a_sizing_group_and_every_group_is_used():
    sizing = json.loads((ROOT / "sizing" / "comparator.json").read_text())["devices"]
    used = {group for _, group, *_ in gen_comparator.DEVICES}
    assert used == set(sizing)


def test_device_kinds_agree_with_the_sizing():
    sizing = json.loads((ROOT / "sizing" / "comparator.json").read_text())["devices"]
    for name, group, *_ in gen_comparator.DEVICES:
        assert gen_comparator.model_of(name, group) == sizing[group]["model"], name


@pytest.mark.skipif(shutil.which("xschem") is None, reason="xschem is not installed")
def test_netlist_carries_the_sizes(tmp_path):
    print("netlist the schematic with xschem and read the input pair back")
    (tmp_path / "home" / ".xschem").mkdir(parents=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
                    "--tcl", "set top_is_subckt 1", "-o", str(tmp_path), str(ROOT / "xschem" / "comparator.sch")],
                   check=True, cwd=tmp_path, stdin=subprocess.DEVNULL, env=dict(os.environ, HOME=str(tmp_path / "home")))
    text = (tmp_path / "comparator.spice").read_text()
    assert "tcleval" not in text
    pair = json.loads((ROOT / "sizing" / "comparator.json").read_text())["devices"]["input_pair"]
    line = next(line for line in text.split("\n") if line.startswith("XMP1 "))
    assert f"W={pair['W']:g} " in line and f"L={pair['L']:g} " in line and f"nf={pair['nf']:g} " in line
    assert text.count("\nX") == len(gen_comparator.DEVICES)
