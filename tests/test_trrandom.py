"""trrandom noise source tests"""

import math
import re
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).parent / "cases" / "trrandom_rc.sp"
HOLD_S = 0.6013e-9
SIGMA_V = 1.0
TAU_S = 1e3 * 1e-12


def run_case(folder):
    """The rms_b and avg_b words that one single-threaded run of the deck prints."""
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(CASE)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    words = {}
    for name in ("rms_b", "avg_b"):
        found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", done.stdout)
        assert found, done.stdout[-2000:]
        words[name] = found[1]
    return words


def test_trrandom_variance_matches_a_held_sequence_through_rc(tmp_path):
    print("trrandom(2 TS 0 SIGMA 0) through an RC low-pass must give the variance of a held Gaussian sequence")
    words = run_case(tmp_path)
    variance = float(words["rms_b"]) ** 2 - float(words["avg_b"]) ** 2

    # Triangular autocorrelation of width TS through a first-order low-pass of time constant RC
    ratio = HOLD_S / TAU_S
    expected = SIGMA_V ** 2 * (1 - (1 - math.exp(-ratio)) / ratio)
    print(f"variance {variance:.5g} V^2 against {expected:.5g} V^2")
    assert variance == pytest.approx(expected, rel=0.05)


def test_trrandom_repeats_under_a_fixed_seed(tmp_path):
    print("two runs of the deck with .option seed=1 must print the same rms")
    first = run_case(tmp_path / "first")["rms_b"]
    second = run_case(tmp_path / "second")["rms_b"]
    print(f"rms_b {first} and {second}")
    assert first == second


def test_latch_sources_vary_through_a_g_source(tmp_path):
    print("a unit trrandom voltage into a G source must give a varying, zero-mean current, uncorrelated between two")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(Path(__file__).parent / "cases" / "trrandom_sources.sp")],
                          cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)}
    print(f"current source: rms {values['rms_a']:.4g}, mean {values['avg_a']:.4g}; "
          f"G source: rms {values['rms_b']:.4g}, mean {values['avg_b']:.4g}; product {values['avg_bc']:.3g}")

    # A trrandom current source holds its first value, which is why the bench drives G sources
    assert values["rms_a"] == pytest.approx(abs(values["avg_a"]), rel=1e-3)
    assert values["rms_b"] == pytest.approx(1, abs=0.05)
    assert abs(values["avg_b"]) < 0.05
    assert abs(values["avg_bc"]) < 0.05
