"""One refusal of a too-narrow W"""
import re

import pytest

from noalay.primitives import array, ccpair, mirror, mos, quad, ring

# each generator one grid step under its least W: (call, cell name, W um, limit um)
NARROW = [
    (lambda: mos.cell("m1", "nfet_01v8_lvt", 0.415, 0.5), "m1", 0.415, 0.42),
    (lambda: ring.cell("r1", "p", "nfet_01v8_lvt", 0.415, 0.5), "r1", 0.415, 0.42),
    (lambda: mirror.cell("mi1", "nfet_01v8_lvt", 0.415, 0.5), "mi1", 0.415, 0.42),
    (lambda: ccpair.cell("p1", "pfet_01v8_lvt", 0.775, 0.5), "p1", 0.775, 0.78),
    (lambda: quad.cell("q1", "pfet_01v8_lvt", 0.775, 0.5), "q1", 0.775, 0.78),
    (lambda: array.cell("a1", "nfet_01v8_lvt", 1.235, 0.5, [["P", 2], ["Q", 2], ["R", 2]]), "a1", 1.235, 1.24),
]


@pytest.mark.parametrize("call, cell, w, limit", NARROW, ids=[n[1] for n in NARROW])
def test_too_narrow_names_cell_value_and_limit(call, cell, w, limit):
    print(f"refusal of {cell} at W {w} um")
    with pytest.raises(ValueError) as caught:
        call()
    assert re.match(rf"{cell}: W = {w:g} um is under {limit:g} um, ", str(caught.value)), str(caught.value)
