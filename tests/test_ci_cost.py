import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from bench import ci_cost

ROOT = Path(__file__).resolve().parent.parent
UNDER = "/project/build/signoff"


def process(folder, seconds, first, last, ticks_per_s=100):
    return {"command": "ngspice", "folder": f"{UNDER}/{folder}", "first": first, "last": last,
            "ticks": round(seconds * ticks_per_s)}


def samples(*processes):
    return {"under": UNDER, "ticks_per_s": 100, "interval_s": 0.5, "processes": list(processes)}


# STAT LINES
def test_stat_line_with_spaces_and_parentheses_in_the_command():
    fields = ["S", "4321"] + ["0"] * 9 + ["250", "50", "7", "3"] + ["0"] * 4 + ["9999"] + ["0"] * 20
    command, parent, ticks, started = ci_cost.read_stat("1234 (ngspice (run) 2) " + " ".join(fields))
    assert (command, parent, ticks, started) == ("ngspice (run) 2", 4321, 300, 9999)


def test_garbled_stat_line_fails():
    with pytest.raises(ci_cost.CostError):
        ci_cost.read_stat("1234 ngspice S 1")


# FOLDERS
def test_places_of_bench_fault_and_layout_runs():
    assert ci_cost.place(f"{UNDER}/cutos/spec/lane/tt", UNDER) == ("cutos", "bench lane", "spec/lane/tt")
    assert ci_cost.place(f"{UNDER}/cutos/spec/lane/tt/model", UNDER) == ("cutos", "bench lane", "spec/lane/tt")
    assert ci_cost.place(f"{UNDER}/sampler/faults/trim/run/spec/sampler/ss", UNDER) == \
        ("sampler", "bench sampler", "faults/trim/run/spec/sampler/ss")
    assert ci_cost.place(f"{UNDER}/term/faults/via", UNDER) == ("term", "faults, other checks", "faults/via")
    assert ci_cost.place(f"{UNDER}/ctle/cells/ctle", UNDER) == ("ctle", "layout checks", "cells/ctle")


def test_folder_outside_the_sign_off_fails():
    with pytest.raises(ci_cost.CostError):
        ci_cost.place("/elsewhere/spec/lane/tt", UNDER)


# TALLY
def test_cpu_a_bench_summed_over_corners_and_processes():
    groups, runs = ci_cost.tally(samples(
        process("cutos/spec/lane/tt", 600, 0, 700),
        process("cutos/spec/lane/tt", 1200, 10, 1300),
        process("cutos/spec/lane/ss", 300, 0, 400),
        process("cutos/spec/pad/tt", 60, 0, 61),
    ))
    assert groups[("cutos", "bench lane")] == pytest.approx(2100)
    assert groups[("cutos", "bench pad")] == pytest.approx(60)
    assert runs[("cutos", "bench lane", "spec/lane/tt")] == {"cpu_s": pytest.approx(1800), "wall_s": 1300}


@pytest.mark.parametrize("order", [1, -1])
def test_longest_run_is_the_longest_wall_in_either_order(order):
    both = [process("cutos/spec/lane/ff", 1000, 0, 3000), process("cutos/spec/offset/tt_1", 2000, 0, 100)][::order]
    lines = ci_cost.report(samples(*both), {("cutos", "bench lane"), ("cutos", "bench offset")})
    assert lines[-1] == "longest single run: cutos bench lane, spec/lane/ff, 50.0 min wall, 16.7 CPU min"
    assert lines[-2] == "sampled: 50.0 CPU min in 2 runs"
    assert "33.3" in lines[1] and "offset" in lines[1]


def test_bench_that_ran_unseen_fails_the_print():
    with pytest.raises(ci_cost.CostError, match="bench demux of cutos"):
        ci_cost.report(samples(process("cutos/spec/lane/tt", 10, 0, 20)),
                       {("cutos", "bench lane"), ("cutos", "bench demux")})


def test_benches_run_are_read_from_the_run_folders(tmp_path):
    (tmp_path / "cutos" / "spec" / "lane" / "tt").mkdir(parents=True)
    (tmp_path / "cutos" / "spec" / "pad").mkdir(parents=True)
    (tmp_path / "term" / "cells").mkdir(parents=True)
    assert ci_cost.benches_run(tmp_path) == {("cutos", "bench lane"), ("cutos", "bench pad")}


def test_garbled_samples_file_fails(tmp_path):
    path = tmp_path / "samples.json"
    path.write_text('{"under": "/x", "processes": [')
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "ci_cost.py"), "report", str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "cannot read" in done.stderr


# SAMPLING
def test_watcher_sees_a_busy_process_in_a_run_folder(tmp_path):
    run = tmp_path / "signoff" / "cutos" / "spec" / "busy" / "tt"
    run.mkdir(parents=True)
    output = tmp_path / "samples.json"
    watcher = subprocess.Popen([sys.executable, str(ROOT / "bench" / "ci_cost.py"), "watch", str(output),
                                "--under", str(tmp_path / "signoff")])
    busy = subprocess.run([sys.executable, "-c",
                           "import time\nend = time.process_time() + 2.0\nwhile time.process_time() < end: pass"],
                          cwd=run)
    assert busy.returncode == 0
    time.sleep(0.2)
    watcher.send_signal(signal.SIGTERM)
    assert watcher.wait(timeout=10) == 0
    seen = json.loads(output.read_text())
    groups, _ = ci_cost.tally(seen)
    # two seconds of CPU, less up to one interval before the process ended
    assert 2.0 - seen["interval_s"] - 0.1 <= groups[("cutos", "bench busy")] <= 2.1
    assert os.path.realpath(run) in {entry["folder"] for entry in seen["processes"]}


# REFERENCE DECK
def test_reference_period_read_from_the_log():
    from bench import reference
    assert reference.period("period_s            =  8.480494e-09 targ=  1.7e-08 trig=  8.5e-09\n") == \
        pytest.approx(8.480494e-09)


@pytest.mark.parametrize("log", ["", "period_s = 4.2e-09\n", "period_s = 1.7e-08\n", "period_s = nan\n"])
def test_reference_run_without_a_sound_period_fails(log):
    from bench import reference
    with pytest.raises(reference.ReferenceError):
        reference.period(log)


def test_reference_without_the_kit_fails(monkeypatch, tmp_path):
    from bench import reference
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(reference.ReferenceError, match="missing"):
        reference.run(tmp_path / "run")
