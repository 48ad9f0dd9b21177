import copy
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from line import tx
from model import run

CASE = Path(__file__).resolve().parent / "cases" / "model_params_tt.json"
UI = 1e-9
STEPS = 32
PREFIX_UI = 1500           # calibration of the real logic takes about 600 UI
SWING = 0.3


# one build of about 35 CPU s serves the whole module
@pytest.fixture(scope="module")
def build_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_build")
    run.build(folder)
    return folder


@pytest.fixture
def params():
    return json.loads(CASE.read_text())


def identity_stage():
    return {"dc_gain": 1.0, "zeros_hz": [], "poles_hz": [], "pole_pairs": [], "limit_v": 1000.0, "fit_error_db": 0.0}


def single_tap(params, first_stage=None):
    """One UI of SWING as the channel pulse, and CTLE stages that pass it unchanged unless told."""
    params = copy.deepcopy(params)
    params["channel"]["pulse_v"] = [SWING] * STEPS + [0.0] * (4 * STEPS)
    for code in params["ctle"]["boost_codes"]:
        code["stages"] = [first_stage or identity_stage(), identity_stage()]
    return params


def prbs_line(length, state=0x35):
    return tx.nrzi(tx.prbs7(length, state=state))


def burst_run(folder, params, ppm, bits=3000, offsets=None, rj_rms_ui=0.0):
    payload, _ = run.payload_chunk(tx.prbs7(bits + 64, state=0x2D), 0, bits)
    levels, starts = run.line_of_bursts([payload], [0], lead_ui=PREFIX_UI)
    offsets = offsets or [run.systematic_offset(params)] * 7
    outcome = run.simulate(folder, "test", params, levels, ppm, run.TX_DELAY_S,
                           run.TX_DELAY_S + len(levels) * UI, offsets, 0.0, rj_rms_ui=rj_rms_ui)
    return outcome, payload


# LANE
def test_clean_line_at_zero_ppm(build_folder, params):
    outcome, payload = burst_run(build_folder, params, 0)
    errors, checked = run.check_bits(outcome, [payload])
    assert errors == 0
    assert checked > len(payload) - 40
    assert outcome.figures["wraps_forward"] == 0
    assert outcome.figures["wraps_backward"] == 0
    assert outcome.figures["cal_fail"] == 0
    assert outcome.figures["late_decisions"] == 0

    # a delivery that stops 100 words early, with no idle entry, loses about 800 bits
    truncated = copy.copy(outcome)
    truncated.words = outcome.words[:-100]
    lost = sum(count for _, count, _ in outcome.words[-100:])
    errors, compared = run.check_bits(truncated, [payload])
    assert errors == lost
    assert compared == checked - lost


def test_offset_ppm_wraps_one_way(build_folder, params):
    outcome, payload = burst_run(build_folder, params, -6000, rj_rms_ui=0.01)
    assert run.check_bits(outcome, [payload])[0] == 0
    # about 3100 UI at 6000 ppm drift 18.6 UI, so the pick wraps backward 18 or 19 times
    assert outcome.figures["wraps_forward"] == 0
    assert 17 <= outcome.figures["wraps_backward"] <= 20


def test_offset_beyond_trim_range_sets_cal_fail(build_folder, params):
    # 31 steps of 2.2 mV reach 68 mV, so phases 2 and 5 cannot be trimmed
    offsets = [0.002, -0.004, 0.1, 0.0, 0.003, -0.1, 0.001]
    outcome, _ = burst_run(build_folder, params, 0, bits=200, offsets=offsets)
    assert outcome.figures["cal_fail"] == (1 << 2) | (1 << 5)
    trims = run.final_trims(outcome)
    assert trims[2] == -31 and trims[5] == 31
    # an offset within range ends within a step of -offset / step
    assert trims[1] == pytest.approx(0.004 / 0.0022, abs=1.0)
    assert trims[4] == pytest.approx(-0.003 / 0.0022, abs=1.0)


def test_pick_follows_the_tx_delay(build_folder, params):
    # at 0 ppm a UI of TX delay moves the data phase (the pick most often seen) once round the seven
    # phases, forward and in steps of 1/14 UI that each move it by 0, 1 or 2
    levels = prbs_line(PREFIX_UI + 600)
    picks = []
    for step in range(15):
        result = run.lane_support(params, build_folder, levels, 0, step * UI / 14, 6)
        settled = [pick for time, pick in result["picks"] if time > (PREFIX_UI + 100) * UI]
        picks.append(max(set(settled), key=settled.count))
    moves = [(after - before) % 7 for before, after in zip(picks, picks[1:])]
    assert all(move in (0, 1, 2) for move in moves)
    assert sum(moves) == 7


