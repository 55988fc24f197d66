#!/usr/bin/env python3
"""Model bench (signoff command bench model): the real-number model's parameters and SNDR."""
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import bitwave
import spicerun as sr
import sndr
import trim

T = 25e-9
VCM = 0.6
STEP = 0.04                       # input step, V differential
T_STEP, T_A, T_B = 400e-9, 430e-9, 470e-9     # after the start transients (doc/failures.md)
FIN, AMP = 87890.625, 0.5
SKIP, CYCLES = 256, 65536
SEEDS = (11, 23, 37, 53)
BAND = (1.8e3, 312.5e3)
LEAVES = ["qct_bias", "qct_ota", "qct_ota1", "qct_cmfb", "qct_cmfb1", "qct_dac", "qct_cmp",
          "qct_ff", "qct_obuf", "qct_clk", "qct_sum"]


def leaves(own):
    return "".join(f".include ip/{c}.sp\n" for c in LEAVES) if own else ""


def code_sources(prefix, code):
    b = trim.bits(code)
    return "".join(f"V{prefix}{k} n{prefix}{k} 0 {{vdd*{b[k]}}}\nR{prefix}{k} n{prefix}{k} {prefix}{k} 50\n"
                   for k in range(3))


# ---------------------------------------------------------------- integrators

def step_deck(header, own, code1, code2, kind):
    """kind 'input': a 40 mV step at both integrators' inputs, references at
    vcm. kind 'dac': inputs at vcm, the references step from vcm to vrefp and
    vrefn, each DAC set as in the modulator for a +1 bit. kind 'rest': no
    step, for the drift that both runs share."""
    if kind == "rest":
        src = "Vip nip 0 {vcm}\nVin nin 0 {vcm}\nVrp nrp 0 {vcm}\nVrn nrn 0 {vcm}\n"
    elif kind == "input":
        src = (f"Vip nip 0 PWL(0 {{vcm}} {T_STEP} {{vcm}} {T_STEP + 0.1e-9} {{vcm+{STEP / 2}}})\n"
               f"Vin nin 0 PWL(0 {{vcm}} {T_STEP} {{vcm}} {T_STEP + 0.1e-9} {{vcm-{STEP / 2}}})\n"
               "Vrp nrp 0 {vcm}\nVrn nrn 0 {vcm}\n")
    else:
        src = ("Vip nip 0 {vcm}\nVin nin 0 {vcm}\n"
               f"Vrp nrp 0 PWL(0 {{vcm}} {T_STEP} {{vcm}} {T_STEP + 0.1e-9} {{vrefp}})\n"
               f"Vrn nrn 0 PWL(0 {{vcm}} {T_STEP} {{vcm}} {T_STEP + 0.1e-9} {{vrefn}})\n")
    return f"""model bench: integrator step, {kind}
{header}{leaves(own)}.include ip/qct_int1.sp
.include ip/qct_int2.sp
.options method=gear reltol=1e-4
Vdd vdd 0 {{vdd}}
Vcm ncm 0 {{vcm}}
Rcm ncm vcm 50
{src}Rip nip ip 50
Rin nin in 50
Rrp nrp vrefp 50
Rrn nrn vrefn 50
Cpvrp vrefp 0 100p
Cpvrn vrefn 0 100p
* the bit +1: q high
Vq nq 0 {{vdd}}
Rq nq q 50
Vqb nqb 0 0
Rqb nqb qb 50
{code_sources('t1', code1)}{code_sources('t2', code2)}xbias ib1 ib2 ib3 ib4 vdd 0 qct_bias
* int1, loaded by an int2 as in the modulator; the resonator off (mode low), so
* that the steps read int1's own RC and lag (Rg's term comes from the f0 bench)
Vmode nmode 0 0
Rmode nmode mode 50
xi1 ip in q qb vrefp vrefn vcm t10 t11 t12 mode l2p l2n x1p x1n x1p x1n ib1 ib2 vdd 0 qct_int1
xi2l x1p x1n qb q vrefp vrefn vcm t20 t21 t22 l2p l2n l2p l2n ib3 ib4 vdd 0 qct_int2
* int2 on its own input, loaded by the summing network and the direct-path DAC
xbias2 jb1 jb2 jb3 jb4 vdd 0 qct_bias
xi2 ip in qb q vrefp vrefn vcm t20 t21 t22 x2p x2n x2p x2n jb3 jb4 vdd 0 qct_int2
xd0 qb q vrefp vrefn v0p v0n vdd 0 qct_dac
xs x2p x2n v0p v0n yp yn 0 qct_sum
.ic v(x1p)={{vcm}} v(x1n)={{vcm}} v(x2p)={{vcm}} v(x2n)={{vcm}} v(l2p)={{vcm}} v(l2n)={{vcm}}
.save v(x1p) v(x1n) v(x2p) v(x2n)
.control
tran 50p {T_B + 5e-9} 0 100p
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
meas tran x1s find x1 at={T_STEP}
meas tran x1a find x1 at={T_A}
meas tran x1b find x1 at={T_B}
meas tran x2s find x2 at={T_STEP}
meas tran x2a find x2 at={T_A}
meas tran x2b find x2 at={T_B}
echo "x1s = $&x1s"
echo "x1a = $&x1a"
echo "x1b = $&x1b"
echo "x2s = $&x2s"
echo "x2a = $&x2a"
echo "x2b = $&x2b"
.endc
.end
"""


def outputs(log, what):
    """Each integrator's output at the step, at T_A and at T_B."""
    f = sr.figures(log, ["x1s", "x1a", "x1b", "x2s", "x2a", "x2b"])
    out = []
    for k in ("1", "2"):
        v = tuple(f[f"x{k}{w}"] for w in "sab")
        if not all(math.isfinite(x) for x in v):
            raise sr.SpiceError(f"{what}: int{k} output is not a number")
        out.append(v)
    return out


def slope(x):
    return (x[2] - x[1]) / (T_B - T_A)


