Wake from power-down at x1: amplifier output settling after pd falls
.include circuits/kumsel.sp

* The macro powers on, goes into power-down at t_sleep with the bench clock
* running, and wakes at t_wake. In power-down the logic holds amp_rst high and
* the clock gate stops its clock. No row is started.
.param m_sel=0 gain_sel=0 trim_code=32 use_test=0 t_start=1 t_sleep=1u t_wake=2.5u
.include benches/rig.sp
.include benches/config.sp

Vclk clk_src 0 PULSE(0 {vddd} 300n 0.1n 0.1n 4.9n 10n)
Vpd pd_src 0 PWL(0 0 {t_sleep} 0 {t_sleep+0.2n} {vddd} {t_wake} {vddd} {t_wake+0.2n} 0)
Iph fd_in 0 0
Vvt vtest_src 0 0
Rvt vtest_src vtest 1k

.control
set num_threads=1
* xtrtol keeps the analog step control that XSPICE devices otherwise tighten
option method=gear xtrtol=7
save v(xk.aout) v(pd)
tran 1n 12.7u
meas tran pd_fall when v(pd)=0.6 fall=1
meas tran final find v(xk.aout) at=12.5u
let err = abs(v(xk.aout) - final)
meas tran last_out when err=1.95m cross=last
let time_us = (last_out - pd_fall)*1e6
echo "time_us = $&time_us"
echo "aout_final_v = $&final"
.endc
.end
