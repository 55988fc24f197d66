import re


class ReportError(Exception):
    pass


VIOLATION = re.compile(r"^violation type: (\S.*)$")
BBOX = re.compile(r"^\tbbox = \(.*\) - \(.*\) on Layer \S+$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def drc_violations(report, log):
    """Violations in detailed routing's DRC report, checked against the router's last count in its log."""
    entries = []
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        match = VIOLATION.match(line)
        if match:
            entries.append({"type": match.group(1), "bbox": False})
        elif line.startswith("\t") and entries:
            if BBOX.match(line):
                entries[-1]["bbox"] = True
        else:
            raise ReportError(f"DRC report line {number} not understood: {line!r}")
    for index, entry in enumerate(entries, 1):
        if not entry["bbox"]:
            raise ReportError(f"DRC report violation {index} ({entry['type']}) has no bbox")

    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise ReportError("detailed routing log has no 'Number of violations' line")
    if int(counts[-1]) != len(entries):
        raise ReportError(f"DRC report lists {len(entries)} violations, the router's last count is {counts[-1]}")
    return len(entries)


HEADING = re.compile(r"^== (.+) ==$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.$")
PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.$")

# cts inserts dummy loads whose outputs drive no net, so nothing can be annotated on them
DUMMY_LOAD = re.compile(r"^clkload\d+/\w+$")


def sections(text):
    found = {}
    name = None
    for line in text.splitlines():
        match = HEADING.match(line)
        if match:
            name = match.group(1)
            if name in found:
                raise ReportError(f"timing report has section '{name}' twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
        elif line.strip():
            raise ReportError(f"timing report text before its first section: {line!r}")
    return found


def paths(lines, kind):
    """Slack of each path in a report_checks section; kind is max (setup) or min (hold)."""
    text = "\n".join(lines)
    if "No paths found" in text:
        raise ReportError(f"report_checks -path_delay {kind} found no paths")
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    slacks = []
    for block in blocks[1:]:
        types = [m.group(1) for line in block.splitlines() if (m := PATH_TYPE.match(line))]
        values = [float(m.group(1)) for line in block.splitlines() if (m := SLACK.match(line))]
        if types != [kind]:
            raise ReportError(f"a {kind} path reports path type {types}")
        if len(values) != 1:
            raise ReportError(f"a {kind} path has {len(values)} slack lines")
        slacks.append(values[0])
    if blocks[0].strip():
        raise ReportError(f"text ahead of the first {kind} path: {blocks[0].strip()[:60]!r}")
    if not slacks:
        raise ReportError(f"no {kind} path in the timing report")
    return slacks


def annotation(lines):
    full = [int(m.group(1)) for line in lines if (m := UNANNOTATED.match(line))]
    partial = [int(m.group(1)) for line in lines if (m := PARTIAL.match(line))]
    if len(full) != 1 or len(partial) != 1:
        raise ReportError("parasitic annotation report not understood")
    if partial[0]:
        raise ReportError(f"{partial[0]} drivers are partially unannotated")
    listed = [line.strip() for line in lines if line.startswith(" ") and line.strip()]
    if len(listed) != full[0]:
        raise ReportError(f"{full[0]} unannotated drivers reported, {len(listed)} listed")
    others = [pin for pin in listed if not DUMMY_LOAD.match(pin)]
    if others:
        raise ReportError(f"unannotated drivers: {' '.join(others[:5])}")
    return full[0]


def corner_slack(text, corner):
    """Worst of setup and hold slack, in ns, from sta.tcl's report of one corner."""
    found = sections(text)
    for name in (f"corner {corner}", "annotation", "check_setup", "setup", "hold", "end"):
        if name not in found:
            raise ReportError(f"timing report has no section '{name}'")
    problems = [line for line in found["check_setup"] if line.strip()]
    if problems:
        raise ReportError(f"check_setup: {problems[0].strip()}")
    annotation(found["annotation"])
    setup = min(paths(found["setup"], "max"))
    hold = min(paths(found["hold"], "min"))
    return {"setup": setup, "hold": hold, "worst": min(setup, hold)}


DESIGN_AREA = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.$", re.M)
CELL_ROW = re.compile(r"^  (\S.*?)\s+(\d+)\s+(\d+(?:\.\d+)?)$")


def design_area(log):
    """Cell area in um2 and utilisation in percent from the last report_design_area in a log."""
    found = DESIGN_AREA.findall(log)
    if not found:
        raise ReportError("no 'Design area' line")
    area, utilisation = found[-1]
    return float(area), float(utilisation)


def cell_count(log):
    """Instances less fill from the last 'Cell type report' table of report_cell_usage in a log."""
    lines = log.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Cell type report:")]
    if not starts:
        raise ReportError("no 'Cell type report' table")
    rows = {}
    for line in lines[starts[-1] + 1:]:
        match = CELL_ROW.match(line)
        if not match:
            break
        rows[match.group(1)] = int(match.group(2))
    if "Total" not in rows:
        raise ReportError("'Cell type report' table has no Total row")
    listed = sum(count for name, count in rows.items() if name != "Total")
    if listed != rows["Total"]:
        raise ReportError(f"'Cell type report' rows add up to {listed}, its Total is {rows['Total']}")
    return rows["Total"] - rows.get("Fill cell", 0)
