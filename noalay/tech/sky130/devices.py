"""MOS devices the project draws, and the model-size rules every template checks before drawing.

Size limits are read from the kit's model files under PDK_ROOT, never typed in here:
the lvt devices from the continuous library, the native device from its discrete bins.
"""
import functools
import math
import numbers
import re
from pathlib import Path

from .layers import KitError, kit_file

DEVICES = {
    "nfet_01v8_lvt": dict(subckt="sky130_fd_pr__nfet_01v8_lvt", polarity="n", thick_oxide=False),
    "pfet_01v8_lvt": dict(subckt="sky130_fd_pr__pfet_01v8_lvt", polarity="p", thick_oxide=False),
    "nfet_03v3_nvt": dict(subckt="sky130_fd_pr__nfet_03v3_nvt", polarity="n", thick_oxide=True),
}

GRID_NM = 5  # manufacturing grid
SIGNAL_L_MIN_NM = 350  # project rule: no signal-path device shorter than 0.35 um

CONTINUOUS_FILE = ("sky130A", "libs.tech", "combined", "continuous", "models_fet.spice")
# Native bins are read from the discrete tt model, not the continuous one (which takes any W 0.42-101, L 0.5-0.908 um): the README of the kit's combined models says micro-binned models are accurate only at the characterised sizes.
NATIVE_FILE = ("sky130A", "libs.ref", "sky130_fd_pr", "spice", "sky130_fd_pr__nfet_03v3_nvt__tt.corner.spice")
NATIVE_CARD = re.compile(r"sky130_fd_pr__nfet_03v3_nvt__model\.\d+$", re.I)
LIMIT_WORDS = ("lmin", "lmax", "wmin", "wmax")


class DeviceRuleError(ValueError):
    """A device size the kit cannot model or the project does not allow."""


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise KitError(f"cannot read the kit's model file {path}: {err}") from None


def model_cards(lines, where):
    """[(model name, {lmin, lmax, wmin, wmax} in nm)] from the .model cards (with '+' continuations) in lines."""
    cards, card = [], None
    for line in lines + [""]:
        if card is not None and line.startswith("+"):
            card[1] += " " + line[1:]
            continue
        if card is not None and line.startswith("*"):
            continue  # a comment may sit between continuation lines
        if card is not None:
            cards.append(card)
            card = None
        if line.lower().startswith(".model"):
            card = [line.split()[1] if len(line.split()) > 1 else "", line]
    parsed = []
    for name, text in cards:
        found = dict(re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)", text, re.I))
        found = {k.lower(): v for k, v in found.items()}
        if set(found) != set(LIMIT_WORDS):
            raise KitError(f"{where}: model card {name!r} lacks {sorted(set(LIMIT_WORDS) - set(found))}")
        try:
            parsed.append((name, {k: round(float(v) * 1e9, 3) for k, v in found.items()}))
        except ValueError:
            raise KitError(f"{where}: model card {name!r} has an unreadable size limit") from None
    return parsed


@functools.lru_cache(maxsize=None)
def continuous_bins(path, subckt):
    """(lmin, lmax, wmin, wmax) in nm of every model bin inside one subckt of the continuous library."""
    lines = read_text(path).splitlines()
    starts = [i for i, s in enumerate(lines) if s.split()[:2] == [".subckt", subckt]]
    ends = [i for i, s in enumerate(lines) if s.split()[:2] == [".ends", subckt]]
    if len(starts) != 1 or not ends or ends[0] < starts[0]:
        raise KitError(f"{path}: no single '.subckt {subckt}' ... '.ends' block")
    cards = model_cards(lines[starts[0] + 1:ends[0]], f"{path} ({subckt})")
    if not cards:
        raise KitError(f"{path}: no model card with lmin/lmax/wmin/wmax in subckt {subckt}")
    return tuple((c["lmin"], c["lmax"], c["wmin"], c["wmax"]) for _, c in cards)


@functools.lru_cache(maxsize=None)
def discrete_bins(path):
    """(w_nm, l_nm) bin centres, rounded to 10 nm, of the native's discrete model and the files it includes."""
    text = read_text(path)
    lines = text.splitlines()
    for inc in re.findall(r'^\.include\s+"?([^"\s]+)"?', text, re.M | re.I):
        lines += read_text(Path(path).parent / inc).splitlines()
    cards = [c for name, c in model_cards(lines, str(path)) if NATIVE_CARD.match(name)]
    if not cards:
        raise KitError(f"{path}: no '.model sky130_fd_pr__nfet_03v3_nvt__model.N' card parsed")
    stated = re.search(r"Number of bins:\s*(\d+)", text)
    if stated and int(stated.group(1)) != len(cards):
        raise KitError(f"{path}: states {stated.group(1)} bins, {len(cards)} model cards parsed")
    bins = frozenset((10 * round((c["wmin"] + c["wmax"]) / 20), 10 * round((c["lmin"] + c["lmax"]) / 20))
                     for c in cards)
    if len(bins) != len(cards):
        raise KitError(f"{path}: {len(cards)} model cards give only {len(bins)} distinct bins")
    return bins


