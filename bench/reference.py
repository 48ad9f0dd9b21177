#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "reference.spice"
OSDI = ("psp103.osdi", "psp103_nqs.osdi")
# The ring's period at tt is about 8.5 ns; a run outside this band simulated something else.
PERIOD_BAND_S = (5e-9, 12e-9)


class ReferenceError(Exception):
    pass


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ReferenceError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise ReferenceError(f"{folder} is missing")
    return folder


def prepare(folder):
    kit = kit_folder()
    models = [kit / "osdi" / name for name in OSDI]
    for path in models + [kit / "models" / "cornerMOSlv.lib"]:
        if not path.is_file():
            raise ReferenceError(f"kit file {path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck"]
                                                 + [f"osdi {path}" for path in models]) + "\n")
    (folder / "header.spice").write_text(f".lib {kit / 'models' / 'cornerMOSlv.lib'} mos_tt\n")
    (folder / "reference.spice").write_text(DECK.read_text())


def period(log):
    found = re.search(r"^period_s\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise ReferenceError("the reference deck printed no period_s")
    value = float(found[1])
    if not PERIOD_BAND_S[0] <= value <= PERIOD_BAND_S[1]:
        raise ReferenceError(f"the reference ring's period is {value:.3e} s, outside {PERIOD_BAND_S}")
    return value


def run(folder):
    """CPU seconds of ngspice on the reference deck, user and system, one thread."""
    prepare(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "reference.spice"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "reference.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*error", done.stdout, re.IGNORECASE | re.MULTILINE):
        raise ReferenceError(f"ngspice failed on the reference deck (exit {done.returncode}); see {folder}/reference.log")
    period(done.stdout)
    return after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU seconds of the fixed reference deck on this machine.")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "reference")
    args = parser.parse_args(argv)
    seconds = run(args.folder)
    print(f"reference_cpu_s = {seconds:.2f}")


if __name__ == "__main__":
    try:
        main()
    except ReferenceError as error:
        print(f"reference: {error}", file=sys.stderr)
        sys.exit(1)
