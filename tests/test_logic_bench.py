import importlib.util
import shutil
from pathlib import Path

import pytest

from line import tx
from model import run

PATH = Path(__file__).resolve().parent.parent / "tb" / "logic_bench.py"
SPEC = importlib.util.spec_from_file_location("logic_bench", PATH)
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

UI = 1e-9
WORD = 8 * UI
CODES = [-2, -3, -2, 3, -3, -2, 1]


# OUTCOMES
def words_of(bits, first, step=WORD):
    """Delivered words of bits, eight a word clock from first, the last one short."""
    words = []
    for index in range(0, len(bits), 8):
        chunk = bits[index:index + 8]
        words.append((first + step * (index // 8), len(chunk), sum(bit << k for k, bit in enumerate(chunk))))
    return words


def counts_figures(**changes):
    figures = {name: 0 for name in run.FIGURES}
    figures.update({"start": 1, "cal_done": 1, "boost": 6, "state": logic.TRACK})
    figures.update({f"trim_{k}": code for k, code in enumerate(CODES)})
    for k in range(run.PHASES):
        figures[f"ck4_first_change_fs_{k}"] = 1_000_000 if k == 0 else 40_000_000 + 10_000 * k
        figures[f"ck4_last_rise_fs_{k}"] = 3_000_000_000 + round(1e6 * k / 7)
    figures.update(changes)
    return figures


def calibrated_states(acquire=630e-9, then=(logic.IDLE,)):
    states = [(3e-9, logic.RESET, 0, 0, [0] * 7), (23e-9, logic.START, 0, 0, [0] * 7),
              (55e-9, logic.CAL, 0, 0, [0] * 7), (300e-9, logic.CAL, 0, 0, [-4] * 7),
              (500e-9, logic.SETTLE, 1, 0, CODES), (acquire, logic.ACQUIRE, 1, 0, CODES)]
    return states + [(acquire + 130e-9 * (n + 1), state, 1, 0, CODES) for n, state in enumerate(then)]


def burst_outcome(payloads, starts, wake_clocks=3, **figures):
    """A clean run: calibration, then each burst delivered whole, with idle between bursts."""
    words, idle = [], [(19e-9, 1)]
    for payload, start in zip(payloads, starts):
        first = run.TX_DELAY_S + start * UI + wake_clocks * WORD
        delivered = words_of(payload, first)
        words += delivered
        idle += [(first, 0), (delivered[-1][0] + 2 * WORD, 1)]
    return run.Run(figures=counts_figures(**figures), words=words, idle=idle, states=calibrated_states())


def failures(judge, *args):
    verdict = logic.Verdict("case")
    result = judge(verdict, *args)
    return verdict.failed, result


PAYLOAD, _ = run.payload_chunk(tx.prbs7(600, state=0x2D), 0, 400)
SECOND, _ = run.payload_chunk(tx.prbs7(600, state=0x51), 0, 200)


# RESET TEST
def test_reset_log_takes_the_last_figure():
    text = "unknown reg_rdata[0] at 40\nunknown_outputs = 5\nck4_cycles = 600\nunknown_outputs = 2\n"
    assert logic.parse_reset_log(text) == 2
    assert logic.parse_reset_log("output_bits = 206\nunknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", ["", "ck4_cycles = 600\noutput_bits = 206\n", "unknown_outputs = x\n",
                                  "unknown_outputs = 0\nunknown_outputs =\n", "unknown_outputs = -1\n",
                                  "unknown_outputs = 0\nFATAL: tb/reset_tb.sv:150: reset_tb: start rose 0 times\n"])
def test_garbled_or_missing_reset_log_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset_log(text)


def small_bench(tmp_path, body):
    path = tmp_path / "bench.sv"
    path.write_text(f"module reset_tb; initial begin {body} end endmodule\n")
    return path


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_reset_test_reads_its_figure(tmp_path):
    bench = small_bench(tmp_path, '$display("unknown_outputs = 3"); $finish;')
    assert logic.reset_test(tmp_path / "run", bench, sources=[]) == 3


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
@pytest.mark.parametrize("body", ['$display("unknown_outputs = 0"); $fatal(1, "stop");',
                                  '$display("output_bits = 206"); $finish;',
                                  '$display("unknown_outputs = 0") $finish;'])
def test_reset_test_crash_silence_or_compile_error_fails(tmp_path, body):
    with pytest.raises(logic.BenchError):
        logic.reset_test(tmp_path / "run", small_bench(tmp_path, body), sources=[])


# POWER-UP
def power_up_outcome(**figures):
    return run.Run(figures=counts_figures(**figures), states=calibrated_states(then=(logic.TRACK,)),
                   words=words_of(PAYLOAD, 700e-9), idle=[(19e-9, 1), (700e-9, 0)],
                   counts=[(800e-9, logic.TRACK, 1, 0, 0, 120, 0)])


def test_power_up_passes():
    assert failures(logic.judge_power_up, power_up_outcome(), 0, UI)[0] == []


@pytest.mark.parametrize("fault, changes", [
    ("start never rose", {"start": 0}),
    ("demux 3 one UI late", {"ck4_last_rise_fs_3": 3_000_000_000 + round(1e6 * (1 + 3 / 7))}),
    ("demux 5 counted before start", {"ck4_first_change_fs_5": 10_000_000}),
    ("demux 2 never started", {"ck4_last_rise_fs_2": 0}),
    ("master held", {"ck4_first_change_fs_0": 30_000_000}),
])
def test_power_up_faults_fail(fault, changes):
    assert failures(logic.judge_power_up, power_up_outcome(**changes), 0, UI)[0], fault


def test_power_up_word_or_count_before_acquire_fails():
    early_word = power_up_outcome()
    early_word.words.insert(0, (600e-9, 8, 0xFF))
    early_count = power_up_outcome()
    early_count.counts.insert(0, (400e-9, logic.CAL, 0, 1, 0, 0, 0))
    stuck = power_up_outcome()
    stuck.states = [state for state in stuck.states if state[1] != logic.START]
    for outcome in (early_word, early_count, stuck):
        assert failures(logic.judge_power_up, outcome, 0, UI)[0]


# QUIET CALIBRATION
def test_quiet_calibration_passes():
    found, checked = failures(logic.judge_quiet_calibration, burst_outcome([PAYLOAD], [2500]), PAYLOAD, 2500, UI)
    assert found == [] and checked == len(PAYLOAD)


def test_quiet_calibration_faults_fail():
    wrap = burst_outcome([PAYLOAD], [2500])
    wrap.counts = [(1000e-9, logic.IDLE, 1, 0, 0, 0, 0)]
    stuffing = burst_outcome([PAYLOAD], [2500])
    stuffing.counts = [(1000e-9, logic.IDLE, 0, 0, 3, 0, 0)]
    garbage = burst_outcome([PAYLOAD], [2500])
    garbage.words.insert(0, (900e-9, 8, 0xFF))
    garbage.idle[1:1] = [(900e-9, 0), (920e-9, 1)]
    flipped = burst_outcome([PAYLOAD], [2500])
    time, count, value = flipped.words[20]
    flipped.words[20] = (time, count, value ^ 0x10)
    cut = burst_outcome([PAYLOAD], [2500])
    del cut.words[-3:]
    late = burst_outcome([PAYLOAD], [300])
    for outcome in (wrap, stuffing, garbage, flipped, cut):
        assert failures(logic.judge_quiet_calibration, outcome, PAYLOAD, 2500, UI)[0]
    assert failures(logic.judge_quiet_calibration, late, PAYLOAD, 300, UI)[0]


# BURSTS
def bursts_setup():
    return [PAYLOAD, SECOND], [1500, 1500 + len(tx.burst(PAYLOAD)) + 60]


def test_bursts_pass():
    payloads, starts = bursts_setup()
    found, (checked, wakes) = failures(logic.judge_bursts, burst_outcome(payloads, starts), payloads, starts, 0, UI)
    assert found == []
    assert checked == len(PAYLOAD) + len(SECOND)
    assert wakes == [3]


def test_bursts_faults_fail():
    payloads, starts = bursts_setup()
    during_idle = burst_outcome(payloads, starts)
    during_idle.words.insert(len(words_of(PAYLOAD, 0)), (during_idle.idle[2][0] + WORD, 8, 0xFF))
    short_inside = burst_outcome(payloads, starts)
    time, _, value = short_inside.words[10]
    short_inside.words[10] = (time, 7, value & 0x7F)
    trims = burst_outcome(payloads, starts)
    trims.states.append((3000e-9, logic.IDLE, 1, 0, [0] * 7))
    recal = burst_outcome(payloads, starts)
    recal.states.append((3000e-9, logic.CAL, 0, 0, CODES))
    slow = burst_outcome(payloads, starts, wake_clocks=17)
    errors = burst_outcome(payloads, starts, prbs_errors=2)
    for outcome in (during_idle, short_inside, trims, recal, slow, errors):
        assert failures(logic.judge_bursts, outcome, payloads, starts, 0, UI)[0]


def test_idle_at_follows_the_log():
    outcome = run.Run(figures={}, idle=[(10e-9, 1), (50e-9, 0), (90e-9, 1)])
    assert [logic.idle_at(outcome, t) for t in (5e-9, 10e-9, 49e-9, 50e-9, 89e-9, 90e-9)] == [1, 1, 1, 0, 0, 1]


# OFFSETS
def offset_outcome(forward, backward, counts=()):
    outcome = burst_outcome([PAYLOAD], [1500], wraps_forward=forward, wraps_backward=backward)
    outcome.counts = list(counts)
    return outcome


def judge_offset(outcome, ppm, burst_ui=2000):
    return failures(logic.judge_offset, outcome, PAYLOAD, 1500, burst_ui, ppm, UI)[0]


def test_offset_wraps_with_the_drift_pass():
    assert judge_offset(offset_outcome(12, 0), 6000) == []
    assert judge_offset(offset_outcome(0, 13), -6000) == []


def test_offset_wraps_against_the_drift_fail():
    counts = [(1e-6, logic.TRACK, 1, 0, 0, 0, 0), (2e-6, logic.TRACK, 1, 1, 0, 0, 0),
              (3e-6, logic.TRACK, 2, 1, 0, 0, 0)]
    found = judge_offset(offset_outcome(13, 1, counts), 6000)
    assert len(found) == 1 and "2000.0 ns" in found[0]
    assert judge_offset(offset_outcome(12, 0), -6000)
    assert judge_offset(offset_outcome(1, 13), -6000)


def test_offset_wrap_count_off_the_drift_fails():
    assert judge_offset(offset_outcome(24, 0), 6000)
    assert judge_offset(offset_outcome(6, 0), 6000)
    assert judge_offset(offset_outcome(0, 0), 6000)


# CALIBRATION FAILURE
def cal_fail_outcome(phase, flags, end, picks=None):
    outcome = burst_outcome([PAYLOAD], [1500], cal_fail=flags, **{f"trim_{phase}": end})
    outcome.picks = picks or [(t * WORD + 600e-9, (t // 40) % 7) for t in range(400)]
    outcome.picks = [(time, pick if pick != phase else (pick + 1) % 7) for time, pick in outcome.picks]
    return outcome


def test_cal_fail_flag_of_the_right_phase_passes():
    found, (flagged, checked) = failures(logic.judge_cal_fail, cal_fail_outcome(3, 1 << 3, -31), PAYLOAD, 1500,
                                         6000, 3, 0.2, UI)
    assert found == [] and flagged and checked == len(PAYLOAD)


@pytest.mark.parametrize("flags, end, offset_v", [
    ((1 << 3) | (1 << 4), -31, 0.2),     # a second phase flagged
    (1 << 2, -31, 0.2),                  # the wrong phase
    (0, -31, 0.2),                       # nothing flagged
])
def test_cal_fail_wrong_flags_fail(flags, end, offset_v):
    found, (flagged, _) = failures(logic.judge_cal_fail, cal_fail_outcome(3, flags, end), PAYLOAD, 1500, 6000, 3,
                                   offset_v, UI)
    assert found and not flagged


def test_cal_fail_wrong_end_or_unmasked_phase_fails():
    assert failures(logic.judge_cal_fail, cal_fail_outcome(3, 1 << 3, 31), PAYLOAD, 1500, 6000, 3, 0.2, UI)[0]
    landed = cal_fail_outcome(3, 1 << 3, -31)
    landed.picks.append((5e-6, 3))
    assert failures(logic.judge_cal_fail, landed, PAYLOAD, 1500, 6000, 3, 0.2, UI)[0]
    unlogged = cal_fail_outcome(3, 1 << 3, -31)
    unlogged.picks = []
    assert failures(logic.judge_cal_fail, unlogged, PAYLOAD, 1500, 6000, 3, 0.2, UI)[0]


# REGISTERS
def sample(address, data, **outputs):
    values = {name: 0 for name in run.READ_FIELDS}
    values.update({"state": logic.IDLE, "cal_done": 1, "idle": 1, "boost": 6, "trim": logic.raw_trim(CODES)})
    values.update(outputs, address=address, data=data)
    return values


def test_register_map_known_answers():
    status = sample(2, 0, idle=1, prbs_locked=1, cal_done=1, state=logic.TRACK)
    assert logic.register_value(2, status, 7, 6, 0, 0) == 0x6D
    assert logic.register_value(0, status, 0x17, 6, 0, 0) == 0x07
    assert logic.register_value(1, status, 7, 5, 0, 0) == 5
    assert logic.raw_trim([-2, 0, 0, 0, 0, 0, 0]) == 0x22
    assert logic.raw_trim([0, 3, 0, 0, 0, 0, 31]) == 3 << 6 | 31 << 36
    assert logic.register_value(5, sample(5, 0, trim=logic.raw_trim([0, -9, 0, 0, 0, 0, 0])), 7, 6, 0, 0) == 0x29
    counts = sample(12, 0, prbs_bits=0x01020304, wraps_forward=0x0506, wraps_backward=0x0708)
    assert logic.register_value(12, counts, 7, 6, 0, 0) == 0x04
    assert logic.register_value(12, counts, 7, 6, 3, 0) == 0x06
    assert logic.register_value(12, counts, 7, 6, 4, 0) == 0x08
    assert logic.register_value(12, counts, 7, 6, 5, 0) == 0
    assert logic.register_value(14, counts, 7, 6, 0, 0xAABBCCDD) == 0xBB


def register_case():
    Access = logic.Access
    plan = [Access(2, 0), Access(3, 1, 5), Access(4, 1), Access(5, 11, 0),
            Access(6, 12), Access(7, 13), Access(8, 14), Access(9, 15),
            Access(10, 4, 0x21), Access(11, 4, trims="calibrated"), Access(12, 0, 0x0F),
            Access(13, 4, trims="override"), Access(14, 0, states=(logic.IDLE,), cal_done=1)]
    override = logic.raw_trim([-1, 0, 0, 0, 0, 0, 0])
    reads = [sample(0, 7), sample(1, 5, boost=5), sample(12, 0x34, prbs_bits=0x1234),
             sample(13, 0x12, prbs_bits=0x1240), sample(14, 0, prbs_bits=0x1248), sample(15, 0, prbs_bits=0x1250),
             sample(4, 0x22), sample(4, 0x21, trim=override), sample(0, 0x0F)]
    outcome = run.Run(figures=counts_figures(), states=calibrated_states(),
                      reads=[(1e-7 * index, values) for index, values in enumerate(reads)])
    return outcome, plan


def test_registers_pass():
    outcome, plan = register_case()
    assert failures(logic.judge_registers, outcome, plan)[0] == []


@pytest.mark.parametrize("index, changes", [
    (0, {"data": 0x0F}),                  # control reads back wrong
    (1, {"boost": 6}),                    # boost read back but not at the ctle
    (1, {"data": 6}),
    (2, {"address": 13}),                 # read went elsewhere
    (3, {"data": 0x13}),                  # upper byte not from the snapshot
    (6, {"trim": logic.raw_trim([-1] + CODES[1:])}),  # written code reached the sampler without override
    (7, {"trim": logic.raw_trim(CODES), "data": 0x22}),  # override did not reach the sampler
    (8, {"state": logic.TRACK, "data": 0x0F}),           # state premise broken
])
def test_register_faults_fail(index, changes):
    outcome, plan = register_case()
    outcome.reads[index][1].update(changes)
    assert failures(logic.judge_registers, outcome, plan)[0]


def test_registers_missing_read_or_still_snapshot_fails():
    outcome, plan = register_case()
    del outcome.reads[-1]
    assert failures(logic.judge_registers, outcome, plan)[0]
    outcome, plan = register_case()
    for index in range(2, 6):
        outcome.reads[index][1]["prbs_bits"] = 0x1234
    assert failures(logic.judge_registers, outcome, plan)[0]


def test_recalibration_path():
    outcome = run.Run(figures=counts_figures(), states=calibrated_states() + [
        (4e-6, logic.CAL, 0, 0, [0] * 7), (4.4e-6, logic.SETTLE, 1, 0, CODES), (4.5e-6, logic.ACQUIRE, 1, 0, CODES)])
    assert failures(logic.judge_recalibration, outcome, 3.9e-6)[0] == []
    assert failures(logic.judge_recalibration, outcome, 4.2e-6)[0]
    moved = run.Run(figures=counts_figures(trim_0=5), states=outcome.states)
    assert failures(logic.judge_recalibration, moved, 3.9e-6)[0]


# PRINTING
def test_failed_checks_print_as_sentences(capsys, monkeypatch, tmp_path):
    bench = logic.Bench(tmp_path, {}, [], 0.0, figures={"failures": 1, "unknown_outputs": 0, "cal_fail_cases": 2})
    monkeypatch.setattr(logic, "logic_bench", lambda folder, params: (bench, ["bursts: code = 3 moved"]))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    logic.main([str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert "=" not in lines[0] and lines[0].startswith("FAILED bursts")
    assert lines[1:] == ["failures = 1", "unknown_outputs = 0", "cal_fail_cases = 2"]


# RATE CHANGE
RATE_PPM = 3000
HALF_UI = 2 * UI
ASSERT = 5e-6
RELEASE = ASSERT + 96e-9
HALF_CODES = [-2, -3, -1, 3, -3, -2, 1]


def rate_plan():
    full = logic.Piece("full", "full", UI, 6, PAYLOAD, first_ui=1500, burst_ui=len(tx.burst(PAYLOAD)), end_s=ASSERT)
    half = logic.Piece("half", "half", HALF_UI, 4, SECOND, first_ui=8000, burst_ui=len(tx.burst(SECOND)),
                       assert_s=ASSERT, change_s=ASSERT + 32e-9, release_s=RELEASE, end_s=10e-6, clock=470)
    return [full, half]


def start_chain(index, rise, held, clock_ui, last_load):
    """Start chain figures of one rise of start: slaves held from held, in step at the clock's rate."""
    period = clock_ui / (1 + 1e-6 * RATE_PPM)
    figures = {f"start_rise_fs_{index}": round(1e15 * rise)}
    for k in range(7):
        figures[f"ck4_held_fs_{index}_{k}"] = round(1e15 * (rise if k == 0 else held and held + 1e-10 * k))
        figures[f"ck4_restart_fs_{index}_{k}"] = round(1e15 * (rise + 2e-9 + 1e-10 * k))
        figures[f"ck4_started_rise_fs_{index}_{k}"] = round(1e15 * (last_load + k * period / 7))
    return figures


def status(**counts):
    return sample(2, 0, **counts)


def rate_outcome():
    """A clean run at full rate, then at half rate after a reset, as the logic should give it."""
    plan = rate_plan()
    full, half = plan
    figures = counts_figures(word_clocks_at_release_1=half.clock, prbs_bits=len(SECOND) - 20, wraps_forward=1)
    figures.update(start_chain(0, 19e-9, 0.0, UI, ASSERT - 50e-9))
    figures.update(start_chain(1, RELEASE + 25e-9, ASSERT + 5e-9, HALF_UI, 9.9e-6))

    half_states = [(ASSERT + 3e-9, logic.RESET, 0, 0, [0] * 7), (RELEASE + 25e-9, logic.START, 0, 0, [0] * 7),
                   (RELEASE + 90e-9, logic.CAL, 0, 0, [0] * 7), (RELEASE + 400e-9, logic.CAL, 0, 0, [-4] * 7),
                   (RELEASE + 1e-6, logic.SETTLE, 1, 0, HALF_CODES),
                   (RELEASE + 1.3e-6, logic.ACQUIRE, 1, 0, HALF_CODES),
                   (RELEASE + 1.6e-6, logic.IDLE, 1, 0, HALF_CODES)]
    first_full = run.TX_DELAY_S + full.first_ui * UI + 3 * WORD
    first_half = run.TX_DELAY_S + half.first_ui * UI + 3 * 8 * HALF_UI
    words = words_of(PAYLOAD, first_full) + words_of(SECOND, first_half, step=8 * HALF_UI)
    idle = [(19e-9, 1), (first_full, 0), (first_full + 60 * WORD, 1), (RELEASE + 1.6e-6, 1), (first_half, 0),
            (first_half + 30 * 8 * HALF_UI, 1)]
    reads = [sample(1, 6), sample(1, 6), status(prbs_bits=len(PAYLOAD) - 20, wraps_forward=1, cal_done=1),
             sample(1, 6), sample(1, 4, boost=4)]
    times = [10e-9, 40e-9, ASSERT - 20e-9, RELEASE + 30e-9, RELEASE + 70e-9]
    outcome = run.Run(figures=figures, words=words, idle=idle, states=calibrated_states() + half_states,
                      counts=[(RELEASE + 30e-9, logic.START, 0, 0, 0, 0, 0)], reads=list(zip(times, reads)))
    return outcome, plan


def judge_rates(outcome, plan):
    verdicts = [logic.Verdict(piece.label) for piece in plan]
    results = logic.judge_rate_change(verdicts, outcome, plan, RATE_PPM, UI)
    return [text for verdict in verdicts for text in verdict.failed], results


def test_rate_change_accesses_follow_the_releases():
    writes, reads = logic.rate_change_accesses(rate_plan())
    assert writes == [(2, 1, 6), (472, 1, 4)]
    assert reads == [(1, 1), (4, 1), (468, 2), (471, 1), (474, 1)]


def test_rate_change_passes():
    found, results = judge_rates(*rate_outcome())
    assert found == []
    # 3 word clocks of the line are 3.009 of a receiver 3000 ppm fast
    assert results == [(len(PAYLOAD), 4, 0), (len(SECOND), 4, 0)]


def test_rate_change_start_chain_faults_fail():
    # demux 4 kept counting past the rate change, demux 2 counted before start, demux 5 loads at
    # 5/7 of the old UI, phase 0's word clock stopped in reset
    faults = [("ck4_held_fs_1_4", ASSERT + 40e-9), ("ck4_restart_fs_1_2", RELEASE + 20e-9),
              ("ck4_started_rise_fs_1_5", 9.9e-6 + 5 * UI / 1.003 / 7), ("ck4_held_fs_1_0", ASSERT + 50e-9),
              ("start_rise_fs_1", ASSERT + 50e-9)]
    for name, time in faults:
        outcome, plan = rate_outcome()
        outcome.figures[name] = round(1e15 * time)
        assert judge_rates(outcome, plan)[0], name
    outcome, plan = rate_outcome()
    del outcome.figures["ck4_started_rise_fs_1_3"]
    assert judge_rates(outcome, plan)[0]


def test_rate_change_lost_or_early_boost_write_fails():
    lost, plan = rate_outcome()
    lost.reads[4][1].update(data=6, boost=6)
    early, _ = rate_outcome()
    early.reads[3][1].update(data=4, boost=4)
    unapplied, _ = rate_outcome()
    unapplied.reads[4][1].update(boost=6)
    missing, _ = rate_outcome()
    del missing.reads[4]
    for outcome in (lost, early, unapplied, missing):
        assert judge_rates(outcome, plan)[0]


def test_rate_change_reset_and_calibration_faults_fail():
    outcome, plan = rate_outcome()
    outcome.states = [state for state in outcome.states if not (state[0] > RELEASE and state[1] == logic.CAL)]
    uncleared, _ = rate_outcome()
    uncleared.states[7] = (ASSERT + 3e-9, logic.RESET, 0, 0, CODES)
    late_reset, _ = rate_outcome()
    late_reset.states[7] = (ASSERT + 40e-9, logic.RESET, 0, 0, [0] * 7)
    moved, _ = rate_outcome()
    moved.states[-1] = (RELEASE + 1.6e-6, logic.IDLE, 1, 0, [5] * 7)
    counted, _ = rate_outcome()
    counted.figures["word_clocks_at_release_1"] = 471
    for case in (outcome, uncleared, late_reset, moved, counted):
        assert judge_rates(case, plan)[0]


def test_rate_change_delivery_and_counts_faults_fail():
    _, plan = rate_outcome()
    in_reset, _ = rate_outcome()
    in_reset.words.insert(len(words_of(PAYLOAD, 0)), (ASSERT + 50e-9, 8, 0xFF))
    flipped, _ = rate_outcome()
    time, count, value = flipped.words[-10]
    flipped.words[-10] = (time, count, value ^ 0x04)
    cut, _ = rate_outcome()
    del cut.words[-2:]
    kept_counts, _ = rate_outcome()
    kept_counts.figures["prbs_bits"] = len(PAYLOAD) + len(SECOND) - 40
    kept_wraps, _ = rate_outcome()
    kept_wraps.figures["wraps_forward"] = 4
    against, _ = rate_outcome()
    against.reads[2][1].update(wraps_forward=0, wraps_backward=1)
    for outcome in (in_reset, flipped, cut, kept_counts, kept_wraps, against):
        assert judge_rates(outcome, plan)[0]


def test_rate_change_first_word_after_calibration_is_excused():
    # the pick finds the burst in its first window, so a first word in error is the wake
    outcome, plan = rate_outcome()
    time, count, value = outcome.words[0]
    outcome.words[0] = (time, count, value ^ 0x06)
    found, results = judge_rates(outcome, plan)
    assert found == []
    assert results[0][0] < len(PAYLOAD) and results[0][1] == 5
    # the two wrong bits still show in the count from the first delivered bit
    assert results[0][2] == 2 and results[1][2] == 0


def test_rate_plan_holds_each_level_for_the_rate():
    levels, plan = logic.rate_change_plan(UI, [("full", "full", 300, 0x21), ("half", "half", 200, 0x63)])
    full, half = plan
    burst = tx.burst(half.payload, level=levels[half.first_ui - 1])
    assert levels[half.first_ui:half.first_ui + 2 * len(burst)] == [level for level in burst for _ in (0, 1)]
    assert half.release_s - half.assert_s == pytest.approx(96e-9)
    assert full.end_s == half.assert_s and half.code == 4 and full.code == 6
    assert run.TX_DELAY_S + half.first_ui * UI == pytest.approx(half.release_s + logic.LEAD_UI * HALF_UI, abs=1e-15)
    with pytest.raises(logic.BenchError):
        logic.rate_change_plan(0.7 * UI, [("full", "full", 300, 0x21)])
    with pytest.raises(logic.BenchError):
        logic.rate_change_plan(UI, [("half", "half", 300, 0x21)])


def test_rate_change_wraps_follow_the_sign_of_the_offset():
    def judged(ppm, forward, backward):
        outcome, plan = rate_outcome()
        outcome.reads[2][1].update(wraps_forward=forward, wraps_backward=backward)
        verdicts = [logic.Verdict(piece.label) for piece in plan]
        logic.judge_rate_change(verdicts, outcome, plan, ppm, UI)
        return verdicts[0].failed

    assert judged(RATE_PPM, 1, 0) == [] and judged(-RATE_PPM, 0, 1) == []
    assert judged(-RATE_PPM, 1, 0) and judged(RATE_PPM, 0, 1)


# NO CALIBRATION
def uncalibrated_outcome(start=800, wake_clocks=3):
    """A clean run with calibration off from reset: start, acquire, idle on the quiet line, then the burst."""
    outcome = burst_outcome([PAYLOAD], [start], wake_clocks=wake_clocks, cal_done=0, state=logic.IDLE,
                            **{f"trim_{k}": 0 for k in range(run.PHASES)})
    outcome.states = [(3e-9, logic.RESET, 0, 0, [0] * 7), (23e-9, logic.START, 0, 0, [0] * 7),
                      (55e-9, logic.ACQUIRE, 0, 0, [0] * 7), (183e-9, logic.IDLE, 0, 0, [0] * 7)]
    return outcome


def judge_uncalibrated(outcome, start=800, ppm=0):
    return failures(logic.judge_no_calibration, outcome, PAYLOAD, start, ppm, UI)


def test_no_calibration_passes():
    found, (early, checked, wake, strict) = judge_uncalibrated(uncalibrated_outcome())
    assert found == []
    assert (early, checked, wake, strict) == (0, len(PAYLOAD), 3, 0)


def test_no_calibration_word_on_the_quiet_line_fails():
    # the one-bit word that a decoded toggle of no line bit once flushed at idle entry
    outcome = uncalibrated_outcome()
    outcome.words.insert(0, (106.6e-9, 1, 0x00))
    outcome.idle[1:1] = [(90e-9, 0), (114e-9, 1)]
    found, (early, _, _, _) = judge_uncalibrated(outcome)
    assert early == 1
    assert any("1 words flagged valid before the burst left" in text and "with 1 bits" in text for text in found)
    # two such words count two
    outcome.words.insert(1, (300e-9, 8, 0x5A))
    assert judge_uncalibrated(outcome)[1][0] == 2


def test_no_calibration_word_after_the_burst_left_is_not_early():
    # a word of the burst itself, one word clock after it left, is no early word
    outcome = uncalibrated_outcome(wake_clocks=1)
    found, (early, _, wake, _) = judge_uncalibrated(outcome)
    assert early == 0 and wake == 1 and found == []


def test_no_calibration_faults_fail():
    calibrated = uncalibrated_outcome()
    calibrated.states[2:2] = [(40e-9, logic.CAL, 0, 0, [0] * 7), (50e-9, logic.SETTLE, 1, 0, CODES)]
    no_acquire = uncalibrated_outcome()
    no_acquire.states = no_acquire.states[:2]
    count = uncalibrated_outcome()
    count.counts = [(400e-9, logic.IDLE, 1, 0, 0, 0, 0)]
    cut = uncalibrated_outcome()
    del cut.words[-2:]
    slow = uncalibrated_outcome(wake_clocks=17)
    for outcome in (calibrated, no_acquire, count, cut, slow):
        assert judge_uncalibrated(outcome)[0]


def test_no_calibration_missing_words_fail():
    outcome = uncalibrated_outcome()
    outcome.words = []
    found, (early, checked, wake, strict) = judge_uncalibrated(outcome)
    assert found and early == 0 and checked == 0 and wake is None
