"""The tc bench"""
import math
import os
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from noalay.fdccii import tc
from noalay.fdccii.tc import TcError, scale_lengths
from noalay.sim import bench, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tc"
SCHEMATIC = (CASES / "schematic.spice").read_text()
EXTRACTED = (CASES / "extracted.spice").read_text()
FIGURES = ("idd_ua", "gain", "iz_error_pct", "rx12_ohm", "f3db_mhz", "peak_db")


def changed(before, after):
    """Lines that differ, as (old, new) pairs; the line count must not change."""
    old, new = before.splitlines(), after.splitlines()
    assert len(old) == len(new)
    return [(a, b) for a, b in zip(old, new) if a != b]


# ---------------------------------------------------------------- length factor

def test_factor_from_the_kit():
    tc1, tc2, tnom = bench.library_tc()
    print("tc1", tc1, "tc2", tc2, "tnom", tnom)
    assert (tc1, tc2, tnom) == (-1.47e-3, 2.7e-6, 27.0)
    assert bench.length_scale(27, (tc1, tc2, tnom)) == 1
    assert bench.length_scale(-20, (tc1, tc2, tnom)) == pytest.approx(1 + 1.47e-3 * 47 + 2.7e-6 * 47 ** 2)
    assert bench.length_scale(85, (tc1, tc2, tnom)) == pytest.approx(1 - 1.47e-3 * 58 + 2.7e-6 * 58 ** 2)


# ---------------------------------------------------------------- length rewrite

def test_schematic_lengths():
    text, count = scale_lengths(SCHEMATIC, 1.5)
    found = changed(SCHEMATIC, text)
    for old, new in found:
        print(f"{old}\n  -> {new}")
    assert count == 5
    assert [new for _, new in found] == [
        "Xrx1 A xs VSS sky130_fd_pr__res_xhigh_po_0p35 L={(35*rscale)*1.5}",
        "Xrx2 B xs VSS sky130_fd_pr__res_xhigh_po_0p35 l={(35 * rscale)*1.5}",
        "+ L={(34.2*rscale)*1.5} mult=1",
        "Xrbt rbt VSS VSS SKY130_FD_PR__RES_XHIGH_PO_1P41 L = {(13.7*rscale)*1.5}",
        "Xrz VDD xz VSS sky130_fd_pr__res_xhigh_po_1p41 L={(24*rscale)*1.5} $ Z common-mode sense",
    ]


def test_extracted_lengths():
    text, count = scale_lengths(EXTRACTED, 1.5)
    found = changed(EXTRACTED, text)
    for old, new in found:
        print(f"{old}\n  -> {new}")
    assert count == 5
    assert [new for _, new in found] == [
        "X0 a_n118_3484# a_n118_n3916# a_n248_n4046# sky130_fd_pr__res_xhigh_po_0p35 l=52.5",
        "X1 a_48_3484# a_48_n3916# a_n248_n4046# sky130_fd_pr__res_xhigh_po_0p35 l=52.5",
        "X0 a_n35_404# a_n35_n836# a_n165_n966# sky130_fd_pr__res_xhigh_po_1p41 l=6.3u",
        "+ l=52.5",
        "+ sky130_fd_pr__res_xhigh_po_5p73 l=45",
    ]


def test_factor_of_one_keeps_every_value():
    text, count = scale_lengths(EXTRACTED, bench.length_scale(27, bench.library_tc()))
    print("scaled", count, "at 27 C")
    assert count == 5 and text == EXTRACTED


