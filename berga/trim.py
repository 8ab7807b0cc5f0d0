"""Production trim of the reference bank."""

import argparse
import os
import sys
import time
from pathlib import Path

from berga import beat, measure, pair, sim

TARGET = 32
BITS = 5
T_MEAS = 60e-9
# A code whose neighbour reads nearer the target moves there, and its own far neighbour is read next.
MOVES = 4


def inverse_count(f_ref, f_stress):
    """1/N = f_stress/f_ref - 1, which rises with the code and has no pole where the rings cross."""
    return f_stress / f_ref - 1


def search(inverse_at, target=TARGET, bits=BITS):
    """The code whose 1/N lies nearest 1/target, by successive approximation of a rising function.

    inverse_at(code) gives 1/N at a code. Returns the code and every (code, 1/N) tried.
    """
    goal, tried = 1 / target, {}

    def at(code):
        if code not in tried:
            tried[code] = inverse_at(code)
        return tried[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if at(trial) <= goal:
            code = trial
    # code is now the largest with 1/N at or below the goal, or 0; its neighbour above may lie nearer.
    candidates = [code] + [code + 1] * (code + 1 < 1 << bits)
    best = min(candidates, key=lambda one: abs(at(one) - goal))
    return best, sorted(tried.items())


def margin(read, code, target=TARGET):
    """Least of |N - target| over the neighbours of code that were read, less code's own |N - target|."""
    neighbours = [one for one in (code - 1, code + 1) if one in read]
    if code not in read or not neighbours:
        raise measure.MeasureError(f"code {code} has no reading beside a neighbour's")
    return min(abs(read[one] - target) for one in neighbours) - abs(read[code] - target)


def best_of(code, count_at, target=TARGET, bits=BITS, moves=MOVES):
    """The code whose whole-beat N lies nearest target among code and its neighbours.

    count_at(code) gives N over one whole beat of the pair. When a neighbour wins, its far neighbour is
    read too, so that the chosen code is always judged against both of its own neighbours. Returns the
    code, its margin and every (code, N) read.
    """
    top = (1 << bits) - 1
    read = {}

    def at(one):
        if one not in read:
            read[one] = count_at(one)
        return read[one]

    def nearest():
        # a tie keeps the searched code
        return min(sorted(read), key=lambda one: (abs(read[one] - target), one != code))

    for one in (code - 1, code, code + 1):
        if 0 <= one <= top:
            at(one)
    best = nearest()
    for _ in range(moves):
        unread = [one for one in (best - 1, best + 1) if 0 <= one <= top and one not in read]
        if not unread:
            break
        at(unread[0])
        best = nearest()
    if any(0 <= one <= top and one not in read for one in (best - 1, best + 1)):
        raise measure.MeasureError(f"code {best} still has an unread neighbour after {moves} moves")
    return best, margin(read, best, target), sorted(read.items())


def core_search(folder, header=None, netlist=None, vdd=1.2, core=None):
    """Binary search on single-ring frequencies, then the best of three codes by whole-beat pair runs.

    Every run is its own transient from rest in one ngspice session, so each mismatch sample keeps its
    draw and no bank bit carries the charge of an earlier code.
    """
    alone, whole = {}, {}
    with sim.Session(pair.deck(folder, header, netlist, core), folder / "pair.log") as session:
        session.command("set wr_singlescale", "set wr_vecnames", "save " + " ".join(pair.COLUMNS))
        run = pair.Pair(session, folder, vdd)

        # Run ring S alone once
        f_stress = run.frequency(0, 0)
        print(f"ring S alone: {f_stress / 1e6:.4f} MHz", flush=True)

        # Search on ring R alone
        def inverse_at(code):
            alone[code] = run.frequency(code, 1)
            value = inverse_count(alone[code], f_stress)
            shown = f"{1 / value:.3f}" if value > 0 else "none (rings crossed)"
            print(f"code {code:2d}: ring R alone {alone[code] / 1e6:.4f} MHz, N {shown}", flush=True)
            return value

        code, _ = search(inverse_at)

        # Read whole beats of the pair
        def count_at(trial):
            if trial not in alone:
                inverse_at(trial)
            estimate = 1 / inverse_count(alone[trial], f_stress)
            whole[trial], f_ref = run.whole_beats(trial, pair.run_length(estimate, alone[trial]))
            print(f"code {trial:2d}: N {whole[trial]:.3f} over one whole beat of the pair, ring R at {f_ref / 1e6:.4f} MHz",
                  flush=True)
            return whole[trial]

        code, best, _ = best_of(code, count_at)
    return code, best, 1 / inverse_count(alone[code], f_stress), whole[code]


def confirm(folder, code, header=None, netlist=None, vdd=1.2, core=None):
    """The first reading of the whole macro with the code held from power-up."""
    stimulus = (sim.ROOT / "bench/beat_stimulus.sp").read_text()
    extra = f".param trim_code={code} t_en=5n t_meas={T_MEAS:.4g}"
    control = "\n".join([".control", "set wr_singlescale", "set wr_vecnames",
                         "save " + " ".join(beat.COLUMNS) + " v(done1)", "stop when v(done1) > 0.5",
                         "tran 20p 6u 0 50p uic", "wrdata beat.txt " + " ".join(beat.COLUMNS), ".endc"])
    deck = sim.macro_deck(folder, "BERGA trim: confirming reading", stimulus, control, header, netlist, extra, core)
    sim.run_batch(deck, folder / "confirm.log")
    return beat.analyse(measure.read_wrdata(folder / "beat.txt", beat.COLUMNS), vdd, 1)


def trim(folder, header=None, netlist=None, vdd=1.2, core=None, confirmed=True):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    code, best, n_alone, n_pair = core_search(folder, header, netlist, vdd, core)
    figures = dict(best_margin=best, n_alone=n_alone, n_pair=n_pair)
    if confirmed:
        print(f"confirming code {code} with one reading of the macro", flush=True)
        figures.update(confirm(folder, code, header, netlist, vdd, core))
    return code, figures


def write_code(path, code, extracted=True):
    """The typical code as a deck parameter file, naming the make target and the core that made it."""
    if extracted:
        source = "make trim (python3 -m berga.trim --core build/extracted/berga_core.spice) from the extracted core"
    else:
        source = "make trim-schematic (python3 -m berga.trim) from the schematic core"
    Path(path).write_text("* BERGA typical trim code\n"
                          f"* Generated by {source}; do not edit.\n"
                          f".param trim_code={code}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/trim)")
    parser.add_argument("--write", help="write the found code as a deck parameter file")
    parser.add_argument("--core", help="netlist of berga_core to use in place of its schematic, such as the extracted layout")
    parser.add_argument("--code-only", action="store_true",
                        help="stop after the core runs, which choose the code, and leave out the macro's confirming reading")
    arguments = parser.parse_args(argv)
    signoff = "SIGNOFF_HEADER" in os.environ
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build/trim")
    if "SIGNOFF_VDD" not in os.environ:
        print("Error: trim: SIGNOFF_VDD is not set")
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    where = " with the sign-off tool's corner and cells" if signoff else " at the typical corner"
    print(f"trim in {folder}{where}" + (f", core from {arguments.core}" if arguments.core else ""), flush=True)
    started = time.process_time()
    try:
        code, figures = trim(folder, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"), vdd, arguments.core,
                             confirmed=not arguments.code_only)
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"Error: trim: {error}")
        return 1
    print(f"code = {code}")
    if arguments.code_only:
        print("no confirming reading of the macro (--code-only)")
    else:
        print(f"n_final = {figures['n'][0]}")
        print(f"n_ideal_final = {figures['n_ideal']:.6g}")
    print(f"n_pair = {figures['n_pair']:.6g}")
    print(f"n_alone = {figures['n_alone']:.6g}")
    print(f"best_margin = {figures['best_margin']:.6g}")
    # ngspice runs as a child, so its CPU time is counted with the children's
    used = os.times()
    print(f"cpu_s = {used.children_user + used.children_system + time.process_time() - started:.4g}")
    if arguments.write:
        write_code(arguments.write, code, extracted=arguments.core is not None)
        print(f"wrote {arguments.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
