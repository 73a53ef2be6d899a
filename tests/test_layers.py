"""The layer map is read from the kit's Magic technology file; a wrong kit or a bad file fails."""
import pytest

from noalay.tech.sky130 import layers


def test_layer_numbers_from_the_kit():
    # the kit's GDS numbers for the layers every template draws, as its layer table gives them
    expect = {("diff", "drawing"): (65, 20), ("tap", "drawing"): (65, 44), ("poly", "drawing"): (66, 20),
              ("licon1", "drawing"): (66, 44), ("li1", "drawing"): (67, 20), ("mcon", "drawing"): (67, 44),
              ("met1", "drawing"): (68, 20), ("met1", "pin"): (68, 16), ("met1", "label"): (68, 5),
              ("via", "drawing"): (68, 44), ("met2", "drawing"): (69, 20), ("nwell", "drawing"): (64, 20),
              ("nsdm", "drawing"): (93, 44), ("psdm", "drawing"): (94, 20), ("lvtn", "drawing"): (125, 44),
              ("hvi", "drawing"): (75, 20), ("areaid_lvid", "drawing"): (81, 60), ("npc", "drawing"): (95, 20)}
    table = layers.layer_map()
    assert {k: table[k] for k in expect} == expect


def test_wrong_kit_fails():
    with pytest.raises(layers.KitError, match="nokit"):
        layers.tech_file("nokit")


def test_unknown_layer_fails():
    with pytest.raises(layers.KitError, match="metal9"):
        layers.gds_layer("metal9")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(layers.KitError, match="PDK_ROOT"):
        layers.tech_file()


def test_garbled_calma_line_fails():
    with pytest.raises(layers.KitError, match="unreadable calma"):
        layers.parse_calma("cifinput\n calma DIFF sixtyfive 20\nend\n")


def test_no_cifinput_section_fails():
    with pytest.raises(layers.KitError, match="cifinput"):
        layers.parse_calma("tech\n sky130A\nend\n")


def test_missing_layer_in_tech_file_fails(tmp_path, monkeypatch):
    tech = tmp_path / "sky130A" / "libs.tech" / "magic"
    tech.mkdir(parents=True)
    (tech / "sky130A.tech").write_text("cifinput\n calma DIFF 65 20\nend\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    layers.layer_map.cache_clear()
    try:
        with pytest.raises(layers.KitError, match="no calma line for"):
            layers.layer_map()
    finally:
        layers.layer_map.cache_clear()
