# Ring pair measurements
import math

import pytest

from berga import measure, pair


def test_count_known_answer():
    print("f_R 125 MHz against f_S 129 MHz")
    assert pair.count(125e6, 129e6) == pytest.approx(31.25)
    assert pair.count(129e6, 125e6) == pytest.approx(-32.25)
    assert pair.count(125e6, 125e6) == math.inf


def test_mismatch_sign_and_scale():
    assert pair.mismatch(101e6, 99e6) == pytest.approx(0.02)
    assert pair.mismatch(99e6, 101e6) == pytest.approx(-0.02)


def test_fit_of_a_straight_bank():
    print("1/N from 0.1 % at code 0 in steps of 0.27 %")
    codes = [0, 15, 16, 31]
    step, offset, departure = pair.fit(codes, [0.001 + 0.0027 * code for code in codes])
    assert step == pytest.approx(0.0027)
    assert offset == pytest.approx(0.001)
    assert departure == pytest.approx(0, abs=1e-9)


def test_fit_finds_a_bent_code():
    codes = [0, 15, 16, 31]
    values = [0.0027 * code for code in codes]
    values[2] += 0.0027
    assert pair.fit(codes, values)[2] > 0.5


def test_fit_refuses_a_falling_bank_and_too_few_codes():
    with pytest.raises(measure.MeasureError):
        pair.fit([0, 16, 31], [0.09, 0.05, 0.01])
    with pytest.raises(measure.MeasureError):
        pair.fit([0, 31], [0.0, 0.08])
    with pytest.raises(measure.MeasureError):
        pair.fit([0, 16, 31], [0.0, float("nan"), 0.08])


def test_candidates_straddle_the_target():
    # 1/32 = 0.03125 lies at code 11.2 on this line
    assert pair.candidates(0.0027, 0.001) == [11, 12]
    assert pair.candidates(0.0027, 0.05) == [0, 1]
    assert pair.candidates(0.0001, -0.01) == [31]


def test_nearest_picks_the_nearer_code_in_either_order():
    # N is 33.0 at code 11 and 31.5 at code 12
    readings = {11: (125e6 * (1 + 1 / 33), 125e6), 12: (125e6 * (1 + 1 / 31.5), 125e6)}
    assert pair.nearest(readings) == 12
    assert pair.nearest(dict(reversed(list(readings.items())))) == 12
    swapped = {11: readings[12], 12: readings[11]}
    assert pair.nearest(swapped) == 11


def test_nearest_needs_a_reading():
    with pytest.raises(measure.MeasureError):
        pair.nearest({})


class FakeSession:
    """Answers the pair's commands with a sine of a frequency that depends on the ring run."""

    def __init__(self, folder, frequencies, text=None):
        self.folder, self.frequencies, self.text, self.ring = folder, frequencies, text, None
        self.sent = []

    def command(self, *lines):
        self.sent += lines
        for line in lines:
            if line.startswith("alterparam run_s="):
                self.ring = 0 if line.endswith("=1") else None
            if line.startswith("alterparam run_r=") and line.endswith("=1"):
                self.ring = 1 if self.ring is None else "both"
            if line.startswith("wrdata") and self.text is not None:
                (self.folder / "pair.txt").write_text(self.text)
            elif line.startswith("wrdata"):
                columns = line.split()[2:]
                time = [index * 10e-12 for index in range(int((pair.WARM + pair.WINDOW) / 10e-12) + 1)]
                frequencies = [self.frequencies[pair.COLUMNS.index(column)] for column in columns]
                rows = [f"{t:.6e} " + " ".join(f"{0.6 + 0.6 * math.sin(2 * math.pi * frequency * t):.6f}"
                                               for frequency in frequencies) for t in time]
                (self.folder / "pair.txt").write_text(f"time {' '.join(columns)}\n" + "\n".join(rows) + "\n")
        return ""


def test_frequencies_run_each_ring_alone(tmp_path):
    print("ring S alone at 130 MHz, ring R alone at 125 MHz")
    session = FakeSession(tmp_path, {0: 130e6, 1: 125e6})
    f_stress, f_ref = pair.Pair(session, tmp_path, 1.2).frequencies(5)
    assert f_stress == pytest.approx(130e6, rel=1e-4)
    assert f_ref == pytest.approx(125e6, rel=1e-4)
    assert "alterparam code=5" in session.sent
    assert session.sent.index("alterparam run_s=1") < session.sent.index("alterparam run_r=1")
    assert session.sent.count("alterparam run_s=1") == 1 and session.sent.count("alterparam run_r=1") == 1


def test_frequencies_refuse_a_bad_wave_or_code(tmp_path):
    print("a flat wave, a garbled file, no file and a code out of range")
    flat = "time v(xdut.out_s)\n0 0.0\n1e-9 0.0\n2e-9 0.0\n"
    garbled = "time v(xdut.out_s)\n0 0.0\n1e-9 zero\n2e-9 1.2\n"
    for text in (flat, garbled, ""):
        with pytest.raises(measure.MeasureError):
            pair.Pair(FakeSession(tmp_path, {0: 130e6, 1: 125e6}, text), tmp_path, 1.2).frequencies(0)
    with pytest.raises(measure.MeasureError):
        pair.Pair(FakeSession(tmp_path, {0: 130e6, 1: 125e6}), tmp_path, 1.2).frequencies(32)


def test_deck_takes_the_extracted_core(tmp_path):
    print("the pair deck on an extracted netlist and on the schematics")
    netlist = tmp_path / "berga_core.spice"
    netlist.write_text(".subckt berga_core VDD VSS\n.ends\n")
    text = pair.deck(tmp_path, netlist=netlist).read_text()
    assert f'.include "{netlist}"' in text
    assert ".subckt berga_ring" not in text
    assert "xdut vdd 0" in text
    text = pair.deck(tmp_path).read_text()
    for cell in pair.CELLS:
        assert f".subckt {cell} " in text


def test_run_length_holds_the_slips():
    print("two slips of N = 80 at 125 MHz, a quarter longer")
    assert pair.run_length(80, 125e6, slips=2) == pytest.approx(pair.WARM + (2 * 80 * 1.25 + 2) / 125e6)
    assert pair.run_length(32, 125e6) < pair.run_length(32, 125e6, slips=2)
    for count in (float("inf"), -32.0, float("nan")):
        with pytest.raises(measure.MeasureError):
            pair.run_length(count, 125e6)
