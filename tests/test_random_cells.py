"""Random review sizes: repeatable, inside the device rules, and refused without a seed"""
import random

import pytest

from noalay import random_cells
from noalay.tech.sky130.devices import check_mos


def test_same_seed_same_sizes():
    first = [random_cells.draw(random.Random(7), 16) for _ in range(20)]
    again = [random_cells.draw(random.Random(7), 16) for _ in range(20)]
    assert first == again


def test_every_draw_is_accepted():
    rng = random.Random(3)
    for _ in range(200):
        device, w, l, nf = random_cells.draw(rng, 4)
        check_mos(device, w, l, nf)
        assert 1 <= nf <= 4


def test_builds_and_writes_a_configuration(tmp_path, capsys):
    assert random_cells.main(["--seed", "5", "--count", "2", "--max-fingers", "2", "--out", str(tmp_path)]) == 0
    config = (tmp_path / "random_5.toml").read_text()
    assert '"random_5_00", "random_5_01"' in config
    assert (tmp_path / "gds" / "random_5_01.gds").stat().st_size > 0


def test_no_seed_fails():
    with pytest.raises(SystemExit):
        random_cells.main(["--count", "2"])
