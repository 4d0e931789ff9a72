"""Project rule deck of the quad: guard ring, row dummies, unit fingers, common centroid and lvtn over lvt gates."""

from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .tech import LAYERS, RULES

DBU = 0.001                 # um; every number below is in nm
TOLERANCE = 5               # one grid step, for centroids and pitch
TAP_WIDTH = RULES["diff_width"]
GAP_PROBE = 150             # outer band of the ring that any cut crosses
RING_SEARCH = 5000          # around the quad, where an open ring is looked for
LVTN_ENCLOSURE = RULES["lvtn_gate_enc"]

# nets of the quad in each cell that holds one
QUAD_NETS = {
    "fgquad": {"pair": ("d1", "d2"), "source": "vsp", "replica": "x", "ground": "vss"},
}

CONDUCTORS = ["diff", "tap", "poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2",
              "met3", "via3", "met4", "capm"]
STACK = [("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"),
         ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"),
         ("met3", "via3_metal"), ("via3_metal", "met4"), ("capm", "via3_plate"), ("via3_plate", "met4")]
METALS = ["li", "met1", "met2", "met3", "met4"]
MARKERS = ["nsdm", "psdm", "lvtn"]


class RuleError(Exception):
    """The input cannot be read, so nothing can be decided."""


@dataclass
class Finger:
    gate: kdb.Box
    gate_net: str
    terminals: frozenset        # source and drain nets
    along: str                  # axis of the channel, and of the row: x or y
    markers: tuple              # implant and threshold layers over the gate
    kind: str = ""              # M1, M2, M1r, M2r or dummy

    @property
    def row(self):
        if self.along == "x":
            return ("x", self.gate.bottom, self.gate.top)
        return ("y", self.gate.left, self.gate.right)

    @property
    def position(self):
        centre = self.gate.center()
        return centre.x if self.along == "x" else centre.y

    @property
    def unit(self):
        """W, L and markers."""
        if self.along == "x":
            return (self.gate.height(), self.gate.width(), self.markers)
        return (self.gate.width(), self.gate.height(), self.markers)


@dataclass
class Quad:
    cell: str
    nets: dict
    fingers: list
    tap: kdb.Region
    psdm: kdb.Region
    ground_tap: kdb.Region      # tap shapes on the ground net
    gates: kdb.Region           # every gate of the cell, in the quad or not
    lvtn: kdb.Region


def um(value):
    return f"{value / 1000:.3f}"


def place(box):
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um"


def unit_text(unit):
    width, length, markers = unit
    return f"{um(width)}/{um(length)} um ({' '.join(markers) or 'no implant'})"


def row_text(row):
    along, low, high = row
    return f"row at {'y' if along == 'x' else 'x'} {um(low)} to {um(high)} um"


# input

