# gm/ID table lookup

import json
import math
from pathlib import Path

import numpy as np

from jelsa import tables

BOLTZMANN = 1.380649e-23
NOISE_QUANTITIES = ("sid_thermal", "sid_flicker", "gamma", "svg_flicker")
UNITS = {"id": "A", "gm": "S", "gds": "S", "gmb": "S", "cgg": "F", "cgs": "F", "cgd": "F", "cdd": "F",
         "vth": "V", "vdsat": "V", "vgs": "V", "ft": "Hz", "w": "um", "sid_thermal": "A^2/Hz",
         "sid_flicker": "A^2/Hz at 1 Hz", "gamma": "", "svg_flicker": "V^2/Hz at 1 Hz"}


class TableError(Exception):
    """A table that is missing or corrupt."""


class OutsideTable(ValueError):
    """A lookup outside the table's grid."""


def open_table(kit="sky130A", family="g5v0d10v5"):
    """The cached table of a device family, which `jelsa tables` must have built."""
    try:
        settings = tables.settings_of(kit, tables.family_of(family))
    except tables.TablesError as error:
        raise TableError(str(error)) from None
    folder = tables.table_folder(settings, tables.key_of(settings))
    if not folder.exists():
        raise TableError(f"no {family} table for {kit} in {folder.parent}: run jelsa tables --kit {kit} --devices {family}")
    return Table(folder)


