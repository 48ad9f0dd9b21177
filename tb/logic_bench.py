#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from line import rates, tx  # noqa: E402
from model import run  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"
RESET_BENCH = ROOT / "tb" / "reset_tb.sv"
ICARUS = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"]

# STATES
RESET, START, CAL, SETTLE, ACQUIRE, TRACK, IDLE = range(7)

# RUNS
LEAD_UI = 1500             # static line before the first burst, calibration ends near 500 UI
WAKE_LIMIT = 16            # word clocks
WRAP_SLACK = 2             # wraps beyond the drift, one of them the jump at the first wake
RECAL_CODE_SLACK = 2       # trim codes between two calibrations of the same die
OFFSET_BITS = 20000
CAL_FAIL_BITS = 10000
CAL_FAIL_OFFSET_V = 0.2
CAL_FAIL_CASES = [("cal_fail_phase3", 3, CAL_FAIL_OFFSET_V), ("cal_fail_phase0", 0, -CAL_FAIL_OFFSET_V)]
OVERRIDE_CODES = [1, -2, 4, -8, 16, -31, 31]
BOOST_RESET = 6            # boost register after reset
RATE_PPM = 3000
RATE_PIECES = [("full", "full", 2000, 0x21), ("half", "half", 3000, 0x63), ("full_again", "full", 1500, 0x0F)]
RATE_TAIL_UI = 200         # after each burst, in UI of its rate, to reach idle before rst_n falls
CHANGE_DELAY_S = 32e-9     # rst_n low to the new clock rate
RELEASE_DELAY_S = 64e-9    # new clock rate to the release of rst_n
CHECKER_LOCK_BITS = 64     # payload bits the logic's PRBS7 checker may spend before it counts
NO_CAL_CONTROL = 0x05      # run and idle detection, calibration off
NO_CAL_LEAD_UI = 800       # quiet line before the burst; without calibration idle comes near 250 UI
NO_CAL_BITS = 1000
# label, line level before the burst, ppm, word clock of the host's write, reset release, seed
NO_CAL_CASES = [("no_cal_high_p6000", 1, 6000, 1, 10.37e-9, 71), ("no_cal_high_m6000", 1, -6000, 2, 13.91e-9, 72),
                ("no_cal_low_p3000", 0, 3000, 1, 12.13e-9, 73)]


class BenchError(Exception):
    pass


# RESET TEST
def parse_reset_log(text):
    """The figure of the Icarus reset test's own last unknown_outputs line."""
    figure = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(("FATAL", "ERROR")):
            raise BenchError(f"the reset test stopped: {line}")
        if line.startswith("unknown_outputs"):
            match = re.fullmatch(r"unknown_outputs = (\d+)", line)
            figure = int(match.group(1)) if match else None
    if figure is None:
        raise BenchError("the reset test printed no readable unknown_outputs line last")
    return figure


