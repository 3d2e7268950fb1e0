# ==============================================================================
# tests/test_guard_ring.py
# guard_ring parameters, closure, contacts and sign-off verdicts
# ==============================================================================
from __future__ import annotations

import json
import math
import re

import klayout.db as kdb
import pytest

from aubra.layout.geometry import Cell, LayoutError, Rect
from aubra.layout.guard_ring import WIDTH_MIN_UM, guard_ring
from aubra.layout.magic import write_cell
from conftest import run

# sky130 GDS layers: tap, licon, li1, met1 (drawing)
TAP, LICON, LI, MET1 = (65, 44), (66, 44), (67, 20), (68, 20)


def closed_rings(gds, layer) -> list:
    """The merged polygons of a layer that have exactly one hole: closed rings."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    li = ly.find_layer(*layer)
    if li is None:
        return []
    region = kdb.Region(top.begin_shapes_rec(li)).merged()
    return [p for p in region.each() if p.holes() == 1]


def contacted_sides(gds, ring) -> set:
    """Which of a ring's four sides hold licon cuts."""
    ly = kdb.Layout()
    ly.read(str(gds))
    cuts = kdb.Region(ly.top_cell().begin_shapes_rec(ly.find_layer(*LICON)))
    dbu = ly.dbu
    o, i = ring.params["outer"], ring.params["inner"]
    boxes = {"left": (o.x1, o.y1, i.x1, o.y2), "right": (i.x2, o.y1, o.x2, o.y2),
             "bottom": (o.x1, o.y1, o.x2, i.y1), "top": (o.x1, i.y2, o.x2, o.y2)}
    found = set()
    for side, (x1, y1, x2, y2) in boxes.items():
        box = kdb.Region(kdb.Box(int(x1 / 1000 / dbu), int(y1 / 1000 / dbu),
                                 int(x2 / 1000 / dbu), int(y2 / 1000 / dbu)))
        if not (cuts & box).is_empty():
            found.add(side)
    return found


@pytest.mark.parametrize("kw, words", [
    (dict(box=(0, 0, 2, 2),        width=0.405),                "width 0.405 um is under 0.41 um"),
    (dict(box=(0, 0, 2, 2),        width=0.6013),               "width = 0.6013 um is off the 5 nm grid"),
    (dict(box=(0, 0, 2, 2),        width=0.4123),               "width = 0.4123 um is off the 5 nm grid"),
    (dict(box=(0, 0, 2, 2),        width="wide"),               "width must be a finite number in um, got 'wide'"),
    (dict(box=(0, 0, 2, 2),        width=math.inf),             "width must be a finite number in um, got inf"),
    (dict(box=(0, 0, 2, 2),        width=math.nan),             "width must be a finite number in um, got nan"),
    (dict(box=(0, 0, 2, 2),        width=True),                 "width must be a finite number in um, got True"),
    (dict(box=(0, 0, 2, 2),        kind="nokind"),              "kind 'nokind' is not one of"),
    (dict(box=(0, 0, 2, 2),        kind=["ptap"]),              "kind ['ptap'] is not one of"),
    (dict(box=(0, 0, 2, 2),        kind=None),                  "kind None is not one of"),
    (dict(box=(0, 0, 0, 2)),                                    "box (0, 0, 0, 2) is empty"),
    (dict(box=(0, 0, 2, -1)),                                   "box (0, 0, 2, -1) is empty"),
    (dict(box=(0, 0, 2)),                                       "box must be (x1, y1, x2, y2) in um, got (0, 0, 2)"),
    (dict(box=5),                                               "box must be (x1, y1, x2, y2) in um, got 5"),
    (dict(box=(0, 0, math.inf, 2)),                             "box coordinate must be a finite number in um, got inf"),
    (dict(box=(-math.inf, 0, 2, 2)),                            "box coordinate must be a finite number in um, got -inf"),
    (dict(box=(0, 0, "2", 2)),                                  "box coordinate must be a finite number in um, got '2'"),
    (dict(box=(0, 0, 2.0013, 2)),                               "box coordinate = 2.0013 um is off the 5 nm grid"),
    (dict(box=(0, 0, 2, 2),        net="V DD"),                 "port name 'V DD'"),
    (dict(box=(0, 0, 2, 2),        name="ring/a"),              "cell name 'ring/a'"),
])
def test_rejects_each_bad_parameter(kw, words):
    with pytest.raises(LayoutError, match=re.escape(words)):
        guard_ring(**kw)


@pytest.mark.parametrize("width, side_nm", [(WIDTH_MIN_UM, 410), (0.6, 600)])
def test_draws_each_side_as_wide_as_asked(width, side_nm):
    ring = guard_ring((0, 0, 2, 2), width=width)
    left, right, bottom, top = ring.layer_shapes("psd")
    assert (left.width, right.width, bottom.height, top.height) == (side_nm,) * 4
    assert (left.x2, bottom.y2, right.x1, top.y1) == (0, 0, 2000, 2000)


def test_takes_a_box_in_nm_as_drawn():
    ring = guard_ring(Rect(-500, 250, 1500, 3250), "ntap")
    assert ring.params["inner"] == Rect(-500, 250, 1500, 3250)
    assert ring.params["outer"] == Rect(-910, -160, 1910, 3660)


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_is_closed_and_contacted_all_round(kind, tmp_path):
    ring = guard_ring((0, 0, 3, 2), kind, name=f"ring_{kind}")
    _, gds = write_cell(ring, tmp_path)
    for layer in (TAP, LI, MET1):
        assert len(closed_rings(gds, layer)) == 1, f"{kind}: layer {layer} is not one closed ring"
    assert contacted_sides(gds, ring) == {"left", "right", "bottom", "top"}


def test_the_closure_test_sees_a_gap(tmp_path):
    ring = guard_ring((0, 0, 3, 2), "ptap")
    gapped = Cell("ring_gap")
    right = ring.params["inner"].x2
    for layer, r in ring.shapes:
        if r.x1 >= right:                     # the right side's shapes
            continue
        gapped.paint(layer, r)
    gapped.port("VSS", "metal1", ring.labels[0].rect)
    _, gds = write_cell(gapped, tmp_path)
    assert closed_rings(gds, TAP) == []


def test_the_reference_ring_is_closed_around_its_device(built):
    gds = built / "gds" / "ref_guard_ring.gds"
    rings = closed_rings(gds, TAP)
    assert len(rings) == 2                     # the p-tap ring and the n-tap ring
    ly = kdb.Layout()
    ly.read(str(gds))
    diff = kdb.Region(ly.top_cell().begin_shapes_rec(ly.find_layer(65, 20))).merged()
    holes = [kdb.Region(kdb.Polygon(list(r.each_point_hole(0)))) for r in rings]
    assert any((diff - h).is_empty() for h in holes), "no ring encloses the device's diffusion"


@pytest.mark.signoff
def test_signoff_drc_and_lvs_pass_on_the_ring_reference(built, tmp_path):
    run(["signoff", "run", "signoff/primitives.toml", "--only", "drc,lvs", "--out",
         str(tmp_path / "so")], check=False)
    report = json.loads((tmp_path / "so" / "report.json").read_text())
    for check in ("drc", "lvs"):
        items = {i["name"]: i["status"] for i in report["checks"][check]["items"]}
        assert items.get("ref_guard_ring") == "pass", f"{check}: {items.get('ref_guard_ring')}"
