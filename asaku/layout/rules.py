"""Project rule deck of the quad: guard ring, row dummies and common centroid."""

from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .tech import LAYERS

TOLERANCE = 5               # nm, one grid step, for centroids and pitch
GAP_PROBE = 150             # nm, outer band of the ring that any cut crosses
RING_SEARCH = 5000          # nm around the quad where an open ring is looked for

# nets of the quad in each cell that holds one
QUAD_NETS = {
    "fgquad": {"pair": ("d1", "d2"), "source": "vsp", "replica": "x", "ground": "vss"},
}

CONDUCTORS = ["diff", "tap", "poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2",
              "met3", "via3", "met4", "capm"]
STACK = [("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"),
         ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"),
         ("met3", "via3_metal"), ("via3_metal", "met4"), ("capm", "via3_plate"), ("via3_plate", "met4")]
LABELS = {"li_label": "li", "met1_label": "met1", "met2_label": "met2", "met3_label": "met3",
          "met4_label": "met4"}


class RuleError(Exception):
    """The input cannot be read, so nothing can be decided."""


@dataclass
class Finger:
    gate: kdb.Box
    gate_net: str
    terminals: frozenset        # source and drain nets
    kind: str = ""              # M1, M2, M1r, M2r or dummy

    @property
    def row(self):
        return (self.gate.bottom, self.gate.top)

    @property
    def centre(self):
        return self.gate.center()


@dataclass
class Quad:
    cell: str
    nets: dict
    fingers: list
    tap: kdb.Region
    psdm: kdb.Region
    ground_tap: kdb.Region      # tap shapes on the ground net


def um(value):
    return f"{value / 1000:.3f}"


def place(box):
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um"


# input

def read(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such layout")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name the one to check")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell named {cell_name}")
    if cell.name not in QUAD_NETS:
        raise RuleError(f"{path}: cell {cell.name} holds no quad that the deck knows")
    cell.flatten(-1, True)
    return layout, cell


# nets

