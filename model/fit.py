import numpy as np


class FitError(ValueError):
    pass


# RATIONAL TRANSFER
def rational_response(freq, dc_gain, zeros_hz=(), poles_hz=(), pole_pairs=()):
    """dc_gain * prod(1 + s/wz) / (prod(1 + s/wp) * prod(1 + s/(w0 q) + (s/w0)^2)).

    Zeros and poles are the positive frequencies of left half-plane roots, and a pole pair
    is [f0_hz, q].
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    response = np.full(s.shape, complex(dc_gain))
    for zero in zeros_hz:
        response = response * (1 + s / (2 * np.pi * zero))
    for pole in poles_hz:
        response = response / (1 + s / (2 * np.pi * pole))
    for f0, q in pole_pairs:
        w0 = 2 * np.pi * f0
        response = response / (1 + s / (w0 * q) + (s / w0) ** 2)
    return response


def model_response(freq, fit):
    return rational_response(freq, fit["dc_gain"], fit["zeros_hz"], fit["poles_hz"], fit.get("pole_pairs", ()))


def magnitude_error_db(freq, response, fit, stop=None):
    """Worst |20 log10 |model / response|| at or below stop."""
    freq, response = _check_response(freq, response, points=2)
    keep = freq <= (freq[-1] if stop is None else stop)
    if not keep.any():
        raise FitError("no frequency at or below the stop of the error band")
    return float(np.max(np.abs(20 * np.log10(np.abs(model_response(freq[keep], fit) / response[keep])))))


def fit_rational(freq, response, stop=5e9, phase_weight=0.1, pair_gain_db=0.01):
    """Fit a DC gain, one real zero and two real poles, or a complex pole pair if that fits better.

    The residual is the complex logarithm of model over response at or below stop, with its
    phase part scaled by phase_weight. The stages carry a few ps of delay beyond their
    dominant poles, which no zero and two poles can follow, so a full phase weight would
    trade magnitude for it. The delay left between response and fit is returned as delay_s,
    and phase_error_deg is what remains once it is taken out.
    """
    freq, response = _check_response(freq, response, points=12)
    keep = freq <= stop
    if keep.sum() < 12:
        raise FitError(f"fewer than 12 points at or below {stop:g} Hz")
    freq, response = freq[keep], response[keep]
    if np.any(np.abs(np.diff(np.unwrap(np.angle(response)))) > 1.0):
        raise FitError("the phase jumps by more than a radian between points; the sweep is garbled or too coarse")
    gain = abs(response[0]) * np.sign(response[0].real)
    if abs(response[0].imag) > 0.1 * abs(response[0]):
        raise FitError("the first point is not near DC: its phase is over 0.1 rad")

    zero, poles, pair = _linear_estimate(freq, response)
    real = _refine(freq, response, phase_weight, gain, zero, poles=poles or _split_pair(pair))
    best = real
    if pair is not None or real["error_db"] > 0.25:
        complex_fit = _refine(freq, response, phase_weight, gain, zero, pair=pair or _merge_poles(real["poles_hz"]))
        q = complex_fit["pole_pairs"][0][1]
        if q > 0.5 and complex_fit["error_db"] < real["error_db"] - pair_gain_db:
            best = complex_fit
    if not best["zeros_hz"][0] > 0 or not all(p > 0 for p in best["poles_hz"]):
        raise FitError("the fit did not converge to left half-plane roots")
    return best


def _check_response(freq, response, points):
    try:
        freq = np.asarray(freq, dtype=float)
        response = np.asarray(response, dtype=complex)
    except (TypeError, ValueError) as error:
        raise FitError(f"response is not numeric: {error}") from error
    if freq.ndim != 1 or freq.shape != response.shape:
        raise FitError("frequency and response must be matching 1-D arrays")
    if freq.size < points:
        raise FitError(f"{freq.size} points, at least {points} needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise FitError("the response holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise FitError("frequencies must be positive and increasing")
    if np.any(response == 0):
        raise FitError("the response is zero at some frequency")
    return freq, response


def _linear_estimate(freq, response, iterations=20):
    """Sanathanan-Koerner iteration for (b0 + b1 s) / (1 + a1 s + a2 s^2), s scaled to the band."""
    scale = 2 * np.pi * np.sqrt(freq[0] * freq[-1])
    s = 2j * np.pi * freq / scale
    weight = 1 / np.abs(response)
    for _ in range(iterations):
        columns = np.array([np.ones_like(s), s, -response * s, -response * s ** 2]).T * weight[:, None]
        target = response * weight
        matrix = np.vstack([columns.real, columns.imag])
        solution, *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
        b0, b1, a1, a2 = solution
        weight = 1 / np.abs(response * (1 + a1 * s + a2 * s ** 2))
    if not np.all(np.isfinite(solution)) or b0 == 0 or b1 == 0 or a2 == 0:
        raise FitError("the linear estimate of the transfer failed")

    # right half-plane estimates are mirrored; the refinement starts from their magnitudes
    zero = abs(b0 / b1) * scale / (2 * np.pi)
    roots = np.roots([a2, a1, 1]) * scale / (2 * np.pi)
    if np.all(np.abs(roots.imag) <= 1e-9 * np.abs(roots)):
        return zero, sorted(np.abs(roots.real)), None
    f0 = abs(roots[0])
    q = min(max(f0 / abs(2 * roots[0].real), 0.5), 10.0)
    return zero, None, [f0, q]


def _split_pair(pair):
    return [pair[0] * 0.7, pair[0] / 0.7]


def _merge_poles(poles):
    f0 = np.sqrt(poles[0] * poles[1])
    return [f0, max(f0 / (poles[0] + poles[1]), 0.3)]


def _levenberg_marquardt(residual, start, iterations=300, largest_step=2.0):
    x = np.asarray(start, dtype=float)
    r = residual(x)
    cost = r @ r
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, x.size))
        for k in range(x.size):
            step = np.zeros_like(x)
            step[k] = 1e-7
            jacobian[:, k] = (residual(x + step) - r) / 1e-7
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            delta = np.linalg.lstsq(normal + damping * np.diag(np.diag(normal) + 1e-18), -gradient, rcond=None)[0]
            trial = x + np.clip(delta, -largest_step, largest_step)
            trial_r = residual(trial)
            trial_cost = trial_r @ trial_r
            if np.isfinite(trial_cost) and trial_cost < cost:
                break
            damping *= 4
            if damping > 1e12:
                return x, r
        settled = cost - trial_cost < 1e-13 * (1 + cost)
        x, r, cost = trial, trial_r, trial_cost
        damping = max(damping / 3, 1e-12)
        if settled:
            break
    return x, r


def _refine(freq, response, phase_weight, gain, zero, poles=None, pair=None):
    """Fit on log parameters, so every root stays in the left half-plane."""
    sign = np.sign(gain)
    roots = poles if poles is not None else pair

    def unpack(x):
        values = np.exp(x)
        fit = {"dc_gain": float(sign * values[0]), "zeros_hz": [float(values[1])]}
        if poles is not None:
            fit["poles_hz"] = sorted(float(v) for v in values[2:])
            fit["pole_pairs"] = []
        else:
            fit["poles_hz"] = []
            fit["pole_pairs"] = [[float(values[2]), float(values[3])]]
        return fit

    def residual(x):
        ratio = np.log(model_response(freq, unpack(x)) / response)
        return np.concatenate([ratio.real, phase_weight * ratio.imag])

    x, _ = _levenberg_marquardt(residual, np.log([abs(gain), zero, roots[0], roots[1]]))
    fit = unpack(x)
    fit["error_db"] = magnitude_error_db(freq, response, fit)

    omega = 2 * np.pi * freq
    phase = np.angle(response / model_response(freq, fit))
    delay = -(phase @ omega) / (omega @ omega)
    fit["delay_s"] = float(delay)
    fit["phase_error_deg"] = float(np.degrees(np.max(np.abs(phase + omega * delay))))
    return fit


# LIMITER
def tanh_transfer(x, gain, limit):
    return limit * np.tanh(gain * np.asarray(x, dtype=float) / limit)


def fit_tanh(x, y, min_compression=0.02):
    """Fit y = limit * tanh(gain * x / limit) to a DC transfer.

    Returns gain, limit, the worst error as a fraction of the largest output, and whether the
    limit is only a lower bound: a transfer that falls short of its small-signal line by less than
    min_compression at its ends does not set the limit.
    """
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError(f"DC transfer is not numeric: {error}") from error
    if x.ndim != 1 or x.shape != y.shape or x.size < 8:
        raise FitError("DC transfer needs matching 1-D arrays of 8 points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("the DC transfer holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise FitError("the DC sweep is not increasing")
    if x.min() >= 0 or x.max() <= 0:
        raise FitError("the DC sweep must cross zero input")

    # small-signal gain from the points nearest zero input
    near = np.argsort(np.abs(x))[:max(3, x.size // 20)]
    slope = np.polyfit(x[near], y[near], 1)[0]
    if slope <= 0:
        raise FitError("the DC transfer does not rise through zero input")
    reach = np.max(np.abs(y))
    if np.any(np.diff(y) < -1e-6 * reach):
        raise FitError("the DC transfer is not monotonic")
    end = np.argmax(np.abs(y))
    compression = 1 - reach / (slope * abs(x[end]))
    if compression < min_compression:
        # The stage stays linear over every input it was given, so the data bound the limit from
        # below only. The limit that falls short of the line by min_compression at the sweep's end
        # is taken, which compresses a little more than the stage does.
        drive = slope * abs(x[end])
        low, high = drive, 1e6 * drive
        for _ in range(200):
            middle = np.sqrt(low * high)
            if middle * np.tanh(drive / middle) < drive * (1 - min_compression):
                low = middle
            else:
                high = middle
        limit = np.sqrt(low * high)
        error = np.max(np.abs(tanh_transfer(x, slope, limit) - y)) / reach
        return {"gain": float(slope), "limit": float(limit), "error": float(error), "bound": True}

    def residual(parameters):
        gain, limit = np.exp(parameters)
        return tanh_transfer(x, gain, limit) - y

    starts = [np.log([slope, limit]) for limit in reach * np.geomspace(1.01, 20, 40)]
    start = min(starts, key=lambda p: residual(p) @ residual(p))
    parameters, r = _levenberg_marquardt(residual, start, largest_step=1.0)
    gain, limit = np.exp(parameters)
    return {"gain": float(gain), "limit": float(limit), "error": float(np.max(np.abs(r)) / reach), "bound": False}
