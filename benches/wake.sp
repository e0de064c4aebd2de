Wake from power-down: settling, then the first row after wake against a settled row
.include circuits/kumsel.sp

* The macro powers on and settles, sleeps from t_sleep with the bench clock
* running, and wakes at t_wake. Start is held high from just after the wake,
* so the logic takes the first row as soon as its wake counter has run. A
* second row at the same test pixel level follows once the first has ended.
.param m_sel=0 gain_sel=0 trim_code=32 use_test=1 t_sleep=4.6u t_wake=6.1u
.param v_reset=2.2 v_step=0.6
.include benches/rig.sp
.include benches/config.sp

.include benches/clock_gate.sp
* pd edges take 2 ns: with 0.2 ns the tt power deck stopped on the first
* edge with 'timestep too small', as the held bias branches opened
Vpd pd_src 0 PWL(0 0 {t_sleep} 0 {t_sleep+2n} {vddd} {t_wake} {vddd} {t_wake+2n} 0)
Vstart start_a 0 PWL(0 0 {t_wake+0.1u} 0 {t_wake+0.1002u} {vddd} {t_wake+2.05u} {vddd} {t_wake+2.0502u} 0
+ {t_wake+8.6u} 0 {t_wake+8.6002u} {vddd} {t_wake+8.62u} {vddd} {t_wake+8.6202u} 0)
* dark photodiode
.include benches/photodiode.sp
Xpd fd_in tx_d dark 0 photodiode

* test pixel: steps down at the row's transfer pulse (tx while rst is low) and
* returns when the next row resets its pixel, whenever the row started
Arow [tx_d rst_d] [dtx drst] row_in
.model row_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
Ahigh dhigh row_high
.model row_high d_pullup
Atransfer dhigh dtx NULL drst dstep dstep_n row_ff
.model row_ff d_dff
Astep [dstep] [step] row_out
.model row_out dac_bridge out_low=0 out_high=1 t_rise=20n t_fall=20n
Bvt vtest_src 0 V = {v_reset} - {v_step}*v(step)
Rvt vtest_src vtest 1k

.control
set num_threads=1
* xtrtol keeps the analog step control that XSPICE devices otherwise tighten
option method=gear xtrtol=7 klu
save v(pd) v(rst_d) v(run_d) v(comp) v(xk.aout) v(xk.ramp) v(xk.xramp.vgd)
* the second row ends near 21.1 us
tran 1n 21.3u 0 10n
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(pd) v(rst_d) v(run_d) v(comp) v(xk.aout) v(xk.ramp) v(xk.xramp.vgd)
.endc
.end
