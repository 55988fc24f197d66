"""Tests of tools/model_bench.py without ngspice or Icarus: the OTA fit, the
path ratios and signs of the step runs, the summing-network gains, the noise
densities and the noise deck taken from benches/noise.sp."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import model_bench as mb  # noqa: E402
import spicerun as sr  # noqa: E402


def test_fit_ota_known_curve():
    e = np.arange(-3e-3, 3e-3 + 1e-9, 1e-6)
    vo = 0.8 * np.tanh(600 * (e - 1e-4) / 0.8)
    vos, a0, vsat = mb.fit_ota(e, vo)
    assert vos == pytest.approx(-1e-4, abs=2e-7)
    assert a0 == pytest.approx(600, rel=0.01)
    assert vsat == pytest.approx(0.8, abs=0.02)


def test_fit_ota_rejects_inverted_or_short_sweeps():
    e = np.arange(-3e-3, 3e-3 + 1e-9, 1e-6)
    with pytest.raises(sr.SpiceError):
        mb.fit_ota(e, -0.8 * np.tanh(600 * e / 0.8))
    with pytest.raises(sr.SpiceError):
        mb.fit_ota(e, 0.2 * np.tanh(600 * e / 0.2))


def test_fit_pair_known_curve():
    # a pair of 8 mS with a 90 mV linear range, balanced at e = -0.1 mV
    e = np.arange(-0.1, 0.1 + 1e-9, 0.5e-3)
    di = 8e-3 * 0.09 * np.tanh((e + 1e-4) / 0.09)
    gm, vl = mb.fit_pair(e, di, 1e-4)
    assert gm == pytest.approx(8e-3, rel=0.01)
    assert vl == pytest.approx(0.09, rel=0.02)
    # twice the range reads twice
    gm2, vl2 = mb.fit_pair(e, 8e-3 * 0.18 * np.tanh((e + 1e-4) / 0.18), 1e-4)
    assert vl2 == pytest.approx(0.18, rel=0.02)


def test_fit_pair_rejects_inverted_short_or_unbalanced_sweeps():
    e = np.arange(-0.1, 0.1 + 1e-9, 0.5e-3)
    with pytest.raises(sr.SpiceError):
        mb.fit_pair(e, -8e-3 * 0.09 * np.tanh(e / 0.09), 0.0)
    with pytest.raises(sr.SpiceError):
        mb.fit_pair(e[:40], 8e-3 * 0.09 * np.tanh(e[:40] / 0.09), 0.0)
    with pytest.raises(sr.SpiceError):
        mb.fit_pair(e, 8e-3 * 0.09 * np.tanh(e / 0.09), 0.2)
    with pytest.raises(sr.SpiceError):
        mb.fit_pair(e[::-1], 8e-3 * 0.09 * np.tanh(e[::-1] / 0.09), 0.0)


def test_pair_cell_brings_out_the_first_stage():
    text = mb.pair_cell(True, "qct_ota1")
    head = text.splitlines()[0].split()
    assert head[:2] == [".subckt", "qct_ota1_pair"]
    assert head[-2:] == ["o1a", "o1b"]
    assert text.rstrip().lower().endswith(".ends qct_ota1")
    assert "XM1a o1a ip s vss" in text


def test_pair_cell_needs_the_first_stage_nodes():
    with pytest.raises(sr.SpiceError):
        mb.pair_cell(True, "qct_cmp")


def test_path_ratios_known_answer():
    # int1: 40 mV gives -1e6 V/s; its DAC (0.5 V) +1.25e7 V/s, so 1.0 of the input's
    # current per volt. int2: -2e6 V/s; DAC -1.25e7 V/s, 0.25 per volt
    rc, ratio = mb.path_ratios([-1e6, -2e6], [1.25e7, -6.25e6], 0.5)
    assert rc == pytest.approx([40e-9, 20e-9])
    assert ratio == pytest.approx([1.0, 0.25])


def test_path_ratios_signs():
    with pytest.raises(sr.SpiceError):
        mb.path_ratios([1e6, -2e6], [1.25e7, -6.25e6], 0.5)
    with pytest.raises(sr.SpiceError):
        mb.path_ratios([-1e6, -2e6], [-1.25e7, -6.25e6], 0.5)
    with pytest.raises(sr.SpiceError):
        mb.path_ratios([-1e6, -2e6], [1.25e7, 6.25e6], 0.5)


def test_sum_gains():
    g2, vd0 = mb.sum_gains(0.84, -0.08)
    assert g2 == 0.84
    assert vd0 == pytest.approx(0.5)
    with pytest.raises(sr.SpiceError):
        mb.sum_gains(0.84, 0.08)
    with pytest.raises(sr.SpiceError):
        mb.sum_gains(1.2, -0.08)


def test_densities_give_back_the_powers():
    sw, sf = mb.densities(1e-10, 4e-12)
    lo, hi = mb.BAND
    assert sw * (hi - lo) == pytest.approx(1e-10)
    assert sf * math.log(hi / lo) == pytest.approx(4e-12)
    assert sf * math.log(hi / lo) != pytest.approx(1e-10)


def test_noise_deck_takes_the_corner():
    hdr = ".include /x/header.spice\n.include /x/netlist.spice\n"
    deck = mb.noise_deck(hdr, False, 2)
    assert ".include /x/netlist.spice" in deck
    assert ".param trimset=2" in deck
    assert ".lib" not in deck
    assert ".param vdd=1.2" not in deck
    assert "ip/qct_ota1.sp" not in deck
    assert ".include ip/qct_int1.sp" in deck
    assert "noise v(yp,yn)" in deck
    assert "ip/qct_ota1.sp" in mb.noise_deck(hdr, True, 0)


def test_integrating_c_removes_the_ota_share():
    # 5.6 kOhm both ways, 72 MHz: the step reads 0.787 pF more than C
    c = mb.integrating_c(5.6e3 * 15.55e-12, 5.6e3, 5.6e3, 72e6)
    assert c == pytest.approx(15.55e-12 - 2 / 5.6e3 / (2 * math.pi * 72e6), rel=1e-9)
    assert c == pytest.approx(14.76e-12, abs=0.01e-12)
    with pytest.raises(sr.SpiceError):
        mb.integrating_c(1e-12, 5.6e3, 5.6e3, 1e6)


def test_lag_known_answer_and_flat_output():
    # ramp from 0 at 402 ns: 1 V at 430 ns, 2.5 V at 470 ns over its slope
    s = 1.5 / 40e-9
    x = (0.0, (430e-9 - 402e-9) * s, (470e-9 - 402e-9) * s)
    assert mb.lag(x) == pytest.approx(2e-9, rel=1e-6)
    # the same ramp falling
    assert mb.lag(tuple(-v for v in x)) == pytest.approx(2e-9, rel=1e-6)
    with pytest.raises(sr.SpiceError):
        mb.lag((0.1, 0.1, 0.1))


def test_model_lag_follows_the_feedback_factor():
    # with a large gain the lag is (C + Cp) / (C 2 pi GBW): 1.59 ns, then twice that
    lags = mb.model_lag(5e3, 5e3, 10e-12, [0.0, 10e-12], 1e5, 100e6, 1.0)
    assert lags[0] == pytest.approx(1.59e-9, rel=0.05)
    assert lags[1] / lags[0] == pytest.approx(2.0, rel=0.05)


def test_virtual_ground_c_gives_back_its_own_lag():
    args = (5.6e3, 5.6e3, 14.8e-12, 770.0, 72e6, 1.7)
    target = float(mb.model_lag(args[0], args[1], args[2], 3e-12, *args[3:])[0])
    assert mb.virtual_ground_c(target, *args) == pytest.approx(3e-12, rel=0.02)
    assert mb.virtual_ground_c(0.5e-9, *args) == 0.0
    with pytest.raises(sr.SpiceError):
        mb.virtual_ground_c(50e-9, *args)


def test_fit_arm_known_cubic():
    v = np.arange(-0.3, 0.3001, 0.005)
    i = 1.0 / 5.6e3 * (v + 0.02 * v ** 2 - 0.5 * v ** 3)
    assert mb.fit_arm(v, i) == pytest.approx(-0.5, rel=1e-6)
    with pytest.raises(sr.SpiceError):
        mb.fit_arm(v, -i)
    with pytest.raises(sr.SpiceError):
        mb.fit_arm(v[40:80], i[40:80])


def test_h3_of_a_cubic():
    # v + K3 v^3 with K3 = -0.5 /V2 at 0.125 V: 0.5 * 0.125^2 / 4 = 1.95e-3, -54.2 dBc
    assert mb.h3_dbc(-0.5, 0.125) == pytest.approx(-54.18, abs=0.01)
    assert mb.h3_dbc(0.5, 0.25) == pytest.approx(-54.18 + 12.04, abs=0.01)
    assert mb.h3_dbc(0.0, 0.125) == -200.0


def test_input_arm_reads_the_schematic():
    arm = mb.input_arm()
    assert len(arm) == 4
    assert all("w=" in a and "l=" in a for a in arm)


def test_peaks_parse_and_fail():
    text = "peak e1 = 1.250000e-03\npeak e2 = 2.000000e-02\ncycles = 10\n"
    assert mb.peaks(text) == {"e1": 1.25e-3, "e2": 2e-2}
    with pytest.raises(sr.SpiceError):
        mb.peaks("peak e1 = 1e-3\ncycles = 10\n")
    with pytest.raises(sr.SpiceError):
        mb.peaks("peak e1 = nan\npeak e2 = 1e-3\n")


def test_pair_cell_without_signoff_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(sr.SpiceError):
        mb.pair_cell(False, "qct_ota1")


# ------------------------------------------- the circuit's third harmonic

def _rows(n=4096, kin=9, amp=0.25, e1=None, e2=None):
    t = np.arange(n)
    u = amp * np.cos(2 * math.pi * kin * t / n) + 1e-3
    z = np.zeros(n)
    return np.column_stack([u, z if e1 is None else e1(t), z if e2 is None else e2(t)])


FS = 40e6
N, KIN = 4096, 9
FIN = KIN * FS / N                 # 87.890625 kHz
W3 = 2 * math.pi * 3 * FIN


def test_circuit_h3_int1_known_answer():
    a = 0.25 * 10 ** (-80 / 20)
    h = mb.circuit_h3(_rows(e1=lambda t: a * np.cos(2 * math.pi * 3 * KIN * t / N + 0.7)), FIN, 90e-9)
    assert 10 * math.log10(h["int1"]) == pytest.approx(-80.0, abs=0.01)
    assert 10 * math.log10(h["circuit"]) == pytest.approx(-80.0, abs=0.01)
    assert h["int2"] < 1e-20
    # a harmonic twice as large reads 6 dB more
    h2 = mb.circuit_h3(_rows(e1=lambda t: 2 * a * np.cos(2 * math.pi * 3 * KIN * t / N)), FIN, 90e-9)
    assert 10 * math.log10(h2["int1"] / h["int1"]) == pytest.approx(6.02, abs=0.01)


def test_circuit_h3_refers_int2_through_the_first_integrator():
    b = 1e-4
    rc = 90e-9
    h = mb.circuit_h3(_rows(e2=lambda t: b * np.cos(2 * math.pi * 3 * KIN * t / N)), FIN, rc)
    assert h["int2"] == pytest.approx((b * W3 * rc / 0.25) ** 2, rel=1e-6)
    assert h["int1"] < 1e-20
    # a first integrator twice as slow halves eps2's share (6 dB)
    h2 = mb.circuit_h3(_rows(e2=lambda t: b * np.cos(2 * math.pi * 3 * KIN * t / N)), FIN, 2 * rc)
    assert 10 * math.log10(h2["int2"] / h["int2"]) == pytest.approx(6.02, abs=0.01)


def test_circuit_h3_adds_the_two_as_phasors():
    # eps2 referred to the input is j w Rin1 C1 eps2, so eps1 = w Rin1 C1 b sin
    # cancels eps2 = b cos, and the opposite sign doubles it
    b, rc = 1e-4, 90e-9
    g = W3 * rc * b
    ph = lambda t: 2 * math.pi * 3 * KIN * t / N  # noqa: E731
    h = mb.circuit_h3(_rows(e1=lambda t: g * np.sin(ph(t)), e2=lambda t: b * np.cos(ph(t))), FIN, rc)
    assert h["circuit"] < 1e-6 * h["int1"]
    h = mb.circuit_h3(_rows(e1=lambda t: -g * np.sin(ph(t)), e2=lambda t: b * np.cos(ph(t))), FIN, rc)
    assert h["circuit"] == pytest.approx(4 * h["int1"], rel=1e-6)


def test_circuit_h3_keeps_a_slow_drift_out():
    # a ramp in eps1 (settling, flicker) of 1 mV leaves a -100 dBc harmonic
    a = 0.25 * 10 ** (-100 / 20)
    h = mb.circuit_h3(_rows(e1=lambda t: a * np.cos(2 * math.pi * 3 * KIN * t / N) + 1e-3 * t / N),
                      FIN, 90e-9)
    assert 10 * math.log10(h["int1"]) == pytest.approx(-100.0, abs=0.5)


def test_circuit_h3_rejects_bad_records():
    rows = _rows()
    with pytest.raises(ValueError):
        mb.circuit_h3(rows[:-1], FIN, 90e-9)        # tone no longer coherent
    with pytest.raises(ValueError):
        mb.circuit_h3(rows[:, :2], FIN, 90e-9)
    with pytest.raises(ValueError):
        mb.circuit_h3(rows, FIN, 0.0)
    bad = rows.copy()
    bad[7, 1] = np.nan
    with pytest.raises(ValueError):
        mb.circuit_h3(bad, FIN, 90e-9)
    flat = rows.copy()
    flat[:, 0] = 0.0
    with pytest.raises(ValueError):
        mb.circuit_h3(flat, FIN, 90e-9)


def test_read_errs_needs_whole_rows(tmp_path):
    good = tmp_path / "errs.txt"
    good.write_text("".join(f"{k * 1e-3:.6e} 1e-6 2e-6\n" for k in range(10)))
    assert mb.read_errs(good, 8).shape == (8, 3)
    with pytest.raises(sr.SpiceError):
        mb.read_errs(good, 10)                      # one row more than the settling needs
    cut = tmp_path / "cut.txt"
    cut.write_text(good.read_text() + "1e-3\n")
    with pytest.raises(sr.SpiceError):
        mb.read_errs(cut, 8)
    with pytest.raises(sr.SpiceError):
        mb.read_errs(tmp_path / "none.txt", 8)
    nan = tmp_path / "nan.txt"
    nan.write_text(good.read_text() + "1e-3 nan 2e-6\n")
    with pytest.raises(sr.SpiceError):
        mb.read_errs(nan, 9)


MODEL = dict(rin1=5600.0, c1=15e-12, cp1=1e-12, rd1=5600.0, a01=3000.0, vl1=100.0, vsat1=100.0,
             gbw1=100e6, r21=21900.0, c2=1.9e-12, cp2=0.1e-12, rd2=33600.0, a02=1000.0, vl2=100.0,
             vsat2=100.0, gbw2=150e6, ra=6376.0, rb=33624.0, sw=0.0, sf=0.0)


def _model_h3(tmp_path, k3, rg=0.0):
    exe = mb.compile_model(tmp_path)
    q = dict(MODEL, k3=k3, rg=rg, errs=str(tmp_path / "errs.txt"))
    mb.run_model(exe, tmp_path, q, "bits", cycles=N, skip=256)
    return mb.circuit_h3(mb.read_errs(tmp_path / "errs.txt", N), FIN, q["rin1"] * q["c1"])


def test_model_errors_read_a_known_cubic(tmp_path):
    # an input arm i = u/R (1 + K3 u^2/4) at u = 0.25 cos: third harmonic
    # K3 A^2 / 16 = -60 dBc for K3 = 0.256 /V2; the OTAs are made linear
    h = _model_h3(tmp_path, 0.256)
    assert 10 * math.log10(h["int1"]) == pytest.approx(-60.0, abs=0.3)
    assert 10 * math.log10(h["circuit"]) == pytest.approx(-60.0, abs=0.3)


def test_model_errors_of_a_linear_loop_are_small(tmp_path):
    # in the resonator mode: Rg's share of the virtual ground's current is an
    # error like Rin1's and Rd1's, its x2 term is not
    h = _model_h3(tmp_path, 0.0, rg=_rg(MODEL))
    assert 10 * math.log10(h["circuit"]) < -90.0


# ------------------------------------------- the resonator

F0 = 180.42e3


def _step_c(c, r, rd, gbw):
    # the capacitance that the model's step response reads (integrating_c)
    return c + (1 / r + 1 / rd) / (2 * math.pi * gbw)


def _rg(p, f0=F0):
    return mb.rg_for(f0, _step_c(p["c1"], p["rin1"], p["rd1"], p["gbw1"]), p["r21"],
                     _step_c(p["c2"], p["r21"], p["rd2"], p["gbw2"]))


def test_rg_for_known_answer():
    # w0^2 = 1/(Rg C1 R21 C2): 1.12 Mohm at 180.42 kHz, 15.94 pF, 21.9 kohm, 1.99 pF
    rg = mb.rg_for(F0, 15.94e-12, 21.9e3, 1.99e-12)
    assert rg == pytest.approx(1.0 / ((2 * math.pi * F0) ** 2 * 15.94e-12 * 21.9e3 * 1.99e-12))
    assert rg == pytest.approx(1.120e6, rel=2e-3)
    assert mb.rg_for(2 * F0, 15.94e-12, 21.9e3, 1.99e-12) == pytest.approx(rg / 4)
    assert mb.rg_for(F0, 2 * 15.94e-12, 21.9e3, 1.99e-12) == pytest.approx(rg / 2)


@pytest.mark.parametrize("bad", [0.0, -F0, float("nan"), float("inf"), None, "180e3"])
def test_rg_for_rejects_garbled_input(bad):
    with pytest.raises(sr.SpiceError):
        mb.rg_for(bad, 15.94e-12, 21.9e3, 1.99e-12)
    with pytest.raises(sr.SpiceError):
        mb.rg_for(F0, 15.94e-12, bad, 1.99e-12)


def test_model_resonance_lands_on_f0():
    # ideal OTAs: the formula itself; the model's own OTAs with Rg from the
    # steps' capacitance: within 0.2 %, and 4 % low from the bare capacitors
    ideal = dict(MODEL, a01=1e7, a02=1e7, gbw1=1e13, gbw2=1e13)
    assert mb.model_resonance(dict(ideal, rg=mb.rg_for(F0, ideal["c1"], ideal["r21"], ideal["c2"]))) \
        == pytest.approx(F0, rel=2e-4)
    assert mb.model_resonance(dict(MODEL, rg=_rg(MODEL))) == pytest.approx(F0, rel=2e-3)
    bare = mb.rg_for(F0, MODEL["c1"], MODEL["r21"], MODEL["c2"])
    assert mb.model_resonance(dict(MODEL, rg=bare)) / F0 - 1 == pytest.approx(-0.039, abs=0.003)
    # twice Rg, 1/sqrt(2) the frequency
    assert mb.model_resonance(dict(MODEL, rg=2 * _rg(MODEL))) == pytest.approx(F0 / math.sqrt(2),
                                                                             rel=3e-3)


def test_model_without_rg_reads_its_leaks_only():
    # no Rg: the integrators' leaks alone, far below the f0 row's 156.9 kHz
    assert abs(mb.model_resonance(dict(MODEL, rg=0.0))) < 20e3
    assert abs(mb.model_resonance(dict(MODEL))) < 20e3


def _ring(tmp_path, exe, rg, name, n=1200):
    # the DAC levels at zero, so that the loop is open, and a 1 mV input from
    # the start: x2 rings about u Rg/Rin1
    states = tmp_path / f"{name}_states.txt"
    mb.run_model(exe, tmp_path, dict(MODEL, rg=rg, vd1=0.0, vd2=0.0, vd0=0.0, states=str(states)),
                 name, cycles=n, amp=0.0, dc=0.002, skip=0)
    return np.loadtxt(states)[:, 2]


def test_model_rings_at_its_resonance(tmp_path):
    exe = mb.compile_model(tmp_path)
    rg = _rg(MODEL)
    x = _ring(tmp_path, exe, rg, "ring")
    z = x - x[200:].mean()
    up = [k + z[k] / (z[k] - z[k + 1]) for k in range(len(z) - 1) if z[k] < 0 <= z[k + 1]]
    assert len(up) == 6
    f = 1 / (np.mean(np.diff(up)) * 25e-9)
    assert f == pytest.approx(mb.model_resonance(dict(MODEL, rg=rg)), rel=3e-3)
    assert f == pytest.approx(F0, rel=3e-3)
    # x2 comes back with the sign of the DAC: it rings from zero about
    # +u Rg/Rin1 (the mean over whole periods) up to twice that
    whole = x[int(np.ceil(up[0])):int(np.ceil(up[-1]))].mean()
    assert whole == pytest.approx(1e-3 * rg / MODEL["rin1"], rel=0.03)
    assert x.max() == pytest.approx(2e-3 * rg / MODEL["rin1"], rel=0.05)
    assert x.min() > -1e-3
    # no Rg, no ring: x2 integrates the input's ramp away
    flat = _ring(tmp_path, exe, 0.0, "flat")
    assert np.all(np.diff(flat) > 0) and flat[-1] > 10 * x.max()


def test_model_refuses_a_negative_rg(tmp_path):
    exe = mb.compile_model(tmp_path)
    with pytest.raises(sr.SpiceError, match="rg must be"):
        mb.run_model(exe, tmp_path, dict(MODEL, rg=-1e6), "negative", cycles=16, skip=0)
