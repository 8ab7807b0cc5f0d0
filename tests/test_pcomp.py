# Comparator bench figures from synthetic waveforms
import numpy as np
import pytest

from berga import measure, pcomp

VDD = 1.2

# Bench timing
TCLK = 7.84e-9
TCLK0 = 50e-9
TPHASE0 = -0.7e-9
TEDGE = 100e-12
TLAG = 0.26e-9
RELEASE = 45e-9
Q_RAMP = 50e-12


def ramps(time, starts, levels, initial, ramp):
    """A waveform that ramps linearly to each level from each start time."""
    points, values, level = [time[0]], [initial], initial
    for start, target in zip(starts, levels):
        if target == level:
            continue
        points += [start, start + ramp]
        values += [level, target]
        level = target
    points.append(time[-1])
    values.append(level)
    return np.interp(time, points, values)


def square(time, first, half, ramp, start_high, stop=None):
    starts = np.arange(first, time[-1] if stop is None else stop, half)
    levels = [VDD * ((index % 2 == 0) != start_high) for index in range(len(starts))]
    return ramps(time, starts, levels, VDD * start_high, ramp)


def sweep(cycles=160, slip=10e-12, decide=(0.4e-9, 0.4e-9), near_decide=0.6e-9, f_ref=125e6,
          inverted=(False, False), stuck=(None, None), reset_current=3e-9, step=5e-12):
    """The comparator bench with two ideal comparators that take D at the CLK edge."""
    half = TCLK + slip
    end = TCLK0 + (cycles + 1) * TCLK
    time = np.arange(0, end + 40e-9, step)
    waves = {
        "time": time,
        "v(clk)": square(time, TCLK0, TCLK / 2, 50e-12, False),
        "v(rstb)": ramps(time, [RELEASE, end], [VDD, 0.0], 0.0, 100e-12),
        "v(rout)": square(time, 1.1e-9, 0.5 / f_ref, 100e-12, False, stop=150e-9),
        "v(d1)": square(time, TCLK0 + TPHASE0, half, TEDGE, False),
        "v(db1)": square(time, TCLK0 + TPHASE0 + TLAG, half, TEDGE, True),
    }
    waves["v(d2)"] = VDD - waves["v(d1)"]
    waves["v(db2)"] = VDD - waves["v(db1)"]

    # Mark as near only edges well inside the analysis window, so that every slow decision is a near one there
    d_edges = np.arange(TCLK0 + TPHASE0, end, half) + TEDGE / 2
    clock = TCLK0 + np.arange(cycles + 1) * TCLK + 25e-12
    for pair in pcomp.PAIRS:
        if stuck[pair - 1] is not None:
            waves[f"v(q{pair})"] = np.full_like(time, stuck[pair - 1])
            continue
        starts, levels = [], []
        for instant in clock:
            level = measure.sample_at(time, waves[f"v(d{pair})"], instant) > VDD / 2
            level = level != inverted[pair - 1]
            near = np.any((d_edges - 0.25e-9 < instant) & (instant < d_edges + TLAG))
            starts.append(instant + (near_decide if near else decide[pair - 1]) - 0.9 * Q_RAMP)
            levels.append(VDD * level)
        starts.append(end + 0.2e-9)
        levels.append(0.0)
        waves[f"v(q{pair})"] = ramps(time, starts, levels, 0.0, Q_RAMP)
    waves["i(vcomp)"] = np.full_like(time, -reset_current)
    return waves


def write(path, waves):
    names = ["time", *pcomp.COLUMNS]
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{number:.9e}" for number in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Known answers

def test_known_decision():
    print("two comparators deciding 0.4 ns after CLK against an 8 ns reference period")
    figures = pcomp.analyse(sweep(), VDD)
    assert figures["t_ref_ns"] == pytest.approx(8.0, rel=1e-3)
    assert figures["t_decide_ns"] == pytest.approx(0.4, rel=1e-2)
    assert figures["t_decide_frac"] == pytest.approx(0.05, rel=1e-2)
    assert figures["t_near_frac"] == pytest.approx(0.075, rel=1e-2)
    assert figures["undecided_cycles"] == 0
    assert figures["wrong_polarity_cycles"] == 0
    assert figures["late_cycles"] == 0
    assert figures["clear_cases"] > 100
    assert figures["near_cases"] > 0
    assert figures["i_reset_na"] == pytest.approx(3.0, rel=1e-6)
    assert figures["q_reset_mv"] == pytest.approx(0.0, abs=1e-6)


