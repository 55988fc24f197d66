#!/usr/bin/env python3
"""Delay tables of the comparator, the flip-flop and an inverter from ngspice transients."""
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

COMMAND = "python3 tools/delays.py --out tables --run build/delays"
CORNERS = {
    "tt": dict(process="tt", res="typ", cap="typ", temp=27, vdd=1.2),
    "ss_cold": dict(process="ss", res="wcs", cap="wcs", temp=-40, vdd=1.08),
    "ss_hot": dict(process="ss", res="wcs", cap="wcs", temp=125, vdd=1.08),
    "ff_cold": dict(process="ff", res="bcs", cap="bcs", temp=-40, vdd=1.32),
}
DVS = [1e-5, 1e-4, 1e-3, 1e-2, 1e-1]          # V, comparator input difference
LEADS = [2000, 400, 300, 250, 200, 150, 100, 70, 50, 30]  # ps, data lead before clk falls
INV_WN = [0.5, 1, 2, 4, 8]                     # um, NMOS width (PMOS 2x)
INV_CL = [5, 20, 50, 200, 1000]  # fF
TCK0 = 10e-9                                   # first rising clk edge at the pin
TPER = 25e-9


def header(c):
    return spicerun.corner_header(c["process"], c["res"], c["cap"], c["temp"],
                                  c["vdd"], {"vcm": 0.6, "vrefp": 0.85, "vrefn": 0.35})


def clock_source(name="ck"):
    return (f"Vck n{name} 0 PULSE(0 {{vdd}} {TCK0 - 50e-12:g} 100p 100p "
            f"{TPER / 2 - 100e-12:g} {TPER:g})\n")


def cmp_deck(c):
    lines = ["* comparator decision time (written by tools/delays.py)", header(c),
             ".include ip/qct_clk.sp", ".include ip/qct_cmp.sp",
             ".options method=gear reltol=1e-4", "Vdd vdd 0 {vdd}", clock_source(),
             "Vcm ncm 0 {vcm}"]
    saves, ics, meas = [], [], []
    for k, dv in enumerate(DVS):
        lines += [f"Rck{k} nck ck{k} 50",
                  f"xclk{k} ck{k} clk{k} vdd 0 qct_clk",
                  f"Vp{k} sp{k} ncm {dv / 2:g}", f"Vn{k} sn{k} ncm {-dv / 2:g}",
                  f"Rp{k} sp{k} inp{k} 5.2k", f"Rn{k} sn{k} inn{k} 5.2k",
                  f"xc{k} inp{k} inn{k} clk{k} q{k} qb{k} vdd 0 qct_cmp"]
        saves += [f"v(clk{k})", f"v(q{k})"]
        ics += [f"v(q{k})=0", f"v(qb{k})={{vdd}}"]
        meas += [f"meas tran tc{k} when v(clk{k})={c['vdd'] / 2:g} rise=1",
                 f"meas tran tq{k} when v(q{k})={c['vdd'] / 2:g} rise=1",
                 f"let td{k} = tq{k} - tc{k}", f"print td{k}"]
    lines += [".ic " + " ".join(ics), ".save " + " ".join(saves), ".control",
              f"tran 5p {TCK0 + 10e-9:g} 0 20p"] + meas + [".endc", ".end", ""]
    return "\n".join(lines)


