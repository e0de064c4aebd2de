Comparator delay over the ramp, two ramp slopes
* The ideal crossing is read from the ramp and aout nodes, so the source
* impedances add no delay. The printed spread is half the range at one slope.
.param slope=0.35e6

* supplies, ramped from zero
Vdda vdda 0 PWL(0 0 200n {vdd})
Vddd vddd 0 PWL(0 0 200n {vddd})
Vpd pd 0 0
Ib vdda ibias 5u
XCib ibias 0 cparasitic c=50f

* auto-zero until 2 us, through a level shifter's edge
Vaz azsrc 0 PWL(0 0 200n {vdd} 2u {vdd} 2.002u 0)
Raz azsrc az 1k
XCaz az 0 cparasitic c=20f

* amplifier output through its closed-loop impedance, ramp through the trunk
Vaout aoutsrc 0 PWL(
+ 0 0 200n 0.8 2.9e-06 0.8 2.91e-06 0.82 3.88571e-06 0.82 3.89571e-06 0.85
+ 4.95714e-06 0.85 4.96714e-06 1 6.45714e-06 1 6.46714e-06 1.3 8.81429e-06 1.3
+ 8.82429e-06 1.6 1.20286e-05 1.6 1.20386e-05 1.7 1.55286e-05 1.7 1.55386e-05 1.8
+ 1.93143e-05 1.8 1.93243e-05 1.85)
Raout aoutsrc aout 10k
XCaout aout 0 cparasitic c=20f
Vramp rampsrc 0 PWL(
+ 0 0 200n 0 300n 0.05 2.5u 0.05 2.52u 0 3e-06 0 {3e-06+0.17/slope} 0.17 3.83571e-06 0.17
+ 3.85571e-06 0 3.98571e-06 0 {3.98571e-06+0.2/slope} 0.2 4.90714e-06 0.2 4.92714e-06 0
+ 5.05714e-06 0 {5.05714e-06+0.35/slope} 0.35 6.40714e-06 0.35 6.42714e-06 0
+ 6.55714e-06 0 {6.55714e-06+0.65/slope} 0.65 8.76429e-06 0.65 8.78429e-06 0
+ 8.91429e-06 0 {8.91429e-06+0.95/slope} 0.95 1.19786e-05 0.95 1.19986e-05 0
+ 1.21286e-05 0 {1.21286e-05+1.05/slope} 1.05 1.54786e-05 1.05 1.54986e-05 0
+ 1.56286e-05 0 {1.56286e-05+1.15/slope} 1.15 1.92643e-05 1.15 1.92843e-05 0
+ 1.94143e-05 0 {1.94143e-05+1.2/slope} 1.2 2.31929e-05 1.2 2.32129e-05 0)
Rramp rampsrc ramp 1k
XCramp ramp 0 cparasitic c=0.3p

X1 vdda vddd 0 pd aout ramp az comp ibias comparator
XCcomp comp 0 cparasitic c=10f

.control
set num_threads=1
save v(aout) v(ramp) v(comp)
let worst = 0
foreach s 35 50
  if $s = 35
    alterparam slope = 0.35e6
  else
    alterparam slope = 0.5e6
  end
  reset
  tran 1n 23.3u 0 5n
  meas tran ramp_az find v(ramp) at=2u
  meas tran aout_az find v(aout) at=2u
  let diff = v(ramp) - v(aout) - ramp_az + aout_az
  let half = vddd/2
  let delays = vector(8)
  meas tran ideal when diff=0 rise=1 from=2.9u
  meas tran actual when v(comp)=half rise=1 from=2.9u
  let delays[0] = (actual - ideal)*1e9
  let d = delays[0]
  echo "delay_20mv_s$s = $&d"
  meas tran ideal when diff=0 rise=2 from=2.9u
  meas tran actual when v(comp)=half rise=2 from=2.9u
  let delays[1] = (actual - ideal)*1e9
  let d = delays[1]
  echo "delay_50mv_s$s = $&d"
  meas tran ideal when diff=0 rise=3 from=2.9u
  meas tran actual when v(comp)=half rise=3 from=2.9u
  let delays[2] = (actual - ideal)*1e9
  let d = delays[2]
  echo "delay_200mv_s$s = $&d"
  meas tran ideal when diff=0 rise=4 from=2.9u
  meas tran actual when v(comp)=half rise=4 from=2.9u
  let delays[3] = (actual - ideal)*1e9
  let d = delays[3]
  echo "delay_500mv_s$s = $&d"
  meas tran ideal when diff=0 rise=5 from=2.9u
  meas tran actual when v(comp)=half rise=5 from=2.9u
  let delays[4] = (actual - ideal)*1e9
  let d = delays[4]
  echo "delay_800mv_s$s = $&d"
  meas tran ideal when diff=0 rise=6 from=2.9u
  meas tran actual when v(comp)=half rise=6 from=2.9u
  let delays[5] = (actual - ideal)*1e9
  let d = delays[5]
  echo "delay_900mv_s$s = $&d"
  meas tran ideal when diff=0 rise=7 from=2.9u
  meas tran actual when v(comp)=half rise=7 from=2.9u
  let delays[6] = (actual - ideal)*1e9
  let d = delays[6]
  echo "delay_1000mv_s$s = $&d"
  meas tran ideal when diff=0 rise=8 from=2.9u
  meas tran actual when v(comp)=half rise=8 from=2.9u
  let delays[7] = (actual - ideal)*1e9
  let d = delays[7]
  echo "delay_1050mv_s$s = $&d"
  let spread = (vecmax(delays) - vecmin(delays))/2
  let mid = (vecmax(delays) + vecmin(delays))/2
  echo "delay_mid_s$s = $&mid"
  echo "delay_spread_s$s = $&spread"
  if spread > const.worst
    let const.worst = spread
  end
end
echo "delay_spread_ns = $&const.worst"
.endc
.end
