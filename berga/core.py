"""Core bench figures"""

import argparse
import os
import sys
from pathlib import Path

from berga import measure

COLUMNS = ["v(out_r)", "v(xdut.out_s)"]

# Both rings start at 5 ns and are counted from here to the run's end.
SETTLE = 40e-9


def analyse(waves, vdd):
    time = waves["time"]
    reference = measure.crossings(time, waves["v(out_r)"], vdd / 2)
    stressed = measure.crossings(time, waves["v(xdut.out_s)"], vdd / 2)
    if reference.size < 2 or stressed.size < 2:
        raise measure.MeasureError(f"the rings rose {reference.size} and {stressed.size} times")

    # Count both rings over one span, inside the edges of both
    start = max(SETTLE, reference[0], stressed[0])
    stop = min(reference[-1], stressed[-1])
    n_ideal = measure.beat_ratio(reference, stressed, start, stop)
    return {
        "n_ideal": n_ideal,
        "f_ref_mhz": measure.frequency(reference, start, stop) / 1e6,
        "f_stress_mhz": measure.frequency(stressed, start, stop) / 1e6,
        "span_ns": (stop - start) * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="core.txt", help="wrdata file, in $SIGNOFF_DIR unless a path is given")
    arguments = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments.file
    if "SIGNOFF_VDD" not in os.environ:
        print("Error: core analysis: SIGNOFF_VDD is not set")
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"core: reading {path} at vdd = {vdd:g} V")
    try:
        figures = analyse(measure.read_wrdata(path, COLUMNS), vdd)
    except measure.MeasureError as error:
        print(f"Error: core analysis: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
