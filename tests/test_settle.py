"""Settle time of the startup bench from synthetic traces; a wrong end state or a missed start gives 20 us"""
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from noalay.fdccii import settle

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "startup"
TABLE = CASES / "expected.csv"


def run(trace, op="op_good.txt", process="tt", table=TABLE, capsys=None):
    """Exit code, figures by name, and what went to stderr"""
    code = settle.main(["--op", str(CASES / op), "--trace", str(CASES / trace), "--table", str(table),
                        "--process", process, "--vdd", "1.5", "--temp", "27"])
    out, err = capsys.readouterr()
    print(out + err)
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, err


def test_cases_are_current():
    # rebuild every generated case in memory and compare with the files
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name, text in module.cases().items():
        print("case", name)
        assert (CASES / name).read_text() == text, f"{name} differs from make_cases.py; run it again"


def test_good_part(capsys):
    # worked out from the key points in make_cases.py
    code, figures, err = run("good.txt", capsys=capsys)
    assert code == 0 and err == ""
    assert figures["settle_power_us"] == pytest.approx(3.5 + 20 / 25)
    assert figures["settle_high_us"] == pytest.approx(3.5 + 1.5 * 4 / 8)
    assert figures["settle_low_us"] == pytest.approx(2.5 + 0.5 * 10 / 11, abs=1e-3)
    assert figures["settle_us"] == pytest.approx(4.3)
    assert figures["op_vcm_v"] == pytest.approx(0.75)
    assert figures["op_idd_ua"] == pytest.approx(150)


@pytest.mark.parametrize("trace, start", [("latched_high.txt", "high"), ("latched_zero.txt", "power")])
def test_latched_part_misses(trace, start, capsys):
    code, figures, err = run(trace, capsys=capsys)
    assert code == 0
    assert figures[f"settle_{start}_us"] == 20
    assert figures["settle_us"] == 20
    assert f"{start} start missed" in err


def test_dead_part_misses(capsys):
    code, figures, err = run("dead.txt", op="op_dead.txt", capsys=capsys)
    assert code == 0
    assert figures["settle_us"] == 20
    assert "wrong end state" in err and "VCM" in err and "supply current" in err


def test_dead_trace_against_a_good_op_fails(capsys):
    # the switches would have pulled even a dead part's X to the supply, so a flat trace is a broken bench
    code, figures, err = run("dead.txt", capsys=capsys)
    assert code != 0 and figures == {}
    assert "the bench did not force it there" in err


@pytest.mark.parametrize("trace, expected", [("edge_inside.txt", 8.95), ("edge_past.txt", 20)])
def test_window_edge(trace, expected, capsys):
    code, figures, _ = run(trace, capsys=capsys)
    assert code == 0
    assert figures["settle_power_us"] == pytest.approx(expected)
    assert figures["settle_us"] == pytest.approx(expected)


@pytest.mark.parametrize("trace, start, passes", [
    ("x_above_inside.txt", "high", True), ("x_above_outside.txt", "high", False),
    ("z_below_inside.txt", "low", True), ("z_below_outside.txt", "low", False)])
def test_band_edges(trace, start, passes, capsys):
    code, figures, _ = run(trace, capsys=capsys)
    assert code == 0
    assert (figures[f"settle_{start}_us"] < 10) == passes
    assert (figures["settle_us"] < 10) == passes


@pytest.mark.parametrize("process, passes", [
    ("op_vcm_21mv_above", False), ("op_vcm_21mv_below", False), ("op_vcm_19mv_above", True), ("op_vcm_19mv_below", True),
    ("op_idd_21pct_above", False), ("op_idd_21pct_below", False), ("op_idd_19pct_above", True), ("op_idd_19pct_below", True)])
def test_op_against_table(process, passes, capsys):
    code, figures, err = run("good.txt", process=process, capsys=capsys)
    assert code == 0
    assert figures["settle_us"] == (pytest.approx(4.3) if passes else 20)
    assert ("wrong end state" in err) != passes


@pytest.mark.parametrize("op, says", [("op_x_11mv.txt", "X common mode"), ("op_x_9mv.txt", ""), ("op_z_11mv.txt", "Z common mode")])
def test_op_common_modes_against_vcm(op, says, capsys):
    code, figures, err = run("good.txt", op=op, capsys=capsys)
    assert code == 0
    if says:
        assert figures["settle_us"] == 20
        assert f"wrong end state: {says}" in err
    else:
        assert figures["settle_us"] < 10 and err == ""


