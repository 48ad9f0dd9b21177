import numpy as np
import pytest

from line import tx
from model import budget

STEP = 6.25e-12
LEVELS = tx.nrzi(tx.stuff(tx.prbs7(600, state=0x5A))[0])[:600]


def pulse(ui, postcursor=0.0, rise=40e-12):
    """A unit pulse of one UI with linear edges of rise, delayed 2 ns, and a flat postcursor UI."""
    time = np.arange(round(100e-9 / STEP)) * STEP
    start = 2e-9
    up = np.clip((time - start) / rise, 0, 1)
    down = np.clip((time - start - ui) / rise, 0, 1)
    tail = np.clip((time - start - ui) / rise, 0, 1) - np.clip((time - start - 2 * ui) / rise, 0, 1)
    return time, up - down + postcursor * tail


@pytest.mark.parametrize("ui", [1e-9, 2e-9])
def test_clean_pulse_opens_the_whole_swing_with_no_isi(ui):
    time, wave = pulse(ui)
    height, phase = budget.pattern_eye(time, wave, LEVELS, ui)
    assert height == pytest.approx(2 * budget.SWING, rel=1e-6)
    assert budget.isi_jitter(time, wave, LEVELS, ui) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("ui", [1e-9, 2e-9])
def test_postcursor_closes_the_eye_and_spreads_the_crossings(ui):
    time, wave = pulse(ui, postcursor=0.25)
    height, _ = budget.pattern_eye(time, wave, LEVELS, ui)
    # the worst pattern takes 0.25 of the main cursor from each side
    assert height == pytest.approx(2 * budget.SWING * 0.75, rel=1e-3)
    # a rising crossing from -0.75 or -1.25 to +0.75 falls at 1/2 or 5/8 of the 40 ps edge
    assert budget.isi_jitter(time, wave, LEVELS, ui) == pytest.approx(0.125 * 40e-12 / ui, rel=0.05)


def test_grid_that_does_not_divide_the_ui_fails():
    time, wave = pulse(1e-9)
    with pytest.raises(budget.BudgetError):
        budget.isi_jitter(time * 1.01, wave, LEVELS, 1e-9)
