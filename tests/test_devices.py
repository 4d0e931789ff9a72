import shutil
from pathlib import Path

import pytest

from asaku import characterise, devices

CASES = Path(__file__).resolve().parent / "cases"
DATA = Path(devices.__file__).parent / "data"
NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"
DRAINS = characterise.DRAINS
LOW, HIGH = characterise.DENSITY_RANGE
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot"]
# the committed design point's MOS geometries and the ibias mirror unit
GEOMETRIES_OF_DESIGN = [(NFET, 2.5, 8.0), (NFET, 3.5, 1.0), (PFET, 0.8, 0.7), (PFET, 4.0, 0.5)]


def case_folder(folder, mos="devices_grid.csv", resistors="devices_resistors.csv",
                switches="devices_switches.csv"):
    for name, target in ((mos, devices.MOS_FILE), (resistors, devices.RESISTOR_FILE),
                         (switches, devices.SWITCH_FILE)):
        shutil.copy(CASES / name, folder / target)
    return folder


@pytest.fixture
def small(tmp_path):
    return devices.load(case_folder(tmp_path))


@pytest.fixture(scope="module")
def committed():
    return devices.load()


def values(point):
    return [point.vgs, point.gm_id, point.gds_id, point.vdsat, point.cgg_ff_um2, point.cgd_ff_um, point.cdd_ff_um]


# lookups on the small table

def test_grid_point_returns_its_row(small):
    assert values(small.mos("tt", NFET, 0.7, 4, 1.0, w=2.5)) == [0.53, 21.5, 0.15, 0.06, 6.5, 0.24, 0.33]


# 8 uA/um is half way from 4 to 16 in log (linear in density would give a third);
# 0.55 V is a quarter of the way from 0.4 to 1 V
INTERPOLATED = [
    pytest.param((0.35, 8, 0.4), {"vgs": 0.475, "gm_id": 18.0, "cgg_ff_um2": 5.75}, id="log-density"),
    pytest.param((0.35, 1, 0.55), {"vgs": 0.395, "gds_id": 0.475, "cgd_ff_um": 0.2475, "cdd_ff_um": 0.345},
                 id="linear-vds"),
]


@pytest.mark.parametrize("where, expected", INTERPOLATED)
def test_one_axis_is_interpolated(small, where, expected):
    l, density, vds = where
    point = small.mos("tt", NFET, l, density, vds, w=2.5)
    for name, value in expected.items():
        assert getattr(point, name) == pytest.approx(value), name


def test_both_axes_at_once(small):
    # half way on each axis at L 0.7 um: 0.50 + 0.025 (density) - 0.01 (VDS)
    point = small.mos("tt", NFET, 0.7, 2, 0.7, w=2.5)
    assert point.vgs == pytest.approx(0.515)
    assert point.gm_id == pytest.approx(23.25)
    assert point.gds_id == pytest.approx(0.25)


def test_each_width_reads_its_own_rows(small):
    narrow = small.mos("tt", NFET, 0.35, 2, 0.7, w=2.5)
    wide = small.mos("tt", NFET, 0.35, 2, 0.7, w=5.0)
    assert wide.vgs == pytest.approx(narrow.vgs - 0.02)
    assert wide.gm_id == pytest.approx(narrow.gm_id + 1)


def test_row_order_does_not_matter(tmp_path, small):
    reversed_ = devices.load(case_folder(tmp_path, mos="devices_grid_reversed.csv"))
    for w, l, density, vds in ((2.5, 0.7, 2, 0.7), (2.5, 0.35, 16, 1.0), (5.0, 0.35, 5, 0.45)):
        assert values(reversed_.mos("tt", NFET, l, density, vds, w=w)) == pytest.approx(
            values(small.mos("tt", NFET, l, density, vds, w=w)))


@pytest.mark.parametrize("density, vds", [(1, 0.4), (16, 0.4), (1, 1.0), (16, 1.0)])
def test_edges_pass(small, density, vds):
    small.mos("tt", NFET, 0.35, density, vds, w=2.5)


@pytest.mark.parametrize("density, vds, named", [
    (0.999, 0.4, "density 0.999 uA/um"),
    (16.01, 0.4, "density 16.01 uA/um"),
    (1, 0.399, "VDS 0.399 V"),
    (1, 1.001, "VDS 1.001 V"),
])
def test_just_outside_raises(small, density, vds, named):
    with pytest.raises(devices.TableError, match=named) as error:
        small.mos("tt", NFET, 0.35, density, vds, w=2.5)
    assert "outside the table" in str(error.value)


GEOMETRIES = "nfet_01v8_lvt 2.5/0.35, nfet_01v8_lvt 2.5/0.7, nfet_01v8_lvt 5/0.35"


@pytest.mark.parametrize("w, l", [
    (2.5, 0.4375),     # between two lengths of one width
    (2.5, 0.349),
    (2.5, 1.0),
    (3.75, 0.35),      # between two widths of one length
    (4.0, 0.7),        # a length of the table at another width
    (5.0, 0.7),
])
def test_geometry_not_in_the_table_raises(small, w, l):
    with pytest.raises(devices.TableError) as error:
        small.mos("tt", NFET, l, 4, 0.7, w=w)
    message = str(error.value)
    assert f"sky130_devices.csv: no nfet_01v8_lvt {w:g}/{l:g} um at tt" in message
    assert f"({GEOMETRIES})" in message and "run `make devices` after a change of sizes" in message


