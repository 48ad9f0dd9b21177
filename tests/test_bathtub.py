import math

import numpy as np
import pytest

from line import tx
from model import plot_bathtub, run

UI = 1e-9
POINTS = 256               # a UI, so each edge is a ramp of 1/256 UI
SWING = 0.1


def square_wave(levels, first_edge=2e-9, ramp_ui=0.0):
    """NRZ of +-SWING, level n from first_edge + n UI, with linear edges of ramp_ui centred on each boundary."""
    time = first_edge + UI * np.arange(len(levels) * POINTS) / POINTS
    volts = np.repeat(SWING * (2.0 * np.asarray(levels) - 1.0), POINTS)
    if ramp_ui:
        width = round(ramp_ui * POINTS)
        volts = np.convolve(volts, np.ones(width) / width, "same")
    return time, volts


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def test_noise_and_jitter_set_the_opening():
    # Edges of 0.4 UI make the noise of SWING / 20 worth 0.01 UI at the crossing, so with 0.01 UI
    # of jitter the crossing spreads by 0.01 sqrt(2) UI and phase p errs at T Q(p / 0.0141), with
    # T the transition density, 64/127 for PRBS7. T Q(x / 0.0141) = 1e-12 at x = 0.098 UI.
    levels = tx.prbs7(600, state=0x5A)
    time, volts = square_wave(levels, ramp_ui=0.4)
    phases, probability = plot_bathtub.bathtub(time, volts, levels[1:-1], UI, 2e-9 + UI, SWING / 20, 0.01 * UI)
    density = np.mean(np.diff(levels[:-1]) != 0)
    assert density == pytest.approx(64 / 127, abs=0.01)

    spread = 0.01 * math.sqrt(2)
    for index in (4, 8):
        expected = density * (q_function(phases[index] / spread) + q_function((1 - phases[index]) / spread))
        assert probability[index] == pytest.approx(expected, rel=0.1)
    assert probability[64] == plot_bathtub.FLOOR
    assert plot_bathtub.opening(phases, probability) == pytest.approx(0.804, abs=0.02)

    # twice the jitter gives 0.69 UI
    phases, probability = plot_bathtub.bathtub(time, volts, levels[1:-1], UI, 2e-9 + UI, SWING / 20, 0.02 * UI)
    assert plot_bathtub.opening(phases, probability) == pytest.approx(0.690, abs=0.02)


def test_noise_alone_sets_the_floor():
    levels = tx.prbs7(300, state=0x5A)
    time, volts = square_wave(levels)
    _, probability = plot_bathtub.bathtub(time, volts, levels[1:-1], UI, 2e-9 + UI, SWING / 3, 0.0)
    assert np.median(probability) == pytest.approx(q_function(3), rel=0.05)


def test_swapped_levels_close_the_eye():
    levels = tx.prbs7(300, state=0x5A)
    time, volts = square_wave(levels)
    swapped = [1 - level for level in levels[1:-1]]
    phases, probability = plot_bathtub.bathtub(time, volts, swapped, UI, 2e-9 + UI, SWING / 50, 0.01 * UI)
    assert plot_bathtub.opening(phases, probability) == 0


def test_short_waveform_fails():
    levels = tx.prbs7(60, state=0x5A)
    time, volts = square_wave(levels)
    with pytest.raises(run.ModelError):
        plot_bathtub.bathtub(time, volts, levels, UI, 2e-9, 1e-3, 0.01 * UI)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(run.ModelError):
        plot_bathtub.main([str(tmp_path / "none.json"), str(tmp_path / "out.png")])
