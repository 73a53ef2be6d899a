"""GDS layer map, read from the kit's own Magic technology file under PDK_ROOT.

Each laygo2 layer [name, purpose] maps to one CIF layer of the kit's 'calma NAME LAYER DATATYPE'
lines (sky130A.tech, cifinput section), so no layer number is typed in here.
"""
import functools
import os
import re
from pathlib import Path

# laygo2 [name, purpose] -> the CIF layer name in the kit's Magic technology file.
CIF_NAMES = {
    ("nwell", "drawing"): "NWELL", ("nwell", "label"): "WELLTXT", ("nwell", "pin"): "WELLPIN",
    ("diff", "drawing"): "DIFF", ("tap", "drawing"): "TAP",
    ("poly", "drawing"): "POLY", ("poly", "label"): "POLYTXT", ("poly", "pin"): "POLYPIN",
    ("licon1", "drawing"): "CONT", ("npc", "drawing"): "NPC",
    ("nsdm", "drawing"): "NSDM", ("psdm", "drawing"): "PSDM",
    ("lvtn", "drawing"): "LVTN", ("hvi", "drawing"): "HVI", ("hvntm", "drawing"): "HVNTM",
    ("areaid_lvid", "drawing"): "LVID",
    ("li1", "drawing"): "LI", ("li1", "label"): "LITXT", ("li1", "pin"): "LIPIN",
    ("mcon", "drawing"): "MCON",
    ("met1", "drawing"): "MET1", ("met1", "label"): "MET1TXT", ("met1", "pin"): "MET1PIN",
    ("via", "drawing"): "VIA1",
    ("met2", "drawing"): "MET2", ("met2", "label"): "MET2TXT", ("met2", "pin"): "MET2PIN",
    ("via2", "drawing"): "VIA2",
    ("met3", "drawing"): "MET3", ("met3", "label"): "MET3TXT", ("met3", "pin"): "MET3PIN",
    ("poly", "res"): "POLYRES", ("urpm", "drawing"): "URPM",
}


class KitError(RuntimeError):
    """The kit's files are missing or do not say what the layer map needs."""


def kit_file(parts, kit="sky130"):
    """A file of the kit under PDK_ROOT; the one place that knows the kit and where it lies."""
    if kit != "sky130":
        raise KitError(f"kit {kit!r}: only sky130 (sky130A under PDK_ROOT) is supported")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: layers and device limits are read from the kit's files")
    return Path(root, *parts)


def tech_file(kit="sky130"):
    return kit_file(("sky130A", "libs.tech", "magic", "sky130A.tech"), kit)


def parse_calma(text):
    """CIF name -> (layer, datatype) from the 'calma' lines of a Magic cifinput section."""
    found = {}
    section = re.search(r"^cifinput\b(.*?)^end\b", text, re.S | re.M)
    if not section:
        raise KitError("no cifinput section in the Magic technology file")
    for line in section.group(1).splitlines():
        words = line.split()
        if words[:1] == ["calma"]:
            if len(words) < 4 or not (words[2].isdigit() and words[3].isdigit()):
                raise KitError(f"unreadable calma line: {line.strip()!r}")
            found.setdefault(words[1], (int(words[2]), int(words[3])))
    return found


@functools.lru_cache(maxsize=None)
def layer_map(kit="sky130"):
    """laygo2 [name, purpose] -> (GDS layer, datatype), for every layer the project draws."""
    path = tech_file(kit)
    if not path.is_file():
        raise KitError(f"{path}: the kit's Magic technology file is missing")
    calma = parse_calma(path.read_text())
    missing = sorted({cif for cif in CIF_NAMES.values() if cif not in calma})
    if missing:
        raise KitError(f"{path}: no calma line for {', '.join(missing)}")
    return {key: calma[cif] for key, cif in CIF_NAMES.items()}


def gds_layer(name, purpose="drawing", kit="sky130"):
    try:
        return layer_map(kit)[(name, purpose)]
    except KeyError:
        raise KitError(f"layer {name}/{purpose} is not in the project's layer map") from None
