"""DC bench step gains and failed solutions"""
import math
import re
from pathlib import Path

import pytest

from noalay.fdccii.netlist import netlist
from noalay.sim import bench, ngspice

ROOT = Path(__file__).resolve().parents[1]
DC_BENCH = ROOT / "benches" / "dc.sp"
CASES = ROOT / "tests" / "cases" / "dc"
# the bench's levels in the order it prints their gains
LEVELS_MV = (-200, -175, -150, -125, -100, -75, -50, -25, 25, 50, 75, 100, 125, 150, 175, 200)
TOLERANCE = 2e-5
SWEEP_GAIN = re.compile(r"^sweep_gain = (\S*)\s*$", re.MULTILINE)
NUMBERED = re.compile(r"^(gain|idd_ua|iz_error_pct) = (\S+)\s*$", re.MULTILINE)
SOURCE_WAVE = re.compile(r"\s*pwl\([^)]*\)")
FALLBACK = "Transient op started"


def point_header(process="tt", rc=None, vdd=1.5, temp=27):
    return ngspice.header(process, rc, rc) + f"\n.temp {temp}\n.param vdd={vdd}\n"


def printed(text, name, count):
    """The values printed under name; any other count fails."""
    values = [value for found, value in bench.figures(text) if found == name]
    if len(values) != count:
        raise bench.BenchError(f"{name} is printed {len(values)} times, not {count}")
    return values


def sweep_deck(bench_text):
    """The bench's circuit with both waveforms removed, swept by .dc from 0 to +200 mV and from 0 to -200 mV."""
    circuit = bench_text[:bench_text.index(".control")]
    flat, count = SOURCE_WAVE.subn("", circuit)
    if count != 2:
        raise bench.BenchError(f"the bench has {count} pwl sources, not VY12 and IX")
    control = [".control", "set numdgt=10"]
    for stop, step in (("0.2", "0.025"), ("-0.2", "-0.025")):
        control += [f"dc vy12 0 {stop} {step}",
                    "let vx = v(x1_f) - v(x2_f)",
                    "let vy = v(vy12)",
                    "let k = 1",
                    "while k <= 8",
                    "  let sweep_gain = (vx[k] - vx[0]) / (vy[k] - vy[0])",
                    "  print sweep_gain",
                    "  let k = k + 1",
                    "end"]
    return flat + "\n".join(control + [".endc", ".end"]) + "\n"


def sweep_gains(text):
    """The sweep's 16 gains in the bench's order; the sweep prints +25 to +200 mV, then -25 to -200 mV."""
    found = SWEEP_GAIN.findall(text)
    if len(found) != len(LEVELS_MV):
        raise bench.BenchError(f"the sweep printed {len(found)} gains, not {len(LEVELS_MV)}")
    values = []
    for value_text in found:
        try:
            value = float(value_text)
        except ValueError:
            raise bench.BenchError(f"sweep_gain = {value_text!r} is not a number") from None
        if not math.isfinite(value):
            raise bench.BenchError(f"sweep_gain = {value_text}")
        values.append(value)
    return values[8:][::-1] + values[:8]


def worst_step(bench_gains, sweep):
    """The largest difference between the bench's and the sweep's gain, and its level in mV."""
    if len(bench_gains) != len(LEVELS_MV) or len(sweep) != len(LEVELS_MV):
        raise bench.BenchError(f"{len(bench_gains)} bench and {len(sweep)} sweep gains for {len(LEVELS_MV)} levels")
    return max((abs(first - second), level) for first, second, level in zip(bench_gains, sweep, LEVELS_MV))


def numbered(log):
    """How many numbers the log prints under each figure name of the bench."""
    counts = {}
    for name, _ in NUMBERED.findall(log):
        counts[name] = counts.get(name, 0) + 1
    return counts


@pytest.fixture(scope="module")
def cells_text():
    return netlist()


# reading and comparison

