#!/usr/bin/env python3
"""Decimator flow bench (signoff command bench decim_flow): the kit's OpenROAD flow and timing."""
import argparse
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import reports  # noqa: E402

DESIGN = "qct_sinc3"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def run(command, log, timeout, env=None):
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, env=env,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"{Path(command[0]).name} stopped after {timeout} s; see {log}")
    if code:
        raise FlowError(f"{Path(command[0]).name} exited with {code}; see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def flow_variable(make, name):
    """A variable as the flow's Makefile sets it, so that timing uses the flow's own tools and Liberty."""
    result = subprocess.run(make + [f"print-{name}"], capture_output=True, text=True, timeout=120,
                            stdin=subprocess.DEVNULL)
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}: ") and line[len(name) + 2:].split():
            return line[len(name) + 2:].split()
    raise FlowError(f"the flow's Makefile does not print {name}: {result.stderr.strip()[-200:]}")


def main():
    # below the transistor sine in the CPU's queue: signoff starts this bench beside
    # the hour-long sine, which sets CI's length, so this one yields a core to it
    os.nice(10)
    parser = argparse.ArgumentParser(
        description="Runs rtl/qct_sinc3.sv through the kit's stock OpenROAD flow ($FLOW_HOME, "
                    "ihp-sg13g2, flow/config.mk), times the routed block at the slow and the fast "
                    "Liberty corner with flow/sta.tcl, and prints violations, slack_slow_ns and "
                    "slack_fast_ns. Any failure exits non-zero before a figure is printed. The "
                    "settings are listed in flow/README.md.")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / f"{DESIGN}.sv",
                        help="the decimator's RTL (default rtl/qct_sinc3.sv)")
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR")
                        else ROOT / "build" / "flow",
                        help="the flow's work folder (default $SIGNOFF_DIR/flow, else build/flow)")
    parser.add_argument("--threads", type=int, default=2,
                        help="threads of the flow and the timing runs (default %(default)s)")
    parser.add_argument("--flow-minutes", type=float, default=40,
                        help="time-out of the stock flow, minutes (default %(default)s)")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    rtl = args.rtl.resolve()
    if not rtl.is_file():
        raise FlowError(f"{rtl} is missing")
    work = args.work.resolve()

    # a run starts from nothing, so make never reuses an older result
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={work}", f"QCT_RTL={rtl}", f"NUM_CORES={args.threads}"]
    start = time.monotonic()
    run(make + ["finish"], work / "make.log", int(args.flow_minutes * 60))
    flow_seconds = time.monotonic() - start

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    report_dir = work / "reports" / PLATFORM / DESIGN / "base"
    violations = reports.drc_violations(read(report_dir / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    final_log = read(logs / "6_report.log")
    area, utilisation = reports.design_area(final_log)
    cells = reports.cell_count(final_log)
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name} is missing")

    openroad = flow_variable(make, "OPENROAD_EXE")[0]
    slack = {}
    for corner in CORNERS:
        liberty = flow_variable(make, f"{corner.upper()}_LIB_FILES")
        if len(liberty) != 1:
            raise FlowError(f"{corner} corner has {len(liberty)} Liberty files, sta.tcl reads one")
        report = work / f"sta_{corner}.rpt"
        env = dict(os.environ, QCT_CORNER=corner, QCT_LIBERTY=liberty[0], QCT_ODB=str(results / "6_final.odb"),
                   QCT_SPEF=str(results / "6_final.spef"), QCT_SDC=str(ROOT / "flow" / f"{DESIGN}.sdc"),
                   QCT_REPORT=str(report))
        run([openroad, "-no_init", "-exit", "-threads", str(args.threads), str(ROOT / "flow" / "sta.tcl")],
            work / f"sta_{corner}.log", 600, env)
        slack[corner] = reports.corner_slack(read(report), corner)
    seconds = time.monotonic() - start

    print(f"flow: {work}, stock flow {flow_seconds:.0f} s, with timing {seconds:.0f} s, {args.threads} threads")
    print(f"block: {cells} cells (fill aside), {area:.0f} um2 of cells at {utilisation:.0f} % utilisation")
    for corner in CORNERS:
        print(f"{corner} corner: setup {slack[corner]['setup']:.4f} ns, hold {slack[corner]['hold']:.4f} ns")
    print(f"violations = {violations}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slack[corner]['worst']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, reports.ReportError, OSError, subprocess.SubprocessError) as error:
        print(f"decim_flow: {error}", file=sys.stderr)
        sys.exit(1)
