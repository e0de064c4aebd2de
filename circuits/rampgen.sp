* rampgen: trimmed current ramp from a switched-capacitor reference
.subckt rampgen vdda vss pd sck trim5 trim4 trim3 trim2 trim1 trim0 run hold rst ramp ibias

* power-down complement
XMpdbp pdb pd vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.25p ad=0.25p ps=2u pd=2u
XMpdbn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

* bias input and sinks
XMbias ibias ibias vss vss sg13_hv_nmos w=5u l=2u as=2.5p ad=2.5p ps=11u pd=11u
XMbias_pd ibias pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XMtail tail ibias vss vss sg13_hv_nmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u ; 1 uA
XMcas_snk vcp ibias vss vss sg13_hv_nmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u ; 1 uA

* dac cascode gate
XMcas_dio vcp vcp vdda vdda sg13_hv_pmos w=1u l=4u as=0.5p ad=0.5p ps=3u pd=3u

* reference divider, 9/20 of vdda
XMdiv_sw div_top pd vdda vdda sg13_hv_pmos w=2u l=0.4u as=1p ad=1p ps=5u pd=5u
XRdiv_top div_top vref vss rhigh w=0.5u l=279.4u
XRdiv_bot vref vss vss rhigh w=0.5u l=228.6u

* ota
XMin_ref vg vref tail vss sg13_hv_nmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
XMin_fb nload vsc tail vss sg13_hv_nmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
XMload_dio nload nload vdda vdda sg13_hv_pmos w=2u l=4u as=1p ad=1p ps=5u pd=5u
XMload vg nload vdda vdda sg13_hv_pmos w=2u l=4u as=1p ad=1p ps=5u pd=5u
XCc vcc vg cap_cmim w=36.5u l=36.5u
XRz vcc vsc vss rppd w=0.5u l=10u
XMvg_pd vg pdb vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.5p ad=0.5p ps=3u pd=3u

* reference branch, 128 units
XMref_main ref_s vg vdda vdda sg13_hv_pmos w=128u l=2u ng=32 as=32p ad=32p ps=144u pd=144u
XMref_sw ref_c pd ref_s vdda sg13_hv_pmos w=8u l=0.4u ng=2 as=4p ad=4p ps=17u pd=17u
XMref_cas vsc vcp ref_c vdda sg13_hv_pmos w=32u l=1u ng=8 as=16p ad=16p ps=68u pd=68u
XCf vsc vss cap_cmim w=57.7u l=57.7u

* switched capacitor
XMs1 sctop ph1 vsc vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XMs2 sctop ph2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XCsc sctop vss cap_cmim w=13.82u l=13.82u   ; 286 fF at sck = 12.5 MHz, 1/(f Csc) = 280 kohm

* non-overlapping phases
XMgate_p1 ska sck vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.25p ad=0.25p ps=2u pd=2u
XMgate_p2 ska pdb vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.25p ad=0.25p ps=2u pd=2u
XMgate_n1 ska sck gate_m vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMgate_n2 gate_m pdb vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMskb_p skb ska vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.25p ad=0.25p ps=2u pd=2u
XMskb_n skb ska vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

XMnor1_p1 nor1_m ska vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.5p ad=0.5p ps=3u pd=3u
XMnor1_p2 ph1 del2 nor1_m vdda sg13_hv_pmos w=1u l=0.4u as=0.5p ad=0.5p ps=3u pd=3u
XMnor1_n1 ph1 ska vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XMnor1_n2 ph1 del2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XMnor2_p1 nor2_m skb vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.5p ad=0.5p ps=3u pd=3u
XMnor2_p2 ph2 del1 nor2_m vdda sg13_hv_pmos w=1u l=0.4u as=0.5p ad=0.5p ps=3u pd=3u
XMnor2_n1 ph2 skb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XMnor2_n2 ph2 del1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

XMd1a_p d1a ph1 vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.25p ad=0.25p ps=2u pd=2u
XMd1a_n d1a ph1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XMd1b_p del1 d1a vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.25p ad=0.25p ps=2u pd=2u
XMd1b_n del1 d1a vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XMd2a_p d2a ph2 vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.25p ad=0.25p ps=2u pd=2u
XMd2a_n d2a ph2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XMd2b_p del2 d2a vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.25p ad=0.25p ps=2u pd=2u
XMd2b_n del2 d2a vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

