# SAR ADC model tests

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jelsa import model, shapingcheck, vectors
from jelsa.model import Element, ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZING = CASES / "dac_sizing.json"
N = model.CONVERSIONS
BAND = N // 32


@pytest.fixture(scope="module")
def sizing():
    return model.load_sizing(SIZING)


@pytest.fixture(scope="module")
def parameters():
    return model.cap_parameters("sky130A")


def tone(bin_, amplitude, count=N, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(count) / count + phase)


def ideal_steps(bits=12):
    steps = 2.0 ** np.arange(bits) / 2 ** bits
    return steps[None, :].copy(), steps[None, :].copy()


def run_rows(inputs, plus, minus, feedback, noise=0.0, offset=0.0, seed=5):
    inputs = np.atleast_2d(inputs)
    rows = inputs.shape[0]
    plus = np.broadcast_to(plus, (rows, plus.shape[-1])).copy()
    minus = np.broadcast_to(minus, (rows, minus.shape[-1])).copy()
    return model.convert(inputs, plus, minus, np.broadcast_to(feedback, (rows,)).copy(),
                         np.full(rows, noise), np.full(rows, offset), np.random.default_rng(seed))


# SFDR and SNDR routines

def test_sfdr_two_tone_hand_case():
    signal = tone(47, 0.47) + tone(141, 0.47 * 10 ** (-63.2 / 20), phase=0.4)
    assert model.sfdr_db(signal, 47, 16) == pytest.approx(63.2, abs=1e-6)


def test_sndr_hand_case():
    spurs = [(100, 10 ** (-70 / 20)), (300, 10 ** (-74 / 20))]
    signal = tone(47, 1.0) + sum(tone(bin_, level) for bin_, level in spurs)
    expected = -10 * math.log10(sum(level ** 2 for _, level in spurs))
    assert model.sndr_db(signal, 47, 16) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("first, second", [(-60.0, -70.0), (-70.0, -60.0)])
def test_sfdr_takes_the_larger_spur_beside_the_signal(first, second):
    signal = tone(47, 1.0) + tone(46, 10 ** (first / 20)) + tone(48, 10 ** (second / 20))
    assert model.sfdr_db(signal, 47, 16) == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("level, expected", [(-0.1, 0.1), (0.1, -0.1)])
def test_sfdr_spur_just_below_and_above_the_signal(level, expected):
    signal = tone(47, 0.3) + tone(200, 0.3 * 10 ** (level / 20))
    assert model.sfdr_db(signal, 47, 16) == pytest.approx(expected, abs=1e-6)


def test_sfdr_leaves_out_dc_and_bins_past_the_band():
    signal = 0.4 + tone(47, 0.3) + tone(BAND + 1, 0.1) + tone(BAND, 0.3 * 1e-4)
    assert model.sfdr_db(signal, 47, 16) == pytest.approx(80.0, abs=1e-6)


@pytest.mark.parametrize("bin_", [0, BAND + 1])
def test_sfdr_refuses_a_signal_outside_the_band(bin_):
    with pytest.raises(ModelError, match="outside the band"):
        model.sfdr_db(tone(47, 0.3), bin_, 16)


# Mismatch error and its shaping

def test_equal_weights_give_no_mismatch_error():
    plus, minus = ideal_steps()
    result = run_rows(np.stack([model.sine(), model.sine()]), plus, minus, np.array([True, False]), noise=0.3 / 4096)
    assert np.all(result.error == 0)
    assert np.max(np.abs(result.total_error)) < 1e-12

    # Without noise the final residue stays within half an LSB
    quiet = run_rows(model.sine()[:4096], plus, minus, True)
    assert np.max(np.abs(quiet.residue)) <= 0.5 / 2048 + 1e-15


def test_one_bit_off_is_shaped_with_feedback_only():
    plus, minus = ideal_steps()
    error = 0.004 * plus[0, 7]
    plus[0, 7] += error
    minus[0, 7] += error
    print("converting the sine with bit 7 heavy, shaping on and off")
    result = run_rows(np.stack([model.sine(), model.sine()]), plus, minus, np.array([True, False]), noise=0.3 / 4096)

    # E is the bit's own error with its sign
    signs = np.where(result.decisions[:, :, 7], 1.0, -1.0)
    assert np.allclose(result.error, signs * error, atol=1e-15)

    # Total error against E
    on, off = result.error[0], result.error[1]
    assert np.allclose(result.total_error[0], np.concatenate([[0.0], on[:-1]]) - on, atol=1e-12)
    assert np.allclose(result.total_error[1], -off, atol=1e-12)
    ratio = model.inband_ratio_db(result.total_error, result.error, 16)
    assert ratio[0] < -12
    assert ratio[1] == pytest.approx(0.0, abs=1e-9)

    # Hand figure of the first-order zero, |1 - exp(-jw)|^2 over E's own spectrum
    powers = np.abs(np.fft.rfft(on)) ** 2
    weight = 4 * np.sin(np.pi * np.arange(powers.size) / N) ** 2
    expected = 10 * math.log10((powers[1:BAND + 1] * weight[1:BAND + 1]).sum() / powers[1:BAND + 1].sum())
    assert ratio[0] == pytest.approx(expected, abs=0.5)


