import pytest

from bench import compare_step


def lane_run(folder, eye=150.0, energy=9.0, cap=40.0, ui=2000.0, words=("0a1b2c3", "fffffff"), trtol=14,
             delivered=("word 11 2c 8", "word 12 dd 8")):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        f"characterise_cpu_s = 80.1\nui_ps = {ui}\nmax_step_ps = {cap}\ntrtol = {trtol}\nbits_checked = 140\n"
        f"eye_mv = {eye}\nenergy_pj = {energy}\n")
    (folder / "replay_5a").mkdir()
    (folder / "replay_5a" / "words.hex").write_text("\n".join(words) + "\n")
    (folder / "replay_5a" / "replay.log").write_text("\n".join(delivered) + "\nwrap 7 forward\nwords_end = 20\n")
    return folder


def test_equal_runs_hold_the_cap(tmp_path):
    result = compare_step.compare(lane_run(tmp_path / "a"), lane_run(tmp_path / "b", eye=150.8, energy=9.05,
                                                                          cap=20.0, trtol=7))
    assert result["cap_holds"] == 1
    assert result["runs_delivering_otherwise"] == 0
    assert result["samples_differing"] == 0
    assert result["eye_difference_mv"] == pytest.approx(0.8)
    assert result["energy_difference_pct"] == pytest.approx(0.55, abs=0.01)


@pytest.mark.parametrize("fine", [
    {"eye": 151.5, "cap": 20.0},
    {"eye": 148.5, "cap": 20.0},
    {"energy": 9.2, "cap": 20.0},
    {"energy": 8.8, "cap": 20.0},
    {"delivered": ("word 11 2c 8", "word 12 dc 8"), "cap": 20.0},
    {"delivered": ("word 11 2c 8",), "cap": 20.0},
])
def test_a_difference_fails_the_cap(tmp_path, fine):
    assert compare_step.compare(lane_run(tmp_path / "a"), lane_run(tmp_path / "b", **fine))["cap_holds"] == 0


@pytest.mark.parametrize("fine", [{"cap": 40.0}, {"cap": 10.0}, {"cap": 20.0, "ui": 1000.0},
                                  {"cap": 20.0, "trtol": 20}])
def test_runs_that_are_not_a_cap_and_its_half_fail(tmp_path, fine):
    with pytest.raises(compare_step.CompareError):
        compare_step.compare(lane_run(tmp_path / "a"), lane_run(tmp_path / "b", **fine))


def test_samples_on_an_edge_are_counted_but_keep_the_cap(tmp_path):
    fine = lane_run(tmp_path / "b", cap=20.0, trtol=7, words=("0a1b2c3", "7fffffe"))
    result = compare_step.compare(lane_run(tmp_path / "a"), fine)
    assert result["samples_differing"] == 2
    assert result["cap_holds"] == 1
    short = lane_run(tmp_path / "c", cap=20.0, trtol=7, words=("0a1b2c3",))
    assert compare_step.compare(lane_run(tmp_path / "d"), short)["samples_differing"] == 28


def test_missing_figures_or_words_fail(tmp_path):
    good = lane_run(tmp_path / "a")
    bare = tmp_path / "b"
    bare.mkdir()
    with pytest.raises(compare_step.CompareError):
        compare_step.compare(good, bare)
    cut = lane_run(tmp_path / "c", cap=20.0)
    (cut / "command.log").write_text("eye_mv = 150\n")
    with pytest.raises(compare_step.CompareError):
        compare_step.compare(good, cut)
    for name in ("words.hex", "replay.log"):
        partial = lane_run(tmp_path / f"e_{name}", cap=20.0)
        (partial / "replay_5a" / name).unlink()
        with pytest.raises(compare_step.CompareError):
            compare_step.compare(good, partial)
