Bias and ramp generator: DAC current after power-on and after a wake
* The DAC's current is read in Vramp with the ramp held at 0.5 V and run high.
* settle is high for 1.5 us after power-on and until 1.0 us after pd falls, prime
* for 2.0 us after power-on only. The ramp generator's own supply current is
* read in Vrg.
* The kit's MOS models stall on the pd edge without the tighter reltol.
.option reltol=1e-4 abstol=1e-13

* supplies
Vdd vdda 0 PWL(0 0 200n {vdd})

* control: 0/1 windows scaled to vdda, through 1 kohm
Vpdw pdw 0 PWL(0 0 1.402e-05 0 1.4021e-05 1 1.552e-05 1 1.5521e-05 0)
Vstw stw 0 PWL(0 1 1.5e-06 1 1.501e-06 0 1.402e-05 0 1.4021e-05 1 1.652e-05 1 1.6521e-05 0)
Bpd pdd 0 V=v(vdda)*v(pdw)
Rpd pdd pd 1k
Cpd pd 0 20f
Bst std 0 V=v(vdda)*v(stw)
Rst std settle 1k
Cst settle 0 20f
Vprw prw 0 PWL(0 1 2e-06 1 2.001e-06 0)
Bpr prd 0 V=v(vdda)*v(prw)
Rpr prd prime 1k
Cpr prime 0 20f

* sck, 12.5 MHz, stopped at low while pd is high
Vclk clk01 0 PULSE(0 1 0 1n 1n 39n 80n)
Bsck sckd 0 V=v(vdda)*v(clk01)*(1-v(pdw))
Rsck sckd sck 1k
Csck sck 0 20f

Vt5 trim5 0 {vdd*1}
Vt4 trim4 0 {vdd*0}
Vt3 trim3 0 {vdd*0}
Vt2 trim2 0 {vdd*0}
Vt1 trim1 0 {vdd*0}
Vt0 trim0 0 {vdd*0}
Vramp ramp 0 0.5
Vrun run 0 {vdd}
Vhold hold 0 0
Vrst rst 0 0

Xbias vdda 0 pd amp cmp ibr load vcasn vcasp bias
Vrg vdda vdda_rg 0
Xr vdda_rg 0 pd settle prime sck trim5 trim4 trim3 trim2 trim1 trim0 run hold rst ramp ibr rampgen

* other bias receivers as diodes with their gate lines
Vamp amp a1 0
XMamp a1 a1 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCamp a1 0 cparasitic c=1p
Vcmp cmp c1 0
XMcmp c1 c1 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCcmp c1 0 cparasitic c=1p
Vload load l1 0
XMload l1 l1 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCload l1 0 cparasitic c=1p
XCib ibr 0 cparasitic c=50f
XCcn vcasn 0 cparasitic c=0.2p
XCcp vcasp 0 cparasitic c=0.2p

.control
set num_threads=1
save i(Vramp) i(Vrg)
tran 1n 22u 0 2n
meas tran before avg i(Vramp) from=13.04u to=14u
meas tran after avg i(Vramp) from=20.96u to=21.92u
meas tran on_1p0 avg i(Vramp) from=1u to=1.08u
meas tran on_1p5 avg i(Vramp) from=1.5u to=1.58u
meas tran on_2p0 avg i(Vramp) from=2u to=2.08u
meas tran on_2p5 avg i(Vramp) from=2.5u to=2.58u
meas tran on_3p0 avg i(Vramp) from=3u to=3.08u
meas tran on_3p5 avg i(Vramp) from=3.5u to=3.58u
meas tran on_4p0 avg i(Vramp) from=4u to=4.08u
meas tran on_6us avg i(Vramp) from=6u to=6.08u
meas tran on_9us avg i(Vramp) from=9u to=9.08u
meas tran pd_supply avg i(Vrg) from=15u to=15.5u
meas tran wake_0p5 avg i(Vramp) from=16.02u to=16.10u
meas tran wake_1p0 avg i(Vramp) from=16.52u to=16.60u
meas tran wake_1p5 avg i(Vramp) from=17.02u to=17.10u
meas tran wake_2p0 avg i(Vramp) from=17.52u to=17.60u
let dac_ua = abs(after)*1e6
let held_error_pct = 100*(before/after - 1)
let power_on_1p0us_pct = 100*(on_1p0/before - 1)
let power_on_1p5us_pct = 100*(on_1p5/before - 1)
let power_on_2p0us_pct = 100*(on_2p0/before - 1)
let power_on_2p5us_pct = 100*(on_2p5/before - 1)
let power_on_3p0us_pct = 100*(on_3p0/before - 1)
let power_on_3p5us_pct = 100*(on_3p5/before - 1)
let power_on_4p0us_pct = 100*(on_4p0/before - 1)
let power_on_6us_pct = 100*(on_6us/before - 1)
let power_on_9us_pct = 100*(on_9us/before - 1)
let pd_supply_na = pd_supply*1e9
let wake_0p5us_pct = 100*(wake_0p5/after - 1)
let wake_1p0us_pct = 100*(wake_1p0/after - 1)
let wake_1p5us_pct = 100*(wake_1p5/after - 1)
let wake_2p0us_pct = 100*(wake_2p0/after - 1)
echo "dac_ua = $&dac_ua"
echo "held_error_pct = $&held_error_pct"
echo "power_on_1p0us_pct = $&power_on_1p0us_pct"
echo "power_on_1p5us_pct = $&power_on_1p5us_pct"
echo "power_on_2p0us_pct = $&power_on_2p0us_pct"
echo "power_on_2p5us_pct = $&power_on_2p5us_pct"
echo "power_on_3p0us_pct = $&power_on_3p0us_pct"
echo "power_on_3p5us_pct = $&power_on_3p5us_pct"
echo "power_on_4p0us_pct = $&power_on_4p0us_pct"
echo "power_on_6us_pct = $&power_on_6us_pct"
echo "power_on_9us_pct = $&power_on_9us_pct"
echo "pd_supply_na = $&pd_supply_na"
echo "wake_0p5us_pct = $&wake_0p5us_pct"
echo "wake_1p0us_pct = $&wake_1p0us_pct"
echo "wake_1p5us_pct = $&wake_1p5us_pct"
echo "wake_2p0us_pct = $&wake_2p0us_pct"
.endc
.end
