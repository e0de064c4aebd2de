Kumsel design review
====================

The plan was reviewed twice before design work: once in full (cases R1 to R8
below) and once more on the logic's power-down (case P1). After the first
whole-column landing, runs of the block benches at the corners and outside them
found the cases W1 to W16, and the architecture changes made for them were
reviewed once more by a reviewer who had only the specification and the
changed plan (cases D1 to D9). The drawn blocks brought cases L1 to L3, and
power-down and wake as the macro is used brought S1 to S15, with Q1 to Q8
from the reviewer of the corrected power-down plan. The ramp reference's
start at its balance brought V1 and V2, with R1 to R6 from its reviewer.
Each row gives the
failing case as it was worked, how bad it was, what the design does about it,
and the test or run that covers it. A run named here is a ``signoff sim`` or
``signoff run`` of ``signoff/kumsel.toml`` on the schematic unless it says
otherwise; where the covering part is not built yet, the row says so and the
item is in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A pre-run of 12 cycles spent entirely on the ramp left no time to hold
       it, release amp_rst and az, or return it to vss. Every reset ramp then
       crossed at count 0 or 1, clip was set on every frame, and the CMS
       results fell 4 to 6 % short at M = 2 and 4. rst never fell before the
       transfer.
     - serious
     - The sequencer runs pre-run 12, hold 8 (amp_rst falls at +1, az at +6)
       and return 16, so every ramp starts from vss. rst falls 10 cycles before
       the end of the reset phase.
     - Rows reset_window (conv, every corner) and cms_modes (cms, tt). The
       logic's own phase-order bench is not built yet.
   * - R2
     - A PTAT ramp current over rsil into mostly cmim load put the mid-code
       slope at 0.889 of target at slow (the 90 % level clipped in the trim's
       first pair) and 1.475 at fast, beyond what code 0 removes.
     - serious
     - The ramp current is f Csc Vref from a switched cmim, and the 10 pF lump
       of the other columns is cmim too, so the slope follows vdda only. The
       trim stops with an error on a clipped, missing, garbled or out-of-range
       code read.
     - Rows gain_error_x1, gain_error_x16, inl_mid (trim, every corner); the
       trim prints ``slope_mid_code``; pytest cases with a garbled, a clipped
       and a missing read.
   * - R3
     - With the bench clock running in power-down, 47 to 64 flip-flops at
       100 MHz draw 150 to 180 uA at the fast corner, while d_cosim draws no
       current and the bench would have shown about 0.5 uA.
     - serious
     - The clock is stopped at the macro's input by one static kit gate
       (sg13g2_nor2b_1, clk and not pd). Configuration registers load on an
       enable. The power bench's figures exclude the logic's own current, and
       that share is listed as not built.
     - Rows powerdown_current and power_active (power); the logic's share on
       its synthesised netlist is pending.
   * - R4
     - The column offset judged on the counted dark code reads 0.11 or 0.5 LSB
       for a true 0.2 LSB, depending on where the crossings fall against the
       clock, and 30 samples can come out equal.
     - serious
     - ``dark_offset_lsb`` is taken from the comparator's crossing times
       (signal minus reset, in clock periods). The counted code is printed
       beside it.
     - Row offset_sigma (conv, 30 samples); ``tests/test_measure.py`` checks
       a known sub-LSB offset, its sign and the M-ramp average.
   * - R5
     - A reset crossing near count 12 leaves 244 counts of signal window, so
       full scale at x1 is about 0.95 V.
     - minor
     - Full scale is 256 - Nr codes. The 90 % level (230.4 codes) still fits.
     - Datasheet (not built yet).
   * - R6
     - 45 uV/e- holds at the floating diffusion. At the column it is about
       38 uV/e-.
     - minor
     - The noise bench measures the FD capacitance and the follower gain and
       quotes electrons with both.
     - noise bench: ``conversion_gain_uv_per_e``, ``follower_gain``,
       ``input_electrons``.
   * - R7
     - With A0 = 70 dB and one code of span quantisation in both the trim and
       the figure, the x16 gain error reached 2.3 to 2.4 %.
     - minor
     - A0 of 80 dB or more at every corner (81 to 83 dB in the amplifier's
       block bench).
     - Row gain_error_x16; the loop bench prints ``a0_db``.
   * - R8
     - A crossing in a ramp's last two counts reaches the counter after the
       synchroniser's latency, past the window. The +1 correction needs the
       11-bit count sign-extended first.
     - minor
     - The count window opens and closes two cycles late, and the code is
       sign-extended and then incremented in 12 bits.
     - ``tests/logic/bwi_counts_tb.sv`` (pytest): crossings at counts 0, 1,
       254 and 255 and a result of 1024, with clip where it belongs.
       ``tests/logic/logic_tb.sv`` (sign-off bench ``logic``): drawn
       crossings at both window edges, codes from -256 to 1024.
   * - P1
     - The clock gate stops the clock the moment pd rises, so no clocked
       logic sees pd. After pd falls the wake counter still holds its end
       value, so a start is taken before bias and amplifier have woken; pd
       during a ramp resumes the sequencer mid-ramp with a stale code.
     - serious
     - pd resets the sequencer, the count and the wake counter asynchronously
       (not the configuration), into a state with amp_rst and az asserted.
       The reset is released through two flops on the gated clock, so a runt
       first clock pulse after pd falls reaches only those flops, the sck
       divider and the configuration registers (which load on enable only).
     - ``tests/logic/pd_midframe_tb.sv`` (pytest): pd during the signal ramp,
       an early start refused, and a fresh code on the next frame. The wake
       bench takes amp_rst from the logic, not from the bench.

Review of the first landing
---------------------------

