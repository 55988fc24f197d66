#!/usr/bin/env python3
"""quillct's ideal loop: its simulation, the state scaling and the coefficient fits."""
import argparse
import math
import sys

import numpy as np

K0, K1, K2, TAU = 0.875, 2.0, 1.0, 0.5
TARGET = np.array([2.0, 3.0, 4.0, 5.0, 6.0, 7.0])   # l[1..6] of the ideal loop
START_SEED, START_SPREAD = 1, 0.01                   # perturbed starts (doc/loop.md)
F0_NOMINAL = 312.5e3 / math.sqrt(3.0)                # NTF zeros of the resonator mode, Hz
G_NOMINAL = (2.0 * math.pi * F0_NOMINAL * 25e-9) ** 2
GAUSS_POINTS = 12                                    # input integrals through the resonator


class LoopError(ValueError):
    """An input the loop tools cannot use."""


# pulse response

def path_pulse(n, order, tau=TAU):
    """Sampled response at s = n of one unit DAC pulse on [tau, tau + 1) through
    1 (order 0), 1/s (order 1) or 1/s^2 (order 2), normalised time."""
    n = np.asarray(n, dtype=float)
    a = np.clip(n - tau, 0.0, None)            # time since the pulse started
    b = np.clip(n - tau - 1.0, 0.0, None)      # time since it ended
    if order == 0:
        return ((n >= tau) & (n < tau + 1.0)).astype(float)
    if order == 1:
        return a - b
    if order == 2:
        return (a * a - b * b) / 2.0
    raise LoopError("order must be 0, 1 or 2")


def resonant_paths(n, w2, tau=TAU):
    """The k1 and k2 paths of path_pulse (orders 1 and 2) with x2 fed back into
    x1 as -g x2, w2 = g k2: the pulse through exp(A t) of the 2x2 loop."""
    n = np.asarray(n, dtype=float)
    a = np.clip(n - tau, 0.0, None)
    b = np.clip(n - tau - 1.0, 0.0, None)
    _, sa, ra = kernel(w2, a)
    _, sb, rb = kernel(w2, b)
    return sa - sb, ra - rb


def pulse_response(nmax=7, k0=K0, k1=K1, k2=K2, tau=TAU, g=0.0):
    """l[0..nmax]: minus the comparator input at edge n after one unit DAC pulse
    (the bit decided at edge 0), g the resonator term."""
    check_g(g)
    n = np.arange(nmax + 1)
    if g == 0.0:
        return k2 * path_pulse(n, 2, tau) + k1 * path_pulse(n, 1, tau) + k0 * path_pulse(n, 0, tau)
    p1, p2 = resonant_paths(n, g * k2, tau)
    return k2 * p2 + k1 * p1 + k0 * path_pulse(n, 0, tau)


# resonator

def check_g(g):
    if not isinstance(g, (int, float, np.floating, np.integer)) or not math.isfinite(g):
        raise LoopError("the resonator term g must be a finite number, not %r" % (g,))


def g_of(f0, T=25e-9):
    """g = (2 pi f0 T)^2: the resonator term that puts the NTF zeros of a loop
    with k2 = 1 at +-f0 (Hz)."""
    if not (isinstance(f0, (int, float)) and math.isfinite(f0) and f0 > 0
            and math.isfinite(T) and T > 0):
        raise LoopError("a resonance needs a positive frequency, not %r" % (f0,))
    return (2.0 * math.pi * f0 * T) ** 2


def f0_of(g, k2=K2, T=25e-9):
    """The resonance in Hz of a loop with resonator term g > 0."""
    if not (g > 0 and k2 > 0):
        raise LoopError("a loop with g %r and k2 %r has no resonance" % (g, k2))
    return math.sqrt(g * k2) / (2.0 * math.pi * T)


