#!/usr/bin/env python3
import argparse
import io
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from line import measure, rates, tx  # noqa: E402
from model import run  # noqa: E402

BURST_BITS = 3000
SKIP_UI = 100
PHASE_STEPS = 128
QUADRATURE = 24            # Gauss-Hermite points over the jitter
FLOOR = 1e-18
AIM = 1e-12


def bathtub(time, volts, levels, ui, first_edge, noise_rms_v, jitter_rms_s, steps=PHASE_STEPS):
    """Bit error probability at each sampling phase of the UI, from the noiseless waveform.

    The decision at phase p of UI n is wrong when the noise pushes v(t_n + p UI + j) across zero, so
    its probability is Q(s_n v / noise_rms_v), averaged over the Gaussian jitter j and over the UIs.
    levels[n] is the level of the UI that starts at first_edge + n UI at the measured node.
    """
    signs = 2.0 * np.asarray(levels) - 1.0
    starts = first_edge + ui * np.arange(signs.size)
    inside = (starts - 4 * jitter_rms_s >= time[0]) & (starts + ui + 4 * jitter_rms_s <= time[-1])
    if inside.sum() < 100:
        raise run.ModelError("the bathtub needs 100 UIs or more inside the waveform")
    nodes, weights = np.polynomial.hermite_e.hermegauss(QUADRATURE)
    weights = weights / weights.sum()
    q_function = np.vectorize(lambda x: 0.5 * math.erfc(x / math.sqrt(2)))

    phases = (np.arange(steps) + 0.5) / steps
    probability = np.zeros(steps)
    for index, phase in enumerate(phases):
        for node, weight in zip(nodes, weights):
            samples = np.interp(starts[inside] + phase * ui + node * jitter_rms_s, time, volts)
            probability[index] += weight * np.mean(q_function(signs[inside] * samples / noise_rms_v))
    return phases, np.maximum(probability, FLOOR)


def opening(phases, probability, aim=AIM):
    """Width in UI of the phases at or below aim, over the widest such run."""
    good = probability <= aim
    best = run_length = 0
    for flag in np.concatenate([good, good]):
        run_length = run_length + 1 if flag else 0
        best = max(best, run_length)
    return min(best, phases.size) / phases.size


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bathtub at ctle #2 from the model's waveform, noise and jitter.")
    parser.add_argument("params", help="params.json of a characterisation")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--folder", default=str(ROOT / "build" / "model" / "plot"), help="build and run folder")
    parser.add_argument("--summary", help="JSON file for the opening and the noise and jitter it assumed")
    args = parser.parse_args(argv)

    params = run.load_params(args.params)
    folder = Path(args.folder)
    run.ensure_build(folder)
    ui = params["ui_s"]
    payload, _ = run.payload_chunk(tx.prbs7(BURST_BITS + 64, state=0x5A), 0, BURST_BITS)
    levels, starts = run.line_of_bursts([payload], [0], lead_ui=1500)
    window = (starts[0] + SKIP_UI, starts[0] + len(payload))
    offsets, ctle1_offset = run.draw_offsets(params)
    outcome = run.simulate(folder, "bathtub", params, levels, 0, run.TX_DELAY_S,
                           run.TX_DELAY_S + len(levels) * ui, offsets, ctle1_offset,
                           register_writes=run.boost_write(rates.boost_code("full")),
                           dump=(run.TX_DELAY_S + (window[0] - 4) * ui, run.TX_DELAY_S + (window[1] + 4) * ui))
    time, volts = outcome.grid
    pattern = levels[window[0]:window[1]]
    delay = measure.align_levels(time, volts, pattern, ui, run.TX_DELAY_S + window[0] * ui, 5e-9)
    noise = params["sampler"]["noise_rms_v"]
    jitter = params["clocks"]["rj_rms_ui"]
    phases, probability = bathtub(time, volts, pattern, ui, run.TX_DELAY_S + window[0] * ui + delay, noise,
                                  jitter * ui)
    width = opening(phases, probability)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    axes.semilogy(phases, probability, color="tab:blue")
    axes.axhline(AIM, color="tab:red", linewidth=0.8)
    axes.set_ylim(FLOOR, 1)
    axes.set_xlim(0, 1)
    axes.set_xlabel("sampling phase in the UI at ctle #2 (UI)")
    axes.set_ylabel("bit error probability")
    axes.set_title(f"Model at {params['corner']}, {len(pattern)} UI, {1e3 * noise:.2f} mV and {jitter:.3f} UI rms: "
                   f"{width:.2f} UI open at 1e-12", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()

    # a 16-colour palette keeps the committed PNG small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    Image.open(buffer).convert("RGB").quantize(colors=16).save(args.output, optimize=True)
    print(f"opening_ui_1e12 = {width:.3f}")
    if args.summary:
        summary = {"corner": params.get("corner"), "params": str(Path(args.params).resolve()), "ui": len(pattern),
                   "noise_rms_v": noise, "rj_rms_ui": jitter, "opening_ui_1e12": round(width, 3)}
        Path(args.summary).write_text(json.dumps(summary, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (run.ModelError, measure.MeasureError) as error:
        print(f"plot_bathtub: {error}", file=sys.stderr)
        sys.exit(1)
