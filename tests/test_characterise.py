import math
import shutil
from pathlib import Path

import pytest

from asaku import characterise, devices, spice
from asaku import design as design_module
from asaku.layout import junctions

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "fgamp.limits.toml"
DESIGN = ROOT / "designs" / "fgamp.toml"
CASES = Path(__file__).resolve().parent / "cases"
DATA = Path(devices.__file__).parent / "data"
NFET, PFET = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"
SIZES = list(characterise.geometries(design_module.load(DESIGN, check_kit=False)))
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

@pytest.mark.parametrize("l", [0.35, 0.7, 1.0])
def test_density_grid(l):
    grid = characterise.densities(l)
    assert len(grid) == characterise.DENSITY_STEPS and grid[0] == 0.05 and grid[-1] == 20.0 and 1.0 in grid
    ratios = [upper / lower for lower, upper in zip(grid, grid[1:])]
    assert max(ratios) / min(ratios) == pytest.approx(1, abs=1e-4)


@pytest.mark.parametrize("l, top", [(1.001, 19.98), (2.0, 10.0), (8.0, 2.5)])
def test_density_grid_top_falls_above_one_um(l, top):
    grid = characterise.densities(l)
    assert len(grid) == characterise.DENSITY_STEPS and grid[0] == 0.05
    assert grid[-1] == pytest.approx(top, rel=1e-4) and grid[-1] < 20.0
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


def test_geometries_of_the_design_point(design, write_variant):
    assert characterise.geometries(design) == {
        ("nfet_01v8_lvt", 2.5, 8.0): ["ibias mirror unit"],
        ("nfet_01v8_lvt", 3.5, 1.0): ["M1", "M2", "M1r", "M2r"],
        ("pfet_01v8_lvt", 0.8, 0.7): ["M3d", "M4d"],
        ("pfet_01v8_lvt", 4.0, 0.5): ["M3", "M4"],
    }
    # one load resized, so its twin keeps the old geometry; the switches never count
    resized = design_module.load(write_variant({"device": {"M3d": {"w": 1.2}, "S1": {"w": 0.6}}}))
    found = characterise.geometries(resized)
    assert found[("pfet_01v8_lvt", 0.8, 0.7)] == ["M4d"] and found[("pfet_01v8_lvt", 1.2, 0.7)] == ["M3d"]
    assert not [names for names in found.values() if "S1" in names or "S2" in names]


def test_mirror_unit_counted_once_when_a_device_shares_it(write_variant):
    reference = design_module.load(DESIGN, check_kit=False)["MB1"]
    unit = {"w": reference.w, "l": reference.l}
    shared = {"device": {name: unit for name in ("M1", "M2", "M1r", "M2r")}}
    point = design_module.load(write_variant(shared))
    found = characterise.geometries(point)
    assert found[("nfet_01v8_lvt", 2.5, 8.0)] == ["M1", "M2", "M1r", "M2r", "ibias mirror unit"]
    assert ("nfet_01v8_lvt", 3.5, 1.0) not in found


def test_tags_tell_every_geometry_apart():
    tags = [entry["tag"] for entry in characterise.grid_entries(SIZES)]
    assert len(tags) == len(set(tags)) == len(SIZES) * len(characterise.DRAINS)


def placeholder_figures():
    figures = {name: 1.0 for name in characterise.expected(SIZES)}
    for entry in characterise.grid_entries(SIZES):
        for index, density in enumerate(characterise.densities(entry["l"])):
            figures[f"density_{entry['tag']}_d{index:02d}"] = density
    return figures


@pytest.mark.parametrize("reached, converged", [(1.0001, True), (0.9999, True), (1.00011, False), (0.99989, False)])
def test_bias_search_convergence_limit(reached, converged):
    figures = placeholder_figures()
    name = characterise.tag("pfet_01v8_lvt", 0.8, 0.7, characterise.DRAINS[0])
    figures[f"density_{name}_{characterise.step(characterise.densities(0.7).index(1.0))}"] = reached
    corner = spice.corner("tt", LIMITS)
    if converged:
        rows = characterise.mos_rows(corner, SIZES, figures)
        assert len(rows) == len(SIZES) * len(characterise.DRAINS) * characterise.DENSITY_STEPS
    else:
        with pytest.raises(characterise.CharacteriseError, match="tt pfet_01v8_lvt 0.8/0.7 VDS 0.3: .*did not converge"):
            characterise.mos_rows(corner, SIZES, figures)


