"""First-cut comparator predictions"""

import json
import re
import subprocess
import sys
from pathlib import Path

SIZING = Path("sizing/comparator.json")
RUNS = Path("build/signoff/adc_core.sim.comparator_noise+comparator_tdec/spec")
# The decision-time bench prints its figures from its post script
FIGURES = {"comparator_noise": ("run.log", "noise_uv"), "comparator_tdec": ("post.log", "tdec_ns")}
SUPPLIES = {"tt": 3.3, "ss_hot": 3.0, "ss_cold": 3.0, "ff_hot": 3.6, "ff_cold": 3.6,
            "sf_hot": 3.0, "sf_cold": 3.0, "fs_hot": 3.0, "fs_cold": 3.0}


def figure(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log.read_text(errors="replace"))
    if not found:
        raise SystemExit(f"{log} prints no {name}")
    return float(found[-1])


def main():
    # Simulate the schematic at every corner's own supply
    print("running the noise and decision-time benches on the schematic")
    subprocess.run(["signoff", "sim", "signoff/adc_core.toml", *FIGURES, "--schematic"], check=False, stdin=subprocess.DEVNULL)

    predicted = {}
    for corner, vdd in SUPPLIES.items():
        entry = {"vdd": vdd}
        for bench, (log, name) in FIGURES.items():
            # A bench whose rows all name the supply ends runs each corner's own supply in that end's folder
            folder = RUNS / bench / corner
            if not folder.is_dir():
                folder = RUNS / bench / f"{corner}_vdd_{vdd}"
            entry[name] = round(figure(folder / log, name), 2)
        predicted[corner] = entry
        print(corner, entry)

    sizing = json.loads(SIZING.read_text())
    sizing["predicted_from"] = ("schematic-level ngspice runs of these sizes at each corner's own supply, "
                                "written by python3 -m jelsa.firstcut")
    sizing["predicted"] = predicted
    SIZING.write_text(json.dumps(sizing, indent=1) + "\n")
    print(f"wrote {SIZING}")


if __name__ == "__main__":
    sys.exit(main())
