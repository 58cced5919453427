"""Guard ring"""

import dataclasses

from lufoc import devices, magic
from lufoc.magic import LayoutError, Rect

KINDS = {
    # kind: tap diffusion, tap contact, well drawn under the group
    "ptap": ("mvpsubdiff", "mvpsc", None),
    "ntap": ("mvnsubdiff", "mvnsc", "nwell"),
}

# Cross-section of one side, centred on the side's middle line
TAP_WIDTH = devices.TAP_CONTACT + 2 * devices.TAP_OVER_CONTACT
LI_WIDTH = devices.TAP_CONTACT + 2 * devices.LI_OVER_CONTACT
METAL_WIDTH = 0.32

# Contacts stop short of the corners, so that those of two sides stay a
# contact spacing apart (licon 0.17, mcon 0.19)
CORNER_GAP = 0.07


class RingError(LayoutError):
    pass


@dataclasses.dataclass(frozen=True)
class Ring:
    kind: str
    net: str
    inner: Rect
    outer: Rect
    bbox: Rect
    sides: dict
    well: Rect | None


def check_kind(kind):
    if kind not in KINDS:
        raise RingError(f"unknown ring kind {kind!r} (one of {', '.join(KINDS)})")
    return kind


def margin(kind, clearance=devices.DIFF_TO_TAP):
    """How far the ring's bounding box reaches beyond the rectangle it surrounds."""
    check_kind(kind)
    well = devices.NWELL_OVER_NTAP if KINDS[kind][2] else 0.0
    return magic.snap(clearance + TAP_WIDTH + well)


def guard_ring(script, around, kind="ptap", net="VSS", clearance=devices.DIFF_TO_TAP):
    """Draw a closed tap ring whose inner edge lies clearance outside around."""
    check_kind(kind)
    magic.net_word(net)
    if not isinstance(around, Rect):
        raise RingError(f"a ring goes around a Rect, not {around!r}")
    if clearance < 0:
        raise RingError(f"ring clearance must not be negative, not {clearance}")
    tap, contact, well = KINDS[kind]

    inner = around.grow(clearance)
    outer = inner.grow(TAP_WIDTH)
    script.comment(f"Guard ring, {kind} on {net}")

    # Lay out the four sides along the ring's middle line
    middle = inner.grow(TAP_WIDTH / 2)
    lines = {
        "bottom": ((middle.x0, middle.y0), (middle.x1, middle.y0)),
        "top": ((middle.x0, middle.y1), (middle.x1, middle.y1)),
        "left": ((middle.x0, middle.y0), (middle.x0, middle.y1)),
        "right": ((middle.x1, middle.y0), (middle.x1, middle.y1)),
    }

    def band(side, width, inset=None):
        # A full band runs half a width past the line's ends and fills the corners.
        # With an inset it stops that far inside the tap's inner corners.
        (xa, ya), (xb, yb) = lines[side]
        half = width / 2
        trim = -half if inset is None else TAP_WIDTH / 2 + inset
        if ya == yb:
            return Rect(xa + trim, ya - half, xb - trim, yb + half)
        return Rect(xa - half, ya + trim, xb + half, yb - trim)

    sides = {}
    for side in lines:
        script.paint(tap, band(side, TAP_WIDTH))
        script.paint("li", band(side, LI_WIDTH))
        sides[side] = script.paint("met1", band(side, METAL_WIDTH))
        cuts = band(side, devices.TAP_CONTACT, inset=CORNER_GAP)
        script.paint(contact, cuts)
        script.paint("mcon", cuts)

    bbox = outer
    well_rect = None
    if well:
        well_rect = outer.grow(devices.NWELL_OVER_NTAP)
        script.paint(well, well_rect)
        bbox = well_rect

    script.label(net, "met1", sides["bottom"])
    return Ring(kind, net, inner, outer, bbox, sides, well_rect)
