import math
import shutil
from pathlib import Path

import pytest

from asaku import characterise, devices, spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "fgamp.limits.toml"
DATA = Path(devices.__file__).parent / "data"
NFET, PFET = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"
# runs ngspice; ngspice is on PATH in CI, so these never skip
ngspice = pytest.mark.ngspice


@pytest.fixture(scope="module")
def table():
    return devices.load()


def deck(corner, body):
    return f"* characterisation cross-check at {corner}\n" + spice.header(spice.corner(corner, LIMITS)) + body


def mos_source(kind, name, node, value):
    """A gate or drain source: to ground for the nfet, from vdd for the pfet, so value is VGS or VSG."""
    return f"V{name} {node} 0 dc {value}" if kind == "n" else f"V{name} vdd {node} dc {value}"


# grid and limits, no ngspice

def test_density_grid():
    grid = characterise.densities()
    assert len(grid) == characterise.DENSITY_STEPS and grid[0] == 0.05 and grid[-1] == 20.0 and 1.0 in grid
    ratios = [upper / lower for lower, upper in zip(grid, grid[1:])]
    assert max(ratios) / min(ratios) == pytest.approx(1, abs=1e-4)


@pytest.mark.parametrize("fresh, committed, differs", [
    (1001.0, 1000.0, False), (999.0, 1000.0, False),
    (1001.01, 1000.0, True), (998.99, 1000.0, True),
    (0.0101, 0.01, False), (0.0099, 0.01, False),
    (0.01011, 0.01, True), (0.00989, 0.01, True),
])
def test_check_limits(fresh, committed, differs):
    assert characterise.differs(fresh, committed) is differs


def placeholder_figures():
    figures = {name: 1.0 for name in characterise.expected()}
    for entry in characterise.grid_entries():
        for index, density in enumerate(characterise.densities()):
            figures[f"density_{entry['tag']}_d{index:02d}"] = density
    return figures


@pytest.mark.parametrize("reached, converged", [(1.0001, True), (0.9999, True), (1.00011, False), (0.99989, False)])
def test_bias_search_convergence_limit(reached, converged):
    figures = placeholder_figures()
    name = characterise.tag("nfet_01v8_lvt", characterise.LENGTHS[0], characterise.DRAINS[0])
    figures[f"density_{name}_{characterise.step(characterise.densities().index(1.0))}"] = reached
    corner = spice.corner("tt", LIMITS)
    if converged:
        rows = characterise.mos_rows(corner, figures)
        assert len(rows) == (len(characterise.MOS_WIDTHS) * len(characterise.LENGTHS) * len(characterise.DRAINS)
                             * characterise.DENSITY_STEPS)
    else:
        with pytest.raises(characterise.CharacteriseError, match="did not converge"):
            characterise.mos_rows(corner, figures)


def test_unknown_corner_fails(tmp_path, capsys):
    assert characterise.main(["--check", "nocorner", "--out", str(tmp_path), "--limits", str(LIMITS)]) == 1
    assert "no corner named 'nocorner'" in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert characterise.main(["--corner", "tt", "--out", str(tmp_path / "run"), "--data", str(tmp_path / "data"),
                              "--limits", str(LIMITS)]) == 1
    assert "no sky130A models under PDK_ROOT" in capsys.readouterr().err
    assert not (tmp_path / "data").exists()


def test_missing_committed_table_fails(tmp_path):
    with pytest.raises(devices.TableError, match="sky130_devices.csv: cannot read"):
        characterise.compare(small_rows(), tmp_path)


def small_rows():
    return {"mos": [["tt", "nfet_01v8_lvt", 0.35, 0.4, 1.0, 0.5, 20.0, 0.3, 0.06, 5.5, 0.25, 0.34]],
            "resistors": [["tt", "res_xhigh_po_0p35", 7375.9, -213.22]],
            "switches": [["tt", "nfet_01v8", 0.42, 0.5, 0.17488, 0.36298]]}


def test_compare_finds_the_changed_row(tmp_path):
    rows = small_rows()
    characterise.write_tables(rows, tmp_path, lambda kind: "# test table\n")
    assert characterise.compare(rows, tmp_path) is None
    rows["switches"][0][5] *= 1.01
    first = characterise.compare(rows, tmp_path)
    assert "sky130_switches.csv: c_off_drawn_ff differs" in first and "0.36661" in first


