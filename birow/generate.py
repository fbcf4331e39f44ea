"""Draw a stick description on a row template.

The generator lays the columns out far apart, then hands the result to the placer, which packs it onto the
template's site and tracks exactly as it packs a retargeted cell.
"""

from birow.errors import BirowError
from birow.magfile import UNIT_UM, Port, Rect
from birow.place import place
from birow.sticks import MODELS, PortLabel, Shape, StickCell, planes_of
from birow.template import load_toml, to_units

CONTACT = 34            # licon, mcon: 0.17 um
LOOSE_PITCH = 120       # 0.6 um between columns before packing
POLY_TO_PSDM = 22       # licon.9: 0.11 um from a poly contact to p implant
PSDM_ENCLOSURE = 25     # psdm.5a: the 0.125 um of p implant that Magic grows around p diffusion
TAP_AREA = 2805         # nsd.10b, psd.10b: 0.07011 um2 of tap diffusion
DEVICE_WIDTH = 84       # difftap.2: 0.42 um, the least W of a transistor


def _subtract(rect, cut):
    """Pieces of rect outside cut."""
    if cut.x0 >= rect.x1 or cut.x1 <= rect.x0 or cut.y0 >= rect.y1 or cut.y1 <= rect.y0:
        return [rect]
    pieces = []
    if cut.y0 > rect.y0:
        pieces.append(Rect(rect.x0, rect.y0, rect.x1, cut.y0))
    if cut.y1 < rect.y1:
        pieces.append(Rect(rect.x0, cut.y1, rect.x1, rect.y1))
    y0, y1 = max(rect.y0, cut.y0), min(rect.y1, cut.y1)
    if cut.x0 > rect.x0:
        pieces.append(Rect(rect.x0, y0, cut.x0, y1))
    if cut.x1 < rect.x1:
        pieces.append(Rect(cut.x1, y0, rect.x1, y1))
    return pieces


class Painter:
    """Non-overlapping tiles per plane, as Magic keeps them."""

    def __init__(self):
        self.tiles = []

    def paint(self, layer, rect, under=False):
        planes = planes_of(layer)
        if under:
            pieces = [rect]
            for other, tile in self.tiles:
                if planes & planes_of(other):
                    pieces = [p for piece in pieces for p in _subtract(piece, tile)]
            self.tiles += [(layer, p) for p in pieces]
            return
        kept = []
        for other, tile in self.tiles:
            if planes & planes_of(other):
                kept += [(other, p) for p in _subtract(tile, rect)]
            else:
                kept.append((other, tile))
        self.tiles = kept + [(layer, rect)]


def _um(path, table, name, prefix=""):
    if name not in table:
        raise BirowError(path, f"missing field '{prefix}{name}'")
    return to_units(path, prefix + name, table[name])


