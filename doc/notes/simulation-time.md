# Whole-column frames take seven times the planned CPU time

**Seen.** One M = 1 dark frame (8.6 us of a power-on bench, `benches/conv.sp`
at tt, run with plain ngspice on this machine, schematic) took 772 s of CPU on
one thread (53,000 time points), against 60 s planned.

**Cause.** The column with its 19 control lines is about 450 PSP devices, at
about 11 to 14 ms a time point. The ramp reference's phase generator was the
largest source of time points: each 50 MHz sck edge ripples through six nodes
(about 3,500 points a microsecond in a bench of the ramp generator alone). Two
traps made it worse before they were found: the kit options' reltol of 1e-4
(twice the points) and ngspice's silent cut of trtol to 1 when XSPICE devices
are present.

**Fix so far.** reltol stays at its default and `option xtrtol=7` restores the
step control. sck now runs at 12.5 MHz (clk / 8) with a switched capacitor four
times larger, so the reference current f Csc Vref and its averaged resistance
are unchanged (the loop bench gives the same 60 degrees). The same frame then
took 437 s (35,400 points). That is still seven times the plan, so the frame
time stays on the pending list as a project item. The level shifters with their
kit buffers are now the largest share, the six static trim lines included.