def native_bins(kit="sky130"):
    """The set of (w_nm, l_nm) characterised bins of nfet_03v3_nvt, read from the kit."""
    return discrete_bins(kit_file(NATIVE_FILE, kit))


def lvt_bins(device, kit="sky130"):
    return continuous_bins(kit_file(CONTINUOUS_FILE, kit), DEVICES[device]["subckt"])


def size_nm(device, name, value):
    """A size in um as an integer number of nm on the manufacturing grid."""
    if value is None:
        raise DeviceRuleError(f"{device}: {name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise DeviceRuleError(f"{device}: {name} = {value!r} is not a number in um")
    if not math.isfinite(value) or value <= 0:
        raise DeviceRuleError(f"{device}: {name} = {value} um is not a positive finite size")
    nm = value * 1000
    if abs(nm - round(nm)) > 1e-6 or round(nm) % GRID_NM:
        raise DeviceRuleError(f"{device}: {name} = {value} um is off the {GRID_NM} nm manufacturing grid")
    return int(round(nm))


def um(nm):
    return f"{nm / 1000:g}"


def too_narrow(cell, w_nm, limit_nm, reason):
    """The one refusal of a too-narrow W: the cell's name, the value and the limit in um."""
    return DeviceRuleError(f"{cell}: W = {um(w_nm)} um is under {um(limit_nm)} um, {reason}")


def check_mos(device, w, l, nf=1, kit="sky130", signal=True, cell=None):
    """Per-finger width w and length l in um; returns dict(w_nm, l_nm, nf) or raises DeviceRuleError.

    A refusal names cell when it is given, else the device.
    """
    if kit != "sky130":
        raise DeviceRuleError(f"kit {kit!r}: only sky130 devices are modelled here")
    if device not in DEVICES:
        raise DeviceRuleError(f"device {device!r} is not one of {sorted(DEVICES)}")
    if isinstance(nf, bool) or not isinstance(nf, numbers.Integral) or nf < 1:
        raise DeviceRuleError(f"{device}: nf = {nf!r} is not a positive integer number of fingers")
    if not isinstance(signal, bool):
        raise DeviceRuleError(f"{device}: signal = {signal!r} is not True or False")
    w_nm, l_nm = size_nm(device, "W", w), size_nm(device, "L", l)

    if device == "nfet_03v3_nvt":
        bins = native_bins(kit)
        if (w_nm, l_nm) not in bins:
            listed = ", ".join(f"{um(bw)}/{um(bl)}" for bw, bl in sorted(bins, key=lambda b: (b[1], b[0])))
            raise DeviceRuleError(f"{device}: finger W/L = {um(w_nm)}/{um(l_nm)} um is not one of the kit's "
                                  f"characterised bins (W/L um: {listed})")
    else:
        # ngspice 45 picks the bin from the instance's total w but the model runs per finger, so the per-finger W is checked
        bins = lvt_bins(device, kit)
        w_min, w_max = min(b[2] for b in bins), max(b[3] for b in bins)
        l_min, l_max = min(b[0] for b in bins), max(b[1] for b in bins)
        if w_nm < w_min:
            raise too_narrow(cell or device, w_nm, w_min, f"the kit's smallest modelled width of {device}")
        if w_nm > w_max:
            raise DeviceRuleError(f"{device}: W = {um(w_nm)} um is over the kit's largest modelled width {um(w_max)} um")
        if l_nm < l_min:
            raise DeviceRuleError(f"{device}: L = {um(l_nm)} um is under the kit's smallest modelled length {um(l_min)} um")
        if l_nm > l_max:
            raise DeviceRuleError(f"{device}: L = {um(l_nm)} um is over the kit's largest modelled length {um(l_max)} um")
        if not any(b[0] <= l_nm <= b[1] and b[2] <= w_nm <= b[3] for b in bins):
            raise DeviceRuleError(f"{device}: W/L = {um(w_nm)}/{um(l_nm)} um falls in no model bin of the kit")
    if signal and l_nm < SIGNAL_L_MIN_NM:
        raise DeviceRuleError(f"{device}: L = {um(l_nm)} um is under {um(SIGNAL_L_MIN_NM)} um, "
                              f"the project's shortest length for a signal-path device (signal=True)")
    return dict(w_nm=w_nm, l_nm=l_nm, nf=int(nf))
