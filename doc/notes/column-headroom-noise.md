# Column: bias noise, headroom and the bench photodiode

**Bias noise.** In .noise at x16 the beta multiplier reached the column
through the load's unfiltered gate, 98 of 147.7 uVrms, and that noise is common
to a row, so no CDS removes it. The load's gate is now fed through 7.4 Mohm of
rhigh into 3 pF (6.5 kHz), bypassed while settle is high. The noise bench gives
97.7 uVrms and a CDS-weighted 128.0 uVrms at tt (115.8 and 156.8 with the
filter bypassed). The bypass switch's charge first stepped the load current by
-22 nA when settle fell, recovering over the filter's 24 us; a 1 um switch
with a 0.6 um dummy brought it to -1.8 to -7.3 nA.

**Noise deck.** With `dec 2000` for the CDS weighting, ngspice's own total came
out NaN. The deck runs .noise twice, the coarse run for the plain total and the
dense one for the weighted integral.

**Headroom.** At slow the landed self-cascode left saturation at 0.32 to
0.35 V and the column sat at 0.889 V after reset, 0.54 V of linear swing. A
120/1 um over 8/2 um stack (knee 0.17 to 0.22 V) and a 4/0.45 um follower give
0.91 V of usable swing at slow, 1.26 V at tt and 1.63 V at fast (gain within
1 % of its trend). The floating diffusion resets to 2.03 V at 3.0 V and
-20 C, so 1.0 V at the column is out of reach for a soft-reset NMOS pixel
there.

**Bench photodiode.** Four models failed before the present one: a negative
capacitance on fd_in ran away to 10 V; a two-way pin drained FD through the
still-open tx gate after tx_d fell; starting the flow with tx_d lost the first
1000 electrons to the tx edge's kick; and a fast transfer time constant made
the bucket overshoot, so the conversion gain followed the time constant (42 to
50 uV/e-). The model now pins one way at 0.5 V, flows from about 7 ns after
tx_d rises with a 20 ns time constant, and the tx source junction on fd_in is
gone. Through fd_in: 45.2 (tt), 44.1 (slow) and 45.5 (fast) uV/e- in a
later row.
