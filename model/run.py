#!/usr/bin/env python3
import argparse
import hashlib
import json
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from numbers import Real
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from line import measure, rates, tx  # noqa: E402

HERE = Path(__file__).resolve().parent
SOURCES = ["params.sv", "noise.sv", "channel.sv", "ctle.sv", "front_end.sv", "clocks.sv", "sampler.sv",
           "demux.sv", "lane_model.sv"]
EXECUTABLE = "lane_model"
PHASES = 7
CODES = 8
STAGES = 2

# RUNS
LEAD_UI = 5000             # static line from power-up, longer than calibration and its time-out
TAIL_UI = 96               # static line after the last burst, to reach idle and flush
RESET_RELEASE_S = 10.37e-9
TX_DELAY_S = 0.29e-9
LONG_BITS = 1_000_000
LOCK_MARGIN_BITS = 1000    # sent beyond LONG_BITS so that the bits after the first lock still reach it
WAKE_BURSTS = 12
WAKE_PPM = 6000
EYE_SKIP_UI = 100
DIE_SEED = 1               # sampler and ctle #1 offsets, one die for every run of a bench
BOOST_CLOCK = 2            # word clock of the host's write of the rate's boost code
# label, ppm, seed of each long run; the stretch offsets are run at the full rate only
LONG_RUNS = {
    "full": [("p6000", 6000, 1), ("m6000", -6000, 2), ("p10000", 10000, 3), ("m10000", -10000, 4)],
    "half": [("p6000", 6000, 1), ("m6000", -6000, 2)],
}


class ModelError(Exception):
    pass


