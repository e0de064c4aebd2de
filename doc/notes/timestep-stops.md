# Trim conversions stopped with 'timestep too small' on the digital clock

**Seen.** With the logic on the digital clock (doc/notes/simulation-time.md)
and both drawn blocks extracted, `signoff sim signoff/kumsel.toml trim`
(2026-12-23) stopped twice with 'Timestep too small; cause unrecorded':

- at tt, the x16 pair at 13.087 us, the transfer pulse's tx edge of the
  second row. The same deck cut at 13.2 us stopped at the same time; at a
  0.5 ns maximum step it stopped at 9.767 us instead.
- at fast, the first conversion at 1.807 us, during power-on, 2 ns after an
  sck edge. A run saving every node up to 1.8068 us shows the sck level
  shifter's cross-coupled pair halfway through its flip (sb from 3.6 to
  0.02 V, sa from 0 to 2.25 V). Cut at 2.5 us, the deck ran through at a
  0.5 ns maximum step and with reltol 1e-4; at full length the 0.5 ns run
  stopped at 13.17 us.

**Cause.** The kit's MOS models stop on a fast regenerative edge when the
solver comes onto it from a large step; the bench clock through the macro's
gate had kept the step small at every clock edge. Where a run stops moves
with any change of the deck: a shunt of 1e12 ohm on every node ran past
1.807 us, one of 1e15 ohm stopped at 1.087 us, and gmin 1e-10 stopped at
1.807 us again.

**Tried and dropped.** Smoothing the bench photodiode (its transfer window
opening over 0.5 ns instead of 0.1 ns, and its pin a 100 uS softplus instead
of a 1 mS kink) let the tt x16 pair run through, but the softplus still
sources current just above the pinning level, where a dark fd_in rests: the
typical dark conversion's offset went from -0.74 to -4.68 LSB, and one of the
30 conv mismatch samples stopped at 2.367 us. The photodiode is kept as it
was.

**Fix.** The trim runs a conversion that stops on its time step again at a
0.5 ns maximum step, then with reltol 1e-4, then with both, counts the reruns in its figure reruns (each listed in
reruns.log of its run folder), and fails on a fourth stop (`kumsel/trim.py`):
signoff takes any error output of a command bench as a failure. conv and cms,
which signoff runs as decks, have no such rerun, because the co-simulated
logic does not survive a second transient in one ngspice session; at tt all
31 conv runs and the cms run went through with the photodiode as kept.

In the `signoff sim` run of the trim at tt, slow and fast on this change
(2026-12-23), slow and fast ran without a rerun and the tt x16 pair ran
through on its third numerics (reltol 1e-4). The reruns were then reported
on the error output, which signoff took as a failure of the tt bench; they
now go to reruns.log.

**Not fixed: conv at fast.** In the `.ci/run` of af101b2 (2026-12-23) the
conv deck at fast, which runs for the reset_window row, stopped at 1.887 us
during power-on, as the trim's first conversion had at 1.807 us. conv has no
rerun, so reset_window has no fast figure and is listed in `signoff/pending`.
