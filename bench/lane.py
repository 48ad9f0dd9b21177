#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import characterise, rawfile  # noqa: E402
from line import measure, rates, tx  # noqa: E402
from model import run as model_run  # noqa: E402

PPM = 1000                 # receiver clock faster than the line, so the pick wraps forward
START_AT = 6.37e-9         # logic's start, unrelated to any clock edge at either rate
MODEL_PREFIX_UI = 2400     # calibration and acquisition in the model before the lane's pattern
PREFIX_SEED = 0x11
DELAY_STEPS = 28           # TX delays tried on the model, a step of 1/28 UI
WRAP_TAIL_BITS = 16        # compared bits that must follow a wrap for it to count
SUPPLIES = {"ctle": "vddc", "samplers": "vdds", "demux": "vddd"}   # with the bias references on vddc
# The logic counts a wrap in the word clock in which the vote emits the wrapped pair's 7 or 9 bits.
# The NRZI decoder, the destuffer's delay and the packer put those bits into the delivered words
# about 6 word clocks later (5 to 7 from the drift's crossing, on the replay at +-3000 and +-6000 ppm).
WRAP_TO_WORD = 6
PHASES = 7


@dataclass(frozen=True)
class Plan:
    """Transistor runs of one line rate, each from power-up, in parallel with one ngspice thread each."""
    rate: str
    run_ui: int
    seeds: tuple           # PRBS7 state of each run's payload
    wrap_aims_ui: tuple    # where each run's wrap is put, in the model
    max_step: float        # cap on ngspice's time step
    trtol: float           # ngspice's truncation error factor
    ppm: float = PPM       # receiver clock against the line
    tx_delays: tuple = ()  # fixed TX delays in UI, one run each on the first seed, in place of the wrap aims

    @property
    def ui(self):
        return rates.ui(self.rate)


# A truncation error factor of 14 in place of ngspice's 7 took the rejected time points from about
# a quarter to almost none; the comparison that chose both settings runs against half the cap and
# the default factor (make timestep). At the full rate and ff, run 0x27 stopped at 103.4 ns on a
# time step of 2.5e-23 s with the factor at 14, and ran past 110 ns at 12, 10 and 7, so the full
# rate runs at 12, between the compared settings.
# The half rate runs two runs of 105 UI side by side in place of one of 170, which cost 16 CPU s a
# UI at ss and more at ff and was the longest single run of CI. The transistors wrap some tens of
# UI before the model, so the aims lie late in each run.
PLANS = {
    "full": Plan("full", 160, (0x5A, 0x27), (115, 140), 20e-12, 12),
    "half": Plan("half", 105, (0x5A, 0x27), (80, 100), 20e-12, 14),
}
REFERENCE_TRTOL = 7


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


def trim_bits(code):
    """Sign-magnitude trim: bit 5 is the sign, bits 4..0 the magnitude."""
    if not -31 <= code <= 31:
        raise LaneError(f"trim code {code} out of range")
    magnitude = abs(code)
    return [(magnitude >> bit) & 1 for bit in range(5)] + [int(code < 0)]


