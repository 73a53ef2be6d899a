"""Diffusion context shift of matched cells"""
import argparse
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from noalay.checks import geometry
from noalay.checks.spice_netlist import SpiceError, read_subckt, transistors
from noalay.sim import ngspice
from noalay.tech.sky130.layers import KitError, kit_file

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "signoff" / "primitives.limits.toml"
DEFAULT_PDK_ROOT = "/opt/pdk"

# Target: the dummies at each row end hold every figure within this of its value without sa and sb
TARGET_PCT = 0.2

MIRROR_IN = 10e-6  # A into the mirror's diode
REPLICA = 5e-6     # A through the diode replica that sets a pair's or array's gate

PAIR_PORTS = ("DA", "DB", "GA", "GB", "S", "B")
MIRROR_PORTS = ("IN", "OUT", "S", "B")
ARRAY_TAIL = ("G", "S", "B")
VARIANTS = ("drawn", "bare")
RESULT = re.compile(r"(\S+) = (\S+)")


class ContextError(ValueError):
    """An input, a deck or a result the context figure cannot be taken from."""


@dataclass
class Cell:
    name: str
    kind: str
    polarity: str
    ports: tuple
    instances: list
    model: str
    w: float
    l: float
    counts: dict


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Shift:
    cell: str
    corner: str
    value: float
    about: str
    group: str = None

    def line(self):
        return f"context {self.cell} {self.corner} shift_pct = {percent(self.value)} ({self.about})"


def percent(value):
    """Three decimals, with no minus sign on a value that rounds to zero."""
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def cell_kind(ports, where):
    if ports == MIRROR_PORTS:
        return "mirror"
    if ports == PAIR_PORTS:
        return "pair"
    if len(ports) > len(ARRAY_TAIL) and ports[-3:] == ARRAY_TAIL:
        return "array"
    raise ContextError(f"{where}: ports {' '.join(ports)} are of no matched kind (mirror, pair or quad, array)")


def context_faults(by_device, gates, nm_per_dbu):
    """Devices whose SPICE (sa, sb) multiset differs from their drawn gates', as texts."""
    faults = []
    for name in sorted(by_device):
        written = Counter()
        for t in by_device[name]:
            written[(round(t.sa * 1000, 6), round(t.sb * 1000, 6))] += t.m
        drawn = Counter((round(g.sa * nm_per_dbu, 6), round(g.sb * nm_per_dbu, 6)) for g in gates if g.device == name)
        if written != drawn:
            faults.append(f"{name}: SPICE sa, sb {pairs(written - drawn)} um against drawn {pairs(drawn - written)} um")
    return faults


def pairs(counter):
    found = [f"({sa / 1000:g}, {sb / 1000:g})" for (sa, sb), n in sorted(counter.items()) for _ in range(n)]
    return " ".join(found) or "none"


def read_cell(gds_dir, spice_dir, name):
    """The cell's SPICE, every MOS line's sa and sb checked against its drawn gates."""
    spice_path = Path(spice_dir) / f"{name}.spice"
    subckt = read_subckt(spice_path, name)
    lines = transistors(subckt, spice_path)
    if not lines:
        raise ContextError(f"{spice_path}: no MOS line")

    # every MOS line carries its drawn context
    where = {inst.name: inst.line for inst in subckt.instances}
    for t in lines:
        if t.sa is None:
            raise ContextError(f"{spice_path}:{where[t.name]}: {t.name} carries no sa and sb; every gate's drawn "
                               f"diffusion ends are asked")

    # tie the drawn gates to the devices
    gds_path = Path(gds_dir) / f"{name}.gds"
    devices = geometry.merge(lines)
    layout, top = geometry.load(gds_path, name)
    gates, faults = geometry.read_gates(layout, top)
    faults += geometry.assign(gates, devices)
    if faults:
        raise ContextError(f"{gds_path}: gates not tied to the SPICE of {spice_path}: {'; '.join(faults)}")

    # compare sa and sb to the nm
    by_device = {}
    for t in lines:
        by_device.setdefault(geometry.stem(t.name), []).append(t)
    faults = context_faults(by_device, gates, layout.dbu * 1000)
    if faults:
        raise ContextError(f"{spice_path} against {gds_path}: sa and sb differ from the drawing: {'; '.join(faults)}")

    # read the bench's facts: kind, polarity, unit device, gates of each drain
    kind = cell_kind(subckt.ports, spice_path)
    active = [t for t in lines if not t.dummy]
    units = {(t.model, t.w, t.l) for t in active}
    if len(units) != 1:
        raise ContextError(f"{spice_path}: matched devices of {len(units)} model, W, L sets; one asked")
    model, w, l = units.pop()
    polarity = "p" if "__pfet_" in model else "n"
    counts = Counter()
    for t in active:
        counts[t.d] += t.m
    cell = Cell(name, kind, polarity, subckt.ports, subckt.instances, model, w, l, dict(counts))
    if set(counts) != set(measured(cell)):
        raise ContextError(f"{spice_path}: matched devices drain into {' '.join(sorted(counts))}; a {kind} bench "
                           f"reads {' '.join(measured(cell))}")
    return cell


