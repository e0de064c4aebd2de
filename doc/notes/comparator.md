# Comparator: power-down contention, headroom and noise

**Power-down contention.** In power-down, gate2 was pulled to vddd and out2 to
vss, and with az high the auto-zero switch joined them: 76 uA at the fast
corner. Both nodes now pull to vddd.

**Input common mode.** The input common mode rises by the signal at the
crossing. An NMOS pair with strong-inversion PMOS loads keeps the stored level
low, so the gates stay below vdda and the pair saturated.

**Second-stage gate below ground.** out1 swings about 0.8 V down. The coupling
capacitor division keeps gate2 above about -0.09 V, where the off switch leaks
negligibly.

**Noise.** The first cut's noise referred to aout was about twice the target,
set by stage one's bandwidth. An 8/1 um pair, 4/4 um loads and a 60 fF band-limit
capacitor on out1 brought it to 71 to 95 uVrms at the three corners, at the
price of about 36 ns of delay (was 13 ns). The delay is the same from ramp to
ramp within 0.1 ns for overdrives up to 10 mV, and it cancels between the reset
and signal samples. All figures from the block benches, schematic.
