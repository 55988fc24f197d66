#!/usr/bin/env python3
"""RC trim search of the two integrators."""
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import spicerun as sr

T = 25e-9
RC1_TARGET = T / 0.28          # Rin1 C1 at nominal: a1 = 0.28
RC2_TARGET = 21.9e3 * 2.0e-12  # R21 C2 at nominal: c1 = T/(R21 C2) = 0.571
STEP = 0.04                    # differential input step, V
# the step comes 110 ns after the start: the first integrator's common mode, released
# from its initial condition, takes about 40 ns to settle and bent the slope before
T_STEP, T_A, T_B = 110e-9, 130e-9, 170e-9

# trimset: (process, res, cap) at 27 C and 1.2 V; 3 and 4 are the crossings
TRIMSETS = {
    0: ("tt", "typ", "typ"),
    1: ("ss", "wcs", "wcs"),
    2: ("ff", "bcs", "bcs"),
    3: ("ss", "bcs", "bcs"),
    4: ("ff", "wcs", "wcs"),
}

LEAVES = ["qct_bias", "qct_ota", "qct_ota1", "qct_cmfb", "qct_cmfb1", "qct_dac", "qct_sum"]


def bits(code):
    return [(code >> k) & 1 for k in range(3)]


def deck(code, header, own_leaves):
    b = bits(code)
    inc = "".join(f".include ip/{c}.sp\n" for c in LEAVES) if own_leaves else ""
    return f"""trim search, code {code}
{header}{inc}.include ip/qct_int1.sp
.include ip/qct_int2.sp
.param vcm=0.6 code={code}
.options method=gear reltol=1e-4
Vdd vdd 0 {{vdd}}
Vcm ncm 0 {{vcm}}
Rcm ncm vcm 50
* DAC references at vcm: the DAC slices add nothing to the step response
Vr nr 0 {{vcm}}
Rr nr vref 50
Vd nd 0 {{vdd}}
Rd nd d 50
Vdb ndb 0 0
Rdb ndb db 50
Vt0 nt0 0 {{vdd*{b[0]}}}
Rt0 nt0 t0 50
Vt1 nt1 0 {{vdd*{b[1]}}}
Rt1 nt1 t1 50
Vt2 nt2 0 {{vdd*{b[2]}}}
Rt2 nt2 t2 50
xbias ib1 ib2 ib3 ib4 vdd 0 qct_bias
* input step of {STEP*1e3:g} mV differential at {T_STEP*1e9:g} ns into each integrator
Vip nip 0 PWL(0 {{vcm}} {T_STEP} {{vcm}} {T_STEP+0.1e-9} {{vcm+{STEP/2}}})
Rip nip ip 50
Vin nin 0 PWL(0 {{vcm}} {T_STEP} {{vcm}} {T_STEP+0.1e-9} {{vcm-{STEP/2}}})
Rin nin in 50
* int1, loaded by int2 as in the modulator (whose output is not read); the
* resonator off (mode low), so that the step reads Rin1 C1 alone
Vmode nmode 0 0
Rmode nmode mode 50
xi1 ip in d db vref vref vcm t0 t1 t2 mode l2p l2n x1p x1n x1p x1n ib1 ib2 vdd 0 qct_int1
xi2l x1p x1n db d vref vref vcm t0 t1 t2 l2p l2n l2p l2n ib3 ib4 vdd 0 qct_int2
* int2 measured on its own, loaded by the summing network and a DAC slice
xbias2 jb1 jb2 jb3 jb4 vdd 0 qct_bias
xi2 ip in db d vref vref vcm t0 t1 t2 x2p x2n x2p x2n jb3 jb4 vdd 0 qct_int2
xd0 db d vref vref v0p v0n vdd 0 qct_dac
xs x2p x2n v0p v0n yp yn 0 qct_sum
.ic v(x1p)={{vcm}} v(x1n)={{vcm}} v(x2p)={{vcm}} v(x2n)={{vcm}} v(l2p)={{vcm}} v(l2n)={{vcm}}
.save v(x1p) v(x1n) v(x2p) v(x2n)
.control
tran 50p {T_B + 5e-9} 0 100p
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
meas tran x1a find x1 at={T_A}
meas tran x1b find x1 at={T_B}
meas tran x2a find x2 at={T_A}
meas tran x2b find x2 at={T_B}
echo "x1a = $&x1a"
echo "x1b = $&x1b"
echo "x2a = $&x2a"
echo "x2b = $&x2b"
.endc
.end
"""


def rc_from_step(xa, xb, what):
    """RC from the output at T_A and T_B after the positive input step. An
    inverting integrator's output must fall: a rise or no change fails."""
    if not (math.isfinite(xa) and math.isfinite(xb)):
        raise sr.SpiceError(f"{what}: output sample is not a number")
    fall = xa - xb
    if fall <= 0:
        raise sr.SpiceError(f"{what}: integrator output moved the wrong way "
                            f"({xa:.4g} V at {T_A:g} s, {xb:.4g} V at {T_B:g} s)")
    return STEP * (T_B - T_A) / fall