def test_compare_finds_a_missing_row(tmp_path):
    rows = small_rows()
    characterise.write_tables(rows, tmp_path, lambda kind: "")
    rows["mos"][0][2] = 0.5
    first = characterise.compare(rows, tmp_path)
    assert "sky130_devices.csv: no row for tt,nfet_01v8_lvt,0.5,0.4,1" in first


def test_compare_finds_a_row_the_script_no_longer_makes(tmp_path):
    rows = small_rows()
    rows["mos"].append(["tt", "nfet_01v8_lvt", 0.5, 0.4, 1.0, 0.5, 20.0, 0.3, 0.06, 5.5, 0.25, 0.34])
    characterise.write_tables(rows, tmp_path, lambda kind: "")
    rows["mos"].pop()
    assert "row tt,nfet_01v8_lvt,0.5,0.4,1 is not made by the script" in characterise.compare(rows, tmp_path)


def test_table_header_says_how_it_was_made():
    lines = (DATA / devices.MOS_FILE).read_text().splitlines()[:4]
    assert lines[0].startswith("# generated by python3 -m asaku.characterise (asaku/characterise.py) "
                               "from asaku/templates/devices.spice.j2")
    assert "ngspice-" in lines[1] and "sky130A" in lines[1]
    assert "junction areas are the kit default" in " ".join(lines)


# the committed tables against fresh and direct simulations

@ngspice
def test_check_passes_on_committed_tables(tmp_path, capsys):
    assert characterise.main(["--check", "tt", "--out", str(tmp_path), "--limits", str(LIMITS)]) == 0
    assert "tt matches" in capsys.readouterr().out


@ngspice
def test_check_fails_on_a_changed_copy(tmp_path, capsys):
    copy = tmp_path / "data"
    copy.mkdir()
    for name in (devices.MOS_FILE, devices.RESISTOR_FILE, devices.SWITCH_FILE):
        shutil.copy(DATA / name, copy / name)
    lines = (copy / devices.MOS_FILE).read_text().splitlines(keepends=True)
    start = f"tt,nfet_01v8_lvt,0.5,{characterise.DRAINS[-1]:g},1,"
    number = next(index for index, line in enumerate(lines) if line.startswith(start))
    fields = lines[number].rstrip("\n").split(",")
    fields[6] = f"{float(fields[6]) * 1.01:.5g}"
    lines[number] = ",".join(fields) + "\n"
    (copy / devices.MOS_FILE).write_text("".join(lines))
    assert characterise.main(["--check", "tt", "--out", str(tmp_path / "run"), "--data", str(copy),
                              "--limits", str(LIMITS)]) == 1
    error = capsys.readouterr().err
    assert "gm_id differs" in error and ",".join(fields) in error


def direct_ops(corner, points):
    """VGS for each point's density from a fine .dc sweep, then gm and gds from the op there and by difference."""
    body = ["Vdd vdd 0 {vdd}"]
    control = []
    for index, (model, w, l, density, vds) in enumerate(points):
        kind, rail = model[14], ("0" if model[14] == "n" else "vdd")
        body += [mos_source(kind, f"g{index}", f"g{index}", 0.5), mos_source(kind, f"d{index}", f"d{index}", vds),
                 f"X{index} d{index} g{index} {rail} {rail} {model} W={w} L={l}"]
        current = f"abs(i(vd{index}))"
        inner = f"@m.x{index}.m{model}"
        control += [
            f"dc vg{index} 0.1 1.4 0.25m",
            f"let current{index} = {current}",
            f"meas dc vgs{index} when current{index}={w * density}e-6",
            f"set found{index} = \"$&vgs{index}\"",
            f"alter vg{index} dc = $found{index}",
            "op",
            f"let id{index} = {current}",
            f"let gm_id{index} = {inner}[gm] / id{index}",
            f"let gds_id{index} = {inner}[gds] / id{index}",
            f"let vdsat{index} = abs({inner}[vdsat])",
        ] + [f"print {name}{index}" for name in ("id", "gm_id", "gds_id", "vdsat")]
        shifts = (("gate_up", "g", f"$found{index} + 1e-3"), ("gate_down", "g", f"$found{index} - 1e-3"),
                  ("drain_up", "d", f"{vds} + 10e-3"), ("drain_down", "d", f"{vds} - 10e-3"))
        for name, source, value in shifts:
            control += [f"let shifted{index} = {value}", f"alter v{source}{index} dc = $&shifted{index}", "op",
                        f"let {name}{index} = {current}", f"print {name}{index}",
                        f"alter vg{index} dc = $found{index}", f"alter vd{index} dc = {vds}"]
    text = "\n".join(body + [".control"] + control + [".endc", ".end", ""])
    return text