def reset_test(folder, bench=RESET_BENCH, sources=None):
    """Compile and run the reset testbench with the RTL in folder; return its unknown_outputs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "reset_tb.vvp"
    program.unlink(missing_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv")) if sources is None else sources
    result = subprocess.run([*ICARUS, "-s", "reset_tb", "-o", str(program), *map(str, sources), str(bench)],
                            capture_output=True, text=True)
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not program.is_file():
        raise BenchError(f"the reset test does not compile (exit {result.returncode})\n" + result.stderr[-2000:])
    result = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        output = result.stdout + result.stderr
        raise BenchError(f"the reset test failed (exit {result.returncode})\n" + output[-2000:])
    return parse_reset_log(result.stdout)


# JUDGING
class Verdict:
    """Checks of one case; every failed one is kept as a sentence."""

    def __init__(self, case):
        self.case = case
        self.checks = 0
        self.failed = []

    def expect(self, condition, text):
        self.checks += 1
        if not condition:
            self.failed.append(f"{self.case}: {text}")
        return bool(condition)

    def fail(self, text):
        return self.expect(False, text)


def ns(seconds):
    return f"{1e9 * seconds:.1f} ns"


def state_path(outcome):
    path = []
    for _, state, _, _, _ in outcome.states:
        if not path or path[-1] != state:
            path.append(state)
    return path


def first_entry(outcome, state):
    return next((time for time, seen, _, _, _ in outcome.states if seen == state), None)


def calibration(outcome):
    """Time and codes of the first finished calibration, or None."""
    return next(((time, trims) for time, _, done, _, trims in outcome.states if done), None)


def raw_trim(codes):
    """The 42 trim bits of seven signed codes, sign-magnitude with bit 6k+5 the sign."""
    return sum(((32 | -code) if code < 0 else code) << (6 * k) for k, code in enumerate(codes))


def burst_arrival(first_ui, ui):
    return run.TX_DELAY_S + first_ui * ui


def expect_calibrated_before(verdict, outcome, first_ui, ui):
    done = calibration(outcome)
    if not verdict.expect(done is not None, "calibration never finished"):
        return None
    arrival = burst_arrival(first_ui, ui)
    verdict.expect(done[0] < arrival,
                   f"calibration finished at {ns(done[0])}, after the first burst left at {ns(arrival)}")
    return done


def expect_delivered(verdict, outcome, payloads):
    """Every sent bit delivered in order with no error and nothing else, the bursts as separate segments."""
    sent = sum(len(payload) for payload in payloads)
    try:
        errors, checked = run.check_bits(outcome, payloads)
    except run.ModelError as error:
        verdict.fail(f"delivered bits cannot be compared ({error})")
        return 0
    delivered = len(run.bits_of(outcome.words))
    segments = len(run.delivered_segments(outcome))
    verdict.expect(errors == 0, f"{errors} bit errors in {checked} bits compared")
    verdict.expect(checked == sent, f"{checked} of {sent} sent bits compared from the first lock")
    verdict.expect(delivered == sent, f"{delivered} bits delivered for {sent} sent")
    verdict.expect(segments == len(payloads), f"{segments} delivered segments for {len(payloads)} bursts")
    return checked


def count_moves_before(outcome, time):
    return [count for count in outcome.counts if count[0] < time]


def expect_quiet_before(verdict, outcome, time, event):
    """No word flagged valid and no count moved before time, at which event happens; return the words."""
    early = [word for word in outcome.words if word[0] < time]
    text = ""
    if early:
        first, count, value = early[0]
        text = (f"{len(early)} words flagged valid before {event} at {ns(time)}, the first at {ns(first)} with "
                f"{count} bits, 0x{value:02X}")
    verdict.expect(not early, text)
    moves = count_moves_before(outcome, time)
    verdict.expect(not moves, f"a count moved before {event}, " + (describe_counts(moves[0]) if moves else ""))
    return early


def describe_counts(count):
    time, state, forward, backward, stuff, bits, errors = count
    return (f"at {ns(time)} in state {state}: {forward} wraps forward, {backward} backward, "
            f"{stuff} stuffing errors, {bits} checker bits, {errors} checker errors")


def judge_power_up(verdict, outcome, ppm, ui):
    path = state_path(outcome)
    verdict.expect(path[:5] == [RESET, START, CAL, SETTLE, ACQUIRE],
                   f"states went {' '.join(map(str, path[:8]))}, not 0 1 2 3 4")
    verdict.expect(outcome.figures["start"] == 1, "start is low at the end of the run")
    verdict.expect(calibration(outcome) is not None, "calibration never finished")
    verdict.expect(outcome.figures["cal_fail"] == 0, f"cal_fail is {outcome.figures['cal_fail']:07b} on a good die")

    # start and the demultiplexers
    started = first_entry(outcome, START)
    if verdict.expect(started is not None, "the logic never raised start"):
        master = 1e-15 * outcome.figures["ck4_first_change_fs_0"]
        verdict.expect(0 < master < started,
                       f"phase 0's word clock first moved at {ns(master)}, start rose at {ns(started)}")
    period = ui / (1 + 1e-6 * ppm)
    rise_0 = 1e-15 * outcome.figures["ck4_last_rise_fs_0"]
    for k in range(1, run.PHASES):
        first = 1e-15 * outcome.figures[f"ck4_first_change_fs_{k}"]
        rise = 1e-15 * outcome.figures[f"ck4_last_rise_fs_{k}"]
        if started is not None:
            verdict.expect(first > started, f"demux {k} counted from {ns(first)}, before start rose at {ns(started)}")
        if not verdict.expect(rise > 0 and rise_0 > 0, f"demux {k} or demux 0 never raised its word clock"):
            continue
        lag = (rise - rise_0) % (4 * period)
        verdict.expect(abs(lag - k * period / 7) < period / 14,
                       f"demux {k} loads {lag / period:.3f} UI after demux 0, not {k}/7 UI, so it is out of step")

    # nothing before acquire
    acquire = first_entry(outcome, ACQUIRE)
    if verdict.expect(acquire is not None, "acquire was never reached"):
        expect_quiet_before(verdict, outcome, acquire, "acquire")


def judge_quiet_calibration(verdict, outcome, payload, first_ui, ui):
    expect_calibrated_before(verdict, outcome, first_ui, ui)
    verdict.expect(outcome.figures["cal_fail"] == 0, f"cal_fail is {outcome.figures['cal_fail']:07b} on a perfect line")
    arrival = burst_arrival(first_ui, ui)
    acquire = first_entry(outcome, ACQUIRE)
    verdict.expect(acquire is not None and acquire < arrival, "acquire was not reached before the burst")
    expect_quiet_before(verdict, outcome, arrival, "the burst left")
    return expect_delivered(verdict, outcome, [payload])


def idle_at(outcome, time):
    """The data path's idle as logged at or before time, 1 before the first record."""
    level = 1
    for moment, idle in outcome.idle:
        if moment > time:
            break
        level = idle
    return level


def expect_trims_kept(verdict, outcome, done_s, codes):
    """No calibration and no other trim codes after the one that finished at done_s."""
    moved = [(time, state, trims) for time, state, _, _, trims in outcome.states
             if time > done_s and (trims != codes or state == CAL)]
    text = ""
    if moved:
        time, state, trims = moved[0]
        text = f"the trims moved after calibration, at {ns(time)} to {trims} in state {state}"
    verdict.expect(not moved, text)


def judge_bursts(verdict, outcome, payloads, starts, ppm, ui):
    done = expect_calibrated_before(verdict, outcome, starts[0], ui)
    during_idle = [word[0] for word in outcome.words if idle_at(outcome, word[0])]
    verdict.expect(not during_idle, f"a word was delivered in idle at {ns(during_idle[0]) if during_idle else ''} "
                                    f"({len(during_idle)} in all)")
    checked = expect_delivered(verdict, outcome, payloads)
    for name in ("stuff_errors", "prbs_errors"):
        verdict.expect(outcome.figures[name] == 0,
                       f"the logic counted {outcome.figures[name]} {name.replace('_', ' ')}")

    if done is not None:
        expect_trims_kept(verdict, outcome, done[0], done[1])

    try:
        wakes = run.wake_clocks(outcome, payloads[1:], starts[1:], ui, ppm)
    except run.ModelError as error:
        verdict.fail(f"wake cannot be measured ({error})")
        wakes = []
    if wakes:
        verdict.expect(max(wakes) <= WAKE_LIMIT, f"wake took {max(wakes)} word clocks, over {WAKE_LIMIT}")
    return checked, wakes


