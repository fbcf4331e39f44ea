"""The stick model: what a cell's .mag holds, grouped into devices, strips, contacts, wires, wells and pins."""

from dataclasses import dataclass, field

from birow.errors import BirowError
from birow.magfile import UNIT_UM, Rect

TRANSISTORS = {
    "nmos": ("n", "nfet_01v8"),
    "nmoslvt": ("n", "nfet_01v8_lvt"),
    "pmos": ("p", "pfet_01v8"),
    "pmoshvt": ("p", "pfet_01v8_hvt"),
    "pmoslvt": ("p", "pfet_01v8_lvt"),
}
MODELS = {model: layer for layer, (_, model) in TRANSISTORS.items()}

CONTACTS = ("ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont", "viali", "via1")
WIRES = ("ndiff", "pdiff", "psubdiff", "nsubdiff", "poly", "locali", "metal1", "metal2")
WELLS = ("nwell", "pwell")

# Magic types on the compactor's rule layers
RULE_LAYERS = {
    "ndiff": ("diff",),
    "pdiff": ("diff",),
    "psubdiff": ("tap",),
    "nsubdiff": ("tap",),
    "ndiffc": ("diff", "licon", "li"),
    "pdiffc": ("diff", "licon", "li"),
    "psubdiffcont": ("tap", "licon", "li"),
    "nsubdiffcont": ("tap", "licon", "li"),
    "poly": ("poly",),
    "polycont": ("poly", "licon", "polylicon", "li"),
    "locali": ("li",),
    "viali": ("li", "mcon", "m1"),
    "metal1": ("m1",),
    "via1": ("m1", "via", "m2"),
    "metal2": ("m2",),
    "nwell": ("nwell",),
    "pwell": (),
}
for _layer in TRANSISTORS:
    RULE_LAYERS[_layer] = ("diff", "gate")

DIFFUSION_SIDE = {"ndiff": "n", "ndiffc": "n", "pdiff": "p", "pdiffc": "p",
                  "psubdiff": "ptap", "psubdiffcont": "ptap", "nsubdiff": "ntap", "nsubdiffcont": "ntap"}
for _layer, (_side, _) in TRANSISTORS.items():
    DIFFUSION_SIDE[_layer] = _side

# Magic's planes: tiles on one plane never overlap
PLANES = {
    "well": {"nwell", "pwell"},
    "active": {"ndiff", "pdiff", "psubdiff", "nsubdiff", "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont",
               "poly", "polycont", *TRANSISTORS},
    "locali": {"locali", "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont", "viali"},
    "metal1": {"metal1", "viali", "via1"},
    "metal2": {"metal2", "via1"},
}


# what conducts together: a tile joins the tiles that it touches in every group that holds its type, so a contact
# joins its groups, and a gate splits the diffusion on its two sides
CONDUCTORS = {
    "diffusion": {"ndiff", "pdiff", "psubdiff", "nsubdiff", "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont"},
    "poly": {"poly", "polycont", *TRANSISTORS},
    "li": PLANES["locali"],
    "metal1": PLANES["metal1"],
    "metal2": PLANES["metal2"],
}


def role_of(layer):
    """device, contact, well or wire: how the placer treats a Magic type."""
    if layer in TRANSISTORS:
        return "device"
    if layer in CONTACTS:
        return "contact"
    if layer in WELLS:
        return "well"
    return "wire"


def planes_of(layer):
    return frozenset(name for name, members in PLANES.items() if layer in members)


RAIL_NETS = ("VPWR", "VGND")
BODY_NETS = ("VPB", "VNB")


@dataclass
class Shape:
    layer: str
    rect: Rect
    role: str            # device, contact, wire or well

    @property
    def rigid(self):
        return self.role in ("device", "contact")


@dataclass
class Device:
    model: str
    side: str
    rect: Rect           # the gate: poly over diffusion

    @property
    def w_um(self):
        return round(self.rect.height * UNIT_UM, 4)

    @property
    def l_um(self):
        return round(self.rect.width * UNIT_UM, 4)


@dataclass
class Strip:
    side: str            # n, p, ptap or ntap
    rect: Rect           # bounding box of one piece of diffusion
    devices: list = field(default_factory=list)
    contacts: int = 0


@dataclass
class PortLabel:
    name: str
    layer: str
    x: int
    y: int
    port: object         # magfile.Port


@dataclass
class Route:
    net: str             # the net's label, or a name of the form net@(x,y) for an unlabelled one
    layer: str           # locali or metal1
    rect: Rect           # the run of wire
    columns: list        # x centres of the net's contacts and gates that the run joins


