import subprocess

import numpy as np
import pytest

from bench import lane
from line import measure, tx


def demux_words(levels, ppm, start_phase, count):
    """Ideal 7x samples of the line, packed as the seven demultiplexers deliver them."""
    period = 1.0 / (1 + ppm * 1e-6)
    words = []
    for word in range(count):
        value = 0
        for k in range(7):
            for u in range(4):
                time = (4 * word + u + k / 7) * period + start_phase
                value |= levels[int(np.floor(time))] << (4 * k + u)
        words.append(value)
    return words


@pytest.fixture(scope="module")
def line():
    payload = tx.prbs7(900, state=0x5A)
    stuffed, _ = tx.stuff(payload)
    return payload, tx.nrzi(stuffed)


def run_replay(tmp_path, words):
    env = {"folder": tmp_path}
    return lane.replay(env, words)


@pytest.mark.parametrize("ppm, direction", [(6000, "forward"), (-6000, "backward")])
def test_replay_delivers_payload_in_order(tmp_path, line, ppm, direction):
    payload, levels = line
    words = demux_words(levels, ppm, 0.3, 200)
    delivered, cycles, events, figures = run_replay(tmp_path, words)
    errors, checked, _, _ = measure.compare_in_order(delivered, payload)
    assert errors == 0
    assert checked > 600
    assert sum(1 for kind, _ in events if kind == direction) >= 3
    assert [kind for kind, cycle in events if kind == "short"] == ["short"]
    assert all(cycle >= figures["words_end"] for kind, cycle in events if kind == "short")


def test_replay_shows_a_lost_word_as_errors(tmp_path, line):
    payload, levels = line
    words = demux_words(levels, 0, 0.3, 200)
    del words[120]
    delivered, _, _, _ = run_replay(tmp_path, words)
    errors, checked, _, _ = measure.compare_in_order(delivered, payload)
    assert errors > 20


def test_replay_rejects_garbled_words(tmp_path):
    with pytest.raises(lane.LaneError):
        run_replay(tmp_path, [1 << 40] * 20)


def test_parse_replay_rejects_unknown_lines():
    with pytest.raises(lane.LaneError):
        lane.parse_replay("word 3 ff 8\nsomething else\n")
    with pytest.raises(lane.LaneError):
        lane.parse_replay("word 3 ff 8\n")
    with pytest.raises(lane.LaneError):
        lane.parse_replay("word 3 ff 9\nwraps_forward = 0\n")


def test_replay_flushes_the_tail(tmp_path, line):
    payload, levels = line
    words = demux_words(levels, 0, 0.3, 90)
    delivered, _, _, figures = run_replay(tmp_path, words)
    errors, checked, _, _ = measure.compare_in_order(delivered, payload)
    assert errors == 0
    # everything but the pipeline's first UIs and the held last ones comes out
    assert checked > 330


def test_trim_bits_sign_magnitude():
    assert lane.trim_bits(5) == [1, 0, 1, 0, 0, 0]
    assert lane.trim_bits(-5) == [1, 0, 1, 0, 0, 1]
    assert lane.trim_bits(0) == [0] * 6
    with pytest.raises(lane.LaneError):
        lane.trim_bits(32)


# TIMING FROM THE MODEL
@pytest.mark.parametrize("ui", [1e-9, 2e-9])
def test_model_offset_keeps_the_clock_phase(ui):
    period = ui / 1.001
    for tx_delay in (0.0, 0.3 * ui, 0.95 * ui):
        model_delay, shift = lane.model_offset(tx_delay, ui, prefix_ui=2400, ppm=1000)
        assert 0 <= model_delay < period
        cycles = shift / period
        assert abs(cycles - round(cycles)) < 1e-6
        # the shift is about the prefix, not a wrong sign of the drift
        assert abs(shift - 2400 * ui) < period


def test_forward_wraps_only_six_to_zero():
    picks = [(0.0, 5), (8e-9, 6), (16e-9, 0), (24e-9, 6), (32e-9, 0), (40e-9, 1)]
    assert lane.forward_wraps(picks, 10e-9) == pytest.approx([6e-9, 22e-9])
    assert lane.forward_wraps([(0.0, 0), (8e-9, 6)], 0.0) == []


