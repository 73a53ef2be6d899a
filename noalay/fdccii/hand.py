"""Hand analysis of the transconductor"""
import argparse
import dataclasses
import datetime
import math
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from noalay.export.spice import render
from noalay.fdccii import devop, mismatch
from noalay.fdccii.devop import HandError, SquareLaw, value
from noalay.fdccii.netlist import ddt_netlist, devices, trim_array, trim_devices
from noalay.fdccii.sizing import CELL, DDT_GATES, FIRST, MIRRORS, PAIRS, TRIM, Size
from noalay.sim import ngspice
from noalay.sim.bench import length_scale

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "signoff" / "fdccii.limits.toml"
QUANTITIES = ("id", "gm", "gds", "gmbs", "vgs", "vds", "vth", "vdsat", "cgg")
PATH = "xddt"     # instance of the transconductor in its bench
NODES = ("a", "b", "c", "d", "de_a", "df_a", "de_b", "df_b", "ea", "fb", "cma", "cmb", "vb", "sr", "t",
         "oa", "ob", "tail", "pb", "s17", "s18", "s19", "s37", "p17", "p18", "p19", "p37", "stc", "tg")
BENCH_NODES = ("vdd", "vcm", "vcn", "vcp", "y1", "y2", "x1", "x2", "e", "f", "iref")
SWING = 0.2       # V of VY12 and VX12 together, so each input moves 100 mV
STEP = 0.01       # V of the .dc steps for Gm and the output conductance
VOUT = 0.7        # V at which the bench holds E and F
# V that the degeneration nodes, the load drains and the mirror gates start from
NODESET = 1.25
NODESET_CASCODE = 1.05
NODESET_GATE = 0.65
RAIL_SLACK = 0.05  # V a node may lie outside the rails

# ngspice options, tried in turn on a point refused as spurious
CONVERGENCE = ("itl1=500 rshunt=1e10", "itl1=500 noopiter gminsteps=0 srcsteps=50", "itl1=2000 gminsteps=100")
TWO_PI = 2 * math.pi

# targets of the plan, printed beside the figures; none of them gates
GM_SPREAD = 1.4
OFFSET_SIGMA = 10e-3
GM_REF = 33
OVERDRIVE_MIN = 0.05

# trim DAC: the code the bench's TRIM pins set, and the end-point LSB of VX12 at tt 1.5 V 27 C from
# python3 -m noalay.fdccii.calibrate --corner tt --vdd 1.5 --temp 27 --transfer on this netlist
TRIM_CODE = 16
TRIM_LSB_SIM = 2.152e-3


class SpuriousPoint(HandError):
    """ngspice settled in a state outside the rails or between states across a step."""


@dataclass(frozen=True)
class Bench:
    icm: float = 5e-6
    replica: Size = Size("nfet_01v8_lvt", 3, 8)
    icn: float = 5.5e-6
    cascode_n: Size = Size("nfet_01v8_lvt", 1, 8)
    icp: float = 13e-6
    cascode_p_shift: float = 0.3


BENCH = Bench()

# the paper's composite shift, drawn as native diodes
COMPOSITE = Size("nfet_03v3_nvt", 4, 0.5, parallel=2)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str = None
    cap: str = None


@dataclass(frozen=True)
class Point:
    vdd: float
    temp: float


@dataclass
class Device(SquareLaw):
    """A device's operating point; stacks and parallel strings folded into one."""
    id: float
    gm: float
    gds: float
    gmbs: float
    vgs: float
    vds: float
    vth: float
    vdsat: float
    cgg: float


# ---------------------------------------------------------------- corners and points

def read_table(path=SPEC):
    """The specification table as TOML."""
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise HandError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise HandError(f"{path}: {error}") from None


def spec_corners(path=SPEC):
    """The corners of gain_xy and the supply and temperature list of its binding rows."""
    spec = read_table(path)
    corners = [Corner(c["name"], c["process"], c.get("res"), c.get("cap")) for c in spec.get("corner", [])]
    rows = [row for row in spec.get("spec", []) if row.get("name") == "gain_xy"]
    if not corners or not rows or "at" not in rows[0]:
        raise HandError(f"{path}: no corners, or no supply and temperature list on gain_xy")
    at = rows[0]["at"]
    if "vdd" not in at or "temp" not in at:
        raise HandError(f"{path}: gain_xy gives no supply or no temperature list")
    points = [Point(float(v), float(t)) for v in at["vdd"] for t in at["temp"]]

    # keep the corners gain_xy names, so crossings with rows of their own stay out
    named = rows[0].get("corners")
    if named is not None:
        unknown = [name for name in named if name not in {c.name for c in corners}]
        if unknown:
            raise HandError(f"{path}: gain_xy names corner {', '.join(unknown)}, which the table lacks")
        corners = [c for c in corners if c.name in named]
    return corners, points


# ---------------------------------------------------------------- deck

def netlist(sizing=FIRST):
    """The cell, after the trim DAC's unit array that it instantiates."""
    return trim_array() + ddt_netlist(sizing)


def vector(finger, model, quantity):
    return devop.vector(PATH, finger, model, quantity)


def op_vectors(sizing):
    names = []
    for device in devices(sizing):
        if device.kind != "mos":
            continue
        for finger in device.fingers:
            names += [vector(finger.name, device.model, q) for q in QUANTITIES]
    names += [f"v(xddt.{node})" for node in present_nodes(sizing)]
    names += [f"v({node})" for node in BENCH_NODES]
    names += ["i(vhe)", "i(vhf)", "i(vdd)"]
    return names


def swing_vectors(sizing):
    """Overdrive and saturation margin of each DDT device at the input swing."""
    out = []
    for half in "ab":
        for name in DDT_GATES:
            def q(quantity):
                return vector(f"{name}{half}", sizing.ddt.model, quantity)
            out.append((f"ov_{name}{half}", f"{q('vgs')} - {q('vth')}"))
            out.append((f"sat_{name}{half}", f"{q('vds')} - {q('vdsat')}"))
    return out


def sweeps():
    """(tag, source, centre, value): the input swing both ways, then one step each way of VY12
    and of each held output."""
    out = [("p", "vsw", 0, SWING), ("n", "vsw", 0, -SWING)]
    for tag, source, centre in (("y", "vdy", 0.0), ("f", "vhf", VOUT), ("e", "vhe", VOUT)):
        out += [(f"{tag}m", source, f"{centre:g}", f"{centre - STEP:g}"),
                (f"{tag}p", source, f"{centre:g}", f"{centre + STEP:g}")]
    return out


def present_nodes(sizing):
    present = {node.lower() for device in devices(sizing) for node in (device.d, device.g, device.s)}
    return [node for node in NODES if node in present]


