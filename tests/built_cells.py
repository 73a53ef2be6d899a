"""Built cells for tests"""
import subprocess
import sys

from noalay.checks import geometry
from noalay.checks.spice_netlist import read_subckt, transistors


def build_cells(out, cells):
    """Build the listed cells into out with the build command; fails the test when it fails."""
    print(f"building {' '.join(cells)} into {out}")
    done = subprocess.run([sys.executable, "-m", "noalay.build", "--out", str(out)] + list(cells),
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    return out


def gates_of(out, cell):
    """Gates of a built cell tied to their transistors, the matched groups and the layout's dbu."""
    layout, top = geometry.load(out / "gds" / f"{cell}.gds", cell)
    gates, faults = geometry.read_gates(layout, top)
    devices = geometry.merge(transistors(read_subckt(out / "spice" / f"{cell}.spice", cell)))
    assert not faults and not geometry.assign(gates, devices)
    return gates, geometry.groups(devices), layout.dbu


def geometry_results(out, cell):
    """The geometry check's results of a built cell, each printed."""
    results = geometry.check_cell(out / "gds" / f"{cell}.gds", out / "spice" / f"{cell}.spice", cell)
    for result in results:
        print(result.line())
    return results
