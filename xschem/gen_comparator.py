"""Comparator schematic generator"""

import sys
from pathlib import Path

PORTS = [
    ("VDDA", "iopin"), ("VSSA", "iopin"), ("VDDL", "iopin"), ("INP", "ipin"), ("INN", "ipin"),
    ("IBIAS", "iopin"), ("CLKC", "ipin"), ("SAMPLE", "ipin"), ("OUTP", "opin"), ("OUTN", "opin"),
]

# name, sizing group, drain, gate, source, body
DEVICES = [
    # bias and tail
    ("MPB", "bias_mirror", "IBIAS", "IBIAS", "VDDA", "VDDA"),
    ("MPT", "tail_source", "TD", "IBIAS", "VDDA", "VDDA"),
    ("MPTS", "tail_switch", "TAIL", "SMP_H", "TD", "VDDA"),
    ("MNTO", "tail_clamp", "TAIL", "SMP_H", "VSSA", "VSSA"),
    # preamplifier
    ("MP1", "input_pair", "PON", "INP", "TAIL", "TAIL"),
    ("MP2", "input_pair", "POP", "INN", "TAIL", "TAIL"),
    ("MND1", "load_diode", "PON", "PON", "VSSA", "VSSA"),
    ("MND2", "load_diode", "POP", "POP", "VSSA", "VSSA"),
    ("MNX1", "load_cross", "PON", "POP", "VSSA", "VSSA"),
    ("MNX2", "load_cross", "POP", "PON", "VSSA", "VSSA"),
    ("MNSH", "output_short", "PON", "CKB", "POP", "VSSA"),
    # SAMPLE level shifter
    ("MPSI", "shifter_inv_p", "SAMPLE_B", "SAMPLE", "VDDL", "VDDL"),
    ("MNSI", "shifter_inv_n", "SAMPLE_B", "SAMPLE", "VSSA", "VSSA"),
    ("MNS1", "shifter_pulldown", "NS1", "SAMPLE", "VSSA", "VSSA"),
    ("MNS2", "shifter_pulldown", "NS2", "SAMPLE_B", "VSSA", "VSSA"),
    ("MNS3", "shifter_cascode", "SMP_HB", "VDDL", "NS1", "VSSA"),
    ("MNS4", "shifter_cascode", "SMP_H", "VDDL", "NS2", "VSSA"),
    ("MPS1", "shifter_pullup", "SMP_HB", "SMP_H", "VDDA", "VDDA"),
    ("MPS2", "shifter_pullup", "SMP_H", "SMP_HB", "VDDA", "VDDA"),
    # CLKC level shifter
    ("MPCI", "shifter_inv_p", "CLKC_B", "CLKC", "VDDL", "VDDL"),
    ("MNCI", "shifter_inv_n", "CLKC_B", "CLKC", "VSSA", "VSSA"),
    ("MNC1", "shifter_pulldown", "NC1", "CLKC", "VSSA", "VSSA"),
    ("MNC2", "shifter_pulldown", "NC2", "CLKC_B", "VSSA", "VSSA"),
    ("MNC3", "shifter_cascode", "CK_HB", "VDDL", "NC1", "VSSA"),
    ("MNC4", "shifter_cascode", "CK_H", "VDDL", "NC2", "VSSA"),
    ("MPC1", "shifter_pullup", "CK_HB", "CK_H", "VDDA", "VDDA"),
    ("MPC2", "shifter_pullup", "CK_H", "CK_HB", "VDDA", "VDDA"),
    # clock buffer and latch delay
    ("MPK1", "clock_inv_p", "CKB", "CK_H", "VDDA", "VDDA"),
    ("MNK1", "clock_inv_n", "CKB", "CK_H", "VSSA", "VSSA"),
    ("MPKS", "delay_source", "KS", "IBIAS", "VDDA", "VDDA"),
    ("MPK2", "delay_inv_p", "CKD", "CKB", "KS", "VDDA"),
    ("MNK2", "delay_inv_n", "CKD", "CKB", "VSSA", "VSSA"),
    ("MPK4", "edge_inv_p", "CKE", "CKD", "VDDA", "VDDA"),
    ("MNK4", "edge_inv_n", "CKE", "CKD", "VSSA", "VSSA"),
    ("MPK5", "edge_inv_p", "CKF", "CKE", "VDDA", "VDDA"),
    ("MNK5", "edge_inv_n", "CKF", "CKE", "VSSA", "VSSA"),
    ("MPK3", "latch_driver_p", "LEB", "CKF", "VDDA", "VDDA"),
    ("MNK3", "latch_driver_n", "LEB", "CKF", "VSSA", "VSSA"),
    # regenerative latch
    ("MPL0", "latch_tail", "LT", "LEB", "VDDA", "VDDA"),
    ("MPL1", "latch_input", "LP", "POP", "LT", "VDDA"),
    ("MPL2", "latch_input", "LQ", "PON", "LT", "VDDA"),
    ("MPL3", "latch_cross_p", "LX", "LY", "LP", "VDDA"),
    ("MPL4", "latch_cross_p", "LY", "LX", "LQ", "VDDA"),
    ("MNL3", "latch_cross_n", "LX", "LY", "VSSA", "VSSA"),
    ("MNL4", "latch_cross_n", "LY", "LX", "VSSA", "VSSA"),
    ("MNR1", "latch_reset", "LX", "LEB", "VSSA", "VSSA"),
    ("MNR2", "latch_reset", "LY", "LEB", "VSSA", "VSSA"),
    ("MNR3", "latch_reset", "LP", "LEB", "VSSA", "VSSA"),
    ("MNR4", "latch_reset", "LQ", "LEB", "VSSA", "VSSA"),
    # latch output buffers
    ("MPU1", "buffer_p", "SX", "LX", "VDDA", "VDDA"),
    ("MNU1", "buffer_n", "SX", "LX", "VSSA", "VSSA"),
    ("MPU2", "buffer_p", "SY", "LY", "VDDA", "VDDA"),
    ("MNU2", "buffer_n", "SY", "LY", "VSSA", "VSSA"),
    ("MPW1", "buffer_p", "RX", "SX", "VDDA", "VDDA"),
    ("MNW1", "buffer_n", "RX", "SX", "VSSA", "VSSA"),
    ("MPW2", "buffer_p", "RY", "SY", "VDDA", "VDDA"),
    ("MNW2", "buffer_n", "RY", "SY", "VSSA", "VSSA"),
    # SR latch
    ("MPA1", "sr_p", "SA1", "RX", "VDDA", "VDDA"),
    ("MPA2", "sr_p", "Q", "QB", "SA1", "VDDA"),
    ("MNA1", "sr_n", "Q", "RX", "VSSA", "VSSA"),
    ("MNA2", "sr_n", "Q", "QB", "VSSA", "VSSA"),
    ("MPB1", "sr_p", "SB1", "RY", "VDDA", "VDDA"),
    ("MPB2", "sr_p", "QB", "Q", "SB1", "VDDA"),
    ("MNB1", "sr_n", "QB", "RY", "VSSA", "VSSA"),
    ("MNB2", "sr_n", "QB", "Q", "VSSA", "VSSA"),
    # output stage
    ("MPO1", "output_p", "OUTP", "QB", "VDDL", "VDDL"),
    ("MNO1", "output_n", "OUTP", "QB", "VSSA", "VSSA"),
    ("MPO2", "output_p", "OUTN", "Q", "VDDL", "VDDL"),
    ("MNO2", "output_n", "OUTN", "Q", "VSSA", "VSSA"),
]

