"""Lock edge of the ring pair."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

from berga import measure, rangeend, sim

# Detunes (f_S/f_R - 1 of the rings alone) read from the top, then halved toward the edge.
DETUNES = [0.01, 0.006, 0.003]
EDGE_STEPS = 3
GOAL = 0.003
# The search stops once the edge is bracketed this closely.
RESOLUTION = 0.0005
# A pair that does not slip twice within 1.5 times its beat alone counts as locked.
LOCK_MARGIN = 1.5


def shift_for(detune, fresh_detune):
    """Slow-down of ring S that takes the rings alone from fresh_detune to detune."""
    if detune >= fresh_detune:
        raise measure.MeasureError(f"a detune of {detune:.3%} needs no slow-down from {fresh_detune:.3%}")
    return 1 - (1 + detune) / (1 + fresh_detune)


def locked(figures):
    """Whether a point's figures, None or marked locked, stand for a pair that did not slip."""
    return figures is None or bool(figures.get("locked"))


def bracket(points):
    """The lowest detune that beat and the highest below it that locked (0 if none), from {goal: figures}."""
    beating = [goal for goal, figures in points.items() if not locked(figures)]
    if not beating:
        raise measure.MeasureError(f"the pair locked at every detune read ({', '.join(f'{goal:.3%}' for goal in sorted(points))})")
    low_beat = min(beating)
    below = [goal for goal, figures in points.items() if locked(figures) and goal < low_beat]
    return max(below, default=0.0), low_beat


def search(read, detunes=DETUNES, steps=EDGE_STEPS, goal=GOAL, resolution=RESOLUTION):
    """Read the fixed detunes from the top, then halve the bracket around the edge a bounded number of times.

    read(detune) gives the figures of the pair, None or marked locked where it did not slip. A fixed detune below one
    that locked is not read, because the pull only grows as the detune falls, and the search stops once
    the pair beats at the goal. Returns every point read.
    """
    points = {}
    for detune in sorted(detunes, reverse=True):
        points[detune] = read(detune)
        if locked(points[detune]):
            break
    for _ in range(steps):
        below, beat = bracket(points)
        if beat <= goal or beat - below <= resolution:
            break
        points[(below + beat) / 2] = read((below + beat) / 2)
    return points


def edge(folder, header, netlist, core, vdd, code):
    bench = rangeend.Aged(folder, header, netlist, core, vdd, code)
    f_stress, f_ref = bench.fresh()
    fresh_detune = f_stress / f_ref - 1
    print(f"fresh rings alone: ring S {f_stress / 1e6:.4f} MHz, ring R {f_ref / 1e6:.4f} MHz, detune {fresh_detune:.3%}",
          flush=True)
    runs = iter(range(len(DETUNES) + EDGE_STEPS))

    def read(goal):
        bench.folder = Path(folder) / f"point{next(runs)}"
        print(f"detune {goal:.3%}", flush=True)
        try:
            figures = bench.at_shift(shift_for(goal, fresh_detune), f_stress, margin=LOCK_MARGIN)
        except measure.NoBeat as error:
            print(f"locked: {error}", flush=True)
            figures = dict(getattr(error, "figures", {}), locked=True)
            if "n_alone" in figures:
                figures["detune_pct"] = 100 / figures["n_alone"]
            return figures
        figures["detune_pct"] = 100 / figures["n_alone"]
        print(f"beats: N pair {figures['n_pair']:.2f}, N alone {figures['n_alone']:.2f}, pull {figures['pull_pp']:.4f} pp",
              flush=True)
        return figures

    points = search(read)
    below, beat = bracket(points)
    return {"fresh_detune_pct": 100 * fresh_detune, "edge_pct": 100 / points[beat]["n_alone"],
            "locked_below_pct": 100 * below, "points": {f"{goal:.6g}": figures for goal, figures in sorted(points.items())}}


def record(folders, corners):
    """A text record of each corner's edge and points, from the lock.json of each run."""
    lines = ["BERGA lock edge of the ring pair, typical trim code, ring S slowed by an aging MIM", ""]
    for corner, folder in zip(corners, folders):
        path = Path(folder) / "lock.json"
        if not path.is_file():
            lines.append(f"{corner}: no record ({path} is missing)")
            continue
        try:
            result = json.loads(path.read_text())
            below = result["locked_below_pct"]
            lock_text = f"locked at a goal of {below:.3f} %" if below > 0 else "no point read locked"
            lines.append(f"{corner}: fresh detune {result['fresh_detune_pct']:.3f} %, beats down to {result['edge_pct']:.3f} % "
                         f"(goal {100 * GOAL:g} %), {lock_text}")
            for goal, figures in result["points"].items():
                if locked(figures):
                    alone = (f"detune alone {figures['detune_pct']:.3f} %, N alone {figures['n_alone']:.2f}, "
                             if figures and "n_alone" in figures else "")
                    lines.append(f"  goal {100 * float(goal):.3f} %: {alone}locked "
                                 f"(no two slips within {LOCK_MARGIN:g} times the beat alone)")
                else:
                    lines.append(f"  goal {100 * float(goal):.3f} %: detune alone {figures['detune_pct']:.3f} %, "
                                 f"N alone {figures['n_alone']:.2f}, N pair {figures['n_pair']:.2f}, "
                                 f"pull {figures['pull_pp']:.4f} pp, aging MIM {figures['age_side_um']:.3f} um")
        except (ValueError, KeyError, TypeError) as error:
            raise measure.MeasureError(f"{path}: not a lock record ({error})") from None
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/lock)")
    parser.add_argument("--core", help="netlist of berga_core to use where the sign-off tool gives none")
    parser.add_argument("--record", help="folder of make lock's runs: write the record instead of running")
    parser.add_argument("--corners", nargs="*", default=["tt", "slow_cold", "fast_hot"])
    parser.add_argument("--write", help="record file to write")
    arguments = parser.parse_args(argv)
    if arguments.record:
        folders = [Path(arguments.record) / corner / "spec/lock" / corner for corner in arguments.corners]
        try:
            text = record(folders, arguments.corners)
        except measure.MeasureError as error:
            print(f"Error: lock record: {error}")
            return 1
        print(text, end="")
        if arguments.write:
            Path(arguments.write).write_text(text)
            print(f"wrote {arguments.write}")
        return 0
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build/lock")
    if "SIGNOFF_VDD" not in os.environ:
        print("Error: lock: SIGNOFF_VDD is not set")
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.process_time()
    try:
        code = rangeend.typical_code()
        print(f"lock edge in {folder}: code {code}", flush=True)
        result = edge(folder, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"), arguments.core, vdd, code)
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"Error: lock: {error}")
        return 1
    (folder / "lock.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"edge_pct = {result['edge_pct']:.6g}")
    print(f"fresh_detune_pct = {result['fresh_detune_pct']:.6g}")
    used = os.times()
    print(f"cpu_s = {used.children_user + used.children_system + time.process_time() - started:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
