"""Floating-gate coupling weights of fgquad from the MIM model, the device table and the extracted wiring."""

import argparse
import math
import sys
from dataclasses import dataclass
from fractions import Fraction
from numbers import Real
from pathlib import Path


from . import design as design_module
from . import devices, kit
from . import parasitics as parasitics_module
from . import spice
from .netlist import render_template

DESIGN = Path("designs/fgamp.toml")
SCHEMATIC = Path("build/spice/fgquad.spice")
EXTRACTED = Path("build/extracted/fgquad.spice")
RUNS = Path("build/coupling")

DRAIN_V = 0.7
VCM_RESET = 0.625
STEP_V = 0.01
TOLERANCE = 0.03
# The bottom plates carry only about 1% of Cin to the substrate, so a model with the plates swapped
# moves the weights by about 1%, inside TOLERANCE. This tighter bar is the one that sees it.
PLATE_TOLERANCE = 0.005
# drain gain of the differential step, near the gate-referred gain of Block I, so that the Miller part of C0 shows
DIFFERENTIAL_GAIN = 10.0
# the held gate may move this much between release and the first step before the figures count
DRIFT_LIMIT_UV = 10.0
# bench times in ns
TIMES = {"release": 200, "edge": 1, "input_step": 500, "bias_step": 800, "stop": 1100, "settle": 10}


class CouplingError(ValueError):
    pass


@dataclass(frozen=True)
class Side:
    pair: str
    replica: str
    switch: str
    cin: str
    cbc: str
    input: str
    drain: str
    other: str


SIDES = {
    "fg1": Side("M1", "M1r", "S1", "Cin1", "Cbc1", "inp", "d1", "fg2"),
    "fg2": Side("M2", "M2r", "S2", "Cin2", "Cbc2", "inn", "d2", "fg1"),
}


# weights of one floating gate

