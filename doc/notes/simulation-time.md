# Whole-column frames take ten times the planned CPU time

**Seen.** One M = 1 frame (8.6 us of a power-on bench) takes 6 to 11 minutes of
CPU on one thread at tt (from the scratch runs of `benches/conv.sp` on this
machine), against 60 s planned. The column plus its 19 control lines is about
450 PSP devices at about 11 ms a time point, and the 100 MHz clock, the 50 MHz
ramp reference clock and their phases leave 3 to 4 points a nanosecond.

**Cause.** The plan's 60 s assumed cheaper device evaluation. The level
shifters with their kit buffers are half the devices, the static trim lines
included. Two traps made it worse before they were found: the kit options'
reltol of 1e-4 (twice the points) and ngspice's silent cut of trtol to 1 when
XSPICE devices are present.

**Fix so far.** reltol stays at its default and `option xtrtol=7` restores the
step control. The frame time is not yet met and is listed in signoff/pending
as a project row. Candidates for the next attempt: a slower ramp reference
clock (fewer edges), and a bench-only view of the static trim lines.
