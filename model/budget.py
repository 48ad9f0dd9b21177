#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import ladder  # noqa: E402
from line import rates, tx  # noqa: E402

SWING = 0.4                # volts a side of zero, 800 mVppd into a matched load
CODES = 8
STOP = 20e9
STEP = 10e6
PAD_TO = 80e9              # zero padding gives a 6.25 ps time grid
PATTERN_UI = 2540
Q_1E12 = 7.03

# Timing terms that are not computed here, in UI each side
RANDOM_JITTER_RMS = 0.01
PHASE_QUANTISATION = 1 / 14
PHASE_ERROR = 0.02
WINDOW_DRIFT = 0.04


class BudgetError(Exception):
    pass


# CTLE
def read_ctle(path):
    """Two-stage CTLE response for every boost code from the ctle bench's ctle_ac.txt."""
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BudgetError(f"cannot read {path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != 1 + 4 * CODES or table.shape[0] < 50:
        raise BudgetError(f"{path} has shape {table.shape}, expects {1 + 4 * CODES} columns")
    freq = table[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise BudgetError(f"{path}: frequency is not increasing")
    chain = [table[:, 3 + 4 * code] + 1j * table[:, 4 + 4 * code] for code in range(CODES)]
    return freq, chain


def resample(freq, response, grid):
    """Response on a linear grid from a log sweep, by magnitude and unwrapped phase."""
    if grid[-1] > freq[-1] * 1.0001:
        raise BudgetError("the CTLE sweep stops below the grid")
    magnitude = np.interp(np.log(np.maximum(grid, freq[0])), np.log(freq), np.log(np.abs(response)))
    phase = np.interp(np.log(np.maximum(grid, freq[0])), np.log(freq), np.unwrap(np.angle(response)))
    return np.exp(magnitude + 1j * phase)


# PULSE AND EYE
def cursors(time, pulse, phase, ui):
    """Pulse samples one UI apart, taken phase UI after the start of the main UI."""
    main = np.argmax(pulse)
    start = time[main] - ui / 2
    offsets = np.arange(-4, 40)
    return np.interp(start + (phase + offsets) * ui, time, pulse), offsets


def pattern_eye(time, pulse, levels, ui, steps=64):
    """Inner eye and best phase of the line pattern, by superposition of the pulse response."""
    signs = 2.0 * np.asarray(levels) - 1.0
    best = (-np.inf, 0.0)
    for phase in (np.arange(steps) + 0.5) / steps:
        taps, offsets = cursors(time, pulse, phase, ui)
        wave = np.zeros(signs.size)
        for tap, offset in zip(taps, offsets):
            wave += SWING * tap * np.roll(signs, offset)
        keep = slice(60, signs.size - 60)
        ones, zeros = wave[keep][signs[keep] > 0], wave[keep][signs[keep] < 0]
        height = ones.min() - zeros.max()
        if height > best[0]:
            best = (height, phase)
    return best


def isi_jitter(time, pulse, levels, ui):
    """Peak-to-peak spread of zero crossings, in UI, of the line pattern through the pulse response."""
    signs = 2.0 * np.asarray(levels) - 1.0
    step = time[1] - time[0]
    per_ui = int(round(ui / step))
    if abs(per_ui * step - ui) > 1e-15:
        raise BudgetError("the time grid does not divide the UI")
    taps = pulse[: 48 * per_ui]
    impulses = np.zeros(signs.size * per_ui)
    impulses[::per_ui] = SWING * signs
    # by FFT, since a direct convolution of a 2 ns UI on this grid takes minutes
    size = impulses.size + taps.size
    wave = np.fft.irfft(np.fft.rfft(impulses, size) * np.fft.rfft(taps, size), size)[: impulses.size]
    wave = wave[60 * per_ui: -60 * per_ui]
    index = np.nonzero(np.sign(wave[:-1]) != np.sign(wave[1:]))[0]
    fraction = wave[index] / (wave[index] - wave[index + 1])
    phase = ((index + fraction) / per_ui) % 1.0
    centre = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)
    spread = (phase - centre + 0.5) % 1.0 - 0.5
    return spread.max() - spread.min()


# BUDGET OF ONE RATE
def rate_budget(rate, grid, channel, ctle_freq, chains, levels):
    """Eye, ISI and boost of every code at one line rate, and the code chosen for it."""
    ui = rates.ui(rate)
    nyquist = 0.5 / ui
    padded = np.arange(0.0, PAD_TO + STEP / 2, STEP)
    rows = []
    for code, chain in enumerate(chains):
        transfer = np.zeros(padded.size, dtype=complex)
        transfer[: grid.size] = channel * resample(ctle_freq, chain, grid)
        time, pulse = ladder.pulse_response(padded, transfer, start=0.0, width=ui)
        height, phase = pattern_eye(time, pulse, levels, ui)
        taps, offsets = cursors(time, pulse, phase, ui)
        worst = SWING * 2 * (taps[offsets == 0][0] - np.abs(taps[offsets != 0]).sum())
        gain = abs(np.interp(nyquist, grid, transfer[: grid.size]))
        rows.append({
            "code": code,
            "eye_mv": round(1e3 * height, 1),
            "worst_case_eye_mv": round(1e3 * worst, 1),
            "isi_jitter_ui": round(isi_jitter(time, pulse, levels, ui), 3),
            "boost_db_nyquist": round(20 * np.log10(abs(resample(ctle_freq, chain, np.array([nyquist]))[0])
                                                    / abs(chain[0])), 2),
            "gain_db_nyquist": round(20 * np.log10(gain), 2),
        })

    # More boost adds crossing jitter and noise for an eye that has stopped growing, so the lowest
    # code within 1 % of the best eye is taken.
    best = max(row["eye_mv"] for row in rows)
    chosen = min((row for row in rows if row["eye_mv"] >= 0.99 * best), key=lambda row: row["code"])
    margin = 0.5 - (chosen["isi_jitter_ui"] / 2 + Q_1E12 * RANDOM_JITTER_RMS
                    + PHASE_QUANTISATION + PHASE_ERROR + WINDOW_DRIFT)
    return {
        "ui_s": ui,
        "nyquist_hz": nyquist,
        "channel_loss_db_nyquist": round(-20 * np.log10(abs(np.interp(nyquist, grid, channel))), 2),
        "boost_code": chosen["code"],
        "codes": rows,
        "timing_ui_each_side": {
            "isi": round(chosen["isi_jitter_ui"] / 2, 3),
            "random_jitter_1e12": round(Q_1E12 * RANDOM_JITTER_RMS, 3),
            "phase_quantisation": round(PHASE_QUANTISATION, 3),
            "phase_error": PHASE_ERROR,
            "window_drift": WINDOW_DRIFT,
            "left": round(margin, 3),
        },
    }


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Loss, boost, eye and jitter budget at the typical corner.")
    parser.add_argument("ctle_ac", help="ctle_ac.txt from the ctle bench at tt")
    parser.add_argument("--output", default=str(rates.BUDGET))
    args = parser.parse_args(argv)

    grid, channel = ladder.ac_response(stop=STOP, points=int(STOP / STEP))
    ctle_freq, chains = read_ctle(args.ctle_ac)
    payload = tx.prbs7(PATTERN_UI, state=0x5A)
    levels = tx.nrzi(tx.stuff(payload)[0])[:PATTERN_UI]

    result = {
        "generator": "model/budget.py, from the ctle bench at tt and channel/channel.spice",
        "rates": {rate: rate_budget(rate, grid, channel, ctle_freq, chains, levels) for rate in rates.UI_S},
    }
    Path(args.output).write_text(json.dumps(result, indent=2) + "\n")

    for rate, budget in result["rates"].items():
        print(f"{rate} rate, UI {budget['ui_s'] * 1e9:g} ns: channel loss at {budget['nyquist_hz'] / 1e6:g} MHz "
              f"{budget['channel_loss_db_nyquist']:.2f} dB")
        print("code  boost dB  eye mV  worst mV  ISI UI pp")
        for row in budget["codes"]:
            print(f"{row['code']:4d}  {row['boost_db_nyquist']:8.2f}  {row['eye_mv']:6.1f}  "
                  f"{row['worst_case_eye_mv']:8.1f}  {row['isi_jitter_ui']:9.3f}")
        print(f"boost code {budget['boost_code']}, timing margin {budget['timing_ui_each_side']['left']:.3f} UI "
              "each side")


if __name__ == "__main__":
    try:
        main()
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
