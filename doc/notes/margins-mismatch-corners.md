# Mismatch at every locked corner

The mismatch row draws 30 fixed-seed samples at each of the five locked
corners, and the first figures were taken at tt alone. We ran the `mismatch`
testbench at every corner on the resized core (bridge 8 + 16 and shunt 48
fingers of 2.75 um) with the schematic's estimated wire loads. The spread is
nearly flat over the corners, and the row holds with about 0.1 dB to spare
everywhere, so the circuit was not changed for it.

| corner | sigma at Vc = 0.55 V | sigma at Vc = 0.1 V | mean at 0.1 V | samples over 3.5 dB at 0.1 V |
|---|---|---|---|---|
| tt | 0.380 dB | 0.434 dB | 3.26 dB | 9 of 30 |
| ss_cold | 0.407 dB | 0.442 dB | 3.26 dB | 9 of 30 |
| ss_hot | 0.369 dB | 0.451 dB | 3.40 dB | 11 of 30 |
| ff_cold | 0.402 dB | 0.428 dB | 3.18 dB | 9 of 30 |
| ff_hot | 0.365 dB | 0.426 dB | 3.34 dB | 11 of 30 |

The OTA_mat bias change (see the note on the OTA_mat schedule) moved none of
these figures by more than 0.002 dB.

To split the spread at tt we reran the same seeds with one group of devices
made 16 times larger in area, which takes about three quarters of that
group's mismatch away. The share of each group is the quadrature difference
from the full figure:

| devices enlarged | sigma at 0.55 V | share | sigma at 0.1 V | share |
|---|---|---|---|---|
| none | 0.380 dB | | 0.434 dB | |
| OTA_lin (both instances) input pair, mirror and M6 | 0.315 dB | 0.21 dB | 0.190 dB | 0.39 dB |
| OTA_mat input pair, mirror and M6 | 0.343 dB | 0.16 dB | 0.427 dB | 0.08 dB |
| I_m diode and both copies | 0.384 dB | none | 0.435 dB | none |

What is left at Vc = 0.55 V (about 0.27 dB) comes from the devices not
enlarged here, among them the bridge slice against the bridge, the replica
resistors, the I_rep mirror and the d_ref divider.

Note that the low end is a yield problem rather than a row failure. The
3.5 dB row at Vc = 0.1 V is judged on the nominal circuit, while about a
third of the samples exceed it at every corner. OTA_lin's offset on the
2.5 mV replica drop sets nearly all of that spread.
