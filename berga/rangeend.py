"""Range end of the ring pair."""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

from berga import beat, measure, pair, sim, trim

SHIFT = 0.0205
# The goal lies 0.05 percentage point above the range end, and the aging MIM is resized until its shift
# lies within 0.05 percentage point of the goal, so the pair is read at 2.0 to 2.1 % of slow-down.
TOLERANCE = 0.0005
SIZING_STEPS = 5
FIRST_SIDE = 2.0
LEAST_SIDE = 1.14
MOST_SIDE = 30.0
AGED_NODE = "n5"
SLIPS = 2
CODE_FILE = "bench/trim_code.sp"
# The macro's first reading comes after 32 blanking cycles and up to N cycles of arming.
MACRO_STOP = 8e-6


def typical_code(path=None):
    """The code of a generated trim code file."""
    path = Path(path or sim.ROOT / CODE_FILE)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such trim code file")
    found = re.findall(r"(?im)^\s*\.param\s+trim_code\s*=\s*(\d+)\s*$", path.read_text())
    if len(found) != 1:
        raise measure.MeasureError(f"{path}: {len(found)} trim_code lines where one is needed")
    code = int(found[0])
    if not 0 <= code < 1 << trim.BITS:
        raise measure.MeasureError(f"{path}: code {code} is outside the bank's range")
    return code


def shift_of(f_fresh, f_aged):
    """Fraction of speed that ring S lost."""
    return 1 - f_aged / f_fresh


def pull_pp(n_pair, n_alone):
    """Percentage points of drift by which pulling moves 1/N."""
    for value in (n_pair, n_alone):
        if not (math.isfinite(value) and value > 0):
            raise measure.MeasureError(f"N of {value:.4g} is not a beat")
    return 100 * abs(1 / n_pair - 1 / n_alone)


def count_alone(f_ref, f_stress):
    """N = f_R/(f_S - f_R) of two rings run alone, which must beat with ring S ahead."""
    inverse = trim.inverse_count(f_ref, f_stress)
    if inverse <= 0:
        raise measure.MeasureError(f"ring S alone ({f_stress / 1e6:.4f} MHz) is not ahead of ring R ({f_ref / 1e6:.4f} MHz)")
    return 1 / inverse


def next_side(sides, shifts, goal):
    """Side in um of the next aging MIM: a secant on the area through the last two trials, or through zero after one."""
    areas = [side * side for side in sides]
    if len(sides) == 1:
        if shifts[0] <= 0:
            raise measure.MeasureError(f"a {sides[0]:.3g} um aging MIM sped ring S up by {-shifts[0]:.4%}")
        area = areas[0] * goal / shifts[0]
    else:
        if shifts[-1] == shifts[-2]:
            raise measure.MeasureError("two aging MIMs gave the same shift")
        slope = (shifts[-1] - shifts[-2]) / (areas[-1] - areas[-2])
        area = areas[-1] + (goal - shifts[-1]) / slope
    side = math.sqrt(max(area, 0.0))
    return min(max(side, LEAST_SIDE), MOST_SIDE)


def size(shift_at, goal, first=FIRST_SIDE, steps=SIZING_STEPS, tolerance=TOLERANCE):
    """The side in um of the aging MIM whose shift lies within tolerance of goal, with that shift.

    shift_at(side) gives the shift of ring S with a MIM of that side.
    """
    sides, shifts, side = [], [], first
    for _ in range(steps):
        sides.append(side)
        shifts.append(shift_at(side))
        if abs(shifts[-1] - goal) <= tolerance:
            return side, shifts[-1]
        side = next_side(sides, shifts, goal)
    raise measure.MeasureError(f"no aging MIM within {tolerance:.3%} of a {goal:.3%} shift after {steps} sizes "
                               f"(last {sides[-1]:.3f} um, {shifts[-1]:.4%})")


def aging_lines(node, side=FIRST_SIDE):
    """The aging MIM on a node of ring S, its side a deck parameter for alterparam."""
    return [f".param age_side={side * 1e-6:.6g}", f"xage {node} 0 cap_cmim w={{age_side}} l={{age_side}}"]


