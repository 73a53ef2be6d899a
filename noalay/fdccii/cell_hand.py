"""Hand analysis of the conveyor"""
import argparse
import datetime
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from noalay.export.spice import render
from noalay.fdccii import devop, mismatch, settle
from noalay.fdccii.devop import HandError, SquareLaw, columns, value, vector
from noalay.fdccii.hand import (CONVERGENCE, read_table, RAIL_SLACK, SPEC, TRIM_CODE, Corner, Point, SpuriousPoint,
                                code_units, follower_gain, git_commit, stack, trim_sigma, worst)
from noalay.fdccii.netlist import conveyor_devices, copies, devices, mos, netlist, reference_devices
from noalay.fdccii.sizing import (CONVEYOR, DDT_GATES, FIRST, FIRST_CONVEYOR, MIRRORS, PAIRS, TRIM, TRIM_PINS, UNIT_N,
                                  UNIT_P, Size)
from noalay.fdccii.tc import TcError, scale_lengths
from noalay.sim import bench, ngspice

ROOT = Path(__file__).resolve().parents[2]
STARTUP_BENCH = ROOT / "benches" / "startup.sp"
AC_BENCH = ROOT / "benches" / "ac.sp"
NETLIST = f"{CONVEYOR}.spice"
QUANTITIES = ("id", "gm", "vgs", "vds", "vth", "vdsat")
OPTIONS = CONVERGENCE[0]
EXPECTED_COLUMNS = ("corner", "vdd", "temp", "vcm_v", "idd_ua", "nb_v", "nbb_v")

# resistor passes: flat as the sign-off simulates, sky130.lib.spice's TC, and the combined models' tc1
PASS_NAMES = {"flat": "as simulated", "tc": "TC restored", "combined": "combined model's tc1 (sensitivity)"}
PASS_MARKS = {"flat": "", "tc": " (TC)", "combined": " (combined TC)"}

# starting values of the follower's operating point, for an instance Xdut; the sense node xs starts at VCM
NODESET = (("e", 0.6), ("f", 0.6), ("et", 1.0), ("ft", 1.0), ("xddt.ea", 0.6), ("xddt.fb", 0.6),
           ("xddt.s17", 1.35), ("xddt.s18", 1.35), ("xddt.s19", 1.35), ("xddt.s37", 1.35), ("xddt.stc", 1.35))
VCM_START = 0.77           # V where xs starts when no simulation of the bias lines gives VCM
# V a node of the loop's analysis copy may differ from the follower's at DC. A latched X or Z sits hundreds
# of mV away, while Z of the same state can settle about 10 mV apart in the two runs.
STATE_MATCH = 0.050

# nodes whose level is checked against the rails, besides the ports
TOP_NODES = ("e", "f", "et", "ft", "vcn", "vcp", "vbn", "vbp", "pb", "nb", "nbb", "xs", "xo", "xz", "pt", "nt",
             "nmid", "pmid", "qt", "qd", "pbb", "iref", "zpz", "zpv", "znb")
DDT_NODES = ("ea", "fb", "de_a", "df_a", "de_b", "df_b", "s17", "s18", "s19", "s37", "p17", "p18", "p19", "p37",
             "a", "b", "c", "d", "vb", "sr", "t", "oa", "ob", "tail", "pb", "stc", "tg")
REF_NODES = ("pc", "rb1", "ra", "ns", "rs", "nbi", "pbb", "rbt", "rsb")
BENCH_NODES = ("vdd_cell", "vcm", "x1", "x2", "z1", "z2")

# plan's allowances of the headroom table
CASCODE_ALLOWANCE = 0.15   # V a cascode is given above its own device
SWING = 0.1                # V each input moves, which M5-M8 must follow in strong inversion
OVERDRIVE_MIN = 0.05
BIAS_PARALLEL = 5          # native followers at the replica's current: M9-M12 and the replica

# loop break of the X common-mode feedback, in the analysis copy only
BREAK_INDUCTOR = 1e6
BREAK_CAPACITOR = 1.0
AC_START, AC_STOP, AC_POINTS = 1.0, 1e9, 20
GAIN_FREQUENCY = 10.0      # Hz at which the low-frequency gain is read

# class AB quiescence: X1's output pMOS, held within this factor of its tt 1.5 V 27 C current at every point
QUIESCENT_DEVICE = "xdut.mop1"
QUIESCENT_FACTOR = 2.0
# point where the plan takes a cut of the supply current
HOT = ("ff", 1.6, 85.0, "tc")

# bandwidth of a cut: the sign-off's ac bench where the plan budgets the bandwidth
BANDWIDTH_CORNER = "ss"
BANDWIDTH_POINT = Point(1.4, 85.0)
AC_FIGURES = ("f3db_mhz", "peak_db")
# locked table's rows of each pass: supply current, bandwidth, peaking
LIMIT_ROWS = {"flat": ("supply_current", "bandwidth", "peaking"),
              "tc": ("supply_current_tc", "bandwidth_tc", "peaking_tc")}


class MissingBlock(HandError):
    """ngspice's output lacks a point or a figure the analysis needs."""


@dataclass(frozen=True)
class Place:
    """A device of the netlist and the instance path that holds it."""
    path: str
    device: object

    @property
    def name(self):
        return self.device.name


def places(sizing=FIRST, cell=FIRST_CONVEYOR):
    out = [Place("xdut", d) for d in conveyor_devices(cell, sizing) if d.kind == "mos"]
    out += [Place("xdut.xref", d) for d in reference_devices() if d.kind == "mos"]
    out += [Place("xdut.xddt", d) for d in devices(sizing) if d.kind == "mos"]
    return out


def place_vectors(place):
    """The first finger's quantities, every column's current, and each series finger's VDS."""
    d = place.device
    names = devop.least_vectors(place.path, d, QUANTITIES)
    if d.series > 1:
        names.append(vector(place.path, columns(d)[0][-1].name, d.model, "vdsat"))
    return names


@dataclass
class Op(SquareLaw):
    """A device's operating point: current of all its columns, the rest from its first column."""
    id: float
    gm: float
    vgs: float
    vds: float
    vth: float
    vdsat: float
    top_margin: float = None


def read_place(op, place):
    d = place.device
    cols = columns(d)
    first = devop.finger_values(op, place.path, cols[0][0].name, d.model, QUANTITIES)
    out = Op(devop.current(op, place.path, d), abs(first["gm"]), abs(first["vgs"]),
             devop.string_vds(op, place.path, d), abs(first["vth"]), abs(first["vdsat"]))
    # a string is saturated when its drain finger is, the fingers below run in triode
    top = cols[0][-1]
    out.top_margin = (abs(value(op, vector(place.path, top.name, d.model, "vds")))
                      - abs(value(op, vector(place.path, top.name, d.model, "vdsat")))) if d.series > 1 else out.margin
    return out


def check_rails(op, vdd, label):
    """Refuse a point with a node outside the rails: ngspice found a spurious state."""
    for name, volts in op.items():
        if name.startswith("v(") and not -RAIL_SLACK <= volts <= vdd + RAIL_SLACK:
            raise SpuriousPoint(f"{label}: {name} = {volts:.4g} V lies outside the rails; spurious operating point")


def same_state(op, nodes, vdd, label):
    """Refuse an operating point inside the rails whose nodes stray from another's of the same DC circuit."""
    check_rails(op, vdd, label)
    common = [name for name in nodes if name in op]
    if not common:
        raise MissingBlock(f"{label}: no node to compare with the follower's operating point")
    name = max(common, key=lambda n: abs(op[n] - nodes[n]))
    if abs(op[name] - nodes[name]) > STATE_MATCH:
        raise SpuriousPoint(f"{label}: {name} = {op[name]:.4g} V against {nodes[name]:.4g} V at the follower's "
                            "operating point; another state")


def rail_vectors(top=TOP_NODES, ddt=DDT_NODES, ref=REF_NODES):
    return ([f"v({n})" for n in BENCH_NODES] + [f"v(xdut.{n})" for n in top]
            + [f"v(xdut.xddt.{n})" for n in ddt] + [f"v(xdut.xref.{n})" for n in ref])


def chunks(names, size=8):
    return [names[i:i + size] for i in range(0, len(names), size)]


# ---------------------------------------------------------------- corners and points

def table_points(path=SPEC):
    """Every corner of the table with the supply and temperature points where its rows hold."""
    spec = read_table(path)
    entries, rows = spec.get("corner", []), spec.get("spec", [])
    if not entries or not rows:
        raise HandError(f"{path}: no corners or no rows")
    corners = {}
    for entry in entries:
        if "name" not in entry or "process" not in entry:
            raise HandError(f"{path}: a corner without a name or a process")
        corners[entry["name"]] = (Corner(entry["name"], entry["process"], entry.get("res"), entry.get("cap")), entry)

    # take each row's points at each of its corners, the corner's own where the row sets none
    found = {name: {} for name in corners}
    for row in rows:
        name = row.get("name", "without a name")
        at = row.get("at", {})
        others = [key for key in at if key not in ("vdd", "temp")]
        if others:
            raise HandError(f"{path}: row {name} sets {', '.join(others)}; the hand analysis sets only vdd and temp")
        for corner_name in row.get("corners", list(corners)):
            if corner_name not in corners:
                raise HandError(f"{path}: row {name} names corner {corner_name}, which the table lacks")
            entry = corners[corner_name][1]
            levels = {}
            for key in ("vdd", "temp"):
                given = at.get(key, entry.get(key))
                if given is None:
                    raise HandError(f"{path}: row {name} has no at.{key}, and corner {corner_name} no {key} of its own")
                given = given if isinstance(given, list) else [given]
                if not given or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in given):
                    raise HandError(f"{path}: row {name}: {key} {given!r} is not a list of numbers")
                levels[key] = [float(v) for v in given]
            for vdd in levels["vdd"]:
                for temp in levels["temp"]:
                    found[corner_name][Point(vdd, temp)] = None
    return [(corners[name][0], sorted(points, key=lambda p: (p.vdd, p.temp)))
            for name, points in found.items() if points]


# ---------------------------------------------------------------- decks

def passes(corner, temps, names=("flat", "tc")):
    """(pass name, {temp: rscale}) for each named pass; a TC pass scales every body length for the temperature."""
    out = []
    for name in names:
        if name == "flat":
            coefficients = (0.0, 0.0, 0.0)
        elif name == "tc":
            coefficients = bench.library_tc()
        elif name == "combined":
            coefficients = ngspice.resistor_tc(corner.res)
        else:
            raise HandError(f"no resistor pass {name!r}; the passes are {', '.join(PASS_NAMES)}")
        out.append((name, {t: bench.length_scale(t, coefficients) for t in temps}))
    return out


def follower_lines(vcm=VCM_START, seeds=None, loop=False):
    """The follower bench; seeds, the node voltages of an accepted operating point, replace the node set."""
    if seeds:
        levels = {name: volts for name, volts in seeds.items() if name.startswith("v(") and name != "v(vdd_cell)"}
        xs = levels.get("v(xdut.xs)", vcm)
    else:
        levels = {f"v(xdut.{node})": volts for node, volts in NODESET}
        xs = levels["v(xdut.xs)"] = round(vcm, 3)

    # start the loop copy's sense gate with its sense node, or the copy tends to latch X at a rail
    if loop:
        levels["v(xdut.xsg)"] = xs
    nodeset = " ".join(f"{name}={volts:.6g}" for name, volts in levels.items())
    return f"""Vdd vdd 0 {{vdd}}
Vmeter vdd vdd_cell 0
Xdut vdd_cell 0 vcm vcm x1 x2 z1 z2 vcm {" ".join(trim_nodes())} {CONVEYOR} rscale={{rscale}}
Rx x1 x2 10k
Cx1 x1 0 2p
Cx2 x2 0 2p
Rz z1 z2 10k
.nodeset {nodeset}
"""


def trim_nodes(code=TRIM_CODE, high="vdd_cell"):
    """The nodes of TRIM4 to TRIM0 for a code: the cell's supply for a 1, VSS for a 0."""
    if not 0 <= code < 2 ** len(TRIM_PINS):
        raise HandError(f"trim code {code} lies outside 0 to {2 ** len(TRIM_PINS) - 1}")
    return [high if code >> int(pin[-1]) & 1 else "0" for pin in TRIM_PINS]


def trim_text(code=TRIM_CODE):
    """The trim pins of a code in words, such as TRIM4 at VDD, TRIM3 to TRIM0 at VSS."""
    runs = []
    for pin, node in zip(TRIM_PINS, trim_nodes(code)):
        level = "VSS" if node == "0" else "VDD"
        if runs and runs[-1][2] == level:
            runs[-1][1] = pin
        else:
            runs.append([pin, pin, level])
    return ", ".join(f"{first} at {level}" if first == last else f"{first} to {last} at {level}"
                     for first, last, level in runs)


def point_label(corner, point, pass_name):
    return f"{corner.name} {point.vdd:g} {point.temp:g} {pass_name}"


def sweep(corner, points, names, body):
    """Control lines for every pass, temperature and supply; body(label) gives each point's lines."""
    lines = []
    for name, scale in passes(corner, list(dict.fromkeys(p.temp for p in points)), names):
        for temp in dict.fromkeys(p.temp for p in points):
            lines += [f"alterparam rscale={scale[temp]:.6f}", "reset", f"option temp={temp:g}"]
            for point in (p for p in points if p.temp == temp):
                label = point_label(corner, point, name)
                lines += [f"alter vdd dc={point.vdd:g}", f'echo "== point {label}"'] + body(label)
    return lines


def op_deck(corner, points, place_list, names=("flat", "tc"), options=OPTIONS, vcm=VCM_START):
    vectors = rail_vectors() + ["i(vmeter)"] + [n for p in place_list for n in place_vectors(p)]
    vectors = list(dict.fromkeys(vectors + offset_vectors(place_list)))
    prints = [f"print {' '.join(c)}" for c in chunks(vectors)]
    control = sweep(corner, points, names, lambda label: ["op"] + prints)
    return deck(f"conveyor follower operating points at {corner.name}", corner, options, NETLIST,
                follower_lines(vcm), control)


