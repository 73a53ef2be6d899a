"""The trim calibration: search, transfer figures, session reader and guards"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from noalay.fdccii import calibrate, settle
from noalay.fdccii.calibrate import CalibrateError, search, transfer
from noalay.sim import ngspice

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
LSB = 2e-3
ROW = 1.5e-3   # offset_trimmed's limit


def linear(offset, lsb=LSB, changes=None):
    """VX12 of a synthetic trim, offset at mid-scale, with given codes changed; and a record of the codes asked."""
    asked = []

    def measure(code):
        asked.append(code)
        return (changes or {}).get(code, offset + lsb * (code - calibrate.MID))
    return measure, asked


# ---------------------------------------------------------------- search

@pytest.mark.parametrize("offset, end", [(33.6e-3, 0), (-31.6e-3, 31)])
def test_offset_past_the_range_ends_at_the_end_and_fails_the_row(offset, end):
    measure, asked = linear(offset)
    code, readings = search(measure)
    print(f"offset {offset * 1e3:+.1f} mV: code {code}, {abs(readings[code]) * 1e3:.3f} mV left, codes {asked}")
    assert code == end
    assert abs(readings[code]) > ROW


@pytest.mark.parametrize("offset, end", [(31.5e-3, 0), (-29.5e-3, 31)])
def test_offset_just_inside_the_range_leaves_half_an_lsb(offset, end):
    measure, asked = linear(offset)
    code, readings = search(measure)
    print(f"offset {offset * 1e3:+.1f} mV: code {code}, {abs(readings[code]) * 1e3:.3f} mV left, codes {asked}")
    assert code == end
    assert abs(readings[code]) <= LSB / 2


def test_first_trial_is_mid_scale_and_no_code_is_measured_twice():
    measure, asked = linear(5e-3)
    code, readings = search(measure)
    print(f"codes asked {asked}, code {code}")
    assert asked[0] == calibrate.MID
    assert len(asked) == len(set(asked)) == len(readings)
    assert readings[calibrate.MID] == pytest.approx(5e-3)


@pytest.mark.parametrize("changes, best", [
    # the SAR ends at 13; the smaller |VX12| is on the lower side, then on the upper side
    ({12: -0.4e-3, 13: -1.5e-3, 14: 1.9e-3}, 12),
    ({12: -3.5e-3, 13: -1.5e-3, 14: 0.6e-3}, 14),
])
def test_unequal_neighbours_pick_the_least(changes, best):
    measure, asked = linear(5e-3, changes=changes)
    code, readings = search(measure)
    print(f"codes asked {asked}, readings near 13 {[readings.get(c) for c in (12, 13, 14)]}, code {code}")
    assert 12 in readings and 14 in readings
    assert code == best


def test_exact_tie_takes_the_code_nearer_mid_scale_then_the_lower():
    # a tie between 13 and 14: 14 is nearer 16
    measure, _ = linear(0.0, changes={12: -3e-3, 13: -1e-3, 14: 1e-3})
    code, _ = search(measure)
    print("tie of 13 and 14:", code)
    assert code == 14

    # the SAR ends at 16, and 15 and 17 tie at the same distance: the lower
    measure, _ = linear(0.0, changes={16: -2e-3, 15: -1e-3, 17: 1e-3})
    code, _ = search(measure)
    print("tie of 15 and 17:", code)
    assert code == 15


def test_flat_trim_ends_at_an_end_with_the_offset_unchanged():
    # the TRIM pins reach nothing: every code reads the same
    for offset in (22e-3, -22e-3):
        code, readings = search(lambda code: offset)
        print(f"flat at {offset * 1e3:+g} mV: code {code}, codes {sorted(readings)}")
        assert set(readings.values()) == {offset}
        assert abs(readings[code]) == abs(offset)


# ---------------------------------------------------------------- transfer

def shifted(lsb, shifts):
    """Readings of a linear trim with every code from each given code on moved up by its shift."""
    return {code: lsb * code + sum(shift for start, shift in shifts.items() if code >= start)
            for code in range(calibrate.CODES)}


def dnl_shift(target):
    """The shift at one code of a 1 mV trim that gives that step a DNL of target against the end-point LSB."""
    # 31 (1 + d) / (31 + d) - 1 = target
    return 31 * target / (30 - target) * 1e-3


@pytest.mark.parametrize("step, missed", [(2.501e-3, True), (2.499e-3, False)])
def test_step_past_the_limit(step, missed):
    readings = shifted(1e-3, {10: step - 1e-3})
    found = transfer(readings)
    print(f"step {step * 1e3:.3f} mV: greatest {found['steps'][found['greatest']] * 1e3:.4f} mV at "
          f"{found['greatest']}, misses {found['misses']}")
    assert found["greatest"] == 10
    assert found["steps"][10] == pytest.approx(step)
    assert any("over 2.5 mV" in miss for miss in found["misses"]) == missed


@pytest.mark.parametrize("target, missed", [(0.2501, True), (0.2499, False), (-0.2501, True), (-0.2499, False)])
def test_dnl_past_the_limit(target, missed):
    readings = shifted(1e-3, {20: dnl_shift(target)})
    found = transfer(readings)
    print(f"DNL {target:+.4f}: worst {found['dnl'][found['worst']]:+.5f} at {found['worst']}, "
          f"lsb {found['lsb'] * 1e3:.5f} mV, misses {found['misses']}")
    assert found["worst"] == 20
    assert found["dnl"][20] == pytest.approx(target)
    assert any("DNL past 0.25 LSB" in miss for miss in found["misses"]) == missed


@pytest.mark.parametrize("shifts, greatest, least", [
    ({5: 0.3e-3, 25: 0.6e-3, 8: -0.2e-3, 28: -0.4e-3}, 25, 28),
    ({5: 0.6e-3, 25: 0.3e-3, 8: -0.4e-3, 28: -0.2e-3}, 5, 8),
])
def test_greatest_and_least_step_in_both_orders(shifts, greatest, least):
    found = transfer(shifted(2e-3, shifts))
    print(f"greatest {found['greatest']}, least {found['least']}, worst DNL at {found['worst']}")
    assert (found["greatest"], found["least"]) == (greatest, least)
    assert found["worst"] in (greatest, least)


def test_range_and_lsb():
    found = transfer(shifted(2e-3, {}))
    print(f"lsb {found['lsb'] * 1e3:.4f} mV, below {found['below'] * 1e3:.3f}, above {found['above'] * 1e3:.3f} mV")
    assert found["lsb"] == pytest.approx(2e-3)
    assert found["below"] == pytest.approx(-32e-3) and found["above"] == pytest.approx(30e-3)
    assert found["misses"] == []


@pytest.mark.parametrize("readings, words", [
    ({code: 5e-3 for code in range(32)}, "no LSB"),
    ({code: -2e-3 * code for code in range(32)}, "no LSB"),
    ({code: 2e-3 * code for code in range(31)}, "no reading at code 31"),
])
def test_transfer_without_an_lsb_or_a_code_fails(readings, words):
    with pytest.raises(CalibrateError, match=words) as error:
        transfer(readings)
    print(error.value)


# ---------------------------------------------------------------- one op through a fake session

class FakeSession:
    """Answers each command group with the lines that lines(code) gives for the code the alters set."""

    def __init__(self, lines):
        self.lines = lines
        self.levels = {}

    def ask(self, commands, where):
        for command in commands:
            found = re.match(r"alter Vtrim(\d) dc=(\S+)$", command)
            if found:
                self.levels[int(found.group(1))] = float(found.group(2))
        code = sum(1 << bit for bit, level in self.levels.items() if level > 0.75)
        return self.lines(code)


def answer(vx12=5e-3, common=0.77, vcm=0.77, idd=216e-6, vdd=1.5, garbled=None, dropped=None):
    values = {"v(x1_f)": common + vx12 / 2, "v(x2_f)": common - vx12 / 2, "v(vcm_f)": vcm, "v(vdd_f)": vdd,
              "i(vdd_f)": -idd}
    lines = ["ngspice 12 -> op", "No. of Data Rows : 1", "ngspice 13 -> print ..."]
    for name, value in values.items():
        if name == dropped:
            continue
        lines.append(garbled if garbled and garbled.startswith(name) else f"{name} = {value:.10e}")
    return lines


def test_part_reads_vx12_at_the_code_it_set():
    session = FakeSession(lambda code: answer(vx12=1e-3 * (code - 16)))
    part = calibrate.Part(session, 1.5, 216.03, report=print)
    assert part.vx12(19) == pytest.approx(3e-3)
    assert part.vx12(0) == pytest.approx(-16e-3)
    assert part.points == 2


@pytest.mark.parametrize("lines, words", [
    (answer(garbled="v(x1_f) = nan"), "v(x1_f) = 'nan' is not a finite number"),
    (answer(garbled="v(x1_f) = 1.2.3"), "'1.2.3' is not a number"),
    (answer(garbled="v(x2_f) = inf"), "v(x2_f) = 'inf' is not a finite number"),
    (answer(garbled="v(x1_f) = 7.7e-01 V"), "printed no v(x1_f)"),
    (answer(dropped="i(vdd_f)"), "printed no i(vdd_f)"),
    (answer() + ["v(x1_f) = 7.7e-01"], "printed twice"),
    ([], "printed no v(x1_f)"),
])
def test_garbled_answer_fails(lines, words):
    part = calibrate.Part(FakeSession(lambda code: lines), 1.5, 216.03, report=print)
    with pytest.raises(CalibrateError, match=re.escape(words)) as error:
        part.vx12(16)
    print(error.value)


@pytest.mark.parametrize("kind, values, words", [
    ("dead, X at 0 V", {"vx12": 0.0, "common": 0.0}, "X common mode 0.0000 V"),
    ("supply current 1 uA", {"vx12": 0.0, "idd": 1e-6}, "supply current 1 uA"),
    ("X common mode 20.1 mV high", {"common": 0.7901}, "+20.1 mV from VCM"),
    # 217.03 uA expected: 216.03 uA and twice 5 mV over 10 kOhm
    ("supply current 20.1 % low", {"idd": 217.03e-6 * 0.799}, "supply current 173.4 uA"),
    ("supply current 20.1 % high", {"idd": 217.03e-6 * 1.201}, "supply current 260.7 uA"),
    ("a latched part's current with no offset", {"vx12": 0.0, "idd": 262e-6}, "supply current 262 uA"),
    ("supply at 1.4 V", {"vdd": 1.4}, "not the run's 1.5 V"),
])
def test_dead_or_latched_op_fails(kind, values, words):
    part = calibrate.Part(FakeSession(lambda code: answer(**values)), 1.5, 216.03, report=print)
    with pytest.raises(CalibrateError, match=re.escape(words)) as error:
        part.vx12(16)
    print(f"{kind}: {error.value}")
    assert "code 16" in str(error.value)


@pytest.mark.parametrize("values", [{"common": 0.7899}, {"idd": 217.03e-6 * 0.801}, {"idd": 217.03e-6 * 1.199}])
def test_op_just_inside_the_guards_passes(values):
    part = calibrate.Part(FakeSession(lambda code: answer(**values)), 1.5, 216.03, report=print)
    assert part.vx12(16) == pytest.approx(5e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_large_offset_drives_its_load_current_from_the_supply(sign):
    # sample 4 of the m3_double_width fault, from a sign-off run with the DAC cascode:
    # 261.4 uA at +233.18 mV against 216 uA at balance
    assert calibrate.expected_supply(216.0, sign * 0.23318) == pytest.approx(262.636)
    part = calibrate.Part(FakeSession(lambda code: answer(vx12=sign * 0.23318, idd=261.4e-6)), 1.5, 216.0,
                          report=print)
    assert part.vx12(16) == pytest.approx(sign * 0.23318)


def test_the_load_of_the_guard_is_the_benchs():
    deck = (calibrate.ROOT / "benches" / "trim.sp").read_text()
    assert re.search(r"^Rx_f x1_f x2_f 10k$", deck, re.M)
    assert calibrate.LOAD_OHMS == 10e3


# ---------------------------------------------------------------- the command under a fake ngspice

FAKE = '''
import json, os, sys, time

scenario = json.loads(os.environ.get("FAKE_NGSPICE", "{}"))
vdd = scenario.get("vdd", 1.5)
levels = {4: vdd, 3: 0.0, 2: 0.0, 1: 0.0, 0: 0.0}
ops = 0
count = 100


def say(text):
    sys.stdout.write(text + "\\n")
    sys.stdout.flush()


say("Note: Compatibility modes selected: hs a")
while True:
    line = sys.stdin.readline()
    if not line:
        sys.exit(0)
    command = line.strip()
    count += 1
    say(f"ngspice {count} -> {command}")
    word = command.split(" ", 1)[0]
    if word == "quit":
        say("ngspice-45 done")
        sys.exit(scenario.get("quit_code", 0))
    elif word == "echo":
        say(command[5:])
    elif word == "source":
        say("Circuit: * fake")
        for text in scenario.get("source_lines", []):
            say(text)
    elif word == "alter":
        levels[int(command.split()[1][-1])] = float(command.split("dc=")[1])
    elif word == "op":
        ops += 1
        if ops == scenario.get("exit_at"):
            sys.exit(3)
        if ops == scenario.get("hang_at"):
            time.sleep(120)
        for text in scenario.get("op_lines", []):
            say(text)
        say("No. of Data Rows : 1")
    elif word == "print":
        code = sum(1 << bit for bit, level in levels.items() if level > vdd / 2)
        vx = scenario.get("vx", scenario.get("offset", 0.005) + 0.002 * (code - 16))
        common = scenario.get("common", 0.77)
        values = {"v(x1_f)": common + vx / 2, "v(x2_f)": common - vx / 2, "v(vcm_f)": 0.77, "v(vdd_f)": vdd,
                  "i(vdd_f)": -scenario.get("idd", 216e-6)}
        for name in command.split()[1:]:
            if ops == scenario.get("garble_at", 1) and name in scenario.get("garble", {}):
                say(scenario["garble"][name])
            elif name != scenario.get("drop"):
                say(f"{name} = {values[name]:.10e}")
'''


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """The sign-off's variables for a run under a fake ngspice first on PATH, and a way to run the command."""
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!{sys.executable}\n" + FAKE)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "run").mkdir()
    (tmp_path / "header.spice").write_text("* tt temp=27 vdd=1.5\n.temp 27\n.param vdd=1.5\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "nodeset.spice").write_text("* generated\n.nodeset v(xf.e)=0.6\n")
    monkeypatch.setattr(calibrate, "NODESETS", tmp_path / "nodeset.spice")
    environment = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt",
                   "SIGNOFF_VDD": "1.5", "SIGNOFF_TEMP": "27"}

    def run(capsys, scenario=None, changes=None, argv=()):
        monkeypatch.setenv("FAKE_NGSPICE", json.dumps(scenario or {}))
        code = calibrate.main(list(argv), {**environment, **(changes or {})})
        out, err = capsys.readouterr()
        with capsys.disabled():
            print(out + err)
        figures = dict(line.split(" = ") for line in out.splitlines() if re.match(r"^\w+ = ", line))
        return code, figures, out, err

    return run


