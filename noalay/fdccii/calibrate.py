"""Trim calibration of the conveyor"""
import argparse
import math
import os
import re
import select
import subprocess
import sys
import time
from pathlib import Path

from noalay.fdccii import settle
from noalay.sim import bench

# Runs as the sign-off's trim command bench under the system python3, so only the standard library is used.
# The project's own header and the nodeset run import noalay.sim.ngspice, and only when they are asked for.

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "trim.sp"
NODESETS = ROOT / "benches" / "trim_nodeset.spice"
EXPECTED = ROOT / settle.TABLE
NETLIST = ROOT / "build" / "spice" / "fdccii.spice"
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
NODESET_COMMAND = "python3 -m noalay.fdccii.calibrate --nodesets benches/trim_nodeset.spice"
COLD_COMMAND = NODESET_COMMAND + " --cold-nodesets"

# trim code: TRIM4 is the MSB, a pin at the supply is a 1
BITS = 5
CODES = 1 << BITS
MID = 16
SOURCES = {bit: f"Vtrim{bit}" for bit in range(BITS)}

# corners of signoff/fdccii.limits.toml: process, res, cap
CORNERS = {"tt": ("tt", "nom", "nom"), "ss": ("ss", "high", "high"), "ff": ("ff", "low", "low"),
           "ss_rclow": ("ss", "low", "low"), "ff_rchigh": ("ff", "high", "high")}
NOMINAL = ("tt", 1.5, 27.0)

# guards on every op
COMMON_MODE_TOLERANCE = 0.020   # V of X's common mode from VCM
CURRENT_TOLERANCE = 0.20        # of the table's supply current
SUPPLY_TOLERANCE = 1e-6         # V of the follower's supply from the run's vdd
# An offset drives VX12 / R_X through the bench's load between X1 and X2, and the Z copies carry the same
# current into the Z sources, so a working part's supply current grows by 2 |VX12| / R_X.
LOAD_OHMS = 10e3                # Rx_f of benches/trim.sp
LOAD_PATHS = 2

# nodes that move more than this between codes 16 and 15 get no .nodeset
CODE_MOVE = 0.1
# nodes that rise more than this a volt of the supply get their .nodeset against {vdd}
SUPPLY_SLOPE = 0.5
SUPPLY_STEP = 0.1

# cold points with a node set of their own: corner, vdd, temp
COLD_POINTS = (("tt", 1.4, -20.0), ("ss", 1.4, -20.0), ("ss", 1.5, -20.0), ("ff", 1.4, -20.0))

# power-up of the nominal part at a cold point: ramp, length, span kept at the end, greatest step
# Steps of up to 50 ns end within 0.04 mV of 10 ns steps at the four points in a third of the time. At 100 ns
# the trapezoidal rule leaves some nodes alternating by 1.3 mV from step to step at ss 1.5 V -20 C.
RAMP = 1e-6
POWERUP = 30e-6
KEPT = 5e-6
POWERUP_STEP = 50e-9
POWERUP_FILE = "powerup.txt"
# V a node may move over the kept span, and V the op may leave the power-up's end state by
SETTLED = 1e-3

# transfer limits: greatest step of VX12 and DNL
STEP_LIMIT = 2.5e-3
DNL_LIMIT = 0.25

# session
# A command group that has not answered within READ_LIMIT is taken as a hung ngspice: it is killed and the run fails.
READ_LIMIT = 300.0
PROBES = ("v(x1_f)", "v(x2_f)", "v(vcm_f)", "v(vdd_f)", "i(vdd_f)")
ANSWER = re.compile(r"^(\S+) = (\S+)$")
FAILURES = ("simulation(s) aborted", "timestep too small", "dc solution failed", "could not be simulated",
            "iteration limit reached", "no convergence", "doanalyses:")


class CalibrateError(RuntimeError):
    """A run that cannot give a trim code: a failed simulation, a garbled answer or a part that is not working."""


def say(text):
    print(text, flush=True)


# ---------------------------------------------------------------- search

def keep(vx12):
    """Keep a trial bit while VX12 is still below zero, since VX12 rises with the code."""
    return vx12 < 0


