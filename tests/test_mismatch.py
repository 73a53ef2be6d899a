"""Mismatch sigma read from the kit's models; a missing or garbled model fails"""
import shutil

import pytest

from noalay.fdccii.mismatch import MODEL_FOLDER, MismatchError, constants, sigma_resistor, sigma_vt
from noalay.tech.sky130.layers import kit_file

MODEL_FILES = ("models_global.spice", "models_fet.spice", "models_resistors.spice")
NATIVE_DELVTO = "+ delvto = {-0.0387+1.37*swx_vth*(0.026*10/w+0.974)+0.0058/w}"


@pytest.fixture
def fake_kit(tmp_path):
    # copy the three model files into a kit folder of its own
    folder = tmp_path.joinpath(*MODEL_FOLDER)
    folder.mkdir(parents=True)
    for name in MODEL_FILES:
        shutil.copy(kit_file(MODEL_FOLDER + (name,)), folder / name)
    return tmp_path


def edit(root, name, old, new):
    path = root.joinpath(*MODEL_FOLDER, name)
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not in {name} exactly once"
    path.write_text(text.replace(old, new))


def test_constants_of_the_kit(fake_kit):
    found = constants()
    print("parsed:", found)
    assert found == {
        "nfet_01v8_lvt": {"avt": pytest.approx(5.456e-3)},
        "pfet_01v8_lvt": {"avt": pytest.approx(1.089e-2)},
        "nfet_03v3_nvt": {"avt": pytest.approx(6.0e-3), "scale": pytest.approx(1.37),
                          "width_coefficient": pytest.approx(0.26), "width_constant": pytest.approx(0.974)},
        "res_xhigh_po": {"arel": pytest.approx(4.64e-2)},
    }
    assert constants(fake_kit) == found


@pytest.mark.parametrize("device, w, l, count, hand", [
    # 5.456 mV / sqrt(24)
    ("nfet_01v8_lvt", 3, 8, 1, 1.1137e-3),
    # 10.89 mV / sqrt(4)
    ("pfet_01v8_lvt", 2, 1, 2, 5.445e-3),
    # 6.0 mV x 1.37 x (0.26 / 1 + 0.974) / sqrt(2)
    ("nfet_03v3_nvt", 1, 0.5, 4, 7.1725e-3),
])
def test_sigma_vt(device, w, l, count, hand):
    sigma = sigma_vt(device, w, l, count)
    print(f"{device} {count} x W {w} L {l}: {sigma * 1e3:.4f} mV")
    assert sigma == pytest.approx(hand, rel=1e-3)


def test_sigma_resistor():
    # 4.64 % / sqrt(20)
    sigma = sigma_resistor(1, 10, 2)
    print(f"res_xhigh_po 2 x W 1 L 10: {sigma * 100:.4f} %")
    assert sigma == pytest.approx(1.0375e-2, rel=1e-3)


@pytest.mark.parametrize("w, l, count", [(0, 8, 1), (3, 0, 1), (3, 8, 0), (-3, 8, 1), (3, 8, 1.5)])
def test_size_refused(w, l, count):
    with pytest.raises(MismatchError):
        sigma_vt("nfet_01v8_lvt", w, l, count)
    with pytest.raises(MismatchError):
        sigma_resistor(w, l, count)


@pytest.mark.parametrize("device", ["nfet_01v8", "res_xhigh_po", "nfet_01v8_nat"])
def test_unknown_device_refused(device):
    with pytest.raises(MismatchError, match=device):
        sigma_vt(device, 3, 8)


@pytest.mark.parametrize("new", ["", "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.4x6e-03 ;  Nmos LowVt VT"])
def test_deleted_or_garbled_constant_fails(fake_kit, new):
    old = "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT"
    edit(fake_kit, "models_global.spice", old, new)
    with pytest.raises(MismatchError, match="sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt") as caught:
        sigma_vt("nfet_01v8_lvt", 3, 8, pdk_root=fake_kit)
    assert "models_global.spice" in str(caught.value)


@pytest.mark.parametrize("new", [
    "+ delvto = {-0.0387+1.37*swx_vth*(0.026*10/l+0.974)+0.0058/w}",
    "+ delvto = {-0.0387+1.37*swx_vth*swx_vth*(0.026*10/w+0.974)+0.0058/w}",
    "+ delvto = {-0.0387+1.3x7*swx_vth*(0.026*10/w+0.974)+0.0058/w}",
])
def test_native_delvto_of_another_shape_fails(fake_kit, new):
    edit(fake_kit, "models_fet.spice", NATIVE_DELVTO, new)
    with pytest.raises(MismatchError, match="nfet_03v3_nvt delvto"):
        sigma_vt("nfet_03v3_nvt", 1, 0.5, pdk_root=fake_kit)


def test_lvt_term_inside_a_product_fails(fake_kit):
    old = "+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    edit(fake_kit, "models_fet.spice", old, "*(1" + old + ")")
    with pytest.raises(MismatchError, match="pfet_01v8_lvt delvto"):
        sigma_vt("pfet_01v8_lvt", 2, 1, pdk_root=fake_kit)


def test_resistor_body_of_another_shape_fails(fake_kit):
    old = "sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult)"
    edit(fake_kit, "models_resistors.spice", old, old.replace("w*l*mult", "w*mult"))
    with pytest.raises(MismatchError, match="res_xhigh_po rbody"):
        sigma_resistor(1, 10, pdk_root=fake_kit)


@pytest.mark.parametrize("name", MODEL_FILES)
def test_missing_file_fails(fake_kit, name):
    fake_kit.joinpath(*MODEL_FOLDER, name).unlink()
    with pytest.raises(MismatchError, match=name):
        sigma_vt("nfet_01v8_lvt", 3, 8, pdk_root=fake_kit)
