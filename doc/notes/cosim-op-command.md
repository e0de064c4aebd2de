# An `op` command freezes the co-simulated logic

**Seen.** With `op` run before `tran` in the control block, the RTL under
d_cosim never advanced: every control line stayed at its power-up value for the
whole transient, with no message.

**Cause.** Not traced to the line. The d_cosim code model cannot take back a
step of its co-simulator, and the logic evidently keeps the state that the
operating point left it in; that is the likely mechanism.

**Fix.** Benches with the logic run `tran` alone. The rig notes it.
