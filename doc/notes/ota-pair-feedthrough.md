# OTA_lin: input pair feedthrough limits the phase margin

An input pair sized for offset (432 um2 per device) has a gate-drain overlap and a drain charge that move with the gate. The current they inject into the first-stage output adds a right-half-plane zero at gm1 divided by about 0.3 pF, near 40 MHz at 5 uA per device. With a 0.3 pF Miller capacitor and a tail equal to ib, the phase margin at a loop factor of 0.45 (ib 10 uA) was 35 degrees.

The zero moves with gm1, while the loop crossover moves with gm1/Cc, so only the ratio of Cc to the pair's feedthrough capacitance helps. We raised the tail to three times ib and the Miller capacitor to 0.81 pF, and took the pair to L = 1.5 um (W = 288 um) so its drain capacitance and channel charge stay moderate. A smaller pair would help more but costs offset. The margin at beta 0.45 and ib 10 uA is now 56 degrees at ff, -40 C, and the gain-bandwidth at ss, 85 C, ib 20 uA is 73 MHz, short of the 130 MHz that the settling estimate asks for.

In the whole circuit the step rows are met all the same (`step_down` 0.06 dB at ss_hot in the sign-off run of 1bceb1c), because the slow settling found there came from d_ref, not from the amplifier's bandwidth (see the top-level note on the step down).

The pair has since grown to 336/1.75 um and the Miller capacitor to 0.97 pF, to cut the offset at the low end (see the note on OTA_lin's offset). The testbench at beta 0.45 was not rerun. In the whole circuit the linearity loop keeps at least 61 degrees and 12 dB of gain margin at the five corners.
