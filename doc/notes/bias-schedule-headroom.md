# Headroom of the OTA_lin tail schedule

The plan scheduled the OTA_lin tail with a PMOS pair comparing Vc with a fixed level near 0.55 V. A DC sweep of pfet_01v8 shows a long-channel threshold of 1.0 to 1.13 V at ss_cold (0.88 V even at L = 0.15 um), so at 1.7 V a PMOS with its gate at Vc stops conducting above roughly 0.4 V, and a pair centred at 0.55 V leaves its tail source in triode. The schedule would have been flat over the upper half of the control range at ss_cold.

We split the schedule in two halves that each work where they have headroom:

- A PMOS pair, bodies tied to the common source, compares Vc with 0.32 V (1.11 uA into 300 k of res_high_po) and steers 2.2 uA into node z below about 0.45 V.
- An NMOS with its gate at Vc and 126 k of source degeneration pulls current out of z above about 0.6 V, until z is empty at Vc = 1 V.

A fixed 2.2 uA also feeds z, and z is mirrored 2.25 times into iblin on top of a fixed 10 uA. Normalised to ibias = 10 uA, iblin is 19.9 to 20.1 uA at Vc = 0.1 V, 14.7 to 15.1 uA at 0.55 V and 10.2 to 11.3 uA at 1.0 V over the five corners.