def test_combine_takes_sums_and_the_smallest_eye():
    small = {"bit_errors": 1, "bits_checked": 130, "phase_wraps": 0, "eye_v": 0.100, "model_eye_v": 0.110,
             "energy_j": 1e-10, "clock_energy_j": 1e-11, "window_ui": 100, "short_words": 0, "stuff_errors": 0,
             "power_w": {"ctle": 5e-3, "clock_sources": 0.2e-3}}
    large = {"bit_errors": 0, "bits_checked": 140, "phase_wraps": 2, "eye_v": 0.200, "model_eye_v": 0.150,
             "energy_j": 3e-10, "clock_energy_j": 3e-11, "window_ui": 300, "short_words": 1, "stuff_errors": 0,
             "power_w": {"ctle": 6e-3, "clock_sources": 0.6e-3}}
    for runs in ([small, large], [large, small]):
        figures = lane.combine(runs)
        assert figures["bits_checked"] == 270
        assert figures["bit_errors"] == 1
        assert figures["phase_wraps"] == 2
        assert figures["eye_mv"] == 100.0
        assert figures["model_eye_mv"] == 110.0
        assert figures["eye_error_pct"] == 25.0
        assert figures["energy_pj"] == 1.0
        assert figures["clock_energy_pj"] == 0.1
        # powers weighted by each run's window
        assert figures["power_ctle_mw"] == 5.75
        assert figures["power_clock_sources_mw"] == 0.5


