"""Layouts for the rule deck's tests, each the generator's quad with one change.

Run as a script to write every case into a folder for a look in KLayout:
    python3 tests/cases/rule_layouts.py [DESIGN] [FOLDER]
"""

import sys
from contextlib import contextmanager
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from asaku import design as design_module  # noqa: E402
from asaku.layout import fgquad  # noqa: E402
from asaku.layout.tech import LAYERS  # noqa: E402

REACH = 2000                # nm beyond a finger's diffusion on its gate side
CLEAR = 200                 # nm beyond it elsewhere


class Quad:
    """A drawn quad that a case may change before it is written."""

    def __init__(self, point):
        self.layout, self.cell, self.placement = fgquad.build(point)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def replace(self, name, region):
        shapes = self.cell.shapes(self.layer(name))
        shapes.clear()
        shapes.insert(region)

    def region(self, name):
        return kdb.Region(self.cell.shapes(self.layer(name)))

    def finger(self, row, kind, index):
        """Diffusion box of the index-th finger of a kind in a row, counted from the left."""
        boxes = [box for found, box in self.placement.rows[row] if found == kind]
        return boxes[index]

    def window(self, row, box):
        x1, y1, x2, y2 = box
        if row == 1:
            return kdb.Box(x1 - CLEAR, y1 - CLEAR, x2 + CLEAR, y2 + REACH)
        return kdb.Box(x1 - CLEAR, y1 - REACH, x2 + CLEAR, y2 + CLEAR)

    def each_inside(self, window):
        for index in self.layout.layer_indexes():
            for shape in list(self.cell.shapes(index).each_overlapping(window)):
                if window.contains(shape.bbox().p1) and window.contains(shape.bbox().p2):
                    yield shape

    def write(self, path):
        self.layout.write(str(path))
        return path


# ring

def slit_ring(quad, width):
    """Cut the ring's tap across its bottom side, 1 um in from the left."""
    inner, outer = quad.placement.ring_inner, quad.placement.ring_outer
    x = inner[0] + 1000
    cut = kdb.Box(x, outer[1] - 10, x + width, inner[1] + 10)
    quad.replace("tap", quad.region("tap") - kdb.Region(cut))


def bridge_slit(quad, height):
    """Cut the ring 270 nm wide, then close the cut with a tap sliver of the given height."""
    slit_ring(quad, 270)
    inner, outer = quad.placement.ring_inner, quad.placement.ring_outer
    x, y = inner[0] + 1000, outer[1] + 100
    quad.replace("tap", quad.region("tap") + kdb.Region(kdb.Box(x - 5, y, x + 275, y + height)))


def kiss_ring(quad):
    """Cut the bottom side so that its two pieces touch at one corner only."""
    inner, outer = quad.placement.ring_inner, quad.placement.ring_outer
    x, middle = inner[0] + 1000, (outer[1] + inner[1]) // 2
    cut = kdb.Region(kdb.Box(x - 300, middle, x, inner[1] + 10)) + kdb.Region(kdb.Box(x, outer[1] - 10, x + 300, middle))
    quad.replace("tap", quad.region("tap") - cut)


def remove_ring(quad):
    quad.replace("tap", kdb.Region())


def strip_ring_implant(quad):
    """Take the p+ implant off the right side of the ring."""
    outer = quad.placement.ring_outer
    side = kdb.Box(outer[2] - 2000, outer[1] - 1000, outer[2] + 1000, outer[3] + 1000)
    quad.replace("psdm", quad.region("psdm") - kdb.Region(side))


def pull_in_ring(quad):
    """Move the ring's left side in between the left dummies and the next fingers."""
    inner, outer = quad.placement.ring_inner, quad.placement.ring_outer
    dummy = quad.finger(1, "D", 0)
    x = dummy[2] + 60
    strip = kdb.Region(kdb.Box(x, outer[1], x + 150, outer[3]))
    cut = kdb.Region(kdb.Box(outer[0], outer[1], x, outer[3]))
    quad.replace("tap", quad.region("tap") - cut + strip)
    quad.replace("psdm", quad.region("psdm") + strip.sized(125))


def untie_ring(quad):
    """Remove the contacts on the ring's tap, so that it floats."""
    quad.replace("licon", quad.region("licon") - quad.region("licon").interacting(quad.region("tap")))


