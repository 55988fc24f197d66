#!/usr/bin/env python3
"""Datasheet plots from signoff sim runs under build/plots (make plots)."""
import argparse
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches"))
import loopresp  # noqa: E402
import model_bench  # noqa: E402
import noise_post  # noqa: E402
import sndr  # noqa: E402
import spicerun  # noqa: E402

CONFIG = "signoff/quillct.toml"
BUILD = ROOT / "build" / "plots"
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
BENCHES = ("model", "impulse", "noise")
GENERATOR = "tools/plots.py"

# -6.02 dBFS is the bench's own amplitude of 0.5, so seed 11 there must
# reproduce the bench's seed 11 figure exactly
LEVELS = (-80.0, -70.0, -60.0, -50.0, -40.0, -30.0, -20.0, -12.0, 20 * math.log10(0.5),
          -3.0, -2.0, -1.0)
LEVEL_SEED = 11
BENCH_AMP = model_bench.AMP
FIN = model_bench.FIN
CYCLES = model_bench.CYCLES
SKIP = model_bench.SKIP
SEEDS = model_bench.SEEDS
BAND = model_bench.BAND
FS = sndr.FS

# what tools/model_bench.py writes into parameters.txt
PARAMETERS = ("rin1", "c1", "cp1", "k3", "rd1", "vd1", "a01", "vl1", "vsat1", "gbw1", "vos1",
              "r21", "c2", "cp2", "rd2", "vd2", "a02", "vl2", "vsat2", "gbw2", "vos2", "ra", "rb",
              "vd0", "tsamp", "tcmp0", "tdac1r", "tdac1f", "tdac2r", "tdac2f", "tdac0r", "tdac0f",
              "sw", "sf", "rg")
# the two modes of the level sweep: the model's own Rg (mode high) and none
MODES = ("resonator", "textbook")

NUMBER = r"[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?"
LOOP_PREFIX = "loop response l[1..6]:"
LOOP_LINE = re.compile(r"loop response l\[1\.\.6\]:((?:\s+%s){6})\s+\(fitted gain (%s)\)"
                       % (NUMBER, NUMBER))
OUTPUT = threading.Lock()


class PlotError(RuntimeError):
    """A run, file or figure that the plots cannot use."""


# figures from the runs' logs

def number(text, what):
    if not re.fullmatch(NUMBER, text.strip()):
        raise PlotError(f"{what}: {text.strip()!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise PlotError(f"{what}: {text.strip()!r} is not finite")
    return value


def figure(text, name, where):
    """The one line 'NAME = value' of a log."""
    lines = [line for line in text.splitlines() if re.match(r"\s*%s\s*=" % re.escape(name), line)]
    if len(lines) != 1:
        raise PlotError(f"{where}: {len(lines)} lines '{name} = ...', one expected")
    return number(lines[0].split("=", 1)[1], f"{where}: {name}")


def seed_figure(text, seed, where, mode="resonator"):
    """The model bench's figure of one seed, 'seed N: sndr_db value', or
    'textbook loop, seed N: sndr_db value' for the textbook loop."""
    if mode not in MODES:
        raise PlotError(f"{where}: no mode {mode!r}")
    prefix = ("textbook loop, " if mode == "textbook" else "") + f"seed {seed}: sndr_db"
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]
    if len(lines) != 1:
        raise PlotError(f"{where}: {len(lines)} lines '{prefix} ...', one expected")
    return number(lines[0][len(prefix):], f"{where}: seed {seed}")


def model_figures(logs):
    """model.sndr_db of each corner from its command.log text."""
    return {corner: figure(text, "sndr_db", f"model {corner}") for corner, text in logs.items()}


def worst_corner(figures, corners=CORNERS):
    """The corner with the lowest model.sndr_db; every corner must have a
    finite figure. A tie goes to the corner listed first."""
    worst = None
    for corner in corners:
        if corner not in figures:
            raise PlotError(f"no model.sndr_db for corner {corner}")
        value = figures[corner]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PlotError(f"model.sndr_db of corner {corner} is {value!r}")
        if worst is None or value < figures[worst]:
            worst = corner
    if worst is None:
        raise PlotError("no corners given")
    return worst


