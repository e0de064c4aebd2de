# Control RTL that did not synthesise

**Seen.** `read_slang` in Yosys stopped on the power-down synchroniser with
"condition cannot be matched to any signal from the event list", and
`read_verilog -sv` refused it as well. Icarus had simulated it without a word.

**Cause.** The flops were written `always_ff @(posedge clk_i or negedge rst_ni
or posedge pd_i)` with `if (!rst_ni || pd_i)`: two asynchronous controls in one
event list, which synthesis cannot map to one flop's clear.

**Fix.** One combined clear, `por_pd_n = rst_ni && !pd_i`, for the two
synchroniser flops; everything else already had one clear. `make synth`
(`flow/synth.ys`) maps the logic to sg13g2_stdcell at the typical library: 380
cells, 93 of them sg13g2_dfrbpq_1. CI builds it on every run.
