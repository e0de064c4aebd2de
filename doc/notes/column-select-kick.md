# Column collapsing between rows

**Seen.** The first whole-column runs after the column load got its filtered
gate gave a dark offset of -0.6 LSB at x1 (conv, tt, with a spread of only
0.02 LSB over the mismatch samples), and the dark M = 4 row at x16 lost five
counts of reset crossing a ramp at fast until its last reset ramp and every
signal ramp crossed before they started (code -33, clipped). A probe of that
row at fast showed the column at 2.48 V and still rising by 2 mV/us, the
floating diffusion at 3.97 V, above vdda, and the load's gate falling by
2.5 mV/us.

**Cause.** The logic deselected the pixel between rows, so the column fell to
vss through its load, and each row's select pulled it back up by 2.5 V. That
step reached the load's filtered gate through the 120 um output device's
drain-gate capacitance (a 44 mV kick on 3 pF), which the 22 us filter then
took out slowly while the row was converting. And with the MIM gone from the
floating diffusion, the follower's own gate capacitance bootstrapped FD above
vdda as the column rose, where the NMOS reset can no longer pull it down.

**Fix.** The logic keeps the configured pixel selected whenever it is out of
power-down, so the column only follows its pixel. After power-on and after a
wake the select comes while settle is high, with the filter bypassed.
`tests/logic/sequence_tb.sv` checks the select in idle and in power-down. That
halved the x1 dark offset (-0.24 LSB), but the x16 row still lost 2.3 counts a
ramp at tt: each row's pixel reset steps the column too. The load's filter is
now also bypassed while the amplifier is reset, so that step settles before
amp_rst is released, and the noise sampled when the bypass opens is common to
both samples of the row. conv at tt then read +0.16 LSB (`signoff sim`,
schematic, 2026-12-22).
