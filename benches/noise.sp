Column noise at x16 and M = 1 from .noise, referred to the column and to electrons
* The signal path alone (pixel, column load, amplifier at x16, the comparator as
* its load, and the bias), held in the state of the signal sample: rs high,
* rst and amp_rst low. ngspice has no periodic noise analysis, so this is the
* estimate that the specification asks for, not a sampled-noise figure.
* The comparator is held converting (az low), so it loads aout as it does
* while the ramps run. The floating diffusion, the amplifier input, the held
* amplifier load bias and the comparator's stored inputs have no DC path in
* that state. Each gets its operating point through 1 TH from a noiseless
* copy of its auto-zero or reset level, which is open above 1 Hz and adds no noise.
*
* Reset-to-signal crossing spacing at M = 1 for the CDS weighting: the signal
* ramp starts 64 + 16 + 1 + 151 = 232 cycles after the reset ramp, and both
* crossings sit about 12 counts in, so T = 232 x 10 ns.
.param cds_spacing=2.32u
.csparam cds_spacing={cds_spacing}

Vdd vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vhi hi 0 {vdd}
Vpd pd 0 0
Vsettle settle 0 0

Xbias vdda 0 pd ibias_amp ibias_cmp ibias_ramp ibias_load vcasn vcasp bias
Rramp ibias_ramp 0 100k
Xpix vdda 0 col hi 0 0 fd_in pixel
Xload vdda 0 pd settle 0 col ibias_load column_load
Xamp vdda 0 pd col aout 0 0 hi ibias_amp vcasn vcasp colamp
Xcmp vdda vddd 0 pd aout ramp 0 comp ibias_cmp comparator
Vramp ramp 0 0.05
XCcol col 0 cparasitic c=1.5p
XCaout aout 0 cparasitic c=20f
XCcomp comp 0 cparasitic c=10f

* floating nodes: operating point only
Vfd fd_dc 0 2.3
Lfd fd_dc xpix.fd 1e12
Edc hold 0 aout 0 1
Ldc hold xamp.vin 1e12
Eph phc 0 xamp.pbias 0 1
Lph phc xamp.phold 1e12
Vfdin fd_in 0 2.3
Eaz1 az1 0 xcmp.out1 0 1
Laz1 az1 xcmp.aout_in 1e12
Eaz2 az2 0 xcmp.mirror 0 1
Laz2 az2 xcmp.ramp_in 1e12
Eaz3 az3 0 xcmp.out2 0 1
Laz3 az3 xcmp.gate2 1e12

* unit AC current into the floating diffusion
Ifd 0 xpix.fd dc 0 ac 1

.control
set num_threads=1
ac lin 1 100k 100k
let zfd = abs(v(xpix.fd))
let cfd_f = 1/(2*pi*100e3*zfd)
let cg_uv = 1.602177e-19/cfd_f*1e6
let follower = abs(v(col)/v(xpix.fd))
let midband = abs(v(aout)/v(col))
let cfd_ff = cfd_f*1e15
echo "fd_capacitance_ff = $&cfd_ff"
echo "conversion_gain_uv_per_e = $&cg_uv"
echo "follower_gain = $&follower"
echo "midband_gain = $&midband"
set midgain = "$&midband"
set cguv = "$&cg_uv"
set sfgain = "$&follower"
noise v(aout) Ifd dec 20 10k 50meg
setplot noise2
let out_uv = onoise_total*1e6
let input_uvrms = onoise_total/$midgain*1e6
let input_electrons = input_uvrms/($cguv*$sfgain)
echo "output_uvrms = $&out_uv"
echo "input_uvrms = $&input_uvrms"
echo "input_electrons = $&input_electrons"

* CDS weighting |2 sin(pi f T)|^2 on the same spectrum
* The weight repeats every 433 kHz, so this run needs a dense grid. On such a
* grid ngspice's own total comes out NaN, hence the separate run above.
noise v(aout) Ifd dec 2000 10k 50meg
setplot noise3
let weight = (2*sin(pi*frequency*cds_spacing))^2
let cds_power = integ(onoise_spectrum^2*weight)
let cds_uvrms = sqrt(cds_power[length(cds_power)-1])/$midgain*1e6
echo "cds_uvrms = $&cds_uvrms"
.endc
.end
