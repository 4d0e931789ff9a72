"""One nfet finger on its own diffusion island, with contact columns and a gate pad."""

from dataclasses import dataclass

from .draw import MET1_PAD_HALF, down, via_stack
from .tech import RULES

CONTACT_EDGE = 145          # contact column centre from the island's outer edge
STRIP_HALF = 130            # met1 strip half width, wide enough for via1
GATE_PAD_HALF = MET1_PAD_HALF
GATE_LICON_OFFSET = 300     # diffusion edge to the bottom of the gate licon


@dataclass
class Finger:
    """Where a drawn finger's terminals are, in the parent's nm."""
    source_x: int
    drain_x: int
    gate_x: int
    strip_y1: int           # met1 strips over source and drain
    strip_y2: int
    gate_pad_y1: int        # met1 pad on the gate contact
    gate_pad_y2: int
    diff_x1: int
    diff_y1: int
    diff_x2: int
    diff_y2: int


def extension(length, strips_pass_gate=False):
    """Source and drain diffusion length. Strips that run past the gate pad need more."""
    least = RULES["licon_diff_enc"] + RULES["licon"] + RULES["licon_gate_space"]
    if strips_pass_gate:
        least = max(least, GATE_PAD_HALF + RULES["met1_space"] + CONTACT_EDGE + STRIP_HALF - length // 2)
    return least + (-least) % 10


def island_width(length, strips_pass_gate=False):
    return 2 * extension(length, strips_pass_gate) + length


def draw_finger(canvas, x0, y0, width, length, gate_up=True, strips_pass_gate=False):
    """Finger with its diffusion at (x0, y0), source on the left. Implants are the caller's."""
    sd = extension(length, strips_pass_gate)
    x1, x2 = x0, x0 + 2 * sd + length
    y1, y2 = y0, y0 + width
    canvas.box("diff", x1, y1, x2, y2)

    # gate, extended to its contact
    gate_x1, gate_x2 = x0 + sd, x0 + sd + length
    gate_x = down((gate_x1 + gate_x2) // 2)
    licon = RULES["licon"]
    enc = RULES["licon_poly_enc"]
    if gate_up:
        licon_y1 = y2 + GATE_LICON_OFFSET
        poly_y1, poly_y2 = y1 - RULES["poly_endcap"], licon_y1 + licon + enc
    else:
        licon_y1 = y1 - GATE_LICON_OFFSET - licon
        poly_y1, poly_y2 = licon_y1 - enc, y2 + RULES["poly_endcap"]
    canvas.box("poly", gate_x1, poly_y1, gate_x2, poly_y2)
    half_pad = licon // 2 + enc
    canvas.box("poly", gate_x - half_pad, licon_y1 - enc, gate_x + half_pad, licon_y1 + licon + enc)
    canvas.box("licon", gate_x - licon // 2, licon_y1, gate_x + licon // 2, licon_y1 + licon)
    npc = RULES["npc_enc"]
    canvas.box("npc", gate_x - licon // 2 - npc, licon_y1 - npc, gate_x + licon // 2 + npc, licon_y1 + licon + npc)
    gate_y = licon_y1 + licon // 2
    via_stack(canvas, gate_x, gate_y, "li", "met1")

    # source and drain columns
    source_x = x1 + CONTACT_EDGE
    drain_x = x2 - CONTACT_EDGE
    edge = RULES["licon_diff_enc"]
    strip = None
    for x in (source_x, drain_x):
        _, li_y1, _, li_y2 = canvas.cuts("licon", x - 85, y1 + edge, x + 85, y2 - edge, licon, RULES["licon_space"])
        li_y1 -= RULES["li_enc_end"]
        li_y2 += RULES["li_enc_end"]
        canvas.box("li", x - 85, li_y1, x + 85, li_y2)
        _, mcon_y1, _, mcon_y2 = canvas.cuts("mcon", x - 85, li_y1, x + 85, li_y2, RULES["mcon"], RULES["mcon_space"])
        strip = (mcon_y1 - RULES["met1_mcon_enc_end"], mcon_y2 + RULES["met1_mcon_enc_end"])
        canvas.box("met1", x - STRIP_HALF, strip[0], x + STRIP_HALF, strip[1])

    return Finger(source_x, drain_x, gate_x, strip[0], strip[1],
                  gate_y - GATE_PAD_HALF, gate_y + GATE_PAD_HALF, x1, y1, x2, y2)

