#!/usr/bin/env python3
"""Post script of the f0 bench: the resonance of the two integrators through Rg."""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import bitwave  # noqa: E402

# a peak must stand this far above the curve an octave either side of it: a
# resonance of Q above 1 does, a double integrator's falling curve has none
PROMINENCE = 2.0


class ResonanceError(ValueError):
    """A sweep the bench cannot read a resonance from."""


def peak(f, mag):
    """f0 (Hz) and |x2/u| at the peak of a logarithmic sweep: the largest
    point, refined by a parabola through it and its two neighbours in log f
    and log |x2/u|. The peak must lie inside the sweep and stand PROMINENCE
    times above the curve an octave below and above it; else there is no
    resonance (the textbook loop, the wrong sign, an open switch)."""
    f = np.asarray(f, dtype=float)
    mag = np.asarray(mag, dtype=float)
    if f.ndim != 1 or f.shape != mag.shape or len(f) < 5:
        raise ResonanceError("need one sweep of at least five points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(mag))):
        raise ResonanceError("a point of the sweep is not a number")
    if not (np.all(f > 0) and np.all(np.diff(f) > 0)):
        raise ResonanceError("the frequencies must be positive and rising")
    if not np.all(mag > 0):
        raise ResonanceError("a magnitude is not positive")
    i = int(np.argmax(mag))
    if i == 0 or i == len(f) - 1:
        raise ResonanceError("no resonance: |x2/u| is largest at the sweep's end, %.4g Hz" % f[i])
    lf, lm = np.log(f[i - 1:i + 2]), np.log(mag[i - 1:i + 2])
    a, b, c = np.polyfit(lf - lf[1], lm, 2)
    if not a < 0:
        raise ResonanceError("no resonance: the curve is not peaked at %.4g Hz" % f[i])
    shift = -b / (2 * a)
    if abs(shift) > abs(lf[2] - lf[0]):
        raise ResonanceError("the peak's parabola puts it off its own points")
    f0 = float(math.exp(lf[1] + shift))
    top = float(math.exp(c - b * b / (4 * a)))
    for side in (f0 / 2, f0 * 2):
        if side < f[0] or side > f[-1]:
            raise ResonanceError("the sweep %.4g..%.4g Hz does not reach an octave either side of "
                                 "%.4g Hz" % (f[0], f[-1], f0))
        if top < PROMINENCE * float(np.interp(math.log(side), np.log(f), mag)):
            raise ResonanceError("no resonance: the largest point, %.4g Hz, stands less than %g "
                                 "times above the curve an octave away" % (f0, PROMINENCE))
    return f0, top


# the band of the signed fit: above the integrators' leaks, below the OTAs' poles
FIT_BAND = (20e3, 500e3)


def signed(f, h, band=FIT_BAND):
    """f0 (Hz) with the resonance's sign from the complex x2/u. For two
    integrators closed through Rg, 1/(x2/u) = (w^2 - s w0^2)/K, s = +1 when
    x2 comes back as negative feedback and -1 for the wrong sign, so a line
    fitted to Re(1/h) against w^2 over the band gives s w0^2 = -intercept /
    slope, whatever the sign of K. Returns s sqrt(|s w0^2|)/(2 pi): negative
    for the wrong sign, near 0 for the textbook loop (the leaks alone)."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape:
        raise ResonanceError("need one sweep of frequencies and complex values")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise ResonanceError("a point of the sweep is not a number")
    if np.any(h == 0):
        raise ResonanceError("x2/u is zero at a point of the sweep")
    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < 10:
        raise ResonanceError("the sweep holds fewer than ten points in %.4g..%.4g Hz" % band)
    w2 = (2 * math.pi * f[inside]) ** 2
    y = (1 / h[inside]).real
    a = np.column_stack([w2, np.ones_like(w2)])
    (slope, intercept), *_ = np.linalg.lstsq(a, y, rcond=None)
    if slope == 0:
        raise ResonanceError("1/(x2/u) does not rise with frequency: no double integration")
    spread = float(np.std(y - a @ [slope, intercept]) / np.std(y))
    if not spread < 0.01:
        raise ResonanceError("1/(x2/u) is not a line in w^2 over the band (%.2g of its spread left)"
                             % spread)
    w0sq = -intercept / slope
    return math.copysign(math.sqrt(abs(w0sq)), w0sq) / (2 * math.pi)


def read(path):
    """frequency, |x2/u| and the complex x2/u from the deck's wrdata file (mx,
    px, then its real and imaginary parts)."""
    f, (mag, _, re, im) = bitwave.read_wrdata(path, 4)
    return f, mag, re + 1j * im


def main(argv=None):
    ap = argparse.ArgumentParser(description="Reads f0.txt (benches/f0.sp) and prints f0_khz, the "
                                             "resonance with its sign from 1/(x2/u), and the peak "
                                             "of |x2/u| where there is one")
    ap.add_argument("file", nargs="?", default=None,
                    help="wrdata file (default $SIGNOFF_DIR/f0.txt, else ./f0.txt)")
    a = ap.parse_args(argv)
    path = a.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "f0.txt")
    try:
        f, mag, h = read(path)
        f0 = signed(f, h)
    except ValueError as exc:
        print(f"f0_post: {exc}", file=sys.stderr)
        return 1
    try:
        top_f, top = peak(f, mag)
        print(f"resonance: |x2/u| peaks at {top_f / 1e3:.3f} kHz, {top:.4g} ({20 * math.log10(top):.1f} dB)")
    except ResonanceError as exc:
        print(f"resonance: {exc}")
    if f0 < 0:
        print("resonance: x2 comes back with the wrong sign (two real poles)")
    print(f"f0_khz = {f0 / 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
