"""DAC switch sizing tests"""

import json
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from jelsa import dacswitch, lookup

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "adc_core.limits.toml"
UNITS = [1, 2, 4, 8, 16, 32] * 2
FIXED_WIDTHS = {"vrefp": 1.4, "vrefn": 1.1, "vcm": 1.7}


def built_tables():
    try:
        return dacswitch.open_tables("sky130A")
    except lookup.TableError as error:
        pytest.fail(f"{error} (make builds the tables before the tests)")


@pytest.fixture(scope="module")
def tables():
    return built_tables()


@pytest.fixture(scope="module")
def points():
    return dacswitch.read_corners(LIMITS)


@pytest.fixture(scope="module")
def inputs():
    return dict(units=UNITS, unit_ff=dacswitch.mim_unit_ff("sky130A", 2.0, 2.0))


@pytest.fixture(scope="module")
def sizing(tables, points, inputs):
    start = time.monotonic()
    result = dacswitch.size_switches(inputs, *tables, points)
    print(f"sized at {len(points)} points in {time.monotonic() - start:.1f} s")
    return result


def point_named(points, label):
    found = [point for point in points if point.label == label]
    assert len(found) == 1, label
    return found[0]


# Sizing with the built tables

def test_sizing_meets_its_limits(sizing):
    print("the sizing meets 12 ns, the shifter's 3 ns and its current ratio at every point, on the layout grid")
    print(f"  unit widths {sizing.unit_widths_um}, LSB {sizing.lsb_mv:.3f} mV, shifter {sizing.shifter}")
    for prediction in sizing.predictions:
        if prediction.corner in ("tt", "ss_hot", "ff_cold"):
            print(f"  {prediction.label}: shifter {prediction.shifter_ns:.3f} ns, driver {prediction.driver_ns:.3f} "
                  f"ns, tau {prediction.tau_ns:.4f} ns, DAC {prediction.dac_ns:.3f} ns, settle "
                  f"{prediction.settle_ns:.3f} ns ({prediction.step})")
    assert len(sizing.predictions) == 18
    assert sizing.worst.settle_ns <= 12.0
    assert max(prediction.shifter_ns for prediction in sizing.predictions) <= 3.0
    assert min(prediction.shifter_ratio for prediction in sizing.predictions) >= 2.0
    for kind, switches in sizing.switches.items():
        assert [switch["nf"] for switch in switches] == UNITS, kind
        for switch in switches:
            assert switch["w"] * 100 == pytest.approx(round(switch["w"] * 100), abs=1e-6)
            assert switch["w"] == pytest.approx(switch["nf"] * sizing.unit_widths_um[kind], abs=1e-9)
    for device in (*(driver[side] for drivers in sizing.drivers.values() for driver in drivers for side in "np"),
                   sizing.shifter["pull_down"], sizing.shifter["cascode"], sizing.shifter["pull_up"]):
        assert isinstance(device["nf"], int) and device["nf"] >= 1
        assert device["w"] == pytest.approx(2.0 * device["nf"], abs=1e-9)


def test_shifter_ratio_is_least_at_fs_at_the_top_supply(sizing):
    print("the shifter's pull-down over pull-up current is least at fs with VDDA 3.6 V and VDDL 1.62 V")
    least = min(sizing.predictions, key=lambda prediction: prediction.shifter_ratio)
    for prediction in sizing.predictions:
        if prediction.process == "fs" and prediction.vdda == 3.6:
            print(f"  {prediction.label}: ratio {prediction.shifter_ratio:.3f}, delay {prediction.shifter_ns:.3f} ns")
    assert (least.process, least.vdda, least.vddl) == ("fs", 3.6, 1.62)
    assert sizing.shifter["ratio"] == least.shifter_ratio


# Hand calculation of the MSB step

