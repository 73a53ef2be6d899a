"""Planted faults: each patch changes the layout and a check catches it"""
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from noalay.checks.geometry import check_cell, check_ring
from noalay.tech.sky130.layers import gds_layer

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


def gate_count(gds_path):
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.top_cells()[0]

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*gds_layer(name))))

    return (region("poly") & region("diff")).merged().count()


def build_copy(tmp_path, patch, cell):
    """Build one cell from a copy of the package, with the patch applied when given."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "noalay", copy / "noalay", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        print(f"applying {patch.name}")
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    subprocess.run([sys.executable, "-m", "noalay.build", "--out", "out", cell], cwd=copy, check=True,
                   capture_output=True)
    return copy / "out"


@pytest.mark.parametrize("cell", ["mirror_1to4_s", "mirror_1to4_l"])
def test_drop_dummy_loses_a_gate_and_fails_dummy_count(tmp_path, cell):
    clean = build_copy(tmp_path / "clean", None, cell)
    broken = build_copy(tmp_path / "broken", FAULTS / "drop_dummy.patch", cell)

    # one gate fewer in each row of the GDS, the SPICE unchanged
    rows = 2 if cell.endswith("_l") else 1
    assert gate_count(broken / "gds" / f"{cell}.gds") == gate_count(clean / "gds" / f"{cell}.gds") - rows
    assert (broken / "spice" / f"{cell}.spice").read_text() == (clean / "spice" / f"{cell}.spice").read_text()

    # run the check on both
    results = {r.name: r for r in check_cell(clean / "gds" / f"{cell}.gds", clean / "spice" / f"{cell}.spice", cell)}
    assert all(r.passed for r in results.values())
    results = {r.name: r for r in check_cell(broken / "gds" / f"{cell}.gds", broken / "spice" / f"{cell}.spice", cell)}
    assert not results["dummies"].passed
    assert "dummies FAIL dummy count wrong" in results["dummies"].line()
    # L 0.5 um asks 8 dummies a side, L 4 um two
    asked = 2 * rows * (8 if cell.endswith("_s") else 2)
    assert f"the rule asks {asked}" in results["dummies"].text


def tap_loops(gds_path):
    """Hole counts of the merged tap polygons, and the area of licon on neither tap, diffusion nor poly."""
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.top_cells()[0]

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*gds_layer(name)))).merged()

    taps = region("tap")
    stray = region("licon1") - taps - region("diff") - region("poly")
    return [polygon.holes() for polygon in taps.each()], stray.area()


@pytest.mark.parametrize("cell", ["ptap_ring_s", "nwell_ring_s"])
def test_open_ring_leaves_no_tap_loop_and_fails_ring_check(tmp_path, cell):
    clean = build_copy(tmp_path / "clean", None, cell)
    broken = build_copy(tmp_path / "broken", FAULTS / "open_ring.patch", cell)

    # a loop with one hole in the clean tap, none in the broken one, every contact still landed
    assert tap_loops(clean / "gds" / f"{cell}.gds") == ([1], 0)
    assert tap_loops(broken / "gds" / f"{cell}.gds") == ([0], 0)
    assert (broken / "spice" / f"{cell}.spice").read_text() == (clean / "spice" / f"{cell}.spice").read_text()

    # run the check on both
    results = check_ring(clean / "gds" / f"{cell}.gds", cell)
    print("\n".join(r.line() for r in results))
    assert all(r.passed for r in results)
    results = {r.name: r for r in check_ring(broken / "gds" / f"{cell}.gds", cell)}
    print(results["ring"].line())
    assert not results["ring"].passed
    assert "ring FAIL ring open" in results["ring"].line()


def test_patch_says_it_is_deliberate():
    for patch in FAULTS.glob("*.patch"):
        assert "deliberate test bug" in patch.read_text().splitlines()[0].lower(), patch.name


def netlist_copy(tmp_path, patch):
    """The conveyor's netlist from a copy of the package, with the patch applied when given."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "noalay", copy / "noalay", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        print(f"applying {patch.name}")
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    subprocess.run([sys.executable, "-m", "noalay.fdccii.netlist", "--out", "fdccii.spice"], cwd=copy, check=True,
                   capture_output=True)
    return (copy / "fdccii.spice").read_text().splitlines()


