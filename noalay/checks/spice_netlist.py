"""Cell SPICE reader"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
MOS_PREFIXES = (KIT_PREFIX + "nfet_", KIT_PREFIX + "pfet_")
MOS_KEYS = {"w", "l", "m", "nf", "sa", "sb"}
PARAM = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


class SpiceError(ValueError):
    """A SPICE file or line the reader cannot read."""


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    params: dict = field(hash=False)
    line: int = 0


@dataclass(frozen=True)
class Transistor:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float
    l: float
    m: int
    sa: float = None
    sb: float = None

    @property
    def dummy(self):
        return self.d == self.g == self.s

    @property
    def terminals(self):
        """Gate net and the unordered source/drain pair, as a layout sees them."""
        return self.g, tuple(sorted((self.d, self.s)))


@dataclass
class Subckt:
    name: str
    ports: tuple
    instances: list


def logical_lines(text, where):
    """(line number, text) with '+' continuations joined and comment lines dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SpiceError(f"{where}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def parse_instance(number, words, where):
    """An X line: nodes, then the model, then only key=value words."""
    positional = []
    for word in words[1:]:
        if "=" in word:
            break
        positional.append(word)
    params = {}
    for word in words[1 + len(positional):]:
        match = PARAM.match(word)
        if not match:
            raise SpiceError(f"{where}:{number}: {word!r} is not a key=value word")
        key = match.group(1).lower()
        if key in params:
            raise SpiceError(f"{where}:{number}: {key} given twice")
        params[key] = match.group(2)
    if len(positional) < 2:
        raise SpiceError(f"{where}:{number}: an instance needs nodes and a model")

    # A cut line leaves a node where the model was, and a subcircuit call could hide a transistor,
    # so every model must be one of the kit's devices.
    if not positional[-1].lower().startswith(KIT_PREFIX):
        raise SpiceError(f"{where}:{number}: model {positional[-1]} is not a {KIT_PREFIX} device")
    return Instance(words[0], tuple(positional[:-1]), positional[-1], params, number)


def read_subckt(path, cell=None):
    """The file's one .subckt, which must be named cell when cell is given."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"{path}: cannot be read ({error})") from None

    found, open_subckt, names = [], None, set()
    for number, line in logical_lines(text, path):
        words = line.split()
        head = words[0].lower()

        # open a subcircuit
        if head == ".subckt":
            if open_subckt is not None or found:
                raise SpiceError(f"{path}:{number}: a second .subckt; exactly one is read")
            ports = tuple(words[2:])
            if len(words) < 2 or any("=" in p for p in ports) or len(set(ports)) != len(ports):
                raise SpiceError(f"{path}:{number}: {line!r} is not a .subckt NAME PORTS line")
            open_subckt = Subckt(words[1], ports, [])

        # close it
        elif head == ".ends":
            if open_subckt is None or words[1:] not in ([], [open_subckt.name]):
                raise SpiceError(f"{path}:{number}: {line!r} closes no open .subckt")
            found.append(open_subckt)
            open_subckt = None

        # read an instance
        elif head.startswith("x") and open_subckt is not None:
            instance = parse_instance(number, words, path)
            if instance.name.lower() in names:
                raise SpiceError(f"{path}:{number}: instance {instance.name} given twice")
            names.add(instance.name.lower())
            open_subckt.instances.append(instance)

        else:
            raise SpiceError(f"{path}:{number}: {line!r} cannot be read")

    if open_subckt is not None or len(found) != 1:
        raise SpiceError(f"{path}: needs exactly one closed .subckt")
    if cell is not None and found[0].name != cell:
        raise SpiceError(f"{path}: the .subckt is {found[0].name}, not {cell}")
    return found[0]


def positive_number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) and value > 0 else None


def transistors(subckt, where=""):
    """The MOS instances of a subcircuit; a MOS line missing W, L or its count, or with more, fails."""
    found = []
    for inst in subckt.instances:
        if not inst.model.lower().startswith(MOS_PREFIXES):
            continue
        at = f"{where}:{inst.line}: {inst.name}"
        if len(inst.nodes) != 4:
            raise SpiceError(f"{at}: a MOS instance needs the nodes d g s b, found {len(inst.nodes)}")

        # Any other key (mult, ad, as) would change the gates or the context drawn, so it is refused.
        extra = sorted(set(inst.params) - MOS_KEYS)
        if extra:
            raise SpiceError(f"{at}: MOS keys {', '.join(extra)} are not read; only W, L, m, nf=1, sa and sb")
        w, l = positive_number(inst.params.get("w", "")), positive_number(inst.params.get("l", ""))
        if w is None or l is None:
            raise SpiceError(f"{at}: a MOS instance needs a positive W and L")

        # read the count: m gates, or one gate a line with nf=1
        m = inst.params.get("m", "1" if "nf" in inst.params else "")
        if not re.fullmatch(r"[1-9]\d*", m):
            raise SpiceError(f"{at}: a MOS instance needs a whole m >= 1, or nf=1 for one gate")
        if inst.params.get("nf", "1") != "1":
            raise SpiceError(f"{at}: nf={inst.params['nf']}; only nf=1 is read, one gate a line")

        # read the drawn context: sa and sb together, each a positive length in um
        context = [inst.params[key] for key in ("sa", "sb") if key in inst.params]
        if len(context) == 1:
            raise SpiceError(f"{at}: sa and sb are given together or not at all")
        sa, sb = (positive_number(v) for v in context) if context else (None, None)
        if context and None in (sa, sb):
            raise SpiceError(f"{at}: sa and sb must be positive lengths, found {' '.join(context)}")
        found.append(Transistor(inst.name, *inst.nodes, inst.model, w, l, int(m), sa, sb))
    return found