def deck(sizing, corner, points, netlist_path, tc=True, bench=BENCH, options=None, only=None, seeds=()):
    temps = list(dict.fromkeys(p.temp for p in points))
    vdds = list(dict.fromkeys(p.vdd for p in points))
    if len(temps) * len(vdds) != len(set(points)):
        raise HandError("the points are not every supply at every temperature")
    passes = [{"name": "flat", "rscale": {t: 1 for t in temps}}]
    if tc:
        coefficients = ngspice.resistor_tc(corner.res)
        passes.append({"name": "tc", "rscale": {t: f"{length_scale(t, coefficients):.6f}" for t in temps}})
    if only:
        passes = [p for p in passes if p["name"] == only]
    # start every degenerated source high, and the loads' cascode sources under them; the trim copy has no cascode
    sources = [d.s for d in devices(sizing) if d.kind == "res" and d.d == "VDD"]
    loads = [m.source(name) for m in MIRRORS.values() for name in (m.diode, m.copy)]
    nodeset = [(node, NODESET) for node in sources] + [(f"p{node[1:]}", NODESET_CASCODE) for node in loads]
    nodeset += [(m.gate if sizing.composite else m.diode_node, NODESET_GATE) for m in MIRRORS.values()]
    return render("ddt_bench.sp.j2", process=corner.process, res=corner.res or "nom",
                  header=ngspice.header(corner.process, corner.res, corner.cap, mismatch=bool(seeds)),
                  netlist=netlist_path, points=points, temps=temps, vdds=vdds, passes=passes, vout=VOUT, bench=bench,
                  iref=sizing.iref, cell=CELL, degeneration=sizing.degeneration, load=sizing.load,
                  nodeset=nodeset,
                  op_vectors=chunks(op_vectors(sizing)), swing_vectors=swing_vectors(sizing),
                  sweep_nodes=present_nodes(sizing),
                  swings=("p", "n"), sweeps=sweeps(), options=options or CONVERGENCE[0], seeds=seeds)


def chunks(names, size=8):
    return [names[i:i + size] for i in range(0, len(names), size)]


# ---------------------------------------------------------------- reading an operating point

def finger_op(op, finger, model):
    return devop.finger_values(op, PATH, finger, model, QUANTITIES)


def stack(column):
    """Fold a series string (fingers listed from the source up) into one device's small-signal terms."""
    n = len(column)
    if n == 1:
        return column[0]["gm"], column[0]["gds"], column[0]["gmbs"]

    # solve the inner nodes for a unit step of gate, drain and source in turn
    def current(vg, vd, vs):
        a = numpy.zeros((n - 1, n - 1))
        rhs = numpy.zeros(n - 1)
        for k in range(n - 1):
            low, high = column[k], column[k + 1]
            # current of finger k (source node k-1 or vs, drain node k) equals that of finger k + 1
            a[k, k] += low["gds"] + high["gm"] + high["gds"] + high["gmbs"]
            if k > 0:
                a[k, k - 1] -= low["gm"] + low["gds"] + low["gmbs"]
            if k < n - 2:
                a[k, k + 1] -= high["gds"]
            rhs[k] = (high["gm"] - low["gm"]) * vg
            if k == 0:
                rhs[k] += (low["gm"] + low["gds"] + low["gmbs"]) * vs
            if k == n - 2:
                rhs[k] += high["gds"] * vd
        inner = numpy.linalg.solve(a, rhs)
        nodes = [vs, *inner, vd]
        top = column[-1]
        return (top["gm"] * (vg - nodes[-2]) + top["gds"] * (nodes[-1] - nodes[-2])
                - top["gmbs"] * nodes[-2])

    gm = current(1, 0, 0)
    gds = current(0, 1, 0)
    gmbs = -current(0, 0, 1) - gm - gds
    return gm, gds, gmbs


def device_op(op, device):
    """One device of the netlist, its fingers folded."""
    strings = devop.columns(device)
    total = dict(id=devop.current(op, PATH, device), gm=0.0, gds=0.0, gmbs=0.0, cgg=0.0)
    for column in strings:
        values = [finger_op(op, f.name, device.model) for f in column]
        gm, gds, gmbs = stack(values)
        total["gm"] += gm
        total["gds"] += gds
        total["gmbs"] += gmbs
        total["cgg"] += sum(v["cgg"] for v in values)
    first = finger_op(op, strings[0][0].name, device.model)
    vds = devop.string_vds(op, PATH, device)
    if device.b == device.s:
        # the body follows the source, so it adds no transconductance
        total["gmbs"] = 0.0
    if total["id"] <= 0 or total["gm"] <= 0:
        raise HandError(f"{device.name}: no current or no gm at this point")
    return Device(total["id"], total["gm"], total["gds"], total["gmbs"], abs(first["vgs"]),
                  vds, abs(first["vth"]), abs(first["vdsat"]), total["cgg"])


def slopes(op):
    """One-sided slopes of If - Ie over VY12 and of each held output's current, from the steps."""
    e0, f0 = value(op, "i(vhe)"), value(op, "i(vhf)")
    return {
        ("gm", "a"): ((value(op, "if_ym") - f0) / STEP, (f0 - value(op, "if_yp")) / STEP),
        ("gm", "b"): ((e0 - value(op, "ie_ym")) / STEP, (value(op, "ie_yp") - e0) / STEP),
        ("gef", "a"): ((value(op, "if_fm") - f0) / STEP, (f0 - value(op, "if_fp")) / STEP),
        ("gef", "b"): ((value(op, "ie_em") - e0) / STEP, (e0 - value(op, "ie_ep")) / STEP),
    }


def slope(op, name, half, label):
    """Mean of two one-sided slopes and their relative difference; a slope of the wrong sign is refused."""
    low, high = slopes(op)[(name, half)]
    if low <= 0 or high <= 0:
        raise SpuriousPoint(f"{label}: {name} steps of half {half} give {low:.4g} and {high:.4g}; "
                            "a step settled in another state")
    return 0.5 * (low + high), abs(low - high) / max(low, high)


def check_rails(op, vdd, label):
    """Refuse an operating point with a node outside the rails: ngspice found a spurious state."""
    for name, volts in op.items():
        if name.startswith(("v(", "node_", "sweep_")) and not -RAIL_SLACK <= volts <= vdd + RAIL_SLACK:
            raise SpuriousPoint(f"{label}: {name} = {volts:.4g} V lies outside the rails; spurious operating point")


# ---------------------------------------------------------------- formulas

def keff(k20, k21):
    """Eq. 21: two square-law diodes in series act as one device of this K."""
    return k20 * k21 / (math.sqrt(k20) + math.sqrt(k21)) ** 2


def vcmirror(k19, vtp, source, ve, k_composite=None, vt20=0.0, vt21=0.0):
    """Eq. 20 on one supply: the M19 gate voltage that puts Ve at its target."""
    if k_composite is None:
        return ve
    a, b = math.sqrt(k19), math.sqrt(k_composite)
    return (a * (source - vtp) + b * (ve + vt20 + vt21)) / (a + b)


def cascode_resistance(bottom, cascode):
    """Output resistance of a cascode over a bottom resistance."""
    r = 1 / cascode.gds
    return bottom + r + (cascode.gm + cascode.gmbs) * r * bottom


def follower_gain(follower, sink):
    return follower.gm / (follower.gm + follower.gmbs + follower.gds + sink.gds)


def strength(size):
    """W/L of a device, its parallel strings added and its series fingers taken as one."""
    return size.w / size.l * size.parallel / size.series


