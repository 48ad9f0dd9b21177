import numpy as np
import pytest

from bench import lane, measure, tx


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
