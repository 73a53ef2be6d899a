"""Hand analysis of the transconductor"""
import math
import re
from pathlib import Path

import pytest

from noalay.fdccii import cell_hand, devop
from noalay.fdccii.hand import (CONVERGENCE, QUANTITIES, STEP, TRIM_LSB_SIM, Device, Figures, HandError, Point,
                                SpuriousPoint, check_rails, code_units, device_op, keff, mirror_pole, monte_carlo,
                                with_retries, run_corner, sample_sigma, slope, spec_corners, stack, strength,
                                trim_lsb, trim_rows, trim_sigma, trim_unit, value, vcmirror, vector, worst)
from noalay.fdccii.netlist import mos
from noalay.fdccii.sizing import FIRST, Size

CASES = Path(__file__).parent / "cases" / "hand"


def square_law(k, vt, vgs):
    """Operating point of a square-law device in saturation."""
    overdrive = vgs - vt
    return Device(id=k / 2 * overdrive ** 2, gm=k * overdrive, gds=0, gmbs=0, vgs=vgs, vds=1,
                  vth=vt, vdsat=overdrive, cgg=0)


def finger(gm, gds, gmbs):
    return {"gm": gm, "gds": gds, "gmbs": gmbs}


def pair(low, high):
    """Two fingers in series, worked by hand: low at the source, high at the drain.

    With the inner node x, the low finger carries gm1 vg + gds1 (x - vs) - (gm1 + gmbs1) vs and the
    high one gm2 vg + gds2 vd - (gm2 + gds2 + gmbs2) x. Setting them equal with D = gds1 + gm2 + gds2 + gmbs2:
    gm = (gm1 (gm2 + gds2 + gmbs2) + gds1 gm2) / D, gds = gds1 gds2 / D,
    and a unit source step gives -(gm1 + gds1 + gmbs1)(gm2 + gds2 + gmbs2) / D = -(gm + gds + gmbs).
    """
    g1 = low["gm"] + low["gds"] + low["gmbs"]
    g2 = high["gm"] + high["gds"] + high["gmbs"]
    d = low["gds"] + g2
    gm = (low["gm"] * g2 + low["gds"] * high["gm"]) / d
    gds = low["gds"] * high["gds"] / d
    return gm, gds, g1 * g2 / d - gm - gds


# ---------------------------------------------------------------- K and VT

@pytest.mark.parametrize("k, vt, vgs, current, gm", [
    # 100 uA/V^2 / 2 x 0.3^2 = 4.5 uA, 100 uA/V^2 x 0.3 = 30 uS
    (100e-6, 0.5, 0.8, 4.5e-6, 30e-6),
    # 400 uA/V^2 / 2 x 0.2^2 = 8 uA, 400 uA/V^2 x 0.2 = 80 uS
    (400e-6, 0.3, 0.5, 8e-6, 80e-6),
])
def test_k_and_vt_of_a_square_law_point(k, vt, vgs, current, gm):
    device = square_law(k, vt, vgs)
    assert (device.id, device.gm) == pytest.approx((current, gm), rel=1e-12)
    assert device.k == pytest.approx(k, rel=1e-9)
    assert device.vt == pytest.approx(vt, rel=1e-9)


# ---------------------------------------------------------------- Eq. 21 and Eq. 20

K19, VTP, SOURCE, VE = 400e-6, 0.4, 1.5, 0.5
K20, K21, VT20, VT21 = 225e-6, 900e-6, 0.1, 0.2


def test_keff_by_hand():
    # sqrt(Keff) = 15 x 30 / (15 + 30) = 10 sqrt(uA/V^2), so Keff = 100 uA/V^2
    assert keff(K20, K21) == pytest.approx(100e-6, rel=1e-9)
    assert keff(K21, K20) == pytest.approx(100e-6, rel=1e-9)


def test_vcmirror_by_hand():
    # sqrt(K19) = 20, sqrt(Keff) = 10 (sqrt(uA/V^2))
    # source - |VTp| = 1.1 V, Ve + VT20 + VT21 = 0.8 V
    # Vcmirror = (20 x 1.1 + 10 x 0.8) / (20 + 10) = 30 / 30 = 1.0 V
    vcm = vcmirror(K19, VTP, SOURCE, VE, keff(K20, K21), VT20, VT21)
    assert vcm == pytest.approx(1.0, rel=1e-3)


