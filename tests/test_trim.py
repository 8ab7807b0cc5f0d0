# Trim search
import pytest

from berga import drift, trim
from berga.measure import MeasureError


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


def counts(table):
    """count_at of a bank whose whole-beat N at each code is given, logging every code read."""
    read = []

    def count_at(code):
        read.append(code)
        return table[code]
    return count_at, read


def test_best_of_keeps_a_searched_code_that_is_nearest():
    print("whole-beat N 30.6, 32.3 and 34.1 at codes 11 to 13")
    count_at, read = counts({11: 30.6, 12: 32.3, 13: 34.1})
    code, best, found = trim.best_of(12, count_at)
    assert code == 12
    assert best == pytest.approx(1.4 - 0.3)
    assert sorted(read) == [11, 12, 13]
    assert dict(found) == {11: 30.6, 12: 32.3, 13: 34.1}


def test_best_of_moves_either_way_and_reads_the_far_neighbour():
    print("the search one code off, once below and once above")
    table = {code: 32 + 1.5 * (code - 14) + 0.2 for code in range(32)}
    for searched in (13, 15):
        count_at, read = counts(table)
        code, best, _ = trim.best_of(searched, count_at)
        assert code == 14
        assert {13, 14, 15} <= set(read)
        # the neighbour below reads 30.7, so the margin is 1.3 - 0.2
        assert best == pytest.approx(1.1)


def test_best_of_margin_takes_the_nearer_neighbour_in_both_orders():
    print("neighbours 0.9 and 1.6 counts off, then swapped")
    for below, above in ((31.1, 33.6), (30.4, 32.9)):
        count_at, _ = counts({9: below, 10: 32.0, 11: above})
        code, best, _ = trim.best_of(10, count_at)
        assert code == 10
        assert best == pytest.approx(0.9)


def test_margin_is_signed_when_a_neighbour_lies_nearer():
    read = {4: 31.8, 5: 33.0, 6: 34.5}
    assert trim.margin(read, 5) == pytest.approx(0.2 - 1.0)
    assert trim.margin(read, 4) == pytest.approx(1.0 - 0.2)


def test_margin_needs_a_neighbour_and_the_code():
    with pytest.raises(MeasureError):
        trim.margin({5: 32.0}, 5)
    with pytest.raises(MeasureError):
        trim.margin({4: 32.0, 6: 33.0}, 5)


def test_best_of_stays_in_the_bank():
    print("a bank whose N never reaches 32 from either end")
    count_at, read = counts({code: 20 + 0.1 * code for code in range(32)})
    code, best, _ = trim.best_of(31, count_at)
    assert code == 31 and set(read) == {30, 31}
    assert best == pytest.approx(0.1)
    count_at, read = counts({code: 30 - 0.1 * code for code in range(32)})
    code, best, _ = trim.best_of(0, count_at)
    assert code == 0 and set(read) == {0, 1}
    assert best == pytest.approx(0.1)


def test_best_of_propagates_a_missing_beat():
    def locked(code):
        raise MeasureError("the pair gained no whole cycle")
    with pytest.raises(MeasureError):
        trim.best_of(12, locked)


def test_trim_prints_its_figures(tmp_path, monkeypatch, capsys):
    print("the command line around a stubbed core search and confirming reading")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(trim, "core_search", lambda *arguments: (15, 0.8, 31.6, 32.2))
    monkeypatch.setattr(trim, "confirm", lambda *arguments: {"n": [32], "n_ideal": 32.25})
    written = tmp_path / "code.sp"
    assert trim.main(["--folder", str(tmp_path), "--write", str(written)]) == 0
    out = capsys.readouterr().out
    for line in ("code = 15", "n_final = 32", "n_ideal_final = 32.25", "best_margin = 0.8", "n_pair = 32.2"):
        assert line in out
    assert ".param trim_code=15" in written.read_text()


