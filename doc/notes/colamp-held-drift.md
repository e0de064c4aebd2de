# Column amplifier: held output drifting at 85 C

**Seen.** At fast (ff, 3.6 V, 85 C) and x16, aout drifted by -0.948 mV/us while
the amplifier held its sample, and the held load gate phold rose by 19 uV/us
(`benches/blocks/colamp_hold.sp`, schematic). A dark M = 4 row read -6.5 codes
there against 0 at tt.

**Cause.** Two leaks. The power-down pull-up on phold (XMHOFF) leaked about
10 pA below threshold, although amp_rst, asserted in power-down, already ties
phold to the pulled-up mirror. With it removed, -0.515 mV/us was left, and that
did not move when the junction areas on vin and the parked feedback tops were
set to almost zero. It was gate-induced drain leakage of the off PMOS switches
whose gate sits at vdda while a terminal sits on vin or on a parked top, about
4 pA per um of width at 85 C.

**Fix.** XMHOFF is gone. The reset and park switches on vin are NMOS only, which
is enough because vin sits at 0.72 to 0.86 V with the NMOS gate at vdda. The
PMOS halves of the x4 and x16 feedback switches went from 2 and 4 um to
0.35 um (0.5 um still gave -0.084 mV/us). The held output now drifts
-0.062 mV/us at fast, -0.024 at ff 85 C 3.0 V, -0.011 at fs 85 C 3.0 V and
under 0.001 mV/us at tt and slow, with A0 and the x1 phase margin unchanged
(81 to 83 dB, 67 to 68 degrees).

**Also.** The input and feedback capacitors were groups of cap_cmim with m=,
which share one mismatch draw a group. Every unit is now its own instance.