def test_etot_inband_figure_of_a_first_difference():
    print("E_tot as the circular first difference of two in-band tones and one past the band, OSR 16")
    tones = ((47, 1.0), (300, 0.5))
    error = sum(tone(bin_, level, phase=0.3) for bin_, level in tones) + tone(3000, 1.0)
    total = np.roll(error, 1) - error

    # Each tone is scaled by |1 - exp(-jw)|^2 = 4 sin^2(w/2), and the one past the band is left out
    shaped = sum(level ** 2 * 4 * math.sin(math.pi * bin_ / N) ** 2 for bin_, level in tones)
    expected = 10 * math.log10(shaped / sum(level ** 2 for _, level in tones))
    print(f"expected E_tot over E in band: {expected:.3f} dB")
    assert expected < -20
    assert model.inband_ratio_db(total, error, 16) == pytest.approx(expected, abs=1e-6)

    # Row 0 has shaping on and row 1 off, as shaping_run lays them out
    output = np.stack([tone(47, 0.4) + tone(100, 1e-4)] * 2)
    rows = np.stack([total, total])
    result = model.Conversions(output > 0, output, output, output, output, np.zeros(2, dtype=int),
                               np.stack([error, error]), rows)
    assert model.figures(result, 1, 16)["etot_inband_db"] == pytest.approx(expected, abs=1e-6)


def test_sndr_against_quantization_and_comparator_noise():
    plus, minus = ideal_steps()
    lsb = 2.0 / 4096
    sigma = 0.25 * lsb
    result = run_rows(model.sine(), plus, minus, True, noise=sigma)
    amplitude = 10 ** (model.LEVEL_DBFS / 20)
    expected = 10 * math.log10(amplitude ** 2 / 2 / ((lsb ** 2 / 12 + sigma ** 2) / 16))
    assert model.sndr_db(result.output, 47, 16)[0] == pytest.approx(expected, abs=0.5)


def test_offset_and_noise_leave_the_error_identity():
    plus, minus = ideal_steps()
    plus[0, 3] *= 1.03
    minus[0, 9] *= 0.998
    result = run_rows(model.sine()[:2048], plus, minus, True, noise=2 / 4096, offset=5 / 4096)
    error = result.error[0]
    assert np.allclose(result.total_error[0], np.concatenate([[0.0], error[:-1]]) - error, atol=1e-12)


# Usable swing and overload

def swing_rows(level, lsb=2.0 / 4096):
    """Two-conversion rows whose first code leaves the largest LSB part of the same sign."""
    small = np.array([0.0001, 0.0004, 0.01, 0.2, 0.45]) * lsb * 1000
    rows = [[-step, level] for step in small] + [[step, -level] for step in small]
    return np.array(rows)


@pytest.fixture(scope="module")
def nominal_steps(sizing, parameters):
    weights = model.solve_weights(model.nominal_network(sizing, parameters), sizing, 8, seed=3)
    return weights.plus / weights.full_scale[:, None], weights.minus / weights.full_scale[:, None]


def test_inputs_just_inside_half_scale_never_overload(nominal_steps):
    plus, minus = nominal_steps
    lsb = 2.0 / 4096
    level = 0.5 - lsb / 4
    for draw in range(plus.shape[0]):
        rows = swing_rows(level)
        result = run_rows(rows, plus[draw], minus[draw], True, noise=0.3 * lsb)
        assert result.overloads.sum() == 0
        scatter = np.random.default_rng(draw).uniform(-level, level, (2, 4096))
        scatter[1, ::2] = np.sign(scatter[1, ::2]) * level
        result = run_rows(scatter, plus[draw], minus[draw], True, noise=0.3 * lsb)
        assert result.overloads.sum() == 0