def lag(x):
    """Time from the step to where the output's ramp over T_A..T_B, drawn
    back, leaves the output's value at the step."""
    s = slope(x)
    if s == 0:
        raise sr.SpiceError("an integrator did not ramp after its step")
    return T_A - (x[1] - x[0]) / s - T_STEP


def path_ratios(s_in, s_dac, vref):
    """RC of each integrator, and each DAC's current against its input's, from
    the output slopes (V/s) after the input step and after the DAC step. Both
    integrators invert. For a +1 bit DAC1 pulls x1 against a positive input,
    and DAC2 pushes x2 with it, since x2 integrates -x1."""
    rc, ratio = [], []
    for k, sign in ((0, -1.0), (1, 1.0)):
        if s_in[k] >= 0:
            raise sr.SpiceError(f"int{k + 1}: output rose for a positive input step")
        r = sign * (s_dac[k] / vref) / (s_in[k] / STEP)
        if r <= 0:
            raise sr.SpiceError(f"int{k + 1}: the DAC of a +1 bit moves the output the wrong way")
        rc.append(STEP / -s_in[k])
        ratio.append(r)
    return rc, ratio


def integrators(header, folder, own, code1, code2, vref):
    """RC and DAC ratio of each integrator from its slopes after each step,
    less the drift of the run without one, which weighs on the 40 mV input
    step twelve times more than on the DAC's; and the lag of the input
    step's ramp. The DAC step comes through the references' 5 ns filter, so
    only the input step's lag is the integrator's own."""
    x = {k: outputs(sr.run(step_deck(header, own, code1, code2, k), folder, f"step_{k}"), k)
         for k in ("rest", "input", "dac")}
    less = {k: [tuple(a - b for a, b in zip(x[k][i], x["rest"][i])) for i in (0, 1)]
            for k in ("input", "dac")}
    s_in = [slope(v) for v in less["input"]]
    s_dac = [slope(v) for v in less["dac"]]
    rc, ratio = path_ratios(s_in, s_dac, vref)
    return rc, ratio, [lag(v) for v in less["input"]]


def model_lag(r, rd, c, cp, a0, gbw, vsat, dt=4e-12):
    """The lag of the model's integrator (model/qct_model.sv, its equations
    for w and e with v held at 0) for the same input step, at each
    virtual-ground capacitance in cp; classical Runge-Kutta steps."""
    cp = np.atleast_1d(np.asarray(cp, dtype=float))
    wp = 2 * math.pi * gbw / a0
    kc = 1.0 / (c + cp)
    edge = 0.1e-9

    def f(w, e, u):
        th = np.tanh(w / vsat)
        dw = wp * (a0 * e - w)
        return dw, ((u - e) / r - e / rd - c * (1 - th * th) * dw) * kc

    def u(t):
        return STEP * min(max(t / edge, 0.0), 1.0)

    w = np.zeros_like(cp)
    e = np.zeros_like(cp)
    x = {}
    n_a, n_b = round((T_A - T_STEP) / dt), round((T_B - T_STEP) / dt)
    for i in range(n_b):
        t = i * dt
        k1 = f(w, e, u(t))
        k2 = f(w + 0.5 * dt * k1[0], e + 0.5 * dt * k1[1], u(t + 0.5 * dt))
        k3 = f(w + 0.5 * dt * k2[0], e + 0.5 * dt * k2[1], u(t + 0.5 * dt))
        k4 = f(w + dt * k3[0], e + dt * k3[1], u(t + dt))
        w = w + dt / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        e = e + dt / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        if i + 1 in (n_a, n_b):
            x[i + 1] = vsat * np.tanh(w / vsat)
    s = (x[n_b] - x[n_a]) / (T_B - T_A)
    return T_A - T_STEP - x[n_a] / s


def virtual_ground_c(target, r, rd, c, a0, gbw, vsat, points=61):
    """The capacitance at the virtual ground for which the model's step lags
    as the transistors' does. It holds what slows each integrator's loop in
    the circuit: the OTA's input and the wiring at its summing node, and an
    OTA slower in place than in its .ac run. Zero if the transistors lag
    less than the model with none."""
    cps = np.linspace(0.0, 2.0 * c, points)
    lags = model_lag(r, rd, c, cps, a0, gbw, vsat)
    if np.any(np.diff(lags) <= 0):
        raise sr.SpiceError("the model's step lag does not grow with its virtual-ground capacitance")
    if target <= lags[0]:
        return 0.0
    if target > lags[-1]:
        raise sr.SpiceError(f"a step lag of {target * 1e9:.3f} ns needs more than {2 * c:.3g} F "
                            "at the virtual ground")
    return float(np.interp(target, lags, cps))


# ---------------------------------------------------------------- input path

def input_arm():
    """Rin1's segments on one side, as ip/qct_int1.sp draws them."""
    lines = [l.split(None, 4) for l in (sr.ROOT / "ip" / "qct_int1.sp").read_text().splitlines()
             if re.match(r"XRIp\d\s", l)]
    if not lines or any(len(l) < 5 or l[4].split()[0] != "rppd" for l in lines):
        raise sr.SpiceError("ip/qct_int1.sp: Rin1's rppd segments (XRIp1 ...) not found")
    return [l[4].split(None, 1)[1] for l in lines]


def input_deck(header):
    """One Rin1 arm from a swept input to a virtual ground held at vcm."""
    arm = input_arm()
    nodes = ["in"] + [f"r{k}" for k in range(1, len(arm))] + ["g"]
    segs = "".join(f"XR{k} {nodes[k]} {nodes[k + 1]} 0 rppd {size}\n" for k, size in enumerate(arm))
    return f"""model bench: Rin1 arm
{header}Vin nin 0 {{vcm}}
Rin nin in 50
Vg ng 0 {{vcm}}
Rg ng g 50
{segs}.control
dc Vin {VCM - 0.3:.3f} {VCM + 0.3:.3f} 5m
let va = v(in) - v(g)
let ig = i(Vg)
wrdata arm.txt va ig
.endc
.end
"""


