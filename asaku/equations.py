"""Hand equations of fgamp at each corner, from the device table and the coupling weights."""

import math
from dataclasses import dataclass

from . import coupling
from . import design as design_module
from . import kit

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
RES = "res_xhigh_po_0p35"

# plan's figures
CLOAD_FF = 100.0
OUTPUT_WIRING_FF = 30.0
FREQUENCY_HZ = 10e3
VCM_RANGE = (0.35, 0.8)
VCM_RESET = 0.625
VCM_RESET_TOLERANCE = 0.025

# the ibias mirror's unit is its drawn reference
MIRROR_REFERENCE = "MB1"

# limits that the budgets close against
ADM_MIN_DB = 12.0
BW_MIN_MHZ = 20.0
CMRR_MIN_DB = 55.0
PAIR_DEVIATION_MAX_PCT = 5.0

BLOCK_DEVICES = ["M1", "M1r", "M2r", "M3", "M3d", "RCM1", "RX"]
BUDGET_KEY = "asaku:budget"


class EquationError(ValueError):
    pass


@dataclass
class Load:
    vsg: float
    i3: float
    i3d: float
    p3: object
    p3d: object


@dataclass
class Figures:
    corner: str
    ipair_ua: float
    vout_cm_v: float
    vref_v: float
    vfg_v: float
    gm1_us: float
    gds1_us: float
    gm3_us: float
    gm3d_us: float
    gds3_us: float
    gds3d_us: float
    rcm_kohm: float
    rx_kohm: float
    rout_kohm: float
    cout_ff: float
    adm_db: float
    bw_mhz: float
    t_10k: float
    acm_db: float
    cmrr_db: float
    mirror_error_pct: dict
    pair_deviation_pct: float
    vbc_v: dict
    headroom_v: dict
    pair_deviation_reset_pct: float = math.nan
    w_in_dm: float = math.nan
    w_in_cm: float = math.nan
    w_bc: float = math.nan


# lookups

def density_at(table, corner, model, l, vgs, vds, *, w):
    """Current density (uA/um) at which the device has the given VGS, by bisection in log density."""
    least, most = table.density_range(corner, model, w, l)
    if not table.mos(corner, model, l, least, vds, w=w).vgs <= vgs <= table.mos(corner, model, l, most, vds, w=w).vgs:
        raise EquationError(f"{corner}: {model} L {l} um has no density in the table for VGS {vgs:.3f} V")
    low, high = math.log(least), math.log(most)
    for _ in range(50):
        middle = 0.5 * (low + high)
        if table.mos(corner, model, l, math.exp(middle), vds, w=w).vgs < vgs:
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))


def diode(table, corner, model, l, density, *, w):
    """A diode-connected device: VDS equals VGS, found by fixed-point iteration."""
    vds = 0.7
    for _ in range(50):
        point = table.mos(corner, model, l, density, vds, w=w)
        if abs(point.vgs - vds) < 1e-6:
            return point
        vds = point.vgs
    raise EquationError(f"{corner}: {model} diode at {density:.3g} uA/um did not settle")


def load_split(table, corner, design, i_side):
    """M3 and M3d share one VSG (the RCM midpoint sits at the output CM), and their currents add to i_side."""
    m3, m3d = design["M3"], design["M3d"]
    w3, w3d = m3.w * m3.fingers, m3d.w * m3d.fingers

    def current(device, width, vsg):
        return density_at(table, corner, PFET, device.l, vsg, vsg, w=device.w) * width

    def total(vsg):
        return current(m3, w3, vsg) + current(m3d, w3d, vsg)

    # VSG where both devices lie inside the table, then bisection on the summed current
    ranges = [table.vds_range(corner, PFET, device.w, device.l) for device in (m3, m3d)]
    low, high = max(first for first, _ in ranges), min(last for _, last in ranges)
    for device in (m3, m3d):
        least, most = table.density_range(corner, PFET, device.w, device.l)
        low = max(low, table.mos(corner, PFET, device.l, least, low, w=device.w).vgs + 1e-3)
        high = min(high, table.mos(corner, PFET, device.l, most, high, w=device.w).vgs - 1e-3)
    if not low < high or not total(low) <= i_side <= total(high):
        raise EquationError(f"{corner}: the loads cannot carry {i_side:.2f} uA inside the device table")
    for _ in range(50):
        middle = 0.5 * (low + high)
        if total(middle) < i_side:
            low = middle
        else:
            high = middle
    vsg = 0.5 * (low + high)
    i3, i3d = current(m3, w3, vsg), current(m3d, w3d, vsg)
    p3 = table.mos(corner, PFET, m3.l, i3 / w3, vsg, w=m3.w)
    p3d = table.mos(corner, PFET, m3d.l, i3d / w3d, vsg, w=m3d.w)
    return Load(vsg, i3, i3d, p3, p3d)


