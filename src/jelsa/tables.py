# gm/ID tables

import argparse
import ast
import copy
import dataclasses
import functools
import hashlib
import json
import mmap
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import zlib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jelsa import rawfile

FORMAT = 1
KITS = ("sky130A",)
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40.0, 27.0, 125.0)
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")
RAW_PARAMETERS = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "capbd")
NOISE_SWEEP = "dec 5 1 1e9"
NOISE_POINTS = 46

# Device bypass saves about a sixth of the sweep. test_bypass_error measures what it moves on a
# smaller grid, which must stay well inside the 1 % that the table is held to.
OPTIONS = ".option bypass=1"
MODEL_FILES = ("parameters_fet_{corner}", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet")


class TablesError(Exception):
    pass


@dataclass(frozen=True)
class Family:
    name: str
    devices: tuple
    finger: float
    lengths: tuple
    vgs: tuple
    vds: tuple
    vsb: tuple
    noise_vgs: tuple
    noise_vds: float

    def axis(self, name):
        start, stop, step = getattr(self, name)
        count = int(round((stop - start) / step)) + 1
        return np.round(start + step * np.arange(count), 9)

    def check(self):
        """The noise points must rise and lie on the sweep grid, because their gm is read from it."""
        vgs, vds = self.axis("vgs"), self.axis("vds")
        if len(self.noise_vgs) < 2 or list(self.noise_vgs) != sorted(set(self.noise_vgs)):
            raise TablesError(f"the noise VGS points of {self.name} must be two or more, rising")
        for gate in self.noise_vgs:
            if np.min(np.abs(vgs - gate)) > 1e-9:
                raise TablesError(f"noise VGS {gate:g} V of {self.name} is not on the VGS grid")
        if np.min(np.abs(vds - self.noise_vds)) > 1e-9:
            raise TablesError(f"noise VDS {self.noise_vds:g} V of {self.name} is not on the VDS grid")


# The finger width sits inside one width bin of every device, and each length is a bin edge or a
# point inside a bin, so a design drawn at these sizes uses exactly the model that the table used.
FAMILIES = {
    "g5v0d10v5": Family(
        name="g5v0d10v5",
        devices=("nfet_g5v0d10v5", "pfet_g5v0d10v5"),
        finger=2.0,
        lengths=(0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0),
        vgs=(0.0, 3.6, 0.025),
        vds=(0.0, 3.6, 0.1),
        vsb=(0.0, 2.5, 0.5),
        noise_vgs=(0.3, 0.45, 0.6, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0),
        noise_vds=1.5,
    ),
    "01v8": Family(
        name="01v8",
        devices=("nfet_01v8",),
        finger=2.0,
        lengths=(0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0),
        vgs=(0.0, 2.0, 0.025),
        vds=(0.0, 2.0, 0.1),
        vsb=(0.0, 1.0, 0.5),
        noise_vgs=(0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.4, 1.8),
        noise_vds=0.9,
    ),
}


# Kit and model files

def model_folder(kit):
    if kit not in KITS:
        raise TablesError(f"unknown kit '{kit}' (known: {', '.join(KITS)})")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TablesError("PDK_ROOT is not set")
    return Path(root) / kit / "libs.tech" / "combined" / "continuous"


def model_paths(kit, corner):
    folder = model_folder(kit)
    paths = [folder / (name.format(corner=corner) + ".spice") for name in MODEL_FILES]
    for path in paths:
        if not path.is_file():
            raise TablesError(f"PDK_ROOT {os.environ['PDK_ROOT']} has no {kit} models: {path} is missing")
    return paths


def model_lines(kit, corner):
    """The cards that load the transistor models of one corner, as the kit's library section does."""
    lines = [".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {path}" for path in model_paths(kit, corner)]
    return lines


def family_of(name):
    if name not in FAMILIES:
        raise TablesError(f"unknown device family '{name}' (known: {', '.join(FAMILIES)})")
    return FAMILIES[name]


def ngspice_version():
    if shutil.which("ngspice") is None:
        raise TablesError("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    found = re.search(r"ngspice-\S+", done.stdout)
    if done.returncode != 0 or not found:
        raise TablesError(f"ngspice -v printed no version (exit {done.returncode})")
    return found[0]


def settings_of(kit, family, corners=CORNERS, temperatures=TEMPERATURES):
    """Everything that decides the table's content, which the cache key is made of."""
    family.check()
    models = {}
    for corner in corners:
        for path in model_paths(kit, corner):
            if path.name not in models:
                models[path.name] = hashlib.sha256(path.read_bytes()).hexdigest()
    return {
        "format": FORMAT,
        "kit": kit,
        "family": dataclasses.asdict(family),
        "corners": list(corners),
        "temperatures": list(temperatures),
        "noise_sweep": NOISE_SWEEP,
        "options": OPTIONS,
        "models": dict(sorted(models.items())),
        "ngspice": ngspice_version(),
        "code": own_code(),
    }


def sweep_code(text):
    """A hash of the code in a text of this module that computes a table.

    The sweep's entry point build, the class Family and every module-level definition that they
    name, directly or through each other, are hashed as syntax trees, so comments, docstrings and
    layout do not count.
    """
    # Index the module-level definitions by name
    definitions = {}
    for node in ast.parse(text).body:
        if isinstance(node, (ast.FunctionDef, ast.ClassDef)):
            definitions[node.name] = node
        elif isinstance(node, (ast.Assign, ast.AnnAssign)):
            for target in (node.targets if isinstance(node, ast.Assign) else [node.target]):
                if isinstance(target, ast.Name):
                    definitions[target.id] = node

    # Follow the names from the sweep's entry point
    wanted, found = ["build", "Family"], set()
    while wanted:
        name = wanted.pop()
        if name in definitions and name not in found:
            found.add(name)
            wanted += [node.id for node in ast.walk(definitions[name]) if isinstance(node, ast.Name)]
    if not {"build", "Family"} <= found:
        raise TablesError("the sweep's code has no build or Family")

    # Hash each definition with its name, in name order
    digest = hashlib.sha256()
    for name in sorted(found):
        digest.update(f"{name}\n{ast.dump(_without_docstrings(definitions[name]))}\n".encode())
    return digest.hexdigest()


def _without_docstrings(node):
    node = copy.deepcopy(node)
    for inner in ast.walk(node):
        if isinstance(inner, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            body = inner.body
            if body and isinstance(body[0], ast.Expr) and isinstance(body[0].value, ast.Constant) \
                    and isinstance(body[0].value.value, str):
                inner.body = body[1:] or [ast.Pass()]
    return node


@functools.cache
def own_code():
    return sweep_code(Path(__file__).read_text())


def key_of(settings):
    return hashlib.sha256(json.dumps(settings, sort_keys=True).encode()).hexdigest()


def cache_root():
    folder = os.environ.get("JELSA_CACHE")
    return Path(folder) if folder else Path.home() / ".cache" / "jelsa"


def table_folder(settings, key):
    return cache_root() / "tables" / f"{settings['kit']}-{settings['family']['name']}-{key[:16]}"


# Decks

def instance(index, length, body):
    return f"x{index}_{length}_{body}"


def deck(kit, family, corner, temperatures, models=None, options=OPTIONS):
    vgs, vds = family.vgs, family.vds
    lines = [f"* jelsa tables {family.name} at {corner}", *(models or model_lines(kit, corner)), options]

    # Add the sweep sources, mirrored below ground for the PMOS devices
    lines += ["Vg g 0 0", "Vd d 0 0", "Egm gm 0 g 0 -1", "Edm dm 0 d 0 -1", "Vin in 0 dc 0 ac 1", "Rin in 0 1 noisy=0"]

    # Add one device per length and body bias, each with an ammeter on its drain summed into node o
    saves = ["v(d)"]
    last = "0"
    for index, device in enumerate(family.devices):
        pmos = device.startswith("pfet")
        gate, drain, sign = ("gm", "dm", 1) if pmos else ("g", "d", -1)
        width = family.finger
        for length_index, length in enumerate(family.lengths):
            for body_index, body in enumerate(family.axis("vsb")):
                name = instance(index, length_index, body_index)
                suffix = name[1:]
                lines.append(f"Vb{suffix} b{suffix} 0 {sign * body:g}")
                lines.append(f"Va{suffix} {drain} a{suffix} 0")
                lines.append(f"{name} a{suffix} {gate} 0 b{suffix} sky130_fd_pr__{device} "
                             f"L={length:g} W={width:g} nf=1 ad={width * 0.29:g} as={width * 0.29:g}")
                lines.append(f"H{suffix} o{suffix} {last} Va{suffix} 1")
                last = f"o{suffix}"
                saves += [f"@m.{name}.msky130_fd_pr__{device}[{parameter}]" for parameter in RAW_PARAMETERS]

    # Sweep, then run the noise points, at each temperature
    lines += [".control", "set filetype=binary", "echo jelsa: start"]
    for temperature_index, temperature in enumerate(temperatures):
        lines.append(f"option temp={temperature:g}")
        lines += ["save " + " ".join(saves[start:start + 12]) for start in range(0, len(saves), 12)]
        lines.append(f"dc Vg {vgs[0]:g} {vgs[1]:g} {vgs[2]:g} Vd {vds[0]:g} {vds[1]:g} {vds[2]:g}")
        lines += [f"write dc_{temperature_index}.raw", "delete all", "destroy all"]
        for point, gate in enumerate(family.noise_vgs):
            lines += [f"alter vg dc = {gate:g}", f"alter vd dc = {family.noise_vds:g}",
                      f"noise v({last}) Vin {NOISE_SWEEP} 1", "setplot noise1",
                      f"write noise_{temperature_index}_{point}.raw", "destroy all"]
        lines.append(f"echo jelsa: temperature {temperature:g} done")
    lines += ["echo jelsa: end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Run logs

LOG_LINES = [re.compile(pattern) for pattern in (
    r"",
    r"Note: Compatibility modes selected: .*",
    r"Circuit: \* jelsa tables .*",
    r"option SCALE: Scale is set to 1e-06 for instance and model parameters",
    r"Doing analysis at TEMP = \S+ and TNOM = \S+",
    r"Using (SPARSE 1\.3|KLU) as Direct Linear Solver",
    r"No\. of Data Rows : \d+",
    r'binary raw file "[\w.]+"',
    r"Note: Simulation executed from \.control section",
    r"(Reference value\s*:\s*\S+\s*)+",
    r"jelsa: (start|end|temperature \S+ done)",
)]


def check_log(text, temperatures):
    """Fail on any line that a good run does not print, and on a run that ended early."""
    lines = [line.strip() for line in text.replace("\r", "\n").split("\n")]
    for line in lines:
        if not any(pattern.fullmatch(line) for pattern in LOG_LINES):
            raise TablesError(f"ngspice printed an unparsed line: '{line[:160]}'")
    markers = ["jelsa: start", *(f"jelsa: temperature {value:g} done" for value in temperatures), "jelsa: end"]
    for marker in markers:
        if marker not in lines:
            raise TablesError(f"the run ended before '{marker}'")


def log_tail(path, count=8):
    try:
        lines = path.read_text(errors="replace").strip().split("\n")
    except OSError:
        return "(no log)"
    return " | ".join(line.strip() for line in lines[-count:])


# Parsing

def read_sweep(path, family):
    vectors = rawfile.read_one(path)
    vgs, vds = family.axis("vgs"), family.axis("vds")
    shape = (len(vds), len(vgs))
    sweep = vectors.get("v(v-sweep)")
    drain = vectors.get("v(d)")
    if sweep is None or drain is None or sweep.size != vgs.size * vds.size:
        raise TablesError(f"{path.name}: the sweep does not cover the {vds.size} x {vgs.size} grid")
    if not (np.allclose(sweep.reshape(shape), vgs[None, :], atol=1e-6)
            and np.allclose(drain.reshape(shape), vds[:, None], atol=1e-6)):
        raise TablesError(f"{path.name}: the sweep points are not the grid's")

    lengths, bodies = len(family.lengths), len(family.axis("vsb"))
    table = np.empty((len(QUANTITIES), len(family.devices), lengths, bodies, *shape))
    for index, device in enumerate(family.devices):
        for length in range(lengths):
            for body in range(bodies):
                name = instance(index, length, body)
                raw = {}
                for parameter in RAW_PARAMETERS:
                    vector_name = f"@m.{name}.msky130_fd_pr__{device}[{parameter}]"
                    found = [vectors[name] for name in (vector_name, f"i({vector_name})", f"v({vector_name})")
                             if name in vectors]
                    if not found:
                        raise TablesError(f"{path.name}: vector {vector_name} is missing")
                    raw[parameter] = found[0].reshape(shape)
                table[:, index, length, body] = combine(raw)
    if not np.all(np.isfinite(table)):
        raise TablesError(f"{path.name}: the sweep holds values that are not finite")
    return table


def combine(raw):
    """Table quantities from the device's own figures, with the overlap and junction capacitances added.

    BSIM4 reports cgs and cgd as derivatives of the gate charge (negative) and leaves the overlap
    capacitances out of cgg, cgs, cgd and cdd, so they are added here. PMOS currents and voltages
    are stored as magnitudes.
    """
    return np.stack([
        np.abs(raw["id"]),
        np.abs(raw["gm"]),
        np.abs(raw["gds"]),
        np.abs(raw["gmbs"]),
        raw["cgg"] + raw["cgso"] + raw["cgdo"],
        -raw["cgs"] + raw["cgso"],
        -raw["cgd"] + raw["cgdo"],
        raw["cdd"] + raw["cgdo"] + raw["capbd"],
        np.abs(raw["vth"]),
        np.abs(raw["vdsat"]),
    ])


def read_noise(path, family):
    """Total and flicker drain-current noise densities (A^2/Hz) of every device at one bias point."""
    vectors = rawfile.read_one(path)
    frequency = vectors.get("frequency")
    if frequency is None or frequency.size != NOISE_POINTS or abs(frequency[0] - 1) > 1e-9:
        raise TablesError(f"{path.name}: the noise run does not cover 1 Hz to 1 GHz in {NOISE_POINTS} points")
    lengths, bodies = len(family.lengths), len(family.axis("vsb"))
    noise = np.empty((2, len(family.devices), lengths, bodies, NOISE_POINTS))
    for index, device in enumerate(family.devices):
        for length in range(lengths):
            for body in range(bodies):
                base = f"onoise.m.{instance(index, length, body)}.msky130_fd_pr__{device}"
                if base not in vectors or f"{base}.1overf" not in vectors:
                    raise TablesError(f"{path.name}: vector {base} is missing")
                noise[0, index, length, body] = vectors[base].real ** 2
                noise[1, index, length, body] = vectors[f"{base}.1overf"].real ** 2
    if not np.all(np.isfinite(noise)):
        raise TablesError(f"{path.name}: the noise holds values that are not finite")
    return noise


# Corner runs

def spiceinit():
    return "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def run_corner(kit, family, corner, temperatures, folder, models=None, options=OPTIONS):
    """Run one corner in its own folder and write its arrays there. Returns the run's times."""
    folder = Path(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "sweep.sp").write_text(deck(kit, family, corner, temperatures, models, options))

    # Run ngspice with one thread, and time its CPU use
    start, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    log = folder / "sweep.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if done.returncode != 0:
        raise TablesError(f"ngspice failed at {corner} (exit {done.returncode}): {log_tail(log)}")
    check_log(log.read_text(errors="replace"), temperatures)
    collect(family, corner, temperatures, folder)
    return {"corner": corner, "seconds": round(seconds, 2), "cpu_seconds": round(cpu, 2)}


def collect(family, corner, temperatures, folder):
    # Read the sweeps and noise points into arrays, then drop the raw files
    table = np.stack([read_sweep(folder / f"dc_{index}.raw", family) for index in range(len(temperatures))], axis=1)
    noise = np.stack([
        np.stack([read_noise(folder / f"noise_{index}_{point}.raw", family)
                  for point in range(len(family.noise_vgs))], axis=-2)
        for index in range(len(temperatures))], axis=1)
    np.save(folder / f"{corner}.npy", table.astype(np.float32))
    np.save(folder / f"{corner}-noise.npy", noise)
    for path in folder.glob("*.raw"):
        path.unlink()


def _run_corner_job(arguments):
    try:
        return run_corner(*arguments)
    except (TablesError, rawfile.RawError, OSError) as error:
        raise TablesError(str(error)) from None


# Cache

def checksum(path):
    with open(path, "rb") as stream:
        if os.fstat(stream.fileno()).st_size == 0:
            return zlib.crc32(b"")
        with mmap.mmap(stream.fileno(), 0, access=mmap.ACCESS_READ) as view:
            return zlib.crc32(view)


def remove_stale_staging(root):
    for folder in root.glob(".staging-*"):
        pid = folder.name.rsplit("-", 1)[-1]
        if pid.isdigit() and not _alive(int(pid)):
            shutil.rmtree(folder, ignore_errors=True)


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def build(kit, family, corners=CORNERS, temperatures=TEMPERATURES, jobs=None, report=print):
    """Sweep every corner side by side and move the finished table into the cache in one step."""
    settings = settings_of(kit, family, corners, temperatures)
    key = key_of(settings)
    final = table_folder(settings, key)
    root = final.parent
    made = [folder for folder in (root.parent, root) if not folder.exists()]
    root.mkdir(parents=True, exist_ok=True)
    remove_stale_staging(root)
    staging = root / f".staging-{final.name}-{os.getpid()}"
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir()

    try:
        runs = {}
        start = time.monotonic()
        workers = max(1, min(jobs or len(os.sched_getaffinity(0)), len(corners)))
        with ProcessPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(_run_corner_job, (kit, family, corner, temperatures, staging / "runs" / corner))
                       for corner in corners]
            try:
                for future in as_completed(futures):
                    result = future.result()
                    runs[result["corner"]] = result
                    report(f"tables {family.name}: {result['corner']} done in {result['seconds']:.1f} s "
                           f"({result['cpu_seconds']:.1f} CPU-s), {len(runs)} of {len(corners)}")
            except BaseException:
                pool.shutdown(cancel_futures=True)
                raise

        # Move the arrays up, keep each run's deck and log, and write the index last
        files = {}
        for corner in corners:
            for name in (f"{corner}.npy", f"{corner}-noise.npy"):
                (staging / "runs" / corner / name).rename(staging / name)
                files[name] = {"bytes": (staging / name).stat().st_size, "crc32": checksum(staging / name)}
        meta = dict(settings, key=key, files=files, runs=[runs[corner] for corner in corners],
                    wall_seconds=round(time.monotonic() - start, 2))
        (staging / "meta.json").write_text(json.dumps(meta, indent=1) + "\n")
        try:
            staging.rename(final)
        except OSError:
            if not (final / "meta.json").is_file():
                raise
            shutil.rmtree(staging)
    except BaseException:
        shutil.rmtree(staging, ignore_errors=True)
        for folder in reversed(made):
            try:
                folder.rmdir()
            except OSError:
                pass
        raise
    return final


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="jelsa tables", description="Build the gm/ID tables from the kit models.")
    add_arguments(parser)
    return run(parser.parse_args(argv))


def add_arguments(parser):
    parser.add_argument("--kit", default="sky130A", metavar="NAME", help="PDK variant (default sky130A)")
    parser.add_argument("--devices", default="g5v0d10v5", metavar="FAMILY",
                        help=f"device family: {', '.join(FAMILIES)} (default g5v0d10v5)")
    parser.add_argument("--jobs", type=int, metavar="N", help="corner runs side by side (default: the cores)")
    parser.add_argument("--rebuild", action="store_true", help="sweep again even where the cache holds the table")


def run(arguments):
    from jelsa import lookup

    try:
        family = family_of(arguments.devices)
        if arguments.jobs is not None and arguments.jobs < 1:
            raise TablesError("--jobs must be 1 or more")
        start = time.monotonic()
        settings = settings_of(arguments.kit, family)
        key = key_of(settings)
        folder = table_folder(settings, key)

        # Load a cached table, or sweep
        if folder.exists() and not arguments.rebuild:
            table = lookup.Table(folder, verify=True)
            print(f"tables {family.name}: cached in {folder}, loaded in {time.monotonic() - start:.2f} s")
        else:
            if folder.exists():
                shutil.rmtree(folder)
            print(f"tables {family.name}: sweeping {len(CORNERS)} corners of {arguments.kit} into {folder}")
            folder = build(arguments.kit, family, jobs=arguments.jobs)
            table = lookup.Table(folder, verify=True)
            print(f"tables {family.name}: built in {time.monotonic() - start:.1f} s")
        print(f"tables {family.name}: {table.summary()}")
    except (TablesError, lookup.TableError) as error:
        print(f"jelsa tables: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
