#!/usr/bin/env python3
"""Post script of the startup bench: bias settling time after the supply ramp."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import bitwave  # noqa: E402

BAND = 0.02
LIVE_MIN = 0.01
NAMES = ("t_fast_us", "t_slow_us", "t_forced_us")


class StartupError(ValueError):
    """A record the start-up measurement cannot use."""


def last_exit(t, v, centre, tol):
    """Time at which v last leaves centre +- tol for good, interpolated
    between samples; t[0] if v never leaves the band."""
    outside = np.abs(v - centre) > tol
    if not outside.any():
        return float(t[0])
    k = int(np.flatnonzero(outside)[-1])
    if k == len(t) - 1:
        return float(t[k])
    edge = centre + tol if v[k] > centre else centre - tol
    return float(t[k] + (edge - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def settling(t, runs, live, ramp_ends, tstop):
    """Settling time after each ramp end, in seconds.

    The 2 % band is centred on the live run's final value, so a bias that
    stays dead can never sit inside its own band."""
    if len(runs) != len(ramp_ends):
        raise StartupError("%d runs but %d ramp ends" % (len(runs), len(ramp_ends)))
    if t[-1] < tstop * (1 - 1e-6):
        raise StartupError("record ends at %.4g s, before %.4g s" % (t[-1], tstop))
    centre = float(live[-1])
    if centre < LIVE_MIN:
        raise StartupError("live run ends at %.4g V across Rs, under %.4g V: the bias is not running"
                           % (centre, LIVE_MIN))
    tol = BAND * centre
    out = []
    for k, (v, end) in enumerate(zip(runs, ramp_ends)):
        if end >= t[-1]:
            raise StartupError("ramp end %.4g s of run %d lies outside the record" % (end, k + 1))
        dev = abs(float(v[-1]) - centre) / centre
        if dev > BAND:
            # not settled within the record: its end bounds the time from below
            print("# run %d ends %.1f %% from the live value, outside the %g %% band: "
                  "not settled %.4g s after its ramp" % (k + 1, 100 * dev, 100 * BAND, t[-1] - end),
                  file=sys.stderr)
            out.append(float(t[-1]) - end)
            continue
        out.append(max(0.0, last_exit(t, v, centre, tol) - end))
    return out


def default_file():
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.txt")


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="Reads the startup deck's wrdata startup.txt, the voltage across the bias's "
                    "Rs in four copies of the modulator (0.1 us ramp, 10 us ramp, forced "
                    "zero-current start, live start), and prints the settling time of each of "
                    "the first three after its ramp end, and the worst of them as t_us. A run "
                    "that never settles reads the time from its ramp end to the end of the "
                    "record.",
        epilog="signoff runs it as startup_post.py --ramp-end 0.1e-6 10e-6 0 --tstop 13e-6.")
    ap.add_argument("--ramp-end", type=float, nargs=3, required=True,
                    help="ramp end of the fast, slow and forced runs, s")
    ap.add_argument("--tstop", type=float, required=True, help="end of the transient, s")
    ap.add_argument("--file", default=None,
                    help="wrdata file (default $SIGNOFF_DIR/startup.txt, else ./startup.txt)")
    a = ap.parse_args(argv)
    try:
        t, vs = bitwave.read_wrdata(a.file or default_file(), 4)
        times = settling(t, vs[:3], vs[3], a.ramp_end, a.tstop)
    except (bitwave.WaveError, StartupError) as e:
        print("startup_post.py: error: %s" % e, file=sys.stderr)
        return 1
    print("# live %.6f V across Rs" % vs[3][-1], file=sys.stderr)
    for name, value in zip(NAMES, times):
        print("%s = %.4f" % (name, value * 1e6))
    print("t_us = %.4f" % (max(times) * 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main())
