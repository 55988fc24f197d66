#!/usr/bin/env python3
"""Decimator bench (signoff command bench decim): the sinc-cubed RTL around the model in Icarus."""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

SOURCES = ("tb/qct_sinc3_tb.sv", "model/qct_model.sv", "rtl/qct_sinc3.sv")
FIGURES = ("failures", "words_checked", "unknown_outputs")
CODES = range(8)
MIN_WORDS = 20
RATIO_LINE = re.compile(
    r"ratio ([0-7])  M (\d+)  (.+?)  words (\d+)  wrong (\d+)  missing (\d+)"
    r"  extra (\d+)  unheld (\d+)")
FIGURE_LINE = re.compile(r"(\w+) = (\d+)")


class BenchError(RuntimeError):
    """A bench run whose result cannot be judged."""


def ratio_of(code):
    return 16 << min(code, 4)


def parse(text):
    """Figures and per-segment lines of the testbench's output.

    Every summary figure must appear exactly once as `name = integer`, every
    ratio code 0..7 must have a segment of at least MIN_WORDS words, and the
    totals must equal the sums of the segments."""
    figures = {}
    segments = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("FATAL"):
            raise BenchError("testbench stopped: " + line)
        name = line.split(" ", 1)[0]
        if name in FIGURES:
            match = FIGURE_LINE.fullmatch(line)
            if not match or match.group(1) != name:
                raise BenchError("garbled summary line: " + line)
            if name in figures:
                raise BenchError("%s printed twice" % name)
            figures[name] = int(match.group(2))
        elif name == "ratio":
            match = RATIO_LINE.fullmatch(line)
            if not match:
                raise BenchError("garbled ratio line: " + line)
            code, m = int(match.group(1)), int(match.group(2))
            if m != ratio_of(code):
                raise BenchError("ratio code %d with M %d" % (code, m))
            counts = [int(g) for g in match.group(4, 5, 6, 7, 8)]
            segments.append({"code": code, "m": m, "input": match.group(3),
                             "words": counts[0], "failures": sum(counts[1:]),
                             "line": line})

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError("summary lines missing: " + ", ".join(missing))
    for code in CODES:
        words = max((s["words"] for s in segments if s["code"] == code), default=0)
        if words < MIN_WORDS:
            raise BenchError("ratio code %d: %d words checked, fewer than %d"
                             % (code, words, MIN_WORDS))
    if figures["words_checked"] != sum(s["words"] for s in segments):
        raise BenchError("words_checked %d is not the sum of the ratio lines"
                         % figures["words_checked"])
    if figures["failures"] != sum(s["failures"] for s in segments):
        raise BenchError("failures %d is not the sum of the ratio lines"
                         % figures["failures"])
    return figures, segments


def simulate(root, work):
    """Compile and run the testbench in WORK; the simulator's output."""
    paths = [root / source for source in SOURCES]
    for path in paths:
        if not path.is_file():
            raise BenchError("missing source %s" % path)
    image = work / "qct_sinc3_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(p) for p in paths],
                              capture_output=True, text=True)
    (work / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError("iverilog failed (exit %d):\n%s" % (compiled.returncode, compiled.stderr))

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / "decim.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError("vvp failed (exit %d):\n%s%s" % (run.returncode, run.stdout[-2000:], run.stderr))
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compiles tb/qct_sinc3_tb.sv with the real-number model and rtl/qct_sinc3.sv "
                    "in Icarus (iverilog -g2012), runs it, checks its summary and prints "
                    "failures, words_checked and unknown_outputs. It works in $SIGNOFF_DIR when "
                    "that is set, else in a temporary folder, and exits non-zero, printing no "
                    "figure, when the compilation or the simulation fails or the summary is "
                    "incomplete.")
    parser.add_argument("--root", type=Path, default=Path(__file__).resolve().parent.parent,
                        help="the project's root (default the folder above tb/)")
    args = parser.parse_args(argv)

    try:
        if os.environ.get("SIGNOFF_DIR"):
            work = Path(os.environ["SIGNOFF_DIR"])
            work.mkdir(parents=True, exist_ok=True)
            text = simulate(args.root.resolve(), work)
        else:
            with tempfile.TemporaryDirectory(prefix="decim_") as folder:
                text = simulate(args.root.resolve(), Path(folder))
        figures, segments = parse(text)
    except (BenchError, OSError) as error:
        print("decim: %s" % error, file=sys.stderr)
        return 1

    for line in text.splitlines():
        if line.startswith(("ratio ", "reset test", "mismatch")):
            print(line)
    for name in FIGURES:
        print("%s = %d" % (name, figures[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
