import subprocess

import numpy as np
import pytest

from bench import rawfile
from line import measure, tx


# EDGES AND WORDS
def square(time, period, delay, vdd=1.2):
    return np.where(((time - delay) % period) < period / 2, vdd, 0.0)


def test_crossings_direction_and_time():
    time = np.linspace(0, 10e-9, 10001)
    clock = square(time, 4e-9, 1e-9)
    rising = measure.crossings(time, clock, 0.6, rising=True)
    falling = measure.crossings(time, clock, 0.6, rising=False)
    assert rising[0] == pytest.approx(1e-9, abs=2e-12)
    assert falling[0] == pytest.approx(3e-9, abs=2e-12)


def test_sample_words_on_falling_edge():
    time = np.linspace(0, 16e-9, 16001)
    clock = square(time, 4e-9, 0.0)
    # bit 0 is high only around the falling edges at 2 and 10 ns; bit 1 around 6 ns
    bit0 = np.where((abs(time - 2e-9) < 0.5e-9) | (abs(time - 10e-9) < 0.5e-9), 1.2, 0.0)
    bit1 = np.where(abs(time - 6e-9) < 0.5e-9, 1.2, 0.0)
    edges, words = measure.sample_words(time, clock, [bit0, bit1], 1.2)
    assert edges[:3] == pytest.approx([2e-9, 6e-9, 10e-9], abs=2e-12)
    assert words[:4] == [1, 2, 1, 0]


def test_sample_words_ignores_mid_rail_before_settling():
    time = np.linspace(0, 8e-9, 801)
    clock = square(time, 4e-9, 0.0)
    wave = np.where(time < 3e-9, 0.7, 1.2)
    edges, words = measure.sample_words(time, clock, [wave], 1.2, settled=4e-9)
    assert words == [1, 1]
    with pytest.raises(measure.MeasureError):
        measure.sample_words(time, clock, [wave], 1.2, settled=1e-9)


def test_sample_words_rejects_mid_rail_and_dead_clock():
    time = np.linspace(0, 8e-9, 801)
    clock = square(time, 4e-9, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.sample_words(time, clock, [np.full_like(time, 0.6)], 1.2)
    with pytest.raises(measure.MeasureError):
        measure.sample_words(time, np.zeros_like(time), [np.zeros_like(time)], 1.2)
    with pytest.raises(measure.MeasureError):
        measure.sample_words(time, clock, [], 1.2)


# BIT COMPARISON
SENT = tx.prbs7(300)


def test_compare_clean_after_garbage():
    delivered = [1 - bit for bit in SENT[2:5]] + SENT[5:45]
    errors, count, start, offset = measure.compare_in_order(delivered, SENT)
    assert (errors, count, start, offset) == (0, 40, 3, 5)


def test_compare_counts_a_lost_bit():
    delivered = SENT[:30] + SENT[31:50]
    errors, count, _, _ = measure.compare_in_order(delivered, SENT)
    assert count == 49
    assert errors > 5


def test_compare_counts_one_flipped_bit():
    delivered = list(SENT[:40])
    delivered[25] ^= 1
    assert measure.compare_in_order(delivered, SENT)[0] == 1


def test_compare_whole_counts_bits_never_delivered():
    delivered = SENT[3:200]
    assert measure.compare_in_order(delivered, SENT)[:2] == (0, 197)
    errors, count, _, offset = measure.compare_in_order(delivered, SENT, whole=True)
    assert (errors, count, offset) == (100, 197, 3)
    assert measure.compare_in_order(SENT[3:], SENT, whole=True)[0] == 0


def test_compare_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.compare_in_order([2] * 20, SENT)
    with pytest.raises(measure.MeasureError):
        measure.compare_in_order([1] * 30, SENT)
    with pytest.raises(measure.MeasureError):
        measure.compare_in_order(SENT[:5], SENT)


# EYE
def nrz_wave(levels, ui, delay, amplitude, isi, points=50):
    """NRZ with a postcursor: v = amplitude * (2b[n] - 1) + isi * (2b[n-1] - 1), flat in each UI."""
    signs = 2.0 * np.asarray(levels) - 1.0
    previous = np.concatenate(([signs[0]], signs[:-1]))
    values = amplitude * signs + isi * previous
    time = delay + ui * np.arange(levels.size * points) / points
    return time, np.repeat(values, points)


def test_eye_height_known_answer():
    rng = np.random.default_rng(3)
    levels = rng.integers(0, 2, 200)
    time, wave = nrz_wave(levels, 1e-9, 0.2e-9, 0.1, 0.02)
    height, _ = measure.eye_height(time, wave, levels, 1e-9, 0.2e-9)
    assert height == pytest.approx(2 * (0.1 - 0.02), abs=1e-6)


def test_eye_height_swapped_labels_close_the_eye():
    rng = np.random.default_rng(4)
    levels = rng.integers(0, 2, 200)
    time, wave = nrz_wave(levels, 1e-9, 0.0, 0.1, 0.0)
    height, _ = measure.eye_height(time, wave, 1 - levels, 1e-9, 0.0)
    assert height == pytest.approx(-0.2, abs=1e-6)


def test_eye_best_phase_picks_the_open_half():
    levels = np.tile([0, 1, 1, 0, 1, 0, 0, 1], 10)
    time, wave = nrz_wave(levels, 1e-9, 0.0, 0.1, 0.0, points=100)
    # close the first half of every UI with a big glitch toward the other level
    wave = wave.copy()
    first_half = ((time % 1e-9) < 0.5e-9)
    wave[first_half] *= -0.5
    height, phase = measure.eye_height(time, wave, levels, 1e-9, 0.0)
    assert phase > 0.5
    assert height == pytest.approx(0.2, abs=1e-6)


def test_align_levels_finds_the_delay():
    rng = np.random.default_rng(5)
    levels = rng.integers(0, 2, 150)
    time, wave = nrz_wave(levels, 1e-9, 1.23e-9, 0.1, 0.0)
    delay = measure.align_levels(time, wave, levels, 1e-9, 0.0, 3e-9)
    assert delay == pytest.approx(1.23e-9, abs=0.3e-9)
    height, _ = measure.eye_height(time, wave, levels, 1e-9, delay)
    assert height == pytest.approx(0.2, abs=1e-6)


def test_eye_rejects_bad_input():
    time = np.linspace(0, 1e-8, 100)
    with pytest.raises(measure.MeasureError):
        measure.eye_height(time, np.zeros(99), np.zeros(10), 1e-9, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.eye_height(time, np.zeros(100), np.full(10, 2), 1e-9, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.eye_height(time, np.zeros(100), np.ones(10, dtype=int), 1e-9, 0.0)


# ENERGY
def test_energy_known_answer_and_sum():
    time = np.linspace(0, 100e-9, 1001)
    ctle = np.full_like(time, -4e-3)
    demux = np.where((time % 2e-9) < 1e-9, -2e-3, 0.0)
    energy = measure.energy_per_bit(time, [(1.2, ctle), (1.2, demux)], 10e-9, 90e-9, 1e9)
    assert energy == pytest.approx(1.2 * 5e-3 / 1e9, rel=2e-3)


def test_energy_rejects_wrong_sign_and_window():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, [(1.2, np.full_like(time, 1e-3))], 10e-9, 90e-9, 1e9)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, [(1.2, np.full_like(time, -1e-3))], 10e-9, 200e-9, 1e9)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, [], 10e-9, 90e-9, 1e9)