# figures

def mirror_unit(design):
    """The ibias mirror's unit finger, MB1 of the design point."""
    design_module.require(design, [MIRROR_REFERENCE], "the ibias mirror")
    return design[MIRROR_REFERENCE]


def mirror_error(table, corner, design, vdd):
    """IB error of one nfet mirror stage, plain (output at VDD - VSG) and VDS-matched, in %."""
    unit = mirror_unit(design)
    reference = diode(table, corner, NFET, unit.l, design.ibias_ua / unit.w, w=unit.w)
    m3d = design["M3d"]
    pdiode = diode(table, corner, PFET, m3d.l, design.ibias_ua / (m3d.w * m3d.fingers), w=m3d.w)
    vds_plain = vdd - pdiode.vgs
    return {
        "plain": 100 * reference.gds_id * (vds_plain - reference.vgs),
        "vds_matched": 0.0,
        "vds_diode_v": reference.vgs,
        "vds_plain_v": vds_plain,
    }


def vbc_range(vfg, w_in, w_bc, resets=(VCM_RESET - VCM_RESET_TOLERANCE, VCM_RESET, VCM_RESET + VCM_RESET_TOLERANCE)):
    """VBC = VFG* - (w_in / w_bc)(Vcm - Vcm,reset) at both ends of the CM range, for each reset level."""
    ratio = w_in / w_bc
    return {(reset, vcm): vfg - ratio * (vcm - reset) for reset in resets for vcm in VCM_RANGE}


def pair_deviation(design, ipair, gm_id, w_bc, ranges, resets=None):
    """Largest deviation of the pair current from its nominal over the CM range, in %, for the reset
    levels given (all of the VBC table by default). A VBC that A cannot reach leaves the gates off by
    the shortfall times w_bc."""
    low, high = design.ea["out_low_v"], design.ea["out_high_v"]
    chosen = [v for (reset, vcm), v in ranges.items() if resets is None or reset in resets]
    if not chosen:
        raise EquationError("no VBC at the reset levels asked for")
    shortfall = max(max(low - v, v - high, 0.0) for v in chosen)
    return abs(ipair / design.ipair_nominal_ua - 1) * 100 + 100 * gm_id * w_bc * shortfall


def loop_gain(design, gm_rep, gds_rep, rx, w_bc, r_ref=0.0, frequency=FREQUENCY_HZ):
    """T at a frequency: A with one pole, times the front end from VBC to the input of A (X - VREF).

    The replica current splits between the replicas' own ro and RX in series with the VREF diode
    (r_ref = 1/gm of that diode), and VREF follows X by r_ref / (RX + r_ref)."""
    ea = design.ea
    a0 = 10 ** (ea["a0_db"] / 20)
    pole = ea["gbw_mhz"] * 1e6 / a0
    amplifier = a0 / complex(1, frequency / pole)
    path = rx + r_ref
    front_end = w_bc * gm_rep / (gds_rep + 1 / path) * rx / path
    return amplifier * front_end


