#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow_report.py : slack, violations and views of the routed logic
# ---------------------------------------------------------------------------
import argparse
import math
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ELECTRICAL = ("slew", "capacitance", "fanout")
RESULTS = "results/sky130hd/rms_ctrl/base"
REPORTS = "reports/sky130hd/rms_ctrl/base"
LOGS = "logs/sky130hd/rms_ctrl/base"

# committed view: (file in the run, comment mark, line that differs between runs and its fixed form)
VIEWS = {
    "flow/rms_ctrl_final.v":    (f"{RESULTS}/6_final.v", "//", None),
    "flow/rms_ctrl_final.spef": (f"{RESULTS}/6_final.spef", "//", (re.compile(r"^\*DATE .*$"), '*DATE ""')),
}


class FlowReportError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------
def read_timing(text):
    """{(check, corner): slack in ns} and {name: count} from report.tcl's log."""
    slacks, counts = {}, {}
    for line in text.splitlines():
        slack = re.fullmatch(r"(\w+)_slack (\w+) = (.*)", line.strip())
        count = re.fullmatch(r"(\w+)_violations = (.*)", line.strip())
        if slack:
            check, corner, value = slack.groups()
            key = (check, corner)
            if check not in CHECKS or corner not in CORNERS:
                raise FlowReportError(f"unknown slack line '{line.strip()}'")
            if key in slacks:
                raise FlowReportError(f"{check} slack at the {corner} corner is given twice")
            slacks[key] = number(value, line)
        elif count:
            name, value = count.groups()
            if name in counts:
                raise FlowReportError(f"{name} violations are given twice")
            counts[name] = whole(value, line)
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slacks]
    missing += [f"{name} violations" for name in (*ELECTRICAL, "antenna") if name not in counts]
    if missing:
        raise FlowReportError(f"the timing report has no {', '.join(missing)}")
    return slacks, counts


def route_violations(report, log):
    """Violations left by the detailed router, from its report and the last count in its log."""
    listed = len(re.findall(r"(?m)^\s*violation type:", report))
    if report.strip() and not listed:
        raise FlowReportError("the router's violation report holds no violation it can read")
    counted = re.findall(r"Number of violations = (\S+?)\.?$", log, re.M)
    if not counted:
        raise FlowReportError("the router's log gives no violation count")
    return max(listed, whole(counted[-1], "the router's last count"))


def drc_violations(text):
    """Items of a KLayout report database, which must list the rules that it ran."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"the DRC report is not readable XML: {error}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowReportError("the DRC report is not a KLayout report database")
    if not root.findall("categories/category"):
        raise FlowReportError("the DRC report lists no rule, so the deck did not run")
    return len(root.findall("items/item"))


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"'{text}' is no number in '{line.strip()}'") from None
    if not math.isfinite(value):
        raise FlowReportError(f"'{line.strip()}' is not finite")
    return value


def whole(text, line):
    if not re.fullmatch(r"\d+", text.strip()):
        raise FlowReportError(f"'{text}' is no count in '{str(line).strip()}'")
    return int(text)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def combine(slacks, counts, routing, drc):
    """The flow rows' figures: the worse corner of each slack, and every violation summed."""
    figures = {f"{check}_slack_ns": min(slacks[(check, corner)] for corner in CORNERS) for check in CHECKS}
    figures["routing_violations"] = routing
    figures["antenna_violations"] = counts["antenna"]
    figures["drc_violations"] = drc
    figures["electrical_violations"] = sum(counts[name] for name in ELECTRICAL)
    figures["violations"] = sum(figures[f"{name}_violations"] for name in ("routing", "antenna", "drc", "electrical"))
    return figures


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


def figures(run):
    """Figures of one run of flow/run_flow.sh."""
    run = pathlib.Path(run)
    slacks, counts = read_timing(read_text(run / "report.log"))
    routing = route_violations(read_text(run / REPORTS / "5_route_drc.rpt"), read_text(run / LOGS / "5_2_route.log"))
    drc = drc_violations(read_text(run / REPORTS / "6_drc.lyrdb"))
    return slacks, combine(slacks, counts, routing, drc)


# ---------------------------------------------------------------------------
# Committed views
# ---------------------------------------------------------------------------
def banner(name, mark):
    rule = f"{mark} " + "-" * 75
    return [rule, f"{mark} {pathlib.Path(name).name} : routed rms_ctrl, generated by make flow", rule]


def view_text(name, text):
    """The committed form of a view: a banner, and a fixed form of the line that differs between runs."""
    _, mark, volatile = VIEWS[name]
    lines = text.splitlines()
    if volatile:
        pattern, fixed = volatile
        lines = [pattern.sub(fixed, line) for line in lines]
    return "\n".join(banner(name, mark) + lines) + "\n"


def stale_views(run, root=ROOT):
    """Committed views that differ from this run's."""
    stale = []
    for name, (source, _, _) in VIEWS.items():
        fresh = view_text(name, read_text(pathlib.Path(run) / source))
        committed = root / name
        if not committed.is_file() or committed.read_text() != fresh:
            stale.append(name)
    return stale


def update_views(run, root=ROOT):
    for name, (source, _, _) in VIEWS.items():
        (root / name).write_text(view_text(name, read_text(pathlib.Path(run) / source)))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def print_figures(run):
    slacks, found = figures(run)
    for (check, corner), slack in sorted(slacks.items()):
        print(f"* {check} slack {slack:.4f} ns at the {corner} corner")
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value}")


def check_views(run):
    """0 when the committed views equal this run's, else 1 with the reason on stderr."""
    stale = stale_views(run)
    if stale:
        print(f"flow: {', '.join(stale)} differ from this run: run make flow and commit them", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a run of flow/run_flow.sh.")
    parser.add_argument("run", help="run folder of flow/run_flow.sh")
    parser.add_argument("--update", action="store_true", help="write the run's views into flow/")
    args = parser.parse_args(argv)

    print_figures(args.run)
    if args.update:
        update_views(args.run)
        print(f"* wrote {', '.join(VIEWS)}")
        return 0
    return check_views(args.run)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        sys.exit(1)