@pytest.mark.parametrize("source, old, new, words", [
    (EXTRACTED, "sky130_fd_pr__res_xhigh_po_0p35 l=35\nX1", "sky130_fd_pr__res_xhigh_po_0p35\nX1",
     "without a length"),
    (EXTRACTED, "+ l=35\n", "+ w=0.35\n", "without a length"),
    (SCHEMATIC, "L={24*rscale}", "L=rlen", "cannot read length 'rlen'"),
    (SCHEMATIC, "L={24*rscale}", "L='24*rscale'", "cannot read length"),
    (SCHEMATIC, "L={24*rscale}", "L={ }", "empty length"),
    (SCHEMATIC, "L = {13.7*rscale}", "L = {13.7*rscale", "unreadable text"),
    (EXTRACTED, "l=4.2u", "l=4.2x3", "cannot read length '4.2x3'"),
    (EXTRACTED, "l=4.2u", "l=0", "not positive"),
    (EXTRACTED, "l=4.2u", "l=-4.2u", "not positive"),
    (EXTRACTED, "l=4.2u", "l=4.2u L=4.2u", "2 lengths"),
    (SCHEMATIC, ".subckt top", ".include other.spice\n.subckt top", "would stay unscaled"),
])
def test_unreadable_length_fails(source, old, new, words):
    text = source.replace(old, new, 1)
    assert text != source
    with pytest.raises(TcError, match=words) as error:
        scale_lengths(text, 1.5)
    print(error.value)


@pytest.mark.parametrize("text", [
    "",
    "* empty cell\n.subckt top A B\n.ends top\n",
    "\n".join(line for line in SCHEMATIC.splitlines() if "xhigh" not in line.lower()
              and not line.startswith("+ L={34.2")),
])
def test_netlist_without_the_resistor_fails(text):
    with pytest.raises(TcError, match="no res_xhigh_po instance") as error:
        scale_lengths(text, 1.5)
    print(error.value)


@pytest.mark.parametrize("factor", [0.0, -1.0, math.nan, math.inf])
def test_bad_factor_fails(factor):
    with pytest.raises(TcError, match="not a positive number"):
        scale_lengths(SCHEMATIC, factor)


# ---------------------------------------------------------------- the command on stand-in decks

@pytest.fixture
def point(tmp_path, monkeypatch):
    """A run folder as the sign-off lays it out, with stand-in header, cells and benches."""
    folder = tmp_path / "tt_temp_-20_vdd_1.5"
    folder.mkdir()
    shutil.copy(CASES / "fake_header.spice", folder / "header.spice")
    shutil.copy(CASES / "fake_cells.spice", folder / "cells.spice")
    for name in ("dc", "ac"):
        shutil.copy(CASES / f"fake_{name}.sp", tmp_path / f"{name}.sp")
    monkeypatch.setattr(tc, "BENCHES", (("dc", tmp_path / "dc.sp"), ("ac", tmp_path / "ac.sp")))
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_TEMP": "-20",
            "PDK_ROOT": os.environ["PDK_ROOT"]}


def command(environment, capsys):
    """Exit code, figures by name (lists), and stderr of one run of the command."""
    code = tc.main(environment)
    out, err = capsys.readouterr()
    print(out + err)
    figures = {}
    for name, value in bench.figures(out):
        figures.setdefault(name, []).append(value)
    return code, figures, err


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_stand_in_run(point, capsys):
    code, figures, err = command(point, capsys)
    factor = bench.length_scale(-20, bench.library_tc())
    assert code == 0 and err == ""
    assert set(FIGURES) <= set(figures)
    assert figures["length_scale"] == [pytest.approx(factor)]
    assert figures["gain"] == [0.99, 0.995]

    # the benches ran on the scaled copy: 35 kOhm stretched by the factor
    assert figures["rx12_ohm"] == [pytest.approx(35e3 * factor, rel=1e-5)]
    assert figures["idd_ua"] == [pytest.approx(1.5 / (35e3 * factor) * 1e6, rel=1e-5)]
    assert (Path(point["SIGNOFF_DIR"]) / "cells_tc.spice").is_file()


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"])
def test_missing_variable_fails(point, capsys, name):
    del point[name]
    code, figures, err = command(point, capsys)
    assert code != 0 and name in err and not figures


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_file_fails(point, capsys, name):
    Path(point[name]).unlink()
    code, figures, err = command(point, capsys)
    assert code != 0 and "No such file" in err and not figures


def test_missing_folder_fails(point, capsys):
    point["SIGNOFF_DIR"] += "_gone"
    code, _, err = command(point, capsys)
    assert code != 0 and "not a folder" in err


