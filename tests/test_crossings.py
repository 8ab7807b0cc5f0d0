# Crossings record
import pytest

from berga import crossings, measure

KNOWN = {"delay_window": ("delay.delay_frac", None), "delay_bias": ("delay.i_bias_ua", None),
         "ring_frequency": ("ring.f_mhz", ["tt"])}

MET = """delay fast_low_hot: delay_frac=0.31, i_bias_ua=21.5, t_ref_ns=8.2
row delay_window, met on the schematic: 0.31 T_ref (at least 0.15, at most 0.5) at fast_low_hot
row delay_bias, missed on the schematic: 21.5 uA (at most 20) at fast_low_hot
Not a sign-off.
exit 1
"""


def test_read_log_known_answer():
    print("a delay run with one row met and one missed")
    figures, verdicts, failures, status = crossings.read_log(MET, "delay")
    assert figures == {"fast_low_hot": {"delay_frac": 0.31, "i_bias_ua": 21.5, "t_ref_ns": 8.2}}
    assert verdicts["delay_bias"][0] == "missed on the schematic"
    assert failures == [] and status == 1


def test_lines_pair_each_figure_with_its_row():
    figures, verdicts, failures, _ = crossings.read_log(MET, "delay")
    lines = crossings.lines_of("fast_low_hot", "delay", figures, verdicts, failures, KNOWN)
    by_figure = {line[3]: line for line in lines}
    assert by_figure["i_bias_ua"][5:] == ["delay_bias", "at most 20", "missed on the schematic"]
    assert by_figure["delay_frac"][6] == "at least 0.15, at most 0.5"
    assert by_figure["t_ref_ns"][7] == "no row"


def test_report_names_every_miss_in_either_order():
    first = ["a", "delay", "a", "i_bias_ua", "21.5", "delay_bias", "at most 20", "missed on the schematic"]
    second = ["b", "ring", "b", "f_mhz", "99", "ring_frequency", "at least 100, at most 150", "missed on the schematic"]
    for table in ([first, second], [second, first]):
        text = crossings.report(table, [])
        assert "Rows missed: 2." in text
        assert "delay_bias at a" in text and "ring_frequency at b" in text


def test_failed_and_unfinished_runs_fail():
    failed = "ring slow_cold: the measure t2 found nothing\nexit 1\n"
    assert crossings.read_log(failed, "ring")[2] == ["the measure t2 found nothing"]
    assert crossings.read_log("SIGNOFF ERROR: bad\nexit 2\n", "ring")[2] == ["SIGNOFF ERROR: bad"]
    with pytest.raises(measure.MeasureError):
        crossings.read_log("ring tt: f_mhz=130\n", "ring")
    assert crossings.read_log("garbage\nexit 0\n", "ring")[2]


def test_collect_marks_a_missing_log(tmp_path):
    table, broken = crossings.collect(tmp_path, ["slow_cold"], ["ring"], KNOWN)
    assert broken == ["slow_cold/ring"]
    assert table[0][7].startswith("not run")


def test_unknown_row_fails():
    figures, verdicts, failures, _ = crossings.read_log(MET, "delay")
    with pytest.raises(measure.MeasureError):
        crossings.lines_of("x", "delay", figures, verdicts, failures, {})


def test_row_held_at_fewer_corners_is_named_so():
    text = "ring slow_cold: f_mhz=97\nrow ring_frequency, missed on the schematic: 97 MHz (at least 100, at most 150) at slow_cold\nexit 1\n"
    lines = crossings.lines_of("slow_cold", "ring", *crossings.read_log(text, "ring")[:3], KNOWN)
    assert lines[0][5] == "ring_frequency (CI: tt)"


def test_a_row_of_several_runs_marks_its_worst_run():
    text = ("header slow_cold: fwd_mv=21.6\nheader slow_cold temp=-40: fwd_mv=139.9\n"
            "row header_forward, met on the schematic: 139.9 mV (at most 150) at slow_cold temp=-40; 2 values\nexit 0\n")
    known = {"header_forward": ("header.fwd_mv", None)}
    lines = crossings.lines_of("slow_cold", "header", *crossings.read_log(text, "header")[:3], known)
    status = {line[2]: line[7] for line in lines}
    assert status == {"slow_cold": "row judged at slow_cold temp=-40", "slow_cold temp=-40": "met on the schematic"}
