"""Mismatch-sample figures"""
import pytest

from noalay.fdccii import samples
from noalay.sim import bench


def dc(gains, errors=(0.5,), idd=216.0):
    return {"gain": list(gains), "iz_error_pct": list(errors), "idd_ua": [idd]}


def trim(offset=0.4, raw=-3.0, code=17):
    return {"offset_mv": offset, "offset_raw_mv": abs(raw), "vx_raw_mv": raw, "code": code}


def test_a_sample_inside_every_limit_has_no_miss():
    row = samples.judge(1, dc([0.99, 1.0]), trim())
    print(row)
    assert row["misses"] == []


@pytest.mark.parametrize("gains, expected", [([0.97999, 0.99], "under 0.98"), ([0.99, 1.01001], "over 1.01")])
def test_a_gain_just_past_a_limit_is_a_miss(gains, expected):
    row = samples.judge(1, dc(gains))
    print(row["misses"])
    assert len(row["misses"]) == 1 and expected in row["misses"][0]


def test_iz_error_and_trimmed_offset_just_past_their_limits_are_misses():
    row = samples.judge(1, dc([0.99], errors=(0.1, 2.001)), trim(offset=1.5001))
    print(row["misses"])
    assert len(row["misses"]) == 2
    assert "2.001 % over 2.0" in row["misses"][0] and "1.500 mV over 1.5" in row["misses"][1]
    assert samples.judge(1, dc([0.99], errors=(2.0,)), trim(offset=1.5))["misses"] == []


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_summary_picks_each_worst_in_both_orders(order):
    rows = {1: samples.judge(1, dc([0.985, 1.002], errors=(3.0,)), trim(offset=0.2, raw=-8.0, code=20)),
            2: samples.judge(2, dc([0.991, 1.007], errors=(1.0,)), trim(offset=0.9, raw=4.0, code=14))}
    found = samples.summary([rows[seed] for seed in order])
    print(found)
    assert found["gain_least"] == (0.985, 1)
    assert found["gain_greatest"] == (1.007, 2)
    assert found["iz_error_pct"] == (3.0, 1)
    assert found["offset_mv"] == (0.9, 2)
    assert found["offset_raw_mv"] == (8.0, 1)
    assert found["raw_mean_mv"] == pytest.approx(-2.0)
    assert found["raw_sigma_mv"] == pytest.approx(8.485281, rel=1e-6)
    assert found["codes"] == [14, 20]
    assert found["missed"] == [1]


def test_no_sample_and_a_missing_figure_fail():
    with pytest.raises(samples.SampleError, match="no samples"):
        samples.summary([])
    with pytest.raises(samples.SampleError, match="no iz_error_pct"):
        samples.collect([("gain", 0.99), ("idd_ua", 216.0)], samples.DC_FIGURES, "sample 3")


def test_a_garbled_figure_fails():
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.figures("gain = 0.99.1\n")
    with pytest.raises(bench.BenchError):
        bench.figures("gain = nan\n")


def test_the_header_draws_sample_k_with_seed_k():
    text = samples.header(7)
    print(text.splitlines()[0], text.splitlines()[-3:])
    assert ".param MC_MM_SWITCH=1" in text.splitlines()
    assert text.splitlines()[-3:] == [".option seed=7", ".temp 27", ".param vdd=1.5"]


@pytest.mark.parametrize("idd", [100.0 * (1 + samples.CURRENT_TOLERANCE) + 0.01,
                                 100.0 * (1 - samples.CURRENT_TOLERANCE) - 0.01, -436.7])
def test_a_supply_current_past_its_tolerance_is_no_working_part(idd):
    with pytest.raises(samples.SampleError, match="not a working part"):
        samples.working(5, {"idd_ua": [idd]}, 100.0)


def test_a_supply_current_inside_its_tolerance_is_a_working_part():
    samples.working(5, {"idd_ua": [100.0 * (1 + samples.CURRENT_TOLERANCE) - 0.01]}, 100.0)


def test_a_missing_expected_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(samples, "EXPECTED", tmp_path / "none.csv")
    assert samples.main(["--samples", "1", "--work", str(tmp_path)]) == 1
