"""Ring pair of the core against trim code, one mismatch sample."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from berga import measure, sim, trim, wire_loads

TARGET = 32
BITS = 5
GRID = [0, 16, 31]
CELLS = ["berga_core", "berga_ring", "berga_trim", "berga_pcomp"]
COLUMNS = ["v(xdut.out_s)", "v(out_r)"]
PAIR = "bench/records/core_pair.sp"
# The rings are enabled at 2 ns and oscillate rail to rail by about 12 ns, then about 4 cycles are counted.
WARM = 15e-9
WINDOW = 30e-9
# A 50 ps step limit moves both rings' frequency by 0.2 %, so the step is held at 20 ps.
TMAX = 20e-12
# A whole-beat run lasts a quarter longer than the beats of the rings alone that it must hold, since pulling
# lengthens a beat. A pair pulled further gives no figure, and would read well over 0.05 pp of pull anyway.
LENGTH_MARGIN = 1.25


def count(f_ref, f_stress):
    """N = f_ref/(f_stress - f_ref), infinite where the rings run at one frequency."""
    if f_stress == f_ref:
        return math.inf
    return f_ref / (f_stress - f_ref)


def mismatch(f_stress, f_ref):
    """(f_S - f_R)/f of the pair, f the mean of both."""
    return (f_stress - f_ref) / ((f_stress + f_ref) / 2)


def inverse(f_stress, f_ref):
    """1/N = f_S/f_R - 1, which has no pole where the rings cross."""
    return trim.inverse_count(f_ref, f_stress)


def fit(codes, values):
    """Straight line through 1/N against code: step per LSB, offset at code 0, worst departure in LSB."""
    codes, values = np.asarray(codes, float), np.asarray(values, float)
    if len(codes) < 3 or len(set(codes.tolist())) != len(codes):
        raise measure.MeasureError(f"a line needs three distinct codes, got {codes.tolist()}")
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("1/N is not finite at every code")
    step, offset = np.polyfit(codes, values, 1)
    if step <= 0:
        raise measure.MeasureError(f"1/N does not rise with the code (step {step:.3g} per LSB)")
    departure = float(np.max(np.abs(values - (offset + step * codes))) / step)
    return float(step), float(offset), departure


def candidates(step, offset, target=TARGET, bits=BITS):
    """The two codes either side of the line's crossing of 1/target, held within the bank's range."""
    top = (1 << bits) - 1
    crossing = (1 / target - offset) / step
    low = min(max(math.floor(crossing), 0), top)
    return sorted({low, min(low + 1, top)})


def nearest(readings, target=TARGET):
    """The measured code whose N lies nearest target, from {code: (f_stress, f_ref)}."""
    if not readings:
        raise measure.MeasureError("no code was measured")
    return min(sorted(readings), key=lambda code: abs(count(readings[code][1], readings[code][0]) - target))


class Pair:
    """One ngspice session of the ring pair, restarted from the same state at each run.

    Every run starts afresh because a bit turned off leaves its bottom plates floating with the charge of
    the last code. In one run that stepped the code without a restart, the codes read after 31 sat up to
    half an LSB off the line.
    """

    def __init__(self, session, folder, vdd):
        self.session, self.folder, self.vdd = session, Path(folder), vdd

    def edges(self, code, rings, stop):
        """Rising edges of each ring named in rings ("s", "r" or "sr") over one run from rest, the others held."""
        if not 0 <= code < 1 << BITS:
            raise measure.MeasureError(f"code {code} is outside the bank's range")
        if not rings or set(rings) - set("sr"):
            raise measure.MeasureError(f"'{rings}' names no ring of the pair")
        columns = [column for ring, column in zip("sr", COLUMNS) if ring in rings]
        self.session.command(f"alterparam code={code}", f"alterparam run_s={int('s' in rings)}",
                             f"alterparam run_r={int('r' in rings)}", "reset", f"tran 10p {stop:.6g} 0 {TMAX:g} uic")
        self.session.command("wrdata pair.txt " + " ".join(columns))
        waves = measure.read_wrdata(self.folder / "pair.txt", columns)
        found = {}
        for ring, column in zip("sr", COLUMNS):
            if ring in rings:
                found[ring] = measure.crossings(waves["time"], waves[column], self.vdd / 2)
                if len(found[ring]) < 2:
                    raise measure.MeasureError(f"{column} does not oscillate at code {code}")
        return found

    def frequency(self, code, ring, column=None):
        """One ring's frequency over one window after it has started, the other ring held (ring 0 is S, 1 is R)."""
        edges = self.edges(code, "sr"[ring], WARM + WINDOW)["sr"[ring]]
        return measure.frequency(edges, WARM, min(WARM + WINDOW, edges[-1]))

    def frequencies(self, code):
        """f_S and f_R with ring R's bank at code, each ring run alone."""
        return self.frequency(code, 0), self.frequency(code, 1)

    def whole_beats(self, code, stop, slips=1):
        """N over exactly `slips` whole beats with both rings running, counted from WARM, with the run's f_R."""
        edges = self.edges(code, "sr", stop)
        count = measure.whole_beat_ratio(edges["r"], edges["s"], WARM, stop, slips)
        return count, measure.frequency(edges["r"], WARM, edges["r"][-1])