def direct(tmp_path, corner, points):
    figures = spice.run(deck(corner, "\n" + direct_ops(corner, points)), tmp_path / corner)
    found = []
    for index, (model, w, l, density, vds) in enumerate(points):
        current = figures[f"id{index}"]
        found.append({
            "vgs": figures[f"vgs{index}"], "density": current / w * 1e6,
            "gm_id": figures[f"gm_id{index}"], "gds_id": figures[f"gds_id{index}"], "vdsat": figures[f"vdsat{index}"],
            "gm_id_difference": (figures[f"gate_up{index}"] - figures[f"gate_down{index}"]) / 2e-3 / current,
            "gds_id_difference": (figures[f"drain_up{index}"] - figures[f"drain_down{index}"]) / 20e-3 / current,
        })
    return found


@ngspice
@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_table_bias_reproduces_density(tmp_path, table, corner):
    densities = characterise.densities()
    points = [(NFET, 2.5, 0.5, 1.0, characterise.DRAINS[0]), (PFET, 4.0, 1.0, densities[8], characterise.DRAINS[-1])]
    body = ["", "Vdd vdd 0 {vdd}"]
    for index, (model, w, l, density, vds) in enumerate(points):
        kind, rail = model[14], ("0" if model[14] == "n" else "vdd")
        vgs = table.mos(corner, model[14:], l, density, vds).vgs
        body += [mos_source(kind, f"g{index}", f"g{index}", vgs), mos_source(kind, f"d{index}", f"d{index}", vds),
                 f"X{index} d{index} g{index} {rail} {rail} {model} W={w} L={l}"]
    body += [".control", "op"] + [f"let density{index} = abs(i(vd{index})) / {w}e-6\nprint density{index}"
                                  for index, (_, w, *_) in enumerate(points)] + [".endc", ".end", ""]
    figures = spice.run(deck(corner, "\n".join(body)), tmp_path / corner)
    for index, (_, _, _, density, _) in enumerate(points):
        assert figures[f"density{index}"] == pytest.approx(density, rel=5e-3)


# Points between the grid values for the table against a direct op. The pair length of 0.35 um is
# the least lvt length and so a grid edge, so one nfet point also lies between two lengths.
OFF_GRID = {
    "nfet_vds0.45": (NFET, 2.5, 0.35, 0.7, 0.45),
    "nfet_vds0.9": (NFET, 2.5, 0.35, 0.7, 0.9),
    "nfet_l0.42": (NFET, 2.5, 0.42, 0.7, 0.45),
    "pfet_l0.6": (PFET, 4.0, 0.6, 1.3, 0.45),
}
OFF_GRID_CASES = [(corner, name) for name in OFF_GRID for corner in ("tt", "ff_hot")
                  if corner == "tt" or name.startswith("nfet")]
# known misses of the linear interpolation, by figure, corner and point
PFET_L = ("the pfet at L 0.6 um, 1.3 uA/um, VSD 0.45 V lies between two lengths and two VSD lines, just above "
          "vdsat, where the table's linear interpolation reads {}")
MISSES = {
    ("vgs", "tt", "pfet_l0.6"): PFET_L.format("VSG 4.0 mV off against 3 mV"),
    ("gds_id", "tt", "pfet_l0.6"): PFET_L.format("gds/ID 7.9% high against 5%"),
}


