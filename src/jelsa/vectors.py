# Test vectors of the SAR and EF control

from pathlib import Path

import numpy as np

from jelsa.model import comparator_volts, convert, sine


def sequences(bits):
    """Input blocks (shaping on or off, inputs at full scale 1) that reach every kind of history."""
    lsb = 2.0 / 2 ** bits
    unit = 2.0 ** -bits
    blocks = []

    # Sine of the SFDR measurement
    wave = sine()[:768]

    # MSB steps followed by residues of half an LSB
    steps = []
    for level in (0.45, -0.45, 0.25, -0.25, 0.125, -0.125):
        for residue in (0.5, -0.5, 1.5, -1.5):
            steps += [level, residue * lsb, -level, residue * lsb]

    # Full-scale steps of opposite sign
    steps += [0.49, -0.49] * 12

    # Sub-array going from 000000 to 111111 and back
    for main in (1, -1, 15, -15, 31, -31):
        steps += [(64 * main - 63) * unit, (64 * main + 63) * unit] * 3

    # Runs of one input
    steps += [0.001] * 12 + [-0.3] * 12 + [0.0] * 12
    steps = np.array(steps)

    # Random inputs inside the usable swing
    scatter = np.random.default_rng(7).uniform(-0.5, 0.5, 512)

    # Overload: the effective input leaves the range after a large LSB part of the same sign,
    # then a run past the usable swing drives the codes to all ones or all zeros
    high = np.array([-0.0005, 0.5 + 3 * lsb, 0.1] + [0.52] * 30 + [0.0] * 4)

    for feedback in (True, False):
        blocks += [(feedback, wave), (feedback, steps), (feedback, scatter)]
    blocks += [(True, high), (True, -high)]
    return blocks


def write(path, weights, sizing, seed=1, noise_uv=None, offset_uv=None):
    """Convert each block with the first draw's weights and write decisions and D_o."""
    bits = sizing["bits"]
    noise_v, offset_v = comparator_volts(sizing, noise_uv, offset_uv)
    scale = weights.full_scale[:1]
    plus, minus = weights.plus[:1] / scale[:, None], weights.minus[:1] / scale[:, None]
    rng = np.random.default_rng(seed + 2)
    lines = [f"# jelsa model vectors: {bits} bits, seed {seed}, comparator noise {noise_v * 1e6:g} uV, offset {offset_v * 1e6:g} uV",
             "# reset EF, then one line a conversion: decisions from bit {} down to bit 0 and D_o in bit-0 weights".format(bits - 1)]
    count = 0
    for feedback, inputs in sequences(bits):
        result = convert(inputs[None, :], plus, minus, np.array([feedback]), noise_v / scale, offset_v / scale, rng)
        lines.append(f"reset {int(feedback)}")
        for decided, output in zip(result.decisions[0], result.output[0]):
            lines.append("".join("1" if bit else "0" for bit in decided[::-1]) + f" {int(output)}")
        count += inputs.size
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    staging = path.with_name(path.name + ".part")
    staging.write_text("\n".join(lines) + "\n")
    staging.replace(path)
    return count
