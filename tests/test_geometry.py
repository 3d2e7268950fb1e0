# ==============================================================================
# tests/test_geometry.py
# Rectangles, placement, the grid and names
# ==============================================================================
from __future__ import annotations

import re

import pytest

from aubra.layout.geometry import Cell, LayoutError, Rect, check_name, snap

BASE = Rect(10, 20, 110, 220)


@pytest.mark.parametrize("dx, dy, moved", [
    (35,  -15, Rect(45,  5,  145, 205)),
    (-40, 25,  Rect(-30, 45, 70,  245)),
])
def test_moved_shifts_each_edge_by_its_own_offset(dx, dy, moved):
    assert BASE.moved(dx, dy) == moved


@pytest.mark.parametrize("dx, dy, grown", [
    (5,  15,   Rect(5,  5,  115, 235)),
    (10, None, Rect(0,  10, 120, 230)),
])
def test_grown_widens_each_side(dx, dy, grown):
    assert BASE.grown(dx, dy) == grown


@pytest.mark.parametrize("first, second", [
    (Rect(-50, 0,   100, 200), Rect(0,   -20, 60,  300)),
    (Rect(0,   -20, 60,  300), Rect(-50, 0,   100, 200)),
])
def test_union_takes_the_outermost_edge_from_either_rectangle(first, second):
    assert first.union(second) == Rect(-50, -20, 100, 300)


def _part() -> Cell:
    part = Cell("part")
    part.paint("metal1", Rect(0, 0, 100, 50))
    part.paint("poly", Rect(-20, 10, 30, 40))
    part.port("A", "metal1", Rect(0, 0, 100, 50))
    return part


@pytest.mark.parametrize("dx, dy, shapes", [
    (1000, -250, [("metal1", Rect(1000, -250, 1100, -200)), ("poly", Rect(980, -240, 1030, -210))]),
    (-35,  70,   [("metal1", Rect(-35,  70,   65,   120)),  ("poly", Rect(-55, 80,   -5,   110))]),
])
def test_place_copies_the_shapes_moved_and_no_labels(dx, dy, shapes):
    top = Cell("top")
    top.paint("li", Rect(0, 0, 5, 5))
    top.place(_part(), dx, dy)
    assert top.shapes == [("li", Rect(0, 0, 5, 5))] + shapes
    assert top.labels == []


def test_bbox_spans_every_shape():
    top = Cell("top")
    top.place(_part(), 1000, -250)
    assert top.bbox == Rect(980, -250, 1100, -200)


def test_bbox_of_an_empty_cell_is_refused():
    with pytest.raises(LayoutError, match="top: cell has no shapes"):
        Cell("top").bbox


@pytest.mark.parametrize("length, snapped", [
    (400,   400),
    (401,   405),
    (404.4, 405),
    (0,     0),
    (-3,    0),
    (-7,    -5),
])
def test_snap_rounds_up_to_the_grid(length, snapped):
    assert snap(length) == snapped


@pytest.mark.parametrize("name", ["ref_rf_nfet_min", "A", "x1_y2", "VSS"])
def test_takes_plain_names(name):
    assert check_name(name, "cell") == name
    assert Cell(name).name == name


@pytest.mark.parametrize("name", ["top/cell", "top cell", "", "2top", "top;quit", "top-cell", None])
def test_refuses_a_cell_name_magic_or_spice_cannot_take(name):
    with pytest.raises(LayoutError, match=re.escape(f"cell name {name!r}")):
        Cell(name)


@pytest.mark.parametrize("name", ["V DD", "out/p", "", "0", None])
def test_refuses_a_port_name_magic_or_spice_cannot_take(name):
    cell = Cell("top")
    with pytest.raises(LayoutError, match=re.escape(f"top: port name {name!r}")):
        cell.port(name, "metal1", Rect(0, 0, 100, 100))
    assert cell.labels == []


def test_refuses_a_port_named_twice_in_either_case():
    cell = Cell("top")
    cell.port("D", "metal1", Rect(0, 0, 100, 100))
    with pytest.raises(LayoutError, match="top: port d labelled twice"):
        cell.port("d", "metal1", Rect(0, 0, 100, 100))