def ac_deck(corner, points, names=("flat", "tc"), options=OPTIONS, vcm=VCM_START, seeds=None):
    prints = [f"print {' '.join(c)}" for c in chunks(rail_vectors() + ["i(vmeter)"])]

    def body(label):
        name = "ac_" + label.replace(" ", "_") + ".txt"
        return (["op"] + prints + [f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
                                   "let loop = -v(xdut.xs) / v(xdut.xsg)", "let loop_re = real(loop)",
                                   "let loop_im = imag(loop)", f"wrdata {name} loop_re loop_im",
                                   "setplot op1"])
    control = sweep(corner, points, names, body)
    return deck(f"X common-mode loop of the conveyor at {corner.name}, broken at the sense pair's gate",
                corner, options, "loop_" + NETLIST, follower_lines(vcm, seeds, loop=True), control)


def bias_deck(corner, points, names=("flat", "tc"), options=OPTIONS):
    """The reference and the bias lines alone, with a copy of R_s and a replica follower at Vs."""
    sizing = FIRST
    shift = sizing.shift_resistor
    circuit = f"""Vdd vdd 0 {{vdd}}
Xlines vdd 0 vcm irefm {BIAS_LINES} rscale={{rscale}}
Viref irefm iref 0
Xmn0 iref iref 0 0 sky130_fd_pr__{sizing.amplifier_n.model} W={sizing.amplifier_n.w} L={sizing.amplifier_n.l} nf=1
* R_s at the servo's current, and a follower of the pairs' size held at VCM - Vs
Frs 0 trs Viref 1
Xrs trs 0 0 sky130_fd_pr__{shift.model} L={{{shift.l}*rscale}}
Esr srp 0 vol='v(vcm)-v(trs)'
Xprobe vdd 0 vcm srp {PROBE} rscale={{rscale}}
"""
    vectors = ["v(vcm)", "v(trs)", "v(xlines.pb)", "v(xlines.nb)", "v(xlines.nbb)"]
    vectors += [n for p in bias_places() for n in place_vectors(p)]
    prints = [f"print {' '.join(c)}" for c in chunks(vectors)]
    control = sweep(corner, points, names, lambda label: ["op"] + prints)
    return deck(f"reference and bias lines of the conveyor at {corner.name}", corner, options, "bias_lines.spice",
                circuit, control)


def deck(title, corner, options, include, circuit, control, vdd=1.5, generator="noalay.fdccii.cell_hand"):
    return "\n".join([
        f"* {title}",
        f"* generated by {generator}; do not edit",
        ngspice.header(corner.process, corner.res, corner.cap),
        f".option scale=1u {options}",
        f".include {include}",
        f".param vdd={vdd:g} rscale=1",
        circuit,
        ".control",
        "set numdgt=8",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        *control,
        'echo "== end"',
        ".endc",
        ".end",
        ""])


# ---------------------------------------------------------------- analysis netlists

BIAS_LINES = "bias_lines"
PROBE = "pair_probe"
# top-level devices that make the bias lines from the reference's gates
BIAS_LINE_DEVICES = ("micm", "mcm", "micn", "mcn", "micp", "mcp", "mibb", "mpbb", "miref", "mipt", "mpt",
                     "minb", "mnb", "mivbn", "m23n", "m24", "m22", "m23p", "mivbp")


def bias_places():
    return ([Place("xlines", d) for d in bias_line_devices()] + [Place("xlines.xref", d) for d in reference_devices()
                                                                  if d.kind == "mos"]
            + [Place("xprobe", probe_device())])


def bias_line_devices(sizing=FIRST, cell=FIRST_CONVEYOR):
    found = {d.name: d for d in conveyor_devices(cell, sizing)}
    missing = [name for name in BIAS_LINE_DEVICES if name not in found]
    if missing:
        raise HandError(f"the conveyor has no {', '.join(missing)}; the bias bench needs them")
    return [found[name] for name in BIAS_LINE_DEVICES]


def probe_device(sizing=FIRST):
    return mos("mrf", sizing.native, "VDD", "VCM", "SR", "VSS", "replica follower at Vs")


def bias_netlist():
    """The reference cell, the bias lines under one subcircuit, and the pair probe."""
    text = netlist()
    start = text.index(f"* {CONVEYOR}:")
    lines = render("subckt.spice.j2", cell=BIAS_LINES, ports=["VDD", "VSS", "VCM", "IREF"],
                   about="reference and bias lines of the conveyor, cut out for the hand analysis",
                   devices=[d for d in conveyor_devices() if d.name == "ref"] + bias_line_devices())
    probe = render("subckt.spice.j2", cell=PROBE, ports=["VDD", "VSS", "VCM", "SR"], about="replica follower",
                   devices=[probe_device()])
    return text[:start] + lines + probe


def device_pattern(name):
    """An instance of device name or of one of its fingers, Xname_<column>_<finger>."""
    return re.compile(rf"x{name}(?:_\d+_\d+)?", re.IGNORECASE)


def loop_netlist(text):
    """An analysis copy of the conveyor with the X common-mode loop broken for AC at mq1's gate."""
    lines = text.splitlines()
    pattern = device_pattern("mq1")
    inside, found = False, 0
    out = []
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", CONVEYOR]:
            inside = True
        elif inside and words[:2] == [".ends", CONVEYOR]:
            out += ["* loop break: DC through the inductor, AC from the source through the capacitor",
                    f"Lbreak xs xsg {BREAK_INDUCTOR:g}", f"Cbreak xsg xac {BREAK_CAPACITOR:g}",
                    "Vbreak xac VSS dc 0 ac 1"]
            inside = False
        elif inside and words and pattern.fullmatch(words[0]):
            if len(words) < 5 or words[2] != "xs":
                raise HandError(f"{words[0]}: gate {words[2] if len(words) > 2 else 'missing'}, not xs; "
                                "the loop cannot be broken there")
            words[2] = "xsg"
            line = " ".join(words)
            found += 1
        out.append(line)
    if not found:
        raise HandError(f"no device mq1 in subcircuit {CONVEYOR}; the loop cannot be broken")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- reading

def point_op(found, corner, point, pass_name, where):
    for key, op in found.items():
        if (len(key) == 4 and key[0] == corner.name and float(key[1]) == point.vdd
                and float(key[2]) == point.temp and key[3] == pass_name):
            return op
    raise MissingBlock(f"{where}: no block for {corner.name} {point.vdd:g} V {point.temp:g} C {pass_name}")


def read_blocks(text, where):
    try:
        return ngspice.blocks(text)
    except ngspice.SimError as error:
        raise MissingBlock(f"{where}: {error}") from None


@dataclass
class Bias:
    """Figures of the reference and bias lines alone at one point."""
    vcm: float
    unit_p: float
    unit_n: float
    unit_beta: float
    vs: float
    pair: float
    k: float
    vt: float
    nb: float
    nbb: float


def read_bias(op, vdd, label):
    check_rails({k: v for k, v in op.items() if k.startswith("v(")}, vdd, label)
    ops = {p.path + "." + p.name: read_place(op, p) for p in bias_places()}
    replica = ops["xlines.mcm"]
    return Bias(vcm=value(op, "v(vcm)"), unit_p=ops["xlines.minb"].id, unit_n=ops["xlines.mipt"].id,
                unit_beta=ops["xlines.mibb"].id, vs=value(op, "v(trs)"), pair=ops["xprobe.mrf"].id,
                k=replica.k, vt=replica.vt, nb=value(op, "v(xlines.nb)"), nbb=value(op, "v(xlines.nbb)"))


# ---------------------------------------------------------------- supply current

# blocks of the supply current: devices that take it from VDD, by instance path and name
BLOCKS = {
    "reference": ("xdut.xref", None),
    "bias lines": ("xdut", ("micm", "micn", "mcp", "mpbb", "miref", "mpt", "minb", "mivbn", "m22", "miqn")),
    "Vs servo": ("xdut.xddt", ("mp0", "mp1", "mla", "mlb", "mvp")),
    "bias pairs": ("xdut.xddt", ("m9", "m10", "m11", "m12", "mrf")),
    "DDT through the loads": ("xdut.xddt", ("m17", "m18", "m19", "m37")),
    "trim DAC": ("xdut.xddt", ("mtc", "mtp0", "mtp1", "mtp2", "mtp3", "mtp4")),
    "class AB stages": ("xdut", ("mt1", "mt2", "mop1", "mop2")),
    "Z copies": ("xdut", ("mzp1", "mzp2")),
    "X common-mode feedback": ("xdut", ("mqd", "mqo", "mie", "mif")),
    "Z common-mode feedback": ("xdut", ("mzdz", "mzdv", "mzpn", "mzu1", "mzu2")),
}


def supply_places(place_list, sizing=FIRST):
    """Devices the supply current passes through: a terminal on VDD, or a source degenerated from VDD."""
    degenerated = {d.s for d in devices(sizing) if d.kind == "res" and d.d == "VDD"}
    return [p for p in place_list if "VDD" in (p.device.d, p.device.s)
            or (p.path == "xdut.xddt" and p.device.s in degenerated)]


def block_of(place):
    for block, (path, names) in BLOCKS.items():
        if place.path == path and (names is None or place.name in names):
            return block
    return "other"


def simulated_blocks(op, place_list):
    out = {block: 0.0 for block in BLOCKS}
    for place in supply_places(place_list):
        block = block_of(place)
        out[block] = out.get(block, 0.0) + read_place(op, place).id
    return out


def size_of(device):
    return Size(device.model, device.w, device.l, device.series, device.parallel)


def ratio(size, unit):
    """Current of a mirror branch of this size against one unit of the same gate."""
    def strength(s):
        return s.w / s.l * s.parallel / s.series
    return strength(size) / strength(unit)


def hand_blocks(bias, sizing=FIRST, cell=FIRST_CONVEYOR, trim=TRIM, code=TRIM_CODE):
    """Supply current of each block from the unit currents and the hand relations, A."""
    c = cell
    u, n, b = bias.unit_p, bias.unit_n, bias.unit_beta
    ref = {d.name: d for d in reference_devices()}
    sense = ratio(size_of(ref["mp6"]), UNIT_P)

    # DDT: M1-M4 at VCM, M5-M8 at VCM - Vs, square law of the replica
    i1 = bias.k / 2 * (bias.vcm - bias.vt) ** 2
    i5 = bias.k / 2 * max(bias.vcm - bias.vs - bias.vt, 0.0) ** 2

    # trim DAC: M19 carries two devices at VCM and two at VCM - Vs, its copy scales that by W/L
    copy = 2 * (i1 + i5) * ratio(trim.copy, sizing.load)
    unit = copy / trim.diode_units
    drawn = code_units(code, trim.groups)
    dumped = sum(count for _, count in trim.groups[:-1]) - drawn
    # Z feedback: the tails split evenly, so each diode carries one tail's current
    z_diode = n * ratio(c.z_tail, UNIT_N)
    out = {
        "reference": (3 + 1 + 1 + sense) * u + 3 * b,
        "bias lines": (ratio(c.vcm_source, UNIT_P) + ratio(c.vcn_source, UNIT_P) + 2) * u
                      + (c.vcp_sinks + 3) * n + 2 * b,
        "Vs servo": (2 + ratio(sizing.amplifier_tail, sizing.amplifier_n)) * b + bias.pair,
        "bias pairs": BIAS_PARALLEL * bias.pair,
        "DDT through the loads": 2 * 4 * (i1 + i5),
        "trim DAC": copy + dumped * unit,
        "class AB stages": 2 * c.top_fingers * n + 2 * c.output_p.parallel * n,
        "Z copies": 2 * c.output_p.parallel * n,
        # each injector feeds its standing sink and the DAC units on its side
        "X common-mode feedback": c.x_tail * u + 2 * ratio(c.x_sink, UNIT_N) * n
                                  + (drawn + trim.groups[-1][1]) * unit,
        "Z common-mode feedback": 2 * z_diode + z_diode * ratio(copies(c.z_load, 2), copies(c.z_load, 2))
                                  + 2 * z_diode * ratio(c.z_load, copies(c.z_load, 2)),
    }
    return out


def spread(values):
    values = list(values)
    if not values:
        raise HandError("no values to take a spread of")
    if min(values) <= 0:
        raise HandError(f"a spread of {min(values):.4g} or less is not defined")
    return max(values) / min(values)


# ---------------------------------------------------------------- headroom

@dataclass
class Row:
    """One row of the headroom table at one point: the figure, what it needs, and the margin."""
    figure: float
    need: float
    where: str = ""

    @property
    def margin(self):
        return self.figure - self.need