def kernel(w2, t):
    """C, S, R with exp(A t) = C I + S A for A = [[0, -g], [k2, 0]], w2 = g k2:
    C = cos(w t), S = sin(w t)/w (its integral from 0) and R = (1 - cos w t)/w^2
    (the integral of S), hyperbolic for w2 < 0 and 1, t, t^2/2 for w2 = 0."""
    t = np.asarray(t, dtype=float)
    if w2 > 0.0:
        w = math.sqrt(w2)
        return np.cos(w * t), np.sin(w * t) / w, 2.0 * np.sin(0.5 * w * t) ** 2 / w2
    if w2 < 0.0:
        w = math.sqrt(-w2)
        return np.cosh(w * t), np.sinh(w * t) / w, 2.0 * np.sinh(0.5 * w * t) ** 2 / -w2
    return np.ones_like(t), t.copy(), t * t / 2.0


def period_map(k1, k2, g, tau):
    """One clock period of the loop with x2 fed back as -g x2 into x1, exact:
    x1' = c x1 + m12 x2 + j1 + ga1 bp + gb1 b,  x2' = m21 x1 + c x2 + k2 j2
    + ga2 bp + gb2 b, with the previous bit bp on [0, tau) and the new bit b on
    [tau, 1). Returns (c, m12, m21, ga1, ga2, gb1, gb2) as floats."""
    k1, k2, g, tau = float(k1), float(k2), float(g), float(tau)
    w2 = g * k2
    c, s1, r1 = (float(v) for v in kernel(w2, 1.0))
    _, sb, rb = (float(v) for v in kernel(w2, 1.0 - tau))
    sa, ra = s1 - sb, r1 - rb
    return (c, -g * s1, k2 * s1,
            -sa + g * k1 * ra, -k1 * sa - k2 * ra,
            -sb + g * k1 * rb, -k1 * sb - k2 * rb)


def gauss_nodes(points=GAUSS_POINTS):
    """Gauss-Legendre nodes and weights on [0, 1]."""
    x, w = np.polynomial.legendre.leggauss(points)
    return 0.5 * (x + 1.0), 0.5 * w


def resonant_integrals(inp, n, w2, span=1.0):
    """j1 = int_0^span C(span - r) u(n + r) dr and j2 = the same with S, the
    input's share of x1 and (over k2) of x2 after span periods from edge n.
    Gauss-Legendre quadrature on GAUSS_POINTS points: the integrand varies as
    the tone and the resonance do, both far below a period, so twelve points
    are exact within rounding up to half the clock rate."""
    n, span = np.broadcast_arrays(np.asarray(n, dtype=float), np.asarray(span, dtype=float))
    s, wt = gauss_nodes()
    j1 = np.zeros(n.shape)
    j2 = np.zeros(n.shape)
    for sj, wj in zip(s, wt):
        r = span * sj
        c, sk, _ = kernel(w2, span - r)
        u = inp.values(n + r)
        j1 = j1 + (wj * span) * c * u
        j2 = j2 + (wj * span) * sk * u
    return j1, j2


# inputs

class SineInput:
    """u(t) = dc + amp sin(2 pi f t) in FS units, edge n at t = t0 + n T."""

    def __init__(self, amp, f, T=25e-9, t0=0.0, dc=0.0):
        if not (math.isfinite(amp) and math.isfinite(f) and math.isfinite(dc)):
            raise LoopError("sine input: amplitude, frequency and offset must be finite")
        if f <= 0 and amp != 0:
            raise LoopError("sine input: frequency must be positive")
        self.amp, self.dc = float(amp), float(dc)
        self.w = 2.0 * math.pi * f * T              # radians per period
        self.ph = 2.0 * math.pi * f * t0

    def values(self, t):
        """u at t periods after the first edge."""
        return self.dc + self.amp * np.sin(self.w * np.asarray(t, dtype=float) + self.ph)

    def integrals(self, n, s):
        """Single and double integral of u over [n, n + s] (s in periods)."""
        n = np.asarray(n, dtype=float)
        s = np.asarray(s, dtype=float)
        u1 = self.dc * s
        u2 = self.dc * s * s / 2.0
        if self.amp != 0.0:
            w, A = self.w, self.amp
            p0 = w * n + self.ph
            p1 = p0 + w * s
            c0 = np.cos(p0)
            u1 = u1 + A / w * (c0 - np.cos(p1))
            u2 = u2 + A / w * (s * c0 - (np.sin(p1) - np.sin(p0)) / w)
        return u1, u2