Each case below was shown by a run of the landed design (schematic). The fix
is the design's answer; the last column names the row, test or run that fails
if the fault comes back.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The ramp DAC current was 29 % high 1 us and 18 % high 2 us after pd
       fell, and took 2.7 us (tt) and 4.1 us (slow) to come within 0.5 %, so
       the first row after a wake converted with the wrong slope.
     - serious
     - The bias and ramp reference keep their state across power-down (branch
       switches instead of gate clamps), the DAC gates sit behind a filter
       whose switch opens while settle is high, so the DAC runs on its held
       gate while the reference loop recovers.
     - Project row first_row_error (wake, every corner); wake.dac_settle_us.
   * - W2
     - The wake bench watched only aout, and the wake counter was set to the
       limit itself (ready 2.02 us after pd fell).
     - serious
     - ``wake.time_us`` is the later of the amplifier output within 1.95 mV
       and the DAC gate within the voltage that moves its current by 0.2 %,
       each held until the first row samples it. The wake bench then converts
       a mid-scale level as the first row the logic takes and a settled row.
       WakeCycles is set from the measured worst case with margin.
     - Row wake and project row first_row_error (wake, every corner);
       ``tests/test_wake.py``; ``tests/logic/sequence_tb.sv`` holds ready low
       for 150 cycles and high by 200.
   * - W3
     - The switched-capacitor step reached the DAC gate: 0.65 LSB of ramp
       ripple with an 8-count period, and the dark offset moved by up to
       0.4 LSB with the row's start against sck.
     - minor
     - An RC filter outside the reference loop feeds the DAC gates, and the
       sck divider restarts with each row; the transfer phase is 151 cycles so
       that reset and signal ramps start on the same sck phase.
     - Project row ramp_deviation (wake, every corner);
       ``tests/logic/sequence_tb.sv`` checks the sck phase of every
       conversion ramp.
   * - W4
     - The beta multiplier's noise reached every column of a row through the
       column load's gate: 98 of 147.7 uVrms at x16. The noise bench held the
       comparator in auto-zero.
     - serious
     - The column load's gate is fed through 7.4 Mohm of rhigh into 3 pF
       (6.5 kHz), bypassed while settle is high. The noise bench holds the
       comparator converting and prints a CDS-weighted estimate.
     - Row noise_x16 and project row noise_cds (noise, tt).
   * - W5
     - At slow the column had 0.54 V of linear swing; real-pixel codes for
       10/50/90 % of 1.0 V were 25/118/200.
     - serious
     - Low-headroom self-cascode load (knee 0.17 to 0.22 V) and a 4/0.45 um
       follower. A soft-reset NMOS follower cannot take the column 1.0 V below
       its 1.09 V reset level at 3.0 V and -20 C, so the real pixel's usable
       swing is stated at each corner; the test pixel carries the trim.
     - Project rows pixel_transfer_span and pixel_transfer_inl (trim, every
       corner).
   * - W6
     - rst fell 230 ns before amp_rst was released, with the column 5.5 mV
       from settled; at x16 the reset crossing sat near 37 counts, and the
       amplifier was still 2.6 to 5 mV short at the first signal ramp.
     - serious
     - rst falls at cycle 50 of the reset phase (0.63 us before amp_rst is
       released, about 12 time constants), and the transfer phase is 151
       cycles, leaving 101 cycles after tx falls.
     - Project rows reset_window_x16 and dark_code_x16_m4 (power, every
       corner, on the first row after a wake).
   * - W7
     - The bench photodiode shared its charge with the 0.36 fF node behind tx
       (42.2 against 44.6 uV/e-) and forward-biased near 1500 electrons.
     - minor
     - ``benches/photodiode.sp``: a pinned photodiode that hands its whole
       charge to FD while tx is open and never pulls fd_in below its pinning
       level.
     - Project row pixel_transfer_span (trim); the trim converts the real
       pixel by charge.
   * - W8
     - At fast and x16 the held aout drifted -0.95 mV/us, from an off pull-up
       on the held load gate and gate-induced drain leakage of the PMOS
       switches on vin (dark code -6.5 at M = 4).
     - serious
     - The pull-up is gone, the switches on vin are NMOS only, the PMOS halves
       of the feedback switches are 0.35 um. -0.062 mV/us at fast.
     - Project row dark_code_x16_m4 (power, every corner);
       ``benches/blocks/colamp_hold.sp`` at the crossings.
   * - W9
     - The comparator's delay moved along the ramp (+/-2.8 ns at tt, +/-56 ns
       at ff, 85 C, 3.0 V) as its NMOS pair left saturation near full scale.
     - serious
     - PMOS pair with a resistor-set first stage: +/-0.3 to +/-0.9 ns over the
       whole ramp at every corner and crossing.
     - ``benches/blocks/comparator_delay.sp`` at the crossings; rows
       gain_error_x1 and inl_mid (trim).
   * - W10
     - The RTL did not synthesise: two asynchronous controls in one event list.
     - serious
     - One combined clear; ``make synth`` maps the logic to sg13g2 cells in CI.
     - ``make check`` builds the netlist on every CI run.
   * - W11
     - The power rows counted as met without the logic's own current, and the
       plan's logic leakage alone (0.8 uA) exceeded the measured total.
     - serious
     - The power bench prints its figures under analog names only; the logic
       netlist leaks 3.24 uA at ff, 85 C in power-down (case D3).
     - Rows power_active and powerdown_current stand pending.
   * - W12
     - The Icarus benches passed with the ready check removed, with
       WakeCycles = 2 and with the no-crossing clip deleted; a configuration
       load during a row could change M between the halves.
     - serious
     - Configuration is taken at the row start; new cases for a start during
       the wake, the wake timing, a no-crossing clip after a good reset
       crossing, and a load during a row.
     - ``tests/logic/sequence_tb.sv`` and ``bwi_counts_tb.sv``; each of the
       four slips was planted in a copy and failed.
   * - W13
     - The measurement tests passed with the halves swapped, the last ramp
       dropped instead of the pre-run, the code read at the first sample and
       the x16 figure fed the x1 pair; the crossing window ran two periods
       past the ramp, unlike the logic.
     - serious
     - Rows are read from their own ramps, codes only after done, crossings
       only while run is high, the sweep column by name, and the kit path only
       from PDK_ROOT.
     - ``tests/test_measure.py``, ``tests/test_trim.py`` (each slip planted
       in a copy and failed).
   * - W14
     - The start-up figure was judged against the bias's own final value, so a
       bias stuck at zero passed.
     - minor
     - The figure is printed only when the final current lies within 20 % of
       its design value.
     - Row bias_startup.
   * - W15
     - The ramp reference's loop bench had no operating point at tt, 3.0 V,
       wcs and at sf, -20 C, 3.0 V.
     - minor
     - Node sets and a closed-loop check of the operating point; the bench
       fails if vfb is more than 10 mV from Vref.
     - Row phase_margin_ramp_ref; ``tests/test_loop.py``.
   * - W16
     - CI worked only because a pyenv Python came first on PATH.
     - minor
     - CI installs the distribution's python3-pytest and runs it with
       /usr/bin/python3.
     - ``.ci/run``.

Not repaired here: the ramp slope follows vdda one for one after trim, so a
supply change needs a new trim (stated in the README); and the other columns'
comparators load the ramp with 82 to 100 fF each in auto-zero and about 40 fF
while converting, where the specification's lump is a linear 10 pF, which is
the shared ramp buffer's job in later work.

