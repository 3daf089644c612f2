"""gm/ID table tests"""

import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jelsa import lookup, rawfile, tables, tabletiming

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23

SMALL = dataclasses.replace(
    tables.FAMILIES["g5v0d10v5"],
    name="small",
    lengths=(0.5, 2.0),
    vgs=(0.0, 3.6, 0.05),
    vds=(0.0, 3.6, 0.3),
    vsb=(0.0, 0.5, 0.5),
    noise_vgs=(0.6, 1.2, 2.0),
    noise_vds=1.5,
)


def run_jelsa(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "jelsa", *arguments], capture_output=True, text=True,
                          env=env, cwd=ROOT, stdin=subprocess.DEVNULL)


def environment(cache, **changes):
    env = dict(os.environ, JELSA_CACHE=str(cache), PYTHONPATH=str(ROOT / "src"))
    for name, value in changes.items():
        if value is None:
            env.pop(name, None)
        else:
            env[name] = value
    return env


def fake_ngspice(folder, body):
    """An ngspice on PATH that answers -v as the real one does and runs body otherwise."""
    real = shutil.which("ngspice")
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f'#!/bin/sh\nif [ "$1" = "-v" ]; then exec {real} -v; fi\n{body}\n')
    script.chmod(0o755)
    return f"{folder}:{os.environ['PATH']}"


def left_in(cache):
    return sorted(str(path.relative_to(cache)) for path in cache.rglob("*")) if cache.exists() else []


# Raw files

def write_raw(path, names, rows, flags="real", points=None, marker="Binary:"):
    rows = np.asarray(rows, dtype="<f8")
    header = ["Title: test", "Date: none", "Plotname: DC transfer characteristic", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(rows)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + f"\n{marker}\n").encode() + rows.tobytes())


def test_raw_file_round_trip(tmp_path):
    print("a two-vector raw file reads back as written")
    write_raw(tmp_path / "a.raw", ["v(a)", "v(b)"], [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]])
    vectors = rawfile.read_one(tmp_path / "a.raw")
    assert vectors["v(a)"].tolist() == [1.0, 3.0, 5.0]
    assert vectors["v(b)"].tolist() == [2.0, 4.0, 6.0]


def test_raw_file_complex(tmp_path):
    print("a complex plot pairs its real and imaginary parts")
    write_raw(tmp_path / "c.raw", ["frequency", "v(o)"], [[1.0, 0.0, 2.0, -1.0]], flags="complex")
    vectors = rawfile.read_one(tmp_path / "c.raw")
    assert vectors["v(o)"][0] == complex(2.0, -1.0)


@pytest.mark.parametrize("case", ["missing", "empty", "cut short", "ascii", "garbled header", "two plots"])
def test_raw_file_faults_fail(tmp_path, case):
    print(f"a raw file that is {case} must fail")
    path = tmp_path / "bad.raw"
    if case == "empty":
        path.write_bytes(b"")
    elif case == "cut short":
        write_raw(path, ["v(a)"], [[1.0], [2.0]], points=3)
    elif case == "ascii":
        write_raw(path, ["v(a)"], [[1.0]], marker="Values:")
    elif case == "garbled header":
        write_raw(path, ["v(a)"], [[1.0]])
        path.write_bytes(path.read_bytes().replace(b"No. Points: 1", b"No. Points: x"))
    elif case == "two plots":
        write_raw(path, ["v(a)"], [[1.0]])
        path.write_bytes(path.read_bytes() * 2)
    with pytest.raises(rawfile.RawError):
        rawfile.read_one(path)


# Sweep and noise files

TINY = tables.Family(name="tiny", devices=("nfet_g5v0d10v5",), finger=2.0, lengths=(1.0,), vgs=(0.0, 0.05, 0.025),
                     vds=(0.0, 0.1, 0.1), vsb=(0.0, 0.0, 0.5), noise_vgs=(1.0,), noise_vds=0.1)


def write_sweep(path, change=None):
    vgs, vds = TINY.axis("vgs"), TINY.axis("vds")
    names = ["v(v-sweep)", "v(d)"]
    columns = [np.tile(vgs, len(vds)), np.repeat(vds, len(vgs))]
    for parameter in tables.RAW_PARAMETERS:
        name = f"@m.x0_0_0.msky130_fd_pr__nfet_g5v0d10v5[{parameter}]"
        names.append({"id": f"i({name})", "vth": f"v({name})"}.get(parameter, name))
        columns.append(np.full(len(vgs) * len(vds), 1e-6))
    if change:
        change(names, columns)
    write_raw(path, names, np.array(columns).T)


def test_sweep_file_reads(tmp_path):
    print("a sweep file on the grid reads into the table's quantities, with the overlaps added")
    write_sweep(tmp_path / "dc.raw")
    table = tables.read_sweep(tmp_path / "dc.raw", TINY)
    assert table.shape == (len(tables.QUANTITIES), 1, 1, 1, 2, 3)
    assert table[tables.QUANTITIES.index("cgg")].flat[0] == pytest.approx(3e-6)
    assert table[tables.QUANTITIES.index("cdd")].flat[0] == pytest.approx(3e-6)


# The raw figures that one ngspice op printed for nfet_g5v0d10v5 at tt, 27 degC, L 1 um, W 2 um, VGS 1.2 V and
# VDS 1.5 V, and the capacitances that an AC run of the same point measured at its terminals, in fF
RAW_OP = {"cgg": 3.943429e-15, "cgs": -3.18154e-15, "cgd": -8.20919e-19, "cdd": 1.143449e-18,
          "cgso": 6.406828e-16, "cgdo": 6.066518e-16, "capbd": 3.848057e-16}
AC_FF = {"cgg": 5.18177, "cgs": 3.809886, "cgd": 0.6075639, "cdd": 0.992740}


def test_capacitances_combine_as_an_ac_run_measures_them(tmp_path):
    print("the raw figures of one op combine into the capacitances that an AC run of the same point measures")

    def set_raw(names, columns):
        for parameter, value in RAW_OP.items():
            columns[names.index(f"@m.x0_0_0.msky130_fd_pr__nfet_g5v0d10v5[{parameter}]")] = np.full(
                len(columns[0]), value)

    write_sweep(tmp_path / "dc.raw", set_raw)
    table = tables.read_sweep(tmp_path / "dc.raw", TINY)
    for name, expected in AC_FF.items():
        found = float(table[tables.QUANTITIES.index(name)].flat[0]) * 1e15
        print(f"  {name}: combined {found:.4f} fF, ac {expected:.4f} fF")
        assert found == pytest.approx(expected, rel=0.01), name


def shift_drain(names, columns):
    columns[1] = columns[1] + 0.05


def drop_gm(names, columns):
    index = names.index("@m.x0_0_0.msky130_fd_pr__nfet_g5v0d10v5[gm]")
    del names[index], columns[index]


def nan_gds(names, columns):
    columns[names.index("@m.x0_0_0.msky130_fd_pr__nfet_g5v0d10v5[gds]")][2] = math.nan


def drop_point(names, columns):
    for index in range(len(columns)):
        columns[index] = columns[index][:-1]


