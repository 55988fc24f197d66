#!/usr/bin/env python3
"""Post script of the dc bench: triangular-window mean error of the bitstream at a DC input."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import bitwave  # noqa: E402
import winmean  # noqa: E402


def default_file():
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), "out.txt")


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="Reads the dc deck's wrdata out.txt (vo = v(out) - v(outb), then v(dinref), "
                    "the input in FS), reads the bits at the rising edges t0 + k T for "
                    "k = skip .. skip + n - 1, and prints err, the distance between their "
                    "triangular-window mean and din. din is v(dinref) at those edges, which "
                    "must hold one value. An undecided bit or any other failure exits non-zero.",
        epilog="signoff runs it as dc_post.py --t0 10e-9 --T 25e-9 --skip 64 --n 256.")
    ap.add_argument("--t0", type=float, required=True, help="first rising clock edge, s")
    ap.add_argument("--T", type=float, required=True, help="clock period, s")
    ap.add_argument("--skip", type=int, required=True, help="cycles of settling (64)")
    ap.add_argument("--n", type=int, required=True, help="window length, cycles (256)")
    ap.add_argument("--swing", type=float, default=None,
                    help="differential swing of a settled bit, V (default $SIGNOFF_VDD)")
    ap.add_argument("--frac", type=float, default=0.2, help="undecided below frac x swing (default %(default)s)")
    ap.add_argument("--file", default=None, help="wrdata file (default $SIGNOFF_DIR/out.txt, else ./out.txt)")
    a = ap.parse_args(argv)
    path = a.file or default_file()
    try:
        swing = a.swing
        if swing is None:
            if "SIGNOFF_VDD" not in os.environ:
                raise bitwave.WaveError("no --swing and no SIGNOFF_VDD: the undecided threshold is unknown")
            swing = float(os.environ["SIGNOFF_VDD"])
        t, (vo, dinref) = bitwave.read_wrdata(path, 2)
        bits = bitwave.bits_at(t, vo, a.t0, a.T, a.skip, a.n, swing, a.frac)
        d = bitwave.sample(t, dinref, bitwave.edge_times(a.t0, a.T, a.skip, a.n))
        if np.ptp(d) > 1e-6:
            raise bitwave.WaveError("v(dinref) is not constant over the window: %.6g..%.6g"
                                    % (d.min(), d.max()))
        din = float(np.mean(d))
        m = winmean.window_mean(bits, 0, a.n)
    except (bitwave.WaveError, winmean.WinMeanError, ValueError) as e:
        print("dc_post.py: error: %s" % e, file=sys.stderr)
        return 1
    print("# mean %.6f, din %.6f" % (m, din), file=sys.stderr)
    print("err = %.6f" % abs(m - din))
    return 0


if __name__ == "__main__":
    sys.exit(main())