def line_pattern(seed, run_ui):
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
def deck(env, levels, tx_delay, stop, trims, boost, raw_name, ui, max_step, trtol, ppm=PPM):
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
    saved += [f"v(clk{k}_in_src)" for k in range(PHASES)] + [f"i(vmclk{k})" for k in range(PHASES)]

    # Each bench clock reaches its lane pin through a probe, so that the power its source delivers
    # into the clock buffers is counted with the supplies.
    clocks = tx.clock_lines(ppm, vdd_param="{vdd}", nodes=[f"clk{k}_in" for k in range(PHASES)], freq=1 / ui)
    clocks += [f"vmclk{k} clk{k}_in clk{k} 0" for k in range(PHASES)]

    lines = [
        f"cutos lane at {env['corner']}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'blocks' / 'routes.spice'}",
        f".include {ROOT / 'blocks' / 'lane.spice'}",
        f".include {ROOT / 'channel' / 'channel.spice'}",
        "",
        "* TRANSMITTER AND CHANNEL",
        *tx.pwl_lines(levels, ui=ui, delay=tx_delay, nodes=("txp", "txn")),
        "xchannel txp txn pad_p pad_n channel",
        "",
        "* CLOCK PHASES",
        *clocks,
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
        "* 1 Gohm on every node draws 1.1 nA at vdd, far below any current of the lane; at 10 Gohm",
        "* the nodes settled mid-rail on leakage at ss and 125 C and the operating point failed.",
        f".options method=gear rshunt=1e9 trtol={trtol:g}",
        f".tran 5p {stop:.4e} 0 {max_step:.4g}",
        ".control",
        "set filetype=binary",
        "run",
        *rerun_lines(stop, trtol),
        f"write {raw_name} " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def rerun_lines(stop, trtol):
    """Control lines that run the transient again from power-up, at a tighter factor, if it stopped short."""
    # Once a Newton iterate holds NaN, ngspice retries every smaller step from that iterate and stops on
    # "timestep too small", naming the first node that still moves (pad_p). Another factor moves every
    # time point, so the rerun does not meet the same step.
    factors = sorted({trtol - 1, trtol - 2, REFERENCE_TRTOL} - {trtol}, reverse=True)
    lines = ["let last = time[length(time)-1]", "foreach factor " + " ".join(f"{factor:g}" for factor in factors)]
    lines += [
        f"  if last < {stop * (1 - 1e-6):.6e}",
        "    echo rerun with trtol $factor",
        "    reset",
        "    option trtol=$factor",
        "    run",
        "    let last = time[length(time)-1]",
        "  end",
        "end",
    ]
    return lines


def start_simulation(folder, text, name):
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def simulation_outcome(folder, result, name, stop):
    """(failure or None, reruns) of an ngspice run that should reach stop.

    A stop on "timestep too small" is no failure when a rerun of the deck reached the end.
    """
    log = (folder / f"{name}.log").read_text(errors="replace")
    reruns = len(re.findall(r"^rerun with trtol", log, re.MULTILINE))
    stops = re.findall(r"^.*(?:timestep too small|trouble with node).*$", log, re.IGNORECASE | re.MULTILINE)
    errors = re.findall(r"^\s*error.*$", log, re.IGNORECASE | re.MULTILINE)
    try:
        reached = rawfile.read(folder / f"{name}.raw")["time"][-1]
    except (rawfile.RawFileError, KeyError, IndexError):
        reached = None
    if result == 0 and not errors and reached is not None and reached >= stop * (1 - 1e-6):
        return None, reruns
    reason = "; ".join(line.strip() for line in (errors + stops)[:2]) or f"exit {result}"
    where = "no waveform" if reached is None else f"waveform to {reached * 1e9:.2f} ns"
    return f"{name}.sp stopped ({reason}), {where} of {stop * 1e9:.1f} ns; see {folder / name}.log", reruns


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# TIMING FROM THE MODEL
def model_offset(tx_delay, ui, prefix_ui=MODEL_PREFIX_UI, ppm=PPM):
    """TX delay of the model run and the time by which its copy of the lane's pattern lies later.

    The model calibrates and acquires on prefix_ui UIs of its own before the lane's pattern. Its TX
    delay is chosen so that every sampling clock meets the pattern at the same phase as in the lane.
    """
    period = ui / (1 + ppm * 1e-6)
    model_delay = (tx_delay - prefix_ui * ui) % period
    return model_delay, model_delay - tx_delay + prefix_ui * ui


def model_run_for(params, folder, levels, tx_delay, ui, boost, ppm=PPM):
    _, _, prefix = line_pattern(PREFIX_SEED, MODEL_PREFIX_UI)
    prefix = list(prefix[:MODEL_PREFIX_UI])
    model_delay, shift = model_offset(tx_delay, ui, ppm=ppm)
    result = model_run.lane_support(params, folder, prefix + [int(level) for level in levels], ppm, model_delay,
                                    boost)
    return result, shift


def forward_wraps(picks, shift):
    """Lane times of the model's forward wraps (pick 6 to 0), picks being (model time, pick) pairs."""
    times = []
    for (_, before), (time, after) in zip(picks, picks[1:]):
        if before == 6 and after == 0:
            times.append(time - shift)
    return times


def choose_tx_delay(params, folder, levels, aim_ui, plan, boost):
    """TX delay whose model run wraps the pick nearest aim_ui.

    A forward wrap moves by ppm * UI of TX delay per UI of line, so 1/28 UI steps of delay move it by
    about 36 UI at 1000 ppm, and one of them lands within 18 UI of the aim. The transistors meet the
    data some tens of ps away from the model, which moves their wrap by as many UI, so the runs aim
    at different points of the checked bits. An aim late in the run also keeps the pick's first
    acquisition clear of the 6/0 boundary, where it could land on either side.
    """
    ui = plan.ui
    aim = aim_ui * ui
    period = ui / (1 + plan.ppm * 1e-6)
    best = None
    for step in range(DELAY_STEPS):
        tx_delay = step * period / DELAY_STEPS
        result, shift = model_run_for(params, folder, levels, tx_delay, ui, boost, plan.ppm)
        for wrap in forward_wraps(result["picks"], shift):
            miss = abs(wrap - tx_delay - aim)
            if best is None or miss < best[0]:
                best = (miss, tx_delay, result, shift, (wrap - tx_delay) / ui)
    if best is None or best[0] > 0.25 * plan.run_ui * ui:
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
def eye_in_window(time, eye, levels, tx_delay, window, ui):
    """Inner eye over the UIs that lie inside window, labelled by the line levels."""
    keep = (time >= window[0] - ui) & (time <= window[1] + ui)
    delay = measure.align_levels(time[keep], eye[keep], levels, ui, tx_delay, 5e-9)
    first = tx_delay + delay
    span = np.arange(levels.size)
    inside = (first + span * ui >= window[0]) & (first + (span + 1) * ui <= window[1])
    height, _ = measure.eye_height(time, eye, levels[inside], ui, first + span[inside][0] * ui)
    return height


def checked_wraps(events, cycles, lock_index, checked, tail=WRAP_TAIL_BITS, latency=WRAP_TO_WORD):
    """Wraps whose bits lie inside the compared ones with tail or more compared bits after them:
    (kind, word clock of the count, compared bits after the wrapped bits).

    cycles holds the word clock of each delivered bit, and the compared bits are those from
    lock_index on, checked of them. A wrap counted at word clock c reaches the delivered words at
    c + latency, so it counts when the comparison has begun by then.
    """
    if checked < 1 or lock_index < 0 or lock_index + checked > len(cycles):
        raise LaneError(f"{checked} compared bits from bit {lock_index} do not fit {len(cycles)} delivered")
    compared = np.asarray(cycles[lock_index:lock_index + checked])
    wraps = []
    for kind, cycle in events:
        delivered = cycle + latency
        if kind not in ("forward", "backward") or delivered < compared[0]:
            continue
        after = int(np.count_nonzero(compared > delivered))
        if after >= tail:
            wraps.append((kind, cycle, after))
    return wraps


def clock_power(time, data, start, stop):
    """Power that the seven bench clock sources deliver into the lane's clock buffers, in W."""
    return sum(measure.delivered_power(time, data[f"v(clk{k}_in_src)"], data[f"i(vmclk{k})"], start, stop)
               for k in range(PHASES))


def analyse(env, folder, seed, data, tx_delay, model, plan):
    """Figures of one lane run from its waveforms, with the logic replayed on its words."""
    ui = plan.ui
    payload, payload_ui, levels = line_pattern(seed, plan.run_ui)
    time = data["time"]

    bits = [data[f"v(q{k}_{u})"] for k in range(PHASES) for u in range(4)]
    # the start chain takes about 5 UI, and slave counters may run before it at power-up
    _, words = measure.sample_words(time, data["v(ck4)"], bits, env["vdd"], settled=START_AT + 12 * ui)
    delivered, cycles, events, figures = replay({"folder": folder}, words)

    errors, checked, lock_index, lock_offset = measure.compare_in_order(delivered, payload)
    lock_cycle = cycles[lock_index]
    # the replay holds the line after the last word, so only the short word of that idle entry is expected
    short_words = sum(1 for kind, cycle in events
                      if kind == "short" and lock_cycle <= cycle < figures["words_end"])
    wraps = checked_wraps(events, cycles, lock_index, checked)

    # checked window at ctle #2, from the first to the last compared payload bit
    eye = data["v(eye_p)"] - data["v(eye_n)"]
    path_delay = measure.align_levels(time, eye, levels, ui, tx_delay, 5e-9)
    first_ui, last_ui = payload_ui[lock_offset], payload_ui[lock_offset + checked - 1]
    window = (tx_delay + first_ui * ui + path_delay, min(tx_delay + (last_ui + 1) * ui + path_delay, time[-1]))

    height = eye_in_window(time, eye, levels, tx_delay, window, ui)
    model_time = np.asarray(model["eye_time"]) - model["shift"]
    model_height = eye_in_window(model_time, np.asarray(model["eye_v"]), levels, tx_delay, window, ui)

    span = window[1] - window[0]
    power = {name: measure.energy_per_bit(time, [(env["vdd"], data[f"i({source})"])], window[0], window[1], 1 / ui) / ui
             for name, source in SUPPLIES.items()}
    power["clock_sources"] = clock_power(time, data, window[0], window[1])

    return {
        "bit_errors": errors + short_words,
        "bits_checked": checked,
        "phase_wraps": len(wraps),
        "wraps": wraps,
        "eye_v": height,
        "model_eye_v": model_height,
        "energy_j": sum(power.values()) * span,
        "clock_energy_j": power["clock_sources"] * span,
        "power_w": power,
        "window_ui": span / ui,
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


def combine(runs, ppm=PPM):
    """Lane figures over parallel runs: sums of bits, errors and wraps, the smallest eye, energy over all."""
    eye_errors = [abs(run["model_eye_v"] - run["eye_v"]) / run["eye_v"] * 100 for run in runs]
    worst = min(runs, key=lambda run: run["eye_v"])
    window = sum(run["window_ui"] for run in runs)
    return {
        "bit_errors": sum(run["bit_errors"] for run in runs),
        "bits_checked": sum(run["bits_checked"] for run in runs),
        "clock_offset_ppm": ppm,
        "phase_wraps": sum(run["phase_wraps"] for run in runs),
        "eye_mv": round(worst["eye_v"] * 1e3, 1),
        "model_eye_mv": round(worst["model_eye_v"] * 1e3, 1),
        "eye_error_pct": round(max(eye_errors), 1),
        "energy_pj": round(sum(run["energy_j"] for run in runs) / window * 1e12, 2),
        "clock_energy_pj": round(sum(run["clock_energy_j"] for run in runs) / window * 1e12, 2),
        **{f"power_{name}_mw": round(sum(run["power_w"][name] * run["window_ui"] for run in runs) / window * 1e3, 3)
           for name in runs[0]["power_w"]},
        "short_words": sum(run["short_words"] for run in runs),
        "stuff_errors": sum(run["stuff_errors"] for run in runs),
    }


def check_calibration(model):
    """The model's calibration must pass every phase, since the transistor lane has no masked phase."""
    flagged = [phase for phase, failed in enumerate(model["cal_fail"]) if failed]
    if flagged:
        raise LaneError("the model's calibration flagged phase " + ", ".join(map(str, flagged))
                        + ", whose sampler would run at the end of its trim range on transistors")


# MAIN
def model_stage(env, plan):
    """Characterise the blocks at the corner and run the real-number model with the logic at the plan's rate."""
    params = characterise.run(env, plan.ui)
    figures = model_run.model_bench(params, env["folder"], boost=rates.boost_code(plan.rate),
                                    long_runs=model_run.LONG_RUNS[plan.rate])
    return {"ui_ps": round(plan.ui * 1e12, 3), **figures}


def model_wrap(picks, shift, tx_delay, ui):
    """UI of the model's first wrap of either direction in the lane's pattern, or -1.

    The model's own prefix lies before the pattern, so its wraps fall at negative UI and are passed over.
    """
    for (_, before), (time, after) in zip(picks, picks[1:]):
        at = (time - shift - tx_delay) / ui
        if {before, after} == {0, 6} and at >= 0:
            return round(at)
    return -1


def planned_runs(params, folder, plan, boost):
    """(name, seed, levels, tx delay, model) of each run, from the wrap aims or the fixed TX delays."""
    if plan.tx_delays:
        seed = plan.seeds[0]
        _, _, levels = line_pattern(seed, plan.run_ui)
        for index, fraction in enumerate(plan.tx_delays):
            tx_delay = fraction * plan.ui
            model, shift = model_run_for(params, folder / "model", levels, tx_delay, plan.ui, boost, plan.ppm)
            model["shift"] = shift
            model["wrap_ui"] = model_wrap(model["picks"], shift, tx_delay, plan.ui)
            yield f"{seed:02x}_d{index}", seed, levels, tx_delay, model
        return
    for seed, aim in zip(plan.seeds, plan.wrap_aims_ui):
        _, _, levels = line_pattern(seed, plan.run_ui)
        tx_delay, model, shift = choose_tx_delay(params, folder / "model", levels, aim, plan, boost)
        model["shift"] = shift
        yield f"{seed:02x}", seed, levels, tx_delay, model


def lane_stage(env, plan):
    """The corner's transistor lane with the logic's codes and TX delays from the model; return its figures."""
    folder = env["folder"]
    ui = plan.ui
    boost = rates.boost_code(plan.rate)
    params = characterise.run(env, ui)

    # codes and TX delays from the model, one run a payload seed
    # Each transistor run starts as soon as the model has chosen its TX delay, so the first run does
    # not wait for the second one's model runs. The model runs finish while no ngspice has been
    # reaped, so the CPU around them is theirs alone.
    before = children_cpu()
    model_cpu = 0.0
    runs_planned, started = [], []
    try:
        mark = children_cpu()
        for tag, seed, levels, tx_delay, model in planned_runs(params, folder, plan, boost):
            model_cpu += children_cpu() - mark
            check_calibration(model)
            if runs_planned and model["trims"] != runs_planned[0][4]["trims"]:
                raise LaneError("the model's calibration found different codes for the runs")
            runs_planned.append((tag, seed, levels, tx_delay, model))
            name = f"lane_{tag}"
            text = deck(env, levels, tx_delay, plan.run_ui * ui, model["trims"], boost, f"{name}.raw", ui,
                        plan.max_step, plan.trtol, plan.ppm)
            started.append((name, start_simulation(folder, text, name)))
            mark = children_cpu()
    except BaseException:
        for _, process in started:
            process.kill()
            process.wait()
        raise
    trims = runs_planned[0][4]["trims"]
    outcomes = [simulation_outcome(folder, process.wait(), name, plan.run_ui * ui) for name, process in started]
    failures = [failure for failure, _ in outcomes]
    cpu_seconds = children_cpu() - before - model_cpu
    if any(failures) and not plan.tx_delays:
        raise LaneError("\n".join(failure for failure in failures if failure))

    figures = {"ui_ps": round(ui * 1e12, 3), "max_step_ps": round(plan.max_step * 1e12, 3), "trtol": plan.trtol}
    runs = []
    for (tag, seed, _, tx_delay, model), (name, _), (failure, reruns) in zip(runs_planned, started, outcomes):
        figures[f"run_{tag}_ran_through"] = int(failure is None)
        figures[f"run_{tag}_reruns"] = reruns
        if failure:
            print(f"lane: {failure}", file=sys.stderr)
            continue
        run_folder = folder / f"replay_{tag}"
        run_folder.mkdir(exist_ok=True)
        data = rawfile.read(folder / f"{name}.raw")
        runs.append(analyse(env, run_folder, seed, data, tx_delay, model, plan))
        for key in ("bits_checked", "bit_errors", "phase_wraps", "tx_delay_ps", "path_delay_ps", "model_wrap_ui"):
            figures[f"run_{tag}_{key}"] = runs[-1][key]
        for index, (kind, cycle, after) in enumerate(runs[-1]["wraps"], 1):
            figures[f"run_{tag}_wrap_{index}_{kind}_cycle"] = cycle
            figures[f"run_{tag}_wrap_{index}_bits_after"] = after

    figures["runs_stopped"] = sum(1 for failure in failures if failure)
    if runs:
        figures.update(combine(runs, plan.ppm))
    figures["boost_code"] = boost
    figures["cpu_s_per_ui"] = round(cpu_seconds / (plan.run_ui * len(runs_planned)), 2)
    for phase, code in enumerate(trims):
        figures[f"trim_code_{phase}"] = code
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model and transistor lane benches at the corner signoff gives.")
    parser.add_argument("stage", choices=("model", "lane"))
    parser.add_argument("--rate", choices=tuple(PLANS), default="full")
    parser.add_argument("--half-step", action="store_true",
                        help="cap the time step at half the rate's own cap with ngspice's default truncation error "
                             "factor, the reference of the comparison that chose them")
    parser.add_argument("--ppm", type=float, help="receiver clock offset against the line, in place of the plan's")
    parser.add_argument("--tx-delays", help="comma-separated TX delays in UI, one run each on the first seed, in "
                                            "place of the TX delays that the model chooses")
    args = parser.parse_args(argv)
    plan = PLANS[args.rate]
    if args.half_step:
        plan = replace(plan, max_step=plan.max_step / 2, trtol=REFERENCE_TRTOL)
    if args.ppm is not None:
        plan = replace(plan, ppm=args.ppm)
    if args.tx_delays:
        try:
            delays = tuple(float(value) for value in args.tx_delays.split(","))
        except ValueError as error:
            raise LaneError(f"TX delays not read: {args.tx_delays}") from error
        if not all(0 <= delay < 1 for delay in delays):
            raise LaneError(f"TX delays must lie in [0, 1) UI: {args.tx_delays}")
        plan = replace(plan, tx_delays=delays)
    env = environment()
    write_spiceinit(env["folder"])
    stage = model_stage if args.stage == "model" else lane_stage
    figures = stage(env, plan)
    for name, value in figures.items():
        print(f"{name} = {value}")
    if figures.get("runs_stopped"):
        raise LaneError(f"{figures['runs_stopped']} of {len(plan.tx_delays)} runs stopped before their end")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, measure.MeasureError, rawfile.RawFileError, characterise.CharacteriseError,
            model_run.ModelError, rates.RateError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
