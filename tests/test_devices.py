import shutil
from pathlib import Path

import pytest

from asaku import characterise, devices

CASES = Path(__file__).resolve().parent / "cases"
DATA = Path(devices.__file__).parent / "data"
NFET = "nfet_01v8_lvt"
LENGTHS, DRAINS = characterise.LENGTHS, characterise.DRAINS
LOW, HIGH = characterise.DENSITY_RANGE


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
    assert values(small.mos("tt", NFET, 0.7, 4, 1.0)) == [0.53, 21.5, 0.15, 0.06, 6.5, 0.24, 0.33]


def test_density_is_interpolated_in_its_logarithm(small):
    # 8 uA/um is half way from 4 to 16 in log; linear in density would give a third
    point = small.mos("tt", NFET, 0.35, 8, 0.4)
    assert point.vgs == pytest.approx(0.475)
    assert point.gm_id == pytest.approx(18.0)
    assert point.cgg_ff_um2 == pytest.approx(5.75)


def test_vds_is_interpolated_linearly(small):
    # 0.55 V is a quarter of the way from 0.4 to 1 V
    point = small.mos("tt", NFET, 0.35, 1, 0.55)
    assert point.vgs == pytest.approx(0.395)
    assert point.gds_id == pytest.approx(0.475)
    assert point.cgd_ff_um == pytest.approx(0.2475)
    assert point.cdd_ff_um == pytest.approx(0.345)


def test_length_is_interpolated_linearly(small):
    # 0.4375 um is a quarter of the way from 0.35 to 0.7 um
    point = small.mos("tt", NFET, 0.4375, 1, 0.4)
    assert point.vgs == pytest.approx(0.425)
    assert point.vdsat == pytest.approx(0.0475)
    assert point.cgg_ff_um2 == pytest.approx(5.25)


def test_all_three_axes_at_once(small):
    # half way on every axis: 0.40 + 0.025 (density) + 0.05 (L) - 0.01 (VDS)
    point = small.mos("tt", NFET, 0.525, 2, 0.7)
    assert point.vgs == pytest.approx(0.465)
    assert point.gm_id == pytest.approx(22.75)
    assert point.gds_id == pytest.approx(0.325)


def test_row_order_does_not_matter(tmp_path, small):
    reversed_ = devices.load(case_folder(tmp_path, mos="devices_grid_reversed.csv"))
    for l, density, vds in ((0.525, 2, 0.7), (0.35, 16, 1.0), (0.6, 5, 0.45)):
        assert values(reversed_.mos("tt", NFET, l, density, vds)) == pytest.approx(
            values(small.mos("tt", NFET, l, density, vds)))


@pytest.mark.parametrize("l, density, vds", [
    (0.35, 1, 0.4), (0.7, 1, 0.4), (0.35, 16, 0.4), (0.35, 1, 1.0), (0.7, 16, 1.0),
])
def test_edges_pass(small, l, density, vds):
    small.mos("tt", NFET, l, density, vds)


@pytest.mark.parametrize("l, density, vds, named", [
    (0.349, 1, 0.4, "L 0.349 um"),
    (0.701, 1, 0.4, "L 0.701 um"),
    (0.35, 0.999, 0.4, "density 0.999 uA/um"),
    (0.35, 16.01, 0.4, "density 16.01 uA/um"),
    (0.35, 1, 0.399, "VDS 0.399 V"),
    (0.35, 1, 1.001, "VDS 1.001 V"),
])
def test_just_outside_raises(small, l, density, vds, named):
    with pytest.raises(devices.TableError, match=named) as error:
        small.mos("tt", NFET, l, density, vds)
    assert "outside the table" in str(error.value)


def test_unknown_corner_and_model_raise(small):
    with pytest.raises(devices.TableError, match="no corner 'nocorner'.*tt"):
        small.mos("nocorner", NFET, 0.35, 1, 0.4)
    with pytest.raises(devices.TableError, match="no model 'nomodel'"):
        small.mos("tt", "nomodel", 0.35, 1, 0.4)
    with pytest.raises(devices.TableError, match="no corner 'nocorner'"):
        small.resistance("nocorner", "res_xhigh_po_0p35", 10)
    with pytest.raises(devices.TableError, match="no model 'nomodel'"):
        small.switch("tt", "nomodel", 0.42, 0.5)


def test_not_a_number_raises(small):
    with pytest.raises(devices.TableError, match="not a finite number"):
        small.mos("tt", NFET, 0.35, float("nan"), 0.4)