# WRAPS AND CALIBRATION
def test_checked_wraps_need_sixteen_compared_bits_after():
    # eight bits a word clock from clock 10 to 29, compared from bit 8 (clock 11) for 120 bits (to clock 25);
    # each wrap's bits are delivered 6 word clocks after its count
    cycles = [10 + index // 8 for index in range(160)]
    events = [("forward", 4), ("forward", 5), ("forward", 12), ("backward", 16), ("forward", 17), ("short", 13),
              ("forward", 22)]
    wraps = lane.checked_wraps(events, cycles, 8, 120)
    assert wraps == [("forward", 5, 112), ("forward", 12, 56), ("backward", 16, 24), ("forward", 17, 16)]
    assert lane.checked_wraps(events, cycles, 8, 112) == [("forward", 5, 104), ("forward", 12, 48),
                                                         ("backward", 16, 16)]
    assert lane.checked_wraps(events, cycles, 8, 120, tail=25) == [("forward", 5, 112), ("forward", 12, 56)]
    assert lane.checked_wraps(events, cycles, 8, 120, latency=0) == [("forward", 12, 104), ("backward", 16, 72),
                                                                    ("forward", 17, 64), ("forward", 22, 24)]


def test_wrapped_bits_reach_the_words_about_six_word_clocks_later(tmp_path, line):
    # The line's UI boundary drifts through the receiver's phases; a forward (backward) wrap follows
    # the boundary up (down) through phase 3/7, where the pick passes from 6 to 0 (0 to 6).
    payload, levels = line
    stuffed, positions = tx.stuff(payload)
    payload_ui = [n for n in range(len(stuffed)) if n not in set(positions)]
    for ppm in (6000, -6000):
        start = 0.3
        delivered, cycles, events, _ = run_replay(tmp_path, demux_words(levels, ppm, start, 200))
        errors, checked, lock_index, lock_offset = measure.compare_in_order(delivered, payload)
        assert errors == 0
        cycle_of = {payload_ui[lock_offset + index]: cycles[lock_index + index] for index in range(checked)}
        period = 1 / (1 + ppm * 1e-6)
        phase = lambda n: ((n - start) / period) % 1
        crossings = [n for n in range(1, len(levels)) if n in cycle_of
                     and abs(phase(n) - phase(n - 1)) < 0.5 and min(phase(n), phase(n - 1)) < 3 / 7 <= max(
                         phase(n), phase(n - 1))]
        wraps = [cycle for kind, cycle in events if kind in ("forward", "backward")]
        assert len(wraps) >= 3 and len(crossings) >= len(wraps)
        for cycle in wraps:
            lag = min((cycle_of[n] - cycle for n in crossings), key=lambda lag: abs(lag - lane.WRAP_TO_WORD))
            assert abs(lag - lane.WRAP_TO_WORD) <= 1


def test_checked_wraps_reject_a_window_beyond_the_delivery():
    with pytest.raises(lane.LaneError):
        lane.checked_wraps([], [1, 2, 3], 2, 5)
    with pytest.raises(lane.LaneError):
        lane.checked_wraps([], [1, 2, 3], 0, 0)


def test_a_flagged_phase_stops_the_lane():
    lane.check_calibration({"cal_fail": [False] * 7})
    for phase in (0, 4):
        flags = [False] * 7
        flags[phase] = True
        with pytest.raises(lane.LaneError, match=f"phase {phase}"):
            lane.check_calibration({"cal_fail": flags})


def test_plans_hold_each_rate():
    assert lane.PLANS["full"].ui == 1e-9
    assert lane.PLANS["half"].ui == 2e-9
    for plan in lane.PLANS.values():
        assert len(plan.seeds) == len(plan.wrap_aims_ui)
        # The model's wrap must fall inside its copy of the run's line; the transistors wrap some
        # tens of UI before it, so an aim may lie close to the run's end.
        assert all(30 < aim < plan.run_ui for aim in plan.wrap_aims_ui)
        assert len(set(plan.seeds)) == len(plan.seeds)


def test_model_wrap_either_direction():
    ui = 1e-9
    assert lane.model_wrap([(0.0, 5), (40e-9, 6), (70e-9, 0)], 10e-9, 0.5e-9, ui) == 60
    assert lane.model_wrap([(0.0, 1), (30e-9, 0), (52e-9, 6)], 0.0, 2e-9, ui) == 50
    assert lane.model_wrap([(0.0, 3), (30e-9, 4)], 0.0, 0.0, ui) == -1
    # a wrap of the model's prefix, before the pattern, is passed over
    assert lane.model_wrap([(0.0, 6), (5e-9, 0), (70e-9, 6)], 10e-9, 0.0, ui) == 60
    assert lane.model_wrap([(0.0, 6), (5e-9, 0)], 10e-9, 0.0, ui) == -1


def run_rc(folder, name, tran_stop, control=()):
    """A small RC deck run by ngspice in batch, writing its raw file as the lane deck does."""
    lines = [f"rc {name}", "v1 a 0 pulse(0 1 0 10p 10p 1n 2n)", "r1 a b 1k", "c1 b 0 100f", ".control",
             "set filetype=binary", f"tran 10p {tran_stop}", *control, f"write {name}.raw v(b)", ".endc", ".end"]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              timeout=60).returncode


def test_simulation_outcome_judges_the_end_reached(tmp_path):
    result = run_rc(tmp_path, "full", "1n")
    assert lane.simulation_outcome(tmp_path, result, "full", 1e-9) == (None, 0)
    failure, _ = lane.simulation_outcome(tmp_path, result, "full", 2e-9)
    assert "waveform to 1.00 ns of 2.0 ns" in failure
    (tmp_path / "lost.log").write_text("doAnalyses: TRAN:  Timestep too small; trouble with node \"pad_p\"\n")
    failure, _ = lane.simulation_outcome(tmp_path, 1, "lost", 1e-9)
    assert "Timestep too small" in failure and "no waveform" in failure
    (tmp_path / "full.log").write_text("Error: no such vector v(x)\n")
    assert "no such vector" in lane.simulation_outcome(tmp_path, 0, "full", 1e-9)[0]