def loop_line(text, where):
    """l[1..6] and the fitted gain from tools/impulse.py's line."""
    lines = [line for line in text.splitlines() if line.strip().startswith(LOOP_PREFIX)]
    if len(lines) != 1:
        raise PlotError(f"{where}: {len(lines)} lines '{LOOP_PREFIX} ...', one expected")
    m = LOOP_LINE.fullmatch(lines[0].strip())
    if not m:
        raise PlotError(f"{where}: garbled line {lines[0].strip()!r}")
    values = [number(v, f"{where}: l[n]") for v in m.group(1).split()]
    gain = number(m.group(2), f"{where}: fitted gain")
    if gain <= 0:
        raise PlotError(f"{where}: fitted gain {gain} is not positive")
    return np.array(values), gain


def check_loop(l, gain, err_pct, where):
    """The printed gain and error must follow from the printed l[1..6]
    (rounded to four places), so that no value was misread."""
    g, err = loopresp.fit(l)
    if abs(g / gain - 1) > 2e-3 or abs(err - err_pct) > 0.05:
        raise PlotError(f"{where}: l[1..6] give gain {g:.4f} and {err:.4f} %, "
                        f"the bench printed {gain:.4f} and {err_pct:.4f} %")
    return g


def read_parameters(text, where):
    """The model's plusargs (+name=value a line) as floats."""
    out = {}
    for k, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        m = re.fullmatch(r"\+(\w+)=(\S+)", s)
        if not m:
            raise PlotError(f"{where}:{k}: garbled line {s!r}")
        if m.group(1) in out:
            raise PlotError(f"{where}:{k}: {m.group(1)} given twice")
        out[m.group(1)] = number(m.group(2), f"{where}:{k}: {m.group(1)}")
    missing = [name for name in PARAMETERS if name not in out]
    if missing:
        raise PlotError(f"{where}: no {', '.join(missing)}")
    return out


def amplitude(dbfs):
    """Sine amplitude in FS for a level in dBFS (0 dBFS is amplitude 1)."""
    if not (math.isfinite(dbfs) and dbfs <= 0):
        raise PlotError(f"level {dbfs} dBFS is not a finite level at or below full scale")
    return 10 ** (dbfs / 20)


def spectrum_dbfs(records, fs=FS):
    """Mean Hann spectrum of +-1 records in dBFS per bin (a full-scale sine
    reads 0 dBFS at its bin), without the DC bin: frequencies and levels."""
    if not records:
        raise PlotError("no records to average")
    lengths = {len(r) for r in records}
    if len(lengths) != 1:
        raise PlotError(f"records differ in length: {sorted(lengths)}")
    records = [sndr.check_bits(r) for r in records]
    n = lengths.pop()
    p = np.mean([sndr.hann_psd(r) for r in records], axis=0)
    level = 10 * np.log10(np.maximum(p, 1e-30) / (n / 4) ** 2)
    f = np.arange(len(p)) * fs / n
    return f[1:], level[1:]


def noise_density(names, data, where):
    """Frequencies and the input-referred density in nV/rtHz of a noise1 plot."""
    for need in ("frequency", "inoise_spectrum"):
        if names.count(need) != 1:
            raise PlotError(f"{where}: {names.count(need)} columns {need}, one expected")
    f = data[:, names.index("frequency")]
    v = data[:, names.index("inoise_spectrum")]
    if len(f) < 10 or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise PlotError(f"{where}: frequency sweep missing, short or not rising")
    if not (np.all(np.isfinite(v)) and np.all(v > 0)):
        raise PlotError(f"{where}: inoise_spectrum is not finite and positive")
    return f, v * 1e9


def inband_uv(f, density_nv, band=BAND):
    """Noise in uV rms over the band from a density in nV/rtHz."""
    try:
        power = noise_post.integrate(f, (np.asarray(density_nv) * 1e-9) ** 2, *band)
    except ValueError as exc:
        raise PlotError(str(exc))
    return math.sqrt(power) * 1e6


def netlist_kind(folder):
    """What a signoff run simulated for the first integrator, from the
    netlists it wrote."""
    netlists = Path(folder) / "netlists"
    extracted = netlists / "qct_int1.spice"
    if extracted.is_file() and "extracted" in extracted.read_text().splitlines()[0]:
        return "int1 extracted from layout, other blocks schematic"
    if (netlists / "qct_int1.schematic.spice").is_file():
        return "schematic"
    raise PlotError(f"{netlists}: no netlist of qct_int1")


# runs

def run_folder(bench, corner):
    return BUILD / f"{bench}_{corner}"


def bench_folder(bench, corner):
    return run_folder(bench, corner) / "spec" / bench / corner


