# DAC netlist cases for the weight reader
#
# Writes netlists in the form of signoff's Magic extraction (devices as X lines, wiring as Cw and Rw
# lines, resistance pieces named NET__*) for the array of dac_sizing.json. Run it from the
# repository root with `python3 tests/cases/make_dac_netlists.py`; the outputs are committed.

import json
import random
from pathlib import Path

HERE = Path(__file__).parent
MIM = "sky130_fd_pr__cap_mim_m3_1"
HEADER = "* dac, extracted by Magic\n* written by tests/cases/make_dac_netlists.py\n"
PORTS = "TOPP TOPN BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 VCM VREFP VREFN VDDA VSSA"


def devices(sizing, drop=None):
    """MIM devices of both sides, switches and edge dummies; drop removes one unit (side, bit)."""
    unit, bridge, fixed = (sizing["mim"][part] for part in ("unit", "bridge", "fixed"))
    size = f"w={unit['w']} l={unit['l']}"
    lines = []
    for side, top, sub, bottom in (("p", "TOPP", "SUBP", "BP"), ("n", "TOPN", "SUBN", "BN")):
        for bit, count in enumerate(sizing["units"]):
            plate = sub if bit < sizing["sub_bits"] else top
            for index in range(count - (drop == (side, bit))):
                # Alternate the plate order, as the array's rows are mirrored
                pair = (plate, f"{bottom}{bit}") if index % 2 == 0 else (f"{bottom}{bit}", plate)
                lines.append((*pair, f"{MIM} {size}"))
        lines.append((sub, "VCM", f"{MIM} {size}"))
        lines.append((top, sub, f"{MIM} w={bridge['w']} l={bridge['l']}"))
        lines.append((sub, "VSSA", f"{MIM} w={fixed['w']} l={fixed['l']}"))
        lines += [("VSSA", "VSSA", f"{MIM} {size}")] * 20
        for bit in range(sizing["bits"]):
            lines.append((f"{bottom}{bit}", "VCM_G", "VCM", "VSSA", "sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5"))
            lines.append((f"{bottom}{bit}", "VREFN_G", "VREFN", "VSSA", "sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5"))
            lines.append((f"{bottom}{bit}", "VREFP_G", "VREFP", "VDDA", "sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5"))
    return [f"X{index} " + " ".join(line) for index, line in enumerate(lines)]


def wiring(sizing):
    """Wiring capacitors to VSSA that add up to the sizing's wiring estimate on each node."""
    lines = []
    for top, sub in (("TOPP", "SUBP"), ("TOPN", "SUBN")):
        for node, femto in ((top, sizing["parasitics_ff"]["wiring"]["top"]), (sub, sizing["parasitics_ff"]["wiring"]["sub"])):
            shares = [0.4, 0.3, 0.2, 0.1]
            lines += [(node, "VSSA", femto * share * 1e-15) for share in shares]
    return lines


def clean(sizing, drop=None):
    body = devices(sizing, drop)
    body += [f"Cw{index} {a} {b} {farads:.6g}" for index, (a, b, farads) in enumerate(wiring(sizing))]
    return HEADER + f".subckt dac {PORTS}\n" + "\n".join(body) + "\n.ends dac\n"


def split(sizing):
    """The clean netlist with every floating net cut into pieces joined by resistors."""
    pick = random.Random(3)
    pieces = {}
    for net in ("TOPP", "TOPN", "SUBP", "SUBN", "VSSA"):
        base = f"a_{pick.randrange(100, 900)}_{pick.randrange(100, 900)}"
        pieces[net] = [net] + [f"{net}__{base}n{index}" for index in range(1, 4)]
    body, resistors = [], []
    for line in devices(sizing):
        words = line.split()
        words[1:3] = [pick.choice(pieces.get(word, [word])) for word in words[1:3]]
        body.append(" ".join(words))
    for net, names in pieces.items():
        resistors += [(names[index], names[index + 1], 4.7 * (index + 1)) for index in range(len(names) - 1)]
    body += [f"Rw{index} {a} {b} {ohms:.6g}" for index, (a, b, ohms) in enumerate(resistors)]
    capacitors = []
    for a, b, farads in wiring(sizing):
        # Spread each capacitor over the pieces, as signoff spreads the first extraction's
        for share in range(4):
            capacitors.append((pieces[a][share], pieces[b][(share + 1) % 4], farads / 4))
    body += [f"Cw{index} {a} {b} {farads:.6g}" for index, (a, b, farads) in enumerate(capacitors)]
    body.append("Rfloat0 TOPP__stray 0 1e15")
    return HEADER + f".subckt dac {PORTS}\n" + "\n".join(body) + "\n.ends dac\n"


def main():
    sizing = json.loads((HERE / "dac_sizing.json").read_text())
    outputs = {
        "dac_extracted.spice": clean(sizing),
        "dac_extracted_rc.spice": split(sizing),
        "dac_missing_unit.spice": clean(sizing, drop=("n", 9)),
        "dac_garbled.spice": clean(sizing).replace("Cw3 ", "Cw3 TOPP\n", 1),
        "dac_unmapped.spice": clean(sizing).replace(".ends dac", f"Xstray TOPP BP2 {MIM} w=2 l=2\n.ends dac"),
    }
    for name, text in outputs.items():
        (HERE / name).write_text(text)
        print(f"wrote tests/cases/{name}")


if __name__ == "__main__":
    main()
