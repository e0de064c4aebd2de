# level_up: weak pull-downs and unequal edges

**Seen.** At the slow corner with vdda at 3.6 V the first level shifter did not
flip: the hv NMOS pull-downs see only 1.08 V of gate drive (about 12 uA a
square at ss and -20 C, against 62 uA for the PMOS). Once it flipped, rise and
fall were 2:1 apart.

**Cause.** A latch PMOS sized like the pull-downs wins the fight at low vddd,
and the latch node then rises only through that weak PMOS.

**Fix.** Latch PMOS 0.4/1 um against 2/0.45 um pull-downs, then a slightly
stronger latch PMOS and a smaller output PMOS. Delays 0.8 to 1.4 ns rise and
1.0 to 1.4 ns fall over tt, slow, fast and ss at 3.6 V with 100 fF (block
bench, schematic).
