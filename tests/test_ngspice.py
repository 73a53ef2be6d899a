"""ngspice decks, runs and output blocks"""
import shutil
from pathlib import Path

import pytest

from noalay.sim import ngspice
from noalay.sim.bench import length_scale
from noalay.sim.ngspice import SimError, blocks, header, resistor_tc, run

CASES = Path(__file__).parent / "cases" / "hand"
POINTS = (CASES / "points.txt").read_text()
CONTINUOUS = ("sky130A", "libs.tech", "combined", "continuous")
GM_VECTOR = "@m.xddt.xm1a.msky130_fd_pr__nfet_01v8_lvt[gm]"


# ---------------------------------------------------------------- output blocks

def test_blocks_of_the_case_file():
    found = blocks(POINTS)
    print("parsed:", found)
    assert found == {
        ("tt", "1.5", "27", "flat"): {"v(vdd)": 1.5, "i(vdd)": -9.103048e-05, GM_VECTOR: 4.61234567e-06,
                                      "gm_sim_a": 1.21566808e-05},
        ("tt", "1.5", "85", "flat"): {"v(vdd)": 1.5, "i(vdd)": -9.52e-05, "gm_sim_a": 1.1e-05},
        ("tt", "1.5", "27", "tc"): {"v(vdd)": 1.5, "gm_sim_a": -2.5e-07},
    }


def test_chatter_lines_are_not_values():
    # "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" has words before the '='
    for point in blocks(POINTS).values():
        assert not any("TEMP" in name or "Reference" in name or "Rows" in name for name in point)


@pytest.mark.parametrize("garbled", ["1.2x-06", "nan", "inf", "-"])
def test_garbled_value_fails(garbled):
    text = POINTS.replace("gm_sim_a = 1.10000000e-05", f"gm_sim_a = {garbled}")
    assert text != POINTS
    with pytest.raises(SimError, match="gm_sim_a"):
        blocks(text)


def test_missing_end_marker_fails():
    text = POINTS.replace("== end\n", "")
    assert text != POINTS
    with pytest.raises(SimError, match="end marker"):
        blocks(text)


def test_repeated_point_fails():
    text = POINTS.replace("== point tt 1.5 85 flat", "== point tt 1.5 27 flat")
    with pytest.raises(SimError, match="tt 1.5 27 flat twice"):
        blocks(text)


def test_output_without_points_fails():
    with pytest.raises(SimError, match="no point"):
        blocks("Note: No compatibility mode selected!\n== end\n")


# ---------------------------------------------------------------- model lines

def test_header_of_the_tt_corner():
    lines = header("tt").splitlines()
    assert ".param MC_MM_SWITCH=0" in lines
    assert any(line.endswith("continuous/parameters_fet_tt.spice") for line in lines)
    assert any(line.endswith("rescap/res_typical__cap_typical.spice") for line in lines)


@pytest.mark.parametrize("process, res, cap, words", [
    ("nokit", None, None, "process 'nokit'"),
    ("tt", "high", "low", "res high with cap low"),
    ("tt", "highest", None, "res 'highest'"),
    ("tt", None, "typical", "cap 'typical'"),
])
def test_header_refused(process, res, cap, words):
    with pytest.raises(SimError, match=words):
        header(process, res, cap)


def test_header_of_a_kit_without_models_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimError, match="the kit lacks .*parameters_fet_tt.spice"):
        header("tt")


# ---------------------------------------------------------------- resistor temperature coefficients

@pytest.mark.parametrize("res, tc1", [
    # -1.47e-3 - 5e-7 x 2000 Ohm/sq
    (None, -2.47e-3),
    # -1.47e-3 - 5e-7 x (2000 + 300)
    ("high", -2.62e-3),
    # -1.47e-3 - 5e-7 x (2000 - 300)
    ("low", -2.32e-3),
])
def test_resistor_tc(res, tc1):
    found = resistor_tc(res)
    print(f"res {res}: tc1 {found[0]:.4e}, tc2 {found[1]:.2e}, tnom {found[2]:g}")
    assert found == pytest.approx((tc1, 2.7e-6, 25), rel=1e-9)


