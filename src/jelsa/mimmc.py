# MIM unit mismatch

import argparse
import ast
import dataclasses
import functools
import hashlib
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jelsa import tables

FORMAT = 1
SIZES = ((2, 2), (4, 4), (8, 8))
PAIRS = 500
MIN_PAIRS = 200
FREQUENCY = 1e6
DECK = Path("build/xschem/tb_mim_mc.spice")
RUNS = Path("build/mimmc")

# Set the switches as the kit's tt_mm library section does, which turns the mismatch draws on. Of that
# section's model files, only those that the capacitor needs are included.
SWITCHES = ".param mc_mm_switch=1 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
MODEL_FILES = ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_capacitors")


class MimError(Exception):
    pass


@dataclass(frozen=True)
class Unit:
    w: float
    l: float
    sigma: float
    pairs: int
    mean_ff: float


@dataclass(frozen=True)
class Result:
    """Unit mismatch per size, indexed by (w, l) in um. The sigma is that of dC/C of one unit, as a fraction."""
    units: dict
    cpu_seconds: float
    cached: bool
    folder: str

    def __getitem__(self, size):
        return self.units[size]


def device_tag(w, l):
    return f"{w:g}x{l:g}".replace(".", "p")


# Models and deck

def model_paths(kit):
    try:
        folder = tables.model_folder(kit)
    except tables.TablesError as error:
        raise MimError(str(error)) from None
    paths = [folder / f"{name}.spice" for name in MODEL_FILES]
    for path in paths:
        if not path.is_file():
            raise MimError(f"kit {kit} has no {path.name} under PDK_ROOT ({path} is missing)")
    return paths


def bench_code(path):
    """The code block of the netlisted testbench."""
    path = Path(path)
    if not path.is_file():
        raise MimError(f"{path} is missing, run make netlists to write it")
    text = path.read_text(errors="replace")
    begin, end = "**** begin user architecture code", "**** end user architecture code"
    if begin not in text or end not in text:
        raise MimError(f"{path} has no code block")
    code = text[text.index(begin) + len(begin):text.index(end)].strip("\n")
    for line in code.splitlines():
        if re.match(r"\s*\.(lib|include|inc)\b", line, re.IGNORECASE):
            raise MimError(f"{path} loads models itself ({line.strip()[:80]}), which jelsa.mimmc does for it")
    return code


def compose(kit, code):
    return "\n".join([f"* jelsa mimmc {kit} tt", SWITCHES, *(f".include {path}" for path in model_paths(kit)),
                      code, ".end", ""])


# Cache key

@functools.cache
def own_code():
    return hashlib.sha256(ast.dump(ast.parse(Path(__file__).read_text())).encode()).hexdigest()


def settings_of(kit, code):
    try:
        version = tables.ngspice_version()
    except tables.TablesError as error:
        raise MimError(str(error)) from None
    return {
        "format": FORMAT,
        "kit": kit,
        "switches": SWITCHES,
        "models": {path.name: hashlib.sha256(path.read_bytes()).hexdigest() for path in model_paths(kit)},
        "bench": hashlib.sha256(code.encode()).hexdigest(),
        "ngspice": version,
        "code": own_code(),
    }


def cache_folder(settings):
    key = tables.key_of(settings)
    return tables.cache_root() / "mimmc" / f"{settings['kit']}-{key[:16]}", key


# Log

LOG_LINES = [re.compile(pattern) for pattern in (
    r"",
    r"Note: Compatibility modes selected: .*",
    r"Circuit: \* jelsa mimmc .*",
    r"option SCALE: Scale is set to 1e-06 for instance and model parameters",
    r"Doing analysis at TEMP = \S+ and TNOM = \S+",
    r"Using (SPARSE 1\.3|KLU) as Direct Linear Solver",
    r"Reference value\s*:\s*\S+",
    r"No\. of Data Rows : 1",
    r"Note: Simulation executed from \.control section",
)]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
COMPLEX = re.compile(rf"({NUMBER}),({NUMBER})")
AMMETER = re.compile(r"v([\dp]+)x([\dp]+)_(\d+)([ab])#branch")
DONE = "mim_mc: done"