def headroom(vdd, vout, vref, p1, prep, load, ea_input, ea_tail_vdsat):
    """Saturation margin of each stacked device, in V."""
    return {
        "pair": vout - p1.vdsat,
        "load": load.vsg - load.p3.vdsat,
        "replica": vref - prep.vdsat,
        "ib_source": vdd - vref - load.p3.vdsat,
        "ea_input": vdd - vref - ea_input.vgs - ea_tail_vdsat,
    }


def corner_weights(design, table, corner, parasitics, gate_gain):
    """w_in for a differential signal (the drains swing by gate_gain, Miller on Cgd), and w_in and w_bc for a
    common-mode one (drains held)."""
    differential = coupling.gate(design, corner, table, parasitics, drain_gain=gate_gain, differential=True)
    common = coupling.gate(design, corner, table, parasitics)
    return differential.w_in, common.w_in, common.w_bc


def resistance(table, corner, length, body_tc=False):
    """res_xhigh_po of one length. With body_tc the kit's tc1 and tc2 act on the body, as they would in
    silicon and do not in ngspice (skywater-pdk issue 169)."""
    body, ends = table.resistance_parts(corner.name, RES, length)
    return body * (kit.xhigh_tc_factor(corner) if body_tc else 1.0) + ends


def corner_figures(design, table, corner, parasitics=None, weights=None, cload_ff=CLOAD_FF,
                   wiring_ff=OUTPUT_WIRING_FF, body_tc=False):
    """Every hand figure of one corner (a spice.Corner). weights (w_in_dm, w_in_cm, w_bc) replace the
    coupling model's."""
    design_module.require(design, BLOCK_DEVICES, "the hand equations")
    if design.ea is None or design.ibias_ua is None:
        raise design_module.DesignError(f"{design.path}: the hand equations need the [ea] and [bias] tables")
    name, vdd = corner.name, corner.vdd
    m1, rep = design["M1"], design["M1r"]
    i_side = design.ipair_nominal_ua / 2
    w1 = m1.w * m1.fingers

    load = load_split(table, name, design, i_side)
    vout = vdd - load.vsg
    p1 = table.mos(name, NFET, m1.l, i_side / w1, vout, w=m1.w)

    # VREF: a pfet diode at M3d's density, so it sits at the output CM
    m3d = design["M3d"]
    reference = diode(table, name, PFET, m3d.l, design.vref_ua / (m3d.w * m3d.fingers), w=m3d.w)
    vref = vdd - reference.vgs
    rep_fingers = design["M1r"].fingers + design["M2r"].fingers
    prep = table.mos(name, NFET, rep.l, design.ib_ua / (rep_fingers * rep.w), vref, w=rep.w)

    gm1, gds1 = p1.gm_id * i_side, p1.gds_id * i_side
    gm3, gds3 = load.p3.gm_id * load.i3, load.p3.gds_id * load.i3
    gm3d, gds3d = load.p3d.gm_id * load.i3d, load.p3d.gds_id * load.i3d
    rcm = resistance(table, corner, design["RCM1"].l, body_tc)
    rx = resistance(table, corner, design["RX"].l, body_tc)

    # differential mode: the RCM midpoint is quiet
    conductance = (gm3d + gds3d + gds1 + gds3) * 1e-6 + 1 / rcm
    rout = 1 / conductance
    w_in, w_in_cm, w_bc = weights or corner_weights(design, table, corner, parasitics, gm1 * 1e-6 * rout)
    adm = w_in * gm1 * 1e-6 * rout
    m3, m3d = design["M3"], design["M3d"]
    cout = (cload_ff + wiring_ff + p1.cdd_ff_um * w1 + load.p3.cdd_ff_um * m3.w * m3.fingers
            + load.p3d.cdd_ff_um * m3d.w * m3d.fingers + load.p3d.cgg_ff_um2 * m3d.w * m3d.fingers * m3d.l)
    bw = 1 / (2 * math.pi * rout * cout * 1e-15)

    # common mode: M3 acts as a diode, RCM carries nothing, and the replica loop divides by 1 + T
    r_ref = 1 / (reference.gm_id * design.vref_ua * 1e-6)
    t = loop_gain(design, prep.gm_id * design.ib_ua * 1e-6, prep.gds_id * design.ib_ua * 1e-6, rx, w_bc, r_ref)
    acm = w_in_cm * gm1 / ((gm3 + gm3d + gds1 + gds3 + gds3d) * abs(1 + t))
    cmrr = adm / acm

    mirror = mirror_error(table, name, design, vdd)
    ranges = vbc_range(prep.vgs, w_in_cm, w_bc)
    # N x IB, with the mirror's error on IB and the pair's drains at the output CM against the replicas' at VREF
    ipair = design.ratio * design.ib_ua * (1 + mirror[design.mirror] / 100) * (1 + p1.gds_id * (vout - vref))
    deviation = pair_deviation(design, ipair, p1.gm_id, w_bc, ranges)
    deviation_reset = pair_deviation(design, ipair, p1.gm_id, w_bc, ranges, (VCM_RESET,))

    # A's input pair at a lower density than the loads
    density_in = (load.i3 / (m3.w * m3.fingers)) / design.ea["input_density_ratio"]
    ea_input = table.mos(name, PFET, m3.l, density_in, vdd - vref, w=m3.w)
    margins = headroom(vdd, vout, vref, p1, prep, load, ea_input, load.p3.vdsat)

    return Figures(
        corner=name, ipair_ua=ipair, vout_cm_v=vout, vref_v=vref, vfg_v=prep.vgs,
        gm1_us=gm1, gds1_us=gds1, gm3_us=gm3, gm3d_us=gm3d, gds3_us=gds3, gds3d_us=gds3d,
        rcm_kohm=rcm / 1e3, rx_kohm=rx / 1e3, rout_kohm=rout / 1e3, cout_ff=cout,
        adm_db=20 * math.log10(adm), bw_mhz=bw / 1e6, t_10k=abs(t),
        acm_db=20 * math.log10(acm), cmrr_db=20 * math.log10(cmrr),
        mirror_error_pct=mirror, pair_deviation_pct=deviation, pair_deviation_reset_pct=deviation_reset,
        vbc_v=ranges, headroom_v=margins,
        w_in_dm=w_in, w_in_cm=w_in_cm, w_bc=w_bc)


