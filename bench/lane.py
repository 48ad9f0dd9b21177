#!/usr/bin/env python3
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import characterise, measure, rawfile, tx  # noqa: E402
from model import run as model_run  # noqa: E402

UI = 1e-9
PPM = 1000                 # receiver clock faster than the line, so the pick wraps forward
RUN_UI = 160               # each run, from power-up
PAYLOAD_SEEDS = (0x5A, 0x27)   # one run each, in parallel
WRAP_AIMS_UI = (115, 140)      # where each run's wrap is put, in the model
START_AT = 6.37e-9         # logic's start, unrelated to any clock edge
CHECK_FROM_UI = 30         # about where the first lock falls in a run
MODEL_PREFIX_UI = 2400     # calibration and acquisition in the model before the lane's pattern
PREFIX_SEED = 0x11
DELAY_STEPS = 28           # TX delays tried on the model, a step of 1/28 UI
PHASES = 7


class LaneError(Exception):
    pass


# SET-UP
def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LaneError("not run by signoff: " + ", ".join(missing) + " unset")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise LaneError(f"{name} names no file: {os.environ[name]}")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


def boost_code():
    path = ROOT / "model" / "budget.json"
    try:
        code = json.loads(path.read_text())["boost_code"]
    except (OSError, ValueError, KeyError) as error:
        raise LaneError(f"no boost code in {path}: {error}") from error
    if code not in range(8):
        raise LaneError(f"boost code {code} out of range")
    return code


def trim_bits(code):
    """Sign-magnitude trim: bit 5 is the sign, bits 4..0 the magnitude."""
    if not -31 <= code <= 31:
        raise LaneError(f"trim code {code} out of range")
    magnitude = abs(code)
    return [(magnitude >> bit) & 1 for bit in range(5)] + [int(code < 0)]


