"""Largest gate voltage across any lv device outside ring S in DC and AC stress, and VDD-domain gates left off a rail in DC stress."""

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
MOS = LV + ("sg13_hv_nmos", "sg13_hv_pmos")

# Both rings, by instance path in the schematic and by net in the extracted core. Their nodes sit on
# VVDD, which is 0 V or VSTR in stress, so only the gates that they drive count.
RINGS = (CORE + "xring_s.", CORE + "xring_r.")
RINGS_FLAT = (CORE + "xring_s_", CORE + "xring_r_")
RING_NETS = RING_S_OUTPUTS | {CORE + name for name in ("tap_r", "outb_r", "outq_r", "outqb_r")}

# Rails of the VDD domain and the levels that its gates may rest at. The header gates and the
# sense inputs are driven to VSTR by design, so VSTR counts as a rail.
VDD, VSTR = "vdd", "vstr"
SOURCES = ("0", VDD)
RAILS = ("0", VDD, VSTR)

# Gates held off the rails by design, each with its reason
HELD = {
    # A source follower holds bank S's switches a threshold below VDD, so that their lv oxide stays
    # under VDD while the plates dip below ground in AC stress.
    "xdut.xmacro.hold_s": "bank S hold, a threshold below VDD",
}

# Ring R's outputs, which CLOSE_R holds at VSS while VVDD_R is off
HELD_OUTPUTS = ("xdut.xmacro.out_r",) + tuple(CORE + name for name in ("outb_r", "outq_r", "outqb_r"))

# DC stress settles from 30 ns until AC stress starts at 250 ns.
DC_FROM, DC_STOP = 30e-9, 245e-9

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


def in_ring(path, drain, gate, source):
    """Whether a device belongs to either ring, by its place in the schematic or by its nets in the extracted core.

    A ring's output drivers have their gates on the ring's own nets and drive a port of the core.
    """
    if path.startswith(RINGS):
        return True
    on_ring = any(node.startswith(RINGS_FLAT) or node in RING_NETS for node in (drain, source))
    return path.startswith(CORE) and (on_ring or gate.startswith(RINGS_FLAT))


def vdd_gates(devices):
    """Gate nodes of every lv or hv device outside the rings with its source or drain on VDD or VSS, each with a device.

    The extracted core names either terminal the drain, so both are taken. Rails and the nodes held
    off the rails by design are left out.
    """
    found = {}
    for path, kind, drain, gate, source, _ in devices:
        if kind not in MOS or in_ring(path, drain, gate, source):
            continue
        if source in SOURCES or drain in SOURCES:
            if gate not in RAILS and gate not in HELD:
                found.setdefault(gate, path)
    if not found:
        raise measure.MeasureError("the deck holds no VDD-domain device outside the rings")
    return found


def watches(prefix, expressions, start, stop):
    """A watching source and a .meas line an expression, named PREFIX0, PREFIX1 and on, each its largest value."""
    lines = []
    for index, expression in enumerate(expressions):
        lines.append(f"b{prefix}{index} {prefix}{index}_watch 0 v={expression}")
        lines.append(f".meas tran {prefix}{index} max v({prefix}{index}_watch) from={start:g} to={stop:g}")
    return lines


def largest(prefix, items, values):
    """The largest value read for the items, in order, with its index; every item must have a value."""
    missing = [index for index in range(len(items)) if f"{prefix}{index}" not in values]
    if missing:
        raise measure.MeasureError(f"no value for {prefix}{missing[0]} ({items[missing[0]]})")
    return max((values[f"{prefix}{index}"], index) for index in range(len(items)))


def float_measures(gates):
    """A watching source and a .meas line a gate node, named fl0, fl1 and on: its distance from the nearest rail in DC stress."""
    def distance(gate):
        level = node(gate)
        return f"min(min(abs({level}),abs(v({VDD})-{level})),abs(v({VSTR})-{level}))"
    return watches("fl", [distance(gate) for gate in gates], DC_FROM, DC_STOP)


