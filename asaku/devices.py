"""Device parameters per corner from the characterisation tables in asaku/data/."""

import bisect
import csv
import math
from dataclasses import dataclass
from pathlib import Path

from .design import LEAST
from .text import read as read_text

DATA = Path(__file__).parent / "data"
MOS_FILE = "sky130_devices.csv"
RESISTOR_FILE = "sky130_resistors.csv"
SWITCH_FILE = "sky130_switches.csv"

MOS_KEYS = ["corner", "model", "w_um", "l_um", "vds_v", "density_ua_um"]
MOS_VALUES = ["vgs_v", "gm_id", "gds_id", "vdsat_v", "cgg_ff_um2", "cgd_ff_um", "cdd_ff_um"]
RESISTOR_KEYS = ["corner", "model"]
RESISTOR_VALUES = ["ohm_per_um", "end_ohm"]
SWITCH_KEYS = ["corner", "model", "w_um", "l_um"]
SWITCH_VALUES = ["c_off_ff"]
TEXT = {"corner", "model"}

# Lookups that land within this fraction of a grid edge are taken as on it.
EDGE = 1e-9
# a device's W and L must match a characterised geometry this closely, in um
SIZE_MATCH = 1e-6
RECHARACTERISE = "run `make devices` after a change of sizes"


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class MosPoint:
    vgs: float
    gm_id: float
    gds_id: float
    vdsat: float
    cgg_ff_um2: float
    cgd_ff_um: float
    cdd_ff_um: float


def read(path, keys, values):
    """Rows of one table as {key tuple: values}, checked for form, numbers and duplicates."""
    path = Path(path)
    text = read_text(path, "table", TableError)
    numbered = [(number, line) for number, line in enumerate(text.splitlines(), 1)
                if line.strip() and not line.lstrip().startswith("#")]
    if not numbered:
        raise TableError(f"{path}: empty table, no header line")
    return parse(path, numbered, keys, values)


def parse(path, numbered, keys, values):
    header_line, header = numbered[0][0], next(csv.reader([numbered[0][1]]))
    header = [name.strip() for name in header]
    missing = [name for name in keys + values if name not in header]
    if missing:
        raise TableError(f"{path}:{header_line}: no column {', '.join(missing)}")
    rows, first_seen = {}, {}
    for number, line in numbered[1:]:
        fields = [field.strip() for field in next(csv.reader([line]))]
        if len(fields) != len(header):
            raise TableError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        entry = dict(zip(header, fields))
        key = tuple(entry[name] if name in TEXT else number_of(path, number, name, entry[name])
                    for name in keys)
        if key in rows:
            raise TableError(f"{path}:{number}: duplicates line {first_seen[key]} ({', '.join(map(str, key))})")
        rows[key] = tuple(number_of(path, number, name, entry[name]) for name in values)
        first_seen[key] = number
    if not rows:
        raise TableError(f"{path}: no rows under the header")
    return rows


def number_of(path, line, column, text):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{path}:{line}: {column} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise TableError(f"{path}:{line}: {column} is not finite ({text!r})")
    return value


class MosGrid:
    """One corner and geometry: values on the full product of VDS and density."""

    def __init__(self, path, corner, model, w, l, points):
        self.name = f"{corner} {model} {w:g}/{l:g}"
        self.drains = sorted({vds for vds, _ in points})
        self.densities = sorted({density for _, density in points})
        if self.densities[0] <= 0 or w <= 0 or l <= 0:
            raise TableError(f"{path}: {self.name} has a width, length or density that is not positive")
        for vds in self.drains:
            for density in self.densities:
                if (vds, density) not in points:
                    raise TableError(f"{path}: no row for {self.name}, VDS {vds:g} V, "
                                     f"{density:g} uA/um, so the grid is incomplete")
        self.points = points

    def at(self, vds, density):
        vds_side = bracket(self.drains, vds, f"{self.name}: VDS {vds:g} V", "V")
        density_side = bracket(self.densities, density, f"{self.name}: density {density:g} uA/um", "uA/um",
                               scale=math.log)
        total = [0.0] * len(MOS_VALUES)
        for vds_grid, vds_weight in vds_side:
            for density_grid, density_weight in density_side:
                weight = vds_weight * density_weight
                values = self.points[(vds_grid, density_grid)]
                total = [sum_ + weight * value for sum_, value in zip(total, values)]
        return MosPoint(*total)


def geometry_name(model, w, l):
    return f"{model} {w:g}/{l:g}"


def same_size(value, grid):
    return abs(value - grid) <= SIZE_MATCH * (1 + EDGE)


def bracket(grid, value, what, unit, scale=lambda x: x):
    """Grid neighbours of a value with their linear weights; raises outside the grid."""
    low, high = grid[0], grid[-1]
    span = f"{low:g} to {high:g} {unit}"
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{what} is not a finite number (the table covers {span})")
    slack = EDGE * max(abs(low), abs(high))
    if value < low - slack or value > high + slack:
        raise TableError(f"{what} is outside the table ({span})")
    value = min(max(value, low), high)
    if len(grid) == 1:
        return [(grid[0], 1.0)]
    upper = min(max(bisect.bisect_right(grid, value), 1), len(grid) - 1)
    left, right = grid[upper - 1], grid[upper]
    fraction = (scale(value) - scale(left)) / (scale(right) - scale(left))
    return [(left, 1.0 - fraction), (right, fraction)]


