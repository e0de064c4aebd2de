Dark conversion at M = 1 and x1: offset from crossing times, counted code, reset crossing
.include circuits/kumsel.sp

.param m_sel=0 gain_sel=0 trim_code=32 use_test=0 t_start=2.6u
.include benches/rig.sp
.include benches/config.sp

* 100 MHz bench clock once the supplies are up, power-down low
Vclk clk_src 0 PULSE(0 {vddd} 300n 0.1n 0.1n 4.9n 10n)
Vpd pd_src 0 0

* dark photodiode: no charge, so only the transfer gate's own junction loads fd_in
Iph fd_in 0 0

* test pixel parked below its threshold
Vvt vtest_src 0 0
Rvt vtest_src vtest 1k

.control
set num_threads=1
* xtrtol keeps the analog step control that XSPICE devices otherwise tighten
option method=gear xtrtol=7
save v(run_d) v(comp) v(done) v(clip) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 1n 8.6u
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(run_d) v(comp) v(done) v(clip) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
