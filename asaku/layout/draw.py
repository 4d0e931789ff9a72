"""Drawing helpers over klayout.db: boxes, cut arrays, via stacks and pins, in nm."""

import klayout.db as kdb

from .tech import GRID, LAYERS, RULES


def nm(value_um):
    """Micrometres to nm on the 5 nm grid."""
    return int(round(value_um * 1000 / GRID)) * GRID


def down(value):
    return (value // GRID) * GRID


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            number, datatype = LAYERS[name]
            self._index[name] = self.layout.layer(number, datatype)
        return self._index[name]

    def box(self, name, x1, y1, x2, y2):
        for value in (x1, y1, x2, y2):
            if value % GRID:
                raise ValueError(f"{name} box edge {value} nm is off the {GRID} nm grid")
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"{name} box ({x1}, {y1}, {x2}, {y2}) is empty")
        self.cell.shapes(self.layer(name)).insert(kdb.Box(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def text(self, name, label, x, y):
        self.cell.shapes(self.layer(name)).insert(kdb.Text(label, kdb.Trans(x, y)))

    def pin(self, metal, net, x1, y1, x2, y2):
        """Drawn metal, its pin shape and the net's label at the centre."""
        self.box(metal, x1, y1, x2, y2)
        self.box(metal + "_pin", x1, y1, x2, y2)
        self.text(metal + "_label", net, down((x1 + x2) // 2), down((y1 + y2) // 2))

    def cuts(self, name, x1, y1, x2, y2, size, space):
        """As many square cuts as fit in the box, centred on the grid. Returns their extent."""
        count_x = (x2 - x1 + space) // (size + space)
        count_y = (y2 - y1 + space) // (size + space)
        if count_x < 1 or count_y < 1:
            raise ValueError(f"no room for a {name} cut in ({x1}, {y1}, {x2}, {y2})")
        span_x = count_x * size + (count_x - 1) * space
        span_y = count_y * size + (count_y - 1) * space
        start_x = x1 + down((x2 - x1 - span_x) // 2)
        start_y = y1 + down((y2 - y1 - span_y) // 2)
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * (size + space)
                y = start_y + j * (size + space)
                self.box(name, x, y, x + size, y + size)
        return (start_x, start_y, start_x + span_x, start_y + span_y)


# Landing pad half-sizes around a single cut, square so that the end rules hold
# in both directions. The met3 and met4 pads are large to meet their minimum area.
MET1_PAD_HALF = 160
_STACK = [
    # (cut, cut size, lower pad half, upper pad half, lower layer, upper layer)
    ("mcon", RULES["mcon"], 165, MET1_PAD_HALF, "li", "met1"),
    ("via1", RULES["via1"], MET1_PAD_HALF, 160, "met1", "met2"),
    ("via2", RULES["via2"], 185, 250, "met2", "met3"),
    ("via3", RULES["via3"], 250, 250, "met3", "met4"),
]
_ORDER = ["li", "met1", "met2", "met3", "met4"]


def via_stack(canvas, x, y, bottom, top):
    """One cut per level from bottom to top metal, centred at (x, y)."""
    first, last = _ORDER.index(bottom), _ORDER.index(top)
    if last <= first:
        raise ValueError(f"no via from {bottom} to {top}")
    for cut, size, lower, upper, lower_layer, upper_layer in _STACK[first:last]:
        half = size // 2
        canvas.box(cut, x - half, y - half, x + half, y + half)
        canvas.box(lower_layer, x - lower, y - lower, x + lower, y + lower)
        canvas.box(upper_layer, x - upper, y - upper, x + upper, y + upper)