@pytest.mark.parametrize("temp, words", [("warm", "'warm' is not a number"), ("nan", "not a finite number"),
                                         ("85", ".temp -20 against SIGNOFF_TEMP 85")])
def test_bad_temperature_fails(point, capsys, temp, words):
    point["SIGNOFF_TEMP"] = temp
    code, _, err = command(point, capsys)
    assert code != 0 and words in err


def test_header_without_temp_fails(point, capsys):
    edit(Path(point["SIGNOFF_HEADER"]), ".temp -20\n", "")
    code, _, err = command(point, capsys)
    assert code != 0 and "0 .temp lines" in err


def test_netlist_without_the_resistor_stops_the_command(point, capsys):
    edit(Path(point["SIGNOFF_NETLIST"]), "sky130_fd_pr__res_xhigh_po_0p35 L=35", "fake_load")
    code, figures, err = command(point, capsys)
    assert code != 0 and "no res_xhigh_po instance" in err and not figures


@pytest.mark.parametrize("name", ["dc", "ac"])
def test_simulation_error_fails(point, capsys, tmp_path, name):
    edit(tmp_path / f"{name}.sp", "op\n", "op\nlet broken = v(nowhere)\n")
    code, figures, err = command(point, capsys)
    assert code != 0 and f"{name}.sp" in err and "nowhere" in err and not figures


def test_garbled_figure_fails(point, capsys, tmp_path):
    edit(tmp_path / "ac.sp", 'echo "peak_db = 0.1"', 'echo "peak_db = 0.1.2"')
    code, figures, err = command(point, capsys)
    assert code != 0 and "peak_db" in err and not figures


@pytest.mark.parametrize("name", FIGURES)
def test_missing_figure_fails(point, capsys, tmp_path, name):
    for deck in ("dc.sp", "ac.sp"):
        text = (tmp_path / deck).read_text()
        lines = [line for line in text.splitlines() if f'"{name} = ' not in line]
        (tmp_path / deck).write_text("\n".join(lines) + "\n")
    code, figures, err = command(point, capsys)
    assert code != 0 and f"printed no {name}" in err and name not in figures