def trim_unit(i19, copy=TRIM.copy, load=FIRST.load, units=TRIM.diode_units):
    """Current of one DAC unit: M19's current copied by W/L into a diode of the given units."""
    if not (i19 > 0 and math.isfinite(i19)):
        raise HandError(f"I19 of {i19:.4g} A gives no trim unit current")
    return i19 * strength(copy) / strength(load) / units


def trim_lsb(unit, gm_a, gm_b):
    """Input step of one DAC unit moved between E's and F's sides, against both halves' Gm."""
    if not (gm_a > 0 and gm_b > 0 and math.isfinite(gm_a + gm_b)):
        raise HandError(f"Gm of {gm_a:.4g} and {gm_b:.4g} S gives no LSB")
    return unit / (gm_a + gm_b)


def code_units(code, groups=TRIM.groups):
    """Units the binary groups pass to F's side at a code; group k answers bit k, the last group is fixed."""
    binary = groups[:-1]
    if not 0 <= code < 2 ** len(binary):
        raise HandError(f"code {code} lies outside 0 to {2 ** len(binary) - 1}")
    return sum(count for k, (_, count) in enumerate(binary) if code >> k & 1)


def trim_sigma(gm_unit, sigma_vt_unit, code, fixed, gm_total):
    """Input offset sigma of the DAC's code units on F's side against its fixed units on E's side."""
    if code < 0 or fixed < 0 or not gm_total > 0:
        raise HandError(f"code {code}, {fixed} fixed units and Gm {gm_total:.4g} S give no DAC offset")
    return gm_unit * sigma_vt_unit * math.sqrt(code + fixed) / gm_total


def mirror_pole(g_eff, capacitances):
    """Pole of a mirror's gate node: the diode's degenerated gm over every gate on the node."""
    total = sum(capacitances)
    if not (g_eff > 0 and total > 0):
        raise HandError(f"gm {g_eff:.4g} S over {total:.4g} F gives no mirror pole")
    return g_eff / (TWO_PI * total)


def worst(values, key=lambda item: item[1], high=True):
    """The item with the greatest (or least) key; a tie keeps the first in order of the points."""
    items = list(values)
    if not items:
        raise HandError("no values to pick a worst from")
    pick = items[0]
    for item in items[1:]:
        if (key(item) > key(pick)) if high else (key(item) < key(pick)):
            pick = item
    return pick


# ---------------------------------------------------------------- one point

@dataclass
class Figures:
    corner: str
    vdd: float
    temp: float
    pass_name: str
    k: dict = field(default_factory=dict)
    vt: dict = field(default_factory=dict)
    gm_sim: dict = field(default_factory=dict)
    gm_hand: dict = field(default_factory=dict)
    gm_kvs: dict = field(default_factory=dict)
    gm_kvb: dict = field(default_factory=dict)
    vs: float = 0.0
    vs_servo: float = 0.0
    vb: float = 0.0
    vcm: float = 0.0
    vov1: float = 0.0
    eta: float = 0.0
    overdrive_swing: float = 0.0
    overdrive_device: str = ""
    ddt_margin: float = 0.0
    vcm_sim: dict = field(default_factory=dict)
    vcm_eq20: dict = field(default_factory=dict)
    vcm_eq20_at_ve: dict = field(default_factory=dict)
    ve_vf: dict = field(default_factory=dict)
    ve_vf_top: dict = field(default_factory=dict)
    ref_hand: dict = field(default_factory=dict)
    ref_sim: dict = field(default_factory=dict)
    window: dict = field(default_factory=dict)
    sigma: dict = field(default_factory=dict)
    current: float = 0.0
    current_sim: float = 0.0
    pair_current: float = 0.0
    follower_pole: float = 0.0
    mirror_pole: float = 0.0
    mirror_pole_bare: float = 0.0
    mirror_node: float = 0.0
    trim_gate: float = 0.0
    i19: float = 0.0
    trim_copy: float = 0.0
    trim_copy_sim: float = 0.0
    trim_unit: float = 0.0
    lsb: float = 0.0
    convergence: str = ""
    step_difference: float = 0.0
    shift_resistance: float = 0.0
    reference: str = "flat"

    @property
    def label(self):
        return f"{self.corner} {self.vdd:.1f} V {self.temp:g} C"

    @property
    def where(self):
        return f"{self.label}, resistor {'as simulated' if self.pass_name == 'flat' else 'TC restored'}"

    @property
    def gm(self):
        return 0.5 * (self.gm_sim["a"] + self.gm_sim["b"])

    @property
    def sigma_total(self):
        return math.sqrt(sum(v * v for v in self.sigma.values()))


