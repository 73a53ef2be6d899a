"""Tap connectivity of flat GDS cells: every tap shape on one net, reached by exactly one port label.

    python -m noalay.checks.connectivity GDS [GDS ...]

Stands in for LVS on the tap cells, whose schematic holds no device. Nets are extracted with
klayout.db's LayoutToNetlist over the chain tap, diffusion, poly - licon1 - li1 - mcon - met1 - via
- met2; a port is a text on a met1 or met2 label layer. Prints one line per cell and exits 1 on
any failure or unreadable input.
"""
import sys
from pathlib import Path

import klayout.db as db

from noalay.tech.sky130.layers import gds_layer

# (lower, cut, upper) in the order a path climbs from the tap to met2
CHAIN = ("tap", "diff", "poly", "licon1", "li1", "mcon", "met1", "via", "met2")
CUTS = (("tap", "licon1", "li1"), ("diff", "licon1", "li1"), ("poly", "licon1", "li1"),
        ("li1", "mcon", "met1"), ("met1", "via", "met2"))
LABEL_METALS = ("met1", "met2")


class InputError(RuntimeError):
    """The GDS is missing, unreadable or holds no single top cell."""


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise InputError("no such file")
    if path.read_bytes()[:4] != b"\x00\x06\x00\x02":  # a GDS stream opens with its HEADER record
        raise InputError("not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise InputError(str(err)) from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{len(tops)} top cells, the check needs exactly one")
    return layout, tops[0]


def extract(layout, top):
    """LayoutToNetlist of the top cell and its layers by name; source/drain is diff minus poly."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*gds_layer(name)), name) for name in CHAIN}
    layers["diff"] = layers["diff"] - layers["poly"]  # a gate splits the diffusion into source and drain
    l2n.register(layers["diff"], "sd")
    for name in CHAIN:
        l2n.connect(layers[name])
    for lower, cut, upper in CUTS:
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.extract_netlist()
    return l2n, layers


def labels(layout, top):
    """(text, metal, point in dbu) of every port label."""
    found = []
    for metal in LABEL_METALS:
        for text in db.Texts(top.begin_shapes_rec(layout.layer(*gds_layer(metal, "label")))):
            found.append((text.string, metal, db.Point(text.x, text.y)))
    return found


def check_cell(path):
    """(report line, passed) of one GDS."""
    layout, top = read_top(path)
    l2n, layers = extract(layout, top)
    circuit = l2n.netlist().circuit_by_name(top.name)
    tap_count = layers["tap"].merged().count()
    tap_nets = {net.cluster_id: net for net in circuit.each_net()
                if not l2n.shapes_of_net(net, layers["tap"], True).is_empty()}
    problems = []
    if tap_count == 0:
        problems.append("no tap shape in the cell")
    elif len(tap_nets) != 1:
        problems.append(f"{tap_count} tap shapes lie on {len(tap_nets)} nets")
    ports, on_net = [], {}
    for name, metal, point in labels(layout, top):
        net = l2n.probe_net(layers[metal], point)
        if net is None:
            problems.append(f"label {name} is off {metal}")
            ports.append(f"port {name} lands on no metal")
            continue
        on_net.setdefault(net.cluster_id, []).append(name)
        taps = l2n.shapes_of_net(net, layers["tap"], True).merged().count()
        over = " ".join(n for n in CHAIN[1:] if not l2n.shapes_of_net(net, layers[n], True).is_empty())
        ports.append(f"port {name} reaches {taps} tap shape{'' if taps == 1 else 's'} over {over}")
    if not ports:
        problems.append("no port label on met1 or met2")
    for names in on_net.values():
        if len(names) > 1:
            problems.append(f"labels {' '.join(names)} share one net")
    for net_id in tap_nets:
        if len(on_net.get(net_id, [])) != 1:
            problems.append(f"the tap net carries {len(on_net.get(net_id, []))} port labels, not 1")
    verdict = "fail: " + "; ".join(problems) if problems else "pass"
    return f"{top.name}: {', '.join(ports) or 'no port'}: {verdict}", not problems


def main(argv=None):
    paths = sys.argv[1:] if argv is None else list(argv)
    if not paths:
        print("usage: python -m noalay.checks.connectivity GDS [GDS ...]", file=sys.stderr)
        return 2
    failed = 0
    for path in paths:
        try:
            line, passed = check_cell(path)
        except InputError as err:
            line, passed = f"{path}: cannot read: {err}", False
        print(line)
        failed += not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
