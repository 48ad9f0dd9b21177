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

from bench import measure, rawfile, tx  # noqa: E402

UI = 1e-9
PPM = 1000                 # receiver clock faster than the line, so the pick wraps forward
RUN_UI = int(os.environ.get("LANE_RUN_UI", 310))
PROBE_UI = 16
START_AT = 6.37e-9         # logic's start, unrelated to any clock edge
WRAP_AT_UI = 160           # middle of the checked bits
PAYLOAD_SEED = 0x5A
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


def line_pattern():
    """Payload, the line UI of each payload bit, and the line levels."""
    payload = tx.prbs7(RUN_UI + 40, state=PAYLOAD_SEED)
    stuffed, positions = tx.stuff(payload)
    inserted = set(positions)
    payload_ui = np.array([n for n in range(len(stuffed)) if n not in inserted])
    levels = np.array(tx.nrzi(stuffed)[:RUN_UI + 20])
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
        ".options method=gear",
        f".tran 5p {stop:.4e} 0 20p",
        ".control",
        "set filetype=binary",
        "run",
        f"write {raw_name} " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(env, text, name):
    folder = env["folder"]
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            stdout=open(folder / f"{name}.log", "w"), stderr=subprocess.STDOUT)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise LaneError(f"ngspice failed on {name}.sp (exit {result.returncode}); see {folder / name}.log")
    return rawfile.read(folder / f"{name}.raw"), seconds


# TIMING
def tx_delay_for_wrap(env, probe, levels):
    """TX delay that puts the pick's 6/0 wrap at WRAP_AT_UI.

    The probe run was made with a TX delay of 0. An edge counted at position p
    gives pick p + 3, so the pick crosses from 6 to 0 where the edge phase
    within the clock period passes 3/7.
    """
    time = probe["time"]
    eye = probe["v(eye_p)"] - probe["v(eye_n)"]
    path = measure.align_levels(time, eye, levels[:PROBE_UI], UI, 0.0, 5e-9)
    clock = measure.crossings(time, probe["v(xlane.sck0)"], env["vdd"] / 2, rising=True)
    if clock.size < 3:
        raise LaneError("phase 0 sampler clock does not run in the probe")

    period = UI / (1 + PPM * 1e-6)
    sample_zero = clock[-1] % period
    edge_zero = path
    phase_at_zero = ((edge_zero - sample_zero) / period) % 1.0
    drift = PPM * 1e-6 * WRAP_AT_UI
    return ((3 / 7 - phase_at_zero - drift) % 1.0) * period, path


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
def analyse(env, data, tx_delay, path_delay):
    """Figures of a lane run from its waveforms, with the logic replayed on its words."""
    payload, payload_ui, levels = line_pattern()
    time = data["time"]

    bits = [data[f"v(q{k}_{u})"] for k in range(PHASES) for u in range(4)]
    # the start chain takes about 5 ns, and slave counters may run before it at power-up
    _, words = measure.sample_words(time, data["v(ck4)"], bits, env["vdd"], settled=START_AT + 12 * UI)
    delivered, cycles, events, figures = replay(env, words)

    errors, checked, lock_index, lock_offset = measure.compare_in_order(delivered, payload)
    lock_cycle = cycles[lock_index]
    # the replay holds the line after the last word, so only the short word of that idle entry is expected
    short_words = sum(1 for kind, cycle in events
                      if kind == "short" and lock_cycle <= cycle < figures["words_end"])
    wraps = sum(1 for kind, cycle in events if kind in ("forward", "backward") and cycle >= lock_cycle)

    # checked window on the line, from the first to the last compared payload bit
    first_ui, last_ui = payload_ui[lock_offset], payload_ui[lock_offset + checked - 1]
    window = (tx_delay + first_ui * UI + path_delay, tx_delay + (last_ui + 1) * UI + path_delay)
    window = (window[0], min(window[1], time[-1]))

    eye = data["v(eye_p)"] - data["v(eye_n)"]
    keep = (time >= window[0] - UI) & (time <= window[1] + UI)
    delay = measure.align_levels(time[keep], eye[keep], levels, UI, tx_delay, 5e-9)
    first = tx_delay + delay
    span = np.arange(levels.size)
    inside = (first + span * UI >= window[0]) & (first + (span + 1) * UI <= window[1])
    height, _ = measure.eye_height(time, eye, levels[inside], UI, first + span[inside][0] * UI)

    supplies = [(env["vdd"], data[f"i({name})"]) for name in ("vddc", "vdds", "vddd")]
    energy = measure.energy_per_bit(time, supplies, window[0], window[1], 1 / UI)

    return {
        "bit_errors": errors + short_words,
        "bits_checked": checked,
        "clock_offset_ppm": PPM,
        "phase_wraps": wraps,
        "eye_mv": round(height * 1e3, 1),
        "energy_pj": round(energy * 1e12, 2),
        "tx_delay_ps": round(tx_delay * 1e12, 1),
        "path_delay_ps": round(path_delay * 1e12, 1),
        "short_words": short_words,
        "wraps_forward": figures["wraps_forward"],
        "wraps_backward": figures["wraps_backward"],
        "checker_bits": figures["prbs_bits"],
        "checker_errors": figures["prbs_errors"],
        "stuff_errors": figures["stuff_errors"],
    }


# MAIN
def main():
    env = environment()
    write_spiceinit(env["folder"])
    boost = boost_code()
    trims = [0] * PHASES
    _, _, levels = line_pattern()

    probe, _ = simulate(env, deck(env, levels, 0.0, PROBE_UI * UI, trims, boost, "probe.raw"), "probe")
    tx_delay, path_delay = tx_delay_for_wrap(env, probe, levels)
    data, cpu_seconds = simulate(env, deck(env, levels, tx_delay, RUN_UI * UI, trims, boost, "lane.raw"), "lane")

    figures = analyse(env, data, tx_delay, path_delay)
    figures["boost_code"] = boost
    figures["cpu_s_per_ui"] = round(cpu_seconds / RUN_UI, 2)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