def headroom(op, ops, vdd):
    """The plan's headroom table from the follower's operating point."""
    rows = {}
    m1 = [ops[f"xdut.xddt.m1{h}"] for h in "ab"]
    rows["input common mode: Vov1 of M1"] = Row(min(d.overdrive for d in m1), 0.0)
    shifted = [(f"m{k}{h}", ops[f"xdut.xddt.m{k}{h}"]) for k in (5, 6, 7, 8) for h in "ab"]
    name, least = worst(((n, d.overdrive) for n, d in shifted), high=False)
    rows["M5-M8 overdrive less the input swing"] = Row(least - SWING, OVERDRIVE_MIN, name)

    # each output node: its DDT device and n cascode below, its load and p cascode above
    sides = {"E": ("m1b", "mceb", "m17", "mc17", "de_b", "p17"), "F": ("m2a", "mcfa", "m18", "mc18", "df_a", "p18")}
    ddt, load, window = [], [], []
    for node, (device, cascode, copy, p_cascode, drain, top) in sides.items():
        d, c = ops[f"xdut.xddt.{device}"], ops[f"xdut.xddt.{cascode}"]
        ddt.append(Row(d.vds + c.vds, d.overdrive + CASCODE_ALLOWANCE, f"{node}: {device} + {cascode}"))
        lp, cp = ops[f"xdut.xddt.{copy}"], ops[f"xdut.xddt.{p_cascode}"]
        load.append(Row(lp.vds + cp.vds, lp.overdrive + CASCODE_ALLOWANCE, f"{node}: {copy} + {p_cascode}"))
        level = value(op, f"v(xdut.{node.lower()})")
        floor = value(op, f"v(xdut.xddt.{drain})") + c.vdsat
        ceiling = value(op, f"v(xdut.xddt.{top})") - cp.vdsat
        window.append(Row(min(level - floor, ceiling - level), 0.0,
                          f"{node} {level:.3f} V in {floor:.3f} to {ceiling:.3f} V"))
    rows["DDT side of E and F: VDS of M1 and its cascode"] = worst(((r, r.margin) for r in ddt), high=False)[0]
    rows["load side of E and F: VSD of the copy and its cascode"] = worst(((r, r.margin) for r in load),
                                                                           high=False)[0]

    # class AB gates: what the floating pair keeps of VDD after both output gates
    gates = []
    for side, low, high in (("1", "f", "ft"), ("2", "e", "et")):
        p, n = ops[f"xdut.mop{side}"], ops[f"xdut.mon{side}"]
        pair = value(op, f"v(xdut.{high})") - value(op, f"v(xdut.{low})")
        need = max(ops[f"xdut.mfn{side}"].vdsat, ops[f"xdut.mfp{side}"].vdsat)
        gates.append(Row(pair, need, f"X{side}: VSG {p.vgs:.3f} + VGS {n.vgs:.3f} + pair {pair:.3f} V"))
    rows["class AB gates: floating pair's voltage"] = worst(((r, r.margin) for r in gates), high=False)[0]
    sources = [(f"{name}{side}", ops[f"xdut.{name}{side}"]) for name in ("mt", "mb") for side in "12"]
    name, least = worst(((n, d.margin) for n, d in sources), high=False)
    rows["class AB sources: VDS - VDSAT of mt and mb"] = Row(least, 0.0, name)
    tails = [(name, ops[f"xdut.{name}"]) for name in ("mqt", "mzt1", "mzt2")]
    name, least = worst(((n, d.top_margin) for n, d in tails), high=False)
    rows["common-mode pairs' tails: drain finger's VDS - VDSAT"] = Row(least, 0.0, name)
    rows["E and F inside their window"] = worst(((r, r.margin) for r in window), high=False)[0]
    return rows


# ---------------------------------------------------------------- offset by matched group

# top-level pairs whose drain currents land on F and E: (group, F's device, E's device). A top source's current
# reaches its node through the floating pair, which carries all of it.
TOP_GROUPS = (
    ("bottom sinks", "mb1", "mb2"),
    ("top sources, through the floating pairs", "mt1", "mt2"),
    ("X common-mode injectors", "mif", "mie"),
    ("standing sinks", "msf", "mse"),
)
DDT_GROUPS = ("M1-M8", "bias pairs", "loads", "trim DAC units")
SMALL_SIGNAL = ("gm", "gds", "gmbs")

# Sigma and mean of the untrimmed VX12 over 39 mismatch samples at tt 1.5 V 27 C, from
# python -m noalay.fdccii.samples --samples 40 --jobs 2 --trim (build/samples/mc.md); cell_hand does not rerun it.
SAMPLES_COMMAND = "python -m noalay.fdccii.samples --samples 40 --jobs 2 --trim"
SAMPLES_COUNT = 39
SAMPLES_SIGMA = 10.67e-3
SAMPLES_MEAN = 3.32e-3
SAMPLES_FACTOR = 1.5       # the hand total must lie within this factor of the samples' sigma


@dataclass
class Small:
    """A device's current and small-signal terms, every finger folded in."""
    id: float
    gm: float
    gds: float
    gmbs: float


@dataclass
class Group:
    """One matched E/F pair of the top level and its input-referred offset sigma."""
    name: str
    devices: tuple
    gm: float
    sigma_vt: float
    term: float


@dataclass
class Offset:
    """Offset sigma by matched group at one point: the top level's pairs and the transconductor's groups."""
    groups: list
    ddt: dict
    gm_total: float

    @property
    def top(self):
        return math.sqrt(sum(g.term ** 2 for g in self.groups))

    @property
    def ddt_sum(self):
        return math.sqrt(sum(v * v for v in self.ddt.values()))

    @property
    def total(self):
        return math.hypot(self.top, self.ddt_sum)


def offset_names():
    """(path, name) of every device the offset groups read."""
    top = [("xdut", name) for _, *pair in TOP_GROUPS for name in pair]
    ddt = [f"{name}{half}" for half in "ab" for name in DDT_GATES]
    ddt += [name for pair in PAIRS.values() for name in pair[:2]]
    ddt += [name for m in MIRRORS.values() for name in (m.diode, m.copy)] + ["mtd"]
    return top + [("xdut.xddt", name) for name in ddt]


def small_signal_vectors(place):
    return [vector(place.path, f.name, place.device.model, q) for f in place.device.fingers for q in SMALL_SIGNAL]


def offset_vectors(place_list):
    wanted = set(offset_names())
    return [n for p in place_list if (p.path, p.name) in wanted for n in small_signal_vectors(p)]


def fold(op, place):
    """Current and gm, gds, gmbs of a device, each series string solved through its inner nodes."""
    d = place.device
    gm = gds = gmbs = 0.0
    for column in columns(d):
        found = [{q: abs(v) for q, v in devop.finger_values(op, place.path, f.name, d.model, SMALL_SIGNAL).items()}
                 for f in column]
        terms = stack(found)
        gm, gds, gmbs = gm + terms[0], gds + terms[1], gmbs + terms[2]
    out = Small(devop.current(op, place.path, d), float(gm), float(gds), 0.0 if d.b == d.s else float(gmbs))
    if not (out.id > 0 and out.gm > 0):
        raise HandError(f"{place.path}.{d.name}: no current or no gm at this point")
    return out


def offset_readings(op, place_list):
    """Folded terms of every device the offset groups read, by path and name."""
    by_key = {(p.path, p.name): p for p in place_list}
    missing = [f"{path}.{name}" for path, name in offset_names() if (path, name) not in by_key]
    if missing:
        raise HandError(f"no operating point of {', '.join(missing)} for the offset groups")
    return {f"{path}.{name}": fold(op, by_key[path, name]) for path, name in offset_names()}


def group_term(gm, sigma, gm_total):
    """Input offset sigma of a matched pair, one device on E and one on F: sqrt(2) gm sigma_vt over both halves' Gm."""
    if not gm_total > 0:
        raise HandError(f"Gm of both halves {gm_total:.4g} S refers no current to the input")
    if not (gm >= 0 and sigma >= 0):
        raise HandError(f"gm {gm:.4g} S and sigma_vt {sigma:.4g} V give no offset term")
    return math.sqrt(2) * gm * sigma / gm_total


def device_sigma(device, pdk_root=None):
    try:
        return mismatch.sigma_vt(device.model, device.w, device.l, device.series * device.parallel, pdk_root=pdk_root)
    except mismatch.MismatchError as error:
        raise HandError(f"{device.name}: {error}") from None


def reading(readings, key):
    try:
        return readings[key]
    except KeyError:
        raise HandError(f"no operating point of {key} for the offset groups") from None


def halves_gm(readings):
    """Gm of each half by hand from M1, M2, M5 and M6, each shifted gate through its follower's gain."""
    def ddt(name):
        return reading(readings, f"xdut.xddt.{name}")

    driven = {node: (follower, sink) for follower, sink, _, node in PAIRS.values()}
    out = {}
    for half in "ab":
        eta = {}
        for name in ("m5", "m6"):
            follower, sink = driven[DDT_GATES[name][0]]
            eta[name] = follower_gain(ddt(follower), ddt(sink))
        out[half] = (0.5 * (ddt(f"m1{half}").gm + ddt(f"m2{half}").gm)
                     - 0.5 * (eta["m5"] * ddt(f"m5{half}").gm + eta["m6"] * ddt(f"m6{half}").gm))
    return out


def ddt_groups(readings, nodes, gm_total, sizing=FIRST, pdk_root=None):
    """The transconductor's groups as noalay.fdccii.hand takes them, at the whole cell's operating point."""
    drawn = {d.name: d for d in devices(sizing)}

    def ddt(name):
        return reading(readings, f"xdut.xddt.{name}")

    def sigma(name):
        return device_sigma(drawn[name], pdk_root)

    if not gm_total > 0:
        raise HandError(f"Gm of both halves {gm_total:.4g} S refers no current to the input")
    out = {}

    # inputs and shifted inputs of both halves
    halves = [math.sqrt(sum((ddt(f"{n}{half}").gm * sigma(f"{n}{half}")) ** 2 for n in DDT_GATES)) for half in "ab"]
    out["M1-M8"] = math.hypot(*halves) / gm_total

    # each pair's node error moves the gate it drives in both halves
    terms = []
    for follower_name, sink_name, _, node in PAIRS.values():
        follower, sink = ddt(follower_name), ddt(sink_name)
        error = math.hypot(follower.gm * sigma(follower_name), sink.gm * sigma(sink_name)) / (
            follower.gm + follower.gmbs + follower.gds + sink.gds)
        gate = [n for n, (g, _) in DDT_GATES.items() if g == node][0]
        terms.append(error * (ddt(f"{gate}a").gm + ddt(f"{gate}b").gm) / gm_total)
    out["bias pairs"] = math.sqrt(sum(t * t for t in terms))

    # each mirror's diode against its copy, degenerated, with the resistors' mismatch
    terms = []
    vdd = value(nodes, "v(vdd_cell)")
    for m in MIRRORS.values():
        copy = ddt(m.copy)
        r = (vdd - value(nodes, f"v(xdut.xddt.{m.source(m.copy)})")) / copy.id
        g_eff = copy.gm / (1 + (copy.gm + copy.gmbs) * r)
        resistor = drawn[f"r{m.copy[1:]}"]
        sigma_r = mismatch.sigma_resistor(resistor.w, resistor.l, pdk_root=pdk_root)
        terms.append(math.hypot(g_eff * math.hypot(sigma(m.diode), sigma(m.copy)), g_eff * copy.id * r * math.sqrt(2)
                                * sigma_r))
    out["loads"] = math.sqrt(sum(t * t for t in terms)) / gm_total

    # DAC units at the bench's code against the fixed ones
    unit_sigma = mismatch.sigma_vt(TRIM.unit.model, TRIM.unit.w, TRIM.unit.l, 2, pdk_root=pdk_root)
    out["trim DAC units"] = trim_sigma(ddt("mtd").gm / TRIM.diode_units, unit_sigma, code_units(TRIM_CODE),
                                       TRIM.groups[-1][1], gm_total)
    return out


def offset_sigma(readings, nodes, sizing=FIRST, cell=FIRST_CONVEYOR, pdk_root=None):
    """Offset sigma by matched group of the whole cell from the folded readings and the node voltages."""
    halves = halves_gm(readings)
    gm_total = halves["a"] + halves["b"]
    if not gm_total > 0:
        raise HandError(f"Gm of both halves {gm_total:.4g} S refers no current to the input")
    top = {d.name: d for d in conveyor_devices(cell, sizing)}
    groups = []
    for name, f_side, e_side in TOP_GROUPS:
        sigmas = {device_sigma(top[n], pdk_root) for n in (f_side, e_side)}
        if len(sigmas) != 1:
            raise HandError(f"{name}: {f_side} and {e_side} are drawn at different sizes, so they are no matched pair")
        gm = 0.5 * (reading(readings, f"xdut.{f_side}").gm + reading(readings, f"xdut.{e_side}").gm)
        sigma = sigmas.pop()
        groups.append(Group(name, (f_side, e_side), gm, sigma, group_term(gm, sigma, gm_total)))
    return Offset(groups, ddt_groups(readings, nodes, gm_total, sizing, pdk_root), gm_total)


def largest_group(offset):
    """The top-level group of the greatest term."""
    return worst(((g, g.term) for g in offset.groups), high=True)[0]


# ---------------------------------------------------------------- loop

@dataclass
class Loop:
    gain: float
    unity: float = None
    margin: float = None


def read_loop(path):
    """Frequency, real and imaginary part of T from a wrdata file."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MissingBlock(f"{path}: {error.strerror or error}") from None
    rows = [line.split() for line in lines if line.strip()]
    if not rows or rows[0][:3] != ["frequency", "loop_re", "loop_im"]:
        raise MissingBlock(f"{path}: no header frequency loop_re loop_im")
    data = []
    for number, words in enumerate(rows[1:], 2):
        try:
            data.append([float(w) for w in words[:3]])
        except ValueError:
            raise MissingBlock(f"{path}, line {number}: {' '.join(words)!r} is not three numbers") from None
        if len(words) != 3 or not all(math.isfinite(v) for v in data[-1]):
            raise MissingBlock(f"{path}, line {number}: {' '.join(words)!r} is not three finite numbers")
    if len(data) < 2:
        raise MissingBlock(f"{path}: fewer than two frequencies")
    table = numpy.array(data)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def loop_figures(frequency, loop):
    """Gain at GAIN_FREQUENCY, unity-gain frequency and phase margin.

    The phase starts at its principal value (-180 to 180 degrees) at the lowest frequency and is
    unwrapped from there: a step of more than 180 degrees between neighbours is taken as a turn.
    When T is negative at the lowest frequency its principal value lies near either +180 or -180
    degrees, which would put the same loop's margin a turn apart, so the margin is brought into
    -180 to 180 degrees.
    """
    magnitude = numpy.abs(loop)
    phase = numpy.unwrap(numpy.degrees(numpy.angle(loop)), period=360)
    log_f = numpy.log10(frequency)
    gain = 10 ** numpy.interp(math.log10(GAIN_FREQUENCY), log_f, numpy.log10(magnitude))
    figures = Loop(float(gain))
    crossings = [i for i in range(1, len(frequency)) if magnitude[i - 1] >= 1 > magnitude[i]]
    if not crossings or magnitude[0] < 1:
        return figures
    i = crossings[0]
    low, high = math.log10(magnitude[i - 1]), math.log10(magnitude[i])
    part = low / (low - high)
    figures.unity = float(10 ** (log_f[i - 1] + part * (log_f[i] - log_f[i - 1])))
    margin = 180 + phase[i - 1] + part * (phase[i] - phase[i - 1])
    figures.margin = float((margin + 180) % 360 - 180)
    return figures


# ---------------------------------------------------------------- one point

@dataclass
class Figures:
    corner: str
    process: str
    vdd: float
    temp: float
    pass_name: str
    current: float = 0.0
    hand: float = 0.0
    blocks: dict = field(default_factory=dict)
    hand_blocks: dict = field(default_factory=dict)
    vcm: float = 0.0
    vcm_hand: float = 0.0
    xcm: float = 0.0
    zcm: float = 0.0
    nb: float = 0.0
    nbb: float = 0.0
    nodes: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    loop: Loop = None
    bias: Bias = None
    startup: dict = field(default_factory=dict)
    quiescent: float = None
    step: object = None
    step_refused: str = None
    offset: Offset = None

    @property
    def label(self):
        return key_label(self.key)

    @property
    def key(self):
        return (self.corner, self.vdd, self.temp, self.pass_name)


def key_label(key):
    corner, vdd, temp, pass_name = key
    return f"{corner} {vdd:.1f} V {temp:g} C{PASS_MARKS[pass_name]}"


def expected_figures(corner, point, bias):
    """What the reference and the bias lines alone give at one point: the expected state's row."""
    f = Figures(corner.name, corner.process, point.vdd, point.temp, "flat", bias=bias)
    f.hand_blocks = hand_blocks(bias)
    f.hand = sum(f.hand_blocks.values())
    f.vcm_hand = bias.vcm
    return f