class Table:
    def __init__(self, mos, resistors, switches, paths):
        self.paths = paths
        self.grids = {}
        by_device = {}
        for (corner, model, w, l, vds, density), values in mos.items():
            by_device.setdefault((corner, model, w, l), {})[(vds, density)] = values
        for (corner, model, w, l), points in by_device.items():
            self.grids[(corner, model, w, l)] = MosGrid(paths[0], corner, model, w, l, points)
        self.check_geometries()
        self.resistors = resistors
        self.switches = switches

    def check_geometries(self):
        """Every corner of the MOS table holds the same geometries."""
        every = {key[1:] for key in self.grids}
        for corner in sorted({key[0] for key in self.grids}):
            missing = sorted(every - set(self.geometries(corner)))
            if missing:
                raise TableError(f"{self.paths[0]}: no rows for {geometry_name(*missing[0])} at {corner}, "
                                 "which other corners have, so the table is incomplete")

    def geometries(self, corner):
        """(model, W, L) of every characterised geometry at a corner, sorted."""
        return sorted(key[1:] for key in self.grids if key[0] == corner)

    def known(self, corner, model, entries, path):
        corners = sorted({key[0] for key in entries})
        if corner not in corners:
            raise TableError(f"{path}: no corner {corner!r} (the table has {', '.join(corners)})")
        models = sorted({key[1] for key in entries if key[0] == corner})
        if model not in models:
            raise TableError(f"{path}: no model {model!r} at {corner} (the table has {', '.join(models)})")

    def grid(self, corner, model, w, l):
        self.known(corner, model, self.grids, self.paths[0])
        for name, size in (("W", w), ("L", l)):
            if not isinstance(size, (int, float)) or not math.isfinite(size):
                raise TableError(f"{corner} {model}: {name} {size!r} um is not a finite number")
        for (grid_corner, grid_model, grid_w, grid_l), grid in self.grids.items():
            if (grid_corner, grid_model) == (corner, model) and same_size(w, grid_w) and same_size(l, grid_l):
                return grid
        listed = ", ".join(geometry_name(*geometry) for geometry in self.geometries(corner))
        raise TableError(f"{self.paths[0]}: no {geometry_name(model, w, l)} um at {corner}. The table holds "
                         f"only the geometries of the design point it was made for ({listed}), so "
                         f"{RECHARACTERISE}")

    def mos(self, corner, model, l, density, vds, *, w):
        return self.grid(corner, model, w, l).at(vds, density)

    def density_range(self, corner, model, w, l):
        densities = self.grid(corner, model, w, l).densities
        return densities[0], densities[-1]

    def vds_range(self, corner, model, w, l):
        drains = self.grid(corner, model, w, l).drains
        return drains[0], drains[-1]

    def resistance(self, corner, model, l):
        return sum(self.resistance_parts(corner, model, l))

    def resistance_parts(self, corner, model, l):
        """(body, both ends) in ohm."""
        self.known(corner, model, self.resistors, self.paths[1])
        least = LEAST.get(model, {}).get("l", 0.0)
        if not isinstance(l, (int, float)) or not math.isfinite(l) or l < least or l <= 0:
            raise TableError(f"{corner} {model}: length {l!r} um is below the least drawn length "
                             f"({least:g} um) or not a number")
        per_um, end = self.resistors[(corner, model)]
        return per_um * l, end

    def switch(self, corner, model, w, l):
        self.known(corner, model, self.switches, self.paths[2])
        sizes = {(key[2], key[3]): values for key, values in self.switches.items()
                 if key[:2] == (corner, model)}
        for (w_grid, l_grid), (capacitance,) in sizes.items():
            if math.isclose(w, w_grid, rel_tol=EDGE) and math.isclose(l, l_grid, rel_tol=EDGE):
                return capacitance
        listed = ", ".join(f"{w_grid:g}/{l_grid:g}" for w_grid, l_grid in sorted(sizes))
        raise TableError(f"{self.paths[2]}: no {model} of W/L {w:g}/{l:g} um at {corner} (the table has {listed})")


def read_mos(path):
    return read(path, MOS_KEYS, MOS_VALUES)


def read_resistors(path):
    return read(path, RESISTOR_KEYS, RESISTOR_VALUES)


def read_switches(path):
    return read(path, SWITCH_KEYS, SWITCH_VALUES)


def load(path=None):
    """The three tables of one folder, by default the package's own."""
    folder = Path(path) if path is not None else DATA
    paths = [folder / MOS_FILE, folder / RESISTOR_FILE, folder / SWITCH_FILE]
    return Table(read_mos(paths[0]), read_resistors(paths[1]), read_switches(paths[2]), paths)