class SampledInput:
    """u given at the edges (FS units), linear in between."""

    def __init__(self, u):
        u = np.asarray(u, dtype=float)
        if u.ndim != 1 or len(u) < 2 or not np.all(np.isfinite(u)):
            raise LoopError("sampled input: need a finite 1-D sequence of at least 2 samples")
        self.u = u

    def values(self, t):
        t = np.asarray(t, dtype=float)
        if np.min(t) < 0.0 or np.max(t) > len(self.u) - 1:
            raise LoopError("sampled input: %d samples cover only %d periods"
                            % (len(self.u), len(self.u) - 1))
        n = np.minimum(np.floor(t).astype(int), len(self.u) - 2)
        return self.u[n] + (self.u[n + 1] - self.u[n]) * (t - n)

    def integrals(self, n, s):
        n = np.asarray(n)
        if np.max(n) + 1 > len(self.u) - 1:
            raise LoopError("sampled input: %d samples cover only %d periods"
                            % (len(self.u), len(self.u) - 1))
        s = np.asarray(s, dtype=float)
        u0 = self.u[n]
        d = self.u[n + 1] - u0
        return u0 * s + d * s * s / 2.0, u0 * s * s / 2.0 + d * s ** 3 / 6.0


# modulator

class Run:
    """Result of simulate(): bits b[n] decided at edges n = 0..N-1, comparator
    input y[n], states x1, x2 at edges 0..N."""

    def __init__(self, b, y, x1, x2, bprev, inp, k, tau, g=0.0):
        self.b, self.y, self.x1, self.x2 = b, y, x1, x2
        self.bprev, self.inp, self.k, self.tau, self.g = bprev, inp, k, tau, g

    def fine_states(self, sub=32, skip=0):
        """x1, x2 on `sub` points per period (tau on the grid when sub*tau is an
        integer), exact for the piecewise-constant DAC and the input's integrals.
        Rows are periods skip..N-1, columns s = j/sub."""
        k0, k1, k2 = self.k
        tau = self.tau
        N = len(self.b)
        n = np.arange(skip, N)
        s = np.arange(sub) / sub
        if not np.isclose(sub * tau, round(sub * tau)):
            s = np.union1d(s, [tau])
        bn = self.b[n][:, None]
        bp = np.concatenate(([self.bprev], self.b[:-1]))[n][:, None]
        S = s[None, :]
        if self.g != 0.0:
            return self._resonant_states(n, S, bp, bn)
        v1 = bp * np.minimum(S, tau) + bn * np.clip(S - tau, 0.0, None)
        v2 = bp * np.where(S <= tau, S * S / 2.0, tau * S - tau * tau / 2.0) \
            + bn * np.clip(S - tau, 0.0, None) ** 2 / 2.0
        u1, u2 = self.inp.integrals(n[:, None], S)
        x1 = self.x1[n][:, None] + u1 - v1
        x2 = self.x2[n][:, None] + k2 * (self.x1[n][:, None] * S + u2 - v2) - k1 * v1
        return x1, x2

    def _resonant_states(self, n, S, bp, bn):
        # x(n + s) = exp(A s) x(n) + the DAC's two pieces + the input, each
        # piece's integral of exp(A t) being S I + R A
        _, k1, k2 = self.k
        g, tau = self.g, self.tau
        w2 = g * k2
        c, sk, rk = kernel(w2, S)
        _, sm, rm = kernel(w2, S - np.minimum(S, tau))
        _, sd, rd = kernel(w2, np.clip(S - tau, 0.0, None))
        pa, qa = sk - sm, rk - rm
        j1, j2 = resonant_integrals(self.inp, n[:, None], w2, S)
        x1n, x2n = self.x1[n][:, None], self.x2[n][:, None]
        x1 = c * x1n - g * sk * x2n + j1 + bp * (-pa + g * k1 * qa) + bn * (-sd + g * k1 * rd)
        x2 = k2 * sk * x1n + c * x2n + k2 * j2 + bp * (-k1 * pa - k2 * qa) \
            + bn * (-k1 * sd - k2 * rd)
        return x1, x2


