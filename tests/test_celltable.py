"""Cell table from a sign-off report"""
import json

import pytest

from noalay.build import cells
from noalay.celltable import ReportError, areas, main, table


def write_report(tmp_path, figures):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "x", "figures": figures}))
    return path


def full_figures():
    return {f"{name}.area_um2": 1.0 + k for k, name in enumerate(cells())}


def test_every_cell_gets_its_own_area(tmp_path):
    figures = full_figures()
    lines = table(write_report(tmp_path, figures)).splitlines()
    print(lines[2])
    assert len(lines) == 2 + len(cells())
    assert lines[2].startswith("| `nfet_01v8_lvt_s` | mos | s | device=nfet_01v8_lvt, w=0.42, l=0.35, nf=1 | 1 |")
    for line, name in zip(lines[2:], cells()):
        assert line.endswith(f"| {figures[f'{name}.area_um2']:.5g} |")


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="no such report"):
        areas(tmp_path / "none.json")
    assert main([str(tmp_path / "none.json")]) == 1


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"figures": {"a.area_um2": 1.0')
    with pytest.raises(ReportError, match="not JSON"):
        areas(path)


def test_report_without_figures_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "x"}))
    with pytest.raises(ReportError, match="no figures section"):
        areas(path)


@pytest.mark.parametrize("value", [0, -1.0, "12", True, None])
def test_area_that_is_no_area_fails(tmp_path, value):
    with pytest.raises(ReportError, match="is not an area"):
        areas(write_report(tmp_path, {"mirror_1to4_s.area_um2": value}))


def test_cell_without_area_fails(tmp_path):
    figures = full_figures()
    del figures["ccpair_m.area_um2"]
    with pytest.raises(ReportError, match="no area for ccpair_m"):
        table(write_report(tmp_path, figures))
