"""Device mismatch from the kit's models"""
import copy
import functools
import math
import numbers
import re
from pathlib import Path

from noalay.tech.sky130.layers import kit_file

MODEL_FOLDER = ("sky130A", "libs.tech", "combined", "continuous")
GLOBAL_FILE = "models_global.spice"
FET_FILE = "models_fet.spice"
RESISTOR_FILE = "models_resistors.spice"
PREFIX = "sky130_fd_pr__"
NUMBER = r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# device -> the matching constant its VT mismatch is drawn from
VT_CONSTANTS = {
    "nfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt",
    "nfet_03v3_nvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat",
}
NATIVE = "nfet_03v3_nvt"
RESISTOR = "res_xhigh_po"
RESISTOR_CONSTANT = "sw_mm_sky130_fd_pr__res_xhigh_po"

# delvto = {offset + scale*swx_vth*(a*b/w + c) + d/w}, spaces removed
NATIVE_DELVTO = re.compile(
    rf"\{{[-+]?{NUMBER}\+(?P<scale>{NUMBER})\*swx_vth\*"
    rf"\((?P<first>{NUMBER})(?:\*(?P<second>{NUMBER}))?/w\+(?P<constant>{NUMBER})\)"
    rf"[-+]{NUMBER}/w\}}")


class MismatchError(ValueError):
    """The kit's models give no usable mismatch figure, or a device size is out of range."""


def vt_term(constant):
    # The sigma returned holds for mismatch_factor = 1 and MC_MM_SWITCH = 1. The kit's library
    # sets MC_MM_SWITCH = 0 in every corner, so a deck must set it to 1 to see this mismatch.
    return f"{constant}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"


def read_model(folder, name):
    path = folder / name
    try:
        return path, path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise MismatchError(f"{path}: cannot read the model file ({error.strerror or error})") from None


def matching_constant(text, path, name):
    values = re.findall(rf"^(?:\+|\.param)\s*{re.escape(name)}\s*=\s*([^\s;]*)", text, re.M)
    if not values:
        raise MismatchError(f"{path}: no matching constant {name}")
    if len(values) > 1:
        raise MismatchError(f"{path}: matching constant {name} is set {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise MismatchError(f"{path}: matching constant {name} = {values[0]!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise MismatchError(f"{path}: matching constant {name} = {values[0]!r} is not a positive number")
    return value


def subckt_lines(text, path, device):
    """Statement lines of one subcircuit, without comments or spaces."""
    found = re.search(rf"^\.subckt\s+{PREFIX}{device}\s(.*?)^\.ends\b", text, re.S | re.M)
    if not found:
        raise MismatchError(f"{path}: no subcircuit {PREFIX}{device}")
    lines = (line.split(";")[0] for line in found.group(1).splitlines())
    return [re.sub(r"\s+", "", line) for line in lines if not line.lstrip().startswith("*")]


def parameter(lines, path, device, name):
    values = [line.split("=", 1)[1] for line in lines if line.startswith(f"+{name}=")]
    if len(values) != 1:
        raise MismatchError(f"{path}: {PREFIX}{device} sets {name} {len(values)} times, expected once")
    return values[0]


def check_added_term(expression, term, path, device, name):
    """The term must appear once, added at the top level of the braced expression."""
    at = expression.find(term)
    end = at + len(term)
    depth = expression[:at].count("(") - expression[:at].count(")")
    plain = (expression.count(term) == 1 and expression.startswith("{") and expression.endswith("}")
             and depth == 0 and expression[at - 1] in "{+" and expression[end] in "+}")
    if not plain:
        raise MismatchError(f"{path}: {PREFIX}{device} {name} does not add the term {term} once")


def vt_constants(fet_path, fet_text, device, avt):
    lines = subckt_lines(fet_text, fet_path, device)
    constant = VT_CONSTANTS[device]
    uses = [line for line in lines if constant in line]
    if len(uses) != 1:
        raise MismatchError(f"{fet_path}: {PREFIX}{device} uses {constant} on {len(uses)} lines, expected one")

    # lvt devices add the term to delvto itself
    if device != NATIVE:
        check_added_term(parameter(lines, fet_path, device, "delvto"), vt_term(constant), fet_path, device, "delvto")
        return {"avt": avt}

    # the native adds it to swx_vth, which delvto scales by a width term
    check_added_term(parameter(lines, fet_path, device, "swx_vth"), vt_term(constant), fet_path, device, "swx_vth")
    delvto = parameter(lines, fet_path, device, "delvto")
    shape = NATIVE_DELVTO.fullmatch(delvto)
    if not shape:
        raise MismatchError(f"{fet_path}: {PREFIX}{device} delvto {delvto!r} is not of the form "
                            "{offset+scale*swx_vth*(a/w+c)+d/w}")
    first = float(shape["first"])
    second = float(shape["second"]) if shape["second"] else 1.0
    return {"avt": avt, "scale": float(shape["scale"]),
            "width_coefficient": first * second, "width_constant": float(shape["constant"])}


def resistor_constants(path, text, arel):
    lines = subckt_lines(text, path, RESISTOR)
    rbody = parameter(lines, path, RESISTOR, "rbody")
    term = f"{RESISTOR_CONSTANT}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult)"
    if rbody != f"{{rbody0*(1+{term})}}":
        raise MismatchError(f"{path}: {PREFIX}{RESISTOR} rbody {rbody!r} is not rbody0*(1+{term})")
    return {"arel": arel}


@functools.lru_cache(maxsize=None)
def read_constants(folder):
    folder = Path(folder)
    global_path, global_text = read_model(folder, GLOBAL_FILE)
    fet_path, fet_text = read_model(folder, FET_FILE)
    resistor_path, resistor_text = read_model(folder, RESISTOR_FILE)

    found = {}
    for device, constant in VT_CONSTANTS.items():
        avt = matching_constant(global_text, global_path, constant)
        found[device] = vt_constants(fet_path, fet_text, device, avt)
    arel = matching_constant(global_text, global_path, RESISTOR_CONSTANT)
    found[RESISTOR] = resistor_constants(resistor_path, resistor_text, arel)
    return found


def constants(pdk_root=None):
    """Matching figures per device: avt in V um, arel as a relative sigma times um."""
    folder = kit_file(MODEL_FOLDER) if pdk_root is None else Path(pdk_root, *MODEL_FOLDER)
    return copy.deepcopy(read_constants(str(folder)))


def check_size(w, l, count):
    for name, value in (("w", w), ("l", l)):
        if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
            raise MismatchError(f"{name} = {value!r} um: must be a positive finite size")
    if not (isinstance(count, numbers.Integral) and count >= 1):
        raise MismatchError(f"count = {count!r}: must be a whole number of fingers, at least 1")


def sigma_vt(device, w, l, count=1, pdk_root=None):
    """Sigma of VT in volts of one device of count fingers of w x l um."""
    if device not in VT_CONSTANTS:
        raise MismatchError(f"device {device!r}: VT mismatch is read only for {', '.join(VT_CONSTANTS)}")
    check_size(w, l, count)
    figures = constants(pdk_root)[device]

    # Parallel and series fingers are both taken as one gate of area w l count, the usual approximation.
    sigma = figures["avt"] / math.sqrt(w * l * count)
    if device == NATIVE:
        sigma *= figures["scale"] * (figures["width_coefficient"] / w + figures["width_constant"])
    return sigma


def sigma_resistor(w, l, count=1, pdk_root=None):
    """Relative sigma of the body of a res_xhigh_po of count segments of w x l um."""
    check_size(w, l, count)
    return constants(pdk_root)[RESISTOR]["arel"] / math.sqrt(w * l * count)