def check_run(tau, ncycles):
    if not (0.0 < tau < 1.0):
        raise LoopError("tau must lie between 0 and 1 period")
    ncycles = int(ncycles)
    if ncycles < 1:
        raise LoopError("ncycles must be at least 1")
    return ncycles


def simulate(inp, ncycles, k0=K0, k1=K1, k2=K2, tau=TAU, bprev=1.0, x0=(0.0, 0.0), g=0.0):
    """Simulate the ideal 1-bit loop for ncycles edges (exact discrete-time
    equivalent), g the resonator term (0 the textbook loop). inp: SineInput
    or SampledInput. Returns a Run."""
    ncycles = check_run(tau, ncycles)
    check_g(g)
    if g != 0.0:
        return simulate_resonant(inp, ncycles, k0, k1, k2, tau, bprev, x0, float(g))
    n = np.arange(ncycles)
    du1, du2 = inp.integrals(n, np.ones(ncycles))
    du1 = du1.tolist()
    du2 = du2.tolist()
    # DAC integrals over one period: previous bit on [0, tau), new bit on [tau, 1)
    pa, pb = tau, 1.0 - tau                       # single integral weights
    qa, qb = tau - tau * tau / 2.0, (1.0 - tau) ** 2 / 2.0   # double integral weights
    b = [0.0] * ncycles
    y = [0.0] * ncycles
    x1s = [0.0] * (ncycles + 1)
    x2s = [0.0] * (ncycles + 1)
    x1, x2 = float(x0[0]), float(x0[1])
    bp = float(bprev)
    x1s[0], x2s[0] = x1, x2
    for i in range(ncycles):
        yi = x2 - k0 * bp                          # previous bit still drives the DAC
        bi = 1.0 if yi >= 0.0 else -1.0
        v1 = pa * bp + pb * bi
        v2 = qa * bp + qb * bi
        x2 = x2 + k2 * (x1 + du2[i] - v2) - k1 * v1
        x1 = x1 + du1[i] - v1
        b[i], y[i] = bi, yi
        x1s[i + 1], x2s[i + 1] = x1, x2
        bp = bi
    return Run(np.array(b), np.array(y), np.array(x1s), np.array(x2s), float(bprev), inp,
               (k0, k1, k2), tau)


def simulate_resonant(inp, ncycles, k0, k1, k2, tau, bprev, x0, g):
    c, m12, m21, ga1, ga2, gb1, gb2 = period_map(k1, k2, g, tau)
    j1, j2 = resonant_integrals(inp, np.arange(ncycles), g * k2)
    j1 = j1.tolist()
    j2 = j2.tolist()
    b = [0.0] * ncycles
    y = [0.0] * ncycles
    x1s = [0.0] * (ncycles + 1)
    x2s = [0.0] * (ncycles + 1)
    x1, x2 = float(x0[0]), float(x0[1])
    bp = float(bprev)
    x1s[0], x2s[0] = x1, x2
    for i in range(ncycles):
        yi = x2 - k0 * bp
        bi = 1.0 if yi >= 0.0 else -1.0
        x1n = c * x1 + m12 * x2 + j1[i] + ga1 * bp + gb1 * bi
        x2 = m21 * x1 + c * x2 + k2 * j2[i] + ga2 * bp + gb2 * bi
        x1 = x1n
        b[i], y[i] = bi, yi
        x1s[i + 1], x2s[i + 1] = x1, x2
        bp = bi
    return Run(np.array(b), np.array(y), np.array(x1s), np.array(x2s), float(bprev), inp,
               (k0, k1, k2), tau, g)


