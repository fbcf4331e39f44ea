"""Magic 8.3 .mag text: rectangles and labels per layer, in database units (magscale 1 2, 5 nm)."""

from dataclasses import dataclass, field
from pathlib import Path

from birow.errors import BirowError, read_text

UNIT_UM = 0.005

# primary type names of the sky130A technology file
LAYERS = frozenset("""
dnwell isosubstrate photodiode nwell pwell rpw obswell pbase nbase nmos scnmos npd npass pmos scpmos scpmoshvt
ppu nnmos mvnmos mvpmos mvnnmos mvnmosesd mvpmosesd varactor mvvaractor pmoslvt pmosmvt pmoshvt nmoslvt
varactorhvt nsonos sramnvar srampvar fomfill ndiff pdiff mvndiff mvpdiff ndiffc pdiffc mvndiffc mvpdiffc psubdiff
nsubdiff mvpsubdiff mvnsubdiff psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont extdrain obsactive
mvobsactive poly polycont xpolycontact polyfill npolyres ppolyres xpolyres ndiffres pdiffres mvndiffres mvpdiffres
rmp pdiode ndiode nndiode pdiodec ndiodec nndiodec mvpdiode mvndiode mvpdiodec mvndiodec pdiodelvt pdiodehvt
ndiodelvt pdiodelvtc pdiodehvtc ndiodelvtc locali corelocali rlocali viali obsli1 obsli1c lifill metal1 rmetal1
via1 obsm1 m1fill metal2 rmetal2 via2 obsm2 m2fill metal3 rmetal3 obsm3 via3 m3fill mimcap mimcapcontact metal4
rmetal4 obsm4 via4 m4fill mimcap2 mimcap2contact metal5 rm5 obsm5 m5fill mrdlcontact metalrdl obsmrdl pi2 ubm
glass fillblock comment obscomment
""".split())

# other names that Magic reads for a primary type, from the types and aliases sections of sky130A.tech
ALIASES = {alias: names[0] for names in (line.split() for line in """
dnwell dnw
isosubstrate isosub
photodiode photo
nwell nw allwellplane
pwell pw psub
rpw rpwell
pbase npn
nbase pnp
nmos ntransistor nfet
scnmos scntransistor scnfet
npd npdfet sramnfet
npass npassfet srampassfet
pmos ptransistor pfet
scpmos scptransistor scpfet
scpmoshvt scpfethvt
ppu ppufet srampfet
nnmos nntransistor nnfet
mvnmos mvntransistor mvnfet
mvpmos mvptransistor mvpfet
mvnnmos mvnntransistor mvnnfet
mvnmosesd mvntransistoresd mvnfetesd
mvpmosesd mvptransistoresd mvpfetesd
varactor varact var
mvvaractor mvvaract mvvar
pmoslvt pfetlvt
pmosmvt pfetmvt
pmoshvt pfethvt
nmoslvt nfetlvt
varactorhvt varacthvt varhvt
nsonos sonos
sramnvar corenvar corenvaractor
srampvar corepvar corepvaractor
ndiff ndiffusion ndif
pdiff pdiffusion pdif
mvndiff mvndiffusion mvndif
mvpdiff mvpdiffusion mvpdif
ndiffc ndcontact ndc
pdiffc pdcontact pdc
mvndiffc mvndcontact mvndc
mvpdiffc mvpdcontact mvpdc
psubdiff psubstratepdiff ppdiff ppd psd ptap
nsubdiff nsubstratendiff nndiff nnd nsd ntap
mvpsubdiff mvpsubstratepdiff mvppdiff mvppd mvpsd mvptap
mvnsubdiff mvnsubstratendiff mvnndiff mvnnd mvnsd mvntap
psubdiffcont psubstratepcontact psc ptapc
nsubdiffcont nsubstratencontact nsc ntapc
mvpsubdiffcont mvpsubstratepcontact mvpsc mvptapc
mvnsubdiffcont mvnsubstratencontact mvnsc mvntapc
extdrain ed
poly p polysilicon
polycont pc pcontact polycut polyc
xpolycontact xpolyc xpc
npolyres npres mrp1
ppolyres ppres xhrpoly
xpolyres xpres xres uhrpoly
ndiffres rnd rdn rndiff
pdiffres rpd rdp rpdiff
mvndiffres mvrnd mvrdn mvrndiff
mvpdiffres mvrpd mvrdp mvrpdiff
pdiode pdi
ndiode ndi
nndiode nndi
pdiodec pdic
ndiodec ndic
nndiodec nndic
mvpdiode mvpdi
mvndiode mvndi
mvpdiodec mvpdic
mvndiodec mvndic
pdiodelvt pdilvt
pdiodehvt pdihvt
ndiodelvt ndilvt
pdiodelvtc pdilvtc
pdiodehvtc pdihvtc
ndiodelvtc ndilvtc
locali li1 li
corelocali coreli1 coreli
rlocali rli1 rli
viali vial mcon m1c v0
obsli1 obsli
obsli1c obsmcon
metal1 m1 met1
rmetal1 rm1 rmet1
via1 m2contact m2cut m2c via v v1
metal2 m2 met2
rmetal2 rm2 rmet2
via2 m3contact m3cut m3c v2
metal3 m3 met3
rmetal3 rm3 rmet3
via3 v3
mimcap mim capm
mimcapcontact mimcapc mimcc capmc
metal4 m4 met4
rmetal4 rm4 rmet4
via4 v4
mimcap2 mim2 capm2
mimcap2contact mimcap2c mim2cc capm2c
metal5 m5 met5
rm5 rmetal5 rmet5
mrdlcontact mrdlc pi1
metalrdl mrdl metrdl rdl
fillblock blocktypes
""".strip().splitlines()) for alias in names[1:]}

