Bias start-up from a supply ramp, power-down low
* The bias block alone with its four receivers' input diodes, which is what it
* sees in the column.
Vdd vdda 0 PWL(0 0 1u {vdd})
Vpd pd 0 0
Xbias vdda 0 pd amp cmp ramp load vcasn vcasp bias

* receiving diodes and 1 pF of gate line each
Vamp amp a1 0
XMamp a1 a1 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCamp a1 0 cparasitic c=1p
XMcmp cmp cmp 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCcmp cmp 0 cparasitic c=1p
XMramp ramp ramp 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCramp ramp 0 cparasitic c=1p
XMload load load 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCload load 0 cparasitic c=1p
XCcn vcasn 0 cparasitic c=0.2p
XCcp vcasp 0 cparasitic c=0.2p

.control
set num_threads=1
save i(Vamp)
tran 2n 12u
let iamp = i(Vamp)
let ifinal = iamp[length(iamp)-1]
let ibias_ua = ifinal*1e6
echo "ibias_ua = $&ibias_ua"

* Settling is judged against the final current, so a bias stuck at zero would
* pass. The time is printed only when the final current is within 20 % of 5 uA.
let in_band = abs(ibias_ua - 5) le 1
if in_band
  let err = abs(iamp/ifinal - 1)
  meas tran tlast when err=0.01 cross=last
  let time_us = tlast*1e6
  echo "time_us = $&time_us"
else
  echo "startup: final bias current $&ibias_ua uA is off its 5 uA design value, no time_us"
end
.endc
.end
