# Column amplifier layout: parked feedback groups joined Cf at x16

The first drawn column amplifier passed DRC, LVS and its stability row, but
the trim on the extracted view read a gain error of -29.2 % at x16 at tt
(x1 +0.10 %). In CI the trim's second frame at slow clipped, and the reset
crossing of the dark x16 row moved from about 20 to 25.8 to 28.4 counts at
slow.

## Cause

At x16 the feedback groups top3 and top12 are parked on vin. Whatever couples
their bottom-plate nets to top1 or aout then sits in parallel with Cf1, which
is one 51 fF unit, so 0.5 fF costs 1 % of gain. Whatever couples them to col
adds to Cin at a sixteenth of that weight. The extraction gave 29.3 fF from
top1 and aout to the parked nets (top1-top12 11.9, top1-top3 7.4, aout-top3
6.5 fF) and 92 fF from col (col-top12 66.6 fF), which accounts for the
-29 %. Three parts of the drawing made it:

- Metal5 bottom plates 0.25 um apart coupled about 2 fF an edge, and Cf1 had
  two top12 neighbours.
- The Metal4 lines of top3 and top12 in the middle column of the array ran
  under Cf1's plate, beside Cf1's own line.
- The Metal3 trunks of top1 and top3 from the array down to the PMOS switches
  ran 0.85 to 0.9 um apart over about 50 um, and top1's trunk crossed XM1,
  whose gate is vin.

## Fix

- A vss mesh on Metal5 in every gap of the array (0.8 um wide, 0.3 um from
  each plate), so plates couple to vss and not to each other.
- The top12 pair above and below Cf1 swapped with the col pair beside it, so
  Cf1's line passes only under col and a dummy, and top3's unit at the top of
  that column reaches down in a gap under the mesh.
- The router keeps a Metal3 column of top1 or aout 3 um from one of top3,
  top12 or vin where they run side by side for more than 3 um, and sorts
  each channel's tracks so that the two groups have other nets between them.
- The PMOS halves of the switches moved to the right end of their row, the
  parked groups' trunks run left of the rows and Cf1's right of them, over no
  device.

The extraction then gives 3.2 fF from top1 and aout to the parked nets and vin
(top1-vin 0.93 fF, of which 0.63 fF is the unit's own plate edge, as for every
unit), and 35 fF from col. From those capacitances alone the x16 gain moves
by -1.0 % against x1. The mesh adds the parked plates' capacitance to vss at
vin at x16, which lowers the loop gain there a little.

## The reset kick at x16

With the coupling to Cf1 gone, the trim's x16 pair still clipped and the dark
x16 row's reset crossing sat at 46 counts at slow (20 on the schematic). A run
of that row with the amplifier's nodes saved (the power bench cut after the
first ramps, slow, extracted against schematic amplifier) showed aout rising
by 170 mV after amp_rst fell, against 22 mV on the schematic, and phold
dropping 5.5 mV at the same edge. phold is the load gate held on XCH. XMHS and
its half-size dummy XMHD cancel the edge's charge on it, but the wiring added
1.67 fF from amp_rst and only 0.27 fF from rst_b. The load current then rose,
the loop answered with vin, and at x16 that moves aout about 27 times as much.
The first drawing had the two nearly equal (1.60 and 1.44 fF) by chance,
which is why it showed only 26 to 28 counts.

The router now keeps amp_rst and rst_b APART from phold, XMHD's gate leaves
upwards away from its own phold terminals, and the reset switch XRN has its
gate bar below the device, so vin leaves it without crossing amp_rst. The
amp_rst tracks also moved away from the parked groups' tracks, to which a
first version of the channel order had put them next (2.4 fF to top12). The
extraction now gives amp_rst 0.28 fF and rst_b 0.69 fF to phold, and 0.19 fF
from amp_rst to vin and the parked nets.