Review of the changes
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - A branch cut by one series switch lets a diode-connected device
       discharge its own gate: a 4/2 um PMOS mirror fell from 5.02 uA to
       19 nA within 1 us at ff, 85 C. Isolated nodes leak 10 to 32 pA/um, so
       a held DAC gate drifts past tolerance in about 80 us.
     - serious
     - In the bias and ramp reference the switch sits in the diode connection
       and the branches are cut on the supply side, so the gates keep their
       charge. A sleep long enough to leak it away ends in a start-up, which
       the wake counter does not cover; the wake rows are judged after a
       1.5 us sleep.
     - Rows wake and first_row_error (wake); long sleeps are listed in
       ``signoff/pending``.
   * - D2
     - Settle changes only the OTA tail, so the reference node's pole
       (280 kohm with 5 pF) stays, and the loop cannot reach 0.2 % within
       2 us from a cold start; the DAC-gate RC adds its own settling.
     - serious
     - The DAC runs on its held gate through the wake while the loop
       recovers; the filter reconnects when settle falls. The speed-up tail
       was dropped after it cut the loop's margin to 39 to 41 degrees.
     - wake.dac_settle_us and first_row_error (every corner).
   * - D3
     - At ff, 1.32 V, 85 C each flop leaks 20 to 30 nA, so the logic alone
       exceeds the power-down limit. The synthesised netlist (93 flops) drew
       3.24 uA in ngspice.
     - serious
     - To be fixed by switching the logic's supply off in power-down with the
       configuration registers and the clock entry kept on, and every control
       line clamped to its safe state at the kit buffers. Not built here.
     - Rows powerdown_current and power_active stand pending
       (``doc/notes/logic-leakage.md``).
   * - D4
     - If power-down cleared the configuration, the trim would return to
       code 32 after every wake, a 4 to 24 % gain error.
     - serious
     - The configuration registers are cleared by power-on reset only.
     - ``tests/logic/sequence_tb.sv``: the trim loaded before a sleep is the
       one the next row runs with.
   * - D5
     - If pd falls while clk is high, the gated clock edge and the release of
       the clear coincide, and flops may see an edge inside recovery.
     - serious
     - Already so in the RTL: every power-down clear is released through two
       flops on the gated clock; only those two see the coincident edge.
     - ``tests/logic/pd_midframe_tb.sv``.
   * - D6
     - The plan latched M and gain at the row start but not the trim: a load
       between the halves would move a mid-scale code by 15 LSB.
     - serious
     - M, gain, trim and the pixel select are all taken at the row start.
     - ``tests/logic/sequence_tb.sv``.
   * - D7
     - A start that arrives while settle is high is undefined in the plan.
     - minor
     - It is refused, like any start before ready; ready is a port of the
       logic and the controller waits for it.
     - ``tests/logic/sequence_tb.sv`` (two starts during the wake counter).
   * - D8
     - A wake checked at x1 on aout cannot see the column load's filtered
       gate settling after settle falls (0.3 to 0.7 LSB at x16).
     - minor
     - The x16, M = 4 dark row of the power bench is the first row after a
       wake. That row showed the column load's gate kicked through the output
       device's drain-gate capacitance whenever the column stepped (a select
       after the column had collapsed, a pixel reset), recovering over the
       filter's 22 us through the row: the pixel now stays selected between
       rows, and the filter is bypassed while the amplifier is reset.
     - Project row dark_code_x16_m4 (power, every corner).
   * - D9
     - A transistor-level logic netlist over an M = 4 frame takes about an
       hour of CPU a corner.
     - serious
     - The logic's active current is not simulated over the frame; its share
       stays pending until it is taken from short windows of each phase.
     - Row power_active stands pending.

Drawn blocks
------------

The column amplifier and the comparator were drawn after the cases above.
These cases came from their extraction and from a CI run on the first drawing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The first drawn amplifier read a gain error of -29.2 % at x16 in the
       trim at tt (x1 +0.10 %). In CI the trim's second frame clipped at
       slow, and the reset crossing of the dark x16 row moved to 25.8 to
       28.4 counts there. The bottom-plate nets of the groups parked on vin
       coupled 29.3 fF to top1 and aout, in parallel with the 51 fF of Cf1.
     - serious
     - A vss mesh between the Metal5 plates, an array map that keeps the
       parked groups' lines from under Cf1, and routing that keeps Cf1's
       wires 3 um or more from the parked groups' wires
       (``doc/notes/colamp-x16-coupling.md``). The extraction then gives
       3.2 fF.
     - Rows gain_error_x16 (trim) and reset_window_x16 (power) on the
       extracted amplifier, every corner.
   * - L2
     - The stability bench cut the amplifier's loop at its reset switch by
       instance name, which an extracted netlist need not keep.
     - minor
     - The loop bench finds the auto-zero and reset switches by their
       connections.
     - ``tests/test_loop.py``; phase_margin_x1 and phase_margin_autozero on
       the extracted views.
   * - L3
     - The dummy ring's top plates, tied to vss, close every TopMetal1 path
       for vin out of the array.
     - minor
     - vin crosses the ring on a TopMetal2 strap, which the floorplan keeps
       free.
     - LVS of ``signoff/kumsel_colamp.toml``; the planted layout fault
       colamp_array_slot.
   * - L4
     - After L1 the dark x16 row's reset crossing read 46 counts at slow
       (limit 24, schematic 20) and the trim's x16 pair clipped at tt. aout
       rose 170 mV after amp_rst fell (schematic 22 mV): the wiring put
       1.67 fF from amp_rst on the held load gate phold and 0.27 fF from
       rst_b, so XMHS and XMHD no longer cancelled and phold fell 5.5 mV.
     - serious
     - amp_rst and rst_b keep 3 um from phold, XMHD's gate leaves away from
       its own terminals, and XRN's gate bar is drawn below the device
       (``doc/notes/colamp-x16-coupling.md``). The extraction gives 0.28 and
       0.69 fF.
     - Rows reset_window_x16 and reset_window_x16_early (power), every
       corner; the trim's x16 pair.

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - The real pixel's 50 % code sat 7 to 8 LSB off its line at tt. The
       pixel's reset edge (0.5 ns) set FD before the column moved, and the
       rising column lifted FD through the follower's gate to 3.48 V, where
       a soft reset cannot pull it down. Later rows were not reset, which in
       use is image lag after every bright row.
     - serious
     - The rst line reaches the pixel through about 1 Mohm and 20 fF, a
       60 ns edge (``doc/notes/pixel-reset-edge.md``). FD then reset to
       2.247 to 2.260 V over ten mixed rows at tt.
     - Project rows pixel_transfer_inl and pixel_transfer_span (trim),
       every corner.
   * - E2
     - Every whole-column run waited 8 us after power-on for the ramp
       reference, the largest share of CI time (CI took 99.5 minutes).
     - minor
     - A precharge (prime, 170 cycles after power-on reset only) copies the
       loop's gate onto the DAC's gate filter; ready comes at 400 cycles
       (``doc/notes/ramp-reference-cold-start.md``).
     - The ramp generator block bench (power-on figures, every corner);
       ``tests/logic/sequence_tb.sv`` (prime after power-on only, off in
       power-down); every whole-column bench starts at 4.4 us.

   * - E10
     - With both blocks extracted the CI took 110 minutes against the
       75-minute limit. A conv frame took 454 s of CPU, 37 time points a
       clock cycle, most of them at the bench clock's PULSE breakpoints and
       the clock gate's edges.
     - minor
     - Benches that keep pd low (conv, cms, the trim) clock the logic from a
       digital oscillator with the macro's clk pin low, at a 1 ns maximum
       step. A conv frame takes 0.46 of the CPU with the offset within
       0.001 LSB on the same row start (``doc/notes/simulation-time.md``).
       The power bench, the last to end in the CI run of af101b2, takes the
       same oscillator stopped while pd is high, as the macro's gate stops
       it, and runs the macro's clk pin from its last power-down on, so the
       power-down current holds the gate's input switching; wake kept the
       clock through the gate until case C2 (the wake bench at fast and the
       CI time).
     - Post-processing fails on a 'time reversal' of the co-simulated logic
       (``tests/test_measure.py``). The ``.ci/run`` of 17cb443 from a clean
       clone took 64.4 minutes (3862 s) on 8 cores, within the limit.
   * - E11
     - With the digital clock the trim's x16 pair at tt stopped with
       'timestep too small' at a tx edge, and its first conversion at fast
       at an sck edge where the sck level shifter flips.
     - minor
     - A trim conversion that stops so runs again with reltol 1e-4, then at
       half its maximum step, then with both, and counts it in the figure
       reruns (reruns.log lists each); a fourth stop
       fails the trim. A smoother bench photodiode was tried and dropped: it
       moved the dark offset by 4 LSB (``doc/notes/timestep-stops.md``).
       conv, then a deck with no rerun, stopped so at fast in CI (1.887 us,
       during power-on). conv, cms, wake and power now run as command
       benches through ``kumsel/deckrun.py``, which writes the deck together
       with sign-off's header and netlist and reruns it the same way, from
       the deck's own maximum step; conv at fast then ran through on its
       first rerun, at 0.5 ns and again with reltol 1e-4 (reset_window
       18.18 and 18.29 counts, signoff sim 2026-12-23).
     - ``tests/test_trim.py`` and ``tests/test_deckrun.py`` (reruns, their
       numerics, the fourth stop and other failures, the deck's includes and
       figures); every whole-column bench at its corners in CI.

