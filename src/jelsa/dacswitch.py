"""DAC switches, drivers and level shifters"""

import argparse
import dataclasses
import math
import os
import re
import sys
import time
import tomllib
import weakref
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from jelsa import lookup

NMOS, PMOS, THIN = "nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_01v8"
KINDS = ("vrefp", "vrefn", "vcm")
SWITCH_DEVICES = {"vrefp": PMOS, "vrefn": NMOS, "vcm": NMOS}
REFERENCES = {"vrefp": 2.5, "vrefn": 0.0, "vcm": 1.25}
SWITCH_LENGTH = 0.5
DRIVER_LENGTH = 0.5
CASCODE_LENGTH = 0.5
PULL_DOWN_LENGTH = 0.15
LAYOUT_GRID = 0.01
NOMINAL_SUPPLIES = (3.3, 1.8)

# A unit switch finger stays inside the model bin of the table's 2 um finger (W from 1 to 3 um), where
# the table scales per um. The kit's own minimum of 0.42 um lies in other bins that the table does not hold.
UNIT_WIDTH_BOUNDS = (1.0, 2.99)
WIDTH_STEP = 1.1
SHIFTER_FINGER_BOUND = 16
DRIVER_FANOUT = 4.0
GATE_SWING = 0.9

# Off switches see a bottom plate anywhere between the references, so their drain capacitance is read
# halfway, with VGS at 0 because the table holds no negative VGS
OFF_VDS = 1.25

DEFAULTS = {
    "sub_bits": 6,
    "termination_units": 1,
    "bridge_units": 2.1,
    "fixed_units": 64,
    "unit_ff": 9.2,
    "parasitics_ff": {"top": 90.0, "sub": 10.0},
    "references": REFERENCES,
    "wiring": {"base_ff": 1.502, "per_terminal_ff": 3.801},
    "limit_ns": 12.0,
    "shifter_limit_ns": 3.0,
    "shifter_ratio": 2.0,
    "unit_widths_um": list(UNIT_WIDTH_BOUNDS),
}


class DacSwitchError(Exception):
    """A sizing that can't be done or an input that can't be read."""


@dataclass(frozen=True)
class Point:
    """One corner at one supply end."""
    corner: str
    process: str
    temp: float
    vdda: float
    vddl: float
    cap: str = "nom"

    @property
    def label(self):
        return f"{self.corner} {self.vdda:g} V"


NOMINAL = Point("nominal", "tt", 27.0, *NOMINAL_SUPPLIES)


@dataclass
class Prediction:
    """The predicted timing of one point, in ns, with the shifter's current ratio and its node load in fF."""
    corner: str
    process: str
    temp: float
    vdda: float
    vddl: float
    shifter_ns: float
    driver_ns: float
    tau_ns: float
    dac_ns: float
    settle_ns: float
    step: str
    shifter_ratio: float
    shifter_load_ff: float = 0.0
    steps: dict = field(default_factory=dict)

    @property
    def label(self):
        return f"{self.corner} {self.vdda:g} V"


@dataclass
class SwitchSizing:
    """Sizes and predictions of the DAC switches, drivers and level shifter."""
    unit_widths_um: dict
    switches: dict
    drivers: dict
    shifter: dict
    lsb_mv: float
    limits: dict
    predictions: list
    worst: Prediction

    def as_dict(self):
        return dataclasses.asdict(self)


# Inputs

@dataclass(frozen=True)
class _Dac:
    units: tuple
    sub_bits: int
    termination: float
    bridge: float
    fixed: float
    unit_ff: dict
    top_ff: float
    sub_ff: float
    references: dict
    wire_base: float
    wire_terminal: float
    limit_ns: float
    shifter_limit_ns: float
    shifter_ratio: float
    width_bounds: tuple

    @property
    def bits(self):
        return len(self.units)

    def wire(self, terminals):
        return self.wire_base + self.wire_terminal * terminals


