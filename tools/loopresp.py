#!/usr/bin/env python3
"""quillct's loop response: the sampled response of the loop to one DAC bit, and its error."""
import argparse
import math
import sys

import numpy as np

TARGET = np.array([2.0, 3.0, 4.0, 5.0, 6.0, 7.0])


class LoopRespError(ValueError):
    """An input the loop-response measurement cannot use."""


def response(y0, y1, step):
    y0 = np.asarray(y0, dtype=float)
    y1 = np.asarray(y1, dtype=float)
    if y0.shape != TARGET.shape or y1.shape != TARGET.shape:
        raise LoopRespError("need %d samples of y0 and y1 (n = 1..%d)" % (len(TARGET), len(TARGET)))
    if not (np.all(np.isfinite(y0)) and np.all(np.isfinite(y1))):
        raise LoopRespError("y0 or y1 holds a NaN or infinite value")
    if not (math.isfinite(step) and step > 0):
        raise LoopRespError("the DAC step must be a positive number of volts")
    return -(y1 - y0) / (2.0 * step)


def fit(l, target=TARGET):
    """(g, err_pct) with g >= 0 minimising the relative rms error."""
    r = np.asarray(l, dtype=float) / target
    den = float(np.dot(r, r))
    g = float(np.sum(r)) / den if den > 0 else 0.0
    g = max(g, 0.0)
    err = 100.0 * math.sqrt(float(np.mean((g * r - 1.0) ** 2)))
    return g, err


def err_pct(y0, y1, step):
    return fit(response(y0, y1, step))[1]


def read_rows(path, names, error=None):
    """Rows 'n v1 v2 ...' for n = 1..6 in order from a text file ('#' starts a
    comment line); NAMES names the columns for messages. Any other content
    raises ERROR (LoopRespError by default). Returns the value columns."""
    error = error or LoopRespError
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise error("cannot read %s: %s" % (path, e))
    rows = []
    for k, line in enumerate(lines, 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        parts = s.split()
        if len(parts) != len(names):
            raise error("%s:%d: expected %d columns (%s), got %d"
                        % (path, k, len(names), " ".join(names), len(parts)))
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            raise error("%s:%d: not a number in %r" % (path, k, s))
        if not all(math.isfinite(v) for v in vals):
            raise error("%s:%d: NaN or infinite value" % (path, k))
        rows.append(vals)
    n = [r[0] for r in rows]
    if n != [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]:
        raise error("%s: need rows n = 1..6 in order, got n = %s" % (path, n))
    a = np.array(rows)
    return [a[:, j] for j in range(1, len(names))]


def read_file(path):
    y0, y1 = read_rows(path, ("n", "y0", "y1"))
    return y0, y1


def main(argv=None):
    ap = argparse.ArgumentParser(description="loop-response error against 2..7 (err_pct)")
    ap.add_argument("file", help="lines 'n y0 y1' for n = 1..6 in order, comparator inputs in "
                                 "volts; '#' starts a comment line")
    ap.add_argument("--step", type=float, required=True, help="DAC step, volts")
    a = ap.parse_args(argv)
    try:
        l = response(*read_file(a.file), a.step)
        g, e = fit(l)
    except LoopRespError as ex:
        print("loopresp.py: error: %s" % ex, file=sys.stderr)
        return 1
    print("# l[1..6] = %s, gain %.5g" % (" ".join("%.5g" % v for v in l), g), file=sys.stderr)
    if g == 0.0:
        print("# no positive gain fits: the loop has the wrong polarity or no response",
              file=sys.stderr)
    print("err_pct = %.4f" % e)
    return 0


if __name__ == "__main__":
    sys.exit(main())