def connect(layout, cell):
    """Nets from diffusion to met4, with the MIM top plate reached through via3."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layer = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in CONDUCTORS}
    derived = {
        "gate": layer["diff"] & layer["poly"],
        "sd": layer["diff"] - layer["poly"],
        "via3_plate": layer["via3"] & layer["capm"],
        "via3_metal": layer["via3"] - layer["capm"],
    }
    for name, region in derived.items():
        l2n.register(region, name)
    layer.update(derived)

    for name in {name for pair in STACK for name in pair}:
        l2n.connect(layer[name])
    for lower, upper in STACK:
        l2n.connect(layer[lower], layer[upper])
    for label, metal in LABELS.items():
        l2n.connect(layer[metal], l2n.make_text_layer(layout.layer(*LAYERS[label]), label))
    l2n.extract_netlist()
    return l2n, layer


def probe(l2n, region, point):
    net = l2n.probe_net(region, point)
    return None if net is None else net.expanded_name()


def find_fingers(l2n, layer):
    """Every gate with the name of its gate net and of the nets on both sides."""
    found = []
    for polygon in layer["gate"].merged().each():
        box = polygon.bbox()
        middle = box.center()
        sides = [kdb.Point(box.left - 1, middle.y), kdb.Point(box.right + 1, middle.y),
                 kdb.Point(middle.x, box.bottom - 1), kdb.Point(middle.x, box.top + 1)]
        terminals = {probe(l2n, layer["sd"], point) for point in sides} - {None}
        found.append(Finger(box, probe(l2n, layer["poly"], middle), frozenset(terminals)))
    return found


def classify(found, nets):
    """Name the fingers of the quad and drop every other device."""
    first, second = nets["pair"]
    pair = {frozenset({nets["source"], first}): "M1", frozenset({nets["source"], second}): "M2"}
    quad = []
    for finger in found:
        if finger.terminals == {finger.gate_net}:
            finger.kind = "dummy"
        elif finger.terminals in pair:
            finger.kind = pair[finger.terminals]
        elif nets["replica"] in finger.terminals and len(finger.terminals) == 2:
            # LVS holds the replica source to vss, so any net is taken here
            finger.kind = "replica"
        else:
            continue
        quad.append(finger)
    return quad


def in_rows(fingers):
    """Matched fingers, and the dummies that stand in a row with one of them."""
    matched = {finger.row for finger in fingers if finger.kind != "dummy"}
    return [finger for finger in fingers if finger.row in matched]


def extract(path, cell_name=None):
    layout, cell = read(path, cell_name)
    nets = QUAD_NETS[cell.name]
    l2n, layer = connect(layout, cell)
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise RuleError(f"{path}: no nets found in {cell.name}")
    labelled = {part: net.name for net in circuit.each_net() if net.name for part in net.name.split(",")}
    for name in (*nets["pair"], nets["source"], nets["replica"], nets["ground"]):
        if name not in labelled:
            raise RuleError(f"{path}: no net labelled {name} in {cell.name}")
        if labelled[name] != name:
            raise RuleError(f"{path}: the labels {labelled[name]} are on one net in {cell.name}")
    ground_tap = l2n.shapes_of_net(circuit.net_by_name(nets["ground"]), layer["tap"])
    # merged() copies the shapes, which a region of the layout would lose with it
    psdm = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["psdm"]))).merged()
    tap = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["tap"]))).merged()
    quad = in_rows(classify(find_fingers(l2n, layer), nets))
    if not any(finger.kind == "M1" for finger in quad):
        raise RuleError(f"{path}: no finger of M1 (terminals {nets['source']} and {nets['pair'][0]}) in {cell.name}")
    return Quad(cell.name, nets, quad, tap, psdm, ground_tap)


# rules

def check_ring(quad):
    """A closed p+ tap ring on the ground net encloses every finger of the quad."""
    gates = kdb.Region()
    for finger in quad.fingers:
        gates.insert(finger.gate)
    ring, enclosed = None, kdb.Region()
    for polygon in quad.tap.each():
        for hole in range(polygon.holes()):
            inside = gates.inside(kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole)))))
            if inside.count() > enclosed.count():
                ring, enclosed = kdb.Region(polygon), inside
    if ring is None:
        return [_open_ring(quad.tap, gates.bbox())]

    errors = []
    outside = gates - enclosed
    if not outside.is_empty():
        errors.append(f"ring: {outside.count()} fingers at {place(outside.bbox())} lie outside the ring at {place(ring.bbox())}")
    bare = ring - quad.psdm
    if not bare.is_empty():
        errors.append(f"ring: tap without p+ implant at {place(bare.bbox())}")
    loose = ring - quad.ground_tap
    if not loose.is_empty():
        errors.append(f"ring: tap at {place(loose.bbox())} is not on {quad.nets['ground']}")
    return errors


def _open_ring(tap, quad_box):
    around = tap.interacting(kdb.Region(quad_box.enlarged(RING_SEARCH)))
    if around.is_empty():
        return f"ring: no tap ring around the quad at {place(quad_box)}"
    hull = around.bbox()
    band = kdb.Region(hull) - kdb.Region(hull.enlarged(-GAP_PROBE))
    gaps = list((band - around).merged().each())
    where = ", ".join(place(gap.bbox()) for gap in gaps[:3]) if gaps else "a place the deck cannot find"
    return f"ring: the tap ring around the quad at {place(quad_box)} is open at {where}"


def rows(quad):
    """Fingers of each row, left to right."""
    found = {}
    for finger in sorted(quad.fingers, key=lambda f: f.centre.x):
        found.setdefault(finger.row, []).append(finger)
    return dict(sorted(found.items()))


def check_dummies(quad, needed):
    """Each row ends in at least `needed` unit-sized dummies at both ends, at the row's pitch."""
    errors = []
    for (bottom, top), members in rows(quad).items():
        where = f"row at y {um(bottom)} to {um(top)} um"
        unit = Counter(_size(f) for f in members if f.kind != "dummy").most_common(1)[0][0]
        steps = [b.centre.x - a.centre.x for a, b in zip(members, members[1:])]
        pitch = Counter(steps).most_common(1)[0][0] if steps else 0
        for end, ordered in (("left", members), ("right", members[::-1])):
            count = next(i for i, f in enumerate(ordered) if f.kind != "dummy")
            if count < needed:
                first = ordered[count]
                errors.append(f"dummies: {where} has {count} of {needed} dummies at its {end} end,"
                              f" {first.kind} finger at {place(first.gate)}")
            for dummy, neighbour in zip(ordered[:count], ordered[1:count + 1]):
                if _size(dummy) != unit:
                    errors.append(f"dummies: {where} has a {_size_text(_size(dummy))} dummy at {place(dummy.gate)},"
                                  f" not the row's {_size_text(unit)} unit")
                step = abs(neighbour.centre.x - dummy.centre.x)
                if abs(step - pitch) > TOLERANCE:
                    errors.append(f"dummies: {where} has a dummy at {place(dummy.gate)} {um(step)} um from its"
                                  f" neighbour, off the row's pitch of {um(pitch)} um")
    return errors


