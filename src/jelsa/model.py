# SAR ADC model with error feedback

import argparse
import dataclasses
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CONVERSIONS = 16384
SIGNAL_BIN = 47
LEVEL_DBFS = -6.5
SIDES = ("p", "n")
CAP_CORNERS = ("nom", "high", "low")
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
WIRE_OHMS = 1e6
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class ModelError(Exception):
    pass


# Sizing

def load_sizing(path):
    path = Path(path)
    try:
        sizing = json.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"sizing file {path} is missing") from None
    except (OSError, ValueError) as error:
        raise ModelError(f"sizing file {path} can't be read: {error}") from None
    check_sizing(sizing, path)
    return sizing


def check_sizing(sizing, path="sizing"):
    def need(condition, what):
        if not condition:
            raise ModelError(f"{path}: {what}")

    try:
        bits, sub_bits, units = sizing["bits"], sizing["sub_bits"], sizing["units"]
        need(isinstance(bits, int) and 2 <= bits <= 20, "bits must be a whole number from 2 to 20")
        need(isinstance(sub_bits, int) and 0 <= sub_bits < bits - 1, "sub_bits must leave the MSB and one more bit in the main array")
        need(isinstance(units, list) and len(units) == bits, f"units must list {bits} counts, bit 0 first")
        need(all(isinstance(count, int) and count > 0 for count in units), "every unit count must be a positive whole number")
        need(isinstance(sizing["termination_units"], int) and sizing["termination_units"] >= 0, "termination_units must be a whole number")
        for part in ("unit", "bridge", "fixed"):
            size = sizing["mim"][part]
            if part != "unit" and "w" not in size:
                # A bridge or C_S built from unit devices: whole units in parallel, and a series string of units
                need(all(isinstance(size.get(key, 0), int) and size.get(key, 0) >= 0 for key in ("parallel", "series"))
                     and size.get("parallel", 0) + size.get("series", 0) > 0 and set(size) <= {"parallel", "series"},
                     f"mim.{part} needs w and l in um, or whole counts of parallel and series units")
                continue
            need(all(isinstance(size[key], (int, float)) and size[key] > 0 for key in ("w", "l")), f"mim.{part} needs positive w and l in um")
        need(sizing["mismatch"]["pct_um"] >= 0, "mismatch.pct_um must not be negative")
        for place in ("wiring", "devices"):
            for node in ("top", "sub"):
                need(sizing["parasitics_ff"][place][node] >= 0, f"parasitics_ff.{place}.{node} must not be negative")
        references = sizing["references"]
        need(references["vrefn"] < references["vcm"] < references["vrefp"], "references must hold vrefn < vcm < vrefp")
        need(sizing["comparator"]["noise_uv"] >= 0, "comparator.noise_uv must not be negative")
        float(sizing["comparator"]["offset_uv"])
        nets = sizing["nets"]
        need(len(nets["top"]) == 2 and len(nets["sub"]) == 2 and len(nets["bottom"]) == 2, "nets.top, nets.sub and nets.bottom name both sides")
        need(all("{bit}" in pattern for pattern in nets["bottom"]), "nets.bottom patterns must hold {bit}")
        need(isinstance(nets["termination"], str) and isinstance(nets["ground"], str), "nets.termination and nets.ground are net names")
        need(isinstance(sizing["kit"], str), "kit must be a name")
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{path}: missing or malformed field ({error})") from None


def net_names(sizing, side):
    index = SIDES.index(side)
    nets = sizing["nets"]
    bottom = [nets["bottom"][index].format(bit=bit).lower() for bit in range(sizing["bits"])]
    return nets["top"][index].lower(), nets["sub"][index].lower(), bottom


# Kit capacitor parameters