def test_msb_settling_against_a_hand_calculation(tables):
    print("MSB step at tt 3.0 V with fixed unit widths: tau from R_on and C by hand, t = tau ln(step / 0.5 LSB)")
    high, low = tables
    point = dacswitch.Point("tt", "tt", 27.0, 3.0, 1.8)
    sizing = dacswitch.predict(dict(units=UNITS), high, low, [point], FIXED_WIDTHS)
    found = sizing.predictions[0].steps["bit 11"]["dac_ns"]

    # Read each switch at its on bias and off, with its source at its reference
    vdda = 3.0
    bias = {"vrefp": ("pfet_g5v0d10v5", 2.5, vdda - 2.5), "vrefn": ("nfet_g5v0d10v5", vdda, 0.0),
            "vcm": ("nfet_g5v0d10v5", vdda - 1.25, 1.25)}
    ohm_um, on_ff_um, off_ff_um = {}, {}, {}
    for kind, (device, vgs, vsb) in bias.items():
        where = dict(l=0.5, vsb=vsb, corner="tt", temp=27)
        ohm_um[kind] = 2.0 / high.look(device, "gds", vds=0.0, vgs=vgs, **where)
        on_ff_um[kind] = high.look(device, "cdd", vds=0.0, vgs=vgs, **where) * 1e15 / 2.0
        off_ff_um[kind] = high.look(device, "cdd", vds=1.25, vgs=0.0, **where) * 1e15 / 2.0

    def series(a, b):
        return a * b / (a + b)

    def hand(r_scale, c_scale):
        unit = 9.2 * c_scale
        top, sub, bridge = 90 * c_scale, 10 * c_scale, 2.1 * unit
        wiring = (1.502 + 3 * 3.801) * c_scale
        sub_ground = (63 + 1 + 64) * unit + sub
        free = top + series(bridge, sub_ground)
        msb, rest = 32 * unit, 31 * unit
        held_bottom = 31 * sum(FIXED_WIDTHS[kind] * (on_ff_um if kind == "vcm" else off_ff_um)[kind] * c_scale
                               for kind in bias) + 5 * wiring
        held_ohm = ohm_um["vcm"] * r_scale / (31 * FIXED_WIDTHS["vcm"])
        taus = []
        for moving in ("vrefp", "vrefn"):
            bottom = 32 * sum(FIXED_WIDTHS[kind] * (on_ff_um if kind == moving else off_ff_um)[kind] * c_scale
                              for kind in bias) + wiring
            ohm = ohm_um[moving] * r_scale / (32 * FIXED_WIDTHS[moving])
            taus.append(ohm * (bottom + series(msb, free + series(rest, held_bottom)))
                        + held_ohm * (held_bottom + series(rest, free + series(msb, bottom))))

        # The MSB step is 1024 LSB, so it ends at 1/2048 of itself
        return max(taus) * 1e-6 * math.log(2048)

    expected = hand(1, 1)
    print("  R_on: " + ", ".join(f"{kind} {value:.0f} ohm um" for kind, value in ohm_um.items()))
    print(f"  hand {expected:.4f} ns, module {found:.4f} ns; with R_on doubled {hand(2, 1):.4f} ns, "
          f"with C doubled {hand(1, 2):.4f} ns")
    assert abs(found - expected) <= 0.005
    assert abs(found - hand(2, 1)) > 0.005
    assert abs(found - hand(1, 2)) > 0.005
    assert sizing.lsb_mv == pytest.approx(1.05, abs=0.02)


def test_settle_time_of_a_single_pole():
    print("0.3 ns with a 1 V step and a 1 mV LSB settles in 0.3 ln(2000) ns; a step under half an LSB takes none")
    assert abs(dacswitch.settle_ns(0.3, 1.0, 1e-3) - 0.3 * math.log(2000)) < 1e-9
    assert dacswitch.settle_ns(0.3, 0.4e-3, 1e-3) == 0.0


# On-resistance against ngspice