def judge_offset(verdict, outcome, payload, first_ui, burst_ui, ppm, ui):
    expect_calibrated_before(verdict, outcome, first_ui, ui)
    verdict.expect(outcome.figures["cal_fail"] == 0, f"cal_fail is {outcome.figures['cal_fail']:07b} on a good die")
    checked = expect_delivered(verdict, outcome, [payload])

    forward, backward = outcome.figures["wraps_forward"], outcome.figures["wraps_backward"]
    right, wrong = (forward, backward) if ppm > 0 else (backward, forward)
    column = 3 if ppm > 0 else 2
    wrong_times = [count[0] for before, count in zip(outcome.counts, outcome.counts[1:])
                   if count[column] != before[column]]
    if outcome.counts and outcome.counts[0][column]:
        wrong_times.insert(0, outcome.counts[0][0])
    direction = "forward" if ppm > 0 else "backward"
    verdict.expect(wrong == 0, f"{wrong} wraps against the drift beside {right} {direction}, at "
                               + ", ".join(ns(time) for time in wrong_times[:6]))
    drift = burst_ui * abs(ppm) * 1e-6
    verdict.expect(abs(right - wrong - drift) <= WRAP_SLACK,
                   f"{right} wraps {direction} and {wrong} back for a drift of {drift:.1f} UI")
    return checked


def judge_cal_fail(verdict, outcome, payload, first_ui, ppm, phase, offset_v, ui):
    """Checks of a run with one sampler beyond the trim range; True if exactly that phase was flagged."""
    expect_calibrated_before(verdict, outcome, first_ui, ui)
    flags = outcome.figures["cal_fail"]
    flagged = verdict.expect(flags == 1 << phase, f"cal_fail is {flags:07b}, not phase {phase} alone")
    end = -31 if offset_v > 0 else 31
    trim = outcome.figures[f"trim_{phase}"]
    verdict.expect(trim == end, f"phase {phase} ended at code {trim}, not {end}")

    acquire = first_entry(outcome, ACQUIRE)
    picks = [pick for time, pick in outcome.picks if acquire is not None and time >= acquire]
    if verdict.expect(picks, "no pick logged after acquire"):
        landed = sum(pick == phase for pick in picks)
        verdict.expect(landed == 0, f"the pick landed on masked phase {phase} at {landed} word clocks")
    return flagged, expect_delivered(verdict, outcome, [payload])


# REGISTERS
@dataclass
class Access:
    clock: int                     # word clock from 1
    address: int
    data: int = None               # a write when given
    states: tuple = ()             # states that a read must see
    cal_done: int = None           # cal_done that a read must see
    trims: str = None              # "override" or "calibrated": codes that a read must see at the samplers


def register_value(address, sample, control, boost, select, snapshot):
    """What the register map returns for a read, from the logic's outputs and the registers written.

    No run here times calibration out, so the status register's cal_timeout is taken as 0.
    """
    counts = [sample["prbs_bits"], sample["prbs_errors"], sample["stuff_errors"], sample["wraps_forward"],
              sample["wraps_backward"]]
    if address == 0:
        return control & 0x0F
    if address == 1:
        return boost & 7
    if address == 2:
        return sample["idle"] << 6 | sample["prbs_locked"] << 5 | sample["cal_done"] << 3 | sample["state"]
    if address == 3:
        return sample["cal_fail"]
    if 4 <= address <= 10:
        return sample["trim"] >> 6 * (address - 4) & 0x3F
    if address == 11:
        return select
    if address == 12:
        return (counts[select] if select < len(counts) else 0) & 0xFF
    return snapshot >> 8 * (address - 12) & 0xFF


def judge_registers(verdict, outcome, accesses):
    reads = [access for access in accesses if access.data is None]
    if not verdict.expect(len(outcome.reads) == len(reads), f"{len(outcome.reads)} reads logged for {len(reads)} made"):
        return
    done = calibration(outcome)
    calibrated = raw_trim(done[1]) if done else None
    control, boost, select, snapshot, override = 0x07, 6, 0, 0, [0] * run.PHASES
    logged = iter(outcome.reads)
    for access in accesses:
        if access.data is not None:
            if access.address == 0:
                control = access.data
            elif access.address == 1:
                boost = access.data & 7
            elif access.address == 11:
                select = access.data & 7
            elif 4 <= access.address <= 10:
                override[access.address - 4] = access.data & 0x3F
            continue

        time, sample = next(logged)
        where = f"read of 0x{access.address:X} at word clock {access.clock}"
        if not verdict.expect(sample["address"] == access.address, f"{where} went to 0x{sample['address']:X}"):
            continue
        if access.address == 12:
            counts = [sample[name] for name in ("prbs_bits", "prbs_errors", "stuff_errors", "wraps_forward",
                                                "wraps_backward")]
            snapshot = counts[select] if select < len(counts) else 0
        expected = register_value(access.address, sample, control, boost, select, snapshot)
        verdict.expect(sample["data"] == expected,
                       f"{where} returned 0x{sample['data']:02X}, the map says 0x{expected:02X}")
        if access.address == 1:
            verdict.expect(sample["boost"] == boost, f"{where}: boost {sample['boost']} reaches the ctle, not {boost}")
        if access.states:
            verdict.expect(sample["state"] in access.states,
                           f"{where} saw state {sample['state']}, not {' or '.join(map(str, access.states))}")
        if access.cal_done is not None:
            verdict.expect(sample["cal_done"] == access.cal_done, f"{where} saw cal_done {sample['cal_done']}")
        if access.trims == "override":
            wanted = sum(bits << 6 * k for k, bits in enumerate(override))
            verdict.expect(sample["trim"] == wanted, f"{where}: the samplers hold trims {sample['trim']:011x}, "
                                                     f"not the written {wanted:011x}")
        elif access.trims == "calibrated":
            verdict.expect(calibrated is not None and sample["trim"] == calibrated,
                           f"{where}: the samplers hold trims {sample['trim']:011x}, not the calibrated ones")

    # The snapshot must matter, so the checker count read through it must pass a byte and move.
    chains = [index for index, access in enumerate(reads[:-3]) if [read.address for read in reads[index:index + 4]]
              == [12, 13, 14, 15]]
    moving = 0
    for index in chains:
        first, last = outcome.reads[index][1], outcome.reads[index + 3][1]
        value = sum(outcome.reads[index + byte][1]["data"] << 8 * byte for byte in range(4))
        if value >= 256 and last["prbs_bits"] != first["prbs_bits"] and value == first["prbs_bits"]:
            moving += 1
    verdict.expect(moving > 0, "no count read through the snapshot passed 255 and moved while it was read")