def fit_arm(v, i):
    """K3 of i = g (v + K2 v^2 + K3 v^3) over the arm's voltage."""
    if len(v) < 20 or not (v.min() < -0.25 and v.max() > 0.25):
        raise sr.SpiceError("input arm sweep does not cover +-0.25 V")
    c3, _, c1, _ = np.polyfit(v, i, 3)
    if not c1 > 0:
        raise sr.SpiceError("input arm current does not rise with its voltage")
    return c3 / c1


def input_path(header, folder):
    sr.run(input_deck(header), folder, "input_arm")
    d = sr.read_columns(Path(folder) / "arm.txt", 4)
    return fit_arm(d[:, 1], d[:, 3])


def h3_dbc(k3, amplitude):
    """Third harmonic of v + K3 v^3 for a tone of this amplitude, floored at -200 dBc."""
    return 20 * math.log10(max(abs(k3) * amplitude ** 2 / 4, 1e-10))


# ---------------------------------------------------------------- summing network

def sum_deck(header, own):
    return f"""model bench: summing network gains
{header}{leaves(own)}.options method=gear reltol=1e-4
Vdd vdd 0 {{vdd}}
Vrp nrp 0 {{vrefp}}
Rrp nrp vrefp 50
Vrn nrn 0 {{vrefn}}
Rrn nrn vrefn 50
Vcm nvcm 0 {{vcm}}
Rcm nvcm ncm 50
* x2 = 0.1 V differential, the DAC slice's references at vcm
Vxp nxp 0 {{vcm+0.05}}
Rxp nxp xp 50
Vxn nxn 0 {{vcm-0.05}}
Rxn nxn xn 50
Vq nvq 0 {{vdd}}
Rq nvq nq 50
Vqb nvqb 0 0
Rqb nvqb nqb 50
xda nqb nq ncm ncm a0p a0n vdd 0 qct_dac
xsa xp xn a0p a0n ap an 0 qct_sum
* x2 = 0, the DAC slice for a +1 bit
xdb nqb nq vrefp vrefn b0p b0n vdd 0 qct_dac
xsb ncm ncm b0p b0n bp bn 0 qct_sum
.control
op
let gx = (v(ap) - v(an)) / (v(xp) - v(xn))
let yv = v(bp) - v(bn)
echo "gx = $&gx"
echo "yv = $&yv"
.endc
.end
"""


def sum_gains(gx, yv):
    """g2 and the direct-path DAC's level from the gain from x2 (gx) and the
    output for a +1 bit with x2 = 0 (yv, which must be negative)."""
    if not (0.5 < gx < 1.0) or yv >= 0:
        raise sr.SpiceError(f"summing network: gain {gx:.4f} from x2, {yv:.4f} V for a +1 bit")
    return gx, -yv / (1.0 - gx)


def summing(header, folder, own):
    f = sr.figures(sr.run(sum_deck(header, own), folder, "sum"), ["gx", "yv"])
    return sum_gains(f["gx"], f["yv"])


# ---------------------------------------------------------------- OTAs

def ota_deck(header, own, ota, cmfb, rload, analysis, eoff=0.0):
    """An OTA with its CMFB and bias, each output loaded by rload to vcm, its
    input driven differentially about vcm: a DC sweep or an .ac run at the
    input offset eoff."""
    if analysis == "dc":
        ctl = ("dc Ve -3m 3m 1u\nlet vo = v(op) - v(on)\nwrdata dc.txt vo")
    elif analysis == "op":
        ctl = ("op\necho \"cmc = $&v(cmc)\"\necho \"o1a = $&v(xota.o1a)\"\n"
               "echo \"o1b = $&v(xota.o1b)\"")
    else:
        ctl = ("ac dec 40 100 10G\nlet g = vdb(op, on)\nmeas ac a0_db find g at=100\n"
               "let g3 = a0_db - 3\nmeas ac fp when g=$&g3 fall=1\n"
               "echo \"a0_db = $&a0_db\"\necho \"fp = $&fp\"")
    return f"""model bench: {ota} {analysis}
{header}{leaves(own)}.options method=gear reltol=1e-4
Vdd vdd 0 {{vdd}}
Vcm nvcm 0 {{vcm}}
Rcm nvcm ncm 50
Ve ne 0 dc {eoff:.6e} ac 1
Eip ngp ncm ne 0 0.5
Ein ngn ncm ne 0 -0.5
Rgp ngp gp 50
Rgn ngn gn 50
xbias ib1 ib2 ib3 ib4 vdd 0 qct_bias
xota gp gn op on cmc ib1 vdd 0 {ota}
xcmfb op on ncm cmc ib2 vdd 0 {cmfb}
Rlp op ncm {rload:g}
Rln on ncm {rload:g}
.control
{ctl}
.endc
.end
"""


def fit_ota(e, vo):
    """Offset, DC gain and swing of vo = vsat tanh(a0 (e + vos) / vsat)."""
    if len(e) < 50 or not (vo.min() < -0.3 and vo.max() > 0.3):
        raise sr.SpiceError("OTA sweep does not reach +-0.3 V at its output")
    k = int(np.argmax(vo > 0))
    if k == 0:
        raise sr.SpiceError("OTA sweep has no zero crossing")
    e0 = e[k - 1] - vo[k - 1] * (e[k] - e[k - 1]) / (vo[k] - vo[k - 1])
    near = np.abs(vo) < 0.05
    if near.sum() < 2:
        raise sr.SpiceError("OTA sweep too coarse about its zero crossing")
    a0 = np.polyfit(e[near], vo[near], 1)[0]
    use = np.abs(vo) < 0.45
    best = None
    for vsat in np.arange(0.40, 5.0, 0.01):
        err = np.sum((vsat * np.tanh(a0 * (e[use] - e0) / vsat) - vo[use]) ** 2)
        if best is None or err < best[0]:
            best = (err, vsat)
    return -e0, a0, best[1]