def operating_point(folder, kind, corner, temperature, vdda, width, fingers):
    """gds of one switch at VDS = 0 with its source at its reference, from its own ngspice deck."""
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    device = dacswitch.SWITCH_DEVICES[kind]
    source = dacswitch.REFERENCES[kind]
    gate, body = (0.0, vdda) if kind == "vrefp" else (vdda, 0.0)
    total = round(width * fingers, 2)
    lines = ["* one switch at its on bias",
             ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             *(f".include {models}/{name}.spice" for name in (f"parameters_fet_{corner}", "parameters_res_nom",
                                                            "parameters_cap_nom", "models_global", "models_fet")),
             f".temp {temperature}", f"Vg g 0 {gate}", f"Vs s 0 {source}", f"Vd d 0 {source}", f"Vb b 0 {body}",
             f"X1 d g s b sky130_fd_pr__{device} L=0.5 W={total} nf={fingers} ad={total * 0.29:.4f} "
             f"as={total * 0.29:.4f}",
             ".control", "op", f"print @m.x1.msky130_fd_pr__{device}[gds]", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "switch.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "switch.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    found = re.search(r"\[gds\]\s*=\s*(\S+)", done.stdout)
    assert done.returncode == 0 and found, done.stdout[-1500:]
    return float(found[1])


# Each kind at its highest on-resistance in the table over the signoff points
WORST_SWITCHES = [("vcm", "fs", 125, 3.0), ("vrefn", "ss", 125, 3.0), ("vrefp", "ss", 125, 3.6)]


@pytest.mark.parametrize("kind, corner, temperature, vdda", WORST_SWITCHES,
                         ids=["-".join(str(value) for value in switch) for switch in WORST_SWITCHES])
def test_on_resistance_matches_one_operating_point(tmp_path, tables, sizing, kind, corner, temperature, vdda):
    print(f"{kind} switch of the MSB as sized, at {corner} {temperature} degC and VDDA {vdda} V: "
          "R_on from the table against one ngspice op")
    width = sizing.unit_widths_um[kind]
    fingers = UNITS[-1]
    table = dacswitch.on_resistance(tables[0], kind, corner=corner, temp=temperature, vdda=vdda) / (width * fingers)
    spice = 1.0 / operating_point(tmp_path, kind, corner, temperature, vdda, width, fingers)
    print(f"  {fingers} fingers of {width:.2f} um: table {table:.2f} ohm, ngspice {spice:.2f} ohm")
    assert abs(table - spice) <= 0.03 * spice


def shifter_transient(folder, sizing, point, load_ff):
    """Time from the VDDL input edge until both shifter nodes have crossed VDDA/2, from one ngspice transient."""
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    thin, cascode, pull_up = (sizing.shifter[name] for name in ("pull_down", "cascode", "pull_up"))
    half, edge = point.vdda / 2, point.vddl
    devices = []
    for side, node, gate in (("a", "x", "in"), ("b", "y", "inb")):
        devices += [f"X1{side} m{side} {gate} 0 0 sky130_fd_pr__{thin['device']} L={thin['l']} W={thin['w']} "
                    f"nf={thin['nf']}",
                    f"X2{side} {node} vddl m{side} 0 sky130_fd_pr__{cascode['device']} L={cascode['l']} "
                    f"W={cascode['w']} nf={cascode['nf']}",
                    f"X3{side} {node} {'y' if node == 'x' else 'x'} vdd vdd sky130_fd_pr__{pull_up['device']} "
                    f"L={pull_up['l']} W={pull_up['w']} nf={pull_up['nf']}",
                    f"C{node} {node} 0 {load_ff:.4f}f"]
    lines = ["* level shifter flip",
             ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             *(f".include {models}/{name}.spice" for name in (f"parameters_fet_{point.process}", "parameters_res_nom",
                                                            "parameters_cap_nom", "models_global", "models_fet")),
             f".temp {point.temp:g}", f"Vdd vdd 0 {point.vdda}", f"Vl vddl 0 {point.vddl}",
             f"Vin in 0 pulse(0 {edge} 1n 20p 20p 20n 40n)", f"Vinb inb 0 pulse({edge} 0 1n 20p 20p 20n 40n)",
             *devices,
             ".control", "tran 2p 8n", f"meas tran edge when v(in)={edge / 2} rise=1",
             f"meas tran fall when v(x)={half} fall=1", f"meas tran rise when v(y)={half} rise=1", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "shifter.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "shifter.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    found = dict(re.findall(r"^(edge|fall|rise)\s*=\s*(\S+)", done.stdout, re.M))
    assert done.returncode == 0 and len(found) == 3, done.stdout[-1500:]
    return (max(float(found["fall"]), float(found["rise"])) - float(found["edge"])) * 1e9


@pytest.mark.parametrize("label", ["ss_hot 3 V", "fs_cold 3.6 V"])
def test_shifter_delay_matches_one_transient(tmp_path, sizing, points, label):
    print(f"the sized level shifter at {label}, loaded by its predicted node load: "
          "predicted delay against one ngspice transient")
    point = point_named(points, label)
    prediction = [found for found in sizing.predictions if found.label == label][0]
    spice = shifter_transient(tmp_path, sizing, point, prediction.shifter_load_ff)
    print(f"  load {prediction.shifter_load_ff:.1f} fF: predicted {prediction.shifter_ns:.3f} ns, "
          f"ngspice {spice:.3f} ns")
    assert abs(prediction.shifter_ns - spice) <= 0.1 * spice


# Worst point

def prediction(corner, settle):
    return dacswitch.Prediction(corner=corner, process=corner, temp=27.0, vdda=3.0, vddl=1.8, shifter_ns=1.0,
                                driver_ns=0.1, tau_ns=0.2, dac_ns=settle - 1.1, settle_ns=settle, step="bit 11",
                                shifter_ratio=3.0)


def test_worst_is_the_longest_in_either_order():
    print("of two predictions, 5.0 and 5.5 ns, the worst is the 5.5 ns one in either order")
    first, second = prediction("a", 5.0), prediction("b", 5.5)
    assert dacswitch.worst_of([first, second]) is second
    assert dacswitch.worst_of([second, first]) is second


def test_worst_point_does_not_follow_the_corner_order(tables, points, inputs, sizing):
    print("sizing over the points in reverse order finds the same sizes and worst point")
    reverse = dacswitch.size_switches(inputs, *tables, list(reversed(points)))
    print(f"  forward {sizing.worst.label} {sizing.worst.settle_ns:.4f} ns, "
          f"reverse {reverse.worst.label} {reverse.worst.settle_ns:.4f} ns")
    assert reverse.worst.label == sizing.worst.label
    assert reverse.worst.settle_ns == sizing.worst.settle_ns
    assert reverse.unit_widths_um == sizing.unit_widths_um and reverse.shifter == sizing.shifter
    assert sizing.worst.settle_ns == max(prediction.settle_ns for prediction in sizing.predictions)


# Limit edges

def test_settle_limit_edges(tables, points):
    print("with the unit width held at 1 um, a unit capacitance just past 12 ns fails and one just inside passes")
    bounds = dict(units=UNITS, unit_widths_um=[1.0, 1.0])
    widths = {kind: 1.0 for kind in dacswitch.KINDS}

    def worst(unit):
        return dacswitch.predict(dict(bounds, unit_ff=unit), *tables, points, widths).worst.settle_ns

    # Bisect the unit capacitance at which the worst point reaches 12 ns
    low, high = 9.2, 200.0
    assert worst(low) < 12.0 < worst(high)
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if worst(middle) < 12.0 else (low, middle)
    past, inside = high * 1.001, low * 0.999
    print(f"  12 ns at C_u {low:.4f} fF: {worst(past):.4f} ns at {past:.4f} fF, "
          f"{worst(inside):.4f} ns at {inside:.4f} fF")
    assert 12.0 < worst(past) < 12.05
    with pytest.raises(dacswitch.DacSwitchError, match="settles within 12 ns") as failed:
        dacswitch.size_switches(dict(bounds, unit_ff=past), *tables, points)
    assert "\n" not in str(failed.value)
    print(f"  {failed.value}")
    passed = dacswitch.size_switches(dict(bounds, unit_ff=inside), *tables, points)
    assert 11.95 < passed.worst.settle_ns <= 12.0


def test_switches_grow_until_they_settle_in_time(tables, points):
    print("with C_u at 150 fF the smallest switches miss 12 ns, so the sizing grows them until they meet it")
    inputs = dict(units=UNITS, unit_ff=150.0)
    smallest = dacswitch.predict(inputs, *tables, points, {kind: 1.0 for kind in dacswitch.KINDS})
    grown = dacswitch.size_switches(inputs, *tables, points)
    print(f"  1 um units: {smallest.worst.settle_ns:.3f} ns; grown to {grown.unit_widths_um}: "
          f"{grown.worst.settle_ns:.3f} ns at {grown.worst.label}")
    assert smallest.worst.settle_ns > 12.0
    assert grown.worst.settle_ns <= 12.0
    assert max(grown.unit_widths_um.values()) > 1.0


def test_shifter_that_cannot_meet_its_ratio_fails(tables, points):
    print("a current ratio of 100 is out of reach of every candidate shifter")
    with pytest.raises(dacswitch.DacSwitchError, match="no level shifter"):
        dacswitch.size_switches(dict(units=UNITS, shifter_ratio=100.0), *tables, points)


# Missing and garbled inputs

def test_missing_table_fails(tmp_path, monkeypatch):
    print("with an empty cache the tables can't be opened")
    monkeypatch.setenv("JELSA_CACHE", str(tmp_path))
    with pytest.raises(lookup.TableError, match="run jelsa tables"):
        dacswitch.open_tables("sky130A")


def test_table_without_its_arrays_fails(tmp_path, tables, points):
    print("a 01v8 table whose arrays are gone stops the sizing with TableError")
    broken = tmp_path / "table"
    broken.mkdir()
    shutil.copy(tables[1].folder / "meta.json", broken / "meta.json")
    with pytest.raises(lookup.TableError):
        dacswitch.size_switches(dict(units=UNITS), tables[0], lookup.Table(broken), points)


GARBLED = {
    "no units": dict(unit_ff=9.2),
    "a unit count that is text": dict(units=[1, 2, "4", 8, 16, 32] * 2),
    "a negative unit capacitance": dict(units=UNITS, unit_ff=-9.2),
    "references out of order": dict(units=UNITS, references={"vrefp": 0.0, "vrefn": 2.5, "vcm": 1.25}),
    "an unknown field": dict(units=UNITS, unit_fF=9.2),
    "a unit width outside the table's bin": dict(units=UNITS, unit_widths_um=[0.42, 2.0]),
    "a capacitance corner missing": dict(units=UNITS, unit_ff={"nom": 9.2, "low": 7.5}),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_inputs_fail(tables, points, case):
    print(f"sizing inputs with {case} must fail")
    with pytest.raises(dacswitch.DacSwitchError) as failed:
        dacswitch.size_switches(GARBLED[case], *tables, points)
    print(f"  {failed.value}")
    assert "\n" not in str(failed.value)


@pytest.mark.parametrize("case", ["not TOML", "no settling row", "a corner without VDDL"])
def test_garbled_limits_file_fails(tmp_path, case):
    print(f"a limits file with {case} must fail")
    text = LIMITS.read_text()
    if case == "not TOML":
        text = text.replace("[[corner]]", "[[corner]", 1)
    elif case == "no settling row":
        text = text.replace('name = "settling"', 'name = "settled"')
    else:
        text = text.replace("params = {vddl = 1.8, vref = 2.5}", "params = {vref = 2.5}", 1)
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(dacswitch.DacSwitchError, match=str(path)):
        dacswitch.read_corners(path)


def test_point_outside_the_table_fails(tables):
    print("a point at 150 degC lies outside the tables")
    with pytest.raises(dacswitch.DacSwitchError, match="outside the table"):
        dacswitch.size_switches(dict(units=UNITS), *tables, [dacswitch.Point("hot", "tt", 150.0, 3.3, 1.8)])


def test_corners_of_the_limits_file(points):
    print("the limits file gives nine corners at VDDA 3.0 and 3.6 V, with VDDL by corner")
    assert len(points) == 18 and {point.vdda for point in points} == {3.0, 3.6}
    assert {point.vddl for point in points if point.process == "fs"} == {1.62}
    assert point_named(points, "ss_hot 3.6 V").cap == "high"
    assert point_named(points, "tt 3 V").vddl == 1.8


# The DAC sizing's own layout

def test_inputs_from_a_dac_sizing():
    print("the first-cut sizing reads as units, plates in units of C_u, summed parasitics and the kit's C_u by corner")
    sizing = json.loads((ROOT / "tests" / "cases" / "dac_sizing.json").read_text())
    inputs = dacswitch.inputs_from_sizing(sizing)
    print(f"  bridge {inputs['bridge_units']:.4f} units, C_S {inputs['fixed_units']:.4f} units, "
          f"C_u {inputs['unit_ff']}")
    assert inputs["units"] == UNITS and inputs["parasitics_ff"] == {"top": 90, "sub": 10}
    assert abs(inputs["bridge_units"] - (2.97 + 0.15) ** 2 / (2 + 0.15) ** 2) < 1e-9
    assert abs(inputs["fixed_units"] - 64.0) < 1e-9
    assert abs(inputs["unit_ff"]["nom"] - 2.0 * 2.15 ** 2) < 1e-9
    sizing["mim"]["bridge"] = {"parallel": 2, "series": 4}
    assert dacswitch.inputs_from_sizing(sizing)["bridge_units"] == 2.25
    del sizing["mim"]["unit"]
    with pytest.raises(dacswitch.DacSwitchError, match="can't be read"):
        dacswitch.read_inputs(sizing)


def test_corner_dicts_and_reports(tables, points, inputs, sizing):
    print("corners given as dicts size as the same Points do, and the reports hold the bench's slowest step")
    corners = [dict(name=point.corner, process=point.process, temp=point.temp, vdda=point.vdda, vddl=point.vddl,
                    cap=point.cap) for point in points]
    from_dicts = dacswitch.size_switches(inputs, *tables, corners)
    assert [found.settle_ns for found in from_dicts.predictions] == [found.settle_ns for found in sizing.predictions]

    reported = dacswitch.predictions(sizing, ("tt", "ss_hot", "ff_cold"))
    for corner, entries in reported.items():
        for entry in entries:
            found = [item for item in sizing.predictions if item.corner == corner and item.vdda == entry["vdda"]][0]
            bench = max(found.steps[step]["settle_ns"] for step in ("bit 11", "bit 10", "reset"))
            print(f"  {corner} {entry['vdda']:g} V: settle {entry['settle_ns']:.3f} ns ({entry['step']}), "
                  f"bench steps {entry['bench_settle_ns']:.3f} ns ({entry['bench_step']})")
            assert abs(entry["bench_settle_ns"] - bench) < 1e-3
    assert len(json.dumps(dacswitch.as_json(sizing))) > 0
    with pytest.raises(dacswitch.DacSwitchError, match="no prediction at nowhere"):
        dacswitch.predictions(sizing, ("tt", "nowhere"))
    with pytest.raises(dacswitch.DacSwitchError, match="can't be read"):
        dacswitch.size_switches(inputs, *tables, [dict(name="tt", process="tt", temp=27.0, vdda="3.3", vddl=1.8)])
