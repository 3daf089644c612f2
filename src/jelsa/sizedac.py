"""DAC sizing"""

import json
import math
import os
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from jelsa import __version__, dacswitch, lookup, mimmc, model

# Noise budget at 125 C. The stretch SNDR row (74 dB at -6 dBFS, OSR 16) leaves 0.58 LSB rms of white noise, of which
# quantization takes 0.29, so thermal noise gets 0.5 LSB. The comparator is counted at the noise row's limit.
HOT_C = 125.0
NOISE_BUDGET_LSB, KTC_BUDGET_LSB, COMPARATOR_LIMIT_UV = 0.5, 0.25, 350.0
COMPARATOR_TARGET_UV = 250.0

# Unit search, in um of a square unit. 2 um is the smallest unit that the kit's Magic generator draws.
SMALLEST_UNIT_UM, LARGEST_UNIT_UM, UNIT_STEP_UM = 2.0, 16.0, 0.5
CEILING_UNITS_UM = (2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0)
GAIN_FLOOR_DB, CEILING_SAMPLES = 15.0, 40

# Array
BITS_RANGE = range(8, 17)
SUB_BITS, FIXED_UNITS = 6, 64
REDUNDANCY_TARGET, REDUNDANCY_SIGMAS, REDUNDANCY_SAMPLES = 0.03, 3, 400
LONGEST_STRING = 16
S_FLOOR_V = -0.3
MIM_CORNERS = ("low", "nom", "high")

# Plan values that the sizing does not choose
REFERENCES = {"vrefp": 2.5, "vrefn": 0.0, "vcm": 1.25}
PARASITICS_FF = {"wiring": {"top": 30, "sub": 5}, "devices": {"top": 60, "sub": 5}}
NETS = {"top": ["TOPP", "TOPN"], "sub": ["SUBP", "SUBN"], "bottom": ["BP{bit}", "BN{bit}"], "termination": "VCM",
        "ground": "VSSA"}
TIMING = {"clock_mhz": 200, "cycles": {"sample": 10, "reset": 4, "evaluate": 4, "settle": 3, "output": 5}}


class SizingError(Exception):
    pass


# Error feedback

def ef_coefficients(order):
    """Feedback coefficients c_i of the order's noise transfer function (1 - z^-1)^order, c_1 first."""
    if not isinstance(order, int) or not 1 <= order <= 4:
        raise SizingError(f"error-feedback order {order} is not supported (1 to 4)")
    return [-((-1) ** index) * math.comb(order, index) for index in range(1, order + 1)]


def msb_bits(coefficients):
    """The smallest whole M with M > log2(sum |c_i|)."""
    return math.floor(math.log2(sum(abs(value) for value in coefficients))) + 1


def usable_swing(bits, coefficients, k_star):
    """(2^M - sum |c_i|) / (2^M - 1 + k*), the input range left beside the LSB feedback."""
    total = sum(abs(value) for value in coefficients)
    swing = (2 ** bits - total) / (2 ** bits - 1 + k_star)
    if swing <= 0:
        raise SizingError(f"an MSB segment of {bits} bits is saturated by feedback of weight {total}: M must exceed "
                          f"log2({total}) = {math.log2(total):.3g}")
    return swing


# Drafts of the array

def draft(bits, order, osr, unit_um, bridge, pct_um, kit="sky130A"):
    """A sizing in the layout of sizing/dac.json, for a square unit of unit_um and a bridge of whole units."""
    main_bits = bits - SUB_BITS
    return {
        "generator": "", "cell": "dac", "kit": kit, "bits": bits, "ef_order": order, "osr": osr, "msb_bits": 1,
        "units": [2 ** bit for bit in range(SUB_BITS)] + [2 ** bit for bit in range(main_bits)],
        "sub_bits": SUB_BITS, "termination_units": 1,
        "mim": {"model": "sky130_fd_pr__cap_mim_m3_1", "unit": {"w": unit_um, "l": unit_um}, "bridge": bridge,
                "fixed": {"parallel": FIXED_UNITS, "series": 0}},
        "mismatch": {"pct_um": pct_um}, "parasitics_ff": PARASITICS_FF, "references": REFERENCES,
        "comparator": {"noise_uv": COMPARATOR_TARGET_UV, "offset_uv": 0}, "nets": NETS, "timing": TIMING,
    }


