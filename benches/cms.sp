CMS modes: x16 mid-scale on the test pixel at M = 1, 2 and 4
.include circuits/kumsel.sp

* Three rows in one transient, at M = 1, 2 and 4: the co-simulated logic does
* not survive a reset between transients. A row takes 289 + 352 M cycles from
* the first clock edge after its start, and its transfer phase opens 137 + 80 M
* cycles in. The test pixel steps by about 128 codes at x16 during each
* transfer and returns after the row. Each row takes the configuration loaded
* before its start.
.param v_reset=2.2 v_step=36m
.include benches/rig.sp

* 100 MHz bench clock once the supplies are up, power-down low
Vclk clk_src 0 PULSE(0 {vddd} 300n 0.1n 0.1n 4.9n 10n)
Vpd pd_src 0 0

* configuration: x16, test pixel, trim 32, M = 1 then 2 then 4
Vrstn rstn_a 0 PWL(0 0 20n 0 20.2n {vddd})
Vload load_a 0 PWL(0 0 400n 0 400.2n {vddd} 420n {vddd} 420.2n 0
+ 9.12u 0 9.1202u {vddd} 9.14u {vddd} 9.1402u 0 19.22u 0 19.2202u {vddd} 19.24u {vddd} 19.2402u 0)
Vstart start_a 0 PWL(0 0 2.6u 0 2.6002u {vddd} 2.62u {vddd} 2.6202u 0
+ 9.2u 0 9.2002u {vddd} 9.22u {vddd} 9.2202u 0 19.3u 0 19.3002u {vddd} 19.32u {vddd} 19.3202u 0)
Vm1 m1_a 0 PWL(0 0 19.2u 0 19.2002u {vddd})
Vm0 m0_a 0 PWL(0 0 9.1u 0 9.1002u {vddd} 19.2u {vddd} 19.2002u 0)
Vg1 g1_a 0 {vddd}
Vg0 g0_a 0 0
Vt5 t5_a 0 {vddd}
Vt4 t4_a 0 0
Vt3 t3_a 0 0
Vt2 t2_a 0 0
Vt1 t1_a 0 0
Vt0 t0_a 0 0
Vtest test_a 0 {vddd}

* test pixel: steps at 5.08, 12.48 and 24.18 us, back after each row
Vvt vtest_src 0 PWL(0 0 200n {v_reset}
+ 5.08u {v_reset} 5.1u {v_reset-v_step} 9.1u {v_reset-v_step} 9.12u {v_reset}
+ 12.48u {v_reset} 12.5u {v_reset-v_step} 19.16u {v_reset-v_step} 19.18u {v_reset}
+ 24.18u {v_reset} 24.2u {v_reset-v_step} 36.32u {v_reset-v_step} 36.34u {v_reset})
Rvt vtest_src vtest 1k

* pixel idle, photodiode dark
.include benches/photodiode.sp
Xpd fd_in tx_d dark 0 photodiode

.control
set num_threads=1
* xtrtol keeps the analog step control that XSPICE devices otherwise tighten
option method=gear xtrtol=7 klu
save v(done) v(clip) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
* the rows end near 9.0, 19.1 and 36.3 us
tran 1n 36.5u 0 10n
set wr_singlescale
set wr_vecnames
wrdata cms.dat v(done) v(clip) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
