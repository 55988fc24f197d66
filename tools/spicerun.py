"""Runs the ngspice decks of the command benches and scripts, and reads their figures."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

ERROR_PATTERNS = (
    re.compile(r"^\s*Error", re.M),
    re.compile(r"Error:"),
    re.compile(r"ERROR"),
    re.compile(r"Simulation interrupted"),
    re.compile(r"timestep too small", re.I),
    re.compile(r"doAnalyses: .*failed", re.I),
)


class SpiceError(RuntimeError):
    pass


def corner_header(process="tt", res="typ", cap="typ", temp=27.0, vdd=1.2,
                  params=None):
    """Model and condition lines for a run outside signoff (make trim)."""
    lines = [
        f".lib cornerMOSlv.lib mos_{process}",
        f".lib cornerRES.lib res_{res}",
        f".lib cornerCAP.lib cap_{cap}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]
    for key, val in (params or {}).items():
        lines.append(f".param {key}={val:g}")
    return "\n".join(lines) + "\n"


def signoff_header(temp=None, vdd=None):
    """Lines that read signoff's header and netlist for the corner under test.

    The netlist comes before any parent file, since ngspice keeps a
    subcircuit's first definition. temp and vdd, when given, override the
    corner's (the trim code is chosen at 27 C and 1.2 V).
    """
    hdr = os.environ.get("SIGNOFF_HEADER")
    net = os.environ.get("SIGNOFF_NETLIST")
    if not hdr or not net:
        raise SpiceError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    lines = [f".include {hdr}", f".include {net}"]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    if vdd is not None:
        lines.append(f".param vdd={vdd:g}")
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpiceError("PDK_ROOT is not set")
    text = (ROOT / "tools" / "spiceinit").read_text().replace("$PDK_ROOT", pdk)
    text += f"setcs sourcepath = ( $sourcepath {ROOT} )\n"
    (Path(folder) / ".spiceinit").write_text(text)


def run(deck_text, folder, name="run", timeout=1800):
    """Write DECK_TEXT as FOLDER/NAME.sp, run it, return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=timeout, check=False)
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"{deck}: ngspice timed out after {timeout} s") from exc
    log.write_text(proc.stdout)
    for pat in ERROR_PATTERNS:
        m = pat.search(proc.stdout)
        if m:
            line = proc.stdout[max(0, m.start() - 80):m.end() + 120]
            raise SpiceError(f"{deck}: ngspice reported an error: {line!r}")
    if proc.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited {proc.returncode}")
    return proc.stdout


FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def figures(log, names):
    """The last value printed as 'name = number' for each name; all required."""
    found = {}
    for m in FIG.finditer(log):
        found[m.group(1).lower()] = float(m.group(2))
    out = {}
    for n in names:
        if n.lower() not in found:
            raise SpiceError(f"figure {n} missing from the simulation log")
        out[n] = found[n.lower()]
    return out


def read_columns(path, ncols):
    """wrdata output: whitespace columns of numbers, NCOLS per line."""
    import numpy as np
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != ncols or data.shape[0] < 2:
        raise SpiceError(f"{path}: expected {ncols} columns, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: non-finite values")
    return data