def analyse(op, corner, point, pass_name, place_list, bias):
    check_rails(op, point.vdd, Figures(corner.name, corner.process, point.vdd, point.temp, pass_name).label)
    f = expected_figures(corner, point, bias)
    f.pass_name = pass_name
    ops = {p.path + "." + p.name: read_place(op, p) for p in place_list}
    f.current = value(op, "i(vmeter)")
    f.blocks = simulated_blocks(op, place_list)
    f.vcm = value(op, "v(vcm)")
    f.xcm = 0.5 * (value(op, "v(x1)") + value(op, "v(x2)"))
    f.zcm = 0.5 * (value(op, "v(z1)") + value(op, "v(z2)"))
    f.nb = value(op, "v(xdut.nb)")
    f.nbb = value(op, "v(xdut.nbb)")
    f.rows = headroom(op, ops, point.vdd)
    if QUIESCENT_DEVICE not in ops:
        raise HandError(f"{f.label}: no {QUIESCENT_DEVICE} among the devices read")
    f.quiescent = ops[QUIESCENT_DEVICE].id
    f.nodes = {name: volts for name, volts in op.items() if name.startswith("v(")}
    f.offset = offset_sigma(offset_readings(op, place_list), f.nodes)
    return f


def sensitivity(op, corner, point):
    """The supply current of the combined models' tc1 pass; the rest of that pass is not analysed."""
    f = Figures(corner.name, corner.process, point.vdd, point.temp, "combined")
    check_rails(op, point.vdd, f.label)
    f.current = value(op, "i(vmeter)")
    return f


# ---------------------------------------------------------------- runs

SESSIONS = ("op", "loop", "sensitivity", "bias")


def write_netlists(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist()
    (folder / NETLIST).write_text(text)
    (folder / ("loop_" + NETLIST)).write_text(loop_netlist(text))
    (folder / "bias_lines.spice").write_text(bias_netlist())


def session_deck(kind, corner, points, names, options=OPTIONS, vcm=VCM_START, seeds=None):
    if kind == "bias":
        return bias_deck(corner, points, names, options)
    if kind == "op":
        return op_deck(corner, points, places(), names, options, vcm)
    if kind == "sensitivity":
        return op_deck(corner, points, [], names, options, vcm)
    if kind == "loop":
        return ac_deck(corner, points, names, options, vcm, seeds)
    raise HandError(f"no session {kind!r}; the sessions are {', '.join(SESSIONS)}")


def session_passes(kind, tc=True, expected_only=False):
    if kind == "sensitivity":
        return ("combined",)
    return ("flat", "tc") if tc and not expected_only else ("flat",)


def corner_vcm(corner, points, found):
    """The mean VCM of the bias lines over a corner's points, as simulated."""
    levels = [value(point_op(found[corner.name, "bias"], corner, point, "flat", f"{corner.name} bias"), "v(vcm)")
              for point in points]
    return sum(levels) / len(levels)


def run_sessions(work, table, kinds, jobs=2, tc=True, expected_only=False, starts=None):
    """The named sessions of every corner, longest first, at most jobs at once; {(corner name, kind): blocks}."""
    for corner, _ in table:
        write_netlists(Path(work) / corner.name)
    items = [(corner, points, kind) for kind in kinds for corner, points in table]
    items.sort(key=lambda item: -len(item[1]))

    def run(item):
        corner, points, kind = item
        folder = Path(work) / corner.name
        vcm = (starts or {}).get(corner.name, VCM_START)
        print(f"cell_hand: {corner.name}: {kind} session, {len(points)} points", flush=True)
        text = ngspice.run(session_deck(kind, corner, points, session_passes(kind, tc, expected_only), vcm=vcm),
                           folder, kind)
        return read_blocks(text, f"{folder}/{kind}.log")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(run, items))
    return {(corner.name, kind): blocks for (corner, _, kind), blocks in zip(items, found)}


def expected_corner(corner, points, found, work):
    folder = Path(work) / corner.name
    out = []
    for point in points:
        where = point_label(corner, point, "flat")
        bias = read_bias(point_op(found[corner.name, "bias"], corner, point, "flat", f"{folder}/bias.log"),
                         point.vdd, where)
        out.append(expected_figures(corner, point, bias))
    return out


def analyse_corner(corner, points, found, work, tc=True, vcm=VCM_START):
    """Figures of every pass at every point of one corner, the sensitivity pass's supply currents, and the
    points refused after every set of options."""
    folder = Path(work) / corner.name
    place_list = places()
    out, extra, refused = [], [], []
    for pass_name in session_passes("op", tc):
        for point in points:
            where = point_label(corner, point, pass_name)
            bias = read_bias(point_op(found[corner.name, "bias"], corner, point, pass_name, f"{folder}/bias.log"),
                             point.vdd, where)
            try:
                f = retried(lambda op: analyse(op, corner, point, pass_name, place_list, bias),
                            point_op(found[corner.name, "op"], corner, point, pass_name, f"{folder}/op.log"),
                            lambda options: session_deck("op", corner, [point], (pass_name,), options, vcm),
                            corner, point, pass_name, folder, "op")
            except SpuriousPoint as error:
                refused.append(str(error))
                continue
            # run a refused loop point again from the follower's accepted operating point, which the break
            # leaves unchanged at DC, with every set of options
            try:
                retried(lambda op: same_state(op, f.nodes, point.vdd, f.label + " in the loop's analysis copy"),
                        point_op(found[corner.name, "loop"], corner, point, pass_name, f"{folder}/loop.log"),
                        lambda options: session_deck("loop", corner, [point], (pass_name,), options, vcm, f.nodes),
                        corner, point, pass_name, folder, "loop", CONVERGENCE)
                f.loop = loop_figures(*read_loop(folder / ("ac_" + where.replace(" ", "_") + ".txt")))
            except SpuriousPoint as error:
                refused.append(str(error))
            out.append(f)
    if tc:
        for point in points:
            try:
                extra.append(retried(lambda op: sensitivity(op, corner, point),
                                     point_op(found[corner.name, "sensitivity"], corner, point, "combined",
                                              f"{folder}/sensitivity.log"),
                                     lambda options: session_deck("sensitivity", corner, [point], ("combined",),
                                                                  options, vcm),
                                     corner, point, "combined", folder, "sensitivity"))
            except SpuriousPoint as error:
                refused.append(str(error))
    return out, extra, refused


def retried(accept, op, rerun_deck, corner, point, pass_name, folder, kind, reruns=CONVERGENCE[1:]):
    """accept(op); a point refused as spurious runs again alone with each set of options in reruns."""
    attempts = (None,) + tuple(reruns)

    def rerun(options, attempt):
        name = f"retry_{kind}_{point.vdd:g}_{point.temp:g}_{pass_name}_{attempt}"
        try:
            text = ngspice.run(rerun_deck(options), folder, name)
        except ngspice.SimError:
            # A rerun that ngspice cannot solve refuses the point as a spurious one would, so that the other
            # points still run; the refusal keeps the command's status at 1.
            label = key_label((corner.name, point.vdd, point.temp, pass_name))
            raise SpuriousPoint(f"{label} ({kind} session): ngspice gave no operating point with {options} "
                                f"(log {folder}/{name}.log)") from None
        return point_op(read_blocks(text, f"{folder}/{name}.log"), corner, point, pass_name, f"{folder}/{name}.log")

    for attempt, options in enumerate(attempts):
        try:
            return accept(rerun(options, attempt) if attempt else op)
        except SpuriousPoint as error:
            last = attempt + 1 == len(attempts)
            print(f"cell_hand: {error}; {'no options left' if last else 'runs again alone'}", flush=True)
            if last:
                raise


def run_all(work, table, jobs=2, tc=True):
    """Figures of the flat and TC passes with their closed-loop steps, supply currents of the sensitivity pass,
    refused points, and the expected state's figures of every point."""
    # run the bias lines first, so the follower's sense node starts at each corner's VCM
    found = run_sessions(work, table, ("bias",), jobs, tc)
    starts = {corner.name: corner_vcm(corner, points, found) for corner, points in table}
    found.update(run_sessions(work, table, [k for k in SESSIONS if k != "bias" and (tc or k != "sensitivity")],
                              jobs, tc, starts=starts))
    figures, extra, refused = [], [], []
    for corner, points in table:
        out, more, lost = analyse_corner(corner, points, found, work, tc, starts[corner.name])
        figures += out
        extra += more
        refused += lost
    refused += run_steps(work, figures, table, starts, jobs)
    expected = [f for corner, points in table for f in expected_corner(corner, points, found, work)]
    return figures, extra, refused, expected


# ---------------------------------------------------------------- closed loop of the X common mode

def step_folder(work, f):
    return Path(work) / f.corner / "step" / f"{f.vdd:g}_{f.temp:g}_{f.pass_name}"


def check_start(path, nodes, label):
    """Refuse a step trace whose first sample lies away from the follower's X common mode or VCM."""
    # cmloop builds on this module, so it is imported where it is used
    from noalay.fdccii import cmloop
    table = cmloop.read_columns(path, cmloop.STEP_COLUMNS)
    if not len(table):
        raise cmloop.StepError(f"{path}: no samples")
    _, xcm, vcm, _ = table[0]
    levels = {"X common mode": (xcm, 0.5 * (value(nodes, "v(x1)") + value(nodes, "v(x2)"))),
              "VCM": (vcm, value(nodes, "v(vcm)"))}
    for name, (found, expected) in levels.items():
        if abs(found - expected) > STATE_MATCH:
            raise SpuriousPoint(f"{label}: the transient starts with the {name} at {found:.4g} V against "
                                f"{expected:.4g} V at the follower's operating point; another state")


def point_step(f, corner, work, vcm=VCM_START):
    """(Step, None) of the closed loop's reference step at one point, or (None, the reason it is refused).

    The analysis copy starts from the follower's node voltages. Each set of options is tried in turn
    until ngspice runs the deck cleanly and both the copy's operating point and the trace's first
    sample hold the follower's state. A response that cannot be read refuses the point at once, since
    other options would not change the loop.
    """
    from noalay.fdccii import cmloop
    folder = step_folder(work, f)
    folder.mkdir(parents=True, exist_ok=True)
    setting = cmloop.Setting(corner, f.vdd, f.temp, f.pass_name == "tc")
    (folder / cmloop.ANALYSIS_NETLIST).write_text(cmloop.analysis_netlist(cmloop.product_text(setting)[0]))
    trace = folder / cmloop.STEP_FILE
    label = f"{f.label} (step)"
    reasons = []
    for attempt, options in enumerate(CONVERGENCE, 1):
        name = f"step_{attempt}"
        trace.unlink(missing_ok=True)
        try:
            text = cmloop.run_deck(cmloop.closed_deck(setting, vcm, f.nodes, options, injection=False), folder, name)
            same_state(cmloop.point_block(text, "closed", folder / f"{name}.log"), f.nodes, f.vdd, label)
            check_start(trace, f.nodes, label)
            return cmloop.read_step(trace), None
        except cmloop.StepError as error:
            return None, f"{label}: {error}"
        except (HandError, ngspice.SimError) as error:
            print(f"cell_hand: {label} with {options}: {error}", flush=True)
            reasons.append(f"with {options}: {error}")
    return None, f"{label}: no run in the follower's state with any set of options ({'; '.join(reasons)})"


def run_steps(work, figures, table, starts=None, jobs=2):
    """The closed loop's step at every point of the flat and TC passes, at most jobs at once; the refusals."""
    corners = {corner.name: corner for corner, _ in table}
    group = [f for f in figures if f.pass_name in ("flat", "tc")]
    print(f"cell_hand: closed-loop step at {len(group)} points, {jobs} at once", flush=True)

    def run(f):
        step, reason = point_step(f, corners[f.corner], work, (starts or {}).get(f.corner, VCM_START))
        if step:
            print(f"cell_hand: {f.label}: step overshoot {step.overshoot_pct:.1f} %, decay {step.decay:.3f}, "
                  f"settling {step.settle_ns:.0f} ns", flush=True)
        else:
            print(f"cell_hand: {reason}", flush=True)
        return step, reason

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(run, group))
    refused = []
    for f, (step, reason) in zip(group, found):
        f.step, f.step_refused = step, reason
        if reason:
            refused.append(reason)
    return refused


def injection_corner(path=SPEC):
    found = [corner for corner, _ in table_points(path) if corner.name == "tt"]
    if not found:
        raise HandError(f"{path}: no corner tt for the double injection")
    return found[0]


def run_injection(work, corner=None, point=Point(1.5, 27.0), vcm=VCM_START):
    """cmloop's figures of the double injection and the L-C break at one point, and the failures."""
    from noalay.fdccii import cmloop
    try:
        setting = cmloop.Setting(corner or injection_corner(), point.vdd, point.temp)
        print(f"cell_hand: double injection and L-C break at {setting.label}", flush=True)
        figures, failures = cmloop.measure(setting, Path(work) / "injection", vcm)
    except (HandError, TcError, bench.BenchError, ngspice.SimError) as error:
        figures, failures = {}, [str(error)]
    if not failures:
        failures = [f"no {name} figures" for name in ("injection", "break") if name not in figures]
    where = f"tt {point.vdd:g} V {point.temp:g} C"
    return figures, [f"double injection at {where}: {failure}" for failure in failures]


