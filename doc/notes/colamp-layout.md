# Column amplifier layout: what the kit's rules caught

`layout/colamp.py` draws the amplifier with its 7 x 5 Cin/Cf core and a ring
of dummy units. These slips were met while getting it clean in the kit's
KLayout deck and through Magic and netgen (`signoff run
signoff/kumsel_colamp.toml --only drawn`).

**Cuts that nearly coincide merge.** Two Via2 cuts placed 0.02 um apart became
one 0.21 um cut (V2.a, V2.b). The script now skips a cut that lands within
0.45 um of one already on that layer.

**Small Metal2 pads.** A 0.3 um pad on a single-stripe drain is 0.09 um2,
under the 0.144 um2 minimum (M2.d). Such pads are now at least 0.6 um long.

**Via pads against gate straps.** On a 0.35 um device the gap to the gate
strap is only half the width (M2.b). Via pads are 0.3 um squares, and the
source and drain pads extend away from the strap.

**Via4 at a line's end.** A Via4 at the very end of a Metal4 line failed
V4.c1. The lines now run 0.5 um past their last via.

**Dummy plates close the way out for vin.** The ring's top plates, tied to
vss, leave no TopMetal1 path out of the core, because TopMetal1 needs 1.64 um
of space on each side. vin crosses the ring on a 2 um TopMetal2 strap, which
the column's floorplan has to leave free.

**Ports.** Magic makes a port only from text on a pin datatype (10/2 for
Metal2) over drawn metal. A label on the text datatype (25) became a separate
node in the extraction.

**Left.** The TopMetal1 straps that join the top plates cross the Metal5 rims
of neighbouring units, so vin couples to each bottom-plate net unevenly (col
9.75 fF, top12 9.77, top3 2.98, top1 1.36 fF in the extraction). Per unit
that is 0.61 fF for Cin against 1.36 fF for Cf1, which lowers the x16 gain by
about 1.4 % before the x1 trim (estimate from the extracted capacitances).
