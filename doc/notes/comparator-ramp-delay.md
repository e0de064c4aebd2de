# Comparator: delay that followed the ramp

**Seen.** The comparator's crossing delay moved along the ramp: 30.1 to
35.8 ns at tt between 0.02 and 1.05 V above its auto-zero level (+/-2.8 ns at
0.35 mV/ns), and 31.6 to 144 ns at ff, 85 C, 3.0 V (+/-56 ns), which bends the
transfer curve at the top of the range (block bench, schematic, landed design).

**Cause.** The NMOS input pair was auto-zeroed with its gate at its own drain
level, so its Vds shrank by the whole ramp level and it left saturation near
full scale. And the first stage's pole was set by the output resistances of
pair and load, which move with the common mode, so the delay moved too.

**Fix.** A PMOS pair (16/0.5 um, its well on the tail) with NMOS mirror loads,
whose drain room grows as the inputs climb, and a rhigh resistor (about
780 kohm) from out1 to the mirror node that sets the gain (10 to 18) and the
pole, whatever the device resistances. The first cut with 68 um of rhigh had a
gain of only 4.7 at fast and 217 to 305 uVrms of noise at aout; 240 um of
rhigh, a 20 uA tail, a 0.5 um pair and a band-limit capacitor brought the noise
to 56 to 94 uVrms. The release of the second stage's auto-zero stepped gate2 by
-13.6 mV, which the larger first-stage gain no longer hides (6.6 to 8.2 mV of
offset); a 1 um switch with a half-size dummy brought it to 2.0 to 2.9 mV.

**Result.** Delay spread +/-0.27 ns at tt, +/-0.29 at slow, +/-0.86 at fast,
+/-0.82 at ff 85 C 3.0 V and +/-0.52 at fs 85 C 3.0 V
(`benches/blocks/comparator_delay.sp`). The delay itself is now 40 to 59 ns,
the same for both samples of a row, and the auto-zero level of the gates is the
NMOS load's Vgs (0.69 to 0.85 V). At slow, gate2 swings from -0.29 to 1.57 V;
the junction current at -20 C is far below a pA and the offset drifts by
0.01 mV/us there.