class Table:
    def __init__(self, folder, verify=False):
        self.folder = Path(folder)
        try:
            self.meta = json.loads((self.folder / "meta.json").read_text())
            family = self.meta["family"]
            self.family = tables.Family(**{name: tuple(value) if isinstance(value, list) else value
                                           for name, value in family.items()})
            self.corners = list(self.meta["corners"])
            self.temperatures = np.array(self.meta["temperatures"], dtype=float)
            files = self.meta["files"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise TableError(f"corrupt table in {self.folder}: meta.json can't be read ({error}); "
                             "remove the folder or run jelsa tables --rebuild") from None
        self.devices = list(self.family.devices)
        self.lengths = np.array(self.family.lengths, dtype=float)
        self.vgs = self.family.axis("vgs")
        self.vds = self.family.axis("vds")
        self.vsb = self.family.axis("vsb")
        self.noise_vgs = np.array(self.family.noise_vgs, dtype=float)
        self._files = files
        self._arrays = {}
        self._shape = (len(tables.QUANTITIES), len(self.temperatures), len(self.devices), len(self.lengths),
                       len(self.vsb), len(self.vds), len(self.vgs))
        self._noise_shape = (2, len(self.temperatures), len(self.devices), len(self.lengths), len(self.vsb),
                             len(self.noise_vgs), tables.NOISE_POINTS)
        if verify:
            for corner in self.corners:
                self._corner(corner)

    def summary(self):
        runs = self.meta.get("runs", [])
        cpu = sum(run.get("cpu_seconds", 0) for run in runs)
        devices = f"{len(self.devices)} device{'s' if len(self.devices) > 1 else ''}"
        return (f"{devices} x {len(self.lengths)} lengths x {len(self.vsb)} VSB x "
                f"{len(self.vds)} VDS x {len(self.vgs)} VGS at {len(self.corners)} corners and "
                f"{len(self.temperatures)} temperatures; swept in {self.meta.get('wall_seconds', 0):.1f} s "
                f"wall and {cpu / 60:.2f} CPU-minutes")

    # Cache files

    def _load(self, name, shape, dtype):
        entry = self._files.get(name)
        path = self.folder / name
        if entry is None:
            raise TableError(f"corrupt table in {self.folder}: meta.json lists no {name}")
        try:
            if path.stat().st_size != entry["bytes"] or tables.checksum(path) != entry["crc32"]:
                raise TableError(f"corrupt table in {self.folder}: {name} does not match its checksum; "
                                 "remove the folder or run jelsa tables --rebuild")
            array = np.load(path, mmap_mode="r")
        except (OSError, ValueError) as error:
            raise TableError(f"corrupt table in {self.folder}: {name} can't be read ({error})") from None
        if array.shape != shape or array.dtype != dtype:
            raise TableError(f"corrupt table in {self.folder}: {name} has shape {array.shape}, expected {shape}")
        return array

    def _corner(self, corner):
        if corner not in self.corners:
            raise OutsideTable(f"corner '{corner}' is not in the table ({', '.join(self.corners)})")
        if corner not in self._arrays:
            self._arrays[corner] = (self._load(f"{corner}.npy", self._shape, np.float32),
                                    self._load(f"{corner}-noise.npy", self._noise_shape, np.float64))
        return self._arrays[corner]

    # Lookup

    def look(self, device, quantity, *, l, vds=None, vsb=0.0, corner="tt", temp=27.0, vgs=None, gm_id=None):
        """A quantity, or the ratio 'a/b' of two, at a bias given by vgs or by gm_id (S/A).

        Quantities: id, gm, gds, gmb, cgg, cgs, cgd, cdd, vth, vdsat, vgs, ft, w (finger width in um), and
        the noise figures sid_thermal, sid_flicker (at 1 Hz), gamma and svg_flicker (gate-referred, at
        1 Hz), which are tabulated at the family's noise VDS only and take no vds. Currents and
        capacitances are for one finger of the family's width. Voltages are magnitudes, source-referred.
        """
        names = quantity.split("/")
        if len(names) > 2 or not all(name in UNITS for name in names):
            raise ValueError(f"unknown quantity '{quantity}' (known: {', '.join(UNITS)}, or a ratio a/b)")
        if (vgs is None) == (gm_id is None):
            raise ValueError("give exactly one of vgs and gm_id")
        if device not in self.devices:
            raise OutsideTable(f"device '{device}' is not in the table ({', '.join(self.devices)})")
        noise = any(name in NOISE_QUANTITIES for name in names)
        if noise and vds is not None:
            raise OutsideTable(f"noise is tabulated at VDS = {self.family.noise_vds:g} V only; give no vds")
        if noise:
            vds = self.family.noise_vds
        if vds is None:
            raise ValueError("give vds")
        table, noise_table = self._corner(corner)
        index = self.devices.index(device)
        where = f"{device} at L {l:g} um, VDS {vds:g} V, VSB {vsb:g} V"

        # Blend the neighbouring grid points of temperature, length, VSB and VDS
        total = 0.0
        for temperature, weight_t in _weights(self.temperatures, temp, "temperature", "degC"):
            for length, weight_l in _weights(self.lengths, l, "length", "um"):
                for body, weight_b in _weights(self.vsb, vsb, "VSB", "V"):
                    for drain, weight_d in _weights(self.vds, vds, "VDS", "V"):
                        curves = table[:, temperature, index, length, body, drain, :]
                        point = _Curve(self.vgs, curves, vgs, gm_id, where)
                        noise_points = noise_table[:, temperature, index, length, body]
                        values = [self._value(point, name, noise_points, curves, temperature, where)
                                  for name in names]
                        value = values[0] / values[1] if len(values) == 2 else values[0]
                        total += weight_t * weight_l * weight_b * weight_d * value
        return float(total)

    def _value(self, point, name, noise, curves, temperature, where):
        if name == "vgs":
            return point.vgs
        if name == "w":
            return self.family.finger
        if name == "ft":
            return point.value("gm") / (2 * math.pi * point.value("cgg"))
        if name in NOISE_QUANTITIES:
            return self._noise(point, name, noise, curves, temperature, where)
        return point.value(name)

    def _noise(self, point, name, noise, curves, temperature, where):
        # Normalise the noise points by gm, and read gamma and the gate-referred flicker density
        # against VGS, along which they change smoothly and which is single-valued, unlike gm/ID
        kelvin = self.temperatures[temperature] + 273.15
        columns = [int(np.argmin(np.abs(self.vgs - gate))) for gate in self.noise_vgs]
        gm_points = np.array([float(curves[tables.QUANTITIES.index("gm"), column]) for column in columns])
        thermal = noise[0, :, -1] - noise[1, :, -1]
        flicker = noise[1, :, 0]
        usable = np.nonzero((gm_points > 0) & (thermal > 0) & (flicker > 0))[0]
        if usable.size < 2:
            raise OutsideTable(f"the noise points of {where} hold no conducting bias")
        gates = self.noise_vgs[usable]
        if not gates[0] - 1e-9 <= point.vgs <= gates[-1] + 1e-9:
            raise OutsideTable(f"VGS {point.vgs:.3f} V (gm/ID {point.gm / point.id:.3g} S/A) is outside the noise "
                               f"points of {where} ({gates[0]:g} to {gates[-1]:g} V)")
        gamma = thermal[usable] / (4 * BOLTZMANN * kelvin * gm_points[usable])
        svg = flicker[usable] / gm_points[usable] ** 2
        gamma_at = float(np.interp(point.vgs, gates, gamma))
        svg_at = float(np.exp(np.interp(point.vgs, gates, np.log(svg))))
        return {
            "gamma": gamma_at,
            "svg_flicker": svg_at,
            "sid_thermal": gamma_at * 4 * BOLTZMANN * kelvin * point.gm,
            "sid_flicker": svg_at * point.gm ** 2,
        }[name]


def _weights(axis, value, name, unit):
    """Grid indices and weights of a linear interpolation along one axis."""
    value = float(value)
    low, high = float(axis[0]), float(axis[-1])
    tolerance = 1e-9 * max(1.0, abs(high - low))
    if not math.isfinite(value) or value < low - tolerance or value > high + tolerance:
        raise OutsideTable(f"{name} {value:g} {unit} is outside the table ({low:g} to {high:g} {unit})")
    exact = np.nonzero(np.abs(axis - value) <= tolerance)[0]
    if exact.size:
        return [(int(exact[0]), 1.0)]
    upper = int(np.searchsorted(axis, value))
    fraction = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
    return [(upper - 1, 1.0 - fraction), (upper, fraction)]


class _Curve:
    """The quantities of one grid point of L, VSB, VDS and temperature along VGS, at one VGS."""

    def __init__(self, axis, curves, vgs, gm_id, where):
        self.axis = axis
        self.curves = curves
        if vgs is not None:
            vgs = float(vgs)
            if not axis[0] - 1e-9 <= vgs <= axis[-1] + 1e-9:
                raise OutsideTable(f"VGS {vgs:g} V is outside the table ({axis[0]:g} to {axis[-1]:g} V)")
            self.vgs = vgs
        else:
            self.vgs = self._solve(float(gm_id), where)
        self.gm = self.value("gm")
        self.id = self.value("id")

    def value(self, name, vgs=None):
        row = self.curves[tables.QUANTITIES.index(name)]
        return _hermite(self.axis, row, self.vgs if vgs is None else vgs)

    def _solve(self, target, where):
        gm = np.asarray(self.curves[tables.QUANTITIES.index("gm")], dtype=float)
        current = np.asarray(self.curves[tables.QUANTITIES.index("id")], dtype=float)

        # Ignore the leakage-level currents at the bottom of the sweep
        conducting = current > 1e-12 * max(float(current.max()), 1e-30)
        if not conducting[-1]:
            raise OutsideTable(f"{where} does not conduct at the top of the sweep")
        start = int(np.nonzero(~conducting)[0][-1]) + 1 if not conducting.all() else 0
        ratio = np.zeros_like(gm)
        ratio[start:] = gm[start:] / current[start:]
        highest = float(ratio[start:].max())
        if not math.isfinite(target) or not ratio[-1] <= target <= highest:
            raise OutsideTable(f"gm/ID {target:g} S/A is outside the table for {where} "
                               f"({ratio[-1]:.3g} to {highest:.3g} S/A)")

        # Take the crossing at the highest VGS, because gm/ID can rise again below a kink at picoamp
        # currents, and bisect between its two grid points on the interpolated gm and ID
        below = int(np.nonzero(ratio[start:] >= target)[0][-1]) + start
        if below == len(ratio) - 1:
            return float(self.axis[-1])
        low, high = float(self.axis[below]), float(self.axis[below + 1])
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.value("gm", middle) / self.value("id", middle) >= target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def _hermite(axis, row, x):
    """Cubic Hermite interpolation along VGS, on the logarithm where the four points around x are positive."""
    count = len(axis)
    upper = min(max(int(np.searchsorted(axis, x)), 1), count - 1)
    span = range(max(upper - 2, 0), min(upper + 2, count))
    values = np.array([float(row[index]) for index in span])
    use_log = bool(np.all(values > 0))

    def at(index):
        value = float(row[index])
        return math.log(value) if use_log else value

    def slope(index):
        before, after = max(index - 1, 0), min(index + 1, count - 1)
        return (at(after) - at(before)) / (axis[after] - axis[before])

    x0, x1 = float(axis[upper - 1]), float(axis[upper])
    step = x1 - x0
    t = (x - x0) / step
    y = ((2 * t ** 3 - 3 * t ** 2 + 1) * at(upper - 1) + (t ** 3 - 2 * t ** 2 + t) * step * slope(upper - 1)
         + (-2 * t ** 3 + 3 * t ** 2) * at(upper) + (t ** 3 - t ** 2) * step * slope(upper))
    return math.exp(y) if use_log else y