def clock_into_capacitor(period, resistance=50.0, capacitance=1e-12, vdd=1.2, cycles=20):
    """A rail-to-rail square wave behind a resistor charging a capacitor: source volts and current."""
    time = np.linspace(0, cycles * period, cycles * 4000 + 1)
    volts = np.where((time % period) < period / 2, vdd, 0.0)
    tau = resistance * capacitance
    node = np.zeros_like(time)
    for index in range(1, time.size):
        step = time[index] - time[index - 1]
        node[index] = volts[index] + (node[index - 1] - volts[index]) * np.exp(-step / tau)
    return time, volts, (volts - node) / resistance


@pytest.mark.parametrize("period", [1e-9, 2e-9])
def test_delivered_power_of_a_clock_into_a_gate(period):
    time, volts, current = clock_into_capacitor(period)
    power = measure.delivered_power(time, volts, current, 2 * period, 18 * period)
    # C V^2 f: the source pays the whole charge, half to the capacitor and half to the resistor
    assert power == pytest.approx(1e-12 * 1.2 ** 2 / period, rel=0.02)


def test_delivered_power_rejects_sign_window_and_shapes():
    time, volts, current = clock_into_capacitor(1e-9)
    with pytest.raises(measure.MeasureError):
        measure.delivered_power(time, volts, -current, 2e-9, 18e-9)
    with pytest.raises(measure.MeasureError):
        measure.delivered_power(time, volts, current, 2e-9, 30e-9)
    with pytest.raises(measure.MeasureError):
        measure.delivered_power(time, volts[:-1], current, 2e-9, 18e-9)
    with pytest.raises(measure.MeasureError):
        measure.delivered_power(time, volts, np.zeros_like(current), 2e-9, 18e-9)


# RAW FILES
def test_rawfile_reads_an_rc_step(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "rc step\n"
        "v1 a 0 pulse(0 1 1n 1p 1p 50n 100n)\n"
        "r1 a b 1k\n"
        "c1 b 0 1p\n"
        ".control\nset filetype=binary\ntran 1p 6n 0 2p\nwrite rc.raw v(a) v(b) i(v1)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    data = rawfile.read(tmp_path / "rc.raw")
    time, out = data["time"], data["v(b)"]
    # one time constant (1 ns) after the step the output is at 1 - 1/e
    assert np.interp(2e-9, time, out) == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert np.interp(5e-9, time, data["i(v1)"]) < 0


def test_rawfile_rejects_garbage_and_cut_files(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "missing.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\n"
                        b"\t1\tv(a)\tvoltage\nBinary:\n" + b"\0" * 40)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(garbled)
    text = tmp_path / "text.raw"
    text.write_text("not a raw file\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(text)
