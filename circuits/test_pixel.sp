* Test pixel: source follower and select, gate driven from outside
.subckt test_pixel vdda vss col rs vtest

* same follower and select as the pixel, so the levels match
XMsf vdda vtest sf vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsel sf rs col vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends test_pixel
