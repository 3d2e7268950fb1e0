# ==============================================================================
# tests/test_wiring.py
# Extracted wiring capacitance of rf_nfet, its readers and fit
# ==============================================================================
from __future__ import annotations

import math
import re
import tomllib

import pytest

from aubra.layout import wiring as wi
from aubra.layout.wiring import (DEFAULT, DEVICES, FINGERS, PAIRS, RESIDUAL_LIMIT,
                                 ROUTE_TOLERANCE, WiringError, check_residual, check_route,
                                 fit, largest_residual, read_capacitances, read_coefficients,
                                 read_overlap, read_table, route_cell, route_expected, wiring)
from aubra.sizing import budget
from aubra.sizing.lna_model import drawn_devices
from conftest import CASES, ROOT, run

NETLIST = CASES / "wiring_extracted.spice"
TECH    = CASES / "wiring_extract.tech"
CELL    = "ringed_cell"
# 24-finger reference as first drawn (commit c4d18a7) extracted 27.55 fF drain to source
D_S_BOUND_F = 21e-15


def _edited(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert old in text, old
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

def test_reads_each_pair_of_ports_with_parallel_lines_summed():
    pairs = read_capacitances(NETLIST, CELL)
    assert set(pairs) == {("D", "G"), ("D", "S"), ("D", "VSS"), ("G", "S"), ("G", "VSS"),
                          ("S", "VSS")}
    assert pairs[("D", "S")] == pytest.approx(27.5e-15, rel=1e-12)     # D S, then S D in fF
    assert pairs[("G", "VSS")] == pytest.approx(4.9e-15, rel=1e-12)    # written VSS G


def test_reads_only_the_subcircuit_asked():
    assert read_capacitances(NETLIST, "other_cell") == {("A", "B"): 1e-15}


@pytest.mark.parametrize("old, new, words", [
    ("Cw3 D VSS 1.1e-15", "Cw3 D VSS 1.1e-15 m=2",  "is not 'Cname net net value'"),
    ("Cw3 D VSS 1.1e-15", "Cw3 D VSS",              "is not 'Cname net net value'"),
    ("Cw3 D VSS 1.1e-15", "Cw3 D VSS 1.1e-1S",      "value '1.1e-1S' is not a number"),
    ("Cw3 D VSS 1.1e-15", "Cw3 D VSS nan",          "value 'nan' is not a number"),
    ("Cw3 D VSS 1.1e-15", "Cw3 D VSS 1e999",        "value '1e999' is not a finite positive"),
    ("Cw3 D VSS 1.1e-15", "Cw3 D VSS 0",            "value '0' is not a finite positive"),
    ("Cw3 D VSS 1.1e-15", "Cw3 D VSS -1.1e-15",     "value '-1.1e-15' is not a finite positive"),
    ("Cw3 D VSS 1.1e-15", "Cw3 D 0 1.1e-15",        "net 0 is not a port of ringed_cell"),
    ("Cw3 D VSS 1.1e-15", "Cw3 D x1_n 1.1e-15",     "net x1_n is not a port of ringed_cell"),
    ("Cw3 D VSS 1.1e-15", "Cw3 D D 1.1e-15",        "a capacitor from D to itself"),
    ("Cw3 D VSS 1.1e-15", "Cw3 D VSS\n+ 1.1e-15",   "is not 'Cname net net value'"),
    ("Cw3 D VSS 1.1e-15", "Cw3 D VSS 1.1e-15\n+ m=2", "a continued capacitor line"),
    (".ends ringed_cell",  "",                      "has no .ends: the file is cut short"),
])
def test_refuses_a_garbled_capacitor_line(tmp_path, old, new, words):
    path = _edited(tmp_path, NETLIST, old, new)
    with pytest.raises(WiringError, match=re.escape(words)):
        read_capacitances(path, CELL)


def test_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(WiringError, match="no such file"):
        read_capacitances(tmp_path / "none.spice", CELL)


def test_refuses_a_netlist_without_the_subcircuit():
    with pytest.raises(WiringError, match="holds no subcircuit ring_cel"):
        read_capacitances(NETLIST, "ring_cel")


def test_refuses_a_cell_with_a_pair_left_out(tmp_path):
    path = _edited(tmp_path, NETLIST, "Cw3 D VSS 1.1e-15\n", "")
    with pytest.raises(WiringError, match="no capacitance between D and VSS"):
        wi.pair_values(read_capacitances(path, CELL), str(path))


# ------------------------------------------------------------------------------
# Tech file
# ------------------------------------------------------------------------------

def test_reads_the_nominal_block_and_not_a_corner_block():
    assert read_coefficients("metal1", TECH) == (25.78, 40.57)
    assert read_coefficients("metal3", TECH) == (12.37, 40.99)


@pytest.mark.parametrize("layer, area, perimeter", [
    ("poly", 106.13, 55.27), ("locali", 36.99, 40.70), ("metal1", 25.78, 40.57),
    ("metal3", 12.37, 40.99), ("metal5", 6.32, 38.85),
])
def test_reads_the_kits_tech_file(layer, area, perimeter):
    assert read_coefficients(layer) == (area, perimeter)


def test_refuses_a_layer_only_a_corner_block_gives():
    with pytest.raises(WiringError, match=re.escape("no defaultareacap of metal4 (allm4 metal4) "
                                                    "in the nominal variant block")):
        read_coefficients("metal4", TECH)


def test_refuses_a_layer_it_does_not_know():
    with pytest.raises(WiringError, match="layer 'metal6' is not one of poly, locali"):
        read_coefficients("metal6", TECH)


@pytest.mark.parametrize("old, new, words", [
    ("defaultperimeter   allm1 metal1 40.57", "defaultperimeter   allm1 metal1 4O.57",
     "garbled defaultperimeter line"),
    ("defaultareacap     allm3 metal3 12.37", "defaultareacap     allm3 metal3 12.37 x",
     "garbled defaultareacap line"),
    ("defaultareacap     allm3 metal3 12.37", "defaultareacap     allm3 metal3 -12.37",
     "garbled defaultareacap line"),
    ("defaultareacap     allm3 metal3 12.37", "defaultareacap     allm3 metal3 12.37\n"
     " defaultareacap     allm3 metal3 12.4", "defaultareacap of metal3 given twice"),
    ("\nextract\n", "\nextraction\n", "no extract section"),
    ("variants *\nend\n", "variants *\n", "the extract section has no end"),
])
def test_refuses_a_garbled_tech_file(tmp_path, old, new, words):
    path = _edited(tmp_path, TECH, old, new)
    with pytest.raises(WiringError, match=re.escape(words)):
        read_coefficients("metal3", path)


def test_reads_a_layers_overlap_to_a_plane_under_it():
    assert read_overlap("metal3", "metal1", TECH) == (34.54, 54.81)
    assert read_overlap("metal3", "metal1") == (34.54, 54.81)
    assert read_overlap("metal3", "metal2") == (86.19, 69.85)


def test_refuses_an_overlap_the_nominal_block_lacks_or_garbles(tmp_path):
    with pytest.raises(WiringError, match=re.escape("no defaultoverlap of metal4 over metal1 "
                                                    "(allm4 metal4 allm1 metal1)")):
        read_overlap("metal4", "metal1", TECH)
    with pytest.raises(WiringError, match="layer 'metal9' is not one of"):
        read_overlap("metal3", "metal9", TECH)
    path = _edited(tmp_path, TECH, "allm3 metal3 allm1 metal1 54.81", "allm3 metal3 allm1 metal1 x")
    with pytest.raises(WiringError, match="garbled defaultsideoverlap line"):
        read_overlap("metal3", "metal1", path)


def test_refuses_a_missing_tech_file(tmp_path):
    with pytest.raises(WiringError, match="no such tech file"):
        read_coefficients("metal3", tmp_path / "none.tech")


def test_refuses_a_kit_that_cannot_be_found(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(WiringError, match="PDK_ROOT is not set"):
        read_coefficients("metal3")


# ------------------------------------------------------------------------------
# The table and its fit
# ------------------------------------------------------------------------------

def test_table_names_its_command_and_the_signoff_version():
    first = DEFAULT.read_text().splitlines()[0]
    assert re.fullmatch(r"# generated by python3 -m aubra\.layout\.wiring --write from signoff "
                        r"extract of build/wiring/wiring\.toml \(signoff \S+\); do not edit", first)


def test_table_holds_each_device_at_each_finger_count_and_each_chosen_device_once():
    rows = read_table()
    grid = {(f, l, n) for f, l in DEVICES for n in FINGERS}
    assert sorted((r["flavour"], r["l_um"], r["fingers"]) for r in rows) == sorted(
        grid | wi.chosen_devices())


@pytest.mark.parametrize("topology", ["boosted", "plain"])
def test_the_chosen_devices_are_the_sizings_drawn_devices(tmp_path, topology):
    text = wi.CHOSEN.read_text().replace('topology        = "boosted"',
                                         f'topology        = "{topology}"')
    path = tmp_path / "chosen.toml"
    path.write_text(text)
    drawn = set(drawn_devices(budget.load_chosen(path)).values())
    assert wi.chosen_devices(path) == drawn
    assert any(d[2] == budget.load_chosen(path).mb_fingers for d in drawn) == \
        (topology == "boosted")


@pytest.mark.parametrize("old, new, words", [
    ("m2_fingers      = ", "m2_count        = ", "KeyError: 'm2_fingers'"),
    ("[lna]", "[lna", "TOMLDecodeError"),
])
def test_the_chosen_devices_reader_refuses_a_garbled_sizing(tmp_path, old, new, words):
    path = _edited(tmp_path, wi.CHOSEN, old, new)
    with pytest.raises(WiringError, match=re.escape(words)):
        wi.chosen_devices(path)
    with pytest.raises(WiringError, match="no chosen sizing's devices"):
        wi.chosen_devices(tmp_path / "none.toml")


def test_a_row_off_the_grid_is_checked_and_not_fitted(tmp_path):
    text = DEFAULT.read_text()
    eight = next(ln for ln in text.splitlines() if ln.startswith("standard,0.15,8,"))
    on_line = wiring("standard", 0.15, 13)
    values = [on_line[name] * 1e15 * (1.2 if name == "d_s" else 1.0) for name in PAIRS]
    row = ",".join(["standard", "0.15", "13", *(f"{v:.6f}" for v in values),
                    *eight.split(",")[3 + len(PAIRS):]])
    path = tmp_path / DEFAULT.name
    path.write_text(text.replace(eight, eight + "\n" + row))
    assert fit("standard", 0.15, path) == fit("standard", 0.15)
    residual, where = largest_residual(path)
    assert residual == pytest.approx(0.2 / 1.2, rel=1e-3)
    assert where == "d_s of standard L 0.15 um, 13 fingers"


def test_fit_lands_on_a_table_point():
    row = next(r for r in read_table() if (r["flavour"], r["l_um"], r["fingers"]) ==
               ("standard", 0.15, 8))
    got = wiring("standard", 0.15, 8)
    for name in PAIRS:
        assert got[name] == pytest.approx(row[name] * 1e-15, rel=RESIDUAL_LIMIT), name


def test_fit_is_a_line_through_its_own_points():
    slope, intercept = fit("lvt", 0.15)["d_s"]
    assert wiring("lvt", 0.15, 20)["d_s"] == pytest.approx(slope * 20 + intercept, rel=1e-12)
    assert wiring("lvt", 0.15, 21)["d_s"] - wiring("lvt", 0.15, 20)["d_s"] == pytest.approx(slope)


def test_fit_residual_over_the_table_is_a_few_percent():
    residual, where = largest_residual()
    assert residual <= RESIDUAL_LIMIT, where


def test_residual_just_past_the_limit_is_refused():
    check_residual(RESIDUAL_LIMIT - 1e-4)
    with pytest.raises(WiringError, match="misses a table value by 3.0%, over the 3% allowed"):
        check_residual(RESIDUAL_LIMIT + 1e-4)


def test_residual_of_a_table_off_its_line_is_large(tmp_path):
    row = next(ln for ln in DEFAULT.read_text().splitlines() if ln.startswith("standard,1,8,"))
    fields = row.split(",")
    fields[3] = f"{float(fields[3]) * 1.2:.4f}"
    path = _edited(tmp_path, DEFAULT, row, ",".join(fields))
    residual, where = largest_residual(path)
    assert residual > RESIDUAL_LIMIT
    assert where.startswith("d_s of standard L 1 um")


@pytest.mark.parametrize("flavour, l_um, fingers, words", [
    ("hvt",      0.15, 8,   "holds no hvt rf_nfet at L 0.15 um"),
    ("lvt",      0.5,  8,   "holds no lvt rf_nfet at L 0.5 um"),
    ("standard", 0.18, 8,   "holds no standard rf_nfet at L 0.18 um"),
    ("standard", 0.15, 0,   "fingers = 0; a whole number, at least 1"),
    ("standard", 0.15, -2,  "fingers = -2; a whole number, at least 1"),
    ("standard", 0.15, 2.0, "fingers = 2.0; a whole number, at least 1"),
])
def test_loader_refuses_what_the_table_lacks(flavour, l_um, fingers, words):
    with pytest.raises(WiringError, match=re.escape(words)):
        wiring(flavour, l_um, fingers)


def test_loader_takes_one_finger():
    assert all(v > 0 for v in wiring("standard", 0.15, 1).values())


def _row_edited(text: str, field: int, value: str) -> str:
    """The table with one field of its standard L 0.5 um, 8-finger row replaced."""
    row = next(ln for ln in text.splitlines() if ln.startswith("standard,0.5,8,"))
    fields = row.split(",")
    fields[field] = value
    return text.replace(row, ",".join(fields))


@pytest.mark.parametrize("edit, words", [
    (lambda t: t.replace("# generated by", "# made by", 1), "is not the '# generated by"),
    (lambda t: t.replace("flavour,l_um", "flavour,length"), "the header is not"),
    (lambda t: _row_edited(t, 3, "3.5x"),       "a field is not a number"),
    (lambda t: _row_edited(t, 3, "nan"),        "d_s nan is not a finite positive"),
    (lambda t: _row_edited(t, 8, "-2.8"),       "s_b -2.8 is not a finite positive"),
    (lambda t: _row_edited(t, 8, "0"),          "s_b 0.0 is not a finite positive"),
    (lambda t: _row_edited(t, 11, "-5.6"),      "s_area -5.6 is not a finite positive"),
    (lambda t: _row_edited(t, 0, "hvt"),        "flavour 'hvt' is not one of"),
    (lambda t: _row_edited(t, 2, "2"),          "appears twice"),
    (lambda t: _row_edited(t, 2, "0"),          "fingers 0 out of range"),
    (lambda t: _row_edited(t, 8, "2.8,1"),      "14 fields, not 13"),
])
def test_table_reader_refuses_a_garbled_table(tmp_path, edit, words):
    path = tmp_path / "table.csv"
    path.write_text(edit(DEFAULT.read_text()))
    with pytest.raises(WiringError, match=re.escape(words)):
        read_table(path)


def test_table_reader_refuses_a_missing_table(tmp_path):
    with pytest.raises(WiringError, match="no such file"):
        read_table(tmp_path / "none.csv")


# ------------------------------------------------------------------------------
# Route check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, passes", [
    (1 + ROUTE_TOLERANCE - 1e-3, True), (1 + ROUTE_TOLERANCE + 1e-3, False),
    (1 - ROUTE_TOLERANCE + 1e-3, True), (1 - ROUTE_TOLERANCE - 1e-3, False),
])
def test_route_check_just_either_side_of_its_tolerance(ratio, passes):
    expected = 4.8e-15
    if passes:
        assert check_route(expected * ratio, expected) == pytest.approx(ratio)
    else:
        with pytest.raises(WiringError, match="outside 15%"):
            check_route(expected * ratio, expected)


