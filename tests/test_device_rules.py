"""Model-size rules: each limit is tried just past it (fails) and just inside it (passes)."""
import math

import pytest

from noalay.tech.sky130 import devices
from noalay.tech.sky130.devices import DeviceRuleError, KitError, check_mos, native_bins

NATIVE_BINS = {(420, 500), (700, 500), (1000, 500), (4000, 500), (10000, 500),
               (420, 600), (700, 600), (1000, 600), (420, 800)}


@pytest.mark.parametrize("device, w, l, signal", [
    ("nfet_01v8_lvt", 0.42, 0.35, True),
    ("nfet_01v8_lvt", 0.42, 0.15, False),  # kit's shortest L, off the signal path
    ("pfet_01v8_lvt", 0.42, 0.35, True),
    ("nfet_01v8_lvt", 1010, 20.2, True),  # largest modelled W and L
    ("nfet_03v3_nvt", 0.42, 0.5, True),
    ("nfet_03v3_nvt", 10, 0.5, True),
    ("nfet_03v3_nvt", 0.42, 0.8, True),
])
def test_inside_the_limits_passes(device, w, l, signal):
    sized = check_mos(device, w, l, nf=2, signal=signal)
    assert sized == dict(w_nm=round(w * 1000), l_nm=round(l * 1000), nf=2)


@pytest.mark.parametrize("device, w, l, signal, rule", [
    ("nfet_01v8_lvt", 0.415, 0.35, True, "W = 0.415 um is under 0.42 um, the kit's smallest modelled width"),
    ("pfet_01v8_lvt", 1, 0.345, True, "smallest modelled length 0.35 um"),
    ("nfet_01v8_lvt", 1, 0.345, True, "project's shortest length for a signal-path"),
    ("nfet_01v8_lvt", 1, 0.145, False, "smallest modelled length 0.15 um"),
    ("nfet_01v8_lvt", 1010.005, 1, True, "largest modelled width 1010 um"),
    ("pfet_01v8_lvt", 1, 20.205, True, "largest modelled length 20.2 um"),
    ("nfet_03v3_nvt", 0.43, 0.5, True, "characterised bins"),
    ("nfet_03v3_nvt", 0.42, 0.55, True, "characterised bins"),
    ("nfet_03v3_nvt", 10, 0.6, True, "characterised bins"),
    ("nfet_01v8_lvt", 0.4201, 0.35, True, "5 nm manufacturing grid"),
])
def test_past_the_limits_fails(device, w, l, signal, rule):
    with pytest.raises(DeviceRuleError, match=rule):
        check_mos(device, w, l, signal=signal)


@pytest.mark.parametrize("kwargs", [
    dict(kit="nokit"), dict(device="nfet_9v9"), dict(w=None), dict(l=None),
    dict(w="abc"), dict(w=True), dict(l=math.nan), dict(l=math.inf), dict(w=0), dict(l=-0.5),
    dict(nf=0), dict(nf=1.0), dict(nf=True),
])
def test_garbled_parameter_fails(kwargs):
    args = dict(device="nfet_01v8_lvt", w=1, l=0.5) | kwargs
    with pytest.raises(DeviceRuleError):
        check_mos(**args)


def test_native_bins_read_from_the_kit():
    assert native_bins() == NATIVE_BINS


def write_kit(root, native_text=None, continuous_text=None):
    for parts, text in ((devices.NATIVE_FILE, native_text), (devices.CONTINUOUS_FILE, continuous_text)):
        if text is not None:
            path = root.joinpath(*parts)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)


@pytest.mark.parametrize("native_text", [
    None,  # missing file
    "* no model cards at all\n",
    ".model sky130_fd_pr__nfet_03v3_nvt__model.0 nmos\n+ lmin = 4.95e-07 lmax = abc wmin = 4.15e-07 wmax = 4.25e-7\n",
    "* Number of bins: 2\n.model sky130_fd_pr__nfet_03v3_nvt__model.0 nmos\n"
    "+ lmin = 4.95e-07 lmax = 5.05e-07 wmin = 4.15e-07 wmax = 4.25e-7\n",
])
def test_bad_native_model_file_fails(tmp_path, monkeypatch, native_text):
    write_kit(tmp_path, native_text=native_text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError):
        native_bins()


def test_bad_continuous_model_file_fails(tmp_path, monkeypatch):
    write_kit(tmp_path, continuous_text=".subckt sky130_fd_pr__nfet_01v8_lvt d g s b\n"
              ".model nlowvt_model.1 nmos\n+ level = 54 lmin = 8E-6 wmin = 7E-6\n"
              ".ends sky130_fd_pr__nfet_01v8_lvt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="lacks"):
        check_mos("nfet_01v8_lvt", 1, 0.5)
    with pytest.raises(KitError, match="pfet_01v8_lvt"):
        check_mos("pfet_01v8_lvt", 1, 0.5)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        native_bins()
