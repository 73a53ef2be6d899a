"""Settle time of the startup bench from synthetic traces; a wrong end state or a missed start gives 20 us"""
import importlib.util
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from noalay.fdccii import settle

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "startup"
TABLE = CASES / "expected.csv"

spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)

# state held at each window's end: column, words of its reason, tolerance, relative or absolute
HELD = [("idd_ua", "supply current", 0.03, "relative"), ("nb_v", "NB ", 0.0015, "absolute"),
        ("nbb_v", "NBB ", 0.0015, "absolute"), ("load_a_v", "half a's current", 0.03, "relative"),
        ("load_b_v", "half b's current", 0.03, "relative"), ("e_v", "E ", 0.0015, "absolute"),
        ("f_v", "F ", 0.0015, "absolute"), ("drive_et_v", "ET's drive", 0.0015, "absolute"),
        ("drive_ft_v", "FT's drive", 0.0015, "absolute"), ("vx12_v", "VX12", 0.001, "absolute")]
SETTLE_FIGURES = ("settle_power_us", "settle_high_us", "settle_low_us", "startup_us", "recovery_us", "settle_us")


def run(trace, op="op_good.txt", corner="tt", table=TABLE, capsys=None):
    """Exit code, figures by name, and what went to stderr"""
    code = settle.main(["--op", str(CASES / op), "--trace", str(CASES / trace), "--table", str(table),
                        "--corner", corner, "--vdd", "1.5", "--temp", "27"])
    out, err = capsys.readouterr()
    print(out + err)
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, err


def write_trace(folder, note, table):
    path = folder / "trace.txt"
    path.write_text(make_cases.trace_text(note, table))
    return path


def test_cases_are_current():
    # rebuild every generated case in memory and compare with the files
    for name, text in make_cases.cases().items():
        print("case", name)
        assert (CASES / name).read_text() == text, f"{name} differs from make_cases.py; run it again"


def test_good_part(capsys):
    # worked out from the key points in make_cases.py
    code, figures, err = run("good.txt", capsys=capsys)
    assert code == 0 and err == ""
    assert figures["settle_power_us"] == pytest.approx(3.5 + 20 / 25)
    assert figures["settle_high_us"] == pytest.approx(3.5 + 1.5 * 4 / 8)
    assert figures["settle_low_us"] == pytest.approx(2.5 + 0.5 * 10 / 11, abs=1e-3)
    assert figures["startup_us"] == pytest.approx(4.3)
    assert figures["recovery_us"] == pytest.approx(4.25)
    assert figures["settle_us"] == pytest.approx(4.3)
    assert figures["op_vcm_v"] == pytest.approx(0.75)
    assert figures["op_idd_ua"] == pytest.approx(150)
    assert figures["op_nb_v"] == pytest.approx(0.58)
    assert figures["op_nbb_v"] == pytest.approx(0.59)


@pytest.mark.parametrize("trace, start, other, kept", [
    ("latched_high.txt", "high", "startup_us", 4.3), ("latched_zero.txt", "power", "recovery_us", 4.25)])
def test_latched_part_misses(trace, start, other, kept, capsys):
    code, figures, err = run(trace, capsys=capsys)
    assert code == 0
    assert figures[f"settle_{start}_us"] == 20
    assert figures["startup_us" if start == "power" else "recovery_us"] == 20
    assert figures[other] == pytest.approx(kept)
    assert figures["settle_us"] == 20
    assert f"{start} start missed: X common mode still outside the band" in err


def test_every_reason_of_a_miss_is_named(tmp_path, capsys):
    # X held at VDD after the high start and NBB off at that window's end: both are named
    trace = write_trace(tmp_path, "X latched high, NBB 0.5 V low", make_cases.rows(stuck=(12.5, 24.5, 1.5),
                                                                                  held=[("high", "nbb_v", -0.5)]))
    code, figures, err = run(trace, capsys=capsys)
    assert code == 0
    assert figures["settle_high_us"] == 20 and figures["settle_us"] == 20
    assert "high start missed: X common mode still outside the band" in err
    assert "high start missed: NBB " in err


def test_dead_part_misses(capsys):
    code, figures, err = run("dead.txt", op="op_dead.txt", capsys=capsys)
    assert code == 0
    assert all(figures[name] == 20 for name in SETTLE_FIGURES)
    for label in ("VCM", "NB", "NBB", "supply current"):
        assert f"wrong end state: {label} " in err


def test_dead_trace_against_a_good_op_fails(capsys):
    # the switches would have pulled even a dead part's X to the supply, so a flat trace is a broken bench
    code, figures, err = run("dead.txt", capsys=capsys)
    assert code != 0 and figures == {}
    assert "the bench did not force it there" in err


@pytest.mark.parametrize("window", ["power", "high", "low"])
@pytest.mark.parametrize("moment, passes", [(9.5, True), (9.95, True), (10.05, False)])
def test_settle_near_the_window_end(window, moment, passes, capsys):
    # 2 us of the 12 us window must lie in the band after the crossing
    code, figures, err = run(f"settle_{window}_{moment:g}.txt", capsys=capsys)
    assert code == 0
    summary = "startup_us" if window == "power" else "recovery_us"
    if passes:
        assert err == ""
        assert figures[f"settle_{window}_us"] == pytest.approx(moment)
        assert figures[summary] == pytest.approx(moment)
        assert figures["settle_us"] == pytest.approx(moment)
    else:
        assert figures[f"settle_{window}_us"] == 20 and figures[summary] == 20 and figures["settle_us"] == 20
        assert f"{window} start missed: inside the band only from" in err


@pytest.mark.parametrize("trace, start, passes", [
    ("x_above_inside.txt", "high", True), ("x_above_outside.txt", "high", False),
    ("z_below_inside.txt", "low", True), ("z_below_outside.txt", "low", False)])
def test_band_edges(trace, start, passes, capsys):
    code, figures, _ = run(trace, capsys=capsys)
    assert code == 0
    assert (figures[f"settle_{start}_us"] < 10) == passes
    assert (figures["settle_us"] < 10) == passes


@pytest.mark.parametrize("corner, passes", [
    ("op_vcm_21mv_above", False), ("op_vcm_21mv_below", False), ("op_vcm_19mv_above", True), ("op_vcm_19mv_below", True),
    ("op_nb_21mv_above", False), ("op_nb_21mv_below", False), ("op_nb_19mv_above", True), ("op_nb_19mv_below", True),
    ("op_nbb_21mv_above", False), ("op_nbb_21mv_below", False), ("op_nbb_19mv_above", True), ("op_nbb_19mv_below", True),
    ("op_idd_21pct_above", False), ("op_idd_21pct_below", False), ("op_idd_19pct_above", True), ("op_idd_19pct_below", True)])
def test_op_against_table(corner, passes, capsys):
    code, figures, err = run("good.txt", corner=corner, capsys=capsys)
    assert code == 0
    assert figures["settle_us"] == (pytest.approx(4.3) if passes else 20)
    assert ("wrong end state" in err) != passes
    label = {"vcm": "VCM ", "nb": "NB ", "nbb": "NBB ", "idd": "supply current "}[corner.split("_")[1]]
    assert (f"wrong end state: {label}" in err) != passes


@pytest.mark.parametrize("op, says", [("op_x_11mv.txt", "X common mode"), ("op_x_9mv.txt", ""),
                                      ("op_z_11mv.txt", "Z common mode"), ("op_z_9mv.txt", "")])
def test_op_common_modes_against_vcm(op, says, capsys):
    code, figures, err = run("good.txt", op=op, capsys=capsys)
    assert code == 0
    if says:
        assert all(figures[name] == 20 for name in SETTLE_FIGURES)
        assert f"wrong end state: {says}" in err
    else:
        assert figures["settle_us"] < 10 and err == ""


@pytest.mark.parametrize("corner, passes, says", [("ss", True, ""), ("ss_rclow", False, "NB 0.5800 V at the .op, 0.6100 V"),
                                                   ("ff", False, "VCM 0.7500 V at the .op, 0.7200 V"), ("ff_rchigh", True, "")])
def test_table_by_corner_name(corner, passes, says, capsys):
    # ss and ss_rclow, ff and ff_rchigh share a process and a point but not a row
    code, figures, err = run("good.txt", corner=corner, capsys=capsys)
    assert code == 0
    assert (figures["settle_us"] < 10) == passes
    assert says in err


@pytest.mark.parametrize("window", ["power", "high", "low"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("column, label", [(column, label) for column, label, *_ in HELD if column != "vx12_v"])
def test_state_five_percent_off_misses(window, sign, column, label, tmp_path, capsys):
    # one quantity 5 % off the .op's value from 8 us into the window to its end
    offset = sign * 0.05 * make_cases.OP[column]
    trace = write_trace(tmp_path, f"{column} {offset:+.4g} in the {window} window",
                        make_cases.rows(held=[(window, column, offset)]))
    code, figures, err = run(trace, capsys=capsys)
    assert code == 0
    assert figures[f"settle_{window}_us"] == 20 and figures["settle_us"] == 20
    assert f"{window} start missed: {label}" in err
    assert err.count("missed") == 1


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("amount, passes", [(1.0333, False), (0.9333, True)])
@pytest.mark.parametrize("index", range(len(HELD)))
def test_state_limits(index, amount, passes, sign, tmp_path, capsys):
    # just past (1.033 x) and just inside (0.933 x) each tolerance, in turn in each window
    column, label, tolerance, kind = HELD[index]
    window = ("power", "high", "low")[index % 3]
    offset = sign * amount * tolerance * (make_cases.OP[column] if kind == "relative" else 1.0)
    trace = write_trace(tmp_path, f"{column} {offset:+.4g} in the {window} window",
                        make_cases.rows(held=[(window, column, offset)]))
    code, figures, err = run(trace, capsys=capsys)
    assert code == 0
    if passes:
        assert err == ""
        assert figures["settle_us"] == pytest.approx(4.3)
    else:
        assert figures[f"settle_{window}_us"] == 20 and figures["settle_us"] == 20
        assert f"{window} start missed: {label}" in err


@pytest.mark.parametrize("trace, passes", [("ringing_inside.txt", True), ("ringing_outside.txt", False)])
def test_supply_current_averaged_at_window_end(trace, passes, capsys):
    # the source's current alternates from step to step in a trapezoidal transient; its mean is held
    code, figures, err = run(trace, capsys=capsys)
    assert code == 0
    assert (figures["settle_low_us"] < 10) == passes
    assert ("low start missed: supply current" in err) != passes


@pytest.mark.parametrize("trace, times, recovery, worst", [
    ("order_power_high_low_2_5_3.txt", (2.0, 5.0, 3.0), 5.0, 5.0),
    ("order_power_high_low_5_2_3.txt", (5.0, 2.0, 3.0), 3.0, 5.0),
    ("order_power_high_low_2_3_5.txt", (2.0, 3.0, 5.0), 5.0, 5.0)])
def test_worst_start_in_any_order(trace, times, recovery, worst, capsys):
    code, figures, _ = run(trace, capsys=capsys)
    assert code == 0
    for name, expected in zip(("power", "high", "low"), times):
        assert figures[f"settle_{name}_us"] == pytest.approx(expected)
    assert figures["startup_us"] == pytest.approx(times[0])
    assert figures["recovery_us"] == pytest.approx(recovery)
    assert figures["settle_us"] == pytest.approx(worst)


@pytest.mark.parametrize("trace, op, corner, table, says", [
    ("absent.txt", "op_good.txt", "tt", TABLE, "absent.txt: No such file"),
    ("good.txt", "absent.txt", "tt", TABLE, "absent.txt: No such file"),
    ("good.txt", "op_good.txt", "tt", CASES / "absent.csv", "absent.csv: No such file"),
    ("no_zcm.txt", "op_good.txt", "tt", TABLE, "no column zcm_v"),
    ("good.txt", "op_no_nbb.txt", "tt", TABLE, "no column nbb_v"),
    ("garbled.txt", "op_good.txt", "tt", TABLE, "'7.52000000e-O1' is not a number"),
    ("nan.txt", "op_good.txt", "tt", TABLE, "not a finite number"),
    ("short_row.txt", "op_good.txt", "tt", TABLE, "3 values under 13 columns"),
    ("backwards.txt", "op_good.txt", "tt", TABLE, "time goes back"),
    ("truncated.txt", "op_good.txt", "tt", TABLE, "before the low window's end"),
    ("no_move.txt", "op_good.txt", "tt", TABLE, "starts the high window 0.0 mV from the .op"),
    ("wrong_side.txt", "op_good.txt", "tt", TABLE, "starts the high window -752.0 mV from the .op"),
    ("good.txt", "op_two_rows.txt", "tt", TABLE, "2 rows"),
    ("good.txt", "op_good.txt", "sf", TABLE, "no row for sf 1.5 V 27 C"),
    ("good.txt", "op_good.txt", "twice", TABLE, "2 rows for twice"),
    ("good.txt", "op_good.txt", "tt", CASES / "expected_garbled.csv", "'15O' is not a number"),
    ("good.txt", "op_good.txt", "tt", CASES / "expected_no_nbb.csv", "no column nbb_v"),
    ("good.txt", "op_good.txt", "tt", CASES / "expected_process.csv", "no column corner, nb_v, nbb_v"),
    ("good.txt", "op_good.txt", "tt", CASES / "expected_order.csv", "not corner,vdd,temp,vcm_v,idd_ua,nb_v,nbb_v")])
def test_unreadable_input_fails(trace, op, corner, table, says, capsys):
    code, figures, err = run(trace, op=op, corner=corner, table=table, capsys=capsys)
    assert code != 0
    assert figures == {}
    assert says in err


def test_table_holds_every_start_up_point():
    # each corner and point of the locked table's start-up rows has exactly one row in the bench's table
    limits = tomllib.loads((ROOT / "signoff" / "fdccii.limits.toml").read_text())
    rows = [row for row in limits["spec"] if row["figure"] == "startup.settle_us"]
    assert rows, "no start-up row in the locked table"
    points = 0
    for row in rows:
        for corner in row["corners"]:
            for vdd in row["at"]["vdd"]:
                for temp in row["at"]["temp"]:
                    expected = settle.read_expected(ROOT / settle.TABLE, corner, vdd, temp)
                    assert set(expected) == {"vdd", "temp", "vcm_v", "idd_ua", "nb_v", "nbb_v"}
                    points += 1
    print(f"{points} points in {settle.TABLE}")
    assert points == 31


def test_post_script_from_signoff_environment(tmp_path):
    # the way signoff calls it: no arguments, its variables, the table under the project's root
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    shutil.copy(CASES / "op_good.txt", run_folder / settle.OP_FILE)
    shutil.copy(CASES / "good.txt", run_folder / settle.TRACE_FILE)
    (tmp_path / "benches").mkdir()
    shutil.copy(TABLE, tmp_path / settle.TABLE)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"PYTHONPATH": str(ROOT), "SIGNOFF_DIR": str(run_folder), "SIGNOFF_CORNER": "tt",
                    "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.5", "SIGNOFF_TEMP": "27.0"}

    # -S leaves out site-packages, as the system python3 has no numpy
    done = subprocess.run([sys.executable, "-S", "-m", "noalay.fdccii.settle"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "settle_us = 4.300" in done.stdout.splitlines()

    # the corner's name picks the row, not its process
    environment["SIGNOFF_CORNER"] = "ss_rclow"
    environment["SIGNOFF_PROCESS"] = "ss"
    done = subprocess.run([sys.executable, "-S", "-m", "noalay.fdccii.settle"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "settle_us = 20" in done.stdout.splitlines()
    assert "wrong end state: NB " in done.stderr

    # without SIGNOFF_CORNER or SIGNOFF_DIR there is nothing to look up or read
    for variable in ("SIGNOFF_CORNER", "SIGNOFF_DIR"):
        missing = {key: value for key, value in environment.items() if key != variable}
        done = subprocess.run([sys.executable, "-S", "-m", "noalay.fdccii.settle"], cwd=tmp_path, env=missing,
                              capture_output=True, text=True)
        print(done.stdout + done.stderr)
        assert done.returncode != 0 and done.stdout == ""
        assert variable in done.stderr