def test_route_check_refuses_figures_that_are_not_numbers():
    with pytest.raises(WiringError, match="not finite positive figures"):
        check_route(math.nan, 4.8e-15)
    with pytest.raises(WiringError, match="not finite positive figures"):
        check_route(4.8e-15, 0.0)


@pytest.mark.parametrize("layer", ["metal3", "metal1"])
def test_route_strip_is_50_by_1_um_over_bare_substrate(layer):
    cell, _, strip = route_cell(layer)
    base, _, _ = route_cell(None)
    assert (strip.width, strip.height) == (1000, 50000)
    (ring,) = [lb.rect for lb in base.labels if lb.name == "VSS"]
    assert strip.y2 <= ring.y1 - 8000                         # beyond Magic's side halo
    added = [(lay, r) for lay, r in cell.shapes if (lay, r) not in base.shapes]
    assert {lay for lay, _ in added} == {layer, "via2" if layer == "metal3" else "via1"}
    under = [(lay, r) for lay, r in base.shapes
             if r.x1 < strip.x2 and r.x2 > strip.x1 and r.y1 < strip.y2 and r.y2 > strip.y1]
    assert under == []


def test_route_expected_figure_from_the_coefficients():
    _, _, strip = route_cell("metal3")
    assert route_expected(strip, "metal3", TECH) == pytest.approx(
        (50 * 12.37 + 101 * 40.99) * 1e-18, rel=1e-12)