def cut_ring_vias(quad):
    """Lift the row vss tracks off the ring, so the dummies float."""
    outer = kdb.Box(*quad.placement.ring_outer)
    band = kdb.Region(outer) - kdb.Region(outer.enlarged(-500))
    for shape in list(quad.cell.shapes(quad.layer("via1")).each()):
        if not band.interacting(kdb.Region(shape.bbox())).is_empty():
            shape.delete()


def label_row_vss(quad):
    """Cut the vss tracks off the ring and label each of them vss on its own."""
    cut_ring_vias(quad)
    texts = quad.cell.shapes(quad.layer("met2_label"))
    for row in (1, 2):
        dummy = quad.finger(row, "D", 0)
        for shape in quad.cell.shapes(quad.layer("via1")).each_overlapping(quad.window(row, dummy)):
            if shape.bbox().center().x == dummy[0] + 145:
                texts.insert(kdb.Text("vss", kdb.Trans(shape.bbox().center())))


# rows

def drop_finger(quad, row, kind, index):
    for shape in quad.each_inside(quad.window(row, quad.finger(row, kind, index))):
        shape.delete()


def retie_dummy(quad, kind):
    """Move the row 1 left dummy's via1 cuts onto the drain track of the first finger of a kind."""
    device, dummy = quad.finger(1, kind, 0), quad.finger(1, "D", 0)
    target = next(_vias_at(quad, 1, device, device[2] - 145)).bbox().center().y
    for x in (dummy[0] + 145, dummy[2] - 145):
        for shape in list(_vias_at(quad, 1, dummy, x)):
            shape.transform(kdb.Trans(0, target - shape.bbox().center().y))


def _vias_at(quad, row, box, x):
    for shape in quad.cell.shapes(quad.layer("via1")).each_overlapping(quad.window(row, box)):
        if shape.bbox().center().x == x:
            yield shape


def cut_outer_diffusion(quad):
    """Diffusion of the row 1 left dummy cut away up to its gate, so it has one side only."""
    box = quad.finger(1, "D", 0)
    gate = (kdb.Region(kdb.Box(*box)) & quad.region("poly")).bbox()
    quad.replace("diff", quad.region("diff") - kdb.Region(kdb.Box(box[0], box[1], gate.left, box[3])))


def remark(quad, row, kind, index, remove=(), add=()):
    """Take implant or threshold layers off one finger, or put them on."""
    for name in remove:
        grow = 180 if name == "lvtn" else 125
        quad.replace(name, quad.region(name) - kdb.Region(kdb.Box(*quad.finger(row, kind, index)).enlarged(grow)))
    for name in add:
        quad.replace(name, quad.region(name) + kdb.Region(kdb.Box(*quad.finger(row, kind, index)).enlarged(125)))


def shift_finger(quad, row, kind, index, dx, dy=0):
    for shape in quad.each_inside(quad.window(row, quad.finger(row, kind, index))):
        shape.transform(kdb.Trans(dx, dy))


def lengthen_gate(quad, row, kind, index, grow, both_sides=False):
    """Widen the poly that crosses a finger's diffusion, so its L grows."""
    box = quad.finger(row, kind, index)
    island = kdb.Box(*box)
    for shape in quad.each_inside(quad.window(row, box)):
        if shape.layer == quad.layer("poly") and shape.bbox().overlaps(island):
            gate = shape.bbox()
            shape.box = kdb.Box(gate.left - (grow if both_sides else 0), gate.bottom, gate.right + grow, gate.top)


def lengthen_all(quad, kind, grow):
    for row in (1, 2):
        count = sum(1 for found, _ in quad.placement.rows[row] if found == kind)
        for index in range(count):
            lengthen_gate(quad, row, kind, index, grow, both_sides=True)


def drop_inner(quad, kind):
    """Drop the second and third finger of a kind in both rows."""
    for row in (1, 2):
        for index in (2, 1):
            drop_finger(quad, row, kind, index)


@contextmanager
def generator(**changes):
    """The generator module with some of its names replaced while the block runs."""
    originals = {name: getattr(fgquad, name) for name in changes}
    for name, value in changes.items():
        setattr(fgquad, name, value)
    try:
        yield
    finally:
        for name, value in originals.items():
            setattr(fgquad, name, value)


def traded(row, first, second):
    """row_patterns with two fingers of one row traded, dummies included in the count."""
    original = fgquad.row_patterns

    def patterns(*args):
        rows = [list(pattern) for pattern in original(*args)]
        pattern = rows[row - 1]
        pattern[first], pattern[second] = pattern[second], pattern[first]
        return tuple(rows)

    return patterns