def test_trim_fails_on_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")

    def failed(*arguments):
        raise MeasureError("the edges do not reach back to 1.5e-08 s")
    monkeypatch.setattr(trim, "core_search", failed)
    assert trim.main(["--folder", str(tmp_path)]) == 1


def test_drift_aging_cap_follows_its_side():
    print("the drift bench's aging MIM at 1.66 um and at 3 um")
    assert drift.aging_cap(1.66) == "cap_cmim w=1.66u l=1.66u"
    assert drift.aging_cap(3.0) == "cap_cmim w=3u l=3u"
    for side in (1.0, float("nan")):
        with pytest.raises(MeasureError):
            drift.aging_cap(side)


class FakePair:
    """Ring S alone at 131 MHz, ring R slowed 0.15 % a code, and a pair pulled 0.5 % above N alone."""

    def __init__(self, session, folder, vdd):
        self.calls = FakePair.calls = []

    def frequency(self, code, ring):
        self.calls.append(("alone", "sr"[ring], code))
        return 131e6 if ring == 0 else 131e6 / (1 + 0.012 + 0.0015 * code)

    def whole_beats(self, code, stop):
        self.calls.append(("pair", code))
        return 1.005 / (0.012 + 0.0015 * code), 127e6


class FakeSession:
    def __init__(self, deck, log):
        pass

    def command(self, *lines):
        return ""

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        pass


def test_core_search_runs_ring_s_once_and_ring_r_per_code(tmp_path, monkeypatch):
    print("a bank whose 1/N is 1.2 % plus 0.15 % a code: N = 32 lies at code 12.8")
    monkeypatch.setattr(trim.sim, "Session", FakeSession)
    monkeypatch.setattr(trim.pair, "Pair", FakePair)
    code, best, n_alone, n_pair = trim.core_search(tmp_path)
    assert code == 13
    assert n_alone == pytest.approx(1 / (0.012 + 0.0015 * 13))
    assert n_pair == pytest.approx(1.005 * n_alone)
    ring_s = [call for call in FakePair.calls if call[:2] == ("alone", "s")]
    ring_r = [call[2] for call in FakePair.calls if call[:2] == ("alone", "r")]
    assert len(ring_s) == 1
    assert len(ring_r) == len(set(ring_r))
    assert sorted(call[1] for call in FakePair.calls if call[0] == "pair") == [12, 13, 14]
    # the pair is read only once the search is over
    first_pair = next(index for index, call in enumerate(FakePair.calls) if call[0] == "pair")
    assert all(call[0] == "pair" or call[2] in (12, 14) for call in FakePair.calls[first_pair:])
    assert best == pytest.approx(min(abs(1.005 / (0.012 + 0.0015 * one) - 32) for one in (12, 14))
                                 - abs(n_pair - 32))


def test_code_only_writes_the_searched_code_without_a_macro_reading(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(trim, "core_search", lambda *arguments: (17, 0.4, 31.2, 31.3))

    def confirm(*arguments):
        raise AssertionError("the macro was read")

    monkeypatch.setattr(trim, "confirm", confirm)
    written = tmp_path / "code.sp"
    assert trim.main(["--folder", str(tmp_path), "--code-only", "--write", str(written)]) == 0
    assert ".param trim_code=17" in written.read_text()


def test_full_trim_reads_the_macro(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(trim, "core_search", lambda *arguments: (17, 0.4, 31.2, 31.3))
    read = []

    def confirm(folder, code, *arguments):
        read.append(code)
        return {"n": [31], "n_ideal": 31.4}

    monkeypatch.setattr(trim, "confirm", confirm)
    assert trim.main(["--folder", str(tmp_path)]) == 0
    assert read == [17]


def test_code_only_keeps_a_failed_search_failing(tmp_path, monkeypatch):
    from berga.measure import MeasureError
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")

    def broken(*arguments):
        raise MeasureError("no whole beat")

    monkeypatch.setattr(trim, "core_search", broken)
    written = tmp_path / "code.sp"
    assert trim.main(["--folder", str(tmp_path), "--code-only", "--write", str(written)]) == 1
    assert not written.exists()
