"""ngspice decks and runs on the kit's continuous models"""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from noalay.tech.sky130.layers import kit_file

MODELS = ("sky130A", "libs.tech", "combined")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# spec word -> (parameter file, rescap file)
RESISTOR_CORNERS = {None: ("nom", "typical"), "nom": ("nom", "typical"),
                    "high": ("high", "high"), "low": ("low", "low")}
CAP_CORNERS = {None: "nom", "nom": "nom", "high": "high", "low": "low"}
RESULT = re.compile(r"^(\S+) = (\S+)\s*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TIMEOUT = 900


class SimError(RuntimeError):
    """A deck that cannot be written, run or read."""


def model_folder(kit="sky130"):
    return kit_file(MODELS, kit)


def header(process, res=None, cap=None, kit="sky130", mismatch=False):
    """Model lines for one corner of the kit's continuous library, mismatch off unless asked."""
    if process not in PROCESSES:
        raise SimError(f"process {process!r}: the kit has {', '.join(PROCESSES)}")
    if res not in RESISTOR_CORNERS or cap not in CAP_CORNERS:
        raise SimError(f"res {res!r}, cap {cap!r}: the kit has nom, high and low")
    if res is not None and cap is not None and res != cap:
        raise SimError(f"res {res} with cap {cap}: the kit's files pair them alike")
    root = model_folder(kit)
    parameters, rescap = RESISTOR_CORNERS[res]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{parameters}.spice",
        f"continuous/parameters_cap_{CAP_CORNERS[cap]}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{rescap}__cap_{rescap}.spice",
        f"rescap/res_{rescap}__cap_{rescap}__lin.spice",
    ]
    missing = [name for name in files if not (root / name).is_file()]
    if missing:
        raise SimError(f"{root}: the kit lacks {', '.join(missing)}")
    lines = [f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {root / name}" for name in files]
    return "\n".join(lines)


def resistor_tc(res=None, kit="sky130"):
    """tc1 and tc2 of res_xhigh_po's body at a resistor corner, read from the kit."""
    root = model_folder(kit) / "continuous"
    parameters, _ = RESISTOR_CORNERS.get(res, (None, None))
    if parameters is None:
        raise SimError(f"res {res!r}: the kit has nom, high and low")
    sheet = read(root / f"parameters_res_{parameters}.spice")
    found = re.search(rf"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{{({NUMBER})\+corner_factor\*({NUMBER})\}}", sheet)
    if not found:
        raise SimError(f"{root}/parameters_res_{parameters}.spice: no sheet resistance of res_xhigh_po")
    rs = float(found.group(1)) + float(found.group(2))
    models = read(root / "models_resistors.spice")
    found = re.search(rf"\.model resbody r tc1 = \{{({NUMBER})({NUMBER})\*sw_sky130_fd_pr__res_xhigh_po_rs\}}"
                      rf" tc2 = ({NUMBER}) tnom = ({NUMBER})", models)
    if not found:
        raise SimError(f"{root}/models_resistors.spice: no temperature coefficients of res_xhigh_po's body")
    tc1 = float(found.group(1)) + float(found.group(2)) * rs
    return tc1, float(found.group(3)), float(found.group(4))


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise SimError(f"{path}: {error.strerror or error}") from None


def run(deck, folder, name="run"):
    """Run one deck in batch mode, one thread, in its own folder; return ngspice's output."""
    if shutil.which("ngspice") is None:
        raise SimError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "-n", f"{name}.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SimError(f"{folder}/{name}.sp: ngspice ran past {TIMEOUT} s") from None
    (folder / f"{name}.log").write_text(done.stdout + "\n* stderr\n" + done.stderr)
    found = faults(done.returncode, done.stdout, done.stderr)
    if found:
        raise SimError(f"{folder}/{name}.sp: {'; '.join(found)} (log {folder}/{name}.log)")
    return done.stdout


def faults(returncode, stdout, stderr):
    """ngspice's error lines, a vector it could not print, and a non-zero exit, as texts."""
    lines = (line.strip() for line in (stdout + "\n" + stderr).splitlines())
    found = [line for line in lines if line.lower().startswith("error") or "fatal" in line.lower()
             or line.startswith("Warning from checkvalid")]
    if returncode != 0:
        found.append(f"ngspice exited {returncode}")
    return found


def blocks(text, marker="== point ", end="== end"):
    """Split ngspice output at marker lines into {marker words: {name: value}}."""
    out = {}
    current = None
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith(marker):
            current = tuple(line[len(marker):].split())
            if current in out:
                raise SimError(f"line {number}: point {' '.join(current)} twice")
            out[current] = {}
            continue
        if line == end:
            finished = True
            current = None
            continue
        found = RESULT.match(line)
        if not found or current is None:
            continue
        name, text_value = found.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise SimError(f"line {number}: {name} = {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise SimError(f"line {number}: {name} = {text_value}")
        out[current][name] = value
    if not finished:
        raise SimError("the output ends before its end marker")
    if not out:
        raise SimError("the output holds no point")
    return out