def figures(sizing, corner="nom", temp=HOT_C, samples=0, seed=1):
    """Nominal or drawn LSB, kT/C noise, sub-array redundancy and swing of node S."""
    parameters = model.cap_parameters(sizing["kit"], corner)
    network = model.nominal_network(sizing, parameters)
    weights = model.solve_weights(network, sizing, samples, seed, temp)
    lsb = weights.full_scale / 2 ** (sizing["bits"] - 1)
    main_unit = weights.plus[:, SUB_BITS] / sizing["units"][SUB_BITS]
    redundancy = (weights.plus[:, :SUB_BITS].sum(axis=1) + weights.plus[:, 0]) / main_unit - 1
    return {"lsb_uv": lsb * 1e6, "ktc_uv": weights.ktc * 1e6, "redundancy": redundancy,
            "s_swing_v": model.report(sizing, weights, network)["sub_swing_v"],
            "unit_ff": model.mim_farads(sizing["mim"]["unit"]["w"], sizing["mim"]["unit"]["l"], parameters) * 1e15}


def bridges():
    """Bridges of whole units in order of capacitance: parallel units and one series string."""
    candidates = {(parallel, string) for parallel in range(1, 5) for string in [0, *range(2, LONGEST_STRING + 1)]}
    return sorted(candidates, key=lambda pair: pair[0] + (1 / pair[1] if pair[1] else 0))


def size_bridge(bits, order, osr, unit_um, pct_um, kit, vdda_low):
    """The smallest bridge whose nominal redundancy reaches the target, with three sigma left at every MIM corner
    and node S inside its range."""
    for parallel, string in bridges():
        bridge = {"parallel": parallel, "series": string}
        sizing = draft(bits, order, osr, unit_um, bridge, pct_um, kit)
        nominal = float(figures(sizing)["redundancy"][0])
        if nominal < REDUNDANCY_TARGET:
            continue
        corners, good = {}, True
        for corner in MIM_CORNERS:
            drawn = figures(sizing, corner, samples=REDUNDANCY_SAMPLES)["redundancy"]
            level = float(figures(sizing, corner)["redundancy"][0])
            swing = figures(sizing, corner)["s_swing_v"]
            corners[corner] = {"redundancy_pct": round(level * 100, 4), "sigma_pct": round(float(np.std(drawn)) * 100, 4),
                               "s_low_v": round(REFERENCES["vcm"] - swing, 4), "s_high_v": round(REFERENCES["vcm"] + swing, 4)}
            good &= level - REDUNDANCY_SIGMAS * float(np.std(drawn)) > 0
            good &= REFERENCES["vcm"] - swing > S_FLOOR_V and REFERENCES["vcm"] + swing < vdda_low
        if good:
            return bridge, corners
    raise SizingError(f"no bridge of up to 4 parallel units and a string of {LONGEST_STRING} reaches "
                      f"{REDUNDANCY_TARGET:.0%} redundancy with node S in range")


def unit_bounds(bits, order, osr, pct_um, kit):
    """The smallest square units that meet the kT/C bound and the noise bound at 125 C."""
    found = {}
    size = SMALLEST_UNIT_UM
    while size <= LARGEST_UNIT_UM and len(found) < 2:
        sizing = draft(bits, order, osr, size, {"parallel": 2, "series": 0}, pct_um, kit)
        values = figures(sizing)
        lsb, ktc = values["lsb_uv"][0], values["ktc_uv"][0]
        if "ktc" not in found and ktc <= KTC_BUDGET_LSB * lsb:
            found["ktc"] = size
        if "noise" not in found and math.hypot(ktc, COMPARATOR_LIMIT_UV) <= NOISE_BUDGET_LSB * lsb:
            found["noise"] = size
        size += UNIT_STEP_UM
    if len(found) < 2:
        raise SizingError(f"no unit up to {LARGEST_UNIT_UM:g} um meets the noise budget")
    return found


def shaping_gain(sizing, seed=1):
    """Median in-band SFDR gain of jelsa model with the sizing's mismatch, at the nominal MIM corner and 27 C."""
    parameters = model.cap_parameters(sizing["kit"], "nom")
    network = model.nominal_network(sizing, parameters)
    weights = model.solve_weights(network, sizing, CEILING_SAMPLES, seed, 27.0)
    result = model.shaping_run(weights, sizing, model.sine(), seed)
    return model.figures(result, CEILING_SAMPLES, sizing["osr"])["sfdr_gain_db"]


