import numpy as np
import pytest

from model import fit

FREQ = np.logspace(6, np.log10(5e9), 120)
GAIN, ZERO, POLES = 0.65, 2.1e8, (1.2e9, 2.5e9)


def transfer(gain=GAIN, zero=ZERO, poles=POLES, pairs=()):
    return fit.rational_response(FREQ, gain, [zero], list(poles), list(pairs))


# RATIONAL FIT
def test_real_poles_and_zero_recovered():
    result = fit.fit_rational(FREQ, transfer())
    assert result["dc_gain"] == pytest.approx(GAIN, rel=0.01)
    assert result["zeros_hz"][0] == pytest.approx(ZERO, rel=0.01)
    assert result["poles_hz"] == pytest.approx(list(POLES), rel=0.01)
    assert result["pole_pairs"] == []
    assert result["error_db"] < 0.01
    assert abs(result["delay_s"]) < 1e-13


def test_complex_pair_recovered():
    result = fit.fit_rational(FREQ, transfer(poles=(), pairs=[(1.8e9, 1.2)]))
    assert result["poles_hz"] == []
    f0, q = result["pole_pairs"][0]
    assert f0 == pytest.approx(1.8e9, rel=0.01)
    assert q == pytest.approx(1.2, rel=0.01)
    assert result["zeros_hz"][0] == pytest.approx(ZERO, rel=0.01)


def test_delay_is_reported_not_fitted():
    delayed = transfer() * np.exp(-2j * np.pi * FREQ * 6e-12)
    result = fit.fit_rational(FREQ, delayed)
    assert result["delay_s"] == pytest.approx(6e-12, rel=0.05, abs=0)
    assert result["poles_hz"] == pytest.approx(list(POLES), rel=0.02)


def test_swapped_zero_and_pole_is_detected():
    swapped = transfer(zero=POLES[0], poles=(ZERO, POLES[1]))
    truth = {"dc_gain": GAIN, "zeros_hz": [ZERO], "poles_hz": list(POLES), "pole_pairs": []}
    assert fit.magnitude_error_db(FREQ, swapped, truth) > 10
    result = fit.fit_rational(FREQ, swapped)
    assert result["zeros_hz"][0] == pytest.approx(POLES[0], rel=0.01)
    assert result["poles_hz"][0] == pytest.approx(ZERO, rel=0.01)


def test_factor_of_two_in_gain_is_detected():
    truth = {"dc_gain": GAIN, "zeros_hz": [ZERO], "poles_hz": list(POLES), "pole_pairs": []}
    doubled = dict(truth, dc_gain=2 * GAIN)
    assert fit.magnitude_error_db(FREQ, transfer(), doubled) == pytest.approx(20 * np.log10(2), abs=1e-6)
    assert fit.magnitude_error_db(FREQ, 2 * transfer(), truth) == pytest.approx(20 * np.log10(2), abs=1e-6)
    assert fit.fit_rational(FREQ, 2 * transfer())["dc_gain"] == pytest.approx(2 * GAIN, rel=0.01)


def test_error_band_stops_at_stop():
    truth = {"dc_gain": GAIN, "zeros_hz": [ZERO], "poles_hz": list(POLES), "pole_pairs": []}
    bent = transfer() * np.where(FREQ > 3e9, 2.0, 1.0)
    assert fit.magnitude_error_db(FREQ, bent, truth, stop=2.9e9) < 1e-9
    assert fit.magnitude_error_db(FREQ, bent, truth) > 6


def test_a_shape_it_cannot_follow_shows_in_the_error():
    notch = transfer() * (1 + (1j * FREQ / 1.5e9) ** 2 + 1j * FREQ / (1.5e9 * 0.3))
    assert fit.fit_rational(FREQ, notch)["error_db"] > 1


@pytest.mark.parametrize("case", ["nan", "length", "order", "short", "zero", "garbage", "negative"])
def test_garbled_response_fails(case):
    freq, response = FREQ.copy(), transfer()
    if case == "nan":
        response[10] = np.nan
    elif case == "length":
        response = response[:-1]
    elif case == "order":
        freq = freq[::-1]
    elif case == "short":
        freq, response = freq[:5], response[:5]
    elif case == "zero":
        response[3] = 0
    elif case == "garbage":
        noise = np.random.default_rng(3).normal(size=(2, freq.size))
        response = noise[0] + 1j * noise[1]
    elif case == "negative":
        freq = freq - 2e6
    with pytest.raises(fit.FitError):
        fit.fit_rational(freq, response)


def test_text_input_fails():
    with pytest.raises(fit.FitError):
        fit.fit_rational(["a"] * 20, ["b"] * 20)


# LIMITER
X = np.linspace(-0.6, 0.6, 121)


def test_tanh_recovered():
    result = fit.fit_tanh(X, fit.tanh_transfer(X, 0.65, 0.5))
    assert result["gain"] == pytest.approx(0.65, rel=0.01)
    assert result["limit"] == pytest.approx(0.5, rel=0.01)
    assert result["error"] < 1e-6


def test_tanh_limit_of_half_or_double_is_told_apart():
    half = fit.fit_tanh(X, fit.tanh_transfer(X, 0.65, 0.25))
    double = fit.fit_tanh(X, fit.tanh_transfer(X, 0.65, 1.0))
    assert half["limit"] == pytest.approx(0.25, rel=0.01)
    assert double["limit"] == pytest.approx(1.0, rel=0.01)


def test_hard_clip_fits_with_a_visible_error():
    result = fit.fit_tanh(X, np.clip(0.65 * X, -0.3, 0.3))
    assert 0.01 < result["error"] < 0.2


def test_tanh_linear_transfer_gives_a_lower_bound():
    result = fit.fit_tanh(X, 0.65 * X)
    assert result["bound"]
    assert result["gain"] == pytest.approx(0.65, rel=1e-6)
    # at the sweep's end the bound falls 2 % short of the line, the least the data can rule out
    end = fit.tanh_transfer(np.array([0.6]), 0.65, result["limit"])[0]
    assert end == pytest.approx(0.98 * 0.65 * 0.6, rel=1e-4)
    assert not fit.fit_tanh(X, fit.tanh_transfer(X, 0.65, 0.5))["bound"]


@pytest.mark.parametrize("case", ["nan", "order", "one_sided", "falling", "bumpy", "short"])
def test_tanh_bad_transfer_fails(case):
    x, y = X.copy(), fit.tanh_transfer(X, 0.65, 0.5)
    if case == "nan":
        y[5] = np.nan
    elif case == "order":
        x = x[::-1]
    elif case == "one_sided":
        x = x + 1
    elif case == "falling":
        y = -y
    elif case == "bumpy":
        y[100] = y[99] - 0.05
    elif case == "short":
        x, y = x[:5], y[:5]
    with pytest.raises(fit.FitError):
        fit.fit_tanh(x, y)
