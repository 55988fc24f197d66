#!/usr/bin/env python3
"""Post script of the dacdelay bench: each DAC slice's delay by direction of the bit."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import bitwave  # noqa: E402

# the columns of benches/dacdelay.sp's wrdata, in order
COLUMNS = ("ck", "clk", "q", "qb", "v1p", "v1n", "v2p", "v2n", "v0p", "v0n", "irp", "irn", "vrefp", "vrefn")
# the three slices: int1's DAC, int2's DAC and the direct path's DAC
SLICES = (("dac1", "v1p", "v1n"), ("dac2", "v2p", "v2n"), ("dac0", "v0p", "v0n"))


class DelayError(ValueError):
    """A record the bench cannot read a delay from."""


def falling_edges(t, clk, vdd):
    """Times at which clk falls through vdd/2, interpolated."""
    half = vdd / 2
    k = np.flatnonzero((clk[:-1] >= half) & (clk[1:] < half))
    return t[k] + (half - clk[k]) * (t[k + 1] - t[k]) / (clk[k + 1] - clk[k])


def mean_over(t, v, a, b):
    """Time average of v over [a, b] (trapezoids on the record's own points)."""
    return area(t, v, a, b) / (b - a)


def area(t, v, a, b):
    """Integral of v over [a, b], the ends interpolated."""
    if a < t[0] or b > t[-1] or not b > a:
        raise DelayError("window %.4g..%.4g s lies outside the record %.4g..%.4g s" % (a, b, t[0], t[-1]))
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    vv = np.concatenate(([np.interp(a, t, v)], v[inside], [np.interp(b, t, v)]))
    return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2)


def step_delay(t, v, te, pre, post):
    """Area-equivalent delay of a step of v at te, in s: the integral of
    (ideal - v) over [te - pre[1]... te + post[1]], where the ideal step jumps
    at te from v's mean over te - pre to v's mean over te + post, divided by
    the step. Late is positive in either direction. pre and post are
    (start, end) offsets from te of the settled windows; the area runs from
    the pre window's end to the post window's end."""
    v0 = mean_over(t, v, te + pre[0], te + pre[1])
    v1 = mean_over(t, v, te + post[0], te + post[1])
    step = v1 - v0
    if abs(step) < 1e-3:
        raise DelayError("no step at %.4g s (%.4g V)" % (te, step))
    a, b = te + pre[1], te + post[1]
    ideal = v0 * (te - a) + v1 * (b - te)
    return (ideal - area(t, v, a, b)) / step, v0, v1


def crossing(t, v, level, a, b):
    """First time in [a, b] at which v crosses level, interpolated."""
    k0, k1 = np.searchsorted(t, [a, b])
    s = np.sign(v[k0:k1] - level)
    j = np.flatnonzero(s[:-1] * s[1:] <= 0)
    j = j[s[j] != 0] if len(j) else j
    if not len(j):
        raise DelayError("no crossing of %.4g V in %.4g..%.4g s" % (level, a, b))
    i = k0 + int(j[0])
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def transitions(t, clk, q, vdd, skip, pre, post):
    """(edge time, +1 for q rising or -1 for falling) of every falling clk
    edge after the first skip where q changes, whose windows fit the record."""
    out = []
    for te in falling_edges(t, clk, vdd)[skip:]:
        if te + pre[0] < t[0] or te + post[1] > t[-1]:
            continue
        before = mean_over(t, q, te + pre[0], te + pre[1])
        after = mean_over(t, q, te + post[0], te + post[1])
        for x in (before, after):
            if min(x, vdd - x) > 0.1 * vdd:
                raise DelayError("q at %.4g V near the edge at %.4g s is not at a rail" % (x, te))
        if (before > vdd / 2) != (after > vdd / 2):
            out.append((te, 1 if after > before else -1))
    return out