def ceiling(bits, order, osr, unit_um, pct_um, kit, say):
    """The first unit size of the ceiling search whose median shaping gain falls under the floor."""
    gains = {}
    for size in (size for size in CEILING_UNITS_UM if size >= unit_um):
        bridge, _ = size_bridge(bits, order, osr, size, pct_um, kit, 3.0)
        gains[size] = shaping_gain(draft(bits, order, osr, size, bridge, pct_um, kit))
        say(f"  unit {size:g} um: median shaping gain {gains[size]:.1f} dB")
        if gains[size] < GAIN_FLOOR_DB:
            return size, gains
    return None, gains


# Output

def write_json(path, sizing):
    """Write the sizing in one rename, so that a failed run leaves the old file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, staging = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(sizing, stream, indent=1)
            stream.write("\n")
        os.replace(staging, path)
    except BaseException:
        Path(staging).unlink(missing_ok=True)
        raise


def mismatch_pct_um(sigmas, kit):
    """The mismatch coefficient, sigma(dC/C) times the square root of the grown area, averaged over the sizes."""
    grow = model.cap_parameters(kit, "nom")["dw"]
    values = [unit.sigma * math.sqrt((w + grow) * (l + grow)) * 100 for (w, l), unit in sigmas.units.items()]
    if not values or not all(math.isfinite(value) and value > 0 for value in values):
        raise SizingError("the MIM Monte Carlo gave no usable sigma")
    return sum(values) / len(values)


def corner_points(limits="signoff/adc_core.limits.toml"):
    """Each corner of the specification with its own VDDL, at both supply ends."""
    import tomllib
    try:
        corners = tomllib.loads(Path(limits).read_text())["corner"]
    except (OSError, ValueError, KeyError) as error:
        raise SizingError(f"can't read the corners of {limits}: {error}") from None
    return [{"name": corner["name"], "process": corner["process"], "temp": float(corner["temp"]), "vdda": vdda,
             "vddl": float(corner["params"]["vddl"]), "cap": corner.get("cap", "nom")}
            for corner in corners for vdda in (3.0, 3.6)]


def run(arguments):
    started = time.process_time()

    def say(text):
        print(text, flush=True)

    try:
        bits, order, osr = arguments.bits, arguments.ef_order, arguments.osr
        if bits is None or order is None or osr is None:
            raise SizingError("--bits, --ef-order and --osr are all needed")
        if bits not in BITS_RANGE:
            raise SizingError(f"--bits {bits} lies outside {BITS_RANGE.start} to {BITS_RANGE.stop - 1}")
        if osr < 2:
            raise SizingError(f"--osr {osr} must be at least 2")

        # Error feedback and the MSB segment
        coefficients = ef_coefficients(order)
        k_star = order
        segment = arguments.msb_bits if arguments.msb_bits is not None else msb_bits(coefficients)
        swing = usable_swing(segment, coefficients, k_star)
        say(f"{'error feedback':<22} order {order}, c = {coefficients}, sum |c| = {sum(map(abs, coefficients))}")
        say(f"{'MSB segment':<22} M = {segment}, k* = {k_star}")
        say(f"{'usable swing':<22} {swing:.4g} ({20 * math.log10(swing):.1f} dB)")
        if order != 1:
            raise SizingError(f"jelsa model implements first-order error feedback only, so the ceiling on the unit "
                              f"can't be found for order {order}; no JSON written")
        if segment != 1:
            raise SizingError(f"the DAC of this release has a one-bit MSB segment, and M = {segment} needs a "
                              f"segmented MSB; no JSON written")

        # Kit, tables and the unit mismatch from the kit's Monte Carlo
        kit = arguments.kit
        model.cap_parameters(kit, "nom")
        tables = lookup.open_table(kit, "g5v0d10v5"), lookup.open_table(kit, "01v8")
        sigmas = mimmc.unit_sigma(kit, report=lambda text: None)
        for (w, l), entry in sorted(sigmas.units.items()):
            say(f"{'MIM mismatch':<22} {w:g}x{l:g} um: sigma {entry.sigma * 100:.3f} % over {entry.pairs} pairs")
        say(f"{'Monte Carlo CPU':<22} {sigmas.cpu_seconds:.2f} s{' (cached)' if sigmas.cached else ''}")
        pct_um = mismatch_pct_um(sigmas, kit)
        say(f"{'mismatch coefficient':<22} {pct_um:.3f} %um")

        # Unit capacitor
        bounds = unit_bounds(bits, order, osr, pct_um, kit)
        unit = max(SMALLEST_UNIT_UM, bounds["ktc"], bounds["noise"])
        say(f"{'unit bounds':<22} kT/C {bounds['ktc']:g} um, noise {bounds['noise']:g} um, "
            f"smallest drawn {SMALLEST_UNIT_UM:g} um: unit {unit:g}x{unit:g} um")
        points = corner_points(arguments.limits)
        vdda_low = min(point["vdda"] for point in points)
        bridge, corners = size_bridge(bits, order, osr, unit, pct_um, kit, vdda_low)
        sizing = draft(bits, order, osr, unit, bridge, pct_um, kit)
        values = figures(sizing)
        lsb, ktc, unit_ff = values["lsb_uv"][0], values["ktc_uv"][0], values["unit_ff"]
        say(f"{'unit capacitance':<22} {unit_ff:.2f} fF")
        say(f"{'LSB':<22} {lsb:.1f} uV differential")
        say(f"{'kT/C at 125 C':<22} {ktc:.1f} uV ({ktc / lsb:.3f} LSB)")
        say(f"{'bridge':<22} {bridge['parallel']} units and a string of {bridge['series']}, redundancy "
            + ", ".join(f"{corner} {entry['redundancy_pct']:.2f} % (sigma {entry['sigma_pct']:.2f} %)"
                        for corner, entry in corners.items()))
        say(f"{'node S':<22} {min(entry['s_low_v'] for entry in corners.values()):.3f} V to "
            f"{max(entry['s_high_v'] for entry in corners.values()):.3f} V")
        say(f"{'C_S':<22} {FIXED_UNITS} units")

        # Ceiling on the unit
        say("ceiling on the unit (median shaping gain of jelsa model, 40 draws)")
        limit, gains = ceiling(bits, order, osr, unit, pct_um, kit, say)
        if limit is None:
            say(f"  no unit up to {CEILING_UNITS_UM[-1]:g} um falls under {GAIN_FLOOR_DB:g} dB, so the ceiling lies above it")
        else:
            say(f"  ceiling {limit:g} um, the first size under {GAIN_FLOOR_DB:g} dB")
        if gains.get(unit, GAIN_FLOOR_DB) < GAIN_FLOOR_DB:
            raise SizingError(f"the {unit:g} um unit leaves a median shaping gain of {gains[unit]:.1f} dB, under "
                              f"{GAIN_FLOOR_DB:g} dB")

        # Switches, drivers and level shifters
        switches = dacswitch.size_switches(sizing, *tables, points)
        for line in dacswitch.describe(switches):
            say(f"{'switches':<22} {line}")

        # Write the sizing
        command = f"jelsa size dac --bits {bits} --ef-order {order} --osr {osr}"
        sizing["generator"] = f"{command} (jelsa-sizer {__version__}); edit the command, not this file"
        sizing["msb_bits"], sizing["k_star"], sizing["ef_coefficients"] = segment, k_star, coefficients
        sizing["usable_swing"] = round(swing, 6)
        sizing["mismatch"] = {"pct_um": round(pct_um, 4),
                              "from": "the MIM Monte Carlo bench (python -m jelsa.mimmc), sigma(dC/C) times the "
                                      "square root of the area grown by the kit's edge growth",
                              "sigma_pct": {f"{w:g}x{l:g}": round(entry.sigma * 100, 4)
                                            for (w, l), entry in sorted(sigmas.units.items())}}
        sizing["bounds_um"] = {"ktc": bounds["ktc"], "noise": bounds["noise"], "drawn": SMALLEST_UNIT_UM,
                               "ceiling": limit}
        sizing["ceiling_gain_db"] = {f"{size:g}": round(gain, 2) for size, gain in gains.items()}
        sizing["lsb_uv"] = round(lsb, 2)
        sizing["noise_lsb"] = {"ktc": round(ktc / lsb, 4), "comparator_limit": round(COMPARATOR_LIMIT_UV / lsb, 4),
                               "total": round(math.hypot(ktc, COMPARATOR_LIMIT_UV) / lsb, 4),
                               "budget": NOISE_BUDGET_LSB}
        sizing["redundancy"] = corners
        sizing["switches"] = dacswitch.as_json(switches)
        sizing["predicted"] = dacswitch.predictions(switches, ("tt", "ss_hot", "ff_cold"))
        write_json(arguments.output, sizing)
        say(f"wrote {arguments.output} in {time.process_time() - started:.1f} CPU-s")
        return 0
    except (SizingError, model.ModelError, mimmc.MimError, lookup.TableError, dacswitch.DacSwitchError) as error:
        print(f"jelsa size dac: {error}", file=sys.stderr)
        return 2
