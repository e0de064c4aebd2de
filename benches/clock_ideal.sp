* Digital clock straight into the logic
*
* The logic is clocked here by a digital 100 MHz oscillator that starts at
* 292 ns, stopped while pd is high as the macro's clock gate stops it
* (gclk = clk and not pd), so the gate's kit cells and the bench clock's
* breakpoints are left out. The deck drives the macro's clk pin (clk_src)
* itself: held low, or running where a figure needs the gate's own current.
* The oscillator's rising edges fall at 5 ns past each
* 10 ns step of the bench's time grid, so a bench input that changes on the
* grid is never sampled on the edge it changes at. Against the bench clock
* through the gate, a dark conversion at tt ran in 0.46 of the CPU with the
* offset within 0.01 LSB (doc/notes/simulation-time.md).
*
* A free digital clock's events may come before a time point that the analog
* solver then rejects, and the co-simulated logic cannot step back ('time
* reversal' in the log, seen at a 10 ns maximum step). The decks that include
* this file keep the maximum step at 1 ns, and their post-processing fails on
* that message.
Ven en_a 0 PWL(0 0 292n 0 292.1n {vddd})
Aen [en_a] [den] to_logic
Aosc osc_c dosc clk_osc
Vosc osc_c 0 1
.model clk_osc d_osc(cntl_array=[0 2] freq_array=[1e8 1e8] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-11 fall_delay=1e-11)
Aclk_en [dosc den ~dpd] dclk clk_and
.model clk_and d_and(rise_delay=1e-12 fall_delay=1e-12)
