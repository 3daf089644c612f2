"""DAC sizing tests"""

import math

import pytest

from jelsa import model, sizedac

BOLTZMANN = 1.380649e-23


@pytest.mark.parametrize("coefficients, bits", [([1], 1), ([2], 2), ([2, -1], 2), ([3, -3, 1], 3), ([4, -4], 4),
                                                ([4, -6, 4, -1], 4)])
def test_msb_segment_on_both_sides_of_each_rounding(coefficients, bits):
    total = sum(abs(value) for value in coefficients)
    print(f"sum |c| = {total}: M = {bits}")
    assert sizedac.msb_bits(coefficients) == bits
    assert bits > math.log2(total) and bits - 1 <= math.log2(total)


@pytest.mark.parametrize("order, coefficients", [(1, [1]), (2, [2, -1]), (3, [3, -3, 1]), (4, [4, -6, 4, -1])])
def test_coefficients_come_from_the_transfer_function(order, coefficients):
    assert sizedac.ef_coefficients(order) == coefficients


@pytest.mark.parametrize("order", [0, 5, -1])
def test_unsupported_order_fails(order):
    with pytest.raises(sizedac.SizingError, match="not supported"):
        sizedac.ef_coefficients(order)


@pytest.mark.parametrize("bits, coefficients, k_star, swing", [
    (1, [1], 1, 1 / 2),
    (3, [1], 1, 7 / 8),
    (2, [2, -1], 2, 1 / 5),
    (3, [2, -1], 2, 5 / 9),
    (4, [2, -1], 2, 13 / 17),
])
def test_usable_swing_of_the_reference_equation(bits, coefficients, k_star, swing):
    print(f"M = {bits}, sum |c| = {sum(map(abs, coefficients))}, k* = {k_star}: swing {swing:.4f} "
          f"({20 * math.log10(swing):.2f} dB)")
    assert sizedac.usable_swing(bits, coefficients, k_star) == pytest.approx(swing, abs=1e-12)


@pytest.mark.parametrize("bits, coefficients, k_star", [(1, [2, -1], 2), (1, [2], 1), (0, [1], 1)])
def test_saturated_msb_segment_fails(bits, coefficients, k_star):
    with pytest.raises(sizedac.SizingError, match="saturated"):
        sizedac.usable_swing(bits, coefficients, k_star)


def test_first_order_swing_is_minus_six_db():
    swing = sizedac.usable_swing(sizedac.msb_bits([1]), [1], 1)
    assert swing == 0.5
    assert 20 * math.log10(swing) == pytest.approx(-6.02, abs=0.01)


def test_ktc_noise_matches_a_hand_calculation():
    print("kT/C of one top plate: main units, top parasitics and the bridge in series with node S, at 125 C")
    bridge = {"parallel": 2, "series": 8}
    sizing = sizedac.draft(12, 1, 16, 2.0, bridge, 0.47)
    values = sizedac.figures(sizing)
    parameters = model.cap_parameters("sky130A", "nom")
    unit = model.mim_farads(2.0, 2.0, parameters)
    node_s = (64 + sizedac.FIXED_UNITS) * unit + 10e-15
    series = (2 + 1 / 8) * unit
    plate = 63 * unit + 90e-15 + series * node_s / (series + node_s)
    expected = math.sqrt(2 * BOLTZMANN * (125 + 273.15) / plate) * 1e6
    print(f"model {values['ktc_uv'][0]:.2f} uV, hand {expected:.2f} uV on {plate * 1e15:.1f} fF")
    assert values["ktc_uv"][0] == pytest.approx(expected, rel=0.01)


def test_noise_bounds_move_with_the_budget(monkeypatch):
    print("a kT/C budget just under the 2 um unit's figure moves the bound to the next size")
    sizing = sizedac.draft(12, 1, 16, 2.0, {"parallel": 2, "series": 0}, 0.47)
    values = sizedac.figures(sizing)
    share = values["ktc_uv"][0] / values["lsb_uv"][0]
    monkeypatch.setattr(sizedac, "KTC_BUDGET_LSB", share * 1.0001)
    assert sizedac.unit_bounds(12, 1, 16, 0.47, "sky130A")["ktc"] == 2.0
    monkeypatch.setattr(sizedac, "KTC_BUDGET_LSB", share * 0.9999)
    assert sizedac.unit_bounds(12, 1, 16, 0.47, "sky130A")["ktc"] == 2.5


