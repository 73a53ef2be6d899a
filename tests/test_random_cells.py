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


@pytest.mark.parametrize("kind", ["quad", "array", "ring"])
def test_matched_and_ring_draws_repeat_and_are_drawn(kind):
    first = [random_cells.draw_cell(random.Random(11), kind, 4) for _ in range(3)]
    again = [random_cells.draw_cell(random.Random(11), kind, 4) for _ in range(3)]
    print(first[0])
    assert first == again
    for params in first:
        random_cells.GENERATORS[kind]("probe", **params)


def test_array_draw_leaves_one_odd_group_at_most():
    rng = random.Random(2)
    for _ in range(50):
        params = random_cells.draw_array(rng, 4)
        assert sum(count % 2 for _, count in params["groups"]) <= 1
        assert sum(count for _, count in params["groups"]) % params["rows"] == 0


def test_unknown_generator_fails():
    with pytest.raises(SystemExit):
        random_cells.main(["--seed", "1", "--generators", "nokit"])


def test_generator_that_never_draws_fails(monkeypatch):
    monkeypatch.setattr(random_cells, "ATTEMPTS", 3)
    monkeypatch.setitem(random_cells.GENERATORS, "quad", lambda name, **params: (_ for _ in ()).throw(ValueError("no")))
    with pytest.raises(RuntimeError, match="no size drawn in 3 attempts"):
        random_cells.draw_cell(random.Random(1), "quad", 4)