def simulate_batch(inp, ncycles, k0=K0, k1=K1, k2=K2, tau=TAU, bprev=1.0, x1=(0.0,), x2=(0.0,),
                   g=0.0):
    """simulate() for many loops stepped together, one a row: the start states
    x1, x2, the coefficients and g (scalars or one a row) broadcast against
    each other. Returns the bits, shape (rows, ncycles)."""
    ncycles = check_run(tau, ncycles)
    try:
        x1, x2, k0, k1, k2, g = np.broadcast_arrays(*(np.array(v, dtype=float, ndmin=1)
                                                      for v in (x1, x2, k0, k1, k2, g)))
    except (ValueError, TypeError) as e:
        raise LoopError("start states and coefficients do not broadcast: %s" % e)
    if x1.ndim != 1:
        raise LoopError("start states and coefficients must be scalars or one a row")
    if not all(np.all(np.isfinite(v)) for v in (x1, x2, k0, k1, k2, g)):
        raise LoopError("a start state, coefficient or g is not finite")
    rows = (x1, x2, k0, k1, k2, g)
    textbook = g == 0.0
    if np.all(textbook):
        b = batch_textbook(inp, ncycles, tau, bprev, *rows[:5])
    elif not np.any(textbook):
        b = batch_resonant(inp, ncycles, tau, bprev, *rows)
    else:
        b = np.empty((len(x1), ncycles))
        b[textbook] = batch_textbook(inp, ncycles, tau, bprev, *(v[textbook] for v in rows[:5]))
        b[~textbook] = batch_resonant(inp, ncycles, tau, bprev, *(v[~textbook] for v in rows))
    return b


def batch_textbook(inp, ncycles, tau, bprev, x1, x2, k0, k1, k2):
    n = np.arange(ncycles)
    du1, du2 = inp.integrals(n, np.ones(ncycles))

    # the same operations in the same order as simulate(), so that one row is
    # bit-identical to it
    pa, pb = tau, 1.0 - tau
    qa, qb = tau - tau * tau / 2.0, (1.0 - tau) ** 2 / 2.0
    b = np.empty((ncycles, len(x1)), dtype=np.int8)
    bp = np.full(len(x1), float(bprev))
    for i in range(ncycles):
        y = x2 - k0 * bp
        bi = np.where(y >= 0.0, 1.0, -1.0)
        v1 = pa * bp + pb * bi
        v2 = qa * bp + qb * bi
        x2 = x2 + k2 * (x1 + du2[i] - v2) - k1 * v1
        x1 = x1 + du1[i] - v1
        b[i] = bi
        bp = bi
    if not (np.all(np.isfinite(x1)) and np.all(np.isfinite(x2))):
        raise LoopError("a loop's states ran away: its coefficients give no stable loop")
    return b.T.astype(float)


