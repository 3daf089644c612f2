"""DAC settling post-processing tests"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from jelsa import dacsettle, dacswitch, lookup
from jelsa.benchpost import crossings

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "dacsettle"
BENCH_NAMES = {"run_log.txt": "run.log"}
SIZING = {"lsb_uv": 1000.0,
          "predicted": {"tt": [{"vdda": 3.0, "bench_settle_ns": 5.0}, {"vdda": 3.6, "bench_settle_ns": 4.0}]}}

# Settle times of the good synthetic run in ns, each case the worst of its two steps
GOOD = {"reset_after_p": 3.3, "reset_after_n": 3.2, "msb_p": 2.6, "msb_n": 2.5, "bit10_p_after_p": 4.4,
        "bit10_n_after_p": 6.2, "bit10_p_after_n": 4.1, "bit10_n_after_n": 4.6}


def prepare(monkeypatch, folder, case="good", sizing=SIZING, corner="tt", vdd="3.0"):
    """Lay the named case's files over the good synthetic run, and return the sizing's path."""
    for source in (CASES / "good", CASES / case):
        for path in source.iterdir():
            shutil.copy(path, folder / BENCH_NAMES.get(path.name, path.name))
    path = folder / "sizing.json"
    path.write_text(json.dumps(sizing))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    return path


def run_case(monkeypatch, folder, case="good", **settings):
    return dacsettle.main(["--sizing", str(prepare(monkeypatch, folder, case, **settings))])


def figures(out):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out)}


def row_limit(name):
    rows = tomllib.loads((ROOT / "signoff" / "adc_core.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == name)


def test_good_run_gives_the_drawn_times(tmp_path, monkeypatch, capsys):
    print("each synthetic step crosses the band edge exactly at its drawn time")
    assert run_case(monkeypatch, tmp_path) == 0
    out = capsys.readouterr().out
    values = figures(out)
    for name, settle in GOOD.items():
        assert values[f"settle_{name}_ns"] == pytest.approx(settle, abs=1e-6)
    assert values["settle_ns"] == pytest.approx(6.2, abs=1e-6)
    assert "worst step: bit10_n_after_p, 6.2 ns" in out


def test_good_run_gives_shifter_delay_and_currents(tmp_path, monkeypatch, capsys):
    print("N11's shifter rises 1.5 ns after it, the slowest edge; VCM's current flows back and counts zero; the "
          "netlist takes 5.5 CPU-s and the analyses 12.5")
    assert run_case(monkeypatch, tmp_path) == 0
    values = figures(capsys.readouterr().out)
    assert values["shifter_ns"] == pytest.approx(1.5, abs=1e-6)
    assert (values["vdda_ua"], values["vddl_ua"], values["vrefp_ua"], values["vcm_ua"]) == \
        pytest.approx((20, 5, 3, -1), abs=1e-6)
    assert values["supply_ua"] == pytest.approx(28, abs=1e-6)
    assert (values["netlist_cpu_s"], values["analysis_cpu_s"], values["cpu_s"]) == pytest.approx((5.5, 12.5, 18),
                                                                                                  abs=1e-9)


def test_prediction_error_matches_hand_calculation(tmp_path, monkeypatch, capsys):
    print("6.2 ns against a prediction of 5.0 ns at tt 3.0 V is 24 %")
    assert run_case(monkeypatch, tmp_path) == 0
    values = figures(capsys.readouterr().out)
    assert values["predicted_settle_ns"] == pytest.approx(5.0, abs=1e-9)
    assert values["prediction_error_pct"] == pytest.approx(24.0, abs=1e-6)


def test_prediction_at_the_other_supply_end(tmp_path, monkeypatch, capsys):
    print("6.2 ns against 4.0 ns at tt 3.6 V is 55 %")
    assert run_case(monkeypatch, tmp_path, vdd="3.6") == 0
    assert figures(capsys.readouterr().out)["prediction_error_pct"] == pytest.approx(55.0, abs=1e-6)


@pytest.mark.parametrize("corner, vdd", [("tt", "3.3"), ("ss_cold", "3.0")])
def test_no_prediction_where_the_sizing_has_none(tmp_path, monkeypatch, capsys, corner, vdd):
    print(f"{corner} at {vdd} V has no predicted point, so no error figure is printed")
    assert run_case(monkeypatch, tmp_path, corner=corner, vdd=vdd) == 0
    out = capsys.readouterr().out
    assert "prediction_error_pct" not in out
    assert "predicts no bench_settle_ns" in out


@pytest.mark.parametrize("case, settle, meets", [("past_12", 12.02, False), ("under_12", 11.98, True)])
def test_just_past_and_just_under_the_settle_slot(tmp_path, monkeypatch, capsys, case, settle, meets):
    limit = row_limit("settle_slot")
    print(f"a step settling in {settle} ns against the settle_slot row's {limit:g} ns")
    assert run_case(monkeypatch, tmp_path, case) == 0
    values = figures(capsys.readouterr().out)
    assert values["settle_bit10_p_after_n_ns"] == pytest.approx(settle, abs=1e-6)
    assert values["settle_ns"] == pytest.approx(settle, abs=1e-6)
    assert (values["settle_ns"] <= limit) == meets


@pytest.mark.parametrize("case, name", [("worst_first", "msb_p"), ("worst_last", "msb_n")])
def test_worst_is_picked_in_either_order(tmp_path, monkeypatch, capsys, case, name):
    print(f"{name} takes 7 ns once, in the {'first' if case == 'worst_first' else 'second'} of its two steps")
    assert run_case(monkeypatch, tmp_path, case) == 0
    out = capsys.readouterr().out
    values = figures(out)
    assert values[f"settle_{name}_ns"] == pytest.approx(7.0, abs=1e-6)
    assert values["settle_ns"] == pytest.approx(7.0, abs=1e-6)
    assert f"worst step: {name}, 7 ns" in out


def test_slow_drift_under_a_tenth_of_an_lsb_passes(tmp_path, monkeypatch, capsys):
    print("0.08 LSB of drift over the last 10 ns of a hold is settled")
    assert run_case(monkeypatch, tmp_path, "settled_drift") == 0
    assert figures(capsys.readouterr().out)["settle_ns"] == pytest.approx(6.2, abs=1e-6)


@pytest.mark.parametrize("case, message", [
    ("never_enters", "msb_n: the top plate never enters the band"),
    ("unsettled", "msb_n: the final value is not settled"),
    ("missing_case", "run.log times no case bit10_n_after_n"),
    ("garbled_case", "garbled line in run.log"),
    ("garbled_wave", "dac_settle_wave.txt:2: expected 12 numbers"),
    ("wrong_step", "msb_p: the top plate steps +716.8 LSB"),
    ("shifter_stuck", "the shifter output sh_p11 does not follow the P11 edge"),
    ("missing_cost", "run.log prints 0 lines 'Netlist parsing time = number'"),
])
def test_bad_run_fails(tmp_path, monkeypatch, capsys, case, message):
    print(f"{case} must fail with '{message}'")
    assert run_case(monkeypatch, tmp_path, case) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("Error: jelsa.dacsettle:")
    assert message in error


@pytest.mark.parametrize("name", ["run.log", "dac_settle_wave.txt"])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    print(f"a run without {name} fails")
    sizing = prepare(monkeypatch, tmp_path)
    (tmp_path / name).unlink()
    assert dacsettle.main(["--sizing", str(sizing)]) == 1
    assert f"{name} is missing" in capsys.readouterr().err


@pytest.mark.parametrize("sizing", [{}, {"lsb_uv": 0}, {"lsb_uv": 1000.0, "predicted": {"tt": [{"vdda": 3.0}]}}])
def test_incomplete_sizing_fails(tmp_path, monkeypatch, sizing):
    assert run_case(monkeypatch, tmp_path, sizing=sizing) == 1


def single_pole(step, tau, lsb, points_per_tau=200, hold=35e-9):
    """A step of height step through one pole at 1 ns, sampled evenly, held to the end."""
    times = [index * tau / points_per_tau for index in range(int((hold + 1e-9) / tau * points_per_tau) + 1)]
    values = [0.0 if moment <= 1e-9 else step * (1 - math.exp(-(moment - 1e-9) / tau)) for moment in times]
    return times, values


@pytest.mark.parametrize("step, tau", [(0.5, 0.3e-9), (1.07, 0.5e-9), (0.02, 0.2e-9)])
def test_single_pole_reads_tau_log_of_step_over_half_lsb(step, tau):
    lsb = 1044.09e-6
    expected = tau * math.log(step / (0.5 * lsb))
    times, values = single_pole(step, tau, lsb)
    settle, final, measured_step = dacsettle.settle_time(times, values, 1e-9, times[-1], lsb)
    print(f"step {step} V through {tau * 1e9:g} ns: {settle * 1e9:.4f} ns, tau ln(V / 0.5 LSB) = "
          f"{expected * 1e9:.4f} ns")
    assert settle == pytest.approx(expected, rel=0.02)
    assert final == pytest.approx(step, abs=1e-9)


def generator():
    sys.path.insert(0, str(ROOT / "xschem"))
    try:
        import gen_dac_benches
    finally:
        sys.path.remove(str(ROOT / "xschem"))
    return gen_dac_benches


def test_committed_bench_matches_its_generator(tmp_path):
    print("xschem/tb_dac_settle.sch is what gen_dac_benches.py writes from the sizing and the tables")
    try:
        generator().main(tmp_path)
    except lookup.TableError as error:
        pytest.fail(f"{error} (make builds the tables before the tests)")
    assert (tmp_path / "tb_dac_settle.sch").read_text() == (ROOT / "xschem" / "tb_dac_settle.sch").read_text()


def test_bench_times_every_case_at_the_control_timing():
    print("the generator's plan holds every case the post requires, each held until the next control edge")
    gen_dac_benches = generator()
    schedule = gen_dac_benches.plan()
    _, phases, bits = gen_dac_benches.timing()
    assert {case[0] for case in schedule.cases} == set(dacsettle.CASES)
    changes = [*schedule.sample, *(change for name in schedule.controls for change in schedule.controls[name])]
    edges = sorted(moment for moment, _ in changes)
    for name, control, edge, end, expected in schedule.cases:
        start = edge - gen_dac_benches.EDGE / 2
        assert start in edges, name
        assert end - start == pytest.approx(phases["settle"] + phases["evaluate"], abs=1e-9), name
        assert min(moment for moment in edges if moment > start) >= end - 1e-9, name
    start, end = schedule.window
    period = (phases["sample"] + phases["reset"] + bits * phases["evaluate"] + (bits - 1) * phases["settle"]
              + phases["output"])
    assert end - start == pytest.approx(period, abs=1e-9)
    assert schedule.now == pytest.approx(end, abs=1e-9)


def one_switch(tmp_path, width, fingers, length, msb_ff, rest_ff, vdda, vrefp, vcm):
    """The MSB's VREFP switch turned on into its capacitor and the rest of the top plate, at tt and 27 degC."""
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    finger = width / fingers
    inner, outer = (fingers + 1) // 2, (fingers + 2) // 2
    lines = ["* one DAC switch and its load",
             ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             f".include {folder}/parameters_fet_tt.spice", f".include {folder}/parameters_res_nom.spice",
             f".include {folder}/parameters_cap_nom.spice", f".include {folder}/models_global.spice",
             f".include {folder}/models_fet.spice", ".temp 27",
             f"VA VDDA 0 {vdda}", f"VR VREFP 0 {vrefp}", f"VG G 0 pwl(0 {vdda} 1n {vdda} 1.01n 0)",
             f"X1 BP G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 L={length} W={width} nf={fingers} "
             f"ad={inner * finger * 0.29:.6g} as={outer * finger * 0.29:.6g} pd={2 * inner * (finger + 0.29):.6g} "
             f"ps={2 * outer * (finger + 0.29):.6g} nrd={0.29 / width:.6g} nrs={0.29 / width:.6g}",
             f"CM BP TOP {msb_ff:.6g}f", f"CR TOP 0 {rest_ff:.6g}f",
             f".ic v(bp)={vcm} v(top)={vcm}",
             ".option reltol=1e-5 trtol=1",
             ".control", "tran 1p 30n 0 10p", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             "wrdata wave.txt v(top) v(g)", ".endc", ".end"]
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / "switch.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "switch.sp"], cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout[-2000:]
    rows = [[float(word) for word in line.split()] for line in (tmp_path / "wave.txt").read_text().split("\n")[1:]
            if line.strip()]
    return [row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows]


