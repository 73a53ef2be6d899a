"""GDS against SPICE: gate area and gate count read back from the files"""
from pathlib import Path

import klayout.db as db
import pytest

import noalay.build
from noalay.checks.spice_netlist import SpiceError, read_subckt, transistors
from noalay.primitives.mos import segments
from noalay.tech.sky130.layers import gds_layer

CASES = Path(__file__).parent / "cases" / "spice"
ALL_CELLS = sorted(noalay.build.cells())
# cells that hold transistors; a resistor cell has no gate
CELLS = sorted(name for name, (kind, _) in noalay.build.cells().items() if kind != "res")


def spice_devices(path):
    """[(W, L, m)] of the cell's transistors, read by the product's SPICE reader."""
    return [(t.w, t.l, t.m) for t in transistors(read_subckt(path), path)]


def gates(gds_path, cell):
    """Merged poly AND diff of the GDS's one top cell, which must be named cell; and the dbu."""
    layout = db.Layout()
    layout.read(str(gds_path))
    assert [c.name for c in layout.top_cells()] == [cell]
    top = layout.top_cells()[0]

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*gds_layer(name))))

    return (region("poly") & region("diff")).merged(), layout.dbu


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    assert noalay.build.main(["--out", str(out)]) == 0
    return out


# W x L x fingers by hand, from the sizes the build is asked for
@pytest.mark.parametrize("cell, hand_um2", [
    ("nfet_01v8_lvt_s", 0.42 * 0.35 * 1),   # 0.147
    ("nfet_01v8_lvt_m", 1.0 * 0.5 * 4),     # 2.0
    ("nfet_01v8_lvt_l", 2.0 * 2.0 * 10),    # 40.0
    ("pfet_01v8_lvt_s", 0.42 * 0.35 * 1),   # 0.147
    ("pfet_01v8_lvt_m", 1.0 * 0.5 * 4),     # 2.0
    ("pfet_01v8_lvt_l", 2.0 * 2.0 * 10),    # 40.0
    ("nfet_03v3_nvt_s", 0.42 * 0.5 * 1),    # 0.21
    ("nfet_03v3_nvt_m", 1.0 * 0.6 * 4),     # 2.4
    ("nfet_03v3_nvt_l", 0.42 * 0.8 * 16),   # 5.376
    ("nfet_01v8_lvt_odd", 3.66 * 1.835 * 6),  # 40.2966
    ("pfet_01v8_lvt_odd", 0.65 * 3.655 * 5),  # 11.87875
    ("nfet_01v8_lvt_wide", 21.9 * 0.475 * 10),  # 104.025
    ("pfet_01v8_lvt_wide", 58.07 * 1.405 * 2),  # 163.1767
])
def test_gate_area_is_w_times_l_times_fingers(built, cell, hand_um2):
    region, dbu = gates(built / "gds" / f"{cell}.gds", cell)
    drawn_um2 = region.area() * dbu * dbu
    assert drawn_um2 == pytest.approx(hand_um2, rel=0.01), f"{cell}: drawn {drawn_um2:.4f} um2, hand {hand_um2:.4f} um2"


@pytest.mark.parametrize("cell", CELLS)
def test_spice_devices_equal_gds_gates(built, cell):
    devices = spice_devices(built / "spice" / f"{cell}.spice")
    region, dbu = gates(built / "gds" / f"{cell}.gds", cell)
    assert devices, f"{cell}: no device; a cell without one cannot be judged by the sign-off LVS"

    # count each finger once per row it is split into
    expect = sum(m * len(segments(round(w * 1000))) for w, l, m in devices)
    assert region.count() == expect, f"{cell}: SPICE gives {expect} gates, GDS {region.count()}"
    spice_um2 = sum(w * l * m for w, l, m in devices)
    assert region.area() * dbu * dbu == pytest.approx(spice_um2, rel=1e-6)


@pytest.mark.parametrize("cell", ALL_CELLS)
def test_every_vertex_on_the_manufacturing_grid(built, cell):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{cell}.gds"))
    grid = round(0.005 / layout.dbu)
    off = [(layout.get_info(li).layer, layout.get_info(li).datatype, p.x * layout.dbu, p.y * layout.dbu)
           for li in layout.layer_indexes()
           for shape in layout.top_cells()[0].shapes(li).each()
           for p in (shape.polygon.each_point_hull() if shape.is_box() or shape.is_polygon() else [shape.text_pos])
           if p.x % grid or p.y % grid]
    assert not off, f"{cell}: {len(off)} vertices off the 5 nm grid, first {off[:3]}"


@pytest.mark.parametrize("case", ["mos_no_m.spice", "mos_cut_line.spice"])
def test_garbled_spice_fails(case):
    with pytest.raises(SpiceError):
        spice_devices(CASES / case)


# just past each limit of a device line: m absent, zero, fractional; W zero; no .ends; no .subckt
@pytest.mark.parametrize("body", [
    ".subckt c D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5\n.ends c\n",
    ".subckt c D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 m=0\n.ends c\n",
    ".subckt c D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 m=1.5\n.ends c\n",
    ".subckt c D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=0 L=0.5 m=1\n.ends c\n",
    ".subckt c D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 m=1\n",
    "XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 m=1\n",
    "",
])
def test_spice_just_past_a_limit_fails(tmp_path, body):
    path = tmp_path / "c.spice"
    path.write_text(body)
    with pytest.raises(SpiceError):
        spice_devices(path)


def test_spice_continuation_line_is_read(tmp_path):
    path = tmp_path / "c.spice"
    path.write_text(".subckt c D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8_lvt\n+ W=1 L=0.5 m=3\n.ends c\n")
    assert spice_devices(path) == [(1.0, 0.5, 3)]
