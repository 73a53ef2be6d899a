"""Conveyor figures on mismatch samples"""
import argparse
import math
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from noalay.fdccii import settle
from noalay.fdccii.calibrate import CURRENT_TOLERANCE, EXPECTED
from noalay.sim import bench

ROOT = Path(__file__).resolve().parents[2]
DC_BENCH = ROOT / "benches" / "dc.sp"
NETLIST = ROOT / "build" / "spice" / "fdccii.spice"

# the rows' limits, held here on each sample as the project's own figures
GAIN_LIMITS = (0.98, 1.01)
IZ_ERROR_MAX = 2.0
OFFSET_TRIMMED_MAX = 1.5
DC_FIGURES = ("gain", "iz_error_pct", "idd_ua")
TRIM_FIGURES = ("offset_mv", "offset_raw_mv", "vx_raw_mv", "code")


class SampleError(RuntimeError):
    """A sample whose bench or search failed, or printed less than it must."""


def header(seed, process="tt", res="nom", cap="nom", vdd=1.5, temp=27):
    """The sign-off's header for one mismatch sample: sample k is drawn with .option seed=k."""
    from noalay.sim import ngspice

    return "\n".join([ngspice.header(process, res, cap, mismatch=True), f".option seed={seed}", f".temp {temp:g}",
                      f".param vdd={vdd:g}"])


def collect(pairs, wanted, where):
    """Figures by name from (name, value) pairs; each wanted name must be there."""
    found = {}
    for name, value in pairs:
        found.setdefault(name, []).append(value)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SampleError(f"{where}: no {', '.join(missing)} printed")
    return found


def dc_sample(seed, folder, netlist=NETLIST):
    """dc.gain at every step, dc.iz_error_pct and dc.idd_ua of one sample."""
    deck = bench.compose(bench.read(DC_BENCH), header(seed), Path(netlist).resolve())
    try:
        text = bench.run(deck, folder, "dc")
    except bench.BenchError as error:
        raise SampleError(f"sample {seed}: {error}") from None
    return collect(bench.figures(text), DC_FIGURES, f"sample {seed}, dc bench")


def trim_sample(seed, folder, netlist=NETLIST):
    """The calibration search's figures on one sample, from its own command."""
    command = [sys.executable, "-m", "noalay.fdccii.calibrate", "--corner", "tt", "--vdd", "1.5", "--temp", "27",
               "--seed", str(seed), "--netlist", str(Path(netlist).resolve()), "--work", str(Path(folder).resolve())]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SampleError(f"sample {seed}: calibrate exited {done.returncode}: {done.stderr.strip()[-400:]}")
    try:
        pairs = bench.figures(done.stdout)
    except bench.BenchError as error:
        raise SampleError(f"sample {seed}, calibrate: {error}") from None
    found = collect(pairs, TRIM_FIGURES, f"sample {seed}, calibrate")
    return {name: values[-1] for name, values in found.items()}


def working(seed, dc, expected_ua):
    """Refuse a sample whose dc bench settled off the working state, by its supply current."""
    idd = dc["idd_ua"][-1]
    if not abs(idd / expected_ua - 1) <= CURRENT_TOLERANCE:
        raise SampleError(f"sample {seed}: not a working part: supply current {idd:.4g} uA against "
                          f"{expected_ua:.4g} uA expected (tolerance {CURRENT_TOLERANCE * 100:g} %)")


def judge(seed, dc, trim=None):
    """One sample's row: least and greatest gain, greatest IZ/IX error, and what misses a limit."""
    row = {"seed": seed, "gain_least": min(dc["gain"]), "gain_greatest": max(dc["gain"]),
           "iz_error_pct": max(dc["iz_error_pct"]), "idd_ua": dc["idd_ua"][-1]}
    misses = []
    if row["gain_least"] < GAIN_LIMITS[0]:
        misses.append(f"gain {row['gain_least']:.5f} under {GAIN_LIMITS[0]}")
    if row["gain_greatest"] > GAIN_LIMITS[1]:
        misses.append(f"gain {row['gain_greatest']:.5f} over {GAIN_LIMITS[1]}")
    if row["iz_error_pct"] > IZ_ERROR_MAX:
        misses.append(f"IZ/IX error {row['iz_error_pct']:.3f} % over {IZ_ERROR_MAX}")
    if trim is not None:
        row.update(trim)
        if trim["offset_mv"] > OFFSET_TRIMMED_MAX:
            misses.append(f"trimmed offset {trim['offset_mv']:.3f} mV over {OFFSET_TRIMMED_MAX}")
    row["misses"] = misses
    return row


