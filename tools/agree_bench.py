#!/usr/bin/env python3
"""Agreement bench (signoff command bench agree): the real-number model against the transistors."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

import bitwave
import impulse
import loopresp
import model_bench as mb
import spicerun as sr
import sndr
import trim
import winmean

T, TCK0 = impulse.T, impulse.TCK0
DC_IN = (-0.4, 0.4)
SKIP, N = 64, 256
REPLAY = 96                    # cycles of the replayed bitstream


def worst(values):
    """The largest of named figures: (name, value)."""
    if not values:
        raise ValueError("nothing to compare")
    for k, v in values.items():
        if not np.isfinite(v):
            raise ValueError(f"{k} is not a number")
    k = max(values, key=lambda n: values[n])
    return k, values[k]


def rms_pct(model, ref, scale):
    model = np.asarray(model, dtype=float)
    ref = np.asarray(ref, dtype=float)
    if model.shape != ref.shape or model.size == 0:
        raise ValueError(f"records differ in shape: {model.shape} and {ref.shape}")
    if not (np.isfinite(scale) and scale > 0):
        raise ValueError("the scale of a comparison must be positive")
    return 100.0 * float(np.sqrt(np.mean((model - ref) ** 2))) / scale


def transistor_dc(header, folder, own, trimset, din, vdd, resonator=1):
    deck = mb.bench_deck("dc", header, own, {"trimset": trimset, "din": din, "amp": 0, "fin": 1,
                                             "resonator": resonator})
    sub = Path(folder) / f"dc_{din:+g}"
    sr.run(deck, sub, "dc")
    t, (vo, _) = bitwave.read_wrdata(str(sub / "out.txt"), 2)
    bits = bitwave.bits_at(t, vo, TCK0, T, SKIP, N, vdd)
    return winmean.window_mean(bits, 0, N)


def model_bits(exe, folder, p, din, name, cycles):
    return mb.run_model(exe, folder, dict(p, sw=0.0, sf=0.0, t0=TCK0),
                        name, cycles=cycles, amp=0.0, dc=din, skip=0)


def model_states(exe, folder, p, bits, din, name):
    """The model open loop on BITS: y, x1, x2 at each rising edge."""
    bfile = Path(folder) / f"{name}_bits.txt"
    bfile.write_text("".join(f"{b}\n" for b in bits))
    sfile = Path(folder) / f"{name}_states.txt"
    q = dict(p, sw=0.0, sf=0.0, t0=TCK0, bits=str(bfile), states=str(sfile))
    mb.run_model(exe, folder, q, name, cycles=len(bits) - 1, amp=0.0, dc=din, skip=0)
    s = np.loadtxt(sfile, ndmin=2)
    if s.shape[1] != 3 or len(s) < len(bits) - 1:
        raise ValueError(f"{sfile}: {s.shape} where {len(bits) - 1} rows of 3 were expected")
    return s


def loop_response(header, folder, own, exe, p, code1, code2, vref):
    y0, y1 = impulse.response(header, folder, code1, code2, own_leaves=own)
    step = 2 * impulse.DELTA
    l_t = loopresp.response(y0, y1, step)
    scale = step / vref
    q = dict(p, vd1=p["vd1"] * scale, vd2=p["vd2"] * scale, vd0=p["vd0"] * scale)
    ys = []
    for name, flip in (("0", None), ("1", impulse.M_FLIP)):
        s = model_states(exe, folder, q, impulse.pattern(flip), 0.0, f"loop_{name}")
        ys.append(s[impulse.M_FLIP + 1: impulse.M_FLIP + 1 + impulse.N_AFTER, 0])
    l_m = loopresp.response(ys[0], ys[1], step)
    return l_t, l_m


def replay_deck(header, own, code1, code2, bits, din):
    tstop = TCK0 + len(bits) * T
    control = (".save v(x1p) v(x1n) v(x2p) v(x2n)\n.control\n"
               f"tran 20p {tstop:.6e} 0 100p\n"
               "let x1 = v(x1p) - v(x1n)\nlet x2 = v(x2p) - v(x2n)\n"
               "wrdata x.txt x1 x2\n.endc")
    return impulse.deck(header, code1, code2, bits, own_leaves=own, delta=None, din=din,
                        control=control)


def replay(header, folder, own, exe, p, code1, code2, bits):
    din = DC_IN[1]
    sub = Path(folder) / "replay"
    sr.run(replay_deck(header, own, code1, code2, bits, din), sub, "replay")
    t, (x1, x2) = bitwave.read_wrdata(str(sub / "x.txt"), 2)
    edges = TCK0 + np.arange(1, len(bits) - 1) * T - impulse.T_EARLY
    xt = np.array([bitwave.sample(t, x1, edges), bitwave.sample(t, x2, edges)])
    s = model_states(exe, folder, p, bits, din, "replay")
    xm = np.array([s[1:len(bits) - 1, 1], s[1:len(bits) - 1, 2]])
    return {f"x{k + 1}": rms_pct(xm[k], xt[k], float(np.ptp(xt[k]))) for k in (0, 1)}


def main():
    argparse.ArgumentParser(
        description="Runs the model, with its parameters from the model bench's block runs made "
                    "again, against the transistors at the corner under test, both in the "
                    "resonator mode (the model's Rg from the transistors' f0 at that corner), "
                    "and prints dc_agree, loop_rms_pct and replay_pct. It runs only under signoff "
                    "(signoff sim signoff/quillct.toml agree --corner CORNER), which sets "
                    "SIGNOFF_DIR and the corner's SIGNOFF_ variables.").parse_args()
    # below the transistor sine in the CPU's queue: signoff starts this bench beside
    # the sine, which sets CI's length, so this one leaves it most of a core
    os.nice(10)
    if "SIGNOFF_DIR" not in os.environ:
        raise ValueError("the agree bench runs under signoff (signoff sim ... agree)")
    folder = Path(os.environ["SIGNOFF_DIR"])
    trimset = int(float(os.environ["SIGNOFF_TRIMSET"]))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    header = sr.signoff_header()
    own = False
    table = trim.read_table(sr.ROOT / "benches" / "trim.inc")
    if trimset not in table:
        raise ValueError(f"trimset {trimset} is not in benches/trim.inc")
    code1, code2 = table[trimset]

    # the shipped mode on both sides: the transistor decks' mode pin is high,
    # and the model's Rg puts its resonance at the corner's measured f0
    p, _, _ = mb.parameters(header, folder, own, code1, code2, vref, vdd, trimset)
    exe = mb.compile_model(folder)

    diffs, recorded = {}, None
    for din in DC_IN:
        b = model_bits(exe, folder, p, din, f"dc_{din:+g}", SKIP + N)
        m_model = winmean.window_mean(b, SKIP, N)
        m_tran = transistor_dc(header, folder, own, trimset, din, vdd)
        diffs[f"din {din:+g}"] = abs(m_model - m_tran)
        print(f"dc at din {din:+g}: model {m_model:.6f}, transistors {m_tran:.6f}")
        if din == DC_IN[1]:
            # the record's bit n is the decision of edge n - 1
            recorded = [1 if x > 0 else 0 for x in b[1:REPLAY + 1]]

    l_t, l_m = loop_response(header, folder, own, exe, p, code1, code2, vref)
    print("l[1..6] transistors: " + " ".join(f"{v:.4f}" for v in l_t))
    print("l[1..6] model:       " + " ".join(f"{v:.4f}" for v in l_m))
    loop_pct = rms_pct(l_m, l_t, float(np.sqrt(np.mean(l_t ** 2))))

    rep = replay(header, folder, own, exe, p, code1, code2, recorded)
    for k, v in rep.items():
        print(f"replay {k}: {v:.3f} % of its swing")
    _, rep_worst = worst(rep)
    _, dc_worst = worst(diffs)
    print(f"loop_rms_pct = {loop_pct:.4f}")
    print(f"replay_pct = {rep_worst:.4f}")
    print(f"dc_agree = {dc_worst:.6f}")


if __name__ == "__main__":
    try:
        main()
    except (sr.SpiceError, sndr.SndrError, bitwave.WaveError, winmean.WinMeanError,
            loopresp.LoopRespError, ValueError, OSError) as exc:
        print(f"agree: {exc}", file=sys.stderr)
        sys.exit(1)
