"""Examples of the primitives guide"""
import os
import re
from pathlib import Path

DOC = Path(__file__).resolve().parents[1] / "doc" / "primitives.md"


def test_every_example_runs(tmp_path):
    blocks = re.findall(r"```python\n(.*?)```", DOC.read_text(), re.S)
    print(f"{len(blocks)} examples")
    assert len(blocks) >= 7
    (tmp_path / "out").mkdir()
    here = os.getcwd()
    os.chdir(tmp_path)
    try:
        namespace = {}
        for block in blocks:
            exec(compile(block, str(DOC), "exec"), namespace)
    finally:
        os.chdir(here)
    assert (tmp_path / "out" / "n4.gds").stat().st_size > 0
    assert namespace["netlist"].startswith("*")

