* comparator: two-stage auto-zeroed comparator for the single-slope ADC

.subckt comparator vdda vddd vss pd aout ramp az comp ibias

* control complements
XMazn azb az vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMazp azb az vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpdn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpdp pdb pd vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias
XMbias ibias ibias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMboff ibias pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input capacitors
XCramp ramp ramp_in cap_cmim w=7.75u l=7.75u
XCaout aout aout_in cap_cmim w=7.75u l=7.75u

* first stage
XMtail tail ibias vss vss sg13_hv_nmos w=6u l=2u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMinr mirror ramp_in tail vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMina out1 aout_in tail vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Loads run at a large Vsg (about 1.4 V) to keep the stored input level low.
* The ramp side then climbs about 1.1 V and stays below vdda.
XMldr mirror mirror vdda vdda sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlda out1 mirror vdda vdda sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* band limit for noise, at the cost of about 25 ns of delay
XCband out1 vss cap_cmim w=6.3u l=6.3u

* first-stage auto-zero
XMszr ramp_in azb mirror vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsza aout_in azb out1 vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage
XCcouple out1 gate2 cap_cmim w=4.5u l=4.5u
XMcs out2 gate2 vddd vddd sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMsrc out2 ibias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsz2 gate2 az out2 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgoff gate2 pdb vddd vddd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Both stage-two nodes go to vddd in power-down, so a high az cannot set
* the two pulls against each other through the switch.
XMooff out2 pdb vddd vddd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output buffer
XMi1n sq1 out2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi1p sq1 out2 vddd vddd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2n sq2 sq1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi2p sq2 sq1 vddd vddd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnon1 comp sq2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnon2 comp pd vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnop1 norm pd vddd vddd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMnop2 comp sq2 norm vddd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends comparator