def register_plan(first_burst_clock, gap_clock, second_burst_clock):
    """Reads and writes of the register case, by word clock."""
    plan = [Access(2, 0), Access(3, 1), Access(4, 3), Access(5, 11), Access(6, 2)]

    # boost, while calibration holds ctle #1 down
    plan += [Access(20, 1, 5), Access(21, 1, states=(CAL,)), Access(22, 2, states=(CAL,)),
             Access(24, 1, 6), Access(25, 1, states=(CAL,))]

    # trims and their override, on the static line before the first burst
    clock = first_burst_clock - 60
    plan += [Access(clock, 2, states=(ACQUIRE, IDLE), cal_done=1), Access(clock + 1, 3)]
    plan += [Access(clock + 2 + k, 4 + k, trims="calibrated") for k in range(run.PHASES)]
    plan += [Access(clock + 10 + k, 4 + k, (32 | -code) if code < 0 else code)
             for k, code in enumerate(OVERRIDE_CODES)]
    plan += [Access(clock + 17 + k, 4 + k, trims="calibrated") for k in range(run.PHASES)]
    plan += [Access(clock + 25, 0, 0x0F)]
    plan += [Access(clock + 27 + k, 4 + k, trims="override") for k in range(run.PHASES)]
    plan += [Access(clock + 34, 0), Access(clock + 36, 0, 0x07)]
    plan += [Access(clock + 38 + k, 4 + k, trims="calibrated") for k in range(run.PHASES)]
    plan += [Access(clock + 45, 0)]

    # counts through the snapshot, during the first burst
    clock = first_burst_clock + 100
    for select in range(6):
        base = clock + 10 * select
        plan += [Access(base, 11, select)] + [Access(base + 2 + byte, 12 + byte) for byte in range(4)]
        plan += [Access(base + 6, 11)]

    # recalibration in the gap, and status after it
    plan += [Access(gap_clock, 2, states=(IDLE,)), Access(gap_clock + 2, 0, 0x17),
             Access(gap_clock + 6, 2, states=(CAL,), cal_done=0), Access(gap_clock + 7, 0)]
    clock = second_burst_clock - 20
    plan += [Access(clock, 2, states=(ACQUIRE, IDLE), cal_done=1), Access(clock + 1, 3)]
    plan += [Access(clock + 2 + k, 4 + k) for k in range(run.PHASES)]
    return plan


def judge_recalibration(verdict, outcome, recalibrated_after):
    done = calibration(outcome)
    if not verdict.expect(done is not None, "calibration never finished"):
        return
    again = [(time, state, cal_done) for time, state, cal_done, _, _ in outcome.states if time > recalibrated_after]
    path = []
    for _, state, cal_done in again:
        if not path or path[-1] != (state, cal_done):
            path.append((state, cal_done))
    verdict.expect(path[:3] == [(CAL, 0), (SETTLE, 1), (ACQUIRE, 1)],
                   f"after the request the state and cal_done went {path[:4]}, not cal, settle, acquire")
    final = run.final_trims(outcome)
    apart = max(abs(a - b) for a, b in zip(final, done[1]))
    verdict.expect(apart <= RECAL_CODE_SLACK, f"recalibration moved a trim by {apart} codes, from {done[1]} to {final}")
    flags = outcome.figures["cal_fail"]
    verdict.expect(flags == 0, f"cal_fail is {flags:07b} after recalibration")


# RATE CHANGE
@dataclass
class Piece:
    label: str
    rate: str
    clock_ui: float                # UI of the clock phases
    code: int                      # boost code of the rate
    payload: list
    first_ui: int = 0              # first UI of the burst on the line's grid
    burst_ui: int = 0              # burst length in UI of its rate
    assert_s: float = 0.0          # rst_n asserted, 0 at power-up
    change_s: float = 0.0          # clock at the new rate
    release_s: float = run.RESET_RELEASE_S
    end_s: float = 0.0             # next assertion or end of the run
    clock: int = 0                 # word clocks counted at the release


def rate_change_accesses(plan):
    """The host's boost write after each release, and its reads, as (word clock, address[, data]) lists."""
    writes, reads = [], []
    for index, piece in enumerate(plan):
        writes.append((piece.clock + run.BOOST_CLOCK, 1, piece.code))
        reads += [(piece.clock + 1, 1), (piece.clock + 4, 1)]
        if index + 1 < len(plan):
            reads.append((plan[index + 1].clock - 2, 2))
    return writes, reads


def window(outcome, start, stop):
    """The words, idle changes, states, counts and reads of a run logged in [start, stop)."""
    def inside(records):
        return [record for record in records if start <= record[0] < stop]

    return run.Run(figures=outcome.figures, words=inside(outcome.words), idle=inside(outcome.idle),
                   states=inside(outcome.states), counts=inside(outcome.counts), reads=inside(outcome.reads))


def femto(outcome, name):
    value = outcome.figures.get(name)
    return None if value is None else 1e-15 * value


