Kumsel design review
====================

The plan was reviewed twice before design work: once in full (cases R1 to R8
below) and once more on the logic's power-down (case P1). Each row gives the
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
       254 and 255 and a result of 1024, with clip where it belongs. The
       logic's full self-checking bench is not built yet.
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