def batch_resonant(inp, ncycles, tau, bprev, x1, x2, k0, k1, k2, g):
    # each row's period map from the same scalar arithmetic as simulate(), and
    # the input's integrals once for each resonance among the rows
    maps = np.array([period_map(a, b, c, tau) for a, b, c in zip(k1, k2, g)])
    c, m12, m21, ga1, ga2, gb1, gb2 = maps.T
    w2 = g * k2
    uniq, group = np.unique(w2, return_inverse=True)
    J1 = np.empty((ncycles, len(uniq)))
    J2 = np.empty((ncycles, len(uniq)))
    for i, w in enumerate(uniq):
        J1[:, i], J2[:, i] = resonant_integrals(inp, np.arange(ncycles), float(w))
    b = np.empty((ncycles, len(x1)), dtype=np.int8)
    bp = np.full(len(x1), float(bprev))
    for i in range(ncycles):
        y = x2 - k0 * bp
        bi = np.where(y >= 0.0, 1.0, -1.0)
        x1n = c * x1 + m12 * x2 + J1[i][group] + ga1 * bp + gb1 * bi
        x2 = m21 * x1 + c * x2 + k2 * J2[i][group] + ga2 * bp + gb2 * bi
        x1 = x1n
        b[i] = bi
        bp = bi
    if not (np.all(np.isfinite(x1)) and np.all(np.isfinite(x2))):
        raise LoopError("a loop's states ran away: its coefficients give no stable loop")
    return b.T.astype(float)


def perturbed_starts(count, seed=START_SEED, spread=START_SPREAD):
    """Start states x1, x2 (normalised, FS units) drawn uniformly within
    +-spread: first count draws for x1, then count for x2."""
    count = int(count)
    if count < 1:
        raise LoopError("need at least one start")
    rng = np.random.default_rng(seed)
    x1 = rng.uniform(-spread, spread, count)
    x2 = rng.uniform(-spread, spread, count)
    return x1, x2


# loop shape

def fit_shape(l, tau=TAU, g=0.0):
    """k0, k1, k2 of the ideal loop whose l[1..6] fits l best (least squares).
    g is the resonance to hold, (2 pi f0 T)^2, which is the loop's g at k2 = 1:
    the fitted loop keeps g k2 at this value, so that the k's enter linearly
    and an overall gain scales them alike. Its own g is this over its k2."""
    try:
        l = np.asarray(l, dtype=float)
    except (TypeError, ValueError):
        raise LoopError("l[1..6] must be six numbers")
    if l.shape != TARGET.shape or not np.all(np.isfinite(l)):
        raise LoopError("l[1..6] must be %d finite numbers" % len(TARGET))
    check_g(g)
    n = np.arange(1, len(TARGET) + 1)
    if g == 0.0:
        paths = np.column_stack([path_pulse(n, order, tau) for order in (0, 1, 2)])
    else:
        paths = np.column_stack((path_pulse(n, 0, tau),) + resonant_paths(n, float(g), tau))
    k, *_ = np.linalg.lstsq(paths, l, rcond=None)
    if not np.all(k > 0):
        raise LoopError("no loop shape: fitted k0 %.4g, k1 %.4g, k2 %.4g must all be positive "
                        "(a loop of the wrong polarity or no response)" % tuple(k))
    return tuple(float(v) for v in k)


# state scaling

def state_peaks(cases, ncycles=65536, sub=32, T=25e-9):
    """Peak |x1n| and |x2n| (normalised states, FS units) of the ideal loop from
    a zero state, over the whole record on `sub` points a period; the worst
    (largest) over the cases. A case is ('sine', amp, f, bprev) or
    ('dc', din, bprev), bprev the bit on the DAC at the start (+1 or -1).
    Returns (P1, P2, [(case, p1, p2), ...])."""
    per = []
    for c in cases:
        if c[0] == "sine" and len(c) == 4:
            inp, bp = SineInput(c[1], c[2], T=T), c[3]
        elif c[0] == "dc" and len(c) == 3:
            inp, bp = SineInput(0.0, 1.0, T=T, dc=c[1]), c[2]
        else:
            raise LoopError("unknown case %r" % (c,))
        if bp not in (1, -1):
            raise LoopError("start bit must be +1 or -1 in %r" % (c,))
        r = simulate(inp, ncycles, bprev=float(bp))
        x1, x2 = r.fine_states(sub)
        per.append((c, float(np.max(np.abs(x1))), float(np.max(np.abs(x2)))))
    if not per:
        raise LoopError("no cases")
    P1 = max(p[1] for p in per)
    P2 = max(p[2] for p in per)
    return P1, P2, per


