"""Wire capacitance of every net in an extracted netlist, for the schematic's wire estimates.

    python3 bench/net_caps.py build/extracted/demux.spice [--ground vss] [--partners 3]

A net's figure is every capacitor that touches it: to ground and each coupling, counted whole on
both of its nets, as a wire estimate to ground must carry it when its neighbour moves against it.
"""

import argparse
import re
import sys
from collections import defaultdict

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def value(text):
    """A SPICE number in farads: 1.5f, 2e-15, 3.1e-16F."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        raise ValueError(f"not a capacitance: {text!r}")
    key = suffix[:1]
    if key not in SCALE:
        raise ValueError(f"unknown unit in {text!r}")
    return float(match.group(1)) * SCALE[key]


def read(path):
    """Capacitors of a flat extracted netlist as (net, net, farads)."""
    caps = []
    with open(path) as handle:
        lines = handle.read().splitlines()
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise ValueError(f"{path}:{number}: capacitor without a value: {line!r}")
        caps.append((fields[1], fields[2], value(fields[3])))
    if not caps:
        raise ValueError(f"{path}: no capacitors, so no extraction to read")
    return caps


def per_net(caps, ground=("vss", "0")):
    """Each net's total, its part to ground and its coupling partners, in farads."""
    total = defaultdict(float)
    to_ground = defaultdict(float)
    partners = defaultdict(lambda: defaultdict(float))
    for a, b, farads in caps:
        if a == b:
            continue
        for net, other in ((a, b), (b, a)):
            if net in ground:
                continue
            total[net] += farads
            if other in ground:
                to_ground[net] += farads
            else:
                partners[net][other] += farads
    return total, to_ground, partners


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--ground", default="vss,0", help="nets taken as ground, comma separated")
    parser.add_argument("--partners", type=int, default=3, help="largest couplings listed a net")
    args = parser.parse_args(argv)
    caps = read(args.netlist)
    total, to_ground, partners = per_net(caps, tuple(args.ground.split(",")))
    print(f"{'net':<16} {'total fF':>9} {'ground fF':>10}  largest couplings fF")
    for net in sorted(total, key=lambda n: -total[n]):
        top = sorted(partners[net].items(), key=lambda item: -item[1])[:args.partners]
        listed = ", ".join(f"{other} {farads * 1e15:.2f}" for other, farads in top)
        print(f"{net:<16} {total[net] * 1e15:9.2f} {to_ground[net] * 1e15:10.2f}  {listed}")
    wiring = sum(farads for _, _, farads in caps)
    print(f"wiring_fF = {wiring * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
