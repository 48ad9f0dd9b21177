import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from channel.ladder import run_ngspice  # noqa: E402
from line import tx  # noqa: E402


def longest_run(values, value=None):
    best, run, previous = 0, 0, None
    for item in values:
        run = run + 1 if item == previous else 1
        previous = item
        if value is None or item == value:
            best = max(best, run)
    return best


def pwl_points(lines, name):
    start = next(k for k, line in enumerate(lines) if line.split()[0] == name)
    numbers = []
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        numbers += [float(x) for x in line[1:].replace(")", " ").split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def measure(tmp_path, lines, stop, measures, derived=()):
    deck = ["tx bench", *lines, ".control", "set num_threads=1", f"tran 1p {stop}", *derived, *measures,
            ".endc", ".end", ""]
    log = run_ngspice("\n".join(deck), tmp_path)
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE))
    names = [m.split()[2] for m in measures]
    missing = [n for n in names if n not in found]
    if missing:
        raise AssertionError(f"ngspice printed no {missing}:\n{log[-2000:]}")
    return {n: float(found[n]) for n in names}


# PRBS7
def test_prbs7_known_answer():
    assert tx.prbs7(14) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_prbs7_period_and_windows():
    bits = tx.prbs7(127 * 3)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert bits[:127] != bits[1:128]
    windows = {int("".join(map(str, bits[k:k + 7])), 2) for k in range(127)}
    assert windows == set(range(1, 128))


def test_prbs7_recurrence():
    bits = tx.prbs7(300, state=0x35)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 300))
    assert bits != tx.prbs7(300)


# STUFFING AND NRZI
def test_stuff_after_four_ones():
    assert tx.stuff([1, 1, 1]) == ([1, 1, 1], [])
    assert tx.stuff([1, 1, 1, 1]) == ([1, 1, 1, 1, 0], [4])
    assert tx.stuff([1] * 9) == ([1, 1, 1, 1, 0, 1, 1, 1, 1, 0, 1], [4, 9])
    assert tx.stuff([1, 1, 1, 0, 1, 1, 1, 1]) == ([1, 1, 1, 0, 1, 1, 1, 1, 0], [8])


def test_run_limits():
    bits = tx.prbs7(1000)
    assert longest_run(bits, 1) == 7
    stuffed, positions = tx.stuff(bits)
    assert len(stuffed) == len(bits) + len(positions)
    assert all(stuffed[p] == 0 for p in positions)
    assert longest_run(stuffed, 1) == 4
    assert longest_run(tx.nrzi(stuffed)) == 5
    assert longest_run(tx.nrzi(bits)) == 8


def test_nrzi_toggles_on_zero():
    assert tx.nrzi([0, 0, 1, 1, 0]) == [1, 0, 0, 0, 1]
    assert tx.nrzi([1, 0], level=1) == [1, 0]


def test_burst():
    assert tx.burst([1, 0, 1], idle_before=2, idle_after=3) == [0, 0] + [0, 1, 1, 0] + [0, 0, 0]
    assert tx.burst([1, 1, 1, 1]) == [0, 0, 0, 0, 1]
    assert tx.burst([0], level=1) == [0]


# SOURCES
def test_pwl_points():
    lines = tx.pwl_lines([0, 1, 1, 0], delay=2e-9)
    assert lines[-1].split() == ["rtxn", "txn_src", "txn", "50"]
    assert all(len(line) < 200 for line in lines)
    expected = [(0, 0.5), (3e-9, 0.5), (3.0625e-9, 1.3), (5e-9, 1.3), (5.0625e-9, 0.5), (6e-9, 0.5)]
    for (t, v), (t0, v0) in zip(pwl_points(lines, "vtxp"), expected, strict=True):
        assert t == pytest.approx(t0, abs=1e-15) and v == pytest.approx(v0, abs=1e-12)
    assert [v for _, v in pwl_points(lines, "vtxn")] == pytest.approx([1.3, 1.3, 0.5, 0.5, 1.3, 1.3])