def _stack(path, low, high, pitch, what, from_end=None):
    """Contact centres between low and high: from one end, or centred."""
    if high < low:
        raise BirowError(path, f"no room for a contact on {what}")
    count = (high - low) // pitch + 1
    span = (count - 1) * pitch
    if from_end == "low":
        start = low
    elif from_end == "high":
        start = high - span
    else:
        start = low + ((high - low - span) // 2)
    return [start + k * pitch for k in range(count)]


def generate(sticks_path, template, rules, library="birow_r272"):
    path = sticks_path
    data = load_toml(path)
    for name in ("name", "ports", "class"):
        if name not in data:
            raise BirowError(path, f"missing field '{name}'")
    function = data["name"]
    ports = data["ports"]
    directions = data.get("pins", {})
    painter = Painter()
    height = template.height
    margin = template.diffusion_margin
    half = CONTACT // 2
    diff_end = rules.named("licon.5c")
    diff_side = rules.named("licon.5a")
    li_end = rules.named("li.5")
    li_space = rules.value("spacing", "li", "li")
    poly_end = rules.named("poly.8")
    poly_side = rules.named("licon.8")
    poly_pad_end = rules.named("licon.8a")
    tap_end = rules.named("licon.7")
    pitch = CONTACT + rules.value("spacing", "licon", "licon")
    li_rail_top = half
    li_floor = li_rail_top + li_space + half + li_end       # lowest contact centre on a signal wire

    strips = data.get("strip", [])
    taps = data.get("tap", [])

    # an hvt pfet keeps clear of the VPWR edge by the hvtp band's gap and enclosure, so that the rows sharing
    # the rail never meet hvtp to hvtp
    hvt_margin = max(margin, rules.named("hvtp.2") // 2 + rules.named("hvtp.3"))

    def strip_margin(strip):
        return hvt_margin if strip.get("model") == "pfet_01v8_hvt" else margin
    columns = 1 + max([len(s.get("nodes", [])) for s in strips] + [c.get("column", 0) + 1 for c in taps] + [0])
    width = LOOSE_PITCH * (columns + 1)

    def column_x(index):
        return LOOSE_PITCH * (index + 1)

    # wells
    painter.paint("nwell", Rect(-template.nwell_overhang, template.nwell_edge,
                                width + template.nwell_overhang, height + template.nwell_overhang))
    painter.paint("pwell", Rect(0, 0, width, template.nwell_edge))

    # diffusion strips, gates and contacts
    wires = {}        # (column, net) -> list of (y_low, y_high) that li1 must cover
    gates = {}        # column -> {net: [(y0, y1)]}
    for number, strip in enumerate(strips, 1):
        prefix = f"strip[{number}]."
        side = strip.get("side")
        if side not in ("n", "p"):
            raise BirowError(path, f"field '{prefix}side' must be n or p")
        model = strip.get("model")
        if model not in MODELS or (model[0] == "n") != (side == "n"):
            raise BirowError(path, f"field '{prefix}model' {model!r} is not a {side}-side device of the kit")
        w = _um(path, strip, "w", prefix)
        if w < DEVICE_WIDTH:
            raise BirowError(path, f"field '{prefix}w' = {strip['w']} is under the {DEVICE_WIDTH * UNIT_UM:.2f} um "
                                   "least width of a transistor (difftap.2)")
        length = _um(path, strip, "l", prefix)
        nodes = strip.get("nodes", [])
        if len(nodes) < 3 or len(nodes) % 2 == 0:
            raise BirowError(path, f"field '{prefix}nodes' must alternate diffusion and gate nets")
        edge = strip_margin(strip)
        y0, y1 = (edge, edge + w) if side == "n" else (height - edge - w, height - edge)
        diff_layer = "ndiff" if side == "n" else "pdiff"
        contact_layer = "ndiffc" if side == "n" else "pdiffc"
        rail = "VGND" if side == "n" else "VPWR"
        x0 = column_x(0) - half - diff_side
        x1 = column_x(len(nodes) - 1) + half + diff_side
        painter.paint(diff_layer, Rect(x0, y0, x1, y1))
        for index, net in enumerate(nodes):
            x = column_x(index)
            if index % 2:
                painter.paint(MODELS[model], Rect(x - length // 2, y0, x + length // 2, y1))
                gates.setdefault(index, {}).setdefault(net, []).append((y0, y1))
                continue
            low, high = y0 + diff_end + half, y1 - diff_end - half
            if net == rail:
                centres = _stack(path, low, high, pitch, f"{prefix}nodes {net}", "low" if side == "n" else "high")
                reach = (0, centres[-1] + half + li_end) if side == "n" else (centres[0] - half - li_end, height)
            elif net in ("VGND", "VPWR"):
                raise BirowError(path, f"{net} on the {side} strip is not supported")
            else:
                if side == "n":
                    low = max(low, li_floor)
                else:
                    high = min(high, height - li_floor)
                centres = _stack(path, low, high, pitch, f"{prefix}nodes {net}")
                reach = (centres[0] - half - li_end, centres[-1] + half + li_end)
            for c in centres:
                painter.paint(contact_layer, Rect(x - half, c - half, x + half, c + half))
            wires.setdefault((index, net), []).append(reach)

    # taps: a contact stack on its own diffusion, wired to its rail; the diffusion keeps clear of the
    # implant stripe along the rail, which takes the other implant
    tap_enclosure = rules.named("nsd.5b")
    implant_space = rules.value("spacing", "implant", "implant")
    tap_margin = implant_space // 2 + tap_enclosure
    for number, tap in enumerate(taps, 1):
        prefix = f"tap[{number}]."
        side = tap.get("side")
        if side not in ("n", "p"):
            raise BirowError(path, f"field '{prefix}side' must be n or p")
        count = tap.get("contacts", 1)
        index = tap.get("column", 0)
        x = column_x(index)
        if side == "n":
            first = tap_margin + tap_end + half
            centres = [first + k * pitch for k in range(count)]
            layer, cut, reach = "psubdiff", "psubdiffcont", (0, centres[-1] + half + li_end)
            net = "VGND"
        else:
            last = height - tap_margin - tap_end - half
            centres = [last - k * pitch for k in reversed(range(count))]
            layer, cut, reach = "nsubdiff", "nsubdiffcont", (centres[0] - half - li_end, height)
            net = "VPWR"
        diffusion = Rect(x - half, centres[0] - half - tap_end, x + half, centres[-1] + half + tap_end)

        # a one-contact tap is short of the minimum area, so it grows away from its rail
        short = max(0, -(-TAP_AREA // diffusion.width) - diffusion.height)
        if side == "n":
            diffusion = Rect(diffusion.x0, diffusion.y0, diffusion.x1, diffusion.y1 + short)
        else:
            diffusion = Rect(diffusion.x0, diffusion.y0 - short, diffusion.x1, diffusion.y1)

        # the neighbour's like implant reaches the implant edge, so the tap's own stays the implant spacing short of it
        if side == "n":
            clear = template.implant_edge - diffusion.y1 - tap_enclosure
        else:
            clear = diffusion.y0 - tap_enclosure - template.implant_edge
        if clear < implant_space:
            raise BirowError(path, f"{count} contacts in {prefix[:-1]} bring its implant within "
                                   f"{implant_space * UNIT_UM:.2f} um of the implant edge")
        painter.paint(layer, diffusion)
        for c in centres:
            painter.paint(cut, Rect(x - half, c - half, x + half, c + half))
        wires.setdefault((index, net), []).append(reach)

    # input contacts: between the strips and clear of the p implant, on their y track where that allows
    inputs = data.get("input", [])
    n_top = max([margin + to_units(path, "w", s["w"]) for s in strips if s["side"] == "n"], default=0)
    p_bottom = min([height - strip_margin(s) - to_units(path, "w", s["w"]) for s in strips if s["side"] == "p"],
                   default=height)
    lowest = n_top + rules.value("spacing", "polylicon", "diff") + half
    highest = min(template.implant_edge - POLY_TO_PSDM, p_bottom - PSDM_ENCLOSURE - POLY_TO_PSDM) - half
    if inputs and lowest > highest:
        raise BirowError(path, "no room for a poly contact between the n and p strips")
    contact_y = {}
    for number, entry in enumerate(inputs, 1):
        track = template.tracks_y.offset + template.tracks_y.pitch * entry.get("track", 0)
        contact_y[number] = (track, min(max(track, lowest), highest))

    # poly: one line per gate net and column, capped past the outermost diffusion
    for index, nets in gates.items():
        x = column_x(index)
        for net, spans in nets.items():
            length = None
            for strip in strips:
                nodes = strip["nodes"]
                if index < len(nodes) and nodes[index] == net:
                    length = to_units(path, "l", strip["l"])
            low = min(y0 for y0, _ in spans) - poly_end
            high = max(y1 for _, y1 in spans) + poly_end
            for number, entry in enumerate(inputs, 1):
                if entry.get("net") == net:
                    centre = contact_y[number][1]
                    low = min(low, centre - half - poly_pad_end)
                    high = max(high, centre + half + poly_pad_end)
            painter.paint("poly", Rect(x - length // 2, low, x + length // 2, high), under=True)

    # inputs: a poly contact with a bar back to the gate, and li1 over the contact and the track
    pins = []
    for number, entry in enumerate(inputs, 1):
        prefix = f"input[{number}]."
        net = entry.get("net")
        columns_of_net = [i for i, nets in gates.items() if net in nets]
        if not columns_of_net:
            raise BirowError(path, f"field '{prefix}net' {net!r} drives no gate")
        x = column_x(entry.get("column", 0))
        track, y = contact_y[number]
        pad = Rect(x - half - poly_side, y - half - poly_pad_end, x + half + poly_side, y + half + poly_pad_end)
        for gate_column in columns_of_net:
            gx = column_x(gate_column)
            painter.paint("poly", Rect(min(pad.x0, gx), pad.y0, max(pad.x1, gx), pad.y1), under=True)
        painter.paint("polycont", Rect(x - half, y - half, x + half, y + half))
        reach = (min(y, track) - half, max(y, track) + half)
        for (index, other), spans in wires.items():
            if index == entry.get("column", 0) and other != net:
                for low, high in spans:
                    if reach[0] < high + li_space and low < reach[1] + li_space:
                        raise BirowError(path, f"field '{prefix}track' brings the li1 of {net} within "
                                               f"{li_space * UNIT_UM:.2f} um of {other} on column {index}")
        painter.paint("locali", Rect(x - half - li_end, reach[0], x + half + li_end, reach[1]), under=True)
        pins.append((net, x, track))

    # li1 runs only along a column, so a net on two columns would stay two pieces
    columns_of = {}
    for index, net in wires:
        if net not in ("VGND", "VPWR"):
            columns_of.setdefault(net, []).append(index)
    for net, found in columns_of.items():
        if len(found) > 1:
            raise BirowError(path, f"net {net} is on columns {' and '.join(map(str, sorted(found)))}, and the "
                                   "generator draws no li1 between columns")

    # li1 on every diffusion column: one wire per net, joined across strips
    for (index, net), spans in sorted(wires.items()):
        x = column_x(index)
        low = min(a for a, _ in spans)
        high = max(b for _, b in spans)
        painter.paint("locali", Rect(x - half, low, x + half, high), under=True)
        if net in ports and net not in ("VGND", "VPWR"):
            middle = template.tracks_y.nearest((low + high) // 2)
            pins.append((net, x, middle))

    # the stick cell that the placer packs
    order = {name: number for number, name in enumerate(ports, 1)}
    port_map = {}
    for name in ports:
        if name in ("VGND", "VNB"):
            port_map[name] = Port(order[name], "nsew", "ground", "bidirectional")
        elif name in ("VPWR", "VPB"):
            port_map[name] = Port(order[name], "nsew", "power", "bidirectional")
        else:
            direction = directions.get(name)
            if direction not in ("input", "output"):
                raise BirowError(path, f"pin {name} needs a direction (input or output) under [pins]")
            port_map[name] = Port(order[name], "nsew", "signal", direction)
    labels = []
    for net, x, y in pins:
        if net not in port_map:
            continue
        labels.append(PortLabel(net, "locali", x, y, port_map[net]))
    missing = [n for n in ports if n not in ("VGND", "VPWR", "VPB", "VNB") and n not in {p.name for p in labels}]
    if missing:
        raise BirowError(path, f"ports {', '.join(missing)} reach no li1")

    shapes = []
    for layer, rect in painter.tiles:
        if layer in ("nwell", "pwell"):
            role = "well"
        elif layer in MODELS.values():
            role = "device"
        elif layer in ("ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont", "viali", "via1"):
            role = "contact"
        else:
            role = "wire"
        shapes.append(Shape(layer, rect, role))
    cell = StickCell(
        name=f"{library}__{function}", width=width, height=height, shapes=shapes, devices=[], strips=[],
        pins=labels, ports=port_map, lef_class=data["class"], lef_symmetry=data.get("symmetry", "X Y"),
        site=template.site)
    return place(cell, template, template, rules, path)
