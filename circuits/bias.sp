* bias: constant-gm beta multiplier that holds its state through power-down
.subckt bias vdda vss pd ibias_amp ibias_cmp ibias_ramp ibias_load vcasn vcasp

* power-down complement
XMinvp pdb pd vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.25p ad=0.25p ps=2u pd=2u
XMinvn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

* Power-down opens a switch in every branch between the drain and the gate line,
* never at the source and never as a gate clamp. The gate lines vp, vn, vcasn and
* vcasp then keep their charge and the mirrors restart from the held point. A
* source-side switch lets the source float down and drags the gate with it.

* beta multiplier core
XM1 d1 vn vss vss sg13_hv_nmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
XS1 vn pdb d1 vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XM2 d2 vn nr vss sg13_hv_nmos w=16u l=2u ng=4 as=8p ad=8p ps=36u pd=36u ; K = 4
XS2 vp pd d2 vdda sg13_hv_pmos w=1u l=0.4u as=0.5p ad=0.5p ps=3u pd=3u
XR1 nr vss vss rsil w=0.5u l=1600u ; about 22 kohm for 5 uA a branch
XM3 d3 vp vdda vdda sg13_hv_pmos w=8u l=4u as=4p ad=4p ps=17u pd=17u ; long L for supply rejection
XS3 vp pd d3 vdda sg13_hv_pmos w=1u l=0.4u as=0.5p ad=0.5p ps=3u pd=3u
XM4 d4 vp vdda vdda sg13_hv_pmos w=8u l=4u as=4p ad=4p ps=17u pd=17u
XS4 vn pdb d4 vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u

* start-up
XMsup x pd vdda vdda sg13_hv_pmos w=0.5u l=100u as=0.25p ad=0.25p ps=2u pd=2u ; about 0.2 uA while the core runs
XMsense x vn vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u
XMinj vp x vss vss sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
XMsuoff x pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XCx x vss cap_cmim w=2.6u l=2.6u ; 10 fF, x was left with no capacitance when pd rose and the simulator stalled there

* current outputs
XMoamp doamp vp vdda vdda sg13_hv_pmos w=8u l=4u as=4p ad=4p ps=17u pd=17u
XSoamp ibias_amp pdb doamp vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMocmp docmp vp vdda vdda sg13_hv_pmos w=8u l=4u as=4p ad=4p ps=17u pd=17u
XSocmp ibias_cmp pdb docmp vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMoramp doramp vp vdda vdda sg13_hv_pmos w=8u l=4u as=4p ad=4p ps=17u pd=17u
XSoramp ibias_ramp pdb doramp vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMoload doload vp vdda vdda sg13_hv_pmos w=8u l=4u as=4p ad=4p ps=17u pd=17u
XSoload ibias_load pdb doload vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u

* cascode gate voltages
XMcn_src dcn vp vdda vdda sg13_hv_pmos w=8u l=4u as=4p ad=4p ps=17u pd=17u
XScn_src vcasn pdb dcn vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMcn dcn_n vcasn vss vss sg13_hv_nmos w=1.4u l=4u as=1p ad=1p ps=5u pd=5u
XScn vcasn pdb dcn_n vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMcp_snk dcp vn vss vss sg13_hv_nmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
XScp_snk vcasp pd dcp vdda sg13_hv_pmos w=1u l=0.4u as=0.5p ad=0.5p ps=3u pd=3u
XMcp dcp_p vcasp vdda vdda sg13_hv_pmos w=6.4u l=4u as=1p ad=1p ps=5u pd=5u
XScp vcasp pd dcp_p vdda sg13_hv_pmos w=1u l=0.4u as=0.5p ad=0.5p ps=3u pd=3u
.ends bias
