"""Kit rules that the sign-off's KLayout deck (sky130A_mr.drc) does not judge on lo_core.

licon.15 of the SKY130 rules: npc encloses every licon on poly by at least 0.1 um. The
sign-off's deck checks npc's enclosure of poly licons only inside areaid:core (licon.6,
0.045 um), which lo_core does not draw. The check here grows each poly licon by 0.1 um on
every side and asks that nothing of it lies outside npc, which is at least as strict as the
kit's euclidian measure.
"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import lo_core  # noqa: E402

NPC_ENCLOSURE = 0.1
# a piece of the grown licon outside npc below this area (um2) is rounding, not a miss
AREA_FLOOR = 1e-6


def layer_polygons(cell, name):
    layer, datatype = lo_core.LAYER[name]
    return [p for p in cell.polygons if p.layer == layer and p.datatype == datatype]


def poly_licons(cell):
    """The licons of a flat cell that lie on poly (each wholly, by licon.5)."""
    return gdstk.boolean(layer_polygons(cell, "licon"), layer_polygons(cell, "poly"), "and")


def licon15_misses(cell):
    """Centres of the pieces of the poly licons, grown by 0.1 um, that lie outside npc."""
    grown = gdstk.offset(poly_licons(cell), NPC_ENCLOSURE, join="miter")
    outside = gdstk.boolean(grown, layer_polygons(cell, "npc"), "not")
    misses = []
    for piece in outside:
        if piece.area() > AREA_FLOOR:
            (x0, y0), (x1, y1) = piece.bounding_box()
            misses.append((round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)))
    return misses


def contact_cell(npc_top):
    """A poly bar with one 0.17 um licon from 0.08 to 0.25 um, and npc up to npc_top."""
    cell = gdstk.Cell("case")
    for name, box in (("poly", (-0.165, 0.0, 0.165, 0.33)),
                      ("licon", (-0.085, 0.08, 0.085, 0.25)),
                      ("npc", (-0.185, -0.02, 0.185, npc_top))):
        layer, datatype = lo_core.LAYER[name]
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer, datatype=datatype))
    return cell


def test_enclosure_of_0p1_um_passes():
    assert licon15_misses(contact_cell(0.35)) == []


def test_short_npc_top_is_found():
    # npc 0.015 um above the licon, short of the 0.1 um on that side
    assert len(licon15_misses(contact_cell(0.265))) == 1


def test_lo_core_poly_licons_enclosed_by_npc():
    _, top = lo_core.build()
    flat = top.copy("flat").flatten()
    # lo_core has hundreds of gate contacts and resistor heads; few means a layer was not read
    assert len(poly_licons(flat)) > 100
    misses = licon15_misses(flat)
    assert misses == [], f"{len(misses)} poly licons with npc under 0.1 um, first at {misses[:3]}"