class Aged:
    """The pair's two sessions: one without the aging MIM and one with it, the code held."""

    def __init__(self, folder, header, netlist, core, vdd, code):
        self.folder, self.header, self.netlist, self.core = Path(folder), header, netlist, core
        self.vdd, self.code = vdd, code

    def session(self, name, extra=()):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        session = sim.Session(pair.deck(folder, self.header, self.netlist, self.core, extra), folder / "pair.log")
        session.command("set wr_singlescale", "set wr_vecnames", "save " + " ".join(pair.COLUMNS))
        return session, pair.Pair(session, folder, self.vdd)

    def fresh(self):
        """f_S and f_R, each ring alone without the aging MIM."""
        session, run = self.session("fresh")
        with session:
            return run.frequencies(self.code)

    def node(self):
        return sim.ring_s_node(AGED_NODE, self.netlist, self.core, path="xdut")

    def at_shift(self, goal, f_fresh, slips=SLIPS, margin=pair.LENGTH_MARGIN, both=True):
        """Size the aging MIM for goal, then read the rings alone and, with both, the pair over whole slips."""
        session, run = self.session("aged", aging_lines(self.node()))
        with session:
            found = {}

            def shift_at(side):
                session.command(f"alterparam age_side={side * 1e-6:.6g}")
                found[side] = run.frequency(self.code, 0)
                shift = shift_of(f_fresh, found[side])
                print(f"aging MIM {side:.3f} um: ring S alone {found[side] / 1e6:.4f} MHz, shift {shift:.4%}", flush=True)
                return shift

            side, shift = size(shift_at, goal)
            session.command(f"alterparam age_side={side * 1e-6:.6g}")
            f_stress = found[side]
            f_ref = run.frequency(self.code, 1)
            n_alone = count_alone(f_ref, f_stress)
            print(f"ring R alone {f_ref / 1e6:.4f} MHz, N alone {n_alone:.3f}", flush=True)
            figures = {"age_side_um": side, "s_pct": 100 * shift, "f_s_alone_mhz": f_stress / 1e6,
                       "f_r_alone_mhz": f_ref / 1e6, "n_alone": n_alone}
            if not both:
                return figures
            print(f"pair over {slips} whole slips", flush=True)
            stop = pair.run_length(n_alone, f_ref, slips, margin)
            try:
                n_pair, _ = run.whole_beats(self.code, stop, slips)
            except measure.NoBeat as error:
                failure = measure.NoBeat(f"no beat at a {shift:.3%} shift (N alone {n_alone:.1f}): {error}")
                failure.figures = figures
                raise failure from None
        figures.update(n_pair=n_pair, pull_pp=pull_pp(n_pair, n_alone), run_ns=stop * 1e9)
        return figures


def macro_reading(folder, header, netlist, vdd, code, side, core=None):
    """The macro's first reading with the aging MIM on ring S from power-up."""
    folder = Path(folder)
    stimulus = (sim.ROOT / "bench/beat_stimulus.sp").read_text()
    extra = f".param trim_code={code} t_en=5n t_meas=60n"
    node = sim.ring_s_node(AGED_NODE, netlist, core)
    # The aging MIM follows the macro's instance, so that every device of the macro draws its mismatch first.
    control = "\n".join([f"xage {node} 0 cap_cmim w={side:.4g}u l={side:.4g}u", ".control", "set wr_singlescale",
                         "set wr_vecnames", "save " + " ".join(beat.COLUMNS) + " v(done1)", "stop when v(done1) > 0.5",
                         f"tran 20p {MACRO_STOP:.4g} 0 50p uic", "wrdata beat.txt " + " ".join(beat.COLUMNS), ".endc"])
    deck = sim.macro_deck(folder, "BERGA range end: macro reading with ring S aged", stimulus, control, header, netlist,
                          extra, core)
    sim.run_batch(deck, folder / "macro.log")
    return beat.analyse(measure.read_wrdata(folder / "beat.txt", beat.COLUMNS), vdd, 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/rangeend)")
    parser.add_argument("--core", help="netlist of berga_core to use where the sign-off tool gives none")
    parser.add_argument("--code", help="trim code file (default bench/trim_code.sp)")
    parser.add_argument("--shift", type=float, default=100 * SHIFT, help="slow-down of ring S in %% (default 2.05)")
    parser.add_argument("--macro", action="store_true", help="read N on the whole macro as well")
    parser.add_argument("--size-only", action="store_true", help="size the aging MIM and stop")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build/rangeend")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if "SIGNOFF_VDD" not in os.environ:
        print("Error: range end: SIGNOFF_VDD is not set")
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.process_time()
    try:
        code = typical_code(arguments.code)
        print(f"range end in {folder}: code {code}, ring S slowed by {arguments.shift:g} %", flush=True)
        bench = Aged(folder, header, netlist, arguments.core, vdd, code)
        f_fresh, f_ref_fresh = bench.fresh()
        print(f"fresh rings alone: ring S {f_fresh / 1e6:.4f} MHz, ring R {f_ref_fresh / 1e6:.4f} MHz, "
              f"N {count_alone(f_ref_fresh, f_fresh):.3f}", flush=True)
        if arguments.size_only:
            session, run = bench.session("aged", aging_lines(bench.node()))
            with session:
                def shift_at(side):
                    session.command(f"alterparam age_side={side * 1e-6:.6g}")
                    return shift_of(f_fresh, run.frequency(code, 0))
                side, shift = size(shift_at, arguments.shift / 100)
            print(f"age_side_um = {side:.4g}")
            print(f"s_pct = {100 * shift:.6g}")
            return 0
        # The macro's own bench needs only the rings alone from the core, since rangeend reads the pair.
        figures = bench.at_shift(arguments.shift / 100, f_fresh, both=not arguments.macro)
        figures["n0_alone"] = count_alone(f_ref_fresh, f_fresh)
        if arguments.macro:
            print(f"macro reading with a {figures['age_side_um']:.3f} um aging MIM on ring S", flush=True)
            reading = macro_reading(folder / "macro", header, netlist, vdd, code, figures["age_side_um"], arguments.core)
            figures.update(n_macro=reading["n"][0], n_macro_ideal=reading["n_ideal"],
                           pull_macro_pp=pull_pp(reading["n"][0], figures["n_alone"]))
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"Error: range end: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    # ngspice runs as a child, so its CPU time is counted with the children's
    used = os.times()
    print(f"cpu_s = {used.children_user + used.children_system + time.process_time() - started:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
