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


def read(path):
    """frequency and |x2/u| from the deck's wrdata file (mx, then px)."""
    f, (mag, _) = bitwave.read_wrdata(path, 2)
    return f, mag


def main(argv=None):
    ap = argparse.ArgumentParser(description="Reads f0.txt (benches/f0.sp) and prints f0_khz, the "
                                             "frequency at which x2/u peaks, and its height")
    ap.add_argument("file", nargs="?", default=None,
                    help="wrdata file (default $SIGNOFF_DIR/f0.txt, else ./f0.txt)")
    a = ap.parse_args(argv)
    path = a.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "f0.txt")
    try:
        f0, top = peak(*read(path))
    except ValueError as exc:
        print(f"f0_post: {exc}", file=sys.stderr)
        return 1
    print(f"resonance: |x2/u| peaks at {top:.4g} ({20 * math.log10(top):.1f} dB)")
    print(f"f0_khz = {f0 / 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
