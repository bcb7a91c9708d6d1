# OTA: systematic offset from the second-stage input device

The second-stage device M6 sets the first-stage output level. When its gate-source voltage differs from that of the mirror diode M3, the two input devices and the mirror see different drain voltages, and the difference appears at the input divided by the first-stage gain. With M6 at L = 0.5 um against a mirror at L = 3 to 4 um the offset was 260 uV at 27 C in OTA_lin and 250 to 480 uV across corners in OTA_mat, moving with temperature because the two lengths have different threshold behaviour.

We set L of M6 closer to the mirror (0.75 um in OTA_lin, 2 um in OTA_mat, where the loop factor leaves room for the extra gate capacitance) and chose its width for equal gate-source voltage. The input offset without mismatch is now within 50 uV at every corner, over the whole output range, for both amplifiers.