* dac, fixed 93 units
XMfix_main fix_s vg vdda vdda sg13_hv_pmos w=93u l=2u ng=31 as=31p ad=31p ps=105u pd=105u
XMfix_sw fix_c pd fix_s vdda sg13_hv_pmos w=6u l=0.4u ng=2 as=3p ad=3p ps=13u pd=13u
XMfix_cas dac vcp fix_c vdda sg13_hv_pmos w=23.25u l=1u ng=6 as=12p ad=12p ps=50u pd=50u

* dac, trimmed units
XMt5_inv_p t5b trim5 vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.25p ad=0.25p ps=2u pd=2u
XMt5_inv_n t5b trim5 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XMt5_main t5_s vg vdda vdda sg13_hv_pmos w=32u l=2u ng=8 as=16p ad=16p ps=68u pd=68u
XMt5_sw t5_c t5b t5_s vdda sg13_hv_pmos w=2u l=0.4u as=1p ad=1p ps=5u pd=5u
XMt5_cas dac vcp t5_c vdda sg13_hv_pmos w=8u l=1u ng=2 as=4p ad=4p ps=17u pd=17u

XMt4_inv_p t4b trim4 vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.25p ad=0.25p ps=2u pd=2u
XMt4_inv_n t4b trim4 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XMt4_main t4_s vg vdda vdda sg13_hv_pmos w=16u l=2u ng=4 as=8p ad=8p ps=36u pd=36u
XMt4_sw t4_c t4b t4_s vdda sg13_hv_pmos w=1u l=0.4u as=0.5p ad=0.5p ps=3u pd=3u
XMt4_cas dac vcp t4_c vdda sg13_hv_pmos w=4u l=1u as=2p ad=2p ps=9u pd=9u

XMt3_inv_p t3b trim3 vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.25p ad=0.25p ps=2u pd=2u
XMt3_inv_n t3b trim3 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XMt3_main t3_s vg vdda vdda sg13_hv_pmos w=8u l=2u ng=2 as=4p ad=4p ps=17u pd=17u
XMt3_sw t3_c t3b t3_s vdda sg13_hv_pmos w=0.5u l=0.4u as=0.25p ad=0.25p ps=2u pd=2u
XMt3_cas dac vcp t3_c vdda sg13_hv_pmos w=2u l=1u as=1p ad=1p ps=5u pd=5u

XMt2_inv_p t2b trim2 vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.25p ad=0.25p ps=2u pd=2u
XMt2_inv_n t2b trim2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XMt2_main t2_s vg vdda vdda sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
XMt2_sw t2_c t2b t2_s vdda sg13_hv_pmos w=0.5u l=0.4u as=0.25p ad=0.25p ps=2u pd=2u
XMt2_cas dac vcp t2_c vdda sg13_hv_pmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u

XMt1_inv_p t1b trim1 vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.25p ad=0.25p ps=2u pd=2u
XMt1_inv_n t1b trim1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XMt1_main t1_s vg vdda vdda sg13_hv_pmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
XMt1_sw t1_c t1b t1_s vdda sg13_hv_pmos w=0.5u l=0.4u as=0.25p ad=0.25p ps=2u pd=2u
XMt1_cas dac vcp t1_c vdda sg13_hv_pmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u

XMt0_inv_p t0b trim0 vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.25p ad=0.25p ps=2u pd=2u
XMt0_inv_n t0b trim0 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XMt0_main t0_s vg vdda vdda sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
XMt0_sw t0_c t0b t0_s vdda sg13_hv_pmos w=0.5u l=0.4u as=0.25p ad=0.25p ps=2u pd=2u
XMt0_cas dac vcp t0_c vdda sg13_hv_pmos w=0.5u l=2u as=0.25p ad=0.25p ps=2u pd=2u

* steering and reset
XMrun ramp run dac vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMhold vss hold dac vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XMrst ramp rst vss vss sg13_hv_nmos w=10u l=0.45u ng=2 as=5p ad=5p ps=21u pd=21u
XMramp_pd ramp pd vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XCramp ramp vss cap_cmim w=36.5u l=36.5u
.ends rampgen
