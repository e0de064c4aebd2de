Active power over an M = 4 frame and power-down current, both supplies
.include circuits/kumsel.sp

* Conversion of an M = 4 frame at x16 on the dark pixel, then power-down with
* the bench clock still running. The logic runs in d_cosim and draws nothing
* here; its own share is not in these figures.
.param m_sel=2 gain_sel=2 trim_code=32 use_test=0 t_start=2.6u
.param t_frame={t_start + 1646*10n + 100n} t_pd={t_frame + 0.3u}
.include benches/rig.sp
.include benches/config.sp

Vclk clk_src 0 PULSE(0 {vddd} 300n 0.1n 0.1n 4.9n 10n)
Vpd pd_src 0 PWL(0 0 {t_pd} 0 {t_pd+0.2n} {vddd})
Iph fd_in 0 0
Vvt vtest_src 0 0
Rvt vtest_src vtest 1k

.control
set num_threads=1
* xtrtol keeps the analog step control that XSPICE devices otherwise tighten
option method=gear xtrtol=7
save i(vdda) i(vddd) v(vdda) v(vddd) v(done)
tran 1n 23.2u
let power = -(v(vdda)*i(vdda) + v(vddd)*i(vddd))
meas tran frame_end when v(done)=0.6 rise=1
meas tran p_active avg power from=2.6u to=frame_end
meas tran ia avg i(vdda) from=2.6u to=frame_end
meas tran id avg i(vddd) from=2.6u to=frame_end
meas tran ia_pd avg i(vdda) from=22.2u to=23.2u
meas tran id_pd avg i(vddd) from=22.2u to=23.2u
let active_mw = p_active*1e3
let vdda_ua = -ia*1e6
let vddd_ua = -id*1e6
let pd_ua = -(ia_pd + id_pd)*1e6
echo "active_mw = $&active_mw"
echo "vdda_ua = $&vdda_ua"
echo "vddd_ua = $&vddd_ua"
echo "pd_ua = $&pd_ua"
.endc
.end
