"""fgquad: the common-centroid input quad with its coupling capacitors and reset switches."""

from dataclasses import dataclass, field

import klayout.db as kdb

from ..design import DesignError

from .draw import Canvas, down, nm, via_stack
from .mim import draw_mim
from .nfet import CONTACT_EDGE, GATE_PAD_HALF, STRIP_HALF, draw_finger, island_width
from .ring import TAP_WIDTH, draw_ring
from .tech import RULES

ROW_GAP = 600               # diffusion gap between the two rows
TRACK_HALF = 130            # met2 track half width
VIA_END = 160               # metal beyond a via1 centre at the end of a track or strip
COLUMN_PITCH = 500
NEAR_TRACK = 860            # floating-gate tracks from the diffusion edge
FAR_TRACK = 1360
SWITCH_ROOM = 530           # far FG track to the switch diffusion
CAP_GAP_X = 2000            # capm to capm across the centre line
CAP_GAP_Y = 2000
PLATE_CLEAR = 1700          # riser top to the Cbc bottom plate, clear of capm.2b and capm.11

# terminal nets of each finger kind: source, drain, gate
KINDS = {
    "A": ("vsp", "d1", "fg1"),
    "B": ("vsp", "d2", "fg2"),
    "a": ("vss", "x", "fg1"),
    "b": ("vss", "x", "fg2"),
    "D": ("vss", "vss", "vss"),
}
SD_ORDER = {1: ["vss", "d1", "vsp", "d2", "x"], 2: ["vss", "d2", "vsp", "d1", "x"]}
FG_ORDER = {1: ["fg1", "fg2"], 2: ["fg2", "fg1"]}


@dataclass
class Placement:
    """What the rule deck and the tests need to know of a drawn quad."""
    rows: dict = field(default_factory=dict)        # row -> list of (kind, diff box)
    ring_inner: tuple = ()
    ring_outer: tuple = ()
    pins: dict = field(default_factory=dict)


