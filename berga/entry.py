"""Entry readings of the ring pair and bank S's release."""

import argparse
import os
import sys
from pathlib import Path

from berga import beat, measure

RING_OEN = "v(xdut.ring_oen)"
HOLD_S = "v(xdut.xmacro.hold_s)"
TAP_S = "v(xdut.xmacro.xcore.tap_s)"
COLUMNS = ["v(meas)", "v(ac)", beat.REFERENCE, beat.STRESSED, "v(vstr)", RING_OEN, HOLD_S, TAP_S]
NAMES = ["n_ideal_off", "n_ideal_ac", "n_ideal_dc"]
# AC as each measurement is entered: from off, from AC stress, from DC stress
ENTERED_FROM_AC = [False, True, False]

# Each window starts this long after MEAS, once both rings run from VDD, and ends this long before MEAS falls.
# N_ideal is read over the first whole beat in it, so a window must hold one beat at the slowest corner.
# Ring S starts up to 90 ns after MEAS at slow_cold with VSTR at 1.2 V, once ring R's first edge has moved header S.
SETTLE = 110e-9
GUARD = 10e-9

# Bank S's switches count as off once HOLD_S is below 0.30 V, the gate voltage at which one 1.2/0.13 um
# switch passes 100 nA per square at 0.1 V drain bias at ff and 125 C, the lowest of the bench's corners.
SWITCH_THRESHOLD = 0.30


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


def release_margins(waves, vdd, entries=len(ENTERED_FROM_AC)):
    """For each rise of RING_OEN, the time from HOLD_S falling through the switches' threshold to ring S's
    tap first crossing half of VDD, and the tap's voltage at that release."""
    time = waves["time"]
    opens = measure.crossings(time, waves[RING_OEN], vdd / 2, rising=True)
    closes = measure.crossings(time, waves[RING_OEN], vdd / 2, rising=False)
    if len(opens) != entries:
        raise measure.MeasureError(f"RING_OEN rises {len(opens)} times in the run where it needs {entries}")
    hold_falls = measure.crossings(time, waves[HOLD_S], SWITCH_THRESHOLD, rising=False)
    tap_rises = measure.crossings(time, waves[TAP_S], vdd / 2, rising=True)
    margins, taps = [], []
    for opened in opens:
        earlier = closes[closes < opened]
        later = closes[closes > opened]
        start = earlier[-1] if len(earlier) else time[0]
        stop = later[0] if len(later) else time[-1]

        # check that ring S is stopped
        tap_open = measure.sample_at(time, waves[TAP_S], opened)
        if tap_open > vdd / 2:
            raise measure.MeasureError(f"ring S's tap sits at {tap_open:.3f} V as RING_OEN rises at "
                                       f"{opened * 1e9:.4g} ns, where ring S should be stopped with its tap low")

        # Take the last fall, so that a HOLD_S that bounces back above the threshold is not read as released.
        falls = hold_falls[(hold_falls > start) & (hold_falls < stop)]
        if not len(falls):
            raise measure.MeasureError(f"HOLD_S never falls through {SWITCH_THRESHOLD:g} V while RING_OEN is high "
                                       f"from {opened * 1e9:.4g} ns")
        release = falls[-1]
        edges = tap_rises[(tap_rises > opened) & (tap_rises < stop)]
        if not len(edges):
            raise measure.MeasureError(f"ring S's tap never rises through half of VDD after RING_OEN rises at "
                                       f"{opened * 1e9:.4g} ns")
        margins.append(float(edges[0] - release))
        taps.append(measure.sample_at(time, waves[TAP_S], release))
    return margins, taps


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
        waves = measure.read_wrdata(path, COLUMNS)
        ideals, rails, gap = spread(waves, vdd)
        margins, taps = release_margins(waves, vdd)
    except measure.MeasureError as error:
        print(f"Error: entry analysis: {error}")
        return 1
    for name, ideal, rail in zip(NAMES, ideals, rails):
        print(f"{name} = {ideal:.6g}")
        print(f"{name.replace('n_ideal', 'vstr')}_v = {rail:.4g}")
    print(f"n_entry_spread = {gap:.6g}")
    for name, margin, tap in zip(NAMES, margins, taps):
        print(f"{name.replace('n_ideal', 'release')}: HOLD_S off {margin * 1e9:.4g} ns before the tap edge, "
              f"tap at {tap * 1e3:.4g} mV")
    print(f"hold_release_margin_ns = {min(margins) * 1e9:.4g}")
    print(f"tap_at_release_mv = {max(taps) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
