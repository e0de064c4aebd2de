* Cascoded column current sink, self-biased from one reference
.subckt column_load vdda vss pd col ibias

* single-branch cascode bias: the lower device runs near triode and leaves the cascode its drain room
XMr2 ibias ibias x vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; wide for a small overdrive
XMr1 x ibias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; W/L 1/8 of the cascode, 98 % of the current at 0.30 to 0.33 V

* output stack, 5 uA, about 15 Mohm
XMc col ibias y vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMb y ibias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down
XMpd ibias pd vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends column_load
