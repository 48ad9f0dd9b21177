import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from channel import ladder  # noqa: E402

RC_CORNER = 1e9
RC_CAPACITANCE = 1 / (2 * np.pi * 25 * RC_CORNER)  # 25 ohm is the 50 ohm source and load in parallel


@pytest.fixture(scope="module")
def sweep():
    return ladder.ac_response()


@pytest.fixture(scope="module")
def section():
    return ladder.design()


@pytest.fixture
def rc_low_pass(tmp_path):
    path = tmp_path / "rc.spice"
    path.write_text("\n".join([
        ".subckt rc_low_pass in_p in_n out_p out_n",
        "rp in_p out_p 1e-6",
        "rn in_n out_n 1e-6",
        f"cp out_p 0 {RC_CAPACITANCE:.6e}",
        f"cn out_n 0 {RC_CAPACITANCE:.6e}",
        ".ends rc_low_pass",
        "",
    ]))
    return path


@pytest.fixture
def through(tmp_path):
    path = tmp_path / "through.spice"
    path.write_text(".subckt through in_p in_n out_p out_n\nrp in_p out_p 1e-6\nrn in_n out_n 1e-6\n.ends through\n")
    return path


def crossing(time, values, level, rising=True):
    index = np.flatnonzero((values[:-1] < level) & (values[1:] >= level) if rising else
                           (values[:-1] > level) & (values[1:] <= level))[0]
    return np.interp(level, values[index:index + 2][::1 if rising else -1], time[index:index + 2][::1 if rising else -1])


def rc_pulse(time, tau, start, width=ladder.UI, ramp=ladder.RAMP):
    ramp_response = lambda t: np.where(t > 0, t - tau * (1 - np.exp(-np.clip(t, 0, None) / tau)), 0.0)
    corners = ((start, 1), (start + ramp, -1), (start + width, -1), (start + width + ramp, 1))
    return sum(sign * ramp_response(time - t) for t, sign in corners) / ramp


def loss_db(values):
    return -20 * np.log10(np.abs(values))


# CHANNEL
def test_netlist_is_generated(section):
    assert ladder.NETLIST.read_text() == ladder.netlist(section)


def test_pad_capacitance():
    pads = [line.split() for line in ladder.NETLIST.read_text().splitlines() if line.startswith("cpad_")]
    assert sorted(pad[1] for pad in pads) == ["in_n", "in_p", "out_n", "out_p"]
    assert all(pad[2] == "0" and float(pad[3]) == 200e-15 for pad in pads)


def test_loss_at_500mhz(sweep):
    freq, sdd21 = sweep
    index = np.flatnonzero(np.isclose(freq, 500e6))
    assert len(index) == 1
    assert 13.7 <= loss_db(sdd21[index[0]]) <= 14.3


def test_loss_rises_smoothly(sweep):
    freq, sdd21 = sweep
    band = freq <= 10e9
    assert np.all(np.diff(np.abs(sdd21[band])) < 0)


def test_ladder_follows_distributed_line(sweep, section):
    freq, sdd21 = sweep
    for stop, bound in ((2e9, 0.01), (5e9, 0.05)):
        band = (freq > 0) & (freq <= stop)
        error = loss_db(sdd21[band]) / loss_db(ladder.line_s21(freq[band], section)) - 1
        assert np.max(np.abs(error)) < bound, stop


def test_loss_shape(section):
    freq = np.logspace(8, np.log10(5e9), 50)
    admittance = ladder.shunt_admittance(freq, section)
    tangent = admittance.real / admittance.imag
    assert np.all((tangent > 0.8 * ladder.LOSS_TANGENT) & (tangent < 1.2 * ladder.LOSS_TANGENT))

    freq = np.logspace(7, 10, 50)
    resistance = ladder.series_impedance(freq, section).real
    target = section.resistance * np.sqrt(1 + 1j * freq / ladder.SKIN_ONSET).real
    assert np.max(np.abs(resistance / target - 1)) < 0.06