def test_unknown_corner_fails(tmp_path, capsys):
    assert characterise.main(["--check", "nocorner", "--out", str(tmp_path), "--limits", str(LIMITS)]) == 1
    assert "no corner named 'nocorner'" in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert characterise.main(["--corner", "tt", "--out", str(tmp_path / "run"), "--data", str(tmp_path / "data"),
                              "--limits", str(LIMITS), "--design", str(DESIGN)]) == 1
    assert "no sky130A models under PDK_ROOT" in capsys.readouterr().err
    assert not (tmp_path / "data").exists()


@pytest.mark.parametrize("name, message", [
    ("design_not_toml.toml", "not valid TOML"),
    ("no_such_design.toml", "cannot read the design point"),
])
def test_unreadable_design_point_fails(tmp_path, capsys, name, message):
    for mode in (["--check", "tt"], ["--corner", "tt", "--data", str(tmp_path / "data")]):
        assert characterise.main(mode + ["--out", str(tmp_path / "run"), "--design", str(CASES / name),
                                         "--limits", str(LIMITS)]) == 1
        assert message in capsys.readouterr().err
    assert not (tmp_path / "run").exists() and not (tmp_path / "data").exists()


def test_check_fails_on_a_table_made_for_other_sizes(tmp_path, capsys, write_variant):
    resized = write_variant({"device": {"M3d": {"w": 1.0}, "M4d": {"w": 1.0}}})
    assert characterise.main(["--check", "tt", "--design", str(resized), "--out", str(tmp_path / "run"),
                              "--limits", str(LIMITS)]) == 1
    error = capsys.readouterr().err
    assert f"sky130_devices.csv was not made for the sizes of {resized} at tt" in error
    assert "missing pfet_01v8_lvt 1/0.7 (M3d, M4d)" in error and "extra   pfet_01v8_lvt 0.8/0.7" in error
    assert "run `make devices` after a change of sizes" in error
    # decided from the table alone, before any ngspice run
    assert not (tmp_path / "run").exists()


def test_check_fails_on_a_table_that_lacks_a_geometry(tmp_path, capsys):
    rows = small_rows()
    characterise.write_tables(rows, tmp_path / "data", lambda kind: "")
    assert characterise.main(["--check", "tt", "--design", str(DESIGN), "--data", str(tmp_path / "data"),
                              "--out", str(tmp_path / "run"), "--limits", str(LIMITS)]) == 1
    error = capsys.readouterr().err
    for line in ("missing nfet_01v8_lvt 2.5/8 (ibias mirror unit)", "missing pfet_01v8_lvt 0.8/0.7 (M3d, M4d)",
                 "missing pfet_01v8_lvt 4/0.5 (M3, M4)"):
        assert line in error
    assert "missing nfet_01v8_lvt 3.5/1" not in error and "extra" not in error


def test_geometry_mismatch_matches_within_a_micro_um():
    sizes = {("pfet_01v8_lvt", 0.8, 0.7): ["M3d"]}
    assert characterise.geometry_mismatch(sizes, [("pfet_01v8_lvt", 0.8 + 1e-6, 0.7 - 1e-6)]) == []
    assert characterise.geometry_mismatch(sizes, [("pfet_01v8_lvt", 0.8 + 1.1e-6, 0.7)]) == [
        "  missing pfet_01v8_lvt 0.8/0.7 (M3d)", "  extra   pfet_01v8_lvt 0.800001/0.7"]
    assert characterise.geometry_mismatch(sizes, [("nfet_01v8_lvt", 0.8, 0.7)]) == [
        "  missing pfet_01v8_lvt 0.8/0.7 (M3d)", "  extra   nfet_01v8_lvt 0.8/0.7"]


def test_missing_committed_table_fails(tmp_path):
    with pytest.raises(devices.TableError, match="sky130_devices.csv: cannot read"):
        characterise.compare(small_rows(), tmp_path)


def small_rows():
    return {"mos": [["tt", "nfet_01v8_lvt", 3.5, 1.0, 0.4, 1.0, 0.5, 20.0, 0.3, 0.06, 5.5, 0.25, 0.34]],
            "resistors": [["tt", "res_xhigh_po_0p35", 7375.9, -213.22]],
            "switches": [["tt", "nfet_01v8", 0.42, 0.5, 0.36298]]}