def judge_start_chain(verdict, outcome, piece, index, ppm):
    """Every slave held at its preset from before the rate change to start, and in step after it."""
    rise = femto(outcome, f"start_rise_fs_{index}")
    if not verdict.expect(rise is not None and piece.release_s < rise < piece.end_s,
                          f"start did not rise again after the release at {ns(piece.release_s)}"):
        return
    period = piece.clock_ui / (1 + 1e-6 * ppm)
    held = [femto(outcome, f"ck4_held_fs_{index}_{k}") for k in range(run.PHASES)]
    restart = [femto(outcome, f"ck4_restart_fs_{index}_{k}") for k in range(run.PHASES)]
    loads = [femto(outcome, f"ck4_started_rise_fs_{index}_{k}") for k in range(run.PHASES)]
    if not verdict.expect(None not in held + restart + loads, "the model printed no word clock record of this start"):
        return
    verdict.expect(held[0] > piece.release_s, f"phase 0's word clock last moved at {ns(held[0])}, before the release")
    for k in range(1, run.PHASES):
        verdict.expect(held[k] <= piece.change_s, f"demux {k} still counted at {ns(held[k])}, after the clock "
                                                   f"changed rate at {ns(piece.change_s)}")
        verdict.expect(restart[k] > rise, f"demux {k} counted from {ns(restart[k])}, before start rose at {ns(rise)}")
        if not verdict.expect(loads[k] > rise and loads[0] > rise, f"demux {k} or demux 0 never loaded a word"):
            continue
        lag = (loads[k] - loads[0]) % (4 * period)
        verdict.expect(abs(lag - k * period / 7) < period / 14,
                       f"demux {k} loads {lag / period:.3f} UI after demux 0, not {k}/7 UI of the {piece.rate} rate")


def judge_rate_piece(verdict, outcome, piece, index, ppm, grid_ui, logged, codes):
    """Checks of one piece of the rate-change run, from its assertion of rst_n to the next; return
    the bits compared, the wake and the codes of its calibration."""
    part = window(outcome, piece.assert_s, piece.end_s)
    arrival = run.TX_DELAY_S + piece.first_ui * grid_ui
    if index:
        released = outcome.figures.get(f"word_clocks_at_release_{index}")
        verdict.expect(released == piece.clock, f"the release came after word clock {released}, the host "
                                                f"counted from {piece.clock}")
        entry = part.states[0] if part.states else None
        if verdict.expect(entry is not None and entry[1] == RESET and entry[0] < piece.change_s,
                          f"the logic was not in reset when the clock changed rate at {ns(piece.change_s)}"):
            verdict.expect(entry[2] == 0 and entry[4] == [0] * run.PHASES,
                           f"reset left cal_done {entry[2]} and trims {entry[4]}")

    # states, start chain and the hold
    path = state_path(part)
    verdict.expect(path[:5] == [RESET, START, CAL, SETTLE, ACQUIRE],
                   f"states went {' '.join(map(str, path[:8]))}, not 0 1 2 3 4")
    judge_start_chain(verdict, outcome, piece, index, ppm)
    acquire = next((time for time, state, _, _, _ in part.states if state == ACQUIRE and time > piece.release_s),
                   None)
    if verdict.expect(acquire is not None and acquire < arrival, "acquire was not reached before the burst"):
        early = [word[0] for word in part.words if word[0] < acquire]
        verdict.expect(not early, f"a word was delivered at {ns(early[0]) if early else ''}, between rst_n low at "
                                  f"{ns(piece.assert_s)} and acquire at {ns(acquire)} ({len(early)} in all)")
        moves = [count for count in part.counts if count[0] < acquire and any(count[2:])]
        verdict.expect(not moves, "a count moved before acquire, " + (describe_counts(moves[0]) if moves else ""))

    # calibration again at this rate
    cal = next((time for time, state, done, _, _ in part.states
                if state == CAL and not done and time > piece.release_s), None)
    done = next(((time, flags, trims) for time, _, finished, flags, trims in part.states
                 if cal is not None and time > cal and finished), None)
    if verdict.expect(done is not None, "calibration did not run again after the release"):
        verdict.expect(done[0] < arrival, f"calibration finished at {ns(done[0])}, after the burst left at "
                                          f"{ns(arrival)}")
        verdict.expect(done[1] == 0, f"cal_fail is {done[1]:07b} on a good die")
        if codes is not None:
            apart = max(abs(a - b) for a, b in zip(done[2], codes))
            verdict.expect(apart <= RECAL_CODE_SLACK, f"calibration found {done[2]}, {apart} codes from {codes}")
        expect_trims_kept(verdict, part, done[0], done[2])

    # the host's boost write
    for clock, wanted in ((piece.clock + 1, BOOST_RESET), (piece.clock + 4, piece.code)):
        sample = logged.get((clock, 1))
        if not verdict.expect(sample is not None, f"no read of the boost register at word clock {clock}"):
            continue
        verdict.expect(sample["data"] == wanted and sample["boost"] == wanted,
                       f"the boost register read {sample['data']} at word clock {clock}, with {sample['boost']} at "
                       f"the ctle, not {wanted}")

    # the burst, and counts from zero
    checked, wake, strict = expect_woken(verdict, part, piece, ppm, grid_ui)
    counts = logged.get(("end", index))
    if verdict.expect(counts is not None, "no counts were read at the end of the burst"):
        bits, sent = counts.get("prbs_bits", -1), len(piece.payload)
        verdict.expect(sent - CHECKER_LOCK_BITS <= bits <= sent,
                       f"the checker counted {bits} bits for a burst of {sent}")
        for name in ("prbs_errors", "stuff_errors"):
            verdict.expect(counts.get(name) == 0, f"the logic counted {counts.get(name)} {name.replace('_', ' ')}")
        forward, backward = counts.get("wraps_forward", -1), counts.get("wraps_backward", -1)
        net = (forward - backward) if ppm > 0 else (backward - forward)
        drift = piece.burst_ui * abs(ppm) * 1e-6
        verdict.expect(min(forward, backward) >= 0 and abs(net - drift) <= WRAP_SLACK,
                       f"{forward} wraps forward and {backward} backward for a drift of {drift:.1f} UI")
    return checked, wake, strict, done[2] if done else None


