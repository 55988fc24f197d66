#!/usr/bin/env python3
"""Bits of the modulator's output, read at the rising clock edges from an ngspice wrdata file."""
import argparse
import math
import os
import sys

import numpy as np


class WaveError(ValueError):
    """A waveform file or request the reader cannot use."""


def read_wrdata(path, nvec):
    """Return (t, [v1, ..., v_nvec]) from a wrdata file holding nvec vectors."""
    if not os.path.isfile(path):
        raise WaveError("%s: no such file" % path)
    with open(path) as f:
        lines = f.read().splitlines()
    rows = []
    ncol = 2 * nvec
    for k, line in enumerate(lines, 1):
        parts = line.split()
        if not parts:
            continue
        if k == 1 and parts[0].lower() == "time":
            if len(parts) != ncol:
                raise WaveError("%s:1: header has %d names, expected %d" % (path, len(parts), ncol))
            continue
        if len(parts) != ncol:
            raise WaveError("%s:%d: %d columns, expected %d (time and value for %d vector%s)"
                            % (path, k, len(parts), ncol, nvec, "s" if nvec > 1 else ""))
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            raise WaveError("%s:%d: not a number in %r" % (path, k, line.strip()))
        if not all(math.isfinite(v) for v in vals):
            raise WaveError("%s:%d: NaN or infinite value" % (path, k))
        rows.append(vals)
    if len(rows) < 2:
        raise WaveError("%s: %d data lines: no waveform" % (path, len(rows)))
    a = np.array(rows)
    t = a[:, 0]
    for j in range(1, nvec):
        if not np.array_equal(a[:, 2 * j], t):
            raise WaveError("%s: time column %d differs from the first" % (path, 2 * j + 1))
    dt = np.diff(t)
    if np.any(dt < 0):
        k = int(np.flatnonzero(dt < 0)[0])
        raise WaveError("%s: time decreases at data line %d (%.6g after %.6g)"
                        % (path, k + 2, t[k + 1], t[k]))
    # ngspice writes a time point twice at some breakpoints (seen in a
    # 4,360-cycle sine run): keep the later of two rows with equal time
    keep = np.append(dt > 0, True)
    a = a[keep]
    t = a[:, 0]
    if len(t) < 2:
        raise WaveError("%s: fewer than two distinct time points" % path)
    return t, [a[:, 2 * j + 1] for j in range(nvec)]


def sample(t, v, times):
    """Linear interpolation of v(t) at the given times, all inside the record."""
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise WaveError("record too short: it spans %.6g..%.6g s, samples needed at %.6g..%.6g s"
                        % (t[0], t[-1], times.min(), times.max()))
    return np.interp(times, t, v)


def edge_times(t0, T, skip, n):
    if not (math.isfinite(t0) and math.isfinite(T) and T > 0):
        raise WaveError("t0 and T must be finite, T > 0")
    if skip < 0 or n < 1:
        raise WaveError("skip must be >= 0 and n >= 1")
    return t0 + (skip + np.arange(n)) * T


def bits_at(t, v, t0, T, skip, n, swing, frac=0.2):
    """Bits (+1/-1) read at t0 + k T for k = skip .. skip + n - 1."""
    if not (math.isfinite(swing) and swing > 0 and 0 < frac < 1):
        raise WaveError("swing must be positive and frac between 0 and 1")
    ts = edge_times(t0, T, skip, n)
    s = sample(t, v, ts)
    thr = frac * swing
    bad = np.flatnonzero(np.abs(s) < thr)
    if len(bad):
        k = int(bad[0])
        raise WaveError("undecided bit at edge %d (t = %.6g s): %.4g V, below %.4g V "
                        "(%d undecided of %d)" % (skip + k, ts[k], s[k], thr, len(bad), n))
    return np.where(s > 0, 1.0, -1.0)


def read_bits(path, t0, T, skip, n, swing, frac=0.2, nvec=1):
    """Bits of the first vector of a wrdata file holding nvec vectors."""
    t, vs = read_wrdata(path, nvec)
    return bits_at(t, vs[0], t0, T, skip, n, swing, frac)


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="Prints the bits (+1 or -1, one a line) of the first vector of an ngspice "
                    "wrdata file, read at the rising edges t0 + k T for k = skip .. skip + n - 1 "
                    "by linear interpolation. A sample whose magnitude lies below frac x swing "
                    "is undecided and fails the read, so that no bit is guessed.")
    ap.add_argument("file", help="wrdata file: a time and a value column for each vector, "
                                 "no header or one whose first word is time")
    ap.add_argument("--t0", type=float, required=True, help="first rising edge, s")
    ap.add_argument("--T", type=float, required=True, help="clock period, s")
    ap.add_argument("--skip", type=int, required=True, help="first edge read")
    ap.add_argument("--n", type=int, required=True, help="edges read")
    ap.add_argument("--swing", type=float, required=True, help="differential swing of a bit, V (the supply for a rail-to-rail buffer)")
    ap.add_argument("--frac", type=float, default=0.2,
                    help="undecided below frac x swing (default %(default)s)")
    ap.add_argument("--nvec", type=int, default=1, help="vectors in the file (bits from the first)")
    a = ap.parse_args(argv)
    try:
        b = read_bits(a.file, a.t0, a.T, a.skip, a.n, a.swing, a.frac, a.nvec)
    except WaveError as e:
        print("bitwave.py: error: %s" % e, file=sys.stderr)
        return 1
    sys.stdout.write("".join("%d\n" % v for v in b))
    return 0


if __name__ == "__main__":
    sys.exit(main())
