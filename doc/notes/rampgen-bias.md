# Ramp reference and bias: polarity, headroom and start-up current

**OTA polarity.** The reference OTA was first wired with its inputs swapped,
which made positive feedback. With an NMOS pair and a PMOS mirror load, vsc
belongs on the diode side.

**OTA headroom.** A PMOS-input OTA cannot drive the reference gate up to
vdda - 0.7 V. The OTA is NMOS-input, and Vref was raised to 0.45 vdda.

**Start-up pull-up.** The bias start-up's first pull-up (0.5/20 um) drew 2.3 uA
while the core ran, more than the power-down budget allows to waste. At
0.5/100 um it draws about 0.2 uA.

**Misleading step bench.** A current step into vsc gave 26 % overshoot, which
reads as 43 degrees; the step fed straight through the Miller capacitor.
Stepping Vref instead agrees with the averaged AC loop (60 degrees).
All figures from the block benches, schematic.