def run_expected(work, table, jobs=2):
    """The expected state's rows alone, from the bias lines' session of every corner."""
    found = run_sessions(work, table, ("bias",), jobs, expected_only=True)
    return [f for corner, points in table for f in expected_corner(corner, points, found, work)]


def startup_deck(corner, point, netlist_path):
    """benches/startup.sp at one point, with the kit and the conveyor's netlist."""
    try:
        lines = STARTUP_BENCH.read_text().splitlines()
    except OSError as error:
        raise HandError(f"{STARTUP_BENCH}: {error.strerror or error}") from None
    supply = [i for i, line in enumerate(lines) if line.replace(" ", "").lower().startswith(".paramvdd=")]
    if len(supply) != 1:
        raise HandError(f"{STARTUP_BENCH}: no single '.param vdd' line")
    lines[supply[0]] = f".param vdd = {point.vdd:g}"
    head = [lines[0], "* run by noalay.fdccii.cell_hand with the kit and the conveyor's netlist",
            ngspice.header(corner.process, corner.res, corner.cap), ".option scale=1u",
            f".include {netlist_path}", f".temp {point.temp:g}"]
    return "\n".join(head + lines[1:]) + "\n"


def run_startup(corner, point, work, table):
    folder = Path(work) / "startup" / f"{corner.name}_{point.vdd:g}_{point.temp:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / NETLIST).write_text(netlist())
    ngspice.run(startup_deck(corner, point, NETLIST), folder, "startup")
    figures, reasons = settle.measure(folder / settle.OP_FILE, folder / settle.TRACE_FILE, table, corner.name,
                                      point.vdd, point.temp)
    found = dict(line.split(" = ") for line in figures)
    print(f"cell_hand: start-up {corner.name} {point.vdd:g} V {point.temp:g} C: settle_us {found['settle_us']}"
          + ("".join(f"; {r}" for r in reasons)), flush=True)
    return {name: float(v) for name, v in found.items()}, reasons


# ---------------------------------------------------------------- bandwidth

def bandwidth_corner(path=SPEC):
    found = [corner for corner, points in table_points(path) if corner.name == BANDWIDTH_CORNER]
    if not found:
        raise HandError(f"{path}: no corner {BANDWIDTH_CORNER} for the bandwidth bench")
    return found[0]


def bandwidth_header(corner, point):
    """The header the sign-off writes for one point: the corner's models, the seed, .temp and .param vdd."""
    return "\n".join([ngspice.header(corner.process, corner.res, corner.cap), ".option seed=1",
                      f".temp {point.temp:g}", f".param vdd={point.vdd:g}"])


def bandwidth_netlist(text, pass_name, temp):
    """The netlist as written for the flat pass, or a copy with every res_xhigh_po body length scaled for the TC."""
    if pass_name == "flat":
        return text
    if pass_name != "tc":
        raise HandError(f"no bandwidth pass {pass_name!r}; the passes are flat and tc")
    try:
        factor = bench.length_scale(temp, bench.library_tc())
        scaled, count = scale_lengths(text, factor, NETLIST)
    except (TcError, bench.BenchError) as error:
        raise HandError(str(error)) from None
    return (f"* written by noalay.fdccii.cell_hand: {count} res_xhigh_po lengths times {factor:.6f} for {temp:g} C\n"
            + scaled)


def bandwidth_deck(corner, point, netlist_name, bench_path=AC_BENCH):
    try:
        return bench.compose(bench.read(bench_path), bandwidth_header(corner, point), netlist_name)
    except bench.BenchError as error:
        raise HandError(f"{bench_path}: {error}") from None


def read_bandwidth(text, where):
    """f3db_mhz and peak_db from the ac bench's output, each printed exactly once."""
    try:
        found = bench.figures(text)
    except bench.BenchError as error:
        raise HandError(f"{where}: {error}") from None
    out = {}
    for name in AC_FIGURES:
        values = [v for n, v in found if n == name]
        if len(values) != 1:
            raise HandError(f"{where}: {name} printed {len(values)} times, not once")
        out[name] = values[0]
    return out


def run_bandwidth(work, text=None, jobs=2, corner=None, point=BANDWIDTH_POINT):
    """The ac bench at the bandwidth point, flat and with the TC; {pass: {figure: value}}."""
    corner = corner or bandwidth_corner()
    text = netlist() if text is None else text

    def run(pass_name):
        folder = Path(work) / "bandwidth" / f"{corner.name}_{point.vdd:g}_{point.temp:g}_{pass_name}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / NETLIST).write_text(bandwidth_netlist(text, pass_name, point.temp))
        print(f"cell_hand: bandwidth bench at {corner.name} {point.vdd:g} V {point.temp:g} C, "
              f"resistor {PASS_NAMES[pass_name]}", flush=True)
        try:
            output = bench.run(bandwidth_deck(corner, point, NETLIST), folder, "ac")
        except bench.BenchError as error:
            raise HandError(str(error)) from None
        return read_bandwidth(output, f"{folder}/ac.log")

    names = ("flat", "tc")
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        return dict(zip(names, pool.map(run, names)))


def bandwidth_lines(found, limit_table, corner_name=BANDWIDTH_CORNER, point=BANDWIDTH_POINT):
    out = []
    for name, f3db, f3db_limit, f3db_margin, f3db_verdict, peak, peak_limit, peak_margin, peak_verdict in (
            bandwidth_rows(found, limit_table)):
        out.append(f"cell_hand bandwidth {corner_name} {point.vdd:g} V {point.temp:g} C, resistor {name}: "
                   f"f3db_mhz {f3db} ({f3db_limit}, margin {f3db_margin} MHz, {f3db_verdict}), "
                   f"peak_db {peak} ({peak_limit}, margin {peak_margin} dB, {peak_verdict})")
    return out


# ---------------------------------------------------------------- expected values

def expected_lines(figures):
    """The expected state's rows, one for each point of the flat pass, in the order given."""
    rows, seen = [], set()
    for f in figures:
        if f.pass_name != "flat":
            continue
        if f.bias is None:
            raise HandError(f"{f.label}: no simulation of the bias lines for the expected state")
        key = (f.corner, f.vdd, f.temp)
        if key in seen:
            raise HandError(f"{f.label}: two rows of the expected state")
        seen.add(key)
        values = (f.bias.vcm, f.hand * 1e6, f.bias.nb, f.bias.nbb)
        if not all(math.isfinite(v) for v in values) or f.hand <= 0:
            raise HandError(f"{f.label}: expected state {values} is not finite with a positive supply current")
        rows.append(f"{f.corner},{f.vdd:g},{f.temp:g},{f.bias.vcm:.5f},{f.hand * 1e6:.2f},{f.bias.nb:.5f},"
                    f"{f.bias.nbb:.5f}")
    if not rows:
        raise HandError("no point of the flat pass for the expected state")
    return [",".join(EXPECTED_COLUMNS)] + rows


def write_expected(path, figures, command):
    lines = [
        "# generated by noalay.fdccii.cell_hand; do not edit",
        f"# command: {command}",
        f"# commit: {git_commit()}",
        "# rows: every corner of signoff/fdccii.limits.toml at each supply and temperature where its rows hold,",
        "# resistors as simulated",
        "# vcm_v, nb_v, nbb_v: the VCM replica's gate, NB and NBB in a simulation of the reference and the bias lines",
        "# alone",
        "# idd_ua: the hand supply current, unit currents of that simulation times each branch's units",
    ] + expected_lines(figures)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- report

def micro(x):
    return f"{x * 1e6:.2f}"


def typical(figures, pass_name="flat"):
    found = [f for f in figures if f.corner == "tt" and f.vdd == 1.5 and f.temp == 27 and f.pass_name == pass_name]
    if not found:
        raise HandError(f"no typical point (tt, 1.5 V, 27 C) among the figures of the {pass_name} pass")
    return found[0]


def summary_rows(figures, extra=()):
    """(figure, tt value, worst value, worst at, unit): each pass's supply current, the rest over the flat and TC passes."""
    t = typical(figures)
    rows = []

    def row(name, unit, get, high, scale=1.0, digits=1, among=figures, typical_point=t):
        found = [(f, get(f)) for f in among if get(f) is not None]
        typical_value = get(typical_point)
        typical_cell = "none" if typical_value is None else f"{typical_value * scale:.{digits}f}"
        if not found:
            rows.append((name, typical_cell, "none", "no point", unit))
            return
        w = worst(found, high=high)
        rows.append((name, typical_cell, f"{w[1] * scale:.{digits}f}", w[0].label, unit))

    # supply current of each pass
    for name in PASS_NAMES:
        group = [f for f in list(figures) + list(extra) if f.pass_name == name]
        if not group:
            continue
        own = typical(group, name)
        row(f"supply current, {PASS_NAMES[name]} (greatest)", "uA", lambda f: f.current, True, 1e6, among=group,
            typical_point=own)
        row(f"supply current, {PASS_NAMES[name]} (least)", "uA", lambda f: f.current, False, 1e6, among=group,
            typical_point=own)
        rows.append((f"supply current max / min, {PASS_NAMES[name]}", "", f"{spread(f.current for f in group):.3f}",
                     f"{len(group)} points", ""))
        if name != "combined":
            row(f"hand supply current, {PASS_NAMES[name]} (greatest)", "uA", lambda f: f.hand, True, 1e6,
                among=group, typical_point=own)
            rows.append((f"hand supply current max / min, {PASS_NAMES[name]}", "",
                         f"{spread(f.hand for f in group):.3f}", f"{len(group)} points", ""))

    # against the hand figures and the expected state
    row("hand / simulated supply current - 1 (greatest magnitude)", "%", lambda f: abs(f.hand / f.current - 1),
        True, 100)
    row("hand VCM - simulated VCM (greatest magnitude)", "mV", lambda f: abs(f.vcm_hand - f.vcm), True, 1e3)
    row("bias lines' NB - cell's NB (greatest magnitude)", "mV", lambda f: abs(f.bias.nb - f.nb), True, 1e3)
    row("bias lines' NBB - cell's NBB (greatest magnitude)", "mV", lambda f: abs(f.bias.nbb - f.nbb), True, 1e3)
    row("X common mode - VCM (greatest magnitude)", "mV", lambda f: abs(f.xcm - f.vcm), True, 1e3)
    row("Z common mode - VCM (greatest magnitude)", "mV", lambda f: abs(f.zcm - f.vcm), True, 1e3)

    # X common-mode loop: the closed loop's step, then the L-C break's gain
    for name, unit, get, digits in STEP_FIGURES:
        row(name, unit, lambda f, get=get: f.step and get(f.step), True, 1, digits)
    row("X common-mode loop gain at 10 Hz, L-C break (least)", "dB",
        lambda f: f.loop and 20 * math.log10(f.loop.gain), False, 1, 1)
    row("X common-mode loop unity-gain frequency, L-C break (least)", "MHz", lambda f: f.loop and f.loop.unity, False,
        1e-6, 2)
    row("X common-mode loop unity-gain frequency, L-C break (greatest)", "MHz", lambda f: f.loop and f.loop.unity,
        True, 1e-6, 2)
    return rows


# greatest figures of the closed loop's step: (name, unit, figure of a Step, digits)
STEP_FIGURES = (("X common-mode step overshoot (greatest)", "%", lambda step: step.overshoot_pct, 1),
                ("X common-mode step decay per period (greatest)", "", lambda step: step.decay, 3),
                ("X common-mode step settling to 2 % (longest)", "ns", lambda step: step.settle_ns, 0))


def step_summary_rows(figures):
    """(figure, value, point) of the greatest overshoot, the greatest decay and the longest settling."""
    found = [f for f in figures if f.step is not None]
    out = []
    for name, unit, get, digits in STEP_FIGURES:
        if not found:
            out.append((name, "none", "no point"))
            continue
        f, greatest = worst(((f, get(f.step)) for f in found), high=True)
        out.append((name, f"{greatest:.{digits}f}{' ' + unit if unit else ''}", f.label))
    return out


def step_rows(figures, keys):
    """Each point's step figures and the L-C break's phase margin, refused where a figure is missing."""
    by_key = {f.key: f for f in figures}
    out = []
    for key in keys:
        f = by_key.get(key)
        if f is None:
            out.append((key_label(key), *("refused",) * 5, "refused"))
            continue
        step = f.step
        if step is None:
            cells = ("refused" if f.step_refused else "not run",) * 5
        else:
            cells = (f"{step.final_mv:.3f}", f"{step.overshoot_pct:.1f}", f"{step.decay:.3f}",
                     "none" if step.period_ns is None else f"{step.period_ns:.1f}", f"{step.settle_ns:.0f}")
        margin = "refused" if f.loop is None else "none" if f.loop.margin is None else f"{f.loop.margin:.1f}"
        out.append((f.label, *cells, margin))
    return out


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(v) for v in row) + " |" for row in rows]
    return "\n".join(lines)


def headroom_rows(figures):
    t = typical(figures)
    out = []
    for name, row in t.rows.items():
        w = worst(((f, f.rows[name].margin) for f in figures), high=False)[0]
        r = w.rows[name]
        out.append((name, f"{row.figure * 1e3:.0f}", f"{row.need * 1e3:.0f}", f"{row.margin * 1e3:.0f}",
                    f"{r.figure * 1e3:.0f}", f"{r.need * 1e3:.0f}", f"{r.margin * 1e3:.0f}", w.label,
                    r.where or ""))
    return out


def corner_names(figures):
    return list(dict.fromkeys(f.corner for f in figures))


def corner_headroom_rows(figures):
    """Each headroom row's least margin at each corner, in mV, over its points and both passes."""
    out = []
    for name in typical(figures).rows:
        cells = []
        for corner in corner_names(figures):
            w = worst(((f, f.rows[name].margin) for f in figures if f.corner == corner), high=False)
            cells.append(f"{w[1] * 1e3:.0f} at {w[0].vdd:.1f} V {w[0].temp:g} C{PASS_MARKS[w[0].pass_name]}")
        out.append((name, *cells))
    return out


