#!/usr/bin/env python3
"""quillct window mean: triangular-window mean of a +-1 bitstream.

The first `skip` bits (64: settling) are dropped; the next n (256) are weighted
by the triangle w[k] = min(k + 1, n - k), k = 0..n-1 (1, 2, .., 128, 128, .., 2, 1
for n = 256: two rectangles of n/2 and n/2 + 1 convolved, so a pattern of period
p with mean m reads close to m where a plain mean of a part period would not),
and the mean is sum(w b) / sum(w), in FS units.

    winmean.py BITS [--skip 64 --n 256]   BITS: one +1 or -1 a line
"""
import argparse
import sys

import numpy as np

SKIP = 64
N = 256


class WinMeanError(ValueError):
    """A bitstream the window mean cannot use."""


def triangle(n=N):
    if n < 2:
        raise WinMeanError("window length must be at least 2")
    k = np.arange(n)
    return np.minimum(k + 1, n - k).astype(float)


def window_mean(bits, skip=SKIP, n=N):
    """Triangular-window mean of bits[skip:skip + n]; bits must be +1/-1."""
    b = np.asarray(bits, dtype=float)
    if b.ndim != 1:
        raise WinMeanError("bitstream must be one-dimensional")
    if skip < 0:
        raise WinMeanError("skip must be >= 0")
    if len(b) < skip + n:
        raise WinMeanError("bitstream of %d bits is shorter than %d settling + %d read"
                           % (len(b), skip, n))
    if not np.all(np.isfinite(b)):
        raise WinMeanError("bitstream holds a NaN or infinite value")
    bad = np.flatnonzero(np.abs(b) != 1.0)
    if len(bad):
        raise WinMeanError("bitstream value %r at index %d is not +1 or -1" % (b[bad[0]], bad[0]))
    w = triangle(n)
    return float(np.dot(w, b[skip:skip + n]) / np.sum(w))


def read_bits(path):
    try:
        with open(path) as f:
            words = f.read().split()
    except OSError as e:
        raise WinMeanError("cannot read %s: %s" % (path, e))
    try:
        return [float(s) for s in words]
    except ValueError as e:
        raise WinMeanError("%s: %s" % (path, e))


def main(argv=None):
    ap = argparse.ArgumentParser(description="triangular-window mean of a +-1 bitstream")
    ap.add_argument("bits")
    ap.add_argument("--skip", type=int, default=SKIP)
    ap.add_argument("--n", type=int, default=N)
    a = ap.parse_args(argv)
    try:
        print("mean = %.6f" % window_mean(read_bits(a.bits), a.skip, a.n))
    except WinMeanError as e:
        print("winmean.py: error: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
