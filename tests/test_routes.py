from pathlib import Path

import pytest

from birow import sticks
from birow.generate import generate
from birow.magfile import UNIT_UM
from birow.place import place

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def contact_columns(cell, net):
    """x centres of the net's contacts and gates, as a route would join them."""
    return sorted({(cell.shapes[i].rect.x0 + cell.shapes[i].rect.x1) // 2 for i in cell.nets[net]
                   if cell.shapes[i].role in ("contact", "device")})


def test_nand2_route_recovered(rows272, rules):
    mag = generate(CASES / "sticks_nand2_routed.toml", rows272, rules)
    cell = sticks.recover(mag, rows272, "nand2")
    assert {"A", "B", "Y", "VGND", "VPWR"} <= set(cell.nets)
    route, = cell.routes
    assert (route.net, route.layer) == ("Y", "metal1")
    # the route joins the Y contacts at both ends of the cell, and only Y's
    ends = contact_columns(cell, "Y")
    assert route.columns[0] == ends[0] and route.columns[-1] == ends[-1]
    assert rows272.tracks_y.on((route.rect.y0 + route.rect.y1) // 2)


def test_mux_routes_and_nets(rows272, rows333, rules):
    source = generate(ROOT / "cells/pmux2i_1/sticks.toml", rows272, rules)
    for template, mag in ((rows272, source),):
        cell = sticks.recover(mag, template, "pmux2i_1")
        named = {net for net in cell.nets if not net.startswith("net@")}
        assert named == {"A0", "A1", "S", "Y", "VGND", "VPWR"}
        assert len(cell.nets) == 8          # with S_N and P
        layers = sorted((route.net if not route.net.startswith("net@") else "internal", route.layer,
                         len(route.columns)) for route in cell.routes)
        assert layers == [("A0", "locali", 2), ("A1", "locali", 2), ("S", "metal1", 2), ("internal", "metal1", 3),
                          ("internal", "metal1", 3)]

    # retargeted, every route is recovered again, across a rows333 track
    target = sticks.recover(place(sticks.recover(source, rows272, "pmux2i_1"), rows272, rows333, rules, "mux"),
                            rows333, "pmux2i_1")
    assert len(target.routes) == 5
    for route in target.routes:
        assert rows333.tracks_y.inside(route.rect.y0, route.rect.y1), f"{route.net} at {route.rect}"


@pytest.mark.xfail(strict=True, reason="A1's li1 route on track 1 of rows272 lies in the band that VGND holds, which the "
                                       "placer never moves, so on rows333 it crosses the 0.555 um track 0.04 um "
                                       "off its centre")
def test_mux_routes_centred_on_target_tracks(rows272, rows333, rules):
    source = generate(ROOT / "cells/pmux2i_1/sticks.toml", rows272, rules)
    target = sticks.recover(place(sticks.recover(source, rows272, "pmux2i_1"), rows272, rows333, rules, "mux"),
                            rows333, "pmux2i_1")
    for route in target.routes:
        centre = (route.rect.y0 + route.rect.y1) // 2
        assert rows333.tracks_y.on(centre), f"{route.net} at {centre * UNIT_UM} um"
