# Kumsel

Kumsel is a column-readout macro for a low-light image sensor on IHP SG13G2.
A 4T pixel drives the column, a cascoded common-source amplifier gains it by
1, 4 or 16, and a single-slope ADC compares the amplified level with a shared
ramp. An 11-bit bit-wise-inversion (BWI) counter counts M reset ramps, is
inverted, and counts M signal ramps, so it ends at M(Ns - Nr) - 1 with no
subtraction (digital correlated multiple sampling, M = 1, 2 or 4). One column
is built; the other columns are a lumped 10 pF of cap_cmim on the ramp.

```
   pixel (fd_in: bench photodiode)    test_pixel (vtest from the bench)
            \__________ col _____________/
                         |  column_load (cascoded 5 uA sink)
                   Cin = 16 Cu
                         |
     colamp (cascoded CS, Cf = 16 / 4 / 1 Cu, amp_rst) ---- aout
                                                              |
   rampgen --- ramp (own 2 pF + 10 pF lump) ---> comparator (two stages, auto-zeroed,
   (f Csc Vref reference, 6-bit DAC)               output stage on vddd) --- comp
                                                                               |
   bias (beta multiplier on rsil)      kumsel_ctrl (SystemVerilog): sequencer, BWI counter,
   feeds every block                   M, gain, trim, sck divider, power-down -> code[11:0]
        every control line: kit sg13g2 buffer or inverter, then level_up to vdda
        clock entry: sg13g2_nor2b_1 (clk and not pd)
```

| supply | value | range |
|---|---|---|
| vdda, sg13_hv devices | 3.3 V | 3.0 to 3.6 V |
| vddd, sg13g2_stdcell and the comparator's output stage | 1.2 V | 1.08 to 1.32 V |
| temperature | 27 C | -20 to 85 C |

Full scale at x1 is 1.0 V at the amplifier output, so one LSB is 3.9 mV at
M = 1. The reset crossing sits about 17 counts into the ramp (16.7 to 17.3 in
the sign-off run below), which leaves 256 - Nr codes for the signal.

## Results

Every figure below is from the schematic (nothing is drawn yet), from
`signoff run signoff/kumsel.toml` inside `.ci/run` in a clean clone,
2026-12-21. Sign-off corners: tt (3.3 V, 27 C), slow (ss, 3.0 V, -20 C, res and
cap wcs, vddd 1.08 V), fast (ff, 3.6 V, 85 C, res and cap bcs, vddd 1.32 V).

| row | figure | limit | tt | slow | fast |
|---|---|---|---|---|---|
| cms_modes | worst ratio error over M = 2 and 4, x16 mid-scale | at most 1 % | 0.90 % (codes 111, 222, 448) | not run (tt only) | not run (tt only) |
| gain_error_x1 | trimmed 10-to-90 % span against 204.8 codes, x1 | within 2 % | -0.88 % | -0.39 % | +0.10 % |
| gain_error_x16 | the same at x16, same trim | within 2.5 % | -1.37 % | -0.88 % | -0.88 % |
| inl_mid | 50 % code against the line through the 10 % and 90 % codes | within 2 LSB (extracted core) | 1.5 LSB | 1.0 LSB | 0.5 LSB |
| noise_x16 | .noise at x16, 10 kHz to 50 MHz, at the column | at most 200 uVrms | 147.7 uVrms, 3.97 e- | not run (tt only) | not run (tt only) |
| offset_sigma | dark offset from crossing times, 30 mismatch samples | at most 0.5 LSB sigma | 0.143 LSB (mean -0.28) | not run (tt only) | not run (tt only) |
| reset_window | reset crossing, dark, M = 1, x1 | 8 to 56 counts | 17.0 | 17.3 | 16.7 |
| wake | pd released to aout within 1.95 mV at x1 | at most 2 us | 0.41 us | 0.39 us | 0.43 us |
| bias_startup | supplies from zero to bias within 1 % | at most 2 us | 1.18 us | 1.21 us | 1.09 us |
| power_active | both supplies over an M = 4 frame, logic excluded | at most 1 mW | 0.363 mW | not run (tt only) | not run (tt only) |
| powerdown_current | both supplies in power-down, clock running, logic excluded | at most 2 uA | not run (fast only) | not run (fast only) | 0.74 uA |
| phase_margin_x1 | amplifier loop at x1 with its loads | at least 55 deg (extracted) | 67.6 deg | 67.1 deg | 68.3 deg |
| phase_margin_autozero | worst comparator stage in its auto-zero loop | at least 45 deg | 89.3 deg | 74.3 deg | 89.6 deg |
| phase_margin_ramp_ref | ramp reference loop, switched capacitor averaged | at least 45 deg | 60.1 deg | 60.3 deg | 59.7 deg |
| model_*, logic_*, flow_* | the model, the logic's bench and its flow | see the limits file | not built | not built | not built |

cms_modes is met with little margin: the M = 4 result is 448 against four
times the M = 1 result of 111. Where the extra codes come from is not traced
yet.
Other figures of the same run: amplifier A0 83.0, 83.2 and 81.0 dB; trim codes
22, 33 and 12, from mid-code slopes of 1.084, 0.994 and 1.191 of target (the
trim can reach 0.96 to 1.344); conversion gain 44.6 uV/e- at the floating
diffusion (3.59 fF) with a follower gain of 0.835; dark offset of a single
nominal run -0.23, -0.80 and -0.07 LSB. The power figures hold the analog, the
kit buffers, the level shifters and the clock gate: the logic runs in d_cosim
and draws no current there, so its own share is still to be added (listed in
`signoff/pending`). inl_mid and phase_margin_x1 are specified on the extracted
amplifier and comparator, which are not drawn yet; their schematic figures
stand until then.