def off_grid_cases(figure):
    cases = []
    for corner, name in OFF_GRID_CASES:
        reason = MISSES.get((figure, corner, name))
        marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
        cases.append(pytest.param(corner, name, id=f"{corner}-{name}", marks=marks))
    return cases


def between(value, grid):
    return grid[0] < value < grid[-1] and all(not math.isclose(value, entry) for entry in grid)


def test_off_grid_points_lie_between_grid_values():
    for name, (model, w, l, density, vds) in OFF_GRID.items():
        assert between(density, characterise.densities()), name
        assert between(vds, characterise.DRAINS), name
        assert between(l, characterise.LENGTHS) or l == characterise.LENGTHS[0], name
    assert sum(between(l, characterise.LENGTHS) for model, _, l, _, _ in OFF_GRID.values() if model == NFET) == 1
    assert all(key[1:] in OFF_GRID_CASES for key in MISSES)


@pytest.fixture(scope="module")
def direct_at(tmp_path_factory):
    """The direct figures of every off-grid point, one ngspice run per corner."""
    runs = {}

    def figures(corner):
        if corner not in runs:
            names = [name for case_corner, name in OFF_GRID_CASES if case_corner == corner]
            found = direct(tmp_path_factory.mktemp("direct"), corner, [OFF_GRID[name] for name in names])
            runs[corner] = dict(zip(names, found))
        return runs[corner]
    return figures


def compared(direct_at, table, corner, name):
    model, w, l, density, vds = OFF_GRID[name]
    return direct_at(corner)[name], table.mos(corner, model[14:], l, density, vds)


@ngspice
@pytest.mark.parametrize("corner, name", off_grid_cases("direct"))
def test_off_grid_direct_op_matches_its_own_slopes(direct_at, corner, name):
    found = direct_at(corner)[name]
    assert found["density"] == pytest.approx(OFF_GRID[name][3], rel=1e-3)
    # the model's gm and gds against the current's own slopes
    assert found["gm_id_difference"] == pytest.approx(found["gm_id"], rel=0.01)
    assert found["gds_id_difference"] == pytest.approx(found["gds_id"], rel=0.02)


@ngspice
@pytest.mark.parametrize("corner, name", off_grid_cases("vgs"))
def test_off_grid_vgs_against_direct_op(direct_at, table, corner, name):
    found, point = compared(direct_at, table, corner, name)
    assert abs(point.vgs - found["vgs"]) < 3e-3


@ngspice
@pytest.mark.parametrize("corner, name", off_grid_cases("gm_id"))
def test_off_grid_gm_id_against_direct_op(direct_at, table, corner, name):
    found, point = compared(direct_at, table, corner, name)
    assert point.gm_id == pytest.approx(found["gm_id"], rel=0.05)


@ngspice
@pytest.mark.parametrize("corner, name", off_grid_cases("gds_id"))
def test_off_grid_gds_id_against_direct_op(direct_at, table, corner, name):
    found, point = compared(direct_at, table, corner, name)
    assert point.gds_id == pytest.approx(found["gds_id"], rel=0.05)


@ngspice
@pytest.mark.parametrize("corner, name", off_grid_cases("vdsat"))
def test_off_grid_vdsat_against_direct_op(direct_at, table, corner, name):
    found, point = compared(direct_at, table, corner, name)
    assert point.vdsat == pytest.approx(found["vdsat"], rel=0.05)


RAMP = 10e-3 / 1e-9     # V/s, 10 mV in 1 ns


def ramp(start):
    return f"pwl(0 {start} 1n {start} 2n {start + 10e-3})"