def test_vcmirror_balances_the_square_law_currents():
    # I19 = 200 uA/V^2 x (1.5 - 1.0 - 0.4)^2 = 2 uA, I20 = 50 uA/V^2 x (1.0 - 0.8)^2 = 2 uA
    vcm = vcmirror(K19, VTP, SOURCE, VE, keff(K20, K21), VT20, VT21)
    i19 = K19 / 2 * (SOURCE - vcm - VTP) ** 2
    i20 = keff(K20, K21) / 2 * (vcm - VE - VT20 - VT21) ** 2
    assert SOURCE - vcm - VTP > 0 and vcm - VE - VT20 - VT21 > 0
    assert i19 == pytest.approx(i20, rel=1e-9)
    assert i19 == pytest.approx(2e-6, rel=1e-9)

    # the two diodes of the composite take 0.1333 V and 0.0667 V of overdrive at 2 uA, together 0.2 V
    assert math.sqrt(2 * i19 / K20) + math.sqrt(2 * i19 / K21) == pytest.approx(vcm - VE - VT20 - VT21, rel=1e-9)


def test_vcmirror_without_composite_is_ve():
    assert vcmirror(K19, VTP, SOURCE, VE) == VE


# ---------------------------------------------------------------- series strings

A = finger(10e-6, 2e-6, 1e-6)
B = finger(20e-6, 1e-6, 3e-6)


def test_stack_of_one_finger():
    assert stack([A]) == (A["gm"], A["gds"], A["gmbs"])


def test_stack_of_two_equal_fingers():
    # equal gm on both fingers leaves the inner node still for a gate step, so the pair keeps
    # the finger's gm; gds = gds^2 / (gm + 2 gds + gmbs) = 1 / 32 uS at gm 30 uS, gds 1 uS
    one = finger(30e-6, 1e-6, 0)
    gm, gds, gmbs = stack([one, one])
    assert gm == pytest.approx(30e-6, rel=1e-9)
    assert gds == pytest.approx(1e-6 / 32, rel=1e-9)
    assert gmbs == pytest.approx(0, abs=1e-18)


def test_stack_of_a_split_square_law_device():
    # A device of 2L split in two fingers of K each carries K/4 Vov^2 with the inner node at
    # Vov (1 - 1/sqrt 2); the lower finger is in triode (gm = K x, gds = K (Vov - x)), the upper
    # saturated (gm = K (Vov - x), gds = 0). The string must act as one device of K/2: gm = K/2 Vov,
    # half the gm of one finger at the same VGS.
    k, overdrive = 100e-6, 0.3
    x = overdrive * (1 - 1 / math.sqrt(2))
    gm, gds, gmbs = stack([finger(k * x, k * (overdrive - x), 0), finger(k * (overdrive - x), 0, 0)])
    assert gm == pytest.approx(0.5 * k * overdrive, rel=1e-9)
    assert gds == pytest.approx(0, abs=1e-18)


@pytest.mark.parametrize("column, hand", [
    # D = 2 + 20 + 1 + 3 = 26 uS: gm = (10 x 24 + 2 x 20) / 26, gds = 2 x 1 / 26, gmbs = 13 x 24 / 26 - gm - gds
    ([A, B], (280 / 26 * 1e-6, 2 / 26 * 1e-6, 30 / 26 * 1e-6)),
    # D = 1 + 10 + 2 + 1 = 14 uS: gm = (20 x 13 + 1 x 10) / 14, gds = 1 x 2 / 14, gmbs = 24 x 13 / 14 - gm - gds
    ([B, A], (270 / 14 * 1e-6, 2 / 14 * 1e-6, 40 / 14 * 1e-6)),
])
def test_stack_of_unequal_fingers_in_both_orders(column, hand):
    assert pair(*column) == pytest.approx(hand, rel=1e-12)
    assert stack(column) == pytest.approx(hand, rel=1e-9)


def test_stack_of_three_fingers_folds_in_pairs():
    # a folded pair is one linear device again, so three fingers fold either way round
    c = finger(15e-6, 0.5e-6, 2e-6)
    low = pair(A, B)
    high = pair(B, c)
    by_low = pair(finger(*low), c)
    by_high = pair(A, finger(*high))
    assert by_low == pytest.approx(by_high, rel=1e-9)
    assert stack([A, B, c]) == pytest.approx(by_low, rel=1e-9)
    assert stack([c, B, A]) != pytest.approx(by_low, rel=1e-3)


