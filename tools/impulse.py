#!/usr/bin/env python3
"""quillct's loop-response bench (signoff command bench `impulse`)."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

import spicerun as sr
import trim
import loop
import loopresp
import model_bench
import sndr

T = 25e-9
TCK0 = 10e-9          # first rising clock edge
M_FLIP = 25           # the decision (rising edge index) whose bit is flipped: 0 in the
                      # base pattern, 1 in the flipped run (y1 is the run with the bit high)
N_AFTER = 6
T_EARLY = 50e-12      # samples ahead of the rising edge and the comparator's kickback
DELTA = 0.025         # reduced reference: vcm +- 25 mV, DAC step +-50 mV differential
T_CMP = 0.3e-9        # the pattern moves this long after each rising edge


def pattern(flip_at=None, n=M_FLIP + N_AFTER + 2):
    """Decisions 1,0,0,1 repeated, one of them flipped. Its running sum is
    1,0,-1,0: the first integrator swings about zero with no mean, so the
    second integrator does not ramp away during the run."""
    b = [(1, 0, 0, 1)[k % 4] for k in range(n)]
    if flip_at is not None:
        b[flip_at] ^= 1
    return b


def sample_times():
    """Times of y[1..6]: 50 ps before rising edges M_FLIP + 1 .. M_FLIP + 6."""
    return [TCK0 + (M_FLIP + n) * T - T_EARLY for n in range(1, N_AFTER + 1)]


def check_codes(found, table, trimset):
    """The search's (code1, code2) must equal the table's for this trimset."""
    if trimset not in table:
        raise ValueError(f"trimset {trimset} is not in benches/trim.inc")
    want = tuple(table[trimset])
    if tuple(found) != want:
        raise ValueError(f"the trim search gives codes {found[0]} {found[1]}, "
                         f"benches/trim.inc {want[0]} {want[1]} for trimset {trimset}")
    return want


def pwl(bits, vdd_expr="{vdd}"):
    pts = ["0 0"]
    level = 0
    for k, bit in enumerate(bits):
        t = TCK0 + k * T + T_CMP
        if bit != level:
            pts.append(f"{t:.4e} {'0' if level == 0 else vdd_expr}")
            pts.append(f"{t + 100e-12:.4e} {vdd_expr if bit else '0'}")
            level = bit
    return "PWL(" + " ".join(pts) + ")"


def deck(header, code1, code2, bits, paths=None, own_leaves=False, delta=DELTA, din=0.0,
         control=None, resonator=1):
    """paths: None (one flip-flop drives all three DACs) or a dict of patterns
    for 'd1', 'd2', 'd0', each with its own flip-flop. delta None keeps the
    full references; din is a DC input in FS units; control, when given,
    replaces the deck's own .save and .control lines; resonator 1 (the
    product's default) or 0 sets the mode pin."""
    if resonator not in (0, 1):
        raise ValueError(f"resonator must be 0 or 1, not {resonator!r}")
    b1, b2 = trim.bits(code1), trim.bits(code2)
    inc = "".join(f".include ip/{c}.sp\n" for c in
                  ["qct_bias", "qct_ota", "qct_ota1", "qct_cmfb", "qct_cmfb1", "qct_dac", "qct_cmp",
                   "qct_ff", "qct_obuf", "qct_clk", "qct_sum"]) if own_leaves else ""
    tstop = TCK0 + (M_FLIP + N_AFTER + 1) * T
    src = []
    if paths is None:
        src.append(f"Vpat npat 0 {pwl(bits)}\nRpat npat dd 50")
        src.append("xff dd clk q qb vdd 0 qct_ff")
        d1, d2, d0 = ("q", "qb"), ("qb", "q"), ("qb", "q")
        ob = "q"
    else:
        for key in ("d1", "d2", "d0"):
            src.append(f"Vp{key} np{key} 0 {pwl(paths[key])}\nRp{key} np{key} dd{key} 50")
            src.append(f"xff{key} dd{key} clk q{key} qb{key} vdd 0 qct_ff")
        d1, d2, d0 = ("qd1", "qbd1"), ("qbd2", "qd2"), ("qbd0", "qd0")
        ob = "qd1"
    ffs = ["xff"] if paths is None else ["xffd1", "xffd2", "xffd0"]
    ff_ic = ".ic " + " ".join(f"v({f}.m)=0 v({f}.s)=0" for f in ffs)
    samples = "\n".join(f"meas tran y{n} find ydiff at={t:.6e}"
                        for n, t in enumerate(sample_times(), 1))
    echoes = "\n".join(f'echo "y{n} = $&y{n}"' for n in range(1, N_AFTER + 1))
    if control is None:
        control = (f".save v(yp) v(yn)\n.control\ntran 20p {tstop:.6e} 0 100p\n"
                   f"let ydiff = v(yp) - v(yn)\n{samples}\n{echoes}\n.endc")
    if delta is None:
        refs = "Vrp nrp 0 {vrefp}\nRrp nrp vrefp 50\nVrn nrn 0 {vrefn}\nRrn nrn vrefn 50"
    else:
        refs = (f"* references reduced to vcm +- {delta*1e3:g} mV so that every stage stays linear\n"
                f"Vrp nrp 0 {{vcm+{delta}}}\nRrp nrp vrefp 50\n"
                f"Vrn nrn 0 {{vcm-{delta}}}\nRrn nrn vrefn 50")
    return f"""loop response: open loop, one bit pattern
{header}{inc}.include ip/qct_int1.sp
.include ip/qct_int2.sp
.param vcm=0.6
.options method=gear reltol=1e-4
Vdd vdd 0 {{vdd}}
Vcm ncm 0 {{vcm}}
Rcm ncm vcm 50
{refs}
* modulator input through 50 ohm
Vip nip 0 {{vcm+{din / 4:g}}}
Rip nip inp 50
Vin nin 0 {{vcm-{din / 4:g}}}
Rin nin inn 50
Vck nck 0 PULSE(0 {{vdd}} {TCK0 - 50e-12:.4e} 100p 100p {T/2 - 100e-12:.4e} {T:.4e})
Rck nck ck 50
* pad and package capacitance at the driven pins and the references' 100 pF
* decoupling, as in benches/fixture.inc
Cpvrp vrefp 0 100p
Cpvrn vrefn 0 100p
Cpvcm vcm 0 100p
Cpck ck 0 1p
Cpip inp 0 1p
Cpin inn 0 1p
xclk ck clk vdd 0 qct_clk
Vt10 nt10 0 {{vdd*{b1[0]}}}
Rt10 nt10 t10 50
Vt11 nt11 0 {{vdd*{b1[1]}}}
Rt11 nt11 t11 50
Vt12 nt12 0 {{vdd*{b1[2]}}}
Rt12 nt12 t12 50
Vt20 nt20 0 {{vdd*{b2[0]}}}
Rt20 nt20 t20 50
Vt21 nt21 0 {{vdd*{b2[1]}}}
Rt21 nt21 t21 50
Vt22 nt22 0 {{vdd*{b2[2]}}}
Rt22 nt22 t22 50
* mode pin: the resonator's Rg in (1) or out (0)
Vmode nmode 0 {{vdd*{resonator}}}
Rmode nmode mode 50
xbias ib1 ib2 ib3 ib4 vdd 0 qct_bias
{chr(10).join(src)}
xi1 inp inn {d1[0]} {d1[1]} vrefp vrefn vcm t10 t11 t12 mode x2p x2n x1p x1n x1p x1n ib1 ib2 vdd 0 qct_int1
xi2 x1p x1n {d2[0]} {d2[1]} vrefp vrefn vcm t20 t21 t22 x2p x2n x2p x2n ib3 ib4 vdd 0 qct_int2
xd0 {d0[0]} {d0[1]} vrefp vrefn v0p v0n vdd 0 qct_dac
xsum x2p x2n v0p v0n yp yn 0 qct_sum
* the comparator as the summing node's load, clocked as in the modulator
xcmp yp yn clk c cb vdd 0 qct_cmp
xob {ob} out outb vdd 0 qct_obuf
Cout out 0 1p
Coutb outb 0 1p
* defined start (R8): integrator outputs and virtual grounds at vcm, so the
* integrating capacitors start discharged; flip-flops' master and slave low
.ic v(x1p)={{vcm}} v(x1n)={{vcm}} v(x2p)={{vcm}} v(x2n)={{vcm}}
.ic v(xi1.gp)={{vcm}} v(xi1.gn)={{vcm}} v(xi2.gp)={{vcm}} v(xi2.gn)={{vcm}}
{ff_ic}
{control}
.end
"""