def nearest(readings, codes):
    """The code of least |VX12| among codes; on an exact tie the one nearer mid-scale, then the lower."""
    return min(codes, key=lambda code: (abs(readings[code]), abs(code - MID), code))


def search(measure):
    """Trim code of least |VX12| and every reading taken, by code; measure(code) gives VX12 in V."""
    readings = {}

    def reading(code):
        if code not in readings:
            readings[code] = measure(code)
        return readings[code]

    # successive approximation, MSB first
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if keep(reading(trial)):
            code = trial

    # the final code and its neighbours
    near = [candidate for candidate in (code - 1, code, code + 1) if 0 <= candidate < CODES]
    for candidate in near:
        reading(candidate)
    return nearest(readings, near), readings


def transfer(readings):
    """End-point LSB, steps, DNL and range of VX12 over every code; readings in V by code."""
    missing = [code for code in range(CODES) if code not in readings]
    if missing:
        raise CalibrateError(f"no reading at code {', '.join(map(str, missing))}")
    values = [readings[code] for code in range(CODES)]
    lsb = (values[-1] - values[0]) / (CODES - 1)
    if not lsb > 0:
        raise CalibrateError(f"VX12 moves {(values[-1] - values[0]) * 1e3:+.4f} mV from code 0 to code {CODES - 1}, "
                             "so the trim has no LSB and no DNL")

    # steps and DNL, each named by the upper code of its step
    steps = {code: values[code] - values[code - 1] for code in range(1, CODES)}
    dnl = {code: steps[code] / lsb - 1 for code in steps}
    greatest = max(steps, key=lambda code: steps[code])
    least = min(steps, key=lambda code: steps[code])
    worst = max(dnl, key=lambda code: abs(dnl[code]))

    # steps past each limit, counted, with the worst named
    misses = []
    over = [code for code in steps if steps[code] > STEP_LIMIT]
    if over:
        misses.append(f"{len(over)} steps over {STEP_LIMIT * 1e3:g} mV, the greatest "
                      f"{steps[greatest] * 1e3:.4f} mV to code {greatest}")
    past = [code for code in dnl if abs(dnl[code]) > DNL_LIMIT]
    if past:
        misses.append(f"{len(past)} steps with a DNL past {DNL_LIMIT:g} LSB, the worst {dnl[worst]:+.4f} LSB "
                      f"to code {worst}")
    return {"lsb": lsb, "steps": steps, "dnl": dnl, "greatest": greatest, "least": least, "worst": worst,
            "below": values[0] - values[MID], "above": values[-1] - values[MID], "misses": misses}


# ---------------------------------------------------------------- ngspice session

def faulty(line):
    """An ngspice line that voids the sample; a nodeset on a node that is not there is only a warning."""
    text = line.strip().lower()
    if "nodeset on non-existent node" in text:
        return False
    return (text.startswith("error") or "fatal" in text or text.startswith("warning from checkvalid")
            or any(failure in text for failure in FAILURES))


