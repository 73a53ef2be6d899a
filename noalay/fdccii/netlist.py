"""Conveyor netlist"""
import argparse
from dataclasses import dataclass, field
from pathlib import Path

from noalay.export.spice import render
from noalay.fdccii.sizing import (BETA_P, CELL, CONVEYOR, DDT_GATES, FIRST, FIRST_CONVEYOR, FIRST_REFERENCE, MIRRORS,
                                  PAIRS, PORTS, REFERENCE, TRIM, TRIM_CELL, TRIM_PINS, UNIT_N, UNIT_P, Size)
from noalay.primitives import array

DDT_PORTS = ["VDD", "VSS", "Y1", "Y2", "X1", "X2", "E", "F", "VCM", "VCN", "VCP", "IREF", *TRIM_PINS]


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
    nodes: list = field(default_factory=list)
    scaled: bool = True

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


def resistor(name, size, top, bottom, role, group=None, segments=1):
    """A resistor, in equal segments in series where one would be too long."""
    return Device(name, "res", size.model, size.w, size.l, top, "", bottom, "VSS", role, group, series=segments)


def capacitor(name, size, top, bottom, role):
    return Device(name, "cap", size.model, size.w, size.l, top, "", bottom, "", role, parallel=size.parallel)


def instance(name, cell, nodes, role, scaled=True):
    """A subcircuit; scaled passes the resistors' length scale on, which a cell without resistors does not take."""
    return Device(name, "sub", cell, 0, 0, "", "", "", "", role, nodes=list(nodes), scaled=scaled)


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

    # trim DAC
    out += trim_devices()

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
    out.append(mos("mn1", sizing.amplifier_tail, "tail", "IREF", "VSS", "VSS", "amplifier tail"))
    out.append(mos("mn2", sizing.amplifier_n, "sr", "IREF", "VSS", "VSS", "takes the R_s current out of sr"))
    out.append(mos("mn3", sizing.amplifier_n, "pb", "IREF", "VSS", "VSS", "feeds the p diode"))
    out.append(mos("mp0", sizing.amplifier_p, "pb", "pb", "VDD", "VDD", "p diode"))
    out.append(mos("mp1", sizing.amplifier_p, "t", "pb", "VDD", "VDD", "drives R_s"))
    out.append(mos("mia", sizing.amplifier_n, "oa", "t", "tail", "VSS", "amplifier input, t"))
    out.append(mos("mib", sizing.amplifier_n, "ob", "VCM", "tail", "VSS", "amplifier input, VCM"))
    out.append(mos("mla", sizing.amplifier_p, "oa", "ob", "VDD", "VDD", "amplifier load, output"))
    out.append(mos("mlb", sizing.amplifier_p, "ob", "ob", "VDD", "VDD", "amplifier load, diode"))
    out.append(mos("mvp", sizing.servo_p, "VB", "oa", "VDD", "VDD", "feeds the VB diode"))
    if sizing.servo_capacitor:
        out.append(capacitor("cvs", sizing.servo_capacitor, "VDD", "oa", "dominant pole of the VB servo"))
    return out


def trim_devices(trim=TRIM):
    """The trim DAC: code units drawn from F's side of the DDT, a fixed 16 from E's side, the rest dumped.

    The units sink from df_a and de_b, under the cascodes that feed F and E, so their drains stay off the
    high-impedance nodes. Each bit's nMOS passes its group to df_a with TRIM at VDD; its pMOS feeds the group
    from VDD with TRIM at VSS.
    """
    mirror = MIRRORS["a"]
    out = [resistor("rtc", trim.copy_resistor, "VDD", "stc", "degeneration of the M19 copy", segments=trim.copy_segments),
           mos("mtc", trim.copy, "tg", mirror.diode_node, "stc", "stc", "copy of M19, feeds the DAC's diode"),
           mos("mtd", Size(trim.unit.model, trim.unit.w, trim.unit.l, parallel=2 * trim.diode_units), "tg", "tg",
               "VSS", "VSS", f"DAC diode, {trim.diode_units} units of two fingers"),
           instance("trim", TRIM_CELL, [*(f"u{name}" for name, _ in trim.groups), "tg", "VSS", "VSS"],
                    "DAC unit array", scaled=False)]
    for bit, (name, _) in zip(range(4, -1, -1), reversed(trim.groups[:-1])):
        pin = f"TRIM{bit}"
        out.append(mos(f"mts{bit}", trim.switch_n, "df_a", pin, f"u{name}", "VSS", f"passes {name} to F's side"))
        out.append(mos(f"mtp{bit}", trim.switch_p, f"u{name}", pin, "VDD", "VDD", f"feeds {name} from VDD"))
    fixed = trim.groups[-1][0]
    out.append(mos("mtsf", trim.switch_n, "de_b", "VDD", f"u{fixed}", "VSS", f"passes {fixed} to E's side, always on"))
    return out


