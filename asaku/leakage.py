"""Drain junction leakage by hand, from the junction parameters of the kit's BSIM4 cards."""

import math
import re
from dataclasses import dataclass, replace

from . import kit, netlist, spice
from .layout import junctions

# Boltzmann constant over charge and the Celsius offset, as BSIM4 and ngspice take them
BOLTZMANN_Q = 8.617087e-5
KELVIN = 273.15
PREFIX = kit.PREFIX
# the junction equations hold for a reverse bias at least this far below BVS
BREAKDOWN_MARGIN = 1.0
# hand and simulated leakage must agree within this factor
AGREEMENT = 2.0
# the kit's netlists are in um (.option scale=1u); its cards are in m
UM = 1e-6
# gmin of the leakage bench, far below ngspice's default (see the template)
BENCH_GMIN = 1e-18

CORNER_NAME = re.compile(r"\{\s*(\w+)\s*\}")
# a drain-side parameter that a card may give; without it the source-side value holds
DRAIN_SIDE = {"jss": "jsd", "jsws": "jswd", "jswgs": "jswgd", "njs": "njd", "xtis": "xtid", "bvs": "bvd"}
# parameters that every card must give, because their BSIM4 defaults would pass unnoticed
REQUIRED = ("jss", "jsws", "njs", "xtis", "tnom", "permod", "diomod", "tempmod", "bvs")
# the junction width terms of dwj that the hand equation leaves out
WIDTH_TERMS = ("wlc", "wwc", "wwlc")


class LeakageError(ValueError):
    pass


@dataclass(frozen=True)
class Junction:
    """Drain junction parameters of one bin. Densities at tnom in A/um2 and A/um, weff_cj in um."""
    card: str
    area_density: float
    sidewall_density: float
    gate_edge_density: float
    emission: float
    temperature_exponent: float
    tnom: float
    perimeter_mode: int
    weff_cj: float
    breakdown: float


def cards(model, pdk_root=None):
    """{bin name: {parameter: text}} of the binned model that the subcircuit's transistor line names."""
    path, name, lines = kit.subcircuit(model, pdk_root)
    devices = [line.split() for line in lines if line[:1] in ("M", "m") and len(line.split()) > 5]
    if len(devices) != 1:
        raise kit.KitError(f"{path}: subcircuit {name} has no single transistor line")
    base = devices[0][5]
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[:1] == [".model"]:
            current = words[1] if re.fullmatch(rf"{re.escape(base)}\.\d+", words[1]) else None
            if current:
                found[current] = {}
        elif current and line.startswith("+"):
            found[current].update((key.lower(), value) for key, value in kit.PARAMETER.findall(line[1:]))
        elif current and not line.startswith("*"):
            current = None
    if not found:
        raise kit.KitError(f"{path}: subcircuit {name} has no bins of {base}")
    return path, found


def number(card, name, where, process=None, pdk_root=None, default=None):
    """A card value as a float. A {name} value is a corner parameter, read from the process's parameter file."""
    text = card.get(name)
    if text is None:
        if default is None:
            raise kit.KitError(f"{where}: no {name}")
        return default
    try:
        return float(text)
    except ValueError:
        pass
    match = CORNER_NAME.fullmatch(text)
    if not match or process is None:
        raise kit.KitError(f"{where}: {name} = {text} is neither a number nor a corner parameter")
    parameters = kit.model_file(f"parameters_fet_{process}.spice", pdk_root)
    return kit.corner_parameter(parameters.read_text(), match.group(1), parameters)


def holds(card, where, w, l):
    """Whether the bin's lmin..lmax and wmin..wmax hold W and L (um), each bound counted in."""
    def inside(size, low, high):
        edge = math.isclose(size, low, rel_tol=1e-9) or math.isclose(size, high, rel_tol=1e-9)
        return edge or low <= size <= high
    bounds = [number(card, name, where) for name in ("lmin", "lmax", "wmin", "wmax")]
    return inside(l * UM, *bounds[:2]) and inside(w * UM, *bounds[2:])


def drain(card, path, name, w, process, pdk_root=None):
    """Junction of one bin, drain side."""
    where = f"{path}: {name}"

    def value(parameter, default=None):
        side = DRAIN_SIDE.get(parameter)
        if side in card:
            return number(card, side, where, process, pdk_root)
        return number(card, parameter, where, process, pdk_root, default)

    missing = [parameter for parameter in REQUIRED if parameter not in card]
    if missing:
        raise kit.KitError(f"{where}: no {', '.join(missing)}")
    if value("tempmod") not in (0, 1):
        raise kit.KitError(f"{where}: tempmod {value('tempmod'):g}, the hand equation takes 0 or 1")
    if value("diomod") not in (0, 1, 2) or value("permod") not in (0, 1):
        raise kit.KitError(f"{where}: diomod or permod out of range")
    if any(value(term, 0.0) != 0 for term in WIDTH_TERMS):
        raise kit.KitError(f"{where}: nonzero {'/'.join(WIDTH_TERMS)}, which the hand equation leaves out")
    if "dwj" not in card and "dwc" not in card:
        raise kit.KitError(f"{where}: no dwj or dwc")

    dwj = value("dwj") if "dwj" in card else value("dwc")
    return Junction(
        card=name, area_density=value("jss") * UM ** 2, sidewall_density=value("jsws") * UM,
        gate_edge_density=value("jswgs", 0.0) * UM, emission=value("njs"), temperature_exponent=value("xtis"),
        tnom=value("tnom"), perimeter_mode=int(value("permod")),
        weff_cj=w + (value("xw", 0.0) - 2 * dwj) / UM, breakdown=value("bvs"))


