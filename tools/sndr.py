#!/usr/bin/env python3
"""quillct's SNDR of a bitstream, and the ideal loop's figures beside it."""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402

FS = 40e6
OSR = 64
SIG_HALF = 2      # signal bins k_in - 2 .. k_in + 2
DC_BINS = 3       # bins 0, 1, 2 left out
COHERENT_TOL = 1e-3
SHAPE_FIN, SHAPE_AMP = 87890.625, 0.5     # the model bench's tone, settling and record
SHAPE_SKIP, SHAPE_CYCLES = 256, 65536
SHAPE_STARTS = 64


class SndrError(ValueError):
    """An input the SNDR measurement cannot use."""


def check_bits(bits):
    b = np.asarray(bits, dtype=float)
    if b.ndim != 1:
        raise SndrError("bitstream must be one-dimensional")
    if not np.all(np.isfinite(b)):
        raise SndrError("bitstream holds a NaN or infinite value")
    bad = np.flatnonzero(np.abs(b) != 1.0)
    if len(bad):
        raise SndrError("bitstream value %r at index %d is not +1 or -1" % (b[bad[0]], bad[0]))
    return b


def sndr_parts(x, fin, fs=FS, osr=OSR):
    """SNDR of any finite real record x (Hann window). Returns a dict with
    sndr_db, signal and noise (in-band powers, same arbitrary units), k_in and
    k_band (bin numbers)."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise SndrError("record must be a finite one-dimensional sequence")
    N = len(x)
    if not (math.isfinite(fin) and math.isfinite(fs) and fs > 0 and osr >= 1):
        raise SndrError("fin, fs and osr must be finite and positive")
    kb = N // (2 * int(osr))
    if kb < DC_BINS + 2 * SIG_HALF + 2:
        raise SndrError("record of %d samples too short: the band holds only %d bins" % (N, kb))
    kf = fin * N / fs
    kin = int(round(kf))
    if abs(kf - kin) > COHERENT_TOL:
        raise SndrError("input at %.4f bins is not coherent with the %d-sample record; "
                        "use fin = k fs / N" % (kf, N))
    if kin - SIG_HALF < DC_BINS or kin + SIG_HALF > kb:
        raise SndrError("input bin %d must lie in %d..%d (clear of DC and inside the band)"
                        % (kin, DC_BINS + SIG_HALF, kb - SIG_HALF))
    return parts_from_psd(hann_psd(x), N, fin, fs, osr)


def hann_psd(x):
    """Power spectrum |FFT(x w)|^2 of a record under the periodic Hann window."""
    x = np.asarray(x, dtype=float)
    N = len(x)
    w = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(N) / N)
    return np.abs(np.fft.rfft(x * w)) ** 2


def parts_from_psd(p, N, fin, fs=FS, osr=OSR):
    """sndr_parts' figures from a spectrum of an N-sample record."""
    kb = N // (2 * int(osr))
    kin = int(round(fin * N / fs))
    sig = np.zeros(len(p), dtype=bool)
    sig[kin - SIG_HALF: kin + SIG_HALF + 1] = True
    band = np.zeros(len(p), dtype=bool)
    band[DC_BINS: kb + 1] = True
    ps = float(np.sum(p[sig]))
    pn = float(np.sum(p[band & ~sig]))
    if ps <= 0.0:
        raise SndrError("no signal at bin %d" % kin)
    if pn <= 1e-20 * ps:
        raise SndrError("no in-band noise (below 1e-20 of the signal): not a quantised record")
    return {"sndr_db": 10.0 * math.log10(ps / pn), "signal": ps, "noise": pn,
            "k_in": kin, "k_band": kb}


def averaged_parts(records, fin, fs=FS, osr=OSR):
    """SNDR of the mean spectrum of several records of one length (each
    checked as in sndr_parts), with the second and third harmonics' in-band power."""
    if len(records) < 1:
        raise SndrError("no records to average")
    n = {len(r) for r in records}
    if len(n) != 1:
        raise SndrError("records differ in length: %s" % sorted(n))
    for r in records:
        sndr_parts(r, fin, fs, osr)
    N = n.pop()
    p = np.mean([hann_psd(r) for r in records], axis=0)
    out = parts_from_psd(p, N, fin, fs, osr)
    out["h2_dbc"] = harmonic_dbc(p, N, fin, 2, fs, osr)
    out["h3_dbc"] = harmonic_dbc(p, N, fin, 3, fs, osr)
    return out