def test_study_configuration_takes_the_primitives_corners(tmp_path):
    text = wi.study_config(tmp_path, ["wiring_standard_l0p15_f2"])
    assert text.startswith("# generated by python3 -m aubra.layout.wiring --write")
    config = tomllib.loads(text)
    primitives = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert (config["kind"], config["kit"]) == ("analog", "sky130")
    assert config["corner"] == primitives["corner"]
    assert config["library"]["cells"] == ["wiring_standard_l0p15_f2"]


# ------------------------------------------------------------------------------
# Through signoff
# ------------------------------------------------------------------------------

@pytest.mark.signoff
def test_input_reference_keeps_its_drain_off_its_source(built, tmp_path):
    run(["signoff", "extract", "signoff/primitives.toml", "ref_rf_nfet_input", "--to",
         str(tmp_path)])
    pairs = read_capacitances(tmp_path / "ref_rf_nfet_input.spice", "ref_rf_nfet_input")
    assert pairs[("D", "S")] < D_S_BOUND_F


@pytest.mark.signoff
def test_table_row_is_what_signoff_extracts_now(tmp_path):
    name = wi.table_cell_name("lvt", 0.25, 8)
    config = wi.build_study(tmp_path, {name: wi.table_cell("lvt", 0.25, 8)})
    run(["signoff", "validate", str(config)])
    paths = wi.extract(config, [name], tmp_path, cores=1)
    got = wi.pair_values(read_capacitances(paths[name], name), name)
    row = next(r for r in read_table() if (r["flavour"], r["l_um"], r["fingers"]) ==
               ("lvt", 0.25, 8))
    for pair, value in got.items():
        assert value * 1e15 == pytest.approx(row[pair], abs=1e-4), pair
    diffusion = wi.read_diffusion(paths[name], name)
    assert (row["d_area"], row["s_area"]) == pytest.approx((diffusion["D"][0], diffusion["S"][0]))