def test_compare_finds_the_changed_row(tmp_path):
    rows = small_rows()
    characterise.write_tables(rows, tmp_path, lambda kind: "# test table\n")
    assert characterise.compare(rows, tmp_path) is None
    rows["switches"][0][4] *= 1.01
    first = characterise.compare(rows, tmp_path)
    assert "sky130_switches.csv: c_off_ff differs" in first and "0.36661" in first


def test_compare_finds_a_missing_row(tmp_path):
    rows = small_rows()
    characterise.write_tables(rows, tmp_path, lambda kind: "")
    rows["mos"][0][3] = 0.5
    first = characterise.compare(rows, tmp_path)
    assert "sky130_devices.csv: no row for tt,nfet_01v8_lvt,3.5,0.5,0.4,1" in first


def test_compare_finds_a_row_the_script_no_longer_makes(tmp_path):
    rows = small_rows()
    rows["mos"].append(["tt", "nfet_01v8_lvt", 4.0, 0.35, 0.4, 1.0, 0.5, 20.0, 0.3, 0.06, 5.5, 0.25, 0.34])
    characterise.write_tables(rows, tmp_path, lambda kind: "")
    rows["mos"].pop()
    assert "row tt,nfet_01v8_lvt,4,0.35,0.4,1 is not made by the script" in characterise.compare(rows, tmp_path)


def test_sizes_are_written_in_full(tmp_path):
    rows = small_rows()
    rows["mos"][0][2:4] = [100.005, 0.355]
    characterise.write_tables(rows, tmp_path, lambda kind: "")
    assert devices.load(tmp_path).geometries("tt") == [("nfet_01v8_lvt", 100.005, 0.355)]
    assert characterise.compare(rows, tmp_path) is None


def test_table_header_says_how_it_was_made():
    lines = [line for line in (DATA / devices.MOS_FILE).read_text().splitlines() if line.startswith("#")]
    assert lines[0].startswith("# generated by python3 -m asaku.characterise --design designs/fgamp.toml "
                               "(asaku/characterise.py) from asaku/templates/devices.spice.j2")
    assert "ngspice-" in lines[1] and "sky130A" in lines[1]
    assert "of the design point designs/fgamp.toml and no others" in lines[2]
    assert lines[4:8] == ["#   nfet_01v8_lvt 2.5/8 (ibias mirror unit)", "#   nfet_01v8_lvt 3.5/1 (M1, M2, M1r, M2r)",
                          "#   pfet_01v8_lvt 0.8/0.7 (M3d, M4d)", "#   pfet_01v8_lvt 4/0.5 (M3, M4)"]
    assert "carries the junctions that asaku/layout draws" in " ".join(lines)


# the committed tables against fresh and direct simulations

@ngspice
def test_check_passes_on_committed_tables(tmp_path, capsys):
    assert characterise.main(["--check", "tt", "--out", str(tmp_path), "--limits", str(LIMITS),
                              "--design", str(DESIGN)]) == 0
    assert "tt matches" in capsys.readouterr().out


@ngspice
@pytest.mark.parametrize("checked, changed", [("tt", "tt"), ("all", "fs_hot")])
def test_check_fails_on_a_changed_copy(tmp_path, capsys, checked, changed):
    copy = tmp_path / "data"
    copy.mkdir()
    for name in (devices.MOS_FILE, devices.RESISTOR_FILE, devices.SWITCH_FILE):
        shutil.copy(DATA / name, copy / name)
    lines = (copy / devices.MOS_FILE).read_text().splitlines(keepends=True)
    start = f"{changed},pfet_01v8_lvt,0.8,0.7,{characterise.DRAINS[-1]:g},1,"
    number = next(index for index, line in enumerate(lines) if line.startswith(start))
    fields = lines[number].rstrip("\n").split(",")
    fields[7] = f"{float(fields[7]) * 1.01:.5g}"
    lines[number] = ",".join(fields) + "\n"
    (copy / devices.MOS_FILE).write_text("".join(lines))
    assert characterise.main(["--check", checked, "--out", str(tmp_path / "run"), "--data", str(copy),
                              "--limits", str(LIMITS), "--design", str(DESIGN)]) == 1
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


def grid_density(value, l):
    return min(characterise.densities(l), key=lambda density: abs(math.log(density / value)))


