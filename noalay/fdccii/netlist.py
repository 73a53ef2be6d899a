"""Transconductor netlist"""
from dataclasses import dataclass

from noalay.export.spice import render
from noalay.fdccii.sizing import CELL, DDT_GATES, FIRST, MIRRORS, PAIRS


@dataclass(frozen=True)
class Finger:
    name: str
    d: str
    s: str


@dataclass
class Device:
    name: str
    kind: str
    model: str
    w: float
    l: float
    d: str
    g: str
    s: str
    b: str
    role: str
    group: str = None
    series: int = 1
    parallel: int = 1

    @property
    def fingers(self):
        """Series strings in parallel; finger 1 of each string sits at the source."""
        if self.series == 1 and self.parallel == 1:
            return [Finger(self.name, self.d, self.s)]
        fingers = []
        for p in range(1, self.parallel + 1):
            nodes = [self.s] + [f"{self.name}_{p}_n{k}" for k in range(1, self.series)] + [self.d]
            for k in range(1, self.series + 1):
                fingers.append(Finger(f"{self.name}_{p}_{k}", nodes[k], nodes[k - 1]))
        return fingers

    @property
    def area(self):
        return self.w * self.l * self.series * self.parallel


def mos(name, size, d, g, s, b, role, group=None):
    return Device(name, "mos", size.model, size.w, size.l, d, g, s, b, role, group,
                  size.series, size.parallel)


def resistor(name, size, top, bottom, role, group=None):
    return Device(name, "res", size.model, size.w, size.l, top, "", bottom, "VSS", role, group)


def devices(sizing=FIRST):
    """Every device of the cell, in netlist order."""
    out = []

    # transconductor halves
    for half in "ab":
        for name, (gate, side) in DDT_GATES.items():
            out.append(mos(f"{name}{half}", sizing.ddt, f"d{side}_{half}", gate, "VSS", "VSS",
                           f"DDT, gate {gate}, drain side {side}", f"ddt_{half}"))

    # cascodes on the DDT drains
    for half, mirror in MIRRORS.items():
        tops = {mirror.diode_side: mirror.diode_node, mirror.output_side: mirror.output}
        for side in "ef":
            out.append(mos(f"mc{side}{half}", sizing.cascode_n, tops[side], "VCN",
                           f"d{side}_{half}", "VSS", f"cascode on the DDT drain {side}, half {half}"))

    # mirrors, each load degenerated and cascoded
    for half, m in MIRRORS.items():
        top = m.gate if sizing.composite else m.diode_node
        for name, cascode, drain in ((m.diode, m.diode_cascode, top), (m.copy, m.copy_cascode, m.output)):
            source = m.source(name)
            out.append(resistor(f"r{name[1:]}", sizing.degeneration, "VDD", source,
                                f"degeneration of {name}", f"load_{half}"))
            well = source if sizing.load_well_at_source else "VDD"
            out.append(mos(name, sizing.load, f"p{name[1:]}", top, source, well,
                           "mirror diode" if name == m.diode else "mirror copy", f"load_{half}"))
            out.append(mos(cascode, sizing.cascode_p, drain, "VCP", f"p{name[1:]}", "VDD",
                           f"cascode of {name}"))
        if sizing.composite:
            mid = f"n{m.upper[1:]}"
            out.append(mos(m.upper, sizing.composite, m.gate, m.gate, mid, "VSS", "composite shift, upper"))
            out.append(mos(m.lower, sizing.composite, mid, mid, m.diode_node, "VSS", "composite shift, lower"))

    # bias pairs
    for pair, (follower, sink, source, node) in PAIRS.items():
        out.append(mos(follower, sizing.native, "VDD", source, node, "VSS",
                       f"follower, shifts {source} down to {node}", f"pair_{pair}"))
        out.append(mos(sink, sizing.native, node, "VB", "VSS", "VSS", f"sink of {follower}", f"pair_{pair}"))

    # VB servo: replica pair at VCM, Vs across the shift resistor
    out.append(mos("mrf", sizing.native, "VDD", "VCM", "sr", "VSS", "replica follower"))
    out.append(mos("mrs", sizing.native, "sr", "VB", "VSS", "VSS", "replica sink"))
    out.append(mos("mvb", sizing.native, "VB", "VB", "VSS", "VSS", "VB diode"))
    out.append(resistor("rs", sizing.shift_resistor, "t", "sr", "R_s, sets Vs"))
    out.append(mos("mn0", sizing.amplifier_n, "IREF", "IREF", "VSS", "VSS", "reference current diode"))
    out.append(mos("mn1", sizing.amplifier_n, "tail", "IREF", "VSS", "VSS", "amplifier tail"))
    out.append(mos("mn2", sizing.amplifier_n, "sr", "IREF", "VSS", "VSS", "takes the R_s current out of sr"))
    out.append(mos("mn3", sizing.amplifier_n, "pb", "IREF", "VSS", "VSS", "feeds the p diode"))
    out.append(mos("mp0", sizing.amplifier_p, "pb", "pb", "VDD", "VDD", "p diode"))
    out.append(mos("mp1", sizing.amplifier_p, "t", "pb", "VDD", "VDD", "drives R_s"))
    out.append(mos("mia", sizing.amplifier_n, "oa", "t", "tail", "VSS", "amplifier input, t"))
    out.append(mos("mib", sizing.amplifier_n, "ob", "VCM", "tail", "VSS", "amplifier input, VCM"))
    out.append(mos("mla", sizing.amplifier_p, "oa", "ob", "VDD", "VDD", "amplifier load, output"))
    out.append(mos("mlb", sizing.amplifier_p, "ob", "ob", "VDD", "VDD", "amplifier load, diode"))
    out.append(mos("mvp", sizing.servo_p, "VB", "oa", "VDD", "VDD", "feeds the VB diode"))
    return out


def netlist(sizing=FIRST, cell=CELL):
    return render("ddt.spice.j2", cell=cell, devices=devices(sizing))