class Session:
    """One ngspice process in pipe mode that answers one group of commands at a time."""

    def __init__(self, folder, read_limit=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("\n".join(bench.SPICEINIT) + "\n")
        self.read_limit = READ_LIMIT if read_limit is None else read_limit
        self.count = 0
        self.pending = b""
        self.transcript = open(self.folder / "trim.log", "w")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            self.transcript.close()
            raise CalibrateError("ngspice is not on PATH") from None

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.close()
        else:
            self.kill()

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()
        self.transcript.close()

    def lines(self, until, where):
        """Output lines up to the line equal to until, or every line to the end when until is None."""
        out = []
        deadline = time.monotonic() + self.read_limit
        while True:
            while b"\n" in self.pending:
                raw, self.pending = self.pending.split(b"\n", 1)
                line = raw.decode(errors="replace").rstrip("\r")
                self.transcript.write(line + "\n")
                if until is not None and line.strip() == until:
                    return out
                out.append(line)
            remaining = deadline - time.monotonic()
            if remaining <= 0:
                self.kill()
                raise CalibrateError(f"{where}: no answer from ngspice within {self.read_limit:g} s; it was killed "
                                     f"(transcript {self.folder / 'trim.log'})")
            ready, _, _ = select.select([self.process.stdout], [], [], remaining)
            if not ready:
                continue
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if chunk:
                self.pending += chunk
                continue

            # end of output: what is left is the last line
            if self.pending:
                out.append(self.pending.decode(errors="replace"))
                self.transcript.write(out[-1] + "\n")
                self.pending = b""
            if until is None:
                return out
            code = self.process.wait()
            self.transcript.close()
            errors = [line.strip() for line in out if faulty(line)]
            raise CalibrateError(f"{where}: ngspice ended (exit {code}) before answering"
                                 + (f": {'; '.join(errors[:5])}" if errors else "")
                                 + f" (transcript {self.folder / 'trim.log'})")

    def ask(self, commands, where):
        """Output of a group of commands, read up to the marker echoed after them; an error line fails."""
        self.count += 1
        marker = f"@@calibrate_{self.count}@@"
        text = "".join(f"{command}\n" for command in commands) + f"echo {marker}\n"
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            self.kill()
            raise CalibrateError(f"{where}: ngspice ended (exit {self.process.returncode}) before the commands "
                                 f"were sent (transcript {self.folder / 'trim.log'})") from None
        out = self.lines(marker, where)
        errors = [line.strip() for line in out if faulty(line)]
        if errors:
            self.kill()
            raise CalibrateError(f"{where}: {'; '.join(errors[:5])} (transcript {self.folder / 'trim.log'})")
        return out

    def close(self):
        """Quit ngspice; an error at the end or a non-zero exit fails."""
        try:
            self.process.stdin.write(b"quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        out = self.lines(None, "quit")
        code = self.process.wait()
        self.transcript.close()
        errors = [line.strip() for line in out if faulty(line)]
        if errors or code != 0:
            raise CalibrateError(f"quit: {'; '.join(errors[:5] + [f'ngspice exited {code}'])} "
                                 f"(transcript {self.folder / 'trim.log'})")


def answers(lines, names, where):
    """Values of the printed names, each on exactly one 'name = number' line."""
    found = {}
    for line in lines:
        match = ANSWER.match(line.strip())
        if not match or match.group(1).lower() not in names:
            continue
        name, text = match.group(1).lower(), match.group(2)
        if name in found:
            raise CalibrateError(f"{where}: {name} printed twice")
        found[name] = number(text, f"{where}: {name} =")
    missing = [name for name in names if name not in found]
    if missing:
        raise CalibrateError(f"{where}: ngspice printed no {', '.join(missing)}")
    return found


# ---------------------------------------------------------------- the follower

def expected_supply(quiescent_ua, vx12):
    """The follower's supply current in uA at an offset: its quiescent current and the load current twice."""
    return quiescent_ua + LOAD_PATHS * abs(vx12) / LOAD_OHMS * 1e6


class Part:
    """The follower of one run: VX12 at each trim code, every op guarded against a dead or latched part."""

    def __init__(self, session, vdd, idd_ua, report=say):
        self.session = session
        self.vdd = vdd
        self.idd_ua = idd_ua
        self.report = report
        self.points = 0

    def probe(self, code):
        """Probe values of the op at a code."""
        if not 0 <= code < CODES:
            raise CalibrateError(f"code {code} is outside 0 to {CODES - 1}")
        commands = [f"alter {SOURCES[bit]} dc={self.vdd if code >> bit & 1 else 0:.10g}"
                    for bit in reversed(range(BITS))]
        # A failed op leaves no vectors to print, so a stale reading of the last code cannot pass.
        commands += ["destroy all", "op", "print " + " ".join(PROBES)]
        values = answers(self.session.ask(commands, f"code {code}"), PROBES, f"code {code}")
        self.points += 1
        return values

    def vx12(self, code):
        values = self.probe(code)
        vx12 = values["v(x1_f)"] - values["v(x2_f)"]
        common = (values["v(x1_f)"] + values["v(x2_f)"]) / 2
        idd_ua = -1e6 * values["i(vdd_f)"]
        self.report(f"calibrate: code {code:2d}: VX12 {vx12 * 1e3:+.5f} mV, X common mode {common:.4f} V, "
                    f"VCM {values['v(vcm_f)']:.4f} V, supply {idd_ua:.2f} uA")

        # guard the op
        faults = []
        if abs(common - values["v(vcm_f)"]) > COMMON_MODE_TOLERANCE:
            faults.append(f"X common mode {common:.4f} V is {(common - values['v(vcm_f)']) * 1e3:+.1f} mV from "
                          f"VCM {values['v(vcm_f)']:.4f} V (tolerance {COMMON_MODE_TOLERANCE * 1e3:g} mV)")
        expected = expected_supply(self.idd_ua, vx12)
        if not abs(idd_ua / expected - 1) <= CURRENT_TOLERANCE:
            faults.append(f"supply current {idd_ua:.4g} uA against {expected:.4g} uA expected with VX12's load "
                          f"current (tolerance {CURRENT_TOLERANCE * 100:g} %)")
        if abs(values["v(vdd_f)"] - self.vdd) > SUPPLY_TOLERANCE:
            faults.append(f"supply {values['v(vdd_f)']:.6g} V, not the run's {self.vdd:g} V")
        if faults:
            raise CalibrateError(f"code {code}: not a working part: {'; '.join(faults)} "
                                 f"(VX12 {vx12 * 1e3:+.4f} mV)")
        return vx12


# ---------------------------------------------------------------- runs

def cold_name(corner, vdd, temp):
    return f"trim_nodeset_{corner}_{vdd:g}_{temp:g}.spice"


def cold_nodesets(corner, vdd, temp):
    """The node set file of a cold point, beside the tt file."""
    return NODESETS.with_name(cold_name(corner, vdd, temp))


def nodeset_file(corner, vdd, temp):
    """The node set of a listed cold point, or else the tt file, with the command that writes it."""
    for point in COLD_POINTS:
        if point[0] == corner and abs(point[1] - vdd) < 1e-9 and abs(point[2] - temp) < 1e-9:
            return cold_nodesets(*point), COLD_COMMAND
    return NODESETS, NODESET_COMMAND


def read_nodesets(path, command=NODESET_COMMAND):
    """The .nodeset lines of the generated file; a missing, empty or garbled file fails."""
    if not Path(path).is_file():
        raise CalibrateError(f"{path} is missing; `{command}` (make nodesets) writes it")
    lines = [line.strip() for line in bench.read(path).splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    garbled = [line for line in lines if not line.lower().startswith(".nodeset ")]
    if garbled:
        raise CalibrateError(f"{path}: {garbled[0]!r} is not a .nodeset line; `{command}` rewrites it")
    if not lines:
        raise CalibrateError(f"{path}: no .nodeset line; `{command}` rewrites it")
    return lines


def with_nodesets(deck, lines):
    """The deck with lines put in before its .end."""
    text = deck.splitlines()
    ends = [index for index, line in enumerate(text) if line.strip().lower() == ".end"]
    if not ends:
        raise CalibrateError("the composed deck has no .end line")
    return "\n".join(text[:ends[-1]] + lines + text[ends[-1]:]) + "\n"


def own_header(corner, vdd, temp, seed=None):
    """Model lines, .temp and .param vdd for a run outside the sign-off."""
    from noalay.sim import ngspice
    process, res, cap = CORNERS[corner]
    try:
        lines = [ngspice.header(process, res, cap, mismatch=seed is not None)]
    except ngspice.SimError as error:
        raise CalibrateError(str(error)) from None
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines + [f".temp {temp:g}", f".param vdd={vdd:g}"])


def start(folder, deck, vdd, corner, temp, report=say):
    """An ngspice session with the deck sourced, its time, and the follower's expected supply current."""
    expected = settle.read_expected(EXPECTED, corner, vdd, temp)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "trim.sp").write_text(deck)
    report(f"calibrate: {corner} {vdd:g} V {temp:g} C in {folder}, supply current expected {expected['idd_ua']:.2f} uA")
    session = Session(folder)
    try:
        began = time.monotonic()
        session.ask(["set numdgt=10", "source trim.sp"], "source")
        loaded = time.monotonic() - began
    except BaseException:
        session.kill()
        raise
    return session, loaded, expected["idd_ua"]


def calibrate(folder, deck, corner, vdd, temp, whole=False, report=say):
    """Figures of one sample: the search's code and offsets, or VX12 at every code when whole."""
    began = time.monotonic()
    session, loaded, idd_ua = start(folder, deck, vdd, corner, temp, report)
    with session:
        part = Part(session, vdd, idd_ua, report)
        searched = time.monotonic()
        if whole:
            readings = {code: part.vx12(code) for code in range(CODES)}
            code = None
        else:
            code, readings = search(part.vx12)
        searched = time.monotonic() - searched
    total = time.monotonic() - began
    report(f"calibrate: {part.points} operating points; source {loaded:.2f} s (one model load), search "
           f"{searched:.2f} s, sample {total:.2f} s, or {total / loaded:.2f} model loads")
    return code, readings


def shown(path):
    """A path under the project's root as a relative path, any other as given."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def node_voltages(lines, where):
    """Every node voltage of a 'print all', device-internal entries (names with '#') left out."""
    nodes = {}
    for line in lines:
        match = ANSWER.match(line.strip())
        if not match or "#" in match.group(1):
            continue
        name, text = match.groups()
        nodes[name] = number(text, f"{where}: {name} =")
    if not nodes:
        raise CalibrateError(f"{where}: no node voltage printed")
    return nodes


def following(at_mid, at_flipped):
    """Nodes that move more than CODE_MOVE between the two codes."""
    return sorted(name for name in at_mid if abs(at_mid[name] - at_flipped[name]) > CODE_MOVE)


def nodeset_lines(at_mid, at_flipped, at_high, vdd, step):
    """A .nodeset for every node that does not follow the code, set against VDD where it follows the supply.

    at_high holds the node voltages with the supply raised by step, so that a node whose slope against the
    supply is over SUPPLY_SLOPE is written as {vdd-D} and keeps its distance D from the supply at every point.
    """
    if not set(at_mid) == set(at_flipped) == set(at_high):
        raise CalibrateError("the three nominal ops print different nodes")
    moving = following(at_mid, at_flipped)
    lines, hanging = [], []
    for name, value in at_mid.items():
        if name in moving:
            continue
        if (at_high[name] - value) / step > SUPPLY_SLOPE:
            hanging.append(name)
            lines.append(f".nodeset v({name})={{vdd-{vdd - value:.10g}}}")
        else:
            lines.append(f".nodeset v({name})={value:.10g}")
    return lines, moving, hanging


def write_nodesets(path, netlist, folder, report=say):
    """Run the nominal op of the bench, write a .nodeset for every node that does not follow the code, and
    return the nodes that follow it."""
    corner, vdd, temp = NOMINAL
    header = own_header(corner, vdd, temp)
    deck = bench.compose(bench.read(BENCH), header, Path(netlist).resolve())
    session, _, idd_ua = start(folder, deck, vdd, corner, temp, report)
    flipped = CODES - 1 - MID
    with session:
        part = Part(session, vdd, idd_ua, report)
        part.vx12(MID)
        at_mid = node_voltages(session.ask(["print all"], "print all"), f"print all at code {MID}")
        part.vx12(flipped)
        at_flipped = node_voltages(session.ask(["print all"], "print all"), f"print all at code {flipped}")

    # Raise the supply in a session of its own that starts from the state at code 16, and guard its op.
    # From the bench's coarse node set alone the raised op once settled with X2 rising with the supply.
    raised = vdd + SUPPLY_STEP
    moving = following(at_mid, at_flipped)
    start_state = [f".nodeset v({name})={value:.10g}" for name, value in at_mid.items() if name not in moving]
    deck = bench.compose(bench.read(BENCH), own_header(corner, raised, temp), Path(netlist).resolve())
    session, _, idd_ua = start(Path(folder) / "raised", with_nodesets(deck, start_state), raised, corner, temp, report)
    with session:
        Part(session, raised, idd_ua, report).vx12(MID)
        at_high = node_voltages(session.ask(["print all"], "print all"), f"print all at {raised:g} V")

    # The TRIM pins and the DAC's switch nodes move by a volt between codes 16 and 15, where every bit flips.
    # A .nodeset from code 16 on them fights the sources at other codes: at code 15 of seed 5 it sent the op
    # through gmin stepping into a state with VX12 at -4.7 V.
    nodes, moving, hanging = nodeset_lines(at_mid, at_flipped, at_high, vdd, SUPPLY_STEP)
    out = Path(path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join([
        f"* generated by python3 -m noalay.fdccii.calibrate --nodesets {path}; do not edit",
        f"* every node of {BENCH.relative_to(ROOT)} on {shown(netlist)} at tt {vdd:g} V {temp:g} C, trim code {MID},",
        f"* except those that move more than {CODE_MOVE:g} V at code {flipped}: {' '.join(moving) or 'none'}",
        f"* {len(hanging)} nodes that rise more than {SUPPLY_SLOPE:g} V a volt of the supply are set against {{vdd}}",
        *nodes]) + "\n")
    report(f"calibrate: {len(nodes)} nodesets written to {out}, {len(hanging)} against the supply; "
           f"{len(moving)} nodes follow the code: {' '.join(moving) or 'none'}")
    return moving


def powerup_state(path):
    """Node voltages at the end of the power-up's wrdata file, and the node that moves most over the file's span."""
    rows = [line.split() for line in bench.read(path).splitlines() if line.strip()]
    if len(rows) < 3 or rows[0][:1] != ["time"]:
        raise CalibrateError(f"{path}: no header line starting with time and no two rows under it")
    names = rows[0]
    values = []
    for line, row in enumerate(rows[1:], 2):
        if len(row) != len(names):
            raise CalibrateError(f"{path}: line {line} holds {len(row)} values for {len(names)} names")
        values.append([number(text, f"{path}: line {line}:") for text in row])
    if abs(values[-1][0] - POWERUP) > 1e-9:
        raise CalibrateError(f"{path}: ends at {values[-1][0]:g} s, not {POWERUP:g} s")

    # device-internal nodes and branch currents hold a '#'; "all" repeats the time
    nodes = [index for index, name in enumerate(names) if name != "time" and "#" not in name]
    if not nodes:
        raise CalibrateError(f"{path}: no node voltage")
    state = {names[index]: values[-1][index] for index in nodes}
    moves = {names[index]: max(abs(row[index] - values[-1][index]) for row in values) for index in nodes}
    worst = max(moves, key=lambda name: moves[name])
    return state, worst, moves[worst]


def write_cold_nodesets(point, path, netlist, folder, moving, command, report=say):
    """Power the nominal part up at a cold point, check its end state by ops at two codes, and write it.

    moving holds the nodes that follow the code, as the nominal ops at tt 1.5 V 27 C find them. They are not
    sought at the cold point, because there an op at code 15 seeded with every node of the power-up but the
    TRIM pins settled with X at 0 V (ff 1.4 V -20 C).
    """
    corner, vdd, temp = point
    folder = Path(folder)
    deck = bench.compose(bench.read(BENCH), own_header(corner, vdd, temp), Path(netlist).resolve())
    flipped = CODES - 1 - MID

    # ramp the supply and the pins at 1 from 0
    ramp = f"[ 0 0 {RAMP:g} {vdd:.10g} ]"
    commands = ["set wr_vecnames", "set wr_singlescale", f"alter @Vdd_f[pwl] = {ramp}"]
    commands += [f"alter @{SOURCES[bit]}[pwl] = {ramp}" for bit in range(BITS) if MID >> bit & 1]
    commands += [f"tran {POWERUP_STEP:g} {POWERUP:g} {POWERUP - KEPT:g} {POWERUP_STEP:g} uic",
                 f"wrdata {POWERUP_FILE} all"]
    session, _, _ = start(folder / "powerup", deck, vdd, corner, temp, report)
    with session:
        session.ask(commands, "power-up")
    state, worst, move = powerup_state(folder / "powerup" / POWERUP_FILE)
    report(f"calibrate: power-up at code {MID}: {len(state)} nodes, {worst} moves most over the last "
           f"{KEPT * 1e6:g} us, {move * 1e3:.4f} mV")
    if move > SETTLED:
        raise CalibrateError(f"{corner} {vdd:g} V {temp:g} C: the power-up has not settled by {POWERUP * 1e6:g} us: "
                             f"{worst} moves {move * 1e3:.3f} mV over the last {KEPT * 1e6:g} us")
    missing = sorted(set(moving) - set(state))
    if missing:
        raise CalibrateError(f"{corner} {vdd:g} V {temp:g} C: the power-up has no node {', '.join(missing)}")

    # check the node set as the search uses it: a working part at both codes, on the power-up's state
    nodes = [f".nodeset v({name})={value:.10g}" for name, value in state.items() if name not in moving]
    session, _, idd_ua = start(folder / "ops", with_nodesets(deck, nodes), vdd, corner, temp, report)
    with session:
        part = Part(session, vdd, idd_ua, report)
        part.vx12(MID)
        at_mid = node_voltages(session.ask(["print all"], "print all"), f"print all at code {MID}")
        part.vx12(flipped)
    if set(at_mid) != set(state):
        raise CalibrateError(f"{corner} {vdd:g} V {temp:g} C: the power-up and the op give different nodes")
    left = max(state, key=lambda name: abs(at_mid[name] - state[name]))
    if abs(at_mid[left] - state[left]) > SETTLED:
        raise CalibrateError(f"{corner} {vdd:g} V {temp:g} C: the op at code {MID} leaves the power-up's state: "
                             f"{left} at {at_mid[left]:.6g} V against {state[left]:.6g} V")

    # write the end state
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([
        f"* generated by {command}; do not edit",
        f"* every node of {BENCH.relative_to(ROOT)} on {shown(netlist)} at {corner} {vdd:g} V {temp:g} C at the end "
        f"of the nominal part's",
        f"* power-up at trim code {MID}, the supply and TRIM{BITS - 1} ramped from 0 in {RAMP * 1e6:g} us and "
        f"{POWERUP * 1e6:g} us in all,",
        f"* except those that move more than {CODE_MOVE:g} V at code {flipped} at tt 1.5 V 27 C: {' '.join(moving)}",
        "* The values are absolute, since the file serves this point alone.",
        *nodes]) + "\n")
    report(f"calibrate: {len(nodes)} nodesets written to {path}; the op at code {MID} is within "
           f"{abs(at_mid[left] - state[left]) * 1e3:.4f} mV of the power-up")


def print_transfer(readings):
    """The table of VX12 over the code and its figures; the misses of the step and DNL limits."""
    print(f"{'code':>4}  {'vx12_mv':>10}  {'step_mv':>8}")
    for code in range(CODES):
        step = "" if code == 0 else f"{(readings[code] - readings[code - 1]) * 1e3:8.4f}"
        print(f"{code:4d}  {readings[code] * 1e3:10.4f}  {step}")
    found = transfer(readings)
    print(f"lsb_mv = {found['lsb'] * 1e3:.5f}")
    print(f"step_max_mv = {found['steps'][found['greatest']] * 1e3:.5f}")
    print(f"step_max_code = {found['greatest']}")
    print(f"step_min_mv = {found['steps'][found['least']] * 1e3:.5f}")
    print(f"step_min_code = {found['least']}")
    print(f"dnl_worst_lsb = {found['dnl'][found['worst']]:.5f}")
    print(f"dnl_worst_code = {found['worst']}")
    print(f"range_below_mv = {found['below'] * 1e3:.5f}")
    print(f"range_above_mv = {found['above'] * 1e3:.5f}")
    return found["misses"]


# ---------------------------------------------------------------- command line

def number(text, label):
    """A printed or given value as a finite number; anything else fails, named by its label."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CalibrateError(f"{label} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CalibrateError(f"{label} {text!r} is not a finite number")
    return value


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m noalay.fdccii.calibrate", description=(
        "Trim search of the conveyor's follower at VY12 = 0. Without --corner it runs as the sign-off's trim "
        "command bench, from SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_VDD and "
        "SIGNOFF_TEMP."))
    parser.add_argument("--corner", choices=sorted(CORNERS), help="a corner of signoff/fdccii.limits.toml")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seed", type=int, help="mismatch on, with this seed")
    parser.add_argument("--netlist", default=str(NETLIST), help=f"default: {NETLIST.relative_to(ROOT)}")
    parser.add_argument("--work", help="run folder (default: build/calibrate/CORNER_VDD_TEMP[_seedN])")
    parser.add_argument("--transfer", action="store_true", help="VX12 at all 32 codes, LSB, steps and DNL")
    parser.add_argument("--nodesets", metavar="PATH",
                        help="write the nominal op's node voltages to PATH as .nodeset lines, and stop")
    parser.add_argument("--cold-nodesets", action="store_true",
                        help="with --nodesets: also write beside PATH the node set of every cold point, from the "
                             "nominal part's power-up there")
    return parser.parse_args(argv)