# ------------------------------------------------------------------------------
# Diffusion
# ------------------------------------------------------------------------------

def test_each_rows_extracted_diffusion_is_the_drawn():
    """Without dummies sign-off's extraction and the drawing agree; the budget counts the
    drawn diffusion beyond the schematic's fingers."""
    for r in read_table():
        drawn = wi.drawn_diffusion(r["flavour"], r["l_um"], r["fingers"])
        found = (r["d_area"], r["d_perim"], r["s_area"], r["s_perim"])
        assert found == pytest.approx((*drawn["D"], *drawn["S"]), rel=0.01), r


@pytest.mark.parametrize("fingers, drain, source", [(8, (4.48, 34.24), (5.68, 42.84)),
                                                    (7, (4.52, 34.26), (4.52, 34.26))])
def test_an_even_device_has_both_ends_on_its_source_an_odd_one_end_each(fingers, drain, source):
    drawn = wi.drawn_diffusion("lvt", 0.15, fingers)
    assert drawn["D"] == pytest.approx(drain) and drawn["S"] == pytest.approx(source)


def test_a_shorted_dummy_adds_its_node_area_to_the_drawing():
    """As drawn, 8 fingers with a dummy at each end hold 7.92 um^2 of source; sign-off's
    extraction of that cell read 14.12 um^2 (the dummy's node area once more)."""
    assert wi.drawn_diffusion("lvt", 0.15, 8, 1)["S"][0] == pytest.approx(7.92)


def test_the_diffusion_reader_sums_each_ports_terminals():
    found = wi.read_diffusion(NETLIST, "ringed_cell")
    assert found == {"D": (0.56, 4.28), "S": (0.56, 4.28)}


@pytest.mark.parametrize("old, new, words", [
    ("as=0.56", "as=0.5x6", "without numeric ad, pd, as and ps"),
    ("ps=4.28 w=4", "w=4", "without numeric ad, pd, as and ps"),
    ("X0 S G D VSS", "X0 S G N1 VSS", "net N1 is not a port"),
])
def test_the_diffusion_reader_refuses_a_garbled_transistor_line(tmp_path, old, new, words):
    path = _edited(tmp_path, NETLIST, old, new)
    with pytest.raises(WiringError, match=words):
        wi.read_diffusion(path, "ringed_cell")


def test_the_diffusion_reader_refuses_a_cell_without_a_source_terminal(tmp_path):
    path = _edited(tmp_path, NETLIST, "X0 S G D VSS", "X0 D G D VSS")
    with pytest.raises(WiringError, match="no transistor terminal on port S"):
        wi.read_diffusion(path, "ringed_cell")