def row_patterns(fingers, replicas1, replicas2, dummies):
    """Finger kinds of row 1 and row 2, left to right."""
    left = ["A" if i % 2 == 0 else "B" for i in range(fingers // 2)]
    swap = {"A": "B", "B": "A"}
    row1 = left + ["a"] * replicas1 + left[::-1]
    row2 = [swap[k] for k in left] + ["b"] * replicas2 + [swap[k] for k in left[::-1]]
    ends = ["D"] * dummies
    return ends + row1 + ends, ends + row2 + ends


def build(design, layout=None):
    """Draw fgquad from a design point into a new layout. Returns (layout, cell, placement)."""
    if layout is None:
        layout = kdb.Layout()
        layout.dbu = 0.001
    cell = layout.create_cell("fgquad")
    canvas = Canvas(layout, cell)
    placement = Placement()

    unit = design["M1"]
    width, length = nm(unit.w), nm(unit.l)
    patterns = row_patterns(unit.fingers, design["M1r"].fingers, design["M2r"].fingers, design.dummies)
    pitch = island_width(length) + RULES["diff_space"]
    top = 2 * width + ROW_GAP
    row_y = {1: width + ROW_GAP, 2: 0}
    longest = max(len(p) for p in patterns)

    tracks = {}             # (row, net) -> [y, x_min, x_max]
    fg_tracks = {}
    vias = []               # via1 cuts at track crossings

    def touch(table, key, x):
        entry = table[key]
        entry[1] = min(entry[1], x)
        entry[2] = max(entry[2], x)

    first_x, last_x = None, None
    for row, pattern in zip((1, 2), patterns):
        offset = down((longest - len(pattern)) * pitch // 2)
        y0 = row_y[row]
        gate_up = row == 1
        fingers = []
        for index, kind in enumerate(pattern):
            x0 = offset + index * pitch
            finger = draw_finger(canvas, x0, y0, width, length, gate_up=gate_up)
            fingers.append((kind, finger))
            first_x = x0 if first_x is None else min(first_x, x0)
            last_x = max(last_x or 0, finger.diff_x2)
        placement.rows[row] = [(kind, (f.diff_x1, f.diff_y1, f.diff_x2, f.diff_y2)) for kind, f in fingers]

        # S/D tracks over the row, from the middle outward
        low = fingers[0][1].strip_y1 + VIA_END
        high = fingers[0][1].strip_y2 - VIA_END
        step = ((high - low) // 4 // 10) * 10
        if step < 2 * TRACK_HALF + RULES["met2_space"]:
            raise DesignError(f"{design.path}: unit finger W = {unit.w} um of M1 is too narrow for the five tracks over a quad row")
        for rank, net in enumerate(SD_ORDER[row]):
            y = low + rank * step if row == 1 else high - rank * step
            tracks[(row, net)] = [y, 10**9, -10**9]

        # gate tracks beside the row
        for rank, net in enumerate(FG_ORDER[row]):
            distance = NEAR_TRACK if rank == 0 else FAR_TRACK
            y = (y0 + width + distance) if gate_up else (y0 - distance)
            fg_tracks[(row, net)] = [y, 10**9, -10**9]

        for kind, finger in fingers:
            source, drain, gate = KINDS[kind]
            for x, net in ((finger.source_x, source), (finger.drain_x, drain)):
                vias.append((x, tracks[(row, net)][0]))
                touch(tracks, (row, net), x)
            if kind == "D":
                _tie_dummy_gate(canvas, finger, gate_up)
                continue
            y = fg_tracks[(row, gate)][0]
            if gate_up:
                canvas.box("met1", finger.gate_x - STRIP_HALF, finger.gate_pad_y1, finger.gate_x + STRIP_HALF, y + VIA_END)
            else:
                canvas.box("met1", finger.gate_x - STRIP_HALF, y - VIA_END, finger.gate_x + STRIP_HALF, finger.gate_pad_y2)
            vias.append((finger.gate_x, y))
            touch(fg_tracks, (row, gate), finger.gate_x)

    # implants over both rows
    canvas.box("nsdm", first_x - RULES["implant_enc"], -RULES["implant_enc"], last_x + RULES["implant_enc"], top + RULES["implant_enc"])
    canvas.box("lvtn", first_x - RULES["lvtn_gate_enc"], -RULES["lvtn_gate_enc"], last_x + RULES["lvtn_gate_enc"], top + RULES["lvtn_gate_enc"])

    # side columns
    column = {
        "d1": first_x - 400, "vsp": first_x - 400 - COLUMN_PITCH, "fg1": first_x - 400 - 2 * COLUMN_PITCH,
        "d2": last_x + 400, "x": last_x + 400 + COLUMN_PITCH, "fg2": last_x + 400 + 2 * COLUMN_PITCH,
    }
    for net in ("d1", "vsp", "d2", "x"):
        x = column[net]
        y1, y2 = tracks[(2, net)][0], tracks[(1, net)][0]
        canvas.box("met1", x - STRIP_HALF, y1 - VIA_END, x + STRIP_HALF, y2 + VIA_END)
        for row in (1, 2):
            touch(tracks, (row, net), x)
            vias.append((x, tracks[(row, net)][0]))

    # reset switches above row 1, drains on the FG columns
    switch_y = top + FAR_TRACK + TRACK_HALF + SWITCH_ROOM
    switch_top = switch_y + max(nm(design[name].w) for name in ("S1", "S2"))
    vbc_y = switch_top + 900
    rst_y = switch_top + 1400
    switches = []
    for name, net in (("S1", "fg1"), ("S2", "fg2")):
        device = design[name]
        sw_width, sw_length = nm(device.w), nm(device.l)
        span = island_width(sw_length, strips_pass_gate=True)
        x0 = column[net] - (span - CONTACT_EDGE) if net == "fg1" else column[net] - CONTACT_EDGE
        finger = draw_finger(canvas, x0, switch_y, sw_width, sw_length, gate_up=True, strips_pass_gate=True)
        switches.append(finger)
        enc = RULES["implant_enc"]
        canvas.box("nsdm", finger.diff_x1 - enc, finger.diff_y1 - enc, finger.diff_x2 + enc, finger.diff_y2 + enc)
        if device.type.endswith("_lvt"):
            enc = RULES["lvtn_gate_enc"]
            canvas.box("lvtn", finger.diff_x1 - enc, finger.diff_y1 - enc, finger.diff_x2 + enc, finger.diff_y2 + enc)
        fg_x = finger.drain_x if net == "fg1" else finger.source_x
        vbc_x = finger.source_x if net == "fg1" else finger.drain_x

        # FG column from the lower FG track up into the switch strip
        low_y = fg_tracks[(2, net)][0]
        canvas.box("met1", fg_x - STRIP_HALF, low_y - VIA_END, fg_x + STRIP_HALF, finger.strip_y1 + VIA_END)
        for row in (1, 2):
            touch(fg_tracks, (row, net), fg_x)
            vias.append((fg_x, fg_tracks[(row, net)][0]))

        canvas.box("met1", vbc_x - STRIP_HALF, finger.strip_y1, vbc_x + STRIP_HALF, vbc_y + VIA_END)
        canvas.box("met1", finger.gate_x - STRIP_HALF, finger.gate_pad_y1, finger.gate_x + STRIP_HALF, rst_y + VIA_END)
        vias.append((vbc_x, vbc_y))
        vias.append((finger.gate_x, rst_y))
    switch_sources = [switches[0].source_x, switches[1].drain_x]
    switch_gates = [finger.gate_x for finger in switches]

    # ring around it all
    margin = 400
    inner = (min(switches[0].diff_x1, first_x) - margin, fg_tracks[(2, "fg1")][0] - margin,
             max(switches[1].diff_x2, last_x) + margin, rst_y + 500)
    outer = draw_ring(canvas, *inner)
    placement.ring_inner, placement.ring_outer = inner, outer
    ring_left = outer[0] + TAP_WIDTH // 2
    ring_right = outer[2] - TAP_WIDTH // 2

    # vss tracks land on the ring's met1
    for row in (1, 2):
        touch(tracks, (row, "vss"), ring_left)
        touch(tracks, (row, "vss"), ring_right)
        vias.append((ring_left, tracks[(row, "vss")][0]))
        vias.append((ring_right, tracks[(row, "vss")][0]))

    # pins on met2 through the ring, from row 1's tracks
    for net, side in (("d1", 0), ("vsp", 0), ("d2", 2), ("x", 2)):
        y = tracks[(1, net)][0]
        touch(tracks, (1, net), outer[side])
        placement.pins[net] = _pin_box(outer[side], y, side)

    for (row, net), (y, x1, x2) in tracks.items():
        x1 = x1 if x1 == outer[0] else x1 - VIA_END
        x2 = x2 if x2 == outer[2] else x2 + VIA_END
        canvas.box("met2", x1, y - TRACK_HALF, x2, y + TRACK_HALF)
    for (row, net), (y, x1, x2) in fg_tracks.items():
        canvas.box("met2", x1 - VIA_END, y - TRACK_HALF, x2 + VIA_END, y + TRACK_HALF)

    # vbc and rst tracks, with their pins
    center_x = down((inner[0] + inner[2]) // 2)
    canvas.box("met2", outer[0], vbc_y - TRACK_HALF, max(switch_sources) + VIA_END, vbc_y + TRACK_HALF)
    canvas.box("met2", min(switch_gates) - VIA_END, rst_y - TRACK_HALF, outer[2], rst_y + TRACK_HALF)
    placement.pins["vbc"] = _pin_box(outer[0], vbc_y, 0)
    placement.pins["rst"] = _pin_box(outer[2], rst_y, 2)

    for x, y in vias:
        canvas.box("via1", x - 75, y - 75, x + 75, y + 75)

    # coupling capacitors above the ring, Cbc nearer the quad
    plate_y = outer[3] + 900
    caps = {}
    for name in ("Cbc1", "Cbc2", "Cin1", "Cin2"):
        device = design[name]
        w, l = nm(device.w), nm(device.l)
        left = name.endswith("1")
        x0 = center_x - CAP_GAP_X // 2 - w if left else center_x + CAP_GAP_X // 2
        y0 = plate_y if name.startswith("Cbc") else plate_y + max(nm(design["Cbc1"].l), nm(design["Cbc2"].l)) + CAP_GAP_Y
        caps[name] = draw_mim(canvas, x0, y0, w, l, contact_side="right" if left else "left")

    # vbc riser to the Cbc bottom plates, which a met3 bridge joins
    plate1, plate2 = caps["Cbc1"][0], caps["Cbc2"][0]
    bridge_y1 = max(plate1[1], plate2[1])
    canvas.box("met3", plate1[2] - 10, bridge_y1, plate2[0] + 10, bridge_y1 + 1000)
    via_stack(canvas, center_x, vbc_y, "met2", "met3")
    canvas.box("met3", center_x - 250, vbc_y, center_x + 250, bridge_y1 + 10)

    # floating-gate risers: FG track end, via2, met3 up, via3, met4 across and up the straps
    for net, cap_bottom, cap_top in (("fg1", "Cbc1", "Cin1"), ("fg2", "Cbc2", "Cin2")):
        x = column[net]
        y = fg_tracks[(1, net)][0]
        turn_y = plate_y - PLATE_CLEAR
        via_stack(canvas, x, y, "met2", "met3")
        canvas.box("met3", x - 250, y, x + 250, turn_y)
        via_stack(canvas, x, turn_y, "met3", "met4")
        strap_low, strap_high = caps[cap_bottom][1], caps[cap_top][1]
        strap_x1, strap_x2 = strap_low[0], strap_low[2]
        canvas.box("met4", min(x - 250, strap_x1), turn_y - 250, max(x + 250, strap_x2), turn_y + 250)
        canvas.box("met4", strap_x1, turn_y - 250, strap_x2, strap_high[3])

    # input pins on the Cin bottom plates
    for name, net in (("Cin1", "inp"), ("Cin2", "inn")):
        plate = caps[name][0]
        middle = down((plate[0] + plate[2]) // 2)
        canvas.pin("met3", net, middle - 500, plate[3] - 600, middle + 500, plate[3])
        placement.pins[net] = (middle - 500, plate[3] - 600, middle + 500, plate[3])

    for net in ("d1", "vsp", "d2", "x", "vbc", "rst"):
        canvas.pin("met2", net, *placement.pins[net])

    # vss pin on the ring's bottom side
    box = (center_x - 500, outer[1] + 40, center_x + 500, outer[1] + TAP_WIDTH - 40)
    canvas.pin("met1", "vss", *box)
    placement.pins["vss"] = box
    return layout, cell, placement


def _pin_box(edge_x, y, side):
    """A 1 um met2 pin reaching the cell edge at edge_x."""
    if side == 0:
        return (edge_x, y - TRACK_HALF, edge_x + 1000, y + TRACK_HALF)
    return (edge_x - 1000, y - TRACK_HALF, edge_x, y + TRACK_HALF)


def _tie_dummy_gate(canvas, finger, gate_up):
    """Join a dummy's gate pad to its source strip on met1."""
    x1 = finger.source_x - STRIP_HALF
    x2 = finger.gate_x + GATE_PAD_HALF
    if gate_up:
        canvas.box("met1", x1, finger.strip_y2 - 10, finger.source_x + STRIP_HALF, finger.gate_pad_y2)
        canvas.box("met1", x1, finger.gate_pad_y1, x2, finger.gate_pad_y2)
    else:
        canvas.box("met1", x1, finger.gate_pad_y1, finger.source_x + STRIP_HALF, finger.strip_y1 + 10)
        canvas.box("met1", x1, finger.gate_pad_y1, x2, finger.gate_pad_y2)


def write(design, path):
    layout, cell, placement = build(design)
    layout.write(str(path))
    return placement