# PARAMETERS
def _number(value, name, low=None, high=None, positive=False):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ModelError(f"{name} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ModelError(f"{name} must be positive, not {value}")
    if low is not None and value < low or high is not None and value > high:
        raise ModelError(f"{name} = {value} lies outside [{low}, {high}]")
    return float(value)


def _numbers(value, name, **limits):
    if not isinstance(value, list):
        raise ModelError(f"{name} is not a list")
    return [_number(item, f"{name}[{index}]", **limits) for index, item in enumerate(value)]


def _section(params, name):
    value = params.get(name)
    if not isinstance(value, dict):
        raise ModelError(f"no {name} section")
    return value


def _key(section, key, name):
    if key not in section:
        raise ModelError(f"{name} has no {key}")
    return section[key]


def load_params(path):
    """Read and check a params.json of version 1, or check such a dict; return it as a dict."""
    if isinstance(path, dict):
        params = path
    else:
        try:
            params = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise ModelError(f"cannot read {path}: {error}") from error
    if not isinstance(params, dict):
        raise ModelError(f"{path} does not hold an object")
    if params.get("version") != 1:
        raise ModelError(f"{path} is of version {params.get('version')!r}, the model reads version 1")

    ui = _number(_key(params, "ui_s", "params"), "ui_s", positive=True)
    step = _number(_key(params, "time_step_s", "params"), "time_step_s", positive=True)
    steps_per_ui = round(ui / step)
    if steps_per_ui < 4 or abs(steps_per_ui * step - ui) > 1e-9 * ui:
        raise ModelError(f"time_step_s = {step} does not divide ui_s = {ui} into 4 steps or more")
    nyquist = 0.5 / step

    channel = _section(params, "channel")
    pulse = np.array(_numbers(_key(channel, "pulse_v", "channel"), "channel.pulse_v"))
    if pulse.size < 4 * steps_per_ui or np.max(np.abs(pulse)) <= 0:
        raise ModelError("channel.pulse_v is shorter than 4 UI or all zero")
    tail = pulse[-steps_per_ui:]
    if np.max(np.abs(tail)) > 1e-3 * np.max(np.abs(pulse)):
        raise ModelError("channel.pulse_v ends above 0.1 % of its peak, so the pulse is cut short")

    ctle = _section(params, "ctle")
    codes = _key(ctle, "boost_codes", "ctle")
    if not isinstance(codes, list) or len(codes) != CODES:
        raise ModelError(f"ctle.boost_codes must hold {CODES} codes")
    for code, entry in enumerate(codes):
        stages = entry.get("stages") if isinstance(entry, dict) else None
        if not isinstance(stages, list) or len(stages) != STAGES:
            raise ModelError(f"ctle code {code} must hold {STAGES} stages")
        for index, stage in enumerate(stages):
            name = f"ctle code {code} stage {index + 1}"
            if not isinstance(stage, dict):
                raise ModelError(f"{name} is not an object")
            _number(_key(stage, "dc_gain", name), f"{name} dc_gain", positive=True)
            _number(_key(stage, "limit_v", name), f"{name} limit_v", positive=True)
            _number(_key(stage, "fit_error_db", name), f"{name} fit_error_db")
            zeros = _numbers(_key(stage, "zeros_hz", name), f"{name} zeros_hz", positive=True, high=0.9 * nyquist)
            poles = _numbers(_key(stage, "poles_hz", name), f"{name} poles_hz", positive=True, high=0.9 * nyquist)
            pairs = stage.get("pole_pairs", [])
            if not isinstance(pairs, list) or any(not isinstance(pair, list) or len(pair) != 2 for pair in pairs):
                raise ModelError(f"{name} pole_pairs must be a list of [f0_hz, q]")
            for pair in pairs:
                _number(pair[0], f"{name} pole pair frequency", positive=True, high=0.9 * nyquist)
                _number(pair[1], f"{name} pole pair q", positive=True)
            if len(zeros) > len(poles) + 2 * len(pairs):
                raise ModelError(f"{name} has more zeros than poles")

    sampler = _section(params, "sampler")
    for key in ("sample_delay_s", "trim_step_v", "noise_rms_v", "decision_5mv_s", "tau_s", "decision_limit_s",
                "offset_sigma_v", "ctle1_offset_sigma_v"):
        _number(_key(sampler, key, "sampler"), f"sampler.{key}", low=0.0)
    for key in ("trim_step_v", "decision_5mv_s", "tau_s", "decision_limit_s"):
        _number(sampler[key], f"sampler.{key}", positive=True)
    codes = _numbers(_key(sampler, "trim_codes", "sampler"), "sampler.trim_codes", low=-31, high=31)
    trips = _numbers(_key(sampler, "trim_trips_v", "sampler"), "sampler.trim_trips_v")
    if len(codes) != len(trips) or len(codes) < 2 or any(np.diff(codes) <= 0) or any(np.diff(trips) <= 0):
        raise ModelError("sampler.trim_codes and trim_trips_v must be two or more rising pairs")

    demux = _section(params, "demux")
    for key in ("ck_to_q_s", "ck_to_ck4_s"):
        _number(_key(demux, key, "demux"), f"demux.{key}", positive=True, high=ui)

    clocks = _section(params, "clocks")
    _number(_key(clocks, "rj_rms_ui", "clocks"), "clocks.rj_rms_ui", low=0.0, high=0.2)
    _number(_key(clocks, "edge_s", "clocks"), "clocks.edge_s", positive=True, high=0.5 * ui)
    return params


def systematic_offset(params):
    """Threshold of the sampler at code 0, from its measured trip points."""
    sampler = params["sampler"]
    return float(np.interp(0.0, sampler["trim_codes"], sampler["trim_trips_v"]))


def draw_offsets(params, seed=DIE_SEED):
    """Sampler thresholds at code 0 and ctle #1's offset at the sampler input, for one die.

    Each sampler gets the measured trip point at code 0 plus a Gaussian draw of offset_sigma_v.
    """
    generator = np.random.default_rng(seed)
    sampler = params["sampler"]
    offsets = systematic_offset(params) + generator.normal(0.0, sampler["offset_sigma_v"], PHASES)
    return [float(x) for x in offsets], float(generator.normal(0.0, sampler["ctle1_offset_sigma_v"]))


# INPUT FILES
def _record(key, values):
    values = [values] if isinstance(values, Real) else list(values)
    return f"{key} {len(values)} " + " ".join(f"{float(value):.12g}" for value in values)


def write_inputs(path, params, run):
    lines = [_record("ui_s", params["ui_s"]), _record("time_step_s", params["time_step_s"]),
             _record("channel.pulse_v", params["channel"]["pulse_v"])]
    for code, entry in enumerate(params["ctle"]["boost_codes"]):
        for index, stage in enumerate(entry["stages"]):
            key = f"ctle.{code}.{index}."
            pairs = stage.get("pole_pairs", [])
            lines += [_record(key + "dc_gain", stage["dc_gain"]), _record(key + "zeros_hz", stage["zeros_hz"]),
                      _record(key + "poles_hz", stage["poles_hz"]),
                      _record(key + "pair_hz", [pair[0] for pair in pairs]),
                      _record(key + "pair_q", [pair[1] for pair in pairs]),
                      _record(key + "limit_v", stage["limit_v"])]
    for key in ("sample_delay_s", "trim_step_v", "noise_rms_v", "decision_5mv_s", "tau_s", "decision_limit_s"):
        lines.append(_record(f"sampler.{key}", params["sampler"][key]))
    for key in ("ck_to_q_s", "ck_to_ck4_s"):
        lines.append(_record(f"demux.{key}", params["demux"][key]))
    lines.append(_record("clocks.edge_s", params["clocks"]["edge_s"]))
    lines += [_record(f"run.{key}", value) for key, value in run.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def write_levels(path, levels):
    levels = np.asarray(levels, dtype=np.int64)
    if levels.ndim != 1 or levels.size == 0 or not np.isin(levels, (0, 1)).all():
        raise ModelError("line levels must be a nonempty list of 0 and 1")
    padded = np.concatenate([levels, np.zeros(-levels.size % 32, dtype=np.int64)]).reshape(-1, 32)
    words = padded @ (1 << np.arange(32, dtype=np.int64))
    Path(path).write_text(f"{levels.size}\n" + "\n".join(f"{int(word):08x}" for word in words) + "\n")


# BUILD
def _sources():
    return [HERE / name for name in SOURCES] + sorted((ROOT / "rtl").glob("*.sv"))


def _digest():
    digest = hashlib.sha256()
    for path in _sources():
        digest.update(str(path).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def build(folder):
    """Compile the model and rtl/*.sv with Verilator into folder; return the CPU seconds it took."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sources.sha256").unlink(missing_ok=True)
    sources = _sources()
    # Verilator starts every variable at 0 with no event, so without --x-initial-edge the
    # logic's asynchronous resets, which fall from X in a four-state simulator, would never run.
    # Every delay of the model is above zero, which --no-sched-zero-delay lets the scheduler use.
    # One translation unit at -O2 and the runtime library at -O1 took the least CPU for a build
    # and the long runs together.
    command = ["verilator", "--binary", "--timing", "--x-initial-edge", "--no-sched-zero-delay",
               "-Wno-fatal", "-Wno-lint", "-Wno-style", "-j", "2",
               "-MAKEFLAGS", "OPT_FAST=-O2 OPT_GLOBAL=-O1 OPT_SLOW=-O0 VM_PARALLEL_BUILDS=0",
               "--top-module", "lane_model", "--Mdir", str(folder / "obj"), "-o", str(folder / EXECUTABLE),
               *map(str, sources)]
    # no compiler cache, so nothing is written outside the folder
    environment = dict(os.environ, OBJCACHE="", CCACHE_DISABLE="1")
    before = _child_cpu()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / EXECUTABLE).is_file():
        raise ModelError(f"Verilator failed (exit {result.returncode}); see {folder / 'build.log'}\n"
                         + result.stderr[-2000:])
    (folder / "sources.sha256").write_text(_digest() + "\n")
    return _child_cpu() - before


def ensure_build(folder):
    """Build in folder unless it holds a build of the present sources; return the CPU seconds spent."""
    record = Path(folder) / "sources.sha256"
    if (Path(folder) / EXECUTABLE).is_file() and record.is_file() and record.read_text().strip() == _digest():
        return 0.0
    return build(folder)


def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ONE RUN
FIGURES = ["state", "cal_done", "cal_fail", *[f"trim_{k}" for k in range(PHASES)], "boost", "start", "word_clocks",
           "wraps_forward", "wraps_backward", "stuff_errors", "prbs_locked", "prbs_bits", "prbs_errors",
           "late_decisions"]
READ_FIELDS = ["address", "data", "state", "cal_done", "cal_fail", "idle", "prbs_locked", "boost", "trim",
               "prbs_bits", "prbs_errors", "stuff_errors", "wraps_forward", "wraps_backward"]


@dataclass
class Run:
    figures: dict
    words: list = field(default_factory=list)        # (rising edge of the word clock in s, bits, value)
    picks: list = field(default_factory=list)        # (s, pick)
    idle: list = field(default_factory=list)         # (s, idle)
    states: list = field(default_factory=list)       # (s, state, cal_done, cal_fail, [seven trim codes])
    counts: list = field(default_factory=list)       # (s, state, wraps_forward, wraps_backward, stuff_errors,
                                                     #  prbs_bits, prbs_errors)
    reads: list = field(default_factory=list)        # (s, {READ_FIELDS: value}), trim as the raw 42 bits
    grid: tuple = (np.zeros(0), np.zeros(0))         # ctle #2 output, (s, V)
    cpu_s: float = 0.0


def simulate(folder, name, params, levels, ppm, tx_delay_s, stop_s, offsets, ctle1_offset_v, jitter_seed=1,
             noise_seed=1, rj_rms_ui=None, register_writes=(), log_picks=False, dump=None,
             master_count=0, reset_release_s=RESET_RELEASE_S, register_reads=(), reset_pulses=(), rate_changes=()):
    """One run of the compiled model from power-up; dump is a (from_s, to_s) window of ctle #2 output.

    The jitter is the parameter file's unless rj_rms_ui is given, in UI of the clock rate at the
    time. A register read is (word clock, address) and may not share its word clock with a write.
    Word clocks are those of the logic, counted from power-up, and they pause while rst_n is low.
    A reset pulse is (assert_s, release_s) after reset_release_s, and a rate change (time_s, ui_s)
    gives the clock phases a new UI from that time on, at the same ppm. The line keeps the UI of
    the parameter file.
    """
    folder = Path(folder).resolve()
    executable = folder / EXECUTABLE
    if not executable.is_file():
        raise ModelError(f"no model executable in {folder}; build it first")
    if len(offsets) != PHASES:
        raise ModelError(f"{PHASES} sampler offsets are needed")
    clocks = [write[0] for write in register_writes]
    if (any(len(write) != 3 for write in register_writes) or clocks != sorted(set(clocks))
            or any(clock < 1 or not 0 <= address < 16 or not 0 <= data < 256
                   for clock, address, data in register_writes)):
        raise ModelError("register writes are (word clock from 1, address 0 to 15, data 0 to 255), "
                         "in order of word clock")
    writes = [int(value) for write in register_writes for value in write]
    read_clocks = [read[0] for read in register_reads]
    if (any(len(read) != 2 for read in register_reads) or read_clocks != sorted(set(read_clocks))
            or any(clock < 1 or not 0 <= address < 16 for clock, address in register_reads)
            or set(read_clocks) & set(clocks)):
        raise ModelError("register reads are (word clock from 1, address 0 to 15), in order of word clock, "
                         "at word clocks without a write")
    reads = [int(value) for read in register_reads for value in read]
    pulses = [float(time) for pulse in reset_pulses for time in pulse]
    if (any(len(pulse) != 2 for pulse in reset_pulses) or any(not math.isfinite(time) for time in pulses)
            or any(later <= earlier for earlier, later in zip([reset_release_s, *pulses], pulses))):
        raise ModelError("reset pulses are (assert_s, release_s), in order and after reset_release_s")
    changes = [float(value) for change in rate_changes for value in change]
    change_times = changes[0::2]
    if (any(len(change) != 2 for change in rate_changes) or any(not math.isfinite(value) for value in changes)
            or any(later <= earlier for earlier, later in zip([0.0, *change_times], change_times))
            or any(not 0.0 < ui <= 1e-6 for ui in changes[1::2])):
        raise ModelError("rate changes are (time_s after 0, ui_s up to 1 us), in order of time")
    dump_from, dump_to = dump if dump else (0.0, 0.0)
    rj_rms_ui = params["clocks"]["rj_rms_ui"] if rj_rms_ui is None else rj_rms_ui
    run = {"ppm": ppm, "rj_rms_ui": rj_rms_ui, "jitter_seed": jitter_seed, "noise_seed": noise_seed,
           "tx_delay_s": tx_delay_s, "offset_v": offsets, "ctle1_offset_v": ctle1_offset_v,
           "master_count": master_count, "reset_release_s": reset_release_s, "stop_s": stop_s,
           "log_picks": int(log_picks), "dump_from_s": dump_from, "dump_to_s": dump_to, "register_writes": writes,
           "register_reads": reads, "reset_pulses_s": pulses, "rate_changes": changes}
    if tx_delay_s < 0 or stop_s <= 0:
        raise ModelError("need tx_delay_s >= 0 and stop_s > 0")

    paths = {kind: folder / f"{name}.{kind}" for kind in ("inputs", "levels", "events", "grid", "log")}
    write_inputs(paths["inputs"], params, run)
    write_levels(paths["levels"], levels)
    for kind in ("events", "grid"):
        paths[kind].unlink(missing_ok=True)
    command = [str(executable), "+verilator+quiet", f"+inputs={paths['inputs']}", f"+levels={paths['levels']}",
               f"+events={paths['events']}"]
    if dump:
        command.append(f"+dump={paths['grid']}")

    before = _child_cpu()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    cpu = _child_cpu() - before
    paths["log"].write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"model run {name} failed (exit {result.returncode}); see {paths['log']}\n"
                         + (result.stdout + result.stderr)[-2000:])
    outcome = Run(figures=parse_figures(result.stdout), cpu_s=cpu)
    parse_events(paths["events"], outcome)
    if dump:
        outcome.grid = read_grid(paths["grid"])
    return outcome


def parse_figures(text):
    figures, finished = {}, False
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
        elif re.fullmatch(r"- \S+:\d+: Verilog \$finish", line.strip()):
            finished = True
        else:
            raise ModelError(f"unparsed model output: {line}")
    if not finished:
        raise ModelError("the model run did not reach its end")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ModelError("the model printed no " + ", ".join(missing))
    return figures


def parse_events(path, outcome):
    if not Path(path).is_file():
        raise ModelError(f"the model wrote no {path}")
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        try:
            kind, time = fields[0], float(fields[1]) * 1e-9
            if kind == "w" and len(fields) == 4:
                outcome.words.append((time, int(fields[2]), int(fields[3], 16)))
            elif kind == "p" and len(fields) == 3:
                outcome.picks.append((time, int(fields[2])))
            elif kind == "i" and len(fields) == 3:
                outcome.idle.append((time, int(fields[2])))
            elif kind == "s" and len(fields) == 12:
                outcome.states.append((time, int(fields[2]), int(fields[3]), int(fields[4]),
                                       [int(x) for x in fields[5:]]))
            elif kind == "c" and len(fields) == 8:
                outcome.counts.append((time, *[int(x) for x in fields[2:]]))
            elif kind == "r" and len(fields) == 2 + len(READ_FIELDS):
                values = {name: int(value, 16 if name == "trim" else 10)
                          for name, value in zip(READ_FIELDS, fields[2:])}
                outcome.reads.append((time, values))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise ModelError(f"unparsed event in {path}: {line!r}") from None


def read_grid(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the ctle #2 output in {path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != 2:
        raise ModelError(f"{path} holds no ctle #2 output")
    return table[:, 0], table[:, 1]


# PATTERNS
def payload_chunk(stream, start, length):
    """A piece of the stream that starts and ends with a 0, of length bits or a few more, and where it ends."""
    while stream[start] != 0:
        start += 1
    stop = start + length
    while stream[stop - 1] != 0:
        stop += 1
    return stream[start:stop], stop


def line_of_bursts(payloads, gaps, lead_ui=LEAD_UI, tail_ui=TAIL_UI, level=0):
    """Line levels of a static lead at level, the bursts with their idle gaps, and a static tail; and each
    burst's first UI."""
    levels, starts = [level] * lead_ui, []
    for payload, gap in zip(payloads, gaps):
        levels += [level] * gap
        starts.append(len(levels))
        burst = tx.burst(payload, level=level)
        levels += burst
        level = burst[-1]
    levels += [level] * tail_ui
    return levels, starts


# FIGURES OF A RUN
def delivered_segments(outcome):
    """Delivered words split at each idle entry: a list of segments, each a list of (s, bits, value)."""
    entries = [time for time, idle in outcome.idle if idle == 1]
    segments, current, next_entry = [], [], 0
    for word in outcome.words:
        while next_entry < len(entries) and entries[next_entry] < word[0]:
            if current:
                segments.append(current)
                current = []
            next_entry += 1
        current.append(word)
    if current:
        segments.append(current)
    return segments


def bits_of(words):
    """Delivered bits in order, each word from its bit 0."""
    if not words:
        return []
    counts = np.array([count for _, count, _ in words])
    values = np.array([value for _, _, value in words])
    if counts.min() < 1 or counts.max() > 8:
        raise ModelError(f"a word of {counts.min() if counts.min() < 1 else counts.max()} bits")
    table = (values[:, None] >> np.arange(8)) & 1
    return table[np.arange(8) < counts[:, None]].tolist()


def check_bits(outcome, payloads):
    """Errors and bits compared, in order from the first lock, of the bursts sent in this run.

    Every burst lies whole on the model's line, so a sent bit after the first lock that was never
    delivered is an error. A short word that is not the last of its segment, and every segment beyond one a burst, is an
    error as well, since each means an idle entry inside a burst.
    """
    segments = delivered_segments(outcome)
    sent = [bit for payload in payloads for bit in payload]
    delivered = bits_of(outcome.words)
    try:
        errors, checked, _, _ = measure.compare_in_order(delivered, sent, whole=True)
    except measure.MeasureError as error:
        raise ModelError(f"no lock: {error}") from error
    short = sum(1 for segment in segments for _, count, _ in segment[:-1] if count < 8)
    return errors + short + max(0, len(segments) - len(payloads)), checked


def calibration_end(outcome):
    done = [time for time, _, cal_done, _, _ in outcome.states if cal_done]
    if not done:
        raise ModelError("calibration never finished")
    return done[0]


def final_trims(outcome):
    return [outcome.figures[f"trim_{k}"] for k in range(PHASES)]


def eye_of(outcome, levels, ui, tx_delay_s, window_ui):
    """Inner eye at ctle #2, with the line levels of UIs window_ui[0] to window_ui[1]."""
    time, volts = outcome.grid
    first, last = window_ui
    delay = measure.align_levels(time, volts, levels[first:last], ui, tx_delay_s + first * ui, 5e-9)
    height, phase = measure.eye_height(time, volts, np.asarray(levels[first:last]), ui,
                                       tx_delay_s + first * ui + delay)
    return height, phase, delay


# BENCHES
def boost_write(code):
    """The host's write of the boost register, just after reset, while calibration holds ctle #1 down."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ModelError(f"boost code {code!r} out of range")
    return [(BOOST_CLOCK, 1, code)]


def check_boost(outcome, code):
    if outcome.figures["boost"] != code:
        raise ModelError(f"the model ran at boost code {outcome.figures['boost']}, not the rate's {code}")


def model_bench(params_path, folder, boost, long_runs=LONG_RUNS["full"]):
    """Calibration, wake and the long runs of the model with the real logic; return the figures."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    start_cpu = own.ru_utime + own.ru_stime + _child_cpu()
    params = load_params(params_path)
    folder = Path(folder).resolve()
    figures = {"cpu_s_build": round(build(folder / "model_build"), 1)}
    build_folder = folder / "model_build"
    offsets, ctle1_offset = draw_offsets(params)
    ui = params["ui_s"]
    writes = boost_write(boost)

    # wake from idle with kept codes
    stream = tx.prbs7(40000, state=0x4B)
    payloads, gaps, start = [], [], 0
    for burst in range(WAKE_BURSTS):
        payload, start = payload_chunk(stream, start, 2000 if burst == 0 else 120 + 23 * burst)
        payloads.append(payload)
        gaps.append(0 if burst == 0 else 12 + 17 * burst)
    levels, starts = line_of_bursts(payloads, gaps)
    eye_window = (starts[0] + EYE_SKIP_UI, starts[0] + len(payloads[0]))
    outcome = simulate(build_folder, "wake", params, levels, WAKE_PPM, TX_DELAY_S, TX_DELAY_S + len(levels) * ui,
                       offsets, ctle1_offset, jitter_seed=11, noise_seed=12, register_writes=writes,
                       dump=(TX_DELAY_S + (eye_window[0] - 2) * ui, TX_DELAY_S + (eye_window[1] + 2) * ui))
    _check_calibrated(outcome, starts[0], ui)
    check_boost(outcome, boost)
    errors, checked = check_bits(outcome, payloads)
    wakes = wake_clocks(outcome, payloads[1:], starts[1:], ui, WAKE_PPM)
    height, _, _ = eye_of(outcome, levels, ui, TX_DELAY_S, eye_window)
    figures.update({
        "wake_word_clocks": max(wakes),
        "wake_word_clocks_best": min(wakes),
        "wake_bursts": len(wakes),
        "wake_errors": errors,
        "wake_bits": checked,
        "eye_mv": round(1e3 * height, 1),
        "cal_fail": outcome.figures["cal_fail"],
        **{f"trim_{k}": code for k, code in enumerate(final_trims(outcome))},
        "cal_ns": round(1e9 * calibration_end(outcome), 1),
        "cpu_s_wake": round(outcome.cpu_s, 1),
    })

    # Long runs at the offsets. Every PRBS7 state gives the same sequence, only shifted, so one
    # payload serves the four runs, each with its own jitter and noise.
    stream = tx.prbs7(LONG_BITS + LOCK_MARGIN_BITS + 64, state=0x5A)
    payload, _ = payload_chunk(stream, 0, LONG_BITS + LOCK_MARGIN_BITS)
    levels, starts = line_of_bursts([payload], [0])
    for label, ppm, seed in long_runs:
        outcome = simulate(build_folder, label, params, levels, ppm, TX_DELAY_S, TX_DELAY_S + len(levels) * ui,
                           offsets, ctle1_offset, jitter_seed=20 + seed, noise_seed=30 + seed,
                           register_writes=writes)
        _check_calibrated(outcome, starts[0], ui)
        check_boost(outcome, boost)
        errors, checked = check_bits(outcome, [payload])
        figures.update({
            f"errors_{label}": errors,
            f"bits_{label}": checked,
            f"wraps_forward_{label}": outcome.figures["wraps_forward"],
            f"wraps_backward_{label}": outcome.figures["wraps_backward"],
            f"late_decisions_{label}": outcome.figures["late_decisions"],
            f"checker_bits_{label}": outcome.figures["prbs_bits"],
            f"checker_errors_{label}": outcome.figures["prbs_errors"],
            f"cpu_s_{label}": round(outcome.cpu_s, 1),
        })
    runs = {label: ppm for label, ppm, _ in long_runs}
    figures["offset_p_ppm"] = runs["p6000"]
    figures["offset_m_ppm"] = runs["m6000"]
    figures["rj_ui"] = params["clocks"]["rj_rms_ui"]
    figures["boost_code"] = boost
    # stated sigmas of the offset draws, which the offset bench's own sigmas must not exceed
    figures["offset_sigma_mv"] = round(1e3 * params["sampler"]["offset_sigma_v"], 2)
    figures["ctle1_offset_sigma_mv"] = round(1e3 * params["sampler"]["ctle1_offset_sigma_v"], 2)

    # the driver's own time included
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = round(own.ru_utime + own.ru_stime + _child_cpu() - start_cpu, 1)
    return figures


def _check_calibrated(outcome, first_ui, ui):
    if calibration_end(outcome) > TX_DELAY_S + first_ui * ui:
        raise ModelError("calibration was still running when the pattern started")


def wake_clocks(outcome, payloads, starts, ui, ppm):
    """Word clocks from each burst's first transition at the transmitter to its first error-free word.

    A burst that delivers no error-free word at all is given one word clock more than the burst
    lasts on the line, so it fails any limit the burst could have met.
    """
    word_clock = 8 * ui / (1 + 1e-6 * ppm)
    segments = delivered_segments(outcome)
    wakes = []
    for payload, start in zip(payloads, starts):
        first = TX_DELAY_S + start * ui
        never = math.ceil(len(tx.stuff(payload)[0]) * ui / word_clock) + 1
        after = [segment for segment in segments if segment[0][0] > first]
        position = 0
        for time, count, value in after[0] if after else []:
            bits = [(value >> bit) & 1 for bit in range(count)]
            if bits == list(payload[position:position + count]) and count == 8:
                wakes.append(math.ceil((time - first) / word_clock - 1e-9))
                break
            position += count
        else:
            wakes.append(never)
    return wakes


def lane_support(params_path, folder, levels, ppm, tx_delay_s, boost):
    """One model run from power-up on the transistor lane's line levels, with its clock offset.

    The transistor lane has no mismatch, no noise source and no jitter, so the samplers here take
    only the measured trip point at code 0 and the clocks no jitter. The sampler noise stays in,
    since calibration decides by majority over it. Times are those of the model run. A build of
    the present sources in folder is used if there is one.
    """
    params = load_params(params_path)
    folder = Path(folder).resolve()
    ensure_build(folder)
    ui = params["ui_s"]
    levels = [int(level) for level in levels]
    stop = tx_delay_s + (len(levels) + TAIL_UI) * ui
    outcome = simulate(folder, "lane_support", params, levels, ppm, tx_delay_s, stop,
                       [systematic_offset(params)] * PHASES, 0.0, rj_rms_ui=0.0, log_picks=True, dump=(0.0, stop),
                       register_writes=boost_write(boost))
    calibration_end(outcome)
    check_boost(outcome, boost)
    time, volts = outcome.grid
    return {
        "trims": final_trims(outcome),
        "cal_fail": [bool(outcome.figures["cal_fail"] >> k & 1) for k in range(PHASES)],
        "picks": outcome.picks,
        "eye_time": time,
        "eye_v": volts,
        "cpu_s": outcome.cpu_s,
    }


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench: the real logic around the real-number lane model.")
    parser.add_argument("params", help="params.json of the corner")
    parser.add_argument("folder", help="folder for the build and the runs")
    parser.add_argument("--rate", choices=tuple(LONG_RUNS), default="full",
                        help="line rate of the parameter file, which sets the boost code and the long runs")
    args = parser.parse_args(argv)
    figures = model_bench(args.params, args.folder, rates.boost_code(args.rate), LONG_RUNS[args.rate])
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, rates.RateError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