def test_fake_run_prints_the_four_figures(signoff_run, capsys, tmp_path):
    code, figures, out, _ = signoff_run(capsys, {"offset": 5.4e-3})
    assert code == 0
    assert figures == {"offset_mv": "0.60000", "offset_raw_mv": "5.40000", "vx_raw_mv": "+5.40000", "code": "13"}
    assert re.search(r"5 operating points; source .* model loads", out)

    # the deck holds the nodesets before its .end
    deck = (tmp_path / "run" / "trim.sp").read_text().splitlines()
    assert deck[-2:] == [".nodeset v(xf.e)=0.6", ".end"]


def test_negative_offset_keeps_its_sign_in_vx_raw(signoff_run, capsys):
    code, figures, _, _ = signoff_run(capsys, {"offset": -5.4e-3})
    assert code == 0
    assert figures == {"offset_mv": "0.60000", "offset_raw_mv": "5.40000", "vx_raw_mv": "-5.40000", "code": "19"}


def test_nodeset_warning_is_no_error(signoff_run, capsys):
    warning = ["Warning : Nodeset on non-existent node - xf.gone, ignored",
               "   Please check line .nodeset v(xf.gone)=0.6", "Warning: Dynamic gmin stepping failed"]
    code, figures, _, _ = signoff_run(capsys, {"offset": 5.4e-3, "source_lines": warning, "op_lines": warning[2:]})
    assert code == 0 and figures["code"] == "13"