def test_length_scale_at_85_c():
    # 1 - 2.47e-3 x 60 + 2.7e-6 x 3600 = 1 - 0.1482 + 0.00972
    assert length_scale(85, resistor_tc(None)) == pytest.approx(0.86152, rel=1e-9)
    assert length_scale(25, resistor_tc(None)) == 1


def test_resistor_tc_of_an_unknown_corner_fails():
    with pytest.raises(SimError, match="res 'highest'"):
        resistor_tc("highest")


def test_resistor_tc_of_a_kit_without_models_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimError, match="parameters_res_nom.spice"):
        resistor_tc(None)


@pytest.mark.parametrize("name, old, new", [
    ("models_resistors.spice", "tc2 = 2.7e-6 tnom = 25", "tc2 = 2.7x-6 tnom = 25"),
    ("parameters_res_nom.spice", "sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+", "sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0*"),
])
def test_resistor_tc_of_a_garbled_model_fails(tmp_path, monkeypatch, name, old, new):
    # copy the two files into a kit of its own and garble one line
    kit = tmp_path.joinpath(*CONTINUOUS)
    kit.mkdir(parents=True)
    for file in ("models_resistors.spice", "parameters_res_nom.spice"):
        shutil.copy(ngspice.model_folder() / "continuous" / file, kit / file)
    text = (kit / name).read_text()
    assert text.count(old) == 1, f"{old!r} is not in {name} exactly once"
    (kit / name).write_text(text.replace(old, new))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimError, match=name):
        resistor_tc(None)


# ---------------------------------------------------------------- runs

DIVIDER = """* divider for the run tests
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
echo "== point tt 1 27 flat"
print v(b) i(v1)
{extra}
echo "== end"
.endc
.end
"""


def test_run_and_read_a_deck(tmp_path):
    text = run(DIVIDER.format(extra=""), tmp_path, "divider")
    found = blocks(text)
    print("parsed:", found)
    assert found == {("tt", "1", "27", "flat"): {"v(b)": pytest.approx(0.75), "i(v1)": pytest.approx(-0.25e-3)}}
    assert (tmp_path / "divider.log").is_file()


def test_run_with_an_unknown_model_fails(tmp_path):
    deck = "* unknown model\nV1 a 0 1\nM1 a a 0 0 nokit_nfet W=1u L=1u\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimError, match="ngspice exited"):
        run(deck, tmp_path, "unknown")


def test_run_with_an_error_line_fails(tmp_path):
    # ngspice exits 0 after an alter of a missing source and only prints the error
    with pytest.raises(SimError, match="no such device or model name vnone"):
        run(DIVIDER.format(extra="alter vnone dc=1"), tmp_path, "alter")


def test_run_with_a_print_of_an_unknown_vector_fails(tmp_path):
    deck = DIVIDER.format(extra="").replace("print v(b) i(v1)", "print v(b) v(nonode) i(v1)")
    with pytest.raises(SimError, match="nonode"):
        blocks(run(deck, tmp_path, "vector"))


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice.shutil, "which", lambda name: None)
    with pytest.raises(SimError, match="ngspice is not on PATH"):
        run(DIVIDER.format(extra=""), tmp_path)
    assert not (tmp_path / "run.sp").exists()


def test_ngspice_errors_are_faults():
    assert ngspice.faults(0, "c = 1\n", "") == []
    assert ngspice.faults(0, "", "Error: &i(vnone): no such variable.\n") == [
        "Error: &i(vnone): no such variable."]
    assert ngspice.faults(0, "Warning from checkvalid: vector nonode is not available\n", "") == [
        "Warning from checkvalid: vector nonode is not available"]
    assert ngspice.faults(1, "", "") == ["ngspice exited 1"]