# sections that Magic writes besides layers; the bounding box and DRC error tiles are dropped on reading
SPECIAL = frozenset({"labels", "properties", "end", "checkpaint", "error_p", "error_s", "error_ps"})
IGNORED = frozenset({"checkpaint", "error_p", "error_s", "error_ps"})
TECH = "sky130A"
MAGSCALE = (1, 2)


@dataclass(frozen=True, order=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def touches(self, other):
        return (self.x0 <= other.x1 and other.x0 <= self.x1
                and self.y0 <= other.y1 and other.y0 <= self.y1
                and not self.corner_only(other))

    def corner_only(self, other):
        x_overlap = min(self.x1, other.x1) - max(self.x0, other.x0)
        y_overlap = min(self.y1, other.y1) - max(self.y0, other.y0)
        return x_overlap == 0 and y_overlap == 0

    def contains(self, x, y):
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1


@dataclass
class Port:
    index: int
    sides: str = "nsew"
    klass: str = "signal"
    use: str = "inout"
    extra: tuple = ()

    def line(self):
        return " ".join(["port", str(self.index), self.sides, self.klass, self.use, *self.extra])


@dataclass
class Label:
    layer: str
    rect: Rect
    text: str
    kind: str = "flabel"          # flabel or rlabel
    sticky: bool = True
    style: tuple = ("0", "FreeSans", "200", "0", "0", "0")   # flabel: rotate font size ... ; rlabel: position
    port: Port | None = None

    def line(self):
        words = [self.kind, self.layer]
        if self.sticky:
            words.append("s")
        r = self.rect
        words += [str(r.x0), str(r.y0), str(r.x1), str(r.y1), *self.style, self.text]
        return " ".join(words)


@dataclass
class MagFile:
    tech: str = "sky130A"
    magscale: tuple = (1, 2)
    timestamp: int = 0
    layers: dict = field(default_factory=dict)     # layer -> list of Rect
    labels: list = field(default_factory=list)
    properties: list = field(default_factory=list)  # (key, value) in file order
    header: list = field(default_factory=list)      # comment lines before "magic"

    def add(self, layer, rect):
        if layer not in LAYERS:
            raise ValueError(f"unknown layer {layer}")
        if rect.x0 >= rect.x1 or rect.y0 >= rect.y1:
            raise ValueError(f"empty rectangle {rect} on {layer}")
        self.layers.setdefault(layer, []).append(rect)

    def rects(self, *layers):
        for layer in layers:
            yield from ((layer, r) for r in self.layers.get(layer, []))

    def property(self, key, default=None):
        for k, v in self.properties:
            if k == key:
                return v
        return default

    def set_property(self, key, value):
        self.properties = [(k, v) for k, v in self.properties if k != key] + [(key, value)]

    def bbox(self):
        values = self.property("FIXED_BBOX")
        if values is None:
            return None
        return Rect(*[int(v) for v in values.split()])


def _int(path, number, word):
    try:
        return int(word)
    except ValueError:
        raise BirowError(path, f"line {number}: '{word}' is not an integer") from None


def read(path):
    path = Path(path)
    text = read_text(path)
    return parse(text, path)


def parse(text, path="<text>"):
    mag = MagFile()
    lines = text.splitlines()
    section = None
    started = False
    ended = False
    last_label = None

    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if not started:
            if words[0].startswith("#"):
                mag.header.append(line)
                continue
            if words != ["magic"]:
                raise BirowError(path, f"line {number}: expected 'magic', found '{line.strip()}'")
            started = True
            continue
        if ended:
            raise BirowError(path, f"line {number}: text after '<< end >>'")

        head = words[0]
        if head == "tech" and len(words) == 2:
            if words[1] != TECH:
                raise BirowError(path, f"line {number}: technology '{words[1]}', not {TECH}")
            mag.tech = words[1]
        elif head == "magscale" and len(words) == 3:
            mag.magscale = (_int(path, number, words[1]), _int(path, number, words[2]))
            if mag.magscale != MAGSCALE:
                raise BirowError(path, f"line {number}: magscale {words[1]} {words[2]}, not 1 2 (5 nm units)")
        elif head == "timestamp" and len(words) == 2:
            mag.timestamp = _int(path, number, words[1])
        elif head == "<<":
            if len(words) != 3 or words[2] != ">>":
                raise BirowError(path, f"line {number}: bad section line '{line.strip()}'")
            section = ALIASES.get(words[1], words[1])
            if section not in LAYERS and section not in SPECIAL:
                raise BirowError(path, f"line {number}: unknown layer '{section}'")
            if section == "end":
                ended = True
        elif head == "rect":
            if section is None or section in SPECIAL - IGNORED:
                raise BirowError(path, f"line {number}: rect outside a layer section")
            if len(words) != 5:
                raise BirowError(path, f"line {number}: rect needs four coordinates")
            x0, y0, x1, y1 = (_int(path, number, w) for w in words[1:])
            if section in IGNORED:
                continue
            if x0 >= x1 or y0 >= y1:
                raise BirowError(path, f"line {number}: empty rectangle")
            mag.layers.setdefault(section, []).append(Rect(x0, y0, x1, y1))
        elif head in ("flabel", "rlabel") and section == "labels":
            last_label = _parse_label(path, number, words)
            mag.labels.append(last_label)
        elif head == "port" and section == "labels":
            if last_label is None or len(words) < 5:
                raise BirowError(path, f"line {number}: port without a label")
            last_label.port = Port(_int(path, number, words[1]), words[2], words[3], words[4], tuple(words[5:]))
        elif head == "string" and section == "properties":
            if len(words) < 2:
                raise BirowError(path, f"line {number}: property without a key")
            mag.properties.append((words[1], " ".join(words[2:])))
            if words[1] == "FIXED_BBOX":
                _bbox(path, number, words[2:])
        else:
            raise BirowError(path, f"line {number}: cannot read '{line.strip()}'")

    if not started:
        raise BirowError(path, "no 'magic' line")
    if not ended:
        raise BirowError(path, "truncated: no '<< end >>' line")
    return mag


def _bbox(path, number, words):
    if len(words) != 4:
        raise BirowError(path, f"line {number}: FIXED_BBOX needs four coordinates")
    x0, y0, x1, y1 = (_int(path, number, w) for w in words)
    if x0 >= x1 or y0 >= y1:
        raise BirowError(path, f"line {number}: empty FIXED_BBOX")


def _parse_label(path, number, words):
    kind = words[0]
    layer = ALIASES.get(words[1], words[1])
    if layer not in LAYERS and layer != "space":
        raise BirowError(path, f"line {number}: label on unknown layer '{layer}'")
    rest = words[2:]
    sticky = bool(rest) and rest[0] == "s"
    if sticky:
        rest = rest[1:]
    style_count = 6 if kind == "flabel" else 1
    if len(rest) < 4 + style_count + 1:
        raise BirowError(path, f"line {number}: short {kind}")
    coords = [_int(path, number, w) for w in rest[:4]]
    style = tuple(rest[4:4 + style_count])

    # Magic skips a label whose position, size, rotation or offset is not a number, and its port with it
    for index, word in enumerate(style):
        if index != 1:
            _int(path, number, word)
    text = " ".join(rest[4 + style_count:])
    return Label(layer, Rect(*coords), text, kind, sticky, style)


def dumps(mag):
    out = list(mag.header)
    out += ["magic", f"tech {mag.tech}", f"magscale {mag.magscale[0]} {mag.magscale[1]}",
            f"timestamp {mag.timestamp}"]
    for layer, rects in mag.layers.items():
        if not rects:
            continue
        out.append(f"<< {layer} >>")
        out += [f"rect {r.x0} {r.y0} {r.x1} {r.y1}" for r in rects]
    if mag.labels:
        out.append("<< labels >>")
        for label in mag.labels:
            out.append(label.line())
            if label.port is not None:
                out.append(label.port.line())
    if mag.properties:
        out.append("<< properties >>")
        out += [f"string {k} {v}".rstrip() for k, v in mag.properties]
    out.append("<< end >>")
    return "\n".join(out) + "\n"


def write(mag, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(dumps(mag))