def read_corners(path):
    """Corners of the spec, in its order."""
    try:
        spec = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ContextError(f"{path}: cannot be read ({error})") from None
    corners = []
    for k, entry in enumerate(spec.get("corner", [])):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise ContextError(f"{path}: corner {k + 1} lacks name, process, vdd or temp ({error})") from None
        if not re.fullmatch(r"\w+", corner.process) or not re.fullmatch(r"\w+", corner.name):
            raise ContextError(f"{path}: corner {corner.name!r} process {corner.process!r} is not one word")
        corners.append(corner)
    if not corners:
        raise ContextError(f"{path}: no [[corner]]")
    return corners


def subckt_text(cell, variant):
    """The cell's subcircuit as written, or with sa and sb dropped."""
    lines = [f".subckt {cell.name}_{variant} {' '.join(cell.ports)}"]
    for inst in cell.instances:
        params = {k: v for k, v in inst.params.items() if variant == "drawn" or k not in ("sa", "sb")}
        words = [inst.name, *inst.nodes, inst.model] + [f"{k}={v}" for k, v in params.items()]
        lines.append(" ".join(words))
    return lines + [f".ends {cell.name}_{variant}"]


def measured(cell):
    """Ports whose current the bench reads, in port order."""
    if cell.kind == "mirror":
        return ["IN", "OUT"]
    if cell.kind == "pair":
        return ["DA", "DB"]
    return list(cell.ports[:-3])


def result_name(cell, variant, port):
    return f"{cell.name}_{variant}_{port}".lower()


def ammeter(name, supply, node, polarity):
    """A 0 V source that reads positive for an n drain's sunk or a p drain's sourced current."""
    return f"{name} {supply} {node} 0" if polarity == "n" else f"{name} {node} {supply} 0"


def bench(cell, k):
    """Bench lines of one cell, drawn and bare side by side; ideal sources only here."""
    rail = "0" if cell.polarity == "n" else "vdd"
    lines = [f"* {cell.name}: {cell.kind}, {cell.polarity} devices, source and body at {rail}"]

    # set the gate of a pair or array from a diode replica
    gate = f"g{k}"
    if cell.kind != "mirror":
        fed = f"vdd {gate}" if cell.polarity == "n" else f"{gate} 0"
        lines += [f"xr{k} {gate} {gate} {rail} {rail} {cell.model} w={cell.w:g} l={cell.l:g} nf=1",
                  f"ir{k} {fed} {REPLICA:g}"]

    for variant in VARIANTS:
        tag = f"{k}{variant[0]}"
        nodes = {port: f"n{tag}_{port.lower()}" for port in cell.ports}
        nodes.update(S=rail, B=rail)

        # feed the mirror's diode from an ideal source, hold every drain at half the supply
        for port in measured(cell):
            if port == "IN":
                fed = f"vdd f{tag}" if cell.polarity == "n" else f"f{tag} 0"
                lines += [f"i{tag} {fed} {MIRROR_IN:g}",
                          ammeter(f"v{tag}_{port.lower()}", f"f{tag}", nodes[port], cell.polarity)]
            else:
                lines.append(ammeter(f"v{tag}_{port.lower()}", "half", nodes[port], cell.polarity))
        if cell.kind == "pair":
            nodes.update(GA=gate, GB=gate)
        elif cell.kind == "array":
            nodes.update(G=gate)
        lines.append(f"x{tag} {' '.join(nodes[port] for port in cell.ports)} {cell.name}_{variant}")
    return lines