def setting(given, environment):
    """Run folder, composed deck, corner, vdd and temp: from the arguments, or else from the sign-off."""
    if given.corner is not None:
        if given.vdd is None or given.temp is None:
            raise CalibrateError("--corner needs --vdd and --temp")
        vdd, temp = given.vdd, given.temp
        name = f"{given.corner}_{vdd:g}_{temp:g}" + ("" if given.seed is None else f"_seed{given.seed}")
        folder = Path(given.work) if given.work else ROOT / "build" / "calibrate" / name
        header = own_header(given.corner, vdd, temp, given.seed)
        netlist = Path(given.netlist).resolve()
        corner = given.corner
    else:
        if any(value is not None for value in (given.vdd, given.temp, given.seed, given.work)):
            raise CalibrateError("--vdd, --temp, --seed and --work go with --corner")
        missing = [name for name in ENVIRONMENT if not environment.get(name)]
        if missing:
            raise CalibrateError(f"{', '.join(missing)} not set; give --corner, --vdd and --temp to run outside "
                                 "the sign-off")
        folder = Path(environment["SIGNOFF_DIR"]).resolve()
        if not folder.is_dir():
            raise CalibrateError(f"SIGNOFF_DIR {folder} is not a folder")
        header = bench.read(environment["SIGNOFF_HEADER"])
        netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
        corner = environment["SIGNOFF_CORNER"]
        vdd = number(environment["SIGNOFF_VDD"], "SIGNOFF_VDD")
        temp = number(environment["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    if not netlist.is_file():
        raise CalibrateError(f"netlist {netlist} is missing; make fdccii writes it")
    deck = bench.compose(bench.read(BENCH), header, netlist)
    path, command = nodeset_file(corner, vdd, temp)
    say(f"calibrate: node set {shown(path)}")
    return folder, with_nodesets(deck, read_nodesets(path, command)), corner, vdd, temp


def main(argv=None, environment=None):
    environment = os.environ if environment is None else environment
    try:
        given = arguments(argv)
        if given.nodesets:
            folder = Path(given.work) if given.work else ROOT / "build" / "calibrate" / "nodesets"
            moving = write_nodesets(given.nodesets, given.netlist, folder)
            if given.cold_nodesets:
                command = f"python3 -m noalay.fdccii.calibrate --nodesets {given.nodesets} --cold-nodesets"
                for point in COLD_POINTS:
                    corner, vdd, temp = point
                    write_cold_nodesets(point, Path(given.nodesets).with_name(cold_name(*point)), given.netlist,
                                        folder / f"{corner}_{vdd:g}_{temp:g}", moving, command)
            return 0
        if given.cold_nodesets:
            raise CalibrateError("--cold-nodesets goes with --nodesets")
        folder, deck, corner, vdd, temp = setting(given, environment)
        code, readings = calibrate(folder, deck, corner, vdd, temp, whole=given.transfer)
        if given.transfer:
            misses = print_transfer(readings)
            for miss in misses:
                print(f"calibrate: transfer miss: {miss}", file=sys.stderr)
            return 1 if misses else 0
    except (CalibrateError, bench.BenchError, settle.SettleError) as error:
        print(f"calibrate: error: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {abs(readings[code]) * 1e3:.5f}")
    print(f"offset_raw_mv = {abs(readings[MID]) * 1e3:.5f}")
    print(f"vx_raw_mv = {readings[MID] * 1e3:+.5f}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
