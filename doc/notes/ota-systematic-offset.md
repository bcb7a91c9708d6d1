# OTA: systematic offset from the second-stage input device

The second-stage device M6 sets the first-stage output level. When its gate-source voltage differs from that of the mirror diode M3, the two input devices and the mirror see different drain voltages, and the difference appears at the input divided by the first-stage gain. With M6 at L = 0.5 um against a mirror at L = 3 to 4 um the offset was 260 uV at 27 C in OTA_lin and 250 to 480 uV across corners in OTA_mat, moving with temperature because the two lengths have different threshold behaviour.

We set L of M6 closer to the mirror (0.75 um in OTA_lin, 2 um in OTA_mat, where the loop factor leaves room for the extra gate capacitance) and chose its width for equal gate-source voltage. The input offset without mismatch came out within 50 uV at every corner, over the whole output range, for both amplifiers, in the amplifier testbench.

## OTA_lin in the loop at Vc = 0.1 V

In the whole circuit the schedule runs OTA_lin's tail at about 95 uA at
Vc = 0.1 V, three times its current at 1.0 V, and there M6 and the mirror no
longer share a gate-source voltage. Operating points of commit a9e4d70
(extracted core, no mismatch) read rep above d_ref by 31 uV at ss_cold and up
to 177 uV at ff_hot, which is 1 to 7 % of the 2.5 mV drop and 0.03 to 0.19 dB
of attenuation. The error at 1.0 V was -29 to +5 uV.

With the larger pair and load of the offset note, M6 at 12 um brings the
error at 0.1 V to -37 to +41 uV. We took M6 to 10.5 um instead, so that the
error sits at -60 to -124 uV at 0.1 V (rep below d_ref), which lowers
attenuation there by about 0.1 dB. This is deliberate. The -15 dBm tone
raises attenuation at 0.1 V by 0.2 to 0.25 dB over its small-signal value
(see the note on the low end at the operating level), and this moves the low
end down while the high end moves little. At 1.0 V the same sizing gives
-94 to -165 uV, under 0.7 % of the 25 mV drop. The table gives the
operating points of the final sizing (commit d002c7a, extracted core, no
mismatch).

| corner | error at Vc = 0.1 V | 0.55 V | 1.0 V |
|---|---|---|---|
| tt | -79 uV | -109 uV | -121 uV |
| ss_cold | -89 uV | -105 uV | -115 uV |
| ss_hot | -124 uV | -156 uV | -165 uV |
| ff_cold | -62 uV | -83 uV | -94 uV |
| ff_hot | -60 uV | -111 uV | -127 uV |