def cap_parameters(kit, corner="nom"):
    """Area capacitance (F/um2) and width growth (um) of cap_mim_m3_1 at a capacitor corner."""
    if corner not in CAP_CORNERS:
        raise ModelError(f"capacitor corner {corner!r} is not one of {', '.join(CAP_CORNERS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    path = Path(root) / kit / "libs.tech" / "combined" / "continuous" / f"parameters_cap_{corner}.spice"
    if not path.is_file():
        raise ModelError(f"kit {kit} has no capacitor parameters under PDK_ROOT ({path} is missing)")
    text = path.read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+.\deE]+)\s*\+\s*corner_factor\s*\*\s*([-+.\deE]+)\s*\}}", text, re.M)
        if not match:
            raise ModelError(f"{path}: can't read {name}")
        values[name] = float(match[1]) + float(match[2])
    return {"ca": values["sw_cap_mim_ca"] * 1e12, "dw": values["sw_cap_mim_dw"] * 1e6}


def mim_farads(w, l, parameters):
    return parameters["ca"] * (w + parameters["dw"]) * (l + parameters["dw"]) * 1e-12


def mim_sigma(w, l, sizing, parameters):
    return sizing["mismatch"]["pct_um"] / 100 / math.sqrt((w + parameters["dw"]) * (l + parameters["dw"]))


# Capacitor network

@dataclasses.dataclass
class Element:
    a: str
    b: str
    farads: float
    sigma: float = 0.0
    role: str = "wiring"


@dataclasses.dataclass
class Network:
    elements: list
    sides: tuple
    units: dict
    dummies: int = 0

    def capacitance(self, a, b):
        a, b = a.lower(), b.lower()
        return sum(element.farads for element in self.elements if {element.a, element.b} == {a, b} and a != b)


def nominal_network(sizing, parameters):
    """The sizing's own array, with its parasitic estimates."""
    unit, bridge, fixed = (sizing["mim"][part] for part in ("unit", "bridge", "fixed"))
    ground, termination = sizing["nets"]["ground"].lower(), sizing["nets"]["termination"].lower()
    parasitics = sizing["parasitics_ff"]
    elements, units = [], {}
    for side in SIDES:
        top, sub, bottom = net_names(sizing, side)
        unit_farads, unit_sigma = mim_farads(unit["w"], unit["l"], parameters), mim_sigma(unit["w"], unit["l"], sizing, parameters)
        for bit, count in enumerate(sizing["units"]):
            plate = sub if bit < sizing["sub_bits"] else top
            elements += [Element(plate, bottom[bit], unit_farads, unit_sigma, "unit") for _ in range(count)]
            units[side, bit] = count
        elements += [Element(sub, termination, unit_farads, unit_sigma, "termination") for _ in range(sizing["termination_units"])]
        units[side, "termination"] = sizing["termination_units"]
        for part, a, b in ((bridge, top, sub), (fixed, sub, ground)):
            role = "bridge" if part is bridge else "fixed"
            if "w" in part:
                elements.append(Element(a, b, mim_farads(part["w"], part["l"], parameters), mim_sigma(part["w"], part["l"], sizing, parameters), role))
                units[side, role] = 1
                continue

            # Draw each parallel unit, and the series string as one element of its first-order spread
            elements += [Element(a, b, unit_farads, unit_sigma, role) for _ in range(part.get("parallel", 0))]
            string = part.get("series", 0)
            if string:
                elements.append(Element(a, b, unit_farads / string, unit_sigma / math.sqrt(string), role))
            units[side, role] = part.get("parallel", 0) + string
        for place in ("wiring", "devices"):
            elements.append(Element(top, ground, parasitics[place]["top"] * 1e-15, 0.0, place))
            elements.append(Element(sub, ground, parasitics[place]["sub"] * 1e-15, 0.0, place))
    return Network(elements, SIDES, units)


# Extracted netlist

def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*", word.lower())
    if not match:
        return None
    return float(match[1]) * SCALES[match[2]]