MODELS = {
    "P": "pfet_g5v0d10v5",
    "N": "nfet_g5v0d10v5",
}
THIN = {"shifter_pulldown"}
PITCH_X, PITCH_Y, PER_ROW = 240, 200, 8


def model_of(name, group):
    if group in THIN:
        return "nfet_01v8"
    return MODELS[name[1]]


def size(group, key):
    return f"tcleval([jelsa_size comparator {group} {key}])"


def label(x, y, net, flip=False):
    return f"C {{lab_pin.sym}} {x} {y} 0 {1 if flip else 0} {{name=l_{x}_{y} sig_type=std_logic lab={net}}}"


def device(index, entry):
    name, group, drain, gate, source, body = entry
    x, y = (index % PER_ROW) * PITCH_X, (index // PER_ROW) * PITCH_Y
    model = model_of(name, group)
    symbol = f"sky130_fd_pr/{model}.sym"
    attributes = (f"name={name} W=\"{size(group, 'W')}\" L=\"{size(group, 'L')}\" nf=\"{size(group, 'nf')}\" mult=1 "
                  "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" as=\"'int((nf+2)/2) * W/nf * 0.29'\" "
                  "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
                  f"nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 model={model} spiceprefix=X")
    top, bottom = (source, drain) if name[1] == "P" else (drain, source)
    return [
        f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}",
        label(x - 20, y, gate),
        label(x + 20, y - 30, top, True),
        label(x + 20, y + 30, bottom, True),
        label(x + 20, y, body, True),
    ]


def pins():
    lines = []
    for index, (net, kind) in enumerate(PORTS):
        lines.append(f"C {{{kind}.sym}} -200 {index * 40} 0 0 {{name=p{index + 1} lab={net} sim_pinnumber={index + 1}}}")
    return lines


def symbol():
    inputs = [port for port in PORTS if port[1] == "ipin" or port[0] in ("IBIAS",)]
    others = [port for port in PORTS if port not in inputs]
    height = 20 * max(len(inputs), len(others)) + 20
    lines = ["v {xschem version=3.4.5 file_version=1.2}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n'
             'generator="xschem/gen_comparator.py writes this symbol; edit the generator, not this file"\n}',
             f"B 4 -60 -20 60 {height - 20} {{}}",
             "T {@symname} -40 -40 0 0 0.3 0.3 {}",
             "T {@name} -40 -60 0 0 0.2 0.2 {}"]
    # Keep the pins in port order, so that @pinlist matches the .subckt line
    slots = {port: ("left", inputs.index(port)) if port in inputs else ("right", others.index(port)) for port in PORTS}
    for net, kind in PORTS:
        side, index = slots[(net, kind)]
        y = index * 20
        x, end = (-80, -60) if side == "left" else (80, 60)
        direction = {"ipin": "in", "opin": "out", "iopin": "inout"}[kind]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={direction}}}")
        lines.append(f"L 4 {x} {y} {end} {y} {{}}")
        anchor = (end + 4, y - 6) if side == "left" else (end - 4, y - 6)
        lines.append(f"T {{{net}}} {anchor[0]} {anchor[1]} 0 {0 if side == 'left' else 1} 0.2 0.2 {{}}")
    return lines, slots


def main(path):
    lines = ["v {xschem version=3.4.5 file_version=1.2}",
             "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Generated by xschem/gen_comparator.py; edit the generator, not this file} 0 -120 0 0 0.4 0.4 {}"]
    lines += pins()
    for index, entry in enumerate(DEVICES):
        lines += device(index, entry)
    Path(path).write_text("\n".join(lines) + "\n")
    Path(path).with_suffix(".sym").write_text("\n".join(symbol()[0]) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("comparator.sch"))
