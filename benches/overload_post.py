#!/usr/bin/env python3
"""Post script of the overload bench: DC error and recovery after a start at the rails."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import bitwave  # noqa: E402
import winmean  # noqa: E402


class RecoveryError(ValueError):
    """A bitstream that has not recovered, or a request the measure cannot use."""


def running_error(bits, din, run):
    """abs(triangular mean of bits[k:k + run] - din) for k = 0 .. len - run."""
    b = np.asarray(bits, dtype=float)
    if len(b) < run:
        raise RecoveryError("bitstream of %d bits is shorter than one %d-cycle window" % (len(b), run))
    return np.array([abs(winmean.window_mean(b, k, run) - din) for k in range(len(b) - run + 1)])


def recovery(bits, din, run=64, tol=0.02):
    """First window start k from which every later window is within tol of din."""
    if not (np.isfinite(din) and np.isfinite(tol) and tol > 0):
        raise RecoveryError("din and tol must be finite, tol > 0")
    e = running_error(bits, din, run)
    out = np.flatnonzero(e > tol)
    if len(out) == 0:
        return 0
    k = int(out[-1]) + 1
    if k >= len(e):
        raise RecoveryError("not recovered: the last %d-cycle window (from cycle %d) is %.4f from din"
                            % (run, len(e) - 1, e[-1]))
    return k


def default_file():
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), "out.txt")


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="Reads the overload deck's wrdata out.txt as the dc bench's post script "
                    "does, takes the bits at the rising edges 0 .. n - 1 and prints err, the "
                    "distance between the triangular-window mean over --window cycles after "
                    "--skip and din, and recovery_cycles, the first cycle from which every "
                    "triangular window of --run cycles lies within --tol of din. A record whose "
                    "last window is still off by more than tol has not recovered, so err is "
                    "printed and the script fails.",
        epilog="benches/crossings.toml runs it as overload_post.py --t0 10e-9 --T 25e-9 --n 320 "
               "--skip 64 --window 256 --run 64 --tol 0.02.")
    ap.add_argument("--t0", type=float, required=True, help="first rising clock edge, s")
    ap.add_argument("--T", type=float, required=True, help="clock period, s")
    ap.add_argument("--n", type=int, required=True, help="edges read from the first, cycles (320)")
    ap.add_argument("--skip", type=int, required=True, help="recovery allowed before the window (64)")
    ap.add_argument("--window", type=int, required=True, help="window of err, cycles (256)")
    ap.add_argument("--run", type=int, default=64,
                    help="window of the recovery time, cycles (default %(default)s)")
    ap.add_argument("--tol", type=float, default=0.02,
                    help="recovered within this of din, FS (default %(default)s)")
    ap.add_argument("--swing", type=float, default=None,
                    help="differential swing of a settled bit, V (default $SIGNOFF_VDD)")
    ap.add_argument("--frac", type=float, default=0.2,
                    help="undecided below frac x swing (default %(default)s)")
    ap.add_argument("--file", default=None, help="wrdata file (default $SIGNOFF_DIR/out.txt, else ./out.txt)")
    a = ap.parse_args(argv)
    path = a.file or default_file()
    try:
        if a.skip + a.window > a.n:
            raise RecoveryError("the err window ends at cycle %d, past the %d read"
                                % (a.skip + a.window, a.n))
        swing = a.swing
        if swing is None:
            if "SIGNOFF_VDD" not in os.environ:
                raise bitwave.WaveError("no --swing and no SIGNOFF_VDD: the undecided threshold is unknown")
            swing = float(os.environ["SIGNOFF_VDD"])
        t, (vo, dinref) = bitwave.read_wrdata(path, 2)
        bits = bitwave.bits_at(t, vo, a.t0, a.T, 0, a.n, swing, a.frac)
        d = bitwave.sample(t, dinref, bitwave.edge_times(a.t0, a.T, 0, a.n))
        if np.ptp(d) > 1e-6:
            raise bitwave.WaveError("v(dinref) is not constant over the record: %.6g..%.6g"
                                    % (d.min(), d.max()))
        din = float(np.mean(d))
        m = winmean.window_mean(bits, a.skip, a.window)
        print("# mean %.6f, din %.6f" % (m, din), file=sys.stderr)
        print("err = %.6f" % abs(m - din))
        sys.stdout.flush()
        k = recovery(bits, din, a.run, a.tol)
    except (bitwave.WaveError, winmean.WinMeanError, RecoveryError, ValueError) as e:
        print("overload_post.py: error: %s" % e, file=sys.stderr)
        return 1
    print("recovery_cycles = %d" % k)
    return 0


if __name__ == "__main__":
    sys.exit(main())
