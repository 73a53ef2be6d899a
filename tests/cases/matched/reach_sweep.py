"""Dummy reach sweep of the matched cells"""
import subprocess
import sys
from pathlib import Path

import noalay.primitives.rows as rows
from noalay.build import build, cells


def main(reach, out):
    """Build every matched cell with the given reach, nm, into out, then run the context figure on them.

    Run from the project's root: .venv/bin/python tests/cases/matched/reach_sweep.py 5000 build/sweep
    """
    rows.DUMMY_REACH = int(reach)
    out = Path(out) / str(reach)
    names = [name for name, (kind, _) in cells().items() if kind in ("mirror", "ccpair", "quad", "array")]
    for name in names:
        print(build(name, *cells()[name], out), flush=True)

    # simulate them at every corner of the spec
    command = [sys.executable, "-m", "noalay.context", "--gds", str(out / "gds"), "--spice", str(out / "spice"),
               "--work", str(out / "work"), *names]
    print(" ".join(command), flush=True)
    return subprocess.run(command).returncode


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