def block_rows(f, sizing=FIRST):
    out = []
    for block in f.blocks:
        sim, hand = f.blocks[block], f.hand_blocks.get(block, 0.0)
        out.append((block, f"{sim * 1e6:.2f}", f"{hand * 1e6:.2f}", f"{100 * (hand / sim - 1):+.1f}" if sim else ""))
    total = sum(f.blocks.values())
    out.append(("sum of the blocks", f"{total * 1e6:.2f}", f"{f.hand * 1e6:.2f}", f"{100 * (f.hand / total - 1):+.1f}"))
    out.append(("supply current at the meter", f"{f.current * 1e6:.2f}", "", ""))
    return out


def point_rows(figures):
    out = []
    for f in figures:
        loop = f.loop or Loop(None)
        out.append((f.label, f"{f.current * 1e6:.1f}", f"{f.hand * 1e6:.1f}", f"{100 * (f.hand / f.current - 1):+.1f}",
                    f"{f.vcm:.4f}", f"{(f.vcm_hand - f.vcm) * 1e3:+.1f}", f"{(f.bias.nb - f.nb) * 1e3:+.1f}",
                    f"{(f.bias.nbb - f.nbb) * 1e3:+.1f}", f"{(f.xcm - f.vcm) * 1e3:+.1f}",
                    f"{(f.zcm - f.vcm) * 1e3:+.1f}",
                    "refused" if loop.gain is None else f"{20 * math.log10(loop.gain):.1f}",
                    "none" if loop.unity is None else f"{loop.unity * 1e-6:.2f}"))
    return out


def tc_rows(figures, extra):
    """Each point's supply current in every resistor pass, uA."""
    found = {f.key: f.current for f in list(figures) + list(extra)}
    out = []
    for f in (f for f in figures if f.pass_name == "flat"):
        cells = [found.get((f.corner, f.vdd, f.temp, name)) for name in PASS_NAMES]
        out.append((f.label, *("none" if c is None else f"{c * 1e6:.1f}" for c in cells)))
    return out


def sensitivity_text(figures, extra):
    if not extra:
        return "The sensitivity pass was not run in this run (`--no-tc`).\n"
    w = worst(((f, f.current) for f in extra), high=True)[0]
    same = [f for f in figures if f.pass_name == "tc" and (f.corner, f.vdd, f.temp) == (w.corner, w.vdd, w.temp)]
    library = f"{same[0].current * 1e6:.1f} uA" if same else "no figure"
    return (f"With the combined model's tc1 the supply current is greatest at {w.corner} {w.vdd:.1f} V "
            f"{w.temp:g} C, {w.current * 1e6:.1f} uA. With sky130.lib.spice's TC the same point draws {library}. "
            "The design review (Review 4 findings, B4) gave 310 uA at ff 1.6 V 85 C with the combined model's TC.\n")


# ---------------------------------------------------------------- budget, quiescence and limits

