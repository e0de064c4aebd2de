# No operating point for the running column

**Seen.** The whole column's DC operating point failed (gmin and source
stepping, then the transient fallback) or converged only by luck: adding
50 ohm in series with the bench clock turned a converging deck into a failing
one. Powered down it failed as well.

**Cause.** The ramp reference's switched capacitor has no DC path with sck
static, so the reference loop sits at a rail at DC, and several nodes (the
amplifier input after reset, the held load bias, the floating diffusion, the
auto-zero capacitors) are defined only through leakage. At DC the logic's
outputs are also all zero, which first left amp_rst, az, hold and ramp_rst open.

**Fix.** Two changes. The reset-type lines leave the logic active low, so the
all-zero word of a logic at power-up holds the amplifier, comparator and ramp
in reset (a design rule worth keeping anyway). And every whole-column bench
starts as a power-on: supplies ramp from 0 V in 200 ns, where the operating
point with every source at zero is trivial. rshunt was tried first and
rejected, because at the only value that converged (1e13 ohm) it drained the
floating diffusion by about 0.2 mV between samples.
