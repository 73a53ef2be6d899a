"""Cross-coupled quad: rows, built cells and refused sizes"""
from collections import Counter
import dataclasses

import pytest

from noalay.build import QUAD_SIZES
from noalay.checks import geometry
from noalay.primitives import quad

from built_cells import build_cells, gates_of, geometry_results

CELLS = list(QUAD_SIZES)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The three listed quads, built by the build command into one folder."""
    return build_cells(tmp_path_factory.mktemp("quad"), CELLS)


@pytest.mark.parametrize("units, bottom, top", [(1, "AB", "BA"), (2, "AABB", "BBAA"), (3, "AAABBB", "BBBAAA")])
def test_halves_on_the_diagonals(units, bottom, top):
    rows = quad.quad_rows(units)
    assert ["".join(row) for row in rows] == [bottom, top]
    # each device keeps one half low left and one high right, or the mirror of that
    assert rows[0][:units] == rows[1][units:] == ["A"] * units
    assert rows[0][units:] == rows[1][:units] == ["B"] * units


@pytest.mark.parametrize("cell", CELLS)
def test_listed_quads_pass_the_geometry_check(built, cell):
    results = geometry_results(built, cell)
    assert [r.name for r in results] == list(geometry.CHECKS)
    assert all(r.passed for r in results)


def test_spice_of_a_quad():
    _, netlist, _ = quad.cell("q", "nfet_03v3_nvt", 1.0, 0.5, units=2)
    lines = [line for line in netlist.splitlines() if line.startswith("X")]
    stems = Counter(line.split()[0].rsplit("_", 1)[0] for line in lines)
    assert stems == {"XA": 8, "XB": 8, "XDUM": 32}

    # rows A A B B over B B A A, 8 dummies a side at L 0.5 um: 24 gates at a 0.79 um pitch
    assert lines[0] == "XDUM_0 S S S B sky130_fd_pr__nfet_03v3_nvt W=1.0 L=0.5 nf=1 sa=0.29 sb=18.46"
    assert lines[8] == "XA_0 DA GA S B sky130_fd_pr__nfet_03v3_nvt W=1.0 L=0.5 nf=1 sa=6.61 sb=12.14"
    assert lines[12] == "XB_0 DB GB S B sky130_fd_pr__nfet_03v3_nvt W=1.0 L=0.5 nf=1 sa=9.77 sb=8.98"
    assert ".subckt q DA DB GA GB S B" in netlist


# Lifting A's top-row gates by 2 d moves A's centroid by d, since they carry half its gate area.
@pytest.mark.parametrize("cell", ["quad_s", "quad_m"])
@pytest.mark.parametrize("steps, passed", [(-1, True), (0, True), (1, False)])
def test_centroid_one_grid_step_past_one_pitch_fails(built, cell, steps, passed):
    gates, matched, dbu = gates_of(built, cell)
    step = geometry.pitch(gates)
    offset = step + 5 * steps
    top_row = max(g.row for g in gates)
    moved = [dataclasses.replace(g, y=g.y + 2 * offset) if g.device == "XA" and g.row == top_row else g
             for g in gates]
    result = geometry.check_centroid(cell, matched, moved, dbu)
    print(result.line())
    assert result.figure == pytest.approx(float(offset) * dbu)
    assert result.passed == passed


def test_unmoved_quad_has_no_offset(built):
    gates, matched, dbu = gates_of(built, "quad_l")
    (group,) = matched
    centres = geometry.centroids(group, gates)
    assert centres["XA"] == centres["XB"]


@pytest.mark.parametrize("units", [0, -1, 1.5, True, "2", None])
def test_units_refused(units):
    with pytest.raises(ValueError, match="units"):
        quad.cell("q", "nfet_03v3_nvt", 1.0, 0.5, units=units)


@pytest.mark.parametrize("device, w, l, words", [
    ("nokit_nfet", 1.0, 0.5, "is not one of"),
    ("nfet_03v3_nvt", 2.0, 0.5, "characterised bins"),
    ("nfet_03v3_nvt", 0.7, 0.5, r"^q: W = 0.7 um is under 0.78 um, the least that holds 2 met2 drain"),
    ("pfet_01v8_lvt", 0.775, 0.5, r"^q: W = 0.775 um is under 0.78 um, the least that holds 2 met2 drain"),
    ("pfet_01v8_lvt", None, 0.5, "W is missing"),
    ("pfet_01v8_lvt", 1.0, "0.5", "not a number"),
], ids=["unknown device", "native off bin", "native too narrow", "lvt one step too narrow", "no W", "L text"])
def test_sizes_refused(device, w, l, words):
    with pytest.raises(ValueError, match=words):
        quad.cell("q", device, w, l)


def test_narrowest_lvt_quad_draws():
    # two met2 tracks of 320 nm at 140 nm spacing need 780 nm of diffusion
    quad.cell("q", "pfet_01v8_lvt", 0.78, 0.5)
