#!/usr/bin/env python3
"""quillct's sine bench post script: SNDR of the transistor modulator's bitstream."""
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import bitwave  # noqa: E402
import loop  # noqa: E402
import sndr  # noqa: E402

STARTS = 200


def default_file():
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), "out.txt")


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="sine bench: SNDR and third harmonic of the bitstream read at the rising "
                    "edges t0 + k T, k = skip .. skip + n - 1, beside the ideal loop's on the "
                    "same input and record")
    ap.add_argument("--t0", type=float, required=True, help="first rising clock edge, s")
    ap.add_argument("--T", type=float, required=True, help="clock period, s")
    ap.add_argument("--skip", type=int, required=True, help="cycles of settling before the record")
    ap.add_argument("--n", type=int, required=True, help="record length, cycles")
    ap.add_argument("--fin", type=float, required=True, help="input frequency, Hz")
    ap.add_argument("--amp", type=float, required=True, help="input amplitude, FS units")
    ap.add_argument("--osr", type=int, default=sndr.OSR)
    ap.add_argument("--swing", type=float, default=None,
                    help="differential swing of a settled bit, V (default $SIGNOFF_VDD)")
    ap.add_argument("--frac", type=float, default=0.2, help="undecided below frac x swing")
    ap.add_argument("--g", type=float, default=loop.G_NOMINAL,
                    help="the ideal loop's resonator term (default %(default).6g, the "
                         "resonator mode in which the sine bench runs; 0 the textbook loop)")
    ap.add_argument("--file", default=None,
                    help="the deck's wrdata of the output (default $SIGNOFF_DIR/out.txt)")
    a = ap.parse_args(argv)
    path = a.file or default_file()
    try:
        swing = a.swing
        if swing is None:
            if "SIGNOFF_VDD" not in os.environ:
                raise bitwave.WaveError("no --swing and no SIGNOFF_VDD: the undecided threshold is unknown")
            swing = float(os.environ["SIGNOFF_VDD"])
        bits = bitwave.read_bits(path, a.t0, a.T, a.skip, a.n, swing, a.frac, nvec=1)
        fs = 1.0 / a.T
        (s,), (h3,), (h2,) = sndr.record_figures([bits], a.fin, fs, a.osr, orders=(3, 2))
        ideal = sndr.sndr_db(sndr.ideal_bits(a.amp, a.fin, a.skip, a.n, a.T, a.t0, g=a.g),
                             a.fin, fs, a.osr)
        spread = sndr.ideal_spread(a.amp, a.fin, a.skip, a.n, STARTS, a.T, a.t0, a.osr, a.g)
    except (bitwave.WaveError, sndr.SndrError, loop.LoopError, ValueError) as e:
        print("sine_post.py: error: %s" % e, file=sys.stderr)
        return 1
    print("sndr_db = %.3f" % s)
    print("h3_dbc = %.3f" % h3)
    print("h2_dbc = %.3f" % h2)
    print("ideal_db = %.3f" % ideal)
    for name, v in spread.items():
        print("%s = %.3f" % (name, v))
    return 0


if __name__ == "__main__":
    sys.exit(main())
