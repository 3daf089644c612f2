"""First-cut prediction tests"""

import json
import subprocess
import tomllib
from pathlib import Path

import pytest

from jelsa import firstcut

LIMITS = Path(__file__).resolve().parents[1] / "signoff/adc_core.limits.toml"

# Nets A, B and C carry 1, 2 and 3 drain, gate and source terminals
SCHEMATIC = """** hand schematic
.subckt cell VDDA VSSA A C
XM1 B A VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' m=1
XM2 C B VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
XM3 C C VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1
.ends
"""

# A gets 3 + 1 fF, b gets 1 + 4 fF and C 9 fF, so the fit is 1 fF + 2.5 fF per terminal
EXTRACTED = """* cell, extracted by Magic
.subckt cell VDDA VSSA A C
X0 b A VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 C b VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 C C VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
C0 A VSSA 3e-15
C1 A b 1e-15
C2 b VDDA 4e-15
C3 C VSSA 9e-15
C4 VDDA VSSA 20e-15
.ends cell
"""


def corner_supplies():
    return {corner["name"]: corner["vdd"] for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def test_every_corner_is_predicted_at_its_own_supply():
    print("the prediction table covers the corners of the limits file at their own supplies")
    assert firstcut.SUPPLIES == corner_supplies()


def test_last_printed_figure_is_taken(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("tdec_ns = 9.0\nother = 1\ntdec_ns = 4.5\n")
    assert firstcut.figure(log, "tdec_ns") == 4.5


@pytest.mark.parametrize("text", ["noise_uv = 120\n", "tdec_ns = nan\n", "tdec_ns = inf\n", "tdec_ns = 4.5ns\n"])
def test_missing_or_unusable_figure_fails(tmp_path, text):
    print(f"reading tdec_ns from {text.strip()!r}")
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(firstcut.FirstCutError):
        firstcut.figure(log, "tdec_ns")


def test_fit_on_a_hand_netlist(tmp_path):
    print("fitting the hand netlist")
    (tmp_path / "cell.spice").write_text(SCHEMATIC)
    (tmp_path / "extracted.spice").write_text(EXTRACTED)
    points = firstcut.wiring_points(tmp_path / "extracted.spice", tmp_path / "cell.spice")
    assert points == {"A": (1, pytest.approx(4.0)), "B": (2, pytest.approx(5.0)), "C": (3, pytest.approx(9.0))}
    base, slope = firstcut.fit(list(points.values()))
    assert base == pytest.approx(1.0) and slope == pytest.approx(2.5)


def fit_project(tmp_path, monkeypatch, commits):
    (tmp_path / "sizing").mkdir()
    (tmp_path / "sizing/comparator.json").write_text(json.dumps({"bits": 1}))
    (tmp_path / "cell.spice").write_text(SCHEMATIC)
    (tmp_path / "extracted.spice").write_text(EXTRACTED)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(firstcut, "commit_of", lambda path: commits[Path(path).name])


def test_fit_wiring_reports_residuals_on_a_hand_netlist(tmp_path, monkeypatch, capsys):
    fit_project(tmp_path, monkeypatch, {"extracted.spice": "0a1b2c3", "cell.spice": "0a1b2c3"})
    assert firstcut.main(["fit-wiring", "extracted.spice", "cell.spice"]) == 0
    output = capsys.readouterr().out
    print(output)

    # The fit 1 fF + 2.5 fF per terminal leaves A +0.5, B -1 and C +0.5 fF, rms sqrt(1.5 / 3)
    rows = {words[0]: [float(word) for word in words[1:]] for words in map(str.split, output.splitlines())
            if words and words[0] in ("A", "B", "C")}
    assert rows == {"A": [1, 4.0, 3.5, 0.5], "B": [2, 5.0, 6.0, -1.0], "C": [3, 9.0, 8.5, 0.5]}
    assert "C = 1.000 fF + 2.500 fF per terminal, rms residual 0.71 fF, worst B -1.00 fF" in output

    # Check what the sizing file keeps
    sizing = json.loads((tmp_path / "sizing/comparator.json").read_text())
    assert sizing["bits"] == 1
    assert {key: sizing["wiring"][key] for key in ("base_ff", "per_terminal_ff", "rms_residual_ff")} == \
        {"base_ff": 1.0, "per_terminal_ff": 2.5, "rms_residual_ff": 0.71}
    assert "commit 0a1b2c3" in sizing["wiring"]["from"] and "on its 3 nets" in sizing["wiring"]["from"]


def test_fit_wiring_refuses_netlists_of_two_commits(tmp_path, monkeypatch, capsys):
    fit_project(tmp_path, monkeypatch, {"extracted.spice": "0a1b2c3", "cell.spice": "4d5e6f7"})
    assert firstcut.main(["fit-wiring", "extracted.spice", "cell.spice"]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert "firstcut: extracted.spice and cell.spice are not from the same commit" in error
    assert "wiring" not in json.loads((tmp_path / "sizing/comparator.json").read_text())


def test_fit_needs_two_terminal_counts():
    with pytest.raises(firstcut.FirstCutError):
        firstcut.fit([(3, 10.0), (3, 12.0)])


def test_wired_copy_loads_every_net_but_the_rails():
    print("wiring the hand schematic with 1 fF + 2.5 fF per terminal")
    text = firstcut.wired_copy(SCHEMATIC, {"base_ff": 1.0, "per_terminal_ff": 2.5})
    lines = text.split("\n")
    added = [line.split() for line in lines if line.startswith("Cwire_")]
    assert ["Cwire_C", "C", "VSSA", "8.5f"] in added
    assert ["Cwire_A", "A", "VSSA", "3.5f"] in added
    assert len(added) == 3 and not any(words[1] in firstcut.RAILS for words in added)
    assert lines.index(".ends") > max(lines.index(" ".join(words)) for words in added)


@pytest.mark.parametrize("schematic, extracted", [
    (SCHEMATIC.replace("XM2 C B VSSA VSSA", "XM2 C B VSSA"), EXTRACTED),
    (SCHEMATIC.replace("XM3", "R3"), EXTRACTED),
    (SCHEMATIC, EXTRACTED.replace("9e-15", "nine")),
    (SCHEMATIC, EXTRACTED.replace("C3 C VSSA", "C3 D VSSA")),
    (SCHEMATIC, EXTRACTED.replace("C3 C VSSA 9e-15\n", "")),
])
def test_garbled_or_unmatched_netlist_fails(tmp_path, schematic, extracted):
    (tmp_path / "cell.spice").write_text(schematic)
    (tmp_path / "extracted.spice").write_text(extracted)
    with pytest.raises(firstcut.FirstCutError) as error:
        firstcut.wiring_points(tmp_path / "extracted.spice", tmp_path / "cell.spice")
    print(f"refused: {error.value}")


def test_negative_wiring_estimate_fails():
    with pytest.raises(firstcut.FirstCutError):
        firstcut.wired_copy(SCHEMATIC, {"base_ff": -3.0, "per_terminal_ff": 1.0})


# First cut with signoff sim stubbed
def project(tmp_path, monkeypatch, status, noise="150.0", verdict=None):
    (tmp_path / "sizing").mkdir()
    (tmp_path / "sizing/comparator.json").write_text(json.dumps({"wiring": {"base_ff": 1.0, "per_terminal_ff": 2.5}}))
    (tmp_path / "build/xschem").mkdir(parents=True)
    (tmp_path / "build/xschem/comparator.spice").write_text(SCHEMATIC)
    monkeypatch.chdir(tmp_path)
    commands = []

    def simulate(command):
        commands.append(command)
        lines = []
        # Lay out the runs as signoff sim does, noise at each corner and decision time at its supply end
        for corner, vdd in corner_supplies().items():
            value = noise if corner == "ss_hot" else "140.0"
            noise_folder = firstcut.RUNS / "comparator_noise" / corner
            noise_folder.mkdir(parents=True)
            if value:
                (noise_folder / "noise.log").write_text(f"noise_uv = {value}\n")
            lines.append(f"comparator_noise {corner}: " + (verdict or f"latch_reset_v=1e-08, noise_uv={value}"))
            tdec_folder = firstcut.RUNS / "comparator_tdec" / f"{corner}_vdd_{vdd}"
            tdec_folder.mkdir(parents=True)
            (tdec_folder / "post.log").write_text("tdec_ns = 8.5\n")
            lines.append(f"comparator_tdec {corner} vdd={vdd}: trip_mv=0, tdec_ns=8.5")
        lines.append("row decision_time_prediction, missed on the schematic: 70 % (at most 25) at ss_hot")
        return status, lines

    monkeypatch.setattr(firstcut, "simulate", simulate)
    return commands


@pytest.mark.parametrize("status", [0, 1])
def test_first_cut_simulates_the_wired_copy(tmp_path, monkeypatch, status):
    print(f"first cut with signoff sim exiting {status}")
    commands = project(tmp_path, monkeypatch, status)
    assert firstcut.main([]) == 0
    assert "comparator_schematic=build/firstcut/comparator.spice" in commands[0]
    assert "Cwire_C C VSSA 8.5f" in (tmp_path / "build/firstcut/comparator.spice").read_text()
    predicted = json.loads((tmp_path / "sizing/comparator.json").read_text())["predicted"]
    assert predicted["ss_hot"] == {"vdd": corner_supplies()["ss_hot"], "noise_uv": 150.0, "tdec_ns": 8.5}


@pytest.mark.parametrize("status, noise, verdict", [
    (2, "150.0", None),
    (-9, "150.0", None),
    (1, "150.0", "ngspice: Error: could not find a valid modelname; see run.log"),
    (0, "nan", None),
    (0, "", None),
])
def test_first_cut_fails_on_a_failed_or_unusable_run(tmp_path, monkeypatch, capsys, status, noise, verdict):
    project(tmp_path, monkeypatch, status, noise, verdict)
    assert firstcut.main([]) != 0
    error = capsys.readouterr().err.strip()
    print(error)
    assert error.startswith("firstcut: ")
    assert "predicted" not in json.loads((tmp_path / "sizing/comparator.json").read_text())
