#!/usr/bin/env python3
import argparse
import json
import os
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TICKS = os.sysconf("SC_CLK_TCK")
INTERVAL_S = 0.5


class CostError(Exception):
    pass


# SAMPLING
# signoff keeps no CPU time of its runs, so the sign-off's processes are sampled from /proc while it
# runs. Each process is tied to its run folder (SIGNOFF_DIR for a command bench and whatever it
# starts, the working folder for a deck's ngspice and the layout tools), and its own user and system
# time is kept as last seen. A process counts up to one interval short, and one that lives less than
# an interval may be missed, so the figures are a little low.
def read_stat(text):
    """(command, parent, own CPU ticks, start tick) from the text of /proc/PID/stat."""
    try:
        left, right = text.index("("), text.rindex(")")
        fields = text[right + 2:].split()
        return text[left + 1:right], int(fields[1]), int(fields[11]) + int(fields[12]), int(fields[19])
    except (ValueError, IndexError) as error:
        raise CostError(f"unreadable stat line: {text[:80]!r}") from error


def run_folder(pid):
    """The folder a process works for, or None once it has gone."""
    try:
        environ = Path(f"/proc/{pid}/environ").read_bytes().split(b"\0")
        for entry in environ:
            if entry.startswith(b"SIGNOFF_DIR="):
                return os.path.realpath(entry[len(b"SIGNOFF_DIR="):].decode(errors="replace"))
        return os.path.realpath(os.readlink(f"/proc/{pid}/cwd"))
    except OSError:
        return None


def watch(output, under, interval=INTERVAL_S):
    """Sample every process working under the folder until SIGTERM, then write what was seen."""
    under = os.path.realpath(under)
    seen, skipped = {}, set()
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    while not stop:
        now = time.time()
        for name in os.listdir("/proc"):
            if not name.isdigit() or int(name) == os.getpid():
                continue
            try:
                command, _, ticks, started = read_stat(Path(f"/proc/{name}/stat").read_text())
            except (OSError, CostError):
                continue
            key = f"{name}:{started}"
            if key in skipped:
                continue
            if key not in seen:
                folder = run_folder(name)
                if folder is None or not (folder + os.sep).startswith(under + os.sep):
                    skipped.add(key)
                    continue
                seen[key] = {"command": command, "folder": folder, "first": now, "last": now, "ticks": ticks}
            seen[key]["last"] = now
            seen[key]["ticks"] = ticks
        time.sleep(interval)
    Path(output).write_text(json.dumps({"under": under, "ticks_per_s": TICKS, "interval_s": interval,
                                        "processes": list(seen.values())}))


# ATTRIBUTION
def place(folder, under):
    """(configuration, group, run) of a folder under build/signoff.

    A bench's run is spec/BENCH/POINT; a fault's rerun of a bench is faults/FAULT/run/spec/BENCH/POINT.
    Anything else a configuration runs (extraction, DRC, LVS, a fault's own check) is its layout and
    fault work.
    """
    try:
        parts = Path(folder).relative_to(under).parts
    except ValueError as error:
        raise CostError(f"{folder} lies outside {under}") from error
    if not parts:
        raise CostError(f"{folder} is the sign-off folder itself")
    configuration, rest = parts[0], parts[1:]
    if len(rest) >= 3 and rest[0] == "spec":
        return configuration, f"bench {rest[1]}", "/".join(rest[:3])
    if len(rest) >= 6 and rest[0] == "faults" and rest[2:4] == ("run", "spec"):
        return configuration, f"bench {rest[4]}", "/".join(rest[:6])
    if len(rest) >= 2 and rest[0] == "faults":
        return configuration, "faults, other checks", "/".join(rest[:2])
    return configuration, "layout checks", "/".join(rest[:2]) if rest else configuration


def tally(samples):
    """CPU seconds a group and a run, and each run's wall span, from the watcher's file."""
    under = samples["under"]
    ticks = samples["ticks_per_s"]
    groups = defaultdict(float)
    runs = defaultdict(lambda: {"cpu_s": 0.0, "first": None, "last": None})
    for process in samples["processes"]:
        configuration, group, run = place(process["folder"], under)
        seconds = process["ticks"] / ticks
        groups[(configuration, group)] += seconds
        entry = runs[(configuration, group, run)]
        entry["cpu_s"] += seconds
        entry["first"] = process["first"] if entry["first"] is None else min(entry["first"], process["first"])
        entry["last"] = process["last"] if entry["last"] is None else max(entry["last"], process["last"])
    return dict(groups), {key: {"cpu_s": value["cpu_s"], "wall_s": value["last"] - value["first"]}
                          for key, value in runs.items()}


def benches_run(under):
    """(configuration, bench) of every bench the sign-off ran, from its run folders."""
    found = set()
    for configuration in sorted(Path(under).iterdir()):
        spec = configuration / "spec"
        if spec.is_dir():
            found |= {(configuration.name, f"bench {bench.name}") for bench in spec.iterdir() if bench.is_dir()}
    return found


def report(samples, expected):
    """Lines of the cost print. A bench that ran with no CPU seen fails it."""
    groups, runs = tally(samples)
    missing = sorted(key for key in expected if groups.get(key, 0.0) <= 0.0)
    if missing:
        raise CostError("no CPU time was seen for " + ", ".join(f"{group} of {name}" for name, group in missing))
    lines = [f"{'configuration':<14}{'work':<30}{'CPU min':>9}{'runs':>6}{'longest run':>30}"]
    for (configuration, group), seconds in sorted(groups.items(), key=lambda item: -item[1]):
        mine = {run: value for (name, kind, run), value in runs.items() if (name, kind) == (configuration, group)}
        longest_run, longest = max(mine.items(), key=lambda item: item[1]["wall_s"])
        where = f"{longest_run.split('/')[-1]} {longest['wall_s'] / 60:.1f} min wall"
        lines.append(f"{configuration:<14}{group:<30}{seconds / 60:>9.1f}{len(mine):>6}{where:>30}")
    (configuration, group, run), longest = max(runs.items(), key=lambda item: item[1]["wall_s"])
    total = sum(groups.values())
    lines.append(f"sampled: {total / 60:.1f} CPU min in {len(runs)} runs")
    lines.append(f"longest single run: {configuration} {group}, {run}, {longest['wall_s'] / 60:.1f} min wall, "
                 f"{longest['cpu_s'] / 60:.1f} CPU min")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of the sign-off's benches, sampled while it runs.")
    commands = parser.add_subparsers(dest="command", required=True)
    watching = commands.add_parser("watch")
    watching.add_argument("output", type=Path)
    watching.add_argument("--under", type=Path, default=ROOT / "build" / "signoff")
    printing = commands.add_parser("report")
    printing.add_argument("samples", type=Path)
    args = parser.parse_args(argv)
    if args.command == "watch":
        watch(args.output, args.under)
        return
    try:
        samples = json.loads(args.samples.read_text())
        lines = report(samples, benches_run(samples["under"]))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CostError(f"cannot read {args.samples}: {error!r}") from error
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except CostError as error:
        print(f"ci_cost: {error}", file=sys.stderr)
        sys.exit(1)
