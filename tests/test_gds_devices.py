"""GDS against SPICE: gate area and gate count read back from the files"""
import re
from pathlib import Path

import klayout.db as db
import pytest

import noalay.build
from noalay.primitives.mos import segments
from noalay.tech.sky130.layers import gds_layer

CASES = Path(__file__).parent / "cases" / "spice"
# cells that hold transistors; a resistor cell has no gate
CELLS = sorted(name for name, (kind, _) in noalay.build.cells().items() if kind != "res")
MODEL = "sky130_fd_pr__"
PARAM = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


class SpiceReadError(ValueError):
    """A SPICE line the reader cannot read."""


def spice_devices(path):
    """[(W, L, m)] of the X lines that call a sky130_fd_pr model; raises on any line it cannot read."""
    logical = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        if raw.startswith("+"):
            if not logical:
                raise SpiceReadError(f"{path}:{number}: continuation with no line before it")
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + raw[1:])
        else:
            logical.append((number, raw))
    devices, subckt, seen = [], None, 0
    for number, line in logical:
        where = f"{path}:{number}: {line.strip()!r}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and subckt is None and len(words) >= 2:
            subckt, seen = words[1], seen + 1
        elif head == ".ends" and subckt is not None and words[1:] in ([], [subckt]):
            subckt = None
        elif head.startswith("x") and subckt is not None:
            params = [PARAM.match(w) for w in words[1:] if "=" in w]
            positional = [w for w in words[1:] if "=" not in w]
            # nodes then the model, then only key=value words
            if None in params or len(positional) < 2 or any("=" in w for w in words[1:len(positional) + 1]):
                raise SpiceReadError(f"{where}: not an instance line")
            if not positional[-1].startswith(MODEL):
                continue
            values = {m.group(1).lower(): m.group(2) for m in params}
            if not re.fullmatch(r"[1-9]\d*", values.get("m", "")):
                raise SpiceReadError(f"{where}: a {MODEL} device with no readable m")
            for key in ("w", "l"):
                try:
                    if not float(values[key]) > 0:
                        raise ValueError
                except (KeyError, ValueError):
                    raise SpiceReadError(f"{where}: a {MODEL} device with no readable {key.upper()}") from None
            devices.append((float(values["w"]), float(values["l"]), int(values["m"])))
        else:
            raise SpiceReadError(f"{where}: cannot be read")
    if subckt is not None or seen != 1:
        raise SpiceReadError(f"{path}: needs exactly one closed .subckt, found {seen}")
    return devices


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


@pytest.mark.parametrize("cell", CELLS)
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
    with pytest.raises(SpiceReadError):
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
    with pytest.raises(SpiceReadError):
        spice_devices(path)


def test_spice_continuation_line_is_read(tmp_path):
    path = tmp_path / "c.spice"
    path.write_text(".subckt c D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8_lvt\n+ W=1 L=0.5 m=3\n.ends c\n")
    assert spice_devices(path) == [(1.0, 0.5, 3)]
