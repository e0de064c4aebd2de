# Pixel reset edge lifted the floating diffusion above its reset level

In the trim's real-pixel rows the 50 % code sat 7 to 8 LSB off the line through
the 10 % and 90 % codes at tt, and the row was listed as a conversion gain that
is not linear. A run with the pixel's nodes saved (the trim's real-pixel deck
at tt on the schematic, 2026-12-22) showed the real cause.

## Cause

The reset line reached the pixel through its level shifter alone, with an edge
of about 0.5 ns. The reset transistor brought FD to its reset level (2.41 V)
within 1.5 ns, while the column had only reached 0.53 V. FD carries no MIM, so
the follower's gate is most of its capacitance, and as the column rose to
2.17 V over the next 100 ns it lifted FD to 3.48 V. A soft reset (gate and
drain at vdda) can only pull FD up, so FD stayed near 3.14 V after the row's
reset. The next row found FD already above the reset level and did not reset
it at all. Any row whose column had to rise more than about 0.2 V during its
reset was hit, which is image lag in use: after a 90 % row the next reset left
FD at 2.93 V against 2.25 V.

The column block bench did not show it, because it drove rst from an ideal
source with 2 ns edges through 1 kohm, without the 1.5 pF column and without
the transfer pulse during the reset.

## Fix

The rst line at the pixel goes through about 1 Mohm of rhigh with 20 fF, an
edge of about 60 ns, so the column follows while the reset transistor still
conducts. In the same deck FD then reset to 2.255, 2.247 and 2.255 V in the
three rows, and the codes read 23, 125 and 226 (50 % code 0.5 LSB off the line,
before 8.0 LSB). Over ten mixed rows in a pixel-only bench FD after reset stayed
within 2.247 to 2.260 V at tt, 1.897 to 1.928 V at slow and 2.608 to 2.620 V at
fast. At slow the lower reset level leaves the 90 % row's column at 0.12 to
0.14 V, which is the headroom limit listed for the slow corner.