def spec_limit(name, key, path=SPEC):
    """The min or max of one row of the locked table."""
    rows = [row for row in read_table(path).get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise HandError(f"{path}: {len(rows)} rows named {name}, not one")
    limit = rows[0].get(key)
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
        raise HandError(f"{path}: row {name} has no numeric {key}")
    return float(limit)


def limits(path=SPEC):
    """{pass: (supply current max A, bandwidth min MHz, peaking max dB)} from the locked table."""
    out = {}
    for pass_name, (supply, bandwidth, peaking) in LIMIT_ROWS.items():
        out[pass_name] = (spec_limit(supply, "max", path) * 1e-6, spec_limit(bandwidth, "min", path),
                          spec_limit(peaking, "max", path))
    return out


def against(figure, limit, kind):
    """Margin of a figure to a min or max limit, and whether it holds; a figure that is not finite fails."""
    if kind == "min":
        margin = figure - limit
    elif kind == "max":
        margin = limit - figure
    else:
        raise HandError(f"no kind of limit {kind!r}")
    return margin, math.isfinite(margin) and margin >= 0


def verdict(passed):
    return "pass" if passed else "fail"


def point_keys(points_table, pass_names):
    """(corner, vdd, temp, pass) of every point the run must give figures for."""
    return [(corner.name, p.vdd, p.temp, name) for name in pass_names for corner, points in points_table
            for p in points]


def missing_points(figures, keys):
    found = {f.key for f in figures}
    return [key_label(key) for key in keys if key not in found]


def hot_figure(figures, hot=HOT):
    found = [f for f in figures if f.key == hot]
    return found[0] if found else None


def budget_group(figures):
    return [f for f in figures if f.pass_name in ("flat", "tc")]


def block_names(figures):
    """The typical point's blocks, and other when any point has a device outside them."""
    names = list(typical(figures).blocks)
    if "other" not in names and any("other" in f.blocks for f in figures):
        names.append("other")
    return names


def block_current(f, block):
    if block not in f.blocks:
        if block == "other":
            return 0.0
        raise HandError(f"{f.label}: no current of block {block}")
    return f.blocks[block]


def budget_rows(figures, hot=HOT):
    """Each block's current at tt, its greatest and least with their points, its spread, and its current at the
    hot point with what it adds there over tt; then the blocks' sum and the meter."""
    t = typical(figures)
    group = budget_group(figures)
    warm = hot_figure(group, hot)

    def row(name, get):
        high = worst(((f, get(f)) for f in group), high=True)
        low = worst(((f, get(f)) for f in group), high=False)
        cells = [name, micro(get(t)), micro(high[1]), high[0].label, micro(low[1]), low[0].label,
                 f"{spread(get(f) for f in group):.3f}"]
        if warm is None:
            return (*cells, "none", "none", "none")
        added = get(warm) - get(t)
        return (*cells, micro(get(warm)), f"{added * 1e6:+.2f}", f"{100 * added / get(t):+.1f}")

    rows = [row(block, lambda f, block=block: block_current(f, block)) for block in block_names(group)]
    rows.append(row("sum of the blocks", lambda f: sum(f.blocks.values())))
    rows.append(row("supply current at the meter", lambda f: f.current))
    return rows


def largest_addition(figures, hot=HOT):
    """(block, A, fraction) of the block that adds most current at the hot point over tt 1.5 V 27 C."""
    t = typical(figures)
    warm = hot_figure(figures, hot)
    if warm is None:
        raise HandError(f"no figure at {key_label(hot)} among this run's points, so no block can be named")
    added = [(block, block_current(warm, block) - block_current(t, block)) for block in block_names([t, warm])]
    block, amount = worst(added, high=True)
    return block, amount, amount / block_current(t, block)


def supply_rows(figures, keys, limit_table):
    """Each pass's greatest supply current against its limit; a pass with a point missing fails."""
    out = []
    for pass_name in dict.fromkeys(key[3] for key in keys):
        group = [f for f in figures if f.pass_name == pass_name]
        lost = missing_points(group, [key for key in keys if key[3] == pass_name])
        limit = limit_table[pass_name][0]
        if not group:
            out.append((PASS_NAMES[pass_name], "none", "", f"{limit * 1e6:.0f}", "", "fail: no point"))
            continue
        f, current = worst(((f, f.current) for f in group), high=True)
        margin, holds = against(current, limit, "max")
        result = verdict(holds and not lost) + (f", {len(lost)} {'point' if len(lost) == 1 else 'points'} missing"
                                                if lost else "")
        out.append((PASS_NAMES[pass_name], micro(current), f.label, f"{limit * 1e6:.0f}", f"{margin * 1e6:+.2f}",
                    result))
    return out


def within_factor(ratio, factor=QUIESCENT_FACTOR):
    return 1 / factor <= ratio <= factor


def quiescent_ratios(figures):
    """(figure, quiescent current over that of tt 1.5 V 27 C) at every point of the flat and TC passes."""
    t = typical(figures)
    if t.quiescent is None or not t.quiescent > 0:
        raise HandError(f"{t.label}: no quiescent current of {QUIESCENT_DEVICE}")
    out = []
    for f in budget_group(figures):
        if f.quiescent is None or not math.isfinite(f.quiescent):
            raise HandError(f"{f.label}: no quiescent current of {QUIESCENT_DEVICE}")
        out.append((f, f.quiescent / t.quiescent))
    return out


def quiescent_check(figures, keys):
    """Greatest and least ratio as (figure, ratio), and every reason the factor of two fails."""
    ratios = quiescent_ratios(figures)
    high = worst(ratios, high=True)
    low = worst(ratios, high=False)
    reasons = [f"{f.label}: {r:.3f} times tt" for f, r in ratios if not within_factor(r)]
    reasons += [f"{label}: no operating point" for label in missing_points(figures, keys)]
    return high, low, reasons


def quiescent_rows(figures):
    """Each point's quiescent current and ratio to tt, the flat and TC passes side by side."""
    ratios = {f.key: (f, r) for f, r in quiescent_ratios(figures)}
    out = []
    for point in dict.fromkeys(key[:3] for key in ratios):
        cells = [key_label((*point, "flat"))]
        for pass_name in ("flat", "tc"):
            found = ratios.get((*point, pass_name))
            cells += ["none", "none"] if found is None else [micro(found[0].quiescent), f"{found[1]:.3f}"]
        out.append(tuple(cells))
    return out


def quiescent_summary(figures, keys):
    t = typical(figures)
    (high, high_ratio), (low, low_ratio), reasons = quiescent_check(figures, keys)
    rows = [(f"{QUIESCENT_DEVICE.split('.')[-1]} at tt 1.5 V 27 C", f"{micro(t.quiescent)} uA", ""),
            ("greatest ratio to tt", f"{high_ratio:.3f}", high.label),
            ("least ratio to tt", f"{low_ratio:.3f}", low.label),
            (f"within a factor of {QUIESCENT_FACTOR:g} of tt at every point", verdict(not reasons),
             f"{len(reasons)} {'point' if len(reasons) == 1 else 'points'} outside the factor or missing"
             if reasons else "")]
    return rows, reasons


def bandwidth_rows(found, limit_table):
    """(pass, f3db, limit, margin, verdict, peak, limit, margin, verdict) of each pass run."""
    out = []
    for pass_name, figures in found.items():
        _, bandwidth, peaking = limit_table[pass_name]
        f3db_margin, f3db_holds = against(figures["f3db_mhz"], bandwidth, "min")
        peak_margin, peak_holds = against(figures["peak_db"], peaking, "max")
        out.append((PASS_NAMES[pass_name], f"{figures['f3db_mhz']:.2f}", f">= {bandwidth:g}", f"{f3db_margin:+.2f}",
                    verdict(f3db_holds), f"{figures['peak_db']:.2f}", f"<= {peaking:g}", f"{peak_margin:+.2f}",
                    verdict(peak_holds)))
    return out


def corner_rows(points_table):
    return [(corner.name, corner.process, corner.res or "nom", corner.cap or "nom",
             ", ".join(f"{p.vdd:g} V {p.temp:g} C" for p in points)) for corner, points in points_table]


def startup_rows(figures):
    out = []
    for f in figures:
        if f.startup:
            figures_, reasons = f.startup
            out.append((f.label, *(f"{figures_.get(name, float('nan')):.3f}" for name in
                                   ("settle_power_us", "settle_high_us", "settle_low_us", "settle_us")),
                        "; ".join(reasons) or "none"))
    return out


POINT_HEAD = ("point", "I sim (uA)", "I hand (uA)", "hand - sim (%)", "VCM sim (V)", "hand - sim VCM (mV)",
              "NB lines - cell (mV)", "NBB lines - cell (mV)", "X cm - VCM (mV)", "Z cm - VCM (mV)",
              "L-C break gain (dB)", "L-C break unity gain (MHz)")


def refused_text(refused):
    if not refused:
        return ("Every point of every pass gave an operating point inside the rails and a closed-loop step that "
                "could be read.\n")
    return ("These points were refused, each for the reason given, so every figure that needs them leaves them out "
            "and the command exits with status 1:\n\n" + "".join(f"- {reason}\n" for reason in refused))


def budget_text(figures):
    try:
        block, added, fraction = largest_addition(figures)
    except HandError as error:
        return f"No block is named: {error}.\n"
    return (f"At {key_label(HOT)} the block that adds most over tt 1.5 V 27 C is {block}, with "
            f"{added * 1e6:+.2f} uA ({100 * fraction:+.1f} %).\n")


def quiescent_text(figures, keys):
    rows, reasons = quiescent_summary(figures, keys)
    text = table(("figure", "value", "at"), rows) + "\n\n"
    if not reasons:
        return text + (f"The quiescent current stays within a factor of {QUIESCENT_FACTOR:g} of tt at every point: "
                       "pass.\n")
    return (text + f"The quiescent current does not stay within a factor of {QUIESCENT_FACTOR:g} of tt at every "
            "point: fail. These points are outside the factor or gave no operating point:\n\n"
            + "".join(f"- {reason}\n" for reason in reasons))


def typical_offset(figures):
    t = typical(figures)
    if t.offset is None:
        raise HandError(f"{t.label}: no offset figures at the typical point")
    return t.offset


def offset_rows(offset):
    """(group, devices, gm, sigma_vt, term) of each top-level pair, in uS and mV."""
    return [(g.name, ", ".join(g.devices), f"{g.gm * 1e6:.2f}", f"{g.sigma_vt * 1e3:.3f}", f"{g.term * 1e3:.2f}")
            for g in offset.groups]


def offset_summary_rows(offset):
    return [("top level, root-sum-square of its pairs", f"{offset.top * 1e3:.2f}", "mV"),
            ("transconductor, root-sum-square of its groups", f"{offset.ddt_sum * 1e3:.2f}", "mV"),
            ("whole cell by hand, both together", f"{offset.total * 1e3:.2f}", "mV"),
            (f"whole cell, {SAMPLES_COUNT} mismatch samples (sigma, not rerun)", f"{SAMPLES_SIGMA * 1e3:.2f}", "mV"),
            ("hand over samples", f"{offset.total / SAMPLES_SIGMA:.2f}", "")]


def offset_lines(figures):
    offset = typical_offset(figures)
    out = [f"cell_hand offset {name} ({devices}): gm {gm} uS, sigma_vt {sigma} mV, term {term} mV at tt 1.5 V 27 C"
           for name, devices, gm, sigma, term in offset_rows(offset)]
    out += [f"cell_hand offset, transconductor's {name}: {value * 1e3:.2f} mV" for name, value in offset.ddt.items()]
    out += [f"cell_hand offset, {name}: {found} {unit}".rstrip() for name, found, unit in offset_summary_rows(offset)]
    return out


def offset_text(figures):
    t = typical(figures)
    offset = typical_offset(figures)
    largest = largest_group(offset)
    standard_error = SAMPLES_SIGMA / math.sqrt(SAMPLES_COUNT)
    nominal = value(t.nodes, "v(x1)") - value(t.nodes, "v(x2)")
    return f"""## Offset sigma by matched group of the whole cell

Every device whose drain current lands on E or F adds an error current there, which the
transconductor's outputs must cancel. A difference dI between the currents at F and at E therefore
needs an input offset of dI / Gm, where Gm is the two halves' Gm together. Gm is taken by hand from
M1, M2, M5 and M6 of each half, as noalay.fdccii.hand takes it, on the follower's operating point of
this run. It is {offset.gm_total * 1e6:.2f} uS at tt 1.5 V 27 C, so {offset.gm_total * 1e6:.1f} nA between F and E is 1 mV.

Each pair of the top level has one device on F and one on E, drawn alike and on the same gate. Its
term is sqrt(2) gm sigma_VT / Gm, where gm is the mean of the two devices' gm and sigma_VT comes from
the kit's matching constants (noalay.fdccii.mismatch). The gm of a series string is solved through
its inner nodes, and its sigma_VT is taken over the area of all its fingers. A top source's current
reaches E or F through its floating pair, which carries all of it, so the top sources are referred
one to one. The figures are at tt 1.5 V 27 C, resistors as simulated, trim code {TRIM_CODE}.

{table(("group", "devices (F, E)", "gm (uS)", "sigma_vt (mV)", "term (mV)"), offset_rows(offset))}

The greatest top-level term is that of the {largest.name}.

The transconductor's groups are those of noalay.fdccii.hand (M1 to M8, the bias pairs, the loads
with their degeneration, and the trim DAC's units at code {TRIM_CODE}), with the same formulas. They are
computed from the whole cell's operating point of this run, with gds and gmbs read for the devices
that need them, and not from the transconductor's own bench.

{table(("transconductor group", "term (mV)"), [(name, f"{v * 1e3:.2f}") for name, v in offset.ddt.items()])}

{table(("figure", "tt 1.5 V 27 C", "unit"), offset_summary_rows(offset))}

The samples' sigma is a constant of the generator, not a figure of this run, and cell_hand does not
rerun it. It comes from `{SAMPLES_COMMAND}`
(build/samples/mc.md), in which {SAMPLES_COUNT} samples ran at tt 1.5 V 27 C. Their untrimmed VX12 at
VY12 = 0 and code {TRIM_CODE} has a sigma of {SAMPLES_SIGMA * 1e3:.2f} mV about a mean of {SAMPLES_MEAN * 1e3:+.2f} mV. The standard
error of that mean is {standard_error * 1e3:.2f} mV, and the follower bench of this run gives
VX12 = {nominal * 1e3:+.3f} mV without mismatch.

These devices are left out, each for the reason given:

- The diodes and feeds of the gates that both sides share (NT from mnb and minb, PT from mpt and
  mipt, NB from the reference, xo from the X common-mode pair mq1, mq2 and its loads mqd, mqo).
  Each moves the currents at E and F alike, and the X common-mode loop takes a common current out
  through the injectors.
- The floating pairs mfn and mfp. Each carries its top source's whole current on to E or F, so its
  threshold moves only the class AB gates.
- The output devices mop and mon and the Z copies mzp and mzn. Their mismatch reaches E or F only as
  a voltage, which the transconductor holds with a current of that voltage over R_ef, so it is
  divided by the transconductor's voltage gain Gm R_ef.
- The X sense resistors rx1 and rx2, which set the sensed common mode only, and the Miller zero
  resistors rc1 and rc2, which carry no DC current.
- The n and p cascodes on E and F (mceb, mcfa, mc17, mc18), whose terms are divided by their own
  gain, as in noalay.fdccii.hand.

"""

def bandwidth_text(found, limit_table):
    if not found:
        return ("The bandwidth bench was not run in this run (it runs under `--bandwidth`, or alone under "
                "`--bandwidth-only`).\n")
    scale = bench.length_scale(BANDWIDTH_POINT.temp, bench.library_tc())
    return f"""benches/ac.sp ran at {BANDWIDTH_CORNER} (resistors and capacitors high), {BANDWIDTH_POINT.vdd:g} V,
{BANDWIDTH_POINT.temp:g} C on the netlist of this run, with the header that the sign-off writes (the corner's
models, `.option seed=1`, `.temp` and `.param vdd`). The TC pass runs the same deck on a copy of the netlist
with every res_xhigh_po body length multiplied by {scale:.6f}, as the sign-off's tc bench does. The limits are
the locked table's bandwidth and peaking rows of each pass.

{table(("resistor", "f3db (MHz)", "limit (MHz)", "margin (MHz)", "bandwidth", "peaking (dB)", "limit (dB)",
        "margin (dB)", "peaking"), bandwidth_rows(found, limit_table))}
"""


def injection_rows(injection):
    """(loop, gain at 10 Hz, unity-gain frequency, phase margin, phase at the lowest frequency) of each reading."""
    out = []
    for key, name in (("injection", "double injection"), ("break", "L-C break")):
        found = (injection or {}).get(key)
        if found is None:
            out.append((name, "none", "none", "none", "none"))
            continue
        loop = found.loop
        out.append((name, f"{20 * math.log10(loop.gain):.1f}",
                    "none" if loop.unity is None else f"{loop.unity * 1e-6:.2f}",
                    "none" if loop.margin is None else f"{loop.margin:.1f}", f"{found.low_phase:.1f}"))
    return out


def loop_text(figures, keys, injection):
    """The X common-mode loop's section: the closed loop's step, the double injection, and the L-C break."""
    from noalay.fdccii import cmloop
    step_head = ("point", "final change (mV)", "overshoot (%)", "decay", "period (ns)", "settling (ns)",
                 "L-C break phase margin (deg)")
    return f"""## X common-mode loop

Besides its sense pair, the X common-mode loop has a positive path, the transconductor's common-mode
transconductance through E and F. Its open loop can therefore hold a right-half-plane pole, and its
stability is read on the closed loop. The table gives the response of the X common mode to a
{cmloop.STEP * 1e3:g} mV step of the loop's reference at every point of both resistor passes. Its last
column gives the phase margin of the L-C break described below, which is no margin for this loop.

{table(step_head, step_rows(figures, keys))}

{table(("figure", "value", "at"), step_summary_rows(figures))}

An analysis copy of the netlist (never the product) moves the gate of mq2, the sense pair's device at VCM,
to a node that steps above VCM at {cmloop.DELAY * 1e6:g} us with a {cmloop.EDGE * 1e9:g} ns edge. The
transient runs to {(cmloop.DELAY + cmloop.AFTER) * 1e6:g} us with a {cmloop.MAX_STEP * 1e9:g} ns maximum
step. It runs alone at each point, starting from the follower's node voltages, because a node set cannot
change inside a session and because an aborted transient would void the output of every other point in a
session. The copy's operating point must match the follower's within {STATE_MATCH * 1e3:.0f} mV at every
printed node, and the transient's first X common mode and VCM must match it as well. Otherwise the point
runs again with the next set of ngspice options.

The X common mode (the mean of X1 and X2) and the reference are both read against VCM, because the step's
edge draws mq2's gate charge through VCM. The final change is taken midway between the extremes of the
last {cmloop.TAIL * 1e9:.0f} ns. The overshoot is the greatest excursion beyond the final value as a part
of the change. The decay is the second peak beyond the final value over the first, and the period is the
time between them. A decay of 0 means that no second peak passed {cmloop.FLOOR * 100:g} % of the change.
The settling time runs from the reference's half height to the last time the X common mode lies outside
{cmloop.BAND * 100:g} % of the change. A step is refused when its final change misses the step by more
than {cmloop.FOLLOW * 100:g} %, when the X common mode still swings by more than {cmloop.BAND * 100:g} %
of the change in the last {cmloop.TAIL * 1e9:.0f} ns, or when it moves by more than
{cmloop.BAND * 100:g} % of the step before the step. A refused step's reason is given under Refused
points.

### Double injection against the L-C break

At tt 1.5 V 27 C the loop gain is also taken by double injection on the closed loop (R. D. Middlebrook,
"Measuring loop gain in feedback systems", 1975). A voltage source in series between xs and mq1's gate
gives Tv, a current source into the joint gives Ti, and T = (Tv Ti - 1) / (Tv + Ti + 2). Unlike the L-C
break, the injection leaves mq1's gate on xs.

{table(("loop", "gain at 10 Hz (dB)", "unity-gain frequency (MHz)", "phase margin (deg)",
        f"phase at {AC_START:g} Hz (deg)"), injection_rows(injection))}

### L-C break

A second analysis copy feeds the gate of the sense device mq1 from a new node xsg. The sense node xs
drives xsg through {BREAK_INDUCTOR:g} H, and an AC source of 1 V couples into xsg through
{BREAK_CAPACITOR:g} F, so the loop is closed at DC and broken for AC. The loop gain is T = -v(xs)/v(xsg),
swept from {AC_START:g} Hz to {AC_STOP:g} Hz at {AC_POINTS} points a decade. The gain is read at
{GAIN_FREQUENCY:g} Hz. The phase of T starts at its principal value at {AC_START:g} Hz and is unwrapped
towards higher frequencies, so that a step of more than 180 degrees between neighbouring points counts as a
full turn. The phase margin is 180 degrees plus that phase at the first frequency where |T| falls through 1,
both interpolated on a logarithmic frequency scale, and is brought into -180 to 180 degrees. The double
injection's margin is taken the same way. When T is negative at DC, its principal phase at {AC_START:g} Hz
can lie on either side of 180 degrees, which would otherwise put the same margin a turn apart.

The break leaves the DC circuit unchanged, so the copy's operating point must match the follower's
within {STATE_MATCH * 1e3:.0f} mV at every printed node. The copy otherwise tends to latch X at a rail, which
lies inside the rails and would give the loop of another state. The copy's sense gate starts at the
sense node's level.
"""


def write_doc(path, figures, extra, refused, points_table, command, wall, startup_ran, tc=None, bandwidth=None,
              limit_table=None, injection=None):
    t = typical(figures)
    if tc is None:
        tc = any(f.pass_name == "tc" for f in figures)
    keys = point_keys(points_table, session_passes("op", tc))
    limit_table = limit_table or limits()
    b = t.bias
    c = FIRST_CONVEYOR
    flat = [f for f in figures if f.pass_name == "flat"]
    tc = [f for f in figures if f.pass_name == "tc"]
    tc1, tc2, tnom = bench.library_tc()
    combined = {corner.res or "nom": ngspice.resistor_tc(corner.res)[0] for corner, _ in points_table}
    text = f"""# Hand analysis of the conveyor

Generated by `{command}` on {datetime.date.today().isoformat()} from commit {git_commit()}, in {wall:.0f} s.
Do not edit: run the command again. The generator is noalay/fdccii/cell_hand.py, and the cell is the
netlist of noalay.fdccii.netlist.

The conveyor `{CONVEYOR}` holds the transconductor `ddt`, the reference `bias` and the top level:
the bias lines, two class AB stages with their Z copies, and the X and Z common-mode feedback. Every
figure here is taken on a follower bench: Y1 = Y2 = VCM, 10 kOhm between X1 and X2, 2 pF from each X
to VSS, 10 kOhm between Z1 and Z2, and the trim at code {TRIM_CODE} ({trim_text()}). The kit's continuous
models are used, and every operating point of a corner starts from the same node set, with the X
common-mode sense node at the corner's mean VCM from the bias lines alone. A point with any printed
node more than {RAIL_SLACK * 1e3:.0f} mV outside the rails is refused as spurious.

The analysis runs every corner of the locked specification table at each supply and temperature
where one of that corner's rows holds, which includes the crossings of transistors and passives:

{table(("corner", "process", "resistors", "capacitors", "points"), corner_rows(points_table))}

Each corner runs in four ngspice sessions (the follower's operating points, the L-C break of the X
common-mode loop, the sensitivity pass and the bias lines), with the supply and temperature altered
inside each. The closed loop's step runs alone at each point, as described under X common-mode loop. The
resistors run in up to three passes. The first is flat, as the sign-off simulates them. In the second,
marked "TC", every res_xhigh_po body length is scaled for the temperature by the TC that
sky130.lib.spice applies (tc1 {tc1:g}/K, tc2 {tc2:g}/K^2 about {tnom:g} C), because ngspice applies none
to the combined models' body. The third, "combined TC", scales by the combined models' own body tc1
({", ".join(f"{v:.3g}/K at the {name} resistor corner" for name, v in combined.items())}), which
looks like a porting slip in those models. It is kept as a sensitivity of the supply current only.

## Supply current

The supply current follows the reference's unit current (2 uA at tt). The hand estimate counts the
designed units of every branch and multiplies them by unit currents from a second simulation, of
the reference and the bias lines alone (the `bias` cell, the VCM replica, the VCN and VCP diodes,
the beta current into the Vs servo's IREF diode, and both class AB bias stacks). That simulation
never sees the transconductor, the class AB stages or the feedback loops, so the estimate does not
rest on the full cell's operating point. It gives a PB unit's current u ({b.unit_p * 1e6:.3f} uA at tt),
an NB unit's current n ({b.unit_n * 1e6:.3f} uA) and the beta multiplier's unit current
({b.unit_beta * 1e6:.3f} uA).

The blocks outside the bias lines follow their own relations:

- The transconductor's M1 to M4 sit at VGS = VCM and M5 to M8 at VCM - Vs, with
  I = K/2 (VGS - VT)^2. K and VT are those of the square-law device with the VCM replica's current
  and gm (K {b.k * 1e6:.2f} uA/V^2, VT {b.vt:.3f} V at tt), since the replica is drawn as M1. Vs is the
  beta current times R_s, read from a copy of R_s fed with the simulated beta current
  ({b.vs * 1e3:.1f} mV at tt). The loads carry the same {2 * 4 * 2} device currents back to VDD.
- The bias pairs and the VB diode carry the replica follower's current at VGS = Vs, read from a
  follower of the same size with its gate at VCM and its source at VCM - Vs
  ({b.pair * 1e6:.3f} uA at tt).
- The Vs servo's p diode and R_s each carry one beta unit, and its amplifier's tail
  {ratio(FIRST.amplifier_tail, FIRST.amplifier_n):g} of one, since the tail is drawn at that part of the IREF
  diode's W/L. The servo's feed of the VB diode carries the replica follower's current.
- The trim DAC's copy mtc carries M19's current, two devices at VCM and two at VCM - Vs, times
  {ratio(TRIM.copy, FIRST.load):.4f} (its W/L over M19's). Each unit carries 1/{TRIM.diode_units} of that, as
  the DAC's diode is {TRIM.diode_units} units. The bench's code {TRIM_CODE} dumps
  {sum(count for _, count in TRIM.groups[:-1]) - code_units(TRIM_CODE)} units from VDD through the bit
  switches' pMOS.
- Each output device and Z copy carries {c.output_p.parallel} times the current of the one-finger
  replica in its class AB stack, because the floating pair's devices are drawn as the replicas
  and carry one unit each. Each stack's replica is fed with one unit.
- The X common-mode injectors each carry what the standing sink of E or F draws
  ({ratio(c.x_sink, UNIT_N):g} of an NB unit) and what the DAC's units draw on that side
  ({code_units(TRIM_CODE)} on F's and {TRIM.groups[-1][1]} on E's at code {TRIM_CODE}), since the mirrors cancel
  the DDT's currents at E and F at balance.

{table(("block", "simulated (uA)", "hand (uA)", "hand - simulated (%)"), block_rows(t))}

The simulated column sums the current of every device with a terminal on VDD, or with its source
degenerated from VDD (the loads and mtc), at tt, 1.5 V, 27 C.

## Expected state of the start-up bench

The start-up bench's table (`--expected`) holds one row for each point of the flat pass. Its VCM,
NB and NBB are the VCM replica's gate, NB and NBB in the simulation of the reference and the bias
lines alone, at the reference's own simulated current, and its supply current is the hand estimate.
They are taken from a simulation rather than a formula because the square law would need K and VT
of the replica from an operating point in any case. Over the points of this run the table's VCM lies
within {max(abs(f.vcm_hand - f.vcm) for f in figures) * 1e3:.2f} mV of the full cell's VCM, its NB within
{max(abs(f.bias.nb - f.nb) for f in figures) * 1e3:.2f} mV and its NBB within
{max(abs(f.bias.nbb - f.nbb) for f in figures) * 1e3:.2f} mV of the full cell's, and its supply current within
{max(abs(f.hand / f.current - 1) for f in figures) * 100:.1f} % of the full cell's. `--expected-only` writes
the table from the bias lines' session alone.

## Summary

{table(("figure", "tt 1.5 V 27 C", "worst", "worst at", "unit"), summary_rows(figures, extra))}

## Supply current with the resistor's TC

{sensitivity_text(figures, extra)}
{table(("point", *(f"I, {PASS_NAMES[name]} (uA)" for name in PASS_NAMES)), tc_rows(figures, extra))}

## Supply current by block

Each block of the supply current table is followed over every point of both resistor passes (flat and TC).
A block's greatest and least fall at its own points, which need not be those of the total. The last three
columns give the block at {key_label(HOT)} and what it adds there over tt 1.5 V 27 C. The plan takes a cut of
the supply current from the block that adds most at that point.

{table(("block", "tt 1.5 V 27 C (uA)", "greatest (uA)", "greatest at", "least (uA)", "least at", "max / min",
        f"{key_label(HOT)} (uA)", "added over tt (uA)", "added over tt (%)"), budget_rows(figures))}

{budget_text(figures)}
The supply current at the meter against the locked table's limit, at every point of each pass:

{table(("resistor", "greatest (uA)", "at", "limit (uA)", "margin (uA)", "result"),
       supply_rows(figures, keys, limit_table))}

## Quiescent current of the class AB stages

The quiescent current of X1's class AB stage is the drain current of the output pMOS
{QUIESCENT_DEVICE.split(".")[-1]}, its {FIRST_CONVEYOR.output_p.parallel} parallel fingers added, on the follower bench
with the outputs at rest. The plan holds it within a factor of {QUIESCENT_FACTOR:g} of its value at tt 1.5 V 27 C
(resistor as simulated) at every point of both resistor passes. A point that gave no operating point fails the
requirement.

{quiescent_text(figures, keys)}
{table(("point", "I as simulated (uA)", "ratio to tt", "I TC restored (uA)", "ratio to tt"),
       quiescent_rows(figures))}

## Bandwidth at {BANDWIDTH_CORNER} {BANDWIDTH_POINT.vdd:g} V {BANDWIDTH_POINT.temp:g} C

{bandwidth_text(bandwidth, limit_table)}
{offset_text(figures)}## Headroom

The rows of the plan's headroom table, each at its own worst point over both resistor passes. All
values are in mV and come from the follower's operating point (VDS, VDSAT and VGS - VTH of the named
devices). The DDT side is VDS of M1 (M2 for F) plus that of its n cascode, against Vov1 + 150 mV. The
load side is VSD of the mirror copy plus its p cascode, against the copy's overdrive + 150 mV. The
class AB gate row is what the floating pair keeps of VDD after VSG of the output pMOS and VGS of the
output nMOS, against the greater VDSAT of the pair's two devices. The window row is the distance of E
or F from the nearer of its bounds, the n cascode's source plus its VDSAT below and the p cascode's
source less its VDSAT above. The swing row takes the plan's 100 mV of input swing off the least
overdrive of M5 to M8. A string's row (the common-mode tails) is taken on its drain finger. The class AB
output at its 130 uA peak is not in this table: the follower bench holds the outputs at quiescence.

{table(("row", "tt figure", "tt need", "tt margin", "worst figure", "worst need", "worst margin", "worst at",
        "where"), headroom_rows(figures))}

Each row's least margin at each corner, in mV, with the point where it falls:

{table(("row", *corner_names(figures)), corner_headroom_rows(figures))}

{loop_text(figures, keys, injection)}
## Refused points

A point whose operating point has a node outside the rails runs again alone with each next set of
ngspice options ({"; ".join(f"`{o}`" for o in CONVERGENCE)}). A point of the loop's copy runs again
alone from the follower's node voltages, with every set of options in turn. A point of the closed loop's
step is refused when no set of options gives the follower's state, or when its response cannot be read.

{refused_text(refused)}
## Every point

The NB and NBB columns give the bias lines' simulation (the expected state's table) less the full
cell's node.

{table(POINT_HEAD, point_rows(flat))}
"""
    if tc:
        text += f"""
## Every point, resistor TC restored

{table(POINT_HEAD, point_rows(tc))}
"""
    text += "\n## Start-up\n\n"
    if startup_ran:
        text += f"""benches/startup.sp ran at each point with the kit and the conveyor's netlist (resistors as
simulated), and noalay.fdccii.settle measured it against the table written by this run. A start that
missed prints {settle.MISSED} us.

{table(("point", "power (us)", "from VDD (us)", "from VSS (us)", "settle_us", "faults"), startup_rows(flat))}
"""
    else:
        text += ("The transient starts were not run in this run (they run under `--startup`, about 45 s a "
                 "point). The end state of every point is in the tables above.\n")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)