def read(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such layout")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
        cell = _quad_cell(path, layout, cell_name)
        name = cell.name
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    if name not in QUAD_NETS:
        raise RuleError(f"{path}: cell {name} holds no quad that the deck knows")
    cell.flatten(-1, True)
    if abs(layout.dbu - DBU) > 1e-12:
        layout.transform(kdb.ICplxTrans(layout.dbu / DBU))
        layout.dbu = DBU
    return layout, cell


def _quad_cell(path, layout, cell_name):
    """The named cell, else the top cell, else the one quad cell below it."""
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell named {cell_name}")
        return cell
    tops = layout.top_cells()
    if len(tops) == 1 and tops[0].name in QUAD_NETS:
        return tops[0]
    known = [cell for cell in layout.each_cell() if cell.name in QUAD_NETS]
    if len(known) != 1:
        names = ", ".join(cell.name for cell in tops)
        raise RuleError(f"{path}: top cells {names} and {len(known)} quad cells, name the one to check")
    return known[0]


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
    for metal in METALS:
        for purpose in ("_label", "_pin"):
            text = l2n.make_text_layer(layout.layer(*LAYERS[metal + purpose]), metal + purpose)
            l2n.connect(layer[metal], text)
    l2n.extract_netlist()
    return l2n, layer


def probe(l2n, region, point):
    net = l2n.probe_net(region, point)
    return None if net is None else net.expanded_name()


def find_fingers(l2n, layer, markers):
    """Every transistor gate, with its gate net, the nets on both sides and its markers."""
    found = []
    for polygon in layer["gate"].merged().each():
        box = polygon.bbox()
        middle = box.center()
        sides = {
            "x": [kdb.Point(box.left - 1, middle.y), kdb.Point(box.right + 1, middle.y)],
            "y": [kdb.Point(middle.x, box.bottom - 1), kdb.Point(middle.x, box.top + 1)],
        }
        for along, points in sides.items():
            nets = [probe(l2n, layer["sd"], point) for point in points]
            if None not in nets:
                covered = tuple(name for name in MARKERS if (kdb.Region(box) - markers[name]).is_empty())
                found.append(Finger(box, probe(l2n, layer["poly"], middle), frozenset(nets), along, covered))
                break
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


def check_labels(path, circuit, nets):
    """Each net of the quad carries its own label on one net."""
    carriers = {}
    for net in circuit.each_net():
        for part in (net.name or "").split(","):
            carriers.setdefault(part, []).append(net.name)
    for name in (*nets["pair"], nets["source"], nets["replica"], nets["ground"]):
        found = carriers.get(name, [])
        if not found:
            raise RuleError(f"{path}: no net labelled {name} in {circuit.name}")
        if len(found) > 1:
            raise RuleError(f"{path}: the label {name} is on {len(found)} separate nets in {circuit.name}")
        if found[0] != name:
            raise RuleError(f"{path}: the labels {found[0]} are on one net in {circuit.name}")


def require_lvtn(path, cell_name, fingers):
    """At least one finger of the quad lies under lvtn."""
    # The design allows only nfet_01v8_lvt in the quad. A quad with no finger under lvtn has lost
    # its lvtn layer, and lvtn.4b would pass with nothing to check.
    if not any("lvtn" in finger.markers for finger in fingers):
        layer = "{}/{}".format(*LAYERS["lvtn"])
        raise RuleError(f"{path}: no finger of the quad in {cell_name} lies under lvtn ({layer}),"
                        " though its devices are nfet_01v8_lvt")


def extract(path, cell_name=None):
    layout, cell = read(path, cell_name)
    nets = QUAD_NETS[cell.name]
    names = MARKERS + ["tap", "diff", "poly"]
    region = {name: kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))) for name in names}
    # merged() copies the shapes, which a region of the layout would lose with it, and the
    # minimum coherence keeps two tap pieces that only touch at a corner apart
    region = {name: shapes.merged(True, 0) for name, shapes in region.items()}
    try:
        l2n, layer = connect(layout, cell)
        circuit = l2n.netlist().circuit_by_name(cell.name)
        if circuit is None:
            raise RuleError(f"{path}: no nets found in {cell.name}")
        check_labels(path, circuit, nets)
    except RuntimeError as error:
        raise RuleError(f"{path}: labels the deck cannot read ({str(error).splitlines()[0]})") from None
    ground_tap = l2n.shapes_of_net(circuit.net_by_name(nets["ground"]), layer["tap"])
    quad = in_rows(classify(find_fingers(l2n, layer, region), nets))
    if not any(finger.kind == "M1" for finger in quad):
        raise RuleError(f"{path}: no finger of M1 (terminals {nets['source']} and {nets['pair'][0]}) in {cell.name}")
    require_lvtn(path, cell.name, quad)
    gates = region["diff"] & region["poly"]
    return Quad(cell.name, nets, quad, region["tap"], region["psdm"], ground_tap, gates, region["lvtn"])


# rules

def check_ring(quad):
    """A closed p+ tap ring on the ground net, at least the kit's tap width, encloses every finger."""
    gates = kdb.Region([kdb.Polygon(finger.gate) for finger in quad.fingers])
    ring, enclosed = None, kdb.Region()
    for polygon in quad.tap.each():
        holes = kdb.Region([kdb.Polygon(list(polygon.each_point_hole(hole))) for hole in range(polygon.holes())])
        inside = gates.inside(holes)
        if inside.count() > enclosed.count():
            ring, enclosed = kdb.Region(polygon), inside
    if ring is None:
        return [_open_ring(quad.tap, gates.bbox())]

    errors = []
    outside = gates - enclosed
    if not outside.is_empty():
        errors.append(f"ring: {outside.count()} fingers at {place(outside.bbox())} lie outside the ring at {place(ring.bbox())}")
    for pair in list(ring.width_check(TAP_WIDTH).each())[:3]:
        errors.append(f"ring: the tap is narrower than {um(TAP_WIDTH)} um at {place(pair.bbox())}")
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
    if not gaps or not hull.contains(quad_box.p1) or not hull.contains(quad_box.p2):
        return f"ring: the tap near the quad at {place(quad_box)} does not enclose it"
    where = ", ".join(place(gap.bbox()) for gap in gaps[:3])
    return f"ring: the tap ring around the quad at {place(quad_box)} is open at {where}"