def test_no_startup_drops_the_start_up_device_alone(tmp_path):
    clean = netlist_copy(tmp_path / "clean", None)
    broken = netlist_copy(tmp_path / "broken", FAULTS / "no_startup.patch")

    # the device line and its comment go, nothing else changes
    gone = [line for line in clean if line not in broken]
    assert gone == ["* mstart: start-up device, lifts rb1", "Xmstart VDD rs rb1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1"]
    assert [line for line in broken if line not in clean] == []
    assert len(broken) == len(clean) - 2


def trim_deck(netlist, codes):
    """A follower at VY12 = 0 on the given netlist, VX12 in mV printed at each trim code."""
    from noalay.sim import ngspice

    nodesets = [line for line in (ROOT / "benches" / "dc.sp").read_text().splitlines()
                if line.startswith(".nodeset") and "xf." in line]
    lines = ["* trim fault check", ngspice.header("tt", "nom", "nom"), ".temp 27", ".param vdd=1.5",
             f".include {netlist}",
             "Vdd_f vdd_f 0 {vdd}",
             "Xf vdd_f 0 cm_f cm_f x1_f x2_f z1_f z2_f vcm_f t4 t3 t2 t1 t0 fdccii",
             *(f"Vt{bit} t{bit} 0 0" for bit in range(5)),
             "Ecm_f cm_f 0 vcm_f 0 1", "Rx_f x1_f x2_f 10k", "Vz1_f cm_f z1_f 0", "Vz2_f cm_f z2_f 0",
             *nodesets, ".option rshunt=1e12", ".control", "set numdgt=8"]
    for code in codes:
        lines += [f"alter Vt{bit} dc={1.5 if code >> bit & 1 else 0}" for bit in range(5)]
        lines += ["op", "let vx_mv = 1000 * (v(x1_f) - v(x2_f))", f'echo "code {code} vx_mv $&vx_mv"']
    return "\n".join(lines + [".endc", ".end", ""])


def trim_readings(tmp_path, patch, codes):
    """VX12 in mV at each code, on the netlist of a copy with the patch applied."""
    from noalay.sim import ngspice

    lines = netlist_copy(tmp_path, patch)
    path = tmp_path / "fdccii.spice"
    path.write_text("\n".join(lines) + "\n")
    out = ngspice.run(trim_deck(path, codes), tmp_path / "run", "trim")
    found = {}
    for line in out.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "code" and words[2] == "vx_mv":
            found[int(words[1])] = float(words[3])
    assert sorted(found) == sorted(codes), f"readings for codes {sorted(found)} of {sorted(codes)}"
    print(", ".join(f"code {code}: {found[code]:.2f} mV" for code in codes))
    return found


def test_m3_double_width_doubles_m3_alone_and_leaves_the_trim_range(tmp_path):
    clean = netlist_copy(tmp_path / "clean", None)
    broken = netlist_copy(tmp_path / "broken", FAULTS / "m3_double_width.patch")

    # M3 of both halves at W = 6, every other line as it was
    changed = [line for line in broken if line not in clean]
    assert sorted(line.split()[0] for line in changed) == ["Xm3a", "Xm3b"]
    assert all("W=6 L=8" in line for line in changed)
    assert len(broken) == len(clean)

    # VX12 beyond the DAC's reach at both ends of the code
    readings = trim_readings(tmp_path / "sim", FAULTS / "m3_double_width.patch", [0, 31])
    assert min(abs(readings[0]), abs(readings[31])) > 30
    assert readings[0] * readings[31] > 0


def test_trim_msb_open_cuts_b4_and_leaves_the_upper_codes_short(tmp_path):
    clean = netlist_copy(tmp_path / "clean", None)
    broken = netlist_copy(tmp_path / "broken", FAULTS / "trim_msb_open.patch")

    # only the array's instance changes, its B4 drain on a node nothing else touches
    changed = [line for line in broken if line not in clean]
    assert [line.split()[0] for line in changed] == ["Xtrim"]
    assert changed[0].split()[5] == "uB4_open"
    assert sum(line.split().count("uB4_open") for line in broken if not line.startswith("*")) == 1

    # TRIM4 moves VX12 by the MSB on the clean part, by nothing on the broken one
    good = trim_readings(tmp_path / "good", None, [15, 16, 31])
    bad = trim_readings(tmp_path / "bad", FAULTS / "trim_msb_open.patch", [15, 16, 31])
    assert 1.5 < good[16] - good[15] < 2.5
    assert abs(bad[31] - bad[15]) < 0.1
    assert bad[16] < bad[15] - 25
