"""Tests of benches/dacdelay_post.py on records built with known delays."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import dacdelay_post as dp  # noqa: E402

T = 25e-9
T0 = 10e-9
VDD = 1.2
DT = 10e-12
PERIODS = 14


def ramp(t, start, width, v0, v1):
    return v0 + (v1 - v0) * np.clip((t - start) / width, 0.0, 1.0)


def record(delays, q_delay=(200e-12, 230e-12), charge=(2e-15, 5e-15), cm=(0.0, 0.0)):
    """A modulator record whose bit changes at every falling edge, rising
    first; delays maps each slice to (rise, fall) of its 100 ps ramp's middle
    after the clock pin's edge. charge is drawn from vrefp as a 200 ps
    triangle by direction; cm is the common-mode step's area (V s) by
    direction as a 100 ps pulse at the output pair."""
    t = np.arange(0.0, T0 + PERIODS * T, DT)
    falls = T0 + T / 2 + np.arange(PERIODS) * T
    ck = np.full_like(t, VDD)
    for tf in falls:
        ck = np.minimum(ck, VDD - ramp(t, tf - 50e-12, 100e-12, 0, VDD) + ramp(t, tf + T / 2 - 50e-12, 100e-12, 0, VDD))
    ck[t < T0] = 0.0
    w = {"ck": ck, "clk": np.interp(t - 120e-12, t, ck)}
    bit = np.full_like(t, -1.0)
    level = -1.0
    dv = {name: np.full_like(t, 0.5 * (-1.0 if name == "dac1" else 1.0)) for name, _, _ in dp.SLICES}
    q = np.zeros_like(t)
    irp = np.full_like(t, 20e-6)
    cmv = {name: np.full_like(t, 0.6) for name, _, _ in dp.SLICES}
    for k, tf in enumerate(falls):
        new = 1.0 if level < 0 else -1.0
        d = 0 if new > 0 else 1
        start = tf + q_delay[d] - 50e-12
        q = np.where(t >= start, ramp(t, start, 100e-12, 0 if new > 0 else VDD, VDD if new > 0 else 0), q)
        for name, _, _ in dp.SLICES:
            sign = 1.0 if name == "dac1" else -1.0
            mid = tf + delays[name][d]
            dv[name] = np.where(t >= mid - 50e-12,
                                ramp(t, mid - 50e-12, 100e-12, -0.5 * sign * new, 0.5 * sign * new), dv[name])
            # a 100 ps pulse of area cm[d]
            cmv[name] += np.where((t >= mid) & (t < mid + 100e-12), cm[d] / 100e-12, 0.0)
        # a triangle of 200 ps: peak 2 q / 200 ps
        tri = np.clip(1 - np.abs(t - (tf + 300e-12)) / 100e-12, 0, None) * charge[d] / 100e-12
        irp += tri
        level = new
        bit = np.where(t >= tf, new, bit)
    w["q"] = q
    w["qb"] = VDD - q
    for name, p, n in dp.SLICES:
        w[p] = cmv[name] + dv[name] / 2
        w[n] = cmv[name] - dv[name] / 2
    w["irp"] = irp
    w["irn"] = -irp
    w["vrefp"] = np.full_like(t, 0.85)
    w["vrefn"] = np.full_like(t, 0.35)
    return t, w


DELAYS = {"dac1": (500e-12, 510e-12), "dac2": (540e-12, 533e-12), "dac0": (560e-12, 561e-12)}


def test_known_delays_by_slice_and_direction():
    t, w = record(DELAYS)
    f = dp.measure(t, w, VDD, skip=2)
    for name, (r, fl) in DELAYS.items():
        assert f[name + "_rise"] == pytest.approx(r, abs=0.2e-12)
        assert f[name + "_fall"] == pytest.approx(fl, abs=0.2e-12)
        assert f[name + "_skew"] == pytest.approx(r - fl, abs=0.2e-12)
        # a symmetric ramp crosses its middle at its middle
        assert f[name + "_cross_rise"] == pytest.approx(r, abs=0.2e-12)
    assert f["skew"] == pytest.approx(10e-12, abs=0.2e-12)
    assert f["n_rise"] >= 5 and f["n_fall"] >= 5


def test_worst_slice_in_both_orders():
    a = {"dac1": (500e-12, 503e-12), "dac2": (500e-12, 507e-12), "dac0": (500e-12, 500e-12)}
    b = {"dac1": (500e-12, 507e-12), "dac2": (500e-12, 503e-12), "dac0": (500e-12, 500e-12)}
    for d in (a, b):
        t, w = record(d)
        assert dp.measure(t, w, VDD, skip=2)["skew"] == pytest.approx(7e-12, abs=0.2e-12)
    # a later rise counts as much as a later fall
    t, w = record({"dac1": (509e-12, 500e-12), "dac2": (500e-12, 504e-12), "dac0": (500e-12, 500e-12)})
    f = dp.measure(t, w, VDD, skip=2)
    assert f["dac1_skew"] == pytest.approx(9e-12, abs=0.2e-12)
    assert f["skew"] == pytest.approx(9e-12, abs=0.2e-12)


def test_charge_common_mode_and_flip_flop():
    t, w = record(DELAYS, charge=(2e-15, 5e-15), cm=(1e-12 * 1e-3, -3e-12 * 1e-3))
    f = dp.measure(t, w, VDD, skip=2)
    assert f["q_vrefp_rise"] == pytest.approx(2e-15, rel=0.02)
    assert f["q_vrefp_fall"] == pytest.approx(5e-15, rel=0.02)
    assert f["q_vrefn_fall"] == pytest.approx(-5e-15, rel=0.02)
    assert f["dac1_cm_rise"] == pytest.approx(1e-15, rel=0.02)
    assert f["dac0_cm_fall"] == pytest.approx(-3e-15, rel=0.02)
    # q's ramp is 100 ps long from 50 ps before its stated delay
    assert f["q_rise"] == pytest.approx(200e-12, abs=1e-12)
    assert f["q_fall"] == pytest.approx(230e-12, abs=1e-12)
    assert f["clk_fall"] == pytest.approx(120e-12, abs=1e-12)


def test_report_units():
    t, w = record(DELAYS)
    lines = dict(x.split(" = ") for x in dp.report(dp.measure(t, w, VDD, skip=2)))
    assert float(lines["dac1_skew_ps"]) == pytest.approx(-10.0, abs=0.2)
    assert float(lines["skew_ps"]) == pytest.approx(10.0, abs=0.2)
    assert float(lines["q_vrefp_rise_fc"]) == pytest.approx(2.0, rel=0.02)


def test_main_reads_a_wrdata_file(tmp_path, capsys):
    t, w = record(DELAYS)
    keep = np.arange(0, len(t), 1)
    rows = np.column_stack([c for name in dp.COLUMNS for c in (t[keep], w[name][keep])])
    path = tmp_path / "waves.txt"
    np.savetxt(path, rows, fmt="%.9e")
    assert dp.main(["--file", str(path), "--vdd", "1.2", "--skip", "2"]) == 0
    out = dict(x.split(" = ") for x in capsys.readouterr().out.strip().splitlines())
    assert float(out["skew_ps"]) == pytest.approx(10.0, abs=0.2)


def test_missing_garbled_or_still_records_fail(tmp_path, capsys):
    assert dp.main(["--file", str(tmp_path / "none.txt"), "--vdd", "1.2"]) == 1
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2 3\n4 5 6\n")
    assert dp.main(["--file", str(bad), "--vdd", "1.2"]) == 1
    # no vdd from anywhere
    os.environ.pop("SIGNOFF_VDD", None)
    assert dp.main(["--file", str(bad)]) == 1
    # a bit that never changes gives no delay
    t, w = record(DELAYS)
    w["q"] = np.zeros_like(t)
    with pytest.raises(dp.DelayError):
        dp.measure(t, w, VDD, skip=2)
    # a q stuck half-way is not read as a bit
    t, w = record(DELAYS)
    w["q"] = np.full_like(t, VDD / 2)
    with pytest.raises(dp.DelayError):
        dp.measure(t, w, VDD, skip=2)


def test_two_bits_of_each_direction_are_the_least():
    t, w = record(DELAYS)
    # 14 edges, every one a transition: skip 10 leaves two of each, 11 one rise
    f = dp.measure(t, w, VDD, skip=10)
    assert (f["n_rise"], f["n_fall"]) == (2, 2)
    assert f["dac1_skew"] == pytest.approx(-10e-12, abs=0.2e-12)
    with pytest.raises(dp.DelayError):
        dp.measure(t, w, VDD, skip=11)