def analyse(op, sizing, corner, point, pass_name="flat", bench=BENCH, pdk_root=None):
    table = {d.name: d for d in devices(sizing)}

    def dev(name):
        return device_op(op, table[name])

    f = Figures(corner, point.vdd, point.temp, pass_name)
    vdd = value(op, "v(vdd)")
    check_rails(op, vdd, f.where)
    vcm = value(op, "v(vcm)")
    f.vcm = vcm
    f.vb = value(op, "v(xddt.vb)")

    # bias pairs and the servo
    pairs = {}
    shifts = []
    for pair, (follower, sink, source, node) in PAIRS.items():
        pairs[pair] = (dev(follower), dev(sink))
        shifts.append(value(op, f"v({source.lower()})") - value(op, f"v(xddt.{node})"))
    f.vs = sum(shifts) / len(shifts)
    f.vs_servo = value(op, "v(xddt.t)") - value(op, "v(xddt.sr)")
    f.shift_resistance = f.vs_servo / dev("mp1").id
    f.eta = sum(follower_gain(*p) for p in pairs.values()) / len(pairs)
    f.pair_current = sum(p[0].id for p in pairs.values()) + dev("mrf").id
    driven = {node: pair for pair, (_, _, _, node) in PAIRS.items()}

    # transconductor halves
    ddt = {}
    for half in "ab":
        ops = {name: dev(f"{name}{half}") for name in DDT_GATES}
        ddt[half] = ops
        k = sum(d.k for d in ops.values()) / len(ops)
        f.k[half] = k
        f.vt[half] = sum(d.vt for d in ops.values()) / len(ops)
        eta = {n: follower_gain(*pairs[driven[DDT_GATES[n][0]]]) for n in ("m5", "m6", "m7", "m8")}
        f.gm_hand[half] = 0.5 * (ops["m1"].gm + ops["m2"].gm) - 0.5 * (eta["m5"] * ops["m5"].gm + eta["m6"] * ops["m6"].gm)
        f.gm_kvs[half] = k * f.vs
        f.gm_kvb[half] = k * f.vb
    for h in "ab":
        f.gm_sim[h], spread_gm = slope(op, "gm", h, f.where)
        f.step_difference = max(f.step_difference, spread_gm)
    f.vov1 = ddt["a"]["m1"].overdrive

    # input swing: least M5-M8 overdrive and least DDT saturation margin of both signs
    swing = []
    margins = []
    for sign in "pn":
        for half in "ab":
            for name in DDT_GATES:
                margins.append(value(op, f"sat_{name}{half}_{sign}"))
                if name in ("m5", "m6", "m7", "m8"):
                    swing.append((f"{name}{half}, VY12 {'+' if sign == 'p' else '-'}{SWING * 1000:.0f} mV",
                                  value(op, f"ov_{name}{half}_{sign}")))
    name, least = worst(swing, high=False)
    f.overdrive_swing, f.overdrive_device = least, name
    f.ddt_margin = min(margins + [d.margin for half in ddt.values() for d in half.values()])

    # each load's degeneration resistance and its gm with it
    loads = {}
    for m in MIRRORS.values():
        for name in (m.diode, m.copy):
            device = dev(name)
            r = (vdd - value(op, f"v(xddt.{m.source(name)})")) / device.id
            loads[name] = (device, r, device.gm / (1 + (device.gm + device.gmbs) * r))

    # mirrors: Vcmirror by Eq. 20 against the simulated gate, Ve - Vf at the DDT drains and the cascode tops
    for half, m in MIRRORS.items():
        d19 = loads[m.diode][0]
        drain_diode, drain_output = f"d{m.diode_side}_{half}", f"d{m.output_side}_{half}"
        f.vcm_sim[half] = value(op, f"v(xddt.{m.gate if sizing.composite else m.diode_node})")
        out_level = value(op, f"v({m.output.lower()})")
        top_level = value(op, f"v(xddt.{m.diode_node})")
        composite = ()
        if sizing.composite:
            c20, c21 = dev(m.upper), dev(m.lower)
            composite = (keff(c20.k, c21.k), c20.vt, c21.vt)
        source_level = value(op, f"v(xddt.{m.source(m.diode)})")
        f.vcm_eq20[half] = vcmirror(d19.k, d19.vt, source_level, out_level, *composite)
        f.vcm_eq20_at_ve[half] = vcmirror(d19.k, d19.vt, source_level, top_level, *composite)
        f.ve_vf[half] = value(op, f"v(xddt.{drain_diode})") - value(op, f"v(xddt.{drain_output})")
        f.ve_vf_top[half] = top_level - out_level

        # output resistance at the copy's node
        n_cascode, p_cascode = dev(f"mc{m.output_side}{half}"), dev(m.copy_cascode)
        n_bottom = 1 / sum(ddt[half][n].gds for n, (_, s) in DDT_GATES.items() if s == m.output_side)
        copy, r_copy, _ = loads[m.copy]
        p_side = cascode_resistance(cascode_resistance(r_copy, copy), p_cascode)
        f.ref_hand[half] = 1 / (1 / cascode_resistance(n_bottom, n_cascode) + 1 / p_side)
        conductance, spread_ref = slope(op, "gef", half, f.where)
        f.ref_sim[half] = 1 / conductance
        f.step_difference = max(f.step_difference, spread_ref)

        # window of the output node: both cascodes saturated
        f.window[half] = (value(op, f"v(xddt.{drain_output})") + n_cascode.vdsat,
                          value(op, f"v(xddt.p{m.copy[1:]})") - p_cascode.vdsat)

    # offset sigma of each matched group, referred to the input
    gm_total = f.gm_hand["a"] + f.gm_hand["b"]

    def sigma_vt(name):
        d = table[name]
        return mismatch.sigma_vt(d.model, d.w, d.l, d.series * d.parallel, pdk_root=pdk_root)

    halves = []
    for half in "ab":
        halves.append(math.sqrt(sum((ddt[half][n].gm * sigma_vt(f"{n}{half}")) ** 2 for n in DDT_GATES)))
    f.sigma["M1-M8"] = math.sqrt(sum(h * h for h in halves)) / gm_total
    pair_terms = []
    for pair, (follower, sink) in pairs.items():
        names = PAIRS[pair]
        node_error = math.hypot(follower.gm * sigma_vt(names[0]), sink.gm * sigma_vt(names[1])) / (
            follower.gm + follower.gmbs + follower.gds + sink.gds)
        gate = [n for n, (g, _) in DDT_GATES.items() if g == names[3]][0]
        pair_terms.append(node_error * (ddt["a"][gate].gm + ddt["b"][gate].gm) / gm_total)
    f.sigma["bias pairs"] = math.sqrt(sum(t * t for t in pair_terms))
    load_terms = []
    for m in MIRRORS.values():
        copy, r, g_eff = loads[m.copy]
        resistor = table[f"r{m.copy[1:]}"]
        sigma_r = mismatch.sigma_resistor(resistor.w, resistor.l, pdk_root=pdk_root)
        load_terms.append(math.hypot(g_eff * math.hypot(sigma_vt(m.diode), sigma_vt(m.copy)),
                                     g_eff * copy.id * r * math.sqrt(2) * sigma_r))
    f.sigma["loads"] = math.sqrt(sum(t * t for t in load_terms)) / gm_total

    # DAC at its code: the units passed to F's side against the fixed ones on E's side
    dac_diode = dev("mtd")
    f.sigma["trim DAC units"] = trim_sigma(dac_diode.gm / TRIM.diode_units,
                                           mismatch.sigma_vt(TRIM.unit.model, TRIM.unit.w, TRIM.unit.l, 2,
                                                             pdk_root=pdk_root),
                                           code_units(TRIM_CODE), TRIM.groups[-1][1], gm_total)

    # poles that enter the loop
    f.follower_pole = min((p[0].gm + p[0].gmbs) / (TWO_PI * (ddt["a"][g].cgg + ddt["b"][g].cgg))
                          for g, p in ((n, pairs[driven[DDT_GATES[n][0]]]) for n in ("m5", "m6", "m7", "m8")))
    m = MIRRORS["a"]
    diode, _, g_eff = loads[m.diode]
    gate = m.gate if sizing.composite else m.diode_node
    bare = [diode.cgg, loads[m.copy][0].cgg]
    f.trim_gate = sum(dev(d.name).cgg for d in trim_devices() if d.kind == "mos" and d.g == gate)
    f.mirror_node = sum(bare) + f.trim_gate
    f.mirror_pole = mirror_pole(g_eff, bare + [f.trim_gate])
    f.mirror_pole_bare = mirror_pole(g_eff, bare)

    # trim DAC's LSB from M19's current and the hand's Gm
    f.i19 = diode.id
    f.trim_unit = trim_unit(f.i19, TRIM.copy, sizing.load)
    f.trim_copy = f.trim_unit * TRIM.diode_units
    f.trim_copy_sim = dev("mtc").id
    f.lsb = trim_lsb(f.trim_unit, f.gm_hand["a"], f.gm_hand["b"])

    # current of the cell from the supply, against the simulated supply current less the bench's
    supplied = {"VDD"} | {d.s for d in devices(sizing) if d.kind == "res" and d.d == "VDD"}
    f.current = sum(device_op(op, d).id for d in devices(sizing)
                    if d.kind == "mos" and (d.d in supplied or d.s in supplied)) + sizing.iref
    f.current_sim = -value(op, "i(vdd)") - bench.icm - bench.icn - bench.icp
    return f


# ---------------------------------------------------------------- runs

