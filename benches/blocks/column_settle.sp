Column settling, conversion gain and photodiode level with the pixel, load and bias
* Two rows of 2000 electrons: rst falls at 6 us, tx at 7 us and 10 us.
.include benches/photodiode.sp
.param electrons=2000

Vdd vdda 0 PWL(0 0 0.2u {vdd})
Vpd pd 0 0
Xbias vdda 0 pd amp cmp ramp load vcasn vcasp bias
XMamp amp amp 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcmp cmp cmp 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMramp ramp ramp 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCcn vcasn 0 cparasitic c=0.2p
XCcp vcasp 0 cparasitic c=0.2p
XCib load 0 cparasitic c=50f

* controls, vdda level through 1 kohm
Vsettle settle_s 0 PWL(0 0 0.2u {vdd} 4u {vdd} 4.002u 0)
Rsettle settle_s settle 1k
Vrs rs_s 0 PWL(0 0 0.2u {vdd})
Rrs rs_s rs 1k
Vrst rst_s 0 PWL(0 0 0.2u {vdd} 6u {vdd} 6.002u 0 8.5u 0 8.502u {vdd} 9u {vdd} 9.002u 0)
Rrst rst_s rst 1k
Vtx tx_s 0 PWL(0 0 7.001u 0 7.003u {vdd} 7.301u {vdd} 7.303u 0 10.001u 0 10.003u {vdd} 10.301u {vdd} 10.303u 0)
Rtx tx_s tx 1k
Vtxd tx_d 0 PWL(0 0 7u 0 7.001u {vddd} 7.3u {vddd} 7.301u 0 10u 0 10.001u {vddd} 10.3u {vddd} 10.301u 0)
Vrst0 rs_test 0 0
Vvt vtest 0 2.2
Ilight 0 light PWL(0 0 4.5u 0 4.501u {electrons*1.602177e-19/100n} 4.6u {electrons*1.602177e-19/100n} 4.601u 0 8.7u 0 8.701u {electrons*1.602177e-19/100n} 8.8u {electrons*1.602177e-19/100n} 8.801u 0)

Xload vdda 0 pd settle 0 col load column_load
Xpix vdda 0 col rs rst tx fd_in pixel
Xtest vdda 0 col rs_test vtest test_pixel
Xpd fd_in tx_d light 0 photodiode

.control
set num_threads=1
save v(col) v(xpix.fd) v(fd_in)
tran 1n 11.5u 0 10n
meas tran cset find v(col) at=6.95u
meas tran c06 find v(col) at=6.6u
meas tran fdr find v(xpix.fd) at=6.95u
meas tran f1 find v(xpix.fd) at=8.0u
meas tran fdr2 find v(xpix.fd) at=9.95u
meas tran f2 find v(xpix.fd) at=11.4u
meas tran fdinmin min v(fd_in) from=4u to=11.5u
let err = abs(v(col)-cset)
meas tran t10 when err=10m cross=last from=6u to=6.94u
meas tran t1 when err=1m cross=last from=6u to=6.94u
let column_reset_v = cset
let fd_reset_v = fdr
let settle_error_0p6us_mv = (c06-cset)*1e3
let column_tau_ns = (t1-t10)/2.302585*1e9
let gain_first_uv_per_e = (fdr-f1)/2000*1e6
let gain_later_uv_per_e = (fdr2-f2)/2000*1e6
echo "column_reset_v = $&column_reset_v"
echo "fd_reset_v = $&fd_reset_v"
echo "settle_error_0p6us_mv = $&settle_error_0p6us_mv"
echo "column_tau_ns = $&column_tau_ns"
echo "gain_first_uv_per_e = $&gain_first_uv_per_e"
echo "gain_later_uv_per_e = $&gain_later_uv_per_e"
echo "fd_in_min_v = $&fdinmin"
.endc
.end
