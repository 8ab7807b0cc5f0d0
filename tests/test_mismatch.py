# Mismatch record
import json

import pytest

from berga import measure, mismatch


def result(code, n, mismatch_pct, f_s=129e6):
    return {"f_s_mhz": f_s / 1e6, "f_r_mhz": 128.9, "mismatch_pct": mismatch_pct, "step_pct": 0.19,
            "offset_pct": 0.0, "inl_lsb": 0.2, "code": code, "n_code": n,
            "readings": {"0": [f_s, 128.9e6], "16": [f_s * 1.0001, 125e6]}}


def test_summary_known_answer():
    print("three samples with mismatch -0.5, 0 and +0.5 %")
    figures = mismatch.summary([result(14, 31.0, -0.5), result(15, 33.0, 0.0), result(15, 32.0, 0.5)])
    assert figures["mismatch_pct"]["sigma"] == pytest.approx(0.5)
    assert figures["mismatch_pct"]["mean"] == pytest.approx(0.0)
    assert figures["histogram"] == {14: 1, 15: 2}
    assert figures["n_code"]["least"] == 31.0
    assert figures["n_code"]["greatest"] == 33.0
    assert figures["f_s_drift_ppm"]["greatest"] == pytest.approx(50, rel=1e-3)


def test_summary_extremes_in_both_orders():
    samples = [result(9, 29.0, 0.1), result(20, 35.0, -0.1)]
    for ordered in (samples, samples[::-1]):
        figures = mismatch.summary(ordered)
        assert figures["code"]["least"] == 9
        assert figures["code"]["greatest"] == 20
        assert figures["n_code"]["greatest"] == 35.0


def test_summary_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        mismatch.summary([])


def test_missing_and_garbled_results_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        mismatch.load(tmp_path / "pair.json")
    path = tmp_path / "garbled.json"
    path.write_text('{"code": 15,')
    with pytest.raises(measure.MeasureError):
        mismatch.load(path)
    partial = result(15, 32.0, 0.1)
    del partial["n_code"]
    path.write_text(json.dumps(partial))
    with pytest.raises(measure.MeasureError):
        mismatch.load(path)
    broken = result(15, 32.0, 0.1)
    broken["n_code"] = "nan"
    path.write_text(json.dumps(broken))
    with pytest.raises(measure.MeasureError):
        mismatch.load(path)


def test_main_fails_on_a_missing_sample(tmp_path, capsys):
    nominal, samples = mismatch.folders(tmp_path, 2)
    for folder in [nominal, samples[0]]:
        folder.mkdir(parents=True)
        (folder / "pair.json").write_text(json.dumps(result(15, 32.0, 0.1)))
    (tmp_path / "spec" / "table.md").write_text("| Row |\n")
    assert mismatch.main([str(tmp_path), "--samples", "2", "--write", str(tmp_path / "out.txt")]) == 1
    assert "tt_sample_2" in capsys.readouterr().out
    assert not (tmp_path / "out.txt").exists()


def test_coverage_known_answer():
    print("code 15, step 0.13 %, sigma 0.4 %")
    below, above = mismatch.coverage(15, 0.13, 0.4)
    assert below == pytest.approx(4.875)
    assert above == pytest.approx(5.2)
    assert mismatch.coverage(16, 0.13, 0.4) == pytest.approx((5.2, 4.875))
    for bad in [(15, 0.13, 0.0), (15, -0.13, 0.4), (32, 0.13, 0.4), (-1, 0.13, 0.4)]:
        with pytest.raises(measure.MeasureError):
            mismatch.coverage(*bad)


def test_budgets_name_the_short_side():
    print("a sigma that leaves the low side short, then the high side")
    samples = [result(15, 32.0, -0.5), result(15, 32.0, 0.0), result(15, 32.0, 0.5)]
    figures = mismatch.summary(samples)
    low = {name: held for name, _, held in mismatch.budgets(result(5, 32.0, 0.0), figures)}
    high = {name: held for name, _, held in mismatch.budgets(result(28, 32.0, 0.0), figures)}
    assert [low[name] for name in low] == [False, False, False, True]
    assert [high[name] for name in high] == [False, False, True, False]