def response(header, folder, code1, code2, own_leaves=False, tag=""):
    """y0 and y1, one run after the other."""
    def one(name_flip):
        name, flip = name_flip
        log = sr.run(deck(header, code1, code2, pattern(flip), own_leaves=own_leaves),
                     folder, f"loop{tag}_{code1}{code2}_{name}")
        f = sr.figures(log, [f"y{n}" for n in range(1, N_AFTER + 1)])
        return np.array([f[f"y{n}"] for n in range(1, N_AFTER + 1)])
    y0, y1 = map(one, (("0", None), ("1", M_FLIP)))
    return y0, y1


def path_responses(header, folder, code1, code2, own_leaves=False):
    """h1, h2, h0 at n = 1..6, each -(y1 - y0)/(2 step) for one path flipped."""
    out = {}
    base = pattern(None)
    for key in ("d1", "d2", "d0"):
        ys = []
        for flip in (None, M_FLIP):
            pats = {k: base for k in ("d1", "d2", "d0")}
            pats[key] = pattern(flip)
            log = sr.run(deck(header, code1, code2, None, paths=pats, own_leaves=own_leaves),
                         folder, f"path_{key}_{'1' if flip else '0'}")
            f = sr.figures(log, [f"y{n}" for n in range(1, N_AFTER + 1)])
            ys.append(np.array([f[f"y{n}"] for n in range(1, N_AFTER + 1)]))
        out[key] = -(ys[1] - ys[0]) / (2 * 2 * DELTA)
    return out