@pytest.mark.parametrize("scenario, words", [
    ({"garble": {"v(x1_f)": "v(x1_f) = nan"}}, "code 16: v(x1_f) = 'nan' is not a finite number"),
    ({"garble": {"v(x1_f)": "v(x1_f) = 1.2.3"}, "garble_at": 3}, "code 12: v(x1_f) = '1.2.3'"),
    ({"drop": "v(x2_f)"}, "printed no v(x2_f)"),
    ({"op_lines": ["Error: no such vector x1_f"]}, "Error: no such vector"),
    ({"op_lines": ["doAnalyses: iteration limit reached", "op simulation(s) aborted"]}, "iteration limit reached"),
    ({"source_lines": ["Error on line 12: unknown subckt"]}, "source: Error on line 12"),
    ({"exit_at": 2}, "code 8: ngspice ended (exit 3) before answering"),
    ({"quit_code": 1}, "ngspice exited 1"),
    ({"vx": 0.0, "common": 0.0}, "code 16: not a working part: X common mode"),
    ({"idd": 1e-6}, "code 16: not a working part: supply current 1 uA"),
])
def test_failed_run_exits_non_zero(signoff_run, capsys, scenario, words):
    code, figures, _, err = signoff_run(capsys, scenario)
    assert code != 0
    assert words in err
    assert figures == {}