@pytest.mark.parametrize("trace, start, passes", [
    ("current_19_high.txt", "low", True), ("current_21_high.txt", "low", False), ("current_21_low.txt", "high", False)])
def test_current_at_window_end(trace, start, passes, capsys):
    code, figures, err = run(trace, capsys=capsys)
    assert code == 0
    assert (figures[f"settle_{start}_us"] < 10) == passes
    assert ("supply current" in err) != passes


@pytest.mark.parametrize("trace, times, worst", [
    ("order_power_high_low_2_5_3.txt", (2.0, 5.0, 3.0), 5.0), ("order_power_high_low_5_2_3.txt", (5.0, 2.0, 3.0), 5.0),
    ("order_power_high_low_2_3_5.txt", (2.0, 3.0, 5.0), 5.0)])
def test_worst_start_in_any_order(trace, times, worst, capsys):
    code, figures, _ = run(trace, capsys=capsys)
    assert code == 0
    for name, expected in zip(("power", "high", "low"), times):
        assert figures[f"settle_{name}_us"] == pytest.approx(expected)
    assert figures["settle_us"] == pytest.approx(worst)


@pytest.mark.parametrize("trace, op, process, table, says", [
    ("absent.txt", "op_good.txt", "tt", TABLE, "absent.txt: No such file"),
    ("good.txt", "absent.txt", "tt", TABLE, "absent.txt: No such file"),
    ("good.txt", "op_good.txt", "tt", CASES / "absent.csv", "absent.csv: No such file"),
    ("no_zcm.txt", "op_good.txt", "tt", TABLE, "no column zcm_v"),
    ("garbled.txt", "op_good.txt", "tt", TABLE, "'7.52000000e-O1' is not a number"),
    ("nan.txt", "op_good.txt", "tt", TABLE, "not a finite number"),
    ("short_row.txt", "op_good.txt", "tt", TABLE, "3 values under 4 columns"),
    ("backwards.txt", "op_good.txt", "tt", TABLE, "time goes back"),
    ("truncated.txt", "op_good.txt", "tt", TABLE, "before the low window's end"),
    ("no_move.txt", "op_good.txt", "tt", TABLE, "starts the high window 0.0 mV from the .op"),
    ("wrong_side.txt", "op_good.txt", "tt", TABLE, "starts the high window -752.0 mV from the .op"),
    ("good.txt", "op_two_rows.txt", "tt", TABLE, "2 rows"),
    ("good.txt", "op_good.txt", "ss", TABLE, "no row for ss 1.5 V 27 C"),
    ("good.txt", "op_good.txt", "twice", TABLE, "2 rows for twice"),
    ("good.txt", "op_good.txt", "tt", CASES / "expected_garbled.csv", "'15O' is not a number"),
    ("good.txt", "op_good.txt", "tt", CASES / "expected_no_idd.csv", "no column idd_ua")])
def test_unreadable_input_fails(trace, op, process, table, says, capsys):
    code, figures, err = run(trace, op=op, process=process, table=table, capsys=capsys)
    assert code != 0
    assert figures == {}
    assert says in err


def test_post_script_from_signoff_environment(tmp_path):
    # the way signoff calls it: no arguments, its variables, the table under the project's root
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    shutil.copy(CASES / "op_good.txt", run_folder / settle.OP_FILE)
    shutil.copy(CASES / "good.txt", run_folder / settle.TRACE_FILE)
    (tmp_path / "benches").mkdir()
    shutil.copy(TABLE, tmp_path / settle.TABLE)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"PYTHONPATH": str(ROOT), "SIGNOFF_DIR": str(run_folder), "SIGNOFF_PROCESS": "tt",
                    "SIGNOFF_VDD": "1.5", "SIGNOFF_TEMP": "27.0"}

    # -S leaves out site-packages, as the system python3 has no numpy
    done = subprocess.run([sys.executable, "-S", "-m", "noalay.fdccii.settle"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "settle_us = 4.300" in done.stdout.splitlines()

    # without SIGNOFF_DIR there is nothing to read
    del environment["SIGNOFF_DIR"]
    done = subprocess.run([sys.executable, "-S", "-m", "noalay.fdccii.settle"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode != 0 and done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr
