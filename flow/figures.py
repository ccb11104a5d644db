"""Figures of the sequencer's OpenROAD flow, from the reports that flow/run.sh leaves in build/flow.

    python3 flow/figures.py --drc DRC_REPORT --route-log ROUTE_LOG --corner slow=FILE --corner fast=FILE

Prints the figures that signoff judges, one "name = number" line each:
    setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns,
    route_violations (detailed-route DRC violations plus unrouted nets), derate_pct (the smaller of
    the late and early derates as timed, at the smaller corner), period_ns.
A missing or garbled report raises ValueError or OSError and the script exits non-zero, printing no
figure.
"""

import argparse
import math
import re
import sys

# flow/sta.tcl writes these in every corner's figures file
CORNER_KEYS = ("setup_slack_ns", "hold_slack_ns", "derate_late_pct", "derate_early_pct",
               "period_ns", "unrouted_nets", "signal_nets")
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_corner(text):
    """The name = value lines of one corner's figures file, every key of CORNER_KEYS present once
    and finite."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        m = LINE.match(line)
        if not m:
            raise ValueError(f"garbled line in a corner's figures: {line!r}")
        name, raw = m.groups()
        if name in found:
            raise ValueError(f"{name} given twice")
        try:
            value = float(raw)
        except ValueError:
            raise ValueError(f"{name} = {raw!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} = {raw} is not finite")
        found[name] = value
    missing = [k for k in CORNER_KEYS if k not in found]
    if missing:
        raise ValueError(f"missing from a corner's figures: {', '.join(missing)}")
    if found["signal_nets"] < 1:
        raise ValueError("no signal net was checked for routing")
    return found


def count_drc(text):
    """Violations in a detailed router's DRC report: one 'violation type:' entry each; an empty
    report is a clean route."""
    n = 0
    for line in text.splitlines():
        if line.strip().lower().startswith("violation type:"):
            n += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise ValueError(f"unreadable DRC report line: {line!r}")
    return n


def final_route_violations(log):
    """The count in the detailed router's last 'Number of violations = N' line (DRT-0199)."""
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log)
    if not counts:
        raise ValueError("the route log has no 'Number of violations' line: did detailed routing run?")
    return int(counts[-1])


def flow_figures(drc_text, route_log, corners):
    """The figures from the DRC report, the route log and {corner: figures text} for slow and fast."""
    if set(corners) != {"slow", "fast"}:
        raise ValueError(f"need the slow and fast corners, got {sorted(corners)}")
    drc = count_drc(drc_text)
    logged = final_route_violations(route_log)
    if drc != logged:
        raise ValueError(f"the DRC report lists {drc} violations and the route log {logged}")
    c = {name: parse_corner(text) for name, text in corners.items()}
    if c["slow"]["period_ns"] != c["fast"]["period_ns"]:
        raise ValueError("the corners were timed at different periods")
    if c["slow"]["unrouted_nets"] != c["fast"]["unrouted_nets"]:
        raise ValueError("the corners disagree on unrouted nets: not the same database")
    derate = min(min(x["derate_late_pct"], x["derate_early_pct"]) for x in c.values())
    return {
        "setup_slack_slow_ns": c["slow"]["setup_slack_ns"],
        "hold_slack_slow_ns": c["slow"]["hold_slack_ns"],
        "setup_slack_fast_ns": c["fast"]["setup_slack_ns"],
        "hold_slack_fast_ns": c["fast"]["hold_slack_ns"],
        "route_violations": drc + int(c["slow"]["unrouted_nets"]),
        "derate_pct": derate,
        "period_ns": c["slow"]["period_ns"],
    }


def format_figures(figures):
    out = []
    for name, value in figures.items():
        if name == "route_violations":
            out.append(f"{name} = {int(value)}")
        else:
            out.append(f"{name} = {value:.4f}")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--drc", required=True, help="detailed router's DRC report (5_route_drc.rpt)")
    ap.add_argument("--route-log", required=True, help="detailed routing log (5_2_route.log)")
    ap.add_argument("--corner", action="append", required=True, metavar="NAME=FILE",
                    help="a corner's figures file from flow/sta.tcl")
    args = ap.parse_args(argv)
    corners = {}
    for item in args.corner:
        name, sep, path = item.partition("=")
        if not sep:
            ap.error(f"--corner {item}: want NAME=FILE")
        with open(path) as f:
            corners[name] = f.read()
    with open(args.drc) as f:
        drc = f.read()
    with open(args.route_log) as f:
        log = f.read()
    try:
        figures = flow_figures(drc, log, corners)
    except ValueError as e:
        print(f"figures.py: {e}", file=sys.stderr)
        return 1
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