def _check_capacitance(name, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise CouplingError(f"capacitance {name} must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise CouplingError(f"capacitance {name} must be positive, not {value!r}")


def weights(inputs, c0):
    """Weight of each named input capacitance on a gate with C0 to held nets. Fractions stay exact."""
    if not inputs:
        raise CouplingError("a floating gate needs at least one input capacitance")
    for name, value in inputs.items():
        _check_capacitance(name, value)
    _check_capacitance("C0", c0)
    total = c0 + sum(inputs.values())
    return {name: value / total for name, value in inputs.items()}


# MIM capacitance from the kit's parameter files

def mim_parameters(corner, pdk_root=None):
    """(density in fF/um2, edge growth dw in um) of cap_mim_m3_1 at the corner's cap corner."""
    try:
        path = kit.model_file(f"parameters_cap_{spice.RES[corner.cap]}.spice", pdk_root)
        text = path.read_text()
        return kit.corner_parameter(text, "sw_cap_mim_ca", path) * 1e15, kit.corner_parameter(text, "sw_cap_mim_dw", path) * 1e6
    except kit.KitError as error:
        raise CouplingError(str(error)) from None


def mim_ff(w, l, corner, pdk_root=None):
    """C = ca (w + dw)(l + dw), the kit's cap_mim_m3_1 without mismatch. It has no plate parasitics."""
    density, dw = mim_parameters(corner, pdk_root)
    return density * (w + dw) * (l + dw)


# the gates of fgquad

@dataclass
class Gate:
    name: str
    cin: float
    cbc: float
    held: dict
    mutual: float = 0.0
    mutual_factor: float = 1.0

    @property
    def c0(self):
        return sum(self.held.values())

    @property
    def w_in(self):
        # A step of this gate's input alone barely moves the other gate (by mutual/Ctot, about 0.6%,
        # which returns about 3e-5 of the weight), so we count the mutual capacitance as held load.
        # A differential step moves the other gate the other way, so it counts twice.
        return weights({"in": self.cin, "bc": self.cbc}, self.c0 + self.mutual_factor * self.mutual)["in"]

    @property
    def w_bc(self):
        # vbc moves both gates nearly alike (their w_bc differ by about 0.1%), so the mutual
        # capacitance carries almost no charge and is left out.
        return weights({"in": self.cin, "bc": self.cbc}, self.c0)["bc"]


def pair_density(design):
    """uA/um of one finger of M1 at the nominal pair current, which also sets the gate of the replicas."""
    m1 = design["M1"]
    return design.ipair_nominal_ua / 2 / m1.fingers / m1.w


def device_parts(design, corner, table, side, drain_gain=0.0, replica_gain=0.0):
    """Gate, Miller and switch capacitance (fF) on one floating gate."""
    names = SIDES[side]
    parts = {}
    for device, gain in ((design[names.pair], drain_gain), (design[names.replica], replica_gain)):
        point = table.mos(corner.name, device.type, device.l, pair_density(design), DRAIN_V, w=device.w)
        parts[f"{device.name} gate"] = point.cgg_ff_um2 * device.w * device.l * device.fingers
        parts[f"{device.name} Miller"] = gain * point.cgd_ff_um * device.w * device.fingers
    switch = design[names.switch]
    parts[f"{switch.name} switch"] = table.switch(corner.name, switch.type, switch.w, switch.l)
    return parts


def wiring_parts(parasitics, side, drain_gain=0.0, replica_gain=0.0, differential=False):
    """Extracted capacitance of a gate sorted into (to its input, to vbc, to the other gate, held parts)."""
    names = SIDES[side]
    # for a differential signal the other side's drain moves by +A times this gate
    other_drain = SIDES[names.other].drain if differential else None
    to_input = to_bias = mutual = 0.0
    held = {}
    for other, value in sorted(parasitics[side].items()):
        if other == names.input:
            to_input += value
        elif other == "vbc":
            to_bias += value
        elif other == names.other:
            mutual += value
        else:
            gain = drain_gain if other == names.drain else replica_gain if other == "x" else 0.0
            if other == other_drain:
                gain = -drain_gain
            held[f"wiring to {other}"] = value * (1 + gain)
    return to_input, to_bias, mutual, held


def gate(design, corner, table, parasitics=None, side="fg1", drain_gain=0.0, replica_gain=0.0, pdk_root=None,
         differential=False):
    """One floating gate at a corner. Without a parasitic table it is the schematic's gate.

    drain_gain and replica_gain are A in Cgd (1 + A) for a drain that moves by -A times the gate
    (d1 or d2, and x), applied to the device and to its wiring; 0 is a held drain. For a one-sided
    step the wiring to the other side's drain is held. With differential the other gate and the
    other drain move against this side, so the mutual capacitance counts twice and the wiring to
    the other drain takes (1 - A). The switch carries its drawn diffusion in both, as the netlists
    do. A table made for other quad sizes raises ParasiticError.
    """
    if side not in SIDES:
        raise CouplingError(f"no floating gate {side!r}; fgquad has {', '.join(SIDES)}")
    names = SIDES[side]
    held = device_parts(design, corner, table, side, drain_gain, replica_gain)
    cin = mim_ff(design[names.cin].w, design[names.cin].l, corner, pdk_root)
    cbc = mim_ff(design[names.cbc].w, design[names.cbc].l, corner, pdk_root)
    if parasitics is None:
        return Gate(side, cin, cbc, held)
    parasitics_module.check_design(parasitics, design)
    to_input, to_bias, mutual, wiring = wiring_parts(parasitics, side, drain_gain, replica_gain, differential)
    return Gate(side, cin + to_input, cbc + to_bias, {**held, **wiring}, mutual, 2.0 if differential else 1.0)


def corner_weights(design, table, parasitics=None, corners=None, **gains):
    """{corner name: (w_in, w_bc)} of FG1 at every corner of the specification."""
    found = {}
    for corner in corners or spice.corners():
        point = gate(design, corner, table, parasitics, **gains)
        found[corner.name] = (point.w_in, point.w_bc)
    return found


# the Kim et al. reproduction

KIM_VTH_MOS = Fraction("0.72")
KIM_VTH_NEURON = Fraction(2)
KIM_SPLIT = {"V1": Fraction(1, 2), "Va": Fraction(1, 3), "Vb": Fraction(1, 6)}
KIM_MEASURED_INTERCEPT_V = 3.9


def kim_gate(total=Fraction(1)):
    """Input capacitances and C0 of the three-input neuron-MOSFET, Ctot = total."""
    gamma = KIM_VTH_MOS / KIM_VTH_NEURON
    inputs = {name: share * gamma * total for name, share in KIM_SPLIT.items()}
    return inputs, total - sum(inputs.values())


def kim_figures():
    """Coupling ratio, weights and the V1 threshold line Vth* / w1 - (wa Va + wb Vb) / w1 of the model."""
    inputs, c0 = kim_gate()
    found = weights(inputs, c0)
    return {
        "gamma": sum(found.values()),
        "weights": found,
        "intercept_v": KIM_VTH_MOS / found["V1"],
        "va_slope": found["Va"] / found["V1"],
        "vb_slope": found["Vb"] / found["V1"],
    }


# the Horita et al. parasitics (Section 6, Tables 2 and 3), 0.35 um, in fF

HORITA_FF = {
    "gate_substrate": 0.1978,
    "wiring_substrate_m1": 15.2798,
    "wiring_substrate_m2": 15.2671,
    "cp_m1": 15.4776,
    "cp_m2": 15.4649,
    "ce": 740.0,
    "cpe": 148.0,
}


def _to_substrate(parasitics, net):
    value = parasitics.get(net, {}).get("vss")
    if value is None:
        raise CouplingError(f"the parasitic table has no capacitance from {net} to vss")
    return value


def fgquad_parasitic_figures(design, table, parasitics, corner):
    """Our counterparts of the Horita et al. figures, FG1 side, at one corner."""
    point = gate(design, corner, table, parasitics)
    return {
        "fg1_substrate": _to_substrate(parasitics, "fg1"),
        "fg2_substrate": _to_substrate(parasitics, "fg2"),
        "gate": point.held["M1 gate"] + point.held["M1r gate"],
        "cin": point.cin,
        "inp_substrate": _to_substrate(parasitics, "inp"),
    }


# the transient check

@dataclass(frozen=True)
class StepCase:
    name: str
    netlist: str
    side: str = "fg1"
    corner: str = "tt"
    gain: float = 0.0
    names: tuple = ("w_in", "w_bc")

    @property
    def folder(self):
        return self.name.replace(" ", "_")


# Both gates on both netlists at tt catch a capacitor of FG2 wired to the wrong net. The cap corners
# catch a wrong sign of the MIM corner shift, which is zero at tt. The differential step has drains
# that follow the gates and gives w_in only, because a step of vbc moves no drain there.
STEP_CASES = (
    StepCase("schematic", "schematic"),
    StepCase("extracted", "extracted"),
    StepCase("differential", "extracted", gain=DIFFERENTIAL_GAIN, names=("w_in",)),
    StepCase("schematic fg2", "schematic", side="fg2"),
    StepCase("extracted fg2", "extracted", side="fg2"),
    StepCase("extracted ss_cold", "extracted", corner="ss_cold"),
    StepCase("extracted ff_hot", "extracted", corner="ff_hot"),
)


def step_inputs(side, gain):
    """Change of inp and inn at the input step: the probed gate's own input alone, or both apart."""
    if side not in SIDES:
        raise CouplingError(f"no floating gate {side!r}; fgquad has {', '.join(SIDES)}")
    if gain and side != "fg1":
        raise CouplingError("the differential step probes fg1 only")
    if gain:
        return {"inp": STEP_V, "inn": -STEP_V}
    return {net: STEP_V if net == SIDES[side].input else 0.0 for net in ("inp", "inn")}


def render_step(corner, netlist, vbc, pdk_root=None, gain=0.0, side="fg1"):
    inputs = step_inputs(side, gain)
    return render_template("coupling_step.spice.j2", header=spice.header(corner, pdk_root),
                           netlist=Path(netlist).resolve().as_posix(), drain=DRAIN_V, vcm=VCM_RESET, vbc=round(vbc, 6), step=STEP_V, gain=gain, side=side,
                           other=SIDES[side].other, inputs=inputs,
                           stepped=[net for net, change in inputs.items() if change], **TIMES)


def run_step(netlist, folder, vbc, corner=None, gain=0.0, side="fg1"):
    """w_in and w_bc of one gate from the settled changes of the gate in one transient run. With a drain
    gain the input step is differential and w_in is the differential weight."""
    if not Path(netlist).is_file():
        raise CouplingError(f"{netlist}: no netlist to step (build it first)")
    names = ["w_in", "w_bc", "drift_uv"] + (["w_dm"] if gain else [])
    deck = render_step(corner or spice.corner("tt"), netlist, vbc, gain=gain, side=side)
    found = spice.run(deck, folder, expect=names)
    if abs(found["drift_uv"]) > DRIFT_LIMIT_UV:
        raise CouplingError(f"{folder}: {side.upper()} drifted {found['drift_uv']:.3g} uV while held, over"
                            f" {DRIFT_LIMIT_UV:g} uV, so the steps do not measure the coupling alone")
    return {"w_in": found["w_dm"] if gain else found["w_in"], "w_bc": found["w_bc"]}


def bias_level(design, table, corner):
    """vbc for the step bench, the gate voltage of the nominal current."""
    m1 = design["M1"]
    return table.mos(corner.name, m1.type, m1.l, pair_density(design), DRAIN_V, w=m1.w).vgs


def run_case(design, table, case, netlist, folder):
    corner = spice.corner(case.corner)
    return run_step(netlist, Path(folder) / case.folder, bias_level(design, table, corner), corner, case.gain,
                    case.side)


def step_weights(design, table, folder=RUNS / "step", schematic=SCHEMATIC, extracted=EXTRACTED):
    """Transient w_in and w_bc of every step case, {case name: {"w_in": ..., "w_bc": ...}}."""
    netlists = {"schematic": schematic, "extracted": extracted}
    return spice.each(lambda case: run_case(design, table, case, netlists[case.netlist], folder), STEP_CASES,
                      spice.MOST_AT_ONCE, "coupling step")


def _figure(figures, name, where, positive=True):
    value = figures.get(name) if isinstance(figures, dict) else None
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise CouplingError(f"{where}: {name} must be a {'positive' if positive else 'finite'} number, not {value!r}")
    if positive and value <= 0:
        raise CouplingError(f"{where}: {name} must be a positive number, not {value!r}")
    return value


def relative(model, measured):
    # A miswired gate can measure zero coupling, which is a miss and not a division by zero.
    return model / measured - 1 if measured else math.inf


def misses(model, transient, limit=TOLERANCE, names=("w_in", "w_bc")):
    """Each weight where model and transient differ by more than the limit, relative to the transient."""
    found = []
    for name in names:
        expected, measured = _figure(model, name, "model"), _figure(transient, name, "transient", positive=False)
        difference = relative(expected, measured)
        # the limit itself passes; the margin absorbs the rounding of a difference taken at exactly the limit
        if not abs(difference) <= limit + 1e-12:
            found.append(f"{name}: model {expected:.5f}, transient {measured:.5f}, {100 * difference:+.2f}%"
                         f" against {100 * limit:g}%")
    return found


def model_weights(design, table, parasitics, case):
    point = gate(design, spice.corner(case.corner), table, parasitics if case.netlist == "extracted" else None,
                 side=case.side, drain_gain=case.gain, differential=bool(case.gain))
    return {name: getattr(point, name) for name in case.names}


def check_step(design, table, parasitics, transient, limit=TOLERANCE, plate_limit=PLATE_TOLERANCE):
    """Model against transient for every step case, with the wide limit and then the plate bar. Returns
    rows (case, name, model, transient, %) and misses. A case without transient figures fails."""
    rows, found = [], []
    for case in STEP_CASES:
        if not isinstance(transient, dict) or case.name not in transient:
            raise CouplingError(f"no transient figures for the step case '{case.name}'")
        model, measured = model_weights(design, table, parasitics, case), transient[case.name]
        wide = misses(model, measured, limit, case.names)
        found += [f"{case.name} {miss}" for miss in wide]
        if not wide:
            found += [f"{case.name} plate bar {miss}" for miss in misses(model, measured, plate_limit, case.names)]
        rows += [(case.name, name, model[name], measured[name], 100 * relative(model[name], measured[name]))
                 for name in case.names]
    return rows, found


# plain tables

def text_table(headers, rows):
    cells = [list(headers)] + [[value if isinstance(value, str) else f"{value:.4g}" for value in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(headers))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def kim_table():
    found = kim_figures()
    weights_text = ", ".join(f"{name} {float(value):.2f}" for name, value in found["weights"].items())
    rows = [
        ("coupling ratio", f"{float(found['gamma']):.2f} (0.72 V / 2 V)", f"{float(found['gamma']):.4f}"),
        ("weights V1, Va, Vb", "1/2, 1/3, 1/6 of the ratio", weights_text),
        ("V1 threshold at Va = Vb = 0", f"{KIM_MEASURED_INTERCEPT_V} V measured", f"{float(found['intercept_v']):.2f} V"),
        ("control term", "-(1/3)(2 Va + Vb)",
         f"-({float(found['va_slope']):.4f} Va + {float(found['vb_slope']):.4f} Vb)"),
    ]
    return text_table(("figure", "Kim et al.", "model"), rows)


def horita_table(ours):
    paper = HORITA_FF
    rows = [
        ("gate to substrate", f"{paper['gate_substrate']} fF", "not extracted apart"),
        ("gate wiring metal to substrate", f"{paper['wiring_substrate_m1']} / {paper['wiring_substrate_m2']} fF",
         "not extracted apart"),
        ("floating gate to substrate", f"{paper['cp_m1']} / {paper['cp_m2']} fF (C_pM1 / C_pM2)",
         f"{ours['fg1_substrate']:.2f} / {ours['fg2_substrate']:.2f} fF (fg1 / fg2 to vss)"),
        ("gate capacitance, M1 and M1r", "not given", f"{ours['gate']:.1f} fF"),
        ("input capacitor", f"{paper['ce']:.0f} fF (Ce)", f"{ours['cin']:.1f} fF (Cin)"),
        ("input plate to substrate", f"{paper['cpe']:.0f} fF (Cpe)", f"{ours['inp_substrate']:.2f} fF (inp to vss)"),
        ("input plate to substrate / input capacitor", f"{100 * paper['cpe'] / paper['ce']:.0f}%",
         f"{100 * ours['inp_substrate'] / ours['cin']:.2f}%"),
    ]
    return text_table(("figure", "Horita et al. (0.35 um)", "fgquad, tt"), rows)


def corner_table(schematic, extracted):
    rows = []
    for name in schematic:
        (s_in, s_bc), (e_in, e_bc) = schematic[name], extracted[name]
        rows.append((name, f"{s_in:.4f}", f"{s_bc:.4f}", f"{s_in / s_bc:.3f}", f"{e_in:.4f}", f"{e_bc:.4f}",
                     f"{e_in / e_bc:.3f}"))
    return text_table(("corner", "w_in", "w_bc", "w_in/w_bc", "w_in ext", "w_bc ext", "w_in/w_bc ext"), rows)


def step_table(rows):
    return text_table(("case", "weight", "model", "transient", "difference %"),
                      [(case, name, f"{model:.5f}", f"{measured:.5f}", f"{difference:+.3f}")
                       for case, name, model, measured, difference in rows])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m asaku.coupling", description="coupling weights of fgquad")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--parasitics", default=str(parasitics_module.TABLE))
    parser.add_argument("--devices", help="device table (default: the package's)")
    parser.add_argument("--step", action="store_true", help="also run the transient check (seven ngspice runs, three at once)")
    parser.add_argument("--out", default=str(RUNS / "step"), help="run folder of the transient check")
    args = parser.parse_args(argv)

    try:
        point = design_module.load(args.design)
        table = devices.load(args.devices)
        wiring = parasitics_module.read_table(args.parasitics)
        parasitics_module.check_design(wiring, point)
        print("Kim et al., three-input neuron-MOSFET (Section II.2, Equations 1 and 2)\n")
        print(kim_table())
        print("\nHorita et al. parasitics (Section 6, Tables 2 and 3) beside fgquad\n")
        print(horita_table(fgquad_parasitic_figures(point, table, wiring, spice.corner("tt"))))
        print("\nFG1 weights, schematic and with the extracted wiring (ext)\n")
        print(corner_table(corner_weights(point, table), corner_weights(point, table, wiring)))
        if not args.step:
            return 0
        rows, found = check_step(point, table, wiring, step_weights(point, table, args.out))
        print(f"\nTransient steps of each gate's input and of vbc against the model ({args.out})\n")
        print(step_table(rows))
        for miss in found:
            print(f"coupling: miss: {miss}", file=sys.stderr)
        return 1 if found else 0
    except (CouplingError, design_module.DesignError, parasitics_module.ParasiticError, spice.SpiceError,
            devices.TableError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