def read(path):
    try:
        return Path(path).read_text()
    except OSError as exc:
        raise PlotError(f"cannot read {path}: {exc.strerror}")


def relative(path):
    return str(Path(path).relative_to(ROOT))


def say(text):
    with OUTPUT:
        sys.stdout.write(text + "\n")
        sys.stdout.flush()


def simulate(signoff, bench, corner, reuse):
    """One signoff sim run, its output in build/plots/BENCH_CORNER.log and
    its exit status in .rc beside it. Returns (exit status, seconds)."""
    out = run_folder(bench, corner)
    log = BUILD / f"{bench}_{corner}.log"
    rc_file = BUILD / f"{bench}_{corner}.rc"
    if reuse and rc_file.is_file() and rc_file.read_text().strip() == "0" and out.is_dir():
        say(f"{bench} {corner}: reusing {relative(out)}")
        return 0, None
    rc_file.unlink(missing_ok=True)
    cmd = [signoff, "sim", CONFIG, bench, "--corner", corner, "--out", relative(out)]
    say(f"=== {' '.join(cmd)} (log {relative(log)})")
    start = time.monotonic()
    with open(log, "w") as handle:
        try:
            rc = subprocess.run(cmd, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
        except OSError as exc:
            handle.write(f"plots: cannot start {signoff}: {exc}\n")
            rc = 127
    seconds = time.monotonic() - start
    rc_file.write_text(f"{rc}\n")
    say(f"{bench} {corner}: signoff sim exit {rc} after {seconds:.0f} s")
    return rc, seconds


def level_run(corner, dbfs, reuse, mode="resonator"):
    """The model bench's compiled model with its parameters at one input
    level and seed, in the resonator mode or with Rg off (the textbook loop).
    Returns (bits, seconds)."""
    source = bench_folder("model", corner)
    where = relative(source / "parameters.txt")
    params = read_parameters(read(source / "parameters.txt"), where)
    exe = source / "model.vvp"
    if not exe.is_file():
        raise PlotError(f"{relative(exe)} is missing")
    if mode == "textbook":
        params = dict(params, rg=0.0)
    elif mode != "resonator":
        raise PlotError(f"no mode {mode!r}")
    folder = BUILD / f"levels_{corner}_{mode}"
    folder.mkdir(parents=True, exist_ok=True)
    name = f"bits_{dbfs:.2f}dBFS"
    out = folder / f"{name}.txt"
    if reuse and out.is_file() and out.stat().st_mtime > (source / "parameters.txt").stat().st_mtime:
        bits = sndr.read_bits(out)
        if len(bits) == CYCLES:
            return bits, None
    start = time.monotonic()
    try:
        bits = model_bench.run_model(exe, folder, dict(params, seed=LEVEL_SEED), name,
                                     amp=amplitude(dbfs))
    except (spicerun.SpiceError, sndr.SndrError, subprocess.TimeoutExpired) as exc:
        raise PlotError(f"model {corner}, {mode}, at {dbfs:.2f} dBFS: {exc}")
    seconds = time.monotonic() - start
    say(f"model {corner}, {mode}, at {dbfs:.2f} dBFS: {relative(out)} after {seconds:.0f} s")
    return bits, seconds


# data of each plot, read and checked before anything is drawn

def spectrum_data(worst, sndr_db):
    folder = bench_folder("model", worst)
    records = [sndr.read_bits(folder / f"bits_{s}.txt") for s in SEEDS]
    if any(len(r) != CYCLES for r in records):
        raise PlotError(f"{relative(folder)}: a bits file does not hold {CYCLES} cycles")
    mean = sndr.averaged_parts(records, FIN)["sndr_db"]
    if abs(mean - sndr_db) > 0.001:
        raise PlotError(f"{relative(folder)}: the seeds' files give {mean:.4f} dB, "
                        f"the bench printed sndr_db = {sndr_db:.4f}")
    f, level = spectrum_dbfs(records)
    return {"corner": worst, "sndr_db": sndr_db, "f": f, "level": level}


def level_data(corner, results, log_text, mode="resonator"):
    """SNDR at each level, with the bench's own level checked against the
    bench's figure for the same seed and mode."""
    values = []
    for dbfs in LEVELS:
        bits = results[(corner, dbfs) if mode == "resonator" else (corner, dbfs, mode)]
        if len(bits) != CYCLES:
            raise PlotError(f"model {corner} at {dbfs:.2f} dBFS: {len(bits)} cycles, {CYCLES} expected")
        values.append(sndr.sndr_db(bits, FIN))
    at_bench = values[LEVELS.index(20 * math.log10(BENCH_AMP))]
    printed = seed_figure(log_text, LEVEL_SEED, f"model {corner}", mode)
    if abs(at_bench - printed) > 0.001:
        raise PlotError(f"model {corner}: seed {LEVEL_SEED} at amplitude {BENCH_AMP} gives "
                        f"{at_bench:.3f} dB here, {printed:.3f} dB in the bench")
    return np.array(values)


def loop_data(corner):
    where = f"impulse {corner}"
    text = read(bench_folder("impulse", corner) / "command.log")
    l, gain = loop_line(text, where)
    err = figure(text, "err_pct", where)
    check_loop(l, gain, err, where)
    return {"l": l, "gain": gain, "err_pct": err}


def noise_data(corner):
    folder = bench_folder("noise", corner)
    where = f"noise {corner}"
    printed = figure(read(folder / "post.log"), "inband_uv", where)
    try:
        names, data = noise_post.read_raw(folder / "noise1.raw")
    except (OSError, ValueError, AttributeError, IndexError) as exc:
        raise PlotError(f"{where}: {relative(folder / 'noise1.raw')}: {exc}")
    f, density = noise_density(names, data, where)
    total = inband_uv(f, density)
    if abs(total / printed - 1) > 0.02:
        raise PlotError(f"{where}: the spectrum gives {total:.3f} uV in band, "
                        f"benches/noise_post.py {printed:.3f} uV")
    return {"f": f, "density": density, "inband_uv": printed}


# drawing

def describe(bench, corner):
    kind = "model with block runs" if bench == "model" else "transistors"
    return (f"signoff sim {CONFIG} {bench} --corner {corner} ({relative(run_folder(bench, corner))}), "
            f"{kind}, {netlist_kind(run_folder(bench, corner))}")


def save(figure_, name, title, runs):
    import matplotlib
    metadata = {"Title": title, "Software": f"{GENERATOR} (matplotlib {matplotlib.__version__})",
                "Source": "; ".join(runs),
                "Comment": f"generated by {GENERATOR} (make plots)"}
    path = DOC / name
    figure_.savefig(path, dpi=100, metadata=metadata)
    say(f"wrote {relative(path)} ({path.stat().st_size} bytes)")


def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    if rows == 1:
        fig, ax = plt.subplots(figsize=(6, 4), layout="constrained")
        return plt, fig, ax
    fig, axes = plt.subplots(rows, 1, figsize=(6, 4), sharex=True, layout="constrained",
                             gridspec_kw={"height_ratios": [2, 1]})
    return plt, fig, axes


def plot_spectrum(data, runs):
    plt, fig, ax = new_figure()
    ax.semilogx(data["f"], data["level"], lw=0.5, color="tab:blue")
    ax.axvline(BAND[1], color="tab:red", lw=0.8, ls="--")
    ax.text(BAND[1] * 1.1, -15, "band edge\n312.5 kHz", color="tab:red", fontsize=7, va="top")
    ax.annotate(f"{FIN / 1e3:.9g} kHz, {20 * math.log10(BENCH_AMP):.1f} dBFS", (FIN, -6.0),
                (FIN / 30, 0), fontsize=7, arrowprops={"arrowstyle": "->", "lw": 0.6})
    ax.set_xlim(data["f"][0], FS / 2)
    ax.set_ylim(-160, 10)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBFS per bin (Hann, 65,536 points)")
    ax.set_title(f"Model spectrum at {data['corner']} (worst corner), SNDR {data['sndr_db']:.2f} dB, "
                 f"{len(SEEDS)} seeds averaged")
    ax.grid(True, which="both", lw=0.3, alpha=0.5)
    save(fig, "model_spectrum.png", f"model spectrum at {data['corner']}", runs)
    plt.close(fig)


def plot_levels(curves, runs):
    plt, fig, ax = new_figure()
    for label, values in curves:
        ax.plot(LEVELS, values, marker="o", ms=3, lw=1, label=label)
    ax.set_xlim(-85, 0)
    ax.set_xlabel("input level (dBFS, 87.890625 kHz sine)")
    ax.set_ylabel("SNDR (dB, 1.8 to 312.5 kHz)")
    ax.set_title(f"Model SNDR against input level, seed {LEVEL_SEED}, "
                 f"{CYCLES:,} cycles after {SKIP}")
    ax.grid(True, lw=0.3, alpha=0.5)
    ax.legend(loc="upper left")
    save(fig, "model_sndr_level.png", "model SNDR against input level", runs)
    plt.close(fig)


def plot_loop(loops, runs):
    plt, fig, (top, bottom) = new_figure(rows=2)
    n = np.arange(1, 7)
    target = loopresp.TARGET
    top.plot(n, target, "k--", marker="x", ms=5, lw=0.8, label="ideal 2 ... 7")
    for corner, data in loops.items():
        scaled = data["gain"] * data["l"]
        top.plot(n, scaled, marker="o", ms=3, lw=0.8, label=f"{corner}, {data['err_pct']:.2f} % rms")
        bottom.plot(n, 100 * (scaled / target - 1), marker="o", ms=3, lw=0.8)
    bottom.axhline(0, color="k", lw=0.6)
    top.set_ylabel("l[n] x fitted gain")
    bottom.set_ylabel("error (%)")
    bottom.set_xlabel("n (clock periods after the bit)")
    top.set_title("Loop response l[1..6] of the transistors after trim (int1 extracted)")
    top.legend(loc="upper left")
    for ax in (top, bottom):
        ax.grid(True, lw=0.3, alpha=0.5)
    save(fig, "loop_response.png", "loop response l[1..6] at every corner", runs)
    plt.close(fig)


def plot_noise(noises, runs):
    plt, fig, ax = new_figure()
    ax.axvspan(*BAND, color="0.94", lw=0)
    for edge in BAND:
        ax.axvline(edge, color="0.4", lw=0.8, ls="--")
    for corner, data in noises.items():
        ax.semilogx(data["f"], data["density"], lw=1,
                    label=f"{corner}, {data['inband_uv']:.2f} uV in band")
    ax.set_xlim(1e3, 5e5)
    ax.set_ylim(bottom=0)
    ax.text(BAND[0] * 1.1, 0.03, "band 1.8 to 312.5 kHz", transform=ax.get_xaxis_transform(),
            fontsize=7)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred density (nV/\u221aHz)")
    ax.set_title(".noise estimate of a clocked circuit, its DAC held in one state (int1 extracted)")
    ax.grid(True, which="both", lw=0.3, alpha=0.5)
    ax.legend(loc="upper right")
    save(fig, "noise_density.png", "input-referred noise density", runs)
    plt.close(fig)


def layout_pictures(python_exe):
    """Runs each layout picture's generator whose GDS exists. Returns the
    errors."""
    pictures = (
        ("doc/int1_layout.png", ["layout/qct_int1_png.py"], ROOT / "build/layout/qct_int1.gds",
         "make layout"),
        ("doc/decim_layout.png", ["flow/layout_png.py"],
         ROOT / "build/flow/results/ihp-sg13g2/qct_sinc3/base/6_final.gds", "python3 flow/run.py"),
    )
    errors = []
    for png, script, gds, maker in pictures:
        if not gds.is_file():
            say(f"skipped {png}: {relative(gds)} is missing ({maker} writes it)")
            continue
        if not python_exe:
            errors.append(f"{png}: {relative(gds)} exists but PYTHON_EXE is not set")
            continue
        cmd = [python_exe] + script + ([str(gds)] if "flow" in script[0] else [])
        p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        if p.returncode != 0:
            errors.append(f"{png}: {' '.join(script)} exit {p.returncode}: {p.stderr.strip()[-300:]}")
        else:
            say(f"{png}: {p.stdout.strip()}")
    return errors


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="Runs the model, impulse and noise benches at the five corners with signoff "
                    "sim under build/plots, then the model's level sweep, checks each figure "
                    "against its bench's log and writes the datasheet's plots into doc/ (make "
                    "plots). It needs matplotlib, and PYTHON_EXE with the klayout module for the "
                    "layout pictures.")
    ap.add_argument("--jobs", type=int, default=4, help="runs at once, at most 4")
    ap.add_argument("--reuse", action="store_true",
                    help="keep every run under build/plots that finished with exit 0")
    ap.add_argument("--signoff", default="signoff", help="the signoff command (default %(default)s)")
    a = ap.parse_args(argv)
    if not 1 <= a.jobs <= 4:
        ap.error("--jobs must be 1 to 4")
    BUILD.mkdir(parents=True, exist_ok=True)
    errors = []
    seconds = {}
    start = time.monotonic()

    with ThreadPoolExecutor(a.jobs) as pool:
        runs = {(bench, corner): pool.submit(simulate, a.signoff, bench, corner, a.reuse)
                for bench in BENCHES for corner in CORNERS}
        logs = {}
        for corner in CORNERS:
            rc, took = runs[("model", corner)].result()
            seconds[("model", corner)] = took
            if rc != 0:
                errors.append(f"model {corner}: signoff sim exit {rc} (log build/plots/model_{corner}.log)")
                continue
            try:
                logs[corner] = read(bench_folder("model", corner) / "command.log")
            except PlotError as exc:
                errors.append(str(exc))
        worst = None
        figures = {}
        try:
            figures = model_figures(logs)
            worst = worst_corner(figures)
        except PlotError as exc:
            errors.append(str(exc))

        levels = {}
        level_corners = ()
        if worst is not None:
            level_corners = ("tt",) if worst == "tt" else ("tt", worst)
            levels = {(corner, dbfs) if mode == "resonator" else (corner, dbfs, mode):
                      pool.submit(level_run, corner, dbfs, a.reuse, mode)
                      for corner in level_corners for dbfs in LEVELS for mode in MODES}

        for key, future in runs.items():
            if key[0] != "model":
                rc, took = future.result()
                seconds[key] = took
                if rc != 0:
                    errors.append(f"{key[0]} {key[1]}: signoff sim exit {rc} "
                                  f"(log build/plots/{key[0]}_{key[1]}.log)")
        bits = {}
        for key, future in levels.items():
            try:
                bits[key], seconds[("levels",) + key] = future.result()
            except (PlotError, sndr.SndrError) as exc:
                errors.append(str(exc))

    if errors:
        for e in errors:
            print(f"plots: {e}", file=sys.stderr)
        return 1

    try:
        spectrum = spectrum_data(worst, figures[worst])
        curves = [(f"{c}{' (worst)' if c == worst else ''}, "
                   f"{'resonator' if m == 'resonator' else 'textbook loop'}",
                   level_data(c, bits, logs[c], m))
                  for c in level_corners for m in MODES]
        loops = {c: loop_data(c) for c in CORNERS}
        noises = {c: noise_data(c) for c in CORNERS}
        sources = {key: describe(*key) for key in runs}
    except (PlotError, sndr.SndrError, loopresp.LoopRespError) as exc:
        print(f"plots: {exc}", file=sys.stderr)
        return 1

    level_runs = [f"vvp {relative(bench_folder('model', c) / 'model.vvp')} with its parameters.txt, "
                  f"seed {LEVEL_SEED}, {len(LEVELS)} levels, {m} ({relative(BUILD / f'levels_{c}_{m}')})"
                  for c in level_corners for m in MODES]
    plot_spectrum(spectrum, [sources[("model", worst)] + f", bits_{{{','.join(map(str, SEEDS))}}}.txt"])
    plot_levels(curves, [sources[("model", c)] for c in level_corners] + level_runs)
    plot_loop(loops, [sources[("impulse", c)] for c in CORNERS])
    plot_noise(noises, [sources[("noise", c)] for c in CORNERS])
    layout_errors = layout_pictures(os.environ.get("PYTHON_EXE"))

    say("")
    say("corner    model sndr_db  l[1..6] (fitted gain)                              err_pct  inband_uv")
    for c in CORNERS:
        l = " ".join(f"{v:.4f}" for v in loops[c]["l"])
        say(f"{c:9s} {figures[c]:13.4f}  {l}  ({loops[c]['gain']:.4f})  {loops[c]['err_pct']:7.4f}"
            f"  {noises[c]['inband_uv']:9.4f}")
    say(f"worst corner by model.sndr_db: {worst}")
    for c, values in curves:
        say(f"sndr against level, {c}: " + ", ".join(f"{d:.1f} dBFS {v:.2f} dB"
                                                     for d, v in zip(LEVELS, values)))
    say("")
    for key in sorted(seconds, key=str):
        took = seconds[key]
        say(f"time {' '.join(str(k) if not isinstance(k, float) else f'{k:.2f}dBFS' for k in key)}: "
            + ("reused" if took is None else f"{took:.0f} s"))
    say(f"time in all: {time.monotonic() - start:.0f} s")
    if layout_errors:
        for e in layout_errors:
            print(f"plots: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