def test_inputs_just_past_half_scale_overload_and_are_counted(nominal_steps):
    plus, minus = nominal_steps
    lsb = 2.0 / 4096
    level = 0.5 + 2 * lsb
    rows = np.array([[-0.05 * lsb, level], [-0.2 * lsb, level], [0.05 * lsb, -level], [0.2 * lsb, -level]])
    for draw in range(plus.shape[0]):
        result = run_rows(rows, plus[draw], minus[draw], True)
        assert np.all(result.overloads == 1)


def test_overload_is_reported_in_the_figures(sizing, parameters):
    weights = model.solve_weights(model.nominal_network(sizing, parameters), sizing, 2, seed=3)
    result = model.shaping_run(weights, sizing, model.sine(level_dbfs=-5.0))
    values = model.figures(result, 2, 16)
    assert values["overloads_on"] > 0
    assert values["overloads_off"] == 0


# Weights against hand calculations

def hand_side(sizing, parameters, coupling=0.0):
    """Charge algebra of one side: main unit and sub unit steps per volt, and the top capacitance."""
    unit = model.mim_farads(2, 2, parameters)
    bridge = model.mim_farads(*(sizing["mim"]["bridge"][key] for key in "wl"), parameters)
    fixed = model.mim_farads(*(sizing["mim"]["fixed"][key] for key in "wl"), parameters)
    parasitic = sizing["parasitics_ff"]
    top = 63 * unit + bridge + (parasitic["wiring"]["top"] + parasitic["devices"]["top"]) * 1e-15 + coupling
    sub = 64 * unit + bridge + fixed + (parasitic["wiring"]["sub"] + parasitic["devices"]["sub"]) * 1e-15
    determinant = top * sub - bridge ** 2
    return unit, bridge, top, sub, determinant


def test_nominal_weights_match_the_charge_algebra(sizing, parameters):
    unit, bridge, top, sub, determinant = hand_side(sizing, parameters)
    reference = 1.25
    main_step = unit * sub / determinant
    sub_step = unit * bridge / determinant
    weights = model.solve_weights(model.nominal_network(sizing, parameters), sizing)
    assert weights.plus[0, 11] == pytest.approx(2 * reference * 32 * main_step, rel=1e-12, abs=0)
    assert weights.plus[0, 0] == pytest.approx(2 * reference * sub_step, rel=1e-12, abs=0)
    assert np.allclose(weights.plus, weights.minus, rtol=1e-12)

    # Full scale, LSB and redundancy as printed
    values = model.report(sizing, weights, model.nominal_network(sizing, parameters))
    full_scale = 2 * 2 * reference * 32 * main_step
    assert values["full_scale_v"] == pytest.approx(full_scale, rel=1e-9)
    assert values["lsb_uv"] == pytest.approx(full_scale / 2048 * 1e6, rel=1e-9)
    assert values["sub_redundancy_pct"] == pytest.approx((64 * bridge / sub - 1) * 100, rel=1e-9)

    # Node S bound: LSB bits swing twice, the MSB once
    sub_unit = reference * unit * top / determinant
    main_on_sub = reference * unit * bridge / determinant
    bound = 2 * (63 * sub_unit + 31 * main_on_sub) + 32 * main_on_sub
    assert values["sub_swing_v"] == pytest.approx(bound, rel=1e-9)


def test_plan_figures_of_the_first_cut(sizing, parameters):
    weights = model.solve_weights(model.nominal_network(sizing, parameters), sizing, temp=125)
    values = model.report(sizing, weights, model.nominal_network(sizing, parameters))
    assert values["full_scale_v"] == pytest.approx(2.5 * 0.86, rel=0.01)
    assert values["lsb_uv"] == pytest.approx(1050, rel=0.01)
    assert values["ktc_uv"] == pytest.approx(130, rel=0.05)
    assert 1.5 < values["sub_redundancy_pct"] < 4.5
    assert values["sub_swing_v"] < 1.25


def test_sampled_noise_against_two_kt_over_c(sizing, parameters):
    _, _, top, _, _ = hand_side(sizing, parameters)
    weights = model.solve_weights(model.nominal_network(sizing, parameters), sizing, temp=125)
    assert weights.ktc[0] == pytest.approx(math.sqrt(2 * model.BOLTZMANN * 398.15 / top), rel=0.05)


