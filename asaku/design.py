"""Design points: reading and checking designs/NAME.toml."""

import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .text import read as read_text

# Models that the generators can draw, and the kinds of entry each needs.
MOS_TYPES = {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"}
CAP_TYPES = {"cap_mim_m3_1"}
RES_TYPES = {"res_xhigh_po_0p35"}
LEAST = {
    "nfet_01v8": {"w": 0.42, "l": 0.15},
    "pfet_01v8": {"w": 0.42, "l": 0.15},
    "nfet_01v8_lvt": {"w": 0.42, "l": 0.35},
    "pfet_01v8_lvt": {"w": 0.42, "l": 0.35},
    "cap_mim_m3_1": {"w": 2.0, "l": 2.0},
    "res_xhigh_po_0p35": {"w": 0.35, "l": 1.0},
}
QUAD_DEVICES = ["M1", "M2", "M1r", "M2r", "S1", "S2", "Cin1", "Cin2", "Cbc1", "Cbc2"]
# Block I loads and RX; the equations need them, the quad does not
LOAD_DEVICES = ["M3", "M4", "M3d", "M4d", "RCM1", "RCM2", "RX"]
# error amplifier targets until A is drawn, and the bias
EA_KEYS = ["a0_db", "gbw_mhz", "out_low_v", "out_high_v", "input_density_ratio"]
MIRRORS = {"plain", "vds_matched"}


class DesignError(ValueError):
    pass


@dataclass
class Device:
    name: str
    type: str
    w: float
    l: float
    fingers: int = 1

    @property
    def model(self):
        return "sky130_fd_pr__" + self.type


@dataclass
class Design:
    path: Path
    cell: str
    kit: str
    ipair_nominal_ua: float
    ib_ua: float
    ratio: int
    dummies: int
    devices: dict
    ea: dict | None = None
    ibias_ua: float | None = None
    mirror: str | None = None
    vref_ua: float | None = None

    def __getitem__(self, name):
        return self.devices[name]


def _number(table, key, where, kind=float, positive=True):
    if key not in table:
        raise DesignError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: '{key}' must be a number, not {value!r}")
    if kind is int and value != int(value):
        raise DesignError(f"{where}: '{key}' must be a whole number, not {value!r}")
    if not math.isfinite(value) or (positive and value <= 0):
        raise DesignError(f"{where}: '{key}' must be a positive number, not {value!r}")
    return kind(value)


def _on_grid(value, where, key):
    if abs(value * 200 - round(value * 200)) > 1e-6:
        raise DesignError(f"{where}: '{key}' = {value} um is off the 5 nm grid")


def kit_root(kit):
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise DesignError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not (path / "libs.tech").is_dir():
        raise DesignError(f"kit '{kit}' is not installed under PDK_ROOT ({root})")
    return path


def load(path, check_kit=True):
    path = Path(path)
    text = read_text(path, "design point", DesignError)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None

    top = data.get("design")
    if not isinstance(top, dict):
        raise DesignError(f"{path}: missing table [design]")
    where = f"{path} [design]"
    for key in ("cell", "kit"):
        if not isinstance(top.get(key), str) or not top[key]:
            raise DesignError(f"{where}: '{key}' must be a name")
    if not top["kit"].startswith("sky130"):
        raise DesignError(f"{where}: kit '{top['kit']}' is not a SKY130 kit")
    if check_kit:
        kit_root(top["kit"])
    ipair = _number(top, "ipair_nominal_ua", where)
    ib = _number(top, "ib_ua", where)
    ratio = _number(top, "ratio", where, int)
    dummies = _number(top, "dummies", where, int)

    table = data.get("device")
    if not isinstance(table, dict):
        raise DesignError(f"{path}: missing tables [device.NAME]")
    devices = {}
    for name in QUAD_DEVICES:
        if name not in table:
            raise DesignError(f"{path}: missing device entry [device.{name}]")
    for name, entry in table.items():
        where = f"{path} [device.{name}]"
        if not isinstance(entry, dict):
            raise DesignError(f"{where}: must be a table")
        if "type" not in entry:
            raise DesignError(f"{where}: missing key 'type'")
        kind = entry["type"]
        if kind not in MOS_TYPES | CAP_TYPES | RES_TYPES:
            raise DesignError(f"{where}: unknown type {kind!r}")
        w = _number(entry, "w", where)
        l = _number(entry, "l", where)
        for key, value in (("w", w), ("l", l)):
            _on_grid(value, where, key)
            if value < LEAST[kind][key] - 1e-9:
                raise DesignError(f"{where}: '{key}' = {value} um is under {LEAST[kind][key]} um for {kind}")
        if kind in RES_TYPES and abs(w - LEAST[kind]["w"]) > 1e-9:
            raise DesignError(f"{where}: 'w' of {kind} is fixed at {LEAST[kind]['w']} um, not {w}")
        fingers = _number(entry, "fingers", where, int) if kind in MOS_TYPES else 1
        devices[name] = Device(name, kind, w, l, fingers)

    design = Design(path, top["cell"], top["kit"], ipair, ib, ratio, dummies, devices)
    _read_ea(data, design)
    _read_bias(data, design)
    _check_quad(design)
    return design


def _optional_table(data, design, name):
    """An optional top-level table as (table or None, its place for messages)."""
    table = data.get(name)
    where = f"{design.path} [{name}]"
    if table is not None and not isinstance(table, dict):
        raise DesignError(f"{where}: must be a table")
    return table, where


def _read_ea(data, design):
    table, where = _optional_table(data, design, "ea")
    if table is None:
        return
    design.ea = {key: _number(table, key, where) for key in EA_KEYS}
    if design.ea["out_low_v"] >= design.ea["out_high_v"]:
        raise DesignError(f"{where}: 'out_low_v' must lie below 'out_high_v'")


def _read_bias(data, design):
    table, where = _optional_table(data, design, "bias")
    if table is None:
        return
    design.ibias_ua = _number(table, "ibias_ua", where)
    design.vref_ua = _number(table, "vref_ua", where)
    if table.get("mirror") not in MIRRORS:
        raise DesignError(f"{where}: 'mirror' must be one of {', '.join(sorted(MIRRORS))}, not {table.get('mirror')!r}")
    design.mirror = table["mirror"]


def require(design, names, why):
    """Raises unless the design point has every named device entry."""
    for name in names:
        if name not in design.devices:
            raise DesignError(f"{design.path}: missing device entry [device.{name}], which {why} needs")


def _check_quad(design):
    m1, m2, r1, r2 = (design[name] for name in ("M1", "M2", "M1r", "M2r"))
    where = str(design.path)
    for device in (m1, m2, r1, r2):
        if device.type != "nfet_01v8_lvt":
            raise DesignError(f"{where}: {device.name} must be nfet_01v8_lvt")
    if (m1.w, m1.l) != (m2.w, m2.l) or (r1.w, r1.l) != (m1.w, m1.l) or (r2.w, r2.l) != (m1.w, m1.l):
        raise DesignError(f"{where}: M1, M2, M1r and M2r must share one unit finger")
    if m1.fingers != m2.fingers:
        raise DesignError(f"{where}: M1 and M2 must have equal fingers")
    if m1.fingers % 4:
        raise DesignError(f"{where}: each quad row is mirrored about its centre, so M1 and M2 need a multiple of 4 fingers, not {m1.fingers}")
    for name in ("S1", "S2"):
        if design[name].type not in MOS_TYPES:
            raise DesignError(f"{where}: {name} must be a transistor")
    for name in ("Cin1", "Cin2", "Cbc1", "Cbc2"):
        if design[name].type != "cap_mim_m3_1":
            raise DesignError(f"{where}: {name} must be cap_mim_m3_1")
