* 4T pixel: reset, transfer, source follower, select
.subckt pixel vdda vss col rs rst tx fd_in

* reset and transfer
XMrst vdda rst fd vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; small, little junction on FD
* as=0 does not remove the source junction: the kit's model then gives the
* source its default one (0.17 um2, 1.68 um), as on a drawn n+ source, where
* a pinned photodiode has none (signoff/pending, dark_code_x16_m4)
XMtx fd tx fd_in vss sg13_hv_nmos w=0.5u l=0.5u as=0 ad=0.17p ps=0 pd=1.68u   ; 0.5 um as XMrst, for little junction and overlap on FD

* floating diffusion wiring
XCwfd fd vss cparasitic c=0.1f

* source follower and select
* No MIM on FD. The follower gate brings most of its capacitance, and the
* width is set for 45 uV/e- through the transfer gate (3.36 fF with tx off,
* the tx channel adds the rest while charge moves). The short channel lowers
* Vgs for column headroom.
XMsf vdda fd sf vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsel sf rs col vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends pixel
