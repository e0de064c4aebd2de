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
| cold-start flag | always-on | 1 | records that the cold-start precharge has run, so a wake does not run it again |
| wake handshake (trickle and main header enables, domain reset, isolation, pd synchroniser) | always-on | 6 | sequences the switched part on and off |
| sequencer, counter, wake counter, sck divider, gain and pixel copies, prime | switched | about 69 | cleared by the domain reset |

The RTL already resets everything in the switched column asynchronously while
pd is high, except the sck divider and the gain and pixel copies. Those come
up at random values when the supply returns, so the domain reset must clear
them too, and g4 and g16 then read 0 after a wake until the next row start.
The prime line to the analog stays in the switched part. The always-on part
is a SystemVerilog module of its own, synthesised with Yosys like the rest;
only the two header devices are SPICE.

## Header and isolation

- Header: two sg13_lv_pmos devices from vddd to vddd_sw at L = 0.25 um. A
  2 um trickle device turns on as pd falls, and the main device, about
  110 um wide (47 ohm at slow, about 0.07 uA off at ff, 85 C), turns on eight
  cycles later, once vddd_sw is charged, so the inrush stays near the
  trickle's 0.7 mA. The switched part's clock stays off until its reset is
  released. Decap cells on vddd_sw carry the clock-edge peaks (5.5 mA at
  slow on a stand-in load), and the block is timed at 1.08 V less the droop
  simulated on its own netlist.
- Isolation: every output of the switched part passes an always-on NAND2 or
  NOR2 clamp, held in its low-leakage state, before the kit buffers and level
  shifters (and before the chip's status lines), at the value the RTL gives
  in power-down: rs, rs_test, rst, tx, ramp_run, prime, sck, done, clip, code
  and ready at 0, and amp_rst_n, az_n, ramp_hold_n and ramp_rst_n at 0
  (asserted), settle at 1, g4 and g16 at 0. The nets from the switched part
  into the always-on part (the trim copy's strobe) are clamped too. trim
  comes from the always-on copy.
- Sequence on wake, on the gated clock: pd falls and the trickle header turns
  on; eight cycles later the main header; the domain reset is then released
  through a two-flop synchroniser inside the switched block, and isolation
  one cycle after that, when the switched outputs sit at their power-down
  values. The wake counter then counts its parameter as now, so settle and
  ready come about ten cycles later than today.
- Sequence into power-down: the clock stops on the pd edge, so pd forces
  every handshake flop asynchronously: isolation is set, the switched part
  is reset and both headers turn off at once. A pd pulse at any cycle of the
  wake sequence restarts it from the trickle step.
- Power-on: power-on reset clears both parts and sets the configuration to
  its defaults; with pd low the headers turn on as for a wake, and the
  cold-start flag selects the cold-start sequence as now.

## Budget at ff, 1.32 V, 85 C, power-down

| part | leakage |
|---|---|
| 24 always-on flops at about 23 nA | 0.56 uA |
| 17 load multiplexers of the configuration and the trim copy | 0.17 uA |
| about 31 clamps in their low-leakage states and the header drivers | 0.06 uA |
| both headers off | about 0.07 uA |
| analog, kit buffers, level shifters, clock gate (CI run of 17cb443) | 0.83 uA |
| total | about 1.7 uA against 2 uA |

## Build and measurement

The switched part stays the one synthesised block that the flow takes
through ORFS with a single supply (its VDD is vddd_sw). The always-on module
is synthesised beside it, and static timing runs over the joined netlists at
slow and fast with the 5 % derate. The logic bench forces the switched flops
to unknown while the header is off and pulses pd at every cycle of the wake
sequence. The power-down row simulates vddd through the off header into the
switched netlist, with the always-on netlist on vddd, at the row's corner;
the active row adds the switched part's current over the frame's activity.

The budget figures come from short ngspice runs on kit cells and a stand-in
load of 93 kit flops and 5 pF made while the plan was reviewed
(doc/design_review.rst, logic power gating); they are to be measured again on
the real netlists.