def test_pwl_into_matched_load(tmp_path):
    lines = tx.pwl_lines([0, 1, 1, 0, 1], delay=2e-9) + ["rload txp txn 100"]
    result = measure(tmp_path, lines, "8n", [
        "meas tran low find vd at=2.5n",
        "meas tran high find vd at=4n",
        "meas tran leg find v(txp) at=4n",
        "meas tran rise trig vd val=-0.32 rise=1 targ vd val=0.32 rise=1",
        "meas tran fall trig vd val=0.32 fall=1 targ vd val=-0.32 fall=1",
        "meas tran first when vd=0 rise=1",
        "meas tran second when vd=0 fall=1",
    ], derived=["let vd = v(txp) - v(txn)"])
    assert result["high"] - result["low"] == pytest.approx(0.8, abs=1e-3)
    assert result["high"] > 0
    assert result["leg"] == pytest.approx(1.1, abs=1e-3)
    assert result["rise"] == pytest.approx(50e-12, abs=1e-12)
    assert result["fall"] == pytest.approx(50e-12, abs=1e-12)
    assert result["first"] == pytest.approx(3e-9 + 31.25e-12, abs=1e-12)
    assert result["second"] == pytest.approx(5e-9 + 31.25e-12, abs=1e-12)


@pytest.mark.parametrize("ppm", [1000, -1000])
def test_clock_phases(tmp_path, ppm):
    period = 1e-9 / (1 + ppm * 1e-6)
    lines = [".param vdd=1.2"] + tx.clock_lines(ppm) + [f"rload{k} ck{k} 0 1e6" for k in range(7)]
    result = measure(tmp_path, lines, "3n", [
        *[f"meas tran phase{k} when v(ck{k})=0.6 rise=1" for k in range(7)],
        "meas tran again when v(ck0)=0.6 rise=2",
        "meas tran down when v(ck0)=0.6 fall=1",
        "meas tran rise trig v(ck0) val=0.12 rise=1 targ v(ck0) val=1.08 rise=1",
        "meas tran fall trig v(ck0) val=1.08 fall=1 targ v(ck0) val=0.12 fall=1",
        "meas tran top max v(ck0)",
        "meas tran bottom min v(ck0) from=0.5n to=1n",
    ])
    for k in range(7):
        assert result[f"phase{k}"] == pytest.approx(31.25e-12 + k * period / 7, abs=0.5e-12)
    assert result["again"] - result["phase0"] == pytest.approx(period, abs=0.5e-12)
    assert result["down"] - result["phase0"] == pytest.approx(period / 2, abs=0.5e-12)
    assert result["rise"] == pytest.approx(50e-12, abs=1e-12)
    assert result["fall"] == pytest.approx(50e-12, abs=1e-12)
    assert result["top"] == pytest.approx(1.2, abs=1e-3)
    assert result["bottom"] == pytest.approx(0.0, abs=1e-3)


# BAD INPUT
@pytest.mark.parametrize("state", [0, 0x80, -1, 1.0, "7f"])
def test_prbs7_rejects_bad_state(state):
    with pytest.raises(ValueError):
        tx.prbs7(10, state=state)


@pytest.mark.parametrize("call", [
    lambda: tx.prbs7(-1),
    lambda: tx.stuff([0, 2]),
    lambda: tx.stuff([1, 0.5]),
    lambda: tx.nrzi(["1"]),
    lambda: tx.nrzi([1], level=2),
    lambda: tx.burst([1, 0, None]),
    lambda: tx.pwl_lines([0, 1, 2]),
    lambda: tx.pwl_lines([]),
    lambda: tx.pwl_lines([0, 1], ui=50e-12),
    lambda: tx.clock_lines(0, nodes=[f"ck{k}" for k in range(6)]),
])
def test_garbled_input_raises(call):
    with pytest.raises(ValueError):
        call()
