"""DAC testbench generator"""

import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
from jelsa import dacswitch, lookup  # noqa: E402
from jelsa.rtlparams import read_parameters  # noqa: E402

SIZING = ROOT / "sizing" / "dac.json"
MODELS = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
WAVE = "dac_settle_wave.txt"
EDGE = 0.1

# The sampling switch is not sized yet. Its stand-in is sized for a track time constant of TRACK_TAU_NS on the
# top plate with the gate boosted by VREFP, at the slowest table corner and the largest input, and the bench
# loads each top plate with its drain capacitance while it is off.
SAMPLING_DEVICE, SAMPLING_LENGTH, TRACK_TAU_NS = "nfet_g5v0d10v5", 0.5, 0.25

# Each conversion starts from every LSB capacitor at one extreme, the previous conversion's decisions, and
# lists its decisions from the MSB down. The last one runs every bit, and the currents are averaged over it.
CONVERSIONS = (("p", "pp"), ("p", "pn"), ("n", "np"), ("n", "nnpnpnpnpnpn"))

# Both reset steps, both MSB steps and bit 10 after either MSB decision are timed. The MSB follows the LSB state
# before it, which brings the top plate back near VCM as a converging conversion of a zero input does.
MSB_BIT, TIMED_BIT = 11, 10

# Direction of each control's step on TOPP - TOPN. The dac cell moves the TOPP side's bottom plates to VREFP
# while P is asserted.
POLARITY = {"p": 1, "n": -1}

# At tt the floating top plates drifted by up to 0.07 LSB over a hold at reltol 1e-3, 0.017 LSB at 3e-4 and
# 0.009 LSB at 1e-4, and every settle time at 3e-4 lay within 0.7 % of the one at 1e-4. The holds take long steps.
RELTOL, STEP_NS, MAX_STEP_NS = 3e-4, 0.05, 5.0

# Give every node 1e15 ohm to ground, because the series units of the bridge leave nodes with no DC path and the
# operating point then spent about 5 CPU-s in gmin and source stepping. It leaks about 1 fA from a top plate.
SHUNT_OHMS = 1e15


def sizing():
    return json.loads(SIZING.read_text())


def timing(path=SIZING):
    """Clock cycle and phase lengths of the SAR control in ns."""
    parameters, clock = read_parameters(path)
    cycle = 1e3 / clock
    phases = {name: parameters[f"{name.upper()}_CYCLES"] * cycle
              for name in ("sample", "reset", "evaluate", "settle", "output")}
    return cycle, phases, parameters["BITS"]


def sampling_switch(data):
    """Width of the sampling switch's stand-in (um) and its largest drain capacitance while off (fF)."""
    table = lookup.open_table(data["kit"], "g5v0d10v5")
    references, bits = data["references"], data["bits"]
    top_ff = dacswitch._array(dacswitch.read_inputs(data), "nom").top_total
    largest_input = references["vcm"] + data["usable_swing"] * 2 ** (bits - 1) * data["lsb_uv"] * 1e-6 / 2
    finger = table.family.finger

    # Size for the time constant at the slowest point of the table
    widest = 0.0
    for corner in table.corners:
        for temp in table.temperatures:
            gds = table.look(SAMPLING_DEVICE, "gds", l=SAMPLING_LENGTH, vds=0.0, vsb=largest_input, corner=corner,
                             temp=float(temp), vgs=references["vrefp"])
            widest = max(widest, finger / gds / (TRACK_TAU_NS * 1e-9 / (top_ff * 1e-15)))
    width = math.ceil(widest * 100) / 100

    # Read the drain capacitance with both channel ends at VCM, at VGS 0 because the table holds no negative VGS
    off_ff = max(table.look(SAMPLING_DEVICE, "cdd", l=SAMPLING_LENGTH, vds=0.0, vsb=references["vcm"], corner=corner,
                            temp=float(temp), vgs=0.0) * 1e15 / finger * width
                 for corner in table.corners for temp in table.temperatures)
    return width, off_ff, top_ff


def weights(bits):
    """Nominal step of each bit at the top plate in LSB, with the MSB at half of full scale."""
    return [2.0 ** (bit - 1) for bit in range(bits)]


