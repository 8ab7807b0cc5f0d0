# Trim search
import pytest

from berga import drift, trim


def linear(step, offset):
    """1/N of a bank whose every code adds the same step to 1/N."""
    return lambda code: offset + step * code


def test_search_finds_the_nearest_code():
    print("search over a bank of 0.27 % steps from a 0.1 % offset")
    code, tried = trim.search(linear(0.0027, 0.001))
    # 1/32 = 0.03125 lies between codes 11 (0.0307) and 12 (0.0334); 11 is nearer.
    assert code == 11
    assert len(tried) <= 6


def test_search_takes_the_upper_neighbour_when_nearer():
    code, _ = trim.search(linear(0.0027, 0.0019))
    # code 10 gives 0.0289 and code 11 gives 0.0316, which is nearer 0.03125.
    assert code == 11


def test_search_with_the_rings_crossed_at_code_zero():
    code, _ = trim.search(linear(0.0027, -0.01))
    assert code == 15


def test_search_at_both_ends_of_the_range():
    assert trim.search(linear(0.0027, 0.05))[0] == 0
    assert trim.search(linear(0.0001, -0.01))[0] == 31


def test_search_is_not_fooled_by_a_falling_bank():
    # A bank wired backwards makes 1/N fall with the code: the search must not land near 1/32 by luck.
    falling = lambda code: 0.09 - 0.0027 * code
    code, _ = trim.search(falling)
    assert abs(falling(code) - 1 / 32) > 0.01


def test_inverse_count_sign():
    assert trim.inverse_count(125e6, 129e6) == pytest.approx(0.032)
    assert trim.inverse_count(129e6, 125e6) < 0


def test_search_propagates_a_failed_run():
    def broken(code):
        raise RuntimeError("ngspice failed")
    with pytest.raises(RuntimeError):
        trim.search(broken)


# Drift arithmetic

def test_expected_count_known_answer():
    from berga import drift
    print("N0 = 32 slowed by 0.5 %")
    assert drift.expected_count(32, 0.005) == pytest.approx(1 / (1 / 32 - 0.005))
    assert drift.expected_count(32, 0.005) == pytest.approx(38.095, abs=1e-3)


def test_expected_count_sign_of_the_shift():
    from berga import drift
    assert drift.expected_count(32, 0.005) > 32
    assert drift.expected_count(32, -0.005) < 32


def test_count_error_both_ways():
    from berga import drift
    assert drift.count_error_pct(40, 32, 0.005) == pytest.approx(drift.count_error_pct(36.19, 32, 0.005), rel=0.01)
    assert drift.count_error_pct(38.095, 32, 0.005) == pytest.approx(0, abs=0.01)


def test_expected_count_without_a_beat_fails():
    from berga import drift
    from berga.measure import MeasureError
    with pytest.raises(MeasureError):
        drift.expected_count(32, 0.04)


def test_trim_without_vdd_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert trim.main(["--folder", str(tmp_path)]) == 1


def test_drift_without_vdd_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert drift.main(["--folder", str(tmp_path)]) == 1


def test_refine_steps_toward_the_goal_in_both_directions():
    print("whole-beat readings of a bank with 0.25 % a code, the search two codes off")
    inverse = lambda code: 1 / 32 + 0.0025 * (code - 12)
    assert trim.refine(10, inverse)[0] == 12
    assert trim.refine(14, inverse)[0] == 12


def test_refine_stops_where_the_next_code_is_farther():
    inverse = lambda code: 1 / 32 + 0.0025 * (code - 12) + 0.0011
    code, read = trim.refine(12, inverse)
    assert code == 12
    assert [one for one, _ in read] == [11, 12]


def test_refine_reads_no_neighbour_within_half_a_step():
    print("a reading 0.04 % of 1/N from the goal, inside half of the least step, on either side")
    for offset in (0.0004, -0.0004):
        code, read = trim.refine(12, lambda code: 1 / 32 + 0.0025 * (code - 12) + offset)
        assert code == 12
        assert [one for one, _ in read] == [12]


def test_refine_stays_in_range():
    assert trim.refine(31, lambda code: 0.001)[0] == 31
    assert trim.refine(0, lambda code: 0.2)[0] == 0