def test_command_as_the_sign_off_starts_it(point):
    # the sign-off runs it under the system python3 from the project root, without the project installed
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.pop("PYTHONPATH", None)
    done = subprocess.run(["python3", "-m", "noalay.fdccii.tc"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr and "Traceback" not in done.stderr


# ---------------------------------------------------------------- scaled resistor against sky130.lib.spice

VOLTS = 0.1
TEMPS = (-20, 27, 85)


def combined_deck():
    """One deck on the sign-off's models: a resistor scaled for each temperature, measured at each."""
    lines = ["* res_xhigh_po w 0.35 l 35 on the sign-off's models, lengths scaled by the tc bench",
             ngspice.header("tt"), f".temp {TEMPS[0]}"]
    for temp in TEMPS:
        name = f"t{temp}".replace("-", "m")
        instance = f"X{name} n{name} 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=35\n"
        scaled, count = scale_lengths(instance, bench.length_scale(temp, bench.library_tc()))
        assert count == 1
        lines += [f"V{name} n{name} 0 {VOLTS}", scaled.strip()]
    lines.append(".control")
    for temp in TEMPS:
        lines += [f"option temp={temp}", "op", f"echo \"== point {temp}\""]
        for other in TEMPS:
            name = f"t{other}".replace("-", "m")
            lines += [f"let r = -{VOLTS} / i(V{name}) / 1e3", f"echo \"r_{name}_kohm = $&r\""]
    lines += ['echo "== end"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def library_deck(temp):
    """One deck through sky130.lib.spice, with the temperature set before parsing."""
    library = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "ngspice", "sky130.lib.spice")
    return "\n".join([
        f"* res_xhigh_po w 0.35 l 35 through sky130.lib.spice at {temp} C",
        f".temp {temp}",
        f".lib {library} tt",
        f"Vr r0 0 {VOLTS}",
        "Xr r0 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=35",
        ".control", "op", f"echo \"== point {temp}\"",
        f"let r = -{VOLTS} / i(Vr) / 1e3", "echo \"r_kohm = $&r\"", 'echo "== end"', ".endc", ".end"]) + "\n"


def test_scaled_resistor_against_the_library(tmp_path):
    # run the four decks two at a time, one thread each
    decks = {"combined": combined_deck(), **{f"library_{temp}": library_deck(temp) for temp in TEMPS}}
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=2) as pool:
        outputs = dict(zip(decks, pool.map(lambda name: bench.run(decks[name], tmp_path / name, name), decks)))
    print(f"4 ngspice runs, 2 at a time: {time.monotonic() - start:.1f} s")

    combined = ngspice.blocks(outputs["combined"])
    library = {temp: ngspice.blocks(outputs[f"library_{temp}"])[(str(temp),)]["r_kohm"] for temp in TEMPS}
    scaled = {temp: combined[(str(temp),)][f"r_t{temp}_kohm".replace("-", "m")] for temp in TEMPS}
    flat = {temp: combined[(str(temp),)]["r_t27_kohm"] for temp in TEMPS}
    for temp in TEMPS:
        print(f"{temp:4d} C: sign-off models flat {flat[temp]:.3f}, scaled {scaled[temp]:.3f}; "
              f"sky130.lib.spice {library[temp]:.3f} kOhm")

    # the sign-off's models alone hold the body flat, which is why the bench scales lengths at all
    assert max(flat.values()) / min(flat.values()) - 1 < 1e-3

    # The model sets differ by about 29 % in absolute value at tt (the combined body's width term for w < 0.69),
    # so only the ratios to 27 C are compared.
    print(f"27 C: sign-off models / sky130.lib.spice = {scaled[27] / library[27]:.4f}")
    for temp in (-20, 85):
        ours, theirs = scaled[temp] / scaled[27], library[temp] / library[27]
        print(f"{temp} C: R/R(27 C) scaled {ours:.5f}, sky130.lib.spice {theirs:.5f}, "
              f"difference {100 * (ours / theirs - 1):+.3f} %")
        assert ours == pytest.approx(theirs, rel=0.01)


@pytest.mark.xfail(strict=True, reason="the bench stretches the drawn length, and the model's capacitance to substrate "
                   "follows it (w by l + 2.08 um), so at 85 C a w 0.35, l 35 resistor loses about 7 % of it; "
                   "only the body's resistance should change")
def test_scaled_resistor_keeps_its_capacitance(tmp_path):
    factor = bench.length_scale(85, bench.library_tc())
    scaled, _ = scale_lengths("Xhot nhot nhot 0 sky130_fd_pr__res_xhigh_po_0p35 l=35\n", factor)
    deck = "\n".join([
        "* capacitance to substrate of a drawn and a scaled res_xhigh_po, both ends on one node",
        ngspice.header("tt"), ".temp 85",
        "Vdrawn ndrawn 0 dc 0 ac 1", "Xdrawn ndrawn ndrawn 0 sky130_fd_pr__res_xhigh_po_0p35 l=35",
        "Vhot nhot 0 dc 0 ac 1", scaled.strip(),
        ".control", "ac lin 1 1meg 1meg", 'echo "== point 85"',
        "let c = -imag(i(Vdrawn)) / (2 * pi * 1e6) * 1e15", 'echo "drawn_ff = $&c"',
        "let c = -imag(i(Vhot)) / (2 * pi * 1e6) * 1e15", 'echo "scaled_ff = $&c"',
        'echo "== end"', ".endc", ".end"]) + "\n"
    found = ngspice.blocks(bench.run(deck, tmp_path, "cap"))[("85",)]
    print(f"85 C: drawn {found['drawn_ff']:.3f} fF, scaled by {factor:.5f}: {found['scaled_ff']:.3f} fF")
    assert found["scaled_ff"] == pytest.approx(found["drawn_ff"], rel=0.01)
