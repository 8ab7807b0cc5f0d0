# Lock edge search
import json

import pytest

from berga import lock
from berga.measure import MeasureError


def test_shift_for_known_answer():
    print("from a 3.2 % detune down to 1 %")
    assert lock.shift_for(0.01, 0.032) == pytest.approx(1 - 1.01 / 1.032)
    assert lock.shift_for(0.01, 0.032) == pytest.approx(0.02132, abs=1e-5)
    with pytest.raises(MeasureError):
        lock.shift_for(0.04, 0.032)


def test_bracket_in_either_order():
    points = {0.01: {"n_pair": 110}, 0.003: None, 0.006: {"n_pair": 240}}
    assert lock.bracket(points) == (0.003, 0.006)
    assert lock.bracket(dict(reversed(list(points.items())))) == (0.003, 0.006)
    assert lock.bracket({0.01: {}, 0.006: {}, 0.003: {}}) == (0.0, 0.003)


def test_bracket_takes_points_marked_locked():
    points = {0.01: {"n_pair": 110}, 0.006: {"n_alone": 166, "locked": True}}
    assert lock.bracket(points) == (0.006, 0.01)


def test_bracket_of_a_pair_locked_everywhere_fails():
    with pytest.raises(MeasureError):
        lock.bracket({0.01: None, 0.006: None})


def reader(edge):
    asked = []

    def read(detune):
        asked.append(detune)
        return {"n_pair": 1 / detune} if detune > edge else None
    return read, asked


def test_search_halves_toward_the_edge():
    print("a pair that locks below a detune of 0.45 %")
    read, asked = reader(0.0045)
    points = lock.search(read)
    assert asked[:3] == [0.01, 0.006, 0.003]
    assert len(asked) <= len(lock.DETUNES) + lock.EDGE_STEPS
    locked, beat = lock.bracket(points)
    assert locked < 0.0045 < beat
    assert beat - locked <= lock.RESOLUTION


def test_search_reads_no_fixed_detune_below_a_lock():
    print("a pair that locks below 0.83 %: 0.3 % is not read")
    read, asked = reader(0.0083)
    points = lock.search(read)
    assert asked[:2] == [0.01, 0.006]
    assert 0.003 not in asked
    locked, beat = lock.bracket(points)
    assert locked < 0.0083 < beat


def test_search_stops_at_the_goal():
    read, asked = reader(0.001)
    points = lock.search(read)
    assert asked == [0.01, 0.006, 0.003]
    assert lock.bracket(points) == (0.0, 0.003)


def test_record_lists_each_corner(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    point = {"detune_pct": 0.61, "n_alone": 164.0, "n_pair": 171.5, "pull_pp": 0.0267, "age_side_um": 3.1}
    marked = {"detune_pct": 0.302, "n_alone": 331.0, "locked": True}
    result = {"fresh_detune_pct": 3.22, "edge_pct": 0.61, "locked_below_pct": 0.3,
              "points": {"0.006": point, "0.003": marked, "0.002": None}}
    (folder / "lock.json").write_text(json.dumps(result))
    text = lock.record([folder, tmp_path / "fast_hot"], ["tt", "fast_hot"])
    assert "tt: fresh detune 3.220 %, beats down to 0.610 %" in text
    assert "goal 0.300 %: detune alone 0.302 %, N alone 331.00, locked" in text
    assert "goal 0.200 %: locked" in text
    assert "fast_hot: no record" in text
    assert "locked at a goal of 0.300 %" in text


def test_record_of_a_search_that_never_locked(tmp_path):
    point = {"detune_pct": 0.31, "n_alone": 322.0, "n_pair": 349.6, "pull_pp": 0.0243, "age_side_um": 4.5}
    result = {"fresh_detune_pct": 3.08, "edge_pct": 0.31, "locked_below_pct": 0.0, "points": {"0.003": point}}
    (tmp_path / "lock.json").write_text(json.dumps(result))
    text = lock.record([tmp_path], ["tt"])
    assert "no point read locked" in text
    assert "locked at a goal" not in text


def test_record_refuses_a_garbled_file(tmp_path):
    (tmp_path / "lock.json").write_text('{"edge_pct": 0.6}')
    with pytest.raises(MeasureError):
        lock.record([tmp_path], ["tt"])
    (tmp_path / "lock.json").write_text("not json")
    with pytest.raises(MeasureError):
        lock.record([tmp_path], ["tt"])


def test_lock_without_vdd_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert lock.main(["--folder", str(tmp_path)]) == 1
