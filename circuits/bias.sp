* bias: constant-gm beta multiplier with power-down
.subckt bias vdda vss pd ibias_amp ibias_cmp ibias_ramp ibias_load vcasn vcasp

* power-down complement
XMinvp pdb pd vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.25p ad=0.25p ps=2u pd=2u
XMinvn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

* beta multiplier core
XM1 vn vn vss vss sg13_hv_nmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
XM2 vp vn nr vss sg13_hv_nmos w=16u l=2u ng=4 as=8p ad=8p ps=36u pd=36u ; K = 4
XR1 nr vss vss rsil w=0.5u l=1600u ; about 22 kohm for 5 uA a branch
XM3 vp vp vdda vdda sg13_hv_pmos w=8u l=4u as=4p ad=4p ps=17u pd=17u ; long L for supply rejection
XM4 vn vp vdda vdda sg13_hv_pmos w=8u l=4u as=4p ad=4p ps=17u pd=17u

* start-up
XMsup x pd vdda vdda sg13_hv_pmos w=0.5u l=100u as=0.25p ad=0.25p ps=2u pd=2u ; about 0.2 uA while the core runs
XMsense x vn vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u
XMinj vp x vss vss sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
XMsuoff x pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

* current outputs
XMoamp ibias_amp vp vdda vdda sg13_hv_pmos w=8u l=4u as=4p ad=4p ps=17u pd=17u
XMocmp ibias_cmp vp vdda vdda sg13_hv_pmos w=8u l=4u as=4p ad=4p ps=17u pd=17u
XMoramp ibias_ramp vp vdda vdda sg13_hv_pmos w=8u l=4u as=4p ad=4p ps=17u pd=17u
XMoload ibias_load vp vdda vdda sg13_hv_pmos w=8u l=4u as=4p ad=4p ps=17u pd=17u

* cascode gate voltages
XMcn_src vcasn vp vdda vdda sg13_hv_pmos w=8u l=4u as=4p ad=4p ps=17u pd=17u
XMcn vcasn vcasn vss vss sg13_hv_nmos w=1.4u l=4u as=1p ad=1p ps=5u pd=5u
XMcp_snk vcasp vn vss vss sg13_hv_nmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
XMcp vcasp vcasp vdda vdda sg13_hv_pmos w=6.4u l=4u as=1p ad=1p ps=5u pd=5u

* power-down clamps
XMpdvp vp pdb vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.5p ad=0.5p ps=3u pd=3u
XMpdvn vn pd vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMpdcn vcasn pd vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMpdcp vcasp pdb vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.5p ad=0.5p ps=3u pd=3u
.ends bias