def test_msb_switch_settles_as_its_on_resistance_and_load_give(tmp_path):
    print("the MSB's VREFP switch at tt, 3.3 V: ngspice against R_on from the table times the load it sees")
    data = json.loads((ROOT / "sizing" / "dac.json").read_text())
    switch = data["switches"]["switches"]["vrefp"][-1]
    references, lsb = data["references"], data["lsb_uv"] * 1e-6
    vdda = 3.3
    array = dacswitch._array(dacswitch.read_inputs(data), "nom")
    msb_ff = array.caps[-1]
    rest_ff = array.top_total - msb_ff
    try:
        table = lookup.open_table(data["kit"], "g5v0d10v5")
    except lookup.TableError as error:
        pytest.fail(f"{error} (make builds the tables before the tests)")

    # Hand figure: R_on at VDS 0 and its bias, into the switch's own drain and the capacitor in series with the rest
    resistance = dacswitch.on_resistance(table, "vrefp", corner="tt", temp=27, vdda=vdda,
                                         length=switch["l"]) / switch["w"]
    drain_ff = table.look(switch["device"], "cdd", l=switch["l"], vds=0.0, vsb=vdda - references["vrefp"],
                          corner="tt", temp=27, vgs=references["vrefp"]) * 1e15 / table.family.finger * switch["w"]
    seen_ff = drain_ff + msb_ff * rest_ff / (msb_ff + rest_ff)
    tau = resistance * seen_ff * 1e-15
    step = (references["vrefp"] - references["vcm"]) * msb_ff / (msb_ff + rest_ff)
    hand = tau * math.log(step / (0.5 * lsb))

    # ngspice figure through the post's own timing
    times, top, gate = one_switch(tmp_path, switch["w"], switch["nf"], switch["l"], msb_ff, rest_ff, vdda,
                                  references["vrefp"], references["vcm"])
    edge = crossings(times, gate, vdda / 2, False)[0]
    settle, final, _ = dacsettle.settle_time(times, top, edge, times[-1], lsb)
    ratio = settle / hand
    print(f"R_on {resistance:.1f} ohm, load {seen_ff:.1f} fF, tau {tau * 1e9:.4f} ns, step {step * 1e3:.1f} mV: "
          f"hand {hand * 1e9:.4f} ns, ngspice {settle * 1e9:.4f} ns, ratio {ratio:.3f}")
    assert final - references["vcm"] == pytest.approx(step, rel=0.01)

    # The switch starts with 1.25 V across it, where its resistance is above the operating point's, so ngspice
    # reads slower than the hand figure. A factor of 2 either way lies outside this window.
    assert 0.75 < ratio < 1.33
