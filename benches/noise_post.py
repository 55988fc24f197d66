#!/usr/bin/env python3
"""Post script of the noise bench: in-band input-referred noise from ngspice's noise1 plot."""
import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

FLICKER = ("_flicker", "_1overf", "1/f noise")


def read_raw(path):
    """Ascii raw file of one real plot: names and an array [points, vars]."""
    text = Path(path).read_text()
    head, sep, body = text.partition("\nValues:\n")
    if not sep:
        raise ValueError(f"{path}: no Values section")
    nvar = int(re.search(r"^No\. Variables:\s*(\d+)", head, re.M).group(1))
    npts = int(re.search(r"^No\. Points:\s*(\d+)", head, re.M).group(1))
    var = head.split("\nVariables:\n", 1)[1].splitlines()
    names = [line.split("\t")[2] for line in var[:nvar]]
    vals = []
    for line in body.splitlines():
        parts = line.split()
        if parts:
            vals.append(float(parts[-1]))
    if len(vals) != nvar * npts:
        raise ValueError(f"{path}: {len(vals)} values, {nvar * npts} expected")
    return names, np.array(vals).reshape(npts, nvar)


def instance(name):
    """Instance path of a noise source: n.xi1.xota.xm1a.nsg13_lv_nmos gives
    xi1.xota.xm1a, r.xi1.xcfp1.r1 gives xi1.xcfp1."""
    parts = name.split(".")
    if len(parts) > 2 and parts[0] in ("n", "r"):
        parts = parts[1:-1]
    return ".".join(parts)


def blocks(parts):
    """Powers summed by block, largest first: the cell instance two levels
    down (xi1.xota), the resistor arms of an integrator by name (xi1.xri for
    Rin1 and R21, xi1.xrd for the DAC arms), and the bench's own parts."""
    out = defaultdict(lambda: [0.0, 0.0])
    for name, (t, f_) in parts.items():
        path = instance(name).split(".")
        if len(path) >= 3:
            key = ".".join(path[:2])
        elif len(path) == 2:
            key = f"{path[0]}.{path[1][:3]}"
        else:
            key = "bench"
        out[key][0] += t
        out[key][1] += f_
    return sorted(((k, tuple(v)) for k, v in out.items()), key=lambda kv: -sum(kv[1]))


def integrate(f, psd, lo=None, hi=None):
    """Power from lo to hi (default: the whole sweep; psd in V^2/Hz), each
    interval taken as a power law between its end points, which is exact for
    white and 1/f noise."""
    lo = f[0] if lo is None else lo
    hi = f[-1] if hi is None else hi
    if lo < f[0] * (1 - 1e-9) or hi > f[-1] * (1 + 1e-9) or lo >= hi:
        raise ValueError(f"band {lo:g}..{hi:g} Hz outside the sweep {f[0]:g}..{f[-1]:g} Hz")
    total = 0.0
    for a, b, pa, pb in zip(f[:-1], f[1:], psd[:-1], psd[1:]):
        x0, x1 = max(a, lo), min(b, hi)
        if x1 <= x0:
            continue
        if pa <= 0 or pb <= 0:
            slope = (pb - pa) / (b - a)
            total += (pa + slope * ((x0 + x1) / 2 - a)) * (x1 - x0)
            continue
        n = np.log(pb / pa) / np.log(b / a)
        if abs(n + 1) < 1e-9:
            total += pa * a * np.log(x1 / x0)
        elif abs(n) > 40:
            total += 0.5 * (pa + pb) * (x1 - x0)
        else:
            total += pa * a / (n + 1) * ((x1 / a) ** (n + 1) - (x0 / a) ** (n + 1))
    return float(total)


