"""Guard ring"""

import numbers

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

# A strap is needed once the inner half-height passes this, so that every
# device lies within 15 um of a tap contact (LU.2)
STRAP_HALF_HEIGHT = 12.0

# The tap diffusion of a strap keeps this clear of any device (um)
STRAP_CLEARANCE = devices.DIFF_TO_TAP
STRAP_BAND = magic.snap_up(TAP_WIDTH + 2 * STRAP_CLEARANCE)


class RingError(LayoutError):
    pass


def check_kind(kind):
    if kind not in KINDS:
        raise RingError(f"kind: unknown ring kind {kind!r} (one of {', '.join(KINDS)})")
    return kind


def margin(kind, clearance=devices.DIFF_TO_TAP):
    """How far the ring's box reaches beyond the content it surrounds."""
    check_kind(kind)
    well = devices.NWELL_OVER_NTAP if KINDS[kind][2] else 0.0
    return magic.snap(clearance + TAP_WIDTH + well)


def check_size(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not value > 0 or value == float("inf"):
        raise RingError(f"{name}: the content {name} must be a finite size above zero, not {value!r}")
    if not magic.on_grid(value):
        raise RingError(f"{name}: {value} um is off the 0.005 um grid")
    return float(value)


def guard_ring(*, kind, net, width, height, straps=(), clearance=devices.DIFF_TO_TAP):
    """A closed tap ring around content of width by height, as a cell of its own.

    The content's lower left corner lies at info["content"] in the ring's
    frame, whose box starts at the origin. Each entry of straps is the height,
    above the content's lower edge, of a tap strap across the ring.
    """
    check_kind(kind)
    magic.net_word(net)
    width, height = check_size(width, "width"), check_size(height, "height")
    if isinstance(clearance, bool) or not isinstance(clearance, numbers.Real) or clearance < 0:
        raise RingError(f"clearance: ring clearance must not be negative, not {clearance}")
    straps = tuple(magic.snap(y) for y in straps)
    for y in straps:
        if not STRAP_BAND / 2 <= y <= height - STRAP_BAND / 2:
            raise RingError(f"straps: a strap at {y} um does not fit in content {height} um high")
    parameters = dict(kind=kind, net=net, width=width, height=height, straps=straps, clearance=clearance)
    name = magic.cell_name("ring", parameters, [kind, f"{width:g}x{height:g}"])
    return magic.cached(name, lambda: draw(name, **parameters))


def draw(name, kind, net, width, height, straps, clearance):
    tap, contact, well = KINDS[kind]
    reach = margin(kind, clearance)
    cell = magic.Cell(name)
    content = Rect(reach, reach, reach + width, reach + height)
    inner = content.grow(clearance)
    outer = inner.grow(TAP_WIDTH)

    # Lay out the four sides along the ring's middle line
    middle = inner.grow(TAP_WIDTH / 2)
    lines = {
        "bottom": ((middle.x0, middle.y0), (middle.x1, middle.y0)),
        "top": ((middle.x0, middle.y1), (middle.x1, middle.y1)),
        "left": ((middle.x0, middle.y0), (middle.x0, middle.y1)),
        "right": ((middle.x1, middle.y0), (middle.x1, middle.y1)),
    }
    for index, y in enumerate(straps):
        lines[f"strap{index}"] = ((middle.x0, content.y0 + y), (middle.x1, content.y0 + y))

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
        cell.paint(tap, band(side, TAP_WIDTH))
        cell.paint("li", band(side, LI_WIDTH))
        cell.paint(contact, band(side, devices.TAP_CONTACT, inset=CORNER_GAP))

        # Straps carry tap and li only, so that metal 1 may cross them
        if side.startswith("strap"):
            continue
        sides[side] = cell.paint("met1", band(side, METAL_WIDTH))
        cell.paint("mcon", band(side, devices.TAP_CONTACT, inset=CORNER_GAP))

    bbox = outer
    if well:
        bbox = outer.grow(devices.NWELL_OVER_NTAP)
        cell.paint(well, bbox)
    for side in ("bottom", "top", "left", "right"):
        cell.add_port(net, "met1", sides[side])
    cell.info.update(kind=kind, net=net, content=(content.x0, content.y0), inner=inner, outer=outer,
                     sides=sides, well=bbox if well else None, straps=straps)
    return cell.finish(bbox)
