"""Start-up bench on the conveyor's netlist: the beta multiplier without its start-up device misses on NBB"""
import shutil
import subprocess
import sys
import time
from pathlib import Path


from noalay.fdccii import settle
from noalay.sim import bench, ngspice

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
POINT = ("tt", 1.5, 27)
NBB_OFF = 0.2   # V, well below the NBB diode's threshold; the working state is near 0.58 V


def startup_run(folder, patch):
    """Netlist from a copy of the package, the patch applied when given; then the bench and the settle figures"""
    copy = folder / "copy"
    shutil.copytree(ROOT / "noalay", copy / "noalay", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        print(f"applying {patch.name}", flush=True)
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    subprocess.run([sys.executable, "-m", "noalay.fdccii.netlist", "--out", "fdccii.spice"], cwd=copy, check=True,
                   capture_output=True)

    # run the bench at one point as the sign-off composes it
    corner, vdd, temp = POINT
    header = "\n".join([ngspice.header(corner), f".temp {temp}", f".param vdd={vdd}"])
    deck = bench.compose((ROOT / "benches" / "startup.sp").read_text(), header, (copy / "fdccii.spice").resolve())
    started = time.monotonic()
    bench.run(deck, folder / "run", "startup")
    print(f"{'patched' if patch else 'clean'} netlist: startup bench in {time.monotonic() - started:.1f} s", flush=True)

    # measure against the bench's own table
    run_folder = folder / "run"
    figures, reasons = settle.measure(run_folder / settle.OP_FILE, run_folder / settle.TRACE_FILE,
                                      ROOT / settle.TABLE, corner, vdd, temp)
    print("\n".join(figures + reasons), flush=True)
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in figures}
    trace = settle.read_trace(run_folder / settle.TRACE_FILE)
    return found, reasons, trace


def test_beta_multiplier_without_start_up_misses(tmp_path):
    clean, reasons, _ = startup_run(tmp_path / "clean", None)
    assert reasons == []
    assert clean["settle_us"] < 10

    broken, reasons, trace = startup_run(tmp_path / "broken", FAULTS / "no_beta_startup.patch")
    power_end = settle.STARTS[0][2]
    nbb = settle.value_at(trace["time"], trace["nbb_v"], power_end)
    print(f"NBB at {power_end * 1e6:g} us: {nbb:.4f} V", flush=True)
    assert nbb < NBB_OFF, f"the beta multiplier started without mbstart (NBB {nbb:.3f} V at {power_end * 1e6:g} us)"
    assert broken["settle_us"] == 20
    assert any("NBB " in reason for reason in reasons), reasons
