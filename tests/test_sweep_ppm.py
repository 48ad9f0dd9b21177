import json
from pathlib import Path

import pytest

from line import measure, tx
from model import run, sweep_ppm

CASE = Path(__file__).resolve().parent / "cases" / "model_params_tt.json"


def sent_bits(count=6000):
    return tx.prbs7(count, state=0x5A)


# REALIGNMENT
def test_clean_stream_has_no_slip():
    sent = sent_bits()
    result = sweep_ppm.realign(sent[40:], sent)
    assert result == {"errors": 0, "lost": 0, "repeated": 0, "compared": len(sent) - 40, "relocks": 0,
                      "garbled": 0, "lost_at": None, "relocked": True}


def test_lost_repeated_and_flipped_bits_are_told_apart():
    sent = sent_bits()
    delivered = list(sent[40:2000]) + list(sent[2002:3500]) + [sent[3499]] + list(sent[3500:])
    delivered[4500] ^= 1
    result = sweep_ppm.realign(delivered, sent)
    assert (result["errors"], result["lost"], result["repeated"], result["relocks"]) == (1, 2, 1, 0)
    assert result["lost_at"] is None
    assert result["compared"] == len(delivered)

    # the same stream compared in order counts about half the bits after the first slip
    errors, _, _, _ = measure.compare_in_order(delivered, sent)
    assert errors > 1000


def test_error_burst_keeps_the_alignment():
    sent = sent_bits()
    delivered = list(sent)
    for index in range(3000, 3100, 2):
        delivered[index] ^= 1
    result = sweep_ppm.realign(delivered, sent)
    assert (result["errors"], result["relocks"], result["lost_at"]) == (50, 0, None)


def test_garbled_stretch_then_relock():
    sent = sent_bits()
    delivered = list(sent[:2500]) + [1, 0, 0] * 70 + list(sent[2520:])
    result = sweep_ppm.realign(delivered, sent)
    assert result["relocks"] == 1 and result["relocked"]
    assert 2500 - sweep_ppm.WINDOW_BITS <= result["lost_at"] <= 2500
    assert 210 <= result["garbled"] <= 210 + sweep_ppm.WINDOW_BITS
    assert result["errors"] <= 40
    assert sweep_ppm.lock_verdict(1, result) == f"1 relock from bit {result['lost_at']}"


def test_garbage_to_the_end_never_relocks():
    sent = sent_bits()
    delivered = list(sent[:2500]) + [0] * 2000
    result = sweep_ppm.realign(delivered, sent)
    assert 2500 - sweep_ppm.WINDOW_BITS <= result["lost_at"] <= 2500
    assert not result["relocked"]
    assert result["lost"] == result["repeated"] == 0


def test_slip_beyond_reach_is_a_relock():
    sent = sent_bits()
    delivered = list(sent[:3000]) + list(sent[3000 + sweep_ppm.REACH_BITS + 2:])
    result = sweep_ppm.realign(delivered, sent)
    assert result["relocks"] == 1 and result["lost"] == 0


def test_no_lock_raises():
    with pytest.raises(measure.MeasureError):
        sweep_ppm.realign([0] * 500, sent_bits())


# WRAPS AND VERDICTS
def test_drift_follows_the_sign_of_the_offset():
    assert sweep_ppm.drift_ui(1_032_530, 10000) == pytest.approx(10325.3)
    assert sweep_ppm.drift_ui(1_032_530, -10000) == pytest.approx(-10325.3)


def test_missing_wraps_against_the_drift():
    assert sweep_ppm.wraps_missing(16520.4, 16514, 0) == pytest.approx(6.4)
    assert sweep_ppm.wraps_missing(-16520.4, 0, 16514) == pytest.approx(6.4)
    # wraps the wrong way count against the lane
    assert sweep_ppm.wraps_missing(100.0, 0, 100) == pytest.approx(200.0)
    assert sweep_ppm.wraps_missing(100.0, 103, 3) == pytest.approx(0.0)


def test_lock_verdict():
    held = {"lost_at": None, "relocked": True, "relocks": 0}
    assert sweep_ppm.lock_verdict(1, held) == "kept"
    assert sweep_ppm.lock_verdict(3, held) == "idle entered 2 times"
    assert sweep_ppm.lock_verdict(1, {"lost_at": 812, "relocked": True, "relocks": 3}) == "3 relocks from bit 812"
    assert sweep_ppm.lock_verdict(1, {"lost_at": 812, "relocked": False, "relocks": 0}) == \
        "lost at bit 812, never relocked"


def test_first_failure_of_each_sign():
    rows = [{"ppm": 10000, "errors": 0, "lock": "kept"}, {"ppm": -10000, "errors": 0, "lock": "kept"},
            {"ppm": 16000, "errors": 0, "lock": "lost at bit 5"}, {"ppm": -14000, "errors": 2, "lock": "kept"},
            {"ppm": 14000, "failure": "model run p14000 failed"}]
    assert sweep_ppm.first_failures(rows) == {"positive": 14000, "negative": -14000}
    assert sweep_ppm.first_failures(rows[:2]) == {"positive": None, "negative": None}
    assert sweep_ppm.first_failures([{"ppm": -12000, "lock": "never locked"}]) == {"positive": None,
                                                                                 "negative": -12000}


def test_offsets_take_both_signs():
    assert sweep_ppm.offsets_of("10000, 12000") == [10000, 12000, -10000, -12000]
    for text in ("", "12k", "-5000", "0"):
        with pytest.raises(sweep_ppm.SweepError):
            sweep_ppm.offsets_of(text)


# INPUTS
def test_missing_parameters_fail(tmp_path):
    with pytest.raises(run.ModelError):
        sweep_ppm.sweep(tmp_path / "none.json", tmp_path / "out", [10000], 1000, 1)


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(CASE.read_text()[:5000])
    with pytest.raises(run.ModelError):
        sweep_ppm.sweep(path, tmp_path / "out", [10000], 1000, 1)

    params = json.loads(CASE.read_text())
    del params["clocks"]
    path.write_text(json.dumps(params))
    with pytest.raises(run.ModelError, match="clocks"):
        sweep_ppm.sweep(path, tmp_path / "out", [10000], 1000, 1)
    assert not (tmp_path / "out").exists()


def test_command_line_fails_without_parameters(tmp_path):
    with pytest.raises(run.ModelError):
        sweep_ppm.main([str(tmp_path / "none.json"), str(tmp_path / "out")])
    with pytest.raises(sweep_ppm.SweepError):
        sweep_ppm.main([str(CASE), str(tmp_path / "out"), "--bits", "10"])


def test_table_lists_every_point():
    result = {"rows": [{"ppm": 10000, "bits": 1001000, "errors": 0, "lock": "kept"},
                       {"ppm": -10000, "failure": "model run m10000 failed (exit 1)"},
                       {"ppm": 12000, "bits": 1001000, "errors": 0, "lock": "kept", "note": "a wrap count saturated"}]}
    lines = sweep_ppm.table(result).splitlines()
    assert lines[0].split()[:3] == ["ppm", "bits", "errors"]
    assert lines[1].split()[:3] == ["10000", "1001000", "0"]
    assert lines[2].endswith("a wrap count saturated")
    assert lines[3] == "-10000 ppm: run failed, model run m10000 failed (exit 1)"