# ---------------------------------------------------------------- trim DAC and mirror pole

def test_strength_of_strings():
    # 2/0.5 in 3 strings of 2 fingers: 4 x 3 / 2
    assert strength(Size("pfet_01v8_lvt", 2, 0.5, series=2, parallel=3)) == pytest.approx(6.0)


def test_trim_unit_and_lsb_by_hand():
    # 12.5 uA x (1.68/2) / (25/1) = 0.42 uA over 9 units = 46.67 nA; over 10 + 15 uS it is 1.8667 mV
    unit = trim_unit(12.5e-6)
    assert unit == pytest.approx(0.42e-6 / 9, rel=1e-12)
    assert trim_lsb(unit, 10e-6, 15e-6) == pytest.approx(1.86667e-3, rel=1e-5)
    assert trim_lsb(unit, 15e-6, 10e-6) == trim_lsb(unit, 10e-6, 15e-6)


@pytest.mark.parametrize("i19", [0.0, -1e-6, float("nan")])
def test_trim_unit_without_a_current_fails(i19):
    with pytest.raises(HandError, match="no trim unit current"):
        trim_unit(i19)


@pytest.mark.parametrize("gm_a, gm_b", [(0.0, 10e-6), (10e-6, 0.0), (-1e-6, 10e-6), (10e-6, float("nan"))])
def test_trim_lsb_without_gm_fails(gm_a, gm_b):
    with pytest.raises(HandError, match="no LSB"):
        trim_lsb(40e-9, gm_a, gm_b)


@pytest.mark.parametrize("code, units", [(16, 16), (0, 0), (31, 31), (5, 5), (1, 1)])
def test_code_units_of_the_binary_groups(code, units):
    assert code_units(code) == units


def test_code_units_weigh_each_group_by_its_bit():
    # groups of unequal, non-binary sizes, so a bit read against the wrong group shows
    groups = (("B0", 3), ("B1", 5), ("B2", 7), ("F", 11))
    assert code_units(1, groups) == 3 and code_units(4, groups) == 7 and code_units(6, groups) == 12


@pytest.mark.parametrize("code", [-1, 32])
def test_code_just_outside_the_dac_fails(code):
    with pytest.raises(HandError, match=f"code {code} lies outside 0 to 31"):
        code_units(code)


def test_trim_sigma_by_hand():
    # 1 uS x 2 mV x sqrt(16 + 16) / 25 uS = 0.45255 mV
    assert trim_sigma(1e-6, 2e-3, 16, 16, 25e-6) == pytest.approx(0.452548e-3, rel=1e-5)
    with pytest.raises(HandError):
        trim_sigma(1e-6, 2e-3, 16, 16, 0.0)


def test_mirror_pole_by_hand():
    # 100 uS over 2 pi x (0.9 + 0.9 + 0.2) pF = 7.9577 MHz; without the 0.2 pF 8.8419 MHz
    assert mirror_pole(100e-6, [0.9e-12, 0.9e-12, 0.2e-12]) == pytest.approx(7.9577e6, rel=1e-4)
    assert mirror_pole(100e-6, [0.9e-12, 0.9e-12]) == pytest.approx(8.8419e6, rel=1e-4)
    for g, caps in ((0.0, [1e-12]), (100e-6, []), (100e-6, [0.0])):
        with pytest.raises(HandError, match="no mirror pole"):
            mirror_pole(g, caps)


def trim_figures(corner, temp, lsb):
    f = Figures(corner, 1.5, temp, "flat")
    f.i19, f.trim_copy, f.trim_copy_sim, f.trim_unit = 13e-6, 0.41e-6, 0.43e-6, 45e-9
    f.gm_hand = {"a": 12e-6, "b": 13e-6}
    f.lsb = lsb
    return f


@pytest.mark.parametrize("order", [1, -1])
def test_trim_rows_pick_the_least_and_greatest_lsb_in_both_orders(order):
    points = [trim_figures("tt", 27, 1.8e-3), trim_figures("ff", -20, 1.3e-3), trim_figures("ss", 85, 2.6e-3)]
    rows = trim_rows(points[::order])
    assert [row[:2] for row in rows] == [("typical", "tt 1.5 V 27 C"), ("least LSB", "ff 1.5 V -20 C"),
                                         ("greatest LSB", "ss 1.5 V 85 C")]
    # 31 steps of 2.6 mV
    assert rows[2][-2:] == ("2.600", "80.6")
    assert rows[0][6] == "12.50"


