#!/usr/bin/env python3
import argparse
import json
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from line import measure, rates, tx  # noqa: E402
from model import run  # noqa: E402

OFFSETS_PPM = [10000, 12000, 14000, 15000, 16000, 17000, 17500, 18000, 20000, 24000]
SEEDS = {1: (23, 33), -1: (24, 34)}   # jitter and noise, those of the bench's runs at +10000 and -10000 ppm
PAYLOAD_STATE = 0x5A
LOCK_BITS = 16
WINDOW_BITS = 64
SLIP_LIMIT = 16            # mismatches in a window beyond which it holds a slip, not bit errors
REACH_BITS = 3             # largest slip searched, either way
CONFIRM_BITS = 256         # bits a new alignment must hold to be taken
CHUNK_BITS = 1 << 14
RELOCK_BITS = 64           # exact match that ends a loss of lock
RELOCK_REACH_BITS = 512    # from where the bits were due
COUNT_FULL = 0xFFFF        # the logic's wrap counts saturate here
COLUMNS = ["ppm", "bits", "errors", "errors_realigned", "bits_lost", "bits_repeated", "bits_garbled", "wraps_forward",
           "wraps_backward", "drift_ui", "wraps_missing", "checker_errors", "late_decisions", "lock", "cpu_s"]


class SweepError(Exception):
    pass


# SLIPS
def _mismatches(delivered, sent, d, s, count):
    count = min(count, delivered.size - d, sent.size - s)
    if count <= 0 or d < 0 or s < 0:
        return np.zeros(0, dtype=bool)
    return delivered[d:d + count] != sent[s:s + count]


def _relock(delivered_text, sent_text, d, expected, length=RELOCK_BITS, reach=RELOCK_REACH_BITS):
    """First delivered index from d whose next length bits match the sent ones near the expected place.

    Returns that index and the sent index, the match nearest the expected one, or None.
    """
    for q in range(d, len(delivered_text) - length + 1):
        word = delivered_text[q:q + length]
        centre = expected + q - d
        low, high = max(0, centre - reach), centre + reach + length
        hits = []
        hit = sent_text.find(word, low, high)
        while hit >= 0:
            hits.append(hit)
            hit = sent_text.find(word, hit + 1, high)
        if hits:
            return q, min(hits, key=lambda place: abs(place - centre))
    return None


def realign(delivered, sent, lock_bits=LOCK_BITS, window=WINDOW_BITS, limit=SLIP_LIMIT, reach=REACH_BITS,
            confirm=CONFIRM_BITS):
    """Compare from the first lock, taking up each slip of up to reach bits as it comes.

    A window of more than limit mismatches marks a slip. The shift that the next confirm bits
    agree with best is taken, at the split inside the window that leaves the fewest mismatches.
    When no shift within reach holds, the lock is lost there. The comparison then resumes where
    RELOCK_BITS delivered bits match the sent ones again, near where they were due; the bits in
    between are counted as garbled, and the shift across them is not attributed, because PRBS7
    repeats every 127 bits. Indices are counted from the first lock, and lost_at is the first loss.
    """
    delivered_bits = [int(bit) for bit in delivered]
    sent_bits = [int(bit) for bit in sent]
    _, _, start, offset = measure.compare_in_order(delivered_bits, sent_bits, lock_bits)
    delivered = np.array(delivered_bits, dtype=np.int8)
    sent = np.array(sent_bits, dtype=np.int8)
    delivered_text = "".join(map(str, delivered_bits))
    sent_text = "".join(map(str, sent_bits))
    d, s = start, offset
    result = {"errors": 0, "lost": 0, "repeated": 0, "compared": 0, "relocks": 0, "garbled": 0, "lost_at": None,
              "relocked": True}

    while True:
        wrong = _mismatches(delivered, sent, d, s, CHUNK_BITS)
        if wrong.size < window:
            result["errors"] += int(wrong.sum())
            result["compared"] += wrong.size
            break
        sums = np.convolve(wrong.astype(np.int32), np.ones(window, dtype=np.int32), "valid")
        bad = np.flatnonzero(sums > limit)
        if bad.size == 0:
            if wrong.size < CHUNK_BITS:
                result["errors"] += int(wrong.sum())
                result["compared"] += wrong.size
                break
            advance = wrong.size - window + 1
            result["errors"] += int(wrong[:advance].sum())
            result["compared"] += advance
            d += advance
            s += advance
            continue
        first = int(bad[0])
        result["errors"] += int(wrong[:first].sum())
        result["compared"] += first

        # best shift over the bits after the window
        after = first + window
        scores = {}
        for shift in range(-reach, reach + 1):
            if shift:
                check = _mismatches(delivered, sent, d + after, s + after + shift, confirm)
                if check.size:
                    scores[shift] = check.mean()

        # too near the end to tell a slip from errors
        if min(delivered.size - d, sent.size - s) - after < RELOCK_BITS:
            result["errors"] += int(wrong[first:].sum())
            result["compared"] += wrong.size - first
            break

        # relock
        if not scores or min(scores.values()) > limit / window:
            found = _relock(delivered_text, sent_text, d + first, s + first)
            if (found is None or found[1] - found[0] != s - d) and result["lost_at"] is None:
                result["lost_at"] = d + first - start
            if found is None:
                result["garbled"] += delivered.size - d - first
                result["relocked"] = False
                break
            if found[1] - found[0] == s - d:
                # a burst of errors at the same alignment, not a loss of lock
                burst = _mismatches(delivered, sent, d + first, s + first, found[0] - d - first)
                result["errors"] += int(burst.sum())
                result["compared"] += burst.size
            else:
                result["relocks"] += 1
                result["garbled"] += found[0] - d - first
            d, s = found
            continue

        # split inside the window
        shift = min(scores, key=scores.get)
        old = wrong[first:after].astype(np.int32)
        new = _mismatches(delivered, sent, d + first, s + first + shift, window).astype(np.int32)
        costs = [old[:k].sum() + new[k:].sum() for k in range(new.size + 1)]
        split = int(np.argmin(costs))
        result["errors"] += int(old[:split].sum())
        result["compared"] += split
        d += first + split
        s += first + split + shift
        if shift > 0:
            result["lost"] += shift
        else:
            result["repeated"] -= shift

    return result


