"""Noise bench driver tests"""

from pathlib import Path

import pytest

from jelsa import noisebench

NETLIST = """** sch_path: tb.sch
**.subckt tb VDDA
xdut VDDA 0 VDDL INP INN IBIAS CLKC SAMPLE OUTP OUTN comparator
**** begin user architecture code

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=3.3 vddl=1.8
VA VDDA 0 {vdd}
.control
op
.endc
**** end user architecture code
**.ends
.subckt comparator VDDA VSSA VDDL INP INN IBIAS CLKC SAMPLE OUTP OUTN
.ends
.end
"""

NOISE_LOG = """noise_uv = 1.433435e+02
static_source_uv = 3.333516e+02
""" + "".join(f"static_latch_{device}_na = {index + 1}.5e+01\n" for index, device in enumerate(noisebench.LATCH_DEVICES))


def test_body_keeps_the_instance_and_code_and_drops_the_model_library(tmp_path):
    print("the bench body holds xdut and the code block, and no .lib line")
    path = tmp_path / "tb.spice"
    path.write_text(NETLIST)
    body = noisebench.bench_body(path)
    assert body.splitlines()[0].startswith("xdut ")
    assert ".lib" not in body
    assert ".subckt" not in body
    assert "VA VDDA 0 {vdd}" in body


def test_body_without_a_code_block_fails(tmp_path):
    path = tmp_path / "tb.spice"
    path.write_text(NETLIST.replace("**** end user architecture code", ""))
    with pytest.raises(noisebench.BenchError, match="no code block"):
        noisebench.bench_body(path)


def test_body_without_the_comparator_fails(tmp_path):
    path = tmp_path / "tb.spice"
    path.write_text(NETLIST.replace("xdut VDDA", "xother VDDA"))
    with pytest.raises(noisebench.BenchError, match="once as xdut"):
        noisebench.bench_body(path)


def test_compose_restates_the_corner_after_the_bench(tmp_path):
    print("the corner's .param lines follow the bench's own, so that an at-run's supply wins")
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot vdd=3.6\n.include models.spice\n.param vdd=3.6\n.param vddl=1.62\n")
    path = tmp_path / "tb.spice"
    path.write_text(NETLIST)
    deck = noisebench.compose(noisebench.bench_body(path), header, tmp_path / "cells.spice", "title",
                              [("sigma", 150e-6)])
    lines = deck.splitlines()
    assert lines[0] == "* title"
    assert lines.index(".param vdd=3.6") > lines.index(".param vdd=3.3 vddl=1.8")
    assert lines.index(".param sigma=0.00015") < lines.index(".control")
    assert lines[-1] == ".end"


def test_static_parameters_read_the_noise_log():
    parameters = dict(noisebench.static_parameters(NOISE_LOG, 1))
    assert parameters["sigma"] * 1e6 == pytest.approx(143.3435)
    assert parameters["na"] * 1e6 == pytest.approx(333.3516)
    assert parameters["nl_mpl1"] * 1e9 == pytest.approx(15)
    assert parameters["nl_mnl4"] * 1e9 == pytest.approx(65)
    assert parameters["latch"] == 1


@pytest.mark.parametrize("broken", ["static_source_uv = nan\n", "static_source_uv = 3.3e2 uV\n"])
def test_garbled_source_size_fails(broken):
    text = NOISE_LOG.replace("static_source_uv = 3.333516e+02\n", broken)
    with pytest.raises(noisebench.benchpost.BenchError):
        noisebench.static_parameters(text, 1)


def test_missing_latch_source_fails():
    text = NOISE_LOG.replace("static_latch_mnl3_na", "static_latch_other_na")
    with pytest.raises(noisebench.benchpost.BenchError, match="static_latch_mnl3_na"):
        noisebench.static_parameters(text, 1)


def test_negative_source_size_fails():
    text = NOISE_LOG.replace("static_latch_mpl2_na = 2.5e+01", "static_latch_mpl2_na = -2.5e+01")
    with pytest.raises(noisebench.BenchError, match="nl_mpl2"):
        noisebench.static_parameters(text, 1)


@pytest.mark.parametrize("folder, corner, own", [("tt", "tt", True), ("tt_vdd_3.0", "tt", False),
                                                 ("ss_hot_vdd_3.0", "ss_hot", False), ("ss_hot", "tt", False)])
def test_static_case_runs_only_at_the_corners_own_supply(folder, corner, own):
    assert noisebench.own_run(Path("build") / folder, corner) is own


def test_missing_environment_fails(monkeypatch, capsys):
    print("without SIGNOFF_HEADER the bench stops with an error")
    for key in ("DIR", "CORNER", "VDD", "NETLIST"):
        monkeypatch.setenv(f"SIGNOFF_{key}", "x")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert noisebench.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_simulation_error_fails(tmp_path):
    print("an ngspice error line voids the run")
    deck = "* broken\nV1 a 0 1\nR1 a 0 1k\n.control\nlet x = nothing_here\n.endc\n.end\n"
    with pytest.raises(noisebench.BenchError, match="error"):
        noisebench.simulate(deck, tmp_path, "broken")


def test_clean_simulation_returns_its_log(tmp_path):
    deck = "* clean\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    log, seconds = noisebench.simulate(deck, tmp_path, "clean")
    assert "v(a) = 1" in log
    assert seconds >= 0


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OSError):
        noisebench.simulate("* nothing\n.end\n", tmp_path, "nothing")