# Grid points whose table VGS must give the grid density in a direct op. The pfets at 1.8 uA/um
# and VSD 0.7 V are the loads near their own bias, narrow (M3d) and wide (M3).
ON_GRID = {
    "tt": [(NFET, 3.5, 1.0, 1.0, characterise.DRAINS[0]),
           (PFET, 0.8, 0.7, grid_density(6.0, 0.7), characterise.DRAINS[-1]),
           (PFET, 0.8, 0.7, grid_density(1.8, 0.7), 0.7), (PFET, 4.0, 0.5, grid_density(1.8, 0.5), 0.7)],
    "ff_hot": [(NFET, 3.5, 1.0, 1.0, characterise.DRAINS[0]),
               (PFET, 0.8, 0.7, grid_density(6.0, 0.7), characterise.DRAINS[-1])],
}


def test_on_grid_points_are_grid_points():
    for points in ON_GRID.values():
        for model, w, l, density, vds in points:
            assert (model[14:], w, l) in SIZES and density in characterise.densities(l) and vds in characterise.DRAINS


@ngspice
@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_table_bias_reproduces_density(tmp_path, table, corner):
    points = ON_GRID[corner]
    body = ["", "Vdd vdd 0 {vdd}"]
    for index, (model, w, l, density, vds) in enumerate(points):
        kind, rail = model[14], ("0" if model[14] == "n" else "vdd")
        vgs = table.mos(corner, model[14:], l, density, vds, w=w).vgs
        body += [mos_source(kind, f"g{index}", f"g{index}", vgs), mos_source(kind, f"d{index}", f"d{index}", vds),
                 f"X{index} d{index} g{index} {rail} {rail} {model} W={w} L={l}"]
    body += [".control", "op"] + [f"let density{index} = abs(i(vd{index})) / {w}e-6\nprint density{index}"
                                  for index, (_, w, *_) in enumerate(points)] + [".endc", ".end", ""]
    figures = spice.run(deck(corner, "\n".join(body)), tmp_path / corner)
    for index, (_, _, _, density, _) in enumerate(points):
        assert figures[f"density{index}"] == pytest.approx(density, rel=5e-3)


@ngspice
def test_load_currents_at_one_vsg(tmp_path, table):
    """Both loads as diodes at VSG 0.635 V: the hand equations' current against a direct op. A table made at
    W = 4 um read 23% low for M3d here. The limit is the 3 mV VSG limit times gm/ID near 7."""
    from asaku import equations
    vsg = 0.635
    loads = [(PFET, 0.8, 0.7), (PFET, 4.0, 0.5)]
    body = ["", "Vdd vdd 0 {vdd}", f"Vg g 0 dc {{vdd - {vsg}}}"]
    body += [f"Vd{index} vdd s{index} dc 0\nX{index} g g s{index} vdd {model} W={w} L={l}"
             for index, (model, w, l) in enumerate(loads)]
    body += [".control", "op"] + [f"let current{index} = abs(i(vd{index})) * 1e6\nprint current{index}"
                                  for index in range(len(loads))] + [".endc", ".end", ""]
    figures = spice.run(deck("tt", "\n".join(body)), tmp_path / "loads")
    for index, (model, w, l) in enumerate(loads):
        hand = equations.density_at(table, "tt", model[14:], l, vsg, vsg, w=w) * w
        assert hand == pytest.approx(figures[f"current{index}"], rel=0.02)


@pytest.mark.parametrize("model, w, l", [
    ("nfet_01v8_lvt", 2.5, 1.0), ("pfet_01v8_lvt", 4.0, 0.6), ("pfet_01v8_lvt", 4.0, 0.7), ("pfet_01v8_lvt", 0.8, 0.5),
])
def test_lookup_between_or_across_geometries_raises(table, model, w, l):
    with pytest.raises(devices.TableError, match=rf"no {model} {w:g}/{l:g} um at tt.*make devices"):
        table.mos("tt", model, l, 0.7, 0.45, w=w)