def point_op(found, corner, point, pass_name, where):
    match = [k for k in found if k[0] == corner.process and float(k[1]) == point.vdd
             and float(k[2]) == point.temp and k[3] == pass_name]
    if not match:
        raise HandError(f"{where}: no operating point for {corner.process} {point.vdd:g} {point.temp:g} {pass_name}")
    return found[match[0]]


def with_retries(op, accept, rerun):
    """accept(op) on the session's result; a point refused as spurious runs again alone, rerun(options, attempt),
    with each next set of convergence options. Returns accept's result and the options that gave it."""
    for attempt, options in enumerate(CONVERGENCE):
        if attempt:
            op = rerun(options, attempt)
        try:
            return accept(op), options
        except SpuriousPoint as error:
            last = attempt + 1 == len(CONVERGENCE)
            print(f"hand: {error}; {'no options left' if last else 'runs again'}", flush=True)
            if last:
                raise


def run_corner(corner, points, sizing, work, tc=True, only=None):
    """One session for the corner; a point refused as spurious runs again alone with the next options."""
    folder = Path(work) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / f"{CELL}.spice"
    netlist_path.write_text(netlist(sizing))
    found = ngspice.blocks(ngspice.run(deck(sizing, corner, points, netlist_path.name, tc, only=only), folder, "hand"))
    out = []
    for point in points:
        for pass_name in (("flat", "tc") if tc else ("flat",)):
            if only and pass_name != only:
                continue
            def rerun(options, attempt):
                name = f"retry_{point.vdd:g}_{point.temp:g}_{pass_name}_{attempt}"
                text = ngspice.run(deck(sizing, corner, [point], netlist_path.name, tc, options=options,
                                        only=pass_name), folder, name)
                return point_op(ngspice.blocks(text), corner, point, pass_name, f"{folder}/{name}.log")

            figures, options = with_retries(point_op(found, corner, point, pass_name, f"{folder}/hand.log"),
                                            lambda op: analyse(op, sizing, corner.name, point, pass_name), rerun)
            figures.convergence = options
            out.append(figures)
    return out


def monte_carlo(corner, point, sizing, work, seeds, gm):
    """Input offset of each mismatch sample at VY12 = VX12 = 0: the outputs' current over the halves' Gm."""
    folder = Path(work) / f"{corner.name}_mismatch"
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / f"{CELL}.spice"
    netlist_path.write_text(netlist(sizing))
    text = ngspice.run(deck(sizing, corner, [point], netlist_path.name, tc=False, seeds=seeds), folder, "mismatch")
    found = ngspice.blocks(text)
    offsets = []
    for seed in seeds:
        def rerun(options, attempt):
            name = f"retry_seed{seed}_{attempt}"
            text = ngspice.run(deck(sizing, corner, [point], netlist_path.name, tc=False, seeds=[seed],
                                    options=options), folder, name)
            return point_op(ngspice.blocks(text), corner, point, f"seed{seed}", f"{folder}/{name}.log")

        def accept(op):
            check_rails(op, point.vdd, f"{corner.name} seed {seed}")
            # If - Ie of half a leaves through F's source, that of half b enters through E's
            return (value(op, "i(vhe)") - value(op, "i(vhf)")) / gm

        offset, _ = with_retries(point_op(found, corner, point, f"seed{seed}", f"{folder}/mismatch.log"),
                                 accept, rerun)
        offsets.append(offset)
    return offsets


def sample_sigma(values):
    values = list(values)
    if len(values) < 2:
        raise HandError("a sigma needs two samples or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def run_beta(corner, points, sizing, work, flat_figures, jobs=3):
    """Each point again with the reference current a beta multiplier of the DDT's K and R_s would give,
    I ~ 1 / (K R^2), scaled to the typical point's current; one session a point."""
    def run(item):
        point, pass_name = item
        own = [f for f in flat_figures if f.corner == corner.name and f.vdd == point.vdd
               and f.temp == point.temp and f.pass_name == pass_name][0]
        typical = [f for f in flat_figures if f.corner == "tt" and f.vdd == 1.5 and f.temp == 27
                   and f.pass_name == pass_name][0]
        scale = (typical.k["a"] * typical.shift_resistance ** 2) / (own.k["a"] * own.shift_resistance ** 2)
        tracked = dataclasses.replace(sizing, iref=sizing.iref * scale)
        folder = Path(work) / "beta" / f"{corner.name}_{point.vdd:g}_{point.temp:g}_{pass_name}"
        figures = run_corner(corner, [point], tracked, folder, tc=pass_name == "tc", only=pass_name)
        for f in figures:
            f.reference = f"beta x{scale:.3f}"
        return figures

    items = [(p, name) for p in points for name in ("flat", "tc")]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return [f for block in pool.map(run, items) for f in block]


def run_all(sizing=FIRST, work="build/hand", jobs=3, corners=None, points=None, tc=True):
    spec_c, spec_p = spec_corners()
    corners = corners or spec_c
    points = points or spec_p
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda c: run_corner(c, points, sizing, work, tc), corners))
    return [f for block in results for f in block]


# ---------------------------------------------------------------- report

def micro(x):
    return f"{x * 1e6:.2f}"


def milli(x):
    return f"{x * 1e3:.1f}"


def percent_error(hand, sim):
    return f"{100 * (hand / sim - 1):+.1f}"


def point_table(figures):
    head = ("| point | Gm sim a, b (uS) | Gm hand (%) | K Vs (%) | K VB (%) | Vs (mV) | VB (mV) | Vov1 (mV) "
            "| least M5-M8 Vov (mV) | Vcmirror sim, Eq. 20 (V) | Ve - Vf (mV) | R_ef hand, sim (MOhm) "
            "| Gm R_ef | sigma (mV) | I cell (uA) |")
    lines = [head, "|" + "---|" * (head.count("|") - 1)]
    for f in figures:
        ref = 0.5 * (f.ref_hand["a"] + f.ref_hand["b"])
        ref_sim = 0.5 * (f.ref_sim["a"] + f.ref_sim["b"])
        gm_hand = 0.5 * (f.gm_hand["a"] + f.gm_hand["b"])
        kvs = 0.5 * (f.gm_kvs["a"] + f.gm_kvs["b"])
        kvb = 0.5 * (f.gm_kvb["a"] + f.gm_kvb["b"])
        lines.append(
            f"| {f.label} | {micro(f.gm_sim['a'])}, {micro(f.gm_sim['b'])} | {percent_error(gm_hand, f.gm)} "
            f"| {percent_error(kvs, f.gm)} | {percent_error(kvb, f.gm)} | {milli(f.vs)} | {milli(f.vb)} "
            f"| {milli(f.vov1)} | {milli(f.overdrive_swing)} "
            f"| {f.vcm_sim['a']:.3f}, {f.vcm_eq20['a']:.3f} | {milli(f.ve_vf['a'])}, {milli(f.ve_vf['b'])} "
            f"| {ref / 1e6:.2f}, {ref_sim / 1e6:.2f} | {f.gm * ref_sim:.0f} | {milli(f.sigma_total)} "
            f"| {micro(f.current)} |")
    return "\n".join(lines)


def spread(values):
    values = list(values)
    return max(values) / min(values)