def ff_deck(c):
    vdd = c["vdd"]
    lines = ["* flip-flop clock-to-q (written by tools/delays.py)", header(c),
             ".include ip/qct_clk.sp", ".include ip/qct_ff.sp",
             ".include ip/qct_dac.sp", ".include ip/qct_obuf.sp",
             ".options method=gear reltol=1e-4", "Vdd vdd 0 {vdd}", clock_source(),
             "Vcm ncm 0 {vcm}", "Vrp nrp 0 {vrefp}", "Vrn nrn 0 {vrefn}"]
    saves, ics, meas = [], [], []
    # clk falls at the pin at TCK0 + T/2 (first) and TCK0 + 3T/2 (second);
    # d rises before the first falling edge and falls before the second
    f1 = TCK0 + TPER / 2
    f2 = f1 + TPER
    for k, lead in enumerate(LEADS):
        lead_s = lead * 1e-12
        # the driver inverts: its input falls to make d rise; the driver and the
        # clock buffer's delays are taken out by measuring at d and clk themselves
        t1 = f1 - lead_s
        t2 = f2 - lead_s
        lines += [f"Rck{k} nck ck{k} 50", f"xclk{k} ck{k} clk{k} vdd 0 qct_clk",
                  f"Vd{k} nd{k} 0 PWL(0 {{vdd}} {t1:g} {{vdd}} {t1 + 100e-12:g} 0 "
                  f"{t2:g} 0 {t2 + 100e-12:g} {{vdd}})",
                  f"XDN{k} d{k} nd{k} 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1",
                  f"XDP{k} d{k} nd{k} vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
                  f"xff{k} d{k} clk{k} q{k} qb{k} vdd 0 qct_ff",
                  f"Rrp{k} nrp vrefp{k} 50", f"Rrn{k} nrn vrefn{k} 50"]
        for j, r in enumerate(["20k", "39k", "35k"]):
            lines += [f"xdac{k}_{j} q{k} qb{k} vrefp{k} vrefn{k} vp{k}_{j} vn{k}_{j} vdd 0 qct_dac",
                      f"Rlp{k}_{j} vp{k}_{j} ncm {r}", f"Rln{k}_{j} vn{k}_{j} ncm {r}"]
        lines += [f"xob{k} q{k} out{k} outb{k} vdd 0 qct_obuf",
                  f"Co{k} out{k} 0 1p", f"Cob{k} outb{k} 0 1p"]
        saves += [f"v(clk{k})", f"v(d{k})", f"v(q{k})", f"v(vp{k}_0)"]
        ics += [f"v(xff{k}.s)=0", f"v(xff{k}.m)={{vdd}}"]
    lines += [".ic " + " ".join(ics), ".save " + " ".join(saves), ".control",
              f"tran 5p {f2 + 5e-9:g} 0 20p", "linearize",
              "wrdata ff.txt " + " ".join(saves), ".endc", ".end", ""]
    return "\n".join(lines)


def crossing(t, y, level, rising, after):
    """First time after AFTER at which y crosses LEVEL in the given direction
    (linear interpolation), or None."""
    import numpy as np
    i0 = int(np.searchsorted(t, after))
    a, b = y[i0:-1] - level, y[i0 + 1:] - level
    hit = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    if hit.size == 0:
        return None
    j = i0 + hit[0]
    return t[j] + (level - y[j]) * (t[j + 1] - t[j]) / (y[j + 1] - y[j])


def ff_table(data, vdd):
    """Rows of the flip-flop table from wrdata columns (time, value pairs)."""
    f1 = TCK0 + TPER / 2
    f2 = f1 + TPER
    h = vdd / 2
    rows, tcq = [], []
    for k, lead in enumerate(LEADS):
        col = lambda j: data[:, 8 * k + 2 * j + 1]  # noqa: E731
        t = data[:, 8 * k]
        clk, d, q, vp = col(0), col(1), col(2), col(3)
        ca = crossing(t, clk, h, False, f1 - 1e-9)
        cb = crossing(t, clk, h, False, f2 - 1e-9)
        da = crossing(t, d, h, True, f1 - 3e-9)
        db = crossing(t, d, h, False, f2 - 3e-9)
        if None in (ca, cb, da, db):
            raise spicerun.SpiceError(f"flip-flop copy {k}: clock or data edge missing")
        # captured: q has the new value 3 ns after the clock edge
        qa = crossing(t, q, h, True, ca - 1e-9)
        qb = crossing(t, q, h, False, cb - 1e-9)
        va = crossing(t, vp, 0.6, True, ca - 1e-9)
        vb = crossing(t, vp, 0.6, False, cb - 1e-9)
        okr = qa is not None and qa < ca + 3e-9 and va is not None
        okf = qb is not None and qb < cb + 3e-9 and vb is not None
        ps = lambda x: f"{x * 1e12:.1f}"  # noqa: E731
        rows.append(",".join([ps((ca - da + cb - db) / 2),
                              ps(qa - ca) if okr else "no capture",
                              ps(qb - cb) if okf else "no capture",
                              ps(va - ca) if okr else "no capture",
                              ps(vb - cb) if okf else "no capture"]))
        tcq.append((lead, (ca - da + cb - db) / 2,
                    max(qa - ca, qb - cb) if okr and okf else None))
    ref = tcq[0][2]
    if ref is None:
        raise spicerun.SpiceError("flip-flop misses data with the longest lead")
    setup = None
    for lead, meas, t in tcq:
        if t is not None and t <= 1.1 * ref:
            setup = meas
        else:
            break
    return rows, setup