def _size(finger):
    return (finger.gate.height(), finger.gate.width())


def _size_text(size):
    return f"{um(size[0])}/{um(size[1])} um"


def centroid(fingers):
    area = sum(f.gate.area() for f in fingers)
    x = sum(f.centre.x * f.gate.area() for f in fingers) / area
    y = sum(f.centre.y * f.gate.area() for f in fingers) / area
    return x, y


def name_replicas(quad):
    """M1r shares its gate with M1 and M2r with M2. Returns the findings for any other gate."""
    errors = []
    gate_of = {}
    for kind in ("M1", "M2"):
        nets = {f.gate_net for f in quad.fingers if f.kind == kind}
        if len(nets) != 1:
            errors.append(f"centroid: the fingers of {kind} lie on {len(nets)} gate nets, not one")
        gate_of.update({net: kind + "r" for net in nets})
    for finger in quad.fingers:
        if finger.kind != "replica":
            continue
        if finger.gate_net in gate_of:
            finger.kind = gate_of[finger.gate_net]
        else:
            errors.append(f"centroid: replica finger at {place(finger.gate)} shares its gate with neither M1 nor M2")
    return errors


def check_centroid(quad):
    """M1 and M2 share one centroid, and M1r and M2r lie point-symmetric about it."""
    errors = name_replicas(quad)
    devices = {kind: [f for f in quad.fingers if f.kind == kind] for kind in ("M1", "M2", "M1r", "M2r")}
    for kind, members in devices.items():
        if not members:
            errors.append(f"centroid: no finger of {kind} found")
    if errors:
        return errors

    m1, m2 = centroid(devices["M1"]), centroid(devices["M2"])
    r1, r2 = centroid(devices["M1r"]), centroid(devices["M2r"])
    pair = ((m1[0] + m2[0]) / 2, (m1[1] + m2[1]) / 2)
    replicas = ((r1[0] + r2[0]) / 2, (r1[1] + r2[1]) / 2)
    comparisons = [("M1", m1, "M2", m2), ("the M1r and M2r midpoint", replicas, "the M1 and M2 centroid", pair)]
    for first, a, second, b in comparisons:
        offset = max(abs(a[0] - b[0]), abs(a[1] - b[1]))
        if offset > TOLERANCE:
            errors.append(
                f"centroid: {first} at ({um(a[0])}, {um(a[1])}) um and {second} at ({um(b[0])}, {um(b[1])}) um"
                f" are {offset:.1f} nm apart, more than {TOLERANCE} nm")
    return errors


def check(path, cell_name=None, dummies=1):
    """All findings of the deck for one layout. An empty list means every rule holds."""
    quad = extract(path, cell_name)
    return quad, check_ring(quad) + check_dummies(quad, dummies) + check_centroid(quad)