def harmonic_dbc(p, N, fin, order, fs=FS, osr=OSR):
    """Power of harmonic ORDER (five bins about it) against the signal, dBc;
    the harmonic must fall in the band."""
    kin = int(round(fin * N / fs))
    kh = order * kin
    if kh + SIG_HALF > N // (2 * int(osr)):
        raise SndrError("harmonic %d of bin %d lies outside the band" % (order, kin))
    ps = float(np.sum(p[kin - SIG_HALF: kin + SIG_HALF + 1]))
    ph = float(np.sum(p[kh - SIG_HALF: kh + SIG_HALF + 1]))
    if ph <= 0.0 or ps <= 0.0:
        raise SndrError("no power at bin %d or at its harmonic %d" % (kin, kh))
    return 10.0 * math.log10(ph / ps)


def sndr_db(bits, fin, fs=FS, osr=OSR):
    """SNDR in dB of a +-1 bitstream."""
    return sndr_parts(check_bits(bits), fin, fs, osr)["sndr_db"]


def ideal_bits(amp, fin, skip, n, T=1.0 / FS, t0=0.0, dc=0.0, g=0.0):
    """Bits of the ideal loop (tools/loop.py) for u = dc + amp sin(2 pi fin t),
    edge k at t0 + k T, returned for edges skip .. skip + n - 1; g is the
    resonator term (0 the textbook loop, loop.G_NOMINAL the resonator mode)."""
    r = loop.simulate(loop.SineInput(amp, fin, T=T, t0=t0, dc=dc), skip + n, g=g)
    return r.b[skip:skip + n]


def ideal_sndr_db(amp, fin, skip=256, n=65536, T=1.0 / FS, t0=0.0, osr=OSR, g=0.0):
    return sndr_db(ideal_bits(amp, fin, skip, n, T, t0, g=g), fin, 1.0 / T, osr)


def ideal_records(amp, fin, skip, n, starts, k=(loop.K0, loop.K1, loop.K2), T=1.0 / FS, t0=0.0,
                  g=0.0):
    """ideal_bits() from each start (x1, x2 arrays of one length), one record a
    row; k and g may give each row its own coefficients."""
    x1, x2 = starts
    inp = loop.SineInput(amp, fin, T=T, t0=t0)
    b = loop.simulate_batch(inp, skip + n, *k, x1=x1, x2=x2, g=g)
    return b[:, skip:skip + n]


def record_figures(records, fin, fs=FS, osr=OSR, orders=(3,)):
    """SNDR and the harmonics of ORDERS (dBc) of each record on its own: one
    array of SNDRs, then one array for each order."""
    sndrs, hs = [], [[] for _ in orders]
    for r in records:
        r = check_bits(r)
        p = hann_psd(r)
        sndrs.append(sndr_parts(r, fin, fs, osr)["sndr_db"])
        for h, order in zip(hs, orders):
            h.append(harmonic_dbc(p, len(r), fin, order, fs, osr))
    if not sndrs:
        raise SndrError("no records")
    return (np.array(sndrs),) + tuple(np.array(h) for h in hs)


