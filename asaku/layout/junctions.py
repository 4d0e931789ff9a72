"""Drain and source junctions of each transistor as the generators draw its fingers."""

from .draw import nm
from .nfet import extension

# reset switches of fgquad, drawn with their met1 strips running past the gate pad
SWITCHES = ("S1", "S2")


def finger(width, length, strips_pass_gate=False):
    """ad, as (um2), pd and ps (um) of one finger on its own diffusion island.

    Every finger that asaku/layout draws has its own island, so no diffusion is shared, and the
    perimeter counts the gate edge as Magic's extraction does. A group that has no generator yet
    takes this rule at its own W and L.
    """
    side = extension(nm(length), strips_pass_gate) / 1000
    area = round(width * side, 6)
    perimeter = round(2 * (width + side), 6)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def of(device):
    """Junctions of one finger of a design point's transistor."""
    return finger(device.w, device.l, strips_pass_gate=device.name in SWITCHES)


def text(values):
    return " ".join(f"{name}={value:.6g}" for name, value in values.items())