@pytest.mark.parametrize("w, l, holds", [
    (2.5 + 1e-6, 0.35, True), (2.5 - 1e-6, 0.35, True), (2.5, 0.35 + 1e-6, True), (2.5, 0.35 - 1e-6, True),
    (2.5 + 1.1e-6, 0.35, False), (2.5 - 1.1e-6, 0.35, False), (2.5, 0.35 + 1.1e-6, False), (2.5, 0.35 - 1.1e-6, False),
])
def test_geometry_matches_within_a_micro_um(small, w, l, holds):
    if holds:
        assert small.mos("tt", NFET, l, 4, 0.4, w=w).vgs == 0.45
    else:
        with pytest.raises(devices.TableError, match="no nfet_01v8_lvt"):
            small.mos("tt", NFET, l, 4, 0.4, w=w)


def test_width_is_required_by_name(small):
    with pytest.raises(TypeError):
        small.mos("tt", NFET, 0.35, 4, 0.4)
    with pytest.raises(TypeError):
        small.mos("tt", NFET, 0.35, 4, 0.4, 2.5)


def test_ranges_of_one_geometry(small):
    assert small.density_range("tt", NFET, 2.5, 0.7) == (1, 16)
    assert small.vds_range("tt", NFET, 5.0, 0.35) == (0.4, 1)
    with pytest.raises(devices.TableError, match="no nfet_01v8_lvt 5/0.7 um at tt"):
        small.density_range("tt", NFET, 5.0, 0.7)
    with pytest.raises(devices.TableError, match="no nfet_01v8_lvt 4/0.35 um at tt"):
        small.vds_range("tt", NFET, 4.0, 0.35)


def test_geometries_of_a_corner(small):
    assert small.geometries("tt") == [(NFET, 2.5, 0.35), (NFET, 2.5, 0.7), (NFET, 5.0, 0.35)]
    assert small.geometries("ff_hot") == []


def test_unknown_corner_and_model_raise(small):
    with pytest.raises(devices.TableError, match="no corner 'nocorner'.*tt"):
        small.mos("nocorner", NFET, 0.35, 1, 0.4, w=2.5)
    with pytest.raises(devices.TableError, match="no model 'nomodel'"):
        small.mos("tt", "nomodel", 0.35, 1, 0.4, w=2.5)
    with pytest.raises(devices.TableError, match="no corner 'nocorner'"):
        small.resistance("nocorner", "res_xhigh_po_0p35", 10)
    with pytest.raises(devices.TableError, match="no model 'nomodel'"):
        small.switch("tt", "nomodel", 0.42, 0.5)


def test_not_a_number_raises(small):
    with pytest.raises(devices.TableError, match="not a finite number"):
        small.mos("tt", NFET, 0.35, float("nan"), 0.4, w=2.5)
    with pytest.raises(devices.TableError, match="W None um is not a finite number"):
        small.mos("tt", NFET, 0.35, 1, 0.4, w=None)
    with pytest.raises(devices.TableError, match="L nan um is not a finite number"):
        small.mos("tt", NFET, float("nan"), 1, 0.4, w=2.5)


# resistors and switches

def test_resistance_is_the_line(small):
    assert small.resistance("tt", "res_xhigh_po_0p35", 50) == pytest.approx(7000 * 50 - 200)
    assert small.resistance("ff_hot", "res_xhigh_po_0p35", 50) == pytest.approx(6000 * 50 - 150)


def test_resistance_least_length(small):
    assert small.resistance("tt", "res_xhigh_po_0p35", 1.0) == pytest.approx(6800)
    with pytest.raises(devices.TableError, match="least drawn length"):
        small.resistance("tt", "res_xhigh_po_0p35", 0.999)


def test_switch_by_corner(small):
    assert small.switch("tt", "nfet_01v8", 0.42, 0.5) == 0.36
    assert small.switch("ff_hot", "nfet_01v8", 0.42, 0.5) == 0.33


def test_switch_of_another_size_raises(small):
    with pytest.raises(devices.TableError, match="0.43/0.5 um.*0.42/0.5"):
        small.switch("tt", "nfet_01v8", 0.43, 0.5)


# garbled tables

@pytest.mark.parametrize("name, reader, message", [
    ("devices_missing_column.csv", devices.read_mos, r":2: no column cdd_ff_um"),
    ("devices_word_in_number.csv", devices.read_mos, r":7: gm_id is not a number \('twenty'\)"),
    ("devices_duplicate_row.csv", devices.read_mos, r":15: duplicates line 7"),
    ("devices_empty.csv", devices.read_mos, r": empty table"),
    ("devices_header_only.csv", devices.read_mos, r": no rows under the header"),
    ("devices_short_row.csv", devices.read_mos, r":5: 12 fields where the header has 13"),
    ("devices_no_width.csv", devices.read_mos, r":2: no column w_um"),
    ("devices_resistors_word.csv", devices.read_resistors, r":4: end_ohm is not a number"),
    ("devices_switches_duplicate.csv", devices.read_switches, r":5: duplicates line 3"),
])
def test_garbled_table_names_file_and_line(name, reader, message):
    with pytest.raises(devices.TableError, match=f"{name}{message}"):
        reader(CASES / name)


def test_missing_row_names_the_grid_point(tmp_path):
    with pytest.raises(devices.TableError, match=r"sky130_devices.csv: no row for tt nfet_01v8_lvt 2.5/0.7, "
                                                 r"VDS 0.4 V, 4 uA/um"):
        devices.load(case_folder(tmp_path, mos="devices_missing_row.csv"))


def test_geometry_missing_at_one_corner(tmp_path):
    with pytest.raises(devices.TableError, match=r"sky130_devices.csv: no rows for nfet_01v8_lvt 2.5/0.7 at ff_hot"):
        devices.load(case_folder(tmp_path, mos="devices_corner_missing_geometry.csv"))


def test_garbled_table_through_load_names_the_file(tmp_path):
    with pytest.raises(devices.TableError, match=r"sky130_switches.csv:5: duplicates"):
        devices.load(case_folder(tmp_path, switches="devices_switches_duplicate.csv"))


def test_missing_file(tmp_path):
    with pytest.raises(devices.TableError, match=r"sky130_devices.csv: cannot read"):
        devices.load(tmp_path)


# the committed tables

def committed_row(corner, model, w, l, vds, density):
    rows = devices.read_mos(DATA / devices.MOS_FILE)
    return list(rows[(corner, model, w, l, vds, density)])


@pytest.mark.parametrize("vds", DRAINS)
def test_committed_grid_point_returns_its_row(committed, vds):
    for corner, (model, w, l) in (("tt", (NFET, 3.5, 1.0)), ("sf_cold", (NFET, 2.5, 8.0)), ("ff_hot", (PFET, 0.8, 0.7)),
                                  ("ss_cold", (PFET, 4.0, 0.5))):
        density = characterise.densities(l)[characterise.DENSITY_STEPS // 2]
        assert values(committed.mos(corner, model, l, density, vds, w=w)) == committed_row(corner, model, w, l, vds,
                                                                                          density)


def test_committed_geometries_are_the_design_points(committed, design):
    assert list(characterise.geometries(design)) == GEOMETRIES_OF_DESIGN
    for corner in CORNERS:
        assert committed.geometries(corner) == GEOMETRIES_OF_DESIGN


@pytest.mark.parametrize("geometry", GEOMETRIES_OF_DESIGN)
def test_committed_grid_is_the_script_grid(committed, geometry):
    model, w, l = geometry
    assert committed.vds_range("tt", model, w, l) == (DRAINS[0], DRAINS[-1])
    assert committed.density_range("tt", model, w, l) == (LOW, characterise.densities(l)[-1])
    grid = committed.grid("tt", model, w, l)
    assert (grid.drains, grid.densities) == (DRAINS, characterise.densities(l))


def test_committed_table_has_every_corner(committed):
    for name in CORNERS:
        for model, w, l in GEOMETRIES_OF_DESIGN:
            committed.mos(name, model, l, LOW, DRAINS[0], w=w)
        committed.resistance(name, "res_xhigh_po_0p35", 10)
        committed.switch(name, characterise.SWITCH, *characterise.SWITCH_SIZE)


@pytest.mark.parametrize("density, vds", [(LOW, DRAINS[0]), (HIGH, DRAINS[-1])])
def test_committed_edges_pass(committed, density, vds):
    committed.mos("tt", PFET, 0.7, density, vds, w=0.8)


@pytest.mark.parametrize("density, vds", [
    (LOW - 1e-4, DRAINS[0]), (HIGH + 1e-2, DRAINS[0]), (1, DRAINS[0] - 1e-3), (1, DRAINS[-1] + 1e-3),
])
def test_committed_just_outside_raises(committed, density, vds):
    with pytest.raises(devices.TableError, match="outside the table"):
        committed.mos("tt", NFET, 1.0, density, vds, w=3.5)


# the mirror unit's grid tops out at 20 uA/um over L
@pytest.mark.parametrize("density, outside", [(2.5, False), (2.51, True)])
def test_committed_long_unit_top(committed, density, outside):
    if outside:
        with pytest.raises(devices.TableError, match="density 2.51 uA/um.*outside the table"):
            committed.mos("tt", NFET, 8.0, density, DRAINS[0], w=2.5)
    else:
        committed.mos("tt", NFET, 8.0, density, DRAINS[0], w=2.5)


@pytest.mark.parametrize("model, w, l", [(PFET, 4.0, 0.7), (PFET, 0.8, 0.5), (NFET, 5.0, 0.35), (NFET, 2.5, 0.5)])
def test_committed_lookup_at_another_size_raises(committed, model, w, l):
    with pytest.raises(devices.TableError, match=rf"no {model} {w:g}/{l:g} um at tt.*make devices"):
        committed.mos("tt", model, l, 1.0, 0.7, w=w)