# ONE POINT
def drift_ui(line_ui, ppm):
    """Receiver UIs gained (positive ppm) or lost against the line over line_ui UIs of the burst."""
    return line_ui * ppm * 1e-6


def wraps_missing(drift, forward, backward):
    """Wraps the drift called for and the logic did not make, in its own direction; within 1 is normal."""
    return abs(drift) - (forward - backward if drift >= 0 else backward - forward)


def lock_verdict(segments, realigned):
    if segments > 1:
        return f"idle entered {segments - 1} times"
    if realigned["lost_at"] is None:
        return "kept"
    if not realigned["relocked"]:
        return f"lost at bit {realigned['lost_at']}, never relocked"
    count = realigned["relocks"]
    return f"{count} relock{'' if count == 1 else 's'} from bit {realigned['lost_at']}"


def point(build_folder, params, levels, payload, burst_ui, ppm, offsets, ctle1_offset):
    jitter_seed, noise_seed = SEEDS[1 if ppm > 0 else -1]
    ui = params["ui_s"]
    row = {"ppm": ppm, "jitter_seed": jitter_seed, "noise_seed": noise_seed,
           "drift_ui": round(drift_ui(burst_ui, ppm), 1)}
    label = f"{'p' if ppm > 0 else 'm'}{abs(ppm)}"
    try:
        outcome = run.simulate(build_folder, label, params, levels, ppm, run.TX_DELAY_S,
                               run.TX_DELAY_S + len(levels) * ui, offsets, ctle1_offset, jitter_seed=jitter_seed,
                               noise_seed=noise_seed, register_writes=run.boost_write(rates.boost_code("full")))
    except run.ModelError as error:
        row["failure"] = str(error).splitlines()[0]
        return row

    figures = outcome.figures
    row.update({
        "wraps_forward": figures["wraps_forward"],
        "wraps_backward": figures["wraps_backward"],
        "checker_bits": figures["prbs_bits"],
        "checker_errors": figures["prbs_errors"],
        "late_decisions": figures["late_decisions"],
        "wraps_missing": round(wraps_missing(row["drift_ui"], figures["wraps_forward"], figures["wraps_backward"]), 1),
        "cpu_s": round(outcome.cpu_s, 1),
    })
    if COUNT_FULL in (figures["wraps_forward"], figures["wraps_backward"]):
        row["note"] = "a wrap count saturated"
    try:
        row["errors"], row["bits"] = run.check_bits(outcome, [payload])
        realigned = realign(run.bits_of(outcome.words), payload)
    except (run.ModelError, measure.MeasureError):
        row["lock"] = "never locked"
        return row
    row.update({
        "errors_realigned": realigned["errors"],
        "bits_lost": realigned["lost"],
        "bits_repeated": realigned["repeated"],
        "relocks": realigned["relocks"],
        "bits_garbled": realigned["garbled"],
        "lock": lock_verdict(len(run.delivered_segments(outcome)), realigned),
    })
    return row


