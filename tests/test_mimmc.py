"""MIM mismatch bench tests"""

import math
import os
import sys
import time
import tomllib
from pathlib import Path

import pytest

from jelsa import mimmc

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "xschem"))

import gen_mim_mc  # noqa: E402

FAULTS = tomllib.loads((ROOT / "tests" / "cases" / "mimmc" / "faults.toml").read_text())
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined" / "continuous"

# Edge growth of every side in um, sw_cap_mim_dw of parameters_cap_nom.spice
GROWTH_UM = 0.15


def area(w, l):
    return (w + GROWTH_UM) * (l + GROWTH_UM)


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    return tmp_path_factory.mktemp("jelsa-cache")


@pytest.fixture(autouse=True)
def at_root(monkeypatch, cache):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("JELSA_CACHE", str(cache))


@pytest.fixture(scope="module")
def bench(cache):
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        patch.setenv("JELSA_CACHE", str(cache))
        print("running the MIM Monte Carlo bench once for this module")
        result = mimmc.unit_sigma()
    for unit in result.units.values():
        print(f"{unit.w:g} x {unit.l:g} um: {unit.pairs} pairs, {unit.mean_ff:.3f} fF, sigma {100 * unit.sigma:.4f} %")
    return result


def faulty_deck(folder, name):
    """The netlisted bench with one fault case of faults.toml applied."""
    case = FAULTS[name]
    lines = (ROOT / mimmc.DECK).read_text().splitlines()
    if "drop" in case:
        kept = [line for line in lines if case["drop"] not in line]
        assert len(kept) < len(lines), f"{name}: no line holds '{case['drop']}'"
    else:
        index = lines.index(case["before"])
        kept = lines[:index] + [case["insert"]] + lines[index:]
    path = folder / "tb_mim_mc.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def fails_without_cache_entry(monkeypatch, folder, match, **arguments):
    cache = folder / "cache"
    monkeypatch.setenv("JELSA_CACHE", str(cache))
    with pytest.raises(mimmc.MimError, match=match) as raised:
        mimmc.unit_sigma(**arguments)
    message = str(raised.value)
    print(f"MimError: {message}")
    assert "\n" not in message
    assert not cache.exists() or not any(cache.rglob("*"))


# Testbench

def test_committed_testbench_matches_its_generator(tmp_path):
    print("regenerate tb_mim_mc.sch and compare")
    gen_mim_mc.main(tmp_path)
    assert (tmp_path / "tb_mim_mc.sch").read_text() == (ROOT / "xschem" / "tb_mim_mc.sch").read_text()


def test_netlist_holds_the_generated_deck():
    print("the netlisted bench carries the generator's deck, so make netlists is up to date")
    assert mimmc.bench_code(ROOT / mimmc.DECK).strip() == gen_mim_mc.bench().strip()


# Hand checks on the real bench

def test_bench_holds_every_size_with_enough_pairs(bench):
    assert list(bench.units) == list(mimmc.SIZES)
    for unit in bench.units.values():
        assert unit.pairs >= 200
    assert bench.cpu_seconds > 0
    print(f"ngspice took {bench.cpu_seconds:.2f} CPU-s")


def test_sigma_falls_as_one_over_root_area(bench):
    reference = bench[(2, 2)].sigma * math.sqrt(area(2, 2))
    for w, l in ((4, 4), (8, 8)):
        scaled = bench[(w, l)].sigma * math.sqrt(area(w, l))
        print(f"sigma x sqrt(area) at {w} x {l} um is {100 * scaled:.4f} %um against {100 * reference:.4f} %um "
              f"at 2 x 2 um ({100 * (scaled / reference - 1):+.1f} %)")
        assert 100 * scaled == pytest.approx(100 * reference, rel=0.15)