def measure(header, folder, own_leaves, jobs=1):
    """RC of each integrator for each code: {code: (rc1, rc2)} in seconds.
    The eight runs go JOBS at a time; one at a time in the benches, which
    signoff already runs side by side."""
    def one(code):
        log = sr.run(deck(code, header, own_leaves), folder, f"trim{code}")
        f = sr.figures(log, ["x1a", "x1b", "x2a", "x2b"])
        return (rc_from_step(f["x1a"], f["x1b"], f"code {code}, int1"),
                rc_from_step(f["x2a"], f["x2b"], f"code {code}, int2"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(zip(range(8), pool.map(one, range(8))))


def choose(errors):
    """Best code from relative errors {code: rc/target - 1}.

    Fails (ValueError) when the best code is an end code (0 or 7) and the
    error keeps its sign into the neighbour: the target then lies outside the
    bank's range and the error would still fall beyond it.
    """
    if sorted(errors) != list(range(8)):
        raise ValueError("errors for codes 0..7 are required")
    best = min(errors, key=lambda c: abs(errors[c]))
    for end, nb in ((0, 1), (7, 6)):
        if best == end and errors[end] * errors[nb] > 0 and abs(errors[end]) < abs(errors[nb]):
            raise ValueError(f"best code {end} is an end code with the error still falling "
                             f"({errors[end]:+.3f} at {end}, {errors[nb]:+.3f} at {nb})")
    return best


def search(header, folder, own_leaves=False):
    rc = measure(header, folder, own_leaves)
    e1 = {c: rc[c][0] / RC1_TARGET - 1 for c in rc}
    e2 = {c: rc[c][1] / RC2_TARGET - 1 for c in rc}
    return choose(e1), choose(e2), e1, e2


def write_table(results, path):
    lines = [
        "* benches/trim.inc: GENERATED by tools/trim.py (`make trim`); do not edit.",
        "* Trim codes by trimset, searched at 27 C and 1.2 V: each integrator's RC",
        "* from a 40 mV step response at every code, the code nearest the design RC",
        f"* (Rin1 C1 = {RC1_TARGET*1e9:.2f} ns, R21 C2 = {RC2_TARGET*1e9:.2f} ns).",
        "* trimset process res cap : code1 residual1 code2 residual2",
    ]
    for ts, (proc, res, cap, c1, c2, e1, e2) in sorted(results.items()):
        lines.append(f"*   {ts} {proc} {res} {cap} : {c1} {e1[c1]*100:+.1f}% {c2} {e2[c2]*100:+.1f}%")

    def sel(idx):
        expr = "3"
        for ts in sorted(results, reverse=True):
            expr = f"trimset == {ts} ? {results[ts][idx]} : {expr}"
        return expr
    lines += [
        f".param t1code = {{{sel(3)}}}",
        f".param t2code = {{{sel(4)}}}",
        ".param t1b0 = {t1code - 2*floor(t1code/2)}",
        ".param t1b1 = {floor(t1code/2) - 2*floor(t1code/4)}",
        ".param t1b2 = {floor(t1code/4)}",
        ".param t2b0 = {t2code - 2*floor(t2code/2)}",
        ".param t2b1 = {floor(t2code/2) - 2*floor(t2code/4)}",
        ".param t2b2 = {floor(t2code/4)}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """{trimset: (code1, code2)} from the comment rows of a generated trim.inc."""
    import re
    rows = {}
    for line in Path(path).read_text().splitlines():
        m = re.match(r"^\*\s+(\d)\s+\w+\s+\w+\s+\w+\s+:\s+(\d)\s+\S+\s+(\d)\s+\S+", line)
        if m:
            rows[int(m.group(1))] = (int(m.group(2)), int(m.group(3)))
    if not rows:
        raise ValueError(f"{path} holds no trim rows (not generated by tools/trim.py?)")
    return rows


def main():
    ap = argparse.ArgumentParser(
        description="Runs the RC trim search of both integrators for each trimset at 27 C and "
                    "1.2 V, one short transient for each code 0 to 7, and writes the generated "
                    "trim table. make trim runs it for every trimset.")
    ap.add_argument("--out", default=str(sr.ROOT / "benches" / "trim.inc"),
                    help="trim table to write (default benches/trim.inc)")
    ap.add_argument("--run", default=str(sr.ROOT / "build" / "trim"),
                    help="folder of the ngspice runs (default build/trim)")
    ap.add_argument("--trimsets", default="0,1,2,3,4",
                    help="comma-separated trimsets: 0 tt, 1 ss with high R and C, 2 ff with low "
                         "R and C, 3 ss with low R and C, 4 ff with high R and C (default %(default)s)")
    a = ap.parse_args()
    results = {}
    for ts in [int(x) for x in a.trimsets.split(",")]:
        proc, res, cap = TRIMSETS[ts]
        hdr = sr.corner_header(proc, res, cap, temp=27, vdd=1.2)
        c1, c2, e1, e2 = search(hdr, Path(a.run) / f"set{ts}", own_leaves=True)
        print(f"trimset {ts} ({proc} {res} {cap}): code1 {c1} ({e1[c1]*100:+.1f}%), "
              f"code2 {c2} ({e2[c2]*100:+.1f}%)")
        print("   rc1 errors:", " ".join(f"{c}:{e1[c]*100:+.1f}" for c in range(8)))
        print("   rc2 errors:", " ".join(f"{c}:{e2[c]*100:+.1f}" for c in range(8)))
        results[ts] = (proc, res, cap, c1, c2, e1, e2)
    write_table(results, a.out)
    print(f"wrote {a.out}")


if __name__ == "__main__":
    try:
        main()
    except (sr.SpiceError, ValueError) as exc:
        print(f"trim: {exc}", file=sys.stderr)
        sys.exit(1)