`signoff/pending` lists every row and part that is not met or not built, with
its reason. CI prints it.

## Running it

The project needs `signoff`, the project's sign-off command, installed on the
machine. Its last line is the verdict, and only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything failing is on the pending list. The design
also needs ngspice 45 with its d_cosim and Icarus libraries, Icarus Verilog,
the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3 with pytest.

On a fresh machine, from a clone:

```
make frame      # builds the RTL and converts one typical dark frame on the whole column, printing its codes
.ci/run         # installs what CI uses, then make check: RTL build, pytest, signoff run signoff/kumsel.toml
```

`make check` is the test command that CI calls. On 8 cores the whole of
`.ci/run` took 53 minutes, 50 of them in the sign-off's spec check (2994 s).
The longest single bench is cms: three rows at M = 1, 2 and 4 in one 35.6 us
transient, about 30 minutes of CPU on one thread. One M = 1 frame takes 437 s
of CPU alone and 7 to 8 minutes under CI's load, against the 60 s planned, so
CI runs past its 30-minute aim (listed in `signoff/pending`).

## How the column converts

The logic runs at 100 MHz from the bench clock. A row at M = 1 takes 590
cycles, at M = 4 1646.

| phase | cycles | what happens |
|---|---|---|
| reset | 100 | rs, rst, amp_rst, az high, ramp held at vss; tx opens for the first 40 to empty the photodiode; rst falls 10 cycles before the end |
| pre-run | 12 | the ramp runs 12 counts from vss |
| hold | 8 | the ramp holds; amp_rst falls at +1, az at +6 |
| return | 16 | the ramp is shorted to vss |
| reset conversions | M x (64 + 16) | the ramp runs 64 counts and the counter counts until the first crossing, then the ramp returns |
| invert | 1 | every counter bit is inverted |
| transfer | 100 | tx pulses for 40 cycles, column and amplifier settle |
| signal conversions | M x (256 + 16) | as above, 256 counts each |
| result | 1 | code = sign-extended counter + 1 (12-bit signed), clip flag, done |

The comparator is auto-zeroed with the ramp 12 counts above vss, so a reset
ramp starting at vss crosses near count 12 whatever the slope. The count window
opens and closes two cycles late, matching the synchroniser. A ramp without a
crossing, or one that crosses in its first counted cycle, sets clip.

Power-down (pd high) stops the clock at the macro's input with one kit gate,
powers down every analog branch, and resets the sequencer and the wake counter
(not the configuration) into a state with amp_rst and az asserted. After pd
falls, the reset is released through two flops, and a start is taken only
after the 200-cycle wake counter. The reset-type controls (amp_rst, az, hold,
ramp_rst) leave the logic active low, so an all-zero logic word holds the
analog in reset.

## Ports of the logic

| port | width | direction | meaning |
|---|---|---|---|
| clk_i | 1 | in | gated 100 MHz clock |
| rst_ni | 1 | in | power-on reset |
| pd_i | 1 | in | power-down, asynchronous |
| start_i | 1 | in | start a row (taken when idle and woken) |
| comp_i | 1 | in | comparator, synchronised inside |
| cfg_load_i | 1 | in | load the configuration below |
| cfg_m_i | 2 | in | 0: M = 1, 1: M = 2, 2: M = 4 |
| cfg_gain_i | 2 | in | 0: x1, 1: x4, 2: x16 |
| cfg_trim_i | 6 | in | ramp trim code, 32 after reset |
| cfg_test_i | 1 | in | read the test pixel instead of the pixel |
| rs_o, rs_test_o, rst_o, tx_o | 1 each | out | pixel controls |
| amp_rst_no, az_no | 1 each | out | amplifier reset, comparator auto-zero (active low) |
| g4_o, g16_o | 1 each | out | amplifier gain |
| ramp_run_o, ramp_hold_no, ramp_rst_no | 1 each | out | ramp steering (hold and reset active low) |
| sck_o | 1 | out | 12.5 MHz ramp reference clock |
| trim_o | 6 | out | ramp trim |
| ready_o, done_o, clip_o | 1 each | out | woken, result valid (one cycle), clipped |
| code_o | 12 | out | M(Ns - Nr), two's complement |

## Trim

`python3 -m kumsel.trim` runs as the sign-off bench `trim` at each corner. It
measures the test pixel's follower, converts its 10 % and 90 % levels at x1 and
M = 1 with trim code 32, sets the code that brings their span to 204.8 codes,
and converts the pair again. The x16 pair and the 50 % level then give the
gain errors and the 50 % code's distance from the line through the other two.
A missing frame, a bit read between the rails, a clipped frame or a code
outside 0 to 63 stops it with an error.

## Files

| path | what |
|---|---|
| `circuits/` | one leaf block a file, and `kumsel.sp` with the levels above and their wire loads |
| `rtl/` | the control logic and its d_cosim wrapper |
| `benches/` | ngspice decks, the shared rig (supplies, macro, logic, bridges) and their post-processing |
| `kumsel/` | measurements, the trim and the loop bench |
| `tests/` | pytest cases, directed Icarus benches for the logic, and the code-read cases with their generator |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and one note for each design failure met |
