"""Bench decks as the sign-off runs them"""
import math
import os
import re
import subprocess
from pathlib import Path

# Runs under the system python3 as part of a sign-off command bench, so only the standard library is used.

# ngspice settings of the sign-off's own runs, written as .spiceinit beside each deck
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")
SUPPLY_PARAM = re.compile(r"^\s*\.param\s+vdd\s*=", re.IGNORECASE)


class BenchError(RuntimeError):
    """A bench deck that cannot be composed, run or read."""


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror or error}") from None


def compose(bench_text, header_text, netlist):
    """The bench's title, the sign-off's header, the netlist, then the bench's own lines.

    The header sets the corner's models, .temp and .param vdd, so a bench's own '.param vdd' line is dropped.
    """
    lines = bench_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("the bench has no title line")
    if not any(line.strip().lower() == ".end" for line in lines):
        raise BenchError("the bench has no .end line")
    if not any(SUPPLY_PARAM.match(line) for line in header_text.splitlines()):
        raise BenchError("the header sets no .param vdd")
    body = [line for line in lines[1:] if not SUPPLY_PARAM.match(line)]
    return "\n".join([lines[0], header_text.rstrip(), f".include {netlist}", *body]) + "\n"


def run(deck, folder, name):
    """Run one deck in batch mode, one thread, with the sign-off's settings; return ngspice's output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    (folder / f"{name}.log").write_text(done.stdout + "\n* stderr\n" + done.stderr)
    errors = [line.strip() for line in (done.stdout + "\n" + done.stderr).splitlines() if faulty(line)]
    if done.returncode != 0:
        errors.append(f"ngspice exited {done.returncode}")
    if errors:
        raise BenchError(f"{folder}/{name}.sp: {'; '.join(errors[:5])} (log {folder}/{name}.log)")
    return done.stdout


def faulty(line):
    """An ngspice line that voids a run: an error, an aborted analysis or an invalid model value."""
    text = line.strip().lower()
    return (text.startswith("error") or "fatal" in text or text.startswith("warning from checkvalid")
            or "simulation(s) aborted" in text or "timestep too small" in text)


def figures(text):
    """Every 'name = number' line of ngspice's output, in order; a garbled number fails."""
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        found = FIGURE.match(line.strip())
        if not found:
            continue
        name, value_text = found.groups()
        try:
            value = float(value_text)
        except ValueError:
            raise BenchError(f"line {number}: {name} = {value_text!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"line {number}: {name} = {value_text}")
        out.append((name, value))
    return out


# ---------------------------------------------------------------- resistor temperature coefficient

# res_xhigh_po's body in the model set that sky130.lib.spice reads, where ngspice applies tc1 and tc2
BODY_MODEL = ("sky130A", "libs.ref", "sky130_fd_pr", "spice", "sky130_fd_pr__res_xhigh_po__base.model.spice")
BODY_TC = re.compile(r"^rbody\s.*\n\+\s*tc1\s*=\s*(\S+)\s*\n\+\s*tc2\s*=\s*(\S+)\s*$", re.MULTILINE)
TNOM = 27.0   # ngspice's default nominal temperature, which the body's instance TC is taken from


def library_tc(pdk_root=None):
    """tc1 and tc2 of res_xhigh_po's body as sky130.lib.spice applies them, and their nominal temperature."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set: the resistor's TC is read from the kit")
    path = Path(root, *BODY_MODEL)
    found = BODY_TC.search(read(path))
    if not found:
        raise BenchError(f"{path}: no tc1 and tc2 on the body resistor rbody")
    try:
        tc1, tc2 = float(found.group(1)), float(found.group(2))
    except ValueError:
        raise BenchError(f"{path}: tc1 {found.group(1)!r} or tc2 {found.group(2)!r} is not a number") from None
    return tc1, tc2, TNOM


def length_scale(temp, tc):
    """Body length factor that gives a flat-simulated resistor its temperature coefficients."""
    tc1, tc2, tnom = tc
    delta = temp - tnom
    return 1 + tc1 * delta + tc2 * delta * delta