@dataclass
class StickCell:
    name: str
    width: int
    height: int
    shapes: list
    devices: list
    strips: list
    pins: list           # signal pins
    ports: dict          # every port name -> magfile.Port
    lef_class: str
    lef_symmetry: str
    site: str
    nets: dict = field(default_factory=dict)       # net name -> indices into shapes
    routes: list = field(default_factory=list)


def roots(count, joined):
    """Union-find over items 0..count-1: the root of each item's group, where joined(i, j) links two items."""
    parent = list(range(count))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i in range(count):
        for j in range(i + 1, count):
            if joined(i, j):
                parent[root(i)] = root(j)
    return [root(i) for i in range(count)]


def merge(rects):
    """Groups of rectangles that touch along an edge."""
    groups = {}
    for rect, root in zip(rects, roots(len(rects), lambda i, j: rects[i].touches(rects[j]))):
        groups.setdefault(root, []).append(rect)
    return list(groups.values())


def bounding(rects):
    return Rect(min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))


def is_rail(layer, rect, height, template):
    """Rail geometry that the template draws again on the target: li1, mcon and met1 along the cell's edges, and
    the met2 of the low-supply strap."""
    half_li = 17
    half_m1 = template.rail_width // 2
    for edge in (0, height):
        if layer == "metal1" and rect.y0 >= edge - half_m1 and rect.y1 <= edge + half_m1:
            return True
        if layer in ("locali", "viali") and rect.y0 >= edge - half_li and rect.y1 <= edge + half_li:
            return True
    strap = template.strap
    if strap is not None and layer == "metal2":
        half = strap.width // 2
        return rect.y0 >= strap.y - half and rect.y1 <= strap.y + half
    return False


def recover(mag, template, path, name=None):
    """The stick model of a cell drawn on `template`."""
    box = mag.bbox()
    if box is None:
        raise BirowError(path, "no FIXED_BBOX property, so the cell boundary is unknown")
    if box.x0 != 0 or box.y0 != 0:
        raise BirowError(path, "the cell boundary must start at 0 0")
    if box.y1 != template.height:
        raise BirowError(path, f"row height {box.y1 * UNIT_UM:.3f} um is not the {template.name} template's")
    if box.x1 % template.site_width:
        raise BirowError(path, f"width {box.x1 * UNIT_UM:.3f} um is not a whole number of {template.site} sites")

    known = set(TRANSISTORS) | set(CONTACTS) | set(WIRES) | set(WELLS)
    shapes = []
    for layer, rects in mag.layers.items():
        if layer not in known:
            raise BirowError(path, f"layer '{layer}' is not in the stick model")
        for rect in rects:
            if is_rail(layer, rect, box.y1, template):
                continue
            shapes.append(Shape(layer, rect, role_of(layer)))

    # devices: one gate per group of touching transistor tiles
    devices = []
    for layer, (side, model) in TRANSISTORS.items():
        for group in merge(mag.layers.get(layer, [])):
            gate = bounding(group)
            if sum(r.width * r.height for r in group) != gate.width * gate.height:
                raise BirowError(path, f"a {model} gate near {gate.x0 * UNIT_UM:.3f} um is not a rectangle")
            devices.append(Device(model, side, gate))
    devices.sort(key=lambda d: (d.side, d.rect.x0, d.rect.y0))

    # strips: touching diffusion of one kind
    diffusion = [(s.layer, s.rect) for s in shapes if s.layer in DIFFUSION_SIDE]
    strips = []
    for side in ("n", "p", "ptap", "ntap"):
        rects = [r for layer, r in diffusion if DIFFUSION_SIDE[layer] == side]
        for group in merge(rects):
            strip = Strip(side, bounding(group))
            strip.devices = [d for d in devices if any(d.rect == r or d.rect.touches(r) for r in group)
                             and d.side == side]
            strip.contacts = sum(1 for layer, r in diffusion
                                 if layer in CONTACTS and DIFFUSION_SIDE[layer] == side and r in group)
            strips.append(strip)

    # ports
    ports = {}
    pins = []
    for label in mag.labels:
        if label.port is None:
            continue
        ports.setdefault(label.text, label.port)
        if label.text in RAIL_NETS or label.text in BODY_NETS:
            continue
        if template.strap is not None and label.text == template.strap.net and label.layer == "metal2":
            continue
        x = (label.rect.x0 + label.rect.x1) // 2
        y = (label.rect.y0 + label.rect.y1) // 2
        pins.append(PortLabel(label.text, label.layer, x, y, label.port))
    if not ports:
        raise BirowError(path, "no port labels")

    lef_class = mag.property("LEFclass")
    if lef_class is None:
        raise BirowError(path, "no LEFclass property")
    nets = nets_of(shapes, [label for label in mag.labels if label.port is not None], box.y1)
    return StickCell(
        name=name or path_stem(path),
        width=box.x1,
        height=box.y1,
        shapes=shapes,
        devices=devices,
        strips=strips,
        pins=pins,
        ports=ports,
        lef_class=lef_class,
        lef_symmetry=mag.property("LEFsymmetry", "X Y"),
        site=mag.property("LEFsite", template.site),
        nets=nets,
        routes=routes_of(shapes, nets),
    )


