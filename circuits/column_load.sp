* Column current sink, low-headroom self-cascode with a filtered gate
.subckt column_load vdda vss pd settle amp_rst col ibias

* power-down and settle complements
XMinvp pdb pd vdda vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinvn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsinvp settleb settle vdda vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsinvn settleb settle vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMainvp amp_rstb amp_rst vdda vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMainvn amp_rstb amp_rst vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reference branch, a copy of the output stack
XMr2 ibias ibias x vss sg13_hv_nmos w=120u l=1u ng=12 as=21.6p ad=18p ps=154u pd=132u   ; wide and short, the upper device sets the headroom
XMr1 x ibias xs vss sg13_hv_nmos w=8u l=2u ng=2 as=1.8p ad=1.44p ps=12.4u pd=8.6u   ; 1/30 of the upper W/L, about 0.19 V knee at slow
XMren xs pdb vss vss sg13_hv_nmos w=10u l=0.45u ng=2 as=2.25p ad=1.8p ps=14.5u pd=10.7u   ; matches the output enable
XMpd ibias pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate filter, 7.4 Mohm and 3.3 pF (6.5 kHz at tt)
* The filter keeps the bias core's noise off the column, because it is common
* to every column of a row and no CDS window takes it out. settle bypasses the
* resistor for the wake. In power-down only the feed is cut, so the held gate
* keeps its charge and the load restarts at its operating point.
XMcut ibias pdb feed vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRf feed gate vss rhigh w=0.5u l=45u b=49
XMbyp feed settle gate vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdum gate settleb gate vss sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u   ; takes back the switch charge on the gate, 0.6 of the switch (half size left a 12 nA step)
* The filter is bypassed again while the amplifier is reset, so the step that a
* pixel reset puts on the column, through the output device's drain-gate
* capacitance, does not leave the gate recovering for 22 us through the row.
* The noise sampled when the bypass opens is the same in both samples of a row.
XMbypr feed amp_rst gate vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdumr gate amp_rstb gate vss sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XCf gate vss cap_cmim w=44.7u l=44.7u

* output stack, 5 uA
XMc col gate y vss sg13_hv_nmos w=120u l=1u ng=12 as=21.6p ad=18p ps=154u pd=132u
XMb y gate ys vss sg13_hv_nmos w=8u l=2u ng=2 as=1.8p ad=1.44p ps=12.4u pd=8.6u
XMen ys pdb vss vss sg13_hv_nmos w=10u l=0.45u ng=2 as=2.25p ad=1.8p ps=14.5u pd=10.7u   ; cuts the branch in power-down
.ends column_load