def ota(header, folder, own, name, cmfb, rload):
    sr.run(ota_deck(header, own, name, cmfb, rload, "dc"), folder, f"{name}_dc")
    d = sr.read_columns(Path(folder) / "dc.txt", 2)
    vos, a0, vsat = fit_ota(d[:, 0], d[:, 1])
    f = sr.figures(sr.run(ota_deck(header, own, name, cmfb, rload, "ac", -vos), folder,
                          f"{name}_ac"), ["a0_db", "fp"])
    a0_ac = 10 ** (f["a0_db"] / 20)
    if abs(a0_ac / a0 - 1) > 0.1:
        raise sr.SpiceError(f"{name}: DC gain {a0:.1f} from the sweep, {a0_ac:.1f} from .ac")
    gm, vl = input_pair(header, folder, own, name, cmfb, rload, vos)
    return {"vos": vos, "a0": a0, "vsat": vsat, "gbw": a0 * f["fp"], "vl": vl, "gm": gm}


def cell_text(own, name):
    """The subcircuit NAME as the bench's netlist holds it: the project's leaf
    file, or signoff's netlist for the corner under test."""
    if not own and not os.environ.get("SIGNOFF_NETLIST"):
        raise sr.SpiceError("SIGNOFF_NETLIST is not set")
    src = (sr.ROOT / "ip" / f"{name}.sp") if own else Path(os.environ["SIGNOFF_NETLIST"])
    text = src.read_text()
    m = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n?", text, re.M | re.S | re.I)
    if not m:
        raise sr.SpiceError(f"{src}: no subcircuit {name}")
    return m.group(0)


def pair_cell(own, name):
    """A copy of the OTA NAME, renamed NAME_pair, with its first stage's
    outputs o1a and o1b brought out as two more ports."""
    lines = cell_text(own, name).splitlines()
    body = " ".join(lines[1:]).lower().split()
    if "o1a" not in body or "o1b" not in body:
        raise sr.SpiceError(f"{name}: no nodes o1a and o1b inside the subcircuit")
    head = 0
    while head + 1 < len(lines) and lines[head + 1].startswith("+"):
        head += 1
    lines[0] = re.sub(rf"^(\.subckt\s+){name}\b", rf"\g<1>{name}_pair", lines[0], flags=re.I)
    lines[head] += " o1a o1b"
    return "\n".join(lines) + "\n"


def pair_deck(header, own, ota, rload, op):
    """The OTA's input pair alone: its first-stage outputs and its common-mode
    control held at their balanced operating point (op: cmc, o1a, o1b) through
    50 ohm, the outputs loaded by rload to vcm as in the loop, the input swept
    differentially about vcm over +-100 mV; the difference of the two holding
    currents is the pair's differential current."""
    return f"""model bench: {ota} input pair
{header}{leaves(own)}{pair_cell(own, ota)}.options method=gear reltol=1e-4
Vdd vdd 0 {{vdd}}
Vcm nvcm 0 {{vcm}}
Rcm nvcm ncm 50
Ve ne 0 dc 0
Eip ngp ncm ne 0 0.5
Ein ngn ncm ne 0 -0.5
Rgp ngp gp 50
Rgn ngn gn 50
Vc ncc 0 {op["cmc"]:.6f}
Rc ncc cmc 50
Vha nha 0 {op["o1a"]:.6f}
Rha nha o1a 50
Vhb nhb 0 {op["o1b"]:.6f}
Rhb nhb o1b 50
xbias ib1 ib2 ib3 ib4 vdd 0 qct_bias
xota gp gn op on cmc ib1 vdd 0 o1a o1b {ota}_pair
Rlp op ncm {rload:g}
Rln on ncm {rload:g}
.control
dc Ve -100m 100m 0.5m
let di = i(vhb) - i(vha)
wrdata pair.txt di
.endc
.end
"""


def fit_pair(e, di, vos, span=0.04):
    """Linear range vl of the pair's current di = gm vl tanh((e + vos) / vl),
    with gm its slope at the balance point, fitted within +-span of it."""
    if len(e) < 100 or not np.all(np.diff(e) > 0):
        raise sr.SpiceError("input pair sweep too short or not increasing")
    x = e + vos
    near = np.abs(x) < 2e-3
    if near.sum() < 3:
        raise sr.SpiceError("input pair sweep does not cover the balance point")
    gm = np.polyfit(x[near], di[near], 1)[0]
    if not gm > 0:
        raise sr.SpiceError(f"input pair's current falls with its input (slope {gm:.3g} A/V)")
    use = np.abs(x) <= span
    if x[use].min() > -0.9 * span or x[use].max() < 0.9 * span:
        raise sr.SpiceError(f"input pair sweep does not reach +-{span * 1e3:.0f} mV about balance")
    best = None
    for vl in np.geomspace(0.01, 2.0, 800):
        err = np.sum((gm * vl * np.tanh(x[use] / vl) - di[use]) ** 2)
        if best is None or err < best[0]:
            best = (err, vl)
    if best[1] in (0.01, 2.0):
        raise sr.SpiceError(f"input pair's linear range {best[1]:.3g} V is at the fit's bound")
    return gm, best[1]


def input_pair(header, folder, own, name, cmfb, rload, vos):
    """The pair's linear range, from its balanced operating point in the OTA deck."""
    f = sr.figures(sr.run(ota_deck(header, own, name, cmfb, rload, "op", -vos), folder,
                          f"{name}_op"), ["cmc", "o1a", "o1b"])
    # at the offset the two halves sit alike; a first stage 50 mV apart is an
    # operating point that did not converge, not a balance to hold
    if abs(f["o1a"] - f["o1b"]) > 0.05:
        raise sr.SpiceError(f"{name}: first stage not balanced at its offset "
                            f"(o1a {f['o1a']:.4f} V, o1b {f['o1b']:.4f} V)")
    sr.run(pair_deck(header, own, name, rload, f), folder, f"{name}_pair")
    d = sr.read_columns(Path(folder) / "pair.txt", 2)
    return fit_pair(d[:, 0], d[:, 1], vos)


# ---------------------------------------------------------------- comparator