@ngspice
def test_capacitances_by_charge_ramp(tmp_path, table):
    """Gate and drain ramps in a transient give C = I / (dV/dt), a second method beside the .ac."""
    # grid points, so that the two methods are compared without the interpolation in between
    densities = characterise.densities()

    def nearest(value):
        return min(densities, key=lambda density: abs(math.log(density / value)))

    points = {"n": (NFET, 2.5, characterise.LENGTHS[0], nearest(7.0), characterise.DRAINS[-1]),
              "p": (PFET, 4.0, characterise.LENGTHS[-1], nearest(1.0), characterise.DRAINS[0])}
    body = ["", "Vdd vdd 0 {vdd}"]
    measures = []
    for kind, (model, w, l, density, vds) in points.items():
        rail = "0" if kind == "n" else "vdd"
        vgs = table.mos("tt", model[14:], l, density, vds).vgs
        body += [mos_source(kind, f"ga{kind}", f"ga{kind}", ramp(vgs)),
                 mos_source(kind, f"da{kind}", f"da{kind}", vds),
                 f"Xa{kind} da{kind} ga{kind} {rail} {rail} {model} W={w} L={l}",
                 mos_source(kind, f"gb{kind}", f"gb{kind}", vgs),
                 mos_source(kind, f"db{kind}", f"db{kind}", ramp(vds)),
                 f"Xb{kind} db{kind} gb{kind} {rail} {rail} {model} W={w} L={l}"]
        measures += [f"meas tran gate_a{kind} find i(vga{kind}) at=1.5n",
                     f"meas tran gate_b{kind} find i(vgb{kind}) at=1.5n",
                     f"meas tran drain_rest{kind} find i(vdb{kind}) at=0.99n",
                     f"meas tran drain_quarter{kind} find i(vdb{kind}) at=1.25n",
                     f"meas tran drain_half{kind} find i(vdb{kind}) at=1.5n"]
    switch_w, switch_l = characterise.SWITCH_SIZE
    for form, extra in (("plain", ""), ("drawn", characterise.DRAWN)):
        body += [f"Vs{form} s{form} 0 dc {ramp(0.5)}",
                 f"Xs{form} s{form} 0 0 0 sky130_fd_pr__nfet_01v8 W={switch_w} L={switch_l}{extra}"]
        measures += [f"meas tran switch_{form} find i(vs{form}) at=1.5n"]
    body += [".control", "tran 1p 2n"] + measures + [".endc", ".end", ""]
    figures = spice.run(deck("tt", "\n".join(body)), tmp_path / "ramp")

    for kind, (model, w, l, density, vds) in points.items():
        point = table.mos("tt", model[14:], l, density, vds)
        # the source current is the current into the device, sign for sign, for both polarities
        gate = abs(figures[f"gate_a{kind}"]) / RAMP
        coupled = abs(figures[f"gate_b{kind}"]) / RAMP
        # the drain current also follows gds along the ramp, so it is taken back to the ramp start
        step = 2 * figures[f"drain_quarter{kind}"] - figures[f"drain_half{kind}"] - figures[f"drain_rest{kind}"]
        assert gate * 1e15 / (w * l) == pytest.approx(point.cgg_ff_um2, rel=0.03)
        assert coupled * 1e15 / w == pytest.approx(point.cgd_ff_um, rel=0.03)
        assert abs(step) / RAMP * 1e15 / w == pytest.approx(point.cdd_ff_um, rel=0.03)
    for form, drawn in (("plain", False), ("drawn", True)):
        assert abs(figures[f"switch_{form}"]) / RAMP * 1e15 == pytest.approx(
            table.switch("tt", "nfet_01v8", switch_w, switch_l, drawn=drawn), rel=0.03)


@ngspice
def test_resistance_at_a_third_length(tmp_path, table):
    body = "\nVr r 0 dc 0.1\nXr r 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=120\n.control\nop\n" \
           "let ohm = 0.1 / abs(i(vr))\nprint ohm\n.endc\n.end\n"
    figures = spice.run(deck("tt", body), tmp_path / "resistor")
    assert table.resistance("tt", "res_xhigh_po_0p35", 120) == pytest.approx(figures["ohm"], rel=5e-3)


def test_resistance_by_hand(table):
    # kit body: 2000 ohm/sq over weff = 0.35 - 0.056 - 0.0672 (0.69 - 0.35) um, with leff = l - 0.0592 um;
    # each head is 188.2 / (weff + 1.41) ohm
    weff = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    per_um = 2000 / weff
    end = 2 * 188.2 / (weff + 1.41) - 0.0592 * per_um
    assert table.resistance("tt", "res_xhigh_po_0p35", 35) == pytest.approx(per_um * 35 + end, rel=5e-3)
    assert table.resistance("tt", "res_xhigh_po_0p35", 35) == pytest.approx(258e3, rel=0.01)