def line_pattern(seed, run_ui=RUN_UI):
    """Payload, the line UI of each payload bit, and the line levels of one run."""
    payload = tx.prbs7(run_ui + 40, state=seed)
    stuffed, positions = tx.stuff(payload)
    inserted = set(positions)
    payload_ui = np.array([n for n in range(len(stuffed)) if n not in inserted])
    levels = np.array(tx.nrzi(stuffed)[:run_ui + 20])
    return payload, payload_ui, levels


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = [osdi / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    for model in models:
        if not model.is_file():
            raise LaneError(f"kit model {model} is missing")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + [f"osdi {model}" for model in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# DECK
def deck(env, levels, tx_delay, stop, trims, boost, raw_name):
    nets = ["pad_p", "pad_n"] + [f"clk{k}" for k in range(PHASES)] + ["start"]
    nets += [f"boost{bit}" for bit in range(3)] + ["0", "ibias1", "ibias2"]
    for code in trims:
        nets += ["vlogic" if bit else "0" for bit in trim_bits(code)]
    nets += ["eye_p", "eye_n", "ck4"] + [f"q{k}_{u}" for k in range(PHASES) for u in range(4)]
    nets += ["vddc", "vdds", "vddd", "0"]
    instance = ["xlane"]
    for index in range(0, len(nets), 12):
        instance.append(("+ " if index else "") + " ".join(nets[index:index + 12]))
    instance[0:2] = [instance[0] + " " + instance[1]]
    instance.append("+ lane")

    saved = ["v(eye_p)", "v(eye_n)", "v(ck4)", "v(xlane.sck0)"]
    saved += [f"v(q{k}_{u})" for k in range(PHASES) for u in range(4)]
    saved += ["i(vddc)", "i(vdds)", "i(vddd)"]

    lines = [
        f"cutos lane at {env['corner']}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'blocks' / 'lane.spice'}",
        f".include {ROOT / 'channel' / 'channel.spice'}",
        "",
        "* TRANSMITTER AND CHANNEL",
        *tx.pwl_lines(levels, ui=UI, delay=tx_delay, nodes=("txp", "txn")),
        "xchannel txp txn pad_p pad_n channel",
        "",
        "* CLOCK PHASES",
        *tx.clock_lines(PPM, vdd_param="{vdd}", nodes=[f"clk{k}" for k in range(PHASES)]),
        "",
        "* SUPPLIES AND BIAS",
        "vddc vddc 0 {vdd}",
        "vdds vdds 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "vlogic vlogic 0 {vdd}",
        "ibias1 vddc ibias1 100u",
        "ibias2 vddc ibias2 100u",
        "",
        "* CONTROL FROM THE LOGIC",
        f"vstart start_source 0 pulse(0 {{vdd}} {START_AT:.5e} 62.5p 62.5p 1 2)",
        "rstart start_source start 50",
        *[f"rboost{bit} boost{bit} {'vlogic' if (boost >> bit) & 1 else '0'} 50" for bit in range(3)],
        "",
        "* LANE",
        *instance,
        "",
        "* The demultiplexers' dynamic nodes have no DC path, so the operating point needs a shunt.",
        "* 10 Gohm on every node draws 0.12 nA at vdd, far below any current of the lane.",
        ".options method=gear rshunt=1e10",
        f".tran 5p {stop:.4e} 0 20p",
        ".control",
        "set filetype=binary",
        "run",
        f"write {raw_name} " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def start_simulation(folder, text, name):
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_simulation(folder, process, name):
    result = process.wait()
    log = (folder / f"{name}.log").read_text(errors="replace")
    if result != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise LaneError(f"ngspice failed on {name}.sp (exit {result}); see {folder / name}.log")
    return rawfile.read(folder / f"{name}.raw")


# TIMING FROM THE MODEL
def model_offset(tx_delay, prefix_ui=MODEL_PREFIX_UI, ppm=PPM):
    """TX delay of the model run and the time by which its copy of the lane's pattern lies later.

    The model calibrates and acquires on prefix_ui UIs of its own before the lane's pattern. Its TX
    delay is chosen so that every sampling clock meets the pattern at the same phase as in the lane.
    """
    period = UI / (1 + ppm * 1e-6)
    model_delay = (tx_delay - prefix_ui * UI) % period
    return model_delay, model_delay - tx_delay + prefix_ui * UI


def model_run_for(params, folder, levels, tx_delay):
    _, _, prefix = line_pattern(PREFIX_SEED, MODEL_PREFIX_UI)
    prefix = list(prefix[:MODEL_PREFIX_UI])
    model_delay, shift = model_offset(tx_delay)
    result = model_run.lane_support(params, folder, prefix + [int(level) for level in levels], PPM, model_delay)
    return result, shift


def forward_wraps(picks, shift):
    """Lane times of the model's forward wraps (pick 6 to 0), picks being (model time, pick) pairs."""
    times = []
    for (_, before), (time, after) in zip(picks, picks[1:]):
        if before == 6 and after == 0:
            times.append(time - shift)
    return times


def choose_tx_delay(params, folder, levels, aim_ui):
    """TX delay whose model run wraps the pick nearest aim_ui.

    A forward wrap moves by ppm * UI of TX delay per UI of line, so 1/28 UI steps of delay move it by
    about 36 UI at 1000 ppm, and one of them lands within 18 UI of the aim. The transistors meet the
    data some tens of ps away from the model, which moves their wrap by as many UI, so the runs aim
    at different points of the checked bits. An aim late in the run also keeps the pick's first
    acquisition clear of the 6/0 boundary, where it could land on either side.
    """
    aim = aim_ui * UI
    period = UI / (1 + PPM * 1e-6)
    best = None
    for step in range(DELAY_STEPS):
        tx_delay = step * period / DELAY_STEPS
        result, shift = model_run_for(params, folder, levels, tx_delay)
        for wrap in forward_wraps(result["picks"], shift):
            miss = abs(wrap - tx_delay - aim)
            if best is None or miss < best[0]:
                best = (miss, tx_delay, result, shift, (wrap - tx_delay) / UI)
    if best is None or best[0] > 0.25 * RUN_UI * UI:
        raise LaneError("no TX delay puts a wrap of the model's pick inside the checked bits")
    _, tx_delay, result, shift, wrap_ui = best
    result["wrap_ui"] = round(wrap_ui)
    return tx_delay, result, shift


# LOGIC
def replay(env, words):
    folder = env["folder"]
    (folder / "words.hex").write_text("".join(f"{word:07x}\n" for word in words))
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "tb" / "replay.sv")]
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "replay",
                                  "-o", str(folder / "replay.vvp"), *sources],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise LaneError("iverilog failed:\n" + compile_run.stderr)
    run = subprocess.run(["vvp", "-n", str(folder / "replay.vvp"), f"+words={folder / 'words.hex'}"],
                         capture_output=True, text=True, cwd=folder)
    (folder / "replay.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LaneError(f"replay failed (exit {run.returncode}); see {folder / 'replay.log'}")
    return parse_replay(run.stdout)


def parse_replay(text):
    delivered, cycles, events, figures = [], [], [], {}
    for line in text.splitlines():
        parts = line.split()
        if not parts:
            continue
        if parts[0] == "word" and len(parts) == 4:
            cycle, value, count = int(parts[1]), int(parts[2], 16), int(parts[3])
            if not 1 <= count <= 8:
                raise LaneError(f"replay word with {count} bits: {line}")
            for bit in range(count):
                delivered.append((value >> bit) & 1)
                cycles.append(cycle)
            if count < 8:
                events.append(("short", cycle))
        elif parts[0] == "wrap" and len(parts) == 3:
            events.append((parts[2], int(parts[1])))
        elif len(parts) == 3 and parts[1] == "=":
            figures[parts[0]] = int(parts[2])
        elif "$finish called at" in line:
            figures["finished"] = 1
        else:
            raise LaneError(f"unparsed replay line: {line}")
    for name in ("wraps_forward", "wraps_backward", "prbs_bits", "prbs_errors", "stuff_errors", "words_end",
                 "finished"):
        if name not in figures:
            raise LaneError(f"replay printed no {name}")
    return delivered, cycles, events, figures


# ANALYSIS
def eye_in_window(time, eye, levels, tx_delay, window):
    """Inner eye over the UIs that lie inside window, labelled by the line levels."""
    keep = (time >= window[0] - UI) & (time <= window[1] + UI)
    delay = measure.align_levels(time[keep], eye[keep], levels, UI, tx_delay, 5e-9)
    first = tx_delay + delay
    span = np.arange(levels.size)
    inside = (first + span * UI >= window[0]) & (first + (span + 1) * UI <= window[1])
    height, _ = measure.eye_height(time, eye, levels[inside], UI, first + span[inside][0] * UI)
    return height


def analyse(env, folder, seed, data, tx_delay, model):
    """Figures of one lane run from its waveforms, with the logic replayed on its words."""
    payload, payload_ui, levels = line_pattern(seed)
    time = data["time"]

    bits = [data[f"v(q{k}_{u})"] for k in range(PHASES) for u in range(4)]
    # the start chain takes about 5 ns, and slave counters may run before it at power-up
    _, words = measure.sample_words(time, data["v(ck4)"], bits, env["vdd"], settled=START_AT + 12 * UI)
    delivered, cycles, events, figures = replay({"folder": folder}, words)

    errors, checked, lock_index, lock_offset = measure.compare_in_order(delivered, payload)
    lock_cycle = cycles[lock_index]
    # the replay holds the line after the last word, so only the short word of that idle entry is expected
    short_words = sum(1 for kind, cycle in events
                      if kind == "short" and lock_cycle <= cycle < figures["words_end"])
    wraps = sum(1 for kind, cycle in events if kind in ("forward", "backward") and cycle >= lock_cycle)

    # checked window at ctle #2, from the first to the last compared payload bit
    eye = data["v(eye_p)"] - data["v(eye_n)"]
    path_delay = measure.align_levels(time, eye, levels, UI, tx_delay, 5e-9)
    first_ui, last_ui = payload_ui[lock_offset], payload_ui[lock_offset + checked - 1]
    window = (tx_delay + first_ui * UI + path_delay, min(tx_delay + (last_ui + 1) * UI + path_delay, time[-1]))

    height = eye_in_window(time, eye, levels, tx_delay, window)
    model_time = np.asarray(model["eye_time"]) - model["shift"]
    model_height = eye_in_window(model_time, np.asarray(model["eye_v"]), levels, tx_delay, window)

    supplies = [(env["vdd"], data[f"i({name})"]) for name in ("vddc", "vdds", "vddd")]
    energy = measure.energy_per_bit(time, supplies, window[0], window[1], 1 / UI) * (window[1] - window[0]) / UI

    return {
        "bit_errors": errors + short_words,
        "bits_checked": checked,
        "phase_wraps": wraps,
        "eye_v": height,
        "model_eye_v": model_height,
        "energy_j": energy,
        "window_ui": (window[1] - window[0]) / UI,
        "tx_delay_ps": round(tx_delay * 1e12, 1),
        "model_wrap_ui": model["wrap_ui"],
        "path_delay_ps": round(path_delay * 1e12, 1),
        "short_words": short_words,
        "wraps_forward": figures["wraps_forward"],
        "wraps_backward": figures["wraps_backward"],
        "checker_bits": figures["prbs_bits"],
        "checker_errors": figures["prbs_errors"],
        "stuff_errors": figures["stuff_errors"],
    }


def combine(runs):
    """Lane figures over parallel runs: sums of bits, errors and wraps, the smallest eye, energy over all."""
    eye_errors = [abs(run["model_eye_v"] - run["eye_v"]) / run["eye_v"] * 100 for run in runs]
    worst = min(runs, key=lambda run: run["eye_v"])
    return {
        "bit_errors": sum(run["bit_errors"] for run in runs),
        "bits_checked": sum(run["bits_checked"] for run in runs),
        "clock_offset_ppm": PPM,
        "phase_wraps": sum(run["phase_wraps"] for run in runs),
        "eye_mv": round(worst["eye_v"] * 1e3, 1),
        "model_eye_mv": round(worst["model_eye_v"] * 1e3, 1),
        "eye_error_pct": round(max(eye_errors), 1),
        "energy_pj": round(sum(run["energy_j"] for run in runs) / sum(run["window_ui"] for run in runs) * 1e12, 2),
        "short_words": sum(run["short_words"] for run in runs),
        "stuff_errors": sum(run["stuff_errors"] for run in runs),
    }


# MAIN
def model_stage(env):
    """Characterise the blocks at the corner and run the real-number model with the logic."""
    params = characterise.run(env)
    return model_run.model_bench(params, env["folder"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in (["model"], ["lane"]):
        raise LaneError("usage: lane.py model|lane")
    env = environment()
    write_spiceinit(env["folder"])
    if argv == ["model"]:
        for name, value in model_stage(env).items():
            print(f"{name} = {value}")
        return

    folder = env["folder"]
    boost = boost_code()
    params = characterise.run(env)

    # codes and TX delays from the model, one run a payload seed
    plans = []
    for seed, aim in zip(PAYLOAD_SEEDS, WRAP_AIMS_UI):
        _, _, levels = line_pattern(seed)
        tx_delay, model, shift = choose_tx_delay(params, folder / "model", levels, aim)
        model["shift"] = shift
        plans.append((seed, levels, tx_delay, model))
    trims = plans[0][3]["trims"]
    if any(plan[3]["trims"] != trims for plan in plans):
        raise LaneError("the model's calibration found different codes for the runs")

    # transistor runs in parallel, one ngspice thread each
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    started = []
    for seed, levels, tx_delay, model in plans:
        name = f"lane_{seed:02x}"
        text = deck(env, levels, tx_delay, RUN_UI * UI, trims, boost, f"{name}.raw")
        started.append((name, start_simulation(folder, text, name)))
    raws = [finish_simulation(folder, process, name) for name, process in started]
    cpu_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    runs = []
    for (seed, _, tx_delay, model), data in zip(plans, raws):
        run_folder = folder / f"replay_{seed:02x}"
        run_folder.mkdir(exist_ok=True)
        runs.append(analyse(env, run_folder, seed, data, tx_delay, model))
        for name in ("bits_checked", "bit_errors", "phase_wraps", "tx_delay_ps", "path_delay_ps", "model_wrap_ui"):
            print(f"run_{seed:02x}_{name} = {runs[-1][name]}")

    figures = combine(runs)
    figures["boost_code"] = boost
    figures["cpu_s_per_ui"] = round(cpu_seconds / (RUN_UI * len(plans)), 2)
    for phase, code in enumerate(trims):
        figures[f"trim_code_{phase}"] = code
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, measure.MeasureError, rawfile.RawFileError, characterise.CharacteriseError,
            model_run.ModelError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
