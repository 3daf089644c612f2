# Naive table sweep, for timing

import argparse
import dataclasses
import os
import resource
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from jelsa import tables

LOADERS = ("lib", "include")


def naive_models(kit, corner, loader):
    """Model cards of one run: the kit's library section through .lib, or the corner's files as the table uses them."""
    if loader == "include":
        return tables.model_lines(kit, corner)
    library = tables.model_folder(kit).parent / "sky130.lib.spice"
    if not library.is_file():
        raise tables.TablesError(f"{library} is missing")
    return [f".lib {library} {corner}"]


def naive_jobs(kit, family, loader, folder):
    """One run per length, corner and temperature, each loading the models itself."""
    jobs = []
    for corner in tables.CORNERS:
        models = naive_models(kit, corner, loader)
        for temperature in tables.TEMPERATURES:
            for index, length in enumerate(family.lengths):
                part = dataclasses.replace(family, lengths=(length,))
                run_folder = Path(folder) / f"{corner}_{temperature:g}_{index}"
                jobs.append((kit, part, corner, (temperature,), run_folder, models))
    return jobs


def _run(arguments):
    try:
        return tables.run_corner(*arguments)
    except (tables.TablesError, OSError) as error:
        raise tables.TablesError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jelsa.tabletiming",
                                     description="Time the table sweep run the naive way, one ngspice run per "
                                                 "length, corner and temperature.")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--devices", default="g5v0d10v5")
    parser.add_argument("--loader", choices=LOADERS, default="lib",
                        help="lib: .lib on the kit's combined sky130.lib.spice; include: the corner's model files")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)

    try:
        family = tables.family_of(arguments.devices)
        with tempfile.TemporaryDirectory(prefix="jelsa-naive-") as folder:
            jobs = naive_jobs(arguments.kit, family, arguments.loader, folder)
            print(f"naive sweep of {family.name}: {len(jobs)} runs, models through {arguments.loader}, "
                  f"{arguments.jobs} side by side")

            # Run every job and add up the CPU time of the workers and their ngspice runs
            start = time.monotonic()
            done = 0
            with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
                for future in as_completed([pool.submit(_run, job) for job in jobs]):
                    future.result()
                    done += 1
                    if done % 10 == 0 or done == len(jobs):
                        print(f"naive sweep: {done} of {len(jobs)} runs after {time.monotonic() - start:.0f} s")
            wall = time.monotonic() - start
    except tables.TablesError as error:
        print(f"tabletiming: {error}", file=sys.stderr)
        return 2

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"naive sweep of {family.name}: {wall:.1f} s wall, {cpu / 60:.2f} CPU-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