The precharge (E2) and the reset edge (E1) were reviewed by a reviewer who had
only the specification and the plan with the two changes, after they were
drawn up and before they were signed off. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E3
     - pd asserted during the power-on sequence: if its fall counted as a
       wake, ready would come 150 cycles later with the DAC gate still at
       vdda; if the count resumed, prime would rise after a wake.
     - serious
     - Already so in the RTL: the power-on state holds until ready first
       rises, so a pd before that reruns the whole power-on sequence, prime
       included, and prime is off while pd is high.
     - ``tests/logic/sequence_tb.sv`` checks prime off in power-down and
       after a wake, and a pd during power-on: prime off while pd is high,
       then the whole power-on sequence again.
   * - E4
     - The vgd follower's offset is amplified onto vgd through Rfilt and
       Rpre and decays for only 2 to 4 time constants before ready; at 3
       sigma it could leave 0.5 to 1.5 % of DAC current at the first row.
     - serious
     - Not simulated under mismatch yet; listed.
     - ``signoff/pending`` (prime_mismatch).
   * - E5
     - settle now falls 1.5 us after the supplies, close to the bias's
       start-up time (1.18 to 1.28 us to 1 %), leaving bias error on the
       column load's filtered gate.
     - minor
     - Kept: the bias is within 1 % before settle falls at every corner.
     - Rows bias_startup (startup) and dark_code_x16_m4 (power), every
       corner.
   * - E6
     - prime, settle and ready count from power-on reset on vddd; if vdda
       came more than about 0.9 us later, prime would end before the
       followers ran.
     - serious
     - The macro needs power-on reset released once vdda is up; the README
       states it.
     - README, power-down and wake.
   * - E7
     - The two followers are new feedback amplifiers, and the 10 uA one also
       feeds its own input through Rfilt and Rpre while settle is low and
       prime high; their stability is not shown.
     - minor
     - The loop bench opens each follower at its feedback gate by double
       injection, in both states of the precharge (settle high: both
       followers; settle low: the vgd follower with its path through Rfilt
       and Rpre), and the ramp reference loop again with both followers on.
       In signoff sim of the loop bench (2026-12-23) the margins were 100.7,
       106.7 and 96.6 deg (vgp), 94.5, 105.2 and 87.3 deg (vgd) and 60.6,
       60.8 and 60.5 deg (reference loop, precharging) at tt, slow and fast.
       A planted slip with the vgd follower's mirror reversed, so that its
       feedback turns positive, failed the bench.
     - Project rows prime_follower_vgp, prime_follower_vgd and
       ramp_ref_primed (loop, every corner, at least 45 deg);
       ``tests/test_loop.py`` (the cut at both feedback gates, its refusals,
       the injection plots).
   * - E8
     - A 1 Mohm resistor at the driver of a real row line of many pixels
       would give a time constant longer than the reset pulse.
     - minor
     - The macro holds one pixel on its line; in an array the edge must
       come from the row driver's slew rate, which the README states.
     - README.
   * - E9
     - The plan holds rst through the 100-cycle reset phase, the logic for
       50 cycles (500 ns).
     - minor
     - The logic's 50 cycles stand; the column settles for 0.63 us after
       rst falls, before amp_rst is released.
     - ``tests/logic/sequence_tb.sv``; README, how the column converts.

Logic power gating (first plan)
-------------------------------

