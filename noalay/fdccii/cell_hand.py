"""Hand analysis of the conveyor"""
import argparse
import datetime
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from noalay.export.spice import render
from noalay.fdccii import settle
from noalay.fdccii.hand import (CONVERGENCE, read_table, RAIL_SLACK, SPEC, Corner, HandError, Point, SpuriousPoint, git_commit,
                                value, worst)
from noalay.fdccii.netlist import conveyor_devices, copies, devices, mos, netlist, reference_devices
from noalay.fdccii.sizing import CONVEYOR, FIRST, FIRST_CONVEYOR, UNIT_P, Size
from noalay.sim import bench, ngspice

ROOT = Path(__file__).resolve().parents[2]
STARTUP_BENCH = ROOT / "benches" / "startup.sp"
NETLIST = f"{CONVEYOR}.spice"
QUANTITIES = ("id", "gm", "vgs", "vds", "vth", "vdsat")
OPTIONS = CONVERGENCE[0]
EXPECTED_COLUMNS = ("corner", "vdd", "temp", "vcm_v", "idd_ua", "nb_v", "nbb_v")

# resistor passes: flat as the sign-off simulates, sky130.lib.spice's TC, and the combined models' tc1
PASS_NAMES = {"flat": "as simulated", "tc": "TC restored", "combined": "combined model's tc1 (sensitivity)"}
PASS_MARKS = {"flat": "", "tc": " (TC)", "combined": " (combined TC)"}

# starting values of the follower's operating point, for an instance Xdut; the sense node xs starts at VCM
NODESET = (("e", 0.6), ("f", 0.6), ("et", 1.0), ("ft", 1.0), ("xddt.ea", 0.6), ("xddt.fb", 0.6),
           ("xddt.s17", 1.35), ("xddt.s18", 1.35), ("xddt.s19", 1.35), ("xddt.s37", 1.35))
VCM_START = 0.77           # V where xs starts when no simulation of the bias lines gives VCM
# V a node of the loop's analysis copy may differ from the follower's at DC. A latched X or Z sits hundreds
# of mV away, while Z of the same state can settle about 10 mV apart in the two runs.
STATE_MATCH = 0.050

# nodes whose level is checked against the rails, besides the ports
TOP_NODES = ("e", "f", "et", "ft", "vcn", "vcp", "vbn", "vbp", "pb", "nb", "nbb", "xs", "xo", "xz", "pt", "nt",
             "nmid", "pmid", "qt", "qd", "pbb", "iref", "zpz", "zpv", "znb")
DDT_NODES = ("ea", "fb", "de_a", "df_a", "de_b", "df_b", "s17", "s18", "s19", "s37", "p17", "p18", "p19", "p37",
             "a", "b", "c", "d", "vb", "sr", "t", "oa", "ob", "tail", "pb")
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


def vector(path, finger, model, quantity):
    return f"@m.{path}.x{finger}.msky130_fd_pr__{model}[{quantity}]".lower()


def columns(device):
    fingers = device.fingers
    return [fingers[p * device.series:(p + 1) * device.series] for p in range(device.parallel)]


def place_vectors(place):
    """The first finger's quantities, every column's current, and each series finger's VDS."""
    d = place.device
    cols = columns(d)
    names = [vector(place.path, cols[0][0].name, d.model, q) for q in QUANTITIES]
    names += [vector(place.path, c[0].name, d.model, "id") for c in cols[1:]]
    names += [vector(place.path, f.name, d.model, "vds") for f in cols[0][1:]]
    if d.series > 1:
        names.append(vector(place.path, cols[0][-1].name, d.model, "vdsat"))
    return names


@dataclass
class Op:
    """A device's operating point: current of all its columns, the rest from its first column."""
    id: float
    gm: float
    vgs: float
    vds: float
    vth: float
    vdsat: float
    top_margin: float = None

    @property
    def overdrive(self):
        return self.vgs - self.vth

    @property
    def margin(self):
        return self.vds - self.vdsat

    @property
    def k(self):
        return self.gm ** 2 / (2 * self.id)

    @property
    def vt(self):
        return self.vgs - 2 * self.id / self.gm