def complex_value(text, what):
    found = COMPLEX.fullmatch(text.strip())
    if not found:
        raise MimError(f"garbled value line for {what}: '{text.strip()[:80]}'")
    value = complex(float(found[1]), float(found[2]))
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise MimError(f"value of {what} is not finite: '{text.strip()}'")
    return value


def log_lines(text):
    return [line.strip() for line in text.replace("\r", "\n").split("\n")]


def first_error(text):
    errors = [line for line in log_lines(text) if re.match(r"error\b", line, re.IGNORECASE)]
    return errors[0][:160] if errors else None


def read_log(text):
    """Capacitance in fF of every unit, keyed by size and then by (pair, side)."""
    if first_error(text):
        raise MimError(f"ngspice reported an error: {first_error(text)}")

    # Sort the lines into the drive, the frequency and the ammeter currents
    frequency = drive = None
    currents = {}
    done = False
    for line in log_lines(text):
        name, equals, value = line.partition(" = ")
        if line == DONE:
            done = True
        elif "#branch" in line:
            found = AMMETER.fullmatch(name)
            if not (equals and found):
                raise MimError(f"garbled value line: '{line[:80]}'")
            size = tuple(float(part.replace("p", ".")) for part in found.group(1, 2))
            unit = (int(found[3]), found[4])
            if unit in currents.setdefault(size, {}):
                raise MimError(f"unit {name} is printed twice")
            currents[size][unit] = complex_value(value, name)
        elif name in ("frequency", "d") and equals:
            if (frequency if name == "frequency" else drive) is not None:
                raise MimError(f"{name} is printed twice")
            if name == "frequency":
                frequency = complex_value(value, name)
            else:
                drive = complex_value(value, name)
        elif not any(pattern.fullmatch(line) for pattern in LOG_LINES):
            raise MimError(f"ngspice printed an unparsed line: '{line[:160]}'")
    if not done:
        raise MimError(f"the run ended before '{DONE}'")
    if frequency is None or drive is None or not frequency.real > 0 or not abs(drive) > 0:
        raise MimError("the run printed no frequency or drive level")

    # Take C = |I| / (2 pi f V)
    scale = 1e15 / (2 * math.pi * frequency.real * abs(drive))
    return {size: {unit: abs(current) * scale for unit, current in units.items()} for size, units in currents.items()}


def unit_spread(capacitances):
    """Mismatch of one unit per size from its pairs: std(C1 - C2) / mean(C) / sqrt(2)."""
    extra = sorted(set(capacitances) - set(SIZES))
    if extra:
        raise MimError(f"the run holds units of {extra[0][0]:g} x {extra[0][1]:g} um, which is not a bench size")
    units = {}
    for w, l in SIZES:
        values = capacitances.get((w, l))
        if not values:
            raise MimError(f"the run holds no units of {w:g} x {l:g} um")
        pairs = 1 + max(pair for pair, _ in values)
        missing = sorted({(pair, side) for pair in range(pairs) for side in "ab"} - set(values))
        if missing:
            raise MimError(f"the {w:g} x {l:g} um pairs are incomplete (unit {missing[0][0]}{missing[0][1]} is missing)")
        if pairs < MIN_PAIRS:
            raise MimError(f"the run holds {pairs} pairs of {w:g} x {l:g} um, fewer than {MIN_PAIRS}")
        first = np.array([values[(pair, "a")] for pair in range(pairs)])
        second = np.array([values[(pair, "b")] for pair in range(pairs)])
        if not (np.all(first > 0) and np.all(second > 0)):
            raise MimError(f"a {w:g} x {l:g} um unit has no capacitance")
        mean = float(np.mean(np.concatenate([first, second])))
        sigma = float(np.std(first - second, ddof=1) / mean / math.sqrt(2))
        units[(w, l)] = Unit(w=w, l=l, sigma=sigma, pairs=pairs, mean_ff=mean)
    return units


# Run