def test_trim_rows_without_the_typical_point_fail():
    with pytest.raises(HandError, match="no typical point"):
        trim_rows([trim_figures("ff", -20, 1.3e-3)])


# ---------------------------------------------------------------- worst

@pytest.mark.parametrize("items", [[("m5a", 0.12), ("m6a", 0.31)], [("m6a", 0.31), ("m5a", 0.12)]])
def test_worst_in_both_orders(items):
    assert worst(items) == ("m6a", 0.31)
    assert worst(items, high=False) == ("m5a", 0.12)


def test_worst_tie_keeps_the_first():
    items = [("m5a", 0.2), ("m6a", 0.2), ("m7a", 0.1)]
    assert worst(items) == ("m5a", 0.2)
    assert worst(items[::-1][1:]) == ("m6a", 0.2)
    assert worst(items[:2], high=False) == ("m5a", 0.2)


def test_worst_of_nothing_fails():
    with pytest.raises(HandError, match="no values"):
        worst([])


# ---------------------------------------------------------------- inputs

def test_value_of_a_missing_device_fails():
    name = vector("m1a", "nfet_01v8_lvt", "gm")
    with pytest.raises(HandError, match=r"m\.xddt\.xm1a\.msky130_fd_pr__nfet_01v8_lvt\[gm\]"):
        value({vector("m2a", "nfet_01v8_lvt", "gm"): 1e-5}, name)


def test_spec_corners_of_the_specification():
    corners, points = spec_corners()
    assert [c.name for c in corners] == ["tt", "ss", "ff"]
    assert len(points) == 9 and Point(1.5, 27.0) in points


def test_spec_corners_of_a_missing_file_fails(tmp_path):
    with pytest.raises(HandError, match="nokit.limits.toml"):
        spec_corners(tmp_path / "nokit.limits.toml")


def test_spec_corners_without_corners_fails():
    with pytest.raises(HandError, match="no corners"):
        spec_corners(CASES / "no_corners.toml")


def test_spec_corners_without_temperatures_fails():
    with pytest.raises(HandError, match="no_temperatures.toml"):
        spec_corners(CASES / "no_temperatures.toml")


def test_spec_corners_of_a_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text((CASES / "no_corners.toml").read_text().replace("min = 0.98", "min = 0.9x8"))
    with pytest.raises(HandError, match="garbled.toml"):
        spec_corners(path)


# ---------------------------------------------------------------- one ngspice run

@pytest.fixture(scope="module")
def tt_point(tmp_path_factory):
    corners, points = spec_corners()
    tt = [c for c in corners if c.name == "tt"][0]
    point = Point(1.5, 27.0)
    assert point in points
    print("\nrunning ngspice at tt, 1.5 V, 27 C, flat pass")
    figures = run_corner(tt, [point], FIRST, tmp_path_factory.mktemp("hand"), tc=False)
    assert len(figures) == 1 and figures[0].pass_name == "flat"
    f = figures[0]
    print(f"Gm hand {f.gm_hand['a'] * 1e6:.3f}, {f.gm_hand['b'] * 1e6:.3f} uS, "
          f"sim {f.gm_sim['a'] * 1e6:.3f}, {f.gm_sim['b'] * 1e6:.3f} uS; "
          f"R_ef hand {f.ref_hand['a'] / 1e6:.3f}, {f.ref_hand['b'] / 1e6:.3f} MOhm, "
          f"sim {f.ref_sim['a'] / 1e6:.3f}, {f.ref_sim['b'] / 1e6:.3f} MOhm; "
          f"I cell {f.current * 1e6:.2f} uA, sim {f.current_sim * 1e6:.2f} uA; "
          + ", ".join(f"sigma {name} {s * 1e3:.2f} mV" for name, s in f.sigma.items())
          + f", total {f.sigma_total * 1e3:.2f} mV")
    return f


@pytest.mark.parametrize("half", "ab")
def test_gm_by_hand_against_the_dc_slope(tt_point, half):
    hand, sim = tt_point.gm_hand[half], tt_point.gm_sim[half]
    assert hand > 0 and sim > 0
    assert hand == pytest.approx(sim, rel=0.10)