def test_pulse_matches_inverse_fft(sweep):
    # Both come from the same ladder, so only the transient's time step and the
    # 64 ns FFT window separate them. A 10 ps shift of the pulse gives 1.3 %.
    freq, sdd21 = sweep
    start = 1e-9
    time, expected = ladder.pulse_response(freq, sdd21 / 2, start)
    tran_time, tran = ladder.pulse_transient(start=start, stop=40e-9)
    keep = time <= tran_time[-1]
    error = np.interp(time[keep], tran_time, tran) - expected[keep]
    assert np.max(np.abs(error)) < 0.01 * expected.max()
    assert np.max(np.abs(expected[time > 40e-9])) < 0.001 * expected.max()


# HELPERS
def test_s21_of_rc_low_pass(rc_low_pass):
    freq, sdd21 = ladder.ac_response(rc_low_pass, stop=4e9, points=64, subckt="rc_low_pass")
    corner = np.flatnonzero(np.isclose(freq, RC_CORNER))[0]
    assert abs(sdd21[0] - 1) < 1e-4
    assert loss_db(sdd21[corner]) == pytest.approx(3.0103, abs=0.01)
    assert np.degrees(np.angle(sdd21[corner])) == pytest.approx(-45, abs=0.2)


def test_inverse_fft_of_rc_low_pass():
    tau = 200e-12
    freq = np.arange(2049) * 15.625e6
    time, response = ladder.pulse_response(freq, 1 / (1 + 2j * np.pi * freq * tau), start=2e-9)
    assert np.max(np.abs(response - rc_pulse(time, tau, 2e-9))) < 2e-3


def test_inverse_fft_delay_sign():
    freq = np.arange(2049) * 15.625e6
    delay = 3e-9
    time, response = ladder.pulse_response(freq, np.exp(-2j * np.pi * freq * delay), start=1e-9)
    rise = time[np.argmax(response > 0.5)]
    assert rise == pytest.approx(1e-9 + delay + ladder.RAMP / 2, abs=20e-12)


def test_transient_of_rc_low_pass(rc_low_pass):
    time, response = ladder.pulse_transient(rc_low_pass, start=1e-9, stop=6e-9, max_step=2e-12, subckt="rc_low_pass")
    expected = rc_pulse(time, 25 * RC_CAPACITANCE, 1e-9) / 2
    assert np.max(np.abs(response - expected)) < 0.005 * expected.max()


def test_bench_pulse_shape(through):
    time, response = ladder.pulse_transient(through, start=1e-9, stop=4e-9, max_step=2e-12, subckt="through")
    assert response.max() == pytest.approx(0.5, rel=1e-4)
    rise = crossing(time, response, 0.45) - crossing(time, response, 0.05)
    width = crossing(time, response, 0.25, rising=False) - crossing(time, response, 0.25)
    assert rise == pytest.approx(50e-12, abs=1e-12)
    assert width == pytest.approx(1e-9, abs=1e-12)
    assert crossing(time, response, 0.25) == pytest.approx(1e-9 + ladder.RAMP / 2, abs=1e-12)


def test_pulse_response_rejects_bad_grid():
    freq = np.arange(1, 65) * 1e8
    with pytest.raises(ValueError):
        ladder.pulse_response(freq, np.ones(64), start=0)
    with pytest.raises(ValueError):
        ladder.pulse_response(np.arange(64) * 1e8, np.ones(63), start=0)


def test_bad_ngspice_output_raises(tmp_path):
    vectors = ["v(out_p)", "v(out_n)"]
    with pytest.raises(FileNotFoundError):
        ladder.read_table(tmp_path / "missing.txt", vectors)

    cases = {
        "empty": "",
        "header": " time v(a) v(b)\n 0 1 2\n 1 1 2\n",
        "garbled": " time v(out_p) v(out_n)\n 0 1 2\n 1 x 2\n",
        "short": " time v(out_p) v(out_n)\n 0 1 2\n 1 1\n 2 1 2\n",
        "nan": " time v(out_p) v(out_n)\n 0 1 2\n 1 nan 2\n",
        "backwards": " time v(out_p) v(out_n)\n 1 1 2\n 0 1 2\n",
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(ValueError):
            ladder.read_table(path, vectors)


def test_failed_ngspice_run_raises(tmp_path):
    with pytest.raises(RuntimeError):
        ladder.ac_response(tmp_path / "missing.spice")
    with pytest.raises(RuntimeError):
        ladder.run_ngspice("bad deck\nr1 a 0 1\n.control\nop\nwrdata out.txt v(nowhere)\n.endc\n.end\n", tmp_path)