def trim_array(trim=TRIM):
    """The DAC's unit array as the array generator draws it: SPICE text with each gate's sa and sb."""
    _, text, _ = array.cell(TRIM_CELL, trim.unit.model, trim.unit.w, trim.unit.l, [list(g) for g in trim.groups])
    return text


def ddt_netlist(sizing=FIRST, cell=CELL):
    return render("subckt.spice.j2", cell=cell, ports=DDT_PORTS,
                  about="differential difference transconductor, halves a and b, bias pairs, VB servo, mirrors, "
                        "cascodes and the trim DAC",
                  devices=devices(sizing))


def reference_devices(ref=FIRST_REFERENCE):
    """The reference: I0 = VGS(m1)/R1 held by m2's common-source feedback, its start-up, the beta multiplier."""
    out = []

    # VGS/R core
    out.append(mos("mp1", ref.source, "rb1", "PC", "VDD", "VDD", "core source feeding m1"))
    out.append(mos("mp2", ref.source, "ra", "PC", "VDD", "VDD", "core source feeding R1"))
    out.append(mos("mp3", ref.source, "PC", "PC", "VDD", "VDD", "core diode"))
    out.append(mos("m1", ref.vgs, "rb1", "ra", "VSS", "VSS", "VGS device across R1"))
    out.append(mos("m2", ref.feedback, "PC", "rb1", "VSS", "VSS", "common-source feedback"))
    out.append(resistor("r1", ref.resistor, "ra", "VSS", "sets I0 = VGS1 / R1", segments=ref.resistor_segments))
    out.append(capacitor("cmr", ref.miller, "ra", "rb1", "Miller capacitor across m1"))

    # unit gates, each from its own diode so the conveyor's gate load stays out of the core loop
    out.append(mos("mp4", ref.source, "NB", "PC", "VDD", "VDD", "core copy feeding the NB diode"))
    out.append(mos("mn4", ref.diode_n, "NB", "NB", "VSS", "VSS", "diode, sets NB"))
    out.append(mos("mn5", ref.diode_n, "PB", "NB", "VSS", "VSS", "NB copy feeding the PB diode"))
    out.append(mos("mp5", ref.source, "PB", "PB", "VDD", "VDD", "diode, sets PB"))

    # start-up
    # While the core draws nothing, msu pulls rs up and mstart lifts rb1; once the core runs, msense holds rs low.
    out.append(mos("mp6", ref.sense_source, "ns", "PC", "VDD", "VDD", "core copy feeding the start-up sense diode"))
    out.append(mos("mn6", ref.sense_diode, "ns", "ns", "VSS", "VSS", "start-up sense diode"))
    out.append(mos("msu", ref.pullup, "rs", "VSS", "VDD", "VDD", "start-up pull-up"))
    out.append(mos("msense", ref.sense, "rs", "ns", "VSS", "VSS", "start-up sense"))
    out.append(mos("mstart", ref.start, "VDD", "rs", "rb1", "VSS", "start-up device, lifts rb1"))

    # beta multiplier for R_s of the Vs servo
    out.append(mos("mbp1", BETA_P, "PBB", "PBB", "VDD", "VDD", "beta multiplier diode"))
    out.append(mos("mbp2", BETA_P, "NBI", "PBB", "VDD", "VDD", "beta multiplier copy"))
    out.append(mos("mbn1", ref.diode_n, "NBI", "NBI", "VSS", "VSS", "beta multiplier 1x"))
    wide = Size(ref.diode_n.model, ref.diode_n.w, ref.diode_n.l, ref.diode_n.series, ref.beta_ratio)
    out.append(mos("mbn2", wide, "PBB", "NBI", "rbt", "VSS", f"beta multiplier {ref.beta_ratio}x"))
    out.append(resistor("rbt", ref.beta_resistor, "rbt", "VSS", "beta multiplier resistor", segments=ref.beta_segments))
    out.append(mos("mbp3", BETA_P, "NBB", "PBB", "VDD", "VDD", "beta copy feeding the NBB diode"))
    out.append(mos("mbn3", ref.diode_n, "NBB", "NBB", "VSS", "VSS", "diode, sets NBB"))
    out.append(mos("mbsu", ref.beta_pullup, "rsb", "NBI", "VDD", "VDD", "beta start-up pull-up"))
    out.append(mos("mbsense", ref.beta_sense, "rsb", "NBI", "VSS", "VSS", "beta start-up sense"))
    out.append(mos("mbstart", ref.beta_start, "PBB", "rsb", "VSS", "VSS", "beta start-up device"))
    return out


def copies(size, count):
    """count units of size in parallel."""
    return Size(size.model, size.w, size.l, size.series, size.parallel * count)