# SWEEP
def offsets_of(text):
    try:
        magnitudes = [int(item) for item in text.split(",") if item.strip()]
    except ValueError as error:
        raise SweepError(f"offsets must be whole ppm: {text}") from error
    if not magnitudes or any(value <= 0 for value in magnitudes):
        raise SweepError(f"offsets must be positive ppm: {text}")
    return [sign * value for sign in (1, -1) for value in magnitudes]


def sweep(params_path, folder, offsets, bits, jobs):
    params = run.load_params(params_path)
    folder = Path(folder).resolve()
    build_folder = folder / "model_build"
    build_cpu = run.ensure_build(build_folder)
    offsets_v, ctle1_offset = run.draw_offsets(params)

    stream = tx.prbs7(bits + run.LOCK_MARGIN_BITS + 64, state=PAYLOAD_STATE)
    payload, _ = run.payload_chunk(stream, 0, bits + run.LOCK_MARGIN_BITS)
    levels, starts = run.line_of_bursts([payload], [0])
    burst_ui = len(levels) - starts[0] - run.TAIL_UI

    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(point, build_folder, params, levels, payload, burst_ui, ppm, offsets_v, ctle1_offset)
                   for ppm in offsets]
        rows = [future.result() for future in futures]
    return {"corner": params.get("corner", "unknown"), "params": str(Path(params_path).resolve()),
            "payload_bits": len(payload), "burst_ui": burst_ui, "rj_rms_ui": params["clocks"]["rj_rms_ui"],
            "noise_rms_v": params["sampler"]["noise_rms_v"], "die_seed": run.DIE_SEED,
            "sources_sha256": run._digest(), "cpu_s_build": round(build_cpu, 1), "rows": rows}


def table(result):
    rows = [row for row in result["rows"] if "failure" not in row]
    cells = [COLUMNS] + [[str(row.get(name, "-")) for name in COLUMNS] for row in rows]
    widths = [max(len(line[index]) for line in cells) for index in range(len(COLUMNS))]
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in cells]
    lines = [line + (f"  {row['note']}" if "note" in row else "") for line, row in zip(lines, [{}] + rows)]
    lines += [f"{row['ppm']} ppm: run failed, {row['failure']}" for row in result["rows"] if "failure" in row]
    return "\n".join(lines)


def first_failures(rows):
    """Smallest offset of each sign with an error, a lost lock or a failed run; None where there is none."""
    bad = [row["ppm"] for row in rows
           if "failure" in row or row.get("errors", 0) > 0 or row.get("lock") != "kept"]
    return {"positive": min([ppm for ppm in bad if ppm > 0], default=None),
            "negative": max([ppm for ppm in bad if ppm < 0], default=None)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Frequency offset sweep of the model with the real logic.")
    parser.add_argument("params", help="params.json of the corner")
    parser.add_argument("folder", help="folder for the build, the runs and the results")
    parser.add_argument("--offsets", default=",".join(map(str, OFFSETS_PPM)),
                        help="offset magnitudes in ppm, each run at both signs")
    parser.add_argument("--bits", type=int, default=run.LONG_BITS, help="payload bits a point, before the lock margin")
    parser.add_argument("--jobs", type=int, default=3, help="runs at once")
    args = parser.parse_args(argv)
    if args.bits < 1000 or args.jobs < 1:
        raise SweepError("need --bits of 1000 or more and --jobs of 1 or more")

    started = time.time()
    result = sweep(args.params, args.folder, offsets_of(args.offsets), args.bits, args.jobs)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    result["wall_s"] = round(time.time() - started, 1)
    result["cpu_s"] = round(sum(item.ru_utime + item.ru_stime for item in usage), 1)
    result["first_failure_ppm"] = first_failures(result["rows"])

    folder = Path(args.folder)
    (folder / "results.json").write_text(json.dumps(result, indent=1) + "\n")
    text = table(result)
    (folder / "table.txt").write_text(text + "\n")
    print(f"corner {result['corner']}, {result['payload_bits']} payload bits a point, "
          f"{result['rj_rms_ui']} UI rms jitter, {1e3 * result['noise_rms_v']:.2f} mV rms sampler noise")
    print(text)
    print(f"first_failure_ppm = {result['first_failure_ppm']['positive']}, {result['first_failure_ppm']['negative']}")
    print(f"wall_s = {result['wall_s']}, cpu_s = {result['cpu_s']}")
    if any("failure" in row for row in result["rows"]):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (run.ModelError, SweepError) as error:
        print(f"sweep_ppm: {error}", file=sys.stderr)
        sys.exit(1)