def summary(rows):
    """Worst of each figure with its sample, the untrimmed offset's mean and sigma, and the missing samples."""
    if not rows:
        raise SampleError("no samples to summarise")
    out = {"samples": len(rows),
           "gain_least": min((row["gain_least"], row["seed"]) for row in rows),
           "gain_greatest": max((row["gain_greatest"], row["seed"]) for row in rows),
           "iz_error_pct": max((row["iz_error_pct"], row["seed"]) for row in rows),
           "missed": [row["seed"] for row in rows if row["misses"]]}
    if all("vx_raw_mv" in row for row in rows):
        raw = [row["vx_raw_mv"] for row in rows]
        out["raw_mean_mv"] = statistics.fmean(raw)
        out["raw_sigma_mv"] = statistics.stdev(raw) if len(raw) > 1 else math.nan
        out["offset_mv"] = max((row["offset_mv"], row["seed"]) for row in rows)
        out["offset_raw_mv"] = max((row["offset_raw_mv"], row["seed"]) for row in rows)
        out["codes"] = sorted({int(row["code"]) for row in rows})
    return out


def table(rows, trim):
    lines = ["| sample | least gain | greatest gain | IZ/IX error (%) | supply (uA) |"
             + (" VX12 untrimmed (mV) | code | VX12 trimmed, abs (mV) |" if trim else "") + " misses |",
             "|---|---|---|---|---|" + ("---|---|---|" if trim else "") + "---|"]
    for row in rows:
        line = (f"| {row['seed']} | {row['gain_least']:.5f} | {row['gain_greatest']:.5f} | {row['iz_error_pct']:.3f} "
                f"| {row['idd_ua']:.2f} |")
        if trim:
            line += f" {row['vx_raw_mv']:+.2f} | {int(row['code'])} | {row['offset_mv']:.3f} |"
        lines.append(line + f" {'; '.join(row['misses']) or 'none'} |")
    return "\n".join(lines)


def run_one(seed, work, netlist, trim, expected_ua):
    """One sample's row, or the reason it could not be run."""
    folder = Path(work) / f"sample_{seed}"
    try:
        dc = dc_sample(seed, folder, netlist)
        working(seed, dc, expected_ua)
        found = trim_sample(seed, folder / "trim", netlist) if trim else None
    except (SampleError, bench.BenchError) as error:
        print(f"sample {seed}: failed: {error}", flush=True)
        return {"seed": seed, "failed": str(error)}
    row = judge(seed, dc, found)
    print(f"sample {seed}: gain {row['gain_least']:.5f} to {row['gain_greatest']:.5f}, "
          f"IZ/IX error {row['iz_error_pct']:.3f} %"
          + (f", VX12 {row['vx_raw_mv']:+.2f} mV untrimmed, code {int(row['code'])}, {row['offset_mv']:.3f} mV trimmed"
             if trim else "") + (f"; misses: {'; '.join(row['misses'])}" if row["misses"] else ""), flush=True)
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the dc bench (and the trim search) on mismatch samples at tt.")
    parser.add_argument("--samples", type=int, default=40, help="samples 1 to N, drawn as the sign-off draws them")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--trim", action="store_true", help="also run the calibration search on each sample")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--work", default="build/samples")
    parser.add_argument("--out", help="markdown file for the per-sample table and the summary")
    args = parser.parse_args(argv)
    if args.samples < 1 or args.jobs < 1:
        parser.error("--samples and --jobs must be at least 1")

    # run the samples
    started = time.monotonic()
    try:
        expected = settle.read_expected(EXPECTED, "tt", 1.5, 27)["idd_ua"]
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda seed: run_one(seed, args.work, args.netlist, args.trim, expected),
                                    range(1, args.samples + 1)))
        rows = [row for row in results if "failed" not in row]
        failed = [row for row in results if "failed" in row]
        found = summary(rows)
    except (SampleError, bench.BenchError, settle.SettleError) as error:
        print(f"samples: error: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - started

    # print the summary
    lines = [f"{found['samples']} samples at tt 1.5 V 27 C in {seconds:.0f} s on {args.jobs} cores",
             f"least gain {found['gain_least'][0]:.5f} (sample {found['gain_least'][1]}), "
             f"greatest {found['gain_greatest'][0]:.5f} (sample {found['gain_greatest'][1]})",
             f"greatest IZ/IX error {found['iz_error_pct'][0]:.3f} % (sample {found['iz_error_pct'][1]})"]
    if args.trim:
        lines += [f"VX12 untrimmed: mean {found['raw_mean_mv']:+.2f} mV, sigma {found['raw_sigma_mv']:.2f} mV, "
                  f"greatest |VX12| {found['offset_raw_mv'][0]:.2f} mV (sample {found['offset_raw_mv'][1]})",
                  f"trimmed: greatest |VX12| {found['offset_mv'][0]:.3f} mV (sample {found['offset_mv'][1]}), "
                  f"codes {' '.join(str(code) for code in found['codes'])}"]
    lines.append(f"samples with a miss: {' '.join(str(seed) for seed in found['missed']) or 'none'}")
    lines += [f"sample {row['seed']} could not be run: {row['failed']}" for row in failed]
    print("\n".join(lines))
    if args.out:
        Path(args.out).write_text("\n".join([f"- {line}" for line in lines] + ["", table(rows, args.trim), ""]))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