def expect_woken(verdict, part, piece, ppm, grid_ui):
    """The first burst after a calibration: its first error-free word within the wake limit, every
    bit from there in order with no error, and as many bits delivered as sent; return the bits
    compared and the wake in word clocks.

    The pick has seen no edge of this line before the burst, and where its first window holds
    too few edges to cross the UI boundary, the first word can carry errors, so the bits before
    the first lock are not compared.
    """
    sent = len(piece.payload)
    try:
        errors, checked = run.check_bits(part, [piece.payload])
        start = piece.first_ui * grid_ui / piece.clock_ui
        wake = run.wake_clocks(part, [piece.payload], [start], piece.clock_ui, ppm)[0]
    except run.ModelError as error:
        verdict.fail(f"delivered bits cannot be compared ({error})")
        return 0, None, None
    bits = run.bits_of(part.words)
    segments = len(run.delivered_segments(part))
    verdict.expect(errors == 0, f"{errors} bit errors in {checked} bits compared")
    verdict.expect(len(bits) == sent, f"{len(bits)} bits delivered for {sent} sent")
    verdict.expect(segments == 1, f"{segments} delivered segments for one burst")
    verdict.expect(wake <= WAKE_LIMIT, f"the first error-free word came {wake} word clocks after the burst, "
                                       f"over {WAKE_LIMIT}")
    # every delivered bit against the sent one from the first, which the wake rule does not ask for
    strict = sum(got != wanted for got, wanted in zip(bits, piece.payload)) + abs(len(bits) - sent)
    return checked, wake, strict


def judge_no_calibration(verdict, outcome, payload, first_ui, ppm, ui):
    """Checks of a run whose host turns calibration off straight after reset on a quiet line: the
    states skip calibration, no word is flagged valid and no count moves before the burst, and the
    burst wakes the lane as a first burst; return the words flagged valid before the burst, the
    bits compared, the wake and the bits wrong from the first."""
    path = state_path(outcome)
    verdict.expect(path[:4] == [RESET, START, ACQUIRE, IDLE],
                   f"states went {' '.join(map(str, path[:8]))}, not 0 1 4 6")
    verdict.expect(calibration(outcome) is None, "calibration ran although the host turned it off")
    early = expect_quiet_before(verdict, outcome, burst_arrival(first_ui, ui), "the burst left")
    piece = Piece("no_calibration", "full", ui, BOOST_RESET, payload, first_ui=first_ui)
    checked, wake, strict = expect_woken(verdict, outcome, piece, ppm, ui)
    return len(early), checked, wake, strict


def judge_rate_change(verdicts, outcome, plan, ppm, grid_ui):
    """Checks of every piece of the rate-change run, one verdict a piece; return the bits compared and
    the wake of each."""
    _, reads = rate_change_accesses(plan)
    logged = {}
    if verdicts[0].expect(len(outcome.reads) == len(reads), f"{len(outcome.reads)} reads logged for {len(reads)} made"):
        for read, (_, sample) in zip(reads, outcome.reads):
            if verdicts[0].expect(sample["address"] == read[1], f"the read of 0x{read[1]:X} at word clock {read[0]} "
                                                                f"went to 0x{sample['address']:X}"):
                logged[read] = sample
    for index in range(len(plan) - 1):
        sample = logged.get((plan[index + 1].clock - 2, 2))
        if sample is not None:
            logged[("end", index)] = sample
    if plan:
        logged[("end", len(plan) - 1)] = outcome.figures
    results, codes = [], None
    for index, (verdict, piece) in enumerate(zip(verdicts, plan)):
        bits, wake, strict, found = judge_rate_piece(verdict, outcome, piece, index, ppm, grid_ui, logged, codes)
        results.append((bits, wake, strict))
        codes = codes or found
    return results


# CASES
@dataclass
class Bench:
    folder: Path
    params: dict
    offsets: list
    ctle1_offset: float
    verdicts: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    cal_fail_cases: int = 0

    @property
    def ui(self):
        return self.params["ui_s"]

    def simulate(self, name, levels, ppm, **options):
        options.setdefault("jitter_seed", 1)
        options.setdefault("noise_seed", 1)
        offsets = options.pop("offsets", self.offsets)
        ctle1_offset = options.pop("ctle1_offset", self.ctle1_offset)
        stop_s = options.pop("stop_s", run.TX_DELAY_S + len(levels) * self.ui)
        outcome = run.simulate(self.folder, name, self.params, levels, ppm, run.TX_DELAY_S, stop_s, offsets,
                               ctle1_offset, **options)
        self.figures[f"cpu_s_{name}"] = round(outcome.cpu_s, 2)
        return outcome

    def verdict(self, case):
        verdict = Verdict(case)
        self.verdicts.append(verdict)
        return verdict


def case_power_up(bench):
    # the line runs from power-up, so that the hold has something to hold back
    payload, _ = run.payload_chunk(tx.prbs7(4000, state=0x11), 0, 2500)
    levels, _ = run.line_of_bursts([payload], [0], lead_ui=0)
    ppm = 3000
    outcome = bench.simulate("power_up", levels, ppm, master_count=2, reset_release_s=13.91e-9, jitter_seed=3,
                             noise_seed=4)
    judge_power_up(bench.verdict("power_up"), outcome, ppm, bench.ui)


