# d_cosim output vector wider than 32 bits

**Seen.** With the logic's output vector at 33 bits (every control, ready, done,
clip and the 12-bit code), no output of the co-simulated RTL ever changed, and a
deck without an `op` command before `tran` stalled at the first time step. A
probe with the same module and 32 outputs ran normally.

**Cause.** ngspice's d_cosim with Icarus handles at most 32 bits a vector
here: 32 outputs worked and 33 did not, in the same probe. Nothing is reported
when a wider vector is given.

**Fix.** The co-simulation wrapper keeps `ready` inside, which leaves 32
outputs. Its header says why, so the next signal added there goes in by
replacing one, or through a second instance.

**Later.** The limit is on each Verilog port, not on the instance's list: a
probe with one 32-bit and one 4-bit output port drove all 36 nodes. The
wrapper now brings settle and ready out on a second output port.
