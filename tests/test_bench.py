"""Bench decks as the sign-off runs them"""
import pytest

from noalay.sim import bench
from noalay.sim.bench import BenchError, compose, faulty, figures, length_scale, library_tc

HEADER = ".include models.spice\n.temp 27\n.param vdd=1.5\n"
DECK = "* title\n.param vdd = 1.4\nV1 a 0 {vdd}\n.control\nop\n.endc\n.end\n"


# ---------------------------------------------------------------- compose

def test_compose_puts_title_header_netlist_then_body():
    text = compose(DECK, HEADER, "cells.spice")
    print(text)
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1:4] == HEADER.splitlines()
    assert lines[4] == ".include cells.spice"
    assert lines[5] == "V1 a 0 {vdd}"


def test_compose_drops_the_bench_supply():
    assert ".param vdd = 1.4" not in compose(DECK, HEADER, "cells.spice")


@pytest.mark.parametrize("deck, header, words", [
    ("V1 a 0 1\n.end\n", HEADER, "title"),
    ("", HEADER, "title"),
    ("* title\nV1 a 0 1\n", HEADER, ".end"),
    (DECK, ".temp 27\n", "vdd"),
])
def test_compose_refuses_a_broken_input(deck, header, words):
    with pytest.raises(BenchError, match=words):
        compose(deck, header, "cells.spice")


# ---------------------------------------------------------------- output

def test_figures_in_order_with_the_measure_spacing():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nvx_0                =  7.7e-01\ngain = 0.99\ngain = 0.98\n"
    assert figures(text) == [("vx_0", 0.77), ("gain", 0.99), ("gain", 0.98)]


@pytest.mark.parametrize("value", ["", "nan", "inf", "-inf", "0.9x", "1.2.3"])
def test_garbled_figure_fails(value):
    with pytest.raises(BenchError, match="gain"):
        figures(f"gain = 0.99\ngain = {value}\n")


@pytest.mark.parametrize("line", [
    "Error: 6.7848e+174, 2 out of range for ^",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 2.5e-20",
    "tran simulation(s) aborted",
    "Warning from checkvalid: vth0 = -1",
    "Fatal error in model",
])
def test_faulty_lines(line):
    assert faulty(line)


@pytest.mark.parametrize("line", ["Note: Starting source stepping", "Warning: source stepping failed", "gain = 0.99"])
def test_ordinary_lines(line):
    assert not faulty(line)


# ---------------------------------------------------------------- resistor TC

def test_library_tc_from_the_kit():
    tc1, tc2, tnom = library_tc()
    print(f"tc1 {tc1}, tc2 {tc2}, tnom {tnom}")
    assert (tc1, tc2, tnom) == (-1.47e-3, 2.7e-6, 27.0)


def test_length_scale_by_hand():
    # 1 - 1.47e-3 (-47) + 2.7e-6 (47^2) = 1.0750543; 1 - 1.47e-3 (58) + 2.7e-6 (58^2) = 0.9238228
    tc = (-1.47e-3, 2.7e-6, 27.0)
    assert length_scale(-20, tc) == pytest.approx(1.0750543, abs=1e-7)
    assert length_scale(85, tc) == pytest.approx(0.9238228, abs=1e-7)
    assert length_scale(27, tc) == 1.0


def test_library_tc_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT"):
        library_tc()


def test_library_tc_of_a_missing_kit_fails(tmp_path):
    with pytest.raises(BenchError, match="res_xhigh_po__base"):
        library_tc(str(tmp_path / "nokit"))


@pytest.mark.parametrize("body, words", [
    ("rbody ra r2 r = {rbody}\n+ tc2 = 2.7e-6\n", "no tc1"),
    ("rbody ra r2 r = {rbody}\n+ tc1 = -1.47e-3x\n+ tc2 = 2.7e-6\n", "not a number"),
])
def test_library_tc_of_a_garbled_model_fails(tmp_path, body, words):
    path = tmp_path.joinpath(*bench.BODY_MODEL)
    path.parent.mkdir(parents=True)
    path.write_text(".subckt base r1 r2 b\n" + body + ".ends\n")
    with pytest.raises(BenchError, match=words):
        library_tc(str(tmp_path))