def conveyor_devices(cell=FIRST_CONVEYOR, sizing=FIRST):
    """Every device of the conveyor's top level: bias lines, class AB stages, Z copies, both feedbacks."""
    c = cell
    out = [instance("ref", REFERENCE, ["VDD", "VSS", "PB", "NB", "NBB"], "bias reference"),
           instance("ddt", CELL, DDT_PORTS, "transconductor, mirrors, Vs servo and trim DAC")]

    # bias lines
    out.append(mos("micm", c.vcm_source, "VCM", "PB", "VDD", "VDD", "feeds the VCM replica"))
    out.append(mos("mcm", c.vcm_replica, "VCM", "VCM", "VSS", "VSS", "VCM replica of M1"))
    out.append(mos("micn", c.vcn_source, "VCN", "PB", "VDD", "VDD", "feeds the VCN diode"))
    out.append(mos("mcn", c.vcn_diode, "VCN", "VCN", "VSS", "VSS", "VCN diode, n cascode gates"))
    out.append(mos("micp", copies(UNIT_N, c.vcp_sinks), "VCP", "NB", "VSS", "VSS", "draws the VCP diode"))
    out.append(mos("mcp", c.vcp_diode, "VCP", "VCP", "VDD", "VDD", "VCP diode, p cascode gates"))
    out.append(mos("mibb", UNIT_N, "pbb", "NBB", "VSS", "VSS", "beta current out of the multiplier"))
    out.append(mos("mpbb", BETA_P, "pbb", "pbb", "VDD", "VDD", "diode of the beta current"))
    out.append(mos("miref", BETA_P, "IREF", "pbb", "VDD", "VDD", "feeds the Vs servo"))

    # class AB bias: the n stack sets VBN, the p stack VBP
    out.append(mos("mipt", UNIT_N, "PT", "NB", "VSS", "VSS", "draws the top-source diode"))
    out.append(mos("mpt", c.top, "PT", "PT", "VDD", "VDD", "top-source diode"))
    out.append(mos("minb", UNIT_P, "NT", "PB", "VDD", "VDD", "feeds the bottom-sink diode"))
    out.append(mos("mnb", c.bottom, "NT", "NT", "VSS", "VSS", "bottom-sink diode"))
    # feed the n stack from the top-source line, whose low VDSAT leaves it saturated at ss 1.4 V -20 C
    out.append(mos("mivbn", c.top, "VBN", "PT", "VDD", "VDD", "feeds the n stack"))
    out.append(mos("m23n", c.stack_n or c.floating_n, "VBN", "VBN", "nmid", "VSS", "n stack, replica of the floating nMOS"))
    out.append(mos("m24", Size(c.output_n.model, c.output_n.w, c.output_n.l), "nmid", "nmid", "VSS", "VSS",
                   "n stack, replica of one output nMOS finger"))
    out.append(mos("m22", Size(c.output_p.model, c.output_p.w, c.output_p.l), "pmid", "pmid", "VDD", "VDD",
                   "p stack, replica of one output pMOS finger"))
    # wells at the sources of the floating pMOS and its replica, so that neither carries a body effect
    out.append(mos("m23p", c.stack_p or c.floating_p, "VBP", "VBP", "pmid", "pmid", "p stack, replica of the floating pMOS"))
    out.append(mos("mivbp", UNIT_N, "VBP", "NB", "VSS", "VSS", "draws the p stack"))

    # class AB stages: F drives X1, E drives X2, each Z copy 1:1
    for side, low, high, x, z in (("1", "F", "FT", "X1", "Z1"), ("2", "E", "ET", "X2", "Z2")):
        out.append(mos(f"mt{side}", copies(c.top, c.top_fingers), high, "PT", "VDD", "VDD", f"top source of {high}"))
        out.append(mos(f"mb{side}", copies(c.bottom, c.top_fingers), low, "NT", "VSS", "VSS", f"bottom sink of {low}"))
        out.append(mos(f"mfn{side}", c.floating_n, high, "VBN", low, "VSS", f"floating nMOS, {high} to {low}"))
        out.append(mos(f"mfp{side}", c.floating_p, low, "VBP", high, high, f"floating pMOS, {high} to {low}"))
        out.append(mos(f"mop{side}", c.output_p, x, high, "VDD", "VDD", f"output pMOS of {x}"))
        out.append(mos(f"mon{side}", c.output_n, x, low, "VSS", "VSS", f"output nMOS of {x}"))
        out.append(mos(f"mzp{side}", c.output_p, z, high, "VDD", "VDD", f"Z copy pMOS of {z}"))
        out.append(mos(f"mzn{side}", c.output_n, z, low, "VSS", "VSS", f"Z copy nMOS of {z}"))
        out.append(capacitor(f"cc{side}", c.miller, x, f"cz{side}", f"Miller capacitor of {x}"))
        out.append(resistor(f"rc{side}", c.miller_resistor, f"cz{side}", low, f"zero of the Miller capacitor of {x}"))

    # X common-mode feedback: sensed by resistors, an integrating pair, equal pMOS injectors into E and F
    out.append(resistor("rx1", c.sense, "X1", "xs", "senses X1"))
    out.append(resistor("rx2", c.sense, "X2", "xs", "senses X2"))
    if c.sense_bypass:
        out.append(capacitor("cx1", c.sense_bypass, "X1", "xs", "bypass of rx1, against the sense node's pole"))
        out.append(capacitor("cx2", c.sense_bypass, "X2", "xs", "bypass of rx2"))
    # draw the tail from a wide diode of its own, whose low VDSAT keeps the tail saturated under the pair
    out.append(mos("miqn", UNIT_P, "QN", "PB", "VDD", "VDD", "feeds the tail diode"))
    out.append(mos("mqn", c.x_tail_unit, "QN", "QN", "VSS", "VSS", "tail diode of the X common-mode pair"))
    out.append(mos("mqt", copies(c.x_tail_unit, c.x_tail), "qt", "QN", "VSS", "VSS", "tail of the X common-mode pair"))
    out.append(mos("mq1", c.x_pair, "xo", "xs", "qt", "VSS", "X common-mode pair, sense side"))
    out.append(mos("mq2", c.x_pair, "qd", "VCM", "qt", "VSS", "X common-mode pair, VCM side"))
    out.append(mos("mqd", c.x_load, "qd", "qd", "VDD", "VDD", "pair load, diode"))
    out.append(mos("mqo", c.x_load, "xo", "qd", "VDD", "VDD", "pair load, copy"))
    out.append(resistor("rxz", c.x_zero, "VDD", "xz", "zero of the X common-mode loop"))
    out.append(capacitor("cxo", c.x_capacitor, "xz", "xo", "integrating capacitor of the X common-mode loop"))
    out.append(mos("mie", c.x_injector, "E", "xo", "VDD", "VDD", "injects into E"))
    out.append(mos("mif", c.x_injector, "F", "xo", "VDD", "VDD", "injects into F"))
    out.append(mos("mse", c.x_sink, "E", "NB", "VSS", "VSS", "standing sink of E"))
    out.append(mos("msf", c.x_sink, "F", "NB", "VSS", "VSS", "standing sink of F"))

    # Z common-mode feedback: a pair per Z against VCM, equal currents into Z1 and Z2
    for side in "12":
        out.append(mos(f"mzt{side}", c.z_tail, f"zt{side}", "NB", "VSS", "VSS", f"tail of the Z{side} pair"))
        out.append(mos(f"mza{side}", c.z_pair, "zpz", f"Z{side}", f"zt{side}", "VSS", f"Z{side} pair, Z side"))
        out.append(mos(f"mzb{side}", c.z_pair, "zpv", "VCM", f"zt{side}", "VSS", f"Z{side} pair, VCM side"))
    out.append(mos("mzdz", copies(c.z_load, 2), "zpz", "zpz", "VDD", "VDD", "Z-side diode"))
    out.append(mos("mzdv", copies(c.z_load, 2), "zpv", "zpv", "VDD", "VDD", "VCM-side diode"))
    out.append(mos("mzpn", copies(c.z_load, 2), "znb", "zpz", "VDD", "VDD", "Z-side copy into the n diode"))
    out.append(mos("mznd", copies(c.z_sink, 2), "znb", "znb", "VSS", "VSS", "n diode"))
    for side in "12":
        out.append(mos(f"mzu{side}", c.z_load, f"Z{side}", "zpv", "VDD", "VDD", f"sources into Z{side}"))
        out.append(mos(f"mzd{side}", c.z_sink, f"Z{side}", "znb", "VSS", "VSS", f"draws from Z{side}"))
    return out


def netlist(sizing=FIRST, cell=FIRST_CONVEYOR, ref=FIRST_REFERENCE):
    """The conveyor: the transconductor and the reference as subcircuits under fdccii."""
    parts = [trim_array(), ddt_netlist(sizing),
             render("subckt.spice.j2", cell=REFERENCE, ports=["VDD", "VSS", "PB", "NB", "NBB"],
                    about="bias reference with start-up, and a beta multiplier for R_s", devices=reference_devices(ref)),
             render("subckt.spice.j2", cell=CONVEYOR, ports=list(PORTS),
                    about="fully differential second-generation current conveyor with its 5-bit trim",
                    devices=conveyor_devices(cell, sizing))]
    return "".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the conveyor's SPICE netlist.")
    parser.add_argument("--out", default="build/spice/fdccii.spice")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(netlist())
    print(f"{out}: {CONVEYOR} with {CELL} and {REFERENCE}")


if __name__ == "__main__":
    main()
