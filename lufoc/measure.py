"""Layout measurements"""

import dataclasses
import math
import numbers
import pathlib
import re

import klayout.db as db
import numpy


class MeasureError(RuntimeError):
    """A measurement that could not be taken from its input."""


# SKY130 GDS layers as (layer, datatype)
METALS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20)}
CUTS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44)}
STACK = ["li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]

# Magic writes every label's text on purpose 5 and only a box on the pin purpose 16.
# Text on 16 is read too, because other GDS writers put pin names there.
LABELS = {metal: [(layer, 5), (layer, 16)] for metal, (layer, _) in METALS.items()}

POLY = (66, 20)
DIFF = (65, 20)
LICON = (66, 44)
TAP = (65, 44)

GDS_HEADER = b"\x00\x06\x00\x02"


# Reading GDS

def read_cell(gds_path, cell):
    path = pathlib.Path(gds_path)
    if not path.is_file():
        raise MeasureError(f"no GDS file at {path}")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    # Check the header first, since KLayout would also take OASIS, DXF or CIF
    if head != GDS_HEADER:
        raise MeasureError(f"{path} is not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path} could not be read: {error}") from None
    top = layout.cell(cell) if isinstance(cell, str) else None
    if top is None:
        names = ", ".join(sorted(each.name for each in layout.each_cell())) or "none"
        raise MeasureError(f"{path} has no cell {cell!r} (its cells: {names})")
    return layout, top


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def own_texts(layout, top, layers):
    texts = db.Texts()
    for layer in layers:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            texts.insert(shape.text)
    return texts


def microns(value, dbu):
    return round(value * dbu, 6)


def where(text, dbu):
    return f"({microns(text.x, dbu):.3f}, {microns(text.y, dbu):.3f}) um"


# Metal of each net

@dataclasses.dataclass(frozen=True)
class NetMetal:
    """Merged metal of one net: area (um^2) and half perimeter (um) by metal, cut count by via layer."""
    area: dict
    half_perimeter: dict
    cuts: dict


def net_metal(gds_path, cell):
    """The metal of every net of cell, flattened, from li1 to met4.

    Returns {net name: NetMetal}, sorted by name. Every metal of METALS and every
    via layer of CUTS has an entry, zero where the net has none. Area and half
    perimeter are those of the net's merged shapes on the layer, so overlaps count
    once. Cuts are counted after merging, so abutting cut shapes count as one.

    Nets are named by the text labels of cell itself on LABELS. Labels inside the
    placed cells are not read, because they repeat with every placement. A net
    without a label is returned as "unnamed@LAYER(X,Y)", where LAYER is its lowest
    metal (its lowest via layer when it has no metal) and (X, Y) in um is the
    lowest, then leftmost, corner of its shapes there. Connections through poly,
    diffusion or resistor layers are not seen, so metal joined only through them
    comes out as separate nets.

    Raises MeasureError when the file is missing or is not GDS, when the cell is
    unknown, has no metal or no label, when a label lies over no metal of its own
    layer, when one name labels unconnected pieces, or when two names label one net.
    """
    layout, top = read_cell(gds_path, cell)
    dbu = layout.dbu
    regions = {name: flat_region(layout, top, layer) for name, layer in {**METALS, **CUTS}.items()}
    if all(regions[metal].is_empty() for metal in METALS):
        raise MeasureError(f"cell {cell} in {gds_path} has no metal on li1 to met4")
    labels = {metal: own_texts(layout, top, LABELS[metal]) for metal in METALS}
    if not any(texts.count() for texts in labels.values()):
        layers = ", ".join(f"{layer}/{datatype}" for layers in LABELS.values() for layer, datatype in layers)
        raise MeasureError(f"cell {cell} in {gds_path} has no label text on {layers}")

    # Connect the stack and attach the labels
    extractor = db.LayoutToNetlist(top.name, dbu)
    for name in STACK:
        extractor.register(regions[name], name)
        extractor.connect(regions[name])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(regions[lower], regions[upper])
    label_layers = {}
    for metal, texts in labels.items():
        label_layers[metal] = extractor.register(texts, f"{metal}_label")
        extractor.connect(regions[metal], texts)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise MeasureError(f"the connectivity of {cell} gave no circuit")

    # Collect the labels of each net
    nets = []
    attached = set()
    for net in circuit.each_net():
        found = []
        for metal, index in label_layers.items():
            for text in extractor.texts_of_net(net, index).each():
                found.append(text)
                attached.add((metal, text.string, text.x, text.y))
        nets.append((net, found))

    # Refuse labels that name nothing
    stray = [f"{text.string} on {metal} at {where(text, dbu)}"
             for metal, texts in labels.items() for text in texts.each()
             if (metal, text.string, text.x, text.y) not in attached]
    if stray:
        raise MeasureError(f"labels over no metal of their own layer in {cell}: " + "; ".join(stray))

    # Refuse shorts and names on unconnected pieces
    pieces = {}
    for net, found in nets:
        names = sorted({text.string for text in found})
        if len(names) > 1:
            spots = "; ".join(f"{text.string} at {where(text, dbu)}" for text in found)
            raise MeasureError(f"labels {', '.join(names)} name one net in {cell}: {spots}")
        if names:
            pieces.setdefault(names[0], []).append(found[0])
    for name, texts in pieces.items():
        if len(texts) > 1:
            spots = ", ".join(where(text, dbu) for text in texts)
            raise MeasureError(f"net {name} in {cell} is labelled on {len(texts)} unconnected pieces, "
                               f"at {spots}")

    # Measure each net
    result = {}
    for net, found in nets:
        shapes = {name: extractor.shapes_of_net(net, regions[name]).merged() for name in STACK}
        if all(region.is_empty() for region in shapes.values()):
            continue
        name = found[0].string if found else unnamed(shapes, dbu)
        if name in result:
            raise MeasureError(f"two nets of {cell} are both called {name}")
        result[name] = NetMetal(
            area={metal: microns(shapes[metal].area() * dbu, dbu) for metal in METALS},
            half_perimeter={metal: microns(shapes[metal].perimeter() / 2, dbu) for metal in METALS},
            cuts={cut: shapes[cut].count() for cut in CUTS})
    return dict(sorted(result.items()))


def unnamed(shapes, dbu):
    layer = next(name for name in [*METALS, *CUTS] if not shapes[name].is_empty())
    corner = min(((point.y, point.x) for polygon in shapes[layer].each()
                  for point in polygon.each_point_hull()))
    return f"unnamed@{layer}({microns(corner[1], dbu):.3f},{microns(corner[0], dbu):.3f})"


# Gate to tap distance

def manhattan_boxes(region, what, dbu):
    boxes = []
    for polygon in region.each():
        for part in polygon.decompose_trapezoids():
            if not part.is_box():
                box = polygon.bbox()
                raise MeasureError(f"{what} at ({microns(box.left, dbu)}, {microns(box.bottom, dbu)}) um "
                                   "is not Manhattan")
            box = part.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
    return numpy.array(boxes, dtype=float) * dbu


def box_distance(x, y, boxes):
    """Distance from each point (x, y) to the nearest of boxes (x0, y0, x1, y1), zero inside one."""
    nearest = numpy.empty(len(x))
    # Limit the point-by-box matrix to a few million entries
    step = max(1, 4_000_000 // len(boxes))
    for start in range(0, len(x), step):
        px = x[start:start + step, None]
        py = y[start:start + step, None]
        dx = numpy.maximum(numpy.maximum(boxes[:, 0] - px, px - boxes[:, 2]), 0.0)
        dy = numpy.maximum(numpy.maximum(boxes[:, 1] - py, py - boxes[:, 3]), 0.0)
        nearest[start:start + step] = numpy.hypot(dx, dy).min(axis=1)
    return nearest


def farthest(parts, contacts, tolerance):
    """The largest distance from a point of parts to the nearest contact, within tolerance below.

    The distance is 1-Lipschitz, so a cell whose centre is at distance d holds no
    point farther than d plus its half diagonal. Cells that could beat the best
    point found by more than tolerance are split in four until none is left.
    """
    # Drop contacts that cannot be the nearest one to any point of the gate
    x0, y0 = parts[:, 0].min(), parts[:, 1].min()
    x1, y1 = parts[:, 2].max(), parts[:, 3].max()
    centre = box_distance(numpy.array([(x0 + x1) / 2]), numpy.array([(y0 + y1) / 2]), contacts)[0]
    reach = centre + math.hypot(x1 - x0, y1 - y0) / 2
    gap_x = numpy.maximum(numpy.maximum(contacts[:, 0] - x1, x0 - contacts[:, 2]), 0.0)
    gap_y = numpy.maximum(numpy.maximum(contacts[:, 1] - y1, y0 - contacts[:, 3]), 0.0)
    contacts = contacts[numpy.hypot(gap_x, gap_y) <= reach + tolerance]

    # Seed with the corners of every part
    corner_x = numpy.concatenate([parts[:, 0], parts[:, 0], parts[:, 2], parts[:, 2]])
    corner_y = numpy.concatenate([parts[:, 1], parts[:, 3], parts[:, 1], parts[:, 3]])
    best = box_distance(corner_x, corner_y, contacts).max()

    # Cut each part into cells close to square
    xs, ys, half_xs, half_ys = [], [], [], []
    for left, bottom, right, top in parts:
        width, height = right - left, top - bottom
        side = min(width, height)
        columns = max(1, math.ceil(width / side - 1e-9))
        rows = max(1, math.ceil(height / side - 1e-9))
        half_x, half_y = width / columns / 2, height / rows / 2
        grid_x, grid_y = numpy.meshgrid(left + half_x * (2 * numpy.arange(columns) + 1),
                                        bottom + half_y * (2 * numpy.arange(rows) + 1))
        xs.append(grid_x.ravel())
        ys.append(grid_y.ravel())
        half_xs.append(numpy.full(grid_x.size, half_x))
        half_ys.append(numpy.full(grid_x.size, half_y))
    x, y = numpy.concatenate(xs), numpy.concatenate(ys)
    half_x, half_y = numpy.concatenate(half_xs), numpy.concatenate(half_ys)

    # Split the cells that could still hold a farther point
    while len(x):
        distance = box_distance(x, y, contacts)
        best = max(best, distance.max())
        open_cells = distance + numpy.hypot(half_x, half_y) > best + tolerance
        x, y = x[open_cells], y[open_cells]
        half_x, half_y = half_x[open_cells] / 2, half_y[open_cells] / 2
        x = numpy.concatenate([x - half_x, x + half_x, x - half_x, x + half_x])
        y = numpy.concatenate([y - half_y, y - half_y, y + half_y, y + half_y])
        half_x, half_y = numpy.tile(half_x, 4), numpy.tile(half_y, 4)
    return float(best)


def gate_tap_distances(gds_path, cell, tolerance=0.0005):
    """For each gate of cell, flattened, the largest distance from it to the nearest tap contact.

    A gate is poly (66/20) over diffusion (65/20), merged, and a tap contact is
    licon (66/44) over tap (65/44) of either type, whatever the gate's well. The
    distance runs from any point of the gate, inside or on its outline, to the
    edge of the nearest contact. The returned distance is that of a point in the
    gate, and it is at most tolerance (um) below the exact largest distance.

    Returns [((x0, y0, x1, y1), distance)], the gate's bounding box and distance
    in um, sorted by box. Raises MeasureError when the file is missing or is not
    GDS, when the cell is unknown, has no gate or no tap contact, or when a gate
    or contact is not Manhattan.
    """
    if not tolerance > 0:
        raise ValueError(f"tolerance must be above zero, not {tolerance}")
    layout, top = read_cell(gds_path, cell)
    dbu = layout.dbu
    gates = (flat_region(layout, top, POLY) & flat_region(layout, top, DIFF)).merged()
    contacts = flat_region(layout, top, LICON) & flat_region(layout, top, TAP)
    if gates.is_empty():
        raise MeasureError(f"cell {cell} in {gds_path} has no gate (poly over diffusion)")
    if contacts.is_empty():
        raise MeasureError(f"cell {cell} in {gds_path} has no tap contact (licon over tap)")
    contact_boxes = manhattan_boxes(contacts, "tap contact", dbu)

    result = []
    for gate in gates.each():
        box = gate.bbox()
        parts = manhattan_boxes(db.Region(gate), "gate", dbu)
        corners = tuple(microns(value, dbu) for value in (box.left, box.bottom, box.right, box.top))
        result.append((corners, farthest(parts, contact_boxes, tolerance)))
    return sorted(result)


# Capacitance from an extracted netlist

CAPACITANCE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afp]?)", re.IGNORECASE)
FEMTOFARADS = {"": 1e15, "a": 1e-3, "f": 1.0, "p": 1e3}
DEVICES = set("xrmdq")


