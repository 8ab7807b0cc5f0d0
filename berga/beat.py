"""Figures of a beat run: the readings of N, their gap to N_ideal, start-up and supply current."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from berga import logic_current, measure

BUS = [f"v(n{bit})" for bit in range(11, -1, -1)]
REFERENCE = "v(xdut.xmacro.out_r)"
STRESSED = "v(xdut.xmacro.xcore.out_s)"
COLUMNS = ["v(meas)", "v(en)", "v(detect)", *BUS, REFERENCE, STRESSED, "i(vvdd)", "i(vvstr)"]

# The N register is read this long after detect falls, well inside the next reference cycle.
READ_DELAY = 0.5e-9


def reading_spans(waves, vdd, reference):
    """Each reading of N with the reference edge indices that bound its count, in order."""
    found = measure.readings(waves, "v(detect)", BUS, vdd, READ_DELAY)
    rises = measure.crossings(waves["time"], waves["v(detect)"], vdd / 2)
    spans = []
    for instant, count in found:
        stored = rises[rises < instant][-1]
        # The register takes the count on the reference edge just before detect rises.
        end = int(np.searchsorted(reference, stored)) - 1
        spans.append((count, end - count, end))
    return spans


def analyse(waves, vdd, wanted, after=0.0, entries=1):
    """The figures of a run from its waveforms, using its first `wanted` readings whose count starts after `after`.

    A run that leaves measure mode and enters it again raises MEAS `entries` times, and its figures
    belong to the last entry.
    """
    time = waves["time"]
    meas_rise = measure.crossings(time, waves["v(meas)"], vdd / 2)
    if len(meas_rise) != entries:
        raise measure.MeasureError(f"MEAS rises {len(meas_rise)} times in the run where it should rise {entries} times")
    entry = meas_rise[-1]
    after = max(after, entry)
    reference = measure.crossings(time, waves[REFERENCE], vdd / 2)
    stressed = measure.crossings(time, waves[STRESSED], vdd / 2)
    spans = [span for span in reading_spans(waves, vdd, reference) if span[1] >= 0 and reference[span[1]] >= after]
    if len(spans) < wanted:
        raise measure.NoReading(f"{len(spans)} readings of N after {after * 1e9:.4g} ns where the run needs {wanted}")
    spans = spans[:wanted]
    if any(following[1] != leading[2] for leading, following in zip(spans[:-1], spans[1:])):
        raise measure.MeasureError("the readings are not consecutive beats")
    counts = [count for count, _, _ in spans]
    start, stop = reference[spans[0][1]], reference[spans[-1][2]]
    ideal = measure.beat_ratio(reference, stressed, start, stop)

    started = max(measure.rail_to_rail_start(time, waves[column], vdd, entry) for column in (REFERENCE, STRESSED))

    # Peaks are read from the stress entry on, after the supplies' own ramp from 0 V.
    en_rise = measure.crossings(time, waves["v(en)"], vdd / 2)
    if len(en_rise) != 1 or en_rise[0] > meas_rise[0]:
        raise measure.MeasureError("EN does not rise once before MEAS")
    after_power_up = time >= en_rise[0] - 1e-9
    stored = measure.crossings(time, waves["v(detect)"], vdd / 2)
    stored = stored[stored > entry]
    if len(stored) == 0:
        raise measure.MeasureError("no reading was stored after MEAS")

    supply = -measure.average(time, waves["i(vvdd)"] + waves["i(vvstr)"], start, stop)
    # Current into the stress rail counts as much as current out of it, as when VSTR lies below VDD.
    stress_rail = abs(measure.average(time, waves["i(vvstr)"], start, stop))
    return {
        "n": counts,
        "n_mean": float(np.mean(counts)),
        "n_ideal": ideal,
        "n_gap": abs(float(np.mean(counts)) - ideal),
        "f_ref_mhz": measure.frequency(reference, start, stop) / 1e6,
        "f_stress_mhz": measure.frequency(stressed, start, stop) / 1e6,
        "t_start_ns": (started - entry) * 1e9,
        "i_analog_ma": supply * 1e3,
        "i_vdd_peak_ma": float(-waves["i(vvdd)"][after_power_up].min()) * 1e3,
        "i_vstr_peak_ma": float(-waves["i(vvstr)"][after_power_up].min()) * 1e3,
        "t_first_ns": (stored[0] - entry) * 1e9,
        "i_vstr_meas_ua": stress_rail * 1e6,
        "span_ns": (stop - start) * 1e9,
        "span_start": start,
    }


def report(figures, stream=sys.stdout):
    for value in figures["n"]:
        print(f"n = {value}", file=stream)
    names = ("n_mean", "n_ideal", "n_gap", "f_ref_mhz", "f_stress_mhz", "t_start_ns", "t_first_ns", "i_analog_ma", "i_logic_ma",
             "i_meas_ma", "i_vstr_meas_ua", "i_vdd_peak_ma", "i_vstr_peak_ma", "span_ns")
    for name in (name for name in names if name in figures):
        print(f"{name} = {figures[name]:.6g}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="beat.txt", help="wrdata file, in $SIGNOFF_DIR unless a path is given")
    parser.add_argument("--readings", type=int, default=2)
    parser.add_argument("--logic-at", nargs="*", default=[], metavar="CORNER",
                        help="corners at which the logic's own current is simulated and added into i_meas_ma")
    arguments = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments.file
    if "SIGNOFF_VDD" not in os.environ:
        print("Error: beat analysis: SIGNOFF_VDD is not set")
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    # A run with a MEAS gap enters measure mode twice
    try:
        gap = float(os.environ.get("SIGNOFF_MEAS_GAP", "0"))
    except ValueError:
        print(f"Error: beat analysis: MEAS gap {os.environ['SIGNOFF_MEAS_GAP']} is not a number of seconds")
        return 1
    entries = 2 if gap > 0 else 1
    print(f"reading {path} at vdd = {vdd:g} V, {entries} entries to measure mode")
    try:
        figures = analyse(measure.read_wrdata(path, COLUMNS), vdd, arguments.readings, entries=entries)
    except measure.MeasureError as error:
        print(f"Error: beat analysis: {error}")
        return 1
    # Add the logic's own current, from its kit-cell transistors clocked at this run's frequencies.
    # The gate-level deck costs about 7 CPU-minutes, so it runs only where the measure-current row is judged.
    if os.environ.get("SIGNOFF_CORNER") not in arguments.logic_at:
        report(figures)
        return 0
    try:
        header = logic_current.header_of(path.parent / "run.sp")
        count = int(round(figures["n_mean"]))
        logic = logic_current.logic_current(path.parent / "logic", header, vdd, figures["f_ref_mhz"] * 1e6, count)
    except (measure.MeasureError, logic_current.sim.SimulationError) as error:
        print(f"Error: beat analysis: logic current: {error}")
        return 1
    figures["i_logic_ma"] = logic * 1e3
    figures["i_meas_ma"] = figures["i_analog_ma"] + figures["i_logic_ma"]
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