def _number(value, name, low=0.0, strict=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DacSwitchError(f"sizing input {name} must be a number, not {value!r}")
    if value < low or (strict and value == low):
        raise DacSwitchError(f"sizing input {name} must be {'above' if strict else 'at least'} {low:g}, not {value!r}")
    return float(value)


def inputs_from_sizing(sizing):
    """The sizing inputs that a DAC sizing in the layout of sizing/dac.json implies.

    The unit capacitance comes from the kit's MIM parameters at each capacitance corner. The bridge and C_S
    are given as plates (w, l) or as whole units (parallel, and a string of series units or 0).
    """
    try:
        mim, kit = sizing["mim"], sizing["kit"]
        unit = mim["unit"]
        unit_ff = mim_unit_ff(kit, unit["w"], unit["l"])

        def units_of(part):
            if "parallel" in part:
                return part["parallel"] + (1 / part["series"] if part["series"] else 0)
            return mim_unit_ff(kit, part["w"], part["l"])["nom"] / unit_ff["nom"]

        parasitics = sizing["parasitics_ff"]
        if "top" not in parasitics:
            parasitics = {node: sum(group[node] for group in parasitics.values()) for node in ("top", "sub")}
        return dict(units=sizing["units"], sub_bits=sizing["sub_bits"], termination_units=sizing["termination_units"],
                    bridge_units=units_of(mim["bridge"]), fixed_units=units_of(mim["fixed"]), unit_ff=unit_ff,
                    parasitics_ff=parasitics, references=sizing["references"])
    except (KeyError, TypeError, ZeroDivisionError, AttributeError) as error:
        raise DacSwitchError(f"the DAC sizing can't be read for the switches ({type(error).__name__}: {error})") \
            from None


def read_inputs(sizing_inputs):
    """Check the sizing inputs and fill in the defaults (see size_switches for the fields)."""
    if not isinstance(sizing_inputs, dict):
        raise DacSwitchError(f"sizing inputs must be a dict, not {type(sizing_inputs).__name__}")
    if "mim" in sizing_inputs:
        sizing_inputs = inputs_from_sizing(sizing_inputs)
    unknown = set(sizing_inputs) - set(DEFAULTS) - {"units"}
    if unknown:
        raise DacSwitchError(f"unknown sizing inputs: {', '.join(sorted(unknown))}")
    given = {**DEFAULTS, **sizing_inputs}

    units = given.get("units")
    if not isinstance(units, (list, tuple)) or len(units) < 2:
        raise DacSwitchError(f"sizing input units must list the unit count of every bit, bit 0 first, not {units!r}")
    for bit, count in enumerate(units):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise DacSwitchError(f"sizing input units[{bit}] must be a whole count of at least 1, not {count!r}")
    sub_bits = given["sub_bits"]
    if isinstance(sub_bits, bool) or not isinstance(sub_bits, int) or not 0 <= sub_bits < len(units) - 1:
        raise DacSwitchError(f"sizing input sub_bits must be a whole number below {len(units) - 1}, not {sub_bits!r}")

    unit_ff = given["unit_ff"]
    if isinstance(unit_ff, dict):
        if "nom" not in unit_ff:
            raise DacSwitchError("sizing input unit_ff must give 'nom' when it is given by capacitance corner")
        unit_ff = {cap: _number(value, f"unit_ff.{cap}", strict=True) for cap, value in unit_ff.items()}
    else:
        unit_ff = {"nom": _number(unit_ff, "unit_ff", strict=True)}

    parasitics, references, wiring = given["parasitics_ff"], given["references"], given["wiring"]
    for name, value, keys in (("parasitics_ff", parasitics, ("top", "sub")), ("references", references, tuple(KINDS)),
                              ("wiring", wiring, ("base_ff", "per_terminal_ff"))):
        if not isinstance(value, dict) or set(value) != set(keys):
            raise DacSwitchError(f"sizing input {name} must give exactly {', '.join(keys)}, not {value!r}")
    references = {kind: _number(references[kind], f"references.{kind}", low=-math.inf) for kind in KINDS}
    if not references["vrefn"] < references["vcm"] < references["vrefp"]:
        raise DacSwitchError(f"sizing input references must rise from vrefn through vcm to vrefp, not {references}")

    bounds = given["unit_widths_um"]
    if not isinstance(bounds, (list, tuple)) or len(bounds) != 2:
        raise DacSwitchError(f"sizing input unit_widths_um must be [smallest, largest], not {bounds!r}")
    low, high = (_number(value, "unit_widths_um", strict=True) for value in bounds)
    if not UNIT_WIDTH_BOUNDS[0] <= low <= high <= UNIT_WIDTH_BOUNDS[1]:
        raise DacSwitchError(f"sizing input unit_widths_um {bounds!r} must lie inside {UNIT_WIDTH_BOUNDS[0]:g} to "
                             f"{UNIT_WIDTH_BOUNDS[1]:g} um, the model bin of the table's finger")

    return _Dac(
        units=tuple(units), sub_bits=sub_bits,
        termination=_number(given["termination_units"], "termination_units"),
        bridge=_number(given["bridge_units"], "bridge_units", strict=True),
        fixed=_number(given["fixed_units"], "fixed_units"),
        unit_ff=unit_ff,
        top_ff=_number(parasitics["top"], "parasitics_ff.top"),
        sub_ff=_number(parasitics["sub"], "parasitics_ff.sub"),
        references=references,
        wire_base=_number(wiring["base_ff"], "wiring.base_ff"),
        wire_terminal=_number(wiring["per_terminal_ff"], "wiring.per_terminal_ff"),
        limit_ns=_number(given["limit_ns"], "limit_ns", strict=True),
        shifter_limit_ns=_number(given["shifter_limit_ns"], "shifter_limit_ns", strict=True),
        shifter_ratio=_number(given["shifter_ratio"], "shifter_ratio", low=1.0, strict=True),
        width_bounds=(_snap_up(low), _snap_down(high)),
    )


def read_corners(path, row="settling"):
    """The points of a limits file: every corner at each supply of the row's `at.vdd`, else at its own."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise DacSwitchError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise DacSwitchError(f"{path}: not TOML ({error})") from None

    rows = [spec for spec in data.get("spec", []) if isinstance(spec, dict) and spec.get("name") == row]
    if len(rows) != 1:
        raise DacSwitchError(f"{path}: expected one [[spec]] named {row}, found {len(rows)}")
    supplies = rows[0].get("at", {}).get("vdd")
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise DacSwitchError(f"{path}: no [[corner]] entries")

    points = []
    for corner in corners:
        try:
            name, process, temp, vdd = corner["name"], corner["process"], corner["temp"], corner["vdd"]
            vddl = corner["params"]["vddl"]
            for value in (temp, vdd, vddl):
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise TypeError(f"{value!r} is not a number")
            ends = supplies if supplies is not None else [vdd]
            for vdda in ends:
                if isinstance(vdda, bool) or not isinstance(vdda, (int, float)):
                    raise TypeError(f"supply {vdda!r} is not a number")
                points.append(Point(str(name), str(process), float(temp), float(vdda), float(vddl),
                                    str(corner.get("cap", "nom"))))
        except (KeyError, TypeError) as error:
            raise DacSwitchError(f"{path}: corner {corner.get('name', '?')} can't be read ({error})") from None
    return points


def mim_unit_ff(kit, w, l):
    """The capacitance of one cap_mim_m3_1 device at each capacitance corner of the kit, in fF."""
    folder = Path(os.environ.get("PDK_ROOT", "")) / kit / "libs.tech" / "combined" / "continuous"
    values = {}
    for cap in ("nom", "high", "low"):
        path = folder / f"parameters_cap_{cap}.spice"
        try:
            text = path.read_text()
        except OSError as error:
            raise DacSwitchError(f"{path}: {error.strerror}") from None
        figures = {}
        for name in ("ca", "dw"):
            found = re.search(rf"\.param\s+sw_cap_mim_{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*"
                              rf"([-+0-9.eE]+)\s*\}}", text)
            if not found:
                raise DacSwitchError(f"{path}: no sw_cap_mim_{name} in the form 'A+corner_factor*B'")
            figures[name] = float(found[1]) + float(found[2])
        grow = figures["dw"] * 1e6
        values[cap] = figures["ca"] * (w + grow) * (l + grow) * 1e15
    return values


def open_tables(kit="sky130A"):
    """The g5v0d10v5 and 01v8 tables from the cache, or TableError."""
    return lookup.open_table(kit, "g5v0d10v5"), lookup.open_table(kit, "01v8")


# Table access

_MEMO = weakref.WeakKeyDictionary()


def _look(table, device, quantity, point, **where):
    key = (device, quantity, point.process, point.temp,
           *((name, round(float(value), 9)) for name, value in sorted(where.items())))
    memo = _MEMO.setdefault(table, {})
    if key not in memo:
        try:
            memo[key] = table.look(device, quantity, corner=point.process, temp=point.temp, **where)
        except lookup.OutsideTable as error:
            raise DacSwitchError(f"{point.label}: {device} {quantity}: {error}") from None
    return memo[key]


def on_bias(kind, vdda, references=REFERENCES):
    """VGS and VSB magnitudes of a switch that is on, with its source at its reference."""
    if kind == "vrefp":
        return references["vrefp"], vdda - references["vrefp"]
    if kind == "vrefn":
        return vdda - references["vrefn"], references["vrefn"]
    if kind == "vcm":
        return vdda - references["vcm"], references["vcm"]
    raise DacSwitchError(f"unknown switch kind '{kind}' (known: {', '.join(KINDS)})")


def on_resistance(table, kind, *, corner, temp, vdda, length=SWITCH_LENGTH, references=REFERENCES):
    """On-resistance of a switch kind times its width (ohm um), from gds at VDS = 0 and its worst bias."""
    point = Point(corner, corner, float(temp), float(vdda), 0.0)
    vgs, vsb = on_bias(kind, vdda, references)
    device = SWITCH_DEVICES[kind]
    gds = _look(table, device, "gds", point, l=length, vds=0.0, vsb=vsb, vgs=vgs)
    return _look(table, device, "w", point, l=length, vds=0.0, vsb=vsb, vgs=vgs) / gds


# Device figures at one point

class _Figures:
    """Table figures at one point, per um of width or per finger, in ohm, fF and A."""

    def __init__(self, point, dac, high, low):
        self.point, self.dac, self.high, self.low = point, dac, high, low
        self.finger = high.family.finger
        self.thin_finger = low.family.finger
        vdda = point.vdda

        # Read the switches at their on bias and off
        self.r_um, self.cdd_on_um, self.cdd_off_um, self.cgg_um = {}, {}, {}, {}
        for kind in KINDS:
            device = SWITCH_DEVICES[kind]
            vgs, vsb = on_bias(kind, vdda, dac.references)
            self.r_um[kind] = on_resistance(high, kind, corner=point.process, temp=point.temp, vdda=vdda,
                                            references=dac.references)
            on = dict(l=SWITCH_LENGTH, vds=0.0, vsb=vsb, vgs=vgs)
            off = dict(l=SWITCH_LENGTH, vds=OFF_VDS, vsb=vsb, vgs=0.0)
            self.cdd_on_um[kind] = self._ff(high, device, "cdd", on) / self.finger
            self.cdd_off_um[kind] = self._ff(high, device, "cdd", off) / self.finger
            self.cgg_um[kind] = self._ff(high, device, "cgg", on) / self.finger

        # Read the driver devices halfway through a transition
        middle = dict(l=DRIVER_LENGTH, vds=vdda / 2, vsb=0.0, vgs=vdda / 2)
        self.driver_in = {device: self._ff(high, device, "cgg", middle) for device in (NMOS, PMOS)}
        self.driver_out = {device: self._ff(high, device, "cdd", middle) for device in (NMOS, PMOS)}
        self.drive = {device: self._drive(device) for device in (NMOS, PMOS)}

        self.cascode_ff = self._cascode_ff()
        self._pull_down = None
        self._pull_up = {}

    def _ff(self, table, device, quantity, where):
        return _look(table, device, quantity, self.point, **where) * 1e15

    def _drive(self, device):
        """Integral of dV over the current of one finger, as a driver pulls a gate through its swing (ohm)."""
        vdda = self.point.vdda
        swing = np.linspace(0.0, GATE_SWING * vdda, 19)
        current = np.array([_look(self.high, device, "id", self.point, l=DRIVER_LENGTH, vds=vdda - v, vsb=0.0,
                                  vgs=vdda) for v in swing])
        if np.any(current <= 0):
            raise DacSwitchError(f"{self.point.label}: {device} carries no current as a driver")
        inverse = 1.0 / current
        return float(np.sum((inverse[1:] + inverse[:-1]) / 2 * np.diff(swing)))

    def _cascode_ff(self):
        """Capacitance that one thin pull-down and cascode finger put on a shifter node over its swing (fF).

        The drain capacitance is the mean of the on and off states. On the rising side the middle node
        charges to about VDDL - VT through the cascode, and that charge is taken from the rising node.
        """
        point = self.point
        vdda, vddl = point.vdda, point.vddl
        vth = _look(self.high, NMOS, "vth", point, l=CASCODE_LENGTH, vds=vdda / 2, vsb=0.5, vgs=vddl - 0.5)
        middle = min(max(vddl - vth, 0.0), vddl)
        on = self._ff(self.high, NMOS, "cdd", dict(l=CASCODE_LENGTH, vds=0.0, vsb=0.0, vgs=vddl))
        off = self._ff(self.high, NMOS, "cdd", dict(l=CASCODE_LENGTH, vds=vdda - middle, vsb=middle,
                                                    vgs=vddl - middle))

        # Take the cascode's off drain capacitance as its source junction too
        node = (self._ff(self.low, THIN, "cdd", dict(l=PULL_DOWN_LENGTH, vds=middle / 2, vsb=0.0, vgs=0.0))
                + self._ff(self.high, NMOS, "cgs", dict(l=CASCODE_LENGTH, vds=(vdda - middle) / 2, vsb=middle / 2,
                                                        vgs=vddl - middle / 2))
                + self._ff(self.high, NMOS, "cdd", dict(l=CASCODE_LENGTH, vds=vdda / 2, vsb=0.0, vgs=0.0)))
        return (on + off) / 2 + node * middle / (vdda / 2)

    def pull_down(self):
        """Current of one thin pull-down finger in series with one cascode finger, against the drain voltage."""
        if self._pull_down is None:
            point = self.point
            drains = np.round(np.arange(0.0, point.vdda + 1e-9, 0.1), 6)
            middles = np.round(np.arange(0.0, min(0.8, point.vddl - 0.2) + 1e-9, 0.05), 6)
            thin = np.array([_look(self.low, THIN, "id", point, l=PULL_DOWN_LENGTH, vds=m, vsb=0.0, vgs=point.vddl)
                             for m in middles])
            currents = []
            for drain in drains:
                cascode = np.array([_look(self.high, NMOS, "id", point, l=CASCODE_LENGTH, vds=drain - m, vsb=m,
                                          vgs=point.vddl - m) if drain > m else 0.0 for m in middles])
                balance = thin - cascode
                above = np.nonzero(balance >= 0)[0]
                if cascode[0] <= 0:
                    currents.append(0.0)
                elif above.size == 0:
                    currents.append(float(min(thin[-1], cascode[-1])))
                else:
                    index = int(above[0])
                    share = -balance[index - 1] / (balance[index] - balance[index - 1])
                    currents.append(float(thin[index - 1] + share * (thin[index] - thin[index - 1])))
            self._pull_down = (drains, np.array(currents))
        return self._pull_down

    def pull_up(self, length, full=True):
        """Current of one pull-up finger on a grid of VSG and VSD (A), and the capacitance it puts on a node (fF).

        Its drain and gate capacitances are the means of the on and off states, and its cgd counts twice
        more, because the two nodes swing in opposite directions.
        """
        key = (length, full)
        if key not in self._pull_up:
            point = self.point
            axis = np.round(np.arange(0.0, point.vdda + 1e-9, 0.1), 6)
            gates = axis if full else axis[-1:]
            grid = np.array([[_look(self.high, PMOS, "id", point, l=length, vds=drain, vsb=0.0, vgs=gate)
                              for drain in axis] for gate in gates])
            vdda = point.vdda
            on = dict(l=length, vds=0.0, vsb=0.0, vgs=vdda)
            drain = (self._ff(self.high, PMOS, "cdd", on)
                     + self._ff(self.high, PMOS, "cdd", dict(l=length, vds=vdda, vsb=0.0, vgs=0.0))) / 2
            gate = (self._ff(self.high, PMOS, "cgg", on)
                    + self._ff(self.high, PMOS, "cgg", dict(l=length, vds=vdda / 2, vsb=0.0, vgs=0.0))) / 2
            miller = 2 * self._ff(self.high, PMOS, "cgd", dict(l=length, vds=vdda / 2, vsb=0.0, vgs=vdda / 2))
            self._pull_up[key] = (axis, grid, drain + gate + miller)
        return self._pull_up[key]


# Array

def _series(first, second):
    return first * second / (first + second) if first + second > 0 else 0.0


@dataclass
class _Array:
    caps: list
    bridge: float
    top_total: float
    sub_total: float
    top_free: float
    sub_free: float
    weights: list
    lsb_v: float


def _array(dac, cap):
    """Capacitances of one side (fF) and the weight of each bit at the top plate."""
    if len(dac.unit_ff) == 1:
        unit = dac.unit_ff["nom"]
    elif cap in dac.unit_ff:
        unit = dac.unit_ff[cap]
    else:
        raise DacSwitchError(f"sizing input unit_ff gives no capacitance for the '{cap}' corner")
    caps = [count * unit for count in dac.units]
    bridge = dac.bridge * unit
    main = sum(caps[dac.sub_bits:])
    sub = sum(caps[:dac.sub_bits])
    top_total = main + dac.top_ff + bridge
    sub_total = sub + (dac.termination + dac.fixed) * unit + dac.sub_ff + bridge

    # Solve the charge of both floating nodes for a unit step on each bottom plate
    determinant = top_total * sub_total - bridge ** 2
    weights = [cap_ff * (sub_total if bit >= dac.sub_bits else bridge) / determinant for bit, cap_ff in enumerate(caps)]
    # Take the full scale as twice the MSB step, so that bit 0 weighs half an LSB
    span = dac.references["vrefp"] - dac.references["vrefn"]
    lsb_v = span * weights[-1] / 2 ** (dac.bits - 2)
    return _Array(caps=caps, bridge=bridge, top_total=top_total, sub_total=sub_total,
                  top_free=dac.top_ff + _series(bridge, sub_total - bridge),
                  sub_free=(dac.termination + dac.fixed) * unit + dac.sub_ff + _series(bridge, top_total - bridge),
                  weights=weights, lsb_v=lsb_v)


# Settling

def _bottom_ff(figures, dac, widths, bits, on_kind):
    """Junction and wiring capacitance on the bottom plates of some bits while one switch kind is on."""
    per_unit = sum(widths[kind] * (figures.cdd_on_um[kind] if kind == on_kind else figures.cdd_off_um[kind])
                   for kind in KINDS)
    return sum(dac.units[bit] * per_unit + dac.wire(len(KINDS)) for bit in bits)


def _group(figures, dac, array, widths, bits, kind):
    """One group of bits on one switch kind: resistance (ohm), array capacitance and bottom-plate capacitance (fF)."""
    units = sum(dac.units[bit] for bit in bits)
    return dict(kind=kind, r=figures.r_um[kind] / (widths[kind] * units), c=sum(array.caps[bit] for bit in bits),
                bottom=_bottom_ff(figures, dac, widths, bits, kind))


def _time_constant(groups, free):
    """Sum of the open-circuit time constants of the switch groups on one floating node (ns), and each kind's part.

    Each group sees its bottom-plate capacitance plus its array capacitance in series with everything else on
    the node, the other groups' bit and bottom-plate capacitances in series since their switches are open.
    The sum bounds the slowest mode of the network.
    """
    shares = {}
    for group in groups:
        others = free + sum(_series(other["c"], other["bottom"]) for other in groups if other is not group)
        seen = group["bottom"] + _series(group["c"], others)
        shares[group["kind"]] = shares.get(group["kind"], 0.0) + group["r"] * seen * 1e-6
    return sum(shares.values()), shares


def _worse(figures, widths):
    return max(("vrefp", "vrefn"), key=lambda kind: figures.r_um[kind] / widths[kind])


def _steps(figures, dac, array, widths):
    """Every DAC step of a conversion: name, moving switch kinds, bits that move, tau (ns), shares and step (V)."""
    span = dac.references["vrefp"] - dac.references["vrefn"]
    main = list(range(dac.sub_bits, dac.bits))
    sub = list(range(dac.sub_bits))
    held_kind = _worse(figures, widths)
    steps = []

    # Step each bit from VCM to either reference, the bits above it decided and those below at VCM
    for bit in range(dac.bits):
        node = main if bit >= dac.sub_bits else sub
        free = array.top_free if bit >= dac.sub_bits else array.sub_free
        above = [other for other in node if other > bit]
        below = [other for other in node if other < bit]
        worst = None
        for kind in ("vrefp", "vrefn"):
            groups = [_group(figures, dac, array, widths, [bit], kind)]
            if above:
                groups.append(_group(figures, dac, array, widths, above, held_kind))
            if below:
                groups.append(_group(figures, dac, array, widths, below, "vcm"))
            tau, shares = _time_constant(groups, free)
            if worst is None or tau > worst[0]:
                worst = (tau, shares)
        steps.append(dict(name=f"bit {bit}", kinds=("vrefp", "vrefn"), bits=[bit], tau=worst[0], shares=worst[1],
                          step=span * array.weights[bit]))

    # Reset every bit but the MSB to VCM, with the MSB held at VCM
    moving = main[:-1]
    top_groups = [_group(figures, dac, array, widths, moving, "vcm"),
                  _group(figures, dac, array, widths, main[-1:], "vcm")]
    top_tau, top_shares = _time_constant(top_groups, array.top_free)
    sub_tau, sub_shares = _time_constant([_group(figures, dac, array, widths, sub, "vcm")], array.sub_free) \
        if sub else (0.0, {})
    tau, shares = (top_tau, top_shares) if top_tau >= sub_tau else (sub_tau, sub_shares)
    steps.append(dict(name="reset", kinds=("vcm",), bits=moving + sub, tau=tau, shares=shares,
                      step=span * sum(array.weights[bit] for bit in moving + sub)))
    return steps


def settle_ns(tau_ns, step_v, lsb_v):
    """Time for a single-pole step to come within half an LSB."""
    return tau_ns * math.log(step_v / (0.5 * lsb_v)) if step_v > 0.5 * lsb_v else 0.0


# Drivers

def _driver_ratio(figures):
    where = dict(l=DRIVER_LENGTH, vds=figures.point.vdda, vsb=0.0, vgs=figures.point.vdda)
    return (_look(figures.high, NMOS, "id", figures.point, **where)
            / _look(figures.high, PMOS, "id", figures.point, **where))


def _gate_ff(figures, dac, widths, bit, kind):
    return figures.cgg_um[kind] * widths[kind] * dac.units[bit] + dac.wire(3)


def _size_drivers(nominal, dac, widths):
    """Inverter fingers for every switch gate, at a fanout of DRIVER_FANOUT at the nominal point."""
    ratio = _driver_ratio(nominal)
    unit_in = nominal.driver_in[NMOS] + ratio * nominal.driver_in[PMOS]
    drivers = {}
    for kind in KINDS:
        drivers[kind] = []
        for bit in range(dac.bits):
            load = _gate_ff(nominal, dac, widths, bit, kind)
            nmos = max(1, math.ceil(load / (DRIVER_FANOUT * unit_in) - 1e-9))
            drivers[kind].append((nmos, max(1, round(ratio * nmos))))
    return drivers


def _driver_ns(figures, dac, widths, drivers, bit, kind):
    """Delay of a driver to GATE_SWING of the gate swing, on the edge that turns its switch on."""
    nmos, pmos = drivers[kind][bit]
    load = (_gate_ff(figures, dac, widths, bit, kind) + nmos * figures.driver_out[NMOS]
            + pmos * figures.driver_out[PMOS])
    device, fingers = (NMOS, nmos) if kind == "vrefp" else (PMOS, pmos)
    return load * figures.drive[device] / fingers * 1e-6


def _driver_in_ff(figures, drivers, bit, kind):
    nmos, pmos = drivers[kind][bit]
    return nmos * figures.driver_in[NMOS] + pmos * figures.driver_in[PMOS]


# Level shifter

def _shifter_load(figures, dac, drivers):
    """Load on each shifter node: one reference-switch driver and one VCM driver of the heaviest bit, and wiring."""
    load = max(_driver_in_ff(figures, drivers, bit, kind) + _driver_in_ff(figures, drivers, bit, "vcm")
               for bit in range(dac.bits) for kind in ("vrefp", "vrefn"))
    return load + dac.wire(7)


def _node_ff(figures, dac, drivers, cell):
    own = figures.pull_up(cell["pull_up_l"], full=False)[2]
    return own + cell["fingers"] * figures.cascode_ff + _shifter_load(figures, dac, drivers)


def _ratio(figures, cell):
    """Least pull-down current over pull-up current while the falling node goes from VDDA to VDDA/2."""
    drains, pull_down = figures.pull_down()
    axis, grid, _ = figures.pull_up(cell["pull_up_l"], full=False)
    vdda = figures.point.vdda
    ratios = []
    for index, drain in enumerate(drains):
        if vdda / 2 - 1e-9 <= drain < vdda - 1e-9:
            up = float(np.interp(vdda - drain, axis, grid[0]))
            ratios.append(float(cell["fingers"] * pull_down[index] / up) if up > 0 else math.inf)
    return min(ratios)


def _flip_ns(figures, cell, node_ff, limit_ns):
    """Time for the shifter to flip: the falling node below VDDA/2 and the rising one above it (ns).

    Both nodes are stepped together from the table currents, each pull-up gated by the opposite node.
    """
    point = figures.point
    flips = _MEMO.setdefault(figures.high, {})
    key = ("flip", str(figures.low.folder), point, cell["pull_up_l"], cell["fingers"], round(node_ff, 6),
           round(limit_ns, 6))
    if key in flips:
        return flips[key]
    vdda, half = point.vdda, point.vdda / 2
    axis, grid, _ = figures.pull_up(cell["pull_up_l"])
    drains, pull_down = figures.pull_down()
    pull_down = cell["fingers"] * pull_down
    step = axis[1] - axis[0]
    top = len(axis) - 1
    farad = node_ff * 1e-15

    def up(gate, drain):
        a = min(max(gate / step, 0.0), top - 1e-9)
        b = min(max(drain / step, 0.0), top - 1e-9)
        i, j = int(a), int(b)
        a, b = a - i, b - j
        return ((1 - a) * (1 - b) * grid[i, j] + a * (1 - b) * grid[i + 1, j]
                + (1 - a) * b * grid[i, j + 1] + a * b * grid[i + 1, j + 1])

    def rates(falling, rising):
        return ((up(vdda - rising, vdda - falling) - float(np.interp(falling, drains, pull_down))) / farad,
                up(vdda - falling, vdda - rising) / farad)

    # Step with Heun's method, at most 5 mV or 5 ps a step
    falling, rising, now = vdda, 0.0, 0.0
    fall = rise = None
    end = 4 * limit_ns * 1e-9
    result = math.inf
    while now < end:
        first = rates(falling, rising)
        speed = max(abs(first[0]), abs(first[1]))
        dt = min(0.005 / speed, 5e-12) if speed > 0 else 5e-12
        second = rates(falling + dt * first[0], rising + dt * first[1])
        new_falling = min(max(falling + dt * (first[0] + second[0]) / 2, 0.0), vdda)
        new_rising = min(max(rising + dt * (first[1] + second[1]) / 2, 0.0), vdda)
        if fall is None and new_falling <= half:
            fall = now + dt * (falling - half) / (falling - new_falling)
        if rise is None and new_rising >= half:
            rise = now + dt * (half - rising) / (new_rising - rising)
        falling, rising, now = new_falling, new_rising, now + dt
        if fall is not None and rise is not None:
            result = float(max(fall, rise)) * 1e9
            break
    flips[key] = result
    return result


def _shifter_cells(high):
    """Candidate shifters, smallest gate area first: thin pull-down and cascode fingers, pull-up length."""
    finger = high.family.finger
    cells = [dict(fingers=fingers, pull_up_l=float(length))
             for length in high.lengths for fingers in range(1, SHIFTER_FINGER_BOUND + 1)]
    return sorted(cells, key=lambda cell: (cell["fingers"] * finger * (PULL_DOWN_LENGTH + CASCODE_LENGTH)
                                           + finger * cell["pull_up_l"], cell["pull_up_l"]))


def _size_shifter(all_figures, dac, drivers):
    """The smallest shifter that meets the current ratio and the delay limit at every point."""
    best = None
    for cell in _shifter_cells(all_figures[0].high):
        ratios = [_ratio(figures, cell) for figures in all_figures]
        if min(ratios) < dac.shifter_ratio:
            continue
        delays = []
        for figures in all_figures:
            delays.append(_flip_ns(figures, cell, _node_ff(figures, dac, drivers, cell), dac.shifter_limit_ns))
            if delays[-1] > dac.shifter_limit_ns:
                break
        if max(delays) <= dac.shifter_limit_ns:
            return cell, ratios, delays
        if best is None or max(delays) < best[0]:
            best = (max(delays), all_figures[len(delays) - 1].point.label)
    where = f" (fastest {best[0]:.2f} ns at {best[1]})" if best else ""
    raise DacSwitchError(f"no level shifter up to {SHIFTER_FINGER_BOUND} pull-down fingers meets a current ratio of "
                         f"{dac.shifter_ratio:g} and {dac.shifter_limit_ns:g} ns at every point{where}")


# Sizing

def as_point(corner):
    """A Point from a Point or from a dict with name, process, temp, vdda, vddl and optionally cap."""
    if isinstance(corner, Point):
        return corner
    try:
        values = [corner[name] for name in ("temp", "vdda", "vddl")]
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values):
            raise TypeError("temp, vdda and vddl must be numbers")
        return Point(str(corner["name"]), str(corner["process"]), *map(float, values), str(corner.get("cap", "nom")))
    except (KeyError, TypeError) as error:
        raise DacSwitchError(f"corner {corner!r} can't be read ({type(error).__name__}: {error})") from None


def _figures(corners, dac, high, low):
    if not corners:
        raise DacSwitchError("no corners to size at")
    return [_Figures(as_point(corner), dac, high, low) for corner in corners]


def _layout(device, width, fingers, length):
    return dict(device=device, w=round(width * fingers, 2), nf=fingers, l=length)


def predict(sizing_inputs, table_g5v0d10v5, table_01v8, corners, unit_widths):
    """Size the drivers and level shifter for given unit switch widths (um per kind) and predict every point.

    This checks no limit but the shifter's own, which its sizing needs. See size_switches for the result.
    """
    dac = read_inputs(sizing_inputs)
    widths = {}
    for kind in KINDS:
        if kind not in unit_widths:
            raise DacSwitchError(f"no unit width for the {kind} switch")
        widths[kind] = round(_number(unit_widths[kind], f"unit width of {kind}", strict=True), 2)
    all_figures = _figures(corners, dac, table_g5v0d10v5, table_01v8)
    return _predict(dac, all_figures, _Figures(NOMINAL, dac, table_g5v0d10v5, table_01v8), widths)


def _predict(dac, all_figures, nominal, widths):
    drivers = _size_drivers(nominal, dac, widths)
    cell, ratios, _ = _size_shifter(all_figures, dac, drivers)

    predictions = []
    for figures, ratio in zip(all_figures, ratios):
        point = figures.point
        array = _array(dac, point.cap)
        shifter = _flip_ns(figures, cell, _node_ff(figures, dac, drivers, cell), dac.shifter_limit_ns)
        details = {}
        for step in _steps(figures, dac, array, widths):
            driver = max(_driver_ns(figures, dac, widths, drivers, bit, kind)
                         for bit in step["bits"] for kind in step["kinds"])
            dac_ns = settle_ns(step["tau"], step["step"], array.lsb_v)
            details[step["name"]] = dict(tau_ns=step["tau"], dac_ns=dac_ns, driver_ns=driver,
                                         settle_ns=shifter + driver + dac_ns, step_mv=step["step"] * 1e3,
                                         shares_ns=step["shares"])
        name = max(details, key=lambda step: details[step]["settle_ns"])
        worst = details[name]
        predictions.append(Prediction(
            corner=point.corner, process=point.process, temp=point.temp, vdda=point.vdda, vddl=point.vddl,
            shifter_ns=shifter, driver_ns=worst["driver_ns"], tau_ns=worst["tau_ns"], dac_ns=worst["dac_ns"],
            settle_ns=worst["settle_ns"], step=name, shifter_ratio=ratio,
            shifter_load_ff=_shifter_load(figures, dac, drivers), steps=details))

    finger, thin = all_figures[0].finger, all_figures[0].thin_finger
    shifter = dict(
        pull_down=_layout(THIN, thin, cell["fingers"], PULL_DOWN_LENGTH),
        cascode=_layout(NMOS, finger, cell["fingers"], CASCODE_LENGTH),
        pull_up=_layout(PMOS, finger, 1, cell["pull_up_l"]),
        ratio=min(ratios),
        ratio_at=predictions[int(np.argmin(ratios))].label,
    )
    return SwitchSizing(
        unit_widths_um=dict(widths),
        switches={kind: [_layout(SWITCH_DEVICES[kind], widths[kind], count, SWITCH_LENGTH) for count in dac.units]
                  for kind in KINDS},
        drivers={kind: [dict(n=_layout(NMOS, finger, nmos, DRIVER_LENGTH), p=_layout(PMOS, finger, pmos,
                                                                                   DRIVER_LENGTH))
                        for nmos, pmos in drivers[kind]] for kind in KINDS},
        shifter=shifter,
        lsb_mv=_array(dac, "nom").lsb_v * 1e3,
        limits=dict(settle_ns=dac.limit_ns, shifter_ns=dac.shifter_limit_ns, shifter_ratio=dac.shifter_ratio,
                    unit_widths_um=list(dac.width_bounds)),
        predictions=predictions,
        worst=worst_of(predictions),
    )


def worst_of(predictions):
    """The prediction with the longest settle time, the first of equals."""
    if not predictions:
        raise DacSwitchError("no predictions to choose from")
    worst = predictions[0]
    for prediction in predictions[1:]:
        if prediction.settle_ns > worst.settle_ns:
            worst = prediction
    return worst


def size_switches(sizing_inputs, table_g5v0d10v5, table_01v8, corners):
    """Size the bottom-plate switches, their drivers and the level shifter, and predict the DAC's settle time.

    sizing_inputs is a dict. units is required, the rest default to the plan's values:

    | field | meaning |
    | --- | --- |
    | units | unit capacitors of each bit, bit 0 first (12 entries) |
    | sub_bits | bits behind the bridge (6) |
    | termination_units, bridge_units, fixed_units | termination, bridge and C_S in units (1, 2.1, 64) |
    | unit_ff | C_u in fF, or a dict by capacitance corner (nom, high, low) (9.2) |
    | parasitics_ff | top and sub: parasitic of the top plate and of node S, in fF (90, 10) |
    | references | vrefp, vrefn, vcm in V (2.5, 0, 1.25) |
    | wiring | base_ff and per_terminal_ff of the wiring estimate of a net (1.502, 3.801) |
    | limit_ns | settle time from the VDDL control edge to 0.5 LSB (12) |
    | shifter_limit_ns, shifter_ratio | shifter delay and least pull-down over pull-up current (3, 2) |
    | unit_widths_um | [smallest, largest] finger width of a unit switch (1.0, 2.99) |

    sizing_inputs may also be a DAC sizing in the layout of sizing/dac.json (see inputs_from_sizing).
    corners is a list of Point (see read_corners) or of dicts with the same fields, where name stands for
    corner. The tables come from lookup.open_table.

    The result is a SwitchSizing:

    | field | meaning |
    | --- | --- |
    | unit_widths_um | finger width of the unit switch of each kind (vrefp, vrefn, vcm) |
    | switches | per kind, per bit from bit 0: device, w (total, um), nf, l |
    | drivers | per kind, per bit: n and p devices of the inverter that drives the switch gate |
    | shifter | pull_down (nfet_01v8), cascode, pull_up devices, ratio (least current ratio) and ratio_at |
    | lsb_mv | differential LSB at the nominal capacitance |
    | limits | the limits and width bounds used |
    | predictions | a Prediction per point |
    | worst | the Prediction with the longest settle time |

    A Prediction gives the point (corner, process, temp, vdda, vddl), shifter_ns, and for its slowest step
    (step: bit 0 to bit 11, or reset) driver_ns, tau_ns, dac_ns (tau ln(step / 0.5 LSB)) and settle_ns (their
    sum with shifter_ns). It also gives the shifter's current ratio, the load on each shifter node outside
    the shifter (shifter_load_ff) and, in steps, the figures of every step.

    The unit widths grow from the smallest bound by WIDTH_STEP, on the kind with the largest part of the
    slowest step's time constant, and DacSwitchError is raised if the largest bound misses limit_ns.
    """
    dac = read_inputs(sizing_inputs)
    all_figures = _figures(corners, dac, table_g5v0d10v5, table_01v8)
    nominal = _Figures(NOMINAL, dac, table_g5v0d10v5, table_01v8)
    widths = {kind: dac.width_bounds[0] for kind in KINDS}
    while True:
        sizing = _predict(dac, all_figures, nominal, widths)
        worst = sizing.worst
        if worst.settle_ns <= dac.limit_ns:
            return sizing

        # Grow the kind that takes the largest part of the slowest step
        shares = worst.steps[worst.step]["shares_ns"]
        growable = [kind for kind in sorted(shares, key=shares.get, reverse=True) if widths[kind] < dac.width_bounds[1]]
        if not growable:
            raise DacSwitchError(
                f"no switch up to {dac.width_bounds[1]:g} um a unit settles within {dac.limit_ns:g} ns: "
                f"{worst.settle_ns:.3f} ns at {worst.label} ({worst.step}, shifter {worst.shifter_ns:.2f} ns, "
                f"driver {worst.driver_ns:.2f} ns, DAC {worst.dac_ns:.2f} ns)")
        kind = growable[0]
        widths[kind] = min(_snap_up(widths[kind] * WIDTH_STEP), dac.width_bounds[1])


def _snap_up(value):
    return round(math.ceil(round(value / LAYOUT_GRID, 6)) * LAYOUT_GRID, 2)


def _snap_down(value):
    return round(math.floor(round(value / LAYOUT_GRID, 6)) * LAYOUT_GRID, 2)


# Reports

BENCH_STEPS = ("bit 11", "bit 10", "reset")


def describe(sizing):
    """Lines that summarize a SwitchSizing."""
    lines = ["unit widths " + ", ".join(f"{kind} {width:.2f} um" for kind, width in sizing.unit_widths_um.items())]
    for kind in KINDS:
        lines.append(f"{kind} drivers, n and p fingers from bit 0: "
                     + " ".join(f"{driver['n']['nf']},{driver['p']['nf']}" for driver in sizing.drivers[kind]))
    shifter = sizing.shifter
    devices = [shifter[name] for name in ("pull_down", "cascode", "pull_up")]
    lines.append("shifter " + ", ".join(f"{device['device']} {device['nf']} x {device['w'] / device['nf']:g}"
                                        f"/{device['l']:g} um" for device in devices)
                 + f", least current ratio {shifter['ratio']:.2f} at {shifter['ratio_at']}")
    for prediction in sizing.predictions:
        lines.append(f"{prediction.label}: shifter {prediction.shifter_ns:.3f} ns (ratio "
                     f"{prediction.shifter_ratio:.2f}), driver {prediction.driver_ns:.3f} ns, tau "
                     f"{prediction.tau_ns:.4f} ns, DAC {prediction.dac_ns:.3f} ns, settle "
                     f"{prediction.settle_ns:.3f} ns ({prediction.step})")
    worst = sizing.worst
    lines.append(f"worst {worst.settle_ns:.3f} ns at {worst.label} ({worst.step}), "
                 f"limit {sizing.limits['settle_ns']:g} ns")
    return lines


def as_json(sizing):
    """The sizes of a SwitchSizing as plain JSON values, rounded to the layout grid and to 0.1 % for ratios."""
    return dict(unit_widths_um=dict(sizing.unit_widths_um), switches=sizing.switches, drivers=sizing.drivers,
                shifter=dict(sizing.shifter, ratio=round(sizing.shifter["ratio"], 3)), limits=sizing.limits,
                worst=dict(corner=sizing.worst.corner, vdda=sizing.worst.vdda, step=sizing.worst.step,
                           settle_ns=round(sizing.worst.settle_ns, 4)))


def predictions(sizing, corners):
    """Predicted figures of the named corners at each supply, in ns.

    bench_settle_ns is the slowest of the steps that the dac_settle bench runs (MSB, bit 10 and reset), which
    is what its prediction row compares.
    """
    found = {}
    for prediction in sizing.predictions:
        if prediction.corner in corners:
            bench = max(BENCH_STEPS, key=lambda step: prediction.steps[step]["settle_ns"])
            found.setdefault(prediction.corner, []).append(dict(
                vdda=prediction.vdda, vddl=prediction.vddl, shifter_ns=round(prediction.shifter_ns, 4),
                driver_ns=round(prediction.driver_ns, 4), tau_ns=round(prediction.tau_ns, 4),
                dac_ns=round(prediction.dac_ns, 4), settle_ns=round(prediction.settle_ns, 4), step=prediction.step,
                bench_settle_ns=round(prediction.steps[bench]["settle_ns"], 4), bench_step=bench))
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise DacSwitchError(f"no prediction at {', '.join(missing)}")
    return found


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jelsa.dacswitch",
                                     description="Size the DAC switches, drivers and level shifter from the tables.")
    parser.add_argument("--limits", default="signoff/adc_core.limits.toml", help="limits file with the corners")
    parser.add_argument("--kit", default="sky130A")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        points = read_corners(arguments.limits)
        high, low = open_tables(arguments.kit)
        inputs = dict(units=[1, 2, 4, 8, 16, 32] * 2, unit_ff=mim_unit_ff(arguments.kit, 2.0, 2.0))
        print(f"dacswitch: sizing at {len(points)} points, C_u "
              + ", ".join(f"{cap} {value:.2f} fF" for cap, value in inputs["unit_ff"].items()))
        sizing = size_switches(inputs, high, low, points)
    except (DacSwitchError, lookup.TableError) as error:
        print(f"dacswitch: {error}", file=sys.stderr)
        return 2

    for line in describe(sizing):
        print(f"dacswitch: {line}")
    print(f"dacswitch: LSB {sizing.lsb_mv:.3f} mV, sized in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