def split(names, data, band):
    """Input-referred power of each device over the band, thermal and flicker
    apart: {device: (thermal V^2, flicker V^2)}; also the input noise power
    over the whole sweep, device by device and from inoise_spectrum."""
    col = defaultdict(list)
    for k, n in enumerate(names):
        col[n].append(k)
    for need in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if need not in col:
            raise ValueError(f"no {need} in the noise plot")
    f = data[:, col["frequency"][0]]
    if len(f) < 10 or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequency sweep missing, short or not rising")
    ins = data[:, col["inoise_spectrum"][0]]
    ons = data[:, col["onoise_spectrum"][0]]
    if np.any(ons <= 0):
        raise ValueError("onoise_spectrum is zero: no gain from the input")
    ref = (ins / ons) ** 2

    noise = [n for n in col if n.startswith("onoise_") and n != "onoise_spectrum"]
    devices = [n for n in noise if any(m.startswith(n + "_") for m in noise)]
    kinds = {}
    for d in devices:
        comps = [n for n in noise if n.startswith(d + "_") and not any(
            n.startswith(e + "_") and len(e) > len(d) for e in devices)]
        for n in comps:
            cols = col[n]
            if n.endswith(FLICKER):
                kinds.update({k: (d, "flicker") for k in cols})
            elif len(cols) == 2 and all(data[:, k].any() for k in cols):
                # one name twice: the one that falls faster is flicker
                tilt = [data[0, k] / data[-1, k] for k in cols]
                steep = int(np.argmax(tilt))
                for j, k in enumerate(cols):
                    flick = j == steep and tilt[j] > 1.5 * min(tilt)
                    kinds[k] = (d, "flicker" if flick else "thermal")
            else:
                kinds.update({k: (d, "thermal") for k in cols})
    for n in noise:
        if n not in devices and not any(k in kinds for k in col[n]):
            kinds.update({k: (n, "thermal") for k in col[n]})

    parts = defaultdict(lambda: [0.0, 0.0])
    whole = 0.0
    for k, (d, kind) in kinds.items():
        psd = data[:, k] ** 2 * ref
        parts[d[len("onoise_"):]][kind == "flicker"] += integrate(f, psd, *band)
        whole += integrate(f, psd)
    return {d: tuple(v) for d, v in parts.items()}, whole, integrate(f, ins ** 2)


def main():
    ap = argparse.ArgumentParser(
        description="Reads the ascii raw file of the noise bench's noise1 plot and the deck's "
                    "log, refers each device's output noise to the input and prints inband_uv, "
                    "thermal_uv and flicker_uv over the band, with the three largest "
                    "contributors and each block's share. It fails if the device sum or "
                    "inoise_spectrum over the whole sweep differs from ngspice's inoise_total "
                    "by more than 2 %.")
    here = os.environ.get("SIGNOFF_DIR", ".")
    ap.add_argument("--raw", default=os.path.join(here, "noise1.raw"),
                    help="ascii raw file of the noise1 plot (default $SIGNOFF_DIR/noise1.raw, else ./noise1.raw)")
    ap.add_argument("--log", default=os.path.join(here, "run.log"),
                    help="the deck's log, with inoise_total (default $SIGNOFF_DIR/run.log, else ./run.log)")
    ap.add_argument("--band", nargs=2, type=float, default=(1.8e3, 312.5e3),
                    help="band edges, Hz (default 1800 312500)")
    a = ap.parse_args()
    names, data = read_raw(a.raw)
    parts, whole, spectrum = split(names, data, a.band)
    m = re.search(r"^inoise_total\s*=\s*(\S+)", Path(a.log).read_text(), re.M)
    if not m:
        raise ValueError(f"{a.log}: no inoise_total")
    ngspice = float(m.group(1))
    for name, value in (("the device sum", whole), ("inoise_spectrum", spectrum)):
        if abs(np.sqrt(value) / ngspice - 1) > 0.02:
            raise ValueError(f"over the sweep, {name} gives {np.sqrt(value)*1e6:.3f} uV "
                             f"against ngspice's inoise_total {ngspice*1e6:.3f} uV")
    th = sum(p[0] for p in parts.values())
    fl = sum(p[1] for p in parts.values())
    if not all(np.isfinite(v) and v >= 0 for v in (th, fl, whole, spectrum)):
        raise ValueError("a noise power came out negative or not finite")
    top = sorted(parts.items(), key=lambda kv: -(kv[1][0] + kv[1][1]))[:3]
    top = [(instance(name), v) for name, v in top]
    print(f"noise: .noise estimate, input-referred differential, "
          f"{a.band[0]/1e3:g} to {a.band[1]/1e3:g} kHz")
    for k, (name, (t, f_)) in enumerate(top, 1):
        print(f"contributor {k}: {name} {np.sqrt(t + f_)*1e6:.2f} uV "
              f"(thermal {np.sqrt(t)*1e6:.2f}, flicker {np.sqrt(f_)*1e6:.2f})")
    for name, (t, f_) in blocks(parts):
        print(f"block {name}: {np.sqrt(t + f_)*1e6:.2f} uV "
              f"(thermal {np.sqrt(t)*1e6:.2f}, flicker {np.sqrt(f_)*1e6:.2f})")
    print(f"inband_uv = {np.sqrt(th + fl)*1e6:.4f}")
    print(f"thermal_uv = {np.sqrt(th)*1e6:.4f}")
    print(f"flicker_uv = {np.sqrt(fl)*1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, AttributeError, IndexError) as exc:
        print(f"noise_post: {exc}", file=sys.stderr)
        sys.exit(1)
