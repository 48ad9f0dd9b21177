import json
import math
from pathlib import Path

import numpy as np
import pytest

from line import tx
from model import run

CASE = Path(__file__).resolve().parent / "cases" / "model_params_tt.json"


@pytest.fixture
def params():
    return json.loads(CASE.read_text())


def write(tmp_path, params):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    return path


# PARAMETER FILE
def test_case_file_is_accepted():
    params = run.load_params(CASE)
    assert len(params["ctle"]["boost_codes"]) == 8
    assert params["source"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(run.ModelError, match="cannot read"):
        run.load_params(tmp_path / "params.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(CASE.read_text()[:5000])
    with pytest.raises(run.ModelError, match="cannot read"):
        run.load_params(path)


@pytest.mark.parametrize("change, message", [
    (lambda p: p.update(version=2), "version"),
    (lambda p: p.pop("sampler"), "no sampler"),
    (lambda p: p["sampler"].pop("tau_s"), "tau_s"),
    (lambda p: p["sampler"].update(noise_rms_v="0.8 mV"), "noise_rms_v"),
    (lambda p: p["sampler"].update(trim_step_v=float("nan")), "trim_step_v"),
    (lambda p: p["sampler"].update(trim_trips_v=[0.07, 0.0, -0.07]), "rising"),
    (lambda p: p["demux"].update(ck_to_q_s=-1e-10), "ck_to_q_s"),
    (lambda p: p.update(time_step_s=3e-11), "divide"),
    (lambda p: p["channel"].update(pulse_v=p["channel"]["pulse_v"][:800]), "cut short"),
    (lambda p: p["ctle"]["boost_codes"].pop(), "8 codes"),
    (lambda p: p["ctle"]["boost_codes"][3]["stages"].pop(), "2 stages"),
    (lambda p: p["ctle"]["boost_codes"][5]["stages"][1].update(zeros_hz=[1e8, 2e8, 3e8]), "more zeros"),
    (lambda p: p["ctle"]["boost_codes"][0]["stages"][0].update(poles_hz=[2e10]), "poles_hz"),
    (lambda p: p["ctle"]["boost_codes"][0]["stages"][0].update(pole_pairs=[[2e9]]), "pole_pairs"),
    (lambda p: p["ctle"]["boost_codes"][0]["stages"][0].update(dc_gain=0.0), "dc_gain"),
])
def test_bad_parameters_fail(tmp_path, params, change, message):
    change(params)
    with pytest.raises(run.ModelError, match=message):
        run.load_params(write(tmp_path, params))


def test_pole_pair_accepted(tmp_path, params):
    stage = params["ctle"]["boost_codes"][2]["stages"][0]
    stage["zeros_hz"], stage["poles_hz"], stage["pole_pairs"] = [1e8, 2e8], [4e8], [[3e9, 0.7]]
    run.load_params(write(tmp_path, params))


# INPUT FILES
def test_inputs_file_records(tmp_path, params):
    path = tmp_path / "inputs.txt"
    run.write_inputs(path, params, {"ppm": -6000, "offset_v": [0.001] * 7, "register_writes": []})
    records = {line.split()[0]: line.split()[1:] for line in path.read_text().splitlines()}
    assert records["run.ppm"] == ["1", "-6000"]
    assert records["run.register_writes"] == ["0"]
    assert records["run.offset_v"][0] == "7"
    assert int(records["channel.pulse_v"][0]) == len(params["channel"]["pulse_v"])
    assert records["ctle.6.1.poles_hz"][0] == "2"
    assert float(records["ctle.6.1.zeros_hz"][1]) == params["ctle"]["boost_codes"][6]["stages"][1]["zeros_hz"][0]


def test_levels_file_packs_ui0_in_bit0(tmp_path):
    path = tmp_path / "levels.txt"
    run.write_levels(path, [1, 0, 0, 0] + [0] * 28 + [0, 1])
    assert path.read_text().split() == ["34", "00000001", "00000002"]
    with pytest.raises(run.ModelError):
        run.write_levels(path, [0, 2, 1])
    with pytest.raises(run.ModelError):
        run.write_levels(path, [])


def test_offsets_are_fixed_and_sized(params):
    first, ctle1 = run.draw_offsets(params)
    again, _ = run.draw_offsets(params)
    assert first == again
    assert len(first) == 7
    # the draw is around the trip point at code 0 (0.4 mV in the case file)
    assert run.systematic_offset(params) == pytest.approx(0.0004)
    many = np.concatenate([run.draw_offsets(params, seed)[0] for seed in range(200)])
    assert np.std(many) == pytest.approx(params["sampler"]["offset_sigma_v"], rel=0.1)
    assert abs(ctle1) < 5 * params["sampler"]["ctle1_offset_sigma_v"]


# OUTPUT PARSING
FINISH = "- /work/model/lane_model.sv:250: Verilog $finish"


def figures_text(**changes):
    values = {name: 0 for name in run.FIGURES}
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items())


def test_figures_parsed():
    figures = run.parse_figures(figures_text(trim_3=-7, prbs_bits=1000) + "\n" + FINISH + "\n")
    assert figures["trim_3"] == -7
    assert figures["prbs_bits"] == 1000


@pytest.mark.parametrize("text", [
    figures_text() + "\n",                                   # no $finish
    figures_text() + "\nwarning: something\n" + FINISH,      # unparsed line
    figures_text().replace("cal_fail = 0\n", "") + "\n" + FINISH,
    figures_text().replace("state = 0", "state = x") + "\n" + FINISH,
])
def test_bad_figures_fail(text):
    with pytest.raises(run.ModelError):
        run.parse_figures(text)


def test_events_parsed(tmp_path):
    path = tmp_path / "events"
    path.write_text("s 0.5 2 0 0 -1 0 1 2 3 4 5\nw 100.0 8 a5\ni 104.0 1\np 108.0 3\nw 108.0 3 05\n")
    outcome = run.Run(figures={})
    run.parse_events(path, outcome)
    assert outcome.words == [(pytest.approx(100e-9), 8, 0xA5), (pytest.approx(108e-9), 3, 5)]
    assert outcome.idle == [(pytest.approx(104e-9), 1)]
    assert outcome.picks == [(pytest.approx(108e-9), 3)]
    assert outcome.states == [(pytest.approx(0.5e-9), 2, 0, 0, [-1, 0, 1, 2, 3, 4, 5])]


@pytest.mark.parametrize("line", ["w 100.0 8", "q 1.0 2", "s 0.5 2 0 0 1 2", "w 1.0 8 zz", ""])
def test_bad_events_fail(tmp_path, line):
    path = tmp_path / "events"
    path.write_text("w 100.0 8 a5\n" + line + "\n")
    with pytest.raises(run.ModelError):
        run.parse_events(path, run.Run(figures={}))


def test_missing_events_fail(tmp_path):
    with pytest.raises(run.ModelError):
        run.parse_events(tmp_path / "events", run.Run(figures={}))


# PATTERNS
def test_payload_chunk_starts_and_ends_with_zero():
    stream = [1, 1, 0, 1, 1, 1, 0, 1, 0, 0, 1]
    chunk, stop = run.payload_chunk(stream, 0, 4)
    assert chunk == [0, 1, 1, 1, 0]
    assert stop == 7


def test_line_of_bursts_places_bursts():
    levels, starts = run.line_of_bursts([[0, 1, 0], [0, 0]], [0, 10], lead_ui=5, tail_ui=7)
    assert starts == [5, 18]
    assert levels[:5] == [0] * 5
    assert levels[5:8] == [1, 1, 0]            # NRZI: a 0 toggles, a 1 holds
    assert levels[8:18] == [0] * 10
    assert levels[18:20] == [1, 0]
    assert levels[20:] == [0] * 7


def test_line_of_bursts_from_a_high_lead():
    levels, starts = run.line_of_bursts([[0, 1, 0]], [0], lead_ui=4, tail_ui=3, level=1)
    assert starts == [4]
    assert levels[:4] == [1] * 4
    assert levels[4:7] == [0, 0, 1]            # the burst toggles away from the lead's level
    assert levels[7:] == [1] * 3


# BIT CHECKS
def words_of(bits, start_s=0.0, sizes=None):
    """Words of the given bits, 8 a word unless sizes says otherwise, one word clock apart."""
    words, position = [], 0
    sizes = sizes or [8] * ((len(bits) + 7) // 8)
    for index, size in enumerate(sizes):
        chunk = bits[position:position + size]
        words.append((start_s + index * 8e-9, len(chunk), sum(bit << k for k, bit in enumerate(chunk))))
        position += size
    return words


PAYLOAD = [int(bit) for bit in np.random.default_rng(3).integers(0, 2, 400)]


def test_check_bits_clean_and_slipped():
    clean = run.Run(figures={}, words=words_of(PAYLOAD), idle=[(4e-6, 1)])
    assert run.check_bits(clean, [PAYLOAD]) == (0, 400)

    # the whole payload lies on the line, so a delivery that stops a word early loses its bits
    truncated = run.Run(figures={}, words=words_of(PAYLOAD[:-8]), idle=[(4e-6, 1)])
    assert run.check_bits(truncated, [PAYLOAD]) == (8, 392)

    # a lost bit at 200 is a slip, so every later bit may differ, and it is never realigned
    slipped = run.Run(figures={}, words=words_of(PAYLOAD[:200] + PAYLOAD[201:]), idle=[(4e-6, 1)])
    errors, checked = run.check_bits(slipped, [PAYLOAD])
    assert errors > 20
    assert checked == 399


def test_short_word_inside_burst_is_an_error():
    sizes = [8] * 10 + [5] + [8] * 30 + [3]
    words = words_of(PAYLOAD[:328], sizes=sizes)
    outcome = run.Run(figures={}, words=words, idle=[(1e-3, 1)])
    errors, _ = run.check_bits(outcome, [PAYLOAD[:328]])
    assert errors == 1

    # the same short word as the last of its burst, before an idle entry, is not
    split = run.Run(figures={}, words=words, idle=[(words[10][0] + 1e-9, 1), (1e-3, 1)])
    errors, _ = run.check_bits(split, [PAYLOAD[:85], PAYLOAD[85:328]])
    assert errors == 0


def test_extra_idle_entry_is_an_error():
    outcome = run.Run(figures={}, words=words_of(PAYLOAD), idle=[(100e-9, 1), (1e-3, 1)])
    errors, _ = run.check_bits(outcome, [PAYLOAD])
    assert errors == 1


def test_wake_counts_word_clocks_to_first_good_word():
    ui = 1e-9
    word_clock = 8 * ui
    first_bursts = [PAYLOAD[:80], PAYLOAD[80:160]]
    starts = [1000, 2000]
    # burst 0: its first word is wrong, so the wake ends at its second word, 14 word clocks on;
    # burst 1: right from its first word, 12 word clocks on
    bad = [1 - PAYLOAD[0]] + PAYLOAD[1:80]
    words = words_of(bad, run.TX_DELAY_S + 1000 * ui + 13 * word_clock - 1e-12)
    words += words_of(PAYLOAD[80:160], run.TX_DELAY_S + 2000 * ui + 12 * word_clock - 1e-12)
    outcome = run.Run(figures={}, words=words, idle=[(1500e-9, 1), (1600e-9, 0), (2900e-9, 1)])
    assert run.wake_clocks(outcome, first_bursts, starts, ui, 0) == [14, 12]

    # the same bursts in the other order give the same worst
    words = words_of(PAYLOAD[:80], run.TX_DELAY_S + 1000 * ui + 12 * word_clock - 1e-12)
    words += words_of([1 - PAYLOAD[80]] + PAYLOAD[81:160], run.TX_DELAY_S + 2000 * ui + 13 * word_clock - 1e-12)
    outcome = run.Run(figures={}, words=words, idle=[(1500e-9, 1), (1600e-9, 0), (2900e-9, 1)])
    assert max(run.wake_clocks(outcome, first_bursts, starts, ui, 0)) == 14


def test_wake_without_a_good_word_lasts_beyond_the_burst():
    # 80 payload bits last 80 UI or a little more with stuffing, 10 or 11 word clocks
    words = words_of([1 - bit for bit in PAYLOAD[:80]], run.TX_DELAY_S + 1500e-9)
    outcome = run.Run(figures={}, words=words, idle=[(2900e-9, 1)])
    wake = run.wake_clocks(outcome, [PAYLOAD[:80]], [1000], 1e-9, 0)[0]
    assert wake == math.ceil(len(tx.stuff(PAYLOAD[:80])[0]) / 8) + 1
    assert (wake - 1) * 8 >= len(tx.stuff(PAYLOAD[:80])[0])
    # nothing delivered at all gives the same
    silent = run.Run(figures={}, words=[], idle=[(2900e-9, 1)])
    assert run.wake_clocks(silent, [PAYLOAD[:80]], [1000], 1e-9, 0) == [wake]
