"""Transconductor sizes"""
from dataclasses import dataclass

CELL = "ddt"

# DDT inputs: (device, gate, drain side), after the paper's Eqs. 7 to 16
DDT_GATES = {
    "m1": ("Y2", "e"), "m2": ("Y1", "f"), "m3": ("X2", "f"), "m4": ("X1", "e"),
    "m5": ("b", "e"), "m6": ("a", "f"), "m7": ("c", "e"), "m8": ("d", "f"),
}

# bias pairs: follower, sink, input, shifted node
PAIRS = {
    "y1": ("m9", "m13", "Y1", "b"),
    "x1": ("m10", "m14", "X1", "d"),
    "y2": ("m11", "m15", "Y2", "a"),
    "x2": ("m12", "m16", "X2", "c"),
}


@dataclass(frozen=True)
class Mirror:
    """One half's load mirror: its devices and the nodes it joins."""
    diode: str
    copy: str
    diode_cascode: str
    copy_cascode: str
    upper: str           # composite shift, nearer the gate
    lower: str
    gate: str            # the mirror's gate when the composite shift is drawn
    diode_node: str      # the top of the diode side's DDT cascode
    output: str          # the port the copy drives
    diode_side: str      # the DDT drain side the diode takes
    output_side: str

    def source(self, name):
        """The degenerated source node of a load device."""
        return f"s{name[1:]}"


# half a takes Ie_a and copies it into F, half b takes If_b and copies it into E
MIRRORS = {
    "a": Mirror("m19", "m18", "mc19", "mc18", "m20", "m21", "cma", "ea", "F", "e", "f"),
    "b": Mirror("m37", "m17", "mc37", "mc17", "m38", "m39", "cmb", "fb", "E", "f", "e"),
}


@dataclass(frozen=True)
class Size:
    model: str
    w: float
    l: float
    series: int = 1
    parallel: int = 1


@dataclass(frozen=True)
class Resistor:
    model: str
    w: float
    l: float


@dataclass
class Sizing:
    ddt: Size = Size("nfet_01v8_lvt", 3, 8)
    cascode_n: Size = Size("nfet_01v8_lvt", 16, 1)
    load: Size = Size("pfet_01v8_lvt", 50, 2)
    cascode_p: Size = Size("pfet_01v8_lvt", 20, 0.5)
    degeneration: Resistor = Resistor("res_xhigh_po_5p73", 5.73, 30)
    native: Size = Size("nfet_03v3_nvt", 4, 0.5, series=32)
    composite: Size = None
    amplifier_n: Size = Size("nfet_01v8_lvt", 2, 2)
    amplifier_p: Size = Size("pfet_01v8_lvt", 2, 2)
    servo_p: Size = Size("pfet_01v8_lvt", 2, 1)
    shift_resistor: Resistor = Resistor("res_xhigh_po_0p69", 0.69, 21)
    iref: float = 2e-6
    load_well_at_source: bool = True


FIRST = Sizing()
