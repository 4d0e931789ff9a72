"""ngspice runs at the specification's corners: one folder and one thread per run."""

import argparse
import math
import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import tools

LIMITS = Path("signoff/fgamp.limits.toml")
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
# kit file names for the res and cap corners
RES = {"typical": "nom", "high": "high", "low": "low"}
# ngspice processes at once on this machine
MOST_AT_ONCE = 3
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|failed|could not find|no such|unknown", re.IGNORECASE)
# lines that ngspice prints on a good run and that ERROR would take for failures
BENIGN = re.compile(r"^\s*(Note:|Warning:)|^\s*$")


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typical"
    cap: str = "typical"


def corners(limits=LIMITS):
    """The [[corner]] tables of a limits file, in its order."""
    path = Path(limits)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SpiceError(f"{path}: cannot read the corners ({error.strerror})") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: not a limits file ({error})") from None
    found = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                            entry.get("res", "typical"), entry.get("cap", "typical"))
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{path}: corner {entry.get('name', '?')} is incomplete ({error})") from None
        if corner.process not in ("tt", "ss", "ff", "sf", "fs") or corner.res not in RES or corner.cap not in RES:
            raise SpiceError(f"{path}: corner {corner.name} names an unknown process, res or cap corner")
        found.append(corner)
    if not found:
        raise SpiceError(f"{path}: no [[corner]] tables")
    return found


def corner(name, limits=LIMITS):
    for each in corners(limits):
        if each.name == name:
            return each
    raise SpiceError(f"{limits}: no corner named {name!r}")


def header(corner, pdk_root=None, seed=1, mismatch=False):
    """Model section of one corner, in the order signoff writes it. With mismatch, the kit's mismatch
    models are on and seed draws the sample."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
    kit = root / "sky130A" / "libs.tech" / "combined"
    if not (kit / "continuous").is_dir():
        raise SpiceError(f"no sky130A models under PDK_ROOT ({root})")
    res, cap = RES[corner.res], RES[corner.cap]
    rescap = f"res_{corner.res}__cap_{corner.cap}"
    lines = [f"* {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, res {corner.res}, cap {corner.cap}"]
    lines += [f".param {name}={value}" for name, value in
              (("MC_MM_SWITCH", int(mismatch)), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
               ("process_mc_factor", 1), ("mismatch_factor", 1))]
    files = [f"continuous/parameters_fet_{corner.process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{part}.spice" for part in
              ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {kit / name}" for name in files]
    lines += [f".option seed={seed}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def figures(text):
    """Every 'name = number' line of a log. A name printed twice is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), float(match.group(2))
        # an exponent past the float range
        if not math.isfinite(value):
            continue
        if name in found:
            raise SpiceError(f"figure {name} printed twice")
        found[name] = value
    return found


def failures(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line) and not BENIGN.match(line)]


def run(deck, folder, expect=(), timeout=900):
    """Runs one deck in its own folder. Returns its figures; raises on any failure or missing figure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = tools.call(["ngspice", "-b", "run.sp"], folder, "run.log", timeout, SpiceError, env)
    log = done.stdout + done.stderr
    bad = failures(log)
    if done.returncode != 0 or bad:
        first = bad[0] if bad else f"exit status {done.returncode}"
        raise SpiceError(f"{folder / 'run.log'}: {first}")
    found = figures(done.stdout)
    missing = [name for name in expect if name.lower() not in found]
    if missing:
        raise SpiceError(f"{folder / 'run.log'}: no figure {', '.join(missing)}")
    return found


def jobs(text):
    """argparse type of a --jobs option: 1 to MOST_AT_ONCE ngspice runs."""
    value = int(text)
    if not 1 <= value <= MOST_AT_ONCE:
        raise argparse.ArgumentTypeError(f"between 1 and {MOST_AT_ONCE} ngspice runs at once, not {value}")
    return value


def each(function, items, jobs, what, key=lambda item: item.name, error=SpiceError):
    """function(item) for every item, at most jobs (and never more than MOST_AT_ONCE) at a time.
    Returns {key(item): result} in the order given; raises error naming every item that failed."""
    items = list(items)
    if not items:
        raise error(f"{what}: nothing to run")
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, MOST_AT_ONCE))) as pool:
        futures = {key(item): pool.submit(function, item) for item in items}
    failed = [f"{name}: {future.exception()}" for name, future in futures.items() if future.exception()]
    if failed:
        raise error(f"{what} failed at {len(failed)} of {len(items)}: " + "; ".join(failed))
    return {name: future.result() for name, future in futures.items()}
