#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

EYE_LIMIT_MV = 1.0
ENERGY_LIMIT_PCT = 1.0
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (-?[0-9.eE+-]+)$")


class CompareError(Exception):
    pass


def figures(folder):
    """Figures that a lane run printed in its command.log."""
    path = Path(folder) / "command.log"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error}") from error
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in ("eye_mv", "energy_pj", "max_step_ps", "trtol", "ui_ps", "bits_checked")
               if name not in found]
    if missing:
        raise CompareError(f"{path} holds no " + ", ".join(missing))
    return found


def replays(folder):
    """Each run's demultiplexer words and the logic's delivered words, by run."""
    runs = {}
    for path in sorted(Path(folder).glob("replay_*")):
        try:
            samples = (path / "words.hex").read_text().split()
            delivered = [line for line in (path / "replay.log").read_text().splitlines() if line.startswith("word ")]
        except OSError as error:
            raise CompareError(f"cannot read the replay in {path}: {error}") from error
        if not samples or not delivered:
            raise CompareError(f"{path} holds no words")
        runs[path.name] = (samples, delivered)
    if not runs:
        raise CompareError(f"{folder} holds no replayed words")
    return runs


def differing_bits(first, second):
    """Demultiplexer samples that differ between two lists of 28-bit hex words, and the words beyond the shorter."""
    count = sum(bin(int(a, 16) ^ int(b, 16)).count("1") for a, b in zip(first, second))
    return count + 28 * abs(len(first) - len(second))


def compare(coarse, fine):
    """Verdict of a lane run at a time step cap against a run at half that cap."""
    first, second = figures(coarse), figures(fine)
    if first["ui_ps"] != second["ui_ps"]:
        raise CompareError(f"the runs are at UIs of {first['ui_ps']} and {second['ui_ps']} ps")
    if abs(first["max_step_ps"] - 2 * second["max_step_ps"]) > 1e-6:
        raise CompareError(f"caps of {first['max_step_ps']} and {second['max_step_ps']} ps are not a factor 2 apart")
    if second["trtol"] > first["trtol"]:
        raise CompareError(f"the reference run allows a larger truncation error ({second['trtol']} against "
                           f"{first['trtol']})")
    coarse_runs, fine_runs = replays(coarse), replays(fine)
    if coarse_runs.keys() != fine_runs.keys():
        raise CompareError("the runs hold different payload seeds")
    # The logic's words are the decisions. A sampler that fires on a data edge may decide either
    # way, so differing samples are counted but not held against the cap.
    delivered = sum(coarse_runs[run][1] != fine_runs[run][1] for run in coarse_runs)
    samples = sum(differing_bits(coarse_runs[run][0], fine_runs[run][0]) for run in coarse_runs)
    eye = abs(first["eye_mv"] - second["eye_mv"])
    energy = abs(first["energy_pj"] - second["energy_pj"]) / second["energy_pj"] * 100
    return {
        "cap_ps": first["max_step_ps"],
        "half_cap_ps": second["max_step_ps"],
        "trtol": first["trtol"],
        "trtol_half_cap": second["trtol"],
        "runs_delivering_otherwise": delivered,
        "samples_differing": samples,
        "eye_mv": first["eye_mv"],
        "eye_mv_half_cap": second["eye_mv"],
        "eye_difference_mv": round(eye, 2),
        "energy_pj": first["energy_pj"],
        "energy_pj_half_cap": second["energy_pj"],
        "energy_difference_pct": round(energy, 2),
        "cap_holds": int(delivered == 0 and eye <= EYE_LIMIT_MV and energy <= ENERGY_LIMIT_PCT),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="A lane run at a time step cap against one at half the cap.")
    parser.add_argument("coarse", help="run folder of the lane bench at the cap")
    parser.add_argument("fine", help="run folder of the lane bench at half the cap")
    args = parser.parse_args(argv)
    for name, value in compare(args.coarse, args.fine).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except CompareError as error:
        print(f"compare_step: {error}", file=sys.stderr)
        sys.exit(1)
