import pytest

from kumsel import loop

COMPARATOR = """.subckt comparator vdda vddd vss pd aout ramp az comp ibias
XMsza aout_in az out1 vss sg13_hv_nmos w=0.5u l=0.45u
XMsz2 gate2 az out2 vss sg13_hv_nmos w=1u l=1u
.ends comparator
"""

RAMPGEN = """.subckt rampgen vdda vss pd sck trim5 trim4 trim3 trim2 trim1 trim0 run hold rst ramp ibias
XMin_fb nload vsc tail vss sg13_hv_nmos w=4u l=2u
XMs1 sctop ph1 vsc vss sg13_hv_nmos w=0.5u l=0.45u
XMs2 sctop ph2 vss vss sg13_hv_nmos w=0.5u l=0.45u
XCsc sctop vss cap_cmim w=10u l=10u
.ends rampgen
"""


def test_worst_margin_in_both_orders():
    assert loop.worst_margin(60.0, 48.0) == 48.0
    assert loop.worst_margin(48.0, 60.0) == 48.0
    with pytest.raises(loop.LoopError):
        loop.worst_margin()


def test_averaged_switched_capacitor_known_answer():
    text = loop.average_rampgen(RAMPGEN)
    # 150 fF at 12.5 MHz averages to 533.33 kohm
    assert "Rsc_avg vsc vss 5.3333e+05" in text
    assert "XMs1" not in text and "XCsc" not in text
    assert "XMin_fb nload vfb tail" in text


def test_comparator_cut_at_both_switches():
    text = loop.cut_comparator(COMPARATOR)
    assert "XMsza cut1 az out1" in text and "XMsz2 cut2 az out2" in text
    assert "Vinj1 aout_in cut1" in text and ".ends comparator_cut" in text
    with pytest.raises(loop.LoopError):
        loop.cut_comparator(COMPARATOR.replace("XMsza aout_in", "XMsza other"))


def test_comparator_cut_in_an_extracted_netlist():
    # Magic's names, drain and source the other way round, and a switch on the
    # same nodes under another gate that must be left alone
    extracted = """.subckt comparator vdda vddd vss pd aout ramp az comp ibias
X30 out1 az aout_in vss sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u
X31 out1 azb aout_in vss sg13_hv_nmos w=0.5u l=0.45u
X45 out2 az gate2 vss sg13_hv_nmos w=1u l=0.45u
Cw14 aout_in az 1.09e-15
.ends comparator
"""
    text = loop.cut_comparator(extracted)
    assert "X30 out1 az cut1 vss" in text and "X45 out2 az cut2 vss" in text
    assert "X31 out1 azb aout_in" in text and "Cw14 aout_in az" in text
    with pytest.raises(loop.LoopError):
        loop.cut_comparator(extracted.replace("X31 out1 azb", "X31 out1 az"))


def test_figures_missing_or_garbled_fail():
    assert loop.figures_from("pm_az1 = 61.5\npm_az2 = 70\n", ["pm_az1", "pm_az2"]) == {
        "pm_az1": 61.5, "pm_az2": 70.0}
    with pytest.raises(loop.LoopError):
        loop.figures_from("pm_az1 = 61.5\n", ["pm_az1", "pm_az2"])
    with pytest.raises(loop.LoopError):
        loop.figures_from("pm_az1 = nope\n", ["pm_az1"])


def test_ramp_operating_point_must_be_closed_loop():
    assert loop.closed_loop(0.001) == 0.001
    with pytest.raises(loop.LoopError):
        loop.closed_loop(1.215)
    with pytest.raises(loop.LoopError):
        loop.closed_loop(float("nan"))