def summary_rows(figures):
    """Each figure at the typical point and at its own worst point."""
    flat = [f for f in figures if f.pass_name == "flat"]
    tc = [f for f in figures if f.pass_name == "tc"]
    typical = [f for f in flat if f.corner == "tt" and f.vdd == 1.5 and f.temp == 27]
    if not typical:
        raise HandError("no typical point (tt, 1.5 V, 27 C) among the figures")
    t = typical[0]

    def row(name, unit, get, high, scale=1.0, digits=1, target=""):
        w = worst(((f, get(f)) for f in flat), high=high)
        return (name, f"{get(t) * scale:.{digits}f}", f"{w[1] * scale:.{digits}f}", w[0].label, unit, target)

    def ref(f):
        return min(f.ref_sim.values())

    rows = [
        row("Gm per half, simulated (least)", "uS", lambda f: min(f.gm_sim.values()), False, 1e6, 2),
        row("Gm per half, simulated (greatest)", "uS", lambda f: max(f.gm_sim.values()), True, 1e6, 2),
        ("Gm spread, resistor as simulated", "", f"{spread(f.gm for f in flat):.2f}", "27 points", "",
         f"<= {GM_SPREAD}"),
    ]
    if tc:
        rows.append(("Gm spread, resistor TC restored", "", f"{spread(f.gm for f in tc):.2f}", "27 points",
                     "", f"<= {GM_SPREAD}"))
    rows += [
        row("Gm hand / Gm simulated - 1 (greatest)", "%", lambda f: max(abs(f.gm_hand[h] / f.gm_sim[h] - 1) for h in "ab"), True, 100),
        row("K Vs / Gm simulated - 1 (greatest)", "%", lambda f: max(abs(f.gm_kvs[h] / f.gm_sim[h] - 1) for h in "ab"), True, 100),
        row("K VB / Gm simulated - 1 (greatest)", "%", lambda f: max(abs(f.gm_kvb[h] / f.gm_sim[h] - 1) for h in "ab"), True, 100),
        row("Vs (least)", "mV", lambda f: f.vs, False, 1e3),
        row("Vs (greatest)", "mV", lambda f: f.vs, True, 1e3),
        row("Vov1 of M1 (least)", "mV", lambda f: f.vov1, False, 1e3),
        row("least M5-M8 overdrive at VY12 = VX12 = +-200 mV", "mV", lambda f: f.overdrive_swing, False, 1e3,
            target=f">= {OVERDRIVE_MIN * 1e3:.0f}"),
        row("least DDT saturation margin (VDS - VDSAT)", "mV", lambda f: f.ddt_margin, False, 1e3, target=">= 0"),
        row("Vcmirror, simulated (least)", "V", lambda f: min(f.vcm_sim.values()), False, 1, 3),
        row("Ve - Vf at the DDT drains (greatest magnitude)", "mV", lambda f: max(abs(v) for v in f.ve_vf.values()), True, 1e3),
        row("R_ef, simulated (least)", "MOhm", ref, False, 1e-6, 2),
        row("difference of the one-sided slopes of Gm and R_ef (greatest)", "%", lambda f: f.step_difference, True, 100),
        row("R_ef hand / simulated - 1 (greatest)", "%", lambda f: max(abs(f.ref_hand[h] / f.ref_sim[h] - 1) for h in "ab"), True, 100),
        row("Gm R_ef (least)", "", lambda f: min(f.gm_sim[h] * f.ref_sim[h] for h in "ab"), False, 1, 0,
            target=f">= {GM_REF}"),
        row("offset sigma, all groups (greatest)", "mV", lambda f: f.sigma_total, True, 1e3,
            target=f"<= {OFFSET_SIGMA * 1e3:.0f}"),
        row("current of the cell (greatest)", "uA", lambda f: f.current, True, 1e6),
        row("current of the cell (least)", "uA", lambda f: f.current, False, 1e6),
        row("bias pairs and replica current (greatest)", "uA", lambda f: f.pair_current, True, 1e6),
        row("bias pairs and replica current (least)", "uA", lambda f: f.pair_current, False, 1e6),
        row("followers' pole (least)", "MHz", lambda f: f.follower_pole, False, 1e-6),
        row("mirror pole, half a, trim copy's gate counted (least)", "MHz", lambda f: f.mirror_pole, False, 1e-6),
        row("mirror pole, half a, without the trim copy's gate (least)", "MHz", lambda f: f.mirror_pole_bare, False,
            1e-6),
        row("trim copy's gate on the mirror node (greatest)", "fF", lambda f: f.trim_gate, True, 1e15),
        row("trim copy's gate, part of the mirror node (greatest)", "%", lambda f: f.trim_gate / f.mirror_node, True,
            100),
        row("trim LSB of VX12, hand (least)", "mV", lambda f: f.lsb, False, 1e3, 3),
        row("trim LSB of VX12, hand (greatest)", "mV", lambda f: f.lsb, True, 1e3, 3),
        row("E and F window, floor (greatest)", "V", lambda f: max(w[0] for w in f.window.values()), True, 1, 3),
        row("E and F window, ceiling (least)", "V", lambda f: min(w[1] for w in f.window.values()), False, 1, 3),
    ]
    return rows


BETA_ROWS = ("Gm spread", "Vs (", "least M5-M8", "offset sigma", "current of the cell (greatest)",
             "bias pairs and replica current (greatest)", "followers' pole", "Gm R_ef")


def summary_table(figures, only=None):
    lines = ["| figure | tt 1.5 V 27 C | worst | worst at | unit | plan's target |",
             "|---|---|---|---|---|---|"]
    for name, typical, worst_value, where, unit, target in summary_rows(figures):
        if only and not any(name.startswith(word) for word in only):
            continue
        if where == "27 points":
            lines.append(f"| {name} | | {worst_value} | {where} | {unit} | {target} |")
        else:
            lines.append(f"| {name} | {typical} | {worst_value} | {where} | {unit} | {target} |")
    return "\n".join(lines)


def sigma_table(figures):
    flat = [f for f in figures if f.pass_name == "flat"]
    w = worst(((f, f.sigma_total) for f in flat))[0]
    t = [f for f in flat if f.corner == "tt" and f.vdd == 1.5 and f.temp == 27][0]
    lines = [f"| group | {t.label} (mV) | {w.label} (mV) |", "|---|---|---|"]
    for group in t.sigma:
        lines.append(f"| {group} | {milli(t.sigma[group])} | {milli(w.sigma[group])} |")
    lines.append(f"| root-sum-square | {milli(t.sigma_total)} | {milli(w.sigma_total)} |")
    return "\n".join(lines)


def trim_rows(figures):
    """The trim figures at tt 1.5 V 27 C and at the least and greatest hand LSB, resistor as simulated."""
    flat = [f for f in figures if f.pass_name == "flat"]
    typical = [f for f in flat if f.corner == "tt" and f.vdd == 1.5 and f.temp == 27]
    if not typical:
        raise HandError("no typical point (tt, 1.5 V, 27 C) for the trim table")
    picks = [("typical", typical[0]), ("least LSB", worst(((f, f.lsb) for f in flat), high=False)[0]),
             ("greatest LSB", worst(((f, f.lsb) for f in flat), high=True)[0])]
    out = []
    for name, f in picks:
        span = (2 ** (len(TRIM.groups) - 1) - 1) * f.lsb
        out.append((name, f.label, micro(f.i19), f"{f.trim_copy * 1e6:.3f}", f"{f.trim_copy_sim * 1e6:.3f}",
                    f"{f.trim_unit * 1e9:.1f}", micro(0.5 * (f.gm_hand["a"] + f.gm_hand["b"])),
                    f"{f.lsb * 1e3:.3f}", milli(span)))
    return out