def test_hung_ngspice_is_killed(signoff_run, capsys, monkeypatch):
    monkeypatch.setattr(calibrate, "READ_LIMIT", 1.0)
    code, figures, _, err = signoff_run(capsys, {"hang_at": 2})
    assert code != 0 and "code 8: no answer from ngspice within 1 s; it was killed" in err and figures == {}


def test_missing_ngspice_fails(signoff_run, capsys, monkeypatch, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    code, figures, _, err = signoff_run(capsys)
    assert code != 0 and "ngspice is not on PATH" in err and figures == {}


@pytest.mark.parametrize("variable", calibrate.ENVIRONMENT)
def test_missing_signoff_variable_fails(signoff_run, capsys, variable):
    code, figures, _, err = signoff_run(capsys, changes={variable: ""})
    assert code != 0 and f"{variable} not set" in err and figures == {}


@pytest.mark.parametrize("changes, words", [
    ({"SIGNOFF_VDD": "1.55"}, "no row for tt 1.55 V 27 C"),
    ({"SIGNOFF_CORNER": "sf"}, "no row for sf 1.5 V 27 C"),
    ({"SIGNOFF_TEMP": "27.x"}, "SIGNOFF_TEMP '27.x' is not a number"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "netlist /nonexistent/cells.spice is missing"),
])
def test_missing_row_or_garbled_setting_fails(signoff_run, capsys, changes, words):
    code, figures, _, err = signoff_run(capsys, changes=changes)
    assert code != 0 and words in err and figures == {}


@pytest.mark.parametrize("text, words", [
    (None, "is missing; `python3 -m noalay.fdccii.calibrate --nodesets benches/trim_nodeset.spice`"),
    ("* generated\n", "no .nodeset line"),
    ("* generated\n.nodeset v(xf.e)=0.6\n.ic v(xf.e)=0.6\n", "'.ic v(xf.e)=0.6' is not a .nodeset line"),
])
def test_missing_or_garbled_nodeset_file_fails(signoff_run, capsys, tmp_path, text, words):
    path = tmp_path / "nodeset.spice"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    code, figures, _, err = signoff_run(capsys)
    assert code != 0 and words in err and figures == {}


# ---------------------------------------------------------------- node set of the point

COLD = {"SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.4", "SIGNOFF_TEMP": "-20"}
COLD_FILE = "trim_nodeset_ss_1.4_-20.spice"


def write_cold_files(folder):
    """A one-line node set for every cold point, each with its own value."""
    for index, point in enumerate(calibrate.COLD_POINTS):
        (folder / calibrate.cold_name(*point)).write_text(f"* generated\n.nodeset v(xf.e)=0.6{index + 1}\n")


@pytest.mark.parametrize("vdd, temp", [("1.4", "-20"), ("1.40", "-20.0")])
def test_cold_point_takes_its_own_node_set(signoff_run, capsys, tmp_path, vdd, temp):
    write_cold_files(tmp_path)
    point = ("ss", 1.4, -20.0)
    line = f".nodeset v(xf.e)=0.6{calibrate.COLD_POINTS.index(point) + 1}"
    changes = {**COLD, "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp}
    code, figures, out, _ = signoff_run(capsys, {"offset": 5.4e-3, "vdd": 1.4}, changes=changes)
    assert code == 0 and figures["code"] == "13"
    assert f"calibrate: node set {tmp_path / COLD_FILE}" in out
    deck = (tmp_path / "run" / "trim.sp").read_text().splitlines()
    assert deck[-2:] == [line, ".end"]


@pytest.mark.parametrize("corner, vdd, temp", [("tt", "1.5", "27"), ("ss", "1.6", "-20"), ("ss", "1.4", "85"),
                                               ("ss_rclow", "1.4", "-20")])
def test_other_points_take_the_tt_node_set(signoff_run, capsys, tmp_path, corner, vdd, temp):
    write_cold_files(tmp_path)
    changes = {"SIGNOFF_CORNER": corner, "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp}
    expected = settle.read_expected(calibrate.EXPECTED, corner, float(vdd), float(temp))["idd_ua"]
    scenario = {"offset": 5.4e-3, "vdd": float(vdd), "idd": expected * 1e-6}
    code, figures, out, _ = signoff_run(capsys, scenario, changes=changes)
    assert code == 0 and figures["code"] == "13"
    assert f"calibrate: node set {tmp_path / 'nodeset.spice'}" in out
    deck = (tmp_path / "run" / "trim.sp").read_text().splitlines()
    assert deck[-2:] == [".nodeset v(xf.e)=0.6", ".end"]


@pytest.mark.parametrize("text, words", [
    (None, f"{COLD_FILE} is missing; `python3 -m noalay.fdccii.calibrate --nodesets benches/trim_nodeset.spice "
           "--cold-nodesets` (make nodesets) writes it"),
    ("* generated\n", "no .nodeset line"),
    ("* generated\n.nodeset v(xf.e)=0.6\n.ic v(xf.e)=0.6\n", "'.ic v(xf.e)=0.6' is not a .nodeset line"),
])
def test_missing_or_garbled_point_file_fails(signoff_run, capsys, tmp_path, text, words):
    # the tt file is there and well formed, so the point's own file alone fails the run
    write_cold_files(tmp_path)
    path = tmp_path / COLD_FILE
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    code, figures, _, err = signoff_run(capsys, {"vdd": 1.4}, changes=COLD)
    assert code != 0 and words in err and figures == {}


def test_cold_nodesets_go_with_nodesets(signoff_run, capsys):
    code, _, _, err = signoff_run(capsys, argv=["--cold-nodesets"])
    assert code != 0 and "--cold-nodesets goes with --nodesets" in err


def test_the_power_up_ramps_sources_of_the_bench():
    deck = (calibrate.ROOT / "benches" / "trim.sp").read_text()
    assert re.search(r"^Vdd_f vdd_f 0 dc \{vdd\} pwl\(", deck, re.M)
    assert re.search(r"^Vtrim4 trim4_f 0 dc \{vdd\} pwl\(", deck, re.M)
    assert calibrate.MID == 16


# ---------------------------------------------------------------- power-up end state

def powerup_file(folder, rows, names="time a b#branch time"):
    path = folder / "powerup.txt"
    path.write_text(f" {names}\n" + "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    return path


def test_power_up_end_state_and_its_greatest_move(tmp_path):
    rows = [[25e-6, 0.7702, 1e-4, 25e-6], [27.5e-6, 0.7699, 1e-4, 27.5e-6], [30e-6, 0.7700, 2e-4, 30e-6]]
    state, worst, move = calibrate.powerup_state(powerup_file(tmp_path, rows))
    print(state, worst, move)
    assert state == {"a": pytest.approx(0.77)}
    assert worst == "a" and move == pytest.approx(0.2e-3)


@pytest.mark.parametrize("moves, worst", [((0.3e-3, 0.1e-3), "a"), ((0.1e-3, 0.3e-3), "c")])
def test_power_up_names_the_node_that_moves_most(tmp_path, moves, worst):
    # two nodes with unequal moves, in both orders
    rows = [[25e-6, 0.77 + moves[0], 0.5 - moves[1], 25e-6], [30e-6, 0.77, 0.5, 30e-6]]
    _, name, move = calibrate.powerup_state(powerup_file(tmp_path, rows, names="time a c time"))
    print(name, move)
    assert name == worst and move == pytest.approx(max(moves))


@pytest.mark.parametrize("rows, words", [
    ([[25e-6, 0.77, 0, 25e-6], [29e-6, 0.77, 0, 29e-6]], "ends at 2.9e-05 s, not 3e-05 s"),
    ([[25e-6, 0.77, 0, 25e-6], [30e-6, 0.77, 0]], "line 3 holds 3 values for 4 names"),
    ([[25e-6, 0.77, 0, 25e-6], [30e-6, float("nan"), 0, 30e-6]], "'nan' is not a finite number"),
    ([[30e-6, 0.77, 0, 30e-6]], "no two rows"),
])
def test_garbled_power_up_fails(tmp_path, rows, words):
    with pytest.raises(CalibrateError, match=re.escape(words)) as error:
        calibrate.powerup_state(powerup_file(tmp_path, rows))
    print(error.value)


def test_transfer_under_the_fake(signoff_run, capsys):
    code, figures, _, err = signoff_run(capsys, {"offset": 1e-3}, argv=["--transfer"])
    assert code == 0
    assert float(figures["lsb_mv"]) == pytest.approx(2.0)
    assert float(figures["range_below_mv"]) == pytest.approx(-32.0)
    assert float(figures["range_above_mv"]) == pytest.approx(30.0)
    assert "offset_mv" not in figures


def test_sign_off_path_imports_the_standard_library_alone():
    # the sign-off runs it under the system python3; -S leaves out site-packages
    done = subprocess.run([sys.executable, "-S", "-c", "import sys; import noalay.fdccii.calibrate; "
                           "print(sorted(name for name in sys.modules if name.startswith('noalay')))"],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "noalay.sim.ngspice" not in done.stdout


# ---------------------------------------------------------------- planted fault

SEARCH = """
import json, sys
from noalay.fdccii import calibrate, settle
assert calibrate.__file__.startswith(sys.argv[1]), calibrate.__file__
code, readings = calibrate.search(lambda code: 5e-3 + 2.04e-3 * (code - 16))
print(json.dumps({"code": code, "offset": abs(readings[code])}))
"""


def searched_copy(folder, patch):
    """Code and offset left by the search of a copy of the package, the patch applied when given."""
    copy = folder / "copy"
    shutil.copytree(ROOT / "noalay", copy / "noalay", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        print(f"applying {patch.name}")
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    done = subprocess.run([sys.executable, "-c", SEARCH, str(copy)], cwd=copy, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    return copy, json.loads(done.stdout)


def test_calibration_sign_flip_leaves_the_offset(tmp_path):
    clean_copy, clean = searched_copy(tmp_path / "clean", None)
    broken_copy, broken = searched_copy(tmp_path / "broken", FAULTS / "calibration_sign_flip.patch")
    print(f"5 mV part: clean code {clean['code']} with {clean['offset'] * 1e3:.3f} mV, "
          f"patched code {broken['code']} with {broken['offset'] * 1e3:.3f} mV")
    assert clean["offset"] <= 1e-3
    assert broken["offset"] > ROW

    # the bit decision alone changes
    before = (clean_copy / "noalay" / "fdccii" / "calibrate.py").read_text().splitlines()
    after = (broken_copy / "noalay" / "fdccii" / "calibrate.py").read_text().splitlines()
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert changed == [("    return vx12 < 0", "    return vx12 >= 0")]
    assert before[before.index("    return vx12 < 0") - 2] == "def keep(vx12):"


# ---------------------------------------------------------------- ngspice on the conveyor

def test_nominal_part_on_the_conveyor(tmp_path):
    # the sign-off's way: its variables, its header, the system python3 without site-packages
    header = "\n".join(["* tt temp=27 vdd=1.5", ngspice.header("tt", "nom", "nom"), ".option seed=1",
                        ".temp 27", ".param vdd=1.5"])
    (tmp_path / "header.spice").write_text(header + "\n")
    (tmp_path / "run").mkdir()
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                    "SIGNOFF_NETLIST": str(ROOT / "build" / "spice" / "fdccii.spice"), "SIGNOFF_CORNER": "tt",
                    "SIGNOFF_VDD": "1.5", "SIGNOFF_TEMP": "27", "SIGNOFF_PROCESS": "tt", "SIGNOFF_SEED": "1"}
    done = subprocess.run([sys.executable, "-S", "-m", "noalay.fdccii.calibrate"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if re.match(r"^\w+ = ", line))
    assert set(figures) == {"offset_mv", "offset_raw_mv", "vx_raw_mv", "code"}

    # code 16's own reading is the untrimmed figure
    found = re.search(r"^calibrate: code 16: VX12 ([-+]\d+\.\d+) mV", done.stdout, re.MULTILINE)
    assert found, "no reading at code 16"
    assert f"{abs(float(found.group(1))):.5f}" == figures["offset_raw_mv"]
    assert float(found.group(1)) == pytest.approx(float(figures["vx_raw_mv"]), abs=1e-5)
    assert 0 <= int(figures["code"]) < 32
    assert "model loads" in done.stdout


def test_nodesets_leave_out_the_nodes_that_follow_the_code(tmp_path):
    path = tmp_path / "trim_nodeset.spice"
    done = subprocess.run([sys.executable, "-m", "noalay.fdccii.calibrate", "--nodesets", str(path),
                           "--work", str(tmp_path / "work")], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    lines = path.read_text().splitlines()
    assert lines[0] == f"* generated by python3 -m noalay.fdccii.calibrate --nodesets {path}; do not edit"
    nodesets = [line for line in lines if not line.startswith("*")]
    print(f"{len(nodesets)} nodesets")
    assert all(re.fullmatch(r"\.nodeset v\([^#\s]+\)=\S+", line) for line in nodesets)
    assert any(line.startswith(".nodeset v(x1_f)=0.7") for line in nodesets)
    assert not any(line.startswith(".nodeset v(trim") for line in nodesets)


# ---------------------------------------------------------------- nodesets against the supply

@pytest.mark.parametrize("rise, against", [(0.051, True), (0.049, False), (0.1, True), (0.0, False), (-0.1, False)])
def test_nodeset_against_the_supply_just_past_the_slope(rise, against):
    at_mid = {"n": 1.2, "trim4_f": 1.5}
    at_flipped = {"n": 1.2, "trim4_f": 0.0}
    at_high = {"n": 1.2 + rise, "trim4_f": 1.6}
    lines, moving, hanging = calibrate.nodeset_lines(at_mid, at_flipped, at_high, 1.5, 0.1)
    assert moving == ["trim4_f"]
    assert lines == ([".nodeset v(n)={vdd-0.3}"] if against else [".nodeset v(n)=1.2"])
    assert hanging == (["n"] if against else [])


def test_nodesets_of_different_nodes_fail():
    with pytest.raises(calibrate.CalibrateError, match="different nodes"):
        calibrate.nodeset_lines({"a": 1.0}, {"a": 1.0}, {"b": 1.0}, 1.5, 0.1)