# resistors and switches

def test_resistance_is_the_line(small):
    assert small.resistance("tt", "res_xhigh_po_0p35", 50) == pytest.approx(7000 * 50 - 200)
    assert small.resistance("ff_hot", "res_xhigh_po_0p35", 50) == pytest.approx(6000 * 50 - 150)


def test_resistance_least_length(small):
    assert small.resistance("tt", "res_xhigh_po_0p35", 1.0) == pytest.approx(6800)
    with pytest.raises(devices.TableError, match="least drawn length"):
        small.resistance("tt", "res_xhigh_po_0p35", 0.999)


def test_switch_forms(small):
    assert small.switch("tt", "nfet_01v8", 0.42, 0.5) == 0.17
    assert small.switch("tt", "nfet_01v8", 0.42, 0.5, drawn=True) == 0.36
    assert small.switch("ff_hot", "nfet_01v8", 0.42, 0.5, drawn=True) == 0.33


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
    ("devices_short_row.csv", devices.read_mos, r":5: 11 fields where the header has 12"),
    ("devices_resistors_word.csv", devices.read_resistors, r":4: end_ohm is not a number"),
    ("devices_switches_duplicate.csv", devices.read_switches, r":5: duplicates line 3"),
])
def test_garbled_table_names_file_and_line(name, reader, message):
    with pytest.raises(devices.TableError, match=f"{name}{message}"):
        reader(CASES / name)


def test_missing_row_names_the_grid_point(tmp_path):
    with pytest.raises(devices.TableError, match=r"sky130_devices.csv: no row for tt nfet_01v8_lvt, "
                                                 r"L 0.7 um, VDS 0.4 V, 4 uA/um"):
        devices.load(case_folder(tmp_path, mos="devices_missing_row.csv"))


def test_garbled_table_through_load_names_the_file(tmp_path):
    with pytest.raises(devices.TableError, match=r"sky130_switches.csv:5: duplicates"):
        devices.load(case_folder(tmp_path, switches="devices_switches_duplicate.csv"))


def test_missing_file(tmp_path):
    with pytest.raises(devices.TableError, match=r"sky130_devices.csv: cannot read"):
        devices.load(tmp_path)


# the committed tables

def committed_row(corner, model, l, vds, density):
    rows = devices.read_mos(DATA / devices.MOS_FILE)
    return list(rows[(corner, model, l, vds, density)])


@pytest.mark.parametrize("vds", DRAINS)
def test_committed_grid_point_returns_its_row(committed, vds):
    for corner, model in (("tt", NFET), ("ff_hot", "pfet_01v8_lvt"), ("ss_cold", NFET)):
        assert values(committed.mos(corner, model, 0.5, 1.0, vds)) == committed_row(corner, model, 0.5, vds, 1.0)


def test_committed_grid_is_the_script_grid(committed):
    assert committed.vds_range("tt", NFET) == (DRAINS[0], DRAINS[-1])
    assert committed.density_range("tt", NFET) == (LOW, HIGH)
    grid = committed.grids[("tt", NFET)]
    assert (grid.lengths, grid.drains, grid.densities) == (LENGTHS, DRAINS, characterise.densities())


def test_committed_table_has_every_corner(committed):
    names = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot"]
    for name in names:
        for model in (NFET, "pfet_01v8_lvt"):
            committed.mos(name, model, LENGTHS[0], LOW, DRAINS[0])
        committed.resistance(name, "res_xhigh_po_0p35", 10)
        committed.switch(name, "nfet_01v8", 0.42, 0.5)


@pytest.mark.parametrize("l, density, vds", [(LENGTHS[0], LOW, DRAINS[0]), (LENGTHS[-1], HIGH, DRAINS[-1])])
def test_committed_edges_pass(committed, l, density, vds):
    committed.mos("tt", "pfet_01v8_lvt", l, density, vds)


@pytest.mark.parametrize("l, density, vds", [
    (LENGTHS[0] - 1e-3, 1, DRAINS[0]), (LENGTHS[-1] + 1e-3, 1, DRAINS[0]),
    (0.5, LOW - 1e-4, DRAINS[0]), (0.5, HIGH + 1e-2, DRAINS[0]),
    (0.5, 1, DRAINS[0] - 1e-3), (0.5, 1, DRAINS[-1] + 1e-3),
])
def test_committed_just_outside_raises(committed, l, density, vds):
    with pytest.raises(devices.TableError, match="outside the table"):
        committed.mos("tt", NFET, l, density, vds)
