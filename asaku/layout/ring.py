"""Closed p+ tap ring with li and met1 on top."""

from .tech import RULES

TAP_WIDTH = 410
METAL_WIDTH = 330
CORNER = 200


def draw_ring(canvas, x1, y1, x2, y2):
    """Ring whose tap's inner edge is the box (x1, y1, x2, y2). Returns its outer box."""
    t = TAP_WIDTH
    ox1, oy1, ox2, oy2 = x1 - t, y1 - t, x2 + t, y2 + t
    sides = [
        (ox1, oy1, ox2, y1),      # bottom
        (ox1, y2, ox2, oy2),      # top
        (ox1, y1, x1, y2),        # left
        (x2, y1, ox2, y2),        # right
    ]
    for box in sides:
        canvas.box("tap", *box)
    enc = RULES["implant_enc"]
    canvas.box("psdm", ox1 - enc, oy1 - enc, ox2 + enc, y1 + enc)
    canvas.box("psdm", ox1 - enc, y2 - enc, ox2 + enc, oy2 + enc)
    canvas.box("psdm", ox1 - enc, y1 - enc, x1 + enc, y2 + enc)
    canvas.box("psdm", x2 - enc, y1 - enc, ox2 + enc, y2 + enc)

    # contacts along each side; the left and right runs stop short of the corners
    trim = (t - METAL_WIDTH) // 2
    inset = RULES["licon_tap_enc"]
    licon, space = RULES["licon"], RULES["licon_space"]
    canvas.cuts("licon", x1, oy1 + inset, x2, y1 - inset, licon, space)
    canvas.cuts("licon", x1, y2 + inset, x2, oy2 - inset, licon, space)
    canvas.cuts("licon", ox1 + inset, y1 + CORNER, x1 - inset, y2 - CORNER, licon, space)
    canvas.cuts("licon", x2 + inset, y1 + CORNER, ox2 - inset, y2 - CORNER, licon, space)
    for layer in ("li", "met1"):
        canvas.box(layer, ox1 + trim, oy1 + trim, ox2 - trim, y1 - trim)
        canvas.box(layer, ox1 + trim, y2 + trim, ox2 - trim, oy2 - trim)
        canvas.box(layer, ox1 + trim, y1 - trim, x1 - trim, y2 + trim)
        canvas.box(layer, x2 + trim, y1 - trim, ox2 - trim, y2 + trim)
    mcon, mcon_space = RULES["mcon"], RULES["mcon_space"]
    canvas.cuts("mcon", x1, oy1 + trim, x2, y1 - trim, mcon, mcon_space)
    canvas.cuts("mcon", x1, y2 + trim, x2, oy2 - trim, mcon, mcon_space)
    canvas.cuts("mcon", ox1 + trim, y1 + CORNER, x1 - trim, y2 - CORNER, mcon, mcon_space)
    canvas.cuts("mcon", x2 + trim, y1 + CORNER, ox2 - trim, y2 - CORNER, mcon, mcon_space)
    return ox1, oy1, ox2, oy2
