# ============================================================================
# flow.py: figures of the counter's stock flow from its reports
# ============================================================================

import argparse
import json
import math
import re
import sys
import textwrap
from pathlib import Path

VDD = 1.8
CORNERS = ("slow", "fast")
POWER_BASIS = ("tt_025C_1v80 with nominal RC, EN at 10 MHz, DEC toggling every period "
               "and the other inputs once in ten")

ORFS_LOGS = Path("logs/sky130hd/wigmat_ctrl/base")
ORFS_REPORTS = Path("reports/sky130hd/wigmat_ctrl/base")


class FlowError(Exception):
    pass


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{name}: not a number: {text!r}")
    if not math.isfinite(value):
        raise FlowError(f"{name}: not a finite number: {text!r}")
    return value


def only_match(pattern, text, name):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{name}: {len(found)} lines match, expected one")
    return found[0]


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def corner_slacks(log, corner):
    """Worst setup and hold slack (ns) from one corner's analysis log."""
    named = only_match(r"^corner (\S+)\s*$", log, f"{corner} log, corner line")
    if named != corner:
        raise FlowError(f"{corner} log holds the analysis of corner {named}")
    slacks = []
    for side in ("max", "min"):
        text = only_match(rf"^worst slack {side} (\S+)\s*$", log, f"{corner} worst {side} slack")
        slack = number(text, f"{corner} worst {side} slack")
        # OpenSTA gives a huge slack where no path is constrained
        if abs(slack) > 1e6:
            raise FlowError(f"{corner} worst {side} slack {text}: no constrained path")
        slacks.append(slack)
    return tuple(slacks)


def worst_slacks(by_corner):
    """Worst setup and hold slack over the corners: {corner: (setup, hold)}."""
    if not by_corner:
        raise FlowError("no corner was timed")
    setup = min(slacks[0] for slacks in by_corner.values())
    hold = min(slacks[1] for slacks in by_corner.values())
    return setup, hold


def constraint_check(report, corner):
    lines = [line for line in report.splitlines() if line.strip()]
    if lines:
        raise FlowError(f"{corner} check_setup: {lines[0].strip()}")


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def route_drc(log, report):
    """The detailed router's last violation count, checked against its report."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, flags=re.MULTILINE)
    if not counts:
        raise FlowError("route log: no violation count from the detailed router")
    count = int(counts[-1])
    listed = 0
    for line in report.splitlines():
        field = line.strip()
        if not field:
            continue
        if field.startswith("violation type:"):
            listed += 1
        elif not field.startswith(("srcs:", "bbox =")):
            raise FlowError(f"route DRC report: unexpected line {field[:60]!r}")
    if listed != count:
        raise FlowError(f"route DRC report lists {listed} violations, the router counted {count}")
    return count


def antenna_violations(log):
    nets = only_match(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", log, "antenna net count")
    pins = only_match(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", log, "antenna pin count")
    if (int(nets) == 0) != (int(pins) == 0):
        raise FlowError(f"antenna check: {nets} nets but {pins} pins")
    return int(nets)


# ----------------------------------------------------------------------------
# Power and size
# ----------------------------------------------------------------------------

def total_power(log):
    """Total power (W) from the Total row of report_power."""
    row = only_match(r"^Total\s+(.*)$", log, "power report Total row")
    fields = row.split()
    if len(fields) != 5 or not fields[4].endswith("%"):
        raise FlowError(f"power report Total row: {row.strip()!r}")
    internal, switching, leakage, power = (number(field, "power report Total row") for field in fields[:4])
    if not math.isclose(internal + switching + leakage, power, rel_tol=1e-3):
        raise FlowError(f"power report Total row does not add up: {row.strip()!r}")
    if power <= 0:
        raise FlowError(f"total power {fields[3]} W is not positive")
    return power


def block_size(metrics):
    try:
        data = json.loads(metrics)
        cells = int(data["finish__design__instance__count__stdcell"])
        die = float(data["finish__design__die__area"])
    except (ValueError, TypeError, KeyError) as error:
        raise FlowError(f"final metrics: {error}")
    return cells, die


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(work):
    work = Path(work)
    by_corner = {}
    for corner in CORNERS:
        constraint_check(read_report(work / "figures" / f"{corner}_check.rpt"), corner)
        by_corner[corner] = corner_slacks(read_report(work / "figures" / f"{corner}.log"), corner)
    setup, hold = worst_slacks(by_corner)

    drc = route_drc(read_report(work / ORFS_LOGS / "5_2_route.log"),
                    read_report(work / ORFS_REPORTS / "5_route_drc.rpt"))
    typical = read_report(work / "figures" / "typical.log")
    constraint_check(read_report(work / "figures" / "typical_check.rpt"), "typical")
    antennas = antenna_violations(typical)
    power = total_power(typical)
    cells, die = block_size(read_report(work / ORFS_LOGS / "6_report.json"))

    values = {
        "setup_slack_ns": f"{setup:.4f}",
        "hold_slack_ns": f"{hold:.4f}",
        "route_violations": f"{drc + antennas}",
        "logic_ma": f"{power / VDD * 1e3:.4g}",
    }
    for corner, (corner_setup, corner_hold) in by_corner.items():
        values[f"{corner}_setup_slack_ns"] = f"{corner_setup:.4f}"
        values[f"{corner}_hold_slack_ns"] = f"{corner_hold:.4f}"
    values.update({
        "drc_violations": f"{drc}",
        "antenna_violations": f"{antennas}",
        "logic_power_uw": f"{power * 1e6:.4g}",
        "cells": f"{cells}",
        "die_area_um2": f"{die:.0f}",
    })
    return values


def current_include(logic_ma, report):
    rule = "* " + "=" * 76
    note = (f"Generated by `make flow` (flow/run.sh --write-current, wigmat/flow.py) "
            f"from the power report in {report}: {POWER_BASIS}.")
    lines = [rule, "* logic_current.sp: current of the counter logic", rule]
    lines += ["* " + line for line in textwrap.wrap(note, 76)]
    lines += [f".csparam logic_ma = {logic_ma}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wigmat.flow")
    parser.add_argument("work", help="the flow's work folder")
    parser.add_argument("--wall", type=float, help="the flow's wall time (s)")
    parser.add_argument("--cpu", type=float, help="the flow's CPU time (s)")
    parser.add_argument("--write-current", metavar="PATH", help="write the logic current include here")
    args = parser.parse_args(argv)

    try:
        values = figures(args.work)
        if args.write_current:
            report = Path(args.work, "figures", "typical.log")
            try:
                report = report.resolve().relative_to(Path.cwd().resolve())
            except ValueError:
                pass
            Path(args.write_current).write_text(current_include(values["logic_ma"], report))
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if args.wall is not None:
        values["flow_wall_s"] = f"{args.wall:.1f}"
    if args.cpu is not None:
        values["flow_cpu_s"] = f"{args.cpu:.1f}"
    print("\n".join(f"{name} = {value}" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
