"""Diffusion context shift: target, worst picks, faulty inputs, result lines and one tt run"""
import shutil
from pathlib import Path

import pytest

from built_cells import build_cells
from noalay import context
from noalay.build import MIRROR_SIZES
from noalay.checks.geometry import GdsError
from noalay.checks.spice_netlist import SpiceError
from noalay.export import gds
from noalay.primitives import mirror, rows

CELL = "mirror_1to4_s"
LINE = "XOUT_0 OUT IN S B sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.5 nf=1 sa=6.61 sb=13.72"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_cells(tmp_path_factory.mktemp("context"), [CELL])


@pytest.fixture
def copy(built, tmp_path):
    """A copy of the built cell that a test may spoil."""
    shutil.copytree(built, tmp_path / "out")
    return tmp_path / "out"


def spoil(out, old, new):
    path = out / "spice" / f"{CELL}.spice"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def shift(corner, value, group=None):
    return context.Shift("cell", corner, value, "test", group)


# target
def test_a_shift_just_past_the_target_misses():
    assert context.passes(0.2)
    assert context.passes(-0.2)
    assert not context.passes(0.2001)
    assert not context.passes(-0.2001)


def test_exit_code_follows_the_target(built, monkeypatch, capsys):
    for value, code in ((0.2, 0), (-0.2001, 1), (0.2001, 1)):
        found = {CELL: [shift("tt", 0.0), shift("ss", value), shift("ff", 0.1)]}
        monkeypatch.setattr(context, "simulate", lambda *args, **kwargs: found)
        assert context.main(["--gds", str(built / "gds"), "--spice", str(built / "spice"), CELL]) == code
        print(f"shift {value}: exit {code}")
    assert "MISS worst ss shift_pct = 0.200" in capsys.readouterr().out


# worst picks
def test_worst_corner_is_the_same_in_either_order():
    shifts = [shift("tt", 0.05), shift("ss", -0.15), shift("ff", 0.12)]
    assert context.worst_corner(shifts).corner == "ss"
    assert context.worst_corner(shifts[::-1]).corner == "ss"


def test_worst_corner_tie_goes_to_the_first_in_spec_order():
    assert context.worst_corner([shift("tt", 0.1), shift("ss", -0.1)]).corner == "tt"


def test_worst_group_is_the_same_in_either_order():
    figures = {"B0": -0.24, "B4": 0.03, "F": 0.11}
    assert context.worst_group(figures) == ("B0", -0.24)
    assert context.worst_group(dict(reversed(figures.items()))) == ("B0", -0.24)
    assert context.worst_group({"D2": 0.1, "D1": -0.1}) == context.worst_group({"D1": -0.1, "D2": 0.1}) == ("D1", -0.1)


# faulty inputs
def test_built_cell_reads(built):
    cell = context.read_cell(built / "gds", built / "spice", CELL)
    assert (cell.kind, cell.polarity, cell.counts) == ("mirror", "n", {"IN": 2, "OUT": 8})


def test_line_without_sa_and_sb_fails(copy):
    path = spoil(copy, LINE, LINE.replace(" sa=6.61 sb=13.72", ""))
    with pytest.raises(context.ContextError, match=f"{path}:\\d+: XOUT_0 carries no sa and sb"):
        context.read_cell(copy / "gds", copy / "spice", CELL)


def test_line_without_sb_fails(copy):
    path = spoil(copy, LINE, LINE.replace(" sb=13.72", ""))
    with pytest.raises(SpiceError, match=f"{path}:\\d+: XOUT_0: sa and sb are given together"):
        context.read_cell(copy / "gds", copy / "spice", CELL)


def test_garbled_line_fails(copy):
    path = spoil(copy, LINE, LINE.replace("sb=13.72", "sb 13.72"))
    with pytest.raises(SpiceError, match=f"{path}:\\d+: 'sb' is not a key=value word"):
        context.read_cell(copy / "gds", copy / "spice", CELL)


def test_sa_off_the_drawing_fails(copy):
    spoil(copy, LINE, LINE.replace("sa=6.61", "sa=6.611"))
    drawn = r"XOUT: SPICE sa, sb \(6.611, 13.72\) um against drawn \(6.61, 13.72\) um"
    with pytest.raises(context.ContextError, match=f"differ from the drawing: {drawn}"):
        context.read_cell(copy / "gds", copy / "spice", CELL)


