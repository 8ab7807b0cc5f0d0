"""Core bench figures"""

import sys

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
    return measure.post_main(argv, __doc__, "core", "core.txt", COLUMNS, analyse)


if __name__ == "__main__":
    sys.exit(main())