def test_near_cycles_stay_out_of_the_decision_time():
    figures = pcomp.analyse(sweep(near_decide=1.2e-9), VDD)
    assert figures["t_decide_ns"] == pytest.approx(0.4, rel=1e-2)
    assert figures["t_near_ns"] == pytest.approx(1.2, rel=1e-2)


@pytest.mark.parametrize("decide", [(0.4e-9, 0.9e-9), (0.9e-9, 0.4e-9)])
def test_slower_comparator_sets_the_decision(decide):
    print(f"decisions of {decide[0] * 1e9:g} and {decide[1] * 1e9:g} ns")
    figures = pcomp.analyse(sweep(decide=decide), VDD)
    assert figures["t_decide_ns"] == pytest.approx(0.9, rel=1e-2)


def test_reset_current_is_read_as_drawn():
    print("a 5 nA draw from the comparators' supply in reset")
    figures = pcomp.analyse(sweep(reset_current=5e-9), VDD)
    assert figures["i_reset_na"] == pytest.approx(5.0, rel=1e-6)


def test_decision_after_the_reference_period_is_late():
    print("decisions of 7.6 ns against a 7.41 ns reference period")
    figures = pcomp.analyse(sweep(decide=(0.4e-9, 7.6e-9), near_decide=7.6e-9, f_ref=135e6), VDD)
    assert figures["late_cycles"] > 0
    assert figures["undecided_cycles"] == 0
    assert figures["t_decide_frac"] == pytest.approx(7.6e-9 * 135e6, rel=1e-2)


# Broken comparators

def test_dead_comparators_fail():
    print("both Q held low")
    with pytest.raises(measure.MeasureError):
        pcomp.analyse(sweep(stuck=(0.0, 0.0)), VDD)


def test_comparators_stuck_midway_fail():
    with pytest.raises(measure.MeasureError):
        pcomp.analyse(sweep(stuck=(VDD / 2, VDD / 2)), VDD)


@pytest.mark.parametrize("stuck", [(0.0, None), (None, VDD)])
def test_one_dead_comparator_reads_wrong_polarity(stuck):
    figures = pcomp.analyse(sweep(stuck=stuck), VDD)
    assert figures["wrong_polarity_cycles"] > 40


def test_one_comparator_stuck_midway_reads_undecided():
    figures = pcomp.analyse(sweep(stuck=(None, VDD / 2)), VDD)
    assert figures["undecided_cycles"] == 161
    assert figures["late_cycles"] == 161


@pytest.mark.parametrize("inverted", [(True, False), (False, True)])
def test_inverted_comparator_reads_wrong_polarity(inverted):
    print("one Q inverted against D")
    figures = pcomp.analyse(sweep(inverted=inverted), VDD)
    assert figures["wrong_polarity_cycles"] >= figures["clear_cases"] / 2


def test_swapped_inputs_read_wrong_polarity():
    waves = sweep()
    waves["v(d1)"], waves["v(db1)"] = waves["v(db1)"], waves["v(d1)"]
    figures = pcomp.analyse(waves, VDD)
    assert figures["wrong_polarity_cycles"] > 40


def test_sweep_without_a_near_edge_fails():
    with pytest.raises(measure.MeasureError):
        pcomp.analyse(sweep(cycles=20, slip=1e-12), VDD)


# Files

def test_file_gives_the_figures(tmp_path, monkeypatch, capsys):
    print("short sweep through a wrdata file")
    write(tmp_path / "pcomp.txt", sweep(cycles=30, slip=50e-12, step=10e-12))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert pcomp.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["t_decide_frac"]) == pytest.approx(0.05, rel=1e-2)
    assert float(printed["wrong_polarity_cycles"]) == 0


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert pcomp.main([]) == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    text = "time " + " ".join(pcomp.COLUMNS) + "\n" + "0 " * 12 + "\n" + "1e-12 0.1 nan?\n"
    (tmp_path / "pcomp.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert pcomp.main([]) == 1


def test_missing_supply_fails(tmp_path, monkeypatch):
    write(tmp_path / "pcomp.txt", sweep(cycles=30, slip=50e-12, step=10e-12))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert pcomp.main([]) == 1
