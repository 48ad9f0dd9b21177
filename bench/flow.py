#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REPORTS = Path("reports/ihp-sg13g2/cutos_logic/base")
LOGS = Path("logs/ihp-sg13g2/cutos_logic/base")
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


# SLACK
def read_slacks(text, name="timing report"):
    """{'setup': ns, 'hold': ns} from timing.tcl's corner file; every line must be known."""
    slacks = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] == "corner":
            continue
        if len(fields) != 2 or fields[0] not in ("setup_slack_ns", "hold_slack_ns"):
            raise FlowError(f"{name}: unknown line {line!r}")
        key = fields[0].split("_")[0]
        if key in slacks:
            raise FlowError(f"{name}: {fields[0]} twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise FlowError(f"{name}: {fields[0]} is not a number: {fields[1]!r}") from None
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"{name}: {fields[0]} = {fields[1]} (no constrained path?)")
        slacks[key] = value
    for key in ("setup", "hold"):
        if key not in slacks:
            raise FlowError(f"{name}: no {key}_slack_ns line")
    return slacks


# DERATE
DERATE = re.compile(r"set_timing_derate\s+(.*)")


def read_derate(sdc_text):
    """The smallest derate in per cent over early and late, on cells and on nets.

    A derate that is missing for one of the four counts as 0 %; an early factor above 1 or a
    late one below 1 counts negative.
    """
    factors = {}
    for line in sdc_text.splitlines():
        match = DERATE.match(line.strip())
        if not match:
            continue
        words = match.group(1).replace("\\", " ").split()
        sides = [w[1:] for w in words if w in ("-early", "-late")]
        kinds = [w[1:].replace("_delay", "") for w in words if w in ("-cell_delay", "-net_delay")]
        numbers = [w for w in words if not w.startswith("-")]
        if len(sides) != 1 or len(numbers) != 1 or any(w.startswith("-") and w not in (
                "-early", "-late", "-cell_delay", "-net_delay", "-data", "-clock") for w in words):
            raise FlowError(f"derate line not understood: {line.strip()!r}")
        try:
            factor = float(numbers[0])
        except ValueError:
            raise FlowError(f"derate line not understood: {line.strip()!r}") from None
        for kind in kinds or ["cell", "net"]:
            factors[(sides[0], kind)] = factor
    percents = []
    for side in ("early", "late"):
        for kind in ("cell", "net"):
            factor = factors.get((side, kind), 1.0)
            percents.append((1.0 - factor) * 100 if side == "early" else (factor - 1.0) * 100)
    return min(percents)


# ROUTE
DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANT_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")


def read_route_violations(route_log, drc_report, timing_log):
    """Detailed routing's last DRC count (log and report must agree) plus antenna pin violations."""
    counts = [int(m.group(1)) for m in DRT_COUNT.finditer(route_log)]
    if not counts:
        raise FlowError("the route log has no DRT-0199 violation count")
    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    if listed != counts[-1]:
        raise FlowError(f"the route log counts {counts[-1]} DRC violations, its report lists {listed}")
    antenna = [int(m.group(1)) for m in ANT_PINS.finditer(timing_log)]
    if len(antenna) != 1:
        raise FlowError(f"the slow timing log has {len(antenna)} ANT-0001 lines, not one")
    return counts[-1] + antenna[0]


# CELLS
def read_cells(text):
    """Cells that do logic or drive, their area and the die's side, from timing.tcl's cells.txt."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "cells" and len(fields) == 2:
            found["cells"] = int(fields[1])
        elif fields[0] == "cell_area_um2" and len(fields) == 2:
            found["cell_area_um2"] = float(fields[1])
        elif fields[0] == "die_um" and len(fields) == 3:
            found["die_side_um"] = max(float(fields[1]), float(fields[2]))
        elif fields[0] == "antenna_nets" and len(fields) == 2:
            found["antenna_nets"] = int(fields[1])
        else:
            raise FlowError(f"cells report: unknown line {line!r}")
    for key in ("cells", "cell_area_um2", "die_side_um", "antenna_nets"):
        if key not in found:
            raise FlowError(f"cells report: no {key}")
    return found


def read_run(work):
    """Every figure of a finished flow/run.sh folder."""
    work = Path(work)
    figures = {}
    for corner in CORNERS:
        slacks = read_slacks(_text(work / "timing" / f"{corner}.txt"), f"{corner} timing")
        figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
        figures[f"hold_slack_{corner}_ns"] = slacks["hold"]
    figures["derate_pct"] = round(min(read_derate(_text(work / "timing" / f"{c}.sdc")) for c in CORNERS), 3)
    figures["route_violations"] = read_route_violations(
        _text(work / LOGS / "5_2_route.log"), _text(work / REPORTS / "5_route_drc.rpt"),
        _text(work / "timing" / "slow.log"))
    cells = read_cells(_text(work / "timing" / "cells.txt"))
    for key in ("cells", "cell_area_um2", "die_side_um"):
        figures[key] = cells[key]
    return figures


def run_flow(work):
    """Run flow/run.sh in work; return its wall and CPU seconds."""
    start_wall = time.monotonic()
    start_cpu = os.times()
    result = subprocess.run(["sh", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT)
    end_cpu = os.times()
    if result.returncode != 0:
        raise FlowError(f"flow/run.sh exited with {result.returncode}")
    cpu = (end_cpu.children_user - start_cpu.children_user) + (end_cpu.children_system - start_cpu.children_system)
    return time.monotonic() - start_wall, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bench flow: the logic through the stock OpenROAD flow, read back.")
    parser.add_argument("--read", metavar="WORK", help="read a finished flow/run.sh folder instead of running it in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        if args.read:
            figures = read_run(args.read)
        else:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise FlowError("SIGNOFF_DIR is not set (or give --read WORK)")
            work = Path(folder) / "flow"
            wall, cpu = run_flow(work)
            figures = read_run(work)
            figures["flow_wall_s"] = round(wall, 1)
            figures["flow_cpu_s"] = round(cpu, 1)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