def junction(model, w, l, corner, pdk_root=None):
    """Drain junction of model at W and L (um) and the corner's process. At a bin edge two cards hold the
    size, and they must then agree on every junction parameter."""
    path, bins = cards(model, pdk_root)
    found = {name: drain(card, path, name, w, corner.process, pdk_root)
             for name, card in bins.items() if holds(card, f"{path}: {name}", w, l)}
    if not found:
        raise kit.KitError(f"{path}: no bin of {model} holds W {w:g} um and L {l:g} um")
    if len({replace(each, card="") for each in found.values()}) > 1:
        raise kit.KitError(f"{path}: bins {', '.join(found)} hold W {w:g} um and L {l:g} um "
                           "and differ in their junctions")
    return next(iter(found.values()))


# Hand equations
#
# We take the diode current and its temperature scaling from the BSIM4.5.0 MOSFET Model User's Manual
# (the junction diode I-V model, and the temperature dependence of the diode saturation current densities).
# ngspice runs the kit's version 4.5 cards through the same lines (bsim4v5/b4v5temp.c and b4v5ld.c):
#
#     Eg(T) = 1.16 - 7.02e-4 T^2 / (T + 1108)                         T in K, tempMod 0 and 1
#     J(T)  = J(tnom) exp([Eg(tnom) / (k tnom/q) - Eg(T) / (k T/q) + XTIS ln(T / tnom)] / NJS)
#             for JSS (per area), JSWS (per field edge) and JSWGS (per gate edge)
#     Isbd  = JSS(T) AD + JSWS(T) Pdeff + JSWGS(T) Weffcj
#             Pdeff = PD - Weffcj under perMod 1 (PD includes the gate edge), PD under perMod 0
#             Weffcj = W + XW - 2 DWJ, with DWJ defaulting to DWC
#     I     = Isbd (1 - exp(-V / (NJS k T/q)))                         V the reverse bias
#
# The breakdown term of dioMod 0 and 2, XJBVS exp(-(BVS - V) / (NJS k T/q)), and the IJTHSREV limit of
# dioMod 2 only act near BVS, so they are left out and the bias must stay BREAKDOWN_MARGIN below BVS.
# ngspice also adds gmin V to every junction current, which is a simulator aid and not counted here.

def bandgap(kelvin):
    return 1.16 - 7.02e-4 * kelvin ** 2 / (kelvin + 1108.0)


def density_factor(junction, temperature):
    """Js(T) / Js(tnom) at temperature (C)."""
    kelvin, nominal = temperature + KELVIN, junction.tnom + KELVIN
    exponent = (bandgap(nominal) / (BOLTZMANN_Q * nominal) - bandgap(kelvin) / (BOLTZMANN_Q * kelvin)
                + junction.temperature_exponent * math.log(kelvin / nominal))
    return math.exp(exponent / junction.emission)


def saturation(junction, ad, pd, temperature):
    """Isbd (A) of one finger's drain of ad um2 and pd um at temperature (C)."""
    sidewall = round(pd - junction.weff_cj, 9) if junction.perimeter_mode == 1 else pd
    if ad < 0 or sidewall < 0:
        raise LeakageError(f"ad {ad:g} um2 and pd {pd:g} um leave a negative area or sidewall "
                           f"(perMod {junction.perimeter_mode}, Weffcj {junction.weff_cj:g} um)")
    if ad == 0 and sidewall == 0:
        # BSIM4 then takes a fixed saturation current of 1e-14 A, which no drawn junction sets
        raise LeakageError("no drain junction drawn: ad and the field sidewall are both zero")
    at_tnom = (junction.area_density * ad + junction.sidewall_density * sidewall
               + junction.gate_edge_density * junction.weff_cj)
    return at_tnom * density_factor(junction, temperature)


def drain_leakage(junction, ad, pd, bias, temperature):
    """Reverse current (A, positive into the drain) of one finger's drain junction at a reverse bias (V)."""
    if not 0 <= bias <= junction.breakdown - BREAKDOWN_MARGIN:
        raise LeakageError(f"reverse bias {bias:g} V outside 0 to {junction.breakdown - BREAKDOWN_MARGIN:g} V "
                           f"(BVS {junction.breakdown:g} V)")
    thermal = junction.emission * BOLTZMANN_Q * (temperature + KELVIN)
    return saturation(junction, ad, pd, temperature) * -math.expm1(-bias / thermal)


def agrees(hand, simulated, factor=AGREEMENT):
    """Whether two leakage figures share their sign and lie within factor of each other."""
    if not (math.isfinite(hand) and math.isfinite(simulated)) or hand * simulated <= 0:
        return False
    ratio = hand / simulated
    return max(ratio, 1 / ratio) <= factor


def deck(corner, model, w, l, values, bias, pdk_root=None):
    """The leakage bench: one switch off, drain and source both at bias, the drain's junctions from values.
    It skips the refusal of zero junctions, because the area and sidewall terms are measured one at a time."""
    return netlist.environment().get_template("bench_leakage.spice.j2").render(
        corner=corner.name, header=spice.header(corner, pdk_root), gmin=f"{BENCH_GMIN:g}",
        model=model if model.startswith(PREFIX) else PREFIX + model, w=f"{w:g}", l=f"{l:g}",
        junction=junctions.text(values), bias=f"{bias:g}")