def read_place(op, place):
    d = place.device
    cols = columns(d)
    first = {q: value(op, vector(place.path, cols[0][0].name, d.model, q)) for q in QUANTITIES}
    current = abs(first["id"]) + sum(abs(value(op, vector(place.path, c[0].name, d.model, "id"))) for c in cols[1:])
    vds = abs(first["vds"]) + sum(abs(value(op, vector(place.path, f.name, d.model, "vds"))) for f in cols[0][1:])
    out = Op(current, abs(first["gm"]), abs(first["vgs"]), vds, abs(first["vth"]), abs(first["vdsat"]))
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
Xdut vdd_cell 0 vcm vcm x1 x2 z1 z2 vcm vdd_cell 0 0 0 0 {CONVEYOR} rscale={{rscale}}
Rx x1 x2 10k
Cx1 x1 0 2p
Cx2 x2 0 2p
Rz z1 z2 10k
.nodeset {nodeset}
"""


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


def deck(title, corner, options, include, circuit, control):
    return "\n".join([
        f"* {title}",
        "* generated by noalay.fdccii.cell_hand; do not edit",
        ngspice.header(corner.process, corner.res, corner.cap),
        f".option scale=1u {options}",
        f".include {include}",
        ".param vdd=1.5 rscale=1",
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


def loop_netlist(text):
    """An analysis copy of the conveyor with the X common-mode loop broken for AC at mq1's gate."""
    lines = text.splitlines()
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
        elif inside and words and (words[0] == "Xmq1" or words[0].startswith("Xmq1_")):
            if words[2] != "xs":
                raise HandError(f"{words[0]}: gate {words[2]}, not xs; the loop cannot be broken there")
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
    "bias lines": ("xdut", ("micm", "micn", "mcp", "mpbb", "miref", "mpt", "minb", "mivbn", "m22")),
    "Vs servo": ("xdut.xddt", ("mp0", "mp1", "mla", "mlb", "mvp")),
    "bias pairs": ("xdut.xddt", ("m9", "m10", "m11", "m12", "mrf")),
    "DDT through the loads": ("xdut.xddt", ("m17", "m18", "m19", "m37")),
    "class AB stages": ("xdut", ("mt1", "mt2", "mop1", "mop2")),
    "Z copies": ("xdut", ("mzp1", "mzp2")),
    "X common-mode feedback": ("xdut", ("mqd", "mqo", "mie", "mif")),
    "Z common-mode feedback": ("xdut", ("mzdz", "mzdv", "mzpn", "mzu1", "mzu2")),
}


def supply_places(place_list):
    """Devices the supply current passes through: a terminal on VDD, or a degenerated load's source."""
    loads = {"s17", "s18", "s19", "s37"}
    return [p for p in place_list if "VDD" in (p.device.d, p.device.s)
            or (p.path == "xdut.xddt" and p.device.s in loads)]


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


def hand_blocks(bias, sizing=FIRST, cell=FIRST_CONVEYOR):
    """Supply current of each block from the unit currents and the hand relations, A."""
    c = cell
    u, n, b = bias.unit_p, bias.unit_n, bias.unit_beta
    ref = {d.name: d for d in reference_devices()}
    sense = ratio(size_of(ref["mp6"]), UNIT_P)

    # DDT: M1-M4 at VCM, M5-M8 at VCM - Vs, square law of the replica
    i1 = bias.k / 2 * (bias.vcm - bias.vt) ** 2
    i5 = bias.k / 2 * max(bias.vcm - bias.vs - bias.vt, 0.0) ** 2
    # Z feedback: the tails split evenly, so each diode carries one tail's current
    z_diode = n
    out = {
        "reference": (3 + 1 + 1 + sense) * u + 3 * b,
        "bias lines": (ratio(c.vcm_source, UNIT_P) + ratio(c.vcn_source, UNIT_P) + 2) * u
                      + (c.vcp_sinks + 1 + 1) * n + 2 * b,
        "Vs servo": 3 * b + bias.pair,
        "bias pairs": BIAS_PARALLEL * bias.pair,
        "DDT through the loads": 2 * 4 * (i1 + i5),
        "class AB stages": 2 * c.top_fingers * n + 2 * c.output_p.parallel * n,
        "Z copies": 2 * c.output_p.parallel * n,
        "X common-mode feedback": c.x_tail * n + 2 * n,
        "Z common-mode feedback": 2 * n + z_diode * ratio(copies(c.z_load, 2), copies(c.z_load, 2))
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
    figures.margin = float(180 + phase[i - 1] + part * (phase[i] - phase[i - 1]))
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

    @property
    def label(self):
        return f"{self.corner} {self.vdd:.1f} V {self.temp:g} C{PASS_MARKS[self.pass_name]}"

    @property
    def key(self):
        return (self.corner, self.vdd, self.temp, self.pass_name)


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
    f.nodes = {name: volts for name, volts in op.items() if name.startswith("v(")}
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
    for attempt, options in enumerate(attempts):
        if attempt:
            name = f"retry_{kind}_{point.vdd:g}_{point.temp:g}_{pass_name}_{attempt}"
            text = ngspice.run(rerun_deck(options), folder, name)
            op = point_op(read_blocks(text, f"{folder}/{name}.log"), corner, point, pass_name, f"{folder}/{name}.log")
        try:
            return accept(op)
        except SpuriousPoint as error:
            last = attempt + 1 == len(attempts)
            print(f"cell_hand: {error}; {'no options left' if last else 'runs again alone'}", flush=True)
            if last:
                raise


def run_all(work, table, jobs=2, tc=True):
    """Figures of the flat and TC passes, supply currents of the sensitivity pass, refused points, and the
    expected state's figures of every point."""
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
    expected = [f for corner, points in table for f in expected_corner(corner, points, found, work)]
    return figures, extra, refused, expected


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
        w = worst(((f, get(f)) for f in among if get(f) is not None), high=high)
        typical_value = get(typical_point)
        rows.append((name, "none" if typical_value is None else f"{typical_value * scale:.{digits}f}",
                     f"{w[1] * scale:.{digits}f}", w[0].label, unit))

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

    # X common-mode loop
    row("X common-mode loop gain at 10 Hz (least)", "dB", lambda f: f.loop and 20 * math.log10(f.loop.gain),
        False, 1, 1)
    row("X common-mode loop unity-gain frequency (least)", "MHz", lambda f: f.loop and f.loop.unity, False, 1e-6, 2)
    row("X common-mode loop unity-gain frequency (greatest)", "MHz", lambda f: f.loop and f.loop.unity, True, 1e-6, 2)
    row("X common-mode loop phase margin (least)", "deg", lambda f: f.loop and f.loop.margin, False, 1, 1)
    return rows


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
                    "none" if loop.unity is None else f"{loop.unity * 1e-6:.2f}",
                    "none" if loop.margin is None else f"{loop.margin:.1f}"))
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
              "NB lines - cell (mV)", "NBB lines - cell (mV)", "X cm - VCM (mV)", "Z cm - VCM (mV)", "loop gain (dB)",
              "unity gain (MHz)", "phase margin (deg)")


