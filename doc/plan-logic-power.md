# Switching off the logic in power-down (planned)

The synthesised control logic (380 kit cells, 93 flops) leaks 3.24 uA from
vddd at ff, 1.32 V, 85 C with the clock stopped, and the analog with its kit
buffers, level shifters and clock gate draws 0.83 uA in power-down at the fast
corner (CI run of 17cb443). The specification allows 2 uA for the macro. Each
sg13g2 flop leaks 20 to 30 nA there and a small gate 1.4 to 6 nA, so the logic
has to lose its supply in power-down, apart from the few flops that must keep
their state (doc/notes/logic-leakage.md). This is the plan; none of it is
built yet.

## Domains

The logic splits into an always-on part on vddd and a switched part on a
virtual supply vddd_sw behind a PMOS header.

| part | domain | flops | why |
|---|---|---|---|
| configuration registers (M, gain, trim, test) | always-on | 11 | loaded by the chip, must survive power-down |
| trim copy taken at a row start | always-on | 6 | drives the DAC's unit switches in power-down and at wake, so the held DAC gate sees no unit change |
| powered flag, prime | always-on | 2 | a wake must not run the cold-start precharge |
| wake handshake (header enable, switched-domain reset, isolation) | always-on | 3 | sequences the switched part on and off |
| sequencer, counter, wake counter, synchronisers, sck divider, gain and pixel copies | switched | about 71 | reset in power-down today, so nothing is lost |

The RTL already resets everything in the switched column asynchronously while
pd is high, except the sck divider and the gain and pixel copies, whose values
in power-down do not matter: sck restarts at every row start, and the gain and
pixel copies are reloaded then. So the logic's behaviour seen at its ports
stays as it is, and the change is in how it is built.

## Header and isolation

- Header: two sg13_lv_pmos devices from vddd to vddd_sw, a 2 um trickle
  device that turns on as pd falls and a 60 um main device two cycles later,
  so the inrush that charges vddd_sw (about 5 pF of cells and wiring) stays
  below about 1 mA and does not disturb the comparator's output stage on
  vddd. The main device drops under 10 mV at the logic's 180 uA average at
  100 MHz, fast corner.
- Isolation: every output of the switched part passes an always-on kit gate
  before the kit buffers and level shifters (and before the chip's status
  lines), held at the value the RTL gives in power-down: rs, rs_test, rst, tx,
  ramp_run, prime, sck, done, clip, code and ready at 0, and amp_rst_n, az_n,
  ramp_hold_n and ramp_rst_n at 0 (asserted), settle at 1, g4 and g16 at 0.
  trim comes from the always-on copy and needs no isolation.
- Sequence on wake, on the gated clock: pd falls, the trickle header turns on;
  two cycles later the main header; two cycles after that the switched part's
  reset is released (the existing two-flop pd synchroniser moves into the
  always-on handshake); one cycle later isolation is released, when the
  switched outputs already sit at their power-down values. The wake counter
  then counts as now, so settle falls and ready rises five cycles later than
  today (150 + 5 cycles after pd falls).
- Sequence into power-down: pd rises, isolation is set at once (asynchronously
  from pd), the switched part is reset, and both headers turn off. The clock
  is stopped by the macro's clock gate as now.
- Power-on: power-on reset clears both parts and sets the configuration to
  its defaults; with pd low the headers turn on as for a wake, and the
  powered flag selects the cold-start sequence as now.

## Budget at ff, 1.32 V, 85 C, power-down

| part | leakage |
|---|---|
| 19 always-on flops at about 25 nA | 0.48 uA |
| 25 isolation gates and the header drivers at about 3 nA | 0.08 uA |
| both headers off | under 0.02 uA |
| analog, kit buffers, level shifters, clock gate (CI run of 17cb443) | 0.83 uA |
| total | about 1.4 uA against 2 uA |

## Build and measurement

The switched part stays the one synthesised block that the flow takes
through ORFS with a single supply (its VDD is vddd_sw). The always-on part,
the isolation gates and the header are a small hand-placed netlist of kit
cells and two sg13_lv_pmos devices in `circuits/`. The power bench adds the
logic's own current from these netlists at the row's corner: power-down
leakage with the clock stopped, and the switched part's current over the
frame's activity.
