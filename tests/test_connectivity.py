"""The tap check: each built tap cell passes; a broken path, a doubled or stray label, or a bad input fails."""
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

import noalay.build
from noalay.checks import connectivity
from noalay.tech.sky130.layers import gds_layer

ROOT = Path(__file__).resolve().parents[1]  # the command runs from the project root, as sign-off runs it
TAPS = [c for c in sorted(noalay.build.cells()) if c.startswith(("ptap", "ntap"))]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    assert noalay.build.main(["--out", str(out)] + TAPS) == 0
    return out / "gds"


def run(*paths):
    """Exit code and printed lines of the check, run as the command is."""
    done = subprocess.run([sys.executable, "-m", "noalay.checks.connectivity", *map(str, paths)],
                          capture_output=True, text=True, cwd=ROOT)
    return done.returncode, done.stdout.splitlines()


def edited(src, dst, edit):
    """A copy of src's one cell with edit(cell) applied, written to dst."""
    lib = gdstk.read_gds(str(src))
    edit(lib.top_level()[0])
    lib.write_gds(str(dst))
    return dst


def drop(layer_name):
    def edit(cell):
        cell.filter([gds_layer(layer_name)], remove=True)
    return edit


def met1_label(cell):
    (label,) = [lb for lb in cell.labels if (lb.layer, lb.texttype) == gds_layer("met1", "label")]
    return label


@pytest.mark.parametrize("cell", TAPS)
def test_built_tap_cell_passes(built, cell):
    code, lines = run(built / f"{cell}.gds")
    net = "VSUB" if cell.startswith("ptap") else "VNW"
    assert code == 0, lines
    assert lines == [f"{cell}: port {net} reaches 1 tap shape over licon1 li1 mcon met1: pass"]


def test_all_taps_in_one_run_pass(built):
    code, lines = run(*(built / f"{cell}.gds" for cell in TAPS))
    assert code == 0 and len(lines) == len(TAPS) and all(line.endswith(": pass") for line in lines)


def test_mcon_removed_fails(built, tmp_path):
    path = edited(built / "ptap_m.gds", tmp_path / "ptap_m.gds", drop("mcon"))
    code, lines = run(path)
    assert code == 1
    assert lines == ["ptap_m: port VSUB reaches 0 tap shapes over met1: fail: the tap net carries 0 port labels, not 1"]


def test_second_label_on_the_same_net_fails(built, tmp_path):
    def edit(cell):
        first = met1_label(cell)
        layer, texttype = gds_layer("met1", "label")
        cell.add(gdstk.Label("VSUB2", (first.origin[0] + 0.1, first.origin[1]), layer=layer, texttype=texttype))
    code, lines = run(edited(built / "ptap_m.gds", tmp_path / "ptap_m.gds", edit))
    assert code == 1 and "labels VSUB VSUB2 share one net" in lines[0], lines


def test_label_off_metal_fails(built, tmp_path):
    def edit(cell):
        met1_label(cell).origin = (-2.0, -2.0)
    code, lines = run(edited(built / "ntap_s.gds", tmp_path / "ntap_s.gds", edit))
    assert code == 1 and "label VNW is off met1" in lines[0], lines


def test_cell_with_no_tap_fails(built, tmp_path):
    code, lines = run(edited(built / "ptap_s.gds", tmp_path / "ptap_s.gds", drop("tap")))
    assert code == 1 and "no tap shape in the cell" in lines[0], lines


def test_one_bad_input_fails_the_run(built, tmp_path):
    code, lines = run(built / "ptap_s.gds", tmp_path / "absent.gds")
    assert code == 1 and lines[0].endswith(": pass") and lines[1].endswith("cannot read: no such file")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    code, lines = run(path)
    assert code == 1 and lines == [f"{path}: cannot read: not a GDS stream"]


def test_truncated_gds_fails(built, tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes((built / "ptap_s.gds").read_bytes()[:60])
    code, lines = run(path)
    assert code == 1 and "cannot read" in lines[0], lines


@pytest.mark.parametrize("tops", [0, 2])
def test_not_one_top_cell_fails(built, tmp_path, tops):
    lib = gdstk.read_gds(str(built / "ptap_s.gds"))
    if tops == 0:
        lib.remove(*lib.cells)
    else:
        lib.add(lib.cells[0].copy("ptap_s_twin"))
    path = tmp_path / "tops.gds"
    lib.write_gds(str(path))
    code, lines = run(path)
    assert code == 1 and f"cannot read: {tops} top cells" in lines[0], lines


def test_no_argument_fails():
    assert connectivity.main([]) == 2


def test_second_tap_on_its_own_net_fails(built, tmp_path):
    def edit(cell):
        layer, datatype = gds_layer("tap")
        cell.add(gdstk.rectangle((10, 0), (10.5, 0.5), layer=layer, datatype=datatype))
    code, lines = run(edited(built / "ptap_l.gds", tmp_path / "ptap_l.gds", edit))
    assert code == 1 and "2 tap shapes lie on 2 nets" in lines[0], lines