def test_missing_gds_fails(copy):
    (copy / "gds" / f"{CELL}.gds").unlink()
    with pytest.raises(GdsError, match="no such GDS file"):
        context.read_cell(copy / "gds", copy / "spice", CELL)
    assert context.main(["--gds", str(copy / "gds"), "--spice", str(copy / "spice"), CELL]) == 2


def test_unreadable_gds_fails(copy):
    (copy / "gds" / f"{CELL}.gds").write_bytes(b"not a gds")
    with pytest.raises(GdsError, match="not a readable GDS"):
        context.read_cell(copy / "gds", copy / "spice", CELL)


# result lines
def test_results_read():
    text = "Reference value :  0.00000e+00\nc_drawn_out = 4.043838595790e-05\nC_BARE_OUT = 4.0e-05\n"
    assert context.parse_results(text, ["c_drawn_out", "c_bare_out"], "deck") == {"c_drawn_out": 4.043838595790e-05,
                                                                                   "c_bare_out": 4.0e-05}


@pytest.mark.parametrize("text, message", [
    ("c_drawn_out = 4.0e-05\n", "no result for c_bare_out"),
    ("c_drawn_out = 4.0e-05\nc_bare_out = \n", "is not 'name = number'"),
    ("c_drawn_out = 4.0e-05\nc_bare_out = 4.0e-0x5\n", "is not 'name = number'"),
    ("c_drawn_out = 4.0e-05\nc_bare_out = nan\n", "is not 'name = number'"),
    ("c_drawn_out = 4.0e-05\nc_bare_out 4.0e-05\n", "is not 'name = number'"),
    ("c_drawn_out = 4.0e-05\nc_bare_out = 4e-5\nc_bare_out = 4e-5\n", "printed twice"),
])
def test_bad_results_fail(text, message):
    with pytest.raises(context.ContextError, match=message):
        context.parse_results(text, ["c_drawn_out", "c_bare_out"], "deck")


# one simulated point
def test_tt_shift_of_built_and_one_dummy_mirror(built, tmp_path, monkeypatch):
    # draw a copy with one dummy gate at each row end
    one = "mirror_1to4_s_one"
    monkeypatch.setattr(rows, "DUMMY_REACH", 0)
    dsn, netlist, _ = mirror.cell(one, **MIRROR_SIZES[CELL])
    shutil.copytree(built, tmp_path / "out")
    (tmp_path / "out" / "spice" / f"{one}.spice").write_text(netlist)
    gds.write(dsn, tmp_path / "out" / "gds" / f"{one}.gds", cellname=one)
    assert netlist.count("XDUM_") == 2

    # run both at tt in one deck
    cells = [context.read_cell(tmp_path / "out" / "gds", tmp_path / "out" / "spice", name) for name in (CELL, one)]
    corners = [c for c in context.read_corners(context.SPEC) if c.name == "tt"]
    # run from tmp_path with a relative work folder, as make context does from the project root
    monkeypatch.chdir(tmp_path)
    found = context.simulate(cells, corners, Path("work"), jobs=1)
    for name in (CELL, one):
        print(found[name][0].line())
    assert abs(found[CELL][0].value) <= context.TARGET_PCT
    assert found[one][0].value == pytest.approx(-1.32, abs=0.15)


# page
def test_page_says_it_is_generated(tmp_path):
    corners = [context.Corner(name, name, 1.5, 27) for name in ("tt", "ss", "ff")]
    shifts = {"array_s": [shift("tt", -0.1, "D2"), shift("ss", -0.25, "D2"), shift("ff", 0.0, "D1")]}
    page = tmp_path / "context.md"
    context.write_doc(page, shifts, corners, "python -m noalay.context array_s")
    text = page.read_text()
    print(text)
    assert text.startswith("Generated by `make context` (`python -m noalay.context`)")
    assert "| `array_s` | worst group per gate (group) | -0.100 (D2) | -0.250 (D2) | 0.000 (D1) | MISS |" in text