@pytest.mark.parametrize("offset, holds", [(1.99e-5, True), (-1.99e-5, True), (2.01e-5, False), (-2.01e-5, False)])
def test_difference_limit(offset, holds):
    sweep = [0.99] * len(LEVELS_MV)
    gains = list(sweep)
    gains[3] += offset
    difference, level = worst_step(gains, sweep)
    print(f"offset {offset:+.2e} at {level} mV: difference {difference:.3e}")
    assert level == LEVELS_MV[3]
    assert (difference <= TOLERANCE) is holds


@pytest.mark.parametrize("order", [1, -1])
def test_worst_step_is_the_largest_difference(order):
    sweep = [0.99] * len(LEVELS_MV)
    gains = list(sweep)
    first, second = (2, 1e-5), (12, 3e-5)
    for index, offset in (first, second)[::order]:
        gains[index] += offset
    difference, level = worst_step(gains, sweep)
    print(f"order {order}: worst {difference:.1e} at {level} mV")
    assert level == LEVELS_MV[12]
    assert difference == pytest.approx(3e-5)


@pytest.mark.parametrize("gains, sweep", [([0.99] * 15, [0.99] * 16), ([0.99] * 16, [0.99] * 17)])
def test_missing_step_fails(gains, sweep):
    with pytest.raises(bench.BenchError, match="levels"):
        worst_step(gains, sweep)


def test_sweep_order():
    # the first sweep runs +25 to +200 mV, the second -25 to -200 mV
    text = "".join(f"sweep_gain = {level}\n" for level in (25, 50, 75, 100, 125, 150, 175, 200))
    text += "".join(f"sweep_gain = {level}\n" for level in (-25, -50, -75, -100, -125, -150, -175, -200))
    assert sweep_gains(text) == [float(level) for level in LEVELS_MV]


@pytest.mark.parametrize("garbled", ["9.9o2e-01", "nan", "", "inf"])
def test_garbled_sweep_gain_fails(garbled):
    lines = ["sweep_gain = 9.902e-01"] * len(LEVELS_MV)
    lines[5] = f"sweep_gain = {garbled}"
    print(f"read {lines[5]!r}")
    with pytest.raises(bench.BenchError, match="sweep_gain"):
        sweep_gains("\n".join(lines) + "\n")


def test_missing_sweep_gain_fails():
    with pytest.raises(bench.BenchError, match="15 gains"):
        sweep_gains("sweep_gain = 9.902e-01\n" * 15)


@pytest.mark.parametrize("text, message", [("gain = 0.99\n" * 15, "printed 15 times"),
                                           ("gain = 0.99\n" * 17, "printed 17 times"),
                                           ("gain = 0.99\n" * 15 + "gain = \n", "not a number")])
def test_bench_gain_count(text, message):
    with pytest.raises(bench.BenchError, match=message):
        printed(text, "gain", 16)


def test_bench_without_waveforms_fails():
    text = SOURCE_WAVE.sub("", DC_BENCH.read_text(), count=1)
    with pytest.raises(bench.BenchError, match="1 pwl sources"):
        sweep_deck(text)


# simulations

@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: on the netlist of the trim repair the held levels' gains differ from the .dc "
                          "sweep by up to 5.8e-5 at -200 mV and 3.0e-5 at +200 mV, growing with the level; the cause "
                          "is not established")
