# Top level: slow step down from a charge dump into d_ref

The first integrated run of `step_down` missed the 0.2 dB row at tt and
reached 0.64 dB at ss_hot, and raising OTA_lin's scheduled tail from 20 to
30 uA at Vc = 0.1 V made tt slightly worse. A debug run that fed both
amplifiers from an ideal copy of d_ref settled at once, and one that
buffered only the V-to-I did not, so the cause was OTA_lin's own input.

When Vc steps down, the bias cell raises OTA_lin's tail current threefold.
The 288/1.5 um input pair's source-gate voltage grows by about 40 mV, and
its 3.8 pF of gate capacitance moves that charge into d_ref, whose source
resistance is 10 kohm. The scheduled current was mirrored through 16 um
long devices that settled in about 1 us, so d_ref sat 1 mV (40 %) off for
most of the microsecond.

The schedule mirror (MNZ, MN8) now uses 2 um long devices, since its ratio
needs no precision. The disturbance ends within about 100 ns and `step_down`
at tt fell from 0.21 to 0.014 dB.