def test_coupling_from_a_bottom_plate_to_the_top(sizing, parameters):
    coupling = 1e-15
    network = model.nominal_network(sizing, parameters)
    network.elements.append(Element("topp", "bp2", coupling))
    weights = model.solve_weights(network, sizing)
    nominal = model.solve_weights(model.nominal_network(sizing, parameters), sizing)

    # Side p sees the coupling directly on its top plate
    unit, bridge, top, sub, determinant = hand_side(sizing, parameters, coupling)
    step_p = (coupling * sub + 4 * unit * bridge) / determinant
    unit, bridge, top, sub, determinant = hand_side(sizing, parameters)
    step_n = 4 * unit * bridge / determinant
    assert weights.plus[0, 2] == pytest.approx(1.25 * (step_p + step_n), rel=1e-12, abs=0)

    # One femtofarad straight to the top outweighs the bit's own four units behind the bridge
    assert weights.plus[0, 2] > 1.5 * nominal.plus[0, 2]


def test_monte_carlo_sigma_of_a_weight_ratio(sizing, parameters):
    weights = model.solve_weights(model.nominal_network(sizing, parameters), sizing, 2000, seed=11)
    ratio = weights.plus[:, 6] / weights.plus[:, 7]
    unit_sigma = 0.0047 / 2.15
    assert np.std(ratio) / np.mean(ratio) == pytest.approx(unit_sigma * math.sqrt(0.5 + 0.25), rel=0.1)


def test_draws_repeat_with_the_seed(sizing, parameters):
    network = model.nominal_network(sizing, parameters)
    first = model.solve_weights(network, sizing, 4, seed=2)
    again = model.solve_weights(network, sizing, 4, seed=2)
    other = model.solve_weights(network, sizing, 4, seed=3)
    assert np.array_equal(first.plus, again.plus)
    assert not np.array_equal(first.plus, other.plus)


def test_cap_corners_of_the_kit():
    assert model.cap_parameters("sky130A", "nom") == pytest.approx({"ca": 2.0e-3, "dw": 0.15})
    assert model.cap_parameters("sky130A", "high") == pytest.approx({"ca": 2.23e-3, "dw": 0.245})
    assert model.cap_parameters("sky130A", "low") == pytest.approx({"ca": 1.78e-3, "dw": 0.055})
    assert model.mim_farads(2, 2, model.cap_parameters("sky130A")) * 1e15 == pytest.approx(9.245, rel=1e-9)


@pytest.mark.parametrize("kit, corner, message", [("nokit", "nom", "kit nokit"), ("sky130A", "typ", "not one of")])
def test_cap_parameters_refuse_bad_input(kit, corner, message):
    with pytest.raises(ModelError, match=message):
        model.cap_parameters(kit, corner)


def test_cap_parameters_refuse_a_garbled_file(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "parameters_cap_nom.spice").write_text(".param sw_cap_mim_ca = 2e-15\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ModelError, match="can't read sw_cap_mim_ca"):
        model.cap_parameters("sky130A")


# Sizing file

@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("units"), "missing or malformed field"),
    (lambda data: data["comparator"].update(offset_uv="none"), "missing or malformed field"),
    (lambda data: data.update(units=[1, 2, 4]), "units must list 12"),
    (lambda data: data.update(units=[1] * 11 + [0]), "positive whole number"),
    (lambda data: data["references"].update(vcm=3.0), "vrefn < vcm < vrefp"),
    (lambda data: data["nets"].update(bottom=["BP", "BN"]), "must hold {bit}"),
    (lambda data: data["mim"]["bridge"].update(w="2.97"), "positive w and l"),
])
def test_sizing_refuses_bad_fields(tmp_path, change, message):
    data = json.loads(SIZING.read_text())
    change(data)
    path = tmp_path / "dac.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match=message):
        model.load_sizing(path)


