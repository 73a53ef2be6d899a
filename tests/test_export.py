"""Drawn extent against the written GDS"""
import re

import klayout.db as db
import pytest

from noalay.build import build, cells


# laygo2's Design.bbox leaves out these cells' n-well, thick-oxide marker and body rail.
@pytest.mark.parametrize("cell", ["pfet_01v8_lvt_m", "quad_s", "nwell_ring_s"])
def test_printed_size_is_the_gds_box(tmp_path, cell):
    line = build(cell, *cells()[cell], tmp_path)
    print(line)
    width, height = (float(v) for v in re.search(r"([\d.]+) x ([\d.]+) um$", line).groups())
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / f"{cell}.gds"))
    box = layout.top_cells()[0].dbbox()
    assert (width, height) == (pytest.approx(box.width(), abs=1e-6), pytest.approx(box.height(), abs=1e-6))
