import math

import pytest

from kumsel import frame, measure

NS = 1e-9


def test_crossing_interpolates_and_keeps_direction():
    time = [0.0, 10.0]
    assert measure.crossings(time, [0.0, 1.0], 0.35) == [pytest.approx(3.5)]
    assert measure.crossings(time, [0.0, 1.0], 0.35, rising=False) == []
    assert measure.crossings(time, [1.0, 0.0], 0.35, rising=False) == [pytest.approx(6.5)]


def ramp_waveform(starts, length, cross_after, falling_comp=False):
    """run high from each start for `length` periods, comp rising `cross_after` periods in."""
    time, run, comp = [0.0], [0.0], [1.0 if falling_comp else 0.0]
    for start, cross in zip(starts, cross_after):
        edge = start + cross * 10 * NS
        stop = start + length * 10 * NS
        for t, r, c in ((start - 0.05 * NS, 0, 0), (start + 0.05 * NS, 1, 0), (edge - 0.05 * NS, 1, 0),
                        (edge + 0.05 * NS, 1, 1), (stop, 1, 1), (stop + 0.1 * NS, 0, 1),
                        (stop + 100 * NS, 0, 0)):
            time.append(t)
            run.append(r)
            comp.append(1 - c if falling_comp else c)
    return time, run, comp


def test_ramp_counts_known_answer():
    time, run, comp = ramp_waveform([100 * NS, 1000 * NS], 64, [12.3, 40.0])
    counts = measure.ramp_counts(time, run, comp, 0.5)
    assert counts == [pytest.approx(12.3, abs=1e-6), pytest.approx(40.0, abs=1e-6)]


def test_ramp_counts_swapped_edge_finds_no_crossing():
    time, run, comp = ramp_waveform([100 * NS], 64, [12.3], falling_comp=True)
    assert measure.ramp_counts(time, run, comp, 0.5) != [pytest.approx(12.3, abs=0.5)]


def test_ramp_counts_late_crossing_inside_latency():
    time, run, comp = ramp_waveform([100 * NS], 64, [65.5])
    assert measure.ramp_counts(time, run, comp, 0.5) == [pytest.approx(65.5, abs=1e-6)]


def test_cds_offset_sub_lsb_sign_and_average():
    assert measure.cds_offset([12.2], [12.5]) == pytest.approx(0.3)
    assert measure.cds_offset([12.5], [12.2]) == pytest.approx(-0.3)
    assert measure.cds_offset([12.2, 12.2], [12.5, 12.5]) == pytest.approx(0.3)


def test_cds_offset_missing_crossing_fails():
    with pytest.raises(measure.MeasureError):
        measure.cds_offset([12.2], [None])
    with pytest.raises(measure.MeasureError):
        measure.cds_offset([], [])


def test_code_from_bits():
    assert measure.code_from_bits([1] * 8 + [0, 1, 0, 0]) == -12
    assert measure.code_from_bits([0, 1] + [0] * 10) == 1024
    with pytest.raises(measure.MeasureError):
        measure.code_from_bits([0, 1, 2] + [0] * 9)
    with pytest.raises(measure.MeasureError):
        measure.code_from_bits([0] * 11)


def test_logic_level_refuses_mid_rail_and_nan():
    assert measure.logic_level(0.05, 1.2) == 0
    assert measure.logic_level(1.15, 1.2) == 1
    for bad in (0.6, math.nan):
        with pytest.raises(measure.MeasureError):
            measure.logic_level(bad, 1.2)


def test_gain_error_known_answer_and_order():
    assert measure.gain_error_pct(20, 224.8) == pytest.approx(0.0)
    assert measure.gain_error_pct(20, 230) == pytest.approx(2.5390625)
    assert measure.gain_error_pct(20, 122.4) == pytest.approx(-50.0)
    with pytest.raises(measure.MeasureError):
        measure.gain_error_pct(230, 20)


def test_mid_deviation_sign():
    assert measure.mid_deviation_lsb(20, 123.4, 224.8) == pytest.approx(1.0)
    assert measure.mid_deviation_lsb(20, 121.4, 224.8) == pytest.approx(-1.0)


def test_worst_ratio_error_picks_worst_in_both_orders():
    assert measure.worst_ratio_error_pct({1: 128, 2: 256, 4: 520}) == pytest.approx(1.5625)
    assert measure.worst_ratio_error_pct({1: 128, 2: 250, 4: 512}) == pytest.approx(2.34375)
    assert measure.worst_ratio_error_pct({1: 128, 2: 256, 4: 500}) == pytest.approx(2.34375)
    with pytest.raises(measure.MeasureError):
        measure.worst_ratio_error_pct({2: 256})


def test_read_table_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "none.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text("time v(comp)\n0 0\n1e-9 zz\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(bad)
    short = tmp_path / "short.dat"
    short.write_text("time v(comp)\n0 0\n1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(short)


def test_frame_figures_needs_every_column():
    with pytest.raises(measure.MeasureError):
        frame.frame_figures({"time": [0, 1], "v(run_d)": [0, 0]}, 1, 1.2)