def test_step_gains_match_a_dc_sweep(cells_text, tmp_path):
    cells = tmp_path / "fdccii.spice"
    cells.write_text(cells_text)
    print("dc bench at tt 1.5 V 27 C, composed and run as the sign-off runs it")
    output = bench.run(bench.compose(DC_BENCH.read_text(), point_header(), cells), tmp_path / "bench", "dc")
    gains = printed(output, "gain", len(LEVELS_MV))
    idd = printed(output, "idd_ua", 1)
    errors = printed(output, "iz_error_pct", 4)
    print(f"idd_ua {idd[0]}, iz_error_pct {errors}")

    # The sweep runs on ngspice's defaults (ngspice -n reads no .spiceinit) and without the bench's
    # shunts. Under the sign-off's ngbehavior=hsa every point of this sweep fails Newton and restarts
    # through gmin stepping, about 1.2 s a point, and a restart at -200 mV settled in a second state
    # with VX12 near 0. At 27 C the two settings' sweeps of the follower differed by at most 2e-6 in
    # these gains, well inside the tolerance. At ss, 1.4 V, -20 C they differ by about 1e-4, so the
    # comparison holds at 27 C only.
    print("dc sweeps of VY12 from 0 to +200 mV and to -200 mV on the same netlist")
    deck = bench.compose(sweep_deck(DC_BENCH.read_text()), point_header(), cells)
    sweep = sweep_gains(ngspice.run(deck, tmp_path / "sweep", "sweep"))
    for level, first, second in zip(LEVELS_MV, gains, sweep):
        print(f"{level:+5d} mV: bench {first:.6f}, sweep {second:.8f}, difference {first - second:+.1e}")
    difference, level = worst_step(gains, sweep)
    assert difference <= TOLERANCE, f"the bench's gain at {level} mV is {difference:.1e} from the sweep's"


# The late case reads every negative level, VX12(0), the supply current and both Z at -100 uA before
# 16 us; every later reading must print no number rather than an earlier level's.
@pytest.mark.parametrize("case, expected", [
    ("two_sources.spice", {}),
    ("no_solution_after_16us.spice", {"idd_ua": 1, "gain": 8, "iz_error_pct": 2}),
])
def test_failed_solution_voids_the_run(cells_text, tmp_path, case, expected):
    cells = tmp_path / "fdccii_broken.spice"
    cells.write_text(cells_text + (CASES / case).read_text())
    print(f"dc bench on the netlist with {case}")
    with pytest.raises(bench.BenchError) as failure:
        bench.run(bench.compose(DC_BENCH.read_text(), point_header(), cells), tmp_path, "dc")
    print(f"failed: {str(failure.value)[:300]}")
    counts = numbered((tmp_path / "dc.log").read_text())
    print(f"numbers printed: {counts}")
    assert counts == expected


def start_point(cells_text, folder, process, rc, vdd, temp):
    """Where the bench's transient starts at one point, and whether ngspice's transient fallback made it."""
    cells = folder / "fdccii.spice"
    cells.write_text(cells_text)
    text = DC_BENCH.read_text()
    # run the bench's transient for its first step only
    control = ".control\ntran 20n 20n\nlet xs_c = v(xc.xs)[0]\nlet xs_f = v(xf.xs)[0]\nprint xs_c xs_f\n.endc\n.end\n"
    deck = text[:text.index(".control")] + control
    output = bench.run(bench.compose(deck, point_header(process, rc, vdd, temp), cells), folder, "start")
    xs = {name: value for name, value in bench.figures(output) if name in ("xs_c", "xs_f")}
    fallback = FALLBACK in (folder / "start.log").read_text()
    print(f"{process} rc {rc} {vdd} V {temp} C: xs {xs}, transient fallback {fallback}")
    return xs, fallback


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: on the netlist of the trim repair the .op at ss, 1.4 V, -20 C fails gmin and "
                          "source stepping, and ngspice's transient fallback starts both conveyors in range "
                          "(xs 0.779 V in both)")
def test_start_at_ss_cold_needs_no_fallback(cells_text, tmp_path):
    # the shunts on every node let this .op converge; without them xc.xs started at -367 V
    xs, fallback = start_point(cells_text, tmp_path, "ss", "high", 1.4, -20)
    assert not fallback
    assert sorted(xs) == ["xs_c", "xs_f"]
    assert all(0 <= value <= 1.4 for value in xs.values())


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: at ss_rclow, 1.4 V, -20 C the .op of the bench's two conveyors fails gmin "
                          "and source stepping, so the bench starts from ngspice's transient fallback, which at ss "
                          "without the shunts left the current-gain conveyor far outside the rails")
def test_start_at_ss_rclow_cold_needs_no_fallback(cells_text, tmp_path):
    xs, fallback = start_point(cells_text, tmp_path, "ss", "low", 1.4, -20)
    assert all(0 <= value <= 1.4 for value in xs.values())
    assert not fallback