class Plan:
    """The control waveforms, the timed cases and the conversion window, all in ns."""

    def __init__(self, cycle, phases, bits):
        self.cycle, self.phases, self.bits = cycle, phases, bits
        self.controls = {"subrst": [], **{f"{side}{bit}": [] for side in "pn" for bit in range(bits)}}
        self.levels = {name: 0 for name in self.controls}
        self.sample = []
        self.cases = []
        self.window = None
        self.now = 0.0

    def set(self, name, level, moment):
        if self.levels[name] != level:
            self.controls[name].append((moment, level))
            self.levels[name] = level

    def decide(self, bit, decision, moment):
        self.set(f"p{bit}", int(decision == "p"), moment)
        self.set(f"n{bit}", int(decision == "n"), moment)

    def conversion(self, previous, decisions):
        start = self.now
        step = weights(self.bits)
        lsb_bits = range(self.bits - 1)
        full = len(decisions) == self.bits

        # Sample with the MSB at VCM and the LSB capacitors at the previous decisions
        self.set("subrst", 1, start)
        self.sample.append((start, 1))
        self.decide(MSB_BIT, None, start)
        for bit in lsb_bits:
            self.decide(bit, previous, start)

        # Open the switches, then return the LSB capacitors to VCM a cycle later
        opened = start + self.phases["sample"]
        self.set("subrst", 0, opened)
        self.sample.append((opened, 0))
        reset = opened + self.cycle
        for bit in lsb_bits:
            self.decide(bit, None, reset)
        edges = [(f"reset_after_{previous}", f"{previous}{self.bits - 2}", reset,
                  -POLARITY[previous] * sum(step[:self.bits - 1]))]

        # Drive each decided bit at the end of its evaluate window
        moment = opened + self.phases["reset"] - self.phases["settle"]
        for index, decision in enumerate(decisions):
            bit = MSB_BIT - index
            moment += self.phases["settle"] + self.phases["evaluate"]
            self.decide(bit, decision, moment)
            name = None
            if bit == MSB_BIT:
                name = f"msb_{decision}"
            elif bit == TIMED_BIT:
                name = f"bit10_{decision}_after_{decisions[0]}"
            if name:
                edges.append((name, f"{decision}{bit}", moment, POLARITY[decision] * step[bit]))

        # Hold the last timed step until the next bit's edge, or end the conversion after its output phase
        end = moment + (self.phases["output"] if full else self.phases["settle"] + self.phases["evaluate"])
        for index, (name, control, edge, expected) in enumerate(edges):
            following = edges[index + 1][2] if index + 1 < len(edges) else None
            if following is None:
                following = edge + self.phases["settle"] + self.phases["evaluate"]
            self.cases.append((name, control, edge + EDGE / 2, following, expected))
        if full:
            self.window = (start, end)
        self.now = end

    def pwl(self, changes, high):
        points = ["0", high if changes and changes[0][0] == 0 and changes[0][1] else "0"]
        level = points[1]
        for moment, value in changes:
            if moment == 0:
                continue
            target = high if value else "0"
            points += [f"{moment:g}n", level, f"{moment + EDGE:g}n", target]
            level = target
        return f"pwl({' '.join(points)})"


def plan():
    cycle, phases, bits = timing()
    schedule = Plan(cycle, phases, bits)
    for previous, decisions in CONVERSIONS:
        schedule.conversion(previous, decisions)
    return schedule


def shifter_output(control):
    """The level-shifted copy of a control inside the dac cell, in phase with it."""
    return f"xdac.{control}_h"


