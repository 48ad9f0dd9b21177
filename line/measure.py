"""Lane measurements: demux words at clock edges, bit comparison, eye height and energy."""

import numpy as np


class MeasureError(Exception):
    pass


# EDGES
def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError("crossings need equal time and wave arrays of two points or more")
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_words(time, clock, bits, vdd, settled=0.0, margin=0.2):
    """Sample the demux outputs at every falling edge of clock.

    bits is a list of waves, bit i of each word. From the time settled on, a
    level within margin * vdd of mid-rail at an edge is neither 0 nor 1 and ends
    the measurement; before it the outputs are still starting up and are only
    compared with mid-rail.
    """
    if not bits:
        raise MeasureError("no demux outputs given")
    edges = crossings(time, clock, vdd / 2, rising=False)
    if edges.size == 0:
        raise MeasureError("the word clock never falls")

    words = []
    for edge in edges:
        word = 0
        for position, wave in enumerate(bits):
            level = np.interp(edge, time, wave)
            if edge >= settled and abs(level - vdd / 2) < margin * vdd:
                raise MeasureError(
                    f"demux bit {position} at {level:.3f} V at {edge * 1e9:.3f} ns is not a logic level")
            if level > vdd / 2:
                word |= 1 << position
        words.append(word)
    return edges, words


# BIT COMPARISON
def compare_in_order(delivered, sent, lock_bits=16, whole=False):
    """Compare delivered bits with the sent ones in order from the first lock.

    The first lock is the first delivered position whose next lock_bits bits
    equal the sent sequence at some offset; the earliest such offset is taken.
    From there every delivered bit is held against the next sent bit with no
    realignment, so a lost or repeated bit shows as errors. With whole, every
    sent bit reached the receiver, so sent bits after the lock that were never
    delivered are errors too. Returns (errors, bits_checked, delivered index of
    lock, sent index of lock).
    """
    delivered = [int(bit) for bit in delivered]
    sent = [int(bit) for bit in sent]
    for bit in delivered + sent:
        if bit not in (0, 1):
            raise MeasureError(f"bit value {bit} is not 0 or 1")
    if len(delivered) < lock_bits or len(sent) < lock_bits:
        raise MeasureError("too few bits to find a lock")

    sent_text = "".join(map(str, sent))
    delivered_text = "".join(map(str, delivered))
    for start in range(len(delivered) - lock_bits + 1):
        offset = sent_text.find(delivered_text[start:start + lock_bits])
        if offset >= 0:
            break
    else:
        raise MeasureError("delivered bits never match the sent sequence")

    count = min(len(delivered) - start, len(sent) - offset)
    errors = sum(delivered[start + index] != sent[offset + index] for index in range(count))
    errors += max(0, len(delivered) - start - count)
    if whole:
        errors += len(sent) - offset - count
    return errors, count, start, offset


# EYE
def eye_height(time, wave, levels, ui, first_edge, steps=100):
    """Inner eye height at the best phase of the UI, with bit labels from the line.

    levels[n] is the line level (0 or 1) of UI n, which starts at
    first_edge + n * ui at the measured node. At each of steps phases the eye is
    the lowest sample of a 1 less the highest sample of a 0, and the best phase
    is returned as (height, phase in UI). A closed eye gives a negative height.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    levels = np.asarray(levels)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError("eye needs equal time and wave arrays")
    if not np.isin(levels, (0, 1)).all():
        raise MeasureError("line levels must be 0 or 1")
    starts = first_edge + ui * np.arange(levels.size)
    inside = (starts >= time[0]) & (starts + ui <= time[-1])
    if inside.sum() < 8 or levels[inside].min() == levels[inside].max():
        raise MeasureError("eye needs at least 8 UIs of both levels inside the wave")

    best = (-np.inf, 0.0)
    for phase in (np.arange(steps) + 0.5) / steps:
        samples = np.interp(starts[inside] + phase * ui, time, wave)
        ones = samples[levels[inside] == 1]
        zeros = samples[levels[inside] == 0]
        height = ones.min() - zeros.max()
        if height > best[0]:
            best = (height, phase)
    return best


def align_levels(time, wave, levels, ui, start, search, step=5e-12):
    """Delay of the line levels at the measured node, by best correlation.

    levels start at time start at the transmitter; the delay is searched over
    0 to search seconds.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    signs = 2.0 * np.asarray(levels, dtype=float) - 1.0
    middles = start + ui * (np.arange(signs.size) + 0.5)
    delays = np.arange(0.0, search, step)
    scores = np.full(delays.size, -np.inf)
    for index, delay in enumerate(delays):
        points = middles + delay
        keep = (points >= time[0]) & (points <= time[-1])
        if keep.sum() >= 8:
            scores[index] = np.mean(np.interp(points[keep], time, wave) * signs[keep])
    if not np.isfinite(scores).any():
        raise MeasureError("no delay puts the line levels inside the wave")

    # a flat-topped wave gives a plateau of equal scores, so take its middle
    peak = int(np.argmax(scores))
    near = scores >= scores[peak] - 1e-9 * abs(scores[peak])
    low = high = peak
    while low > 0 and near[low - 1]:
        low -= 1
    while high < delays.size - 1 and near[high + 1]:
        high += 1
    return 0.5 * (delays[low] + delays[high])


# ENERGY
def energy_per_bit(time, supplies, start, stop, bit_rate):
    """Energy per bit in joules from supply sources over [start, stop].

    supplies is a list of (volts, branch current) with ngspice's sign, in which
    a source that delivers power shows a negative current.
    """
    time = np.asarray(time, dtype=float)
    if not supplies:
        raise MeasureError("no supplies given")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("energy window lies outside the simulation")

    power = 0.0
    for volts, current in supplies:
        grid = np.linspace(start, stop, 20001)
        mean = np.mean(np.interp(grid, time, np.asarray(current, dtype=float)))
        if mean >= 0:
            raise MeasureError(f"a supply at {volts} V absorbs power ({mean:.3e} A): sign or net is wrong")
        power += volts * -mean
    return power / bit_rate


def delivered_power(time, volts, current, start, stop):
    """Mean power in W that a source of voltage volts delivers over [start, stop].

    current is the branch current out of the source's node into its load, so a source that
    delivers power gives a positive mean of volts * current.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time.shape != volts.shape or time.shape != current.shape:
        raise MeasureError("power needs equal time, voltage and current arrays")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("power window lies outside the simulation")
    grid = np.linspace(start, stop, 200001)
    power = float(np.mean(np.interp(grid, time, volts) * np.interp(grid, time, current)))
    if power <= 0:
        raise MeasureError(f"a source delivers {power:.3e} W, no power: sign or net is wrong")
    return power
