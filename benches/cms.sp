CMS modes: x16 mid-scale on the test pixel at M = 1, 2 and 4
.include circuits/kumsel.sp

* The transfer phase opens (137 + 80 M) cycles after the row starts, the row
* takes 238 + 352 M cycles, and it starts on the first clock edge after t_start.
.param m_sel=0 gain_sel=2 trim_code=32 use_test=1 t_start=2.6u
.param ramps={pow(2,m_sel)}
.param t_sig={t_start + 10n + (137 + 80*ramps)*10n + 300n}
.param v_reset=2.2 v_step=36m
.include benches/rig.sp
.include benches/config.sp

* 100 MHz bench clock once the supplies are up, power-down low
Vclk clk_src 0 PULSE(0 {vddd} 300n 0.1n 0.1n 4.9n 10n)
Vpd pd_src 0 0

* test pixel: reset level, then a step of about 128 codes at x16 during transfer
Vvt vtest_src 0 PWL(0 0 200n {v_reset} {t_sig} {v_reset} {t_sig+20n} {v_reset-v_step})
Rvt vtest_src vtest 1k

* pixel idle, photodiode dark
Iph fd_in 0 0

.control
set num_threads=1
* xtrtol keeps the analog step control that XSPICE devices otherwise tighten
option method=gear xtrtol=7
set wr_singlescale
set wr_vecnames
save v(run_d) v(comp) v(done) v(clip) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)

tran 1n 8.6u
wrdata cms_m1.dat v(run_d) v(comp) v(done) v(clip) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)

alterparam m_sel=1
reset
tran 1n 12.3u
wrdata cms_m2.dat v(run_d) v(comp) v(done) v(clip) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)

alterparam m_sel=2
reset
tran 1n 19.4u
wrdata cms_m4.dat v(run_d) v(comp) v(done) v(clip) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
