# adc_bridge hysteresis doubled the logic's clock

**Seen.** A whole-column frame ran every phase at half its length (pre-run 6
cycles, reset ramp 32, signal ramp 128), and only when the analog time steps
were small. The logic-only bench kept time.

**Cause.** The bridges into the logic had been given in_low = 0.35 vddd and
in_high = 0.65 vddd. Between the two the bridge drives X, and in Verilog both
0 to X and X to 1 are rising edges. Whenever a time point landed inside the
band, one clock edge reached the flops twice.

**Fix.** One threshold at vddd/2 (in_low = in_high). The rig's comment keeps
the reason.
