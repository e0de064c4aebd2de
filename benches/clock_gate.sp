* Bench clock through the macro's clock gate
*
* 100 MHz once the supplies are up. The logic runs on gclk, the output of the
* macro's own gate (gclk = clk and not pd), so power-down stops it as it
* would on the chip. The PULSE source's breakpoints and the gate's edges cost
* about twice the CPU of benches/clock_ideal.sp, so only the wake bench,
* whose figures hang on the gate's edges around power-down, uses this clock.
Vclk clk_src 0 PULSE(0 {vddd} 300n 0.1n 0.1n 4.9n 10n)
Aclk [gclk] [dclk] to_logic
