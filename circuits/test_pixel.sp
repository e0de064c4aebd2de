* Test pixel: source follower and select, gate driven from outside
.subckt test_pixel vdda vss col rs vtest

* same follower and select as the pixel, so the levels match
XMsf vdda vtest sf vss sg13_hv_nmos w=0.8u l=0.6u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMsel sf rs col vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends test_pixel
