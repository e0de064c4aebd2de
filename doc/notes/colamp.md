# Column amplifier: gain, headroom and the load mirror's noise

**Low gain.** With 1 um input and cascode devices A0 was 72 dB: the input
device's drain sat at 0.3 V, near triode. A 4 um input device and a 120 um
cascode put the cascode source near 0.4 V, for 81 to 83 dB.

**PMOS load in triode.** The PMOS cascode needed about 1 V with body effect,
leaving 0.16 V on the load. The cascode got its own well tied to its source and
80 um of width.

**Fast corner.** A0 fell to 69 dB because a 0.59 V reset level pushed the NMOS
cascode into triode. The long input device raises the reset level. vcasn
should still track the NMOS threshold (fixed 1.10 to 1.17 V fits every
corner), which the bias block's wide-swing generator does (1.14 to 1.19 V).

**Noise.** The PMOS load mirror (ratio 4) gave 130 uV at the column. The load
gate now follows the mirror only while amp_rst is high and is held on 0.3 pF
otherwise, so the mirror's noise is sampled once a row and cancels in the
CDS. amp_rst must therefore be high for at least 0.2 us after pd falls, which
the logic guarantees.

**Hold switch charge.** The hold switch stepped aout by -55 mV at x16. A
half-size dummy brought it to +20 mV, the same in both samples of a row.
All figures from the block benches, schematic.