def run_bench(kit, code, folder, report=print):
    """Run the deck once in its own folder, and return the units and the CPU seconds of ngspice."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(tables.spiceinit())
    (folder / "mim_mc.sp").write_text(compose(kit, code))

    # Run ngspice and time its CPU use
    start, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    log = folder / "mim_mc.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", "mim_mc.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    report(f"mimmc: ngspice ran in {time.monotonic() - start:.1f} s, {cpu:.2f} CPU-s ({folder})")

    # Check the exit before reading the log
    text = log.read_text(errors="replace")
    try:
        if done.returncode != 0:
            raise MimError(f"ngspice exited with {done.returncode} ({first_error(text) or 'no error line'})")
        return unit_spread(read_log(text)), cpu
    except MimError as error:
        raise MimError(f"{error} (log {log})") from None


# Cache

def save(folder, key, settings, units, cpu, run_folder):
    """Write the result and the run's deck and log into the cache in one rename."""
    root = folder.parent
    root.mkdir(parents=True, exist_ok=True)
    staging = root / f".staging-{folder.name}-{os.getpid()}"
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir()
    try:
        for name in ("mim_mc.sp", "mim_mc.log"):
            shutil.copyfile(Path(run_folder) / name, staging / name)
        meta = dict(settings, key=key, cpu_seconds=round(cpu, 3),
                    units=[dataclasses.asdict(unit) for unit in units.values()])
        (staging / "result.json").write_text(json.dumps(meta, indent=1) + "\n")
        try:
            staging.rename(folder)
        except OSError:
            if not (folder / "result.json").is_file():
                raise
            shutil.rmtree(staging)
    except BaseException:
        shutil.rmtree(staging, ignore_errors=True)
        raise


def load(folder, key):
    path = folder / "result.json"
    try:
        meta = json.loads(path.read_text())
        if meta["key"] != key:
            raise ValueError("its key differs from the folder's")
        units = {(entry["w"], entry["l"]): Unit(**entry) for entry in meta["units"]}
        cpu = float(meta["cpu_seconds"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MimError(f"cached result {path} can't be read ({error}), delete {folder} and run again") from None
    if set(units) != set(SIZES):
        raise MimError(f"cached result {path} does not hold every size, delete {folder} and run again")
    return Result(units=units, cpu_seconds=cpu, cached=True, folder=str(folder))


def unit_sigma(kit="sky130A", cache=True, deck=DECK, report=print):
    """Sigma of dC/C of one cap_mim_m3_1 unit at each bench size, from one Monte Carlo run on the kit's models."""
    try:
        code = bench_code(deck)
        settings = settings_of(kit, code)
        folder, key = cache_folder(settings)
        if cache and folder.is_dir():
            return load(folder, key)

        run_folder = RUNS / f"{kit}-{os.getpid()}"
        units, cpu = run_bench(kit, code, run_folder, report)
        if not cache:
            return Result(units=units, cpu_seconds=cpu, cached=False, folder=str(run_folder))
        save(folder, key, settings, units, cpu, run_folder)
        return Result(units=units, cpu_seconds=cpu, cached=False, folder=str(folder))
    except OSError as error:
        raise MimError(f"{error.filename or 'a file'} can't be used ({error.strerror or error})") from None


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jelsa.mimmc",
                                     description="Sigma of the MIM unit mismatch from a Monte Carlo run of the kit's "
                                                 "models.")
    parser.add_argument("--kit", default="sky130A", metavar="NAME", help="PDK variant (default sky130A)")
    parser.add_argument("--deck", default=str(DECK), help=f"netlisted testbench (default {DECK})")
    parser.add_argument("--no-cache", action="store_true", help="run the bench even where the cache holds it")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        result = unit_sigma(arguments.kit, cache=not arguments.no_cache, deck=arguments.deck)
    except MimError as error:
        print(f"mimmc: {error}", file=sys.stderr)
        return 2
    source = "cache" if result.cached else "run"
    print(f"mimmc: {arguments.kit} from the {source} in {time.monotonic() - start:.2f} s, "
          f"ngspice {result.cpu_seconds:.2f} CPU-s ({result.folder})")
    print(f"{'size (um)':>10} {'pairs':>6} {'mean (fF)':>10} {'sigma dC/C (%)':>15}")
    for unit in result.units.values():
        print(f"{unit.w:>4g} x {unit.l:<3g} {unit.pairs:>6} {unit.mean_ff:>10.3f} {100 * unit.sigma:>15.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
