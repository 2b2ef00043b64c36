from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from gonsa.layout.layers import CAPM, DIFF, LI, LICON, MCON, MET1, MET2, MET3, MET4, POLY, TAP, VIA, VIA2, VIA3

CONDUCTORS = {
    "tap": TAP,
    "poly": POLY,
    "licon": LICON,
    "li": LI,
    "mcon": MCON,
    "met1": MET1,
    "via": VIA,
    "met2": MET2,
    "via2": VIA2,
    "met3": MET3,
    "met4": MET4,
    "capm": CAPM,
}
CONTACTS = [
    ("tap", "licon"),
    ("poly", "licon"),
    ("licon", "li"),
    ("li", "mcon"),
    ("mcon", "met1"),
    ("met1", "via"),
    ("via", "met2"),
    ("met2", "via2"),
    ("via2", "met3"),
]

# the body of a poly resistor, which joins its two heads for a resistance rather than a wire
POLY_RESISTOR = (66, 13)

LABEL_LAYERS = {
    (67, 5): "li",
    (68, 5): "met1",
    (68, 16): "met1",
    (69, 5): "met2",
    (69, 16): "met2",
    (70, 5): "met3",
    (70, 16): "met3",
}
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckStopped(Exception):
    pass


@dataclass
class Gate:
    polygon: db.Polygon
    kind: str

    @property
    def box(self):
        return self.polygon.bbox()


@dataclass
class Label:
    text: str
    layer: tuple
    point: db.Point


class Geometry:
    def __init__(self, dbu):
        self.dbu = Fraction(dbu).limit_denominator(10**9)

    def um(self, value):
        return f"{float(value * self.dbu):.3f}"

    def nm(self, value):
        return value * self.dbu * 1000

    def point(self, point):
        return f"({self.um(point.x)}, {self.um(point.y)})"

    def centre(self, box):
        return f"({self.um(Fraction(box.left + box.right, 2))}, {self.um(Fraction(box.bottom + box.top, 2))})"


