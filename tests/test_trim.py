import os

import pytest

from kumsel import frame, measure, trim

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name, count):
    return frame.read_codes(measure.read_table(os.path.join(CASES, name)), count, 1.2)


def test_code_from_span_known_answers():
    assert trim.trim_code_from_span(204.8) == 32
    # a slow ramp stretches the span, so the code goes up
    assert trim.trim_code_from_span(230.4) == 48
    assert trim.trim_code_from_span(190.0) == 23
    assert trim.trim_code_from_span(204.8, code=40) == 40


def test_code_from_span_out_of_range_fails():
    for span in (300.0, 140.0, 0.0, -20.0):
        with pytest.raises(trim.TrimError):
            trim.trim_code_from_span(span)


def test_read_codes_good():
    assert read("codes_good.dat", 2) == [25, 230]


def test_read_codes_garbled_fails():
    with pytest.raises(measure.MeasureError, match="garbled"):
        read("codes_garbled.dat", 2)


def test_read_codes_clipped_fails():
    with pytest.raises(measure.MeasureError, match="clipped"):
        read("codes_clipped.dat", 2)


def test_read_codes_missing_frame_fails():
    with pytest.raises(measure.MeasureError, match="1 frames finished"):
        read("codes_missing.dat", 2)


def test_read_codes_missing_file_fails():
    with pytest.raises(measure.MeasureError):
        read("no_such_file.dat", 2)


def test_gate_steps_follow_the_follower_gain():
    # a follower of gain 0.8 with 0.9 V of offset
    sweep = [(g / 100, 0.8 * (g / 100 - 0.9)) for g in range(70, 231)]
    low, high = trim.gate_steps(sweep, [0.1, 0.9])
    assert low == pytest.approx(0.125)
    assert high == pytest.approx(1.125)
    with pytest.raises(trim.TrimError):
        trim.gate_steps(sweep, [2.0])


def test_corner_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(trim.TrimError):
        trim.Corner("/nonexistent")