def spread(values):
    """Median and the 5 and 95 % points (linear between order statistics)."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or len(v) < 2 or not np.all(np.isfinite(v)):
        raise SndrError("a spread needs two or more finite values")
    return float(np.median(v)), float(np.percentile(v, 5)), float(np.percentile(v, 95))


def ideal_spread(amp, fin, skip, n, starts, T=1.0 / FS, t0=0.0, osr=OSR, g=0.0):
    """Median, 5 and 95 % points of the ideal loop's SNDR, second and third
    harmonics, each record from its own perturbed start."""
    records = ideal_records(amp, fin, skip, n, loop.perturbed_starts(starts), T=T, t0=t0, g=g)
    s, h3, h2 = record_figures(records, fin, 1.0 / T, osr, orders=(3, 2))
    out = {}
    for name, unit, values in (("sndr", "db", s), ("h3", "dbc", h3), ("h2", "dbc", h2)):
        for point, v in zip(("median", "p05", "p95"), spread(values)):
            out["ideal_%s_%s_%s" % (name, point, unit)] = v
    return out


def shape_loss(k, g=0.0, ideal_g=0.0, starts=SHAPE_STARTS, amp=SHAPE_AMP, fin=SHAPE_FIN,
               skip=SHAPE_SKIP, n=SHAPE_CYCLES, T=1.0 / FS):
    """SNDR of the averaged spectrum of the ideal loop with coefficients k and
    resonator term g, and of the ideal loop itself (nominal k's, ideal_g:
    loop.G_NOMINAL in the resonator mode, 0 in the textbook mode), both from
    the same perturbed starts, and the loss."""
    k = tuple(float(v) for v in k)
    if len(k) != 3:
        raise SndrError("a loop shape is three coefficients k0, k1, k2")
    x1, x2 = loop.perturbed_starts(starts)
    both = [np.concatenate((np.full(starts, a), np.full(starts, b)))
            for a, b in zip(k, (loop.K0, loop.K1, loop.K2))]
    gs = np.concatenate((np.full(starts, float(g)), np.full(starts, float(ideal_g))))
    b = ideal_records(amp, fin, skip, n, (np.tile(x1, 2), np.tile(x2, 2)), both, T, g=gs)
    shape = averaged_parts(b[:starts], fin, 1.0 / T)["sndr_db"]
    ideal = averaged_parts(b[starts:], fin, 1.0 / T)["sndr_db"]
    return {"shape_sndr_db": shape, "ideal_sndr_db": ideal, "shape_loss_db": ideal - shape}


def read_bits(path):
    try:
        with open(path) as f:
            lines = f.read().split()
    except OSError as e:
        raise SndrError("cannot read %s: %s" % (path, e))
    try:
        return check_bits([float(s) for s in lines])
    except ValueError as e:
        raise SndrError("%s: %s" % (path, e))


def main(argv=None):
    ap = argparse.ArgumentParser(description="SNDR of a +-1 bitstream (Hann window)")
    ap.add_argument("bits", nargs="?", help="file with one bit (+1/-1) a line")
    ap.add_argument("--fin", type=float, required=True, help="input frequency, Hz")
    ap.add_argument("--fs", type=float, default=FS)
    ap.add_argument("--osr", type=int, default=OSR)
    ap.add_argument("--ideal", action="store_true", help="the ideal loop instead of a file")
    ap.add_argument("--amp", type=float, default=0.5, help="ideal loop: amplitude, FS")
    ap.add_argument("--skip", type=int, default=256, help="ideal loop: cycles before the record")
    ap.add_argument("--n", type=int, default=65536, help="ideal loop: record length")
    ap.add_argument("--t0", type=float, default=0.0, help="ideal loop: first rising edge, s")
    ap.add_argument("--starts", type=int, default=0,
                    help="ideal loop: also the median and 5 to 95 %% range over this many "
                         "perturbed starts")
    ap.add_argument("--shape", type=float, nargs=3, metavar=("K0", "K1", "K2"),
                    help="the ideal loop with these coefficients against the ideal loop, "
                         "averaged over %d perturbed starts" % SHAPE_STARTS)
    ap.add_argument("--g", type=float, default=0.0,
                    help="ideal loop: the resonator term g (0, the default, the textbook loop; "
                         "%.6g the resonator mode)" % loop.G_NOMINAL)
    ap.add_argument("--shape-g", type=float, default=None,
                    help="the shape's own resonator term (default --g)")
    a = ap.parse_args(argv)
    try:
        if a.ideal or a.shape:
            if a.bits:
                raise SndrError("give a bits file or the ideal loop, not both")
        if a.shape:
            shape_g = a.g if a.shape_g is None else a.shape_g
            f = shape_loss(a.shape, shape_g, a.g, SHAPE_STARTS, a.amp, a.fin, a.skip, a.n,
                           1.0 / a.fs)
            for name in ("shape_sndr_db", "ideal_sndr_db", "shape_loss_db"):
                print("%s = %.3f" % (name, f[name]))
        elif a.ideal:
            f = {"ideal_db": ideal_sndr_db(a.amp, a.fin, a.skip, a.n, 1.0 / a.fs, a.t0, a.osr,
                                           a.g)}
            if a.starts:
                f.update(ideal_spread(a.amp, a.fin, a.skip, a.n, a.starts, 1.0 / a.fs, a.t0,
                                      a.osr, a.g))
            for name, v in f.items():
                print("%s = %.3f" % (name, v))
        else:
            if not a.bits:
                raise SndrError("no bits file given")
            print("sndr_db = %.3f" % sndr_db(read_bits(a.bits), a.fin, a.fs, a.osr))
    except (SndrError, loop.LoopError) as e:
        print("sndr.py: error: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