def test_register_write_reaches_the_logic(build_folder, params):
    # address 1 is the boost code, 6 from reset
    levels = [0] * 400
    plain = run.simulate(build_folder, "registers", params, levels, 0, 0.0, 400 * UI, [0.0] * 7, 0.0)
    written = run.simulate(build_folder, "registers", params, levels, 0, 0.0, 400 * UI, [0.0] * 7, 0.0,
                           register_writes=[(20, 1, 2)])
    assert plain.figures["boost"] == 6
    assert written.figures["boost"] == 2


# FRONT END
def test_single_tap_pulse_reproduces_the_line(build_folder, params):
    levels = [0] * PREFIX_UI + prbs_line(300)
    result = run.lane_support(single_tap(params), build_folder, levels, 0, 0.0, 6)
    time, volts = np.asarray(result["eye_time"]), np.asarray(result["eye_v"])
    index = np.rint(time / (UI / STEPS)).astype(int)
    keep = (index >= PREFIX_UI * STEPS) & (index < len(levels) * STEPS)
    expected = SWING * (2 * np.asarray(levels)[index[keep] // STEPS] - 1)
    assert keep.sum() == 300 * STEPS
    assert np.max(np.abs(volts[keep] - expected)) < 1e-6


def test_ctle_dc_gain_and_pole(build_folder, params):
    pole = 1.5e9
    stage = dict(identity_stage(), dc_gain=0.65, poles_hz=[pole])
    pattern = prbs_line(127)
    levels = [0] * PREFIX_UI + pattern * 6 + [pattern[-1]] * 200
    result = run.lane_support(single_tap(params, stage), build_folder, levels, 0, 0.0, 6)
    time, volts = np.asarray(result["eye_time"]), np.asarray(result["eye_v"])
    index = np.rint(time / (UI / STEPS)).astype(int)
    grid = dict(zip(index, volts))

    # held line at the end: DC gain
    last = (len(levels) - 1) * STEPS
    assert grid[last] / (SWING * (2 * pattern[-1] - 1)) == pytest.approx(0.65, rel=1e-3)

    # periodic part: output over input at the pattern's harmonics
    first = (PREFIX_UI + 2 * 127) * STEPS
    span = np.arange(first, first + 3 * 127 * STEPS)
    line = SWING * (2 * np.asarray(levels)[span // STEPS] - 1)
    output = np.array([grid[k] for k in span])
    freq = np.fft.rfftfreq(span.size, UI / STEPS)
    spectrum_in, spectrum_out = np.fft.rfft(line), np.fft.rfft(output)
    harmonics = (np.arange(freq.size) % 3 == 0) & (freq > 0) & (freq < 5e9)
    harmonics &= np.abs(spectrum_in) > 0.01 * np.abs(spectrum_in[harmonics]).max()
    freq, gain = freq[harmonics], np.abs(spectrum_out[harmonics] / spectrum_in[harmonics])
    half_power = np.interp(-0.65 / np.sqrt(2), -gain, freq)
    assert half_power == pytest.approx(pole, rel=0.01)
    assert gain[0] == pytest.approx(0.65, rel=0.01)


def test_ctle_pole_pair_dc_gain(build_folder, params):
    stage = dict(identity_stage(), dc_gain=0.8, zeros_hz=[3e8], poles_hz=[1e9], pole_pairs=[[3e9, 0.6]])
    levels = [0] * PREFIX_UI + prbs_line(100) + [1] * 300
    result = run.lane_support(single_tap(params, stage), build_folder, levels, 0, 0.0, 6)
    assert result["eye_v"][-1] == pytest.approx(0.8 * SWING, rel=1e-3)


# DRIVER FAILURES
def test_compile_error_raises(tmp_path, monkeypatch):
    sources = tmp_path / "sources"
    shutil.copytree(run.HERE, sources, ignore=shutil.ignore_patterns("*.py", "*.json", "__pycache__"))
    path = sources / "demux.sv"
    path.write_text(path.read_text().replace("endmodule", ""))
    monkeypatch.setattr(run, "HERE", sources)
    with pytest.raises(run.ModelError, match="Verilator failed"):
        run.build(tmp_path / "build")


def test_crashed_run_raises(build_folder, params, monkeypatch):
    original = run.write_inputs

    def without_pulse(path, params, inputs):
        original(path, params, inputs)
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("channel.pulse_v")]
        Path(path).write_text("\n".join(lines) + "\n")

    monkeypatch.setattr(run, "write_inputs", without_pulse)
    with pytest.raises(run.ModelError, match="failed"):
        run.simulate(build_folder, "crash", params, [0] * 100, 0, 0.0, 50e-9, [0.0] * 7, 0.0)


def test_present_build_is_reused(build_folder):
    assert run.ensure_build(build_folder) == 0.0


def test_missing_build_raises(tmp_path, params):
    with pytest.raises(run.ModelError, match="build it first"):
        run.simulate(tmp_path, "none", params, [0] * 100, 0, 0.0, 50e-9, [0.0] * 7, 0.0)


# RESET PULSES AND RATE CHANGES
def word_clock_edges(outcome):
    return np.array([time for time, _ in outcome.picks])


def test_rate_change_moves_the_clock_period(build_folder, params):
    # one clock phase UI of 1 ns to 900 ns, then 2 ns, at +2000 ppm; the word clock is 8 UI
    ppm, change = 2000, 900e-9
    outcome = run.simulate(build_folder, "rate", params, [0] * 2000, ppm, 0.0, 2000 * UI, [0.0] * 7, 0.0,
                           log_picks=True, rate_changes=[(change, 2 * UI)])
    edges = word_clock_edges(outcome)
    before, after = np.diff(edges[edges < change]), np.diff(edges[edges > change + 20e-9])
    assert np.max(np.abs(before - 8 * UI / 1.002)) < 2e-15
    assert np.max(np.abs(after - 16 * UI / 1.002)) < 2e-15

    # each demultiplexer loads 1/7 of the new period after the one before it
    rises = [1e-15 * outcome.figures[f"ck4_last_rise_fs_{k}"] for k in range(7)]
    assert np.diff(rises) == pytest.approx([2 * UI / 1.002 / 7] * 6, abs=2e-15)


def test_reset_pulse_returns_to_reset_and_start(build_folder, params):
    pulse = (1000e-9, 1100e-9)
    outcome = run.simulate(build_folder, "pulse", params, [0] * 3000, 0, 0.0, 3000 * UI, [0.0] * 7, 0.0,
                           log_picks=True, reset_pulses=[pulse])
    states = [state for time, state, _, _, _ in outcome.states if time > pulse[0]]
    assert states[:3] == [0, 1, 2]
    first = next(time for time, state, _, _, _ in outcome.states if time > pulse[0])
    assert first < pulse[0] + 4 * UI

    # the word clock stops while rst_n is low, and the count pauses with it
    edges = word_clock_edges(outcome)
    assert not np.any((edges > pulse[0]) & (edges < pulse[1]))
    assert outcome.figures["word_clocks_at_release_1"] == np.sum(edges < pulse[0])
    assert outcome.figures["start_rise_fs_1"] > 1e15 * pulse[1]
    for k in range(1, 7):
        assert outcome.figures[f"ck4_held_fs_1_{k}"] < 1e15 * (pulse[0] + 10 * UI)
        assert outcome.figures[f"ck4_restart_fs_1_{k}"] > outcome.figures["start_rise_fs_1"]


def test_write_after_a_release_lands(build_folder, params):
    pulse = (1000e-9, 1100e-9)
    probe = run.simulate(build_folder, "pulse", params, [0] * 1200, 0, 0.0, 1200 * UI, [0.0] * 7, 0.0,
                         reset_pulses=[pulse])
    released = probe.figures["word_clocks_at_release_1"]
    outcome = run.simulate(build_folder, "pulse", params, [0] * 1400, 0, 0.0, 1400 * UI, [0.0] * 7, 0.0,
                           reset_pulses=[pulse], register_writes=[(released + 2, 1, 3)],
                           register_reads=[(released + 1, 1), (released + 4, 1)])
    assert [sample["data"] for _, sample in outcome.reads] == [6, 3]
    assert outcome.figures["boost"] == 3


@pytest.mark.parametrize("options", [
    {"reset_pulses": [(5e-9, 50e-9)]},                       # before the power-up release
    {"reset_pulses": [(100e-9, 90e-9)]},                     # released before it is asserted
    {"reset_pulses": [(100e-9, 200e-9), (150e-9, 300e-9)]},  # overlapping
    {"reset_pulses": [(100e-9,)]},
    {"rate_changes": [(100e-9, 0.0)]},
    {"rate_changes": [(200e-9, 2e-9), (100e-9, 1e-9)]},
    {"rate_changes": [(0.0, 2e-9)]},
    {"rate_changes": [(100e-9, float("nan"))]},
])
def test_bad_reset_pulse_or_rate_change_raises(build_folder, params, options):
    with pytest.raises(run.ModelError):
        run.simulate(build_folder, "bad", params, [0] * 100, 0, 0.0, 50e-9, [0.0] * 7, 0.0, **options)