@pytest.mark.parametrize("change, message", [
    (shift_drain, "not the grid's"), (drop_gm, "is missing"), (nan_gds, "not finite"), (drop_point, "does not cover"),
])
def test_sweep_file_faults_fail(tmp_path, change, message):
    print(f"a sweep file changed by {change.__name__} must fail")
    write_sweep(tmp_path / "dc.raw", change)
    with pytest.raises(tables.TablesError, match=message):
        tables.read_sweep(tmp_path / "dc.raw", TINY)


@pytest.mark.parametrize("case", ["good", "short band", "no flicker vector"])
def test_noise_file(tmp_path, case):
    print(f"a noise file that is {case}")
    frequency = np.logspace(0, 9, tables.NOISE_POINTS if case != "short band" else 40)
    base = "onoise.m.x0_0_0.msky130_fd_pr__nfet_g5v0d10v5"
    names, columns = ["frequency", base], [frequency, np.full(frequency.size, 2e-12)]
    if case != "no flicker vector":
        names.append(f"{base}.1overf")
        columns.append(1e-12 / np.sqrt(frequency))
    write_raw(tmp_path / "noise.raw", names, np.array(columns).T)
    if case == "good":
        noise = tables.read_noise(tmp_path / "noise.raw", TINY)
        assert noise[0].flat[0] * 1e24 == pytest.approx(4.0)
        assert noise[1].flat[0] * 1e24 == pytest.approx(1.0)
    else:
        with pytest.raises(tables.TablesError):
            tables.read_noise(tmp_path / "noise.raw", TINY)


# Run logs

GOOD_LOG = """
Note: Compatibility modes selected: hs a

Circuit: * jelsa tables g5v0d10v5 at tt

option SCALE: Scale is set to 1e-06 for instance and model parameters
jelsa: start
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00\r Reference value :  2.35000e+00
No. of Data Rows : 5365
binary raw file "dc_0.raw"
jelsa: temperature 27 done
jelsa: end
Note: Simulation executed from .control section
"""


def test_good_log_passes():
    print("the lines of a good run pass the log check")
    tables.check_log(GOOD_LOG, (27.0,))


@pytest.mark.parametrize("line", ["Warning: Pd = 0 is less than W.", "Error on line 12", "Undefined parameter [vdd]"])
def test_unparsed_log_line_fails(line):
    print(f"a log with '{line}' must fail")
    with pytest.raises(tables.TablesError, match="unparsed line"):
        tables.check_log(GOOD_LOG + line + "\n", (27.0,))


def test_log_that_ends_early_fails():
    print("a run that stops before its last temperature must fail, also where a longer marker holds the name")
    with pytest.raises(tables.TablesError, match="temperature 125 done"):
        tables.check_log(GOOD_LOG, (27.0, 125.0))
    with pytest.raises(tables.TablesError, match="temperature 2 done"):
        tables.check_log(GOOD_LOG, (2.0, 27.0))


# Synthetic tables for the lookup

SYNTHETIC = tables.Family(
    name="synthetic", devices=("nfet_a", "pfet_b"), finger=2.0, lengths=(0.5, 1.0), vgs=(0.0, 1.8, 0.025),
    vds=(0.0, 1.8, 0.1), vsb=(0.0, 0.5, 0.5), noise_vgs=(0.5, 0.7, 0.9, 1.2, 1.5), noise_vds=0.9)
GAMMA, FLICKER = 0.8, 2e-10
CORNERS = ("tt", "ss")
TEMPERATURES = (27.0, 125.0)


def model(vgs, vds, vsb, length, device, temperature, corner):
    """An EKV-like device whose gm/ID is known in closed form."""
    thermal = 0.02585 * (temperature + 273.15) / 300.15
    slope = 1.3 + 0.1 * device
    threshold = 0.6 + 0.1 * vsb + 0.05 * CORNERS.index(corner) + 0.1 * device
    beta = 200e-6 * 2.0 / length
    x = (vgs - threshold) / (2 * slope * thermal)
    soft = np.logaddexp(0, x)
    sigma = 1 / (1 + np.exp(-x))
    drain = (1 + 0.05 * vds) * (1 - np.exp(-vds / thermal))
    current = 2 * slope * beta * thermal ** 2 * soft ** 2 * drain
    gm = 2 * beta * thermal * soft * sigma * drain
    return {"id": current, "gm": gm, "gds": current * 0.05 / (1 + 0.05 * vds) + 1e-15, "gmb": 0.3 * gm,
            "cgg": 2e-15 * (1 + sigma), "cgs": 1.5e-15 * sigma + 1e-16, "cgd": 2e-16 + 0 * vgs,
            "cdd": 5e-16 + 0 * vgs, "vth": threshold + 0 * vgs, "vdsat": 2 * slope * thermal * soft + 4 * thermal}


def make_table(folder, family=SYNTHETIC, corners=CORNERS, temperatures=TEMPERATURES):
    folder.mkdir(parents=True)
    vgs, vds, vsb = family.axis("vgs"), family.axis("vds"), family.axis("vsb")
    grid_vds, grid_vgs = np.meshgrid(vds, vgs, indexing="ij")
    frequency = np.logspace(0, 9, tables.NOISE_POINTS)
    files = {}
    for corner in corners:
        table = np.empty((len(tables.QUANTITIES), len(temperatures), len(family.devices), len(family.lengths),
                          len(vsb), len(vds), len(vgs)))
        noise = np.empty((2, len(temperatures), len(family.devices), len(family.lengths), len(vsb),
                          len(family.noise_vgs), tables.NOISE_POINTS))
        for t, temperature in enumerate(temperatures):
            for d in range(len(family.devices)):
                for l, length in enumerate(family.lengths):
                    for b, body in enumerate(vsb):
                        values = model(grid_vgs, grid_vds, body, length, d, temperature, corner)
                        table[:, t, d, l, b] = [values[name] for name in tables.QUANTITIES]
                        for p, gate in enumerate(family.noise_vgs):
                            gm = model(gate, family.noise_vds, body, length, d, temperature, corner)["gm"]
                            flicker = FLICKER * gm ** 2 / frequency
                            white = 4 * BOLTZMANN * (temperature + 273.15) * GAMMA * gm
                            noise[:, t, d, l, b, p] = [white + flicker, flicker]
        np.save(folder / f"{corner}.npy", table.astype(np.float32))
        np.save(folder / f"{corner}-noise.npy", noise)
        for name in (f"{corner}.npy", f"{corner}-noise.npy"):
            files[name] = {"bytes": (folder / name).stat().st_size, "crc32": tables.checksum(folder / name)}
    meta = {"family": dataclasses.asdict(family), "corners": list(corners), "temperatures": list(temperatures),
            "files": files}
    (folder / "meta.json").write_text(json.dumps(meta))
    return lookup.Table(folder, verify=True)


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    return make_table(tmp_path_factory.mktemp("synthetic") / "table")


def test_grid_point_returns_the_stored_value(synthetic):
    print("a lookup on a grid point returns the stored value")
    expected = model(0.9, 0.9, 0.0, 0.5, 0, 27.0, "tt")
    for name in ("id", "gm", "cgg", "vdsat"):
        value = synthetic.look("nfet_a", name, l=0.5, vds=0.9, vgs=0.9)
        assert value == pytest.approx(expected[name], rel=1e-6, abs=0)


