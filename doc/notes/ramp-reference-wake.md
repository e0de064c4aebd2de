# Ramp reference and bias across power-down

**Seen.** After pd fell the ramp DAC current was 29 % high at 1 us and took
2.7 us (tt) to 4.1 us (slow) to come within 0.5 %, so the first row after a
wake converted with the wrong slope. The reference OTA's 1 uA tail slews its
output at about 0.5 V/us, and the reference node sits on 5 pF against the
switched capacitor's 280 kohm.

**First tries.** Series switches at the sources of the mirror devices let the
held gate lines collapse (vp from 2.20 to 0.90 V within 30 ns, the bias
outputs 3.2 times too high at wake): with its source floating, an output PMOS
keeps conducting into its receiver and drags its gate down through Cgs. A
4 uA speed-up tail on the OTA while settle is high cut the loop's margin to
39 to 41 degrees and left vg ringing for over 1 us. One RC on the DAC gate with
its switch on the DAC side took a 1.7 mV kick at reconnection; with the switch
on the OTA side the RC started on a vg that carries +/-11 mV of sck ripple.

**Fix.** Every branch switch sits between the drain and the gate line, so the
gates keep their charge in power-down, the OTA's output and mirror gate are
switched too, and each trim unit is gated with pd. The DAC gates are fed from
the OTA output through two RC sections (50 kohm with 2 pF, 90 kohm with 4 pF)
with the switch between them, open while settle is high, and a half-size
dummy; the DAC's own switches open about 30 ns after it. The DAC then runs on
its held gate while the loop recovers, and settle falls 1.0 us after pd.
Block bench (bias and ramp generator with the 10 pF lump): DAC current within
0.2 % from 0.25 us after pd falls at tt, slow and fast, worst later excursion
+0.19 % (fast); ramp deviation from its line 0.03 to 0.07 LSB (was 0.39 LSB
at slow); reference loop margin 67 degrees at every corner.

**Left.** From cold, the reference takes 6.0 to 8.6 us to come within 0.2 %:
vsc overshoots to about 2.4 V while the OTA slews. The logic therefore waits
800 cycles after power-on before it is ready (150 after a wake). The slope at
trim code 32 fell by about 2 % (0.974 of target at slow, against the trim's
floor of 0.96), because the reference device sees vg's ripple while the DAC
sees its mean.

**Loop bench.** The averaged loop had no operating point at tt with 3.0 V and
wcs passives, nor at sf, -20 C, 3.0 V, and its transient fallback left vfb at
0 V. Node sets on the loop's nodes and a 1e12 ohm rshunt close it; the bench
fails if vfb lies more than 10 mV from Vref.