def case_quiet_calibration(bench):
    payload, _ = run.payload_chunk(tx.prbs7(4000, state=0x2D), 0, 3000)
    levels, starts = run.line_of_bursts([payload], [0], lead_ui=2500)
    perfect = [run.systematic_offset(bench.params)] * run.PHASES
    outcome = bench.simulate("quiet_calibration", levels, 0, offsets=perfect, ctle1_offset=0.0, rj_rms_ui=0.0)
    checked = judge_quiet_calibration(bench.verdict("quiet_calibration"), outcome, payload, starts[0], bench.ui)
    bench.figures["bits_quiet_calibration"] = checked


def case_bursts(bench):
    stream = tx.prbs7(6000, state=0x4B)
    payloads, gaps, start = [], [], 0
    for burst in range(9):
        payload, start = run.payload_chunk(stream, start, 1000 if burst == 0 else 150 + 19 * burst)
        payloads.append(payload)
        gaps.append(0 if burst == 0 else 29 + 21 * burst)
    levels, starts = run.line_of_bursts(payloads, gaps, lead_ui=LEAD_UI)
    ppm = 6000
    outcome = bench.simulate("bursts", levels, ppm, rj_rms_ui=0.01, jitter_seed=5, noise_seed=6)
    checked, wakes = judge_bursts(bench.verdict("bursts"), outcome, payloads, starts, ppm, bench.ui)
    bench.figures["bits_bursts"] = checked
    if wakes:
        bench.figures["wake_word_clocks"] = max(wakes)


def case_offsets(bench):
    payload, _ = run.payload_chunk(tx.prbs7(OFFSET_BITS + 64, state=0x5A), 0, OFFSET_BITS)
    levels, starts = run.line_of_bursts([payload], [0], lead_ui=LEAD_UI)
    burst_ui = len(tx.burst(payload))
    for label, ppm, seed in (("p6000", 6000, 41), ("m6000", -6000, 42)):
        outcome = bench.simulate(f"offset_{label}", levels, ppm, rj_rms_ui=0.01, jitter_seed=seed, noise_seed=seed + 10)
        checked = judge_offset(bench.verdict(f"offset_{label}"), outcome, payload, starts[0], burst_ui, ppm, bench.ui)
        bench.figures[f"bits_{label}"] = checked
        bench.figures[f"wraps_forward_{label}"] = outcome.figures["wraps_forward"]
        bench.figures[f"wraps_backward_{label}"] = outcome.figures["wraps_backward"]


def case_cal_fail(bench):
    payload, _ = run.payload_chunk(tx.prbs7(CAL_FAIL_BITS + 64, state=0x33), 0, CAL_FAIL_BITS)
    levels, starts = run.line_of_bursts([payload], [0], lead_ui=LEAD_UI)
    for name, phase, offset_v in CAL_FAIL_CASES:
        offsets = list(bench.offsets)
        offsets[phase] = run.systematic_offset(bench.params) + offset_v
        flagged = []
        for label, ppm, seed in (("p6000", 6000, 61), ("m6000", -6000, 62)):
            outcome = bench.simulate(f"{name}_{label}", levels, ppm, offsets=offsets, rj_rms_ui=0.01,
                                     jitter_seed=seed + phase, noise_seed=seed + 10 + phase, log_picks=True)
            right, checked = judge_cal_fail(bench.verdict(f"{name}_{label}"), outcome, payload, starts[0], ppm, phase,
                                            offset_v, bench.ui)
            flagged.append(right)
            bench.figures[f"bits_{name}_{label}"] = checked
        bench.cal_fail_cases += all(flagged)


def case_registers(bench):
    ppm = 6000
    stream = tx.prbs7(6000, state=0x47)
    first, start = run.payload_chunk(stream, 0, 2000)
    second, _ = run.payload_chunk(stream, start, 2000)
    gap_ui = 1500
    levels, starts = run.line_of_bursts([first, second], [0, gap_ui], lead_ui=LEAD_UI)
    word_ui = 8 / (1 + 1e-6 * ppm)
    first_clock = int(starts[0] / word_ui)
    gap_clock = int((starts[0] + len(tx.burst(first))) / word_ui) + 40
    second_clock = int(starts[1] / word_ui)
    plan = register_plan(first_clock, gap_clock, second_clock)
    outcome = bench.simulate("registers", levels, ppm, rj_rms_ui=0.01, jitter_seed=7, noise_seed=8,
                             register_writes=[(a.clock, a.address, a.data) for a in plan if a.data is not None],
                             register_reads=[(a.clock, a.address) for a in plan if a.data is None])
    verdict = bench.verdict("registers")
    judge_registers(verdict, outcome, plan)
    request = next(index for index, access in enumerate(plan) if access.data == 0x17)
    before = [read for read in plan[:request] if read.data is None]
    if verdict.expect(len(outcome.reads) >= len(before), "the recalibration request cannot be placed in time"):
        judge_recalibration(verdict, outcome, outcome.reads[len(before) - 1][0])
    bench.figures["bits_registers"] = expect_delivered(verdict, outcome, [first, second])
    bench.figures["register_reads"] = len(outcome.reads)