def bench(schedule, data, switch):
    width, off_ff, top_ff = switch
    references = data["references"]
    bits = schedule.bits
    order = [f"p{bit}" for bit in reversed(range(bits))] + [f"n{bit}" for bit in reversed(range(bits))]
    shifted = ["subrst", *order]
    names = {name: f"sh_{name}" for name in shifted}
    sources = [f"V{name.upper()} {name.upper()} 0 {schedule.pwl(schedule.controls[name], '{vddl}')}"
               for name in shifted]
    lines = [
        f".param vdd=3.3 vddl=1.8 vref={references['vrefp']:g} vcm={references['vcm']:g}",
        "VA VDDA 0 {vdd}",
        "VL VDDL 0 {vddl}",
        "VRP VREFP 0 {vref}",
        f"VRN VREFN 0 {references['vrefn']:g}",
        "VM VCM 0 {vcm}",
        f"xdac TOPP TOPN VREFP VREFN VCM VDDA 0 VDDL SUBRST {' '.join(name.upper() for name in order)} dac",
        *sources,
        "",
        "* The comparator loads both top plates, held in evaluate on supplies of its own",
        "VAC VDDAC 0 {vdd}",
        "VLC VDDLC 0 {vddl}",
        "IB IBIAS 0 10u",
        "xcomparator VDDAC 0 VDDLC TOPP TOPN IBIAS VDDLC 0 OUTP OUTN comparator",
        "CP OUTP 0 10f",
        "CN OUTN 0 10f",
        "",
        f"* Sampling switch off, {SAMPLING_DEVICE} {width:g}/{SAMPLING_LENGTH:g} um stand-in, drain capacitance "
        f"against {top_ff:.0f} fF of top plate",
        f"CSP TOPP 0 {off_ff:.4g}f",
        f"CSN TOPN 0 {off_ff:.4g}f",
        "* Hold the top plates at VCM while sampling, since the cell has no sampling switch",
        "SSP TOPP VCM SMP 0 held",
        "SSN TOPN VCM SMP 0 held",
        ".model held sw vt=0.5 vh=0 ron=10 roff=1e15",
        f"VSMP SMP 0 {schedule.pwl(schedule.sample, '1')}",
        "",
        f".option klu trtol=1 reltol={RELTOL:g} rshunt={SHUNT_OHMS:g}",
        ".control",
        "set num_threads=1",
        f"tran {STEP_NS:g}n {schedule.now:g}n 0 {MAX_STEP_NS:g}n",
        "rusage netloadtime netpreptime netparsetime time traniter tranpoints",
        "let vdda_level = v(vdda)[0]",
        "let vddl_level = v(vddl)[0]",
        "echo dac_settle_supplies $&vdda_level $&vddl_level",
        *(f"echo dac_settle_case {name} {control} {edge:g} {end:g} {expected:g}"
          for name, control, edge, end, expected in schedule.cases),
        *(f"echo dac_settle_shifter {name} {names[name]}" for name in shifted),
        f"echo dac_settle_conversion {schedule.window[0]:g} {schedule.window[1]:g}",
        "",
        "* Write the waveforms for the post script",
        "let top = v(topp) - v(topn)",
        "let i_vdda = -i(va)",
        "let i_vddl = -i(vl)",
        "let i_vrefp = -i(vrp)",
        "let i_vcm = -i(vm)",
        *(f"let {names[name]} = v({shifter_output(name)})" for name in shifted),
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        f"wrdata {WAVE} top i_vdda i_vddl i_vrefp i_vcm {' '.join(shifted)} {' '.join(names.values())}",
        ".endc",
    ]
    return "\n".join(lines)


def schematic(text, title):
    body = "\n".join([MODELS, text]).replace("\\", "\\\\").replace('"', '\\"').replace("{", "\\{").replace("}", "\\}")
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           "T {Generated by xschem/gen_dac_benches.py; edit the generator, not this file} -200 -200 0 0 0.4 0.4 {}",
           f"T {{{title}}} -200 -160 0 0 0.3 0.3 {{}}",
           f'C {{devices/code_shown.sym}} -200 -100 0 0 {{name=bench only_toplevel=false value="{body}"}}']
    return "\n".join(out) + "\n"


def main(folder):
    data = sizing()
    schedule = plan()
    switch = sampling_switch(data)
    print(f"gen_dac_benches: sampling switch stand-in {switch[0]:g} um, {switch[1]:.2f} fF off on "
          f"{switch[2]:.0f} fF of top plate")
    print(f"gen_dac_benches: {len(schedule.cases)} timed steps over {schedule.now:g} ns, currents from "
          f"{schedule.window[0]:g} to {schedule.window[1]:g} ns")
    path = Path(folder) / "tb_dac_settle.sch"
    path.write_text(schematic(bench(schedule, data, switch), "DAC settling: reset, MSB and bit 10 steps"))
    print(f"gen_dac_benches: wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