def trim_table(figures):
    lines = ["| row | point | I19 (uA) | copy by W/L (uA) | mtc as simulated (uA) | unit (nA) "
             "| Gm per half, hand (uS) | LSB, hand (mV) | span of 31 LSB (mV) |", "|---|---|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in trim_rows(figures)]
    return "\n".join(lines)


def trim_text(figures):
    t = [f for f in figures if f.pass_name == "flat" and f.corner == "tt" and f.vdd == 1.5 and f.temp == 27][0]
    ratio = strength(TRIM.copy) / strength(FIRST.load)
    return f"""The trim DAC's copy mtc is a pMOS at 1/{1 / ratio:.2f} of M19's W/L with its gate on M19's gate node
ea and its source degenerated by about 32 times M19's resistance. It feeds the DAC's diode mtd of
{TRIM.diode_units} units on the line tg, which the unit array shares. The hand unit current is therefore
I_u = I19 (W/L of mtc / W/L of M19) / {TRIM.diode_units}, with I19 read from M19's operating point. Code c
passes c units to F's side, while {TRIM.groups[-1][1]} units always draw from E's side, so one code step moves one
unit between the sides and the input offset by LSB = I_u / (2 Gm), with Gm the hand's Gm per half (Eq. 18).
The bench holds the code at {TRIM_CODE} (TRIM4 at VDD, TRIM3 to TRIM0 at VSS).

{trim_table(figures)}

At tt 1.5 V 27 C the hand LSB is {t.lsb * 1e3:.3f} mV against {TRIM_LSB_SIM * 1e3:.2f} mV from
`python3 -m noalay.fdccii.calibrate --corner tt --vdd 1.5 --temp 27 --transfer` on this netlist
({percent_error(t.lsb, TRIM_LSB_SIM)} %). That run is not part of `make hand`. mtc as simulated carries
{percent_error(t.trim_copy_sim, t.trim_copy)} % against the W/L copy of I19.

The mirror pole of half a is the diode's degenerated gm over the gates on its gate node: M19, M18 and mtc.
The DAC's units hang on tg, so mtc is the only trim device that loads the mirror. At tt mtc adds
{t.trim_gate * 1e15:.1f} fF, {100 * t.trim_gate / t.mirror_node:.1f} % of the node's {t.mirror_node * 1e15:.0f} fF, and
moves the pole from {t.mirror_pole_bare * 1e-6:.1f} MHz to {t.mirror_pole * 1e-6:.1f} MHz. The summary gives the
least pole over the points with and without it.

Because mtc follows ea, each unit carries 1/{TRIM.diode_units / ratio:.0f} of the signal in half a's Ie. A step
of VY12 moves Ie by half of the half's output step, so the {TRIM_CODE} units on F's side take
{TRIM_CODE} / (2 x {TRIM.diode_units / ratio:.0f}) = {100 * TRIM_CODE / (2 * TRIM.diode_units / ratio):.1f} % of half a's
output back, and the {TRIM.groups[-1][1]} units on E's side add as much to half b's. The simulated Gm of half a
therefore falls below the hand's and that of half b rises above it.
"""


def tc_table(figures):
    flat = {(f.corner, f.vdd, f.temp): f for f in figures if f.pass_name == "flat"}
    lines = ["| point | Vs as simulated, TC restored (mV) | Gm as simulated, TC restored (uS) "
             "| current as simulated, TC restored (uA) |", "|---|---|---|---|"]
    for f in figures:
        if f.pass_name != "tc":
            continue
        g = flat[(f.corner, f.vdd, f.temp)]
        lines.append(f"| {f.label} | {milli(g.vs)}, {milli(f.vs)} | {micro(g.gm)}, {micro(f.gm)} "
                     f"| {micro(g.current)}, {micro(f.current)} |")
    return "\n".join(lines)


def git_commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise HandError(f"git: {error}") from None
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def write_doc(path, figures, composite, command, wall, mismatch_run=None, beta=()):
    today = datetime.date.today().isoformat()
    summary = [summary_table(figures)]
    text = f"""# Hand analysis of the transconductor

Generated by `make hand` (`{command}`) on {today} from commit {git_commit()}, in {wall:.0f} s.
Do not edit: rerun `make hand`. The generator is noalay/fdccii/hand.py, its bench
noalay/templates/ddt_bench.sp.j2, and the cell comes from noalay.fdccii.netlist (the trim DAC's
unit array, then `ddt`).

The cell `ddt` holds M1-M8 in halves a and b, the four native bias pairs M9-M16 with their
VB servo, the two load mirrors with their degeneration and cascodes, the n cascodes on
the DDT drains and the 5-bit trim DAC. Its bench drives Y and X about VCM from ideal sources, holds E and F at
{VOUT} V, and makes VCM, VCN and VCP from diode-connected devices fed by ideal currents. The
reference current into IREF is an ideal {sizing_iref(figures)} uA, flat over the points. The trim
pins hold the DAC at mid-scale (code {TRIM_CODE}).

Each process corner is one ngspice session on the kit's continuous models, with the
supply and temperature altered inside it. K and VT of each device are those of the square-law
device with the same drain current and gm at its operating point. Overdrives are VGS - VTH of the
model. A figure marked "simulated" is read from a second simulation in the same session: Gm is
the slope of If - Ie over VY12 = +-{STEP * 1e3:.0f} mV, and R_ef the slope of the held output's current.
"TC restored" reruns every point with each resistor's body length scaled by the kit's own tc1
and tc2, because ngspice applies none to res_xhigh_po. None of these figures gates the
sign-off.

## Summary

{chr(10).join(summary)}

## Offset sigma by matched group

Each device's threshold sigma comes from the kit's matching constants. A group's term is
referred to the input through its gm over the halves' Gm, and the two halves average.
The cascodes and the VB servo are left out: the cascodes' terms are divided by their own gain,
and the servo moves both halves alike, which is a gain error and not an offset.
The trim DAC's group is its {code_units(TRIM_CODE)} units that code {TRIM_CODE} passes to F's side against the
{TRIM.groups[-1][1]} units on E's side, each unit's current error taken as gm/I of the diode mtd times the unit's
threshold sigma. The copy mtc, its resistor and mtd scale both sides alike, so their mismatch moves the LSB and
not the offset. The groups that code {TRIM_CODE} dumps to VDD reach neither E nor F, so their mismatch is a step
error of the DAC rather than an input offset.

{sigma_table(figures)}
{mismatch_text(mismatch_run)}

## Trim DAC

{trim_text(figures)}
## Every point, resistor as simulated

Percentages are each hand form of Gm against the simulated slope. Ve - Vf is the DDT drain
on the diode side less that on the output side, for half a and half b.

{point_table([f for f in figures if f.pass_name == "flat"])}

## Resistor temperature coefficient restored

{tc_table(figures)}
"""
    if beta:
        text += f"""
## With a beta-multiplier reference current

The same points again, with the current into IREF scaled at each point by K R_s^2 at the typical
point over K R_s^2 at this one (K of the DDT's half a, R_s as simulated or with its TC restored). A
beta multiplier built of the same lvt devices and res_xhigh_po gives a current of that form, so
Vs follows 1 / (K R) and Gm = K Vs follows 1 / R. The current is still ideal in this bench.

{summary_table(beta, BETA_ROWS)}

{point_table([f for f in beta if f.pass_name == "flat"])}
"""
    retried = [f for f in figures + list(composite) + list(beta) if f.convergence != CONVERGENCE[0]]
    text += f"""
## Convergence

Every point ran first with `.option {CONVERGENCE[0]}`. A point whose operating point or any step left
the rails, or gave a slope of the wrong sign, ran again alone with the next options of
{", ".join(f"`{c}`" for c in CONVERGENCE[1:])}.
{retry_lines(retried)}
"""
    if composite:
        text += f"""
## With the composite shift M20, M21 (M38, M39)

The same bench with two native diodes in series between each mirror's gate and its DDT
cascode, as in the paper's Section 2. Eq. 20 gives the gate voltage that would put the
cascode top at the level of the output side (the held {VOUT} V).

{composite_summary(figures, composite)}

{composite_table(composite)}
"""
    Path(path).write_text(text)


def mismatch_text(run):
    if run is None:
        return "\nNo mismatch samples were run.\n"
    count, sigma, mean, hand = run
    return (f"\nAs a second simulation, {count} mismatch samples of the cell at tt, 1.5 V, 27 C (the kit's "
            f"mismatch switched on, seeds 1 to {count}) give an offset sigma of {sigma * 1e3:.2f} mV about a "
            f"mean of {mean * 1e3:.2f} mV, against {hand * 1e3:.2f} mV by hand. Each sample's offset is "
            "the outputs' current at VY12 = VX12 = 0 over the two halves' Gm.\n")


def retry_lines(retried):
    if not retried:
        return "\nNo point needed another run.\n"
    lines = ["", "| point | options that gave it |", "|---|---|"]
    lines += [f"| {f.where} | `{f.convergence}` |" for f in retried]
    return "\n".join(lines) + "\n"


def sizing_iref(figures):
    return f"{FIRST.iref * 1e6:g}"


def composite_summary(figures, composite):
    """Worst Ve - Vf and least DDT margin with and without the composite shift."""
    lines = ["| variant | Ve - Vf at the DDT drains, greatest magnitude (mV) | at | least DDT margin (mV) | at |",
             "|---|---|---|---|---|"]
    for name, group in (("without M20, M21 (the cell)", figures), ("with M20, M21", composite)):
        flat = [f for f in group if f.pass_name == "flat"]
        ve = worst(((f, max(abs(v) for v in f.ve_vf.values())) for f in flat))
        margin = worst(((f, f.ddt_margin) for f in flat), high=False)
        lines.append(f"| {name} | {milli(ve[1])} | {ve[0].label} | {milli(margin[1])} | {margin[0].label} |")
    return "\n".join(lines)


def composite_table(figures):
    lines = ["| point | Vcmirror sim (V) | Eq. 20 at the simulated Ve (V) | Eq. 20 for Ve = Vf (V) "
             "| cascode top - output (mV) | Ve - Vf at the DDT drains (mV) | least DDT margin (mV) |",
             "|---|---|---|---|---|---|---|"]
    for f in figures:
        if f.pass_name != "flat":
            continue
        lines.append(f"| {f.label} | {f.vcm_sim['a']:.4f} | {f.vcm_eq20_at_ve['a']:.4f} | {f.vcm_eq20['a']:.3f} "
                     f"| {milli(f.ve_vf_top['a'])} | {milli(f.ve_vf['a'])} | {milli(f.ddt_margin)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/hand")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--doc", default=None)
    parser.add_argument("--corner", action="append")
    parser.add_argument("--composite", action="store_true", help="also run the variant with M20, M21")
    parser.add_argument("--samples", type=int, default=40, help="mismatch samples at tt, 1.5 V, 27 C")
    parser.add_argument("--beta", action="store_true", help="also run with a beta-multiplier reference current")
    args = parser.parse_args(argv)
    started = time.time()
    corners, points = spec_corners()
    if args.corner:
        corners = [c for c in corners if c.name in args.corner]
        if not corners:
            raise SystemExit(f"hand: no corner {args.corner}")
    print(f"hand: {len(corners)} corners x {len(points)} points, {args.jobs} sessions at once", flush=True)
    figures = run_all(FIRST, args.work, args.jobs, corners, points)
    beta = []
    if args.beta:
        print("hand: every point again with a beta-multiplier reference current", flush=True)
        beta = [f for c in corners for f in run_beta(c, points, FIRST, args.work, figures, args.jobs)]
    composite = []
    if args.composite:
        variant = dataclasses.replace(FIRST, composite=COMPOSITE)
        composite = run_all(variant, Path(args.work) / "composite", args.jobs, corners, points, tc=False)
    typical = [f for f in figures if f.corner == "tt" and f.vdd == 1.5 and f.temp == 27 and f.pass_name == "flat"]
    mismatch_run = None
    if typical and args.samples:
        tt = [c for c in corners if c.name == "tt"][0]
        gm = typical[0].gm_sim["a"] + typical[0].gm_sim["b"]
        offsets = monte_carlo(tt, Point(1.5, 27.0), FIRST, args.work, list(range(1, args.samples + 1)), gm)
        mismatch_run = (len(offsets), sample_sigma(offsets), sum(offsets) / len(offsets), typical[0].sigma_total)
        print(f"hand offset sigma at tt 1.5 V 27 C: {mismatch_run[1] * 1e3:.2f} mV over {len(offsets)} samples, "
              f"mean {mismatch_run[2] * 1e3:.2f} mV; by hand {mismatch_run[3] * 1e3:.2f} mV")
    for name, typical, worst_value, where, unit, target in summary_rows(figures):
        print(f"hand {name}: {typical} at tt 1.5 V 27 C, {worst_value} at {where} {unit} {target}".rstrip())
    for name, point, i19, copy, copy_sim, unit, gm, lsb, span in trim_rows(figures):
        print(f"hand trim, {name}, at {point}: I19 {i19} uA, copy {copy} uA by W/L, mtc {copy_sim} uA simulated, "
              f"unit {unit} nA, Gm {gm} uS per half, LSB {lsb} mV by hand ({TRIM_LSB_SIM * 1e3:.2f} mV simulated at "
              f"tt), span {span} mV")
    if args.doc:
        command = "python -m noalay.fdccii.hand " + " ".join(argv if argv is not None else sys.argv[1:])
        write_doc(args.doc, figures, composite, command, time.time() - started, mismatch_run, beta)
        print(f"hand: wrote {args.doc}")


if __name__ == "__main__":
    main()