def measure(t, w, vdd, skip=4, pre=(-4e-9, -1e-9), post=(7e-9, 10e-9), cdec=100e-12):
    """Figures of the record: per slice, mean area-equivalent delay of rising
    and falling bits (s) and their difference, mean zero-crossing delay by
    direction, the common mode's area by direction (V s); per reference, the
    charge each direction draws beyond the steady currents before and after
    it (C); the clk net's and the flip-flop's q and qb crossings of vdd/2 (s).
    Times run from the falling edge of the clock pin."""
    edges = transitions(t, w["ck"], w["q"], vdd, skip, pre, post)
    ups = [te for te, d in edges if d > 0]
    downs = [te for te, d in edges if d < 0]
    if len(ups) < 2 or len(downs) < 2:
        raise DelayError("%d rising and %d falling bits: two of each are needed" % (len(ups), len(downs)))
    f = {"n_rise": len(ups), "n_fall": len(downs)}
    for name, p, n in SLICES:
        dv = w[p] - w[n]
        cm = (w[p] + w[n]) / 2
        for tag, group in (("rise", ups), ("fall", downs)):
            d, x, cmx = [], [], []
            for te in group:
                delay, v0, v1 = step_delay(t, dv, te, pre, post)
                d.append(delay)
                x.append(crossing(t, dv, (v0 + v1) / 2, te + pre[1], te + post[1]) - te)
                c0 = mean_over(t, cm, te + pre[0], te + pre[1])
                c1 = mean_over(t, cm, te + post[0], te + post[1])
                a, b = te + pre[1], te + post[1]
                cmx.append(area(t, cm, a, b) - (c0 * (te - a) + c1 * (b - te)))
            f["%s_%s" % (name, tag)] = float(np.mean(d))
            f["%s_%s_spread" % (name, tag)] = float(np.ptp(d))
            f["%s_cross_%s" % (name, tag)] = float(np.mean(x))
            f["%s_cm_%s" % (name, tag)] = float(np.mean(cmx))
        f["%s_skew" % name] = f["%s_rise" % name] - f["%s_fall" % name]
        f["%s_cross_skew" % name] = f["%s_cross_rise" % name] - f["%s_cross_fall" % name]
    f["skew"] = max(abs(f["%s_skew" % name]) for name, _, _ in SLICES)
    for ref in ("vrefp", "vrefn"):
        i = w["irp" if ref == "vrefp" else "irn"]
        for tag, group in (("rise", ups), ("fall", downs)):
            qs = []
            for te in group:
                # the circuit's current is the 50 ohm's less what the pin's
                # capacitor gives: its charge over a window is the 50 ohm's
                # less C times the pin's rise
                def charge(a, b):
                    return area(t, i, a, b) - cdec * (np.interp(b, t, w[ref]) - np.interp(a, t, w[ref]))
                i0 = charge(te + pre[0], te + pre[1]) / (pre[1] - pre[0])
                i1 = charge(te + post[0], te + post[1]) / (post[1] - post[0])
                a, b = te + pre[1], te + post[1]
                qs.append(charge(a, b) - (i0 * (te - a) + i1 * (b - te)))
            f["q_%s_%s" % (ref, tag)] = float(np.mean(qs))
    f["clk_fall"] = float(np.mean([crossing(t, w["clk"], vdd / 2, te + pre[1], te + post[1]) - te
                                   for te, _ in edges]))
    for node in ("q", "qb"):
        for tag, group, sign in (("rise", ups, 1), ("fall", downs, -1)):
            # q follows the bit, qb its complement
            x = [crossing(t, w[node], vdd / 2, te + pre[1], te + post[1]) - te for te in group]
            f["%s_%s" % (node, tag)] = float(np.mean(x))
    return f


def report(f):
    """Lines of 'name = value' in ps, fC and mV ns, and the row's figure skew_ps."""
    out = ["n_rise = %d" % f["n_rise"], "n_fall = %d" % f["n_fall"]]
    for name, _, _ in SLICES:
        for k in ("rise", "fall", "skew", "cross_rise", "cross_fall", "cross_skew", "rise_spread", "fall_spread"):
            out.append("%s_%s_ps = %.3f" % (name, k, f["%s_%s" % (name, k)] * 1e12))
        for k in ("rise", "fall"):
            out.append("%s_cm_%s_mvns = %.4f" % (name, k, f["%s_cm_%s" % (name, k)] * 1e12))
    for ref in ("vrefp", "vrefn"):
        for k in ("rise", "fall"):
            out.append("q_%s_%s_fc = %.3f" % (ref, k, f["q_%s_%s" % (ref, k)] * 1e15))
    for node in ("q", "qb"):
        for k in ("rise", "fall"):
            out.append("ff_%s_%s_ps = %.3f" % (node, k, f["%s_%s" % (node, k)] * 1e12))
    out.append("clk_fall_ps = %.3f" % (f["clk_fall"] * 1e12))
    out.append("skew_ps = %.3f" % (f["skew"] * 1e12))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="Reads the dacdelay deck's wrdata waves.txt (clk, q, qb, the three slices' "
                    "outputs, the references' currents and pins) and prints, for each DAC slice "
                    "(dac1 int1's, dac2 int2's, dac0 the direct path's), the area-equivalent "
                    "delay from the falling clk edge of rising and falling bits, their "
                    "difference (rise - fall, ps), the same for the differential output's "
                    "mid-level crossing, the common mode's area by direction, the charge "
                    "that each direction draws from each reference beyond the steady current, "
                    "and the clk net's and the flip-flop's q and qb delays. Times run from the "
                    "falling edge of the clock pin ck. skew_ps is the worst slice's difference. "
                    "Any failure exits non-zero.")
    ap.add_argument("--file", default=None, help="wrdata file (default $SIGNOFF_DIR/waves.txt, else ./waves.txt)")
    ap.add_argument("--vdd", type=float, default=None, help="supply, V (default $SIGNOFF_VDD)")
    ap.add_argument("--skip", type=int, default=4, help="falling edges of settling (default %(default)s)")
    ap.add_argument("--cdec", type=float, default=100e-12,
                    help="decoupling capacitance at each reference pin in the deck, F (default %(default)s)")
    a = ap.parse_args(argv)
    path = a.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.txt")
    try:
        vdd = a.vdd
        if vdd is None:
            if "SIGNOFF_VDD" not in os.environ:
                raise DelayError("no --vdd and no SIGNOFF_VDD")
            vdd = float(os.environ["SIGNOFF_VDD"])
        t, vecs = bitwave.read_wrdata(path, len(COLUMNS))
        f = measure(t, dict(zip(COLUMNS, vecs)), vdd, skip=a.skip, cdec=a.cdec)
    except (bitwave.WaveError, DelayError, ValueError) as e:
        print("dacdelay_post.py: error: %s" % e, file=sys.stderr)
        return 1
    print("\n".join(report(f)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