The logic alone leaks 3.24 uA in power-down at ff, 1.32 V, 85 C, over the
2 uA limit of the macro. ``doc/plan-logic-power.md`` splits it into an
always-on part and a switched part behind a PMOS header. A reviewer who had
only the specification, the original plan and that changed plan worked its
cases before anything was built, with short ngspice runs on kit devices and
cells (a stand-in load of 93 kit flops and 5 pF, not the synthesised
netlist). Its findings, and the fixes now written into the plan. None of it
is built, so every case is covered only by ``logic_power_gating`` in
``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The budget is 1.99 uA, not 1.4: the off 60 um header at minimum
       length leaks 0.23 uA, the always-on part holds 24 flops with 17
       load multiplexers (the kit has no enable flop), and 31 AND or OR
       clamps leak 5 to 6 nA each.
     - serious
     - Header at L = 0.25 um, about 110 um wide (47 ohm at slow, 0.07 uA
       off); clamps from NAND2 and NOR2 held in their low-leakage states;
       every always-on cell counted (about 1.7 uA).
     - Not built; ``signoff/pending``.
   * - P2
     - At ss, 1.08 V, 85 C the switched supply dips 85 mV at each clock
       edge (5.5 mA peak), slowing a monitored path by 7.7 %, more than the
       flow's 5 % derate.
     - serious
     - Decap cells on the switched supply, the header sized for the peak,
       the droop simulated on the real netlist and the block timed at
       1.08 V less that droop.
     - Not built.
   * - P3
     - Two cycles after pd falls the switched supply has reached only 0.62
       to 1.17 V, so the main header draws 3.8 to 6.5 mA from vddd, not
       about 1 mA.
     - minor
     - The main header turns on eight cycles after the trickle device, and
       the switched part's clock stays off until its reset is released.
     - Not built.
   * - P4
     - The clock stops on the pd edge, so a handshake stepped by the clock
       leaves the headers on through power-down (about 4.8 uA), and a pd
       pulse during the wake leaves the chain mid-way.
     - serious
     - pd forces every handshake flop asynchronously; the logic bench
       pulses pd at every cycle of the wake sequence.
     - Not built.
   * - P5
     - Isolation is released onto flops the domain reset does not clear:
       after an x16 row, g16 comes up at a random value at wake and holds
       it until the next row start (today it holds 1).
     - serious
     - The domain reset clears the sck divider and the gain and pixel
       copies; the logic bench forces the switched flops to unknown while
       the header is off.
     - Not built.
   * - P6
     - Nets from the switched part into the always-on part (the trim-copy
       strobe) are not isolated, so a strobe glitch during the supply ramp
       can load a new trim at wake.
     - minor
     - Those nets are clamped too, and counted in the budget.
     - Not built.
   * - P7
     - The domain reset crosses from always-on flops into the switched
       block's clock tree outside any timing check (reasoned, not
       simulated).
     - serious
     - A two-flop reset synchroniser inside the switched block, and static
       timing over the joined netlists at slow and fast with the 5 % derate.
     - Not built.
   * - P8
     - A hand-placed cell netlist for the always-on part takes power-down
       control out of SystemVerilog and out of the logic bench.
     - serious
     - The always-on part is a SystemVerilog module of its own, synthesised
       with Yosys; only the header devices are SPICE.
     - Not built.
   * - P9
     - The power-down row could simulate the switched netlist on a full
       supply (3.24 uA) or the header alone (almost nothing).
     - minor
     - The row simulates vddd through the off header into the switched
       netlist, with the always-on netlist on vddd.
     - Not built; ``kumsel:spec:powerdown_current`` stays pending.
   * - P10
     - prime was placed in both parts; an always-on prime flop that pd does
       not clear would hold prime through power-down.
     - minor
     - The analog's prime line stays in the switched part; the always-on
       flag only records that the cold start has run.
     - Not built.
   * - P11
     - The plan gave the wake count as 150 + 5 cycles, a number rather than
       the parameter set from the measured settling.
     - minor
     - The plan names the wake counter's parameter; the five added cycles
       are 50 ns against the 2 us limit.
     - Not built.

The reviewer found no fault in the cell leakage figures (flops 21 to 31 nA,
small gates 0.5 to 9 nA), the header's 4.5 mV drop at the 180 uA average,
the trickle current (at most 0.72 mA), the switched supply's ramp (90 % about
21 ns after pd falls at every corner), and always-on inputs driving the
unpowered part (no DC path), all simulated; and, by reasoning only, in the
clamp values for a parked column, the analog's own wake time, power-on with
pd low or high, and a pd pulse during a wake once P4 is fixed.


Power-down and wake as the macro is used
----------------------------------------