def netlist_lines(path):
    """Whole lines of a SPICE file, continuations joined, with their line numbers."""
    try:
        raw = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise ModelError(f"netlist {path} can't be read: {error.strerror}") from None
    lines = []
    for number, line in enumerate(raw, 1):
        line = re.sub(r"\s\$\s.*$|;.*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ModelError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


class Nets:
    """Merged nets: resistance-extraction pieces (NET__*) and resistor-joined names."""

    def __init__(self):
        self.parent = {}

    def find(self, name):
        name = name.lower().split("__")[0]
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[max(a, b)] = min(a, b)


def read_netlist(path, sizing, cell="dac", sides=SIDES, parameters=None):
    """The capacitor network of an extracted DAC, with each MIM device mapped to its bit."""
    parameters = parameters or cap_parameters(sizing["kit"])
    lines = netlist_lines(path)

    # Find the cell's body
    body, inside, found, defined = [], None, False, set()
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2 or inside:
                raise ModelError(f"{path}:{number}: unexpected .subckt line")
            inside = words[1].lower()
            defined.add(inside)
            found |= inside == cell.lower()
        elif keyword == ".ends":
            if not inside:
                raise ModelError(f"{path}:{number}: .ends without .subckt")
            inside = None
        elif inside == cell.lower():
            body.append((number, words))
        elif not inside and keyword not in (".global", ".param", ".option", ".options", ".end", ".include", ".lib"):
            raise ModelError(f"{path}:{number}: can't read {line[:60]!r}")
    if inside:
        raise ModelError(f"{path}: .subckt {inside} has no .ends")
    if not found:
        raise ModelError(f"{path}: no .subckt {cell}")

    # Join the pieces of each net
    nets, capacitors, mims = Nets(), [], []
    for number, words in body:
        letter = words[0][0].lower()
        if letter == "r":
            ohms = spice_number(words[3]) if len(words) >= 4 else None
            if ohms is None or not math.isfinite(ohms):
                raise ModelError(f"{path}:{number}: can't read resistor {' '.join(words)[:60]!r}")
            if ohms < 0:
                raise ModelError(f"{path}:{number}: resistor {words[0]} has the negative value {words[3]}")
            if ohms < WIRE_OHMS:
                nets.join(words[1], words[2])
        elif letter == "c":
            farads = spice_number(words[3]) if len(words) >= 4 else None
            if farads is None or farads < 0 or not math.isfinite(farads):
                raise ModelError(f"{path}:{number}: can't read capacitor {' '.join(words)[:60]!r}")
            capacitors.append((words[1], words[2], farads))
        elif letter == "x":
            parts = [word for word in words[1:] if "=" not in word]
            if len(parts) < 2:
                raise ModelError(f"{path}:{number}: can't read instance {' '.join(words)[:60]!r}")
            model = parts[-1].lower()
            if model in defined:
                raise ModelError(f"{path}:{number}: instance of subcircuit {model}; the reader needs a flat netlist")
            if model == MIM_MODEL:
                if len(parts) != 3:
                    raise ModelError(f"{path}:{number}: a MIM device needs two nodes")
                mims.append((number, parts[0], parts[1], device_values(path, number, words)))
            elif not model.startswith("sky130_fd_pr__"):
                raise ModelError(f"{path}:{number}: unknown device model {model}")
        elif letter == "m":
            continue
        else:
            raise ModelError(f"{path}:{number}: can't read {' '.join(words)[:60]!r}")

    # Name the known nets
    known = {}
    ground, termination = sizing["nets"]["ground"].lower(), sizing["nets"]["termination"].lower()
    for side in sides:
        top, sub, bottom = net_names(sizing, side)
        known[top] = ("top", side, None)
        known[sub] = ("sub", side, None)
        for bit, name in enumerate(bottom):
            known[name] = ("bottom", side, bit)
    known[ground], known[termination] = ("ground", None, None), ("termination", None, None)
    merged = {}
    for name in known:
        root = nets.find(name)
        if root in merged:
            raise ModelError(f"{path}: nets {merged[root]} and {name} are joined by wiring resistors")
        merged[root] = name

    def canonical(node):
        return merged.get(nets.find(node), nets.find(node))

    # Map the MIM devices
    elements, units, dummies = [], {}, 0
    unit = sizing["mim"]["unit"]
    for number, first, second, (w, l, count) in mims:
        a, b = canonical(first), canonical(second)
        roles = {known.get(a, ("other", None, None)), known.get(b, ("other", None, None))}
        kinds = {role[0] for role in roles}
        if not kinds & {"top", "sub"}:
            dummies += count
            continue
        role, key = mim_role(roles, sizing)
        if role is None:
            raise ModelError(f"{path}:{number}: MIM device between {a} and {b} maps to no bit")
        if role in ("unit", "termination") and not (math.isclose(w, unit["w"], rel_tol=0.01) and math.isclose(l, unit["l"], rel_tol=0.01)):
            raise ModelError(f"{path}:{number}: MIM device of {w:g}x{l:g} um on {key[1]} of side {key[0]} is not a {unit['w']:g}x{unit['l']:g} um unit")
        units[key] = units.get(key, 0) + count
        elements += [Element(a, b, mim_farads(w, l, parameters), mim_sigma(w, l, sizing, parameters), role) for _ in range(count)]

    # Compare the unit counts
    for side in sides:
        wanted = {bit: count for bit, count in enumerate(sizing["units"])}
        wanted |= {"termination": sizing["termination_units"]}
        wanted |= {part: 1 if "w" in sizing["mim"][part] else sum(sizing["mim"][part].values()) for part in ("bridge", "fixed")}
        for key, count in wanted.items():
            have = units.get((side, key), 0)
            if have != count:
                name = f"bit {key}" if isinstance(key, int) else f"the {key}"
                raise ModelError(f"{path}: {name} of side {side} has {have} MIM devices, and the sizing gives {count}")

    # Add the wiring and the device loads
    elements += [Element(canonical(a), canonical(b), farads) for a, b, farads in capacitors if canonical(a) != canonical(b)]
    for side in sides:
        top, sub, _ = net_names(sizing, side)
        devices = sizing["parasitics_ff"]["devices"]
        elements += [Element(top, ground, devices["top"] * 1e-15, 0.0, "devices"), Element(sub, ground, devices["sub"] * 1e-15, 0.0, "devices")]
    return Network(elements, tuple(sides), units, dummies)


def device_values(path, number, words):
    values = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            values[key.lower()] = value
    try:
        w, l = (spice_number(values[key]) for key in ("w", "l"))
        count = spice_number(values.get("m", "1")) * spice_number(values.get("mult", "1"))
    except (KeyError, TypeError):
        raise ModelError(f"{path}:{number}: a MIM device needs numeric w and l") from None
    if w is None or l is None or w <= 0 or l <= 0:
        raise ModelError(f"{path}:{number}: a MIM device needs numeric w and l")
    w, l = (size * 1e6 if size < 1e-3 else size for size in (w, l))
    if count != round(count) or count < 1:
        raise ModelError(f"{path}:{number}: a MIM device needs a whole multiplier")
    return w, l, int(round(count))


def mim_role(roles, sizing):
    """The part of the array that a MIM device between two known nets belongs to."""
    roles = sorted(roles, key=lambda role: ("top", "sub", "bottom", "termination", "ground", "other").index(role[0]))
    if len(roles) != 2:
        return None, None
    (kind_a, side_a, _), (kind_b, side_b, bit) = roles
    if kind_a == "top" and kind_b == "sub" and side_a == side_b:
        return "bridge", (side_a, "bridge")
    if kind_a == "sub" and kind_b == "termination":
        return "termination", (side_a, "termination")
    if kind_a == "sub" and kind_b == "ground":
        return "fixed", (side_a, "fixed")
    if kind_b == "bottom" and side_a == side_b:
        if kind_a == "top" and bit >= sizing["sub_bits"] or kind_a == "sub" and bit < sizing["sub_bits"]:
            return "unit", (side_a, bit)
    return None, None


# Weights

@dataclasses.dataclass
class Weights:
    plus: np.ndarray       # (samples, bits) step of the residue, in volts, when a bit goes to +1
    minus: np.ndarray      # the same for -1
    full_scale: np.ndarray  # (samples,) differential full scale in volts, set by the MSB
    ktc: np.ndarray        # (samples,) sampled differential noise in volts rms
    sub_swing: np.ndarray  # (samples, bits) step of node S per bit, volts, side p, for +1


def solve_weights(network, sizing, samples=0, seed=1, temp=27.0):
    """Residue steps per bit from the network, for the nominal values or for Monte Carlo draws."""
    if tuple(network.sides) != SIDES:
        raise ModelError("the weights need both sides of the array")
    floating, switching = [], []
    for side in SIDES:
        top, sub, bottom = net_names(sizing, side)
        floating += [top, sub]
        switching += bottom
    floating_index = {name: index for index, name in enumerate(floating)}
    switching_index = {name: index for index, name in enumerate(switching)}

    values = np.array([element.farads for element in network.elements])
    sigmas = np.array([element.sigma for element in network.elements])
    if samples:
        draws = np.random.default_rng(seed).standard_normal((samples, len(values)))
        values = values * (1 + sigmas * draws)
    else:
        values = values[None, :]
    count = values.shape[0]

    # Assemble the charge equations
    stiffness = np.zeros((count, len(floating), len(floating)))
    injection = np.zeros((count, len(floating), len(switching)))
    for index, element in enumerate(network.elements):
        value = values[:, index]
        for here, there in ((element.a, element.b), (element.b, element.a)):
            if here not in floating_index:
                continue
            row = floating_index[here]
            stiffness[:, row, row] += value
            if there in floating_index:
                stiffness[:, row, floating_index[there]] -= value
            elif there in switching_index:
                injection[:, row, switching_index[there]] += value
    for name, row in floating_index.items():
        if not np.all(stiffness[:, row, row] > 0):
            raise ModelError(f"net {name} has no capacitance")
    gains = np.linalg.solve(stiffness, injection)

    # Step the bottom plates
    references = sizing["references"]
    down, up = references["vrefn"] - references["vcm"], references["vrefp"] - references["vcm"]
    bits = sizing["bits"]
    top_p, sub_p, top_n = 0, 1, 2
    difference = gains[:, top_p, :] - gains[:, top_n, :]
    plus = -(difference[:, :bits] * down + difference[:, bits:] * up)
    minus = difference[:, :bits] * up + difference[:, bits:] * down
    sub_swing = gains[:, sub_p, :bits] * down + gains[:, sub_p, bits:] * up
    full_scale = plus[:, -1] + minus[:, -1]

    # Sample the thermal noise of both top plates and both sub-array nodes
    inverse = np.linalg.inv(stiffness)
    kt = BOLTZMANN * (temp + 273.15)
    variance = np.zeros(count)
    for top, sub in ((0, 1), (2, 3)):
        variance += kt * (inverse[:, top, top] ** 2 * stiffness[:, top, top] + inverse[:, top, sub] ** 2 * stiffness[:, sub, sub])
    if not (np.all(plus > 0) and np.all(minus > 0)):
        raise ModelError("a bit moves the residue the wrong way; check the net names of the sizing")
    return Weights(plus, minus, full_scale, np.sqrt(variance), sub_swing)


# Conversion

@dataclasses.dataclass
class Conversions:
    decisions: np.ndarray  # (rows, conversions, bits) bool, bit 0 first, True for +1
    code: np.ndarray       # (rows, conversions) D in units of the bit-0 weight
    output: np.ndarray     # (rows, conversions) D_o in the same units
    sampled: np.ndarray    # (rows, conversions) sampled input, full scale 1
    residue: np.ndarray    # (rows, conversions) final residue q, full scale 1
    overloads: np.ndarray  # (rows,) conversions whose effective input left the range
    error: np.ndarray      # (rows, conversions) E(n), full scale 1
    total_error: np.ndarray  # (rows, conversions) E_tot(n) = D_o - V + q


def convert(inputs, plus, minus, feedback, noise, offset, rng, progress=None):
    """Run the SAR conversions of each row in sequence.

    inputs: (rows, conversions) sampled inputs, full scale 1.
    plus, minus: (rows, bits) residue steps for +1 and -1, full scale 1 (MSB 0.5).
    feedback: (rows,) True where the LSB capacitors keep last cycle's connections through sampling.
    noise, offset: (rows,) comparator noise sigma and offset, full scale 1.
    """
    rows, count = inputs.shape
    bits = plus.shape[1]
    msb = bits - 1
    hold = np.asarray(feedback, dtype=float)
    span = plus.sum(axis=1) + plus[:, 0]
    floor = -(minus.sum(axis=1) + minus[:, 0])
    decisions = np.zeros((count, bits, rows), dtype=bool)
    residues = np.empty((count, rows))
    effective = np.empty((count, rows))
    steps_plus, steps_minus = np.ascontiguousarray(plus.T), np.ascontiguousarray(-minus.T)
    held = np.zeros(rows)
    chunk = 1024
    started = time.monotonic()

    for first in range(0, count, chunk):
        thresholds = -(offset[None, None, :] + noise[None, None, :] * rng.standard_normal((min(chunk, count - first), bits, rows)))
        for n in range(first, min(first + chunk, count)):
            residue = inputs[:, n] + hold * held
            effective[n] = residue
            threshold = thresholds[n - first]
            decided = decisions[n]
            for bit in range(msb, -1, -1):
                up = residue >= threshold[bit]
                decided[bit] = up
                residue = residue - np.where(up, steps_plus[bit], steps_minus[bit])
            residues[n] = residue
            held = effective[n] - residue - np.where(decided[msb], steps_plus[msb], steps_minus[msb])
        if progress:
            progress(min(first + chunk, count), count, time.monotonic() - started)

    decisions = decisions.transpose(2, 0, 1)
    effective, residues = effective.T, residues.T
    seen = effective + offset[:, None]
    overloads = np.count_nonzero((seen > span[:, None]) | (seen < floor[:, None]), axis=1)

    # Build the codes with ideal binary weights
    binary = 2 ** np.arange(bits, dtype=np.int64)
    ones = decisions.astype(np.int64)
    code = 2 * (ones @ binary) - binary.sum()
    lsb = 2 * (ones[:, :, :msb] @ binary[:msb]) - binary[:msb].sum()
    previous = np.concatenate([np.zeros((rows, 1), dtype=np.int64), lsb[:, :-1]], axis=1)
    output = code - np.where(np.asarray(feedback)[:, None], previous, 0)

    # Compute the mismatch errors
    ideal = binary[:msb] / 2.0 ** bits
    slope = plus[:, :msb] + minus[:, :msb] - 2 * ideal
    error = np.einsum("rnk,rk->rn", ones[:, :, :msb], slope) - (minus[:, :msb] - ideal).sum(axis=1)[:, None]
    total = output / 2.0 ** bits - inputs + residues
    return Conversions(decisions, code, output, inputs, residues, overloads, error, total)


# Spectrum figures

def band_powers(signal, osr):
    """Power of each bin from 0 to the band edge of an unwindowed FFT."""
    count = signal.shape[-1]
    spectrum = np.abs(np.fft.rfft(signal, axis=-1)) ** 2
    edge = count // (2 * osr)
    if edge < 2:
        raise ModelError("the band holds no bins")
    return spectrum[..., : edge + 1]


def sfdr_db(signal, signal_bin, osr):
    """In-band SFDR: the signal bin over the largest other in-band bin, DC left out."""
    powers = band_powers(np.asarray(signal, dtype=float), osr)
    if not 0 < signal_bin < powers.shape[-1]:
        raise ModelError(f"signal bin {signal_bin} is outside the band")
    spurs = np.delete(powers[..., 1:], signal_bin - 1, axis=-1)
    return 10 * np.log10(powers[..., signal_bin] / spurs.max(axis=-1))


def sndr_db(signal, signal_bin, osr):
    powers = band_powers(np.asarray(signal, dtype=float), osr)
    if not 0 < signal_bin < powers.shape[-1]:
        raise ModelError(f"signal bin {signal_bin} is outside the band")
    rest = powers[..., 1:].sum(axis=-1) - powers[..., signal_bin]
    return 10 * np.log10(powers[..., signal_bin] / rest)


def inband_ratio_db(numerator, denominator, osr):
    """In-band power of one sequence over another, DC left out."""
    top = band_powers(np.asarray(numerator, dtype=float), osr)[..., 1:].sum(axis=-1)
    bottom = band_powers(np.asarray(denominator, dtype=float), osr)[..., 1:].sum(axis=-1)
    with np.errstate(divide="ignore", invalid="ignore"):
        return 10 * np.log10(top / bottom)


# Runs

def sine(count=CONVERSIONS, signal_bin=SIGNAL_BIN, level_dbfs=LEVEL_DBFS):
    return 10 ** (level_dbfs / 20) * np.sin(2 * np.pi * signal_bin * np.arange(count) / count)


def comparator_volts(sizing, noise_uv=None, offset_uv=None):
    noise = sizing["comparator"]["noise_uv"] if noise_uv is None else noise_uv
    offset = sizing["comparator"]["offset_uv"] if offset_uv is None else offset_uv
    return noise * 1e-6, offset * 1e-6


def shaping_run(weights, sizing, inputs, seed=1, noise_uv=None, offset_uv=None, progress=None):
    """Every sample with shaping on (rows 0 to S-1) and off (rows S to 2S-1), side by side."""
    samples = weights.plus.shape[0]
    noise_v, offset_v = comparator_volts(sizing, noise_uv, offset_uv)
    scale = np.tile(weights.full_scale, 2)
    rng = np.random.default_rng(seed + 1)
    rows = 2 * samples
    sampled = np.broadcast_to(inputs, (rows, inputs.shape[-1])) + (np.tile(weights.ktc, 2) / scale)[:, None] * rng.standard_normal((rows, inputs.shape[-1]))
    plus = np.tile(weights.plus, (2, 1)) / scale[:, None]
    minus = np.tile(weights.minus, (2, 1)) / scale[:, None]
    feedback = np.arange(rows) < samples
    return convert(sampled, plus, minus, feedback, noise_v / scale, offset_v / scale, rng, progress)


def figures(result, samples, osr, signal_bin=SIGNAL_BIN):
    on, off = slice(0, samples), slice(samples, 2 * samples)
    sfdr = sfdr_db(result.output, signal_bin, osr)
    sndr = sndr_db(result.output, signal_bin, osr)
    ratio = inband_ratio_db(result.total_error[on], result.error[on], osr)
    gain = sfdr[on] - sfdr[off]
    return {
        "sfdr_on_db": float(np.median(sfdr[on])),
        "sfdr_off_db": float(np.median(sfdr[off])),
        "sfdr_gain_db": float(np.median(gain)),
        "sfdr_gain_min_db": float(gain.min()),
        "sndr_db": float(np.median(sndr[on])),
        "sndr_off_db": float(np.median(sndr[off])),
        "etot_inband_db": float(np.median(ratio)) if np.all(np.isfinite(ratio)) else math.nan,
        "overloads_on": int(result.overloads[on].sum()),
        "overloads_off": int(result.overloads[off].sum()),
    }


def network_for(arguments, sizing, parameters):
    if arguments.weights == "nominal":
        return nominal_network(sizing, parameters)
    netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST") or "build/extracted/dac.spice"
    return read_netlist(netlist, sizing, cell=arguments.cell, parameters=parameters)


def report(sizing, weights, network):
    lsb = weights.full_scale / 2 ** (sizing["bits"] - 1)
    sub_bits = sizing["sub_bits"]
    main_unit = weights.plus[:, sub_bits] / sizing["units"][sub_bits]
    redundancy = (weights.plus[:, :sub_bits].sum(axis=1) + weights.plus[:, 0]) / main_unit - 1
    return {
        "full_scale_v": float(np.median(weights.full_scale)),
        "lsb_uv": float(np.median(lsb)) * 1e6,
        "ktc_uv": float(np.median(weights.ktc)) * 1e6,
        "sub_redundancy_pct": float(np.median(redundancy)) * 100,
        "sub_redundancy_min_pct": float(redundancy.min()) * 100,
        "sub_swing_v": float(np.max(2 * np.abs(weights.sub_swing).sum(axis=1) - np.abs(weights.sub_swing[:, -1]))),
        "dummies": network.dummies,
    }


def add_arguments(parser):
    parser.add_argument("--mc", type=int, default=40, metavar="DRAWS", help="Monte Carlo draws of unit mismatch (default 40)")
    parser.add_argument("--weights", choices=("nominal", "extracted"), default="nominal", help="weights from the sizing JSON or an extracted netlist")
    parser.add_argument("--sizing", default="sizing/dac.json", help="DAC sizing JSON (default sizing/dac.json)")
    parser.add_argument("--netlist", help="extracted netlist (default $SIGNOFF_NETLIST, else build/extracted/dac.spice)")
    parser.add_argument("--cell", default="dac", help="subcircuit of the DAC in the netlist (default dac)")
    parser.add_argument("--cap", choices=CAP_CORNERS, help="MIM corner (default $SIGNOFF_CAP, else nom)")
    parser.add_argument("--temp", type=float, help="temperature in C for kT/C (default $SIGNOFF_TEMP, else 27)")
    parser.add_argument("--noise-uv", type=float, help="comparator noise, uV rms (default from the sizing)")
    parser.add_argument("--offset-uv", type=float, help="comparator offset, uV (default from the sizing)")
    parser.add_argument("--seed", type=int, default=1, help="seed of the mismatch and noise draws (default 1)")
    parser.add_argument("--vectors", metavar="PATH", help="write control test vectors of the first draw to PATH and stop")


def environment_corner(arguments):
    cap = arguments.cap or os.environ.get("SIGNOFF_CAP", "").lower()
    # A corner with no capacitor setting (tt) reaches a command as an empty or None value
    cap = "nom" if cap in ("", "none", "nominal", "typical") else cap
    temp = arguments.temp
    if temp is None:
        text = os.environ.get("SIGNOFF_TEMP") or "27"
        try:
            temp = float(text)
        except ValueError:
            raise ModelError(f"SIGNOFF_TEMP {text!r} is not a temperature") from None
    return cap, temp


def run(arguments):
    try:
        if arguments.mc < 1:
            raise ModelError("--mc must be at least 1")
        sizing = load_sizing(arguments.sizing)
        cap, temp = environment_corner(arguments)
        parameters = cap_parameters(sizing["kit"], cap)
        network = network_for(arguments, sizing, parameters)
        if arguments.vectors:
            from jelsa import vectors
            weights = solve_weights(network, sizing, 1, arguments.seed, temp)
            count = vectors.write(arguments.vectors, weights, sizing, arguments.seed, arguments.noise_uv, arguments.offset_uv)
            print(f"vectors = {count}")
            return 0
        weights = solve_weights(network, sizing, arguments.mc, arguments.seed, temp)
    except ModelError as error:
        print(f"jelsa model: {error}", file=sys.stderr)
        return 2

    started = time.process_time()

    def progress(done, count, seconds):
        print(f"model: {done}/{count} conversions, {2 * arguments.mc} rows, {seconds:.1f} s", file=sys.stderr, flush=True)

    result = shaping_run(weights, sizing, sine(), arguments.seed, arguments.noise_uv, arguments.offset_uv, progress)
    values = report(sizing, weights, network) | figures(result, arguments.mc, sizing["osr"])
    print(f"samples = {arguments.mc}")
    print(f"conversions = {CONVERSIONS}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {time.process_time() - started:.2f}")
    if values["overloads_on"] or values["overloads_off"]:
        print(f"jelsa model: {values['overloads_on'] + values['overloads_off']} conversions overloaded (effective input outside the range); they are counted, not clipped", file=sys.stderr)
    if not math.isfinite(values["etot_inband_db"]):
        print("jelsa model: E is zero in band, so etot_inband_db is undefined", file=sys.stderr)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jelsa model", description="Run the SAR ADC model with error feedback.")
    add_arguments(parser)
    return run(parser.parse_args(argv))


if __name__ == "__main__":
    raise SystemExit(main())
