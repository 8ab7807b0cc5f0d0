"""Couplings between ring S and ring R in an extracted core."""

import argparse
import cmath
import math
import re
import sys
from pathlib import Path

from berga import measure

STAGES = 15
TAP = 7
# Each node is inverted and one stage late against the one before it: 180 degrees plus 360/30.
NODE_PHASE = math.radians(180 + 360 / (2 * STAGES))
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(word):
    """A SPICE number in farads, with or without a scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum])?f?", word.lower())
    if not match:
        raise measure.MeasureError(f"'{word}' is not a capacitance")
    number = float(match.group(1))
    suffix = match.group(2)
    if suffix == "meg":
        return number * 1e6
    return number * SCALE[suffix] if suffix else number


def ring(net):
    """'S' or 'R' for a net of ring S or ring R (rings, banks, outputs, supplies, enables), else None."""
    net = net.lower()
    for side in "sr":
        if net.startswith((f"xring_{side}_", f"xtrim_{side}_")) or net.endswith(f"_{side}"):
            return side.upper()
    return None


def node(net):
    """Stage number of a ring node net (xring_s_n3, tap_r as 7), else None."""
    net = net.lower()
    if net in ("tap_s", "tap_r"):
        return TAP
    match = re.fullmatch(r"xring_[sr]_n(\d+)", net)
    if match and int(match.group(1)) < STAGES:
        return int(match.group(1))
    return None


def capacitors(path):
    """Every (net, net, farads) of the two-terminal capacitors in a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such netlist")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise measure.MeasureError(f"{path}:{number}: capacitor without a value: '{line.strip()}'")
        try:
            found.append((words[1], words[2], value(words[3])))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{path}:{number}: {error}") from None
    if not found:
        raise measure.MeasureError(f"{path}: no capacitor in the netlist")
    return found


def between(found):
    """Couplings from a ring S net to a ring R net, each as (S net, R net, farads), pairs summed."""
    pairs = {}
    for first, second, farads in found:
        sides = ring(first), ring(second)
        if sides == ("R", "S"):
            first, second = second, first
        elif sides != ("S", "R"):
            continue
        key = first.lower(), second.lower()
        pairs[key] = pairs.get(key, 0.0) + farads
    return [(s, r, farads) for (s, r), farads in pairs.items()]


def coherent(pairs):
    """Magnitude of the node couplings summed with each pair's phase, in farads."""
    total = 0j
    for stressed, reference, farads in pairs:
        k_s, k_r = node(stressed), node(reference)
        if k_s is not None and k_r is not None:
            total += farads * cmath.exp(1j * NODE_PHASE * (k_r - k_s))
    return abs(total)


def figures(path):
    pairs = between(capacitors(path))
    nodes = [pair for pair in pairs if node(pair[0]) is not None and node(pair[1]) is not None]
    return {
        "pairs": sorted(pairs, key=lambda pair: -pair[2]),
        "total": sum(pair[2] for pair in pairs),
        "node_total": sum(pair[2] for pair in nodes),
        "coherent": coherent(nodes),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted core netlist")
    parser.add_argument("--top", type=int, default=20, help="couplings to list")
    arguments = parser.parse_args(argv)
    print(f"couplings between ring S and ring R in {arguments.netlist}", flush=True)
    try:
        result = figures(arguments.netlist)
    except measure.MeasureError as error:
        print(f"Error: couplings: {error}")
        return 1
    print("| Ring S net | Ring R net | fF |")
    print("|---|---|---|")
    for stressed, reference, farads in result["pairs"][:arguments.top]:
        print(f"| {stressed} | {reference} | {farads * 1e15:.3f} |")
    print(f"pairs = {len(result['pairs'])}")
    print(f"total_ff = {result['total'] * 1e15:.3f}")
    print(f"node_total_ff = {result['node_total'] * 1e15:.3f}")
    print(f"coherent_ff = {result['coherent'] * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
