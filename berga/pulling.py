"""Ring pair of the core pulled near the end of the monitor's range."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

from berga import measure, sim

CELLS = ["berga_core", "berga_ring", "berga_trim", "berga_pcomp"]
COLUMNS = ["v(xdut.out_s)", "v(out_r)"]
BENCH = "bench/records/core_pull.sp"
TRIM_CODE = "bench/trim_code.sp"
# Both rings oscillate rail to rail by about 12 ns after their enable at 2 ns.
WARM = 20e-9
WINDOW = 60e-9
TAIL = 20e-9
TMAX = 20e-12
BEATS = 2
# The pulled pair runs this much longer than its whole beats would take unpulled, so that a beat
# stretched by the pulling still ends inside the run.
MARGIN = 1.3


def count(f_ref, f_stress):
    if f_stress <= f_ref:
        raise measure.MeasureError(f"ring S at {f_stress / 1e6:.4f} MHz is not faster than ring R at {f_ref / 1e6:.4f} MHz")
    return f_ref / (f_stress - f_ref)


def pulling(n_pair, n_alone):
    """|1/N_pair - 1/N_alone|, the error that the pulling adds to the drift read from N."""
    if n_pair <= 0 or n_alone <= 0:
        raise measure.MeasureError(f"N of {n_pair:.4g} and {n_alone:.4g} are not both positive")
    return abs(1 / n_pair - 1 / n_alone)


def typical_code(path=None):
    text = Path(path or sim.ROOT / TRIM_CODE).read_text()
    found = re.search(r"(?im)^\.param\s+trim_code\s*=\s*(\d+)", text)
    if not found:
        raise measure.MeasureError(f"{path or TRIM_CODE} holds no trim_code")
    return int(found.group(1))


def aging_line(netlist, node, width):
    """A cap_cmim of width um on a node of ring S, by the name the core's netlist gives that node."""
    text = sim.core_source(netlist)
    flat = re.search(r"(?im)^\s*xring_s\s", text) is None
    return f"xage xdut.xring_s{'_' if flat else '.'}{node} 0 cap_cmim w={width:g}u l={width:g}u"


def deck(folder, header=None, netlist=None, age=None, node="n8"):
    parts = ["BERGA core ring pair, pulled or alone"]
    parts.append(f'.include "{header}"' if header else sim.typical_header())
    if netlist:
        parts.append(f'.include "{netlist}"')
    else:
        parts += [(sim.ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS]
    parts.append((sim.ROOT / BENCH).read_text())
    if age:
        parts.append(aging_line(netlist, node, age))
    parts += [".options method=gear reltol=1e-4", ".end"]
    path = Path(folder) / "pull_deck.sp"
    path.write_text("\n".join(parts) + "\n")
    return path


def edges(session, folder, vdd, stressed, reference, stop):
    session.command(f"alterparam stressed={stressed}", f"alterparam reference={reference}", "reset",
                    f"tran 10p {stop:.6g} 0 {TMAX:g} uic", "wrdata pull.txt " + " ".join(COLUMNS))
    waves = measure.read_wrdata(Path(folder) / "pull.txt", COLUMNS)
    return [measure.crossings(waves["time"], waves[column], vdd / 2) for column in COLUMNS]


def run(folder, header=None, netlist=None, vdd=1.2, code=None, age=None, alone=False, beats=BEATS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    code = typical_code() if code is None else code
    with sim.Session(deck(folder, header, netlist, age), folder / "ngspice.log") as session:
        session.command("set wr_singlescale", "set wr_vecnames", "save " + " ".join(COLUMNS), f"alterparam code={code}")

        # Run each ring alone
        stop = WARM + WINDOW
        f_stress = measure.frequency(edges(session, folder, vdd, 1, 0, stop + TAIL)[0], WARM, stop)
        f_ref = measure.frequency(edges(session, folder, vdd, 0, 1, stop + TAIL)[1], WARM, stop)
        n_alone = count(f_ref, f_stress)
        print(f"alone: f_S {f_stress / 1e6:.4f} MHz, f_R {f_ref / 1e6:.4f} MHz, N {n_alone:.3f}", flush=True)
        figures = {"code": code, "age_um": age or 0.0, "f_s_mhz": f_stress / 1e6, "f_r_mhz": f_ref / 1e6,
                   "n_alone": n_alone, "detune_pct": 100 * (f_stress / f_ref - 1)}
        if alone:
            return figures

        # Run both and count whole beats
        stop = WARM + MARGIN * (beats + 1) * n_alone / f_ref
        stressed, reference = edges(session, folder, vdd, 1, 1, stop)
        if len(reference) < 2 or len(stressed) < 2:
            raise measure.MeasureError("the pair does not oscillate")
        f_pair = measure.frequency(reference, WARM, reference[-1])
        try:
            n_pair = measure.whole_beat_ratio(reference, stressed, WARM, stop, beats=beats)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"the pair does not beat over {stop * 1e9:.0f} ns: {error}") from None
        print(f"pair: f_R {f_pair / 1e6:.4f} MHz, N {n_pair:.3f} over {beats} whole beats", flush=True)
    return {**figures, "n_pair": n_pair, "pulling": pulling(n_pair, n_alone), "span_ns": stop * 1e9}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/pull)")
    parser.add_argument("--code", type=int, help="trim code of ring R (default the typical code)")
    parser.add_argument("--age", type=float, help="side in um of an aging cap_cmim on ring S (default none)")
    parser.add_argument("--alone", action="store_true", help="run each ring alone only")
    parser.add_argument("--beats", type=int, default=BEATS, help="whole beats of the pair to count")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build/pull")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"ring pair pulling in {folder}", flush=True)
    try:
        figures = run(folder, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"), vdd,
                      arguments.code, arguments.age, arguments.alone, arguments.beats)
    except (sim.SimulationError, measure.MeasureError, OSError) as error:
        print(f"Error: pulling: {error}")
        return 1
    (folder / "pull.json").write_text(json.dumps(figures, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