def worst_float(gates, values):
    """The largest distance from a rail of all gates, the gate and a device on it; every gate must have a value."""
    items = list(gates.items())
    value, index = largest("fl", [gate for gate, _ in items], values)
    gate, path = items[index]
    return value, gate, path


def held_measures(nets):
    """A watching source and a .meas line a net, named ho0, ho1 and on: its largest distance from VSS in both settled stress modes."""
    return watches("ho", [f"abs({node(net)})*v(settled)" for net in nets], FROM, STOP)


def worst_held(nets, values):
    """The largest distance from VSS of all held nets and the net; every net must have a value."""
    value, index = largest("ho", list(nets), values)
    return value, nets[index]


def measures(found):
    """A watching source and a .meas line a node pair, named ox0, ox1 and on, in the order of the pairs.

    ngspice takes at most 99 par() expressions, so each difference is a behavioural source of its own.
    The sources only observe and load nothing.
    """
    def difference(first, second):
        return node(first) if second == "0" else node(second) if first == "0" else f"{node(first)}-{node(second)}"
    return watches("ox", [f"abs({difference(*pair)})*v(settled)" for pair in found], FROM, STOP)


def worst(found, values):
    """The largest voltage of all pairs and a device that sees it; every pair must have a value."""
    items = list(found.items())
    value, index = largest("ox", [f"{first} against {second}" for (first, second), _ in items], values)
    pair, path = items[index]
    return value, path, pair


def run(folder, header, netlist_path):
    folder = Path(folder)
    stimulus = (sim.ROOT / "bench/beat_stimulus.sp").read_text() + MODES
    extra = (sim.ROOT / "bench/trim_code.sp").read_text()
    control = "\n".join([".control", f"tran 20p {STOP:g} 0 50p uic", ".endc"])
    deck = sim.macro_deck(folder, "BERGA oxide: lv gates in DC and AC stress", stimulus, control, header, netlist_path, extra)
    devices = netlist.devices(netlist.read_deck(deck))
    found, gates = pairs(devices), vdd_gates(devices)
    lines = measures(found) + float_measures(gates) + held_measures(HELD_OUTPUTS)
    text = deck.read_text().replace("\n.control\n", "\n" + "\n".join(lines) + "\n.control\n", 1)
    deck.write_text(text)
    print(f"running {len(found)} node pairs of lv devices outside ring S and {len(gates)} VDD-domain gates", flush=True)
    return found, gates, sim.values(sim.run_batch(deck, folder / "oxide.log"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/oxide)")
    arguments = parser.parse_args(argv)
    if "SIGNOFF_VDD" not in os.environ:
        print("Error: oxide: SIGNOFF_VDD is not set")
        return 1
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build/oxide")
    try:
        found, gates, values = run(folder, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))
        volts, path, pair = worst(found, values)
        distance, gate, gate_path = worst_float(gates, values)
        held, held_net = worst_held(HELD_OUTPUTS, values)
    except (sim.SimulationError, measure.MeasureError, netlist.NetlistError) as error:
        print(f"Error: oxide: {error}")
        return 1
    print(f"worst device {path}, between {pair[0]} and {pair[1]}")
    print(f"lv_gate_max_v = {volts:.6g}")
    print(f"lv_pairs = {len(found)}")
    print(f"farthest VDD-domain gate from a rail in DC stress: {gate}, at {gate_path}")
    for index, name in sorted(enumerate(gates), key=lambda item: -values[f"fl{item[0]}"])[:8]:
        print(f"  {name}: {1e3 * values[f'fl{index}']:.4g} mV")
    print(f"vdd_gate_float_mv = {1e3 * distance:.6g}")
    print(f"vdd_gates = {len(gates)}")
    print("ring R outputs in stress, largest distance from VSS:")
    for index, name in enumerate(HELD_OUTPUTS):
        print(f"  {name}: {1e3 * values[f'ho{index}']:.4g} mV")
    print(f"farthest ring R output from VSS: {held_net}")
    print(f"ring_r_output_mv = {1e3 * held:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
