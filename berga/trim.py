"""Production trim: a binary search of the reference bank's code for N nearest the target, then one confirming reading."""

import argparse
import os
import sys
from pathlib import Path

from berga import beat, measure, sim

TARGET = 32
BITS = 5
T_MEAS = 60e-9
# Both rings start within about 20 ns; the first code is measured after 80 ns.
START = 80e-9
# After each code change the bank and the ring's phase settle for 10 ns, then about 8 reference cycles are counted.
SETTLE = 10e-9
WINDOW = 65e-9
# The confirming run goes on in steps of about 10 reference cycles until it holds a whole reading.
POLL = 80e-9
POLLS = 60
COLUMNS = [beat.REFERENCE, beat.STRESSED]
# Smallest step of 1/N a code over a whole beat: one ring alone steps 0.242 % or more (make mismatch,
# extracted core), and pulling rings read about 0.20 % over a whole beat (trim, tt_sample_1, CI run of c2e437c).
LEAST_STEP = 0.0018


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


def refine(code, inverse_confirmed, target=TARGET, bits=BITS, steps=2, least_step=LEAST_STEP):
    """Step the code one at a time while a whole-beat reading of 1/N lies nearer the goal.

    The search counts a few reference cycles a code, and two rings that pull each other change speed
    within a beat, so its code can be a step or two off. inverse_confirmed(code) gives 1/N of one
    whole beat at a code. Returns the code and every (code, 1/N) read.
    """
    goal = 1 / target
    read = {code: inverse_confirmed(code)}
    # skip the neighbour's reading when it must lie farther from the goal
    if abs(read[code] - goal) <= least_step / 2:
        return code, sorted(read.items())
    for _ in range(steps):
        following = code + 1 if read[code] < goal else code - 1
        if not 0 <= following < 1 << bits or following in read:
            break
        read[following] = inverse_confirmed(following)
        if abs(read[following] - goal) >= abs(read[code] - goal):
            break
        code = following
    return code, sorted(read.items())


class Search:
    """One transient of the whole macro in measure mode, with the code stepped at each stop.

    The run is never reset, so every code is measured on the same mismatch sample and the same warm circuit.
    """

    def __init__(self, session, folder, vdd):
        self.session, self.folder, self.vdd = session, Path(folder), vdd
        self.code, self.now, self.f_ref = None, 0.0, None

    def set_code(self, code):
        levels = [f"alter vtrim{bit} dc={self.vdd * (code >> bit & 1):g}" for bit in reversed(range(BITS))]
        self.session.command(*levels)
        self.code = code

    def run_to(self, stop):
        first = self.now == 0.0
        self.session.command("delete all", f"stop when time > {stop:.6g}", "tran 20p 6u 0 50p uic" if first else "resume")
        self.now = stop

    def frequencies(self, code):
        """f_ref and f_stress with the bank at code, counted over one window after the settling time."""
        begin = T_MEAS + START if self.now == 0.0 else self.now + SETTLE
        self.set_code(code)
        self.run_to(begin + WINDOW)
        self.session.command("wrdata short.txt " + " ".join(COLUMNS))
        waves = measure.read_wrdata(self.folder / "short.txt", COLUMNS)
        reference = measure.crossings(waves["time"], waves[beat.REFERENCE], self.vdd / 2)
        stressed = measure.crossings(waves["time"], waves[beat.STRESSED], self.vdd / 2)
        stop = min(reference[-1], stressed[-1])
        self.f_ref = measure.frequency(reference, begin, stop)
        return self.f_ref, measure.frequency(stressed, begin, stop)

    def confirm(self, code):
        """Run on with the final code until one whole beat has been read after it was set."""
        if code != self.code:
            self.set_code(code)
        settled = self.now + SETTLE
        for _ in range(POLLS):
            self.run_to(self.now + POLL)
            self.session.command("wrdata beat.txt " + " ".join(beat.COLUMNS))
            waves = measure.read_wrdata(self.folder / "beat.txt", beat.COLUMNS)
            try:
                return beat.analyse(waves, self.vdd, 1, after=settled)
            except measure.NoReading:
                continue
        raise measure.MeasureError(f"no whole reading within {POLLS * POLL * 1e9:.0f} ns of setting code {code}")


def trim(folder, header=None, netlist=None, vdd=1.2, core=None):
    """Search and confirm in one ngspice process and one transient, so that a mismatch sample keeps its draw."""
    folder = Path(folder)
    stimulus = (sim.ROOT / "bench/beat_stimulus.sp").read_text()
    extra = f".param trim_code=16 t_en=5n t_meas={T_MEAS:.4g}"
    deck = sim.macro_deck(folder, "BERGA trim search", stimulus, header=header, netlist=netlist, extra=extra, core=core)
    with sim.Session(deck, folder / "ngspice.log") as session:
        session.command("set wr_singlescale", "set wr_vecnames", "save " + " ".join(beat.COLUMNS))
        run = Search(session, folder, vdd)

        def inverse_at(code):
            f_ref, f_stress = run.frequencies(code)
            value = inverse_count(f_ref, f_stress)
            shown = f"{1 / value:.2f}" if value > 0 else "none (rings crossed)"
            print(f"code {code:2d}: f_ref {f_ref / 1e6:.4f} MHz, f_stress {f_stress / 1e6:.4f} MHz, N {shown}", flush=True)
            return value

        code, tried = search(inverse_at)
        confirmed = {}

        def inverse_confirmed(trial):
            print(f"confirming code {trial} with one beat reading", flush=True)
            confirmed[trial] = run.confirm(trial)
            n_ideal = confirmed[trial]["n_ideal"]
            print(f"code {trial:2d}: N {confirmed[trial]['n'][0]}, N_ideal {n_ideal:.2f} over a whole beat", flush=True)
            return 1 / n_ideal

        code, _ = refine(code, inverse_confirmed)
    return code, tried, confirmed[code]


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
    arguments = parser.parse_args(argv)
    signoff = "SIGNOFF_HEADER" in os.environ
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build/trim")
    if "SIGNOFF_VDD" not in os.environ:
        print("Error: trim: SIGNOFF_VDD is not set")
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    where = " with the sign-off tool's corner and cells" if signoff else " at the typical corner"
    print(f"trim search in {folder}{where}" + (f", core from {arguments.core}" if arguments.core else ""), flush=True)
    try:
        code, _, figures = trim(folder, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"), vdd, arguments.core)
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"Error: trim: {error}")
        return 1
    print(f"code = {code}")
    print(f"n_final = {figures['n'][0]}")
    print(f"n_ideal_final = {figures['n_ideal']:.6g}")
    if arguments.write:
        write_code(arguments.write, code, extracted=arguments.core is not None)
        print(f"wrote {arguments.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