def bar_between_rows(quad, gap):
    """A tap bar across the ring between the two rows, on p+ and clear of the row implants."""
    inner = quad.placement.ring_inner
    dummy = quad.finger(2, "D", 0)
    middle = dummy[3] + gap // 2
    box = kdb.Box(inner[0], middle - 205, inner[2], middle + 205)
    quad.replace("tap", quad.region("tap") + kdb.Region(box))
    quad.replace("psdm", quad.region("psdm") + kdb.Region(box.enlarged(125)))
    for name in ("nsdm", "lvtn"):
        quad.replace(name, quad.region(name) - kdb.Region(box.enlarged(130)))


# threshold implant

def move_lvtn(quad, dx, dy=0):
    """lvtn over the rows moved; each reset switch keeps its own."""
    lvtn = quad.region("lvtn")
    rows = lvtn.interacting(quad.region("diff") & quad.region("poly"), 2)
    quad.replace("lvtn", (lvtn - rows) + rows.moved(dx, dy))


def lvtn_over_switch(quad, enclosure):
    """lvtn of the leftmost reset switch redrawn to enclose its gate by the given margin."""
    gates = quad.region("diff") & quad.region("poly")
    switch = min(gates.each(), key=lambda polygon: polygon.bbox().left).bbox()
    kept = quad.region("lvtn").not_interacting(kdb.Region(switch))
    quad.replace("lvtn", kept + kdb.Region(switch.enlarged(enclosure)))


def lvtn_to_datatype(quad, datatype):
    """lvtn drawn on another datatype of its layer, which the deck does not read."""
    number, _ = LAYERS["lvtn"]
    quad.cell.shapes(quad.layout.layer(number, datatype)).insert(quad.region("lvtn"))
    quad.replace("lvtn", kdb.Region())


def labels_to_pins(quad):
    for metal in ("li", "met1", "met2", "met3", "met4"):
        source = quad.cell.shapes(quad.layer(metal + "_label"))
        target = quad.cell.shapes(quad.layer(metal + "_pin"))
        for shape in list(source.each()):
            target.insert(shape.text)
            shape.delete()


def strip_labels(quad):
    for index in quad.layout.layer_indexes():
        for shape in list(quad.cell.shapes(index).each()):
            if shape.is_text():
                shape.delete()


CASES = {
    "clean": lambda quad: None,
    "ring_slit_5nm": lambda quad: slit_ring(quad, 5),
    "ring_slit_270nm": lambda quad: slit_ring(quad, 270),
    "ring_removed": remove_ring,
    "ring_without_implant": strip_ring_implant,
    "ring_untied": untie_ring,
    "ring_sliver_145nm": lambda quad: bridge_slit(quad, 145),
    "ring_sliver_150nm": lambda quad: bridge_slit(quad, 150),
    "ring_kissing_corner": kiss_ring,
    "ring_off_row_vss": cut_ring_vias,
    "row_vss_labelled_apart": label_row_vss,
    "ring_pulled_in": pull_in_ring,
    "row1_left_dummy_dropped": lambda quad: drop_finger(quad, 1, "D", 0),
    "row2_right_dummy_dropped": lambda quad: drop_finger(quad, 2, "D", -1),
    "row1_left_dummy_moved_200nm": lambda quad: shift_finger(quad, 1, "D", 0, -200),
    "row1_left_dummy_onto_column": lambda quad: shift_finger(quad, 1, "D", 0, -1000),
    "row2_right_dummy_moved_10nm": lambda quad: shift_finger(quad, 2, "D", -1, 10),
    "row2_right_dummy_moved_5nm": lambda quad: shift_finger(quad, 2, "D", -1, 5),
    "row1_left_dummy_on_d1": lambda quad: retie_dummy(quad, "A"),
    "row1_left_dummy_one_sided": cut_outer_diffusion,
    "row1_left_dummy_p_plus": lambda quad: remark(quad, 1, "D", 0, ("nsdm", "lvtn"), ("psdm",)),
    "row1_left_dummy_standard_vt": lambda quad: remark(quad, 1, "D", 0, ("lvtn",)),
    "m1_two_fingers_standard_vt": lambda quad: (remark(quad, 1, "A", 0, ("lvtn",)), remark(quad, 2, "A", -1, ("lvtn",))),
    "m1_all_fingers_longer": lambda quad: lengthen_all(quad, "A", 10),
    "m1_half_dropped": lambda quad: drop_inner(quad, "A"),
    "row1_right_dummy_longer": lambda quad: lengthen_gate(quad, 1, "D", -1, 50),
    "row2_left_dummy_longer": lambda quad: lengthen_gate(quad, 2, "D", 0, 50),
    "row2_left_dummy_shorter": lambda quad: lengthen_gate(quad, 2, "D", 0, -50),
    "m1_shifted_40nm": lambda quad: shift_finger(quad, 1, "A", 1, 40),
    "m1_shifted_45nm": lambda quad: shift_finger(quad, 1, "A", 1, 45),
    "m2_shifted_back_45nm": lambda quad: shift_finger(quad, 2, "B", -2, -45),
    "m1_raised_45nm": lambda quad: shift_finger(quad, 1, "A", 1, 0, 45),
    "m1_beside_dummy_shifted_45nm": lambda quad: shift_finger(quad, 1, "A", 0, 45),
    "m1r_shifted_10nm": lambda quad: shift_finger(quad, 1, "a", 0, 10),
    "m1r_shifted_15nm": lambda quad: shift_finger(quad, 1, "a", 0, 15),
    "m2r_shifted_back_15nm": lambda quad: shift_finger(quad, 2, "b", 0, -15),
    "lvtn_left_290nm": lambda quad: move_lvtn(quad, -290),
    "lvtn_left_295nm": lambda quad: move_lvtn(quad, -295),
    "lvtn_left_370nm": lambda quad: move_lvtn(quad, -370),
    "lvtn_left_800nm": lambda quad: move_lvtn(quad, -800),
    "lvtn_right_290nm": lambda quad: move_lvtn(quad, 290),
    "lvtn_right_295nm": lambda quad: move_lvtn(quad, 295),
    "lvtn_up_5nm": lambda quad: move_lvtn(quad, 0, 5),
    "lvtn_down_5nm": lambda quad: move_lvtn(quad, 0, -5),
    "switch_lvtn_175nm": lambda quad: lvtn_over_switch(quad, 175),
    "switch_lvtn_180nm": lambda quad: lvtn_over_switch(quad, 180),
    "lvtn_removed": lambda quad: quad.replace("lvtn", kdb.Region()),
    "lvtn_on_datatype_20": lambda quad: lvtn_to_datatype(quad, 20),
    "labels_on_pins": labels_to_pins,
    "labels_stripped": strip_labels,
}