def read(path, cell):
    if not path.is_file():
        raise CheckStopped(f"GDS file {path} does not exist")
    with open(path, "rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise CheckStopped(f"{path} is not a GDS file (no HEADER record at the start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckStopped(f"cannot read GDS file {path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        names = sorted(each.name for each in layout.each_cell())
        shown = ", ".join(names[:8]) if names else "none"
        raise CheckStopped(f"cell {cell} not found in {path} (cells: {shown})")
    return layout, top


def layer_name(layer):
    return f"{layer[0]}/{layer[1]}"


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def has_shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    return index is not None and not top.begin_shapes_rec(index).at_end()


def top_labels(layout, top):
    labels = []
    ignored = 0
    for layer in LABEL_LAYERS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            labels.append(Label(text.string, layer, db.Point(text.trans.disp.x, text.trans.disp.y)))

        # subcell labels would name nets after flattening, but ports are labelled in the top cell only
        for each in layout.each_cell():
            if each.cell_index() != top.cell_index():
                shapes = each.shapes(index)
                ignored += sum(1 for _ in shapes.each(db.Shapes.STexts))
                shapes.clear()
    return labels, ignored


# nets compare by identity, so that two unlabelled nets stay apart
@dataclass(eq=False)
class Net:
    labels: set
    label_shapes: list
    gates: list
    taps: list


@dataclass
class ExtractedGate:
    """One gate of an extracted transistor with the nets at its terminals."""

    position: db.Point
    gate: Net
    sides: tuple
    polygon: db.Polygon = None


@dataclass
class Extraction:
    nets: list
    transistors: list
    unextracted: list


def extract(layout, top):
    """Nets of the cell with their labels, gates and taps, and every transistor gate with its terminal nets."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {name: l2n.make_layer(layout.layer(*layer), name) for name, layer in CONDUCTORS.items()}
    regions = dict(drawn)
    diff = l2n.make_layer(layout.layer(*DIFF), "diff")
    resistor = l2n.make_layer(layout.layer(*POLY_RESISTOR), "poly_resistor")
    via3 = l2n.make_layer(layout.layer(*VIA3), "via3_drawn")
    gate = drawn["poly"] & diff
    l2n.register(gate, "gate")
    regions["poly"] = drawn["poly"] - resistor
    l2n.register(regions["poly"], "poly_wire")
    regions["sd"] = diff - drawn["poly"]
    l2n.register(regions["sd"], "sd")

    # inside a MIM capacitor via3 joins the top plate (capm) to metal4, outside it metal3 to metal4
    regions["via3"] = via3 - drawn["capm"]
    l2n.register(regions["via3"], "via3")
    regions["capm_via3"] = via3 & drawn["capm"]
    l2n.register(regions["capm_via3"], "capm_via3")
    texts = {
        layer: l2n.make_text_layer(layout.layer(*layer), f"label_{layer[0]}_{layer[1]}")
        for layer in LABEL_LAYERS
    }

    terminals = {"SD": regions["sd"], "G": gate, "P": regions["poly"]}
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"), terminals)
    for shapes in regions.values():
        l2n.connect(shapes)
    l2n.connect(gate)
    joins = CONTACTS + [("sd", "licon"), ("met3", "via3"), ("via3", "met4"), ("capm", "capm_via3"),
                        ("capm_via3", "met4")]
    for lower, upper in joins:
        l2n.connect(regions[lower], regions[upper])
    l2n.connect(gate, regions["poly"])
    for layer, text in texts.items():
        l2n.connect(regions[LABEL_LAYERS[layer]], text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        return Extraction([], [], [])
    nets = []
    top_nets = {}
    for net in circuit.each_net():
        label_shapes = []
        for layer, text in texts.items():
            for shape in l2n.shapes_of_net(net, text, True).each():
                point = db.Point(shape.trans.disp.x, shape.trans.disp.y)
                label_shapes.append(Label(shape.string, layer, point))
        gates = list(l2n.shapes_of_net(net, gate, True).merged().each())
        taps = list(l2n.shapes_of_net(net, regions["tap"], True).merged().each())
        record = Net({each.text for each in label_shapes}, label_shapes, gates, taps)
        top_nets[net.cluster_id] = record
        if label_shapes or gates or taps:
            nets.append(record)

    transistors = []
    _collect(circuit, db.DCplxTrans(), lambda net: top_nets[net.cluster_id], layout.dbu, transistors)
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    unextracted = _attach_gates(transistors, poly & db.Region(top.begin_shapes_rec(layout.layer(*DIFF))))
    return Extraction(nets, transistors, unextracted)


def _collect(circuit, trans, lookup, dbu, transistors):
    """Transistors of a circuit and of its subcircuits, placed in the top cell and on its nets."""
    for device in circuit.each_device():
        place = (trans * device.trans).disp
        nets = []
        for terminal in ("S", "G", "D"):
            net = device.net_for_terminal(terminal)
            nets.append(lookup(net) if net is not None else Net(set(), [], [], []))
        point = db.Point(round(place.x / dbu), round(place.y / dbu))
        transistors.append(ExtractedGate(point, nets[1], (nets[0], nets[2])))
    for subcircuit in circuit.each_subcircuit():
        _collect(subcircuit.circuit_ref(), trans * subcircuit.trans, _inner(subcircuit, lookup), dbu, transistors)


def _inner(subcircuit, lookup):
    """Nets of one subcircuit instance: those on its pins are the parent's nets, the rest its own."""
    child = subcircuit.circuit_ref()
    known = {}
    for pin in child.each_pin():
        net = child.net_for_pin(pin.id())
        outside = subcircuit.net_for_pin(pin.id())
        if net is not None and outside is not None:
            known[net.cluster_id] = lookup(outside)

    def find(net):
        if net.cluster_id not in known:
            known[net.cluster_id] = Net(set(), [], [], [])
        return known[net.cluster_id]
    return find


def _attach_gates(transistors, gates):
    # the extractor places each transistor at its gate's bounding-box centre, so the gate lies within one unit of it
    by_centre = {}
    for polygon in gates.merged().each():
        by_centre[polygon.bbox().center()] = polygon
    for transistor in transistors:
        point = transistor.position
        for dx in (0, -1, 1):
            for dy in (0, -1, 1):
                polygon = by_centre.get(db.Point(point.x + dx, point.y + dy))
                if polygon is not None and transistor.polygon is None:
                    transistor.polygon = polygon
    placed = {id(transistor.polygon) for transistor in transistors}
    return [polygon for polygon in by_centre.values() if id(polygon) not in placed]


def _moments(polygon):
    """Twice the area, six times the first moments and twelve times the second moments about the origin."""
    sums = [0] * 5
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    for number, points in enumerate(contours):
        terms = [0] * 5
        for here, there in zip(points, points[1:] + points[:1]):
            cross = here.x * there.y - there.x * here.y
            terms[0] += cross
            terms[1] += (here.x + there.x) * cross
            terms[2] += (here.y + there.y) * cross
            terms[3] += (here.x * here.x + here.x * there.x + there.x * there.x) * cross
            terms[4] += (here.y * here.y + here.y * there.y + there.y * there.y) * cross

        # hull counts positive and holes negative whatever the stored orientation
        sign = 1 if (terms[0] > 0) == (number == 0) else -1
        sums = [total + sign * term for total, term in zip(sums, terms)]
    return sums


def _sums(polygons):
    sums = [0] * 5
    for polygon in polygons:
        sums = [total + term for total, term in zip(sums, _moments(polygon))]
    return sums


def centroid(polygons):
    area2, moment_x, moment_y, _, _ = _sums(polygons)
    return Fraction(area2, 2), Fraction(moment_x, 3 * area2), Fraction(moment_y, 3 * area2)


def mean_squares(polygons, x, y):
    """The second moments of the polygons' area about the point (x, y) in x and in y, each over the area.

    Their square roots are the radii of gyration about the point, in database units."""
    area2, moment_x, moment_y, second_x, second_y = _sums(polygons)
    area = Fraction(area2, 2)
    about_x = Fraction(second_x, 12) - 2 * x * Fraction(moment_x, 6) + x * x * area
    about_y = Fraction(second_y, 12) - 2 * y * Fraction(moment_y, 6) + y * y * area
    return about_x / area, about_y / area