def run_length(count, f_ref, slips=1, margin=LENGTH_MARGIN):
    """Stop time of a pair run that holds `slips` beats of about `count` cycles after WARM, with margin."""
    if not (math.isfinite(count) and count > 0 and f_ref > 0):
        raise measure.MeasureError(f"no beat to size a run on (N {count:.4g}, f_R {f_ref:.4g} Hz)")
    return WARM + (slips * count * margin + 2) / f_ref


def deck(folder, header=None, netlist=None, core=None, extra=()):
    """Models, the core and its pair bench, for one ngspice session.

    The core comes from the netlist where it holds one, else from the file named by core, else from its
    schematic with the estimated wire loads. Lines in extra follow the core's instance, so that a bench
    device draws its mismatch after every device of the core.
    """
    parts = ["BERGA core ring pair against trim code"]
    parts.append(f'.include "{header}"' if header else sim.typical_header())
    has_core = False
    if netlist:
        parts.append(f'.include "{netlist}"')
        has_core = sim.defines(Path(netlist).read_text(errors="replace"), "berga_core")
    if core and not has_core:
        parts.append(f'.include "{Path(core).resolve()}"')
        has_core = True
    if not has_core:
        parts += [(sim.ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS]
    parts.append((sim.ROOT / PAIR).read_text())
    if not has_core:
        parts += wire_loads.lines("xdut")
    parts += [*extra, ".options method=gear reltol=1e-4", ".end"]
    path = Path(folder) / "pair_deck.sp"
    path.write_text("\n".join(parts) + "\n")
    return path


def sample(folder, header=None, netlist=None, vdd=1.2):
    """The grid codes, then the two codes either side of N = TARGET on the grid's line, all on one draw."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    readings = {}
    with sim.Session(deck(folder, header, netlist), folder / "ngspice.log") as session:
        session.command("set wr_singlescale", "set wr_vecnames", "save " + " ".join(COLUMNS))
        run = Pair(session, folder, vdd)

        def read(code):
            f_stress, f_ref = run.frequencies(code)
            readings[code] = (f_stress, f_ref)
            print(f"code {code:2d}: f_S {f_stress / 1e6:.4f} MHz, f_R {f_ref / 1e6:.4f} MHz, "
                  f"N {count(f_ref, f_stress):.3f}", flush=True)

        # Read the grid, then both codes around N = TARGET
        for code in GRID:
            read(code)
        step, offset, _ = fit(GRID, [inverse(*readings[code]) for code in GRID])
        for code in candidates(step, offset):
            if code not in readings:
                read(code)

    # Fit every code read
    codes = sorted(readings)
    step, offset, departure = fit(codes, [inverse(*readings[code]) for code in codes])
    chosen = nearest(readings)
    f_stress, f_ref = readings[0]
    return {
        "readings": {str(code): list(readings[code]) for code in codes},
        "f_s_mhz": f_stress / 1e6,
        "f_r_mhz": f_ref / 1e6,
        "mismatch_pct": 100 * mismatch(f_stress, f_ref),
        "step_pct": 100 * step,
        "offset_pct": 100 * offset,
        "inl_lsb": departure,
        "code": chosen,
        "n_code": count(readings[chosen][1], readings[chosen][0]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/pair)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build/pair")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"ring pair in {folder}, seed {os.environ.get('SIGNOFF_SEED', 'typical')}", flush=True)
    try:
        figures = sample(folder, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"), vdd)
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"Error: pair: {error}")
        return 1
    (folder / "pair.json").write_text(json.dumps(figures, indent=1) + "\n")
    for name, value in figures.items():
        if name != "readings":
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
