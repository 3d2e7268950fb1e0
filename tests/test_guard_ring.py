"""guard_ring: rejected parameters, a ring closed all round on tap, li and met1 and contacted
on every side (read from the GDS with KLayout), and signoff's verdicts on its reference cell."""
from __future__ import annotations

import json

import klayout.db as kdb
import pytest

from aubra.layout.geometry import Cell, LayoutError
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
    (dict(box=(0, 0, 2, 2), width=WIDTH_MIN_UM - 0.005), "under"),
    (dict(box=(0, 0, 2, 2), kind="nokind"), "not one of"),
    (dict(box=(0, 0, 0, 2)), "empty"),
    (dict(box=(0, 0, 2)), "must be"),
    (dict(box=(0, 0, 2, 2), width="wide"), "number in um"),
])
def test_rejects_each_bad_parameter(kw, words):
    with pytest.raises(LayoutError, match=words):
        guard_ring(**kw)


def test_takes_the_least_width():
    assert guard_ring((0, 0, 2, 2), width=WIDTH_MIN_UM).params["width_um"] == WIDTH_MIN_UM


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_is_closed_and_contacted_all_round(kind, tmp_path):
    ring = guard_ring((0, 0, 3, 2), kind, name=f"ring_{kind}")
    _, gds = write_cell(ring, tmp_path)
    for layer in (TAP, LI, MET1):
        assert len(closed_rings(gds, layer)) == 1, f"{kind}: layer {layer} is not one closed ring"
    assert contacted_sides(gds, ring) == {"left", "right", "bottom", "top"}


def test_the_closure_test_sees_a_gap(tmp_path):
    """A ring with one side taken out must not pass for closed."""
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