def refused_text(refused):
    if not refused:
        return "Every point of every pass gave an operating point inside the rails.\n"
    return ("These points gave no operating point inside the rails with any set of options, so every figure that "
            "needs them leaves them out and the command exits with status 1:\n\n"
            + "".join(f"- {reason}\n" for reason in refused))


def write_doc(path, figures, extra, refused, points_table, command, wall, startup_ran):
    t = typical(figures)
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
to VSS, 10 kOhm between Z1 and Z2, TRIM4 at VDD and TRIM3 to TRIM0 at VSS. The kit's continuous
models are used, and every operating point of a corner starts from the same node set, with the X
common-mode sense node at the corner's mean VCM from the bias lines alone. A point with any printed
node more than {RAIL_SLACK * 1e3:.0f} mV outside the rails is refused as spurious.

The analysis runs every corner of the locked specification table at each supply and temperature
where one of that corner's rows holds, which includes the crossings of transistors and passives:

{table(("corner", "process", "resistors", "capacitors", "points"), corner_rows(points_table))}

Each corner runs in four ngspice sessions (the follower's operating points, the X common-mode loop,
the sensitivity pass and the bias lines), with the supply and temperature altered inside each. The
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
- Each output device and Z copy carries {c.output_p.parallel} times the current of the one-finger
  replica in its class AB stack, because the floating pair's devices are drawn as the replicas
  and carry one unit each. Each stack's replica is fed with one unit.
- The X common-mode injectors each carry what the standing sink of E or F draws (one unit), since
  the mirrors cancel the DDT's currents at E and F at balance.

{table(("block", "simulated (uA)", "hand (uA)", "hand - simulated (%)"), block_rows(t))}

The simulated column sums the current of every device with a terminal on VDD (or on a degenerated
load's source), at tt, 1.5 V, 27 C.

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

## Headroom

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

## X common-mode loop

An analysis copy of the netlist (never the product) feeds the gate of the sense device mq1 from a new
node xsg. The sense node xs drives xsg through {BREAK_INDUCTOR:g} H, and an AC source of 1 V couples into
xsg through {BREAK_CAPACITOR:g} F, so the loop is closed at DC and broken for AC. The loop gain is
T = -v(xs)/v(xsg), swept from {AC_START:g} Hz to {AC_STOP:g} Hz at {AC_POINTS} points a decade. The gain is
read at {GAIN_FREQUENCY:g} Hz. The phase of T starts at its principal value (-180 to 180 degrees) at
{AC_START:g} Hz and is unwrapped towards higher frequencies, so that a step of more than 180 degrees
between neighbouring points counts as a full turn. The phase margin is 180 degrees plus that phase at
the first frequency where |T| falls through 1, both interpolated on a logarithmic frequency scale.

The break leaves the DC circuit unchanged, so the copy's operating point must match the follower's
within {STATE_MATCH * 1e3:.0f} mV at every printed node. The copy otherwise tends to latch X at a rail, which
lies inside the rails and would give the loop of another state. The copy's sense gate starts at the
sense node's level.

## Refused points

A point whose operating point has a node outside the rails runs again alone with each next set of
ngspice options ({"; ".join(f"`{o}`" for o in CONVERGENCE)}). A point of the loop's copy runs again
alone from the follower's node voltages, with every set of options in turn.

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
    args = parser.parse_args(argv)
    started = time.time()
    command = "python -m noalay.fdccii.cell_hand " + " ".join(argv if argv is not None else sys.argv[1:])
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
        write_doc(args.doc, figures, extra, refused, points_table, command, time.time() - started, args.startup)
        print(f"cell_hand: wrote {args.doc}")
    print(f"cell_hand: {time.time() - started:.0f} s")
    if refused:
        for reason in refused:
            print(f"cell_hand: refused: {reason}")
        raise SystemExit(f"cell_hand: {len(refused)} points refused; the figures leave them out")


if __name__ == "__main__":
    main()
