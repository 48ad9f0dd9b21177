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

from model import run  # noqa: E402

LEAD_UI = 1500             # static line, longer than calibration
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "black", "tab:cyan"]


def training(outcome):
    """Times (s) and the seven codes at each change of the trims up to the end of calibration."""
    end = run.calibration_end(outcome)
    steps, last = [], None
    for time, _, _, _, codes in outcome.states:
        if time > end:
            break
        if codes != last:
            steps.append((time, codes))
            last = codes
    if len(steps) < 2:
        raise run.ModelError("the trims never moved during calibration")
    return steps, end


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim codes through offset calibration, from the model.")
    parser.add_argument("params", help="params.json of a characterisation")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--folder", default=str(ROOT / "build" / "model" / "plot"), help="build and run folder")
    args = parser.parse_args(argv)

    params = run.load_params(args.params)
    folder = Path(args.folder)
    run.ensure_build(folder)
    offsets, ctle1_offset = run.draw_offsets(params)
    outcome = run.simulate(folder, "training", params, [0] * LEAD_UI, 0, run.TX_DELAY_S, LEAD_UI * params["ui_s"],
                           offsets, ctle1_offset)
    steps, end = training(outcome)

    times = [1e9 * time for time, _ in steps] + [1e9 * end]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    # Phases share their first trial codes, so the lines narrow from phase 0 to 6 to stay visible
    # where they overlap, and are drawn without antialiasing to keep their colours in the palette.
    for phase in range(run.PHASES):
        codes = [step[1][phase] for step in steps]
        axes.step(times, codes + codes[-1:], where="post", linewidth=4.0 - 0.5 * phase, antialiased=False,
                  color=COLOURS[phase], label=f"phase {phase}, offset {1e3 * offsets[phase]:+.1f} mV")
    axes.set_xlabel("time from power-up (ns)")
    axes.set_ylabel("trim code")
    axes.set_title(f"Offset calibration in the model ({params['corner']}): real logic, "
                   f"{params['sampler']['trim_step_v'] * 1e3:.1f} mV a code", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()

    # A 16-colour palette keeps the committed PNG small. The octree method keeps the seven line
    # colours, which median cut merged.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    image = Image.open(buffer).convert("RGB").quantize(colors=16, method=Image.Quantize.FASTOCTREE)
    image.save(args.output, optimize=True)
    for phase, code in enumerate(steps[-1][1]):
        print(f"trim_{phase} = {code}")


if __name__ == "__main__":
    try:
        main()
    except run.ModelError as error:
        print(f"plot_training: {error}", file=sys.stderr)
        sys.exit(1)
