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
from noalay.primitives.tap import tap
from noalay.tech.sky130.templates import Drawing, column_pitch, draw_mos, draw_tap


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


def test_drawing_refuses_a_rectangle_off_the_grid():
    d = Drawing()
    d.rect("met1", 0, 0, 140, 300)
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        d.rect("met1", 0, 0, 142, 300)  # 2 nm past a grid line
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        d.rect("met1", 0, 0.5, 140, 300)


def test_gate_contact_of_an_odd_length_by_hand():
    d = draw_mos("nfet_01v8_lvt", 3.66, 1.835, 6)
    # The first gate starts at 290 nm and half of 1835 nm snaps down to 915 nm, so the contact is centred at 1205 nm.
    gate_contacts = sorted(b for b in d.boxes("licon1") if b[1] > 3660)
    assert gate_contacts[0][:1] + gate_contacts[0][2:3] == (1205 - 85, 1205 + 85)
    assert len(gate_contacts) == 6


# odd multiples of 5 nm in L and W, at the ends of the accepted range and between
@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
@pytest.mark.parametrize("w, l, nf", [(w, l, nf) for w, l in [(0.42, 0.355), (0.425, 0.35), (0.425, 20.195),
                                                                (3.665, 1.835), (0.655, 3.655)]
                                       for nf in (1, 2, 5)] + [(1009.995, 0.365, 1)])
def test_accepted_sizes_draw_on_the_grid(device, w, l, nf):
    d = draw_mos(device, w, l, nf)
    assert len(d.boxes("poly")) == nf + 1


def test_lone_tap_strip_draws():
    dsn = tap("strip", "n", 1.43, "VNW")
    shapes = [e for inst in dsn.virtual_instances.values() for e in inst.native_elements.values()]
    assert ("nwell", "drawing") in {tuple(e.layer) for e in shapes}
    assert [e.netname for e in shapes if list(e.layer) == ["met1", "pin"]] == ["VNW"]
