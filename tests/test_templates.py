"""Templates, grids and the GDS writer: sizes by hand, pitches against the rules, bad input fails."""
import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Rect

from noalay import build
from noalay.export import gds
from noalay.tech.sky130 import rules as r
from noalay.tech.sky130.devices import DeviceRuleError
from noalay.tech.sky130.grids import TRACKS, placement_grid
from noalay.tech.sky130.templates import column_pitch, draw_mos, draw_tap


def test_gate_pitch_by_hand():
    # L 0.5 um + two 60 nm contact-to-gate spaces + one 170 nm contact = 0.79 um
    assert column_pitch(500) == 790


def test_diffusion_of_four_fingers_by_hand():
    d = draw_mos("nfet_01v8_lvt", 1.0, 0.5, 4)
    (x0, y0, x1, y1), = d.boxes("diff")
    # two 60 nm end enclosures, two half contacts (170 nm), four gate pitches of 790 nm
    assert (x0, y0, x1, y1) == (0, 0, 60 + 85 + 4 * 790 + 85 + 60, 1000)
    assert len(d.boxes("poly")) == 4 + 1  # four gates and the gate bar


def test_routing_pitch_meets_width_and_space():
    assert TRACKS["li1"][1] >= r.LI_W + r.LI_SP
    assert TRACKS["met1"][1] >= TRACKS["met1"][0] + r.M1_SP
    assert TRACKS["met2"][1] >= TRACKS["met2"][0] + r.M2_SP


def test_placement_rows_stack():
    pg = placement_grid(790, [1045, 2000])
    assert list(pg[0, 1]) == [0, 1045]
    assert list(pg[2, 0]) == [1580, 0]


def test_template_refuses_a_size_the_kit_does_not_model():
    with pytest.raises(DeviceRuleError):
        draw_mos("nfet_03v3_nvt", 2.0, 0.5, 1)


def test_tap_kind_and_length():
    with pytest.raises(ValueError, match="tap kind"):
        draw_tap("x", 1000)
    with pytest.raises(ValueError, match="no room"):
        draw_tap("p", 300)  # under one contact plus its two 120 nm tap ends (licon.7)


def test_writer_refuses_a_rotation_it_does_not_draw(tmp_path):
    dsn = Design(name="rot", libname="noalay")
    inst = draw_tap("p", 1000).instance("ptap", {}, name="T0", transform="R90")
    dsn.append(inst)
    with pytest.raises(ValueError, match="R90"):
        gds.write(dsn, tmp_path / "rot.gds")


def test_writer_mirrors_about_the_origin(tmp_path):
    import gdstk
    dsn = Design(name="mx", libname="noalay")
    dsn.append(Rect(xy=[[0, 0], [1000, 500]], layer=["met1", "drawing"], name="R"))
    inst = draw_tap("p", 1000).instance("ptap", {}, name="T0", transform="MX")
    inst.xy = np.array([0, 0])
    dsn.append(inst)
    cell = gdstk.read_gds(str(gds.write(dsn, tmp_path / "mx.gds"))).top_level()[0]
    taps = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (65, 44)]
    (lo, hi), = taps
    assert hi[1] == pytest.approx(0) and lo[1] == pytest.approx(-0.29)  # the 0.29 um tap, flipped below y = 0


def test_build_refuses_an_unknown_cell(tmp_path, capsys):
    assert build.main(["--out", str(tmp_path), "nokit_cell"]) == 2
    assert "unknown cell" in capsys.readouterr().err