def rate_change_plan(grid_ui, pieces=RATE_PIECES):
    """Line levels and pieces of a run from power-up through the given rates, each piece under its own reset."""
    levels, level, plan = [], 0, []
    for index, (label, rate, bits, state) in enumerate(pieces):
        clock_ui = rates.ui(rate)
        hold = round(clock_ui / grid_ui)
        if abs(hold * grid_ui - clock_ui) > 1e-6 * clock_ui or (index == 0 and hold != 1):
            raise BenchError(f"the {rate} rate does not fit the line's grid of {grid_ui} s from power-up")
        payload, _ = run.payload_chunk(tx.prbs7(bits + 64, state=state), 0, bits)
        piece = Piece(label, rate, clock_ui, rates.boost_code(rate), payload)
        quiet = 0
        if index:
            piece.assert_s = run.TX_DELAY_S + len(levels) * grid_ui
            piece.change_s = piece.assert_s + CHANGE_DELAY_S
            piece.release_s = piece.change_s + RELEASE_DELAY_S
            plan[-1].end_s = piece.assert_s
            quiet = math.ceil((piece.release_s - piece.assert_s) / grid_ui)

        # The transmitter holds the line at its last level, as in idle, through the reset and
        # its own change of rate.
        levels += [level] * (quiet + LEAD_UI * hold)

        # A slower NRZ line is the line of the parameter file with each level held for hold UIs,
        # because the channel and the CTLE are linear and the edges are the same.
        burst = tx.burst(payload, level=level)
        piece.first_ui, piece.burst_ui = len(levels), len(burst)
        levels += [value for value in burst for _ in range(hold)]
        level = burst[-1]
        levels += [level] * (RATE_TAIL_UI * hold)
        plan.append(piece)
    plan[-1].end_s = run.TX_DELAY_S + len(levels) * grid_ui
    return levels, plan


def case_rate_change(bench):
    levels, plan = rate_change_plan(bench.ui)
    timing = {"rj_rms_ui": 0.01, "reset_pulses": [(piece.assert_s, piece.release_s) for piece in plan[1:]],
              "rate_changes": [(piece.change_s, piece.clock_ui) for piece in plan[1:]]}

    # The logic's word clock stops in reset, so the count at each release, from which the host
    # places its accesses, is taken from a run that stops there. The count depends on the clocks
    # and rst_n alone.
    probe = bench.simulate("rate_change_probe", levels, RATE_PPM, stop_s=plan[-1].release_s + 1e-9, **timing)
    for index, piece in enumerate(plan[1:], 1):
        piece.clock = probe.figures.get(f"word_clocks_at_release_{index}")
        if piece.clock is None:
            raise BenchError(f"the model printed no word clock count at release {index}")

    writes, reads = rate_change_accesses(plan)
    outcome = bench.simulate("rate_change", levels, RATE_PPM, jitter_seed=9, noise_seed=10, register_writes=writes,
                             register_reads=reads, **timing)
    verdicts = [bench.verdict(f"rate_change_{piece.label}") for piece in plan]
    results = judge_rate_change(verdicts, outcome, plan, RATE_PPM, bench.ui)
    for piece, (bits, wake, strict) in zip(plan, results):
        bench.figures[f"bits_rate_change_{piece.label}"] = bits
        if wake is not None:
            bench.figures[f"wake_rate_change_{piece.label}"] = wake
        if strict is not None:
            bench.figures[f"first_bits_wrong_rate_change_{piece.label}"] = strict


def case_no_calibration(bench):
    """The host turns calibration off in the first word clocks after reset, as one that sets its own
    trims does, and the line stays quiet at either level until one burst."""
    early_total = 0
    for label, level, ppm, clock, release_s, seed in NO_CAL_CASES:
        payload, _ = run.payload_chunk(tx.prbs7(NO_CAL_BITS + 64, state=seed), 0, NO_CAL_BITS)
        levels, _ = run.line_of_bursts([payload], [0], lead_ui=NO_CAL_LEAD_UI, level=level)
        outcome = bench.simulate(label, levels, ppm, rj_rms_ui=0.01, jitter_seed=seed, noise_seed=seed + 10,
                                 reset_release_s=release_s, register_writes=[(clock, 0, NO_CAL_CONTROL)])
        early, checked, wake, strict = judge_no_calibration(bench.verdict(label), outcome, payload, NO_CAL_LEAD_UI,
                                                            ppm, bench.ui)
        early_total += early
        bench.figures[f"bits_{label}"] = checked
        if wake is not None:
            bench.figures[f"wake_{label}"] = wake
        if strict is not None:
            bench.figures[f"first_bits_wrong_{label}"] = strict
    bench.figures["words_before_burst_no_calibration"] = early_total


# MAIN
def cpu_now():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def logic_bench(folder, params_path=PARAMS):
    """Run the reset test and every case; return the bench with its verdicts and figures."""
    start = cpu_now()
    folder = Path(folder).resolve()
    unknown = reset_test(folder / "reset")
    reset_cpu = cpu_now() - start
    params = run.load_params(params_path)
    build_cpu = run.ensure_build(folder / "model")
    offsets, ctle1_offset = run.draw_offsets(params)
    bench = Bench(folder / "model", params, offsets, ctle1_offset)
    for case in (case_power_up, case_quiet_calibration, case_bursts, case_offsets, case_cal_fail, case_registers,
                 case_rate_change, case_no_calibration):
        case(bench)
    failed = [text for verdict in bench.verdicts for text in verdict.failed]
    bench.figures = {
        "failures": len(failed),
        "unknown_outputs": unknown,
        "cal_fail_cases": bench.cal_fail_cases,
        "checks": sum(verdict.checks for verdict in bench.verdicts),
        **bench.figures,
        "cpu_s_reset_test": round(reset_cpu, 1),
        "cpu_s_build": round(build_cpu, 1),
        "cpu_s": round(cpu_now() - start, 1),
    }
    return bench, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking logic bench around the lane model.")
    parser.add_argument("folder", nargs="?", help="run folder, used when SIGNOFF_DIR is not set")
    parser.add_argument("--params", default=str(PARAMS), help="parameter file of the model")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or args.folder
    if not folder:
        parser.error("give a run folder or set SIGNOFF_DIR")
    bench, failed = logic_bench(folder, args.params)
    # A failed check is a sentence, never a figure line.
    for text in failed:
        print("FAILED " + text.replace("=", " is "))
    for name, value in bench.figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, run.ModelError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