def nets_of(shapes, labels, height):
    """{net name: indices of its shapes}. Labelled nets take their label, the others the place of their first tile."""
    def joined(i, j):
        a, b = shapes[i], shapes[j]
        return a.rect.touches(b.rect) and any(a.layer in group and b.layer in group for group in CONDUCTORS.values())

    found = roots(len(shapes), joined)
    groups = {}
    for index, root in enumerate(found):
        if any(shapes[index].layer in group for group in CONDUCTORS.values()):
            groups.setdefault(root, []).append(index)
    names = {}
    for label in labels:
        x, y = (label.rect.x0 + label.rect.x1) // 2, (label.rect.y0 + label.rect.y1) // 2
        for root, members in groups.items():
            if any(label.layer in PLANES_OF_LABEL.get(label.layer, ()) and shapes[i].layer in PLANES_OF_LABEL[label.layer]
                   and shapes[i].rect.contains(x, y) for i in members):
                names.setdefault(root, label.text)
    nets = {}
    for root, members in groups.items():
        first = shapes[min(members)].rect
        name = names.get(root)
        # rails are drawn again from the template, so a net is named by the rail that its li1 reaches
        if name is None and any(shapes[i].layer == "locali" and shapes[i].rect.y0 <= 0 for i in members):
            name = "VGND"
        if name is None and any(shapes[i].layer == "locali" and shapes[i].rect.y1 >= height for i in members):
            name = "VPWR"
        name = name or f"net@({first.x0 * UNIT_UM:.3f},{first.y0 * UNIT_UM:.3f})"
        nets.setdefault(name, []).extend(members)
    return {name: sorted(members) for name, members in nets.items()}


# the conducting types that a label on each layer can name
PLANES_OF_LABEL = {"locali": PLANES["locali"], "metal1": PLANES["metal1"], "metal2": PLANES["metal2"]}


def routes_of(shapes, nets):
    """Runs of li1 or met1 that join contacts or gates of their net at two or more x places. A run is found
    by scanning the net's tiles on one plane along each height where they change, so the way Magic cuts them
    into tiles does not matter; heights that give the same run make one route."""
    found = []
    for name, members in nets.items():
        terminals = sorted({(shapes[i].rect.x0 + shapes[i].rect.x1) // 2 for i in members
                            if shapes[i].role in ("contact", "device")})
        for plane, layer in (("locali", "locali"), ("metal1", "metal1")):
            tiles = [shapes[i].rect for i in members if shapes[i].layer in PLANES[plane]]
            edges = sorted({v for r in tiles for v in (r.y0, r.y1)})
            runs = {}
            for low, high in zip(edges, edges[1:]):
                middle = (low + high) / 2
                spans = sorted((r.x0, r.x1) for r in tiles if r.y0 < middle < r.y1)
                for x0, x1 in _joined(spans):
                    joined = tuple(x for x in terminals if x0 <= x <= x1)
                    if len(joined) >= 2:
                        runs.setdefault((x0, x1, joined), []).append((low, high))
            merged = {}
            for (x0, x1, joined), heights in runs.items():
                rect = Rect(x0, min(h[0] for h in heights), x1, max(h[1] for h in heights))
                merged[joined] = bounding([merged[joined], rect]) if joined in merged else rect
            found += [Route(name, layer, rect, list(joined)) for joined, rect in merged.items()]
    return sorted(found, key=lambda route: (route.rect.y0, route.rect.x0))


def _joined(spans):
    """Sorted (x0, x1) spans merged where they touch."""
    merged = []
    for x0, x1 in spans:
        if merged and x0 <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], x1))
        else:
            merged.append((x0, x1))
    return merged


def path_stem(path):
    stem = str(path).rsplit("/", 1)[-1]
    return stem[:-4] if stem.endswith(".mag") else stem


def function_name(cell_name):
    """inv_1 from birow_r272__inv_1."""
    return cell_name.split("__", 1)[1] if "__" in cell_name else cell_name