@pytest.mark.parametrize("half", "ab")
def test_output_resistance_by_hand_against_the_dc_slope(tt_point, half):
    hand, sim = tt_point.ref_hand[half], tt_point.ref_sim[half]
    assert hand > 0 and sim > 0
    assert hand == pytest.approx(sim, rel=0.10)


def test_cell_current_by_hand_against_the_supply(tt_point):
    assert tt_point.current > 0
    assert tt_point.current == pytest.approx(tt_point.current_sim, rel=0.02)


def test_trim_lsb_by_hand_against_the_transfer_run(tt_point):
    # the transfer run's 2.04 mV is a scratch figure; 25 % still catches a factor of 2
    print(f"LSB {tt_point.lsb * 1e3:.3f} mV by hand, {TRIM_LSB_SIM * 1e3:.2f} mV simulated; copy "
          f"{tt_point.trim_copy * 1e6:.3f} uA by W/L, mtc {tt_point.trim_copy_sim * 1e6:.3f} uA simulated")
    assert tt_point.lsb == pytest.approx(TRIM_LSB_SIM, rel=0.25)
    assert tt_point.trim_copy == pytest.approx(tt_point.trim_copy_sim, rel=0.15)


def test_trim_gate_loads_the_mirror_pole(tt_point):
    share = tt_point.trim_gate / tt_point.mirror_node
    print(f"trim gate {tt_point.trim_gate * 1e15:.1f} fF, {100 * share:.1f} % of the node; pole "
          f"{tt_point.mirror_pole_bare * 1e-6:.1f} MHz without, {tt_point.mirror_pole * 1e-6:.1f} MHz with it")
    # a 1.68/2 gate against two 25/1 gates: about 3.4 / 50 of the area
    assert 0.02 < share < 0.15
    assert tt_point.mirror_pole == pytest.approx(tt_point.mirror_pole_bare * (1 - share), rel=1e-9)


def test_offset_sigma_is_sane(tt_point):
    assert tt_point.sigma and all(s > 0 for s in tt_point.sigma.values())
    assert tt_point.sigma_total < 50e-3


def test_offset_sigma_by_hand_against_mismatch_samples(tt_point, tmp_path):
    corners, _ = spec_corners()
    tt = [c for c in corners if c.name == "tt"][0]
    print("\nrunning 16 mismatch samples at tt, 1.5 V, 27 C")
    offsets = monte_carlo(tt, Point(1.5, 27.0), FIRST, tmp_path, list(range(1, 17)),
                          tt_point.gm_sim["a"] + tt_point.gm_sim["b"])
    sigma = sample_sigma(offsets)
    print(f"offset sigma {sigma * 1e3:.2f} mV over 16 samples, by hand {tt_point.sigma_total * 1e3:.2f} mV")
    # 16 samples hold sigma to about +-35 %, which still catches a factor of 2
    assert 0.6 < sigma / tt_point.sigma_total < 1.5


# ---------------------------------------------------------------- spurious points

def test_rails_pass_just_inside_and_fail_just_outside():
    check_rails({"v(xddt.ea)": 1.549, "node_sr": -0.049}, 1.5, "here")
    with pytest.raises(SpuriousPoint, match="v\\(xddt.ea\\)"):
        check_rails({"v(xddt.ea)": 1.551}, 1.5, "here")
    with pytest.raises(SpuriousPoint, match="sweep_p_sr"):
        check_rails({"sweep_p_sr": -0.051}, 1.5, "here")


def steps_op(low, high):
    """Steps of half a's output current whose one-sided slopes are low and high."""
    return {"i(vhe)": 0.0, "i(vhf)": 0.0, "if_ym": low * STEP, "if_yp": -high * STEP,
            "ie_ym": 0.0, "ie_yp": 0.0, "if_fm": 0.0, "if_fp": 0.0, "ie_em": 0.0, "ie_ep": 0.0}


@pytest.mark.parametrize("low, high", [(10e-6, 10.4e-6), (10.4e-6, 10e-6)])
def test_slope_of_unequal_steps_in_both_orders(low, high):
    mean, difference = slope(steps_op(low, high), "gm", "a", "here")
    assert mean == pytest.approx(10.2e-6)
    assert difference == pytest.approx(0.4 / 10.4)


