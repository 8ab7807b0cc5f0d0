"""Largest gate voltage across any lv device outside ring S, in DC and then AC stress."""

import argparse
import os
import sys
from pathlib import Path

from berga import measure, netlist, sim

CORE = "xdut.xmacro.xcore."
RING_S = CORE + "xring_s."
# The extracted core is flat, so its ring S devices are known by a drain or source on a ring S net.
RING_S_FLAT = CORE + "xring_s_"
RING_S_OUTPUTS = {CORE + name for name in ("tap_s", "out_s", "outb_s", "outq_s", "outqb_s")}
LV = ("sg13_lv_nmos", "sg13_lv_pmos")

# DC stress from 5 ns, AC stress from 250 ns. Each mode is judged once it has settled, from 30 ns and
# from 280 ns, because every CMOS node overshoots its rail by some tens of mV for a few ps at a mode
# change, and the limit stands for the voltage held through a stress period.
MODES = """
.param t_en=5n t_meas=0.5 t_ac=250n
vsettled settled 0 pwl(0 0 30n 0 30.1n 1 245n 1 245.1n 0 280n 0 280.1n 1)
"""
FROM, STOP = 30e-9, 450e-9


def node(name):
    return "0" if name == "0" else f"v({name})"


def in_ring_s(path, drain, source):
    """Whether a device belongs to ring S, by its place in the schematic or by its nets in the extracted core."""
    if path.startswith(RING_S):
        return True
    on_ring = any(node.startswith(RING_S_FLAT) or node in RING_S_OUTPUTS for node in (drain, source))
    return path.startswith(CORE) and on_ring


def pairs(devices):
    """The gate-to-source and gate-to-drain node pairs of every lv device outside ring S, each once, with a device of each."""
    found = {}
    for path, kind, drain, gate, source, _ in devices:
        if kind not in LV or in_ring_s(path, drain, source):
            continue
        for other in (source, drain):
            if other != gate:
                found.setdefault(tuple(sorted((gate, other))), path)
    if not found:
        raise measure.MeasureError("the deck holds no lv device outside ring S")
    return found


def measures(found):
    """A watching source and a .meas line a node pair, named ox0, ox1 and on, in the order of the pairs.

    ngspice takes at most 99 par() expressions, so each difference is a behavioural source of its own.
    The sources only observe and load nothing.
    """
    lines = []
    for index, (first, second) in enumerate(found):
        difference = node(first) if second == "0" else node(second) if first == "0" else f"{node(first)}-{node(second)}"
        lines.append(f"box{index} ox{index}_watch 0 v=abs({difference})*v(settled)")
        lines.append(f".meas tran ox{index} max v(ox{index}_watch) from={FROM:g} to={STOP:g}")
    return lines


def worst(found, values):
    """The largest voltage of all pairs and a device that sees it; every pair must have a value."""
    results = []
    for index, (pair, path) in enumerate(found.items()):
        name = f"ox{index}"
        if name not in values:
            raise measure.MeasureError(f"no value for {name} ({pair[0]} against {pair[1]})")
        results.append((values[name], path, pair))
    return max(results)


def run(folder, header, netlist_path):
    folder = Path(folder)
    stimulus = (sim.ROOT / "bench/beat_stimulus.sp").read_text() + MODES
    extra = (sim.ROOT / "bench/trim_code.sp").read_text()
    control = "\n".join([".control", f"tran 20p {STOP:g} 0 50p uic", ".endc"])
    deck = sim.macro_deck(folder, "BERGA oxide: lv gates in DC and AC stress", stimulus, control, header, netlist_path, extra)
    found = pairs(netlist.devices(netlist.read_deck(deck)))
    text = deck.read_text().replace("\n.control\n", "\n" + "\n".join(measures(found)) + "\n.control\n", 1)
    deck.write_text(text)
    print(f"running {len(found)} node pairs of lv devices outside ring S", flush=True)
    return found, sim.values(sim.run_batch(deck, folder / "oxide.log"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/oxide)")
    arguments = parser.parse_args(argv)
    if "SIGNOFF_VDD" not in os.environ:
        print("Error: oxide: SIGNOFF_VDD is not set")
        return 1
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build/oxide")
    try:
        found, values = run(folder, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))
        volts, path, pair = worst(found, values)
    except (sim.SimulationError, measure.MeasureError, netlist.NetlistError) as error:
        print(f"Error: oxide: {error}")
        return 1
    print(f"worst device {path}, between {pair[0]} and {pair[1]}")
    print(f"lv_gate_max_v = {volts:.6g}")
    print(f"lv_pairs = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
