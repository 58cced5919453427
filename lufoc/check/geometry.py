"""GDS layers that the check reads"""

import dataclasses

import klayout.db as db

from lufoc import measure
from lufoc.check import naming

# SKY130 GDS layers as (layer, datatype)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
DNWELL = (64, 18)
NSDM = (93, 44)
PSDM = (94, 20)
POLY_RESISTOR = (66, 13)
CAPM = (89, 44)
CAPM2 = (97, 44)
NAME = 61

METALS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20),
          "met5": (72, 20)}
CUTS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
STACK = ["li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]
LAYERS = list(METALS)

# Label text on the drawing purpose 5 (Magic) and the pin purpose 16 (other writers)
LABELS = {metal: [(layer, 5), (layer, 16)] for metal, (layer, _) in METALS.items()}

# A via above a MIM capacitor's top plate joins that plate, not the metal below
# it, to the metal above
PLATES = {"via3": ("capm", CAPM, "met3"), "via4": ("capm2", CAPM2, "met4")}


class GeometryError(RuntimeError):
    """A GDS that the check cannot read, or whose shapes do not match Magic's devices."""


@dataclasses.dataclass(frozen=True)
class Box:
    """A box in microns."""
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def center(self):
        return (self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def holds(self, x, y, slack=1e-6):
        return self.x0 - slack <= x <= self.x1 + slack and self.y0 - slack <= y <= self.y1 + slack


def bounding(boxes):
    boxes = list(boxes)
    return Box(min(box.x0 for box in boxes), min(box.y0 for box in boxes),
               max(box.x1 for box in boxes), max(box.y1 for box in boxes))


class Layout:
    """The flattened layers of one cell of a GDS."""

    def __init__(self, gds, cell):
        try:
            self.layout, self.top = measure.read_cell(gds, cell)
        except measure.MeasureError as error:
            raise GeometryError(str(error)) from None
        self.dbu = self.layout.dbu
        self.cache = {}

    def region(self, layer):
        if layer not in self.cache:
            self.cache[layer] = measure.flat_region(self.layout, self.top, layer).merged()
        return self.cache[layer]

    def box(self, box):
        return Box(box.left * self.dbu, box.bottom * self.dbu, box.right * self.dbu, box.top * self.dbu)

    def to_dbu(self, box):
        return db.Box(round(box.x0 / self.dbu), round(box.y0 / self.dbu),
                      round(box.x1 / self.dbu), round(box.y1 / self.dbu))

    def gates(self, devices, unit):
        """The gate box of each transistor, found from the lower left corner that Magic gives."""
        gates = (self.region(POLY) & self.region(DIFF)).merged()
        return self.boxes_at(gates, devices, unit, "transistor", "gate")

    def taps(self, kind):
        """The merged tap diffusion of a ring kind."""
        if kind == "ptap":
            return (self.region(TAP) & self.region(PSDM)).merged()
        return (self.region(TAP) & self.region(NSDM) & self.region(NWELL)).merged()

    def ring_around(self, kind, boxes):
        """Whether one merged tap polygon of kind holds every box in its holes."""
        inside = db.Region()
        for box in boxes:
            inside.insert(self.to_dbu(box))
        for polygon in self.taps(kind).each():
            holes = db.Region()
            for hole in range(polygon.holes()):
                holes.insert(db.Polygon(list(polygon.each_point_hole(hole))))
            if holes.is_empty():
                continue
            if inside.inside(holes).count() == inside.count():
                return True
        return False

    def outside_dnwell(self, boxes):
        """The boxes that the deep n-well does not cover whole."""
        well = self.region(DNWELL)
        return [box for box in boxes if (db.Region(self.to_dbu(box)) - well).count()]

    def instance_name(self, element):
        instance = element.inst()
        where = f"{instance.cell.name} in {instance.parent_cell.name}"
        if instance.is_regular_array():
            raise GeometryError(f"the instance of {where} is an array, whose members have no names")
        name = instance.property(NAME)
        if not isinstance(name, str) or not name:
            raise GeometryError(f"the instance of {where} has no name (GDS property {NAME})")
        return name

    def check_names(self):
        """Refuse label texts and instance names that would read as paths."""
        bad = set()
        for cell in [self.top.cell_index(), *self.top.called_cells()]:
            for instance in self.layout.cell(cell).each_inst():
                name = instance.property(NAME)
                if isinstance(name, str) and (naming.SEPARATOR in name or naming.FLATTENED in name):
                    bad.add(f"instance {name}")
        for index in self.layout.layer_indexes():
            shapes = self.top.begin_shapes_rec(index)
            shapes.shape_flags = db.Shapes.STexts
            for item in shapes.each():
                text = item.shape().text.string
                if naming.SEPARATOR in text or naming.FLATTENED in text:
                    bad.add(f"label {text}")
        if bad:
            raise GeometryError(f"names hold {naming.FLATTENED!r} or {naming.SEPARATOR!r}, so their nets could not "
                                f"be told from paths: {', '.join(sorted(bad)[:8])}")

    def labels(self, metal):
        """The label texts on metal of the cell and of every cell it places, each named by its path."""
        texts = db.Texts()
        for layer in LABELS[metal]:
            index = self.layout.find_layer(*layer)
            if index is None:
                continue
            shapes = self.top.begin_shapes_rec(index)
            shapes.shape_flags = db.Shapes.STexts
            for item in shapes.each():
                text = item.shape().text.transformed(item.trans())
                path = [self.instance_name(element) for element in item.path()]
                text.string = naming.path_of(path + [text.string])
                texts.insert(text)
        return texts

    def net_shapes(self):
        """The labelled nets' merged metal by layer, as (Names, {net: {layer: Region}}).

        A net is named by every label on its metal, each label by its path
        through the placed cells. The metal is connected through the vias from
        li1 to met5, and the plates of a MIM capacitor stay apart.
        """
        regions = {name: measure.flat_region(self.layout, self.top, layer)
                   for name, layer in {**METALS, **CUTS}.items()}
        extractor = db.LayoutToNetlist(self.top.name, self.dbu)
        for name in METALS:
            extractor.register(regions[name], name)
            extractor.connect(regions[name])

        # Join each metal to the next through its vias, and each top plate to the metal above
        for lower, cut, upper in zip(STACK[::2], STACK[1::2], STACK[2::2]):
            vias = regions[cut]
            if cut in PLATES:
                plate_name, plate_layer, _ = PLATES[cut]
                plate = measure.flat_region(self.layout, self.top, plate_layer)
                extractor.register(plate, plate_name)
                extractor.connect(plate)
                on_plate = vias & plate
                extractor.register(on_plate, f"{cut}_plate")
                extractor.connect(on_plate)
                extractor.connect(on_plate, plate)
                extractor.connect(on_plate, regions[upper])
                vias = vias - plate
            extractor.register(vias, cut)
            extractor.connect(vias)
            extractor.connect(regions[lower], vias)
            extractor.connect(vias, regions[upper])

        label_layers = {}
        for metal in METALS:
            texts = self.labels(metal)
            label_layers[metal] = extractor.register(texts, f"{metal}_label")
            extractor.connect(regions[metal], texts)
        extractor.extract_netlist()
        circuit = extractor.netlist().circuit_by_name(self.top.name)
        if circuit is None:
            raise GeometryError(f"the metal of {self.top.name} gave no circuit")

        names, shapes = {}, {}
        for net in circuit.each_net():
            found = {text.string for index in label_layers.values()
                     for text in extractor.texts_of_net(net, index).each()}
            if not found:
                continue
            key = net.cluster_id
            names[key] = found
            shapes[key] = {metal: extractor.shapes_of_net(net, regions[metal]).merged() for metal in METALS}
        return naming.Names(names), shapes

    def bodies(self, devices, unit):
        """The body box of each resistor segment (poly over the poly resistor marker), from Magic's corner."""
        bodies = (self.region(POLY) & self.region(POLY_RESISTOR)).merged()
        return self.boxes_at(bodies, devices, unit, "resistor", "resistor body")

    def boxes_at(self, shapes, devices, unit, kind, what):
        boxes = {}
        claimed = {}
        for device in devices:
            x, y = (round(value * unit / self.dbu) for value in device.point)
            hits = list(shapes.interacting(db.Region(db.Box(x, y, x + 1, y + 1))).each())
            where = f"({x * self.dbu:.3f}, {y * self.dbu:.3f}) um"
            if len(hits) != 1:
                raise GeometryError(f"Magic's {kind} at {where} (.ext line {device.line}) lies on "
                                    f"{len(hits)} {what}s of the GDS, not one")
            polygon = hits[0]
            if not polygon.is_box():
                raise GeometryError(f"the {what} at {where} is not a rectangle")
            key = str(polygon)
            if key in claimed:
                raise GeometryError(f"the {what} at {where} holds two of Magic's {kind}s "
                                    f"(.ext lines {claimed[key]} and {device.line})")
            claimed[key] = device.line
            boxes[device.line] = self.box(polygon.bbox())
        return boxes
