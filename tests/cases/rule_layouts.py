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


# rows

def drop_finger(quad, row, kind, index):
    for shape in quad.each_inside(quad.window(row, quad.finger(row, kind, index))):
        shape.delete()


def shift_finger(quad, row, kind, index, dx, dy=0):
    for shape in quad.each_inside(quad.window(row, quad.finger(row, kind, index))):
        shape.transform(kdb.Trans(dx, dy))


def lengthen_gate(quad, row, kind, index, grow):
    """Widen the poly that crosses a finger's diffusion, so its L grows."""
    box = quad.finger(row, kind, index)
    island = kdb.Box(*box)
    for shape in quad.each_inside(quad.window(row, box)):
        if shape.layer == quad.layer("poly") and shape.bbox().overlaps(island):
            gate = shape.bbox()
            shape.box = kdb.Box(gate.left, gate.bottom, gate.right + grow, gate.top)


@contextmanager
def swapped_pattern(row, first, second):
    """The generator with two fingers of one row traded, dummies included in the count."""
    original = fgquad.row_patterns

    def patterns(*args):
        rows = [list(pattern) for pattern in original(*args)]
        pattern = rows[row - 1]
        pattern[first], pattern[second] = pattern[second], pattern[first]
        return tuple(rows)

    fgquad.row_patterns = patterns
    try:
        yield
    finally:
        fgquad.row_patterns = original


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
    "ring_pulled_in": pull_in_ring,
    "row1_left_dummy_dropped": lambda quad: drop_finger(quad, 1, "D", 0),
    "row2_right_dummy_dropped": lambda quad: drop_finger(quad, 2, "D", -1),
    "row1_left_dummy_moved_200nm": lambda quad: shift_finger(quad, 1, "D", 0, -200),
    "row1_left_dummy_onto_column": lambda quad: shift_finger(quad, 1, "D", 0, -1000),
    "row2_right_dummy_moved_10nm": lambda quad: shift_finger(quad, 2, "D", -1, 10),
    "row2_right_dummy_moved_5nm": lambda quad: shift_finger(quad, 2, "D", -1, 5),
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
    "labels_stripped": strip_labels,
}


def make(point, name, path):
    """Write one case of CASES, drawn from a loaded design point."""
    quad = Quad(point)
    CASES[name](quad)
    return quad.write(path)


def make_swapped(point, path, row=1, first=1, second=2):
    with swapped_pattern(row, first, second):
        return Quad(point).write(path)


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
