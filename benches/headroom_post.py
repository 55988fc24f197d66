#!/usr/bin/env python3
"""Post script of the headroom bench: the worst VDS - VDSAT in each output state."""
import argparse
import os
import re
import sys

PARAMS = ("vds", "vdss", "vgs")
DIODE_V = 1e-6


class HeadroomError(Exception):
    pass


def device_name(shown):
    """Instance path of a PSP device as `show` prints it (cut to 21
    characters): n.xo1.xm1a.nsg13_lv_n gives xo1.xm1a."""
    parts = shown.split(".")
    if parts[0] == "n":
        parts = parts[1:]
    if len(parts) > 1 and parts[-1].startswith("nsg13"):
        parts = parts[:-1]
    return ".".join(parts)


def read_tables(text, states):
    """{state: {device: (vds, vdss, vgs)}} for every state in `states`."""
    tables = {}
    lines = text.splitlines()
    k = 0
    while k < len(lines):
        m = re.match(r"^headroom devices begin (\S+)\s*$", lines[k])
        k += 1
        if not m:
            continue
        state = m.group(1)
        if state in tables:
            raise HeadroomError(f"state {state} appears twice")
        devices = {}
        while True:
            if k >= len(lines):
                raise HeadroomError(f"state {state}: no end line")
            line = lines[k]
            if re.match(r"^headroom devices end (\S+)\s*$", line):
                if line.split()[-1] != state:
                    raise HeadroomError(f"state {state} closed as {line.split()[-1]}")
                k += 1
                break
            if re.match(r"^\s*PSP\w*VA:", line):
                k = read_block(lines, k + 1, devices, state)
            else:
                k += 1
        if not devices:
            raise HeadroomError(f"state {state}: no PSP device in the table")
        tables[state] = devices
    missing = [s for s in states if s not in tables]
    if missing:
        raise HeadroomError("no table for state " + ", ".join(missing))
    extra = [s for s in tables if s not in states]
    if extra:
        raise HeadroomError("table for a state not asked for: " + ", ".join(extra))
    return tables


def read_block(lines, k, devices, state):
    """One `show` block of up to three devices; returns the next line index."""
    head = lines[k].split() if k < len(lines) else []
    if not head or head[0] != "device":
        raise HeadroomError(f"state {state}: a PSP block without its device line")
    names = [device_name(n) for n in head[1:]]
    rows = {}
    k += 1
    while k < len(lines) and lines[k].strip():
        cells = lines[k].split()
        if cells[0] in PARAMS:
            if len(cells) != len(names) + 1:
                raise HeadroomError(f"state {state}: {cells[0]} row has {len(cells) - 1} "
                                    f"values for {len(names)} devices")
            try:
                rows[cells[0]] = [float(c) for c in cells[1:]]
            except ValueError:
                raise HeadroomError(f"state {state}: unreadable {cells[0]} row: {lines[k].strip()}")
        k += 1
    for p in PARAMS:
        if p not in rows:
            raise HeadroomError(f"state {state}: no {p} row for {', '.join(names)}")
    for j, n in enumerate(names):
        if n in devices:
            raise HeadroomError(f"state {state}: two devices shown as {n}")
        devices[n] = (rows["vds"][j], rows["vdss"][j], rows["vgs"][j])
    return k


def report(tables, states, switches):
    out = []
    for s in states:
        devices = dict(tables[s])
        for w in switches:
            if w not in devices:
                raise HeadroomError(f"state {s}: switch {w} is not in the table")
            vds, vdss, _ = devices.pop(w)
            out.append(f"headroom state {s} V: switch {w} (not in the figure) "
                       f"vds {vds:.4f} V, vdsat {vdss:.4f} V")
        diodes = sorted(n for n, (vds, _, vgs) in devices.items() if abs(vds - vgs) < DIODE_V)
        for n in diodes:
            vds, vdss, _ = devices.pop(n)
            out.append(f"headroom state {s} V: diode {n} (not in the figure) "
                       f"vds {vds:.4f} V, vdsat {vdss:.4f} V")
        if not devices:
            raise HeadroomError(f"state {s}: no device left outside the switches and diodes")
        margins = sorted((vds - vdss, n, vds, vdss) for n, (vds, vdss, _) in devices.items())
        low = ", ".join(f"{n} {m * 1e3:.1f} mV (vds {vds:.4f}, vdsat {vdss:.4f})"
                        for m, n, vds, vdss in margins[:3])
        out.append(f"headroom state {s} V, {len(devices)} devices, lowest: {low}")
        out.append(f"headroom_mv = {margins[0][0] * 1e3:.2f}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="Reads the device tables that the headroom deck's show command prints for "
                    "each state and prints headroom_mv, the lowest vds - vdss, for each state. "
                    "Switches named with --switch and diode-connected devices are printed apart "
                    "and left out of the figure. A missing state, a switch missing from a table "
                    "or two devices shown under one name (show cuts names to 21 characters) "
                    "fails the run.")
    ap.add_argument("--log", default=None, help="the deck's log (default $SIGNOFF_DIR/run.log, else ./run.log)")
    ap.add_argument("--states", nargs="+", default=["0", "0.4", "-0.4"],
                    help="the deck's states, x in V (default 0 0.4 -0.4)")
    ap.add_argument("--switch", action="append", default=[],
                    help="a device in triode by design, as printed (xb.xms2)")
    a = ap.parse_args(argv)
    path = a.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as f:
            text = f.read()
        for line in report(read_tables(text, a.states), a.states, a.switch):
            print(line)
    except (OSError, HeadroomError) as e:
        print(f"headroom_post: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