def print_budget(figures, points_table, tc, limit_table):
    keys = point_keys(points_table, session_passes("op", tc))
    for name, *cells in budget_rows(figures):
        print(f"cell_hand budget {name}: {cells[0]} uA at tt, greatest {cells[1]} at {cells[2]}, least {cells[3]} "
              f"at {cells[4]}, max / min {cells[5]}, {cells[6]} uA at {key_label(HOT)} ({cells[7]} uA, {cells[8]} %)")
    print("cell_hand budget: " + budget_text(figures).strip())
    for name, current, where, limit, margin, result in supply_rows(figures, keys, limit_table):
        print(f"cell_hand supply current, {name}: greatest {current} uA at {where}, limit {limit} uA, "
              f"margin {margin} uA, {result}")
    rows, reasons = quiescent_summary(figures, keys)
    for name, found, where in rows:
        print(f"cell_hand quiescent {name}: {found} {where}".rstrip())
    for reason in reasons:
        print(f"cell_hand quiescent: {reason}")


def report_bandwidth(work, jobs, limit_table):
    """Run the ac bench at ss 1.4 V 85 C and print its lines."""
    try:
        found = run_bandwidth(work, jobs=jobs)
    except HandError as error:
        raise SystemExit(f"cell_hand: bandwidth: {error}") from None
    for line in bandwidth_lines(found, limit_table):
        print(line)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand analysis of the conveyor at the specification's points.")
    parser.add_argument("--work", default="build/cell_hand")
    parser.add_argument("--doc", default=None)
    parser.add_argument("--expected", default=None, help="write the start-up bench's expected state")
    parser.add_argument("--expected-only", action="store_true",
                        help="run the bias lines alone and write only the expected state (needs --expected)")
    parser.add_argument("--startup", action="store_true", help="also run the start-up bench at every point")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corner", action="append")
    parser.add_argument("--no-tc", action="store_true", help="skip the passes with the resistors' TC")
    parser.add_argument("--bandwidth", action="store_true",
                        help=f"also run the ac bench at {BANDWIDTH_CORNER} {BANDWIDTH_POINT.vdd:g} V "
                             f"{BANDWIDTH_POINT.temp:g} C, flat and with the TC")
    parser.add_argument("--bandwidth-only", action="store_true",
                        help="run only the ac bench at that point and print its bandwidth and peaking")
    args = parser.parse_args(argv)
    started = time.time()
    command = "python -m noalay.fdccii.cell_hand " + " ".join(argv if argv is not None else sys.argv[1:])
    limit_table = limits()

    # bandwidth alone
    if args.bandwidth_only:
        if args.doc or args.startup or args.expected or args.expected_only or args.bandwidth:
            raise SystemExit("cell_hand: --bandwidth-only takes no --doc, --startup, --expected or --bandwidth")
        report_bandwidth(args.work, args.jobs, limit_table)
        print(f"cell_hand: {time.time() - started:.0f} s")
        return

    points_table = table_points()
    if args.corner:
        points_table = [(c, p) for c, p in points_table if c.name in args.corner]
        if not points_table:
            raise SystemExit(f"cell_hand: no corner {args.corner}")
    count = sum(len(p) for _, p in points_table)
    print(f"cell_hand: {len(points_table)} corners, {count} points, {args.jobs} sessions at once", flush=True)

    # expected state alone
    if args.expected_only:
        if not args.expected or args.doc or args.startup:
            raise SystemExit("cell_hand: --expected-only needs --expected and takes no --doc or --startup")
        write_expected(args.expected, run_expected(args.work, points_table, args.jobs), command)
        print(f"cell_hand: wrote {args.expected} in {time.time() - started:.0f} s")
        return

    # whole analysis
    figures, extra, refused, expected = run_all(args.work, points_table, args.jobs, tc=not args.no_tc)
    for name, tt_value, worst_value, where, unit in summary_rows(figures, extra):
        print(f"cell_hand {name}: {tt_value} at tt 1.5 V 27 C, {worst_value} at {where} {unit}".rstrip())
    for name, *rest in headroom_rows(figures):
        print(f"cell_hand headroom {name}: margin {rest[2]} mV at tt, {rest[5]} mV at {rest[6]} ({rest[7]})")
    for name, *cells in corner_headroom_rows(figures):
        print(f"cell_hand headroom {name} by corner: "
              + ", ".join(f"{corner} {cell}" for corner, cell in zip(corner_names(figures), cells)))
    if extra:
        print("cell_hand: " + sensitivity_text(figures, extra).strip())
    print_budget(figures, points_table, not args.no_tc, limit_table)
    for name, found, where in step_summary_rows(figures):
        print(f"cell_hand {name}: {found} at {where}")
    for line in offset_lines(figures):
        print(line)

    # run the double injection once, at tt 1.5 V 27 C
    injection, lost = run_injection(args.work)
    refused += lost
    for name, *cells in injection_rows(injection):
        print(f"cell_hand {name} at tt 1.5 V 27 C: gain {cells[0]} dB at 10 Hz, unity gain {cells[1]} MHz, "
              f"phase margin {cells[2]} deg, phase {cells[3]} deg at {AC_START:g} Hz")
    bandwidth = None
    if args.bandwidth:
        bandwidth = report_bandwidth(args.work, args.jobs, limit_table)
    if args.expected:
        write_expected(args.expected, expected, command)
        print(f"cell_hand: wrote {args.expected}")
    if args.startup:
        if not args.expected:
            raise SystemExit("cell_hand: --startup needs --expected, the table the bench is checked against")
        flat = [f for f in figures if f.pass_name == "flat"]
        by_name = {c.name: c for c, _ in points_table}
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda f: run_startup(by_name[f.corner], Point(f.vdd, f.temp), args.work,
                                                          args.expected), flat))
        for f, result in zip(flat, results):
            f.startup = result
    if args.doc:
        write_doc(args.doc, figures, extra, refused, points_table, command, time.time() - started, args.startup,
                  tc=not args.no_tc, bandwidth=bandwidth, limit_table=limit_table, injection=injection)
        print(f"cell_hand: wrote {args.doc}")
    print(f"cell_hand: {time.time() - started:.0f} s")
    if refused:
        for reason in refused:
            print(f"cell_hand: refused: {reason}")
        raise SystemExit(f"cell_hand: {len(refused)} refused (points, steps or the double injection); the figures "
                         "leave them out")


if __name__ == "__main__":
    main()