# Points between the grid values of density and VDS for the table against a direct op, one at each
# geometry. pfet_m3d is the diode load at the VSG of 0.615 V where it carries about 1.5 uA at tt.
OFF_GRID = {
    "nfet_vds0.45": (NFET, 3.5, 1.0, 0.43, 0.45),
    "nfet_vds0.9": (NFET, 3.5, 1.0, 0.43, 0.9),
    "nfet_mirror": (NFET, 2.5, 8.0, 0.1, 0.65),
    "pfet_m3": (PFET, 4.0, 0.5, 1.3, 0.45),
    "pfet_m3d": (PFET, 0.8, 0.7, 1.875, 0.615),
}
OFF_GRID_CASES = [(corner, name) for name in OFF_GRID for corner in ("tt", "ff_hot")]
# known misses of the linear interpolation, by figure, corner and point
MISSES = {}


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
        assert between(density, characterise.densities(l)), name
        assert between(vds, characterise.DRAINS), name
        assert (model[14:], w, l) in SIZES, name
    assert {(model[14:], w, l) for model, w, l, _, _ in OFF_GRID.values()} == set(SIZES)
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
    return direct_at(corner)[name], table.mos(corner, model[14:], l, density, vds, w=w)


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


def drawn(w, l, strips_pass_gate=False):
    return junctions.text(junctions.finger(w, l, strips_pass_gate))


def ramp(start):
    return f"pwl(0 {start} 1n {start} 2n {start + 10e-3})"


@ngspice
def test_capacitances_by_charge_ramp(tmp_path, table):
    """Gate and drain ramps in a transient give C = I / (dV/dt), a second method beside the .ac."""
    # grid points, so that the two methods are compared without the interpolation in between
    points = {"n": (NFET, 3.5, 1.0, grid_density(7.0, 1.0), characterise.DRAINS[-1]),
              "p": (PFET, 0.8, 0.7, grid_density(1.0, 0.7), characterise.DRAINS[0])}
    body = ["", "Vdd vdd 0 {vdd}"]
    measures = []
    for kind, (model, w, l, density, vds) in points.items():
        rail = "0" if kind == "n" else "vdd"
        vgs = table.mos("tt", model[14:], l, density, vds, w=w).vgs
        body += [mos_source(kind, f"ga{kind}", f"ga{kind}", ramp(vgs)),
                 mos_source(kind, f"da{kind}", f"da{kind}", vds),
                 f"Xa{kind} da{kind} ga{kind} {rail} {rail} {model} W={w} L={l} {drawn(w, l)}",
                 mos_source(kind, f"gb{kind}", f"gb{kind}", vgs),
                 mos_source(kind, f"db{kind}", f"db{kind}", ramp(vds)),
                 f"Xb{kind} db{kind} gb{kind} {rail} {rail} {model} W={w} L={l} {drawn(w, l)}"]
        measures += [f"meas tran gate_a{kind} find i(vga{kind}) at=1.5n",
                     f"meas tran gate_b{kind} find i(vgb{kind}) at=1.5n",
                     f"meas tran drain_rest{kind} find i(vdb{kind}) at=0.99n",
                     f"meas tran drain_quarter{kind} find i(vdb{kind}) at=1.25n",
                     f"meas tran drain_half{kind} find i(vdb{kind}) at=1.5n"]
    switch_w, switch_l = characterise.SWITCH_SIZE
    body += [f"Vs s 0 dc {ramp(0.5)}",
             f"Xs s 0 0 0 sky130_fd_pr__{characterise.SWITCH} W={switch_w} L={switch_l} {drawn(switch_w, switch_l, True)}"]
    measures += ["meas tran switch find i(vs) at=1.5n"]
    body += [".control", "tran 1p 2n"] + measures + [".endc", ".end", ""]
    figures = spice.run(deck("tt", "\n".join(body)), tmp_path / "ramp")

    for kind, (model, w, l, density, vds) in points.items():
        point = table.mos("tt", model[14:], l, density, vds, w=w)
        # the source current is the current into the device, sign for sign, for both polarities
        gate = abs(figures[f"gate_a{kind}"]) / RAMP
        coupled = abs(figures[f"gate_b{kind}"]) / RAMP
        # the drain current also follows gds along the ramp, so it is taken back to the ramp start
        step = 2 * figures[f"drain_quarter{kind}"] - figures[f"drain_half{kind}"] - figures[f"drain_rest{kind}"]
        assert gate * 1e15 / (w * l) == pytest.approx(point.cgg_ff_um2, rel=0.03)
        assert coupled * 1e15 / w == pytest.approx(point.cgd_ff_um, rel=0.03)
        assert abs(step) / RAMP * 1e15 / w == pytest.approx(point.cdd_ff_um, rel=0.03)
    assert abs(figures["switch"]) / RAMP * 1e15 == pytest.approx(
        table.switch("tt", characterise.SWITCH, switch_w, switch_l), rel=0.03)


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
