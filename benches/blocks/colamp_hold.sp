Column amplifier held output at x16
* The bias block feeds the amplifier, its other outputs end in resistors.

* supplies, ramped from zero
Vdda vdda 0 PWL(0 0 200n {vdd})
Vpd pd 0 0
Vg16 g16 0 PWL(0 0 200n {vdd})
Vg4 g4 0 0

* reset released at 3 us, through a level shifter's edge
Vrst rst_src 0 PWL(0 0 200n {vdd} 3u {vdd} 3.005u 0)
Rrst rst_src amp_rst 1k

Xbias vdda 0 pd ibias_amp ibias_cmp ibias_ramp ibias_load vcasn vcasp bias
Rc ibias_cmp 0 100k
Rr ibias_ramp 0 100k
Rl ibias_load 0 100k

* column line from the pixel follower
Vcol colsrc 0 PWL(0 0 200n 1.5)
Rcol colsrc col 10k
XCcol col 0 cparasitic c=1.5p

Xamp vdda 0 pd col aout amp_rst g4 g16 ibias_amp vcasn vcasp colamp
XCcmp aout 0 cparasitic c=40f ; comparator input while converting
XCw aout 0 cparasitic c=20f

.control
set num_threads=1
save v(aout)
tran 2n 16u 0 10n
meas tran reset_level find v(aout) at=2.9u
meas tran held find v(aout) at=3.5u
meas tran early find v(aout) at=6u
meas tran late find v(aout) at=16u
let hold_step_mv = (held - reset_level)*1e3
let drift_mv_per_us = (late - early)/10e-6*1e-3
echo "reset_level = $&reset_level"
echo "hold_step_mv = $&hold_step_mv"
echo "drift_mv_per_us = $&drift_mv_per_us"
.endc
.end