def test_bridge_is_the_smallest_that_reaches_the_target():
    bridge, corners = sizedac.size_bridge(12, 1, 16, 2.0, 0.47, "sky130A", 3.0)
    print(f"bridge {bridge}: {corners}")
    assert corners["nom"]["redundancy_pct"] >= 3.0
    capacitance = bridge["parallel"] + (1 / bridge["series"] if bridge["series"] else 0)
    smaller = [pair for pair in sizedac.bridges() if pair[0] + (1 / pair[1] if pair[1] else 0) < capacitance]
    for parallel, string in smaller[-2:]:
        sizing = sizedac.draft(12, 1, 16, 2.0, {"parallel": parallel, "series": string}, 0.47)
        assert sizedac.figures(sizing)["redundancy"][0] < sizedac.REDUNDANCY_TARGET
    for corner in sizedac.MIM_CORNERS:
        assert corners[corner]["s_low_v"] > sizedac.S_FLOOR_V and corners[corner]["s_high_v"] < 3.0


def test_unknown_kit_fails():
    sizing = sizedac.draft(12, 1, 16, 2.0, {"parallel": 2, "series": 0}, 0.47, kit="nokit")
    with pytest.raises(model.ModelError, match="nokit"):
        sizedac.figures(sizing)


def test_json_is_written_in_one_rename(tmp_path):
    path = tmp_path / "dac.json"
    path.write_text("{}\n")
    sizedac.write_json(path, {"cell": "dac"})
    assert path.read_text() == '{\n "cell": "dac"\n}\n'
    assert [item.name for item in tmp_path.iterdir()] == ["dac.json"]


def size(tmp_path, *options):
    import argparse
    output = tmp_path / "dac.json"
    values = dict(bits=12, ef_order=1, osr=16, msb_bits=None, kit="sky130A", output=str(output),
                  limits="signoff/adc_core.limits.toml")
    for name, value in zip(options[::2], options[1::2]):
        values[name] = value
    return sizedac.run(argparse.Namespace(**values)), output


@pytest.mark.parametrize("name, value, message", [
    ("bits", 7, "outside 8 to 16"), ("bits", 17, "outside 8 to 16"), ("ef_order", 5, "not supported"),
    ("ef_order", 2, "first-order error feedback only"), ("msb_bits", 2, "one-bit MSB segment"),
    ("kit", "nokit", "nokit"), ("osr", 1, "at least 2"),
])
def test_bad_input_fails_without_json(tmp_path, capsys, name, value, message):
    code, output = size(tmp_path, name, value)
    error = capsys.readouterr().err.strip()
    print(error)
    assert code == 2 and message in error and len(error.splitlines()) == 1
    assert not output.exists()


def test_second_order_prints_its_swing_before_it_stops(tmp_path, capsys):
    code, output = size(tmp_path, "ef_order", 2)
    printed = capsys.readouterr().out
    assert code == 2 and not output.exists()
    assert "M = 2, k* = 2" in printed and "usable swing           0.2 (-14.0 dB)" in printed


def test_missing_tables_fail_without_json(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("JELSA_CACHE", str(tmp_path / "empty"))
    code, output = size(tmp_path)
    error = capsys.readouterr().err
    assert code == 2 and "no g5v0d10v5 table" in error and not output.exists()


def test_failed_monte_carlo_fails_without_json(tmp_path, capsys, monkeypatch):
    from jelsa import mimmc

    def broken(*arguments, **options):
        raise mimmc.MimError("tb_mim_mc.log:12: can't read 'i(vm3) = nan'")

    monkeypatch.setattr(mimmc, "unit_sigma", broken)
    code, output = size(tmp_path)
    assert code == 2 and "can't read" in capsys.readouterr().err and not output.exists()
