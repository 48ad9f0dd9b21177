from numbers import Integral

import numpy as np


def _check_bits(bits):
    bits = list(bits)
    for bit in bits:
        if bit not in (0, 1) or isinstance(bit, float):
            raise ValueError(f"not a bit: {bit!r}")
    return [int(bit) for bit in bits]


# CODING
def prbs7(count, state=0x7F):
    """PRBS7 bits, x^7 + x^6 + 1: each new bit is b7 xor b6, shifted in at b1 and sent."""
    if not isinstance(state, Integral) or not 0 < state < 0x80:
        raise ValueError(f"PRBS7 state must be a nonzero 7-bit integer, not {state!r}")
    if not isinstance(count, Integral) or count < 0:
        raise ValueError(f"bad bit count {count!r}")
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def stuff(bits):
    """Insert a 0 after every four consecutive 1s; return the stream and the stuffed positions in it."""
    stuffed, positions, run = [], [], 0
    for bit in _check_bits(bits):
        stuffed.append(bit)
        run = run + 1 if bit else 0
        if run == 4:
            positions.append(len(stuffed))
            stuffed.append(0)
            run = 0
    return stuffed, positions


def nrzi(bits, level=0):
    """Line levels after each bit, starting from level: a 0 toggles the line and a 1 holds it."""
    if level not in (0, 1):
        raise ValueError(f"bad line level {level!r}")
    levels = []
    for bit in _check_bits(bits):
        level ^= 1 - bit
        levels.append(level)
    return levels


def burst(payload, idle_before=0, idle_after=0, level=0):
    """Line levels of one burst: stuffed, closed by a 0, NRZI coded, with static idle UIs around it."""
    if idle_before < 0 or idle_after < 0:
        raise ValueError("idle lengths must not be negative")
    stuffed, _ = stuff(payload)
    if not stuffed or stuffed[-1] != 0:
        stuffed.append(0)
    levels = nrzi(stuffed, level)
    return [level] * idle_before + levels + [levels[-1]] * idle_after


# SPICE SOURCES
def _number(x):
    return f"{x:.12g}"


def _pwl(name, plus, minus, points):
    lines = [f"{name} {plus} {minus} pwl("]
    for k in range(0, len(points), 4):
        lines.append("+ " + " ".join(f"{_number(t)} {_number(v)}" for t, v in points[k:k + 4]))
    lines.append("+ )")
    return lines


def pwl_lines(levels, ui=1e-9, delay=0.0, vcm=0.9, swing_open=1.6, edge_10_90=50e-12,
              nodes=("txp", "txn"), names=("vtxp", "vtxn")):
    """Differential PWL transmitter behind 50 ohm a leg.

    The ramp into bit n starts at delay + n * ui and lasts edge_10_90 / 0.8. The line holds
    levels[0] from time 0. Each source drives an internal node <node>_src.
    """
    levels = _check_bits(levels)
    ramp = edge_10_90 / 0.8
    if not levels:
        raise ValueError("no levels")
    if delay < 0 or not 0 < ramp < ui:
        raise ValueError("need delay >= 0 and 0 < ramp < ui")
    points = {"p": [], "n": []}
    for sign, leg in ((1, "p"), (-1, "n")):
        volt = lambda level: vcm + sign * (swing_open / 4) * (2 * level - 1)
        points[leg].append((0.0, volt(levels[0])))
        for n in range(1, len(levels)):
            if levels[n] != levels[n - 1]:
                start = delay + n * ui
                points[leg] += [(start, volt(levels[n - 1])), (start + ramp, volt(levels[n]))]
    for leg in points:
        points[leg].append((delay + len(levels) * ui, points[leg][-1][1]))
    if len(names) != 2 or not all(name[:1].lower() == "v" for name in names):
        raise ValueError(f"source names must start with v: {names!r}")
    lines = []
    for leg, node, name in zip(("p", "n"), nodes, names):
        lines += _pwl(name, f"{node}_src", "0", points[leg])
        lines.append(f"r{name[1:]} {node}_src {node} 50")
    return lines


def clock_lines(ppm, vdd_param="{vdd}", nodes=tuple(f"ck{k}" for k in range(7)), freq=1e9,
                edge_10_90=50e-12, delay0=0.0):
    """Seven rail-to-rail clock phases behind 50 ohm, phase k delayed k/7 of a period after delay0.

    Each edge's 50 % point lies half a ramp (edge_10_90 / 0.8) after its nominal start, as a
    PULSE source would put it.
    """
    if len(nodes) != 7:
        raise ValueError("seven clock nodes are needed")
    period = 1 / (freq * (1 + ppm * 1e-6))
    ramp = edge_10_90 / 0.8
    if not 0 < ramp < period / 2:
        raise ValueError("edges too slow for the period")

    # A tanh of a sine gives the 10-90 % edge with no breakpoints. PULSE sources put
    # four breakpoints a period on each phase, which doubled the lane's time points.
    omega = 2 * np.pi / period
    sharpness = 2 * np.arctanh(0.8) / (omega * edge_10_90)
    lines = []
    for k, node in enumerate(nodes):
        centre = delay0 + k * period / 7 + ramp / 2
        lines.append(f"b{node} {node}_src 0 v = {vdd_param}*0.5*(1+tanh({_number(sharpness)}"
                     f"*sin({_number(omega)}*(time-{_number(centre)}))))")
        lines.append(f"r{node} {node}_src {node} 50")
    return lines
