"""GDS layers that the check reads"""

import dataclasses

import klayout.db as db

from lufoc import measure

# SKY130 GDS layers as (layer, datatype)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
DNWELL = (64, 18)
NSDM = (93, 44)
PSDM = (94, 20)

METALS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20),
          "met5": (72, 20)}
CUTS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
STACK = ["li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]
LAYERS = list(METALS)

# Label text on the drawing purpose 5 (Magic) and the pin purpose 16 (other writers)
LABELS = {metal: [(layer, 5), (layer, 16)] for metal, (layer, _) in METALS.items()}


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
        boxes = {}
        claimed = {}
        for device in devices:
            x, y = (round(value * unit / self.dbu) for value in device.point)
            hits = list(gates.interacting(db.Region(db.Box(x, y, x + 1, y + 1))).each())
            where = f"({x * self.dbu:.3f}, {y * self.dbu:.3f}) um"
            if len(hits) != 1:
                raise GeometryError(f"Magic's transistor at {where} (.ext line {device.line}) lies on "
                                    f"{len(hits)} gates of the GDS, not one")
            polygon = hits[0]
            if not polygon.is_box():
                raise GeometryError(f"the gate at {where} is not a rectangle")
            key = str(polygon)
            if key in claimed:
                raise GeometryError(f"the gate at {where} holds two of Magic's transistors "
                                    f"(.ext lines {claimed[key]} and {device.line})")
            claimed[key] = device.line
            boxes[device.line] = self.box(polygon.bbox())
        return boxes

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

    def net_shapes(self):
        """Merged metal of every labelled net by layer, as {name: {layer: Region}}.

        Every label of the cell and of the cells it places names its net. The
        metal is connected through the vias from li1 to met5.
        """
        regions = {name: measure.flat_region(self.layout, self.top, layer)
                   for name, layer in {**METALS, **CUTS}.items()}
        extractor = db.LayoutToNetlist(self.top.name, self.dbu)
        for name in STACK:
            extractor.register(regions[name], name)
            extractor.connect(regions[name])
        for lower, upper in zip(STACK, STACK[1:]):
            extractor.connect(regions[lower], regions[upper])
        label_layers = {}
        for metal in METALS:
            texts = db.Texts()
            for layer in LABELS[metal]:
                index = self.layout.find_layer(*layer)
                if index is not None:
                    texts += db.Texts(self.top.begin_shapes_rec(index))
            label_layers[metal] = extractor.register(texts, f"{metal}_label")
            extractor.connect(regions[metal], texts)
        extractor.extract_netlist()
        circuit = extractor.netlist().circuit_by_name(self.top.name)
        if circuit is None:
            raise GeometryError(f"the metal of {self.top.name} gave no circuit")

        shapes = {}
        for net in circuit.each_net():
            names = {text.string for index in label_layers.values()
                     for text in extractor.texts_of_net(net, index).each()}
            for name in names:
                found = shapes.setdefault(name, {metal: db.Region() for metal in METALS})
                for metal in METALS:
                    found[metal] += extractor.shapes_of_net(net, regions[metal])
        return {name: {metal: region.merged() for metal, region in layers.items()}
                for name, layers in shapes.items()}