A review of the landed design with both blocks extracted found that the wake
row was judged after a 1.5 us sleep on held gates, with a figure that could
not exceed the first row's start, and that the power-down plan's budget missed
its largest item. Short runs at ff, 1.32 V, 85 C corrected the plan
(``doc/plan-logic-power.md``) before it was built, and a reviewer who had only
the specification and the corrected plan worked its cases (Q1 to Q8). The
cases S1 to S15 are those of the review and of the build. Figures named
"signoff sim" are of ``signoff/kumsel.toml`` on 2026-12-23 with both blocks
extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The wake bench slept 1.5 us on held gates. The logic cannot know how
       long it slept, and a sleep of milliseconds leaves the held bias and
       reference gates wherever leakage puts them.
     - serious
     - The wake bench runs a long sleep from the operating point with pd
       high (``benches/sleep_op.sp``, taken at 85 C, where ngspice finds
       it at every corner), forced onto the blocks' nodes through bench-only
       conductances that are let go before the wake, beside the short
       sleep. Power-on and every wake take one cold start: the precharge
       runs after every wake, and vsc is pulled to vss in power-down, so
       the reference branch always charges it from below.
     - Row wake (``wake.time_us``, long sleep) and the project rows
       first_row_error and first_row_error_short at every corner;
       ``tests/logic/sequence_tb.sv``. The wake row is missed (6.02 us at
       fast in signoff sim, 3.49 us with the raised tail of S11) and stands
       in ``signoff/pending`` with three attempts in the note on the wake
       from a long sleep.
   * - S2
     - ``wake.time_us`` was judged up to the first row's start against the
       value at that start, so it could never exceed the start (1.53 us at
       fast). Fed an ``aout`` 28.5 mV off at the start it printed 1.219 us.
     - serious
     - Settling is judged against the settled second row, aligned row to
       row, through the first row, and the figure is free to exceed the
       limit.
     - ``tests/test_wake.py``: a waveform settling after the row starts
       gives 2.80 us against the 2 us limit; slips planted (judged at the
       start, min for max, cases swapped) each failed it.
   * - S3
     - The clock entered the inverted input of ``sg13g2_nor2b_1``, whose
       inner inverter toggled at 100 MHz in power-down (591 nA alone,
       681 nA with its load).
     - serious
     - ``sg13g2_and2_1`` with the clock on input A and pd through a kit
       inverter (7.6 nA; 17 nA with the clock on B).
     - The power bench's column figure (0.050 uA at tt);
       ``doc/notes/clock-entry.md``.
   * - S4
     - The first plan's budget left out the handshake's count flops, the
       switched clock gate and the clamps' true states; built as planned
       the macro drew 1.93 uA.
     - serious
     - Configuration and trim in kit latches (``dlhrq_1``, ``dlhr_1`` for
       a bit that resets to 1) with no multiplexer; the joined logic drew
       0.80 uA at ff, 85 C with the clock running into the clock entry.
     - Row powerdown_current (power bench at fast): 0.986 uA, the logic
       0.824 uA and the column 0.162 uA (signoff sim, reference without
       its wake precharge).
   * - S5
     - Decap against clock-edge droop cannot be timed (Liberty only at 1.08
       and 1.35 V) and made the main header turn on with the rail at 0.76 V
       and a 2.8 mA peak.
     - serious
     - No decap. The main header turns on 8 cycles after the trickle device;
       the rail of the joined netlist reached 95 % in 35 ns at ss, -20 C
       (without wiring).
     - ``tests/logic/power_gating_tb.sv`` (header edges); static timing
       in the bench ``flow``; the rail's wiring and the header's drop stand
       in ``logic_power_gating``.
   * - S6
     - ``flow/netlist_spice.py`` stopped on a concatenated ``assign``, so
       the logic's current could not be simulated.
     - serious
     - Concatenations, slices, replications, constants and escaped names are
       expanded bit by bit, and anything unread stops the writer.
     - ``tests/test_netlist_spice.py`` (24 cases, slips planted); the power
       bench writes the real netlists on every run.
   * - S7
     - A kit flop leaks about ten times its slow, 125 C Liberty value at
       ff, 85 C, so a flow's power report understates the row.
     - minor
     - The logic's current comes from ngspice on its kit cells.
     - ``benches/power_logic.sp`` in the power bench at tt and fast.
   * - S8
     - Isolation values change what the analog sees at a wake (g4, g16 and
       sck at 0, every line clamped for 16 edges after pd falls).
     - minor
     - The wake and power benches run on the built logic.
     - Rows wake, first_row_error, reset_window_x16 and dark_code_x16_m4 in
       the CI run.
   * - S9
     - A handshake flop not cleared by pd leaves a header on through
       power-down; isolation released before the domain reset passes unknown
       values; a switched flop outside the domain reset comes up unknown.
     - serious
     - pd clears every handshake flop asynchronously, isolation is released
       one cycle after the switched part leaves reset, every switched flop
       is in the domain reset.
     - ``tests/logic/power_gating_tb.sv`` (71 checks, pd pulsed at every
       edge of the handshake, the switched flops forced to x while the main
       header is off), with the three slips planted by
       ``tests/test_logic.py``.
   * - S10
     - The configuration latches close on a falling edge, so the
       configuration inputs need a hold time.
     - minor
     - Data held to the falling edge of the cycle after the load (README,
       the logic switched off).
     - ``tests/logic/sequence_tb.sv``.
   * - S11
     - The OTA's tail raised from 1 to 4 uA while prime is high brought the
       long-sleep wake to 3.49 us at fast but cut the primed loop's margin
       to 41.9 deg at tt (60.6 without).
     - serious
     - The raised tail was taken out again; the wake row stays pending.
     - Project row ramp_ref_primed (loop bench, every corner).
   * - S12
     - ready rises at 400 cycles (4.03 us in the benches) while the DAC
       gate settles from a long sleep at 5.32 us at tt.
     - minor
     - None yet: every first row measured converts within 0.02 LSB, because
       its signal ramps come about 2.3 us after the row starts; a larger
       count moves every whole-column bench later.
     - Rows first_row_error and first_row_error_short;
       ``wake_cycles_margin`` in ``signoff/pending``.
   * - S13
     - The active row left out the logic; a transistor-level logic over the
       M = 4 row costs about 8 s of CPU a cycle.
     - minor
     - The logic's charge per cycle from 30 clocked cycles of its kit cells
       in ngspice, fitted against each cycle's activity from a functional
       model of the same netlist, summed over the row replayed on the analog
       run's comparator edges. The model must end the row at the analog
       run's done edge with the same code.
     - ``tests/test_power.py``; row power_active (0.720 mW at tt, the
       logic 269 uA, signoff sim, reference without its wake precharge).
   * - S14
     - The power-down current after a long sleep needs the column's state
       with pd high.
     - minor
     - The logic's long sleep is simulated (150 us, last two windows within
       2 %); the column's is taken from the short sleep.
     - ``power_long_sleep_column`` in ``signoff/pending``.
   * - S15
     - On the joined netlist the logic's deck stopped with 'timestep too
       small' at node c0, one or two nanoseconds after the clock edges that
       turn the trickle header on and let isolation go (317 to 566 ns), at
       every numerics the rerun tries, with trap, with rshunt and with the
       netlist's links as resistors. The deck strode between clock edges at
       its 500 ns maximum step.
     - serious
     - A source of its own puts a breakpoint every 0.25 ns over the clocked
       part only (290 to 605 ns); the sleep still strides. Grids of 0.5 and
       1 ns stopped at 466 and 566 ns.
     - Rows power_active and powerdown_current;
       ``doc/notes/logic-deck-timestep.md``.
   * - Q1
     - ``sg13g2_dllrq_1`` opens while its GATE_N is low, so a latch fed from
       a clock gate's high pulse would be open through power-down.
     - serious
     - The latches are ``dlhrq_1`` and ``dlhr_1``, open while GATE is high.
     - The cell choice in ``rtl/kumsel_cells.sv``; ``sequence_tb`` checks
       on the behavioural model that a trim loaded before a sleep is kept
       through it. Not simulated on the cells.
   * - Q2
     - A clock gate or buffer left on the free-running clock draws 1.3 to
       1.4 uA at ff, 85 C.
     - serious
     - The always-on clock gates take the gated clock, so a configuration
       cannot be written in power-down. The routed netlist is not built
       yet, so the clk port's fan-out after the flow is not checked.
     - ``logic_power_gating`` in ``signoff/pending`` (routed netlist).
   * - Q3
     - The gated clock's first edge after pd falls can land 90 to 206 ps
       after pd's release, or be a runt of about 100 ps, so the handshake
       flops can split.
     - serious
     - The handshake leaves reset through two flops of its own on the gated
       clock and steps on full edges from the third.
     - Reasoned; ``power_gating_tb`` checks the edges, but Icarus has no
       delays, so the runt itself is not simulated.
   * - Q4
     - The slowest rail is at ss, 1.08 V, 85 C (99 % at 61.5 ns), not at
       -20 C.
     - minor
     - 8 cycles (80 ns) after the trickle step, which itself comes on the
       third full edge.
     - ``power_gating_tb`` (main header at edge 11); the rail with wiring
       is pending.
   * - Q5
     - A transistor-level logic in a whole-column bench costs hours of CPU.
     - serious
     - The whole-column benches keep the logic in d_cosim; the logic's kit
       cells run in a deck of their own (S13).
     - CI time in the README.
   * - Q6
     - A wake figure timed to ready measures the count, not the settling,
       and the long-sleep state depends strongly on the corner.
     - serious
     - The wake figure is the settling of aout and the DAC gate, whatever
       ready does, from the operating point with pd high at each corner.
     - ``tests/test_wake.py``; row wake.
   * - Q7
     - The 5 % derate of a 3 ns path is 0.15 ns, less than the 0.2 ns droop.
     - minor
     - The flow's SDC states 0.2 ns of setup uncertainty beside the 5 %
       derates, and the asynchronous inputs keep 2.19 ns of their 3 ns bound
       at slow.
     - bench ``flow``, rows flow_setup_slow and flow_setup_fast.
   * - Q8
     - prime set by the switched part before isolation is released.
     - minor
     - prime rises on the isolation release edge, through its NOR2 clamp.
     - ``tests/logic/sequence_tb.sv`` (prime clamped low until the outputs
       are live).