def shape_lines(l, f0=None):
    """The loop-shape row's lines from a corner's l[1..6] and, in the resonator
    mode, its resonance f0 in Hz (None for the textbook loop)."""
    # the single-bit loop ignores an overall positive gain, so the k's are fitted
    # to l directly. Scaled by l's fitted gain they read beside 0.875, 2 and 1,
    # and the perturbed starts are of the same size for both loops. The fit holds
    # the measured resonance, g k2 = (2 pi f0 T)^2, which the gain leaves alone.
    w2 = 0.0 if f0 is None else loop.g_of(f0, T)
    k = loop.fit_shape(l, g=w2)
    gain, _ = loopresp.fit(l)
    k = tuple(gain * v for v in k)
    if f0 is None:
        f = sndr.shape_loss(k)
        return [f"loop shape fitted to l[1..6]: k0 {k[0]:.4f}, k1 {k[1]:.4f}, k2 {k[2]:.4f}; "
                f"{f['shape_sndr_db']:.2f} dB against the ideal loop's {f['ideal_sndr_db']:.2f} dB "
                f"over {sndr.SHAPE_STARTS} averaged starts",
                f"shape_sndr_db = {f['shape_sndr_db']:.3f}",
                f"ideal_sndr_db = {f['ideal_sndr_db']:.3f}",
                f"shape_loss_db = {f['shape_loss_db']:.3f}",
                f"k0 = {k[0]:.5f}",
                f"k1 = {k[1]:.5f}",
                f"k2 = {k[2]:.5f}"]
    g = w2 / k[2]
    f = sndr.shape_loss(k, g=g, ideal_g=loop.G_NOMINAL)
    return [f"loop shape fitted to l[1..6] with the resonance at {f0 / 1e3:.2f} kHz: "
            f"k0 {k[0]:.4f}, k1 {k[1]:.4f}, k2 {k[2]:.4f}, g {g:.4e}; "
            f"{f['shape_sndr_db']:.2f} dB against the ideal resonator loop's "
            f"{f['ideal_sndr_db']:.2f} dB over {sndr.SHAPE_STARTS} averaged starts",
            f"shape_sndr_db = {f['shape_sndr_db']:.3f}",
            f"ideal_sndr_db = {f['ideal_sndr_db']:.3f}",
            f"shape_loss_db = {f['shape_loss_db']:.3f}",
            f"k0 = {k[0]:.5f}",
            f"k1 = {k[1]:.5f}",
            f"k2 = {k[2]:.5f}",
            f"g = {g:.5e}",
            f"resonance_khz = {f0 / 1e3:.3f}"]