def rows(quad):
    """Fingers of each row, in order along it."""
    found = {}
    for finger in sorted(quad.fingers, key=lambda f: f.position):
        found.setdefault(finger.row, []).append(finger)
    return dict(sorted(found.items()))


def check_dummies(quad, needed):
    """Each row ends in at least `needed` dummies on the ground net at both ends, at the row's pitch."""
    errors = []
    ground = quad.nets["ground"]
    for row, members in rows(quad).items():
        steps = [b.position - a.position for a, b in zip(members, members[1:])]
        pitch = Counter(steps).most_common(1)[0][0] if steps else 0
        ends = ("left", "right") if row[0] == "x" else ("bottom", "top")
        for end, ordered in zip(ends, (members, members[::-1])):
            count = next(i for i, f in enumerate(ordered) if f.kind != "dummy")
            if count < needed:
                errors.append(f"dummies: {row_text(row)} has {count} of {needed} dummies at its {end} end,"
                              f" {ordered[count].kind} finger at {place(ordered[count].gate)}")
            for dummy, neighbour in zip(ordered[:count], ordered[1:count + 1]):
                if dummy.gate_net != ground:
                    errors.append(f"dummies: dummy at {place(dummy.gate)} is tied to {dummy.gate_net}, not {ground}")
                step = abs(neighbour.position - dummy.position)
                if abs(step - pitch) > TOLERANCE:
                    errors.append(f"dummies: {row_text(row)} has a dummy at {place(dummy.gate)} {um(step)} um from"
                                  f" its neighbour, off the row's pitch of {um(pitch)} um")
    return errors


def check_units(quad):
    """Every finger is the quad's unit finger, and the two sides have equal finger counts."""
    errors = []
    unit = Counter(f.unit for f in quad.fingers if f.kind != "dummy").most_common(1)[0][0]
    for finger in quad.fingers:
        if finger.unit != unit:
            errors.append(f"units: {finger.kind} finger at {place(finger.gate)} is {unit_text(finger.unit)},"
                          f" not the quad's {unit_text(unit)}")
    counts = Counter(f.kind for f in quad.fingers)
    for first, second in (("M1", "M2"), ("M1r", "M2r")):
        if counts[first] != counts[second]:
            errors.append(f"units: {first} has {counts[first]} fingers and {second} has {counts[second]}")
    return errors


def centroid(fingers):
    area = sum(f.gate.area() for f in fingers)
    x = sum(f.gate.center().x * f.gate.area() for f in fingers) / area
    y = sum(f.gate.center().y * f.gate.area() for f in fingers) / area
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
    devices = {kind: [f for f in quad.fingers if f.kind == kind] for kind in ("M1", "M2", "M1r", "M2r")}
    errors = [f"centroid: no finger of {kind} found" for kind, members in devices.items() if not members]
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


def check_lvtn(quad):
    """lvtn encloses every gate of the cell that it overlaps by the kit's lvtn.4b, dummies included."""
    lvt = quad.gates.overlapping(quad.lvtn).each()
    ordered = sorted(lvt, key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    found = (_lvtn_finding(kdb.Region(polygon), quad.lvtn) for polygon in ordered)
    return [finding for finding in found if finding]


def _lvtn_finding(gate, lvtn):
    """The finding on one lvt gate, or None when lvtn encloses it by the rule."""
    where = place(gate.bbox())
    # a gate that lvtn overlaps only in part counts as lvt, so it is a finding and never passes as standard Vt
    bare = gate - lvtn
    if not bare.is_empty():
        return f"lvtn.4b: the gate at {where} is only partly under lvtn, bare at {place(bare.bbox())}"
    # square metric, the stricter one where a notch in lvtn faces a gate's corner
    pairs = list(lvtn.enclosing_check(gate, LVTN_ENCLOSURE, False, kdb.Metrics.Square).each())
    if not pairs:
        return None
    least = min(pairs, key=lambda pair: pair.distance())
    return (f"lvtn.4b: the gate at {where} has {um(least.distance())} um of lvtn beyond it at {place(least.bbox())},"
            f" less than {um(LVTN_ENCLOSURE)} um")


def check(path, cell_name=None, dummies=1):
    """All findings of the deck for one layout. An empty list means every rule holds."""
    quad = extract(path, cell_name)
    naming = name_replicas(quad)
    found = check_ring(quad) + check_dummies(quad, dummies) + check_units(quad) + check_lvtn(quad)
    return quad, found + naming + (check_centroid(quad) if not naming else [])