def test_sizing_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.load_sizing(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{\"bits\": 12,")
    with pytest.raises(ModelError, match="can't be read"):
        model.load_sizing(tmp_path / "bad.json")


# Weight reader

def test_reader_clean_netlist_equals_the_sizing(sizing, parameters):
    network = model.read_netlist(CASES / "dac_extracted.spice", sizing, parameters=parameters)
    assert network.dummies == 40
    assert network.units[("p", 11)] == 32 and network.units[("n", "bridge")] == 1
    extracted = model.solve_weights(network, sizing)
    nominal = model.solve_weights(model.nominal_network(sizing, parameters), sizing)
    assert np.allclose(extracted.plus, nominal.plus, rtol=1e-12)
    assert network.capacitance("TOPP", "BP11") * 1e15 == pytest.approx(32 * 9.245, rel=1e-9)


def test_reader_merges_resistance_pieces(sizing, parameters):
    text = (CASES / "dac_extracted_rc.spice").read_text()
    assert "TOPP__" in text and "SUBN__" in text
    split = model.read_netlist(CASES / "dac_extracted_rc.spice", sizing, parameters=parameters)
    clean = model.read_netlist(CASES / "dac_extracted.spice", sizing, parameters=parameters)
    for a, b in (("TOPP", "VSSA"), ("SUBN", "VSSA"), ("TOPN", "SUBN"), ("SUBP", "BP3")):
        femtofarads = split.capacitance(a, b) * 1e15
        print(f"{a} to {b}: {femtofarads:.4f} fF")
        assert femtofarads == pytest.approx(clean.capacitance(a, b) * 1e15, rel=1e-9)
    assert np.allclose(model.solve_weights(split, sizing).plus, model.solve_weights(clean, sizing).plus, rtol=1e-12)


@pytest.mark.parametrize("case, message", [
    ("dac_missing_unit.spice", "bit 9 of side n has 7 MIM devices, and the sizing gives 8"),
    ("dac_garbled.spice", r"dac_garbled.spice:\d+: can't read capacitor"),
    ("dac_unmapped.spice", "between topp and bp2 maps to no bit"),
    ("dac_negative_resistor.spice", "dac_negative_resistor.spice:378: resistor Rw4 has the negative value -9.4"),
    ("dac_garbled_resistor.spice", "dac_garbled_resistor.spice:378: can't read resistor 'Rw4 "),
])
def test_reader_refuses_committed_bad_cases(sizing, parameters, case, message):
    with pytest.raises(ModelError, match=message):
        model.read_netlist(CASES / case, sizing, parameters=parameters)


def edited(tmp_path, old, new, count=1):
    text = (CASES / "dac_extracted.spice").read_text()
    assert old in text
    path = tmp_path / "dac.spice"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_pr__cap_mim_m3_1 w=2 l=2\nX1 ", "sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2\nX1 ", "is not a 2x2 um unit"),
    ("sky130_fd_pr__cap_mim_m3_1 w=2 l=2\nX1 ", "sky130_fd_pr__cap_mim_m3_1 l=2\nX1 ", "needs numeric w and l"),
    (".ends dac", "Rshort TOPP BP11 0.1\n.ends dac", "joined by wiring resistors"),
    (".ends dac", "Xinner TOPP VSSA inner\n.ends dac", "unknown device model inner"),
    (".ends dac", "Q1 a b c npn\n.ends dac", "can't read"),
    (".subckt dac", ".subckt dacx", "no .subckt dac"),
    (".ends dac", "", "has no .ends"),
])
def test_reader_refuses_edited_cases(tmp_path, sizing, parameters, old, new, message):
    with pytest.raises(ModelError, match=message):
        model.read_netlist(edited(tmp_path, old, new), sizing, parameters=parameters)


def test_reader_refuses_a_hierarchical_netlist(tmp_path, sizing, parameters):
    text = ".subckt inner a b\n.ends inner\n" + (CASES / "dac_extracted.spice").read_text().replace(".ends dac", "Xinner TOPP VSSA inner\n.ends dac")
    path = tmp_path / "dac.spice"
    path.write_text(text)
    with pytest.raises(ModelError, match="needs a flat netlist"):
        model.read_netlist(path, sizing, parameters=parameters)


def test_reader_counts_a_multiplier_as_units(tmp_path, sizing, parameters):
    text = (CASES / "dac_extracted.spice").read_text().splitlines()
    bit_lines = [number for number, line in enumerate(text) if " BP10 " in f" {line} " and "cap_mim" in line]
    text[bit_lines[0]] += " m=2"
    del text[bit_lines[1]]
    path = tmp_path / "dac.spice"
    path.write_text("\n".join(text) + "\n")
    assert model.read_netlist(path, sizing, parameters=parameters).units[("p", 10)] == 16


def test_reader_refuses_a_missing_file(tmp_path, sizing, parameters):
    with pytest.raises(ModelError, match="can't be read"):
        model.read_netlist(tmp_path / "none.spice", sizing, parameters=parameters)


# Control vectors