def femtofarads(word):
    match = CAPACITANCE.fullmatch(word)
    if match is None:
        return None
    return float(match[1]) * FEMTOFARADS[match[2].lower()]


# ext2spice ends the cards of a floating net with "$ **FLOATING", an inline comment
INLINE_COMMENT = re.compile(r"[ \t]+\$ .*$")


def cards(path, text):
    """(line number, card) of every card, with its continuation lines joined."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        line = INLINE_COMMENT.sub("", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise MeasureError(f"{path}:{number}: continuation line with no card before it")
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:])
        else:
            found.append((number, line))
    return found


def net_capacitance(spice_path):
    """The total capacitance on each net of a flat netlist written by Magic's ext2spice.

    Returns {net: femtofarads}, sorted by net, for every net that a capacitor card
    touches. A capacitor between two nets counts towards both, and one with both
    ends on a net counts once. Values may be plain farads or carry the scale a, f
    or p. Device cards (X, R, M, D, Q) are passed over.

    Raises MeasureError when the file is missing or unreadable, when a line or a
    capacitor value is not understood, when the netlist holds more than one
    .subckt, or when it has no capacitor at all (as after "ext2spice lvs", which
    leaves them out).
    """
    path = pathlib.Path(spice_path)
    if not path.is_file():
        raise MeasureError(f"no netlist at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path} could not be read: {error}") from None

    totals = {}
    count = 0
    subcircuits = 0
    inside = False
    for number, card in cards(path, text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            subcircuits += 1
            if inside or subcircuits > 1:
                raise MeasureError(f"{path}:{number}: a second .subckt, so the netlist is not flat")
            inside = True
        elif keyword == ".ends":
            if not inside:
                raise MeasureError(f"{path}:{number}: .ends with no .subckt open")
            inside = False
        elif keyword in (".end", ".global"):
            continue
        elif keyword[0] == "c":
            value = femtofarads(words[3]) if len(words) == 4 else None
            if value is None:
                raise MeasureError(f"{path}:{number}: unparsed capacitor: {card}")
            for net in {words[1], words[2]}:
                totals[net] = totals.get(net, 0.0) + value
            count += 1
        elif keyword[0] not in DEVICES:
            raise MeasureError(f"{path}:{number}: unparsed line: {card}")
    if inside:
        raise MeasureError(f"{path}: .subckt is not closed by .ends")
    if count == 0:
        raise MeasureError(f"{path} holds no capacitor; ext2spice lvs leaves them out")
    return dict(sorted(totals.items()))


# Matching of two nets

def mismatch(first, second):
    """The difference of two figures over their mean.

    Raises MeasureError when a figure is not a finite number of zero or above,
    or when both are zero, since then nothing was measured.
    """
    for value in (first, second):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value < 0:
            raise MeasureError(f"figure {value!r} must be a finite number of zero or above")
    if first == 0 and second == 0:
        raise MeasureError("both figures are zero, so they cannot be compared")
    return abs(first - second) / ((first + second) / 2)


def wiring_mismatch(metal, capacitance, first, second):
    """How far the wiring of net first is from that of net second.

    metal is a result of net_metal and capacitance one of net_capacitance.
    Returns {figure: (value of first, value of second, mismatch)} for "length",
    the half perimeter summed over the metals (um), "area", summed over the
    metals (um^2), and "capacitance" (fF). The mismatch is that of mismatch().

    Raises MeasureError when either net is missing from metal or from
    capacitance, or when a figure cannot be compared.
    """
    # Refuse a net without figures
    for net in (first, second):
        for found, what in ((metal, "metal"), (capacitance, "capacitance")):
            if net not in found:
                raise MeasureError(f"net {net} has no {what} figures (nets: {', '.join(found) or 'none'})")

    # Sum each net's metal over the layers
    values = {}
    for net in (first, second):
        values[net] = (sum(metal[net].half_perimeter.values()), sum(metal[net].area.values()), capacitance[net])

    result = {}
    for index, figure in enumerate(("length", "area", "capacitance")):
        one, other = values[first][index], values[second][index]
        try:
            result[figure] = (one, other, mismatch(one, other))
        except MeasureError as error:
            raise MeasureError(f"{figure} of {first} and {second}: {error}") from None
    return result