def default_cases(amp=0.5, din=0.4, fins=(29296.875, 87890.625, 302734.375)):
    """-6 dBFS sines at bins 3, 9 and 31 of a 4096-point record (low, the sine
    bench's, band edge) and DC +-din, each from both start bits."""
    cases = []
    for f in fins:
        for bp in (1, -1):
            cases.append(("sine", amp, f, bp))
    for d in (din, -din):
        for bp in (1, -1):
            cases.append(("dc", d, bp))
    return cases


def scale(P1, P2, rin1=20e3, c2=2e-12, T=25e-9, xmax=0.4, rsum=40e3,
          k0=K0, k1=K1, k2=K2, fs_volts=0.5):
    """Component values that put the peak of each state at xmax (differential
    volts). P1, P2: peaks of the normalised states (FS units)."""
    if not (P1 > 0 and P2 > 0):
        raise LoopError("state peaks must be positive")
    a1 = xmax / (fs_volts * P1)                  # x1 = -0.5 a1 x1n
    a1c1 = xmax / (fs_volts * P2) * k2           # x2 = 0.5 (a1 c1 / k2) x2n
    c1 = a1c1 / a1
    a2 = k1 / k2 * a1c1                          # k1/k2 = a2 / (c1 a1)
    r = k0 / k2 * a1c1                           # g0 / g2
    g2 = 1.0 / (1.0 + r)
    g0 = r / (1.0 + r)
    return {
        "a1": a1, "c1": c1, "a2": a2, "g2": g2, "g0": g0,
        "C1": T / (rin1 * a1), "R21": T / (c1 * c2), "Rd2": T / (a2 * c2),
        "Ra": g0 * rsum, "Rb": g2 * rsum,
    }


# per-path fit

def fit_paths(h1, h2, h0, rd2, ra, rb, target=TARGET):
    """Least-squares fit (relative weights 1/t) of p1 h1 + p2 h2 + p0 h0 to the
    target shape, for the loop's three paths measured at Rd2, Ra, Rb:
    h1 DAC1 through both integrators (scales as g2), h2 DAC2 through int2
    (scales as g2/Rd2), h0 the direct path (scales as g0). Ra + Rb is kept.
    Returns dict with rd2, ra, rb, gain (overall, free), err_pct (residual)."""
    H = [np.asarray(h, dtype=float) for h in (h1, h2, h0)]
    t = np.asarray(target, dtype=float)
    for h in H:
        if h.shape != t.shape or not np.all(np.isfinite(h)):
            raise LoopError("each path needs %d finite samples (n = 1..%d)" % (len(t), len(t)))
    for name, val in (("rd2", rd2), ("ra", ra), ("rb", rb)):
        if not (math.isfinite(val) and val > 0):
            raise LoopError("%s must be a positive resistance" % name)
    A = np.column_stack([h / t for h in H])
    p, *_ = np.linalg.lstsq(A, np.ones_like(t), rcond=None)
    p1, p2, p0 = (float(v) for v in p)
    if not (p1 > 0 and p2 > 0 and p0 > 0):
        raise LoopError("no physical solution: path weights %.4g %.4g %.4g (all must be > 0); "
                        "a path has the wrong sign or no signal" % (p1, p2, p0))
    g2o = rb / (ra + rb)
    g0o = ra / (ra + rb)
    ratio = (p0 / p1) * (g0o / g2o)              # new g0/g2
    g2n = 1.0 / (1.0 + ratio)
    g0n = ratio / (1.0 + ratio)
    alpha = g2n / g2o                            # h1 and h2 scale by g2
    gain = p1 / alpha
    rd2n = rd2 * p1 / p2                         # h2 / h1 scales as 1/Rd2
    resid = A @ p - 1.0
    return {"rd2": rd2n, "ra": g0n * (ra + rb), "rb": g2n * (ra + rb), "gain": gain,
            "weights": (p1, p2, p0), "err_pct": 100.0 * math.sqrt(float(np.mean(resid ** 2)))}


