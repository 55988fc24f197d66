#!/usr/bin/env python3
"""Triangular-window mean of a +-1 bitstream."""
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
    ap = argparse.ArgumentParser(
        description="Prints the triangular-window mean, in FS, of bits skip .. skip + n - 1 "
                    "of a bitstream, weighted 1, 2 .. n/2, n/2 .. 2, 1 for an even n.")
    ap.add_argument("bits", help="file of +1 and -1 values, one a line")
    ap.add_argument("--skip", type=int, default=SKIP, help="settling bits dropped (default %(default)s)")
    ap.add_argument("--n", type=int, default=N, help="window length, bits (default %(default)s)")
    a = ap.parse_args(argv)
    try:
        print("mean = %.6f" % window_mean(read_bits(a.bits), a.skip, a.n))
    except WinMeanError as e:
        print("winmean.py: error: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
