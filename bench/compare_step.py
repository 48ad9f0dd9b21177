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


def words(folder):
    """Demultiplexer words of every run of the bench, by run."""
    runs = {path.parent.name: path.read_text().split() for path in sorted(Path(folder).glob("replay_*/words.hex"))}
    if not runs or not all(runs.values()):
        raise CompareError(f"{folder} holds no replayed words")
    return runs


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
    coarse_words, fine_words = words(coarse), words(fine)
    if coarse_words.keys() != fine_words.keys():
        raise CompareError("the runs hold different payload seeds")
    differing = sum(sum(a != b for a, b in zip(coarse_words[run], fine_words[run]))
                    + abs(len(coarse_words[run]) - len(fine_words[run])) for run in coarse_words)
    eye = abs(first["eye_mv"] - second["eye_mv"])
    energy = abs(first["energy_pj"] - second["energy_pj"]) / second["energy_pj"] * 100
    return {
        "cap_ps": first["max_step_ps"],
        "half_cap_ps": second["max_step_ps"],
        "trtol": first["trtol"],
        "trtol_half_cap": second["trtol"],
        "words_differing": differing,
        "eye_mv": first["eye_mv"],
        "eye_mv_half_cap": second["eye_mv"],
        "eye_difference_mv": round(eye, 2),
        "energy_pj": first["energy_pj"],
        "energy_pj_half_cap": second["energy_pj"],
        "energy_difference_pct": round(energy, 2),
        "cap_holds": int(differing == 0 and eye <= EYE_LIMIT_MV and energy <= ENERGY_LIMIT_PCT),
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
