# Entry readings and bank S's release, from synthetic waveforms
import numpy as np
import pytest

from berga import beat, entry, measure

VDD = 1.2
STARTS = (5e-9, 580e-9, 1180e-9)
STOPS = (480e-9, 1055e-9, 1655e-9)
OPEN_DELAY = 40e-9
HOLD_FALL = 0.2e-9
TAP_RISE = 0.3e-9


def ramp(time, start, width, low, high):
    """A linear edge from low to high over width, starting at start."""
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def release_waves(time, hold_lags=(0.1e-9,) * 3, tap_lags=(8e-9,) * 3):
    """RING_OEN high through each measurement from OPEN_DELAY after MEAS, HOLD_S released and the tap
    started at the given lags after each RING_OEN rise."""
    oen = np.zeros_like(time)
    hold = np.full_like(time, VDD - 0.4)
    tap = np.zeros_like(time)
    for start, stop, hold_lag, tap_lag in zip(STARTS, STOPS, hold_lags, tap_lags):
        opened, closed = start + OPEN_DELAY, stop - 5e-9
        inside = (time >= opened) & (time < closed)
        oen[inside] = VDD
        hold[inside] = ramp(time[inside], opened + hold_lag, HOLD_FALL, VDD - 0.4, 0)
        tap[inside] = ramp(time[inside], opened + tap_lag, TAP_RISE, 0, VDD)
    return {entry.RING_OEN: oen, entry.HOLD_S: hold, entry.TAP_S: tap}


def expected_margin(hold_lag, tap_lag):
    hold_cross = hold_lag + HOLD_FALL * (VDD - 0.4 - entry.SWITCH_THRESHOLD) / (VDD - 0.4)
    return tap_lag + TAP_RISE / 2 - hold_cross


def tap_at(hold_lag, tap_lag):
    hold_cross = hold_lag + HOLD_FALL * (VDD - 0.4 - entry.SWITCH_THRESHOLD) / (VDD - 0.4)
    return VDD * min(max((hold_cross - tap_lag) / TAP_RISE, 0), 1)


def synthetic_run(ratios=(32.0, 32.0, 32.0), f_ref=125e6, step=20e-12, pull=0.0, **release):
    """MEAS pulses, two sine rings whose beat ratio is set for each measurement, and bank S's release.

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
        **release_waves(time, **release),
    }


def write_run(path, waves):
    names = ["time", *entry.COLUMNS]
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=" ".join(names), comments="",
               fmt="%.6e")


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


def test_release_margin_known_answer():
    print("HOLD_S released 0.1 ns after RING_OEN, the tap started 8, 5 and 11 ns after it")
    tap_lags = (8e-9, 5e-9, 11e-9)
    margins, taps = entry.release_margins(synthetic_run(tap_lags=tap_lags), VDD)
    assert margins == pytest.approx([expected_margin(0.1e-9, lag) for lag in tap_lags], abs=20e-12)
    assert taps == pytest.approx([0.0] * 3, abs=1e-6)


def test_late_release_is_negative_with_the_tap_moved():
    print("HOLD_S released 0.1 ns after the tap starts")
    margins, taps = entry.release_margins(synthetic_run(hold_lags=(8.1e-9,) * 3), VDD)
    assert margins == pytest.approx([expected_margin(8.1e-9, 8e-9)] * 3, abs=20e-12)
    assert margins[0] < 0
    assert taps == pytest.approx([tap_at(8.1e-9, 8e-9)] * 3, abs=0.02)


def printed_figure(printed, name):
    return float(printed.split(f"{name} = ")[1].split()[0])


def test_least_margin_and_largest_tap_in_both_orders(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    cases = [((0.1e-9,) * 3, (4e-9, 9e-9, 6e-9)), ((0.1e-9,) * 3, (6e-9, 9e-9, 4e-9)),
             ((8.05e-9, 0.1e-9, 8.15e-9), (8e-9,) * 3), ((8.15e-9, 0.1e-9, 8.05e-9), (8e-9,) * 3)]
    for hold_lags, tap_lags in cases:
        print(f"HOLD_S lags {hold_lags}, tap lags {tap_lags}")
        write_run(tmp_path / "entry.txt", synthetic_run(hold_lags=hold_lags, tap_lags=tap_lags))
        assert entry.main([]) == 0
        printed = capsys.readouterr().out
        least = min(expected_margin(hold, tap) for hold, tap in zip(hold_lags, tap_lags))
        largest = max(tap_at(hold, tap) for hold, tap in zip(hold_lags, tap_lags))
        assert printed_figure(printed, "hold_release_margin_ns") == pytest.approx(least * 1e9, abs=0.02)
        assert printed_figure(printed, "tap_at_release_mv") == pytest.approx(largest * 1e3, abs=20)


def test_rising_hold_fails():
    waves = synthetic_run()
    waves[entry.HOLD_S] = VDD - 0.4 - waves[entry.HOLD_S]
    with pytest.raises(measure.MeasureError, match="HOLD_S never falls"):
        entry.release_margins(waves, VDD)


def test_tap_high_at_the_start_fails():
    waves = synthetic_run()
    waves[entry.TAP_S] = VDD - waves[entry.TAP_S]
    with pytest.raises(measure.MeasureError, match="tap sits at"):
        entry.release_margins(waves, VDD)


def test_swapped_hold_and_tap_fail():
    waves = synthetic_run()
    waves[entry.HOLD_S], waves[entry.TAP_S] = waves[entry.TAP_S], waves[entry.HOLD_S]
    with pytest.raises(measure.MeasureError):
        entry.release_margins(waves, VDD)


def test_inverted_ring_oen_fails():
    waves = synthetic_run()
    waves[entry.RING_OEN] = VDD - waves[entry.RING_OEN]
    with pytest.raises(measure.MeasureError):
        entry.release_margins(waves, VDD)


def test_stopped_ring_fails():
    waves = synthetic_run()
    waves[entry.TAP_S][:] = 0
    with pytest.raises(measure.MeasureError, match="never rises"):
        entry.release_margins(waves, VDD)


def test_missing_ring_oen_rise_fails():
    waves = synthetic_run()
    waves[entry.RING_OEN][waves["time"] > 800e-9] = 0
    with pytest.raises(measure.MeasureError, match="RING_OEN rises 2 times"):
        entry.release_margins(waves, VDD)


def test_run_without_release_columns_fails(tmp_path, monkeypatch):
    waves = synthetic_run()
    names = ["time", *entry.COLUMNS[:5]]
    np.savetxt(tmp_path / "entry.txt", np.column_stack([waves[name] for name in names]),
               header=" ".join(names), comments="", fmt="%.6e")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert entry.main([]) == 1