def test_rerun_lines_rerun_only_a_short_run(tmp_path):
    assert "foreach factor 11 10 7" in lane.rerun_lines(160e-9, 12)
    assert "foreach factor 13 12 7" in lane.rerun_lines(105e-9, 14)
    assert "foreach factor 6 5" in lane.rerun_lines(160e-9, 7)

    # a run that reaches its end is written once, unrerun
    result = run_rc(tmp_path, "ended", "1n", lane.rerun_lines(1e-9, 12))
    assert lane.simulation_outcome(tmp_path, result, "ended", 1e-9) == (None, 0)

    # one that ends short is rerun at each factor, and still fails when none reaches the end
    result = run_rc(tmp_path, "short", "1n", lane.rerun_lines(2e-9, 12))
    failure, reruns = lane.simulation_outcome(tmp_path, result, "short", 2e-9)
    assert reruns == 3 and "waveform to 1.00 ns" in failure


@pytest.mark.parametrize("delays", ["0,x", "0.2,1.0", "-0.1"])
def test_tx_delays_garbled_or_outside_a_ui_fail(delays):
    with pytest.raises(lane.LaneError):
        lane.main(["lane", "--tx-delays", delays])


class Finished:
    """A stand-in for an ngspice process that has ended with exit status 0."""

    def wait(self):
        return 0

    def kill(self):
        pass


RUN_FIGURES = {"bits_checked": 20, "bit_errors": 0, "phase_wraps": 0, "tx_delay_ps": 100.0, "path_delay_ps": 500.0,
               "model_wrap_ui": -1, "wraps": [], "eye_v": 0.2, "model_eye_v": 0.2, "energy_j": 1e-11,
               "clock_energy_j": 1e-12, "power_w": {"ctle": 1e-3}, "window_ui": 20, "short_words": 0,
               "stuff_errors": 0}


@pytest.fixture
def stand_in_lane(tmp_path, monkeypatch):
    """lane_stage with the characterisation, the model and ngspice stood in for; the deck's second run ends
    at 10 of its 24 ns after one rerun."""
    model = {"trims": [0] * 7, "cal_fail": [0] * 7, "picks": [(0.0, 3)], "shift": 0.0}
    monkeypatch.setattr(lane.characterise, "run", lambda env, ui: {})
    monkeypatch.setattr(lane, "model_run_for", lambda *args: (dict(model), 0.0))
    monkeypatch.setattr(lane, "choose_tx_delay", lambda *args: (0.1e-9, dict(model, wrap_ui=12), 0.0))
    monkeypatch.setattr(lane, "analyse", lambda *args: dict(RUN_FIGURES))
    decks = {}

    def start(folder, text, name):
        decks[name] = text
        short = len(decks) == 2
        run_rc(folder, name, "10n" if short else "24n")
        (folder / f"{name}.log").write_text("Timestep too small\nrerun with trtol 11\n" if short else "")
        return Finished()

    monkeypatch.setattr(lane, "start_simulation", start)
    env = {"folder": tmp_path, "corner": "ff", "vdd": 1.2, "header": tmp_path / "h", "netlist": tmp_path / "n"}
    return env, decks


def test_lane_stage_records_a_stopped_run_of_fixed_delays(stand_in_lane):
    env, decks = stand_in_lane
    plan = lane.replace(lane.PLANS["full"], run_ui=24, ppm=-3000, tx_delays=(0.1, 0.6))
    figures = lane.lane_stage(env, plan)
    assert figures["run_5a_d0_ran_through"] == 1 and figures["run_5a_d0_reruns"] == 0
    assert figures["run_5a_d1_ran_through"] == 0 and figures["run_5a_d1_reruns"] == 1
    assert figures["runs_stopped"] == 1 and figures["bits_checked"] == 20
    assert figures["clock_offset_ppm"] == -3000
    assert "6264335751" in decks["lane_5a_d0"] and "foreach factor 11 10 7" in decks["lane_5a_d0"]


def test_lane_stage_fails_on_a_stopped_run(stand_in_lane):
    env, _ = stand_in_lane
    with pytest.raises(lane.LaneError, match="lane_27.sp stopped"):
        lane.lane_stage(env, lane.replace(lane.PLANS["full"], run_ui=24))