def test_slope_of_a_reversed_step_fails():
    with pytest.raises(SpuriousPoint):
        slope(steps_op(-10e-6, 10e-6), "gm", "a", "here")


def test_sample_sigma_by_hand():
    # mean 2, squares 1 + 0 + 1 over 2
    assert sample_sigma([1, 2, 3]) == pytest.approx(1.0)
    with pytest.raises(HandError):
        sample_sigma([1])


def test_a_spurious_point_runs_again_with_the_next_options():
    reruns = []

    def accept(op):
        if op == "bad":
            raise SpuriousPoint("spurious")
        return op

    def rerun(options, attempt):
        reruns.append(options)
        return "good"

    assert with_retries("bad", accept, rerun) == ("good", CONVERGENCE[1])
    assert reruns == [CONVERGENCE[1]]
    assert with_retries("good", accept, rerun) == ("good", CONVERGENCE[0])


def test_a_point_spurious_with_every_option_fails():
    def accept(op):
        raise SpuriousPoint("spurious")

    with pytest.raises(SpuriousPoint):
        with_retries("bad", accept, lambda options, attempt: "bad")


# ---------------------------------------------------------------- one device reading for both analyses

STRING = mos("mx", Size("pfet_01v8_lvt", 2, 0.5, series=2, parallel=3), "d", "g", "s", "VDD", "test string")


def string_op(path, skip=None):
    """Every quantity of every finger of a 2-series, 3-parallel device, unequal from finger to finger."""
    op = {}
    for number, finger in enumerate(STRING.fingers):
        for k, quantity in enumerate(QUANTITIES):
            name = devop.vector(path, finger.name, STRING.model, quantity)
            if name != skip:
                op[name] = -(1 + number) * 1e-6 * (k + 1) if quantity == "id" else (1 + number) * 0.1 + k * 0.01
    return op


def test_vector_names_the_path_in_lower_case():
    name = devop.vector("xdut.xddt", "M1a", "nfet_01v8_lvt", "id")
    assert name == "@m.xdut.xddt.xm1a.msky130_fd_pr__nfet_01v8_lvt[id]"
    assert vector("m1a", "nfet_01v8_lvt", "gm") == devop.vector("xddt", "m1a", "nfet_01v8_lvt", "gm")


def test_columns_current_and_string_vds_by_hand():
    strings = devop.columns(STRING)
    assert [[f.name for f in column] for column in strings] == [["mx_1_1", "mx_1_2"], ["mx_2_1", "mx_2_2"],
                                                                 ["mx_3_1", "mx_3_2"]]
    op = string_op("xddt")
    # The source fingers, numbers 0, 2 and 4, carry 1, 3 and 5 uA, and the first string's VDS is 0.15 + 0.25 V.
    assert devop.current(op, "xddt", STRING) == pytest.approx(9e-6)
    assert devop.string_vds(op, "xddt", STRING) == pytest.approx(0.4)


def test_both_analyses_read_one_device_alike():
    op = string_op("xddt")
    folded = device_op(op, STRING)
    read = cell_hand.read_place(op, cell_hand.Place("xddt", STRING))
    assert (folded.id, folded.vds, folded.vgs, folded.vth, folded.vdsat) == (read.id, read.vds, read.vgs, read.vth,
                                                                             read.vdsat)
    assert isinstance(folded, devop.SquareLaw) and isinstance(read, devop.SquareLaw)
    # the same id, gm and VGS give the same square-law terms in either reading
    same = cell_hand.Op(folded.id, folded.gm, folded.vgs, folded.vds, folded.vth, folded.vdsat)
    assert (same.k, same.vt, same.overdrive, same.margin) == (folded.k, folded.vt, folded.overdrive, folded.margin)


@pytest.mark.parametrize("quantity, finger", [("id", "mx_3_1"), ("vds", "mx_1_2")])
def test_a_missing_finger_fails_in_both_readings(quantity, finger):
    name = devop.vector("xddt", finger, STRING.model, quantity)
    op = string_op("xddt", skip=name)
    for read in (lambda: device_op(op, STRING), lambda: cell_hand.read_place(op, cell_hand.Place("xddt", STRING))):
        with pytest.raises(HandError, match=re.escape(f"has no {name}")):
            read()
