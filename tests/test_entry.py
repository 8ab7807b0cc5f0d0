# N_ideal of each measurement in an entry run, from synthetic waveforms
import numpy as np
import pytest

from berga import beat, entry, measure

VDD = 1.2
STARTS = (5e-9, 580e-9, 1180e-9)
STOPS = (480e-9, 1055e-9, 1655e-9)


def synthetic_run(ratios=(32.0, 32.0, 32.0), f_ref=125e6, step=20e-12, pull=0.0):
    """MEAS pulses, and two sine rings whose beat ratio is set for each measurement.

    pull makes the stressed ring's frequency swing with the rings' phase difference, as two coupled rings do.
    """
    time = np.arange(0, STOPS[-1], step)
    meas = np.zeros_like(time)
    f_stress = np.full_like(time, f_ref)
    for start, stop, ratio in zip(STARTS, STOPS, ratios):
        inside = (time > start) & (time < stop)
        meas[inside] = VDD
        f_stress[inside] = f_ref * (1 + 1 / ratio)
    phase_ref = 2 * np.pi * f_ref * time
    phase_stress = np.zeros_like(time)
    for index in range(1, len(time)):
        swing = 1 + pull * np.sin(phase_stress[index - 1] - phase_ref[index - 1])
        phase_stress[index] = phase_stress[index - 1] + 2 * np.pi * (f_ref + (f_stress[index] - f_ref) * swing) * step
    return {
        "time": time,
        "v(meas)": meas,
        beat.REFERENCE: VDD / 2 * (1 + np.sin(phase_ref)),
        beat.STRESSED: VDD / 2 * (1 + np.sin(phase_stress)),
        "v(ac)": np.where((time > 475e-9) & (time < 830e-9), VDD, 0.0),
        "v(vstr)": np.where(time < 1080e-9, 1.5, 1.2),
    }


def test_equal_measurements_agree():
    print("three measurements at N = 32")
    ideals, rails, gap = entry.spread(synthetic_run(), VDD)
    assert ideals == pytest.approx([32.0] * 3, abs=0.05)
    assert rails == pytest.approx([1.5, 1.5, 1.2], abs=1e-3)
    assert gap < 0.05


def test_spread_in_both_orders():
    for ratios in ((32.0, 33.0, 32.5), (33.0, 32.0, 32.5), (32.5, 32.0, 33.0)):
        ideals, _, gap = entry.spread(synthetic_run(ratios), VDD)
        assert ideals == pytest.approx(list(ratios), abs=0.05)
        assert gap == pytest.approx(1.0, abs=0.05)


def test_pulling_within_a_beat_does_not_move_the_reading():
    print("the beat slows and hastens by 40 % with the phase difference; a whole beat still reads its mean")
    slowed = 32.0 / np.sqrt(1 - 0.4 ** 2)  # the mean of a beat whose rate swings as 1 + 0.4 sin(phase)
    ideals, _, gap = entry.spread(synthetic_run(pull=0.4), VDD)
    assert ideals == pytest.approx([slowed] * 3, rel=0.01)
    assert gap < 0.1


def test_window_shorter_than_a_beat_fails():
    with pytest.raises(measure.MeasureError):
        entry.spread(synthetic_run(ratios=(50.0, 32.0, 32.0)), VDD)


def test_swapped_rings_fail():
    waves = synthetic_run()
    waves[beat.REFERENCE], waves[beat.STRESSED] = waves[beat.STRESSED], waves[beat.REFERENCE]
    with pytest.raises(measure.MeasureError):
        entry.spread(waves, VDD)


def test_missing_measurement_fails():
    waves = synthetic_run()
    waves["v(meas)"][waves["time"] > 800e-9] = 0
    with pytest.raises(measure.MeasureError):
        entry.spread(waves, VDD)


def test_entry_from_the_wrong_stress_mode_fails():
    waves = synthetic_run()
    waves["v(ac)"][:] = 0
    with pytest.raises(measure.MeasureError, match="AC low"):
        entry.spread(waves, VDD)


def test_command_without_waveforms_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert entry.main([]) == 1


def test_garbled_waveforms_fail(tmp_path, monkeypatch):
    (tmp_path / "entry.txt").write_text("time v(meas)\n0 0\n1e-9 zero\n2e-9 1.2\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert entry.main([]) == 1
