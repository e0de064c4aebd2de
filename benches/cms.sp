CMS modes: x16 mid-scale on the test pixel at M = 1, 2 and 4
.include circuits/kumsel.sp

* Three rows in one transient, at M = 1, 2 and 4: the co-simulated logic does
* not survive a reset between transients. A row takes 238 + 352 M cycles from
* the first clock edge after its start, and its transfer phase opens 137 + 80 M
* cycles in. The test pixel steps by about 128 codes at x16 during each
* transfer and returns after the row.
.param v_reset=2.2 v_step=36m
.include benches/rig.sp

* 100 MHz bench clock once the supplies are up, power-down low
Vclk clk_src 0 PULSE(0 {vddd} 300n 0.1n 0.1n 4.9n 10n)
Vpd pd_src 0 0

* configuration: x16, test pixel, trim 32, M = 1 then 2 then 4
Vrstn rstn_a 0 PWL(0 0 20n 0 20.2n {vddd})
Vload load_a 0 PWL(0 0 400n 0 400.2n {vddd} 420n {vddd} 420.2n 0
+ 8.8u 0 8.8002u {vddd} 8.82u {vddd} 8.8202u 0 18.7u 0 18.7002u {vddd} 18.72u {vddd} 18.7202u 0)
Vstart start_a 0 PWL(0 0 2.6u 0 2.6002u {vddd} 2.62u {vddd} 2.6202u 0
+ 9u 0 9.0002u {vddd} 9.02u {vddd} 9.0202u 0 18.9u 0 18.9002u {vddd} 18.92u {vddd} 18.9202u 0)
Vm1 m1_a 0 PWL(0 0 18.6u 0 18.6002u {vddd})
Vm0 m0_a 0 PWL(0 0 8.7u 0 8.7002u {vddd} 18.6u {vddd} 18.6002u 0)
Vg1 g1_a 0 {vddd}
Vg0 g0_a 0 0
Vt5 t5_a 0 {vddd}
Vt4 t4_a 0 0
Vt3 t3_a 0 0
Vt2 t2_a 0 0
Vt1 t1_a 0 0
Vt0 t0_a 0 0
Vtest test_a 0 {vddd}

* test pixel: steps at 5.08, 12.28 and 23.78 us, back after each row
Vvt vtest_src 0 PWL(0 0 200n {v_reset}
+ 5.08u {v_reset} 5.1u {v_reset-v_step} 8.6u {v_reset-v_step} 8.62u {v_reset}
+ 12.28u {v_reset} 12.3u {v_reset-v_step} 18.55u {v_reset-v_step} 18.57u {v_reset}
+ 23.78u {v_reset} 23.8u {v_reset-v_step} 35.5u {v_reset-v_step} 35.52u {v_reset})
Rvt vtest_src vtest 1k

* pixel idle, photodiode dark
Iph fd_in 0 0

.control
set num_threads=1
* xtrtol keeps the analog step control that XSPICE devices otherwise tighten
option method=gear xtrtol=7
save v(done) v(clip) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 1n 35.6u
set wr_singlescale
set wr_vecnames
wrdata cms.dat v(done) v(clip) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
