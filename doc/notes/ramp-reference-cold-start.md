# Ramp reference from cold

Without help the ramp generator takes 5 to 8.6 us from cold before the DAC
current is within 0.2 %, and the logic used to wait 800 cycles after power-on
for it. A precharge driven by a `prime` input now brings that under 3.5 us
(last section). This note records what held it back and what was tried.

## What was seen

Supplies ramped from 0 in 200 ns, tt, the ramp generator block bench cut to 8 us
and read against the mean DAC current from 6.96 to 7.92 us. The reference loop
itself is not the slow part. vg is near its final level (2.62 V) by 0.5 us and
vsc is settled at 1.50 V by 1.5 us. The slow part is the DAC gate filter.
Cpre and Cfilt are tied to vdda, so vgp and vgd ride up with the supply to
3.28 V, and the DAC is off. vgd stays there while settle is high. When the filter
switch closes at 2.0 us, about 2.6 pC comes back onto vg through Rpre, the
OTA's 1 uA tail has to absorb it, and vsc falls to 1.03 V at 3.5 us before the
loop recovers.

Three figures set how hard the problem is:

- The DAC current moves by about 1.6 % per mV on vgd at tt, so 0.2 % is 0.12 mV.
- Once the filter switch is closed, an error on vgd decays with about 0.8 us.
- After a forced start, even one at the final levels, vgp moves by about 10 mV
  and takes about 1 us to come back. We think this is because the mean of vsc
  under the sck steps is not exactly Vref, and the OTA moves vg at only 1 uA.

## What was tried

All rows are from the cut block bench at tt, plain ngspice, with the changed
netlists kept in the run folder and not in `circuits/`. The figures are DAC current errors.

| variant | 1.0 us | 2.5 us | 4.0 us | 5.0 us |
|---|---|---|---|---|
| as built | -99.9 % | -99.99 % | -65.8 % | -3.2 % |
| filter switch kept closed from the start | -94.5 % | -11.9 % | -0.95 % | -0.21 % |
| vg, vgp and vgd tied by soft switches until 1.2 us | -18.8 % | +11.6 % | +2.3 % | +0.51 % |
| OTA tail raised 4 times until 1.0 us, vgp tied to vgd | +61 % | +61 % | +53 % | +46 % |
| ideal precharge to the final levels until 0.4 us, vgp tied to vgd until 1.6 us | -5.1 % | -1.09 % | -0.13 % | -0.03 % |
| same, with vg precharged 20 mV high | +0.57 % | -0.51 % | -0.06 % | -0.01 % |
| transistor precharge (below) | +3.0 % | +5.2 % | +0.59 % | +0.13 % |

Keeping the filter switch closed only moves the problem. The OTA then has to
pull 6 pF down by 0.7 V at 1 uA. Tying vg to the filter puts 8 pF on the OTA
output, so the loop slows down and vsc stays near 0.7 V. A larger tail slews vg
far below its level, vsc runs to the rail, and the loop takes several
microseconds to recover.

The ideal precharge shows the limit of the approach. Even with every node started
at its final value, vgd was held 0.8 mV off when its tie let go (1.4 mV with vg
started 20 mV high). Part of that is the loop's transient and part is probably
feedthrough from the 2/0.4 um tie switch, which we estimate at a few fC. The
transistor version uses a 0.5/0.4 um tie for that reason. The two parts were
not measured separately.

The transistor version had a power-on timer, a replica, a fast divider and a soft
tie. The timer is a 65 fF capacitor to vdda that is discharged by an ibias/20
sink, so it fires only when the supply itself ramps, and never at a wake. While
it is high, vg, vgp and vgd are tied to a 128/2 um PMOS diode fed by ibias, and
vsc is tied to a 1/15-length copy of the Vref divider. A PMOS tie from vgp to
vgd then opens slowly as a 150 fF gate node charges through a 0.5/100 um PMOS.
Two errors spoil it. The fast divider brought vsc only to 1.36 V (0.41 vdda),
probably because of the SC load and the short resistors' heads. The replica stopped
19 mV above the final vg, so the loop was still moving when vgd was let go
(2.6163 V held, final 2.6225 V). No corner, wake, loop or power-down run was made
on it.

## What was learned for the next attempt

- vsc needs a precharge to within a few mV of its loaded mean. One option is to
  tie vsc to vref itself and speed the main divider up only while the timer is high.
- The replica current follows the bias block rather than the switched capacitor
  (Vref times f Csc). Across the crossings the bias current runs from 0.60 to
  1.76 times the DAC current (doc/crossings.md), so we estimate that the replica
  alone is 15 to 25 mV off there. The loop
  must correct that before vgd is let go.
- The vgp to vgd tie has to stay closed until the loop has settled to about
  0.1 mV, and it has to open slowly enough that vgp's ripple (about 2 mV) is not
  sampled.
- A `prime` input after `settle` also breaks `kumsel/loop.py`, whose ramp loop
  deck instantiates rampgen with a fixed list of nodes. The timer above needs no
  new port.

## The precharge that works

`prime` is a logic output, high from power-on reset for 170 cycles and never
after a wake, and off in power-down. While it is high two followers fed from
ibias copy vg onto vgp (5 uA, and only while settle is also high) and vgp onto
vgd (10 uA). settle falls first, at 120 cycles, so vgp is let go while vgd is
still held, and the sck ripple that vgp carries at that moment dies out
through Rpre instead of being sampled onto vgd. The vgd follower's loads are
two 128/2 um PMOS at the density of the reference device, which keeps its
offset near zero. Each follower's input switch opens before its tail stops, so
the input devices' gate charge stays off vg and vgp. An extra OTA tail current
was tried and dropped: it moved the OTA's balance point (vsc about 5 mV high at
slow), and a separate boost amplifier made the loop ring at slow.

DAC current error after the supplies start, ramp generator block bench
(`benches/blocks/ramp_wake.sp`, plain ngspice at the three corners, settle
falling at 1.5 us and prime at 2.0 us), 2026-12-22:

| corner | 2.0 us | 2.5 us | 3.0 us | 3.5 us | 4.0 us |
|---|---|---|---|---|---|
| tt | +1.10 % | +0.778 % | +0.396 % | +0.185 % | +0.092 % |
| slow | -0.114 % | -0.004 % | +0.005 % | +0.002 % | +0.004 % |
| fast | -9.57 % | -1.58 % | -0.326 % | -0.143 % | -0.065 % |

The wake figures moved by less than 0.02 % of current, the settled current by
+0.003 %, and the block's power-down supply current at fast from 2.10 to
2.28 nA. The logic is ready 400 cycles after power-on (about 4.3 us in the
benches, whose clock starts at 0.3 us), so every whole-column bench starts
its first row at 4.4 us instead of 8.4 us. The margin at tt is thin, and the
followers' offsets under mismatch were not simulated.