def read_paths(path):
    """FILE: lines 'n h1 h2 h0' for n = 1..6 in order; '#' starts a comment line."""
    import loopresp
    h1, h2, h0 = loopresp.read_rows(path, ("n", "h1", "h2", "h0"), LoopError)
    return h1, h2, h0


# CLI

def main(argv=None):
    ap = argparse.ArgumentParser(description="quillct's ideal loop: pulse response, state "
                                             "scaling and the per-path coefficient fit")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("pulse", help="sampled pulse response of the ideal loop")
    p.add_argument("--n", type=int, default=8)
    p.add_argument("--g", type=float, default=0.0,
                   help="the resonator term (0 the textbook loop, %.4g the resonator mode)"
                        % G_NOMINAL)
    s = sub.add_parser("scale", help="state peaks and component values")
    s.add_argument("--cycles", type=int, default=65536)
    s.add_argument("--amp", type=float, default=0.5, help="sine amplitude, FS (0.5 = -6 dBFS)")
    s.add_argument("--fin", type=float, nargs="+", default=[29296.875, 87890.625, 302734.375],
                   help="sine frequencies, Hz (default bins 3, 9, 31 of 4096 at 40 MHz)")
    s.add_argument("--din", type=float, default=0.4, help="DC cases +-din, FS")
    s.add_argument("--rin1", type=float, default=20e3)
    s.add_argument("--c2", type=float, default=2e-12)
    s.add_argument("--xmax", type=float, default=0.4, help="state limit, differential volts")
    s.add_argument("--rsum", type=float, default=40e3, help="Ra + Rb")
    f = sub.add_parser("fit", help="fit Rd2 and Ra/Rb to per-path pulse responses")
    f.add_argument("file", help="lines 'n h1 h2 h0' for n = 1..6 in order, per unit DAC step; "
                                "'#' starts a comment line")
    f.add_argument("--rd2", type=float, required=True, help="Rd2 of the measured circuit, ohm")
    f.add_argument("--ra", type=float, required=True, help="Ra of the measured circuit, ohm")
    f.add_argument("--rb", type=float, required=True, help="Rb of the measured circuit, ohm")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "pulse":
            l = pulse_response(a.n, g=a.g)
            for i, v in enumerate(l):
                print("l[%d] = %.6g" % (i, v))
        elif a.cmd == "scale":
            cases = default_cases(a.amp, a.din, a.fin)
            P1, P2, per = state_peaks(cases, a.cycles)
            for c, p1, p2 in per:
                print("# %s: peak x1n %.4f, x2n %.4f (FS units, normalised)" % (c, p1, p2))
            v = scale(P1, P2, a.rin1, a.c2, xmax=a.xmax, rsum=a.rsum)
            print("x1n_peak = %.4f" % P1)
            print("x2n_peak = %.4f" % P2)
            print("C1_pF = %.4f" % (v["C1"] * 1e12))
            print("R21_kohm = %.4f" % (v["R21"] / 1e3))
            print("Rd2_kohm = %.4f" % (v["Rd2"] / 1e3))
            print("Ra_kohm = %.4f" % (v["Ra"] / 1e3))
            print("Rb_kohm = %.4f" % (v["Rb"] / 1e3))
        else:
            h1, h2, h0 = read_paths(a.file)
            r = fit_paths(h1, h2, h0, a.rd2, a.ra, a.rb)
            print("rd2_ohm = %.6g" % r["rd2"])
            print("ra_ohm = %.6g" % r["ra"])
            print("rb_ohm = %.6g" % r["rb"])
            print("fit_err_pct = %.4f" % r["err_pct"])
    except LoopError as e:
        print("loop.py: error: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