def test_weak_inversion_between_grid_points(synthetic):
    print("ID between grid points in weak inversion, where it is exponential in VGS")
    for vgs in (0.3125, 0.4437):
        value = synthetic.look("nfet_a", "id", l=1.0, vds=1.2, vgs=vgs)
        assert value == pytest.approx(model(vgs, 1.2, 0.0, 1.0, 0, 27.0, "tt")["id"], rel=1e-3, abs=0)


@pytest.mark.parametrize("device", ["nfet_a", "pfet_b"])
@pytest.mark.parametrize("target", [4.0, 12.0, 20.0])
def test_gm_id_lookup_solves_the_bias(synthetic, device, target):
    print(f"gm/ID {target} S/A of {device} gives a VGS where the closed form has that gm/ID")
    vgs = synthetic.look(device, "vgs", l=0.5, vds=1.5, vsb=0.5, corner="ss", temp=125, gm_id=target)
    values = model(vgs, 1.5, 0.5, 0.5, synthetic.devices.index(device), 125.0, "ss")
    assert values["gm"] / values["id"] == pytest.approx(target, rel=2e-3)
    assert synthetic.look(device, "gm/id", l=0.5, vds=1.5, vsb=0.5, corner="ss", temp=125,
                          gm_id=target) == pytest.approx(target, rel=1e-6)


def test_gm_id_range_edges(synthetic):
    print("gm/ID just inside the range of the sweep passes, and just past either end fails")
    current = synthetic._corner("tt")[0][:, 0, 0, 0, 0, 9, :]
    ratio = current[1] / current[0]
    peak, lowest = float(ratio.max()), float(ratio[-1])
    synthetic.look("nfet_a", "vgs", l=0.5, vds=0.9, gm_id=peak * 0.999)
    synthetic.look("nfet_a", "vgs", l=0.5, vds=0.9, gm_id=lowest * 1.001)
    for target in (peak * 1.001, lowest * 0.999):
        with pytest.raises(lookup.OutsideTable, match="gm/ID"):
            synthetic.look("nfet_a", "vgs", l=0.5, vds=0.9, gm_id=target)


def test_gm_id_ignores_leakage_below_the_floor(tmp_path):
    print("a spike of gm/ID at a leakage-level current at the bottom of the sweep does not set the peak")
    table = make_table(tmp_path / "t")
    data = np.load(tmp_path / "t" / "tt.npy", mmap_mode="r")
    curves = np.array(data[:, 0, 0, 0, 0, 9, :], dtype=float)
    point = lookup._Curve(table.vgs, curves, None, 15.0, "test")
    spiked = curves.copy()
    spiked[0, 1] = curves[0].max() * 0.9e-12
    spiked[1, 1] = spiked[0, 1] * 100
    assert lookup._Curve(table.vgs, spiked, None, 15.0, "test").vgs == pytest.approx(point.vgs, abs=1e-9)

    # Just above the floor the spike is a real peak, and the search starts there
    spiked[0, 1] = curves[0].max() * 1.1e-12
    spiked[1, 1] = spiked[0, 1] * 100
    with pytest.raises(lookup.OutsideTable):
        lookup._Curve(table.vgs, spiked, None, 200.0, "test")
    assert lookup._Curve(table.vgs, spiked, None, 99.0, "test").vgs < point.vgs


