# A 40 deg phase margin read as 400 deg

**Seen.** The planted fault rampgen_miller_width (the ramp reference's Miller
capacitor too narrow) run through the loop bench on 2026-12-23 (`signoff run
signoff/kumsel.toml --only faults`, stopped after the fault's own run) gave
the vgp precharge follower a margin of 400.2, 413.7 and 405.8 deg at fast,
slow and tt, beside a 42 deg reference loop and 17 to 20 deg for the
reference loop while precharging.

**Cause.** Every margin is 180 deg plus the loop's phase at its crossing, and
ngspice's continuous phase (cph) had gone once round below the crossing: the
weak reference loop, reached through Rpre, adds its own phase turn to the
follower's loop gain. 400 deg is a 40 deg margin, which would have passed a
45 deg row as 400.

**Fix.** `kumsel/loop.py` brings every printed margin into -180 to 180 deg
(`wrap_margin`, with tests in `tests/test_loop.py`). The design's margins at
tt, slow and fast are between 60 and 107 deg and are not changed by it.
