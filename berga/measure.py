"""Waveform measurements of the BERGA benches."""

import argparse
import math
import os
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform that can't give the figure asked of it."""


class NoBeat(MeasureError):
    """Two rings that do not slip the whole beats asked of them within the span, as when they are locked."""


class NoReading(MeasureError):
    """A run that holds fewer readings than asked for, which a longer run may still give."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().strip().split("\n")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    header = [word.lower() for word in lines[0].split()]
    wanted = ["time", *(name.lower() for name in names)]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header names {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line[:60]}'") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: table[:, header.index(name)] for name in wanted}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    left, right = value[index], value[index + 1]
    return time[index] + (level - left) / (right - left) * (time[index + 1] - time[index])


def cycles_between(edges, start, stop):
    """Cycles of a clock with these edge times between two instants, as a fraction."""
    edges = np.asarray(edges, float)
    if len(edges) < 2 or start < edges[0] or stop > edges[-1]:
        raise MeasureError(f"the edges ({len(edges)}) do not cover {start:.4g} s to {stop:.4g} s")
    if stop <= start:
        raise MeasureError(f"the span {start:.4g} s to {stop:.4g} s is empty")
    count = np.arange(len(edges), dtype=float)
    return float(np.interp(stop, edges, count) - np.interp(start, edges, count))


def frequency(edges, start, stop):
    """Mean frequency of a clock over a span, from its fractional cycle count."""
    return cycles_between(edges, start, stop) / (stop - start)


def beat_ratio(reference_edges, stressed_edges, start, stop):
    """N_ideal = f_ref / (f_stress - f_ref) over exactly one span."""
    reference = cycles_between(reference_edges, start, stop)
    stressed = cycles_between(stressed_edges, start, stop)
    if stressed <= reference:
        raise MeasureError(f"the stressed ring ran {stressed:.4f} cycles against {reference:.4f}: no beat of the expected sign")
    return reference / (stressed - reference)


def whole_beat_ratio(reference_edges, stressed_edges, start, stop, slips=1):
    """N_ideal over exactly `slips` whole beats from start: the reference cycles while the stressed ring
    gains that many cycles, divided by `slips`.

    Two rings that pull each other speed up and slow down with their phase difference, so a span
    of part of a beat reads a different ratio with each starting phase; a whole beat does not. A
    locked pair, or one slipping the wrong way, gains no whole cycle and gives no figure.
    """
    if slips < 1 or slips != int(slips):
        raise MeasureError(f"{slips} is not a whole number of beats")
    reference, stressed = np.asarray(reference_edges, float), np.asarray(stressed_edges, float)
    if min(len(reference), len(stressed)) < 2 or start < max(reference[0], stressed[0]):
        raise MeasureError(f"the edges do not reach back to {start:.4g} s")
    stop = min(stop, reference[-1], stressed[-1])
    if stop <= start:
        raise MeasureError(f"the span {start:.4g} s to {stop:.4g} s is empty")
    inside = np.concatenate(([start], reference[(reference > start) & (reference < stop)],
                             stressed[(stressed > start) & (stressed < stop)], [stop]))
    times = np.unique(inside)
    ref_count = np.interp(times, reference, np.arange(len(reference), dtype=float))
    gain = np.interp(times, stressed, np.arange(len(stressed), dtype=float)) - ref_count
    gain -= gain[0]
    # gain and ref_count are linear between these instants, so the instant of a whole cycle's gain interpolates exactly
    past = np.nonzero(gain >= slips)[0]
    if not len(past):
        raise NoBeat(f"the stressed ring gained {gain.max():.3f} cycles from {start:.4g} s to {stop:.4g} s, "
                           f"less than {slips} whole beat{'s' * (slips > 1)} of the expected sign")
    late = past[0]
    share = (slips - gain[late - 1]) / (gain[late] - gain[late - 1])
    return float(ref_count[late - 1] + share * (ref_count[late] - ref_count[late - 1]) - ref_count[0]) / slips


def bus_value(bits, vdd):
    """The unsigned number that bit voltages stand for, most significant first."""
    value = 0
    for volts in bits:
        if not math.isfinite(volts):
            raise MeasureError("a bus bit is not a number")
        if abs(volts - vdd / 2) < 0.2 * vdd:
            raise MeasureError(f"a bus bit sits at {volts:.3f} V, between the levels")
        value = 2 * value + (volts > vdd / 2)
    return value


def sample_at(time, value, instant):
    return float(np.interp(instant, time, value))


def readings(waves, detect, bits, vdd, delay):
    """Each value of the N bus, read a little after each falling edge of the detect pulse, with its time."""
    ends = crossings(waves["time"], waves[detect], vdd / 2, rising=False)
    found = []
    for end in ends:
        instant = end + delay
        if instant > waves["time"][-1]:
            break
        found.append((instant, bus_value([sample_at(waves["time"], waves[bit], instant) for bit in bits], vdd)))
    return found


def average(time, value, start, stop):
    """Time average of a sampled signal over a span, by the trapezoid rule."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the span {start:.4g} s to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start))


def rail_to_rail_start(time, value, vdd, after, low=0.1, high=0.9):
    """The first 50 % crossing after which every half cycle reaches its rail, past low or high of vdd.

    A ring that still grows, or stops, has some half cycle that misses its rail.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    rises = crossings(time, value, vdd / 2, True)
    falls = crossings(time, value, vdd / 2, False)
    marks = sorted([(edge, True) for edge in rises if edge > after] + [(edge, False) for edge in falls if edge > after])
    if len(marks) < 4:
        raise MeasureError(f"fewer than two cycles after {after:.4g} s")
    reached = []
    for (first, rising), (second, _) in zip(marks[:-1], marks[1:]):
        span = value[(time >= first) & (time <= second)]
        reached.append(span.size > 0 and (span.max() >= high * vdd if rising else span.min() <= low * vdd))
    for index in range(len(reached)):
        if all(reached[index:]):
            return float(marks[index][0])
    raise MeasureError("the waveform never swings rail to rail to the end of the run")


def post_main(argv, doc, label, file_name, columns, analyse):
    """The command line of a bench's post script: read its wrdata file at SIGNOFF_VDD and print every figure."""
    parser = argparse.ArgumentParser(description=doc)
    parser.add_argument("--file", default=file_name, help="wrdata file, in $SIGNOFF_DIR unless a path is given")
    arguments = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments.file
    if "SIGNOFF_VDD" not in os.environ:
        print(f"Error: {label} analysis: SIGNOFF_VDD is not set")
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"{label}: reading {path} at vdd = {vdd:g} V")
    try:
        figures = analyse(read_wrdata(path, columns), vdd)
    except MeasureError as error:
        print(f"Error: {label} analysis: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