def all_corners(design, table, corners, parasitics=None, **options):
    """Figures at every corner."""
    return {corner.name: corner_figures(design, table, corner, parasitics, **options) for corner in corners}


# worst corners and budgets

def worst(figures, key, lowest=True):
    """The corner where a figure is worst: (corner, value). Ties go to the first corner listed."""
    if not figures:
        raise EquationError("no corners to choose from")
    chosen = None
    for name, figure in figures.items():
        value = key(figure)
        if value is None or isinstance(value, float) and math.isnan(value):
            raise EquationError(f"{name}: figure is not a number")
        if chosen is None or (value < chosen[1] if lowest else value > chosen[1]):
            chosen = (name, value)
    return chosen


def vbc_margins(design, figure):
    low = min(figure.vbc_v.values()) - design.ea["out_low_v"]
    high = design.ea["out_high_v"] - max(figure.vbc_v.values())
    return low, high


def gm_margin(design, figure):
    """w_in gm1 over what 12 dB and 20 MHz into this corner's output capacitance need."""
    return figure.w_in_dm * figure.gm1_us / gm_needed(ADM_MIN_DB, BW_MIN_MHZ, figure.cout_ff)


# name: (figure of a design point and a corner, lowest is worst, limit)
WORST = {
    "adm_db": (lambda design, f: f.adm_db, True, ADM_MIN_DB),
    "bw_mhz": (lambda design, f: f.bw_mhz, True, BW_MIN_MHZ),
    "gain_bandwidth": (gm_margin, True, 1.0),
    "cmrr_db": (lambda design, f: f.cmrr_db, True, CMRR_MIN_DB),
    "pair_deviation_pct": (lambda design, f: f.pair_deviation_pct, False, PAIR_DEVIATION_MAX_PCT),
    "headroom_v": (lambda design, f: min(f.headroom_v.values()), True, 0.0),
    "vbc_low_margin_v": (lambda design, f: vbc_margins(design, f)[0], True, 0.0),
    "vbc_high_margin_v": (lambda design, f: vbc_margins(design, f)[1], True, 0.0),
}


