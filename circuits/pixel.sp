* 4T pixel: reset, transfer, source follower, select
.subckt pixel vdda vss col rs rst tx fd_in

* reset and transfer
XMrst vdda rst fd vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; small, little junction on FD
XMtx fd tx fd_in vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* floating diffusion, 3.56 fF in all for 45 uV/e-
XCfd fd vss cap_cmim w=1.14u l=1.14u   ; smallest MIM, 1.95 fF, the devices bring the rest
XCwfd fd vss cparasitic c=0.1f

* source follower and select
XMsf vdda fd sf vss sg13_hv_nmos w=0.8u l=0.6u as=0.272p ad=0.272p ps=2.28u pd=2.28u   ; 0.6 um gate against 1/f noise
XMsel sf rs col vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends pixel