The first plan's cases now stand as follows. P1 is replaced by S4, P2 by S5
and P7 by the flow's static timing (bench ``flow``). P3, P4, P5 and P6 are covered by
``power_gating_tb`` (main header 8 edges after the trickle step, pd at every
edge, g16 cleared after an x16 row and a sleep, the row-start strobe clamped).
P8 is built (both parts in SystemVerilog). P9 is how the power bench
simulates the logic. P10 no longer applies, since no flag records a cold
start, and P11 is met by the wake counter's parameters.

The reviewer found no fault in the latch, flop, clamp and header leakages
(simulated, about 0.93 uA for the macro with the plan's analog figure), the
rail's rise at ss, -20 C (simulated), a capture with pd released on the clock
at ss, -20 C (simulated, thin margin), the held-gate operating point's
insensitivity to gmin (simulated), and by reasoning in the clamps with a
collapsed rail, the clamps' polarity and a pd pulse during the count.

The ramp reference started at its balance
-----------------------------------------

The CI run of the design above read the first row after a long sleep 1.79 LSB
off a settled row at tt. The fix sets vg and vsc at their balance while settle
is high (``doc/plan-reference-wake.md``). A reviewer who had only the
specification and that plan worked its cases before the whole column was run
(R1 to R6). Figures named "signoff sim" are of ``signoff/kumsel.toml`` on
2026-12-23 with both blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - A long sleep at tt leaves vg within 20 mV of vdda and vsc at vss. The
       OTA's 1 uA slews vg at about 0.37 V/us, so the branch stays off for
       2 us and then overshoots. The DAC current was -26 % 4 us after the
       wake and +27 % at 6 us (block bench); the first row read 1.79 LSB
       off at tt (CI run, signoff sim).
     - serious
     - While settle is high and pd low, the reference device is a diode on a
       5 uA bias sink (vg) and a follower of vref holds vsc; the branch
       opens and the switched capacitor stops; the loop closes from there
       when settle falls. The block bench read -0.69 % 2 us and -0.06 %
       4 us after the wake at tt.
     - Project rows first_row_error and first_row_error_short at every
       corner (wake bench); row precharge_follower_vsc (loop bench).
   * - V2
     - In the first cut the switched capacitor kept running, and the
       follower, sourcing its 5.3 uA, left vsc 50 to 70 mV below vref; the
       DAC current was still +2.5 % 3 us after the wake.
     - serious
     - The switched capacitor's phase generator takes the branch switch's
       signal, so it stops in the precharge.
     - The block bench (note on the wake from a long sleep); first_row_error.
   * - R1
     - The plan's precharge times were worked at nominal bias. At -30 % bias
       the sink is 3.5 uA, and the Miller capacitor couples vsc's rise back
       onto vg, so vg could need 1.6 us against 1.2 us of settle.
     - serious
     - Not changed before the runs. The whole column's first row is within
       0.07 LSB at tt, slow and fast (below); the crossings with the bias at
       its spread limits were not run on the new design.
     - first_row_error at every corner; ``crossing_bias_spread`` and
       ``wake_cycles_margin`` in ``signoff/pending``.
   * - R2
     - The filter sections settle after prime falls, so 0.2 % of current
       (0.1 mV on vgd) needs well under 0.5 mV at prime's fall.
     - minor
     - None: vgd is within 0.03 mV of a settled row from 2.5 us after the
       wake at tt and fast in the whole column.
     - wake.dac_settle_us.
   * - R3
     - The wake row (2 us) is given up, while ready at 400 cycles is kept.
     - serious
     - The row stays unmet and pending with its figure and attempts. The DAC
       gate is settled 2.5 us after the wake at tt and fast, but the figure
       is set by a deviation of about 1.4 to 1.9 mV on vgd that starts with
       the first row and that the second row lacks.
     - Row wake; ``kumsel:spec:wake`` in ``signoff/pending``.
   * - R4
     - pre at the logic's 1.2 V level would neither open the PMOS switch on
       vg nor pass vref through the NMOS switch.
     - minor
     - No fault: pre is formed in the ramp generator from settle and pd,
       which arrive on vdda through the macro's level shifters.
     - ``circuits/rampgen.sp``.
   * - R5
     - The loop's correction after settle spans -40 % to +45 % of current
       at the bias and supply extremes, and its speed was not shown.
     - serious
     - Open at the crossings; at the corners the whole column's first rows
       are within 0.07 LSB.
     - first_row_error at every corner; ``crossing_bias_spread``.
   * - R6
     - If reset leaves pd low, power-on would start the old way.
     - minor
     - No fault: settle is high after power-on reset as after a wake, and pre
       is settle with pd low.
     - ``tests/logic/sequence_tb.sv`` (settle after power-on).

A planted slip with the vsc follower's mirror reversed made the loop bench
fail at tt (no margin found for the follower), in a scratch copy.

Gain wiring, the bench photodiode and the dark row
--------------------------------------------------

A review of the landed design ran the extracted amplifier at every gain and
the real pixel at x4 and x16. An AC run at 100 kHz, tt, gave x1, x4 and x16
gains of 0.99985, 3.99755 and 15.9486 on the schematic and 0.99155, 3.70217
and 15.5999 extracted. The cases below are what it found. The whole
column's figures with the redrawn blocks are in the README's Results table
with their run.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - x4 is 6.7 % low. The top3 and top12 trunks ran 0.6 um apart for about
       60 um (15.25 fF), and at x4 top12 is parked on vin while top3 feeds
       back, so that capacitance sits beside Cf.
     - serious
     - The amplifier is drawn again by a short script with every critical
       net at a fixed place and vss shields between a feedback top and any
       other group.
     - Rows gain_ratio_x4 and gain_ratio_x16 in the amplifier's own
       configuration (extracted against the schematic, within 0.3 %); row
       gain_error_x4 (trimmed x4 pair at every corner); the wiring-slip
       fault of the amplifier's configuration.
   * - G2
     - x16 held only because two wiring errors cancelled: 3.13 fF on Cf1
       (+6.1 %) and 35 fF on Cin (+4.3 %). Cf1 was one unit at the array's
       centre, so a dome gradient went straight into x16.
     - serious
     - The redraw keeps Cf1 at the array's centre with col on all four
       sides and gives the Cf3 group a point-symmetric row under it, with
       the shields of G1. The wiring on Cin no longer enters, but about
       1.1 fF from aout onto the parked groups (much of it the off switches'
       own metal) lands on Cf1 at x16, so Cf1 is drawn 2 % short of a unit
       to cancel it. The block's ratio rows still show the coupling and
       stand in ``signoff/pending``.
     - gain_ratio_x16 and gain_ratio_x4 (pending); gain_error_x16 and
       gain_error_x4 at every corner.
   * - G3
     - amp_rst ran beside aout (6.34 fF). The hold step at aout when amp_rst
       falls was 42.1 mV extracted against 28.1 mV on the schematic, two
       wiring terms of about 60 mV that cancelled.
     - serious
     - amp_rst and rst_b are drawn away from aout and phold, behind shields.
     - reset_window_x16 (power bench, every corner).
   * - G4
     - The layout scripts were a channel router and a track packer, so each
       coupling fix became another spacing rule. In the comparator the pd
       trunk ran between the two input trunks (2.86 fF onto ramp_in).
     - serious
     - Both blocks are drawn by short scripts at fixed coordinates. The
       comparator's inputs are mirrored about the pair's axis with vss
       tracks beside them, pd crosses away from them, and the pair and
       loads have end dummies (no coupling from pd, pdb or comp onto either
       input remains in the extraction).
     - DRC and LVS of each block's configuration; the comparator's loop
       bench at every corner; G1 to G3.
   * - K1
     - The dark x16 row at M = 4 read -47 codes at tt and clipped at slow.
       The bench photodiode's node stored charge between pulses (the model's
       0.5 V floor and the transfer device's default source junction) and
       each transfer handed it to FD (+2.99 mV at tt, +8.65 mV at slow).
     - serious
     - A pinned bench photodiode (at its pinning level while tx is off, at
       FD's level while tx is open) and a transfer device with no source
       junction. The dark row read -8 codes at tt.
     - dark_code_x16_m4 (power bench, every corner); the pixel's block bench
       (dark shift of FD, below 0.01 mV at tt, slow and fast).
   * - K2
     - The -8 codes left at tt were put down to tx feedthrough on FD and to
       the amplifier driven to its lower limit at x16 while tx is high.
       Saved nodes showed the operating point coming back and 0.24 fC
       gained on vin and the parked tops, which no device can supply, and
       the gain followed the solver's tolerance.
     - serious
     - The power bench and the pixel's block bench run at reltol 1e-4. The
       row read 0 codes at tt and slow on the amplifier's earlier drawing
       and -4, -1 and -3 codes on the present one, so it stands in
       ``signoff/pending``.
     - dark_code_x16_m4; note on the dark x16 row.
   * - K3
     - The model's 0.5 V floor hid the top of the x1 range: a 90 % row put FD
       at about 0.85 V at slow, where a real pinned photodiode stops
       emptying.
     - serious
     - The bench photodiode stops emptying within 0.2 V of its 1.2 V pinning
       level. The real pixel's swing at each corner is stated in the README,
       and the real-pixel rows run on this model.
     - pixel_transfer_span and pixel_transfer_inl (trim bench, every
       corner); the pixel's block bench (swing of a full pixel).
   * - K4
     - FD was sized for 45 uV/e- through the old model. Through the pinned
       one the conversion gain was 48.2 uV/e- at tt.
     - minor
     - FD wiring 0.1 to 0.33 fF. The pixel's block bench gives 45.1 uV/e-
       at tt, 44.2 at slow and 45.9 at fast, and the trim converts charges
       with 45 uV/e- times the follower's measured gain.
     - The pixel's block bench.
   * - T1
     - A configuration loaded in the cycle that starts a row changed the trim
       inside the row (46 in a row trimmed at 35), because the trim copy's
       latches were open in the same phase as the configuration latches.
     - serious
     - The trim copy is a flop on the row start's gated edge, the edge at
       which the row's flops take M, gain and the pixel select.
     - The logic bench (loads during rows, sign-off bench logic);
       ``tests/test_logicbench.py`` puts the copy latch back and sees the
       bench fail.
   * - T2
     - Tests computed their expected values from the code they checked
       (the wake's DAC window, the trim's fixed units), accepted a factor of
       2, or never asserted a figure (pixel_inl_lsb).
     - serious
     - Known answers written as numbers, tight enough to catch a factor of
       2, a sign or swapped arguments; WakeCycles checked within -2 and +3
       cycles.
     - ``tests/test_wake.py``, ``tests/test_trim.py``,
       ``tests/logic/sequence_tb.sv``.
   * - T3
     - Without the compiled logic ngspice ran every co-simulating deck with
       a logic that drove nothing, and no bench failed.
     - serious
     - Every bench that co-simulates fails on the mismatched input or output
       count line.
     - ``tests/test_measure.py`` (the log of a logic that did not load).
   * - T4
     - The trim's first pair is 10 % and 80 %, where the specification's
       procedure converts 10 % and 90 %.
     - minor
     - Kept, because at the trim's slowest slope a 90 % level at code 32
       crosses after the 256-count ramp. Listed as a deviation.
     - ``trim_first_pair_levels`` in ``signoff/pending``.

The wake bench at fast and the CI time
--------------------------------------

The CI run of 6423480 failed on the wake bench at fast and took 88.7 minutes
against 75. The cases below are what its run folders showed.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The operating point with pd high, from which the long sleep starts,
       did not converge at fast: every stepping method and the transient
       operating point failed. Changing almost any block flipped the result
       either way (note on the long sleep's operating point at fast).
     - serious
     - Where the default gmin fails, the operating point is found at gmin
       1e-11 and then again at the default gmin from there; the two differ
       by at most 54 uV. A node that prints no number stops the bench.
     - Wake bench at fast (signoff sim, 2026-12-24, through the seed);
       ``tests/test_wakerun.py``.
   * - C2
     - The wake decks ran the bench clock through the macro's gate: 3,800
       time points a microsecond against 1,700 on the digital clock, about
       a sixth of the run's CPU.
     - minor
     - The digital clock, stopped while pd is high, as in every other
       whole-column bench. Wake and first-row figures at tt and slow moved
       by at most 0.006 us and 0.022 LSB. The kit gate's own edges around a
       wake are not simulated in a whole-column bench any more; the logic
       bench lets pd fall at drawn times within a cycle.
     - Wake bench rows at every corner.
   * - C3
     - signoff ran one bench a core while the trim, wake and power benches
       ran two to four ngspice each, so the mismatch runs, cms and the power
       bench at slow started 60 minutes in and ended the run on a nearly
       idle machine.
     - minor
     - ``signoff run -j`` with three benches a core in ``make check``;
       conv's time-out 90 minutes.
     - The CI run's time, in the README.
   * - C4
     - Four runs of that CI run stopped on a time step and reran at reltol
       1e-4, about three times the CPU of a clean run each, one of them on
       the trim's longest chain at slow. Each stop was a level shifter's
       latch flipping with no capacitance on its nodes but the devices'.
     - minor
     - None kept. 1 fF of wiring on each latch node ran those four through
       but stopped others (note on time-step stops), so the reruns stay as
       they were.
     - The figure reruns of every whole-column bench (reruns.log).