def test_2x2_sigma_matches_the_kit_parameter(bench):
    # models_capacitors.spice scales the unit's capacitance by
    #   1 + mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult)
    # with wc = w + dw and lc = l + dw in um, so one unit has sigma(dC/C) = sw_mm_cmim/sqrt(wc*lc).
    # With sw_mm_cmim = 4.7e-3 and dw = 0.15 um, a 2 x 2 um unit has 0.0047/2.15 = 0.2186 %.
    assert "sw_mm_cmim = 4.700e-03" in (KIT / "models_global.spice").read_text()
    assert ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}" in (KIT / "parameters_cap_nom.spice").read_text()
    expected_pct = 100 * 0.0047 / 2.15
    measured_pct = 100 * bench[(2, 2)].sigma
    print(f"2 x 2 um: {measured_pct:.4f} % from the bench, {expected_pct:.4f} % from sw_mm_cmim")
    assert measured_pct == pytest.approx(expected_pct, rel=0.15)


def test_mean_matches_the_area_capacitance(bench):
    # sw_cap_mim_ca is 2e-15 F/um2 at the nominal corner, 2 fF for every um2 of the grown area
    for (w, l), unit in bench.units.items():
        assert unit.mean_ff == pytest.approx(2 * area(w, l), abs=0.01)


def test_every_unit_draws_its_own_value(bench):
    capacitances = mimmc.read_log((Path(bench.folder) / "mim_mc.log").read_text())
    for size, values in capacitances.items():
        distinct = len(set(values.values()))
        print(f"{size[0]:g} x {size[1]:g} um: {distinct} distinct values among {len(values)} units")
        assert distinct == len(values)


def test_mismatch_off_leaves_no_spread(bench, monkeypatch):
    print("running the bench with the mismatch switch off")
    monkeypatch.setattr(mimmc, "SWITCHES", mimmc.SWITCHES.replace("mc_mm_switch=1", "mc_mm_switch=0"))
    result = mimmc.unit_sigma(cache=False)
    for size, unit in result.units.items():
        assert unit.sigma == pytest.approx(0, abs=0)
        assert unit.mean_ff == pytest.approx(bench[size].mean_ff, abs=0.01)


def test_second_call_is_served_from_the_cache(bench, monkeypatch):
    def no_run(*arguments, **keywords):
        raise AssertionError("the bench ran again")

    monkeypatch.setattr(mimmc, "run_bench", no_run)
    start = time.monotonic()
    again = mimmc.unit_sigma()
    seconds = time.monotonic() - start
    print(f"cached call took {seconds:.3f} s")
    assert again.cached
    assert seconds < 0.5
    assert again.units == bench.units
    assert again.cpu_seconds == pytest.approx(bench.cpu_seconds, abs=0.001)


def test_command_prints_the_table(bench, capsys):
    assert mimmc.main([]) == 0
    output = capsys.readouterr().out
    assert "from the cache" in output
    assert f"{100 * bench[(8, 8)].sigma:.4f}" in output


# Failures

def test_missing_deck_fails(tmp_path, monkeypatch):
    fails_without_cache_entry(monkeypatch, tmp_path, "run make netlists", deck=tmp_path / "tb_mim_mc.spice")


def test_ngspice_error_line_fails(tmp_path, monkeypatch):
    deck = faulty_deck(tmp_path, "ngspice_error")
    fails_without_cache_entry(monkeypatch, tmp_path, "ngspice reported an error", deck=deck)


def test_garbled_value_line_fails(tmp_path, monkeypatch):
    deck = faulty_deck(tmp_path, "garbled_value")
    fails_without_cache_entry(monkeypatch, tmp_path, "garbled value line", deck=deck)


def test_missing_size_fails(tmp_path, monkeypatch):
    deck = faulty_deck(tmp_path, "missing_size")
    fails_without_cache_entry(monkeypatch, tmp_path, "no units of 8 x 8 um", deck=deck)


def test_unknown_kit_fails(tmp_path, monkeypatch):
    fails_without_cache_entry(monkeypatch, tmp_path, "unknown kit 'nokit'", kit="nokit")