def test_gm_id_takes_the_crossing_at_the_highest_vgs(synthetic):
    print("gm/ID falling to 21.7 at 0.6 V, rising to 22.9 at 0.8 V and falling again: 22.5 S/A is found above 0.8 V")
    axis = synthetic.vgs
    profile = np.interp(axis, [0.0, 0.45, 0.6, 0.8, 1.8], [36.0, 23.1, 21.7, 22.9, 2.0])
    current = 1e-9 * np.exp(4 * axis)
    curves = np.zeros((len(tables.QUANTITIES), len(axis)))
    curves[0], curves[1] = current, current * profile
    vgs = lookup._Curve(axis, curves, None, 22.5, "test").vgs
    assert vgs == pytest.approx(0.8 + 0.4 / 20.9, abs=2e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_gm_id_search_starts_at_the_greatest_value(synthetic, rising):
    print(f"gm/ID {'rising to a peak at 0.5 V and then falling' if rising else 'falling from 0 V'}: "
          "the bias is found on the falling side of the greatest value")
    axis = synthetic.vgs
    if rising:
        profile = np.where(axis <= 0.5, 5 + 50 * axis, 30 - 28 * (axis - 0.5) / 1.3)
    else:
        profile = 30 - 28 * axis / 1.8
    current = 1e-6 * np.exp(axis)
    curves = np.zeros((len(tables.QUANTITIES), len(axis)))
    curves[0], curves[1] = current, current * profile
    vgs = lookup._Curve(axis, curves, None, 10.0, "test").vgs
    expected = 0.5 + 1.3 * 20 / 28 if rising else 1.8 * 20 / 28
    assert vgs == pytest.approx(expected, abs=2e-3)


def test_length_and_temperature_blend_linearly(synthetic):
    print("midway in L and in temperature, a VGS lookup is the mean of the two neighbours")
    ends = [synthetic.look("nfet_a", "gm", l=length, vds=0.9, vgs=1.0) for length in (0.5, 1.0)]
    assert synthetic.look("nfet_a", "gm", l=0.75, vds=0.9, vgs=1.0) == pytest.approx(sum(ends) / 2, rel=1e-9, abs=0)
    ends = [synthetic.look("nfet_a", "id", l=0.5, vds=0.9, vgs=1.0, temp=value) for value in (27, 125)]
    assert synthetic.look("nfet_a", "id", l=0.5, vds=0.9, vgs=1.0, temp=76) == pytest.approx(
        sum(ends) / 2, rel=1e-9, abs=0)


@pytest.mark.parametrize("arguments, message", [
    (dict(l=1.01, vds=0.9, vgs=1.0), "length 1.01"),
    (dict(l=0.49, vds=0.9, vgs=1.0), "length 0.49"),
    (dict(l=0.5, vds=-0.01, vgs=1.0), "VDS -0.01"),
    (dict(l=0.5, vds=1.81, vgs=1.0), "VDS 1.81"),
    (dict(l=0.5, vds=0.9, vsb=0.51, vgs=1.0), "VSB 0.51"),
    (dict(l=0.5, vds=0.9, vgs=1.81), "VGS 1.81"),
    (dict(l=0.5, vds=0.9, vgs=1.0, temp=125.1), "temperature 125.1"),
    (dict(l=0.5, vds=0.9, vgs=1.0, temp=26.9), "temperature 26.9"),
    (dict(l=0.5, vds=0.9, vgs=1.0, corner="nocorner"), "corner 'nocorner'"),
    (dict(l=0.5, vds=0.9, vgs=1.0, temp=math.nan), "temperature nan"),
])
def test_outside_the_grid_fails(synthetic, arguments, message):
    print(f"a lookup with {arguments} is outside the table")
    with pytest.raises(lookup.OutsideTable, match=re.escape(message)):
        synthetic.look("nfet_a", "gm", **arguments)


def test_grid_edges_pass(synthetic):
    print("the last grid values on each axis are inside the table")
    top = synthetic.look("nfet_a", "gm", l=1.0, vds=1.8, vsb=0.5, vgs=1.8, temp=125, corner="ss")
    assert top == pytest.approx(model(1.8, 1.8, 0.5, 1.0, 0, 125.0, "ss")["gm"], rel=1e-6, abs=0)
    assert synthetic.look("nfet_a", "vth", l=0.5, vds=0.0, vsb=0.0, vgs=0.0, temp=27) == pytest.approx(0.6)


@pytest.mark.parametrize("quantity, arguments", [
    ("gm/id/gds", dict(vgs=1.0)), ("beta", dict(vgs=1.0)), ("gm", dict()), ("gm", dict(vgs=1.0, gm_id=10)),
])
def test_bad_lookup_arguments_fail(synthetic, quantity, arguments):
    print(f"{quantity} with {arguments} is refused")
    with pytest.raises(ValueError):
        synthetic.look("nfet_a", quantity, l=0.5, vds=0.9, **arguments)


def test_unknown_device_fails(synthetic):
    with pytest.raises(lookup.OutsideTable, match="nfet_c"):
        synthetic.look("nfet_c", "gm", l=0.5, vds=0.9, vgs=1.0)


def test_ratios_and_derived_figures(synthetic):
    print("a ratio and fT follow from the stored quantities")
    values = model(1.1, 0.9, 0.0, 0.5, 0, 27.0, "tt")
    assert synthetic.look("nfet_a", "gm/gds", l=0.5, vds=0.9, vgs=1.1) == pytest.approx(
        values["gm"] / values["gds"], rel=1e-5)
    assert synthetic.look("nfet_a", "ft", l=0.5, vds=0.9, vgs=1.1) == pytest.approx(
        values["gm"] / (2 * math.pi * values["cgg"]), rel=1e-5)
    assert synthetic.look("nfet_a", "id/w", l=0.5, vds=0.9, vgs=1.1) == pytest.approx(
        values["id"] / 2.0, rel=1e-5, abs=0)


@pytest.mark.parametrize("target", [8.0, 13.0])
def test_noise_lookup(synthetic, target):
    print(f"at gm/ID {target} the stored gamma and gate-referred flicker come back, scaled by gm")
    arguments = dict(l=1.0, vsb=0.5, corner="ss", temp=125, gm_id=target)
    assert synthetic.look("nfet_a", "gamma", **arguments) == pytest.approx(GAMMA, rel=1e-6)
    assert synthetic.look("nfet_a", "svg_flicker", **arguments) == pytest.approx(FLICKER, rel=1e-6)
    gm = synthetic.look("nfet_a", "gm", vds=0.9, **arguments)
    assert synthetic.look("nfet_a", "sid_thermal", **arguments) == pytest.approx(
        4 * BOLTZMANN * 398.15 * GAMMA * gm, rel=1e-6, abs=0)
    assert synthetic.look("nfet_a", "sid_flicker", **arguments) == pytest.approx(FLICKER * gm ** 2, rel=1e-6, abs=0)


def test_noise_takes_no_vds(synthetic):
    with pytest.raises(lookup.OutsideTable, match="noise is tabulated at VDS = 0.9 V"):
        synthetic.look("nfet_a", "sid_thermal", l=1.0, vds=1.2, gm_id=10)


def test_noise_outside_its_points_fails(synthetic):
    print("a bias just below the lowest noise VGS, or just above the highest, fails rather than extrapolating")
    low, high = synthetic.noise_vgs[0], synthetic.noise_vgs[-1]
    for gate in (low + 0.001, high - 0.001):
        synthetic.look("nfet_a", "gamma", l=1.0, vgs=gate)
    for gate in (low - 0.001, high + 0.001):
        with pytest.raises(lookup.OutsideTable, match="noise points"):
            synthetic.look("nfet_a", "gamma", l=1.0, vgs=gate)
    top = synthetic.look("nfet_a", "gm/id", l=1.0, vds=0.9, vgs=low)
    with pytest.raises(lookup.OutsideTable, match="noise points"):
        synthetic.look("nfet_a", "gamma", l=1.0, gm_id=top * 1.001)


def test_noise_reads_between_points_along_vgs(tmp_path):
    print("gamma that rises from 0.6 to 1.2 across the noise points reads back linearly in VGS")
    table = make_table(tmp_path / "t")
    noise = np.load(tmp_path / "t" / "tt-noise.npy")
    data = np.load(tmp_path / "t" / "tt.npy")
    gates = table.noise_vgs
    wanted = np.interp(gates, [gates[0], gates[-1]], [0.6, 1.2])
    for point, gate in enumerate(gates):
        gm = float(data[tables.QUANTITIES.index("gm"), 0, 0, 0, 0, 9, int(np.argmin(np.abs(table.vgs - gate)))])
        noise[0, 0, 0, 0, 0, point] = noise[1, 0, 0, 0, 0, point] + 4 * BOLTZMANN * 300.15 * wanted[point] * gm
    np.save(tmp_path / "t" / "tt-noise.npy", noise)
    meta = json.loads((tmp_path / "t" / "meta.json").read_text())
    meta["files"]["tt-noise.npy"] = {"bytes": (tmp_path / "t" / "tt-noise.npy").stat().st_size,
                                     "crc32": tables.checksum(tmp_path / "t" / "tt-noise.npy")}
    (tmp_path / "t" / "meta.json").write_text(json.dumps(meta))
    table = lookup.Table(tmp_path / "t")
    gate = 0.5 * (gates[1] + gates[2])
    expected = 0.6 + 0.6 * (gate - gates[0]) / (gates[-1] - gates[0])
    assert table.look("nfet_a", "gamma", l=0.5, vgs=gate) == pytest.approx(expected, rel=1e-6)


# Cache files

@pytest.mark.parametrize("case", ["flipped byte", "cut short", "missing file", "garbled meta", "wrong shape"])
def test_corrupt_cache_fails(tmp_path, case):
    print(f"a cached table with a {case} must fail")
    folder = tmp_path / "table"
    make_table(folder)
    data = folder / "ss.npy"
    if case == "flipped byte":
        raw = bytearray(data.read_bytes())
        raw[len(raw) // 2] ^= 0x40
        data.write_bytes(bytes(raw))
    elif case == "cut short":
        data.write_bytes(data.read_bytes()[:-8])
    elif case == "missing file":
        data.unlink()
    elif case == "garbled meta":
        (folder / "meta.json").write_text("{ not json")
    elif case == "wrong shape":
        meta = json.loads((folder / "meta.json").read_text())
        meta["family"]["lengths"] = [0.5, 1.0, 2.0]
        (folder / "meta.json").write_text(json.dumps(meta))
    with pytest.raises(lookup.TableError, match="corrupt table"):
        table = lookup.Table(folder)
        table.look("nfet_a", "gm", l=0.5, vds=0.9, vgs=1.0, corner="ss")


def fake_kit(root):
    """A PDK_ROOT holding copies of the model files that the tables read."""
    folder = tables.model_folder("sky130A")
    target = root / "sky130A" / "libs.tech" / "combined" / "continuous"
    target.mkdir(parents=True)
    for corner in tables.CORNERS:
        for path in tables.model_paths("sky130A", corner):
            shutil.copy(folder / path.name, target / path.name)
    return target


def test_cache_key_follows_the_model_files_and_the_settings(tmp_path, monkeypatch):
    print("the key changes with a model file's content and with the sweep settings, and with nothing else")
    target = fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    family = tables.FAMILIES["g5v0d10v5"]
    first = tables.key_of(tables.settings_of("sky130A", family))
    assert tables.key_of(tables.settings_of("sky130A", family)) == first
    os.utime(target / "models_fet.spice", (0, 0))
    assert tables.key_of(tables.settings_of("sky130A", family)) == first
    with open(target / "parameters_fet_ss.spice", "a") as stream:
        stream.write("* changed\n")
    assert tables.key_of(tables.settings_of("sky130A", family)) != first
    changed = dataclasses.replace(family, noise_vds=1.6)
    assert tables.key_of(tables.settings_of("sky130A", changed)) != tables.key_of(tables.settings_of("sky130A", family))


SWEEP_CHANGES = {
    "a sign in combine": ('-raw["cgd"] + raw["cgdo"]', '-raw["cgd"] - raw["cgdo"]'),
    "a saved parameter": ('"cgdo", "capbd")', '"cgdo", "capbs")'),
    "the grid of Family.axis": ("return np.round(start + step * np.arange(count), 9)",
                                "return np.round(start + step * np.arange(count), 6)"),
    "a line of the deck": ('"Rin in 0 1 noisy=0"', '"Rin in 0 10 noisy=0"'),
    "the noise parser": ("vectors[base].real ** 2", "vectors[base].real"),
}
OTHER_CHANGES = {
    "a comment": ("# Read the sweeps and noise points", "# Read every sweep and noise point"),
    "a docstring": ('"""Run one corner in its own folder', '"""Run a corner in its own folder'),
    "the layout": ("    return np.stack([\n        np.abs(raw[\"id\"]),", "    return np.stack([np.abs(raw[\"id\"]),"),
    "the help of the command": ('help="PDK variant (default sky130A)"', 'help="PDK variant"'),
}


def test_sweep_code_follows_the_code_that_computes_a_table():
    print("the code hash of tables.py changes with the sweep's code and with nothing else")
    text = Path(tables.__file__).read_text()
    first = tables.sweep_code(text)
    assert tables.sweep_code(text) == first == tables.own_code()
    for what, (old, new) in {**SWEEP_CHANGES, **OTHER_CHANGES}.items():
        assert text.count(old) == 1, f"{what}: '{old}' is not in tables.py once"
        changed = tables.sweep_code(text.replace(old, new))
        print(f"  {what}: {'same hash' if changed == first else 'new hash'}")
        assert (changed != first) == (what in SWEEP_CHANGES), what


def test_cache_key_follows_the_sweep_code(tmp_path, monkeypatch):
    print("the key holds the code hash, so a change of the sweep's code gives a new key and a new folder")
    family = tables.FAMILIES["01v8"]
    monkeypatch.setenv("JELSA_CACHE", str(tmp_path / "cache"))
    settings = tables.settings_of("sky130A", family)
    assert settings["code"] == tables.own_code()
    key = tables.key_of(settings)
    assert tables.key_of(tables.settings_of("sky130A", family)) == key
    old, new = SWEEP_CHANGES["a sign in combine"]
    changed = tables.sweep_code(Path(tables.__file__).read_text().replace(old, new))
    monkeypatch.setattr(tables, "own_code", lambda: changed)
    other = tables.settings_of("sky130A", family)
    assert tables.key_of(other) != key
    assert tables.table_folder(other, tables.key_of(other)).parent == tables.table_folder(settings, key).parent


def test_old_cache_entry_is_not_served_after_a_code_change(tmp_path, monkeypatch):
    print("a copy of the package loads the table cached under its key, and sweeps again once its combine changes")
    cache = tmp_path / "cache"
    monkeypatch.setenv("JELSA_CACHE", str(cache))
    settings = tables.settings_of("sky130A", tables.FAMILIES["01v8"])
    make_table(tables.table_folder(settings, tables.key_of(settings)))
    cached = left_in(cache)

    # Run a copy of the package, with an ngspice that fails on any sweep
    copied = tmp_path / "src"
    shutil.copytree(ROOT / "src" / "jelsa", copied / "jelsa", ignore=shutil.ignore_patterns("__pycache__"))
    env = environment(cache, PYTHONPATH=str(copied),
                      PATH=fake_ngspice(tmp_path / "bin", 'echo "Error: a sweep was started"\nexit 1'))
    result = run_jelsa("tables", "--devices", "01v8", "--jobs", "1", env=env)
    print(" ", result.stdout.strip().split("\n")[0])
    assert result.returncode == 0 and "cached in" in result.stdout, result.stdout + result.stderr

    # Change the sign of Cgd in the copy
    source = copied / "jelsa" / "tables.py"
    old, new = SWEEP_CHANGES["a sign in combine"]
    source.write_text(source.read_text().replace(old, new))
    result = run_jelsa("tables", "--devices", "01v8", "--jobs", "1", env=env)
    print(" ", result.stdout.strip().split("\n")[0])
    assert result.returncode == 2, result.stdout + result.stderr
    assert "sweeping" in result.stdout and "a sweep was started" in result.stderr
    assert left_in(cache) == cached


# Command line

def test_unknown_kit_fails_and_writes_nothing(tmp_path):
    print("the made-up kit nokit gives one line and exit 2")
    result = run_jelsa("tables", "--kit", "nokit", "--devices", "g5v0d10v5", env=environment(tmp_path / "cache"))
    assert result.returncode == 2
    assert result.stderr.strip() == "jelsa tables: unknown kit 'nokit' (known: sky130A)"
    assert left_in(tmp_path / "cache") == []


def test_unknown_family_fails(tmp_path):
    result = run_jelsa("tables", "--devices", "02v0", env=environment(tmp_path / "cache"))
    assert result.returncode == 2
    assert "unknown device family '02v0'" in result.stderr
    assert left_in(tmp_path / "cache") == []


@pytest.mark.parametrize("case", ["empty PDK_ROOT", "unset PDK_ROOT", "one file missing"])
def test_pdk_root_without_models_fails(tmp_path, case):
    print(f"{case} gives a clear message")
    if case == "empty PDK_ROOT":
        changes = {"PDK_ROOT": str(tmp_path / "pdk")}
        (tmp_path / "pdk").mkdir()
    elif case == "unset PDK_ROOT":
        changes = {"PDK_ROOT": None}
    else:
        target = fake_kit(tmp_path / "pdk")
        (target / "parameters_fet_fs.spice").unlink()
        changes = {"PDK_ROOT": str(tmp_path / "pdk")}
    result = run_jelsa("tables", env=environment(tmp_path / "cache", **changes))
    assert result.returncode == 2
    assert re.search(r"PDK_ROOT is not set|has no sky130A models", result.stderr), result.stderr
    assert left_in(tmp_path / "cache") == []


def test_garbled_jobs_fails(tmp_path):
    result = run_jelsa("tables", "--jobs", "many", env=environment(tmp_path / "cache"))
    assert result.returncode == 2
    assert "invalid int value" in result.stderr


def test_failing_ngspice_fails_and_writes_no_table(tmp_path):
    print("an ngspice run that exits 1 stops the sweep, and no table or staging folder is left")
    path = fake_ngspice(tmp_path / "bin", 'echo "Error: simulated failure"\nexit 1')
    result = run_jelsa("tables", "--jobs", "2", env=environment(tmp_path / "cache", PATH=path))
    assert result.returncode == 2
    assert "ngspice failed at" in result.stderr and "simulated failure" in result.stderr
    assert left_in(tmp_path / "cache") == []


def test_unparsed_ngspice_line_fails_and_writes_no_table(tmp_path):
    print("an ngspice run that exits 0 but prints a line the check does not know fails")
    path = fake_ngspice(tmp_path / "bin", 'echo "jelsa: start"\necho "Warning: a line nobody expected"\nexit 0')
    result = run_jelsa("tables", "--devices", "01v8", "--jobs", "1", env=environment(tmp_path / "cache", PATH=path))
    assert result.returncode == 2
    assert "unparsed line: 'Warning: a line nobody expected'" in result.stderr
    assert left_in(tmp_path / "cache") == []


def test_corrupt_cache_fails_on_the_command_line(tmp_path, monkeypatch):
    print("a cached table whose index is garbled gives a clear message and exit 2, and is left as it was")
    env = environment(tmp_path / "cache")
    monkeypatch.setenv("JELSA_CACHE", str(tmp_path / "cache"))
    settings = tables.settings_of("sky130A", tables.FAMILIES["01v8"])
    folder = tables.table_folder(settings, tables.key_of(settings))
    folder.mkdir(parents=True)
    (folder / "meta.json").write_text("garbage")
    result = run_jelsa("tables", "--devices", "01v8", env=env)
    assert result.returncode == 2
    assert "corrupt table" in result.stderr and "--rebuild" in result.stderr
    assert left_in(tmp_path / "cache") == sorted(str(path.relative_to(tmp_path / "cache"))
                                                 for path in [folder.parent, folder, folder / "meta.json"])


# Real sweeps on a small grid

def test_small_sweep_builds_a_table(tmp_path, monkeypatch):
    print("a small sweep at tt and 27 degC goes through ngspice, the parser and the cache")
    monkeypatch.setenv("JELSA_CACHE", str(tmp_path / "cache"))
    messages = []
    folder = tables.build("sky130A", SMALL, corners=("tt",), temperatures=(27.0,), jobs=1, report=messages.append)
    assert messages and "tt done" in messages[0]
    assert sorted(path.name for path in (tmp_path / "cache" / "tables").iterdir()) == [folder.name]
    table = lookup.Table(folder, verify=True)
    value = table.look("nfet_g5v0d10v5", "gm/id", l=0.5, vds=1.5, corner="tt", temp=27, vgs=1.0)
    assert 3 < value < 20
    assert (folder / "runs" / "tt" / "sweep.log").is_file()
    assert not list(folder.rglob("*.raw"))


def test_bypass_error(tmp_path):
    print("device bypass moves the table by far less than the 1 % it is held to")
    arrays = {}
    for name, options in (("bypass", tables.OPTIONS), ("plain", "")):
        tables.run_corner("sky130A", SMALL, "tt", (27.0,), tmp_path / name, options=options)
        arrays[name] = np.load(tmp_path / name / "tt.npy").astype(float)
    bypass, plain = arrays["bypass"], arrays["plain"]
    conducting = plain[0] > 1e-8
    worst = {}
    for name, (top, bottom) in {"gm/id": (1, 0), "gm/gds": (1, 2), "cgg": (4, None)}.items():
        with np.errstate(divide="ignore", invalid="ignore"):
            made = bypass[top] / (bypass[bottom] if bottom is not None else 1)
            reference = plain[top] / (plain[bottom] if bottom is not None else 1)
        worst[name] = float(np.max(np.abs(made - reference)[conducting] / np.abs(reference)[conducting]))
    print("largest relative change with bypass:", {name: f"{value:.2e}" for name, value in worst.items()})
    assert max(worst.values()) < 0.005


# The built tables against single operating points

def built_table(family):
    try:
        return lookup.open_table("sky130A", family)
    except lookup.TableError as error:
        pytest.fail(f"{error} (make builds the tables before the tests)")


def operating_point(tmp_path, device, corner, temperature, vgs, vds, vsb, length):
    """One device at one bias through its own deck, with the models loaded here and not by the table code.

    Besides the device's own figures, this returns the capacitances that an AC run measures at each
    terminal (in F) and the drain noise at 1 GHz of a .noise run (in A^2/Hz).
    """
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    sign = -1 if device.startswith("pfet") else 1
    name = f"@m.x1.msky130_fd_pr__{device}"
    noise = f"onoise.m.x1.msky130_fd_pr__{device}"
    parameters = ("id", "gm", "gds", "cgg", "cgso", "cgdo")
    lines = ["* single operating point",
             ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             f".include {folder}/parameters_fet_{corner}.spice", f".include {folder}/parameters_res_nom.spice",
             f".include {folder}/parameters_cap_nom.spice", f".include {folder}/models_global.spice",
             f".include {folder}/models_fet.spice", f".temp {temperature}",
             f"Vg g 0 {sign * vgs:.9f}", f"Vd d 0 {sign * vds}", "Vs s 0 0", f"Vb b 0 {-sign * vsb}",
             "Va d a 0", "H1 o 0 Va 1", "Vin in 0 dc 0 ac 1", "Rin in 0 1 noisy=0",
             f"X1 a g s b sky130_fd_pr__{device} L={length} W=2 nf=1 ad=0.58 as=0.58",
             ".control", "op", *(f"print {name}[{parameter}]" for parameter in parameters),
             "noise v(o) Vin dec 1 1e9 1e9 1", "setplot noise1", f"print {noise} {noise}.1overf"]

    # Drive one terminal at a time with 1 V at 1 MHz and print the reactive currents
    for terminal, currents in (("g", "g"), ("d", "gd"), ("s", "g")):
        lines += [f"alter v{terminal} ac=1", "ac lin 1 1e6 1e6",
                  *(f"let {current}_from_{terminal} = imag(i(v{current}))" for current in currents),
                  "print " + " ".join(f"{current}_from_{terminal}" for current in currents),
                  f"alter v{terminal} ac=0"]
    lines += [".endc", ".end"]

    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / "op.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout[-2000:]

    def printed(vector):
        found = re.search(rf"^{re.escape(vector)}\s*=\s*(\S+)", done.stdout, re.M)
        assert found, f"{vector} is not printed: {done.stdout[-1500:]}"
        return float(found[1])

    values = {}
    for parameter in parameters:
        value = printed(f"{name}[{parameter}]")
        values[parameter] = abs(value) if parameter in ("id", "gm", "gds") else value

    # Capacitances from the reactive currents, which ngspice counts positive into a source's + node
    omega = 2 * math.pi * 1e6
    values["ac_cgg"] = -printed("g_from_g") / omega
    values["ac_cgs"] = printed("g_from_s") / omega
    values["ac_cgd"] = printed("g_from_d") / omega
    values["ac_cdd"] = -printed("d_from_d") / omega
    values["sid_thermal"] = printed(noise) ** 2 - printed(f"{noise}.1overf") ** 2
    return values


POINTS = [
    ("g5v0d10v5", "nfet_g5v0d10v5", "tt", 27, 0.5, 1.2, 0.0, 10.0),
    ("g5v0d10v5", "pfet_g5v0d10v5", "ss", 125, 1.0, 1.5, 0.5, 12.0),
    ("g5v0d10v5", "nfet_g5v0d10v5", "ff", -40, 2.0, 0.8, 1.0, 6.0),
    ("01v8", "nfet_01v8", "tt", 27, 0.15, 0.6, 0.0, 14.0),
]


@pytest.mark.parametrize("family, device, corner, temperature, length, vds, vsb, target", POINTS,
                         ids=[f"{point[1]}-{point[2]}-{point[3]}" for point in POINTS])
def test_table_matches_single_operating_points(tmp_path, family, device, corner, temperature, length, vds, vsb,
                                               target):
    print(f"{device} at {corner} {temperature} degC, L {length} um, gm/ID {target}: table against one ngspice op")
    table = built_table(family)
    where = dict(l=length, vds=vds, vsb=vsb, corner=corner, temp=temperature, gm_id=target)
    vgs = table.look(device, "vgs", **where)
    values = operating_point(tmp_path, device, corner, temperature, vgs, vds, vsb, length)
    found = {"gm/id": values["gm"] / values["id"], "gm/gds": values["gm"] / values["gds"],
             "ft": values["gm"] / (2 * math.pi * (values["cgg"] + values["cgso"] + values["cgdo"]))}
    for name, value in found.items():
        expected = table.look(device, name, **where)
        print(f"  {name}: table {expected:.5g}, op {value:.5g}")
        assert value == pytest.approx(expected, rel=0.01), name


def bias_id(bias):
    return "-".join(f"{name}{value:g}" for name, value in bias.items())


CAPACITANCE_POINTS = [
    *((family, device, corner, temperature, length, vds, vsb, dict(gm_id=target))
      for family, device, corner, temperature, length, vds, vsb, target in POINTS),
    ("g5v0d10v5", "nfet_g5v0d10v5", "tt", 27, 1.0, 1.5, 0.0, dict(vgs=1.2)),
]


@pytest.mark.parametrize("family, device, corner, temperature, length, vds, vsb, bias", CAPACITANCE_POINTS,
                         ids=[f"{point[1]}-{point[2]}-{point[3]}-{bias_id(point[7])}" for point in CAPACITANCE_POINTS])
def test_capacitances_match_single_operating_points(tmp_path, family, device, corner, temperature, length, vds, vsb,
                                                    bias):
    print(f"{device} at {corner} {temperature} degC, L {length} um, VDS {vds} V, {bias}: "
          "table capacitances against an AC run of one ngspice op, in fF")
    table = built_table(family)
    where = dict(l=length, vds=vds, vsb=vsb, corner=corner, temp=temperature, **bias)
    vgs = table.look(device, "vgs", **where)
    values = operating_point(tmp_path, device, corner, temperature, vgs, vds, vsb, length)
    for name in ("cgg", "cgs", "cgd", "cdd"):
        expected = table.look(device, name, **where) * 1e15
        found = values[f"ac_{name}"] * 1e15
        print(f"  {name}: table {expected:.4f} fF, ac {found:.4f} fF")
        assert expected == pytest.approx(found, rel=0.02), name


NOISE_CHECKS = [
    ("g5v0d10v5", "nfet_g5v0d10v5", "tt", 27, 1.0, 0.0, dict(vgs=1.2)),
    ("g5v0d10v5", "pfet_g5v0d10v5", "ss", 125, 1.0, 0.5, dict(vgs=1.5)),
    ("01v8", "nfet_01v8", "ff", -40, 0.5, 0.0, dict(vgs=0.6)),
    # Listed miss: between noise points the lookup interpolates gamma linearly in VGS, which reads 3.0 % low here
    pytest.param("g5v0d10v5", "nfet_g5v0d10v5", "ff", -40, 0.5, 0.0, dict(gm_id=10.0),
                 marks=pytest.mark.xfail(strict=True, reason="listed miss: gamma interpolated linearly in VGS "
                                                             "between noise points reads 3.0 % low near threshold")),
    ("g5v0d10v5", "pfet_g5v0d10v5", "ss", 125, 2.0, 0.5, dict(gm_id=15.0)),
    ("g5v0d10v5", "pfet_g5v0d10v5", "tt", 27, 4.0, 0.0, dict(gm_id=5.0)),
    ("01v8", "nfet_01v8", "tt", 27, 0.15, 0.0, dict(gm_id=14.0)),
]


@pytest.mark.parametrize("family, device, corner, temperature, length, vsb, bias", NOISE_CHECKS,
                         ids=[f"{point[1]}-{point[2]}-{point[3]}-{bias_id(point[6])}"
                              for point in (getattr(entry, "values", entry) for entry in NOISE_CHECKS)])
def test_thermal_noise_matches_a_single_noise_run(tmp_path, family, device, corner, temperature, length, vsb, bias):
    print(f"{device} at {corner} {temperature} degC, L {length} um, VSB {vsb} V, {bias}: "
          "sid_thermal against the drain noise of one ngspice .noise run at 1 GHz")
    table = built_table(family)
    where = dict(l=length, vsb=vsb, corner=corner, temp=temperature, **bias)
    vds = table.family.noise_vds
    vgs = table.look(device, "vgs", vds=vds, **where)
    values = operating_point(tmp_path, device, corner, temperature, vgs, vds, vsb, length)
    expected = table.look(device, "sid_thermal", **where) * 1e24
    found = values["sid_thermal"] * 1e24
    print(f"  VGS {vgs:.4f} V: table {expected:.4f} pA^2/Hz ({math.sqrt(abs(expected)):.4f} pA/sqrt(Hz)), "
          f".noise {found:.4f} pA^2/Hz ({math.sqrt(found):.4f} pA/sqrt(Hz))")
    assert expected == pytest.approx(found, rel=0.03)


@pytest.mark.parametrize("device, target", [("nfet_g5v0d10v5", 5.0), ("pfet_g5v0d10v5", 5.0)])
def test_thermal_noise_against_the_model_formula(device, target):
    print(f"{device}: thermal drain noise at L 4 um and gm/ID {target} against the kit's holistic noise formula")
    table = built_table("g5v0d10v5")
    where = dict(l=4.0, corner="tt", temp=27, gm_id=target)
    gm, gmb, gds, current, vdsat = (table.look(device, name, vds=1.5, **where)
                                    for name in ("gm", "gmb", "gds", "id", "vdsat"))

    # Read the noise partition of the device from the model card; every bin must agree
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_fet.spice").read_text()
    model = "nhv_model" if device.startswith("nfet") else "phv_model"
    cards = re.findall(rf"\.model {model}\.\d+ .*?(?=\n\.model|\n\.ends)", text, re.S)
    beta = {float(value) for card in cards for value in re.findall(r"\brnoia\s*=\s*(\S+)", card)}
    theta = {float(value) for card in cards for value in re.findall(r"\brnoib\s*=\s*(\S+)", card)}
    assert len(beta) == 1 and len(theta) == 1, (beta, theta)
    beta, theta = beta.pop(), theta.pop()

    # BSIM4 tnoiMod 1 at a long channel, with VDSeff taken as VDSAT in saturation
    hand = 4 * BOLTZMANN * 300.15 * ((beta * (gm + gmb) + gds) ** 2 - (theta * (gm + gmb + gds)) ** 2) * vdsat / current
    found = table.look(device, "sid_thermal", **where)
    print(f"  table {found * 1e24:.4g} pA^2/Hz, hand {hand * 1e24:.4g} pA^2/Hz, "
          f"4kT(2/3)gm {4 * BOLTZMANN * 300.15 * 2 / 3 * gm * 1e24:.4g} pA^2/Hz")
    assert found * 1e24 == pytest.approx(hand * 1e24, rel=0.15)


@pytest.mark.parametrize("family", ["g5v0d10v5", "01v8"])
def test_noise_points_reach_weak_inversion(family):
    print(f"{family}: at every corner, temperature and device, at the shortest and longest length, the noise "
          "lookup covers gm/ID from 4 S/A to the weak inversion of 20 nA a finger")
    table = built_table(family)
    drain = int(np.argmin(np.abs(table.vds - table.family.noise_vds)))
    misses = []
    for corner in table.corners:
        data = table._corner(corner)[0]
        for temperature_index, temperature in enumerate(table.temperatures):
            for device_index, device in enumerate(table.devices):
                for length_index in (0, len(table.lengths) - 1):
                    current, gm = (np.array(data[tables.QUANTITIES.index(name), temperature_index, device_index,
                                                 length_index, 0, drain], dtype=float) for name in ("id", "gm"))
                    weak = int(np.argmax(current >= 20e-9))
                    for target in (4.0, 0.99 * gm[weak] / current[weak]):
                        try:
                            table.look(device, "gamma", l=table.lengths[length_index], corner=corner,
                                       temp=temperature, gm_id=target)
                        except lookup.OutsideTable:
                            misses.append(f"{device} {corner} {temperature:g} L {table.lengths[length_index]:g} "
                                          f"gm/ID {target:.3g}")
    assert misses == []


def test_second_call_loads_from_the_cache(tmp_path):
    print("with the table built, jelsa tables runs no ngspice sweep and reports the cached table")
    built_table("g5v0d10v5")
    path = fake_ngspice(tmp_path / "bin", 'echo "Error: the cached call must not sweep"\nexit 1')
    env = dict(os.environ, PATH=path, PYTHONPATH=str(ROOT / "src"))
    result = run_jelsa("tables", "--kit", "sky130A", "--devices", "g5v0d10v5", env=env)
    assert result.returncode == 0, result.stderr
    assert "cached in" in result.stdout


@pytest.mark.parametrize("vsb", [1.25, 1.9])
def test_vcm_switch_bias_is_inside_the_grid(vsb):
    print(f"the VCM switch at VSB {vsb} V with its gate at VDDA 3.0 V reads from the table at ss, 125 degC")
    table = built_table("g5v0d10v5")
    gds = table.look("nfet_g5v0d10v5", "gds", l=0.5, vds=0.1, vsb=vsb, corner="ss", temp=125, vgs=3.0 - vsb)
    print(f"  on-resistance of one 2 um finger: {1 / gds / 1e3:.1f} kOhm")
    assert gds > 0


# Naive sweep for timing

def test_naive_jobs_split_the_grid_by_length_corner_and_temperature(tmp_path):
    print("the naive way is one run per length, corner and temperature, each loading its own models")
    family = tables.FAMILIES["g5v0d10v5"]
    jobs = tabletiming.naive_jobs("sky130A", family, "lib", tmp_path)
    assert len(jobs) == len(family.lengths) * len(tables.CORNERS) * len(tables.TEMPERATURES)
    assert {(job[2], job[3], job[1].lengths) for job in jobs} == {
        (corner, (temperature,), (length,)) for corner in tables.CORNERS for temperature in tables.TEMPERATURES
        for length in family.lengths}
    assert len({job[4] for job in jobs}) == len(jobs)
    assert jobs[0][5] == [f".lib {tables.model_folder('sky130A').parent / 'sky130.lib.spice'} {jobs[0][2]}"]
    assert tabletiming.naive_jobs("sky130A", family, "include", tmp_path)[0][5] == tables.model_lines(
        "sky130A", jobs[0][2])


def test_naive_timing_fails_on_bad_input(tmp_path, capsys, monkeypatch):
    assert tabletiming.main(["--devices", "02v0"]) == 2
    assert "unknown device family" in capsys.readouterr().err
    fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert tabletiming.main(["--loader", "lib"]) == 2
    assert "sky130.lib.spice is missing" in capsys.readouterr().err


def test_fingers_scale_exactly(tmp_path):
    print("six 2 um fingers in one device draw six times the table's current, because the bin follows W/nf")
    table = built_table("g5v0d10v5")
    where = dict(l=0.5, vds=1.5, vsb=0.0, corner="tt", temp=27, vgs=1.2)
    expected = 6 * table.look("nfet_g5v0d10v5", "id", **where)
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    lines = ["* six fingers",
             ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             *(f".include {folder}/{name}.spice" for name in ("parameters_fet_tt", "parameters_res_nom",
                                                            "parameters_cap_nom", "models_global", "models_fet")),
             "Vg g 0 1.2", "Vd d 0 1.5",
             "X1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=12 nf=6 ad=1.74 as=2.32",
             ".control", "op", "print @m.x1.msky130_fd_pr__nfet_g5v0d10v5[id]", ".endc", ".end"]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / "fingers.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "fingers.sp"], cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    found = re.search(r"\[id\]\s*=\s*(\S+)", done.stdout)
    assert done.returncode == 0 and found, done.stdout[-1500:]
    print(f"  table x 6: {expected:.5g} A, six-finger device: {float(found[1]):.5g} A")
    assert float(found[1]) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("change, message", [
    (dict(noise_vgs=(1.0, 1.01)), "not on the"), (dict(noise_vds=1.55), "not on the"),
    (dict(noise_vgs=(1.0,)), "two or more"), (dict(noise_vgs=(1.5, 1.0)), "rising"), (dict(noise_vgs=()), "two or more"),
])
def test_bad_noise_points_fail(change, message):
    print(f"a family with {change} is refused before any run")
    with pytest.raises(tables.TablesError, match=message):
        dataclasses.replace(tables.FAMILIES["g5v0d10v5"], **change).check()
    tables.FAMILIES["g5v0d10v5"].check()
    tables.FAMILIES["01v8"].check()
