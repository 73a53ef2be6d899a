"""AC bench supply rejection"""
from pathlib import Path

import pytest

from noalay.fdccii.netlist import netlist
from noalay.sim import bench
from noalay.sim.ngspice import header

ROOT = Path(__file__).resolve().parents[1]
AC_BENCH = ROOT / "benches" / "ac.sp"
RIPPLE_BENCH = ROOT / "tests" / "cases" / "ac" / "ripple.sp"
SUPPLY_DRIVE = "alter @vdd_f[acmag] = 1\n"
TOLERANCE_DB = 1.0


def point_header():
    return header("tt") + "\n.temp 27\n.param vdd=1.5\n"


def figure(text, name):
    """The one value printed under name; a missing or repeated name fails."""
    values = [value for found, value in bench.figures(text) if found == name]
    if len(values) != 1:
        raise bench.BenchError(f"{name} is printed {len(values)} times, not once")
    return values[0]


def agree(first_db, second_db, tolerance=TOLERANCE_DB):
    return abs(first_db - second_db) <= tolerance


def simulate(bench_text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "fdccii.spice"
    cells.write_text(netlist())
    deck = bench.compose(bench_text, point_header(), cells)
    return bench.run(deck, folder, name)


# comparison and reading

@pytest.mark.parametrize("first, second, expected", [
    (40.0, 40.99, True), (40.99, 40.0, True),
    (40.0, 41.01, False), (41.01, 40.0, False),
    (40.0, 46.02, False), (46.02, 40.0, False),
])
def test_agreement_limit(first, second, expected):
    print(f"compare {first} dB with {second} dB")
    assert agree(first, second) is expected


@pytest.mark.parametrize("line", ["psrr_xcm_db = 4o.1", "psrr_xcm_db = nan", "psrr_xcm_db = inf"])
def test_garbled_figure_fails(line):
    print(f"read {line!r}")
    with pytest.raises(bench.BenchError):
        figure(f"rx12_ohm = 85.1\n{line}\n", "psrr_xcm_db")


@pytest.mark.parametrize("text", ["rx12_ohm = 85.1\npsrr_db = 232.5\n", "psrr_xcm_db = \n", "",
                                  "psrr_xcm_db = 39.9\npsrr_xcm_db = 39.9\n"])
def test_missing_or_repeated_figure_fails(text):
    print(f"read {text!r}")
    with pytest.raises(bench.BenchError):
        figure(text, "psrr_xcm_db")


# simulations at tt, 1.5 V, 27 C, nominal part

def test_xcm_rejection_matches_transient(tmp_path):
    print("ac bench at tt 1.5 V 27 C")
    ac_db = figure(simulate(AC_BENCH.read_text(), tmp_path / "ac", "ac"), "psrr_xcm_db")
    print(f"psrr_xcm_db = {ac_db:.3f} from the ac bench")

    print("10 mV 1 kHz ripple on the supply, transient")
    output = simulate(RIPPLE_BENCH.read_text(), tmp_path / "ripple", "ripple")
    second_db = figure(output, "ripple_xcm_2_db")
    third_db = figure(output, "ripple_xcm_3_db")
    print(f"transient: {second_db:.3f} dB in the second period, {third_db:.3f} dB in the third")

    # check that the ripple has settled before comparing
    assert agree(second_db, third_db, 0.05)
    assert agree(ac_db, third_db)


def test_supply_without_drive_fails(tmp_path):
    text = AC_BENCH.read_text()
    assert text.count(SUPPLY_DRIVE) == 1
    print("ac bench with no AC on the supply")
    with pytest.raises(bench.BenchError, match="out of range for db"):
        simulate(text.replace(SUPPLY_DRIVE, ""), tmp_path, "ac_no_drive")
