import pytest

from birow.errors import BirowError
from birow.magfile import Rect
from birow.place import Placer, hvtp_hints, uncovered
from birow.sticks import Shape, StickCell

WIDTH = 288        # three rows333 sites


def placer(rows272, rows333, rules):
    cell = StickCell(name="birow_r272__case", width=WIDTH, height=544, shapes=[], devices=[], strips=[], pins=[],
                     ports={}, lef_class="CORE", lef_symmetry="X Y", site="birow_r272_site")
    return Placer(cell, rows272, rows333, rules, "case")


def li(x0, y0, x1, y1):
    return Shape("locali", Rect(x0, y0, x1, y1), "wire")


# access squares on rows333: x tracks at 48 + 96k, y tracks at 37 + 74k

def test_square_already_on_the_pad(rows272, rows333, rules):
    pad = li(31, 242, 97, 276)
    x, y, added = placer(rows272, rows333, rules).pin_access("A", 60, 259, [pad], WIDTH)
    assert (x, y, added) == (48, 259, [])


def test_pad_grows_to_hold_the_square(rows272, rows333, rules):
    # a 0.17 um column centred 0.03 um off the x = 0.72 um track
    column = li(133, 83, 167, 582)
    x, y, added = placer(rows272, rows333, rules).pin_access("Y", 150, 259, [column], WIDTH)
    assert x == 144 and rows333.tracks_y.on(y)
    assert added == [Rect(127, y - 17, 133, y + 17)]
    assert uncovered(Rect(x - 17, y - 17, x + 17, y + 17), [column.rect, *added]) == []


def test_growth_keeps_clear_of_another_net(rows272, rows333, rules):
    # another net's pad 0.15 um left of the column at y 1.21 to 1.38 um rules out the 1.295 um track
    column = li(133, 83, 167, 582)
    other = li(31, 242, 97, 276)
    x, y, added = placer(rows272, rows333, rules).pin_access("Y", 150, 259, [column, other], WIDTH)
    assert y != 259 and added
    assert all((rect.x0 - other.rect.x1) ** 2 + max(0, rect.y0 - other.rect.y1, other.rect.y0 - rect.y1) ** 2
               >= 34 ** 2 for rect in added)


def test_no_room_fails(rows272, rows333, rules):
    # a pad too short for any y track, hemmed in by another net's li1 above and below
    pad = li(31, 230, 97, 250)
    above = li(31, 284, 97, 318)
    below = li(31, 162, 97, 196)
    with pytest.raises(BirowError, match="case: pin A has no room on the rows333 li1 tracks"):
        placer(rows272, rows333, rules).pin_access("A", 60, 240, [pad, above, below], WIDTH)


def test_label_off_li_fails(rows272, rows333, rules):
    with pytest.raises(BirowError, match="pin A has no li1 under its label"):
        placer(rows272, rows333, rules).pin_access("A", 10, 10, [li(31, 242, 97, 276)], WIDTH)


# hvtp: rows333 nwell edge at 333, VPWR edge at 666; band top 666 - 38; enclosure and clearance 36

def hvt(y0, y1):
    return Shape("pmoshvt", Rect(92, y0, 122, y1), "device")


def band(shapes, rows333, rules):
    return hvtp_hints(shapes, WIDTH, rows333, rules.named("hvtp.2"), rules.named("hvtp.3"), rules.named("hvtp.4"),
                      "case")


def test_no_hvt_no_band(rows333, rules):
    assert band([Shape("pmos", Rect(92, 419, 122, 619), "device")], rows333, rules) == []


def test_band_spans_the_cell(rows333, rules):
    assert band([hvt(369, 592)], rows333, rules) == [Rect(0, 333, WIDTH, 628)]


@pytest.mark.parametrize("gate", [(368, 592), (369, 593)])
def test_hvt_gate_one_unit_past_the_band(gate, rows333, rules):
    with pytest.raises(BirowError, match="case: the hvt gate at"):
        band([hvt(*gate)], rows333, rules)


def test_other_gate_one_unit_too_near(rows333, rules):
    nfet_clear = Shape("nmos", Rect(200, 47, 230, 297), "device")
    assert band([hvt(369, 592), nfet_clear], rows333, rules) == [Rect(0, 333, WIDTH, 628)]
    nfet_near = Shape("nmos", Rect(200, 47, 230, 298), "device")
    with pytest.raises(BirowError, match="is not hvt"):
        band([hvt(369, 592), nfet_near], rows333, rules)


def test_standard_pfet_beside_an_hvt_one_fails(rows333, rules):
    with pytest.raises(BirowError, match="the gate at x = 1.000 um is not hvt"):
        band([hvt(369, 592), Shape("pmos", Rect(200, 419, 230, 592), "device")], rows333, rules)