def cmp_deck(header, own):
    return f"""model bench: comparator and flip-flop at 1 mV
{header}{leaves(own)}.options method=gear reltol=1e-4
.param tck0=10n
Vdd vdd 0 {{vdd}}
Vck nck 0 PULSE(0 {{vdd}} {{tck0 - 50p}} 100p 100p {T / 2 - 100e-12:.4e} {T:.4e})
Rck nck ck 50
Cpck ck 0 1p
xclk ck clk vdd 0 qct_clk
* +-1 mV about vcm, the sign alternating every period while the comparator resets
Bdv ndv 0 V = 1m * (1 - 2 * (floor((time - {{tck0}} + 0.4*{T:.4e}) / {T:.4e}) - 2*floor((time - {{tck0}} + 0.4*{T:.4e}) / (2*{T:.4e}))))
Vcm ncm 0 {{vcm}}
Eip sp ncm ndv 0 0.5
Ein sn ncm ndv 0 -0.5
Rip sp inp 5.2k
Rin sn inn 5.2k
xcmp inp inn clk c cb vdd 0 qct_cmp
xff c clk q qb vdd 0 qct_ff
Vrp nrp 0 {{vrefp}}
Rrp nrp vrefp 50
Vrn nrn 0 {{vrefn}}
Rrn nrn vrefn 50
Cpvrp vrefp 0 100p
Cpvrn vrefn 0 100p
xd1 q qb vrefp vrefn v1p v1n vdd 0 qct_dac
xd2 qb q vrefp vrefn v2p v2n vdd 0 qct_dac
xd3 qb q vrefp vrefn v3p v3n vdd 0 qct_dac
R1p v1p ncm 5.6k
R1n v1n ncm 5.6k
R2p v2p ncm 33k
R2n v2n ncm 33k
R3p v3p ncm 34k
R3n v3n ncm 34k
xob q out outb vdd 0 qct_obuf
Cout out 0 1p
Coutb outb 0 1p
.ic v(c)=0 v(cb)={{vdd}} v(xff.s)=0 v(xff.m)={{vdd}}
.control
tran 5p 120n 0 20p
* the fourth period: ck rising, clk net rising, decision
meas tran tck when v(ck)=0.5*v(vdd) rise=4
meas tran tclk when v(clk)=0.5*v(vdd) rise=4
meas tran tq when v(c)=0.5*v(vdd) cross=1 from=$&tclk
meas tran tqb when v(cb)=0.5*v(vdd) cross=1 from=$&tclk
let tsamp = tclk - tck
let tdec = tq - tclk
if tqb - tclk lt tdec
  let tdec = tqb - tclk
end
echo "tsamp = $&tsamp"
echo "tdec = $&tdec"
.endc
.end
"""


def comparator(header, folder, own):
    f = sr.figures(sr.run(cmp_deck(header, own), folder, "cmp"), ["tsamp", "tdec"])
    for k, v in f.items():
        if not (0 < v < T / 2):
            raise sr.SpiceError(f"comparator: {k} = {v:.4g} s lies outside 0 .. T/2")
    return f


# ---------------------------------------------------------------- noise

