"""MIM capacitor with its plates brought out on metal 2"""

from lufoc import devices, magic
from lufoc.magic import LayoutError, Rect
from lufoc.primitives.device_row import filled

CAPM_TO_METAL3 = 1.34     # capm.11, to metal3 of another net
VIA3_MARGIN = 0.1         # beyond capm.11 for the via3 pad of the top plate
PLATE_STRAP = 0.5         # width of the metal 4 and metal 3 straps off the plates
LINK_STEP = 0.8           # from the via3 of the top plate to the via2 of both plates
EXIT_SPACING = 1.5        # between the two plates' exits, so that their metal 3 stays apart
MIN_LENGTH = 3.0          # for the two plate exits, EXIT_SPACING apart, to land on the plates
RAIL = magic.VIA2_PAD

REQUIRED = ("w", "l", "top", "bottom")


class CapacitorError(LayoutError):
    pass


def mim_capacitor(cache=None, **parameters):
    """One cap_mim_m3_1 of w by l, as a cell whose plates end on metal 2 at its right edge.

    top and bottom name the nets of the two plates. Every parameter must be given.
    """
    parameters = filled("capacitor", parameters, REQUIRED, {}, CapacitorError)
    try:
        capacitor = devices.Capacitor("mim", parameters["w"], parameters["l"])
    except LayoutError as error:
        raise CapacitorError(f"w, l: {error}") from None
    if capacitor.l < MIN_LENGTH:
        raise CapacitorError(f"l: {capacitor.l:g} um is below the {MIN_LENGTH:g} um that the two plate exits need")
    for key in ("top", "bottom"):
        try:
            magic.net_word(parameters[key])
        except LayoutError as error:
            raise CapacitorError(f"{key}: {error}") from None
    if parameters["top"] == parameters["bottom"]:
        raise CapacitorError(f"top, bottom: both plates are on {parameters['top']}")
    values = dict(w=capacitor.w, l=capacitor.l, top=parameters["top"], bottom=parameters["bottom"])
    name = magic.cell_name("mim", values, [f"{capacitor.w:g}x{capacitor.l:g}"])
    return magic.cached(name, lambda: draw(name, capacitor, values, cache))


def draw(name, capacitor, values, cache):
    unit = capacitor.unit(cache)
    cell = magic.Cell(name)

    # Mirror the unit so that the bottom plate's own metal 4 strip lies on the far side
    orientation = "FN"
    outline = magic.transform(unit.bbox, 0, 0, orientation)
    x, y = -outline.x0, -outline.y0
    capm = magic.transform(magic.bounding(unit.layers["mimcap"]), x, y, orientation)
    plate = magic.transform(unit.terminals["bottom"], x, y, orientation)
    top = magic.transform(unit.terminals["top"], x, y, orientation)
    cell.place(capacitor.gencell(cell), "capacitor", x, y, orientation, unit.bbox)

    via3 = magic.snap(capm.x1 + CAPM_TO_METAL3 + magic.CONTACTS[("met3", "met4")].size / 2 + VIA3_MARGIN)
    link = magic.snap(via3 + LINK_STEP)
    top_y = magic.snap(top.y0 + 2 * PLATE_STRAP)
    bottom_y = magic.snap(top_y + EXIT_SPACING)
    edge = magic.snap(link + RAIL)
    if bottom_y + PLATE_STRAP / 2 > plate.y1 or top_y + PLATE_STRAP / 2 > top.y1:
        raise CapacitorError(f"l: the plate exits do not fit on a plate {capacitor.l:g} um long")

    # Top plate out through metal 4, via3 and metal 3, clear of the bottom plate
    cell.wire("met4", [(top.x1 - PLATE_STRAP, top_y), (via3, top_y)], width=PLATE_STRAP)
    cell.via("met3", "met4", x=via3, y=top_y)
    cell.wire("met3", [(via3, top_y), (link, top_y)], width=PLATE_STRAP)
    cell.via("met2", "met3", x=link, y=top_y)

    # Bottom plate out through a metal 3 tab
    cell.wire("met3", [(plate.x1 - PLATE_STRAP, bottom_y), (link, bottom_y)], width=PLATE_STRAP)
    cell.via("met2", "met3", x=link, y=bottom_y)

    for net, height in ((values["top"], top_y), (values["bottom"], bottom_y)):
        rail = Rect(link - RAIL / 2, height - RAIL / 2, edge, height + RAIL / 2)
        cell.rect("met2", rail)
        cell.add_port(net, "met2", Rect(edge - RAIL, rail.y0, edge, rail.y1))
    box = Rect(0.0, 0.0, edge, max(outline.height, bottom_y + RAIL / 2))
    cell.info.update(ring_kind=None, ring_net=None, capm=capm, device="mim", w=capacitor.w, l=capacitor.l)
    return cell.finish(box)