def test_vectors_hold_the_codes_of_their_decisions(tmp_path, sizing, parameters):
    weights = model.solve_weights(model.nominal_network(sizing, parameters), sizing, 1, seed=1)
    path = tmp_path / "vectors.txt"
    count = vectors.write(path, weights, sizing)
    blocks, previous, seen, feedback = 0, 0, 0, None
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        words = line.split()
        if words[0] == "reset":
            blocks, previous, feedback = blocks + 1, 0, words[1] == "1"
            continue
        signs = [1 if char == "1" else -1 for char in reversed(words[0])]
        code = sum(sign << bit for bit, sign in enumerate(signs))
        assert int(words[1]) == code - (previous if feedback else 0)
        previous = code - signs[11] * 2048
        seen += 1
    assert seen == count and blocks == 8
    assert "111111111111" in path.read_text() and "000000000000" in path.read_text()


# Command and shaping check

def run_command(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "jelsa", *arguments], capture_output=True, text=True, timeout=120,
                          cwd=ROOT, env=os.environ | {"PYTHONPATH": str(ROOT / "src")} | (environment or {}))


def test_model_command_prints_figures():
    result = run_command("model", "--mc", "2", "--weights", "extracted", "--sizing", str(SIZING),
                         "--netlist", str(CASES / "dac_extracted_rc.spice"), environment={"SIGNOFF_CAP": "None", "SIGNOFF_TEMP": "125"})
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    for name in ("sfdr_on_db", "sfdr_off_db", "sfdr_gain_db", "sndr_db", "etot_inband_db", "overloads_on", "lsb_uv"):
        assert math.isfinite(float(values[name]))
    assert float(values["etot_inband_db"]) < -6
    assert float(values["ktc_uv"]) == pytest.approx(126, rel=0.05)
    assert "conversions" in result.stderr


@pytest.mark.parametrize("arguments, environment, message", [
    (["--mc", "0"], {}, "--mc must be at least 1"),
    (["--sizing", "tests/cases/none.json"], {}, "is missing"),
    (["--weights", "extracted", "--netlist", "tests/cases/dac_garbled.spice", "--sizing", str(SIZING)], {}, "can't read capacitor"),
    ([], {"SIGNOFF_CAP": "bogus"}, "not one of"),
    ([], {"SIGNOFF_TEMP": "hot"}, "not a temperature"),
])
def test_model_command_refuses_bad_input(arguments, environment, message):
    result = run_command("model", *arguments, environment=environment)
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""


def write_limits(path, minimum):
    path.write_text(f'[[spec]]\nname = "sfdr_gain"\nfigure = "shaping.sfdr_gain_db"\nmin = {minimum}\n')
    return path


@pytest.fixture(scope="module")
def fixture_gain():
    sizing = model.load_sizing(SIZING)
    network = model.read_netlist(CASES / "dac_extracted.spice", sizing)
    weights = model.solve_weights(network, sizing, 4, seed=1)
    return model.figures(model.shaping_run(weights, sizing, model.sine(), 1), 4, 16)["sfdr_gain_db"]


@pytest.mark.parametrize("offset, verdict, status", [(-0.01, "PASS", 0), (0.01, "FAIL", 1)])
def test_shaping_check_just_inside_and_past_the_row(tmp_path, capsys, fixture_gain, offset, verdict, status):
    limits = write_limits(tmp_path / "limits.toml", round(fixture_gain + offset, 4))
    assert shapingcheck.main(["--mc", "4", "--limits", str(limits)]) == status
    assert f"shaping gain: {verdict}" in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "sndr"\nmin = 74\n', "no single row sfdr_gain"),
    ('[[spec]]\nname = "sfdr_gain"\nmax = 10\n', "no single row sfdr_gain"),
    ("[[spec]\n", "can't read the rows"),
])
def test_shaping_check_refuses_bad_limits(tmp_path, capsys, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    assert shapingcheck.main(["--mc", "2", "--limits", str(path)]) == 1
    output = capsys.readouterr().out
    assert "shaping gain: FAIL" in output and message in output


def test_shaping_check_reads_the_locked_row():
    assert shapingcheck.row_minimum(ROOT / "signoff" / "adc_core.limits.toml") == 10


def test_shaping_check_catches_the_planted_fault(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("src", "tests/cases", "tests/faults", "signoff"):
        shutil.copytree(ROOT / folder, copy / folder)
    subprocess.run(["patch", "-p1", "-i", "tests/faults/lsb_reset_in_sampling.patch"], cwd=copy, check=True, capture_output=True)
    result = subprocess.run([sys.executable, "-m", "jelsa.shapingcheck", "--mc", "4"], cwd=copy, capture_output=True, text=True,
                            env=os.environ | {"PYTHONPATH": str(copy / "src")}, timeout=120)
    assert result.returncode == 1
    assert "shaping gain: FAIL" in result.stdout