def bench_deck(name, header, own, params):
    """benches/NAME.sp with this corner's header and PARAMS in place of its
    own model and parameter lines (and of its leaf cells under signoff)."""
    text = (sr.ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    out = [text[0], header.rstrip("\n")]
    out += [f".param {k}={v:g}" for k, v in params.items()]
    leaf = re.compile(r"\.include\s+ip/(%s)\.sp" % "|".join(LEAVES))
    for line in text[1:]:
        low = line.strip().lower()
        if low.startswith(".lib") or low.startswith(".param"):
            continue
        if not own and leaf.match(low):
            continue
        out.append(line)
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- DAC delays

# the model's slice delays and the dacdelay record's figures. A rise is the
# bit going to +1, which takes the model's v1, v2 and v0 from -1 to +1
# whatever sign each slice's output steps by in volts (int2's and the direct
# path's slices are driven by qb)
DELAYS = (("tdac1r", "dac1_rise"), ("tdac1f", "dac1_fall"),
          ("tdac2r", "dac2_rise"), ("tdac2f", "dac2_fall"),
          ("tdac0r", "dac0_rise"), ("tdac0f", "dac0_fall"))
SLICES = (("int1", "tdac1r", "tdac1f"), ("int2", "tdac2r", "tdac2f"),
          ("direct path", "tdac0r", "tdac0f"))


def read_dac_delays(path, vdd):
    """The model's six slice delays (s after the falling edge of ck) from the
    dacdelay deck's wrdata file."""
    sys.path.insert(0, str(sr.ROOT / "benches"))
    import dacdelay_post
    try:
        t, vecs = bitwave.read_wrdata(str(path), len(dacdelay_post.COLUMNS))
        f = dacdelay_post.measure(t, dict(zip(dacdelay_post.COLUMNS, vecs)), vdd)
    except ValueError as exc:
        raise sr.SpiceError(f"dacdelay: {exc}") from None
    out = {}
    for name, key in DELAYS:
        v = f.get(key)
        if not isinstance(v, float) or not (0 < v < T / 2):
            raise sr.SpiceError(f"dacdelay: {key} = {v!r} s lies outside 0 .. T/2")
        out[name] = v
    return out


def dac_delays(header, folder, own, trimset, vdd):
    deck = bench_deck("dacdelay", header, own, {"trimset": trimset, "din": 0, "amp": 0, "fin": 1,
                                               "resonator": 1})
    sr.run(deck, folder, "dacdelay")
    return read_dac_delays(Path(folder) / "waves.txt", vdd)


# ---------------------------------------------------------------- resonance

def rg_for(f0, c1, r21, c2):
    """The model's Rg that puts its resonance at f0 (Hz): w0^2 = 1/(Rg C1 R21 C2)."""
    for name, v in (("f0", f0), ("c1", c1), ("r21", r21), ("c2", c2)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise sr.SpiceError(f"resonance: {name} = {v!r} must be a positive number")
    return 1.0 / ((2 * math.pi * f0) ** 2 * c1 * r21 * c2)


def model_transfer(p, f):
    """x2/u of the model's equations (model/qct_model.sv) linearised about
    their balanced state, the DACs static as in benches/f0.sp: states w1, e1,
    w2, e2."""
    wp1 = 2 * math.pi * p["gbw1"] / p["a01"]
    wp2 = 2 * math.pi * p["gbw2"] / p["a02"]
    gin, gd1, g21, gd2 = 1 / p["rin1"], 1 / p["rd1"], 1 / p["r21"], 1 / p["rd2"]
    gg = 1 / p["rg"] if p.get("rg", 0.0) > 0 else 0.0
    k1, k2 = 1 / (p["c1"] + p["cp1"]), 1 / (p["c2"] + p["cp2"])
    c1, c2 = p["c1"], p["c2"]
    a = np.array([
        [-wp1, wp1 * p["a01"], 0.0, 0.0],
        [k1 * c1 * wp1, -k1 * (gin + gd1 + gg + c1 * wp1 * p["a01"]), -k1 * gg, 0.0],
        [0.0, 0.0, -wp2, wp2 * p["a02"]],
        [k2 * g21, 0.0, k2 * c2 * wp2, -k2 * (g21 + gd2 + c2 * wp2 * p["a02"])]])
    b = np.array([0.0, k1 * gin, 0.0, 0.0])
    s = 2j * math.pi * np.asarray(f, dtype=float)
    x = np.linalg.solve(s[:, None, None] * np.eye(4) - a, np.tile(b, (len(s), 1))[:, :, None])
    return x[:, 2, 0]


def model_resonance(p):
    """f0 of the model's own equations over the f0 bench's sweep (400 points
    a decade, 10 kHz to 10 MHz), read with its sign as benches/f0_post.py
    reads the transistors'."""
    sys.path.insert(0, str(sr.ROOT / "benches"))
    import f0_post
    f = np.logspace(4, 7, 1201)
    try:
        f0 = f0_post.signed(f, model_transfer(p, f))
    except ValueError as exc:
        raise sr.SpiceError(f"the model's resonance: {exc}") from None
    return f0


def resonance(header, folder, own, trimset):
    """f0 in Hz of int1 and int2 through Rg (benches/f0.sp, resonator on) at
    the corner under test."""
    sys.path.insert(0, str(sr.ROOT / "benches"))
    import f0_post
    sub = Path(folder) / "f0"
    sr.run(bench_deck("f0", header, own, {"trimset": trimset, "resonator": 1}), sub, "f0")
    try:
        f, _, h = f0_post.read(str(sub / "f0.txt"))
        f0 = f0_post.signed(f, h)
    except ValueError as exc:
        raise sr.SpiceError(f"f0: {exc}") from None
    if not f0 > 0:
        raise sr.SpiceError(f"f0: {f0 / 1e3:.3f} kHz, no resonance of the right sign")
    return f0


def noise_deck(header, own, trimset):
    return bench_deck("noise", header, own, {"trimset": trimset})


def noise(header, folder, own, trimset):
    sys.path.insert(0, str(sr.ROOT / "benches"))
    import noise_post
    log = sr.run(noise_deck(header, own, trimset), folder, "noise")
    names, data = noise_post.read_raw(str(Path(folder) / "noise1.raw"))
    parts, whole, spectrum = noise_post.split(names, data, BAND)
    th = sum(p[0] for p in parts.values())
    fl = sum(p[1] for p in parts.values())
    if not (np.isfinite(th) and np.isfinite(fl) and th > 0 and fl >= 0):
        raise sr.SpiceError("noise: in-band powers are not finite and positive")
    m = re.search(r"^inoise_total\s*=\s*(\S+)", log, re.M)
    if not m or abs(math.sqrt(whole) / float(m.group(1)) - 1) > 0.02:
        raise sr.SpiceError("noise: the device sum disagrees with ngspice's inoise_total")
    return densities(th, fl) + (th, fl)


def densities(th, fl, band=BAND):
    """White density (V^2/Hz) and flicker coefficient (V^2, density sf/f) that
    give in-band powers th and fl over the band."""
    return th / (band[1] - band[0]), fl / math.log(band[1] / band[0])


# ---------------------------------------------------------------- the model

def compile_model(folder):
    exe = Path(folder) / "model.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(exe), str(sr.ROOT / "model" / "qct_model.sv"),
           str(sr.ROOT / "model" / "qct_model_tb.sv")]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        raise sr.SpiceError("iverilog: " + p.stderr.strip())
    return exe


def run_model(exe, folder, params, name, cycles=CYCLES, amp=AMP, dc=0.0, skip=SKIP, fin=FIN):
    out = Path(folder) / f"{name}.txt"
    args = [f"+{k}={v:.9g}" if isinstance(v, float) else f"+{k}={v}" for k, v in params.items()]
    args += [f"+amp={amp}", f"+dc={dc}", f"+fin={fin}", f"+skip={skip}", f"+cycles={cycles}",
             f"+out={out}"]
    p = subprocess.run(["vvp", "-n", str(exe)] + args, capture_output=True, text=True,
                       timeout=3600)
    if p.returncode != 0 or f"cycles = {cycles}" not in p.stdout:
        raise sr.SpiceError(f"model run {name} did not finish: {p.stdout[-300:]} {p.stderr[-300:]}")
    (Path(folder) / f"{name}.log").write_text(p.stdout)
    return sndr.read_bits(out)


def read_errs(path, cycles):
    """The last CYCLES rows of a model run's +errs file: the mean input, eps1
    and eps2 of each clock period (model/qct_model.sv)."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (ValueError, OSError) as exc:
        raise sr.SpiceError(f"{path}: {exc}") from None
    if rows.shape[1:] != (3,) or len(rows) < cycles + 1:
        raise sr.SpiceError(f"{path}: {rows.shape} where over {cycles} rows of 3 were expected")
    rows = rows[-cycles:]
    if not np.all(np.isfinite(rows)):
        raise sr.SpiceError(f"{path}: a row is not a number")
    return rows


def circuit_h3(rows, fin, rc1, fs=1.0 / T):
    """The circuit's third harmonic against the input, as power ratios, from
    one record of (mean input, eps1, eps2) rows: int1 alone, int2 alone
    (eps2 is in x1 volts, so it is referred to the input through the first
    integrator, times j 2 pi f Rin1 C1) and the two together. The tone must
    be coherent with the record (a whole number of periods); a periodic Hann
    window then scales the tone and its harmonic alike, and keeps the slow
    drift of the errors (flicker, settling) out of the harmonic's bin."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or len(rows) < 16:
        raise ValueError(f"rows of (u, eps1, eps2) expected, got {rows.shape}")
    if not np.all(np.isfinite(rows)):
        raise ValueError("a row is not a number")
    if not (rc1 > 0 and math.isfinite(rc1)):
        raise ValueError(f"Rin1 C1 of {rc1} s")
    n = len(rows)
    kin = fin * n / fs
    if abs(kin - round(kin)) > 1e-6 or round(kin) < 1 or 3 * round(kin) >= n // 2:
        raise ValueError(f"{fin} Hz is not coherent with {n} samples at {fs} Hz")
    kin = int(round(kin))
    t = np.arange(n)
    w = 0.5 - 0.5 * np.cos(2 * math.pi * t / n)

    def phasor(x, k):
        return complex(np.sum(w * x * np.exp(-2j * math.pi * k * t / n))) * 4.0 / n

    u = phasor(rows[:, 0], kin)
    if abs(u) == 0.0:
        raise ValueError("the record holds no input tone")
    e1 = phasor(rows[:, 1], 3 * kin)
    e2 = phasor(rows[:, 2], 3 * kin) * 2j * math.pi * (3 * fin) * rc1
    return {"int1": abs(e1) ** 2 / abs(u) ** 2, "int2": abs(e2) ** 2 / abs(u) ** 2,
            "circuit": abs(e1 + e2) ** 2 / abs(u) ** 2}


def peaks(text):
    """The largest virtual-ground excursions that a model run printed."""
    found = {}
    for k in ("e1", "e2"):
        m = re.search(rf"^peak {k} = (\S+)$", text, re.M)
        if not m:
            raise sr.SpiceError(f"model run printed no peak {k}")
        found[k] = float(m.group(1))
        if not (math.isfinite(found[k]) and found[k] > 0):
            raise sr.SpiceError(f"model run: peak {k} is {m.group(1)}")
    return found


def integrating_c(rc, r, rd, gbw):
    """The model's integrating capacitor from the RC that a step response
    reads. While the output ramps, the OTA holds its virtual ground r/wu off
    zero and the resistors lose that current, so the step sees
    C + (1/r + 1/rd)/wu; the model's own OTA adds it back."""
    c = rc / r - (1.0 / r + 1.0 / rd) / (2 * math.pi * gbw)
    if not c > 0:
        raise sr.SpiceError(f"RC {rc:.4g} s is too short for an OTA of {gbw:.4g} Hz")
    return c


def parameters(header, folder, own, code1, code2, vref, vdd, trimset):
    """The model's parameters at the corner under test, in the resonator mode:
    its Rg puts the model's resonance where the transistors' is."""
    rc, ratio, lags = integrators(header, folder, own, code1, code2, vref)
    g2, vd0 = summing(header, folder, own)
    o1 = ota(header, folder, own, "qct_ota1", "qct_cmfb1", 21.9e3)
    o2 = ota(header, folder, own, "qct_ota", "qct_cmfb", 40e3)
    c = comparator(header, folder, own)
    d = dac_delays(header, folder, own, trimset, vdd)
    for label, rise, fall in SLICES:
        print(f"dac delay, {label}: rise {d[rise] * 1e12:.2f} ps, fall {d[fall] * 1e12:.2f} ps, "
              f"rise - fall {(d[rise] - d[fall]) * 1e12:+.2f} ps")
    sw, sf, th, fl = noise(header, folder, own, trimset)
    k3 = input_path(header, folder)
    print(f"input path: Rin1 arm cubic {k3:.4g} /V2, third harmonic "
          f"{h3_dbc(k3, AMP * 0.25):.1f} dBc at -6 dBFS")
    rin1, r21, rsum = 5.6e3, 21.9e3, 40e3
    rd1, rd2 = rin1 / ratio[0], r21 / ratio[1]
    c1 = integrating_c(rc[0], rin1, rd1, o1["gbw"])
    c2 = integrating_c(rc[1], r21, rd2, o2["gbw"])
    cp1 = virtual_ground_c(lags[0], rin1, rd1, c1, o1["a0"], o1["gbw"], o1["vsat"])
    cp2 = virtual_ground_c(lags[1], r21, rd2, c2, o2["a0"], o2["gbw"], o2["vsat"])
    print(f"step lag: int1 {lags[0] * 1e9:.3f} ns, int2 {lags[1] * 1e9:.3f} ns")
    p = {
        "rin1": rin1, "c1": c1, "cp1": cp1, "k3": k3, "rd1": rd1, "vd1": vref,
        "a01": o1["a0"], "vl1": o1["vl"], "vsat1": o1["vsat"], "gbw1": o1["gbw"], "vos1": o1["vos"],
        "r21": r21, "c2": c2, "cp2": cp2, "rd2": rd2, "vd2": vref,
        "a02": o2["a0"], "vl2": o2["vl"], "vsat2": o2["vsat"], "gbw2": o2["gbw"], "vos2": o2["vos"],
        "ra": rsum * (1 - g2), "rb": rsum * g2, "vd0": vd0,
        "tsamp": c["tsamp"], "tcmp0": c["tdec"], **d,
        "sw": sw, "sf": sf,
    }
    # Rg from the steps' RC, not from c1 and c2: above its own pole an OTA's
    # virtual ground moves with its output's slope, which adds 3 to 5 % to
    # each integrating capacitor at f0 (integrating_c)
    f0 = resonance(header, folder, own, trimset)
    p["rg"] = rg_for(f0, rc[0] / rin1, r21, rc[1] / r21)
    fm = model_resonance(p)
    print(f"resonance: transistors {f0 / 1e3:.3f} kHz (benches/f0.sp), model {fm / 1e3:.3f} kHz "
          f"({(fm / f0 - 1) * 100:+.2f} %) with rg {p['rg'] / 1e6:.4f} Mohm")
    print(f"resonance_khz = {f0 / 1e3:.3f}")
    print(f"model_resonance_khz = {fm / 1e3:.3f}")
    if abs(fm / f0 - 1) > 0.01:
        raise sr.SpiceError(f"the model's resonance, {fm / 1e3:.3f} kHz, lies more than 1 % from "
                            f"the transistors' {f0 / 1e3:.3f} kHz")
    return p, th, fl


def main():
    # below the transistor sine in the CPU's queue: signoff starts this bench beside
    # the sine, which sets CI's length, so this one leaves it most of a core
    os.nice(10)
    ap = argparse.ArgumentParser(
        description="Gives the real-number model its parameters from short transistor runs at "
                    "the corner under test, its Rg from the transistors' resonance "
                    "(benches/f0.sp), then runs it in Icarus with a -6 dBFS tone at "
                    "87.890625 kHz: in the resonator mode four seeded records with noise and one "
                    "without, and the textbook loop (Rg off) with the same four seeds. It prints "
                    "sndr_db, quantisation_db, h2_dbc, h3_dbc and h3_circuit_dbc of the "
                    "resonator mode and sndr_textbook_db. The DAC "
                    "slices' delays by direction come from benches/dacdelay.sp, the whole "
                    "modulator at a zero input. Under signoff "
                    "(signoff sim signoff/quillct.toml model) it takes signoff's netlists and "
                    "corner. Outside signoff it uses the leaf cells in ip/ at --corner and works "
                    "in build/model/CORNER.")
    ap.add_argument("--corner", default="tt", help="outside signoff: tt, ss or ff (default %(default)s)")
    ap.add_argument("--cycles", type=int, default=CYCLES,
                    help="cycles of each record after settling (default %(default)s)")
    a = ap.parse_args()
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        trimset = int(float(os.environ["SIGNOFF_TRIMSET"]))
        header = sr.signoff_header()
        vref = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        own = False
    else:
        folder = sr.ROOT / "build" / "model" / a.corner
        proc, res, cap = {"tt": ("tt", "typ", "typ"), "ss": ("ss", "wcs", "wcs"),
                          "ff": ("ff", "bcs", "bcs")}[a.corner]
        trimset = {"tt": 0, "ss": 1, "ff": 2}[a.corner]
        vdd = 1.2
        header = sr.corner_header(proc, res, cap, vdd=vdd, params={"vcm": 0.6, "vrefp": 0.85,
                                                                   "vrefn": 0.35})
        vref = 0.5
        own = True
    folder.mkdir(parents=True, exist_ok=True)
    table = trim.read_table(sr.ROOT / "benches" / "trim.inc")
    if trimset not in table:
        raise ValueError(f"trimset {trimset} is not in benches/trim.inc")
    code1, code2 = table[trimset]

    p, th, fl = parameters(header, folder, own, code1, code2, vref, vdd, trimset)
    for k, v in p.items():
        print(f"parameter {k} = {v:.6g}")
    (folder / "parameters.txt").write_text("".join(f"+{k}={v:.9g}\n" for k, v in p.items()))
    print(f"noise: .noise estimate, input-referred, {math.sqrt(th) * 1e6:.2f} uV thermal and "
          f"{math.sqrt(fl) * 1e6:.2f} uV flicker in band, injected as seeded noise of that density")

    # the nine records run side by side, each one single-threaded vvp: the
    # resonator mode without noise and with each seed, and the textbook loop
    # (rg 0) with the same seeds
    exe = compile_model(folder)
    runs = [(dict(p, sw=0.0, sf=0.0), "bits_quiet")]
    runs += [(dict(p, seed=s, errs=str(folder / f"errs_{s}.txt")), f"bits_{s}") for s in SEEDS]
    runs += [(dict(p, seed=s, rg=0.0), f"bits_textbook_{s}") for s in SEEDS]
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = [pool.submit(run_model, exe, folder, params, name, a.cycles) for params, name in runs]
        bits = [j.result() for j in jobs]
    q = sndr.averaged_parts(bits[:1], FIN)
    recs = bits[1:1 + len(SEEDS)]
    text = bits[1 + len(SEEDS):]
    for s, b, t in zip(SEEDS, recs, text):
        print(f"seed {s}: sndr_db {sndr.sndr_db(b, FIN):.3f}")
        print(f"textbook loop, seed {s}: sndr_db {sndr.sndr_db(t, FIN):.3f}")
    m = sndr.averaged_parts(recs, FIN)
    mt = sndr.averaged_parts(text, FIN)
    e = [peaks((folder / f"{name}.log").read_text()) for _, name in runs[1:1 + len(SEEDS)]]
    print(f"virtual grounds, largest excursion over the seeds: e1 {max(x['e1'] for x in e) * 1e3:.3f} mV, "
          f"e2 {max(x['e2'] for x in e) * 1e3:.3f} mV")
    # the circuit's own third harmonic, mean power over the seeds
    h = [circuit_h3(read_errs(folder / f"errs_{s}.txt", a.cycles), FIN, p["rin1"] * p["c1"])
         for s in SEEDS]
    dist = {k: 10 * math.log10(np.mean([x[k] for x in h])) for k in ("int1", "int2", "circuit")}
    print(f"distortion: the circuit's third harmonic, referred to the input from the model's "
          f"integrator errors: int1 {dist['int1']:.2f} dBc, int2 {dist['int2']:.2f} dBc")
    print(f"quantisation_db = {q['sndr_db']:.4f}")
    print(f"h3_circuit_dbc = {dist['circuit']:.3f}")
    print(f"h2_dbc = {m['h2_dbc']:.3f}")
    print(f"h3_dbc = {m['h3_dbc']:.3f}")
    print(f"sndr_textbook_db = {mt['sndr_db']:.4f}")
    print(f"sndr_db = {m['sndr_db']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (sr.SpiceError, sndr.SndrError, ValueError, OSError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