def shape_report(l, f0=None):
    """shape_lines, or one line without figures when no positive shape fits: the
    loop-response figures above it still stand, and the shape row reads as not
    measured."""
    try:
        return shape_lines(l, f0)
    except ValueError as exc:
        return [f"loop shape: not fitted ({exc})"]


def main():
    # below the transistor sine in the CPU's queue: signoff starts this bench beside
    # the sine, which sets CI's length, so this one leaves it most of a core
    os.nice(10)
    ap = argparse.ArgumentParser(description="loop-response bench")
    ap.add_argument("--paths", action="store_true", help="per-path responses for the fit (make fit)")
    ap.add_argument("--corner", default="tt", help="outside signoff: process (tt, ss, ff)")
    ap.add_argument("--out", default=None, help="with --paths: the file written")
    a = ap.parse_args()
    under_signoff = "SIGNOFF_DIR" in os.environ
    if under_signoff:
        folder = Path(os.environ["SIGNOFF_DIR"])
        trimset = int(float(os.environ["SIGNOFF_TRIMSET"]))
        hdr_corner = sr.signoff_header()
        hdr_trim = sr.signoff_header(temp=27, vdd=1.2)
        hdr_f0 = hdr_corner
    else:
        folder = sr.ROOT / "build" / "impulse" / a.corner
        proc, res, cap = {"tt": ("tt", "typ", "typ"), "ss": ("ss", "wcs", "wcs"),
                          "ff": ("ff", "bcs", "bcs")}[a.corner]
        trimset = {"tt": 0, "ss": 1, "ff": 2}[a.corner]
        hdr_corner = sr.corner_header(proc, res, cap)
        hdr_trim = hdr_corner
        hdr_f0 = sr.corner_header(proc, res, cap, params={"vcm": 0.6, "vrefp": 0.85,
                                                          "vrefn": 0.35})
    own = not under_signoff
    table = trim.read_table(sr.ROOT / "benches" / "trim.inc")
    if trimset not in table:
        raise ValueError(f"trimset {trimset} is not in benches/trim.inc")
    code1, code2 = table[trimset]

    if a.paths:
        h = path_responses(hdr_corner, folder, code1, code2, own_leaves=own)
        out = Path(a.out) if a.out else folder / "paths.txt"
        lines = ["# per-path sampled pulse responses at the comparator input, written by",
                 f"# tools/impulse.py --paths at {a.corner}, codes {code1} {code2}: n h1 h2 h0"]
        lines += [f"{n} {h['d1'][n-1]:.6f} {h['d2'][n-1]:.6f} {h['d0'][n-1]:.6f}"
                  for n in range(1, N_AFTER + 1)]
        out.write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
        return

    s1, s2, e1, e2 = trim.search(hdr_trim, folder / "trim", own_leaves=own)
    print(f"search: code1 {s1} ({e1[s1]*100:+.1f}%), code2 {s2} ({e2[s2]*100:+.1f}%); "
          f"table: {code1} {code2}")
    check_codes((s1, s2), table, trimset)

    step = 2 * DELTA
    y0, y1 = response(hdr_corner, folder, code1, code2, own_leaves=own)
    l = loopresp.response(y0, y1, step)
    g, err = loopresp.fit(l)
    if (code1, code2) == (3, 3):
        err_u = err
    else:
        u0, u1 = response(hdr_corner, folder, 3, 3, own_leaves=own, tag="u")
        err_u = loopresp.err_pct(u0, u1, step)
    print("loop response l[1..6]: " + " ".join(f"{v:.4f}" for v in l) + f"  (fitted gain {g:.4f})")
    print(f"err_pct = {err:.4f}")
    print(f"untrimmed_pct = {err_u:.4f}")
    print(f"code1 = {code1}")
    print(f"code2 = {code2}")

    # the shape is judged in the resonator mode at the corner's own resonance;
    # without one the shape row reads as not measured and the figures above stand
    try:
        f0 = model_bench.resonance(hdr_f0, folder, own, trimset)
    except sr.SpiceError as exc:
        print(f"loop shape: not fitted (no resonance: {exc})")
        return
    print("\n".join(shape_report(l, f0)))


if __name__ == "__main__":
    try:
        main()
    except (sr.SpiceError, ValueError) as exc:
        print(f"impulse: {exc}", file=sys.stderr)
        sys.exit(1)
