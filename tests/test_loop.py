"""Tests of tools/loop.py: the ideal loop, its simulation, the state scaling and
the per-path coefficient fit."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import loop  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_pulse_response_is_0_2_3_4():
    l = loop.pulse_response(9)
    assert np.allclose(l, [0, 2, 3, 4, 5, 6, 7, 8, 9, 10], atol=1e-12)
    # l[1] = k0 + k1 (1 - tau) + k2 (1 - tau)^2 / 2
    assert loop.K0 + loop.K1 * 0.5 + loop.K2 * 0.125 == 2.0


def test_pulse_response_moves_with_tau():
    # the delay is what the direct path fixes: at tau = 0.6 the same k give l[1] < 2
    l = loop.pulse_response(3, tau=0.6)
    assert l[1] == pytest.approx(0.875 + 2 * 0.4 + 0.5 * 0.16)
    assert l[2] == pytest.approx(0.5 * (1.4 ** 2 - 0.4 ** 2) + 2.0)


def fine_step(u, ncycles, sub=400, k0=loop.K0, k1=loop.K1, k2=loop.K2, tau=loop.TAU, bprev=1.0):
    """Independent check: midpoint integration of the continuous-time loop on
    `sub` steps a period (tau on the grid), comparator at each edge."""
    h = 1.0 / sub
    jt = int(round(tau * sub))
    x1 = x2 = 0.0
    bp = bprev
    bits, ys = [], []
    for n in range(ncycles):
        y = x2 - k0 * bp
        b = 1.0 if y >= 0 else -1.0
        bits.append(b)
        ys.append(y)
        for j in range(sub):
            v = bp if j < jt else b
            um = u(n + (j + 0.5) * h)
            x1m = x1 + 0.5 * h * (um - v) + 0.0
            x2 += h * (k2 * x1m - k1 * v)
            x1 += h * (um - v)
        bp = b
    return np.array(bits), np.array(ys)


@pytest.mark.parametrize("bprev", [1.0, -1.0])
def test_exact_discretisation_matches_fine_steps(bprev):
    amp, f = 0.5, 87890.625
    inp = loop.SineInput(amp, f, T=25e-9, t0=3e-9)
    w, ph = 2 * math.pi * f * 25e-9, 2 * math.pi * f * 3e-9
    r = loop.simulate(inp, 150, bprev=bprev)
    b, y = fine_step(lambda s: amp * math.sin(w * s + ph), 150, bprev=bprev)
    assert np.max(np.abs(r.y - y)) < 1e-4
    assert np.array_equal(r.b, b)


def test_sampled_input_matches_dc_and_sine():
    n = 300
    r1 = loop.simulate(loop.SineInput(0.0, 1.0, dc=0.3), n)
    r2 = loop.simulate(loop.SampledInput(np.full(n + 1, 0.3)), n)
    assert np.array_equal(r1.b, r2.b)
    assert np.allclose(r1.y, r2.y, atol=1e-12)
    with pytest.raises(loop.LoopError):
        loop.simulate(loop.SampledInput(np.zeros(10)), 10)


def test_loop_equation_in_z_holds():
    """y[n] = (u through both integrators)[n] - sum_m l[n - m] b[m] - (start bit's
    half pulse): the simulated loop is L(z) = (2z - 1)/(z - 1)^2, NTF = (1 - z^-1)^2."""
    N = 400
    inp = loop.SineInput(0.5, 87890.625, T=25e-9)
    bprev = -1.0
    r = loop.simulate(inp, N, bprev=bprev)
    du1, du2 = inp.integrals(np.arange(N), np.ones(N))
    x1u = np.concatenate(([0.0], np.cumsum(du1)))
    x2u = np.concatenate(([0.0], np.cumsum(x1u[:-1] + du2)))
    l = loop.pulse_response(N)
    tau = loop.TAU
    for n in range(N):
        fb = sum(l[n - m] * r.b[m] for m in range(n))
        start = loop.K0 if n == 0 else loop.K1 * tau + loop.K2 * (tau * n - tau * tau / 2)
        assert r.y[n] == pytest.approx(x2u[n] - fb - bprev * start, abs=1e-9)
    # and (1 - z^-1)^2 of the quantisation error plus the input part gives the bits
    q = r.b - r.y
    lhs = r.b + np.array([sum(l[n - m] * r.b[m] for m in range(n)) for n in range(N)])
    assert np.allclose(lhs - q, x2u[:N] - bprev * np.array(
        [loop.K0 if n == 0 else loop.K1 * tau + loop.K2 * (tau * n - tau * tau / 2)
         for n in range(N)]), atol=1e-9)


def test_noise_shaping_is_second_order():
    # in-band quantisation noise of the bits falls about 15 dB for each halving
    # of the band (40 dB/decade NTF: 2^5 in power); first order would give 9 dB
    N = 65536
    r = loop.simulate(loop.SineInput(0.5, 40e6 * 144 / N, T=25e-9), N + 256)
    b = r.b[256:]
    w = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(N) / N)
    p = np.abs(np.fft.rfft(b * w)) ** 2
    p[141:148] = 0.0      # the tone
    lo = p[3:257].sum()   # 0 .. fB/2
    hi = p[257:513].sum()  # fB/2 .. fB
    assert 11.0 < 10 * np.log10(hi / lo) < 17.0


def test_fine_states_hit_the_edges():
    r = loop.simulate(loop.SineInput(0.5, 87890.625, T=25e-9), 200)
    x1, x2 = r.fine_states(32)
    assert np.allclose(x1[:, 0], r.x1[:200])
    assert np.allclose(x2[:, 0], r.x2[:200])
    # the comparator input is x2 - k0 b_prev at each edge
    bp = np.concatenate(([1.0], r.b[:-1]))
    assert np.allclose(x2[:, 0] - loop.K0 * bp, r.y)


def test_scale_known_answer():
    v = loop.scale(2.5, 5.0)
    assert v["C1"] == pytest.approx(3.90625e-12, rel=1e-12)
    assert v["R21"] == pytest.approx(25e3, rel=1e-12)
    assert v["Rd2"] == pytest.approx(39062.5, rel=1e-12)
    assert v["Ra"] == pytest.approx(40e3 * 0.14 / 1.14, rel=1e-12)
    assert v["Rb"] == pytest.approx(40e3 / 1.14, rel=1e-12)
    # the circuit's ratios are the loop's
    k2, k1, k0 = v["g2"] * v["c1"] * v["a1"], v["g2"] * v["a2"], v["g0"]
    assert k1 / k2 == pytest.approx(2.0) and k0 / k2 == pytest.approx(0.875)
    # each state peaks at 0.4 V differential
    assert 0.5 * v["a1"] * 2.5 == pytest.approx(0.4)
    assert 0.5 * v["a1"] * v["c1"] * 5.0 == pytest.approx(0.4)
    with pytest.raises(loop.LoopError):
        loop.scale(0.0, 5.0)


def test_state_peaks_take_the_worst_in_both_orders():
    # the two start bits at +0.4 FS give unequal peaks (x2n 4.0 and 2.575)
    a = ("dc", 0.4, 1)
    b = ("dc", 0.4, -1)
    c = ("sine", 0.5, 87890.625, -1)
    for cases in ([a, b, c], [c, b, a], [b, a], [a, b]):
        P1, P2, per = loop.state_peaks(cases, ncycles=3000)
        assert P1 == max(p[1] for p in per) and P2 == max(p[2] for p in per)
    P1ab, P2ab, _ = loop.state_peaks([a, b], ncycles=3000)
    P1ba, P2ba, _ = loop.state_peaks([b, a], ncycles=3000)
    assert (P1ab, P2ab) == (P1ba, P2ba)
    assert P2ab == pytest.approx(4.0, abs=1e-9)
    assert loop.state_peaks([b], ncycles=3000)[1] == pytest.approx(2.575, abs=1e-9)
    with pytest.raises(loop.LoopError):
        loop.state_peaks([("dc", 0.4, 0)], ncycles=10)


def paths(tau2, tau1, tau0=loop.TAU, k1=2.0, k0=0.875):
    n = np.arange(1, 7)
    return (loop.path_pulse(n, 2, tau2), k1 * loop.path_pulse(n, 1, tau1),
            k0 * loop.path_pulse(n, 0, tau0))


def test_fit_recovers_known_resistors():
    # the ideal paths measured with Rd2 30 % high and Ra/Rb off: h2 is 1/1.3 of
    # its ideal, and g0/g2 is 0.14/0.86 instead of the loop's 0.875 g2 c1 a1
    h1, h2, h0 = paths(0.5, 0.5)
    rd2_true, ra, rb = 39e3, 5.6e3, 34.4e3
    g2o, g0o = rb / 40e3, ra / 40e3
    # the true design: g0/g2 = 0.14 / 0.86 with the same c1 a1 scale as measured
    g2t, g0t = 0.86, 0.14
    H1 = h1 * g2o / g2t
    H2 = h2 * (g2o / g2t) / 1.3
    H0 = h0 * g0o / g0t
    r = loop.fit_paths(H1, H2, H0, 1.3 * rd2_true, ra, rb)
    assert r["rd2"] == pytest.approx(rd2_true, rel=1e-9)
    assert r["ra"] == pytest.approx(0.14 * 40e3, rel=1e-9)
    assert r["rb"] == pytest.approx(0.86 * 40e3, rel=1e-9)
    assert r["err_pct"] < 1e-9


def test_fit_absorbs_ota_lag_exactly():
    # int2 late by 0.11 T and int1 + int2 by 0.22 T (design review R2): the k1
    # path needs 2.22 in place of 2 and the direct path 1.095 in place of 0.875
    h1, h2, h0 = paths(0.72, 0.61)
    l = h1 + h2 + h0
    assert l[0] == pytest.approx(1.6942, abs=1e-4)
    r = loop.fit_paths(h1, h2, h0, 40e3, 5e3, 35e3)
    assert r["rd2"] == pytest.approx(40e3 / 1.11, rel=1e-9)
    ratio = (1.095 / 0.875) * (5.0 / 35.0)
    assert r["ra"] == pytest.approx(40e3 * ratio / (1 + ratio), rel=1e-9)
    assert r["err_pct"] < 1e-9


def test_fit_rejects_a_flipped_path_and_garbage():
    h1, h2, h0 = paths(0.5, 0.5)
    with pytest.raises(loop.LoopError, match="no physical"):
        loop.fit_paths(h1, h2, -h0, 40e3, 5e3, 35e3)
    with pytest.raises(loop.LoopError):
        loop.fit_paths(h1[:5], h2, h0, 40e3, 5e3, 35e3)
    bad = h1.copy()
    bad[2] = np.nan
    with pytest.raises(loop.LoopError):
        loop.fit_paths(bad, h2, h0, 40e3, 5e3, 35e3)
    with pytest.raises(loop.LoopError):
        loop.fit_paths(h1, h2, h0, -40e3, 5e3, 35e3)


def test_fit_cli(capsys):
    f = os.path.join(CASES, "paths_lagged.txt")
    assert loop.main(["fit", f, "--rd2", "40e3", "--ra", "5e3", "--rb", "35e3"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(out["rd2_ohm"]) == pytest.approx(40e3 / 1.11, rel=1e-4)
    for name in ("paths_garbled.txt", "paths_missing_row.txt", "no_such_file.txt"):
        assert loop.main(["fit", os.path.join(CASES, name), "--rd2", "40e3", "--ra", "5e3",
                          "--rb", "35e3"]) == 1


def test_pulse_cli(capsys):
    assert loop.main(["pulse", "--n", "3"]) == 0
    assert capsys.readouterr().out.split("\n")[1] == "l[1] = 2"


# many loops stepped together

def test_batch_rows_equal_simulate_bit_for_bit():
    inp = loop.SineInput(0.5, 87890.625, T=25e-9, t0=10e-9)
    x1 = np.array([0.0, 0.007, -0.004])
    x2 = np.array([0.0, -0.009, 0.002])
    k0 = np.array([loop.K0, 0.75, 0.9975])
    k1 = np.array([loop.K1, 2.046, 2.0])
    k2 = np.array([loop.K2, 0.999, 1.0])
    b = loop.simulate_batch(inp, 3000, k0, k1, k2, bprev=-1.0, x1=x1, x2=x2)
    assert b.shape == (3, 3000)
    for i in range(3):
        r = loop.simulate(inp, 3000, k0[i], k1[i], k2[i], bprev=-1.0, x0=(x1[i], x2[i]))
        assert np.array_equal(b[i], r.b)
    # rows in the other order give the same records in the other order
    rev = loop.simulate_batch(inp, 3000, k0[::-1], k1[::-1], k2[::-1], bprev=-1.0,
                              x1=x1[::-1], x2=x2[::-1])
    assert np.array_equal(rev, b[::-1])
    # one start, the defaults: the present simulate()
    one = loop.simulate_batch(inp, 3000)
    assert np.array_equal(one[0], loop.simulate(inp, 3000).b)


def test_batch_rejects_garbled_requests():
    inp = loop.SineInput(0.5, 87890.625, T=25e-9)
    with pytest.raises(loop.LoopError):
        loop.simulate_batch(inp, 10, x1=np.zeros(3), x2=np.zeros(4))
    with pytest.raises(loop.LoopError):
        loop.simulate_batch(inp, 10, x1=[0.0, np.nan], x2=[0.0, 0.0])
    with pytest.raises(loop.LoopError):
        loop.simulate_batch(inp, 10, x1=np.zeros((2, 2)), x2=np.zeros((2, 2)))
    with pytest.raises(loop.LoopError):
        loop.simulate_batch(inp, 0)
    with pytest.raises(loop.LoopError):
        loop.simulate_batch(inp, 10, tau=1.0)


def test_perturbed_starts_are_fixed_and_small():
    x1, x2 = loop.perturbed_starts(64)
    again = loop.perturbed_starts(64)
    assert np.array_equal(x1, again[0]) and np.array_equal(x2, again[1])
    assert len(x1) == len(x2) == 64
    assert np.max(np.abs(x1)) <= loop.START_SPREAD and np.max(np.abs(x2)) <= loop.START_SPREAD
    # spread over the interval, not one value repeated, and x1 apart from x2
    assert np.ptp(x1) > loop.START_SPREAD and np.ptp(x2) > loop.START_SPREAD
    assert not np.allclose(x1, x2)
    with pytest.raises(loop.LoopError):
        loop.perturbed_starts(0)


# loop shape

@pytest.mark.parametrize("k", [(0.875, 2.0, 1.0), (0.75, 2.07, 1.0), (0.9975, 2.0, 1.0),
                               (1.2, 1.5, 0.4)])
def test_fit_shape_recovers_known_k(k):
    l = loop.pulse_response(6, *k)[1:]
    assert loop.fit_shape(l) == pytest.approx(k, abs=1e-6)
    # an overall gain scales every k alike
    assert loop.fit_shape(0.37 * l) == pytest.approx([0.37 * v for v in k], abs=1e-6)


def test_fit_shape_at_another_delay():
    l = loop.pulse_response(6, 0.6, 2.2, 0.9, tau=0.6)[1:]
    assert loop.fit_shape(l, tau=0.6) == pytest.approx((0.6, 2.2, 0.9), abs=1e-6)
    # read with the wrong delay the same l gives other k's
    assert loop.fit_shape(l)[0] != pytest.approx(0.6, abs=1e-3)


def test_fit_shape_least_squares_known_answer():
    # l[2..6] off a line: k1 and k2 come from the straight line through them,
    # k0 takes up l[1] exactly
    l = np.array([2.0, 3.0, 4.1, 5.0, 6.0, 7.0])
    k0, k1, k2 = loop.fit_shape(l)
    n = np.arange(5.0)
    slope, icpt = np.polyfit(n, l[1:], 1)
    assert k2 == pytest.approx(slope, abs=1e-12)
    assert k1 + k2 == pytest.approx(icpt, abs=1e-12)
    assert k0 + 0.5 * k1 + 0.125 * k2 == pytest.approx(2.0, abs=1e-12)


@pytest.mark.parametrize("bad", [
    [2.0, 3.0, np.nan, 5.0, 6.0, 7.0],
    [2.0, 3.0, np.inf, 5.0, 6.0, 7.0],
    [2.0, 3.0, 4.0, 5.0, 6.0],
    [2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0],
    [2.0, 3.0, "x", 5.0, 6.0, 7.0],
    [],
    None,
    [[2.0, 3.0, 4.0], [5.0, 6.0, 7.0]],
])
def test_fit_shape_rejects_garbled_l(bad):
    with pytest.raises(loop.LoopError):
        loop.fit_shape(bad)


def test_fit_shape_rejects_a_loop_of_the_wrong_polarity():
    with pytest.raises(loop.LoopError, match="positive"):
        loop.fit_shape(-loop.TARGET)
    with pytest.raises(loop.LoopError, match="positive"):
        loop.fit_shape(np.zeros(6))


# the resonator term

def test_nominal_g_puts_the_zeros_at_f0():
    assert loop.F0_NOMINAL == pytest.approx(180.42e3, abs=0.01e3)
    assert loop.G_NOMINAL == pytest.approx(8.032e-4, abs=1e-7)
    assert loop.g_of(loop.F0_NOMINAL) == loop.G_NOMINAL
    assert loop.f0_of(loop.G_NOMINAL) == pytest.approx(loop.F0_NOMINAL, rel=1e-12)
    # twice the frequency is four times the term; a loop of k2 0.5 resonates lower
    assert loop.g_of(2 * loop.F0_NOMINAL) == pytest.approx(4 * loop.G_NOMINAL, rel=1e-12)
    assert loop.f0_of(loop.G_NOMINAL, 0.5) == pytest.approx(loop.F0_NOMINAL / math.sqrt(2))
    for bad in (0.0, -180e3, float("nan"), float("inf"), "180e3", None):
        with pytest.raises(loop.LoopError):
            loop.g_of(bad)
    for bad in (0.0, -loop.G_NOMINAL):
        with pytest.raises(loop.LoopError):
            loop.f0_of(bad)


@pytest.mark.parametrize("g, l40", [(loop.G_NOMINAL, 32.43), (0.0, 41.0),
                                    (-loop.G_NOMINAL, 50.79)])
def test_l40_tells_the_resonator_and_its_sign(g, l40):
    # the right sign reads 32.4, the textbook loop 41, the wrong sign 50.8
    assert loop.pulse_response(40, g=g)[40] == pytest.approx(l40, abs=0.01)


def test_l40_follows_the_size_of_g():
    l = [loop.pulse_response(40, g=r * loop.G_NOMINAL)[40] for r in (0.5, 1.0, 2.0)]
    assert l[0] > l[1] + 3.0 and l[1] > l[2] + 5.0


def test_pulse_response_known_answer_with_g():
    # l[n] = k0 [n = 1] + k1 (S(n - tau) - S(n - tau - 1)) + k2 (R(...) - R(...)),
    # S = sin(w t)/w and R = (1 - cos w t)/w^2 with w^2 = g k2
    g, k = 0.01, (0.9, 2.1, 1.2)
    w = math.sqrt(g * k[2])
    S = lambda t: math.sin(w * t) / w           # noqa: E731
    R = lambda t: (1 - math.cos(w * t)) / w ** 2  # noqa: E731
    want = [k[0] + k[1] * S(0.5) + k[2] * R(0.5)]
    want += [k[1] * (S(n - 0.5) - S(n - 1.5)) + k[2] * (R(n - 0.5) - R(n - 1.5))
             for n in range(2, 7)]
    assert loop.pulse_response(6, *k, g=g)[1:] == pytest.approx(want, rel=1e-12)
    assert loop.pulse_response(6, *k, g=g)[0] == 0.0


def test_g_zero_is_the_textbook_loop_exactly():
    inp = loop.SineInput(0.5, 87890.625, T=25e-9, t0=3e-9)
    a = loop.simulate(inp, 2000)
    b = loop.simulate(inp, 2000, g=0.0)
    assert np.array_equal(a.y, b.y) and np.array_equal(a.x2, b.x2)
    assert np.array_equal(loop.pulse_response(9, g=0), loop.pulse_response(9))
    l = loop.pulse_response(6, 0.75, 2.07, 1.0)[1:]
    assert loop.fit_shape(l, g=0.0) == loop.fit_shape(l)


def rk_step(u, ncycles, g, sub=40, k0=loop.K0, k1=loop.K1, k2=loop.K2, tau=loop.TAU, bprev=1.0):
    """Independent check: classical Runge-Kutta on `sub` steps a period of
    dx1 = u - v - g x2, dx2 = k2 x1 - k1 v; the states a quarter and three
    quarters into each period."""
    h = 1.0 / sub
    jt = int(round(tau * sub))
    x1 = x2 = 0.0
    bp = bprev
    bits, ys, mid = [], [], []

    def f(a, b, uu, v):
        return uu - v - g * b, k2 * a - k1 * v

    for n in range(ncycles):
        y = x2 - k0 * bp
        b = 1.0 if y >= 0 else -1.0
        bits.append(b)
        ys.append(y)
        for j in range(sub):
            if j in (sub // 4, 3 * sub // 4):
                mid.append((x1, x2))
            v = bp if j < jt else b
            t = n + j * h
            a1 = f(x1, x2, u(t), v)
            a2 = f(x1 + h / 2 * a1[0], x2 + h / 2 * a1[1], u(t + h / 2), v)
            a3 = f(x1 + h / 2 * a2[0], x2 + h / 2 * a2[1], u(t + h / 2), v)
            a4 = f(x1 + h * a3[0], x2 + h * a3[1], u(t + h), v)
            x1 += h / 6 * (a1[0] + 2 * a2[0] + 2 * a3[0] + a4[0])
            x2 += h / 6 * (a1[1] + 2 * a2[1] + 2 * a3[1] + a4[1])
        bp = b
    return np.array(bits), np.array(ys), np.array(mid)


@pytest.mark.parametrize("g, bprev", [(loop.G_NOMINAL, 1.0), (loop.G_NOMINAL, -1.0),
                                      (-loop.G_NOMINAL, 1.0), (0.05, -1.0)])
def test_exact_discretisation_with_g_matches_runge_kutta(g, bprev):
    amp, f = 0.5, 87890.625
    inp = loop.SineInput(amp, f, T=25e-9, t0=3e-9)
    w, ph = 2 * math.pi * f * 25e-9, 2 * math.pi * f * 3e-9
    r = loop.simulate(inp, 200, bprev=bprev, g=g)
    b, y, mid = rk_step(lambda s: amp * math.sin(w * s + ph), 200, g, bprev=bprev)
    assert np.max(np.abs(r.y - y)) < 1e-8
    assert np.array_equal(r.b, b)
    # between the edges too, before and after the DAC moves at tau
    x1, x2 = r.fine_states(4)
    mid = mid.reshape(200, 2, 2)
    for col, k in ((1, 0), (3, 1)):
        assert np.max(np.abs(x1[:, col] - mid[:, k, 0])) < 1e-8
        assert np.max(np.abs(x2[:, col] - mid[:, k, 1])) < 1e-8


def test_resonator_fine_states_hit_the_edges_and_tau():
    r = loop.simulate(loop.SineInput(0.5, 87890.625, T=25e-9), 200, g=loop.G_NOMINAL)
    x1, x2 = r.fine_states(32)
    assert np.allclose(x1[:, 0], r.x1[:200], rtol=0, atol=1e-15)
    assert np.allclose(x2[:, 0], r.x2[:200], rtol=0, atol=1e-15)
    # tau joins a grid that misses it
    assert r.fine_states(7)[0].shape == (200, 8)


def test_sampled_input_through_the_resonator():
    # linear between the edges: with a vanishing g the quadrature gives the
    # textbook loop's exact integrals of the same samples
    n = 400
    u = 0.5 * np.sin(2 * math.pi * 87890.625 * 25e-9 * np.arange(n + 1)) + 0.01 * np.cos(np.arange(n + 1))
    a = loop.simulate(loop.SampledInput(u), n, g=1e-15)
    b = loop.simulate(loop.SampledInput(u), n)
    assert np.max(np.abs(a.y - b.y)) < 1e-9
    assert np.array_equal(a.b, b.b)
    dc = loop.simulate(loop.SampledInput(np.full(n + 1, 0.3)), n, g=loop.G_NOMINAL)
    assert np.array_equal(dc.b, loop.simulate(loop.SineInput(0.0, 1.0, dc=0.3), n,
                                              g=loop.G_NOMINAL).b)
    with pytest.raises(loop.LoopError):
        loop.simulate(loop.SampledInput(np.zeros(10)), 10, g=loop.G_NOMINAL)


def test_quadrature_is_the_analytic_integral():
    # j1 = int_0^1 cos(w (1 - s)) u(n + s) ds and j2 = int_0^1 sin(w (1 - s))/w
    # u(n + s) ds for u = sin(v (n + s)): the product-to-sum closed forms, their
    # differences of cosines written as products so that they keep their digits
    inp = loop.SineInput(1.0, 87890.625, T=25e-9)
    v = inp.w
    w = math.sqrt(loop.G_NOMINAL)
    n = np.arange(0, 70000, 37, dtype=float)
    j1, j2 = loop.resonant_integrals(inp, n, loop.G_NOMINAL)
    p = v * n
    lo, hi = math.sin((v - w) / 2) / (v - w), math.sin((v + w) / 2) / (v + w)
    want1 = np.sin(p + (v + w) / 2) * lo + np.sin(p + (v - w) / 2) * hi
    want2 = (np.cos(p + (v - w) / 2) * hi - np.cos(p + (v + w) / 2) * lo) / w
    # within the rounding of the phase, which grows with it (j2's closed form
    # loses a little more in its difference over w)
    assert np.all(np.abs(j1 - want1) < 1e-15 * (10 + p))
    assert np.all(np.abs(j2 - want2) < 5e-15 * (10 + p))
    assert np.max(np.abs(j2[:30] - want2[:30])) < 1e-14
    # a tone at the resonance itself, where the closed form divides by zero
    at = loop.SineInput(1.0, loop.F0_NOMINAL, T=25e-9)
    j1, _ = loop.resonant_integrals(at, np.array([0.0]), loop.G_NOMINAL)
    assert j1[0] == pytest.approx(0.5 * math.sin(w), rel=1e-12)


def test_batch_rows_with_g_equal_simulate_bit_for_bit():
    inp = loop.SineInput(0.5, 87890.625, T=25e-9, t0=10e-9)
    x1 = np.array([0.0, 0.007, -0.004, 0.001])
    x2 = np.array([0.0, -0.009, 0.002, 0.003])
    k0 = np.array([loop.K0, 0.75, 0.9975, 0.8])
    k1 = np.array([loop.K1, 2.046, 2.0, 2.1])
    k2 = np.array([loop.K2, 0.999, 1.0, 1.05])
    g = np.array([loop.G_NOMINAL, 0.0, 1.2 * loop.G_NOMINAL, -loop.G_NOMINAL])
    b = loop.simulate_batch(inp, 3000, k0, k1, k2, bprev=-1.0, x1=x1, x2=x2, g=g)
    for i in range(4):
        r = loop.simulate(inp, 3000, k0[i], k1[i], k2[i], bprev=-1.0, x0=(x1[i], x2[i]), g=g[i])
        assert np.array_equal(b[i], r.b)
    rev = loop.simulate_batch(inp, 3000, k0[::-1], k1[::-1], k2[::-1], bprev=-1.0,
                              x1=x1[::-1], x2=x2[::-1], g=g[::-1])
    assert np.array_equal(rev, b[::-1])
    # the resonator changes the bits
    assert not np.array_equal(b[0], loop.simulate_batch(inp, 3000, x1=x1[0], x2=x2[0])[0])


@pytest.mark.parametrize("g", [np.nan, np.inf, [0.0, 1e-3, 2e-3], "x"])
def test_garbled_g_fails(g):
    inp = loop.SineInput(0.5, 87890.625, T=25e-9)
    with pytest.raises(loop.LoopError):
        loop.simulate_batch(inp, 10, x1=np.zeros(2), x2=np.zeros(2), g=g)
    if not isinstance(g, list):
        with pytest.raises(loop.LoopError):
            loop.simulate(inp, 10, g=g)
        with pytest.raises(loop.LoopError):
            loop.pulse_response(6, g=g)
        with pytest.raises(loop.LoopError):
            loop.fit_shape(loop.TARGET, g=g)


def test_sndr_gains_from_the_resonator():
    # -6 dBFS, 87.890625 kHz, 65,536 cycles after 256, SNDR of the mean
    # spectrum over twelve perturbed starts: 73.64 dB with g nominal, 69.50
    # without (seeds 2 to 4 read 73.31 to 73.55 and 69.43 to 69.46)
    import sndr
    x1, x2 = loop.perturbed_starts(12)
    g = np.repeat([loop.G_NOMINAL, 0.0], 12)
    b = sndr.ideal_records(0.5, 87890.625, 256, 65536, (np.tile(x1, 2), np.tile(x2, 2)), g=g)
    res = sndr.averaged_parts(list(b[:12]), 87890.625)["sndr_db"]
    text = sndr.averaged_parts(list(b[12:]), 87890.625)["sndr_db"]
    assert res == pytest.approx(73.637, abs=0.01)
    assert text == pytest.approx(69.502, abs=0.01)


def test_sndr_over_the_g_window():
    # 64 starts: within 0.5 dB of the best for g from 0.75 to 1.3 of nominal,
    # about 0.9 dB lost at 0.6 and 1.5
    import sndr
    ratios = [0.6, 0.75, 1.0, 1.1, 1.3, 1.5]
    x1, x2 = loop.perturbed_starts(64)
    g = np.repeat(np.array(ratios) * loop.G_NOMINAL, 64)
    b = sndr.ideal_records(0.5, 87890.625, 256, 65536, (np.tile(x1, 6), np.tile(x2, 6)), g=g)
    s = {r: sndr.averaged_parts(list(b[64 * i:64 * (i + 1)]), 87890.625)["sndr_db"]
         for i, r in enumerate(ratios)}
    best = max(s.values())
    assert s[1.0] == pytest.approx(73.356, abs=0.01)
    assert best - s[0.75] < 0.5 and best - s[1.3] < 0.5
    assert 0.7 < best - s[0.6] < 1.1 and 0.7 < best - s[1.5] < 1.1


@pytest.mark.parametrize("k", [(0.875, 2.0, 1.0), (0.75, 2.07, 1.0), (1.2, 1.5, 0.4)])
def test_fit_shape_with_g_recovers_known_k(k):
    # the loop's resonance w0^2 = g k2 is what is held: the fitted loop's own g
    # is that over its k2
    w2 = loop.G_NOMINAL
    l = loop.pulse_response(6, *k, g=w2 / k[2])[1:]
    assert loop.fit_shape(l, g=w2) == pytest.approx(k, abs=1e-9)
    assert loop.fit_shape(0.37 * l, g=w2) == pytest.approx([0.37 * v for v in k], abs=1e-9)
    # read without the resonator the same l gives another k2
    assert loop.fit_shape(l)[2] != pytest.approx(k[2], abs=1e-3)


def test_fit_shape_with_g_rejects_the_wrong_polarity():
    with pytest.raises(loop.LoopError, match="positive"):
        loop.fit_shape(-loop.pulse_response(6, g=loop.G_NOMINAL)[1:], g=loop.G_NOMINAL)


def test_pulse_cli_with_g(capsys):
    assert loop.main(["pulse", "--n", "40", "--g", repr(loop.G_NOMINAL)]) == 0
    assert capsys.readouterr().out.splitlines()[40] == "l[40] = 32.4271"
    assert loop.main(["pulse", "--n", "40", "--g=%r" % -loop.G_NOMINAL]) == 0
    assert capsys.readouterr().out.splitlines()[40] == "l[40] = 50.793"
    assert loop.main(["pulse", "--n", "40", "--g", "nan"]) == 1
    assert capsys.readouterr().out == ""