def make(point, name, path):
    """Write one case of CASES, drawn from a loaded design point."""
    quad = Quad(point)
    CASES[name](quad)
    return quad.write(path)


def make_swapped(point, path, row=1, first=1, second=2):
    with generator(row_patterns=traded(row, first, second)):
        return Quad(point).write(path)


def make_wrapped(point, path, trans, top="fgquad", name="clean"):
    """A case of CASES as an instance, rotated or mirrored, in a new top cell."""
    quad = Quad(point)
    CASES[name](quad)
    if top == "fgquad":
        quad.cell.name = "core"
    cell = quad.layout.create_cell(top)
    cell.insert(kdb.CellInstArray(quad.cell.cell_index(), trans))
    return quad.write(path)


def make_scaled(point, name, path, factor):
    """A case of CASES written at a database unit of 1 nm / factor, geometry unchanged."""
    quad = Quad(point)
    CASES[name](quad)
    quad.layout.transform(kdb.ICplxTrans(factor))
    quad.layout.dbu = 0.001 / factor
    return quad.write(path)


def make_barred(point, path, gap=1500, bar=True):
    """Rows pulled apart, with or without a tap bar of the ring between them."""
    with generator(ROW_GAP=gap):
        quad = Quad(point)
    if bar:
        bar_between_rows(quad, gap)
    return quad.write(path)


def make_garbled_label(point, path, label="vbc"):
    """A GDS whose text record of one label holds a byte that is no UTF-8."""
    clean = Quad(point).write(path).read_bytes()
    record = bytes([0, 4 + len(label) + len(label) % 2, 0x19, 0x06]) + label.encode()
    assert record in clean
    path.write_bytes(clean.replace(record, record[:-1] + b"\xff", 1))
    return path


def main(argv):
    design = argv[1] if len(argv) > 1 else ROOT / "designs" / "fgamp.toml"
    folder = Path(argv[2] if len(argv) > 2 else ROOT / "build" / "rule_cases")
    folder.mkdir(parents=True, exist_ok=True)
    point = design_module.load(design)
    for name in CASES:
        print(make(point, name, folder / f"{name}.gds"))
    print(make_swapped(point, folder / "row1_fingers_swapped.gds"))


if __name__ == "__main__":
    main(sys.argv)
