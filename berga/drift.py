"""Drift tracking: the shift of ring S from an aging capacitor, and N read before and after it."""

import argparse
import math
import os
import sys
from pathlib import Path

from berga import beat, measure, rangeend, sim

# Side in um of the square aging MIM. In the macro it reaches ground through a bench switch, so it needs a
# larger side than on the core alone: 2.2 um gave 0.545 % and 1.8 um 0.338 % on the 40 fF ring at tt.
AGING_SIDE = 2.1
AGED_NODE = "n5"
SETTLE = 10e-9

# The aging capacitor's bottom plate goes to ground through a bench switch, which closes after the first reading.
AGING_SWITCH = """
xage {node} age_bottom {cap}
xage_switch age_bottom age_gate 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xage_buffer age_gate {control} {supply} 0 sg13g2_buf_1
"""


def expected_count(n0, shift):
    """N that a fresh reading n0 should move to when ring S loses the fraction shift of its speed."""
    inverse = 1 / n0 - shift
    if inverse <= 0:
        raise measure.MeasureError(f"a shift of {shift:.4%} from N0 = {n0} leaves no beat")
    return 1 / inverse


def count_error_pct(n_aged, n0, shift):
    expected = expected_count(n0, shift)
    return abs(n_aged - expected) / expected * 100


def aging_cap(side):
    if not (math.isfinite(side) and side >= rangeend.LEAST_SIDE):
        raise measure.MeasureError(f"an aging MIM of {side} um is below the kit's {rangeend.LEAST_SIDE} um")
    return f"cap_cmim w={side:.4g}u l={side:.4g}u"


def beat_readings(folder, header, netlist, vdd, side=AGING_SIDE):
    """The first reading of the fresh macro, then the first whole reading after the aging capacitor is in.

    The shift is counted on the macro's own ring S, over the span of each reading.
    """
    stimulus = (sim.ROOT / "bench/beat_stimulus.sp").read_text()
    extra = (sim.ROOT / "bench/trim_code.sp").read_text() + "\n.param t_en=5n t_meas=60n\n"
    extra += AGING_SWITCH.format(node=sim.ring_s_node(AGED_NODE, netlist), cap=aging_cap(side), control="first", supply="vdd")
    columns = beat.COLUMNS + ["v(first)"]
    control = "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(columns) + " v(done3)",
                         "stop when v(done3) > 0.5", "tran 20p 6u 0 50p uic", "wrdata beat.txt " + " ".join(columns), ".endc"])
    deck = sim.macro_deck(folder, "BERGA drift: beat readings before and after aging", stimulus, control, header, netlist, extra)
    sim.run_batch(deck, folder / "beat.log")
    waves = measure.read_wrdata(folder / "beat.txt", columns)
    switched = measure.crossings(waves["time"], waves["v(first)"], vdd / 2)
    if len(switched) != 1:
        raise measure.MeasureError(f"the aging switch turned on {len(switched)} times")
    fresh = beat.analyse(waves, vdd, 1)
    aged = beat.analyse(waves, vdd, 1, after=switched[0] + SETTLE)
    return fresh, aged, fresh["f_stress_mhz"] * 1e6, aged["f_stress_mhz"] * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/drift)")
    parser.add_argument("--side", type=float, default=AGING_SIDE, help=f"side of the aging MIM in um (default {AGING_SIDE})")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build/drift")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if "SIGNOFF_VDD" not in os.environ:
        print("Error: drift: SIGNOFF_VDD is not set")
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        print("beat readings of the macro, fresh then aged, with ring S counted in each span", flush=True)
        before, after, fresh, aged = beat_readings(folder, header, netlist, vdd, arguments.side)
        shift = 1 - aged / fresh
        n0, n_aged = before["n"][0], after["n"][0]
        error = count_error_pct(n_aged, n0, shift)
    except (sim.SimulationError, measure.MeasureError) as problem:
        print(f"Error: drift: {problem}")
        return 1
    print(f"age_side_um = {arguments.side:.4g}")
    print(f"f_fresh_mhz = {fresh / 1e6:.6g}")
    print(f"f_aged_mhz = {aged / 1e6:.6g}")
    print(f"s_pct = {shift * 100:.6g}")
    print(f"n0 = {n0}")
    print(f"n_aged = {n_aged}")
    print(f"n0_ideal = {before['n_ideal']:.6g}")
    print(f"n_aged_ideal = {after['n_ideal']:.6g}")
    print(f"n_expected = {expected_count(n0, shift):.6g}")
    print(f"n_error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
