# Guard-ring check tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

from guard_ring_cases import (CORNER_SPUR, LEFT_GATE_RING, SIDE_SPUR,  # noqa: E402
                              TIGHT_PTAP_OUTER, write_case)
from jelsa.guardring import main  # noqa: E402


def run_check(capsys, path, cell="comparator"):
    code = main([str(path), "--cell", cell])
    lines = capsys.readouterr().out.strip().splitlines()
    print("\n".join(lines))
    return code, lines[-1]


LAYOUT_CASES = {
    "clean": ({}, 0, "guard ring: PASS"),
    "touching_pieces": ({"ntap": "pieces"}, 0, "guard ring: PASS"),
    "gap_5nm": ({"ntap": "gap", "gap": 0.005}, 1, "n-tap ring open"),
    "gap_large": ({"ntap": "gap", "gap": 1.0}, 1, "n-tap ring open"),
    "ntap_missing": ({"ntap": "none"}, 1, "no n-tap in the pair well"),
    "ntap_pplus": ({"ntap": "pplus"}, 1, "no n-tap in the pair well"),
    "ntap_left_gate": ({"ntap_outer": LEFT_GATE_RING}, 1, "n-tap ring closed but short of the pair gates"),
    "ptap_broken": ({"ptap": "broken"}, 1, "p-tap ring open"),
    "ptap_tight": ({"ptap_outer": TIGHT_PTAP_OUTER}, 0, "guard ring: PASS"),
    "ptap_side_spur": ({"well_spur": SIDE_SPUR}, 1, "p-tap ring open"),
    "ptap_corner_spur": ({"ptap_outer": TIGHT_PTAP_OUTER, "well_spur": CORNER_SPUR}, 1,
                         "p-tap ring closed but short of the pair well"),
    "nsdm_missing": ({"omit": ("nsdm",)}, 1, "missing layer nsdm 93/44"),
    "hvi_missing": ({"omit": ("hvi",)}, 1, "missing layer hvi 75/20"),
    "tap_missing": ({"omit": ("tap",)}, 1, "missing layer tap 65/44"),
    "one_gate": ({"gates": 1}, 1, "1 p-type gate(s) in the pair well"),
    "gate_off_hvi": ({"hvi": (-6.0, -6.0, 9.0, 20.0)}, 1, "not covered by hvi"),
    "label_outside": ({"label": "outside"}, 1, "not inside any n-well"),
    "label_other_well": ({"label": "other_well"}, 1, "0 p-type gate(s)"),
    "label_missing": ({"label": "none"}, 1, "no input_pair label"),
    "label_twice": ({"label": "twice"}, 1, "2 input_pair labels"),
}


@pytest.mark.parametrize("name", LAYOUT_CASES)
def test_layout_case(tmp_path, capsys, name):
    options, expected_code, expected_text = LAYOUT_CASES[name]
    path = write_case(tmp_path / f"{name}.gds", **options)
    code, verdict = run_check(capsys, path)
    assert expected_text in verdict
    assert code == expected_code


def test_wrong_cell(tmp_path, capsys):
    path = write_case(tmp_path / "clean.gds")
    code, verdict = run_check(capsys, path, cell="nokit_comparator")
    assert verdict == f"guard ring: FAIL no cell nokit_comparator in {path}"
    assert code == 1


def test_missing_file(tmp_path, capsys):
    code, verdict = run_check(capsys, tmp_path / "absent.gds")
    assert verdict.startswith("guard ring: FAIL no such file")
    assert code == 1


def test_garbage_bytes(tmp_path, capsys):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(7, 250)) * 4)
    code, verdict = run_check(capsys, path)
    assert verdict.endswith("is not a GDS file")
    assert code == 1


def test_truncated_gds(tmp_path, capsys):
    whole = write_case(tmp_path / "clean.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    code, verdict = run_check(capsys, path)
    assert verdict.startswith("guard ring: FAIL unreadable GDS")
    assert code == 1


def test_empty_file(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    code, verdict = run_check(capsys, path)
    assert verdict.endswith("is not a GDS file")
    assert code == 1


@pytest.mark.parametrize("argv", [[], ["a.gds", "--nokit"], ["a.gds", "--cell"]])
def test_usage_error(capsys, argv):
    assert main(argv) == 2
    assert "usage:" in capsys.readouterr().err


@pytest.mark.parametrize("ntap, expected_code", [("closed", 0), ("gap", 1)])
def test_module_command(tmp_path, ntap, expected_code):
    path = write_case(tmp_path / f"{ntap}.gds", ntap=ntap)
    source = str(Path(__file__).parents[1] / "src")
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(
        filter(None, [source, os.environ.get("PYTHONPATH")])))
    result = subprocess.run(
        [sys.executable, "-m", "jelsa.guardring", str(path), "--cell", "comparator"],
        capture_output=True, text=True, env=environment, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == expected_code
    assert result.stdout.strip().splitlines()[-1].startswith(
        "guard ring: PASS" if expected_code == 0 else "guard ring: FAIL")