def budgets(design, figures):
    """Each budget closed at the corner where the equations find it worst: {name: (corner, value, limit, holds)}."""
    closed = {}
    for name, (key, lowest, limit) in WORST.items():
        corner, value = worst(figures, lambda figure: key(design, figure), lowest)
        holds = value >= limit if lowest else value <= limit
        closed[name] = (corner, value, limit, holds)
    return closed


def gm_needed(adm_db, bw_mhz, cout_ff):
    """Least w_in gm1 (uS) for a gain and a bandwidth into one output capacitance: 2 pi Adm f3dB C."""
    return 2 * math.pi * 10 ** (adm_db / 20) * bw_mhz * 1e6 * cout_ff * 1e-15 * 1e6


# report

def corner_table(figures):
    heads = ["corner", "w_in dm", "w_in cm", "w_bc", "Vout CM V", "gm1 uS", "Rout kOhm", "Adm dB", "f3dB MHz",
             "T 10 kHz", "CMRR dB", "IB error %", "VFG* V", "VBC min V", "VBC max V", "least headroom V"]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for name, f in figures.items():
        least = min(f.headroom_v, key=f.headroom_v.get)
        cells = [name, f"{f.w_in_dm:.3f}", f"{f.w_in_cm:.3f}", f"{f.w_bc:.3f}", f"{f.vout_cm_v:.3f}",
                 f"{f.gm1_us:.0f}", f"{f.rout_kohm:.1f}", f"{f.adm_db:.2f}", f"{f.bw_mhz:.1f}", f"{f.t_10k:.0f}",
                 f"{f.cmrr_db:.1f}", f"{f.mirror_error_pct['plain']:+.1f} plain", f"{f.vfg_v:.3f}",
                 f"{min(f.vbc_v.values()):.3f}", f"{max(f.vbc_v.values()):.3f}",
                 f"{f.headroom_v[least]:.3f} ({least})"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def budget_table(closed):
    lines = ["| budget | worst corner | figure | limit | holds |", "|---|---|---|---|---|"]
    for name, (corner, value, limit, holds) in closed.items():
        lines.append(f"| {name} | {corner} | {value:.3f} | {limit:g} | {'yes' if holds else 'no'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse
    import sys

    from . import devices, parasitics, pending, spice

    parser = argparse.ArgumentParser(prog="python3 -m asaku.equations", description="hand figures at every corner")
    parser.add_argument("--design", default="designs/fgamp.toml")
    parser.add_argument("--schematic", action="store_true", help="leave the extracted wiring out of the weights")
    parser.add_argument("--pending", default=str(pending.PENDING))
    parser.add_argument("--devices", help="folder of the device tables (default: the package's)")
    parser.add_argument("--body-tc", action="store_true",
                        help="apply the kit's res_xhigh_po body tc, which ngspice leaves out; prints only")
    args = parser.parse_args(argv)
    try:
        listed = pending.keys(args.pending)
        design = design_module.load(args.design)
        table = devices.load(args.devices)
        wiring = None if args.schematic else parasitics.read_table(parasitics.TABLE)
        figures = all_corners(design, table, spice.corners(), wiring, body_tc=args.body_tc)
    except (design_module.DesignError, devices.TableError, spice.SpiceError, EquationError, ValueError,
            pending.PendingError) as error:
        print(f"equations: {error}", file=sys.stderr)
        return 2
    closed = budgets(design, figures)
    print(corner_table(figures))
    print(budget_table(closed), end="")
    if args.body_tc:
        # sign-off simulates without the body tc, so these budgets gate nothing
        return 0
    unlisted, stale = pending.report({f"{BUDGET_KEY}:{name}": entry[3] for name, entry in closed.items()},
                                     listed, BUDGET_KEY + ":", "equations", args.pending)
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    raise SystemExit(main())
