#!/usr/bin/env python3
import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import lane, rawfile  # noqa: E402
from line import measure  # noqa: E402

SKIP_UI = 40


def main(argv=None):
    parser = argparse.ArgumentParser(description="Eye at ctle #2 from the lane bench's lane.raw.")
    parser.add_argument("raw", help="lane.raw of a lane run")
    parser.add_argument("corner", help="corner of that run, for the title")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--rate", choices=tuple(lane.PLANS), default="full", help="line rate of that run")
    parser.add_argument("--seed", type=lambda text: int(text, 0), help="payload seed of that run")
    parser.add_argument("--run-ui", type=int, help="length of that run in UI, if not the rate's present plan")
    args = parser.parse_args(argv)
    plan = lane.PLANS[args.rate]
    seed = plan.seeds[0] if args.seed is None else args.seed
    run_ui = plan.run_ui if args.run_ui is None else args.run_ui
    ui = plan.ui

    data = rawfile.read(args.raw)
    time = data["time"]
    eye = data["v(eye_p)"] - data["v(eye_n)"]
    _, _, levels = lane.line_pattern(seed, run_ui)

    # the TX delay is below a UI and the path about 2 ns, so 5 ns covers the search
    first = measure.align_levels(time, eye, levels, ui, 0.0, 5e-9)
    count = int((time[-1] - first) / ui) - 1
    keep_levels = levels[SKIP_UI:count]
    start = first + SKIP_UI * ui
    height, phase = measure.eye_height(time, eye, keep_levels, ui, start)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    for index in range(keep_levels.size - 1):
        edge = start + index * ui
        window = (time >= edge - 0.5 * ui) & (time <= edge + 1.5 * ui)
        axes.plot((time[window] - edge) / ui, 1e3 * eye[window], color="tab:blue", linewidth=0.5)
    axes.axvline(phase, color="tab:red", linewidth=0.8)
    axes.set_xlim(-0.5, 1.5)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("ctle #2 output (mV differential)")
    axes.set_title(f"Transistor lane (drawn blocks extracted), {1e-6 / ui:.0f} MBd at {args.corner}: inner eye "
                   f"{1e3 * height:.0f} mV over {keep_levels.size} UI", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()

    # a 16-colour palette keeps the committed PNG small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    Image.open(buffer).convert("RGB").quantize(colors=16).save(args.output, optimize=True)
    print(f"eye_mv = {1e3 * height:.1f}")


if __name__ == "__main__":
    main()