def deck(cells, corner, library):
    """One deck of every cell at one corner, its results printed as 'name = number'."""
    lines = [f"* Diffusion context of matched cells at corner {corner.name}: each cell drawn and bare (sa, sb dropped)",
             "* generated by noalay.context (python -m noalay.context); do not edit",
             f".lib {library} {corner.process}",
             f".temp {corner.temp:g}",
             f"vdd vdd 0 {corner.vdd:g}",
             f"vhalf half 0 {corner.vdd / 2:g}"]
    for cell in cells:
        for variant in VARIANTS:
            lines += subckt_text(cell, variant)
    for k, cell in enumerate(cells):
        lines += bench(cell, k)

    # print every current with 13 digits, since echo gives only six
    lines += [".control", "set numdgt=12", "op"]
    for k, cell in enumerate(cells):
        for variant in VARIANTS:
            for port in measured(cell):
                name = result_name(cell, variant, port)
                lines += [f"let {name} = i(v{k}{variant[0]}_{port.lower()})", f"print {name}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def parse_results(text, names, where):
    """name: value of every wanted 'name = number' line; a missing, doubled or unparsable one fails."""
    wanted, found = {name.lower() for name in names}, {}
    for line in text.splitlines():
        name = re.split(r"[\s=]", line.strip(), maxsplit=1)[0].lower()
        if name not in wanted:
            continue
        if name in found:
            raise ContextError(f"{where}: result {name} printed twice")
        match = RESULT.fullmatch(line.strip())
        try:
            number = float(match.group(2)) if match else math.nan
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise ContextError(f"{where}: result line {line.strip()!r} is not 'name = number'")
        found[name] = number
    missing = sorted(wanted - set(found))
    if missing:
        raise ContextError(f"{where}: no result for {', '.join(missing)}")
    return found


def run_corner(cells, corner, library, work):
    """Results of one corner's deck, run by ngspice on one thread."""
    name = f"context_{corner.name}"
    deck_path, log_path = Path(work) / f"{name}.sp", Path(work) / f"{name}.log"
    print(f"context {corner.name}: ngspice -b {deck_path}", flush=True)
    start = time.monotonic()
    try:
        text = ngspice.run(deck(cells, corner, library), work, name)
    except ngspice.SimError as error:
        raise ContextError(str(error)) from None
    names = [result_name(c, v, p) for c in cells for v in VARIANTS for p in measured(c)]
    results = parse_results(text, names, f"{deck_path} (log {log_path})")
    print(f"context {corner.name}: done in {time.monotonic() - start:.0f} s", flush=True)
    return results


def current(results, cell, variant, port):
    value = results[result_name(cell, variant, port)]
    if value <= 0:
        raise ContextError(f"{cell.name} {variant}: current of {port} is {value:g} A, not positive")
    return value


def worst_group(figures):
    """(group, figure) of greatest |figure|; ties go to the first name."""
    return min(figures.items(), key=lambda item: (-abs(item[1]), item[0]))


def worst_corner(shifts):
    """The shift of greatest |value|; ties go to the first in the spec's corner order."""
    return max(enumerate(shifts), key=lambda item: (abs(item[1].value), -item[0]))[1]


def passes(value):
    return abs(value) <= TARGET_PCT


def shift(cell, corner, results):
    """The cell's figure with drawn sa and sb less the figure without them, %."""
    def read(variant, port):
        return current(results, cell, variant, port)

    if cell.kind == "mirror":
        ratio = {v: read(v, "OUT") / read(v, "IN") for v in VARIANTS}
        return Shift(cell.name, corner, 100 * (ratio["drawn"] / ratio["bare"] - 1), "OUT against IN")
    if cell.kind == "pair":
        imbalance = {v: 100 * (read(v, "DA") - read(v, "DB")) / ((read(v, "DA") + read(v, "DB")) / 2)
                     for v in VARIANTS}
        return Shift(cell.name, corner, imbalance["drawn"] - imbalance["bare"], "DA against DB")

    # each group's current per gate against the array's mean per gate
    spread = {}
    for v in VARIANTS:
        per_gate = {g: read(v, g) / cell.counts[g] for g in measured(cell)}
        mean = sum(read(v, g) for g in per_gate) / sum(cell.counts[g] for g in per_gate)
        spread[v] = {g: 100 * (value / mean - 1) for g, value in per_gate.items()}
    group, value = worst_group({g: spread["drawn"][g] - spread["bare"][g] for g in measured(cell)})
    return Shift(cell.name, corner, value, f"group {group} per gate against the array's mean", group)


def simulate(cells, corners, work, jobs=3):
    """Shifts of every cell, a list per cell in corner order."""
    if not shutil.which("ngspice"):
        raise ContextError("ngspice is not on PATH")
    library = kit_file(("sky130A", "libs.tech", "ngspice", "sky130.lib.spice"))
    if not library.is_file():
        raise ContextError(f"{library}: no such model library")
    Path(work).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = [pool.submit(run_corner, cells, corner, library, work) for corner in corners]
        results = [run.result() for run in runs]
    return {cell.name: [shift(cell, corner.name, found) for corner, found in zip(corners, results)]
            for cell in cells}


def git_commit(page=None):
    """Short HEAD, and '+changes' when the tree differs from it anywhere but in the page being written."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise ContextError(f"git {' '.join(words)} failed in {ROOT}: {done.stderr.strip()}")
        return done.stdout.strip()

    skip = [f":(exclude){Path(page).resolve().relative_to(ROOT)}"] if page and Path(page).resolve().is_relative_to(ROOT) else []
    changed = git("status", "--porcelain", "--", ".", *skip)
    return git("rev-parse", "--short", "HEAD") + ("+changes" if changed else "")


def write_doc(path, shifts, corners, command):
    """A short Markdown page of the shifts and verdicts."""
    names = [c.name for c in corners]
    lines = ["Generated by `make context` (`python -m noalay.context`). Do not edit it by hand.", "",
             f"Run on {datetime.date.today().isoformat()} at commit {git_commit(path)} with `{command}`.", "",
             "# Diffusion context of the matched cells", "",
             "The kit's transistor models shift a gate's current with its distance to the ends of its diffusion "
             "(sa and sb). Every gate line of a matched cell's SPICE carries its drawn sa and sb, checked against "
             "the GDS to the nm. Each cell is simulated twice in one ngspice deck per corner, as written and with "
             "sa and sb removed, and the table gives how far the cell's figure moves between the two.", "",
             "The figure of a mirror is its current ratio, with 10 uA into IN and OUT held at half the supply. "
             "The figure of a pair or quad is the imbalance of A and B, 100 (IA - IB) / mean, with both gates "
             "on a diode-connected replica of the unit carrying 5 uA and both drains at half the supply. "
             "The figure of an array is each group's current per gate against the array's mean per gate, "
             "biased like a pair, and the group that moves most is shown.", "",
             f"Shifts are in %. A cell meets its target when |shift| <= {TARGET_PCT:g} % at every corner, and "
             "the dummy gates at each row end are drawn to give that. You can rerun the page with "
             "`make context`, which builds the cells first.", "",
             "| cell | figure | " + " | ".join(names) + " | verdict |",
             "|---|---|" + "---:|" * len(names) + "---|"]
    for cell, found in shifts.items():
        figure = "worst group per gate (group)" if found[0].group else found[0].about
        values = [percent(s.value) + (f" ({s.group})" if s.group else "") for s in found]
        verdict = "PASS" if passes(worst_corner(found).value) else "MISS"
        lines.append(f"| `{cell}` | {figure} | " + " | ".join(values) + f" | {verdict} |")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Shift of each matched cell's figure from its drawn diffusion "
                                                 "context (sa, sb), simulated at every corner of the spec.")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--spice", default="build/spice", help="folder of CELL.spice")
    parser.add_argument("--spec", default=str(SPEC), help="locked spec whose [[corner]] entries are run")
    parser.add_argument("--work", default="build/context", help="folder for the decks and ngspice logs")
    parser.add_argument("--jobs", type=int, default=3, help="corners run at once, one thread each")
    parser.add_argument("--doc", help="write a Markdown page of the results here")
    parser.add_argument("cells", nargs="+", metavar="CELL", help="matched cells")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if len(set(args.cells)) != len(args.cells):
        parser.error("a cell is given twice")
    os.environ.setdefault("PDK_ROOT", DEFAULT_PDK_ROOT)

    # read and check every cell, then simulate
    try:
        corners = read_corners(args.spec)
        cells = []
        for name in args.cells:
            cells.append(read_cell(args.gds, args.spice, name))
            print(f"context {name} read: {cells[-1].kind}, sa and sb of every gate as drawn", flush=True)
        shifts = simulate(cells, corners, args.work, args.jobs)
    except (ContextError, SpiceError, geometry.GdsError, KitError, OSError) as error:
        print(f"context error: {error}", file=sys.stderr)
        return 2

    # print each corner, then each cell's worst
    for found in shifts.values():
        for s in found:
            print(s.line())
    missed = 0
    for cell, found in shifts.items():
        worst = worst_corner(found)
        verdict = "PASS" if passes(worst.value) else "MISS"
        missed += verdict == "MISS"
        print(f"context {cell} {verdict} worst {worst.corner} shift_pct = {percent(worst.value)}, "
              f"target |shift_pct| <= {TARGET_PCT:g}")

    if args.doc:
        command = " ".join(["python -m noalay.context", *(argv if argv is not None else sys.argv[1:])])
        try:
            write_doc(args.doc, shifts, corners, command)
        except (ContextError, OSError) as error:
            print(f"context error: {error}", file=sys.stderr)
            return 2
        print(f"context: wrote {args.doc}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
