"""N_ideal of the ring pair over the first whole beat of each measurement of a run, and their spread."""

import argparse
import os
import sys
from pathlib import Path

from berga import beat, measure

COLUMNS = ["v(meas)", "v(ac)", beat.REFERENCE, beat.STRESSED, "v(vstr)"]
NAMES = ["n_ideal_off", "n_ideal_ac", "n_ideal_dc"]
# AC as each measurement is entered: from off, from AC stress, from DC stress
ENTERED_FROM_AC = [False, True, False]

# Each window starts this long after MEAS, once both rings run from VDD, and ends this long before MEAS falls.
# N_ideal is read over the first whole beat in it, so a window must hold one beat at the slowest corner.
# Ring S starts up to 90 ns after MEAS at slow_cold with VSTR at 1.2 V, once ring R's first edge has moved header S.
SETTLE = 110e-9
GUARD = 10e-9


def windows(time, meas, vdd):
    """The spans of measure mode in a run, each less its settling time and guard."""
    rises = measure.crossings(time, meas, vdd / 2, rising=True)
    falls = measure.crossings(time, meas, vdd / 2, rising=False)
    spans = []
    for rise in rises:
        later = falls[falls > rise]
        end = (later[0] if len(later) else time[-1]) - GUARD
        if end - (rise + SETTLE) < 100e-9:
            raise measure.MeasureError(f"the measurement from {rise * 1e9:.4g} ns holds less than 100 ns after settling")
        spans.append((rise + SETTLE, end))
    return spans


def spread(waves, vdd, entered_from_ac=ENTERED_FROM_AC):
    """N_ideal over the first whole beat of each measurement, in order, and the largest difference between two of them."""
    time = waves["time"]
    spans = windows(time, waves["v(meas)"], vdd)
    if len(spans) != len(entered_from_ac):
        raise measure.MeasureError(f"{len(spans)} measurements in the run where it needs {len(entered_from_ac)}")

    # check the stress mode that each measurement leaves
    for (start, _), from_ac in zip(spans, entered_from_ac):
        ac = measure.sample_at(time, waves["v(ac)"], start - SETTLE - 1e-9) > vdd / 2
        if ac != from_ac:
            raise measure.MeasureError(f"the measurement at {(start - SETTLE) * 1e9:.4g} ns is entered with AC "
                                       f"{'high' if ac else 'low'}, where the run plans it {'high' if from_ac else 'low'}")
    reference = measure.crossings(time, waves[beat.REFERENCE], vdd / 2)
    stressed = measure.crossings(time, waves[beat.STRESSED], vdd / 2)
    ideals = [measure.whole_beat_ratio(reference, stressed, start, stop) for start, stop in spans]
    rails = [measure.average(time, waves["v(vstr)"], start, stop) for start, stop in spans]
    return ideals, rails, max(ideals) - min(ideals)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="entry.txt", help="wrdata file, in $SIGNOFF_DIR unless a path is given")
    arguments = parser.parse_args(argv)
    if "SIGNOFF_VDD" not in os.environ:
        print("Error: entry analysis: SIGNOFF_VDD is not set")
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments.file
    print(f"reading {path} at vdd = {vdd:g} V")
    try:
        ideals, rails, gap = spread(measure.read_wrdata(path, COLUMNS), vdd)
    except measure.MeasureError as error:
        print(f"Error: entry analysis: {error}")
        return 1
    for name, ideal, rail in zip(NAMES, ideals, rails):
        print(f"{name} = {ideal:.6g}")
        print(f"{name.replace('n_ideal', 'vstr')}_v = {rail:.4g}")
    print(f"n_entry_spread = {gap:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