def inv_deck(c):
    vdd = c["vdd"]
    lines = ["* inverter delay against size and load (written by tools/delays.py)",
             header(c), ".options method=gear reltol=1e-4", "Vdd vdd 0 {vdd}",
             "Vin nin 0 PULSE(0 {vdd} 1n 50p 50p 4.9n 10n)"]
    saves, meas = [], []
    k = 0
    for wn in INV_WN:
        for cl in INV_CL:
            lines += [f"XAN{k} a{k} nin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
                      f"XAP{k} a{k} nin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
                      f"XBN{k} y{k} a{k} 0 0 sg13_lv_nmos w={wn}u l=0.13u ng=1",
                      f"XBP{k} y{k} a{k} vdd vdd sg13_lv_pmos w={2 * wn}u l=0.13u ng=1",
                      f"CL{k} y{k} 0 {cl}f"]
            saves += [f"v(a{k})", f"v(y{k})"]
            h = vdd / 2
            # a falls first (nin rises at 1 ns): y rises; then a rises: y falls
            meas += [f"meas tran tlh{k} trig v(a{k}) val={h:g} fall=1 targ v(y{k}) val={h:g} rise=1",
                     f"meas tran thl{k} trig v(a{k}) val={h:g} rise=1 targ v(y{k}) val={h:g} fall=1",
                     f"print tlh{k} thl{k}"]
            k += 1
    lines += [".save " + " ".join(saves), ".control", "tran 2p 10n 0 10p"] + meas + \
        [".endc", ".end", ""]
    return "\n".join(lines)


def finite(d):
    for k, v in d.items():
        if not math.isfinite(v):
            raise spicerun.SpiceError(f"{k} is not finite")
    return d


def write(path, lines, corner, what, extra=()):
    c = CORNERS[corner]
    head = [f"# generated by tools/delays.py: {COMMAND}",
            f"# {what}, {c['process']} {c['temp']} C {c['vdd']} V, res/cap {c['res']}"]
    head += [f"# {x}" for x in extra]
    path.write_text("\n".join(head + lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="Writes delay_cmp_<corner>.csv (qct_cmp decision time against the input "
                    "difference), delay_ff_<corner>.csv (qct_ff clock-to-q against the data lead, "
                    "on its real load) and delay_inv_<corner>.csv (inverter delay against size "
                    "and load) from ngspice transients. It takes about two minutes on one core "
                    "for all four corners, and exits non-zero if ngspice fails or a figure is "
                    "missing or not finite.")
    ap.add_argument("--out", default="tables", help="folder of the tables (default %(default)s)")
    ap.add_argument("--run", default="build/delays", help="folder of the ngspice runs (default %(default)s)")
    ap.add_argument("--corners", default=",".join(CORNERS),
                    help="comma-separated corners (default %(default)s)")
    a = ap.parse_args(argv)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in a.corners.split(","):
        if corner not in CORNERS:
            raise SystemExit(f"unknown corner {corner}")
        c = CORNERS[corner]
        run = Path(a.run) / corner
        log = spicerun.run(cmp_deck(c), run, "cmp")
        f = finite(spicerun.figures(log, [f"td{k}" for k in range(len(DVS))]))
        write(out / f"delay_cmp_{corner}.csv",
              ["dv_V,tdec_ns"] + [f"{dv:g},{f[f'td{k}'] * 1e9:.4f}" for k, dv in enumerate(DVS)],
              corner, "qct_cmp decision time, clk rising (vdd/2) to q rising (vdd/2), "
              "input through 5.2 kOhm a side at 0.6 V")
        spicerun.run(ff_deck(c), run, "ff")
        data = spicerun.read_columns(run / "ff.txt", 8 * len(LEADS))
        rows, setup = ff_table(data, c["vdd"])
        rows = ["lead_ps,tcq_rise_ps,tcq_fall_ps,tclk_vp_rise_ps,tclk_vp_fall_ps"] + rows
        write(out / f"delay_ff_{corner}.csv", rows, corner,
              "qct_ff clock-to-q from clk falling (vdd/2), data lead measured at d, "
              "real load (three qct_dac, qct_obuf with 1 pF pins); vp of a DAC slice at 0.6 V",
              [f"setup = {setup * 1e12:.0f} ps: the shortest lead whose clock-to-q stays "
               "within 10 % of the 2 ns-lead value"])
        log = spicerun.run(inv_deck(c), run, "inv")
        n = len(INV_WN) * len(INV_CL)
        f = finite(spicerun.figures(log, [f"{p}{k}" for k in range(n) for p in ("tlh", "thl")]))
        rows = ["wn_um,wp_um,cl_fF,tplh_ps,tphl_ps"]
        k = 0
        for wn in INV_WN:
            for cl in INV_CL:
                rows.append(f"{wn:g},{2 * wn:g},{cl:g},{f[f'tlh{k}'] * 1e12:.1f},"
                            f"{f[f'thl{k}'] * 1e12:.1f}")
                k += 1
        write(out / f"delay_inv_{corner}.csv", rows, corner,
              "inverter (L 0.13 um, p = 2 n) driven by n 1u / p 2u, 50 % to 50 %")
        print(f"delays: {corner} done")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spicerun.SpiceError as exc:
        print(f"delays: {exc}", file=sys.stderr)
        sys.exit(1)
