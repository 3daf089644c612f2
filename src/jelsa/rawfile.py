# ngspice raw file reader

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return the plots of a binary ngspice raw file as a list of (plot name, {vector name: array})."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error.strerror})") from None
    if not data:
        raise RawError(f"{path}: empty raw file")

    plots = []
    offset = 0
    while offset < len(data):
        plot, offset = _read_plot(path, data, offset)
        plots.append(plot)
    return plots


def read_one(path):
    """Return the vectors of a raw file that must hold exactly one plot."""
    plots = read(path)
    if len(plots) != 1:
        raise RawError(f"{path}: expected one plot, found {len(plots)}")
    return plots[0][1]


def _read_plot(path, data, offset):
    header = {}
    names = []

    # Read the header lines up to the data marker
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = data[offset:end].decode("ascii", "replace")
        offset = end + 1
        if line.strip() in ("Binary:", "Values:"):
            marker = line.strip()
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: unparsed header line '{line}'")
        header[key.strip()] = value.strip()
        if key.strip() == "Variables":
            count = _count(path, header, "No. Variables")
            for _ in range(count):
                end = data.find(b"\n", offset)
                words = data[offset:end].decode("ascii", "replace").split()
                offset = end + 1
                if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                    raise RawError(f"{path}: garbled variable line {len(names)}")
                names.append(words[1])

    # Check the header before reading the numbers
    if marker != "Binary:":
        raise RawError(f"{path}: only binary raw files are read (write them with set filetype=binary)")
    flags = header.get("Flags", "")
    if flags.split()[:1] not in (["real"], ["complex"]):
        raise RawError(f"{path}: unknown flags '{flags}'")
    count = _count(path, header, "No. Variables")
    points = _count(path, header, "No. Points")
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, header says {count}")
    width = 2 if flags.startswith("complex") else 1
    size = points * count * width * 8
    if offset + size > len(data):
        raise RawError(f"{path}: data is cut short ({len(data) - offset} of {size} bytes)")

    # Read the numbers, one row per point
    values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=offset)
    values = values.reshape(points, count * width)
    if width == 2:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    vectors = {name: values[:, index].copy() for index, name in enumerate(names)}
    return (header.get("Plotname", ""), vectors), offset + size


def _count(path, header, key):
    text = header.get(key)
    if text is None or not text.isdigit():
        raise RawError(f"{path}: header has no valid '{key}'")
    return int(text)
