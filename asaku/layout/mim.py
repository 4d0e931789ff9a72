"""cap_mim_m3_1: capm top plate over a met3 bottom plate, top contacts on met4."""

from .tech import RULES

PLATE_ENC = 200             # met3 bottom plate beyond capm
STRAP_WIDTH = 330           # met4 over one column of via3


def draw_mim(canvas, x0, y0, width, length, contact_side="left"):
    """Capm of width x length at (x0, y0). Returns the met3 plate and the met4 strap."""
    x1, y1, x2, y2 = x0, y0, x0 + width, y0 + length
    canvas.box("capm", x1, y1, x2, y2)
    enc = PLATE_ENC
    plate = canvas.box("met3", x1 - enc, y1 - enc, x2 + enc, y2 + enc)

    via_enc = RULES["capm_via3_enc"]
    if contact_side == "left":
        cx1 = x1 + via_enc
    else:
        cx1 = x2 - via_enc - RULES["via3"]
    cx2 = cx1 + RULES["via3"]
    canvas.cuts("via3", cx1, y1 + via_enc, cx2, y2 - via_enc, RULES["via3"], RULES["via3_space"])
    metal_enc = (STRAP_WIDTH - RULES["via3"]) // 2
    strap = canvas.box("met4", cx1 - metal_enc, y1 + via_enc - metal_enc, cx2 + metal_enc, y2 - via_enc + metal_enc)
    return plate, strap
