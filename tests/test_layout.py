from collections import Counter
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from asaku import design as design_module
from asaku.layout import fgquad

# SKY130 GDS layers
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
CAPM = (89, 44)
METALS = {
    "met1": ((68, 20), (68, 5)),
    "met2": ((69, 20), (69, 5)),
    "met3": ((70, 20), (70, 5)),
}

PORTS = ["d1", "d2", "vsp", "x", "inp", "inn", "vbc", "rst", "vss"]

# dummies are unit fingers, sized by M1
DEVICE_OF = {"A": "M1", "B": "M2", "a": "M1r", "b": "M2r", "D": "M1"}


def read_back(point, path):
    built, _, placement = fgquad.build(point)
    built.write(str(path))
    layout = kdb.Layout()
    layout.read(str(path))
    return SimpleNamespace(point=point, layout=layout, top=layout.top_cell(), placement=placement)


@pytest.fixture(params=["design", "resized"])
def drawn(request, tmp_path):
    return read_back(request.getfixturevalue(request.param), tmp_path / "fgquad.gds")


def region(quad, pair):
    index = quad.layout.find_layer(*pair)
    if index is None:
        return kdb.Region()
    return kdb.Region(quad.top.begin_shapes_rec(index))


def dbu(quad, value_um):
    return round(value_um / quad.layout.dbu)


def row_boxes(quad, kinds=None):
    found = kdb.Region()
    for fingers in quad.placement.rows.values():
        for kind, box in fingers:
            if kinds is None or kind in kinds:
                found.insert(kdb.Box(*box))
    return found


def off_grid(layout):
    grid = round(0.005 / layout.dbu)
    found = []
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    points = [shape.text.trans.disp]
                else:
                    polygon = shape.polygon
                    points = list(polygon.each_point_hull())
                    for hole in range(polygon.holes()):
                        points += list(polygon.each_point_hole(hole))
                if any(p.x % grid or p.y % grid for p in points):
                    found.append(f"{cell.name} {layout.get_info(index)} {shape}")
        for instance in cell.each_inst():
            displacement = instance.trans.disp
            if displacement.x % grid or displacement.y % grid:
                found.append(f"{cell.name} instance {instance}")
    return found


# grid

def test_every_shape_on_grid(drawn):
    assert drawn.top.name == "fgquad"
    assert not off_grid(drawn.layout)


@pytest.mark.parametrize("changes", [
    pytest.param({name: {"l": 0.355} for name in ("M1", "M2", "M1r", "M2r")}, id="unit_l_0.355"),
    pytest.param({name: {"l": 0.505} for name in ("S1", "S2")}, id="switch_l_0.505"),
])
def test_odd_gate_length_on_grid(write_variant, tmp_path, changes):
    point = design_module.load(write_variant({"device": changes}))
    assert not off_grid(read_back(point, tmp_path / "fgquad.gds").layout)


# fingers and plates

def test_row_finger_gates(drawn):
    poly, diff = region(drawn, POLY), region(drawn, DIFF)
    for fingers in drawn.placement.rows.values():
        for kind, box in fingers:
            device = drawn.point[DEVICE_OF[kind]]
            island = diff & kdb.Region(kdb.Box(*box))
            assert island.area() == kdb.Box(*box).area()
            gate = poly & island
            assert gate.count() == 1 and gate.area() == gate.bbox().area()
            assert (gate.bbox().width(), gate.bbox().height()) == (dbu(drawn, device.l), dbu(drawn, device.w))


def test_switch_gates(drawn):
    poly, diff = region(drawn, POLY), region(drawn, DIFF)
    switches = diff.not_interacting(row_boxes(drawn))
    sizes = sorted((gate.bbox().width(), gate.bbox().height()) for gate in (poly & switches).each())
    expected = sorted((dbu(drawn, drawn.point[name].l), dbu(drawn, drawn.point[name].w)) for name in ("S1", "S2"))
    assert sizes == expected


def test_gate_count(drawn):
    fingers = sum(len(row) for row in drawn.placement.rows.values())
    assert (region(drawn, POLY) & region(drawn, DIFF)).count() == fingers + 2


def test_finger_counts(drawn):
    point, dummies = drawn.point, drawn.point.dummies
    kinds = Counter(kind for row in drawn.placement.rows.values() for kind, _ in row)
    assert kinds == {
        "A": point["M1"].fingers, "B": point["M2"].fingers,
        "a": point["M1r"].fingers, "b": point["M2r"].fingers, "D": 4 * dummies,
    }
    for row in drawn.placement.rows.values():
        pattern = [kind for kind, _ in row]
        assert pattern[:dummies] == pattern[-dummies:] == ["D"] * dummies
        assert "D" not in pattern[dummies:-dummies]


def test_capacitor_plates(drawn):
    plates = region(drawn, CAPM).merged()
    assert all(plate.area() == plate.bbox().area() for plate in plates.each())
    sizes = sorted((plate.bbox().width(), plate.bbox().height()) for plate in plates.each())
    names = ("Cin1", "Cin2", "Cbc1", "Cbc2")
    assert sizes == sorted((dbu(drawn, drawn.point[n].w), dbu(drawn, drawn.point[n].l)) for n in names)


# quad properties

def test_tap_ring_closed(drawn):
    tap = region(drawn, TAP).merged()
    assert tap.count() == 1
    ring = next(iter(tap.each()))
    assert ring.holes() == 1
    hole = kdb.Region(kdb.Polygon(list(ring.each_point_hole(0))))
    rows = row_boxes(drawn)
    assert (rows - region(drawn, DIFF)).is_empty()
    assert (rows - hole).is_empty()


def test_port_labels_on_metal(drawn):
    found = set()
    for drawing, label in METALS.values():
        index = drawn.layout.find_layer(*label)
        if index is None:
            continue
        metal = region(drawn, drawing).merged()
        for shape in drawn.top.shapes(index).each():
            if shape.is_text() and any(p.inside(shape.text.trans.disp) for p in metal.each()):
                found.add(shape.text.string)
    assert set(PORTS) - found == set()


def test_common_centroid(drawn):
    centres = {"A": [], "B": []}
    for row in drawn.placement.rows.values():
        for kind, (x1, _, x2, _) in row:
            if kind in centres:
                centres[kind].append((x1 + x2) / 2)
    assert len(centres["A"]) == len(centres["B"]) > 0
    mean = {kind: sum(xs) / len(xs) for kind, xs in centres.items()}
    assert abs(mean["A"] - mean["B"]) <= 5
